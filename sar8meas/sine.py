"""Figures of the sine benches."""

import argparse
import os
import sys

import numpy as np

from . import MeasurementError
from .conversions import WAVE_COLUMNS, read_conversions, report
from .spectrum import plot_spectrum, sndr_db
from .waves import bench_path, read_table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--first", type=int, required=True, help="index of the first conversion")
    parser.add_argument("--count", type=int, required=True, help="number of conversions")
    parser.add_argument("--cycles", type=int, default=None, help="sine cycles in the record (signal bin)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--run", default=None, help="run folder that holds the table")
    parser.add_argument("--plot", default=None, help="PNG of the spectrum")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = os.path.join(args.run, args.waves) if args.run else bench_path(args.waves)
        result = read_conversions(read_table(path, WAVE_COLUMNS), vdd, args.first, args.count)
        sndr = sndr_db(result["code"], args.cycles)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    report(result, sys.stdout)
    if args.plot:
        plot_spectrum(result["code"], args.plot, f"sar8 sine, {args.count} conversions, SNDR {sndr:.1f} dB")
        print(f"sine: spectrum written to {args.plot}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"flagged_fraction = {result['ovr'].mean():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
