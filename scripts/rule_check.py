#!/usr/bin/env python3
# ==============================================================================
# rule_check.py  Own measurement of LU.b and the wide-metal spaces
# ==============================================================================
"""Usage: rule_check.py LAYOUT.gds [TOP_CELL | --netlist NETLIST]

Prints lu_b_violations and wide_space_violations for one cell of an IHP
SG13G2 layout: the one named, the first subcircuit of NETLIST (the cell's
extraction, so that the figures are those of the circuit simulated), or the
layout's only top cell. Runs under KLayout's Python ($PYTHON_EXE)."""

import math
import pathlib
import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
CIRCLE_POINTS = 64

# layer, rule, width above which a line is wide, parallel run above which
# the space applies, least space (um)
WIDE_SPACES = [
    ("Metal1",    "M1.e",   0.30,  1.0, 0.22),
    ("Metal1",    "M1.f",  10.0,  10.0, 0.60),
    ("Metal2",    "M2.e",   0.39,  1.0, 0.24),
    ("Metal2",    "M2.f",  10.0,  10.0, 0.60),
    ("Metal3",    "M3.e",   0.39,  1.0, 0.24),
    ("Metal3",    "M3.f",  10.0,  10.0, 0.60),
    ("Metal4",    "M4.e",   0.39,  1.0, 0.24),
    ("Metal4",    "M4.f",  10.0,  10.0, 0.60),
    ("Metal5",    "M5.e",   0.39,  1.0, 0.24),
    ("Metal5",    "M5.f",  10.0,  10.0, 0.60),
    ("TopMetal2", "TM2.bR", 5.0,  50.0, 5.00),
]


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read(path, top_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def netlist_cell(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    found = re.search(r"(?im)^\.subckt\s+(\S+)", path.read_text(errors="replace"))
    if not found:
        raise RuleError(f"{path}: no subcircuit")
    return found[1]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    """Polygon with its corners on the circle, so that its reach never exceeds the radius.

    A point up to 0.12% inside the radius (0.024 um at 20 um), midway between
    two corners, is then counted as out of reach."""
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, top):
    """N+ active outside an N-well that lies farther than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ in the layout")
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    gate = region(layout, top, GATPOLY)
    nplus = activ - psd - nwell
    ptap = (activ & psd) - nwell - gate
    reach = ptap.minkowski_sum(circle(dbu(layout, LU_B_UM))) if not ptap.is_empty() else db.Region()
    return (nplus - reach).count()


# ------------------------------------------------------------------------------
# Wide-metal spaces
# ------------------------------------------------------------------------------

def wide_space(layout, top):
    """Edge pairs closer than the least space beside a wide line over a long run."""
    if region(layout, top, METALS["Metal1"]).is_empty():
        raise RuleError("no Metal1 in the layout")
    count = 0
    for name, _, width, run, space in WIDE_SPACES:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Projection, None,
                                  dbu(layout, run) + 1, None)
        for pair in pairs.each():
            edges = db.Edges([pair.first, pair.second])
            if not edges.interacting(wide).is_empty():
                count += 1
    return count


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if len(argv) > 3 and argv[2] == "--netlist":
            name = netlist_cell(argv[3])
        else:
            name = argv[2] if len(argv) > 2 else None
        layout, top = read(argv[1], name)
        figures = {"lu_b_violations": lu_b(layout, top),
                   "wide_space_violations": wide_space(layout, top)}
    except RuleError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
