#!/usr/bin/env tclsh
# Writes the gm deck: the IP one level flatter, so that the core stays on the schematic.
# Usage: tclsh benches/gm_gen.tcl TABLE DECK

lassign $argv table_path deck_path
if {$deck_path eq ""} {
    puts stderr "usage: gm_gen.tcl TABLE DECK"
    exit 2
}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0
source [file join $here decode_table.tcl]
source [file join $here deck_parts.tcl]

# Code 9 steers I = +20 and Q = +24, so 44 cells are on the summing load and
# 18 on the centre tap, as in ordinary codes.
set code 9

# One subcircuit of a SPICE file: its ports and its element lines as words
proc read_subckt {path name} {
    set file [open $path]
    set text [read $file]
    close $file
    if {[catch {vmmeas::subckt_lines $text $name} lines]} {
        error "$path: $lines"
    }
    set body {}
    set nodesets {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .nodeset]} {
            lappend nodesets $line
            continue
        }
        if {[string index [lindex $words 0] 0] eq "."} {
            error "$path: '$line' inside $name"
        }
        lappend body $words
    }
    dict create ports [lrange [lindex $lines 0] 2 end] body $body nodesets $nodesets
}

# The nodes of an element line, and where they stand in it
proc node_range {words} {
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        x {
            set last [lsearch -glob $words *=*]
            set last [expr {($last < 0 ? [llength $words] : $last) - 2}]
            return [list 1 $last]
        }
        c - r {
            return {1 2}
        }
        default {
            error "unexpected element '[join $words]'"
        }
    }
}

proc map_nodes {words map prefix} {
    lassign [node_range $words] first last
    for {set k $first} {$k <= $last} {incr k} {
        set node [string tolower [lindex $words $k]]
        lset words $k [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
    }
    return $words
}

set top [read_subckt [file join $root spice vecmod.spice] vecmod]
set core [read_subckt [file join $root spice vm_core.spice] vm_core]

# vecmod's ports go to the bench's nets, as in the ac deck
set bits $steering_bits
set pins [concat {inp inn outp outn en iref} [string tolower $bits] {vdd 0}]
if {[llength $pins] != [llength [dict get $top ports]]} {
    error "vecmod has [llength [dict get $top ports]] ports, the bench drives [llength $pins]"
}
set topMap {}
foreach port [dict get $top ports] pin $pins {
    dict set topMap [string tolower $port] $pin
}

# vecmod's inner nets keep their names. The bench's own nets must not meet them.
set benchNets {vddl srcp srcn enable}
foreach bit $bits { lappend benchNets [string tolower $bit]_drive }
set elements {}
set names {}
foreach words [dict get $top body] {
    if {[string equal -nocase [lindex $words end] vm_core]} {
        lassign [node_range $words] first last
        set actual [lrange $words $first $last]
        if {[llength $actual] != [llength [dict get $core ports]]} {
            error "xcore has [llength $actual] nodes, vm_core [llength [dict get $core ports]] ports"
        }
        set coreMap {}
        foreach port [dict get $core ports] node $actual {
            set node [string tolower $node]
            dict set coreMap [string tolower $port] \
                [expr {[dict exists $topMap $node] ? [dict get $topMap $node] : $node}]
        }
        foreach inner [dict get $core body] {
            lappend elements [map_nodes $inner $coreMap core_]
        }
        continue
    }
    lappend elements [map_nodes $words $topMap ""]
}
foreach words $elements {
    set name [string tolower [lindex $words 0]]
    if {$name in $names} {
        error "two elements are named $name"
    }
    lappend names $name
    lassign [node_range $words] first last
    foreach node [lrange $words $first $last] {
        if {$node in $benchNets} {
            error "vecmod's net $node is also a net of the bench"
        }
    }
}

# gm devices in the order of vm_core, and the replica
set cells [lmap words [dict get $core body] {
    if {![string equal -nocase [lindex $words end] vm_cell]} continue
    string tolower [lindex $words 0]
}]
if {[llength $cells] != 62} {
    error "vm_core holds [llength $cells] cells, 62 are expected"
}
set probes {}
foreach cell $cells {
    foreach device {xmgp xmgn} {
        lappend probes "@m.$cell.$device.msky130_fd_pr__nfet_01v8\[id\]" \
            "@m.$cell.$device.msky130_fd_pr__nfet_01v8\[gm\]"
    }
}
lappend probes "@m.xbias.xm53.msky130_fd_pr__nfet_01v8\[id\]" \
    "@m.xiref.xmo.msky130_fd_pr__pfet_01v8\[id\]"

set state [lindex [read_decode_table $table_path] $code]
lassign $state - si mi sq mq
set levels [steering_levels $si $mi $sq $mq]

set deck [open $deck_path w]
puts $deck "* vecmod gm device currents at code $code, .op with the core on the schematic (written by benches/gm_gen.tcl)"
puts $deck "\n.include \$ROOT/benches/bench_parts.spice"
puts $deck $bench_sources
puts $deck "* steering inputs at code $code, through the register's output resistance"
foreach bit $bits level $levels {
    set node [string tolower $bit]
    puts $deck "v$node ${node}_drive 0 [expr {$level ? {{vdd}} : 0}]"
    puts $deck "r$node ${node}_drive $node 1k"
}
# Elements keep vecmod's order, because ngspice draws mismatch in netlist
# order: sample k here then carries the same draw as sample k of the ac deck.
puts $deck "\n* vecmod with vm_core opened in place, from spice/vecmod.spice and spice/vm_core.spice"
foreach words $elements {
    puts $deck [join $words]
}
# vecmod's nets keep their names in place, so its nodesets stand as they are
foreach line [dict get $top nodesets] {
    puts $deck $line
}
puts $deck "\nxload outp outn vddl 0 vm_load\n"

puts $deck ".control"
puts $deck "save v(vg) v(vcas) v(tap) v(sump) i(vdd)"
foreach probe $probes {
    puts $deck "save $probe"
}
puts $deck "op"
puts $deck "write gm_op.raw"
puts $deck ".endc"
puts $deck ".end"
close $deck
