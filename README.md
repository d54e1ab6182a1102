# sar8

The sar8 is an 8-bit, 16 MS/s differential asynchronous SAR ADC in SKY130. It senses the output of a digitally controlled buck converter, so a large code error commands a wrong duty cycle, and the converter must never emit a sparkle code. Each bit cycle is watched by a current-starved timer. A cycle that overruns sets a flag latch, and the back end corrects the code after the conversion window has closed: it keeps the bits settled before the first flagged cycle and replaces the rest with the code the CDAC held during it (back-end metastability correction, Y. Duan, "Design Techniques for Ultra-High-Speed Time-Interleaved Analog-to-Digital Converters (ADCs)", PhD dissertation, UC Berkeley, 2015, Section 3.2.2). Nothing stops a conversion early.

```
 VINP -[bootstrap]-+- TOPP -+----------------+
                   | CDAC P | comparator     |- DP/DM -> bit latches D7..D0 -+-> raw register -> encoder -> DOUT[7:0], OVR
 VINN -[bootstrap]-+- TOPN -+ (StrongARM,    |- VALID -> clock generator   |   (back end, SystemVerilog)
                     ^ bottom plates, SR latch)      -> S<7:0>, CKC, RSTL ---+-> CDAC switches
                     | VREFP/VREFM/VREFN               CKC -> timer -> flag latches F7..F1 --^
   CLK (high = track) ---------------------------------------^        TSEL[1:0] -^
```

While CLK is high the bootstrapped switches track the inputs onto the CDAC top plates, whose bottom plates sit at VREFM. The falling edge of CLK samples. In bit cycle k the clock generator raises CKC, the StrongARM decides, VALID rises, bit latch k loads the decision and switches its capacitor pair to VREFP and VREFN, CKC falls, and the state steps to k-1 only when VALID has fallen again. The timer starts at every rising edge of CKC and is cleared by its falling edge. The rising edge of CLK closes the window: the back end captures the bits and flags, and 1 ns later the latches are reset.

## Results

Every figure below comes from the transistor netlists at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, low). The comparator, clock generator, timer and flag latch are drawn, and every bench of the converter simulates them extracted from their layouts (capacitance only), with the bootstrap switches, the CDAC and the bit latches as schematics. No figure comes from a model yet. The Netlist column says which netlists a figure comes from, and the last column names the run, from the list under the table.

| Row | Limit | tt | slow | fast | Netlist | Run |
|---|---|---|---|---|---|---|
| function_tt, function: worst code error of 17 DC levels at TSEL 10 | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | 1 LSB | drawn core extracted | W (V and R the same) |
| flagged conversions of the 17 DC levels at TSEL 10 (no limit) | | 0 | 0 | 0 | drawn core extracted | W |
| function_tsel00: largest distance of a TSEL 00 code from its TSEL 10 code | 1 LSB | 0 LSB | 0 LSB | 1 LSB | drawn core extracted | W (V the same) |
| flagged conversions of the 17 DC levels at TSEL 00 (no limit) | | 0 | 0 | 4, each corrected to 1 LSB above its TSEL 10 code or to it | drawn core extracted | W |
| startup: wrong codes after four starts | 0 | 0 | 0 | 0 | drawn core extracted | W (R the same) |
| near_threshold_bracket, near_threshold_flag, near_threshold_error | 1 uV, 0, 1 LSB | 0.89 uV, 0, 1 LSB, but a tighter repeat moved a decision (pending) | a tighter repeat moved a decision (pending) | not run | timer and flag latch extracted | M |
| sndr_tt, sndr: 64 coherent conversions, 16 MS/s, -1 dBFS at 7.75 MHz | 45 dB at tt, 41 dB | 51.09 dB | 47.92 dB | 48.73 dB | drawn core extracted | W |
| SNDR of an ideal 8-bit quantizer on the same 64 sample instants and amplitude (no limit) | | 48.47 dB at 16 MS/s, 48.54 dB at 24 MS/s | the same | the same | none, arithmetic on the sampled inputs | R |
| power: supply and references at 16 MS/s, back end left out | 500 uW at tt | 421.7 uW | 329.4 uW (no limit) | 659.4 uW (no limit) | drawn core extracted | W |
| flagged fraction of the 64 sine conversions, 16 and 24 MS/s (no limit) | | 0 | 0, 16 MS/s only | 0 | drawn core extracted | W |
| sndr_24msps (stretch) | 41 dB | 48.82 dB | not measured: the chunks held sample 17 589 uV apart, beyond 1/16 LSB | 49.59 dB | drawn core extracted | W |
| timer_margin: smaller margin of the shortest timer to the flag edge of a 64 LSB and a 1 uV decision, 3 sigma mismatch of the four cells taken off | 3 tau | 5.22 tau | 4.15 tau | 5.83 tau | comparator, clock generator, timer, flag latch extracted | W |
| timer_metastable_range_shortest: input whose flag edge comes with the shortest timer, 3 sigma early | 1/2 LSB | 0.20 LSB | 0.13 LSB | 0.22 LSB | comparator, clock generator, timer, flag latch extracted | W |
| timer_metastable_range: input whose flag edge comes with the nominal timer | 1/16 LSB | 9.1e-05 LSB | 1.3e-05 LSB | 7.3e-04 LSB | comparator, clock generator, timer, flag latch extracted | W |
| timer_margin_slow_hot: timer_margin at ss, 1.62 V and 125 C | 3 tau | | 1.03 tau at 125 C, missed (pending) | | comparator, clock generator, timer, flag latch extracted | W |
| timer_metastable_range_shortest_fast_cold: at ff, 1.98 V and -40 C | 1/2 LSB | | | 4.0 LSB at -40 C, missed (pending) | comparator, clock generator, timer, flag latch extracted | W |
| offset: sigma of 30 mismatch samples | 4 mV | 3.22 mV (R, K and P), 3.22 mV (L) | | | R, K and P: comparator extracted, with the CDAC's schematic as its load, which is why signoff's table marks the run as schematic; L: comparator schematic, with the bisection of before run R, on the same 19.5 uV grid | R, L |
| cdac_dnl: worst DNL of 30 mismatch samples | 0.5 LSB | 0.040 LSB (0.045 in P) | | | schematic CDAC | W (R the same) |
| window_close: changes between CLK rise and RSTL | 0 | 0 | 0 | 0 | clock generator, timer, flag latch extracted | W |
| window_close_fast_cold: window_close at ff, 1.98 V and -40 C | 0 | | | 0 at -40 C | clock generator, timer, flag latch extracted | W |
| logic_reset, reset_release: unknown bits, wrong reads | 0 | 0, 0 | | | Icarus | R |

The drawn cells, each signed off in its own configuration with DRC in the kit's KLayout deck and in Magic's full rules, an LVS match and its row (run W; the comparator's and flag latch's rows are those of runs K, N, P and R, and the clock generator's and timer's rows changed with the timer and the clock generator's new stand-in comparator):

| Cell | Row | Limit | tt | slow | fast | Area |
|---|---|---|---|---|---|---|
| sar_comparator | decision_1lsb: later of the +1 LSB and -1 LSB decisions | 1000 ps | 701 ps | 969 ps | 588 ps | 488 um2 |
| sar_clkgen | last_cycle_margin: DONE to CLK rise with every decision as late as the nominal timer allows | at least 0 | 24.1 ns (W) | 12.0 ns (W) | 28.9 ns (W) | 841 um2 |
| sar_timer | delay_tsel10: CKC to TOUT at TSEL 10 | 780 to 3500 ps | 1105 ps (W) | 1647 ps (W) | 904 ps (W) | 176 um2 |
| sar_flaglatch | shortest_pulse: shortest overlap that sets F | 100 ps | 52.6 ps | 70.6 ps | 44.0 ps | 30 um2 |
| sar_flaglatch | shortest_pulse_slow_hot: the same at ss, 1.62 V and 125 C (run U) | 100 ps | | 78.5 ps at 125 C | | |

Runs:
- K: a clean-clone run of `.ci/run` at commit c9eb2bf with an empty HOME (`signoff run` of signoff/sar8.toml and of each drawn cell's configuration), 54 minutes on 8 cores. Every drawn cell's configuration passed. The converter's figures of function, startup and sine in that run came from benches without the step guard below, and are replaced by run N.
- L: `signoff sim signoff/sar8.toml offset --corner tt --schematic`, the same 30 fixed-seed samples on the comparator's schematic.
- M: `signoff sim signoff/sar8.toml nearthr --corner tt` and `--corner slow`, hand runs while the bench was still in signoff/sar8.toml, with the timer and flag latch extracted and the comparator and clock generator still schematics, and without the step guard. At tt all six finals converted within 1 LSB, flagged wherever the shortest timer runs, in brackets of 0.45 uV (mid-scale), 0.89 uV (quarter-scale) and 0.55 uV (flag 7 edge), but the quarter-scale final above its threshold decided the other way at tolerances 100 times tighter; at slow the mid-scale final below its threshold did. The bench now runs outside CI with `make nearthr`, and signoff/pending says why its rows are open.
- P: a clean-clone run of `.ci/run` at commit a15d7f3 with an empty HOME, 99 minutes on 8 cores (635 CPU minutes), exit 0: signoff/sar8.toml ended SIGNOFF OPEN with only the rows of signoff/pending open, and the four drawn cells' configurations SIGNOFF PASS. The commit after it changes only the README, doc/corners.md, doc/failures.md and doc/design_review.rst.
- R: a clean-clone run of `.ci/run` at commit 52738ac with an empty HOME, 40 minutes on 8 cores and 305 core-minutes of ngspice, exit 0: signoff/sar8.toml ended SIGNOFF OPEN with only the rows of signoff/pending open, and the four drawn cells' configurations SIGNOFF PASS. The clone had no copy of the locked limits beside it, so its lock check was not applicable; `signoff lock` in the project passed. The commits after it change only documents.
- U: a clean-clone run of `.ci/run` at commit 30b8da7 with an empty HOME, 38 minutes on 8 cores and 294.8 core-minutes of ngspice, exit 0, with 257 tests passed: signoff/sar8.toml ended SIGNOFF OPEN with only the rows of signoff/pending open, and the four drawn cells' configurations SIGNOFF PASS. Every figure of run R came out the same, and the rows of three crossed cases (doc/corners.md) were added. The commits after it change documents, comments, and the CPU watch's grouping of a row's own temperature apart from its corner, with `make test` passed on a fresh clone.
- S: `python3 benches/char/levers.py` by hand at fast and slow on the convert deck that `signoff sim signoff/sar8.toml convert` writes, cut to six conversions, each variant on one core beside the reference with every step under 5 ps. The design failures note "Step guard longer than it claimed" gives its figures.
- T: development runs of `signoff sim signoff/sar8.toml sine --corner C` and of `python3 benches/sine.py` with `--chunks 1` in a signoff environment, at tt and slow with the step guard of run R: the chunked and the single 64-point records gave the same 64 codes and SNDR at both corners (51.09 and 47.92 dB), in 22.5 against 22.0 core-minutes at tt.
- W: a clean-clone run of `.ci/run` at commit 3b8a1dd with an empty HOME, 43 minutes on 8 cores, shared with up to three near-threshold development runs, and 227.9 core-minutes of the sign-off's ngspice runs (the CPU watch's total of 320.7 also counts 92.8 of those development runs), exit 0, with 298 tests passed: signoff/sar8.toml ended SIGNOFF OPEN with only the rows of signoff/pending open, and the four drawn cells' configurations SIGNOFF PASS. The stretch row sndr_24msps was not measured at slow, where the 24 MS/s record's chunks held sample 17 589 uV apart (the design failures note "24 MS/s chunks apart at slow"). An earlier run of the same sign-off was stopped 12 minutes in at 23.9 GB of memory (the note "Sign-off filled the memory").
- V: development runs at commit 1efee10's netlists: `signoff sim signoff/sar8.toml timer_margin` (tt, slow, fast, slow at 125 C and fast at -40 C, 5 minutes on 5 cores, 19 core-minutes) and `signoff sim signoff/sar8.toml convert` (tt, slow and fast, 28 core-minutes), on 8 cores shared with other runs, and `signoff run signoff/sar_timer.toml`, which passed.
- N: runs with the step guard at commit aa98c1c: `signoff sim signoff/sar8.toml BENCH --corner C -j 1` for startup and sine at each corner, and the convert deck of run K with the step guard included, run by hand with ngspice at each corner; one core a run, five to nine runs at a time on 8 cores; and `signoff run signoff/sar_clkgen.toml` with the bench of commit 6acdde3, where benches/clkgen_cell.sp took the reset times of the drawn comparator (570, 902 and 437 ps from CKC falling to VALID falling, against 534, 816 and 424 ps for its schematic), which passed.

Every whole-converter bench now holds ngspice's time step under about 19 ps while the comparator decides (benches/stepguard.inc, run S). Without it ngspice stepped up to 200 ps through the comparator's regeneration, and the latch resolved either way: in run K the drawn core read code centres up to 6 LSB off at slow and 8 wrong codes after the starts, where it reads 0, 0 and 1 LSB at tt, slow and fast and no wrong code now (runs N and P). At fast and 16 MS/s, SNDR read 48.8 dB in run N and 48.5 dB in run P: the coupling run of P read the noise sources' gain 0.5 ns after their step instead of 2 ns, which changed the gain by 0.7% (1.0072e-3 against 1.0002e-3), scaled the injected noise by as much and moved a few decisions. The design failures note ("Code errors with the drawn core") gives the trace. The power figure leaves out the back end, which runs as logic through d_cosim and draws no current in ngspice; its share is to come from the flow's power report, which is not built yet. The drawn core draws 411 uW at tt against 336 uW on the schematics before the drawing. The sine SNDR at tt sits above the textbook 48.9 dB of an ideal quantizer at -1 dBFS, because a 64-point record of one phase is not noise-like: the ideal quantizer gives 48.47 dB on the same sample instants, and 47.9 to 51.3 dB over the phase. The model rows (rare events, model agreement), the logic bench and the back end's flow rows are not built yet, and stand in signoff/pending with the near-threshold rows. The crossed corners, which you run with `make corners` outside CI, are in doc/corners.md.

A row in signoff/pending is not met or not built; `signoff run` prints every row with its figure.

## Running it

You need the tools that the workplace image carries (xschem, ngspice 45 with Icarus Verilog's libvvp for d_cosim, Icarus Verilog, Yosys, Magic, netgen, KLayout and signoff) and the SKY130 kit under `$PDK_ROOT`. The set-up script installs the rest (make, rsync and the Python packages of requirements.txt).

Run the main job, the sine bench's own script at typical with its SNDR and a spectrum plot in doc/sine_tt_spectrum.png. It judges no row, stops on any failed simulation, and takes about 6 minutes on 8 cores, since it runs the record as four chunks side by side (375 s for both commands on a fresh clone with an empty HOME at commit 10260a3, SNDR 51.82 dB on the schematics):

    bash scripts/setup.sh && make main

Pass the tests (the measurement code's tests, after every netlist, the drawn layout and the back end are built from source):

    bash scripts/setup.sh && make test

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/sar8.toml` runs every bench at every corner and holds each figure to the specification, and `.ci/run` runs it after the tests and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. While SIGNOFF OPEN is printed, every failure is a row of signoff/pending.

`.ci/run` also signs off each drawn cell (signoff/sar_comparator.toml, sar_clkgen.toml, sar_timer.toml and sar_flaglatch.toml: DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction, the cell's own row and the planted layout faults). Two longer sweeps run outside CI, and their results stand in the docs:

    make nearthr    # the near-threshold bench at tt, slow and fast, about two hours of one core a corner
    make corners    # each block's shortest bench at the five crossed corners (doc/corners.md)

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Input, 1.6 Vpp differential full scale (1 LSB = 6.25 mV), common mode 0.9 V |
| VREFP, VREFM, VREFN | reference in | 0.8 kref, 0.4 kref and 0 V with kref = 1.028, one set for every corner |
| CLK | in | Sample clock, high (track) for 25% of the period and never less than 10 ns |
| TSEL1, TSEL0 | in | Timer delay: 00 shortest, 10 nominal (use in operation), 01 and 11 between and beyond |
| RST_N | in | Back-end reset, asserted asynchronously; it may be released at any time |
| DOUT7..DOUT0 | out | Corrected code, offset binary, valid from the second CLK rise after the sample |
| OVR | out | A flag was set in the conversion that DOUT shows, or no conversion has passed since reset |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C |

kref is 1 + Cp/Ctot at typical. The CDAC alone gives Cp/Ctot = 1.9% (benches/char/cdac_settle.sp), and with the comparator's input pair on the top plates the gain of the typical convert run on the schematics gave 2.6%. The drawn comparator adds 2.7 to 2.9 fF of wiring to each input, 0.23% of the 1.198 pF that an AC run of the CDAC cell at tt gives for a top plate, so kref is 1.028. kref corrects the parasitic at typical only, so the gain follows the capacitor corner: the crossed cases of doc/corners.md put it near -0.7% with capacitors high and between +1.1% and +1.7% with capacitors low (convert, schematic CDAC and bootstrap, drawn core extracted), and at ss, 1.62 V, -40 C with capacitors low the worst code of convert is 2 LSB out, the bound of the function row.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sar_bootstrap | cells/sar_bootstrap.sch | Bootstrapped NMOS switch with a MIM boost capacitor and its clock drivers |
| sar_cdac | cells/sar_cdac.sch | One side: 128 cap_mim_m3_1 units of 2 um x 2 um in groups of 64 to 1 plus a dummy, bottom-plate switches and drivers |
| sar_comparator | cells/sar_comparator.sch, layout/sar_comparator.tcl | StrongARM with LVT cross-coupled pairs and every internal node reset (the tail too), NOR SR latch, VALID from the StrongARM outputs; drawn with a common-centroid input pair (two rows, BBAA over AABB, with dummies) and a mirror-symmetric core |
| sar_clkgen | cells/sar_clkgen.sch, layout/sar_clkgen.tcl | Self-timed loop: CKC, one-hot state stepped when VALID falls, settling delay, DONE, RSTL; drawn in three rows, the nine state stages from one procedure |
| sar_timer | cells/sar_timer.sch, layout/sar_timer.tcl | Current-starved ramp started by CKC: an nfet_01v8 gate as the ramp capacitor and LVT starving devices, TSEL-weighted and driven to the rails, with every NMOS of its logic LVT, so that the delay follows the comparator's decision time; the TSEL 00 and 01 devices are longer (1 um and 0.3 um), which places TSEL 00 between the flag edges of a half-LSB and a 1 uV decision; drawn with the four starving devices side by side beside the ramp capacitor |
| sar_bitlatch | cells/sar_bitlatch.sch | Transparent decision latch and loaded latch, driving the 3-level switch controls |
| sar_flaglatch | cells/sar_flaglatch.sch, layout/sar_flaglatch.tcl | NAND3 of TOUT, CKC and S<k> into a set-reset latch; drawn |
| sar8 | spice/sar8.spice | The level above: wiring, estimated wire loads, and the back end through d_cosim |
| sar8_backend | rtl/sar8_backend.sv | Reset synchroniser, raw register, correction encoder and output register |

## Benches

| Bench | File | What it runs | Core-minutes at tt and at the slowest corner (run W) |
|---|---|---|---|
| convert | benches/convert.py, benches/convert.sp | 17 DC levels at the centres of codes 8 + 15i in an order that crosses half the scale at every step, CLK high 10 ns, converted at TSEL 10 and at TSEL 00 in two runs side by side; each conversion's code, raw code and flagged cycles, and the largest distance of a TSEL 00 code from its TSEL 10 code | 10.7 at tt, 12.9 at slow, both settings |
| startup | benches/startup.py | Four runs of three conversions after three reset reads once RST_N is released: a 1 us supply ramp from the zero state with CLK running; every flag and both rails of every bit latch set, with the SR latch one way; two state bits hot with CKC high, with the SR latch the other way; a ramp with CLK parked low through the release of RST_N; two decks at a time | 7.6 at tt, 8.3 at slow |
| sine | benches/sine.py --rate 16e6 | .noise of the comparator's input stage read from its netlist, the coupling gain of the noise sources, then 64 coherent conversions of a -1 dBFS sine at 7.75 MHz, 16 MS/s, with seeded noise stepped inside the conversion windows, run as four chunks side by side; SNDR, the ideal quantizer's SNDR, power and flagged fraction | 22.7 at tt, 28.0 at slow |
| sine24 | benches/sine.py --rate 24e6 | The same at 24 MS/s (11.6 MHz) | 22.7 at tt, 28.3 at slow |
| timer_margin | benches/timer_margin.py | Loops of the comparator and clock generator, whose CKC drives the comparator, the timer and seven flag latches: 1 LSB and 64 LSB at TSEL 00, and eight inputs of 0.2 to 3.2 mV of both signs for a fit of t = a - tau ln|v - threshold|, all read in cycle 6; held loops whose VALID rises in cycle 7 only, which time TSEL 00 and 10 after the loop's own precharge; a bisection of the flag latch's shortest setting overlap. Every margin and metastable range is taken against the flag edge, CKC fall less that overlap, and 12 seeded mismatch samples of the decision with its CKC fall, of the timer and of the flag latch give the 3 sigma spread taken off | 3.3 at tt, 3.1 at slow, 2.4 at slow and 125 C, 3.4 at fast and -40 C |
| offset | benches/offset.sp | Comparator with both CDAC sides as its load, ten halvings of a 20 mV range onto a 19.5 uV grid, with the range moved by its width when the threshold lies beyond it; 30 mismatch samples at tt | 6.8 for the 30 samples |
| cdac | benches/cdac.sp | Both CDAC sides, each group switched from VREFP to VREFN in turn, the charge summed over the time points, DNL from the weights; 30 mismatch samples at tt | 0.7 for the 30 samples |
| closewin | benches/closewin.sp | The clock generator, timer and latches with a stand-in comparator of transistor gates that hangs in cycle 3 as the window closes | 0.5 at tt, 0.5 at slow, 0.6 at fast and -40 C |
| reset | tb/sar8_backend_reset_tb.sv | Icarus reset test of the back end: power-up in reset, release with CLK parked, reset while running, release next to an edge; DOUT and OVR are watched for X or Z at every change from the first assertion of reset | seconds |
| comparator_cell | benches/comparator_cell.sp (signoff/sar_comparator.toml) | The drawn comparator alone deciding +-1 LSB and +-1 mV, each after a large decision of the other sign | 0.2 at tt, 0.2 at slow |
| clkgen_cell | benches/clkgen_cell.sp (signoff/sar_clkgen.toml) | The drawn clock generator at 16 MS/s with a stand-in comparator that decides when a drawn timer at TSEL 10 fires, later than any unflagged decision: eight CKC pulses, DONE before CLK rises, no CKC after DONE, TOUT over CKC for at least 78.5 ps | 1.4 at tt, 1.8 at slow |
| timer_cell | benches/timer_cell.sp (signoff/sar_timer.toml) | The drawn timer at its four TSEL settings after a 0.9 ns precharge, each within 1% of its delay after a 6 ns one, loaded by seven flag latches | 0.1 at tt, 0.1 at slow |
| flaglatch | benches/flaglatch.sp (signoff/sar_flaglatch.toml) | The drawn flag latch alone: bisection of the shortest overlap of TOUT with CKC and S that still sets F, and RSTL clearing it | 0.3 at tt, 0.3 at slow |
| nearthr | benches/nearthr.py (benches/longer/sar8_nearthr.toml, outside CI) | TSEL 00: searches onto the mid-scale and quarter-scale thresholds to under 1 uV, steered by the raw decision of bit latch 7 or 6 and by the decision time's distance to the threshold; TSEL 10: onto the edge of flag 7. Every step runs the final deck (back end included) through the first conversion and stops after the cycle under test of the second sample, which DOUT shows. Then a full conversion on each side of each bracket that saves the raw bit and flag, and both threshold pairs again with tolerances 100 times tighter; three runs at a time | 140 at tt (run M, wall minutes) |

The CPU column comes from scripts/cpu_watch.py, which .ci/run starts beside the sign-off: it reads the CPU time of every ngspice process from /proc and adds up the runs of each bench at each corner, and .ci/run prints the table. In run R up to 26 ngspice runs shared the 8 cores (the load average reached 26 in run U too), and the same decks took about a quarter less CPU on a machine with free cores (22.5 core-minutes for sine at tt in run T). No single ngspice run of run W took more than 7.0 core-minutes (a sine chunk at slow). `.ci/run` runs the converter's sign-off five jobs at a time (`-j 5`): each sine record runs four chunks of about 0.9 GB, and with eight jobs the two sine benches at three corners, convert and the timer margin bench filled the machine's 24 GB.

The plan's CI budget against run W, in core-minutes over tt, slow and fast, with the crossed cases' rows in their benches:

| Bench | Budget | Run W |
|---|---|---|
| sine, chunks included | 95 | 71.0 |
| sine24 | 65 | 68.8, over |
| convert, TSEL 10 and TSEL 00 | 60 | 33.2 |
| startup | 35 | 22.8 |
| timer_margin, loop with the clock generator | 35 | 15.3 |
| closewin | 25 | 2.1 |
| offset, 30 samples | 45 | 6.8 |
| cdac, 30 samples | 30 | 0.7 |
| drawn cells' configurations | 15 | 6.8 |
| planted faults | 20 | 0.6 |
| Total of today's benches | 425 | 227.9 |

With five jobs at a time the chunks share the cores with fewer runs, and the 16 MS/s record came within its budget for the first time; the 24 MS/s one is 4 core-minutes over, and at slow it stopped at its overlap check (run W). The design failures note "Sine records over their CPU budget" gives the attempts and the next step.

Every whole-converter bench includes benches/stepguard.inc. While CKC is high and VALID low, a gated digital oscillator there sets a breakpoint every 35 ps, and another breakpoint falls at each CKC edge, so that ngspice's step stays under about 19 ps (0.63 tau at fast) while the comparator decides; it touches no node of the circuit. It is armed by the first CLK rise after RST_N is released. The convert, startup and sine record decks write no waves, and so fail, unless the guard ticked at least 100 times (50 in a start-up deck). The whole-converter decks also take `.options bypass=1` and a 2 ns step limit; against a reference with every step under 5 ps (run S) they left every raw bit and flag of six conversions at fast and slow as the guard alone did, but VALID times move by up to 0.9 tau from the reference with or without them, against the 0.1 tau that accepting a lever asks, because the step that holds the CKC edge stays 100 to 210 ps long. This is open, and the design failures note says what was tried.

The sine benches add the comparator's noise as seeded sources coupled onto the top plates through 1 fF each (benches/topplate.inc, which every whole-converter bench carries), because ngspice devices are silent in transient. Its size is an estimate from .noise of the comparator's input stage, taken from the comparator netlist as signed off and biased as in its integration phase, at the bench's own corner. ngspice has no periodic noise analysis, so the figure is an estimate and the bench prints it. The sources are B sources with a pwl of time, which set no breakpoints.

Each 64-point record runs as four chunks side by side, each with its own warm-up conversion and with the sample instants and noise draws of the one long record (the clock, the input's phase and the noise points shifted by whole periods). One conversion overlaps the next chunk. The bench fails unless both chunks hold the same top-plate voltage for it before its first decision within 1/16 LSB, and compares its codes only where every residue at the CKC rises exceeds that bound, since the charge error at these tolerances can turn a decision next to a threshold. In run R the held voltages agreed within 113 uV.

The characterisation decks in benches/char are run by hand with the kit's model header. They are not part of the sign-off.

## Files

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | the hand-written top level |
| rtl, sim, tb | the back end, its d_cosim wrapper and its reset test |
| benches | the sign-off benches, the characterisation decks and the speed levers' comparison (char), the crossed-corner configurations (crossed) and the near-threshold configuration outside CI (longer) |
| scripts | the set-up, the crossed corners and the CPU watch of the sign-off |
| sar8meas | measurement code (conversions, SNDR, the sine chunks and their overlap, DNL, start-up, near-threshold figures, decisions and time steps) |
| layout | the Magic script of each drawn cell and the script of its picture |
| tests | its tests, with test inputs in tests/cases and planted faults in tests/faults |
| signoff | the configurations (sar8 and each drawn cell), the locked limits and the pending list |
| doc | the design review, the design failures, the crossed corners, the spectrum plot (which `make main` writes) and the pictures of the drawn cells |
