#!/usr/bin/env python3
import random
import sys
from pathlib import Path

import klayout.db as db

OUTPUT = Path(__file__).resolve().parent / "rules"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def rect(cell, layer, x, y, width, height):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x, y, x + width, y + height))


def tie(cell, x, y, size=2.0):
    rect(cell, ACTIV, x, y, size, size)
    rect(cell, PSD, x - 0.2, y - 0.2, size + 0.4, size + 0.4)


def lines(cell, layer, widths, gaps, length, offsets=None):
    """Vertical lines left to right, with the given gaps between them."""
    offsets = offsets or [0.0] * len(widths)
    x = 0.0
    for number, width in enumerate(widths):
        rect(cell, layer, x, offsets[number], width, length)
        if number < len(gaps):
            x += width + gaps[number]


def reverse(draw):
    def reversed_case(cell):
        draw(cell)
        cell.transform(db.DTrans(db.DTrans.R180))
    return reversed_case


# LU.B CASES
# The far and near cases have a second, farther tie on the other side.
def lu_b_far(cell):
    tie(cell, 0, 0)
    rect(cell, ACTIV, 27, 0, 2, 2)
    tie(cell, 69, 0)


def lu_b_near(cell):
    tie(cell, 0, 0)
    rect(cell, ACTIV, 19, 0, 2, 2)
    tie(cell, 61, 0)


def lu_b_long(cell):
    # Only the far end of this strip is beyond reach.
    tie(cell, 0, 0)
    rect(cell, ACTIV, 12, 0, 20, 2)


def lu_b_diagonal(cell):
    # The far corner is 14.4 um off in x and y, which is 20.4 um on the diagonal.
    tie(cell, 0, 0)
    rect(cell, ACTIV, 15.4, 15.4, 1, 1)


def lu_b_diagonal_near(cell):
    # The far corner is 14.0 um off in x and y, which is 19.8 um on the diagonal.
    tie(cell, 0, 0)
    rect(cell, ACTIV, 15.0, 15.0, 1, 1)


def lu_b_nwell(cell):
    tie(cell, 0, 0)
    rect(cell, ACTIV, 27, 0, 2, 2)
    rect(cell, NWELL, 26, -1, 4, 4)


def lu_b_tie_in_nwell(cell):
    # A pSD tap inside NWell does not tie the substrate.
    tie(cell, 0, 0)
    rect(cell, NWELL, -1, -1, 4, 4)
    rect(cell, ACTIV, 10, 0, 2, 2)


def lu_b_nsd_block(cell):
    tie(cell, 0, 0)
    rect(cell, ACTIV, 27, 0, 2, 2)
    rect(cell, NSD_BLOCK, 26.8, -0.2, 2.4, 2.4)


# METAL1 CASES (M1.e)
def m1_wide(cell):
    lines(cell, METAL1, [0.35, 0.35, 0.35], [0.20, 0.25], 2.0)


def m1_stepped(cell):
    # The gap is 0.20 um on the lower half and 0.21 um on the upper half.
    lines(cell, METAL1, [0.35], [], 3.0)
    rect(cell, METAL1, 0.55, 0.0, 0.35, 1.5)
    rect(cell, METAL1, 0.56, 1.5, 0.34, 1.5)


def m1_wide_edge(cell):
    lines(cell, METAL1, [0.35, 0.35], [0.22], 2.0)


def m1_narrow(cell):
    lines(cell, METAL1, [0.30, 0.30], [0.18], 5.0)


def m1_narrow_beside_wide(cell):
    lines(cell, METAL1, [1.0, 0.16], [0.18], 2.0)


def m1_narrow_beside_wide_short(cell):
    rect(cell, METAL1, 0.0, 0.0, 1.0, 3.0)
    rect(cell, METAL1, 1.18, 1.0, 0.16, 1.0)


def m1_wide_pad(length):
    # Only the pad on the narrow line is wide, and its side is the one that faces the neighbour.
    def draw(cell):
        lines(cell, METAL1, [0.2, 0.2], [0.2], 3.0)
        rect(cell, METAL1, -0.3, 1.0, 0.5, length)
    return draw


def m1_wide_hierarchy(cell):
    # One line comes from a rotated instance, so flattening is exercised.
    layout = cell.layout()
    child = layout.create_cell("M1LINE")
    rect(child, METAL1, 0.0, 0.0, 2.0, 0.35)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, 90, False, 0.35, 0.0)))
    rect(cell, METAL1, 0.55, 0.0, 0.35, 2.0)


# METAL2 TO METAL5 CASES (Mn.e)
def mn_wide(layer):
    def draw(cell):
        lines(cell, layer, [0.45, 0.45, 0.45], [0.22, 0.30], 2.0)
    return draw


def mn_wide_edge(cell):
    lines(cell, METAL3, [0.45, 0.45], [0.24], 2.0)


def mn_run_edge(cell):
    lines(cell, METAL3, [0.45, 0.45], [0.22], 2.0, offsets=[0.0, 1.0])


def mn_narrow(cell):
    lines(cell, METAL3, [0.39, 0.39], [0.22], 5.0)


# WIDE METAL CASES (M1.f, Mn.f)
def wide10(layer):
    def draw(cell):
        lines(cell, layer, [12.0, 12.0, 12.0], [0.5, 0.7], 12.0)
    return draw


def wide10_space_edge(cell):
    lines(cell, METAL2, [12.0, 12.0], [0.6], 12.0)


def wide10_run_edge(cell):
    lines(cell, METAL2, [12.0, 12.0], [0.5], 12.0, offsets=[0.0, 2.0])


def wide10_width_edge(cell):
    lines(cell, METAL2, [10.0, 10.0], [0.5], 12.0)


def wide10_shielded(cell):
    # The narrow line hides the two wide lines from each other, so each gap
    # is a violation of its own.
    lines(cell, METAL1, [12.0, 0.16, 12.0], [0.18, 0.18], 12.0)


# TOPMETAL2 CASES (TM2.bR)
def tm2_wide(cell):
    lines(cell, TOPMETAL2, [6.0, 6.0, 6.0], [4.0, 5.5], 60.0)


def tm2_space_edge(cell):
    lines(cell, TOPMETAL2, [6.0, 6.0], [5.0], 60.0)


def tm2_width_edge(cell):
    lines(cell, TOPMETAL2, [5.0, 5.0], [4.0], 60.0)


def tm2_run_edge(cell):
    lines(cell, TOPMETAL2, [6.0, 6.0], [4.0], 60.0, offsets=[0.0, 10.0])


def tm2_inductor(cell):
    tm2_wide(cell)
    rect(cell, IND, -1.0, -1.0, 31.5, 62.0)


# CLEAN BLOCK
def clean(cell):
    tie(cell, 0, 0)
    rect(cell, ACTIV, 8, 0, 4, 2)
    rect(cell, NWELL, 20, -2, 10, 6)
    rect(cell, ACTIV, 22, 0, 2, 2)
    rect(cell, PSD, 21.8, -0.2, 2.4, 2.4)
    lines(cell, METAL1, [0.35, 0.16, 0.35], [0.22, 0.22], 5.0)
    lines(cell, METAL2, [0.45, 0.45], [0.24], 5.0)
    lines(cell, METAL5, [12.0, 12.0], [0.6], 12.0)
    lines(cell, TOPMETAL2, [6.0, 6.0], [5.0], 60.0)


CASES = {
    "lu_b_far_a": lu_b_far,
    "lu_b_far_b": reverse(lu_b_far),
    "lu_b_near_a": lu_b_near,
    "lu_b_near_b": reverse(lu_b_near),
    "lu_b_long": lu_b_long,
    "lu_b_diagonal": lu_b_diagonal,
    "lu_b_diagonal_near": lu_b_diagonal_near,
    "lu_b_nwell": lu_b_nwell,
    "lu_b_tie_in_nwell": lu_b_tie_in_nwell,
    "lu_b_nsd_block": lu_b_nsd_block,
    "m1_wide_a": m1_wide,
    "m1_wide_b": reverse(m1_wide),
    "m1_stepped_a": m1_stepped,
    "m1_stepped_b": reverse(m1_stepped),
    "m1_wide_edge": m1_wide_edge,
    "m1_narrow": m1_narrow,
    "m1_narrow_beside_wide": m1_narrow_beside_wide,
    "m1_narrow_beside_wide_short": m1_narrow_beside_wide_short,
    "m1_wide_pad": m1_wide_pad(1.5),
    "m1_wide_pad_short": m1_wide_pad(0.8),
    "m1_wide_hierarchy": m1_wide_hierarchy,
    "mn_wide_metal2": mn_wide(METAL2),
    "mn_wide_metal3_a": mn_wide(METAL3),
    "mn_wide_metal3_b": reverse(mn_wide(METAL3)),
    "mn_wide_metal4": mn_wide(METAL4),
    "mn_wide_metal5": mn_wide(METAL5),
    "mn_wide_edge": mn_wide_edge,
    "mn_run_edge": mn_run_edge,
    "mn_narrow": mn_narrow,
    "wide10_metal1": wide10(METAL1),
    "wide10_metal2_a": wide10(METAL2),
    "wide10_metal2_b": reverse(wide10(METAL2)),
    "wide10_metal5": wide10(METAL5),
    "wide10_space_edge": wide10_space_edge,
    "wide10_run_edge": wide10_run_edge,
    "wide10_width_edge": wide10_width_edge,
    "wide10_shielded": wide10_shielded,
    "tm2_wide_a": tm2_wide,
    "tm2_wide_b": reverse(tm2_wide),
    "tm2_space_edge": tm2_space_edge,
    "tm2_width_edge": tm2_width_edge,
    "tm2_run_edge": tm2_run_edge,
    "tm2_inductor": tm2_inductor,
    "clean": clean,
}


def write_case(name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    draw(top)
    layout.write(str(OUTPUT / f"{name}.gds"))


def write_faulty():
    # Random bytes under a .gds name, with a fixed seed so the file never changes.
    noise = random.Random(1).randbytes(4096)
    (OUTPUT / "garbled.gds").write_bytes(b"\x5a" + noise)
    (OUTPUT / "truncated.gds").write_bytes(b"\x00\x06\x00\x02" + noise)

    layout = db.Layout()
    layout.write(str(OUTPUT / "empty.gds"))

    layout = db.Layout()
    for name in ("LEFT", "RIGHT"):
        rect(layout.create_cell(name), METAL1, 0, 0, 1, 1)
    layout.write(str(OUTPUT / "two_tops.gds"))


def main():
    OUTPUT.mkdir(exist_ok=True)
    for name, draw in CASES.items():
        write_case(name, draw)
    write_faulty()
    print(f"wrote {len(CASES) + 4} cases to {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
