#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py  Datasheet curves from bench run folders
# ==============================================================================
"""Usage: plot_datasheet.py butterfly SNM_RUN_FOLDER PNG
       plot_datasheet.py powerdown STARTUP_RUN_FOLDER PNG"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE_IN = (6.0, 4.0)
DPI = 100
CLOCK_PERIOD_S = 20e-9
AVERAGE_STEP_S = 0.5e-9


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_columns(path, minimum_rows=10):
    """Return a wrdata file as a dict of arrays, named by its header row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise PlotError(f"{path}: no header row with vector names")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number ({error})") from error
    if len(rows) < minimum_rows or any(len(row) != len(header) for row in rows):
        raise PlotError(f"{path}: {len(rows)} rows, or rows that do not match the header")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def read_sweep(path):
    """Return (forced, read) of a two-column butterfly half without a header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable ({error})") from error
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 20:
        raise PlotError(f"{path}: not a two-column sweep")
    return table[:, 0], table[:, 1]


def one_file(folder, name):
    found = sorted(pathlib.Path(folder).rglob(name))
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} files named {name}, one expected")
    return found[0]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def butterfly(folder, png):
    q_forced, qb_read = read_sweep(one_file(folder, "snm_q_sweep.dat"))
    qb_forced, q_read = read_sweep(one_file(folder, "snm_qb_sweep.dat"))
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(q_forced, qb_read, label="QB against Q forced")
    axes.plot(q_read, qb_forced, label="Q against QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def powerdown(folder, png):
    wave = read_columns(one_file(folder, "startup.txt"))
    for name in ("v(pd_req)", "v(xdut.vgnd)", "vvdda#branch", "vvdd#branch", "vvddseq#branch"):
        if name not in wave:
            raise PlotError(f"{folder}: startup.txt lacks {name}")
    time = wave["time"]
    request = wave["v(pd_req)"] > 0.5 * wave["v(pd_req)"].max()
    rises = np.flatnonzero(np.diff(request.astype(int)) == 1)
    falls = np.flatnonzero(np.diff(request.astype(int)) == -1)
    if len(rises) != 1 or len(falls) != 1:
        raise PlotError(f"{folder}: pd_req must rise and fall once")
    start = time[rises[0]] - 200e-9
    stop = min(time[falls[0]] + 400e-9, time[-1])
    window = (time >= start) & (time <= stop)
    supply = -(wave["vvdda#branch"] + wave["vvdd#branch"] + wave["vvddseq#branch"])
    micro = (time[window] - time[rises[0]]) * 1e6

    # The current is averaged over each clock period, because its peaks at the
    # edges hide the mean.
    grid = np.arange(start, stop, AVERAGE_STEP_S)
    steps = int(round(CLOCK_PERIOD_S / AVERAGE_STEP_S))
    resampled = np.interp(grid, time, supply)
    average = np.convolve(resampled, np.ones(steps) / steps, mode="valid")
    average_micro = (grid[steps - 1:] - time[rises[0]]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    top.plot(micro, wave["v(xdut.vgnd)"][window] * 1e3)
    top.set_ylabel("VGND (mV)")
    top.grid(True, alpha=0.3)
    bottom.semilogy(average_micro, np.clip(average, 1e-12, None) * 1e6)
    bottom.set_ylabel("Supply current,\n20 ns mean (uA)")
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_xlabel("Time after pd_req rises (us)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    plots = {"butterfly": butterfly, "powerdown": powerdown}
    if len(argv) != 4 or argv[1] not in plots:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plots[argv[1]](argv[2], argv[3])
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
