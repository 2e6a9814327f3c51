v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling and bias} -100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l1 lab=GP}
C {lab_pin.sym} 0 -470 0 1 {name=l2 lab=INP}
T {2.07 pF, large against the pair's gate, bottom plate on the pin} 30 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=GN}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=INN}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R1 W=0.69 L=11.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -530 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 300 -470 0 1 {name=l6 lab=GP}
C {lab_pin.sym} 280 -500 0 0 {name=l7 lab=VSS}
T {6 kohm, far above the 50 ohm source} 330 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=0.69 L=11.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 300 -170 0 1 {name=l9 lab=GN}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -560 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -590 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 670 -530 0 1 {name=l12 lab=GP}
C {lab_pin.sym} 630 -560 0 0 {name=l13 lab=FC}
C {lab_pin.sym} 670 -560 0 1 {name=l14 lab=VSS}
T {fast-charge short across R1, n side for the low range} 720 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -440 0 0 {name=M6 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -410 0 1 {name=l15 lab=GP}
C {lab_pin.sym} 670 -470 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 630 -440 0 0 {name=l17 lab=FCB}
C {lab_pin.sym} 670 -440 0 1 {name=l18 lab=VDD}
T {lvt p side still conducts with VIN near 1.2 V} 720 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -260 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -290 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 670 -230 0 1 {name=l20 lab=GN}
C {lab_pin.sym} 630 -260 0 0 {name=l21 lab=FC}
C {lab_pin.sym} 670 -260 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -140 0 0 {name=M8 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -110 0 1 {name=l23 lab=GN}
C {lab_pin.sym} 670 -170 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 630 -140 0 0 {name=l25 lab=FCB}
C {lab_pin.sym} 670 -140 0 1 {name=l26 lab=VDD}
T {pair, loads and tail} 1100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -550 0 0 {name=R3 W=5.73 L=1.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -580 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1200 -520 0 1 {name=l28 lab=OUTP}
C {lab_pin.sym} 1180 -550 0 0 {name=l29 lab=VSS}
T {182 ohm, outputs near 1.44 V at 2 mA} 1230 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -550 0 0 {name=R4 W=5.73 L=1.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1550 -580 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1550 -520 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1530 -550 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=M1 L=0.15 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 1220 -320 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 1180 -350 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 1220 -350 0 1 {name=l36 lab=VSS}
T {gm near 27 mS a side at 2 mA, moderate inversion} 1270 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -350 0 0 {name=M2 L=0.15 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -380 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 1570 -320 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 1530 -350 0 0 {name=l39 lab=GN}
C {lab_pin.sym} 1570 -350 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -150 0 0 {name=M3 L=0.5 W=4 nf=1 mult=80
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 1400 -120 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1360 -150 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1400 -150 0 1 {name=l44 lab=VSS}
T {80 NB units for 4 mA} 1450 -170 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -540 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -510 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=VIN}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=FC}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=FCB}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
