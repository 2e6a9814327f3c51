#!/usr/bin/env tclsh
# The ground-drop record: the ground bench's figures with the core extracted
# with capacitance only and with wire resistance, side by side
# Usage: tclsh tcl/ground_record.tcl C_RUN RC_RUN (each a ground run folder)

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require vmmeas 1.0

if {[llength $argv] != 2} {
    puts stderr "usage: ground_record.tcl C_RUN RC_RUN"
    exit 2
}
set names {idd_ma idd_spread_pct avg_gain_db ground_max_mv gm_source_max_mv vss_pieces isolated_vss_groups resistors_above_100k}
foreach kind {c rc} folder $argv {
    set log [file join $folder command.log]
    if {[catch {vmmeas::read_figures $log} figures]} {
        puts stderr "ground_record: $figures"
        exit 1
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            puts stderr "ground_record: $log has no $name"
            exit 1
        }
        set figure($kind,$name) [dict get $figures $name]
    }
    set chan [open $log]
    foreach line [split [read $chan] \n] {
        if {[regexp {^(ground pieces|highest ground piece): .*} $line]} {
            lappend notes($kind) $line
        }
    }
    close $chan
}

set currentPct [expr {100.0 * ($figure(rc,idd_ma) - $figure(c,idd_ma)) / $figure(c,idd_ma)}]
set gainDb [expr {$figure(rc,avg_gain_db) - $figure(c,avg_gain_db)}]
puts [format "| %-44s | %12s | %12s |" "64 states at 2.44 GHz, tt" "capacitance" "resistance"]
puts [format "| %-44s | %12s | %12s |" [string repeat - 44] [string repeat - 12] [string repeat - 12]]
foreach {name label} {
    idd_ma "Mean supply current (mA)"
    idd_spread_pct "Supply current spread (%)"
    avg_gain_db "Average gain (dB)"
    ground_max_mv "Highest VSS piece of the core (mV)"
    gm_source_max_mv "Highest gm source (mV)"
    vss_pieces "Nodes of VSS in the core"
    resistors_above_100k "Resistors above 100 kOhm in the core"
    isolated_vss_groups "VSS pieces joined only through them"
} {
    puts [format "| %-44s | %12s | %12s |" $label $figure(c,$name) $figure(rc,$name)]
}
puts ""
foreach line $notes(rc) {
    puts "resistance: $line"
}
puts "supply_current_change_pct = [format %.3f $currentPct]"
puts "avg_gain_change_db = [format %.3f $gainDb]"
set met [expr {abs($currentPct) <= 1.0 && abs($gainDb) <= 0.3 && $figure(rc,gm_source_max_mv) <= 2.0}]
puts "record [expr {$met ? "met" : "missed"}]: supply current within 1%, average gain within 0.3 dB, no gm source above 2 mV"
exit [expr {!$met}]
