"""DNL of the CDAC from measured group weights."""

import numpy as np

from . import BITS, MeasurementError

CYCLES = list(range(BITS - 1, 0, -1))


def transition_levels(weights):
    """Return the 255 transition levels of the converter for cap weights of cycles 7..1.

    The comparator in cycle m sees the input less the sum of (2 D_j - 1) w_j over the
    cycles j above m, so the transition from code c to c + 1 lies at that sum, with m
    the lowest zero bit of c.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS - 1,):
        raise MeasurementError(f"{weights.shape} weights, {BITS - 1} expected")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise MeasurementError("a weight is not a positive number")
    by_cycle = dict(zip(CYCLES, weights))
    levels = []
    for code in range(2**BITS - 1):
        deciding = 0
        while code >> deciding & 1:
            deciding += 1
        level = 0.0
        for cycle in range(BITS - 1, deciding, -1):
            bit = code >> cycle & 1
            level += (2 * bit - 1) * by_cycle[cycle]
        levels.append(level)
    return np.array(levels)


def dnl(weights):
    """Return the DNL in LSB of codes 1..254, end points fitted."""
    levels = transition_levels(weights)
    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return widths / step - 1


def differential_weights(charge_p, charge_n):
    """Combine the group charges of both sides (cycles 7..1 then the dummy) into weights."""
    charge_p = np.asarray(charge_p, dtype=float)
    charge_n = np.asarray(charge_n, dtype=float)
    for side, charge in (("P", charge_p), ("N", charge_n)):
        if charge.shape != (BITS,):
            raise MeasurementError(f"side {side}: {charge.shape} charges, {BITS} expected")
        if not np.all(np.isfinite(charge)) or np.any(charge <= 0):
            raise MeasurementError(f"side {side}: a charge is not a positive number")
    return charge_p[:-1] / charge_p.sum() + charge_n[:-1] / charge_n.sum()
