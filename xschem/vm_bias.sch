v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffers, fast-charge timer, FC and FCB} -100 -1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1700 0 0 {name=M1 L=0.25 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1670 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 20 -1730 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -1700 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -1700 0 1 {name=l4 lab=VDD}
T {ENB drives 600 um of switch gates, logic p-sides at L=0.25 leak little} 70 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1570 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1600 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 20 -1540 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -1570 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 -1570 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 -1700 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -1670 0 1 {name=l9 lab=ENI}
C {lab_pin.sym} 370 -1730 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 330 -1700 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 370 -1700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 -1570 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -1600 0 1 {name=l13 lab=ENI}
C {lab_pin.sym} 370 -1540 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 330 -1570 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 370 -1570 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1800 0 0 {name=M5A L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1770 0 1 {name=l17 lab=S5}
C {lab_pin.sym} 720 -1830 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 680 -1800 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 720 -1800 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1670 0 0 {name=M5B L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -1640 0 1 {name=l21 lab=CT}
C {lab_pin.sym} 720 -1700 0 1 {name=l22 lab=S5}
C {lab_pin.sym} 680 -1670 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 720 -1670 0 1 {name=l24 lab=VDD}
T {10 uA ramps CT} 770 -1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1500 0 0 {name=C1 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -1530 0 1 {name=l25 lab=CT}
C {lab_pin.sym} 700 -1470 0 1 {name=l26 lab=VSS}
T {0.55 pF, FC ends 43 ns after EN at tt} 730 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1500 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1530 0 1 {name=l27 lab=CT}
C {lab_pin.sym} 1020 -1470 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 980 -1500 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 1020 -1500 0 1 {name=l30 lab=VSS}
T {resets the timer} 1070 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -1700 0 0 {name=M8 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -1670 0 1 {name=l31 lab=TD1}
C {lab_pin.sym} 1370 -1730 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1330 -1700 0 0 {name=l33 lab=CT}
C {lab_pin.sym} 1370 -1700 0 1 {name=l34 lab=VDD}
T {trip near mid-supply} 1420 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -1570 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -1600 0 1 {name=l35 lab=TD1}
C {lab_pin.sym} 1370 -1540 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1330 -1570 0 0 {name=l37 lab=CT}
C {lab_pin.sym} 1370 -1570 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -1370 0 0 {name=M80 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -1340 0 1 {name=l39 lab=TD2}
C {lab_pin.sym} 1370 -1400 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1330 -1370 0 0 {name=l41 lab=TD1}
C {lab_pin.sym} 1370 -1370 0 1 {name=l42 lab=VDD}
T {two more stages square up the slow ramp} 1420 -1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -1240 0 0 {name=M81 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -1270 0 1 {name=l43 lab=TD2}
C {lab_pin.sym} 1370 -1210 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1330 -1240 0 0 {name=l45 lab=TD1}
C {lab_pin.sym} 1370 -1240 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1370 0 0 {name=M82 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1340 0 1 {name=l47 lab=TDB}
C {lab_pin.sym} 1720 -1400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1680 -1370 0 0 {name=l49 lab=TD2}
C {lab_pin.sym} 1720 -1370 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1240 0 0 {name=M83 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1270 0 1 {name=l51 lab=TDB}
C {lab_pin.sym} 1720 -1210 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1680 -1240 0 0 {name=l53 lab=TD2}
C {lab_pin.sym} 1720 -1240 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1700 0 0 {name=M10 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1670 0 1 {name=l55 lab=FCB}
C {lab_pin.sym} 1720 -1730 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1680 -1700 0 0 {name=l57 lab=ENI}
C {lab_pin.sym} 1720 -1700 0 1 {name=l58 lab=VDD}
T {FCB = ENI nand TDB} 1770 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -1700 0 0 {name=M11 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -1670 0 1 {name=l59 lab=FCB}
C {lab_pin.sym} 2070 -1730 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2030 -1700 0 0 {name=l61 lab=TDB}
C {lab_pin.sym} 2070 -1700 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -1570 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -1600 0 1 {name=l63 lab=FCB}
C {lab_pin.sym} 2070 -1540 0 1 {name=l64 lab=X1}
C {lab_pin.sym} 2030 -1570 0 0 {name=l65 lab=ENI}
C {lab_pin.sym} 2070 -1570 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -1440 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -1470 0 1 {name=l67 lab=X1}
C {lab_pin.sym} 2070 -1410 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2030 -1440 0 0 {name=l69 lab=TDB}
C {lab_pin.sym} 2070 -1440 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1700 0 0 {name=M14 L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1670 0 1 {name=l71 lab=FC}
C {lab_pin.sym} 2420 -1730 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 2380 -1700 0 0 {name=l73 lab=FCB}
C {lab_pin.sym} 2420 -1700 0 1 {name=l74 lab=VDD}
T {FC drives the n-side shorts} 2470 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1570 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1600 0 1 {name=l75 lab=FC}
C {lab_pin.sym} 2420 -1540 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2380 -1570 0 0 {name=l77 lab=FCB}
C {lab_pin.sym} 2420 -1570 0 1 {name=l78 lab=VSS}
T {slow chain: the boosts stop about 1.5 ns after their copies leave the lines} 2750 -1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -1700 0 0 {name=M90 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -1670 0 1 {name=l79 lab=D1}
C {lab_pin.sym} 2770 -1730 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2730 -1700 0 0 {name=l81 lab=FC}
C {lab_pin.sym} 2770 -1700 0 1 {name=l82 lab=VDD}
T {L=0.5 for delay} 2820 -1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -1570 0 0 {name=M91 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -1600 0 1 {name=l83 lab=D1}
C {lab_pin.sym} 2770 -1540 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2730 -1570 0 0 {name=l85 lab=FC}
C {lab_pin.sym} 2770 -1570 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1700 0 0 {name=M92 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -1670 0 1 {name=l87 lab=D2}
C {lab_pin.sym} 3120 -1730 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 3080 -1700 0 0 {name=l89 lab=D1}
C {lab_pin.sym} 3120 -1700 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1570 0 0 {name=M93 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -1600 0 1 {name=l91 lab=D2}
C {lab_pin.sym} 3120 -1540 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3080 -1570 0 0 {name=l93 lab=D1}
C {lab_pin.sym} 3120 -1570 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -1700 0 0 {name=M94 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -1670 0 1 {name=l95 lab=FCDB}
C {lab_pin.sym} 3470 -1730 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 3430 -1700 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 3470 -1700 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -1570 0 0 {name=M95 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -1600 0 1 {name=l99 lab=FCDB}
C {lab_pin.sym} 3470 -1540 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 3430 -1570 0 0 {name=l101 lab=D2}
C {lab_pin.sym} 3470 -1570 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1700 0 0 {name=M96 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -1670 0 1 {name=l103 lab=FCD}
C {lab_pin.sym} 3820 -1730 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 3780 -1700 0 0 {name=l105 lab=FCDB}
C {lab_pin.sym} 3820 -1700 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -1570 0 0 {name=M97 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -1600 0 1 {name=l107 lab=FCD}
C {lab_pin.sym} 3820 -1540 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 3780 -1570 0 0 {name=l109 lab=FCDB}
C {lab_pin.sym} 3820 -1570 0 1 {name=l110 lab=VSS}
T {IREF switch, reference unit and PMOS mirror} -100 -1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -970 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -1000 0 1 {name=l111 lab=IREF}
C {lab_pin.sym} 370 -940 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 330 -970 0 0 {name=l113 lab=NRG}
C {lab_pin.sym} 370 -970 0 1 {name=l114 lab=VSS}
T {reference unit, 50 uA, IREF straight into its drain} 420 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l115 lab=IREF}
C {lab_pin.sym} 20 -1070 0 1 {name=l116 lab=NRG}
C {lab_pin.sym} -20 -1100 0 0 {name=l117 lab=ENI}
C {lab_pin.sym} 20 -1100 0 1 {name=l118 lab=VSS}
T {closes the diode only when enabled, so the pin sees no switch drop} 70 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -970 0 0 {name=M26 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -940 0 1 {name=l119 lab=NRG}
C {lab_pin.sym} 20 -1000 0 1 {name=l120 lab=IREF}
C {lab_pin.sym} -20 -970 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 20 -970 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -970 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1000 0 1 {name=l123 lab=NRG}
C {lab_pin.sym} 720 -940 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 680 -970 0 0 {name=l125 lab=ENB}
C {lab_pin.sym} 720 -970 0 1 {name=l126 lab=VSS}
T {power-down pull, opens IREF} 770 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -970 0 0 {name=M23 L=0.5 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -1000 0 1 {name=l127 lab=PB}
C {lab_pin.sym} 1070 -940 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1030 -970 0 0 {name=l129 lab=NRG}
C {lab_pin.sym} 1070 -970 0 1 {name=l130 lab=VSS}
T {4 units, 200 uA into PB} 1120 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1100 0 0 {name=M24A L=0.25 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1070 0 1 {name=l131 lab=S24}
C {lab_pin.sym} 1420 -1130 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1380 -1100 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 1420 -1100 0 1 {name=l134 lab=VDD}
T {switch per unit, blocks the lvt leakage in power-down} 1470 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -970 0 0 {name=M24B L=0.5 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -940 0 1 {name=l135 lab=PB}
C {lab_pin.sym} 1420 -1000 0 1 {name=l136 lab=S24}
C {lab_pin.sym} 1380 -970 0 0 {name=l137 lab=PB}
C {lab_pin.sym} 1420 -970 0 1 {name=l138 lab=VDD}
T {lvt unit W=2 L=0.5 carries 10 uA} 1470 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -1100 0 0 {name=M25 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -1070 0 1 {name=l139 lab=PB}
C {lab_pin.sym} 1770 -1130 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1730 -1100 0 0 {name=l141 lab=ENI}
C {lab_pin.sym} 1770 -1100 0 1 {name=l142 lab=VDD}
T {power-down pull} 1820 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -1100 0 0 {name=M27 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -1130 0 1 {name=l143 lab=PB}
C {lab_pin.sym} 2120 -1070 0 1 {name=l144 lab=PBB}
C {lab_pin.sym} 2080 -1100 0 0 {name=l145 lab=FCD}
C {lab_pin.sym} 2120 -1100 0 1 {name=l146 lab=VSS}
T {boost gates follow PB only during FC} 2170 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -970 0 0 {name=M28 L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -940 0 1 {name=l147 lab=PBB}
C {lab_pin.sym} 2120 -1000 0 1 {name=l148 lab=PB}
C {lab_pin.sym} 2080 -970 0 0 {name=l149 lab=FCDB}
C {lab_pin.sym} 2120 -970 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -1100 0 0 {name=M29 L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -1070 0 1 {name=l151 lab=PBB}
C {lab_pin.sym} 2470 -1130 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2430 -1100 0 0 {name=l153 lab=FCD}
C {lab_pin.sym} 2470 -1100 0 1 {name=l154 lab=VDD}
T {turns the boosts off} 2520 -1120 0 0 0.2 0.2 {}
T {each line has its generator and a scaled copy that is tied to it during FC} -100 -700 0 0 0.3 0.3 {}
T {NB} -100 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M30A L=0.25 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l155 lab=S30}
C {lab_pin.sym} 20 -480 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l157 lab=ENB}
C {lab_pin.sym} 20 -450 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=M30B L=0.5 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l159 lab=NB}
C {lab_pin.sym} 20 -350 0 1 {name=l160 lab=S30}
C {lab_pin.sym} -20 -320 0 0 {name=l161 lab=PB}
C {lab_pin.sym} 20 -320 0 1 {name=l162 lab=VDD}
T {50 uA} 70 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l163 lab=NB}
C {lab_pin.sym} 20 -90 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} -20 -120 0 0 {name=l165 lab=NB}
C {lab_pin.sym} 20 -120 0 1 {name=l166 lab=VSS}
T {NB unit, 50 uA} 70 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -120 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -150 0 1 {name=l167 lab=NB}
C {lab_pin.sym} 370 -90 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 330 -120 0 0 {name=l169 lab=ENB}
C {lab_pin.sym} 370 -120 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=M34A L=0.25 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -420 0 1 {name=l171 lab=S34}
C {lab_pin.sym} 720 -480 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 680 -450 0 0 {name=l173 lab=ENB}
C {lab_pin.sym} 720 -450 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -320 0 0 {name=M34B L=0.5 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l175 lab=KNB}
C {lab_pin.sym} 720 -350 0 1 {name=l176 lab=S34}
C {lab_pin.sym} 680 -320 0 0 {name=l177 lab=PBB}
C {lab_pin.sym} 720 -320 0 1 {name=l178 lab=VDD}
T {4 copies, 200 uA} 770 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=M36 L=0.5 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l179 lab=KNB}
C {lab_pin.sym} 720 -90 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 680 -120 0 0 {name=l181 lab=KNB}
C {lab_pin.sym} 720 -120 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -120 0 0 {name=M37A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -150 0 1 {name=l183 lab=NB}
C {lab_pin.sym} 1070 -90 0 1 {name=l184 lab=KNB}
C {lab_pin.sym} 1030 -120 0 0 {name=l185 lab=FC}
C {lab_pin.sym} 1070 -120 0 1 {name=l186 lab=VSS}
T {ties the copy to NB} 1120 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 10 0 0 {name=M37B L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 40 0 1 {name=l187 lab=KNB}
C {lab_pin.sym} 1070 -20 0 1 {name=l188 lab=NB}
C {lab_pin.sym} 1030 10 0 0 {name=l189 lab=FCB}
C {lab_pin.sym} 1070 10 0 1 {name=l190 lab=VDD}
T {VIN} 1400 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=M40A L=0.25 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -420 0 1 {name=l191 lab=S40}
C {lab_pin.sym} 1520 -480 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1480 -450 0 0 {name=l193 lab=ENB}
C {lab_pin.sym} 1520 -450 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -320 0 0 {name=M40B L=0.5 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} 1520 -350 0 1 {name=l196 lab=S40}
C {lab_pin.sym} 1480 -320 0 0 {name=l197 lab=PB}
C {lab_pin.sym} 1520 -320 0 1 {name=l198 lab=VDD}
T {50 uA} 1570 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=M42 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l199 lab=VIN}
C {lab_pin.sym} 1520 -90 0 1 {name=l200 lab=VT}
C {lab_pin.sym} 1480 -120 0 0 {name=l201 lab=VIN}
C {lab_pin.sym} 1520 -120 0 1 {name=l202 lab=VSS}
T {pair replica, 1/40 of M1} 1570 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 30 0 0 {name=R1 W=0.69 L=14.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 0 0 1 {name=l203 lab=VT}
C {lab_pin.sym} 1500 60 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1480 30 0 0 {name=l205 lab=VSS}
T {7.4 kohm, tail at 0.36 V} 1530 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -120 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -150 0 1 {name=l206 lab=VIN}
C {lab_pin.sym} 1870 -90 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1830 -120 0 0 {name=l208 lab=ENB}
C {lab_pin.sym} 1870 -120 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 80 0 0 {name=C4 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 50 0 1 {name=l210 lab=VIN}
C {lab_pin.sym} 1850 110 0 1 {name=l211 lab=VSS}
T {2 pF against the FC edge injection} 1880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=M44A L=0.25 W=2 nf=1 mult=80
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 1 {name=l212 lab=S44}
C {lab_pin.sym} 2220 -480 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2180 -450 0 0 {name=l214 lab=ENB}
C {lab_pin.sym} 2220 -450 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -320 0 0 {name=M44B L=0.5 W=2 nf=1 mult=80
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -290 0 1 {name=l216 lab=KVIN}
C {lab_pin.sym} 2220 -350 0 1 {name=l217 lab=S44}
C {lab_pin.sym} 2180 -320 0 0 {name=l218 lab=PBB}
C {lab_pin.sym} 2220 -320 0 1 {name=l219 lab=VDD}
T {16 copies, 800 uA} 2270 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -120 0 0 {name=M46 L=0.15 W=4 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l220 lab=KVIN}
C {lab_pin.sym} 2220 -90 0 1 {name=l221 lab=VTB}
C {lab_pin.sym} 2180 -120 0 0 {name=l222 lab=KVIN}
C {lab_pin.sym} 2220 -120 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 30 0 0 {name=R2 W=0.69 L=14.55 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 2200 0 0 1 {name=l224 lab=VTB}
C {lab_pin.sym} 2200 60 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 2180 30 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 -120 0 0 {name=M47A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 -150 0 1 {name=l227 lab=VIN}
C {lab_pin.sym} 2570 -90 0 1 {name=l228 lab=KVIN}
C {lab_pin.sym} 2530 -120 0 0 {name=l229 lab=FC}
C {lab_pin.sym} 2570 -120 0 1 {name=l230 lab=VSS}
T {wide p side, VIN is high} 2620 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 10 0 0 {name=M47B L=0.35 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 40 0 1 {name=l231 lab=KVIN}
C {lab_pin.sym} 2570 -20 0 1 {name=l232 lab=VIN}
C {lab_pin.sym} 2530 10 0 0 {name=l233 lab=FCB}
C {lab_pin.sym} 2570 10 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 150 0 0 {name=M48 L=0.35 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 180 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 2570 120 0 1 {name=l236 lab=VIN}
C {lab_pin.sym} 2530 150 0 0 {name=l237 lab=FC}
C {lab_pin.sym} 2570 150 0 1 {name=l238 lab=VDD}
T {dummy, takes back the charge that the p sides on VIN release at the end of FC} 2620 130 0 0 0.2 0.2 {}
T {VG} 2900 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -450 0 0 {name=M50A L=0.25 W=2 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -420 0 1 {name=l239 lab=S50}
C {lab_pin.sym} 3020 -480 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 2980 -450 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 3020 -450 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -320 0 0 {name=M50B L=0.5 W=2 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -290 0 1 {name=l243 lab=VG}
C {lab_pin.sym} 3020 -350 0 1 {name=l244 lab=S50}
C {lab_pin.sym} 2980 -320 0 0 {name=l245 lab=PB}
C {lab_pin.sym} 3020 -320 0 1 {name=l246 lab=VDD}
T {240 uA, 30 uA a replica unit} 3070 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -120 0 0 {name=M52 L=0.15 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -150 0 1 {name=l247 lab=VG}
C {lab_pin.sym} 3020 -90 0 1 {name=l248 lab=GD}
C {lab_pin.sym} 2980 -120 0 0 {name=l249 lab=VCAS}
C {lab_pin.sym} 3020 -120 0 1 {name=l250 lab=VSS}
T {one cascode as in the cell for each unit} 3070 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 30 0 0 {name=M53 L=0.15 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 0 0 1 {name=l251 lab=GD}
C {lab_pin.sym} 3020 60 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 2980 30 0 0 {name=l253 lab=VG}
C {lab_pin.sym} 3020 30 0 1 {name=l254 lab=VSS}
T {gm device replica, 8 units of the cell's size so that its threshold error averages down; 30 uA each at 0.42 V drain} 3070 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 -120 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -150 0 1 {name=l255 lab=VG}
C {lab_pin.sym} 3370 -90 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 3330 -120 0 0 {name=l257 lab=ENB}
C {lab_pin.sym} 3370 -120 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3350 80 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3350 50 0 1 {name=l259 lab=VG}
C {lab_pin.sym} 3350 110 0 1 {name=l260 lab=VSS}
T {1 pF decoupling} 3380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -450 0 0 {name=M55A L=0.25 W=2 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -420 0 1 {name=l261 lab=S55}
C {lab_pin.sym} 3720 -480 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 3680 -450 0 0 {name=l263 lab=ENB}
C {lab_pin.sym} 3720 -450 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -320 0 0 {name=M55B L=0.5 W=2 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 -290 0 1 {name=l265 lab=KVG}
C {lab_pin.sym} 3720 -350 0 1 {name=l266 lab=S55}
C {lab_pin.sym} 3680 -320 0 0 {name=l267 lab=PBB}
C {lab_pin.sym} 3720 -320 0 1 {name=l268 lab=VDD}
T {16 copies, 480 uA} 3770 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -120 0 0 {name=M57 L=0.15 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 -150 0 1 {name=l269 lab=KVG}
C {lab_pin.sym} 3720 -90 0 1 {name=l270 lab=GDB}
C {lab_pin.sym} 3680 -120 0 0 {name=l271 lab=VCAS}
C {lab_pin.sym} 3720 -120 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 30 0 0 {name=M58 L=0.15 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 0 0 1 {name=l273 lab=GDB}
C {lab_pin.sym} 3720 60 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 3680 30 0 0 {name=l275 lab=KVG}
C {lab_pin.sym} 3720 30 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 -120 0 0 {name=M59A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4070 -150 0 1 {name=l277 lab=VG}
C {lab_pin.sym} 4070 -90 0 1 {name=l278 lab=KVG}
C {lab_pin.sym} 4030 -120 0 0 {name=l279 lab=FC}
C {lab_pin.sym} 4070 -120 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4050 10 0 0 {name=M59B L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4070 40 0 1 {name=l281 lab=KVG}
C {lab_pin.sym} 4070 -20 0 1 {name=l282 lab=VG}
C {lab_pin.sym} 4030 10 0 0 {name=l283 lab=FCB}
C {lab_pin.sym} 4070 10 0 1 {name=l284 lab=VDD}
T {VCAS} 4400 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -450 0 0 {name=M60A L=0.25 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -420 0 1 {name=l285 lab=S60}
C {lab_pin.sym} 4520 -480 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 4480 -450 0 0 {name=l287 lab=ENB}
C {lab_pin.sym} 4520 -450 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -320 0 0 {name=M60B L=0.5 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -290 0 1 {name=l289 lab=VCAS}
C {lab_pin.sym} 4520 -350 0 1 {name=l290 lab=S60}
C {lab_pin.sym} 4480 -320 0 0 {name=l291 lab=PB}
C {lab_pin.sym} 4520 -320 0 1 {name=l292 lab=VDD}
T {30 uA} 4570 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 -120 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -150 0 1 {name=l293 lab=VCAS}
C {lab_pin.sym} 4520 -90 0 1 {name=l294 lab=CR}
C {lab_pin.sym} 4480 -120 0 0 {name=l295 lab=VCAS}
C {lab_pin.sym} 4520 -120 0 1 {name=l296 lab=VSS}
T {cascode replica} 4570 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 30 0 0 {name=R3 W=0.69 L=30.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 0 0 1 {name=l297 lab=CR}
C {lab_pin.sym} 4500 60 0 1 {name=l298 lab=VSS}
C {lab_pin.sym} 4480 30 0 0 {name=l299 lab=VSS}
T {15 kohm, gm drains near 0.42 V} 4530 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -120 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4870 -150 0 1 {name=l300 lab=VCAS}
C {lab_pin.sym} 4870 -90 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 4830 -120 0 0 {name=l302 lab=ENB}
C {lab_pin.sym} 4870 -120 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 80 0 0 {name=C3 model=cap_mim_m3_1 W=35.5 L=35.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 4850 50 0 1 {name=l304 lab=VCAS}
C {lab_pin.sym} 4850 110 0 1 {name=l305 lab=VSS}
T {10.2 pF for the code steps} 4880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -450 0 0 {name=M64A L=0.25 W=2 nf=1 mult=120
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -420 0 1 {name=l306 lab=S64}
C {lab_pin.sym} 5220 -480 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 5180 -450 0 0 {name=l308 lab=ENB}
C {lab_pin.sym} 5220 -450 0 1 {name=l309 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -320 0 0 {name=M64B L=0.5 W=2 nf=1 mult=120
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -290 0 1 {name=l310 lab=KVCAS}
C {lab_pin.sym} 5220 -350 0 1 {name=l311 lab=S64}
C {lab_pin.sym} 5180 -320 0 0 {name=l312 lab=PBB}
C {lab_pin.sym} 5220 -320 0 1 {name=l313 lab=VDD}
T {40 copies, 1.2 mA} 5270 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 -120 0 0 {name=M66 L=0.15 W=2 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -150 0 1 {name=l314 lab=KVCAS}
C {lab_pin.sym} 5220 -90 0 1 {name=l315 lab=CRB}
C {lab_pin.sym} 5180 -120 0 0 {name=l316 lab=KVCAS}
C {lab_pin.sym} 5220 -120 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5200 30 0 0 {name=R4 W=0.69 L=30.84 model=res_high_po spiceprefix=X mult=40}
C {lab_pin.sym} 5200 0 0 1 {name=l318 lab=CRB}
C {lab_pin.sym} 5200 60 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 5180 30 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5550 -120 0 0 {name=M67A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5570 -150 0 1 {name=l321 lab=VCAS}
C {lab_pin.sym} 5570 -90 0 1 {name=l322 lab=KVCAS}
C {lab_pin.sym} 5530 -120 0 0 {name=l323 lab=FC}
C {lab_pin.sym} 5570 -120 0 1 {name=l324 lab=VSS}
T {wide p side, VCAS is high} 5620 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5550 10 0 0 {name=M67B L=0.35 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5570 40 0 1 {name=l325 lab=KVCAS}
C {lab_pin.sym} 5570 -20 0 1 {name=l326 lab=VCAS}
C {lab_pin.sym} 5530 10 0 0 {name=l327 lab=FCB}
C {lab_pin.sym} 5570 10 0 1 {name=l328 lab=VDD}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=IREF}
C {opin.sym} -400 -540 0 0 {name=p3 lab=NB}
C {opin.sym} -400 -510 0 0 {name=p4 lab=VIN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=VG}
C {opin.sym} -400 -450 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 -420 0 0 {name=p7 lab=FC}
C {opin.sym} -400 -390 0 0 {name=p8 lab=FCB}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
