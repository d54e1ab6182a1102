"""sar8 check of the sine benches' injected noise."""

# Run by hand with the environment of a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_VDD). It is not part of the sign-off.

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck  # noqa: E402
from sine import SEED, SPAN  # noqa: E402
from sine_noise import compose, coupling_gain, estimate, seed_of, write_sources  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.injection import FIRST_RISE, OFFSET, conversion_windows, decision_noise, value_at  # noqa: E402
from sar8meas.waves import crossings, read_table, sample_at  # noqa: E402

COLUMNS = ["v(clk)", "v(xadc.xcore.topp)", "v(xadc.xcore.topn)", "v(xadc.xcore.ckc)", "v(xadc.xcore.xbootp.gate)",
           "v(noise_p)", "v(noise_n)"] + [f"v(xadc.d{bit})" for bit in range(7, -1, -1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=16e6, help="sample rate in Hz")
    parser.add_argument("--code", type=int, default=93, help="code whose centre is converted")
    parser.add_argument("--conversions", type=int, default=12, help="conversions in each run")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        # Estimate the noise and measure the coupling gain
        print("check: estimating the comparator noise and the coupling gain")
        with ThreadPoolExecutor(max_workers=2) as pool:
            noise = pool.submit(estimate, folder, header, netlist, vdd, args.rate / 64)
            gain = pool.submit(coupling_gain, folder, header, netlist, args.rate)
            noise_rms, _, _ = noise.result()
            gain, conversion = gain.result()
        rms, points = write_sources(os.path.join(folder, "sine_noise_sources.inc"), args.rate, args.conversions,
                                    noise_rms, gain, SPAN * conversion, seed_of(SEED))
        print(f"check: noise {noise_rms * 1e6:.1f} uV rms, gain {gain:.4e}, sources {rms:.4f} V rms")

        # Run the code centre with and without the sources
        quiet = os.path.join(folder, "sine_quiet_sources.inc")
        with open(quiet, "w") as handle:
            handle.write("vnoisep noise_p 0 0\nvnoisen noise_n 0 0\n")
        params = f"fs={args.rate:.6e} code={args.code} conversions={args.conversions}"

        def run(name, sources):
            deck = compose(f"sar8 noise check, {name}", header, netlist, params, ["sine_check.inc", "sine_body.inc"],
                           f".include {sources}")
            run_deck(os.path.join(folder, name), name, deck)
            return read_table(os.path.join(folder, name, "sine_check_waves.txt"), COLUMNS)

        print(f"check: converting the centre of code {args.code} {args.conversions} times, with and without noise")
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [("noisy", os.path.join(folder, "sine_noise_sources.inc")), ("quiet", quiet)]
            noisy, silent = pool.map(lambda pair: run(*pair), runs)

        # Compare the raw bits late in each window
        windows = conversion_windows(args.rate, args.conversions - 1)
        late = windows[:, 1] - 1e-9
        for bit in range(8):
            column = f"v(xadc.d{bit})"
            levels = [sample_at(table["time"], table[column], late) > 0.5 * vdd for table in (noisy, silent)]
            if np.any(levels[0] != levels[1]):
                raise MeasurementError(f"bit {bit} differs between the runs, so their top plates can't be compared")

        # Find when each sampling switch is off
        falls = crossings(noisy["time"], noisy["v(clk)"], 0.5 * vdd, rising=False)
        gate_falls = crossings(noisy["time"], noisy["v(xadc.xcore.xbootp.gate)"], 0.9, rising=False)
        delays = [gate_falls[gate_falls > fall][0] - fall for fall in falls if np.any(gate_falls > fall)]
        print(f"check: switch gate below 0.9 V {np.min(delays) * 1e12:.0f} to {np.max(delays) * 1e12:.0f} ps after "
              f"CLK crosses VDD/2; first step {(OFFSET + 50e-12) * 1e12:.0f} ps after the edge ends")

        # Compare the injected noise with the intended one
        times, measured = decision_noise(noisy, silent, vdd, FIRST_RISE + 1 / args.rate)
        intended = gain * (value_at(points[0], times) - value_at(points[1], times))
        slope = float(np.dot(measured, intended) / np.dot(intended, intended))
        residue = measured - slope * intended
        print(f"check: {len(times)} decisions from sample 1")
        print(f"check: measured {np.std(measured) * 1e6:.1f} uV rms, intended at the same instants "
              f"{np.std(intended) * 1e6:.1f} uV rms, estimate {noise_rms * 1e6:.1f} uV rms")
        print(f"check: measured over intended, least squares {slope:.4f}, residue {np.std(residue) * 1e6:.1f} uV rms")
        zero = np.sum(intended == 0)
        print(f"check: {zero} decisions fell before the first step of their window")
    except MeasurementError as error:
        print(f"check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
