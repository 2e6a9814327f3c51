# Pieces that the generated decks share

# steering inputs of vecmod, in port order
set steering_bits {SI MI0 MI1 MI2 MI3 MI4 SQ MQ0 MQ1 MQ2 MQ3 MQ4}

# Levels of the twelve steering inputs for a row of the decoder's table
proc steering_levels {si mi sq mq} {
    set out [list $si]
    for {set k 0} {$k < 5} {incr k} { lappend out [expr {($mi >> $k) & 1}] }
    lappend out $sq
    for {set k 0} {$k < 5} {incr k} { lappend out [expr {($mq >> $k) & 1}] }
    return $out
}

# One source a steering input through the register's output resistance, the
# IP and its load
proc steering_and_dut {} {
    global steering_bits
    set text "\n* steering sources, one a bit, through the register's output resistance\n"
    foreach bit $steering_bits {
        set node [string tolower $bit]
        append text "v$node ${node}_drive 0 0\n"
        append text "r$node ${node}_drive $node 1k\n"
    }
    append text "
xdut inp inn outp outn en iref [string tolower $steering_bits] vdd 0 vecmod
xload outp outn vddl 0 vm_load
"
    return $text
}

# supplies, the 100 ohm source, enable and the reference
set bench_sources {
* supplies: the IP's own, and the load's and reference's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* 100 ohm differential source, AC-coupled inside the IP
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* enable and reference
ven enable 0 {vdd}
ren enable en 100
xiref iref vddl 0 vm_iref_source
}
