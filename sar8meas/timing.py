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


def delay_after(time, start, signal, level, after):
    """Return the delay from the rise of start to the next rise of signal, both taken after a time."""
    starts = crossings(time, start, level, True)
    starts = starts[starts > after]
    if starts.size == 0:
        raise MeasurementError(f"no rising clock edge after {after:g} s")
    ends = crossings(time, signal, level, True)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise MeasurementError(f"no rising output edge after the clock edge at {starts[0]:g} s")
    return ends[0] - starts[0]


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


def margins(timer_shortest, timer_nominal, decision_large, decision_small, intercept, tau, spread=0.0):
    """Return the timer's margins and the metastability range.

    The shortest timer must fire after the decision of a large input and before that of a small
    one. spread is the mismatch allowance taken off both margins. The metastability range is the
    input whose decision comes as late as the nominal timer, in LSB.
    """
    low = timer_shortest - decision_large - spread
    high = decision_small - timer_shortest - spread
    range_volts = np.exp((intercept - timer_nominal) / tau)
    return {
        "margin_low_ps": low * 1e12,
        "margin_high_ps": high * 1e12,
        "margin_low_tau": low / tau,
        "margin_high_tau": high / tau,
        "margin_tau": min(low, high) / tau,
        "metastable_lsb": range_volts / LSB,
    }
