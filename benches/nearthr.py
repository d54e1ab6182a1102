"""sar8 near-threshold bench."""

import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck, signoff_environment  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.nearthr import (  # noqa: E402
    FINAL_STOP,
    FLAG_EDGE,
    LABELS,
    MID,
    PROBE_TIME,
    QUARTER,
    SEARCHES,
    Search,
    figures,
    read_final,
    read_probe,
)

# Tolerances of the judged runs of each search, and of the check 100 times tighter
# At reltol 1e-4 the top plates after the MSB switching moved by 26 uV between inputs
# 0.94 uV apart, and the check turned a quarter-scale decision, so that search runs at
# reltol 1e-5. Its vntol stays at 1e-9, since at 1e-12 the check's first time point fails
# to converge on the reference nodes.
TOLERANCES = {
    MID: ("vntol=1e-9 reltol=1e-4", "vntol=1e-11 reltol=1e-6"),
    QUARTER: ("vntol=1e-9 reltol=1e-5", "vntol=1e-11 reltol=1e-7"),
    FLAG_EDGE: ("vntol=1e-9 reltol=1e-4", None),
}

# ngspice runs at once, each on one thread
PROCESSES = 3

# skywaterpdk makes ngspice skip netlist checks that take about 20 s a run on the kit's
# models. A step ran with and without it gave the same waveforms bit for bit.
DEFINES = ("skywaterpdk",)

# A search step stops this long after the probe time.
STOP_MARGIN = 0.2e-9


class Bench:
    """The runs of one corner: three searches, then the final conversions and tight repeats."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.slots = threading.BoundedSemaphore(PROCESSES)
        self.lock = threading.Lock()
        self.failed = threading.Event()
        self.parts = [open(os.path.join(ROOT, "benches", name)).read().replace("$ROOT", ROOT)
                      for name in ("nearthr_circuit.inc", "nearthr_run.inc")]

        # The mid-scale search lends its fitted decision law to the other two.
        mid = Search(MID, SEARCHES[MID][0])
        self.searches = {MID: mid}
        for label in (QUARTER, FLAG_EDGE):
            self.searches[label] = Search(label, SEARCHES[label][0], borrowed=mid.law)

    def say(self, text):
        """Print one progress line."""
        with self.lock:
            print(f"nearthr: {text}", flush=True)

    def deck(self, title, vd, tsel1, stop, tolerances):
        """Return the deck of one run; runs differ only in input, timer, stop time and tolerances."""
        circuit, analysis = self.parts
        return "\n".join([
            f"* sar8 near-threshold {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".param vd={vd:.17e} tsel1v={'{vdd}' if tsel1 else 0} tsel0v=0",
            circuit,
            f".options {tolerances}",
            analysis.replace("$STOP", f"{stop * 1e9:.3f}n"),
            ".end\n",
        ])

    def run(self, label, name, vd, tsel1, stop, tolerances):
        """Run one deck in a folder of its own, and return its waveform file."""
        folder = os.path.join(self.folder, label, name)
        with self.slots:
            if self.failed.is_set():
                raise MeasurementError(f"{label} {name}: not run, another part of the bench failed")
            run_deck(folder, name, self.deck(f"{label} {name}", vd, tsel1, stop, tolerances), DEFINES)
        return os.path.join(folder, "nearthr_waves.txt")

    def search(self, label):
        """Bracket one threshold or edge with steps that stop after the cycle under test."""
        ideal, cycle, tsel1 = SEARCHES[label]
        search, probes = self.searches[label], {}

        def step(job):
            name, vd = job
            path = self.run(label, name, vd, tsel1, PROBE_TIME[cycle] + STOP_MARGIN, TOLERANCES[label][0])
            return vd, name, read_probe(path, self.vdd, cycle)

        inputs = search.next_inputs()
        while inputs:
            jobs = [(f"step{len(probes) + index + 1:02d}", vd) for index, vd in enumerate(inputs)]
            with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
                done = list(pool.map(step, jobs))
            for vd, name, probe in done:
                search.add(vd, probe)
                probes[vd] = probe
                self.say(f"{label} {name}: input {(vd - ideal) * 1e6:+.4f} uV from ideal, raw bit {probe['decision']}, "
                         f"flag {probe['flag']}, comparator input {probe['residue'] * 1e6:+.3f} uV, "
                         f"decided {probe['decide_s'] * 1e12:.1f} ps after its clock rose")
            inputs = search.next_inputs()
        self.say(f"{LABELS[label]}: bracket {(search.high - search.low) * 1e6:.4f} uV after {len(probes)} steps")
        return search.low, search.high, probes

    def finish(self, label):
        """Run one search and its conversions; a failure stops the runs not yet started."""
        try:
            return self.convert(label)
        except Exception:
            self.failed.set()
            raise

    def convert(self, label):
        """Search, then convert on each side and, at a threshold, repeat both at tighter tolerances."""
        _, cycle, tsel1 = SEARCHES[label]
        low, high, probes = self.search(label)
        judged, tight = TOLERANCES[label]
        jobs = [(side, vd, "tight", PROBE_TIME[cycle] + STOP_MARGIN, tight) for side, vd in ((0, low), (1, high))]
        if tight is None:
            jobs = []
        jobs += [(side, vd, "final", FINAL_STOP, judged) for side, vd in ((0, low), (1, high))]

        def one(job):
            side, vd, kind, stop, tolerances = job
            name = f"{kind}_{'above' if side else 'below'}"
            path = self.run(label, name, vd, tsel1, stop, tolerances)
            record = read_final(path, self.vdd, cycle) if kind == "final" else read_probe(path, self.vdd, cycle)
            if kind == "final" and (record["decision"], record["flag"]) != (probes[vd]["decision"], probes[vd]["flag"]):
                raise MeasurementError(f"{label} {name}: the raw bit or flag differs from the search step at its input")
            self.say(f"{label} {name}: raw bit {record['decision']}, flag {record['flag']}"
                     + (f", code {record['code']}, OVR {record['ovr']}" if kind == "final" else ""))
            return kind, side, vd, record

        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            return list(pool.map(one, jobs))


def main():
    environment = signoff_environment("nearthr")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment

    # Run the three searches side by side, at most three ngspice runs at once
    bench = Bench(folder, header, netlist, vdd)
    bench.say(f"searching {', '.join(LABELS[label] for label in SEARCHES)}, {PROCESSES} runs at a time")
    try:
        with ThreadPoolExecutor(max_workers=len(SEARCHES)) as pool:
            results = dict(zip(SEARCHES, pool.map(bench.finish, SEARCHES)))
        finals, tight = {}, {}
        for label, runs in results.items():
            for kind, side, vd, record in runs:
                if kind == "final":
                    finals[(label, side)] = (vd, record)
                else:
                    tight[(label, side)] = record
        lines, values = figures(finals, tight)
    except MeasurementError as error:
        print(f"nearthr: {error}", file=sys.stderr)
        return 1
    for line in lines:
        bench.say(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.say(f"ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.1f} min")
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
