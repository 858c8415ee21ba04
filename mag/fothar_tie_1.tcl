source ../tcl/draw.tcl

set width 1.92
draw::begin fothar_tie_1 $width
draw::frame $width 1.75 3 4

# DEVICES
# Each strip holds a diode and an output device with their sources in the
# middle. The two gate columns run from the NMOS strip up through the PMOS
# strip.
set nmos [draw::strip n 0.30 0.48 0.6 {{c NL} {g 0.13} {c VSS} {g 0.13} {c LO}}]
set pmos [draw::strip p 0.30 2.40 0.9 {{c HI} {g 0.13} {c VDD} {g 0.13} {c NH}}]
foreach key {g0 g1} {
    lassign [dict get $nmos $key] left right
    draw::rect poly $left 1.08 $right 2.40
}

# The PMOS strip runs out to 0.13 from both edges, and its ends stand 0.12
# above and below it, so that the implant keeps the gates' full band at the
# edge and meets any neighbour's without a notch.
draw::rect pdiff 0.13 2.28 0.30 3.42
draw::rect pdiff 1.62 2.28 1.79 3.42

# RAILS
draw::column $nmos c1 0 1.06
draw::column $pmos c1 2.42 3.78

# DIODE NODES
lassign [dict get $nmos c0] left right
draw::polycontact [draw::middle $nmos g0] 1.40
draw::rect metal1 $left 0.50 $right 1.555
draw::rect metal1 $left 1.245 [expr {[draw::middle $nmos g0] + 0.15}] 1.555

lassign [dict get $pmos c2] left right
draw::polycontact [draw::middle $pmos g1] 2.08
draw::rect metal1 $left 1.925 $right 3.28
draw::rect metal1 [expr {[draw::middle $pmos g1] - 0.15}] 1.925 $right 2.235

# OUTPUTS
# Each output column is widened to 0.29 um, so that a Via1 lands anywhere
# along it.
set hi [draw::middle $pmos c0]
set lo [draw::middle $nmos c2]
draw::rect metal1 [expr {$hi - 0.145}] 1.74 [expr {$hi + 0.145}] 3.28
draw::rect metal1 [expr {$lo - 0.145}] 0.50 [expr {$lo + 0.145}] 1.74
draw::pin HI metal1 [expr {$hi - 0.145}] 1.74 [expr {$hi + 0.145}] 3.28 1 signal output
draw::pin LO metal1 [expr {$lo - 0.145}] 0.50 [expr {$lo + 0.145}] 1.74 2 signal output

draw::finish fothar_tie_1
