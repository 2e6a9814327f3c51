# Mismatch record

Every one of the 62 cells carries its current in two gm devices (nfet_01v8, W = 2 um, L = 0.15 um) whose gates sit at VG, the gate voltage of a replica of the gm device in `vm_bias`. The replica is eight units of the cell's size in parallel, each under its own cascode, fed 240 uA from IREF through an NMOS and a PMOS mirror. Mismatch therefore acts in two ways. Within a sample, each device's own threshold error changes its cell's weight, which moves the phase and gain of every state that uses the cell. Between samples, the replica's and the mirrors' errors move all 124 devices together, which leaves the constellation alone but changes the gain and the DC levels of the summing stage.

The figures below come from 30 fixed-seed samples at each corner.

## How the figures were made

`make mc` runs

```
signoff sim signoff/vecmod.toml ac gm --samples 30 --corner tt,ss,ff -j 3 --out build/signoff/mc
```

and then `tcl/mc_record.tcl`, which reads the post-script log of every run and prints the tables below. The run behind this record was the same command with `-j 4`, started by hand on 2026-12-20 at commit 27ce2ae, and took 40 minutes on four cores of a shared machine. The tables were printed from it with `make mc-record`.

The `ac` runs simulate the extracted core (`vm_core` has its layout key, capacitance only) with the blocks around it as schematics, and the sign-off tool lists such runs as run on the schematic. The `gm` deck opens `vm_core` in place and stays on the schematic, which is why it can name every gm device, and a capacitance-only extraction cannot change a DC current.

Samples use seeds 1 to 30, the same at every corner. Each device that the kit models with mismatch draws its own error, which includes the filter's res_high_po and cap_mim_m3_1 as well as the transistors. The `gm` deck keeps the element order of `vecmod`, and on the schematic its sample k carried the same draw as sample k of `ac` (supply current and centre tap at code 9 agreed to five digits in samples 1 and 2 at tt). The extracted core orders its devices differently, so the two benches' samples are no longer the same draws, and the tables below set their distributions side by side, not sample against sample. Note that a sigma taken from 30 samples is itself uncertain by about 13% (one sigma).

## Phase and gain error

The errors are RMS over the 64 states, the worst of 2.40, 2.44 and 2.4835 GHz, as the rows `rms_phase_err` and `rms_gain_err` take them. The nominal column is the run without mismatch. The mismatch part is what mismatch adds in quadrature on average, the square root of the mean square over the samples less the nominal square.

| Corner | Nominal | Mean | Sigma | Worst | Worst sample | Above 2.5 | Above 4.0 | Mismatch part |
|---|---|---|---|---|---|---|---|---|
| tt | 0.587 | 0.724 | 0.136 | 1.122 | 10 | 0 | 0 | 0.445 |
| ss | 0.326 | 0.594 | 0.135 | 0.989 | 10 | 0 | 0 | 0.514 |
| ff | 0.383 | 0.556 | 0.094 | 0.842 | 10 | 0 | 0 | 0.413 |

| Corner | Nominal | Mean | Sigma | Worst | Worst sample | Above 1.0 |
|---|---|---|---|---|---|---|
| tt | 0.099 | 0.117 | 0.022 | 0.180 | 10 | 0 |
| ss | 0.066 | 0.099 | 0.022 | 0.162 | 10 | 0 |
| ff | 0.072 | 0.094 | 0.016 | 0.140 | 10 | 0 |

No sample at any corner comes near the stretch target of 2.5 degrees or the specification's limit of 4.0 degrees and 1.0 dB. The worst of the 90 samples is 1.122 degrees (tt, sample 10). Mismatch adds 0.41 to 0.51 degrees, against the 1.2 degrees that the plan's phase budget allocates to it.

## gm device currents

The `gm` bench reads all 124 gm devices at code 9 (44 cells on the summing load). The spread within a sample is one sigma of the 124 currents in percent of their mean.

| Corner | Mean of the sample means (uA) | Sample mean, sigma between samples (%) | Sample means, lowest to highest (uA) | Current sigma within a sample, mean (%) | Lowest to highest (%) | gm sigma within a sample, mean (%) | Lowest and highest device (uA) |
|---|---|---|---|---|---|---|---|
| tt | 32.10 | 5.0 | 28.5 to 35.0 | 12.0 | 10.4 to 13.9 | 7.6 | 20.1, 53.2 |
| ss | 28.89 | 5.9 | 25.1 to 31.9 | 13.7 | 11.9 to 16.0 | 8.8 | 16.7, 51.1 |
| ff | 35.45 | 4.5 | 32.0 to 38.3 | 10.9 | 9.4 to 12.6 | 7.3 | 23.3, 56.5 |

Without mismatch the replica carries 31.78 uA a unit at tt, and the cells' mean is within 1.9% of it at every corner (own row `gm_follows_replica`).

The cells' mean is the product of the reference current, the mirror's ratio (replica over reference) and the cells' ratio to the replica. Their spreads between samples add in quadrature.

| Corner | Cells' mean | Reference from the bench's source | Mirror, replica over reference | Cells' mean over replica |
|---|---|---|---|---|
| tt | 5.04 | 1.77 | 2.27 | 3.69 |
| ss | 5.88 | 2.00 | 2.78 | 4.23 |
| ff | 4.50 | 1.62 | 1.97 | 3.34 |

The `ac` runs of the samples show what the mean moves.

| Corner | Average gain, lowest to highest (dB) | Lowest centre tap (V) | Its sample | Supply current, lowest to highest (mA) | Largest supply current spread (%) | Largest output DC spread (mV) | Largest image ratio (%) |
|---|---|---|---|---|---|---|---|
| tt | -4.38 to -2.73 | 0.853 | 16 | 9.54 to 11.02 | 0.093 | 12.77 | 1.546 |
| ss | -2.94 to -0.97 | 0.747 | 16 | 8.53 to 10.15 | 0.056 | 14.52 | 0.489 |
| ff | -5.63 to -4.18 | 0.981 | 16 | 10.53 to 11.95 | 0.146 | 11.36 | 0.689 |

| Corner | Phase error with the gm sigma within a sample | Average gain with the cells' mean current | Lowest centre tap with the cells' mean current | Lowest centre tap per percent of the mean current (mV) |
|---|---|---|---|---|
| tt | 0.31 | 0.89 | -0.93 | -7.9 |
| ss | 0.38 | 0.89 | -0.94 | -8.0 |
| ff | 0.37 | 0.90 | -0.93 | -7.5 |

## What sets each

**Within a sample** it is Pelgrom matching of the unit gm device. The kit's threshold matching constant for nfet_01v8 is 3.356 mV um, divided by the square root of W L and multiplied by the model's own factor for short and narrow devices, 1.83 at W = 2 um and L = 0.15 um. That gives 11.2 mV of threshold sigma per device. The current follows as gm/Id times that: the nominal `gm` runs give 370.6 uS at 31.89 uA (11.6 /V) at tt, 13.3 /V at ss and 10.7 /V at ff, which predicts 13.0, 14.8 and 12.0%. The runs show 12.0, 13.7 and 10.9%. The transconductance spreads less than the current, 7.3 to 8.8%, and a cell's weight is the mean of its two devices. The phase error follows the gm sigma only loosely (correlation 0.31 to 0.38), because it depends on which cells deviate in the states that use them, and because the filter's resistors and capacitors draw their own mismatch. The mismatch part of the phase error is therefore an upper bound on what the unit cells cost.

**Between samples** it was the replica. With a single replica device of the cells' size, all 124 devices copied its threshold error, and the array's mean moved by 10.9% at tt, 12.5% at ss and 9.8% at ff (one sigma, in the first run of this record on 2026-12-20 at commit 02758ca, on the schematic), of which the replica's share was 9.4 to 11.9%. At ss that put the lowest centre tap at 0.502 V in one sample and under 0.64 V in 8 of 30. With eight units the replica's share is 3.3 to 4.2% and the cells' mean spreads by 4.5 to 5.9%, close to the 5 to 6% that Pelgrom scaling predicted. The mirror chain (M21 and M23, then M24B and M50B) adds 2.0 to 2.8% and the bench's reference source 1.6 to 2.0%. The lowest centre tap falls about 8 mV for every percent of mean current and stays at 0.747 V or above at ss, where the RD of 450 ohm also lifts it. The supply current moves from 9.54 to 11.02 mA at tt, 17.2 to 19.8 mW at 1.8 V against the 22 mW limit. The power row runs without mismatch and does not see this.

Two figures that the project holds with its own rows move further under mismatch. The output DC spread across the states reaches 14.5 mV against the 10 mV of `output_dc_spread`, which runs without mismatch. It comes from the mismatch between a cell's two branches, which puts a small differential DC step on the summing nodes each time a cell changes polarity, and the next stage's input is AC-coupled. The image ratio on the array reaches 1.55% at tt, against the 2% of `image_ratio_array`, which holds it with eight samples at every corner.

## Decision

**The unit cell's gm devices keep their size.** Mismatch adds 0.41 to 0.51 degrees RMS on average (1.12 degrees in the worst of 90 samples, all errors included), against the 1.2 degrees that the budget gives it, the 2.5 degree stretch target and the 4.0 degree limit. Doubling the device area would cut the mismatch part by at most the square root of 2, to about 0.35 degrees, which takes the mean error at tt from 0.72 to about 0.66 degrees. It would cost far more elsewhere. The 31 gates on each filter output (about 70 fF) would grow by another 70 fF, about 1.4 dB of gain at 1 dB per 50 fF, and the filter, whose resistors are already set for the extracted load, would have to be re-sized and checked again for image ratio at the crossings. At the same current the larger device would also run nearer weak inversion, so its current sigma falls by less than the square root of 2.

**The replica needed more area, and has it.** The first run of this record showed it setting most of the 10 to 12.5% spread of the array's mean current. It is now eight units of the cell's W = 2 um, L = 0.15 um device, each under its own lvt cascode, with M50B grown from 3 to 24 units to feed 240 uA. The units keep the cells' length, so that the replica shares their threshold roll-off and the cells follow it by the same amount at every corner. The cost is 210 uA more from VDD (0.38 mW at 1.8 V) and a VG loop with eight times the transconductance, whose phase margin is 107 to 113 degrees (`stab`, row `bias_stability`). Sixteen units would take the replica's share to about 2.5% for another 0.38 mW, but the mean only to about 4%, because the mirror chain then dominates. In the layout the replica still sits in `vm_bias`, away from the array, which this record does not model: gradients between the two would add to the mean's spread.
