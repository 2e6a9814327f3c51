# Tests of the p1db post-script on a staircase into a cubic stage

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vmmeas-p1db-[pid]]
file delete -force $scratch
file mkdir $scratch
set deck [file join $root tests cases p1db_cubic.cir]
set script [file join $root benches p1db_post.tcl]

proc slurp {path} {
    set chan [open $path]
    set data [read $chan]
    close $chan
    return $data
}

# Runs ngspice on an edited copy of the deck in its own folder, then the
# post-script there, and returns its exit code and figures.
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
    set chan [open [file join $folder deck.cir] w]
    puts -nonewline $chan $text
    close $chan
    exec sh -c "cd '$folder' && ngspice -b deck.cir > run.log 2>&1"
    post $folder
}

proc post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script 2>@1} output]
    set figures [dict create code $code]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Expected figures of the cubic stage, y = g x (1 - c x^2), whose fundamental
# is g x (1 - 3 c x^2 / 4). The pins see half the source voltage and the
# reference is the lowest level, -30 dBm.
set g 0.5
set k [expr {(1 - pow(10, -0.05)) / (0.25 * 0.8 * pow(10, -0.6))}]
set lowest [expr {1 - $k * 0.25 * 0.8 * pow(10, -3.0)}]
set knee [expr {(1 - $lowest * pow(10, -0.05)) / $k}]
set expected [dict create \
    ip1db_dbm [expr {10 * log10(4 * $knee / 0.8)}] \
    gain_ss_db [expr {20 * log10($g * $lowest)}] \
    vout_1db_mv [expr {1e3 * $g * sqrt($knee) * $lowest * pow(10, -0.05)}]]

test p1db-1.1 {compression point of the cubic stage} -body {
    set figures [run cubic]
    list [dict get $figures code] \
        [expr {abs([dict get $figures ip1db_dbm] - [dict get $expected ip1db_dbm]) < 0.02}] \
        [expr {abs([dict get $figures gain_ss_db] - [dict get $expected gain_ss_db]) < 0.01}] \
        [expr {abs([dict get $figures vout_1db_mv] - [dict get $expected vout_1db_mv]) < 0.3}]
} -result {0 1 1 1}

test p1db-1.2 {the point is taken on available power, not on the pins} -body {
    set figures [run open {rterm inp inn 100} {rterm inp inn 1meg}]
    expr {abs([dict get $figures ip1db_dbm] - [dict get $expected ip1db_dbm] + 6.02) < 0.05}
} -result 1

test p1db-2.1 {levels that stop short of compression fail} -body {
    set figures [run short {.param levels = 15} {.param levels = 8}]
    list [dict get $figures code] [dict exists $figures ip1db_dbm]
} -result {1 0}

test p1db-2.2 {a source that disagrees with the power node fails} -body {
    set figures [run source {bsrcp srcp 0 v = 0.5} {bsrcp srcp 0 v = 1.0}]
    list [dict get $figures code] [dict exists $figures ip1db_dbm]
} -result {1 0}

test p1db-2.3 {levels held too short for a settled fit fail} -body {
    set figures [run hold {.param hold = 6n} {.param hold = 4n}]
    list [dict get $figures code] [dict exists $figures ip1db_dbm]
} -result {1 0}

test p1db-2.4 {a reference level that is still settling fails} -body {
    set figures [run drift {bdiff diff 0 v = {gain}} {bdiff diff 0 v = {gain} * (1 + time / 100n)}]
    list [dict get $figures code] [dict exists $figures ip1db_dbm]
} -result {1 0}

test p1db-2.5 {a missing raw file fails} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    dict get [post $folder] code
} -result 1

test p1db-2.6 {a truncated raw file fails} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    set chan [open [file join $scratch cubic p1db.raw] rb]
    set data [read $chan]
    close $chan
    set chan [open [file join $folder p1db.raw] wb]
    puts -nonewline $chan [string range $data 0 [expr {[string length $data] / 2}]]
    close $chan
    dict get [post $folder] code
} -result 1

file delete -force $scratch
cleanupTests
