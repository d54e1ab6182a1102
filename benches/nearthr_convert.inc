* sar8 near-threshold conversion
* The back end leaves reset at the second CLK rise, so DOUT shows the second sample at 194.5 ns.
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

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

.options vntol=1e-9 reltol=1e-4
.save v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
.tran 0.5n 196n

.control
set num_threads=1
run
linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
set wr_singlescale
set wr_vecnames
wrdata nearthr_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
.endc
