v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=M}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=S}
C {opin.sym} -300 -340 0 0 {name=p3 lab=POS}
C {opin.sym} -300 -310 0 0 {name=p4 lab=NEG}
C {opin.sym} -300 -280 0 0 {name=p5 lab=DUM}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
T {POS = M and not S, NEG = M and S, DUM = not M. Each output's pull-down gate runs two inverters behind its pull-up gate, so a line only starts to fall after the lines that rise have started, and then falls softly. A cell's new switch is on before its old one lets go.} -300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -100 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=SB}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=S}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VDD}
T {hvt for every PMOS: a 3 um pfet_01v8 at L=0.15 leaks 115 nA at ff and 85 C} -130 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=SB}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=S}
C {lab_pin.sym} -180 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=POSB}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=M}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=POSB}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l17 lab=POSB}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=M}
C {lab_pin.sym} 120 130 0 1 {name=l19 lab=XA}
C {lab_pin.sym} 120 100 0 1 {name=l20 lab=VSS}
T {stack doubled for an equal pull-down} 170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l21 lab=XA}
C {lab_pin.sym} 80 300 0 0 {name=l22 lab=SB}
C {lab_pin.sym} 120 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=NEGB}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=M}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -100 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l29 lab=NEGB}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=S}
C {lab_pin.sym} 820 -70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=NEGB}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=M}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=XB}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=XB}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=S}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 600 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l41 lab=POSC}
C {lab_pin.sym} 80 600 0 0 {name=l42 lab=POSB}
C {lab_pin.sym} 120 630 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l44 lab=VDD}
T {L=1 on the slow side of each inverter: the pull-down gate rises about 0.7 ns late at ss, after the other line has risen, and falls at once} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNC1 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l45 lab=POSC}
C {lab_pin.sym} 80 800 0 0 {name=l46 lab=POSB}
C {lab_pin.sym} 120 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=MPC2 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=POSD}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=POSC}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l53 lab=POSD}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=POSC}
C {lab_pin.sym} 320 830 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 600 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=NEGC}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=NEGB}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNE1 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l61 lab=NEGC}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=NEGB}
C {lab_pin.sym} 620 830 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=MPE2 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l65 lab=NEGD}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=NEGC}
C {lab_pin.sym} 820 630 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l69 lab=NEGD}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=NEGC}
C {lab_pin.sym} 820 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 600 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l73 lab=MC}
C {lab_pin.sym} 1080 600 0 0 {name=l74 lab=M}
C {lab_pin.sym} 1120 630 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1120 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNF1 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l77 lab=MC}
C {lab_pin.sym} 1080 800 0 0 {name=l78 lab=M}
C {lab_pin.sym} 1120 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 800 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 600 0 0 {name=MPF2 L=1.0 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l81 lab=MD}
C {lab_pin.sym} 1280 600 0 0 {name=l82 lab=MC}
C {lab_pin.sym} 1320 630 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1320 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l85 lab=MD}
C {lab_pin.sym} 1280 800 0 0 {name=l86 lab=MC}
C {lab_pin.sym} 1320 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -100 0 0 {name=MPP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l89 lab=POS}
C {lab_pin.sym} 1080 -100 0 0 {name=l90 lab=POSB}
C {lab_pin.sym} 1120 -70 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1120 -100 0 1 {name=l92 lab=VDD}
T {strong pull-up: 16 cells of bit 4 load a line with about 110 fF} 1170 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l93 lab=POS}
C {lab_pin.sym} 1080 100 0 0 {name=l94 lab=POSD}
C {lab_pin.sym} 1120 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l96 lab=VSS}
T {weak pull-down, about a tenth of the pull-up, so the line falls last} 1170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -100 0 0 {name=MPN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l97 lab=NEG}
C {lab_pin.sym} 1380 -100 0 0 {name=l98 lab=NEGB}
C {lab_pin.sym} 1420 -70 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1420 -100 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l101 lab=NEG}
C {lab_pin.sym} 1380 100 0 0 {name=l102 lab=NEGD}
C {lab_pin.sym} 1420 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -100 0 0 {name=MPD L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l105 lab=DUM}
C {lab_pin.sym} 1680 -100 0 0 {name=l106 lab=M}
C {lab_pin.sym} 1720 -70 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1720 -100 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l109 lab=DUM}
C {lab_pin.sym} 1680 100 0 0 {name=l110 lab=MD}
C {lab_pin.sym} 1720 130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l112 lab=VSS}
