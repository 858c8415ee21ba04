source ../tcl/draw.tcl

set width 13.44
draw::begin fothar_mcml_and2_1 $width
draw::frame $width 3.25 9 10

# M2 BARS
set bar_yn 0.62
set bar_t 1.05
set bar_y 1.48
set bar_s1 1.91
proc bar {y x1 x2} {
    draw::rect metal2 [expr {$x1 - 0.145}] [expr {$y - 0.105}] [expr {$x2 + 0.145}] [expr {$y + 0.105}]
}

# UPPER AND LOWER PAIRS
set pairs [draw::strip n 0.55 0.48 2.0 {
    {c Y_N} {g 0.13} {c S1} {g 0.13} {c Y} {g 0.13} {c S2} {g 0.13} {c T} {g 0.13} {c S1}}]
foreach key {c0 c1 c2 c3 c4 c5} {
    draw::column $pairs $key 0.50 2.46
}
set x_yn [draw::middle $pairs c0]
set x_s1 [draw::middle $pairs c1]
set x_y [draw::middle $pairs c2]
set x_t [draw::middle $pairs c4]
set x_s1b [draw::middle $pairs c5]
draw::via $x_yn $bar_yn
draw::via $x_y $bar_y
draw::via $x_t $bar_t
draw::via $x_s1 $bar_s1
draw::via $x_s1b $bar_s1
set pin_a [draw::gatecontact [dict get $pairs g0] 2.48]
set pin_an [draw::gatecontact [dict get $pairs g1] 2.48]
set tie_high [draw::gatecontact [dict get $pairs g2] 2.48]
set pin_bn [draw::gatecontact [dict get $pairs g3] 2.48]
set pin_b [draw::gatecontact [dict get $pairs g4] 2.48]

# The added device's gate is tied high to VDD.
lassign $tie_high x y
draw::rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] 3.56

# TAIL
set tail [draw::strip n [expr {[dict get $pairs end] + 0.21}] 0.48 2.0 {
    {c T} {g 1.0} {c VSS} {g 1.0} {c T} {g 1.0} {c VSS} {g 1.0} {c T}}]
foreach key {c0 c2 c4} {
    draw::column $tail $key 0.50 2.46
    draw::via [draw::middle $tail $key] $bar_t
}
foreach key {c1 c3} {
    draw::column $tail $key 0 2.46
}
foreach key {g0 g1 g2 g3} {
    set bias($key) [draw::gatecontact [dict get $tail $key] 2.48]
}
draw::rect metal1 [expr {[lindex $bias(g0) 0] - 0.15}] 2.645 [expr {[lindex $bias(g3) 0] + 0.15}] 2.955

# DIODE LOADS
set well_left [expr {[dict get $tail end] + 0.31}]
set diodes [draw::strip p [expr {$well_left + 0.31}] 1.30 2.0 {
    {c Y} {g 0.2} {c VDD} {g 0.2} {c Y_N}}]
set x_diode_y [draw::middle $diodes c0]
set x_diode_yn [draw::middle $diodes c2]
draw::column $diodes c1 1.32 3.56
lassign [draw::gatecontact [dict get $diodes g0] 1.30 -1] x y
draw::rect metal1 [expr {$x_diode_y - 0.08}] [expr {$y - 0.155}] $x [expr {$y + 0.155}]
draw::rect metal1 [expr {$x_diode_y - 0.08}] [expr {$y - 0.155}] [expr {$x_diode_y + 0.08}] 3.28
draw::via $x_diode_y $bar_y
lassign [draw::gatecontact [dict get $diodes g1] 1.30 -1] x y
draw::rect metal1 [expr {$x - 0.15}] [expr {$bar_yn - 0.105}] [expr {$x_diode_yn + 0.145}] [expr {$y + 0.155}]
draw::rect metal1 [expr {$x_diode_yn - 0.08}] [expr {$bar_yn - 0.105}] [expr {$x_diode_yn + 0.08}] 3.28
draw::via $x_diode_yn $bar_yn

# TRIODE LOADS
# The last diffusion sits 0.13 from the edge, so its pSD reaches 0.05 past
# the edge and merges with the pSD that kit cells carry over their own edge.
set triode [draw::strip p [expr {$width - 0.13 - 1.32}] 2.30 1.0 {
    {c Y} {g 0.13} {c VDD} {g 0.13} {c Y_N}}]
# Square the end of the diffusion, so its pSD has no step at the cell edge
# for a neighbour's pSD to leave a notch against.
lassign [dict get $triode c2] left right
draw::rect pdiff [expr {$left + 0.05}] 2.18 [expr {$right + 0.07}] 3.42
set x_triode_y [draw::middle $triode c0]
set x_triode_yn [draw::middle $triode c2]
draw::column $triode c0 2.32 3.28
draw::column $triode c2 2.32 3.28
draw::column $triode c1 2.32 3.56
draw::via $x_triode_y 2.60
draw::via $x_triode_yn 2.60
draw::rect metal2 [expr {$x_triode_y - 0.1}] $bar_y [expr {$x_triode_y + 0.1}] 2.60
draw::rect metal2 [expr {$x_triode_yn - 0.1}] $bar_yn [expr {$x_triode_yn + 0.1}] 2.60
set load0 [draw::gatecontact [dict get $triode g0] 2.30 -1]
set load1 [draw::gatecontact [dict get $triode g1] 2.30 -1]
draw::rect metal1 [expr {[lindex $load0 0] - 0.15}] 1.825 [expr {[lindex $load1 0] + 0.15}] 2.135

# WELL
draw::rect nwell $well_left 0.99 [expr {[dict get $diodes end] + 0.31}] 3.78
draw::rect nwell [expr {[dict get $diodes end] - 0.1}] 1.75 [expr {$width + 0.24}] 3.78

# ROUTING
bar $bar_yn $x_yn $x_triode_yn
bar $bar_t $x_t [draw::middle $tail c4]
bar $bar_y $x_y $x_triode_y
bar $bar_s1 $x_s1 $x_s1b

# PINS
foreach {name place number} [list A $pin_a 1 A_N $pin_an 2 B $pin_b 3 B_N $pin_bn 4] {
    lassign $place x y
    draw::pin $name metal1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}] $number
}
draw::pin Y metal1 [expr {$x_y - 0.08}] 0.47 [expr {$x_y + 0.08}] 2.33 5 signal output
draw::pin Y_N metal1 [expr {$x_yn - 0.08}] 0.47 [expr {$x_yn + 0.08}] 2.33 6 signal output
draw::pin VBN metal1 [expr {[lindex $bias(g0) 0] - 0.15}] 2.645 [expr {[lindex $bias(g3) 0] + 0.15}] 2.955 7
draw::pin VBP metal1 [expr {[lindex $load0 0] - 0.15}] 1.825 [expr {[lindex $load1 0] + 0.15}] 2.135 8

draw::finish fothar_mcml_and2_1
