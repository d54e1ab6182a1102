* sar_comparator in the form that extraction writes, a hand-written case
* Devices are numbered, nets are lower case, each input finger is its own device with either
* end named first, a dummy sits on the supply, and wiring capacitors reach the VALID port and
* an inner net of the VALID chain.
.subckt sar_comparator INP INN CKC DP DM VALID VDD VSS
X0 ckb CKC VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 VDD CKC ckb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X3 VDD ckb ckd VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X4 tail ckd VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X5 VSS ckd tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X6 tail INP dip VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.3
X7 dip INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.3
X8 din INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.3
X9 tail INN din VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.3
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=6.79 as=0.94 ps=6.79 w=6.5 l=0.3
X11 dip outp outn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X12 outp outn din VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X13 outn outp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X14 VDD outn outp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X15 VDD ckd outn VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X16 outp ckd VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 dip ckd VDD VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X18 VDD ckd din VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X19 VDD ckd tail VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X20 v0 outp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X21 VALID v0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X22 DP outn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X23 DM outp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 INP tail 4.5e-16
Cw1 INN tail 4.2e-16
Cw2 outp v0 6.0e-17
Cw3 VALID outp 1.05e-18
Cw4 ckd outp 2.5e-16
Cw5 ckd outn 2.5e-16
Cw6 VSS tail 2.2e-15
.ends sar_comparator
