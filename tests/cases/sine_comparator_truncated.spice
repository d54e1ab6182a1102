* sar_comparator cut short
.subckt sar_comparator INP INN CKC DP DM VALID VDD VSS
*.ipin INP
*.ipin INN
*.ipin CKC
*.opin DP
*.opin DM
*.opin VALID
*.iopin VDD
*.iopin VSS
XMNCK1 CKB CKC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMPCK1 CKB CKC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMNCK2 CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPCK2 CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0
+ sd=0 mult=1 m=1
XMTAIL TAIL CKD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0
+ sd=0 mult=1 m=1
XMINP DIP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0
+ sd=0 mult=1 m=1
XMINN DIN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0446 nrs=0.0446 sa=0 sb=0
+ sd=0 mult=1 m=1
XMXNP OUTN OUTP DIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0
+ sb=0 sd=0 mult=1 m=1
XMXNN OUTP OUTN DIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0
+ sb=0 sd=0 mult=1 m=1
XMXPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0
+ sb=0 sd=0 mult=1 m=1
XMXPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0
+ sb=0 sd=0 mult=1 m=1
XMRON OUTN CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMROP OUTP CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMRIP DIP CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0
+ sd=0 mult=1 m=1
XMRIN DIN CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0
+ sd=0 mult=1 m=1
