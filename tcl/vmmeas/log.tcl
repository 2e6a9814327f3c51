# What ngspice said in a run's log

# Operating points that fell back from the direct iteration. A failed direct
# iteration starts a chain of fallbacks (gmin stepping, then source stepping,
# then a transient start) that ends with the first method that completes, so
# each chain is one operating point. The notes go to stderr and the analysis
# lines to stdout, which interleave out of order in a log that took both, so
# chains are told apart by their own notes alone, and the analysis lines only
# bound the count.
proc ::vmmeas::op_fallbacks {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    set analyses 0
    set fallbacks 0
    set inChain 0
    foreach line [split $text \n] {
        incr analyses [regexp -all {Doing analysis at TEMP} $line]
        if {[regexp {(Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Go directly to gmin stepping|Transient op started)} $line]} {
            if {!$inChain} {
                incr fallbacks
                set inChain 1
            }
        }
        if {[regexp {(gmin stepping completed|Source stepping completed|Transient op finished successfully)} $line]} {
            set inChain 0
        }
    }
    if {!$analyses} {
        error "$path: no analysis in the log"
    }
    if {$fallbacks > $analyses} {
        error "$path: $fallbacks operating points fell back in $analyses analyses"
    }
    return $fallbacks
}

# The same for the ngspice log of a bench's run folder
proc ::vmmeas::bench_op_fallbacks {} {
    op_fallbacks [file join [bench_folder] run.log]
}
