#!/usr/bin/env tclsh
# Figures of the 64-state .ac run, and its state table

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set ops [vmmeas::bench_plots ac_op.raw "AC Operating Point" 64]
set responses [vmmeas::bench_plots ac_ac.raw "AC Analysis" 64]

# per-state DC
proc value {plot name} { lindex [vmmeas::vector $plot $name] 0 }
set supply {}
set outputs {}
set taps {}
foreach plot $ops {
    lappend supply [expr {-1e3 * [value $plot i(vdd)]}]
    lappend outputs [value $plot v(outp)]
    lappend taps [value $plot v(xdut.tap)]
}

# per-state response at each frequency, and the filter's image ratio
set frequencies {2.40e9 2.44e9 2.4835e9}
set imageWorst 0.0
foreach frequency $frequencies {
    set states [vmmeas::state_responses $responses $frequency]
    set phases($frequency) [dict get $states phases]
    set gains($frequency) [dict get $states gains]
    foreach plot $responses {
        set i [vmmeas::ac_response $plot $frequency -outp v(xdut.ip) -outn v(xdut.in)]
        set q [vmmeas::ac_response $plot $frequency -outp v(xdut.qp) -outn v(xdut.qn)]
        set imageWorst [expr {max($imageWorst, [vmmeas::image_pct $i $q])}]
    }
    set errors($frequency) [vmmeas::rms_errors $phases($frequency) $gains($frequency)]
    lappend phaseRms $frequency [dict get $errors($frequency) phase_rms_deg]
    lappend gainRms $frequency [dict get $errors($frequency) gain_rms_db]
}

# state table at 2.44 GHz
set centre 2.44e9
puts [format "%4s %8s %9s %8s %7s %8s %8s %7s" code gain_dB phase_deg perr_deg gerr_dB idd_mA outp_V tap_V]
for {set code 0} {$code < 64} {incr code} {
    puts [format "%4d %8.3f %9.2f %8.3f %7.3f %8.4f %8.4f %7.3f" $code \
        [lindex $gains($centre) $code] [lindex $phases($centre) $code] \
        [lindex [dict get $errors($centre) phase_errors] $code] [lindex [dict get $errors($centre) gain_errors] $code] \
        [lindex $supply $code] [lindex $outputs $code] [lindex $taps $code]]
}

foreach frequency $frequencies {
    set tag [string map {. p} [format %.4f [expr {$frequency / 1e9}]]]
    puts "rms_phase_err_deg_$tag = [format %.4f [dict get $errors($frequency) phase_rms_deg]]"
    puts "rms_gain_err_db_$tag = [format %.4f [dict get $errors($frequency) gain_rms_db]]"
}
puts "rms_phase_err_deg = [format %.4f [dict get [vmmeas::worst $phaseRms] value]]"
puts "rms_gain_err_db = [format %.4f [dict get [vmmeas::worst $gainRms] value]]"
puts "avg_gain_db = [format %.4f [vmmeas::mean $gains($centre)]]"
puts "idd_ma = [format %.4f [vmmeas::mean $supply]]"
puts "idd_spread_pct = [format %.4f [vmmeas::spread_pct $supply]]"
puts "outp_dc_min_v = [format %.4f [tcl::mathfunc::min {*}$outputs]]"
puts "outp_dc_max_v = [format %.4f [tcl::mathfunc::max {*}$outputs]]"
puts "outp_dc_spread_mv = [format %.3f [expr {1e3 * ([tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs])}]]"
puts "tap_min_v = [format %.4f [tcl::mathfunc::min {*}$taps]]"
puts "image_pct = [format %.4f $imageWorst]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
