# Crossed corners

The specification holds the sar8 to its figures from 1.62 to 1.98 V and from -40 to 125 C on the kit's process corners. The sign-off runs three corners of that range, and each of them moves everything the same way. Typical is tt at 1.8 V and 27 C. Slow is ss at 1.62 V and -40 C with resistors and capacitors high, and fast is ff at 1.98 V and 125 C with resistors and capacitors low. Several blocks compare two delays (the timer against the comparator, the flag latch against the overlap of TOUT and CKC) or a delay against a clock edge (RSTL after CLK rises), and such a block can be worst where the parameters pull apart. The five crossed cases below are those corners of the range. You run them once, outside CI, with `make corners`.

| Case | Process | Supply | Temperature | Resistors and capacitors | What it tries |
|---|---|---|---|---|---|
| 1 | ss | 1.62 V | 125 C | high | the slowest transistors, hot |
| 2 | ff | 1.98 V | -40 C | low | the fastest logic, so the shortest fixed delays |
| 3 | ff | 1.62 V | 125 C | low | fast transistors with the least gate drive |
| 4 | ff | 1.98 V | 125 C | high | fast transistors against the largest capacitors |
| 5 | ss | 1.62 V | -40 C | low | slow transistors against the smallest capacitors |

Cases 1 to 3 move the temperature or the supply of a locked corner with `--at`. The `--at` option can't move resistors and capacitors, and a configuration that includes the locked limits can't override their corners, so cases 4 and 5 come from benches/crossed/sar8_crossed.toml. It carries these two corners, the locked three and the same cells and benches as signoff/sar8.toml, with the bootstrap switch's characterisation deck added, and no rows. Each drawn cell's bench has its own configuration, so benches/crossed/sar_flaglatch_crossed.toml, sar_comparator_crossed.toml, sar_timer_crossed.toml and sar_clkgen_crossed.toml carry the same two corners for them (with a typical corner that kind analog requires and that is not run).

Every block's shortest bench runs at each case. The bit latches have no bench of their own and run in convert, as the bootstrap switches and the CDAC do. The start-up bench runs too, because the loop's start from a supply ramp is the one behaviour that convert does not show.

## The run

Every figure below, up to the section on the timer against the flag edge, is from one run of `CORNERS_PARALLEL=6 scripts/corners.sh` at commit 92209a0: 53 runs of one core each, six at a time on 8 cores, 25 minutes and 163 CPU minutes in all. The five start-up runs were added to the script after that commit and ran on its netlists and benches, five at a time, in 9 minutes and 57 CPU minutes (each start-up run holds two of its four starts side by side). The comparator, clock generator, timer and flag latch are simulated from their extracted layouts (capacitance only), the bootstrap switches, the CDAC and the bit latches from their schematics. The offset and CDAC runs draw the 30 samples of their rows with the sign-off's seeds. A figure meets its row when the table says met. The rows are those of signoff/sar8.toml and signoff/sar8.limits.toml for the converter's benches, and of signoff/sar_flaglatch.toml, sar_comparator.toml, sar_timer.toml and sar_clkgen.toml for the drawn cells.

In that run nothing missed a row, and the one failure was a bench's own: at case 1 the timer margin bench stopped before it had a figure, and it was mended (below).

## Drawn cells

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| flaglatch | shortest_pulse_ps | shortest_pulse, at most 100 ps | 78.5 met | 36.5 met | 58.6 met | 44.0 met | 70.6 met |
| comparator_cell | decision_1lsb_ps | decision_1lsb, at most 1000 ps | 947.7 met | 549.1 met | 686.4 met | 587.4 met | 969.1 met |
| comparator_cell | decision_1mv_ps | no row | 1039.9 | 598.3 | 751.3 | 646.2 | 1049.1 |
| timer_cell | delay_tsel10_ps | delay_tsel10, 780 to 3500 ps | 1765.7 met | 800.4 met | 1097.5 met | 915.4 met | 1747.3 met |
| clkgen_cell | last_cycle_margin_ps | last_cycle_margin, at least 0 | 18093 met | 31599 met | 21793 met | 31428 met | 16831 met |
| clkgen_cell | ckc_after_done_mv | the bench fails above a quarter of the supply | 2.7 | 0.9 | 2.7 | 4.5 | 0.5 |

The clock generator's bench now takes the reset times of the drawn comparator, and its last-cycle margin fell by at most 0.7 ns against an earlier run with the reset times of the comparator's schematic.

## Converter

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| convert | max_error_lsb | function, at most 2 LSB | 0 met | 1 met | 1 met | 1 met | 2 met |
| convert | flagged_conversions | no limit | 0 | 0 | 0 | 0 | 0 |
| timer_margin | margin_tau | timer_margin, at least 3 tau | 3.16 met | 3.89 met | 4.39 met | 4.01 met | 4.59 met |
| timer_margin | metastable_lsb | timer_metastable_range, at most 0.0625 LSB | 1.7e-8 met | 5.9e-5 met | 6.3e-6 met | 3.0e-5 met | 2.9e-8 met |
| closewin | errors | window_close, 0 checks | 0 met | 0 met | 0 met | 0 met | 0 met |
| offset | sigma of offset_mv, 30 samples | offset, at most 4 mV | 3.45 | 3.05 | 3.48 | 3.26 | 3.18 |
| cdac | dnl_max_lsb, worst of 30 samples | cdac_dnl, at most 0.5 LSB | 0.039 | 0.042 | 0.042 | 0.039 | 0.041 |
| startup | wrong_codes after four starts | startup, 0 codes | 0 met | 0 met | 0 met | 0 met | 0 met |

The offset and CDAC rows are judged at tt alone, where the sign-off gives 3.22 mV and 0.040 LSB, so their figures here are not judged, but they stay under those rows' limits at every case. Convert took 7 to 10 CPU minutes a run, startup 10 to 13, timer_margin 2 to 4, closewin about 1, offset 11 to 14 and cdac about 2.

At case 1 the shortest timer fires 136 ps (3.16 tau, with 3 sigma mismatch of both cells taken off) before a 1 uV decision. That is the smallest margin of the range, against 4.58 tau at the locked slow corner in the sign-off, with tau 43.0 ps against 41.0 ps there.

The convert codes show a gain error that follows the capacitor corner. With capacitors low the codes read high for positive inputs and low for negative ones (cases 2, 3 and 5). With capacitors high they read the other way at case 4 and right at case 1. At case 5 every level 44 LSB or more from mid-scale read 1 LSB out, and +753 mV read 250 for 248, so the gain there lies between +1.1 and +1.7%, and at case 4 it lies near -0.7%. The CDAC's unit capacitor is a 2 um square, so the kit's perimeter capacitance is about a sixth of it, and a group's charge moves by a factor of 1.5 between capacitors low and high (the cdac runs of cases 4 and 5). The top plate's own parasitic (switch, comparator pair, wiring) does not follow, and kref = 1.028 corrects it at typical only. Case 5 meets the function row at its bound.

## Bootstrap switch

benches/char/bootstrap.sp on one switch with the CDAC as its load, from a 100 ohm source. The settling error is read 8.5 ns after CLK rises on a full-scale step, against the quarter LSB (1.56 mV) that the plan asks at the slow corner. Droop is the held top plate's move over 50 ns after a full-scale input step. The switch's largest gate-source voltage and the voltage across its boost capacitor stay at or under the supply, at most 1.98 V.

| Figure | tt | slow | fast | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|
| on-resistance at 1.3 V, ohm | 276 | 302 | 282 | 435 | 186 | 349 | 277 | 314 |
| settling error, rising step, uV | -7 | -17 | -11 | -123 | -4 | -14 | -19 | -6 |
| settling error, falling step, uV | -6.7 | -7.8 | 1.3 | 43.3 | -3.8 | -3.5 | -2.9 | -5.0 |
| droop after a rising step, uV | 29.5 | 0.3 | 192 | 1.1 | 187 | 192 | 5.6 | 175 |
| largest gate-source voltage, V | 1.65 | 1.50 | 1.79 | 1.50 | 1.80 | 1.46 | 1.83 | 1.47 |
| largest voltage across the boost capacitor, V | 1.80 | 1.62 | 1.98 | 1.62 | 1.98 | 1.62 | 1.98 | 1.62 |

Case 1 gives the highest on-resistance and the largest settling error, 123 uV, under a tenth of the quarter LSB. The droop of up to 192 uV (0.03 LSB) comes with capacitors low and moves both sides alike.

## What missed, and the mends

**Case 1, timer_margin, the bench stopped.** At ss, 1.62 V and 125 C the drawn comparator's threshold after a negative decision lies 2.3 uV above the -200 uV input, which it decided in 1286 ps against 1066 ps for the other inputs nearest, and the threshold fit kept 20 uV clear of any decided input, so the bench stopped. The fit now keeps only 0.4 uV clear, and the row timer_margin_slow_hot of signoff/sar8.toml holds the case in the sign-off.

**Case 2, closewin.** RSTL rose 0.891 ns after CLK, and the bench asks for 0.95 ns, because the bit latches must not reset before the raw register has captured. The three inverters of the RSTL delay are now 0.9 um long instead of 0.7, and the row window_close_fast_cold of signoff/sar8.toml holds the case.

**Case 1, flaglatch.** The drawn flag latch needed an overlap of TOUT with CKC of 107.1 ps to set, against its row's 100 ps. Its NAND3 NMOS are now 1.26 um wide instead of 0.84, and the row shortest_pulse_slow_hot of signoff/sar_flaglatch.toml holds the case.

The design failures note has each of them with its runs. The three rows use the option `at` of a row on a locked corner, which can't move resistors and capacitors, so cases 4 and 5 have no rows.

## The timer against the flag edge

The timer margin bench above took its margins against VALID, which leaves out the clock generator's delay from VALID to CKC fall, and the timer was then moved and its logic made LVT (the design failures notes "Timer margin taken against VALID" and "Shortest timer corrected settled codes"). The blocks that this touches ran again at the five cases at commit 1efee10, with `CORNERS_PARALLEL=4 scripts/corners.sh` and the names of those 25 runs: 22 minutes on 8 cores shared with other runs. The timer margin bench now holds the loop of comparator, clock generator, timer and flag latches, convert converts at TSEL 10 and at TSEL 00, and the clock generator's stand-in comparator decides when a drawn timer at TSEL 10 fires.

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| timer_margin | margin_tau | timer_margin, at least 3 tau | 0.64 missed | 4.65 met | 5.11 met | 5.69 met | 3.65 met |
| timer_margin | metastable_00_lsb | timer_metastable_range_shortest, at most 0.5 LSB | 0.0062 met | 4.89 missed | 0.28 met | 0.24 met | 0.21 met |
| timer_margin | metastable_lsb | timer_metastable_range, at most 0.0625 LSB | 2.1e-6 met | 3.8e-3 met | 5.2e-4 met | 7.2e-4 met | 1.3e-5 met |
| convert | max_error_lsb at TSEL 10 | function, at most 2 LSB | 0 met | 1 met | 1 met | 1 met | 2 met |
| convert | tsel00_max_diff_lsb | function_tsel00, at most 1 LSB | 0 met | 4 missed | 0 met | 0 met | 0 met |
| convert | flagged conversions at TSEL 00 | no limit | 0 | 17 | 0 | 1 | 1 |
| timer_cell | delay_tsel10_ps | delay_tsel10, 780 to 3500 ps | 1709.0 met | 780.4 met | 1071.1 met | 903.9 met | 1646.7 met |
| timer_cell | precharge_error_pct | the bench fails above 1% | 0.43 | 0.055 | 0.18 | 0.099 | 0.48 |
| clkgen_cell | last_cycle_margin_ps | last_cycle_margin, at least 0 | 12777 met | 30079 met | 21678 met | 28929 met | 11992 met |
| closewin | errors | window_close, 0 checks | 0 met | 0 met | 0 met | 0 met | 0 met |

The timer slows with temperature more than the comparator's decision does. At case 1 it fires 1448 ps after CKC, 0.64 tau from a flag on a 1 uV decision, and at case 2 it fires 638 ps after CKC, before the flag edge of a 4.9 LSB decision, so TSEL 00 flagged all 17 levels there and corrected them up to 4 LSB from their TSEL 10 codes, though every raw bit was right. Cases 3 to 5 meet every row. The rows timer_margin_slow_hot and timer_metastable_range_shortest_fast_cold of signoff/sar8.toml hold cases 1 and 2 in the sign-off, and both stand in signoff/pending; the design failures note "Shortest timer against the flag edge at the crossed temperatures" gives the attempts. Case 2's convert figure at TSEL 00 is listed here and has no row of its own, since the same timer delay misses the metastable-range row at that case. TSEL 10 at case 2 lies 0.4 ps above the 780 ps of its row, where the old timer gave 800 ps, and the shortest of the last-cycle margins fell from 16.8 to 12.0 ns, since the stand-in now decides as late as TSEL 10 allows. Convert took 9 to 12 CPU minutes a run for both settings, timer_margin 4 to 7, clkgen_cell about 1.3.

## What was not run

The longer whole-converter benches nearthr, sine and sine24 did not run at the crossed cases. After the timer's change, the flag latch, comparator, offset, CDAC, bootstrap and start-up runs were not repeated, since none of them holds the timer (start-up does, but runs at TSEL 10, whose delay moved by 1 to 6%).
