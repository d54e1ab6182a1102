sar8 window closing while a bit cycle hangs

* bench gates
.subckt bench_inverter a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt bench_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt bench_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xpb y b mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xna y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xnb y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sample clock, 50 ohm and 100 ps edges, high 15.6 ns of 62.5 ns
* CLK starts high so that the loop comes up reset, and the first window closes at 62.45 ns.
vclk clksource 0 pulse({vdd} 0 15.5n 100p 100p 46.8n 62.5n)
rclk clksource clk 50
cwire_clk clk vss 15f

* shortest timer setting
xtimer ckc vss vss tout vdd vss sar_timer

* clock generator
xclock clk valid ckc s7 s6 s5 s4 s3 s2 s1 s0 done rstl vdd vss sar_clkgen

* stand-in comparator, VALID follows CKC and never rises while S3 is high
xc1 ckc c1 vdd vss bench_inverter
xc2 c1 c2 vdd vss bench_inverter
xc3 c2 c3 vdd vss bench_inverter
xc4 c3 c4 vdd vss bench_inverter
xc5 c4 c5 vdd vss bench_inverter
xc6 c5 c6 vdd vss bench_inverter
xc7 c6 c7 vdd vss bench_inverter
xc8 c7 s3 valid vdd vss bench_nor2 wn=1.68 wp=6.72
ccomparator ckc vss 10f

* decisions, 1 in cycles 7 to 4, then 0 from 30 ns into the window
* The SR latch stays open during the hang, so DP is the opposite of the cycle 7 decision at CLK rise
* and any reload of bit latch 7 shows on BP7.
vdecide decidesource 0 pwl(0 {vdd} 45.5n {vdd} 45.6n 0)
rdecide decidesource decide 1k
xd1 decide decideb vdd vss bench_inverter
xd2 decideb decidep vdd vss bench_inverter
xd3 decidep c6 setb vdd vss bench_nand2
xd4 decideb c6 clearb vdd vss bench_nand2
xd5 setb dm dp vdd vss bench_nand2 wn=1.68 wp=1.68
xd6 clearb dp dm vdd vss bench_nand2 wn=1.68 wp=1.68

* bit latches
xbit7 dp dm s7 valid rstl bp7 bm7 vdd vss sar_bitlatch
xbit6 dp dm s6 valid rstl bp6 bm6 vdd vss sar_bitlatch
xbit5 dp dm s5 valid rstl bp5 bm5 vdd vss sar_bitlatch
xbit4 dp dm s4 valid rstl bp4 bm4 vdd vss sar_bitlatch
xbit3 dp dm s3 valid rstl bp3 bm3 vdd vss sar_bitlatch
xbit2 dp dm s2 valid rstl bp2 bm2 vdd vss sar_bitlatch
xbit1 dp dm s1 valid rstl bp1 bm1 vdd vss sar_bitlatch
xbit0 dp dm s0 valid rstl bp0 bm0 vdd vss sar_bitlatch

* flag latches
xflag7 tout ckc s7 rstl f7 vdd vss sar_flaglatch
xflag6 tout ckc s6 rstl f6 vdd vss sar_flaglatch
xflag5 tout ckc s5 rstl f5 vdd vss sar_flaglatch
xflag4 tout ckc s4 rstl f4 vdd vss sar_flaglatch
xflag3 tout ckc s3 rstl f3 vdd vss sar_flaglatch
xflag2 tout ckc s2 rstl f2 vdd vss sar_flaglatch
xflag1 tout ckc s1 rstl f1 vdd vss sar_flaglatch

* estimated wire loads, as in the top level
cwire_ckc ckc vss 20f
cwire_valid valid vss 15f
cwire_dp dp vss 10f
cwire_dm dm vss 10f
cwire_rstl rstl vss 20f
cwire_tout tout vss 10f
cwire_bp7 bp7 vss 8f
cwire_bm7 bm7 vss 8f
cwire_bp6 bp6 vss 8f
cwire_bm6 bm6 vss 8f
cwire_bp5 bp5 vss 8f
cwire_bm5 bm5 vss 8f
cwire_bp4 bp4 vss 8f
cwire_bm4 bm4 vss 8f
cwire_bp3 bp3 vss 8f
cwire_bm3 bm3 vss 8f
cwire_bp2 bp2 vss 8f
cwire_bm2 bm2 vss 8f
cwire_bp1 bp1 vss 8f
cwire_bm1 bm1 vss 8f
cwire_bp0 bp0 vss 4f
cwire_f7 f7 vss 4f
cwire_f6 f6 vss 4f
cwire_f5 f5 vss 4f
cwire_f4 f4 vss 4f
cwire_f3 f3 vss 4f
cwire_f2 f2 vss 4f
cwire_f1 f1 vss 4f

* CDAC switch inputs
cswitch_bp7 bp7 vss 12f
cswitch_bm7 bm7 vss 12f
cswitch_bp6 bp6 vss 6f
cswitch_bm6 bm6 vss 6f
cswitch_bp5 bp5 vss 4f
cswitch_bm5 bm5 vss 4f
cswitch_bp4 bp4 vss 3f
cswitch_bm4 bm4 vss 3f
cswitch_bp3 bp3 vss 2f
cswitch_bm3 bm3 vss 2f
cswitch_bp2 bp2 vss 2f
cswitch_bm2 bm2 vss 2f
cswitch_bp1 bp1 vss 2f
cswitch_bm1 bm1 vss 2f

* The stand-in comparator does not regenerate, so no decision needs a short step, and the last
* check reads the loop 20 ns after the second CLK fall, at 98 ns.
.options klu bypass=1

.control
set num_threads=1
save clk ckc valid tout rstl done dp s7 s6 s5 s4 s3 s2 s1 s0 bp7 bm7 f7 f6 f5 f4 f3 f2 f1
tran 5p 100n 0 20p

* time steps and time of the run
rusage tranpoints accept rejected trantime

let half = v(clk)[0] / 2
let high = v(clk)[0] * 0.9
let low = v(clk)[0] * 0.1
let failed = 0
let errors = 0

* clock edges and reset
let tclkfall1 = -100
let tclkrise = -100
let tclkfall2 = -100
let trstlrise = -100
let trstlfall = -100
meas tran tclkfall1 when v(clk)=$&half fall=1
meas tran tclkrise when v(clk)=$&half rise=1
meas tran tclkfall2 when v(clk)=$&half fall=2
meas tran trstlrise when v(rstl)=$&half rise=1 from=$&tclkrise
meas tran trstlfall when v(rstl)=$&half fall=1 from=$&trstlrise
if tclkfall1 < -50 or tclkrise < -50 or tclkfall2 < -50 or trstlrise < -50 or trstlfall < -50
  echo "error: clock or reset edge missing"
  quit 1
end
let rstldelay = trstlrise - tclkrise
if rstldelay < 0.95e-9
  let errors = errors + 1
end

* cycle 7 decision, DP at the first VALID fall of the window
let tvalid7 = -100
let decision7 = -100
meas tran tvalid7 when v(valid)=$&half fall=1 from=$&tclkfall1
meas tran decision7 find v(dp) at=$&tvalid7
if tvalid7 < -50 or decision7 < -50
  let failed = 1
end

* the hang, S3 high and VALID low at CLK rise
let s3atclose = -100
let validatclose = -100
meas tran s3atclose find v(s3) at=$&tclkrise
meas tran validatclose find v(valid) at=$&tclkrise
if s3atclose < -50 or validatclose < -50
  let failed = 1
end
if s3atclose < high or validatclose > low
  echo "error: cycle 3 is not hanging at CLK rise"
  let failed = 1
end

* captured bits and flags at CLK rise and 0.95 ns later
let capture = vector(2)
let capture[0] = tclkrise
let capture[1] = tclkrise + 0.95e-9
foreach sample 0 1
  let t = capture[$sample]
  let value = -100
  meas tran value find v(f3) at=$&t
  if value < -50
    let failed = 1
  end
  if value < high
    let errors = errors + 1
  end
  foreach node f7 f6 f5 f4 f2 f1
    let value = -100
    meas tran value find v($node) at=$&t
    if value < -50
      let failed = 1
    end
    if value > low
      let errors = errors + 1
    end
  end
  let bp = -100
  let bm = -100
  meas tran bp find v(bp7) at=$&t
  meas tran bm find v(bm7) at=$&t
  if bp < -50 or bm < -50
    let failed = 1
  end
  if (decision7 > half and (bp < high or bm > low)) or (decision7 < half and (bp > low or bm < high))
    let errors = errors + 1
  end
end

* bench validity, cycle 7 decided 1 and DP was 0 at CLK rise, so a reload would show
let dpatclose = -100
meas tran dpatclose find v(dp) at=$&tclkrise
if dpatclose < -50
  let failed = 1
end
if decision7 < high or dpatclose > low
  echo "error: the decision pattern cannot show a reload"
  let failed = 1
end

* loop edges after CLK rise
let tckcfall = -100
let ttoutfall = -100
let ts7rise = -100
meas tran tckcfall when v(ckc)=$&half fall=1 from=$&tclkrise
meas tran ttoutfall when v(tout)=$&half fall=1 from=$&tclkrise
meas tran ts7rise when v(s7)=$&half rise=1 from=$&tclkrise
if tckcfall < -50 or ttoutfall < -50 or ts7rise < -50
  let failed = 1
end

* next conversion, F3 and F7 cleared while RSTL is high, cycle 7 decided 0 and the state moved on
let tcleared = tclkfall2 - 0.1e-9
foreach node f3 f7
  let value = -100
  meas tran value find v($node) at=$&tcleared
  if value < -50
    let failed = 1
  end
  if value > low
    let errors = errors + 1
  end
end
let tnext = tclkfall2 + 20e-9
let s7next = -100
let bp7next = -100
let bm7next = -100
meas tran s7next find v(s7) at=$&tnext
meas tran bp7next find v(bp7) at=$&tnext
meas tran bm7next find v(bm7) at=$&tnext
if s7next < -50 or bp7next < -50 or bm7next < -50
  let failed = 1
end
if s7next > low or bp7next > low or bm7next < high
  let errors = errors + 1
end
let later = 0
foreach node s6 s5 s4 s3 s2 s1 s0 done
  let value = -100
  meas tran value find v($node) at=$&tnext
  if value < -50
    let failed = 1
  end
  if value > high
    let later = later + 1
  end
end
if later <> 1
  let errors = errors + 1
end

if failed > 0
  echo "error: a measurement failed"
  quit 1
end

* figures
let rstldelayns = rstldelay * 1e9
let ckcfallps = (tckcfall - tclkrise) * 1e12
let toutfallps = (ttoutfall - tclkrise) * 1e12
let s7risens = (ts7rise - tclkrise) * 1e9
echo errors = $&errors
echo rstl_delay_ns = $&rstldelayns
echo ckc_fall_delay_ps = $&ckcfallps
echo tout_fall_delay_ps = $&toutfallps
echo s7_return_delay_ns = $&s7risens
quit 0
.endc
.end
