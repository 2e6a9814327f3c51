* vecmod power-down: EN low for 1 us, CLK at 50 MHz and CODE changing on every cycle

.include $ROOT/spice/vecmod.spice
.include $ROOT/build/flow/vm_ctrl_cells.spice
.include $ROOT/benches/bench_parts.spice
.options klu

* supplies: the IP's own, and the load's and reference's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* quiet 100 ohm differential source
rsrcp 0 inp 50
rsrcn 0 inn 50

* disabled throughout, reference source still on
ven enable 0 0
ren enable en 100
xiref iref vddl 0 vm_iref_source

* clock rising at 10 ns + k x 20 ns, reset released at 2 ns
vclk clock 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clock clk 50
cclk clk 0 5f
vrst reset 0 pwl(0 0 2n 0 2.1n {vdd})
rrst reset rst_n 50

* CODE counts up by one at 20 ns + k x 20 ns, half a period from the clock edge
vcode0 code0_drive 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vcode1 code1_drive 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
vcode2 code2_drive 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
vcode3 code3_drive 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
vcode4 code4_drive 0 pulse(0 {vdd} 320n 100p 100p 319.9n 640n)
vcode5 code5_drive 0 pulse(0 {vdd} 640n 100p 100p 639.9n 1280n)
rcode0 code0_drive code0 50
rcode1 code1_drive code1 50
rcode2 code2_drive code2 50
rcode3 code3_drive code3 50
rcode4 code4_drive code4 50
rcode5 code5_drive code5 50

* the logic as the kit's cells of its routed netlist, on the IP's supply
xlogic clk rst_n en code0 code1 code2 code3 code4 code5 si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0
+ vm_ctrl_cells

xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.control
save i(vdd) v.xiref.vout#branch
tran 1n 1.1u
meas tran idd_pd avg i(vdd) from=100n to=1.1u
let ipd_ua = -1e6 * idd_pd
print ipd_ua

* what the reference source gives the opened IREF pin
meas tran iref_pd avg v.xiref.vout#branch from=100n to=1.1u
let iref_pd_ua = 1e6 * iref_pd
print iref_pd_ua
.endc
.end
