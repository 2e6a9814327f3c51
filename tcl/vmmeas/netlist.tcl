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

# The lines of one subcircuit, from its .subckt line to its .ends, with
# continuation lines joined and comments and blank lines dropped
proc ::vmmeas::subckt_lines {text name} {
    regsub -all {[ \t]*\r?\n\+[ \t]*} $text " " text
    set lines {}
    set inside 0
    set closed 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {[llength $lines]} {
                error "$name is defined twice"
            }
            set inside 1
        } elseif {$inside && $first eq ".subckt"} {
            error "$name holds a nested .subckt"
        }
        if {!$inside} continue
        lappend lines $line
        if {$first eq ".ends"} {
            set inside 0
            set closed 1
        }
    }
    if {![llength $lines]} {
        error "no .subckt $name"
    }
    if {!$closed} {
        error ".subckt $name has no .ends"
    }
    return $lines
}

# The two-terminal capacitors of one subcircuit, as {node node farads}
# triples. Devices drawn as subcircuit calls (MIM capacitors) are not C
# elements and are not counted.
proc ::vmmeas::subckt_capacitors {text subckt} {
    if {[catch {subckt_lines $text $subckt} lines]} {
        error "subckt_capacitors: $lines"
    }
    set capacitors {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "subckt_capacitors: capacitor line '$line' has no value"
        }
        lassign $words name a b value
        lappend capacitors [list $a $b [spice_value $value]]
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
