# gursk floating resistor layout

# Unit columns, left to right, as side, unit and group (-1 is always on)
# Each group's A and B units mirror each other about the array centre, so a gradient moves every
# group alike.
set columns {
    {A 9 2} {B 1 -1} {B 7 1} {A 7 1} {A 1 -1} {B 9 2} {B 10 2} {A 2 -1}
    {A 6 0} {B 2 -1} {B 3 -1} {A 10 2} {B 12 2} {A 5 -1} {A 4 -1} {B 6 0}
    {B 5 -1} {A 12 2} {A 11 2} {B 4 -1} {B 8 1} {A 8 1} {A 3 -1} {B 11 2}
}

# Columns that also hold a group's XGM and XGT, mirrored too
set hosts {3 8 11 12 15 20}

# Column pitch, set by the 10 um channels of Mp1 and Mn3
set pitch 11.2
set centre 5.6
set outer 5.19

# Mp2 fingers on a 0.88 um grid, shared by the small devices above it
set mp2_x 4.6
set finger 0.88
set finger0 [expr {$mp2_x - 3.52}]

# Rows, from the bottom of the column; the rows above Mn3 are given from its top edge
# The n+ ties keep 0.43 um from the PMOS channels, whose pSD reaches 0.4 um past the gate.
set vss_y -0.05
set mn3_w 6 ;# Mn3's width, as in the netlist
set mn3_y [expr {0.77 + $mn3_w / 2.0}]
set mn3_top [expr {$mn3_y + $mn3_w / 2.0}]
set side_well_bottom [expr {$mn3_top + 0.53}]
set side_tap_y [expr {$mn3_top + 1.33}]
set mp2_y [expr {$mn3_top + 7.08}]
set tie_y [expr {$mn3_top + 13.18}]
set side_well_top [expr {$mn3_top + 13.98}]
set switch_y [expr {$mn3_top + 15.2}]
set xop_y [expr {$mn3_top + 17.28}]
set mp1_y [expr {$mn3_top + 19.08}]
set vdd_y [expr {$mn3_top + 20.31}]
set vdd_well_bottom [expr {$mn3_top + 16.255}]
set vdd_well_top [expr {$mn3_top + 21.11}]

# Metal3 tracks
# The six Mp2 gate lines run between a and b, in mirrored order, to keep a and b apart.
set side_track [list A [expr {$mn3_top + 3.33}] B [expr {$mn3_top + 10.93}]]
set dgate_y0 [expr {$mn3_top + 4.63}]
set dgate_pitch 1.0
set mid_y [expr {$mn3_top + 16.18}]
set local_y [expr {$mn3_top + 19.175}]

# Enable lines on metal4, over the Mp1 row
# On metal3 between mid and vbp they coupled 50 fF onto each, and a code change then kicked the
# Mp1 line and took 10 us to settle.
set en_y [lmap dy {19.73 20.28 20.83} {expr {$mn3_top + $dy}}]

# Metal2 drain strap and landing height on the top ends of the Mp2 stripes
set dd_y [expr {$mn3_top + 2.53}]
set land_y [expr {$mn3_top + 11.73}]

# Device geometry from the centre, as drawn by the kit's mos_draw
set mp2_stripe_top 4.835
set mp2_gate_y 5.125
set tie_stripe_y -0.095
set tie_gate_y 0.375
set switch_stripe_y -0.095
set switch_gate_y 0.625
set xop_stripe_y 0.095
set xop_gate_y -0.625
set long_stripe_y -0.095
set long_gate_y [expr {$mn3_w / 2.0 + 0.125}]
set mp1_stripe_y 0.095
set mp1_gate_y -0.625
set mp2_well_half 4.29
set mp2_well_top 5.525
set gate_half 0.08
set stripe_half 0.13

# Substrate tie between the wells and the vbp via, from the column's left edge
set substrate_tie {9.9 11.0}
set vbp_via_x 9.0

# Bias tracks sit on the via pads of the long gates
set vbn_y [expr {$mn3_y + $long_gate_y + 0.075}]
set vbp_y [expr {$mp1_y + $mp1_gate_y - 0.075}]

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# The generator puts the device's corner at the box, so place it again by its centre
proc device {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set placed [getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]]
    select cell $placed
    identify $name
    select clear
}

# Via1 and via2 carry their own metal2, 0.2 um wide with end caps
proc via1 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A stacked via needs a larger metal2 island for the minimum area (M2.d)
proc stack {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
    via1 $x $y
    via2 $x $y
}

proc line {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc track {y x1 x2 {layer metal3}} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Via3 with a metal3 island wide enough for the minimum area
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Widen a gate strip into a via pad, up (1) or down (-1), clear of the stripes
proc gate_pad {x y side} {
    global gate_half
    set far [expr {$y + $side * ($gate_half + 0.15)}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y - $side * $gate_half, $far)}] \
        [expr {$x + 0.13}] [expr {max($y - $side * $gate_half, $far)}]
    return [expr {$y + $side * 0.075}]
}

# Substrate or well tie strip with one contact row
proc tie {diffusion contact x1 y x2} {
    rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# One unit column
proc column {index side unit group host} {
    global pitch centre outer mp2_x finger finger0 mn3_w
    global vss_y mn3_y side_well_bottom side_tap_y mp2_y tie_y side_well_top switch_y xop_y mp1_y vdd_y
    global vbn_y dd_y side_track dgate_y0 dgate_pitch mid_y en_y vbp_y local_y land_y
    global mp2_stripe_top mp2_gate_y tie_stripe_y tie_gate_y switch_stripe_y switch_gate_y
    global xop_stripe_y xop_gate_y long_stripe_y long_gate_y mp1_stripe_y mp1_gate_y stripe_half
    global mp2_well_half mp2_well_top substrate_tie vbp_via_x

    set x0 [expr {$index * $pitch}]
    set xc [expr {$x0 + $centre}]
    set left [expr {$xc - $outer}]
    set right [expr {$xc + $outer}]
    for {set k 0} {$k < 9} {incr k} {
        set f($k) [expr {$x0 + $finger0 + $k * $finger}]
        set g($k) [expr {$f($k) + $finger / 2.0}]
    }
    set name $side$unit
    set s_y [dict get $side_track $side]

    # Draw Mn3, source to the vss rail, drain up to mid
    device sg13_hv_nmos XN$name $xc $mn3_y w $mn3_w l 10 nf 1 topc 1 botc 0
    set stripe [expr {$mn3_y + $long_stripe_y}]
    rect metal1 [expr {$right - $stripe_half}] $vss_y [expr {$right + $stripe_half}] [expr {$mn3_y - $mn3_w / 2.0 + 0.1}]
    via1 $left $stripe
    line $left $stripe $mid_y
    via2 $left $mid_y
    set pad [gate_pad $xc [expr {$mn3_y + $long_gate_y}] 1]
    stack $xc $pad

    # Draw the side's well and its tie bar
    # An always-on unit has no devices above Mp2, so its well ends at Mp2's own, which keeps the
    # terminal's junction small.
    set well_top [expr {$group < 0 ? $mp2_y + $mp2_well_top : $side_well_top}]
    rect nwell [expr {$x0 + $mp2_x - $mp2_well_half}] $side_well_bottom [expr {$x0 + $mp2_x + $mp2_well_half}] $well_top
    tie hvnsd hvnsc [expr {$f(1) - 0.26}] $side_tap_y [expr {$f(7) + 0.26}]

    # Draw Mp2, sources to the tie bar and the side's track
    device sg13_hv_pmos XD$name [expr {$x0 + $mp2_x}] $mp2_y w 10 l 0.5 nf 8 conn_gates 1 topc 1 botc 0 ;# left of centre, clear of the mid and vss lines
    set top [expr {$mp2_y + $mp2_stripe_top}]
    set gate_y [expr {$mp2_y + $mp2_gate_y}]
    foreach k {1 3 5 7} {
        rect metal1 [expr {$f($k) - $stripe_half}] $side_tap_y [expr {$f($k) + $stripe_half}] [expr {$mp2_y - 5.0}]
        stack $f($k) $s_y
    }

    # Strap a substrate tie between the wells to the Mn3 source
    tie hvpsd hvpsc [expr {$x0 + [lindex $substrate_tie 0]}] [expr {$switch_y + $switch_stripe_y}] [expr {$x0 + [lindex $substrate_tie 1]}]
    via1 $right $stripe
    via1 $right [expr {$switch_y + $switch_stripe_y}]
    line $right $stripe [expr {$switch_y + $switch_stripe_y}]

    # Draw Mp1, source to the vdd rail, gate to vbp
    device sg13_hv_pmos XP$name $xc $mp1_y w 1 l 10 nf 1 topc 0 botc 1
    rect metal1 [expr {$right - $stripe_half}] [expr {$mp1_y + 0.4}] [expr {$right + $stripe_half}] $vdd_y
    set pad [gate_pad [expr {$x0 + $vbp_via_x}] [expr {$mp1_y + $mp1_gate_y}] -1]
    stack [expr {$x0 + $vbp_via_x}] $pad
    stack $left $local_y

    if {$group < 0} {
        # Join the Mp2 drains to its gate and to mid
        foreach k {0 2 4 6 8} {
            rect metal1 [expr {$f($k) - $stripe_half}] [expr {$top - 0.1}] [expr {$f($k) + $stripe_half}] [expr {$gate_y + 0.08}]
        }
        set pad [gate_pad $g(3) $gate_y 1]
        via1 $g(3) $pad
        line $g(3) $pad $mid_y
        via2 $g(3) $mid_y

        # Feed Mp1 into an Mp2 source
        track $local_y [expr {$left - 0.15}] [expr {$f(5) + 0.15}]
        via2 $f(5) $local_y
        via1 $f(5) $land_y
        line $f(5) $land_y $local_y
        return
    }

    # Strap the Mp2 drains, gate to the group's line
    foreach k {0 2 4 6 8} {
        via1 $f($k) $dd_y
    }
    rect metal2 [expr {$f(0) - 0.15}] [expr {$dd_y - 0.1}] [expr {$f(8) + 0.15}] [expr {$dd_y + 0.1}]
    set line_index [expr {$side eq "A" ? $group : 5 - $group}]
    set dgate_y [expr {$dgate_y0 + $dgate_pitch * $line_index}]
    set pad [gate_pad $g(0) $gate_y 1]
    via1 $g(0) $pad
    line $g(0) $pad $dgate_y
    via2 $g(0) $dgate_y

    # Draw XTD in the side's well
    set tie_stripe [expr {$tie_y + $tie_stripe_y}]
    device sg13_hv_pmos XTD$name $g(2) $tie_y w 0.5 l 0.5 nf 1 topc 1 botc 0 ;# over an Mp2 drain and source stripe
    foreach k {2 3} {
        via1 $f($k) $tie_stripe
        via1 $f($k) $land_y
        line $f($k) $land_y $tie_stripe
    }
    set tie_gate [expr {$tie_y + $tie_gate_y}]
    rect metal1 [expr {$g(2) - 0.23}] [expr {$tie_gate - 0.08}] [expr {($host ? $g(4) : $g(2)) + 0.23}] [expr {$tie_gate + 0.18}]

    # Draw XSD and XSP
    set switch_stripe [expr {$switch_y + $switch_stripe_y}]
    set switch_gate [expr {$switch_y + $switch_gate_y}]
    device sg13_hv_nmos XSD$name $g(2) $switch_y w 1 l 0.5 nf 1 topc 1 botc 0 ;# drain above XTD's
    device sg13_hv_nmos XSP$name $g(6) $switch_y w 1 l 0.5 nf 1 topc 1 botc 0 ;# source above an Mp2 source stripe
    rect metal1 [expr {$g(2) - 0.23}] [expr {$switch_gate - 0.08}] [expr {$g(6) + 0.23}] [expr {$switch_gate + 0.18}]

    # Drop the XSD drain onto XTD and Mp2
    via1 $f(2) $switch_stripe
    line $f(2) $switch_stripe $tie_stripe

    # Lift the XSD source to mid
    via1 $f(3) $switch_stripe
    line $f(3) $switch_stripe $mid_y
    via2 $f(3) $mid_y

    # Drop the XSP source onto Mp2, lift its drain to Mp1
    via1 $f(7) $switch_stripe
    via1 $f(7) $land_y
    line $f(7) $land_y $switch_stripe
    via1 $f(6) $switch_stripe
    line $f(6) $switch_stripe $local_y

    # Draw XOP and join it to Mp1 and mid
    set xop_stripe [expr {$xop_y + $xop_stripe_y}]
    device sg13_hv_pmos XOP$name $g(5) $xop_y w 1 l 0.5 nf 1 topc 0 botc 1 ;# source above XSP's drain
    via1 $f(6) $xop_stripe
    via2 $f(6) $local_y
    track $local_y [expr {$left - 0.15}] [expr {$f(6) + 0.15}]
    via1 $f(5) $xop_stripe
    line $f(5) [expr {$host ? $switch_stripe : $mid_y}] $xop_stripe
    via2 $f(5) $mid_y

    # Join the switch gates to the group's enable
    via1 $g(2) [expr {$tie_gate + 0.05}]
    via1 $g(2) [expr {$switch_gate + 0.05}]
    line $g(2) [expr {$tie_gate + 0.05}] [expr {$switch_gate + 0.05}]
    set enable_y [lindex $en_y $group]
    set pad [gate_pad $g(5) [expr {$xop_y + $xop_gate_y}] -1]
    via1 $g(5) $pad
    via1 $g(5) [expr {$switch_gate + 0.05}]
    line $g(5) [expr {$switch_gate + 0.05}] $enable_y
    via2 $g(5) $enable_y
    via3 $g(5) $enable_y

    if {!$host} {
        return
    }

    # Draw XGT, drain onto the Mp2 gate strip
    device sg13_hv_pmos XGT$side$group $g(4) $tie_y w 0.5 l 0.5 nf 1 topc 1 botc 0 ;# beside XTD, in the same well
    rect metal1 [expr {$f(4) - $stripe_half}] [expr {$gate_y - 0.05}] [expr {$f(4) + $stripe_half}] [expr {$tie_stripe}]
    via1 $f(5) $tie_stripe
    via1 $f(5) $land_y
    line $f(5) $land_y $tie_stripe

    # Draw XGM, drain onto XGT's
    device sg13_hv_nmos XGM$side$group $g(4) $switch_y w 1 l 0.5 nf 1 topc 1 botc 0 ;# source under XOP's drain, on mid
    via1 $f(4) $switch_stripe
    via1 $f(4) $tie_stripe
    line $f(4) $tie_stripe $switch_stripe
    via1 $f(5) $switch_stripe
}

# Draw the cell
load gursk_fres
set count [llength $columns]
set width [expr {$count * $pitch}]
set index 0
foreach unit $columns {
    puts "gursk_fres: column $index [join $unit { }]"
    column $index {*}$unit [expr {$index in $hosts}]
    incr index
}

# Draw the rails and the vdd well
tie hvpsd hvpsc 0.3 $vss_y [expr {$width - 0.3}]
rect nwell -0.4 $vdd_well_bottom [expr {$width + 0.4}] $vdd_well_top
tie hvnsd hvnsc 0.3 $vdd_y [expr {$width - 0.3}]

# Draw the tracks
set x1 0
set x2 $width
track $vbn_y $x1 $x2
foreach {side y} $side_track {
    track $y $x1 $x2
}
for {set line_index 0} {$line_index < 6} {incr line_index} {
    track [expr {$dgate_y0 + $dgate_pitch * $line_index}] $x1 $x2
}
track $mid_y $x1 $x2
foreach y $en_y {
    track $y $x1 $x2 metal4
}
track $vbp_y $x1 $x2

# Label the ports
proc port_label {name layer x y} {
    box values [format %.3f [expr {$x - 0.1}]] [format %.3f [expr {$y - 0.1}]] [format %.3f [expr {$x + 0.1}]] [format %.3f [expr {$y + 0.1}]]
    label $name c $layer
}
port_label a metal3 0.2 [dict get $side_track A]
port_label b metal3 0.2 [dict get $side_track B]
port_label vbp metal3 0.2 $vbp_y
port_label vbn metal3 0.2 $vbn_y
foreach y $en_y name {en0 en1 en2} {
    port_label $name metal4 0.2 $y
}
port_label vdd metal1 0.5 $vdd_y
port_label vss metal1 0.5 $vss_y
port makeall

# Write the cell and its GDS
writeall force gursk_fres {*}[cellname list children gursk_fres]
gds write gursk_fres
puts "gursk_fres: written"
quit -noprompt
