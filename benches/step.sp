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
save v(xdut.vcas) v(xdut.vg)
* switch sources of the first cell of each bit, which share their lines with
* the rest of the bit; schematic names first, then the extracted core's
* labels, and only one set exists in a run
save v(xdut.xcore.xcI0_0.cp) v(xdut.xcore.xcI0_0.cn) v(xdut.xcore.xcI1_0.cp) v(xdut.xcore.xcI1_0.cn) v(xdut.xcore.xcI2_0.cp) v(xdut.xcore.xcI2_0.cn) v(xdut.xcore.xcI3_0.cp) v(xdut.xcore.xcI3_0.cn) v(xdut.xcore.xcI4_0.cp) v(xdut.xcore.xcI4_0.cn)
save v(xdut.xcore.xcQ0_0.cp) v(xdut.xcore.xcQ0_0.cn) v(xdut.xcore.xcQ1_0.cp) v(xdut.xcore.xcQ1_0.cn) v(xdut.xcore.xcQ2_0.cp) v(xdut.xcore.xcQ2_0.cn) v(xdut.xcore.xcQ3_0.cp) v(xdut.xcore.xcQ3_0.cn) v(xdut.xcore.xcQ4_0.cp) v(xdut.xcore.xcQ4_0.cn)
save v(xdut.xcore.xci0_0_cp) v(xdut.xcore.xci0_0_cn) v(xdut.xcore.xci1_0_cp) v(xdut.xcore.xci1_0_cn) v(xdut.xcore.xci2_0_cp) v(xdut.xcore.xci2_0_cn) v(xdut.xcore.xci3_0_cp) v(xdut.xcore.xci3_0_cn) v(xdut.xcore.xci4_0_cp) v(xdut.xcore.xci4_0_cn)
save v(xdut.xcore.xcq0_0_cp) v(xdut.xcore.xcq0_0_cn) v(xdut.xcore.xcq1_0_cp) v(xdut.xcore.xcq1_0_cn) v(xdut.xcore.xcq2_0_cp) v(xdut.xcore.xcq2_0_cn) v(xdut.xcore.xcq3_0_cp) v(xdut.xcore.xcq3_0_cn) v(xdut.xcore.xcq4_0_cp) v(xdut.xcore.xcq4_0_cn)

* The source is quiet, so the step only has to follow the code edges and the
* bias lines. The post-script wants ten points in the 2 ns before each step.
tran 100p 80n 0 100p
write step.raw
.endc
.end
