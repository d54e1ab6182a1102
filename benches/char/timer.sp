sar_timer delay for each TSEL setting
* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* delay select through 1 kohm
vsel1 sel1s 0 dc 0
vsel0 sel0s 0 dc 0
rsel1 sel1s tsel1 1k
rsel0 sel0s tsel0 1k

* comparator clock, 50 ps edges through 50 ohm
* The first pulse runs the ramp to ground, and the second follows after 0.8 ns low, shorter
* than any low time of CKC in the whole converter, so the second delay carries the worst
* precharge history.
vck cks 0 pwl(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0 7.85n 0 7.9n {vdd} 13.9n {vdd} 13.95n 0)
rck cks ckc 50

x1 ckc tsel1 tsel0 tout vdd vss sar_timer

* flag latch loads
ctout tout 0 25f

.tran 2p 15n

.control
set num_threads=1
let failed = 0
let delays = vector(4)
let history = 0
let clear = 0
let k = 0

* supply level for the select inputs
let supply = vector(2)
op
let supply[0] = v(vdd)

* settings 00, 01, 10, 11
while k < 4
  let level1 = 0
  if k > 1
    let level1 = supply[0]
  end
  let level0 = (k - 2 * floor(k / 2)) * supply[0]
  alter vsel1 dc = $&level1
  alter vsel0 dc = $&level0
  run
  let half = v(vdd)[0] / 2
  let tfirst = -1
  let tdelay = -1
  let tclear = -1
  let tlast = -1
  meas tran tfirst trig v(ckc) val=$&half rise=1 targ v(tout) val=$&half rise=1
  meas tran tdelay trig v(ckc) val=$&half rise=2 targ v(tout) val=$&half rise=2
  meas tran tclear trig v(ckc) val=$&half fall=1 targ v(tout) val=$&half fall=1
  meas tran tlast trig v(ckc) val=$&half fall=2 targ v(tout) val=$&half fall=2
  meas tran tlow max v(tout) from=7.5n to=7.85n
  if tfirst <= 0
    let failed = 1
  end
  if tdelay <= 0
    let failed = 1
  end
  if tclear <= 0
    let failed = 1
  end
  if tlast <= 0
    let failed = 1
  end
  if tlow > half
    let failed = 1
  end
  let delays[k] = tdelay
  if abs(tdelay - tfirst) > history
    let history = abs(tdelay - tfirst)
  end
  if tclear > clear
    let clear = tclear
  end
  if tlast > clear
    let clear = tlast
  end
  let k = k + 1
end

if failed = 0
  let delay_00_ps = delays[0] * 1e12
  let delay_01_ps = delays[1] * 1e12
  let delay_10_ps = delays[2] * 1e12
  let delay_11_ps = delays[3] * 1e12
  let history_ps = history * 1e12
  let clear_ps = clear * 1e12
  echo "delay_00_ps = $&delay_00_ps"
  echo "delay_01_ps = $&delay_01_ps"
  echo "delay_10_ps = $&delay_10_ps"
  echo "delay_11_ps = $&delay_11_ps"
  echo "history_ps = $&history_ps"
  echo "clear_ps = $&clear_ps"
end
.endc
.end
