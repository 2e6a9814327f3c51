#!/usr/bin/env tclsh
# Supply current, gain and ground of the 64 states with the core's extraction as given

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0
source [file join $here decode_table.tcl]
source [file join $here deck_parts.tcl]

proc fail {message} {
    puts stderr "ground: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so the bench is not running under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set centre 2.44e9
set isolation 1e5

if {[catch {read_decode_table [file join $root build ctrl decode_table.txt]} states]} {
    fail "$states (make all writes the decoder's table)"
}

# The core's ground as extracted: one node with capacitance only, or the VSS
# node and its VSS__ pieces with wire resistance
set chan [open $env(SIGNOFF_NETLIST)]
set text [read $chan]
close $chan
if {[catch {
    set lines [vmmeas::subckt_lines $text vm_core]
    set pieces [vmmeas::net_pieces $lines VSS]
    set isolated [vmmeas::isolated_pieces $lines VSS $isolation]
    set gm [vmmeas::gated_devices $lines sky130_fd_pr__nfet_01v8 {IP IN QP QN}]
} message]} {
    fail $message
}
if {[llength $gm] != 124} {
    fail "found [llength $gm] gm devices in vm_core, not 124"
}
set sources {}
foreach device $gm {
    lassign $device drain gate source
    set onGround [lmap node [list $drain $source] {
        expr {[lsearch -exact -nocase $pieces $node] >= 0 ? $node : [continue]}
    }]
    if {[llength $onGround] != 1} {
        fail "gm device on $gate has [llength $onGround] terminals on VSS"
    }
    lappend sources [string tolower [lindex $onGround 0]]
}
set highOhms 0
foreach line [lrange $lines 1 end-1] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase r* [lindex $words 0]] && [vmmeas::spice_value [lindex $words 3]] > $isolation} {
        incr highOhms
    }
}
set inner [lmap piece $pieces {expr {[string equal -nocase $piece VSS] ? [continue] : [string tolower $piece]}}]

# One .ac at 2.44 GHz a state, with the operating point that it solves first
set deck "* vecmod 64 states at 2.44 GHz with the core's ground pieces, written by benches/ground.tcl\n"
append deck ".include $env(SIGNOFF_HEADER)\n"
append deck ".include $env(SIGNOFF_NETLIST)\n"
append deck ".include [file join $root spice vecmod.spice]\n"
append deck ".include [file join $root benches bench_parts.spice]\n"
append deck ".options klu keepopinfo\n"
append deck $bench_sources
append deck [steering_and_dut]
append deck "
.control
set appendwrite
let vhigh = @vdd\[dc\]
save v(outp) v(outn) v(inp) v(inn) i(vdd)
"
foreach piece $inner {
    append deck "save v(xdut.xcore.$piece)\n"
}
set index 0
foreach state $states {
    lassign $state code si mi sq mq
    incr index
    append deck "\n* code $code\n"
    foreach bit $steering_bits level [steering_levels $si $mi $sq $mq] {
        append deck "alter v[string tolower $bit] dc = [expr {$level ? {vhigh} : 0}]\n"
    }
    append deck "ac lin 1 $centre $centre\n"
    append deck "write ground_ac.raw v(outp) v(outn) v(inp) v(inn)\n"
    append deck "setplot op$index\nwrite ground_op.raw\n"
}
append deck "quit\n.endc\n.end\n"

set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init
foreach file [glob -nocomplain -directory $folder ground_*.raw] {
    file delete $file
}
set chan [open [file join $folder ground.sp] w]
puts -nonewline $chan $deck
close $chan
if {[catch {exec sh -c "cd '$folder' && exec ngspice -b ground.sp > ground.log 2>&1"} message]} {
    fail "ngspice failed on ground.sp ($message), see ground.log"
}
set chan [open [file join $folder ground.log]]
set log [read $chan]
close $chan
if {[regexp -nocase -line {^.*(error|singular|timestep too small|no convergence).*$} $log line]} {
    fail "ngspice says '[string trim $line]', see ground.log"
}

# Figures
set ops [vmmeas::bench_plots ground_op.raw "AC Operating Point" [llength $states]]
set responses [vmmeas::bench_plots ground_ac.raw "AC Analysis" [llength $states]]
set supply {}
set highest 0.0
set highestNode VSS
set sourceHighest 0.0
foreach plot $ops {
    lappend supply [expr {-1e3 * [lindex [vmmeas::vector $plot i(vdd)] 0]}]
    foreach piece $inner {
        set level [lindex [vmmeas::vector $plot v(xdut.xcore.$piece)] 0]
        if {$level > $highest} {
            set highest $level
            set highestNode $piece
        }
        if {$piece in $sources && $level > $sourceHighest} {
            set sourceHighest $level
        }
    }
}
set gains [dict get [vmmeas::state_responses $responses $centre] gains]

puts "ground pieces: [llength $pieces] nodes of VSS in vm_core, [llength $isolated] groups joined to VSS only\
    through resistors above [format %g $isolation] ohm ($highOhms such resistors), simulated as extracted"
puts "highest ground piece: $highestNode"
puts "vss_pieces = [llength $pieces]"
puts "isolated_vss_groups = [llength $isolated]"
puts "resistors_above_100k = $highOhms"
puts "idd_ma = [format %.4f [vmmeas::mean $supply]]"
puts "idd_spread_pct = [format %.4f [vmmeas::spread_pct $supply]]"
puts "avg_gain_db = [format %.4f [vmmeas::mean $gains]]"
puts "ground_max_mv = [format %.3f [expr {1e3 * $highest}]]"
puts "gm_source_max_mv = [format %.3f [expr {1e3 * $sourceHighest}]]"
puts "op_fallbacks = [vmmeas::op_fallbacks [file join $folder ground.log]]"
