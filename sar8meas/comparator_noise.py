"""Comparator input stage for the noise estimate."""

import os
import re
from dataclasses import dataclass, field

import numpy as np

from . import MeasurementError
from .waves import crossings, sample_at

# Ports of sar_comparator by position, as the top level connects them
PORTS = ("inp", "inn", "ckc", "dp", "dm", "valid", "vdd", "vss")

# A gate that sits between these shares of VDD in the integration phase has no clear state.
LOW_SHARE, HIGH_SHARE = 0.2, 0.8


@dataclass
class Element:
    """One element line of a subcircuit: name, nodes, model and parameter text."""

    name: str
    nodes: list
    model: str = ""
    params: str = ""

    @property
    def kind(self):
        """Return nfet, pfet, c or other."""
        if self.name[0] == "c":
            return "c"
        if self.name[0] == "x" and "nfet" in self.model:
            return "nfet"
        if self.name[0] == "x" and "pfet" in self.model:
            return "pfet"
        return "other"

    def channel(self):
        """Return the drain and source nets of a MOS device."""
        return self.nodes[0], self.nodes[2]

    def param(self, key):
        """Return a numeric parameter, 1 for a missing m or mult."""
        found = re.search(rf"(?:^|\s){key}\s*=\s*([^\s]+)", self.params)
        if not found:
            if key in ("m", "mult"):
                return 1.0
            raise MeasurementError(f"{self.name}: no {key} parameter")
        try:
            return float(found.group(1))
        except ValueError:
            raise MeasurementError(f"{self.name}: {key}={found.group(1)} is not a number") from None


@dataclass
class Stage:
    """The input stage of the comparator found by role."""

    ports: list
    pair_p: list
    pair_n: list
    tail_net: str
    drain_p: str
    drain_n: str
    out_p: str
    out_n: str
    tail_candidates: list
    load: Element
    devices: list
    capacitors: list
    bias_nets: list = field(default_factory=list)

    @property
    def nets(self):
        """Return the internal nets of the stage."""
        return [self.tail_net, self.drain_p, self.drain_n, self.out_p, self.out_n]


def window_vector(stage, net):
    """Return the vector of a net in the window deck: a port by its node outside the cell."""
    if net in stage.ports:
        return f"v({PORTS[stage.ports.index(net)]})"
    return f"v(x1.{net})"


def read_subckt(path, name):
    """Return the ports and elements of one subcircuit of a SPICE netlist."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    # Join continuation lines and drop comments
    lines = []
    for raw in open(path):
        if raw.lstrip().startswith("*"):
            continue
        text = re.split(r"\s[$;]", raw.rstrip("\n"))[0].rstrip()
        if not text.strip():
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation line before any line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    # Find the subcircuit
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            if start is not None:
                raise MeasurementError(f"{path}: {name} is defined twice")
            start = index
    if start is None:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    ports = [word for word in lines[start].lower().split()[2:] if "=" not in word]
    elements = []
    for line in lines[start + 1:]:
        words = line.lower().split()
        if words[0].startswith(".ends"):
            return ports, elements
        if words[0].startswith("."):
            raise MeasurementError(f"{path}: {words[0]} inside {name}")
        elements.append(parse_element(words, path))
    raise MeasurementError(f"{path}: {name} has no .ends")


def parse_element(words, path):
    """Return an Element from the words of one line."""
    # Split parameters off
    line = " ".join(words)
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    plain = [token for token in tokens if "=" not in token]
    params = " ".join(token for token in tokens if "=" in token)
    name = plain[0]
    if name[0] == "x":
        if len(plain) < 3:
            raise MeasurementError(f"{path}: {name} has no nodes or no model")
        return Element(name, plain[1:-1], plain[-1], params)
    if name[0] == "c":
        if len(plain) < 4:
            raise MeasurementError(f"{path}: capacitor {name} has no value")
        return Element(name, plain[1:3], "", " ".join([plain[3], params]).strip())
    return Element(name, plain[1:], "", params)


def find_stage(ports, elements):
    """Find the input pair, tail net, cross-coupled pairs and every device on the stage's nets.

    Every device with its drain or source on a net of the stage is copied; one that leads from
    the stage to a net other than the stage's and the supplies has no known role and fails.
    """
    if len(ports) != len(PORTS):
        raise MeasurementError(f"sar_comparator has {len(ports)} ports, {len(PORTS)} expected")
    inp, inn, vdd, vss = ports[0], ports[1], ports[6], ports[7]
    supplies = {vdd, vss}
    mos = [element for element in elements if element.kind in ("nfet", "pfet")]
    for element in mos:
        if len(element.nodes) != 4:
            raise MeasurementError(f"{element.name}: {len(element.nodes)} nodes, a MOS device has 4")

    # Find the input pair by the gates on INP and INN
    pair_p = [device for device in mos if device.nodes[1] == inp]
    pair_n = [device for device in mos if device.nodes[1] == inn]
    if not pair_p or not pair_n:
        raise MeasurementError(f"no input device on {inp if not pair_p else inn}")
    for device in pair_p + pair_n:
        if device.kind != "nfet":
            raise MeasurementError(f"input device {device.name} is not an NMOS")
    drain_p, tail_p = one_channel(pair_p, "P input")
    drain_n, tail_n = one_channel(pair_n, "N input")
    common = {drain_p, tail_p} & {drain_n, tail_n}
    if len(common) != 1:
        raise MeasurementError(f"the input devices share {len(common)} channel nets, 1 expected")
    tail_net = common.pop()
    drain_p = tail_p if drain_p == tail_net else drain_p
    drain_n = tail_n if drain_n == tail_net else drain_n
    if len({tail_net, drain_p, drain_n} | supplies) != 5:
        raise MeasurementError("the input pair's nets are not distinct from each other and the supplies")

    # Find the cross-coupled NMOS above each input drain
    inputs = pair_p + pair_n
    out_p = cross_coupled_output(mos, inputs, drain_p, supplies, "P")
    out_n = cross_coupled_output(mos, inputs, drain_n, supplies, "N")
    if out_p == out_n or {out_p, out_n} & {tail_net, drain_p, drain_n}:
        raise MeasurementError("the cross-coupled outputs are not two distinct nets")
    for drain, out, other in ((drain_p, out_p, out_n), (drain_n, out_n, out_p)):
        if not any(set(device.channel()) == {drain, out} and device.nodes[1] == other for device in mos):
            raise MeasurementError(f"no NMOS from {drain} to {out} gated by {other}: not cross-coupled")

    # Find the PMOS loads, cross-coupled onto the supply
    loads = [device for device in mos if device.kind == "pfet" and set(device.channel()) == {out_p, vdd}
             and device.nodes[1] == out_n]
    if not loads:
        raise MeasurementError(f"no PMOS from {out_p} to {vdd} gated by {out_n}")

    # Find every device and capacitor on the stage's nets
    stage_nets = {tail_net, drain_p, drain_n, out_p, out_n}
    devices = [device for device in mos if set(device.channel()) & stage_nets]
    for device in devices:
        for net in device.channel():
            if net not in stage_nets | supplies:
                raise MeasurementError(f"{device.name} leads from the input stage to {net}: no known role")
    capacitors = [element for element in elements if element.kind == "c" and set(element.nodes) & stage_nets]
    for element in elements:
        if element.kind == "other" and set(element.nodes) & stage_nets:
            raise MeasurementError(f"{element.name} on the input stage is neither a MOS device nor a capacitor")

    # Find the tail devices and the nets that bias the copy
    tail_candidates = [device for device in devices
                       if device.kind == "nfet" and set(device.channel()) == {tail_net, vss}]
    if not tail_candidates:
        raise MeasurementError(f"no NMOS from {tail_net} to {vss}: no tail device")
    known = stage_nets | supplies | {inp, inn}
    bias_nets = sorted({net for device in devices for net in (device.nodes[1], device.nodes[3]) if net not in known}
                       | {net for element in capacitors for net in element.nodes if net not in known})
    return Stage(ports, pair_p, pair_n, tail_net, drain_p, drain_n, out_p, out_n, tail_candidates, loads[0],
                 devices, capacitors, bias_nets)


def one_channel(devices, what):
    """Return the channel nets shared by parallel devices."""
    channels = {tuple(sorted(device.channel())) for device in devices}
    if len(channels) != 1:
        raise MeasurementError(f"the {what} devices are not in parallel")
    return channels.pop()


def cross_coupled_output(mos, inputs, drain, supplies, side):
    """Return the output net above an input drain, through its cross-coupled NMOS."""
    outputs = set()
    for device in mos:
        if device in inputs or device.kind != "nfet" or drain not in device.channel():
            continue
        other = device.nodes[2] if device.nodes[0] == drain else device.nodes[0]
        if other not in supplies:
            outputs.add(other)
    if len(outputs) != 1:
        raise MeasurementError(f"{len(outputs)} NMOS outputs above the {side} input drain {drain}, 1 expected")
    return outputs.pop()


def read_stage(path):
    """Return the input stage of sar_comparator in a netlist."""
    ports, elements = read_subckt(path, "sar_comparator")
    return find_stage(ports, elements)


def describe(stage):
    """Return lines naming each role found."""
    names = lambda devices: ", ".join(device.name for device in devices)  # noqa: E731
    others = [device for device in stage.devices
              if device not in stage.pair_p + stage.pair_n + stage.tail_candidates]
    return [
        f"input pair {names(stage.pair_p)} and {names(stage.pair_n)}, tail net {stage.tail_net}",
        f"tail candidates {names(stage.tail_candidates)}, PMOS load {stage.load.name}",
        f"outputs {stage.out_p} and {stage.out_n}, also copied {names(others)}",
        f"capacitors {', '.join(element.name for element in stage.capacitors) or 'none'}",
        f"bias nets {', '.join(stage.bias_nets) or 'none'}",
    ]


def integration_phase(columns, stage, vdd, start_level):
    """Return the tail gate, the integration window and the level of each bias net.

    The table holds v(ckc) and every output and bias net, v(x1.NET) inside the cell or v(PORT)
    for a port that wiring capacitance brings among the bias nets, from a clock step of the
    real cell. The tail is the tail candidate whose gate rises first after CKC, the window
    runs from that gate's crossing of VDD/2 to the outputs' common mode falling to start_level,
    and each bias net takes the rail it sits nearest at mid-window.
    """
    time = columns["time"]
    column = lambda net: window_vector(stage, net)  # noqa: E731
    missing = [column(net) for net in [stage.out_p, stage.out_n, *stage.bias_nets] if column(net) not in columns]
    if "v(ckc)" not in columns or missing:
        raise MeasurementError(f"window table lacks {', '.join(missing) or 'v(ckc)'}")
    clock = crossings(time, columns["v(ckc)"], 0.5 * vdd, rising=True)
    if len(clock) != 1:
        raise MeasurementError(f"{len(clock)} rising CKC edges in the window run, 1 expected")

    # Pick the tail by its gate's first rise after CKC
    rises = {}
    for device in stage.tail_candidates:
        gate = device.nodes[1]
        if column(gate) not in columns:
            raise MeasurementError(f"window table lacks {column(gate)}")
        edges = crossings(time, columns[column(gate)], 0.5 * vdd, rising=True)
        edges = edges[edges > clock[0]]
        if len(edges):
            rises[gate] = edges[0]
    if not rises:
        raise MeasurementError("no tail candidate's gate rises after CKC")
    tail_gate = min(rises, key=rises.get)
    gate_time = rises[tail_gate]

    # Find the end of integration
    common = (columns[column(stage.out_p)] + columns[column(stage.out_n)]) / 2
    falls = crossings(time, common, start_level, rising=False)
    falls = falls[falls > gate_time]
    if not len(falls):
        raise MeasurementError(f"the outputs' common mode never falls to {start_level:.3f} V after the tail turns on")
    window = falls[0] - gate_time

    # Round each bias net to its rail at mid-window
    middle = gate_time + window / 2
    levels = {}
    for net in stage.bias_nets:
        level = float(sample_at(time, columns[column(net)], [middle])[0])
        if LOW_SHARE * vdd < level < HIGH_SHARE * vdd:
            raise MeasurementError(f"bias net {net} sits at {level:.3f} V in mid-integration, at no rail")
        levels[net] = vdd if level >= HIGH_SHARE * vdd else 0.0
    if levels.get(tail_gate) != vdd:
        raise MeasurementError(f"tail gate {tail_gate} is not high in mid-integration")
    return tail_gate, float(gate_time), float(window), levels


def copy_lines(stage, levels):
    """Return SPICE lines of the stage's copy, its bias sources and the names of its pair devices.

    The copy's nets are copy_NET; INP and INN become copy_inp and copy_inn, the supplies vdd and
    vss, and each bias net a source at its integration level.
    """
    vdd, vss = stage.ports[6], stage.ports[7]
    mapping = {stage.ports[0]: "copy_inp", stage.ports[1]: "copy_inn", vdd: "vdd", vss: "vss"}
    for net in stage.nets:
        mapping[net] = f"copy_{net}"
    for net in stage.bias_nets:
        if net not in levels:
            raise MeasurementError(f"bias net {net} has no level")
        mapping[net] = f"bias_{net}"
    lines = ["* input stage copy, devices of sar_comparator by role"]
    names = {}
    for device in stage.devices:
        name = f"xcopy_{device.name[1:]}"
        names[device.name] = name
        nodes = " ".join(mapping[net] for net in device.nodes)
        lines.append(f"{name} {nodes} {device.model} {device.params}")
    for element in stage.capacitors:
        nodes = " ".join(mapping[net] for net in element.nodes)
        lines.append(f"ccopy_{element.name[1:]} {nodes} {element.params}")
    lines.append("* bias nets at their integration levels")
    for net in stage.bias_nets:
        lines.append(f"vbias_{net} bias_{net} 0 {levels[net]:.6g}")
    pair = (names[oriented(stage.pair_p, stage.drain_p).name], names[oriented(stage.pair_n, stage.drain_n).name])
    return "\n".join(lines), pair


def oriented(devices, drain):
    """Return the first device whose drain is on the given net, else the first device.

    An extracted finger may name its source first; its vds then reads negative."""
    for device in devices:
        if device.nodes[0] == drain:
            return device
    return devices[0]


def threshold_current(device):
    """Return the current, 100 nA W/L, at which the PMOS load's threshold is taken."""
    width, length = device.param("w"), device.param("l")
    multiple = device.param("m") * device.param("mult")
    if width <= 0 or length <= 0 or multiple <= 0:
        raise MeasurementError(f"{device.name}: size w={width} l={length} m={multiple} is not positive")
    return 100e-9 * width / length * multiple


def read_figures(path, names):
    """Return the values printed as "name = number" in a log, each exactly once."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    found = {name: [] for name in names}
    for line in open(path):
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in found:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise MeasurementError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    values = {}
    for name, seen in found.items():
        if len(seen) != 1:
            raise MeasurementError(f"{path}: {name} printed {len(seen)} times, once expected")
        if not np.isfinite(seen[0]):
            raise MeasurementError(f"{path}: {name} is not finite")
        values[name] = seen[0]
    return values
