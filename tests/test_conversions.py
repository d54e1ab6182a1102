"""Codes read from whole-converter waveforms."""

import os
import re

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.conversions import WAVE_COLUMNS, ideal_code, read_conversions
from sar8meas.convert import main as convert_main
from sar8meas.waves import read_table

VDD = 1.8
PERIOD = 62.5e-9
FIRST_RISE = 20e-9
HIGH = 10e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def synthetic_waves(path, vdiffs, codes, ovr):
    """Write a wrdata-style table in which conversion n (from fall n) shows codes[n] two rises later.

    The input is vdiffs[n] only from halfway through tracking to 2 ns after fall n, and its
    negative at every other time, so a sample taken at the rise or after the fall reads a wrong code.
    """
    count = len(vdiffs)
    step = 0.1e-9
    time = np.arange(0, FIRST_RISE + (count + 3) * PERIOD, step)
    phase = (time - FIRST_RISE) % PERIOD
    clk = np.where((time >= FIRST_RISE) & (phase < HIGH), VDD, 0.0)
    vdiff = np.zeros_like(time)
    dout = np.zeros((8, len(time)))
    flag = np.zeros_like(time)
    for index in range(count):
        fall = FIRST_RISE + index * PERIOD + HIGH
        vdiff[time >= fall - HIGH] = -vdiffs[index]
        vdiff[time >= fall - HIGH / 2] = vdiffs[index]
        vdiff[time >= fall + 2e-9] = -vdiffs[index]
        shown = time >= FIRST_RISE + (index + 2) * PERIOD + 0.5e-9
        for bit in range(8):
            dout[7 - bit, shown] = VDD * (codes[index] >> bit & 1)
        flag[shown] = VDD * ovr[index]
    columns = [clk, 0.9 + vdiff / 2, 0.9 - vdiff / 2, *dout, flag]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *WAVE_COLUMNS]) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_ideal_code_edges():
    assert ideal_code(0.0) == 128
    assert ideal_code(-1e-6) == 127
    assert ideal_code(0.79) == 254
    assert ideal_code(5.0) == 255
    assert ideal_code(-5.0) == 0
    assert ideal_code(3.5 * LSB) == 131


@pytest.mark.parametrize("first", [0, 1])
def test_codes_and_flags_read_back(tmp_path, first):
    vdiffs = [(code - 127.5) * LSB for code in (248, 8, 233)]
    path = tmp_path / "waves.txt"
    synthetic_waves(path, vdiffs, [248, 9, 231], [0, 1, 0])
    result = read_conversions(read_table(str(path), WAVE_COLUMNS), VDD, first, 3 - first)
    assert np.allclose(result["vdiff"], vdiffs[first:], atol=1e-9)
    assert list(result["ideal"]) == [248, 8, 233][first:]
    assert list(result["code"]) == [248, 9, 231][first:]
    assert list(result["ovr"]) == [0, 1, 0][first:]


# Check errors of both signs, the worst first or last
@pytest.mark.parametrize(
    "codes, ovr",
    [
        ([250, 8, 232], [0, 0, 1]),
        ([247, 8, 235], [1, 0, 0]),
        ([246, 8, 234], [0, 0, 1]),
        ([249, 8, 231], [1, 0, 0]),
    ],
)
def test_worst_error_in_either_order(tmp_path, capsys, codes, ovr):
    vdiffs = [(code - 127.5) * LSB for code in (248, 8, 233)]
    path = tmp_path / "waves.txt"
    synthetic_waves(path, vdiffs, codes, ovr)
    assert convert_main([str(path), "--first", "0", "--count", "3", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 2\n" in out
    assert "flagged_conversions = 1\n" in out


def test_too_many_conversions_fail(tmp_path):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, [0.001, 0.002], [128, 128], [0, 0])
    with pytest.raises(MeasurementError):
        read_conversions(read_table(str(path), WAVE_COLUMNS), VDD, 0, 5)


# Check every garbled or short table
@pytest.mark.parametrize(
    "case, message", [("garbled_waves.txt", "not a number"), ("garbled_waves_short_row.txt", "fields")]
)
def test_garbled_table_fails(capsys, case, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(f"{CASES}/{case}", WAVE_COLUMNS)
    assert convert_main([f"{CASES}/{case}", "--first", "0", "--count", "1", "--vdd", "1.8"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize(
    "case, column", [("waves_without_ovr.txt", "v(ovr)"), ("waves_without_dout3.txt", "v(dout3)")]
)
def test_missing_column_fails(case, column):
    with pytest.raises(MeasurementError, match=f"missing columns {re.escape(column)}$"):
        read_table(f"{CASES}/{case}", WAVE_COLUMNS)


def test_missing_file_fails(capsys):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(f"{CASES}/no_such_file.txt", WAVE_COLUMNS)
    assert convert_main([f"{CASES}/no_such_file.txt", "--first", "0", "--count", "1", "--vdd", "1.8"]) == 1


def test_half_level_bit_fails(tmp_path):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, [0.001], [128], [0])
    lines = open(path).read().splitlines()
    header, rows = lines[0], lines[1:]
    fixed = [header]
    for row in rows:
        fields = row.split()
        fields[5] = "9.000000e-01"
        fixed.append(" ".join(fields))
    open(path, "w").write("\n".join(fixed) + "\n")
    with pytest.raises(MeasurementError, match="between logic levels"):
        read_conversions(read_table(str(path), WAVE_COLUMNS), VDD, 0, 1)
