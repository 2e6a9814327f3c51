# Tests of the capacitance read from extracted netlists

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

proc approx {expected actual} {
    if {2 * [llength $actual] != [llength $expected]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || !(abs($got - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc case_text {} {
    set file [open [file join $::root tests cases extracted_core.spice]]
    set text [read $file]
    close $file
    return $text
}

test value-1.1 {scale suffixes} -body {
    lmap text {1.5f 0.0315p 2.95e-14 3 4.7meg 10n 2F 1.2e3} {vmmeas::spice_value $text}
} -match approx -result {1.5e-15 1e-27 3.15e-14 1e-27 2.95e-14 1e-27 3.0 0 4.7e6 1e-6 1e-8 1e-20 2e-15 1e-27 1200.0 1e-9}

test value-1.2 {a garbled number fails} -body {
    vmmeas::spice_value 1.2.3f
} -returnCodes error -result {spice_value: '1.2.3f' is not a number}

test value-1.3 {an unknown scale fails} -body {
    vmmeas::spice_value 2x
} -returnCodes error -result {spice_value: '2x' has an unknown scale}

test caps-2.1 {only the named subcircuit's C elements, continuations joined} -body {
    set capacitors [vmmeas::subckt_capacitors [case_text] vm_core]
    list [llength $capacitors] [lindex $capacitors 8]
} -result {10 {IN QN 2.5e-16}}

test caps-2.2 {I to Q coupling in both node orders, within-pair coupling left out} -body {
    set capacitors [vmmeas::subckt_capacitors [case_text] vm_core]
    list [vmmeas::coupling $capacitors {IP IN} {QP QN}] [vmmeas::coupling $capacitors {QP QN} {IP IN}]
} -match approx -result {1.5e-15 1e-24 1.5e-15 1e-24}

test caps-2.3 {net totals count every capacitor on the net} -body {
    set capacitors [vmmeas::subckt_capacitors [case_text] vm_core]
    set totals [vmmeas::net_totals $capacitors {IP IN QP QN}]
    lmap net {IP IN QP QN} {dict get $totals $net}
} -match approx -result {37.0e-15 1e-24 35.25e-15 1e-24 36.25e-15 1e-24 34.25e-15 1e-24}

test caps-2.4 {a missing subcircuit fails} -body {
    vmmeas::subckt_capacitors [case_text] vm_top
} -returnCodes error -result {subckt_capacitors: no .subckt vm_top}

test caps-2.5 {a cut netlist fails} -body {
    set text [case_text]
    vmmeas::subckt_capacitors [string range $text 0 [string first "C9 " $text]-1] vm_core
} -returnCodes error -result {subckt_capacitors: .subckt vm_core has no .ends}

test caps-2.6 {a capacitor without a value fails} -body {
    vmmeas::subckt_capacitors ".subckt vm_core IP QP\nC0 IP QP\n.ends\n" vm_core
} -returnCodes error -match glob -result {*has no value}

test caps-2.7 {a net with no capacitance fails} -body {
    vmmeas::net_totals [list {IP VSS 1e-15}] {IP QP}
} -returnCodes error -result {net_totals: no capacitance on QP}

# Ground pieces of a resistive extraction

proc pieces_lines {} {
    vmmeas::subckt_lines {
.subckt core IP VSS
Rw0 VSS VSS__a1 0.5
Rw1 VSS__a1 VSS__a2 2.0
Rw2 VSS__a2 VSS__a3 250k
Rw3 VSS__a3 VSS__a4 1.0
Rw4 VSS__a4 VSS 3.2meg
Rw5 IP IP__b1 40
X0 d1 IP__b1 VSS__a2 VSS__a1 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 VSS__a4 IP d2 VSS__a3 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 d3 IP VSS__a1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C0 VSS__a5 IP 1f
.ends
} core
}

test ground-1.1 {every piece of a net, its own node included} -body {
    lsort [vmmeas::net_pieces [pieces_lines] VSS]
} -result {VSS VSS__a1 VSS__a2 VSS__a3 VSS__a4 VSS__a5}

test ground-1.2 {pieces joined only through resistors above the limit} -body {
    lmap group [vmmeas::isolated_pieces [pieces_lines] VSS] {lsort $group}
} -result {{VSS__a3 VSS__a4} VSS__a5}

test ground-1.3 {a higher limit joins them} -body {
    vmmeas::isolated_pieces [pieces_lines] VSS 1e7
} -result {VSS__a5}

test ground-1.4 {devices of one model gated by a net's pieces} -body {
    vmmeas::gated_devices [pieces_lines] sky130_fd_pr__nfet_01v8 {IP QP}
} -result {{d1 IP__b1 VSS__a2} {VSS__a4 IP d2}}

test ground-1.5 {a net that the subcircuit does not hold fails} -body {
    vmmeas::net_pieces [pieces_lines] VDD
} -returnCodes error -result {net_pieces: no node of VDD}

test ground-1.6 {no device on the gates fails} -body {
    vmmeas::gated_devices [pieces_lines] sky130_fd_pr__nfet_01v8 {QP QN}
} -returnCodes error -result {gated_devices: no sky130_fd_pr__nfet_01v8 with its gate on QP, QN}

test ground-1.7 {a resistor without a value fails} -body {
    vmmeas::isolated_pieces [vmmeas::subckt_lines ".subckt core VSS\nRw0 VSS VSS__a1\n.ends\n" core] VSS
} -returnCodes error -result {isolated_pieces: resistor line 'Rw0 VSS VSS__a1' has no value}

cleanupTests
