* Bench parts around the IP: the next stage's input copy and the reference source

* Next stage's input, one side. It is AC-coupled and biased on its own, so the
* IP's output DC span over the corners stops at the coupling capacitor.
.subckt vm_load_side OUT VDDL VSS
xcc OUT GATE sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrb BIAS GATE VSS sky130_fd_pr__res_high_po W=0.35 L=20.9 mult=1 m=1
vbias BIAS VSS 1.0
cgate GATE VSS 20f
xmf VDDL GATE SRC VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
isink SRC VSS 250u
.ends vm_load_side

.subckt vm_load OUTP OUTN VDDL VSS
xp OUTP VDDL VSS vm_load_side
xn OUTN VDDL VSS vm_load_side
.ends vm_load

* 50 uA into the IREF pin from a PMOS mirror on its own supply. When the IP
* opens its IREF switch, the output device goes to triode and carries nothing.
* The pin's line carries 2 pF, and the output branch draws its supply through
* vout, so that a bench can read what the source gives the IP (i(v.xiref.vout)).
.subckt vm_iref_source IREF VDDB VSS
iset GATE VSS 50u
xmd GATE GATE VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
vout VDDB OUTS 0
xmo IREF GATE OUTS OUTS sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cline IREF VSS 2p
.ends vm_iref_source

* The gm gates of one filter output's 31 cells, with their cascodes and one
* switch each, for benches that leave the array out
.subckt vm_gate_load G VCAS VDDL VSS
xgm d G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=31
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcas c VCAS d VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=31
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsw VDDL VDDL c VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=31
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends vm_gate_load
