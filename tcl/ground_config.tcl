#!/usr/bin/env tclsh
# Scratch configuration of the ground-drop record: the cells of signoff/vecmod.toml
# with the core extracted as PARASITICS (c or rc), and the ground bench alone
# Usage: tclsh tcl/ground_config.tcl PARASITICS OUT

lassign $argv parasitics out
if {[llength $argv] != 2 || $parasitics ni {c rc}} {
    puts stderr "usage: ground_config.tcl c|rc OUT"
    exit 2
}
set chan [open signoff/vecmod.toml]
set source [read $chan]
close $chan

# [library], the [[cell]] entries and [spice], up to the first bench
set keep {}
set section ""
foreach line [split $source \n] {
    if {[regexp {^\s*\[\[?([a-z_]+)\]\]?\s*$} $line -> section]} {
        if {$section eq "bench"} break
    }
    if {$section in {library cell spice}} {
        lappend keep $line
    }
}
# the comment lines above the first bench belong to it
while {[llength $keep] && [regexp {^\s*(#.*)?$} [lindex $keep end]]} {
    set keep [lrange $keep 0 end-1]
}
set body [join $keep \n]
if {[regsub -all {parasitics = "c"} $body "parasitics = \"$parasitics\"" body] != 1} {
    puts stderr "ground_config: signoff/vecmod.toml has no single core with parasitics = \"c\""
    exit 1
}

set chan [open $out w]
puts $chan "# Written by tcl/ground_config.tcl from signoff/vecmod.toml: the core with parasitics \"$parasitics\"
kind = \"models\"
kit = \"sky130\"

\[models\]
no_liberty = \"a scratch configuration for one record, which judges nothing\"

\[\[corner\]\]
name = \"tt\"
process = \"tt\"
vdd = 1.8
temp = 27

$body

\[\[bench\]\]
name = \"ground\"
command = \"tclsh benches/ground.tcl\"
cell = \[\"vm_core\", \"vm_bias\", \"vm_inbuf\", \"vm_ppf\", \"vm_cell\", \"vm_drv\", \"vm_sum\"\]
minutes = 60"
close $chan
