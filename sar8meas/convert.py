"""Figures of the convert bench."""

import argparse
import os
import sys

import numpy as np

from . import MeasurementError
from .conversions import WAVE_COLUMNS, read_conversions, report
from .waves import bench_path, read_table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--first", type=int, required=True, help="index of the first conversion")
    parser.add_argument("--count", type=int, required=True, help="number of conversions")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        columns = read_table(bench_path(args.waves), WAVE_COLUMNS)
        result = read_conversions(columns, vdd, args.first, args.count)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    report(result, sys.stdout)
    error = np.abs(result["code"] - result["ideal"])
    print(f"max_error_lsb = {error.max():d}")
    print(f"flagged_conversions = {int(result['ovr'].sum()):d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
