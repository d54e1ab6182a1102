"""sar8 start-up bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from deckrun import run_deck, signoff_environment  # noqa: E402
from sar8meas import MeasurementError  # noqa: E402
from sar8meas.startup import count_wrong_codes  # noqa: E402

DECK = """* sar8 start-up run: {name}
.include {header}
.include {netlist}
.include {root}/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["{root}/build/sar8_backend.vvp"] delay=1p
.param lsb=6.25m vcm=0.9 kref=1.028 vd={{({code}-127.5)*lsb}}
.options xtrtol=7 klu bypass=1

vsupply vdd 0 {supply}
vrefp refp_src 0 {{0.8*kref}}
vrefm refm_src 0 {{0.4*kref}}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10
vclk clk_src 0 pulse(0 {{vdd}} {clock_start} 100p 100p 15.5n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_src rst_n 50
vtsel1 tsel1 0 {{vdd}}
vtsel0 tsel0 0 0
vinp vsp 0 {{vcm+vd/2}}
vinn vsn 0 {{vcm-vd/2}}
rinp vsp vinp 100
rinn vsn vinn 100
xadc vinp vinn refp refm refn clk tsel1 tsel0 rst_n
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ovr vdd 0 sar8
cout7 dout7 0 10f
cout6 dout6 0 10f
cout5 dout5 0 10f
cout4 dout4 0 10f
cout3 dout3 0 10f
cout2 dout2 0 10f
cout1 dout1 0 10f
cout0 dout0 0 10f
covr ovr 0 10f
.include {root}/benches/topplate.inc
.include {root}/benches/stepguard.inc
vnoisep noise_p 0 0
vnoisen noise_n 0 0
{forced}
.save v(guard_v) v(clk) v(rst_n) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
.tran 0.5n {stop} 0 2n uic
.control
set num_threads=1
run

* time steps and time of the run
rusage tranpoints accept rejected trantime

* the step guard must have run: at least 50 of its ticks, else no waves
let guard_ticks = -1
meas tran guard_ticks when v(guard_v)=0.5 rise=50
* linearize starts a new plot, so the result is kept as a variable
set guard_ok = 0
if guard_ticks gt 0
  set guard_ok = 1
end
linearize v(clk) v(rst_n) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
set wr_singlescale
set wr_vecnames
if $guard_ok = 1
  wrdata {waves} v(clk) v(rst_n) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
else
  echo "startup: the step guard ticked fewer than 50 times, so no waves are written"
end
.endc
.end
"""

# Bit latch and flag latch storage nodes, for the forced starts
BITS = range(8)
FLAGS = range(1, 8)
FLAGS_SET = "\n".join(
    f".ic v(xadc.f{k})={{vdd}} v(xadc.xcore.xflag{k}.flag)={{vdd}} v(xadc.xcore.xflag{k}.flagb)=0" for k in FLAGS
)
BOTH_RAILS = "\n".join(
    f".ic v(xadc.d{k})={{vdd}} v(xadc.xcore.bm{k})={{vdd}} v(xadc.xcore.xbit{k}.data)={{vdd}} v(xadc.xcore.xbit{k}.datab)={{vdd}}"
    f" v(xadc.xcore.xbit{k}.loaded)={{vdd}} v(xadc.xcore.xbit{k}.loadedb)=0"
    for k in BITS
)
HOT = (7, 3)
TWO_STATES = "\n".join(
    f".ic v(xadc.xcore.s{k})={'{vdd}' if k in HOT else 0} v(xadc.xcore.xclock.s{k}_ma)={'{vdd}' if k in HOT else 0}" for k in BITS
) + "\n.ic v(xadc.xcore.done)=0 v(xadc.xcore.xclock.done_ma)=0 v(xadc.xcore.ckc)={vdd}"
LATCH_SET = ".ic v(xadc.xcore.xcomp.q)={vdd} v(xadc.xcore.xcomp.qb)=0 v(xadc.xcore.dp)={vdd} v(xadc.xcore.dm)=0"
LATCH_RESET = ".ic v(xadc.xcore.xcomp.q)=0 v(xadc.xcore.xcomp.qb)={vdd} v(xadc.xcore.dp)=0 v(xadc.xcore.dm)={vdd}"

# Starts: supply, clock, release of RST_N, input code and forced state
# Each run stops 10 ns after the CLK rise of its last read, the third conversion after the
# three reads of the reset code.
RAMP = "pwl(0 0 1u {vdd})"
STARTS = [
    dict(name="zero", supply=RAMP, clock_start="20n", release="1.05u", release_end="1.0501u",
         stop="1.405u", code=83, forced="* zero state"),
    dict(name="flags_rails", supply="{vdd}", clock_start="20n", release="5n", release_end="5.1n",
         stop="342.5n", code=173, forced="\n".join([FLAGS_SET, BOTH_RAILS, LATCH_SET])),
    dict(name="two_states", supply="{vdd}", clock_start="20n", release="5n", release_end="5.1n",
         stop="342.5n", code=38, forced="\n".join([TWO_STATES, LATCH_RESET])),
    dict(name="clock_parked", supply=RAMP, clock_start="1.1u", release="1.05u", release_end="1.0501u",
         stop="1.4225u", code=218, forced="* zero state, CLK parked low through the ramp and the release"),
]


def run_start(start, folder, header, netlist):
    """Write and run the deck of one start."""
    deck = DECK.format(root=ROOT, header=header, netlist=netlist, waves=f"startup_{start['name']}.txt", **start)
    return run_deck(folder, f"startup_{start['name']}", deck)


def main():
    environment = signoff_environment("startup")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment

    # Run two starts at a time, each ngspice on one thread
    print(f"startup: running {len(STARTS)} starts")
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(lambda start: run_start(start, folder, header, netlist), STARTS))
        total = 0
        for start in STARTS:
            wrong, lines = count_wrong_codes(os.path.join(folder, f"startup_{start['name']}.txt"), vdd, start["code"])
            for line in lines:
                print(f"startup: {start['name']}: {line}")
            total += wrong
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"wrong_codes = {total:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
