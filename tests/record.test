# Tests of the mismatch record's tables and of the figure readers under them

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vmmeas 1.0

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    vmmeas-record-[pid]]
file delete -force $scratch
file mkdir $scratch
set script [file join $root tcl mc_record.tcl]

proc spill {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Three samples a corner. At tt the worst phase error is the middle sample,
# at ss the last one, and the lowest centre tap moves from last to first.
set runs {
    tt {
        phase {1.0 4.5 2.6} gain {0.1 1.2 0.3} avg {-1 0 1} tap {0.9 0.8 0.7}
        mean {27 30 33} within {10 12 11} gmsigma {7 8 6} low {20 22 25} high {36 40 38}
        replica {30 30 30} iref {49 50 51} idd {0.1 0.3 0.2} outp {1 9 3} image {1.2 1.3 1.25}
        supply {9.5 10.5 10.0}
    }
    ss {
        phase {2.6 1.0 4.5} gain {0.3 0.1 1.2} avg {1 0 -1} tap {0.7 0.8 0.9}
        mean {33 30 27} within {11 10 12} gmsigma {6 7 8} low {25 22 20} high {38 36 40}
        replica {30 30 30} iref {51 50 49} idd {0.2 0.1 0.3} outp {3 1 9} image {1.25 1.2 1.3}
        supply {10.5 9.5 10.0}
    }
}

proc ac_log {phase gain avg tap supply idd outp image} {
    return "code  gain_dB phase_deg\n   0   -1.206     39.23\nrms_phase_err_deg = $phase\nrms_gain_err_db = $gain\
        \navg_gain_db = $avg\ntap_min_v = $tap\nidd_ma = $supply\nidd_spread_pct = $idd\noutp_dc_spread_mv = $outp\
        \nimage_pct = $image\n"
}

proc gm_log {mean within low high gmsigma replica iref} {
    return "cell     device     id_uA\nxci0_0   xmgn      31.846\ngm_current_min_ua = $low\ngm_current_max_ua = $high\
        \ngm_current_mean_ua = $mean\ngm_current_sigma_pct = $within\ngm_sigma_pct = $gmsigma\
        \nreplica_current_ua = $replica\niref_ua = $iref\n"
}

# A spec folder as the sign-off tool leaves it, with a nominal ac run a corner
proc tree {name {netlists {schematic schematic}}} {
    set spec [file join $::scratch $name spec]
    set csv "row,where,value,unit,netlist\n"
    foreach {corner figures} $::runs netlist $netlists {
        dict with figures {}
        spill [file join $spec ac $corner post.log] [ac_log 0.6 0.1 -1.1 0.83 9.9 0.1 1.2 1.29]
        for {set k 0} {$k < 3} {incr k} {
            set folder ${corner}_sample_[expr {$k + 1}]
            spill [file join $spec ac $folder post.log] [ac_log [lindex $phase $k] [lindex $gain $k] \
                [lindex $avg $k] [lindex $tap $k] [lindex $supply $k] [lindex $idd $k] [lindex $outp $k] \
                [lindex $image $k]]
            spill [file join $spec gm $folder post.log] [gm_log [lindex $mean $k] [lindex $within $k] \
                [lindex $low $k] [lindex $high $k] [lindex $gmsigma $k] [lindex $replica $k] [lindex $iref $k]]
            append csv "rms_phase_err,$corner sample [expr {$k + 1}],[lindex $phase $k],deg,$netlist\n"
        }
    }
    spill [file join $spec values.csv] $csv
    return $spec
}

proc record {spec} {
    set code [catch {exec tclsh $::script $spec 3 tt ss 2>@1} output]
    list $code $output
}

# The table row of a corner under a heading, as a list of cells
proc row {output heading corner} {
    set start [string first $heading $output]
    if {$start < 0} {
        return "no heading '$heading'"
    }
    foreach line [split [string range $output $start end] \n] {
        if {[string match "| $corner |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return "no row $corner"
}

set good [tree good]
lassign [record $good] code output

test record-1.1 {the record runs} -body {
    list $code [string match "*3 fixed-seed samples a corner*which the sign-off tool lists as run on the schematic.*" $output]
} -result {0 1}

# mean 2.7, sigma sqrt(6.14 / 2), and sqrt(28.01 / 3 - 0.36) from mismatch
test record-1.2 {phase error: mean, sigma, worst sample and counts over 2.5 and 4.0} -body {
    list [row $output "RMS phase error" tt] [row $output "RMS phase error" ss]
} -result {{tt 0.600 2.700 1.752 4.500 2 2 1 2.996} {ss 0.600 2.700 1.752 4.500 3 2 1 2.996}}

test record-1.3 {gain error: worst sample and count over 1.0} -body {
    list [row $output "RMS gain error" tt] [row $output "RMS gain error" ss]
} -result {{tt 0.100 0.533 0.586 1.200 2 1} {ss 0.100 0.533 0.586 1.200 3 1}}

test record-1.4 {gm currents: sample means, spread within a sample, extremes} -body {
    row $output "gm device currents" tt
} -result {tt 30.00 10.0 {27.0 to 33.0} 11.0 {10.0 to 12.0} 7.0 {20.0, 40.0}}

test record-1.5 {factors of the mean} -body {
    row $output "factors of the cells' mean" ss
} -result {ss 10.00 2.00 2.00 10.00}

test record-1.6 {lowest centre tap, last then first} -body {
    list [lrange [row $output "Other figures" tt] 1 end] [lrange [row $output "Other figures" ss] 1 end]
} -result {{{-1.00 to 1.00} 0.700 3 {9.50 to 10.50} 0.300 9.00 1.300} {{-1.00 to 1.00} 0.700 1 {9.50 to 10.50} 0.300 9.00 1.300}}

# the tap falls 0.1 V for 3 uA of 30 uA, so 10 mV for each percent
test record-1.7 {correlations of known sign, and the tap's slope} -body {
    row $output "Correlation" tt
} -result {tt 0.54 1.00 -1.00 -10.0}

test record-2.1 {a missing sample fails} -body {
    set spec [tree missing]
    file delete -force [file join $spec gm ss_sample_3]
    lassign [record $spec] code output
    list $code [string match "*ss_sample_3*" $output]
} -result {1 1}

test record-2.2 {a garbled figure fails} -body {
    set spec [tree garbled]
    set path [file join $spec ac tt_sample_2 post.log]
    set chan [open $path]
    set text [read $chan]
    close $chan
    spill $path [string map {"rms_phase_err_deg = 4.5" "rms_phase_err_deg = 4.5.1"} $text]
    lassign [record $spec] code output
    list $code [string match "*rms_phase_err_deg is '4.5.1', not a number*" $output]
} -result {1 1}

test record-2.3 {a missing figure fails} -body {
    set spec [tree short]
    set path [file join $spec gm tt_sample_2 post.log]
    spill $path [string map {"iref_ua" "iref"} [gm_log 30 12 22 40 8 30 50]]
    lassign [record $spec] code output
    list $code [string match "*no iref_ua*" $output]
} -result {1 1}

test record-2.4 {rows on two netlists fail} -body {
    lassign [record [tree mixed {schematic extracted}]] code output
    list $code [string match "*ran on 'schematic, extracted'*" $output]
} -result {1 1}

# The readers alone

test figures-1.1 {figures are read and the table is skipped} -body {
    vmmeas::read_figures [spill [file join $scratch one.log] "code gain\n 0 1.2\na_b = 1.5\n c = -2e-3 \n"]
} -result {a_b 1.5 c -2e-3}

test figures-1.2 {a figure printed twice fails} -body {
    vmmeas::read_figures [spill [file join $scratch twice.log] "a = 1\na = 2\n"]
} -returnCodes error -match glob -result {*line 2: a is printed twice}

test figures-1.3 {a log without figures fails} -body {
    vmmeas::read_figures [spill [file join $scratch none.log] "code gain\n"]
} -returnCodes error -match glob -result {*no figures}

test figures-1.4 {nan is no figure} -body {
    vmmeas::read_figures [spill [file join $scratch nan.log] "a = nan\n"]
} -returnCodes error -match glob -result {*a is 'nan', not a number}

test figures-2.1 {values.csv rows} -body {
    set rows [vmmeas::read_values [spill [file join $scratch values.csv] \
        "row,where,value,unit,netlist\nrms_phase_err,tt sample 1,0.6009,deg,schematic\n"]]
    dict get [lindex $rows 0] where
} -result {tt sample 1}

test figures-2.2 {a short values.csv row fails} -body {
    vmmeas::read_values [spill [file join $scratch short.csv] "row,where,value,unit,netlist\nrms_phase_err,tt,0.6,deg\n"]
} -returnCodes error -match glob -result {*line 2: can't read*}

test figures-2.3 {another header fails} -body {
    vmmeas::read_values [spill [file join $scratch header.csv] "row,value\n"]
} -returnCodes error -match glob -result {*header is 'row,value'}

test correlation-1.1 {known correlations} -body {
    list [vmmeas::correlation {1 2 3} {2 4 6}] [vmmeas::correlation {1 2 3} {6 4 2}] \
        [vmmeas::correlation {1 2 3 4} {1 3 2 4}]
} -match glob -result {1.0 -1.0 0.8*}

test correlation-1.2 {unequal lists, too few pairs and a flat list fail} -body {
    list [catch {vmmeas::correlation {1 2 3} {1 2}}] [catch {vmmeas::correlation {1 2} {1 2}}] \
        [catch {vmmeas::correlation {1 1 1} {1 2 3}}] [catch {vmmeas::correlation {1 x 3} {1 2 3}}]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
