sar_comparator decision time at 1 LSB

* Four comparators on one clock deciding +1 LSB (6.25 mV), -1 LSB, +1 mV and -1 mV, each
* after a first cycle that decides a large input of the other sign, as in the bit cycles of
* the converter. A decision runs from CKC rising to VALID rising in the second cycle. The
* figures are both 1 LSB decisions and the later of them, and the 1 mV decisions as extra
* figures. The bench fails when any comparator decides the wrong way or misses a cycle.

* supply, VSS being the ground node
* A 0 V source for VSS stalled the first time step of the extracted cell at the slow corner.
vsup vdd 0 {vdd}

* comparator clock, 50 ps edges
* The second cycle follows after 0.9 ns low, shorter than any low time of CKC in the
* converter, so that it carries the most history from the first.
vck cks 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 3.95n 0 4n {vdd} 9n {vdd} 9.05n 0)

* inputs at 0.9 V common mode through 100 ohm into the CDAC's top plate, about 1.2 pF a side
* Each comparator sees -0.6 V or +0.6 V in its first cycle and its small input of the other
* sign in the second one. Names end in the sign: pl and nl at 1 LSB, pm and nm at 1 mV.
vcm cm 0 0.9
* +1 LSB
vdppl papl cm dc 3.125m
vdnpl napl cm dc -3.125m
vpppl pspl papl pwl(0 -0.3 1.8n -0.3 1.9n 0)
vpnpl nspl napl pwl(0 0.3 1.8n 0.3 1.9n 0)
rsppl pspl inppl 100
rsnpl nspl innpl 100
xcppl inppl 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcnpl innpl 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
* -1 LSB
vdpnl panl cm dc -3.125m
vdnnl nanl cm dc 3.125m
vppnl psnl panl pwl(0 0.3 1.8n 0.3 1.9n 0)
vpnnl nsnl nanl pwl(0 -0.3 1.8n -0.3 1.9n 0)
rspnl psnl inpnl 100
rsnnl nsnl innnl 100
xcpnl inpnl 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcnnl innnl 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
* +1 mV
vdppm papm cm dc 0.5m
vdnpm napm cm dc -0.5m
vpppm pspm papm pwl(0 -0.3 1.8n -0.3 1.9n 0)
vpnpm nspm napm pwl(0 0.3 1.8n 0.3 1.9n 0)
rsppm pspm inppm 100
rsnpm nspm innpm 100
xcppm inppm 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcnpm innpm 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
* -1 mV
vdpnm panm cm dc -0.5m
vdnnm nanm cm dc 0.5m
vppnm psnm panm pwl(0 0.3 1.8n 0.3 1.9n 0)
vpnnm nsnm nanm pwl(0 -0.3 1.8n -0.3 1.9n 0)
rspnm psnm inpnm 100
rsnnm nsnm innnm 100
xcpnm inpnm 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcnnm innnm 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* comparators, CKC through 50 ohm with its wire, outputs loaded by the bit latches and VALID by
* the clock generator
rckpl cks ckcpl 50
cwckpl ckcpl 0 20f
xpl inppl innpl ckcpl dppl dmpl validpl vdd 0 sar_comparator
cdppl dppl 0 30f
cdmpl dmpl 0 30f
cvalidpl validpl 0 40f
rcknl cks ckcnl 50
cwcknl ckcnl 0 20f
xnl inpnl innnl ckcnl dpnl dmnl validnl vdd 0 sar_comparator
cdpnl dpnl 0 30f
cdmnl dmnl 0 30f
cvalidnl validnl 0 40f
rckpm cks ckcpm 50
cwckpm ckcpm 0 20f
xpm inppm innpm ckcpm dppm dmpm validpm vdd 0 sar_comparator
cdppm dppm 0 30f
cdmpm dmpm 0 30f
cvalidpm validpm 0 40f
rcknm cks ckcnm 50
cwcknm ckcnm 0 20f
xnm inpnm innnm ckcnm dpnm dmnm validnm vdd 0 sar_comparator
cdpnm dpnm 0 30f
cdmnm dmnm 0 30f
cvalidnm validnm 0 40f

.option reltol=1e-5 vntol=1e-10 abstol=1e-15
.tran 2p 9.5n

.control
set num_threads=1
save vdd ckcpl ckcnl ckcpm ckcnm validpl validnl validpm validnm dppl dmpl dpnl dmnl dppm dmpm dpnm dmnm
run

* levels
let half = v(vdd)[0] / 2
let top = v(vdd)[0] * 0.9
let bottom = v(vdd)[0] * 0.1
let failures = 0

* Measure one comparator
* Each first cycle must decide the large input of the other sign and each second one its own
* small input. Signs are 1 for DP high, -1 for DM high, and 0 for no clear decision.
foreach unit pl nl pm nm
  let first = -1
  let second = -1
  let dpfirst = -1
  let dmfirst = -1
  let dplast = -1
  let dmlast = -1
  meas tran first when v(valid$unit)=$&half rise=1
  meas tran second trig v(ckc$unit) val=$&half rise=2 targ v(valid$unit) val=$&half rise=2
  meas tran dpfirst find v(dp$unit) at=2.9n
  meas tran dmfirst find v(dm$unit) at=2.9n
  meas tran dplast find v(dp$unit) at=8.9n
  meas tran dmlast find v(dm$unit) at=8.9n
  if first <= 0 or second <= 0
    echo "comparator_cell: comparator $unit missed a cycle"
    let failures = failures + 1
  end
  let sign_first_$unit = 0
  if dpfirst > top and dmfirst < bottom
    let sign_first_$unit = 1
  end
  if dmfirst > top and dpfirst < bottom
    let sign_first_$unit = -1
  end
  let sign_last_$unit = 0
  if dplast > top and dmlast < bottom
    let sign_last_$unit = 1
  end
  if dmlast > top and dplast < bottom
    let sign_last_$unit = -1
  end
  let decision_$unit = second * 1e12
end

* Check the signs
foreach unit pl pm
  if sign_first_$unit <> -1
    echo "comparator_cell: comparator $unit did not decide the large negative input first"
    let failures = failures + 1
  end
  if sign_last_$unit <> 1
    echo "comparator_cell: comparator $unit decided its positive input the wrong way"
    let failures = failures + 1
  end
end
foreach unit nl nm
  if sign_first_$unit <> 1
    echo "comparator_cell: comparator $unit did not decide the large positive input first"
    let failures = failures + 1
  end
  if sign_last_$unit <> -1
    echo "comparator_cell: comparator $unit decided its negative input the wrong way"
    let failures = failures + 1
  end
end

* figures
let decision_pos_ps = decision_pl
let decision_neg_ps = decision_nl
let decision_1mv_pos_ps = decision_pm
let decision_1mv_neg_ps = decision_nm
echo "decision_pos_ps = $&decision_pos_ps"
echo "decision_neg_ps = $&decision_neg_ps"
echo "decision_1mv_pos_ps = $&decision_1mv_pos_ps"
echo "decision_1mv_neg_ps = $&decision_1mv_neg_ps"
if failures > 0
  echo "comparator_cell: $&failures checks failed, no figure"
  quit 1
end
let decision_1lsb_ps = decision_pos_ps
if decision_neg_ps > decision_pos_ps
  let decision_1lsb_ps = decision_neg_ps
end
let decision_1mv_ps = decision_1mv_pos_ps
if decision_1mv_neg_ps > decision_1mv_pos_ps
  let decision_1mv_ps = decision_1mv_neg_ps
end
echo "decision_1lsb_ps = $&decision_1lsb_ps"
echo "decision_1mv_ps = $&decision_1mv_ps"
.endc

.end
