set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

namespace eval chain {
    variable root [file dirname $here]
    # Edge of the ideal source, and the end of each run.
    variable edge_at 1e-9
    variable stop 5e-9
    # The wires at which the stages are timed: the table's first load, where
    # the A and B arcs differ most, and the cascade benches' 20 fF.
    variable wires {1e-15 20e-15}
    # signoff's bound for an arc against ngspice.
    variable share 0.05
    variable least 2e-12
}

# DECK
# Three AND2 gates in a chain through pin, the other pair of each held at 1
# by a standard tree with steady gates, every wire of the given capacitance.
# A stage runs from one gate's receiver of pin to the next one's, as a
# table's arc runs from its cell's own receiver to the one it feeds.
proc chain::deck {corner pin wire} {
    variable edge_at
    variable stop
    set cell fothar_mcml_and2_1
    set description [dict get $cells::mcml $cell]
    set other [expr {$pin eq "A" ? "B" : "A"}]
    set levels [characterise::levels $corner]
    set high [dict get $levels high]
    set low [dict get $levels low]
    set lines [list [characterise::header $corner "chain through $pin, [format %g [expr {$wire * 1e15}]] fF"]]
    lappend lines [characterise::cell_netlist $cell] "vvdd vdd 0 {vdd}" "vvss vss 0 0" [characterise::fixture]

    # SOURCE
    # Each edge runs from the operating point: an edge 6 ns after the one
    # before it is up to 6% faster, because the wire that has just gone idle
    # is still rising through its clamp, and the tables hold the slower case.
    lappend lines [chain::source vin g_in $low $high] [chain::source vin_n g_in_n $high $low]
    lappend lines "vhigh g_high 0 $high" "vlow g_low 0 $low"
    lappend lines "xtree g_in g_in_n w0 w0_n vbn 0 standard_tree"

    # GATES
    for {set gate 1} {$gate <= 3} {incr gate} {
        set previous [expr {$gate - 1}]
        set nodes [dict create $pin w$previous ${pin}_N w${previous}_n \
            $other t$gate ${other}_N t${gate}_n Y w$gate Y_N w${gate}_n \
            VBN vbn VBP vbp VDD vdd VSS vss]
        if {$gate == 3} {
            dict set nodes Y vdd
            dict set nodes Y_N vdd
        }
        set ports {}
        foreach port [dict get $description ports] {
            lappend ports [dict get $nodes $port]
        }
        lappend lines "xtie$gate g_high g_low t$gate t${gate}_n vbn 0 standard_tree"
        lappend lines "x$gate [join $ports] $cell"
    }
    for {set gate 0} {$gate <= 2} {incr gate} {
        lappend lines [format "cw$gate w$gate 0 %g" $wire] [format "cw${gate}_n w${gate}_n 0 %g" $wire]
    }

    # MEASURES
    lassign [dict get $description receivers $pin] true complement
    set true [characterise::node $true]
    set complement [characterise::node $complement]
    lappend lines .control
    set names {}
    foreach dir {rise fall} from [list $low $high] to [list $high $low] {
        if {$dir eq "fall"} {
            lappend lines "alter @vin\[pwl\] = [chain::edge $from $to]" "alter @vin_n\[pwl\] = [chain::edge $to $from]"
        }
        lappend lines [format "tran 5p %g 0 5p" $stop]
        foreach gate {1 2} {
            lappend lines "let wave$gate = v(x$gate.$true) - v(x$gate.$complement)"
            lappend lines [format "meas tran start$gate find wave$gate at=%g" [expr {$edge_at - 1e-10}]]
            lappend lines [format "meas tran end$gate find wave$gate at=%g" [expr {$stop - 1e-11}]]
            foreach {kind share} {first 0.2 middle 0.5 second 0.8} {
                lappend lines "let level = start$gate + $share * (end$gate - start$gate)"
                lappend lines "meas tran $kind$gate when wave$gate=\$&level $dir=1"
            }
        }
        lappend lines "let ${dir}_delay = middle2 - middle1"
        lappend lines "let ${dir}_input = second1 - first1"
        lappend lines "let ${dir}_output = second2 - first2"
        foreach name [list ${dir}_delay ${dir}_input ${dir}_output] {
            lappend lines "print $name >> measures.txt"
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# A source that holds from and ramps to to at the edge, in the drive slew of
# the characteriser's standard tree.
proc chain::edge {from to} {
    variable edge_at
    set end [expr {$edge_at + $cells::drive_slew / 0.6}]
    return [format {[ 0 %g %g %g %g %g ]} $from $edge_at $from $end $to]
}

proc chain::source {name node from to} {
    return "$name $node 0 pwl([string trim [chain::edge $from $to] {[] }])"
}

# COMPARISON
# A table's value at an input slew and a load, by straight lines between
# the neighbouring grid points, and beyond the grid along the last two.
proc chain::interpolate {rows indices slew load} {
    lassign $indices slews loads
    if {[llength $rows] != [llength $slews]} {
        error "a table of [llength $rows] rows for [llength $slews] slews"
    }
    lassign [chain::bracket $slews $slew] row weight_row
    lassign [chain::bracket $loads $load] column weight_column
    set values {}
    foreach index [list $row [expr {$row + 1}]] {
        set line [lindex $rows $index]
        if {[llength $line] != [llength $loads]} {
            error "a table row of [llength $line] for [llength $loads] loads"
        }
        set left [lindex $line $column]
        set right [lindex $line [expr {$column + 1}]]
        lappend values [expr {$left + $weight_column * ($right - $left)}]
    }
    lassign $values first second
    return [expr {$first + $weight_row * ($second - $first)}]
}

# The index of the grid point at or below value, held inside the grid so
# that a next point exists, and value's share of the way to that next point.
proc chain::bracket {grid value} {
    set count [llength $grid]
    if {$count < 2} {
        error "an index of [llength $grid] points"
    }
    set index 0
    while {$index < $count - 2 && $value >= [lindex $grid [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
    if {$high <= $low} {
        error "an index that does not grow: $grid"
    }
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

# One comparison: the table's value for the chain's, within signoff's share
# or its least difference, whichever is larger. Times in seconds.
proc chain::compare {table simulated} {
    variable share
    variable least
    set difference [expr {$table - $simulated}]
    set allowed [expr {max($share * abs($simulated), $least)}]
    return [dict create expected $table simulated $simulated \
        error [expr {100.0 * $difference / $simulated}] pass [expr {abs($difference) <= $allowed}]]
}

# Each delay and output slew of a chain's run against the Liberty tables of
# the pin's arc to Y, at the chain's own input slew and wire. The tables are
# in ns and pF.
proc chain::check {library values pin wire} {
    set tables [dict get $library tables]
    set indices [dict get $library indices]
    set results {}
    foreach dir {rise fall} delay_table {cell_rise cell_fall} slew_table {rise_transition fall_transition} {
        set input [measures::get $values ${dir}_input]
        foreach {table measure} [list $delay_table ${dir}_delay $slew_table ${dir}_output] {
            set key [list fothar_mcml_and2_1 Y $pin $table]
            if {![dict exists $tables $key]} {
                error "no $table of Y from $pin in the Liberty"
            }
            set value [chain::interpolate [dict get $tables $key] [dict get $indices $key] [expr {$input * 1e9}] [expr {$wire * 1e12}]]
            lappend results [dict merge [dict create pin $pin wire $wire name $table] \
                [chain::compare [expr {$value * 1e-9}] [measures::get $values $measure]]]
        }
    }
    return $results
}

# The result of greatest error, by size.
proc chain::worst {results} {
    set worst {}
    foreach result $results {
        if {$worst eq "" || abs([dict get $result error]) > abs([dict get $worst error])} {
            set worst $result
        }
    }
    return $worst
}

# MAIN
# Every corner's committed Liberty against chains of the extracted AND2.
proc chain::main {argv} {
    variable root
    variable wires
    if {[llength $argv] != 0} {
        error "usage: tclsh tcl/chain.tcl"
    }
    set corners [corners::read [file join $root signoff fothar.limits.toml]]
    set folders {}
    foreach corner $corners {
        foreach pin {A B} {
            foreach wire $wires {
                set folder [characterise::folder $corner chain.[string tolower $pin].[format %g [expr {$wire * 1e15}]]]
                characterise::write $folder [chain::deck $corner $pin $wire]
                lappend folders $folder
            }
        }
    }
    pool::run $folders [exec nproc]
    set failed 0
    set index 0
    set all {}
    foreach corner $corners {
        set library [liberty::read [file join $root lib [dict get $corner library].lib]]
        foreach pin {A B} {
            foreach wire $wires {
                set values [characterise::measured [lindex $folders $index]]
                incr index
                foreach result [chain::check $library $values $pin $wire] {
                    dict with result {
                        puts [format "%s %s to Y at %g fF, %s: Liberty %.1f ps, chain %.1f ps, %+.1f%%%s" \
                            [dict get $corner name] $pin [expr {$wire * 1e15}] $name \
                            [expr {$expected * 1e12}] [expr {$simulated * 1e12}] \
                            $error [expr {$pass ? "" : " differs"}]]
                    }
                    lappend all $result
                    if {![dict get $result pass]} {
                        incr failed
                    }
                }
            }
        }
    }
    set worst [chain::worst $all]
    puts [format "chain: %d comparisons, %d differ, worst %+.1f%%" [llength $all] $failed [dict get $worst error]]
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} passed]} {
        puts stderr "chain: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
