"""Near-threshold figures."""

import os

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.nearthr import (
    FINAL_STOP,
    FLAG_EDGE,
    MID,
    PROBE_TIME,
    QUARTER,
    RESOLUTION,
    STEP_LIMIT,
    Search,
    figures,
    read_final,
    read_probe,
    saved_columns,
)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8

# Cycle timing of the second sample in the synthetic runs: comparator clock rise and fall,
# VALID rise, timer output rise, latch load, and the end of the state (all in ns)
TIMING = {7: (75.1, 76.2, 76.0, 75.95, 76.4, 77.1), 6: (77.4, 78.0, 77.9, 78.5, 78.3, 79.0)}


def ramp(time, at, low, high):
    """Return a logic step from low to high at a time, with a 0.1 ns edge."""
    return low + (high - low) * np.clip((time - at) / 0.1e-9 + 0.5, 0, 1)


def write_run(path, vd=-1e-6, decisions=(0, 0), flags=(1, 1), residues=(-1e-6, -2e-6), code=127, ovr=1,
              stop=FINAL_STOP, rails=None, state_end=None):
    """Write a run whose second sample decides cycles 7 and 6 as given, and shows code and OVR."""
    time = np.arange(0, stop + 1e-12, 0.05e-9)
    columns = {name: np.zeros_like(time) for name in saved_columns()}

    # clock, first rise at 2 ns, high 10 ns, period 62.5 ns
    phase = (time - 2e-9) % 62.5e-9
    columns["v(clk)"] = np.where((time >= 2e-9) & (phase < 10e-9), VDD, 0.0)
    columns["v(vsp)"] += 0.9 + vd / 2
    columns["v(vsn)"] += 0.9 - vd / 2

    # the cycles under test of the second sample
    for index, cycle in enumerate((7, 6)):
        rise, fall, valid, timer, load, end = (value * 1e-9 for value in TIMING[cycle])
        if state_end is not None:
            end = state_end * 1e-9
        start = 66e-9 if cycle == 7 else TIMING[7][5] * 1e-9
        columns[f"v(xadc.xcore.s{cycle})"] = ramp(time, start, 0, VDD) - ramp(time, end, 0, VDD)
        columns["v(xadc.xcore.ckc)"] += ramp(time, rise, 0, VDD) - ramp(time, fall, 0, VDD)
        columns["v(xadc.xcore.valid)"] += ramp(time, valid, 0, VDD) - ramp(time, fall + 0.3e-9, 0, VDD)
        if flags[index]:
            columns["v(xadc.xcore.tout)"] += ramp(time, timer, 0, VDD) - ramp(time, fall + 0.2e-9, 0, VDD)
            columns[f"v(xadc.f{cycle})"] = ramp(time, timer + 0.1e-9, 0, VDD)
        bit, other = (VDD, 0.0) if decisions[index] else (0.0, VDD)
        if rails is not None:
            bit, other = rails
        columns[f"v(xadc.d{cycle})"] = ramp(time, load, 0, bit)
        columns[f"v(xadc.xcore.bm{cycle})"] = ramp(time, load, 0, other)
        step = ramp(time, rise - 0.5e-9, 0, 1)
        top = 2e-3 * (1 - step) + residues[index] * step
        if cycle == 6:
            columns["v(xadc.xcore.topp)"] = np.where(time > TIMING[7][1] * 1e-9, 0.45 + top / 2, columns["v(xadc.xcore.topp)"])
            columns["v(xadc.xcore.topn)"] = np.where(time > TIMING[7][1] * 1e-9, 0.45 - top / 2, columns["v(xadc.xcore.topn)"])
        else:
            columns["v(xadc.xcore.topp)"] = 0.45 + top / 2
            columns["v(xadc.xcore.topn)"] = 0.45 - top / 2

    # DOUT shows the second sample from the fourth CLK rise
    shown = time > 189.6e-9
    for bit in range(8):
        columns[f"v(dout{bit})"] = np.where(shown, VDD * (code >> bit & 1), 0.0)
    columns["v(ovr)"] = np.where(shown, VDD * ovr, 0.0)

    names = saved_columns()
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


# Deck settings

def bench_module():
    """Import the bench script, which lives outside the package."""
    import importlib.util
    import sys

    benches = os.path.join(os.path.dirname(CASES), "..", "benches")
    sys.path.insert(0, benches)
    spec = importlib.util.spec_from_file_location("nearthr_bench", os.path.join(benches, "nearthr.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tight_repeats_are_100_times_tighter():
    tolerances = bench_module().TOLERANCES
    for label in (MID, QUARTER):
        judged, tight = (dict(item.split("=") for item in text.split()) for text in tolerances[label])
        assert sorted(judged) == sorted(tight) == ["reltol", "vntol"]
        for name in judged:
            assert float(judged[name]) / float(tight[name]) == pytest.approx(100)
    assert tolerances[FLAG_EDGE][1] is None


# Probes of the raw latches

def test_deck_writes_every_column_read():
    analysis = open(os.path.join(os.path.dirname(CASES), "..", "benches", "nearthr_run.inc")).read()
    written = next(line for line in analysis.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == saved_columns()


def test_probe_reads_cycle_7(tmp_path):
    path = write_run(tmp_path / "run.txt", decisions=(1, 0), flags=(1, 0), residues=(3e-6, -5e-6))
    probe = read_probe(path, VDD, 7)
    assert (probe["decision"], probe["flag"]) == (1, 1)
    assert probe["residue"] == pytest.approx(3e-6, rel=1e-3)
    assert probe["decide_s"] == pytest.approx(0.9e-9, abs=5e-12)
    assert probe["high_s"] == pytest.approx(1.1e-9, abs=5e-12)
    assert probe["timer_s"] == pytest.approx(0.85e-9, abs=5e-12)


def test_probe_reads_cycle_6(tmp_path):
    path = write_run(tmp_path / "run.txt", decisions=(1, 0), flags=(1, 0), residues=(3e-6, -5e-6))
    probe = read_probe(path, VDD, 6)
    assert (probe["decision"], probe["flag"]) == (0, 0)
    assert probe["residue"] == pytest.approx(-5e-6, rel=1e-3)
    assert probe["decide_s"] == pytest.approx(0.5e-9, abs=5e-12)
    assert probe["timer_s"] is None


def test_short_step_reads_like_a_final(tmp_path):
    short = read_probe(write_run(tmp_path / "short.txt", stop=PROBE_TIME[6] + 0.2e-9), VDD, 6)
    full = read_probe(write_run(tmp_path / "full.txt"), VDD, 6)
    assert short == full


@pytest.mark.parametrize("rails", [(VDD, VDD), (0.0, 0.0)])
def test_both_rails_equal_fail(tmp_path, rails):
    path = write_run(tmp_path / "run.txt", rails=rails)
    with pytest.raises(MeasurementError, match="both rails"):
        read_probe(path, VDD, 7)


def test_rail_between_levels_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", rails=(0.9, 0.0))
    with pytest.raises(MeasurementError, match="between logic levels"):
        read_probe(path, VDD, 7)


def test_cycle_still_running_at_the_probe_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", state_end=PROBE_TIME[7] * 1e9 + 1)
    with pytest.raises(MeasurementError, match="had not ended"):
        read_probe(path, VDD, 7)


def test_run_that_stops_before_the_probe_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", stop=PROBE_TIME[7] - 1e-9)
    with pytest.raises(MeasurementError, match="before the probe"):
        read_probe(path, VDD, 7)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_probe(str(tmp_path / "none.txt"), VDD, 7)


def test_garbled_run_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_probe(os.path.join(CASES, "nearthr_waves_garbled.txt"), VDD, 7)


def test_run_without_a_latch_fails():
    with pytest.raises(MeasurementError, match="missing columns"):
        read_probe(os.path.join(CASES, "nearthr_waves_without_bm7.txt"), VDD, 7)


def test_final_reads_code_and_ideal(tmp_path):
    path = write_run(tmp_path / "run.txt", vd=-0.4 - 1e-6, decisions=(0, 0), code=64, ovr=1)
    record = read_final(path, VDD, 6)
    assert (record["code"], record["ovr"], record["ideal"], record["decision"]) == (64, 1, 63, 0)
    assert record["input"] == pytest.approx(-0.4 - 1e-6, abs=1e-9)


def test_final_that_stops_early_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", stop=PROBE_TIME[7] + 0.2e-9)
    with pytest.raises(MeasurementError):
        read_final(path, VDD, 7)


# Figures

def record(decision, flag=1, code=128, ovr=1, ideal=128):
    return {"decision": decision, "flag": flag, "code": code, "ovr": ovr, "ideal": ideal}


def good_runs(mid=0.9e-6, quarter=0.9e-6):
    """Return finals and tight repeats that meet every row, with the given bracket widths."""
    finals = {
        (MID, 0): (-0.4e-6, record(0, ideal=127)),
        (MID, 1): (-0.4e-6 + mid, record(1)),
        (QUARTER, 0): (-0.4 - 0.5e-6, record(0, code=64, ideal=63)),
        (QUARTER, 1): (-0.4 - 0.5e-6 + quarter, record(1, code=64, ideal=64)),
        (FLAG_EDGE, 0): (12e-6, record(1, flag=1, ovr=1)),
        (FLAG_EDGE, 1): (12.8e-6, record(1, flag=0, ovr=0)),
    }
    tight = {key: {"decision": value[1]["decision"], "flag": value[1]["flag"]}
             for key, value in finals.items() if key[0] != FLAG_EDGE}
    return finals, tight


def values(finals, tight):
    return dict(figures(finals, tight)[1])


def test_all_flagged_and_close():
    result = values(*good_runs())
    assert result == {"bracket_uv": "0.9000", "missed_flags": "0", "max_error_lsb": "1"}


@pytest.mark.parametrize("widths", [(0.3e-6, 1.7e-6), (1.7e-6, 0.3e-6)])
def test_worst_bracket_of_both_thresholds(widths):
    assert values(*good_runs(*widths))["bracket_uv"] == "1.7000"


@pytest.mark.parametrize("key", [(MID, 0), (QUARTER, 1)])
def test_worst_error_in_either_pair(key):
    finals, tight = good_runs()
    vd, old = finals[key]
    finals[key] = (vd, dict(old, code=old["ideal"] + 3))
    assert values(finals, tight)["max_error_lsb"] == "3"


@pytest.mark.parametrize("key", [(MID, 1), (QUARTER, 0)])
@pytest.mark.parametrize("field", ["flag", "ovr"])
def test_missed_flag_in_either_pair(key, field):
    finals, tight = good_runs()
    vd, old = finals[key]
    finals[key] = (vd, dict(old, **{field: 0}))
    tight[key] = dict(tight[key], flag=finals[key][1]["flag"])
    assert values(finals, tight)["missed_flags"] == "1"


def test_nominal_conversions_count_no_missed_flag():
    finals, tight = good_runs()
    assert finals[(FLAG_EDGE, 1)][1]["ovr"] == 0
    assert values(finals, tight)["missed_flags"] == "0"


@pytest.mark.parametrize("key", [(MID, 0), (QUARTER, 1)])
def test_final_on_the_wrong_side_fails(key):
    finals, tight = good_runs()
    vd, old = finals[key]
    finals[key] = (vd, dict(old, decision=1 - old["decision"]))
    tight[key] = dict(tight[key], decision=1 - old["decision"])
    with pytest.raises(MeasurementError, match="raw bit decided"):
        figures(finals, tight)


@pytest.mark.parametrize("key", [(MID, 0), (MID, 1), (QUARTER, 0), (QUARTER, 1)])
def test_missing_tight_repeat_fails(key):
    finals, tight = good_runs()
    del tight[key]
    with pytest.raises(MeasurementError, match="no repeat at tighter tolerances"):
        figures(finals, tight)


@pytest.mark.parametrize("key", [(MID, 1), (QUARTER, 0)])
@pytest.mark.parametrize("field", ["decision", "flag"])
def test_tight_repeat_that_moves_fails(key, field):
    finals, tight = good_runs()
    tight[key] = dict(tight[key], **{field: 1 - tight[key][field]})
    with pytest.raises(MeasurementError, match="moved"):
        figures(finals, tight)


@pytest.mark.parametrize("side, change", [(1, {"flag": 1}), (1, {"decision": 0}), (0, {"flag": 0})])
def test_flag_edge_that_is_not_one_fails(side, change):
    finals, tight = good_runs()
    vd, old = finals[(FLAG_EDGE, side)]
    finals[(FLAG_EDGE, side)] = (vd, dict(old, **change))
    with pytest.raises(MeasurementError, match="the edge"):
        figures(finals, tight)


def test_flag_edge_at_the_threshold_is_reported():
    finals, tight = good_runs()
    vd, old = finals[(FLAG_EDGE, 0)]
    finals[(FLAG_EDGE, 0)] = (vd, dict(old, flag=0, decision=0, ovr=0))
    lines, values = figures(finals, tight)
    assert any("flag 7 set at no input probed" in line for line in lines)
    assert dict(values)["missed_flags"] == "0"


def test_missing_final_fails():
    finals, tight = good_runs()
    del finals[(QUARTER, 1)]
    with pytest.raises(MeasurementError, match="no final conversion"):
        figures(finals, tight)


def test_reversed_bracket_fails():
    finals, tight = good_runs()
    finals[(MID, 1)] = (finals[(MID, 0)][0] - 1e-7, finals[(MID, 1)][1])
    with pytest.raises(MeasurementError, match="reversed"):
        figures(finals, tight)


# Search

def comparator(threshold, zero, edge=None, tau=28e-12, timed=True, flagged=False):
    """Return a probe function: raw bit above threshold, flag below edge, input (vd - zero).

    The decision time follows t = 600 ps - tau ln|vd - threshold|, as a regenerative latch does.
    With flagged, every probe sets its flag, as the shortest timer does near a threshold.
    """
    def probe(vd):
        flag = int(flagged or edge is not None and threshold < vd < edge)
        result = {"decision": int(vd > threshold), "flag": flag, "residue": 0.975 * (vd - zero)}
        if timed:
            result["decide_s"] = 600e-12 - tau * np.log(max(abs(vd - threshold), 1e-12))
        return result
    return probe


def search(label, ideal, probe):
    engine = Search(label, ideal)
    steps = []
    inputs = engine.next_inputs()
    while inputs:
        for vd in inputs:
            steps.append(vd)
            engine.add(vd, probe(vd))
        inputs = engine.next_inputs()
    return engine, steps


@pytest.mark.parametrize("zero, offset", [(0, 8e-6), (0, -40e-6), (2e-3, 0), (-1e-3, 200e-6)])
def test_search_brackets_a_threshold(zero, offset):
    engine, steps = search(MID, 0.0, comparator(zero + offset, zero))
    assert engine.low <= zero + offset < engine.high
    assert engine.high - engine.low <= RESOLUTION
    assert steps[0] == 0.0
    assert len(steps) <= 14


def test_search_near_its_estimate_is_short():
    _, steps = search(QUARTER, -64 * LSB, comparator(-0.4 + 5e-6, -0.4))
    assert len(steps) == 5


@pytest.mark.parametrize("offset", [-500e-6, 500e-6])
def test_search_far_from_its_estimate_closes_in_on_the_fit(offset):
    engine, steps = search(QUARTER, -0.4, comparator(-0.4 + offset, -0.4 - 200e-6))
    assert engine.low <= -0.4 + offset < engine.high
    assert engine.high - engine.low <= RESOLUTION
    assert len(steps) <= 9


def test_search_without_decision_times_halves():
    engine, steps = search(MID, 0.0, comparator(-40e-6, 0.0, timed=False))
    assert engine.low <= -40e-6 < engine.high
    assert engine.high - engine.low <= RESOLUTION
    assert len(steps) >= 8


@pytest.mark.parametrize("tau", [-28e-12, 1e-9])
def test_search_with_implausible_decision_times_still_brackets(tau):
    engine, _ = search(QUARTER, -0.4, comparator(-0.4 + 300e-6, -0.4 - 100e-6, tau=tau))
    assert engine.low <= -0.4 + 300e-6 < engine.high
    assert engine.high - engine.low <= RESOLUTION


@pytest.mark.parametrize("width", [3e-7, 5e-6, 2e-3])
def test_search_brackets_the_flag_edge(width):
    engine, _ = search(FLAG_EDGE, 0.0, comparator(8e-6, 0.0, 8e-6 + width))
    assert engine.low < 8e-6 + width < engine.high
    assert engine.high - engine.low <= RESOLUTION


def test_search_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match=f"no bracket after {STEP_LIMIT} steps"):
        search(MID, 0.0, lambda vd: {"decision": 0, "flag": 0, "residue": 0.975 * (vd - 1.0), "decide_s": 1e-9})


@pytest.mark.parametrize("slope", [-0.975, 0.1, 5.0])
def test_search_with_a_wrong_input_slope_still_brackets(slope):
    engine, _ = search(MID, 0.0, lambda vd: {"decision": int(vd > 40e-6), "flag": 0, "residue": slope * vd})
    assert engine.low <= 40e-6 < engine.high
    assert engine.high - engine.low <= RESOLUTION


def test_search_with_crossed_decisions_fails():
    engine = Search(MID, 0.0)
    engine.add(1e-6, {"decision": 0, "flag": 0, "residue": 1e-6})
    engine.add(-1e-6, {"decision": 1, "flag": 0, "residue": -1e-6})
    with pytest.raises(MeasurementError, match="lies above"):
        engine.next_inputs()


def test_law_of_a_fitted_search_is_the_latch_law():
    engine, _ = search(MID, 0.0, comparator(-40e-6, 0.0, flagged=True))
    a, tau = engine.law()
    assert a == pytest.approx(600e-12, abs=3e-12)
    assert tau == pytest.approx(28e-12, rel=0.05)


def test_law_needs_a_bracket():
    engine = Search(MID, 0.0)
    engine.add(0.0, comparator(-40e-6, 0.0)(0.0))
    assert engine.law() is None


@pytest.mark.parametrize("offset", [-500.3e-6, 500.3e-6])
@pytest.mark.parametrize("shift", [0.0, 25e-12, -25e-12])
def test_borrowed_law_shortens_the_approach(offset, shift):
    engine = Search(QUARTER, -0.4, borrowed=lambda: (600e-12 + shift, 28e-12))
    probe = comparator(-0.4 + offset, -0.4 - 200e-6, flagged=True)
    steps = 0
    inputs = engine.next_inputs()
    while inputs:
        for vd in inputs:
            steps += 1
            engine.add(vd, probe(vd))
        inputs = engine.next_inputs()
    assert engine.low <= -0.4 + offset < engine.high
    assert engine.high - engine.low <= RESOLUTION
    print(f"borrowed law {shift * 1e12:+.0f} ps, threshold {offset * 1e6:+.0f} uV: {steps} steps")
    assert steps <= 8
