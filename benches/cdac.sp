cdac weights from charge, both sides

* supplies and references through 10 ohm
vdd vdd 0 {vdd}
vrefp refp_source 0 0.824
vrefm refm_source 0 pwl(0 0.412 16n 0.412 16.1n 0)
rrefp refp_source vrefp 10
rrefm refm_source vrefm 10
rrefn vrefn 0 10

* top plates held at mid-supply, charge read through each source
vtopp topp_source 0 0.9
vtopn topn_source 0 0.9
rtopp topp_source topp 10
rtopn topn_source topn 10

* every group starts at VREFP and steps to VREFN in turn, group 64 at 2 ns, group 1 at 14 ns
* The charge of a step depends only on the settled states before and after it, and the
* charge of the 64 group's step comes within 1e-8 of its final value in 2 ns.
vsp7 sp7_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rsp7 sp7_source sp7 200
vsn7 sn7_source 0 pwl(0 0 2n 0 2.1n {vdd})
rsn7 sn7_source sn7 200
vsp6 sp6_source 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rsp6 sp6_source sp6 200
vsn6 sn6_source 0 pwl(0 0 4n 0 4.1n {vdd})
rsn6 sn6_source sn6 200
vsp5 sp5_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rsp5 sp5_source sp5 200
vsn5 sn5_source 0 pwl(0 0 6n 0 6.1n {vdd})
rsn5 sn5_source sn5 200
vsp4 sp4_source 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
rsp4 sp4_source sp4 200
vsn4 sn4_source 0 pwl(0 0 8n 0 8.1n {vdd})
rsn4 sn4_source sn4 200
vsp3 sp3_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rsp3 sp3_source sp3 200
vsn3 sn3_source 0 pwl(0 0 10n 0 10.1n {vdd})
rsn3 sn3_source sn3 200
vsp2 sp2_source 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
rsp2 sp2_source sp2 200
vsn2 sn2_source 0 pwl(0 0 12n 0 12.1n {vdd})
rsn2 sn2_source sn2 200
vsp1 sp1_source 0 pwl(0 {vdd} 14n {vdd} 14.1n 0)
rsp1 sp1_source sp1 200
vsn1 sn1_source 0 pwl(0 0 14n 0 14.1n {vdd})
rsn1 sn1_source sn1 200

* dummy: every group at VREFN, then VREFM steps to 0 V at 16 ns
xpside topp vrefp vrefm vrefn sp7 sp6 sp5 sp4 sp3 sp2 sp1 sn7 sn6 sn5 sn4 sn3 sn2 sn1 vdd 0 sar_cdac
xnside topn vrefp vrefm vrefn sp7 sp6 sp5 sp4 sp3 sp2 sp1 sn7 sn6 sn5 sn4 sn3 sn2 sn1 vdd 0 sar_cdac

.control
set num_threads=1
save vtopp#branch vtopn#branch
option reltol=1e-5
tran 10p 18n 0 0.2n
rusage totalcputime tranpoints

* charge of each step, the trapezoidal sum of the top-plate current over its window
* ngspice's integ measure does not sum over the time points, and at a 10 ps step it read
* every group 1e-4 to 1e-3 low, which moved the DNL by up to 0.006 LSB. The sum over the
* time points matches the group's capacitance times the step to about 1e-6.
* Between the edges the 0.2 ns steps ring on the top plates, and the ringing cancels in
* the mean current of each step, which both the sum and the settling check use.
let t = time
let points = length(t)
let span = t[1,points-1] - t[0,points-2]
let start = t[0,points-2]
let stop = t[1,points-1]
let current_p = (vtopp#branch[1,points-1] + vtopp#branch[0,points-2]) / 2
let current_n = (vtopn#branch[1,points-1] + vtopn#branch[0,points-2]) / 2
let charge_p = vector(8)
let charge_n = vector(8)
let settled = 0
let k = 0
while k < 8
  let window_start = 2n * (k + 1) - 0.1n
  let window_stop = window_start + 2n
  let inside = (start ge window_start) * (stop le window_stop)
  let charge_p[k] = mean(span * current_p * inside) * (points - 1)
  let charge_n[k] = mean(span * current_n * inside) * (points - 1)

  * enough time points, and the current died away in the window's last 0.2 ns
  let count = mean(inside) * (points - 1)
  let tail = (start ge window_stop - 0.2n) * inside
  let residual_p = vecmax(abs(current_p) * tail)
  let residual_n = vecmax(abs(current_n) * tail)
  if count > 20
    if residual_p < 1n
      if residual_n < 1n
        let settled = settled + 1
      end
    end
  end
  let k = k + 1
end

* weights in farads, groups 64 to 1, then dummy
setplot new
let group = vector(8)
let qp = vector(8)
let qn = vector(8)
let k = 0
while k < 7
  let qp[k] = tran1.charge_p[k] / -0.824
  let qn[k] = tran1.charge_n[k] / -0.824
  let k = k + 1
end
let qp[7] = tran1.charge_p[7] / -0.412
let qn[7] = tran1.charge_n[7] / -0.412
print qp qn
wrdata cdac_weights.txt qp qn
if ( tran1.settled = 8 )
  echo "cdac_groups = 16"
end
.endc
.end
