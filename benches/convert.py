"""sar8 convert bench."""

import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck, signoff_environment  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.convert import NOMINAL, read_setting, summarize  # noqa: E402

# Conversions read: the 17 levels after the warm-up conversion
FIRST, COUNT = 1, 17

# Timer settings, each one run of the same deck
SETTINGS = {NOMINAL: (1, 0), "00": (0, 0)}
SELECT = ".param select1=1 select0=0"


def children_cpu():
    """Return the CPU seconds of the finished ngspice runs of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def setting_deck(header, netlist, setting):
    """Return benches/convert.sp with the models and cells of the run and a timer setting."""
    text = open(os.path.join(ROOT, "benches", "convert.sp")).read()
    if text.count(SELECT) != 1:
        raise MeasurementError(f"benches/convert.sp: the line '{SELECT}' is not there exactly once")
    select1, select0 = SETTINGS[setting]
    text = text.replace(SELECT, f".param select1={select1} select0={select0}").replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    return f"{title}, TSEL {setting}\n.include {header}\n.include {netlist}\n{body}"


def run_setting(folder, header, netlist, vdd, setting):
    """Run the deck at one setting in a folder of its own and return its conversions and CPU seconds."""
    where = os.path.join(folder, f"tsel{setting}")

    # Each setting runs in a process of its own, so its finished children are this run alone
    before = children_cpu()
    run_deck(where, "convert", setting_deck(header, netlist, setting))
    cpu = children_cpu() - before
    return read_setting(os.path.join(where, "convert_waves.txt"), vdd, FIRST, COUNT), cpu


def main():
    environment = signoff_environment("convert")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment

    # Run both settings side by side, each ngspice on one thread
    print(f"convert: converting {COUNT} levels at TSEL {' and '.join(SETTINGS)} side by side")
    results = {}
    try:
        with ProcessPoolExecutor(max_workers=len(SETTINGS)) as pool:
            futures = {setting: pool.submit(run_setting, folder, header, netlist, vdd, setting) for setting in SETTINGS}
            for setting, future in futures.items():
                results[setting], cpu = future.result()
                print(f"convert: TSEL {setting} done, {cpu / 60:.1f} minutes of CPU")
        summarize(results, sys.stdout)
    except MeasurementError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
