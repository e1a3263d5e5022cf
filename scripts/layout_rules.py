"""Latch-up and wide-line spacing"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Kit layers, from the kit's KLayout layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# Latch-up rule LU.b
TIE_LIMIT_UM = 20.0

# Wide-line tiers: wider than, run above, space
METAL_TIERS = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METALN_TIERS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
SPACING_RULES = {
    "Metal1": METAL_TIERS,
    "Metal2": METALN_TIERS,
    "Metal3": METALN_TIERS,
    "Metal4": METALN_TIERS,
    "Metal5": METALN_TIERS,
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# Search window per tier, as a multiple of the required space
SEARCH_FACTOR = 5.0

# Disk corners for the tie distance
DISK_POINTS = 128


class LayoutError(Exception):
    """The layout file cannot be measured."""


def load(path, cell_name=None):
    """Read a GDS file and return its layout and the cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    # Pick the cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise LayoutError(f"{path} has several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def region(layout, cell, name):
    """Return the merged shapes of one kit layer, flattened from the cell down."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    """Return a polygon inscribed in a circle of the given radius in database units."""
    points = []
    for step in range(DISK_POINTS):
        angle = 2 * math.pi * step / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, reach):
    """Return the parts of area farther than reach from every tie."""
    return area - ties.minkowski_sum(disk(reach))


def tie_distance(layout, cell):
    """Measure the worst distance from an N+ area outside NWell to a substrate tie.

    Returns a dict with the N+ and tie counts, the worst distance in um (None
    when there is no N+ area or no tie) and the point where it occurs. The
    distance is an upper bound within one database unit plus 0.03 %, because
    the disk grown around the ties is a polygon inside the circle.
    """
    activ = region(layout, cell, "Activ")
    gate = region(layout, cell, "GatPoly")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")

    # Derive N+ source, drain and diffusion, then the P+ ties
    nplus = (activ - gate - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    result = {"nplus": nplus.count(), "ties": ties.count(), "worst_um": None, "at": None}
    if nplus.is_empty() or ties.is_empty():
        return result

    # Bound the search by the diagonal of both layers together
    frame = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(frame.width(), frame.height()) / math.cos(math.pi / DISK_POINTS)) + 1

    # Halve the bracket down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # Locate the worst point
    far = uncovered(nplus, ties, low) if low else nplus
    centre = far.bbox().center()
    result["worst_um"] = high * layout.dbu
    result["at"] = (centre.x * layout.dbu, centre.y * layout.dbu)
    return result


def wide_spaces(metal, width, run, space, dbu):
    """Return the spaces in um beside lines wider than width over a run above run.

    Returns None when no line is that wide. Only spaces below SEARCH_FACTOR
    times the required space are found.
    """
    half = round(width / 2 / dbu)
    search = round(SEARCH_FACTOR * space / dbu)
    min_run = round(run / dbu) + 1

    # Keep the parts wider than width, as the kit's deck does
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Check without shielding: KLayout takes the coincident edges of a line and
    # its own wide part as a shield and then misses the space between two wide lines.
    pairs = metal.separation_check(
        wide, search, False, db.Region.Projection, None, min_run, None, False,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    return sorted(pair.distance() * dbu for pair in pairs.each())


def line_spacing(layout, cell):
    """Measure the spaces beside wide lines on every metal with the rule.

    Returns a dict by layer name of tier lists. Each tier holds its width, run
    and required space, the search window, "spaces" (None when no line is wide
    enough) and "margin_um" of its smallest space, or None.
    """
    dbu = layout.dbu
    results = {}
    for name, tiers in SPACING_RULES.items():
        metal = region(layout, cell, name)
        results[name] = []
        for width, run, space in tiers:
            spaces = wide_spaces(metal, width, run, space, dbu)
            results[name].append({
                "width_um": width, "run_um": run, "required_um": space,
                "window_um": SEARCH_FACTOR * space, "spaces": spaces,
                "margin_um": spaces[0] - space if spaces else None,
            })
    return results


def worst_tier(tiers):
    """Return the tier with the smallest margin, or None when no space was found."""
    found = [tier for tier in tiers if tier["margin_um"] is not None]
    return min(found, key=lambda tier: tier["margin_um"]) if found else None


def figure(name, value):
    """Print one result line, with floats to a nanometre."""
    if isinstance(value, float):
        value = f"{value:.3f}".rstrip("0").rstrip(".")
    print(f"{name} = {value}")


def main(argv=None):
    """Measure both rules on one GDS file and return the exit code."""
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing on a drawn cell.")
    parser.add_argument("gds", help="GDS file of the drawn cell")
    parser.add_argument("--cell", help="cell to measure (default the only top cell)")
    options = parser.parse_args(argv)

    # Read the layout
    try:
        layout, cell = load(options.gds, options.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print(f"== {options.gds}: cell {cell.name}, database unit {layout.dbu} um")
    broken = False

    # Measure the tie distance
    print(f"== LU.b: N+ outside NWell within {TIE_LIMIT_UM:g} um of a substrate tie")
    lu = tie_distance(layout, cell)
    print(f"lu: {lu['nplus']} N+ areas, {lu['ties']} ties")
    if lu["nplus"] == 0:
        print("lu: no N+ area outside NWell, nothing to check")
        figure("lu_ok", 1)
    elif lu["ties"] == 0:
        print("lu: N+ area but no substrate tie")
        figure("lu_ok", 0)
        broken = True
    else:
        x, y = lu["at"]
        print(f"lu: worst point near ({x:.3f}, {y:.3f}) um")
        ok = lu["worst_um"] <= TIE_LIMIT_UM
        broken = broken or not ok
        figure("lu_worst_um", lu["worst_um"])
        figure("lu_ok", int(ok))

    # Measure the wide-line spaces
    print("== wide-line spacing")
    spacing = line_spacing(layout, cell)
    worst_margin = None
    any_wide = False
    for name, tiers in spacing.items():
        label = name.lower()
        if all(tier["spaces"] is None for tier in tiers):
            print(f"{label}: no wide lines")
            continue
        any_wide = True

        # Report each tier
        for tier in tiers:
            rule = f"{label} wider than {tier['width_um']:g} um over {tier['run_um']:g} um"
            if tier["spaces"] is None:
                print(f"{rule}: no lines that wide")
            elif not tier["spaces"]:
                print(f"{rule}: no space under {tier['window_um']:g} um")
            else:
                print(f"{rule}: {len(tier['spaces'])} spaces, smallest {tier['spaces'][0]:.3f} um,"
                      f" needs {tier['required_um']:g} um")

        # Report the layer
        worst = worst_tier(tiers)
        if worst is None:
            print(f"{label}: no space beside a wide line within the search window")
            continue
        figure(f"space_{label}_worst_um", worst["spaces"][0])
        figure(f"space_{label}_required_um", worst["required_um"])
        if worst_margin is None or worst["margin_um"] < worst_margin:
            worst_margin = worst["margin_um"]
    if worst_margin is None:
        print("space: no space beside a wide line within the search window" if any_wide
              else "space: no wide lines on any metal")
        figure("space_ok", 1)
    else:
        ok = worst_margin >= -1e-9
        broken = broken or not ok
        figure("space_worst_margin_um", worst_margin)
        figure("space_ok", int(ok))

    # Summarise
    print("== a rule is broken" if broken else "== both rules are met")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
