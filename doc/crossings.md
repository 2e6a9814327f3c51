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

Every figure below comes from the design as it stands, with the core extracted (capacitance only) and the blocks around it as schematics, without mismatch. The `stab`, `step`, `ac` and `pd` figures come from one `make crossings` run of 2026-12-20, and the `frontend` figures from `signoff sim crossings/crossings.toml frontend --corner ... --samples 0` of the same night, after `frontend` was changed to drive the extracted core. All 25 runs finished. `signoff sim` judges a bench's rows at the crossing where the row names no corners. The rows of the specification that are held at tt, ss and ff with mismatch (RMS phase and gain error, average gain, supply current spread) are not judged there, so the tables compare those figures with the specification's limits by reading.

`make crossings` ran again on 2026-12-21 with the benches of commit 5e889fe, on the circuit of commit 912ffc2 with the core extracted (capacitance only) and the other blocks as schematics, and none of its 25 runs failed. Its `pd` runs read 0.94 uA of power-down current at slow_hot, the highest of the five, and 0.37 to 0.42 uA at the others, and the reference source gives the opened IREF pin 8.7e-6 uA at fast_cold and 7.6e-6 uA at slow_low_passives, which the sign-off had refused as figures without a prefix before `pd` declared it as printed. Its `ac` runs fell back to gmin stepping in 23 to 64 of their 64 operating points. The tables below still hold the run of 2026-12-20 and are renewed with the input buffer's change.

## Bias loops (`stab`)

Row `bias_stability`: the lower phase margin of the two loops, at least 60 degrees.

| Crossing | VG replica (deg) | Crossover (MHz) | Fast-charge copy (deg) | Crossover (MHz) | Row |
|---|---|---|---|---|---|
| slow_hot | 109.6 | 273 | 98.9 | 4470 | met |
| fast_cold | 110.4 | 452 | 143.8 | 2011 | met |
| fast_hot_low | 113.5 | 357 | 128.9 | 3158 | met |
| slow_low_passives | 113.3 | 375 | 79.7 | 6224 | met |
| fast_high_passives | 107.0 | 326 | 144.7 | 1632 | met |

The replica is eight units in parallel, so its loop crosses over near 350 MHz. The copy's loop gain has a shelf near 0 dB from about 100 MHz to a few GHz, set by the gm of its 16 replica devices against the on-resistance of the switches that tie KVG to VG, so its crossover moves a long way with the switches. Its margin is lowest with slow transistors and cold switches (79.7 degrees here, 79.9 at ss).

## Bias, input buffer and filter (`frontend`)

Row `image_ratio`: at most 2%. The bench drives the whole IP at code 9 and reads the filter outputs on the extracted core.

| Crossing | Image ratio (%) | I/Q phase (deg) | I gain (dB) | Buffer gain (dB) | VG (V) | VCAS (V) | Centre tap (V) | Row |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.99 | 88.87 | -3.56 | 4.38 | 0.837 | 1.254 | 0.975 | met |
| fast_cold | 1.22 | 88.61 | -1.41 | 6.97 | 0.831 | 1.103 | 1.297 | met |
| fast_hot_low | 0.51 | 89.43 | -4.58 | 3.82 | 0.786 | 1.065 | 1.102 | met |
| slow_low_passives | 1.28 | 88.54 | -3.62 | 4.72 | 0.897 | 1.152 | 1.209 | met |
| fast_high_passives | 1.04 | 88.81 | -3.13 | 4.85 | 0.780 | 1.229 | 1.037 | met |

## Steering array and drivers (`step`)

Rows `switch_source` (at least 0.55 V), `vcas_step` and `vg_step` (at most 5 mV), over the code steps 10 to 11 and 15 to 16.

| Crossing | Lowest switch source (V) | VCAS step (mV) | VG step (mV) | Rows |
|---|---|---|---|---|
| slow_hot | 0.656 | 1.16 | 0.09 | met |
| fast_cold | 0.882 | 1.51 | 0.10 | met |
| fast_hot_low | 0.805 | 1.40 | 0.10 | met |
| slow_low_passives | 0.699 | 1.77 | 0.12 | met |
| fast_high_passives | 0.752 | 1.06 | 0.11 | met |

## Summing stage and the static path (`ac`)

Row judged at the crossings: `output_dc_spread` (at most 10 mV). The image ratio on the array is held by `image_ratio_array` with mismatch at tt, ss and ff and by `image_ratio_hot` at ss and 85 C, so it is read here against its 2%. The specification's limits read against the other figures are an RMS phase error of at most 4 degrees (2.5 as a stretch), an RMS gain error of at most 1 dB, an average gain of at least -10 dB and a supply current spread of at most 3%.

| Crossing | RMS phase error (deg) | RMS gain error (dB) | Average gain (dB) | Supply (mA) | Spread (%) | Output DC (V) | Output DC spread (mV) | Lowest DUM (V) | Image ratio (%) | Rows and limits |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.51 | 0.089 | -4.86 | 9.81 | 0.07 | 0.430 | 0.94 | 0.768 | 1.00 | met |
| fast_cold | 0.59 | 0.099 | -0.74 | 10.69 | 0.05 | 0.747 | 0.50 | 1.129 | 1.24 | met |
| fast_hot_low | 0.38 | 0.072 | -5.94 | 10.54 | 0.09 | 0.598 | 0.94 | 0.931 | 0.54 | met |
| slow_low_passives | 0.60 | 0.101 | -4.78 | 9.22 | 0.01 | 0.531 | 0.08 | 1.067 | 1.29 | met |
| fast_high_passives | 0.54 | 0.097 | -2.45 | 11.24 | 0.25 | 0.632 | 4.02 | 0.807 | 1.09 | met |

`ac` lists `outp_dc_spread_mv` in `as_printed`, because a spread under 0.1 mV (0.08 mV at slow_low_passives) otherwise looks to `signoff` like a figure printed without its unit's prefix.

## Power-down (`pd`)

The specification sets the power-down limit of 2 uA at ff, 1.89 V and 85 C. The crossings read lower.

| Crossing | Power-down current (uA) |
|---|---|
| slow_hot | 0.32 |
| fast_cold | 0.38 |
| fast_hot_low | 0.37 |
| slow_low_passives | 0.32 |
| fast_high_passives | 0.41 |

## What the crossings changed

Three cases failed or came close in earlier runs of the crossings, and each is mended at its cause, with the failure noted in `doc/design_notes.md`.

On the schematic, before the core was drawn, the cells steered to DUM at fast_high_passives kept only about 70 mV across their cascodes, because VCAS is a Vgs plus 30 uA across a 15 kOhm res_high_po and rises with the resistors while RL and RD pull DUM down. The output DC spread reached 7.9 mV of its 10 mV row there.

On the extracted core, slow_hot put those cells' switch sources at 0.552 V in code 16, 2 mV above the 0.55 V of `switch_source`. RD went from 591 to 450 ohm, which raised DUM by about 0.15 V, and the figure is now 0.656 V at slow_hot and the output DC spread at fast_high_passives 4.0 mV. The own row `switch_source_hot` holds the case at ss and 85 C in CI.

On the extracted core, the filter's image ratio on the array reached 2.001% at fast_high_passives and 1.90% at slow_hot, because extraction adds about 5% to the filter's capacitance. The filter's resistors went from 350 to 331 ohm, and the figures are now 1.09% and 1.00%. The own row `image_ratio_hot` holds the case at ss and 85 C in CI. With those resistors the old `frontend`, which loaded the schematic filter with lumped gates and estimated wiring, read 2.03% at slow_low_passives, against 1.29% on the extracted core. `frontend` now drives the extracted core, so it reads the filter's real load.
