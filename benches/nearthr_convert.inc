* sar8 near-threshold conversion
* The back end leaves reset at the second CLK rise, so DOUT shows the second sample at 194.5 ns.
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
