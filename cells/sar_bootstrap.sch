v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} -400 220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 260 0 0 {name=p5 lab=VSS}
T {Bootstrapped switch, on while CLK high} -400 0 0 0 0.2 0.2 {}
T {Clock drivers} 200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mclk1_n
W=0.7
L=0.15
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 200 0 0 {name=p6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 170 2 0 {name=p7 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 220 230 2 0 {name=p8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 2 0 {name=p9 sig_type=std_logic lab=VSS}
T {fast path to Mdown} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mclk1_p
W=1.4
L=0.15
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 200 0 0 {name=p10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 480 170 2 0 {name=p11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 230 2 0 {name=p12 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 480 200 2 0 {name=p13 sig_type=std_logic lab=VDD}
T {CLK load under 5 fF} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Mclk2_n
W=1
L=0.15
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
C {devices/lab_pin.sym} 700 200 0 0 {name=p14 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 740 170 2 0 {name=p15 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 740 230 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 200 2 0 {name=p17 sig_type=std_logic lab=VSS}
T {fanout 3} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=Mclk2_p
W=2
L=0.15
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
C {devices/lab_pin.sym} 960 200 0 0 {name=p18 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 1000 170 2 0 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 230 2 0 {name=p20 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1000 200 2 0 {name=p21 sig_type=std_logic lab=VDD}
T {fanout 3} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mclk3_n
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 200 0 0 {name=p22 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1260 170 2 0 {name=p23 sig_type=std_logic lab=clock_off}
C {devices/lab_pin.sym} 1260 230 2 0 {name=p24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 200 2 0 {name=p25 sig_type=std_logic lab=VSS}
T {drives boost reset} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mclk3_p
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 200 0 0 {name=p26 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1520 170 2 0 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 230 2 0 {name=p28 sig_type=std_logic lab=clock_off}
C {devices/lab_pin.sym} 1520 200 2 0 {name=p29 sig_type=std_logic lab=VDD}
T {drives boost reset} 1460 240 0 0 0.2 0.2 {}
T {Boost capacitor and its charge path} 200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cboost model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 3 0 {name=p30 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 200 430 1 0 {name=p31 sig_type=std_logic lab=boost_bottom}
T {10x gate load} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=Mcharge
W=2
L=0.15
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
C {devices/lab_pin.sym} 440 400 0 0 {name=p32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 480 370 2 0 {name=p33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 430 2 0 {name=p34 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 480 400 2 0 {name=p35 sig_type=std_logic lab=boost_top}
T {well follows boost_top} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Mbottom
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 400 0 0 {name=p36 sig_type=std_logic lab=clock_off}
C {devices/lab_pin.sym} 740 370 2 0 {name=p37 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 740 430 2 0 {name=p38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 2 0 {name=p39 sig_type=std_logic lab=VSS}
T {recharge within CLK low} 680 440 0 0 0.2 0.2 {}
T {Gate boost while CLK high} 200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=Mlift
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 600 0 0 {name=p40 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 220 570 2 0 {name=p41 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 220 630 2 0 {name=p42 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 600 2 0 {name=p43 sig_type=std_logic lab=boost_top}
T {gate rise under 1 ns} 160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=Mlift_off
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 600 0 0 {name=p44 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 480 570 2 0 {name=p45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 630 2 0 {name=p46 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 480 600 2 0 {name=p47 sig_type=std_logic lab=VDD}
T {holds Mlift off} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=Mlift_start
W=1
L=0.15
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
C {devices/lab_pin.sym} 700 600 0 0 {name=p48 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 740 570 2 0 {name=p49 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 740 630 2 0 {name=p50 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 740 600 2 0 {name=p51 sig_type=std_logic lab=VSS}
T {starts the boost} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=Mlift_hold
W=1
L=0.15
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
C {devices/lab_pin.sym} 960 600 0 0 {name=p52 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1000 570 2 0 {name=p53 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1000 630 2 0 {name=p54 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 1000 600 2 0 {name=p55 sig_type=std_logic lab=VSS}
T {Vgs of Mlift at VDD} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=Minput
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 600 0 0 {name=p56 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 570 2 0 {name=p57 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 630 2 0 {name=p58 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 1260 600 2 0 {name=p59 sig_type=std_logic lab=VSS}
T {boost_bottom follows VIN} 1200 640 0 0 0.2 0.2 {}
T {Gate pull-down, cascoded against the boost} 200 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mdown_cascode
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 800 0 0 {name=p60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 770 2 0 {name=p61 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 830 2 0 {name=p62 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 220 800 2 0 {name=p63 sig_type=std_logic lab=VSS}
T {keeps Vgd under 1.95 V} 160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=Mdown
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 800 0 0 {name=p64 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 480 770 2 0 {name=p65 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 480 830 2 0 {name=p66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 800 2 0 {name=p67 sig_type=std_logic lab=VSS}
T {off within 150 ps} 420 840 0 0 0.2 0.2 {}
T {Sampling switch} 200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mswitch
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1000 0 0 {name=p68 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 970 2 0 {name=p69 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 220 1030 2 0 {name=p70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 1000 2 0 {name=p71 sig_type=std_logic lab=VSS}
T {300 ohm at slow} 160 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1000 0 0 {name=Cgate_wire
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 970 3 0 {name=p72 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 460 1030 1 0 {name=p73 sig_type=std_logic lab=VSS}
T {gate wire, estimate} 420 1040 0 0 0.2 0.2 {}
