* vecmod function: codes 0, 9, 18 to 63 registered on a 50 MHz clock, one a cycle, the logic co-simulated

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

* enabled from the start
ven enable 0 {vdd}
ren enable en 100
xiref iref vddl 0 vm_iref_source

* clock rising at 10 ns + k x 20 ns, reset released at 5 ns
vclk clock 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clock clk 50
cclk clk 0 5f
vrst reset 0 pwl(0 0 5n 0 5.2n {vdd})
rrst reset rst_n 50

* code 9 k from 20 k ns, each loaded on the edge 10 ns later; 9 k repeats k in both halves of the code
vcode0 code0_drive 0 pwl(0 0 19.9n 0 20.1n {vdd} 39.9n {vdd} 40.1n 0 59.9n 0 60.1n {vdd} 79.9n {vdd} 80.1n
+ 0 99.9n 0 100.1n {vdd} 119.9n {vdd} 120.1n 0 139.9n 0 140.1n {vdd})
rcode0 code0_drive code0 50
ccode0 code0 0 5f
vcode1 code1_drive 0 pwl(0 0 39.9n 0 40.1n {vdd} 79.9n {vdd} 80.1n 0 119.9n 0 120.1n {vdd})
rcode1 code1_drive code1 50
ccode1 code1 0 5f
vcode2 code2_drive 0 pwl(0 0 79.9n 0 80.1n {vdd})
rcode2 code2_drive code2 50
ccode2 code2 0 5f
vcode3 code3_drive 0 pwl(0 0 19.9n 0 20.1n {vdd} 39.9n {vdd} 40.1n 0 59.9n 0 60.1n {vdd} 79.9n {vdd} 80.1n
+ 0 99.9n 0 100.1n {vdd} 119.9n {vdd} 120.1n 0 139.9n 0 140.1n {vdd})
rcode3 code3_drive code3 50
ccode3 code3 0 5f
vcode4 code4_drive 0 pwl(0 0 39.9n 0 40.1n {vdd} 79.9n {vdd} 80.1n 0 119.9n 0 120.1n {vdd})
rcode4 code4_drive code4 50
ccode4 code4 0 5f
vcode5 code5_drive 0 pwl(0 0 79.9n 0 80.1n {vdd})
rcode5 code5_drive code5 50
ccode5 code5 0 5f

* logic: the RTL in Icarus through d_cosim, bridged to the drivers' inputs
.model vm_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/vm_ctrl.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
ain [clk rst_n en code0 code1 code2 code3 code4 code5]
+ [d_clk d_rst_n d_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5] logic_in
actrl [d_clk d_rst_n d_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5]
+ [d_si d_mi0 d_mi1 d_mi2 d_mi3 d_mi4 d_sq d_mq0 d_mq1 d_mq2 d_mq3 d_mq4] vm_ctrl_logic
aout [d_si d_mi0 d_mi1 d_mi2 d_mi3 d_mi4 d_sq d_mq0 d_mq1 d_mq2 d_mq3 d_mq4]
+ [si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4] logic_out

xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.control
save v(outp) v(outn) v(inp) v(inn) v(si) v(mi0) v(mi1) v(mi2) v(mi3) v(mi4) v(sq) v(mq0) v(mq1) v(mq2) v(mq3) v(mq4)
tran 20p 170n 0 20p
write func.raw
.endc
.end
