"""sar8 sine bench."""

import argparse
import io
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck  # noqa: E402
from sine_noise import compose, coupling_gain, estimate, seed_of, source_points, write_points  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.chunks import (  # noqa: E402
    TOPS_COLUMNS, assemble, chunk_points, overlap_check, plan, record_power, run_decision_times,
    run_residues, sine_phase, write_record)
from sar8meas.comparator_noise import read_figures  # noqa: E402
from sar8meas.conversions import WAVE_COLUMNS, read_conversions, report  # noqa: E402
from sar8meas.sine import ideal_sndr_db  # noqa: E402
from sar8meas.spectrum import plot_spectrum, sndr_db  # noqa: E402
from sar8meas.waves import read_table  # noqa: E402

# Record: 64 coherent conversions from sample 1, 31 cycles, 66 conversion windows in the long record
FIRST, COUNT, CYCLES, WINDOWS = 1, 64, 31, 66
SEED = 8

# The sources step only while a conversion may still decide, up to this many times the length
# of the coupling run's conversion after the window opens, and hold their last draw after that.
SPAN = 1.5

# Chunks that run side by side, each on one core. With four, the longest run took 9 minutes of
# one core at slow, and the bench about 10 minutes on free cores.
CHUNKS = 4


def children_cpu():
    """Return the CPU seconds of the finished ngspice runs of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_chunk(folder, header, netlist, rate, chunk, points, vdd):
    """Run one chunk of the record and return its conversions with their residues, its power and the CPU seconds of its run."""
    where = os.path.join(folder, f"chunk{chunk.index + 1}")
    os.makedirs(where, exist_ok=True)
    write_points(os.path.join(where, "sine_noise_sources.inc"), [chunk_points(side, rate, chunk) for side in points])
    params = (f"fs={rate:.6e} windows={chunk.windows} phase={sine_phase(CYCLES, COUNT, chunk.warmup):.9f} "
              f"power_from={chunk.local(chunk.first) + 1} power_to={chunk.local(chunk.last) + 2}")
    deck = compose(f"sar8 sine bench at {rate / 1e6:g} MS/s, chunk {chunk.index + 1}", header, netlist, params,
                   ["sine_record.inc", "sine_body.inc"], f".include {os.path.join(where, 'sine_noise_sources.inc')}")

    # Each chunk runs in a process of its own, so its finished children are this run alone
    before = children_cpu()
    run_deck(where, "sine", deck)
    result, power = read_chunk(where, chunk, vdd)
    return result, power, children_cpu() - before


def read_chunk(where, chunk, vdd):
    """Return a chunk's conversions with their residues and CKC high times, and its power."""
    power = read_figures(os.path.join(where, "sine.log"), ["power_uw"])["power_uw"]
    numbers = range(1, chunk.converted - chunk.warmup + 1)
    result = read_conversions(read_table(os.path.join(where, "sine_waves.txt"), WAVE_COLUMNS), vdd, 1, len(numbers))
    tops = read_table(os.path.join(where, "sine_tops.txt"), TOPS_COLUMNS)
    result["residues"] = run_residues(tops, vdd, numbers)
    result["durations"] = run_decision_times(tops, vdd, numbers)
    return result, power


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--plot", default=None, help="PNG of the spectrum")
    parser.add_argument("--chunks", type=int, default=CHUNKS, help="runs that split the record (1: one long run)")
    parser.add_argument("--jobs", type=int, default=None, help="runs at a time (default: all chunks)")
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
        chunks = plan(FIRST, COUNT, args.chunks)
        jobs = args.jobs or len(chunks)
        if jobs < 1:
            raise MeasurementError(f"{jobs} runs at a time")
        cpu = []

        # Estimate the comparator noise
        print(f"sine: corner {corner}, {args.rate / 1e6:g} MS/s, estimating the comparator noise")
        before = children_cpu()
        noise_rms, _, lines = estimate(folder, header, netlist, vdd, args.rate / COUNT)
        for line in lines:
            print(f"sine: {line}")
        print(f"sine: comparator noise {noise_rms * 1e6:.1f} uV rms, an estimate from .noise")
        after = children_cpu()
        cpu.append(("the noise estimate (two runs)", after - before))

        # Measure the coupling gain and the length of a conversion
        print("sine: measuring the coupling gain")
        gain, conversion = coupling_gain(folder, header, netlist, args.rate)
        print(f"sine: coupling gain {gain:.4e} from each source onto its top plate")
        before, after = after, children_cpu()
        cpu.append(("the coupling run", after - before))

        # Draw the seeded sources of the long record
        span = SPAN * conversion
        rms, points = source_points(args.rate, WINDOWS, noise_rms, gain, span, seed_of(SEED))
        print(f"sine: sources of {rms:.4f} V rms a side, seed {seed_of(SEED)}, stepping for {span * 1e9:.1f} ns "
              f"after each CLK fall (a conversion of sample 1 takes {conversion * 1e9:.1f} ns)")

        # Run the chunks side by side
        for chunk in chunks:
            overlap = f", overlap sample {chunk.overlap}" if chunk.overlap is not None else ""
            print(f"sine: chunk {chunk.index + 1} of {len(chunks)}: samples {chunk.first} to {chunk.last} after "
                  f"warm-up sample {chunk.warmup}{overlap}, from {chunk.shift(args.rate) * 1e9:.3f} ns of the record, "
                  f"input phase {sine_phase(CYCLES, COUNT, chunk.warmup):.3f} degrees, {chunk.windows} windows")
        print(f"sine: running {len(chunks)} chunks, {min(jobs, len(chunks))} at a time")
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_chunk, folder, header, netlist, args.rate, chunk, points, vdd)
                       for chunk in chunks]
            runs = []
            try:
                for chunk, future in zip(chunks, futures):
                    runs.append(future.result())
                    print(f"sine: chunk {chunk.index + 1} done, {runs[-1][2]:.0f} s of CPU")
            except MeasurementError:
                for future in futures:
                    future.cancel()
                raise
        results = [run[0] for run in runs]
        for chunk, run in zip(chunks, runs):
            cpu.append((f"chunk {chunk.index + 1} ({chunk.windows} windows)", run[2]))

        # Check each overlap
        lines = []
        for chunk, nxt, result, following in zip(chunks, chunks[1:], results, results[1:]):
            mine, theirs = chunk.local(chunk.overlap) - 1, nxt.local(nxt.first) - 1
            codes = (result["code"][mine], following["code"][theirs])
            times = (result["durations"][mine], following["durations"][theirs])
            lines += overlap_check(chunk.overlap, result["residues"][mine], following["residues"][theirs], codes,
                                   times=times)

        # Assemble the record and its figures
        record = assemble(chunks, results, args.rate)
        power = record_power([run[1] for run in runs], [chunk.periods for chunk in chunks], COUNT)
        sndr = sndr_db(record["code"], CYCLES)
        sndr_ideal = ideal_sndr_db(record["vdiff"], CYCLES)
        write_record(os.path.join(folder, "sine_record.txt"), record)
        if args.plot:
            plot_spectrum(record["code"], args.plot, f"sar8 sine, {COUNT} conversions, SNDR {sndr:.1f} dB")
            lines.append(f"spectrum written to {args.plot}")
    except MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    text = io.StringIO()
    report(record, text)
    for line, chunk in zip(text.getvalue().splitlines(), record["chunk"]):
        print(f"sine: {line}, chunk {chunk + 1}")
    for line in lines:
        print(f"sine: {line}")
    for chunk, run in zip(chunks, runs):
        print(f"sine: chunk {chunk.index + 1} power {run[1]:.2f} uW over {chunk.periods} periods")
    for what, seconds in cpu:
        print(f"sine: CPU of {what}: {seconds:.1f} s")
    print(f"sine: CPU of all ngspice runs: {sum(seconds for _, seconds in cpu) / 60:.1f} minutes")
    print(f"comparator_noise_uv = {noise_rms * 1e6:.2f}")
    print(f"coupling_gain = {gain:.6e}")
    print(f"power_uw = {power:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_ideal_db = {sndr_ideal:.2f}")
    print(f"flagged_fraction = {record['ovr'].mean():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
