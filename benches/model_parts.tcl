# Decks, table and sweep record of the model bench

# The 20 per-bit states, as {name sign si mi sq mq}. Bit k of one axis
# alone carries that axis's cells, while the other axis keeps all 31 on
# with a positive sign, so 32 to 47 cells are on, near the 31 to 44 of
# the real codes.
proc model_bit_states {} {
    set states {}
    foreach axis {I Q} {
        for {set k 0} {$k < 5} {incr k} {
            foreach sign {0 1} {
                if {$axis eq "I"} {
                    lappend states [list $axis$k $sign $sign [expr {1 << $k}] 0 31]
                } else {
                    lappend states [list $axis$k $sign 0 31 $sign [expr {1 << $k}]]
                }
            }
        }
    }
    return $states
}

# One .ac of the whole IP per state, each written to its own plot. groups
# holds a raw file, the .ac's sweep and the states for each group, and every
# state is a list that ends in SI MI SQ MQ.
proc model_ac_deck {title header netlist root groups} {
    global steering_bits bench_sources
    set deck "* $title\n"
    append deck ".include $header\n"
    append deck ".include $netlist\n"
    append deck ".include [file join $root spice vecmod.spice]\n"
    append deck ".include [file join $root benches bench_parts.spice]\n"
    append deck ".options klu\n"
    append deck $bench_sources
    append deck [steering_and_dut]
    append deck "
.control
set appendwrite
let vhigh = @vdd\[dc\]
save v(outp) v(outn) v(inp) v(inn)
"
    foreach {rawfile sweep states} $groups {
        foreach state $states {
            lassign [lrange $state end-3 end] si mi sq mq
            append deck "\n* [lrange $state 0 end-4]\n"
            foreach bit $steering_bits level [steering_levels $si $mi $sq $mq] {
                append deck "alter v[string tolower $bit] dc = [expr {$level ? {vhigh} : 0}]\n"
            }
            append deck "ac $sweep\n"
            append deck "write $rawfile v(outp) v(outn) v(inp) v(inn)\n"
        }
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# Bias, buffer and filter into the array's gate load, with a tone from the
# 100 ohm source and EN rising at enable seconds
proc model_wake_deck {header netlist root frequency enable stop step} {
    set rise 0.2e-9
    set deck "* vecmod front end waking up, for the model's wake-up fit\n"
    append deck ".include $header\n"
    append deck ".include $netlist\n"
    append deck ".include [file join $root benches bench_parts.spice]\n"
    append deck "
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* 2.44 GHz from the 100 ohm differential source, 20 mV open-circuit peak
vsrcp srcp 0 sin(0 10m $frequency)
vsrcn srcn 0 sin(0 -10m $frequency)
rsrcp srcp inp 50
rsrcn srcn inn 50

ven enable 0 pwl(0 0 [expr {$enable - $rise / 2}] 0 [expr {$enable + $rise / 2}] {vdd})
ren enable en 100
xiref iref vddl 0 vm_iref_source

xbias en iref nb vin vg vcas fc fcb vdd 0 vm_bias
xbuf inp inn bp bn vin nb fc fcb vdd 0 vm_inbuf
xppf bp bn ip in qp qn vg fc fcb 0 vm_ppf

* the array's gm gates on the filter outputs, the follower sinks on NB
xlip ip vcas vddl 0 vm_gate_load
xlin in vcas vddl 0 vm_gate_load
xlqp qp vcas vddl 0 vm_gate_load
xlqn qn vcas vddl 0 vm_gate_load
xsink outs nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16 m=2
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0
rsink vddl outs 400

* wiring, as in vecmod
cwbp bp 0 20f
cwbn bn 0 20f
cwip ip 0 50f
cwin in 0 50f
cwqp qp 0 50f
cwqn qn 0 50f
cwnb nb 0 80f
cwvin vin 0 30f
cwvg vg 0 40f
cwvcas vcas 0 60f
cwfc fc 0 40f
cwfcb fcb 0 40f

.options klu
.control
save v(ip) v(in) v(qp) v(qn)
tran $step $stop 0 $step
write model_wake.raw v(ip) v(in) v(qp) v(qn)
quit
.endc
.end
"
    return $deck
}

# The model's table: the wake-up, then one line per frequency, axis and bit.
# responses is a list of {frequency axis bit re im}.
proc model_table_text {delay tau responses} {
    set text "# vm_model table, written by benches/model.tcl\n"
    append text "wake_delay_ns [format %.6g [expr {1e9 * $delay}]]\n"
    append text "wake_tau_ns [format %.6g [expr {1e9 * $tau}]]\n"
    append text "# bit frequency_hz axis k re im\n"
    foreach response $responses {
        lassign $response frequency axis bit re im
        append text [format "bit %.10g %s %d %.9e %.9e\n" $frequency $axis $bit $re $im]
    }
    return $text
}

# The sweep testbench's record: a line "code N SI s MI m SQ s MQ m gain_db
# G phase_deg P" for each of the 64 codes in order. Returns {code gain
# phase} triples.
proc read_model_sweep {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set states {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp "^code (\\d+) SI \[01\] MI \\d+ SQ \[01\] MQ \\d+ gain_db ($number) phase_deg ($number)\$" \
                $line -> code gain phase]} {
            error "$path: can't read '$line'"
        }
        if {$code != [llength $states]} {
            error "$path: code $code stands where code [llength $states] belongs"
        }
        lappend states [list $code $gain $phase]
    }
    if {[llength $states] != 64} {
        error "$path: [llength $states] codes, 64 are expected"
    }
    return $states
}

# The files of a variable in a makefile, such as CTRL_RTL in mk/logic.mk
proc makefile_list {path name} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    regsub -all {\\\n} $text " " text
    set found [regexp -all -inline -line "^$name\\s*:?=(.*)\$" $text]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] definitions of $name, 1 expected"
    }
    set files [string trim [lindex $found 1]]
    if {![llength $files]} {
        error "$path: $name is empty"
    }
    return $files
}
