# Capacitance read from an extracted SPICE netlist

namespace eval ::vmmeas {
    variable scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 g 1e9 t 1e12 k 1e3}
}

# A SPICE number with an optional scale suffix (1.5f, 2e-15, 3.2meg)
proc ::vmmeas::spice_value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "spice_value: '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    error "spice_value: '$text' has an unknown scale"
}

# The two-terminal capacitors of one subcircuit, as {node node farads}
# triples. Continuation lines are joined first; devices drawn as subcircuit
# calls (MIM capacitors) are not C elements and are not counted.
proc ::vmmeas::subckt_capacitors {text subckt} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set closed 0
    set capacitors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {![string match c* $first]} continue
        if {[llength $words] < 4} {
            error "subckt_capacitors: capacitor line '$line' has no value"
        }
        lassign $words name a b value
        lappend capacitors [list $a $b [spice_value $value]]
    }
    if {!$found} {
        error "subckt_capacitors: no .subckt $subckt"
    }
    if {!$closed} {
        error "subckt_capacitors: .subckt $subckt has no .ends"
    }
    return $capacitors
}

# Summed capacitance between any net of one set and any net of the other
proc ::vmmeas::coupling {capacitors first second} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {([InSet $a $first] && [InSet $b $second]) || ([InSet $a $second] && [InSet $b $first])} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# Total capacitance on each named net, to every other net, as a dict
proc ::vmmeas::net_totals {capacitors nets} {
    set totals {}
    foreach net $nets {
        dict set totals $net 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {[string equal -nocase $a $b]} continue
        foreach net $nets {
            if {[string equal -nocase $a $net] || [string equal -nocase $b $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }
    dict for {net total} $totals {
        if {!($total > 0.0)} {
            error "net_totals: no capacitance on $net"
        }
    }
    return $totals
}

proc ::vmmeas::InSet {net nets} {
    expr {[lsearch -exact -nocase $nets $net] >= 0}
}
