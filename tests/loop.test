# Tests of the loop gain and phase margin procedures

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

set pi [expr {acos(-1.0)}]

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set squared [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $squared}] [expr {($ai * $br - $ar * $bi) / $squared}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# gain / product of (1 + j f / pole)
proc poles_response {gain poles frequency} {
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [complex_divide $value [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $value
}

proc sweep {start stop perDecade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$start * 10.0 ** (double($k) / $perDecade)}]
    }
    return $points
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The exact crossover of a pole loop, by bisection on its magnitude
proc exact_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [poles_response $gain $poles $middle] re im
        if {hypot($re, $im) > 1.0} { set low $middle } else { set high $middle }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180.0 / $::pi}]
    }
    list [expr {180.0 + $phase}] $low
}

# Loop gain in polar form: magnitude in dB and phase in degrees
proc polar {pairs} {
    lmap {magnitude phase} $pairs {
        set radians [expr {$phase * $::pi / 180.0}]
        set linear [expr {10.0 ** ($magnitude / 20.0)}]
        list [expr {$linear * cos($radians)}] [expr {$linear * sin($radians)}]
    }
}

# Two poles at 10 kHz and 1 MHz, with the gain set so that the loop crosses
# unity at exactly 1 MHz: 180 - atan(100) - 45 = 45.573 degrees.
test loop-1.1 {two-pole loop crossing at 1 MHz} -body {
    set gain [expr {sqrt(1.0 + 1e4) * sqrt(2.0)}]
    set frequencies [sweep 1.0 1e9 37]
    set gains [lmap f $frequencies {poles_response $gain {1e4 1e6} $f}]
    set result [vmmeas::phase_margin $frequencies $gains]
    list [close_to [dict get $result margin_deg] 45.5729 0.05] \
        [close_to [dict get $result crossover_hz] 1e6 1e4] \
        [dict get $result crossings] \
        [close_to [dict get $result low_gain_db] [expr {20.0 * log10($gain)}] 0.01]
} -result {1 1 1 1}

test loop-1.2 {three-pole loop against its exact margin} -body {
    set poles {1e3 1e6 2e7}
    lassign [exact_margin 1000.0 $poles] margin crossover
    set frequencies [sweep 10.0 1e10 40]
    set gains [lmap f $frequencies {poles_response 1000.0 $poles $f}]
    set result [vmmeas::phase_margin $frequencies $gains]
    list [close_to [dict get $result margin_deg] $margin 0.1] \
        [close_to [dict get $result crossover_hz] $crossover [expr {0.01 * $crossover}]] \
        [expr {$margin > 30.0 && $margin < 80.0}]
} -result {1 1 1}

test loop-1.3 {an unstable three-pole loop gives a negative margin} -body {
    set poles {1e5 1e6 1e7}
    lassign [exact_margin 1000.0 $poles] margin
    set frequencies [sweep 10.0 1e10 40]
    set gains [lmap f $frequencies {poles_response 1000.0 $poles $f}]
    set result [vmmeas::phase_margin $frequencies $gains]
    list [close_to [dict get $result margin_deg] $margin 0.2] [expr {$margin < 0.0}]
} -result {1 1}

# Three crossings, the lowest margin first and then last
test loop-2.1 {the lowest of three crossings, lowest first} -body {
    set gains [polar {20 -80  10 -120  -10 -160  10 -100  -10 -90  -20 -90}]
    set result [vmmeas::phase_margin {1e3 1e4 1e5 1e6 1e7 1e8} $gains]
    list [close_to [dict get $result margin_deg] 40.0 1e-9] \
        [close_to [dict get $result crossover_hz] [expr {sqrt(1e4 * 1e5)}] 1.0] \
        [dict get $result crossings]
} -result {1 1 3}

test loop-2.2 {the lowest of three crossings, lowest last} -body {
    set gains [polar {20 -10  10 -20  -10 -10  10 -80  -10 -140  -20 -170}]
    set result [vmmeas::phase_margin {1e3 1e4 1e5 1e6 1e7 1e8} $gains]
    list [close_to [dict get $result margin_deg] 70.0 1e-9] \
        [close_to [dict get $result crossover_hz] [expr {sqrt(1e6 * 1e7)}] 1.0] \
        [dict get $result crossings]
} -result {1 1 3}

# A loop gain that never reaches unity, or never leaves it, has no margin
test loop-3.1 {a loop below unity everywhere fails} -body {
    set frequencies [sweep 1.0 1e9 20]
    vmmeas::phase_margin $frequencies [lmap f $frequencies {poles_response 0.5 {1e4} $f}]
} -returnCodes error -match glob -result {*below unity, so there is no crossover to judge}

test loop-3.2 {a sweep that ends above unity fails} -body {
    set frequencies [sweep 1.0 1e5 20]
    vmmeas::phase_margin $frequencies [lmap f $frequencies {poles_response 1e4 {1e3} $f}]
} -returnCodes error -match glob -result {*the sweep ends before the crossover}

test loop-3.3 {positive feedback at low frequency fails} -body {
    set frequencies [sweep 1.0 1e9 20]
    vmmeas::phase_margin $frequencies [lmap f $frequencies {poles_response -100.0 {1e4} $f}]
} -returnCodes error -match glob -result {*not a negative feedback loop there}

test loop-3.4 {a sweep too coarse for the phase fails} -body {
    vmmeas::phase_margin {1e3 1e4 1e5} [polar {20 0  10 -100  -10 -120}]
} -returnCodes error -match glob -result {*the sweep is too coarse}

# Garbled input
test loop-4.1 {a garbled loop gain fails} -body {
    vmmeas::phase_margin {1e3 1e4 1e5} {{10 0} {1 O} {0.1 0}}
} -returnCodes error -match glob -result {phase_margin, point 1: '1 O' is not a complex number}

test loop-4.2 {frequencies that do not rise fail} -body {
    vmmeas::phase_margin {1e3 1e5 1e4} {{10 0} {1 0} {0.1 0}}
} -returnCodes error -match glob -result {phase_margin, point 2: *does not rise*}

test loop-4.3 {a short or uneven sweep fails} -body {
    list [catch {vmmeas::phase_margin {1e3 1e4} {{10 0} {0.1 0}}}] \
        [catch {vmmeas::phase_margin {1e3 1e4 1e5} {{10 0} {0.1 0}}}]
} -result {1 1}

test loop-4.4 {a value that is not finite fails} -body {
    vmmeas::phase_margin {1e3 1e4 1e5} {{10 0} {NaN 0} {0.1 0}}
} -returnCodes error -match glob -result {*point 1*}

# Double injection on a one-way loop: an amplifier E = -A v(gate) behind Zo
# drives the opened gate, whose input impedance is Zi. The loop gain is
# T = A Zi / (Zi + Zo), which the voltage ratio alone (A + Zo / Zi) misses.
proc injected {gain zo zi} {
    set ratio [complex_divide $zo $zi]
    set one {1.0 0.0}
    set sum [list [expr {1.0 + [lindex $gain 0] + [lindex $ratio 0]}] \
        [expr {[lindex $gain 1] + [lindex $ratio 1]}]]
    set gate [complex_divide $one $sum]
    set drive [list [expr {[lindex $gate 0] - 1.0}] [lindex $gate 1]]
    set admittance [complex_divide $one $zi]
    set driver [complex_divide [list [expr {1.0 + [lindex $gain 0]}] [lindex $gain 1]] $zo]
    set node [complex_divide $one [list [expr {[lindex $admittance 0] + [lindex $driver 0]}] \
        [expr {[lindex $admittance 1] + [lindex $driver 1]}]]]
    set into [complex_multiply $node $admittance]
    set current [list [expr {-[lindex $into 0]}] [expr {-[lindex $into 1]}]]
    set total [list [expr {[lindex $zi 0] + [lindex $zo 0]}] [expr {[lindex $zi 1] + [lindex $zo 1]}]]
    set exact [complex_divide [complex_multiply $gain $zi] $total]
    list $drive $gate $current $exact
}

test loop-5.1 {double injection recovers A Zi / (Zi + Zo)} -body {
    set drives {}
    set gates {}
    set currents {}
    set exacts {}
    foreach frequency {1e3 1e6 1e8 1e9} {
        set gain [poles_response 50.0 {1e5 3e8} $frequency]
        set zo [complex_divide {2000.0 0.0} [list 1.0 [expr {2 * $::pi * $frequency * 2000.0 * 0.5e-12}]]]
        set zi [list 3000.0 [expr {-1.0 / (2 * $::pi * $frequency * 1e-12)}]]
        lassign [injected $gain $zo $zi] drive gate current exact
        lappend drives $drive
        lappend gates $gate
        lappend currents $current
        lappend exacts $exact
    }
    set worst 0.0
    foreach value [vmmeas::double_injection $drives $gates $currents] exact $exacts {
        set error [expr {hypot([lindex $value 0] - [lindex $exact 0], [lindex $value 1] - [lindex $exact 1])
            / hypot([lindex $exact 0], [lindex $exact 1])}]
        set worst [expr {max($worst, $error)}]
    }
    set low [lindex [vmmeas::double_injection [lrange $drives 0 0] [lrange $gates 0 0] [lrange $currents 0 0]] 0]
    list [expr {$worst < 1e-9}] [expr {[lindex $low 0] > 0.0}]
} -result {1 1}

test loop-5.2 {double injection with uneven inputs fails} -body {
    vmmeas::double_injection {{-0.9 0}} {{0.1 0} {0.1 0}} {{-0.01 0}}
} -returnCodes error -match glob -result {double_injection: 1 drive, 2 gate and 1 current points}

test loop-5.3 {double injection with a garbled value fails} -body {
    vmmeas::double_injection {{-0.9 0}} {{0.1 x}} {{-0.01 0}}
} -returnCodes error -match glob -result {double_injection, point 0: *is not a complex number}

# The lower of the bench's two margins, in both orders
test loop-6.1 {the lower margin is picked in either order} -body {
    list [dict get [vmmeas::worst {vg_replica 104.2 vg_copy 71.5} smallest] label] \
        [dict get [vmmeas::worst {vg_copy 71.5 vg_replica 104.2} smallest] label] \
        [dict get [vmmeas::worst {vg_replica 64.0 vg_copy 88.0} smallest] value] \
        [dict get [vmmeas::worst {vg_copy 88.0 vg_replica 64.0} smallest] value]
} -result {vg_copy vg_copy 64.0 64.0}

cleanupTests
