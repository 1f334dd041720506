# ==============================================================================
# test_bitline_load.py  Tests of the bit-line load measurement
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bitline_load.py"
CASES = ROOT / "tests" / "cases" / "bitline_load"

sys.path.insert(0, str(SCRIPT.parent))
import bitline_load  # noqa: E402


def run(tmp_path, case, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case),
                             "--dir", str(tmp_path / "run"), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# ------------------------------------------------------------------------------
# Known loads
# ------------------------------------------------------------------------------

def test_lines_alone(tmp_path):
    code, figures, _ = run(tmp_path, "lines.spice")
    assert code == 0
    for state in ("off", "on"):
        assert figures[f"bl_{state}_ff"] == pytest.approx(10.0, abs=0.01)
        assert figures[f"blb_{state}_ff"] == pytest.approx(12.0, abs=0.01)
        assert figures[f"imbalance_{state}_pct"] == pytest.approx(20.0, abs=0.1)


def test_lines_swapped(tmp_path):
    code, figures, _ = run(tmp_path, "lines_swapped.spice")
    assert code == 0
    assert figures["bl_off_ff"] == pytest.approx(12.0, abs=0.01)
    assert figures["blb_off_ff"] == pytest.approx(10.0, abs=0.01)
    assert figures["imbalance_off_pct"] == pytest.approx(20.0, abs=0.1)


def test_mux_adds_data_line(tmp_path):
    code, figures, _ = run(tmp_path, "mux.spice")
    assert code == 0
    # the pass devices add about 1 fF of junction off and 1.6 fF on
    assert 10.5 < figures["bl_off_ff"] < 11.5
    for line in ("bl", "blb"):
        assert 5.0 < figures[f"{line}_on_ff"] - figures[f"{line}_off_ff"] < 7.0
    for state in ("off", "on"):
        difference = figures[f"blb_{state}_ff"] - figures[f"bl_{state}_ff"]
        assert difference == pytest.approx(2.0, abs=0.02)


# The worst imbalance is off in mux.spice (18%, 11% on) and on in
# mux_data.spice (9% off, 16% on), so a limit of 14% fails both.
@pytest.mark.parametrize("case", ["mux.spice", "mux_data.spice"])
def test_limit_takes_worse_state(tmp_path, case):
    code, _, stderr = run(tmp_path, case, "--max-imbalance", "14")
    assert code == 1
    assert "above 14%" in stderr
    code, _, _ = run(tmp_path, case, "--max-imbalance", "25")
    assert code == 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing.spice", "no such file"),
    ("other_cell.spice", "no subcircuit sram_critical_column"),
    ("no_blb.spice", "no port BLB"),
    ("unknown_port.spice", "port FOO of unknown use"),
    ("broken.spice", "ngspice failed"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    code, figures, stderr = run(tmp_path, case)
    assert code == 2
    assert not figures
    assert message in stderr


def test_missing_header_fails(tmp_path):
    code, figures, stderr = run(tmp_path, "lines.spice", "--header", str(tmp_path / "none.spice"))
    assert code == 2
    assert "no such file" in stderr


@pytest.mark.parametrize("output, message", [
    ("c_bl_off = 1e-14\nc_blb_off = 1e-14\nc_bl_on = 2e-14\n", "no c_blb_on"),
    ("c_bl_off = 1e-14\nc_bl_off = 1e-14\n", "printed twice"),
    ("c_bl_off = -1e-14\n", "not a capacitance"),
    ("c_bl_off = nan\n", "not a capacitance"),
    ("c_bl_off = 1e-1x4\n", "unreadable"),
    ("", "no c_bl_off"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(bitline_load.MeasurementError, match=message):
        bitline_load.parse(output)


def test_parse_in_femtofarads():
    output = "\n".join(f"{name} = {value}" for name, value in [
        ("c_bl_off", "1.25e-14"), ("c_blb_off", "1.5e-14"),
        ("c_bl_on", "2.5e-14"), ("c_blb_on", "2.0e-14")])
    values = bitline_load.parse(output)
    assert values == pytest.approx({"c_bl_off": 12.5, "c_blb_off": 15.0,
                                    "c_bl_on": 25.0, "c_blb_on": 20.0})
    assert bitline_load.imbalance(25.0, 20.0) == pytest.approx(25.0)
    assert bitline_load.imbalance(20.0, 25.0) == pytest.approx(25.0)
