#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE LIMITS (um)
TIE_REACH = 20.0  # LU.b

# figure, deck rule, layers, width above, run above, minimum space
WIDE_RULES = [
    ("metal1_wide_space_violations", "M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("metal2to5_wide_space_violations", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("wide10_space_violations", "M1.f/Mn.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("topmetal2_wide_space_violations", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load_top(path, top_name):
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"no cell named {top_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"several top cells in {path} ({names}), pick one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    # Use a circumscribed 64-gon so that a point at exactly the reach is not flagged.
    # It overshoots the circle by at most 0.12 % of the radius.
    sides = 64
    outer = radius / math.cos(math.pi / sides)
    points = [
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / sides)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / sides)))
        for k in range(sides)
    ]
    return db.Polygon(points)


def centre(box, dbu):
    middle = box.center()
    return f"({middle.x * dbu:.3f}, {middle.y * dbu:.3f}) um"


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)

    # Substrate is everything outside NWell and PWell:block.
    pwell = db.Region(cell.bbox()) - flat_region(layout, cell, NWELL) - flat_region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu))

    far = nplus - reach
    notes = []
    for area in nplus.interacting(far).each():
        beyond = far.interacting(db.Region(area)).bbox()
        notes.append(f"# LU.b Activ N+ beyond {TIE_REACH:g} um of a pSD tie, "
                     f"part {beyond.width() * dbu:.3f} x {beyond.height() * dbu:.3f} um at {centre(beyond, dbu)}")
    return len(notes), notes


def check_wide_space(layout, cell, rule, layers, width, run, space):
    dbu = layout.dbu
    half = round(width / dbu / 2)
    limits = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1)
    notes = []
    for name in layers:
        metal = flat_region(layout, cell, METALS[name])
        if name == "TopMetal2":
            metal -= flat_region(layout, cell, IND)

        # Opening by half the width keeps only lines strictly wider than the limit.
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_sides = wide.edges() & metal.edges()

        # A region check of metal against its own wide part loses every pair to
        # shielding by the coincident edges, and an edge check has no shielding.
        # A gap counts only where the shielded metal space and the run along a
        # wide side both fail.
        gaps = metal.space_check(round(space / dbu), **limits)
        beside_wide = metal.edges().separation_check(wide_sides, round(space / dbu), **limits)
        markers = (gaps.polygons() & beside_wide.polygons()).merged()

        for marker in markers.each():
            marker_region = db.Region(marker)
            closest = min(pair.distance() for pair in gaps.interacting(marker_region).each()
                          if not (db.Region(pair.polygon(0)) & marker_region).is_empty())
            notes.append(f"# {rule} {name} space {closest * dbu:.3f} um < {space:g} um "
                         f"beside a line wider than {width:g} um at {centre(marker.bbox(), dbu)}")
    return len(notes), notes


def netlist_cells(path):
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    if not names:
        raise RuleError(f"no .subckt in {path}")
    return names


# The extracted netlist names the cell that is signed off, so that cell is measured.
def top_from_netlist(layout_path, netlist_path):
    layout = db.Layout()
    try:
        layout.read(str(layout_path))
    except RuntimeError:
        return None
    for name in netlist_cells(netlist_path):
        for cell in layout.each_cell():
            if cell.name.lower() == name.lower():
                return cell.name
    raise RuleError(f"no cell of {netlist_path} is in {layout_path}")


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("layout", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--netlist", type=Path, help="measure the cell that this SPICE netlist defines")
    args = parser.parse_args()

    try:
        top = args.top
        if args.netlist and not top:
            top = top_from_netlist(args.layout, args.netlist)
        layout, cell = load_top(args.layout, top)

        # Measure everything before printing, so a failure leaves no partial counts.
        figures = []
        notes = []
        count, found = check_latchup(layout, cell)
        figures.append(("lu_b_violations", count))
        notes += found
        for figure, rule, layers, width, run, space in WIDE_RULES:
            count, found = check_wide_space(layout, cell, rule, layers, width, run, space)
            figures.append((figure, count))
            notes += found
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"rules.py: check failed on {args.layout}: {error!r}", file=sys.stderr)
        return 1

    for figure, count in figures:
        print(f"{figure} = {count}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
