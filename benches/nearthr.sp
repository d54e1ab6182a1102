* sar8 near-threshold bench

.include $ROOT/spice/sar8.spice
.model sar8_backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_backend.vvp"] delay=1p

.param vcm=0.9 kref=1.019

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {0.8*kref}
vrefm refm_src 0 {0.4*kref}
vrefn refn_src 0 0
rrefp refp_src refp 10
rrefm refm_src refm 10
rrefn refn_src refn 10

* clock high from the start, 16 MS/s
* The operating point tracks the input, so the first sample can fall at 1.5 ns.
vclk clk_src 0 pulse({vdd} 0 1.5n 100p 100p 46.8n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_src rst_n 50

* timer setting and input, altered by the search below
vtsel1 tsel1 0 dc 0
vtsel0 tsel0 0 dc 0
vinp vsp 0 dc {vcm}
vinn vsn 0 dc {vcm}
rinp vsp vinp 100
rinn vsn vinn 100

* converter and output load
xadc vinp vinn refp refm refn clk tsel1 tsel0 rst_n
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ovr vdd 0 sar8
cout7 dout7 0 10f
cout6 dout6 0 10f
cout5 dout5 0 10f
cout4 dout4 0 10f
cout3 dout3 0 10f
cout2 dout2 0 10f
cout1 dout1 0 10f
cout0 dout0 0 10f
covr ovr 0 10f

* The search runs at vntol 1 nV and reltol 1e-4. The decision hangs on the differential
* input of a symmetric circuit, so the end points are decided again with both 100 times tighter.
.options vntol=1e-9 reltol=1e-4
.save v(vdd) v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
+ v(xadc.bp7) v(xadc.bm7) v(xadc.bp6) v(xadc.bm6) v(xadc.f7) v(xadc.f6)
.tran 0.05n 6n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let lsb = 6.25e-3
let vcm = 0.9
let iterations = 16
let failures = 0
shell rm -f nearthr_brackets.txt

* Every vector is made before the first analysis, so that it lives in the const plot.
let vhalf = 0
let vtop = 0
let threshold = 0
let ideal = 0
let stop = 0
let low = 0
let high = 0
let step = 0
let vd = 0
let vp = 0
let vn = 0
let last = 0
let positive = 0
let negative = 0
let decided = 0
let side = 0
let tight = 0
let mid_low = 0
let mid_high = 0
let limit = 0
let flagged = 0

* supply level for logic decisions
run
let vhalf = v(vdd)[0] / 2
let vtop = v(vdd)[0]

* thresholds: mid scale decided in cycle 7, quarter scale in cycle 6
let threshold = 0
while threshold < 2
  alter vtsel1 dc = 0
  alter vtsel0 dc = 0
  if threshold = 0
    let ideal = 0
    let stop = 6e-9
  else
    let ideal = -64 * lsb
    let stop = 9.5e-9
  end

  * bisection steered by the raw decision, ends of the range first
  let low = ideal - 4 * lsb
  let high = ideal + 4 * lsb
  let step = -2
  while step < iterations
    if step = -2
      let vd = low
    else
      if step = -1
        let vd = high
      else
        let vd = (low + high) / 2
      end
    end
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.05n $&stop
    let last = length(time) - 1
    if threshold = 0
      let positive = v(xadc.bp7)[last]
      let negative = v(xadc.bm7)[last]
    else
      let positive = v(xadc.bp6)[last]
      let negative = v(xadc.bm6)[last]
    end
    let decided = (positive > vhalf) + (negative > vhalf)
    if decided <> 1
      let failures = failures + 1
      echo "nearthr: undecided at $&vd V"
    end
    if step = -2
      if positive > vhalf
        let failures = failures + 1
        echo "nearthr: decision 1 at the low end"
      end
    end
    if step = -1
      if negative > vhalf
        let failures = failures + 1
        echo "nearthr: decision 0 at the high end"
      end
    end
    if step >= 0
      if positive > vhalf
        let high = vd
      else
        let low = vd
      end
    end
    let step = step + 1
  end
  echo "nearthr: threshold $&threshold bracket $&low $&high"
  echo "$&threshold $&low $&high" >> nearthr_brackets.txt

  * tighter tolerances must not move the final decisions
  if threshold = 0
    option vntol=1e-11 reltol=1e-6
    let side = 0
    while side < 2
      if side = 0
        let vd = low
      else
        let vd = high
      end
      let vp = vcm + vd / 2
      let vn = vcm - vd / 2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 0.05n $&stop
      let last = length(time) - 1
      let tight = v(xadc.bp7)[last] > vhalf
      echo "nearthr: tighter tolerances at $&vd V give decision $&tight"
      if tight <> side
        let failures = failures + 1
        echo "nearthr: the decision moved with tighter tolerances"
      end
      let side = side + 1
    end
    option vntol=1e-9 reltol=1e-4
  end

  * full conversions on both sides at the shortest timer
  let side = 0
  while side < 2
    if side = 0
      let vd = low
    else
      let vd = high
    end
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.1n 242n
    linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
    if threshold = 0
      if side = 0
        wrdata nearthr_shortest_mid_below.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
      else
        wrdata nearthr_shortest_mid_above.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
      end
    else
      if side = 0
        wrdata nearthr_shortest_quarter_below.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
      else
        wrdata nearthr_shortest_quarter_above.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
      end
    end
    let side = side + 1
  end
  if threshold = 0
    let mid_low = low
    let mid_high = high
  end
  let threshold = threshold + 1
end

* nominal timer: bisection onto the input at which flag 7 just sets
alter vtsel1 dc = $&vtop
alter vtsel0 dc = 0
let low = mid_high
let high = 4 * lsb
let step = -2
let limit = iterations + 6
while step < limit
  if step = -2
    let vd = low
  else
    if step = -1
      let vd = high
    else
      let vd = (low + high) / 2
    end
  end
  if high - low > 1e-6
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.05n 6n
    let last = length(time) - 1
    let flagged = v(xadc.f7)[last] > vhalf
    if step = -2
      * flag 7 clear just above the threshold puts its edge inside the bracket
      if flagged = 0
        let high = low
        let low = mid_low
      end
    end
    if step = -1
      if flagged = 1
        let failures = failures + 1
        echo "nearthr: flag 7 set at the nominal timer 4 LSB from the threshold"
      end
    end
    if step >= 0
      if flagged = 1
        let low = vd
      else
        let high = vd
      end
    end
  end
  let step = step + 1
end
echo "nearthr: flag 7 edge at the nominal timer $&low $&high"
echo "2 $&low $&high" >> nearthr_brackets.txt
let side = 0
while side < 2
  if side = 0
    let vd = low
  else
    let vd = high
  end
  let vp = vcm + vd / 2
  let vn = vcm - vd / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.1n 242n
  linearize v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
  if side = 0
    wrdata nearthr_nominal_inside.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
  else
    wrdata nearthr_nominal_outside.txt v(clk) v(vsp) v(vsn) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ovr)
  end
  let side = side + 1
end
echo "nearthr: search failures $&failures"
echo "failures $&failures" >> nearthr_brackets.txt
.endc
.end
