v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar8 bit latch} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=DP}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=DM}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=VALID}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=RSTL}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=BP}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=BM}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
T {The decision latch follows DP and DM while S and VALID are high, so a late decision still lands.} 0 -220 0 0 0.3 0.3 {}
T {Outputs are gated by the loaded bit, so both are low until the first load and during reset.} 0 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=LOADB}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input, min} 60 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 100 0 0 {name=l5 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 440 130 0 1 {name=l6 sig_type=std_logic lab=LOADB}
C {devices/lab_pin.sym} 440 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input, min} 380 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 100 0 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 760 70 0 1 {name=l10 sig_type=std_logic lab=LOADB}
C {devices/lab_pin.sym} 760 130 0 1 {name=l11 sig_type=std_logic lab=LOADB_n1}
C {devices/lab_pin.sym} 760 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input, min} 700 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l13 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l14 sig_type=std_logic lab=LOADB_n1}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input, min} 1020 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MP3
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
pd=3.18
as=0.377
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l17 sig_type=std_logic lab=LOADB}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l18 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives three gates} 1340 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MN3
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l21 sig_type=std_logic lab=LOADB}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l22 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives three gates} 1660 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l25 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l26 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input, min} 1980 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 100 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l29 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 2360 130 0 1 {name=l30 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2360 70 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {input, min} 2300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MN4
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 360 0 0 {name=l33 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 120 330 0 1 {name=l34 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 120 390 0 1 {name=l35 sig_type=std_logic lab=SETB_n1}
C {devices/lab_pin.sym} 120 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {input, min} 60 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MN5
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 360 0 0 {name=l37 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 440 330 0 1 {name=l38 sig_type=std_logic lab=SETB_n1}
C {devices/lab_pin.sym} 440 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {input, min} 380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 360 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 360 0 0 {name=l41 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 760 390 0 1 {name=l42 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 760 330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 360 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {input, min} 700 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 360 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l45 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l46 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {input, min} 1020 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 360 0 0 {name=MN6
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l49 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l50 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l51 sig_type=std_logic lab=CLRB_n1}
C {devices/lab_pin.sym} 1400 360 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {input, min} 1340 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MN7
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l53 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l54 sig_type=std_logic lab=CLRB_n1}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {input, min} 1660 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 360 0 0 {name=MP8
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l57 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l58 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 2040 330 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 360 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {decision latch} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 360 0 0 {name=MP9
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l61 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l62 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 2360 330 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 360 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {decision latch} 2300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MN8
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 620 0 0 {name=l65 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 120 590 0 1 {name=l66 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 120 650 0 1 {name=l67 sig_type=std_logic lab=DATA_n1}
C {devices/lab_pin.sym} 120 620 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {decision latch} 60 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 620 0 0 {name=MN9
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 620 0 0 {name=l69 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 440 590 0 1 {name=l70 sig_type=std_logic lab=DATA_n1}
C {devices/lab_pin.sym} 440 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 620 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {decision latch} 380 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 620 0 0 {name=MP10
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 620 0 0 {name=l73 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 760 650 0 1 {name=l74 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 760 590 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 620 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {decision latch} 700 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 620 0 0 {name=MP11
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l77 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1080 650 0 1 {name=l78 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 620 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {decision latch} 1020 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 620 0 0 {name=MN10
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 620 0 0 {name=l81 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l82 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 1400 650 0 1 {name=l83 sig_type=std_logic lab=DATAB_n1}
C {devices/lab_pin.sym} 1400 620 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {decision latch} 1340 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 620 0 0 {name=MN11
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l85 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l86 sig_type=std_logic lab=DATAB_n1}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {decision latch} 1660 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 620 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l89 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 2040 590 0 1 {name=l90 sig_type=std_logic lab=LOADEDB}
C {devices/lab_pin.sym} 2040 650 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 620 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {loaded latch, min} 1980 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 620 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l93 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 2360 590 0 1 {name=l94 sig_type=std_logic lab=LOADEDB}
C {devices/lab_pin.sym} 2360 650 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 620 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {loaded latch, min} 2300 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MP12
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 880 0 0 {name=l97 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 120 910 0 1 {name=l98 sig_type=std_logic lab=LOADEDB}
C {devices/lab_pin.sym} 120 850 0 1 {name=l99 sig_type=std_logic lab=LOADEDB_p1}
C {devices/lab_pin.sym} 120 880 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {loaded latch, min} 60 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MP13
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 880 0 0 {name=l101 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 440 910 0 1 {name=l102 sig_type=std_logic lab=LOADEDB_p1}
C {devices/lab_pin.sym} 440 850 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {loaded latch, min} 380 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 880 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 880 0 0 {name=l105 sig_type=std_logic lab=LOADEDB}
C {devices/lab_pin.sym} 760 850 0 1 {name=l106 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 760 910 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {loaded latch, min} 700 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 880 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l109 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l110 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 1080 910 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {loaded latch, min} 1020 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 880 0 0 {name=MP14
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 880 0 0 {name=l113 sig_type=std_logic lab=LOADEDB}
C {devices/lab_pin.sym} 1400 910 0 1 {name=l114 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l115 sig_type=std_logic lab=LOADED_p1}
C {devices/lab_pin.sym} 1400 880 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {loaded latch, min} 1340 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 880 0 0 {name=MP15
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l117 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 1720 910 0 1 {name=l118 sig_type=std_logic lab=LOADED_p1}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {loaded latch, min} 1660 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 880 0 0 {name=MP16
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 880 0 0 {name=l121 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 2040 910 0 1 {name=l122 sig_type=std_logic lab=BPB}
C {devices/lab_pin.sym} 2040 850 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 880 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {drives output inverter} 1980 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 880 0 0 {name=MP17
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 880 0 0 {name=l125 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 2360 910 0 1 {name=l126 sig_type=std_logic lab=BPB}
C {devices/lab_pin.sym} 2360 850 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 880 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {drives output inverter} 2300 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MN16
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l129 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l130 sig_type=std_logic lab=BPB}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l131 sig_type=std_logic lab=BPB_n1}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {drives output inverter} 60 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1140 0 0 {name=MN17
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l133 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l134 sig_type=std_logic lab=BPB_n1}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {drives output inverter} 380 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1140 0 0 {name=MP18
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l137 sig_type=std_logic lab=BPB}
C {devices/lab_pin.sym} 760 1170 0 1 {name=l138 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1140 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {two CDAC inputs, 20 fF} 700 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1140 0 0 {name=MN18
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1140 0 0 {name=l141 sig_type=std_logic lab=BPB}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l142 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1080 1170 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1140 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {two CDAC inputs, 20 fF} 1020 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1140 0 0 {name=MP19
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1140 0 0 {name=l145 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l146 sig_type=std_logic lab=BMB}
C {devices/lab_pin.sym} 1400 1110 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 1140 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {drives output inverter} 1340 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1140 0 0 {name=MP20
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l149 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l150 sig_type=std_logic lab=BMB}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {drives output inverter} 1660 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1140 0 0 {name=MN19
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1140 0 0 {name=l153 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 2040 1110 0 1 {name=l154 sig_type=std_logic lab=BMB}
C {devices/lab_pin.sym} 2040 1170 0 1 {name=l155 sig_type=std_logic lab=BMB_n1}
C {devices/lab_pin.sym} 2040 1140 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {drives output inverter} 1980 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1140 0 0 {name=MN20
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1140 0 0 {name=l157 sig_type=std_logic lab=LOADED}
C {devices/lab_pin.sym} 2360 1110 0 1 {name=l158 sig_type=std_logic lab=BMB_n1}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1140 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {drives output inverter} 2300 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MP21
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l161 sig_type=std_logic lab=BMB}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l162 sig_type=std_logic lab=BM}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {two CDAC inputs, 20 fF} 60 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MN21
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l165 sig_type=std_logic lab=BMB}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l166 sig_type=std_logic lab=BM}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {two CDAC inputs, 20 fF} 380 1450 0 0 0.25 0.25 {}
