package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases characterise]
source [file join $root tcl characterise.tcl]
source [file join $root tcl verilog.tcl]

proc near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# MEASURES
test measures-good {name and value pairs} -body {
    measures::read [file join $cases good.txt]
} -result {l0_in_a 1.1666650000e-10 l0_middle_y 1.8949730000e-10}

test measures-missing {a file that is not there fails} -body {
    measures::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {no measures in *}

test measures-garbled {a line without a value fails} -body {
    measures::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a measure*}

test measures-failed {a failed measure fails} -body {
    measures::read [file join $cases failed.txt]
} -returnCodes error -match glob -result {*measure l0_middle_y failed}

test measures-absent {a measure that the deck did not print fails} -body {
    measures::get [measures::read [file join $cases good.txt]] l0_middle_y_n
} -returnCodes error -result {measure l0_middle_y_n is missing}

test measures-twice {a measure given twice fails} -body {
    measures::read [file join $cases twice.txt]
} -returnCodes error -match glob -result {*measure l0_in_a given twice}

# CORNERS
test corners-read {corners in order, resistor typical by default} -body {
    set corners [corners::read [file join $cases corners.toml]]
    list [llength $corners] [dict get [lindex $corners 0] res] [dict get [lindex $corners 1] res] \
        [dict get [lindex $corners 1] library] [dict get [lindex $corners 1] vdd]
} -result {2 typ wcs test_slow 1.08}

test corners-missing {a limits file that is not there fails} -body {
    corners::read [file join $cases absent.toml]
} -returnCodes error -match glob -result {no limits file *}

test corners-garbled {a line in a corner that is not a key and value fails} -body {
    corners::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*:3: not a key and value: process tt}

test corners-incomplete {a corner without vdd fails} -body {
    corners::read [file join $cases incomplete.toml]
} -returnCodes error -match glob -result {*a corner has no vdd}

# LIBERTY
set slews {20e-12 60e-12}
set loads {1e-15 5e-15 10e-15}
set rows {}
foreach slew_index {0 1} {
    set row {}
    foreach load_index {0 1 2} {
        lappend row [expr {(10 * $slew_index + $load_index + 1) * 1e-12}]
    }
    lappend rows $row
}
set energy {{-3e-15 -3e-15 -3e-15} {-3e-15 -3e-15 -3e-15}}
set cell [dict create name test_cell area 9.5 states {A 60e-6 !A 62e-6} pins [list \
    [dict create name A direction input capacitance 2e-15] \
    [dict create name Y direction output function A max_capacitance 40e-15 \
        timing [list [dict create related A sense positive_unate \
            cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows]] \
        power [list [dict create related A rise_power $energy fall_power $energy]]]]]
set corner [dict create vdd 1.2 temp 25]

proc library_text {path} {
    return [files::text $path "Liberty file"]
}

test liberty-units {ns, pF, pJ and pW} -body {
    set path [file join [temporaryDirectory] units.lib]
    liberty::write $path test_units $corner $slews $loads [list $cell]
    set text [library_text $path]
    list [regexp {time_unit : "1ns";} $text] [regexp {capacitive_load_unit \(1,pf\);} $text] \
        [regexp {leakage_power_unit : "1pW";} $text] [regexp {capacitance : 0.002;} $text] \
        [regexp {value : 6e\+07;} $text] [regexp {cell_leakage_power : 6.1e\+07;} $text] \
        [regexp {"-0.003, -0.003, -0.003"} $text] [regexp {max_capacitance : 0.04;} $text]
} -result {1 1 1 1 1 1 1 1}

test liberty-index-order {rows by input slew, columns by load} -body {
    set path [file join [temporaryDirectory] order.lib]
    liberty::write $path test_order $corner $slews $loads [list $cell]
    set library [liberty::read $path]
    set text [library_text $path]
    list [regexp {index_1 \("0.02, 0.06"\);} $text] [regexp {index_2 \("0.001, 0.005, 0.01"\);} $text] \
        [dict get $library tables [list test_cell Y A cell_rise]]
} -result {1 1 {{0.001 0.002 0.003} {0.011 0.012 0.013}}}

test liberty-pin-loads {an output with its own loads indexes its tables by them, the template by the library's} -body {
    set path [file join [temporaryDirectory] net.lib]
    set pins [dict get $cell pins]
    lset pins 1 [dict replace [lindex $pins 1] loads {6e-15 10e-15 15e-15}]
    liberty::write $path test_net $corner $slews $loads [list [dict replace $cell pins $pins]]
    set library [liberty::read $path]
    list [lindex [dict get $library indices [list test_cell Y A cell_rise]] 1] \
        [lindex [dict get $library indices [list test_cell Y A rise_power]] 1] \
        [regexp {lu_table_template \(delay_template\) \{[^\}]*index_2 \("0.001, 0.005, 0.01"\);} [library_text $path]]
} -result {{0.006 0.01 0.015} {0.006 0.01 0.015} 1}

test liberty-row-count {a table with a row too few fails} -body {
    liberty::table cell_rise delay_template [lrange $rows 0 0] 1e9 $slews $loads ""
} -returnCodes error -result {cell_rise has 1 rows for 2 slews}

test liberty-names {one library name per file} -body {
    set first [file join [temporaryDirectory] first.lib]
    set second [file join [temporaryDirectory] second.lib]
    liberty::write $first test_first $corner $slews $loads [list $cell]
    liberty::write $second test_second $corner $slews $loads [list $cell]
    list [regexp -all {library \(} [library_text $first]] [dict get [liberty::read $first] library] \
        [regexp -all {library \(} [library_text $second]] [dict get [liberty::read $second] library]
} -result {1 test_first 1 test_second}

test liberty-second-library {a file with two libraries fails to read} -body {
    set path [file join [temporaryDirectory] twice.lib]
    liberty::write $path test_twice $corner $slews $loads [list $cell]
    set text [library_text $path]
    set handle [open $path w]
    puts $handle $text$text
    close $handle
    liberty::read $path
} -returnCodes error -match glob -result {*a second library}

test liberty-missing {a Liberty file that is not there fails} -body {
    liberty::read [file join $cases absent.lib]
} -returnCodes error -match glob -result {no Liberty file *}

# ARCS
set and2 [dict get $cells::mcml fothar_mcml_and2_1]
set edge [dict create \
    r_start_in_a -0.5 r_end_in_a 0.5 r_first_in_a 0.8e-10 r_second_in_a 1.3e-10 r_middle_in_a 1e-10 \
    r_start_y -0.5 r_end_y 0.5 r_first_y 2e-10 r_second_y 3e-10 r_middle_y 2.5e-10]

test timing-rise {delay between the receivers' crossings, both slews between the thresholds} -body {
    lassign [characterise::timing $edge r Y rise A rise] delay slew input_slew
    list [format %.3g $delay] [format %.3g $slew] [format %.3g $input_slew]
} -result {1.5e-10 1e-10 5e-11}

test timing-swapped {an output that rose where the arc says fall fails} -body {
    characterise::timing $edge r Y fall A rise
} -returnCodes error -match glob -result {y went from -0.5 V to 0.5 V*says fall}

test timing-input-swapped {an input that rose where the event says fall fails} -body {
    characterise::timing $edge r Y rise A fall
} -returnCodes error -match glob -result {in_a went from -0.5 V to 0.5 V*says fall}

test timing-barely-rising {an output that ends just above its start is a rise} -body {
    lindex [characterise::timing [dict replace $edge r_end_y -0.499999] r Y rise A rise] 0
} -match glob -result {1.5*e-10}

test timing-barely-falling {an output that ends just below its start is no rise} -body {
    characterise::timing [dict replace $edge r_end_y -0.500001] r Y rise A rise
} -returnCodes error -match glob -result {*says rise}

test timing-order {thresholds crossed out of order fail} -body {
    characterise::timing [dict replace $edge r_second_y 1.99e-10] r Y rise A rise
} -returnCodes error -match glob -result {*out of order*}

test timing-input-order {input thresholds crossed out of order fail} -body {
    characterise::timing [dict replace $edge r_second_in_a 0.79e-10] r Y rise A rise
} -returnCodes error -match glob -result {in_a crosses*out of order*}

test timing-missing {a run without its input crossing fails} -body {
    characterise::timing [dict remove $edge r_middle_in_a] r Y rise A rise
} -returnCodes error -result {measure r_middle_in_a is missing}

# INPUT SLEWS
# Tables of one arc on a grid of the wires by the loads, each entry's input
# slew given by the function of the slew and load index.
proc slew_tables {slew} {
    set tables [dict create]
    foreach slew_index [characterise::indices $cells::wires] {
        foreach load_index [characterise::indices $cells::loads] {
            dict set tables [list Y A rise $slew_index $load_index] [list 0 0 0 [$slew $slew_index $load_index]]
        }
    }
    return $tables
}
proc growing {slew_index load_index} {
    return [expr {(250 + 100 * $slew_index + $load_index) * 1e-12}]
}
proc level_second {slew_index load_index} {
    return [expr {(250 + 100 * ($slew_index == 1 ? 0 : $slew_index) + 2) * 1e-12}]
}
proc falling_second {slew_index load_index} {
    return [expr {(250 + 100 * ($slew_index == 1 ? 0 : $slew_index) + ($slew_index == 1 ? 1.99 : $load_index)) * 1e-12}]
}

test input-slews-mean {each index is the mean over the loads} -body {
    set slews {}
    foreach slew [characterise::input_slews [slew_tables growing] Y A rise] {
        lappend slews [format %.4g $slew]
    }
    set slews
} -result {2.52e-10 3.52e-10 4.52e-10 5.52e-10 6.52e-10}

test input-slews-level {a slew equal to the one before fails} -body {
    characterise::input_slews [slew_tables level_second] Y A rise
} -returnCodes error -match glob -result {input slews of Y from A (rise) do not grow*}

test input-slews-falling {a slew just below the one before fails} -body {
    characterise::input_slews [slew_tables falling_second] Y A rise
} -returnCodes error -match glob -result {input slews of Y from A (rise) do not grow*}

test input-slews-missing {a grid point without a run fails} -body {
    characterise::input_slews [dict remove [slew_tables growing] {Y A rise 2 3}] Y A rise
} -returnCodes error -match glob -result {key "Y A rise 2 3" not known*}

test slowest-later {a slower state given second replaces the first} -body {
    set tables [characterise::slowest {} key {1e-10 5e-11 -1e-15}]
    characterise::slowest $tables key {2e-10 6e-11 -2e-15}
} -result {key {2e-10 6e-11 -2e-15}}

test slowest-earlier {a faster state given second is dropped} -body {
    set tables [characterise::slowest {} key {2e-10 6e-11 -2e-15}]
    characterise::slowest $tables key {1e-10 5e-11 -1e-15}
} -result {key {2e-10 6e-11 -2e-15}}

test slowest-slew-later {a faster state's greater slew, given second, is kept with the slower state's delay} -body {
    set tables [characterise::slowest {} key {2e-10 5e-11 -2e-15}]
    characterise::slowest $tables key {1e-10 7e-11 -1e-15}
} -result {key {2e-10 7e-11 -2e-15}}

test slowest-slew-earlier {a faster state's greater slew, given first, is kept with the slower state's delay} -body {
    set tables [characterise::slowest {} key {1e-10 7e-11 -1e-15}]
    characterise::slowest $tables key {2e-10 5e-11 -2e-15}
} -result {key {2e-10 7e-11 -2e-15}}

test sense-and2 {the complement pins take the opposite sense} -body {
    list [characterise::sense $and2 {A A_N} A Y] [characterise::sense $and2 {A A_N} A_N Y] \
        [characterise::sense $and2 {B B_N} B Y_N] [characterise::sense $and2 {B B_N} B_N Y_N]
} -result {positive_unate negative_unate negative_unate positive_unate}

test sense-xor2 {the side state decides an XOR2's sense} -body {
    set xor2 [dict get $cells::mcml fothar_mcml_xor2_1]
    list [characterise::sense $xor2 {A A_N} A Y] [characterise::sense $xor2 {B B_N} B_N Y_N]
} -result {non_unate non_unate}

test sense-one-side {an XOR2 held to one side state is unate} -body {
    set xor2 [dict replace [dict get $cells::mcml fothar_mcml_xor2_1] sensitise {A {{B 1}} B {{A 0}}}]
    list [characterise::sense $xor2 {A A_N} A Y] [characterise::sense $xor2 {B B_N} B Y]
} -result {negative_unate positive_unate}

test event-unsensitised {a side state that holds the outputs fails} -body {
    characterise::event $and2 {A A_N} rise {B 0}
} -returnCodes error -match glob -result {A rise does not switch Y*}

test positive-small {a capacitance just above zero stands} -body {
    characterise::positive c VBN 1e-18
} -result 1e-18

test positive-negative {a capacitance just below zero fails} -body {
    characterise::positive c VBN -1e-18
} -returnCodes error -result {c VBN: capacitance -1e-18 is not positive}

# CAPACITANCE AND LEAKAGE
# A linear stand-in cell: pins of 2, 3, 4 and 1 fF, and 50 uA from VDD to VSS.
set test_description [dict create ports {A A_N Y Y_N VBN VBP VDD VSS} pairs {{A A_N}} \
    receivers {A {QA QA_N}} outputs {{Y Y_N}} bias {VBN VBP} logic {Y {$A} Y_N {!$A}} \
    function {Y A Y_N !A} sensitise {A {{}}}]
set test_corner [lindex [corners::read [file join $cases corners.toml]] 0]
set characterise::root [temporaryDirectory]
proc characterise::netlist {cell} {
    if {[string match sg13g2_* $cell]} {
        return ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }
    return ".include [file join $::cases $cell.spice]"
}
proc characterise::fixture {} {
    return "vfixture_vbn vbn 0 0.5\nvfixture_vbp vbp 0 0.3"
}

test hand-pins {VDD times the VSS current, each pin's capacitance in both states} -body {
    set folder [characterise::pins_deck $test_corner [dict create fothar_test_load $test_description] {}]
    pool::run [list $folder] 1
    set values [characterise::measured $folder]
    list [near [measures::get $values fothar_test_load_state0] [expr {1.2 * 50e-6}] 0.001] \
        [near [measures::get $values fothar_test_load_state1] [expr {1.2 * 50e-6}] 0.001] \
        [near [measures::get $values fothar_test_load_a_state0_capacitance] 2e-15 0.01] \
        [near [measures::get $values fothar_test_load_a_state1_capacitance] 2e-15 0.01] \
        [near [measures::get $values fothar_test_load_a_n_state0_capacitance] 3e-15 0.01] \
        [near [measures::get $values fothar_test_load_a_n_state1_capacitance] 3e-15 0.01] \
        [near [measures::get $values fothar_test_load_vbn_capacitance] 4e-15 0.01]
} -result {1 1 1 1 1 1 1}

# The standard load's B at 5 and 6 fF by state, B_N at 7 fF.
set receiving [dict create]
foreach state {0 1 2 3} {
    dict set receiving fothar_mcml_and2_1_b_state${state}_capacitance [expr {$state % 2 ? 6e-15 : 5e-15}]
    dict set receiving fothar_mcml_and2_1_b_n_state${state}_capacitance 7e-15
}

proc femto {values} {
    lmap value $values {format %.4g [expr {$value * 1e15}]}
}

test net-loads-sides {a true output's net takes B, a complement's B_N, each as its mean over the states} -body {
    list [femto [characterise::net_loads [dict get $cells::mcml fothar_mcml_and2_1] Y $receiving]] \
        [femto [characterise::net_loads [dict get $cells::mcml fothar_mcml_and2_1] Y_N $receiving]] \
        [femto [characterise::net_loads [dict get $cells::flop fothar_mcml_dff_1] Q_N $receiving]]
} -result {{6.5 10.5 15.5 25.5 45.5} {8 12 17 27 47} {8 12 17 27 47}}

test net-loads-missing {a pins deck without B_N's capacitance in a state fails} -body {
    characterise::net_loads [dict get $cells::mcml fothar_mcml_fanout2_1] Y2_N \
        [dict remove $receiving fothar_mcml_and2_1_b_n_state2_capacitance]
} -returnCodes error -result {measure fothar_mcml_and2_1_b_n_state2_capacitance is missing}

test net-loads-negative {a receiving pin whose capacitance is not positive fails} -body {
    characterise::net_loads [dict get $cells::mcml fothar_mcml_and2_1] Y \
        [dict replace $receiving fothar_mcml_and2_1_b_state1_capacitance -1e-16]
} -returnCodes error -result {fothar_mcml_and2_1 B: capacitance -1e-16 is not positive}

# A 50 uA supply current with a Gaussian pulse of 100 uA and 50 ps on top,
# at the characteriser's largest step: 1.2 V times the pulse's 8.862 fC
# (100 uA times 50 ps times the root of pi) is 10.635 fJ.
test energy-hand {supply energy beyond the settled power, by the charge integrator} -body {
    set folder [characterise::folder $test_corner energy]
    set step $characterise::largest_step
    characterise::write $folder [join [list \
        [characterise::header $test_corner energy] \
        "vvdd vdd 0 {vdd}" {*}[characterise::integrator vvdd] \
        "rload vdd 0 24k" \
        "bedge vdd 0 i=100u * exp(-((time - 1n) / 50p)^2)" \
        .control \
        "tran $step 3.02n 0 $step" \
        {*}[characterise::charge_measure e_charge_vdd vvdd 3e-9] \
        "meas tran e_current_vdd find i(vvdd) at=3n" \
        "let e_window = 3n" \
        "print e_charge_vdd >> measures.txt" \
        "print e_current_vdd >> measures.txt" \
        "print e_window >> measures.txt" \
        .endc .end] \n]
    pool::run [list $folder] 1
    near [characterise::energy [characterise::measured $folder] e 1.2] 10.635e-15 0.005
} -result 1

test energy-operating-point {the integrator leaves the operating point to a DC method} -body {
    set handle [open [file join $characterise::root build characterise [dict get $test_corner name] energy deck.log]]
    set log [read $handle]
    close $handle
    string first "Transient op" $log
} -result -1

test hand-pins-bias {the pins deck prints the fixture's bias at each of its operating points} -body {
    set values [characterise::measured [file join $characterise::root build characterise [dict get $test_corner name] pins]]
    characterise::bias_steady $values [characterise::operating_points [dict create fothar_test_load $test_description] {}]
    list [expr {[measures::get $values point1_vbn]}] [expr {[measures::get $values point1_vbp]}]
} -result {0.5 0.3}

# BIAS POINTS
proc bias_points {vbn vbp} {
    set values [dict create]
    set point 0
    foreach n $vbn p $vbp {
        dict set values point${point}_vbn $n
        dict set values point${point}_vbp $p
        incr point
    }
    return $values
}

test bias-steady-within {VBP 0.9 mV off at a later point stands} -body {
    characterise::bias_steady [bias_points {0.444 0.444 0.444} {0.4158 0.4158 0.4167}] 3
} -result {}

test bias-steady-past {VBP 1.1 mV off at a later point fails} -body {
    characterise::bias_steady [bias_points {0.444 0.444 0.444} {0.4158 0.4158 0.4169}] 3
} -returnCodes error -result {the fixture's VBP is 0.4169 V at operating point 2 of the pins deck and 0.4158 V at the first}

test bias-steady-first {a first point off the others fails at the second} -body {
    characterise::bias_steady [bias_points {0.446 0.444 0.444} {0.4158 0.4158 0.4158}] 3
} -returnCodes error -result {the fixture's VBN is 0.4440 V at operating point 1 of the pins deck and 0.4460 V at the first}

test bias-steady-missing {a point that the deck did not print fails} -body {
    characterise::bias_steady [bias_points {0.444 0.444} {0.4158 0.4158}] 3
} -returnCodes error -result {measure point2_vbn is missing}

test operating-points {a state for each pair combination and one for each bias cell} -body {
    characterise::operating_points [dict create and2 [dict create pairs {{A A_N} {B B_N}}] fanout [dict create pairs {{A A_N}}]] \
        [dict create bias {}]
} -result 7

test pool-failure {a deck that ngspice cannot read fails the pool} -body {
    set folder [characterise::folder $test_corner broken]
    characterise::write $folder "broken\n.include [file join $cases absent.spice]\n.end"
    pool::run [list $folder] 1
} -returnCodes error -match glob -result {ngspice failed in *broken}

# TIES
set test_tie [dict create ports {HI LO VDD VSS} constants {HI 1 LO 0}]

proc tie_measures {text} {
    set folder [characterise::folder $::test_corner ties]
    set handle [open [file join $folder measures.txt] w]
    puts -nonewline $handle $text
    close $handle
}

# A cell's cell_leakage_power in a Liberty file's text, in its unit.
proc stated_leakage {text cell} {
    set at [string first "cell ($cell)" $text]
    if {$at < 0 || ![regexp -start $at {cell_leakage_power : ([^;]+);} $text -> value]} {
        error "no leakage of $cell in the Liberty"
    }
    return $value
}

test tie-hand {VDD times the supply current with the outputs open, each output a constant} -body {
    set folder [characterise::tie_deck $test_corner [dict create fothar_test_tie $test_tie]]
    pool::run [list $folder] 1
    set entry [characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576]
    list [near [dict get $entry leakage] [expr {1.2 * 1.2 / 1.44e6}] 0.001] [dict get $entry area] [dict get $entry pins]
} -result {1 7.2576 {{name HI direction output function 1} {name LO direction output function 0}}}

test tie-swapped {an output away from its rail fails} -body {
    set folder [characterise::tie_deck $test_corner [dict create fothar_test_tie_swapped $test_tie]]
    pool::run [list $folder] 1
    characterise::tie_cell $test_corner fothar_test_tie_swapped $test_tie 7.2576
} -returnCodes error -match glob -result {fothar_test_tie_swapped HI sits at *away from its rail at 1.2 V}

test tie-missing {a run that printed nothing fails} -body {
    characterise::folder $test_corner ties
    characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576
} -returnCodes error -match glob -result {no measures in *ties/measures.txt}

test tie-garbled {a line that is not a measure fails} -body {
    tie_measures "fothar_test_tie_supply = 1e-06\nfothar_test_tie_hi_level 1.2\n"
    characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576
} -returnCodes error -match glob -result {*not a measure: fothar_test_tie_hi_level 1.2}

test tie-failed {a measure that ngspice left empty fails} -body {
    tie_measures "fothar_test_tie_supply = \nfothar_test_tie_hi_level = 1.2\nfothar_test_tie_lo_level = 0\n"
    characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576
} -returnCodes error -match glob -result {*measure fothar_test_tie_supply failed}

test tie-absent {a level that the deck did not print fails} -body {
    tie_measures "fothar_test_tie_supply = 1e-06\nfothar_test_tie_hi_level = 1.2\n"
    characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576
} -returnCodes error -result {measure fothar_test_tie_lo_level is missing}

test tie-negative {supply power that flows back into VDD fails} -body {
    tie_measures "fothar_test_tie_supply = -1e-12\nfothar_test_tie_hi_level = 1.2\nfothar_test_tie_lo_level = 0\n"
    characterise::tie_cell $test_corner fothar_test_tie $test_tie 7.2576
} -returnCodes error -result {fothar_test_tie: supply power -1e-12 W is not positive}

# The same deck on the kit's own tie cells gives the kit's own figures.
test tie-kit {sg13g2_tiehi and sg13g2_tielo within 1% of the kit's Liberty leakage at every corner} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set ties {sg13g2_tiehi {ports {L_HI VDD VSS} constants {L_HI 1}} sg13g2_tielo {ports {L_LO VDD VSS} constants {L_LO 0}}}
    set far {}
    foreach corner [corners::read [file join $root signoff fothar.limits.toml]] {
        set library [string map {fothar sg13g2_stdcell} [dict get $corner library]]
        set text [files::text [file join $kit $library.lib] "kit Liberty file"]
        dict for {cell description} $ties {
            set folder [characterise::tie_deck $corner [dict create $cell $description]]
            pool::run [list $folder] 1
            set leakage [dict get [characterise::tie_cell $corner $cell $description 0] leakage]
            set stated [stated_leakage $text $cell]
            if {![near $leakage [expr {$stated * 1e-12}] 0.01]} {
                lappend far "$cell at [dict get $corner name]: $leakage W against $stated pW"
            }
        }
    }
    set far
} -result {}

# The committed typical Liberty against a second simulation of the extracted
# tie: the supply power of a power-up transient, averaged over its last 10 us
# once the diode nodes have settled.
test tie-transient {the tie's typical leakage is the settled supply power after power-up} -body {
    set corner [lindex [corners::read [file join $root signoff fothar.limits.toml]] 0]
    set folder [characterise::folder $corner tie_transient]
    characterise::write $folder [join [list \
        [characterise::header $corner tie_transient] \
        ".include [file join $root build extracted fothar_tie_1.spice]" \
        "vvdd vdd 0 pwl(0 0 10n {vdd})" \
        "xtie hi lo vdd 0 fothar_tie_1" \
        .control \
        "option abstol=1e-15" \
        "tran 1n 100u 0 200n" \
        "meas tran current avg i(vvdd) from=90u to=100u" \
        "let supply = -[dict get $corner vdd] * current" \
        "print supply >> measures.txt" \
        .endc .end] \n]
    pool::run [list $folder] 1
    set transient [measures::get [characterise::measured $folder] supply]
    set text [files::text [file join $root lib fothar_typ_1p20V_25C.lib] "Liberty file"]
    near [expr {[stated_leakage $text fothar_tie_1] * 1e-12}] $transient 0.02
} -result 1

# VERILOG
test verilog-expression {Tcl logic as Verilog over the pairs' values} -body {
    verilog::expression {!($A && $B)}
} -result {~(A_value & B_value)}

test verilog-delay {the middle entry of the table} -body {
    set library [dict create tables [dict create {c Y A cell_rise} {{1 2 3} {4 5 6} {7 8 9}}]]
    verilog::delay $library c Y A cell_rise
} -result 5

test verilog-no-table {an arc missing from the Liberty fails} -body {
    verilog::delay [dict create tables {}] c Y A cell_rise
} -returnCodes error -result {no cell_rise of c Y from A in the Liberty}

test verilog-tie {each output assigned its constant, no specify block} -body {
    set text [verilog::tie fothar_test_tie $test_tie]
    list [regexp -all {assign HI = 1'b1;} $text] [regexp -all {assign LO = 1'b0;} $text] \
        [regexp {output HI, LO;} $text] [regexp {specify} $text]
} -result {1 1 1 0}

# FLIP-FLOPS
proc search {moved_pass moved_fail constraint} {
    return [dict create s0_pass 1.2e-10 s0_fail 1.1e-10 s0_moved_pass $moved_pass \
        s0_moved_fail $moved_fail s0_constraint $constraint]
}

test flop-answer {a bracket that moved at both ends gives its constraint} -body {
    flop::answer [search 1 1 1.9e-10] deck s0
} -result 1.9e-10

test flop-answer-negative {a negative hold stands} -body {
    flop::answer [search 1 1 -7.9e-11] deck s0
} -result -7.9e-11

test flop-answer-no-fail {a bracket whose failing end never moved fails} -body {
    flop::answer [search 1 0 1.9e-10] deck s0
} -returnCodes error -result {deck: the fail end of search s0 never moved, so its answer lies outside the bracket}

test flop-answer-no-pass {a bracket whose passing end never moved fails} -body {
    flop::answer [search 0 1 1.9e-10] deck s0
} -returnCodes error -match glob -result {*pass end of search s0 never moved*}

test flop-answer-unmeasured {a pass whose crossing was not found fails} -body {
    flop::answer [search 1 1 -1] deck s0
} -returnCodes error -result {deck: search s0 found no crossing to measure its constraint from}

test flop-answer-missing {a search that the deck did not print fails} -body {
    flop::answer [dict remove [search 1 1 1e-10] s0_constraint] deck s0
} -returnCodes error -result {measure s0_constraint is missing}

proc clock_tables {slews} {
    set tables [dict create]
    foreach wire_index $flop::clock_wires slew $slews {
        foreach load_index [characterise::indices $cells::loads] {
            dict set tables [list rise $wire_index $load_index] [list 4e-10 3e-10 1e-15 $slew]
        }
    }
    return $tables
}

test flop-clock-slews {one slew for each clock wire, the mean over the loads} -body {
    lmap slew [flop::clock_slews [clock_tables {4.1e-10 4.7e-10 6.4e-10 1.05e-9}] rise] {format %.4g $slew}
} -result {4.1e-10 4.7e-10 6.4e-10 1.05e-09}

test flop-clock-slews-level {a slew equal to the one before fails} -body {
    flop::clock_slews [clock_tables {4.1e-10 4.1e-10 6.4e-10 1.05e-9}] rise
} -returnCodes error -match glob -result {clock slews of the rise edge do not grow*}

test flop-clock-slews-falling {a slew just below the one before fails} -body {
    flop::clock_slews [clock_tables {4.1e-10 4.09e-10 6.4e-10 1.05e-9}] rise
} -returnCodes error -match glob -result {clock slews of the rise edge do not grow*}

test flop-rows {rows by clock wire, columns by load} -body {
    set tables [clock_tables {4.1e-10 4.7e-10 6.4e-10 1.05e-9}]
    dict set tables {rise 2 3} {5e-10 3e-10 1e-15 4.7e-10}
    lindex [flop::rows $tables rise 0] 1
} -result {4e-10 4e-10 4e-10 5e-10 4e-10}

proc pulses {high_rise high_fall} {
    set folder [file join [temporaryDirectory] build characterise test]
    foreach dir {rise fall} width [list $high_rise $high_fall] {
        file mkdir [file join $folder c.high.$dir]
        set handle [open [file join $folder c.high.$dir measures.txt] w]
        puts $handle "p0_pass = 1e-12\np0_fail = -4e-12\np0_moved_pass = 1\np0_moved_fail = 1\np0_constraint = $width"
        close $handle
    }
}

test flop-pulse-rise {the greater width, from the rise} -setup {
    set root $characterise::root
    set characterise::root [temporaryDirectory]
    pulses 1.6e-10 1.5e-10
} -body {
    flop::pulse [dict create name test] c high
} -cleanup {
    set characterise::root $root
} -result 1.6e-10

test flop-pulse-fall {the greater width, from the fall} -setup {
    set root $characterise::root
    set characterise::root [temporaryDirectory]
    pulses 1.5e-10 1.6e-10
} -body {
    flop::pulse [dict create name test] c high
} -cleanup {
    set characterise::root $root
} -result 1.6e-10

test flop-pulse-missing {a deck that left no measures fails} -setup {
    set root $characterise::root
    set characterise::root [temporaryDirectory]
    pulses 1.5e-10 1.6e-10
    file delete [file join [temporaryDirectory] build characterise test c.high.fall measures.txt]
} -body {
    flop::pulse [dict create name test] c high
} -cleanup {
    set characterise::root $root
} -returnCodes error -match glob -result {no measures in *c.high.fall*}

test flop-pulse-shape {a setting below zero turns the gate back at its share of the swing} -body {
    set lines [flop::alter_pulse {CLK CLK_N} {0.7 1.2} 1e-10 -1e-10 [dict create vdd 1.2] clock]
    list [lindex $lines 1] [lindex $lines 7] [lindex $lines end-1]
} -result {{let clock_rise = 4.16667e-10 + (clock_setting - abs(clock_setting)) / 2} {let clock_peak = 0.7 + (1.2 - 0.7) * clock_rise / 4.16667e-10} {alter @vclk[pwl] = [ 0 0.7 $&clock_t0 0.7 $&clock_r0 $&clock_peak $&clock_t1 $&clock_peak $&clock_r1 0.7 ]}}

test flop-steady {a pair without edges holds its level, the complement mirrored} -body {
    flop::alter_pair {D D_N} {1.2} {} [dict create vdd 1.2] data
} -result {{alter @vd[pwl] = [ 0 1.2 1 1.2 ]} {alter @vd_n[pwl] = [ 0 0.7 1 0.7 ]}}

test liberty-vector-count {a constraint row with a value too few fails} -body {
    liberty::vector rise_constraint constraint_template {1e-10 2e-10} 1e9 {0.29 0.32 0.44} ""
} -returnCodes error -result {rise_constraint has 2 values for 3 slews}

test liberty-constraint-read {constraint tables read back under their timing type} -body {
    set path [file join [temporaryDirectory] flop.lib]
    set arc [dict create related CLK type setup_rising rise_index {2.9e-10 3.2e-10 4.4e-10} \
        fall_index {2.8e-10 3.1e-10 4.2e-10} rise_constraint {1.9e-10 2e-10 2.2e-10} fall_constraint {1.8e-10 1.9e-10 2.1e-10}]
    set cell [dict create name c area 1 pins [list [dict create name D direction input constraints [list $arc]]]]
    liberty::write $path test [dict create vdd 1.2 temp 25] $cells::slews $cells::loads [list $cell] [lrange $cells::slews 0 2]
    set library [liberty::read $path]
    list [dict get $library tables {c D CLK setup_rising.fall_constraint}] \
        [dict get $library indices {c D CLK setup_rising.rise_constraint}]
} -result {{{0.18 0.19 0.21}} {{0.29 0.32 0.44}}}

foreach name {units.lib order.lib first.lib second.lib twice.lib flop.lib build} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
