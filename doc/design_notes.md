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

## Filter and load resistors at widths the layout generator cannot draw

Magic's res_high_po generator draws only the kit's widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um and clamps any other, which would have left the 4 um filter resistors at 241 instead of 350 ohm. Every res_high_po of every block was re-sized from the kit model (325 ohm/sq in the body, a head of 346 ohm um over the width) to the same value at a kit width, as one instance: the filter's eight resistors from 4 x 3.036 um to 5.73 x 4.89 um, RG to 1.41 x 7.49 um, the buffer's loads to 5.73 x 1.93 um and its bias resistors to 0.69 x 11.71 um, RL to 5.73 x 2.24 um, RD to 2.85 x 3.92 um, and the bias block's resistors to 0.69 um wide. The wider filter resistors carry more parasitic capacitance, and the front end's gain into the array fell by 0.05 dB. The image ratio stayed at 1.28% at tt, 1.26% at ss and 85 C, and 1.05% at ff and -40 C (`signoff sim signoff/vecmod.toml frontend --corner ss --at temp=85 --samples 0` and the like, on the schematic).

## The 64-state run solved every operating point twice

Each state ran an `op` for its DC figures and then an `.ac`, which solves the operating point again. With `.options keepopinfo` the `.ac` keeps its own operating point as a plot, and the deck writes that one. The run at tt fell from 80 s to 44 s (`signoff sim signoff/vecmod.toml ac --corner tt --samples 0`, alone on a core, on the schematic). The 168 frequency points cost about 0.1 s of a state's 1 s, and three single-frequency analyses would each solve the operating point again (2.1 s a state in a trial of eight states), so the deck keeps one linear sweep, the shortest that holds all three channel frequencies.

## Transients longer than their figures need

`func` registered a code every two clock cycles and ran 330 ns, and `wake` ran to 400 ns for a settled reference over 300 to 400 ns. On the schematic at tt the output after wake-up is within 0.002 dB and 0.01 degree of that reference from 120 ns on, so `wake` now stops at 240 ns with its reference over 180 to 240 ns (t_wake 44.67 ns and 17.89 mW, unchanged). `func` registers a code on every cycle and fits 12 ns windows after 6 ns of settling, over 170 ns; its largest step error moved from 1.016 to 1.024 degrees. The runs at tt took 77 s and 63 s instead of 127 s and 117 s (`signoff sim ... --corner tt --samples 0`, on the schematic).

## The first drawing of the core loaded the summing nodes with 400 fF

The first drawing placed the cells in eight rows of eight, with the summing lines and every steering line running the full length of each row. Extracted, SUMP and SUMN carried 385 and 428 fF and TAP 401 fF, against 110 fF estimated, each filter output 96 fF against 50 fF, and each steering line 160 to 230 fF. With RL at 200 ohm the summing nodes' pole fell near 2 GHz, and the average gain at tt dropped from -1.14 dB on the schematic to -5.97 dB. The steering lines also coupled 18 fF into each filter output and 34 fF into VCAS, and the step on VG over a code step grew from 0.08 to 3.7 mV (`ac` and `step` at tt, `--samples 0`, with that drawing's layout key). The drawing that stands has four rows of sixteen cells, the output trunks on metal4 with a VSS line between the I and Q trunks, and a grounded metal3 patch wherever a trunk crosses other lines. Extracted, the summing lines carry 142 fF, TAP 119 fF and each filter output 56.8 fF, the average gain at tt is -3.03 dB and the VG step 0.23 mV.

## The step bench lost its probes in the extracted core

LVS pairs the cells of one bit with each other in any order, so the extracted netlist kept the schematic's names only for the single cell of bit 0, and the `step` bench found none of the other switch sources. The layout script now labels the switch sources of the first cell of each bit in the top cell (`xcI1_0_CP` and so on), which the extracted netlist gives as `xci1_0_cp`. The sign-off tool passes a deck's probe names unchanged, so `step` saves both the schematic's and the extracted names, and its post-script counts the 20 it needs.

## The core's bench failed on the blocks around the core

The configuration of the drawn core listed the buffer, bias, summing stage and drivers as cells without a layout, so that its `core` bench could hold the whole signal path, and the sign-off tool failed both core rows because those blocks had no layout. They are now fixtures of the bench: `benches/fixtures.tcl` wraps their xschem netlists as subcircuits, and the core's own deck includes them. The rows are judged on the extracted core alone.

## One replica device set the current of the whole array

With mismatch, the 124 gm devices copy the threshold error of the single replica device in `vm_bias`, so the array's mean current moved by 10 to 12.5% (one sigma) from sample to sample while the cells' own errors average to about 1% (the mismatch record, on the schematic). The mean moves the average gain and the centre tap, which fell to 0.50 V at ss in one of 30 samples. The replica is now eight units of the cell's size in parallel, each under its own cascode, fed 240 uA by 24 units of the PMOS mirror, which adds 0.38 mW. Over 12 samples of `gm` at tt the sigma of the array's mean current fell from 3.64 to 1.67 uA (11.4% to 5.1%) and that of the centre tap from 87 to 42 mV. The VG loop's crossover moved from about 12 MHz to 350 MHz and its phase margin to 107 to 113 degrees (`stab` at tt, ss and ff, on the schematic).

## The off cells' cascodes ran out of headroom at ss and 85 C

At the slow and hot crossing the resistors sit about 6% above their ss values, and in code 16, with the 31 cells of one axis steered to DUM, the centre tap fell so far that the switch sources of those cells reached 0.552 V on the extracted core, 2 mV above the 0.55 V at which the cascodes start to leave saturation (`make crossings`, `step` at slow_hot). The off cells' switches are in triode, so their sources follow DUM, which sits RD/2 times the off current below the summing nodes. RD went from 591 to 450 ohm (2.25 RL), which raises DUM by about 0.15 V in that state. The switch source at slow_hot is now 0.656 V. The lighter load on the output costs about 0.7 dB of gain, and the average gain at ff on the extracted core is -4.84 dB (`ac --corner ff --samples 0`).

## The extracted filter missed its image ratio at the hot end of the passives

Extraction adds capacitance that the schematic's models leave out: Magic extracts the overlap of each MIM capacitor's plates as a parasitic of about 5% on top of the model, and the wiring to the gates and between the stages adds more. The filter's RC therefore sat about 5% above the schematic's, and at the crossing with the largest RC (ff, 1.89 V, 85 C, high passives) the image ratio on the array reached 2.001% against the 2% of the row `image_ratio_array` (`make crossings`, `ac` at fast_high_passives, extracted core), with 1.90% at ss and 85 C. The filter's eight resistors went from 350 to 331 ohm (5.73 x 4.55 um), which centres the filter's RC range again. On the extracted core the image ratio at the four crossings is now 1.00 to 1.29% and at tt, ss and ff 1.25, 0.32 and 0.55% (`signoff sim ... ac --samples 0`), and the RMS phase error at the crossings 0.51 to 0.60 degrees instead of up to 0.86. With the filter centred for the extracted load, the `frontend` bench, which loaded the schematic filter with lumped gates and 50 fF of estimated wiring, read 2.03% at the opposite crossing (ss, -40 C, low passives) against 1.29% on the extracted core. `frontend` now drives the whole IP with the extracted core at code 9, and reads 0.51 to 1.28% over the five crossings.

## The noise bench could not put its source at 290 K

A noise figure takes the source's noise at the standard 290 K, while the corners run at -40, 27 and 85 C. Giving the source resistors their own temperature failed in ngspice 45. In a scratch deck at 85 C, `temp=16.85` on an ideal 100 ohm resistor gave the noise of about 317 K, and an `alter` of its `dtemp` by -68.15 read back as 290 and gave the noise of 648 K. A `dtemp` written in the netlist works, but the deck does not know the corner's temperature. The `noise` bench therefore writes the source resistor's own temperature (`@rsrcp[temp]`) beside the noise densities, and its post-script scales the source's share to 290 K. Left uncorrected, the figure would read 0.91 dB high at ss and 0.90 dB low at ff (`signoff sim signoff/vecmod.toml noise --samples 0` at each corner, commit e7760a1).

## The raw reader refused noise plots

ngspice types the vectors of a `.noise` plot as `voltage-density`, and `vmmeas::read_raw` took only letters and underscores in a type, so it failed on the first noise run with a garbled variable line. It now takes hyphens as well, and the noise tests read such files.

## The model's wake-up fit started before EN

The first `model` bench fitted 1 - exp(-(t - t0 - delay) / tau) to the amplitude of the filter outputs by a least-squares line through ln(1 - a/final) between 10% and 90% of the final amplitude, and at tt it gave a delay of -23.0 ns and a tau of 27.1 ns, which the model refuses. The front end wakes in two steps. The filter outputs rise within about 10 ns to 12.09 mV, and stay there while FC is high, 1.1 dB below their final 13.80 mV, until the fast charge ends about 43 ns after EN (the transient of `benches/model.tcl`). The plateau lies between the two levels, so the line through it is shallow and crosses zero before EN. The bench now takes the times at which the envelope last rises through half its final amplitude and through 0.5 dB below it, the specification's wake-up tolerance, and solves for the delay and tau through those two points. At tt this gives 2.85 ns and 14.28 ns, so the model settles 44.0 ns after EN, as the filter outputs do and close to the 45.1 ns of the `wake` bench (`signoff sim signoff/vecmod.toml model --corner tt --samples 0`).

## The flow buffered the logic's ports with delay cells

The first run of the stock OpenROAD flow on `vm_ctrl` put a clkdlybuf4s15_1 on every port, because `buffer_ports` picks its own cell when none is named. The outputs then missed their 4 ns budget at the slow corner by 0.128 ns before repair, and the repair only resized those buffers to other delay cells (dlymetal6s*), which left 0.023 ns. The flow now names buf_2 for the port buffers and keeps the clkdlybuf4s and dlymetal6s cells out of use. The worst setup slack at the slow corner is 1.18 ns, at MI[0] (`make all` at commit c1627c2).

## A clock tree ahead of the gate ran in power-down

With the first routed netlist that it simulated, `pd` read 21.3 uA at ff, against 0.41 uA with the synthesised netlist. The clock tree builder had put two buffers between CLK and the gate's AND and six between CLK and the latch, three of them delay buffers that balance the latch against the registers behind the gate, and all of them switch at 50 MHz while EN is low. The input buffers on CODE also switched ahead of the decoder's input hold. The tree now starts at the gate's output (`-clk_nets clock_gate.GCLK`) and only the outputs get port buffers, so CLK reaches the latch and the AND unbuffered and CODE reaches the hold gates directly. `pd` reads 0.417 uA at ff (`signoff sim signoff/vecmod.toml pd --corner ff` at commit c1627c2). Note that `set_cts_config -skip_nets CLK` does not do this, because it skips the whole tree and left the twelve registers on the gate's and2_0.

## The gate's enable needed a hold buffer at the fast corner

With the latch and the AND on the same unbuffered clock, the latch output moves about 0.15 ns after the clock falls at the fast corner, and the clock-gating hold check on the AND had 0.058 ns before repair, under the 0.1 ns hold margin of the flow. The flow put a dlygate4sd3_1 between the latch and the AND, which brings the gating hold slack to 0.393 ns on the routed layout (`make all` at commit c1627c2). The buffer sits on the enable, which does not switch in power-down.

## A latch that borrows time read as zero slack

EN arrives half a period after the rising edge, just as the gate's latch opens, so the latch borrows 0.19 ns at the slow corner and 0.13 ns at the fast one, and OpenSTA reports its input with a slack of exactly zero. The flow's first figures were therefore 0.0 ns at both corners. OpenSTA hands the borrowed time to the path that starts at the latch, the gating setup check on the AND, which has 7.89 and 9.25 ns. The flow's reader now leaves a latch input that borrows within its limit out of the worst and counts it apart, and `slack_slow_ns` and `slack_fast_ns` read 1.178 and 0.393 ns (`make all` at commit c1627c2).

## A reset held from time zero left the register unknown

The first run of the logic bench failed four checks in its first 50 ns, with the steering register unknown. The bench held RST_N low from time zero, and a process that waits for `negedge RST_N` sees no edge in a level that starts low, so the register stayed unknown until EN rose and the clock loaded it. The bench now asserts reset at 2 ns, and the reset test at 15 ns. Silicon resets on the level, so this concerns only simulation, but every testbench of the RTL should assert reset after time zero.

## The register was clocked on every edge while the code held still

The review of the built IP found the steering register clocked at 50 MHz whenever EN was high, so its 48th and 49th harmonics fell at 2.40 and 2.45 GHz on the IP's supply. The logic bench now counts the rising edges of the register's clock over four held codes of 25 cycles each, and on the old RTL it counted 100 of 100 and failed 182 checks that expect no pulse without a change of state. The clock gate's enable is now EN and a difference between the decoded and the registered state, so a held code leaves only the gate's latch toggling. The count is 0 and the logic alone draws 0.345 uA instead of 14.7 uA at tt with code 9 held (a scratch deck of the routed netlist, EN high, 100 to 300 ns).

## The decoder's table came from an unknown clock edge

With the change-gated clock, the table writer printed the register as unknown after reset, while the gate-level netlist gave a known value. Its reset was held low from time zero, so no reset edge fired, and the register had been loaded only because Icarus takes the gated clock's step from 0 to unknown as a rising edge. With a change-gated clock the row of code 0 would also have come from the reset state instead of the decoder. The table writer and the model's sweep testbench now pulse reset after time zero, and the table writer loads code 32 first. `make table synth-check` gives the same 64 codes as before.

## The comparison took most of the clock gate's setup margin

The gate's enable now passes through the decoder and the 12-bit comparison, and CODE arrives 10 ns into the cycle, so at the slow Liberty corner the gate's latch borrows 5.55 of the 9.74 ns that it may borrow, and the gating setup slack on the AND fell from 7.89 to 2.83 ns (the flow's OpenSTA reports, `make all`). It is still met with the 5% derate. A faster clock or a later CODE would have to be checked again.

## The IREF line's charge ended the fast charge early

With 2 pF on the reference's line, a deck of the bias, buffer, filter and the array's gate load at tt ended FC 16.9 ns after EN instead of 44.3 ns, PB fell to 0.31 V instead of 1.07 V, and VCAS was still 60 mV high 150 ns after EN. The whole circuit read a wake-up of 38.5 ns at ss, shorter than without the line, because the early end of FC happened to suit it. In power-down the IP opens IREF, so the line charges to the reference's supply, and at EN its charge landed on NRG, which pulled PB down and charged the timer through its PB mirror. Holding the line in power-down would sink the whole reference. Now a delay of 9.3, 11.5 and 7.9 ns from ENI (tt, ss, ff) keeps the IREF switch open and NRG low, while a diode clamp that nothing mirrors drains the line, and the timer takes its 10 uA from a mirror of NRG of its own (PT) instead of PB. With 2 pF, FC now ends within 3.3 ns of its time without the line and never earlier, VIN's peak and VCAS 150 ns after EN agree within 1.7 mV, and the wake-up reads 60.3, 77.9 and 48.4 ns (`signoff sim signoff/vecmod.toml wake --samples 0` at each corner, extracted core, against 45.1, 53.3 and 38.5 ns before with no line). The bias now starts about 3 ns later with the line, because the clamp leaves it up to 90 mV low.

## The line rang against NRG at ss

Once the switch closed on a line of 2 pF, the line overshot by 21 mV about 25 ns after EN at ss and NB peaked high. The IREF switch's resistance into the gate capacitance of NRG adds a pole to the reference unit's loop, and the line makes its other pole slow. The loop was already thin in the first bias, 48.9 degrees at ss. `stab` now also opens this loop at XM21 (`iref_line_pm_deg`, beside the two VG loops of `bias_stability`), and the switch went from 2 to 8 um, which gives 76.5 degrees at ss and a monotonic transient.

## The first delay spread too far over the corners

The first delay was a 50 kOhm res_high_po into 128 fF, with the clamp's switches 8 um wide. It gave 6.2 ns at ff against 11.7 ns at ss, and with the narrow switches the clamp had not drained a line of 3 pF at ff when the delay ended, so FC still ended 4.3 ns early there. A long-channel NMOS (W = 0.5 um, L = 4 um) discharging 98 fF is slower when hot, which narrows the spread to 7.9 to 11.5 ns, and the switches went to 24 um. The clamp is three times the reference unit's W/L: at twice, the line was still 160 mV high when the switch closed at ff, and from four times on it pulled the line 80 mV low at ss. The wake-up now holds undisturbed up to 4 pF on the line at ff, and up to 5 pF at tt and 7 pF at ss in the bias deck. With 5 pF at ff the row still reads 45.5 ns, but FC ends 5.7 ns early and VCAS overshoots by 33 mV.

## The core's row stacks were single cuts, and its ground rose 22 mV

The review of the built IP counted one via2 and one via3 cut on every row stack of the core, where a parked row puts 1.02 mA at tt and 1.11 mA at ff through its TAP stack, 2.1 to 2.3 times the kit's 0.48 mA a cut. The array's ground was 0.3 um metal2 in each row, reached from one VSS pin through single cuts. The ground-drop record (`make ground-drop` at commit 977dd99, on that core) gave 9.45 against 10.23 mA and -5.41 against -3.50 dB of average gain with wire resistance against capacitance only, and a highest gm source 21.0 mV above the pin. The supply and row wiring of the core is redrawn:

- a metal1 plate over both gm sources of every cell, reaching the row through nine via1 cuts;
- VSS rows of 1.53 um metal2, each tied to both shields and to six metal5 straps through 3 x 3 via2 and via3 arrays and two via4 cuts;
- a metal5 grid of six vertical straps 3.2 um wide, row straps of 1.6 um and two top straps, kept off the polyphase filter, whose capacitors end 4.7 um below the grid;
- both shields 1.4 um wide with a VSS pin 2.8 um wide at the top of each;
- six via2 and six via3 cuts on each TAP stack, three and four on each SUMP and SUMN stack, and the TAP trunk and its row lines sized for the gain taper's 3.2 mA at ff.

The table below gives each kind of path at its worst, with its DC current at ff and what `make em` measured in the built GDS. The complete list of 188 paths is `layout/vm_core_paths.txt`, which the check reads, and the limits are half the kit's average-current limits at 90 C from the sky130_fd_sc_hd technology LEF. Each row line is listed per side of its stack, where at most eight cells (the outer 0.3 um part of TAP, five) flow, and every VSS shield, pin and metal5 strap at the whole core's 4.3 mA, so that one pin alone may carry it. The kit's technology LEF gives no limit for licon or a poly body. RD in `vm_sum`, which is not drawn yet, carries up to 1.6 mA a side with the taper, and the heads of its 2.85 um res_high_po hold 48 mcon cuts and 2.81 um of metal1 each, which carry 8.6 and 3.9 mA at half the limit.

| Path | Current at ff (mA) | Width or cuts | Half the limit (mA) | Use |
|---|---|---|---|---|
| gm source, mcon | 0.035 | 5 cuts | 0.90 | 4% |
| cell ground plate to the row, via1 | 0.070 | 9 cuts | 1.31 | 5% |
| cell branch to SUMP, SUMN or TAP, via1 | 0.035 | 1 cut | 0.145 | 24% |
| VSS row line, metal2 | 1.11 | 1.53 um | 2.14 | 52% |
| VSS row stack to a shield or strap, via2 and via3 | 1.11 | 9 cuts each | 2.16 | 51% |
| VSS row stack to metal5, via4 | 1.11 | 2 cuts | 2.49 | 45% |
| TAP row line, outer and middle, metal2 | 0.35 and 0.56 | 0.3 and 0.5 um | 0.42 and 0.70 | 83% and 80% |
| TAP row stack, via2 and via3 | 1.11 | 6 cuts each | 1.44 | 77% |
| SUMP or SUMN row line, metal2 | 0.28 | 0.3 um | 0.42 | 67% |
| SUMP or SUMN row stack, via2 and via3 | 0.56 | 3 and 4 cuts | 0.72 and 0.96 | 78% and 58% |
| TAP trunk and pin, metal4 | 3.2 | 1.0 um | 3.4 | 94% |
| SUMP or SUMN trunk and pin, metal4 | 1.53 | 1.0 um | 3.4 | 45% |
| VSS shield, metal4 | 4.3 | 1.4 um | 4.76 | 90% |
| VSS pin pad to metal5, via4 | 4.3 | 4 cuts | 4.98 | 86% |
| VSS pin, metal4 | 4.3 | 2.8 um | 9.52 | 45% |
| metal5 vertical, row and top straps | 4.3 | 3.2, 1.6 and 3.6 um | 16.3, 8.1 and 18.3 | 26%, 53% and 23% |

In a scratch .op of the core's resistive extraction with 30 uA (tt) and 34.7 uA (ff) into each gm source, and both pins at 0 V, the metal1 over the sources rose 0.42 to 0.68 mV at tt and 0.49 to 0.79 mV at ff, against 11.9 to 21.7 mV before. A hand sum of the path at ff gives about 0.86 mV, with the largest shares in the metal5 straps and the via4 cuts at the pins. The device terminals themselves sit a further 2.78 mV higher at 30 uA, because Magic extracts 92.5 ohm of diffusion, contact and local-interconnect resistance inside each gm device's source, the same in every device. At the terminals the drop is therefore 3.20 to 3.46 mV at tt and 3.70 to 4.00 mV at ff, over the 2 mV that the plan allows by 1.5 and 2.0 mV, while the wiring's own share meets it. Magic's netlist has one port node for the two VSS pins, so that .op restored the second pin by splitting the resistor from its via4 down the shield. The ground-drop record below sees the core through the single port node.

## A wide TAP line and a close metal5 strap loaded the core

Widening every TAP row line to 0.6 um raised TAP's extracted capacitance from 119 to 147 fF, mostly to VSS and to the DUM lines beneath it. The line is now 0.3 um outside and 0.5 um only over the middle 41 um, where more than five cells' current flows, and TAP reads 129 fF. A metal5 strap at x = 39.4 um, 3.9 um from the I trunk, gave the I outputs 0.25 fF more than the Q outputs. The straps now sit 7.9 um from both trunks and the trunks' trims were set again, so the four filter outputs read 58.28 to 58.29 fF (`output_cap_balance` 0.011 fF). Against the drawing before, SUMP and SUMN gained 3.6 fF each (145.9 fF), the filter outputs 1.5 fF, VCAS 40.6 fF, and the average gain at tt fell by 0.11 dB (`signoff sim signoff/vecmod.toml ac --corner tt --samples 0`, -3.609 against -3.499 dB).

## The bias's delay made the 64-state operating points slow

With the IREF delay in `vm_bias`, the 64-state `ac` run at tt had not finished after 20 minutes, against about 1.5 minutes before. From the third state on, ngspice's dynamic and true gmin stepping failed and every operating point ended in source stepping, 20 to 70 s each. Scratch runs of five states with one change each showed that a nodeset of ENR alone removed the failures, that the clamp's inner nodes and the width of the IREF switch moved the time from case to case, and that the PB pull-up gated by ENR was the change that broke convergence. That pull-up is again gated by ENI, as before the repair. While NRG is held low until ENR, nothing draws from PB and it rests at the level of its diode, so the line's charge still cannot reach it. The 64 states at tt now take 236 s on a loaded machine, against 148 s for the bias before the repair in the same deck, with no failed gmin stepping.

With mismatch samples the runs at tt still took up to 14 minutes, because some samples again ended in gmin and source stepping. A nodeset of ENR alone at 1.8 V had made five states converge in 2 to 3 s each in the scratch runs, so `vecmod` now carries `.nodeset v(xbias.enr)=1.8`. ENR is high in every enabled operating point, so the nodeset only sets the first guess, and in power-down the solution still finds it low. The eight samples at tt then ran their 64 states each with no failed stepping, in about 190 s a run with ten runs sharing the machine, and the wake-up at tt was unchanged at 60.25 ns (`signoff sim signoff/vecmod.toml ac --corner tt --samples 8` and `wake --corner tt --samples 0` at commit 8fd8006 with the nodeset added).

## The ground-drop record misses its 1% and 0.3 dB

`make ground-drop` extracts the core with wire resistance in a scratch configuration and runs the 64 states at 2.44 GHz at tt beside the core extracted with capacitance only. The resistive netlist holds 36,054 resistors above 100 kOhm, almost all of them on VSS, and every one lies in parallel with a lower path: no piece of VSS reaches the VSS node only through them, so the netlist is simulated as extracted. On the redrawn core (commit b80076a) it gives:

| 64 states at 2.44 GHz, tt | Capacitance only | With wire resistance | Before the redraw, with wire resistance |
|---|---|---|---|
| Mean supply current (mA) | 10.236 | 10.022 (-2.09%) | 9.449 against 10.225 (-7.59%) |
| Average gain (dB) | -3.609 | -4.591 (-0.98 dB) | -5.413 against -3.499 (-1.91 dB) |
| Highest VSS piece, a gm device's source terminal (mV) | 0 | 4.23 | 21.0 |

The record therefore misses the plan's 1% and 0.3 dB, and it stands in `signoff/pending`. Two causes remain, and neither is in the ground wiring. Scratch runs of code 0 with one class of nets shorted put 0.45 dB of the loss in the resistance of the signal lines (filter outputs, summing lines and the poly of the gm gates), which the review of the built IP found consistent with the image ratio. The rest comes from the 92.5 ohm that Magic extracts inside each gm device's source, which lifts every source terminal 2.8 mV above its metal and takes about 2% of the cells' current, while the VG replica in `vm_bias` is still a schematic and has no such resistance. The netlist has one port node for the two VSS pins, so this record sees the core through one pin and reads 4.23 mV where the .op with both pins read 3.46 mV. The replica will be drawn and extracted with the macro, which should take the current's share back, and the signal lines' share needs a record of its own before any line is widened.

## The model's wake-up fit ended before the fast charge did

With the IREF delay, FC ends about 78 ns after EN at ss, and the `model` bench's transient of the front end stopped 78 ns after EN, with its settled window over the last 10 ns. At ss in the CI run of commit b80076a the fit therefore took the plateau before FC's release as the settled output, and gave a delay of 31.7 ns and a time constant of 2.3 ns, so the model settled at 38.2 ns against the `wake` bench's 77.9 ns. No row holds the model's wake-up. The transient now runs to 140 ns, and the fit gives 19.8 ns and 19.8 ns, settled at 76.9 ns at ss, and 59.2 ns at tt as before (`signoff sim signoff/vecmod.toml model --samples 0` at tt and ss).

## The gm deck refused the nodeset

With the nodeset of ENR in `vecmod`, `make all` stopped at the `gm` deck: its generator opens `vecmod` in place and refused any dot card inside the subcircuit. The generator now carries `.nodeset` cards over to the deck's top level, where the names of `vecmod`'s nets stand unchanged, and still refuses any other card. `gm` at tt then read 0.36% as before (`signoff sim signoff/vecmod.toml gm --corner tt --samples 0` at commit b80076a).

## A stale GDS during the drawing

A scratch script wrote `build/layout/vm_core.gds` while the core was being redrawn, and `make layout` then did not rebuild it, because the rule depends only on the layout script, so one resistive extraction was of the wrong drawing. Every figure of the redrawn core in these notes comes from a GDS that was deleted and built again by `make layout`. The rule was left as it is, since no make target writes that file from anything else.

## The operating points still fall back to gmin stepping

In the CI run of commit 912ffc2, 1,113 of the 1,792 operating points of the `ac` runs fell back to dynamic gmin stepping, every one at ss. A state whose direct iteration converges takes about 57 iterations and 0.83 s, and one that falls back takes about 241 iterations and 3.3 s (state 4 at ss, one `op` with rusage, on the extracted core). The cause is still open after three recorded attempts, and every bench now prints its count as `op_fallbacks`.

We took the circuit apart in scratch decks at ss, each a copy of one state of the 64-state deck with `gminsteps=0 srcsteps=0` and `optran 1 0 0 0 0 0`, so that ngspice prints the last two iterates. The review's trial had kept the nodeset of ENR, and with it the `gm` deck at ss still ended with BP and BN at 1.43 and -0.45 V and the tail at -1.32 and 0.09 V. Without the nodeset the same deck converged directly in 37 iterations, and in the 64-state deck the bias and the buffer then converged in every failing state. What kept moving were the parked cells: the switch sources of the 23 cells steered to DUM in state 4 swung between 0.85 and 3.19 V, the upper value far above their own gate at 1.71 V. In such an iterate TAP equals SUMP, because no parked current flows, and the next one sends the sources back down past their level. With the bias's four outputs, the drivers' twelve lines and the buffer's tail current all replaced by ideal sources at their solved values, the whole IP converged in 11 iterations. Putting back any one of the three brought the failures back:

- The real drivers, with the bias and tail ideal, failed three of four states tried (4, 5 and 8). The cells' lines reach their levels only after the drivers' logic settles, and in the iterates before that a cell can have all three switches off. Its switch source is then fed by the cascode's current alone and jumps by volts, and from above its gate the cell does not recover. A mini deck of 23 parked and 39 steered cells behind RL and RD, with ideal gate lines, converged from the default start in 15 of 15 bias points, but from a switch source started at 3.2 V it failed in 6 of 15, and with the parked cells alone in 15 of 15.
- The real bias, with its logic, the drivers and the tail ideal, failed three of the same four states. The bias alone converges, but in 44 iterations (53 with its logic replaced by ideal levels), and its reference input is fragile: the bench's PMOS source into M21, whose gate is closed onto its drain through the IREF switch, failed at the nominal point and in 2 of 54 reference currents and supplies, because the switch carries no current and its drain and source swap from one iterate to the next. With the switch in series with the diode instead, so that it carries the reference current, the same deck converged in 8 iterations at all 54 points.
- The buffer alone, with NB and VIN ideal, failed in 17 of 30 pairs of NB and VIN at ss. Its pair runs at about 0.15 V of overdrive on a saturated tail, so in an iterate where the pair is below threshold the step on the tail node is the tail current over the pair's subthreshold conductance, tens of volts, and the tail device then conducts backwards. An ideal tail current, or the pair at a quarter of its width, converged at all 30 points, and a tail at L = 0.18 um in 29 of 30.

Three attempts on the whole 64-state deck, each without mismatch (operating points that fell back, of 64 a run; the runs at 85 C come from the hot image-ratio row, which `--corner` moves to each corner):

| Run | tt | tt, 85 C | ss | ss, 85 C | ff | ff, 85 C |
|---|---|---|---|---|---|---|
| CI at 912ffc2: nodeset of ENR, KLU | 40 | | 64 | 40 | 33 | |
| 1. Nodeset removed | 33 | 50 | 34 | 64 | 62 | 62 |
| 2. ngspice's sparse solver in place of KLU, nodeset kept | 38 | 64 | 64 | 51 | 11 | 11 |
| 2. Sparse solver, nodeset removed | 28 | 23 | 39 | 1 | 52 | 52 |
| 3. The buffer's tail, its mirror diode and the summing stage's sinks at L = 0.18 um, with the nodeset | 39 | 55 | 64 | 45 | 25 | 25 |

(`signoff sim signoff/vecmod.toml ac --corner C --samples 0` in scratch copies of commit 912ffc2, with the core extracted, one run folder each.) No attempt removed the fallbacks or lowered them at every corner, because each moves only one of the fragile places while the parked cells fail whichever start they get. Neither a larger `gmin` (up to 1e-8) nor `nodedamping`, `oldlimit` or `itl1` up to 300 changed state 4, and ngspice does not honour an `itl1` under 100. An `rshunt` of 100 kOhm on every node did make it converge in 26 iterations, which confirms that conductance at the high-impedance nodes is what the iteration lacks, but it adds about 10 uS to each bias node and is no fix. A fix has to give the buffer's pair more overdrive or a degenerated tail, put the IREF switch in series with the reference diode, and keep a parked cell's switch source from running away while the drivers settle. The buffer is reworked for the input compression point next and the bias is drawn with the macro after it, so the changes are left to those steps, and the nodeset stays in `vecmod`, as the plan asks, until every corner and sample runs without it and without a fallback.

## The 64-state sweep stays

Three single-point `.ac` analyses a state at 2.40, 2.44 and 2.4835 GHz solve three operating points where the 168-point sweep solves one. Side by side at tt and 27 C, without mismatch, the sweep took 148 CPU-seconds with 40 of its 64 operating points falling back, and the three single points 314 CPU-seconds with 120 of 192 (scratch copies of commit 912ffc2, with the core extracted, each alone on a core). While an operating point costs about 2 s, the sweep is the cheaper, so `ac` and `core` keep it and the datasheet's band plots still come from the `ac` run.

## The transients' steps, chosen side by side

Each transient kept its stimulus, its levels and its windows, and was run at tt without mismatch at today's step and at larger ones, with every figure held to 1% of its value at today's step, or to 0.5% of the row's limit for a figure under 5% of it, and the step error of `func` to 0.02 degree (`signoff sim signoff/vecmod.toml BENCH --corner tt --samples 0 -j 1` in a scratch copy of commit 912ffc2, with the core extracted, three runs at a time, CPU-seconds from `/usr/bin/time`; repeated identical runs differed by up to 25%).

| Bench | Steps tried | Step taken | First figure to break the bound | CPU-seconds, old step and new |
|---|---|---|---|---|
| `wake` | 20, 25, 30, 40 ps | 25 ps | settled amplitude, -1.05% at 30 ps | 345 and 234 |
| `step` | 20, 25, 30, 40, 50, 100 ps | 100 ps | none (VCAS step -0.38% at 100 ps) | 199 and 67 |
| `model`, front end | 25, 30, 40, 50, 80 ps | 50 ps | the sine fit fails at 80 ps (six points a period) | 137 and 136, the whole bench |
| `func` | 20, 25, 30, 40 ps | 20 ps | step error +0.024 degree at 40 ps | 243 and 315 at 30 ps |
| `p1db` | 20, 22, 25, 30, 40 ps | 20 ps | small-signal gain -1.03% at 25 ps | 250 and 248 at 22 ps |
| `pd` | 1 ns, 1 ns with 2 ns maximum, 2, 5, 10 ns | 1 ns | power-down current +1.9% at 2 ns | 232 and 150 at 2 ns |

`step` follows only the code edges and the bias lines, because its source is quiet. `func` and `p1db` keep 20 ps although a larger step passes their bound, because ngspice's error control already holds their step near 19 and 17 ps, and a larger maximum step only added rejected steps: `func` at 30 ps took 20 to 30% more CPU in both rounds, and `p1db` at 22 ps the same. `frontend` has no transient. The decks now save only what their post-scripts, measures and the datasheet's wake plot read.

## The flow failed under a parallel make

`make -j 3 crossings` stopped in the OpenROAD flow with "No rule to make target ... 2_1_floorplan.sdc", while `make check` builds it one step at a time and passed. The caller's job slots reached the flow's own make through MAKEFLAGS, and its floorplan steps then started out of order. `flow/run.tcl` now clears MAKEFLAGS and MFLAGS before it starts the flow, and `make -j 3 crossings` built the flow and went on.

## The fallback count failed `stab` at one crossing

The first reader of `op_fallbacks` gave each "Doing analysis" line the fallback notes that followed it, and failed a log with a note ahead of every analysis line. At fast_cold `stab`'s log began with "Starting dynamic gmin stepping", because its own ngspice run writes the notes to stderr unbuffered and the analysis lines to a buffered stdout, and the bench failed in `make crossings`. The reader now tells one operating point's fallbacks apart by the notes alone: a chain starts at the first stepping or transient-start note and ends at the note of the method that completes. The analysis lines only bound the count, and a log with more chains than analyses is an error.
