* vecmod input 1 dB compression at code 0, source power rising in steps

.include $ROOT/spice/vecmod.spice
.include $ROOT/benches/bench_parts.spice

* supplies: the IP's own, and the load's and reference's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* power staircase
* One transient with a rising staircase, rather than one run per level, so the
* operating point is solved once and each level starts from the state left by
* the one below, as in a bench power sweep. The node pavail carries the
* available power in dBm, and the post-script takes its plateaus as the levels.
* The lowest level is held longest because it is the small-signal reference.
.param first_dbm = -26
.param step_db = 2
.param levels = 16
.param first_hold = 20n
.param hold = 6n
.param ramp = 0.4n
.param signal_freq = 2.44G
.func step_index(x) = min({levels} - 1, max(0, floor(x) + min(1, (x - floor(x)) * {hold} / {ramp})))
bpavail pavail 0 v = {first_dbm} + {step_db} * step_index((time - {first_hold}) / {hold})

* 100 ohm differential source, AC-coupled inside the IP. An available power P
* needs an open-circuit differential peak of sqrt(800 ohm x P).
bsrcp srcp 0 v = 0.5 * sqrt(0.8 * pow(10, v(pavail) / 10)) * sin(2 * pi * {signal_freq} * time)
bsrcn srcn 0 v = -0.5 * sqrt(0.8 * pow(10, v(pavail) / 10)) * sin(2 * pi * {signal_freq} * time)
rsrcp srcp inp 50
rsrcn srcn inn 50

* enable and reference
ven enable 0 {vdd}
ren enable en 100
xiref iref vddl 0 vm_iref_source

* code 0: SI = 0, MI = 31, SQ = 0, MQ = 0
vsi si_drive 0 0
rsi si_drive si 1k
vmi0 mi0_drive 0 {vdd}
rmi0 mi0_drive mi0 1k
vmi1 mi1_drive 0 {vdd}
rmi1 mi1_drive mi1 1k
vmi2 mi2_drive 0 {vdd}
rmi2 mi2_drive mi2 1k
vmi3 mi3_drive 0 {vdd}
rmi3 mi3_drive mi3 1k
vmi4 mi4_drive 0 {vdd}
rmi4 mi4_drive mi4 1k
vsq sq_drive 0 0
rsq sq_drive sq 1k
vmq0 mq0_drive 0 0
rmq0 mq0_drive mq0 1k
vmq1 mq1_drive 0 0
rmq1 mq1_drive mq1 1k
vmq2 mq2_drive 0 0
rmq2 mq2_drive mq2 1k
vmq3 mq3_drive 0 0
rmq3 mq3_drive mq3 1k
vmq4 mq4_drive 0 0
rmq4 mq4_drive mq4 1k

xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.options klu

* The stop time is first_hold + (levels - 1) x hold.
.control
save v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn) v(pavail)
tran 20p 110n 0 20p
write p1db.raw v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn) v(pavail)
.endc
.end
