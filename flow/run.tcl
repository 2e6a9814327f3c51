#!/usr/bin/env tclsh
# vm_ctrl through the stock OpenROAD flow, then slack and routing figures

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Work folder
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh flow/run.tcl ?FOLDER? (or SIGNOFF_DIR set)"
}
file mkdir $work

# Inputs and tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
set netlist [file join $root build ctrl vm_ctrl_synth.v]
set sdc [file join $here vm_ctrl.sdc]
foreach path [list $netlist $sdc [file join $here config.mk] [file join $here sta.tcl]] {
    if {![file exists $path]} {
        fail "$path is missing (make synth builds the netlist)"
    }
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

set results [file join $work results sky130hd vm_ctrl base]
set logs [file join $work logs sky130hd vm_ctrl base]
set reports [file join $work reports sky130hd vm_ctrl base]

# Place and route. Make runs in the work folder, so that nothing the flow
# leaves in its current folder lands in the sources.
set flow_log [file join $work flow.log]

# Under a parallel make the caller's job slots reach the flow's make, and its
# floorplan steps then start before their inputs exist, so the flow always
# runs one step at a time.
foreach name {MAKEFLAGS MFLAGS} {
    unset -nocomplain env($name)
}
set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work VM_NETLIST=$netlist \
    [file join $results 6_final.v]]
if {[catch {exec {*}$command >& $flow_log}]} {
    puts stderr [exec tail -n 30 $flow_log]
    fail "the OpenROAD flow failed (log: $flow_log)"
}
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# Static timing on the routed layout, one corner loaded at a time
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
set figures {}
foreach {corner liberty} $corners {
    set report [file join $work sta_$corner.rpt]
    file delete $report
    set env(VM_LIBERTY) [file join $libraries $liberty]
    set env(VM_ODB) [file join $results 6_final.odb]
    set env(VM_SPEF) [file join $results 6_final.spef]
    set env(VM_SDC) $sdc
    set env(VM_REPORT) $report
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $here sta.tcl] >& $sta_log}]} {
        puts stderr [exec tail -n 20 $sta_log]
        fail "OpenSTA failed at the $corner corner (log: $sta_log)"
    }
    if {[catch {vmmeas::sta_worst $report} worst]} {
        fail $worst
    }
    foreach side {setup hold} {
        if {[dict get $worst gating_$side] == 0} {
            fail "$report: no clock-gating $side check, so the clock gate is not timed as a gate"
        }
    }
    lappend figures slack_${corner}_ns [dict get $worst worst_ns] \
        slack_${corner}_setup_ns [dict get $worst setup_ns] \
        slack_${corner}_hold_ns [dict get $worst hold_ns]
    puts "$corner: worst setup at [dict get $worst setup_endpoint],\
        worst hold at [dict get $worst hold_endpoint]"
}

# Routing
if {[catch {vmmeas::route_violations [file join $logs 5_2_route.log] \
        [file join $reports 5_route_drc.rpt]} violations]} {
    fail $violations
}

puts "route_violations = $violations"
foreach {name value} $figures {
    puts "$name = $value"
}
