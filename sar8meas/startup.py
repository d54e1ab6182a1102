"""Codes after a start-up."""

import numpy as np

from . import MeasurementError
from .conversions import BIT_COLUMNS, READ_DELAY, WAVE_COLUMNS, logic_level
from .waves import crossings, read_table, sample_at

RESET_READS = 3
CONVERSIONS = 3
RESET_CODE = 0x80


def count_wrong_codes(path, vdd, ideal):
    """Return the wrong reads after the release of RST_N, and a line for each read.

    The first three CLK rises after the release must show 0x80 with OVR set, since the
    back end passes no conversion yet; the next three must show the input's code within 1 LSB.
    """
    columns = read_table(path, [*WAVE_COLUMNS, "v(rst_n)"])
    time = columns["time"]
    releases = crossings(time, columns["v(rst_n)"], 0.5 * vdd, rising=True)
    if len(releases) != 1:
        raise MeasurementError(f"{path}: {len(releases)} releases of RST_N, one expected")
    rises = crossings(time, columns["v(clk)"], 0.5 * vdd, rising=True)
    rises = rises[rises > releases[0]]
    reads = RESET_READS + CONVERSIONS
    if len(rises) < reads or rises[reads - 1] + READ_DELAY > time[-1]:
        raise MeasurementError(f"{path}: {len(rises)} CLK rises after the release, {reads} needed")
    read_times = rises[:reads] + READ_DELAY

    codes = np.zeros(reads, dtype=int)
    for column in BIT_COLUMNS:
        codes = 2 * codes + logic_level(sample_at(time, columns[column], read_times), vdd, column)
    ovr = logic_level(sample_at(time, columns["v(ovr)"], read_times), vdd, "v(ovr)")

    wrong, lines = 0, []
    for index in range(reads):
        if index < RESET_READS:
            right = codes[index] == RESET_CODE and ovr[index] == 1
            expected = "0x80 with OVR"
        else:
            right = abs(int(codes[index]) - ideal) <= 1
            expected = f"{ideal} within 1 LSB"
        wrong += not right
        lines.append(
            f"read at {read_times[index] * 1e9:8.2f} ns: code {codes[index]:3d}, OVR {ovr[index]}, "
            f"expected {expected}{'' if right else ', WRONG'}"
        )
    return wrong, lines
