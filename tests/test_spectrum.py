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


def write_sine_waves(path, codes_of, count=66, vdd=1.8, period=62.5e-9, high=15.625e-9, first_rise=20e-9):
    """Write a wrdata-style table of a sine record whose conversion n shows codes_of(ideal)[n]."""
    from sar8meas.conversions import WAVE_COLUMNS, ideal_code

    step = 0.25e-9
    time = np.arange(0, first_rise + (count + 3) * period, step)
    phase = (time - first_rise) % period
    clk = np.where((time >= first_rise) & (phase < high), vdd, 0.0)
    falls = first_rise + np.arange(count) * period + high
    vdiff = 0.8 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 31 / 64 * (time - falls[0]) / period + 0.2)
    sampled = np.interp(falls, time, vdiff)
    codes = codes_of(ideal_code(sampled))
    dout = np.zeros((8, len(time)))
    for index, code in enumerate(codes):
        shown = time >= first_rise + (index + 2) * period + 0.5e-9
        for bit in range(8):
            dout[7 - bit, shown] = vdd * (code >> bit & 1)
    columns = [clk, 0.9 + vdiff / 2, 0.9 - vdiff / 2, *dout, np.zeros_like(time)]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *WAVE_COLUMNS]) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_sine_measure_known_answer(tmp_path):
    from sar8meas.sine import measure

    print("measuring a synthetic record of ideal codes")
    path = tmp_path / "sine_waves.txt"
    write_sine_waves(path, lambda codes: codes)
    result, sndr, lines = measure(str(path), 1.8, 1, 64, 31)
    assert np.array_equal(result["code"], result["ideal"])
    assert 45.0 < sndr < 52.0
    assert len(lines) == 64
    assert result["ovr"].mean() == 0


def test_sine_measure_sees_a_stuck_bit(tmp_path):
    from sar8meas.sine import measure

    path = tmp_path / "sine_waves.txt"
    write_sine_waves(path, lambda codes: codes | 4)
    _, sndr, _ = measure(str(path), 1.8, 1, 64, 31)
    assert sndr < 35.0


def test_sine_measure_of_missing_table_fails(tmp_path):
    from sar8meas.sine import measure

    with pytest.raises(MeasurementError):
        measure(str(tmp_path / "none.txt"), 1.8, 1, 64, 31)


def test_sine_command_prints_the_ideal_sndr(tmp_path, capsys):
    from sar8meas.sine import main

    path = tmp_path / "sine_waves.txt"
    write_sine_waves(path, lambda codes: codes | 4)
    assert main([str(path), "--first", "1", "--count", "64", "--cycles", "31", "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sndr_db"]) < 35.0
    assert 45.0 < float(printed["sndr_ideal_db"]) < 52.0


def test_sine_command_of_missing_table_fails(tmp_path):
    from sar8meas.sine import main

    assert main([str(tmp_path / "none.txt"), "--first", "1", "--count", "64", "--vdd", "1.8"]) == 1
