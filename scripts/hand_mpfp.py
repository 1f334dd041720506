#!/usr/bin/env python3
# ==============================================================================
# hand_mpfp.py  Hand MPFP estimate of the aged hold margin
# ==============================================================================
"""Most probable failure point of a linear hold margin under aging.

The Vth shift of a device is its time-zero Gaussian mismatch plus a compound
Poisson sum of defects, each with an exponential shift. A margin
M = M0 - sum(s_i x_i) fails at M <= 0, and its failure probability is that of
the point nearest the origin in standard normal space, Phi(-beta).
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import snm_margin  # noqa: E402
from aging import (EstimateError, Shift, check_sensitivities, mpfp,  # noqa: E402,F401
                   normals, solve)
import aging  # noqa: E402

import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402

# ------------------------------------------------------------------------------
# Cell and target
# ------------------------------------------------------------------------------

TARGET_PFAIL = 1e-9
FD_STEP_MV   = 20.0

# Stored value Q high: MPUL and MPDR are on, so they alone are stressed.
CELL = {
    "MPUL": ("pmos", 0.15, 0.13, True),
    "MPDL": ("nmos", 0.30, 0.13, False),
    "MPUR": ("pmos", 0.15, 0.13, False),
    "MPDR": ("nmos", 0.30, 0.13, True),
    "MPGL": ("nmos", 0.15, 0.16, False),
    "MPGR": ("nmos", 0.15, 0.16, False),
}

# file stem of each device in the hold_margin.sp sweeps
SWEEP_NAMES = {"MPUL": "pul", "MPDL": "pdl", "MPUR": "pur",
               "MPDR": "pdr", "MPGL": "pgl", "MPGR": "pgr"}


def device_shift(kind, width, length, stressed):
    """Shift of a cell device of the given kind and gate size (um)."""
    return aging.device_shift(kind, width, length, stressed)


# ------------------------------------------------------------------------------
# Most probable failure point
# ------------------------------------------------------------------------------

def pfail(shifts, sensitivities, margin):
    beta, _, _ = mpfp(shifts, sensitivities, margin)
    return aging.pfail(beta)


def margin_needed(shifts, sensitivities, probability=TARGET_PFAIL):
    """Fresh margin M0 (mV) whose MPFP gives the failure probability."""
    if not 0 < probability < 0.5:
        raise EstimateError(f"probability {probability}: must lie in (0, 0.5)")
    values = check_sensitivities(shifts, sensitivities)
    beta = float(stats.norm.isf(probability))

    def objective(x):
        return -float(values @ x), -values

    def constraint(x):
        u, slope = normals(shifts, x)
        return float(u @ u) - beta ** 2, 2 * u * slope

    spread = np.array([shift.std for shift in shifts])
    mean = np.array([shift.mean for shift in shifts])
    start = mean + beta * values * spread ** 2 / float(np.linalg.norm(values * spread))
    x = solve(shifts, start, objective, constraint)
    return float(values @ x), x


# ------------------------------------------------------------------------------
# Sensitivities from the hold butterflies
# ------------------------------------------------------------------------------

def stored_margin(folder, stem):
    """Signed margin (mV) of the lobe that holds Q high."""
    q_sweep = snm_margin.read_sweep(folder / f"hold_{stem}_q.dat")
    qb_sweep = snm_margin.read_sweep(folder / f"hold_{stem}_qb.dat")
    return 1000 * snm_margin.lobe_margins(q_sweep, qb_sweep)[1]


def read_sensitivities(folder):
    """Fresh margin and dM/dx of every device from one hold_margin.sp run."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise EstimateError(f"{folder}: missing")
    try:
        fresh = stored_margin(folder, "none")
        sensitivities = {}
        for device, stem in SWEEP_NAMES.items():
            raised = stored_margin(folder, f"{stem}_p")
            lowered = stored_margin(folder, f"{stem}_m")
            sensitivities[device] = -(raised - lowered) / (2 * FD_STEP_MV)
    except snm_margin.MarginError as error:
        raise EstimateError(str(error)) from None
    return fresh, sensitivities


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def parse_sensitivity(text):
    try:
        device, value = text.split("=")
        value = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: expected DEVICE=VALUE") from None
    device = device.upper()
    if device not in CELL:
        raise argparse.ArgumentTypeError(f"{device}: not a cell device")
    return device, value


def main(argv):
    parser = argparse.ArgumentParser(description="Hand MPFP of the aged hold margin")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--sweeps", help="folder of one hold_margin.sp run")
    source.add_argument("--sens", nargs="+", type=parse_sensitivity,
                        help="DEVICE=dM/dx for every device, e.g. MPUL=0.25")
    parser.add_argument("--margin", type=float, help="fresh margin M0 in mV")
    parser.add_argument("--pfail", type=float, default=TARGET_PFAIL,
                        help="failure probability for the needed margin")
    options = parser.parse_args(argv[1:])

    try:
        if options.sweeps:
            fresh, sensitivities = read_sensitivities(options.sweeps)
            print(f"fresh_margin_mv = {fresh:.2f}")
        else:
            sensitivities = dict(options.sens)
            if len(sensitivities) != len(options.sens) or set(sensitivities) != set(CELL):
                raise EstimateError(f"give each of {', '.join(CELL)} once")
            fresh = None
        margin = options.margin if options.margin is not None else fresh

        devices = list(CELL)
        shifts = [device_shift(*CELL[device]) for device in devices]
        values = [sensitivities[device] for device in devices]
        needed, point = margin_needed(shifts, values, options.pfail)

        print(f"{'device':8s} {'sigma_mv':>9s} {'defects':>8s} {'dM/dx':>8s} {'x_mv':>8s}")
        for device, shift, value, shifted in zip(devices, shifts, values, point):
            print(f"{device:8s} {shift.sigma:9.2f} {shift.defects:8.2f} {value:8.3f} {shifted:8.1f}")
        print(f"margin_needed_mv = {needed:.1f}  (pfail {options.pfail:g})")
        if margin is not None:
            beta, _, _ = mpfp(shifts, values, margin)
            print(f"beta = {beta:.3f}  pfail = {stats.norm.sf(beta):.3g}  (margin {margin:.1f} mV)")
    except EstimateError as error:
        print(f"hand_mpfp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
