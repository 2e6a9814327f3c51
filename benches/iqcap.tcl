#!/usr/bin/env tclsh
# Coupling between the I and Q filter outputs, and their totals, in the extracted core

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

if {![info exists env(SIGNOFF_NETLIST)]} {
    error "SIGNOFF_NETLIST is not set"
}

# the netlist may include the extracted core from its own file
proc netlist_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    foreach {line included} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {[file pathtype $included] ne "absolute"} {
            set included [file join [file dirname $path] $included]
        }
        append text \n [netlist_text $included]
    }
    return $text
}

set capacitors [vmmeas::subckt_capacitors [netlist_text $env(SIGNOFF_NETLIST)] vm_core]
set coupling [vmmeas::coupling $capacitors {IP IN} {QP QN}]
set totals [vmmeas::net_totals $capacitors {IP IN QP QN}]
set values [dict values $totals]
puts "iq_coupling_ff = [format %.3f [expr {1e15 * $coupling}]]"
dict for {net total} $totals {
    puts "[string tolower $net]_total_ff = [format %.3f [expr {1e15 * $total}]]"
}
puts "output_cap_spread_ff = [format %.3f [expr {1e15 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]]"
