# ==============================================================================
# test_memcheck.py  Tests of the macro benches' judge
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "memcheck"
SCRIPT = ROOT / "benches" / "memcheck.py"


def run(bench, case, **settings):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_VDD="1.2", SIGNOFF_PATTERN="0", SIGNOFF_WORDS="16")
    environment.update({f"SIGNOFF_{key}": value for key, value in settings.items()})
    result = subprocess.run([sys.executable, str(SCRIPT), bench, str(CASES / case)],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def test_function_known_answer():
    code, figures, _ = run("function", "function_good")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(3.1, abs=0.02)
    assert figures["idd_active_ua"] == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("case", ["function_slow_first", "function_slow_last"])
def test_function_worst_access_in_either_order(case):
    code, figures, _ = run("function", case)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(3.4, abs=0.02)


def test_function_read_after_idle_is_timed():
    code, figures, _ = run("function", "function_slow_after_idle")
    assert code == 0
    assert figures["access_ns"] == pytest.approx(3.4, abs=0.02)


def test_function_without_read_after_idle_fails():
    code, figures, stderr = run("function", "function_no_idle")
    assert code != 0
    assert figures["errors"] == 0
    assert "idle" in stderr


def test_function_idle_cycle_left_out_of_active_current():
    code, figures, _ = run("function", "function_idle_current")
    assert code == 0
    assert figures["idd_active_ua"] == pytest.approx(50.0, rel=0.01)


def test_function_wrong_bit_counts_one():
    code, figures, _ = run("function", "function_wrong_bit")
    assert code == 0
    assert figures["errors"] == 1


def test_function_missing_read_counts_its_bits():
    code, figures, _ = run("function", "function_missing_read")
    assert code == 0
    assert figures["errors"] == 4


def test_function_other_pattern_fails():
    code, _, stderr = run("function", "function_good", PATTERN="1")
    assert code != 0
    assert "not the pattern" in stderr


def test_function_garbled_file_fails():
    code, figures, stderr = run("function", "function_garbled")
    assert code != 0
    assert "not a number" in stderr
    assert not figures


def test_function_missing_file_fails():
    code, figures, _ = run("function", "no_such_case")
    assert code != 0
    assert not figures


def test_function_access_before_ready_fails():
    code, _, stderr = run("function", "function_ready_late")
    assert code != 0
    assert "ready is low" in stderr


def test_function_without_words_fails():
    code, _, stderr = run("function", "function_good", WORDS="")
    assert code != 0
    assert "WORDS" in stderr


# ------------------------------------------------------------------------------
# Retention
# ------------------------------------------------------------------------------

def test_retention_known_answer():
    code, figures, _ = run("retention", "retention_good")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["idd_vddarray_na"] == pytest.approx(8.0, rel=0.01)
    assert figures["idd_vdd_na"] == pytest.approx(20.0, rel=0.01)
    assert figures["idd_seq_na"] == pytest.approx(4.0, rel=0.01)
    assert figures["idd_pd_na"] == pytest.approx(32.0, rel=0.01)
    assert figures["vgnd_dc_mv"] == pytest.approx(150.2, abs=0.01)
    assert figures["vgnd_end_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(81.9, abs=0.02)


def test_retention_late_request_moves_the_reads():
    code, figures, _ = run("retention", "retention_late_request")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["wake_ns"] == pytest.approx(82.1, abs=0.02)


def test_retention_reads_on_a_fixed_schedule_fail():
    code, figures, stderr = run("retention", "retention_fixed_schedule")
    assert code != 0
    assert figures["errors"] == 4
    assert "word order" in stderr


def test_retention_vgnd_off_its_dc_value_fails():
    code, figures, stderr = run("retention", "retention_vgnd_drift")
    assert code != 0
    assert figures["vgnd_end_mv"] == pytest.approx(158.0, abs=0.01)
    assert "VGND" in stderr


def test_retention_release_high_fails():
    code, _, stderr = run("retention", "retention_release_high")
    assert code != 0
    assert "RELEASE" in stderr


def test_retention_without_vgnd_fails(tmp_path):
    lines = (CASES / "retention_good" / "retention.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(xdut.vgnd)"]
    assert len(keep) == len(names) - 1
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "retention.txt").write_text("\n".join(rows) + "\n")
    environment = dict(os.environ, SIGNOFF_VDD="1.2", SIGNOFF_PATTERN="0", SIGNOFF_WORDS="16")
    result = subprocess.run([sys.executable, str(SCRIPT), "retention", str(tmp_path)],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "xdut.vgnd" in result.stderr
