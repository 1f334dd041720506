#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Types out the small layouts of test_rule_check.py
# ==============================================================================
"""Usage: make_cases.py FOLDER

Writes one GDS a case into FOLDER, and CASES gives the counts that
scripts/rule_check.py must print for each. Runs under KLayout's Python."""

import pathlib
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)

# name: (lu_b_violations, wide_space_violations)
CASES = {
    "clean":          (0, 0),
    "lu_b_under":     (0, 0),
    "lu_b_over":      (1, 0),
    "lu_b_partly":    (1, 0),
    "m1_wide_close":  (0, 1),
    "m1_wide_spaced": (0, 0),
    "m1_narrow":      (0, 0),
    "m1_short_run":   (0, 0),
    "m2_wide_close":  (0, 1),
    "m2_not_wide":    (0, 0),
    "m5_wide_close":  (0, 1),
    "m1_10um_close":  (0, 1),
    "m1_10um_spaced": (0, 0),
    "m1_10um_short":  (0, 0),
    "tm2_close":      (0, 1),
    "tm2_short_run":  (0, 0),
}


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def nmos_and_tie(cell, layout, distance):
    """An N+ area 1 um square whose far side lies `distance` um from a substrate tie."""
    box(cell, layout, ACTIV, 0.0, 0.0, 1.0, 1.0)
    tie = 1.0 - distance
    box(cell, layout, ACTIV, tie - 0.5, 0.0, tie, 1.0)
    box(cell, layout, PSD, tie - 0.7, -0.2, tie + 0.2, 1.2)
    box(cell, layout, METAL1, tie - 0.45, 0.1, tie - 0.05, 0.9)


def lines(cell, layout, layer, width, space, run, narrow=0.2):
    """A line `width` wide beside a narrow one, `space` apart over `run` um."""
    box(cell, layout, layer, 0.0, 0.0, width, run)
    box(cell, layout, layer, width + space, 0.0, width + space + narrow, run)


# name: layer, width of the wide line, space, parallel run (um)
LINES = {
    "m1_wide_close":  (METAL1, 0.31, 0.21, 1.1),
    "m1_wide_spaced": (METAL1, 0.31, 0.22, 1.1),
    "m1_narrow":      (METAL1, 0.29, 0.21, 1.1),
    "m1_short_run":   (METAL1, 0.31, 0.21, 0.9),
    "m2_wide_close":  (METAL2, 0.40, 0.23, 1.1),
    "m2_not_wide":    (METAL2, 0.39, 0.23, 1.1),
    "m5_wide_close":  (METAL5, 0.40, 0.23, 1.1),
    "m1_10um_close":  (METAL1, 10.1, 0.59, 10.1),
    "m1_10um_spaced": (METAL1, 10.1, 0.60, 10.1),
    "m1_10um_short":  (METAL1, 10.1, 0.59, 9.9),
}

# TopMetal2's least width is 2 um, so its narrow neighbour is 2 um wide.
TOP_LINES = {
    "tm2_close":     (TOPMETAL2, 5.1, 4.9, 51.0),
    "tm2_short_run": (TOPMETAL2, 5.1, 4.9, 49.0),
}

# name: far side of the N+ area from its tie (um)
TIES = {"lu_b_under": 19.9, "lu_b_over": 20.1}


def build(name, cell, layout):
    if name in LINES:
        nmos_and_tie(cell, layout, 2.0)
        lines(cell, layout, *LINES[name])
    elif name in TOP_LINES:
        nmos_and_tie(cell, layout, 2.0)
        lines(cell, layout, *TOP_LINES[name], narrow=2.0)
    elif name in TIES:
        nmos_and_tie(cell, layout, TIES[name])
    elif name == "lu_b_partly":
        box(cell, layout, ACTIV, 0.0, 0.0, 10.0, 1.0)
        box(cell, layout, ACTIV, -15.5, 0.0, -15.0, 1.0)
        box(cell, layout, PSD, -15.7, -0.2, -14.8, 1.2)
        box(cell, layout, METAL1, -15.45, 0.1, -15.05, 0.9)
    elif name == "clean":
        nmos_and_tie(cell, layout, 5.0)
        box(cell, layout, NWELL, 10.0, -1.0, 14.0, 3.0)
        box(cell, layout, ACTIV, 11.0, 0.0, 12.0, 1.0)
        lines(cell, layout, METAL1, 0.31, 0.22, 1.1)
        lines(cell, layout, METAL2, 0.40, 0.24, 1.1)
    else:
        raise KeyError(name)


def main(argv):
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        build(name, layout.create_cell("TOP"), layout)
        layout.write(str(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
