"""Near-threshold figures."""

import os

import pytest
from test_conversions import synthetic_waves

from sar8meas import LSB, MeasurementError
from sar8meas.nearthr import FINALS, figures, read_brackets

CASES = os.path.join(os.path.dirname(__file__), "cases")
BRACKETS = {0: (-0.4e-6, 0.3e-6), 1: (-0.40001, -0.4000093), 2: (12e-6, 12.8e-6)}


def finals(tmp_path, results):
    """Write one waveform per final conversion, the second sample showing (code, ovr)."""
    paths = []
    for (name, label, side, _), (code, ovr) in zip(FINALS, results):
        vd = BRACKETS[label][side]
        path = tmp_path / f"{name}.txt"
        synthetic_waves(path, [vd] * 3, [128, code, 128], [1, ovr, 1])
        paths.append(str(path))
    return paths


def values(result):
    return dict(result[1])


def test_all_flagged_and_close(tmp_path):
    paths = finals(tmp_path, [(128, 1), (128, 1), (64, 1), (64, 1), (128, 1), (128, 0)])
    result = values(figures(BRACKETS, paths, 1.8))
    assert result["missed_flags"] == "0"
    assert result["max_error_lsb"] == "1"
    assert float(result["bracket_uv"]) == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_and_missed_flag_in_either_order(tmp_path, order):
    results = [(128, 1), (128, 1), (64, 1), (64, 1), (128, 1), (128, 0)]
    # ideal codes: 127 below the mid-scale threshold, 128 above it
    results[order] = ((130, 0), (131, 0))[order]
    paths = finals(tmp_path, results)
    result = values(figures(BRACKETS, paths, 1.8))
    assert result["missed_flags"] == "1"
    assert result["max_error_lsb"] == "3"


def test_nominal_conversions_count_no_missed_flag(tmp_path):
    paths = finals(tmp_path, [(128, 1), (128, 1), (64, 1), (64, 1), (128, 0), (128, 0)])
    assert values(figures(BRACKETS, paths, 1.8))["missed_flags"] == "0"


def test_quarter_threshold_code():
    assert int(-64 * LSB / LSB) + 128 == 64


def test_good_bracket_file():
    brackets, failures = read_brackets(os.path.join(CASES, "nearthr_brackets.txt"))
    assert failures == 0
    assert brackets[0][1] - brackets[0][0] == pytest.approx(0.76294e-6, rel=1e-4)


def test_unfinished_search_fails():
    with pytest.raises(MeasurementError, match="did not finish"):
        read_brackets(os.path.join(CASES, "nearthr_brackets_unfinished.txt"))


def test_garbled_bracket_fails():
    with pytest.raises(MeasurementError, match="not a bracket line"):
        read_brackets(os.path.join(CASES, "nearthr_brackets_garbled.txt"))


def test_missing_bracket_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_brackets(str(tmp_path / "none.txt"))


def test_final_count_checked(tmp_path):
    with pytest.raises(MeasurementError):
        figures(BRACKETS, [], 1.8)


def test_tight_repeat_that_agrees(tmp_path):
    from sar8meas.nearthr import TIGHT

    paths = finals(tmp_path, [(128, 1), (128, 1), (64, 1), (64, 1), (128, 1), (128, 0)])
    tight = []
    for (name, label, side, _), (code, ovr) in zip(TIGHT, [(128, 1), (128, 1)]):
        path = tmp_path / f"{name}.txt"
        synthetic_waves(path, [BRACKETS[label][side]] * 3, [128, code, 128], [1, ovr, 1])
        tight.append(str(path))
    assert values(figures(BRACKETS, paths, 1.8, tight))["missed_flags"] == "0"


@pytest.mark.parametrize("moved", [0, 1])
def test_tight_repeat_that_moves_fails(tmp_path, moved):
    from sar8meas.nearthr import TIGHT

    paths = finals(tmp_path, [(128, 1), (128, 1), (64, 1), (64, 1), (128, 1), (128, 0)])
    tight = []
    for index, (name, label, side, _) in enumerate(TIGHT):
        code, ovr = (127, 0) if index == moved else (128, 1)
        path = tmp_path / f"{name}.txt"
        synthetic_waves(path, [BRACKETS[label][side]] * 3, [128, code, 128], [1, ovr, 1])
        tight.append(str(path))
    with pytest.raises(MeasurementError, match="moved"):
        figures(BRACKETS, paths, 1.8, tight)


def test_quarter_bracket_keeps_its_width():
    brackets, _ = read_brackets(os.path.join(CASES, "nearthr_brackets.txt"))
    assert brackets[1][0] == pytest.approx(-0.4 - 3.8147e-07, abs=1e-12)
    assert brackets[1][1] - brackets[1][0] == pytest.approx(0.76294e-6, rel=1e-4)
