#!/usr/bin/env tclsh
# Phase of each registered code from sine fits, and the largest step error

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plot [lindex [vmmeas::bench_plots func.raw "Transient Analysis" 1] 0]
set times [vmmeas::scale $plot]
set output [vmmeas::difference [vmmeas::vector $plot v(outp)] [vmmeas::vector $plot v(outn)]]
set input [vmmeas::difference [vmmeas::vector $plot v(inp)] [vmmeas::vector $plot v(inn)]]

# decoder's table, to check what the register drove in each window
set here [file dirname [file normalize [info script]]]
source [file join $here decode_table.tcl]
foreach state [read_decode_table [file join [file dirname $here] build ctrl decode_table.txt]] {
    set table([lindex $state 0]) [lrange $state 1 end]
}
set threshold [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) / 2.0 : 0.9}]

# steering word at a time, read from the drivers' inputs
proc level {plot index name threshold} {
    expr {[lindex [vmmeas::vector $plot $name] $index] > $threshold}
}

proc steering {plot times time threshold} {
    set index 0
    foreach sample $times {
        if {$sample >= $time} break
        incr index
    }
    set word {}
    foreach axis {i q} {
        set magnitude 0
        for {set k 0} {$k < 5} {incr k} {
            incr magnitude [expr {[level $plot $index v(m$axis$k) $threshold] << $k}]
        }
        lappend word [level $plot $index v(s$axis) $threshold] $magnitude
    }
    return $word
}

# code 9 k is registered at 10 + 20 k ns; each fit skips 6 ns of settling
set frequency 2.44e9
set codes {}
set phases {}
for {set k 0} {$k < 8} {incr k} {
    set start [expr {$k == 0 ? 14e-9 : (10 + 20 * $k + 6) * 1e-9}]
    set end [expr {$k == 0 ? 28e-9 : $start + 12e-9}]
    set driven [steering $plot $times [expr {($start + $end) / 2}] $threshold]
    if {$driven ne $table([expr {9 * $k}])} {
        error "code [expr {9 * $k}]: the drivers' inputs read SI MI SQ MQ = $driven, the decoder's table gives $table([expr {9 * $k}])"
    }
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

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
