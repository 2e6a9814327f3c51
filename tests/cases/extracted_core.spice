* A small extracted netlist in the form that Magic writes: one gm device on
* each filter output, a MIM capacitor as a subcircuit call, and parasitics.
.subckt vm_core AP AN IP IN QP QN VSS
X0 d1 IP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 d2 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 d3 QP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 d4 QN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 IP AP sky130_fd_pr__cap_mim_m3_1 l=8.56 w=8.56
C0 IP VSS 31.5f
C1 IN VSS 30.25f
C2 QP VSS 0.0315p
C3 VSS QN 2.95e-14
C4 IP IN 4.0f
C5 QP IN 0.75f
C6 IP QN 0.5f
C7 QP QN 4.0f
C8 IN
+ QN 0.25f
C9 IP AP 1.0f
.ends
.subckt other IP QP
C0 IP QP 100f
.ends
