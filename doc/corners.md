# Crossed corners

The specification holds the sar8 to its figures from 1.62 to 1.98 V and from -40 to 125 C on the kit's process corners. The sign-off runs three corners of that range, and each of them moves everything the same way. Typical is tt at 1.8 V and 27 C. Slow is ss at 1.62 V and -40 C with resistors and capacitors high, and fast is ff at 1.98 V and 125 C with resistors and capacitors low. Several blocks compare two delays (the timer against the comparator, the flag latch against the overlap of TOUT and CKC) or a delay against a clock edge (RSTL after CLK rises), and such a block can be worst where the parameters pull apart. The five crossed cases below are those corners of the range. You run them once, outside CI, with `make corners`.

| Case | Process | Supply | Temperature | Resistors and capacitors | What it tries |
|---|---|---|---|---|---|
| 1 | ss | 1.62 V | 125 C | high | the slowest transistors, hot |
| 2 | ff | 1.98 V | -40 C | low | the fastest logic, so the shortest fixed delays |
| 3 | ff | 1.62 V | 125 C | low | fast transistors with the least gate drive |
| 4 | ff | 1.98 V | 125 C | high | fast transistors against the largest capacitors |
| 5 | ss | 1.62 V | -40 C | low | slow transistors against the smallest capacitors |

Cases 1 to 3 move the temperature or the supply of a locked corner with `--at`. The `--at` option can't move resistors and capacitors, and a configuration that includes the locked limits can't override their corners, so cases 4 and 5 come from benches/crossed/sar8_crossed.toml. It carries these two corners and the same cells and benches as signoff/sar8.toml, and no rows. The flag latch's bench has its own configuration, so benches/crossed/sar_flaglatch_crossed.toml carries the same two corners for it (with a typical corner that kind analog requires and that is not run).

## Results

Each block's shortest bench ran once at each case. Every figure comes from the schematic netlists of the cells, with the flag latch extracted from its drawn layout (capacitance only). A figure meets its row when the table says met. The rows are those of signoff/sar8.toml, signoff/sar8.limits.toml and signoff/sar_flaglatch.toml.

| Bench | Figure | Row | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| timer_margin | margin_tau | timer_margin, at least 3 tau | 3.41 met | 4.33 met | 5.26 met | 4.56 met | 4.72 met |
| timer_margin | metastable_lsb | timer_metastable_range, at most 0.0625 LSB | 1.0e-9 met | 4.7e-5 met | 1.1e-6 met | 9.7e-6 met | 8.5e-10 met |
| closewin | errors | window_close, 0 checks | 0 met | **1 missed** | 0 met | 0 met | 0 met |
| flaglatch | shortest_pulse_ps | shortest_pulse, at most 100 ps | **107.1 missed** | 46.3 met | 76.0 met | 57.4 met | 93.9 met |
| offset | sigma of offset_mv, 5 samples | offset, 4 mV sigma of 30 samples | 4.01 | 4.05 | 4.12 | 4.21 | 4.02 |
| cdac | dnl_max_lsb, worst of 3 samples | cdac_dnl, at most 0.5 LSB in each sample | 0.0144 met | 0.0250 met | 0.0202 met | 0.0191 met | 0.0213 met |
| convert | max_error_lsb | function, at most 2 LSB | 1 met | 1 met | 1 met | 1 met | 1 met |
| convert | flagged_conversions | no limit | 0 | 1 | 0 | 0 | 0 |

The offset figures are an indication only, since the row asks for the sigma of 30 samples. The same five mismatch draws give 3.99 mV at the typical corner (run c0_offset), against 3.22 mV for the 30 samples of the offset row (`signoff sim signoff/sar8.toml offset --corner tt`, with the comparator's tail reset). The crossed cases sit 0.5% to 5.5% above the typical figure of the same draws. The fifth draw alone, near -8 mV in every case, lifts the sigma of five samples close to 4 mV.

## What the misses show

**Case 2, closewin.** RSTL rises 0.891 ns after CLK, and the bench asks for 0.95 ns. The plan's table of blocks asks that the bit latches' reset come at least 1 ns after CLK rises, after the raw register has captured. Every other check of the run passes, so flag 3 is set, the other flags are clear and bit 7 holds at CLK rise and 0.95 ns later, and the next conversion starts right. The delay is that of the clock generator, and it is shortest with the fastest logic. The other cases give 1.84 ns (1), 1.42 ns (3), 1.04 ns (4) and 1.88 ns (5).

**Case 1, flaglatch.** The shortest overlap of TOUT with CKC that still sets the extracted flag latch is 107.1 ps, within a bracket of 0.2 ps, while the row allows 100 ps. RSTL clears F in every run and no run sets F falsely. Case 5 gives 93.9 ps. In the timer margin run of case 1 the shortest timer fires 165 ps before a 1 uV decision, and 128 ps with three sigma of mismatch taken off, so the overlap in the converter keeps about 20 ps over the 107 ps that the latch needs before the fall of CKC after VALID is counted.

**Case 2, convert.** The conversion of +659.375 mV (the centre of code 233) set a flag and gave 234. It stays within the 2 LSB row. The codes show the gain error that one reference factor leaves at each case. Six of the 17 conversions at case 2 read 1 LSB off, each away from mid-scale, and so do ten at case 5 and one at case 3. At case 4 eight read 1 LSB off towards mid-scale, and at case 1 two. Where the gain moves a code centre next to a threshold, a decision comes late, and that is what the flag marks.

## Commands and CPU time

The figures come from these commands, run in the project's root. The netlists and the flag latch's layout in build/ were up to date with the cells, so `make netlists layout` had nothing to do, and none of them changed while the runs went on. `scripts/corners.sh build/corners NAME` runs the one named, and `make corners` runs all of them into build/corners, three at a time. `scripts/corners.sh --report build/corners` prints the figures again from the logs.

```
signoff sim signoff/sar_flaglatch.toml flaglatch --corner slow --at temp=125 -j 1 --out build/corners/c1_flaglatch
signoff sim signoff/sar_flaglatch.toml flaglatch --corner fast --at temp=-40 -j 1 --out build/corners/c2_flaglatch
signoff sim signoff/sar_flaglatch.toml flaglatch --corner fast --at vdd=1.62 -j 1 --out build/corners/c3_flaglatch
signoff sim benches/crossed/sar_flaglatch_crossed.toml flaglatch --corner fast_rc_high -j 1 --out build/corners/c4_flaglatch
signoff sim benches/crossed/sar_flaglatch_crossed.toml flaglatch --corner slow_rc_low -j 1 --out build/corners/c5_flaglatch
signoff sim signoff/sar8.toml cdac --corner slow --at temp=125 --samples 3 -j 1 --out build/corners/c1_cdac
signoff sim signoff/sar8.toml cdac --corner fast --at temp=-40 --samples 3 -j 1 --out build/corners/c2_cdac
signoff sim signoff/sar8.toml cdac --corner fast --at vdd=1.62 --samples 3 -j 1 --out build/corners/c3_cdac
signoff sim benches/crossed/sar8_crossed.toml cdac --corner fast_rc_high --samples 3 -j 1 --out build/corners/c4_cdac
signoff sim benches/crossed/sar8_crossed.toml cdac --corner slow_rc_low --samples 3 -j 1 --out build/corners/c5_cdac
signoff sim signoff/sar8.toml offset --corner tt --samples 5 -j 1 --out build/corners/c0_offset
signoff sim signoff/sar8.toml offset --corner slow --at temp=125 --samples 5 -j 1 --out build/corners/c1_offset
signoff sim signoff/sar8.toml offset --corner fast --at temp=-40 --samples 5 -j 1 --out build/corners/c2_offset
signoff sim signoff/sar8.toml offset --corner fast --at vdd=1.62 --samples 5 -j 1 --out build/corners/c3_offset
signoff sim benches/crossed/sar8_crossed.toml offset --corner fast_rc_high --samples 5 -j 1 --out build/corners/c4_offset
signoff sim benches/crossed/sar8_crossed.toml offset --corner slow_rc_low --samples 5 -j 1 --out build/corners/c5_offset
signoff sim signoff/sar8.toml timer_margin --corner slow --at temp=125 -j 1 --out build/corners/c1_timer_margin
signoff sim signoff/sar8.toml timer_margin --corner fast --at temp=-40 -j 1 --out build/corners/c2_timer_margin
signoff sim signoff/sar8.toml timer_margin --corner fast --at vdd=1.62 -j 1 --out build/corners/c3_timer_margin
signoff sim benches/crossed/sar8_crossed.toml timer_margin --corner fast_rc_high -j 1 --out build/corners/c4_timer_margin
signoff sim benches/crossed/sar8_crossed.toml timer_margin --corner slow_rc_low -j 1 --out build/corners/c5_timer_margin
signoff sim signoff/sar8.toml closewin --corner slow --at temp=125 -j 1 --out build/corners/c1_closewin
signoff sim signoff/sar8.toml closewin --corner fast --at temp=-40 -j 1 --out build/corners/c2_closewin
signoff sim signoff/sar8.toml closewin --corner fast --at vdd=1.62 -j 1 --out build/corners/c3_closewin
signoff sim benches/crossed/sar8_crossed.toml closewin --corner fast_rc_high -j 1 --out build/corners/c4_closewin
signoff sim benches/crossed/sar8_crossed.toml closewin --corner slow_rc_low -j 1 --out build/corners/c5_closewin
signoff sim signoff/sar8.toml convert --corner slow --at temp=125 -j 1 --out build/corners/c1_convert
signoff sim signoff/sar8.toml convert --corner fast --at temp=-40 -j 1 --out build/corners/c2_convert
signoff sim signoff/sar8.toml convert --corner fast --at vdd=1.62 -j 1 --out build/corners/c3_convert
signoff sim benches/crossed/sar8_crossed.toml convert --corner fast_rc_high -j 1 --out build/corners/c4_convert
signoff sim benches/crossed/sar8_crossed.toml convert --corner slow_rc_low -j 1 --out build/corners/c5_convert
```

The CPU minutes are the user and system time of each run from `time`, with three runs of one core each sharing the machine with other work. The 31 runs took 208 CPU minutes.

| Bench | tt (c0) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| flaglatch | | 0.6 | 0.6 | 0.5 | 0.7 | 0.7 |
| cdac, 3 samples | | 3.7 | 4.0 | 3.5 | 2.7 | 4.0 |
| offset, 5 samples | 10.1 | 11.1 | 12.7 | 10.5 | 11.0 | 10.4 |
| timer_margin | | 6.0 | 6.4 | 6.0 | 6.1 | 6.7 |
| closewin | | 8.5 | 7.7 | 7.5 | 8.3 | 8.6 |
| convert | | 8.4 | 14.4 | 8.3 | 9.3 | 9.6 |

## What was not run

Every case ran for every block named here. The offset ran 5 of the row's 30 samples and the CDAC 3 of 30, so neither sigma nor worst sample stands for its row. The longer whole-converter benches (startup, nearthr, sine and sine24) did not run at the crossed cases, so the near-threshold flags, start-up and SNDR are shown only at the three locked corners.
