"""SNDR of coherent records."""

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.spectrum import sndr_db


def sine(count, cycles, amplitude):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + 0.3)


def test_noise_of_known_power():
    rng = np.random.default_rng(7)
    amplitude, sigma = 100.0, 1.0
    record = sine(4096, 1021, amplitude) + rng.normal(0, sigma, 4096)
    expected = 10 * np.log10(amplitude**2 / 2 / sigma**2)
    assert sndr_db(record) == pytest.approx(expected, abs=0.3)


def test_doubled_noise_power_costs_three_db():
    rng = np.random.default_rng(8)
    quiet = sine(4096, 1021, 100.0) + rng.normal(0, 1.0, 4096)
    loud = sine(4096, 1021, 100.0) + rng.normal(0, np.sqrt(2.0), 4096)
    assert sndr_db(quiet) - sndr_db(loud) == pytest.approx(3.01, abs=0.4)


def test_ideal_eight_bit_full_scale():
    codes = np.clip(np.floor(128 + sine(4096, 1021, 127.999)), 0, 255)
    assert sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_sixty_four_points_at_minus_one_dbfs():
    amplitude = 128 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(128 + sine(64, 31, amplitude)), 0, 255)
    assert 45.0 < sndr_db(codes, signal_bin=31) < 52.0


def test_harmonic_counts_as_distortion():
    record = sine(1024, 101, 100.0) + sine(1024, 303, 1.0)
    assert sndr_db(record) == pytest.approx(40.0, abs=0.05)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        sndr_db([1, 2, 3])


def test_not_finite_fails():
    record = sine(64, 31, 100.0)
    record[5] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(record)
