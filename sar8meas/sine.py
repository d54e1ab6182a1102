"""Figures of the sine benches."""

import argparse
import io
import os
import sys

import numpy as np

from . import MeasurementError
from .conversions import WAVE_COLUMNS, ideal_code, read_conversions, report
from .spectrum import plot_spectrum, sndr_db
from .waves import bench_path, read_table


def measure(path, vdd, first, count, cycles, plot=None):
    """Return the conversions, the SNDR and a line for each conversion; write the plot if asked."""
    result = read_conversions(read_table(path, WAVE_COLUMNS), vdd, first, count)
    sndr = sndr_db(result["code"], cycles)
    text = io.StringIO()
    report(result, text)
    lines = text.getvalue().splitlines()
    if plot:
        plot_spectrum(result["code"], plot, f"sar8 sine, {count} conversions, SNDR {sndr:.1f} dB")
        lines.append(f"spectrum written to {plot}")
    return result, sndr, lines


def ideal_sndr_db(vdiff, cycles):
    """Return the SNDR of an ideal 8-bit quantizer of the sampled inputs, through the same routine."""
    vdiff = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(vdiff)):
        raise MeasurementError("a sampled input is not finite")
    return sndr_db(ideal_code(vdiff), cycles)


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
        result, sndr, lines = measure(path, vdd, args.first, args.count, args.cycles, args.plot)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_ideal_db = {ideal_sndr_db(result['vdiff'], args.cycles):.2f}")
    print(f"flagged_fraction = {result['ovr'].mean():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
