* sar8 convert bench: 17 DC levels across full scale

.include $ROOT/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param lsb=6.25m vcm=0.9 kref=1.028
.func vdiff(code) {(code-127.5)*lsb}

* XSPICE devices make ngspice cut trtol to 1, which triples the time steps of the analog
* part; the back end samples only at CLK edges, so the default of 7 is kept, and
* benches/stepguard.inc bounds the steps while the comparator decides.
.options xtrtol=7 klu

* Device bypass and a 2 ns step limit while idle left every decision as a 5 ps reference
* run had it (benches/char/levers.py).
.options bypass=1

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {0.8*kref}
vrefm refm_src 0 {0.4*kref}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10

* clock 16 MS/s, high 10 ns, first rise at 20 ns
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 50

* timer setting, nominal unless benches/convert.py sets another
.param select1=1 select0=0
vtsel1 tsel1 0 {select1*vdd}
vtsel0 tsel0 0 {select0*vdd}

* input levels, each step crossing half the scale
* Level j is tracked from the CLK rise at 20+62.5(j+1) ns and changes 3 ns before it.
.param t0=79.5n tp=62.5n
vinp vsp 0 pwl(0 {vcm}
+ {t0+0*tp} {vcm} {t0+0*tp+1n} {vcm+0.5*vdiff(248)} {t0+1*tp} {vcm+0.5*vdiff(248)} {t0+1*tp+1n} {vcm+0.5*vdiff(8)}
+ {t0+2*tp} {vcm+0.5*vdiff(8)} {t0+2*tp+1n} {vcm+0.5*vdiff(233)} {t0+3*tp} {vcm+0.5*vdiff(233)} {t0+3*tp+1n} {vcm+0.5*vdiff(23)}
+ {t0+4*tp} {vcm+0.5*vdiff(23)} {t0+4*tp+1n} {vcm+0.5*vdiff(218)} {t0+5*tp} {vcm+0.5*vdiff(218)} {t0+5*tp+1n} {vcm+0.5*vdiff(38)}
+ {t0+6*tp} {vcm+0.5*vdiff(38)} {t0+6*tp+1n} {vcm+0.5*vdiff(203)} {t0+7*tp} {vcm+0.5*vdiff(203)} {t0+7*tp+1n} {vcm+0.5*vdiff(53)}
+ {t0+8*tp} {vcm+0.5*vdiff(53)} {t0+8*tp+1n} {vcm+0.5*vdiff(188)} {t0+9*tp} {vcm+0.5*vdiff(188)} {t0+9*tp+1n} {vcm+0.5*vdiff(68)}
+ {t0+10*tp} {vcm+0.5*vdiff(68)} {t0+10*tp+1n} {vcm+0.5*vdiff(173)} {t0+11*tp} {vcm+0.5*vdiff(173)} {t0+11*tp+1n} {vcm+0.5*vdiff(83)}
+ {t0+12*tp} {vcm+0.5*vdiff(83)} {t0+12*tp+1n} {vcm+0.5*vdiff(158)} {t0+13*tp} {vcm+0.5*vdiff(158)} {t0+13*tp+1n} {vcm+0.5*vdiff(98)}
+ {t0+14*tp} {vcm+0.5*vdiff(98)} {t0+14*tp+1n} {vcm+0.5*vdiff(143)} {t0+15*tp} {vcm+0.5*vdiff(143)} {t0+15*tp+1n} {vcm+0.5*vdiff(113)}
+ {t0+16*tp} {vcm+0.5*vdiff(113)} {t0+16*tp+1n} {vcm+0.5*vdiff(128)})
vinn vsn 0 pwl(0 {vcm}
+ {t0+0*tp} {vcm} {t0+0*tp+1n} {vcm-0.5*vdiff(248)} {t0+1*tp} {vcm-0.5*vdiff(248)} {t0+1*tp+1n} {vcm-0.5*vdiff(8)}
+ {t0+2*tp} {vcm-0.5*vdiff(8)} {t0+2*tp+1n} {vcm-0.5*vdiff(233)} {t0+3*tp} {vcm-0.5*vdiff(233)} {t0+3*tp+1n} {vcm-0.5*vdiff(23)}
+ {t0+4*tp} {vcm-0.5*vdiff(23)} {t0+4*tp+1n} {vcm-0.5*vdiff(218)} {t0+5*tp} {vcm-0.5*vdiff(218)} {t0+5*tp+1n} {vcm-0.5*vdiff(38)}
+ {t0+6*tp} {vcm-0.5*vdiff(38)} {t0+6*tp+1n} {vcm-0.5*vdiff(203)} {t0+7*tp} {vcm-0.5*vdiff(203)} {t0+7*tp+1n} {vcm-0.5*vdiff(53)}
+ {t0+8*tp} {vcm-0.5*vdiff(53)} {t0+8*tp+1n} {vcm-0.5*vdiff(188)} {t0+9*tp} {vcm-0.5*vdiff(188)} {t0+9*tp+1n} {vcm-0.5*vdiff(68)}
+ {t0+10*tp} {vcm-0.5*vdiff(68)} {t0+10*tp+1n} {vcm-0.5*vdiff(173)} {t0+11*tp} {vcm-0.5*vdiff(173)} {t0+11*tp+1n} {vcm-0.5*vdiff(83)}
+ {t0+12*tp} {vcm-0.5*vdiff(83)} {t0+12*tp+1n} {vcm-0.5*vdiff(158)} {t0+13*tp} {vcm-0.5*vdiff(158)} {t0+13*tp+1n} {vcm-0.5*vdiff(98)}
+ {t0+14*tp} {vcm-0.5*vdiff(98)} {t0+14*tp+1n} {vcm-0.5*vdiff(143)} {t0+15*tp} {vcm-0.5*vdiff(143)} {t0+15*tp+1n} {vcm-0.5*vdiff(113)}
+ {t0+16*tp} {vcm-0.5*vdiff(113)} {t0+16*tp+1n} {vcm-0.5*vdiff(128)})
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

* top-plate load of the noise coupling, no noise
.include $ROOT/benches/topplate.inc
.include $ROOT/benches/stepguard.inc
vnoisep noise_p 0 0
vnoisen noise_n 0 0

* waves, the raw bits and flags too
.save v(guard_v) v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
+ v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3) v(xadc.d2) v(xadc.d1) v(xadc.d0) v(xadc.f7) v(xadc.f6) v(xadc.f5) v(xadc.f4) v(xadc.f3) v(xadc.f2) v(xadc.f1)
.tran 0.5n 1215n 0 2n

.control
set num_threads=1
run
* the step guard must have run: at least 100 of its ticks, else no waves
let guard_ticks = -1
meas tran guard_ticks when v(guard_v)=0.5 rise=100
* linearize starts a new plot, so the result is kept as a variable
set guard_ok = 0
if guard_ticks gt 0
  set guard_ok = 1
end
linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr) v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3) v(xadc.d2) v(xadc.d1) v(xadc.d0) v(xadc.f7) v(xadc.f6) v(xadc.f5) v(xadc.f4) v(xadc.f3) v(xadc.f2) v(xadc.f1)
set wr_singlescale
set wr_vecnames
if $guard_ok = 1
  wrdata convert_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr) v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3) v(xadc.d2) v(xadc.d1) v(xadc.d0) v(xadc.f7) v(xadc.f6) v(xadc.f5) v(xadc.f4) v(xadc.f3) v(xadc.f2) v(xadc.f1)
else
  echo "convert: the step guard ticked fewer than 100 times, so no waves are written"
end
.endc
.end
