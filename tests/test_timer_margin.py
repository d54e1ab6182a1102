"""Timer margin bench measurements."""

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.timing import SMALL_INPUT

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))


def bench():
    """Return benches/timer_margin.py as a module."""
    spec = importlib.util.spec_from_file_location("timer_margin_bench", os.path.join(ROOT, "benches", "timer_margin.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TAU = 30e-12
INTERCEPT = 600e-12 - TAU * math.log(0.4)
CLOCK = 150e-12
PULSE = 50e-12
THRESHOLD = -100e-6


def cycle(decision, clock=CLOCK, tout=None):
    """Return a cycle's edges for a decision time, all from a CKC rise at 10 ns."""
    start = 10e-9
    return {"ckc_rise": start, "valid": start + decision, "ckc_fall": start + decision + clock,
            "valid_fall": start + decision + clock + 500e-12, "tout": None if tout is None else start + tout}


def loops(module, large_decision=None):
    """Return decided loops that follow t = a - tau ln|v - threshold|, in the bench's input order."""
    result = []
    for volts in module.INPUTS:
        decision = INTERCEPT - TAU * math.log(abs(volts - THRESHOLD))
        if volts == module.INPUTS[-1] and large_decision is not None:
            decision = large_decision
        result.append({"first": cycle(decision), "second": cycle(decision), "positive": volts > THRESHOLD, "flags": []})
    return result


def held(short, long, nominal):
    """Return held loops at TSEL 00 and 10 whose timers fire at the given delays."""
    return [{"first": cycle(3e-9, tout=long), "second": {"ckc_rise": 10e-9, "valid": None, "valid_fall": None,
                                                          "ckc_fall": None, "tout": 10e-9 + short}},
            {"first": cycle(3e-9), "second": {"ckc_rise": 10e-9, "valid": None, "valid_fall": None,
                                              "ckc_fall": None, "tout": 10e-9 + nominal}}]


def test_measure_known_margins():
    print("timer_margin: margins of a timer between known flag edges")
    module = bench()
    samples = ([700e-12] * 12, [900e-12] * 12)
    figures = module.measure(loops(module, 600e-12), held(900e-12, 905e-12, 1.3e-9), samples, PULSE, [PULSE] * 12)
    # Flag edge of 64 LSB: 600 + 150 - 50 = 700 ps, so the low margin is 200 ps.
    assert figures["flag_edge_64lsb_ps"] == pytest.approx(700.0, abs=0.5)
    assert figures["margin_low_ps"] == pytest.approx(200.0, abs=0.5)
    # Flag edge of 1 uV from the law, against the later TSEL 00 delay
    flag_small = INTERCEPT - TAU * math.log(SMALL_INPUT) + CLOCK - PULSE
    assert figures["margin_high_ps"] == pytest.approx((flag_small - 905e-12) * 1e12, abs=0.5)
    assert figures["tau_ps"] == pytest.approx(30.0, rel=1e-3)
    assert figures["threshold_uv"] == pytest.approx(-100.0, abs=0.5)
    nominal = math.exp((INTERCEPT + CLOCK - PULSE - 1.3e-9) / TAU) / LSB
    assert figures["metastable_lsb"] == pytest.approx(nominal, rel=1e-2)
    assert figures["sigma_timer_ps"] == pytest.approx(0.0, abs=1e-6)


def test_measure_takes_spread_off_both_sides():
    print("timer_margin: a 10 ps timer spread takes 30 ps off each margin")
    module = bench()
    spread = [890e-12, 910e-12] * 6
    plain = module.measure(loops(module, 600e-12), held(900e-12, 900e-12, 1.3e-9), ([700e-12] * 12, [900e-12] * 12),
                           PULSE, [PULSE] * 12)
    spread_figures = module.measure(loops(module, 600e-12), held(900e-12, 900e-12, 1.3e-9),
                                    ([700e-12] * 12, spread), PULSE, [PULSE] * 12)
    allowance = 3 * float(np.std(spread, ddof=1)) * 1e12
    assert plain["margin_low_ps"] - spread_figures["margin_low_ps"] == pytest.approx(allowance, rel=1e-6)
    assert plain["margin_high_ps"] - spread_figures["margin_high_ps"] == pytest.approx(allowance, rel=1e-6)
    assert spread_figures["metastable_00_lsb"] > plain["metastable_00_lsb"]


@pytest.mark.parametrize("short, long", [(880e-12, 920e-12), (920e-12, 880e-12)])
def test_measure_takes_earlier_timer_low_and_later_high(short, long):
    print(f"timer_margin: cycle 6 at {short * 1e12:.0f} ps and cycle 7 at {long * 1e12:.0f} ps")
    module = bench()
    figures = module.measure(loops(module, 600e-12), held(short, long, 1.3e-9), ([700e-12] * 12, [900e-12] * 12),
                             PULSE, [PULSE] * 12)
    assert figures["margin_low_ps"] == pytest.approx(180.0, abs=0.5)
    flag_small = INTERCEPT - TAU * math.log(SMALL_INPUT) + CLOCK - PULSE
    assert figures["margin_high_ps"] == pytest.approx((flag_small - 920e-12) * 1e12, abs=0.5)


def test_measure_refuses_a_wrong_large_decision():
    print("timer_margin: a 64 LSB loop decided negative fails")
    module = bench()
    decided = loops(module, 600e-12)
    decided[-1]["positive"] = False
    with pytest.raises(MeasurementError, match="wrong way"):
        module.measure(decided, held(900e-12, 900e-12, 1.3e-9), ([700e-12] * 12, [900e-12] * 12), PULSE, [PULSE] * 12)


def test_timer_that_never_fires_fails():
    print("timer_margin: a held TSEL 00 timer with no TOUT fails")
    module = bench()
    silent = held(900e-12, 900e-12, 1.3e-9)
    silent[0]["second"]["tout"] = None
    with pytest.raises(MeasurementError, match="did not fire"):
        module.timer_delays(silent)


def test_pulses_read_overlap_and_set():
    print("timer_margin: overlap at the pins and the set flag of two latches")
    module = bench()
    results = module.read_pulses(os.path.join(CASES, "timer_margin_pulses.txt"), 1.8, 2)
    assert results[0][0] == pytest.approx(60e-12, abs=1e-13) and bool(results[0][1])
    assert results[1][0] == pytest.approx(40e-12, abs=1e-13) and not bool(results[1][1])


def test_pulses_missing_or_garbled_fail():
    print("timer_margin: a missing or garbled pulse table fails")
    module = bench()
    with pytest.raises(MeasurementError):
        module.read_pulses(os.path.join(CASES, "no_such_table.txt"), 1.8, 2)
    with pytest.raises(MeasurementError):
        module.read_pulses(os.path.join(CASES, "timer_margin_pulses_garbled.txt"), 1.8, 2)


def test_header_seed_known_and_missing(tmp_path):
    print("timer_margin: the seed of a model header, and a header with none")
    module = bench()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.option seed=17 \n.temp 27\n")
    assert module.header_seed(str(header)) == 17
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(MeasurementError, match="no seed"):
        module.header_seed(str(header))
    with pytest.raises(MeasurementError):
        module.header_seed(str(tmp_path / "missing.spice"))


def test_measure_refuses_an_unfinished_cycle():
    print("timer_margin: a loop whose cycle 6 has no VALID fails")
    module = bench()
    decided = loops(module, 600e-12)
    decided[3]["second"]["valid"] = None
    with pytest.raises(MeasurementError, match="did not finish cycle 6"):
        module.measure(decided, held(900e-12, 900e-12, 1.3e-9), ([700e-12] * 12, [900e-12] * 12), PULSE, [PULSE] * 12)
