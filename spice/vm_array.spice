* vm_array: 31 unit cells per axis, binary-weighted, and one driver per bit

.subckt vm_array IP IN QP QN VCAS SI MI0 MI1 MI2 MI3 MI4 SQ MQ0 MQ1 MQ2 MQ3 MQ4 SUMP SUMN TAP VDD VSS

* I drivers
xdI0 MI0 SI POSI0 NEGI0 DUMI0 VDD VSS vm_drv
xdI1 MI1 SI POSI1 NEGI1 DUMI1 VDD VSS vm_drv
xdI2 MI2 SI POSI2 NEGI2 DUMI2 VDD VSS vm_drv
xdI3 MI3 SI POSI3 NEGI3 DUMI3 VDD VSS vm_drv
xdI4 MI4 SI POSI4 NEGI4 DUMI4 VDD VSS vm_drv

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

* I steering line wiring, 4 fF plus 3 fF a cell
cwPOSI0 POSI0 VSS 7f
cwNEGI0 NEGI0 VSS 7f
cwDUMI0 DUMI0 VSS 7f
cwPOSI1 POSI1 VSS 10f
cwNEGI1 NEGI1 VSS 10f
cwDUMI1 DUMI1 VSS 10f
cwPOSI2 POSI2 VSS 16f
cwNEGI2 NEGI2 VSS 16f
cwDUMI2 DUMI2 VSS 16f
cwPOSI3 POSI3 VSS 28f
cwNEGI3 NEGI3 VSS 28f
cwDUMI3 DUMI3 VSS 28f
cwPOSI4 POSI4 VSS 52f
cwNEGI4 NEGI4 VSS 52f
cwDUMI4 DUMI4 VSS 52f

* Q drivers
xdQ0 MQ0 SQ POSQ0 NEGQ0 DUMQ0 VDD VSS vm_drv
xdQ1 MQ1 SQ POSQ1 NEGQ1 DUMQ1 VDD VSS vm_drv
xdQ2 MQ2 SQ POSQ2 NEGQ2 DUMQ2 VDD VSS vm_drv
xdQ3 MQ3 SQ POSQ3 NEGQ3 DUMQ3 VDD VSS vm_drv
xdQ4 MQ4 SQ POSQ4 NEGQ4 DUMQ4 VDD VSS vm_drv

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

* Q steering line wiring, 4 fF plus 3 fF a cell
cwPOSQ0 POSQ0 VSS 7f
cwNEGQ0 NEGQ0 VSS 7f
cwDUMQ0 DUMQ0 VSS 7f
cwPOSQ1 POSQ1 VSS 10f
cwNEGQ1 NEGQ1 VSS 10f
cwDUMQ1 DUMQ1 VSS 10f
cwPOSQ2 POSQ2 VSS 16f
cwNEGQ2 NEGQ2 VSS 16f
cwDUMQ2 DUMQ2 VSS 16f
cwPOSQ3 POSQ3 VSS 28f
cwNEGQ3 NEGQ3 VSS 28f
cwDUMQ3 DUMQ3 VSS 28f
cwPOSQ4 POSQ4 VSS 52f
cwNEGQ4 NEGQ4 VSS 52f
cwDUMQ4 DUMQ4 VSS 52f

* filter outputs across the array
cwIP IP VSS 40f
cwIN IN VSS 40f
cwQP QP VSS 40f
cwQN QN VSS 40f

* summing rails and centre tap
cwSUMP SUMP VSS 80f
cwSUMN SUMN VSS 80f
cwTAP TAP VSS 60f
cwVCAS VCAS VSS 60f
.ends vm_array
