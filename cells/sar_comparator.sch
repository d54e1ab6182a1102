v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=CKC}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=DP}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=DM}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=VALID}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNCK1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CKC}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CKC load under 10 fF} -160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPCK1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=CKC}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {CKC load under 10 fF} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNCK2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=CKB}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l10 lab=CKD}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {drives tail and resets} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPCK2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=CKB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=CKD}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {drives tail and resets} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MTAIL L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=CKD}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {1 LSB in 1 ns, slow} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MINP L=0.3 W=13 nf=2 mult=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=INP}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l22 lab=DIP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {offset sigma 2.5 mV aim, 3.22 mV run} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MINN L=0.3 W=13 nf=2 mult=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 lab=INN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=DIN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {offset sigma 2.5 mV aim, 3.22 mV run} -160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MXNP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 320 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 440 290 0 1 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 440 350 0 1 {name=l31 lab=DIP}
C {devices/lab_pin.sym} 440 320 0 1 {name=l32 lab=VSS}
T {LVT, fast regeneration at slow} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 320 0 0 {name=MXNN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 860 290 0 1 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 860 350 0 1 {name=l35 lab=DIN}
C {devices/lab_pin.sym} 860 320 0 1 {name=l36 lab=VSS}
T {LVT, fast regeneration at slow} 680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=MXPP L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l40 lab=VDD}
T {LVT, fast regeneration at slow} 1100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MXPN L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l44 lab=VDD}
T {LVT, fast regeneration at slow} 1520 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MRON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l45 lab=CKD}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l48 lab=VDD}
T {output reset} 1940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MROP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l49 lab=CKD}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=VDD}
T {output reset} -160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MRIP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 640 0 0 {name=l53 lab=CKD}
C {devices/lab_pin.sym} 440 670 0 1 {name=l54 lab=DIP}
C {devices/lab_pin.sym} 440 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 lab=VDD}
T {integration node reset} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MRIN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 640 0 0 {name=l57 lab=CKD}
C {devices/lab_pin.sym} 860 670 0 1 {name=l58 lab=DIN}
C {devices/lab_pin.sym} 860 610 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 860 640 0 1 {name=l60 lab=VDD}
T {integration node reset} 680 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MNSETL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l62 lab=SETL}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l64 lab=VSS}
T {state-independent load} 1100 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=MPSETL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l66 lab=SETL}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l68 lab=VDD}
T {state-independent load} 1520 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNRSTL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l70 lab=RSTL}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l72 lab=VSS}
T {state-independent load} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPRSTL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 20 990 0 1 {name=l74 lab=RSTL}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 lab=VDD}
T {state-independent load} -160 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MNLPA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 960 0 0 {name=l77 lab=RSTL}
C {devices/lab_pin.sym} 440 930 0 1 {name=l78 lab=Q}
C {devices/lab_pin.sym} 440 990 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 960 0 1 {name=l80 lab=VSS}
T {holds through reset} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MNLPB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 960 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} 860 930 0 1 {name=l82 lab=Q}
C {devices/lab_pin.sym} 860 990 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 860 960 0 1 {name=l84 lab=VSS}
T {holds through reset} 680 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MPLPA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l85 lab=RSTL}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l86 lab=LP_S}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l88 lab=VDD}
T {holds through reset} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=MPLPB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l91 lab=LP_S}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l92 lab=VDD}
T {holds through reset} 1520 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNLMA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l93 lab=SETL}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l94 lab=QB}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l96 lab=VSS}
T {holds through reset} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNLMB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l98 lab=QB}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l100 lab=VSS}
T {holds through reset} -160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MPLMA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l101 lab=SETL}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l102 lab=LM_S}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l104 lab=VDD}
T {holds through reset} 260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1280 0 0 {name=MPLMB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l105 lab=Q}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l106 lab=QB}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l107 lab=LM_S}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l108 lab=VDD}
T {holds through reset} 680 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=MNDP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l109 lab=QB}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l110 lab=DP}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l112 lab=VSS}
T {drives 30 fF} 1100 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=MPDP L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l113 lab=QB}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l114 lab=DP}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l116 lab=VDD}
T {drives 30 fF} 1520 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MNDM L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l117 lab=Q}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l118 lab=DM}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l120 lab=VSS}
T {drives 30 fF} 1940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPDM L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l121 lab=Q}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l122 lab=DM}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l124 lab=VDD}
T {drives 30 fF} -160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=MNSET L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l125 lab=OUTN}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l126 lab=SET}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l128 lab=VSS}
T {low threshold, light load} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=MPSET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l129 lab=OUTN}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l130 lab=SET}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l132 lab=VDD}
T {low threshold, light load} 680 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MNRST L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l133 lab=OUTP}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l134 lab=RST}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l136 lab=VSS}
T {low threshold, light load} 1100 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1600 0 0 {name=MPRST L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l138 lab=RST}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l140 lab=VDD}
T {low threshold, light load} 1520 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MNVNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l141 lab=SET}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l142 lab=V0}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l144 lab=VSS}
T {any output low} 1940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNVNB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l145 lab=RST}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l146 lab=V0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l148 lab=VSS}
T {any output low} -160 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1920 0 0 {name=MPVNA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l149 lab=SET}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l150 lab=VN_S}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l152 lab=VDD}
T {any output low} 260 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MPVNB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l153 lab=RST}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l154 lab=V0}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l155 lab=VN_S}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l156 lab=VDD}
T {any output low} 680 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=MNV1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l157 lab=V0}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l158 lab=V1}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l160 lab=VSS}
T {delay after DP and DM} 1100 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=MPV1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l161 lab=V0}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l162 lab=V1}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l164 lab=VDD}
T {delay after DP and DM} 1520 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MNV2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l165 lab=V1}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l166 lab=V2}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l168 lab=VSS}
T {delay after DP and DM} 1940 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MPV2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l169 lab=V1}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l170 lab=V2}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l172 lab=VDD}
T {delay after DP and DM} -160 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2240 0 0 {name=MNV3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l173 lab=V2}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l174 lab=V3}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 440 2240 0 1 {name=l176 lab=VSS}
T {delay after DP and DM} 260 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2240 0 0 {name=MPV3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l177 lab=V2}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l178 lab=V3}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l180 lab=VDD}
T {delay after DP and DM} 680 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2240 0 0 {name=MNV4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l181 lab=V3}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l182 lab=V4}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l184 lab=VSS}
T {delay after DP and DM} 1100 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2240 0 0 {name=MPV4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l185 lab=V3}
C {devices/lab_pin.sym} 1700 2270 0 1 {name=l186 lab=V4}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l188 lab=VDD}
T {delay after DP and DM} 1520 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2240 0 0 {name=MNV5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l189 lab=V4}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l190 lab=VALID}
C {devices/lab_pin.sym} 2120 2270 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2120 2240 0 1 {name=l192 lab=VSS}
T {drives 40 fF} 1940 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPV5 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l193 lab=V4}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l194 lab=VALID}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l196 lab=VDD}
T {drives 40 fF} -160 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2880 0 0 {name=MRT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 2880 0 0 {name=l900 lab=CKD}
C {devices/lab_pin.sym} 440 2910 0 1 {name=l901 lab=TAIL}
C {devices/lab_pin.sym} 440 2850 0 1 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 440 2880 0 1 {name=l903 lab=VDD}
T {tail reset while CKC low} 260 2930 0 0 0.2 0.2 {}
