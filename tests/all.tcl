# Runs every tests/*.test file and exits non-zero on any failure

package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $directory -singleproc 0

# tcltest resets its counts inside cleanupTests, so we copy them in its hook
proc tcltest::cleanupTestsHook {} {
    set ::counts [array get ::tcltest::numTests]
}

# One run per file, so that a file which stops before reporting any test
# shows up as a failure instead of adding nothing to the totals.
set failures {}
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $file]
    set ::counts {}
    tcltest::configure -file $name
    set bad [tcltest::runAllTests]
    array unset count
    array set count {Total 0 Passed 0 Skipped 0 Failed 0}
    array set count $::counts
    if {$bad || $count(Total) == 0 || $count(Failed) > 0 || $count(Skipped) > 0
            || $count(Passed) != $count(Total)} {
        lappend failures "$name (total $count(Total), passed $count(Passed),\
            skipped $count(Skipped), failed $count(Failed))"
    }
    incr total $count(Total)
    incr passed $count(Passed)
}

if {![info exists total]} {
    puts "no test files in $directory"
    exit 1
}
puts "\nAll files: $passed of $total tests passed"
if {[llength $failures]} {
    puts "Failing files:\n  [join $failures "\n  "]"
    exit 1
}
exit 0
