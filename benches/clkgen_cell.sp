sar_clkgen eight bit cycles in the conversion window

* The clock generator alone at 16 MS/s, with a stand-in comparator whose every decision comes no
* earlier than the nominal timer allows: VALID rises when TOUT of a drawn timer at TSEL 10,
* started by the same CKC, rises, and falls a reset time after CKC falls. The second conversion is
* judged, after a first one that starts from the operating point. The bench counts eight CKC
* pulses, each answered by TOUT and then VALID, checks that the state steps S7 to S0 and DONE in
* order, and prints the time left from DONE rising to CLK rising, which closes the window, and
* the highest CKC after DONE. A CKC that rises above a quarter of the supply after DONE is a
* ninth pulse beginning, and fails the run.

* bench gates
.subckt bench_inverter a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt bench_nand2 a b y vdd vss wn=0.42 wp=0.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt bench_nand3 a b c y vdd vss wn=0.42 wp=0.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid1 vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* reset times
* They come from a hand probe of the drawn comparator, extracted, at the three corners: a 0.4 V
* (64 LSB) input through 100 ohm onto 1.2 pF a side, CKC through 50 ohm with 50 ps edges and
* 30 fF on VALID, timed from CKC falling to VALID falling in its second cycle. VALID fell
* 569.7 ps, 902.0 ps and 437.0 ps after CKC. The supply names the corner, and the times are
* rounded to the picosecond.
.param treset={vdd < 1.7 ? 902p : (vdd > 1.9 ? 437p : 570p)}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sample clock, 50 ohm and 100 ps edges, high 15.625 ns of 62.5 ns
* CLK starts high so that the loop comes up reset. Windows close at 62.45 ns and 124.95 ns.
vclk clksource 0 pulse({vdd} 0 15.5n 100p 100p 46.775n 62.5n)
rclk clksource clk 50
cwire_clk clk vss 15f

* clock inputs of both bootstrapped switches
xboot clk clockinverted vdd vss bench_inverter wn=1.4 wp=2.8

* clock generator
xdut clk valid ckc s7 s6 s5 s4 s3 s2 s1 s0 done rstl vdd vss sar_clkgen

* nominal timer, TSEL 10 through 1 kohm as at the pins
rtsel1 vdd tsel1 1k
rtsel0 vss tsel0 1k
xtimer ckc tsel1 tsel0 tout vdd vss sar_timer

* stand-in comparator
* The decision is set when TOUT rises and cleared treset after CKC falls, by a ramp that runs
* while CKC is low and is cleared at once while it is high. The comparator's own output inverter
* drives VALID. The latest decision that sets no flag lets TOUT overlap CKC by the flag latch's
* shortest setting pulse, and this one lets it overlap by the stand-in's answer and the clock
* generator's CKC fall, so each cycle ends about 155 ps late at tt, 232 ps at slow and 125 ps at
* fast, and the margin errs on the safe side. The ramp stops at 2 V, and 1 Gohm holds each
* integrating node, so that the operating point converges without ngspice's transient fallback.
bsense sense 0 v=0.5 + 0.5 * tanh((v(ckc) - {vdd / 2}) * 40)
bfired fired 0 v=0.5 + 0.5 * tanh((v(tout) - {vdd / 2}) * 40)
creset rampreset 0 1p
rreset rampreset 0 1g
breset 0 rampreset i=(1 - v(sense)) * 1p / {treset} * (0.5 - 0.5 * tanh((v(rampreset) - 2) * 20))
+ - v(sense) * v(rampreset) * 0.1
cstate state 0 1p
rstate state 0 1g
bstate 0 state i=0.1 * (v(fired) * (1 - v(state))
+ - (0.5 + 0.5 * tanh((v(rampreset) - 1) * 100)) * v(state))
bdecided decidedb 0 v={vdd} * (1 - v(state))
xdriver decidedb valid vdd vss bench_inverter wn=3 wp=6

* comparator clock input
xckcomparator ckc ckcomparator vdd vss bench_inverter wn=1 wp=2

* bit latch load gates, S and VALID into LOADB
xbit7 s7 valid loadb7 vdd vss bench_nand2
xbit6 s6 valid loadb6 vdd vss bench_nand2
xbit5 s5 valid loadb5 vdd vss bench_nand2
xbit4 s4 valid loadb4 vdd vss bench_nand2
xbit3 s3 valid loadb3 vdd vss bench_nand2
xbit2 s2 valid loadb2 vdd vss bench_nand2
xbit1 s1 valid loadb1 vdd vss bench_nand2
xbit0 s0 valid loadb0 vdd vss bench_nand2
xload7 loadb7 load7 vdd vss bench_inverter wn=0.65 wp=1.3
xload6 loadb6 load6 vdd vss bench_inverter wn=0.65 wp=1.3
xload5 loadb5 load5 vdd vss bench_inverter wn=0.65 wp=1.3
xload4 loadb4 load4 vdd vss bench_inverter wn=0.65 wp=1.3
xload3 loadb3 load3 vdd vss bench_inverter wn=0.65 wp=1.3
xload2 loadb2 load2 vdd vss bench_inverter wn=0.65 wp=1.3
xload1 loadb1 load1 vdd vss bench_inverter wn=0.65 wp=1.3
xload0 loadb0 load0 vdd vss bench_inverter wn=0.65 wp=1.3

* flag latch set gates, TOUT, CKC and S into SETB
xflag7 tout ckc s7 setb7 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag6 tout ckc s6 setb6 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag5 tout ckc s5 setb5 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag4 tout ckc s4 setb4 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag3 tout ckc s3 setb3 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag2 tout ckc s2 setb2 vdd vss bench_nand3 wn=1.26 wp=0.42
xflag1 tout ckc s1 setb1 vdd vss bench_nand3 wn=1.26 wp=0.42

* RSTL inputs of eight bit latches and seven flag latches
xreset rstl rstlb vdd vss bench_inverter wn=6.3 wp=12.6

* estimated wire loads, as in the top level, and 10 fF for each state line
cwire_ckc ckc vss 20f
cwire_valid valid vss 15f
cwire_tout tout vss 10f
cwire_rstl rstl vss 20f
cwire_s7 s7 vss 10f
cwire_s6 s6 vss 10f
cwire_s5 s5 vss 10f
cwire_s4 s4 vss 10f
cwire_s3 s3 vss 10f
cwire_s2 s2 vss 10f
cwire_s1 s1 vss 10f
cwire_s0 s0 vss 10f

.control
set num_threads=1
save clk ckc valid tout done rstl s7 s6 s5 s4 s3 s2 s1 s0
tran 5p 127n
let half = v(clk)[0] / 2
let high = v(clk)[0] * 0.9
let low = v(clk)[0] * 0.1
let failed = 0

* Require TOUT to overlap CKC by the flag latch's shortest setting pulse at its largest over the
* corners (78.5 ps at slow and 125 C), so that no decision comes earlier than a flag allows.
let overlaplimit = 78.5e-12

* judged window
let topen = -100
let tclose = -100
meas tran topen when v(clk)=$&half fall=2
meas tran tclose when v(clk)=$&half rise=2
if topen < -50 or tclose < -50
  echo "clkgen_cell: the second window is missing"
  quit 1
end

* state at the opening, S7 alone
let value = -100
meas tran value find v(s7) at=$&topen
if value < high
  echo "clkgen_cell: S7 is not set when the window opens"
  let failed = 1
end
foreach node s6 s5 s4 s3 s2 s1 s0 done
  let value = -100
  meas tran value find v($node) at=$&topen
  if value > low
    echo "clkgen_cell: $node is not clear when the window opens"
    let failed = 1
  end
end

* cycles, each CKC pulse answered by TOUT and then VALID
let cycles = 0
let decisionmin = 1
let decisionmax = 0
let resetmin = 1
let answermax = 0
let fallmin = 1
let fallmax = 0
let overlapmin = 1
let overlapmax = 0
let overlapsum = 0
let tstart = topen
foreach cycle 1 2 3 4 5 6 7 8 9
  let tckc = -100
  let ttout = -100
  let tvalid = -100
  let tckcfall = -100
  let ttoutfall = -100
  let tvalidfall = -100
  meas tran tckc when v(ckc)=$&half rise=1 from=$&tstart
  if tckc > topen and tckc < tclose
    meas tran ttout when v(tout)=$&half rise=1 from=$&tckc
    meas tran tvalid when v(valid)=$&half rise=1 from=$&tckc
    meas tran tckcfall when v(ckc)=$&half fall=1 from=$&tckc
    meas tran ttoutfall when v(tout)=$&half fall=1 from=$&tckcfall
    meas tran tvalidfall when v(valid)=$&half fall=1 from=$&tckcfall
    if ttout < tckc or tvalid < ttout or tckcfall < tvalid or ttoutfall > tvalidfall or tvalidfall < tckcfall
      echo "clkgen_cell: CKC pulse $cycle is not answered by TOUT and then VALID"
      let failed = 1
      let tstart = tclose
    else
      let cycles = cycles + 1
      let decision = tvalid - tckc
      let resetdelay = tvalidfall - tckcfall
      let answer = tvalid - ttout
      let fall = tckcfall - tvalid
      let overlap = tckcfall - ttout
      let overlapsum = overlapsum + overlap
      if decision < decisionmin
        let decisionmin = decision
      end
      if decision > decisionmax
        let decisionmax = decision
      end
      if resetdelay < resetmin
        let resetmin = resetdelay
      end
      if answer > answermax
        let answermax = answer
      end
      if fall < fallmin
        let fallmin = fall
      end
      if fall > fallmax
        let fallmax = fall
      end
      if overlap < overlapmin
        let overlapmin = overlap
      end
      if overlap > overlapmax
        let overlapmax = overlap
      end
      let tstart = tvalidfall
    end
  else
    let tstart = tclose
  end
end
if cycles <> 8
  echo "clkgen_cell: $&cycles CKC pulses in the window"
  let failed = 1
end
if overlapmin < overlaplimit
  let overlap_ps = overlapmin * 1e12
  echo "clkgen_cell: TOUT overlapped CKC by only $&overlap_ps ps, so a decision came earlier than a flag allows"
  let failed = 1
end

* state steps, S6 to S0 and DONE in order
let tlast = topen
foreach node s6 s5 s4 s3 s2 s1 s0 done
  let trise = -100
  meas tran trise when v($node)=$&half rise=1 from=$&topen
  if trise < tlast or trise > tclose
    echo "clkgen_cell: $node did not rise in turn within the window"
    let failed = 1
  else
    let tlast = trise
  end
end
let tdone = tlast

* CKC after DONE, below a quarter of VDD
let ckcafter = -100
let quarter = half / 2
meas tran ckcafter max v(ckc) from=$&tdone to=$&tclose
if ckcafter < -50
  echo "clkgen_cell: no CKC level after DONE"
  let failed = 1
end
if ckcafter > quarter
  let ckc_mv = ckcafter * 1e3
  echo "clkgen_cell: CKC rose to $&ckc_mv mV after DONE, a ninth pulse beginning"
  let failed = 1
end

if failed > 0
  echo "clkgen_cell: the run did not show eight bit cycles, DONE and no CKC after it"
  quit 1
end

* figures
let margin_ps = (tclose - tdone) * 1e12
let done_ns = (tdone - topen) * 1e9
let decision_min_ps = decisionmin * 1e12
let decision_max_ps = decisionmax * 1e12
let reset_min_ps = resetmin * 1e12
let tout_to_valid_max_ps = answermax * 1e12
let valid_to_ckc_fall_min_ps = fallmin * 1e12
let valid_to_ckc_fall_max_ps = fallmax * 1e12
let overlap_min_ps = overlapmin * 1e12
let overlap_max_ps = overlapmax * 1e12
let overlap_sum_ps = overlapsum * 1e12
let ckc_after_done_mv = ckcafter * 1e3
echo "cycles = $&cycles"
echo "decision_min_ps = $&decision_min_ps"
echo "decision_max_ps = $&decision_max_ps"
echo "reset_min_ps = $&reset_min_ps"
echo "tout_to_valid_max_ps = $&tout_to_valid_max_ps"
echo "valid_to_ckc_fall_min_ps = $&valid_to_ckc_fall_min_ps"
echo "valid_to_ckc_fall_max_ps = $&valid_to_ckc_fall_max_ps"
echo "tout_ckc_overlap_min_ps = $&overlap_min_ps"
echo "tout_ckc_overlap_max_ps = $&overlap_max_ps"
echo "tout_ckc_overlap_sum_ps = $&overlap_sum_ps"
echo "done_after_open_ns = $&done_ns"
echo "ckc_after_done_mv = $&ckc_after_done_mv"
echo "last_cycle_margin_ps = $&margin_ps"
quit 0
.endc

.end
