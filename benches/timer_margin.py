"""sar8 timer margin bench."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck, signoff_environment  # noqa: E402
from sar8meas import LSB, MeasurementError  # noqa: E402
from sar8meas.timing import (  # noqa: E402
    FIT_MAGNITUDES,
    LARGE_INPUT,
    SMALL_INPUT,
    cycle_edges,
    fit_regeneration,
    flag_margins,
)
from sar8meas.waves import crossings, read_table, sample_at  # noqa: E402

SETTINGS = ("00", "10")
FIT = tuple(sign * magnitude for magnitude in FIT_MAGNITUDES for sign in (1, -1))
INPUTS = FIT + (LSB, LARGE_INPUT)
SAMPLES = 12
TIGHT = "reltol=1e-5 vntol=1e-10 abstol=1e-15"
LOOSE = "reltol=1e-3"
PULSE_STEPS = 10

# skywaterpdk makes ngspice skip netlist checks that take most of the set-up of a loop deck
DEFINES = ("skywaterpdk",)
PULSE_RANGE = (0.0, 200e-12)

# Cycles and stop times
# CLK falls at 0.3 ns and each loop decides its input in cycle 7, then in cycle 6, which is
# read: it follows a decision of the same sign after the loop's own CKC low time. The held loops
# raise VALID once, 3.2 ns after CLK falls, when the shortest timer's ramp has run out, so cycle 6
# times each ramp after the loop's shortest precharge. At slow cycle 6 of a 0.2 mV decision ends
# at 7.0 ns and the held TSEL 10 timer fires at 7.7 ns, the latest of the locked and crossed
# corners that were run. A 5 ps step moved no edge of cycle 6 by more than 0.2 ps against a 2 ps
# step at tt.
CLK_FALL = 0.3e-9
HOLD_VALID = 3.2e-9
LOOP_TRAN = "5p 8n"
HOLD_TRAN = "5p 8.5n"

# The mismatch samples read cycle 7 alone, which ends by 2.7 ns at slow.
MISMATCH_TRAN = "5p 4n"

HEAD = """* sar8 timer margin loops
{seed}.include {header}
.include {netlist}

* supply
* VSS is the ground node itself: a 0 V source there stopped the first time step at slow with
* the extracted cells (time step too small on its branch).
vsup vdd 0 {{vdd}}
vcm cm 0 0.9

* sample clock, 50 ohm and 100 ps edges, falling at 0.3 ns
vclk clks 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.4n 0)
"""

# Bit latch gates, from the bit latch schematic: DP and DM 1.07 um of gate each, VALID and S 0.84 um
LOOP = """
* loop {index}: {about}
rclk{index} clks clk{index} 50
cwclk{index} clk{index} 0 15f
{inputs}
xcmp{index} inp{index} inn{index} ckc{index} dp{index} dm{index} {comparator_valid} vdd 0 sar_comparator
xclk{index} clk{index} valid{index} ckc{index} s7_{index} s6_{index} s5_{index} s4_{index} s3_{index} s2_{index}
+ s1_{index} s0_{index} done{index} rstl{index} vdd 0 sar_clkgen
cbitdp{index} dp{index} 0 14f
cbitdm{index} dm{index} 0 14f
cbitvalid{index} valid{index} 0 11f
cwckc{index} ckc{index} 0 20f
cwvalid{index} valid{index} 0 15f
cwdp{index} dp{index} 0 10f
cwdm{index} dm{index} 0 10f
cwrstl{index} rstl{index} 0 30f
cws7_{index} s7_{index} 0 11f
cws6_{index} s6_{index} 0 11f
cws5_{index} s5_{index} 0 11f
cws4_{index} s4_{index} 0 11f
cws3_{index} s3_{index} 0 11f
cws2_{index} s2_{index} 0 11f
cws1_{index} s1_{index} 0 11f
cws0_{index} s0_{index} 0 11f
"""

TIMED = """rsel{index}a tsel{index}a {level1} 1k
rsel{index}b tsel{index}b {level0} 1k
xtim{index} ckc{index} tsel{index}a tsel{index}b tout{index} vdd 0 sar_timer
xfl{index}_7 tout{index} ckc{index} s7_{index} rstl{index} f7_{index} vdd 0 sar_flaglatch
xfl{index}_6 tout{index} ckc{index} s6_{index} rstl{index} f6_{index} vdd 0 sar_flaglatch
xfl{index}_5 tout{index} ckc{index} s5_{index} rstl{index} f5_{index} vdd 0 sar_flaglatch
xfl{index}_4 tout{index} ckc{index} s4_{index} rstl{index} f4_{index} vdd 0 sar_flaglatch
xfl{index}_3 tout{index} ckc{index} s3_{index} rstl{index} f3_{index} vdd 0 sar_flaglatch
xfl{index}_2 tout{index} ckc{index} s2_{index} rstl{index} f2_{index} vdd 0 sar_flaglatch
xfl{index}_1 tout{index} ckc{index} s1_{index} rstl{index} f1_{index} vdd 0 sar_flaglatch
cwtout{index} tout{index} 0 10f
cwf7_{index} f7_{index} 0 6f
cwf6_{index} f6_{index} 0 6f
"""

# A fit loop only decides, so its timer and flag latches are their gates: 23 fF on CKC and
# 2.7 fF on each state line
LUMPED = """cgates{index} ckc{index} 0 23f
cgates7_{index} s7_{index} 0 2.7f
cgates6_{index} s6_{index} 0 2.7f
cgates5_{index} s5_{index} 0 2.7f
cgates4_{index} s4_{index} 0 2.7f
cgates3_{index} s3_{index} 0 2.7f
cgates2_{index} s2_{index} 0 2.7f
cgates1_{index} s1_{index} 0 2.7f
"""

# Inputs through 100 ohm onto the sampling capacitance
DECIDED = """vdp{index} pa{index} cm dc {half:.6e}
vdn{index} na{index} cm dc {minus:.6e}
rsp{index} pa{index} inp{index} 100
rsn{index} na{index} inn{index} 100
xcp{index} inp{index} 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcn{index} inn{index} 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1"""

# Held loop: a 300 ohm driver stands in for the comparator's VALID gate and decides cycle 7 only
HELD = DECIDED + """
vhold{index} holds{index} 0 pwl(0 0 {rise:.4e} 0 {rise_end:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall_end:.4e} 0)
rhold{index} holds{index} valid{index} 300
cownvalid{index} cvalid{index} 0 15f"""

TAIL = """
.options {options} bypass=1 klu
.save {saved}
.tran {tran}

.control
set num_threads=1
run

* time steps and time of the run
rusage tranpoints accept rejected trantime

set wr_singlescale
set wr_vecnames
wrdata {table} {saved}
.endc
.end
"""

# Mismatch samples
# A decision sample is a fit loop at 64 LSB, and a timer sample the timer after a copy of the
# clock generator's CKC driver (PMOS 3 um, NMOS 5 um), with the comparator's and flag latches'
# gates and the wire on its CKC (50 fF). The kit's models take about 1 MB a MOS in ngspice, so a
# sample holds only the cells whose spread it measures.
TIMER_SAMPLE = """
* timer sample {index}
xdrvp{index} tck{index} tckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn{index} tck{index} tckb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtim{index} tck{index} 0 0 tout{index} vdd 0 sar_timer
ctck{index} tck{index} 0 50f
ctout{index} tout{index} 0 25f
"""

# ngspice keeps the first seed that it reads, so a deck of samples sets its own ahead of the
# run's header, from the header's seed, and no two decks of a run draw the same values.
MISMATCH = """
* mismatch draws
.param MC_MM_SWITCH=1
"""
SEED_LINE = "* seed of this deck\n.option seed={seed}\n"

# Loops in each deck, since every fit loop or decision sample holds about 300 MOS
LOOPS_PER_DECK = 4
DECISIONS_PER_DECK = 3


def say(text):
    """Report progress."""
    print(f"timer_margin: {text}", flush=True)


def setting_levels(setting):
    """Return the nodes that hold TSEL1 and TSEL0 at a setting."""
    return ("vdd" if setting[0] == "1" else "0", "vdd" if setting[1] == "1" else "0")


def loop_deck(header, netlist, loops, tran=LOOP_TRAN, table="loops.txt"):
    """Return a deck of loops.

    Each loop is (volts, setting, held): its comparator's input, its timer's setting (None for a
    fit loop, which has none), and for a held loop the time for which the stand-in VALID is
    high, else None.
    """
    parts = [HEAD.format(header=header, netlist=netlist, seed="")]
    saved = []
    for index, (volts, setting, held) in enumerate(loops):
        if held is None:
            about = f"{volts:.4g} V" + ("" if setting is None else f" at TSEL {setting}")
            inputs_text = DECIDED.format(index=index, half=volts / 2, minus=-volts / 2)
            comparator_valid = f"valid{index}"
        else:
            about = f"held, TSEL {setting}"
            rise = CLK_FALL + HOLD_VALID
            inputs_text = HELD.format(index=index, half=volts / 2, minus=-volts / 2, rise=rise, rise_end=rise + 50e-12,
                                      fall=rise + held, fall_end=rise + held + 50e-12)
            comparator_valid = f"cvalid{index}"
        parts.append(LOOP.format(index=index, about=about, inputs=inputs_text, comparator_valid=comparator_valid))
        saved += [f"v(ckc{index})", f"v(valid{index})", f"v(dp{index})"]
        if setting is None:
            parts.append(LUMPED.format(index=index))
        else:
            level1, level0 = setting_levels(setting)
            parts.append(TIMED.format(index=index, level1=level1, level0=level0))
            saved += [f"v(tout{index})", f"v(f7_{index})", f"v(f6_{index})"]
    parts.append(TAIL.format(saved=" ".join(saved), options=TIGHT, tran=tran, table=table))
    return "".join(parts)


def read_loops(path, vdd, settings):
    """Return the edges of cycles 7 and 6 of each loop, its decision in the last, and the flags set.

    settings holds each loop's timer setting, None where it has no timer.
    """
    names = [f"v({node}{k})" for k, _ in enumerate(settings) for node in ("ckc", "valid", "dp")]
    names += [f"v({node})" for k, setting in enumerate(settings) if setting is not None
              for node in (f"tout{k}", f"f7_{k}", f"f6_{k}")]
    table = read_table(path, names)
    time, half = table["time"], vdd / 2
    loops = []
    for k, setting in enumerate(settings):
        ckc = table[f"v(ckc{k})"]
        tout = ckc * 0 if setting is None else table[f"v(tout{k})"]
        waves = (time, ckc, table[f"v(valid{k})"], tout)
        first = cycle_edges(*waves, half, 0)
        second = cycle_edges(*waves, half, 1) if crossings(time, ckc, half, True).size > 1 else None
        last = second if second is not None else first
        decided = last["ckc_fall"] if last["ckc_fall"] is not None else time[-1]
        flags = [] if setting is None else [bit for bit in (7, 6) if table[f"v(f{bit}_{k})"][-1] > half]
        loops.append({
            "first": first,
            "second": second,
            "positive": bool(sample_at(time, table[f"v(dp{k})"], decided) > half),
            "flags": flags,
        })
    return loops


def header_seed(header):
    """Return the seed that the run's model header sets."""
    try:
        text = open(header).read()
    except OSError as error:
        raise MeasurementError(f"{header}: {error}") from None
    found = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"{header}: the run's header sets no seed")
    return int(found[0])


def sample_deck(header, netlist, kind, seed, count, table):
    """Return a deck of count mismatch samples of one kind, decision (with its CKC fall) or timer."""
    parts = [HEAD.format(header=header, netlist=netlist, seed=SEED_LINE.format(seed=seed)), MISMATCH]
    if kind == "timer":
        parts.append("\n* CKC of the timer samples, rising as the clock generator's CKCB falls\n"
                     "vtckb tckb 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)\n")
    for index in range(count):
        if kind == "decision":
            inputs = DECIDED.format(index=index, half=LARGE_INPUT / 2, minus=-LARGE_INPUT / 2)
            parts.append(LOOP.format(index=index, about="64 LSB sample", inputs=inputs, comparator_valid=f"valid{index}"))
            parts.append(LUMPED.format(index=index))
        else:
            parts.append(TIMER_SAMPLE.format(index=index))
    nodes = ("ckc", "valid", "dp") if kind == "decision" else ("tck", "tout")
    saved = " ".join(f"v({node}{k})" for k in range(count) for node in nodes)
    parts.append(TAIL.format(saved=saved, options=LOOSE, tran=MISMATCH_TRAN, table=table))
    return "".join(parts)


def read_samples(path, vdd, kind, count):
    """Return the CKC fall after CKC rise of each decision sample, or each timer sample's delay."""
    nodes = ("ckc", "valid", "dp") if kind == "decision" else ("tck", "tout")
    table = read_table(path, [f"v({node}{k})" for k in range(count) for node in nodes])
    time, half = table["time"], vdd / 2
    times = []
    for k in range(count):
        if kind == "decision":
            cycle = cycle_edges(time, table[f"v(ckc{k})"], table[f"v(valid{k})"], table[f"v(ckc{k})"], half, 0)
            if cycle["ckc_fall"] is None or sample_at(time, table[f"v(dp{k})"], cycle["ckc_fall"]) < half:
                raise MeasurementError(f"mismatch sample {k} did not decide 64 LSB in cycle 7")
            times.append(cycle["ckc_fall"] - cycle["ckc_rise"])
        else:
            timer = cycle_edges(time, table[f"v(tck{k})"], table[f"v(tout{k})"], table[f"v(tout{k})"], half, 0)
            if timer["tout"] is None:
                raise MeasurementError(f"timer sample {k} did not fire")
            times.append(timer["tout"] - timer["ckc_rise"])
    return times


def pulse_deck(header, netlist, overlaps, seed=None):
    """Return a deck of flag latches, each driven as the flag latch bench drives its latch.

    Each latch sees its own overlap of TOUT with CKC. The other six latches of the converter
    are a lumped load here: 8 fF on TOUT and CKC, 2 fF on RSTL.
    """
    seed_line = "" if seed is None else SEED_LINE.format(seed=seed)
    parts = [f"* sar8 flag latch setting overlap\n{seed_line}.include {header}\n.include {netlist}\n",
             "vsup vdd 0 {vdd}\n"]
    if seed is not None:
        parts.append(MISMATCH)
    for index, overlap in enumerate(overlaps):
        parts.append(f"""
* latch {index}, overlap {overlap * 1e12:.2f} ps at the sources
vtout{index} toutsource{index} 0 pwl(0 0 3n 0 3.05n {{vdd}} {3.15e-9 + overlap:.6e} {{vdd}} {3.2e-9 + overlap:.6e} 0)
vckc{index} ckcsource{index} 0 pwl(0 0 2n 0 2.05n {{vdd}} {3e-9 + overlap:.6e} {{vdd}} {3.05e-9 + overlap:.6e} 0)
vs{index} ssource{index} 0 pwl(0 0 1.5n 0 1.55n {{vdd}} 5n {{vdd}} 5.05n 0)
vrstl{index} rstlsource{index} 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
rtout{index} toutsource{index} tout{index} 500
rckc{index} ckcsource{index} ckc{index} 300
rs{index} ssource{index} s{index} 1k
rrstl{index} rstlsource{index} rstl{index} 500
xdut{index} tout{index} ckc{index} s{index} rstl{index} f{index} vdd 0 sar_flaglatch
cf{index} f{index} 0 6f
ctout{index} tout{index} 0 18f
cckc{index} ckc{index} 0 28f
crstl{index} rstl{index} 0 22f
""")
    saved = " ".join(f"v(tout{k}) v(ckc{k}) v(f{k})" for k in range(len(overlaps)))
    parts.append(TAIL.format(saved=saved, options=TIGHT if seed is None else LOOSE, tran="1p 6.5n 0 5p",
                             table="pulses.txt"))
    return "".join(parts)


def read_pulses(path, vdd, count):
    """Return the overlap at the pins of each latch and whether it set."""
    names = [f"v({node}{k})" for k in range(count) for node in ("tout", "ckc", "f")]
    table = read_table(path, names)
    time, half = table["time"], vdd / 2
    results = []
    for k in range(count):
        rises = crossings(time, table[f"v(tout{k})"], half, True)
        falls = crossings(time, table[f"v(ckc{k})"], half, False)
        if rises.size != 1 or falls.size != 1:
            raise MeasurementError(f"flag latch {k}: TOUT rose {rises.size} times and CKC fell {falls.size} times")
        results.append((falls[0] - rises[0], table[f"v(f{k})"][-1] > 0.9 * vdd))
    return results


def shortest_pulses(folder, header, netlist, vdd, count, seed=None):
    """Bisect the shortest setting overlap of count latches, and return it at the pins of each.

    With a seed the latches are mismatch samples, which every step of the bisection draws alike.
    """
    low = np.full(count, PULSE_RANGE[0])
    high = np.full(count, PULSE_RANGE[1])
    shortest = np.full(count, np.nan)
    for step, probe in enumerate([high, low] + [None] * PULSE_STEPS):
        overlaps = (low + high) / 2 if probe is None else probe
        run_deck(folder, "pulses", pulse_deck(header, netlist, overlaps, seed), DEFINES)
        results = read_pulses(os.path.join(folder, "pulses.txt"), vdd, count)
        pins = np.array([pin for pin, _ in results])
        is_set = np.array([flag for _, flag in results])
        if step == 0:
            if not is_set.all():
                raise MeasurementError("a flag latch was not set by a 200 ps overlap")
            shortest = pins
        elif step == 1:
            if is_set.any():
                raise MeasurementError("a flag latch was set with no overlap")
        else:
            high = np.where(is_set, overlaps, high)
            low = np.where(is_set, low, overlaps)
            shortest = np.where(is_set, pins, shortest)
    return shortest


def spread_of(values):
    """Return the sample standard deviation of a list of times."""
    return float(np.std(values, ddof=1))


class Bench:
    """The decks of one corner, run one after another.

    The kit's models take about 1 MB a MOS in ngspice, so no deck holds more than about 1,200
    MOS, and the bench never runs two at once: the sine records' chunks beside it take about
    0.9 GB each.
    """

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd

    def run(self, name, text):
        folder = os.path.join(self.folder, name)
        run_deck(folder, name, text, DEFINES)
        return os.path.join(folder, name + ".txt")

    def loops(self, loops, name, tran=LOOP_TRAN):
        path = self.run(name, loop_deck(self.header, self.netlist, loops, tran=tran, table=name + ".txt"))
        return read_loops(path, self.vdd, [setting for _, setting, _ in loops])

    def mismatch(self, kind, name, seed, count):
        path = self.run(name, sample_deck(self.header, self.netlist, kind, seed, count, name + ".txt"))
        return read_samples(path, self.vdd, kind, count)

    def pulses(self, seed=None):
        folder = os.path.join(self.folder, "pulses" if seed is None else "pulses_mismatch")
        return shortest_pulses(folder, self.header, self.netlist, self.vdd, 1 if seed is None else SAMPLES, seed)


def timer_delays(held):
    """Return each held loop's timer delay after the loop's own precharge, and after the long one of cycle 7."""
    delays = {}
    for setting, loop in zip(SETTINGS, held):
        first, second = loop["first"], loop["second"]
        if second is None or second["tout"] is None:
            raise MeasurementError(f"the timer at TSEL {setting} did not fire in the held cycle")
        after_long = None if first["tout"] is None else first["tout"] - first["ckc_rise"]
        delays[setting] = (second["tout"] - second["ckc_rise"], after_long)
    if delays["00"][1] is None:
        raise MeasurementError("the timer at TSEL 00 did not fire in cycle 7 of its held loop")
    return delays


def measure(loops, held, samples, pulse, pulse_spread):
    """Return the margin figures of the loops, held loops and flag latches."""
    # Decisions and flag edges of cycle 6
    if any(loop["second"] is None or None in (loop["second"]["valid"], loop["second"]["ckc_fall"]) for loop in loops):
        raise MeasurementError("a loop did not finish cycle 6")
    second = [loop["second"] for loop in loops]
    decisions = np.array([cycle["valid"] - cycle["ckc_rise"] for cycle in second])
    falls = np.array([cycle["ckc_fall"] - cycle["ckc_rise"] for cycle in second])
    clock_delays = falls - decisions
    positive = [loop["positive"] for loop in loops]
    for k in (-2, -1):
        if not positive[k]:
            raise MeasurementError(f"loop {len(INPUTS) + k} decided {INPUTS[k]:g} V the wrong way")

    # Timer delays after the shortest precharge
    delays = timer_delays(held)
    shortest, longest = min(delays["00"]), max(delays["00"])

    # Mismatch of the four cells
    sample_falls, sample_delays = samples
    sigma_fall = spread_of(sample_falls)
    sigma_timer = spread_of(sample_delays)
    sigma_pulse = spread_of(pulse_spread)
    spread = 3 * math.sqrt(sigma_timer ** 2 + sigma_fall ** 2 + sigma_pulse ** 2)

    # Regeneration law and the flag edge of a 1 uV decision
    intercept, tau, offset = fit_regeneration(FIT, decisions[:len(FIT)], positive[:len(FIT)])
    slowest = int(np.argmax(decisions[:len(FIT)]))
    flag_intercept = intercept + clock_delays[slowest] - pulse
    flag_large = falls[-1] - pulse
    figures = flag_margins(shortest, longest, delays["10"][0], flag_large, flag_intercept, tau, spread)
    figures.update({
        "sigma_timer_ps": sigma_timer * 1e12,
        "sigma_ckc_fall_ps": sigma_fall * 1e12,
        "sigma_pulse_ps": sigma_pulse * 1e12,
        "tau_ps": tau * 1e12,
        "threshold_uv": offset * 1e6,
        "decision_1uv_ps": (intercept - tau * math.log(SMALL_INPUT)) * 1e12,
        "decision_1lsb_ps": decisions[-2] * 1e12,
        "decision_64lsb_ps": decisions[-1] * 1e12,
        "ckc_fall_after_valid_ps": clock_delays[-1] * 1e12,
        "ckc_fall_after_slow_valid_ps": clock_delays[slowest] * 1e12,
        "shortest_pulse_ps": pulse * 1e12,
        "flag_edge_64lsb_ps": flag_large * 1e12,
        "flag_edge_1uv_ps": (flag_intercept - tau * math.log(SMALL_INPUT)) * 1e12,
        "timer_00_ps": delays["00"][0] * 1e12,
        "timer_00_long_precharge_ps": delays["00"][1] * 1e12,
        "timer_10_ps": delays["10"][0] * 1e12,
        "flagged_64lsb": len(loops[-1]["flags"]),
        "flagged_1lsb": len(loops[-2]["flags"]),
    })
    return figures


def main():
    environment = signoff_environment("timer_margin")
    if environment is None:
        return 1
    bench = Bench(*environment)

    try:
        say("1 LSB and 64 LSB loops at TSEL 00")
        timed = bench.loops([(volts, "00", None) for volts in INPUTS[len(FIT):]], "timed")
        large = timed[-1]["second"]
        if large is None or large["valid"] is None or large["valid_fall"] is None:
            raise MeasurementError("the 64 LSB loop did not finish cycle 6")
        valid_high = large["valid_fall"] - large["valid"]
        say(f"held loops at TSEL {' and '.join(SETTINGS)}, VALID high {valid_high * 1e12:.0f} ps")
        held = bench.loops([(LARGE_INPUT, setting, valid_high) for setting in SETTINGS], "held", HOLD_TRAN)
        fit = []
        for part in range(len(FIT) // LOOPS_PER_DECK):
            inputs = FIT[part * LOOPS_PER_DECK:(part + 1) * LOOPS_PER_DECK]
            say(f"{len(inputs)} loops deciding {', '.join(f'{volts * 1e3:+.3g}' for volts in inputs)} mV")
            fit += bench.loops([(volts, None, None) for volts in inputs], f"fit{part}")
        seed = header_seed(bench.header)
        falls = []
        for part in range(SAMPLES // DECISIONS_PER_DECK):
            say(f"{DECISIONS_PER_DECK} mismatch samples of a 64 LSB decision, seed {seed + 1 + part}")
            falls += bench.mismatch("decision", f"decisions{part}", seed + 1 + part, DECISIONS_PER_DECK)
        timer_seed = seed + 1 + SAMPLES // DECISIONS_PER_DECK
        say(f"{SAMPLES} mismatch samples of the shortest timer, seed {timer_seed}")
        samples = (falls, bench.mismatch("timer", "timers", timer_seed, SAMPLES))
        say(f"shortest setting overlap of one flag latch and of {SAMPLES} mismatch samples, seed {timer_seed + 1}")
        pulse = bench.pulses()[0]
        pulse_spread = bench.pulses(timer_seed + 1)
        figures = measure(fit + timed, held, samples, pulse, pulse_spread)
    except MeasurementError as error:
        print(f"timer_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
