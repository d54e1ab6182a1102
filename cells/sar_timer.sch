v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=CKC}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=TSEL1}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=TSEL0}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=TOUT}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNCK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CKC}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CKC load under 5 fF} -160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPCK1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=CKC}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {CKC load under 5 fF} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MNCK2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=CKB}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l10 lab=CKD}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {TOUT clear under 0.3 ns} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPCK2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=CKB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=CKD}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {drives ramp switches} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MNSEL1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=TSEL1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {rail drive, no bias} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPSEL1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=TSEL1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {rail drive, no bias} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNSAA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 lab=TSEL1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=ENA}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 lab=ENA_S}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {off only for 11} -160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MNSAB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 320 0 0 {name=l29 lab=TSEL0}
C {devices/lab_pin.sym} 440 290 0 1 {name=l30 lab=ENA_S}
C {devices/lab_pin.sym} 440 350 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 320 0 1 {name=l32 lab=VSS}
T {off only for 11} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MPSAA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 0 {name=l33 lab=TSEL1}
C {devices/lab_pin.sym} 860 350 0 1 {name=l34 lab=ENA}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 860 320 0 1 {name=l36 lab=VDD}
T {off only for 11} 680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPSAB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l37 lab=TSEL0}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l38 lab=ENA}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l40 lab=VDD}
T {off only for 11} 1100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=MNSCA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l41 lab=TSEL1}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l42 lab=ENC}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l44 lab=VSS}
T {on only for 00} 1520 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=MNSCB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l45 lab=TSEL0}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l46 lab=ENC}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l48 lab=VSS}
T {on only for 00} 1940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPSCA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l49 lab=TSEL1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 lab=ENC_S}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=VDD}
T {on only for 00} -160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPSCB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 640 0 0 {name=l53 lab=TSEL0}
C {devices/lab_pin.sym} 440 670 0 1 {name=l54 lab=ENC}
C {devices/lab_pin.sym} 440 610 0 1 {name=l55 lab=ENC_S}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 lab=VDD}
T {on only for 00} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MPRE L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 640 0 0 {name=l57 lab=CKD}
C {devices/lab_pin.sym} 860 670 0 1 {name=l58 lab=RAMP}
C {devices/lab_pin.sym} 860 610 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 860 640 0 1 {name=l60 lab=VDD}
T {full precharge in 0.8 ns} 680 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 640 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l61 lab=CKD}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l62 lab=FOOT}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l64 lab=VSS}
T {LVT switch, small drop} 1100 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 640 0 0 {name=MSTV0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l66 lab=RAMP}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l67 lab=FOOT}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l68 lab=VSS}
T {always on, LVT tracks latch} 1520 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=MSTVA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l69 lab=ENA}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l70 lab=RAMP}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l71 lab=FOOT}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l72 lab=VSS}
T {on unless 11} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MSTVB L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l73 lab=ENB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=RAMP}
C {devices/lab_pin.sym} 20 990 0 1 {name=l75 lab=FOOT}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {on for 00 and 01, long: 01 late} -160 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 960 0 0 {name=MSTVC L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 960 0 0 {name=l77 lab=ENC}
C {devices/lab_pin.sym} 440 930 0 1 {name=l78 lab=RAMP}
C {devices/lab_pin.sym} 440 990 0 1 {name=l79 lab=FOOT}
C {devices/lab_pin.sym} 440 960 0 1 {name=l80 lab=VSS}
T {long: 00 mid-window at flag edge} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MCRAMP L=4 W=7.9 nf=1 mult=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 nrd=0.0367 nrs=0.0367 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 960 0 0 {name=l81 lab=RAMP}
C {devices/lab_pin.sym} 860 930 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 860 990 0 1 {name=l900 lab=VSS}
C {devices/lab_pin.sym} 860 960 0 1 {name=l901 lab=VSS}
T {MOS ramp cap, follows oxide} 680 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 960 0 0 {name=MNTHR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l83 lab=RAMP}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l84 lab=RAMPB}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l86 lab=VSS}
T {LVT threshold, tracks latch} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=MPTHR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l87 lab=RAMP}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l88 lab=RAMPB}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l90 lab=VDD}
T {ramp threshold} 1520 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 960 0 0 {name=MNOA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l91 lab=RAMPB}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l92 lab=TN}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l93 lab=TN_S}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l94 lab=VSS}
T {AND with CKC} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MNOB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l95 lab=CKD}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l96 lab=TN_S}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l98 lab=VSS}
T {AND with CKC} -160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MPOA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l99 lab=RAMPB}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l100 lab=TN}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l102 lab=VDD}
T {AND with CKC} 260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1280 0 0 {name=MPOB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l103 lab=CKD}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l104 lab=TN}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l106 lab=VDD}
T {TOUT clear under 0.3 ns} 680 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1280 0 0 {name=MNOUT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l107 lab=TN}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l108 lab=TOUT}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l110 lab=VSS}
T {drives 25 fF} 1100 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=MPOUT L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l111 lab=TN}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l112 lab=TOUT}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l114 lab=VDD}
T {drives 25 fF} 1520 1330 0 0 0.2 0.2 {}
