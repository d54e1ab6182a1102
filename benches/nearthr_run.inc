* sar8 near-threshold analysis
* Every run has this time step and maximum step, and the deck sets the tolerances. A search
* step only stops earlier than a final conversion, so it follows the same points up to there.

.save v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
+ v(xadc.d7) v(xadc.xcore.bm7) v(xadc.f7) v(xadc.xcore.s7) v(xadc.d6) v(xadc.xcore.bm6) v(xadc.f6) v(xadc.xcore.s6)
+ v(xadc.xcore.ckc) v(xadc.xcore.valid) v(xadc.xcore.tout) v(xadc.xcore.topp) v(xadc.xcore.topn)
.tran 0.5n $STOP 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata nearthr_waves.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr) v(xadc.d7) v(xadc.xcore.bm7) v(xadc.f7) v(xadc.xcore.s7) v(xadc.d6) v(xadc.xcore.bm6) v(xadc.f6) v(xadc.xcore.s6) v(xadc.xcore.ckc) v(xadc.xcore.valid) v(xadc.xcore.tout) v(xadc.xcore.topp) v(xadc.xcore.topn)
.endc
