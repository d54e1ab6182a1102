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
vck cks 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)
rck cks ckc 50

x1 inp inn ckc dp dm valid vdd vss sar_comparator

* next-stage loads
cdp dp 0 30f
cdm dm 0 30f
cvalid valid 0 40f

.option reltol=1e-5 vntol=1e-10 abstol=1e-15
.tran 5p 4.5n

.control
set num_threads=1

* bisect the differential input at which the decision flips
* Eleven steps leave a bracket of 20 uV, under 1% of the 4 mV limit.
let low = -20e-3
let high = 20e-3
let unresolved = 0
let k = 0
while k < 11
  let middle = (low + high) / 2
  let half_input = middle / 2
  let minus_half = -half_input
  alter vdp dc = $&half_input
  alter vdn dc = $&minus_half
  run
  let level = v(vdd)[0] / 2
  let last = length(v(dp)) - 1
  let tvalid = -1
  meas tran tvalid when v(valid)=$&level rise=1 from=2n
  if tvalid <= 0
    let unresolved = unresolved + 1
  end
  if abs(v(dp)[last] - v(dm)[last]) < level
    let unresolved = unresolved + 1
  end
  if v(dp)[last] > level
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end

* report only a resolved bisection that stayed inside its bracket
let offset_mv = (low + high) / 2 * 1e3
if unresolved = 0
  if abs(offset_mv) < 19.99
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
