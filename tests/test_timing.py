"""Timer and comparator timing tests."""

import math

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.timing import FIT_MAGNITUDES, delay_after, fit_regeneration, margins

INPUTS = np.array([sign * magnitude for magnitude in FIT_MAGNITUDES for sign in (1, -1)])


def decisions(intercept, tau, offset):
    """Return decision times of the fit inputs for a known regeneration law."""
    return intercept - tau * np.log(np.abs(INPUTS - offset))


def test_fit_recovers_law():
    print("timing: fit of a known law with a threshold moved by 60 uV")
    intercept, tau, offset = fit_regeneration(INPUTS, decisions(5e-10, 27e-12, 60e-6))
    assert intercept == pytest.approx(5e-10, rel=1e-6)
    assert tau == pytest.approx(27e-12, rel=1e-4)
    assert offset == pytest.approx(60e-6, rel=1e-3)


def test_fit_offset_sign():
    print("timing: a negative threshold shift comes back negative")
    _, _, offset = fit_regeneration(INPUTS, decisions(5e-10, 30e-12, -45e-6))
    assert offset == pytest.approx(-45e-6, rel=1e-3)


@pytest.mark.parametrize("offset", [300e-6, -700e-6])
def test_fit_places_an_offset_beyond_the_smallest_input(offset):
    print(f"timing: a comparator offset of {offset * 1e6:+.0f} uV, decided signs given")
    intercept, tau, found = fit_regeneration(INPUTS, decisions(5e-10, 27e-12, offset), INPUTS > offset)
    assert found == pytest.approx(offset, rel=1e-3)
    assert tau == pytest.approx(27e-12, rel=1e-4)
    assert intercept == pytest.approx(5e-10, rel=1e-6)


def test_fit_finds_a_threshold_next_to_an_input():
    print("timing: a threshold 2 uV above the -200 uV input, decided late")
    law = decisions(5e-10, 43e-12, -198e-6)
    intercept, tau, found = fit_regeneration(INPUTS, law, INPUTS > -198e-6)
    assert found == pytest.approx(-198e-6, abs=0.05e-6)
    assert tau == pytest.approx(43e-12, rel=1e-4)


def test_fit_refuses_a_threshold_on_an_input():
    print("timing: a threshold 0.1 uV from a decided input fails")
    with pytest.raises(MeasurementError, match="ran onto a decided input"):
        fit_regeneration(INPUTS, decisions(5e-10, 43e-12, -199.9e-6), INPUTS > -199.9e-6)


def test_fit_refuses_signs_out_of_order():
    print("timing: an input decided positive below one decided negative fails")
    positive = INPUTS > 0
    positive[0], positive[1] = False, True
    with pytest.raises(MeasurementError, match="decided positive below"):
        fit_regeneration(INPUTS, decisions(5e-10, 27e-12, 0.0), positive)


def test_fit_needs_one_sign_per_input():
    print("timing: a short list of decided signs fails")
    with pytest.raises(MeasurementError, match="one decided sign"):
        fit_regeneration(INPUTS, decisions(5e-10, 27e-12, 0.0), (INPUTS > 0)[:-1])


def test_fit_needs_both_signs():
    print("timing: inputs of one sign fail")
    with pytest.raises(MeasurementError):
        fit_regeneration(np.abs(INPUTS), decisions(5e-10, 27e-12, 0.0))


def test_fit_needs_four_decisions():
    print("timing: three decisions fail")
    with pytest.raises(MeasurementError):
        fit_regeneration(INPUTS[:3], decisions(5e-10, 27e-12, 0.0)[:3])


def test_fit_refuses_speed_up():
    print("timing: decisions that speed up as the input falls fail")
    with pytest.raises(MeasurementError):
        fit_regeneration(INPUTS, 2 * 5e-10 - decisions(5e-10, 27e-12, 0.0))


def test_margins_known_answer():
    print("timing: margins and metastability range of known delays")
    tau = 25e-12
    intercept = 1e-9 + tau * math.log(1e-6)
    figures = margins(750e-12, 1.2e-9, 500e-12, 1e-9, intercept, tau, spread=20e-12)
    assert figures["margin_low_ps"] == pytest.approx(230.0)
    assert figures["margin_high_ps"] == pytest.approx(230.0)
    assert figures["margin_tau"] == pytest.approx(230.0 / 25.0)
    # The nominal timer comes 200 ps (8 tau) after the 1 uV decision.
    assert figures["metastable_lsb"] == pytest.approx(1e-6 * math.exp(-8.0) / LSB, rel=1e-9)


@pytest.mark.parametrize("timer, smaller", [(650e-12, "margin_low_ps"), (850e-12, "margin_high_ps")])
def test_margins_pick_smaller_side(timer, smaller):
    print(f"timing: a timer at {timer * 1e12:.0f} ps is limited by {smaller}")
    tau = 25e-12
    figures = margins(timer, 1.2e-9, 500e-12, 1e-9, 0.0, tau)
    assert figures["margin_tau"] * tau * 1e12 == pytest.approx(figures[smaller])
    assert figures["margin_low_ps"] != pytest.approx(figures["margin_high_ps"])


def ramp(start, rise):
    """Return a time axis and a 0 to 1.8 V step that crosses 0.9 V at the given time."""
    time = np.linspace(0, 10e-9, 10001)
    return time, np.clip((time - start) / rise + 0.5, 0, 1) * 1.8


def test_delay_after_known_answer():
    print("timing: a 700 ps delay between two edges after 3.5 ns")
    time, clock = ramp(4e-9, 50e-12)
    _, output = ramp(4.7e-9, 80e-12)
    assert delay_after(time, clock, output, 0.9, 3.5e-9) == pytest.approx(700e-12, abs=1e-13)


def test_delay_after_missing_edge():
    print("timing: an output that never rises fails")
    time, clock = ramp(4e-9, 50e-12)
    with pytest.raises(MeasurementError):
        delay_after(time, clock, np.zeros_like(time), 0.9, 3.5e-9)
    with pytest.raises(MeasurementError):
        delay_after(time, np.zeros_like(time), clock, 0.9, 3.5e-9)
