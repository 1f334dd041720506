# ==============================================================================
# test_colcheck.py  Tests of the critical column bench's judge
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "colcheck"
SCRIPT = ROOT / "benches" / "colcheck.py"


def run(case, vdd="1.2"):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_answer():
    code, figures, _ = run("column_good")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["split_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["access_ns"] == pytest.approx(1.8, abs=0.02)


@pytest.mark.parametrize("case, access", [("column_split_first", 1.9), ("column_split_last", 1.9)])
def test_worst_split_and_access_in_either_order(case, access):
    code, figures, _ = run(case)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["access_ns"] == pytest.approx(access, abs=0.02)


def test_split_toward_the_wrong_value_is_negative():
    code, figures, _ = run("column_wrong_sign")
    assert code == 0
    assert figures["errors"] == 1
    assert figures["split_mv"] == pytest.approx(-150.0, abs=0.5)


def test_wrong_bit_counts_one():
    code, figures, _ = run("column_wrong_bit")
    assert code == 0
    assert figures["errors"] == 1


def test_missing_read_counts_one():
    code, figures, _ = run("column_missing_read")
    assert code == 0
    assert figures["errors"] == 1


def test_read_without_sae_fails():
    code, figures, stderr = run("column_no_sae")
    assert code != 0
    assert "SAE" in stderr
    assert not figures


def test_garbled_file_fails():
    code, figures, stderr = run("column_garbled")
    assert code != 0
    assert "not a number" in stderr
    assert not figures


def test_missing_file_fails():
    code, figures, _ = run("no_such_case")
    assert code != 0
    assert not figures


def test_missing_supply_fails():
    code, figures, stderr = run("column_good", vdd="")
    assert code != 0
    assert "VDD" in stderr
