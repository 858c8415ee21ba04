source ../tcl/draw.tcl
source ../tcl/mcml.tcl

set width 26.40
draw::begin fothar_mcml_and2_1 $width
draw::frame $width 3.25 9 10

# RECEIVER OF A
set axis_a 3.695
lassign [receiver $axis_a -1] pin_a pin_an turn_qa turn_qa_n drop_a

# UPPER AND LOWER PAIRS
# The pair gates are contacted at two heights, so that QA and QB come in on
# track_upper and QA_N and QB_N on track_upper_n without crossing.
set tree [draw::strip n [expr {$axis_a + 4.48}] 0.48 2.0 {
    {c Y_N} {g 0.13} {c S1} {g 0.13} {c Y} {g 0.13} {c S2} {g 0.13} {c T} {g 0.13} {c S1}}]
foreach key {c0 c1 c2 c3 c4 c5} {
    draw::column $tree $key 0.50 2.46
}
set x_qa [tree_gate $tree g0 $track_upper]
set x_qa_n [tree_gate $tree g1 $track_upper_n]
set x_qb_n [tree_gate $tree g3 $track_upper_n]
set x_qb [tree_gate $tree g4 $track_upper]

# The added device's gate is tied high to VDD.
lassign [draw::gatecontact [dict get $tree g2] 2.48] x y
draw::rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] 3.56

set x_y_n [draw::middle $tree c0]
set x_s1 [draw::middle $tree c1]
set x_y [draw::middle $tree c2]
set x_t [draw::middle $tree c4]
set x_s1b [draw::middle $tree c5]
draw::via $x_s1 $track_s1
draw::via $x_s1b $track_s1
track $track_s1 $x_s1 $x_s1b

# RECEIVER OF B
# The receiver of B mirrors that of A about the added device.
set axis_b [expr {2 * [draw::middle $tree g2] - $axis_a}]
lassign [receiver $axis_b 1] pin_b pin_bn turn_qb turn_qb_n drop_b

# LOAD NODES TO THE TREE
foreach {turn turn_n x x_n} [list $turn_qa $turn_qa_n $x_qa $x_qa_n $turn_qb $turn_qb_n $x_qb $x_qb_n] {
    riser $turn $track_cross $track_upper
    riser $turn_n $track_cross_n $track_upper_n
    draw::via $x $track_upper
    draw::via $x_n $track_upper_n
    track $track_upper $turn $x
    track $track_upper_n $turn_n $x_n
}

# VBP over the tree
track $track_cross $drop_a $drop_b

# TAIL
set vbn [tail $x_t $axis_b]

# OUTPUT LANDINGS
# Y_N's pad lies below the tree's S1 track, Y's between VBP and the gate track.
draw::landing $x_y_n 0.80 0.29 0.50
draw::landing $x_y 2.34 0.50 0.29

# PINS
gate_pins [list A $pin_a A_N $pin_an B $pin_b B_N $pin_bn] $x_y $x_y_n $vbn $axis_a

draw::finish fothar_mcml_and2_1
