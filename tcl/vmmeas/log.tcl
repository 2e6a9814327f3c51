# What ngspice said in a run's log

# Operating points that fell back from the direct iteration. Every analysis
# starts with a "Doing analysis at TEMP" line and solves one operating point,
# and any stepping or transient start in it means that the direct iteration
# failed, so each analysis counts once however many fallbacks it went through.
proc ::vmmeas::op_fallbacks {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    set analyses 0
    set fallbacks 0
    set fellBack 0
    foreach line [split $text \n] {
        if {[string match "Doing analysis at TEMP*" $line]} {
            incr fallbacks $fellBack
            set fellBack 0
            incr analyses
        } elseif {[regexp {^\s*(Note: )?(Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Go directly to gmin stepping|Transient op started)} $line]} {
            if {!$analyses} {
                error "$path: a fallback before any analysis"
            }
            set fellBack 1
        }
    }
    incr fallbacks $fellBack
    if {!$analyses} {
        error "$path: no analysis in the log"
    }
    return $fallbacks
}

# The same for the ngspice log of a bench's run folder (SIGNOFF_DIR, else
# the current folder)
proc ::vmmeas::bench_op_fallbacks {} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    op_fallbacks [file join $folder run.log]
}
