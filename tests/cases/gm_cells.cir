* gm post-script case: 62 cells of square-law devices with known currents
* Stand-ins named as the kit's devices, so that the probes read as in the bench.
* At 0.2 V of overdrive a width of 15 carries 30 uA with a gm of 300 uS.
.model square nmos level=1 vto=0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=15
msky130_fd_pr__nfet_01v8 d g s b square w={w * 1e-6} l=1e-6
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=25
msky130_fd_pr__pfet_01v8 d g s b square w={w * 1e-6} l=1e-6
.ends

.subckt cell G D VSS wp=15 wn=15
xmgp D G VSS VSS sky130_fd_pr__nfet_01v8 w={wp}
xmgn D G VSS VSS sky130_fd_pr__nfet_01v8 w={wn}
.ends

* the replica, eight units at 32 uA each in one device, and the reference at 50 uA
.subckt bias G D VSS
xm53 D G VSS VSS sky130_fd_pr__nfet_01v8 w=128
.ends
.subckt reference G D VSS
xmo D G VSS VSS sky130_fd_pr__pfet_01v8 w=25
.ends

vdd vdd 0 1.8
vvg vg 0 0.7
vvcas vcas 0 1.2
vsump sump 0 1.4
vtap tap 0 1.1
xbias vg vdd 0 bias
xiref vg vdd 0 reference

* every cell at 30 uA but the first and the last
xcI0_0 vg vdd 0 cell wp=15
xcI1_0 vg vdd 0 cell
xcI1_1 vg vdd 0 cell
xcI2_0 vg vdd 0 cell
xcI2_1 vg vdd 0 cell
xcI2_2 vg vdd 0 cell
xcI2_3 vg vdd 0 cell
xcI3_0 vg vdd 0 cell
xcI3_1 vg vdd 0 cell
xcI3_2 vg vdd 0 cell
xcI3_3 vg vdd 0 cell
xcI3_4 vg vdd 0 cell
xcI3_5 vg vdd 0 cell
xcI3_6 vg vdd 0 cell
xcI3_7 vg vdd 0 cell
xcI4_0 vg vdd 0 cell
xcI4_1 vg vdd 0 cell
xcI4_2 vg vdd 0 cell
xcI4_3 vg vdd 0 cell
xcI4_4 vg vdd 0 cell
xcI4_5 vg vdd 0 cell
xcI4_6 vg vdd 0 cell
xcI4_7 vg vdd 0 cell
xcI4_8 vg vdd 0 cell
xcI4_9 vg vdd 0 cell
xcI4_10 vg vdd 0 cell
xcI4_11 vg vdd 0 cell
xcI4_12 vg vdd 0 cell
xcI4_13 vg vdd 0 cell
xcI4_14 vg vdd 0 cell
xcI4_15 vg vdd 0 cell
xcQ0_0 vg vdd 0 cell
xcQ1_0 vg vdd 0 cell
xcQ1_1 vg vdd 0 cell
xcQ2_0 vg vdd 0 cell
xcQ2_1 vg vdd 0 cell
xcQ2_2 vg vdd 0 cell
xcQ2_3 vg vdd 0 cell
xcQ3_0 vg vdd 0 cell
xcQ3_1 vg vdd 0 cell
xcQ3_2 vg vdd 0 cell
xcQ3_3 vg vdd 0 cell
xcQ3_4 vg vdd 0 cell
xcQ3_5 vg vdd 0 cell
xcQ3_6 vg vdd 0 cell
xcQ3_7 vg vdd 0 cell
xcQ4_0 vg vdd 0 cell
xcQ4_1 vg vdd 0 cell
xcQ4_2 vg vdd 0 cell
xcQ4_3 vg vdd 0 cell
xcQ4_4 vg vdd 0 cell
xcQ4_5 vg vdd 0 cell
xcQ4_6 vg vdd 0 cell
xcQ4_7 vg vdd 0 cell
xcQ4_8 vg vdd 0 cell
xcQ4_9 vg vdd 0 cell
xcQ4_10 vg vdd 0 cell
xcQ4_11 vg vdd 0 cell
xcQ4_12 vg vdd 0 cell
xcQ4_13 vg vdd 0 cell
xcQ4_14 vg vdd 0 cell
xcQ4_15 vg vdd 0 cell wn=15

.control
foreach cell xci0_0 xci1_0 xci1_1 xci2_0 xci2_1 xci2_2 xci2_3 xci3_0 xci3_1 xci3_2 xci3_3 xci3_4 xci3_5 xci3_6 xci3_7 xci4_0 xci4_1 xci4_2 xci4_3 xci4_4 xci4_5 xci4_6 xci4_7 xci4_8 xci4_9 xci4_10 xci4_11 xci4_12 xci4_13 xci4_14 xci4_15 xcq0_0 xcq1_0 xcq1_1 xcq2_0 xcq2_1 xcq2_2 xcq2_3 xcq3_0 xcq3_1 xcq3_2 xcq3_3 xcq3_4 xcq3_5 xcq3_6 xcq3_7 xcq4_0 xcq4_1 xcq4_2 xcq4_3 xcq4_4 xcq4_5 xcq4_6 xcq4_7 xcq4_8 xcq4_9 xcq4_10 xcq4_11 xcq4_12 xcq4_13 xcq4_14 xcq4_15
  save @m.{$cell}.xmgp.msky130_fd_pr__nfet_01v8[id] @m.{$cell}.xmgp.msky130_fd_pr__nfet_01v8[gm]
  save @m.{$cell}.xmgn.msky130_fd_pr__nfet_01v8[id] @m.{$cell}.xmgn.msky130_fd_pr__nfet_01v8[gm]
end
save @m.xbias.xm53.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmo.msky130_fd_pr__pfet_01v8[id]
save v(vg) v(vcas) v(sump) v(tap) i(vdd)
op
write gm_op.raw
.endc
.end
