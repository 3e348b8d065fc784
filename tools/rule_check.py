#!/usr/bin/env python3
# ==============================================================================
# rule_check.py : latch-up tie distance and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
NEEDED = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# Widths and runs are strict bounds: a line exactly as wide as the bound, or a
# run exactly as long, is not held to the wider space.

@dataclass(frozen=True)
class WideSpacing:
    name: str
    layer: str
    wider_than: float
    run_above: float
    space: float


TIE_DISTANCE = 20.0   # LU.b, um

WIDE_RULES = [WideSpacing("m1_e", "Metal1", 0.30, 1.0, 0.22), WideSpacing("m1_f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [WideSpacing(f"m{number}_e", f"Metal{number}", 0.39, 1.0, 0.24),
                   WideSpacing(f"m{number}_f", f"Metal{number}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(WideSpacing("tm2_br", "TopMetal2", 5.0, 50.0, 5.0))

# The least space is looked for out to this many times each rule's space.
WINDOW = 4

# Sides of the polygon that stands for a disk. Its corners lie on the circle,
# so distances along the axes are exact and others read at most 0.03 % long.
DISK_SIDES = 128


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_layer_map(path):
    """{name: (layer, datatype)} of every drawing layer in a KLayout .lyp file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    found = {}
    pattern = r"<name>\s*([\w$]+)\.drawing\s*</name>\s*<source>\s*(\d+)/(\d+)"
    for name, layer, datatype in re.findall(pattern, text):
        found[name] = (int(layer), int(datatype))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise CheckError(f"{path} has no drawing layer {', '.join(missing)}")
    return found


def read_layout(path, top):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path} has no cell {top}")
        return layout, cell
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def disk(radius):
    angles = [2 * math.pi * n / DISK_SIDES for n in range(DISK_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])


def within(ties, radius):
    """Every point within radius of a tie, in database units."""
    if radius <= 0:
        return ties.dup()
    return (ties.minkowski_sum(disk(radius)) + ties).merged()


def tie_distance(layout, cell, layers):
    """(worst distance in um, or None with no tie; area beyond the bound in um2; pieces beyond the bound)."""
    well = region(layout, cell, layers["NWell"])
    active, implant = region(layout, cell, layers["Activ"]), region(layout, cell, layers["pSD"])
    n_plus = (active - implant - well).merged()
    ties = ((active & implant) - well).merged()
    unit = layout.dbu
    if n_plus.is_empty():
        return 0.0, 0.0, 0
    if ties.is_empty():
        return None, n_plus.area() * unit * unit, n_plus.count()
    beyond = (n_plus - within(ties, round(TIE_DISTANCE / unit))).merged()

    # smallest radius that covers every part of the N+ area, to one unit
    extent = (n_plus + ties).bbox()
    low, high = 0, round(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * unit, beyond.area() * unit * unit, beyond.count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_pairs(metal, rule, reach, unit):
    """Edge pairs closer than reach between a line wider than the rule's width and other metal.

    Only pairs whose parallel run passes the rule's run are kept.
    """
    half = round(rule.wider_than / unit / 2)
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return []
    run = round(rule.run_above / unit) + 1
    # Unshielded, since the wide part lies inside its own line, whose edges would shield every neighbour.
    pairs = wide.separation_check(metal, round(reach / unit), False, db.Metrics.Projection, None, run, None, False)
    return [pair for pair in pairs.each() if pair.distance() > 0]


def wide_spacing(layout, cell, layers, rule):
    """(edge pairs closer than the rule's space, least space in um within the window or None)."""
    metal, unit = region(layout, cell, layers[rule.layer]), layout.dbu
    near = wide_pairs(metal, rule, rule.space * WINDOW, unit)
    least = min((pair.distance() for pair in near), default=None)
    violations = sum(1 for pair in near if pair.distance() < round(rule.space / unit))
    return violations, None if least is None else least * unit


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, top=None, layer_map=LAYER_MAP):
    """Lines of figures, and whether every rule holds."""
    layers = read_layer_map(layer_map)
    layout, cell = read_layout(path, top)
    if all(region(layout, cell, layers[name]).is_empty() for name in NEEDED):
        raise CheckError(f"{path}: cell {cell.name} has no shape on any of the layers {', '.join(NEEDED)}")

    lines, clean = [], True
    worst, beyond_area, beyond = tie_distance(layout, cell, layers)
    if worst is not None:
        lines.append(f"lu_b_worst_um = {worst:.3f}")
    lines.append(f"lu_b_beyond_um2 = {beyond_area:.4g}")
    lines.append(f"lu_b_violations = {beyond}")
    clean &= beyond == 0

    for rule in WIDE_RULES:
        violations, least = wide_spacing(layout, cell, layers, rule)
        if least is not None:
            lines.append(f"{rule.name}_least_space_um = {least:.3f}")
        lines.append(f"{rule.name}_violations = {violations}")
        clean &= violations == 0
    return lines, clean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", default=str(LAYER_MAP),
                        help="KLayout layer properties with the kit's layer numbers")
    args = parser.parse_args(argv)
    try:
        lines, clean = check(args.gds, args.top, args.layers)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if not clean:
        print("rule_check: rules violated", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
