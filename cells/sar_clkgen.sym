v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 270 {}
T {@symname} 0 275 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CLK dir=in}
T {CLK} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VALID dir=in}
T {VALID} -95 24 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=CKC dir=out}
T {CKC} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=S7 dir=out}
T {S7} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=S6 dir=out}
T {S6} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=S5 dir=out}
T {S5} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=S4 dir=out}
T {S4} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=S3 dir=out}
T {S3} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=S2 dir=out}
T {S2} 95 124 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=S1 dir=out}
T {S1} 95 144 0 1 0.2 0.2 {}
L 4 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=S0 dir=out}
T {S0} 95 164 0 1 0.2 0.2 {}
L 4 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=DONE dir=out}
T {DONE} 95 184 0 1 0.2 0.2 {}
L 4 100 210 120 210 {}
B 5 117.5 207.5 122.5 212.5 {name=RSTL dir=out}
T {RSTL} 95 204 0 1 0.2 0.2 {}
L 4 100 230 120 230 {}
B 5 117.5 227.5 122.5 232.5 {name=VDD dir=inout}
T {VDD} 95 224 0 1 0.2 0.2 {}
L 4 100 250 120 250 {}
B 5 117.5 247.5 122.5 252.5 {name=VSS dir=inout}
T {VSS} 95 244 0 1 0.2 0.2 {}
