"""Seeded top-plate noise sources."""

import re

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.injection import (
    EDGE, FIRST_RISE, GUARD, HIGH_SHARE, INTERVAL, OFFSET, RAMP, conversion_windows, decision_noise, noise_points,
    pwl_lines, source_rms, step_times, value_at)

RATE = 16e6
PERIOD = 1 / RATE


def test_windows_known_answer():
    windows = conversion_windows(RATE, 2)
    assert windows[0] == pytest.approx([20e-9 + 15.625e-9 + 0.1e-9, 82.5e-9], abs=1e-15)
    assert windows[1] == pytest.approx([82.5e-9 + 15.625e-9 + 0.1e-9, 145e-9], abs=1e-15)


def test_steps_inside_a_window():
    start, end = conversion_windows(RATE, 1)[0]
    draws, back = step_times((start, end), 1.0)
    assert draws[0] == pytest.approx(start + OFFSET)
    assert np.diff(draws) == pytest.approx(np.full(len(draws) - 1, INTERVAL))
    assert back == pytest.approx(end - GUARD - RAMP)
    assert draws[-1] + INTERVAL <= back
    assert len(draws) == 46


def test_steps_end_with_the_span():
    start, end = conversion_windows(RATE, 1)[0]
    draws, back = step_times((start, end), 20e-9)
    assert len(draws) == 20
    assert draws[-1] == pytest.approx(start + OFFSET + 19 * INTERVAL)
    assert back == pytest.approx(end - GUARD - RAMP)


def test_window_too_short_fails():
    with pytest.raises(MeasurementError):
        step_times((1e-9, 2.5e-9), 1.0)
    with pytest.raises(MeasurementError):
        step_times((1e-9, 40e-9), 0.2e-9)


def test_no_windows_fail():
    with pytest.raises(MeasurementError):
        conversion_windows(0, 4)
    with pytest.raises(MeasurementError):
        conversion_windows(RATE, 0)


def test_source_rms_known_answer():
    # Two independent sides, each coupled with 8e-4: 0.4 mV differential needs 0.354 V a side
    assert source_rms(0.4e-3, 8e-4) == pytest.approx(0.35355, rel=1e-4)
    assert source_rms(0.8e-3, 8e-4) == pytest.approx(2 * source_rms(0.4e-3, 8e-4))
    assert source_rms(0.4e-3, 4e-4) == pytest.approx(2 * source_rms(0.4e-3, 8e-4))


@pytest.mark.parametrize("noise, gain", [(0.4e-3, 0.0), (0.4e-3, -8e-4), (0.4e-3, 1.5), (0.0, 8e-4),
                                         (-0.4e-3, 8e-4), (float("nan"), 8e-4)])
def test_bad_source_inputs_fail(noise, gain):
    with pytest.raises(MeasurementError):
        source_rms(noise, gain)


def test_sources_are_quiet_outside_the_windows():
    print("drawing the sources of 66 windows")
    windows = conversion_windows(RATE, 66)
    points = noise_points(windows, 0.3, 8, 1.0)
    tracking = np.concatenate([np.linspace(end + 0.01e-9, end + HIGH_SHARE * PERIOD + EDGE - 0.01e-9, 50)
                               for _, end in windows])
    before = np.linspace(0, windows[0][0] + OFFSET, 50)
    for side in points:
        assert np.all(value_at(side, tracking) == 0)
        assert np.all(value_at(side, before) == 0)
        assert side[-1, 1] == 0


def test_last_draw_is_held_after_the_span():
    windows = conversion_windows(RATE, 3)
    points = noise_points(windows, 0.3, 8, 10e-9)
    for start, end in windows:
        held = np.linspace(start + OFFSET + 9 * INTERVAL + RAMP + 1e-12, end - GUARD - RAMP, 40)
        for side in points:
            values = value_at(side, held)
            assert np.all(values == values[0]) and values[0] != 0
            assert value_at(side, [end - GUARD + 1e-12])[0] == 0


def test_breakpoints_stay_off_the_clock_edges():
    windows = conversion_windows(RATE, 66)
    points = noise_points(windows, 0.3, 8, 1.0)
    edges = np.concatenate([[FIRST_RISE + k * PERIOD + shift for shift in (0, EDGE, HIGH_SHARE * PERIOD,
                                                                            HIGH_SHARE * PERIOD + EDGE)]
                            for k in range(67)])
    for side in points:
        times = side[1:, 0]
        distance = np.min(np.abs(times[:, None] - edges[None, :]))
        assert distance >= min(OFFSET, GUARD) - 1e-15


def test_draws_have_the_asked_rms_and_are_independent():
    print("drawing the sources of 400 windows")
    windows = conversion_windows(RATE, 400)
    points = noise_points(windows, 0.3, 8, 1.0)
    middles = np.concatenate([step_times(window, 1.0)[0] + INTERVAL / 2 for window in windows])
    values = [value_at(side, middles) for side in points]
    assert len(middles) > 18000
    for side in values:
        assert np.std(side) == pytest.approx(0.3, rel=0.03)
        assert abs(np.mean(side)) < 0.01
    assert abs(np.corrcoef(values[0], values[1])[0, 1]) < 0.03
    # Neighbouring steps are independent too
    assert abs(np.corrcoef(values[0][:-1], values[0][1:])[0, 1]) < 0.03


def test_seed_repeats_and_differs():
    windows = conversion_windows(RATE, 3)
    first, again, other = (noise_points(windows, 0.3, seed, 1.0) for seed in (8, 8, 9))
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


def test_pwl_text_reads_back():
    windows = conversion_windows(RATE, 2)
    points = noise_points(windows, 0.3, 8, 1.0)[0]
    text = pwl_lines("vnoisep", "noise_p", points)
    assert text.startswith("vnoisep noise_p 0 pwl(")
    numbers = [float(word) for word in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)]
    assert np.allclose(np.array(numbers).reshape(-1, 2), points, rtol=1e-6, atol=1e-18)


def test_pwl_with_times_out_of_order_fails():
    with pytest.raises(MeasurementError):
        pwl_lines("vnoisep", "noise_p", np.array([[0, 0], [2e-9, 1], [1e-9, 0]]))


def decision_tables(noise):
    """Return a noisy and a quiet table: CKC rises at 1, 3, 5 ns; the quiet top plates step with each
    decision, and the noisy ones add noise[k] after rise k - 0.5 ns."""
    time = np.arange(0, 7e-9, 5e-12)
    ckc = np.where(((time > 1e-9) & (time < 2e-9)) | ((time > 3e-9) & (time < 4e-9)) | ((time > 5e-9) & (time < 6e-9)),
                   1.8, 0.0)
    topp = 0.9 + 0.05 * np.floor(time / 2e-9)
    topn = 0.9 - 0.05 * np.floor(time / 2e-9)
    quiet = {"time": time, "v(xadc.xcore.ckc)": ckc, "v(xadc.xcore.topp)": topp, "v(xadc.xcore.topn)": topn}
    added = np.zeros_like(time)
    for index, value in enumerate(noise):
        added[time > 0.5e-9 + 2e-9 * index] = value
    noisy = dict(quiet, **{"v(xadc.xcore.topp)": topp + added / 2, "v(xadc.xcore.topn)": topn - added / 2})
    return noisy, quiet


def test_decision_noise_known_answer():
    noise = [3e-4, -5e-4, 1e-4]
    noisy, quiet = decision_tables(noise)
    times, measured = decision_noise(noisy, quiet, 1.8, 0.0)
    assert times == pytest.approx([1e-9, 3e-9, 5e-9], abs=6e-12)
    assert measured == pytest.approx(noise, abs=1e-9)
    times, measured = decision_noise(noisy, quiet, 1.8, 2e-9)
    assert measured == pytest.approx(noise[1:], abs=1e-9)


def test_no_decision_fails():
    noisy, quiet = decision_tables([1e-4, 1e-4, 1e-4])
    with pytest.raises(MeasurementError):
        decision_noise(noisy, quiet, 1.8, 6.5e-9)
