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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=inout}
L 7 -100 -20 -80 -20 {}
T {VIN} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VOUT dir=inout}
L 7 -100 0 -80 0 {}
T {VOUT} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
L 7 -100 20 -80 20 {}
T {CLK} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
L 7 100 -20 80 -20 {}
T {VDD} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
L 7 100 0 80 0 {}
T {VSS} 75 -4 0 1 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
