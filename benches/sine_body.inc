* sar8 sine body: the converter with its sources and loads
* The deck that includes this sets fs, amplitude, fin, phase and offset, and drives noise_p and
* noise_n through benches/topplate.inc. The clock below is the one that the noise steps of
* sar8meas/injection.py keep clear of: first rise at 20 ns, 100 ps edges, 25% high.

.include $ROOT/spice/sar8.spice
.include $ROOT/benches/topplate.inc
.include $ROOT/benches/stepguard.inc
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param lsb=6.25m vcm=0.9 kref=1.028
.param period={1/fs} thigh={0.25/fs}

* XSPICE devices make ngspice cut trtol to 1, which triples the time steps of the analog
* part; the back end samples only at CLK edges, so the default of 7 is kept, and
* benches/stepguard.inc bounds the steps while the comparator decides.
.options xtrtol=7 klu

* speed: bypass of devices whose terminals barely moved
.options bypass=1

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

* input, a sine about a differential offset
vinp vsp 0 sin({vcm+offset/2} {amplitude/2} {fin} 0 0 {phase})
vinn vsn 0 sin({vcm-offset/2} {-amplitude/2} {fin} 0 0 {phase})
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
