#!/usr/bin/env tclsh
# Wraps leaf netlists from xschem as subcircuits, for benches that carry
# blocks as fixtures around a drawn core.
# Usage: tclsh benches/fixtures.tcl OUTPUT NETLIST ...

if {[llength $argv] < 2} {
    puts stderr "usage: fixtures.tcl OUTPUT NETLIST ..."
    exit 2
}
set outputPath [lindex $argv 0]

set text "* fixture blocks, written by benches/fixtures.tcl from the xschem netlists\n"
foreach path [lrange $argv 1 end] {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set opened 0
    set closed 0
    foreach line $lines {
        if {[string match {\*\*.subckt *} $line]} {
            append text "\n[string range $line 2 end]\n"
            set opened 1
        } elseif {$line eq "**.ends"} {
            append text ".ends\n"
            set closed 1
        } elseif {$opened && !$closed && ![string match {\**} $line] && $line ne ".end" && [string trim $line] ne ""} {
            append text $line\n
        }
    }
    if {!$opened || !$closed} {
        error "$path: no subcircuit header and end from xschem"
    }
}

set file [open $outputPath.partial w]
puts -nonewline $file $text
close $file
file rename -force $outputPath.partial $outputPath
