#!/usr/bin/env tclsh
# Input 1 dB compression from the power staircase of the p1db bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plot [lindex [vmmeas::bench_plots p1db.raw "Transient Analysis" 1] 0]

set frequency 2.44e9
set window [expr {8.0 / $frequency}]
set settling [expr {0.5 * $window}]
set driftLimit 0.05

# records
proc differential {plot positive negative} {
    vmmeas::difference [vmmeas::vector $plot $positive] [vmmeas::vector $plot $negative]
}
set times [vmmeas::scale $plot]
set power [vmmeas::vector $plot v(pavail)]
set source [differential $plot v(srcp) v(srcn)]
set input [differential $plot v(inp) v(inn)]
set output [differential $plot v(outp) v(outn)]

# plateaus of the staircase
# Samples on a ramp each have their own value, so a run of two or more equal
# samples is a plateau. Each fit takes the last window of its plateau.
set plateaus {}
set first 0
for {set i 1} {$i <= [llength $times]} {incr i} {
    if {$i < [llength $times] && abs([lindex $power $i] - [lindex $power $first]) <= 1e-9} continue
    if {$i - $first >= 2} {
        lappend plateaus [list [lindex $power $first] [lindex $times $first] [lindex $times $i-1]]
    }
    set first $i
}
if {[llength $plateaus] < 3} {
    error "the staircase has [llength $plateaus] levels, at least 3 are needed"
}
set previous -Inf
foreach plateau $plateaus {
    lassign $plateau level start end
    if {$end - $start < $window + $settling} {
        error "the level of [format %.2f $level] dBm is held for\
            [format %.3g [expr {($end - $start) * 1e9}]] ns, a fit needs\
            [format %.3g [expr {($window + $settling) * 1e9}]] ns"
    }
    if {!($level > $previous)} {
        error "the staircase does not rise at [format %.2f $level] dBm"
    }
    set previous $level
}

# fits at each level
proc amplitude {values start end} {
    global times frequency
    dict get [vmmeas::sine_fit $times $values $frequency $start $end] amplitude
}
proc windowGain {start end} {
    global input output
    vmmeas::db [expr {[amplitude $output $start $end] / [amplitude $input $start $end]}]
}
set levels {}
set inputs {}
set outputs {}
set gains {}
set drifts {}
foreach plateau $plateaus {
    lassign $plateau level start end
    set begin [expr {$end - $window}]

    # the source itself must give the level that the deck set
    set open [amplitude $source $begin $end]
    set available [expr {10.0 * log10($open * $open / 0.8)}]
    if {abs($available - $level) > 0.01} {
        error "the source gives [format %.3f $available] dBm where the deck sets\
            [format %.3f $level] dBm"
    }

    set pins [amplitude $input $begin $end]
    set out [amplitude $output $begin $end]
    set middle [expr {$end - 0.5 * $window}]
    lappend levels $available
    lappend inputs $pins
    lappend outputs $out
    lappend gains [vmmeas::db [expr {$out / $pins}]]
    lappend drifts [expr {[windowGain $middle $end] - [windowGain $begin $middle]}]
}

# level table
set reference [lindex $gains 0]
puts [format "%9s %9s %10s %9s %9s %9s" input_dBm vin_mV vout_mV gain_dB delta_dB drift_dB]
foreach level $levels pins $inputs out $outputs gain $gains drift $drifts {
    puts [format "%9.3f %9.3f %10.3f %9.3f %9.3f %9.4f" $level [expr {1e3 * $pins}] [expr {1e3 * $out}] \
        $gain [expr {$gain - $reference}] $drift]
}

# small-signal reference
# The lowest level is held longest, so its two last windows must agree, and
# the next level must still be linear.
lassign [lindex $plateaus 0] level start end
set earlier [windowGain [expr {$end - 2 * $window}] [expr {$end - $window}]]
if {abs($earlier - $reference) > $driftLimit} {
    error "the gain at the lowest level still moves by\
        [format %.3f [expr {$reference - $earlier}]] dB over its last two windows"
}
if {abs([lindex $gains 1] - $reference) > 0.1} {
    error "the gain moves by [format %.3f [expr {[lindex $gains 1] - $reference}]] dB\
        between the two lowest levels, so the lowest is not small-signal"
}

# first level 1 dB down
set target [expr {$reference - 1.0}]
set index [lsearch -exact [lmap gain $gains {expr {$gain <= $target}}] 1]
if {$index < 0} {
    error "the gain falls by at most [format %.3f [expr {$reference - [tcl::mathfunc::min {*}$gains]}]] dB\
        up to [format %.2f [lindex $levels end]] dBm, never by 1 dB"
}
for {set k 0} {$k <= $index} {incr k} {
    if {abs([lindex $drifts $k]) > $driftLimit} {
        error "the gain at [format %.2f [lindex $levels $k]] dBm moves by\
            [format %.3f [lindex $drifts $k]] dB within its window, so the levels are held too short"
    }
}

# crossing
# The gain bends noticeably within one 2 dB step, and a straight line between
# two levels would read the point low. We interpolate with the cubic through
# the four levels around the crossing instead.
proc lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}
set low [expr {max(0, min($index - 2, [llength $levels] - 4))}]
set high [expr {min([llength $levels] - 1, $low + 3)}]
set xs [lrange $levels $low $high]
set ys [lrange $gains $low $high]
set below [lindex $levels $index-1]
set above [lindex $levels $index]
for {set k 0} {$k < 60} {incr k} {
    set middle [expr {0.5 * ($below + $above)}]
    if {[lagrange $xs $ys $middle] > $target} {
        set below $middle
    } else {
        set above $middle
    }
}
set compression [expr {0.5 * ($below + $above)}]
set outputDb [lagrange $xs [lmap out [lrange $outputs $low $high] {vmmeas::db $out}] $compression]

puts "ip1db_dbm = [format %.3f $compression]"
puts "gain_ss_db = [format %.3f $reference]"
puts "vout_1db_mv = [format %.2f [expr {1e3 * pow(10.0, $outputDb / 20.0)}]]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
