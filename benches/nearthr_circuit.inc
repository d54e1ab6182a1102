* sar8 near-threshold circuit
* Every search step and every final conversion runs this one netlist, back end included.

.include $ROOT/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param vcm=0.9 kref=1.028

* XSPICE devices make ngspice cut trtol to 1, which triples the time steps of the analog
* part; the back end samples only at CLK edges, so the default of 7 is kept, and
* benches/stepguard.inc bounds the steps while the comparator decides.
.options xtrtol=7 klu

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {0.8*kref}
vrefm refm_src 0 {0.4*kref}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10

* clock at 16 MS/s, first rise at 2 ns, samples at 12.1 ns and 74.6 ns
* CLK starts low so that the bootstrap capacitors charge before the first track phase.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_src rst_n 50

* timer setting and input
vtsel1 tsel1 0 dc {tsel1v}
vtsel0 tsel0 0 dc {tsel0v}
vinp vsp 0 dc {vcm+vd/2}
vinn vsn 0 dc {vcm-vd/2}
rinp vsp vinp 100
rinn vsn vinn 100

* converter
* The back end leaves reset at the second CLK rise, so DOUT shows the second sample at 194.5 ns.
xadc vinp vinn refp refm refn clk tsel1 tsel0 rst_n
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ovr vdd 0 sar8

* top-plate load, no noise
.include $ROOT/benches/topplate.inc
.include $ROOT/benches/stepguard.inc
vnoisep noise_p 0 0
vnoisen noise_n 0 0

* output load
cout7 dout7 0 10f
cout6 dout6 0 10f
cout5 dout5 0 10f
cout4 dout4 0 10f
cout3 dout3 0 10f
cout2 dout2 0 10f
cout1 dout1 0 10f
cout0 dout0 0 10f
covr ovr 0 10f
