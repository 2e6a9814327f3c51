* vecmod front end: bias, input buffer and polyphase filter into the array's gate load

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

xbias en iref nb vin vg vcas fc fcb vdd 0 vm_bias
xbuf inp inn bp bn vin nb fc fcb vdd 0 vm_inbuf
xppf bp bn ip in qp qn vg fc fcb 0 vm_ppf

* One axis side of the array as the filter sees it: 31 gm gates, their cascodes on
* VCAS, and the steering switch that sets the cascode drain. vi counts the current.
.subckt fe_gm_load G VCAS VDDL VSS
xgm d G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=31
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcas c VCAS d VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=31
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsw s VDDL c VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=31
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vi VDDL s 0
.ends fe_gm_load

xlip ip vcas vddl 0 fe_gm_load
xlin in vcas vddl 0 fe_gm_load
xlqp qp vcas vddl 0 fe_gm_load
xlqn qn vcas vddl 0 fe_gm_load

* the two follower sinks, 16 NB units each, into the summing stage's outputs
xsink outs nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16 m=2
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0
rsink vddl outs 400

* wiring: buffer to filter, filter outputs at the allowed 50 fF, bias lines
cwbp bp 0 20f
cwbn bn 0 20f
cwip ip 0 50f
cwin in 0 50f
cwqp qp 0 50f
cwqn qn 0 50f
cwnb nb 0 80f
cwvin vin 0 30f
cwvg vg 0 40f
cwvcas vcas 0 60f
cwfc fc 0 40f
cwfcb fcb 0 40f

.control
op
let fe_nb_v = v(nb)
let fe_vin_v = v(vin)
let fe_vg_v = v(vg)
let fe_vcas_v = v(vcas)
let fe_buf_out_v = v(bp)
let fe_tail_v = v(xbuf.tail)
let fe_gm_drain_v = v(xlip.d)
let fe_gm_ua = 1e6 * i(v.xlip.vi) / 31
let fe_idd_ma = -1000 * i(vdd)
print fe_nb_v fe_vin_v fe_vg_v fe_vcas_v fe_buf_out_v fe_tail_v fe_gm_drain_v fe_gm_ua fe_idd_ma

* the three channel frequencies; the worst of each figure is kept
set ratios = ( )
set phases = ( )
set images = ( )
foreach freq 2.40e9 2.44e9 2.4835e9
  ac lin 1 $freq $freq
  let vpin = v(inp) - v(inn)
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let gain_i = db(vi / vpin)
  let gain_q = db(vq / vpin)
  let gain_buf = db((v(bp) - v(bn)) / vpin)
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
