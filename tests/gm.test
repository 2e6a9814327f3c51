# Tests of the gm post-script on 62 cells of square-law devices

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vmmeas-gm-[pid]]
file delete -force $scratch
file mkdir $scratch
set deck [file join $root tests cases gm_cells.cir]
set script [file join $root benches gm_post.tcl]

proc slurp {path} {
    set chan [open $path rb]
    set data [read $chan]
    close $chan
    return $data
}

proc spill {path data} {
    set chan [open $path wb]
    puts -nonewline $chan $data
    close $chan
}

# Runs ngspice on an edited copy of the deck in its own folder, then the
# post-script there, and returns its exit code, figures and table.
proc run {name args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [slurp $::deck]
    foreach {from to} $args {
        set edited [string map [list $from $to] $text]
        if {$edited eq $text} {
            error "'$from' is not in the deck"
        }
        set text $edited
    }
    spill [file join $folder deck.cir] $text
    exec sh -c "cd '$folder' && ngspice -b deck.cir > run.log 2>&1"
    post $folder
}

proc post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script 2>@1} output]
    set figures [dict create code $code output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(xc\w+)\s+(xmg[pn])\s+(\S+)} $line -> cell device current]} {
            dict set figures $cell.$device $current
        }
    }
    return $figures
}

proc near {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}

# One device at 40 uA and one at 20 uA among 122 at 30 uA: the mean stays
# 30 uA and one sigma is sqrt(200 / 123) uA, 4.2504% of it.
set planted {{xcI0_0 vg vdd 0 cell wp=15} {xcI0_0 vg vdd 0 cell wp=20}
    {xcQ4_15 vg vdd 0 cell wn=15} {xcQ4_15 vg vdd 0 cell wn=10}}
set swapped {{xcI0_0 vg vdd 0 cell wp=15} {xcI0_0 vg vdd 0 cell wp=10}
    {xcQ4_15 vg vdd 0 cell wn=15} {xcQ4_15 vg vdd 0 cell wn=20}}

test gm-1.1 {known spread, the high device first} -body {
    set figures [run high_first {*}$planted]
    list [dict get $figures code] \
        [near $figures gm_current_min_ua 20.0 0.001] [near $figures gm_current_max_ua 40.0 0.001] \
        [near $figures gm_current_mean_ua 30.0 0.001] [near $figures gm_current_sigma_pct 4.2504 0.002] \
        [near $figures gm_mean_us 300.0 0.01] [near $figures gm_sigma_pct 4.2504 0.002] \
        [dict get $figures xci0_0.xmgp] [dict get $figures xcq4_15.xmgn] [dict get $figures xcq4_15.xmgp]
} -result {0 1 1 1 1 1 1 40.000 20.000 30.000}

test gm-1.2 {known spread, the high device last} -body {
    set figures [run high_last {*}$swapped]
    list [dict get $figures code] \
        [near $figures gm_current_min_ua 20.0 0.001] [near $figures gm_current_max_ua 40.0 0.001] \
        [near $figures gm_current_sigma_pct 4.2504 0.002] \
        [dict get $figures xci0_0.xmgp] [dict get $figures xcq4_15.xmgn]
} -result {0 1 1 1 20.000 40.000}

test gm-1.3 {replica, reference and supply} -body {
    set figures [run bias {*}$planted]
    list [near $figures replica_current_ua 32.0 0.001] [near $figures iref_ua 50.0 0.001] \
        [near $figures cells_to_replica_pct -6.25 0.001] [near $figures vg_v 0.7 1e-4] \
        [near $figures tap_v 1.1 1e-4] [near $figures idd_ma 4.026 1e-4]
} -result {1 1 1 1 1 1}

test gm-1.4 {the table holds every device once} -body {
    set figures [run table]
    regexp -all -line {^xc[iq]\d+_\d+\s+xmg[pn]\s} [dict get $figures output]
} -result 124

test gm-1.5 {the operating point's fallbacks are counted from the run's log} -body {
    set figures [run table]
    set log [file join $::scratch table run.log]
    set chan [open $log a]
    puts $chan "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Starting dynamic gmin stepping"
    close $chan
    list [dict get $figures op_fallbacks] [dict get [post [file join $::scratch table]] op_fallbacks]
} -result {0 1}

test gm-1.6 {a run folder without its log fails} -body {
    set figures [run nolog]
    file delete [file join $::scratch nolog run.log]
    dict get [post [file join $::scratch nolog]] code
} -result 1

# ngspice writes zeros for the probes of a device that is not there
test gm-2.1 {a missing cell fails} -body {
    set figures [run missing "xcQ4_7 vg vdd 0 cell\n" ""]
    list [dict get $figures code] [dict exists $figures gm_current_mean_ua] \
        [string match "*xcq4_7.xmg?*" [dict get $figures output]]
} -result {1 0 1}

test gm-2.2 {a missing probe fails} -body {
    set figures [run unsaved {save @m.{$cell}.xmgn.msky130_fd_pr__nfet_01v8[id] } {save }]
    list [dict get $figures code] [string match "*62 gm device currents, 124 are expected*" [dict get $figures output]]
} -result {1 1}

test gm-2.3 {a missing replica current fails} -body {
    set figures [run replica {save @m.xbias.xm53.msky130_fd_pr__nfet_01v8[id] } {save }]
    list [dict get $figures code] [dict exists $figures gm_current_mean_ua]
} -result {1 0}

test gm-2.4 {a truncated raw file fails} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    set data [slurp [file join $scratch table gm_op.raw]]
    spill [file join $folder gm_op.raw] [string range $data 0 [expr {[string length $data] * 2 / 3}]]
    set figures [post $folder]
    list [dict get $figures code] [dict exists $figures gm_current_mean_ua]
} -result {1 0}

test gm-2.5 {no raw file fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set figures [post $folder]
    list [dict get $figures code] [dict exists $figures gm_current_mean_ua]
} -result {1 0}

file delete -force $scratch
cleanupTests
