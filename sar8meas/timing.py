"""Timer and comparator timing."""

import numpy as np
from scipy.optimize import least_squares

from . import LSB, MeasurementError
from .waves import crossings

# Input magnitudes of the regeneration fit, each decided both ways, in volts
FIT_MAGNITUDES = (2e-4, 5e-4, 1.25e-3, 3.16e-3)
SMALL_INPUT = 1e-6
LARGE_INPUT = 64 * LSB

# Nearest that the fitted threshold may come to a decided input, as a share of their gap
# An input a few microvolts from the threshold is decided late but still by the law, so only
# the log's pole is kept out. At ss, 1.62 V and 125 C the threshold lies 2 uV from -200 uV.
THRESHOLD_CLEARANCE = 1e-3


def cycle_edges(time, ckc, valid, tout, level, cycle):
    """Return the edges of one CKC pulse of a loop, counted from 0, in seconds.

    ckc_rise starts the pulse, and every other edge is the first after it and before the next
    CKC rise: ckc_fall, valid (VALID rising), valid_fall after that, and tout (TOUT rising while
    CKC is high). An edge that is not there is None, except ckc_rise, whose absence fails.
    """
    rises = crossings(time, ckc, level, True)
    if rises.size <= cycle:
        raise MeasurementError(f"CKC rose {rises.size} times, so it has no pulse {cycle}")
    start = rises[cycle]
    end = rises[cycle + 1] if rises.size > cycle + 1 else time[-1]

    def first(edges, after, before):
        inside = edges[(edges > after) & (edges < before)]
        return float(inside[0]) if inside.size else None

    fall = first(crossings(time, ckc, level, False), start, end)
    valid_rise = first(crossings(time, valid, level, True), start, end)
    valid_fall = None if valid_rise is None else first(crossings(time, valid, level, False), valid_rise, end)
    tout_rise = first(crossings(time, tout, level, True), start, end if fall is None else fall)
    return {"ckc_rise": float(start), "ckc_fall": fall, "valid": valid_rise, "valid_fall": valid_fall,
            "tout": tout_rise}


def fit_regeneration(inputs, times, positive=None):
    """Fit t = a - tau ln|v - offset| to decisions of both signs, and return (a, tau, offset).

    The offset is the threshold that the comparator shows after its last decision. positive holds
    the sign that each input was decided (by default the sign of the input), and the threshold
    lies between the largest input decided negative and the smallest decided positive, so a
    comparator with an offset of its own needs inputs on both sides of it.
    """
    inputs = np.asarray(inputs, dtype=float)
    times = np.asarray(times, dtype=float)
    if inputs.size < 4 or inputs.size != times.size:
        raise MeasurementError("the regeneration fit needs four or more decisions, one for each input")
    positive = inputs > 0 if positive is None else np.asarray(positive, dtype=bool)
    if positive.size != inputs.size:
        raise MeasurementError("the regeneration fit needs one decided sign for each input")
    if not (np.any(positive) and np.any(~positive)):
        raise MeasurementError("the regeneration fit needs decisions of both signs")
    below, above = np.max(inputs[~positive]), np.min(inputs[positive])
    if not below < above:
        raise MeasurementError(f"an input of {above:g} V decided positive below one of {below:g} V decided negative")

    # Fit in picoseconds and microvolts, where every parameter is of order one to a thousand
    picoseconds = times * 1e12
    microvolts = inputs * 1e6
    gap = (above - below) * 1e6
    low, high = below * 1e6 + THRESHOLD_CLEARANCE * gap, above * 1e6 - THRESHOLD_CLEARANCE * gap
    centre = 0.5 * (low + high)

    def residuals(params):
        intercept, tau, offset = params
        return intercept - tau * np.log(np.abs(microvolts - offset)) - picoseconds

    slope, intercept = np.polyfit(np.log(np.abs(microvolts - centre)), picoseconds, 1)
    fit = least_squares(residuals, [intercept, max(-slope, 1.0), centre],
                        bounds=([-np.inf, 0.0, low], [np.inf, np.inf, high]))
    intercept, tau, offset = fit.x
    # A latch regenerates with a tau of picoseconds; a fit at under 1 ps found no slowing down
    if not fit.success or tau < 1.0:
        raise MeasurementError("decisions do not slow down as the input falls")
    if min(offset - low, high - offset) < 1e-2 * THRESHOLD_CLEARANCE * gap:
        raise MeasurementError(f"the threshold fit ran onto a decided input, at {offset:g} uV")

    # Back to seconds and volts
    intercept = (intercept - tau * np.log(1e6)) * 1e-12
    tau *= 1e-12
    offset *= 1e-6
    return intercept, tau, offset


def flag_margins(timer_early, timer_late, timer_nominal, flag_large, flag_intercept, tau, spread=0.0):
    """Return the shortest timer's margins to a flag and the metastable ranges.

    A flag sets when TOUT rises before the flag edge, CKC fall less the flag latch's shortest
    setting overlap. The flag edge of an input v lies at flag_intercept - tau ln v, all times from
    CKC rise. The shortest timer, which fires between timer_early and timer_late, must stay after
    the flag edge of a 64 LSB decision (flag_large) and before that of a 1 uV one. spread is the
    mismatch allowance, taken off both margins and off the early side of the metastable range at
    the shortest setting. A metastable range is the input whose flag edge comes with its timer.
    """
    flag_small = flag_intercept - tau * np.log(SMALL_INPUT)
    low = timer_early - flag_large - spread
    high = flag_small - timer_late - spread
    return {
        "margin_low_ps": low * 1e12,
        "margin_high_ps": high * 1e12,
        "margin_low_tau": low / tau,
        "margin_high_tau": high / tau,
        "margin_tau": min(low, high) / tau,
        "metastable_00_lsb": float(np.exp((flag_intercept - timer_early + spread) / tau) / LSB),
        "metastable_lsb": float(np.exp((flag_intercept - timer_nominal) / tau) / LSB),
    }
