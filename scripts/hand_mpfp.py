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
import math
import os
import pathlib
import sys

# One BLAS thread: the quadratures gain nothing from more, and the machine is
# shared with simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import integrate, optimize, special, stats  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import snm_margin  # noqa: E402

# ------------------------------------------------------------------------------
# Kit and aging figures
# ------------------------------------------------------------------------------

AVT_MV_UM       = {"nmos": 3.9, "pmos": 2.2}
DEFECTS_PER_CM2 = {"nmos": 6.7e10, "pmos": 1e11}
STEP_MV         = 5.0
UM2_PER_CM2     = 1e8
TARGET_PFAIL    = 1e-9
FD_STEP_MV      = 20.0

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


class EstimateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Shift of one device
# ------------------------------------------------------------------------------

class Shift:
    """Vth shift in mV, Gaussian(0, sigma) plus compound Poisson(defects, step)."""

    def __init__(self, sigma=0.0, defects=0.0, step=STEP_MV):
        for name, value in (("sigma", sigma), ("defects", defects), ("step", step)):
            if not math.isfinite(value) or value < 0:
                raise EstimateError(f"{name} = {value}: must be finite and not negative")
        if sigma == 0 and defects == 0:
            raise EstimateError("a shift needs a sigma or defects")
        if defects > 0 and step == 0:
            raise EstimateError("defects need a step above zero")
        self.sigma = float(sigma)
        self.defects = float(defects)
        self.step = float(step)

        # Counts past top carry less than 1e-300 of the Poisson mass, so that
        # tails far below 1e-9 are still summed in full.
        if self.defects > 0:
            top = int(self.defects + 20 * math.sqrt(self.defects) + 60)
            while stats.poisson.logsf(top, self.defects) > -690:
                top *= 2
            self.counts = np.arange(1, top + 1)
            self.log_weights = stats.poisson.logpmf(self.counts, self.defects)
            self.atom = math.exp(-self.defects)

    @property
    def mean(self):
        return self.defects * self.step

    @property
    def std(self):
        return math.sqrt(self.sigma ** 2 + 2 * self.defects * self.step ** 2)

    # compound Poisson alone
    def _defect_sf(self, x):
        if x < 0:
            return 1.0
        return float(np.sum(np.exp(self.log_weights) * special.gammaincc(self.counts, x / self.step)))

    def _defect_cdf(self, x):
        if x < 0:
            return 0.0
        return self.atom + float(np.sum(np.exp(self.log_weights)
                                        * special.gammainc(self.counts, x / self.step)))

    def _defect_pdf(self, t):
        # closed form of sum(Poisson(n) Gamma(t; n, step)) over n >= 1
        if t <= 0:
            return 0.0
        ratio = self.defects * t / self.step
        z = 2 * math.sqrt(ratio)
        return (math.sqrt(self.defects / (self.step * t)) * special.ive(1, z)
                * math.exp(z - self.defects - t / self.step))

    def _smooth(self, kernel, low, high, x):
        points = [p for p in (x - 3 * self.sigma, x, x + 3 * self.sigma) if low < p < high]
        value, _ = integrate.quad(lambda t: self._defect_pdf(t) * kernel(t), low, high,
                                  points=points or None, limit=400,
                                  epsabs=0.0, epsrel=1e-9)
        return value

    # convolved with the Gaussian
    def sf(self, x):
        if self.defects == 0:
            return float(stats.norm.sf(x / self.sigma))
        if self.sigma == 0:
            return self._defect_sf(x)
        top = max(x + 12 * self.sigma, 0.0)
        inner = self._smooth(lambda t: special.ndtr((t - x) / self.sigma), 0.0, top, x) if top > 0 else 0.0
        return self.atom * float(stats.norm.sf(x / self.sigma)) + inner + self._defect_sf(top)

    def cdf(self, x):
        if self.defects == 0:
            return float(stats.norm.cdf(x / self.sigma))
        if self.sigma == 0:
            return self._defect_cdf(x)
        top = max(x + 40 * self.sigma, 0.0)
        inner = self._smooth(lambda t: special.ndtr((x - t) / self.sigma), 0.0, top, x) if top > 0 else 0.0
        return self.atom * float(stats.norm.cdf(x / self.sigma)) + inner

    def pdf(self, x):
        if self.defects == 0:
            return float(stats.norm.pdf(x / self.sigma)) / self.sigma
        if self.sigma == 0:
            return self._defect_pdf(x)
        low = max(x - 40 * self.sigma, 0.0)
        high = max(x + 40 * self.sigma, 0.0)
        inner = self._smooth(lambda t: _gauss((x - t) / self.sigma) / self.sigma, low, high, x) if high > low else 0.0
        return self.atom * float(stats.norm.pdf(x / self.sigma)) / self.sigma + inner

    def normal(self, x):
        """u = Phi^-1(F(x)), taken from the nearer tail for precision."""
        upper = self.sf(x)
        if upper < 0.5:
            return float(stats.norm.isf(upper))
        return float(stats.norm.ppf(self.cdf(x)))

    def upper_point(self, probability):
        """Shift exceeded with the given probability."""
        if not 0 < probability < 1:
            raise EstimateError(f"probability {probability}: must lie in (0, 1)")
        if self.defects == 0:
            return self.sigma * float(stats.norm.isf(probability))
        target = math.log(probability)
        low = self.mean - 40 * self.std
        high = self.mean + self.std
        while math.log(max(self.sf(high), 1e-300)) > target:
            high += 5 * self.std
        return optimize.brentq(lambda x: math.log(max(self.sf(x), 1e-300)) - target,
                               low, high, xtol=1e-6)


def _gauss(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def device_shift(kind, width, length, stressed):
    """Shift of a cell device of the given kind and gate size (um)."""
    area = width * length
    sigma = AVT_MV_UM[kind] / math.sqrt(area)
    defects = DEFECTS_PER_CM2[kind] * area / UM2_PER_CM2 if stressed else 0.0
    return Shift(sigma=sigma, defects=defects)


# ------------------------------------------------------------------------------
# Most probable failure point
# ------------------------------------------------------------------------------

def _check(shifts, sensitivities):
    if len(shifts) != len(sensitivities) or not shifts:
        raise EstimateError("one sensitivity is needed for every device")
    values = np.array(sensitivities, dtype=float)
    if not np.all(np.isfinite(values)):
        raise EstimateError(f"sensitivities {list(sensitivities)}: not finite")
    if not np.any(values != 0):
        raise EstimateError("every sensitivity is zero, so the margin cannot fail")
    return values


def _solve(shifts, start, objective, constraint):
    # Work in shifts scaled by each device's own spread.
    scale = np.array([shift.std for shift in shifts])
    result = optimize.minimize(lambda z: objective(z * scale)[0],
                               start / scale,
                               jac=lambda z: objective(z * scale)[1] * scale,
                               constraints=[{"type": "eq",
                                             "fun": lambda z: constraint(z * scale)[0],
                                             "jac": lambda z: constraint(z * scale)[1] * scale}],
                               method="SLSQP", options={"maxiter": 200, "ftol": 1e-12})
    if not result.success:
        raise EstimateError(f"MPFP search failed: {result.message}")
    return result.x * scale


def _normals(shifts, x):
    u = np.array([shift.normal(value) for shift, value in zip(shifts, x)])
    slope = np.array([shift.pdf(value) / stats.norm.pdf(normal)
                      for shift, value, normal in zip(shifts, x, u)])
    return u, slope


def mpfp(shifts, sensitivities, margin):
    """MPFP of M = margin - sum(s_i x_i), all in mV.

    Returns (beta, u, x). beta is negative when the median point already fails.
    """
    values = _check(shifts, sensitivities)
    if not math.isfinite(margin):
        raise EstimateError(f"margin {margin}: not finite")
    median = np.array([shift.mean if shift.defects == 0 else _median(shift) for shift in shifts])
    excess = margin - float(values @ median)

    def objective(x):
        u, slope = _normals(shifts, x)
        return float(u @ u), 2 * u * slope

    def constraint(x):
        return float(values @ x) - margin, values

    # start from the Gaussian answer of the same means and sigmas
    spread = np.array([shift.std for shift in shifts])
    start = median + values * spread ** 2 * excess / float(np.sum((values * spread) ** 2))
    x = _solve(shifts, start, objective, constraint)
    u, _ = _normals(shifts, x)
    beta = math.copysign(float(np.linalg.norm(u)), excess)
    return beta, u, x


def _median(shift):
    return optimize.brentq(lambda x: shift.cdf(x) - 0.5,
                           shift.mean - 10 * shift.std, shift.mean + 10 * shift.std, xtol=1e-6)


def pfail(shifts, sensitivities, margin):
    beta, _, _ = mpfp(shifts, sensitivities, margin)
    return float(stats.norm.sf(beta))


def margin_needed(shifts, sensitivities, probability=TARGET_PFAIL):
    """Fresh margin M0 (mV) whose MPFP gives the failure probability."""
    if not 0 < probability < 0.5:
        raise EstimateError(f"probability {probability}: must lie in (0, 0.5)")
    values = _check(shifts, sensitivities)
    beta = float(stats.norm.isf(probability))

    def objective(x):
        return -float(values @ x), -values

    def constraint(x):
        u, slope = _normals(shifts, x)
        return float(u @ u) - beta ** 2, 2 * u * slope

    spread = np.array([shift.std for shift in shifts])
    mean = np.array([shift.mean for shift in shifts])
    start = mean + beta * values * spread ** 2 / float(np.linalg.norm(values * spread))
    x = _solve(shifts, start, objective, constraint)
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
