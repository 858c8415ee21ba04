set here [file dirname [file normalize [info script]]]
foreach part {files measures pool} {
    source [file join $here $part.tcl]
}

namespace eval offratio {
    variable root [file dirname $here]
}

# NETLIST
# The device lines of one subcircuit: each a list of name, drain, gate,
# source, body and the rest, nets in lower case.
proc offratio::devices {lines} {
    set devices {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^x} $line]} {
            set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
            if {[llength $fields] < 6} {
                error "not a device line: $line"
            }
            lappend devices [list $index {*}[string tolower [lrange $fields 0 4]]]
        }
        incr index
    }
    return $devices
}

# Line numbers of the devices gated by gate with one channel end on net;
# there must be at least one.
proc offratio::find {lines gate net} {
    set gate [string tolower $gate]
    set net [string tolower $net]
    set found {}
    foreach device [offratio::devices $lines] {
        lassign $device index name drain device_gate source
        if {$device_gate eq $gate && ($drain eq $net || $source eq $net)} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        error "no device gated by $gate with a channel end on $net"
    }
    return $found
}

# The lines with the channel end on net of each device found moved onto
# node, and a 0 V source from net to node named source.
proc offratio::split_end {lines found net node source} {
    foreach index $found {
        set fields [split [regsub -all {\s+} [string trim [lindex $lines $index]] " "] " "]
        foreach position {1 3} {
            if {[string tolower [lindex $fields $position]] eq [string tolower $net]} {
                lset fields $position $node
                break
            }
        }
        lset lines $index [join $fields " "]
    }
    return [linsert $lines end-1 "$source $net $node 0"]
}

# The other channel end of each device found moved onto node, with a 0 V
# source from that end to node.
proc offratio::split_other {lines found net node source} {
    set ends {}
    foreach index $found {
        set fields [split [regsub -all {\s+} [string trim [lindex $lines $index]] " "] " "]
        set position [expr {[string tolower [lindex $fields 1]] eq [string tolower $net] ? 3 : 1}]
        lappend ends [string tolower [lindex $fields $position]]
        lset fields $position $node
        lset lines $index [join $fields " "]
    }
    set ends [lsort -unique $ends]
    if {[llength $ends] != 1} {
        error "the devices found end on [join $ends {, }], not on one drain"
    }
    return [linsert $lines end-1 "$source [lindex $ends 0] $node 0"]
}

# The cell's subcircuit from a netlist, as lines from .subckt to .ends,
# renamed.
proc offratio::subcircuit {text cell name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set line [regsub -nocase "^\\.subckt\\s+$cell" $line ".subckt $name"]
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                lset lines end .ends
                return $lines
            }
        }
    }
    error "no subcircuit $cell in the netlist"
}

# DECK
# A bare tree that an ideal source steers, and a receiver as every MCML
# input has, for the decks below.
proc offratio::fixtures {} {
    return [join [list \
        ".include [file join $offratio::root benches reference.inc]" \
        ".subckt tree IN IN_N W W_N VBN VSS" \
        "XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u" \
        "XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u" \
        "XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4" \
        ".ends" \
        ".subckt receiver A A_N Q Q_N VBP VDD VSS" \
        "XP Q VBP VDD VDD sg13_lv_pmos w=1u l=0.13u" \
        "XPN Q_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u" \
        "XD Q Q VDD VDD sg13_lv_pmos w=2u l=0.2u" \
        "XDN Q_N Q_N VDD VDD sg13_lv_pmos w=2u l=0.2u" \
        "XX Q Q_N A VSS sg13_lv_nmos w=3u l=0.13u" \
        "XXN Q_N Q A_N VSS sg13_lv_nmos w=3u l=0.13u" \
        "XK Q VDD A VSS sg13_lv_nmos w=0.5u l=0.13u" \
        "XKN Q_N VDD A_N VSS sg13_lv_nmos w=0.5u l=0.13u" \
        ".ends" \
        "vdd vdd 0 {vdd}" \
        "vhigh high 0 {vdd}" \
        "vlow low 0 {vdd - 0.5}" \
        "xbias iref itail vbn vbp vdd 0 fothar_mcml_bias_1"] \n]
}

# The gate under test has A at 1 and B at 0 from a real gate of its own
# kind, so its lower pair's B device is off. Its outputs feed a receiver.
proc offratio::deck {cell} {
    variable root
    set netlist $::env(SIGNOFF_NETLIST)
    set lines [offratio::subcircuit [files::text $netlist "cell netlist"] $cell offratio_gate]
    set off [offratio::find $lines qb t]
    set tail [offratio::find $lines vbn t]
    set lines [offratio::split_other $lines $off t off_drain voff]
    set lines [offratio::split_end $lines $tail t tail_drain vtail]
    # An XOR2 with A at 1 inverts, so its driver takes B at 1 to give 0.
    set driver_b [expr {$cell eq "fothar_mcml_xor2_1" ? "high" : "low"}]
    set driver_b_n [expr {$driver_b eq "high" ? "low" : "high"}]
    return [join [list \
        "* off-branch ratio of $cell" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $netlist" \
        ".include [file join $root build extracted fothar_mcml_bias_1.spice]" \
        [join $lines \n] \
        [offratio::fixtures] \
        "xdriver_a high low da da_n vbn 0 tree" \
        "xdriver_b $driver_b $driver_b_n db db_n vbn 0 tree" \
        "xdriver da da_n db db_n b b_n vbn vbp vdd 0 $cell" \
        "xgate_a high low a a_n vbn 0 tree" \
        "xgate a a_n b b_n y y_n vbn vbp vdd 0 offratio_gate" \
        "xreceiver y y_n q q_n vbp vdd 0 receiver" \
        ".control" \
        "op" \
        "let ratio_pct = 100 * i(v.xgate.voff) / i(v.xgate.vtail)" \
        "print ratio_pct > ratio.txt" \
        ".endc" \
        ".end"] \n]
}

# FLIP-FLOP
# Each latch by its tail node, with the clock net that gates its off device
# and the one that gates its on device. The master's tracking side is off
# while CLK is 1 and the slave's while CLK is 0.
namespace eval offratio {
    variable latches {master tm qc_n qc slave ts qc qc_n}
}

# Each latch's off clock device behind a 0 V source from its drain, and its
# tail fingers behind one from the tail node. Both clock devices of each
# latch must be present.
proc offratio::split_latches {lines} {
    foreach {latch tail off on} $offratio::latches {
        set off_found [offratio::find $lines $off $tail]
        offratio::find $lines $on $tail
        set tail_found [offratio::find $lines vbn $tail]
        set lines [offratio::split_other $lines $off_found $tail ${latch}_off_drain v${latch}_off]
        set lines [offratio::split_end $lines $tail_found $tail ${latch}_tail_drain v${latch}_tail]
    }
    return $lines
}

# Each latch's ratio in percent and the larger of the two as ratio_pct,
# from the currents that the deck writes.
proc offratio::ratios {currents} {
    set ratios [dict create]
    foreach latch {master slave} {
        set off [measures::get $currents ${latch}_off]
        set tail [measures::get $currents ${latch}_tail]
        if {$tail <= 0} {
            error "the $latch tail carries no current: $tail A"
        }
        dict set ratios ${latch}_ratio_pct [expr {100.0 * $off / $tail}]
    }
    dict set ratios ratio_pct [expr {max([dict get $ratios master_ratio_pct], [dict get $ratios slave_ratio_pct])}]
    return $ratios
}

# CLK runs 0, 1, 0 for 10 ns each and D falls from 1 to 0 2 ns after the
# rising edge, both from real AND2 gates fed by the bias cell, and Q feeds a
# receiver. The master is read at the end of the phase with CLK at 1 and the
# slave at the end of the last one. Each latch then holds a 1 while its
# tracking pair is steered to 0, as in a divider, which raises the off
# device's drain and so its current.
proc offratio::dff_deck {cell} {
    variable root
    set netlist $::env(SIGNOFF_NETLIST)
    set lines [offratio::subcircuit [files::text $netlist "cell netlist"] $cell offratio_flop]
    set lines [offratio::split_latches $lines]
    set low "{vdd - 0.5}"
    set high "{vdd}"
    return [join [list \
        "* off-branch ratios of $cell" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $netlist" \
        ".include [file join $root build extracted fothar_mcml_bias_1.spice]" \
        ".include [file join $root build extracted fothar_mcml_and2_1.spice]" \
        [join $lines \n] \
        [offratio::fixtures] \
        "vclock clock 0 pwl(0 $low 10n $low 10.05n $high 20n $high 20.05n $low)" \
        "vclock_n clock_n 0 pwl(0 $high 10n $high 10.05n $low 20n $low 20.05n $high)" \
        "xdriver_d_a high low da da_n vbn 0 tree" \
        "vdata data 0 pwl(0 $high 12n $high 12.05n $low)" \
        "vdata_n data_n 0 pwl(0 $low 12n $low 12.05n $high)" \
        "xdriver_d_b data data_n db db_n vbn 0 tree" \
        "xdriver_d da da_n db db_n d d_n vbn vbp vdd 0 fothar_mcml_and2_1" \
        "xdriver_clk_a high low ca ca_n vbn 0 tree" \
        "xdriver_clk_b clock clock_n cb cb_n vbn 0 tree" \
        "xdriver_clk ca ca_n cb cb_n clk clk_n vbn vbp vdd 0 fothar_mcml_and2_1" \
        "xflop d d_n clk clk_n q q_n vbn vbp vdd 0 offratio_flop" \
        "xreceiver q q_n r r_n vbp vdd 0 receiver" \
        ".control" \
        "tran 20p 30n 0 20p" \
        "meas tran master_off find i(v.xflop.vmaster_off) at=19.9n" \
        "meas tran master_tail find i(v.xflop.vmaster_tail) at=19.9n" \
        "meas tran slave_off find i(v.xflop.vslave_off) at=29.9n" \
        "meas tran slave_tail find i(v.xflop.vslave_tail) at=29.9n" \
        "echo \"master_off = \$&master_off\" > currents.txt" \
        "echo \"master_tail = \$&master_tail\" >> currents.txt" \
        "echo \"slave_off = \$&slave_off\" >> currents.txt" \
        "echo \"slave_tail = \$&slave_tail\" >> currents.txt" \
        ".endc" \
        ".end"] \n]
}

# MAIN
proc offratio::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh tcl/offratio.tcl CELL"
    }
    set cell [lindex $argv 0]
    set folder $::env(SIGNOFF_DIR)
    set flop [expr {$cell eq "fothar_mcml_dff_1"}]
    set result [file join $folder [expr {$flop ? "currents.txt" : "ratio.txt"}]]
    file delete $result
    set handle [open [file join $folder offratio.sp] w]
    puts $handle [expr {$flop ? [offratio::dff_deck $cell] : [offratio::deck $cell]}]
    close $handle
    pool::spiceinit $folder
    exec sh -c {cd "$1" && ngspice -b offratio.sp > offratio.log 2>&1} sh $folder
    set values [measures::read $result]
    if {$flop} {
        dict for {name value} [offratio::ratios $values] {
            puts "$name = $value"
        }
    } else {
        puts "ratio_pct = [measures::get $values ratio_pct]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offratio::main $argv} message]} {
        puts stderr "offratio: $message"
        exit 1
    }
}
