cdac top-plate capacitance

* Run by hand with the kit's model header and the CDAC netlist included, at tt it gives the
* Ctot of kref = 1 + Cp/Ctot (1.198 pF with build/sar_cdac.spice).

* supplies and references, every bottom plate at VREFM
vdd vdd 0 {vdd}
vrefp refp 0 {0.8*1.028}
vrefm refm 0 {0.4*1.028}
vtop top 0 dc 0.9 ac 1
xdac top refp refm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sar_cdac

* capacitance from the current at 1 MHz
.ac lin 1 1e6 1e6
.control
set num_threads=1
run
let ctot_pf = -imag(i(vtop)) / (2 * pi * 1e6) * 1e12
print ctot_pf
.endc
.end
