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

# RUNS
set corners [list [dict create name tt] [dict create name ss] [dict create name ff]]

proc chosen {argv corners} {
    set names {}
    foreach run [chain::runs $argv $corners] {
        lassign $run corner cell pin output wire
        lappend names "[dict get $corner name] $cell $pin [format %g [expr {$wire * 1e15}]]"
    }
    return $names
}

test runs-all {without options every case runs at every corner} -body {
    llength [chain::runs {} $corners]
} -result [expr {3 * [llength $chain::cases] * [llength $chain::wires]}]

test runs-narrowed {one corner and one cell give that cell's cases there} -body {
    chosen {--corner ss --cell fothar_mcml_and2_1} $corners
} -result {{ss fothar_mcml_and2_1 A 1} {ss fothar_mcml_and2_1 A 20} {ss fothar_mcml_and2_1 B 1} {ss fothar_mcml_and2_1 B 20}}

test runs-two-corners {a corner given twice over runs at both, in the specification's order} -body {
    lmap name [chosen {--corner ff --corner tt --cell fothar_mcml_fanout2_1} $corners] {lindex $name 0}
} -result {tt tt ff ff}

test runs-unknown-corner {a corner that the specification does not name fails} -body {
    chain::runs {--corner typical} $corners
} -returnCodes error -result {no corner typical among ff ss tt}

test runs-unknown-cell {a cell without cases fails} -body {
    chain::runs {--cell fothar_mcml_dff_1} $corners
} -returnCodes error -match glob -result {no cell fothar_mcml_dff_1 among *}

test runs-missing-name {an option without its name fails} -body {
    chain::runs {--corner tt --cell} $corners
} -returnCodes error -result {--cell needs a name}

test runs-unknown-option {an option that is not known fails} -body {
    chain::runs {--corners tt} $corners
} -returnCodes error -match glob -result {usage: *}

# CHECK
set library [dict create \
    tables [dict create \
        {fothar_mcml_and2_1 Y B cell_rise} {{0.2 0.3} {0.4 0.5}} \
        {fothar_mcml_and2_1 Y B rise_transition} {{0.2 0.2} {0.2 0.2}} \
        {fothar_mcml_and2_1 Y B cell_fall} {{0.2 0.3} {0.4 0.5}} \
        {fothar_mcml_and2_1 Y B fall_transition} {{0.2 0.2} {0.2 0.2}}] \
    indices [dict create \
        {fothar_mcml_and2_1 Y B cell_rise} {{0.1 0.3} {0.001 0.021}} \
        {fothar_mcml_and2_1 Y B rise_transition} {{0.1 0.3} {0.001 0.021}} \
        {fothar_mcml_and2_1 Y B cell_fall} {{0.1 0.3} {0.001 0.021}} \
        {fothar_mcml_and2_1 Y B fall_transition} {{0.1 0.3} {0.001 0.021}}]]
set values [dict create rise_delay 0.35e-9 rise_input 0.2e-9 rise_output 0.2e-9 \
    fall_delay 0.35e-9 fall_input 0.2e-9 fall_output 0.2e-9]

test check-units {slews in ns and wires in pF against a chain in seconds and farads} -body {
    set results [chain::check $library $values fothar_mcml_and2_1 B Y 11e-15]
    list [llength $results] [dict get [lindex $results 0] pass] [format %.3g [dict get [lindex $results 0] expected]]
} -result {4 1 3.5e-10}

test check-garbled-slew {an output slew whose thresholds were crossed out of order fails} -body {
    set results [chain::check $library [dict replace $values rise_output -1.3e-12] fothar_mcml_and2_1 B Y 11e-15]
    dict get [lindex $results 1] pass
} -result 0

test check-missing-table {an arc missing from the Liberty fails} -body {
    chain::check $library $values fothar_mcml_and2_1 A Y 11e-15
} -returnCodes error -result {no cell_rise of fothar_mcml_and2_1 Y from A in the Liberty}

test check-missing-measure {a chain without its fall delay fails} -body {
    chain::check $library [dict remove $values fall_delay] fothar_mcml_and2_1 B Y 11e-15
} -returnCodes error -result {measure fall_delay is missing}

test read-garbled {a table without its indices fails to read} -body {
    set path [file join [temporaryDirectory] garbled.lib]
    set handle [open $path w]
    puts $handle "library (test) \{\n  cell (c) \{\n    pin (Y) \{\n      timing () \{\n        related_pin : \"A\";"
    puts $handle "        cell_rise (delay_template) \{\n          values ( \\\n            \"0.1, 0.2\" \\\n          );\n        \}"
    puts $handle "      \}\n    \}\n  \}\n\}"
    close $handle
    liberty::read $path
} -returnCodes error -match glob -result {*cell_rise without its two indices}

file delete -force [file join [temporaryDirectory] garbled.lib]
cleanupTests
