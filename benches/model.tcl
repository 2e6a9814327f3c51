#!/usr/bin/env tclsh
# The real-number model against the transistors at one corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0
source [file join $here decode_table.tcl]
source [file join $here deck_parts.tcl]
source [file join $here model_parts.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so the bench is not running under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set centre 2.44e9

# MODEL_BAND="start stop points" widens the runs to a band, for make
# model-band: the table holds the points, and the 64 states are compared
# there and halfway between them, where the model interpolates. The figures
# stay those at 2.44 GHz, which must be a point of the table.
proc grid {start stop points} {
    set frequencies {}
    for {set k 0} {$k < $points} {incr k} {
        lappend frequencies [expr {$start + $k * ($stop - $start) / ($points - 1)}]
    }
    return $frequencies
}
if {[info exists env(MODEL_BAND)] && $env(MODEL_BAND) ne ""} {
    lassign $env(MODEL_BAND) bandStart bandStop bandPoints
    if {[llength $env(MODEL_BAND)] != 3 || ![string is double -strict $bandStart]
            || ![string is double -strict $bandStop] || !($bandStop > $bandStart)
            || ![string is integer -strict $bandPoints] || $bandPoints < 2} {
        fail "MODEL_BAND is '$env(MODEL_BAND)', not 'start stop points'"
    }
    set comparePoints [expr {2 * $bandPoints - 1}]
    set bitSweep "lin $bandPoints $bandStart $bandStop"
    set codeSweep "lin $comparePoints $bandStart $bandStop"
    set tableFrequencies [grid $bandStart $bandStop $bandPoints]
    set frequencies [grid $bandStart $bandStop $comparePoints]
} else {
    set bitSweep "lin 1 $centre $centre"
    set codeSweep $bitSweep
    set tableFrequencies [list $centre]
    set frequencies [list $centre]
}
proc centre_point {frequencies} {
    foreach frequency $frequencies {
        if {abs($frequency / $::centre - 1.0) < 1e-9} {
            return $frequency
        }
    }
    fail "the frequencies [join $frequencies {, }] have no point at 2.44 GHz"
}
centre_point $tableFrequencies
set at [centre_point $frequencies]

if {[catch {read_decode_table [file join $root build ctrl decode_table.txt]} codes]} {
    fail "$codes (make all writes the decoder's table)"
}
set bitStates [model_bit_states]

# ngspice as signoff runs it: one thread, multi-finger devices as the kit means them
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

set fallbacks 0
proc run_deck {name text} {
    global folder fallbacks
    foreach file [glob -nocomplain -directory $folder $name*.raw] {
        file delete $file
    }
    set chan [open [file join $folder $name.sp] w]
    puts -nonewline $chan $text
    close $chan
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "ngspice failed on $name.sp ($message), see $name.log"
    }
    set chan [open [file join $folder $name.log]]
    set log [read $chan]
    close $chan
    if {[regexp -nocase -line {^.*(error|singular|timestep too small|no convergence).*$} $log line]} {
        fail "$name: ngspice says '[string trim $line]', see $name.log"
    }
    incr fallbacks [vmmeas::op_fallbacks [file join $folder $name.log]]
}

# per-bit and 64-state .ac of the whole IP, in one deck
run_deck model_ac [model_ac_deck "vecmod per-bit and 64-state .ac for the model, written by benches/model.tcl" \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root \
    [list model_bits.raw $bitSweep $bitStates model_codes.raw $codeSweep [lmap code $codes {linsert $code 0 code}]]]

# the front end waking up. FC ends up to 80 ns after EN at ss, and the
# settled window at the end must lie well after it. The sine fits want six
# points a period, so the step stays below 68 ps at 2.44 GHz.
set enable 2e-9
set stop 140e-9
run_deck model_wake [model_wake_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $centre $enable $stop 50p]

# bit responses
set bitPlots [vmmeas::bench_plots model_bits.raw "AC Analysis" [llength $bitStates]]
set responses {}
foreach frequency $tableFrequencies {
    foreach {plus minus} $bitPlots {plusState minusState} $bitStates {
        set name [lindex $plusState 0]
        if {[lindex $plusState 1] != 0 || [lindex $minusState 1] != 1 || [lindex $minusState 0] ne $name} {
            fail "per-bit states out of order at $name"
        }
        lassign [vmmeas::bit_response [vmmeas::ac_response $plus $frequency] \
            [vmmeas::ac_response $minus $frequency]] re im
        lappend responses [list $frequency [string index $name 0] [string index $name 1] $re $im]
    }
}

# wake-up of the filter outputs
set plot [lindex [vmmeas::bench_plots model_wake.raw "Transient Analysis" 1] 0]
set times [vmmeas::scale $plot]
set amplitudes {}
foreach {positive negative} {ip in qp qn} {
    set output [vmmeas::difference [vmmeas::vector $plot v($positive)] [vmmeas::vector $plot v($negative)]]
    set envelope [vmmeas::envelope $times $output $centre $enable $stop]
    lappend amplitudes [dict get $envelope amplitudes]
    set settled [vmmeas::sine_fit $times $output $centre [expr {$stop - 10e-9}] $stop]
    lappend finals [dict get $settled amplitude]
}
set envelopeTimes [dict get $envelope times]
if {[llength [lindex $amplitudes 0]] != [llength $envelopeTimes]
        || [llength [lindex $amplitudes 1]] != [llength $envelopeTimes]} {
    fail "the I and Q envelopes have [llength [lindex $amplitudes 0]] and\
        [llength [lindex $amplitudes 1]] points, [llength $envelopeTimes] expected"
}
set combined [lmap i [lindex $amplitudes 0] q [lindex $amplitudes 1] {expr {hypot($i, $q)}}]
set final [expr {hypot([lindex $finals 0], [lindex $finals 1])}]
# The model's wake-up passes half amplitude and the specification's 0.5 dB
# of wake-up tolerance when the filter outputs do.
set wake [vmmeas::wake_fit $envelopeTimes $combined $enable $final -low 0.5 -high [expr {pow(10.0, -0.5 / 20.0)}]]
set delay [dict get $wake delay]
set tau [dict get $wake tau]

# the model's table
set tablePath [file join $folder vm_model_table.txt]
set chan [open $tablePath w]
puts -nonewline $chan [model_table_text $delay $tau $responses]
close $chan

# the model in Icarus, through the RTL's register
set sources [lmap file [makefile_list [file join $root mk logic.mk] CTRL_RTL] {file join $root $file}]
lappend sources [file join $root model vm_model.sv] [file join $root model vm_model_sweep_tb.sv]
set image [file join $folder vm_model_sweep.vvp]
if {[catch {exec iverilog -g2012 -Wall -s vm_model_sweep_tb -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
foreach frequency $frequencies {
    set record [file join $folder [format "model_sweep_%.0f.txt" $frequency]]
    file delete $record
    if {[catch {exec vvp -n $image +table=$tablePath +frequency_hz=$frequency +sweep=$record 2>@1} message]} {
        fail "the model's sweep at $frequency Hz failed: $message"
    }
    if {[catch {read_model_sweep $record} states]} {
        fail $states
    }
    set model($frequency) $states
}

# transistors and model, state by state
set codePlots [vmmeas::bench_plots model_codes.raw "AC Analysis" 64]
foreach frequency $frequencies {
    set transistors [vmmeas::state_responses $codePlots $frequency]
    set tranGains($frequency) [dict get $transistors gains]
    set tranPhases($frequency) [dict get $transistors phases]
    set modelGains($frequency) [lmap state $model($frequency) {lindex $state 1}]
    set modelPhases($frequency) [lmap state $model($frequency) {lindex $state 2}]
    set tranErrors($frequency) [vmmeas::rms_errors $tranPhases($frequency) $tranGains($frequency)]
    set modelErrors($frequency) [vmmeas::rms_errors $modelPhases($frequency) $modelGains($frequency)]
    set phaseDiff($frequency) [vmmeas::largest_difference $modelPhases($frequency) $tranPhases($frequency) -wrap]
    set gainDiff($frequency) [vmmeas::largest_difference $modelGains($frequency) $tranGains($frequency)]
}

# the band's record, for make model-band
if {[llength $frequencies] > 1} {
    set chan [open [file join $folder model_band.txt] w]
    puts $chan "# frequency_hz table_row model_rms_phase_deg model_rms_gain_db tran_rms_phase_deg tran_rms_gain_db phase_diff_max_deg gain_diff_max_db"
    foreach frequency $frequencies {
        set row [expr {[lsearch -exact [lmap point $tableFrequencies {expr {abs($point / $frequency - 1.0) < 1e-9}}] 1] >= 0}]
        puts $chan [format "%.6g %d %.4f %.4f %.4f %.4f %.4f %.4f" $frequency $row \
            [dict get $modelErrors($frequency) phase_rms_deg] [dict get $modelErrors($frequency) gain_rms_db] \
            [dict get $tranErrors($frequency) phase_rms_deg] [dict get $tranErrors($frequency) gain_rms_db] \
            [dict get $phaseDiff($frequency) value] [dict get $gainDiff($frequency) value]]
    }
    close $chan
    set chan [open [file join $folder model_band_states.txt] w]
    puts $chan "# frequency_hz code model_gain_db model_phase_deg tran_gain_db tran_phase_deg"
    foreach frequency $frequencies {
        for {set code 0} {$code < 64} {incr code} {
            puts $chan [format "%.6g %2d %8.4f %9.3f %8.4f %9.3f" $frequency $code \
                [lindex $modelGains($frequency) $code] [lindex $modelPhases($frequency) $code] \
                [lindex $tranGains($frequency) $code] [lindex $tranPhases($frequency) $code]]
        }
    }
    close $chan
}

# state table at 2.44 GHz
puts [format "%4s %9s %10s %9s %10s" code tran_dB tran_deg model_dB model_deg]
for {set code 0} {$code < 64} {incr code} {
    puts [format "%4d %9.4f %10.3f %9.4f %10.3f" $code \
        [lindex $tranGains($at) $code] [lindex $tranPhases($at) $code] \
        [lindex $modelGains($at) $code] [lindex $modelPhases($at) $code]]
}

set tranRms [dict get $tranErrors($at) phase_rms_deg]
set modelRms [dict get $modelErrors($at) phase_rms_deg]
puts "rms_phase_delta_deg = [format %.4f [expr {abs($modelRms - $tranRms)}]]"
puts "model_rms_phase_err_deg = [format %.4f $modelRms]"
puts "tran_rms_phase_err_deg = [format %.4f $tranRms]"
puts "model_rms_gain_err_db = [format %.4f [dict get $modelErrors($at) gain_rms_db]]"
puts "tran_rms_gain_err_db = [format %.4f [dict get $tranErrors($at) gain_rms_db]]"
puts "phase_diff_max_deg = [format %.4f [dict get $phaseDiff($at) value]]"
puts "phase_diff_max_code = [dict get $phaseDiff($at) index]"
puts "gain_diff_max_db = [format %.4f [dict get $gainDiff($at) value]]"
puts "gain_diff_max_code = [dict get $gainDiff($at) index]"
# the least phase_diff_max_deg and gain_diff_max_db that a model of ideal
# steps can reach, whatever its offset and gain
puts "ideal_phase_diff_min_deg = [format %.4f [vmmeas::half_range [dict get $tranErrors($at) phase_errors]]]"
puts "ideal_gain_diff_min_db = [format %.4f [vmmeas::half_range [dict get $tranErrors($at) gain_errors]]]"
puts "wake_delay_ns = [format %.3f [expr {1e9 * $delay}]]"
puts "wake_tau_ns = [format %.3f [expr {1e9 * $tau}]]"
puts "wake_half_ns = [format %.3f [expr {1e9 * ([dict get $wake low_time] - $enable)}]]"
puts "wake_settled_ns = [format %.3f [expr {1e9 * ([dict get $wake high_time] - $enable)}]]"
puts "op_fallbacks = $fallbacks"
