"""Figures of the convert bench."""

import argparse
import os
import sys

import numpy as np

from . import MeasurementError
from .conversions import RAW_COLUMNS, WAVE_COLUMNS, read_conversions, read_raw, report
from .waves import bench_path, read_table

# Nominal timer setting, whose figures carry no setting in their names
NOMINAL = "10"


def read_setting(path, vdd, first, count):
    """Return the conversions of one run with their raw codes and flags."""
    columns = read_table(path, WAVE_COLUMNS + RAW_COLUMNS)
    return read_raw(columns, vdd, read_conversions(columns, vdd, first, count))


def max_error(result):
    """Return the largest distance of a code from its ideal code, in LSB."""
    return int(np.abs(result["code"] - result["ideal"]).max())


def max_difference(nominal, other):
    """Return the largest distance between the codes of two runs of the same levels, in LSB."""
    if len(nominal["code"]) != len(other["code"]):
        raise MeasurementError(f"{len(nominal['code'])} and {len(other['code'])} conversions to compare")
    if np.any(nominal["ideal"] != other["ideal"]):
        index = int(np.nonzero(nominal["ideal"] != other["ideal"])[0][0])
        raise MeasurementError(
            f"conversion {index} converted the centres of codes {nominal['ideal'][index]} and "
            f"{other['ideal'][index]}, not the same level")
    return int(np.abs(other["code"] - nominal["code"]).max())


def summarize(results, out):
    """Print each setting's conversions and figures, and the distance of each other setting from the nominal one."""
    if NOMINAL not in results:
        raise MeasurementError(f"no run at TSEL {NOMINAL}")
    lines = []
    for setting in [NOMINAL, *sorted(name for name in results if name != NOMINAL)]:
        result = results[setting]
        report(result, out, prefix=f"convert: TSEL {setting}: ")
        name = "" if setting == NOMINAL else f"tsel{setting}_"
        lines.append(f"{name}max_error_lsb = {max_error(result):d}")
        lines.append(f"{name}flagged_conversions = {int(result['ovr'].sum()):d}")
        if setting != NOMINAL:
            lines.append(f"{name}max_diff_lsb = {max_difference(results[NOMINAL], result):d}")
    for line in lines:
        out.write(line + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata table of the run at the nominal timer")
    parser.add_argument("--first", type=int, required=True, help="index of the first conversion")
    parser.add_argument("--count", type=int, required=True, help="number of conversions")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--tsel00", default=None, help="wrdata table of the same levels at the shortest timer")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        results = {NOMINAL: read_setting(bench_path(args.waves), vdd, args.first, args.count)}
        if args.tsel00 is not None:
            results["00"] = read_setting(bench_path(args.tsel00), vdd, args.first, args.count)
        summarize(results, sys.stdout)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
