# ota Miller OTA layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, fail, gate_bar, indexes, label, open_cell, pcell, place, shapes, tie_dummy, via  # noqa: E402

# Plan, bottom to top: the RZ segments, the substrate tie, the NMOS row,
# a channel of Metal3 trunks, the PMOS row in one NWell, the well tie.
# The NMOS row routes up on Metal2 and the PMOS row down on Metal4, so
# the two never meet on one layer. CC sits at the east end of the channel.
NMOS_Y = 0.0
TIE_GAP = 1.0
TRACK_Y = 5.0
TRACK_PITCH = 0.6
TRACKS = ["VBN", "T", "N1", "Y", "OUT", "P1", "X"]
PMOS_Y = 9.8
WELL_TIE_GAP = 1.5
GAP = 1.0
DUMMY_GAP = 0.3
RZ_SEGMENT = 30.0
RZ_OFFSET = 1.5

# Open the layout
ly, cell = open_cell("ota")


def centre(b):
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


class Mos:
    """One placed MOS PCell, with its gates and source/drain stripes."""

    def __init__(self, name, kind, w, l, ng, x, y):
        self.l = l
        variant = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.inst = place(variant, x, y)
        activ = max(shapes(self.inst, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.left, self.bottom, self.right, self.top = activ
        self.gates = [((b[0] + b[2]) / 2, b[0], b[2]) for b in shapes(self.inst, "GatPoly")]
        self.stripes = [(b[0] + b[2]) / 2 for b in shapes(self.inst, "Metal1")
                        if b[1] >= self.bottom - 1e-6 and b[3] <= self.top + 1e-6]
        if len(self.gates) != ng or len(self.stripes) != ng + 1:
            fail(f"{name} has {len(self.gates)} gates and {len(self.stripes)} stripes")
        print(f"ota.py: {name} {kind} w={w}u l={l}u ng={ng} at x {self.left:.2f} to {self.right:.2f}")


# Terminals to route: net, x, y, row ("n" rises on Metal2, "p" falls on Metal4)
terminals = []


def stripes_to(dev, nets, row):
    """Record each stripe's net; rail stripes run straight to their tie in Metal1."""
    for x, net in zip(dev.stripes, nets):
        if net == "VSS":
            box("Metal1", x - 0.08, dev.bottom, x + 0.08, vss_rail)
        elif net == "VDD":
            box("Metal1", x - 0.08, dev.top, x + 0.08, vdd_rail)
        elif row == "n":
            y = dev.top - 0.5
            via("Metal1", "Metal2", x, y, rows=2)
            terminals.append((net, x, y, row))
        else:
            y = dev.bottom + 0.5
            via("Metal1", "Metal4", x, y, rows=2)
            terminals.append((net, x, y, row))


def gates_to(dev, indices, net, row, level=0):
    """Join gates on the channel side and record the bar as a terminal."""
    side = 1 if row == "n" else -1
    y = gate_bar(dev, indices, side, level)
    x = dev.gates[indices[0]][0]
    via("Metal1", "Metal2" if row == "n" else "Metal4", x, y)
    terminals.append((net, x, y, row))
    return x, y


def activ_width(kind, w, l, ng):
    variant = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    return max(variant.dbbox_per_layer(index).width() for index in indexes("Activ"))


def row(specs, x, y):
    """Place a row of devices left to right, each spec (name, kind, w, l, ng, gap before)."""
    devices = {}
    for name, kind, w, l, ng, gap in specs:
        x += gap
        devices[name] = Mos(name, kind, w, l, ng, x, y)
        x = devices[name].right
    return devices


# Place the PMOS row: mirror M3/M4 between dummies, then M6 and M6C
print("ota.py: placing the PMOS row")
p = row([("DP1", "pmos", 8, 4, 1, 0.0),
         ("M34", "pmos", 32, 4, 4, DUMMY_GAP),
         ("DP2", "pmos", 8, 4, 1, DUMMY_GAP),
         ("M6", "pmos", 16, 4, 2, GAP),
         ("M6C", "pmos", 64, 2, 8, GAP)], 0.0, PMOS_Y)

# Place the NMOS row with the input pair under the mirror
print("ota.py: placing the NMOS row")
nmos_row = [("M7", "nmos", 2, 4, 1, 0.0),
            ("M5", "nmos", 4, 4, 1, GAP),
            ("DN1", "nmos", 1, 0.5, 1, GAP),
            ("M12", "nmos", 4, 0.5, 4, DUMMY_GAP),
            ("DN2", "nmos", 1, 0.5, 1, DUMMY_GAP),
            ("M7C", "nmos", 40, 2, 10, GAP)]
before = sum(activ_width(*spec[1:5]) + spec[5] for spec in nmos_row[:3]) + DUMMY_GAP
mirror_centre = (p["M34"].left + p["M34"].right) / 2
start = mirror_centre - activ_width("nmos", 4, 0.5, 4) / 2 - before
n = row(nmos_row, start, NMOS_Y)

# Tie the substrate under the NMOS row
print("ota.py: placing the ties")
n_left, n_right = n["M7"].left, n["M7C"].right
tie_top = NMOS_Y - TIE_GAP
ptap = pcell("ptap1", {"w": f"{n_right - n_left:.2f}u", "l": "0.78u"})
place(ptap, n_left, tie_top - 0.78)
vss_rail = tie_top - 0.39
label("Metal1.text", "VSS", n_left + 1.0, vss_rail)

# Tie the well over the PMOS row, 1 um wide for NBL.a
p_left, p_right = p["DP1"].left, p["M6C"].right
well_tie_bottom = p["M6C"].top + WELL_TIE_GAP
ntap = pcell("ntap1", {"w": f"{p_right - p_left:.2f}u", "l": "1u"})
place(ntap, p_left, well_tie_bottom)
vdd_rail = well_tie_bottom + 0.5
label("Metal1.text", "VDD", p_left + 1.0, vdd_rail)
box("NWell", p_left - 0.81, PMOS_Y - 1.0, p_right + 0.81, well_tie_bottom + 1.24)

# Tie the dummies: NMOS to VSS, PMOS to VDD
for name in ("DN1", "DN2"):
    tie_dummy(n[name], vss_rail)
for name in ("DP1", "DP2"):
    tie_dummy(p[name], vdd_rail)

# Wire the input pair A B B A: M1 (INP) outside, M2 (INN) inside
print("ota.py: wiring the devices")
stripes_to(n["M12"], ["X", "T", "Y", "T", "X"], "n")
inn = gates_to(n["M12"], [1, 2], "INN", "n", level=0)
inp = gates_to(n["M12"], [0, 3], "INP", "n", level=1)

# Wire the tail and the sink
stripes_to(n["M5"], ["T", "VSS"], "n")
gates_to(n["M5"], [0], "VBN", "n")
stripes_to(n["M7"], ["N1", "VSS"], "n")
gates_to(n["M7"], [0], "VBN", "n")
stripes_to(n["M7C"], ["OUT", "N1"] * 5 + ["OUT"], "n")
gates_to(n["M7C"], list(range(10)), "VBN", "n")

# Wire the mirror A B B A: M4 (X) outside, M3 (Y) inside, all gates on Y
stripes_to(p["M34"], ["X", "VDD", "Y", "VDD", "X"], "p")
gates_to(p["M34"], [0, 1, 2, 3], "Y", "p")

# Wire the second stage
stripes_to(p["M6"], ["VDD", "P1", "VDD"], "p")
gates_to(p["M6"], [0, 1], "X", "p")
stripes_to(p["M6C"], ["P1", "OUT"] * 4 + ["P1"], "p")
gates_to(p["M6C"], list(range(8)), "X", "p")

# Draw RZ as two 30 um rppd segments in series, west of the OUT drop
print("ota.py: placing CC and RZ")
rz = pcell("rppd", {"w": "0.5u", "l": f"{RZ_SEGMENT}u", "b": "0"})
out_x = n["M7C"].stripes[-1]
seg_out = place(rz, out_x - 0.28, tie_top - 0.78 - 3.8, 1)
seg_z = place(rz, out_x - 0.28 - RZ_OFFSET, tie_top - 0.78 - 1.8, 1)
pins_out = shapes(seg_out, "Metal1")
pins_z = shapes(seg_z, "Metal1")


out_pin = centre(max(pins_out, key=lambda b: b[0]))
z_pin = centre(max(pins_z, key=lambda b: b[0]))
join_out = centre(min(pins_out, key=lambda b: b[0]))
join_z = centre(min(pins_z, key=lambda b: b[0]))

# Join the west ends of the segments in Metal1
box("Metal1", join_z[0] - 0.15, join_z[1], join_z[0] + 0.15, join_out[1] - 0.15)
box("Metal1", join_z[0] - 0.15, join_out[1] - 0.15, join_out[0] + 0.15, join_out[1] + 0.15)

# Drop OUT from the last M7C stripe to its segment
via("Metal1", "Metal2", *out_pin)
box("Metal2", out_x - 0.1, out_pin[1], out_x + 0.1, n["M7C"].top - 0.5)
label("Metal2.text", "OUT", out_x, (out_pin[1] + NMOS_Y) / 2)

# Place CC east of the NMOS row, its Metal5 plate 0.4 um below the X via's pad
track = {net: TRACK_Y + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
CC_SIDE = 20.0
cc = pcell("cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"})
mim_left = n_right + 1.5 + 0.6
mim_top = track["X"] - 0.31 - 0.4 - 0.6
place(cc, mim_left, mim_top - CC_SIDE)
plate_left, plate_bottom = mim_left - 0.6, mim_top - CC_SIDE - 0.6

# Reach the bottom plate (Z) with a Metal5 tongue to the Z segment
via("Metal1", "Metal5", *z_pin)
box("Metal5", z_pin[0] - 0.4, z_pin[1] - 0.5, plate_left + 1.0, z_pin[1] + 0.5)
if not plate_bottom < z_pin[1] + 0.5:
    fail("the Z tongue misses the bottom plate")

# Reach the top plate (X) with a TopMetal1 tongue to the X track, clear of the PMOS drops
p_drops = [x for net, x, y, r in terminals if r == "p"]
x_cap = mim_left + CC_SIDE / 2
while any(abs(x_cap - x) < 1.0 for x in p_drops):
    x_cap += 0.2
via("Metal3", "TopMetal1", x_cap, track["X"])
box("TopMetal1", x_cap - 0.82, mim_top - 1.5, x_cap + 0.82, track["X"])
terminals.append(("X", x_cap, track["X"], "cap"))

# Run each terminal to its trunk
print("ota.py: routing the channel")
for net in TRACKS:
    y = track[net]
    xs = []
    for name, x, ty, r in terminals:
        if name != net:
            continue
        xs.append(x)
        if r == "n":
            box("Metal2", x - 0.1, ty, x + 0.1, y)
            via("Metal2", "Metal3", x, y)
        elif r == "p":
            box("Metal4", x - 0.1, y, x + 0.1, ty)
            via("Metal3", "Metal4", x, y)
    box("Metal3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# Bring the inputs and VBN out on Metal2 at the channel's lower edge
for net, (x, y) in (("INP", inp), ("INN", inn)):
    box("Metal2", x - 0.1, y, x + 0.1, TRACK_Y)
    label("Metal2.text", net, x, TRACK_Y - 0.2)
vbn_x = min(x for net, x, y, r in terminals if net == "VBN")
label("Metal2.text", "VBN", vbn_x, track["VBN"] - 0.3)

# Label X as the STAGE1 port on its first rise from the NMOS row
x_rise, x_rise_y = min((x, y) for net, x, y, r in terminals if net == "X" and r == "n")
label("Metal2.text", "STAGE1", x_rise, (x_rise_y + track["X"]) / 2)

# Write the layout
output = globals().get("output", "ota.gds")
bbox = cell.dbbox()
print(f"ota.py: cell {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
ly.write(output)
print(f"ota.py: wrote {output}")
