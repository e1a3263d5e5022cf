# capfb capacitor array layout
import pya

# Array plan, as in the schematic
SIZE = 12
FEEDBACK = ((5, 5), (5, 6), (6, 5), (6, 6))
GROUNDED = ((2, 4), (2, 7), (9, 4), (9, 7), (4, 2), (7, 2), (4, 9), (7, 9))

# Geometry in um. A unit's MIM spans 0 to 12.9, its Metal5 plate -0.6 to 13.5
# and its TopMetal1 plate 0.15 to 12.75 from the unit's origin.
UNIT = 12.9
PITCH = 15.8
CENTRE = 6.45
EDGE = (SIZE - 1) * PITCH + UNIT
TIE = 4.0
TIE_WIDTH = 1.0
STRAP = 3.0

# FB leaves the array on Metal5 between the dummies of rows 3 and 4 in column 0
FB_EXIT_ROW = 3


def net(row, col):
    """Return the top-plate net of one array position."""
    if row in (0, SIZE - 1) or col in (0, SIZE - 1):
        return "dummy"
    if (row, col) in FEEDBACK:
        return "AO"
    if (row, col) in GROUNDED:
        return "VSS"
    return "VDD"


def top(name):
    return "VDD" if name == "dummy" else name


def bottom(name):
    return "VDD" if name == "dummy" else "FB"


# Open the layout
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
cell = ly.create_cell("capfb")
layers = {name: ly.layer(*spec) for name, spec in {
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Metal1": (8, 0),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25), "TopMetal2.text": (134, 25)}.items()}


def pcell(name, params):
    """Make one kit PCell variant and refuse an empty one."""
    variant = ly.create_cell(name, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        raise RuntimeError(f"capfb.py: PCell {name} {params} drew nothing")
    print(f"capfb.py: PCell {name} {params} spans {variant.dbbox()}")
    return variant


def place(variant, x, y, rotate=False):
    rotation = 1 if rotate else 0
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, False, x, y)))


def box(layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centre(row, col):
    return col * PITCH + CENTRE, row * PITCH + CENTRE


def strap(points, width=STRAP):
    """Draw a TopMetal2 path through unit centres or points."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layers["TopMetal2"]).insert(path)


# Make the PCell variants
unit = pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
plate_via = pcell("via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2", "vt2_columns": 2, "vt2_rows": 2})
tie_via = pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2})
tie_length = EDGE + 2 * TIE + TIE_WIDTH
tie_bar = pcell("ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{tie_length:.2f}u"})
tie_side = pcell("ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{EDGE + 2 * TIE - TIE_WIDTH - 2.0:.2f}u"})

# Place the units
for row in range(SIZE):
    for col in range(SIZE):
        place(unit, col * PITCH, row * PITCH)

# Bridge neighbours. The top-plate bridge sits mid-edge and the Metal5
# bridges near the corners, so that a strap over the middle of a gap sees
# VDD and not FB.
def bridge(layer, row, col, across, lo, hi):
    """Cross the gap from a unit to its east (across) or north neighbour, lo to hi along the edge."""
    x0, y0 = col * PITCH, row * PITCH
    if across:
        box(layer, x0 + UNIT - 0.6, y0 + lo, x0 + PITCH + 0.6, y0 + hi)
    else:
        box(layer, x0 + lo, y0 + UNIT - 0.6, x0 + hi, y0 + PITCH + 0.6)


def short(row, col, across):
    """Put three TopVia1 in the gap between two dummies."""
    x0, y0 = col * PITCH, row * PITCH
    gap = UNIT + (PITCH - UNIT) / 2
    for k in (-1, 0, 1):
        lo = CENTRE - 0.21 + 2.0 * k
        if across:
            box("TopVia1", x0 + gap - 0.21, y0 + lo, x0 + gap + 0.21, y0 + lo + 0.42)
        else:
            box("TopVia1", x0 + lo, y0 + gap - 0.21, x0 + lo + 0.42, y0 + gap + 0.21)


for row in range(SIZE):
    for col in range(SIZE):
        for across in (True, False):
            other = (row, col + 1) if across else (row + 1, col)
            if max(other) >= SIZE:
                continue
            a, b = net(row, col), net(*other)

            # Join the dummy ring on both plates, shorted in each gap
            if a == b == "dummy":
                if not across and col == 0 and row == FB_EXIT_ROW:
                    continue
                bridge("Metal5", row, col, across, 2.0, UNIT - 2.0)
                bridge("TopMetal1", row, col, across, 2.0, UNIT - 2.0)
                short(row, col, across)
                continue

            # Join FB bottom plates as a grid
            if bottom(a) == bottom(b) == "FB":
                bridge("Metal5", row, col, across, 1.0, 3.5)
                bridge("Metal5", row, col, across, UNIT - 3.5, UNIT - 1.0)

            # Join VDD top plates
            if top(a) == top(b) == "VDD":
                bridge("TopMetal1", row, col, across, CENTRE - 2.0, CENTRE + 2.0)

# Lead FB out to the west edge between two dummies, 0.65 um from each
y = FB_EXIT_ROW * PITCH + UNIT + 0.6 + (PITCH - UNIT - 1.2) / 2
box("Metal5", -TIE - TIE_WIDTH / 2, y - 0.2, PITCH + 3.5, y + 0.2)
cell.shapes(layers["Metal5.text"]).insert(pya.DText("FB", -TIE, y))

# Connect AO: the four C1 plates in a U, then west along row 6
for row, col in FEEDBACK:
    place(plate_via, *centre(row, col))
x, y = centre(6, 5)
strap([centre(5, 5), centre(5, 6), centre(6, 6), (x, y)])
strap([(x, y), (-TIE - TIE_WIDTH / 2 + STRAP / 2, y)])
cell.shapes(layers["TopMetal2.text"]).insert(pya.DText("AO", -TIE, y))

# Connect VSS: an open ring through the C2 units to VSS, broken on the west for AO
for row, col in GROUNDED:
    place(plate_via, *centre(row, col))
strap([centre(4, 2), centre(2, 2), centre(2, 9), centre(9, 9), centre(9, 2), centre(7, 2)])

# Run VSS straps out to the tie ring
low, high = -TIE, EDGE + TIE
ends = []
for k in (4, 7):
    for start, end in (((2, k), (k * PITCH + CENTRE, low)), ((9, k), (k * PITCH + CENTRE, high)),
                       ((k, 2), (low, k * PITCH + CENTRE)), ((k, 9), (high, k * PITCH + CENTRE))):
        strap([centre(*start), end])
        place(tie_via, *end)
        ends.append(end)
cell.shapes(layers["TopMetal2.text"]).insert(pya.DText("VSS", *ends[0]))

# Ring the array with substrate ties, bars along the bottom and top
half = TIE_WIDTH / 2
place(tie_bar, low - half + tie_length, low - half, rotate=True)
place(tie_bar, low - half + tie_length, high - half, rotate=True)
place(tie_side, low - half, low + half + 1.0)
place(tie_side, high - half, low + half + 1.0)

# Join the bars' Metal1 across the corner gaps
for x in (low, high):
    box("Metal1", x - 0.42, low, x + 0.42, low + 2.5)
    box("Metal1", x - 0.42, high - 2.5, x + 0.42, high)

# Label VDD on a dummy plate
cell.shapes(layers["TopMetal1.text"]).insert(pya.DText("VDD", *centre(SIZE - 1, 0)))

# Write the layout
ly.write(output)
size = cell.dbbox()
print(f"capfb.py: wrote {output}, {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
