bootstrap switch: on-resistance, settling, turn-off, droop and feedthrough

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_source 0 0.824
vrefm refm_source 0 0.412
rrefp refp_source vrefp 10
rrefm refm_source vrefm 10
rrefn vrefn 0 10

* clock: track 1 to 11 ns, hold, track 31 to 41 ns, hold to the end
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 30n 2)
rclk clk_source clk 50

* on-resistance at 0.5, 0.9 and 1.3 V, 20 uA drawn from the top plate
.subckt rbench vin_level clk vdd vrefp vrefm vrefn
rsource vin_level in 100
xswitch in top clk vdd 0 sar_bootstrap
xdac top vrefp vrefm vrefn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sar_cdac
ccomparator top 0 5f
iload top 0 20u
.ends
vlow low 0 0.5
vmid mid 0 0.9
vhigh high 0 1.3
xlow low clk vdd vrefp vrefm vrefn rbench
xmid mid clk vdd vrefp vrefm vrefn rbench
xhigh high clk vdd vrefp vrefm vrefn rbench

* full-scale steps during the hold, settled in the second track phase
.subckt sbench source clk vdd vrefp vrefm vrefn
rsource source in 100
xswitch in top clk vdd 0 sar_bootstrap
xdac top vrefp vrefm vrefn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sar_cdac
ccomparator top 0 5f
.ends
vrise rise 0 pwl(0 0.5 20n 0.5 20.1n 1.3)
vfall fall 0 pwl(0 1.3 20n 1.3 20.1n 0.5)
xrise rise clk vdd vrefp vrefm vrefn sbench
xfall fall clk vdd vrefp vrefm vrefn sbench

* held top plate against a full-scale input step, and an 8 MHz full-scale sine peaking at 45 ns
vdroop_up droop_up 0 pwl(0 0.5 45n 0.5 45.1n 1.3)
vdroop_down droop_down 0 pwl(0 1.3 45n 1.3 45.1n 0.5)
vsine sine 0 sin(0.9 0.4 8meg 0 0 -39.6)
xdroop_up droop_up clk vdd vrefp vrefm vrefn sbench
xdroop_down droop_down clk vdd vrefp vrefm vrefn sbench
xsine sine clk vdd vrefp vrefm vrefn sbench

.tran 10p 110n
.save v(clk) v(xlow.in) v(xlow.top) v(xmid.in) v(xmid.top) v(xhigh.in) v(xhigh.top)
+ v(xrise.top) v(xfall.top) v(xdroop_up.top) v(xdroop_down.top) v(xsine.top)
+ v(xmid.xswitch.gate) v(xhigh.xswitch.gate) v(xlow.xswitch.gate) v(xhigh.xswitch.boost_top) v(xhigh.xswitch.lift)
+ v(xhigh.xswitch.boost_bottom) v(vdd)

.control
set num_threads=1
run
let failed = 0
let low_in = -1
let low_top = -1
let mid_in = -1
let mid_top = -1
let high_in = -1
let high_top = -1
let clock_rise = -1
let rise_top = -1
let fall_top = -1
let clock_fall = -1
let gate_mid_off = -1
let gate_high_off = -1
let up_start = -1
let up_end = -1
let down_start = -1
let down_end = -1
let sine_pp = -1
let gate_source_max = -1
let boost_across_max = -1
let half = v(vdd)[0] / 2

* on-resistance 9.5 ns into the second track phase
meas tran low_in find v(xlow.in) at=40.5n
meas tran low_top find v(xlow.top) at=40.5n
meas tran mid_in find v(xmid.in) at=40.5n
meas tran mid_top find v(xmid.top) at=40.5n
meas tran high_in find v(xhigh.in) at=40.5n
meas tran high_top find v(xhigh.top) at=40.5n
if ( ( low_in lt 0 ) | ( mid_in lt 0 ) | ( high_in lt 0 ) | ( low_top lt 0 ) | ( mid_top lt 0 ) | ( high_top lt 0 ) )
  let failed = 1
end
let ron_low = (low_in - low_top) / 20u
let ron_mid = (mid_in - mid_top) / 20u
let ron_high = (high_in - high_top) / 20u

* settling error 8.5 ns after CLK rises
meas tran clock_rise when v(clk)=$&half rise=2
let t_settle = clock_rise + 8.5n
meas tran rise_top find v(xrise.top) at=$&t_settle
meas tran fall_top find v(xfall.top) at=$&t_settle
if ( ( rise_top lt 0 ) | ( fall_top lt 0 ) )
  let failed = 1
end
let settle_error_rise = rise_top - 1.3
let settle_error_fall = fall_top - 0.5

* turn-off: CLK falling to the gate at VIN + 0.5 V
meas tran clock_fall when v(clk)=$&half fall=2
meas tran gate_mid_off when v(xmid.xswitch.gate)=1.4 fall=2
meas tran gate_high_off when v(xhigh.xswitch.gate)=1.8 fall=2
let off_delay_mid = gate_mid_off - clock_fall
let off_delay_high = gate_high_off - clock_fall

* droop over 50 ns of hold after the input step
meas tran up_start find v(xdroop_up.top) at=50n
meas tran up_end find v(xdroop_up.top) at=100n
meas tran down_start find v(xdroop_down.top) at=50n
meas tran down_end find v(xdroop_down.top) at=100n
let droop_up = up_end - up_start
let droop_down = down_end - down_start

* feedthrough of the sine while held
meas tran sine_pp pp v(xsine.top) from=45n to=108n

* oxide stress: boosted gate over the input, boost capacitor
let gate_source = v(xhigh.xswitch.gate) - v(xhigh.in)
let boost_across = v(xhigh.xswitch.boost_top) - v(xhigh.xswitch.boost_bottom)
meas tran gate_source_max max gate_source from=1n to=110n
meas tran boost_across_max max boost_across from=1n to=110n

if ( ( clock_rise lt 0 ) | ( clock_fall lt 0 ) | ( gate_mid_off lt 0 ) | ( gate_high_off lt 0 ) | ( up_start lt 0 ) | ( down_start lt 0 ) | ( sine_pp lt 0 ) )
  let failed = 1
end

if ( failed = 0 )
  echo "ron_low_ohm = $&ron_low"
  echo "ron_mid_ohm = $&ron_mid"
  echo "ron_high_ohm = $&ron_high"
  echo "settle_error_rise_v = $&settle_error_rise"
  echo "settle_error_fall_v = $&settle_error_fall"
  echo "off_delay_mid_s = $&off_delay_mid"
  echo "off_delay_high_s = $&off_delay_high"
  echo "droop_up_v = $&droop_up"
  echo "droop_down_v = $&droop_down"
  echo "feedthrough_pp_v = $&sine_pp"
  echo "gate_source_max_v = $&gate_source_max"
  echo "boost_across_max_v = $&boost_across_max"
end
.endc
.end
