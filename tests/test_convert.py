"""Figures of the convert bench at both timer settings."""

import importlib.util
import io
import os
import re
import sys

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.convert import main as convert_main
from sar8meas.convert import max_difference, summarize
from test_conversions import synthetic_waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")
LEVELS = (248, 8, 233)
VDIFFS = [(code - 127.5) * LSB for code in LEVELS]


def results(nominal, other, ideal=LEVELS, other_ideal=None):
    """Return two runs' results with the given codes, every conversion unflagged."""
    def one(codes, ideals):
        return {
            "sample_time": 30e-9 + 62.5e-9 * np.arange(len(codes)),
            "vdiff": np.array([(code - 127.5) * LSB for code in ideals]),
            "code": np.array(codes),
            "ovr": np.zeros(len(codes), dtype=int),
            "ideal": np.array(ideals),
        }
    return one(nominal, ideal), one(other, other_ideal if other_ideal is not None else ideal)


def figures(text):
    """Return the figures printed as name = number."""
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


# Check the largest distance with the worst first or last, of either sign
@pytest.mark.parametrize(
    "nominal, other",
    [
        ([248, 8, 233], [251, 8, 234]),
        ([248, 8, 233], [249, 8, 230]),
        ([248, 8, 233], [245, 9, 233]),
        ([248, 8, 233], [247, 8, 236]),
    ],
)
def test_max_difference_in_either_order(nominal, other):
    assert max_difference(*results(nominal, other)) == 3


def test_max_difference_of_equal_codes_is_zero():
    assert max_difference(*results([248, 8, 233], [248, 8, 233])) == 0


def test_different_levels_fail():
    with pytest.raises(MeasurementError, match="not the same level"):
        max_difference(*results([248, 8, 233], [248, 8, 233], other_ideal=(248, 8, 218)))


def test_different_counts_fail():
    nominal, other = results([248, 8, 233], [248, 8, 233])
    other = {name: values[:2] for name, values in other.items()}
    with pytest.raises(MeasurementError, match="3 and 2 conversions"):
        max_difference(nominal, other)


def test_summary_names_each_setting():
    nominal, other = results([251, 8, 233], [250, 9, 233])
    nominal["raw"], nominal["flagged"] = nominal["code"], [[], [], []]
    other["raw"], other["flagged"] = other["code"], [[], [], []]
    out = io.StringIO()
    summarize({"00": other, "10": nominal}, out)
    text = out.getvalue()
    assert figures(text) == {
        "max_error_lsb": 3,
        "flagged_conversions": 0,
        "tsel00_max_error_lsb": 2,
        "tsel00_flagged_conversions": 0,
        "tsel00_max_diff_lsb": 1,
    }
    assert text.index("convert: TSEL 10: ") < text.index("convert: TSEL 00: ")


def test_summary_without_the_nominal_run_fails():
    nominal, _ = results([248, 8, 233], [248, 8, 233])
    with pytest.raises(MeasurementError, match="no run at TSEL 10"):
        summarize({"00": nominal}, io.StringIO())


def test_both_runs_read_back(tmp_path, capsys):
    nominal, shortest = tmp_path / "tsel10.txt", tmp_path / "tsel00.txt"
    synthetic_waves(nominal, VDIFFS, [251, 8, 233], [0, 1, 0])
    synthetic_waves(shortest, VDIFFS, [250, 8, 234], [1, 0, 1])
    assert convert_main([str(nominal), "--tsel00", str(shortest), "--first", "0", "--count", "3", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert figures(out) == {
        "max_error_lsb": 3,
        "flagged_conversions": 1,
        "tsel00_max_error_lsb": 2,
        "tsel00_flagged_conversions": 2,
        "tsel00_max_diff_lsb": 1,
    }
    assert "convert: TSEL 10: conversion at" in out
    assert "code   8, ideal   8, OVR 1, raw   7, flags in cycles 3" in out
    assert "code 250, ideal 248, OVR 1, raw 249, flags in cycles 1" in out
    assert "code 234, ideal 233, OVR 1, raw 233, flags in cycles 1" in out


def test_missing_run_at_the_shortest_timer_fails(tmp_path, capsys):
    nominal = tmp_path / "tsel10.txt"
    synthetic_waves(nominal, VDIFFS, [248, 8, 233], [0, 0, 0])
    missing = os.path.join(CASES, "no_such_file.txt")
    assert convert_main([str(nominal), "--tsel00", missing, "--first", "0", "--count", "3", "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_run_without_flags_fails(capsys):
    case = os.path.join(CASES, "convert_waves_without_f4.txt")
    assert convert_main([case, "--first", "0", "--count", "1", "--vdd", "1.8"]) == 1
    assert "missing columns v(xadc.f4)" in capsys.readouterr().err


def test_garbled_run_fails(capsys):
    case = os.path.join(CASES, "convert_waves_garbled.txt")
    assert convert_main([case, "--first", "0", "--count", "1", "--vdd", "1.8"]) == 1
    assert "not a number" in capsys.readouterr().err


def bench():
    """Return benches/convert.py as a module."""
    spec = importlib.util.spec_from_file_location("convert_bench", os.path.join(ROOT, "benches", "convert.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("setting, line", [("10", ".param select1=1 select0=0"), ("00", ".param select1=0 select0=0")])
def test_deck_of_each_setting(setting, line):
    text = bench().setting_deck("/models/header.spice", "/cells/cells.spice", setting)
    lines = text.splitlines()
    assert lines[0].endswith(f", TSEL {setting}")
    assert lines[1:3] == [".include /models/header.spice", ".include /cells/cells.spice"]
    assert lines.count(line) == 1
    assert sum(entry.startswith(".param select1=") for entry in lines) == 1
    assert "$ROOT" not in text


def test_deck_without_its_setting_line_fails(monkeypatch):
    module = bench()
    monkeypatch.setattr(module, "SELECT", ".param select1=1 select0=1")
    with pytest.raises(MeasurementError, match="not there exactly once"):
        module.setting_deck("/models/header.spice", "/cells/cells.spice", "00")
