"""Figures of the CDAC bench."""

import argparse
import re
import sys

import numpy as np

from . import BITS, MeasurementError
from .dnl import differential_weights, dnl
from .waves import bench_path


def read_charges(path):
    """Return the P and N group charges from a wrdata file of two 8-entry vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape != (BITS, 4):
        raise MeasurementError(f"{path}: shape {data.shape}, ({BITS}, 4) expected")
    if not np.array_equal(data[:, 0], np.arange(BITS)) or not np.array_equal(data[:, 2], np.arange(BITS)):
        raise MeasurementError(f"{path}: index columns are not 0..{BITS - 1}")
    return data[:, 1], data[:, 3]


def bench_finished(log_path, groups=2 * BITS):
    """Check that the deck reported every group measured."""
    try:
        text = open(log_path).read()
    except OSError as error:
        raise MeasurementError(f"{log_path}: {error}") from None
    found = re.findall(r"^cdac_groups = (\d+)\s*$", text, flags=re.MULTILINE)
    if found != [str(groups)]:
        raise MeasurementError(f"{log_path}: the deck did not report {groups} groups measured")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights", help="wrdata file of the group charges")
    parser.add_argument("--log", default="run.log", help="log of the deck")
    args = parser.parse_args(argv)
    try:
        bench_finished(bench_path(args.log))
        charge_p, charge_n = read_charges(bench_path(args.weights))
        weights = differential_weights(charge_p, charge_n)
        error = dnl(weights)
    except MeasurementError as error:
        print(f"cdac: {error}", file=sys.stderr)
        return 1
    unit = weights[-1]
    print("cdac: weights in units of the 1 group: " + " ".join(f"{value / unit:.4f}" for value in weights))
    worst = int(np.argmax(np.abs(error)))
    print(f"cdac: worst DNL {error[worst]:+.4f} LSB at code {worst + 1}")
    print(f"dnl_max_lsb = {np.max(np.abs(error)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
