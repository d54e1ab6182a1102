"""sar8 speed levers against a short-step reference."""

# You run this by hand on the TSEL 10 deck that `signoff sim signoff/sar8.toml convert --corner C`
# writes (tsel10/convert.sp in the run folder). It cuts the deck to its first
# six conversions, runs each variant below on one thread side by side, and compares each with
# the reference, which holds every step to 5 ps.

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from sar8meas import MeasurementError  # noqa: E402
from sar8meas.steps import LOOP_COLUMNS, TOP_COLUMNS, compare_runs, first_clock_rise, largest_decision_step  # noqa: E402
from sar8meas.waves import read_table  # noqa: E402

# First CLK rise at 20 ns, six periods of 62.5 ns, and the capture after them
STOP = "400n"

# Guard ticks: "before" and "levers" keep the 50 ps guard of the first runs, so that the
# levers are judged on their own
VARIANTS = {
    "reference": dict(tmax="5p", options="", tick=None),
    "before": dict(tmax="0.5n", options="", tick="50p"),
    "levers": dict(tmax="2n", options=".options bypass=1", tick="50p"),
    "levers_tick100": dict(tmax="2n", options=".options bypass=1", tick="100p"),
    "levers_tick35": dict(tmax="2n", options=".options bypass=1", tick="35p"),
    "levers_tick25": dict(tmax="2n", options=".options bypass=1", tick="25p"),
}

CONTROL = """.save {saves}
.tran 0.5n {stop} 0 {tmax}
.control
set num_threads=1
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata levers_waves.txt {saves}
.endc
"""


def variant_deck(text, tmax, options, tick):
    """Return the deck cut to six conversions with a variant's step, options and guard tick."""
    head = text[:text.index(".save ")]
    tail = text[text.index(".endc") + len(".endc"):]
    if tick:
        head = re.sub(r"d_nand\(rise_delay=\d+p fall_delay=\d+p\)", f"d_nand(rise_delay={tick} fall_delay={tick})", head)
        head = re.sub(r"t_rise=\d+p t_fall=\d+p", f"t_rise={tick} t_fall={tick}", head)
    saves = " ".join(LOOP_COLUMNS + TOP_COLUMNS)
    return head + options + "\n" + CONTROL.format(saves=saves, stop=STOP, tmax=tmax) + tail


def run(folder, name, text):
    """Run one variant in its own folder beside the deck, and return its folder."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)

    # The deck names the back end relative to its own folder, one level up from the variant's
    text = re.sub(r'sim_args=\["(?!/)([^"]*)"\]', r'sim_args=["../\1"]', text)
    for entry in os.listdir(folder):
        if entry == "cells.spice" or entry.startswith("cosim"):
            target = os.path.join(path, entry)
            if not os.path.exists(target):
                os.symlink(os.path.join(folder, entry), target)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(path, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT, check=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="tsel10/convert.sp of a signoff convert run")
    parser.add_argument("--tau", type=float, required=True, help="regeneration constant at the corner, in s")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--compare", action="store_true", help="compare the variants' earlier runs only")
    parser.add_argument("--only", default=None, help="run only these variants, with commas between them")
    args = parser.parse_args(argv)

    folder = os.path.dirname(os.path.abspath(args.deck))
    if not args.compare:
        text = open(args.deck).read()
        chosen = args.only.split(",") if args.only else list(VARIANTS)
        decks = {name: variant_deck(text, **VARIANTS[name]) for name in chosen}
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            list(pool.map(lambda item: run(folder, *item), decks.items()))

    # every variant run so far, the reference first
    paths = {name: os.path.join(folder, name) for name in VARIANTS
             if os.path.isfile(os.path.join(folder, name, "run.log"))}

    try:
        tables = {name: read_table(os.path.join(path, "levers_waves.txt"), LOOP_COLUMNS + TOP_COLUMNS)
                  for name, path in paths.items()}
        status = 0
        for name, path in paths.items():
            log = open(os.path.join(path, "run.log")).read()
            points = re.search(r"(?:tranpoints|[Tt]ransient timepoints)\s*=\s*(\d+)", log)
            seconds = re.search(r"[Tt]ransient (?:analysis )?time\s*=\s*([\d.]+)", log)
            step, where = largest_decision_step(tables[name], args.vdd, first_clock_rise(tables[name], args.vdd) + 0.1e-9)
            print(f"levers: {name}: {points.group(1) if points else '?'} time points, "
                  f"{seconds.group(1) if seconds else '?'} s, largest step while deciding "
                  f"{step * 1e12:.1f} ps ({step / args.tau:.2f} tau) at {where * 1e9:.3f} ns")
            if name == "reference":
                continue
            _, failed, lines = compare_runs(tables["reference"], tables[name], args.vdd, args.tau)
            for line in lines:
                print(f"levers: {name}: {line}")
            if step > 0.7 * args.tau or failed:
                print(f"levers: {name}: REJECTED")
                status = 1
    except MeasurementError as error:
        print(f"levers: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
