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
    # Cell, input pin and output pin of each stage timed.
    variable cases {
        {fothar_mcml_and2_1 A Y}
        {fothar_mcml_and2_1 B Y}
        {fothar_mcml_xor2_1 A Y}
        {fothar_mcml_xor2_1 B Y}
        {fothar_mcml_fanout2_1 A Y1}
    }
    # signoff's bound for an arc against ngspice.
    variable share 0.05
    variable least 2e-12
}

# DECK
# The cell under test takes its input pair through a wire from a standard
# tree, the other pairs held at 1 by standard trees with steady gates. Each
# edge of the input is timed against the output's edge that the cell's
# logic gives under that side state. Each
# of its output pairs drives a chain of two AND2 through B, A held at 1, the
# second with its outputs on VDD, every wire of the given capacitance. The
# stage runs from the cell's own receiver of pin to the B receiver of the
# AND2 that output feeds, as a table's arc runs from its cell's receiver to
# the one it feeds.
proc chain::deck {corner cell pin output wire} {
    variable edge_at
    variable stop
    set and2 fothar_mcml_and2_1
    set description [dict get $cells::mcml $cell]
    set levels [characterise::levels $corner]
    set high [dict get $levels high]
    set low [dict get $levels low]
    set lines [list [characterise::header $corner "$cell from $pin to $output, [format %g [expr {$wire * 1e15}]] fF"]]
    lappend lines [characterise::cell_netlist $cell] "vvdd vdd 0 {vdd}" "vvss vss 0 0" [characterise::fixture]

    # SOURCE
    # Each edge runs from the operating point: an edge 6 ns after the one
    # before it is up to 6% faster, because the wire that has just gone idle
    # is still rising through its clamp, and the tables hold the slower case.
    lappend lines [chain::source vin g_in $low $high] [chain::source vin_n g_in_n $high $low]
    lappend lines "vhigh g_high 0 $high" "vlow g_low 0 $low"
    lappend lines "xtree g_in g_in_n in in_n vbn 0 standard_tree"
    lappend lines [chain::wire in $wire]

    # CELL UNDER TEST
    set nodes [dict create VBN vbn VBP vbp VDD vdd VSS vss]
    set side [dict create]
    foreach pair [dict get $description pairs] {
        lassign $pair true complement
        if {$true eq $pin} {
            set tested $pair
            dict set nodes $true in
            dict set nodes $complement in_n
        } else {
            set node [characterise::node $true]
            dict set side $true 1
            dict set nodes $true t_$node
            dict set nodes $complement t_${node}_n
            lappend lines "xtie_$node g_high g_low t_$node t_${node}_n vbn 0 standard_tree"
        }
    }
    foreach output_pair [dict get $description outputs] {
        lassign $output_pair true complement
        set node [characterise::node $true]
        dict set nodes $true o_$node
        dict set nodes $complement o_${node}_n
        lappend lines [chain::wire o_$node $wire]
        lappend lines {*}[chain::and2 ${node}_2 o_$node o_${node}_n w_$node w_${node}_n]
        lappend lines [chain::wire w_$node $wire]
        lappend lines {*}[chain::and2 ${node}_3 w_$node w_${node}_n vdd vdd]
    }
    set ports {}
    foreach port [dict get $description ports] {
        lappend ports [dict get $nodes $port]
    }
    lappend lines "x1 [join $ports] $cell"

    # MEASURES
    lassign [dict get $description receivers $pin] true complement
    set first "v(x1.[characterise::node $true]) - v(x1.[characterise::node $complement])"
    lassign [dict get $cells::mcml $and2 receivers B] true complement
    set gate x[characterise::node $output]_2
    set second "v($gate.[characterise::node $true]) - v($gate.[characterise::node $complement])"
    lappend lines .control
    foreach dir {rise fall} from [list $low $high] to [list $high $low] {
        if {$dir eq "fall"} {
            lappend lines "alter @vin\[pwl\] = [chain::edge $from $to]" "alter @vin_n\[pwl\] = [chain::edge $to $from]"
        }
        lappend lines [format "tran 10p %g 0 10p" $stop]
        set out_dir [dict get [characterise::event $description $tested $dir $side] \
            [lindex [characterise::output_pair $description $output] 0]]
        if {$output ne [lindex [characterise::output_pair $description $output] 0]} {
            set out_dir [characterise::opposite $out_dir]
        }
        foreach index {1 2} wave [list $first $second] edge [list $dir $out_dir] {
            lappend lines "let wave$index = $wave"
            lappend lines [format "meas tran start$index find wave$index at=%g" [expr {$edge_at - 1e-10}]]
            lappend lines [format "meas tran end$index find wave$index at=%g" [expr {$stop - 1e-11}]]
            foreach {kind share} {first 0.2 middle 0.5 second 0.8} {
                lappend lines "let level = start$index + $share * (end$index - start$index)"
                lappend lines "meas tran $kind$index when wave$index=\$&level $edge=1"
            }
        }
        lappend lines "let ${out_dir}_delay = middle2 - middle1"
        lappend lines "let ${out_dir}_input = second1 - first1"
        lappend lines "let ${out_dir}_output = second2 - first2"
        foreach name [list ${out_dir}_delay ${out_dir}_input ${out_dir}_output] {
            lappend lines "print $name >> measures.txt"
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# An AND2 of the chains, through B with A held at 1.
proc chain::and2 {name b b_n y y_n} {
    return [list "xtie_$name g_high g_low t_$name t_${name}_n vbn 0 standard_tree" \
        "x$name t_$name t_${name}_n $b $b_n $y $y_n vbn vbp vdd vss fothar_mcml_and2_1"]
}

proc chain::wire {node wire} {
    return [format "c$node $node 0 %g\nc${node}_n ${node}_n 0 %g" $wire $wire]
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
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $grid $index] <= [lindex $grid [expr {$index - 1}]]} {
            error "an index that does not grow: $grid"
        }
    }
    set index 0
    while {$index < $count - 2 && $value >= [lindex $grid [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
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
# the cell's arc from pin to output, at the chain's own input slew and wire.
# The tables are in ns and pF.
proc chain::check {library values cell pin output wire} {
    set tables [dict get $library tables]
    set indices [dict get $library indices]
    set results {}
    foreach dir {rise fall} delay_table {cell_rise cell_fall} slew_table {rise_transition fall_transition} {
        set input [measures::get $values ${dir}_input]
        foreach {table measure} [list $delay_table ${dir}_delay $slew_table ${dir}_output] {
            set key [list $cell $output $pin $table]
            if {![dict exists $tables $key]} {
                error "no $table of $cell $output from $pin in the Liberty"
            }
            set value [chain::interpolate [dict get $tables $key] [dict get $indices $key] [expr {$input * 1e9}] [expr {$wire * 1e12}]]
            lappend results [dict merge [dict create cell $cell pin $pin output $output wire $wire name $table] \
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

# RUNS
# --corner NAME and --cell NAME, each as often as needed, narrow the runs
# to those corners and cells; without them every case runs at every corner.
proc chain::options {argv corners} {
    variable cases
    set known [dict create corner {} cell {}]
    foreach corner $corners {
        dict lappend known corner [dict get $corner name]
    }
    foreach case $cases {
        dict lappend known cell [lindex $case 0]
    }
    set chosen [dict create corner {} cell {}]
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        if {$option ni {--corner --cell}} {
            error "usage: tclsh tcl/chain.tcl ?--corner NAME? ?--cell NAME? ..."
        }
        if {[llength $argv] == 0} {
            error "$option needs a name"
        }
        set argv [lassign $argv name]
        set key [string range $option 2 end]
        if {$name ni [dict get $known $key]} {
            error "no $key $name among [lsort -unique [dict get $known $key]]"
        }
        dict lappend chosen $key $name
    }
    foreach key {corner cell} {
        if {[llength [dict get $chosen $key]] == 0} {
            dict set chosen $key [dict get $known $key]
        }
    }
    return $chosen
}

# Corner, cell, input pin, output pin and wire of each run chosen.
proc chain::runs {argv corners} {
    variable cases
    variable wires
    set chosen [chain::options $argv $corners]
    set runs {}
    foreach corner $corners {
        if {[dict get $corner name] ni [dict get $chosen corner]} {
            continue
        }
        foreach case $cases {
            lassign $case cell pin output
            if {$cell ni [dict get $chosen cell]} {
                continue
            }
            foreach wire $wires {
                lappend runs [list $corner $cell $pin $output $wire]
            }
        }
    }
    return $runs
}

# MAIN
# The committed Liberty of each corner chosen against chains of the
# extracted cells.
proc chain::main {argv} {
    variable root
    set corners [corners::read [file join $root signoff fothar.limits.toml]]
    set runs {}
    foreach run [chain::runs $argv $corners] {
        lassign $run corner cell pin output wire
        set name chain.$cell.[string tolower $pin].[format %g [expr {$wire * 1e15}]]
        set folder [characterise::folder $corner $name]
        characterise::write $folder [chain::deck $corner $cell $pin $output $wire]
        lappend runs [list {*}$run $folder]
    }
    set folders {}
    foreach run $runs {
        lappend folders [lindex $run end]
    }
    pool::run $folders [exec nproc]
    set failed 0
    set all {}
    set libraries [dict create]
    foreach run $runs {
        lassign $run corner cell pin output wire folder
        set name [dict get $corner name]
        if {![dict exists $libraries $name]} {
            dict set libraries $name [liberty::read [file join $root lib [dict get $corner library].lib]]
        }
        set values [characterise::measured $folder]
        foreach result [chain::check [dict get $libraries $name] $values $cell $pin $output $wire] {
            dict with result {
                puts [format "%s %s %s to %s at %g fF, %s: Liberty %.1f ps, chain %.1f ps, %+.1f%%%s" \
                    [dict get $corner name] $cell $pin $output [expr {$wire * 1e15}] $name \
                    [expr {$expected * 1e12}] [expr {$simulated * 1e12}] \
                    $error [expr {$pass ? "" : " differs"}]]
            }
            lappend all $result
            if {![dict get $result pass]} {
                incr failed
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
