"""sar8 comparator noise for the sine benches."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.comparator_noise import (  # noqa: E402
    copy_lines, describe, integration_phase, read_figures, read_stage, threshold_current, window_vector)
from sar8meas.chunks import b_source_lines  # noqa: E402
from sar8meas.injection import conversion_windows, noise_points, source_rms  # noqa: E402
from sar8meas.waves import read_table  # noqa: E402

# The estimate and what it leaves out
# ngspice has no periodic noise analysis and its devices are silent in transient, so the
# figure is an estimate from .noise. Every device whose channel touches the input stage of the
# signed-off comparator is copied, found by its role (input pair, tail, both cross-coupled
# pairs, reset devices), with the wire capacitors on those nets. The copy is held at the DC bias
# of mid-integration, read from a clock step of the real cell at the same corner. Each gate that
# a clock drives sits at the rail it is nearest then, and the outputs are held at VDD - |Vtp|/2.
# The thermal and flicker noise of the copied devices is referred to the input and integrated
# from the record's bin spacing up to 1/(2 T), the noise bandwidth of an integration over the
# window T. T runs from the tail gate's rise to the outputs' common mode falling by |Vtp|, where
# the PMOS pair starts to regenerate. The estimate leaves out the bias changing during
# integration, the noise of regeneration and of the SR latch, and kickback. It also leaves out
# the sampled kT/C of the CDAC, which the transient lacks as well. The source resistance is
# noiseless here, because its noise is that kT/C.

WINDOW_DECK = """* sar8 comparator integration window
.include {header}
.include {netlist}

* supplies
vsupply vdd 0 {{vdd}}
vss vss 0 0

* real cell, balanced input through 100 ohm and its CDAC load
vcm cm 0 0.9
rsp cm inp 100
rsn cm inn 100
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
vck cks 0 pwl(0 0 1n 0 1.05n {{vdd}})
rck cks ckc 50
x1 inp inn ckc dp dm valid vdd vss sar_comparator
cdp dp 0 30f
cdm dm 0 30f
cvalid valid 0 40f

* PMOS load threshold at a constant current of 100 nA W/L
* The models' own vth output swings from 0.55 V to near zero over the corners, so it is not used.
xthreshold threshold threshold vdd vdd {load_model} {load_params}
ithreshold threshold 0 {current:.6e}

.control
set num_threads=1
op
let threshold_v = v(vdd) - v(threshold)
echo "threshold_v = $&threshold_v"
tran 1p 1.6n
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata comparator_window.txt {vectors}
.endc
.end
"""

ESTIMATE_DECK = """* sar8 comparator input-referred noise, an estimate
.include {header}

* supplies
vsupply vdd 0 {{vdd}}
vss vss 0 0

{copy}

* input, balanced at 0.9 V
* The source resistance is noiseless, because its noise is already in the sampled kT/C.
vicm icm 0 0.9
vdiff idp icm dc 0 ac 1
rip idp copy_inp 1m noisy=0
rin icm copy_inn 1m noisy=0

* output hold, 1 ohm noiseless sense, so that the output reads the differential current
vhold hold 0 {hold:.6f}
rsensep hold copy_{out_p} 1 noisy=0
rsensen hold copy_{out_n} 1 noisy=0

* Keep the Sparse solver: KLU breaks .noise.
.options sparse

.control
set num_threads=1
set failed = 0
op

* check a balanced, saturated input pair
if abs(v(copy_{drain_p}) - v(copy_{drain_n})) gt 1e-6
  echo "estimate: the input pair's drains differ"
  set failed = 1
end
if abs(@m.{pair_p}.m{pair_model}[vds]) lt @m.{pair_p}.m{pair_model}[vdsat]
  echo "estimate: the input device is not saturated"
  set failed = 1
end
let gm = @m.{pair_p}.m{pair_model}[gm]
set gm = "$&gm"

* input-referred noise up to the noise bandwidth
noise v(copy_{out_p}, copy_{out_n}) vdiff dec 50 {low:.6e} {high:.6e}
let total = inoise_total
set total = "$&total"
setplot previous
let density = inoise_spectrum[length(inoise_spectrum) - 1]
set density = "$&density"

if $failed = 0
  let noise_uv = $total * 1e6
  let density_nv = $density * 1e9
  let gm_ms = $gm * 1e3
  echo "noise_uv = $&noise_uv"
  echo "density_nv = $&density_nv"
  echo "gm_ms = $&gm_ms"
end
.endc
.end
"""


def estimate(folder, header, netlist, vdd, low):
    """Return the comparator's input-referred noise in V rms and lines that describe it."""
    stage = read_stage(netlist)
    lines = describe(stage)

    # Run a clock step of the real cell
    nets = [stage.out_p, stage.out_n, *stage.bias_nets]
    vectors = " ".join(["v(ckc)", *(window_vector(stage, net) for net in nets)])
    deck = WINDOW_DECK.format(header=header, netlist=netlist, load_model=stage.load.model,
                              load_params=stage.load.params, current=threshold_current(stage.load),
                              vectors=vectors)
    run_deck(folder, "comparator_window", deck)
    threshold = read_figures(os.path.join(folder, "comparator_window.log"), ["threshold_v"])["threshold_v"]
    if not 0 < threshold < vdd:
        raise MeasurementError(f"PMOS threshold {threshold:.3f} V is not between 0 and VDD")
    columns = read_table(os.path.join(folder, "comparator_window.txt"), vectors.split())
    tail_gate, _, window, levels = integration_phase(columns, stage, vdd, vdd - threshold)

    # Run .noise of the copy at the integration bias
    copy, (pair_p, _) = copy_lines(stage, levels)
    deck = ESTIMATE_DECK.format(header=header, copy=copy, hold=vdd - threshold / 2, out_p=stage.out_p,
                                out_n=stage.out_n, drain_p=stage.drain_p, drain_n=stage.drain_n,
                                pair_p=pair_p, pair_model=stage.pair_p[0].model, low=low, high=1 / (2 * window))
    run_deck(folder, "comparator_estimate", deck)
    figures = read_figures(os.path.join(folder, "comparator_estimate.log"), ["noise_uv", "density_nv", "gm_ms"])
    if not figures["noise_uv"] > 0:
        raise MeasurementError(f"noise of {figures['noise_uv']} uV is not positive")
    lines.append(f"tail gate {tail_gate}, integration window {window * 1e12:.1f} ps, "
                 f"noise bandwidth {1e-9 / (2 * window):.3f} GHz from {low / 1e3:.0f} kHz")
    lines.append(f"PMOS threshold {threshold:.3f} V, pair gm {figures['gm_ms']:.3f} mS, "
                 f"density at the top {figures['density_nv']:.2f} nV/rtHz")
    levels_text = ", ".join(f"{net} {level:.2f} V" for net, level in levels.items())
    lines.append(f"bias in mid-integration: {levels_text}")
    return figures["noise_uv"] * 1e-6, window, lines


def compose(title, header, netlist, params, parts, extra=""):
    """Return a deck: title, models and cells, parameters, the bench parts, then extra lines."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".param {params}"]
    for part in parts:
        lines.append(open(os.path.join(ROOT, "benches", part)).read().replace("$ROOT", ROOT))
    if extra:
        lines.append(extra)
    lines.append(".end\n")
    return "\n".join(lines)


def coupling_gain(folder, header, netlist, rate):
    """Return the gain from one side's source onto its top plate and the length of a conversion.

    Both come from one short run, the gain from a step of the sources after the conversion of
    sample 1 is done.
    """
    deck = compose("sar8 top-plate coupling gain", header, netlist, f"fs={rate:.6e}",
                   ["sine_coupling.inc", "sine_body.inc"])
    run_deck(folder, "sine_coupling", deck)
    figures = read_figures(os.path.join(folder, "sine_coupling.log"), ["coupling_gain_ppm", "conversion_ns"])
    gain, conversion = figures["coupling_gain_ppm"] * 1e-6, figures["conversion_ns"] * 1e-9
    if not 0 < gain < 1:
        raise MeasurementError(f"coupling gain {gain} is not between 0 and 1")
    if not 0 < conversion < 1 / rate:
        raise MeasurementError(f"conversion of {conversion * 1e9:.2f} ns does not fit a period")
    return gain, conversion


def source_points(rate, windows, noise_rms, gain, span, seed):
    """Return the rms of each source and the points of both, stepping in the first span of each window."""
    rms = source_rms(noise_rms, gain)
    return rms, noise_points(conversion_windows(rate, windows), rms, seed, span)


def write_points(path, points):
    """Write both noise sources as B sources with a pwl of time, which set no breakpoints."""
    # Held flat from 1 us after the last point
    hold = max(side[-1, 0] for side in points) + 1e-6
    with open(path, "w") as handle:
        handle.write("* sar8 comparator noise sources, seeded\n")
        handle.write(b_source_lines("bnoisep", "noise_p", points[0], hold) + "\n")
        handle.write(b_source_lines("bnoisen", "noise_n", points[1], hold) + "\n")


def write_sources(path, rate, windows, noise_rms, gain, span, seed):
    """Write both seeded noise sources, stepping in the first span of each conversion window.

    Return the rms of each source and their points.
    """
    rms, points = source_points(rate, windows, noise_rms, gain, span, seed)
    write_points(path, points)
    return rms, points


def seed_of(base):
    """Return the seed of the draws: a fixed base plus SIGNOFF_SEED when there is one."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        return base + (int(text) if text else 0)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_SEED {text!r} is not an integer") from None
