# Loop gain from a double-injection probe, and its phase margin

# Complex numbers are {re im} pairs
proc ::vmmeas::Complex {value where} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        error "$where: '[Shorten $value]' is not a complex number"
    }
    lassign $value re im
    if {[catch {expr {abs($re) < Inf && abs($im) < Inf}} finite] || !$finite} {
        error "$where: '$value' is not finite"
    }
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc ::vmmeas::Divide {a b where} {
    lassign $a ar ai
    lassign $b br bi
    set squared [expr {$br * $br + $bi * $bi}]
    if {!($squared > 0.0)} {
        error "$where: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $squared}] [expr {($ai * $br - $ar * $bi) / $squared}]
}

proc ::vmmeas::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Middlebrook's double injection at one break. A series source between the
# driving node and the opened gate forces v(gate) - v(drive) = 1 in the
# voltage run, and in the current run a unit current enters the driving
# node while the same source carries probeCurrent (positive from the gate
# side through the source to the driving side). Then
#   Tv = -v(drive) / v(gate),   Ti = (1 + probeCurrent) / -probeCurrent,
#   T  = (Tv Ti - 1) / (Tv + Ti + 2),
# so T is positive at low frequency for a negative feedback loop.
proc ::vmmeas::double_injection {driveVoltages gateVoltages probeCurrents} {
    set count [llength $driveVoltages]
    if {$count == 0 || [llength $gateVoltages] != $count || [llength $probeCurrents] != $count} {
        error "double_injection: [llength $driveVoltages] drive, [llength $gateVoltages] gate\
            and [llength $probeCurrents] current points"
    }
    set gains {}
    foreach drive $driveVoltages gate $gateVoltages current $probeCurrents {
        set where "double_injection, point [llength $gains]"
        set drive [Complex $drive $where]
        set gate [Complex $gate $where]
        set current [Complex $current $where]
        lassign $drive dr di
        set voltageRatio [Divide [list [expr {-$dr}] [expr {-$di}]] $gate $where]
        lassign $current cr ci
        set currentRatio [Divide [list [expr {1.0 + $cr}] $ci] [list [expr {-$cr}] [expr {-$ci}]] $where]
        lassign [Multiply $voltageRatio $currentRatio] pr pi
        lassign $voltageRatio vr vi
        lassign $currentRatio ir ii
        lappend gains [Divide [list [expr {$pr - 1.0}] $pi] \
            [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]] $where]
    }
    return $gains
}

# Phase margin of a loop gain T (positive at low frequency for negative
# feedback) over a rising frequency sweep. The phase is unwrapped from the
# lowest frequency, and the margin 180 + phase is taken at every crossing of
# unity gain, interpolated in log frequency and dB; the lowest is returned.
# A sweep that starts below unity, stays above it, starts with positive
# feedback or jumps 90 degrees between points is an error, not a margin.
proc ::vmmeas::phase_margin {frequencies gains} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $gains] != $count} {
        error "phase_margin: $count frequencies against [llength $gains] loop gains"
    }
    set magnitudesDb {}
    set phases {}
    set previous 0.0
    set index 0
    foreach frequency $frequencies gain $gains {
        set where "phase_margin, point $index"
        if {![string is double -strict $frequency] || !($frequency > $previous && $frequency < Inf)} {
            error "$where: frequency '[Shorten $frequency]' does not rise from the last one"
        }
        set previous $frequency
        lassign [Complex $gain $where] re im
        set magnitude [expr {hypot($re, $im)}]
        if {!($magnitude > 0.0)} {
            error "$where: loop gain is zero"
        }
        lappend magnitudesDb [expr {20.0 * log10($magnitude)}]
        set angle [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {$index == 0} {
            if {abs($angle) >= 90.0} {
                error "$where: loop gain has phase [format %.1f $angle] degrees at\
                    $frequency Hz, so the loop is not a negative feedback loop there"
            }
            set unwrapped $angle
        } else {
            set step [wrap [expr {$angle - $lastAngle}]]
            if {abs($step) > 90.0} {
                error "$where: phase moves [format %.1f $step] degrees from the last point,\
                    so the sweep is too coarse"
            }
            set unwrapped [expr {$unwrapped + $step}]
        }
        set lastAngle $angle
        lappend phases $unwrapped
        incr index
    }

    if {[lindex $magnitudesDb 0] <= 0.0} {
        error "phase_margin: loop gain is [format %.2f [lindex $magnitudesDb 0]] dB at\
            [lindex $frequencies 0] Hz, below unity, so there is no crossover to judge"
    }
    if {[lindex $magnitudesDb end] >= 0.0} {
        error "phase_margin: loop gain is still [format %.2f [lindex $magnitudesDb end]] dB at\
            [lindex $frequencies end] Hz, so the sweep ends before the crossover"
    }

    set crossings 0
    for {set i 0} {$i < $count - 1} {incr i} {
        set here [lindex $magnitudesDb $i]
        set next [lindex $magnitudesDb $i+1]
        if {($here >= 0.0) == ($next >= 0.0)} {
            continue
        }
        incr crossings
        set share [expr {$here / ($here - $next)}]
        set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
        set logLow [expr {log([lindex $frequencies $i])}]
        set logHigh [expr {log([lindex $frequencies $i+1])}]
        set crossover [expr {exp($logLow + $share * ($logHigh - $logLow))}]
        set margin [expr {180.0 + $phase}]
        if {![info exists lowest] || $margin < $lowest} {
            set lowest $margin
            set lowestCrossover $crossover
        }
    }
    dict create \
        margin_deg $lowest \
        crossover_hz $lowestCrossover \
        crossings $crossings \
        low_gain_db [lindex $magnitudesDb 0] \
        low_phase_deg [lindex $phases 0]
}
