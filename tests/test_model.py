# ==============================================================================
# test_model.py  Tests of the retention model
# ==============================================================================

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import aging  # noqa: E402
import bench  # noqa: E402
import decks  # noqa: E402
import netlist  # noqa: E402
import procedure  # noqa: E402

EXTRACTED = CASES / "model" / "bitcell_extracted.spice"
SIGMAS = [15.75, 19.75, 15.75, 19.75, 25.17, 25.17]


def gaussians(sigmas=SIGMAS):
    return [aging.Shift(sigma=sigma) for sigma in sigmas]


# ------------------------------------------------------------------------------
# Known failure point
# ------------------------------------------------------------------------------

def test_linear_gaussian_margin_has_its_exact_beta():
    slopes = np.array([0.25, -0.38, -0.21, 0.16, 0.0, 0.02])
    spread = math.sqrt(float(np.sum((slopes * SIGMAS) ** 2)))
    beta, u, x = aging.mpfp(gaussians(), slopes, 100.0)
    assert beta == pytest.approx(100.0 / spread, rel=1e-5)

    # the MPFP of a linear Gaussian margin is s_i sigma_i^2 M0 / spread^2
    expected = slopes * np.array(SIGMAS) ** 2 * 100.0 / spread ** 2
    assert x == pytest.approx(expected, abs=0.01)
    assert float(slopes @ x) == pytest.approx(100.0, abs=1e-3)
    assert aging.pfail(beta) == pytest.approx(stats.norm.sf(100.0 / spread), rel=1e-4)


def test_failed_median_gives_negative_beta():
    beta, _, _ = aging.mpfp(gaussians(), [0.25, -0.38, -0.21, 0.16, 0.0, 0.02], -10.0)
    assert beta < 0
    assert aging.pfail(beta) > 0.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_dominant_device_takes_the_shift(order):
    slopes = np.zeros(6)
    slopes[order[0]] = 0.5
    slopes[order[1]] = 0.1
    _, u, x = aging.mpfp(gaussians([20.0] * 6), slopes, 150.0)
    assert x[order[0]] == pytest.approx(5 * x[order[1]], rel=1e-3)
    assert abs(u[order[0]]) > 4 * abs(u[order[1]])


@pytest.mark.parametrize("dominant", ["MPUL", "MPDR"])
def test_aged_cell_moves_its_mpfp_to_the_dominant_device(dominant):
    devices = netlist.classify(netlist.subckt_lines(EXTRACTED.read_text()))
    shifts = procedure.cell_shifts(devices)
    slopes = {"MPUL": 0.05, "MPDL": -0.1, "MPUR": -0.1, "MPDR": 0.05, "MPGL": 0.0, "MPGR": 0.0}
    slopes[dominant] = 0.5
    values = [slopes[device] for device in netlist.DEVICES]
    _, _, x = aging.mpfp(shifts, values, 200.0)
    other = "MPDR" if dominant == "MPUL" else "MPUL"
    index = netlist.DEVICES.index
    assert x[index(dominant)] > 300.0
    assert x[index(dominant)] > 2 * x[index(other)]


# ------------------------------------------------------------------------------
# Defect tail
# ------------------------------------------------------------------------------

def test_compound_poisson_tail_at_1e9():
    shift = aging.Shift(defects=26.13)
    exact = shift.upper_point(1e-9)
    gaussian = shift.mean + shift.std * stats.norm.isf(1e-9)
    assert exact == pytest.approx(434.0, abs=2.0)
    assert gaussian == pytest.approx(347.5, abs=2.0)
    assert shift.sf(exact) == pytest.approx(1e-9, rel=1e-3)


def test_pull_down_defects_from_its_area():
    pull_down = aging.device_shift("nmos", 0.30, 0.13, True)
    pull_up = aging.device_shift("pmos", 0.15, 0.13, True)
    access = aging.device_shift("nmos", 0.15, 0.16, False)
    assert pull_down.defects == pytest.approx(26.13, abs=0.01)
    assert pull_up.defects == pytest.approx(19.50, abs=0.01)
    assert pull_down.sigma == pytest.approx(19.75, abs=0.01)
    assert pull_up.sigma == pytest.approx(15.75, abs=0.01)
    assert access.defects == 0


def test_normal_variate_of_the_tail_is_its_probability():
    shift = aging.Shift(sigma=19.75, defects=26.13)
    point = shift.upper_point(1e-9)
    assert shift.normal(point) == pytest.approx(stats.norm.isf(1e-9), abs=1e-4)


def test_far_tail_stays_finite():
    shifts = [aging.Shift(sigma=19.75, defects=26.13), aging.Shift(sigma=15.75)]
    u, slope = aging.normals(shifts, [5000.0, -2000.0])
    assert list(u) == [aging.U_LIMIT, -aging.U_LIMIT]
    assert list(slope) == [0.0, 0.0]
    u, slope = aging.normals(shifts, [400.0, -40.0])
    assert np.all(np.isfinite(u)) and np.all(slope > 0)


# ------------------------------------------------------------------------------
# Lifetime
# ------------------------------------------------------------------------------

def test_lifetime_fraction():
    assert aging.defect_scale(10.0) == pytest.approx(1.0)
    assert aging.charged_fraction(1.0) == pytest.approx(0.5)
    ten_years = (math.log10(10 * aging.SECONDS_A_YEAR) + 12) / 24
    assert aging.charged_fraction(10 * aging.SECONDS_A_YEAR) == pytest.approx(ten_years)
    assert aging.defect_scale(1.0 / aging.SECONDS_A_YEAR) == pytest.approx(0.5 / ten_years)
    assert aging.defect_scale(0.01) < aging.defect_scale(1.0) < 1.0
    assert aging.charged_fraction(1e-13) == 0.0
    assert aging.charged_fraction(1e13) == 1.0


def test_lifetime_scales_the_defects():
    full = aging.device_shift("nmos", 0.30, 0.13, True)
    early = aging.device_shift("nmos", 0.30, 0.13, True, scale=aging.defect_scale(0.01))
    assert early.defects == pytest.approx(full.defects * aging.defect_scale(0.01))


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_bad_stress_time_raises(value):
    with pytest.raises(aging.EstimateError):
        aging.charged_fraction(value)


# ------------------------------------------------------------------------------
# Procedure on a margin linear in the shifts
# ------------------------------------------------------------------------------

def linear_cell(intercept, slopes):
    """A stand-in for ngspice whose Q high lobe is intercept - slopes . x."""
    slopes = np.asarray(slopes, dtype=float)

    def evaluate(tag, cases):
        lobes = {}
        for name, _, shifted in cases:
            x = np.array([shifted.get(device, 0.0) for device in netlist.DEVICES])
            lobes[name] = (300.0, intercept - float(slopes @ x))
        return lobes
    return evaluate


def test_procedure_recovers_a_linear_margin():
    slopes = [0.25, -0.38, -0.21, 0.16, 0.0, 0.0]
    evaluate = linear_cell(200.0, slopes)
    margin, fitted = procedure.linearise(evaluate, "z", 0.3, np.zeros(6))
    assert margin == pytest.approx(200.0)
    assert fitted == pytest.approx(slopes, abs=1e-9)

    shifts = gaussians()
    result = procedure.at_bias(evaluate, "z", 0.3, shifts, margin, fitted)
    spread = math.sqrt(sum((s * sigma) ** 2 for s, sigma in zip(slopes, SIGMAS)))
    assert result["beta"] == pytest.approx(200.0 / spread, rel=1e-4)
    assert result["beta_first"] == pytest.approx(200.0 / spread, rel=1e-4)
    assert result["error"] < 0.01
    assert result["brackets"]
    assert result["simulated"][0] == pytest.approx(20.0, abs=0.01)
    assert result["simulated"][2] == pytest.approx(-20.0, abs=0.01)


def test_one_sided_difference_where_the_lobe_closes():
    lobes = {"p_c": (0, 1.0)}
    for device in netlist.DEVICES:
        lobes[f"p_{device.lower()}_p"] = (0, 1.0)
        lobes[f"p_{device.lower()}_m"] = (0, 1.0)
    lobes["p_mpdr_p"] = (0, -130.0)
    lobes["p_mpdr_m"] = (0, 5.0)
    _, central = procedure.sensitivities(lobes, "p")
    _, intact = procedure.sensitivities(lobes, "p", intact_only=True)
    index = netlist.DEVICES.index("MPDR")
    assert central[index] == pytest.approx(135.0 / 40.0)
    assert intact[index] == pytest.approx(4.0 / 20.0)

    # the mirror image takes the other side
    lobes["p_mpdr_p"], lobes["p_mpdr_m"] = (0, 5.0), (0, -130.0)
    _, intact = procedure.sensitivities(lobes, "p", intact_only=True)
    assert intact[index] == pytest.approx(-4.0 / 20.0)

    lobes["p_mpdr_p"] = (0, -1.0)
    with pytest.raises(procedure.ProcedureError):
        procedure.sensitivities(lobes, "p", intact_only=True)


def test_missing_or_garbled_sensitivity_input_raises():
    lobes = {"p_c": (0, 1.0)}
    with pytest.raises(procedure.ProcedureError):
        procedure.sensitivities(lobes, "p")
    for device in netlist.DEVICES:
        lobes[f"p_{device.lower()}_p"] = (0, 1.0)
        lobes[f"p_{device.lower()}_m"] = (0, 1.0)
    lobes["p_mpul_p"] = (0, float("nan"))
    with pytest.raises(procedure.ProcedureError):
        procedure.sensitivities(lobes, "p")


def test_surface_scale_finds_the_first_closing():
    evaluate = linear_cell(100.0, [0.5, 0, 0, 0, 0, 0])
    scale, margin = procedure.surface_scale(evaluate, "y", 0.3, [400.0, 0, 0, 0, 0, 0])
    assert scale == pytest.approx(0.5, abs=procedure.RAY_TOLERANCE)
    assert margin >= 0
    with pytest.raises(procedure.ProcedureError):
        procedure.surface_scale(evaluate, "y", 0.3, [10.0, 0, 0, 0, 0, 0])


# ------------------------------------------------------------------------------
# Retention bias
# ------------------------------------------------------------------------------

def test_crossing_of_beta_6():
    assert procedure.crossing([0.1, 0.2, 0.3], [9.0, 7.0, 5.0]) == pytest.approx(0.25)
    assert procedure.crossing([0.1, 0.2, 0.3], [9.0, 6.5, 4.0]) == pytest.approx(0.22)
    with pytest.raises(procedure.ProcedureError):
        procedure.crossing([0.1, 0.2, 0.3], [9.0, 8.0, 7.0])
    with pytest.raises(procedure.ProcedureError):
        procedure.crossing([0.3, 0.2, 0.1], [5.0, 7.0, 9.0])


@pytest.mark.parametrize("betas", [[12.0, 9.0, 9.5, 6.0], [12.0, 12.5, 9.0, 6.0]])
def test_rising_beta_fails_the_monotone_check(betas):
    biases = [0.1, 0.2, 0.3, 0.4]
    with pytest.raises(procedure.ProcedureError):
        procedure.check_monotone(biases, betas, 0.1, 0.4)
    assert procedure.check_monotone(biases, [12.0, 9.0, 7.0, 6.0], 0.1, 0.4) == 4


def test_pfail_text_never_underflows():
    assert float(procedure.pfail_text(6.0)) == pytest.approx(9.866e-10, rel=1e-3)
    text = procedure.pfail_text(40.0)
    mantissa, exponent = text.split("e")
    assert int(exponent) == -350
    assert 1 <= float(mantissa) < 10


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def place(folder, case, name):
    shutil.copy(CASES / "snm" / case / "snm_q_sweep.dat", folder / f"{name}_q.dat")
    shutil.copy(CASES / "snm" / case / "snm_qb_sweep.dat", folder / f"{name}_qb.dat")


def test_lobes_from_a_sweep(tmp_path):
    place(tmp_path, "symmetric", "good")
    low, high = decks.read_lobes(tmp_path, "good")
    assert low == pytest.approx(high, rel=0.02)
    assert high > 100


def test_missing_sweep_raises(tmp_path):
    place(tmp_path, "symmetric", "cut")
    (tmp_path / "cut_qb.dat").unlink()
    with pytest.raises(decks.SimulationError):
        decks.read_lobes(tmp_path, "cut")


def test_garbled_sweep_raises(tmp_path):
    place(tmp_path, "garbled", "bad")
    with pytest.raises(decks.SimulationError):
        decks.read_lobes(tmp_path, "bad")


# ------------------------------------------------------------------------------
# Extracted bitcell
# ------------------------------------------------------------------------------

def test_devices_of_the_extracted_cell():
    devices = netlist.classify(netlist.subckt_lines(EXTRACTED.read_text()))
    names = {role: netlist.subckt_lines(EXTRACTED.read_text())[index].split()[0]
             for role, (index, *_rest) in devices.items()}
    assert names == {"MPGL": "X0", "MPUR": "X1", "MPGR": "X2",
                     "MPDR": "X3", "MPDL": "X4", "MPUL": "X5"}
    assert devices["MPDR"][1:] == ("nmos", pytest.approx(0.30), pytest.approx(0.13))
    assert devices["MPUL"][1:] == ("pmos", pytest.approx(0.15), pytest.approx(0.13))
    assert devices["MPGL"][1:] == ("nmos", pytest.approx(0.15), pytest.approx(0.16))


def test_shifted_copy_weakens_with_a_positive_source():
    devices, lines = netlist.read_cell(EXTRACTED)
    text = "\n".join(lines)
    assert lines[0].split()[:2] == [".subckt", netlist.SHIFTED_NAME]
    # NMOS gate below its net, PMOS gate above it
    assert "vmpdr q g_mpdr 0" in text
    assert "vmpul g_mpul qb 0" in text
    assert "X5 q g_mpul VDDARRAY VDDARRAY sg13_lv_pmos" in text
    assert "X3 VGND g_mpdr qb VSS sg13_lv_nmos" in text
    assert "Cw26 q qb 1.1061e-16" in text
    assert sum(line.startswith("v") for line in lines) == 6


def cell_text(old, new):
    text = EXTRACTED.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("X5 q qb VDDARRAY VDDARRAY sg13_lv_pmos", "* removed"),
    ("X5 q qb VDDARRAY", "X5 q q VDDARRAY"),
    ("X4 q qb VGND VSS", "X4 q qb VGND VSS sg13_lv_nmos w=0.3u l=0.13u\nX6 q qb VGND VSS"),
    ("w=0.3u l=0.13u pre_layout=0\nX4", "w=0.3u l=0.13u m=2 pre_layout=0\nX4"),
    (".subckt sram_bitcell BL BLB WL VDDARRAY VGND VSS", ".subckt sram_bitcell BL BLB WL VDDARRAY VSS VGND"),
    (".subckt sram_bitcell", ".subckt other_cell"),
])
def test_broken_cell_raises(tmp_path, old, new):
    path = tmp_path / "cells.spice"
    path.write_text(cell_text(old, new))
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell(path)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell(tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_butterfly_deck_sets_every_gate_source():
    text = decks.butterfly_deck("header.spice", "cell.spice", 0.0, "hold",
                                [("a", 0.55, {"MPUL": 120.0, "MPDR": 380.0})])
    assert ".temp 0" in text.splitlines()[2]
    assert "alter vgnd dc = 0.550000" in text
    assert "alter @v.xq.vmpul[dc] = 0.1200000" in text
    assert "alter @v.xqb.vmpdr[dc] = 0.3800000" in text
    assert text.count("alter @v.x") == 12
    assert "vwl      wl   0 0" in text
    with pytest.raises(ValueError):
        decks.butterfly_deck("header.spice", "cell.spice", 0.0, "read", [("a", 0.1, {})])


def test_log_temperature_must_match(tmp_path, monkeypatch):
    log = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"

    class Finished:
        returncode = 0

    def fake_run(arguments, cwd, stdout, stderr, env):
        stdout.write(log)
        return Finished()
    monkeypatch.setattr(decks.subprocess, "run", fake_run)
    assert "TEMP" in decks.run(tmp_path, "deck", "title\n", 70.0)
    with pytest.raises(decks.SimulationError):
        decks.run(tmp_path, "deck", "title\n", 0.0)

    log = "Doing analysis at TEMP = 0.000000\nWarning: source stepping failed\n"
    with pytest.raises(decks.ConvergenceError):
        decks.run(tmp_path, "deck", "title\n", 0.0)
    log = "Doing analysis at TEMP = 0.000000\nError: no such vector\n"
    with pytest.raises(decks.SimulationError):
        decks.run(tmp_path, "deck", "title\n", 0.0)


# ------------------------------------------------------------------------------
# Array in power-down
# ------------------------------------------------------------------------------

def array_log(vgnd, q_high, q_low, current=-2.0e-8, swap=None, drop=None):
    """A printed operating point of the checkerboard: q_high on each stored 1."""
    lines = [f"vgnd = {vgnd:.6e}", f"i(vsupply) = {current:.6e}"]
    for row in range(decks.ROWS):
        for column in range(decks.COLUMNS):
            high, low = q_high, q_low
            if (row, column) == swap:
                high, low = low, high
            q, qb = (high, low) if decks.stores_high(row, column) else (low, high)
            for node, value in (("q", q), ("qb", qb)):
                if (row, column, node) != drop:
                    lines.append(f"xc{row}_{column}.{node} = {value:.6e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def printed(monkeypatch):
    logs = {}
    monkeypatch.setattr(decks, "run", lambda folder, name, deck, temperature: logs["text"])
    return logs


def test_array_point_reads_the_smallest_separation(tmp_path, printed):
    printed["text"] = array_log(0.106, 1.08, 0.106)
    vgnd, current, separation = decks.array_point(tmp_path, "h", "n", 70.0)
    assert (vgnd, current) == (pytest.approx(0.106), pytest.approx(2.0e-8))
    assert separation == pytest.approx(0.974)
    assert decks.holds(1.08, vgnd, separation)

    # one cell flipped, in either store
    for swap in ((0, 0), (0, 1)):
        printed["text"] = array_log(0.106, 1.08, 0.106, swap=swap)
        _, _, separation = decks.array_point(tmp_path, "h", "n", 70.0)
        assert separation == pytest.approx(-0.974)
        assert not decks.holds(1.08, 0.106, separation)


def test_array_point_without_a_node_raises(tmp_path, printed):
    printed["text"] = array_log(0.106, 1.08, 0.106, drop=(3, 4, "qb"))
    with pytest.raises(decks.SimulationError):
        decks.array_point(tmp_path, "h", "n", 70.0)
    printed["text"] = "vgnd = 0.1\n"
    with pytest.raises(decks.SimulationError):
        decks.array_point(tmp_path, "h", "n", 70.0)


def test_holds_takes_its_fraction_of_the_retention_voltage():
    # 0.9 of 1.08 - 0.1 V is 0.882 V
    assert decks.holds(1.08, 0.1, 0.883)
    assert not decks.holds(1.08, 0.1, 0.881)
    assert not decks.holds(1.08, 0.1, 0.441)
    # VDD and VGND in the other order would hold any separation
    assert not decks.holds(1.08, 0.1, 0.5)
    # a footer cut from VGND: VGND floats to 1.06 V and the lobes merge
    assert not decks.holds(1.08, 1.06, 0.0)


def settled_run(held, at_settled=None, first_beta=None):
    run = bench.TemperatureRun.__new__(bench.TemperatureRun)
    run.temperature, run.vdd, run.settled, run.separation, run.target = 70.0, 1.08, 0.9, 0.18, 0.55
    run.held, run.at_settled = held, at_settled
    run.settled_grid = (0.9, 12.0, np.zeros(6), first_beta)
    return run


def test_settled_pfail_by_its_source():
    # lost array
    run = settled_run(False)
    assert run.settled_beta() is None and run.pfail_text() == "1"
    assert "Pfail 1" in run.note()
    # final MPFP, not the first estimate
    run = settled_run(True, {"beta": 6.0}, first_beta=2.0)
    assert float(run.pfail_text()) == pytest.approx(9.866e-10, rel=1e-3)
    assert run.note() is None
    # above the 1e-9 bias: the first estimate
    run = settled_run(True, None, first_beta=2.0)
    assert float(run.pfail_text()) == pytest.approx(0.02275, rel=1e-3)
    assert "first estimate" in run.note()
