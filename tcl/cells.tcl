namespace eval cells {}

# MCML LEVELS
# Inputs are driven between VDD less the swing and VDD, as levels in
# signoff/fothar.toml states them.
set cells::drive_swing 0.5

# GRID
# Input slews in seconds, loads in farads.
set cells::slews {20e-12 60e-12 150e-12 350e-12 800e-12}
set cells::loads {1e-15 5e-15 10e-15 20e-15 40e-15}

# CELLS
# pairs: each input pair, true pin first. logic: each output as a Tcl
# expression of the true pins. sensitise: for each pair, the states of the
# other pairs under which it switches the outputs.
set cells::mcml {
    fothar_mcml_and2_1 {
        ports {A A_N B B_N Y Y_N VBN VBP VDD VSS}
        pairs {{A A_N} {B B_N}}
        outputs {Y Y_N}
        bias {VBN VBP}
        logic {Y {$A && $B} Y_N {!($A && $B)}}
        function {Y "(A&!A_N)&(B&!B_N)" Y_N "!((A&!A_N)&(B&!B_N))"}
        sensitise {A {{B 1}} B {{A 1}}}
    }
}

set cells::bias {
    fothar_mcml_bias_1 {
        ports {IREF VBN VBP VDD VSS}
        inputs {IREF}
        outputs {VBN VBP}
    }
}

set cells::fill {fothar_fill_1}
