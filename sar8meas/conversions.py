"""Codes read from whole-converter runs."""

import numpy as np

from . import BITS, LSB, MID_CODE, MeasurementError
from .waves import crossings, sample_at

BIT_COLUMNS = [f"v(dout{bit})" for bit in range(BITS - 1, -1, -1)]
WAVE_COLUMNS = ["v(clk)", "v(vsp)", "v(vsn)", *BIT_COLUMNS, "v(ovr)"]

# Raw bit latches D7..D0 and flag latches F7..F1, cycle 7 first
FLAG_CYCLES = list(range(BITS - 1, 0, -1))
RAW_BIT_COLUMNS = [f"v(xadc.d{bit})" for bit in range(BITS - 1, -1, -1)]
FLAG_COLUMNS = [f"v(xadc.f{cycle})" for cycle in FLAG_CYCLES]
RAW_COLUMNS = [*RAW_BIT_COLUMNS, *FLAG_COLUMNS]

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


def corrected_code(raw, flagged):
    """Return the code that the back end makes of a raw code and its flagged cycles.

    The first flagged cycle k keeps the bits above it and takes the CDAC's trial code of that
    cycle, a 1 in bit k and zeros below it.
    """
    if not flagged:
        return int(raw)
    cycle = max(flagged)
    return int(raw) >> (cycle + 1) << (cycle + 1) | 1 << cycle


def read_raw(columns, vdd, result):
    """Add the raw code and the flagged cycles that the back end captured to each conversion.

    Both are read at the CLK rise that closes the sample's window, where the raw register
    takes them. A DOUT that is not the correction of its raw code and flags fails.
    """
    time = columns["time"]
    rises = crossings(time, columns["v(clk)"], 0.5 * vdd, rising=True)
    closes = []
    for sample_time in result["sample_time"]:
        later = rises[rises > sample_time]
        if len(later) < 1:
            raise MeasurementError(f"no CLK rise closes the window of the sample at {sample_time * 1e9:.2f} ns")
        closes.append(later[0])
    closes = np.array(closes)

    raw = np.zeros(len(closes), dtype=int)
    for column in RAW_BIT_COLUMNS:
        raw = 2 * raw + logic_level(sample_at(time, columns[column], closes), vdd, column)
    levels = {cycle: logic_level(sample_at(time, columns[column], closes), vdd, column)
              for cycle, column in zip(FLAG_CYCLES, FLAG_COLUMNS)}
    flagged = [[cycle for cycle in FLAG_CYCLES if levels[cycle][index]] for index in range(len(closes))]

    # check the back end against the latches
    for index, cycles in enumerate(flagged):
        expected = corrected_code(raw[index], cycles)
        shown = (int(result["code"][index]), int(result["ovr"][index]))
        if shown != (expected, int(bool(cycles))):
            raise MeasurementError(
                f"conversion at {result['sample_time'][index] * 1e9:.2f} ns: DOUT {shown[0]} with OVR {shown[1]} "
                f"is not the correction of raw code {raw[index]} with {flag_text(cycles)}")

    result["close_time"] = closes
    result["raw"] = raw
    result["flagged"] = flagged
    return result


def flag_text(cycles):
    """Return the flagged cycles as words."""
    if not cycles:
        return "no flag"
    return "flags in cycles " + ", ".join(str(cycle) for cycle in cycles)


def report(result, out, prefix=""):
    """Print one line for each conversion, with its raw code and flags when they were read."""
    for index in range(len(result["code"])):
        line = (
            f"{prefix}conversion at {result['sample_time'][index] * 1e9:8.2f} ns: "
            f"input {result['vdiff'][index] * 1e3:+9.3f} mV, code {result['code'][index]:3d}, "
            f"ideal {result['ideal'][index]:3d}, OVR {result['ovr'][index]}"
        )
        if "raw" in result:
            line += f", raw {result['raw'][index]:3d}, {flag_text(result['flagged'][index])}"
        out.write(line + "\n")
