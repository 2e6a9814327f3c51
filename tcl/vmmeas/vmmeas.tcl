# Measurement package for the vecmod benches

namespace eval ::vmmeas {
    namespace export wrap mean rms db circular_mean difference spread_pct \
        sigma statistics count_above correlation read_figures read_counts read_values \
        read_raw plots_named bench_plots vector scale frequency_index ac_response state_responses \
        sine_fit wake_time phase_errors rms_errors step_error_max worst image_pct \
        spice_value subckt_lines subckt_capacitors coupling net_totals net_pieces isolated_pieces gated_devices \
        double_injection phase_margin \
        noise_figure noise_plot_figure bit_response largest_difference half_range envelope wake_fit \
        sta_paths sta_worst route_violations op_fallbacks bench_op_fallbacks
    variable home [file dirname [file normalize [info script]]]
}

# Small helpers

# Options given as -name value pairs over a dict of defaults, for the
# procedure named caller
proc ::vmmeas::read_options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: option '[lindex $arguments end]' has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "$caller: unknown option '$option'"
        }
        dict set defaults $option $value
    }
    return $defaults
}

proc ::vmmeas::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    } elseif {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    }
    return $wrapped
}

proc ::vmmeas::mean {values} {
    if {![llength $values]} {
        error "mean of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ::vmmeas::rms {values} {
    if {![llength $values]} {
        error "rms of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc ::vmmeas::db {ratio} {
    if {!(abs($ratio) > 0.0)} {
        error "db of a zero ratio"
    }
    return [expr {20.0 * log10(abs($ratio))}]
}

proc ::vmmeas::circular_mean {degrees} {
    if {![llength $degrees]} {
        error "circular mean of an empty list"
    }
    set sine 0.0
    set cosine 0.0
    foreach angle $degrees {
        set radians [expr {$angle * acos(-1.0) / 180.0}]
        set sine [expr {$sine + sin($radians)}]
        set cosine [expr {$cosine + cos($radians)}]
    }
    return [wrap [expr {atan2($sine, $cosine) * 180.0 / acos(-1.0)}]]
}

proc ::vmmeas::difference {minuend subtrahend} {
    if {[llength $minuend] != [llength $subtrahend]} {
        error "difference of vectors of [llength $minuend] and [llength $subtrahend] points"
    }
    lmap a $minuend b $subtrahend {expr {$a - $b}}
}

# Largest deviation from the mean, in percent of the mean
proc ::vmmeas::spread_pct {values} {
    set average [mean $values]
    if {$average == 0.0} {
        error "spread of values whose mean is zero"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value - $average))}]
    }
    return [expr {100.0 * $largest / abs($average)}]
}

# Every value a finite number, or an error that names the caller
proc ::vmmeas::finite {values caller} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} small] || !$small} {
            error "$caller: '$value' is not a finite number"
        }
    }
}

# Sample standard deviation, with n - 1 in the denominator
proc ::vmmeas::sigma {values} {
    if {[llength $values] < 2} {
        error "sigma: [llength $values] values, at least 2 are needed"
    }
    finite $values sigma
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Count, extremes, mean, sigma and sigma in percent of the mean
proc ::vmmeas::statistics {values} {
    set spread [sigma $values]
    set average [mean $values]
    if {$average == 0.0} {
        error "statistics: the mean is zero, so sigma has no percentage"
    }
    dict create \
        count [llength $values] \
        min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values] \
        mean $average \
        sigma $spread \
        sigma_pct [expr {100.0 * $spread / abs($average)}]
}

# How many values lie strictly above a limit, as a row with that max would fail them
proc ::vmmeas::count_above {values limit} {
    finite [concat $values [list $limit]] count_above
    set count 0
    foreach value $values {
        if {$value > $limit} {
            incr count
        }
    }
    return $count
}

# Pearson correlation of two equally long lists
proc ::vmmeas::correlation {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "correlation: [llength $xs] against [llength $ys] values"
    }
    if {[llength $xs] < 3} {
        error "correlation: [llength $xs] pairs, at least 3 are needed"
    }
    finite [concat $xs $ys] correlation
    set xMean [mean $xs]
    set yMean [mean $ys]
    set xy 0.0
    set xx 0.0
    set yy 0.0
    foreach x $xs y $ys {
        set xy [expr {$xy + ($x - $xMean) * ($y - $yMean)}]
        set xx [expr {$xx + ($x - $xMean) ** 2}]
        set yy [expr {$yy + ($y - $yMean) ** 2}]
    }
    if {$xx == 0.0 || $yy == 0.0} {
        error "correlation: a list that does not vary"
    }
    return [expr {$xy / sqrt($xx * $yy)}]
}

apply {{home} {
    foreach part {raw fit states netlist loop figures noise model flow log} {
        source [file join $home $part.tcl]
    }
}} $::vmmeas::home

package provide vmmeas 1.0
