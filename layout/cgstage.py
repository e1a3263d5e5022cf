# cgstage input stage layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, fail, gate_bar, label, open_cell, pcell, place, shapes, tie_dummy, via  # noqa: E402

# Plan, top to bottom: Rd (MRD) in its own NWell tied to D, the D row
# (M1, then the MLS/MLSR pair A B B A between dummies), the substrate tie,
# a channel of Metal3 trunks (VDD, DLR, DL), the sink row (MLK/MLRK stacks
# with their gates on VBN) and a second tie. D stays in Metal1 above the D
# row, and VBN stays below the channel, so the two stay 4.8 um apart.
GAP = 1.0
DUMMY_GAP = 0.3
TIE_GAP = 1.0
MRD_W = 0.3
MRD_L = 76
MRD_Y = 6.0
WELL_TIE_GAP = 0.8
WELL_TIE_LENGTH = 2.0
TRACK_Y = -2.6
TRACK_PITCH = 0.6
TRACKS = ["VDD", "DLR", "DL"]
SINK_Y = -5.4
TIE_LEFT = -1.5

# Open the layout
ly, cell = open_cell("cgstage")


class Mos:
    """One placed MOS PCell, with its gates and source/drain stripes."""

    def __init__(self, name, kind, w, l, ng, x, y):
        self.l = l
        variant = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.inst = place(variant, x, y)
        activ = shapes(self.inst, "Activ")
        self.left, self.bottom = min(b[0] for b in activ), min(b[1] for b in activ)
        self.right, self.top = max(b[2] for b in activ), max(b[3] for b in activ)
        self.gates = [((b[0] + b[2]) / 2, b[0], b[2]) for b in shapes(self.inst, "GatPoly")]
        self.stripes = [(b[0] + b[2]) / 2 for b in shapes(self.inst, "Metal1")]
        if len(self.gates) != ng or len(self.stripes) != ng + 1:
            fail(f"{name} has {len(self.gates)} gates and {len(self.stripes)} stripes")
        print(f"cgstage.py: {name} {kind} w={w}u l={l}u ng={ng} at x {self.left:.2f} to {self.right:.2f},"
              f" y {self.bottom:.2f} to {self.top:.2f}")


# Terminals to route: net, x, y, side ("down" from the D row, "up" from the sink row)
terminals = []


def stripes_to(dev, nets, side):
    """Record each stripe's net; VSS stripes run straight to the tie below in Metal1."""
    for x, net in zip(dev.stripes, nets):
        if net is None:
            continue
        if net == "VSS":
            box("Metal1", x - 0.08, dev.bottom, x + 0.08, sink_rail)
            continue
        y = dev.bottom + 0.5 if side == "down" else dev.top - 0.5
        via("Metal1", "Metal2", x, y, rows=2)
        terminals.append((net, x, y, side))


# Place the D row: M1, then the follower pair A B B A between dummies
print("cgstage.py: placing the D row")
m1 = Mos("M1", "nmos", 4, 2, 1, 0.0, 0.0)
x = m1.right + GAP
dummy_left = Mos("DL1", "nmos", 4, 2, 1, x, 0.0)
pair = Mos("MLS/MLSR", "nmos", 16, 2, 4, dummy_left.right + DUMMY_GAP, 0.0)
dummy_right = Mos("DL2", "nmos", 4, 2, 1, pair.right + DUMMY_GAP, 0.0)

# Place Rd so that its drain stripe sits over M1's drain stripe
print("cgstage.py: placing Rd and its well")
mrd_x = m1.stripes[1] - 0.15
mrd = Mos("MRD", "pmos", MRD_W, MRD_L, 1, mrd_x, MRD_Y)
if abs(mrd.stripes[0] - m1.stripes[1]) > 1e-6:
    fail("the drain stripes of MRD and M1 are not aligned")

# Tie Rd's well to D with three short ties, 1 um wide for NBL.a. The well
# joins them, so only the west one meets D's metal, which keeps D short.
well_tie_bottom = mrd.top + WELL_TIE_GAP
ntap = pcell("ntap1", {"w": f"{WELL_TIE_LENGTH}u", "l": "1u"})
span = mrd.right - mrd.left - WELL_TIE_LENGTH
for k in range(3):
    tie_left = mrd.left + k * span / 2
    place(ntap, tie_left, well_tie_bottom)
    box("NWell", tie_left - 0.24, mrd.top, tie_left + WELL_TIE_LENGTH + 0.24, well_tie_bottom)

# Join D: Rd's drain, the well tie, M1's drain and the followers' gates
print("cgstage.py: wiring D")
d_x = m1.stripes[1]
box("Metal1", d_x - 0.08, m1.top, d_x + 0.08, well_tie_bottom + 0.5)
box("Metal1", d_x - 0.08, well_tie_bottom + 0.03, d_x + 0.6, well_tie_bottom + 0.97)
d_y = gate_bar(pair, [0, 1, 2, 3], 1)
box("Metal1", d_x - 0.08, d_y - 0.15, pair.gates[0][0], d_y + 0.15)
label("Metal1.text", "D", (d_x + pair.left) / 2, d_y)

# Contact Rd's gate near its source end
vrd_x = mrd.right - 4.0
vrd_y = mrd.bottom - 0.6
box("GatPoly", vrd_x - 0.32, vrd_y, vrd_x + 0.32, mrd.bottom)
via("GatPoly", "Metal1", vrd_x, vrd_y, columns=2, rows=2)
label("Metal1.text", "VRD", vrd_x, vrd_y)

# Bring Rd's source (VDD) down beside the well
vdd_x = mrd.stripes[1]
box("Metal1", vdd_x - 0.08, mrd.top, vdd_x + 0.08, mrd.bottom - 1.2)
terminals.append(("VDD", vdd_x, mrd.bottom - 1.2, "down"))
via("Metal1", "Metal2", vdd_x, mrd.bottom - 1.2, rows=2)
label("Metal2.text", "VDD", vdd_x, mrd.bottom - 1.6)

# Tie the substrate under the D row
print("cgstage.py: placing the ties")
d_row_tie_top = -TIE_GAP
d_row_tie = pcell("ptap1", {"w": f"{dummy_right.right - TIE_LEFT:.2f}u", "l": "0.78u"})
place(d_row_tie, TIE_LEFT, d_row_tie_top - 0.78)
d_row_rail = d_row_tie_top - 0.39
label("Metal1.text", "VSS", (m1.right + dummy_left.left) / 2, d_row_rail)

# Wire M1: source IN on the west, gate VCG below
m1_gate_y = gate_bar(m1, [0], -1)
label("Metal1.text", "VCG", m1.gates[0][0], m1_gate_y)
label("Metal1.text", "IN", m1.stripes[0], (m1.bottom + m1.top) / 2)

# Tie the dummies to VSS
for dummy in (dummy_left, dummy_right):
    tie_dummy(dummy, d_row_rail)

# Wire the pair A B B A: MLS (DL) outside, MLSR (DLR) inside, drains on VDD
track = {net: TRACK_Y - i * TRACK_PITCH for i, net in enumerate(TRACKS)}

# Place the sink row: MLK2 MLK1 | MLRK1 MLRK2 as one four-finger device
print("cgstage.py: placing the sink row")
sink = Mos("MLK/MLRK", "nmos", 4, 4, 4, 0.0, SINK_Y - 1.0)

# Tie the substrate under the sink row
sink_tie_top = sink.bottom - 0.8
sink_tie = pcell("ptap1", {"w": f"{sink.right - TIE_LEFT:.2f}u", "l": "0.78u"})
place(sink_tie, TIE_LEFT, sink_tie_top - 0.78)
sink_rail = sink_tie_top - 0.39

# Join the two ties on the west side
box("Metal1", TIE_LEFT + 0.16, d_row_rail, TIE_LEFT + 0.66, sink_rail)

# Record the terminals of both rows
stripes_to(pair, ["DL", "VDD", "DLR", "VDD", "DL"], "down")
stripes_to(sink, ["DL", None, "VSS", None, "DLR"], "up")

# Wire the sink gates (VBN) above the sink row
print("cgstage.py: wiring VBN")
vbn_y = gate_bar(sink, [0, 1, 2, 3], 1)
if vbn_y + 0.7 > track["DL"] - 0.36:
    fail("the VBN bar runs into the DL trunk")
label("Metal1.text", "VBN", (sink.gates[1][0] + sink.gates[2][0]) / 2, vbn_y)

# Run each terminal to its trunk
print("cgstage.py: routing the channel")
for net in TRACKS:
    y = track[net]
    xs = []
    for name, x, ty, side in terminals:
        if name != net:
            continue
        xs.append(x)
        box("Metal2", x - 0.1, ty, x + 0.1, y)
        via("Metal2", "Metal3", x, y)
    box("Metal3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# Check that no two Metal2 runs of different nets come close
runs = [(name, x, min(ty, track[name]), max(ty, track[name])) for name, x, ty, side in terminals]
for i, (a, xa, la, ha) in enumerate(runs):
    for b, xb, lb, hb in runs[i + 1:]:
        if a != b and abs(xa - xb) < 0.8 and la < hb + 0.5 and lb < ha + 0.5:
            fail(f"Metal2 runs of {a} and {b} meet near x {xa:.2f}")

# Label the follower outputs on their rises from the sinks
for name, x, ty, side in terminals:
    if side == "up":
        label("Metal2.text", name, x, ty + 0.6)

# Write the layout
output = globals().get("output", "cgstage.gds")
bbox = cell.dbbox()
print(f"cgstage.py: cell {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
ly.write(output)
print(f"cgstage.py: wrote {output}")
