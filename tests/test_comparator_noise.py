"""Comparator input stage for the noise estimate."""

import os

import numpy as np
import pytest

from sar8meas import MeasurementError
from sar8meas.comparator_noise import (
    copy_lines, integration_phase, read_figures, read_stage, threshold_current, window_vector)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, f"sine_comparator_{name}.spice")


def signoff_form(tmp_path):
    """Write the schematic case as signoff writes cells: one line a device, lower-case sizes."""
    lines = []
    for line in open(case("schematic")):
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip().replace(" L=", " l=").replace(" W=", " w="))
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench sine\n" + "\n".join(lines) + "\n")
    return str(path)


def names(devices):
    return sorted(device.name for device in devices)


def test_roles_of_the_schematic():
    print("reading the schematic comparator")
    stage = read_stage(case("schematic"))
    assert names(stage.pair_p) == ["xminp"]
    assert names(stage.pair_n) == ["xminn"]
    assert (stage.tail_net, stage.drain_p, stage.drain_n) == ("tail", "dip", "din")
    assert (stage.out_p, stage.out_n) == ("outn", "outp")
    assert names(stage.tail_candidates) == ["xmtail"]
    assert stage.load.name == "xmxpp"
    assert stage.bias_nets == ["ckd"]
    assert len(stage.devices) == 12
    assert "xmrt" in names(stage.devices)
    assert sorted(element.name for element in stage.capacitors) == ["cw2", "cw3", "cw4", "cw5", "cw6"]
    assert threshold_current(stage.load) == pytest.approx(100e-9 * 3 / 0.35)


def test_signoff_form_gives_the_same_roles(tmp_path):
    print("reading the comparator in signoff's form")
    stage = read_stage(signoff_form(tmp_path))
    assert names(stage.devices) == names(read_stage(case("schematic")).devices)
    assert stage.bias_nets == ["ckd"]


def test_tail_reset_device_is_copied_and_biased():
    print("reading the comparator with a tail reset device")
    stage = read_stage(case("tail_reset"))
    assert names(stage.tail_candidates) == ["xmtail", "xmtrst"]
    assert stage.bias_nets == ["ckb", "ckd"]
    text, pair = copy_lines(stage, {"ckb": 0.0, "ckd": VDD})
    assert "xcopy_mtrst copy_tail bias_ckb vss vss" in text
    assert "vbias_ckb bias_ckb 0 0" in text
    assert pair == ("xcopy_minp", "xcopy_minn")


def test_copy_keeps_no_net_of_the_cell():
    stage = read_stage(case("schematic"))
    text, _ = copy_lines(stage, {"ckd": VDD})
    devices = [line.split() for line in text.splitlines() if line.startswith(("xcopy", "ccopy"))]
    assert len(devices) == 17
    allowed = {"vdd", "vss", "copy_inp", "copy_inn", "bias_ckd"} | {f"copy_{net}" for net in stage.nets}
    for words in devices:
        nodes = words[1:5] if words[0].startswith("x") else words[1:3]
        assert set(nodes) <= allowed, words
    assert "xcopy_minp copy_dip copy_inp copy_tail vss" in text
    assert "xcopy_mtail copy_tail bias_ckd vss vss" in text
    assert "vbias_ckd bias_ckd 0 1.8" in text


def test_copy_needs_every_level():
    stage = read_stage(case("tail_reset"))
    with pytest.raises(MeasurementError):
        copy_lines(stage, {"ckd": VDD})


@pytest.mark.parametrize("name", ["no_pair", "unknown_role", "truncated"])
def test_garbled_cells_fail(name):
    print(f"reading the garbled case {name}")
    with pytest.raises(MeasurementError):
        read_stage(case(name))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_stage(str(tmp_path / "none.spice"))


def window_table(gate_rise=1.05e-9, window=120e-12, start_level=1.5, ckb_low=True, outputs_fall=True):
    """Return columns of a clock step: CKC at 1 ns, CKD rising through VDD/2 at gate_rise, CKB falling,
    and the outputs' common mode falling linearly to start_level a window after gate_rise."""
    time = np.arange(0, 1.6e-9, 1e-12)
    ramp = lambda at, width: np.clip((time - at) / width + 0.5, 0, 1)  # noqa: E731
    columns = {"time": time, "v(ckc)": VDD * ramp(1.0e-9, 20e-12), "v(x1.ckd)": VDD * ramp(gate_rise, 20e-12)}
    columns["v(x1.ckb)"] = VDD * (1 - ramp(gate_rise - 20e-12, 20e-12)) if ckb_low else np.full_like(time, 0.9)
    slope = (VDD - start_level) / window if outputs_fall else 0.0
    common = VDD - slope * np.clip(time - gate_rise, 0, None)
    columns["v(x1.outn)"] = common + 0.01
    columns["v(x1.outp)"] = common - 0.01
    return columns


def test_window_and_levels_known_answer():
    print("finding the integration window of a synthetic clock step")
    stage = read_stage(case("tail_reset"))
    gate, gate_time, window, levels = integration_phase(window_table(), stage, VDD, 1.5)
    assert gate == "ckd"
    assert gate_time == pytest.approx(1.05e-9, abs=1e-12)
    assert window == pytest.approx(120e-12, abs=2e-12)
    assert levels == {"ckb": 0.0, "ckd": VDD}


@pytest.mark.parametrize("reverse", [False, True])
def test_tail_is_the_gate_that_rises_first(reverse):
    stage = read_stage(case("tail_reset"))
    if reverse:
        stage.tail_candidates.reverse()
    columns = window_table()
    # The reset device's gate rises late, after the window
    columns["v(x1.ckb)"] = VDD * np.clip((columns["time"] - 1.4e-9) / 20e-12, 0, 1)
    gate, _, window, _ = integration_phase(columns, stage, VDD, 1.5)
    assert gate == "ckd"
    assert window == pytest.approx(120e-12, abs=2e-12)


def test_bias_between_rails_fails():
    stage = read_stage(case("tail_reset"))
    with pytest.raises(MeasurementError):
        integration_phase(window_table(ckb_low=False), stage, VDD, 1.5)


def test_outputs_that_never_fall_fail():
    stage = read_stage(case("schematic"))
    with pytest.raises(MeasurementError):
        integration_phase(window_table(outputs_fall=False), stage, VDD, 1.5)


def test_missing_column_fails():
    stage = read_stage(case("schematic"))
    columns = window_table()
    del columns["v(x1.ckd)"]
    with pytest.raises(MeasurementError):
        integration_phase(columns, stage, VDD, 1.5)


def test_figures_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nnoise_uv = 384.386\n  gm_ms = 1.955\nother = 3\n")
    assert read_figures(str(log), ["noise_uv", "gm_ms"]) == {"noise_uv": 384.386, "gm_ms": 1.955}


@pytest.mark.parametrize("text", ["noise_uv = \n", "noise_uv = abc\n", "gm_ms = 1\n", "noise_uv = 1\nnoise_uv = 2\n",
                                  "noise_uv = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_figures(str(log), ["noise_uv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(str(tmp_path / "none.log"), ["noise_uv"])


def test_extracted_form_roles_and_ports():
    print("reading the comparator in extracted form")
    stage = read_stage(case("extracted"))
    assert names(stage.pair_p) == ["x6", "x7"]
    assert names(stage.pair_n) == ["x8", "x9"]
    assert (stage.tail_net, stage.drain_p, stage.drain_n) == ("tail", "dip", "din")
    assert names(stage.tail_candidates) == ["x4", "x5"]
    assert "x10" not in names(stage.devices)
    assert stage.bias_nets == ["ckd", "v0", "valid"]
    assert window_vector(stage, "valid") == "v(valid)"
    assert window_vector(stage, "v0") == "v(x1.v0)"
    text, pair = copy_lines(stage, {"ckd": VDD, "v0": VDD, "valid": 0.0})
    # the finger that names its drain first is the one whose vds is read
    assert pair == ("xcopy_7", "xcopy_8")
    assert "ccopy_w3 bias_valid copy_outp" in text
    assert "vbias_valid bias_valid 0 0" in text


@pytest.mark.parametrize("first", ["x6", "x7"])
def test_pair_device_is_oriented_in_both_orders(first):
    stage = read_stage(case("extracted"))
    stage.pair_p.sort(key=lambda device: device.name != first)
    _, pair = copy_lines(stage, {"ckd": VDD, "v0": VDD, "valid": 0.0})
    assert pair[0] == "xcopy_7"


def test_window_reads_a_port_by_its_outer_node():
    stage = read_stage(case("extracted"))
    columns = window_table()
    columns["v(x1.v0)"] = np.full_like(columns["time"], VDD)
    columns["v(valid)"] = np.zeros_like(columns["time"])
    gate, _, window, levels = integration_phase(columns, stage, VDD, 1.5)
    assert gate == "ckd"
    assert window == pytest.approx(120e-12, abs=2e-12)
    assert levels == {"ckd": VDD, "v0": VDD, "valid": 0.0}
    del columns["v(valid)"]
    with pytest.raises(MeasurementError):
        integration_phase(columns, stage, VDD, 1.5)
