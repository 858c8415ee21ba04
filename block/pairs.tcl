source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

namespace eval pairs {
    variable wiring {ROUTED FIXED COVER NOSHIELD}
    variable orientations {N S E W FN FS FE FW}
}

# READING
proc pairs::slurp {path} {
    return [files::text $path "DEF at"]
}

proc pairs::units {text} {
    if {![regexp {(?:^|\n)\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text -> units] || $units == 0} {
        error "no UNITS DISTANCE MICRONS in the DEF"
    }
    return $units
}

proc pairs::section {text} {
    if {![regexp -indices {(?:^|\n)\s*NETS\s+\d+\s*;} $text header]} {
        error "no NETS section in the DEF"
    }
    set start [expr {[lindex $header 1] + 1}]
    if {![regexp -indices -start $start {\n\s*END\s+NETS\M} $text footer]} {
        error "the NETS section has no END NETS"
    }
    return [string range $text $start [expr {[lindex $footer 0] - 1}]]
}

proc pairs::tokens {statement} {
    return [regexp -all -inline {\S+} [string map {( " ( " ) " ) "} $statement]]
}

# ROUTING
# Reads one point from index i, which holds its opening parenthesis, and
# returns the index after it with the point, filling a star from the last.
proc pairs::point {net tokens i last} {
    set close [lsearch -exact -start $i $tokens )]
    set fields [lrange $tokens [expr {$i + 1}] [expr {$close - 1}]]
    if {$close < 0 || [llength $fields] ni {2 3} || [lsearch -exact $fields (] >= 0} {
        error "net $net: a point that cannot be read at \"[lrange $tokens $i [expr {$i + 4}]]\""
    }
    lassign $fields x y extension
    if {$extension ne "" && ![string is integer -strict $extension]} {
        error "net $net: an extension that is not a number in \"( $fields )\""
    }
    set point {}
    foreach value [list $x $y] previous $last {
        if {$value eq "*"} {
            if {$previous eq ""} {
                error "net $net: a star with no point before it in \"( $fields )\""
            }
            set value $previous
        } elseif {![string is integer -strict $value]} {
            error "net $net: a coordinate that is not a number in \"( $fields )\""
        }
        lappend point $value
    }
    return [list [expr {$close + 1}] $point]
}

proc pairs::rectangle {tokens} {
    if {[lindex $tokens 0] ne "(" || [lindex $tokens 5] ne ")"} {
        return 0
    }
    foreach value [lrange $tokens 1 4] {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# Sums the Manhattan length of the wire segments of one net, in DEF units.
# Vias, patches (RECT) and virtual segments add nothing.
proc pairs::length {net tokens} {
    variable orientations
    set total 0
    set i 0
    set count [llength $tokens]
    while {$i < $count} {
        set layer [lindex $tokens $i]
        if {$layer eq "" || $layer in {( ) * NEW}} {
            error "net $net: a wire with no layer at \"[lrange $tokens $i [expr {$i + 4}]]\""
        }
        incr i
        while {[lindex $tokens $i] in {TAPER TAPERRULE STYLE}} {
            incr i [expr {[lindex $tokens $i] eq "TAPER" ? 1 : 2}]
        }
        if {[lindex $tokens $i] ne "("} {
            error "net $net: a wire on $layer that does not start with a point"
        }
        set last {}
        while {$i < $count && [lindex $tokens $i] ne "NEW"} {
            set token [lindex $tokens $i]
            if {$token eq "MASK"} {
                incr i 2
                continue
            }
            if {$token eq "("} {
                lassign [point $net $tokens $i $last] i here
                if {$last ne ""} {
                    lassign $last x0 y0
                    lassign $here x1 y1
                    incr total [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
                }
                set last $here
            } elseif {$token eq "VIRTUAL" && [lindex $tokens $i+1] eq "("} {
                lassign [point $net $tokens [expr {$i + 1}] $last] i last
            } elseif {$token eq "RECT" && [rectangle [lrange $tokens $i+1 $i+6]]} {
                incr i 7
            } elseif {[regexp {^[A-Za-z_][^()*]*$} $token] && $token ni {RECT VIRTUAL}} {
                incr i
                if {[lindex $tokens $i] in $orientations} {
                    incr i
                }
            } else {
                error "net $net: a segment that cannot be read at \"[lrange $tokens $i [expr {$i + 4}]]\""
            }
        }
        incr i
    }
    return $total
}

# Returns a dict of net to routed length in DEF units, empty for a net
# with no routing.
proc pairs::nets {text} {
    variable wiring
    set lengths [dict create]
    foreach statement [split [section $text] ";"] {
        set tokens [tokens $statement]
        if {[llength $tokens] == 0} {
            continue
        }
        if {[lindex $tokens 0] ne "-" || [llength $tokens] < 2} {
            error "a net that cannot be read at \"[lrange $tokens 0 4]\""
        }
        set net [lindex $tokens 1]
        set length {}
        set options [lsearch -all -exact $tokens +]
        foreach start $options end [concat [lrange $options 1 end] [llength $tokens]] {
            if {[lindex $tokens $start+1] in $wiring} {
                set wire [length $net [lrange $tokens [expr {$start + 2}] [expr {$end - 1}]]]
                set length [expr {$length eq "" ? $wire : $length + $wire}]
            }
        }
        dict set lengths $net $length
    }
    return $lengths
}

# STUDY
# Returns rows of net, length of X, length of X_N and X minus X_N in
# microns, the largest absolute difference first.
proc pairs::study {path} {
    set text [slurp $path]
    set units [units $text]
    set lengths [nets $text]
    set rows {}
    foreach net [lsort [dict keys $lengths]] {
        if {![dict exists $lengths ${net}_N]} {
            continue
        }
        foreach name [list $net ${net}_N] {
            if {[dict get $lengths $name] eq ""} {
                error "net $name of the pair $net has no routing"
            }
        }
        set true [dict get $lengths $net]
        set complement [dict get $lengths ${net}_N]
        lappend rows [list $net [expr {double($true) / $units}] [expr {double($complement) / $units}] \
            [expr {double($true - $complement) / $units}] [expr {abs($true - $complement)}]]
    }
    if {[llength $rows] == 0} {
        error "no pair X, X_N among the nets of $path"
    }
    set rows [lsort -integer -decreasing -index 4 $rows]
    return [lmap row $rows {lrange $row 0 3}]
}

proc pairs::report {rows} {
    set lines [list [format "%-12s %10s %10s %14s" net "X (um)" "X_N (um)" "X - X_N (um)"]]
    foreach row $rows {
        lassign $row net true complement difference
        lappend lines [format "%-12s %10.3f %10.3f %+14.3f" $net $true $complement $difference]
    }
    lassign [lindex $rows 0] net true complement difference
    lappend lines [format "longest absolute difference: %.3f um on %s" [expr {abs($difference)}] $net]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/pairs.tcl DEF"
        exit 1
    }
    if {[catch {puts [pairs::report [pairs::study [lindex $argv 0]]]} message]} {
        puts stderr "pairs: $message"
        exit 1
    }
}
