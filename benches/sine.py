"""sar8 sine bench."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck  # noqa: E402
from sine_noise import compose, coupling_gain, estimate, seed_of, write_sources  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.comparator_noise import read_figures  # noqa: E402
from sar8meas.sine import measure  # noqa: E402

# Record: 64 coherent conversions from sample 1, 31 cycles, 66 conversion windows in the run
FIRST, COUNT, CYCLES, WINDOWS = 1, 64, 31, 66
SEED = 8

# The sources step only while a conversion may still decide, up to this many times the length
# of the coupling run's conversion after the window opens, and hold their last draw after that.
# Each step is a breakpoint, and the steps after the last decision only slowed the run.
SPAN = 1.5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--plot", default=None, help="PNG of the spectrum")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"sine: signoff environment missing: {error}", file=sys.stderr)
        return 1

    try:
        # Estimate the comparator noise
        print(f"sine: corner {corner}, {args.rate / 1e6:g} MS/s, estimating the comparator noise")
        noise_rms, _, lines = estimate(folder, header, netlist, vdd, args.rate / COUNT)
        for line in lines:
            print(f"sine: {line}")
        print(f"sine: comparator noise {noise_rms * 1e6:.1f} uV rms, an estimate from .noise")

        # Measure the coupling gain and the length of a conversion
        print("sine: measuring the coupling gain")
        gain, conversion = coupling_gain(folder, header, netlist, args.rate)
        print(f"sine: coupling gain {gain:.4e} from each source onto its top plate")

        # Write the seeded sources and run the record
        span = SPAN * conversion
        rms, _ = write_sources(os.path.join(folder, "sine_noise_sources.inc"), args.rate, WINDOWS,
                               noise_rms, gain, span, seed_of(SEED))
        print(f"sine: sources of {rms:.4f} V rms a side, seed {seed_of(SEED)}, stepping for {span * 1e9:.1f} ns "
              f"after each CLK fall (a conversion of sample 1 takes {conversion * 1e9:.1f} ns)")
        print("sine: running the record")
        deck = compose(f"sar8 sine bench at {args.rate / 1e6:g} MS/s", header, netlist, f"fs={args.rate:.6e}",
                       ["sine_record.inc", "sine_body.inc"],
                       f".include {os.path.join(folder, 'sine_noise_sources.inc')}")
        run_deck(folder, "sine", deck)
        power = read_figures(os.path.join(folder, "sine.log"), ["power_uw"])["power_uw"]
        result, sndr, lines = measure(os.path.join(folder, "sine_waves.txt"), vdd, FIRST, COUNT, CYCLES, args.plot)
    except MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"sine: {line}")
    print(f"comparator_noise_uv = {noise_rms * 1e6:.2f}")
    print(f"coupling_gain = {gain:.6e}")
    print(f"power_uw = {power:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"flagged_fraction = {result['ovr'].mean():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
