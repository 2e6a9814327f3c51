# Tests of the decoder-table reader and the ac deck generator

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decode_table.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vecmod-bench-[pid]]
file delete -force $scratch
file mkdir $scratch

# A table in the decoder's format, from the magnitude table and the rotation
proc table_text {} {
    set magnitudes {31 31 31 30 29 28 26 24 22 20 17 15 12 9 6 3 0}
    set text "# code SI MI SQ MQ\n"
    for {set code 0} {$code < 64} {incr code} {
        set step [expr {$code & 15}]
        set i [lindex $magnitudes $step]
        set q [lindex $magnitudes [expr {16 - $step}]]
        for {set turn 0} {$turn < ($code >> 4)} {incr turn} {
            lassign [list [expr {-$q}] $i] i q
        }
        append text "$code [expr {$i < 0}] [expr {abs($i)}] [expr {$q < 0}] [expr {abs($q)}]\n"
    }
    return $text
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test bench-1.1 {a whole table reads back, codes in order} -body {
    set states [read_decode_table [write_file good.txt [table_text]]]
    list [llength $states] [lindex $states 0] [lindex $states 9] [lindex $states 45]
} -result {64 {0 0 31 0 0} {9 0 20 0 24} {45 1 9 1 30}}

test bench-1.2 {a garbled row fails} -body {
    read_decode_table [write_file garbled.txt [string map {"\n9 0 20 0 24\n" "\n9 0 2O 0 24\n"} [table_text]]]
} -returnCodes error -match glob -result {*can't read '9 0 2O 0 24'}

test bench-1.3 {a missing code fails} -body {
    regsub {\n63 [^\n]*\n$} [table_text] "\n" text
    read_decode_table [write_file short.txt $text]
} -returnCodes error -match glob -result {*63 codes, 64 are expected}

test bench-1.4 {codes out of order fail} -body {
    set text [string map {"\n1 0 31 0 3\n2 0 31 0 6\n" "\n2 0 31 0 6\n1 0 31 0 3\n"} [table_text]]
    read_decode_table [write_file order.txt $text]
} -returnCodes error -match glob -result {*code 2 stands where code 1 belongs}

test bench-1.5 {a missing file fails} -body {
    read_decode_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {couldn't open*}

# The deck drives each state's bits; code 9 is I = +20 (bits 2 and 4), Q = +24 (bits 3 and 4)
test bench-2.1 {the ac deck sets code 9's steering bits} -body {
    set deck [file join $scratch ac.sp]
    exec tclsh [file join $root benches ac_gen.tcl] [write_file table.txt [table_text]] $deck
    set file [open $deck]
    set text [read $file]
    close $file
    regexp {\* code 9\n((?:alter [^\n]*\n)+)} $text -> block
    lmap line [split [string trim $block] \n] {
        if {![string match "*vhigh" $line]} continue
        lindex $line 1
    }
} -result {vmi2 vmi4 vmq3 vmq4}

test bench-2.2 {the ac deck holds 64 states, each one .ac that keeps its own operating point} -body {
    set file [open [file join $scratch ac.sp]]
    set text [read $file]
    close $file
    set plots [regexp -all -inline {\nsetplot op(\d+)\n} $text]
    set order [lmap {match number} $plots {set number}]
    set expected {}
    for {set k 1} {$k <= 64} {incr k} { lappend expected $k }
    list [regexp -all {\n\* code \d+\n} $text] [regexp -all {\nop\n} $text] \
        [regexp -all {\nac lin 168 2.40G 2.4835G\n} $text] [regexp -all {\n.options keepopinfo\n} $text] \
        [expr {$order eq $expected}]
} -result {64 0 64 1 1}

# The gm deck opens vm_core in place: 62 cells under vm_core's names, every
# other element of vecmod as it stands, and code 9's steering bits.
test bench-3.1 {the gm deck holds vecmod with the core opened, at code 9} -body {
    set deck [file join $scratch gm.sp]
    exec tclsh [file join $root benches gm_gen.tcl] [file join $scratch table.txt] $deck
    set file [open $deck]
    set text [read $file]
    close $file
    set file [open [file join $root spice vm_core.spice]]
    set core [read $file]
    close $file
    set names [regexp -all -inline -line {^xc[IQ]\d+_\d+} $core]
    set placed [regexp -all -inline -line {^xc[IQ]\d+_\d+(?= ip in | qp qn )} $text]
    set drives [regexp -all -inline -line {^v[ms][iq]\d? \S+ 0 \{vdd\}$} $text]
    list [llength $names] [expr {$placed eq $names}] [regexp -all -line {^xppf bp bn ip in qp qn vg } $text] \
        [regexp -all -nocase -line {^x.* (vm_core|vecmod)$} $text] [regexp -all -line {^save @m\.xc[iq]\S+\[id\]$} $text] \
        [lmap line $drives {lindex $line 0}]
} -result {62 1 1 0 124 {vmi2 vmi4 vmq3 vmq4}}

test bench-3.2 {the gm deck keeps every wire load of vecmod} -body {
    set file [open [file join $root spice vecmod.spice]]
    set top [read $file]
    close $file
    set file [open [file join $scratch gm.sp]]
    set text [read $file]
    close $file
    set inTop [regexp -all -line {^c[wi]\w+ \w+ VSS \d+f$} $top]
    set inDeck [regexp -all -line {^c[wi]\w+ \w+ 0 \d+f$} $text]
    list [expr {$inTop > 0}] [expr {$inDeck == $inTop}]
} -result {1 1}

file delete -force $scratch
cleanupTests
