# Tests of the electromigration check on a layout of known widths and cuts

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set check [file join $root tests em_check.py]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vecmod-em-[pid]]
file delete -force $scratch
file mkdir $scratch

set gds [file join $scratch sample.gds]
exec $python [file join $cases em_sample.py] $gds

proc spill {name text} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Exit code and output of one run
proc run_check {args} {
    set code [catch {exec $::python $::check {*}$args 2>@1} output]
    return [list [expr {$code ? [lindex $::errorCode 2] : 0}] $output]
}

proc found {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 3]
        }
    }
    return ""
}

# Widths and cuts

test em-1.1 {the width of a strap drawn in two halves} -body {
    lassign [run_check $gds sample [spill one.txt "strap 1.0 metal2 10 -1 10 2\n"]] code output
    list $code [found $output strap]
} -result {0 1.000}

test em-1.2 {the width of a vertical trunk across a horizontal line} -body {
    lassign [run_check $gds sample [spill trunk.txt "trunk 1.0 metal4 29 10 33 10\n"]] code output
    list $code [found $output trunk]
} -result {0 2.000}

test em-1.3 {cuts in a placed subcell are counted} -body {
    lassign [run_check $gds sample [spill cuts.txt "stack 0.7 via2 5.5 4.5 7.5 5.5\n"]] code output
    list $code [found $output stack]
} -result {0 3}

test em-1.4 {a cut whose centre lies outside the box is not counted} -body {
    lassign [run_check $gds sample [spill part.txt "stack 0.4 via2 5.5 4.5 6.8 5.5\n"]] code output
    list $code [found $output stack]
} -result {0 2}

# Half the kit's limit: 1.4 mA/um on metal2, 0.24 mA a via2 cut

test em-2.1 {a strap just under half its limit passes} -body {
    lindex [run_check $gds sample [spill under.txt "strap 1.39 metal2 10 -1 10 2\n"]] 0
} -result 0

test em-2.2 {a strap just over half its limit fails} -body {
    lassign [run_check $gds sample [spill over.txt "strap 1.41 metal2 10 -1 10 2\n"]] code output
    list $code [string match "*OVER*" $output]
} -result {1 1}

test em-2.3 {three cuts carry 0.72 mA and no more} -body {
    list [lindex [run_check $gds sample [spill cuts_under.txt "stack 0.71 via2 5.5 4.5 7.5 5.5\n"]] 0] \
        [lindex [run_check $gds sample [spill cuts_over.txt "stack 0.73 via2 5.5 4.5 7.5 5.5\n"]] 0]
} -result {0 1}

test em-2.4 {one path over fails in either order} -body {
    set good "strap 1.0 metal2 10 -1 10 2\n"
    set bad "trunk 7.0 metal4 29 10 33 10\n"
    list [lindex [run_check $gds sample [spill first.txt $good$bad]] 0] \
        [lindex [run_check $gds sample [spill second.txt $bad$good]] 0]
} -result {1 1}

# Missing and garbled inputs

test em-3.1 {a path where nothing is drawn fails} -body {
    lassign [run_check $gds sample [spill nothing.txt "strap 0.1 metal2 50 -1 50 2\n"]] code output
    list $code [string match "*MISSING*" $output]
} -result {1 1}

test em-3.2 {a line with a field short fails} -body {
    lassign [run_check $gds sample [spill short.txt "strap 1.0 metal2 10 -1 10\n"]] code output
    list $code [string match "*expected 7 fields*" $output]
} -result {1 1}

test em-3.3 {a current that is not a number fails} -body {
    lindex [run_check $gds sample [spill text.txt "strap 1.0mA metal2 10 -1 10 2\n"]] 0
} -result 1

test em-3.4 {an unknown layer fails} -body {
    lindex [run_check $gds sample [spill layer.txt "strap 1.0 metal7 10 -1 10 2\n"]] 0
} -result 1

test em-3.5 {a slanted cut line fails} -body {
    lindex [run_check $gds sample [spill slant.txt "strap 1.0 metal2 9 -1 10 2\n"]] 0
} -result 1

test em-3.6 {an empty path list fails} -body {
    lindex [run_check $gds sample [spill empty.txt "# nothing\n"]] 0
} -result 1

test em-3.7 {a missing layout fails} -body {
    lindex [run_check [file join $scratch none.gds] sample [spill one.txt "strap 1.0 metal2 10 -1 10 2\n"]] 0
} -result 1

test em-3.8 {a cell that the layout does not hold fails} -body {
    lindex [run_check $gds nokit_cell [spill one.txt "strap 1.0 metal2 10 -1 10 2\n"]] 0
} -result 1

file delete -force $scratch
cleanupTests
