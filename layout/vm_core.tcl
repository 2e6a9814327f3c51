# vm_core: polyphase filter and steering array, drawn from the PDK's device generators

set root [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[info exists env(VM_CORE_GDS)] ? $env(VM_CORE_GDS) : "$root/build/layout/vm_core.gds"}]

# Drawing helpers, in um
proc set_box {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# A via with its metal enclosures, the lower one stretched along x or y as the rules ask
proc via {type x y {dir x}} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    set extra [dict get {via1 0.03 via2 0.045 via3 0.03} $type]
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $type]
    set ex [expr {$dir eq "x" ? $extra : 0}]
    set ey [expr {$dir eq "y" ? $extra : 0}]
    rect $lower [expr {$x-$half-$ex}] [expr {$y-$half-$ey}] [expr {$x+$half+$ex}] [expr {$y+$half+$ey}]
    if {$type eq "via2"} {
        # metal3 pad big enough for its minimum area
        rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    }
    rect $type [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Array of nx by ny cuts centred on (x, y) with both metals' enclosures. Magic
# cuts the drawn area on its own pitch, so the drawn size sets the count.
proc via_array {type x y nx ny} {
    lassign [dict get {
        via1 {0.26 0.32 metal1 0.03 metal2 0.03}
        via2 {0.28 0.4 metal2 0.045 metal3 0.025}
        via3 {0.32 0.4 metal3 0.03 metal4 0.005}
        via4 {1.18 1.6 metal4 0 metal5 0.12}
    } $type] size pitch lower lower_extra upper upper_extra
    set w [expr {($size + $pitch*($nx-1))/2.0}]
    set h [expr {($size + $pitch*($ny-1))/2.0}]
    foreach layer [list $lower $upper] extra [list $lower_extra $upper_extra] {
        # metal3 and metal4 pads no smaller than their minimum area
        set least [expr {$layer in {metal3 metal4} ? 0.25 : 0}]
        set dx [expr {max($w+$extra, $least)}]
        set dy [expr {max($h+$extra, $least)}]
        rect $layer [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    }
    rect $type [expr {$x-$w}] [expr {$y-$h}] [expr {$x+$w}] [expr {$y+$h}]
}

# metal2 to metal4, or on to metal5, through arrays given as {nx ny}
proc stack_array {x y via2 via3 {via4 ""}} {
    via_array via2 $x $y {*}$via2
    via_array via3 $x $y {*}$via3
    if {$via4 ne ""} {via_array via4 $x $y {*}$via4}
}

proc stack {x y from to} {
    set steps {metal1 via1 metal2 via2 metal3 via3 metal4}
    foreach type [lrange $steps [lsearch $steps $from] [lsearch $steps $to]] {
        if {[string match via* $type]} {via $type $x $y}
    }
}

proc place {cell x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc stub_down {x ytrack ypad} {
    rect metal1 [expr {$x-0.13}] [expr {$ytrack-0.16}] [expr {$x+0.13}] $ypad
    via via1 $x $ytrack y
}
proc stub_up {x ypad ytrack} {
    rect metal1 [expr {$x-0.13}] $ypad [expr {$x+0.13}] [expr {$ytrack+0.16}]
    via via1 $x $ytrack y
}
proc hline {layer x1 x2 y {w 0.3}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}

# Devices, each generated once
load vm_core_devices -silent
foreach {key spec} {
    gm    {sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1 topc 1 botc 0}
    cas   {sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 1 topc 1 botc 0}
    sw    {sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
    fcn   {sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 1 guard 1 topc 0 botc 1}
    fcp   {sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 guard 1 topc 0 botc 1}
    rg    {sky130_fd_pr__res_high_po_1p41 l 7.49}
    rf    {sky130_fd_pr__res_high_po_5p73 l 4.55}
    cin   {sky130_fd_pr__cap_mim_m3_1 w 27.5 l 27.5}
    c1    {sky130_fd_pr__cap_mim_m3_1 w 10.78 l 10.78}
    c2    {sky130_fd_pr__cap_mim_m3_1 w 8.56 l 8.56}
} {
    set before [cellname list children vm_core_devices]
    set_box 0 0 0 0
    magic::gencell sky130::[lindex $spec 0] $key {*}[lrange $spec 1 end]
    foreach child [cellname list children vm_core_devices] {
        if {$child ni $before} {set dev($key) $child}
    }
}

# Steering cell. Row A: cascodes outside with gates up to VCAS, gm devices
# inside with gates down to the two filter lines below the row. Row B: POS and
# NEG switches. Row C: DUM switches between two dummies.
set cell_w 6.32
set cell_h 21.4
set yA 4.85
set yB 8.85
set yC 19.85
set near_y [expr {$yA-2.2}]
set far_y 0.45
set yvss [expr {$yA+2.185}]
set vss_w 1.53
set ytap [expr {$yC-0.2}]
proc device_x {i} {expr {0.79 + 1.58*$i}}
proc steer_y {t} {expr {$::yB + 1.5 + 0.6*$t}}

# Dummy device with strips and gate on one plate, tied to its ring on one side
proc dummy {key x y w flip side {contact 1}} {
    global dev
    place $dev($key) $x $y [expr {$flip ? "v" : ""}]
    set s [expr {$flip ? -1 : 1}]
    rect metal1 [expr {$x-0.335}] [expr {$y - $s*($w/2.0 + 0.155)}] [expr {$x+0.335}] [expr {$y + $s*($w/2.0 + 0.235)}]
    set xr [expr {$x + $side*0.79}]
    rect metal1 [expr {$x + $side*0.335}] [expr {$y-0.145}] [expr {$xr + $side*0.115}] [expr {$y+0.145}]
    if {$contact} {rect mcon [expr {$xr-0.085}] [expr {$y-0.085}] [expr {$xr+0.085}] [expr {$y+0.085}]}
}

# Row A ground plate over both gm sources, tied to the ring and up to the VSS line
proc ground_bar {} {
    global yA yvss
    rect metal1 2.475 [expr {$yA-0.845}] 3.845 [expr {$yvss+0.565}]
    rect mcon 3.075 [expr {$yA-0.105}] 3.245 [expr {$yA+0.065}]
    via_array via1 3.16 $yvss 3 3
}

# Variant a takes the P gate to the near line, variant b the N gate
foreach {name near far} {vm_core_cell_a 1 2 vm_core_cell_b 2 1} {
    load $name -silent
    foreach i {0 1 2 3} key {cas gm gm cas} orient {"" v v ""} {place $dev($key) [device_x $i] $yA $orient}
    ground_bar
    rect metal1 0.895 [expr {$yA-0.17}] 2.265 [expr {$yA+0.13}]
    rect metal1 4.055 [expr {$yA-0.17}] 5.425 [expr {$yA+0.13}]
    via via1 [device_x $near] [expr {$yA-1.12}]
    vline metal2 [device_x $near] [expr {$near_y-0.15}] [expr {$yA-0.96}]
    stub_down [device_x $far] $far_y [expr {$yA-1.005}]
    foreach i {0 3} {via via1 [device_x $i] [expr {$yA+1.12}]}
    foreach i {0 1 2 3} {place $dev(sw) [device_x $i] $yB}
    rect metal1 0.895 [expr {$yB-0.655}] 2.265 [expr {$yB-0.395}]
    rect metal1 4.055 [expr {$yB-0.655}] 5.425 [expr {$yB-0.395}]
    dummy sw [device_x 0] $yC 1 1 -1
    place $dev(sw) [device_x 1] $yC v
    place $dev(sw) [device_x 2] $yC v
    dummy sw [device_x 3] $yC 1 1 1 0
    rect metal1 1.45 [expr {$yC-0.345}] 2.265 [expr {$yC-0.085}]
    rect metal1 4.055 [expr {$yC-0.345}] 4.87 [expr {$yC-0.085}]
    via via1 2.59 [expr {$yC-0.2}]
    via via1 3.73 [expr {$yC-0.2}]

    # cascode drains up to the switch sources, CP on the left and CN on the right;
    # each riser steps past its cascode's gate contact
    foreach {x1 x2 outer inner} {0.13 0.685 0.13 1.45 5.635 6.19 5.93 4.61} {
        rect metal1 $x1 [expr {$yA+0.545}] $x2 [expr {$yA+0.845}]
        rect metal1 $outer [expr {$yA+0.545}] [expr {$outer+0.26}] [expr {$yA+1.86}]
        rect metal1 [expr {min($outer,$inner)}] [expr {$yA+1.6}] [expr {max($outer,$inner)+0.26}] [expr {$yA+1.86}]
        rect metal1 $inner [expr {$yA+1.6}] [expr {$inner+0.26}] [expr {$yC-0.085}]
    }
}

load vm_core_spare -silent
ground_bar
foreach i {0 1 2 3} key {cas gm gm cas} side {1 -1 1 -1} {
    dummy $key [device_x $i] $yA 2 1 $side
    dummy sw [device_x $i] $yB 1 0 $side
}
foreach i {0 1 2 3} side {-1 1 -1 1} contact {1 1 1 0} {dummy sw [device_x $i] $yC 1 1 $side $contact}

foreach {name side} {vm_core_end_left -1 vm_core_end_right 1} {
    load $name -silent
    dummy cas 0.79 $yA 2 1 $side
    dummy sw 0.79 $yB 1 0 $side
    dummy sw 0.79 $yC 1 1 -1
}

load vm_core -silent

# Array: rows I Q Q I, each bit's cells in common-centroid columns, one spare cell per axis
set xc 50.56
proc mirror {x} {expr {101.12 - $x}}

# TAP line, widened downwards in the middle, where it carries more than five
# cells' current to its stack
proc tap_line {y} {
    global xl xr
    hline metal2 $xl $xr $y
    rect metal2 30.0 [expr {$y-0.35}] [mirror 30.0] [expr {$y+0.15}]
}

set pattern(0) {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}
set pattern(1) {4 3 4 2 4 3 4 D 1 4 3 4 2 4 3 4}
set rows {
    {I 0 {IP IN} SUMP}
    {Q 0 {QP QN} SUMN}
    {Q 1 {QN QP} SUMP}
    {I 1 {IN IP} SUMN}
}
set slot {4 0 3 1 2 2 1 3 0 4}
set yvcas [expr {$yA+1.12}]
set xl -1.58
set xr 102.7
set top [expr {4*$cell_h + 2}]

# Trunks on the left, mirrored on the right. The filter output trunks (metal4)
# drop over the array onto the filter's outer channel, the I trunk on that
# channel, with a VSS shield between the I and Q trunks. The steering trunks
# (metal3) stand beside the array, the I axis on the left and Q on the right.
set outer 33.3
set shield_x 30.3
set q_x 27.3

# Ground grid: metal5 straps over the array, landing on the VSS row lines
# at these x (mirrored on the right) and on top of the shields
set grid_x {5.5 17.6 43.0}
set strap_w 3.2
proc steer_x {kind bit} {
    expr {-3.0 - 0.8*(3*(4-$bit) + [lsearch {POS NEG DUM} $kind])}
}

for {set r 0} {$r < 4} {incr r} {
    lassign [lindex $rows $r] axis pat gnets suma
    set y [expr {$r*$cell_h}]
    set ysp [expr {$y + $yB + ($suma eq "SUMP" ? -0.5 : 0.2)}]
    set ysn [expr {2*$y + 2*$yB - 0.3 - $ysp}]
    place vm_core_end_left $xl $y
    place vm_core_end_right [expr {16*$cell_w}] $y
    set bits {}
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {$c*$cell_w}]
        set bit [lindex $pattern($pat) $c]
        if {$bit eq "D"} {
            place vm_core_spare $x $y
            continue
        }
        place [expr {[string index [lindex $gnets 0] 1] eq "P" ? "vm_core_cell_a" : "vm_core_cell_b"}] $x $y
        if {$bit ni $bits} {
            lappend bits $bit
            # label the switch sources of each bit's first cell with their flattened
            # schematic names, which the step bench probes after extraction
            foreach net {cp cn} dx {1.58 4.74} {
                rect metal1 [expr {$x+$dx-0.13}] [expr {$y+$yB+2.0}] [expr {$x+$dx+0.13}] [expr {$y+$yB+2.5}]
                label xc$axis${bit}_0_$net c metal1
            }
        }
        foreach dx {0.57 3.73} {via via1 [expr {$x+$dx}] $ysp}
        foreach dx {2.59 5.75} {via via1 [expr {$x+$dx}] $ysn}
        set k [dict get $slot $bit]
        foreach dx {0.79 5.53} {stub_up [expr {$x+$dx}] [expr {$y+$yB+0.505}] [expr {$y + [steer_y [expr {2*$k}]]}]}
        foreach dx {2.37 3.95} {stub_up [expr {$x+$dx}] [expr {$y+$yB+0.505}] [expr {$y + [steer_y [expr {2*$k+1}]]}]}
        foreach dx {2.37 3.95} {stub_down [expr {$x+$dx}] [expr {$y + [steer_y [expr {10+$k}]]}] [expr {$y+$yC-0.505}]}
    }

    # filter output lines, fed from the left (P nets) or the right (N nets)
    foreach net $gnets ty [list $near_y $far_y] {
        set yy [expr {$y+$ty}]
        set xt [expr {[string index $net 0] eq "I" ? $outer : $q_x}]
        hline metal2 0.4 [mirror 0.4] $yy
        stack [expr {[string index $net 1] eq "P" ? $xt : [mirror $xt]}] $yy metal2 metal4
        set gtop($net) $yy
    }

    # VSS to the shields and up to the metal5 grid, VCAS and the summing
    # lines to the trunks in the middle. Every VSS stack takes the whole row's
    # current, and the TAP stack a parked row's.
    hline metal2 $xl $xr [expr {$y+$yvss}] $vss_w
    foreach x [list $shield_x [mirror $shield_x]] {
        stack_array $x [expr {$y+$yvss}] {3 3} {3 3}
    }
    foreach x $grid_x {
        foreach xs [list $x [mirror $x]] {stack_array $xs [expr {$y+$yvss}] {3 3} {3 3} {2 1}}
    }
    hline metal2 $xl $xr [expr {$y+$yvcas}]
    stack [expr {$xc-4.8}] [expr {$y+$yvcas}] metal2 metal4
    stack [expr {$xc+4.8}] [expr {$y+$yvcas}] metal2 metal4
    foreach ty [list $ysp $ysn] dx {-2.4 2.4} {
        hline metal2 $xl $xr $ty
        stack_array [expr {$xc+$dx}] $ty {3 1} {2 2}
    }
    tap_line [expr {$y+$ytap}]
    stack_array $xc [expr {$y+$ytap-0.1}] {3 2} {2 3}

    # steering lines to their trunks, I on the left and Q on the right
    foreach bit $bits {
        set k [dict get $slot $bit]
        foreach kind {POS NEG DUM} t [list [expr {2*$k}] [expr {2*$k+1}] [expr {10+$k}]] {
            set ty [expr {$y + [steer_y $t]}]
            set xs [steer_x $kind $bit]
            if {$axis eq "I"} {
                hline metal2 [expr {$xs-0.2}] $xr $ty
            } else {
                hline metal2 $xl [mirror [expr {$xs-0.2}]] $ty
                set xs [mirror $xs]
            }
            via via2 $xs $ty
            set net $kind$axis$bit
            if {![info exists steer($net)] || $ty < [lindex $steer($net) 1]} {set steer($net) [list $xs $ty]}
        }
    }
}

# A VSS line under the first row stands in for the TAP line that the filter
# lines of the other rows see below them
tap_line [expr {$ytap-$cell_h}]
foreach x [list $shield_x [mirror $shield_x]] {stack_array $x [expr {$ytap-$cell_h}] {3 1} {3 1}}

# Each output trunk runs on past its last row by this much (um), so that the
# four outputs carry equal extracted capacitance
set trim {IP 1.6 IN 5.8 QP 3.1 QN 1.2}

# Filter below the array, mirrored about the middle with P nets on the left.
# Rows from the top: second stage C14 R14 R15 C15, first stage R10 C10 C13 R11.
set xL 40.74
set xg 17.715
set fy {-9.48 -19.6 -29.88 -40.0 -50.62 -61.85 -75.03 -86.26}
lassign $fy y1 y2 y3 y4 y5 y6 y7 y8
set ybias -100.5

proc side_x {x} {
    expr {$::side > 0 ? $x : [mirror $x]}
}
foreach side {1 -1} {
    set h [expr {$side > 0 ? "" : "h"}]
    set nh [expr {$side > 0 ? "h" : ""}]
    set lp [expr {$side > 0 ? "P" : "N"}]

    # devices
    foreach key {c2 rf rf c2 rf c1 c1 rf} y $fy orient [list $nh 90 90 $nh 90 $h $h 90] {
        place $dev($key) [side_x $xL] $y $orient
    }
    place $dev(cin) [side_x $xg] [expr {($y5+$y8)/2}] $nh
    place $dev(rg) [side_x 40.0] -93.5 90
    place $dev(fcp) [side_x 35.0] $ybias $h
    place $dev(fcn) [side_x 39.0] $ybias $h

    # inner side: this half's channel lines, and the crossings from the other half
    vline metal2 [side_x 48.56] [expr {$y8-0.3}] [expr {$y1+0.3}]
    vline metal2 [side_x 49.56] [expr {$y8-0.3}] [expr {$y1+0.3}]
    hline metal4 [side_x 45.3] [side_x 51.81] [expr {$y4-1.5*$side}] 0.6
    stack [side_x 51.56] [expr {$y4-1.5*$side}] metal2 metal4
    foreach y [list $y3 $y8] {hline metal1 [side_x 45.0] [side_x 48.71] $y 0.4; via via1 [side_x 48.56] $y}
    foreach y [list $y2 $y5] {hline metal1 [side_x 45.0] [side_x 49.71] $y 0.4; via via1 [side_x 49.56] $y}
    hline metal4 [side_x 45.3] [side_x 48.81] $y1 0.6
    stack [side_x 48.56] $y1 metal2 metal4
    hline metal4 [side_x 46.56] [side_x 49.81] $y6 0.6
    stack [side_x 49.56] $y6 metal2 metal4
    hline metal4 [side_x 46.56] [side_x 52.81] [expr {$y7+1.5*$side}] 0.6
    stack [side_x 52.56] [expr {$y7+1.5*$side}] metal2 metal4

    # outer side: the filter outputs and the first stage's input
    foreach y [list $y1 $y4] {hline metal4 [side_x [expr {$outer-0.3}]] [side_x 36.03] $y 1.0}
    foreach y [list $y6 $y7] {hline metal4 [side_x 31.7] [side_x 35.1] $y 1.0}
    foreach y [list $y2 $y3 $y5 $y8 -93.5] x {37.3 37.3 37.3 37.3 35.25} {
        stack [side_x $x] $y metal1 metal4
        hline metal4 [side_x [expr {$outer-0.3}]] [side_x [expr {$x+0.2}]] $y 0.6
    }
    vline metal4 [side_x $outer] [expr {$y2-0.3}] [expr {$y1+0.5}] 0.6
    vline metal4 [side_x $outer] [expr {$y4-0.5}] [expr {$y3+0.3}] 0.6
    vline metal4 [side_x $outer] -99.1 [expr {$y5+0.3}] 0.6

    # output trunks up over the array, the VSS shield between them; where a
    # trunk crosses the other axis's lines, a grounded metal3 patch lies between
    vline metal4 [side_x $outer] [expr {$y1-0.25}] [expr {3*$cell_h + $near_y + 0.2 + [dict get $trim I$lp]}] 0.4
    vline metal4 [side_x $q_x] [expr {$y3-0.2}] [expr {2*$cell_h + $near_y + 0.2 + [dict get $trim Q$lp]}] 0.4
    hline metal4 [side_x [expr {$q_x-0.2}]] [side_x [expr {$outer+0.3}]] $y3 0.4
    vline metal4 [side_x $shield_x] [expr {$y2-2.0}] $top 1.4
    for {set r 0} {$r < 4} {incr r} {
        foreach net [lindex $rows $r 2] ty [list $near_y $far_y] {
            set yq [expr {$r*$cell_h + $ty}]
            set xp [expr {[string index $net 0] eq "I" ? $q_x : $outer}]
            rect metal3 [side_x [expr {min($xp,$shield_x)-0.4}]] [expr {$yq-0.5}] [side_x [expr {max($xp,$shield_x)+0.4}]] [expr {$yq+0.5}]
            via via3 [side_x $shield_x] $yq
        }
    }

    # resistor guard rings tied to VSS, down from the VSS line under the array
    vline metal1 [side_x 35.65] [expr {$ytap-$cell_h}] -92.375 0.29
    via via1 [side_x 35.65] [expr {$ytap-$cell_h}] y
    foreach y [list $y2 $y3 $y5 $y8] {rect mcon [side_x 35.565] [expr {$y-0.5}] [side_x 35.735] [expr {$y-0.33}]}
    rect mcon [side_x 35.565] -92.315 [side_x 35.735] -92.145
    vline metal1 [side_x 39.0] -98.015 -94.625 0.29
    rect mcon [side_x 38.915] -94.855 [side_x 39.085] -94.685
    rect mcon [side_x 38.915] -97.955 [side_x 39.085] -97.785

    # RG and the fast-charge shorts
    stack [side_x $outer] -98.8 metal2 metal4
    hline metal2 [side_x 33.1] [side_x 39.0] -98.8
    foreach x {34.68 38.78} {via via1 [side_x $x] -98.8 y}
    hline metal2 [side_x 35.0] $xc -101.5
    foreach x {35.32 39.22} {via via1 [side_x $x] -101.5 y}
    rect metal1 [side_x 35.435] [expr {$ybias-0.145}] [side_x 36.005] [expr {$ybias+0.145}]
    rect mcon [side_x 35.805] [expr {$ybias-0.085}] [side_x 35.975] [expr {$ybias+0.085}]
    via via1 [side_x 44.74] -93.5 y
    vline metal2 [side_x 44.74] -101.65 -93.2
    stub_down [side_x 39.0] -103.6 -102.505
    hline metal2 [side_x 38.5] $xc -103.6
    stub_down [side_x 35.0] -104.4 -102.525
    hline metal2 [side_x 34.7] $xc -104.4
}

# Ground grid over each half of the array, and a bridge across the trunks in
# the middle below their pins. The straps stop short of the filter, whose
# capacitors must see the same metal above them. Each shield widens above the
# filter trunks' ends into a pad with its VSS pin, under the top strap.
set grid_y1 -0.5
set grid_y2 [expr {$top-3.6}]
foreach side {1 -1} {
    foreach x $grid_x {
        vline metal5 [side_x $x] $grid_y1 $grid_y2 $strap_w
    }
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$r*$cell_h + $yvss}]
        rect metal5 [side_x [expr {[lindex $grid_x 0]-$strap_w/2}]] [expr {$y-0.8}] [side_x [expr {[lindex $grid_x 1]+$strap_w/2}]] [expr {$y+0.8}]
    }
    rect metal5 [side_x $xl] $grid_y2 [side_x [expr {[lindex $grid_x end]+$strap_w/2}]] $top
    rect metal4 [side_x [expr {$shield_x-1.4}]] [expr {$top-7.6}] [side_x [expr {$shield_x+1.4}]] $top
    via_array via4 [side_x $shield_x] [expr {$top-1.8}] 2 2
}
rect metal5 [expr {$xc-6.0}] $grid_y2 [expr {$xc+6.0}] [expr {$grid_y2+1.6}]

# Trunks in the middle: VCAS twice, then the summing lines
foreach dx {-4.8 -2.4 0 2.4 4.8} {vline metal4 [expr {$xc+$dx}] -0.1 $top 1.0}

# Ports
foreach {name dx} {VCAS -4.8 SUMP -2.4 TAP 0 SUMN 2.4} {
    pin $name metal4 [expr {$xc+$dx-0.5}] [expr {$top-1}] [expr {$xc+$dx+0.5}] $top
}
foreach {net x} [list IP $outer QP $q_x] {
    pin $net metal4 [expr {$x-0.25}] [expr {$gtop($net)-0.25}] [expr {$x+0.25}] [expr {$gtop($net)+0.25}]
    set n [string index $net 0]N
    pin $n metal4 [mirror [expr {$x-0.25}]] [expr {$gtop($n)-0.25}] [mirror [expr {$x+0.25}]] [expr {$gtop($n)+0.25}]
}
foreach net [lsort [array names steer]] {
    lassign $steer($net) x y
    vline metal3 $x [expr {$y-0.25}] $top 0.4
    pin $net metal3 [expr {$x-0.2}] [expr {$top-1}] [expr {$x+0.2}] $top
}
foreach x [list $shield_x [mirror $shield_x]] {
    pin VSS metal4 [expr {$x-1.4}] [expr {$top-1}] [expr {$x+1.4}] $top
}
pin AP metal4 3.055 -70 3.535 -67
pin AN metal4 [mirror 3.535] -70 [mirror 3.055] -67
pin VG metal2 [expr {$xc-1}] -101.65 [expr {$xc+1}] -101.35
pin FC metal2 [expr {$xc-1}] -103.75 [expr {$xc+1}] -103.45
pin FCB metal2 [expr {$xc-1}] -104.55 [expr {$xc+1}] -104.25

file mkdir [file dirname $out]
gds write $out
quit -noprompt
