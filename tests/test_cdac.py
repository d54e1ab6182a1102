"""CDAC figures from the deck's charge file."""

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.cdac import main as cdac_main
from sar8meas.cdac import read_charges

UNIT = 9.2e-15
GROUPS = [64, 32, 16, 8, 4, 2, 1, 1]


def write_charges(path, charge_p, charge_n):
    with open(path, "w") as handle:
        for index, (p, n) in enumerate(zip(charge_p, charge_n)):
            handle.write(f" {index:.10e}  {p:.10e}  {index:.10e}  {n:.10e}\n")


def write_log(path, groups=16):
    with open(path, "w") as handle:
        handle.write(f"cdac_groups = {groups}\n")


def test_ideal_array_reads_zero(tmp_path, capsys, monkeypatch):
    charges = np.array(GROUPS) * UNIT
    write_charges(tmp_path / "w.txt", charges, charges)
    write_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cdac_main(["w.txt"]) == 0
    assert "dnl_max_lsb = 0.0000\n" in capsys.readouterr().out


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_light_unit_on_either_side(tmp_path, capsys, monkeypatch, side):
    charges = np.array(GROUPS, dtype=float) * UNIT
    light = charges.copy()
    light[0] -= UNIT
    write_charges(tmp_path / "w.txt", light if side == "p" else charges, charges if side == "p" else light)
    write_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cdac_main(["w.txt"]) == 0
    figure = float(capsys.readouterr().out.split("dnl_max_lsb = ")[1])
    # one unit of 128 on one side moves the mid-scale step by half a unit
    assert figure == pytest.approx(0.5, abs=0.03)


# Check a worst of either sign, before or after a smaller error
# Codes 63, 64, 191 and 192 have equal widths here, and so have 127 and 128, so rounding names any of them.
MIDDLE = (127, 128)
QUARTERS = (63, 64, 191, 192)


@pytest.mark.parametrize(
    "msb, second, worst, codes",
    [(0.4, -1, 0.7, MIDDLE), (-0.4, 1, -0.7, MIDDLE), (0.4, 1, 0.5, QUARTERS), (-0.4, -1, -0.5, QUARTERS)],
)
def test_worst_of_either_sign(tmp_path, capsys, monkeypatch, msb, second, worst, codes):
    charges = np.array(GROUPS, dtype=float) * UNIT
    moved = charges.copy()
    moved[0] += msb * UNIT
    moved[1] += second * UNIT
    write_charges(tmp_path / "w.txt", moved, charges)
    write_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cdac_main(["w.txt"]) == 0
    out = capsys.readouterr().out
    shown, place = out.split("cdac: worst DNL ")[1].split(" LSB at code ")
    assert float(shown) == pytest.approx(worst, abs=0.02)
    assert int(place.split()[0]) in codes
    assert float(out.split("dnl_max_lsb = ")[1]) == pytest.approx(abs(worst), abs=0.02)


def test_unfinished_deck_fails(tmp_path, monkeypatch):
    charges = np.array(GROUPS) * UNIT
    write_charges(tmp_path / "w.txt", charges, charges)
    write_log(tmp_path / "run.log", groups=15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cdac_main(["w.txt"]) == 1


def test_garbled_charges_fail():
    import os

    with pytest.raises(MeasurementError):
        read_charges(os.path.join(os.path.dirname(__file__), "cases", "garbled_charges.txt"))


def test_missing_charges_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_charges(str(tmp_path / "none.txt"))
