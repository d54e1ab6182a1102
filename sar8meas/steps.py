"""Decisions and time steps of a whole-converter run."""

import numpy as np

from . import MeasurementError
from .conversions import logic_level
from .waves import crossings, sample_at

RAW_COLUMNS = [f"v(xadc.d{bit})" for bit in range(7, -1, -1)]
FLAG_COLUMNS = [f"v(xadc.f{bit})" for bit in range(7, 0, -1)]
LOOP_COLUMNS = ["v(clk)", "v(xadc.xcore.ckc)", "v(xadc.xcore.valid)", *RAW_COLUMNS, *FLAG_COLUMNS]
TOP_COLUMNS = ["v(xadc.xcore.topp)", "v(xadc.xcore.topn)"]

# Raw bits and flags are read this long before each CLK rise, where the back end captures them.
CAPTURE_LEAD = 50e-12


def first_clock_rise(columns, vdd):
    """Return the first CLK rise, which closes the window that the operating point opened."""
    rises = crossings(columns["time"], columns["v(clk)"], 0.5 * vdd, rising=True)
    if not len(rises):
        raise MeasurementError("no CLK rise")
    return rises[0]


def decision_times(columns, vdd, after=0.0):
    """Return the CKC rise and the VALID rise of every decision that starts after a time, one row each."""
    time = columns["time"]
    ckc = crossings(time, columns["v(xadc.xcore.ckc)"], 0.5 * vdd, rising=True)
    ckc = ckc[ckc > after]
    valid = crossings(time, columns["v(xadc.xcore.valid)"], 0.5 * vdd, rising=True)
    rows = []
    for start in ckc:
        later = valid[valid > start]
        if len(later):
            rows.append((start, later[0]))
    if not rows:
        raise MeasurementError("no decision: CKC never rose before VALID")
    return np.array(rows)


def captured_words(columns, vdd, after=0.0):
    """Return the raw bits and flags before each CLK rise after a time, one row of 15 levels each."""
    time = columns["time"]
    rises = crossings(time, columns["v(clk)"], 0.5 * vdd, rising=True)
    rises = rises[rises > after] - CAPTURE_LEAD
    rises = rises[rises > time[0]]
    if not len(rises):
        raise MeasurementError("no CLK rise")
    return np.column_stack([logic_level(sample_at(time, columns[name], rises), vdd, name)
                            for name in RAW_COLUMNS + FLAG_COLUMNS])


def largest_decision_step(columns, vdd, after=0.0):
    """Return the largest time step inside a decision that starts after a time, and where it starts.

    A decision runs from the CKC rise to the VALID rise, and a step counts when it starts
    inside one, so the step that VALID rises in counts and the one that CKC rises in does not.
    """
    time = columns["time"]
    steps = np.diff(time)
    largest, where = 0.0, None
    for start, end in decision_times(columns, vdd, after):
        inside = np.nonzero((time[:-1] >= start) & (time[:-1] < end))[0]
        if len(inside) and steps[inside].max() > largest:
            index = inside[np.argmax(steps[inside])]
            largest, where = steps[index], time[index]
    if where is None:
        raise MeasurementError("no time step starts inside a decision")
    return largest, where


def decision_inputs(columns, vdd, after=0.0):
    """Return the comparator's input, the top plates' difference, at the CKC rise of every decision."""
    rows = decision_times(columns, vdd, after)
    difference = columns["v(xadc.xcore.topp)"] - columns["v(xadc.xcore.topn)"]
    return sample_at(columns["time"], difference, rows[:, 0])


def compare_runs(reference, other, vdd, tau, share=0.1):
    """Compare a run with its reference and return the worst VALID shift and lines that report.

    Every decision must take place in both, with VALID within share times tau of the
    reference, and every raw bit and flag captured at a CLK rise must be equal. The shift left
    when the one that the top plates' own difference at the CKC rise would explain,
    tau ln(|v_ref|/|v|), is taken out is printed beside it, not judged. The window
    that the operating point opens, up to the first CLK rise, is left out: no bench reads its
    conversion, and the step guard is not armed in it.
    """
    if not tau > 0:
        raise MeasurementError(f"tau of {tau} is not positive")
    # CKC can't rise while CLK is high, so 0.1 ns after the first rise is safely past it in both runs
    after = first_clock_rise(reference, vdd) + 0.1e-9
    ours, theirs = decision_times(other, vdd, after), decision_times(reference, vdd, after)
    lines, failed = [], False
    if len(ours) != len(theirs):
        raise MeasurementError(f"{len(ours)} decisions against {len(theirs)} in the reference")
    shift = (ours[:, 1] - ours[:, 0]) - (theirs[:, 1] - theirs[:, 0])
    raw = int(np.argmax(np.abs(shift)))
    lines.append(f"{len(ours)} decisions, worst VALID shift as run {shift[raw] * 1e12:+.2f} ps "
                 f"({shift[raw] / tau:+.3f} tau) at the CKC rise of {ours[raw, 0] * 1e9:.3f} ns")
    if np.abs(shift[raw]) > share * tau:
        failed = True
        lines.append(f"a VALID time moved by more than {share:g} tau")
    inputs, reference_inputs = decision_inputs(other, vdd, after), decision_inputs(reference, vdd, after)
    if np.any(inputs == 0) or np.any(reference_inputs == 0):
        raise MeasurementError("a decision starts with no input at all")
    left = shift - tau * np.log(np.abs(reference_inputs) / np.abs(inputs))
    worst = int(np.argmax(np.abs(left)))
    lines.append(f"worst VALID shift with the top plates' own difference taken out {left[worst] * 1e12:+.2f} ps "
                 f"({left[worst] / tau:+.3f} tau) at the CKC rise of {ours[worst, 0] * 1e9:.3f} ns, top plates "
                 f"{inputs[worst] * 1e3:+.4f} mV against {reference_inputs[worst] * 1e3:+.4f} mV")
    words, reference_words = captured_words(other, vdd, after), captured_words(reference, vdd, after)
    if words.shape != reference_words.shape:
        raise MeasurementError(f"{len(words)} captures against {len(reference_words)} in the reference")
    differ = np.nonzero(np.any(words != reference_words, axis=1))[0]
    lines.append(f"{len(words)} captures of raw bits and flags, {len(differ)} differ")
    if len(differ):
        failed = True
    return abs(shift[raw]), failed, lines
