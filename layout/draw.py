# Drawing helpers for the block layouts
import sys

import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25)}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# The open layout, set by open_cell
ly = None
cell = None
layers = {}
script = "layout"


def open_cell(name):
    """Open a new layout with one top cell and the layers the blocks draw on."""
    global ly, cell, layers, script
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    layers = {layer: ly.layer(*spec) for layer, spec in LAYERS.items()}
    script = f"{name}.py"
    return ly, cell


def fail(message):
    """Stop with a non-zero exit; KLayout exits 0 on SystemExit with a text."""
    print(f"{script}: {message}", file=sys.stderr)
    raise SystemExit(1)


def pcell(name, params):
    """Make one kit PCell variant and refuse an empty one."""
    variant = ly.create_cell(name, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        fail(f"PCell {name} {params} drew nothing")
    return variant


def place(variant, x, y, rotation=0):
    return cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, False, x, y)))


def indexes(name):
    """Return every layer index of one GDS layer; PCells may bring their own named copy."""
    layer, datatype = LAYERS[name]
    return [index for index in ly.layer_indexes()
            if ly.get_info(index).layer == layer and ly.get_info(index).datatype == datatype]


def shapes(inst, name):
    """Return an instance's boxes on one layer, in the top cell's um."""
    found = [shape.dbox.transformed(inst.dcplx_trans)
             for index in indexes(name) for shape in inst.cell.shapes(index).each()]
    return sorted(set((b.left, b.bottom, b.right, b.top) for b in found))


def box(name, x1, y1, x2, y2):
    cell.shapes(layers[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    cell.shapes(layers[name]).insert(pya.DText(text, x, y))


def via(bottom, top, x, y, columns=1, rows=1):
    """Place a kit via stack; a single via is turned to run along a vertical line."""
    variant = pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                  "vn_columns": columns, "vn_rows": rows})
    single = columns == 1 and rows == 1 and bottom != "GatPoly" and top != "TopMetal1"
    place(variant, x, y, 1 if single else 0)

    # Grow the stack's inner pads to the 0.144 um2 of M2.d to M4.d
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            if rows > 1:
                box(name, x - 0.1, y - 0.4, x + 0.1, y + 0.4)
            else:
                box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_bar(dev, indices, side, level=0):
    """Join gates by a poly bar beyond one Activ edge and contact them; return the Metal1 bar's y."""
    gates = [dev.gates[i] for i in indices]
    edge = dev.top if side > 0 else dev.bottom
    near, far = edge + side * (0.15 + 0.75 * level), edge + side * (0.6 + 0.75 * level)
    box("GatPoly", gates[0][1], near, gates[-1][2], far)
    for _, left, right in gates:
        box("GatPoly", left, edge, right, far)

    # Contact each gate with as many columns as its length takes
    columns = max(1, min(4, int((dev.l - 0.3) / 0.34) + 1))
    half = (0.16 + (columns - 1) * 0.34) / 2 + 0.05
    y = (near + far) / 2
    for middle, _, _ in gates:
        via("GatPoly", "Metal1", middle, y, columns=columns)
    box("Metal1", gates[0][0] - half, y - 0.15, gates[-1][0] + half, y + 0.15)
    return y


def tie_dummy(dev, rail_y):
    """Tie a dummy's gate, source and drain to the rail beyond its outer edge."""
    side = -1 if rail_y < dev.bottom else 1
    gate_bar(dev, [0], side)
    edge = dev.bottom if side < 0 else dev.top
    box("Metal1", dev.stripes[0] - 0.08, edge, dev.stripes[-1] + 0.08, rail_y)
