# Mismatch record

Every one of the 62 cells carries its current in two gm devices (nfet_01v8, W = 2 um, L = 0.15 um) whose gates sit at VG, the gate voltage of a replica of one gm device in `vm_bias`. The replica is fed 30 uA from IREF through an NMOS and a PMOS mirror. Mismatch therefore acts in two ways. Within a sample, each device's own threshold error changes its cell's weight, which moves the phase and gain of every state that uses the cell. Between samples, the replica's and the mirrors' errors move all 124 devices together, which leaves the constellation alone but changes the gain and the DC levels of the summing stage.

The figures below come from 30 fixed-seed samples at each corner.

## How the figures were made

`make mc` runs

```
signoff sim signoff/vecmod.toml ac gm --samples 30 --corner tt,ss,ff -j 3 --out build/signoff/mc
```

and then `tcl/mc_record.tcl`, which reads the post-script log of every run and prints the tables below. The run behind this record was started by hand with that command on 2026-12-20, at commit 02758ca, and took 26 minutes on three cores of a shared machine. The tables were printed from it with `make mc-record`.

Every figure comes from the schematic. The core is being drawn, and in this run `vm_core` had no layout key, so the `ac` runs simulated the core's schematic with the estimated wire loads of `vecmod`. The sign-off tool lists every row of the run as schematic. The `gm` figures will not change once the core is extracted, because the `gm` deck opens `vm_core` in place and never instantiates it. The `ac` figures will, and this record should be run again then.

Samples use seeds 1 to 30, the same at every corner. Each device that the kit models with mismatch draws its own error, which includes the filter's res_high_po and cap_mim_m3_1 as well as the transistors. The `gm` deck keeps the element order of `vecmod`, so its sample k carries the same draw as sample k of `ac`. In separate runs of both benches at tt, samples 1 and 2, the supply current and the centre tap at code 9 agree to five digits, which lets the tables set one bench's figures against the other's. Note that a sigma taken from 30 samples is itself uncertain by about 13% (one sigma).

## Phase and gain error

The errors are RMS over the 64 states, the worst of 2.40, 2.44 and 2.4835 GHz, as the rows `rms_phase_err` and `rms_gain_err` take them. The nominal column is the run without mismatch. The mismatch part is what mismatch adds in quadrature on average, the square root of the mean square over the samples less the nominal square.

| Corner | Nominal (deg) | Mean | Sigma | Worst | Worst sample | Above 2.5 | Above 4.0 | Mismatch part |
|---|---|---|---|---|---|---|---|---|
| tt | 0.602 | 0.694 | 0.075 | 0.853 | 9 | 0 | 0 | 0.353 |
| ss | 0.367 | 0.512 | 0.108 | 0.890 | 28 | 0 | 0 | 0.373 |
| ff | 0.335 | 0.450 | 0.079 | 0.713 | 28 | 0 | 0 | 0.309 |

| Corner | Nominal (dB) | Mean | Sigma | Worst | Worst sample | Above 1.0 |
|---|---|---|---|---|---|---|
| tt | 0.101 | 0.112 | 0.013 | 0.145 | 9 | 0 |
| ss | 0.071 | 0.087 | 0.017 | 0.135 | 28 | 0 |
| ff | 0.067 | 0.079 | 0.014 | 0.110 | 28 | 0 |

No sample at any corner comes near the stretch target of 2.5 degrees or the specification's limit of 4.0 degrees and 1.0 dB. The worst of the 90 samples is 0.890 degrees (ss, sample 28). Mismatch adds 0.31 to 0.37 degrees, against the 1.2 degrees that the plan's phase budget allocates to it. At tt the nominal error, which is mostly the polyphase filter's, is still the larger part.

## gm device currents

The `gm` bench reads all 124 gm devices at code 9 (44 cells on the summing load). The spread within a sample is one sigma of the 124 currents in percent of their mean.

| Corner | Mean of the sample means (uA) | Sample mean, sigma between samples (%) | Sample means (uA) | Current sigma within a sample, mean (%) | Its range (%) | gm sigma within a sample, mean (%) | Lowest and highest device (uA) |
|---|---|---|---|---|---|---|---|
| tt | 32.47 | 10.9 | 26.4 to 38.9 | 11.9 | 10.4 to 14.0 | 7.5 | 19.3, 57.1 |
| ss | 29.28 | 12.5 | 23.2 to 36.1 | 13.7 | 11.9 to 16.1 | 8.8 | 16.0, 55.2 |
| ff | 35.81 | 9.8 | 29.6 to 42.2 | 10.9 | 9.4 to 12.6 | 7.2 | 22.5, 60.5 |

Without mismatch (`signoff sim signoff/vecmod.toml ac gm --corner tt,ss,ff --samples 0`, same day and commit) the mean is 31.89 uA at tt, 28.66 uA at ss and 35.22 uA at ff, and the replica carries 31.78, 28.83 and 34.57 uA.

The cells' mean is the product of the reference current, the mirror's ratio (replica over reference) and the cells' ratio to the replica. Their spreads between samples add in quadrature.

| Corner | Cells' mean (%) | Reference from the bench's source | Mirror, replica over reference | Cells' mean over replica |
|---|---|---|---|---|
| tt | 10.88 | 1.77 | 2.98 | 10.36 |
| ss | 12.52 | 2.00 | 3.71 | 11.86 |
| ff | 9.83 | 1.62 | 2.55 | 9.40 |

The `ac` runs of the same samples show what the mean moves.

| Corner | Average gain (dB) | Lowest centre tap (V) | Its sample | Supply current (mA) | Largest supply current spread (%) | Largest output DC spread (mV) | Largest image ratio (%) |
|---|---|---|---|---|---|---|---|
| tt | -2.23 to 0.00 | 0.620 | 21 | 9.05 to 11.05 | 0.288 | 15.77 | 1.529 |
| ss | -0.75 to 1.87 | 0.502 | 21 | 8.08 to 10.19 | 0.381 | 18.36 | 0.931 |
| ff | -3.62 to -1.55 | 0.765 | 21 | 10.01 to 11.95 | 0.318 | 14.34 | 0.791 |

| Corner | Correlation of phase error and gm sigma within a sample | Of average gain and cells' mean | Of lowest centre tap and cells' mean | Lowest centre tap per percent of the mean (mV) |
|---|---|---|---|---|
| tt | 0.17 | 0.95 | -1.00 | -9.5 |
| ss | 0.48 | 0.95 | -1.00 | -9.5 |
| ff | 0.45 | 0.97 | -1.00 | -9.2 |

## What sets each

**Within a sample** it is Pelgrom matching of the unit gm device. The kit's threshold matching constant for nfet_01v8 is 3.356 mV um, divided by the square root of W L and multiplied by the model's own factor for short and narrow devices, 1.83 at W = 2 um and L = 0.15 um. That gives 11.2 mV of threshold sigma per device. The current follows as gm/Id times that: the nominal `gm` runs give 370.6 uS at 31.89 uA (11.6 /V) at tt, 13.3 /V at ss and 10.7 /V at ff, which predicts 13.0, 14.8 and 12.0%. The runs show 11.9, 13.7 and 10.9%, about 8% under the small-signal estimate. The transconductance spreads less than the current, 7.2 to 8.8%, and a cell's weight is the mean of its two devices. The phase error follows the gm sigma only loosely (correlation 0.17 to 0.48), because it depends on which cells deviate in the states that use them, and because the filter's resistors and capacitors draw their own mismatch. The mismatch part of the phase error is therefore an upper bound on what the unit cells cost.

**Between samples** it is the replica. M53 in `vm_bias` is one device of the cells' own size, and all 124 devices copy it through VG, so its threshold error moves the whole array by as much as one cell's error moves that cell. The 124 cells' own errors average to about 1% (11.9% over the square root of 124). The table of factors shows the replica's share at 9.4 to 11.9%, the mirror chain (M21 and M23, then M24B and M50B) at 2.6 to 3.7% and the bench's reference source at 1.6 to 2.0%. Halving the mirror chain's sigma would take the cells' mean only from 10.9% to about 10.6% at tt, as long as the replica stays as it is.

The mean sets the average gain (correlation 0.95 to 0.97, a 2.2 dB range at tt) and the DC levels. The lowest centre tap over the 64 states falls 9.2 to 9.5 mV for every percent of mean current. At ss it reached 0.502 V (sample 21, mean 36.1 uA), and in 8 of the 30 ss samples it fell under 0.64 V, below the 0.1 V of cascode margin that the plan keeps at ss with the tap at 0.74 V (architecture, summing stage and dummy load). In those samples the off cells' cascodes lose part of their headroom, which shows as a supply current spread of up to 0.38% (the limit is 3%) and not in the phase error. The supply current moves from 9.05 to 11.05 mA at tt, which is 16.3 to 19.9 mW at 1.8 V against the 22 mW limit. The power row runs without mismatch and does not see this.

Two figures that the project holds with its own rows move beyond those rows' values under mismatch, although both rows run only without it: the output DC spread across the states reaches 18.4 mV against the 10 mV of `output_dc_spread`, and the image ratio on the array reaches 1.53% against the 2% of `image_ratio_array`. The first comes from the mismatch between a cell's two branches, which puts a small differential DC step on the summing nodes each time a cell changes polarity.

## Decision

**The unit cell's gm devices keep their size.** Mismatch adds 0.31 to 0.37 degrees RMS on average (0.89 degrees in the worst of 90 samples, all errors included), against the 1.2 degrees that the budget gives it, the 2.5 degree stretch target and the 4.0 degree limit. Doubling the device area would cut the mismatch part by at most the square root of 2, to about 0.26 degrees, which takes the mean error at tt from 0.69 to about 0.65 degrees. It would cost far more elsewhere. The 31 gates on each filter output (about 70 fF in the plan) would grow by another 70 fF, about 1.4 dB of gain at 1 dB per 50 fF, and the filter's second stage, whose 152 fF capacitor already sees about 143 fF of gates and wiring, would have to be re-sized and checked again for image ratio at the passive extremes. At the same current the larger device would also run nearer weak inversion, so its current sigma falls by less than the square root of 2.

**The replica needs more area.** It sets 9.4 to 11.9% of the 9.8 to 12.5% sigma of the array's mean current, which moves the average gain by 0.6 to 0.7 dB (one sigma over the samples, in the sign-off tool's summary of the run) and costs, at ss, the off cells' cascode margin in the states with the fewest cells on. We recommend building the replica from 8 unit devices, each a copy of the cell's W = 2 um, L = 0.15 um device under its own lvt cascode, placed among the array's dummy devices in the core, with M50B grown from 3 to 24 units to feed 240 uA. The units must keep the cells' length, because a longer device of the same area would not share their threshold roll-off and the cells would leave the replica's current by a different amount at each corner. By Pelgrom scaling, not by simulation, the replica's share falls to 3.3 to 4.2% (the shares above over the square root of 8), and the cells' mean to about 5 to 6% with the mirror chain and the bench's source as they are. That brings the centre tap's spread at ss from 119 mV (the same summary) to about 55 mV, one sigma. The cost is 210 uA more from VDD (0.38 mW at 1.8 V, on the 17.9 mW that the last CI run measured, against 22 mW), the area of 8 unit devices and their cascodes in the core, and a VG loop with 8 times the replica's transconductance, whose phase margin (row `bias_stability`) must be shown again. Sixteen units would bring the replica's share to 2.4 to 3.0% for 0.81 mW, but the mean only to 4.3 to 5.2%, because the mirror chain then dominates. Growing M50B also shrinks one term of that chain, by an amount that this record does not measure. The circuits are unchanged by this record.
