"""Codes read from whole-converter waveforms."""

import os
import re

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.conversions import (
    FLAG_COLUMNS, RAW_COLUMNS, WAVE_COLUMNS, corrected_code, ideal_code, read_conversions, read_raw)
from sar8meas.convert import main as convert_main
from sar8meas.waves import read_table

VDD = 1.8
PERIOD = 62.5e-9
FIRST_RISE = 20e-9
HIGH = 10e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def flagged_source(code):
    """Return a raw code and flagged cycle that the back end corrects to code, with its lowest set bit flagged."""
    cycle = (code & -code).bit_length() - 1
    if not 1 <= cycle <= 7:
        raise ValueError(f"no flagged cycle corrects to code {code}")
    return code - (1 << cycle) + (1 << cycle) - 1, [cycle]


def synthetic_waves(path, vdiffs, codes, ovr, raw=None, flags=None, columns=None):
    """Write a wrdata-style table in which conversion n (from fall n) shows codes[n] two rises later.

    The input is vdiffs[n] only from halfway through tracking to 2 ns after fall n, and its
    negative at every other time, so a sample taken at the rise or after the fall reads a wrong code.
    The raw bits and flags of conversion n hold raw[n] and flags[n] only from 2 ns before the rise
    after fall n to 0.5 ns after it, and their complements at every other time. By default an
    unflagged conversion's raw code is its code, and a flagged one's comes from flagged_source.
    """
    count = len(vdiffs)
    if raw is None or flags is None:
        sources = [flagged_source(code) if flagged else (code, []) for code, flagged in zip(codes, ovr)]
        raw = [source[0] for source in sources] if raw is None else raw
        flags = [source[1] for source in sources] if flags is None else flags
    step = 0.1e-9
    time = np.arange(0, FIRST_RISE + (count + 3) * PERIOD, step)
    phase = (time - FIRST_RISE) % PERIOD
    clk = np.where((time >= FIRST_RISE) & (phase < HIGH), VDD, 0.0)
    vdiff = np.zeros_like(time)
    dout = np.zeros((8, len(time)))
    flag = np.zeros_like(time)
    latches = np.full((15, len(time)), VDD)
    for index in range(count):
        fall = FIRST_RISE + index * PERIOD + HIGH
        vdiff[time >= fall - HIGH] = -vdiffs[index]
        vdiff[time >= fall - HIGH / 2] = vdiffs[index]
        vdiff[time >= fall + 2e-9] = -vdiffs[index]
        shown = time >= FIRST_RISE + (index + 2) * PERIOD + 0.5e-9
        for bit in range(8):
            dout[7 - bit, shown] = VDD * (codes[index] >> bit & 1)
        flag[shown] = VDD * ovr[index]
        close = FIRST_RISE + (index + 1) * PERIOD
        held = (time >= close - 2e-9) & (time <= close + 0.5e-9)
        for bit in range(8):
            value = raw[index] >> bit & 1
            latches[7 - bit, (time >= fall) & (time < close + 1e-9)] = VDD * (1 - value)
            latches[7 - bit, held] = VDD * value
        for row, cycle in enumerate(range(7, 0, -1)):
            value = int(cycle in flags[index])
            latches[8 + row, (time >= fall) & (time < close + 1e-9)] = VDD * (1 - value)
            latches[8 + row, held] = VDD * value
    table = dict(zip(["v(clk)", "v(vsp)", "v(vsn)"], [clk, 0.9 + vdiff / 2, 0.9 - vdiff / 2]))
    table.update(zip(WAVE_COLUMNS[3:11], dout))
    table["v(ovr)"] = flag
    table.update(zip(RAW_COLUMNS, latches))
    names = [name for name in WAVE_COLUMNS + RAW_COLUMNS if columns is None or name in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(time, *[table[name] for name in names]):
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
    synthetic_waves(path, vdiffs, [248, 10, 231], [0, 1, 0])
    result = read_conversions(read_table(str(path), WAVE_COLUMNS), VDD, first, 3 - first)
    assert np.allclose(result["vdiff"], vdiffs[first:], atol=1e-9)
    assert list(result["ideal"]) == [248, 8, 233][first:]
    assert list(result["code"]) == [248, 10, 231][first:]
    assert list(result["ovr"]) == [0, 1, 0][first:]


# Check errors of both signs, the worst first or last
@pytest.mark.parametrize(
    "codes, ovr",
    [
        ([250, 8, 232], [0, 0, 1]),
        ([247, 8, 235], [0, 1, 0]),
        ([246, 8, 234], [0, 0, 1]),
        ([249, 8, 231], [0, 1, 0]),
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


# Check the correction against hand-worked codes, flags given in both orders
@pytest.mark.parametrize(
    "raw, flagged, code",
    [
        (0b10110111, [], 0b10110111),
        (0b10110111, [4], 0b10110000),
        (0b10110111, [4, 2], 0b10110000),
        (0b10110111, [2, 4], 0b10110000),
        (0b01001111, [7], 0b10000000),
        (0b10000000, [1], 0b10000010),
    ],
)
def test_corrected_code(raw, flagged, code):
    assert corrected_code(raw, flagged) == code


def test_raw_codes_and_flags_read_at_the_window_close(tmp_path):
    vdiffs = [(code - 127.5) * LSB for code in (248, 8, 233)]
    path = tmp_path / "waves.txt"
    synthetic_waves(path, vdiffs, [248, 8, 232], [0, 0, 1], raw=[248, 8, 237], flags=[[], [], [3]])
    columns = read_table(str(path), WAVE_COLUMNS + RAW_COLUMNS)
    result = read_raw(columns, VDD, read_conversions(columns, VDD, 0, 3))
    assert list(result["raw"]) == [248, 8, 237]
    assert result["flagged"] == [[], [], [3]]
    assert np.allclose(result["close_time"], FIRST_RISE + PERIOD * np.arange(1, 4), atol=0.1e-9)


def test_every_flag_read_with_its_cycle(tmp_path):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, [0.01, 0.02], [176, 64], [1, 1], raw=[0b10101011, 0b00111111], flags=[[4, 2], [6, 5, 1]])
    columns = read_table(str(path), WAVE_COLUMNS + RAW_COLUMNS)
    result = read_raw(columns, VDD, read_conversions(columns, VDD, 0, 2))
    assert result["flagged"] == [[4, 2], [6, 5, 1]]


@pytest.mark.parametrize(
    "codes, ovr, raw, flags",
    [
        ([176], [1], [0b10110111], [[2]]),
        ([176], [0], [0b10110111], [[4]]),
        ([183], [1], [0b10110111], [[]]),
    ],
)
def test_dout_other_than_the_correction_fails(tmp_path, codes, ovr, raw, flags):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, [0.01], codes, ovr, raw=raw, flags=flags)
    columns = read_table(str(path), WAVE_COLUMNS + RAW_COLUMNS)
    with pytest.raises(MeasurementError, match="is not the correction"):
        read_raw(columns, VDD, read_conversions(columns, VDD, 0, 1))


def test_missing_flag_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, [0.01], [131], [0], columns=[name for name in WAVE_COLUMNS + RAW_COLUMNS if name != FLAG_COLUMNS[3]])
    with pytest.raises(MeasurementError, match=re.escape("missing columns v(xadc.f4)")):
        read_table(str(path), WAVE_COLUMNS + RAW_COLUMNS)
