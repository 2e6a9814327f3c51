v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling and gate bias} -100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 0 -470 0 1 {name=l2 lab=AP}
T {1.53 pF, small to limit the charge restored at wake-up, bottom plate on the buffer side} 30 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=XN}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=AN}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R1 W=1.41 L=7.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -530 0 1 {name=l5 lab=VG}
C {lab_pin.sym} 300 -470 0 1 {name=l6 lab=XP}
C {lab_pin.sym} 280 -500 0 0 {name=l7 lab=VSS}
T {RG, 2 kohm, 20 times the filter input} 330 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=1.41 L=7.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=l8 lab=VG}
C {lab_pin.sym} 300 -170 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -560 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -590 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 670 -530 0 1 {name=l12 lab=XP}
C {lab_pin.sym} 630 -560 0 0 {name=l13 lab=FC}
C {lab_pin.sym} 670 -560 0 1 {name=l14 lab=VSS}
T {fast-charge short across RG} 720 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -440 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -410 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 670 -470 0 1 {name=l16 lab=VG}
C {lab_pin.sym} 630 -440 0 0 {name=l17 lab=FCB}
C {lab_pin.sym} 670 -440 0 1 {name=l18 lab=VG}
T {n-well on VG, because the cell has no VDD} 720 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -260 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -290 0 1 {name=l19 lab=VG}
C {lab_pin.sym} 670 -230 0 1 {name=l20 lab=XN}
C {lab_pin.sym} 630 -260 0 0 {name=l21 lab=FC}
C {lab_pin.sym} 670 -260 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -140 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -110 0 1 {name=l23 lab=XN}
C {lab_pin.sym} 670 -170 0 1 {name=l24 lab=VG}
C {lab_pin.sym} 630 -140 0 0 {name=l25 lab=FCB}
C {lab_pin.sym} 670 -140 0 1 {name=l26 lab=VG}
T {stage 1} 1100 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=R10 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 1200 -470 0 1 {name=l28 lab=A0}
C {lab_pin.sym} 1180 -500 0 0 {name=l29 lab=VSS}
T {331 ohm at the generator's 5.73 um width, 5% low against the extracted plate and wiring capacitance} 1230 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -500 0 0 {name=C10 model=cap_mim_m3_1 W=10.78 L=10.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -530 0 1 {name=l30 lab=XP}
C {lab_pin.sym} 1380 -470 0 1 {name=l31 lab=A0}
T {239 fF, 2.0 GHz with 331 ohm} 1410 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 -500 0 0 {name=R11 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -530 0 1 {name=l32 lab=XP}
C {lab_pin.sym} 1650 -470 0 1 {name=l33 lab=A1}
C {lab_pin.sym} 1630 -500 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 -500 0 0 {name=C11 model=cap_mim_m3_1 W=10.78 L=10.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 1830 -530 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 1830 -470 0 1 {name=l36 lab=A1}
C {sky130_fd_pr/res_high_po.sym} 2100 -500 0 0 {name=R12 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -530 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 2100 -470 0 1 {name=l38 lab=A2}
C {lab_pin.sym} 2080 -500 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -500 0 0 {name=C12 model=cap_mim_m3_1 W=10.78 L=10.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -530 0 1 {name=l40 lab=XN}
C {lab_pin.sym} 2280 -470 0 1 {name=l41 lab=A2}
C {sky130_fd_pr/res_high_po.sym} 2550 -500 0 0 {name=R13 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 -530 0 1 {name=l42 lab=XN}
C {lab_pin.sym} 2550 -470 0 1 {name=l43 lab=A3}
C {lab_pin.sym} 2530 -500 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2730 -500 0 0 {name=C13 model=cap_mim_m3_1 W=10.78 L=10.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 2730 -530 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 2730 -470 0 1 {name=l46 lab=A3}
T {stage 2} 1100 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R14 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l47 lab=A0}
C {lab_pin.sym} 1200 30 0 1 {name=l48 lab=IP}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=VSS}
T {331 ohm at the generator's 5.73 um width, 5% low against the extracted plate and wiring capacitance} 1230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=C14 model=cap_mim_m3_1 W=8.56 L=8.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l50 lab=A1}
C {lab_pin.sym} 1380 30 0 1 {name=l51 lab=IP}
T {152 fF, 3.2 GHz with 331 ohm} 1410 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 0 0 0 {name=R15 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -30 0 1 {name=l52 lab=A1}
C {lab_pin.sym} 1650 30 0 1 {name=l53 lab=QP}
C {lab_pin.sym} 1630 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 0 0 0 {name=C15 model=cap_mim_m3_1 W=8.56 L=8.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 1830 -30 0 1 {name=l55 lab=A2}
C {lab_pin.sym} 1830 30 0 1 {name=l56 lab=QP}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R16 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l57 lab=A2}
C {lab_pin.sym} 2100 30 0 1 {name=l58 lab=IN}
C {lab_pin.sym} 2080 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=C16 model=cap_mim_m3_1 W=8.56 L=8.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 1 {name=l60 lab=A3}
C {lab_pin.sym} 2280 30 0 1 {name=l61 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 2550 0 0 0 {name=R17 W=5.73 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 -30 0 1 {name=l62 lab=A3}
C {lab_pin.sym} 2550 30 0 1 {name=l63 lab=QN}
C {lab_pin.sym} 2530 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2730 0 0 0 {name=C17 model=cap_mim_m3_1 W=8.56 L=8.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 2730 -30 0 1 {name=l65 lab=A0}
C {lab_pin.sym} 2730 30 0 1 {name=l66 lab=QN}
T {I+ and Q+ inputs of stage 1 both on XP, so Q lags I by 90 degrees} 1100 450 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=AP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=AN}
C {opin.sym} -400 -540 0 0 {name=p3 lab=IP}
C {opin.sym} -400 -510 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=QP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=QN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VG}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=FC}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=FCB}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
