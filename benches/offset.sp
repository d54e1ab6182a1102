sar_comparator input offset
* supplies and references
vsup vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 0.8224
vrefm refm 0 0.4112
rrefp refp vrefp 10
rrefm refm vrefm 10
rrefn vss vrefn 10

* inputs at 0.9 V common mode through 100 ohm a side
vcm cm 0 0.9
vdp ps cm dc 0
vdn ns cm dc 0
rsp ps inp 100
rsn ns inn 100

* CDAC load, every bottom plate at VREFM
xcdacp inp vrefp vrefm vrefn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss sar_cdac
xcdacn inn vrefp vrefm vrefn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss sar_cdac

* comparator clock, 50 ps edges through 50 ohm
* Each run starts from the operating point with the clock low, so the circuit is already
* settled when the clock rises at 0.2 ns.
vck cks 0 pwl(0 0 0.2n 0 0.25n {vdd})
rck cks ckc 50

x1 inp inn ckc dp dm valid vdd vss sar_comparator

* next-stage loads
cdp dp 0 30f
cdm dm 0 30f
cvalid valid 0 40f

* A decision 1 uV from the threshold comes about 1 ns after the clock at tt, so 1.8 ns is ample.
.option reltol=1e-5 vntol=1e-10 abstol=1e-15
.tran 5p 2n

.control
set num_threads=1

* bisect the differential input at which the decision flips
* Ten halvings of a 20 mV range leave a bracket of 19.53 uV, under 1% of the 4 mV limit,
* on the grid of eleven halvings of 40 mV.
* An end that no run has decided is tried at the end, and a threshold beyond it moves
* the range by its width, at most four times each way.
let width = 20e-3
let halvings = 10
let most_moves = 4
let most_runs = 64
let low = -width / 2
let high = width / 2
let low_decided = 0
let high_decided = 0
let moves = 0
let steps = 0
let runs = 0
let unresolved = 0
let searching = 1
while searching = 1

  * next input: the middle, or an end not yet decided
  let trying = 0
  if steps < halvings
    let input = (low + high) / 2
  else
    if high_decided = 0
      let trying = 1
      let input = high
    else
      let trying = -1
      let input = low
    end
  end

  * one decision
  let half_input = input / 2
  let minus_half = -half_input
  alter vdp dc = $&half_input
  alter vdn dc = $&minus_half
  run
  let runs = runs + 1
  let level = v(vdd)[0] / 2
  let last = length(v(dp)) - 1
  let tvalid = -1
  meas tran tvalid when v(valid)=$&level rise=1 from=0.2n
  if tvalid <= 0
    let unresolved = unresolved + 1
  end
  if abs(v(dp)[last] - v(dm)[last]) < level
    let unresolved = unresolved + 1
  end
  let above = 0
  if v(dp)[last] > level
    let above = 1
  end
  let input_mv = input * 1e3
  echo "offset: run $&runs at $&input_mv mV, decided above $&above"

  * narrow the bracket, or move it past an end
  if trying = 0
    if above = 1
      let high = input
      let high_decided = 1
    else
      let low = input
      let low_decided = 1
    end
    let steps = steps + 1
  end
  if trying = 1
    if above = 1
      let high_decided = 1
    else
      let low = high
      let low_decided = 1
      let high = high + width
      let high_decided = 0
      let moves = moves + 1
      let steps = 0
    end
  end
  if trying = -1
    if above = 0
      let low_decided = 1
    else
      let high = low
      let high_decided = 1
      let low = low - width
      let low_decided = 0
      let moves = moves + 1
      let steps = 0
    end
  end

  * stop when both ends are decided, or on a failure
  if steps >= halvings
    if high_decided = 1
      if low_decided = 1
        let searching = 0
      end
    end
  end
  if moves > most_moves
    let searching = 0
  end
  if unresolved > 0
    let searching = 0
  end
  if runs >= most_runs
    let searching = 0
  end
end

* report only a resolved bisection with both ends decided
let offset_mv = (low + high) / 2 * 1e3
let low_mv = low * 1e3
let high_mv = high * 1e3
echo "offset: bracket $&low_mv to $&high_mv mV after $&runs runs"
if moves > most_moves
  echo "offset: no threshold within the range moved $&most_moves times each way"
end
if unresolved > 0
  echo "offset: a decision did not resolve"
end
if steps < halvings
  echo "offset: the bracket is wider than the resolution"
end
rusage totalcputime
if unresolved = 0
  if moves <= most_moves
    if low_decided = 1
      if high_decided = 1
        if steps >= halvings
          echo "offset_mv = $&offset_mv"
        end
      end
    end
  end
end
.endc
.end
