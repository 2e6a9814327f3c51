# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that made them.

## The plan's gate bias was below threshold

The plan put the gm gates (VG) at 0.65 V. A `.dc` sweep of nfet_01v8 at tt showed a threshold of about 0.72 V at L = 0.15 um, so a W = 2 um device carried under 1 uA there. The gm device now runs at VG of about 0.83 V for 30 uA (gm about 0.36 mS), and the levels that follow it moved too: VCAS from about 1.0 to 1.19 V, the gm drains from 0.40 to 0.42 V, and VIN from 1.0 to 1.19 V, because the buffer pair needs about 0.82 V of Vgs on a tail node of 0.36 V. The plan's output DC of 0.77 V is 0.59 V here (the `ac` run at tt prints it), which the AC-coupled load does not see.

## Whole-circuit transients were too slow

A first transient of the whole circuit with a 10 ps step limit and ngspice's default sparse solver took 91 s of CPU for 50 ns, which puts a 400 ns wake-up run at about 12 minutes against the 6 minutes allowed. KLU (`.options klu`) and a 20 ps step limit, still 20 points a period at 2.44 GHz, bring it to about 34 s for 50 ns. The `wake` run at tt now takes 4.3 minutes and `func` 4.1 minutes (`signoff sim ... --corner tt --samples 0`).

## Driver pull-ups leaked 2.3 uA in power-down

The first `pd` operating point at ff, 1.89 V and 85 C drew 2.6 uA from VDD with the logic and the analog bias off. Splitting the supply by block put 2.3 uA in the steering drivers: each output that rests low leaves its 3 um pfet_01v8 pull-up off with the whole supply across it, and at L = 0.15 um that device leaks 115 nA at this corner (1 nA at L = 0.18 um, 16 pA as pfet_01v8_hvt). Every PMOS of `vm_drv` is now pfet_01v8_hvt, and the output pull-ups grew from 3 to 4 um to keep their drive (380 uA against 530 uA at 3 um). The drivers' leakage fell to 1.1 nA.

## Multi-finger devices simulated differently outside the sign-off tool

Scratch runs of the front end read 0.8 dB low against `signoff sim`. ngspice models multi-finger devices differently unless `set ngbehavior=hsa` is in the start-up file, which the sign-off tool writes and a plain scratch run does not. Every scratch deck now runs with it.

## Filter loss is larger than the plan's split

The plan gave the coupling and filter -6.0 dB. With 31 gm gates and 50 fF of wiring (about 143 fF) on each output against a second-stage capacitor of 152 fF, the front end loses 7.8 dB there at tt. We moved the stages from 300 to 350 ohm, which gained about 0.3 dB with no change in image ratio. The buffer gives +5.2 dB instead of +3.8 dB, and the whole chain still averages -1.1 dB at tt in the `ac` run.

## Make-before-break failed at ss on lightly loaded lines

The first `step` run at ss (`signoff run`, row `switch_source`) found the switch sources of bits I1 and Q2 falling to 0.40 V, 180 ps after the code step 10 to 11. At ss a switch's source sits only about 0.98 V below its gate (0.73 V when settled), so it follows whichever of the cell's gates is higher, and any dip of that gate shows up one for one. The drivers' DUM output took its pull-down straight from M, one gate delay ahead of POS, and a line of two or four cells falls fast even through a weak pull-down. A first fix, with every pull-down gate two inverters behind its pull-up gate, only raised the dip to 0.52 V: bit I3's DUM line still started to fall 50 ps after POS started to rise. Each pull-down gate now comes through two inverters with L = 1 um on their slow side, so it rises about 0.7 ns late at ss and falls at once. The rising line is then at full level before the falling one moves, and the lowest switch source over both steps is the settled level: 0.66 V at ss, 0.75 V at tt and 0.87 V at ff (`signoff sim signoff/vecmod.toml step`).
