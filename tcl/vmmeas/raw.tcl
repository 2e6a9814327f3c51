# ngspice raw files and .ac responses

namespace eval ::vmmeas {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# A raw file holds one plot per `write` (several with appendwrite). Each plot
# is returned as a dict with the keys title, date, commands, options,
# plotname, flags, complex, nvars, npoints, dimensions, names, types and
# vectors. A complex vector is a list of {real imaginary} pairs.
proc ::vmmeas::read_raw {path} {
    set chan [open $path rb]
    try {
        set plots {}
        while {[gets $chan line] >= 0} {
            if {[regexp {^[ \t\r]*$} $line]} {
                continue
            }
            lappend plots [ReadPlot $chan $line $path [llength $plots]]
        }
    } finally {
        close $chan
    }
    if {![llength $plots]} {
        error "$path: no plot in raw file"
    }
    return $plots
}

proc ::vmmeas::ReadPlot {chan line path index} {
    set where "$path, plot $index"
    if {![regexp {^Title:[ \t]?(.*)$} $line -> title]} {
        error "$where: expected a Title: line, found '[Shorten $line]'"
    }
    set plot [dict create title $title date "" commands {} options {} dimensions {}]

    # header up to the variable list
    while 1 {
        if {[gets $chan line] < 0} {
            error "$where: file ends inside the header"
        }
        if {![regexp {^([A-Za-z. ]+):(.*)$} $line -> key value]} {
            error "$where: garbled header line '[Shorten $line]'"
        }
        set value [string trim $value]
        switch -- [string tolower $key] {
            date {
                dict set plot date $value
            }
            command {
                dict lappend plot commands $value
            }
            option {
                dict lappend plot options $value
            }
            plotname {
                HeaderOnce plot plotname $value $where
            }
            flags {
                HeaderOnce plot flags $value $where
            }
            "no. variables" {
                HeaderOnce plot nvars [Count $value $where "No. Variables"] $where
            }
            "no. points" {
                HeaderOnce plot npoints [Count $value $where "No. Points"] $where
            }
            dimensions {
                dict set plot dimensions $value
            }
            variables {
                if {$value ne ""} {
                    error "$where: unexpected text after Variables:"
                }
                break
            }
            default {
                error "$where: unknown header line '[Shorten $line]'"
            }
        }
    }
    foreach key {plotname flags nvars npoints} {
        if {![dict exists $plot $key]} {
            error "$where: header has no $key"
        }
    }
    set where "$where ([dict get $plot plotname])"

    # flags
    set kinds {}
    foreach flag [dict get $plot flags] {
        switch -- [string tolower $flag] {
            real - complex {
                lappend kinds [string tolower $flag]
            }
            padded {}
            unpadded {
                error "$where: unpadded raw files are not supported"
            }
            default {
                error "$where: unknown flag '$flag'"
            }
        }
    }
    if {[llength $kinds] != 1} {
        error "$where: flags '[dict get $plot flags]' must name real or complex"
    }
    dict set plot complex [expr {$kinds eq "complex"}]

    # variable list
    set nvars [dict get $plot nvars]
    set names {}
    set types {}
    for {set i 0} {$i < $nvars} {incr i} {
        if {[gets $chan line] < 0} {
            error "$where: file ends inside the variable list"
        }
        if {![regexp {^[ \t]*([0-9]+)[ \t]+(\S+)[ \t]+([A-Za-z_][A-Za-z_-]*)((?:[ \t]+\S+=\S+)*)[ \t\r]*$} \
                $line -> number name type]} {
            error "$where: garbled variable line '[Shorten $line]'"
        }
        if {$number != $i} {
            error "$where: variable $i is numbered $number"
        }
        lappend names $name
        lappend types $type
    }
    dict set plot names $names
    dict set plot types $types

    if {[gets $chan line] < 0} {
        error "$where: file ends before its data"
    }
    switch -regexp -- $line {
        {^Binary:[ \t\r]*$} {
            set vectors [ReadBinary $chan $plot $where]
        }
        {^Values:[ \t\r]*$} {
            set vectors [ReadAscii $chan $plot $where]
        }
        default {
            error "$where: expected Binary: or Values: after $nvars variables,\
                found '[Shorten $line]'"
        }
    }
    dict set plot vectors $vectors
    return $plot
}

proc ::vmmeas::HeaderOnce {plotName key value where} {
    upvar 1 $plotName plot
    if {[dict exists $plot $key]} {
        error "$where: header gives $key twice"
    }
    dict set plot $key $value
}

proc ::vmmeas::Count {text where label} {
    if {![regexp {^[0-9]+$} $text] || $text == 0} {
        error "$where: $label must be a positive count, found '$text'"
    }
    return [scan $text %d]
}

proc ::vmmeas::Shorten {line} {
    if {[string length $line] > 60} {
        set line "[string range $line 0 56]..."
    }
    return [string map {\0 \\0} $line]
}

proc ::vmmeas::ReadBinary {chan plot where} {
    set nvars [dict get $plot nvars]
    set npoints [dict get $plot npoints]
    set width [expr {[dict get $plot complex] ? 2 : 1}]
    set count [expr {$width * $nvars * $npoints}]
    set bytes [read $chan [expr {8 * $count}]]
    if {[string length $bytes] != 8 * $count} {
        error "$where: truncated, [string length $bytes] of [expr {8 * $count}] data bytes"
    }
    binary scan $bytes q$count numbers
    return [Split $numbers $plot $where]
}

proc ::vmmeas::ReadAscii {chan plot where} {
    variable number_pattern
    set nvars [dict get $plot nvars]
    set npoints [dict get $plot npoints]
    set complex [dict get $plot complex]
    set numbers {}
    for {set point 0} {$point < $npoints} {incr point} {
        while {[regexp {^[ \t\r]*$} [set line [DataLine $chan $where $point]]]} {}
        if {![regexp {^[ \t]*([0-9]+)[ \t]+(\S+)[ \t\r]*$} $line -> number text]} {
            error "$where: garbled line '[Shorten $line]' at point $point"
        }
        if {$number != $point} {
            error "$where: point $point is numbered $number"
        }
        for {set variable 0} {$variable < $nvars} {incr variable} {
            if {$variable > 0} {
                set line [DataLine $chan $where $point]
                if {![regexp {^[ \t]+(\S+)[ \t\r]*$} $line -> text]} {
                    error "$where: garbled line '[Shorten $line]' in point $point"
                }
            }
            if {$complex} {
                if {![regexp {^([^,]+),([^,]+)$} $text -> real imaginary]
                        || ![regexp $number_pattern $real]
                        || ![regexp $number_pattern $imaginary]} {
                    error "$where: bad complex number '[Shorten $text]' at point $point"
                }
                lappend numbers [expr {double($real)}] [expr {double($imaginary)}]
            } else {
                if {![regexp $number_pattern $text]} {
                    error "$where: bad number '[Shorten $text]' at point $point"
                }
                lappend numbers [expr {double($text)}]
            }
        }
    }
    return [Split $numbers $plot $where]
}

# A data line cut short has no newline, so it counts as truncation too
proc ::vmmeas::DataLine {chan where point} {
    if {[gets $chan line] < 0 || [eof $chan]} {
        error "$where: truncated, file ends inside point $point"
    }
    return $line
}

# Numbers in point order become one list per variable
proc ::vmmeas::Split {numbers plot where} {
    if {[regexp -nocase {n} $numbers]} {
        error "$where: data holds a value that is not finite"
    }
    set nvars [dict get $plot nvars]
    set vectors {}
    if {[dict get $plot complex]} {
        set stride [expr {2 * $nvars}]
        for {set variable 0} {$variable < $nvars} {incr variable} {
            set vector {}
            for {set i [expr {2 * $variable}]} {$i < [llength $numbers]} {incr i $stride} {
                lappend vector [lrange $numbers $i $i+1]
            }
            lappend vectors $vector
        }
    } else {
        for {set variable 0} {$variable < $nvars} {incr variable} {
            set vector {}
            for {set i $variable} {$i < [llength $numbers]} {incr i $nvars} {
                lappend vector [lindex $numbers $i]
            }
            lappend vectors $vector
        }
    }
    return $vectors
}

# Plot access

proc ::vmmeas::plots_named {plots plotname} {
    lmap plot $plots {
        if {![string equal -nocase [dict get $plot plotname] $plotname]} continue
        set plot
    }
}

# A bench's run folder: SIGNOFF_DIR, or the current folder
proc ::vmmeas::bench_folder {} {
    expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}
}

# The plots of one kind in a file that a bench wrote to its run folder, which
# must hold exactly count of them.
proc ::vmmeas::bench_plots {file plotname count} {
    set plots [plots_named [read_raw [file join [bench_folder] $file]] $plotname]
    if {[llength $plots] != $count} {
        error "$file holds [llength $plots] plots named '$plotname', $count expected"
    }
    return $plots
}

proc ::vmmeas::vector {plot name} {
    set index [lsearch -exact -nocase [dict get $plot names] $name]
    if {$index < 0} {
        error "plot '[dict get $plot plotname]' has no vector '$name'\
            (it has [join [dict get $plot names] {, }])"
    }
    return [lindex [dict get $plot vectors] $index]
}

# The scale (time, frequency or sweep) as real numbers
proc ::vmmeas::scale {plot} {
    set values [lindex [dict get $plot vectors] 0]
    if {[dict get $plot complex]} {
        set values [lmap pair $values {lindex $pair 0}]
    }
    return $values
}

# AC helpers

proc ::vmmeas::frequency_index {plot frequency {tolerance 1e-6}} {
    if {![string equal -nocase [lindex [dict get $plot types] 0] frequency]} {
        error "plot '[dict get $plot plotname]' has no frequency scale"
    }
    set best -1
    set bestDistance Inf
    set index 0
    foreach point [scale $plot] {
        set distance [expr {abs($point - $frequency)}]
        if {$distance < $bestDistance} {
            set best $index
            set bestDistance $distance
        }
        incr index
    }
    if {!($bestDistance <= $tolerance * abs($frequency))} {
        error "frequency $frequency is not among the points of plot\
            '[dict get $plot plotname]'"
    }
    return $best
}

proc ::vmmeas::ac_response {plot frequency args} {
    set options [read_options ac_response [dict create -outp v(outp) -outn v(outn) -inp v(inp) -inn v(inn) \
        -tolerance 1e-6] $args]
    if {![dict get $plot complex]} {
        error "ac_response: plot '[dict get $plot plotname]' is not complex"
    }
    set index [frequency_index $plot $frequency [dict get $options -tolerance]]
    foreach node {outp outn inp inn} {
        lassign [lindex [vector $plot [dict get $options -$node]] $index] re($node) im($node)
    }
    set outRe [expr {$re(outp) - $re(outn)}]
    set outIm [expr {$im(outp) - $im(outn)}]
    set inRe [expr {$re(inp) - $re(inn)}]
    set inIm [expr {$im(inp) - $im(inn)}]
    set inSquared [expr {$inRe * $inRe + $inIm * $inIm}]
    if {!($inSquared > 0.0)} {
        error "ac_response: zero input at $frequency Hz"
    }
    set ratioRe [expr {($outRe * $inRe + $outIm * $inIm) / $inSquared}]
    set ratioIm [expr {($outIm * $inRe - $outRe * $inIm) / $inSquared}]
    set magnitude [expr {hypot($ratioRe, $ratioIm)}]
    dict create \
        gain_db [db $magnitude] \
        phase_deg [wrap [expr {atan2($ratioIm, $ratioRe) * 180.0 / acos(-1.0)}]] \
        frequency [lindex [scale $plot] $index] \
        index $index
}

# Phase and gain of every state, one plot a state, at one frequency
proc ::vmmeas::state_responses {plots frequency args} {
    set phases {}
    set gains {}
    foreach plot $plots {
        set response [ac_response $plot $frequency {*}$args]
        lappend phases [dict get $response phase_deg]
        lappend gains [dict get $response gain_db]
    }
    dict create phases $phases gains $gains
}
