* sar8 check of the injected comparator noise
* The deck sets fs, code and conversions, includes the body, and either the seeded sources or
* quiet ones. The input sits at the centre of a code, so that every residue is at least half
* an LSB and both runs take the same decisions.
.param amplitude=0 fin=1meg phase=0
.param offset={(code-127.5)*lsb}

.save v(clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.xcore.ckc) v(xadc.xcore.xbootp.gate)
+ v(noise_p) v(noise_n) v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3) v(xadc.d2) v(xadc.d1) v(xadc.d0)
.tran 0.5n {20n+conversions*period} 0 2n

.control
set num_threads=1
run

* time steps and time of the run
rusage tranpoints accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata sine_check_waves.txt v(clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.xcore.ckc) v(xadc.xcore.xbootp.gate) v(noise_p) v(noise_n) v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3) v(xadc.d2) v(xadc.d1) v(xadc.d0)
.endc
