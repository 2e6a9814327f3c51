* power staircase into a cubic stage of known compression, for the p1db post-script

* staircase as in the p1db bench
.param first_dbm = -30
.param step_db = 2
.param levels = 15
.param first_hold = 8n
.param hold = 6n
.param ramp = 0.4n
.func step_index(x) = min({levels} - 1, max(0, floor(x) + min(1, (x - floor(x)) * {hold} / {ramp})))
bpavail pavail 0 v = {first_dbm} + {step_db} * step_index((time - {first_hold}) / {hold})

* source, terminated by 100 ohm, so the pins see half the open-circuit voltage
bsrcp srcp 0 v = 0.5 * sqrt(0.8 * pow(10, v(pavail) / 10)) * sin(2 * pi * 2.44G * time)
bsrcn srcn 0 v = -0.5 * sqrt(0.8 * pow(10, v(pavail) / 10)) * sin(2 * pi * 2.44G * time)
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* y = gain (x - cubic x^3) on the differential pin voltage x. Its fundamental
* is gain x (1 - 3 cubic x^2 / 4), which is 1 dB down at a pin amplitude of
* vknee, set here for -6 dBm of available power.
.param gain = 0.5
.param vknee = {0.5 * sqrt(0.8 * pow(10, -0.6))}
.param cubic = {4 * (1 - pow(10, -0.05)) / (3 * vknee * vknee)}
bdiff diff 0 v = {gain} * v(inp, inn) * (1 - {cubic} * v(inp, inn) * v(inp, inn))
boutp outp 0 v = 0.8 + 0.5 * v(diff)
boutn outn 0 v = 0.8 - 0.5 * v(diff)

.control
set num_threads=1
tran 20p 92n 0 20p
write p1db.raw v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn) v(pavail)
.endc
.end
