"""Codes read from whole-converter runs."""

import numpy as np

from . import BITS, LSB, MID_CODE, MeasurementError
from .waves import crossings, sample_at

BIT_COLUMNS = [f"v(dout{bit})" for bit in range(BITS - 1, -1, -1)]
WAVE_COLUMNS = ["v(clk)", "v(vsp)", "v(vsn)", *BIT_COLUMNS, "v(ovr)"]

# DOUT is read this long after the CLK rise that loads it.
READ_DELAY = 5e-9


def ideal_code(vdiff):
    """Return the ideal offset-binary code of a differential input."""
    code = np.floor(np.asarray(vdiff, dtype=float) / LSB) + MID_CODE
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def logic_level(values, vdd, what):
    """Return 0 or 1 for each sampled logic voltage; fail on an undefined one."""
    values = np.asarray(values, dtype=float)
    undefined = np.abs(values - 0.5 * vdd) < 0.3 * vdd
    if np.any(undefined):
        raise MeasurementError(f"{what} is between logic levels: {values[undefined][0]:.3f} V")
    return (values > 0.5 * vdd).astype(int)


def read_conversions(columns, vdd, first, count):
    """Return input, code, OVR and ideal code of conversions first..first+count-1.

    Conversion n is the sample taken at the n-th falling CLK edge (counted from 0),
    and DOUT shows it after the second rising edge that follows.
    """
    time = columns["time"]
    clk = columns["v(clk)"]
    falls = crossings(time, clk, 0.5 * vdd, rising=False)
    rises = crossings(time, clk, 0.5 * vdd, rising=True)
    if first < 0 or count < 1 or first + count > len(falls):
        raise MeasurementError(f"conversions {first}..{first + count - 1} asked, {len(falls)} CLK falls found")

    sample_times = falls[first:first + count]
    read_times = []
    for sample_time in sample_times:
        later = rises[rises > sample_time]
        if len(later) < 2:
            raise MeasurementError(f"no second CLK rise after the sample at {sample_time * 1e9:.2f} ns")
        read_times.append(later[1] + READ_DELAY)
    read_times = np.array(read_times)

    vdiff = sample_at(time, columns["v(vsp)"] - columns["v(vsn)"], sample_times)
    codes = np.zeros(count, dtype=int)
    for column in BIT_COLUMNS:
        bit = logic_level(sample_at(time, columns[column], read_times), vdd, column)
        codes = 2 * codes + bit
    ovr = logic_level(sample_at(time, columns["v(ovr)"], read_times), vdd, "v(ovr)")
    return {
        "sample_time": sample_times,
        "read_time": read_times,
        "vdiff": vdiff,
        "code": codes,
        "ovr": ovr,
        "ideal": ideal_code(vdiff),
    }


def report(result, out):
    """Print one line for each conversion."""
    for index in range(len(result["code"])):
        out.write(
            f"conversion at {result['sample_time'][index] * 1e9:8.2f} ns: "
            f"input {result['vdiff'][index] * 1e3:+9.3f} mV, code {result['code'][index]:3d}, "
            f"ideal {result['ideal'][index]:3d}, OVR {result['ovr'][index]}\n"
        )
