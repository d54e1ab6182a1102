v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TOP dir=inout}
L 7 -100 -90 -80 -90 {}
T {TOP} -75 -94 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VREFP dir=inout}
L 7 -100 -70 -80 -70 {}
T {VREFP} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VREFM dir=inout}
L 7 -100 -50 -80 -50 {}
T {VREFM} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREFN dir=inout}
L 7 -100 -30 -80 -30 {}
T {VREFN} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SP7 dir=in}
L 7 -100 -10 -80 -10 {}
T {SP7} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SP6 dir=in}
L 7 -100 10 -80 10 {}
T {SP6} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SP5 dir=in}
L 7 -100 30 -80 30 {}
T {SP5} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SP4 dir=in}
L 7 -100 50 -80 50 {}
T {SP4} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SP3 dir=in}
L 7 -100 70 -80 70 {}
T {SP3} -75 66 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SP2 dir=in}
L 7 -100 90 -80 90 {}
T {SP2} -75 86 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=SP1 dir=in}
L 7 100 -90 80 -90 {}
T {SP1} 75 -94 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=SN7 dir=in}
L 7 100 -70 80 -70 {}
T {SN7} 75 -74 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=SN6 dir=in}
L 7 100 -50 80 -50 {}
T {SN6} 75 -54 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SN5 dir=in}
L 7 100 -30 80 -30 {}
T {SN5} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=SN4 dir=in}
L 7 100 -10 80 -10 {}
T {SN4} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=SN3 dir=in}
L 7 100 10 80 10 {}
T {SN3} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=SN2 dir=in}
L 7 100 30 80 30 {}
T {SN2} 75 26 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=SN1 dir=in}
L 7 100 50 80 50 {}
T {SN1} 75 46 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VDD dir=inout}
L 7 100 70 80 70 {}
T {VDD} 75 66 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=VSS dir=inout}
L 7 100 90 80 90 {}
T {VSS} 75 86 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
