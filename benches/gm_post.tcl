#!/usr/bin/env tclsh
# Figures of the gm bench: each gm device's current at one code, and their spread

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plot [lindex [vmmeas::bench_plots gm_op.raw "Operating Point" 1] 0]
proc value {plot name} {
    set result [lindex [vmmeas::vector $plot $name] 0]
    vmmeas::finite [list $result] $name
    return $result
}

# gm devices, in cell order
set devices {}
foreach name [dict get $plot names] {
    if {[regexp -nocase {^i\(@m\.(xc[iq]\d+_\d+)\.(xmg[pn])\.msky130_fd_pr__nfet_01v8\[id\]\)$} $name -> cell device]} {
        lappend devices [string tolower [list $cell $device]]
    }
}
if {[llength $devices] != 124} {
    error "the operating point holds [llength $devices] gm device currents, 124 are expected"
}
set devices [lsort -dictionary $devices]

set currents {}
set transconductances {}
foreach pair $devices {
    lassign $pair cell device
    set path "@m.$cell.$device.msky130_fd_pr__nfet_01v8"
    set current [expr {1e6 * [value $plot "i($path\[id\])"]}]
    set gm [expr {1e6 * [value $plot "$path\[gm\]"]}]
    if {!($current > 0.0 && $gm > 0.0)} {
        error "$cell.$device carries $current uA with a gm of $gm uS"
    }
    lappend currents $current
    lappend transconductances $gm
}
set spread [vmmeas::statistics $currents]
set gmSpread [vmmeas::statistics $transconductances]
set mean [dict get $spread mean]

puts [format "%-8s %-6s %9s %8s %8s" cell device id_uA gm_uS dev_pct]
foreach pair $devices current $currents gm $transconductances {
    lassign $pair cell device
    puts [format "%-8s %-6s %9.3f %8.2f %8.2f" $cell $device $current $gm [expr {100.0 * ($current / $mean - 1.0)}]]
}

# the replica is eight units in parallel (M53, mult=8), and ngspice gives their sum
set replicaUnits 8
set replica [expr {1e6 * [value $plot {i(@m.xbias.xm53.msky130_fd_pr__nfet_01v8[id])}] / $replicaUnits}]
set reference [expr {1e6 * [value $plot {i(@m.xiref.xmo.msky130_fd_pr__pfet_01v8[id])}]}]
if {!($replica > 0.0 && $reference > 0.0)} {
    error "the replica carries $replica uA and the reference $reference uA"
}

puts "gm_current_min_ua = [format %.3f [dict get $spread min]]"
puts "gm_current_max_ua = [format %.3f [dict get $spread max]]"
puts "gm_current_mean_ua = [format %.3f $mean]"
puts "gm_current_sigma_pct = [format %.3f [dict get $spread sigma_pct]]"
puts "gm_mean_us = [format %.2f [dict get $gmSpread mean]]"
puts "gm_sigma_pct = [format %.3f [dict get $gmSpread sigma_pct]]"
puts "replica_current_ua = [format %.3f $replica]"
puts "iref_ua = [format %.3f $reference]"
puts "cells_to_replica_pct = [format %.3f [expr {100.0 * ($mean / $replica - 1.0)}]]"
puts "vg_v = [format %.4f [value $plot v(vg)]]"
puts "vcas_v = [format %.4f [value $plot v(vcas)]]"
puts "sump_v = [format %.4f [value $plot v(sump)]]"
puts "tap_v = [format %.4f [value $plot v(tap)]]"
puts "idd_ma = [format %.4f [expr {-1e3 * [value $plot i(vdd)]}]]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
