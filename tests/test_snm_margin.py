# ==============================================================================
# test_snm_margin.py  Tests of the signed butterfly margin
# ==============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
SCRIPT = ROOT / "benches" / "snm_margin.py"
sys.path.insert(0, str(SCRIPT.parent))

import snm_margin  # noqa: E402


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def sweeps(case):
    folder = CASES / case
    return (snm_margin.read_sweep(folder / snm_margin.Q_SWEEP),
            snm_margin.read_sweep(folder / snm_margin.QB_SWEEP))


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split("=")
    assert name.strip() == "read_snm_mv"
    return float(value)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_symmetric_butterfly():
    assert figure(run(CASES / "symmetric")) == pytest.approx(450.0, abs=1.0)


def test_asymmetric_lobes_in_both_orders():
    q_sweep, qb_sweep = sweeps("asymmetric")
    q_low, q_high = snm_margin.lobe_margins(q_sweep, qb_sweep)
    assert q_low == pytest.approx(0.600, abs=0.003)
    assert q_high == pytest.approx(0.450, abs=0.003)

    swapped_low, swapped_high = snm_margin.lobe_margins(qb_sweep, q_sweep)
    assert swapped_low == pytest.approx(0.450, abs=0.003)
    assert swapped_high == pytest.approx(0.600, abs=0.003)
    assert snm_margin.read_margin(qb_sweep, q_sweep) == pytest.approx(0.450, abs=0.003)
    assert figure(run(CASES / "asymmetric")) == pytest.approx(450.0, abs=3.0)


def test_closed_lobe_reads_negative(tmp_path):
    assert figure(run(CASES / "closed")) == pytest.approx(-100.0, abs=3.0)

    shutil.copy(CASES / "closed" / snm_margin.Q_SWEEP, tmp_path / snm_margin.QB_SWEEP)
    shutil.copy(CASES / "closed" / snm_margin.QB_SWEEP, tmp_path / snm_margin.Q_SWEEP)
    assert figure(run(tmp_path)) == pytest.approx(-100.0, abs=3.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def write_pair(folder, q_rows, qb_rows):
    for name, rows in ((snm_margin.Q_SWEEP, q_rows), (snm_margin.QB_SWEEP, qb_rows)):
        (folder / name).write_text("".join(f"{x!r} {y!r}\n" for x, y in rows))


def good_rows(points=601):
    sweep = np.linspace(0.0, 1.2, points)
    return list(zip(sweep, np.clip(0.6 - 4.0 * (sweep - 0.6), 0.0, 1.2)))


def test_garbled_file_fails():
    result = run(CASES / "garbled")
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "symmetric" / snm_margin.Q_SWEEP, tmp_path)
    assert run(tmp_path).returncode != 0


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_too_few_points_fail(tmp_path):
    write_pair(tmp_path, good_rows(10), good_rows(10))
    assert run(tmp_path).returncode != 0


def test_not_a_number_fails(tmp_path):
    rows = good_rows()
    rows[200] = (rows[200][0], float("nan"))
    write_pair(tmp_path, rows, good_rows())
    assert run(tmp_path).returncode != 0


def test_rising_garbage_fails(tmp_path):
    generator = np.random.default_rng(7)
    sweep = np.linspace(0.0, 1.2, 601)
    write_pair(tmp_path, list(zip(sweep, generator.uniform(0.0, 1.2, 601))), good_rows())
    assert run(tmp_path).returncode != 0


def test_empty_file_fails(tmp_path):
    write_pair(tmp_path, [], good_rows())
    assert run(tmp_path).returncode != 0
