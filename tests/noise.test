# Tests of the noise figure and of the noise bench's post-script

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vmmeas-noise-[pid]]
file delete -force $scratch
file mkdir $scratch
set deck [file join $root tests cases noise_divider.cir]
set script [file join $root benches noise_post.tcl]

proc near {expected actual {tolerance 1e-9}} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# printed figures carry two decimals
proc printed {expected actual} {
    near $expected $actual 0.006
}

proc slurp {path} {
    set chan [open $path]
    set data [read $chan]
    close $chan
    return $data
}

# Runs ngspice on an edited copy of the case in its own folder, then the
# post-script there, and returns its exit code and figures.
proc run {name args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [slurp $::deck]
    foreach {from to} $args {
        set edited [string map [list $from $to] $text]
        if {$edited eq $text} {
            error "'$from' is not in the case"
        }
        set text $edited
    }
    set chan [open [file join $folder case.cir] w]
    puts -nonewline $chan $text
    close $chan
    exec sh -c "cd '$folder' && ngspice -b case.cir > run.log 2>&1"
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

# A shunt resistor R across a 100 ohm source at T adds T/290 x 100/R to the
# noise factor, whatever the load beside it.
proc divider_db {shunt kelvin} {
    expr {10.0 * log10(1.0 + $kelvin / 290.0 * 100.0 / $shunt)}
}

test noise-1.1 {equal source and added noise at 290 K is 3 dB} -body {
    set result [vmmeas::noise_figure [expr {sqrt(2.0)}] {1.0} {} 16.85]
    list [near [expr {10.0 * log10(2.0)}] [dict get $result nf_db]] [near 2.0 [dict get $result factor]]
} -result {1 1}

test noise-1.2 {the load's share is left out} -body {
    set result [vmmeas::noise_figure [expr {sqrt(4.0)}] {1.0} {1.0 1.0} 16.85]
    near [expr {10.0 * log10(2.0)}] [dict get $result nf_db]
} -result 1

test noise-1.3 {a warm source is taken back to 290 K} -body {
    # at 85 C the source makes 358.15/290 of its 290 K noise
    set source [expr {sqrt(358.15 / 290.0)}]
    set result [vmmeas::noise_figure [expr {sqrt($source ** 2 + 1.0)}] [list $source] {} 85]
    list [near [expr {10.0 * log10(2.0)}] [dict get $result nf_db]] [near 1.0 [dict get $result source_v2]]
} -result {1 1}

test noise-1.4 {two source resistors add in power} -body {
    set result [vmmeas::noise_figure 2.0 {1.0 1.0} {} 16.85]
    near [expr {10.0 * log10(2.0)}] [dict get $result nf_db]
} -result 1

test noise-1.5 {parts above the total fail} -body {
    vmmeas::noise_figure 1.0 {0.9} {0.5} 27
} -returnCodes error -match glob -result {*exceed the total*}

test noise-1.6 {a silent source fails} -body {
    vmmeas::noise_figure 1.0 {0.0 0.0} {} 27
} -returnCodes error -match glob -result {*makes no noise}

test noise-1.7 {no source fails} -body {
    vmmeas::noise_figure 1.0 {} {} 27
} -returnCodes error -match glob -result {*no source density}

test noise-1.8 {a value that is not a number fails} -body {
    vmmeas::noise_figure nan {1.0} {} 27
} -returnCodes error -match glob -result {*not a finite number}

test noise-2.1 {dividers simulated at 85 C give their known figures} -body {
    set figures [run divider]
    set kelvin 358.15
    list [dict get $figures code] \
        [printed [divider_db 100 $kelvin] [dict get $figures nf_db_code0]] \
        [printed [divider_db 200 $kelvin] [dict get $figures nf_db_code8]] \
        [printed [divider_db 400 $kelvin] [dict get $figures nf_db_code16]] \
        [printed [divider_db 50 $kelvin] [dict get $figures nf_db_code32]] \
        [printed [divider_db 100 $kelvin] [dict get $figures nf_db_code48]] \
        [printed [divider_db 50 $kelvin] [dict get $figures nf_db]]
} -result {0 1 1 1 1 1 1}

test noise-2.2 {at 290 K the divider of equal resistors is 3 dB} -body {
    set figures [run cool ".temp 85" ".temp 16.85"]
    list [dict get $figures code] [printed [divider_db 100 290.0] [dict get $figures nf_db_code0]]
} -result {0 1}

test noise-2.3 {a load vector dropped from the write fails} -body {
    set figures [run dropped " load_5 load_6\nend" " load_5\nend"]
    dict get $figures code
} -result 1

test noise-2.4 {a code written twice fails} -body {
    set figures [run twice "let code = 48" "let code = 32"]
    dict get $figures code
} -result 1

test noise-2.5 {a run with four codes fails} -body {
    set figures [run short "foreach plot noise1 noise2 noise3 noise4 noise5" "foreach plot noise1 noise2 noise3 noise4"]
    dict get $figures code
} -result 1

test noise-2.6 {a missing raw file fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    dict get [post $folder] code
} -result 1

test noise-2.7 {a truncated raw file fails} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    set source [file join $scratch divider noise.raw]
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    set chan [open [file join $folder noise.raw] wb]
    puts -nonewline $chan [string range $data 0 end-20]
    close $chan
    dict get [post $folder] code
} -result 1

file delete -force $scratch
cleanupTests
