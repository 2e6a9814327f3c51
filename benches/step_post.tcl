#!/usr/bin/env tclsh
# Switch sources and bias lines across the code steps 10 to 11 and 15 to 16

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plot [lindex [vmmeas::bench_plots step.raw "Transient Analysis" 1] 0]
set times [vmmeas::scale $plot]
set sources [lsearch -all -inline -regexp -nocase [dict get $plot names] {^v\(xdut\.xcore\.xc[iq]\d_0[._]c[pn]\)$}]
if {[llength $sources] != 20} {
    error "step.raw holds [llength $sources] switch sources, 20 are expected"
}

# indices of a time window
proc window {times start end} {
    set found {}
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $end} { lappend found $index }
        incr index
    }
    if {[llength $found] < 10} {
        error "the window from $start to $end s holds [llength $found] points"
    }
    return $found
}

proc lowest {values indices} {
    tcl::mathfunc::min {*}[lmap index $indices {lindex $values $index}]
}

# largest excursion after a step, against the mean over 2 ns before it
proc excursion {values times step} {
    set before [lmap index [window $times [expr {$step - 2e-9}] $step] {lindex $values $index}]
    set level [vmmeas::mean $before]
    set largest 0.0
    foreach index [window $times $step [expr {$step + 15e-9}]] {
        set largest [expr {max($largest, abs([lindex $values $index] - $level))}]
    }
    return $largest
}

set steps {10_11 20e-9 15_16 60e-9}
set lowestSource Inf
set largestVcas 0.0
set largestVg 0.0
foreach {name step} $steps {
    set indices [window $times $step [expr {$step + 15e-9}]]
    set low Inf
    foreach source $sources {
        set low [expr {min($low, [lowest [vmmeas::vector $plot $source] $indices])}]
    }
    set vcas [expr {1e3 * [excursion [vmmeas::vector $plot v(xdut.vcas)] $times $step]}]
    set vg [expr {1e3 * [excursion [vmmeas::vector $plot v(xdut.vg)] $times $step]}]
    puts "switch_source_min_v_$name = [format %.4f $low]"
    puts "vcas_step_mv_$name = [format %.3f $vcas]"
    puts "vg_step_mv_$name = [format %.3f $vg]"
    set lowestSource [expr {min($lowestSource, $low)}]
    set largestVcas [expr {max($largestVcas, $vcas)}]
    set largestVg [expr {max($largestVg, $vg)}]
}
puts "switch_source_min_v = [format %.4f $lowestSource]"
puts "vcas_step_mv = [format %.3f $largestVcas]"
puts "vg_step_mv = [format %.3f $largestVg]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
