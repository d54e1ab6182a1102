sar_flaglatch shortest set pulse and reset

* One flag latch in its bit cycle, as the converter drives it: S<k> high, CKC high, TOUT rising
* when the timer fires, and CKC falling when the comparator decides, with TOUT cleared 150 ps
* later. A bisection of ten steps finds the shortest overlap of TOUT and CKC that still sets F
* 3.2 ns later, and every run raises RSTL afterwards and checks that F clears.
* The other six latches of the converter load TOUT, CKC and RSTL, with their S low.

.param overlap=200p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* drivers with 50 ps edges
* 500 ohm stands for the timer's output inverter and the clock generator's RSTL driver, 300 ohm
* for the larger CKC driver, and 1 kohm for a state output of the clock generator.
vtout toutsource 0 pwl(0 0 3n 0 3.05n {vdd} {3.15n + overlap} {vdd} {3.2n + overlap} 0)
vckc ckcsource 0 pwl(0 0 2n 0 2.05n {vdd} {3n + overlap} {vdd} {3.05n + overlap} 0)
vs ssource 0 pwl(0 0 1.5n 0 1.55n {vdd} 5n {vdd} 5.05n 0)
vrstl rstlsource 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd})
rtout toutsource tout 500
rckc ckcsource ckc 300
rs ssource s 1k
rrstl rstlsource rstl 500

* latch under test, its output loaded by wire and the back end's raw register
* 2 fF is the D pin of sky130_fd_sc_hd__dfrtp_1 in the kit's typical Liberty (1.98 fF).
xdut tout ckc s rstl f vdd vss sar_flaglatch
cwire_f f vss 4f
cbackend f vss 2f

* the other latches and the wires of the top level
xflag1 tout ckc vss rstl f1 vdd vss sar_flaglatch
xflag2 tout ckc vss rstl f2 vdd vss sar_flaglatch
xflag3 tout ckc vss rstl f3 vdd vss sar_flaglatch
xflag4 tout ckc vss rstl f4 vdd vss sar_flaglatch
xflag5 tout ckc vss rstl f5 vdd vss sar_flaglatch
xflag6 tout ckc vss rstl f6 vdd vss sar_flaglatch
cwire_tout tout vss 10f
cwire_ckc ckc vss 20f
cwire_rstl rstl vss 20f

.control
set num_threads=1
save vdd tout ckc s rstl f

* Every vector is made before the first analysis, so that it lives in the const plot.
let steps = 10
let step = -2
let low = 0
let high = 200e-12
let probe = 0
let half = 0
let top = 0
let bottom = 0
let toutrise = -100
let ckcfall = -100
let fbefore = -100
let fafter = -100
let freset = -100
let pinoverlap = 0
let shortest = -100
let isset = 0
let failures = 0
let falsesets = 0
let resetfailures = 0
let resets = 0

* end points first, then the bisection
while step lt steps
  if step eq -2
    let probe = high
  end
  if step eq -1
    let probe = low
  end
  if step ge 0
    let probe = (low + high) / 2
  end
  alterparam overlap = $&probe
  reset
  tran 1p 9n 0 5p

  * levels and edges at the latch's pins
  let half = v(vdd)[0] / 2
  let top = v(vdd)[0] * 0.9
  let bottom = v(vdd)[0] * 0.1
  let toutrise = -100
  let ckcfall = -100
  let fbefore = -100
  let fafter = -100
  let freset = -100
  meas tran toutrise when v(tout)=$&half rise=1
  meas tran ckcfall when v(ckc)=$&half fall=1
  meas tran fbefore find v(f) at=2.9n
  meas tran fafter find v(f) at=6.5n
  meas tran freset find v(f) at=8.5n
  if toutrise < -50 or ckcfall < -50 or fbefore < -50 or fafter < -50 or freset < -50
    echo "flaglatch: a measure failed at a source overlap of $&probe s"
    quit 1
  end
  let pinoverlap = ckcfall - toutrise

  * set, reset and no set before the pulse
  let isset = fafter gt top
  if fbefore gt bottom
    let falsesets = falsesets + 1
  end
  if isset eq 1
    let resets = resets + 1
    if freset gt bottom
      let resetfailures = resetfailures + 1
    end
  end
  echo "flaglatch: source overlap $&probe s, at the pins $&pinoverlap s, F $&fafter V after, $&freset V after RSTL"

  * ends must bracket the threshold
  if step eq -2
    if isset eq 0
      echo "flaglatch: F is not set by the longest overlap"
      let failures = failures + 1
    end
    let shortest = pinoverlap
  end
  if step eq -1
    if isset eq 1
      echo "flaglatch: F is set by the shortest overlap"
      let failures = failures + 1
    end
  end
  if step ge 0
    if isset eq 1
      let high = probe
      let shortest = pinoverlap
    else
      let low = probe
    end
  end
  let step = step + 1
end

* figures
let shortest_ps = shortest * 1e12
let bracket_ps = (high - low) * 1e12
echo "resets = $&resets"
echo "reset_failures = $&resetfailures"
echo "false_sets = $&falsesets"
echo "bracket_ps = $&bracket_ps"
if failures gt 0 or resets eq 0 or resetfailures gt 0 or falsesets gt 0
  echo "flaglatch: the run did not show a set pulse that RSTL clears"
  quit 1
end
echo "shortest_pulse_ps = $&shortest_ps"
.endc

.end
