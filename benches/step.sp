* vecmod code steps 10 to 11 at 20 ns and 15 to 16 at 60 ns, through 11 to 15 at 40 ns

.include $ROOT/spice/vecmod.spice
.include $ROOT/benches/bench_parts.spice
.options klu

* supplies: the IP's own, and the load's and reference's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* quiet 100 ohm differential source
rsrcp 0 inp 50
rsrcn 0 inn 50

* enabled from the start
ven enable 0 {vdd}
ren enable en 100
xiref iref vddl 0 vm_iref_source

* steering inputs with 100 ps edges through the register's output resistance
vsi si_drive 0 pwl(0 0)
rsi si_drive si 1k
vmi0 mi0_drive 0 pwl(0 {vdd} 59.95n {vdd} 60.05n 0)
rmi0 mi0_drive mi0 1k
vmi1 mi1_drive 0 pwl(0 0 19.95n 0 20.05n {vdd} 59.95n {vdd} 60.05n 0)
rmi1 mi1_drive mi1 1k
vmi2 mi2_drive 0 pwl(0 0 19.95n 0 20.05n {vdd} 39.95n {vdd} 40.05n 0)
rmi2 mi2_drive mi2 1k
vmi3 mi3_drive 0 pwl(0 0 19.95n 0 20.05n {vdd} 39.95n {vdd} 40.05n 0)
rmi3 mi3_drive mi3 1k
vmi4 mi4_drive 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0)
rmi4 mi4_drive mi4 1k
vsq sq_drive 0 pwl(0 0)
rsq sq_drive sq 1k
vmq0 mq0_drive 0 pwl(0 0 39.95n 0 40.05n {vdd})
rmq0 mq0_drive mq0 1k
vmq1 mq1_drive 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0 39.95n 0 40.05n {vdd})
rmq1 mq1_drive mq1 1k
vmq2 mq2_drive 0 pwl(0 0 19.95n 0 20.05n {vdd})
rmq2 mq2_drive mq2 1k
vmq3 mq3_drive 0 pwl(0 {vdd})
rmq3 mq3_drive mq3 1k
vmq4 mq4_drive 0 pwl(0 {vdd})
rmq4 mq4_drive mq4 1k

xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.control
save v(xdut.vcas) v(xdut.vg) v(xdut.ip) v(xdut.qp) v(xdut.sump) v(xdut.tap) v(outp)
save v(xdut.xarr.xcI0_0.cp) v(xdut.xarr.xcI0_0.cn) v(xdut.xarr.xcI1_0.cp) v(xdut.xarr.xcI1_0.cn) v(xdut.xarr.xcI1_1.cp) v(xdut.xarr.xcI1_1.cn) v(xdut.xarr.xcI2_0.cp) v(xdut.xarr.xcI2_0.cn)
save v(xdut.xarr.xcI2_1.cp) v(xdut.xarr.xcI2_1.cn) v(xdut.xarr.xcI2_2.cp) v(xdut.xarr.xcI2_2.cn) v(xdut.xarr.xcI2_3.cp) v(xdut.xarr.xcI2_3.cn) v(xdut.xarr.xcI3_0.cp) v(xdut.xarr.xcI3_0.cn)
save v(xdut.xarr.xcI3_1.cp) v(xdut.xarr.xcI3_1.cn) v(xdut.xarr.xcI3_2.cp) v(xdut.xarr.xcI3_2.cn) v(xdut.xarr.xcI3_3.cp) v(xdut.xarr.xcI3_3.cn) v(xdut.xarr.xcI3_4.cp) v(xdut.xarr.xcI3_4.cn)
save v(xdut.xarr.xcI3_5.cp) v(xdut.xarr.xcI3_5.cn) v(xdut.xarr.xcI3_6.cp) v(xdut.xarr.xcI3_6.cn) v(xdut.xarr.xcI3_7.cp) v(xdut.xarr.xcI3_7.cn) v(xdut.xarr.xcI4_0.cp) v(xdut.xarr.xcI4_0.cn)
save v(xdut.xarr.xcI4_1.cp) v(xdut.xarr.xcI4_1.cn) v(xdut.xarr.xcI4_2.cp) v(xdut.xarr.xcI4_2.cn) v(xdut.xarr.xcI4_3.cp) v(xdut.xarr.xcI4_3.cn) v(xdut.xarr.xcI4_4.cp) v(xdut.xarr.xcI4_4.cn)
save v(xdut.xarr.xcI4_5.cp) v(xdut.xarr.xcI4_5.cn) v(xdut.xarr.xcI4_6.cp) v(xdut.xarr.xcI4_6.cn) v(xdut.xarr.xcI4_7.cp) v(xdut.xarr.xcI4_7.cn) v(xdut.xarr.xcI4_8.cp) v(xdut.xarr.xcI4_8.cn)
save v(xdut.xarr.xcI4_9.cp) v(xdut.xarr.xcI4_9.cn) v(xdut.xarr.xcI4_10.cp) v(xdut.xarr.xcI4_10.cn) v(xdut.xarr.xcI4_11.cp) v(xdut.xarr.xcI4_11.cn) v(xdut.xarr.xcI4_12.cp) v(xdut.xarr.xcI4_12.cn)
save v(xdut.xarr.xcI4_13.cp) v(xdut.xarr.xcI4_13.cn) v(xdut.xarr.xcI4_14.cp) v(xdut.xarr.xcI4_14.cn) v(xdut.xarr.xcI4_15.cp) v(xdut.xarr.xcI4_15.cn) v(xdut.xarr.xcQ0_0.cp) v(xdut.xarr.xcQ0_0.cn)
save v(xdut.xarr.xcQ1_0.cp) v(xdut.xarr.xcQ1_0.cn) v(xdut.xarr.xcQ1_1.cp) v(xdut.xarr.xcQ1_1.cn) v(xdut.xarr.xcQ2_0.cp) v(xdut.xarr.xcQ2_0.cn) v(xdut.xarr.xcQ2_1.cp) v(xdut.xarr.xcQ2_1.cn)
save v(xdut.xarr.xcQ2_2.cp) v(xdut.xarr.xcQ2_2.cn) v(xdut.xarr.xcQ2_3.cp) v(xdut.xarr.xcQ2_3.cn) v(xdut.xarr.xcQ3_0.cp) v(xdut.xarr.xcQ3_0.cn) v(xdut.xarr.xcQ3_1.cp) v(xdut.xarr.xcQ3_1.cn)
save v(xdut.xarr.xcQ3_2.cp) v(xdut.xarr.xcQ3_2.cn) v(xdut.xarr.xcQ3_3.cp) v(xdut.xarr.xcQ3_3.cn) v(xdut.xarr.xcQ3_4.cp) v(xdut.xarr.xcQ3_4.cn) v(xdut.xarr.xcQ3_5.cp) v(xdut.xarr.xcQ3_5.cn)
save v(xdut.xarr.xcQ3_6.cp) v(xdut.xarr.xcQ3_6.cn) v(xdut.xarr.xcQ3_7.cp) v(xdut.xarr.xcQ3_7.cn) v(xdut.xarr.xcQ4_0.cp) v(xdut.xarr.xcQ4_0.cn) v(xdut.xarr.xcQ4_1.cp) v(xdut.xarr.xcQ4_1.cn)
save v(xdut.xarr.xcQ4_2.cp) v(xdut.xarr.xcQ4_2.cn) v(xdut.xarr.xcQ4_3.cp) v(xdut.xarr.xcQ4_3.cn) v(xdut.xarr.xcQ4_4.cp) v(xdut.xarr.xcQ4_4.cn) v(xdut.xarr.xcQ4_5.cp) v(xdut.xarr.xcQ4_5.cn)
save v(xdut.xarr.xcQ4_6.cp) v(xdut.xarr.xcQ4_6.cn) v(xdut.xarr.xcQ4_7.cp) v(xdut.xarr.xcQ4_7.cn) v(xdut.xarr.xcQ4_8.cp) v(xdut.xarr.xcQ4_8.cn) v(xdut.xarr.xcQ4_9.cp) v(xdut.xarr.xcQ4_9.cn)
save v(xdut.xarr.xcQ4_10.cp) v(xdut.xarr.xcQ4_10.cn) v(xdut.xarr.xcQ4_11.cp) v(xdut.xarr.xcQ4_11.cn) v(xdut.xarr.xcQ4_12.cp) v(xdut.xarr.xcQ4_12.cn) v(xdut.xarr.xcQ4_13.cp) v(xdut.xarr.xcQ4_13.cn)
save v(xdut.xarr.xcQ4_14.cp) v(xdut.xarr.xcQ4_14.cn) v(xdut.xarr.xcQ4_15.cp) v(xdut.xarr.xcQ4_15.cn)

tran 20p 80n 0 20p
write step.raw
.endc
.end
