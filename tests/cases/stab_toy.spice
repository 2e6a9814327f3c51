* A linear two-pole loop for the bias loop bench's tests. toy_amp has the
* pins of a MOS device: a non-inverting stage into Rm and Cm, then an
* inverting transconductor, with Rin and Cin at its gate. toy_loop ties the
* drain to the gate and loads it with Ro and Co.

.subckt toy_amp D G S B
g1 S m G S 1m
rm m S 1k
cm m S 1p
g2 D S m S 10m
rin G S 2k
cin G S
+ 0.5p
.ends toy_amp

.subckt toy_loop VSS
XA1 n n VSS VSS toy_amp
ro n VSS 10k
co n VSS 1p
.ends toy_loop
