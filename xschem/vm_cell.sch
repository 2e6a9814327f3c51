v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=GP}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=GN}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=POS}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=NEG}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=DUM}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=SUMP}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=SUMN}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=TAP}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MGP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {30 uA at VG near 0.83 V, 0.15 V overdrive; L=0.15 for a small gate load on the filter} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MGN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
T {matches MGP} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=CP}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {cascode holds the gm drain near 0.42 V in every steering state} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=CN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VCAS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {matches MCP} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -200 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l17 lab=SUMP}
C {lab_pin.sym} -220 -200 0 0 {name=l18 lab=POS}
C {lab_pin.sym} -180 -170 0 1 {name=l19 lab=CP}
C {lab_pin.sym} -180 -200 0 1 {name=l20 lab=VSS}
T {W=1 keeps the switch source above 0.76 V at ss, and the summing node under 1 fF a switch} -130 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=SUMN}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=NEG}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=CP}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MSP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=TAP}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=DUM}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=CP}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l29 lab=SUMN}
C {lab_pin.sym} 380 -200 0 0 {name=l30 lab=POS}
C {lab_pin.sym} 420 -170 0 1 {name=l31 lab=CN}
C {lab_pin.sym} 420 -200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=SUMP}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=NEG}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=CN}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MSN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=TAP}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=DUM}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=CN}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=VSS}
T {POS steers the branches straight, NEG crosses them, DUM parks both at the centre tap} -200 -300 0 0 0.2 0.2 {}
