* vm_core: polyphase filter and steering array, the drawn core

.subckt vm_core AP AN VG FC FCB VCAS
+ POSI0 NEGI0 DUMI0 POSI1 NEGI1 DUMI1 POSI2 NEGI2 DUMI2 POSI3 NEGI3 DUMI3 POSI4 NEGI4 DUMI4
+ POSQ0 NEGQ0 DUMQ0 POSQ1 NEGQ1 DUMQ1 POSQ2 NEGQ2 DUMQ2 POSQ3 NEGQ3 DUMQ3 POSQ4 NEGQ4 DUMQ4
+ SUMP SUMN TAP IP IN QP QN VSS
xppf AP AN IP IN QP QN VG FC FCB VSS vm_ppf

* I cells, bit k has 2^k of them
xcI0_0 IP IN VCAS POSI0 NEGI0 DUMI0 SUMP SUMN TAP VSS vm_cell
xcI1_0 IP IN VCAS POSI1 NEGI1 DUMI1 SUMP SUMN TAP VSS vm_cell
xcI1_1 IP IN VCAS POSI1 NEGI1 DUMI1 SUMP SUMN TAP VSS vm_cell
xcI2_0 IP IN VCAS POSI2 NEGI2 DUMI2 SUMP SUMN TAP VSS vm_cell
xcI2_1 IP IN VCAS POSI2 NEGI2 DUMI2 SUMP SUMN TAP VSS vm_cell
xcI2_2 IP IN VCAS POSI2 NEGI2 DUMI2 SUMP SUMN TAP VSS vm_cell
xcI2_3 IP IN VCAS POSI2 NEGI2 DUMI2 SUMP SUMN TAP VSS vm_cell
xcI3_0 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_1 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_2 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_3 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_4 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_5 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_6 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI3_7 IP IN VCAS POSI3 NEGI3 DUMI3 SUMP SUMN TAP VSS vm_cell
xcI4_0 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_1 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_2 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_3 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_4 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_5 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_6 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_7 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_8 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_9 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_10 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_11 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_12 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_13 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_14 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell
xcI4_15 IP IN VCAS POSI4 NEGI4 DUMI4 SUMP SUMN TAP VSS vm_cell

* Q cells, bit k has 2^k of them
xcQ0_0 QP QN VCAS POSQ0 NEGQ0 DUMQ0 SUMP SUMN TAP VSS vm_cell
xcQ1_0 QP QN VCAS POSQ1 NEGQ1 DUMQ1 SUMP SUMN TAP VSS vm_cell
xcQ1_1 QP QN VCAS POSQ1 NEGQ1 DUMQ1 SUMP SUMN TAP VSS vm_cell
xcQ2_0 QP QN VCAS POSQ2 NEGQ2 DUMQ2 SUMP SUMN TAP VSS vm_cell
xcQ2_1 QP QN VCAS POSQ2 NEGQ2 DUMQ2 SUMP SUMN TAP VSS vm_cell
xcQ2_2 QP QN VCAS POSQ2 NEGQ2 DUMQ2 SUMP SUMN TAP VSS vm_cell
xcQ2_3 QP QN VCAS POSQ2 NEGQ2 DUMQ2 SUMP SUMN TAP VSS vm_cell
xcQ3_0 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_1 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_2 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_3 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_4 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_5 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_6 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ3_7 QP QN VCAS POSQ3 NEGQ3 DUMQ3 SUMP SUMN TAP VSS vm_cell
xcQ4_0 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_1 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_2 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_3 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_4 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_5 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_6 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_7 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_8 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_9 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_10 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_11 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_12 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_13 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_14 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
xcQ4_15 QP QN VCAS POSQ4 NEGQ4 DUMQ4 SUMP SUMN TAP VSS vm_cell
.ends vm_core
