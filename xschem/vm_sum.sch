v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=SUMN}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=TAP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=NB}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RLP W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SUMP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RL 190 ohm: 3.72 mA of the array drops 0.35 V, summing nodes near 1.45 V} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RLN W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=SUMN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RDP W=2.85 L=2.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=SUMP}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=TAP}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=VSS}
T {RD 450 ohm, 2.25 RL: lower keeps DUM up for the off cells' cascodes, higher loads the output less} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RDN W=2.85 L=2.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l10 lab=SUMN}
C {lab_pin.sym} 400 330 0 1 {name=l11 lab=TAP}
C {lab_pin.sym} 380 300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MFP L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=SUMP}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VSS}
T {lvt follower, Vgs near 0.68 V at 0.8 mA with body effect} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MFN L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SUMN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSP L=0.5 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VSS}
T {16 NB units, 0.8 mA} 870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSN L=0.5 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
