# ==============================================================================
# procedure.py  Linearisation, MPFP and retention bias search
# ==============================================================================
"""MPFP procedure on a margin that a simulator evaluates.

evaluate(tag, cases) takes cases (name, vgnd V, {device: shift mV}) and
returns {name: (Q low lobe, Q high lobe)} in mV. The stored value is Q high,
so the margin is the Q high lobe.
"""

import math

import numpy as np
from scipy import stats

import aging
from netlist import DEVICES

FD_STEP_MV     = 20.0
CHECK_FACTORS  = (0.9, 1.0, 1.1)
START_MV       = 1000.0
RAY_STEP       = 0.1
RAY_LIMIT      = 2.0
RAY_TOLERANCE  = 2e-3
TARGET_BETA    = 6.0

# Q high: MPUL (NBTI) and MPDR (PBTI) are on and stressed. MPDL and MPUR are
# off with no gate bias, and aging them would only strengthen the stored lobe
# (their sensitivities are negative). The access gates sit at VSS, below both
# of their channel nodes. So those four stay fresh.
STRESSED = ("MPUL", "MPDR")


class ProcedureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Shifts of the cell
# ------------------------------------------------------------------------------

def cell_shifts(devices, scale=1.0, aged=STRESSED):
    """Shift distribution of every device, in DEVICES order."""
    shifts = []
    for device in DEVICES:
        _, kind, width, length = devices[device]
        shifts.append(aging.device_shift(kind, width, length, device in aged, scale))
    return shifts


# ------------------------------------------------------------------------------
# Linearisation
# ------------------------------------------------------------------------------

def difference_cases(prefix, vgnd, centre):
    """The centre and a +-FD_STEP_MV pair around it for every device."""
    centre = {device: float(value) for device, value in zip(DEVICES, centre)}
    cases = [(f"{prefix}_c", vgnd, dict(centre))]
    for device in DEVICES:
        for sign, label in ((1, "p"), (-1, "m")):
            shifted = dict(centre)
            shifted[device] += sign * FD_STEP_MV
            cases.append((f"{prefix}_{device.lower()}_{label}", vgnd, shifted))
    return cases


def sensitivities(lobes, prefix, intact_only=False):
    """Margin at the centre and dM/dx of every device (positive shrinks the lobe).

    With intact_only, a device whose step on one side closes the lobe takes
    the one-sided difference from the other side.
    """
    try:
        margin = lobes[f"{prefix}_c"][1]
        pairs = [(lobes[f"{prefix}_{device.lower()}_p"][1],
                  lobes[f"{prefix}_{device.lower()}_m"][1]) for device in DEVICES]
    except KeyError as error:
        raise ProcedureError(f"no butterfly {error}") from None
    values = np.array([margin] + [value for pair in pairs for value in pair], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ProcedureError(f"{prefix}: margin or sensitivity not finite")

    slopes = []
    for device, (raised, lowered) in zip(DEVICES, pairs):
        if not intact_only or (raised >= 0 and lowered >= 0):
            slopes.append(-(raised - lowered) / (2 * FD_STEP_MV))
        elif raised >= 0:
            slopes.append(-(raised - margin) / FD_STEP_MV)
        elif lowered >= 0:
            slopes.append(-(margin - lowered) / FD_STEP_MV)
        else:
            raise ProcedureError(f"{prefix}: the lobe closes on both sides of {device}")
    return margin, np.array(slopes)


def linearise(evaluate, tag, vgnd, centre, intact_only=False):
    lobes = evaluate(tag, difference_cases(tag, vgnd, centre))
    return sensitivities(lobes, tag, intact_only=intact_only)


# ------------------------------------------------------------------------------
# Failure surface along a ray
# ------------------------------------------------------------------------------

def surface_scale(evaluate, tag, vgnd, direction):
    """Largest scale t (to RAY_TOLERANCE) below the first closed lobe along t * direction.

    Returns (t, margin there). The scan steps out from the origin, so it
    finds the crossing nearest to it. Past the surface ngspice can fail to
    converge, so every point is its own run.
    """
    direction = np.asarray(direction, dtype=float)
    runs = [0]

    def margin_at(scale):
        name = f"{tag}{runs[0]}"
        runs[0] += 1
        lobes = evaluate(name, [(name, vgnd, dict(zip(DEVICES, scale * direction)))])
        return lobes[name][1]

    low, low_margin = 0.0, None
    high = None
    for step in range(1, round(RAY_LIMIT / RAY_STEP) + 1):
        scale = step * RAY_STEP
        margin = margin_at(scale)
        if margin <= 0:
            high = scale
            break
        low, low_margin = scale, margin
    if high is None:
        raise ProcedureError(f"{tag}: the lobe stays open up to {RAY_LIMIT} times the start")
    if low_margin is None:
        raise ProcedureError(f"{tag}: the lobe is closed at {RAY_STEP} times the start")

    # bisection
    while high - low > RAY_TOLERANCE:
        middle = 0.5 * (low + high)
        margin = margin_at(middle)
        if margin > 0:
            low, low_margin = middle, margin
        else:
            high = middle
    return low, low_margin


# ------------------------------------------------------------------------------
# MPFP at one bias
# ------------------------------------------------------------------------------

def first_estimate(shifts, margin, slopes):
    """MPFP of the margin linearised at zero shift."""
    return aging.mpfp(shifts, slopes, margin)


def from_start(evaluate, tag, vgnd, shifts, start):
    """One re-linearisation on the failure surface along a start, final MPFP, check.

    The start is moved along its ray onto the surface where ngspice closes
    the lobe, and the margin is re-linearised there with differences that
    keep the lobe open.
    """
    scale, _ = surface_scale(evaluate, f"{tag}_y", vgnd, start)
    centre = scale * np.asarray(start, dtype=float)
    margin, slopes = linearise(evaluate, f"{tag}_r", vgnd, centre, intact_only=True)
    intercept = margin + float(slopes @ centre)
    beta, u, final = aging.mpfp(shifts, slopes, intercept)

    cases = [(f"{tag}_k{index}", vgnd, dict(zip(DEVICES, factor * final)))
             for index, factor in enumerate(CHECK_FACTORS)]
    lobes = evaluate(f"{tag}_k", cases)
    simulated = [lobes[name][1] for name, _, _ in cases]
    modelled = [intercept - float(slopes @ (factor * final)) for factor in CHECK_FACTORS]
    return {
        "scale": scale,
        "centre": centre,
        "margin_centre": margin,
        "slopes_centre": slopes,
        "intercept": intercept,
        "beta": beta,
        "u": u,
        "final": final,
        "simulated": simulated,
        "modelled": modelled,
        "error": abs(modelled[1] - simulated[1]),
        "brackets": simulated[0] > 0 > simulated[2],
    }


def starts(first):
    """The first MPFP, then each stressed device alone at START_MV."""
    found = [("first", np.asarray(first, dtype=float))]
    for device in STRESSED:
        alone = np.zeros(len(DEVICES))
        alone[DEVICES.index(device)] = START_MV
        found.append((device.lower(), alone))
    return found


def at_bias(evaluate, tag, vgnd, shifts, margin, slopes):
    """MPFP at one bias from the first estimate and from each stressed device alone.

    margin and slopes are the linearisation at zero shift. The surface can
    have one failure point for each stressed device, so the procedure is run
    from each start and the nearest final MPFP is kept. The result holds the
    first estimate, every mode, and the nearest mode's entries.
    """
    beta_first, _, first = first_estimate(shifts, margin, slopes)
    modes = {name: from_start(evaluate, f"{tag}_{name}", vgnd, shifts, start)
             for name, start in starts(first)}
    nearest = min(modes, key=lambda name: modes[name]["beta"])
    result = dict(modes[nearest])
    result.update({"vgnd": vgnd, "fresh_margin": margin, "slopes": slopes,
                   "beta_first": beta_first, "first": first,
                   "modes": modes, "nearest": nearest})
    return result


def beta_of(shifts, result):
    """Beta of a result's re-linearised modes under other shift statistics."""
    return min(aging.mpfp(shifts, mode["slopes_centre"], mode["intercept"])[0]
               for mode in result["modes"].values())


# ------------------------------------------------------------------------------
# Retention bias
# ------------------------------------------------------------------------------

def crossing(biases, betas, target=TARGET_BETA):
    """VGND (V) where beta falls through the target, by linear interpolation."""
    biases = np.asarray(biases, dtype=float)
    betas = np.asarray(betas, dtype=float)
    if len(biases) < 2 or len(biases) != len(betas) or np.any(np.diff(biases) <= 0):
        raise ProcedureError("the bias grid must rise and hold two points or more")
    for index in range(len(biases) - 1):
        upper, lower = betas[index], betas[index + 1]
        if upper >= target > lower:
            share = (upper - target) / (upper - lower)
            return float(biases[index] + share * (biases[index + 1] - biases[index]))
    raise ProcedureError(f"beta does not fall through {target} over "
                         f"{1000 * biases[0]:.0f} to {1000 * biases[-1]:.0f} mV "
                         f"(from {betas[0]:.2f} to {betas[-1]:.2f})")


def check_monotone(biases, betas, first, last):
    """Fail unless beta falls strictly over the biases between first and last (V)."""
    low, high = min(first, last), max(first, last)
    inside = [(bias, beta) for bias, beta in zip(biases, betas) if low <= bias <= high]
    inside.sort()
    for (bias_a, beta_a), (bias_b, beta_b) in zip(inside, inside[1:]):
        if not beta_b < beta_a:
            raise ProcedureError(f"beta rises from {beta_a:.3f} at {1000 * bias_a:.1f} mV "
                                 f"to {beta_b:.3f} at {1000 * bias_b:.1f} mV")
    return len(inside)


def pfail_text(beta):
    """Pfail of a beta as text, exact below the smallest double as well."""
    value = aging.pfail(beta)
    if value >= 1e-300:
        return f"{value:.4g}"
    exponent10 = float(stats.norm.logsf(beta)) / math.log(10)
    exponent = math.floor(exponent10)
    return f"{10 ** (exponent10 - exponent):.4g}e{exponent}"
