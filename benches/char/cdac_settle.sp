cdac top-plate settling after the 64 group switches, and top-plate parasitic ratio

* supplies and references through 10 ohm
vdd vdd 0 {vdd}
vrefp refp_source 0 0.824
vrefm refm_source 0 0.412
rrefp refp_source vrefp 10
rrefm refm_source vrefm 10
rrefn vrefn 0 10

* sample 0.9 V from 1 to 11 ns, switch the 64 group at 13 ns
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rclk clk_source clk 50
vinput input_source 0 0.9
rinput input_source input 100
vcontrol control_source 0 pwl(0 0 13n 0 13.1n {vdd})
rcontrol control_source control 200

* one side to VREFP, one side to VREFN
.subckt side input clk control vdd vrefp vrefm vrefn pside nside
xswitch input top clk vdd 0 sar_bootstrap
xdac top vrefp vrefm vrefn pside 0 0 0 0 0 0 nside 0 0 0 0 0 0 vdd 0 sar_cdac
ccomparator top 0 5f
.ends
xup input clk control vdd vrefp vrefm vrefn control 0 side
xdown input clk control vdd vrefp vrefm vrefn 0 control side

* top-plate capacitance at 1 MHz, bottom plates at VREFM, switch off
vprobe probe 0 dc 0.9 ac 1
xprobe_switch input probe 0 vdd 0 sar_bootstrap
xprobe_dac probe vrefp vrefm vrefn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sar_cdac
cprobe_comparator probe 0 5f
vunit unit 0 dc 0.9 ac 1
xunit unit vrefm sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
set num_threads=1
save v(control) v(xup.top) v(xdown.top) vprobe#branch vunit#branch
tran 5p 20n
let failed = 0
let control_edge = -1
let up_final = -1
let down_final = -1
let up_settled = -1
let down_settled = -1
let up_step = -1

* settled value and the last 0.8 mV crossing
meas tran control_edge when v(control)=0.9 rise=1
meas tran up_final find v(xup.top) at=19.5n
meas tran down_final find v(xdown.top) at=19.5n
let up_error = abs(v(xup.top) - up_final)
let down_error = abs(v(xdown.top) - down_final)
meas tran up_settled when up_error=0.8m fall=last
meas tran down_settled when down_error=0.8m fall=last
meas tran up_step find v(xup.top) at=12.9n
if ( ( control_edge lt 0 ) | ( up_final lt 0 ) | ( down_final lt 0 ) | ( up_step lt 0 ) | ( up_settled lt control_edge ) | ( down_settled lt control_edge ) )
  let failed = 1
end
let settle_up = up_settled - control_edge
let settle_down = down_settled - control_edge
let step_up = up_final - up_step
set status = "$&failed"
set settle_up = $&settle_up
set settle_down = $&settle_down
set step_up = $&step_up

ac lin 1 1meg 1meg
let top_capacitance = imag(i(vprobe)) / (-2 * pi * 1e6)
let unit_capacitance = imag(i(vunit)) / (-2 * pi * 1e6)
let parasitic_ratio = (top_capacitance - 128 * unit_capacitance) / top_capacitance

if $status = 0
  echo "settle_up_s = $settle_up"
  echo "settle_down_s = $settle_down"
  echo "step_up_v = $step_up"
  echo "unit_capacitance_f = $&unit_capacitance"
  echo "top_capacitance_f = $&top_capacitance"
  echo "parasitic_ratio = $&parasitic_ratio"
end
.endc
.end
