#!/usr/bin/env tclsh
# Phase margins of the local loops of vm_bias, each opened at one gate

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require vmmeas 1.0
source [file join $here stab_deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "stab: $name is not set, so the bench is not running under signoff"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Each VG loop is opened at the gate of its gm replica, where the cascode drain
# drives it. The copy's loop only closes while FC is asserted, so its deck
# holds the timer capacitor at ground, as in the first 40 ns after EN rises.
# The reference unit's loop runs through the IREF switch into NRG and sees the
# line's capacitance. It is printed beside the row, which holds the two VG loops.
set loops {
    vg_replica {device XM53 node VG fast_charge 0 row 1}
    vg_copy {device XM58 node KVG fast_charge 1 row 1}
    iref_line {device XM21 node NRG fast_charge 0 row 0}
}

set bias [read_subckt $env(SIGNOFF_NETLIST) vm_bias]
set ports [subckt_ports $bias]

set circuit {
.subckt stab_circuit VDD VDDL VSS vac=0 iac=0
ven enable VSS {vdd}
ren enable en 100
xiref iref VDDL VSS vm_iref_source
xbias en iref nb vin vg vcas fc fcb VDD VSS vm_bias_open vac={vac} iac={iac}

* buffer inputs on the 100 ohm source, no signal
rsrcp inp VSS 50
rsrcn inn VSS 50
xbuf inp inn bp bn vin nb fc fcb VDD VSS vm_inbuf
xppf bp bn ip in qp qn vg fc fcb VSS vm_ppf

* the array's gm gates on the filter outputs, the follower sinks on NB
xlip ip vcas VDDL VSS vm_gate_load
xlin in vcas VDDL VSS vm_gate_load
xlqp qp vcas VDDL VSS vm_gate_load
xlqn qn vcas VDDL VSS vm_gate_load
xsink outs nb VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16 m=2
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0
rsink VDDL outs 400

* wiring
cwbp bp VSS 20f
cwbn bn VSS 20f
cwip ip VSS 50f
cwin in VSS 50f
cwqp qp VSS 50f
cwqn qn VSS 50f
cwnb nb VSS 80f
cwvin vin VSS 30f
cwvg vg VSS 40f
cwvcas vcas VSS 60f
cwfc fc VSS 40f
cwfcb fcb VSS 40f
.ends stab_circuit

* two copies on one operating point: xv takes the series voltage, xi the current
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
xv vdd vddl 0 stab_circuit vac=1 iac=0
xi vdd vddl 0 stab_circuit vac=0 iac=1
}

# ngspice as signoff runs it: one thread, multi-finger devices as the kit means them
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

proc top_node {copy node ports} {
    if {$node in $ports} {
        return "$copy.[string tolower $node]"
    }
    return "$copy.xbias.[string tolower $node]"
}

set margins {}
set fallbacks 0
dict for {loop setup} $loops {
    dict with setup {}
    set extra {}
    if {$fast_charge} {
        lappend extra "vhold CT VSS 0"
    }
    set drive [top_node xv $node $ports]
    set gate xv.xbias.loop_gate
    set current i(v.xi.xbias.vloop)
    set opNodes [list $drive xv.vg xv.fc xv.vcas xv.nb xv.vin [top_node xi $node $ports]]

    set deck "* vecmod bias loop $loop, opened at the gate of $device\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".include [file join [file dirname $here] benches bench_parts.spice]\n\n"
    append deck [open_gate $bias vm_bias_open $device $node $extra]
    append deck $circuit
    append deck "
.control
op
write stab_${loop}_op.raw [join [lmap net $opNodes {set net "v($net)"}] { }]
ac dec 40 1k 100g
write stab_${loop}_ac.raw v($drive) v($gate) $current
quit
.endc
.end
"
    foreach suffix {op.raw ac.raw log} {
        file delete [file join $folder stab_${loop}_$suffix]
    }
    set chan [open [file join $folder stab_$loop.sp] w]
    puts -nonewline $chan $deck
    close $chan

    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b stab_$loop.sp > stab_$loop.log 2>&1"} message]} {
        puts stderr "stab: ngspice failed on loop $loop ($message), see stab_$loop.log"
        exit 1
    }
    set log [open [file join $folder stab_$loop.log]]
    set logText [read $log]
    close $log
    if {[regexp -nocase -line {^.*(error|singular|timestep too small|no convergence).*$} $logText line]} {
        puts stderr "stab: loop $loop: ngspice says '[string trim $line]', see stab_$loop.log"
        exit 1
    }
    incr fallbacks [vmmeas::op_fallbacks [file join $folder stab_$loop.log]]

    # operating point: the copy's deck must be in fast charge, the replica's not
    set op [lindex [vmmeas::bench_plots stab_${loop}_op.raw "Operating Point" 1] 0]
    set level [lindex [vmmeas::vector $op v(xv.fc)] 0]
    if {$fast_charge ? $level < 0.9 * $vdd : $level > 0.1 * $vdd} {
        puts stderr "stab: loop $loop has FC at $level V, fast charge is meant to be [expr {$fast_charge ? "on" : "off"}]"
        exit 1
    }
    if {abs([lindex [vmmeas::vector $op v($drive)] 0] - [lindex [vmmeas::vector $op v([top_node xi $node $ports])] 0]) > 1e-6} {
        puts stderr "stab: loop $loop: the two copies sit at different operating points"
        exit 1
    }
    puts "${loop}_node_v = [format %.4f [lindex [vmmeas::vector $op v($drive)] 0]]"
    puts "${loop}_vg_v = [format %.4f [lindex [vmmeas::vector $op v(xv.vg)] 0]]"

    set ac [lindex [vmmeas::bench_plots stab_${loop}_ac.raw "AC Analysis" 1] 0]
    set gains [vmmeas::double_injection [vmmeas::vector $ac v($drive)] \
        [vmmeas::vector $ac v($gate)] [vmmeas::vector $ac $current]]
    set result [vmmeas::phase_margin [vmmeas::scale $ac] $gains]
    puts "${loop}_pm_deg = [format %.2f [dict get $result margin_deg]]"
    puts "${loop}_crossover_mhz = [format %.2f [expr {1e-6 * [dict get $result crossover_hz]}]]"
    puts "${loop}_low_gain_db = [format %.2f [dict get $result low_gain_db]]"
    puts "${loop}_crossings = [dict get $result crossings]"
    if {$row} {
        lappend margins $loop [dict get $result margin_deg]
    }
}

set lowest [vmmeas::worst $margins smallest]
puts "phase_margin_deg = [format %.2f [dict get $lowest value]]"
puts "op_fallbacks = $fallbacks"
