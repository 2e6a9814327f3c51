# Decks of the bias loop bench: vm_bias with one loop opened at a gate

# One subcircuit of a netlist file, continuation lines joined
proc read_subckt {path name} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    if {[catch {vmmeas::subckt_lines $text $name} lines]} {
        error "$path: $lines"
    }
    return $lines
}

# The subcircuit's ports, from its .subckt line
proc subckt_ports {lines} {
    lmap word [lrange [lindex $lines 0] 2 end] {
        if {[string match *=* $word]} break
        set word
    }
}

# A copy of the subcircuit under a new name, with the gate of one MOS
# instance moved from node to a new node, a series source between the two
# and a current source into node. The instance must be the only one of its
# name and its gate must be on node, so a renamed device or net fails here.
# Extra lines (a held node, for example) go in before .ends.
proc open_gate {lines name device node extra} {
    set ports [subckt_ports $lines]
    set body {}
    set found 0
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            incr found
            if {![string equal -nocase [lindex $words 2] $node]} {
                error "$device has its gate on [lindex $words 2], not on $node"
            }
            set line [join [lreplace $words 2 2 loop_gate] " "]
        }
        lappend body $line
    }
    if {$found != 1} {
        error "[lindex $lines 0 1] holds $found instances named $device, 1 expected"
    }
    if {[lsearch -exact -nocase [regexp -all -inline {\S+} [join $body " "]] $node] < 0} {
        error "[lindex $lines 0 1] has no node $node"
    }

    if {"VSS" ni $ports} {
        error "[lindex $lines 0 1] has no port VSS"
    }
    set text ".subckt $name [join $ports { }] vac=0 iac=0\n"
    append text [join $body \n] \n
    append text "* probe: series source and injected current\n"
    append text "vloop loop_gate $node dc 0 ac {vac}\n"
    append text "iloop VSS $node dc 0 ac {iac}\n"
    foreach line $extra {
        append text $line \n
    }
    append text ".ends $name\n"
    return $text
}
