namespace eval draw {
    variable grid 0.005
    variable height 3.78
    variable contact 0.16
    variable diff_cont 0.07
    variable gate_cont 0.11
    variable endcap 0.18
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Places of a row's items along its length, from start. Items are {c NET},
# a contacted source or drain; {s}, a shared diffusion without contact; and
# {g L}, a gate of length L. Each place is {kind from to} and, for a
# contact, also the start of its cut; gap is the contact's clearance to a
# gate.
proc draw::walk {start items gap} {
    variable contact
    variable diff_cont
    set places {}
    set cursor $start
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch -- [lindex $item 0] {
            c {
                set before [expr {$i == 0 ? $diff_cont : $gap}]
                set after [expr {$i == $count - 1 ? $diff_cont : $gap}]
                set cut [expr {$cursor + $before}]
                set end [expr {$cut + $contact + $after}]
                lappend places [list c $cursor $end $cut]
            }
            s {
                set end [expr {$cursor + 0.18}]
                lappend places [list s $cursor $end]
            }
            g {
                set end [expr {$cursor + [lindex $item 1]}]
                lappend places [list g $cursor $end]
            }
        }
        set cursor $end
    }
    return $places
}

# The dict that the row procs return: the span of each contact cut (c0,
# c1, ...) and of each gate (g0, g1, ...) along the row, and its end.
proc draw::named {places} {
    variable contact
    set named [dict create]
    set contacts 0
    set gates 0
    foreach place $places {
        lassign $place kind from to cut
        if {$kind eq "c"} {
            dict set named c$contacts [list $cut [expr {$cut + $contact}]]
            incr contacts
        } elseif {$kind eq "g"} {
            dict set named g$gates [list $from $to]
            incr gates
        }
    }
    dict set named end [lindex $places end 2]
    return $named
}

proc draw::layers {kind} {
    if {$kind eq "n"} {
        return {ndiff ndiffc nmos}
    }
    return {pdiff pdiffc pmos}
}

# A box given along and across a device line; a turned line swaps the axes.
proc draw::oriented {layer along1 across1 along2 across2 turned} {
    if {$turned} {
        rect $layer $across1 $along1 $across2 $along2
    } else {
        rect $layer $along1 $across1 $along2 $across2
    }
}

# A line of devices on one strip of diffusion w wide from across, running
# from along, with the gates across the strip.
proc draw::devices {kind along across w items turned} {
    variable contact
    variable diff_cont
    variable gate_cont
    variable endcap
    lassign [layers $kind] diff cont gate
    set top [expr {$across + $w}]
    set places [walk $along $items $gate_cont]
    foreach place $places {
        lassign $place type from to cut
        switch -- $type {
            c {
                oriented $diff $from $across $to $top $turned
                oriented $cont $cut [expr {$across + $diff_cont}] [expr {$cut + $contact}] [expr {$top - $diff_cont}] $turned
            }
            s {
                oriented $diff $from $across $to $top $turned
            }
            g {
                oriented $gate $from $across $to $top $turned
                oriented poly $from [expr {$across - $endcap}] $to $across $turned
                oriented poly $from $top $to [expr {$top + $endcap}] $turned
            }
        }
    }
    return [named $places]
}

# A row of devices on one strip of diffusion w wide from y, running right
# from x, with the gates upright.
proc draw::strip {kind x y w items} {
    return [devices $kind $x $y $w $items 0]
}

# A column of devices on one strip of diffusion w wide from x, running up
# from y: draw::strip turned a quarter, with the gates lying across it.
proc draw::stack {kind x y w items} {
    return [devices $kind $y $x $w $items 1]
}

# A narrow device row: diffusion w wide under the gates and 0.30 wide at
# the contacts, centred on yc. Contacts sit 0.14 from the gates, so the
# wide pad around each keeps 0.07 from the poly (Gat.d).
proc draw::narrow {kind x yc w items} {
    variable contact
    variable diff_cont
    variable endcap
    lassign [layers $kind] diff cont gate
    set y1 [expr {$yc - $w / 2.0}]
    set y2 [expr {$yc + $w / 2.0}]
    set places [walk $x $items 0.14]
    foreach place $places {
        lassign $place type from to cut
        switch -- $type {
            c {
                rect $diff [expr {$cut - $diff_cont}] [expr {$yc - 0.15}] [expr {$cut + $contact + $diff_cont}] [expr {$yc + 0.15}]
                rect $diff $from $y1 $to $y2
                rect $cont $cut [expr {$yc - 0.08}] [expr {$cut + $contact}] [expr {$yc + 0.08}]
            }
            s {
                rect $diff $from $y1 $to $y2
            }
            g {
                rect $gate $from $y1 $to $y2
                rect poly $from [expr {$y1 - $endcap}] $to $y1
                rect poly $from $y2 $to [expr {$y2 + $endcap}]
            }
        }
    }
    return [named $places]
}

# Metal1 over a contact column, from y1 to y2.
proc draw::column {places key y1 y2} {
    lassign [dict get $places $key] left right
    rect metal1 $left $y1 $right $y2
}

# A poly contact whose cut is centred at x, y, with Metal1 over it.
proc draw::polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}


# A Via1 centred at x, y, with Metal1 and Metal2 landing pads.
proc draw::via {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# A Via1 at x, y under a Metal2 pad w by h, on a Metal1 column too narrow
# for a via of its own. The pad gives a router a landing clear of the
# cell's Metal2 wiring, and is large enough for Metal2's least area.
proc draw::landing {x y w h} {
    via $x $y
    rect metal2 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A port label on a rectangle of metal.
proc draw::pin {name layer x1 y1 x2 y2 number {use signal} {direction input}} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $number
    port use $use
    port class $direction
    if {$use in {power ground}} {
        port shape abutment
    }
}

# Rails, ties and well of the single template, w microns wide. The rails and
# tie strips run to both cell edges, as in the kit's cells, so abutting cells
# merge them.
proc draw::frame {w nwell_bottom vdd_port vss_port {substrate_tie 1}} {
    variable height
    rect metal1 0 -0.22 $w 0.22
    rect metal1 0 [expr {$height - 0.22}] $w [expr {$height + 0.22}]
    if {$substrate_tie} {
        rect psubdiff 0 -0.15 $w 0.15
    }
    rect nsubdiff 0 [expr {$height - 0.15}] $w [expr {$height + 0.15}]
    for {set x 0.16} {$x + 0.16 <= $w} {set x [expr {$x + 0.48}]} {
        if {$substrate_tie} {
            rect psubdiffcont $x -0.08 [expr {$x + 0.16}] 0.08
        }
        rect nsubdiffcont $x [expr {$height - 0.08}] [expr {$x + 0.16}] [expr {$height + 0.08}]
    }
    rect nwell -0.24 $nwell_bottom [expr {$w + 0.24}] [expr {$height + 0.39}]
    pin VDD metal1 0 [expr {$height - 0.22}] $w [expr {$height + 0.22}] $vdd_port power inout
    pin VSS metal1 0 -0.22 $w 0.22 $vss_port ground inout
}

# Start a new cell of w by the template's height.
proc draw::begin {name w {class CORE}} {
    variable height
    load $name -force
    box values 0 0 0 0
    select top cell
    erase
    property FIXED_BBOX "0 0 [snap $w] $height"
    property generated_by "mag/$name.tcl"
    property LEFclass $class
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

proc draw::finish {name} {
    select top cell
    save $name
}

# A poly contact above (or below, when side is -1) the gate given by its
# left and right edge, on a strip whose diffusion ends at edge.
proc draw::gatecontact {gate edge {side 1}} {
    lassign $gate left right
    set x [expr {($left + $right) / 2.0}]
    set y [expr {$edge + $side * 0.32}]
    if {$side > 0} {
        rect poly $left $edge $right $y
    } else {
        rect poly $left $y $right $edge
    }
    polycontact $x $y
    return [list $x $y]
}

# Centre of a contact column.
proc draw::middle {places key} {
    lassign [dict get $places $key] left right
    return [expr {($left + $right) / 2.0}]
}


# A poly contact centred at x, y with only the Metal1 its cut needs (0.26 by
# 0.16), for a contact that joins a larger piece of Metal1 close to a rail
# or to a contact column.
proc draw::slimcontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# A slim poly contact at x, y joined by poly to gate key of a row from
# draw::strip or draw::narrow; edge is the y where the gate leaves its
# channel. A gate longer than the contact's poly gets a stem only under the
# contact, so the rest of its end cap keeps its usual clearance.
proc draw::gatepad {places key edge x y} {
    lassign [dict get $places $key] left right
    if {$x - 0.15 >= $left && $x + 0.15 <= $right} {
        set left [expr {$x - 0.15}]
        set right [expr {$x + 0.15}]
    }
    rect poly $left [expr {min($edge, $y)}] $right [expr {max($edge, $y)}]
    rect poly [expr {min($left, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($right, $x + 0.15)}] [expr {$y + 0.15}]
    slimcontact $x $y
}

# One straight rppd segment from x, length long and width wide, with a poly
# head holding a contact at each end. Returns the centres of the two head
# contacts as x1 y x2 y.
#
# A head contact sits exactly 0.20 from the body: the kit's Rppd.c wants the
# salicide block, which ends where the body ends, neither nearer nor farther.
proc draw::resistor {x y length {width 0.5}} {
    variable contact
    set space 0.20
    set enclosure 0.07
    set head [expr {$space + $contact + $enclosure}]
    set right [expr {$x + $length}]
    set low [expr {$y + ($width - $contact) / 2.0}]
    set high [expr {$y + ($width + $contact) / 2.0}]
    rect ppolyres $x $y $right [expr {$y + $width}]
    rect poly [expr {$x - $head}] $y $x [expr {$y + $width}]
    rect poly $right $y [expr {$right + $head}] [expr {$y + $width}]
    set centres {}
    foreach left [list [expr {$x - $space - $contact}] [expr {$right + $space}]] {
        rect polycont $left $low [expr {$left + $contact}] $high
        rect metal1 [expr {$left - 0.05}] $low [expr {$left + $contact + 0.05}] $high
        lappend centres [expr {$left + $contact / 2.0}] [expr {$y + $width / 2.0}]
    }
    return $centres
}
