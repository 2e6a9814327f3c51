vm_ctrl co-simulation through d_cosim

.param supply=1.8

* Co-simulated logic and its bridges
* Sign-off runs replace $ROOT by the project root. Note that ngspice
* lower-cases the whole path. The d_cosim delay stands in for the
* flip-flops' clock-to-Q.
.model vm_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/vm_ctrl.vvp"] delay=300p
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p

ain [clk rst_n en code0 code1 code2 code3 code4 code5]
+ [d_clk d_rst_n d_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5] logic_in
actrl [d_clk d_rst_n d_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5]
+ [d_si d_mi0 d_mi1 d_mi2 d_mi3 d_mi4 d_sq d_mq0 d_mq1 d_mq2 d_mq3 d_mq4] vm_ctrl_logic
aout [d_si d_mi0 d_mi1 d_mi2 d_mi3 d_mi4 d_sq d_mq0 d_mq1 d_mq2 d_mq3 d_mq4]
+ [si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4] logic_out

* Output loads
csi si 0 5f
cmi0 mi0 0 5f
cmi1 mi1 0 5f
cmi2 mi2 0 5f
cmi3 mi3 0 5f
cmi4 mi4 0 5f
csq sq 0 5f
cmq0 mq0 0 5f
cmq1 mq1 0 5f
cmq2 mq2 0 5f
cmq3 mq3 0 5f
cmq4 mq4 0 5f

* Clock at 50 MHz, rising at 10 ns + k x 20 ns
vclk clk_source 0 pulse(0 {supply} 10n 200p 200p 9.8n 20n)
rclk clk_source clk 50
cclk clk 0 5f

* Reset released at 15 ns, EN low over 80-125 ns and 160-172 ns
vrst rst_n 0 pwl(0 0 15n 0 15.2n {supply})
ven en 0 pwl(0 {supply} 80n {supply} 80.2n 0 125n 0 125.2n {supply}
+ 160n {supply} 160.2n 0 172n 0 172.2n {supply})

* Codes 9, 27 (40 ns), 45 (60 ns), 63 (80 ns), 54 (140 ns), 18 (160 ns)
vcode0 code0 0 pwl(0 {supply} 140n {supply} 140.2n 0)
vcode1 code1 0 pwl(0 0 40n 0 40.2n {supply} 60n {supply} 60.2n 0 80n 0 80.2n {supply})
vcode2 code2 0 pwl(0 0 60n 0 60.2n {supply} 160n {supply} 160.2n 0)
vcode3 code3 0 pwl(0 {supply} 140n {supply} 140.2n 0)
vcode4 code4 0 pwl(0 0 40n 0 40.2n {supply} 60n {supply} 60.2n 0 80n 0 80.2n {supply})
vcode5 code5 0 pwl(0 0 60n 0 60.2n {supply} 160n {supply} 160.2n 0)

.control
set num_threads=1
save si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4
tran 1n 200n 0 20p
linearize

* Registered state a little after each edge, and inside reset
let high = 0.9
let si_bit = si gt high
let mi_word = (mi0 gt high) + 2 * (mi1 gt high) + 4 * (mi2 gt high) + 8 * (mi3 gt high) + 16 * (mi4 gt high)
let sq_bit = sq gt high
let mq_word = (mq0 gt high) + 2 * (mq1 gt high) + 4 * (mq2 gt high) + 8 * (mq3 gt high) + 16 * (mq4 gt high)
echo "time_ns SI MI SQ MQ"
foreach t 12 25 35 55 75 95 115 135 155 175 185 195
  let s1 = si_bit[$t]
  let m1 = mi_word[$t]
  let s2 = sq_bit[$t]
  let m2 = mq_word[$t]
  echo "$t $&s1 $&m1 $&s2 $&m2"
end
.endc

.end
