source ../tcl/draw.tcl

set width 66.24
draw::begin fothar_mcml_bias_1 $width
draw::frame $width 3.39 5 6

# Full-height NMOS rows take their gates above the channel and PMOS rows
# below it, so that every source column runs straight to its rail. Bars of
# Metal1 longer than 1 um keep 0.22 from a rail (M1.e), hence 3.34 and 0.44.
# The amplifier tail, low in the row, takes its gate below at tail_bar.
set nmos_top 3.02
set nmos_bar 3.26
set column_top 3.00
set bar_top 3.34
set tail_bar 0.48

# Metal2 tracks
set track1 0.505
set track2 0.925
set track3 1.345
set track4 1.765
set track5 2.185
set track6 2.605

# Metal1 from a contact column down to the VSS rail or up to the VDD rail.
proc to_vss {places key top} {
    draw::column $places $key 0 $top
}

proc to_vdd {places key bottom} {
    draw::column $places $key $bottom 3.60
}

# Metal1 over a gate of 0.5 or more, from its contact at bar to a via at y.
proc gate_via {places key bar y} {
    set x [draw::middle $places $key]
    draw::rect metal1 [expr {$x - 0.14}] [expr {min($bar - 0.08, $y - 0.105)}] \
        [expr {$x + 0.14}] [expr {max($bar + 0.08, $y + 0.105)}]
    draw::via $x $y
}

# Metal2 along a track from x1 to x2, and across tracks from y1 to y2.
proc wire {y x1 x2} {
    draw::rect metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

proc riser {x y1 y2} {
    draw::rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.105}] \
        [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.105}]
}

# Metal1 over a contact row of draw::stack on a strip at x, 1.0 wide.
proc row {x places key} {
    lassign [dict get $places $key] bottom top
    draw::rect metal1 [expr {$x + 0.02}] $bottom [expr {$x + 0.98}] $top
}

# Poly from each gate of a PMOS row down to a bar at y.
proc gates_to_bar {places y} {
    dict for {key span} $places {
        if {[string match g* $key]} {
            draw::rect poly [lindex $span 0] $y [lindex $span 1] 3.0
        }
    }
}

# The routing grid's x nearest to x.
proc on_grid {x} {
    return [expr {round($x / 0.48) * 0.48}]
}

# REFERENCE RESISTOR
# Four rows of 12.25 um in series fill the height between the ties: a body
# keeps 0.4 from any diffusion, and the rows may sit a poly space apart.
set heads {}
foreach row {0 1 2 3} {
    lappend heads [draw::resistor 1.03 [expr {0.67 + 0.68 * $row}] 12.25]
}
lassign [lindex $heads 0] left y0 right
lassign [lindex $heads 1] left y1
lassign [lindex $heads 2] left y2
lassign [lindex $heads 3] left y3

# Series joins
draw::rect metal1 [expr {$left - 0.13}] [expr {$y0 - 0.08}] [expr {$left + 0.13}] [expr {$y1 + 0.08}]
draw::rect metal1 [expr {$right - 0.13}] [expr {$y1 - 0.08}] [expr {$right + 0.13}] [expr {$y2 + 0.08}]
draw::rect metal1 [expr {$left - 0.13}] [expr {$y2 - 0.08}] [expr {$left + 0.13}] [expr {$y3 + 0.08}]

# VDD end and VREF end
draw::rect metal1 [expr {$right - 0.13}] [expr {$y3 - 0.08}] [expr {$right + 0.13}] 3.60
draw::rect metal1 [expr {$right - 0.145}] [expr {$track2 - 0.105}] [expr {$right + 0.145}] [expr {$track2 + 0.22}]
draw::via $right $track2
riser $right $track2 $track6
set vref_start $right

# MIRROR OUTPUTS
# RT and RC sink the resistor's current; N3 and N3C copy it into VBO.
set sink [draw::strip n 14.40 [expr {$nmos_top - 1.6}] 1.6 \
    {{c VSS} {g 1} {c RC} {g 0.13} {c VREF} {g 0.13} {c RC} {g 1} {c VSS} {g 1} {s} {g 0.13} {c VBO}}]
set column_bottom [expr {$nmos_top - 1.6 + 0.02}]
to_vss $sink c0 $column_top
to_vss $sink c4 $column_top
draw::column $sink c1 0.44 $column_top
draw::column $sink c3 0.44 $column_top
draw::column $sink c2 $column_bottom $column_top
draw::column $sink c5 $column_bottom $bar_top

# RC node under the row
draw::rect metal1 [lindex [dict get $sink c1] 0] 0.44 [lindex [dict get $sink c3] 1] 0.60

# VBO gates above the row
foreach key {g0 g3 g4} {
    draw::gatepad $sink $key $nmos_top [draw::middle $sink $key] $nmos_bar
}
draw::rect metal1 [expr {[draw::middle $sink g0] - 0.13}] [expr {$bar_top - 0.16}] \
    [lindex [dict get $sink c5] 1] $bar_top

# VCAS gates below the row
set below [expr {$nmos_top - 1.6 - 0.24}]
draw::rect poly [lindex [dict get $sink g1] 0] [expr {$below - 0.15}] \
    [lindex [dict get $sink g2] 1] [expr {$below + 0.15}]
draw::slimcontact [draw::middle $sink c2] $below
draw::rect poly [lindex [dict get $sink g5] 0] [expr {$below - 0.15}] \
    [expr {[draw::middle $sink c5] + 0.15}] [expr {$below + 0.15}]
draw::slimcontact [draw::middle $sink c5] $below
foreach key {c2 c5} {
    set x [draw::middle $sink $key]
    draw::rect metal1 [expr {$x - 0.13}] $track2 [expr {$x + 0.13}] [expr {$below + 0.08}]
    draw::via $x $track2
}
set vcas_start [draw::middle $sink c2]

draw::via [draw::middle $sink c2] $track6
set vbo_start [draw::middle $sink c5]
draw::via $vbo_start $track5

# REFERENCE MIRRORS
# Every PMOS sits in the upper band of the template, with its diffusion ending
# 3.30 up, so the N-well stays under 3 um tall and the kit derives no nBuLay.
# P4, P1 and P3 are two strips on the IREF bar; P5 and P2 are two strips of
# the same form, each drain between its two fingers, on the ITAIL bar.
set mirror 20.85
set pmos_top 3.30
set mirror_bar 1.79
set p2_width 1.325
set p4 [draw::strip p $mirror [expr {$pmos_top - 0.5}] 0.5 {{c VCAS} {g 2} {c VDD}}]
set pa [draw::strip p [expr {[dict get $p4 end] + 0.21}] [expr {$pmos_top - 1.0}] 1.0 \
    {{c VDD} {g 2} {c IREF} {g 2} {c VDD} {g 2} {c VBO} {g 2} {c VDD}}]
set p5 [draw::strip p [expr {[dict get $pa end] + 0.21}] [expr {$pmos_top - 1.0}] 1.0 \
    {{c VDD} {g 2} {c ITAIL} {g 2} {c VDD}}]
set p2 [draw::strip p [expr {[dict get $p5 end] + 0.21}] [expr {$pmos_top - $p2_width}] $p2_width \
    {{c VDD} {g 2} {c VBN} {g 2} {c VDD}}]
set mirror_end [dict get $p2 end]
draw::rect nwell [expr {$mirror - 0.31}] [expr {$pmos_top - $p2_width - 0.31}] [expr {$mirror_end + 0.31}] 3.39

to_vdd $p4 c1 [expr {$pmos_top - 0.48}]
foreach key {c0 c2 c4} {
    to_vdd $pa $key [expr {$pmos_top - 0.98}]
}
foreach key {c0 c2} {
    to_vdd $p5 $key [expr {$pmos_top - 0.98}]
    to_vdd $p2 $key [expr {$pmos_top - $p2_width + 0.02}]
}

# Poly bar at y from left to right over the gates of the rows, with the
# diode's slim contact on contact c1 of the diode row and the pin over it.
proc mirror_bar {rows left right diode y name number} {
    foreach places $rows {
        gates_to_bar $places $y
    }
    draw::rect poly $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    set x [draw::middle $diode c1]
    draw::slimcontact $x $y
    draw::column $diode c1 [expr {$y - 0.08}] [expr {$::pmos_top - 0.02}]
    draw::rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    draw::pin $name metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}] $number
}

# IREF BAR AND PIN
mirror_bar [list $p4 $pa] [lindex [dict get $p4 g0] 0] [lindex [dict get $pa g3] 1] $pa $mirror_bar IREF 1

# ITAIL BAR AND PIN
# The bar sits 0.035 below the IREF bar, so that it keeps 0.07 from P2's
# drain diffusion, which reaches lower than P5's (Gat.d).
set tail_mirror_bar [expr {$pmos_top - $p2_width - 0.07 - 0.15}]
mirror_bar [list $p5 $p2] [lindex [dict get $p5 g0] 0] [lindex [dict get $p2 g1] 1] $p5 $tail_mirror_bar ITAIL 2

# VBO to the sink and the amplifier tail
set vbo_end [draw::middle $pa c3]
draw::column $pa c3 [expr {$track2 - 0.105}] [expr {$pmos_top - 0.02}]
draw::via $vbo_end $track5
draw::via $vbo_end $track2
wire $track5 $vbo_start $vbo_end

# CASCODE BIAS
# NC lies under P4, so one Metal1 column joins their VCAS drains.
set nc [draw::narrow n $mirror 0.58 0.2 {{c VCAS} {g 3} {c VSS}}]
lassign [dict get $nc c1] vss_left vss_right
draw::rect metal1 [expr {$vss_left - 0.05}] 0.50 [expr {$vss_right + 0.05}] 0.66
draw::rect metal1 $vss_left 0 $vss_right 0.66

set x [expr {[lindex [dict get $nc g0] 0] + 0.33}]
draw::gatepad $nc g0 0.68 $x 0.92
lassign [dict get $nc c0] vcas_left vcas_right
draw::rect metal1 [expr {$vcas_left - 0.05}] 0.50 [expr {$vcas_right + 0.05}] 0.66
draw::rect metal1 $vcas_left 0.50 $vcas_right [expr {$pmos_top - 0.02}]
draw::rect metal1 $vcas_left 0.84 [expr {$x + 0.13}] 1.00
draw::via $x $track2
wire $track2 $vcas_start $x

# VBN AND REPLICA TAIL
# The replica is half a gate: two tail fingers and half-width devices.
set tail [draw::strip n [expr {$mirror_end + 0.62}] [expr {$nmos_top - 2.0}] 2.0 \
    {{c VBN} {g 1} {c VSS} {g 1} {c QT} {g 1} {c VSS}}]
set column_bottom [expr {$nmos_top - 2.0 + 0.02}]
draw::column $tail c0 $column_bottom $bar_top
foreach key {c1 c3} {
    to_vss $tail $key $column_top
}
draw::column $tail c2 $column_bottom $column_top
foreach key {g0 g1 g2} {
    draw::gatepad $tail $key $nmos_top [draw::middle $tail $key] $nmos_bar
}
draw::rect metal1 [lindex [dict get $tail c0] 0] [expr {$bar_top - 0.16}] \
    [expr {[draw::middle $tail g2] + 0.13}] $bar_top
set x [on_grid [draw::middle $tail g1]]
draw::pin VBN metal1 [expr {$x - 0.15}] [expr {$bar_top - 0.30}] [expr {$x + 0.15}] $bar_top 3 signal output

# P2 drain to N2
set vbn_low 1.22
draw::column $p2 c1 $vbn_low [expr {$pmos_top - 0.02}]
draw::rect metal1 [lindex [dict get $p2 c1] 0] $vbn_low [lindex [dict get $tail c0] 1] [expr {$vbn_low + 0.16}]

set qt_start [draw::middle $tail c2]
draw::via $qt_start $track3

# LOAD REPLICA
# QL and QU copy a gate's stacked input pair, and QX the receiver's pair
# device and clamp above it. QX is wider than QU, so the diffusion they share
# widens 0.07 clear of QU's end cap (Gat.d) and 0.23 before QX's gate (Act.c).
set replica [draw::strip n [expr {[dict get $tail end] + 0.21}] [expr {$nmos_top - 1.0}] 1.0 \
    {{c QT} {g 0.13} {s} {g 0.13}}]
set step [expr {[dict get $replica end] + 0.07}]
set qx_left [expr {$step + 0.23}]
set qx_bottom [expr {$nmos_top - 1.75}]
draw::rect ndiff [dict get $replica end] [expr {$nmos_top - 1.0}] $qx_left $nmos_top
draw::rect ndiff $step $qx_bottom $qx_left $nmos_top
set qx [draw::strip n $qx_left $qx_bottom 1.75 {{g 0.13} {c VR}}]
draw::column $replica c0 [expr {$track3 - 0.105}] $column_top
draw::column $qx c0 [expr {$qx_bottom + 0.02}] $column_top

# Gates on VDD
lassign [dict get $replica g0] ql_left
set qx_right [lindex [dict get $qx g0] 1]
draw::rect poly $ql_left [expr {$nmos_top + 0.07}] $qx_right [expr {$nmos_bar + 0.15}]
set x [expr {($ql_left + $qx_right) / 2.0}]
draw::slimcontact $x $nmos_bar
draw::rect metal1 [expr {$x - 0.13}] [expr {$nmos_bar - 0.08}] [expr {$x + 0.13}] 3.60

set qt_end [draw::middle $replica c0]
draw::via $qt_end $track3
wire $track3 $qt_start $qt_end
set vr_start [draw::middle $qx c0]
draw::via $vr_start $track4

# LOAD AMPLIFIER INPUT PAIR
set pair [draw::strip n [expr {[dict get $qx end] + 0.22}] [expr {$nmos_top - 2.0}] 2.0 \
    {{c OM1} {g 0.5} {c OS} {g 0.5} {c OM2}}]
foreach key {c0 c1 c2} {
    draw::column $pair $key $column_bottom $column_top
}
draw::gatepad $pair g0 $nmos_top [draw::middle $pair g0] $nmos_bar
draw::gatepad $pair g1 $nmos_top [draw::middle $pair g1] $nmos_bar
gate_via $pair g0 $nmos_bar $track6
gate_via $pair g1 $nmos_bar $track4
wire $track6 $vref_start [draw::middle $pair g0]

set os_start [draw::middle $pair c1]
draw::via $os_start $track3
set om1_start [draw::middle $pair c0]
draw::via $om1_start $track5

# LOAD AMPLIFIER LOADS AND TAIL
# These devices lie across the row, so that their gates are contacted at the
# ends and the channel between NMOS and PMOS holds only the drain straps.
set loads [expr {[dict get $pair end] + 0.93}]
draw::rect nwell [expr {$loads - 0.31}] 1.85 [expr {$loads + 5.33}] 3.39

set oe [draw::stack p $loads 2.16 1.0 {{c OM2} {g 0.5} {c VDD}}]
set of [draw::stack p [expr {$loads + 1.21}] 2.16 1.0 {{c VBP} {g 0.5} {c VDD}}]
set od [draw::stack p [expr {$loads + 2.81}] 2.16 1.0 {{c NM} {g 0.5} {c VDD}}]
set oc [draw::stack p [expr {$loads + 4.02}] 2.16 1.0 {{c OM1} {g 0.5} {c VDD}}]
set oh [draw::stack n [expr {$loads + 1.21}] 0.36 1.0 {{c VSS} {g 0.5} {c VBP}}]
set og [draw::stack n [expr {$loads + 2.81}] 0.36 1.0 {{c VSS} {g 0.5} {c NM}}]
set ot [draw::strip n [expr {$loads - 0.72}] 0.72 0.8 {{c OS} {g 1} {c VSS}}]

foreach {x places} [list $loads $oe [expr {$loads + 1.21}] $of [expr {$loads + 2.81}] $od [expr {$loads + 4.02}] $oc] {
    row $x $places c0
    row $x $places c1
    draw::rect metal1 [expr {$x + 0.02}] 3.11 [expr {$x + 0.98}] 3.60
}
foreach {x places} [list [expr {$loads + 1.21}] $oh [expr {$loads + 2.81}] $og] {
    row $x $places c0
    row $x $places c1
    draw::rect metal1 [expr {$x + 0.02}] 0 [expr {$x + 0.98}] 0.59
}

# Gate bands
lassign [dict get $oe g0] band_bottom band_top
set y [expr {($band_bottom + $band_top) / 2.0}]
draw::rect poly [expr {$loads - 0.37}] $band_bottom [expr {$loads + 2.39}] $band_top
draw::slimcontact [expr {$loads - 0.22}] $y
draw::rect poly [expr {$loads + 2.63}] $band_bottom [expr {$loads + 5.39}] $band_top
draw::slimcontact [expr {$loads + 5.24}] $y
lassign [dict get $oh g0] band_bottom band_top
draw::rect poly [expr {$loads + 1.03}] $band_bottom [expr {$loads + 3.99}] $band_top
draw::slimcontact [expr {$loads + 2.51}] [expr {($band_bottom + $band_top) / 2.0}]

# OE and OC diodes
draw::rect metal1 [expr {$loads - 0.35}] 2.23 [expr {$loads - 0.09}] 2.83
draw::rect metal1 [expr {$loads - 0.35}] 2.23 [expr {$loads + 0.98}] 2.39
draw::rect metal1 [lindex [dict get $pair c2] 0] 2.67 [expr {$loads - 0.09}] 2.83
draw::rect metal1 [expr {$loads + 5.11}] 2.23 [expr {$loads + 5.37}] 2.83
draw::rect metal1 [expr {$loads + 4.04}] 2.23 [expr {$loads + 5.37}] 2.39
draw::via [expr {$loads + 4.51}] $track5
wire $track5 $om1_start [expr {$loads + 4.51}]

# Drain straps
draw::rect metal1 [expr {$loads + 1.51}] 1.31 [expr {$loads + 1.77}] 2.39
draw::rect metal1 [expr {$loads + 2.83}] 1.31 [expr {$loads + 3.09}] 2.39
draw::rect metal1 [expr {$loads + 2.38}] 0.87 [expr {$loads + 2.64}] 1.47
draw::rect metal1 [expr {$loads + 2.38}] 1.31 [expr {$loads + 2.83}] 1.47

# Amplifier tail
draw::column $ot c0 0.74 1.50
to_vss $ot c1 1.50
draw::gatepad $ot g0 0.72 [draw::middle $ot g0] $tail_bar
gate_via $ot g0 $tail_bar $track2
wire $track2 $vbo_end [draw::middle $ot g0]
draw::via [draw::middle $ot c0] $track3
wire $track3 $os_start [draw::middle $ot c0]

set vbp_start [expr {$loads + 1.64}]
draw::via $vbp_start $track3
riser $vbp_start $track1 $track3

# VBP LOAD AND COMPENSATION
# XCP is the 0.1 pF on VBP, and QP and QD are the replica's loads. QP's
# source is XCP's last contact, and their gates share one poly bar underneath.
# QD's VDD contact ends 0.13 from the edge, squared, as in the AND2. The well
# joins the amplifier's, so no notch is left between them.
set x [expr {$width - 0.13 - 6.42}]
set xcp [draw::strip p $x [expr {$pmos_top - 1.6}] 1.6 {{c VDD} {g 4} {c VDD}}]
set qp [draw::strip p [dict get $xcp end] [expr {$pmos_top - 0.5}] 0.5 {{s} {g 0.13} {c VR}}]
set qd [draw::strip p [expr {[dict get $qp end] + 0.21}] [expr {$pmos_top - 1.0}] 1.0 {{c VR} {g 0.2} {c VDD}}]
lassign [dict get $qd c1] left right
draw::rect pdiff [expr {$left + 0.05}] 2.18 [expr {$right + 0.07}] 3.42
draw::rect nwell [expr {$loads + 5.20}] [expr {$pmos_top - 1.6 - 0.31}] [expr {[dict get $xcp end] + 0.31}] 3.39
draw::rect nwell [dict get $xcp end] 1.75 [expr {$width + 0.24}] 3.39
to_vdd $xcp c0 [expr {$pmos_top - 1.58}]
to_vdd $xcp c1 [expr {$pmos_top - 1.58}]
to_vdd $qd c1 [expr {$pmos_top - 0.98}]

# VR node
set vr_end [draw::middle $qd c0]
lassign [draw::gatecontact [dict get $qd g0] [expr {$pmos_top - 1.0}] -1] x y
draw::column $qd c0 [expr {$track4 - 0.105}] [expr {$pmos_top - 0.02}]
draw::rect metal1 [lindex [dict get $qd c0] 0] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
draw::column $qp c0 [expr {$pmos_top - 0.48}] [expr {$pmos_top - 0.02}]
draw::rect metal1 [lindex [dict get $qp c0] 0] [expr {$pmos_top - 0.30}] \
    [lindex [dict get $qd c0] 1] [expr {$pmos_top - 0.14}]
draw::via $vr_end $track4
wire $track4 $vr_start $vr_end

# VBP bar, via and pin
set compensation_bar [expr {$pmos_top - 1.6 - 0.22}]
gates_to_bar $qp $compensation_bar
draw::rect poly [lindex [dict get $xcp g0] 0] [expr {$compensation_bar - 0.15}] \
    [lindex [dict get $qp g0] 1] [expr {$compensation_bar + 0.15}]
set x [on_grid [draw::middle $xcp g0]]
draw::slimcontact $x $compensation_bar
draw::rect metal1 [expr {$x - 0.15}] [expr {$track1 - 0.105}] [expr {$x + 0.15}] [expr {$compensation_bar + 0.16}]
draw::via $x $track1
wire $track1 $vbp_start $x
draw::pin VBP metal1 [expr {$x - 0.15}] [expr {$compensation_bar - 0.16}] [expr {$x + 0.15}] [expr {$compensation_bar + 0.16}] 4 signal output

draw::finish fothar_mcml_bias_1
