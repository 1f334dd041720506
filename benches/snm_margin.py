#!/usr/bin/env python3
# ==============================================================================
# snm_margin.py  Signed static noise margin of a butterfly
# ==============================================================================
"""Signed largest-square margin of a bitcell butterfly.

Each lobe is measured on axes turned by 45 degrees. Along every diagonal line
the two curves are a distance d apart, and a square of side d / sqrt(2) fits
between them there. The lobe's signed size is the largest such side over its
half of the plane, taken with the sign that is positive while the lobe is
open, so a closed lobe reads the negative distance by which it misses.
"""

import math
import os
import pathlib
import sys

import numpy as np

Q_SWEEP = "snm_q_sweep.dat"
QB_SWEEP = "snm_qb_sweep.dat"
MIN_POINTS = 20
GRID_POINTS = 20001


class MarginError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Return (forced, read) arrays from a two-column wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MarginError(f"{path}:{number}: expected two columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MarginError(f"{path}:{number}: not a number") from None
    data = np.array(rows, dtype=float).reshape(-1, 2)
    if len(data) < MIN_POINTS:
        raise MarginError(f"{path}: {len(data)} points, at least {MIN_POINTS} needed")
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: not finite")
    forced, read = data[:, 0], data[:, 1]
    if np.any(np.diff(forced) <= 0):
        raise MarginError(f"{path}: sweep is not increasing")
    if abs(forced[0]) > 0.01 * forced[-1]:
        raise MarginError(f"{path}: sweep does not start at 0 V")

    # A cell's transfer curve falls. A rise as steep as the sweep itself is
    # garbage, and it would also fold the curve on the turned axes.
    if np.any(np.diff(read) >= np.diff(forced)):
        raise MarginError(f"{path}: transfer curve is not falling")
    return forced, read


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def lobe_margins(q_sweep, qb_sweep):
    """Signed sizes (V) of the lobe holding Q low and the lobe holding Q high.

    q_sweep is (Q, QB) with Q forced, qb_sweep is (QB, Q) with QB forced.
    """
    q1, qb1 = q_sweep
    qb2, q2 = qb_sweep
    if abs(q1[-1] - qb2[-1]) > 0.02 * max(q1[-1], qb2[-1]):
        raise MarginError("the two sweeps end at different supplies")

    # turned axes, x = Q and y = QB
    v1 = (qb1 - q1) / math.sqrt(2)
    u1 = (qb1 + q1) / math.sqrt(2)
    v2 = (qb2 - q2) / math.sqrt(2)
    u2 = (qb2 + q2) / math.sqrt(2)
    order1 = np.argsort(v1)
    order2 = np.argsort(v2)

    low = max(v1.min(), v2.min())
    high = min(v1.max(), v2.max())
    if not low < 0 < high:
        raise MarginError("the curves do not span both lobes")
    grid = np.linspace(low, high, GRID_POINTS)
    along1 = np.interp(grid, v1[order1], u1[order1])
    along2 = np.interp(grid, v2[order2], u2[order2])
    side = (along1 - along2) / math.sqrt(2)

    q_low = side[grid > 0].max()
    q_high = (-side[grid < 0]).max()
    return float(q_low), float(q_high)


def read_margin(q_sweep, qb_sweep):
    return min(lobe_margins(q_sweep, qb_sweep))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        margin = read_margin(read_sweep(folder / Q_SWEEP), read_sweep(folder / QB_SWEEP))
    except MarginError as error:
        print(f"snm_margin: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {1000 * margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
