# OpenROAD measures a segment as the long side of its rectangle less the
# short side, so an end drawn without extension comes out half a width
# short of the centre line.
proc segment {from to} {
    lassign $from x0 y0 extension0 width
    lassign $to x1 y1 extension1
    set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    return [list $length [expr {abs($length + $extension0 + $extension1 - $width)}]]
}

# The decoder gives a point without its own extension as POINT, and such
# an end reaches half the wire's width past the point.
proc wire_lengths {wire} {
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set centre 0
    set shapes 0
    set last {}
    while {[set code [$decoder next]] != $::odb::dbWireDecoder_END_DECODE} {
        if {$code == $::odb::dbWireDecoder_PATH} {
            set last {}
            continue
        }

        # The detailed router writes plain paths only, so anything else
        # would be a wire this script cannot measure.
        if {$code in [list $::odb::dbWireDecoder_JUNCTION $::odb::dbWireDecoder_SHORT \
                $::odb::dbWireDecoder_VWIRE $::odb::dbWireDecoder_RULE]} {
            error "wire opcode $code is not read here"
        }
        if {$code != $::odb::dbWireDecoder_POINT && $code != $::odb::dbWireDecoder_POINT_EXT} {
            continue
        }
        set width [[$decoder getLayer] getWidth]
        if {$code == $::odb::dbWireDecoder_POINT_EXT} {
            lassign [$decoder getPoint_ext] x y extension
        } else {
            lassign [$decoder getPoint] x y
            set extension [expr {$width / 2}]
        }
        set here [list $x $y $extension $width]
        if {$last ne ""} {
            lassign [segment $last $here] length shape
            incr centre $length
            incr shapes $shape
        }
        set last $here
    }
    return [list $centre [expr {$shapes - $centre}]]
}

# LENGTHS
# Each line holds a net, its centre line and what the segment ends add to
# it in OpenROAD's measure, in DEF units.
read_db $odb
set block [ord::get_db_block]
set names {}
set handle [open $output w]
foreach net [$block getNets] {
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        continue
    }
    lappend names [$net getName]
    puts $handle "[$net getName] [wire_lengths $wire]"
}
close $handle

# OpenROAD's measure is read from report_wire_length, because dbWire
# getLength hands Tcl a pointer rather than a number.
report_wire_length -net $names -detailed_route -file $output.measure
