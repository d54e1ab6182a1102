sar_comparator decision time
* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* inputs at 0.9 V common mode through 100 ohm, a preset cycle takes the opposite decision
vcm cm 0 0.9
vdp pa cm dc 0
vdn na cm dc 0
vprep ps pa pwl(0 -0.3 3.1n -0.3 3.2n 0)
vpren ns na pwl(0 0.3 3.1n 0.3 3.2n 0)
rsp ps inp 100
rsn ns inn 100

* CDAC load, about 1.2 pF a side
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* comparator clock, 50 ps edges through 50 ohm
vck cks 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 10n {vdd} 10.05n 0)
rck cks ckc 50

x1 inp inn ckc dp dm valid vdd vss sar_comparator

* next-stage loads
cdp dp 0 30f
cdm dm 0 30f
cvalid valid 0 40f

.option reltol=1e-5 vntol=1e-10 abstol=1e-15
.tran 2p 10.5n

.control
set num_threads=1
let failed = 0

* differential inputs: sweep 1 uV to 10 mV, then 1 LSB and 64 LSB
let inputs = vector(11)
let inputs[0] = 1e-6
let inputs[1] = 3.16e-6
let inputs[2] = 1e-5
let inputs[3] = 3.16e-5
let inputs[4] = 1e-4
let inputs[5] = 3.16e-4
let inputs[6] = 1e-3
let inputs[7] = 3.16e-3
let inputs[8] = 1e-2
let inputs[9] = 6.25e-3
let inputs[10] = 0.4
let times = vector(11)
let hazard = vector(3)
let k = 0
while k < 11
  let half_input = inputs[k] / 2
  let minus_half = -half_input
  alter vdp dc = $&half_input
  alter vdn dc = $&minus_half
  run
  let level = v(vdd)[0] / 2
  let tdecide = -1
  meas tran tdecide trig v(ckc) val=$&level rise=2 targ v(valid) val=$&level rise=2
  let dp_end = v(dp)[length(v(dp)) - 1]
  if tdecide <= 0
    let failed = 1
  end
  if dp_end < level
    let failed = 1
  end
  let times[k] = tdecide

* hazard margin and energy on the 1 LSB decision
  if k = 9
    let tlast = -1
    let tvalid = -1
    let tgate = -1
    meas tran tlast when v(dm)=$&level fall=1 from=6n
    meas tran tvalid when v(valid)=$&level rise=2
    meas tran tgate trig v(x1.v0) val=$&level fall=2 targ v(x1.v1) val=$&level rise=2
    meas tran charge integ i(vsup) from=5.95n to=10.95n
    if tlast <= 0
      let failed = 1
    end
    if tgate <= 0
      let failed = 1
    end
    let hazard[0] = tvalid - tlast
    let hazard[1] = tgate
    let hazard[2] = -charge * v(vdd)[0]
  end
  let k = k + 1
end

* fit t = t0 - tau ln(vin) over 1 uV to 1 mV
let n = 7
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < n
  let x = ln(inputs[k])
  let sx = sx + x
  let sy = sy + times[k]
  let sxx = sxx + x * x
  let sxy = sxy + x * times[k]
  let k = k + 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let tau = -slope

if failed = 0
  let t_1lsb_ps = times[9] * 1e12
  let t_64lsb_ps = times[10] * 1e12
  let t_1uv_ps = times[0] * 1e12
  let tau_ps = tau * 1e12
  let t_1uv_fit_ps = t_1lsb_ps + tau_ps * ln(6250)
  let margin_ps = hazard[0] * 1e12
  let gate_ps = hazard[1] * 1e12
  let energy_fj = hazard[2] * 1e15
  echo "t_1lsb_ps = $&t_1lsb_ps"
  echo "t_64lsb_ps = $&t_64lsb_ps"
  echo "t_1uv_ps = $&t_1uv_ps"
  echo "tau_ps = $&tau_ps"
  echo "t_1uv_fit_ps = $&t_1uv_fit_ps"
  echo "valid_margin_ps = $&margin_ps"
  echo "gate_delay_ps = $&gate_ps"
  echo "energy_fj = $&energy_fj"
end
.endc
.end
