# Corner crossings

The three signed-off corners pair the slow process with the cold end, the lowest supply and high passives, and the fast process with the hot end, the highest supply and low passives. The specification's ranges allow other pairings, so we run each block's shortest bench once at the crossings that the signed-off corners leave out. Slow and cold is the signed-off ss corner itself.

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.71 V | 85 C | high |
| fast_cold | ff | 1.89 V | -40 C | low |
| fast_hot_low | ff | 1.71 V | 85 C | low |
| slow_low_passives | ss | 1.71 V | -40 C | low |
| fast_high_passives | ff | 1.89 V | 85 C | high |

The two passive crossings are the ends of the filter's RC range: low resistors and capacitors at -40 C give the smallest RC, high ones at 85 C the largest.

## Running them

`make crossings` (or `make -j 2 crossings`, two runs at a time) runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` for every pair, keeps each run's output in `build/crossings/BENCH-CROSSING.log` and fails when any run fails or misses a row. It is not part of CI or `make check`. The corners are locked in `signoff/vecmod.limits.toml`, and an included file cannot override another, so `crossings/crossings.toml` includes `signoff/vecmod.toml` and adds the five crossings as corners of its own. It therefore always has the same cells, benches and rows as the sign-off configuration.

| Block | Bench |
|---|---|
| bias | `stab`, `frontend` |
| input buffer and polyphase filter | `frontend` |
| steering array and drivers | `step` |
| summing stage and the whole static path | `ac` |
| logic and analog in power-down | `pd` |

Every figure below comes from one `make -j 2 crossings` run of 2026-12-20 on the schematic (the leaf cells' xschem netlists and `spice/vm_core.spice` with estimated wire loads), without mismatch. The core was not drawn yet, so nothing here is extracted. All 25 runs finished, and none missed a row. `signoff sim` judges a bench's rows at the crossing where the row names no corners. The rows of the specification that are held at tt, ss and ff with mismatch (RMS phase and gain error, average gain, supply current spread) are not judged there, so the tables compare those figures with the specification's limits by reading.

## Bias loops (`stab`)

Row `bias_stability`: the lower phase margin of the two loops, at least 60 degrees.

| Crossing | VG replica (deg) | Crossover (MHz) | Fast-charge copy (deg) | Crossover (MHz) | Row |
|---|---|---|---|---|---|
| slow_hot | 103.8 | 9.4 | 99.0 | 4462 | met |
| fast_cold | 103.6 | 15.5 | 141.3 | 1882 | met |
| fast_hot_low | 102.1 | 12.6 | 129.6 | 3025 | met |
| slow_low_passives | 101.8 | 13.4 | 79.8 | 6222 | met |
| fast_high_passives | 106.1 | 11.0 | 143.0 | 1499 | met |

The copy's loop gain has a shelf near 0 dB from about 100 MHz to a few GHz, set by the gm of its 16 replica devices against the on-resistance of the switches that tie KVG to VG, so its crossover moves a long way with the switches. Its margin is lowest with slow transistors and cold switches (79.8 degrees here, 80.0 at ss).

## Bias, input buffer and filter (`frontend`)

Row `image_ratio`: at most 2%.

| Crossing | Image ratio (%) | I/Q phase (deg) | I gain (dB) | Buffer gain (dB) | gm current (uA) | gm drain (V) | VCAS (V) | Row |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 1.27 | 88.55 | -2.92 | 4.66 | 30.6 | 0.443 | 1.254 | met |
| fast_cold | 1.05 | 88.79 | -0.87 | 7.23 | 33.8 | 0.387 | 1.103 | met |
| fast_hot_low | 0.34 | 89.61 | -4.03 | 4.09 | 33.2 | 0.401 | 1.065 | met |
| slow_low_passives | 1.11 | 88.73 | -3.06 | 5.01 | 28.6 | 0.310 | 1.152 | met |
| fast_high_passives | 1.32 | 88.48 | -2.52 | 5.11 | 35.4 | 0.551 | 1.229 | met |

## Steering array and drivers (`step`)

Rows `switch_source` (at least 0.55 V), `vcas_step` and `vg_step` (at most 5 mV), over the code steps 10 to 11 and 15 to 16.

| Crossing | Lowest switch source (V) | VCAS step (mV) | VG step (mV) | Rows |
|---|---|---|---|---|
| slow_hot | 0.559 | 0.36 | 0.10 | met |
| fast_cold | 0.942 | 0.33 | 0.09 | met |
| fast_hot_low | 0.738 | 0.39 | 0.05 | met |
| slow_low_passives | 0.727 | 0.29 | 0.07 | met |
| fast_high_passives | 0.621 | 0.53 | 0.18 | met |

## Summing stage and the static path (`ac`)

Rows judged at the crossings: `output_dc_spread` (at most 10 mV) and `image_ratio_array` (at most 2%). The specification's limits read against the other figures are an RMS phase error of at most 4 degrees (2.5 as a stretch), an RMS gain error of at most 1 dB, an average gain of at least -10 dB and a supply current spread of at most 3%.

| Crossing | RMS phase error (deg) | RMS gain error (dB) | Average gain (dB) | Supply (mA) | Spread (%) | Output DC (V) | Output DC spread (mV) | Lowest DUM (V) | Image ratio (%) | Rows and limits |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.60 | 0.100 | -2.05 | 9.54 | 0.23 | 0.436 | 2.8 | 0.637 | 1.30 | met |
| fast_cold | 0.52 | 0.091 | 1.15 | 10.36 | 0.11 | 0.753 | 1.1 | 1.027 | 1.07 | met |
| fast_hot_low | 0.34 | 0.067 | -3.71 | 10.24 | 0.16 | 0.603 | 1.7 | 0.822 | 0.37 | met |
| slow_low_passives | 0.54 | 0.093 | -2.72 | 8.95 | 0.01 | 0.536 | 0.11 | 0.977 | 1.12 | met |
| fast_high_passives | 0.64 | 0.104 | 0.24 | 10.91 | 0.53 | 0.640 | 7.9 | 0.669 | 1.36 | met |

The first run at slow_low_passives gave no verdict on `output_dc_spread`. Its 0.11 mV (OUTP from 0.5355 to 0.5357 V over the 64 states) looked to `signoff` like a figure printed without its unit's prefix. The figure is right, so the `ac` bench now lists `outp_dc_spread_mv` in `as_printed`, as `step` does for its millivolt figures, and the run above judged it.

## Power-down (`pd`)

The specification sets the power-down limit of 2 uA at ff, 1.89 V and 85 C. The crossings read lower.

| Crossing | Power-down current (uA) |
|---|---|
| slow_hot | 0.32 |
| fast_cold | 0.38 |
| fast_hot_low | 0.37 |
| slow_low_passives | 0.32 |
| fast_high_passives | 0.41 |

## Thin margins

No block stops working at a crossing, but two crossings come close to the cascodes' headroom, which the signed-off corners do not show. In both, VCAS is the cascode replica's Vgs plus 30 uA across a 15 kOhm res_high_po (R3 in `vm_bias`), so VCAS and the gm drains under it rise with the resistors, while the same resistors as RL and RD pull the summing nodes and DUM down. The signed-off figures for comparison come from `signoff sim signoff/vecmod.toml ac --corner ss` and `--corner ff`, with `--samples 0`, on the schematic.

At slow_hot the resistors' +0.05 %/K puts every res_high_po about 6% above its value at ss. The gm drains rise from 0.40 V (ss) to 0.44 V, the lowest DUM falls from 0.740 V to 0.637 V, and the cells steered to DUM in code 16 hold their switch sources at 0.559 V, 9 mV above the `switch_source` row (0.66 V at ss). The cascodes keep about 0.12 V across them.

At fast_high_passives the gm drains sit at 0.551 V, against 0.436 V at ff, the lowest DUM falls from 0.947 V to 0.669 V, and the switch sources of the cells in DUM settle at 0.621 V. The row is met, but those cascodes have about 70 mV across them and lose current as DUM falls. The supply is 75 uA (0.7%) lower in the four states with all 31 cells of an axis in DUM (codes 0, 16, 32 and 48) than in those with the fewest, and the output DC moves 7.9 mV of its 10 mV row (0.17% and 2.0 mV at ff). The `switch_source` row assumes gm drains near 0.42 V, so it does not see this case. A VCAS level that does not follow the resistors would restore the headroom. Since no row is missed, the circuit is unchanged.
