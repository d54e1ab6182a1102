"""Timer and comparator timing."""

import numpy as np
from scipy.optimize import least_squares

from . import LSB, MeasurementError
from .waves import crossings

# Input magnitudes of the regeneration fit, each decided both ways, in volts
FIT_MAGNITUDES = (2e-4, 5e-4, 1.25e-3, 3.16e-3)
SMALL_INPUT = 1e-6
LARGE_INPUT = 64 * LSB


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


def fit_regeneration(inputs, times):
    """Fit t = a - tau ln|v - offset| to decisions of both signs, and return (a, tau, offset).

    The offset is the threshold that the comparator shows after its last decision, so the fit
    needs inputs of both signs, each larger than the offset.
    """
    inputs = np.asarray(inputs, dtype=float)
    times = np.asarray(times, dtype=float)
    if inputs.size < 4 or inputs.size != times.size:
        raise MeasurementError("the regeneration fit needs four or more decisions, one for each input")
    if not (np.any(inputs > 0) and np.any(inputs < 0)):
        raise MeasurementError("the regeneration fit needs inputs of both signs")
    # Fit in picoseconds and microvolts, where every parameter is of order one to a thousand
    picoseconds = times * 1e12
    microvolts = inputs * 1e6
    smallest = np.min(np.abs(microvolts))

    def residuals(params):
        intercept, tau, offset = params
        return intercept - tau * np.log(np.abs(microvolts - offset)) - picoseconds

    slope, intercept = np.polyfit(np.log(np.abs(microvolts)), picoseconds, 1)
    fit = least_squares(residuals, [intercept, max(-slope, 1.0), 0.0],
                        bounds=([-np.inf, 0.0, -0.9 * smallest], [np.inf, np.inf, 0.9 * smallest]))
    intercept, tau, offset = fit.x
    if not fit.success or tau <= 0:
        raise MeasurementError("decisions do not slow down as the input falls")
    if abs(offset) >= 0.85 * smallest:
        raise MeasurementError(f"the threshold moved by {offset:g} uV, near the smallest input")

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
