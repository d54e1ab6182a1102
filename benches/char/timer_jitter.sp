sar_timer jitter at the nominal setting
* The figure is an estimate from .noise, because ngspice devices are silent in transient.
* The discharge current noise of a copy of the ramp stage, held at mid-ramp, is integrated
* from 250 kHz (the 64-point record) up to 1/(2 T) and times T gives the ramp charge noise,
* with T from the ramp switch turning on to the ramp crossing the detect threshold.
* That charge noise and the precharge kT/C, divided by the slope there, give the jitter.

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* real cell at TSEL 10, select through 1 kohm
vsel1 sel1s 0 dc {vdd}
vsel0 sel0s 0 dc 0
rsel1 sel1s tsel1 1k
rsel0 sel0s tsel0 1k
vck cks 0 pwl(0 0 1n 0 1.05n {vdd})
rck cks ckc 50
x1 ckc tsel1 tsel0 tout vdd vss sar_timer
ctout tout 0 25f

* ramp stage copy, sizes as in sar_timer
* The ramp switch is on, the precharge device is off, and only the starving devices that
* TSEL 10 enables conduct.
xswitch copy_foot vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xstarve0 copy_ramp vdd copy_foot vss sky130_fd_pr__nfet_01v8 L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 m=1
xstarvea copy_ramp vdd copy_foot vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xstarveb copy_ramp vss copy_foot vss sky130_fd_pr__nfet_01v8 L=1 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1
xstarvec copy_ramp vss copy_foot vss sky130_fd_pr__nfet_01v8 L=1 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 mult=1 m=1
xprecharge copy_ramp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
cwfoot copy_foot vss 1f

* ramp hold, 1 ohm noiseless sense, so v(copy_ramp) reads the discharge current noise
vhold hold 0 dc {vdd} ac 1
rsense hold copy_ramp 1 noisy=0

* detect threshold, the trip point of the ramp inverter
xtripn trip trip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtripp trip trip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Keep the Sparse solver: KLU breaks .noise.
.options sparse

.control
set num_threads=1
set failed = 0
set total = -1

* threshold and enables of the real cell
op
let trip = v(trip)
let half = v(vdd) / 2
let mid = (v(vdd) + v(trip)) / 2
set trip = $&trip
set half = $&half
set mid = $&mid
if v(x1.ena) < v(x1.enb) + half
  set failed = 1
end
if v(x1.ena) < v(x1.enc) + half
  set failed = 1
end

* discharge current at the threshold
alter vhold dc = $&trip
op
let current = abs(i(vhold))
let kelvin = @rsense[temp] - const.kelvin
set current = $&current
set kelvin = $&kelvin

* ramp time and slope of the real cell
tran 1p 4n
let slope = deriv(v(x1.ramp))
let tswitch = -1
let tcross = -1
let slope_at = 0
meas tran tswitch when v(x1.ckd)=$half rise=1
meas tran tcross when v(x1.ramp)=$trip fall=1
meas tran slope_at find slope at=tcross
let ramp_time = tcross - tswitch
if tswitch <= 0
  set failed = 1
end
if ramp_time <= 0
  set failed = 1
  let ramp_time = 1e-9
end
if slope_at >= 0
  set failed = 1
  let slope_at = -1
end
set ramp_time = $&ramp_time
let steepness = abs(slope_at)
set slope = $&steepness

* discharge current noise at mid-ramp up to the noise bandwidth
alter vhold dc = $mid
let bandwidth = 1 / (2 * ramp_time)
noise v(copy_ramp) vhold dec 50 250k $&bandwidth
let total = onoise_total
set total = $&total

* ramp voltage noise over the slope
let capacitance = $current / $slope
let charge = $total * $ramp_time
let voltage = sqrt((charge / capacitance)^2 + const.boltz * $kelvin / capacitance)
let jitter = voltage / $slope

if $total <= 0
  set failed = 1
end

if $failed = 0
  let ramp_ps = $ramp_time * 1e12
  let slope_v_ns = $slope * 1e-9
  let capacitance_ff = capacitance * 1e15
  let current_ua = $current * 1e6
  let voltage_uv = voltage * 1e6
  let jitter_ps = jitter * 1e12
  echo "ramp_ps = $&ramp_ps"
  echo "threshold_v = $trip"
  echo "slope_v_per_ns = $&slope_v_ns"
  echo "ramp_current_ua = $&current_ua"
  echo "ramp_capacitance_ff = $&capacitance_ff"
  echo "ramp_noise_uv_rms = $&voltage_uv"
  echo "timer_jitter_ps = $&jitter_ps"
end
.endc
.end
