package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases characterise]
source [file join $root tcl chain.tcl]

# INTERPOLATION
set rows {{1 2} {3 4}}
set indices {{0 1} {0 1}}

test interpolate-middle {halfway along both indices of a 2 by 2 table} -body {
    chain::interpolate $rows $indices 0.5 0.5
} -result 2.5

test interpolate-point {a grid point gives its entry} -body {
    chain::interpolate {{1 2 4} {3 5 9}} {{0 1} {0 1 2}} 1 2
} -result 9.0

test interpolate-beyond {past the last slew along the last two rows} -body {
    chain::interpolate $rows $indices 2 0
} -result 5.0

test interpolate-rows {a table with a row too few fails} -body {
    chain::interpolate {{1 2}} $indices 0.5 0.5
} -returnCodes error -result {a table of 1 rows for 2 slews}

test interpolate-columns {a row with an entry too few fails} -body {
    chain::interpolate {{1 2} {3}} $indices 0.5 0.5
} -returnCodes error -result {a table row of 1 for 2 loads}

test bracket-level {an index that does not grow fails} -body {
    chain::bracket {0.2 0.2 0.3} 0.25
} -returnCodes error -result {an index that does not grow: 0.2 0.2 0.3}

test bracket-single {an index of one point fails} -body {
    chain::bracket {0.2} 0.2
} -returnCodes error -result {an index of 1 points}

# COMPARISON
test compare-within {a table 4.99% above the chain passes} -body {
    dict get [chain::compare 104.99e-12 100e-12] pass
} -result 1

test compare-past {a table 5.01% above the chain fails} -body {
    dict get [chain::compare 105.01e-12 100e-12] pass
} -result 0

test compare-below {a table 5.01% below the chain fails} -body {
    dict get [chain::compare 94.99e-12 100e-12] pass
} -result 0

test compare-least-within {1.9 ps on a 20 ps figure passes} -body {
    dict get [chain::compare 21.9e-12 20e-12] pass
} -result 1

test compare-least-past {2.1 ps on a 20 ps figure fails} -body {
    dict get [chain::compare 22.1e-12 20e-12] pass
} -result 0

test worst-later {a larger error given second is the worst} -body {
    dict get [chain::worst [list [dict create error 1.0] [dict create error -3.0]]] error
} -result -3.0

test worst-earlier {a larger error given first stays the worst} -body {
    dict get [chain::worst [list [dict create error 3.0] [dict create error -1.0]]] error
} -result 3.0

# POINTS
proc indices {grid values} {
    lsort -integer -unique [lmap value $values {lsearch -exact $grid $value}]
}

foreach place {0 1 2} {
    test points-rows-$place "the grid points of corner $place reach every row and every column" -body {
        set grid [lrange [chain::points $place] 0 end-[llength $chain::between]]
        list [indices $cells::wires [lmap point $grid {lindex $point 0}]] \
            [indices $cells::loads [lmap point $grid {lindex $point 1}]]
    } -result {{0 1 2 3 4} {0 1 2 3 4}}
}

test points-entries {the three corners read fifteen different entries} -body {
    set entries {}
    foreach place {0 1 2} {
        foreach point [lrange [chain::points $place] 0 end-[llength $chain::between]] {
            lassign $point wire load
            lappend entries [lsearch -exact $cells::wires $wire],[lsearch -exact $cells::loads $load]
        }
    }
    llength [lsort -unique $entries]
} -result 15

test points-between {each point off the grid lies strictly between grid points on both axes} -body {
    lmap point $chain::between {
        lassign $point wire load
        format "%.3f %.3f" [lindex [chain::bracket $cells::wires $wire] 1] [lindex [chain::bracket $cells::loads $load] 1]
    }
} -result {{0.316 0.500} {0.500 0.400}}

test stop-rule {a point's run ends by the characteriser's rule} -body {
    format %.4g [chain::stop 20e-15 5e-15]
} -result 4.917e-09

# RUNS
set corners [list [dict create name tt] [dict create name ss] [dict create name ff]]

proc chosen {argv corners} {
    set names {}
    foreach run [chain::runs $argv $corners] {
        lassign $run corner cell pin output points
        lappend names "[dict get $corner name] $cell $pin [llength $points]"
    }
    return $names
}

test runs-all {without options every case runs at every corner} -body {
    llength [chain::runs {} $corners]
} -result [expr {3 * [llength $chain::cases]}]

test runs-narrowed {one corner and one cell give that cell's cases there} -body {
    chosen {--corner ss --cell fothar_mcml_and2_1} $corners
} -result {{ss fothar_mcml_and2_1 A 7} {ss fothar_mcml_and2_1 B 7}}

test runs-place {a corner narrowed alone keeps its own points} -body {
    lindex [chain::runs {--corner ff --cell fothar_mcml_and2_1} $corners] 0 4 0
} -result {1e-15 10e-15}

test runs-probes {the XOR2's B at ff carries the review's two points past the corner's own} -body {
    lmap run [chain::runs {--corner ff --cell fothar_mcml_xor2_1} $corners] {
        list [lindex $run 2] [llength [lindex $run 4]] [lindex $run 4 end]
    }
} -result {{A 7 {30e-15 7e-15}} {B 9 {28.6e-15 28.6e-15}}}

test runs-two-corners {a corner given twice over runs at both, in the specification's order} -body {
    lmap name [chosen {--corner ff --corner tt --cell fothar_mcml_fanout2_1} $corners] {lindex $name 0}
} -result {tt ff}

test runs-unknown-corner {a corner that the specification does not name fails} -body {
    chain::runs {--corner typical} $corners
} -returnCodes error -result {no corner typical among ff ss tt}

test runs-unknown-cell {a cell without cases fails} -body {
    chain::runs {--cell fothar_mcml_bias_1} $corners
} -returnCodes error -match glob -result {no cell fothar_mcml_bias_1 among *}

test runs-missing-name {an option without its name fails} -body {
    chain::runs {--corner tt --cell} $corners
} -returnCodes error -result {--cell needs a name}

test runs-unknown-option {an option that is not known fails} -body {
    chain::runs {--corners tt} $corners
} -returnCodes error -match glob -result {usage: *}

# DECK
set deck [chain::deck [dict create name tt process tt res typ temp 25 vdd 1.2] \
    fothar_mcml_and2_1 B Y {{1e-15 5e-15} {160e-15 40e-15}}]

test deck-wires {each point sets the input wire apart from the load} -body {
    regexp -all -line {^alter c\S+ = .*$} $deck
} -result 12

test deck-alters {the second point's input wire is 160 fF and its loads 40 fF} -body {
    set lines [regexp -all -inline -line {^alter c\S+ = .*$} $deck]
    lrange $lines 6 end
} -result {{alter cin = 1.6e-13} {alter cin_n = 1.6e-13} {alter co_y = 4e-14} {alter co_y_n = 4e-14} {alter cw_y = 4e-14} {alter cw_y_n = 4e-14}}

test deck-stops {each point runs to its own stop, rise and fall} -body {
    regexp -all -inline -line {^tran .*$} $deck
} -result {{tran 2e-11 3.77667e-09 0 2e-11} {tran 2e-11 3.77667e-09 0 2e-11} {tran 2e-11 1.54167e-08 0 2e-11} {tran 2e-11 1.54167e-08 0 2e-11}}

test deck-names {each point's measures carry its own prefix} -body {
    lsort -unique [regexp -all -inline {p\d_s\d_(?:rise|fall)_delay} $deck]
} -result {p0_s0_fall_delay p0_s0_rise_delay p1_s0_fall_delay p1_s0_rise_delay}

test flop-deck {one edge times Q's rise and fall in two copies, each slave holding the complement} -body {
    set flop [chain::flop_deck [dict create name tt process tt res typ temp 25 vdd 1.2] \
        fothar_mcml_dff_1 CLK Q {{1e-15 5e-15} {2e-14 1e-15}}]
    list [regexp -all -inline -line {^\.ic .*$} $flop] [regexp -all -line {^tran } $flop] \
        [regexp -all -inline -line {^alter cin_rise = .*$} $flop] \
        [lsort [regexp -all -inline {p1_s0_(?:rise|fall)_delay} [join [regexp -all -inline -line {^let p.*$} $flop]]]]
} -result {{{.ic v(x_rise.s)=0.7 v(x_rise.s_n)=1.2} {.ic v(x_fall.s)=1.2 v(x_fall.s_n)=0.7}} 2 {{alter cin_rise = 1e-15} {alter cin_rise = 2e-14}} {p1_s0_fall_delay p1_s0_rise_delay}}

test flop-deck-pin {a flip-flop timed from its data pin fails} -body {
    chain::flop_deck [dict create name tt process tt res typ temp 25 vdd 1.2] fothar_mcml_dff_1 D Q {{1e-15 5e-15}}
} -returnCodes error -result {fothar_mcml_dff_1: the chain times Q from CLK only}

test flop-prefixes {a flip-flop's point has one state} -body {
    chain::prefixes fothar_mcml_dff_1 CLK 3
} -result p3_s0_

# CONSTRAINTS
test constraint-table {a hold deck that stores 1 stands for D's fall after the edge} -body {
    list [chain::constraint_table setup rise] [chain::constraint_table hold rise] [chain::constraint_table hold fall]
} -result {{setup_rising.rise_constraint rise} {hold_rising.fall_constraint fall} {hold_rising.rise_constraint rise}}

proc line {slews values slew} {
    set slew_value $slew
    set expression [string map [list slew_value $slew] [chain::line $slews $values slew_value]]
    set expression [string map {" ge " " >= " " lt " " < " " and " " && "} $expression]
    return [format %.4g [expr $expression]]
}

test constraint-line-between {a slew between the second and third points, by hand} -body {
    line {0.3 0.4 1.0} {0.2 0.21 0.25} 0.7e-9
} -result 2.3e-10

test constraint-line-first {a slew between the first two points} -body {
    line {0.3 0.4 1.0} {0.2 0.21 0.25} 0.35e-9
} -result 2.05e-10

test constraint-line-below {a slew below the grid follows the first two points} -body {
    line {0.3 0.4 1.0} {0.2 0.21 0.25} 0.2e-9
} -result 1.9e-10

test constraint-line-above {a slew beyond the grid follows the last two} -body {
    line {0.3 0.4 1.0} {0.2 0.21 0.25} 1.6e-9
} -result 2.9e-10

test constraint-line-count {a row with a value too few fails} -body {
    chain::line {0.3 0.4 1.0} {0.2 0.21} s
} -returnCodes error -result {a constraint row of 2 values for 3 slews}

proc constraint_values {works short measured} {
    set values [dict create]
    foreach prefix {w0 w1} {
        dict set values ${prefix}_slew 3e-10
        dict set values ${prefix}_table 2e-10
        dict set values ${prefix}_table_pass $works
        dict set values ${prefix}_table_constraint $measured
        dict set values ${prefix}_short_pass $short
        dict set values ${prefix}_short_constraint 1.4e-10
    }
    return $values
}

test constraint-pass {works at the table's value and disturbed 30% short} -body {
    lmap result [chain::constraint_check [constraint_values 1 0 2.001e-10] c setup rise] {dict get $result pass}
} -result {1 1}

test constraint-fails {a cell that fails at the table's value differs} -body {
    lmap result [chain::constraint_check [constraint_values 0 0 2e-10] c setup rise] {dict get $result pass}
} -result {0 0}

test constraint-undisturbed {a cell that still works 30% short differs} -body {
    lmap result [chain::constraint_check [constraint_values 1 1 2e-10] c setup rise] {dict get $result pass}
} -result {0 0}

test constraint-placed-within {a run placed 5% off the table's value stands} -body {
    lmap result [chain::constraint_check [constraint_values 1 0 2.099e-10] c setup rise] {dict get $result pass}
} -result {1 1}

test constraint-placed-past {a run placed just past 5% off differs} -body {
    lmap result [chain::constraint_check [constraint_values 1 0 2.101e-10] c setup rise] {dict get $result pass}
} -result {0 0}

test constraint-missing {a wire that the deck did not print fails} -body {
    chain::constraint_check [dict remove [constraint_values 1 0 2e-10] w1_short_pass] c setup rise
} -returnCodes error -result {measure w1_short_pass is missing}

set listed {{tt hold fall 10e-15} {ff hold rise 80e-15}}

test verdict-pass {an unlisted case that passes} -body {
    chain::verdict [dict create kind hold dir fall wire 1e-14 pass 1] tt $listed
} -result pass

test verdict-miss {a listed case that fails is a miss: hold stored 1 is D's fall} -body {
    chain::verdict [dict create kind hold dir rise wire 1e-14 pass 0] tt $listed
} -result miss

test verdict-unlisted {an unlisted case that fails differs} -body {
    chain::verdict [dict create kind hold dir fall wire 1e-14 pass 0] tt $listed
} -result differs

test verdict-listed-passes {a listed case that passes differs, so that its row goes} -body {
    chain::verdict [dict create kind hold dir fall wire 8e-14 pass 1] ff $listed
} -result differs

test verdict-other-corner {a miss listed at one corner is not one at another} -body {
    chain::verdict [dict create kind hold dir rise wire 1e-14 pass 0] ss $listed
} -result differs

test constraint-deck {each wire runs its slew, then each trial twice} -body {
    set library [dict create tables [dict create {fothar_mcml_dff_1 D CLK hold_rising.fall_constraint} {{-0.079 -0.07 -0.066 -0.038}}] \
        indices [dict create {fothar_mcml_dff_1 D CLK hold_rising.fall_constraint} {{0.3 0.32 0.39 1.01}}]]
    set deck [chain::constraint_deck [dict create name tt process tt res typ temp 25 vdd 1.2] \
        fothar_mcml_dff_1 hold rise $library]
    list [regexp -all -line {^tran } $deck] [regexp -all -inline -line {^alter cwire_d = .*$} $deck] \
        [regexp -all -inline -line {^\.ic .*$} $deck]
} -result {12 {{alter cwire_d = 1e-14} {alter cwire_d = 8e-14}} {{.ic v(xdut.s)=0.7 v(xdut.s_n)=1.2}}}

test deck-states {the XOR2's B runs with A at 0 and at 1, each point and edge} -body {
    set xor2 [chain::deck [dict create name tt process tt res typ temp 25 vdd 1.2] \
        fothar_mcml_xor2_1 B Y {{1e-15 5e-15}}]
    list [regexp -all -inline -line {^alter vside_a = .*$} $xor2] [regexp -all -line {^tran } $xor2] \
        [lsort [regexp -all -inline {p0_s\d_(?:rise|fall)_delay} [join [regexp -all -inline -line {^let p.*$} $xor2]]]]
} -result {{{alter vside_a = 0.7} {alter vside_a = 1.2}} 4 {p0_s0_fall_delay p0_s0_rise_delay p0_s1_fall_delay p0_s1_rise_delay}}

# CHECK
# The B pin's 5 fF puts each load 5 fF up the tables' load index.
set library [dict create \
    tables [dict create \
        {fothar_mcml_and2_1 Y B cell_rise} {{0.2 0.3} {0.4 0.5}} \
        {fothar_mcml_and2_1 Y B rise_transition} {{0.2 0.2} {0.2 0.2}} \
        {fothar_mcml_and2_1 Y B cell_fall} {{0.2 0.3} {0.4 0.5}} \
        {fothar_mcml_and2_1 Y B fall_transition} {{0.2 0.2} {0.2 0.2}}] \
    indices [dict create \
        {fothar_mcml_and2_1 Y B cell_rise} {{0.1 0.3} {0.006 0.026}} \
        {fothar_mcml_and2_1 Y B rise_transition} {{0.1 0.3} {0.006 0.026}} \
        {fothar_mcml_and2_1 Y B cell_fall} {{0.1 0.3} {0.006 0.026}} \
        {fothar_mcml_and2_1 Y B fall_transition} {{0.1 0.3} {0.006 0.026}}] \
    capacitances [dict create {fothar_mcml_and2_1 B} 0.005]]
set values [dict create p0_s0_rise_delay 0.35e-9 p0_s0_rise_input 0.2e-9 p0_s0_rise_output 0.2e-9 \
    p0_s0_fall_delay 0.35e-9 p0_s0_fall_input 0.2e-9 p0_s0_fall_output 0.2e-9]

test check-units {slews in ns and loads in pF against a chain in seconds and farads} -body {
    set results [chain::check $library $values p0_s0_ fothar_mcml_and2_1 B Y 1e-15 11e-15]
    list [llength $results] [dict get [lindex $results 0] pass] [format %.3g [dict get [lindex $results 0] expected]]
} -result {4 1 3.5e-10}

test check-load {the load, not the input wire, picks the column} -body {
    set results [chain::check $library $values p0_s0_ fothar_mcml_and2_1 B Y 21e-15 1e-15]
    format %.3g [dict get [lindex $results 0] expected]
} -result 3e-10

test check-receiver {the receiving pin's capacitance adds to the load, as a timer reads the table} -body {
    set larger [dict replace $library capacitances [dict create {fothar_mcml_and2_1 B} 0.015]]
    lmap pins [list $library $larger] {
        set results [chain::check $pins $values p0_s0_ fothar_mcml_and2_1 B Y 1e-15 1e-15]
        list [format %.3g [dict get [lindex $results 0] expected]] [format %.3g [dict get [lindex $results 0] net]]
    }
} -result {{3e-10 6e-15} {3.5e-10 1.6e-14}}

test check-no-receiver {a Liberty without the receiving pin's capacitance fails} -body {
    chain::check [dict replace $library capacitances {}] $values p0_s0_ fothar_mcml_and2_1 B Y 1e-15 11e-15
} -returnCodes error -result {no capacitance of fothar_mcml_and2_1 B in the Liberty}

test check-raised {an entry at the point raised by 10% fails} -body {
    set raised [dict get $library tables]
    set slower [dict create p0_s0_rise_delay 0.5e-9 p0_s0_rise_input 0.3e-9 p0_s0_rise_output 0.2e-9 \
        p0_s0_fall_delay 0.5e-9 p0_s0_fall_input 0.3e-9 p0_s0_fall_output 0.2e-9]
    set before [lmap result [chain::check $library $slower p0_s0_ fothar_mcml_and2_1 B Y 1e-15 21e-15] {dict get $result pass}]
    dict set raised {fothar_mcml_and2_1 Y B cell_fall} {{0.2 0.3} {0.4 0.55}}
    set after [lmap result [chain::check [dict replace $library tables $raised] $slower p0_s0_ fothar_mcml_and2_1 B Y 1e-15 21e-15] {dict get $result pass}]
    list $before $after
} -result {{1 1 1 1} {1 1 0 1}}

# Two side states: the second slower by delay and at a later input slew,
# the first with the greater output slew.
set states [dict merge $values [dict create p0_s1_rise_delay 0.45e-9 p0_s1_rise_input 0.3e-9 p0_s1_rise_output 0.18e-9 \
    p0_s1_fall_delay 0.45e-9 p0_s1_fall_input 0.3e-9 p0_s1_fall_output 0.18e-9]]

proc simulated {results} {
    lmap result $results {format %.3g [dict get $result simulated]}
}

test check-states {the slower state gives the delay and the input slew, the greatest slew of both the slew} -body {
    set results [chain::check $library $states {p0_s0_ p0_s1_} fothar_mcml_and2_1 B Y 1e-15 11e-15]
    list [simulated $results] [format %.3g [dict get [lindex $results 0] expected]]
} -result {{4.5e-10 2e-10 4.5e-10 2e-10} 4.5e-10}

test check-states-reversed {the same states given in the other order give the same figures} -body {
    set results [chain::check $library $states {p0_s1_ p0_s0_} fothar_mcml_and2_1 B Y 1e-15 11e-15]
    list [simulated $results] [format %.3g [dict get [lindex $results 0] expected]]
} -result {{4.5e-10 2e-10 4.5e-10 2e-10} 4.5e-10}

test check-no-state {a point without side states fails} -body {
    chain::check $library $values {} fothar_mcml_and2_1 B Y 1e-15 11e-15
} -returnCodes error -result {no side state for fothar_mcml_and2_1 Y from B}

test check-garbled-slew {an output slew whose thresholds were crossed out of order fails} -body {
    set results [chain::check $library [dict replace $values p0_s0_rise_output -1.3e-12] p0_s0_ fothar_mcml_and2_1 B Y 1e-15 11e-15]
    dict get [lindex $results 1] pass
} -result 0

test check-missing-table {an arc missing from the Liberty fails} -body {
    chain::check $library $values p0_s0_ fothar_mcml_and2_1 A Y 1e-15 11e-15
} -returnCodes error -result {no cell_rise of fothar_mcml_and2_1 Y from A in the Liberty}

test check-missing-measure {a chain without its fall delay fails} -body {
    chain::check $library [dict remove $values p0_s0_fall_delay] p0_s0_ fothar_mcml_and2_1 B Y 1e-15 11e-15
} -returnCodes error -result {measure p0_s0_fall_delay is missing}

test check-other-point {a point's measures are not read for another's} -body {
    chain::check $library $values p1_s0_ fothar_mcml_and2_1 B Y 1e-15 11e-15
} -returnCodes error -result {measure p1_s0_rise_delay is missing}

test prefixes-states {the XOR2's pins run under two side states, the AND2's under one} -body {
    list [chain::prefixes fothar_mcml_and2_1 B 3] [chain::prefixes fothar_mcml_xor2_1 A 3] [chain::prefixes fothar_mcml_fanout2_1 A 0]
} -result {p3_s0_ {p3_s0_ p3_s1_} p0_s0_}

test read-garbled {a table without its indices fails to read} -body {
    set path [file join [temporaryDirectory] garbled.lib]
    set handle [open $path w]
    puts $handle "library (test) \{\n  cell (c) \{\n    pin (Y) \{\n      timing () \{\n        related_pin : \"A\";"
    puts $handle "        cell_rise (delay_template) \{\n          values ( \\\n            \"0.1, 0.2\" \\\n          );\n        \}"
    puts $handle "      \}\n    \}\n  \}\n\}"
    close $handle
    liberty::read $path
} -returnCodes error -match glob -result {*cell_rise without its two indices}

proc small_liberty {capacitance} {
    set path [file join [temporaryDirectory] small.lib]
    set handle [open $path w]
    puts $handle "library (test) \{\n  cell (c) \{\n    pin (A) \{\n      direction : input;\n      capacitance : $capacitance;\n    \}"
    puts $handle "    pin (Y) \{\n      direction : output;\n      max_capacitance : 0.04;\n    \}\n  \}\n\}"
    close $handle
    return $path
}

test read-capacitance {an input's capacitance is read, an output's max_capacitance is not} -body {
    dict get [liberty::read [small_liberty 0.0047]] capacitances
} -result {{c A} 0.0047}

test read-garbled-capacitance {a capacitance that is not a number fails to read} -body {
    liberty::read [small_liberty 4.7fF]
} -returnCodes error -match glob -result {*not a number: 4.7fF}

# COMMITTED LIBERTY
# Each output table's load index is the net's capacitance: its first entry
# is the least wire of the grid plus the pin that the output feeds in the
# characteriser's standard load, B for a true pin and B_N for a complement.
test committed-net-index {every MCML output table starts its load index at the least wire and its receiving pin} -body {
    set wrong {}
    foreach corner [corners::read [file join $root signoff fothar.limits.toml]] {
        set library [liberty::read [file join $root lib [dict get $corner library].lib]]
        dict for {key loads} [dict get $library indices] {
            lassign $key cell pin
            if {[llength $loads] != 2} {
                continue
            }
            set description [dict get [dict merge $cells::mcml $cells::flop] $cell]
            set receiving [expr {$pin in [lmap pair [dict get $description outputs] {lindex $pair 0}] ? "B" : "B_N"}]
            set least [expr {[lindex $cells::loads 0] * 1e12 + [dict get $library capacitances [list fothar_mcml_and2_1 $receiving]]}]
            if {abs([lindex $loads 1 0] - $least) > 1e-6} {
                lappend wrong "[dict get $corner name] $key [lindex $loads 1 0]"
            }
        }
    }
    llength $wrong
} -result 0

file delete -force [file join [temporaryDirectory] garbled.lib] [file join [temporaryDirectory] small.lib]
cleanupTests
