# Design failures

Each entry is a failure met while the sar8 was built, with its cause and its fix. The figures come from the schematic netlists of the time, and each names the bench or the hand-run characterisation deck (benches/char) that gave it. A figure that no kept run gave is marked as such.

## Comparator regeneration too slow at the slow corner

The first StrongARM, with ordinary cross-coupled devices, regenerated with a time constant of 214 ps at the slow corner, because its balanced point sat at 0.73 V with about 4 uA flowing. The cross-coupled pairs are now LVT devices, which bring the slow-corner time constant to 39 ps (benches/char/comparator.sp).

## Hysteresis from the SR latch

An SR latch of NAND gates tied straight to the StrongARM outputs loaded them according to the held state and gave about 3 mV of hysteresis (from a comparator run that was not kept). The SR latch is now a NOR latch fed through inverters, so the StrongARM outputs see the same load in either state.

## Comparator noise deck found no balanced operating point

The first noise deck ran .noise on the clocked comparator, whose DC operating point always sits latched, so the deck printed no figure. The estimate now comes from a copy of the input stage biased in its integration state (benches/char/comparator_noise.sp).

## Flag 7 set by the stand-in timer

A whole-converter run with a stand-in timer of about 0.5 ns (not kept) gave 0x80 with OVR for every input, because flag 7 was set in every conversion. The sar_timer cell sets its shortest delay from the comparator's own decision time, above t(64 LSB) at every corner.

## Wrong full-scale codes from the reference factor

With kref = 1.03, the convert bench read 247 for the centre of code 248 and 9 for code 8, because the DAC steps were about 0.5% too large.

## d_cosim runs only the first analysis of an ngspice session

An earlier near-threshold deck that searched with alter and tran in one session lost the back end after the first analysis (Icarus reported 0 inputs and 0 outputs), so DOUT stayed undefined. Later, with three corners searching side by side, each session stopped for good after a dozen analyses, waiting on the dead co-simulation. The top level is now split into the transistor core (sar8_core) and the converter (sar8, the core and the back end). The search runs the core alone and reads the raw latches, and each full conversion runs as a deck of its own.

## Random steps stopped the sine bench

The seeded trrandom noise source that the sine bench used then stepped at the same instant as the release of RST_N, and ngspice stopped with a time step too small. The source now steps 0.137 ns off the clock's breakpoints, through 1 kohm.

## Comparisons in control-language assignments

A `let x = (a > b)` line in a search deck wrote a file named after b, because ngspice takes `>` in a command as a redirection. The search decks use `gt`, `lt`, `ge` and `ne`.

## Release of RST_N on a CLK edge in the start-up bench

The start-up bench released RST_N at 1.02 us, which is also a rising edge of CLK. The back end took the release before that edge, one edge earlier than the bench counted, so the bench read a real code where it expected 0x80 and called it wrong. The bench now releases RST_N in the middle of a window, at 1.05 us. A release next to an edge is tested on the logic alone in the reset test.

## Gain error from a low reference factor

With kref = 1.019, the value of 1 + Cp/Ctot that the CDAC alone gives with a 5 fF comparator estimate, the convert bench read one code outward for every level beyond 70 LSB from mid-scale. The comparator's input pair adds more top-plate capacitance than that estimate. The gain of the typical convert run puts Cp/Ctot at 2.6%, so kref is now 1.026, and the 17 levels convert with no error at typical.

## Measures in the netlist ran the sine bench twice

With .meas lines in the netlist and a .control section that calls run, ngspice in batch mode ran the transient a second time after the first had finished. The second run lost the back end, since d_cosim runs only once a session, and took as long as the first. The sine bench now measures power inside its .control section, after its one run.

## Whole-converter runs too slow for the CI budget

The first convert run took 17 minutes at typical. ngspice cuts trtol to 1 when a circuit holds XSPICE devices, which tripled the number of time steps; `.options xtrtol=7` keeps the default, and KLU and a larger print step did the rest. The convert run now takes about 4 minutes at typical with the same 17 codes. Trtol 7 later proved too coarse where the comparator decides (see Code errors with the drawn core), and benches/stepguard.inc now holds the step short there.

## Timer fired early in the later bit cycles

In the whole converter at the slow corner, the convert bench flagged 11 of 17 code-centre conversions, and 2 at the fast corner, where residues of half an LSB or more should flag none. The timer's precharge device could not recharge the ramp in the 1.9 ns that CKC is low between cycles, so the ramp started up to 0.6 V short and the timer fired 0.3 ns early by cycle 0. The precharge device is now 8 um wide and recharges the ramp within 0.8 ns, the starving devices were resized against the comparator as it decides inside the converter (benches/char/timer_insystem.sp), and the convert bench flags no conversion at any corner.

## Quarter-scale near-threshold conversions set no flag

After the timer was resized, the near-threshold bench found both quarter-scale final conversions unflagged at tt and at slow (code 64 for an ideal 63), while the mid-scale ones were flagged. The search probed the first sample after the start of a run, but the back end shows only the second, so the final conversions judged a different sample whose cycle-6 input differed by about 165 uV. Every search step now runs the final deck, history included, and stops after the cycle under test of the second sample. In `signoff sim signoff/sar8.toml nearthr --corner tt` on the new timer, both quarter-scale finals 0.94 uV apart were flagged and read 64 with OVR, with raw bit 6 at 0 below and 1 above.

## Quarter-scale decision moved with tighter tolerances

In the same tt run, the quarter-scale conversion just above the threshold decided bit 6 as 0 when it was repeated with vntol and reltol 100 times tighter, so the bench failed. At vntol 1e-9 and reltol 1e-4 the top plates after the MSB switching moved by 26 uV between inputs 0.94 uV apart, so those tolerances do not resolve a 1 uV bracket after the first cycle. The mid-scale decisions held. The quarter-scale search now runs at reltol 1e-5, where a hand run at tt put the threshold about 10 uV from the one found at 1e-4 and flagged both finals. Its repeat above the threshold at vntol 1e-12 failed to converge at the first time point, so the repeat runs at vntol 1e-11. At reltol 1e-5 the search took about 15 steps of 5 minutes, more than the sign-off's limit allowed. The next entry has the fix.

## Quarter-scale search started hundreds of microvolts off

The search steered each step by the comparator input, the top-plate difference read just before the comparator clock rises. At quarter scale the top plates still settle after that edge, so the threshold lay where that reading was about -690 uV, not zero, and the search widened its reach from 15 uV to 1275 uV before it had a bracket and then halved it ten times (`signoff sim signoff/sar8.toml nearthr --corner tt`, 15 steps). The decision time tells the distance instead. The mid-scale search now fits t = a - tau ln|vd - threshold| to its steps and lends that law to the other two searches, so the latest decision gives the distance to the threshold, and inside a bracket each search fits its own steps and probes 0.47 uV either side of the fitted threshold, two runs side by side. A search whose fit fails or stops halving its bracket halves it instead.

## Flag latch too slow at ss, 1.62 V, 125 C

At that crossed case the drawn flag latch needed an overlap of 107.1 ps of TOUT with CKC to set, against the 100 ps of its row (doc/corners.md, run c1_flaglatch). Its NAND3 has three NMOS in series, and they were 0.84 um wide. They are now 1.26 um wide, and `signoff sim signoff/sar_flaglatch.toml flaglatch --corner slow --at temp=125` on the redrawn, extracted latch gives 78.5 ps.

## RSTL too early at ff, 1.98 V, -40 C

At that crossed case the clock generator raised RSTL 0.891 ns after CLK, and the window-closing bench asks for 0.95 ns (doc/corners.md, run c2_closewin), because the bit latches must not reset before the raw register has captured. The delay comes from three inverters of 0.7 um length, and ff at -40 C makes them fastest. They are now 0.9 um long. `signoff sim` of closewin with the schematic clock generator gave 1.17 ns at that case and 2.46 ns at ss, 1.62 V, 125 C, where RSTL still rises 13.1 ns before the next sample.

## Shortest timer fired after a 1 uV decision at ss, 1.62 V, 125 C

With a MIM ramp capacitor and long-channel starving devices, the timer margin bench (benches/timer_margin.py, run by hand on the cell netlists of the previous timer with the kit's ss models, 1.62 V, 125 C, res and cap high) put the shortest timer at 1311 ps against a 1 uV decision at 1198 ps, so a near-threshold input there would set no flag. The MIM ramp followed the capacitor corner, which nothing in the comparator does, and the long-channel starving devices slowed with temperature while the LVT latch did not. The ramp capacitor is now an nfet_01v8 gate (7.9 um by 4 um) and the starving devices are LVT devices of 0.15 um length, with the capacitor sized to put the shortest setting near the middle of the window between a 64 LSB and a 1 uV decision. `signoff sim signoff/sar8.toml timer_margin --corner tt,slow,fast` now gives margins of 6.25, 4.71 and 4.55 tau with the 3 sigma mismatch of both cells taken off, and doc/corners.md has the crossed cases.

## Timer margin fit kept away from a decided input

At ss, 1.62 V and 125 C the timer margin bench stopped with "the threshold fit ran onto a decided input, at -180 uV" (run c1_timer_margin of `make corners`). The drawn comparator's threshold after a negative decision lay 2.3 uV above the -200 uV input, which it decided in 1286 ps against 1066 ps for the others nearest, and the fit kept its threshold 5% of the gap between the inputs decided each way (20 uV) from either input. An input that close still regenerates by the same law, and only the logarithm's pole needs keeping out, so the fit now stops 0.1% of the gap (0.4 uV) short of a decided input and fails only when its threshold lands there. The same run then gave a threshold of -197.7 uV, tau 43.0 ps and a margin of 3.16 tau, and the row timer_margin_slow_hot keeps that case in the sign-off. A law with its threshold 2 uV from an input and one 0.1 uV from it are in tests/test_timing.py.

## Comparator threshold follows its last decision after a short reset

The timer margin bench decides each input after a decision of the other sign with CKC low for 0.9 ns, and its fit finds the threshold moved toward the last decision by 59 uV at tt, 105 uV at slow and 53 uV at fast (`signoff sim signoff/sar8.toml timer_margin --corner tt,slow,fast`). The StrongARM's tail node had no reset device and started each decision from a voltage left by the last one, so a PMOS now resets it to VDD while CKC is low. The shift above remains with the tail reset in place and was not traced to a node. It is under 0.03 LSB, so it costs nothing in accuracy, and the bench fits the threshold together with the regeneration constant so that its 1 uV decision is taken from the moved threshold.

## Code errors with the drawn core

With every drawn cell extracted, `signoff sim signoff/sar8.toml convert` read 12 of the 17 code centres 1 LSB off at tt, in both directions, and codes up to 6 LSB off at slow, none flagged, where the schematics had read none. With the clock generator's schematic and the other three cells extracted it read none at tt and 2 LSB at slow, and with the comparator's schematic two at tt and 4 LSB at slow. Four attempts in copies of the extracted netlist changed the codes but did not mend them: kref derived again for the drawn comparator's input wiring (1.028), the 1.7 fF between VALID and SETTLE taken out of the extracted clock generator (still 6 LSB at slow), the settling delay's slow devices lengthened from 0.25 to 0.4 um (6 LSB at slow, 2 at tt), and two inverters after SETTLE so that CKC rises fast (3 LSB at slow, 2 at tt).

Cause: the time step of the whole-converter benches, not the circuit. A copy of the slow convert deck of the clean-clone run at c9eb2bf that saved the comparator's inner nodes read code 248 as 246: bit 3 was decided 0 with +0.45 mV at the comparator's input, and bit 0 was decided 0 with +6.8 mV. In that cycle ngspice took steps of 190 to 220 ps from CKC's rise to the end of the decision, against a regeneration time constant of about 35 ps, and the outputs went from 1 mV apart to full swing in one step, the wrong way; with a step that long the latch's implicit equations have a solution on either side. The benches set `.options xtrtol=7` so that the XSPICE back end does not cut trtol to 1, and nothing else held the step short while the comparator decided. The same deck run to the end of that conversion with steps of at most 10 ps, with trtol 1, or with reltol 1e-4 decided every bit as the input asked (code 248), and the decision times of the coarse run were up to 100 ps longer. The schematics had read right codes with the same coarse steps, which showed nothing about the decisions.

Fix: every whole-converter bench (convert, startup, the sine benches and nearthr) includes benches/stepguard.inc, a digital oscillator gated by CKC high and VALID low whose bridge sets a breakpoint every 50 ps, so that the step stays under about 20 ps while the comparator decides and nowhere else. The convert, startup and sine record decks write no waves, so their measurement fails, unless the guard ticked at least 100 times (50 in a start-up deck) in the run. With it the first conversion decided every bit as the 10 ps run did, with decision times within 30 ps, in 1.5 times the time of the coarse run. The convert deck of that clean-clone run, with the guard included and run by hand with ngspice, read 0, 0 and 1 LSB at tt, slow and fast, none flagged, in 13 to 15 minutes a corner.

## Sine bench stopped on the extracted comparator

In the clean-clone run of .ci/run at commit c9eb2bf the sine and sine24 benches stopped at every corner before their transients, because the window deck of their noise estimate asked for v(x1.valid). The estimate finds the comparator's input stage by its role and takes every net that a device or capacitor of the stage touches as a bias net, and in the extracted comparator a wiring capacitance joins the stage to VALID, a port of the cell, which has no inner vector in ngspice. A copy of the project patched to read a port by the name of the node outside the cell got one step further and stopped at the estimate's own check at tt: the copy of the extracted input stage was reported not saturated. Extraction splits each input device into fingers and names either end first, and the check read vds of a finger whose source comes first, which is negative. Fix: the window deck reads a port by its node outside the cell, and the check reads the finger whose drain comes first, or else the size of vds. `signoff sim signoff/sar8.toml sine --corner tt` then gave 366 uV rms for the extracted comparator, with nine bias nets that wiring capacitance brings in (CKB, CKD, QB, RST, RSTL, SET, SETL, V0 and VALID), each held at its rail. A hand-written case in the extracted form (tests/cases/sine_comparator_extracted.spice) keeps both in the tests.

## Drawn comparator slower than its schematic

The first drawing of the comparator decided 1 mV 100 ps later than its schematic at tt and 170 ps later at slow (`signoff sim signoff/sar_comparator.toml comparator_cell`), because DIP and DIN climbed 15 um of metal 2 beside the CKD lines (5.8 fF each against a 1 fF estimate) and the VALID path ran through long logic-row wiring. DIP and DIN are now short straps under the cross-coupled pair, CKD keeps away from DI and OUT, and the VALID chain sits in one row in order. `signoff run signoff/sar_comparator.toml` gives 701, 969 and 588 ps for a 1 LSB decision at tt, slow and fast, against the plan's 1 ns.

## A partial ninth CKC after DONE

In the first drawing of the clock generator READY rose before DONE had lowered ALLOW through three minimum-size gates, so CKC rose to 99 mV at tt and 187 mV at slow after the last cycle (`signoff sim signoff/sar_clkgen.toml clkgen_cell`). The DONEB inverter's NMOS, the ALLOWB NAND's PMOS and the ALLOW inverter's NMOS are now wider, CKC stays under 5 mV after DONE at every corner, and the bench fails when CKC passes a quarter of the supply after DONE.

## Timer margin refused the drawn comparator

On the drawn comparator the timer margin bench stopped twice. At slow its first time step failed on the branch of the 0 V VSS source, so VSS is now the ground node itself. At tt and fast the 0.2 mV inputs decided against their sign, because the drawn comparator's threshold sits about 280 uV off, and the fit refused them. The fit now takes the sign that each input was decided and places the threshold between the inputs decided each way (tests/test_timing.py).

## Coupling run stepped before the conversion ended

The sine24 bench stopped at slow before its record, because the run that measures the noise sources' coupling gain found DONE low when its sources stepped. The step came 3 ns before CLK rises, and at 24 MS/s and slow the drawn core's conversion of sample 1 takes 29.3 ns of the 31.25 ns window, so it ended 1.9 ns before CLK rises. The sources now step 1.2 ns before CLK rises and the top plates are read 0.5 ns later, since the 1 kohm and 1 fF of each source settle in picoseconds. The coupling run then gave 675.9 ppm at 24 MS/s and slow, and 818.2 ppm at 16 MS/s and tt, against 824.4 ppm read 2 ns after the step (`signoff sim signoff/sar8.toml sine --corner tt`, run N in the README).

## Step guard longer than it claimed

The step guard was said to hold ngspice's step under about 20 ps while the comparator decides. Runs of the convert deck cut to six conversions, compared with a run whose every step is at most 5 ps (benches/char/levers.py on the deck of `signoff sim signoff/sar8.toml convert`, at fast and slow, schematics and extracted cells as signed off), showed steps of 51 ps in the first 50 ps of every decision, before the oscillator's first toggle, and of 25 to 27 ps after it: 1.7 tau and 0.9 tau at fast (tau 29.6 ps from the timer margin bench at fast), where a step above 0.7 tau lets trapezoidal integration over-amplify the regenerating latch. Attempts, each against the same reference: toggles every 100 ps flipped three raw bits at fast and were dropped; a breakpoint at each CKC edge cut the first step to the toggle spacing; with it, toggles every 50 ps left 26.7 ps (0.90 tau at fast, 0.65 tau at slow), every 35 ps 18.6 ps (0.63 and 0.45 tau) and every 25 ps 13.3 ps (0.45 and 0.31 tau). The guard now toggles every 35 ps with the CKC edge breakpoint, at 15% (fast) and 22% (slow) more time points than the 50 ps guard with the same breakpoint. It is armed at the first CLK rise after RST_N is released, because before that it ticked through the slow decisions of a supply ramp that no read depends on (6,512 of the 15,967 time points of the zero start at tt).

Not mended: VALID times still differ from the 5 ps reference by up to 0.7 tau at slow and 0.9 tau at fast as run (2 tau for a decision whose effective input lies within the simulator's resolution of the comparator's threshold), with any guard from 25 to 50 ps and without the speed levers as well, against the 0.1 tau the acceptance of a lever asks. The guard starts at the CKC edge, and the step that holds that edge stays 100 ps long at fast and 210 ps at slow, so the comparator's clock itself is coarse. The next step is a breakpoint ahead of the edge, for example from the clock generator's CKCB. Every raw bit and flag of the six conversions was equal to the reference's in every run but one: at fast the last decision of code 248 went each way, and two reference runs at 5 ps that differ only in the CKC edge breakpoint decided it each way too, so it sits within the simulator's resolution.

## Back end lost in a folder with capitals

A clean-clone sign-off in a folder whose name had a capital letter hung at every whole-converter run that a command bench writes (sine, sine24 and startup): ngspice lowercases the netlist, the quoted path of the compiled back end in the d_cosim model too, so Icarus found no file and the run waited until its time-out. The folders of earlier runs were all lowercase. The deck runner now gives that path relative to the run folder, which lies below the project's build folder; a deck run in a folder with capitals then read the back end's output.

## Sample instants read from a fixed grid

The sine benches read each CLK fall from a table linearized onto a 0.5 ns grid, so a sample instant could be read up to 0.25 ns off, and with it the sampled input: at 24 MS/s the ideal quantizer's SNDR on those inputs read 39.3 dB against 48.5 dB at the exact instants. The codes and the SNDR of the converter did not depend on it. The record decks now write their waves at every time point.

## Sine records over their CPU budget

In the clean-clone sign-off (run R in the README) the 16 MS/s sine bench took 107.8 core-minutes for its three corners against the plan's 95, and the 24 MS/s bench 105.7 against 65. With free cores the same chunked decks took about a quarter less (16 MS/s: 22.5, 33.1 and about 26.5 core-minutes at tt, slow and fast, 82 in all; 24 MS/s: 25.8, 34.9 and 21.8, 82.5 in all, in development runs by hand). Attempts: device bypass and a 2 ns step limit; the noise through B sources, which set no breakpoints; the record in four chunks with the sample instants and noise draws of the long record, which took the 16 MS/s bench from about 175 core-minutes to 82 with free cores and cost about 2% over the single record. The step guard's 35 ps toggles, which the time step needs at fast, added 15 to 22% to it. In a chunk about two thirds of the time points lie inside the comparator's decisions, 16% between them while the CDAC settles, and 11% in the warm-up and the read-out window. Three chunks instead of four and a record that stops after its last read would each save about 5%. The next step is the device count: the bit latches and their switch drivers hold half of the converter's MOS.

## Timer margin taken against VALID

The timer margin bench timed the shortest timer against VALID, on a comparator driven by a source. A flag sets while TOUT, CKC and S<k> overlap for the flag latch's shortest setting pulse, and CKC falls 126 to 230 ps after VALID, so the bench credited the low margin with about 3 tau that did not exist. The bench now runs the comparator, clock generator, timer and seven flag latches in one loop, takes every margin against the flag edge (CKC fall less the shortest setting overlap, which it bisects on the flag latch at the same corner), and takes the mismatch of all four cells off. On the old timer the loop gave 3.1 tau to a flag for a 64 LSB decision at tt before mismatch, where the old bench had printed 5.3 tau after it, and the metastable range at TSEL 00 read 7.8 LSB.

## Shortest timer corrected settled codes

At TSEL 00 the convert bench flagged all 17 code centres, in cycles 3 to 7, and read codes up to 8 LSB from the TSEL 10 codes at tt, 4 at slow and 13 at fast, though every raw bit was right. The shortest timer fired 782 ps after CKC at tt, before the flag edge of any decision slower than a residue of a few LSB, so the back end replaced settled bits with the trial code of the first flagged cycle. Narrowing the TSEL 00 starving device to 0.42 um moved the timer to 855 ps, still short of the 910 ps that a metastable range of half an LSB needs after mismatch, and the timer's ratio between the slow and fast corners (1.89) was wider than the flag edge's (1.70), so no single delay fitted tt, slow and fast. Every NMOS of the timer's logic is now LVT, which narrows that ratio to 1.78, and the ENB and ENC starving devices are 0.3 um and 1 um long. The loop then gives 4.96, 3.90 and 5.66 tau and metastable ranges of 0.26, 0.16 and 0.26 LSB at tt, slow and fast on the drawn timer.

## Shortest timer against the flag edge at the crossed temperatures

The shortest timer slows with temperature more than the comparator's decision does. At ss and 1.62 V it fires 1448 ps after CKC at 125 C, where the flag edge of a 1 uV decision comes at 1542 ps, so the margin is 0.66 tau where 3 are needed. At ff and 1.98 V it fires 637 ps after CKC at -40 C, before the flag edge of a 4.7 LSB decision, where the metastable range may be half an LSB. From -40 C to 125 C the timer gets 7% slower at ss and 1.62 V and 19% slower at ff and 1.98 V, while the window of delays that meets both limits gets 3% faster and 8% slower there. Attempts, from the timer cell bench at each corner on variants of the extracted netlist, each scaled to its best delay against the windows of tt, slow, fast and both crossed cases from the loop bench, with the loop's delay taken as 1.5% above the cell bench's: the LVT logic that is signed off (misses a window by about 65 ps); an SVT threshold inverter and foot switch (69 ps); SVT starving devices, with and without the SVT threshold (74 to 83 ps); a ramp threshold led by its PMOS, which sets the ramp's swing by the PMOS threshold as the comparator's integration does (69 to 92 ps); and the timer before this change (49 ps, and it misses tt, slow and fast by its own delay). Each change that lowers the timer's temperature coefficient widens its spread between the slow and fast corners, since both follow the devices' threshold. At tt the same bench gives a metastable range of 1.03 LSB at -40 C and a margin of 3.8 tau at 125 C, so the cold end of the range misses at the typical process too. Both cases stay open in signoff/pending, as the rows timer_margin_slow_hot and timer_metastable_range_shortest_fast_cold. The next step is a starving bias that follows the comparator's integrating current, which changes the plan's rail-driven starving devices.

## Mismatch samples of two decks drew the same values

A first cut of the loop bench split its twelve mismatch samples between two decks and gave each deck a seed of its own after the model header. The header of every run already sets a seed, and ngspice keeps the first one it reads, so both decks drew the same six samples twice. Each deck of samples now sets its seed ahead of the header, from the header's own seed plus the deck's number, so `signoff sim --seed` still draws anew.

## Sign-off filled the memory

A clean-clone run of `.ci/run` reached 23.9 GB of the machine's 24 GB 12 minutes in, with 27 ngspice runs at once: the 24 chunks of the two sine benches at three corners (about 0.9 GB each), both convert runs and the timer margin bench. The kit's models take about 1 MB a MOS in ngspice, and the timer margin bench's next deck held 2,400 MOS, so the run was stopped before the kernel stopped a simulation. The timer margin bench now holds at most about 1,200 MOS in a deck, and `.ci/run` runs the converter's sign-off five jobs at a time.

## 24 MS/s chunks apart at slow

In the clean-clone sign-off (run W in the README) the 24 MS/s sine bench stopped at slow at its overlap check: the two chunks held sample 17 589 uV apart before its first decision, beyond the 390.6 uV (1/16 LSB) that the check allows, so the stretch row sndr_24msps was not measured there. The same check passed at tt and fast, and at slow in run U (113 uV at most). Between the two runs the top level got the estimated wire loads of the state lines, raw bits and flags, and the timer and its logic changed. The state lines' load may end a conversion at slow later in its 31.25 ns window, where it ended 1.9 ns before CLK rose in run N, but that was not measured. Not mended and not yet traced: the next step is to read both chunks' CKC and bottom-plate switching around sample 16 at slow, and whether the warm-up conversion of the second chunk ends before CLK rises.

