#!/usr/bin/env python3
# ==============================================================================
# colcheck.py  Judges the critical column bench's waveform
# ==============================================================================
"""Usage: colcheck.py [RUN_FOLDER]

Samples the control's inputs at every rising clock edge, keeps its own copy
of the column, and prints the wrong bits, the worst data-line split at the
moment SAE crosses half supply, and the access time."""

import os
import pathlib
import sys

import memcheck as m
import schedule as s

ROWS = 16
GROUP = 0
PRESET = 1
FIRST_ACCESS_EDGE = 2

# Every cell starts at 1. Row 0 (beside the precharge, farthest from the
# sense amplifier) takes a 0 and is read with the other fifteen at 1; the
# other fifteen are then written 0, and row 0 takes a 1 and is read with
# them all at 0.
OPS = ([("W", 0, 0), ("R", 0, None)]
       + [("W", row, 0) for row in range(1, ROWS)]
       + [("W", 0, 1), ("R", 0, None), ("R", 8, None)])


def accesses(wave):
    """Every access the control registers, as (edge_ns, kind, row, bit 0 of the data)."""
    found = []
    for edge, kind, word, data in m.accesses(wave, ready=False):
        if word % s.GROUPS != GROUP:
            raise m.BenchError(f"access at {edge:.2f} ns to column group {word % s.GROUPS}")
        found.append((edge, kind, word // s.GROUPS, None if data is None else data & 1))
    return found


def judge(wave, ops):
    """Wrong bits, the smallest split toward the right value, and the access time."""
    memory = {row: PRESET for row in range(ROWS)}
    errors = 0
    splits = []
    settles = []
    read_rows = []
    for edge, kind, row, data in ops:
        if kind == "W":
            memory[row] = data
            continue
        want = memory[row]
        read_rows.append(row)
        sample = edge + s.CYCLE_NS - m.SAMPLE_BEFORE_NS
        got = wave.level("dout", sample)
        if got != want:
            errors += 1
        fire = wave.crossings("sae", edge, sample, direction=1)
        if not fire:
            raise m.BenchError(f"SAE never rises in the read at {edge:.2f} ns")
        split = wave.at("dl", fire[0]) - wave.at("dlb", fire[0])
        splits.append(split if want else -split)
        if got == want and wave.level("dout", edge) != want:
            settles.append(wave.crossings("dout", edge, sample)[-1] - edge)
    expected = [row for kind, row, _ in OPS if kind == "R"]
    for row in set(expected):
        errors += max(0, expected.count(row) - read_rows.count(row))
    if not splits:
        raise m.BenchError("no read registered")
    return errors, min(splits), settles


def column(folder, vdd):
    wave = m.Wave(m.load(folder / "column.txt"), vdd)
    ops = accesses(wave)
    errors, split, settles = judge(wave, ops)
    figures = {"errors": errors, "split_mv": split * 1e3}
    guard = []
    written = [(row, data) for _, kind, row, data in ops if kind == "W"]
    if written != [(row, data) for kind, row, data in OPS if kind == "W"]:
        guard.append("the writes differ from the bench's schedule")
    if settles:
        figures["access_ns"] = max(settles)
    else:
        guard.append("no correct read changed DOUT, so no access time")
    return figures, guard


def main(argv):
    try:
        folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
        figures, guard = column(folder, m.environment("VDD"))
        m.report(figures)
        for line in guard:
            print(f"column: {line}", file=sys.stderr)
        return 1 if guard else 0
    except (m.BenchError, ValueError) as error:
        print(f"colcheck: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
