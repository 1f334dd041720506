#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Types out the waveform cases of test_memcheck.py
# ==============================================================================
"""Each case is the waveform file that a bench would write, typed out from a
macro that behaves exactly as given here. Run from anywhere; it rewrites the
case folders beside this file."""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "benches"))
import schedule as s  # noqa: E402

VDD = 1.2
EDGE = s.EDGE_NS
COLUMNS = (["clk", "ce", "we"] + [f"a{bit}" for bit in range(6)]
           + [f"din{bit}" for bit in range(s.BITS)] + [f"dout{bit}" for bit in range(s.BITS)]
           + ["ready", "sleep", "release", "pd_req", "xdut.vgnd"])
BRANCHES = ["vvdda#branch", "vvdd#branch", "vvddseq#branch"]


# ------------------------------------------------------------------------------
# Waveform writer
# ------------------------------------------------------------------------------

class Trace:
    """A level that steps with 100 ps linear edges."""

    def __init__(self, initial):
        self.points = [(0.0, initial)]

    def step(self, time, level):
        last = self.points[-1][1]
        if level != last:
            self.points.append((time - EDGE / 2, last))
            self.points.append((time + EDGE / 2, level))


def write(path, traces, constants, stop_ns, vecnames=True):
    grid = {0.0, stop_ns}
    for trace in traces.values():
        grid.update(time for time, _ in trace.points)
    grid = np.array(sorted(t for t in grid if 0.0 <= t <= stop_ns))
    names, columns = ["time"], [grid * 1e-9]
    for name in COLUMNS:
        if name in traces:
            times, levels = zip(*traces[name].points)
            values = np.interp(grid, times, levels)
        else:
            values = np.full(len(grid), constants[name])
        names.append(f"v({name})")
        columns.append(values)
    for name in BRANCHES:
        names.append(name)
        if name in traces:
            times, levels = zip(*traces[name].points)
            columns.append(np.interp(grid, times, levels))
        else:
            columns.append(np.full(len(grid), constants[name]))
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        if vecnames:
            out.write(" ".join(names) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Macro that reads with given access times
# ------------------------------------------------------------------------------

def accesses(ops, first_edge, origin, traces, memory, delays, flips=(), skip=(), launch=None):
    """Drive ops from first_edge; return the time of the last DOUT change.

    Inputs change at the falling edge before each access, or launch ns after
    the rising edge before it, as a register-stage host's would."""
    read_index = 0
    last_change = None
    for index, (kind, word) in enumerate(ops):
        edge = s.edge_ns(first_edge + index, origin)
        setup = edge - s.CYCLE_NS / 2 if launch is None else edge - s.CYCLE_NS + launch
        if index in skip or kind == "I":
            traces["ce"].step(setup, 0)
            traces["we"].step(setup, 0)
            continue
        traces["ce"].step(setup, VDD)
        traces["we"].step(setup, VDD if kind == "W" else 0)
        for bit in range(6):
            traces[f"a{bit}"].step(setup, VDD * ((word >> bit) & 1))
        if kind == "W":
            data = s.word_data(word, memory["pattern"])
            memory[word] = data
            for bit in range(s.BITS):
                traces[f"din{bit}"].step(setup, VDD * ((data >> bit) & 1))
            continue
        data = memory[word]
        if read_index in flips:
            data ^= 1
        delay = delays[read_index % len(delays)]
        read_index += 1
        for bit in range(s.BITS):
            level = VDD * ((data >> bit) & 1)
            if traces[f"dout{bit}"].points[-1][1] != level:
                last_change = edge + delay
            traces[f"dout{bit}"].step(edge + delay, level)
    end = s.edge_ns(first_edge + len(ops), origin) - s.CYCLE_NS / 2
    if launch is not None:
        end = s.edge_ns(first_edge + len(ops) - 1, origin) + launch
    traces["ce"].step(end, 0)
    traces["we"].step(end, 0)
    return last_change


def clock(traces, edges, origin=0.0):
    for k in range(edges + 1):
        traces["clk"].step(s.edge_ns(k, origin), VDD)
        traces["clk"].step(s.edge_ns(k, origin) + s.CYCLE_NS / 2, 0)


def fresh(names, initial=0.0):
    return {name: Trace(initial) for name in names}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

ACTIVE = {"vvdda#branch": -20e-6, "vvdd#branch": -25e-6, "vvddseq#branch": -5e-6,
          "sleep": 0.0, "release": VDD, "pd_req": 0.0, "xdut.vgnd": 0.0}


def function_case(name, delays, flips=(), skip=(), pattern=0, garble=False, idle=True,
                  idle_current=None, ready_edge=None):
    """idle False drops the run's idle cycle; idle_current sets VDD's current
    during it; ready_edge raises ready just after that edge instead of at the
    start."""
    ops = s.function_ops(16)
    if not idle:
        ops = [op for op in ops if op[0] != "I"]
    traces = fresh(["clk", "ce", "we"] + [f"a{b}" for b in range(6)]
                   + [f"din{b}" for b in range(s.BITS)] + [f"dout{b}" for b in range(s.BITS)]
                   + ["ready"])
    traces["ready"] = Trace(VDD)
    if ready_edge is not None:
        traces["ready"] = Trace(0.0)
        traces["ready"].step(s.edge_ns(ready_edge) + 0.3, VDD)
    for bit in range(s.BITS):
        traces[f"dout{bit}"].points = [(0.0, VDD)]
    if idle_current is not None:
        edge = s.edge_ns(s.FUNCTION_FIRST_EDGE + ops.index(s.IDLE))
        traces["vvdd#branch"] = Trace(ACTIVE["vvdd#branch"])
        traces["vvdd#branch"].step(edge, idle_current)
        traces["vvdd#branch"].step(edge + s.CYCLE_NS, ACTIVE["vvdd#branch"])
    memory = {"pattern": pattern}
    memory.update({word: s.word_data(word, 1 - pattern) for word in range(s.WORDS)})
    accesses(ops, s.FUNCTION_FIRST_EDGE, 0.0, traces, memory, delays, flips, skip)
    last = s.FUNCTION_FIRST_EDGE + len(ops)
    clock(traces, last)
    path = HERE / name / "function.txt"
    write(path, traces, ACTIVE, s.edge_ns(last) + 2.0)
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")


POWER_DOWN = {"vvdda#branch": -8e-9, "vvdd#branch": -20e-9, "vvddseq#branch": -4e-9,
              "sleep": VDD, "xdut.vgnd": 0.150}


HOST_LAUNCH_NS = 0.4


def retention_case(name, vgnd_end=0.150, release_high=False, delay=2.0,
                   request_after=s.REQUEST_AFTER_EDGE_NS, late=0, words=None):
    """A wake whose ready rises late edges after the usual one. The host reads
    words in that order from the edge after it sees ready."""
    order = s.run_words(16)
    words = order if words is None else words
    ops = [("R", word) for word in words]
    origin = s.WAKE_CLOCK_NS
    first_read = s.FIRST_READ_EDGE + late
    traces = fresh(["clk", "ce", "we"] + [f"a{b}" for b in range(6)]
                   + [f"din{b}" for b in range(s.BITS)] + [f"dout{b}" for b in range(s.BITS)]
                   + ["ready", "release", "pd_req", "xdut.vgnd"])
    traces["pd_req"].points = [(0.0, VDD)]
    request = s.edge_ns(s.REQUEST_EDGE, origin) + request_after
    traces["pd_req"].step(request, 0.0)
    traces["release"].points = [(0.0, VDD if release_high else 0.0)]
    traces["release"].step(request + 0.3, VDD)
    traces["xdut.vgnd"].points = [(0.0, 0.1502), (100.0, 0.150), (s.HOLD_NS - 100.0, 0.150),
                                  (s.HOLD_NS, vgnd_end), (request, vgnd_end),
                                  (request + 1.0, 0.0)]
    traces["ready"].step(s.edge_ns(s.REQUEST_EDGE + 2 + late, origin) + 0.3, VDD)
    memory = {"pattern": 0}
    memory.update({word: s.word_data(word, 0) for word in range(s.WORDS)})
    for bit in range(s.BITS):
        traces[f"dout{bit}"].points = [(0.0, VDD * (1 - ((memory[order[0]] >> bit) & 1)))]
    accesses(ops, first_read, origin, traces, memory, [delay], launch=HOST_LAUNCH_NS)
    last = first_read + len(ops)
    clock(traces, last, origin)
    folder = HERE / name
    write(folder / "retention.txt", traces, POWER_DOWN, s.edge_ns(last, origin) + 2.0)


def main():
    function_case("function_good", [2.5, 2.5, 3.1, 2.5, 2.5])
    function_case("function_ready_late", [2.5], ready_edge=3)
    function_case("function_slow_last", [2.5] * 13 + [3.4, 2.5, 2.5])
    function_case("function_slow_first", [3.4] + [2.5] * 15)
    function_case("function_wrong_bit", [2.5], flips=(5,))
    function_case("function_missing_read", [2.5], skip=(20,))
    function_case("function_garbled", [2.5], garble=True)
    function_case("function_slow_after_idle", [2.5] * 15 + [3.4])
    function_case("function_no_idle", [2.5], idle=False)
    function_case("function_idle_current", [2.5], idle_current=-500e-6)
    retention_case("retention_good")
    retention_case("retention_vgnd_drift", vgnd_end=0.158)
    retention_case("retention_release_high", release_high=True)
    retention_case("retention_late_request", request_after=19.9, late=1)
    order = s.run_words(16)
    retention_case("retention_fixed_schedule", request_after=19.9, late=1,
                   words=order[1:] + order[-1:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
