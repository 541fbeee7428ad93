# gursk gain stage layout

# Gain-cell PMOS fingers, shared by xmpa, xmpb, xmpd and xmpi
set width 7.5
set length 1
set pitch 1.38

# Finger counts, each row with one dummy at each end
set diode_fingers 80
set diode_pattern AADAADADAADAA
set group_fingers 6
set mpb_fingers 20
set mpi_fingers 14

# NMOS, per finger
set mn1_width 4
set mn1_length 1
set mn1_fingers 2
set mnl_width 5.45
set mnl_length 4

# PMOS finger geometry from the device origin, as the kit's mos_draw gives it for w 7.5, l 1
# Every gate has contacts at both ends. Without the bottom ones the p+ implant stops short
# of the gate ends (pSD.i1).
set stripe_half 0.13
set stripe_top 3.68
set pad_half 0.48
set pad_bottom 3.89
set pad_top 4.05
set ring_inner 4.26
set ring_gap 0.43
set well_margin 1.28
set well_half_height 5.11

# NMOS geometry from the device origin
set mn1_pad 2.22
set mn1_ring 2.59
set mn1_half 2.35
set mnl_stripe 2.19
set mnl_stripe_top 2.655
set mnl_pad_half 1.98
set mnl_pad_bottom 2.865
set mnl_pad_top 3.025
set mnl_ring 3.315
set mnl_half 3.16

# Floor plan
# Wells of different nets need 1.8 um of p-well between them (NW.b1).
set well_gap 2.0
set row_gap 2.0
set nmos_gap 2.0
set upper_y [expr {2 * $well_half_height + $row_gap}]
set bus_y -5.9

# Metal2 tracks over each row, from the row centre
set track_half 0.5
set track_low -2.3
set track_mid 0
set track_high 2.3
set via_half 0.35
set strip_half 0.25
set strap_half 0.4

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its origin at x y
# The generator puts the corner of the device at the box, and every device here is
# symmetric about its origin, so the new instance is moved by the centre of its box.
proc device {type name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$type $name guard 1 gate_ring 0 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    lassign [box values] x1 y1 x2 y2
    set dx [format %.3f [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [format %.3f [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}

proc pmos {name fingers x y} {
    global width length
    device sg13_hv_pmos $name $x $y w $width l $length nf $fingers conn_gates 0
}

proc stripe_x {x fingers stripe} {
    global pitch
    return [expr {$x + ($stripe - $fingers / 2.0) * $pitch}]
}

proc finger_x {x fingers finger} {
    global pitch
    return [expr {[stripe_x $x $fingers $finger] + $pitch / 2.0}]
}

proc well_half {fingers} {
    global pitch well_margin
    return [expr {$fingers / 2.0 * $pitch + $well_margin}]
}

# Via1 from a source or drain stripe to a track
proc stripe_via {x y} {
    global via_half
    rect via1 [expr {$x - 0.1}] [expr {$y - $via_half}] [expr {$x + 0.1}] [expr {$y + $via_half}]
}

# Via1 on a gate pad, with the pad widened to enclose it
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {x1 x2 y} {
    global track_half
    rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
}

# Metal3 strap between two metal2 lines at one x
proc strap {x y1 y2} {
    global strap_half
    rect metal3 [expr {$x - $strap_half}] [expr {$y1 - 0.3}] [expr {$x + $strap_half}] [expr {$y2 + 0.3}]
    foreach y [list $y1 $y2] {
        rect via2 [expr {$x - 0.35}] [expr {$y - 0.1}] [expr {$x + 0.35}] [expr {$y + 0.1}]
    }
}

# Metal2 landing on an NMOS drain stripe, returns the height for the strap
proc drain_landing {x} {
    rect via1 [expr {$x - 0.1}] -1.4 [expr {$x + 0.1}] -0.7
    rect metal2 [expr {$x - 0.4}] -1.6 [expr {$x + 0.4}] 0.8
    return 0.4
}

# Tie the gates on both sides of a drain stripe to it
proc diode_bridge {x y} {
    global pitch pad_half pad_bottom pad_top stripe_half stripe_top
    set reach [expr {$pitch / 2.0 - $pad_half}]
    rect metal1 [expr {$x - $reach}] [expr {$y + $pad_bottom}] [expr {$x + $reach}] [expr {$y + $pad_top}]
    rect metal1 [expr {$x - $stripe_half}] [expr {$y + $stripe_top}] [expr {$x + $stripe_half}] [expr {$y + $pad_top}]
}

# Metal1 across the gap from an outer stripe to the guard ring beside it
proc ring_tie {x y side} {
    global stripe_half ring_gap
    set inner [expr {$x + $side * $stripe_half}]
    set outer [expr {$x + $side * $ring_gap}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.5}] [expr {max($inner, $outer)}] [expr {$y + 0.5}]
}

# Tie the end dummies' gates and outer stripes to the well ring
proc tie_dummies {x y fingers} {
    global pad_half pad_top ring_inner
    foreach finger [list 0 [expr {$fingers - 1}]] stripe [list 0 $fingers] side {-1 1} {
        set gate [finger_x $x $fingers $finger]
        rect metal1 [expr {$gate - $pad_half}] [expr {$y + $pad_top}] [expr {$gate + $pad_half}] [expr {$y + $ring_inner}]
        ring_tie [stripe_x $x $fingers $stripe] $y $side
    }
}

proc is_source {stripe fingers} {
    return [expr {$stripe % 2 == 1 || $stripe == 0 || $stripe == $fingers}]
}

load gursk_gain
puts "gursk_gain: diode row"

# Diode loads xmpa (A) and xmpd (D) in the vdd well, lower row
# The 54:24 fingers go as 9:4 groups of six, ordered about the row centre, so both
# devices share one centroid. Odd stripes and both end stripes are vdd, even ones drains.
pmos diodes $diode_fingers 0 0
tie_dummies 0 0 $diode_fingers
set lower_vdd $track_low
set lower_z $track_mid
set lower_y $track_high
for {set stripe 0} {$stripe <= $diode_fingers} {incr stripe} {
    set x [stripe_x 0 $diode_fingers $stripe]
    if {[is_source $stripe $diode_fingers]} {
        stripe_via $x $lower_vdd
        continue
    }
    set group [expr {($stripe - 2) / $group_fingers}]
    if {[string index $diode_pattern $group] eq "A"} {
        stripe_via $x $lower_y
    } else {
        stripe_via $x $lower_z
    }
    diode_bridge $x 0
}
set lower_end [expr {[stripe_x 0 $diode_fingers $diode_fingers] + 0.3}]
foreach y [list $lower_vdd $lower_z $lower_y] {
    track -$lower_end $lower_end $y
}

puts "gursk_gain: upper row"

# xmpb in y wells and xmpi in z wells, upper row
# Three xmpb pieces of 18 fingers and two xmpi pieces of 12 alternate about the centre
# of the diode row. Each piece has a well of its own net, so the well gaps break the row.
set mpb_half [well_half $mpb_fingers]
set mpi_half [well_half $mpi_fingers]
set mpi_offset [expr {$mpb_half + $well_gap + $mpi_half}]
set mpb_offset [expr {$mpi_offset + $mpi_half + $well_gap + $mpb_half}]
set upper_y_track [expr {$upper_y + $track_low}]
set upper_z_track [expr {$upper_y + $track_mid}]
set upper_out_track [expr {$upper_y + $track_high}]
set x1_strip [expr {$upper_y + ($pad_bottom + $pad_top) / 2.0}]

foreach name {mpb_left mpb_middle mpb_right} x [list -$mpb_offset 0 $mpb_offset] {
    pmos $name $mpb_fingers $x $upper_y
    tie_dummies $x $upper_y $mpb_fingers
    for {set stripe 0} {$stripe <= $mpb_fingers} {incr stripe} {
        set stripe_at [stripe_x $x $mpb_fingers $stripe]
        if {[is_source $stripe $mpb_fingers]} {
            stripe_via $stripe_at $upper_y_track
        } else {
            diode_bridge $stripe_at $upper_y
            gate_via $stripe_at $x1_strip
        }
    }
}

foreach name {mpi_left mpi_right} x [list -$mpi_offset $mpi_offset] {
    pmos $name $mpi_fingers $x $upper_y
    tie_dummies $x $upper_y $mpi_fingers
    for {set stripe 0} {$stripe <= $mpi_fingers} {incr stripe} {
        set stripe_at [stripe_x $x $mpi_fingers $stripe]
        if {[is_source $stripe $mpi_fingers]} {
            stripe_via $stripe_at $upper_z_track
        } else {
            stripe_via $stripe_at $upper_out_track
        }
    }
    for {set finger 1} {$finger < $mpi_fingers - 1} {incr finger} {
        gate_via [finger_x $x $mpi_fingers $finger] $x1_strip
    }
}

set upper_end [expr {[stripe_x $mpb_offset $mpb_fingers $mpb_fingers] + 0.3}]
foreach y [list $upper_y_track $upper_z_track $upper_out_track] {
    track -$upper_end $upper_end $y
}
rect metal2 -$upper_end [expr {$x1_strip - $strip_half}] $upper_end [expr {$x1_strip + $strip_half}]

# Join the rows' y and z tracks in the well gaps of the upper row
# Each strap sits midway between two diode-row stripes, clear of their vias.
foreach side {-1 1} {
    set inner_gap [expr {$side * ($mpb_half + $well_gap / 2.0)}]
    set outer_gap [expr {$side * ($mpi_offset + $mpi_half + $well_gap / 2.0)}]
    strap [expr {(floor($inner_gap / $pitch) + 0.5) * $pitch}] $lower_y $upper_y_track
    strap [expr {(floor($outer_gap / $pitch) + 0.5) * $pitch}] $lower_z $upper_z_track
}

puts "gursk_gain: nmos"

# xmn1, left of the diode row, in the room that the longer upper row leaves
# The middle stripe is the drain, which keeps x1 small.
set diode_half [well_half $diode_fingers]
set mn1_x [expr {-$diode_half - $nmos_gap - $mn1_half}]
device sg13_hv_nmos mn1 $mn1_x 0 w $mn1_width l $mn1_length nf $mn1_fingers conn_gates 1
foreach side {-1 1} {
    ring_tie [expr {$mn1_x + $side * $pitch}] 0 $side
}
strap $mn1_x [drain_landing $mn1_x] $x1_strip
gate_via $mn1_x $mn1_pad
set cell_left [expr {-$mpb_offset - $mpb_half}]
rect metal2 $cell_left [expr {$mn1_pad - $strip_half}] [expr {$mn1_x + 0.2}] [expr {$mn1_pad + $strip_half}]

# xmnl, right of the diode row
set mnl_x [expr {$diode_half + $nmos_gap + $mnl_half}]
device sg13_hv_nmos mnl $mnl_x 0 w $mnl_width l $mnl_length nf 1
set drain [expr {$mnl_x - $mnl_stripe}]
rect metal1 [expr {$drain - $stripe_half}] $mnl_stripe_top [expr {$drain + $stripe_half}] $mnl_pad_top
rect metal1 [expr {$drain - $stripe_half}] $mnl_pad_bottom [expr {$mnl_x - $mnl_pad_half}] $mnl_pad_top
ring_tie [expr {$mnl_x + $mnl_stripe}] 0 1
strap $drain [drain_landing $drain] $upper_out_track

# Ground bus under the diode row, joining both substrate rings
# Each drop is under 1 um wide, so that the ring beside the bottom gate contacts stays a
# narrow line, for which 0.21 um of space is enough (M1.e).
set bus_bottom [expr {$bus_y - 0.3}]
set bus_top [expr {$bus_y + 0.3}]
rect metal1 [expr {$mn1_x - 0.4}] $bus_bottom [expr {$mn1_x + 0.4}] -$mn1_ring
rect metal1 [expr {$mnl_x - 0.4}] $bus_bottom [expr {$mnl_x + 0.4}] -$mnl_ring
rect metal1 [expr {$mn1_x - 0.4}] $bus_bottom [expr {$mnl_x + 0.4}] $bus_top

# Ports
box $cell_left [expr {$mn1_pad - $strip_half}] [expr {$cell_left + 0.5}] [expr {$mn1_pad + $strip_half}]
label in c metal2
box [expr {$upper_end - 0.5}] [expr {$upper_out_track - $track_half}] $upper_end [expr {$upper_out_track + $track_half}]
label out c metal2
box [expr {$lower_end - 0.5}] [expr {$lower_vdd - $track_half}] $lower_end [expr {$lower_vdd + $track_half}]
label vdd c metal2
box [expr {$mnl_x - 0.4}] $bus_bottom [expr {$mnl_x + 0.4}] $bus_top
label vss c metal1
port makeall

select top cell
puts "gursk_gain: [box width] x [box height] um"
writeall force
gds write gursk_gain
quit -noprompt
