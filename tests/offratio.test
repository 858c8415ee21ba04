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

# FLIP-FLOP
set schematic [offratio::subcircuit [files::text [file join $root spice fothar_mcml_dff_1.spice] "schematic"] fothar_mcml_dff_1 offratio_flop]
set flop [offratio::subcircuit [files::text [file join $cases dff.spice] "test netlist"] fothar_mcml_dff_1 offratio_flop]

# The device names whose lines carry node.
proc moved {lines node} {
    set names {}
    foreach line $lines {
        if {[string match X* $line] && $node in [lrange [split $line " "] 1 4]} {
            lappend names [lindex [split $line " "] 0]
        }
    }
    return [lsort $names]
}

# Without the device lines named.
proc without {lines names} {
    set kept {}
    foreach line $lines {
        if {[lindex [split $line " "] 0] ni $names} {
            lappend kept $line
        }
    }
    return $kept
}

test dff-schematic {the schematic's off clock devices and tails, by their names} -body {
    set split [offratio::split_latches $schematic]
    list [moved $split master_off_drain] [moved $split master_tail_drain] \
        [moved $split slave_off_drain] [moved $split slave_tail_drain] \
        [lrange $split end-4 end]
} -result {XMC XTM XSC XTS {{vmaster_off mt master_off_drain 0} {vmaster_tail tm master_tail_drain 0} {vslave_off st slave_off_drain 0} {vslave_tail ts slave_tail_drain 0} .ends}}

test dff-schematic-lines {the off devices keep their gates and sources} -body {
    set split [offratio::split_latches $schematic]
    lsearch -all -inline -regexp $split {^X(MC|SC|TM) }
} -result {{XMC master_off_drain QC_N TM VSS sg13_lv_nmos w=2u l=0.13u} {XTM master_tail_drain VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4} {XSC slave_off_drain QC TS VSS sg13_lv_nmos w=2u l=0.13u}}

test dff-extracted {fingers of a flat netlist with renumbered devices} -body {
    set split [offratio::split_latches $flop]
    list [moved $split master_off_drain] [moved $split master_tail_drain] \
        [moved $split slave_off_drain] [moved $split slave_tail_drain]
} -result {{X1 X53} {X0 X26 X29 X5} {X34 X52} {X21 X22 X33 X8}}

test dff-shuffled {the same fingers in another device order} -body {
    set split [offratio::split_latches [shuffled $flop]]
    list [moved $split master_off_drain] [moved $split master_tail_drain] \
        [moved $split slave_off_drain] [moved $split slave_tail_drain]
} -result {{X1 X53} {X0 X26 X29 X5} {X34 X52} {X21 X22 X33 X8}}

test dff-missing-on {a latch without its on clock device fails} -body {
    offratio::split_latches [without $flop {X39 X40}]
} -returnCodes error -result {no device gated by qc with a channel end on tm}

test dff-missing-off {a latch without its off clock device fails} -body {
    offratio::split_latches [without $schematic {XSC}]
} -returnCodes error -result {no device gated by qc with a channel end on ts}

test dff-garbled {a device line with too few fields fails} -body {
    offratio::split_latches [linsert $flop 5 "X99 mt qc_n"]
} -returnCodes error -result {not a device line: X99 mt qc_n}

# Figures rounded to six digits.
proc rounded {values} {
    dict map {name value} $values {format %.6g $value}
}

test ratios-master {the master's larger ratio is the figure} -body {
    rounded [offratio::ratios {master_off 3e-7 master_tail 5e-5 slave_off 2e-7 slave_tail 5e-5}]
} -result {master_ratio_pct 0.6 slave_ratio_pct 0.4 ratio_pct 0.6}

test ratios-slave {the slave's larger ratio is the figure} -body {
    rounded [offratio::ratios {master_off 2e-7 master_tail 5e-5 slave_off 3e-7 slave_tail 5e-5}]
} -result {master_ratio_pct 0.4 slave_ratio_pct 0.6 ratio_pct 0.6}

test ratios-no-tail {a tail without current fails} -body {
    offratio::ratios {master_off 2e-7 master_tail 5e-5 slave_off 3e-7 slave_tail 0}
} -returnCodes error -result {the slave tail carries no current: 0 A}

test ratios-missing {a missing current fails} -body {
    offratio::ratios [measures::read [file join $cases currents_missing.txt]]
} -returnCodes error -result {measure slave_tail is missing}

test ratios-garbled {a failed measure fails} -body {
    offratio::ratios [measures::read [file join $cases currents_failed.txt]]
} -returnCodes error -match glob -result {*currents_failed.txt:2: measure master_tail failed}

cleanupTests
