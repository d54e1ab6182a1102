cdac weights from charge, both sides

* supplies and references through 10 ohm
vdd vdd 0 {vdd}
vrefp refp_source 0 0.824
vrefm refm_source 0 pwl(0 0.412 111n 0.412 111.1n 0)
rrefp refp_source vrefp 10
rrefm refm_source vrefm 10
rrefn vrefn 0 10

* top plates held at mid-supply, charge read through each source
vtopp topp_source 0 0.9
vtopn topn_source 0 0.9
rtopp topp_source topp 10
rtopn topn_source topn 10

* each group in turn: VREFM, VREFP from 5 ns, VREFN from 10 ns, VREFM from 15 ns
vsp7 sp7_source 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rsp7 sp7_source sp7 200
vsn7 sn7_source 0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 106n 0 106.1n {vdd})
rsn7 sn7_source sn7 200
vsp6 sp6_source 0 pwl(0 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0)
rsp6 sp6_source sp6 200
vsn6 sn6_source 0 pwl(0 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 106n 0 106.1n {vdd})
rsn6 sn6_source sn6 200
vsp5 sp5_source 0 pwl(0 0 31n 0 31.1n {vdd} 36n {vdd} 36.1n 0)
rsp5 sp5_source sp5 200
vsn5 sn5_source 0 pwl(0 0 36n 0 36.1n {vdd} 41n {vdd} 41.1n 0 106n 0 106.1n {vdd})
rsn5 sn5_source sn5 200
vsp4 sp4_source 0 pwl(0 0 46n 0 46.1n {vdd} 51n {vdd} 51.1n 0)
rsp4 sp4_source sp4 200
vsn4 sn4_source 0 pwl(0 0 51n 0 51.1n {vdd} 56n {vdd} 56.1n 0 106n 0 106.1n {vdd})
rsn4 sn4_source sn4 200
vsp3 sp3_source 0 pwl(0 0 61n 0 61.1n {vdd} 66n {vdd} 66.1n 0)
rsp3 sp3_source sp3 200
vsn3 sn3_source 0 pwl(0 0 66n 0 66.1n {vdd} 71n {vdd} 71.1n 0 106n 0 106.1n {vdd})
rsn3 sn3_source sn3 200
vsp2 sp2_source 0 pwl(0 0 76n 0 76.1n {vdd} 81n {vdd} 81.1n 0)
rsp2 sp2_source sp2 200
vsn2 sn2_source 0 pwl(0 0 81n 0 81.1n {vdd} 86n {vdd} 86.1n 0 106n 0 106.1n {vdd})
rsn2 sn2_source sn2 200
vsp1 sp1_source 0 pwl(0 0 91n 0 91.1n {vdd} 96n {vdd} 96.1n 0)
rsp1 sp1_source sp1 200
vsn1 sn1_source 0 pwl(0 0 96n 0 96.1n {vdd} 101n {vdd} 101.1n 0 106n 0 106.1n {vdd})
rsn1 sn1_source sn1 200

* dummy: every group at VREFN, then VREFM steps to 0 V at 111 ns
xpside topp vrefp vrefm vrefn sp7 sp6 sp5 sp4 sp3 sp2 sp1 sn7 sn6 sn5 sn4 sn3 sn2 sn1 vdd 0 sar_cdac
xnside topn vrefp vrefm vrefn sp7 sp6 sp5 sp4 sp3 sp2 sp1 sn7 sn6 sn5 sn4 sn3 sn2 sn1 vdd 0 sar_cdac

.control
set num_threads=1
save vtopp#branch vtopn#branch
option reltol=1e-5
tran 10p 117n

* charge of each VREFP to VREFN step, per volt
let failed = 0
let charge_p7 = 0
meas tran charge_p7 integ i(vtopp) from=5.5n to=10.5n
if ( charge_p7 = 0 )
  let failed = 1
end
let charge_n7 = 0
meas tran charge_n7 integ i(vtopn) from=5.5n to=10.5n
if ( charge_n7 = 0 )
  let failed = 1
end
let charge_p6 = 0
meas tran charge_p6 integ i(vtopp) from=20.5n to=25.5n
if ( charge_p6 = 0 )
  let failed = 1
end
let charge_n6 = 0
meas tran charge_n6 integ i(vtopn) from=20.5n to=25.5n
if ( charge_n6 = 0 )
  let failed = 1
end
let charge_p5 = 0
meas tran charge_p5 integ i(vtopp) from=35.5n to=40.5n
if ( charge_p5 = 0 )
  let failed = 1
end
let charge_n5 = 0
meas tran charge_n5 integ i(vtopn) from=35.5n to=40.5n
if ( charge_n5 = 0 )
  let failed = 1
end
let charge_p4 = 0
meas tran charge_p4 integ i(vtopp) from=50.5n to=55.5n
if ( charge_p4 = 0 )
  let failed = 1
end
let charge_n4 = 0
meas tran charge_n4 integ i(vtopn) from=50.5n to=55.5n
if ( charge_n4 = 0 )
  let failed = 1
end
let charge_p3 = 0
meas tran charge_p3 integ i(vtopp) from=65.5n to=70.5n
if ( charge_p3 = 0 )
  let failed = 1
end
let charge_n3 = 0
meas tran charge_n3 integ i(vtopn) from=65.5n to=70.5n
if ( charge_n3 = 0 )
  let failed = 1
end
let charge_p2 = 0
meas tran charge_p2 integ i(vtopp) from=80.5n to=85.5n
if ( charge_p2 = 0 )
  let failed = 1
end
let charge_n2 = 0
meas tran charge_n2 integ i(vtopn) from=80.5n to=85.5n
if ( charge_n2 = 0 )
  let failed = 1
end
let charge_p1 = 0
meas tran charge_p1 integ i(vtopp) from=95.5n to=100.5n
if ( charge_p1 = 0 )
  let failed = 1
end
let charge_n1 = 0
meas tran charge_n1 integ i(vtopn) from=95.5n to=100.5n
if ( charge_n1 = 0 )
  let failed = 1
end

* dummy, VREFM to 0 V
let charge_p0 = 0
meas tran charge_p0 integ i(vtopp) from=110.5n to=116.5n
if ( charge_p0 = 0 )
  let failed = 1
end
let charge_n0 = 0
meas tran charge_n0 integ i(vtopn) from=110.5n to=116.5n
if ( charge_n0 = 0 )
  let failed = 1
end

* weights in farads, groups 64 to 1, then dummy
setplot new
let group = vector(8)
let qp = vector(8)
let qn = vector(8)
let qp[0] = tran1.charge_p7 / -0.824
let qn[0] = tran1.charge_n7 / -0.824
let qp[1] = tran1.charge_p6 / -0.824
let qn[1] = tran1.charge_n6 / -0.824
let qp[2] = tran1.charge_p5 / -0.824
let qn[2] = tran1.charge_n5 / -0.824
let qp[3] = tran1.charge_p4 / -0.824
let qn[3] = tran1.charge_n4 / -0.824
let qp[4] = tran1.charge_p3 / -0.824
let qn[4] = tran1.charge_n3 / -0.824
let qp[5] = tran1.charge_p2 / -0.824
let qn[5] = tran1.charge_n2 / -0.824
let qp[6] = tran1.charge_p1 / -0.824
let qn[6] = tran1.charge_n1 / -0.824
let qp[7] = tran1.charge_p0 / -0.412
let qn[7] = tran1.charge_n0 / -0.412
print qp qn
wrdata cdac_weights.txt qp qn
if ( tran1.failed = 0 )
  echo "cdac_groups = 16"
end
.endc
.end
