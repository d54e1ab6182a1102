Design review
=============

The plan of the sar8 was reviewed before any design work, and the plan was fixed as the
table says. The same review of the plan was later repeated on the timing of reset and of the
window's end (R1 and R2). No requirement or limit was eased. The last column names the bench
or test of this project that covers each finding; a bench named there runs in
``signoff run signoff/sar8.toml``.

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
     - timer_margin (rows timer_margin and timer_metastable_range at every corner); the
       crossed corners in doc/corners.md are hand runs of ``make corners``, outside CI
   * - L2
     - The near-threshold search probed the first sample from a DC operating point that the
       running converter never reaches, while DOUT showed the second, so both quarter-scale
       finals decided bit 6 as 1 and neither was flagged.
     - blocks near_threshold_flag, bracket and error
     - Every search step runs the final deck's circuit, history, time step and tolerances and
       stops after the cycle under test of the sample that DOUT shows. The finals save the
       raw bit and flag, and a decision that moves at 100 times tighter tolerances fails the
       bench. The comparator's tail is reset while CKC is low.
     - nearthr (its rows stay in signoff/pending while the quarter-scale decision moves at
       tighter tolerances)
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
     - Searches that stop after the cycle under test and start near the threshold, three
       searches side by side, the sine noise stepped only in the windows. The wall time is
       printed by .ci/run and stands in the README.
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
     - kref stays 1.026 from the typical schematic convert run until the comparator is drawn,
       then is derived again from the typical convert run.
     - convert; signoff/pending (kref_extracted)
   * - L10
     - The README's main job stopped with exit 2 on a fresh clone, because the sine run has no
       model figure yet, so the spectrum plot never ran.
     - the main job fails for a new user
     - ``make main`` runs the sine bench's own script at tt with the kit's model header, judges
       no row, and stops on any failed simulation.
     - ``make main``
