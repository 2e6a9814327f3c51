* vecmod front end: bias, input buffer and polyphase filter into the array, at code 9

.include $ROOT/spice/vecmod.spice
.include $ROOT/benches/bench_parts.spice

* supplies: the IP's own, and the bench's for the loads and the reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* 100 ohm differential source, AC only
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* enabled, and the reference
ven enable 0 {vdd}
ren enable en 100
xiref iref vddl 0 vm_iref_source

* code 9 (I = +20, Q = +24), held through the register's output resistance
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

* the whole IP, so that the filter drives the extracted core's own gates and wiring
xdut inp inn outp outn en iref si mi0 mi1 mi2 mi3 mi4 sq mq0 mq1 mq2 mq3 mq4 vdd 0 vecmod
xload outp outn vddl 0 vm_load

.control
op
let fe_nb_v = v(xdut.nb)
let fe_vin_v = v(xdut.vin)
let fe_vg_v = v(xdut.vg)
let fe_vcas_v = v(xdut.vcas)
let fe_buf_out_v = v(xdut.bp)
let fe_tail_v = v(xdut.xbuf.tail)
let fe_tap_v = v(xdut.tap)
let fe_idd_ma = -1000 * i(vdd)
print fe_nb_v fe_vin_v fe_vg_v fe_vcas_v fe_buf_out_v fe_tail_v fe_tap_v fe_idd_ma

* the three channel frequencies; the worst of each figure is kept
set ratios = ( )
set phases = ( )
set images = ( )
foreach freq 2.40e9 2.44e9 2.4835e9
  ac lin 1 $freq $freq
  let vpin = v(inp) - v(inn)
  let vi = v(xdut.ip) - v(xdut.in)
  let vq = v(xdut.qp) - v(xdut.qn)
  let gain_i = db(vi / vpin)
  let gain_q = db(vq / vpin)
  let gain_buf = db((v(xdut.bp) - v(xdut.bn)) / vpin)
  let ratio = 1e-4 * floor(1e4 * db(vq / vi) + 0.5)
  let phase = 180 / pi * cph(vi / vq)
  let image = 100 * mag((vi - j(vq)) / (vi + j(vq)))
  print gain_i gain_q gain_buf ratio phase image
  set ratios = ( $ratios "$&ratio" )
  set phases = ( $phases "$&phase" )
  set images = ( $images "$&image" )
  if $freq = 2.44e9
    set gains = ( "$&gain_i" "$&gain_q" "$&gain_buf" )
  end
end

let worst = vector(3)
let k = 0
foreach value $ratios
  let worst[k] = $value
  let k = k + 1
end
let fe_iq_ratio_db = vecmax(worst)
if -vecmin(worst) > vecmax(worst)
  let fe_iq_ratio_db = vecmin(worst)
end
let k = 0
foreach value $phases
  let worst[k] = $value - 90
  let k = k + 1
end
let fe_iq_phase_deg = 90 + vecmax(worst)
if -vecmin(worst) > vecmax(worst)
  let fe_iq_phase_deg = 90 + vecmin(worst)
end
let k = 0
foreach value $images
  let worst[k] = $value
  let k = k + 1
end
let fe_image_pct = vecmax(worst)
let level = vector(3)
let k = 0
foreach value $gains
  let level[k] = $value
  let k = k + 1
end
let fe_gain_i_db = level[0]
let fe_gain_q_db = level[1]
let fe_buf_gain_db = level[2]
print fe_gain_i_db fe_gain_q_db fe_buf_gain_db fe_iq_ratio_db fe_iq_phase_deg fe_image_pct
.endc
.end
