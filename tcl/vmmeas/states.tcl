# Phase and gain errors of the states against ideal steps

# Code k ideally lags code 0 by k steps. The common offset is the circular
# mean of the residuals, refined by the mean of the residuals wrapped
# around it, so the result does not depend on where the wrap falls.
proc ::vmmeas::phase_errors {phases {step 5.625} {codes {}}} {
    if {![llength $phases]} {
        error "phase_errors: no phases"
    }
    if {![llength $codes]} {
        for {set code 0} {$code < [llength $phases]} {incr code} {
            lappend codes $code
        }
    }
    if {[llength $codes] != [llength $phases]} {
        error "phase_errors: [llength $codes] codes against [llength $phases] phases"
    }

    set residuals [lmap phase $phases code $codes {expr {$phase + $code * $step}}]
    set center [circular_mean $residuals]
    set spread [lmap residual $residuals {wrap [expr {$residual - $center}]}]
    set offset [wrap [expr {$center + [mean $spread]}]]
    dict create \
        offset_deg $offset \
        errors [lmap residual $residuals {wrap [expr {$residual - $offset}]}]
}

proc ::vmmeas::rms_errors {phases gains {step 5.625}} {
    if {[llength $gains] != [llength $phases]} {
        error "rms_errors: [llength $gains] gains against [llength $phases] phases"
    }
    set phase [phase_errors $phases $step]
    set gainMean [mean $gains]
    set gainErrors [lmap gain $gains {expr {$gain - $gainMean}}]
    dict create \
        phase_rms_deg [rms [dict get $phase errors]] \
        gain_rms_db [rms $gainErrors] \
        offset_deg [dict get $phase offset_deg] \
        gain_mean_db $gainMean \
        phase_errors [dict get $phase errors] \
        gain_errors $gainErrors
}

# Largest error of a subset of codes, each taken against the common offset
proc ::vmmeas::step_error_max {codes phases {step 5.625}} {
    set result [phase_errors $phases $step $codes]
    set largest -1.0
    foreach code $codes deviation [dict get $result errors] {
        if {abs($deviation) > $largest} {
            set largest [expr {abs($deviation)}]
            set worstCode $code
        }
    }
    dict create \
        max_deg $largest \
        code $worstCode \
        offset_deg [dict get $result offset_deg] \
        errors [dict get $result errors]
}

# Worst of labelled results (for example one per frequency). The first of
# equal values wins.
proc ::vmmeas::worst {pairs {direction largest}} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "worst: expected label and value pairs, got '$pairs'"
    }
    switch -- $direction {
        largest {
            set sign 1.0
        }
        smallest {
            set sign -1.0
        }
        default {
            error "worst: direction must be largest or smallest, got '$direction'"
        }
    }
    foreach {label value} $pairs {
        if {![string is double -strict $value]} {
            error "worst: value '$value' of '$label' is not a number"
        }
        if {![info exists worstValue] || $sign * $value > $sign * $worstValue} {
            set worstLabel $label
            set worstValue $value
        }
    }
    dict create value $worstValue label $worstLabel
}

# Image ratio of a quadrature pair in percent, from the responses of I and Q
# (dicts with gain_db and phase_deg). Q lags I by 90 degrees, so I + jQ holds
# the wanted sideband and I - jQ the image.
proc ::vmmeas::image_pct {iResponse qResponse} {
    foreach key {gain_db phase_deg} {
        foreach name {iResponse qResponse} {
            set value [dict get [set $name] $key]
            if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
                error "image_pct: $key of $name is '$value', not a number"
            }
        }
    }
    set ratio [expr {pow(10.0, ([dict get $qResponse gain_db] - [dict get $iResponse gain_db]) / 20.0)}]
    set turn [expr {([dict get $qResponse phase_deg] - [dict get $iResponse phase_deg] + 90.0) * acos(-1.0) / 180.0}]
    set wantedRe [expr {1.0 + $ratio * cos($turn)}]
    set wantedIm [expr {$ratio * sin($turn)}]
    set imageRe [expr {1.0 - $ratio * cos($turn)}]
    set imageIm [expr {-$ratio * sin($turn)}]
    set wanted [expr {hypot($wantedRe, $wantedIm)}]
    if {!($wanted > 1e-9 * (1.0 + $ratio))} {
        error "image_pct: the pair holds only the image"
    }
    return [expr {100.0 * hypot($imageRe, $imageIm) / $wanted}]
}
