"""sar8 near-threshold bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.nearthr import FINALS, TIGHT, TIGHT_OPTIONS, figures, read_brackets  # noqa: E402


def compose(title, header, netlist, params, parts, options=None):
    """Return a deck: title, models and cells, parameters, the bench parts, then any options."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".param {params}"]
    for part in parts:
        lines.append(open(os.path.join(ROOT, "benches", part)).read().replace("$ROOT", ROOT))
    if options:
        lines.append(f".options {options}")
    lines.append(".end\n")
    return "\n".join(lines)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"nearthr: signoff environment missing: {error}", file=sys.stderr)
        return 1

    try:
        # Search the thresholds and the flag edge in one session
        print("nearthr: searching")
        search = compose("sar8 near-threshold search", header, netlist, "vd=0 tsel1v=0 tsel0v=0",
                         ["nearthr_circuit.inc", "nearthr_search.inc"])
        run_deck(folder, "search", search)
        brackets, failures = read_brackets(os.path.join(folder, "nearthr_brackets.txt"))
        if failures:
            raise MeasurementError(f"{failures} steps of the search failed, see search.log")

        # Convert once on each side of each bracket, two decks at a time
        def convert(final, options=None):
            name, label, side, tsel1 = final
            vd = brackets[label][side]
            params = f"vd={vd:.12e} tsel1v={vdd * tsel1:.3f} tsel0v=0"
            deck = compose(f"sar8 near-threshold conversion {name}", header, netlist, params,
                           ["nearthr_circuit.inc", "nearthr_convert.inc"], options)
            return os.path.join(run_deck(os.path.join(folder, name), name, deck), "nearthr_waves.txt")

        print(f"nearthr: converting at {len(FINALS)} inputs, and {len(TIGHT)} again at tighter tolerances")
        with ThreadPoolExecutor(max_workers=2) as pool:
            waves = list(pool.map(convert, FINALS))
            tight = list(pool.map(lambda final: convert(final, TIGHT_OPTIONS), TIGHT))
        lines, values = figures(brackets, waves, vdd, tight)
    except MeasurementError as error:
        print(f"nearthr: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"nearthr: {line}")
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
