source ../tcl/draw.tcl
source ../tcl/mcml.tcl

set width 59.04
draw::begin fothar_mcml_dff_1 $width
draw::frame $width 3.25 9 10

# CLOCK AND BIAS TRACKS
# QC, QC_N, VBP and VBN pass over a latch whose every Metal2 track is taken,
# so they run on Metal3 and drop to Metal2 only where they land. VBP on
# Metal2 would run beside M's exit alone and load M with 2 fF more than M_N,
# and VBP on Metal3 next to QC_N loaded it with 7 fF more than QC.
set track_qc 0.62
set track_qc_n 1.46
set track_vbp 2.80
set track_vbn 3.22

proc via2 {x y} {
    draw::rect metal2 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
    draw::rect metal3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# A Via3 on a Metal3 track and a Metal4 strap down to a Via4 under a
# Metal5 pad of least area centred at pad, on a Metal4 track of the block.
proc landing5 {x y pad} {
    draw::rect metal3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    draw::rect metal4 [expr {$x - 0.145}] [expr {min($y - 0.15, $pad - 0.26)}] \
        [expr {$x + 0.145}] [expr {max($y + 0.15, $pad + 0.26)}]
    draw::rect via4 [expr {$x - 0.10}] [expr {$pad - 0.10}] [expr {$x + 0.10}] [expr {$pad + 0.10}]
    draw::rect metal5 [expr {$x - 0.145}] [expr {$pad - 0.26}] [expr {$x + 0.145}] [expr {$pad + 0.26}]
}

proc track3 {y x1 x2} {
    draw::rect metal3 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.105}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.105}]
}

proc drop3 {x y1 y2} {
    draw::rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# LATCH
# The load nodes X (left) and X_N (right) are mirror images about the axis.
# The row holds the tracking and hold pairs, 1.5 um each: sources span at
# both ends and centre in the middle, the tracking gates outside and the
# hold gates inside. spanning and centre are the Metal2 tracks that take the
# two source nets to the clock devices. X leaves on track_bias from its row
# contact and X_N on track_upper_n from its hold gate, so the two outputs
# start 0.26 um apart. Returns the places the top level wires to.
proc latch_half {axis side} {
    global track_cross_n track_cross track_vbp

    # VBP contact on the triode gate, down to the VBP track
    draw::polycontact [at $axis $side 1.48] 2.895
    mirrored metal1 $axis $side 1.40 1.775 1.56 2.895
    via_at $axis $side 1.48 $track_cross
    via2 [at $axis $side 1.48] $track_cross
    drop3 [at $axis $side 1.48] $track_cross $track_vbp

    # Triode load, turned, its gate joined to the VBP contact
    draw::stack p [leftmost $axis $side 1.79 2.79] 2.49 1.0 {{c X} {g 0.13} {c VDD}}
    mirrored metal1 $axis $side 1.81 2.56 2.77 2.72
    mirrored metal1 $axis $side 1.81 3.07 2.77 3.56

    # Load node strap, from the row track up to the triode
    mirrored metal1 $axis $side 2.21 1.355 2.37 2.72
    via_at $axis $side 2.29 $track_cross_n
    mirrored metal1 $axis $side 2.21 1.90 3.86 2.06

    # Diode load, gate bar below it on the load node
    draw::strip p [leftmost $axis $side 3.05 4.51] 2.30 1.0 \
        {{c VDD} {g 0.2} {c X} {g 0.2} {c VDD}}
    mirrored poly $axis $side 3.39 1.83 4.17 2.13
    mirrored polycont $axis $side 3.70 1.90 3.86 2.06
    mirrored metal1 $axis $side 3.70 1.85 3.86 3.28
    mirrored metal1 $axis $side 3.12 2.32 3.28 3.56
    mirrored metal1 $axis $side 4.28 2.32 4.44 3.56

    mirrored nwell $axis $side 1.48 1.99 4.82 3.78
}

proc latch {axis spanning centre} {
    global track_cross_n track_bias track_upper_n track_upper

    latch_half $axis -1
    latch_half $axis 1

    # Tracking and hold pairs
    set row [draw::strip n [expr {$axis - 1.17}] 0.48 1.5 {
        {c S} {g 0.13} {c X} {g 0.13} {c C} {g 0.13} {c X_N} {g 0.13} {c S}}]
    foreach key {c0 c2 c3 c4} {
        draw::column $row $key 0.50 1.96
    }
    draw::column $row c1 0.50 2.445
    draw::via [draw::middle $row c0] $spanning
    draw::via [draw::middle $row c4] $spanning
    draw::via [draw::middle $row c2] $centre

    # The hold gates cross: X_N's gate is contacted high, X's low, so that
    # the X column can climb to its gate's track between them.
    foreach key {g0 g1 g2 g3} y {2.85 2.85 2.36 2.36} {
        lassign [dict get $row $key] left right
        set x($key) [expr {($left + $right) / 2.0}]
        draw::rect poly $left 1.98 $right $y
        draw::polycontact $x($key) $y
    }
    draw::via $x(g0) $track_upper_n
    draw::via $x(g1) $track_upper_n
    draw::via $x(g2) $track_bias
    draw::rect metal1 [expr {$x(g3) - 0.08}] 2.36 [expr {$x(g3) + 0.08}] $track_upper
    draw::via $x(g3) $track_upper

    # Load nodes to the row
    set x_x [draw::middle $row c1]
    set x_x_n [draw::middle $row c3]
    draw::via $x_x $track_cross_n
    draw::via $x_x_n $track_cross_n
    draw::via $x_x $track_bias
    track $track_cross_n [at $axis -1 2.29] $x_x
    track $track_cross_n $x_x_n [at $axis 1 2.29]
    via_at $axis 1 3.78 $track_upper_n

    return [dict create t_n $x(g0) x_n $x(g1) t $x(g3) x $x_x \
        spanning [draw::middle $row c0] centre [draw::middle $row c2]]
}

# VBN strap over a tail's gates, taken up to VBN's Metal3 track at its
# middle. Returns the span of the strap.
proc tail_bias {strip keys} {
    global track_vbn
    foreach key $keys {
        set bias($key) [draw::gatecontact [dict get $strip $key] 2.48]
    }
    set vbn [list [expr {[lindex $bias([lindex $keys 0]) 0] - 0.15}] \
        [expr {[lindex $bias([lindex $keys end]) 0] + 0.15}]]
    draw::rect metal1 [lindex $vbn 0] 2.645 [lindex $vbn 1] 2.955
    set x [expr {([lindex $vbn 0] + [lindex $vbn 1]) / 2.0}]
    draw::rect metal1 [expr {$x - 0.145}] 2.80 [expr {$x + 0.145}] $track_vbn
    draw::via $x $track_vbn
    via2 $x $track_vbn
    return $vbn
}

# CLOCK PAIR AND TAIL
# One strip: the clock device on the spanning net (near end), the four
# 2 / 1 tail fingers, and the clock device on the centre net (far end). Each
# clock gate is taken by poly past the end of the strip, where its Metal1
# can come down to a free track. Returns the near and far landings and the
# span of the VBN strap.
proc clock_tail {start} {
    global track_tail track_s1 track_cross_n track_qc track_qc_n track_vbn
    set strip [draw::strip n $start 0.48 2.0 {
        {c N} {g 0.13} {c T} {g 1.0} {c VSS} {g 1.0} {c T} {g 1.0} {c VSS} {g 1.0} {c T}
        {g 0.13} {c F}}]
    foreach key {c0 c1 c3 c5 c6} {
        draw::column $strip $key 0.50 2.46
    }
    foreach key {c2 c4} {
        draw::column $strip $key 0 2.46
    }
    draw::via [draw::middle $strip c0] $track_tail
    draw::via [draw::middle $strip c6] $track_s1
    foreach key {c1 c3 c5} {
        draw::via [draw::middle $strip $key] $track_cross_n
    }
    track $track_cross_n [draw::middle $strip c1] [draw::middle $strip c5]

    # Tail bias
    set vbn [tail_bias $strip {g1 g2 g3 g4}]
    set x_vbn [expr {([lindex $vbn 0] + [lindex $vbn 1]) / 2.0}]

    # Clock gates
    set near [expr {$start - 0.255}]
    set far [expr {[dict get $strip end] + 0.255}]
    lassign [dict get $strip g0] left right
    draw::rect poly [expr {$near - 0.15}] 2.65 $right 2.95
    lassign [dict get $strip g5] left right
    draw::rect poly $left 2.65 [expr {$far + 0.15}] 2.95
    foreach x [list $near $far] y [list $track_cross_n $track_qc] {
        draw::polycontact $x 2.80
        draw::rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] 2.80
        draw::via $x $y
        via2 $x $y
    }

    return [dict create near $near far $far vbn $vbn x_vbn $x_vbn \
        first [draw::middle $strip c0] last [draw::middle $strip c6] end [dict get $strip end]]
}

# RECEIVER OF D
set axis_d 3.695
lassign [receiver $axis_d -1] pin_d pin_dn turn_qd turn_qd_n drop_d
riser $turn_qd $track_cross $track_upper
riser $turn_qd_n $track_cross_n $track_upper_n

# MASTER
set axis_m [expr {$axis_d + 8.99}]
set master [latch $axis_m $track_tail $track_s1]
set clock_m [clock_tail [expr {$axis_m + 5.13}]]
track $track_tail [dict get $master spanning] [dict get $clock_m first]
track $track_s1 [dict get $master centre] [dict get $clock_m last]
track $track_upper $turn_qd [dict get $master t]
track $track_upper_n $turn_qd_n [dict get $master t_n]

# M climbs to the slave's tracking gate track past the master's tail.
set riser_m [expr {[dict get $clock_m far] + 0.475}]
riser $riser_m $track_bias $track_upper
track $track_bias [dict get $master x] $riser_m

# SLAVE
set axis_s [expr {$riser_m + 4.765}]
set slave [latch $axis_s $track_s1 $track_tail]
set clock_s [clock_tail [expr {$axis_s + 5.13}]]
track $track_s1 [dict get $slave spanning] [dict get $clock_s last]
track $track_tail [dict get $slave centre] [dict get $clock_s first]
track $track_upper $riser_m [dict get $slave t]
track $track_upper_n [dict get $master x_n] [dict get $slave t_n]

set riser_s [expr {[dict get $clock_s far] + 0.475}]
riser $riser_s $track_bias $track_upper
track $track_bias [dict get $slave x] $riser_s

# OUTPUT PAIR
set pair [draw::strip n [expr {$riser_s + 0.255}] 0.48 2.0 \
    {{c Q_N} {g 0.13} {c TO} {g 0.13} {c Q}}]
foreach key {c0 c1 c2} {
    draw::column $pair $key 0.50 2.46
}
lassign [draw::gatecontact [dict get $pair g0] 2.48] x_s
lassign [draw::gatecontact [dict get $pair g1] 2.48] x_s_n
draw::rect metal1 [expr {$x_s - 0.145}] 2.80 [expr {$x_s + 0.145}] $track_upper
draw::via $x_s $track_upper
draw::via $x_s_n $track_upper_n
track $track_upper $riser_s $x_s
track $track_upper_n [dict get $slave x_n] $x_s_n

# OUTPUT TAIL
set tail [draw::strip n [expr {[dict get $pair end] + 0.21}] 0.48 2.0 {
    {c TO} {g 1.0} {c VSS} {g 1.0} {c TO} {g 1.0} {c VSS} {g 1.0} {c TO}}]
foreach key {c0 c2 c4} {
    draw::column $tail $key 0.50 2.46
    draw::via [draw::middle $tail $key] $track_tail
}
foreach key {c1 c3} {
    draw::column $tail $key 0 2.46
}
draw::via [draw::middle $pair c1] $track_tail
track $track_tail [draw::middle $pair c1] [draw::middle $tail c4]
set vbn_o [tail_bias $tail {g0 g1 g2 g3}]
set x_vbn_o [expr {([lindex $vbn_o 0] + [lindex $vbn_o 1]) / 2.0}]

# RECEIVER OF CLK
set axis_c [expr {$width - 3.695}]
if {[dict get $tail end] > $axis_c - 4.48} {
    error "output tail reaches the well of the CLK receiver"
}
lassign [receiver $axis_c 1] pin_c pin_cn turn_qc turn_qc_n drop_c

# CLOCK AND BIAS WIRES
# QC is taken up beside its turn, clear of the via of QC_N.
set tap_qc [expr {$axis_c - 3.40}]
via2 $tap_qc $track_cross
drop3 $tap_qc $track_cross $track_qc
track3 $track_qc $tap_qc [dict get $clock_m far]
via2 $turn_qc_n $track_cross_n
track3 $track_qc_n $turn_qc_n [dict get $clock_m near]
track3 $track_vbn [dict get $clock_m x_vbn] $x_vbn_o
foreach x [list $drop_d $drop_c] {
    via2 $x $track_cross
    drop3 $x $track_cross $track_vbp
}
track3 $track_vbp $drop_d $drop_c

# OUTPUT LANDINGS
# Between the Metal3 of QC and QC_N, so that a router's Via2 fits too
draw::landing [draw::middle $pair c0] 1.185 0.29 0.50
draw::landing [draw::middle $pair c2] 1.185 0.29 0.50

# PINS
set number 1
foreach {name x} [list D $pin_d D_N $pin_dn CLK $pin_c CLK_N $pin_cn] {
    draw::pin $name metal1 [expr {$x - 0.08}] 0.44 [expr {$x + 0.08}] 1.16 $number
    incr number
}
foreach {name key} {Q c2 Q_N c0} {
    set x [draw::middle $pair $key]
    draw::pin $name metal1 [expr {$x - 0.08}] 0.50 [expr {$x + 0.08}] 2.46 $number signal output
    incr number
}

# BIAS LANDINGS
# VBN and VBP are pins on Metal5 pads over their Metal3 tracks, which the
# abstract makes OBS. With the whole tracks as pins OpenROAD's pin access
# took minutes for each orientation, and with Metal4 pads still half a
# minute (design notes, Pin landings).
# Every pad keeps 0.21 um from the Metal5 that the block's power grid
# stacks 0.31 um either side of a rail, in N and FS rows alike, so VBN's pad
# sits below its track: on the track it touched that stack and shorted VBN
# to VDD (design review, D64).
set x_vbn 34.56
set x_vbp 29.76
set pad_vbn 2.95
landing5 $x_vbn $track_vbn $pad_vbn
landing5 $x_vbp $track_vbp $track_vbp
draw::pin VBN metal5 [expr {$x_vbn - 0.145}] [expr {$pad_vbn - 0.26}] [expr {$x_vbn + 0.145}] [expr {$pad_vbn + 0.26}] 7
draw::pin VBP metal5 [expr {$x_vbp - 0.145}] [expr {$track_vbp - 0.26}] [expr {$x_vbp + 0.145}] [expr {$track_vbp + 0.26}] 8

draw::finish fothar_mcml_dff_1
