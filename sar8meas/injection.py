"""Seeded top-plate noise sources."""

import numpy as np

from . import MeasurementError
from .waves import crossings, sample_at

# Clock of the sine benches: first rise, edge time and high share of the period
FIRST_RISE = 20e-9
EDGE = 100e-12
HIGH_SHARE = 0.25

# Steps: the first one after the falling edge has ended, their spacing and ramp, and the margin
# between the return to 0 and the next rising edge. None of them lands on a clock edge.
OFFSET = 0.337e-9
INTERVAL = 1e-9
RAMP = 50e-12
GUARD = 0.3e-9


def conversion_windows(rate, count):
    """Return the start and end of each of count windows in which CLK is fully low."""
    if rate <= 0 or count < 1:
        raise MeasurementError(f"no windows for rate {rate} and count {count}")
    period = 1 / rate
    index = np.arange(count)
    starts = FIRST_RISE + index * period + HIGH_SHARE * period + EDGE
    ends = FIRST_RISE + (index + 1) * period
    return np.column_stack([starts, ends])


def step_times(window, span):
    """Return the times of fresh draws in one window, up to span after its start, and of the return to 0.

    The last draw is held until the return, just before the window ends.
    """
    start, end = window
    back = end - GUARD - RAMP
    last = min(start + span, back - INTERVAL)
    if start + OFFSET > last:
        raise MeasurementError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns with span {span * 1e9:.3f} ns "
                               "has no room for a step")
    draws = start + OFFSET + INTERVAL * np.arange(int(np.floor((last - start - OFFSET) / INTERVAL)) + 1)
    return draws, back


def source_rms(noise_rms, gain):
    """Return the rms of each side's source that gives noise_rms differentially at the top plates.

    Each side couples with gain onto its top plate, and the two sides draw independently,
    so the differential top-plate noise is gain sqrt(2) times a source's rms.
    """
    if not noise_rms > 0 or not np.isfinite(noise_rms):
        raise MeasurementError(f"noise of {noise_rms} V rms is not positive")
    if not 0 < gain < 1:
        raise MeasurementError(f"coupling gain {gain} is not between 0 and 1")
    return noise_rms / (gain * np.sqrt(2))


def noise_points(windows, rms, seed, span):
    """Return the PWL points of both sources: 0 outside the windows, a fresh draw at each step.

    Each point list starts at time 0 and holds pairs (time, volts).
    """
    generator = np.random.default_rng(seed)
    sides = ([(0.0, 0.0)], [(0.0, 0.0)])
    for window in windows:
        draws, back = step_times(window, span)
        values = generator.normal(0.0, rms, size=(2, len(draws)))
        for side, points in enumerate(sides):
            previous = 0.0
            for time, value in zip([*draws, back], [*values[side], 0.0]):
                points.append((time, previous))
                points.append((time + RAMP, value))
                previous = value
    return [np.array(points) for points in sides]


def pwl_lines(name, node, points, per_line=6):
    """Return a SPICE voltage source with a PWL of the given points."""
    if len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise MeasurementError(f"{name}: PWL times do not increase")
    pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[index:index + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def value_at(points, times):
    """Return a PWL's value at the given times."""
    return np.interp(times, points[:, 0], points[:, 1])


def decision_noise(noisy, quiet, vdd, after):
    """Return the decision times after a time and the top plates' difference between two runs there.

    Both tables hold time, v(xadc.xcore.ckc), v(xadc.xcore.topp) and v(xadc.xcore.topn); each
    rise of CKC in the noisy run starts a decision.
    """
    rises = crossings(noisy["time"], noisy["v(xadc.xcore.ckc)"], 0.5 * vdd, rising=True)
    rises = rises[rises > after]
    if not len(rises):
        raise MeasurementError(f"no decision after {after * 1e9:.2f} ns")
    tops = []
    for table in (noisy, quiet):
        difference = table["v(xadc.xcore.topp)"] - table["v(xadc.xcore.topn)"]
        tops.append(sample_at(table["time"], difference, rises))
    return rises, tops[0] - tops[1]
