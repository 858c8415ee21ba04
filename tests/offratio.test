package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
set cases [file join $root tests cases offratio]
source [file join $root tcl offratio.tcl]

set text [files::text [file join $cases gate.spice] "test netlist"]
set lines [offratio::subcircuit $text fothar_test_gate offratio_gate]

# A copy with the device lines in reverse order.
proc shuffled {lines} {
    set devices {}
    set others {}
    foreach line [lrange $lines 1 end-1] {
        if {[string match X* $line]} {
            lappend devices $line
        } else {
            lappend others $line
        }
    }
    return [concat [lrange $lines 0 0] [lreverse $devices] $others [lrange $lines end end]]
}

proc names {lines found} {
    set names {}
    foreach index $found {
        lappend names [lindex [lindex $lines $index] 0]
    }
    return [lsort $names]
}

test find-off {both fingers of the off device, by gate and channel end} -body {
    names $lines [offratio::find $lines qb t]
} -result {X1 X4}

test find-shuffled {the same fingers in another device order} -body {
    set other [shuffled $lines]
    names $other [offratio::find $other qb t]
} -result {X1 X4}

test find-tail {tail fingers with the channel end on either side} -body {
    names $lines [offratio::find $lines VBN t]
} -result {X3 X5}

test find-missing {a gate with no device on the net fails} -body {
    offratio::find $lines qa t
} -returnCodes error -result {no device gated by qa with a channel end on t}

test find-garbled {a device line with too few fields fails} -body {
    offratio::find [linsert $lines 1 "X9 s1 qb"] qb t
} -returnCodes error -result {not a device line: X9 s1 qb}

test split-off {the off device's drains move onto one node behind a source} -body {
    set split [offratio::split_other $lines [offratio::find $lines qb t] t off_drain voff]
    list [lindex $split 2] [lindex $split 5] [lindex $split end-1] [lindex $split end]
} -result {{X1 off_drain qb t VSS sg13_lv_nmos w=1u l=0.13u} {X4 off_drain qb t VSS sg13_lv_nmos w=1u l=0.13u} {voff s1 off_drain 0} .ends}

test split-two-drains {fingers that end on two drains fail} -body {
    set other [lreplace $lines 5 5 "X4 s2 qb t VSS sg13_lv_nmos w=1u l=0.13u"]
    offratio::split_other $other [offratio::find $other qb t] t off_drain voff
} -returnCodes error -result {the devices found end on s1, s2, not on one drain}

test split-tail {the tail's ends on t move onto one node behind a source} -body {
    set split [offratio::split_end $lines [offratio::find $lines VBN t] t tail_drain vtail]
    list [lindex $split 4] [lindex $split 6] [lindex $split end-1]
} -result {{X3 VSS VBN tail_drain VSS sg13_lv_nmos w=2u l=1u} {X5 tail_drain VBN VSS VSS sg13_lv_nmos w=2u l=1u} {vtail t tail_drain 0}}

test subcircuit-missing {a netlist without the cell fails} -body {
    offratio::subcircuit $text fothar_nothing offratio_gate
} -returnCodes error -result {no subcircuit fothar_nothing in the netlist}

test subcircuit-renamed {the cell's lines under the new name, to .ends} -body {
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt offratio_gate A A_N B B_N Y Y_N VBN VBP VDD VSS} .ends 9}

cleanupTests
