#!/usr/bin/env tclsh
# Phase of each registered code from sine fits, and the largest step error

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set plots [vmmeas::plots_named [vmmeas::read_raw [file join $folder func.raw]] "Transient Analysis"]
if {[llength $plots] != 1} {
    error "func.raw holds [llength $plots] transient plots, 1 is expected"
}
set plot [lindex $plots 0]
set times [vmmeas::scale $plot]
set output [vmmeas::difference [vmmeas::vector $plot v(outp)] [vmmeas::vector $plot v(outn)]]
set input [vmmeas::difference [vmmeas::vector $plot v(inp)] [vmmeas::vector $plot v(inn)]]

# code 9 k is registered at 50 + 40 (k - 1) ns; each fit skips 12 ns of settling
set frequency 2.44e9
set codes {}
set phases {}
for {set k 0} {$k < 8} {incr k} {
    set start [expr {$k == 0 ? 25e-9 : (50 + 40 * ($k - 1) + 12) * 1e-9}]
    set end [expr {$k == 0 ? 48e-9 : $start + 26e-9}]
    set out [vmmeas::sine_fit $times $output $frequency $start $end]
    set in [vmmeas::sine_fit $times $input $frequency $start $end]
    set phase [vmmeas::wrap [expr {[dict get $out phase_deg] - [dict get $in phase_deg]}]]
    set gain [vmmeas::db [expr {[dict get $out amplitude] / [dict get $in amplitude]}]]
    lappend codes [expr {9 * $k}]
    lappend phases $phase
    puts [format "code %2d  phase %8.2f deg  gain %7.3f dB" [expr {9 * $k}] $phase $gain]
}

set result [vmmeas::step_error_max $codes $phases]
foreach code $codes error [dict get $result errors] {
    puts [format "code %2d  step error %7.3f deg" $code $error]
}
puts "step_err_max_deg = [format %.4f [dict get $result max_deg]]"
