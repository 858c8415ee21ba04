source [file join [file dirname [file normalize [info script]]] adder.tcl]

# Each clock of CLK adds A and CI to the stored sum R, or to zero while EN
# is 0, and stores the sum in R and its carry in RC. Every register output
# goes out as a port; the stored sum also feeds back through a fan-out
# cell. The clock pair reaches the five registers through a tree of
# fan-out cells, routed as signal pairs like every other net.
proc accumulator {bits bits_per_bias} {
    set inputs {}
    set outputs {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend inputs {*}[pair A$i]
        lappend outputs {*}[pair R$i]
    }
    lappend inputs {*}[pair CI] {*}[pair EN] {*}[pair CLK]
    lappend outputs {*}[pair RC]
    lassign [supplies $bits $bits_per_bias] bias_inputs bias_outputs wires cells
    lassign [ripple $bits $bits_per_bias A B CI S CO] adder_cells adder_wires
    lappend wires {*}$adder_wires
    lappend cells {*}$adder_cells

    # CLOCK AND ENABLE TREES
    # Registers 0 to 3 and the carry's take K0, K1, K2, K30 and K31.
    foreach name {K_A K_B K0 K1 K2 K3 K30 K31 E_A E_B E0 E1 E2 E3} {
        lappend wires {*}[pair $name]
    }
    lappend cells \
        [fanout fanout_clock CLK {K_A K_B} 0] \
        [fanout fanout_clock_a K_A {K0 K1} 0] \
        [fanout fanout_clock_b K_B {K2 K3} 0] \
        [fanout fanout_clock_c K3 {K30 K31} 0] \
        [fanout fanout_enable EN {E_A E_B} 0] \
        [fanout fanout_enable_a E_A {E0 E1} 0] \
        [fanout fanout_enable_b E_B {E2 E3} 0]
    set clocks {K0 K1 K2 K30 K31}

    # REGISTERS
    for {set i 0} {$i < $bits} {incr i} {
        set bias [expr {$i / $bits_per_bias}]
        foreach name [list S$i Q$i F$i] {
            lappend wires {*}[pair $name]
        }
        lappend cells \
            [register register$i S$i [lindex $clocks $i] Q$i $bias] \
            [fanout fanout_r$i Q$i [list R$i F$i] $bias] \
            [and2 enable$i F$i E$i B$i $bias]
        lappend wires {*}[pair B$i]
    }
    set bias [expr {($bits - 1) / $bits_per_bias}]
    lappend wires {*}[pair CO]
    lappend cells [register register_carry CO [lindex $clocks $bits] RC $bias]
    return [module fothar_accumulator4 [concat $inputs $bias_inputs] [concat $outputs $bias_outputs] \
        $wires $cells block/accumulator.tcl]
}

proc register {name d clock q bias} {
    return [mcml fothar_mcml_dff_1 $name [list D $d CLK $clock] [list Q $q] $bias]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/accumulator.tcl OUTPUT"
        exit 1
    }
    write [lindex $argv 0] [accumulator $bits $bits_per_bias]
}
