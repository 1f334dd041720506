# ==============================================================================
# test_hand_mpfp.py  Tests of the hand MPFP estimate
# ==============================================================================

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "hand_mpfp.py"
SNM_CASES = ROOT / "tests" / "cases" / "snm"
sys.path.insert(0, str(SCRIPT.parent))

import hand_mpfp  # noqa: E402
import snm_margin  # noqa: E402

SIGMAS = [15.75, 19.75, 15.75, 19.75, 25.17, 25.17]
SLOPES = [0.25, -0.32, -0.22, 0.21, 0.05, -0.02]
CELL_SLOPES = {"MPUL": 0.253, "MPDL": -0.316, "MPUR": -0.224,
               "MPDR": 0.208, "MPGL": 0.0, "MPGR": 0.01}


def gaussians(sigmas=SIGMAS):
    return [hand_mpfp.Shift(sigma=sigma) for sigma in sigmas]


def cell(order):
    shifts = [hand_mpfp.device_shift(*hand_mpfp.CELL[device]) for device in order]
    return shifts, [CELL_SLOPES[device] for device in order]


# ------------------------------------------------------------------------------
# Tail of one device
# ------------------------------------------------------------------------------

def test_defect_tail_against_gaussian():
    shift = hand_mpfp.Shift(defects=26.1)
    assert shift.mean == pytest.approx(130.5)
    assert shift.std == pytest.approx(36.1, abs=0.05)
    exact = shift.upper_point(1e-9)
    gaussian = shift.mean + shift.std * stats.norm.isf(1e-9)
    assert exact == pytest.approx(433.8, abs=1.0)
    assert gaussian == pytest.approx(347.5, abs=1.0)
    assert exact - gaussian > 80


def test_pull_up_tail():
    assert hand_mpfp.Shift(defects=19.5).upper_point(1e-9) == pytest.approx(371.3, abs=1.0)


def test_cell_devices():
    pull_down = hand_mpfp.device_shift(*hand_mpfp.CELL["MPDR"])
    pull_up = hand_mpfp.device_shift(*hand_mpfp.CELL["MPUL"])
    access = hand_mpfp.device_shift(*hand_mpfp.CELL["MPGL"])
    assert pull_down.defects == pytest.approx(26.13, abs=0.01)
    assert pull_up.defects == pytest.approx(19.5, abs=0.01)
    assert access.defects == 0
    assert pull_down.sigma == pytest.approx(19.75, abs=0.01)
    assert pull_up.sigma == pytest.approx(15.75, abs=0.01)


def test_smoothed_tail_is_a_distribution():
    shift = hand_mpfp.Shift(sigma=19.75, defects=26.1)
    for x in (-60.0, 0.0, 130.0, 300.0, 450.0):
        assert shift.sf(x) + shift.cdf(x) == pytest.approx(1.0, abs=1e-9)

    # a narrow Gaussian leaves the defect tail in place
    narrow = hand_mpfp.Shift(sigma=0.01, defects=26.1)
    assert narrow.upper_point(1e-9) == pytest.approx(433.77, abs=0.05)

    # the mismatch moves the 1e-9 point out, by less than it would alone
    wide = shift.upper_point(1e-9)
    assert 440 < wide < 433.8 + 19.75 * 6


def test_normal_variate():
    shift = hand_mpfp.Shift(sigma=19.75, defects=26.1)
    point = shift.upper_point(1e-9)
    assert shift.normal(point) == pytest.approx(stats.norm.isf(1e-9), abs=1e-4)
    assert hand_mpfp.Shift(sigma=20.0).normal(-50.0) == pytest.approx(-2.5)


# ------------------------------------------------------------------------------
# Failure point of a linear margin
# ------------------------------------------------------------------------------

def test_gaussian_margin_is_exact():
    spread = math.sqrt(sum((s * sigma) ** 2 for s, sigma in zip(SLOPES, SIGMAS)))
    beta, u, x = hand_mpfp.mpfp(gaussians(), SLOPES, 100.0)
    assert beta == pytest.approx(100.0 / spread, rel=1e-4)
    assert np.dot(SLOPES, x) == pytest.approx(100.0, abs=1e-3)
    assert np.all(np.sign(u[np.abs(SLOPES) > 0]) == np.sign(SLOPES))

    needed, _ = hand_mpfp.margin_needed(gaussians(), SLOPES, 1e-9)
    assert needed == pytest.approx(stats.norm.isf(1e-9) * spread, rel=1e-4)


def test_negative_margin_fails_more_often_than_not():
    beta, _, _ = hand_mpfp.mpfp(gaussians(), SLOPES, -20.0)
    assert beta < 0
    assert hand_mpfp.pfail(gaussians(), SLOPES, -20.0) > 0.5


def test_one_aged_device_matches_its_tail():
    aged = hand_mpfp.Shift(sigma=19.75, defects=26.1)
    shifts = [aged, hand_mpfp.Shift(sigma=15.75)]
    slopes = [0.5, 0.0]
    needed, _ = hand_mpfp.margin_needed(shifts, slopes, 1e-9)
    assert needed == pytest.approx(0.5 * aged.upper_point(1e-9), abs=0.1)
    assert hand_mpfp.pfail(shifts, slopes, 200.0) == pytest.approx(aged.sf(400.0), rel=1e-3)


def test_order_does_not_matter():
    forward = list(hand_mpfp.CELL)
    backward = forward[::-1]
    shifts, slopes = cell(forward)
    beta_forward, _, _ = hand_mpfp.mpfp(shifts, slopes, 250.0)
    needed_forward, _ = hand_mpfp.margin_needed(shifts, slopes)
    shifts, slopes = cell(backward)
    beta_backward, _, _ = hand_mpfp.mpfp(shifts, slopes, 250.0)
    needed_backward, _ = hand_mpfp.margin_needed(shifts, slopes)
    assert beta_forward == pytest.approx(beta_backward, rel=1e-4)
    assert needed_forward == pytest.approx(needed_backward, rel=1e-4)


def test_needed_margin_is_the_target_point():
    shifts, slopes = cell(list(hand_mpfp.CELL))
    needed, _ = hand_mpfp.margin_needed(shifts, slopes, 1e-9)
    assert hand_mpfp.pfail(shifts, slopes, needed) == pytest.approx(1e-9, rel=0.02)

    # the aged tail needs well above the Gaussian of the same mean and sigma
    stand_ins = [hand_mpfp.Shift(sigma=shift.std) for shift in shifts]
    median = sum(s * shift.mean for s, shift in zip(slopes, shifts))
    gaussian, _ = hand_mpfp.margin_needed(stand_ins, slopes, 1e-9)
    assert needed > median + gaussian + 5


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settings", [
    {"defects": -1.0}, {"sigma": -2.0}, {"sigma": float("nan")},
    {"sigma": 0.0, "defects": 0.0}, {"defects": 10.0, "step": 0.0}])
def test_bad_shift_raises(settings):
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.Shift(**settings)


@pytest.mark.parametrize("slopes", [
    [0.25, float("nan"), -0.22, 0.21, 0.05, -0.02],
    [0.0] * 6,
    [0.25, -0.32],
    []])
def test_bad_sensitivities_raise(slopes):
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.mpfp(gaussians(), slopes, 100.0)
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.margin_needed(gaussians(), slopes)


def test_bad_probability_raises():
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.margin_needed(gaussians(), SLOPES, 0.0)
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.Shift(defects=26.1).upper_point(1.5)


# ------------------------------------------------------------------------------
# Sweeps and command
# ------------------------------------------------------------------------------

def hold_folder(folder, shifted_case):
    """A run folder whose MPUL +20 mV butterfly comes from shifted_case."""
    def place(case, stem):
        shutil.copy(SNM_CASES / case / "snm_q_sweep.dat", folder / f"hold_{stem}_q.dat")
        shutil.copy(SNM_CASES / case / "snm_qb_sweep.dat", folder / f"hold_{stem}_qb.dat")
    place("symmetric", "none")
    for stem in hand_mpfp.SWEEP_NAMES.values():
        place("symmetric", f"{stem}_p")
        place("symmetric", f"{stem}_m")
    place(shifted_case, "pul_p")
    return folder


def lobe(case):
    folder = SNM_CASES / case
    return 1000 * snm_margin.lobe_margins(snm_margin.read_sweep(folder / "snm_q_sweep.dat"),
                                          snm_margin.read_sweep(folder / "snm_qb_sweep.dat"))[1]


def test_sensitivity_from_sweeps(tmp_path):
    fresh, slopes = hand_mpfp.read_sensitivities(hold_folder(tmp_path, "asymmetric"))
    assert fresh == pytest.approx(lobe("symmetric"))
    expected = -(lobe("asymmetric") - lobe("symmetric")) / 40.0
    assert expected != 0
    assert slopes["MPUL"] == pytest.approx(expected)
    assert all(slopes[device] == 0 for device in slopes if device != "MPUL")


def test_missing_sweep_raises(tmp_path):
    folder = hold_folder(tmp_path, "symmetric")
    (folder / "hold_pdr_m_qb.dat").unlink()
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.read_sensitivities(folder)
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.read_sensitivities(tmp_path / "absent")


def test_garbled_sweep_raises(tmp_path):
    folder = hold_folder(tmp_path, "garbled")
    with pytest.raises(hand_mpfp.EstimateError):
        hand_mpfp.read_sensitivities(folder)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True)


def test_command_prints_needed_margin():
    arguments = [f"{device}={value}" for device, value in CELL_SLOPES.items()]
    result = run("--sens", *arguments, "--margin", "250")
    assert result.returncode == 0, result.stderr
    shifts, slopes = cell(list(hand_mpfp.CELL))
    needed, _ = hand_mpfp.margin_needed(shifts, slopes)
    assert f"margin_needed_mv = {needed:.1f}" in result.stdout
    assert "pfail = " in result.stdout


@pytest.mark.parametrize("arguments", [
    ["--sens", "MPUL=0.25", "MPDL=-0.3"],
    ["--sens", "MPUL=0.25", "MPDL=x", "MPUR=0", "MPDR=0.2", "MPGL=0", "MPGR=0"],
    ["--sens", "MPXX=0.25", "MPDL=0", "MPUR=0", "MPDR=0.2", "MPGL=0", "MPGR=0"],
    ["--sweeps", "/nonexistent/hold"],
    []])
def test_command_rejects_bad_input(arguments):
    assert run(*arguments).returncode != 0
