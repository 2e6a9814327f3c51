* vecmod wake-up: EN rises at 20 ns at code 9, settled from 180 to 240 ns

.include $ROOT/spice/vecmod.spice
.include $ROOT/benches/bench_parts.spice
.options klu

* supplies: the IP's own, and the load's and reference's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* 2.44 GHz from the 100 ohm differential source, 20 mV open-circuit peak
vsrcp srcp 0 sin(0 10m 2.44G)
vsrcn srcn 0 sin(0 -10m 2.44G)
rsrcp srcp inp 50
rsrcn srcn inn 50

* enable with a 200 ps edge at 20 ns
ven enable 0 pwl(0 0 19.9n 0 20.1n {vdd})
ren enable en 100
xiref iref vddl 0 vm_iref_source

* code 9: I = +20, Q = +24, held through the register's output resistance
vhigh high 0 {vdd}
rsi 0 si 1k
rmi0 0 mi0 1k
rmi1 0 mi1 1k
rmi2 high mi2 1k
rmi3 0 mi3 1k
rmi4 high mi4 1k
rsq 0 sq 1k
rmq0 0 mq0 1k
rmq1 0 mq1 1k
rmq2 0 mq2 1k
rmq3 high mq3 1k
rmq4 high mq4 1k

xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.control
save v(outp) v(outn) i(vdd) v(en)
tran 25p 240n 0 25p
write wake.raw
meas tran idd_settled avg i(vdd) from=180n to=240n
let p_mw = -1000 * idd_settled * @vdd[dc]
print p_mw
.endc
.end
