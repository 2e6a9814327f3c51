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

The polyphase filter and the 62 cells are drawn together as `vm_core` (130 x 192 um, `doc/vm_core_layout.png`), and every figure in the first column of each pair below comes from its extracted netlist, with capacitance only and no wire resistance, and the blocks around it as schematics with estimated wire loads. These figures are from the whole CI run (`.ci/run` on a clean clone of commit d115087) of 2026-12-20, with eight fixed-seed mismatch samples at each corner for the `ac` rows. The figures in parentheses come from the schematic alone (the core's xschem and SPICE netlists with estimated wire loads), from `signoff sim signoff/vecmod.toml ac func wake pd p1db step frontend stab gm --schematic` of the same night at commit 27ce2ae, whose circuits are the same. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high passives) and ff (1.89 V, 85 C, low passives).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| RMS phase error, worst of 2.40/2.44/2.4835 GHz (deg) | at most 4.0 | 0.57 to 0.85 (0.55 to 0.78) | 0.36 to 0.81 (0.34 to 0.56) | 0.42 to 0.69 (0.50 to 0.63) |
| RMS gain error, worst frequency (dB) | at most 1.0 | 0.09 to 0.14 (0.09 to 0.12) | 0.07 to 0.13 (0.06 to 0.09) | 0.07 to 0.12 (0.08 to 0.10) |
| Average gain at 2.44 GHz (dB) | at least -10 | -3.84 to -2.73 (-0.49 to 0.55) | -2.28 to -0.97 (1.26 to 2.47) | -5.15 to -4.18 (-2.12 to -1.13) |
| Supply current spread over 64 states (%) | at most 3 | 0.04 to 0.08 (0.03 to 0.08) | 0.02 to 0.04 (0.01 to 0.04) | 0.08 to 0.13 (0.07 to 0.13) |
| Wake-up time (ns) | at most 150 | 45.1 (45.1) | 53.3 (53.3) | 38.5 (38.5) |
| Power-down current (uA) | at most 2 | | | 0.41 (0.41) |
| Enabled power (mW) | at most 22 | 18.4 (18.3) | | |
| Function, largest step error of 8 registered codes (deg) | at most 5.625 | 1.02 (1.01) | 0.40 (0.47) | 0.40 (0.68) |
| Phase margin of the bias loops (deg) | at least 60 | 109.9 | 79.9 | 112.6 |
| Stretch: RMS phase error (deg) | at most 2.5 | 0.85 (0.78) | 0.81 (0.56) | 0.69 (0.63) |
| Stretch: input 1 dB compression (dBm) | at least -8 | -14.4, missed (-14.3) | | |

Ranges are over the eight mismatch samples. The wake-up time moves in steps of one period of 2.44 GHz (0.41 ns), which is why the two columns agree. The phase margins come from `stab`, whose loops lie in `vm_bias` and stay on the schematic. The input compression point is a stretch row that the design does not aim at, because the overdrive it needs would cost the buffer 6 dB of gain. Extraction costs 2.5 to 3.5 dB of average gain, mostly in the summing lines (142 fF each) and the filter outputs (56.8 fF each), and leaves the phase error where mismatch puts it. The rows of the real-number model, the logic's own bench and its OpenROAD flow are not built yet and stand in `signoff/pending`, which CI prints.

`signoff/core.toml` signs the drawn core off on its own: DRC and LVS are clean (644 devices and 44 ports match), and its `core` bench, the `ac` deck with the extracted core between its own buffer and summing stage, gives an RMS phase error of 0.59, 0.33 and 0.38 degrees at tt, ss and ff without mismatch (row `core_rms_phase_err`, at most 4.0). Both planted faults of that configuration are caught, the Q steering lines crossed (`core_phase_tt`) and two steering taps exchanged in the layout script (LVS). Its last line in the CI run was SIGNOFF PASS.

The project's own rows keep cases of the design reviews and the corner crossings as gates. In the same runs they read as follows.

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output DC across the 64 states (mV) | at most 10 | 0.57 (0.51) | 0.23 (0.21) | 1.11 (1.01) |
| Lowest switch source over code steps 10 to 11 and 15 to 16 (V) | at least 0.55 | 0.82 (0.83) | 0.69 (0.71), at 85 C 0.66 (0.67) | 0.95 (0.96) |
| Largest step on VCAS over those steps (mV) | at most 5 | 1.40 (0.46) | 1.20 (0.38) | 1.50 (0.58) |
| Largest step on VG over those steps (mV) | at most 5 | 0.09 (0.09) | 0.08 (0.09) | 0.09 (0.08) |
| Filter image ratio on the array, eight samples (%) | at most 2 | 1.14 to 1.55 | 0.23 to 0.46, at 85 C 1.00 | 0.43 to 0.62 |
| Filter image ratio in `frontend`, code 9 (%) | at most 2 | 1.23 | 0.31 | 0.51 |
| Mean gm current against the replica's (%) | within 5 | 0.36 | -0.58 | 1.92 |
| Extracted I to Q coupling of the filter outputs (fF) | at most 2 | 0.363 | | |
| Spread of the four filter outputs' extracted totals (fF) | at most 1.5 | 0.038 | | |

`gm` stays on the schematic by design. Over the 30 samples a corner of `make mc`, which `doc/mismatch.md` records, the 124 gm devices spread by 11 to 14% (one sigma) within a sample, and the mean of a sample by 4.5 to 5.9% between samples, and no sample's RMS phase error exceeds 1.12 degrees.

The CI run took 9 minutes 8 seconds on 8 cores and 3,229 CPU-seconds (3,202 of user and 27 of system time), with the benches of each configuration run in parallel. A run of each bench, with eight at once, took:

| Bench | Seconds a run |
|---|---|
| `ac` (extracted core) | 35 to 94 |
| `core` (extracted core) | 67 to 75 |
| `func` | 97 to 104 |
| `wake` | 131 to 140 |
| `pd` | 81 |
| `p1db` | 107 |
| `step` | 55 to 62 |
| `frontend` | 6 to 13 |
| `stab`, `gm`, `iqcap` | 3 or less |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V for the analog blocks and the logic |
| INP, INN | input | RF input from a 100 ohm differential source, AC-coupled on chip |
| OUTP, OUTN | output | source-follower outputs into the next stage's AC-coupled input, about 0.59 V DC at tt |
| EN | input | enable, low is power-down |
| IREF | input | 50 uA into the pin, opened by the IP when EN is low |
| CLK | input | code clock, 50 MHz, gated by EN inside the IP |
| RST_N | input | asynchronous reset of the steering register to code 0, active low |
| CODE<5:0> | input | phase code, the output lags by CODE x 5.625 degrees |

EN is treated as synchronous to CLK. A code presented while EN is low is loaded on the first clock edge after EN rises.

## Using it

The project needs the sign-off command `signoff`, which is installed on the build machine with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and the sky130A PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything else (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.

On a fresh machine, these two commands do all the set-up (the Debian packages that the build uses, a folder for xschem under HOME) and then their job:

| Command | Job |
|---|---|
| `.ci/run ac` | the main job: the 64-state .ac run at tt with the extracted core, which prints the state table (gain, phase, errors, supply current, output DC, centre tap) and the figures |
| `.ci/run` | the tests: it calls `make check`, which builds everything from source, runs the tcltest tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |

Once set up, `make ac` and `make check` do the same. `make all` builds the xschem netlists, the core's GDS from its Magic script, the Icarus image of the logic, the decoder's table, the synthesised cell netlist and the generated `ac`, `core` and `gm` decks under `build/`. A single bench at one corner runs with `signoff sim signoff/vecmod.toml BENCH --corner tt --samples 0`, and `signoff run signoff/core.toml --only drc,lvs` checks the core's drawing in under a minute.

Three longer records are make targets that CI does not run. `make crossings` takes each block's shortest bench to the crossings of the specification's ranges that the three corners leave out (slow and hot, fast and cold, fast and hot at the lowest supply, and each process with the other end's passives), and `doc/crossings.md` holds its results. `make mc` runs `ac` and `gm` with 30 fixed-seed mismatch samples at each corner and prints the tables of `doc/mismatch.md`. `make layout-plot` draws `doc/vm_core_layout.png` from the GDS with KLayout, which needs `PYTHON_EXE` set to a Python that has the klayout module.

## Contents

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: `vm_inbuf`, `vm_ppf`, `vm_cell`, `vm_drv`, `vm_sum`, `vm_bias` |
| `spice/` | `vm_core` (the drawn core's schematic for LVS: the filter and the 62 cells) and `vecmod` (bias, buffer, core, drivers, summing stage and the wire loads outside the core) |
| `layout/` | the Magic script that draws `vm_core`, and the KLayout script of its picture |
| `rtl/` | `vm_ctrl`: clock gate, decoder input hold, decoder and steering register |
| `benches/` | ngspice decks, the Tcl generators of the `ac`, `core` and `gm` decks, the `stab` and `iqcap` commands, post-scripts, and the bench's source and load parts |
| `tcl/` | the measurement package `vmmeas`, synthesis and netlist conversion scripts, and the mismatch record's tables |
| `tests/` | tcltest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`vecmod`, the whole circuit, and `core`, the drawn core), the specification's locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, which adds five corners to the sign-off one |
| `doc/` | design review table, design notes, the corner crossings, the mismatch record and the core's picture |

The benches of `signoff/vecmod.toml` are `ac` (64 states by `alter`, one .ac with its operating point each), `func` (eight codes registered on CLK, one a cycle, with the logic co-simulated in Icarus through d_cosim), `wake` (EN rising at 20 ns, settled reference over 180 to 240 ns), `pd` (1 us of power-down with the logic as the kit's cells of its synthesised netlist), `p1db`, `step` (code steps 10 to 11 and 15 to 16), `frontend` (bias, buffer and filter into the array's gate load), `gm` (an .op at code 9 of every gm device's current, with the core opened in place so that it stays on the schematic) and `stab` (each local loop of the bias opened at one gate, with the buffer, the filter and the array's gates as its load). Every deck that instantiates `vm_core` simulates its extracted netlist. `signoff/core.toml` runs `core`, the `ac` deck with the extracted core and the blocks around it as fixtures, and `iqcap`, which reads the extracted capacitance of the filter outputs. Signals and clocks enter through a real source impedance with real edges, and the output drives a copy of the next stage's input on its own supply.

## References

J. S. Lee, W. J. Chang, K. H. Jang and T. H. Jang, "A 6-bit Digitally Controlled Vector-Sum Phase Shifter with Current Steering Architecture", for the two-stage polyphase filter and the binary-weighted cascode steering array.
