package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases pairs]
source [file join $root block pairs.tcl]

proc case {name} {
    return [file join $::cases $name.def]
}

# LENGTHS
test pairs-equal {a pair of equal length on two layers} -body {
    pairs::study [case equal]
} -result {{A 10.0 10.0 0.0}}

test pairs-true-longer {X longer by more than the other pair's X_N} -body {
    pairs::study [case true_longer]
} -result {{P 13.0 10.0 3.0} {Q 10.0 11.0 -1.0}}

test pairs-complement-longer {X_N longer by more than the other pair's X} -body {
    pairs::study [case complement_longer]
} -result {{Q 10.0 13.0 -3.0} {P 11.0 10.0 1.0}}

test pairs-partner {nets without a partner are not listed} -body {
    pairs::study [case partner]
} -result {{A 10.0 10.0 0.0}}

test pairs-star-via {stars, an extension, a mask, vias and patches at 2000 units a micron} -body {
    pairs::study [case star_via]
} -result {{X 6.0 6.5 -0.5}}

test pairs-report {the table and its last line} -body {
    pairs::report [pairs::study [case complement_longer]]
} -result [join [list \
    "net              X (um)   X_N (um)   X - X_N (um)" \
    "Q                10.000     13.000         -3.000" \
    "P                11.000     10.000         +1.000" \
    "longest absolute difference: 3.000 um on Q"] \n]

# FAILURES
test pairs-garbled {a coordinate that is not a number fails} -body {
    pairs::study [case garbled]
} -returnCodes error -result {net A_N: a coordinate that is not a number in "( 11O00 * )"}

test pairs-unclosed {a point without its closing parenthesis fails} -body {
    pairs::length A {Metal2 ( 1000 1000 ) ( 11000 1000 NEW Metal3 ( 0 0 ) ( 10 * )}
} -returnCodes error -match glob -result {net A: a point that cannot be read at *}

test pairs-bare {coordinates outside parentheses fail} -body {
    pairs::length A {Metal2 ( 1000 1000 ) 11000 1000}
} -returnCodes error -result {net A: a segment that cannot be read at "11000 1000"}

test pairs-star-first {a star in a wire's first point fails} -body {
    pairs::length A {Metal2 ( * 1000 ) ( 11000 * )}
} -returnCodes error -result {net A: a star with no point before it in "( * 1000 )"}

test pairs-unrouted {a pair with an unrouted net fails} -body {
    pairs::study [case unrouted]
} -returnCodes error -result {net A_N of the pair A has no routing}

test pairs-unpaired {a DEF without a pair fails} -body {
    pairs::study [case unpaired]
} -returnCodes error -match glob -result {no pair X, X_N among the nets of *}

test pairs-no-nets {a DEF without a NETS section fails} -body {
    pairs::study [case no_nets]
} -returnCodes error -result {no NETS section in the DEF}

test pairs-no-units {a DEF without UNITS fails} -body {
    pairs::study [case no_units]
} -returnCodes error -result {no UNITS DISTANCE MICRONS in the DEF}

test pairs-missing {a missing file fails with a nonzero exit} -body {
    list [catch {exec tclsh [file join $root block pairs.tcl] [case missing]} message] \
        [string match "*no DEF at*missing.def*" $message] [lindex $::errorCode 0]
} -result {1 1 CHILDSTATUS}

# ROUTED BLOCK
# The patches (RECT) are read from the DEF, because the decoder's rectangle
# cannot be read from Tcl.
proc patches {text} {
    set patches [dict create]
    foreach statement [split [pairs::section $text] ";"] {
        set tokens [pairs::tokens $statement]
        if {[llength $tokens] == 0} {
            continue
        }
        set total 0
        foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT \( (-?\d+) (-?\d+) (-?\d+) (-?\d+) \)} $tokens] {
            incr total [expr {abs(abs($x2 - $x1) - abs($y2 - $y1))}]
        }
        dict set patches [lindex $tokens 1] $total
    }
    return $patches
}

proc openroad_lengths {odb} {
    set output [file join [temporaryDirectory] pairs_odb.txt]
    set script [file join [temporaryDirectory] pairs_odb.tcl]
    set handle [open $script w]
    puts $handle [list set odb $odb]
    puts $handle [list set output $output]
    puts $handle [list source [file join $::cases odb_lengths.tcl]]
    close $handle
    exec openroad -no_init -exit $script >& [file join [temporaryDirectory] pairs_odb.log]

    set lengths [dict create]
    set handle [open $output]
    foreach line [split [string trim [read $handle]] \n] {
        dict set lengths [lindex $line 0] [lrange $line 1 2]
    }
    close $handle
    set handle [open $output.measure]
    gets $handle
    foreach line [split [string trim [read $handle]] \n] {
        dict lappend lengths [lindex $line 1] [lindex $line 2]
    }
    close $handle
    file delete $script $output $output.measure [file join [temporaryDirectory] pairs_odb.log]
    return $lengths
}

# Every net of every pair must have the same centre line in the ODB as in
# the script, and OpenROAD's measure must be that length with the segment
# ends and patches added, to the last digit it prints.
proc compare {def odb} {
    foreach path [list $def $odb] {
        if {![file exists $path]} {
            error "$path is missing, so the routed block cannot be compared (make block)"
        }
    }
    set text [pairs::slurp $def]
    set units [pairs::units $text]
    set script [pairs::nets $text]
    set patches [patches $text]
    set openroad [openroad_lengths $odb]
    set differ {}
    set count 0
    foreach row [pairs::study $def] {
        set net [lindex $row 0]
        foreach name [list $net ${net}_N] {
            if {![dict exists $openroad $name] || [llength [dict get $openroad $name]] != 3} {
                lappend differ "$name: not measured by OpenROAD"
                continue
            }
            lassign [dict get $openroad $name] centre ends measure
            set length [dict get $script $name]
            set expected [expr {$length + $ends + [dict get $patches $name]}]
            set digits [string length [lindex [split $measure .] 1]]
            set tolerance [expr {0.5 * $units * 10.0 ** -$digits}]
            if {$centre != $length} {
                lappend differ "$name: centre line $centre in the ODB, $length in the script"
            } elseif {abs($measure * $units - $expected) > $tolerance} {
                lappend differ "$name: OpenROAD measures $measure um, expected [expr {double($expected) / $units}] um"
            }
            incr count
        }
    }
    return [list $count $differ]
}

test pairs-openroad {the routed block's pairs measure the same in OpenROAD} -body {
    set block [file join $root build block fothar_accumulator4]
    lassign [compare $block.def $block.odb] count differ
    list $count $differ
} -result {180 {}}

cleanupTests
