# Tests of the bias loop bench's deck editing and its probe, on a linear loop

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0
source [file join $root benches stab_deck.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vecmod-stab-[pid]]
file delete -force $scratch
file mkdir $scratch
set toy [file join $root tests cases stab_toy.spice]
set pi [expr {acos(-1.0)}]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test stab-1.1 {a subcircuit reads with its continuation lines joined} -body {
    set lines [read_subckt $toy toy_amp]
    list [llength $lines] [lindex $lines 0] [lindex $lines end-1] [subckt_ports $lines]
} -result {8 {.subckt toy_amp D G S B} {cin G S 0.5p} {D G S B}}

test stab-1.2 {a missing subcircuit fails} -body {
    read_subckt $toy vm_bias
} -returnCodes error -match glob -result {*no .subckt vm_bias}

test stab-1.3 {a subcircuit without .ends fails} -body {
    read_subckt [write_file cut.spice ".subckt toy_loop VSS\nro n VSS 10k\n"] toy_loop
} -returnCodes error -match glob -result {*toy_loop has no .ends}

test stab-2.1 {the gate moves to the probe and nothing else changes} -body {
    set text [open_gate [read_subckt $toy toy_loop] toy_open XA1 n {"vhold n2 VSS 0"}]
    split [string trim $text] \n
} -result {{.subckt toy_open VSS vac=0 iac=0} {XA1 n loop_gate VSS VSS toy_amp} {ro n VSS 10k} {co n VSS 1p} {* probe: series source and injected current} {vloop loop_gate n dc 0 ac {vac}} {iloop VSS n dc 0 ac {iac}} {vhold n2 VSS 0} {.ends toy_open}}

test stab-2.2 {a gate on another node fails} -body {
    open_gate [read_subckt $toy toy_loop] toy_open XA1 m {}
} -returnCodes error -match glob -result {XA1 has its gate on n, not on m}

test stab-2.3 {a missing or doubled device fails} -body {
    set lines [read_subckt $toy toy_loop]
    list [catch {open_gate $lines toy_open XA2 n {}} one] $one \
        [catch {open_gate [linsert $lines 2 "XA1 n n VSS VSS toy_amp"] toy_open XA1 n {}} two] $two
} -result {1 {toy_loop holds 0 instances named XA2, 1 expected} 1 {toy_loop holds 2 instances named XA1, 1 expected}}

# The probe on the linear loop in ngspice, against the loop gain worked out
# by hand: T = gm1 Zm gm2 (Ro || Co || Rin || Cin), 16.7 at low frequency.
proc toy_gain {frequency} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set ar 1.0
    set ai [expr {$omega * 1e3 * 1e-12}]
    set br [expr {1.0 / 10e3 + 1.0 / 2e3}]
    set bi [expr {$omega * 1.5e-12}]
    set re [expr {$ar * $br - $ai * $bi}]
    set im [expr {$ar * $bi + $ai * $br}]
    set squared [expr {$re * $re + $im * $im}]
    list [expr {1e-2 * $re / $squared}] [expr {-1e-2 * $im / $squared}]
}

test stab-3.1 {double injection in ngspice gives the hand-worked loop gain} -body {
    set deck "* toy loop opened at the gate of XA1\n"
    set chan [open $toy]
    append deck [read $chan] \n
    close $chan
    append deck [open_gate [read_subckt $toy toy_loop] toy_open XA1 n {}]
    append deck {
xv 0 toy_open vac=1 iac=0
xi 0 toy_open vac=0 iac=1
.control
ac dec 40 1k 100g
write toy.raw v(xv.n) v(xv.loop_gate) i(v.xi.vloop)
quit
.endc
.end
}
    write_file toy.cir $deck
    exec sh -c "cd '$scratch' && ngspice -b toy.cir > toy.log 2>&1"
    set plot [lindex [vmmeas::read_raw [file join $scratch toy.raw]] 0]
    set frequencies [vmmeas::scale $plot]
    set gains [vmmeas::double_injection [vmmeas::vector $plot v(xv.n)] \
        [vmmeas::vector $plot v(xv.loop_gate)] [vmmeas::vector $plot i(v.xi.vloop)]]
    set worst 0.0
    foreach frequency $frequencies gain $gains {
        set exact [toy_gain $frequency]
        set error [expr {hypot([lindex $gain 0] - [lindex $exact 0], [lindex $gain 1] - [lindex $exact 1])
            / hypot([lindex $exact 0], [lindex $exact 1])}]
        set worst [expr {max($worst, $error)}]
    }
    set measured [vmmeas::phase_margin $frequencies $gains]
    set expected [vmmeas::phase_margin $frequencies [lmap frequency $frequencies {toy_gain $frequency}]]
    list [expr {$worst < 1e-4}] \
        [expr {abs([dict get $measured margin_deg] - [dict get $expected margin_deg]) < 0.01}] \
        [expr {abs([dict get $measured low_gain_db] - 20.0 * log10(100.0 / 6.0)) < 0.01}] \
        [expr {[dict get $measured margin_deg] > 25.0 && [dict get $measured margin_deg] < 45.0}]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
