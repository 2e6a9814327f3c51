# vmmeas

`vmmeas` is the Tcl package that the post-scripts of our benches use to turn ngspice raw files into figures. The benches save the few vectors they need with `write` in their `.control` sections, and a post-script reads the file, fits or divides, and prints `name = number` lines. Load it from the project root with

```tcl
lappend auto_path tcl
package require vmmeas 1.0
```

Every procedure either returns a complete result or raises an error. A truncated or garbled raw file, a window that is too short, a frequency that is not in the plot or an output that never settles all end the script with an error, never with a partial or default number.

## Raw files

`read_raw` takes binary and ASCII raw files as ngspice 45 writes them, with one plot per `write` (several when `appendwrite` is set, for example one .ac plot per `alter`). Each plot is a dict:

| Key | Content |
|---|---|
| title, date | header lines as written |
| commands, options | lists of the `Command:` and `Option:` lines |
| plotname | for example `Transient Analysis`, `AC Analysis`, `Operating Point` |
| flags, complex | the flag text, and 1 for a complex plot |
| nvars, npoints | counts from the header, checked against the data |
| names, types | variable names and types, scale first (`time`, `frequency`) |
| vectors | one list per variable. Complex values are `{re im}` pairs |

Note that an operating point written with `write file.raw v(a) v(b)` has no scale of its own, so ngspice repeats `v(a)` as variable 0. A file cut exactly at a plot boundary reads as a valid file with fewer plots, so a post-script should check that it got the number of plots it expects.

## Procedures

All procedures are in the namespace `::vmmeas`. Angles are in degrees and wrapped to (-180, 180].

| Procedure | Returns |
|---|---|
| `read_raw path` | list of plot dicts |
| `plots_named plots plotname` | the plots whose plot name matches, ignoring case |
| `bench_plots file plotname count` | the plots of that name in a file of the bench's run folder (`SIGNOFF_DIR`, else the current folder), failing unless there are exactly `count` |
| `vector plot name` | the values of one vector, name matched ignoring case (`V(OUTP)` finds `v(outp)`) |
| `scale plot` | the scale as real numbers |
| `frequency_index plot frequency ?tolerance?` | index of the point within `tolerance` (relative, 1e-6) of `frequency` |
| `ac_response plot frequency ?-outp v(outp)? ?-outn v(outn)? ?-inp v(inp)? ?-inn v(inn)? ?-tolerance 1e-6?` | dict `gain_db`, `phase_deg`, `frequency`, `index` of (outp - outn) / (inp - inn) |
| `state_responses plots frequency ?options of ac_response?` | dict `phases`, `gains`: one value a plot, in order |
| `sine_fit times values frequency start end` | dict `amplitude`, `phase_deg`, `offset`, `residual_rms`, `points`, `periods` |
| `wake_time times values frequency enable ref_start ref_end ?-periods 4? ?-step 1? ?-phase_tolerance 3.0? ?-gain_tolerance 0.5?` | dict `t_wake`, `t_settled`, `ref_amplitude`, `ref_phase_deg`, `windows`, `last_miss` |
| `phase_errors phases ?step? ?codes?` | dict `offset_deg`, `errors` |
| `rms_errors phases gains ?step?` | dict `phase_rms_deg`, `gain_rms_db`, `offset_deg`, `gain_mean_db`, `phase_errors`, `gain_errors` |
| `step_error_max codes phases ?step?` | dict `max_deg`, `code`, `offset_deg`, `errors` |
| `worst pairs ?largest\|smallest?` | dict `value`, `label` of the worst of `label value` pairs |
| `double_injection drives gates currents` | loop gain T at each point of a double-injection probe, as `{re im}` pairs |
| `phase_margin frequencies gains` | dict `margin_deg`, `crossover_hz`, `crossings`, `low_gain_db`, `low_phase_deg` |
| `wrap degrees`, `mean values`, `rms values`, `db ratio` | numbers (`db` is 20 log10 of the magnitude) |
| `circular_mean degrees`, `difference a b`, `spread_pct values` | number, list, largest deviation from the mean in percent of the mean |
| `sigma values` | sample standard deviation (n - 1), at least two values |
| `statistics values` | dict `count`, `min`, `max`, `mean`, `sigma`, `sigma_pct` (sigma in percent of the mean's magnitude) |
| `count_above values limit` | how many values lie strictly above the limit, as a row with that max fails them |
| `correlation xs ys` | Pearson correlation of two equally long lists of at least three values |
| `noise_figure total sources loads temperature_c ?reference_k 290?` | dict `nf_db`, `factor`, `added_v2`, `source_v2`, `load_v2` from output noise densities |
| `noise_plot_figure plot frequency ?-sources 2? ?-loads 0?` | the same for one plot of a `.noise` run, with `code`, `temperature_c` and `total` |
| `read_figures path` | dict of the `name = number` lines of a post-script's log, failing on a garbled or repeated figure or on none |
| `read_counts path names` | dict of the named figures of a testbench log, failing unless each is there and a whole number of at least zero |
| `sta_paths path` | the paths of an OpenSTA `report_checks` report, each a dict `type` (max or min), `group`, `endpoint`, `slack`, `borrowed` |
| `sta_worst path` | dict `setup_ns`, `hold_ns`, `worst_ns`, their endpoints, and the counts `setup_paths`, `hold_paths`, `gating_setup`, `gating_hold`, `borrowing` |
| `route_violations log ?drc_report?` | the detailed router's last violation count, checked against the markers of its DRC report when one is given |
| `op_fallbacks log`, `bench_op_fallbacks` | how many of a run's operating points were solved only after the direct iteration failed, each chain of fallbacks (gmin stepping, source stepping, a transient start) counting once up to the method that completes it. A log with no analysis, or with more chains than analyses, is an error. `bench_op_fallbacks` reads `run.log` in the bench's run folder |
| `read_values path` | the rows of the sign-off tool's `values.csv`, each a dict `row`, `where`, `value`, `unit`, `netlist` |
| `subckt_lines text name` | the lines of one subcircuit, continuations joined, from `.subckt` to `.ends` |
| `subckt_capacitors text subckt`, `coupling capacitors first second`, `net_totals capacitors nets` | the C elements as `{node node farads}`, the summed capacitance between two sets of nets, each net's total |
| `net_pieces lines net` | the net's own node and its `NET__` pieces in a resistive extraction |
| `isolated_pieces lines net ?limit 1e5?` | groups of pieces that reach the net's own node only through resistors above `limit` ohms |
| `gated_devices lines model gate_nets` | `{drain gate source}` of each transistor of that model whose gate is a piece of one of the nets |
| `finite values caller` | nothing, or an error naming the caller and the first value that is not a finite number |
| `bit_response positive negative` | half the difference of two responses (dicts with `gain_db` and `phase_deg`) as `{re im}` |
| `largest_difference a b ?-wrap?` | dict `value`, `index`, `difference` of the largest magnitude of a - b (wrapped to degrees with `-wrap`) |
| `half_range values` | half of the largest minus the smallest value |
| `envelope times values frequency start end ?-periods 3? ?-step 1?` | dict `times` (window centres) and `amplitudes` of sine fits in sliding windows |
| `wake_fit times amplitudes enable final ?-low 0.5? ?-high 0.9?` | dict `delay`, `tau`, `low_time`, `high_time` of the exponential through the envelope's last crossings of the two levels |

## Sine fit

`sine_fit` is a least-squares fit of x(t) = A cos(2 pi f t + phi) + c at a known frequency, so the phase is taken at t = 0 and a lagging signal has a negative phase. ngspice's time points are uneven and crowd around edges, so each sample is weighted by its share of the window (trapezoid rule). The record is interpolated onto both window edges, so a window of whole periods keeps harmonics out of the fundamental. A pure sine fits exactly on any grid. The window must hold at least 3 periods, at least 6 points a period on average, and no time step over a third of a period.

## Phase and gain errors

Code k ideally lags code 0 by k x `step` (5.625 degrees by default), so the error of code k is wrap(phase_k + k x step - offset). The common offset is the circular mean of the residuals, refined by the mean of the residuals wrapped around it, and the result does not depend on where the wrap falls. The gain error is gain_k - mean(gain). Both are RMS over the states given. `step_error_max` takes the same errors over a subset of codes (for example 0, 9, 18 up to 63 from transient fits) and returns the largest magnitude.

The decoder's own constellation, c(r) = round(31.3 cos(r x 5.625 degrees)), gives 0.284 degrees and 0.065 dB RMS with this procedure. With I and Q swapped the sequence runs the wrong way and the RMS phase error is about 104 degrees.

## Wake-up time

`wake_time` fits the reference amplitude and phase over [ref_start, ref_end], then slides windows of `-periods` periods in steps of `-step` periods from the enable time up to ref_start. The output is settled at the end of the earliest window that, with every later window, is within the tolerances of the reference, and t_wake is that time minus the enable time. Because a window reads roughly the state at its centre, t_wake comes out about half a window after the instant the envelope enters the tolerance. If the last window before the reference is still outside, the procedure raises an error.

## Noise figure

`noise_figure` takes the output noise densities (V/sqrt(Hz)) of one `.noise` run: the total, the shares of the source resistors and the shares of the load's devices, which ngspice lists one by one when `noise` is given its last argument. The source makes its noise at the simulation temperature, so its power is scaled to the standard 290 K, and the load's power is left out, because it belongs to the next stage. The noise factor is then 1 plus what remains over the source's power at 290 K. Parts that add up to more than the total raise an error, because that happens only with a device of negative noise or densities from different runs.

`noise_plot_figure` reads the vectors that the `noise` bench writes into each plot: `onoise_spectrum`, `source_*`, `load_*`, `code` and `temperature_c`, the source resistor's own temperature (`@rsrcp[temp]`). It fails unless it finds exactly the expected number of source and load vectors, so a share missing from the file cannot change the figure unnoticed.

## The model's table and wake-up

The `model` bench switches one bit between its two signs while the other axis keeps its 31 cells on, and `bit_response` turns the two responses into the bit's own complex response R_k. Whatever the other cells add is the same in both runs and cancels.

`wake_fit` describes a rising envelope by final x (1 - exp(-(t - enable - delay) / tau)) after the delay. It takes the times at which the envelope last rises through two shares of the final amplitude and solves for the delay and tau, so a pure exponential gives back its own. Our front end wakes in two steps, the second when the fast charge ends about 40 ns after EN, and a least-squares line through the rising edge then comes out with a negative delay. With the bench's levels of one half and 0.5 dB below the final amplitude, the model reaches half amplitude and settles when the filter outputs do.

`half_range` is the smallest value that the largest distance from one constant can take. Applied to the transistors' phase errors with the offset removed, it is the least `phase_diff_max_deg` that a model of ideal steps could reach, whatever offset it chose.

## Loop gain

The `stab` bench opens a loop at one gate and puts a probe there: a series source from the driving node to the gate, and a current source into the driving node. Two copies of the circuit share one operating point. In one the source steps the gate by 1 V, and we read both node voltages. In the other a unit current goes into the driving node, and we read the source's current. `double_injection` combines them by Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(drive) / v(gate) and Ti the ratio of the current into the driver side to the current into the gate side. T is exact whatever the impedances at the break, and it is positive at low frequency for a negative feedback loop.

`phase_margin` unwraps the phase from the lowest frequency and takes 180 degrees plus the phase at every crossing of unity gain, interpolated in log frequency and dB. It returns the lowest. A loop gain below unity at the lowest frequency, still above it at the highest, with positive feedback at the lowest frequency, or with a phase step over 90 degrees between points raises an error, because none of these has a margin to read.

## Example

A post-script for the `ac` bench reads one .ac plot per state, each holding the three frequencies, and takes the worst frequency:

```tcl
set plots [vmmeas::bench_plots ac.raw "AC Analysis" 64]
foreach frequency {2.40e9 2.44e9 2.4835e9} {
    set phases {}
    set gains {}
    foreach plot $plots {
        set response [vmmeas::ac_response $plot $frequency]
        lappend phases [dict get $response phase_deg]
        lappend gains [dict get $response gain_db]
    }
    set errors [vmmeas::rms_errors $phases $gains]
    lappend phaseRms $frequency [dict get $errors phase_rms_deg]
    lappend gainRms $frequency [dict get $errors gain_rms_db]
}
puts "rms_phase_err_deg = [dict get [vmmeas::worst $phaseRms] value]"
puts "rms_gain_err_db = [dict get [vmmeas::worst $gainRms] value]"
```

## Flow reports

The logic's flow script reads OpenSTA's full path reports, one corner at a time. `sta_paths` fails on a report with no paths, a path cut before its slack, a slack it can't read or one whose number disagrees with MET or VIOLATED. A path of the group `gated clock` ends at the clock gate's AND input, and `sta_worst` counts those apart so that the script can fail when the gate is not timed as a gate. A latch input whose data arrives while the latch is open reads a slack of exactly zero with the borrowed time beside it, and OpenSTA charges that time to the paths that start at the latch. `sta_worst` therefore leaves such a path out of the worst and counts it under `borrowing`, unless the latch borrows past its limit and the slack is negative.

`route_violations` takes the last `Number of violations` line of the router's log, and fails when there is none or when routing did not complete after it.

## Tests

`make test` runs `tclsh tests/all.tcl`, which runs every `tests/*.test` file and exits non-zero when a test fails, a file stops with an error, or a file reports no tests. The raw-file tests run ngspice on `tests/cases/meas_raw.cir` and make their truncated and garbled copies in a temporary folder.
