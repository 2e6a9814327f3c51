# The decoder's table as written by the RTL's own run in Icarus

# Returns a list of {code SI MI SQ MQ}, codes 0 to 63 in order. Any other
# line than a comment or a row of five integers is an error.
proc read_decode_table {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set states {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5 || [lsearch -not -regexp $line {^\d+$}] >= 0} {
            error "$path: can't read '$line'"
        }
        if {[lindex $line 0] != [llength $states]} {
            error "$path: code [lindex $line 0] stands where code [llength $states] belongs"
        }
        lappend states $line
    }
    if {[llength $states] != 64} {
        error "$path: [llength $states] codes, 64 are expected"
    }
    return $states
}
