"""DNL from CDAC weights."""

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.dnl import differential_weights, dnl, transition_levels

IDEAL = [64, 32, 16, 8, 4, 2, 1]


def test_ideal_weights_give_zero_dnl():
    assert np.max(np.abs(dnl(IDEAL))) == pytest.approx(0, abs=1e-12)


def test_ideal_transitions_are_one_lsb_apart():
    levels = transition_levels(IDEAL)
    assert levels[127] == 0
    assert levels[0] == -127
    assert np.allclose(np.diff(levels), 1)


def test_heavy_msb_widens_mid_codes():
    weights = [64.5, 32, 16, 8, 4, 2, 1]
    error = dnl(weights)
    # codes 1..254, so code c sits at index c - 1
    assert error[126] == pytest.approx(0.5, abs=0.01)
    assert error[127] == pytest.approx(0.5, abs=0.01)
    assert np.argmax(np.abs(error)) + 1 in (127, 128)


def test_light_msb_gives_a_negative_dnl():
    error = dnl([63.4, 32, 16, 8, 4, 2, 1])
    assert error.min() == pytest.approx(-0.6, abs=0.01)
    assert np.argmin(error) + 1 in (127, 128)


# Check opposite errors in both orders
@pytest.mark.parametrize(
    "msb, second, at_63, at_127",
    [(0.4, -0.5, -0.5, 0.9), (-0.4, 0.5, 0.5, -0.9), (0.4, 0.5, 0.5, -0.1), (-0.4, -0.5, -0.5, 0.1)],
)
def test_opposite_errors_keep_sign_and_place(msb, second, at_63, at_127):
    error = dnl([64 + msb, 32 + second, 16, 8, 4, 2, 1])
    assert error[62] == pytest.approx(at_63, abs=0.02)
    assert error[126] == pytest.approx(at_127, abs=0.02)
    assert error[190] == pytest.approx(at_63, abs=0.02)
    assert np.max(np.abs(error)) == pytest.approx(max(abs(at_63), abs(at_127)), abs=0.02)


def test_reversed_weights_are_far_off():
    assert np.max(np.abs(dnl(IDEAL[::-1]))) > 10


def test_differential_weights_of_equal_sides():
    charges = np.array([64, 32, 16, 8, 4, 2, 1, 1], dtype=float) * 9.2e-15
    weights = differential_weights(charges, charges)
    assert np.allclose(weights / weights[-1], IDEAL)


def test_wrong_count_fails():
    with pytest.raises(MeasurementError):
        dnl(IDEAL[:-1])


def test_negative_charge_fails():
    charges = np.array([64, 32, 16, 8, 4, 2, 1, 1], dtype=float)
    bad = charges.copy()
    bad[3] = -bad[3]
    with pytest.raises(MeasurementError):
        differential_weights(charges, bad)
