"""Figures of the near-threshold bench."""

import numpy as np

from . import LSB, MeasurementError
from .conversions import WAVE_COLUMNS, logic_level, read_conversions
from .waves import crossings, read_table, sample_at

MID, QUARTER, FLAG_EDGE = "mid", "quarter", "flag_edge"
LABELS = {
    MID: "mid-scale threshold, shortest timer",
    QUARTER: "quarter-scale threshold, shortest timer",
    FLAG_EDGE: "flag 7 edge, nominal timer",
}

# Search: ideal input, bit cycle under test, TSEL1 (0 shortest, 1 nominal)
SEARCHES = {
    MID: (0.0, 7, 0),
    QUARTER: (-64 * LSB, 6, 0),
    FLAG_EDGE: (0.0, 7, 1),
}

# The back end leaves reset at the second CLK rise, so the sample at the second falling edge
# is the first that reaches DOUT. Every run probes that sample.
SAMPLE = 1

# Raw latches are read at a fixed time after the cycle under test of that sample has ended.
# A search step stops just after it; a final conversion runs on until DOUT shows the sample.
PROBE_TIME = {7: 81e-9, 6: 84e-9}
FINAL_STOP = 196e-9

# Final bracket width, start radius around the estimate, and the step limit of a search
RESOLUTION = 0.95e-6
RADIUS = 15e-6
STEP_LIMIT = 30

# Probes nearest the bracket that the decision-time fit takes, and the distance of the
# next probes from the fitted threshold, in RESOLUTION
FIT_POINTS = 6
GUARD = 0.47

# The comparator input is averaged over this window before its clock rises, since the top
# plates still ring by a few microvolts from one time point to the next.
RESIDUE_WINDOW = 100e-12

# Raw nodes of the core
CORE = "v(xadc.xcore.{})"
COMMON_COLUMNS = [CORE.format(node) for node in ("ckc", "valid", "tout", "topp", "topn")]


def cycle_columns(cycle):
    """Return the bit latch rails, flag and state of a bit cycle."""
    return f"v(xadc.d{cycle})", CORE.format(f"bm{cycle}"), f"v(xadc.f{cycle})", CORE.format(f"s{cycle}")


def saved_columns():
    """Return every vector that a run saves, in order."""
    columns = [name for name in WAVE_COLUMNS]
    for cycle in sorted(PROBE_TIME, reverse=True):
        columns += cycle_columns(cycle)
    return columns + COMMON_COLUMNS


def edges_between(time, signal, level, rising, start, end):
    """Return the crossings of one direction inside (start, end)."""
    found = crossings(time, signal, level, rising)
    return found[(found > start) & (found < end)]


def read_probe(path, vdd, cycle):
    """Return the raw decision, flag and timing of a bit cycle of the sample that DOUT shows.

    The result holds decision (bit latch), flag, residue (top-plate difference just before
    the comparator clock rises), decide_s (comparator clock rise to VALID rise), high_s (comparator
    clock high time) and timer_s (comparator clock rise to timer output rise, or None).
    """
    bit, complement, flag, state = cycle_columns(cycle)
    columns = read_table(path, ["v(clk)", bit, complement, flag, state, *COMMON_COLUMNS])
    time = columns["time"]
    probe = PROBE_TIME[cycle]
    if time[-1] < probe:
        raise MeasurementError(f"{path}: run ends at {time[-1] * 1e9:.2f} ns, before the probe at {probe * 1e9:.1f} ns")
    half = 0.5 * vdd

    # find the sample and the cycle under test
    falls = crossings(time, columns["v(clk)"], half, rising=False)
    if len(falls) <= SAMPLE:
        raise MeasurementError(f"{path}: {len(falls)} CLK falls before the probe, sample {SAMPLE} not taken")
    sample = falls[SAMPLE]
    ends = edges_between(time, columns[state], half, False, sample, probe)
    if len(ends) == 0:
        raise MeasurementError(f"{path}: cycle {cycle} of sample {SAMPLE} had not ended at {probe * 1e9:.1f} ns")
    end = ends[0]
    starts = crossings(time, columns[state], half, rising=True)
    start = max(sample, starts[starts < end][-1]) if np.any(starts < end) else sample
    ckc = columns[CORE.format("ckc")]
    rises = edges_between(time, ckc, half, True, start, end)
    if len(rises) != 1:
        raise MeasurementError(f"{path}: {len(rises)} comparator clock rises in cycle {cycle}, 1 expected")
    rise = rises[0]
    valid = edges_between(time, columns[CORE.format("valid")], half, True, rise, end)
    falls_ckc = edges_between(time, ckc, half, False, rise, end)
    if len(valid) == 0 or len(falls_ckc) == 0:
        raise MeasurementError(f"{path}: cycle {cycle} ended without a decision")
    timer = edges_between(time, columns[CORE.format("tout")], half, True, rise, falls_ckc[0])

    # read the latches at the probe time
    levels = [sample_at(time, columns[name], [probe]) for name in (bit, complement, flag)]
    decision = int(logic_level(levels[0], vdd, bit)[0])
    other = int(logic_level(levels[1], vdd, complement)[0])
    if decision == other:
        raise MeasurementError(f"{path}: both rails of bit latch {cycle} are {decision}")
    window = np.linspace(rise - RESIDUE_WINDOW, rise, 21)
    residue = np.mean(sample_at(time, columns[CORE.format("topp")] - columns[CORE.format("topn")], window))
    return {
        "decision": decision,
        "flag": int(logic_level(levels[2], vdd, flag)[0]),
        "residue": float(residue),
        "decide_s": float(valid[0] - rise),
        "high_s": float(falls_ckc[0] - rise),
        "timer_s": float(timer[0] - rise) if len(timer) else None,
    }


def read_final(path, vdd, cycle):
    """Return the probe of a final conversion with its code, OVR and ideal code."""
    result = read_probe(path, vdd, cycle)
    conversion = read_conversions(read_table(path, WAVE_COLUMNS), vdd, SAMPLE, 1)
    result.update(
        code=int(conversion["code"][0]),
        ovr=int(conversion["ovr"][0]),
        ideal=int(conversion["ideal"][0]),
        input=float(conversion["vdiff"][0]),
    )
    return result


def below_edge(label, probe):
    """Return True when a probe lies below the threshold or edge that a search looks for.

    A threshold search is steered by the raw bit. The flag-edge search looks for the upper
    end of the flagged range, so an input below the threshold or one that sets flag 7 lies
    below that edge.
    """
    if label == FLAG_EDGE:
        return probe["decision"] == 0 or probe["flag"] == 1
    return probe["decision"] == 0


class Search:
    """Bracket search of one threshold or edge, started from an estimate.

    Until both sides have been seen, the estimate is the input at which the comparator input
    (the top-plate difference just before the comparator clock rises) is zero, and each end of
    the bracket is brought within a reach of it, RADIUS at the start and 4 times wider after each
    probe that lands on the wrong side. Where another search lends its fitted law (borrowed),
    the latest decision gives the distance to the threshold instead, and the reach is that
    distance; at quarter scale the top plates still settle after the comparator clock rises, so
    the comparator input misses the threshold there by hundreds of microvolts. Then the decision times give the estimate: a fit of
    t = a - tau ln|vd - threshold| to the probes nearest the bracket, and the next probes sit
    0.47 RESOLUTION either side of it. Where the fit is not possible, or the bracket did not halve
    over the last two rounds, the bracket is halved. Each round returns one or two inputs, which
    may run side by side.
    """

    def __init__(self, label, ideal, borrowed=None):
        self.label = label
        self.ideal = ideal
        self.borrowed = borrowed
        self.points = []
        self.reach = {True: 0, False: 0}
        self.aims = {}
        self.widths = []

    def add(self, vd, probe):
        """Record a step, and widen the reach of a side that was missed."""
        below = below_edge(self.label, probe)
        self.points.append((vd, below, probe["residue"], probe.get("decide_s"), probe.get("flag", 0)))
        aim = self.aims.pop(vd, None)
        if aim is not None and aim != below:
            self.reach[aim] += 1

    @property
    def low(self):
        below = [point[0] for point in self.points if point[1]]
        return max(below) if below else None

    @property
    def high(self):
        above = [point[0] for point in self.points if not point[1]]
        return min(above) if above else None

    def estimate(self):
        """Return the input at which the comparator input is zero.

        A slope far from 1 comes from probes too close for the settling left on the top
        plates, and is replaced by 1. The estimate only steers the search.
        """
        nearest = sorted(self.points, key=lambda point: abs(point[2]))
        vd, residue = nearest[0][0], nearest[0][2]
        slope = 1.0
        for point in nearest[1:]:
            if point[0] != vd:
                slope = (point[2] - residue) / (point[0] - vd)
                break
        if not 0.5 <= slope <= 2:
            slope = 1.0
        return vd - residue / slope

    def fitted(self, low, high):
        """Return the threshold, a and tau that best fit the decision times, or None.

        The fit takes the FIT_POINTS probes nearest the bracket. It needs three of them with a
        decision time, and a tau between 5 and 200 ps. A flag-edge search that has seen a flag
        takes no fit, since the flag edge is not where the decision time diverges.
        """
        points = list(self.points)
        centre = 0.5 * (low + high)
        if self.label == FLAG_EDGE and any(point[4] for point in points):
            return None
        usable = [point for point in points if point[3] is not None and np.isfinite(point[3])]
        usable = sorted(usable, key=lambda point: abs(point[0] - centre))[:FIT_POINTS]
        if len(usable) < 3:
            return None
        inputs = np.array([point[0] for point in usable])
        times = np.array([point[3] for point in usable])
        width = high - low
        best = None
        for threshold in np.linspace(low + 1e-3 * width, high - 1e-3 * width, 401):
            design = np.column_stack([np.ones_like(inputs), -np.log(np.abs(inputs - threshold))])
            solution, _, _, _ = np.linalg.lstsq(design, times, rcond=None)
            error = float(np.sum((design @ solution - times) ** 2))
            if best is None or error < best[0]:
                best = (error, float(threshold), float(solution[0]), float(solution[1]))
        if not 5e-12 <= best[3] <= 200e-12:
            return None
        return best[1:]

    def law(self):
        """Return a and tau of t = a - tau ln|vd - threshold| once a bracket is fitted, or None."""
        low, high = self.low, self.high
        if low is None or high is None or not low < high:
            return None
        fit = self.fitted(low, high)
        return None if fit is None else fit[1:]

    def distance(self):
        """Return the input and the distance to the threshold that the borrowed law gives, or None.

        The probe that decided last stands nearest the threshold, so its time gives the distance.
        """
        law = self.borrowed() if self.borrowed is not None else None
        timed = [point for point in self.points if point[3] is not None and np.isfinite(point[3])]
        if self.label == FLAG_EDGE and any(point[4] for point in timed):
            return None
        if law is None or not timed:
            return None
        vd, below, _, decide, _ = max(timed, key=lambda point: point[3])
        a, tau = law
        return vd, below, float(np.exp((a - decide) / tau))

    def next_inputs(self):
        """Return the next one or two inputs to probe, or [] when the bracket is narrow enough."""
        if not self.points:
            return [self.ideal]
        low, high = self.low, self.high
        if low is not None and high is not None:
            if low > high:
                raise MeasurementError(f"{self.label}: a probe at {high:+.9e} V lies above one at {low:+.9e} V")
            if high - low <= RESOLUTION:
                return []
        if len(self.points) >= STEP_LIMIT:
            raise MeasurementError(f"{self.label}: no bracket after {STEP_LIMIT} steps")

        # bring each end within reach of the estimate
        if low is None or high is None:
            centre, radius = self.estimate(), RADIUS
            found = self.distance()
            if found is not None:
                vd, below, distance = found
                centre = vd + distance if below else vd - distance
                radius = max(RADIUS, distance)
            if low is not None:
                centre = max(centre, low)
            if high is not None:
                centre = min(centre, high)
            inputs = []
            for below, end, sign in ((True, low, -1), (False, high, 1)):
                reach = radius * 4 ** self.reach[below]
                if end is None or abs(end - centre) > 1.01 * reach:
                    vd = centre + sign * reach
                    self.aims[vd] = below
                    inputs.append(vd)
            if inputs:
                return inputs

        # close in on the fitted threshold, or halve the bracket
        width = high - low
        self.widths.append(width)
        fit = self.fitted(low, high)
        threshold = None if fit is None else fit[0]
        stalled = len(self.widths) >= 3 and width > 0.5 * self.widths[-3]
        if threshold is None or stalled:
            return [0.5 * (low + high)]
        guard = GUARD * RESOLUTION
        inputs = [vd for vd in (threshold - guard, threshold + guard) if low < vd < high]
        return inputs or [0.5 * (low + high)]


def figures(finals, tight):
    """Return report lines and the figures (bracket, missed flags, worst error) of the finals.

    finals maps (label, side) to the input and record of each final conversion, side 0 below
    and side 1 above. tight maps (label, side) of the mid- and quarter-scale finals to the
    record of the same run at tighter tolerances. A final on the wrong side of its threshold,
    a missing or moved tight repeat, or a flag-edge pair that does not bound the edge fails
    the bench. Where flag 7 sets at no input, the flag-edge search ends at the threshold, and
    its pair is two unflagged conversions either side of it.
    """
    lines, errors, missed = [], [], 0
    for label in (MID, QUARTER, FLAG_EDGE):
        for side in (0, 1):
            if (label, side) not in finals:
                raise MeasurementError(f"no final conversion {'above' if side else 'below'} the {LABELS[label]}")
    for (label, side), (vd, record) in sorted(finals.items()):
        name = f"{label} {'above' if side else 'below'}"
        errors.append(abs(record["code"] - record["ideal"]))
        lines.append(
            f"{name}: input {vd * 1e6:+.4f} uV, raw bit {record['decision']}, flag {record['flag']}, "
            f"code {record['code']}, ideal {record['ideal']}, OVR {record['ovr']}"
        )
        if label == FLAG_EDGE:
            if side == 1 and (record["flag"], record["decision"]) != (0, 1):
                raise MeasurementError(f"{name}: raw bit {record['decision']} and flag {record['flag']} lie inside the edge")
            if side == 0 and (record["flag"], record["decision"]) == (0, 1):
                raise MeasurementError(f"{name}: raw bit 1 and flag 0 lie outside the edge")
            if side == 0 and record["flag"] == 0:
                lines.append(f"{name}: flag 7 set at no input probed, so its range lies inside the threshold bracket")
            continue
        if record["decision"] != side:
            raise MeasurementError(f"{name}: the raw bit decided {record['decision']}")
        missed += record["flag"] == 0 or record["ovr"] == 0
        if (label, side) not in tight:
            raise MeasurementError(f"{name}: no repeat at tighter tolerances")
        repeat = tight[(label, side)]
        lines.append(f"{name} at tighter tolerances: raw bit {repeat['decision']}, flag {repeat['flag']}")
        if (repeat["decision"], repeat["flag"]) != (record["decision"], record["flag"]):
            raise MeasurementError(f"{name}: the raw bit or flag moved when the tolerances were tightened")
    widths = []
    for label in (MID, QUARTER, FLAG_EDGE):
        low, high = finals[(label, 0)][0], finals[(label, 1)][0]
        if not high > low:
            raise MeasurementError(f"{LABELS[label]}: bracket [{low:+.9e}, {high:+.9e}] V is empty or reversed")
        lines.append(f"{LABELS[label]} in [{low * 1e6:+.4f}, {high * 1e6:+.4f}] uV, width {(high - low) * 1e6:.4f} uV")
        if label != FLAG_EDGE:
            widths.append(high - low)
    values = [
        ("bracket_uv", f"{max(widths) * 1e6:.4f}"),
        ("missed_flags", f"{missed:d}"),
        ("max_error_lsb", f"{int(max(errors)):d}"),
    ]
    return lines, values
