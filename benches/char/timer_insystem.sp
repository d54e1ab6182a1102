sar_timer delay in the whole converter
* Run by hand: replace $ROOT with the repository path and put the corner header of the convert
* bench (models, .temp, .param vdd, seed) and the cell netlists right after this title line.
* tt: parameters_fet_tt, res_typical__cap_typical, 27 C, vdd 1.8
* slow: parameters_fet_ss, res_high__cap_high, -40 C, vdd 1.62
* fast: parameters_fet_ff, res_low__cap_low, 125 C, vdd 1.98
* One conversion of a DC input at the centre of code 218 (every residue at least 0.5 LSB),
* TSEL 10. Change code and the select levels to see other residues and settings. Code 127.5
* puts the input on the mid-scale threshold, where the first cycle runs long enough for TOUT
* to rise at TSEL 00.
* TOUT rises only in a cycle that overruns, so the delay of the other cycles is judged from
* the ramp: its precharge deficit when CKC rises, and its level 0.45 ns later turned into a
* shift of the delay against the first cycle, which follows the long track phase.

.include $ROOT/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param vcm=0.9 kref=1.028 code=218 select1=1 select0=0

* Keep trtol at 7, because XSPICE devices cut it to 1 and the back end samples only at CLK edges.
.options xtrtol=7 klu

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {0.8*kref}
vrefm refm_src 0 {0.4*kref}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10

* clock at 16 MS/s, sample at 12.1 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_src rst_n 50

* timer setting and input
vtsel1 tsel1 0 dc {select1*vdd}
vtsel0 tsel0 0 dc {select0*vdd}
vinp vsp 0 dc {vcm+(code-127.5)*3.125m}
vinn vsn 0 dc {vcm-(code-127.5)*3.125m}
rinp vsp vinp 100
rinn vsn vinn 100

* converter and output load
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

.save v(vdd) v(xadc.ckc) v(xadc.tout) v(xadc.xtimer.ramp) v(xadc.done)
.tran 0.01n 42n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
let failed = 0

* cycle n is bit 8 - n; the low time is the precharge before CKC rises
let n = 1
while n <= 8
  let bit = 8 - n
  let tup = -1
  let tdown = -1
  let tprevious = -1
  let ramp = -1
  let rampearly = -1
  let ramplate = -1
  let tfire = -1
  meas tran tup when v(xadc.ckc)=$&half rise=$&n from=12.1n
  if tup <= 0
    let failed = 1
    break
  end
  meas tran tdown when v(xadc.ckc)=$&half fall=$&n from=12.1n
  meas tran tfire when v(xadc.tout)=$&half rise=1 from=$&tup

  * a cycle still high at the end of the run only gives its TOUT delay
  if tdown <= tup
    if tfire > 0
      let delay_ns = (tfire - tup) * 1e9
      echo "tout_delay_ns_$&bit = $&delay_ns"
    else
      let failed = 1
    end
    break
  end

  * TOUT only rises while CKC is high when the cycle overruns
  if tfire > 0
    if tfire < tdown
      let delay_ns = (tfire - tup) * 1e9
      echo "tout_delay_ns_$&bit = $&delay_ns"
    end
  end

  let early = tup + 0.25n
  let late = tup + 0.45n
  meas tran ramp find v(xadc.xtimer.ramp) at=$&tup
  meas tran rampearly find v(xadc.xtimer.ramp) at=$&early
  meas tran ramplate find v(xadc.xtimer.ramp) at=$&late
  if ramplate <= 0
    let failed = 1
    break
  end
  let high_ns = (tdown - tup) * 1e9
  let deficit_mv = (supply - ramp) * 1e3
  echo "high_ns_$&bit = $&high_ns"
  echo "ramp_deficit_mv_$&bit = $&deficit_mv"

  * delay shift against the first cycle from the ramp level 0.45 ns after CKC rises
  let slope = (rampearly - ramplate) / 0.2n
  if n = 1
    let reference = ramplate
  end
  let shift_ps = (ramplate - reference) / slope * 1e12
  echo "ramp_shift_ps_$&bit = $&shift_ps"
  if n > 1
    let previous = n - 1
    meas tran tprevious when v(xadc.ckc)=$&half fall=$&previous from=12.1n
    let low_ns = (tup - tprevious) * 1e9
    echo "low_ns_$&bit = $&low_ns"
  end
  let n = n + 1
end

if failed = 1
  echo "error: CKC or ramp measure missing"
end
.endc
.end
