* vecmod: the phase shifter, its blocks and the estimated wire loads outside the drawn core

.subckt vecmod INP INN OUTP OUTN EN IREF SI MI0 MI1 MI2 MI3 MI4 SQ MQ0 MQ1 MQ2 MQ3 MQ4 VDD VSS
xbias EN IREF NB VIN VG VCAS FC FCB VDD VSS vm_bias

* An operating point solved from zero often starts with ENR low, in the
* bias's wake-up state, and the gmin and source stepping that follow took
* up to a minute a state. ENR is high in every enabled operating point, so
* this only sets the first guess.
.nodeset v(xbias.enr)=1.8
xbuf INP INN BP BN VIN NB FC FCB VDD VSS vm_inbuf
xcore BP BN VG FC FCB VCAS
+ POSI0 NEGI0 DUMI0 POSI1 NEGI1 DUMI1 POSI2 NEGI2 DUMI2 POSI3 NEGI3 DUMI3 POSI4 NEGI4 DUMI4
+ POSQ0 NEGQ0 DUMQ0 POSQ1 NEGQ1 DUMQ1 POSQ2 NEGQ2 DUMQ2 POSQ3 NEGQ3 DUMQ3 POSQ4 NEGQ4 DUMQ4
+ SUMP SUMN TAP IP IN QP QN VSS vm_core
xsum SUMP SUMN TAP NB OUTP OUTN VDD VSS vm_sum

* steering drivers, one a bit, beside the core
xdI0 MI0 SI POSI0 NEGI0 DUMI0 VDD VSS vm_drv
xdI1 MI1 SI POSI1 NEGI1 DUMI1 VDD VSS vm_drv
xdI2 MI2 SI POSI2 NEGI2 DUMI2 VDD VSS vm_drv
xdI3 MI3 SI POSI3 NEGI3 DUMI3 VDD VSS vm_drv
xdI4 MI4 SI POSI4 NEGI4 DUMI4 VDD VSS vm_drv
xdQ0 MQ0 SQ POSQ0 NEGQ0 DUMQ0 VDD VSS vm_drv
xdQ1 MQ1 SQ POSQ1 NEGQ1 DUMQ1 VDD VSS vm_drv
xdQ2 MQ2 SQ POSQ2 NEGQ2 DUMQ2 VDD VSS vm_drv
xdQ3 MQ3 SQ POSQ3 NEGQ3 DUMQ3 VDD VSS vm_drv
xdQ4 MQ4 SQ POSQ4 NEGQ4 DUMQ4 VDD VSS vm_drv

* buffer to core, short and wide
cwBP BP VSS 20f
cwBN BN VSS 20f

* bias lines across the block, up to the core's edge
cwNB NB VSS 80f
cwVIN VIN VSS 30f
cwVG VG VSS 40f
cwVCAS VCAS VSS 60f
cwFC FC VSS 40f
cwFCB FCB VSS 40f

* steering lines from each driver to the core's edge
cwPOSI0 POSI0 VSS 4f
cwNEGI0 NEGI0 VSS 4f
cwDUMI0 DUMI0 VSS 4f
cwPOSI1 POSI1 VSS 4f
cwNEGI1 NEGI1 VSS 4f
cwDUMI1 DUMI1 VSS 4f
cwPOSI2 POSI2 VSS 4f
cwNEGI2 NEGI2 VSS 4f
cwDUMI2 DUMI2 VSS 4f
cwPOSI3 POSI3 VSS 4f
cwNEGI3 NEGI3 VSS 4f
cwDUMI3 DUMI3 VSS 4f
cwPOSI4 POSI4 VSS 4f
cwNEGI4 NEGI4 VSS 4f
cwDUMI4 DUMI4 VSS 4f
cwPOSQ0 POSQ0 VSS 4f
cwNEGQ0 NEGQ0 VSS 4f
cwDUMQ0 DUMQ0 VSS 4f
cwPOSQ1 POSQ1 VSS 4f
cwNEGQ1 NEGQ1 VSS 4f
cwDUMQ1 DUMQ1 VSS 4f
cwPOSQ2 POSQ2 VSS 4f
cwNEGQ2 NEGQ2 VSS 4f
cwDUMQ2 DUMQ2 VSS 4f
cwPOSQ3 POSQ3 VSS 4f
cwNEGQ3 NEGQ3 VSS 4f
cwDUMQ3 DUMQ3 VSS 4f
cwPOSQ4 POSQ4 VSS 4f
cwNEGQ4 NEGQ4 VSS 4f
cwDUMQ4 DUMQ4 VSS 4f

* core to summing stage, and output to the pins
cwSUMP SUMP VSS 30f
cwSUMN SUMN VSS 30f
cwOUTP OUTP VSS 40f
cwOUTN OUTN VSS 40f
.ends vecmod
