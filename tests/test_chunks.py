"""Chunks of the sine records."""

import os
import re

import numpy as np
import pytest

from sar8meas import LSB, MeasurementError
from sar8meas.chunks import (
    DECISIONS, OVERLAP_BOUND, TOPS_COLUMNS, Chunk, assemble, b_source_lines, chunk_points, comparable,
    compare_records, decision_times, overlap_check, plan, read_record, record_power, residues,
    run_decision_times, run_residues, sine_phase, slowest, write_record)
from sar8meas.conversions import ideal_code
from sar8meas.injection import FIRST_RISE, HIGH_SHARE, conversion_windows, noise_points, value_at
from sar8meas.sine import ideal_sndr_db
from sar8meas.spectrum import sndr_db
from sar8meas.waves import read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
RATE = 16e6
PERIOD = 1 / RATE
CYCLES, COUNT = 31, 64
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
FIN = CYCLES * RATE / COUNT


def test_plan_of_four_chunks():
    chunks = plan(1, 64, 4)
    assert [chunk.warmup for chunk in chunks] == [0, 16, 32, 48]
    assert [(chunk.first, chunk.last) for chunk in chunks] == [(1, 16), (17, 32), (33, 48), (49, 64)]
    assert [chunk.overlap for chunk in chunks] == [17, 33, 49, None]
    assert [chunk.windows for chunk in chunks] == [19, 19, 19, 18]
    assert [chunk.shift(RATE) for chunk in chunks] == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    owned = np.concatenate([np.arange(chunk.first, chunk.last + 1) for chunk in chunks])
    assert np.array_equal(owned, np.arange(1, 65))


def test_single_chunk_is_the_long_record():
    (chunk,) = plan(1, 64, 1)
    assert (chunk.warmup, chunk.first, chunk.last, chunk.overlap, chunk.windows) == (0, 1, 64, None, 66)


def test_uneven_plan_gives_each_sample_once():
    chunks = plan(1, 64, 3)
    assert [chunk.periods for chunk in chunks] == [22, 21, 21]
    for chunk, following in zip(chunks, chunks[1:]):
        assert chunk.overlap == following.first == following.warmup + 1


@pytest.mark.parametrize("first, count, chunks", [(1, 64, 0), (1, 4, 5), (0, 64, 4), (1, 64, 2.0), (1, 64, -1)])
def test_bad_plan_fails(first, count, chunks):
    with pytest.raises(MeasurementError):
        plan(first, count, chunks)


def test_local_numbers():
    chunk = plan(1, 64, 4)[1]
    assert chunk.local(16) == 0 and chunk.local(17) == 1 and chunk.local(33) == 17
    for sample in (15, 34):
        with pytest.raises(MeasurementError):
            chunk.local(sample)


def test_phase_known_answers():
    assert [sine_phase(CYCLES, COUNT, warmup) for warmup in (0, 16, 32, 48)] == [0, 270, 180, 90]
    assert sine_phase(CYCLES, COUNT, 1) == pytest.approx(360 * 31 / 64)
    with pytest.raises(MeasurementError):
        sine_phase(CYCLES, COUNT, -1)


def test_shifted_input_equals_the_record_at_every_sample():
    for chunk in plan(1, 64, 4):
        local = FIRST_RISE + HIGH_SHARE * PERIOD + np.arange(chunk.windows) * PERIOD
        shifted = np.sin(2 * np.pi * FIN * local + np.radians(sine_phase(CYCLES, COUNT, chunk.warmup)))
        record = np.sin(2 * np.pi * FIN * (local + chunk.shift(RATE)))
        assert shifted == pytest.approx(record, abs=1e-9)


def long_points():
    return noise_points(conversion_windows(RATE, 66), 0.3, 8, 30e-9)


def test_chunk_noise_equals_the_record_on_its_windows():
    points = long_points()
    for chunk in plan(1, 64, 4):
        for side in points:
            cut = chunk_points(side, RATE, chunk)
            windows = conversion_windows(RATE, chunk.warmup + chunk.windows)[chunk.warmup:]
            local = np.concatenate([np.linspace(start, end, 200) for start, end in windows]) - chunk.shift(RATE)
            assert value_at(cut, local) == pytest.approx(value_at(side, local + chunk.shift(RATE)), abs=1e-12)
            # quiet until its own warm-up window opens
            before = np.linspace(0, windows[0][0] - chunk.shift(RATE), 100)
            assert np.all(value_at(cut, before) == 0)


def test_chunk_noise_of_a_slipped_shift_differs():
    points = long_points()
    chunk = plan(1, 64, 4)[2]
    slipped = Chunk(chunk.index, chunk.warmup + 1, chunk.first + 1, chunk.last + 1, chunk.overlap + 1)
    right, wrong = chunk_points(points[0], RATE, chunk), chunk_points(points[0], RATE, slipped)
    times = np.linspace(100e-9, 1000e-9, 500)
    assert not np.allclose(value_at(right, times), value_at(wrong, times))


def test_bad_noise_points_fail():
    points = long_points()
    chunk = plan(1, 64, 4)[3]
    with pytest.raises(MeasurementError):
        chunk_points(points[0][:, :1], RATE, chunk)
    with pytest.raises(MeasurementError):
        chunk_points(points[0][:len(points[0]) // 2], RATE, chunk)
    lifted = points[0].copy()
    lifted[:, 1] += 0.1
    with pytest.raises(MeasurementError):
        chunk_points(lifted, RATE, chunk)


def test_b_source_reads_back_and_holds():
    points = np.array([[0, 0], [1e-9, 0], [1.05e-9, 0.3], [2e-9, 0.3], [2.05e-9, 0.0]])
    text = b_source_lines("bnoisep", "noise_p", points, 5e-9)
    assert text.startswith("bnoisep noise_p 0 v=pwl(time,")
    assert text.endswith(")")
    numbers = [float(word) for word in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)]
    pairs = np.array(numbers).reshape(-1, 2)
    assert np.allclose(pairs[:-1], points, rtol=1e-9, atol=1e-18)
    assert pairs[-1] == pytest.approx([5e-9, 0.0])


def test_bad_b_source_fails():
    points = np.array([[0, 0], [2e-9, 1], [1e-9, 0]])
    with pytest.raises(MeasurementError):
        b_source_lines("bnoisep", "noise_p", points, 5e-9)
    with pytest.raises(MeasurementError):
        b_source_lines("bnoisep", "noise_p", np.array([[0, 0], [1e-9, 0]]), 1e-9)


def tops_table(values, clk_falls=(2e-9,), clk_rises=(30e-9,), spacing=2e-9):
    """Return a tops table: CLK low from each fall to the next rise, CKC pulses 1 ns wide every
    spacing from 1 ns after a fall, and topdiff stepping to values[k] 0.5 ns before pulse k."""
    time = np.arange(0, 40e-9, 5e-12)
    clk = np.full_like(time, 1.8)
    ckc = np.zeros_like(time)
    topdiff = np.zeros_like(time)
    for fall, rise in zip(clk_falls, clk_rises):
        clk[(time > fall) & (time < rise)] = 0.0
        for index, value in enumerate(values):
            start = fall + 1e-9 + index * spacing
            ckc[(time > start) & (time < start + 1e-9)] = 1.8
            topdiff[time > start - 0.5e-9] = value
    return {"time": time, "v(clk)": clk, "v(xadc.xcore.ckc)": ckc, "topdiff": topdiff}


def test_residues_known_answer():
    values = [0.3, -0.1, 0.05, -0.02, 0.004, -0.002, 0.0009, -0.0004]
    tops = tops_table(values)
    assert residues(tops, 1.8, 2e-9, 30e-9) == pytest.approx(values, abs=1e-12)
    assert run_residues(tops, 1.8, [0])[0] == pytest.approx(values, abs=1e-12)


def test_decision_times_known_answer():
    tops = tops_table([0.3] * 8)
    assert decision_times(tops, 1.8, 2e-9, 30e-9) == pytest.approx(np.full(8, 1e-9), abs=6e-12)
    assert run_decision_times(tops, 1.8, [0])[0] == pytest.approx(np.full(8, 1e-9), abs=6e-12)
    assert slowest([np.full(8, 1e-9), np.linspace(0.5e-9, 1.5e-9, 8)]) == pytest.approx(
        np.maximum(1e-9, np.linspace(0.5e-9, 1.5e-9, 8)))
    # a conversion cut short takes no part, and a record of them fails
    assert slowest([np.full(8, 1e-9), np.full(5, 2e-9)]) == pytest.approx(np.full(8, 1e-9))
    with pytest.raises(MeasurementError):
        slowest([np.full(5, 2e-9)])


def test_decision_without_its_end_fails():
    tops = tops_table([0.3] * 8)
    tops["v(xadc.xcore.ckc)"][tops["time"] > 17.5e-9] = 1.8
    with pytest.raises(MeasurementError):
        decision_times(tops, 1.8, 2e-9, 30e-9)


def test_residues_missing_fail():
    tops = tops_table([0.3] * 8)
    with pytest.raises(MeasurementError):
        residues(tops, 1.8, 30e-9, 39e-9)
    with pytest.raises(MeasurementError):
        run_residues(tops, 1.8, [1])
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "sine_tops_without_ckc.txt"), TOPS_COLUMNS)


RESIDUES = np.array([0.3, -0.1, 0.05, -0.02, 0.004, -0.002, 0.0009, -0.0004])


def test_comparable_needs_every_residue_beyond_the_bound_in_both():
    assert comparable(RESIDUES, RESIDUES)
    near = RESIDUES.copy()
    near[5] = 0.2e-3
    assert not comparable(RESIDUES, near) and not comparable(near, RESIDUES)
    assert not comparable(RESIDUES[:7], RESIDUES) and not comparable(RESIDUES, RESIDUES[:7])
    negative = RESIDUES.copy()
    negative[7] = -0.5e-3
    assert comparable(negative, RESIDUES)


def test_overlap_passes_with_equal_residues_and_codes():
    later = RESIDUES.copy()
    later[0] += 0.1e-3
    lines = overlap_check(17, RESIDUES, later, (120, 120), times=(np.full(8, 0.8e-9), np.full(8, 0.9e-9)))
    assert any("compared and equal" in line for line in lines)
    assert any(line.endswith("CKC high " + " ".join(["0.800"] * 8) + " and " + " ".join(["0.900"] * 8) + " ns")
               for line in lines)
    assert any("+100.0 uV" in line for line in lines)


@pytest.mark.parametrize("held", [0.5e-3, -0.5e-3])
def test_overlap_held_difference_fails_in_both_orders(held):
    later = RESIDUES.copy()
    later[0] += held
    with pytest.raises(MeasurementError):
        overlap_check(17, RESIDUES, later, (120, 120))
    with pytest.raises(MeasurementError):
        overlap_check(17, later, RESIDUES, (120, 120))


def test_overlap_codes_differ_beyond_the_bound_fails():
    with pytest.raises(MeasurementError):
        overlap_check(17, RESIDUES, RESIDUES, (120, 121))
    with pytest.raises(MeasurementError):
        overlap_check(17, RESIDUES, RESIDUES, (121, 120))


def test_overlap_codes_differ_next_to_a_threshold_are_not_compared():
    near = RESIDUES.copy()
    near[6] = 0.1e-3
    lines = overlap_check(17, RESIDUES, near, (120, 121))
    assert any("not compared" in line for line in lines)


@pytest.mark.parametrize("earlier, later", [([], RESIDUES), (RESIDUES, []), (RESIDUES, [np.nan] * 8)])
def test_overlap_without_residues_fails(earlier, later):
    with pytest.raises(MeasurementError):
        overlap_check(17, earlier, later, (120, 120))


def held_voltage(warmup, sample, slip=0.0):
    """Return the sampled input of a sample in a chunk that starts at warmup, with its phase slipped by a time."""
    local = FIRST_RISE + HIGH_SHARE * PERIOD + (sample - warmup) * PERIOD
    phase = np.radians(sine_phase(CYCLES, COUNT, warmup)) + 2 * np.pi * FIN * slip
    return AMPLITUDE * np.sin(2 * np.pi * FIN * local + phase)


def test_slipped_shift_fails_the_overlap_check():
    chunks = plan(1, 64, 4)
    for chunk, following in zip(chunks, chunks[1:]):
        sample = chunk.overlap
        earlier = [held_voltage(chunk.warmup, sample)] + [0.01] * 7
        later = [held_voltage(following.warmup, sample)] + [0.01] * 7
        overlap_check(sample, earlier, later, (1, 1))
    # a slip of 50 ps at the steepest sample, and of a whole period of the clock
    steepest = min(range(1, 64), key=lambda sample: abs(held_voltage(0, sample)))
    earlier = [held_voltage(0, steepest)] + [0.01] * 7
    for slip in (50e-12, -50e-12, PERIOD):
        later = [held_voltage(steepest - 1, steepest, slip)] + [0.01] * 7
        with pytest.raises(MeasurementError):
            overlap_check(steepest, earlier, later, (1, 1))


def test_bound_is_a_sixteenth_of_an_lsb():
    assert OVERLAP_BOUND == pytest.approx(6.25e-3 / 16)
    assert OVERLAP_BOUND == LSB / 16


def test_record_power_counts_each_period_once():
    assert record_power([400, 420, 440, 460], [16, 16, 16, 16], 64) == pytest.approx(430)
    assert record_power([400, 430, 460], [22, 21, 21], 64) == pytest.approx((400 * 22 + 430 * 21 + 460 * 21) / 64)
    assert record_power([400, 800], [32, 32], 64) == pytest.approx(600)
    assert record_power([800, 400], [48, 16], 64) == pytest.approx(700)


@pytest.mark.parametrize("powers, periods", [([400, 420], [32, 33]), ([400, 420], [32]), ([400, 0], [32, 32]),
                                             ([400, np.nan], [32, 32]), ([], [])])
def test_bad_power_fails(powers, periods):
    with pytest.raises(MeasurementError):
        record_power(powers, periods, 64)


def chunk_results(chunks, slip=0):
    """Return what each chunk's run reads: ideal codes of the long record's input."""
    results = []
    for chunk in chunks:
        read = chunk.converted - chunk.warmup
        local = FIRST_RISE + HIGH_SHARE * PERIOD + np.arange(1, read + 1) * PERIOD
        if chunk.index == 1:
            local = local + slip
        vdiff = AMPLITUDE * np.sin(2 * np.pi * FIN * (local + chunk.shift(RATE)))
        codes = ideal_code(vdiff)
        results.append({"sample_time": local, "read_time": local + 2 * PERIOD, "vdiff": vdiff, "code": codes,
                        "ovr": np.zeros(read, dtype=int), "ideal": codes,
                        "residues": [np.full(DECISIONS, 0.01) for _ in range(read)],
                        "durations": [np.full(DECISIONS, 0.8e-9) for _ in range(read)]})
    return results


def test_assemble_known_answer():
    chunks = plan(1, 64, 4)
    record = assemble(chunks, chunk_results(chunks), RATE)
    assert np.array_equal(record["sample"], np.arange(1, 65))
    assert np.array_equal(record["chunk"], np.repeat([0, 1, 2, 3], 16))
    assert np.diff(record["sample_time"]) == pytest.approx(np.full(63, PERIOD))
    whole = assemble(plan(1, 64, 1), chunk_results(plan(1, 64, 1)), RATE)
    assert np.array_equal(record["code"], whole["code"])
    assert record["vdiff"] == pytest.approx(whole["vdiff"], abs=1e-12)


def test_assemble_of_a_slipped_chunk_fails():
    chunks = plan(1, 64, 4)
    with pytest.raises(MeasurementError):
        assemble(chunks, chunk_results(chunks, slip=PERIOD), RATE)


def test_assemble_with_a_missing_conversion_fails():
    chunks = plan(1, 64, 4)
    results = chunk_results(chunks)
    results[2] = {key: value[:-1] for key, value in results[2].items()}
    with pytest.raises(MeasurementError):
        assemble(chunks, results, RATE)
    with pytest.raises(MeasurementError):
        assemble(chunks, results[:3], RATE)


def test_record_table_reads_back(tmp_path):
    chunks = plan(1, 64, 4)
    record = assemble(chunks, chunk_results(chunks), RATE)
    record["residues"][5] = RESIDUES[:6]
    record["durations"][5] = np.linspace(0.7e-9, 0.9e-9, 6)
    path = str(tmp_path / "sine_record.txt")
    write_record(path, record)
    back = read_record(path)
    assert back["durations"][5] == pytest.approx(np.linspace(0.7e-9, 0.9e-9, 6), abs=1e-15)
    assert back["durations"][4] == pytest.approx(np.full(DECISIONS, 0.8e-9), abs=1e-15)
    assert np.array_equal(back["sample"], record["sample"])
    assert np.array_equal(back["code"], record["code"])
    assert back["vdiff"] == pytest.approx(record["vdiff"], abs=1e-9)
    assert back["residues"][5] == pytest.approx(RESIDUES[:6], abs=1e-9)
    assert len(back["residues"][4]) == DECISIONS


@pytest.mark.parametrize("name", ["sine_record_garbled.txt", "sine_record_without_code.txt", "none.txt"])
def test_garbled_or_missing_record_table_fails(name):
    with pytest.raises(MeasurementError):
        read_record(os.path.join(CASES, name))


def test_record_table_without_decisions_fails(tmp_path):
    chunks = plan(1, 64, 4)
    record = assemble(chunks, chunk_results(chunks), RATE)
    record["residues"][3] = np.array([])
    path = str(tmp_path / "sine_record.txt")
    write_record(path, record)
    with pytest.raises(MeasurementError):
        read_record(path)


def records_of(codes, residue_lists, slow=None):
    durations = [np.full(DECISIONS, 0.8e-9) for _ in codes]
    if slow is not None:
        durations[slow] = np.full(DECISIONS, 0.8e-9) + np.eye(DECISIONS)[-1] * 0.2e-9
    return {"sample": np.arange(1, len(codes) + 1), "code": np.array(codes), "residues": residue_lists,
            "durations": durations}


def test_compare_lists_the_differing_conversions():
    chunks = plan(1, 64, 1)
    codes = chunk_results(chunks)[0]["code"][:64]
    other = codes.copy()
    other[10] += 1
    near = RESIDUES.copy()
    near[7] = -0.05e-3
    lists = [RESIDUES] * 64
    changed = list(lists)
    changed[10] = near
    difference, differing, lines = compare_records(records_of(codes, lists), records_of(other, changed, 10), CYCLES)
    assert list(differing) == [10]
    assert any(line.startswith("sample 11: chunked CKC high") and line.endswith("slowest of the record 0.800 0.800 "
                                                                                "0.800 0.800 0.800 0.800 0.800 1.000 ns")
               for line in lines)
    assert difference == pytest.approx(sndr_db(other, CYCLES) - sndr_db(codes, CYCLES))
    assert difference < 0
    assert any(line.startswith("sample 11:") and "nearest threshold 50.0 uV" in line for line in lines)
    same, none, _ = compare_records(records_of(codes, lists), records_of(codes, lists), CYCLES)
    assert same == 0 and len(none) == 0


def test_compare_of_different_samples_fails():
    codes = list(range(100, 164))
    first = records_of(codes, [RESIDUES] * 64)
    second = dict(first, sample=np.arange(2, 66))
    with pytest.raises(MeasurementError):
        compare_records(first, second, CYCLES)


def test_ideal_sndr_spans_the_phases_of_a_short_record():
    index = np.arange(COUNT)
    figures = [ideal_sndr_db(AMPLITUDE * np.sin(2 * np.pi * CYCLES * index / COUNT + phase), CYCLES)
               for phase in np.linspace(0, 2 * np.pi, 2000, endpoint=False)]
    assert min(figures) == pytest.approx(47.9, abs=0.1)
    assert max(figures) == pytest.approx(51.3, abs=0.1)


def test_ideal_sndr_of_a_long_record_is_the_textbook_figure():
    index = np.arange(4096)
    vdiff = AMPLITUDE * np.sin(2 * np.pi * 1021 * index / 4096 + 0.3)
    assert ideal_sndr_db(vdiff, 1021) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)
    # twice the input clips, and a swapped sign reads the same as the ideal record
    assert ideal_sndr_db(2 * vdiff, 1021) < 30
    assert ideal_sndr_db(-vdiff, 1021) == pytest.approx(ideal_sndr_db(vdiff, 1021), abs=0.3)


def test_ideal_sndr_of_a_garbled_input_fails():
    with pytest.raises(MeasurementError):
        ideal_sndr_db([0.1, 0.2, 0.3], CYCLES)
    garbled = AMPLITUDE * np.sin(2 * np.pi * CYCLES * np.arange(COUNT) / COUNT)
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        ideal_sndr_db(garbled, CYCLES)
