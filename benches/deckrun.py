"""Running the decks of command benches."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sar8meas import MeasurementError  # noqa: E402


def run_deck(folder, name, text, defines=()):
    """Write a deck into a folder, run ngspice there on one thread, and return the folder.

    Each entry of defines sets an ngspice variable before the deck is read (ngspice -D).
    A non-zero exit or an error line in the log fails the run.
    """
    os.makedirs(folder, exist_ok=True)

    # ngspice lowercases the netlist, the back end's quoted path too, so that path is given
    # relative to the run folder, which lies below the project's build folder
    backend = os.path.join(ROOT, "build", "sar8_backend.vvp")
    text = text.replace(backend, os.path.relpath(backend, folder))
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    command = ["ngspice"]
    for define in defines:
        command += ["-D", define]
    with open(log, "w") as handle:
        done = subprocess.run([*command, "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "rror" in open(log).read():
        raise MeasurementError(f"{name}: ngspice failed, see {log}")
    return folder


def signoff_environment(bench):
    """Return the run folder, model header, cell netlist and supply that signoff sets, or None.

    A missing or garbled variable is reported under the bench's name.
    """
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{bench}: signoff environment missing: {error}", file=sys.stderr)
        return None
    return folder, header, netlist, vdd
