* sar8 sine body: 64 coherent conversions of a -1 dBFS sine near Nyquist
* The deck that includes this sets fs, the sample rate.

.include $ROOT/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param lsb=6.25m vcm=0.9 kref=1.026
.param period={1/fs} thigh={0.25/fs} cycles=31 count=64
.param amplitude={0.8*10**(-1/20)} fin={cycles*fs/count}
.param tstop={20n+(count+2)*period+8n}

* XSPICE devices make ngspice cut trtol to 1, which triples the time steps of the analog
* part; the back end samples only at CLK edges, so the default of 7 is kept.
.options xtrtol=7 klu

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {0.8*kref}
vrefm refm_src 0 {0.4*kref}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10

* clock, 25% high, first rise at 20 ns
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p {thigh-100p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 50
vtsel1 tsel1 0 {vdd}
vtsel0 tsel0 0 0

* input
vinp vsp 0 sin({vcm} {amplitude/2} {fin})
vinn vsn 0 sin({vcm} {-amplitude/2} {fin})
rinp vsp vinp 100
rinn vsn vinn 100

* comparator noise, an estimate
* Transient devices are silent, so a seeded random source couples the comparator's
* input-referred noise (from .noise of the comparator's input stage) onto both top plates.
* Each side sees gain cnoise/(ctop+cnoise), and the value held at the sampling instant is
* subtracted, so the source is scaled by 1/(2 sqrt(2) gain). It steps every 1 ns, about
* once a decision. The 1 kohm resistors round its steps, and its 0.137 ns delay keeps its
* breakpoints off the clock's. 0.57 mV, the largest corner estimate (fast), is used at
* every corner.
.param noise_rms=0.57m ctop=1.21p cnoise=5f
.param noise_source={noise_rms*(ctop+cnoise)/cnoise/(2*sqrt(2))}
vnoise noise_p 0 dc 0 trrandom(2 1n 0.137n {noise_source} 0)
enoise noise_n 0 noise_p 0 -1
rnoisep noise_p noise_pr 1k
rnoisen noise_n noise_nr 1k
cnoisep noise_pr xadc.xcore.topp {cnoise}
cnoisen noise_nr xadc.xcore.topn {cnoise}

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

.save v(vdd) v(refp_src) v(refm_src) v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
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

linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
set wr_singlescale
set wr_vecnames
wrdata sine_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
.endc
