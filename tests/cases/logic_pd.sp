vm_ctrl supply current from its kit cells, power-down at ff

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* Found from this deck's own folder
.include ../../build/ctrl/vm_ctrl_cells.spice
.temp 85

.param supply=1.89
.param enable=0
.param clock_swing={supply}
.param code_swing={supply}

vdd vdd 0 {supply}

xctrl clk rst_n en code0 code1 code2 code3 code4 code5
+ si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vm_ctrl_cells

* Clock at 50 MHz with 100 ps edges
vclk clk_source 0 pulse(0 {clock_swing} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 100

* Reset pulse at the start, then EN held
vrst rst_source 0 pwl(0 0 5n 0 5.1n {supply})
rrst rst_source rst_n 100
ven en_source 0 {enable * supply}
ren en_source en 100

* CODE alternates between 21 and 42, so every bit moves on every cycle
vcode0 code_source0 0 pulse(0 {code_swing} 15n 100p 100p 19.9n 40n)
vcode1 code_source1 0 pulse({code_swing} 0 15n 100p 100p 19.9n 40n)
vcode2 code_source2 0 pulse(0 {code_swing} 15n 100p 100p 19.9n 40n)
vcode3 code_source3 0 pulse({code_swing} 0 15n 100p 100p 19.9n 40n)
vcode4 code_source4 0 pulse(0 {code_swing} 15n 100p 100p 19.9n 40n)
vcode5 code_source5 0 pulse({code_swing} 0 15n 100p 100p 19.9n 40n)
rcode0 code_source0 code0 100
rcode1 code_source1 code1 100
rcode2 code_source2 code2 100
rcode3 code_source3 code3 100
rcode4 code_source4 code4 100
rcode5 code_source5 code5 100

* Loads of the steering lines (one driver input each)
csi si 0 3f
cmi0 mi0 0 3f
cmi1 mi1 0 3f
cmi2 mi2 0 3f
cmi3 mi3 0 3f
cmi4 mi4 0 3f
csq sq 0 3f
cmq0 mq0 0 3f
cmq1 mq1 0 3f
cmq2 mq2 0 3f
cmq3 mq3 0 3f
cmq4 mq4 0 3f

.control
set num_threads=1
save vdd#branch

* Power-down, CLK and CODE running
tran 50p 1.2u 0 50p
meas tran idd_pd avg vdd#branch from=200n to=1.2u
let ipd_ua = -idd_pd * 1e6
echo "ipd_ua = $&ipd_ua"

* Power-down, every input static
alterparam clock_swing=0
alterparam code_swing=0
reset
tran 50p 1.2u 0 50p
meas tran idd_static avg vdd#branch from=200n to=1.2u
let ipd_static_ua = -idd_static * 1e6
echo "ipd_static_ua = $&ipd_static_ua"

* Enabled, for comparison
alterparam clock_swing=1.89
alterparam code_swing=1.89
alterparam enable=1
reset
tran 50p 1.2u 0 50p
meas tran idd_on avg vdd#branch from=200n to=1.2u
let idd_enabled_ua = -idd_on * 1e6
echo "idd_enabled_ua = $&idd_enabled_ua"
.endc

.end
