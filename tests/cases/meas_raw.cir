* sources of known phase and gain for the raw reader and fit tests
.param rload = 100
.param cload = {1 / (2 * 3.141592653589793 * 2.44e9 * rload)}

* tran: one lagging and one leading sine at 2.44 GHz, and a pulse whose
* edges make the time steps uneven
va a 0 dc 0.5 sin(0.5 0.2 2.44g 0.1n 0 30)
vb b 0 dc 0 sin(0 0.1 2.44g 0 0 150)
vp p 0 dc 0 pulse(0 1 1n 20p 20p 0.5n 1.3n)
rp p 0 1k

* ac: differential drive into an RC low-pass and a CR high-pass, each with
* its corner at 2.44 GHz
vinp inp 0 dc 0 ac 0.5 0
vinn inn 0 dc 0 ac 0.5 180
rlp inp outp {rload}
clp outp 0 {cload}
rln inn outn {rload}
cln outn 0 {cload}
chp inp hp {cload}
rhp hp 0 {rload}
chn inn hn {cload}
rhn hn 0 {rload}

.control
set num_threads=1
op
tran 10p 8n
ac lin 41 2.40g 2.56g

setplot op1
write meas_raw_bin.raw v(a) v(b)
set appendwrite
setplot tran1
write meas_raw_bin.raw v(a) v(b) v(p)
setplot ac1
write meas_raw_bin.raw v(inp) v(inn) v(outp) v(outn) v(hp) v(hn)

unset appendwrite
set filetype=ascii
setplot op1
write meas_raw_ascii.raw v(a) v(b)
set appendwrite
setplot tran1
write meas_raw_ascii.raw v(a) v(b) v(p)
setplot ac1
write meas_raw_ascii.raw v(inp) v(inn) v(outp) v(outn) v(hp) v(hn)
.endc
.end
