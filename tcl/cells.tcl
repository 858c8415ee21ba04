namespace eval cells {}

# MCML LEVELS
# The standard tree that drives each input pair is gated between VDD less
# the swing and VDD, as a receiver's load nodes swing.
set cells::drive_swing 0.5

# Nominal tail current, which the pins deck draws from the pin that carries
# a pair's current.
set cells::tail 50e-6

# GRID
# Input wires and output loads in farads. A receiver's load nodes settle in
# about 250 ps however fast its gates ramp and on wires up to 10 fF, so an
# MCML table's input slew is set by the wire between the standard tree and
# the cell, as a block's wires set it, and each table carries the slews
# measured so as its own index.
# The standard tree's gates ramp in drive_slew, about a receiver's own slew.
set cells::wires {1e-15 20e-15 40e-15 80e-15 160e-15}
set cells::loads {1e-15 5e-15 10e-15 20e-15 40e-15}
set cells::drive_slew 250e-12

# Input slews of the Liberty template, in seconds, which no MCML table uses.
set cells::slews {250e-12 280e-12 350e-12 500e-12 800e-12}
set cells::loads {1e-15 5e-15 10e-15 20e-15 40e-15}

# CELLS
# pairs: each input pair, true pin first. receivers: the load nodes of the
# receiver behind each input pair, the node on the true pin's side first.
# outputs: each output pair, true pin first. logic: each output as a Tcl
# expression of the true pins. sensitise: for each pair, the states of the
# other pairs under which it switches the outputs.
set cells::mcml {
    fothar_mcml_and2_1 {
        ports {A A_N B B_N Y Y_N VBN VBP VDD VSS}
        pairs {{A A_N} {B B_N}}
        receivers {A {QA QA_N} B {QB QB_N}}
        outputs {{Y Y_N}}
        bias {VBN VBP}
        logic {Y {$A && $B} Y_N {!($A && $B)}}
        function {Y "(A&!A_N)&(B&!B_N)" Y_N "!((A&!A_N)&(B&!B_N))"}
        sensitise {A {{B 1}} B {{A 1}}}
    }
    fothar_mcml_xor2_1 {
        ports {A A_N B B_N Y Y_N VBN VBP VDD VSS}
        pairs {{A A_N} {B B_N}}
        receivers {A {QA QA_N} B {QB QB_N}}
        outputs {{Y Y_N}}
        bias {VBN VBP}
        logic {Y {($A && !$B) || (!$A && $B)} Y_N {!(($A && !$B) || (!$A && $B))}}
        function {Y "(A&!A_N)^(B&!B_N)" Y_N "!((A&!A_N)^(B&!B_N))"}
        sensitise {A {{B 0} {B 1}} B {{A 0} {A 1}}}
    }
    fothar_mcml_fanout2_1 {
        ports {A A_N Y1 Y1_N Y2 Y2_N VBN VBP VDD VSS}
        pairs {{A A_N}}
        receivers {A {QA QA_N}}
        outputs {{Y1 Y1_N} {Y2 Y2_N}}
        bias {VBN VBP}
        logic {Y1 {$A} Y1_N {!$A} Y2 {$A} Y2_N {!$A}}
        function {Y1 "A&!A_N" Y1_N "!(A&!A_N)" Y2 "A&!A_N" Y2_N "!(A&!A_N)"}
        sensitise {A {{}}}
    }
}

# FLIP-FLOPS
# data and clock: the pairs that the flip-flop stores from and is clocked
# by, true pin first; it stores on the clock's rising edge. latches: the
# load nodes of the master and the slave, the node that is high while the
# latch holds 1 first. state: the Liberty names of the stored bit and its
# complement.
set cells::flop {
    fothar_mcml_dff_1 {
        ports {D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS}
        pairs {{D D_N} {CLK CLK_N}}
        data {D D_N}
        clock {CLK CLK_N}
        receivers {D {QD QD_N} CLK {QC QC_N}}
        latches {master {M M_N} slave {S S_N}}
        outputs {{Q Q_N}}
        bias {VBN VBP}
        state {IQ IQN}
        next_state "D&!D_N"
        clocked_on "CLK&!CLK_N"
        function {Q IQ Q_N IQN}
    }
}

set cells::bias {
    fothar_mcml_bias_1 {
        ports {IREF ITAIL VBN VBP VDD VSS}
        inputs {IREF ITAIL}
        outputs {VBN VBP}
    }
}

# TIES
# constants: each output and its value, 1 at VDD and 0 at VSS.
set cells::tie {
    fothar_tie_1 {
        ports {HI LO VDD VSS}
        constants {HI 1 LO 0}
    }
}

set cells::fill {fothar_fill_1}
