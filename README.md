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
| function_tt, function: worst code error of 17 DC levels | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | 1 LSB | drawn core extracted | P (N the same) |
| flagged conversions of the 17 DC levels (no limit) | | 0 | 0 | 0 | drawn core extracted | P |
| startup: wrong codes after four starts | 0 | 0 | 0 | 0 | drawn core extracted | P (N the same) |
| near_threshold_bracket, near_threshold_flag, near_threshold_error | 1 uV, 0, 1 LSB | 0.89 uV, 0, 1 LSB, but a tighter repeat moved a decision (pending) | a tighter repeat moved a decision (pending) | not run | timer and flag latch extracted | M |
| sndr_tt, sndr: 64 coherent conversions, 16 MS/s, -1 dBFS at 7.75 MHz | 45 dB at tt, 41 dB | 51.1 dB | 47.8 dB | 48.5 dB | drawn core extracted | P |
| power: supply and references at 16 MS/s, back end left out | 500 uW at tt | 411 uW | | | drawn core extracted | P |
| flagged fraction of the 64 sine conversions, 16 and 24 MS/s (no limit) | | 0 | 0 | 0 | drawn core extracted | P |
| sndr_24msps (stretch) | 41 dB | 48.8 dB | 47.8 dB | 49.9 dB | drawn core extracted | P |
| timer_margin: smaller margin of the shortest timer, 3 sigma mismatch taken off | 3 tau | 5.32 tau | 4.58 tau | 4.00 tau | comparator, timer, flag latch extracted | P (K the same) |
| timer_metastable_range: at the nominal timer | 1/16 LSB | 5.3e-07 LSB | 2.9e-08 LSB | 3.0e-05 LSB | comparator, timer, flag latch extracted | P (K the same) |
| offset: sigma of 30 mismatch samples | 4 mV | 3.22 mV (K and P), 3.22 mV (L) | | | K and P: comparator extracted, with the CDAC's schematic as its load, which is why signoff's table marks the run as schematic; L: comparator schematic | K, L |
| cdac_dnl: worst DNL of 30 mismatch samples | 0.5 LSB | 0.045 LSB | | | schematic CDAC | P (K the same) |
| window_close: changes between CLK rise and RSTL | 0 | 0 | 0 | 0 | clock generator, timer, flag latch extracted | P |
| logic_reset, reset_release: unknown bits, wrong reads | 0 | 0, 0 | | | Icarus | P |

The drawn cells, each signed off in its own configuration with DRC in the kit's KLayout deck and in Magic's full rules, an LVS match and its row (run P; runs K and N gave the same figures, apart from the clock generator's row in K, before its bench took the drawn comparator's reset times):

| Cell | Row | Limit | tt | slow | fast | Area |
|---|---|---|---|---|---|---|
| sar_comparator | decision_1lsb: later of the +1 LSB and -1 LSB decisions | 1000 ps | 701 ps | 969 ps | 588 ps | 488 um2 |
| sar_clkgen | last_cycle_margin: DONE to CLK rise with every decision as slow as the shortest timer | at least 0 | 27.1 ns (N, P) | 16.8 ns (N, P) | 31.4 ns (N, P) | 841 um2 |
| sar_timer | delay_tsel10: CKC to TOUT at TSEL 10 | 780 to 3500 ps | 1145 ps | 1747 ps | 915 ps | 169 um2 |
| sar_flaglatch | shortest_pulse: shortest overlap that sets F | 100 ps | 52.6 ps | 70.6 ps | 44.0 ps | 30 um2 |

Runs:
- K: a clean-clone run of `.ci/run` at commit c9eb2bf with an empty HOME (`signoff run` of signoff/sar8.toml and of each drawn cell's configuration), 54 minutes on 8 cores. Every drawn cell's configuration passed. The converter's figures of function, startup and sine in that run came from benches without the step guard below, and are replaced by run N.
- L: `signoff sim signoff/sar8.toml offset --corner tt --schematic`, the same 30 fixed-seed samples on the comparator's schematic.
- M: `signoff sim signoff/sar8.toml nearthr --corner tt` and `--corner slow`, hand runs while the bench was still in signoff/sar8.toml, with the timer and flag latch extracted and the comparator and clock generator still schematics, and without the step guard. At tt all six finals converted within 1 LSB, flagged wherever the shortest timer runs, in brackets of 0.45 uV (mid-scale), 0.89 uV (quarter-scale) and 0.55 uV (flag 7 edge), but the quarter-scale final above its threshold decided the other way at tolerances 100 times tighter; at slow the mid-scale final below its threshold did. The bench now runs outside CI with `make nearthr`, and signoff/pending says why its rows are open.
- P: a clean-clone run of `.ci/run` at commit a15d7f3 with an empty HOME, 99 minutes on 8 cores (635 CPU minutes), exit 0: signoff/sar8.toml ended SIGNOFF OPEN with only the rows of signoff/pending open, and the four drawn cells' configurations SIGNOFF PASS. The commit after it changes only the README, doc/corners.md, doc/failures.md and doc/design_review.rst.
- N: runs with the step guard at commit aa98c1c: `signoff sim signoff/sar8.toml BENCH --corner C -j 1` for startup and sine at each corner, and the convert deck of run K with the step guard included, run by hand with ngspice at each corner; one core a run, five to nine runs at a time on 8 cores; and `signoff run signoff/sar_clkgen.toml` with the bench of commit 6acdde3, where benches/clkgen_cell.sp took the reset times of the drawn comparator (570, 902 and 437 ps from CKC falling to VALID falling, against 534, 816 and 424 ps for its schematic), which passed.

Every whole-converter bench now holds ngspice's time step under about 20 ps while the comparator decides (benches/stepguard.inc). Without it ngspice stepped up to 200 ps through the comparator's regeneration, and the latch resolved either way: in run K the drawn core read code centres up to 6 LSB off at slow and 8 wrong codes after the starts, where it reads 0, 0 and 1 LSB at tt, slow and fast and no wrong code now (runs N and P). At fast and 16 MS/s, SNDR read 48.8 dB in run N and 48.5 dB in run P: the coupling run of P read the noise sources' gain 0.5 ns after their step instead of 2 ns, which changed the gain by 0.7% (1.0072e-3 against 1.0002e-3), scaled the injected noise by as much and moved a few decisions. The design failures note ("Code errors with the drawn core") gives the trace. The power figure leaves out the back end, which runs as logic through d_cosim and draws no current in ngspice; its share is to come from the flow's power report, which is not built yet. The drawn core draws 411 uW at tt against 336 uW on the schematics before the drawing. The model rows (rare events, model agreement), the logic bench and the back end's flow rows are not built yet, and stand in signoff/pending with the near-threshold rows. The crossed corners, which you run with `make corners` outside CI, are in doc/corners.md.

A row in signoff/pending is not met or not built; `signoff run` prints every row with its figure.

## Running it

You need the tools that the workplace image carries (xschem, ngspice 45 with Icarus Verilog's libvvp for d_cosim, Icarus Verilog, Yosys, Magic, netgen, KLayout and signoff) and the SKY130 kit under `$PDK_ROOT`. The set-up script installs the rest (make, rsync and the Python packages of requirements.txt).

Run the main job, the sine bench's own script at typical with its SNDR and a spectrum plot in doc/sine_tt_spectrum.png. It judges no row, stops on any failed simulation, and takes about 35 minutes on one core:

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

kref is 1 + Cp/Ctot at typical. The CDAC alone gives Cp/Ctot = 1.9% (benches/char/cdac_settle.sp), and with the comparator's input pair on the top plates the gain of the typical convert run on the schematics gave 2.6%. The drawn comparator adds 2.7 to 2.9 fF of wiring to each input, 0.23% of the 1.198 pF that an AC run of the CDAC cell at tt gives for a top plate, so kref is 1.028.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sar_bootstrap | cells/sar_bootstrap.sch | Bootstrapped NMOS switch with a MIM boost capacitor and its clock drivers |
| sar_cdac | cells/sar_cdac.sch | One side: 128 cap_mim_m3_1 units of 2 um x 2 um in groups of 64 to 1 plus a dummy, bottom-plate switches and drivers |
| sar_comparator | cells/sar_comparator.sch, layout/sar_comparator.tcl | StrongARM with LVT cross-coupled pairs and every internal node reset (the tail too), NOR SR latch, VALID from the StrongARM outputs; drawn with a common-centroid input pair (two rows, BBAA over AABB, with dummies) and a mirror-symmetric core |
| sar_clkgen | cells/sar_clkgen.sch, layout/sar_clkgen.tcl | Self-timed loop: CKC, one-hot state stepped when VALID falls, settling delay, DONE, RSTL; drawn in three rows, the nine state stages from one procedure |
| sar_timer | cells/sar_timer.sch, layout/sar_timer.tcl | Current-starved ramp started by CKC: an nfet_01v8 gate as the ramp capacitor and short-channel LVT starving devices, TSEL-weighted and driven to the rails, so that the delay follows the comparator's decision time; drawn with the four starving devices side by side beside the ramp capacitor |
| sar_bitlatch | cells/sar_bitlatch.sch | Transparent decision latch and loaded latch, driving the 3-level switch controls |
| sar_flaglatch | cells/sar_flaglatch.sch, layout/sar_flaglatch.tcl | NAND3 of TOUT, CKC and S<k> into a set-reset latch; drawn |
| sar8 | spice/sar8.spice | The level above: wiring, estimated wire loads, and the back end through d_cosim |
| sar8_backend | rtl/sar8_backend.sv | Reset synchroniser, raw register, correction encoder and output register |

## Benches

| Bench | File | What it runs | Minutes of one core, tt and slowest corner (run K, or N where it names N) |
|---|---|---|---|
| convert | benches/convert.sp | 17 DC levels at the centres of codes 8 + 15i in an order that crosses half the scale at every step, CLK high 10 ns, TSEL 10 | 13.2 at tt, 15.3 at slow (N) |
| startup | benches/startup.py | Four runs of six conversions after RST_N is released: a 1 us supply ramp from the zero state with CLK running; every flag and both rails of every bit latch set, with the SR latch one way; two state bits hot with CKC high, with the SR latch the other way; a ramp with CLK parked low through the release of RST_N | 35 at tt, 30 at slow (N, four decks, two at a time) |
| sine | benches/sine.py --rate 16e6 | .noise of the comparator's input stage read from its netlist, the coupling gain of the noise sources, then 64 coherent conversions of a -1 dBFS sine at 7.75 MHz, 16 MS/s, with seeded noise stepped inside the conversion windows; SNDR, power and flagged fraction | 57 at tt, 66 at slow (N) |
| sine24 | benches/sine.py --rate 24e6 | The same at 24 MS/s (11.6 MHz) | stopped after its noise estimate in run K; 33.0 at tt and 37.2 at slow on the schematics before the drawing |
| timer_margin | benches/timer_margin.py | The comparator deciding eight inputs of 0.2 to 3.2 mV of both signs after a decision of the other sign, 1 LSB and 64 LSB, and the timer at its four settings on the same CKC; a fit of t = a - tau ln|v - threshold|, with the threshold between the inputs decided each way, gives the decision at 1 uV from the threshold; 12 seeded mismatch copies of each cell give the 3 sigma spread taken off both margins | 10.3 at tt, 10.6 at slow |
| offset | benches/offset.sp | Comparator with both CDAC sides as its load, an 11-step bisection of the input offset; 30 mismatch samples at tt | 1.4 to 3.4 a sample |
| cdac | benches/cdac.sp | Both CDAC sides, the charge of each group switched in turn, DNL from the weights; 30 mismatch samples at tt | 1.1 to 1.7 a sample |
| closewin | benches/closewin.sp | The clock generator, timer and latches with a stand-in comparator of transistor gates that hangs in cycle 3 as the window closes | 11.9 at tt, 12.2 at slow |
| reset | tb/sar8_backend_reset_tb.sv | Icarus reset test of the back end: power-up in reset, release with CLK parked, reset while running, release next to an edge; DOUT and OVR are watched for X or Z at every change from the first assertion of reset | seconds |
| comparator_cell | benches/comparator_cell.sp (signoff/sar_comparator.toml) | The drawn comparator alone deciding +-1 LSB and +-1 mV, each after a large decision of the other sign | about 0.6 |
| clkgen_cell | benches/clkgen_cell.sp (signoff/sar_clkgen.toml) | The drawn clock generator at 16 MS/s with a stand-in comparator as slow as the shortest timer allows: eight CKC pulses, DONE before CLK rises, no CKC after DONE | 3.0 to 3.8 |
| timer_cell | benches/timer_cell.sp (signoff/sar_timer.toml) | The drawn timer at its four TSEL settings after the shortest precharge, loaded by seven flag latches | about 0.2 |
| flaglatch | benches/flaglatch.sp (signoff/sar_flaglatch.toml) | The drawn flag latch alone: bisection of the shortest overlap of TOUT with CKC and S that still sets F, and RSTL clearing it | about 0.7 |
| nearthr | benches/nearthr.py (benches/longer/sar8_nearthr.toml, outside CI) | TSEL 00: searches onto the mid-scale and quarter-scale thresholds to under 1 uV, steered by the raw decision of bit latch 7 or 6 and by the decision time's distance to the threshold; TSEL 10: onto the edge of flag 7. Every step runs the final deck (back end included) through the first conversion and stops after the cycle under test of the second sample, which DOUT shows. Then a full conversion on each side of each bracket that saves the raw bit and flag, and both threshold pairs again with tolerances 100 times tighter; three runs at a time | 140 at tt (run M) |

The whole-converter and block benches of signoff/sar8.toml give the wall minutes of their single-threaded runs in run K, where the sign-off ran the three corners side by side on 8 cores, or in run N, five to nine runs at a time; a run of mismatch samples gives the range of its samples. The cell benches give the CPU minutes of their runs of `make corners` (doc/corners.md).

Every whole-converter bench includes benches/stepguard.inc. While CKC is high and VALID low, a gated digital oscillator there sets a breakpoint every 50 ps, so that ngspice's step stays under about 20 ps while the comparator regenerates and nowhere else; it touches no node of the circuit. The convert, startup and sine record decks write no waves, and so fail, unless the guard ticked at least 100 times (50 in a start-up deck).

The sine benches add the comparator's noise as seeded sources coupled onto the top plates through 1 fF each (benches/topplate.inc, which every whole-converter bench carries), because ngspice devices are silent in transient. Its size is an estimate from .noise of the comparator's input stage, taken from the comparator netlist as signed off and biased as in its integration phase, at the bench's own corner. ngspice has no periodic noise analysis, so the figure is an estimate and the bench prints it.

The characterisation decks in benches/char are run by hand with the kit's model header. They are not part of the sign-off.

## Files

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | the hand-written top level |
| rtl, sim, tb | the back end, its d_cosim wrapper and its reset test |
| benches | the sign-off benches, the characterisation decks (char), the crossed-corner configurations (crossed) and the near-threshold configuration outside CI (longer) |
| sar8meas | measurement code (conversions, SNDR, DNL, start-up, near-threshold figures) |
| layout | the Magic script of each drawn cell and the script of its picture |
| tests | its tests, with test inputs in tests/cases and planted faults in tests/faults |
| signoff | the configurations (sar8 and each drawn cell), the locked limits and the pending list |
| doc | the design review, the design failures, the crossed corners, the spectrum plot (which `make main` writes) and the pictures of the drawn cells |
