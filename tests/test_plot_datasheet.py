# ==============================================================================
# test_plot_datasheet.py  Tests of the datasheet plot inputs
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

NAMES = ["time", "v(pd_req)", "v(xdut.vgnd)", "vvdda#branch", "vvdd#branch", "vvddseq#branch"]


def write_wave(folder, rows, names=NAMES):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def entry_and_wake(count=200):
    time = np.linspace(0.0, 4e-6, count)
    request = np.where((time > 1e-6) & (time < 3e-6), 1.2, 0.0)
    vgnd = np.where(request > 0, 0.1, 0.0)
    return [[t, r, g, -2e-9, -1e-8, -5e-9] for t, r, g in zip(time, request, vgnd)]


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def test_columns_by_name(tmp_path):
    write_wave(tmp_path, entry_and_wake())
    wave = plot_datasheet.read_columns(tmp_path / "startup.txt")
    assert wave["v(xdut.vgnd)"].max() == pytest.approx(0.1)
    assert wave["vvdd#branch"][0] == pytest.approx(-1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_columns(tmp_path / "startup.txt")


def test_garbled_number_fails(tmp_path):
    rows = entry_and_wake()
    write_wave(tmp_path, rows)
    path = tmp_path / "startup.txt"
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_columns(path)


def test_headerless_file_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 1 2\n" * 20)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_columns(tmp_path / "startup.txt")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_powerdown_plot_is_written(tmp_path):
    write_wave(tmp_path / "run", entry_and_wake())
    png = tmp_path / "powerdown.png"
    plot_datasheet.powerdown(tmp_path / "run", png)
    assert png.stat().st_size > 1000


def test_powerdown_needs_one_request(tmp_path):
    rows = entry_and_wake()
    for row in rows[:5]:
        row[1] = 1.2
    write_wave(tmp_path / "run", rows)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.powerdown(tmp_path / "run", tmp_path / "powerdown.png")


def test_powerdown_needs_vgnd(tmp_path):
    names = NAMES[:2] + ["v(other)"] + NAMES[3:]
    write_wave(tmp_path / "run", entry_and_wake(), names)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.powerdown(tmp_path / "run", tmp_path / "powerdown.png")


def test_butterfly_needs_both_halves(tmp_path):
    sweep = np.column_stack([np.linspace(0, 1.2, 50), np.linspace(1.2, 0, 50)])
    np.savetxt(tmp_path / "snm_q_sweep.dat", sweep)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.butterfly(tmp_path, tmp_path / "butterfly.png")
    np.savetxt(tmp_path / "snm_qb_sweep.dat", sweep)
    plot_datasheet.butterfly(tmp_path, tmp_path / "butterfly.png")
    assert (tmp_path / "butterfly.png").stat().st_size > 1000
