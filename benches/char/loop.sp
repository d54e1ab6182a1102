sar8 self-timed loop with bit and flag latches

* bench gates
.subckt loop_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt loop_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sample clock, 50 ohm and 100 ps edges
vclk clksource 0 pulse(0 {vdd} 0.25n 100p 100p 15.5n 62.5n)
rclk clksource clk 50
cclk clk 0 20f

* clock generator
xclkgen clk valid ckc s7 s6 s5 s4 s3 s2 s1 s0 done rstl vdd vss sar_clkgen

* stand-in comparator, VALID follows CKC through eight inverters
xc1 ckc c1 vdd vss loop_inv
xc2 c1 c2 vdd vss loop_inv
xc3 c2 c3 vdd vss loop_inv
xc4 c3 c4 vdd vss loop_inv
xc5 c4 c5 vdd vss loop_inv
xc6 c5 c6 vdd vss loop_inv
xc7 c6 c7 vdd vss loop_inv
xc8 c7 valid vdd vss loop_inv m=4
cc1 c1 0 1.5f
cc2 c2 0 1.5f
cc3 c3 0 1.5f
cc4 c4 0 1.5f
cc5 c5 0 1.5f
cc6 c6 0 1.5f
cc7 c7 0 1.5f

* decisions from a pulse source, held by an SR latch open until two gates before VALID falls
vdecide decidesource 0 pulse(0 {vdd} 0 100p 100p 1.6n 3.4n)
rdecide decidesource decide 1k
xd1 decide decideb vdd vss loop_inv
xd2 decideb decidep vdd vss loop_inv
xd3 decidep c6 setb vdd vss loop_nand2
xd4 decideb c6 clearb vdd vss loop_nand2
xd5 setb dm dp vdd vss loop_nand2 m=2
xd6 clearb dp dm vdd vss loop_nand2 m=2

* stand-in timer, fires in every cycle of the first conversion only
venable enablesource 0 pulse({vdd} 0 64n 100p 100p 100n 200n)
renable enablesource enable 1k
xt1 c4 enable toutb vdd vss loop_nand2
xt2 toutb tout vdd vss loop_inv

* bit latches, D7..D0
xb7 dp dm s7 valid rstl d7 m7 vdd vss sar_bitlatch
xb6 dp dm s6 valid rstl d6 m6 vdd vss sar_bitlatch
xb5 dp dm s5 valid rstl d5 m5 vdd vss sar_bitlatch
xb4 dp dm s4 valid rstl d4 m4 vdd vss sar_bitlatch
xb3 dp dm s3 valid rstl d3 m3 vdd vss sar_bitlatch
xb2 dp dm s2 valid rstl d2 m2 vdd vss sar_bitlatch
xb1 dp dm s1 valid rstl d1 m1 vdd vss sar_bitlatch
xb0 dp dm s0 valid rstl d0 m0 vdd vss sar_bitlatch

* flag latches, F7..F1
xf7 tout ckc s7 rstl f7 vdd vss sar_flaglatch
xf6 tout ckc s6 rstl f6 vdd vss sar_flaglatch
xf5 tout ckc s5 rstl f5 vdd vss sar_flaglatch
xf4 tout ckc s4 rstl f4 vdd vss sar_flaglatch
xf3 tout ckc s3 rstl f3 vdd vss sar_flaglatch
xf2 tout ckc s2 rstl f2 vdd vss sar_flaglatch
xf1 tout ckc s1 rstl f1 vdd vss sar_flaglatch

* loads of the converter, comparator, timer, CDAC inputs, back end and wires
cckc ckc 0 30f
cvalid valid 0 10f
cdp dp 0 10f
cdm dm 0 10f
crstl rstl 0 20f
ctout tout 0 10f
cs7 s7 0 3f
cs6 s6 0 3f
cs5 s5 0 3f
cs4 s4 0 3f
cs3 s3 0 3f
cs2 s2 0 3f
cs1 s1 0 3f
cs0 s0 0 3f
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cm7 m7 0 20f
cm6 m6 0 20f
cm5 m5 0 20f
cm4 m4 0 20f
cm3 m3 0 20f
cm2 m2 0 20f
cm1 m1 0 20f
cm0 m0 0 20f
cf7 f7 0 10f
cf6 f6 0 10f
cf5 f5 0 10f
cf4 f4 0 10f
cf3 f3 0 10f
cf2 f2 0 10f
cf1 f1 0 10f

* forced start, S7 and S4 hot with CKC just risen
.ic v(s7)={vdd} v(s6)=0 v(s5)=0 v(s4)={vdd} v(s3)=0 v(s2)=0 v(s1)=0 v(s0)=0 v(done)=0
.ic v(xclkgen.s7_ma)={vdd} v(xclkgen.s6_ma)=0 v(xclkgen.s5_ma)=0 v(xclkgen.s4_ma)={vdd} v(xclkgen.s3_ma)=0
.ic v(xclkgen.s2_ma)=0 v(xclkgen.s1_ma)=0 v(xclkgen.s0_ma)=0 v(xclkgen.done_ma)=0
.ic v(ckc)={vdd} v(c1)={vdd} v(c2)=0 v(c3)={vdd} v(c4)=0 v(c5)={vdd} v(c6)=0 v(c7)={vdd} v(valid)=0

.control
set num_threads=1
save clk ckc valid vdd done rstl dp s7 s6 s5 s4 s3 s2 s1 s0 d7 d6 d5 d4 d3 d2 d1 d0 m7 m6 m5 m4 m3 m2 m1 m0 f7 f6 f5 f4 f3 f2 f1
tran 5p 130n
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1
let failed = 0

* clock edges and reset
let tclkrise1 = -100
let tclkfall1 = -100
let tclkrise2 = -100
let tclkfall2 = -100
let tclkrise3 = -100
let trstlrise1 = -100
let trstlfall1 = -100
let trstlrise2 = -100
let trstlrise3 = -100
meas tran tclkrise1 when v(clk)=$&half rise=1
meas tran tclkfall1 when v(clk)=$&half fall=1
meas tran tclkrise2 when v(clk)=$&half rise=2
meas tran tclkfall2 when v(clk)=$&half fall=2
meas tran tclkrise3 when v(clk)=$&half rise=3
meas tran trstlrise1 when v(rstl)=$&half rise=1
meas tran trstlfall1 when v(rstl)=$&half fall=1
meas tran trstlrise2 when v(rstl)=$&half rise=2
meas tran trstlrise3 when v(rstl)=$&half rise=3
if tclkrise3 < -50 or trstlrise3 < -50 or trstlfall1 < -50
  echo "error: clock or reset edge missing"
  quit 1
end

* forced start: CKC low at once, state kept until RSTL, S7 alone after CLK high
let tckcstop = -100
meas tran tckcstop when v(ckc)=$&half fall=1 from=$&tclkrise1
let forcederrors = 0
let ckcat = -100
meas tran ckcat find v(ckc) at=$&tclkrise1
if ckcat < high
  let forcederrors = forcederrors + 1
end
let ckcstopdelay = tckcstop - tclkrise1
if tckcstop < -50 or tckcstop > trstlrise1
  let forcederrors = forcederrors + 1
end
let tbefore = tclkfall1 - 100e-12
let value = -100
meas tran value find v(s7) at=$&tbefore
if value < high
  let forcederrors = forcederrors + 1
end
foreach node s6 s5 s4 s3 s2 s1 s0 done ckc
  let value = -100
  meas tran value find v($node) at=$&tbefore
  if value < -50
    let failed = 1
  end
  if value > low
    let forcederrors = forcederrors + 1
  end
end

* no state change between CLK rise and RSTL rise
let statechanges = 0
let windowstart = vector(3)
let windowend = vector(3)
let windowstart[0] = tclkrise1 + 100e-12
let windowstart[1] = tclkrise2 + 100e-12
let windowstart[2] = tclkrise3 + 100e-12
let windowend[0] = trstlrise1
let windowend[1] = trstlrise2
let windowend[2] = trstlrise3
foreach window 0 1 2
  let from = windowstart[$window]
  let to = windowend[$window]
  foreach node s7 s6 s5 s4 s3 s2 s1 s0 done
    let top = -100
    let bottom = -100
    meas tran top max v($node) from=$&from to=$&to
    meas tran bottom min v($node) from=$&from to=$&to
    if top < -50 or bottom < -50
      let failed = 1
    end
    if top - bottom > half
      let statechanges = statechanges + 1
    end
  end
end

* eight cycles of the first conversion
let ckcrise = vector(9)
let validfall = vector(8)
let index = 1
while index <= 8
  let t = -100
  meas tran t when v(ckc)=$&half rise=$&index from=$&tclkfall1
  let ckcrise[index - 1] = t
  let t = -100
  meas tran t when v(valid)=$&half fall=$&index from=$&tclkfall1
  let validfall[index - 1] = t
  let index = index + 1
end
let t = -100
meas tran t when v(ckc)=$&half rise=last from=$&tclkfall1 to=$&tclkrise2
let extracycles = 0
if t > ckcrise[7] + 10e-12
  let extracycles = 1
end
let tdone = -100
meas tran tdone when v(done)=$&half rise=1 from=$&tclkfall1
if tdone < -50 or vecmin(ckcrise) < -50 or vecmin(validfall) < -50
  echo "error: conversion did not finish"
  quit 1
end
let ckcrise[8] = tdone

* state sequence, each S<k-1> rising between VALID fall of cycle k and the next CKC rise
let ordererrors = extracycles
let index = 1
foreach node s6 s5 s4 s3 s2 s1 s0 done
  let t = -100
  meas tran t when v($node)=$&half rise=1 from=$&tclkfall1
  if t < validfall[index - 1] or t > ckcrise[index]
    let ordererrors = ordererrors + 1
  end
  let index = index + 1
end

* decisions against DP at each VALID fall, outputs complementary, cleared by RSTL
let codeerrors = 0
let latedecisions = 0
let code = 0
let tend = tclkrise2 - 100e-12
let tcleared = trstlrise2 + 500e-12
let index = 0
foreach bit 7 6 5 4 3 2 1 0
  let tv = validfall[index]
  let early = -100
  let decision = -100
  let bp = -100
  let bm = -100
  let bpafter = -100
  let bmafter = -100
  let tfrom = ckcrise[index]
  let tr = -100
  meas tran tr when v(valid)=$&half rise=1 from=$&tfrom
  meas tran early find v(dp) at=$&tr
  meas tran decision find v(dp) at=$&tv
  meas tran bp find v(d$bit) at=$&tend
  meas tran bm find v(m$bit) at=$&tend
  meas tran bpafter find v(d$bit) at=$&tcleared
  meas tran bmafter find v(m$bit) at=$&tcleared
  if tr < -50 or early < -50 or decision < -50 or bp < -50 or bm < -50 or bpafter < -50 or bmafter < -50
    let failed = 1
  end
  if (decision > half and (bp < high or bm > low)) or (decision < half and (bp > low or bm < high))
    let codeerrors = codeerrors + 1
  end
  if (early - half) * (decision - half) < 0
    let latedecisions = latedecisions + 1
  end
  if bpafter > low or bmafter > low
    let codeerrors = codeerrors + 1
  end
  if bp > half
    let code = code + 2^$bit
  end
  let index = index + 1
end

* flags set in the first conversion, none in the second
let flagsfirst = 0
let flagssecond = 0
let tend2 = tclkrise3 - 100e-12
foreach bit 7 6 5 4 3 2 1
  let first = -100
  let second = -100
  meas tran first find v(f$bit) at=$&tend
  meas tran second find v(f$bit) at=$&tend2
  if first < -50 or second < -50
    let failed = 1
  end
  if first > half
    let flagsfirst = flagsfirst + 1
  end
  if second > half
    let flagssecond = flagssecond + 1
  end
end

if failed > 0
  echo "error: a measurement failed"
  quit 1
end

* figures
let cycletime = (ckcrise[7] - ckcrise[0]) / 7 * 1e9
let firstckc = (ckcrise[0] - tclkfall1) * 1e9
let conversion = (tdone - tclkfall1) * 1e9
let rstlrise = (trstlrise2 - tclkrise2) * 1e9
let rstlfall = (trstlfall1 - tclkfall1) * 1e12
let ckcstop = ckcstopdelay * 1e12
let settle = (ckcrise[1] - validfall[0]) * 1e9
let tstep = -100
meas tran tstep when v(s6)=$&half rise=1 from=$&tclkfall1
let stepmargin = (ckcrise[1] - tstep) * 1e9
let index = 0
foreach bit 7 6 5 4 3 2 1 0
  let duration = (ckcrise[index + 1] - ckcrise[index]) * 1e9
  echo cycle{$bit}_ns = $&duration
  let index = index + 1
end
echo cycle_time_ns = $&cycletime
echo conversion_ns = $&conversion
echo first_ckc_delay_ns = $&firstckc
echo rstl_rise_delay_ns = $&rstlrise
echo rstl_fall_delay_ps = $&rstlfall
echo ckc_stop_delay_ps = $&ckcstop
echo settle_delay_ns = $&settle
echo step_to_ckc_ns = $&stepmargin
echo code = $&code
echo code_errors = $&codeerrors
echo late_decisions = $&latedecisions
echo state_order_errors = $&ordererrors
echo state_changes_before_reset = $&statechanges
echo forced_start_errors = $&forcederrors
echo flags_first = $&flagsfirst
echo flags_second = $&flagssecond
quit 0
.endc
