# Tests of the sine fit and the wake-up time on synthetic records

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vmmeas 1.0

proc approx {expected actual} {
    if {2 * [llength $actual] != [llength $expected]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || !(abs($got - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

set frequency 2.44e9
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * $frequency}]

# Uneven time points from 0 to stop, with steps between the two fractions
# of a period and a fixed seed
proc grid {stop seed {shortest 0.0333} {longest 0.0833}} {
    global period
    expr {srand($seed)}
    set times {}
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + $period * ($shortest + rand() * ($longest - $shortest))}]
    }
    lappend times $stop
}

# A cosine of given amplitude, phase (degrees) and offset
proc cosine {times amplitude phase offset} {
    global omega pi
    lmap time $times {expr {$amplitude * cos($omega * $time + $phase * $pi / 180.0) + $offset}}
}

proc fit {times values start end} {
    set fit [vmmeas::sine_fit $times $values $::frequency $start $end]
    list [dict get $fit amplitude] [dict get $fit phase_deg] [dict get $fit offset] \
        [dict get $fit residual_rms]
}

set times [grid [expr {12 * $period}] 3]

# Known signals

test fit-1.1 {lagging cosine with an offset} -body {
    fit $times [cosine $times 0.3 -60 0.1] $period [expr {11 * $period}]
} -match approx -result {0.3 1e-12 -60 1e-9 0.1 1e-12 0 1e-12}

test fit-1.2 {leading cosine of twice the amplitude} -body {
    fit $times [cosine $times 0.6 60 -0.2] $period [expr {11 * $period}]
} -match approx -result {0.6 1e-12 60 1e-9 -0.2 1e-12 0 1e-12}

test fit-1.3 {a sine lags the cosine by 90 degrees} -body {
    fit $times [lmap time $times {expr {0.25 * sin($omega * $time)}}] $period [expr {11 * $period}]
} -match approx -result {0.25 1e-12 -90 1e-9 0 1e-12 0 1e-12}

test fit-1.4 {an inverted cosine reads 180, never -180} -body {
    fit $times [cosine $times -0.3 0 0] $period [expr {11 * $period}]
} -match approx -result {0.3 1e-12 180 1e-9 0 1e-12 0 1e-12}

test fit-1.5 {the phase is taken at t = 0, not at the window start} -body {
    set start [expr {2.37 * $period}]
    lindex [fit $times [cosine $times 0.3 -60 0.1] $start [expr {$start + 5 * $period}]] 1
} -match approx -result {-60 1e-9}

test fit-1.6 {exactly three periods are enough} -body {
    fit $times [cosine $times 0.3 10 0] $period [expr {4 * $period}]
} -match approx -result {0.3 1e-12 10 1e-9 0 1e-12 0 1e-12}

test fit-1.7 {harmonics leave the fundamental and show in the residual} -body {
    set values [lmap time $times {
        expr {cos($omega * $time + $pi / 6) + 0.2 * cos(2 * $omega * $time)
            + 0.1 * cos(3 * $omega * $time + 1.0)}
    }]
    fit $times $values $period [expr {11 * $period}]
} -match approx -result [list 1 2e-3 30 0.1 0 2e-3 [expr {sqrt(0.05 / 2)}] 2e-3]

# Dense points in one eighth of a period, as ngspice places them around
# an edge, must not pull the fit. A fit with equal weights reads about 34
# degrees here.
test fit-1.8 {a cluster of time points does not bias the fit} -body {
    set clusterStart [expr {4.2 * $period}]
    set clustered [lmap time [grid [expr {10 * $period}] 4 0.05 0.05] {
        if {$time >= $clusterStart && $time <= $clusterStart + $period / 8} continue
        set time
    }]
    for {set i 0} {$i < 400} {incr i} {
        lappend clustered [expr {$clusterStart + $i * $period / 3200}]
    }
    set clustered [lsort -real $clustered]
    set values [lmap time $clustered {
        expr {cos($omega * $time + $pi / 6) + 0.2 * cos(2 * $omega * $time)
            + 0.1 * cos(3 * $omega * $time + 1.0)}
    }]
    lrange [fit $clustered $values $period [expr {9 * $period}]] 0 2
} -match approx -result {1 1e-3 30 0.01 0 1e-3}

# Windows that must fail

test fit-2.1 {a window under three periods fails} -body {
    fit $times [cosine $times 0.3 10 0] $period [expr {3.9 * $period}]
} -returnCodes error -match glob -result {sine_fit: window of 2.9 periods, at least 3 are needed}

test fit-2.2 {swapped window edges fail} -body {
    fit $times [cosine $times 0.3 10 0] [expr {11 * $period}] $period
} -returnCodes error -match glob -result {sine_fit: window end * is not after its start *}

test fit-2.3 {a window beyond the record fails} -body {
    fit $times [cosine $times 0.3 10 0] [expr {8 * $period}] [expr {13 * $period}]
} -returnCodes error -match glob -result {sine_fit: window * is not inside the record}

test fit-2.4 {too few points fail} -body {
    set sparse [grid [expr {12 * $period}] 5 0.19 0.2]
    fit $sparse [cosine $sparse 0.3 10 0] $period [expr {11 * $period}]
} -returnCodes error -match glob -result {sine_fit: * points in 10 periods are too few}

test fit-2.5 {a gap in the record fails} -body {
    set gapped [lmap time $times {
        if {$time > 5.0 * $period && $time < 5.5 * $period} continue
        set time
    }]
    fit $gapped [cosine $gapped 0.3 10 0] $period [expr {11 * $period}]
} -returnCodes error -match glob -result {sine_fit: time step of * s in the window is too coarse*}

test fit-2.6 {times and values of unequal length fail} -body {
    fit $times [lrange [cosine $times 0.3 10 0] 1 end] $period [expr {11 * $period}]
} -returnCodes error -match glob -result {sine_fit: * times against * values}

test fit-2.7 {time running backwards fails} -body {
    set reversed [lreplace $times 100 101 [lindex $times 101] [lindex $times 100]]
    fit $reversed [cosine $reversed 0.3 10 0] $period [expr {11 * $period}]
} -returnCodes error -match glob -result {sine_fit: time decreases at point 101}

test fit-2.8 {a zero frequency fails} -body {
    vmmeas::sine_fit $times [cosine $times 0.3 10 0] 0 $period [expr {11 * $period}]
} -returnCodes error -result {sine_fit: frequency must be positive, got 0}

test fit-2.9 {a value that is not a number fails} -body {
    fit $times [lreplace [cosine $times 0.3 10 0] 50 50 x] $period [expr {11 * $period}]
} -returnCodes error -match glob -result *

# Wake-up time. Enable rises at 20 ns, the reference is the fit over 300 to
# 400 ns, and the 4-period windows step by one period, so a window reads
# about the state at its centre and the settled time lands up to one step
# after the expected one.

set enable 20e-9
set tau 20e-9
set wakeTimes [grid 400e-9 5]

proc settling {amplitudeSettle phaseSettle {extra {}}} {
    global wakeTimes enable omega pi
    lmap time $wakeTimes {
        if {$time < $enable} {
            expr {0.0}
        } else {
            set x [expr {$time - $enable}]
            set amplitude [expr {0.2 * (1.0 - [{*}$amplitudeSettle $x])}]
            set phase [expr {-30.0 + [{*}$phaseSettle $x]}]
            if {$extra ne ""} {
                set phase [expr {$phase + [{*}$extra $time]}]
            }
            expr {$amplitude * cos($omega * $time + $phase * $pi / 180.0) + 0.7}
        }
    }
}

proc exponential {size x} {
    expr {$size * exp(-$x / $::tau)}
}

proc none {x} {
    return 0.0
}

proc wake {values args} {
    set result [vmmeas::wake_time $::wakeTimes $values $::frequency $::enable 300e-9 400e-9 {*}$args]
    dict get $result t_wake
}

# Expected settling, with the window centre and the step as tolerance
proc expected {settle {periods 4}} {
    list [expr {$settle + $periods / 2.0 * $::period + 0.5 * $::period}] [expr {0.55 * $::period}]
}

test wake-3.1 {amplitude settling exponentially} -body {
    wake [settling {exponential 0.9} none]
} -match approx -result [expected [expr {$tau * log(0.9 / (1.0 - 10 ** (-0.5 / 20)))}]]

test wake-3.2 {phase settling exponentially} -body {
    wake [settling none {exponential 40.0}]
} -match approx -result [expected [expr {$tau * log(40.0 / 3.0)}]]

test wake-3.3 {phase settling from below} -body {
    wake [settling none {exponential -40.0}]
} -match approx -result [expected [expr {$tau * log(40.0 / 3.0)}]]

test wake-3.4 {amplitude and phase, each the later one in turn} -body {
    set slowGain [wake [settling {exponential 0.99} {exponential 20.0}]]
    set slowPhase [wake [settling {exponential 0.5} {exponential 80.0}]]
    list $slowGain $slowPhase
} -match approx -result [concat \
    [expected [expr {$tau * log(0.99 / (1.0 - 10 ** (-0.5 / 20)))}]] \
    [expected [expr {$tau * log(80.0 / 3.0)}]]]

test wake-3.5 {tighter phase tolerance and a longer window} -body {
    set values [settling none {exponential 40.0}]
    list [wake $values -phase_tolerance 1.0] [wake $values -periods 8]
} -match approx -result [concat [expected [expr {$tau * log(40.0)}]] \
    [expected [expr {$tau * log(40.0 / 3.0)}] 8]]

proc glitch {time} {
    expr {$time > 150e-9 && $time < 160e-9 ? 10.0 : 0.0}
}

test wake-3.6 {a late disturbance counts, not the first settling} -body {
    wake [settling {exponential 0.9} none glitch]
} -match approx -result {141e-9 1.5e-9}

proc drift {time} {
    expr {0.1e9 * ($time - 350e-9)}
}

test wake-3.7 {a drifting phase never settles and fails} -body {
    wake [settling none none drift]
} -returnCodes error -match glob -result {wake_time: the output does not settle before the reference window*}

proc wobble {amplitude time} {
    expr {$amplitude * cos(2.0 * $::pi * 20e6 * $time)}
}

test wake-3.8 {a wobbling phase never settles and fails} -body {
    wake [settling none none {wobble 5.0}]
} -returnCodes error -match glob -result {wake_time: the output does not settle before the reference window*}

test wake-3.9 {an output that stays off fails} -body {
    wake [lrepeat [llength $wakeTimes] 0.7]
} -returnCodes error -result {wake_time: no signal in the reference window}

test wake-3.10 {an enable time inside the reference window fails} -body {
    vmmeas::wake_time $wakeTimes [settling none none] $frequency 320e-9 300e-9 400e-9
} -returnCodes error -result {wake_time: enable time 320e-9 is not before the reference window}

test wake-3.11 {an unknown option fails} -body {
    wake [settling none none] -tolerance 3
} -returnCodes error -result {wake_time: unknown option '-tolerance'}

test wake-3.12 {an output already settled at enable gives one window} -body {
    wake [settling none none]
} -match approx -result [list [expr {4 * $period}] 1e-15]

cleanupTests
