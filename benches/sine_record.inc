* sar8 sine record: coherent conversions of a -1 dBFS sine near Nyquist, whole or in chunks
* The deck sets fs, windows (the conversion windows it runs), phase (the input's phase at time
* 0, in degrees) and power_from and power_to (the CLK rises, counted from 1, that bound the
* periods whose power it measures), and includes the body and the noise sources. A chunk's
* time 0 lies a whole number of periods into the record, so its clock is the record's.
.param cycles=31 count=64 offset=0
.param amplitude={0.8*10**(-1/20)} fin={cycles*fs/count}
.param tstop={20n+windows*period+8n}
.csparam power_from={power_from}
.csparam power_to={power_to}

.save v(guard_v) v(vdd) v(refp_src) v(refm_src) v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
+ i(vdd) i(vrefp) i(vrefm) i(vrefn) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.xcore.ckc)
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1

* Every measure starts at -1, so a failed one is caught below.
let t_begin = -1
let t_end = -1
let supply_avg = -1
let refp_avg = -1
let refm_avg = -1
run

* time steps and time of the run
rusage tranpoints accept rejected trantime time

* power over the judged conversion periods, references included
let vhalf = v(vdd)[0] / 2
meas tran t_begin when v(clk)=$&vhalf rise=$&power_from
meas tran t_end when v(clk)=$&vhalf rise=$&power_to
if t_begin gt 0
  if t_end gt t_begin
    meas tran supply_avg avg i(vdd) from=$&t_begin to=$&t_end
    meas tran refp_avg avg i(vrefp) from=$&t_begin to=$&t_end
    meas tran refm_avg avg i(vrefm) from=$&t_begin to=$&t_end
    let supply_power = -supply_avg * v(vdd)[0]
    let reference_power = -refp_avg * v(refp_src)[0] - refm_avg * v(refm_src)[0]
    if supply_power gt 0
      let power_uw = (supply_power + reference_power) * 1e6
      echo "power_uw = $&power_uw"
    end
  end
end

* the step guard must have run: at least 100 of its ticks, else no waves
let guard_ticks = -1
meas tran guard_ticks when v(guard_v)=0.5 rise=100

* waves at every time point, so that each CLK fall is found where the pulse puts it
* A table on a fixed grid would read the fall up to a quarter of its spacing off, and the input
* there several LSB off at 24 MS/s.
set wr_singlescale
set wr_vecnames
let topdiff = v(xadc.xcore.topp) - v(xadc.xcore.topn)
if guard_ticks gt 0
  wrdata sine_tops.txt v(clk) v(xadc.xcore.ckc) topdiff
  wrdata sine_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
else
  echo "sine: the step guard ticked fewer than 100 times, so no waves are written"
end
.endc
