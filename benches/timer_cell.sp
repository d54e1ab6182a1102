sar_timer delay at every TSEL setting

* Four timers, one at each TSEL setting, each with its own CKC driver and the converter's loads.
* Each CKC pulse is long enough to run its ramp to ground. The second pulse follows a low time of
* 0.9 ns, shorter than any low time of CKC in the converter (0.96 ns at fast), and the third a
* low time of 6 ns. The delay after the short precharge is the one reported, and it must lie
* within 1% of the delay after the long one at every setting, so a precharge that leaves the ramp
* short of VDD at a CKC rise fails the run. The delays must rise in the order 00, 01, 10, 11
* that the schematic's comments give.

* CKC timing
.param short_precharge=0.9n
.param long_precharge=6n
.param pulse_width=6n
.param fall1={1n + pulse_width}
.param rise2={fall1 + short_precharge}
.param fall2={rise2 + pulse_width}
.param rise3={fall2 + long_precharge}
.param fall3={rise3 + pulse_width}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock generator stand-in
* Each CKC comes from an inverter of the clock generator's output size (PMOS 3 um, NMOS 5 um),
* whose input has 80 ps edges.
vckcb ckcb 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 {fall1} 0 {fall1 + 80p} {vdd}
+ {rise2} {vdd} {rise2 + 80p} 0 {fall2} 0 {fall2 + 80p} {vdd}
+ {rise3} {vdd} {rise3 + 80p} 0 {fall3} 0 {fall3 + 80p} {vdd})
xdrvp0 ckc0 ckcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn0 ckc0 ckcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrvp1 ckc1 ckcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn1 ckc1 ckcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrvp2 ckc2 ckcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn2 ckc2 ckcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrvp3 ckc3 ckcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn3 ckc3 ckcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* timers at TSEL 00, 01, 10 and 11, the select pins held through 1 kohm
rsel0a vss tsel0a 1k
rsel0b vss tsel0b 1k
rsel1a vss tsel1a 1k
rsel1b vdd tsel1b 1k
rsel2a vdd tsel2a 1k
rsel2b vss tsel2b 1k
rsel3a vdd tsel3a 1k
rsel3b vdd tsel3b 1k
xtimer0 ckc0 tsel0a tsel0b tout0 vdd vss sar_timer
xtimer1 ckc1 tsel1a tsel1b tout1 vdd vss sar_timer
xtimer2 ckc2 tsel2a tsel2b tout2 vdd vss sar_timer
xtimer3 ckc3 tsel3a tsel3b tout3 vdd vss sar_timer

* CKC loads
* The comparator's clock inverter (NMOS 1 um, PMOS 2 um), the CKC gates of the seven flag
* latches (NMOS 1.26 um, PMOS 0.42 um) and 20 fF of wire, as in the top level.
xcmpn0 vss ckc0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpp0 vdd ckc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflkn0 vdd ckc0 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xflkp0 vdd ckc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwck0 ckc0 vss 20f
xcmpn1 vss ckc1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpp1 vdd ckc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflkn1 vdd ckc1 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xflkp1 vdd ckc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwck1 ckc1 vss 20f
xcmpn2 vss ckc2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpp2 vdd ckc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflkn2 vdd ckc2 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xflkp2 vdd ckc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwck2 ckc2 vss 20f
xcmpn3 vss ckc3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpp3 vdd ckc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflkn3 vdd ckc3 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xflkp3 vdd ckc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwck3 ckc3 vss 20f

* TOUT loads
* The TOUT gates of the seven flag latches (NMOS 1.26 um, PMOS 0.42 um), with their drains
* pulse_width as while no flag is set, and 10 fF of wire, as in the top level.
xfltn0 vdd tout0 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfltp0 vdd tout0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtout0 tout0 vss 10f
xfltn1 vdd tout1 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfltp1 vdd tout1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtout1 tout1 vss 10f
xfltn2 vdd tout2 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfltp2 vdd tout2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtout2 tout2 vss 10f
xfltn3 vdd tout3 vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 m=7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfltp3 vdd tout3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtout3 tout3 vss 10f

.control
set num_threads=1
save vdd ckc0 ckc1 ckc2 ckc3 tout0 tout1 tout2 tout3

* Every vector is made before the analysis, so that it lives in the const plot.
let delays = vector(4)
let failures = 0
let half = 0
let first = -100
let delay = -100
let clear = -100
let delaylong = -100
let error = 0
let errormax = 0
let limit = 0.01
tran 1p 28n 0 5p

* delay of each timer
let half = v(vdd)[0] / 2
foreach n 0 1 2 3
  let first = -100
  let delay = -100
  let clear = -100
  let delaylong = -100
  meas tran first trig v(ckc$n) val=$&half rise=1 targ v(tout$n) val=$&half rise=1
  meas tran delay trig v(ckc$n) val=$&half rise=2 targ v(tout$n) val=$&half rise=2
  meas tran clear trig v(ckc$n) val=$&half fall=2 targ v(tout$n) val=$&half fall=2
  meas tran delaylong trig v(ckc$n) val=$&half rise=3 targ v(tout$n) val=$&half rise=3

  * fired in every pulse and cleared when CKC fell
  if first lt 0 or first gt 3.9e-9 or delay lt 0 or delay gt 4.9e-9
+ or delaylong lt 0 or delaylong gt 4.9e-9 or clear lt 0 or clear gt 0.5e-9
    echo "timer_cell: timer $n did not fire in every CKC pulse and clear in the second"
    let failures = failures + 1
  end

  * precharge complete after the shortest low time
  let error = abs(delay - delaylong) / delaylong
  if error gt errormax
    let errormax = error
  end
  if error gt limit
    let error_pct = error * 100
    echo "timer_cell: timer $n fired $&error_pct % away from its delay after a long precharge"
    let failures = failures + 1
  end
  let delays[$n] = delay
  echo "timer_cell: timer $n, first delay $&first s, $&delay s after the short precharge"
  echo "timer_cell: timer $n, $&delaylong s after the long precharge, cleared in $&clear s"
end

* order of the settings
if delays[0] ge delays[1] or delays[1] ge delays[2] or delays[2] ge delays[3]
  echo "timer_cell: the delays do not rise from 00 through 01 and 10 to 11"
  let failures = failures + 1
end
if failures gt 0
  quit 1
end

* figures
let delay_tsel00_ps = delays[0] * 1e12
let delay_tsel01_ps = delays[1] * 1e12
let delay_tsel10_ps = delays[2] * 1e12
let delay_tsel11_ps = delays[3] * 1e12
let precharge_error_pct = errormax * 100
echo "delay_tsel00_ps = $&delay_tsel00_ps"
echo "delay_tsel01_ps = $&delay_tsel01_ps"
echo "delay_tsel11_ps = $&delay_tsel11_ps"
echo "delay_tsel10_ps = $&delay_tsel10_ps"
echo "precharge_error_pct = $&precharge_error_pct"
quit 0
.endc

.end
