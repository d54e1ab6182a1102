sar_comparator input-referred noise
* The figure is an estimate from .noise, because ngspice devices are silent in transient.
* A copy of the input stage is biased as it is while integrating, with its outputs held at
* VDD - |Vtp|/2, and its input-referred density is integrated from 250 kHz (the 64-point
* record) up to the noise bandwidth 1/(2 T). T runs from the tail gate rising to the output
* common mode of the real cell falling by |Vtp|, where the PMOS pair starts regeneration.

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* real cell, balanced input through 100 ohm and its CDAC load
vcm cm 0 0.9
rsp cm inp 100
rsn cm inn 100
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
vck cks 0 pwl(0 0 1n 0 1.05n {vdd})
rck cks ckc 50
x1 inp inn ckc dp dm valid vdd vss sar_comparator
cdp dp 0 30f
cdm dm 0 30f
cvalid valid 0 40f

* input stage copy, sizes as in sar_comparator
* The tail gate is tied high and the reset devices are off, as during integration. The source
* resistance is noiseless here, because its noise is already in the sampled kT/C of the CDAC.
vicm icm 0 0.9
vdiff idp icm dc 0 ac 1
rip idp copy_inp 1m noisy=0
rin icm copy_inn 1m noisy=0
xtail copy_tail vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xinp copy_dip copy_inp copy_tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 mult=1 m=1
xinn copy_din copy_inn copy_tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 mult=1 m=1
xxnp copy_outn copy_outp copy_dip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xxnn copy_outp copy_outn copy_din vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xxpp copy_outn copy_outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xxpn copy_outp copy_outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xron copy_outn vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrop copy_outp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrip copy_dip vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
xrin copy_din vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
cwdip copy_dip vss 1f
cwdin copy_din vss 1f
cwoutp copy_outp vss 1.5f
cwoutn copy_outn vss 1.5f
cwtail copy_tail vss 1f

* output hold, 1 ohm noiseless sense, so v(copy_outp, copy_outn) reads the differential current
vhold hold 0 {vdd}
rsensep hold copy_outp 1 noisy=0
rsensen hold copy_outn 1 noisy=0

* PMOS pair threshold at a constant current of 100 nA W/L
* The models' own vth output swings from 0.55 V to near zero over the corners, so it is not used.
xthreshold threshold threshold vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
ithreshold threshold 0 857n

* Keep the Sparse solver: KLU breaks .noise.
.options sparse

.control
set num_threads=1
set failed = 0
set total = -1
set density = -1

* output hold from the PMOS pair threshold
op
let vtp = v(vdd) - v(threshold)
let hold = v(vdd) - vtp / 2
let start_level = v(vdd) - vtp
let half = v(vdd) / 2
set start_level = $&start_level
set half = $&half
alter vhold dc = $&hold
op

* check a balanced, saturated input pair
let gm = @m.xinp.msky130_fd_pr__nfet_01v8[gm]
let kelvin = @rsensep[temp] - const.kelvin
set gm = $&gm
set kelvin = $&kelvin
if abs(v(copy_dip) - v(copy_din)) > 1e-6
  set failed = 1
end
if @m.xinp.msky130_fd_pr__nfet_01v8[vds] < @m.xinp.msky130_fd_pr__nfet_01v8[vdsat]
  set failed = 1
end

* integration window of the real cell
tran 1p 1.6n
let outcm = (v(x1.outp) + v(x1.outn)) / 2
let tgate = -1
let tstart = -1
meas tran tgate when v(x1.ckd)=$half rise=1
meas tran tstart when outcm=$start_level fall=1
let window = tstart - tgate
if tgate <= 0
  set failed = 1
end
if window <= 0
  set failed = 1
  let window = 1e-9
end
set window = $&window

* input-referred noise up to the noise bandwidth
let bandwidth = 1 / (2 * window)
noise v(copy_outp, copy_outn) vdiff dec 50 250k $&bandwidth
let total = inoise_total
set total = $&total
setplot previous
let density = inoise_spectrum[length(inoise_spectrum) - 1]
set density = $&density

* hand estimate, gamma = 1
let hand = sqrt(2 * 4 * const.boltz * $kelvin / $gm / (2 * $window))

if $total <= 0
  set failed = 1
end
if $density <= 0
  set failed = 1
end

if $failed = 0
  let window_ps = $window * 1e12
  let gm_ms = $gm * 1e3
  let density_nv = $density * 1e9
  let noise_uv = $total * 1e6
  let hand_uv = hand * 1e6
  echo "integration_ps = $&window_ps"
  echo "gm_pair_ms = $&gm_ms"
  echo "density_nv_rthz = $&density_nv"
  echo "noise_hand_uv_rms = $&hand_uv"
  echo "noise_uv_rms = $&noise_uv"
end
.endc
.end
