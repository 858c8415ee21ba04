source ../tcl/draw.tcl

set width 20.64
draw::begin fothar_mcml_fanout2_1 $width
draw::frame $width 3.25 9 10

# M2 TRACKS
set track_t1 0.62
set track_t2 1.27
set track_source 0.73
set track_drain 1.20
set track_qn_loads 2.52
set track_qn 2.75
set track_q 3.17

proc wire {y x1 x2} {
    draw::rect metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.105}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.105}]
}

proc riser {x y1 y2} {
    draw::rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.105}] \
        [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.105}]
}

# A poly contact above a clamp gate, with Metal1 up to the VDD rail.
proc clamp_gate {places x} {
    lassign [dict get $places g0] gate_left gate_right
    draw::rect poly $gate_left 0.98 $gate_right 1.15
    draw::rect poly [expr {min($x - 0.15, $gate_left)}] 1.15 [expr {max($x + 0.15, $gate_right)}] 1.45
    draw::rect polycont [expr {$x - 0.08}] 1.22 [expr {$x + 0.08}] 1.38
    draw::rect metal1 [expr {$x - 0.08}] 1.17 [expr {$x + 0.08}] 3.56
}

# TAILS
# The two tails share the VSS contact between them.
set tails [draw::strip n 0.55 0.48 2.0 {
    {c VSS} {g 1.0} {c T1} {g 1.0} {c VSS} {g 1.0} {c T1} {g 1.0} {c VSS}
    {g 1.0} {c T2} {g 1.0} {c VSS} {g 1.0} {c T2} {g 1.0} {c VSS}}]
foreach key {c0 c2 c4 c6 c8} {
    draw::column $tails $key 0 2.46
}
foreach key {c1 c3 c5 c7} {
    draw::column $tails $key 0.50 2.46
}
foreach key {c1 c3} {
    draw::via [draw::middle $tails $key] $track_t1
}
foreach key {c5 c7} {
    draw::via [draw::middle $tails $key] $track_t2
}
foreach key {g0 g1 g2 g3 g4 g5 g6 g7} {
    set bias($key) [draw::gatecontact [dict get $tails $key] 2.48]
}
set vbn_left [expr {[lindex $bias(g0) 0] - 0.15}]
set vbn_right [expr {[lindex $bias(g7) 0] + 0.15}]
draw::rect metal1 $vbn_left 2.645 $vbn_right 2.955

# OUTPUT PAIRS
# The second pair is the first one mirrored, so that QA and QA_N each drive
# one outer and one inner gate and the two Y_N drains face each other. Every
# gate pad spans both tracks, so the two load nodes carry the same Metal1.
set pair1 [draw::strip n [expr {[dict get $tails end] + 0.21}] 0.48 2.0 \
    {{c Y1} {g 0.13} {c T1} {g 0.13} {c Y1_N}}]
set pair2 [draw::strip n [expr {[dict get $pair1 end] + 0.21}] 0.48 2.0 \
    {{c Y2_N} {g 0.13} {c T2} {g 0.13} {c Y2}}]
foreach pair [list $pair1 $pair2] track [list $track_t1 $track_t2] gates {{g1 g0} {g0 g1}} {
    foreach key {c0 c1 c2} {
        draw::column $pair $key 0.50 2.46
    }
    draw::via [draw::middle $pair c1] $track
    foreach key $gates track [list $track_q $track_qn] {
        lassign [draw::gatecontact [dict get $pair $key] 2.48] x y
        draw::rect metal1 [expr {$x - 0.15}] 2.645 [expr {$x + 0.15}] 3.275
        draw::via $x $track
    }
}
wire $track_t1 [draw::middle $tails c1] [draw::middle $pair1 c1]
wire $track_t2 [draw::middle $tails c5] [draw::middle $pair2 c1]

# RECEIVER PAIR AND CLAMPS
# Mirrored about the receiver's centre: A_N's devices on the left, A's on
# the right, the clamps outermost. The pair devices are three 1 um fingers,
# low enough for the loads to stand above them, and each clamp is a narrow
# device on the end contact of its pair device.
set left [expr {[dict get $pair2 end] + 0.33}]
set clamp_an [draw::narrow n $left 0.73 0.5 {{c A_N} {g 0.13} {c QA_N}}]
set cross_an [draw::strip n [expr {[lindex [dict get $clamp_an c1] 0] - 0.07}] 0.48 1.0 \
    {{c QA_N} {g 0.13} {c A_N} {g 0.13} {c QA_N} {g 0.13} {c A_N}}]
set cross_a [draw::strip n [expr {[dict get $cross_an end] + 0.21}] 0.48 1.0 \
    {{c A} {g 0.13} {c QA} {g 0.13} {c A} {g 0.13} {c QA}}]
set clamp_a [draw::narrow n [expr {[lindex [dict get $cross_a c3] 0] - 0.07}] 0.73 0.5 \
    {{c QA} {g 0.13} {c A}}]
set right [dict get $clamp_a end]
set centre [expr {($left + $right) / 2.0}]

foreach places [list $cross_an $cross_a] {
    foreach key {c0 c1 c2 c3} {
        draw::column $places $key 0.50 1.46
    }
}
# Clamp end contacts, padded to the least Metal1 area
foreach {places key} [list $clamp_an c0 $clamp_a c1] {
    set x [draw::middle $places $key]
    draw::rect metal1 [expr {$x - 0.145}] 0.55 [expr {$x + 0.145}] 0.91
}

# Sources
foreach {places key} [list $clamp_an c0 $cross_an c1 $cross_an c3 $cross_a c0 $cross_a c2 $clamp_a c1] {
    draw::via [draw::middle $places $key] $track_source
}
wire $track_source [draw::middle $clamp_an c0] [draw::middle $cross_an c3]
wire $track_source [draw::middle $cross_a c0] [draw::middle $clamp_a c1]

# Clamp gates
clamp_gate $clamp_an [expr {$left + 0.30}]
clamp_gate $clamp_a [expr {$right - 0.30}]

# LOADS
set loads [draw::strip p [expr {$centre - 1.82}] 2.30 1.0 {
    {c QA} {g 0.2} {c VDD} {g 0.2} {c QA} {g 0.13} {c VDD}
    {g 0.13} {c QA_N} {g 0.2} {c VDD} {g 0.2} {c QA_N}}]
foreach key {c1 c3 c5} {
    draw::column $loads $key 2.32 3.56
}
foreach key {c0 c2 c4 c6} {
    draw::column $loads $key 1.64 3.28
}

# LOAD NODES
# Under each half of the loads, one poly bar joins the diode gates to the
# gates of the pair device on that side, and one contact takes it to the
# drains.
foreach cross [list $cross_an $cross_a] diodes {{g0 g1} {g4 g5}} drains {{c0 c2} {c4 c6}} contact {g0 g5} {
    draw::rect poly [lindex [dict get $cross g0] 0] 1.57 [lindex [dict get $cross g2] 1] 1.72
    foreach key $diodes {
        lassign [dict get $loads $key] gate_left gate_right
        draw::rect poly $gate_left 1.72 $gate_right 2.30
    }
    set x [draw::middle $loads $contact]
    draw::rect poly [expr {$x - 0.15}] 1.57 [expr {$x + 0.15}] 1.87
    draw::rect polycont [expr {$x - 0.08}] 1.64 [expr {$x + 0.08}] 1.80
    lassign $drains first last
    draw::rect metal1 [lindex [dict get $loads $first] 0] 1.64 [lindex [dict get $loads $last] 1] 1.80
}

# VBP
draw::rect poly [lindex [dict get $loads g2] 0] 1.91 [lindex [dict get $loads g3] 1] 2.21
draw::rect polycont [expr {$centre - 0.08}] 1.98 [expr {$centre + 0.08}] 2.14
set vbp [list [expr {$centre - 0.23}] 1.64 [expr {$centre + 0.23}] 2.14]
draw::rect metal1 {*}$vbp

# CROSS-COUPLING
# Each half's pair device takes its gates from the loads above it and sends
# its drains to the loads of the other half: they leave on Metal2 round the
# outer end of the loads and run back over them. QA_N drops to a lower track
# over the loads, away from QA, and stops a Metal2 space short of the QA
# riser, which leaves the two nodes about the same length of Metal2.
set outer_left [expr {$left + 0.15}]
set outer_right [expr {$right - 0.15}]
foreach key {c0 c2} {
    draw::via [draw::middle $cross_an $key] $track_drain
}
foreach key {c1 c3} {
    draw::via [draw::middle $cross_a $key] $track_drain
}
wire $track_drain $outer_left [draw::middle $cross_an c2]
wire $track_drain [draw::middle $cross_a c1] $outer_right
riser $outer_left $track_drain $track_qn
riser $outer_right $track_drain $track_q
foreach key {c0 c2} {
    draw::via [draw::middle $loads $key] $track_q
}
foreach key {c4 c6} {
    draw::via [draw::middle $loads $key] $track_qn_loads
}
wire $track_q [draw::middle $pair1 g1] $outer_right
draw::rect metal2 [expr {[draw::middle $pair1 g0] - 0.145}] [expr {$track_qn - 0.105}] \
    [expr {$outer_left + 0.1}] [expr {$track_qn + 0.105}]
draw::rect metal2 [expr {$outer_left - 0.1}] [expr {$track_qn_loads - 0.105}] \
    [expr {$outer_right - 0.31}] [expr {$track_qn_loads + 0.105}]

# WELL
draw::rect nwell [expr {$left - 0.02}] 1.99 [expr {$width + 0.24}] 3.78

# OUTPUT LANDINGS
foreach {places key} [list $pair1 c0 $pair1 c2 $pair2 c0 $pair2 c2] {
    draw::landing [draw::middle $places $key] 2.00 0.29 0.50
}

# PINS
foreach {name places key number} [list A $cross_a c0 1 A_N $cross_an c3 2] {
    lassign [dict get $places $key] x1 x2
    draw::pin $name metal1 $x1 0.86 $x2 1.46 $number
}
foreach {name places key number} [list Y1 $pair1 c0 3 Y1_N $pair1 c2 4 Y2 $pair2 c2 5 Y2_N $pair2 c0 6] {
    lassign [dict get $places $key] x1 x2
    draw::pin $name metal1 $x1 0.50 $x2 2.46 $number signal output
}
draw::pin VBN metal1 $vbn_left 2.645 $vbn_right 2.955 7
draw::pin VBP metal1 {*}$vbp 8

draw::finish fothar_mcml_fanout2_1
