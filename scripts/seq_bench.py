#!/usr/bin/env python3
# ==============================================================================
# seq_bench.py  Logic bench, reset test and Wake proof of the sequencer
# ==============================================================================
"""Run the sequencer's RTL bench, reset test and proof, and print figures."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "seq"
RTL = ROOT / "rtl" / "sram_seq.sv"

BENCH_SOURCES = [BENCH_DIR / "seq_pkg.sv", BENCH_DIR / "seq_ref.sv",
                 BENCH_DIR / "seq_tb.sv", RTL]
RESET_SOURCES = [BENCH_DIR / "seq_reset_tb.sv", RTL]
PROOF = BENCH_DIR / "seq_reach.sby"
PROOF_TASKS = ("prove", "cover")
TOOLS = ("iverilog", "vvp", "sby", "yosys")

# ------------------------------------------------------------------------------
# Arcs of the state table
# ------------------------------------------------------------------------------

MODES = ("RESET", "WAKE", "ACTIVE", "DRAIN_1", "DRAIN_2", "SLEEP",
         "POWER_DOWN")
CLOCK_ARCS = (
    ("RESET",      "WAKE"),
    ("WAKE",       "ACTIVE"),
    ("WAKE",       "SLEEP"),
    ("ACTIVE",     "ACTIVE"),
    ("ACTIVE",     "DRAIN_1"),
    ("DRAIN_1",    "DRAIN_2"),
    ("DRAIN_2",    "SLEEP"),
    ("SLEEP",      "POWER_DOWN"),
    ("POWER_DOWN", "ACTIVE"),
    ("POWER_DOWN", "POWER_DOWN"),
)
ARCS = frozenset([("clock", source, target) for source, target in CLOCK_ARCS]
                 + [("reset", source, "RESET") for source in MODES])

# ------------------------------------------------------------------------------
# Log formats
# ------------------------------------------------------------------------------

FAIL_LINE = re.compile(
    r"SEQ_FAIL time=\d+\.\d{3} check=\w+ dut=\w+ ref=\w+")
ARC_LINE = re.compile(
    r"SEQ_ARC kind=(clock|reset) from=(\w+) to=(\w+) hits=(\d+)")
BENCH_LINE = re.compile(
    r"SEQ_BENCH failures=(\d+) checks=(\d+) cycles=(\d+)")
UNKNOWN_LINE = re.compile(
    r"SEQ_UNKNOWN time=\d+\.\d{3} pd_req=[01] signal=\w+ value=[01xz]+")
RESET_LINE = re.compile(r"SEQ_RESET unknowns=(\d+) checks=(\d+)")
PROOF_STATES = ("PASS", "FAIL")


class BenchError(Exception):
    """The bench could not run or its log could not be read."""


def log_lines(text):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip():
            yield number, line.rstrip()


def parse_bench_log(text):
    """Failures, checks, cycles and arc hits from the bench's log."""
    summary = None
    details = 0
    arcs = {}
    for number, line in log_lines(text):
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        if FAIL_LINE.fullmatch(line):
            details += 1
        elif match := ARC_LINE.fullmatch(line):
            arc = match.group(1, 2, 3)
            if arc not in ARCS:
                raise BenchError(f"line {number}: unknown arc: {line!r}")
            if arc in arcs:
                raise BenchError(f"line {number}: arc given twice: {line!r}")
            arcs[arc] = int(match.group(4))
        elif match := BENCH_LINE.fullmatch(line):
            summary = [int(value) for value in match.groups()]
        else:
            raise BenchError(f"line {number}: cannot parse: {line!r}")

    if summary is None:
        raise BenchError("no SEQ_BENCH summary in the bench log")
    failures, checks, cycles = summary
    if checks == 0:
        raise BenchError("the bench made no checks")
    if details > failures or (details == 0) != (failures == 0):
        raise BenchError(f"{details} failure lines for {failures} failures")
    if set(arcs) != ARCS:
        missing = sorted(ARCS - set(arcs))
        raise BenchError(f"arcs missing from the bench log: {missing}")
    missed = sorted(arc for arc, hits in arcs.items() if hits == 0)
    return {"failures": failures, "checks": checks, "cycles": cycles,
            "arcs": arcs, "missed": missed}


def parse_reset_log(text):
    """Unknown values and checks from the reset test's log."""
    summary = None
    details = 0
    for number, line in log_lines(text):
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        if UNKNOWN_LINE.fullmatch(line):
            details += 1
        elif match := RESET_LINE.fullmatch(line):
            summary = [int(value) for value in match.groups()]
        else:
            raise BenchError(f"line {number}: cannot parse: {line!r}")

    if summary is None:
        raise BenchError("no SEQ_RESET summary in the reset log")
    unknowns, checks = summary
    if checks == 0:
        raise BenchError("the reset test made no checks")
    if details > unknowns or (details == 0) != (unknowns == 0):
        raise BenchError(f"{details} unknown lines for {unknowns} unknowns")
    return {"unknowns": unknowns, "checks": checks}


def parse_proof_status(path):
    """PASS or FAIL from a SymbiYosys status file, anything else is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no proof status: {path}")
    words = path.read_text().split()
    status = words[0] if words else ""
    if status not in PROOF_STATES:
        raise BenchError(f"proof undecided or broken: {status or 'empty'} "
                         f"in {path}")
    return status


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_logged(command, log, cwd=ROOT):
    result = subprocess.run([str(part) for part in command], cwd=cwd,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def compile_bench(name, sources, work):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    result = run_logged(["iverilog", "-g2012", "-o", image, *sources],
                        work / f"{name}_compile.log")
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile:\n{result.stderr.strip()}")
    return image


def simulate(name, sources, work):
    image = compile_bench(name, sources, work)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=work,
                            capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}:\n"
                         f"{result.stderr.strip()}")
    return result.stdout


def prove(task, work):
    if not PROOF.is_file():
        raise BenchError(f"missing proof: {PROOF}")
    folder = work / f"seq_reach_{task}"
    run_logged(["sby", "-f", "-d", folder, PROOF.name, task],
               work / f"seq_reach_{task}.log", cwd=BENCH_DIR)
    return parse_proof_status(folder / "status")


def run(work):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"tools not found: {', '.join(missing)}")
    work.mkdir(parents=True, exist_ok=True)

    bench = parse_bench_log(simulate("seq_tb", BENCH_SOURCES, work))
    reset = parse_reset_log(simulate("seq_reset_tb", RESET_SOURCES, work))
    proofs = {task: prove(task, work) for task in PROOF_TASKS}
    return bench, reset, proofs


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR")
                        or ROOT / "build" / "seq_bench").resolve()
    try:
        bench, reset, proofs = run(work)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    # A proof that fails, or a cover that is not reached, is a failed check.
    failures = bench["failures"] + sum(status == "FAIL"
                                       for status in proofs.values())
    for kind, source, target in bench["missed"]:
        print(f"arc not taken: {kind} {source} -> {target}")
    for task, status in proofs.items():
        print(f"proof {task}: {status}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset['unknowns']}")
    print(f"checks = {bench['checks']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"arcs_missed = {len(bench['missed'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
