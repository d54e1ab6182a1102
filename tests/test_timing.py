"""Timer and comparator timing tests."""

import math

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.timing import FIT_MAGNITUDES, cycle_edges, fit_regeneration, flag_margins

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


def test_flag_margins_known_answer():
    print("timing: margins to the flag edge and metastable ranges of known times")
    tau = 25e-12
    flag_intercept = 1e-9 + tau * math.log(1e-6)
    figures = flag_margins(740e-12, 760e-12, 1.2e-9, 500e-12, flag_intercept, tau, spread=20e-12)
    assert figures["margin_low_ps"] == pytest.approx(220.0)
    assert figures["margin_high_ps"] == pytest.approx(220.0)
    assert figures["margin_tau"] == pytest.approx(220.0 / 25.0)
    # The nominal timer comes 200 ps (8 tau) after the flag edge of 1 uV.
    assert figures["metastable_lsb"] == pytest.approx(1e-6 * math.exp(-8.0) / LSB, rel=1e-9)
    # The shortest, 20 ps earlier for mismatch, comes 280 ps (11.2 tau) before it.
    assert figures["metastable_00_lsb"] == pytest.approx(1e-6 * math.exp(11.2) / LSB, rel=1e-9)


@pytest.mark.parametrize("early, late, smaller", [(640e-12, 660e-12, "margin_low_ps"),
                                                  (840e-12, 860e-12, "margin_high_ps")])
def test_flag_margins_pick_smaller_side(early, late, smaller):
    print(f"timing: a timer from {early * 1e12:.0f} to {late * 1e12:.0f} ps is limited by {smaller}")
    tau = 25e-12
    flag_intercept = 1e-9 + tau * math.log(1e-6)
    figures = flag_margins(early, late, 1.2e-9, 500e-12, flag_intercept, tau)
    assert figures["margin_tau"] * tau * 1e12 == pytest.approx(figures[smaller])
    assert figures["margin_low_ps"] != pytest.approx(figures["margin_high_ps"])


def test_flag_margins_take_early_and_late_sides():
    print("timing: the early timer sets the low margin and the late one the high margin")
    tau = 25e-12
    flag_intercept = 1e-9 + tau * math.log(1e-6)
    figures = flag_margins(700e-12, 780e-12, 1.2e-9, 500e-12, flag_intercept, tau)
    assert figures["margin_low_ps"] == pytest.approx(200.0)
    assert figures["margin_high_ps"] == pytest.approx(220.0)
    swapped = flag_margins(780e-12, 700e-12, 1.2e-9, 500e-12, flag_intercept, tau)
    assert swapped["margin_low_ps"] == pytest.approx(280.0)


def pulse_train(edges, rise=40e-12):
    """Return a time axis and a 0 to 1.8 V wave that crosses 0.9 V at each given edge, rising first."""
    time = np.linspace(0, 10e-9, 20001)
    wave = np.zeros_like(time)
    for index, edge in enumerate(edges):
        step = np.clip((time - edge) / rise + 0.5, 0, 1)
        wave = wave + step if index % 2 == 0 else wave - step
    return time, wave * 1.8


def test_cycle_edges_known_answer():
    print("timing: edges of the second CKC pulse of a loop")
    time, ckc = pulse_train([1e-9, 1.8e-9, 2.7e-9, 3.6e-9, 4.5e-9])
    _, valid = pulse_train([1.6e-9, 2.0e-9, 3.45e-9, 3.9e-9])
    _, tout = pulse_train([3.3e-9, 3.7e-9])
    edges = cycle_edges(time, ckc, valid, tout, 0.9, 1)
    assert edges["ckc_rise"] == pytest.approx(2.7e-9, abs=1e-13)
    assert edges["ckc_fall"] == pytest.approx(3.6e-9, abs=1e-13)
    assert edges["valid"] == pytest.approx(3.45e-9, abs=1e-13)
    assert edges["valid_fall"] == pytest.approx(3.9e-9, abs=1e-13)
    assert edges["tout"] == pytest.approx(3.3e-9, abs=1e-13)
    first = cycle_edges(time, ckc, valid, tout, 0.9, 0)
    assert first["valid"] == pytest.approx(1.6e-9, abs=1e-13)
    assert first["tout"] is None


def test_cycle_edges_tout_after_ckc_fall_is_none():
    print("timing: a TOUT that rises after CKC fell is not the cycle's")
    time, ckc = pulse_train([1e-9, 1.8e-9])
    _, valid = pulse_train([1.6e-9, 2.0e-9])
    _, tout = pulse_train([1.9e-9, 2.1e-9])
    edges = cycle_edges(time, ckc, valid, tout, 0.9, 0)
    assert edges["tout"] is None
    assert edges["ckc_fall"] == pytest.approx(1.8e-9, abs=1e-13)


def test_cycle_edges_held_pulse():
    print("timing: a CKC pulse that never ends has no fall and keeps its TOUT")
    time, ckc = pulse_train([1e-9, 1.8e-9, 2.7e-9])
    _, valid = pulse_train([1.6e-9, 2.0e-9])
    _, tout = pulse_train([3.5e-9])
    edges = cycle_edges(time, ckc, valid, tout, 0.9, 1)
    assert edges["ckc_fall"] is None and edges["valid"] is None
    assert edges["tout"] == pytest.approx(3.5e-9, abs=1e-13)


def test_cycle_edges_missing_pulse():
    print("timing: a loop with one CKC pulse has no second")
    time, ckc = pulse_train([1e-9, 1.8e-9])
    with pytest.raises(MeasurementError, match="no pulse 1"):
        cycle_edges(time, ckc, ckc, ckc, 0.9, 1)
