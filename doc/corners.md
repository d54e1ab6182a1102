# Crossed corners

The specification holds the sar8 to its figures from 1.62 to 1.98 V and from -40 to 125 C on the kit's process corners. The sign-off runs three corners of that range, and each of them moves everything the same way. Typical is tt at 1.8 V and 27 C. Slow is ss at 1.62 V and -40 C with resistors and capacitors high, and fast is ff at 1.98 V and 125 C with resistors and capacitors low. Several blocks compare two delays (the timer against the comparator, the flag latch against the overlap of TOUT and CKC) or a delay against a clock edge (RSTL after CLK rises), and such a block can be worst where the parameters pull apart. The five crossed cases below are those corners of the range. You run them once, outside CI, with `make corners`.

| Case | Process | Supply | Temperature | Resistors and capacitors | What it tries |
|---|---|---|---|---|---|
| 1 | ss | 1.62 V | 125 C | high | the slowest transistors, hot |
| 2 | ff | 1.98 V | -40 C | low | the fastest logic, so the shortest fixed delays |
| 3 | ff | 1.62 V | 125 C | low | fast transistors with the least gate drive |
| 4 | ff | 1.98 V | 125 C | high | fast transistors against the largest capacitors |
| 5 | ss | 1.62 V | -40 C | low | slow transistors against the smallest capacitors |

Cases 1 to 3 move the temperature or the supply of a locked corner with `--at`. The `--at` option can't move resistors and capacitors, and a configuration that includes the locked limits can't override their corners, so cases 4 and 5 come from benches/crossed/sar8_crossed.toml. It carries these two corners and the same cells and benches as signoff/sar8.toml, and no rows. Each drawn cell's bench has its own configuration, so benches/crossed/sar_flaglatch_crossed.toml, sar_comparator_crossed.toml, sar_timer_crossed.toml and sar_clkgen_crossed.toml carry the same two corners for them (with a typical corner that kind analog requires and that is not run).

## Results of the drawn cells

Each drawn cell's own bench ran once at each case, on its extracted layout (capacitance only), after the mends below. A figure meets its row when the table says met. The rows are those of signoff/sar_flaglatch.toml, signoff/sar_comparator.toml, signoff/sar_timer.toml and signoff/sar_clkgen.toml.

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| flaglatch | shortest_pulse_ps | shortest_pulse, at most 100 ps | 78.5 met | 36.5 met | 58.6 met | 44.0 met | 70.6 met |
| comparator_cell | decision_1lsb_ps | decision_1lsb, at most 1000 ps | 947.7 met | 549.1 met | 686.4 met | 587.4 met | 969.1 met |
| comparator_cell | decision_1mv_ps | no row | 1039.9 | 598.3 | 751.3 | 646.2 | 1049.1 |
| timer_cell | delay_tsel10_ps | delay_tsel10, 780 to 3500 ps | 1765.7 met | 800.4 met | 1097.5 met | 915.4 met | 1747.3 met |
| clkgen_cell | last_cycle_margin_ps | last_cycle_margin, at least 0 | 18776 met | 31706 met | 22484 met | 31533 met | 17519 met |
| clkgen_cell | ckc_after_done_mv | the bench fails above a quarter of the supply | 2.7 | 0.8 | 2.7 | 4.5 | 0.5 |

You get these with `scripts/corners.sh build/corners NAME` for the runs named c1_flaglatch to c5_clkgen_cell, three at a time. The clkgen_cell runs above used its stand-in comparator's reset times from the comparator's schematic; the bench now types those of the drawn comparator, which are up to 86 ps longer, and was not run again at the crossed cases. They took 0.7, 0.6, 0.2 and 3.0 to 3.8 CPU minutes a run for the four benches.

## Results of the converter on the drawn core

These runs are c1 to c5 of `scripts/corners.sh` for convert, timer_margin and closewin, on the drawn core extracted (comparator, clock generator, timer and flag latch) with the step guard in the convert deck, one core a run, made at commit aa98c1c. Closewin at case 2 is the run after the RSTL mend below.

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| convert | max_error_lsb | function, at most 2 LSB | 1 met | 1 met | 1 met | 1 met | 2 met |
| convert | flagged_conversions | no limit | 0 | 0 | 0 | 0 | 0 |
| timer_margin | margin_tau | timer_margin, at least 3 tau | not measured | 3.89 met | 4.39 met | 4.01 met | 4.59 met |
| timer_margin | metastable_lsb | timer_metastable_range, at most 0.0625 LSB | not measured | 5.9e-5 met | 6.3e-6 met | 3.0e-5 met | 2.9e-8 met |
| closewin | errors | window_close, 0 checks | 0 met | 0 met | 0 met | 0 met | 0 met |

They took 13 to 20 CPU minutes a convert run, 7 to 9 a timer_margin run and 8 to 10 a closewin run.

**Case 1, timer_margin, not measured.** The bench stopped with "the threshold fit ran onto a decided input, at -180 uV". At ss, 1.62 V and 125 C the drawn comparator's threshold after a negative decision lies just above -0.2 mV: the -0.2 mV input was decided negative in 1286 ps, against 1066 ps for +0.2 mV and 1066 ps for -0.5 mV, so it sat within a few microvolts of the threshold, and the fit keeps its threshold 5% of the gap (20 uV) away from any decided input. The comparator decided all ten inputs by their sign. Not mended: the bench's inputs are fixed, and a case whose threshold lands next to one of them needs either more inputs or a fit that may come that close. A least-squares fit by hand of the same ten decisions, with the threshold stepped from -199 to -180 uV, fitted best at -198 uV with tau 43 ps and the 1 uV decision at 1315 ps, against 1117 ps for the shortest timer and 778 ps for the 64 LSB decision in the same run: margins of 4.6 and 7.9 tau before the mismatch allowance, which that fit does not take off. This case stays listed here.

## Results of the converter's blocks, before the drawing

These runs were made on the schematic netlists with the flag latch extracted, before the comparator, clock generator and timer were drawn, with kref = 1.026. They are the runs c0 to c5 of `scripts/corners.sh` for flaglatch, cdac, offset, timer_margin, closewin and convert, 31 runs of one core each that took 208 CPU minutes. The converter's own benches ran again on the drawn core above; offset and cdac did not.

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| timer_margin | margin_tau | timer_margin, at least 3 tau | 3.41 met | 4.33 met | 5.26 met | 4.56 met | 4.72 met |
| timer_margin | metastable_lsb | timer_metastable_range, at most 0.0625 LSB | 1.0e-9 met | 4.7e-5 met | 1.1e-6 met | 9.7e-6 met | 8.5e-10 met |
| closewin | errors | window_close, 0 checks | 0 met | 1 missed, then 0 met | 0 met | 0 met | 0 met |
| flaglatch | shortest_pulse_ps | shortest_pulse, at most 100 ps | 107.1 missed, then 78.5 met | 46.3 met | 76.0 met | 57.4 met | 93.9 met |
| offset | sigma of offset_mv, 5 samples | offset, 4 mV sigma of 30 samples | 4.01 | 4.05 | 4.12 | 4.21 | 4.02 |
| cdac | dnl_max_lsb, worst of 3 samples | cdac_dnl, at most 0.5 LSB in each sample | 0.0144 met | 0.0250 met | 0.0202 met | 0.0191 met | 0.0213 met |
| convert | max_error_lsb | function, at most 2 LSB | 1 met | 1 met | 1 met | 1 met | 1 met |
| convert | flagged_conversions | no limit | 0 | 1 | 0 | 0 | 0 |

The offset figures are an indication only, since the row asks for the sigma of 30 samples. The same five mismatch draws gave 3.99 mV at the typical corner (run c0_offset), against 3.22 mV for the 30 samples of the offset row on the schematic. The CDAC has not changed since.

## What missed, and the mends

**Case 2, closewin.** RSTL rose 0.891 ns after CLK, and the bench asks for 0.95 ns, because the bit latches must not reset before the raw register has captured. The three inverters of the RSTL delay are now 0.9 um long instead of 0.7. `signoff sim signoff/sar8.toml closewin --corner fast --at temp=-40` on the drawn, extracted clock generator then gave RSTL 1.49 ns after CLK and no error.

**Case 1, flaglatch.** The drawn flag latch needed an overlap of TOUT with CKC of 107.1 ps to set, against its row's 100 ps. Its NAND3 NMOS are now 1.26 um wide instead of 0.84, and run c1_flaglatch above gives 78.5 ps on the redrawn latch.

**Case 2, convert, before the drawing.** The conversion of +659.375 mV (the centre of code 233) set a flag and gave 234, within the 2 LSB row. The codes showed the gain error that one reference factor leaves at each case. On the drawn core with the step guard it read 1 LSB off at most and flagged none.

## What was not run

The offset ran 5 of the row's 30 samples and the CDAC 3 of 30 at the crossed cases, before the drawing, so neither sigma nor worst sample stands for its row, and the offset bench did not run at them again with the drawn comparator. The longer whole-converter benches (startup, nearthr, sine and sine24) did not run at the crossed cases.
