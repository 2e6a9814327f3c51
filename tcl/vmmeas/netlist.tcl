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

# Pieces of one net in a resistive extraction: the net itself and every
# NET__suffix node that an element of the subcircuit touches
proc ::vmmeas::net_pieces {lines net} {
    set pieces [dict create]
    foreach line [lrange $lines 0 end-1] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set nodes [expr {$first eq ".subckt" ? [lrange $words 2 end] : [ElementNodes $words]}]
        foreach node $nodes {
            if {[string equal -nocase $node $net] || [string match -nocase ${net}__* $node]} {
                dict set pieces $node 1
            }
        }
    }
    if {![dict size $pieces]} {
        error "net_pieces: no node of $net"
    }
    dict keys $pieces
}

# Pieces of a net that reach the net's own node only through resistors above
# limit ohms, grouped as they join each other below it
proc ::vmmeas::isolated_pieces {lines net {limit 1e5}} {
    set pieces [net_pieces $lines $net]
    if {[lsearch -exact -nocase $pieces $net] < 0} {
        error "isolated_pieces: $net has pieces but no node of its own"
    }
    foreach piece $pieces {
        set parent([string tolower $piece]) [string tolower $piece]
    }
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase r* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "isolated_pieces: resistor line '$line' has no value"
        }
        lassign $words name a b value
        set a [string tolower $a]
        set b [string tolower $b]
        if {![info exists parent($a)] || ![info exists parent($b)]} continue
        if {[spice_value $value] > $limit} continue
        set parent([Root parent $a]) [Root parent $b]
    }
    set main [Root parent [string tolower $net]]
    set groups [dict create]
    foreach piece $pieces {
        set root [Root parent [string tolower $piece]]
        if {$root ne $main} {
            dict lappend groups $root $piece
        }
    }
    dict values $groups
}

# Gate, drain and source nodes of every transistor of one model whose gate is
# a piece of one of the given nets, as {drain gate source} triples
proc ::vmmeas::gated_devices {lines model gateNets} {
    set devices {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nodes [ElementNodes $words]
        if {[llength $nodes] != 4 || ![string equal -nocase [lindex $words 5] $model]} continue
        lassign $nodes drain gate source
        foreach net $gateNets {
            if {[string equal -nocase $gate $net] || [string match -nocase ${net}__* $gate]} {
                lappend devices [list $drain $gate $source]
                break
            }
        }
    }
    if {![llength $devices]} {
        error "gated_devices: no $model with its gate on [join $gateNets {, }]"
    }
    return $devices
}

# Nodes of an element line: a subcircuit call's words up to its model, the
# first two of R and C elements
proc ::vmmeas::ElementNodes {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        r - c {return [lrange $words 1 2]}
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            return [lrange $nodes 0 end-1]
        }
        default {return {}}
    }
}

proc ::vmmeas::Root {parentName node} {
    upvar 1 $parentName parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}
