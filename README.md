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

Every figure below comes from the transistor netlists of the cells: the schematics, with the flag latch extracted from its drawn layout (capacitance only), at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, low). No figure comes from a model yet. The last column names the run, from the list under the table.

| Row | Limit | tt | slow | fast | Netlist | Run |
|---|---|---|---|---|---|---|
| function_tt, function: worst code error of 17 DC levels | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | 0 LSB | schematic, flag latch extracted | A |
| flagged conversions of the 17 DC levels (no limit) | | 0 | 0 | 0 | schematic, flag latch extracted | A |
| startup: wrong codes after four starts | 0 | 0 | 0 | 0 | schematic, flag latch extracted | B (tt), A (slow, fast) |
| near_threshold_bracket, near_threshold_flag, near_threshold_error | 1 uV, 0, 1 LSB | not measured: the bench fails (pending) | | | schematic, flag latch extracted | C |
| sndr_tt, sndr: 64 coherent conversions, 16 MS/s, -1 dBFS at 7.75 MHz | 45 dB at tt, 41 dB | 51.9 dB | 47.8 dB | 48.1 dB | schematic, flag latch extracted | D |
| comparator noise used by the sine bench, an estimate from .noise (no limit) | | 368 uV | 262 uV | 532 uV | schematic, flag latch extracted | D |
| flagged fraction of the sine (no limit) | | 0 | 0 | 0 | schematic, flag latch extracted | D |
| power: supply and references at 16 MS/s, back end left out | 500 uW at tt | 336 uW | 262 uW | 546 uW | schematic, flag latch extracted | D |
| sndr_24msps (stretch) | 41 dB | 48.7 dB | 47.1 dB | 48.5 dB | schematic, flag latch extracted | D |
| timer_margin: smaller margin of the shortest timer, 3 sigma mismatch taken off | 3 tau | 6.25 tau | 4.71 tau | 4.55 tau | schematic, flag latch extracted | E |
| timer_metastable_range: at the nominal timer | 1/16 LSB | 7.5e-8 LSB | 8.4e-10 LSB | 9.8e-6 LSB | schematic, flag latch extracted | E |
| offset: sigma of 30 mismatch samples | 4 mV | 3.22 mV | | | schematic; the extracted figure waits for the drawn comparator | F |
| cdac_dnl: worst DNL of 30 mismatch samples | 0.5 LSB | 0.045 LSB | | | schematic | G |
| window_close: changes between CLK rise and RSTL | 0 | 0 | not run here | 0 | schematic | J |
| shortest_pulse: shortest set pulse of the flag latch | 100 ps | 68.5 ps | 93.9 ps | 57.4 ps | extracted | H |
| logic_reset, reset_release: unknown bits, wrong reads | 0 | 0, 0 | | | Icarus | I |

Runs:
- A: a clean-clone run of `.ci/run` at commit fe333ad (`signoff run signoff/sar8.toml`), stopped after its convert and startup runs had ended, so that the sign-off could start again with the near-threshold bench bounded.
- B: `signoff sim signoff/sar8.toml startup --corner tt`.
- C: `signoff sim signoff/sar8.toml nearthr --corner tt`, hand runs with the sign-off's cells. Both mid-scale and both quarter-scale finals were flagged within brackets of 0.94 uV (codes 128 and 64 with OVR). At reltol 1e-4 the quarter-scale decision above its threshold changed when repeated at 100 times tighter tolerances; at reltol 1e-5 the bench needed 100 minutes at tt, so the sign-off stops it at 20 minutes a corner, as signoff/pending says.
- D: `signoff sim signoff/sar8.toml sine --corner CORNER` and `... sine24 --corner CORNER` at tt, slow and fast. `make main` gave 52.6 dB and 334 uW at tt on the schematic flag latch, and drew doc/sine_tt_spectrum.png.
- E: `signoff sim signoff/sar8.toml timer_margin --corner tt,slow,fast`.
- F: `signoff sim signoff/sar8.toml offset --corner tt`, 30 fixed-seed samples, after the comparator's tail reset.
- G: `signoff sim signoff/sar8.toml cdac --corner tt`, 30 fixed-seed samples, from before this timer and comparator; the CDAC has not changed since.
- H: `signoff run signoff/sar_flaglatch.toml`, which also holds the flag latch to zero DRC errors and an LVS match.
- I: `signoff sim signoff/sar8.toml reset`.
- J: `signoff sim signoff/sar8.toml closewin --corner fast,tt`; RSTL rose 1.04 ns after CLK at fast, against the bench's 0.95 ns.

The power figure leaves out the back end, which runs as logic through d_cosim and draws no current in ngspice. Its share is to come from the flow's power report, which is not built yet. The model rows (rare events, model agreement), the logic bench and the back end's flow rows are not built yet, and stand in signoff/pending with the cells not yet drawn. doc/corners.md gives the crossed corners, which you run with `make corners` outside CI.

A row in signoff/pending is not met or not built; `signoff run` prints every row with its figure.

## Running it

You need the tools that the workplace image carries (xschem, ngspice 45 with Icarus Verilog's libvvp for d_cosim, Icarus Verilog, Yosys, Magic, netgen, KLayout and signoff) and the SKY130 kit under `$PDK_ROOT`. The set-up script installs the rest (make, rsync and the Python packages of requirements.txt).

Run the main job, the sine bench's own script at typical with its SNDR and a spectrum plot in doc/sine_tt_spectrum.png. It judges no row, stops on any failed simulation, and takes about 35 minutes on one core:

    bash scripts/setup.sh && make main

Pass the tests (the measurement code's tests, after every netlist, the drawn layout and the back end are built from source):

    bash scripts/setup.sh && make test

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/sar8.toml` runs every bench at every corner and holds each figure to the specification, and `.ci/run` runs it after the tests and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. While SIGNOFF OPEN is printed, every failure is a row of signoff/pending.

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

| Bench | File | What it runs | CPU on one core |
|---|---|---|---|
| convert | benches/convert.sp | 17 DC levels at the centres of codes 8 + 15i in an order that crosses half the scale at every step, CLK high 10 ns, TSEL 10 | 8.3 min at ss 125 C, 14.4 min at ff -40 C (crossed cases) |
| startup | benches/startup.py | Four runs of six conversions after RST_N is released: a 1 us supply ramp from the zero state with CLK running; every flag and both rails of every bit latch set, with the SR latch one way; two state bits hot with CKC high, with the SR latch the other way; a ramp with CLK parked low through the release of RST_N | 13.5 min at tt, an earlier timer (four decks, two at a time) |
| nearthr | benches/nearthr.py | TSEL 00: bisection of the mid-scale and quarter-scale thresholds to under 1 uV, steered by the raw decision of bit latch 7 or 6; TSEL 10: bisection onto the edge of flag 7. Every step runs the final deck (back end included) through the first conversion and stops after the cycle under test of the second sample, which DOUT shows. Then a full conversion on each side of each bracket that saves the raw bit and flag, and both threshold pairs again with tolerances 100 times tighter; three runs at a time | 162 min at tt, three runs at a time, 100 min wall (run C) |
| sine | benches/sine.py --rate 16e6 | .noise of the comparator's input stage read from its netlist, the coupling gain of the noise sources, then 64 coherent conversions of a -1 dBFS sine at 7.75 MHz, 16 MS/s, with seeded noise stepped inside the conversion windows; SNDR, power and flagged fraction | 34.6 min at tt, 43.6 min at slow (run D) |
| sine24 | benches/sine.py --rate 24e6 | The same at 24 MS/s (11.6 MHz) | 33.0 min at tt, 37.2 min at slow (run D) |
| timer_margin | benches/timer_margin.py | The comparator deciding eight inputs of 0.2 to 3.2 mV of both signs after a decision of the other sign, 1 LSB and 64 LSB, and the timer at its four settings on the same CKC; a fit of t = a - tau ln(v - offset) gives the decision at 1 uV from the threshold; 12 seeded mismatch copies of each cell give the 3 sigma spread taken off both margins | 6.0 to 6.7 min (crossed cases) |
| offset | benches/offset.sp | Comparator with both CDAC sides as its load, bisection of the input offset; 30 mismatch samples | about 2 min a sample (five samples at tt in 10.1 min) |
| cdac | benches/cdac.sp | Both CDAC sides, the charge of each group switched in turn, DNL from the weights; 30 mismatch samples | about 1 min a sample (three samples in 2.7 to 4.0 min) |
| closewin | benches/closewin.sp | The clock generator, timer and latches with a stand-in comparator of transistor gates that hangs in cycle 3 as the window closes | 7.5 to 8.6 min (crossed cases) |
| reset | tb/sar8_backend_reset_tb.sv | Icarus reset test of the back end: power-up in reset, release with CLK parked, reset while running, release next to an edge; DOUT and OVR are watched for X or Z at every change from the first assertion of reset | seconds |
| flaglatch | benches/flaglatch.sp (signoff/sar_flaglatch.toml) | The drawn flag latch alone: bisection of the shortest overlap of TOUT with CKC and S that still sets F, and RSTL clearing it | 0.5 to 0.7 min; its whole configuration 1.8 min |

The CPU column is the user time that `time` gave for runs of this design, each sharing the 8 cores with 10 to 20 other simulations, which makes a run up to twice as slow as alone. The crossed cases are the runs of doc/corners.md, and the letters name runs of the results table. The whole sign-off runs every bench at the three corners side by side, and .ci/run prints its wall time.

The sine benches add the comparator's noise as seeded sources coupled onto the top plates through 1 fF each (benches/topplate.inc, which every whole-converter bench carries), because ngspice devices are silent in transient. Its size is an estimate from .noise of the comparator's input stage, taken from the comparator netlist as signed off and biased as in its integration phase, at the bench's own corner. ngspice has no periodic noise analysis, so the figure is an estimate and the bench prints it.

The characterisation decks in benches/char are run by hand with the kit's model header. They are not part of the sign-off.

## Files

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | the hand-written top level |
| rtl, sim, tb | the back end, its d_cosim wrapper and its reset test |
| benches | the sign-off benches and the characterisation decks |
| sar8meas | measurement code (conversions, SNDR, DNL, start-up, near-threshold figures) |
| layout | the Magic script of each drawn cell and the script of its picture |
| tests | its tests, with test inputs in tests/cases and planted faults in tests/faults |
| signoff | the configurations (sar8 and each drawn cell), the locked limits and the pending list |
| doc | the design review, the design failures, the crossed corners, the spectrum plot (which `make main` writes) and the pictures of the drawn cells |
