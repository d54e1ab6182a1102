* sar8 near-threshold search
* The search runs at vntol 1 nV and reltol 1e-4, and the log shows the mid-scale ends decided
* again with both 100 times tighter. It reads the raw latches of the core; full conversions
* run as decks of their own.

* transistor core alone, since d_cosim runs only the first analysis of a session
xadc vinp vinn refp refm refn clk tsel1 tsel0
+ d7 d6 d5 d4 d3 d2 d1 d0 f7 f6 f5 f4 f3 f2 f1 vdd 0 sar8_core

.options vntol=1e-9 reltol=1e-4
.save v(vdd) v(d7) v(xadc.bm7) v(d6) v(xadc.bm6) v(f7)
.tran 0.05n 16.6n

.control
set num_threads=1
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
let flagged = 0
let low_offset = 0
let high_offset = 0

* supply level for logic decisions
run
let vhalf = v(vdd)[0] / 2
let vtop = v(vdd)[0]

* shortest timer: mid scale decided in cycle 7, quarter scale in cycle 6
alter vtsel1 dc = 0
alter vtsel0 dc = 0
let threshold = 0
while threshold lt 2
  if threshold eq 0
    let ideal = 0
    let stop = 16.6e-9
  else
    let ideal = -64 * lsb
    let stop = 20e-9
  end

  * bisection steered by the raw decision, ends of the range first
  let low = ideal - 4 * lsb
  let high = ideal + 4 * lsb
  let step = -2
  while step lt iterations
    if step eq -2
      let vd = low
    end
    if step eq -1
      let vd = high
    end
    if step ge 0
      let vd = (low + high) / 2
    end
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.05n $&stop
    let last = length(time) - 1
    if threshold eq 0
      let positive = v(d7)[last] gt vhalf
      let negative = v(xadc.bm7)[last] gt vhalf
    else
      let positive = v(d6)[last] gt vhalf
      let negative = v(xadc.bm6)[last] gt vhalf
    end
    if positive + negative ne 1
      let failures = failures + 1
      echo "nearthr: undecided at $&vd V"
    end
    if step eq -2
      if positive eq 1
        let failures = failures + 1
        echo "nearthr: decision 1 at the low end"
      end
    end
    if step eq -1
      if negative eq 1
        let failures = failures + 1
        echo "nearthr: decision 0 at the high end"
      end
    end
    if step ge 0
      if positive eq 1
        let high = vd
      else
        let low = vd
      end
    end
    let step = step + 1
  end
  * echo keeps six digits, so the bracket is written relative to the ideal threshold
  let low_offset = low - ideal
  let high_offset = high - ideal
  echo "nearthr: threshold $&threshold bracket $&low_offset $&high_offset from $&ideal"
  echo "$&threshold $&ideal $&low_offset $&high_offset" >> nearthr_brackets.txt

  * decide the mid-scale ends again with tolerances 100 times tighter, for the log
  if threshold eq 0
    let mid_low = low
    let mid_high = high
    option vntol=1e-11 reltol=1e-6
    let side = 0
    while side lt 2
      if side eq 0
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
      let tight = v(d7)[last] gt vhalf
      echo "nearthr: tighter tolerances at $&vd V give decision $&tight"
      let side = side + 1
    end
    option vntol=1e-9 reltol=1e-4
  end
  let threshold = threshold + 1
end

* nominal timer: bisection onto the input at which flag 7 just sets
alter vtsel1 dc = $&vtop
alter vtsel0 dc = 0
let low = mid_high
let high = 4 * lsb
let step = -2
while step lt iterations + 6
  if step eq -2
    let vd = low
  end
  if step eq -1
    let vd = high
  end
  if step ge 0
    let vd = (low + high) / 2
  end
  if high - low gt 1e-6
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.05n 16.6n
    let last = length(time) - 1
    let flagged = v(f7)[last] gt vhalf
    if step eq -2
      * flag 7 clear just above the threshold puts its edge inside the bracket
      if flagged eq 0
        let high = low
        let low = mid_low
      end
    end
    if step eq -1
      if flagged eq 1
        let failures = failures + 1
        echo "nearthr: flag 7 set at the nominal timer 4 LSB from the threshold"
      end
    end
    if step ge 0
      if flagged eq 1
        let low = vd
      else
        let high = vd
      end
    end
  end
  let step = step + 1
end
echo "nearthr: flag 7 edge at the nominal timer $&low $&high"
echo "2 0 $&low $&high" >> nearthr_brackets.txt
echo "nearthr: search failures $&failures"
echo "failures $&failures" >> nearthr_brackets.txt
.endc
