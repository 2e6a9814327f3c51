#!/usr/bin/env tclsh
# Wake-up time from the wake bench's transient

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plot [lindex [vmmeas::bench_plots wake.raw "Transient Analysis" 1] 0]
set times [vmmeas::scale $plot]
set output [vmmeas::difference [vmmeas::vector $plot v(outp)] [vmmeas::vector $plot v(outn)]]

set result [vmmeas::wake_time $times $output 2.44e9 20e-9 180e-9 240e-9]
puts "t_wake_ns = [format %.2f [expr {1e9 * [dict get $result t_wake]}]]"
puts "settled_amplitude_mv = [format %.3f [expr {1e3 * [dict get $result ref_amplitude]}]]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
