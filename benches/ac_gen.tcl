#!/usr/bin/env tclsh
# Writes the 64-state .op/.ac deck from the decoder's table.
# Usage: tclsh benches/ac_gen.tcl TABLE DECK ?FIXTURES?
# FIXTURES, a netlist of fixture blocks, is included for the core's own bench.

lassign $argv table_path deck_path fixtures_path
if {$deck_path eq "" || [llength $argv] > 3} {
    puts stderr "usage: ac_gen.tcl TABLE DECK ?FIXTURES?"
    exit 2
}

set here [file dirname [file normalize [info script]]]
source [file join $here decode_table.tcl]
source [file join $here deck_parts.tcl]
set states [read_decode_table $table_path]
set bits $steering_bits

set deck [open $deck_path w]
puts $deck "* vecmod 64 states, each .ac with its operating point (written by benches/ac_gen.tcl from the decoder's table)"
if {$fixtures_path ne ""} {
    puts $deck ".include \$ROOT/$fixtures_path"
}
puts $deck {
.include $ROOT/spice/vecmod.spice
.include $ROOT/benches/bench_parts.spice
.options klu}
puts $deck $bench_sources
puts $deck [steering_and_dut]

# One .ac a state. keepopinfo keeps the operating point that the .ac solves
# first, because an explicit op would solve every state twice. The 168 points
# are the shortest linear grid through all three channel frequencies, and cost
# less than a tenth of a state's run.
puts $deck ".options keepopinfo"
puts $deck ".control"
puts $deck "set appendwrite"
puts $deck "let vhigh = @vdd\[dc\]"
puts $deck "save v(outp) v(outn) v(inp) v(inn) i(vdd) v(xdut.tap) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"
set index 0
foreach state $states {
    lassign $state code si mi sq mq
    incr index
    puts $deck "\n* code $code"
    foreach bit $bits level [steering_levels $si $mi $sq $mq] {
        set node [string tolower $bit]
        puts $deck "alter v$node dc = [expr {$level ? {vhigh} : 0}]"
    }
    puts $deck "ac lin 168 2.40G 2.4835G"
    puts $deck "write ac_ac.raw v(outp) v(outn) v(inp) v(inn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"
    puts $deck "setplot op$index"
    puts $deck "write ac_op.raw i(vdd) v(outp) v(xdut.tap)"
}
puts $deck ".endc"
puts $deck ".end"
close $deck
