#!/usr/bin/env tclsh
# Operating points of a deck's run that fell back, for benches with no other post-script

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
