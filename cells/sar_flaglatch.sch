v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar8 flag latch} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=TOUT}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=CKC}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=RSTL}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=F}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {Set wins over reset, which is harmless because CKC is low whenever RSTL is high.} 0 -220 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input, under 5 fF} 60 150 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 400 100 0 0 {name=l5 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 440 130 0 1 {name=l6 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 440 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input, under 5 fF} 380 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MP3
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
C {devices/lab_pin.sym} 720 100 0 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 760 130 0 1 {name=l10 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 760 70 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {input, under 5 fF} 700 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MN1
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l13 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l14 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l15 sig_type=std_logic lab=SETB_n1}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {stack of three, fast set} 1020 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MN2
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l17 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l18 sig_type=std_logic lab=SETB_n1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l19 sig_type=std_logic lab=SETB_n2}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stack of three, fast set} 1340 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MN3
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l22 sig_type=std_logic lab=SETB_n2}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stack of three, fast set} 1660 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=MP4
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
C {devices/lab_pin.sym} 2000 100 0 0 {name=l25 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l26 sig_type=std_logic lab=RSTLB}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input, min} 1980 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=MN4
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
C {devices/lab_pin.sym} 2320 100 0 0 {name=l29 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 2360 70 0 1 {name=l30 sig_type=std_logic lab=RSTLB}
C {devices/lab_pin.sym} 2360 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {input, min} 2300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=MP5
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
C {devices/lab_pin.sym} 80 360 0 0 {name=l33 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 120 390 0 1 {name=l34 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 120 330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 360 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {set in two gates} 60 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 360 0 0 {name=MP6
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
C {devices/lab_pin.sym} 400 360 0 0 {name=l37 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 440 390 0 1 {name=l38 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 440 330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 360 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {set in two gates} 380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MN5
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
C {devices/lab_pin.sym} 720 360 0 0 {name=l41 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 760 330 0 1 {name=l42 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 760 390 0 1 {name=l43 sig_type=std_logic lab=FLAG_n1}
C {devices/lab_pin.sym} 760 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {set in two gates} 700 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 360 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1040 360 0 0 {name=l45 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l46 sig_type=std_logic lab=FLAG_n1}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {set in two gates} 1020 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 360 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1360 360 0 0 {name=l49 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l50 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 360 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {set in two gates} 1340 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=MP8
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
C {devices/lab_pin.sym} 1680 360 0 0 {name=l53 sig_type=std_logic lab=RSTLB}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l54 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {set in two gates} 1660 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 360 0 0 {name=MN7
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
C {devices/lab_pin.sym} 2000 360 0 0 {name=l57 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 2040 330 0 1 {name=l58 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l59 sig_type=std_logic lab=FLAGB_n1}
C {devices/lab_pin.sym} 2040 360 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {set in two gates} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 360 0 0 {name=MN8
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
C {devices/lab_pin.sym} 2320 360 0 0 {name=l61 sig_type=std_logic lab=RSTLB}
C {devices/lab_pin.sym} 2360 330 0 1 {name=l62 sig_type=std_logic lab=FLAGB_n1}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 360 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {set in two gates} 2300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MP9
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
C {devices/lab_pin.sym} 80 620 0 0 {name=l65 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 120 650 0 1 {name=l66 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 120 590 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 620 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {back-end input, 10 fF} 60 670 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 400 620 0 0 {name=l69 sig_type=std_logic lab=FLAGB}
C {devices/lab_pin.sym} 440 590 0 1 {name=l70 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 440 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 620 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {back-end input, 10 fF} 380 670 0 0 0.25 0.25 {}
