#!/usr/bin/env tclsh
# Tables of the mismatch record, from the ac and gm runs of one signoff sim
# Usage: tclsh tcl/mc_record.tcl SPEC_DIR SAMPLES CORNER...

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require vmmeas 1.0

set spec [lindex $argv 0]
set samples [lindex $argv 1]
set corners [lrange $argv 2 end]
if {![llength $corners] || ![string is integer -strict $samples] || $samples < 3} {
    puts stderr "usage: mc_record.tcl SPEC_DIR SAMPLES CORNER... (at least 3 samples)"
    exit 2
}

# A limit of a row in the locked limits file
proc row_limit {path row key} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    foreach block [split [string map [list "\n\[\[" "\x01\[\["] $text] "\x01"] {
        if {[string match {\[\[spec\]\]*} $block] && [regexp -line "^name = \"$row\"\$" $block]
                && [regexp -line "^$key = (\\S+)\$" $block -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "$path: no $key on row $row"
}

set limits [file join [file dirname $here] signoff vecmod.limits.toml]
set phaseLimit [row_limit $limits rms_phase_err max]
set phaseStretch [row_limit $limits rms_phase_err_stretch max]
set gainLimit [row_limit $limits rms_gain_err max]

# The figures of one run, in the order asked
proc figures {bench folder names} {
    set path [file join $::spec $bench $folder post.log]
    set printed [vmmeas::read_figures $path]
    lmap name $names {
        if {![dict exists $printed $name]} {
            error "$path: no $name"
        }
        dict get $printed $name
    }
}

set acNames {rms_phase_err_deg rms_gain_err_db avg_gain_db tap_min_v idd_ma idd_spread_pct outp_dc_spread_mv image_pct}
set gmNames {gm_current_mean_ua gm_current_sigma_pct gm_current_min_ua gm_current_max_ua gm_sigma_pct
    replica_current_ua iref_ua}

# Nominal gm runs are not read: a run with samples makes them only while gm has
# a row without samples.
foreach corner $corners {
    set nominal($corner) [figures ac $corner $acNames]
    foreach name [concat $acNames $gmNames] {
        set data($corner,$name) {}
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder ${corner}_sample_$sample
        foreach name [concat $acNames $gmNames] value [concat [figures ac $folder $acNames] [figures gm $folder $gmNames]] {
            lappend data($corner,$name) $value
        }
    }
    set data($corner,mirror) [lmap replica $data($corner,replica_current_ua) reference $data($corner,iref_ua) {
        expr {double($replica) / $reference}
    }]
    set data($corner,follow) [lmap mean $data($corner,gm_current_mean_ua) replica $data($corner,replica_current_ua) {
        expr {double($mean) / $replica}
    }]
}

# The netlist that the rows of this run simulated
set netlists {}
foreach row [vmmeas::read_values [file join $spec values.csv]] {
    if {[dict get $row netlist] ni $netlists} {
        lappend netlists [dict get $row netlist]
    }
}
if {[llength $netlists] != 1} {
    error "values.csv: the rows ran on '[join $netlists {, }]'"
}

proc fixed {digits value} { format %.${digits}f $value }

# Largest value and its sample
proc worst {values} {
    set pairs {}
    set sample 0
    foreach value $values { lappend pairs [incr sample] $value }
    vmmeas::worst $pairs
}

# Mismatch adds its own error in quadrature to the nominal one, on average
# over the samples. A mean square below the nominal one reads as zero.
proc mismatch_part {values nominal} {
    set square [vmmeas::rms $values]
    expr {sqrt(max(0.0, $square * $square - $nominal * $nominal))}
}

proc nominal {corner name} {
    lindex $::nominal($corner) [lsearch $::acNames $name]
}

puts "Runs in $spec: $samples fixed-seed samples a corner (seeds 1 to $samples) and a nominal ac run,\
    which the sign-off tool lists as run on the [lindex $netlists 0]."
puts ""
puts "### RMS phase error (deg), worst of the three channel frequencies"
puts ""
puts "| Corner | Nominal | Mean | Sigma | Worst | Worst sample | Above $phaseStretch | Above $phaseLimit | Mismatch part |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set values $data($corner,rms_phase_err_deg)
    set statistics [vmmeas::statistics $values]
    set high [worst $values]
    puts "| $corner | [fixed 3 [nominal $corner rms_phase_err_deg]] | [fixed 3 [dict get $statistics mean]] |\
        [fixed 3 [dict get $statistics sigma]] | [fixed 3 [dict get $high value]] | [dict get $high label] |\
        [vmmeas::count_above $values $phaseStretch] | [vmmeas::count_above $values $phaseLimit] |\
        [fixed 3 [mismatch_part $values [nominal $corner rms_phase_err_deg]]] |"
}

puts ""
puts "### RMS gain error (dB), worst of the three channel frequencies"
puts ""
puts "| Corner | Nominal | Mean | Sigma | Worst | Worst sample | Above $gainLimit |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
    set values $data($corner,rms_gain_err_db)
    set statistics [vmmeas::statistics $values]
    set high [worst $values]
    puts "| $corner | [fixed 3 [nominal $corner rms_gain_err_db]] | [fixed 3 [dict get $statistics mean]] |\
        [fixed 3 [dict get $statistics sigma]] | [fixed 3 [dict get $high value]] | [dict get $high label] |\
        [vmmeas::count_above $values $gainLimit] |"
}

puts ""
puts "### gm device currents at code 9"
puts ""
puts "| Corner | Mean of the sample means (uA) | Sample mean, sigma between samples (%) |\
    Sample means, lowest to highest (uA) | Current sigma within a sample, mean (%) | Lowest to highest (%) |\
    gm sigma within a sample, mean (%) | Lowest and highest device (uA) |"
puts "|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set means [vmmeas::statistics $data($corner,gm_current_mean_ua)]
    set within [vmmeas::statistics $data($corner,gm_current_sigma_pct)]
    set gm [vmmeas::statistics $data($corner,gm_sigma_pct)]
    set lowest [tcl::mathfunc::min {*}$data($corner,gm_current_min_ua)]
    set highest [tcl::mathfunc::max {*}$data($corner,gm_current_max_ua)]
    puts "| $corner | [fixed 2 [dict get $means mean]] |\
        [fixed 1 [dict get $means sigma_pct]] | [fixed 1 [dict get $means min]] to [fixed 1 [dict get $means max]] |\
        [fixed 1 [dict get $within mean]] | [fixed 1 [dict get $within min]] to [fixed 1 [dict get $within max]] |\
        [fixed 1 [dict get $gm mean]] | [fixed 1 $lowest], [fixed 1 $highest] |"
}

puts ""
puts "### Sigma between samples of the factors of the cells' mean current (%)"
puts ""
puts "| Corner | Cells' mean | Reference from the bench's source | Mirror, replica over reference | Cells' mean over replica |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set row "| $corner |"
    foreach name {gm_current_mean_ua iref_ua mirror follow} {
        append row " [fixed 2 [dict get [vmmeas::statistics $data($corner,$name)] sigma_pct]] |"
    }
    puts $row
}

puts ""
puts "### Other figures of the ac runs over the samples"
puts ""
puts "| Corner | Average gain, lowest to highest (dB) | Lowest centre tap (V) | Its sample |\
    Supply current, lowest to highest (mA) | Largest supply current spread (%) | Largest output DC spread (mV) |\
    Largest image ratio (%) |"
puts "|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set gains $data($corner,avg_gain_db)
    vmmeas::finite $gains avg_gain_db
    set pairs {}
    set sample 0
    foreach value $data($corner,tap_min_v) { lappend pairs [incr sample] $value }
    set tap [vmmeas::worst $pairs smallest]
    puts "| $corner | [fixed 2 [tcl::mathfunc::min {*}$gains]] to [fixed 2 [tcl::mathfunc::max {*}$gains]] | [fixed 3 [dict get $tap value]] |\
        [dict get $tap label] | [fixed 2 [tcl::mathfunc::min {*}$data($corner,idd_ma)]] to\
        [fixed 2 [tcl::mathfunc::max {*}$data($corner,idd_ma)]] |\
        [fixed 3 [tcl::mathfunc::max {*}$data($corner,idd_spread_pct)]] |\
        [fixed 2 [tcl::mathfunc::max {*}$data($corner,outp_dc_spread_mv)]] |\
        [fixed 3 [tcl::mathfunc::max {*}$data($corner,image_pct)]] |"
}

puts ""
puts "### Correlation over the samples"
puts ""
puts "| Corner | Phase error with the gm sigma within a sample | Average gain with the cells' mean current |\
    Lowest centre tap with the cells' mean current | Lowest centre tap per percent of the mean current (mV) |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set means $data($corner,gm_current_mean_ua)
    set taps $data($corner,tap_min_v)
    set tapCorrelation [vmmeas::correlation $taps $means]
    set slope [expr {$tapCorrelation * [vmmeas::sigma $taps] / [vmmeas::sigma $means] * [vmmeas::mean $means] * 10.0}]
    puts "| $corner |\
        [fixed 2 [vmmeas::correlation $data($corner,rms_phase_err_deg) $data($corner,gm_sigma_pct)]] |\
        [fixed 2 [vmmeas::correlation $data($corner,avg_gain_db) $means]] | [fixed 2 $tapCorrelation] |\
        [fixed 1 $slope] |"
}
