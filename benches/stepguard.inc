* sar8 time-step guard for the comparator's decisions
* Every whole-converter bench includes this. From each CKC rise until VALID rises, a gated
* digital oscillator toggles every 50 ps, and its bridge sets a breakpoint at each toggle, so
* that ngspice takes steps of at most 50 ps (about 4 a period) while the comparator
* regenerates. Without it the steps there grew to 200 ps, across which the latch solved either
* way: at slow the extracted core decided bit 0 as 0 with +6.8 mV at its input. The guard
* touches no circuit node: the bridge inputs draw no current, and its output drives 1 Mohm.
* It starts after 1 ns, since no circuit decides before the first CLK edge.
* off at the operating point, where a running oscillator has no solution
vguard guard_on 0 pwl(0 0 1n 0 1.1n {vdd})
aguardin [guard_on xadc.xcore.ckc xadc.xcore.valid] [guard_en guard_ckc guard_valid] guard_in
aguardinv guard_valid guard_validb guard_inv
* oscillates while CKC is high and VALID low
aguardosc [guard_en guard_ckc guard_validb guard_tick] guard_tick guard_nand
aguardout [guard_tick] [guard_v] guard_out
rguard guard_v 0 1meg
.model guard_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model guard_inv d_inverter(rise_delay=1p fall_delay=1p)
* half period, sets the step
.model guard_nand d_nand(rise_delay=50p fall_delay=50p)
* ramps end at the next toggle
.model guard_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)
