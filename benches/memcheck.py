#!/usr/bin/env python3
# ==============================================================================
# memcheck.py  Judges the macro benches' waveforms
# ==============================================================================
"""Usage: memcheck.py function|retention|startup [RUN_FOLDER]

Samples the macro's pins at every rising clock edge, keeps its own copy of
the memory, and prints the figures of the bench."""

import os
import pathlib
import sys

import numpy as np

import schedule as s

SAMPLE_BEFORE_NS = 1.0
HIGH = 0.8
LOW = 0.2
VGND_GUARD_MV = 5.0
RELEASE_LOW = 0.1


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def signal_name(label):
    label = label.strip().lower()
    if label.startswith("v(") and label.endswith(")"):
        label = label[2:-1]
    if label.startswith("i(") and label.endswith(")"):
        label = label[2:-1] + "#branch"
    return label


def load(path, timed=True):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames.

    An operating point's file has no time column; its first column is
    whatever vector ngspice takes as the scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = [signal_name(label) for label in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite value")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if not timed:
        return columns
    time = columns.get("time")
    if time is None:
        raise BenchError(f"{path}: no time column")
    if len(time) > 1 and np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return columns


class Wave:
    def __init__(self, columns, vdd):
        self.columns = columns
        self.time = columns["time"] * 1e9
        self.vdd = vdd

    def trace(self, name):
        if name not in self.columns:
            raise BenchError(f"signal {name} missing from the waveform")
        return self.columns[name]

    def at(self, name, time_ns):
        if time_ns < self.time[0] or time_ns > self.time[-1]:
            raise BenchError(f"{name} asked at {time_ns:.2f} ns, outside the run")
        return float(np.interp(time_ns, self.time, self.trace(name)))

    def level(self, name, time_ns):
        value = self.at(name, time_ns)
        if value >= HIGH * self.vdd:
            return 1
        if value <= LOW * self.vdd:
            return 0
        return None

    def crossings(self, name, start_ns=None, stop_ns=None, direction=0):
        """Times at which a trace crosses half the supply, interpolated."""
        values = self.trace(name) - self.vdd / 2
        above = values > 0
        index = np.nonzero(above[1:] != above[:-1])[0]
        times = []
        for i in index:
            rising = above[i + 1]
            if direction > 0 and not rising or direction < 0 and rising:
                continue
            fraction = values[i] / (values[i] - values[i + 1])
            times.append(self.time[i] + fraction * (self.time[i + 1] - self.time[i]))
        return [t for t in times
                if (start_ns is None or t > start_ns) and (stop_ns is None or t <= stop_ns)]

    def mean(self, names, start_ns, stop_ns):
        if start_ns < self.time[0] or stop_ns > self.time[-1] or stop_ns <= start_ns:
            raise BenchError(f"current window {start_ns:.1f} to {stop_ns:.1f} ns outside the run")
        grid = np.concatenate(([start_ns], self.time[(self.time > start_ns) & (self.time < stop_ns)], [stop_ns]))
        total = sum(np.interp(grid, self.time, self.trace(name)) for name in names)
        return float(np.trapezoid(total, grid) / (stop_ns - start_ns))


# ------------------------------------------------------------------------------
# Accesses and the reference memory
# ------------------------------------------------------------------------------

def bus(wave, prefix, width, time_ns):
    value = 0
    for bit in range(width):
        level = wave.level(f"{prefix}{bit}", time_ns)
        if level is None:
            raise BenchError(f"{prefix}{bit} between levels at {time_ns:.2f} ns")
        value |= level << bit
    return value


def accesses(wave, ready=True):
    """Every access the macro registers, as (edge_ns, kind, word, data).

    With ready, an access while ready is low fails the run."""
    found = []
    for edge in wave.crossings("clk", direction=1):
        sample = edge - SAMPLE_BEFORE_NS
        if sample < wave.time[0]:
            continue
        enable = wave.level("ce", sample)
        if enable is None:
            raise BenchError(f"ce between levels at {sample:.2f} ns")
        if not enable:
            continue
        if ready and wave.level("ready", sample) != 1:
            raise BenchError(f"access at {edge:.2f} ns while ready is low")
        write = wave.level("we", sample)
        if write is None:
            raise BenchError(f"we between levels at {sample:.2f} ns")
        word = bus(wave, "a", 6, sample)
        data = bus(wave, "din", s.BITS, sample) if write else None
        found.append((edge, "W" if write else "R", word, data))
    return found


def judge(wave, ops, memory, expected_reads):
    """Wrong bits over all reads, and each read's record."""
    memory = dict(memory)
    errors = 0
    reads = []
    for edge, kind, word, data in ops:
        if kind == "W":
            memory[word] = data
            continue
        expected = memory.get(word)
        sample = edge + s.CYCLE_NS - SAMPLE_BEFORE_NS
        before = [wave.level(f"dout{bit}", edge) for bit in range(s.BITS)]
        after = [wave.level(f"dout{bit}", sample) for bit in range(s.BITS)]
        wrong = 0
        changed = []
        for bit in range(s.BITS):
            want = None if expected is None else (expected >> bit) & 1
            if after[bit] is None or want is None or after[bit] != want:
                wrong += 1
            elif before[bit] != want:
                changed.append(bit)
        settle = None
        if wrong == 0 and changed:
            last = [wave.crossings(f"dout{bit}", edge, sample) for bit in changed]
            if not all(last):
                raise BenchError(f"read at {edge:.2f} ns: DOUT changed with no crossing")
            settle = max(times[-1] for times in last)
        errors += wrong
        reads.append({"edge": edge, "word": word, "wrong": wrong, "settle": settle})
    seen = {}
    for read in reads:
        seen[read["word"]] = seen.get(read["word"], 0) + 1
    for word in set(expected_reads):
        missing = expected_reads.count(word) - seen.get(word, 0)
        if missing > 0:
            errors += s.BITS * missing
    return errors, reads


def access_time(reads):
    """Worst clock-to-data time over the correct reads that change DOUT."""
    times = [read["settle"] - read["edge"] for read in reads if read["settle"] is not None]
    if not times:
        raise BenchError("no correct read changed DOUT, so no access time")
    return max(times)


SUPPLIES = ["vvdda#branch", "vvdd#branch", "vvddseq#branch"]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def function(folder, vdd, pattern, words):
    wave = Wave(load(folder / "function.txt"), vdd)
    ops = accesses(wave)
    if not ops:
        raise BenchError("no access registered")
    memory = {word: s.word_data(word, 1 - pattern) for word in range(s.WORDS)}
    errors, reads = judge(wave, ops, memory, s.run_words(words))

    # active current over the access cycles, without the idle one
    cycles = [wave.mean(SUPPLIES, edge, edge + s.CYCLE_NS) for edge, *_ in ops]
    current = -sum(cycles) / len(cycles)
    figures = {"errors": errors, "idd_active_ua": current * 1e6}

    guard = [f"word {word} written with {data:04b}, not the pattern's {s.word_data(word, pattern):04b}"
             for _, kind, word, data in ops if kind == "W" and data != s.word_data(word, pattern)]
    try:
        figures["access_ns"] = access_time(reads)
    except BenchError as error:
        guard.append(str(error))

    # The slowest read starts the control from idle, so the access time must
    # include one.
    after_idle = [read for read in reads if read["settle"] is not None
                  and wave.level("ce", read["edge"] - s.CYCLE_NS - SAMPLE_BEFORE_NS) == 0]
    if not after_idle:
        guard.append("no correct read after an idle cycle changed DOUT")
    return figures, guard


def retention(folder, vdd, pattern, words):
    wave = Wave(load(folder / "retention.txt"), vdd)
    # The run starts from its operating point, solved with only the stored
    # nodes held, so its first point is VGND's DC value.
    vgnd_dc = wave.at("xdut.vgnd", 0.0) * 1e3
    end = s.HOLD_NS
    figures = {
        "release_start_v": wave.at("release", 0.0),
        "release_end_v": wave.at("release", end),
        "vgnd_dc_mv": vgnd_dc,
        "vgnd_end_mv": wave.at("xdut.vgnd", end) * 1e3,
    }
    window = (1000.0, end - 500.0)
    branches = {"idd_vddarray_na": "vvdda#branch", "idd_vdd_na": "vvdd#branch",
                "idd_seq_na": "vvddseq#branch"}
    for figure, name in branches.items():
        figures[figure] = -wave.mean([name], *window) * 1e9
    figures["idd_pd_na"] = -wave.mean(SUPPLIES, *window) * 1e9

    ops = accesses(wave)
    memory = {word: s.word_data(word, pattern) for word in range(s.WORDS)}
    errors, reads = judge(wave, ops, memory, s.run_words(words))
    figures["errors"] = errors

    guard = []
    for moment in ("start", "end"):
        if figures[f"release_{moment}_v"] > RELEASE_LOW * vdd:
            guard.append(f"RELEASE is not low at the {moment} of the hold")
    if abs(figures["vgnd_end_mv"] - vgnd_dc) > VGND_GUARD_MV:
        guard.append(f"VGND at the end of the hold is off its DC value by more than "
                     f"{VGND_GUARD_MV:g} mV")
    order = s.run_words(words)
    if any(read["word"] != order[index % len(order)] for index, read in enumerate(reads)):
        guard.append("the reads do not follow the run's word order from the first one")
    falls = wave.crossings("pd_req", 0.0, None, direction=-1)
    if not falls:
        guard.append("pd_req never falls")
    elif not reads:
        guard.append("no read after the wake")
    else:
        first = reads[0]
        if first["wrong"] or first["settle"] is None:
            guard.append("the first read after the wake is wrong")
        else:
            figures["wake_ns"] = first["settle"] - falls[0]
    return figures, guard


def startup(folder, vdd):
    wave = Wave(load(folder / "startup.txt"), vdd)
    ops = accesses(wave)
    expected = [word for kind, word in s.startup_ops() if kind == "R"] * 2
    errors, reads = judge(wave, ops, {}, expected)
    figures = {"errors": errors}
    request = wave.crossings("pd_req", direction=-1)
    if not request:
        raise BenchError("pd_req never falls, so the clamp's settling is not measured")
    figures["vgnd_settled_mv"] = wave.at("xdut.vgnd", request[-1]) * 1e3
    return figures


def environment(name, required=True):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        if required:
            raise BenchError(f"SIGNOFF_{name} is not set")
        return None
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name}={value} is not a number") from None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("function", "retention", "startup"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = pathlib.Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
        vdd = environment("VDD")
        if bench == "startup":
            report(startup(folder, vdd))
            return 0
        pattern = int(environment("PATTERN"))
        words = int(environment("WORDS"))
        if pattern not in (0, 1):
            raise BenchError(f"pattern {pattern} is not 0 or 1")
        judge_bench = function if bench == "function" else retention
        figures, guard = judge_bench(folder, vdd, pattern, words)
        report(figures)
        for line in guard:
            print(f"{bench}: {line}", file=sys.stderr)
        return 1 if guard else 0
    except (BenchError, ValueError) as error:
        print(f"memcheck: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
