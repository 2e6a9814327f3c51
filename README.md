# holdcurrent_vecmod

holdcurrent_vecmod is a 6-bit vector-modulator phase shifter for 2.40 to 2.4835 GHz in SKY130, made for the receive channels of a duty-cycled radar chip. A common-source buffer drives a two-stage RC polyphase filter, whose I and Q outputs drive two arrays of 31 binary-weighted cascode unit cells. No cell ever turns off: each one is steered to the summing load with either polarity, or to a dummy load at the centre tap of the load. The supply current, the filter's load and every bias line therefore stay the same in all 64 states, so a beam step or a wake-up from power-down does not disturb the bias. A source follower drives the next stage.

```
 INP o--||--[vm_inbuf]--||--[vm_ppf]--IP,IN--[31 x vm_cell]--+--SUMP--[vm_sum]--o OUTP
 INN o--||--  CS pair,   RG  2-stage RC  QP,QN--[31 x vm_cell]--+--SUMN-- RL, RD, --o OUTN
              R loads    to VG   \_______ vm_core, drawn ______/   TAP,
                                                     |   POS/NEG/DUM   followers
 EN   o--[vm_bias]-- NB, VIN, VG, VCAS, FC     [10 x vm_drv]
 IREF o--  mirrors, fast charge                      |
 CLK, RST_N, CODE<5:0> o------[vm_ctrl]--- SI, MI<4:0>, SQ, MQ<4:0>
```

## Results

The polyphase filter and the 62 cells are drawn together as `vm_core` (`doc/vm_core_layout.png`), and every figure below comes from its extracted netlist, with capacitance only and no wire resistance, and the blocks around it as schematics with estimated wire loads. The figures are from the whole CI run (`.ci/run` on a clean clone of commit 5e889fe) of 2026-12-21, with eight fixed-seed mismatch samples at each corner for the `ac` rows. The datasheet (`doc/datasheet.md`) gives every row with its limit, its figure at each corner, its source and its run, with the noise figure, the real-number model and the plots. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high passives) and ff (1.89 V, 85 C, low passives).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| RMS phase error, worst of 2.40/2.44/2.4835 GHz (deg) | at most 4.0 | 0.54 to 0.87 | 0.38 to 0.66 | 0.39 to 0.60 |
| RMS gain error, worst frequency (dB) | at most 1.0 | 0.09 to 0.14 | 0.07 to 0.11 | 0.08 to 0.10 |
| Average gain at 2.44 GHz (dB) | at least -10 | -3.95 to -2.80 | -2.39 to -1.04 | -5.26 to -4.25 |
| Supply current spread over 64 states (%) | at most 3 | 0.04 to 0.08 | 0.02 to 0.05 | 0.08 to 0.14 |
| Wake-up time, 2 pF on the IREF line (ns) | at most 150 | 60.3 | 77.9 | 48.4 |
| Power-down current (uA) | at most 2 | | | 0.42 |
| Enabled power (mW) | at most 22 | 18.4 | | |
| Function, largest step error of 8 registered codes (deg) | at most 5.625 | 1.01 | 0.39 | 0.39 |
| Phase margin of the bias loops (deg) | at least 60 | 109.9 | 79.9 | 112.6 |
| Stretch: RMS phase error (deg) | at most 2.5 | 0.87 | 0.66 | 0.60 |
| Stretch: input 1 dB compression (dBm) | at least -8 | -14.4, missed | | |
| Model against transistors, difference of RMS phase errors (deg) | at most 1.0 | 0.021 | 0.009 | 0.016 |
| Failed checks of the logic's bench, and outputs unknown after reset | 0 and 0 | 0 and 0 | | |
| Violations after detailed routing of the logic | 0 | 0 | | |
| Worst slack of the routed logic at its slow and fast Liberty corners, 5% derate (ns) | at least 0 | 1.093 and 0.384 | | |

Ranges are over the eight mismatch samples. The wake-up time moves in steps of one period of 2.44 GHz (0.41 ns). It is longer than the 45.1, 53.3 and 38.5 ns of the bias before, because the IREF switch now waits about 10 ns after EN while the reference's line is drained, and the wake-up figure holds with up to 4 pF on that line. The phase margins come from `stab`, whose loops lie in `vm_bias` and stay on the schematic. The input compression point is a stretch row that the design does not aim at, because the overdrive it needs would cost the buffer 6 dB of gain. Extraction costs 2.5 to 3.5 dB of average gain against the schematic (runs at commit 27ce2ae and 3f0879e, before this drawing), mostly in the summing lines (146 fF each in the extraction of the redrawn core) and the filter outputs (58.3 fF each), and leaves the phase error where mismatch puts it. The model's row compares the real-number model with a .ac of the transistors at the same corner, without mismatch. The logic's rows are judged once, in Icarus and at the flow's own Liberty corners, and stand in the tt column. Both sign-off runs of CI for `signoff/vecmod.toml` and `signoff/core.toml` ended with SIGNOFF PASS. The sign-off's table marks every row of `signoff/vecmod.toml` "met on the schematic", because the bias, buffer, drivers and summing stage are still schematics, although the core inside those runs is its extracted netlist. The rows of `signoff/core.toml` are marked "met", on the extracted layout, and the macro's row stands open, met on the schematic only.

`signoff/core.toml` signs the drawn core off on its own: DRC and LVS are clean (44 ports match), and its `core` bench, the `ac` deck with the extracted core between its own buffer and summing stage, gives an RMS phase error of 0.58, 0.33 and 0.39 degrees at tt, ss and ff without mismatch (row `core_rms_phase_err`, at most 4.0). Both planted faults of that configuration are caught, the Q steering lines crossed (`core_phase_tt`, 103.5 degrees) and two steering taps exchanged in the layout script (LVS). The core's supply and row wiring carries at most half the kit's electromigration limit at 90 C on each of the 188 DC paths that `layout/vm_core_paths.txt` lists, which `make em` measures in the built GDS in CI (the tightest is the TAP trunk at 94% of the half limit, for the gain taper's 3.2 mA at ff).

`signoff/macro.toml` holds the whole analog macro `vecmod`, which is not drawn yet. Its row `macro_rms_phase_err` reads 0.60 degrees at tt on the schematic, and it stands open in `signoff/pending` until the macro has its layout, so that run ends with SIGNOFF OPEN. The pending list also holds the ground-drop record, which misses its target (design notes).

The project's own rows keep cases of the design reviews and the corner crossings as gates. In the same runs they read as follows.

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output DC across the 64 states (mV) | at most 10 | 0.57 | 0.23 | 1.10 |
| Lowest switch source over code steps 10 to 11 and 15 to 16 (V) | at least 0.55 | 0.82 | 0.69, at 85 C 0.66 | 0.95 |
| Largest step on VCAS over those steps (mV) | at most 5 | 1.33 | 1.15 | 1.42 |
| Largest step on VG over those steps (mV) | at most 5 | 0.09 | 0.08 | 0.09 |
| Filter image ratio on the array, eight samples (%) | at most 2 | 0.96 to 1.59 | 0.31 to 0.66, at 85 C 1.00 | 0.41 to 0.84 |
| Filter image ratio in `frontend`, code 9 (%) | at most 2 | 1.23 | 0.31 | 0.52 |
| Mean gm current against the replica's (%) | within 5 | 0.36 | -0.58 | 1.92 |
| Model against transistors, largest phase difference of a state with no offset removed (deg) | at most 0.55 | 0.378 | 0.311 | 0.464 |
| Model against transistors, largest gain difference of a state (dB) | at most 0.10 | 0.079 | 0.070 | 0.085 |
| The model's own RMS phase error (deg) | at most 4.0 | 0.562 | | |
| Extracted I to Q coupling of the filter outputs (fF) | at most 2 | 0.363 | | |
| Spread of the four filter outputs' extracted totals (fF) | at most 1.5 | 0.011 | | |
| What the reference source gives the opened IREF pin in power-down (uA) | at most 0.1 | | | 0.0009 |
| Register clock pulses over 100 held cycles of code (Icarus) | 0 | 0 | | |

`gm` stays on the schematic by design. Over the 30 samples a corner of `make mc`, which `doc/mismatch.md` records for the circuit before the repairs of the review of the built IP, the 124 gm devices spread by 11 to 14% (one sigma) within a sample, and the mean of a sample by 4.5 to 5.9% between samples, and no sample's RMS phase error exceeds 1.12 degrees. `make mc` was not run again on the redrawn core and the repaired bias. `make crossings` was, with the benches of commit 5e889fe, and none of its 25 runs failed (`doc/crossings.md` still gives the figures of its run of 2026-12-20).

The vecmod configuration also catches its three planted faults: the I drivers of bits 3 and 4 exchanged (`model_phase_tt`, 7.76 degrees), the model reading its table one code late (`model_phase_diff`, 6.67 to 6.85 degrees) and one step of the decoder's cosine table off by one (`logic_bench`, 224 failed checks).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V for the analog blocks and the logic |
| INP, INN | input | RF input from a 100 ohm differential source, AC-coupled on chip |
| OUTP, OUTN | output | source-follower outputs into the next stage's AC-coupled input, about 0.59 V DC at tt |
| EN | input | enable, low is power-down |
| IREF | input | 50 uA into the pin, opened by the IP when EN is low. The wake-up figure holds with up to 4 pF on the reference's line |
| CLK | input | code clock, 50 MHz. The register sees it only while EN is high and the decoded code differs from the registered one |
| RST_N | input | asynchronous reset of the steering register to code 0, active low |
| CODE<5:0> | input | phase code, the output lags by CODE x 5.625 degrees |

EN is treated as synchronous to CLK. A code presented while EN is low is loaded on the first clock edge after EN rises.

## Sign-off cost

CI's time goes almost all into the sign-off's simulations. Two clean clones, of commit 912ffc2 and of commit 5e889fe, ran `.ci/run` one after the other on the same 8-core machine on 2026-12-21, each alone on it: 912ffc2 took 28 minutes 41 seconds and 8,593 CPU-seconds (8,486 of user and 107 of system time), and 5e889fe 27 minutes 25 seconds and 7,999 CPU-seconds (7,894 and 104). The cut is 7%, against the half that the plan asks for. `step` at a 100 ps step and `wake` at 25 ps make it, while `func` and `p1db` keep 20 ps, because their step is held near 19 and 17 ps by ngspice's error control and a larger maximum only adds rejected steps. The `ac` runs, which take almost half, are unchanged: 1,113 of their 1,792 operating points still fall back from the direct iteration to gmin stepping, about four times as costly, for reasons that the design notes trace and leave open, and while an operating point costs that much the 168-point sweep is cheaper than three single-point analyses. Every bench prints the count as `op_fallbacks`. An earlier clean-clone run of 912ffc2 on the same machine, with scratch simulations sharing it, took 32 minutes 20 seconds and 8,526 CPU-seconds.

A run of each bench took, from the first to the last file of its run folder, with the benches of each configuration run eight at a time:

| Configuration | Bench | Runs | Seconds a run, 912ffc2 | Seconds a run, 5e889fe | Seconds in all, 912ffc2 | Seconds in all, 5e889fe |
|---|---|---|---|---|---|---|
| `vecmod` | `ac` (extracted core) | 28 | 88 to 215 | 81 to 197 | 3,852 | 3,829 |
| `vecmod` | `wake` | 3 | 350 to 356 | 269 to 280 | 1,060 | 822 |
| `vecmod` | `func` | 3 | 246 to 257 | 239 to 261 | 758 | 754 |
| `vecmod` | `step` | 4 | 114 to 126 | 26 to 29 | 484 | 110 |
| `vecmod` | `model` | 3 | 100 to 223 | 105 to 193 | 482 | 462 |
| `vecmod` | `p1db` | 1 | 273 | 245 | 273 | 245 |
| `vecmod` | `pd` (routed logic) | 1 | 200 | 195 | 200 | 195 |
| `vecmod` | `flow` | 1 | 110 | 116 | 110 | 116 |
| `vecmod` | `frontend` | 3 | 9 to 24 | 8 to 24 | 54 | 48 |
| `vecmod` | `gm`, `stab`, `logic` | 7 | 6 or less | 6 or less | 27 | 24 |
| `vecmod` | faults `bit_order_swapped`, `model_one_code_late`, `decoder_step_slip` | 5 | 2 to 195 | 2 to 229 | 550 | 667 |
| `core` | `core` (extracted core) | 3 | 99 to 164 | 110 to 173 | 386 | 424 |
| `core` | fault `q_axis_crossed`, `iqcap` | 2 | 0 to 123 | 0 to 92 | 123 | 92 |
| `macro` | `macro` (schematic) | 1 | 69 | 48 | 69 | 48 |
| | all | 65 | | | 8,428 | 7,835 |

The same runs differ by up to about 25% from one run to the next on this machine, as the faults and `core` show, so only the changes in `wake` and `step` stand out of that.

## Using it

The project needs the sign-off command `signoff`, which is installed on the build machine with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the sky130A PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything else (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.

On a fresh machine, these two commands do all the set-up (the Debian packages that the build uses, a folder for xschem under HOME) and then their job:

| Command | Job |
|---|---|
| `.ci/run ac` | the main job: the 64-state .ac run at tt and 27 C with the extracted core, which prints the state table (gain, phase, errors, supply current, output DC, centre tap) and the figures. It builds neither the logic's netlist nor its flow |
| `.ci/run` | the tests: it calls `make check`, which builds everything from source, runs the tcltest tests and the core's electromigration check (`make em`), runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |

Once set up, `make ac` and `make check` do the same. `make all` builds the xschem netlists, the core's GDS from its Magic script, the Icarus image of the logic, the decoder's table, the synthesised netlist, the logic placed and routed by the stock OpenROAD flow (about 115 CPU-seconds) and its cell-level SPICE netlist, and the generated `ac`, `core` and `gm` decks under `build/`. A single bench at one corner runs with `signoff sim signoff/vecmod.toml BENCH --corner tt --samples 0`, and `signoff run signoff/core.toml --only drc,lvs` checks the core's drawing in under a minute.

The longer records are make targets that CI does not run. `make crossings` takes each block's shortest bench to the crossings of the specification's ranges that the three corners leave out (slow and hot, fast and cold, fast and hot at the lowest supply, and each process with the other end's passives), and `doc/crossings.md` holds its results. `make mc` runs `ac` and `gm` with 30 fixed-seed mismatch samples at each corner and prints the tables of `doc/mismatch.md`. `make beam-sweep` runs all 64 codes up and back down at the 50 MHz bench clock through `vm_ctrl` and the real-number model, wake-up included, and `make model-band` compares the model with the transistors over 2.3 to 2.6 GHz; `doc/model_records.md` holds both. `make plots` repeats the `ac` and `wake` runs at tt and draws the datasheet's plots with gnuplot (`apt-get install -y gnuplot-nox`, which CI does not need). `make layout-plot` draws `doc/vm_core_layout.png` from the GDS with KLayout, which needs `PYTHON_EXE` set to a Python that has the klayout module. `make ground-drop` extracts the core with wire resistance in a scratch configuration and runs the 64 states at tt beside the capacitance-only core, with the supply current, the average gain and the highest piece of the core's ground (about an hour, most of it in the resistive run); the design notes hold its result. The noise figure of the datasheet comes from `signoff sim signoff/vecmod.toml noise --corner tt --samples 0` (and ss, ff), a bench that no row names, so `signoff run` leaves it out.

## Contents

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: `vm_inbuf`, `vm_ppf`, `vm_cell`, `vm_drv`, `vm_sum`, `vm_bias` |
| `spice/` | `vm_core` (the drawn core's schematic for LVS: the filter and the 62 cells) and `vecmod` (bias, buffer, core, drivers, summing stage and the wire loads outside the core) |
| `layout/` | the Magic script that draws `vm_core`, the list of its DC current paths for the electromigration check, and the KLayout script of its picture |
| `rtl/` | `vm_ctrl`: clock gate, decoder input hold, decoder and steering register, and its testbenches (the decoder's table, the self-checking bench around the model, the reset test) |
| `model/` | `vm_model`, the real-number model, and its Icarus testbenches for the 64-state sweep and the beam sweep |
| `flow/` | the stock OpenROAD flow's configuration for `vm_ctrl`, its constraints, the script that runs it and the timing script for each Liberty corner |
| `benches/` | ngspice decks, the Tcl generators of the `ac`, `core` and `gm` decks, the `stab` and `iqcap` commands, post-scripts, and the bench's source and load parts |
| `tcl/` | the measurement package `vmmeas`, synthesis and netlist conversion scripts, and the mismatch record's tables |
| `tests/` | tcltest tests, the electromigration check of the drawn core (`em_check.py`, on KLayout's Python module), their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the three sign-off configurations (`vecmod`, the whole circuit, `core`, the drawn core, and `macro`, the whole analog macro still to be drawn), the specification's locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, which adds five corners to the sign-off one |
| `doc/` | the datasheet and its plots (gnuplot scripts in `doc/plots/`), design review table, design notes, the corner crossings, the mismatch record and the model records |

The benches of `signoff/vecmod.toml` are `ac` (64 states by `alter`, one .ac with its operating point each), `func` (eight codes registered on CLK, one a cycle, with the logic co-simulated in Icarus through d_cosim), `wake` (EN rising at 20 ns, settled reference over 180 to 240 ns), `pd` (1 us of power-down with the logic as the kit's cells of its routed netlist from the OpenROAD flow), `p1db`, `step` (code steps 10 to 11 and 15 to 16), `frontend` (bias, buffer and filter into the array's gate load), `gm` (an .op at code 9 of every gm device's current, with the core opened in place so that it stays on the schematic) `stab` (each local loop of the bias opened at one gate, with the buffer, the filter and the array's gates as its load), `model` (the real-number model's table from a per-bit .ac, its wake-up from a transient of the bias and front end, the model's 64 states in Icarus against its own 64-state .ac of the transistors), `logic` (the self-checking Icarus testbench of `vm_ctrl` around the model, and the reset test) and `flow` (the stock OpenROAD flow on `vm_ctrl`, routed, with OpenSTA at the slow and fast Liberty corners). Every deck that instantiates `vm_core` simulates its extracted netlist. `signoff/core.toml` runs `core`, the `ac` deck with the extracted core and the blocks around it as fixtures, and `iqcap`, which reads the extracted capacitance of the filter outputs. Signals and clocks enter through a real source impedance with real edges, and the output drives a copy of the next stage's input on its own supply.

## References

J. S. Lee, W. J. Chang, K. H. Jang and T. H. Jang, "A 6-bit Digitally Controlled Vector-Sum Phase Shifter with Current Steering Architecture", for the two-stage polyphase filter and the binary-weighted cascode steering array.
