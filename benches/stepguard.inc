* sar8 time-step guard for the comparator's decisions
* Every whole-converter bench includes this. From each CKC rise until VALID rises, a gated
* digital oscillator toggles every 35 ps, and its bridge sets a breakpoint at each toggle and
* at each CKC edge, so that ngspice's steps stay under about 19 ps (0.63 tau at fast) while
* the comparator decides. Without it the steps there grew to 200 ps, across which the latch
* solved either way: at slow the extracted core decided bit 0 as 0 with +6.8 mV at its input.
* With 50 ps toggles the steps reached 27 ps, 0.9 tau at fast, where trapezoidal integration
* over-amplifies a regenerating latch (benches/char/levers.py). The guard touches no circuit
* node: the bridge inputs draw no current, and its outputs drive 1 Mohm.
* The guard is armed by the first CLK rise after RST_N is released. The operating point leaves
* CKC high and VALID low, and a supply ramp decides slowly at a low supply, so an unarmed
* guard would tick where no sample that a bench reads is decided. Each bench releases RST_N
* before the CLK rise that closes the first window it reads.

* armed by the first CLK rise after the release
aguardin [rst_n clk xadc.xcore.ckc xadc.xcore.valid] [guard_data guard_clk guard_ckc guard_valid] guard_in
aguardarm guard_data guard_clk null null guard_en null guard_arm
aguardinv guard_valid guard_validb guard_inv

* oscillates while CKC is high and VALID low
aguardosc [guard_en guard_ckc guard_validb guard_tick] guard_tick guard_nand
aguardout [guard_tick] [guard_v] guard_out
rguard guard_v 0 1meg

* breakpoint at each CKC edge
* The oscillator's first toggle comes 35 ps after CKC rises, so without this bridge the
* comparator's integration began with one step that long.
aguardedge [guard_ckc] [guard_edge] guard_out
rguardedge guard_edge 0 1meg
.model guard_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model guard_arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model guard_inv d_inverter(rise_delay=1p fall_delay=1p)

* half period, sets the step
.model guard_nand d_nand(rise_delay=35p fall_delay=35p)

* ramps end at the next toggle
.model guard_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=35p t_fall=35p)
