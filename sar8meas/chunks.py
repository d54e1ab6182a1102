"""Chunks of the sine records."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import LSB, MeasurementError
from .injection import conversion_windows
from .spectrum import sndr_db
from .waves import crossings, read_table, sample_at

# An overlap's held top-plate voltage must agree within this, and a residue must exceed it for
# the overlap's codes to be compared. At the sine input's steepest it is a slip of about 11 ps.
OVERLAP_BOUND = LSB / 16

TOPS_COLUMNS = ["v(clk)", "v(xadc.xcore.ckc)", "topdiff"]
DECISIONS = 8

# Consecutive samples of the assembled record lie one period apart within the waves' time grid
SPACING_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Chunk:
    """A span of the long record that one run simulates.

    The run starts at the long record's time warmup / rate, so its first window converts sample
    warmup, which is not judged. It gives the codes of samples first..last, and converts the
    overlap, the next chunk's first sample, once more for the overlap check.
    """

    index: int
    warmup: int
    first: int
    last: int
    overlap: int | None

    @property
    def converted(self):
        """Return the last sample that the run converts and reads."""
        return self.last if self.overlap is None else self.overlap

    @property
    def windows(self):
        """Return the conversion windows the run holds: through the window in which DOUT shows its last sample."""
        return self.converted - self.warmup + 2

    @property
    def periods(self):
        """Return the number of judged periods, those of samples first..last."""
        return self.last - self.first + 1

    def local(self, sample):
        """Return a sample's conversion number in the run, counted from 0 at its warm-up."""
        if not self.warmup <= sample <= self.converted:
            raise MeasurementError(f"chunk {self.index} does not convert sample {sample}")
        return sample - self.warmup

    def shift(self, rate):
        """Return the long record's time at the run's time 0."""
        return self.warmup / rate


def plan(first, count, chunks):
    """Return the chunks that split samples first..first+count-1 into near-equal runs."""
    if not isinstance(chunks, int) or not isinstance(count, int) or not isinstance(first, int):
        raise MeasurementError("chunks, count and first must be integers")
    if first < 1:
        raise MeasurementError(f"first sample {first}: sample 0 is the warm-up and is never judged")
    if not 1 <= chunks <= count:
        raise MeasurementError(f"{chunks} chunks for {count} samples")
    sizes = [count // chunks + (1 if index < count % chunks else 0) for index in range(chunks)]
    result = []
    start = first
    for index, size in enumerate(sizes):
        last = start + size - 1
        overlap = last + 1 if index < chunks - 1 else None
        result.append(Chunk(index, start - 1, start, last, overlap))
        start = last + 1
    return result


def sine_phase(cycles, count, warmup):
    """Return the input's phase in degrees at a chunk's time 0, a whole number of periods into the record."""
    if count < 1 or warmup < 0:
        raise MeasurementError(f"no phase for count {count} and warm-up sample {warmup}")
    return 360.0 * ((cycles * warmup) % count) / count


def chunk_points(points, rate, chunk):
    """Return the noise points of a chunk's windows, on the chunk's time.

    The long record's points hold (time, volts) from time 0, and each window's steps start and
    end at 0 V, so the cut falls where both are 0 V.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise MeasurementError("noise points are not pairs of time and volts")
    windows = conversion_windows(rate, chunk.warmup + chunk.windows)
    begin, end = windows[chunk.warmup][0], windows[-1][1]
    if points[-1, 0] < windows[-1][0]:
        raise MeasurementError(f"noise points end at {points[-1, 0] * 1e9:.2f} ns, before the window of "
                               f"sample {chunk.warmup + chunk.windows - 1}")
    inside = (points[:, 0] >= begin) & (points[:, 0] <= end)
    cut = points[inside]
    if len(cut) and (cut[0, 1] != 0 or cut[-1, 1] != 0):
        raise MeasurementError(f"chunk {chunk.index}: the noise is not 0 V at the cut")
    shifted = cut - [chunk.shift(rate), 0.0]
    return np.vstack([[0.0, 0.0], shifted])


def b_source_lines(name, node, points, hold, per_line=4):
    """Return a B source with a pwl of time through the given points.

    A B source sets no breakpoints. Its pwl extends the last segment beyond the last point, so a
    flat point at time hold ends the list.
    """
    points = np.asarray(points, dtype=float)
    if len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise MeasurementError(f"{name}: pwl times do not increase")
    if not hold > points[-1, 0]:
        raise MeasurementError(f"{name}: hold time {hold} is not after the last point")
    points = np.vstack([points, [hold, points[-1, 1]]])
    pairs = [f"{time:.9e}, {value:.6e}" for time, value in points]
    lines = [f"{name} {node} 0 v=pwl(time,"]
    for index in range(0, len(pairs), per_line):
        tail = "," if index + per_line < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[index:index + per_line]) + tail)
    return "\n".join(lines)


def residues(tops, vdd, begin, end):
    """Return the top plates' difference at each CKC rise between two times: the residues of one conversion."""
    rises = crossings(tops["time"], tops["v(xadc.xcore.ckc)"], 0.5 * vdd, rising=True)
    rises = rises[(rises > begin) & (rises < end)]
    if not len(rises):
        raise MeasurementError(f"no CKC rise between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return sample_at(tops["time"], tops["topdiff"], rises)


def decision_times(tops, vdd, begin, end):
    """Return how long CKC stays high at each of its rises between two times."""
    rises = crossings(tops["time"], tops["v(xadc.xcore.ckc)"], 0.5 * vdd, rising=True)
    falls = crossings(tops["time"], tops["v(xadc.xcore.ckc)"], 0.5 * vdd, rising=False)
    times = []
    for rise in rises[(rises > begin) & (rises < end)]:
        later = falls[falls > rise]
        if not len(later):
            raise MeasurementError(f"CKC does not fall after its rise at {rise * 1e9:.3f} ns")
        times.append(later[0] - rise)
    return np.array(times)


def conversion_bounds(tops, vdd, numbers):
    """Return the CLK fall and the next CLK rise of each of the given conversions of a run.

    Conversion n is the sample taken at the n-th CLK fall of the run, counted from 0.
    """
    falls = crossings(tops["time"], tops["v(clk)"], 0.5 * vdd, rising=False)
    rises = crossings(tops["time"], tops["v(clk)"], 0.5 * vdd, rising=True)
    bounds = []
    for number in numbers:
        if not 0 <= number < len(falls):
            raise MeasurementError(f"conversion {number} asked, {len(falls)} CLK falls found")
        later = rises[rises > falls[number]]
        if not len(later):
            raise MeasurementError(f"no CLK rise after conversion {number}")
        bounds.append((falls[number], later[0]))
    return bounds


def run_residues(tops, vdd, numbers):
    """Return the residues of the given conversions of a run, each between its CLK fall and the next rise."""
    return [residues(tops, vdd, begin, end) for begin, end in conversion_bounds(tops, vdd, numbers)]


def run_decision_times(tops, vdd, numbers):
    """Return the CKC high times of the given conversions of a run."""
    return [decision_times(tops, vdd, begin, end) for begin, end in conversion_bounds(tops, vdd, numbers)]


def comparable(first, second, bound=OVERLAP_BOUND):
    """Return whether two runs of one conversion must give one code: all eight residues beyond bound in both."""
    return all(len(values) == DECISIONS and np.all(np.abs(values) > bound) for values in (first, second))


def overlap_check(sample, earlier, later, codes, bound=OVERLAP_BOUND, times=None):
    """Check one overlap and return lines that describe it.

    earlier and later are the residues of the sample in the chunk that ends with it and in the
    one that starts with it, codes the two codes, and times, if given, the CKC high times of the
    two runs, which are only printed. The held top-plate voltage before cycle 7 is the first
    residue. Fail if it differs by more than bound, or if the codes differ where every residue
    exceeds bound in both runs.
    """
    earlier, later = np.asarray(earlier, dtype=float), np.asarray(later, dtype=float)
    if not len(earlier) or not len(later):
        raise MeasurementError(f"sample {sample}: the overlap has no residues")
    if not np.all(np.isfinite(earlier)) or not np.all(np.isfinite(later)):
        raise MeasurementError(f"sample {sample}: a residue is not finite")
    held = later[0] - earlier[0]
    lines = [f"overlap sample {sample}: held top plates {earlier[0] * 1e3:+.4f} and {later[0] * 1e3:+.4f} mV, "
             f"difference {held * 1e6:+.1f} uV, bound {bound * 1e6:.1f} uV",
             f"overlap sample {sample}: residues {format_residues(earlier)} and {format_residues(later)} mV",
             f"overlap sample {sample}: codes {codes[0]} and {codes[1]}"]
    if times is not None:
        lines.insert(2, f"overlap sample {sample}: CKC high {format_times(times[0])} and {format_times(times[1])} ns")
    if not abs(held) <= bound:
        raise MeasurementError(f"sample {sample}: the held top plates differ by {held * 1e6:+.1f} uV, "
                               f"beyond {bound * 1e6:.1f} uV, so the chunks do not hold the same sample")
    if comparable(earlier, later, bound):
        if codes[0] != codes[1]:
            raise MeasurementError(f"sample {sample}: codes {codes[0]} and {codes[1]} differ with every residue "
                                   f"beyond {bound * 1e6:.1f} uV")
        lines.append(f"overlap sample {sample}: every residue beyond the bound, codes compared and equal")
    else:
        lines.append(f"overlap sample {sample}: a residue within the bound or a decision missing, codes not compared")
    return lines


def format_residues(values):
    """Return residues in mV as text."""
    return " ".join(f"{value * 1e3:+.3f}" for value in values)


def format_times(values):
    """Return times in ns as text."""
    return " ".join(f"{value * 1e9:.3f}" for value in values)


def slowest(durations):
    """Return the longest CKC high time of each decision over a record's full conversions."""
    full = np.array([times for times in durations if len(times) == DECISIONS])
    if not len(full):
        raise MeasurementError("no conversion with all its decisions")
    return full.max(axis=0)


def record_power(powers, periods, count):
    """Return the power over a record from each chunk's power over its own judged periods."""
    powers, periods = np.asarray(powers, dtype=float), np.asarray(periods, dtype=int)
    if len(powers) != len(periods) or not len(powers):
        raise MeasurementError(f"{len(powers)} powers for {len(periods)} chunks")
    if not np.all(np.isfinite(powers)) or np.any(powers <= 0):
        raise MeasurementError("a chunk's power is not positive")
    if np.any(periods < 1) or periods.sum() != count:
        raise MeasurementError(f"the chunks' periods add up to {periods.sum()}, not {count}")
    return float(np.dot(powers, periods) / count)


def assemble(chunks, results, rate):
    """Return the record's conversions, each from the chunk that owns it, on the long record's time.

    Each result holds the conversions 1..converted - warmup of its chunk's run, as read_conversions
    returns them, with their residues under "residues".
    """
    if len(chunks) != len(results) or not chunks:
        raise MeasurementError(f"{len(results)} results for {len(chunks)} chunks")
    record = {key: [] for key in ("sample", "chunk", "sample_time", "read_time", "vdiff", "code", "ovr", "ideal",
                                  "residues", "durations")}
    for chunk, result in zip(chunks, results):
        read = chunk.converted - chunk.warmup
        if any(len(result[key]) != read for key in ("code", "sample_time", "residues", "durations")):
            raise MeasurementError(f"chunk {chunk.index}: {len(result['code'])} conversions read, {read} expected")
        own = slice(chunk.local(chunk.first) - 1, chunk.local(chunk.last))
        record["sample"].extend(range(chunk.first, chunk.last + 1))
        record["chunk"].extend([chunk.index] * chunk.periods)
        for key in ("sample_time", "read_time"):
            record[key].extend(np.asarray(result[key][own]) + chunk.shift(rate))
        for key in ("vdiff", "code", "ovr", "ideal"):
            record[key].extend(result[key][own])
        record["residues"].extend(result["residues"][own])
        record["durations"].extend(result["durations"][own])
    lists = {key: record.pop(key) for key in ("residues", "durations")}
    record = {key: np.array(values) for key, values in record.items()}
    record.update(lists)
    if np.any(np.diff(record["sample"]) != 1):
        raise MeasurementError("the chunks do not give consecutive samples")
    spacing = np.diff(record["sample_time"]) * rate
    if len(spacing) and np.max(np.abs(spacing - 1)) * (1 / rate) > SPACING_TOLERANCE:
        raise MeasurementError(f"sample instants are {np.min(spacing):.4f} to {np.max(spacing):.4f} periods apart, "
                               "so a chunk's shift slipped")
    return record


RECORD_COLUMNS = ["sample", "chunk", "sample_time_ns", "vdiff_mv", "code", "ideal", "ovr", "decisions",
                  *[f"residue{bit}_mv" for bit in range(DECISIONS - 1, -1, -1)],
                  *[f"ckc_high{bit}_ns" for bit in range(DECISIONS - 1, -1, -1)]]


def write_record(path, record):
    """Write a table of the record's conversions with their residues and CKC high times; missing decisions read 0."""
    with open(path, "w") as handle:
        handle.write(" ".join(RECORD_COLUMNS) + "\n")
        for index, sample in enumerate(record["sample"]):
            found = np.asarray(record["residues"][index])[:DECISIONS]
            values, times = np.zeros(DECISIONS), np.zeros(DECISIONS)
            values[:len(found)] = found
            durations = np.asarray(record["durations"][index])[:DECISIONS]
            times[:len(durations)] = durations
            fields = [f"{sample:d}", f"{record['chunk'][index]:d}", f"{record['sample_time'][index] * 1e9:.6f}",
                      f"{record['vdiff'][index] * 1e3:.6f}", f"{record['code'][index]:d}",
                      f"{record['ideal'][index]:d}", f"{record['ovr'][index]:d}", f"{len(found):d}",
                      *(f"{value * 1e3:.6f}" for value in values), *(f"{time * 1e9:.6f}" for time in times)]
            handle.write(" ".join(fields) + "\n")


def read_record(path):
    """Read a table that write_record wrote."""
    columns = read_table(path, RECORD_COLUMNS)
    for name in ("sample", "chunk", "code", "ideal", "ovr", "decisions"):
        if np.any(columns[name] != np.round(columns[name])):
            raise MeasurementError(f"{path}: {name} is not a whole number")
    decisions = columns["decisions"].astype(int)
    if np.any(decisions < 1) or np.any(decisions > DECISIONS):
        raise MeasurementError(f"{path}: a conversion has no decision or more than {DECISIONS}")
    table = np.column_stack([columns[f"residue{bit}_mv"] for bit in range(DECISIONS - 1, -1, -1)]) * 1e-3
    times = np.column_stack([columns[f"ckc_high{bit}_ns"] for bit in range(DECISIONS - 1, -1, -1)]) * 1e-9
    return {
        "sample": columns["sample"].astype(int),
        "code": columns["code"].astype(int),
        "vdiff": columns["vdiff_mv"] * 1e-3,
        "residues": [table[index, :count] for index, count in enumerate(decisions)],
        "durations": [times[index, :count] for index, count in enumerate(decisions)],
    }


def compare_records(single, chunked, cycles):
    """Compare a record run as one with the same record run in chunks; return the SNDR difference and lines.

    Every conversion whose code differs is listed with its residues in both runs.
    """
    if not np.array_equal(single["sample"], chunked["sample"]):
        raise MeasurementError("the two records hold different samples")
    figures = [sndr_db(record["code"], cycles) for record in (single, chunked)]
    difference = figures[1] - figures[0]
    lines = [f"single codes  {' '.join(str(code) for code in single['code'])}",
             f"chunked codes {' '.join(str(code) for code in chunked['code'])}",
             f"SNDR single {figures[0]:.2f} dB, chunked {figures[1]:.2f} dB, difference {difference:+.2f} dB"]
    differing = np.nonzero(single["code"] != chunked["code"])[0]
    for index in differing:
        nearest = min(np.min(np.abs(single["residues"][index])), np.min(np.abs(chunked["residues"][index])))
        lines.append(f"sample {single['sample'][index]}: codes {single['code'][index]} and "
                     f"{chunked['code'][index]}, residues {format_residues(single['residues'][index])} and "
                     f"{format_residues(chunked['residues'][index])} mV, nearest threshold {nearest * 1e6:.1f} uV")
        for name, record in (("single", single), ("chunked", chunked)):
            lines.append(f"sample {single['sample'][index]}: {name} CKC high {format_times(record['durations'][index])} "
                         f"ns, slowest of the record {format_times(slowest(record['durations']))} ns")
    lines.append(f"{len(differing)} of {len(single['code'])} codes differ")
    return difference, differing, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a sine record run as one with the same record in chunks.")
    parser.add_argument("single", help="record table of the single run")
    parser.add_argument("chunked", help="record table of the chunked run")
    parser.add_argument("--cycles", type=int, default=31, help="sine cycles in the record (signal bin)")
    args = parser.parse_args(argv)
    try:
        difference, _, lines = compare_records(read_record(args.single), read_record(args.chunked), args.cycles)
    except MeasurementError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"sndr_difference_db = {difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
