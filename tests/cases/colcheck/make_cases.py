#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Types out the waveform cases of test_colcheck.py
# ==============================================================================
"""Each case is the waveform file that the column bench would write, from a
column that behaves exactly as given here. It rewrites the case folders
beside this file."""

import importlib.util
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "benches"))
import colcheck as c  # noqa: E402
import schedule as s  # noqa: E402

spec = importlib.util.spec_from_file_location("memcheck_cases", HERE.parent / "memcheck" / "make_cases.py")
memcheck_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(memcheck_cases)
Trace = memcheck_cases.Trace

VDD = 1.2
SIGNALS = (["clk", "ce", "we"] + [f"a{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(4)]
           + ["dout", "sae", "dl", "dlb"])
SPLIT_START_NS = 0.5
SAE_NS = 1.2


def case(name, splits, delays, flips=(), skip=(), no_sae=(), garble=False):
    """One read per entry of splits and delays, in the order of the schedule."""
    traces = {name: Trace(0.0) for name in SIGNALS}
    for line in ("dl", "dlb", "dout"):
        traces[line].points = [(0.0, VDD)]
    memory = {row: c.PRESET for row in range(c.ROWS)}
    read = 0
    for index, (kind, row, data) in enumerate(c.OPS):
        edge = s.edge_ns(c.FIRST_ACCESS_EDGE + index)
        setup = edge - s.CYCLE_NS / 2
        if kind == "R" and read in skip:
            traces["ce"].step(setup, 0)
            read += 1
            continue
        word = s.GROUPS * row + c.GROUP
        traces["ce"].step(setup, VDD)
        traces["we"].step(setup, VDD if kind == "W" else 0)
        for bit in range(6):
            traces[f"a{bit}"].step(setup, VDD * ((word >> bit) & 1))
        if kind == "W":
            memory[row] = data
            traces["din0"].step(setup, VDD * data)
            continue
        value = memory[row] ^ (read in flips)
        falling = "dlb" if (splits[read] > 0) == bool(memory[row]) else "dl"
        traces[falling].step(edge + SPLIT_START_NS, VDD - abs(splits[read]))
        traces[falling].step(edge + s.CYCLE_NS / 2, VDD)
        if read not in no_sae:
            traces["sae"].step(edge + SAE_NS, VDD)
            traces["sae"].step(edge + s.CYCLE_NS / 2, 0)
        traces["dout"].step(edge + delays[read], VDD * value)
        read += 1
    last = c.FIRST_ACCESS_EDGE + len(c.OPS)
    traces["ce"].step(s.edge_ns(last - 1) + s.CYCLE_NS / 2, 0)
    for k in range(last + 1):
        traces["clk"].step(s.edge_ns(k), VDD)
        traces["clk"].step(s.edge_ns(k) + s.CYCLE_NS / 2, 0)

    stop = s.edge_ns(last) + 2.0
    grid = sorted({0.0, stop} | {t for trace in traces.values() for t, _ in trace.points if t <= stop})
    path = HERE / name / "column.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write("time " + " ".join(f"v({signal})" for signal in SIGNALS) + "\n")
        for index, time in enumerate(grid):
            values = [np.interp(time, *zip(*traces[signal].points)) for signal in SIGNALS]
            fields = [f"{value:.9e}" for value in [time * 1e-9] + values]
            if garble and index == 5:
                fields[3] = "x1.0"
            out.write(" ".join(fields) + "\n")


def main():
    case("column_good", [0.30, 0.15, 0.25], [1.5, 1.8, 1.6])
    case("column_split_first", [0.15, 0.30, 0.25], [1.9, 1.5, 1.6])
    case("column_split_last", [0.30, 0.25, 0.15], [1.5, 1.6, 1.9])
    case("column_wrong_sign", [0.30, -0.15, 0.25], [1.5, 1.8, 1.6], flips=(1,))
    case("column_wrong_bit", [0.30, 0.15, 0.25], [1.5, 1.8, 1.6], flips=(2,))
    case("column_missing_read", [0.30, 0.15, 0.25], [1.5, 1.8, 1.6], skip=(2,))
    case("column_no_sae", [0.30, 0.15, 0.25], [1.5, 1.8, 1.6], no_sae=(1,))
    case("column_garbled", [0.30, 0.15, 0.25], [1.5, 1.8, 1.6], garble=True)


if __name__ == "__main__":
    main()
