# ==============================================================================
# test_seq_bench.py  Tests of the sequencer logic bench
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_bench"
SCRIPT = ROOT / "scripts" / "seq_bench.py"

sys.path.insert(0, str(SCRIPT.parent))

import seq_bench  # noqa: E402

BENCH_LOG = (CASES / "bench_known.log").read_text()
RESET_LOG = (CASES / "reset_known.log").read_text()


def run_script(tmp_path, **environment):
    settings = {key: value for key, value in os.environ.items()
                if not key.startswith("SIGNOFF_")}
    settings.update(SIGNOFF_DIR=str(tmp_path), **environment)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                            env=settings, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures, result.stdout, result.stderr


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_bench_log_known():
    result = seq_bench.parse_bench_log(BENCH_LOG)
    assert result["failures"] == 2
    assert result["checks"] == 10535
    assert result["cycles"] == 640
    assert result["arcs"][("clock", "ACTIVE", "DRAIN_1")] == 42
    assert result["arcs"][("reset", "DRAIN_2", "RESET")] == 9
    assert result["missed"] == [("clock", "WAKE", "ACTIVE"),
                                ("reset", "RESET", "RESET")]


@pytest.mark.parametrize("old, new", [
    ("checks=10535", "checks=105x5"),
    ("hits=170", "hits=-170"),
    ("SEQ_ARC kind=clock from=WAKE to=SLEEP hits=8",
     "SEQ_ARC kind=clock from=WAKE to=SLEEP"),
    ("SEQ_FAIL time=250.050 check=ready dut=1 ref=0",
     "VCD warning: no dump file"),
    ("to=DRAIN_2 hits=41", "to=SLEEP hits=41"),
])
def test_bench_log_garbled(old, new):
    assert old in BENCH_LOG
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_bench_log(BENCH_LOG.replace(old, new))


def test_bench_log_missing_summary():
    text = "\n".join(BENCH_LOG.splitlines()[:-1])
    with pytest.raises(seq_bench.BenchError, match="no SEQ_BENCH summary"):
        seq_bench.parse_bench_log(text)
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_bench_log("")


def test_bench_log_inconsistent():
    lines = BENCH_LOG.splitlines()
    with pytest.raises(seq_bench.BenchError, match="arcs missing"):
        seq_bench.parse_bench_log("\n".join(lines[:5] + lines[6:]))
    with pytest.raises(seq_bench.BenchError, match="follows the summary"):
        seq_bench.parse_bench_log(BENCH_LOG + lines[-1] + "\n")
    with pytest.raises(seq_bench.BenchError, match="failure lines"):
        seq_bench.parse_bench_log(BENCH_LOG.replace("failures=2",
                                                    "failures=0"))


# ------------------------------------------------------------------------------
# Reset log and proof status
# ------------------------------------------------------------------------------

def test_reset_log_known():
    assert seq_bench.parse_reset_log(RESET_LOG) == {"unknowns": 3,
                                                    "checks": 738}


@pytest.mark.parametrize("old, new", [
    ("unknowns=3", "unknowns=three"),
    ("value=xxxx", "value=2"),
    ("pd_req=0 signal=sleep", "pd_req=x signal=sleep"),
])
def test_reset_log_garbled(old, new):
    assert old in RESET_LOG
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_reset_log(RESET_LOG.replace(old, new))


def test_reset_log_missing_summary():
    text = "\n".join(RESET_LOG.splitlines()[:-1])
    with pytest.raises(seq_bench.BenchError, match="no SEQ_RESET summary"):
        seq_bench.parse_reset_log(text)


@pytest.mark.parametrize("text, status", [("PASS 0 0\n", "PASS"),
                                          ("FAIL 1 0\n", "FAIL")])
def test_proof_status(tmp_path, text, status):
    (tmp_path / "status").write_text(text)
    assert seq_bench.parse_proof_status(tmp_path / "status") == status


@pytest.mark.parametrize("text", ["UNKNOWN 0 0\n", "ERROR\n", "TIMEOUT\n",
                                  ""])
def test_proof_undecided(tmp_path, text):
    (tmp_path / "status").write_text(text)
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_proof_status(tmp_path / "status")
    with pytest.raises(seq_bench.BenchError, match="no proof status"):
        seq_bench.parse_proof_status(tmp_path / "missing")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(seq_bench.BenchError, match="did not compile"):
        seq_bench.compile_bench("broken", [broken], tmp_path)


def test_missing_tool(tmp_path):
    code, figures, _, errors = run_script(tmp_path, PATH=str(tmp_path))
    assert code != 0
    assert "iverilog" in errors
    assert figures == {}


def test_correct_rtl(tmp_path):
    code, figures, output, errors = run_script(tmp_path)
    assert code == 0, errors
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["arcs_missed"] == 1
    assert figures["checks"] > 100000
    assert figures["reset_checks"] == 738
    assert "arc not taken: clock WAKE -> ACTIVE" in output
    assert "proof prove: PASS" in output
