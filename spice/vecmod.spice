* vecmod: the phase shifter, its five blocks and the estimated wire loads

.include vm_array.spice

.subckt vecmod INP INN OUTP OUTN EN IREF SI MI0 MI1 MI2 MI3 MI4 SQ MQ0 MQ1 MQ2 MQ3 MQ4 VDD VSS
xbias EN IREF NB VIN VG VCAS FC FCB VDD VSS vm_bias
xbuf INP INN BP BN VIN NB FC FCB VDD VSS vm_inbuf
xppf BP BN IP IN QP QN VG FC FCB VSS vm_ppf
xarr IP IN QP QN VCAS SI MI0 MI1 MI2 MI3 MI4 SQ MQ0 MQ1 MQ2 MQ3 MQ4 SUMP SUMN TAP VDD VSS vm_array
xsum SUMP SUMN TAP NB OUTP OUTN VDD VSS vm_sum

* buffer to filter, short and wide
cwBP BP VSS 20f
cwBN BN VSS 20f

* filter outputs from the filter's edge to the array
cwIP IP VSS 10f
cwIN IN VSS 10f
cwQP QP VSS 10f
cwQN QN VSS 10f

* bias lines across the block
cwNB NB VSS 80f
cwVIN VIN VSS 30f
cwVG VG VSS 40f
cwVCAS VCAS VSS 60f
cwFC FC VSS 40f
cwFCB FCB VSS 40f

* array to summing stage, and output to the pins
cwSUMP SUMP VSS 30f
cwSUMN SUMN VSS 30f
cwOUTP OUTP VSS 40f
cwOUTN OUTN VSS 40f
.ends vecmod
