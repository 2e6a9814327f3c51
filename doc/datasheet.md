# holdcurrent_vecmod datasheet

holdcurrent_vecmod is a 6-bit vector-modulator phase shifter for 2.40 to 2.4835 GHz in SKY130. A common-source buffer drives a two-stage RC polyphase filter, and its I and Q outputs feed two arrays of 31 binary-weighted cascode cells whose currents sum in a resistive load with source-follower outputs. Every cell carries its current in every state. A cell is steered to the summing load with either polarity or to a dummy load at the load's centre tap, so the supply current, the input impedance and the bias lines stay the same in all 64 states. Each step of CODE delays the output by 5.625 degrees.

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

CLK, RST_N and CODE<5:0> belong to the steering logic (`vm_ctrl`), which decodes the code into a sign and a 5-bit magnitude for each axis and registers them. The analog subcircuit `vecmod` in `spice/vecmod.spice` has the other ports of the table and takes the register's outputs SI, MI<4:0>, SQ and MQ<4:0> in place of the three logic ports. The `ac` and `noise` benches drive those steering inputs directly, through 1 kOhm for the register's output resistance, and `func` runs the logic in Icarus beside the transistors. EN is treated as synchronous to CLK, and a code presented while EN is low is loaded on the first clock edge after EN rises. The register is clocked only while EN is high and the state decoded from CODE differs from the registered one. With a held code, or in power-down, only the clock gate's latch sees CLK. Its switching current still carries CLK's harmonics, of which the 48th and 49th fall at 2.40 and 2.45 GHz, so CLK should be stopped where no clock line may reach the supply. Reset still sets code 0.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Source | 100 ohm differential |
| Load | the next stage's input: 1 pF coupling, 20 kOhm bias to 1.0 V, an LVT follower on its own supply |
| Reference | 50 uA into IREF, from a source whose line carries 2 pF in every bench |
| Code clock | 50 MHz |

The specification is signed off at three corners.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.71 V | -40 C | high |
| ff | ff | 1.89 V | 85 C | low |

## How the figures are defined

Gain and phase are those of the differential output (OUTP - OUTN) over the differential input at the pins (INP - INN), with the 100 ohm source driving the pins and the load copy on the outputs. Because the input is taken at the pins, the source's own divider is not part of the gain. A code lags code 0 by CODE x 5.625 degrees when it is ideal. The phase error of a code is its phase plus CODE x 5.625 degrees, less the offset that all codes share (their circular mean), and the gain error is its gain less the mean gain of the 64 codes. RMS errors are taken over the 64 codes at 2.40, 2.44 and 2.4835 GHz, and the worst of the three is the figure. The average gain is the mean of the 64 gains in dB at 2.44 GHz.

The polyphase filter and the 62 cells are drawn as one block, `vm_core`, and every figure marked "extracted core" comes from its extracted netlist. Extraction gives capacitance only, with no wire resistance and no inductance. The blocks around the core (bias, buffer, drivers, summing stage) are schematics with estimated wire loads. The effect of the core's wire resistance is recorded outside the sign-off by `make ground-drop` (below).

## Specification

The figures are from the whole CI run (`.ci/run` on a clean clone of commit 5e889fe, 2026-12-21), whose sign-off runs of `signoff/vecmod.toml` and `signoff/core.toml` both ended with SIGNOFF PASS. Where a cell gives a range, the row was run with eight fixed-seed mismatch samples at each corner, and the range spans the eight. "Extracted core" means that `vm_core` (the polyphase filter and the 62 cells) is simulated from its extracted netlist and the other blocks from their schematics with estimated wire loads. Model figures come from the real-number model against a .ac of the transistors with the extracted core, at the same corner and without mismatch. Every bench puts 2 pF of line capacitance on IREF. The sign-off's own table marks the rows of `signoff/vecmod.toml` "met on the schematic", because the blocks around the core are schematics, and the rows of `signoff/core.toml` "met", on the extracted layout.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| RMS phase error (deg), `rms_phase_err` | at most 4.0 | 0.54 to 0.87 | 0.38 to 0.66 | 0.39 to 0.60 | extracted core | CI, 5e889fe |
| RMS gain error (dB), `rms_gain_err` | at most 1.0 | 0.09 to 0.14 | 0.07 to 0.11 | 0.08 to 0.10 | extracted core | CI, 5e889fe |
| Average gain at 2.44 GHz (dB), `avg_gain` | at least -10 | -3.95 to -2.80 | -2.39 to -1.04 | -5.26 to -4.25 | extracted core | CI, 5e889fe |
| Supply current spread over 64 states (%), `idd_spread` | at most 3 | 0.04 to 0.08 | 0.02 to 0.05 | 0.08 to 0.14 | extracted core | CI, 5e889fe |
| Wake-up time (ns), `wake_time` | at most 150 | 60.3 | 77.9 | 48.4 | extracted core | CI, 5e889fe |
| Power-down current (uA), `pd_current` | at most 2, at ff | | | 0.42 | extracted core, logic as routed cells | CI, 5e889fe |
| Enabled power (mW), `power` | at most 22, at tt | 18.4 | | | extracted core | CI, 5e889fe |
| Largest step error of 8 registered codes (deg), `function_tt` and `function` | at most 5.625 | 1.01 | 0.39 | 0.39 | extracted core, logic in Icarus | CI, 5e889fe |
| Phase margin of the bias loops (deg), `bias_stability` | at least 60 | 109.9 | 79.9 | 112.6 | schematic | CI, 5e889fe |
| Model against transistors, difference of RMS phase errors (deg), `model_match` | at most 1.0 | 0.021 | 0.009 | 0.016 | model and extracted core | CI, 5e889fe |
| Failed checks of the logic's bench (3,499 checks), `logic_bench` | 0 | 0 | | | RTL and model in Icarus | CI, 5e889fe |
| Outputs unknown after reset (1,008 samples), `logic_reset` | 0 | 0 | | | RTL in Icarus | CI, 5e889fe |
| Violations after detailed routing, `route_clean` | 0 | 0 | | | stock OpenROAD flow | CI, 5e889fe |
| Worst setup or hold slack at the slow corner, 5% derate (ns), `slack_slow` | at least 0 | 1.093 | | | routed logic, OpenSTA | CI, 5e889fe |
| Worst setup or hold slack at the fast corner, 5% derate (ns), `slack_fast` | at least 0 | 0.384 | | | routed logic, OpenSTA | CI, 5e889fe |
| RMS phase error in the core's own bench (deg), `core_rms_phase_err` | at most 4.0 | 0.58 | 0.33 | 0.39 | extracted core | CI, 5e889fe |
| RMS phase error of the whole macro (deg), `macro_rms_phase_err` | at most 4.0, at tt | 0.60, open | | | schematic, the macro is not drawn yet | CI, 5e889fe |
| Stretch: RMS phase error (deg), `rms_phase_err_stretch` | at most 2.5 | 0.87 | 0.66 | 0.60 | extracted core | CI, 5e889fe |
| Stretch: input 1 dB compression (dBm), `ip1db` | at least -8, at tt | -14.4, missed | | | extracted core | CI, 5e889fe |

The bias loops lie in `vm_bias`, which stays a schematic. The core's own row comes from its separate configuration, with the core between its own buffer and summing stage and without mismatch. The macro's row stands in `signoff/pending` until the whole analog macro is drawn, because a row of a configuration of kind analog is met only on a layout. The logic's rows are judged once and stand in the tt column: the bench and the reset test run in Icarus, and the flow's timing uses the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, one corner loaded at a time, on the routed layout with the 50 MHz clock. The clock gate's latch borrows 5.55 ns at the slow corner, and its gating setup on the AND keeps 2.83 ns. The input compression point is a stretch row that the design does not aim at, because the buffer overdrive it needs would cost 6 dB of gain.

## The project's own rows

These rows keep cases from the design reviews and the corner crossings as gates. The figures come from the same CI run.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Output DC across the 64 states (mV), `output_dc_spread` | at most 10 | 0.57 | 0.23 | 1.10 | extracted core | CI, 5e889fe |
| Lowest switch source over code steps 10 to 11 and 15 to 16 (V), `switch_source` | at least 0.55 | 0.82 | 0.69 | 0.95 | extracted core | CI, 5e889fe |
| The same at ss and 85 C (V), `switch_source_hot` | at least 0.55 | | 0.66 | | extracted core | CI, 5e889fe |
| Largest step on VCAS over those steps (mV), `vcas_step` | at most 5 | 1.33 | 1.15 | 1.42 | extracted core | CI, 5e889fe |
| Largest step on VG over those steps (mV), `vg_step` | at most 5 | 0.09 | 0.08 | 0.09 | extracted core | CI, 5e889fe |
| Filter image ratio on the array, eight samples (%), `image_ratio_array` | at most 2 | 0.96 to 1.59 | 0.31 to 0.66 | 0.41 to 0.84 | extracted core | CI, 5e889fe |
| The same at ss and 85 C (%), `image_ratio_hot` | at most 2 | | 1.00 | | extracted core | CI, 5e889fe |
| Filter image ratio in `frontend`, code 9 (%), `image_ratio` | at most 2 | 1.23 | 0.31 | 0.52 | extracted core | CI, 5e889fe |
| Mean gm current against the replica's (%), `gm_follows_replica` | within 5 | 0.36 | -0.58 | 1.92 | schematic | CI, 5e889fe |
| Model against transistors, largest phase difference of a state, no offset removed (deg), `model_phase_diff` | at most 0.55 | 0.378 | 0.311 | 0.464 | model and extracted core | CI, 5e889fe |
| Model against transistors, largest gain difference of a state (dB), `model_gain_diff` | at most 0.10 | 0.079 | 0.070 | 0.085 | model and extracted core | CI, 5e889fe |
| The model's own RMS phase error (deg), `model_phase_tt` | at most 4.0 | 0.562 | | | model | CI, 5e889fe |
| RMS phase error of the core at tt (deg), `core_phase_tt` | at most 4.0 | 0.58 | | | extracted core | CI, 5e889fe |
| Extracted I to Q coupling of the filter outputs (fF), `iq_coupling` | at most 2 | 0.363 | | | extracted core | CI, 5e889fe |
| Spread of the four filter outputs' extracted totals (fF), `output_cap_balance` | at most 1.5 | 0.011 | | | extracted core | CI, 5e889fe |
| Current that the reference source gives the opened IREF pin in power-down (uA), `iref_pd_current` | at most 0.1, at ff | | | 0.0009 | extracted core, logic as routed cells | CI, 5e889fe |
| Register clock pulses over 100 held cycles of code (`idle_clock`) | 0 | 0 | | | RTL in Icarus | CI, 5e889fe |

`gm` opens the core in place and stays on the schematic, so that it can name every gm device. A capacitance-only extraction cannot change a DC current. `stab` also opens the reference unit's loop through the IREF switch and the line, which no row holds: 90.2, 76.5 and 90.6 degrees at tt, ss and ff.

The core's supply and row wiring is checked in CI by `make em`: each of the 188 DC paths of `layout/vm_core_paths.txt` carries at most half the kit's average-current limit at 90 C in the built GDS, the tightest being the TAP trunk (3.2 mA on 1.0 um of metal4, 94% of the half limit), sized for the gain taper. The design notes give the table of paths.

Five planted faults were caught in the same run: the Q steering lines crossed (`core_phase_tt`, 103.5 degrees) and two steering taps exchanged in the layout script (LVS) in the core's configuration, and in the whole circuit's the I drivers of bits 3 and 4 exchanged (`model_phase_tt`, 7.76 degrees), the model reading its table one code late (`model_phase_diff`, 6.67 to 6.85 degrees) and one step of the decoder's cosine table off by one (`logic_bench`, 224 failed checks).

## Wire resistance of the core

The sign-off extracts capacitance only. `make ground-drop` extracts the core with wire resistance in a scratch configuration and runs the 64 states at 2.44 GHz at tt beside the capacitance-only core. At commit b80076a the supply current reads 10.02 against 10.24 mA (-2.1%) and the average gain -4.59 against -3.61 dB (-0.98 dB), and the highest source terminal of a gm device sits 4.2 mV above the VSS pin. About 0.45 dB of the loss lies in the resistance of the signal lines, and most of the rest in the resistance that the extraction gives each gm device's source, which the schematic replica of the bias does not have. The plan's target of 1% and 0.3 dB is missed and stands in `signoff/pending`.

## Wake-up and the reference line

In power-down the IP opens IREF, and the reference's line charges to the reference's own supply. When EN rises, the IREF switch stays open and the reference mirror's gate stays pulled down for a fixed delay (9.3, 11.5 and 7.9 ns at tt, ss and ff), while a clamp that the mirror does not copy drains the line to its operating level. The fast-charge timer takes its current from a mirror of its own. The line's charge therefore never reaches the bias lines. Every bench puts 2 pF on the line. With 2 pF the fast charge ends 3.3 ns at most after its time without the line, never before, and VIN's peak and VCAS 150 ns after EN agree with the run without the line within 1.7 mV. The wake-up holds in the same way up to 4 pF on the line at ff, the limiting corner, and up to 5 pF at tt and 7 pF at ss. With 5 pF at ff the wake-up row still reads 45.5 ns, but the fast charge ends 5.7 ns early and VCAS overshoots by 33 mV, so a line above 4 pF is outside this datasheet. These figures come from `signoff sim signoff/vecmod.toml wake --samples 0` with the line's capacitance changed in a scratch copy of the bench, and from a deck of the bias, buffer and filter alone, at commit af73d14. The reference source delivers at most 0.1 uA into the opened pin in power-down (own row `iref_pd_current`).

## The real-number model

`model/vm_model.sv` is a real-number SystemVerilog model for beam sweeps in Icarus. Its inputs are the steering register's outputs (SI, MI<4:0>, SQ, MQ<4:0>) and EN, so it runs beside the RTL of `vm_ctrl`, and it carries the input as a complex phasor (`in_re`, `in_im`) at `frequency_hz`. The output is

out = wake(t) x sum over both axes and bits k of m_k (1 - 2 s) R_k(f) x in,

where m_k is the magnitude bit, s the axis's sign bit and R_k(f) the complex response of bit k, interpolated linearly in frequency between the rows of its table. wake(t) is zero while EN is low and 1 - exp(-(t - t_EN - delay) / tau) after the delay. The `model` bench takes R_k at each corner from a .ac of the whole IP with the extracted core, with each bit switched between its two signs while the other axis keeps its 31 cells on the summing load, half the difference being the bit's response. The delay and time constant come from a transient of the bias and front end alone.

| Model parameter | tt | ss | ff |
|---|---|---|---|
| Wake-up delay (ns) | 15.17 | 19.82 | 12.38 |
| Wake-up time constant (ns) | 15.28 | 19.80 | 12.05 |
| Within 0.5 dB of the settled output, after EN (ns) | 59.2 | 76.9 | 47.1 |
| RMS phase error of the model's 64 states (deg) | 0.562 | 0.297 | 0.334 |
| RMS phase error of the transistors' 64 states (deg) | 0.584 | 0.306 | 0.350 |
| RMS gain error, model and transistors (dB) | 0.101 and 0.098 | 0.070 and 0.064 | 0.075 and 0.068 |

Source: `model` in CI at commit 5e889fe, 2.44 GHz, no mismatch, with the front end's transient at 50 ps steps to 140 ns. Before the transient was lengthened from 80 ns, the fast charge at ss ended near its end, and the fit took the plateau before it as the settled output (38.2 ns against the `wake` bench's 77.9 ns, CI at commit b80076a). The model's wake-up ends within 1.3 ns of the `wake` bench's at every corner. From 2.3 to 2.6 GHz, with a table every 20 MHz, the model's RMS phase error stays within 0.022 degrees of the transistors' and its largest phase difference of a state below 0.39 degrees (`make model-band` at tt at commit c9e86d8, recorded with the beam sweep in the model records, before the repairs of the review of the built IP).

## Noise figure

The noise figure is an estimate for this datasheet, and no row gates it. The `noise` bench holds the whole IP, with the extracted core, at codes 0, 8, 16, 32 and 48 and runs a `.noise` of v(OUTP, OUTN) at 2.44 GHz for each, with the same source, reference and load copy as `ac`. The noise figure is the total output noise over the part that the 100 ohm source makes, as a spot figure at 2.44 GHz. Two corrections are made:

- The source resistors make their noise at the simulation temperature, so their share is scaled to the standard 290 K. Left at the corner's temperature, the figure would read 0.15 dB low at tt, 0.91 dB high at ss and 0.90 dB low at ff.
- The load copy's own noise is left out, because it models the next stage, whose noise belongs to that stage's own figure. It is 0.08 to 0.13% of the output noise power.

ngspice lists each device's share of the output noise, and the bench takes the source's and the load's shares from that list. In a scratch copy of the tt run with the two source resistors marked noiseless (`noisy=0`), the output noise power fell by exactly the listed source share. The kit's res_high_po makes its full thermal noise in `.noise` (`tests/polynoise.test` checks it against an ideal resistor of the same value), so the filter and load resistors are counted.

| Code | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| 0 | 15.49 | 13.00 | 17.37 |
| 8 | 16.08 | 13.53 | 17.77 |
| 16 | 15.68 | 13.22 | 17.54 |
| 32 | 15.49 | 13.01 | 17.38 |
| 48 | 15.68 | 13.22 | 17.54 |
| Worst, `nf_db` | 16.08 | 13.53 | 17.77 |

Source: extracted core, without mismatch. Run: `signoff sim signoff/vecmod.toml noise --corner CORNER --samples 0` at commit e7760a1, which took 16, 15 and 16 seconds at tt, ss and ff, one run at a time, and again at commit c9e86d8 with the same figures. `signoff run` leaves this bench out, because no row names it. The diagonal code 8, which has 44 cells on the summing load against 31 for the others, is the worst at every corner. The figure is lowest at ss, which is cold and has the most gain, and highest at ff, which is hot and has the least.

Most of the noise is made after the array. In a scratch copy of the tt run that wrote every device's share, the summing stage made 56 to 62% of the output noise power over the five codes, 47 to 52% in its two output followers and their current sinks alone. The core made 31 to 38%, the buffer about 4% and the source about 3%. The bench's reference source and the 1 kOhm steering resistances stay noisy, and their share is below 0.01%. A quieter output stage is therefore where the figure can be improved.

## Plots

The plots predate the repairs of the review of the built IP: the redrawn core's wiring, the IREF line's delay and clamp, and the change-gated clock. `make plots` was not run again. The wake-up plot in particular shows the bias before the repair, whose wake-up at tt was 45.1 ns against 60.3 ns now. The plots come from `make plots` at commit c9e86d8, which runs `signoff sim signoff/vecmod.toml ac --corner tt --samples 0`, `signoff sim signoff/vecmod.toml wake --corner tt --samples 0` and `make model-band`, extracts the data with `tcl/plot_data.tcl` and draws the plots with the gnuplot scripts in `doc/plots/`. The first four came out the same, byte for byte, as from the first such run at commit e7760a1. All are on the extracted core at tt without mismatch, and the last one also from the model. `make plots` needs gnuplot (`apt-get install -y gnuplot-nox`).

![The 64 states at 2.44 GHz](states_polar.png)

The 64 states at 2.44 GHz, each at its phase with its gain over the mean gain of all states, against ideal steps of 5.625 degrees from the shared offset (`ac` at tt). In this run the RMS phase error is 0.59 degrees and the RMS gain error 0.099 dB.

![RMS phase and gain error over the band](band_errors.png)

RMS phase and gain error of the 64 states at each of the 168 points from 2.40 to 2.4835 GHz (`ac` at tt).

![Phase error and gain against code](code_errors.png)

Phase error and gain of each code at 2.44 GHz (`ac` at tt). The average gain is -3.50 dB.

![Wake-up transient](wake.png)

Wake-up at code 9 with a 20 mV peak open-circuit sine at 2.44 GHz: the differential output and EN against time (`wake` at tt). The marker stands at the bench's wake time, 45.1 ns after EN's edge, when the output is within 3 degrees and 0.5 dB of its settled state. The step just before it comes when FC releases the fast-charge shorts, at 64.3 ns in this run.

![RMS errors of the model and the transistors from 2.3 to 2.6 GHz](model_band.png)

RMS phase and gain error of the 64 states from 2.3 to 2.6 GHz, the real-number model (lines) against a .ac of the transistors (circles), every 10 MHz (`make model-band` at tt). The model's table holds the bit responses every 20 MHz, so every other point is interpolated. Across the band the model's RMS phase error reads 0.021 to 0.022 degrees under the transistors' and its RMS gain error 0.002 dB over. In the 2.44 GHz runs the largest differences of a single state fall on code 0, one of the four codes that steer only 31 cells to the summing load, fewer than any state of the table.

## Layout

![The drawn core](vm_core_layout.png)

The polyphase filter and the 62 cells, drawn together as `vm_core` (130 x 192 um), with the metal5 ground grid over the array. The picture is drawn from the GDS by `make layout-plot` and was committed at b102b06.
