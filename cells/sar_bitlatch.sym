v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 110 {}
T {@symname} 0 115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=DP dir=in}
T {DP} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=DM dir=in}
T {DM} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=S dir=in}
T {S} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VALID dir=in}
T {VALID} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=RSTL dir=in}
T {RSTL} -95 84 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=BP dir=out}
T {BP} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=BM dir=out}
T {BM} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VDD dir=inout}
T {VDD} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
T {VSS} 95 64 0 1 0.2 0.2 {}
