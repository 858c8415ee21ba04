set here [file dirname [file normalize [info script]]]
source [file join $here files.tcl]

namespace eval rails {
    # Half height about each rail of the power grid's via stack on each
    # layer, as block/flow.tcl's pdngen draws it where a TopMetal1 strap
    # crosses a rail: Metal2 to Metal4 enclose the stack's vias 0.29 um
    # tall, Metal3 0.20 um, and Metal5 is the 0.62 um landing of TopVia1.
    variable band {Metal2 0.145 Metal3 0.10 Metal4 0.145 Metal5 0.31}
    # The kit's least spacing on Metal2 to Metal5.
    variable space 0.21
}

# Each cell's least distance on each layer from its shapes, pins and OBS
# alike, to the stack about the rail at its bottom and at its top, which
# covers N and FS rows alike. A layer without shapes is left out.
proc rails::gaps {path} {
    variable band
    set text [files::text $path LEF]
    set result [dict create]
    set cell ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> cell]} {
            set height ""
            dict set result $cell [dict create]
        } elseif {$cell ne "" && [regexp {^\s*SIZE\s+\S+\s+BY\s+(\S+)\s*;} $line -> height]} {
        } elseif {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        } elseif {[regexp {^\s*RECT\M} $line]} {
            if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line -> x1 y1 x2 y2]
                || ![string is double -strict $y1] || ![string is double -strict $y2]} {
                error "$path:$number: a RECT that cannot be read: [string trim $line]"
            }
            if {![dict exists $band $layer]} {
                continue
            }
            if {$cell eq "" || $height eq ""} {
                error "$path:$number: a RECT before its cell's SIZE"
            }
            set half [dict get $band $layer]
            set gap [expr {min($y1 - $half, $height - $half - $y2)}]
            if {![dict exists $result $cell $layer] || $gap < [dict get $result $cell $layer]} {
                dict set result $cell $layer $gap
            }
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $cell} {
            set cell ""
        }
    }
    if {[dict size $result] == 0} {
        error "$path: no MACRO"
    }
    return $result
}

# Each cell and layer closer than the least spacing, with its distance.
proc rails::short {gaps} {
    variable space
    set short {}
    dict for {cell layers} $gaps {
        dict for {layer gap} $layers {
            if {$gap < $space - 1e-9} {
                lappend short [format "%s %s %.3f" $cell $layer $gap]
            }
        }
    }
    return $short
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/rails.tcl LEF"
        exit 1
    }
    if {[catch {rails::short [rails::gaps [lindex $argv 0]]} short]} {
        puts stderr "rails: $short"
        exit 1
    }
    foreach line $short {
        puts "rails: $line um from the power grid's stack, under 0.21"
    }
    exit [expr {[llength $short] > 0}]
}
