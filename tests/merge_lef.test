package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases lef]
set script [file join $root tcl merge_lef.tcl]

proc merge {args} {
    global script
    set out [makeFile {} merged.lef]
    set code [catch {exec tclsh $script $out {*}$args} message]
    set handle [open $out]
    set text [read $handle]
    close $handle
    return [list $code $text]
}

test merge-order {two abstracts, one header, in the order given} -body {
    lassign [merge [file join $cases second.lef] [file join $cases first.lef]] code text
    list $code [regexp -all {VERSION} $text] [regexp -all -line {^MACRO } $text] \
        [expr {[string first "MACRO cell_second" $text] < [string first "MACRO cell_first" $text]}] \
        [string match "*END LIBRARY" [string trim $text]]
} -result {0 1 2 1 1}

test merge-missing {an abstract that is not there fails} -body {
    lindex [merge [file join $cases first.lef] [file join $cases absent.lef]] 0
} -result 1

test merge-garbled {an abstract without a MACRO fails} -body {
    lindex [merge [file join $cases garbled.lef]] 0
} -result 1

cleanupTests
