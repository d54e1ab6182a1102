"""CPU of the sign-off's ngspice runs."""

# You start this beside `signoff run` (.ci/run does), and stop it with SIGTERM when the
# sign-off ends. It reads /proc every two seconds and keeps, for every ngspice process, its
# last CPU time and its working folder, which names the configuration, bench, corner and
# sample. A run that ends between two readings loses at most two seconds. It then writes one
# line a run and the core-minutes of each bench at each corner.

import argparse
import os
import re
import signal
import sys
import time
from collections import defaultdict

TICKS = os.sysconf("SC_CLK_TCK")
INTERVAL = 2.0


def ngspice_runs():
    """Return CPU seconds and working folder of every ngspice process now running, by PID and start."""
    runs = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                stat = handle.read()
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            if name != "ngspice":
                continue
            fields = stat[stat.rindex(")") + 2:].split()
            seconds = (int(fields[11]) + int(fields[12])) / TICKS
            folder = os.readlink(f"/proc/{entry}/cwd")
        except (OSError, ValueError, IndexError):
            continue
        runs[(int(entry), int(fields[19]))] = (seconds, folder)
    return runs


def bench_of(folder):
    """Return configuration, bench and corner of a run folder of signoff, or None."""
    match = re.search(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)", folder)
    if not match:
        return None
    # Mismatch samples add up under their corner, and a run at a row's own temperature or
    # supply (fast_temp_-40) stays apart from its corner
    corner = re.sub(r"_sample_\d+$", "", match.group(3))
    return match.group(1), match.group(2), corner


def summary(runs):
    """Return lines for every run, then the core-minutes of each bench at each corner."""
    lines = [f"cpu_watch: {len(runs)} ngspice runs"]
    totals = defaultdict(float)
    for (pid, _), (seconds, folder) in sorted(runs.items()):
        lines.append(f"cpu_watch: run {pid}: {seconds / 60:7.2f} min in {folder}")
        key = bench_of(folder)
        if key:
            totals[key] += seconds
    for (config, bench, corner), seconds in sorted(totals.items()):
        lines.append(f"cpu_watch: {config} {bench} {corner}: {seconds / 60:.1f} core-minutes")
    lines.append(f"cpu_watch: all runs {sum(seconds for seconds, _ in runs.values()) / 60:.1f} core-minutes")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="file for the summary")
    args = parser.parse_args(argv)

    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    while not stopping:
        seen.update(ngspice_runs())
        time.sleep(INTERVAL)
    seen.update(ngspice_runs())
    with open(args.report, "w") as handle:
        handle.write("\n".join(summary(seen)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
