#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Types out the analytic butterfly cases
# ==============================================================================
"""Write the butterfly cases of tests/test_snm_margin.py beside this file.

Every curve is an inverter transfer function on a 2 mV sweep of 0 to 1.2 V.

symmetric   two linear inverters of gain 4 switching at 0.6 V. Each lobe is a
            square of side 0.6 (1 - 1/4) = 450 mV.
asymmetric  two hard inverters switching at 0.6 V (Q to QB) and 0.45 V (QB to
            Q). The Q-low lobe is 600 mV and the Q-high lobe 450 mV.
closed      as asymmetric, but both switch at 0.6 V and the Q-to-QB inverter
            only reaches 0.5 V high, so the Q-low lobe misses by 100 mV and the
            Q-high lobe stays at 600 mV.
garbled     the symmetric case with one line broken.
"""

import pathlib

import numpy as np

SUPPLY = 1.2
STEP = 0.002
HERE = pathlib.Path(__file__).resolve().parent


def linear(x, threshold, gain, high=SUPPLY):
    return np.clip(threshold - gain * (x - threshold), 0.0, high)


def hard(x, threshold, high=SUPPLY):
    return np.where(x <= threshold + 1e-9, high, 0.0)


def write(case, q_read, qb_read, sweep):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    for name, read in (("snm_q_sweep.dat", q_read), ("snm_qb_sweep.dat", qb_read)):
        lines = [f" {x:.8e}  {y:.8e} " for x, y in zip(sweep, read)]
        (folder / name).write_text("\n".join(lines) + "\n")


def main():
    sweep = np.round(np.arange(0.0, SUPPLY + STEP / 2, STEP), 6)
    write("symmetric", linear(sweep, 0.6, 4.0), linear(sweep, 0.6, 4.0), sweep)
    write("asymmetric", hard(sweep, 0.6), hard(sweep, 0.45), sweep)
    write("closed", hard(sweep, 0.6, high=0.5), hard(sweep, 0.6), sweep)

    write("garbled", linear(sweep, 0.6, 4.0), linear(sweep, 0.6, 4.0), sweep)
    broken = HERE / "garbled" / "snm_qb_sweep.dat"
    lines = broken.read_text().splitlines()
    lines[300] = " 6.00000000e-01  6.0000#000e-01 "
    broken.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
