# ==============================================================================
# test_bisection.py  Tests of the offset and write-margin searches
# ==============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bisection"
STAND_INS = (CASES / "stand_ins.spice").read_text()


def run(bench, tmp_path, vdd=1.2, replace=None, drop=None):
    """Run a bench deck on the stand-in cells and return (figures, output)."""
    cells = STAND_INS
    for old, new in (replace or {}).items():
        cells = cells.replace(old, new)
    if drop:
        cells = re.sub(rf"\.subckt {drop} .*?\.ends\n", "", cells, flags=re.S)
    (tmp_path / "cells.spice").write_text(cells)
    lines = (ROOT / "benches" / bench).read_text().splitlines(keepends=True)
    deck = lines[0] + f".param vdd={vdd}\n.include cells.spice\n" + "".join(lines[1:])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", output, flags=re.M)}
    return figures, output


# ------------------------------------------------------------------------------
# Sense amplifier offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.040, -0.025, 0.011])
def test_offset_known_answer(tmp_path, offset):
    figures, output = run("sa_offset.sp", tmp_path,
                          replace={"offset=0\n": f"offset={offset}\n"})
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.6), output


def test_offset_on_the_flip_stops_there(tmp_path):
    figures, output = run("sa_offset.sp", tmp_path)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6), output


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_offset_out_of_range_prints_no_figure(tmp_path, offset):
    figures, output = run("sa_offset.sp", tmp_path,
                          replace={"offset=0\n": f"offset={offset}\n"})
    assert "offset_mv" not in figures
    assert "outside" in output


def test_offset_without_the_amplifier_prints_no_figure(tmp_path):
    figures, _ = run("sa_offset.sp", tmp_path, drop="sram_sense_amp")
    assert "offset_mv" not in figures


# ------------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.30, 0.45, 0.15])
def test_write_margin_known_answer(tmp_path, trip):
    figures, output = run("write_margin.sp", tmp_path,
                          replace={"trip=0.3\n": f"trip={trip}\n"})
    assert figures["write_margin_mv"] == pytest.approx(trip * 1e3, abs=1.2), output


def test_write_margin_follows_the_supply(tmp_path):
    figures, output = run("write_margin.sp", tmp_path, vdd=1.08,
                          replace={"trip=0.3\n": "trip=0.5\n"})
    assert figures["write_margin_mv"] == pytest.approx(500, abs=1.2), output


@pytest.mark.parametrize("trip", [-0.1, 2.0])
def test_write_margin_without_a_flip_point_prints_no_figure(tmp_path, trip):
    figures, output = run("write_margin.sp", tmp_path,
                          replace={"trip=0.3\n": f"trip={trip}\n"})
    assert "write_margin_mv" not in figures
    assert "does not write" in output


def test_write_margin_without_the_cell_prints_no_figure(tmp_path):
    figures, _ = run("write_margin.sp", tmp_path, drop="sram_bitcell")
    assert "write_margin_mv" not in figures
