"""Decisions and time steps of a whole-converter run."""

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.steps import (FLAG_COLUMNS, LOOP_COLUMNS, RAW_COLUMNS, captured_words, compare_runs,
                            decision_inputs, decision_times, largest_decision_step)

VDD = 1.8
TAU = 40e-12


def loop_columns(decisions, bits=(), step=1e-12, coarse=None, top=1e-3):
    """Return columns of a loop with CKC rising at 1 ns spacing and VALID after each decision time.

    CLK rises at 0.5 ns, before the first decision, and again at 10 ns; bits holds the raw-bit
    columns set high. A coarse step, given as
    (start, length), replaces the fine points of that stretch by one step.
    """
    time = np.arange(0, 11e-9, step)
    if coarse:
        start, length = coarse
        time = time[(time <= start) | (time >= start + length)]
    ckc = np.zeros_like(time)
    valid = np.zeros_like(time)
    for index, delay in enumerate(decisions):
        rise = 1e-9 * (index + 1)
        ckc[(time >= rise) & (time < rise + 0.8e-9)] = VDD
        valid[(time >= rise + delay) & (time < rise + 0.9e-9)] = VDD
    clk = np.where(((time >= 0.5e-9) & (time < 0.7e-9)) | (time >= 10e-9), VDD, 0.0)
    columns = {"time": time, "v(clk)": clk,
               "v(xadc.xcore.ckc)": ckc, "v(xadc.xcore.valid)": valid}
    for name in RAW_COLUMNS + FLAG_COLUMNS:
        columns[name] = np.full_like(time, VDD if name in bits else 0.0)
    columns["v(xadc.xcore.topp)"] = np.full_like(time, 0.5 + top / 2)
    columns["v(xadc.xcore.topn)"] = np.full_like(time, 0.5 - top / 2)
    return columns


def test_decision_times_known():
    rows = decision_times(loop_columns([300e-12, 500e-12]), VDD)
    assert rows.shape == (2, 2)
    assert rows[0, 1] - rows[0, 0] == pytest.approx(300e-12, abs=2e-12)
    assert rows[1, 1] - rows[1, 0] == pytest.approx(500e-12, abs=2e-12)


def test_largest_step_inside_decision_only():
    columns = loop_columns([400e-12], coarse=(1.1e-9, 30e-12))
    step, where = largest_decision_step(columns, VDD)
    assert step == pytest.approx(31e-12, abs=1.5e-12)
    assert where == pytest.approx(1.1e-9, abs=2e-12)

    # A longer step while idle does not count
    columns = loop_columns([400e-12], coarse=(5e-9, 200e-12))
    step, _ = largest_decision_step(columns, VDD)
    assert step == pytest.approx(1e-12, abs=0.5e-12)


def test_compare_runs_shift_both_orders():
    reference = loop_columns([300e-12, 500e-12])
    for decisions in ([302e-12, 500e-12], [300e-12, 506e-12]):
        worst, failed, _ = compare_runs(reference, loop_columns(decisions), VDD, TAU)
        assert failed == (max(abs(decisions[0] - 300e-12), abs(decisions[1] - 500e-12)) > 0.1 * TAU)
    worst, failed, _ = compare_runs(reference, loop_columns([300e-12, 506e-12]), VDD, TAU)
    assert worst == pytest.approx(6e-12, abs=2e-12)
    assert failed
    worst, failed, _ = compare_runs(reference, loop_columns([306e-12, 500e-12]), VDD, TAU)
    assert worst == pytest.approx(6e-12, abs=2e-12)
    assert failed
    worst, failed, _ = compare_runs(reference, loop_columns([302e-12, 500e-12]), VDD, TAU)
    assert not failed


def test_compare_runs_raw_bit_differs():
    reference = loop_columns([300e-12], bits=[RAW_COLUMNS[0]])
    _, failed, lines = compare_runs(reference, loop_columns([300e-12], bits=[RAW_COLUMNS[0]]), VDD, TAU)
    assert not failed
    _, failed, lines = compare_runs(reference, loop_columns([300e-12], bits=[FLAG_COLUMNS[2]]), VDD, TAU)
    assert failed
    assert "1 differ" in lines[-1]
    assert captured_words(reference, VDD)[-1, 0] == 1


def test_window_before_first_clock_rise_left_out():
    reference = loop_columns([300e-12, 500e-12])
    other = loop_columns([300e-12, 500e-12])
    for columns in (reference, other):
        columns["v(clk)"][columns["time"] < 0.5e-9] = 0.0
    # A decision and a raw bit that differ before the first CLK rise do not count
    early = other["time"] < 0.4e-9
    other["v(xadc.xcore.ckc)"][(other["time"] > 0.1e-9) & early] = VDD
    other["v(xadc.xcore.valid)"][(other["time"] > 0.3e-9) & early] = VDD
    _, failed, lines = compare_runs(reference, other, VDD, TAU)
    assert not failed
    assert lines[0].startswith("2 decisions")
    assert len(decision_times(other, VDD)) == 3


def test_missing_decision_fails():
    reference = loop_columns([300e-12, 500e-12])
    with pytest.raises(MeasurementError):
        compare_runs(reference, loop_columns([300e-12]), VDD, TAU)
    with pytest.raises(MeasurementError):
        compare_runs(reference, loop_columns([300e-12, 500e-12]), VDD, 0.0)
    quiet = loop_columns([])
    with pytest.raises(MeasurementError):
        decision_times(quiet, VDD)


def test_undefined_level_fails():
    columns = loop_columns([300e-12])
    columns[RAW_COLUMNS[3]][:] = 0.5 * VDD
    with pytest.raises(MeasurementError):
        captured_words(columns, VDD)
    assert len(LOOP_COLUMNS) == 3 + 8 + 7


def test_shift_left_by_the_top_plates_printed():
    reference = loop_columns([300e-12])
    # half the input decides tau ln 2 later: judged as run, and printed with the input taken out
    later = 300e-12 + TAU * np.log(2)
    worst, failed, lines = compare_runs(reference, loop_columns([later], top=0.5e-3), VDD, TAU)
    assert failed
    assert worst == pytest.approx(TAU * np.log(2), abs=2e-12)
    left = float(lines[-2].split("taken out ")[1].split(" ps")[0])
    assert abs(left) < 2
    # with the input moved the other way, twice the shift is left
    _, _, lines = compare_runs(reference, loop_columns([later], top=2e-3), VDD, TAU)
    left = float(lines[-2].split("taken out ")[1].split(" ps")[0])
    assert left == pytest.approx(2 * TAU * np.log(2) * 1e12, abs=2)
    assert decision_inputs(reference, VDD)[0] == pytest.approx(1e-3)


def test_no_input_fails():
    reference = loop_columns([300e-12], top=0.0)
    with pytest.raises(MeasurementError):
        compare_runs(reference, loop_columns([300e-12]), VDD, TAU)
