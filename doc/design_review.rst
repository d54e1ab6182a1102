Design review
=============

The plan of the sar8 was reviewed before any design work, and the plan was fixed as the
table says. The same review of the plan was later repeated on the timing of reset and of the
window's end (R1 and R2). No requirement or limit was eased. The last column names the bench
or test of this project that covers each finding; a bench named there runs in
``signoff run signoff/sar8.toml``, except nearthr, which runs outside CI with ``make nearthr``
(benches/longer/sar8_nearthr.toml).

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - VALID taken as the XOR of the SR latch outputs stays high after the first decision,
       because the SR latch holds through reset. Every later cycle then ends at once and
       every bit latch takes D7, so the codes are only 0x00 and 0xFF.
     - blocks every function and SNDR row
     - VALID is the NAND of the StrongARM's own reset-high outputs and falls at every reset.
       A bit latch loads the SR latch only while its state and VALID are high.
     - convert (codes follow the input at every level), sine
   * - DR2
     - A timer only restarted by CKC rising, with the state stepped on VALID, can set the
       next cycle's flag: a mid-scale input 1 uV off reads flag 6 and 192.
     - blocks near_threshold_error and the rare-event rows
     - CKC falling clears the timer, flag k is timer AND CKC AND S<k>, and the state steps
       only when VALID falls after the reset.
     - nearthr (conversions on both sides of the flag 7 edge at the nominal timer), convert
       (flagged count)
   * - DR3
     - Top-plate sampling scales the DAC steps by 1/(1 + Cp/Ctot) but not the input, so with
       fixed references of 0.8/0.4/0 V the outer codes read 4 LSB off.
     - blocks function_tt, function, near_threshold_error
     - One reference set everywhere: VREFP = 0.8 kref, VREFM = 0.4 kref, VREFN = 0, with
       kref = 1 + Cp/Ctot of the typical converter, 1.026 from the gain of the typical convert
       run. The corner spread of Cp/Ctot is budgeted within +-0.7%.
     - convert at every corner, nearthr at the fast corner
   * - DR4
     - A nominal timer set 6 jitter sigmas past a 2 LSB residue leaves a metastability range
       of 1.4 LSB, flags nearly every conversion and costs 8 dB of SNDR.
     - blocks sndr_tt, sndr, function_tt
     - The nominal delay is at least t(1 LSB) + tau ln 16 + 6 sigma_j at every corner, so the
       range is under 1/16 LSB. The sine bench prints the flagged fraction.
     - timer_margin (row timer_metastable_range at every corner), sine (flagged fraction,
       SNDR), convert (flagged count)
   * - DR5
     - DC levels at multiples of 16 LSB sit on the thresholds of cycles 4 to 7 and never
       exercise D3..D0, so a stuck low-order latch would pass.
     - the bench cannot show its row
     - Levels at the centres of codes 8 + 15i, i = 0 to 16, in an order that crosses half
       the scale at every step.
     - convert
   * - DR6
     - A near-threshold search steered by DOUT converges on the edge of the flagged range,
       not on the threshold, and its final conversion sets no flag.
     - blocks near_threshold_flag
     - The search is steered by the raw decision of the cycle under test (bit latch 7 or 6,
       probed), and DOUT and flags are judged only in the final conversions.
     - nearthr (each final conversion saves the raw bit and flag of the cycle under test, and
       the bench fails unless the side below decides 0 and the side above 1)
   * - DR7
     - A start-up deck from the all-zero point never sees two hot state bits, flags set at
       power-up, or both rails of a bit latch set.
     - degrades margin
     - Forced starts with .ic: every flag and both rails of every bit latch set with the SR
       latch one way; two state bits hot with CKC high and the SR latch the other way.
     - startup
   * - DR8
     - A back end that clears DOUT to 0x00 with OVR low during and after reset makes the
       buck loop read minus full scale.
     - degrades margin
     - After reset, DOUT reads 0x80 with OVR set until the first conversion has passed.
     - reset (Icarus), startup
   * - DR9
     - Without a CPU budget, the whole-converter benches and a model bench that repeats the
       64-point run take 26 to 35 minutes before mismatch, and one slow-corner run can hit
       the 30-minute time-out.
     - degrades margin
     - The model's agreement figure is to come from the sine bench itself, nearthr starts at
       +-4 LSB and probes only up to the cycle under test, and the long benches set
       minutes = 60. The README records each bench's CPU time.
     - README table of CPU times, CI wall time printed by .ci/run
   * - DR10
     - A bootstrap sized for 10 ns of settling leaves 0.5 LSB after a full-scale step,
       because the bottom plates return to VREFM 1 ns after CLK rises.
     - degrades margin
     - The switch settles to 1/4 LSB within CLK high less 1.5 ns (8.5 ns) at the slow corner.
     - convert (CLK high 10 ns) and sine24 at every corner; the settling itself was shown by
       benches/char/bootstrap.sp, a hand-run deck that is not in the sign-off
   * - DR11
     - The SNDR budget was quoted for a full-scale sine, and the power budget left out the
       back end.
     - cosmetic
     - The budget is 48.5 dB at -1 dBFS. The back end's power is to come from the flow's
       power report, shown beside the transistor figure.
     - datasheet power table (not built yet)
   * - R1
     - A cycle still running when CLK rises could set flag 7 or reload D7 before a routed raw
       register captures, if the state returned to S7 at CLK rise while CKC and the timer
       were still high.
     - blocks near_threshold_error in a routed back end
     - The state and every latch hold until RSTL, 1 ns or more after CLK rise; CLK rise
       drops CKC at once, which clears the timer before the state returns to S7.
     - closewin (cycle 3 hangs as the window closes; flags and bit 7 are read at CLK rise
       and 0.95 ns later)
   * - R2
     - With CLK parked through power-up and the release of RST_N, the first CLK rise loaded
       the latches' power-up state into the raw register and the second showed it on DOUT
       as a valid code.
     - degrades margin against the no-sparkle intent
     - A two-flop reset synchroniser holds the raw register empty until two CLK rises after
       the release, so DOUT keeps 0x80 with OVR until a real conversion has passed. RST_N
       may be released at any time.
     - reset (release with CLK parked, row reset_release), startup (start clock_parked)

Review of the first whole converter
-----------------------------------

The first whole converter on schematics was read as netlists and decks, and its timer,
comparator and near-threshold cases were run again on its cell netlists. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The timer did not track the comparator. At ss, 1.62 V, 125 C with capacitors high the
       shortest setting fired after a 1 uV decision, because the MIM ramp followed the
       capacitor corner and the long-channel starving devices slowed with temperature while the
       LVT latch did not.
     - blocks near_threshold_flag at a legal operating point
     - An nfet_01v8 gate as the ramp capacitor and LVT starving devices of 0.15 um length, the
       shortest setting near the middle of its window, with at least 3 tau on each side after
       3 sigma mismatch of both cells.
     - timer_margin (rows timer_margin and timer_metastable_range at every corner, and
       timer_margin_slow_hot at ss, 1.62 V, 125 C); the crossed corners in doc/corners.md are
       hand runs of ``make corners``, outside CI
   * - L2
     - The near-threshold search probed the first sample from a DC operating point that the
       running converter never reaches, while DOUT showed the second, so both quarter-scale
       finals decided bit 6 as 1 and neither was flagged.
     - blocks near_threshold_flag, bracket and error
     - Every search step runs the final deck's circuit, history, time step and tolerances and
       stops after the cycle under test of the sample that DOUT shows. The finals save the
       raw bit and flag, and a decision that moves at 100 times tighter tolerances fails the
       bench. The comparator's tail is reset while CKC is low.
     - nearthr, outside CI (its rows stay in signoff/pending, since a decision within 1 uV of
       a threshold moves at tighter tolerances; see L11)
   * - L3
     - The sine benches took their comparator noise from a hand-run deck of a hand copy of the
       input stage, injected it through an ideal VCVS and 5 fF on each top plate, which gave
       them another gain than the other benches, and stepped it through the whole run.
     - degrades the SNDR rows' evidence
     - .noise of the input stage read from the comparator netlist as signed off, at the same
       corner inside the sine bench, two seeded sources through 1 fF on each top plate in every
       whole-converter bench (benches/topplate.inc), steps inside the conversion windows only.
     - sine, sine24
   * - L4
     - The measurement tests passed a sample taken on the rising CLK edge, a worst bracket
       taken from one pair, a missing tight repeat and a worst pick over one order, and one
       assertion called no product code. The reset test looked for X at 14 instants only.
     - a slip would pass CI
     - Test inputs that change during tracking, unequal values in both orders, a required
       repeat, and a monitor of DOUT and OVR on every change from the first reset on.
     - tests, reset
   * - L5
     - CI took 60 minutes on 8 cores for the schematic alone.
     - a CI time-out blocks every change
     - The near-threshold bench runs outside CI (``make nearthr``), the searches start from
       the decision time's distance to the threshold, the offset bisection takes 11 steps,
       and the sine noise is stepped only in the windows. A clean-clone run of .ci/run with
       the drawn core took 54 minutes, with the sine benches stopped early. The step guard
       of L16 and the sine benches running again on the drawn core make the converter's
       runs longer: a sine run took 57 minutes at tt and 66 at slow in run N, and the
       clean-clone CI run P took 99 minutes on 8 cores, over the 60-minute aim and under
       the 120-minute limit. Splitting the sine record over two decks is the next step.
     - .ci/run
   * - L6
     - The comparator uses about 0.9 pJ a decision against its 0.2 pJ budget.
     - degrades the power margin
     - Left for the work beyond the specification; the power row is met.
     - sine (power_uw)
   * - L7
     - The power row's figure leaves out the back end, which runs as logic in d_cosim.
     - the figure is low by the back end's share
     - The README says so beside the figure. The back end's share is to come from the flow's
       power report.
     - README results table; signoff/pending (flow rows)
   * - L8
     - This table named hand-run characterisation decks and a bench that did not show its
       case as covers, and gave kref as 1.019; the design failures gave figures with no run.
     - misleads a reader
     - Covers name the sign-off benches, and a hand-run deck says so. Each failure names its
       run.
     - this table, doc/failures.md
   * - L9
     - kref must be 1 + Cp/Ctot of the converter as it is signed off, drawn comparator included.
     - blocks function_tt after extraction
     - kref was 1.026 from the typical schematic convert run. The drawn comparator adds 2.7 to
       2.9 fF of wiring to each input, which on a top plate of 1.198 pF (an AC run of the
       CDAC cell at tt) raises Cp/Ctot by 0.23%, so kref is now 1.028.
     - convert at every corner
   * - L10
     - The README's main job stopped with exit 2 on a fresh clone, because the sine run has no
       model figure yet, so the spectrum plot never ran.
     - the main job fails for a new user
     - ``make main`` runs the sine bench's own script at tt with the kit's model header, judges
       no row, and stops on any failed simulation.
     - ``make main``
   * - L11
     - A near-threshold decision after the first bit cycle is not resolved by the simulator.
       At tt the quarter-scale final 0.89 uV above its threshold decided bit 6 as 1 at reltol
       1e-5 and as 0 at 1e-7, where the comparator input read 4.6 uV lower; at slow the
       mid-scale final below its threshold turned at reltol 1e-6.
     - the near-threshold rows can't be shown within CI's time
     - The searches start from the decision time's distance to the threshold and close in on
       a fit of t = a - tau ln|v - threshold|, two runs side by side, which cut the quarter-scale
       search from 15 steps to about 10 in 5 rounds. The bench runs outside CI, and its rows
       stay in signoff/pending with the attempts made.
     - ``make nearthr``; signoff/pending
   * - L12
     - After the last bit cycle READY rose before DONE had lowered ALLOW through three
       minimum gates, and in the drawn clock generator CKC rose to 99 mV at tt and 187 mV at
       slow after DONE. More load on the state clock would make it a ninth pulse.
     - a ninth comparator cycle after DONE
     - The DONEB inverter, the ALLOWB NAND's PMOS and the ALLOW inverter's NMOS are wider, so
       ALLOW falls first. The clock generator's bench fails when CKC passes a quarter of the
       supply after DONE.
     - clkgen_cell (signoff/sar_clkgen.toml)
   * - L13
     - Two crossed corners missed: RSTL rose 0.891 ns after CLK at ff, 1.98 V, -40 C, and the
       drawn flag latch needed a 107 ps overlap at ss, 1.62 V, 125 C.
     - a reset before the raw register captures; a lost flag at a legal operating point
     - The RSTL delay inverters are 0.9 um long, and the flag latch's NAND3 NMOS are 1.26 um
       wide. doc/corners.md has the runs again.
     - closewin, flaglatch at the locked corners, and the rows window_close_fast_cold and
       shortest_pulse_slow_hot at those two cases; ``make corners`` outside CI
   * - L14
     - The first drawn comparator decided 1 mV 100 ps (tt) to 170 ps (slow) later than its
       schematic, from 15 um risers on DIP and DIN beside the CKD lines and long logic-row
       wiring on the VALID path.
     - eats into the timer's margin and the bit-cycle budget
     - DI straps under the cross-coupled pair, CKD away from DI and OUT, the VALID path in one
       row, and a row on the plan's figure, a 1 LSB decision within 1 ns at every corner: 701,
       969 and 588 ps at tt, slow and fast (signoff run signoff/sar_comparator.toml).
     - comparator_cell (signoff/sar_comparator.toml), timer_margin
   * - L15
     - The drawn comparator has an offset of its own (the timer margin bench found its
       threshold 261 uV off at tt), so inputs of 0.2 mV decided against their sign and the
       bench's fit refused them.
     - the timer margin can't be shown on the extracted cells
     - The fit takes the sign that each input was decided and places the threshold between
       the inputs decided each way.
     - timer_margin; tests/test_timing.py
   * - L16
     - With every drawn cell extracted the converter read code centres up to 6 LSB off at
       slow and 1 LSB off at tt, unflagged, where the schematics read none (run K). The cause
       was the bench, not the circuit: with trtol 7 ngspice stepped up to 200 ps through the
       comparator's regeneration, and the latch resolved either way (bit 0 decided 0 with
       +6.8 mV at its input).
     - blocked function and startup at slow, and hid whether any decision was right
     - Every whole-converter bench includes benches/stepguard.inc, which sets a breakpoint
       every 50 ps while CKC is high and VALID low. The convert deck then read 0, 0 and
       1 LSB at tt, slow and fast, and startup 0 wrong codes at each (run N). Four earlier
       attempts on the circuit (kref, the VALID to SETTLE coupling, a longer settling
       delay, a buffer after SETTLE) are in the design failures note.
     - convert, startup, sine

Review of the drawn core and of the changed plan
------------------------------------------------

The converter with its drawn cells extracted was read as netlists, decks and layout scripts,
and the changed plan was reviewed after it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A flag sets while TOUT, CKC and S<k> overlap for the flag latch's shortest setting
       pulse, and CKC falls 120 to 230 ps after VALID, but the timer margin bench had no
       clock generator and took both margins against VALID, which credited 2 to 3 tau that
       did not exist.
     - the signed-off timer margin was not true
     - The timer margin bench runs the comparator, clock generator, timer and flag latches
       in one loop and takes every margin and metastable range against the flag edge, CKC
       fall less the flag latch's shortest setting overlap, with the mismatch of all four
       cells. Every NMOS of the timer's logic is LVT and the TSEL 00 and 01 starving
       devices are longer, so that TSEL 00 sits in its window at tt, slow and fast. Open:
       the timer slows with temperature more than the comparator, so at ss, 1.62 V and
       125 C it is 0.66 tau from a flag on a 1 uV decision, and at ff, 1.98 V and -40 C
       its metastable range is 4.7 LSB (signoff/pending, and the design failures note
       "Shortest timer against the flag edge at the crossed temperatures").
     - timer_margin with the rows timer_margin, timer_metastable_range_shortest,
       timer_metastable_range, timer_margin_slow_hot and
       timer_metastable_range_shortest_fast_cold
   * - D2
     - At TSEL 00 the extracted converter flagged every code centre and read codes up to
       9 LSB off, with every raw bit right, because the shortest timer fired before the flag
       edge of any decision slower than a residue of about 10 LSB.
     - a legal pin setting gave wrong codes
     - As D1. The convert bench converts its levels at TSEL 10 and again at TSEL 00, prints
       each flag with its cycle, and a row holds every TSEL 00 code within 1 LSB of its
       TSEL 10 code.
     - convert (function_tsel00)
   * - D4
     - The sign-off took about 640 core-minutes and 103 minutes of CI against the
       120-minute limit before the near-threshold bench, the model, the rare-event bench,
       the logic bench and the flow were in it.
     - the next landing that adds a bench can't land
     - A budget for each bench in core-minutes, the speed levers that a short-step
       reference accepts, the 64-point records split into chunks that run side by side, and
       cuts of what no row needs (three conversions after each start, a narrower offset
       bisection on the same grid, a shorter CDAC sequence, shorter window-closing and
       timer-margin runs). The drawn cells' configurations run beside the converter's.
     - the wall time that .ci/run prints; the README's CPU column against the budget
   * - D5
     - The clock generator's cell bench held its stand-in comparator to the shortest
       timer's decisions, but the converter runs at TSEL 10.
     - the last-cycle margin was shown for a setting that is not used
     - The stand-in decides when a drawn timer at TSEL 10 on the same CKC fires, which is
       later than any unflagged decision, and the bench fails unless TOUT overlaps CKC by at
       least the flag latch's largest shortest setting pulse.
     - clkgen_cell (signoff/sar_clkgen.toml)
   * - D6
     - The timer cell bench's check for an early TOUT looked where TOUT is always low.
     - a check that could not fail
     - Each setting's delay after a 0.9 ns precharge must lie within 1% of its delay after
       a 6 ns one. A copy with a 0.3 ns precharge failed it at every setting and corner.
     - timer_cell (signoff/sar_timer.toml)
   * - D7
     - S7..S0, DONE and BM0 carried no estimated wire load in the top level, and the back
       end's bridges loaded D and F with nothing.
     - undrawn nets ran light
     - 10 fF on each state line, 4 fF on DONE and BM0, and 2 fF more on each raw bit and flag
       for the back end's register input.
     - every whole-converter bench
   * - P1
     - A budget of 440 core-minutes was below what the measured benches and levers give,
       about 720 to 810 with the near-threshold bench back.
     - the landing that brings the near-threshold bench back would reach CI's limit
     - A budget per bench from its measured CPU, 625 core-minutes in all; a lean bit latch
       and driver chain is the next lever.
     - the README's CPU column against the budget
   * - P2
     - A lever accepted on unchanged decisions alone could move the timer race unseen: a
       step of 0.9 tau over-amplifies a regenerating latch by 7% a step.
     - a lever could move a timer margin unseen
     - Each lever is run at fast and slow against a reference with every step under 5 ps:
       VALID times, raw bits and flags, and the largest step while CKC is high and VALID
       low. The guard's steps reached 0.9 tau at fast and now toggle every 35 ps with a
       breakpoint at each CKC edge (0.63 tau). VALID times still move by up to 0.9 tau, with
       or without the levers, because the step that holds the CKC edge stays 100 to 210 ps
       long; this is open.
     - benches/char/levers.py, run by hand (its runs in the README); the design failures
       note "Step guard longer than it claimed"
   * - P3
     - "No code centre flagged at TSEL 00" fails on a correct converter, since the gain
       error can move a centre to within 0.05 LSB of a threshold, inside TSEL 00's
       metastable range.
     - a check that fails on a correct circuit
     - At TSEL 00 every code must lie within 1 LSB of its TSEL 10 code, each flag is printed
       with its cycle, and the absolute error stays with the function rows.
     - convert (function_tsel00)
   * - P4
     - A chunked record that failed unless the overlapping conversion read the same code in
       both chunks would fail on a correct netlist one sign-off in five to two, since the
       charge error at the sine decks' tolerances can turn a decision next to a threshold.
     - a flaky gate that misses the slip it guards
     - The overlap's held top-plate voltage before cycle 7 is compared within 1/16 LSB, and
       its codes only where every residue exceeds that bound. Open: the residues are read at
       the CKC rises, and in development runs a bit 0 still turned with residues above 1 mV,
       on the slowest decision of its record, so a rule on the decision time is the next
       step. The overlap lines print each cycle's CKC high time for it.
     - sine, sine24 (the overlap check); tests/test_chunks.py
