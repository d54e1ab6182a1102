"""Codes after a start-up."""

import os
import re

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.conversions import WAVE_COLUMNS
from sar8meas.startup import count_wrong_codes

VDD = 1.8
PERIOD = 62.5e-9
FIRST_RISE = 100e-9
RELEASE = 70e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def startup_waves(path, reads, rises=6):
    """Write a table in which DOUT shows reads[n] after the n-th CLK rise past the release."""
    time = np.arange(0, FIRST_RISE + rises * PERIOD, 0.2e-9)
    phase = (time - FIRST_RISE) % PERIOD
    clk = np.where((time >= FIRST_RISE) & (phase < 15.6e-9), VDD, 0.0)
    rst_n = np.where(time > RELEASE, VDD, 0.0)
    dout = np.zeros((8, len(time)))
    ovr = np.full(len(time), VDD)
    for index, (code, flag) in enumerate(reads):
        shown = time >= FIRST_RISE + index * PERIOD + 0.5e-9
        for bit in range(8):
            dout[7 - bit, shown] = VDD * (code >> bit & 1)
        ovr[shown] = VDD * flag
    vsp = np.full(len(time), 0.95)
    vsn = np.full(len(time), 0.85)
    columns = [clk, vsp, vsn, *dout, ovr, rst_n]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *WAVE_COLUMNS, "v(rst_n)"]) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


GOOD = [(0x80, 1)] * 3 + [(144, 0)] * 3


def test_clean_start(tmp_path):
    startup_waves(tmp_path / "w.txt", GOOD)
    wrong, lines = count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)
    assert wrong == 0
    assert len(lines) == 6


def test_one_lsb_is_not_wrong(tmp_path):
    reads = GOOD[:3] + [(145, 0), (143, 0)] + GOOD[5:]
    startup_waves(tmp_path / "w.txt", reads)
    assert count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)[0] == 0


@pytest.mark.parametrize("position", [1, 5])
def test_wrong_reads_counted_wherever_they_are(tmp_path, position):
    reads = list(GOOD)
    reads[position] = (0xFF, 0) if position < 3 else (146, 0)
    startup_waves(tmp_path / "w.txt", reads)
    assert count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)[0] == 1


# Check errors of both signs and reads at both ends of each window
@pytest.mark.parametrize(
    "changes, wrong",
    [
        ({0: (0x80, 0), 5: (142, 0)}, 2),
        ({2: (144, 0), 3: (0x80, 1)}, 2),
        ({3: (146, 0), 5: (142, 0)}, 2),
        ({3: (142, 0), 5: (146, 0)}, 2),
    ],
)
def test_wrong_reads_in_either_order(tmp_path, changes, wrong):
    reads = [changes.get(index, read) for index, read in enumerate(GOOD)]
    startup_waves(tmp_path / "w.txt", reads)
    assert count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)[0] == wrong


def test_reads_stop_after_three_conversions(tmp_path):
    reads = GOOD + [(146, 0), (0xFF, 0)]
    startup_waves(tmp_path / "w.txt", reads, rises=8)
    wrong, lines = count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)
    assert wrong == 0
    assert len(lines) == 6


def test_reset_code_without_ovr_is_wrong(tmp_path):
    reads = [(0x80, 0)] + GOOD[1:]
    startup_waves(tmp_path / "w.txt", reads)
    assert count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)[0] == 1


def test_too_short_run_fails(tmp_path):
    startup_waves(tmp_path / "w.txt", GOOD[:5], rises=5)
    with pytest.raises(MeasurementError, match="CLK rises"):
        count_wrong_codes(str(tmp_path / "w.txt"), VDD, 144)


@pytest.mark.parametrize(
    "case, columns", [("waves_without_ovr.txt", "v(ovr), v(rst_n)"), ("waves_without_rst_n.txt", "v(rst_n)")]
)
def test_missing_column_fails(case, columns):
    with pytest.raises(MeasurementError, match=f"missing columns {re.escape(columns)}$"):
        count_wrong_codes(os.path.join(CASES, case), VDD, 144)


@pytest.mark.parametrize("case", ["garbled_waves.txt", "garbled_waves_short_row.txt", "no_such_file.txt"])
def test_garbled_table_fails(case):
    with pytest.raises(MeasurementError):
        count_wrong_codes(os.path.join(CASES, case), VDD, 144)
