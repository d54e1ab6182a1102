* sar8 coupling gain of the top-plate noise sources, and the length of a conversion
* The deck sets fs and includes the body. Late in the window of sample 1, once its conversion
* is done and the top plates float, the sources step by +0.5 V and -0.5 V, 1.2 ns before CLK
* rises, and the top plates are read 0.5 ns later. The change of the top plates' difference
* over the change of the sources' difference is the coupling gain. The conversion of sample 1
* lasts from its CLK fall to the rise of DONE.
* At 24 MS/s and slow the drawn core's conversion ends 1.9 ns before CLK rises.
.param amplitude={0.8*10**(-1/20)} fin={31*fs/64} offset=0 phase=0
.param t_step={20n+2*period-1.2n} coupling_step=0.5
.csparam t_step={t_step}
.csparam coupling_step={coupling_step}

* noise sources, one step each
vnoisep noise_p 0 pwl(0 0 {t_step} 0 {t_step+50p} {coupling_step})
vnoisen noise_n 0 pwl(0 0 {t_step} 0 {t_step+50p} {-coupling_step})

.save v(vdd) v(clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.xcore.done)
.tran 0.5n {t_step+2.5n} 0 2n

.control
set num_threads=1
* Every measure starts at -1, so a failed one is caught below.
let before_p = -1
let before_n = -1
let after_p = -1
let after_n = -1
let done_before = -1
let done_after = -1
let t_fall = -1
let t_done = -1
run
let vhalf = v(vdd)[0] / 2

* length of the conversion of sample 1
meas tran t_fall when v(clk)=$&vhalf fall=2
if t_fall gt 0
  meas tran t_done when v(xadc.xcore.done)=$&vhalf rise=1 td=$&t_fall
end

* top plates and DONE before the step and 0.5 ns after it
* The 1 kohm and 1 fF of each source settle in picoseconds.
let t_before = t_step - 0.2e-9
let t_after = t_step + 0.5e-9
meas tran before_p find v(xadc.xcore.topp) at=$&t_before
meas tran before_n find v(xadc.xcore.topn) at=$&t_before
meas tran after_p find v(xadc.xcore.topp) at=$&t_after
meas tran after_n find v(xadc.xcore.topn) at=$&t_after
meas tran done_before find v(xadc.xcore.done) at=$&t_before
meas tran done_after find v(xadc.xcore.done) at=$&t_after

* gain only with DONE high throughout, so that no bit switches across the step
let found = 0
if done_before gt vhalf
  if done_after gt vhalf
    let found = 1
  end
end
if before_p le 0
  let found = 0
end
if before_n le 0
  let found = 0
end
if after_p le 0
  let found = 0
end
if after_n le 0
  let found = 0
end
if found gt 0
  let coupling_gain_ppm = ((after_p - after_n) - (before_p - before_n)) / (2 * coupling_step) * 1e6
  echo "coupling_gain_ppm = $&coupling_gain_ppm"
end
if t_done gt t_fall
  let conversion_ns = (t_done - t_fall) * 1e9
  echo "conversion_ns = $&conversion_ns"
end
.endc
