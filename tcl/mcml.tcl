# METAL2 TRACKS
set track_tail 0.62
set track_s1 1.04
set track_cross_n 1.46
set track_cross 1.88
set track_bias 2.34
set track_upper_n 2.80
set track_upper 3.22

# A receiver is drawn about its axis, each half as the mirror image of the
# other, so that its two load nodes get the same devices and wires. Places
# within a half are given as u, the distance from the axis.
proc at {axis side u} {
    return [expr {$axis + $side * $u}]
}

proc mirrored {layer axis side u1 y1 u2 y2} {
    set x1 [at $axis $side $u1]
    set x2 [at $axis $side $u2]
    draw::rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc leftmost {axis side u1 u2} {
    return [expr {min([at $axis $side $u1], [at $axis $side $u2])}]
}

proc via_at {axis side u y} {
    draw::via [at $axis $side $u] $y
}

proc track {y x1 x2} {
    draw::rect metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.105}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.105}]
}

# RECEIVER HALF
# The pair device XX (four 0.75 um fingers, sources outside) and the clamp XK
# lie low, the triode load XP and the diode load XD in the well above. XP and
# XK are turned, so that their current runs up the cell and the mirrored half
# keeps their orientation.
proc receiver_half {axis side} {
    # Pair device, its drain contacts kept clear of the source strap
    set left [leftmost $axis $side 0.105 2.445]
    set places [draw::walk $left {{c S} {g 0.13} {c Q} {g 0.13} {c S} {g 0.13} {c Q} {g 0.13} {c S}} 0.11]
    draw::rect ndiff $left 0.48 [expr {$left + 2.34}] 1.23
    foreach place $places {
        lassign $place kind from to cut
        if {$kind eq "g"} {
            draw::rect nmos $from 0.48 $to 1.23
            draw::rect poly $from 0.30 $to 0.48
            draw::rect poly $from 1.23 $to 1.31
        }
    }
    foreach u {0.255 1.275 2.295} {
        mirrored ndiffc $axis $side [expr {$u - 0.08}] 0.55 [expr {$u + 0.08}] 1.16
    }
    foreach u {0.765 1.785} {
        mirrored ndiffc $axis $side [expr {$u - 0.08}] 0.78 [expr {$u + 0.08}] 1.16
    }
    mirrored metal1 $axis $side 0.175 0.44 3.125 0.60

    # Pair gate bar, contacted next to the axis
    mirrored poly $axis $side 0.105 1.31 2.105 1.61
    mirrored polycont $axis $side 0.175 1.38 0.335 1.54
    mirrored metal1 $axis $side 0.11 1.355 0.40 1.985

    # Clamp, gate tied to VDD on its outer side
    draw::stack n [leftmost $axis $side 2.695 3.195] 0.48 0.5 {{c S} {g 0.13} {c Q}}
    mirrored poly $axis $side 3.265 0.735 3.565 1.035
    mirrored polycont $axis $side 3.335 0.805 3.495 0.965
    mirrored metal1 $axis $side 3.335 0.755 3.495 3.56

    # Load node strap
    mirrored metal1 $axis $side 0.685 1.16 0.845 2.72
    mirrored metal1 $axis $side 1.705 1.16 1.865 2.06
    mirrored metal1 $axis $side 2.755 1.06 2.915 3.28
    mirrored metal1 $axis $side 0.685 1.90 2.965 2.06

    # Diode load, gate bar below it on the load node
    draw::strip p [leftmost $axis $side 2.105 3.565] 2.30 1.0 \
        {{c VDD} {g 0.2} {c Q} {g 0.2} {c VDD}}
    mirrored poly $axis $side 2.445 1.83 3.225 2.13
    mirrored polycont $axis $side 2.755 1.90 2.915 2.06
    mirrored metal1 $axis $side 2.175 2.32 2.335 3.56
    # Square the outer end, as at a cell edge, in every half alike.
    mirrored pdiff $axis $side 3.385 2.18 3.565 3.42

    # Triode load, gate across the axis to the VBP contact
    draw::stack p [leftmost $axis $side 0.34 1.34] 2.49 1.0 {{c Q} {g 0.13} {c VDD}}
    mirrored poly $axis $side 0 2.83 0.34 2.96
    mirrored metal1 $axis $side 0.36 2.56 1.32 2.72
    mirrored metal1 $axis $side 0.36 3.07 1.32 3.56
}

# RECEIVER
# side points from the axis to the half of the true pin; the tree lies on the
# other side. The load node Q leaves on track_cross from the true half's
# inner node column and Q_N on track_cross_n from the other half's, and each
# passes the opposite pair gate on the way, so both take the same length of
# Metal2 and the same vias. Returns the pin columns, the x where each node
# turns up to the tree and the x where VBP comes down to track_cross.
proc receiver {axis side} {
    global width track_cross track_cross_n track_bias track_upper_n track_upper

    receiver_half $axis $side
    receiver_half $axis [expr {-$side}]
    # The well runs 0.31 short of the tree on both sides, so that each diode
    # load sees its edge equally far off, but no further than the kit's 0.24
    # past a cell edge.
    draw::rect nwell [expr {max($axis - 4.17, -0.24)}] 1.75 \
        [expr {min($axis + 4.17, $width + 0.24)}] 3.78
    set other [expr {-$side}]

    # VBP contact on the triode gates, its Metal1 taken up to 3.38 for the pin
    draw::rect poly [expr {$axis - 0.15}] 2.745 [expr {$axis + 0.15}] 3.045
    draw::rect polycont [expr {$axis - 0.08}] 2.815 [expr {$axis + 0.08}] 2.975
    draw::rect metal1 [expr {$axis - 0.08}] 2.765 [expr {$axis + 0.08}] 3.38
    draw::via $axis $track_upper_n

    # VBP leaves high over the other half, where Q's track runs beneath it,
    # then steps down across the turns, as long beside Q on track_cross as
    # beside Q_N on track_upper_n.
    set step [at $axis $other 3.22]
    set drop [at $axis $other 4.725]
    draw::rect metal2 [expr {$axis - 0.1}] $track_upper_n [expr {$axis + 0.1}] $track_upper
    track $track_upper $axis $step
    draw::rect metal2 [expr {$step - 0.1}] $track_bias [expr {$step + 0.1}] $track_upper
    track $track_bias $step $drop
    draw::rect metal2 [expr {$drop - 0.1}] $track_cross [expr {$drop + 0.1}] $track_bias

    # Cross coupling
    set turn [at $axis $other 3.82]
    set turn_n [at $axis $other 4.225]
    via_at $axis $side 0.765 $track_cross
    via_at $axis $other 0.255 $track_cross
    track $track_cross [at $axis $side 0.765] $turn
    via_at $axis $side 0.255 $track_cross_n
    via_at $axis $other 0.765 $track_cross_n
    track $track_cross_n [at $axis $side 0.255] $turn_n

    return [list [at $axis $side 0.255] [at $axis $other 0.255] $turn $turn_n $drop]
}

# Metal1 from a cross track up to the tree's gate track, with a via at each end.
proc riser {x y1 y2} {
    draw::via $x $y1
    draw::via $x $y2
    draw::rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# A gate contact with its poly taken up from the channel edge at 2.48.
proc tree_gate {places key y} {
    lassign [dict get $places $key] left right
    set x [expr {($left + $right) / 2.0}]
    draw::rect poly $left 2.48 $right $y
    draw::polycontact $x $y
    return $x
}

# TAIL
# Four 2 / 1 fingers at the right end of the cell, drains on T. Over the
# receiver of B the tail's wire climbs to track_s1, so that a via can land
# on the pad at the outer end of each of its input pins. Returns the span of
# the VBN strap.
proc tail {x_t axis_b} {
    global width track_tail track_s1
    set tail [draw::strip n [expr {$width - 0.55 - 5.82}] 0.48 2.0 {
        {c T} {g 1.0} {c VSS} {g 1.0} {c T} {g 1.0} {c VSS} {g 1.0} {c T}}]
    draw::via $x_t $track_tail
    foreach key {c0 c2 c4} {
        draw::column $tail $key 0.50 2.46
        draw::via [draw::middle $tail $key] $track_tail
    }
    foreach key {c1 c3} {
        draw::column $tail $key 0 2.46
    }
    foreach key {g0 g1 g2 g3} {
        set bias($key) [draw::gatecontact [dict get $tail $key] 2.48]
    }
    set vbn [list [expr {[lindex $bias(g0) 0] - 0.15}] [expr {[lindex $bias(g3) 0] + 0.15}]]
    draw::rect metal1 [lindex $vbn 0] 2.645 [lindex $vbn 1] 2.955

    set jog_left [expr {$axis_b - 3.675}]
    set jog_right [expr {$axis_b + 3.675}]
    track $track_tail $x_t $jog_left
    draw::rect metal2 [expr {$jog_left - 0.1}] $track_tail [expr {$jog_left + 0.1}] $track_s1
    track $track_s1 $jog_left $jog_right
    draw::rect metal2 [expr {$jog_right - 0.1}] $track_tail [expr {$jog_right + 0.1}] $track_s1
    track $track_tail $jog_right [draw::middle $tail c4]
    return $vbn
}

# PINS
# Each input pin is the inner source column of its pair device.
proc gate_pins {inputs x_y x_y_n vbn axis_a} {
    set number 1
    foreach {name x} $inputs {
        draw::pin $name metal1 [expr {$x - 0.08}] 0.44 [expr {$x + 0.08}] 1.16 $number
        incr number
    }
    draw::pin Y metal1 [expr {$x_y - 0.08}] 0.50 [expr {$x_y + 0.08}] 2.46 5 signal output
    draw::pin Y_N metal1 [expr {$x_y_n - 0.08}] 0.50 [expr {$x_y_n + 0.08}] 2.46 6 signal output
    draw::pin VBN metal1 [lindex $vbn 0] 2.645 [lindex $vbn 1] 2.955 7
    draw::pin VBP metal1 [expr {$axis_a - 0.08}] 2.98 [expr {$axis_a + 0.08}] 3.38 8
}
