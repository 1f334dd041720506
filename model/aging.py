# ==============================================================================
# aging.py  Vth shift distributions and most probable failure point
# ==============================================================================
"""Vth shift of a cell device and the MPFP of a margin linear in the shifts.

A shift is time-zero Gaussian mismatch plus a compound Poisson sum of
exponential defect shifts. Shifts are mapped to standard normal variables
through their exact distributions, and the MPFP is the point of a linear
margin's zero nearest the origin in that space.
"""

import math
import os

# One BLAS thread: the quadratures gain nothing from more, and the machine is
# shared with simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import integrate, optimize, special, stats  # noqa: E402

# ------------------------------------------------------------------------------
# Kit and aging figures
# ------------------------------------------------------------------------------

AVT_MV_UM       = {"nmos": 3.9, "pmos": 2.2}
DEFECTS_PER_CM2 = {"nmos": 6.7e10, "pmos": 1e11}
STEP_MV         = 5.0
UM2_PER_CM2     = 1e8

# capture times are log-uniform over 1e-12 to 1e12 s
LOG_TAU_LOW     = -12.0
LOG_TAU_HIGH    = 12.0
SECONDS_A_YEAR  = 365.25 * 86400
LIFETIME_YEARS  = 10.0
U_LIMIT         = 37.0


class EstimateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Lifetime
# ------------------------------------------------------------------------------

def charged_fraction(seconds):
    """Share of defects whose capture time lies below the given stress time."""
    if not seconds > 0 or not math.isfinite(seconds):
        raise EstimateError(f"stress time {seconds} s: must be finite and above zero")
    share = (math.log10(seconds) - LOG_TAU_LOW) / (LOG_TAU_HIGH - LOG_TAU_LOW)
    return min(max(share, 0.0), 1.0)


def defect_scale(years):
    """Defect count after the given years over that after the lifetime."""
    if not years > 0:
        raise EstimateError(f"{years} years: must be above zero")
    return (charged_fraction(years * SECONDS_A_YEAR)
            / charged_fraction(LIFETIME_YEARS * SECONDS_A_YEAR))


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

    def median(self):
        if self.defects == 0:
            return 0.0
        return optimize.brentq(lambda x: self.cdf(x) - 0.5,
                               self.mean - 10 * self.std, self.mean + 10 * self.std, xtol=1e-6)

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


def device_shift(kind, width, length, stressed, scale=1.0):
    """Shift of a device of the given kind and gate size (um).

    scale multiplies the lifetime defect count, for earlier ages.
    """
    if kind not in AVT_MV_UM:
        raise EstimateError(f"{kind}: not nmos or pmos")
    if not (width > 0 and length > 0):
        raise EstimateError(f"gate {width} x {length} um: not a size")
    area = width * length
    sigma = AVT_MV_UM[kind] / math.sqrt(area)
    defects = scale * DEFECTS_PER_CM2[kind] * area / UM2_PER_CM2 if stressed else 0.0
    return Shift(sigma=sigma, defects=defects)


# ------------------------------------------------------------------------------
# Most probable failure point
# ------------------------------------------------------------------------------

def check_sensitivities(shifts, sensitivities):
    if len(shifts) != len(sensitivities) or not shifts:
        raise EstimateError("one sensitivity is needed for every device")
    values = np.array(sensitivities, dtype=float)
    if not np.all(np.isfinite(values)):
        raise EstimateError(f"sensitivities {list(sensitivities)}: not finite")
    if not np.any(values != 0):
        raise EstimateError("every sensitivity is zero, so the margin cannot fail")
    return values


def solve(shifts, start, objective, constraint):
    # Work in shifts scaled by each device's own spread.
    scale = np.array([shift.std for shift in shifts])
    result = optimize.minimize(lambda z: objective(z * scale)[0],
                               start / scale,
                               jac=lambda z: objective(z * scale)[1] * scale,
                               constraints=[{"type": "eq",
                                             "fun": lambda z: constraint(z * scale)[0],
                                             "jac": lambda z: constraint(z * scale)[1] * scale}],
                               method="SLSQP", options={"maxiter": 300, "ftol": 1e-12})
    if not result.success:
        raise EstimateError(f"MPFP search failed: {result.message}")
    return result.x * scale


def normals(shifts, x):
    """u of every shift and du/dx.

    Past |u| = U_LIMIT the tails underflow, so u is held there with a zero
    slope. The search only passes through such points, and the optimum is
    checked against its own gradient.
    """
    u = np.array([shift.normal(value) for shift, value in zip(shifts, x)])
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        slope = np.array([shift.pdf(value) / stats.norm.pdf(normal)
                          for shift, value, normal in zip(shifts, x, u)])
    wild = ~np.isfinite(u) | (np.abs(u) > U_LIMIT) | ~np.isfinite(slope)
    u = np.where(wild, np.clip(np.nan_to_num(u, nan=0.0), -U_LIMIT, U_LIMIT), u)
    slope = np.where(wild, 0.0, slope)
    return u, slope


def mpfp(shifts, sensitivities, intercept):
    """MPFP of M = intercept - sum(s_i x_i), all in mV.

    Returns (beta, u, x). beta is negative when the median point already fails.
    """
    values = check_sensitivities(shifts, sensitivities)
    if not math.isfinite(intercept):
        raise EstimateError(f"margin {intercept}: not finite")
    median = np.array([shift.median() for shift in shifts])
    excess = intercept - float(values @ median)

    def objective(x):
        u, slope = normals(shifts, x)
        return float(u @ u), 2 * u * slope

    def constraint(x):
        return float(values @ x) - intercept, values

    # start from the Gaussian answer of the same medians and sigmas
    spread = np.array([shift.std for shift in shifts])
    start = median + values * spread ** 2 * excess / float(np.sum((values * spread) ** 2))
    x = solve(shifts, start, objective, constraint)
    u, slope = normals(shifts, x)

    # On the MPFP the gradient of |u|^2 is parallel to the margin's.
    gradient = u * slope
    if np.linalg.norm(gradient) > 0:
        cosine = abs(float(gradient @ values)) / (np.linalg.norm(gradient) * np.linalg.norm(values))
        if cosine < 1 - 1e-5:
            raise EstimateError(f"MPFP search ended off the optimum (cosine {cosine:.6f})")
    beta = math.copysign(float(np.linalg.norm(u)), excess)
    return beta, u, x


def pfail(beta):
    return float(stats.norm.sf(beta))
