"""Deck runner of the command benches."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from deckrun import run_deck  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402

DECK = """* deck runner test
* back end {backend}
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
"""


def test_backend_path_relative_in_a_folder_with_capitals():
    backend = os.path.join(ROOT, "build", "sar8_backend.vvp")
    folder = os.path.join(ROOT, "build", "DeckRunTest", "Run")
    try:
        run_deck(folder, "deck", DECK.format(backend=backend))
        text = open(os.path.join(folder, "deck.sp")).read()
    finally:
        for name in ("deck.sp", "deck.log"):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                os.remove(path)
        os.rmdir(folder)
        os.rmdir(os.path.dirname(folder))
    assert backend not in text
    assert "* back end ../../sar8_backend.vvp" in text


def test_failed_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(str(tmp_path), "broken", "* broken deck\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
