# Tests of the count of operating points that fell back, read from ngspice logs

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vecmod-oplog-[pid]]
file delete -force $scratch
file mkdir $scratch

proc spill {name text} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test oplog-1 {each analysis with any fallback counts once} -body {
    vmmeas::op_fallbacks [file join $cases op_fallbacks.log]
} -result 3

test oplog-2 {a run whose every operating point converged directly counts none} -body {
    vmmeas::op_fallbacks [spill direct.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"]
} -result 0

test oplog-3 {a log with no analysis fails} -body {
    vmmeas::op_fallbacks [spill empty.log "Note: Compatibility modes selected: hs a\nError: no such file\n"]
} -returnCodes error -match glob -result {*no analysis in the log}

# the notes come through stderr and may land ahead of their analysis line
test oplog-4 {a fallback printed ahead of its analysis still counts once} -body {
    vmmeas::op_fallbacks [spill early.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNote: Compatibility modes selected: hs a\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n Reference value :  0.00000e+00Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"]
} -result 2

test oplog-4.1 {more fallbacks than analyses fail} -body {
    vmmeas::op_fallbacks [spill more.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Starting source stepping\nNote: Source stepping completed\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"]
} -returnCodes error -match glob -result {*2 operating points fell back in 1 analyses}

test oplog-5 {a missing log fails} -body {
    vmmeas::op_fallbacks [file join $scratch nothing.log]
} -returnCodes error -match glob -result {*no such file*}

test oplog-6 {64 analyses of which two in three fall back} -body {
    set text ""
    for {set k 0} {$k < 64} {incr k} {
        append text "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
        if {$k % 3} { append text "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" }
    }
    vmmeas::op_fallbacks [spill many.log $text]
} -result 42

file delete -force $scratch
cleanupTests
