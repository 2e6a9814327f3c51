#!/usr/bin/env tclsh
# vm_ctrl's self-checking testbench around vm_model, and its reset test, in Icarus

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0
source [file join $here model_parts.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh benches/logic.tcl ?FOLDER? (or SIGNOFF_DIR set)"
}
file mkdir $folder

if {[catch {makefile_list [file join $root mk logic.mk] CTRL_RTL} files]} {
    fail $files
}
set rtl [lmap file $files {file join $root $file}]
set model [file join $root model vm_model.sv]
set table [file join $root tests cases vm_model_ideal.txt]
foreach path [list {*}$rtl $model $table [file join $root rtl vm_ctrl_tb.sv] \
        [file join $root rtl vm_ctrl_reset_tb.sv]] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Compile and run one testbench; its log holds what it printed
proc simulate {top sources plusargs} {
    global folder
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& [file join $folder $top.compile.log]}]} {
        puts stderr [exec cat [file join $folder $top.compile.log]]
        fail "Icarus could not compile $top"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log}]} {
        puts stderr [exec tail -n 20 $log]
        fail "$top stopped with an error"
    }
    return $log
}

set bench_log [simulate vm_ctrl_tb [list {*}$rtl $model [file join $root rtl vm_ctrl_tb.sv]] \
    [list +table=$table]]
set reset_log [simulate vm_ctrl_reset_tb [list {*}$rtl [file join $root rtl vm_ctrl_reset_tb.sv]] {}]

# Failed checks, as the testbench printed them
set chan [open $bench_log]
foreach line [split [read $chan] \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
close $chan

set bench_figures {checks model_checks zero_checks pulse_checks idle_cycles idle_clock_pulses failures}
if {[catch {vmmeas::read_counts $bench_log $bench_figures} bench]} {
    fail $bench
}
if {[catch {vmmeas::read_counts $reset_log {reset_samples x_after_reset}} reset]} {
    fail $reset
}
foreach name {checks pulse_checks idle_cycles} {
    if {[dict get $bench $name] == 0} {
        fail "the testbench reports $name = 0"
    }
}
if {[dict get $reset reset_samples] == 0} {
    fail "the reset test ran no checks"
}

foreach name $bench_figures {
    puts "$name = [dict get $bench $name]"
}
foreach name {reset_samples x_after_reset} {
    puts "$name = [dict get $reset $name]"
}
