"""Figures of the near-threshold bench."""

import os

import numpy as np

from . import MeasurementError
from .conversions import WAVE_COLUMNS, read_conversions
from .waves import read_table

MID, QUARTER, FLAG_EDGE = 0, 1, 2
LABELS = {MID: "mid-scale threshold", QUARTER: "quarter-scale threshold", FLAG_EDGE: "flag 7 edge, nominal timer"}

# Final conversions: name, bracket, side (0 low, 1 high), TSEL1 (0 shortest, 1 nominal)
FINALS = [
    ("shortest_mid_below", MID, 0, 0),
    ("shortest_mid_above", MID, 1, 0),
    ("shortest_quarter_below", QUARTER, 0, 0),
    ("shortest_quarter_above", QUARTER, 1, 0),
    ("nominal_flag_inside", FLAG_EDGE, 0, 1),
    ("nominal_flag_outside", FLAG_EDGE, 1, 1),
]

# The mid-scale pair again, with vntol and reltol 10 times tighter
TIGHT = [("tight_mid_below", MID, 0, 0), ("tight_mid_above", MID, 1, 0)]
TIGHT_OPTIONS = "vntol=1e-10 reltol=1e-5"

# The back end leaves reset at the second CLK rise, so the sample at the second falling edge
# is the first that reaches DOUT.
SAMPLE = 1


def read_brackets(path):
    """Return the search brackets by label and the count of failed search steps.

    Each bracket line holds its label, the ideal threshold and both ends less that threshold.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    brackets, failures = {}, None
    for number, line in enumerate(open(path), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "failures" and len(fields) == 2:
                failures = int(float(fields[1]))
            elif len(fields) == 4:
                ideal = float(fields[1])
                brackets[int(float(fields[0]))] = (ideal + float(fields[2]), ideal + float(fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a bracket line: {line.strip()}") from None
    if failures is None:
        raise MeasurementError(f"{path}: no failures line, the search did not finish")
    if sorted(brackets) != [MID, QUARTER, FLAG_EDGE]:
        raise MeasurementError(f"{path}: brackets {sorted(brackets)} found, 0, 1 and 2 expected")
    for label, (low, high) in brackets.items():
        if not high >= low:
            raise MeasurementError(f"{path}: bracket {label} is reversed")
    return brackets, failures


def final_result(path, vdd):
    """Return code, OVR and ideal code of a final conversion."""
    result = read_conversions(read_table(path, WAVE_COLUMNS), vdd, SAMPLE, 1)
    return int(result["code"][0]), int(result["ovr"][0]), int(result["ideal"][0])


def figures(brackets, waves, vdd, tight_waves=()):
    """Return report lines and the figures (bracket, missed flags, worst error) of the finals.

    A conversion repeated at tighter tolerances must give the same code and OVR.
    """
    if len(waves) != len(FINALS):
        raise MeasurementError(f"{len(waves)} final conversions, {len(FINALS)} expected")
    lines, errors, missed, results = [], [], 0, {}
    for (name, label, side, tsel1), path in zip(FINALS, waves):
        code, ovr, ideal = final_result(path, vdd)
        results[(label, side, tsel1)] = (code, ovr)
        errors.append(abs(code - ideal))
        if tsel1 == 0:
            missed += ovr == 0
        vd = brackets[label][side]
        lines.append(f"{name}: input {vd * 1e6:+.3f} uV, code {code}, ideal {ideal}, OVR {ovr}")
    for (name, label, side, tsel1), path in zip(TIGHT, tight_waves):
        code, ovr, _ = final_result(path, vdd)
        lines.append(f"{name}: code {code}, OVR {ovr}")
        if (code, ovr) != results[(label, side, tsel1)]:
            raise MeasurementError(f"{name}: code or OVR moved when the tolerances were tightened")
    for label, (low, high) in sorted(brackets.items()):
        lines.append(f"{LABELS[label]} in [{low * 1e6:+.3f}, {high * 1e6:+.3f}] uV")
    width = max(brackets[MID][1] - brackets[MID][0], brackets[QUARTER][1] - brackets[QUARTER][0])
    values = [
        ("bracket_uv", f"{width * 1e6:.4f}"),
        ("missed_flags", f"{missed:d}"),
        ("max_error_lsb", f"{int(np.max(errors)):d}"),
    ]
    return lines, values
