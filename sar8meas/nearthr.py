"""Figures of the near-threshold bench."""

import argparse
import os
import sys

import numpy as np

from . import MeasurementError
from .conversions import WAVE_COLUMNS, read_conversions
from .waves import bench_path, read_table

SHORTEST = [
    "nearthr_shortest_mid_below.txt",
    "nearthr_shortest_mid_above.txt",
    "nearthr_shortest_quarter_below.txt",
    "nearthr_shortest_quarter_above.txt",
]
NOMINAL = ["nearthr_nominal_inside.txt", "nearthr_nominal_outside.txt"]
LABELS = {0: "mid-scale threshold", 1: "quarter-scale threshold", 2: "flag 7 edge at the nominal timer"}

# The back end leaves reset at the second CLK rise, so the sample at the third falling edge
# is the first that reaches DOUT.
SAMPLE = 2


def read_brackets(path):
    """Return the search brackets by label and the count of search failures."""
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
            elif len(fields) == 3:
                brackets[int(float(fields[0]))] = (float(fields[1]), float(fields[2]))
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a bracket line: {line.strip()}") from None
    if failures is None:
        raise MeasurementError(f"{path}: no failures line, the search did not finish")
    if sorted(brackets) != [0, 1, 2]:
        raise MeasurementError(f"{path}: brackets {sorted(brackets)} found, 0, 1 and 2 expected")
    for label, (low, high) in brackets.items():
        if not high >= low:
            raise MeasurementError(f"{path}: bracket {label} is reversed")
    return brackets, failures


def final_conversion(path, vdd):
    """Return code, OVR and ideal code of a final conversion."""
    result = read_conversions(read_table(path, WAVE_COLUMNS), vdd, SAMPLE, 1)
    return int(result["code"][0]), int(result["ovr"][0]), int(result["ideal"][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--run", default=None, help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    where = (lambda name: os.path.join(args.run, name)) if args.run else bench_path
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        brackets, failures = read_brackets(where("nearthr_brackets.txt"))
        if failures:
            raise MeasurementError(f"{failures} steps of the search failed")
        errors, missed = [], 0
        for name in SHORTEST:
            code, ovr, ideal = final_conversion(where(name), vdd)
            errors.append(abs(code - ideal))
            missed += ovr == 0
            print(f"nearthr: {name}: code {code}, ideal {ideal}, OVR {ovr}")
        for name in NOMINAL:
            code, ovr, ideal = final_conversion(where(name), vdd)
            errors.append(abs(code - ideal))
            print(f"nearthr: {name}: code {code}, ideal {ideal}, OVR {ovr}")
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"nearthr: {error}", file=sys.stderr)
        return 1
    for label, (low, high) in sorted(brackets.items()):
        print(f"nearthr: {LABELS[label]} in [{low * 1e6:+.3f}, {high * 1e6:+.3f}] uV")
    widths = [brackets[label][1] - brackets[label][0] for label in (0, 1)]
    print(f"bracket_uv = {np.max(widths) * 1e6:.4f}")
    print(f"missed_flags = {missed:d}")
    print(f"max_error_lsb = {max(errors):d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
