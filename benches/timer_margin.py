"""sar8 timer margin bench."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck, signoff_environment  # noqa: E402
from sar8meas import LSB, MeasurementError  # noqa: E402
from sar8meas.timing import FIT_MAGNITUDES, LARGE_INPUT, SMALL_INPUT, delay_after, fit_regeneration, margins  # noqa: E402
from sar8meas.waves import read_table  # noqa: E402

SETTINGS = ("00", "01", "10", "11")
FIT = tuple(sign * magnitude for magnitude in FIT_MAGNITUDES for sign in (1, -1))
INPUTS = FIT + (LSB, LARGE_INPUT)
MEASURE_AFTER = 3.5e-9
SAMPLES = 12
TIGHT = "reltol=1e-5 vntol=1e-10 abstol=1e-15"
SEED = 11

# Steps and stop times
# The second CKC pulse rises at 4 ns. At ss, 1.62 V and 125 C the timer at TSEL 11 fires 2.66 ns
# later and the shortest timer 1.12 ns later, so each deck stops with at least 0.84 ns to spare. The nominal
# deck keeps its 2 ps step, since a 4 ps step moved the metastability range by 1.3% at tt.
# The mismatch deck reads only the spread of its samples, which a 5 ps step moved by 0.05%.
NOMINAL_TRAN = "2p 7.5n"
MISMATCH_TRAN = "5p 6.5n"

HEAD = """* sar8 timer margin
.include {header}
.include {netlist}

* supplies
* VSS is the ground node itself: a 0 V source there stopped the first time step at slow with
* the extracted cells (time step too small on its branch).
vsup vdd 0 {{vdd}}

* comparator clock, 50 ps edges
* The first pulse decides a negative input and runs each ramp to ground. The second follows
* after 0.9 ns low, shorter than any low time of CKC in the converter (0.96 ns at fast), so
* it carries the most history from the first.
vck cks 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0 3.95n 0 4n {{vdd}} 9n {{vdd}} 9.05n 0)
"""

COMPARATOR = """
* comparator {index}: {volts:.4g} V after a negative decision
rck{index} cks ckc{index} 50
cwck{index} ckc{index} 0 20f
vdp{index} pa{index} cm dc {half:.6e}
vdn{index} na{index} cm dc {minus:.6e}
vpp{index} ps{index} pa{index} pwl(0 -0.3 1.8n -0.3 1.9n 0)
vpn{index} ns{index} na{index} pwl(0 0.3 1.8n 0.3 1.9n 0)
rsp{index} ps{index} inp{index} 100
rsn{index} ns{index} inn{index} 100
xcp{index} inp{index} 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcn{index} inn{index} 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcmp{index} inp{index} inn{index} ckc{index} dp{index} dm{index} valid{index} vdd 0 sar_comparator
cdp{index} dp{index} 0 30f
cdm{index} dm{index} 0 30f
cvalid{index} valid{index} 0 40f
"""

TIMER = """
* timer at TSEL {setting}, loaded by seven flag latches
rtk{index} cks tck{index} 50
cwtk{index} tck{index} 0 20f
rsel{index}a tsel{index}a {level1} 1k
rsel{index}b tsel{index}b {level0} 1k
xtim{index} tck{index} tsel{index}a tsel{index}b tout{index} vdd 0 sar_timer
cwtout{index} tout{index} 0 10f
"""

LUMPED = "cfl{index} tout{index} 0 15f\ncflk{index} tck{index} 0 15f\n"
FLAG = "xfl{index}_{bit} tout{index} tck{index} 0 0 fl{index}_{bit} vdd 0 sar_flaglatch\n"

MISMATCH = """
* mismatch draws of this deck alone, from a fixed seed
.param MC_MM_SWITCH=1
.option seed={seed}
"""

TAIL = """
vcm cm 0 0.9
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
wrdata timer_margin.txt {saved}
.endc
.end
"""


def compose(header, netlist, inputs, settings, mismatch=False, options=TIGHT, tran=NOMINAL_TRAN):
    """Return a deck of comparators at the given inputs and timers at the given settings."""
    parts = [HEAD.format(header=header, netlist=netlist)]
    if mismatch:
        parts.append(MISMATCH.format(seed=SEED))
    for index, volts in enumerate(inputs):
        parts.append(COMPARATOR.format(index=index, volts=volts, half=volts / 2, minus=-volts / 2))
    for index, setting in enumerate(settings):
        level1 = "vdd" if setting[0] == "1" else "0"
        level0 = "vdd" if setting[1] == "1" else "0"
        parts.append(TIMER.format(index=index, setting=setting, level1=level1, level0=level0))
        if mismatch:
            parts.append(LUMPED.format(index=index))
        else:
            parts.extend(FLAG.format(index=index, bit=bit) for bit in range(1, 8))
    saved = " ".join([f"v(ckc{k}) v(valid{k}) v(dp{k})" for k in range(len(inputs))]
                     + [f"v(tck{k}) v(tout{k})" for k in range(len(settings))])
    parts.append(TAIL.format(saved=saved, options=options, tran=tran))
    return "".join(parts)


def read_delays(path, vdd, inputs, timers):
    """Return the decision time of each comparator and the delay of each timer."""
    names = ([f"v(ckc{k})" for k in range(inputs)] + [f"v(valid{k})" for k in range(inputs)]
             + [f"v(dp{k})" for k in range(inputs)] + [f"v(tck{k})" for k in range(timers)]
             + [f"v(tout{k})" for k in range(timers)])
    table = read_table(path, names)
    time, half = table["time"], vdd / 2
    decisions = [delay_after(time, table[f"v(ckc{k})"], table[f"v(valid{k})"], half, MEASURE_AFTER)
                 for k in range(inputs)]
    positive = [table[f"v(dp{k})"][-1] > half for k in range(inputs)]
    delays = [delay_after(time, table[f"v(tck{k})"], table[f"v(tout{k})"], half, MEASURE_AFTER)
              for k in range(timers)]
    return decisions, positive, delays


def measure(path, mismatch_path, vdd):
    """Return the margin figures from the nominal deck and the spread from the mismatch deck."""
    decisions, positive, timers = read_delays(path, vdd, len(INPUTS), len(SETTINGS))
    for k in (-2, -1):
        if not positive[k]:
            raise MeasurementError(f"comparator {len(INPUTS) + k} decided {INPUTS[k]:g} V the wrong way")
    delays = dict(zip(SETTINGS, timers))

    # Mismatch spread of the shortest timer and of a large-input decision
    spread_decisions, spread_positive, spread_timers = read_delays(mismatch_path, vdd, SAMPLES, SAMPLES)
    if not all(spread_positive):
        raise MeasurementError("a mismatch sample decided 64 LSB the wrong way")
    sigma_timer = float(np.std(spread_timers, ddof=1))
    sigma_decision = float(np.std(spread_decisions, ddof=1))
    spread = 3 * math.hypot(sigma_timer, sigma_decision)

    # The fit inputs straddle the threshold, which a drawn comparator moves by its own offset.
    intercept, tau, offset = fit_regeneration(FIT, decisions[:len(FIT)], positive[:len(FIT)])
    small = intercept - tau * math.log(SMALL_INPUT)
    figures = margins(delays["00"], delays["10"], decisions[-1], small, intercept, tau, spread)
    figures.update({
        "sigma_timer_ps": sigma_timer * 1e12,
        "sigma_decision_ps": sigma_decision * 1e12,
        "tau_ps": tau * 1e12,
        "threshold_uv": offset * 1e6,
        "decision_1uv_ps": small * 1e12,
        "decision_1lsb_ps": decisions[-2] * 1e12,
        "decision_64lsb_ps": decisions[-1] * 1e12,
    })
    for setting in SETTINGS:
        figures[f"timer_{setting}_ps"] = delays[setting] * 1e12
    return figures


def main():
    environment = signoff_environment("timer_margin")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment

    try:
        print(f"timer_margin: deciding {len(INPUTS)} inputs and timing {len(SETTINGS)} settings")
        run_deck(folder, "margin", compose(header, netlist, INPUTS, SETTINGS))
        print(f"timer_margin: {SAMPLES} mismatch samples of the shortest timer and a 64 LSB decision")
        spread_folder = os.path.join(folder, "mismatch")
        run_deck(spread_folder, "mismatch", compose(header, netlist, (LARGE_INPUT,) * SAMPLES, ("00",) * SAMPLES,
                                                    mismatch=True, options="reltol=1e-3", tran=MISMATCH_TRAN))
        figures = measure(os.path.join(folder, "timer_margin.txt"),
                          os.path.join(spread_folder, "timer_margin.txt"), vdd)
    except MeasurementError as error:
        print(f"timer_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
