#!/usr/bin/env tclsh
# Noise figure at 2.44 GHz from the noise bench's five codes

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require vmmeas 1.0

set plots [vmmeas::bench_plots noise.raw "Noise Spectral Density Curves" 5]

set figures {}
foreach plot $plots {
    set result [vmmeas::noise_plot_figure $plot 2.44e9 -sources 2 -loads 6]
    set code [dict get $result code]
    if {[dict exists $figures $code]} {
        error "noise.raw holds code $code twice"
    }
    dict set figures $code [dict get $result nf_db]
    puts [format "code %2d: total %.3f nV/rtHz, source at 290 K %.3f nV/rtHz, load %.3f nV/rtHz, %.1f C" \
        $code [expr {1e9 * [dict get $result total]}] [expr {1e9 * sqrt([dict get $result source_v2])}] \
        [expr {1e9 * sqrt([dict get $result load_v2])}] [dict get $result temperature_c]]
}

foreach code [lsort -integer [dict keys $figures]] {
    puts "nf_db_code$code = [format %.2f [dict get $figures $code]]"
}
puts "nf_db = [format %.2f [tcl::mathfunc::max {*}[dict values $figures]]]"

# operating points that fell back, a figure with no row
puts "op_fallbacks = [vmmeas::bench_op_fallbacks]"
