* sar8 sine record: 64 coherent conversions of a -1 dBFS sine near Nyquist
* The deck sets fs and includes the body and the noise sources.
.param cycles=31 count=64 offset=0
.param amplitude={0.8*10**(-1/20)} fin={cycles*fs/count}
.param tstop={20n+(count+2)*period+8n}

.save v(guard_v) v(vdd) v(refp_src) v(refm_src) v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
+ i(vdd) i(vrefp) i(vrefm) i(vrefn)
.tran 0.5n {tstop}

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
rusage tranpoints accept rejected trantime

* power over the 64 conversion periods, references included
let vhalf = v(vdd)[0] / 2
meas tran t_begin when v(clk)=$&vhalf rise=2
meas tran t_end when v(clk)=$&vhalf rise=66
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
* linearize starts a new plot, so the result is kept as a variable
set guard_ok = 0
if guard_ticks gt 0
  set guard_ok = 1
end

linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
set wr_singlescale
set wr_vecnames
if $guard_ok = 1
  wrdata sine_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
else
  echo "sine: the step guard ticked fewer than 100 times, so no waves are written"
end
.endc
