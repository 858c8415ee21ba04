set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

namespace eval chain {
    variable root [file dirname $here]
    # Edge of the ideal source.
    variable edge_at 1e-9
    # Time step of the runs, as the characteriser's.
    variable step 20e-12
    # Input wire and load of the points between the grid's, in farads: each
    # lies between two grid points on both axes.
    variable between {{7e-15 30e-15} {30e-15 7e-15}}
    # Corner, cell, pin and points of a case that a review of the tables
    # found past 5% between the grid's: input wire and load alike.
    variable probes {
        {ff fothar_mcml_xor2_1 B {{26.6e-15 26.6e-15} {28.6e-15 28.6e-15}}}
    }
    # Cell, input pin and output pin of each stage timed.
    variable cases {
        {fothar_mcml_and2_1 A Y}
        {fothar_mcml_and2_1 B Y}
        {fothar_mcml_xor2_1 A Y}
        {fothar_mcml_xor2_1 B Y}
        {fothar_mcml_fanout2_1 A Y1}
        {fothar_mcml_dff_1 CLK Q}
    }
    # Data wires of the flip-flop's constraint cases, between the grid's 1,
    # 20, 40 and 160 fF, and how far short of a table's constraint the cell
    # must be disturbed, as signoff's arcs judge a constraint.
    variable constraint_wires {10e-15 80e-15}
    variable short 0.3
    variable constraint_cases {
        {fothar_mcml_dff_1 setup rise} {fothar_mcml_dff_1 setup fall}
        {fothar_mcml_dff_1 hold rise} {fothar_mcml_dff_1 hold fall}
    }
    # Constraint cases that fail at the committed Liberty, each a row of
    # signoff/pending with its figures: corner, kind, D's edge and data
    # wire. The hold at 10 fF lies beyond the table's first slew, since the
    # data receiver's slew falls from 1 to 10 fF, and the table runs on
    # along its steep first segment (design review, D66).
    variable misses {
        {tt hold fall 10e-15} {tt hold rise 10e-15} {ss hold fall 10e-15} {ss hold rise 10e-15}
        {ff hold fall 10e-15} {ff hold rise 10e-15} {ff hold fall 80e-15} {ff hold rise 80e-15}
    }
    # Cell and pin that each stage's output feeds, the B pair of the
    # chain's first AND2. A timer reads a table at the wire plus this pin's
    # Liberty capacitance, and so does the check.
    variable receiver {fothar_mcml_and2_1 B}
    # signoff's bound for an arc against ngspice.
    variable share 0.05
    variable least 2e-12
}

# POINTS
# Input wire and load of each run at the corner of the given place in the
# specification's list: every grid wire once, each with the grid load
# shifted by the corner's place, so that each corner's tables are read at
# every row and every column and the corners together read different
# entries; then the points between the grid's.
proc chain::points {place} {
    variable between
    set wires $cells::wires
    set loads $cells::loads
    set count [expr {max([llength $wires], [llength $loads])}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [list [lindex $wires [expr {$index % [llength $wires]}]] \
            [lindex $loads [expr {($index + $place) % [llength $loads]}]]]
    }
    return [concat $points $between]
}

# The end of a point's run, by the characteriser's rule, so that the chain
# reads the levels at which the tables' thresholds were set.
proc chain::stop {wire load} {
    variable edge_at
    return [expr {$edge_at + $cells::drive_slew / 0.6 + $characterise::settle \
        + $characterise::settle_per_farad * ($wire + $load)}]
}

# DECK
# The cell under test takes its input pair through a wire from a standard
# tree, the other pairs held at 1 by standard trees with steady gates. Each
# edge of the input is timed against the output's edge that the cell's
# logic gives under that side state. Each of its output pairs drives a
# chain of two AND2 through B, A held at 1, the second with its outputs on
# VDD; the cell's output wire and the first AND2's carry the load. The
# stage runs from the cell's own receiver of pin to the B receiver of the
# AND2 that output feeds, as a table's arc runs from its cell's receiver to
# the one it feeds. One deck runs every point, its wires set by alter.
proc chain::deck {corner cell pin output points} {
    variable edge_at
    variable step
    set description [dict get $cells::mcml $cell]
    lassign [dict values [characterise::levels $corner]] low high

    # SOURCE
    # Each edge runs from the operating point, as the tables' edges do: an
    # edge 6 ns after the one before it is faster, because the wire that has
    # just gone idle is still rising through its clamp.
    set lines [chain::opening $corner $cell $pin $output]
    lappend lines "xtree g_in g_in_n in in_n vbn 0 standard_tree"
    lappend lines [chain::wire in 1e-15]
    set wired {in}
    set loaded {}

    # CELL UNDER TEST
    # Each other pair is held by a standard tree whose gate sources each
    # side state sets.
    set nodes [dict create VBN vbn VBP vbp VDD vdd VSS vss]
    foreach pair [dict get $description pairs] {
        lassign $pair true complement
        if {$true eq $pin} {
            set tested $pair
            dict set nodes $true in
            dict set nodes $complement in_n
        } else {
            set node [characterise::node $true]
            dict set nodes $true t_$node
            dict set nodes $complement t_${node}_n
            lappend lines "vside_$node g_$node 0 $high" "vside_${node}_n g_${node}_n 0 $low"
            lappend lines "xtie_$node g_$node g_${node}_n t_$node t_${node}_n vbn 0 standard_tree"
        }
    }
    foreach output_pair [dict get $description outputs] {
        lassign $output_pair true complement
        set node [characterise::node $true]
        dict set nodes $true o_$node
        dict set nodes $complement o_${node}_n
        lappend lines [chain::wire o_$node 1e-15]
        lappend lines {*}[chain::and2 ${node}_2 o_$node o_${node}_n w_$node w_${node}_n]
        lappend lines [chain::wire w_$node 1e-15]
        lappend lines {*}[chain::and2 ${node}_3 w_$node w_${node}_n vdd vdd]
        lappend loaded o_$node w_$node
    }
    set ports {}
    foreach port [dict get $description ports] {
        lappend ports [dict get $nodes $port]
    }
    lappend lines "x1 [join $ports] $cell"

    # MEASURES
    # Each point runs under each side state that sensitises the pin, and its
    # measures are named by point, state and the output's edge.
    lassign [dict get $description receivers $pin] true complement
    set first "v(x1.[characterise::node $true]) - v(x1.[characterise::node $complement])"
    lassign [dict get $cells::mcml fothar_mcml_and2_1 receivers B] true complement
    set gate x[characterise::node $output]_2
    set second "v($gate.[characterise::node $true]) - v($gate.[characterise::node $complement])"
    lappend lines .control
    set index 0
    foreach point $points {
        lassign $point wire load
        foreach node $wired {
            lappend lines [format "alter c$node = %g" $wire] [format "alter c${node}_n = %g" $wire]
        }
        foreach node $loaded {
            lappend lines [format "alter c$node = %g" $load] [format "alter c${node}_n = %g" $load]
        }
        set stop [chain::stop $wire $load]
        set state 0
        foreach side [characterise::side_states $description $tested] {
            dict for {side_pin value} $side {
                set node [characterise::node $side_pin]
                lappend lines "alter vside_$node = [expr {$value ? $high : $low}]" \
                    "alter vside_${node}_n = [expr {$value ? $low : $high}]"
            }
            foreach dir {rise fall} from [list $low $high] to [list $high $low] {
                lappend lines "alter @vin\[pwl\] = [chain::edge $from $to]" "alter @vin_n\[pwl\] = [chain::edge $to $from]"
                lappend lines [format "tran %g %g 0 %g" $step $stop $step]
                set out_dir [dict get [characterise::event $description $tested $dir $side] \
                    [lindex [characterise::output_pair $description $output] 0]]
                if {$output ne [lindex [characterise::output_pair $description $output] 0]} {
                    set out_dir [characterise::opposite $out_dir]
                }
                lappend lines {*}[chain::stage $first $second $dir $out_dir $stop p${index}_s${state}_$out_dir]
                lappend lines "destroy all"
            }
            incr state
        }
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# A flip-flop's clock-to-Q: two copies of the cell, each clocked through
# its own standard tree and wire from one source, hold D at 1 and at 0 with
# the slave holding the complement, so that one rising clock edge times Q's
# rise in one and its fall in the other. Each Q drives the chain of two
# AND2 as in chain::deck, and the stage runs from the cell's own clock
# receiver to the B receiver of the AND2 that Q feeds.
proc chain::flop_deck {corner cell pin output points} {
    variable edge_at
    variable step
    set description [dict get $cells::flop $cell]
    lassign [dict values [characterise::levels $corner]] low high
    set lines [chain::opening $corner $cell $pin $output]
    if {$pin ne [lindex [dict get $description clock] 0] || $output ne [lindex [dict get $description outputs] 0 0]} {
        error "$cell: the chain times $output from [lindex [dict get $description clock] 0] only"
    }
    lassign [dict get $description data] data data_n
    lassign [dict get $description latches slave] slave slave_n
    set wired {}
    set loaded {}
    foreach dir {rise fall} {
        set value [expr {$dir eq "rise"}]
        set nodes [dict create VBN vbn VBP vbp VDD vdd VSS vss]
        lappend lines "xtree_$dir g_in g_in_n in_$dir in_${dir}_n vbn 0 standard_tree"
        lappend lines [chain::wire in_$dir 1e-15]
        lappend wired in_$dir
        lassign [dict get $description clock] clock clock_n
        dict set nodes $clock in_$dir
        dict set nodes $clock_n in_${dir}_n
        set gates [expr {$value ? "g_high g_low" : "g_low g_high"}]
        lappend lines "xdata_$dir $gates d_$dir d_${dir}_n vbn 0 standard_tree" [chain::wire d_$dir 1e-15]
        dict set nodes $data d_$dir
        dict set nodes $data_n d_${dir}_n
        set node [characterise::node $output]_$dir
        dict set nodes $output o_$node
        dict set nodes [lindex [dict get $description outputs] 0 1] o_${node}_n
        lappend lines [chain::wire o_$node 1e-15]
        lappend lines {*}[chain::and2 ${node}_2 o_$node o_${node}_n w_$node w_${node}_n]
        lappend lines [chain::wire w_$node 1e-15]
        lappend lines {*}[chain::and2 ${node}_3 w_$node w_${node}_n vdd vdd]
        lappend loaded o_$node w_$node
        set ports {}
        foreach port [dict get $description ports] {
            lappend ports [dict get $nodes $port]
        }
        lappend lines "x_$dir [join $ports] $cell"
        lappend lines [format ".ic v(x_$dir.%s)=%g v(x_$dir.%s)=%g" [characterise::node $slave] \
            [expr {$value ? $low : $high}] [characterise::node $slave_n] [expr {$value ? $high : $low}]]
    }
    lassign [dict get $description receivers $pin] true complement
    lassign [dict get $cells::mcml fothar_mcml_and2_1 receivers B] load_true load_complement
    lappend lines .control
    set index 0
    foreach point $points {
        lassign $point wire load
        foreach node $wired {
            lappend lines [format "alter c$node = %g" $wire] [format "alter c${node}_n = %g" $wire]
        }
        foreach node $loaded {
            lappend lines [format "alter c$node = %g" $load] [format "alter c${node}_n = %g" $load]
        }
        set stop [chain::stop $wire $load]
        lappend lines [format "tran %g %g 0 %g" $step $stop $step]
        foreach dir {rise fall} {
            set gate x[characterise::node $output]_${dir}_2
            set first "v(x_$dir.[characterise::node $true]) - v(x_$dir.[characterise::node $complement])"
            set second "v($gate.[characterise::node $load_true]) - v($gate.[characterise::node $load_complement])"
            lappend lines {*}[chain::stage $first $second rise $dir $stop p${index}_s0_$dir]
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# CONSTRAINTS
# The Liberty table, data edge and data pair that a setup or hold deck
# stands for: a hold deck that stores 1 has the data fall after the edge.
proc chain::constraint_table {kind dir} {
    set data_dir [expr {$kind eq "setup" ? $dir : [characterise::opposite $dir]}]
    return [list ${kind}_rising.${data_dir}_constraint $data_dir]
}

# A flip-flop's setup or hold at data wires between the grid's: for each
# wire a run by the characteriser's rule times the data receiver's slew and
# its delay from the gate edge, the table is read at that slew inside the
# run, and the data edge is placed so that the receivers' crossings lie
# the table's constraint apart, then 30% short of it. The capture is judged
# as the characteriser judges it, against the clock-to-Q of a first run
# with the data settled.
proc chain::constraint_deck {corner cell kind dir library} {
    variable constraint_wires
    variable short
    set description [dict get $cells::flop $cell]
    set value [expr {$dir eq "rise"}]
    lassign [chain::constraint_table $kind $dir] table data_dir
    set pin [lindex [dict get $description data] 0]
    set clock [lindex [dict get $description clock] 0]
    set key [list $cell $pin $clock $table]
    if {![dict exists $library tables $key]} {
        error "no $table of $cell $pin to $clock in the Liberty"
    }
    set values [lindex [dict get $library tables $key] 0]
    set slews [lindex [dict get $library indices $key] 0]
    set wire [lindex $cells::wires $flop::clock_wire]
    set edge [expr {$characterise::start + $flop::lead}]
    set stop [expr {$edge + [flop::ramp] + $flop::capture_window}]
    set start_level [expr {$kind eq "setup" ? !$value : $value}]
    set text [flop::deck $corner "$cell $kind $dir" $cell $description 0 $start_level $wire \
        [lindex $constraint_wires 0] slave [expr {!$value}]]
    lappend text .control
    foreach output [characterise::output_pins $description] {
        lappend text "alter c[characterise::node $output] = [format %.6g [lindex $cells::loads $flop::constraint_load]]"
    }
    lappend text {*}[flop::reference $corner $kind $description $dir $edge $stop]
    # Clock receiver's delay from its gate edge, with the data settled.
    lappend text {*}[flop::settings $corner $kind $description $dir $edge 0 1] [flop::tran $stop] \
        {*}[flop::waves probe $description] \
        "meas tran probe_clock_cross when probe_clock=0 rise=1 td=[format %.6g $edge]" \
        "let clock_delay = probe_clock_cross - [format %.6g $edge]" "set clock_delay = \"\$&clock_delay\"" "destroy all"
    lassign [dict get $description receivers $pin] data data_n
    set wave "v(xdut.[characterise::node $data]) - v(xdut.[characterise::node $data_n])"
    set index 0
    foreach data_wire $constraint_wires {
        set prefix w$index
        foreach pair_pin [dict get $description data] {
            lappend text "alter cwire_[characterise::node $pair_pin] = [format %.6g $data_wire]"
        }
        # DATA SLEW AND DELAY
        lappend text {*}[flop::alter_pair [dict get $description clock] [flop::levels $corner 0] {} $corner clock]
        lappend text {*}[flop::alter_pair [dict get $description data] \
            [flop::levels $corner [list [expr {$data_dir ne "rise"}] [expr {$data_dir eq "rise"}]]] \
            [list $characterise::start] $corner data]
        set slew_stop [flop::clock_stop $data_wire 0]
        lappend text [flop::tran $slew_stop]
        lassign [characterise::crossings $prefix data $wave $data_dir [expr {$slew_stop - $characterise::largest_step}]] measures names
        lappend text {*}$measures
        lappend text "let ${prefix}_slew = ${prefix}_second_data - ${prefix}_first_data" \
            "let ${prefix}_delay = ${prefix}_middle_data - [format %.6g $characterise::start]"
        # The table at that slew, by straight lines between its points.
        lappend text "let ${prefix}_table = [chain::line $slews $values ${prefix}_slew]"
        lappend text "set ${prefix}_slew = \"\$&${prefix}_slew\"" "set ${prefix}_delay = \"\$&${prefix}_delay\"" \
            "set ${prefix}_table = \"\$&${prefix}_table\"" "destroy all"
        # TRIALS
        # The data's delay to its receiver moves by a few ps with the clock
        # edge beside it, so each trial runs once more with its setting
        # moved by what the first run missed, and that run is judged.
        foreach trial {table short} share [list 0 $short] {
            lappend text "let target = \$${prefix}_table - $share * abs(\$${prefix}_table)"
            if {$kind eq "setup"} {
                set setting "target + \$${prefix}_delay - \$clock_delay"
            } else {
                set setting "target + \$clock_delay - \$${prefix}_delay"
            }
            lappend text {*}[flop::trial $corner $kind $description $dir $edge $stop $setting]
            lappend text {*}[flop::trial $corner $kind $description $dir $edge $stop "setting + target - trial_constraint"]
            lappend text "let ${prefix}_${trial}_pass = trial_pass" "let ${prefix}_${trial}_constraint = trial_constraint" \
                "set ${prefix}_${trial}_pass = \"\$&${prefix}_${trial}_pass\"" \
                "set ${prefix}_${trial}_constraint = \"\$&${prefix}_${trial}_constraint\"" "destroy all"
        }
        foreach name {slew table table_pass table_constraint short_pass short_constraint} {
            lappend text "echo ${prefix}_$name = \$${prefix}_$name >> measures.txt"
        }
        incr index
    }
    lappend text .endc .end
    return [join $text \n]
}

# A control expression of a table row at a vector's value: straight lines
# between the points, and beyond them along the first or the last two.
proc chain::line {slews values name} {
    set count [llength $slews]
    if {$count < 2 || [llength $values] != $count} {
        error "a constraint row of [llength $values] values for $count slews"
    }
    set scaled {}
    foreach slew $slews {
        lappend scaled [format %.6g [expr {$slew * 1e-9}]]
    }
    set terms {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set s1 [lindex $scaled $index]
        set s2 [lindex $scaled [expr {$index + 1}]]
        set v1 [format %.6g [expr {[lindex $values $index] * 1e-9}]]
        set v2 [format %.6g [expr {[lindex $values [expr {$index + 1}]] * 1e-9}]]
        set segment "($v1 + ($v2 - $v1) * ($name - $s1) / ($s2 - $s1))"
        # Each segment holds from the point before it, the first from
        # below the grid, to its next point, the last beyond the grid.
        set conditions {}
        if {$index > 0} {
            lappend conditions "($name ge $s1)"
        }
        if {$index < $count - 2} {
            lappend conditions "($name lt $s2)"
        }
        if {[llength $conditions] == 0} {
            lappend terms $segment
        } else {
            lappend terms "([join $conditions { and }]) * $segment"
        }
    }
    return [join $terms " + "]
}

# A constraint result against the listed misses: pass, or miss for a
# listed case that fails, or differs for an unlisted one that fails and for
# a listed one that passes, whose row must then go.
proc chain::verdict {result corner misses} {
    set key [list $corner [dict get $result kind] [lindex [chain::constraint_table [dict get $result kind] [dict get $result dir]] 1]]
    set listed 0
    foreach miss $misses {
        if {[lrange $miss 0 2] eq $key && abs([lindex $miss 3] - [dict get $result wire]) < 1e-18} {
            set listed 1
        }
    }
    if {[dict get $result pass]} {
        return [expr {$listed ? "differs" : "pass"}]
    }
    return [expr {$listed ? "miss" : "differs"}]
}

# One constraint case's results: at each wire the cell must capture with
# the data at the table's constraint, be disturbed 30% short of it, and the
# passing run's constraint at the receivers must lie within signoff's
# share or least difference of the table's.
proc chain::constraint_check {values cell kind dir} {
    variable constraint_wires
    variable share
    variable least
    set results {}
    set index 0
    foreach wire $constraint_wires {
        set prefix w$index
        set table [measures::get $values ${prefix}_table]
        set measured [measures::get $values ${prefix}_table_constraint]
        set works [measures::get $values ${prefix}_table_pass]
        set disturbed [expr {![measures::get $values ${prefix}_short_pass]}]
        set placed [expr {abs($measured - $table) <= max($share * abs($table), $least)}]
        lappend results [dict create cell $cell kind $kind dir $dir wire $wire \
            slew [measures::get $values ${prefix}_slew] table $table measured $measured \
            works $works disturbed $disturbed pass [expr {$works && $disturbed && $placed}]]
        incr index
    }
    return $results
}

# The deck's title, the cell, its supplies, the fixture and the sources of
# the input edge and of the steady levels.
proc chain::opening {corner cell pin output} {
    lassign [dict values [characterise::levels $corner]] low high
    set lines [list [characterise::header $corner "$cell from $pin to $output"]]
    lappend lines [characterise::cell_netlist $cell] "vvdd vdd 0 {vdd}" "vvss vss 0 0" [characterise::fixture]
    lappend lines [chain::source vin g_in $low $high] [chain::source vin_n g_in_n $high $low]
    lappend lines "vhigh g_high 0 $high" "vlow g_low 0 $low"
    return $lines
}

# Measures of one stage in a run: each wave's crossings of 20%, 50% and
# 80% between its level before the edge and at the end, and the stage's
# delay and both slews under prefix.
proc chain::stage {first second dir out_dir stop prefix} {
    variable edge_at
    variable step
    set lines {}
    # Measure to one step short of the stop, which ngspice may miss by a
    # rounding error.
    foreach wave_index {1 2} wave [list $first $second] edge [list $dir $out_dir] {
        lappend lines "let wave$wave_index = $wave"
        lappend lines [format "meas tran start$wave_index find wave$wave_index at=%g" [expr {$edge_at - 1e-10}]]
        lappend lines [format "meas tran end$wave_index find wave$wave_index at=%g" [expr {$stop - $step}]]
        foreach {kind share} {first 0.2 middle 0.5 second 0.8} {
            lappend lines "let level = start$wave_index + $share * (end$wave_index - start$wave_index)"
            lappend lines "meas tran $kind$wave_index when wave$wave_index=\$&level $edge=1"
        }
    }
    lappend lines "let ${prefix}_delay = middle2 - middle1"
    lappend lines "let ${prefix}_input = second1 - first1"
    lappend lines "let ${prefix}_output = second2 - first2"
    foreach name [list ${prefix}_delay ${prefix}_input ${prefix}_output] {
        lappend lines "print $name >> measures.txt"
    }
    return $lines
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

# The net's capacitance of a point, in farads: its load and the Liberty
# capacitance of the receiving pin, in pF.
proc chain::net {library load} {
    variable receiver
    if {![dict exists $library capacitances $receiver]} {
        error "no capacitance of [join $receiver { }] in the Liberty"
    }
    return [expr {$load + [dict get $library capacitances $receiver] * 1e-12}]
}

# Each delay and output slew of a chain's point against the Liberty tables
# of the cell's arc from pin to output, at the point's input slew and net
# capacitance. prefixes name the point's measures under each side state; as
# the characteriser does, the state of greatest delay gives the delay and
# the input slew, and the greatest output slew of all states is the slew.
# The tables are in ns and pF.
proc chain::check {library values prefixes cell pin output wire load} {
    set tables [dict get $library tables]
    set indices [dict get $library indices]
    set net [chain::net $library $load]
    set results {}
    foreach dir {rise fall} delay_table {cell_rise cell_fall} slew_table {rise_transition fall_transition} {
        set delay {}
        set slew {}
        foreach prefix $prefixes {
            set state_delay [measures::get $values ${prefix}${dir}_delay]
            if {$delay eq "" || $state_delay > $delay} {
                set delay $state_delay
                set input [measures::get $values ${prefix}${dir}_input]
            }
            set state_slew [measures::get $values ${prefix}${dir}_output]
            if {$slew eq "" || $state_slew > $slew} {
                set slew $state_slew
            }
        }
        if {$delay eq ""} {
            error "no side state for $cell $output from $pin"
        }
        foreach table [list $delay_table $slew_table] simulated [list $delay $slew] {
            set key [list $cell $output $pin $table]
            if {![dict exists $tables $key]} {
                error "no $table of $cell $output from $pin in the Liberty"
            }
            set value [chain::interpolate [dict get $tables $key] [dict get $indices $key] [expr {$input * 1e9}] [expr {$net * 1e12}]]
            lappend results [dict merge [dict create cell $cell pin $pin output $output wire $wire load $load net $net name $table] \
                [chain::compare [expr {$value * 1e-9}] $simulated]]
        }
    }
    return $results
}

# Measure prefixes of a point under each side state of the pin.
proc chain::prefixes {cell pin index} {
    if {[dict exists $cells::flop $cell]} {
        return [list p${index}_s0_]
    }
    set description [dict get $cells::mcml $cell]
    foreach pair [dict get $description pairs] {
        if {[lindex $pair 0] eq $pin} {
            set states [llength [characterise::side_states $description $pair]]
        }
    }
    set prefixes {}
    for {set state 0} {$state < $states} {incr state} {
        lappend prefixes p${index}_s${state}_
    }
    return $prefixes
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

# Corner, cell, input pin, output pin and points of each run chosen.
proc chain::runs {argv corners} {
    variable cases
    variable probes
    set chosen [chain::options $argv $corners]
    set runs {}
    set place 0
    foreach corner $corners {
        set points [chain::points $place]
        incr place
        if {[dict get $corner name] ni [dict get $chosen corner]} {
            continue
        }
        foreach case $cases {
            lassign $case cell pin output
            if {$cell ni [dict get $chosen cell]} {
                continue
            }
            set case_points $points
            foreach probe $probes {
                lassign $probe probe_corner probe_cell probe_pin more
                if {[list $probe_corner $probe_cell $probe_pin] eq [list [dict get $corner name] $cell $pin]} {
                    lappend case_points {*}$more
                }
            }
            lappend runs [list $corner $cell $pin $output $case_points]
        }
    }
    return $runs
}

# MAIN
# The committed Liberty of each corner chosen against chains of the
# extracted cells.
proc chain::main {argv} {
    variable root
    variable constraint_cases
    set corners [corners::read [file join $root signoff fothar.limits.toml]]
    set chosen [chain::options $argv $corners]
    set libraries [dict create]
    foreach corner $corners {
        dict set libraries [dict get $corner name] [liberty::read [file join $root lib [dict get $corner library].lib]]
    }
    set runs {}
    foreach run [chain::runs $argv $corners] {
        lassign $run corner cell pin output points
        set folder [characterise::folder $corner chain.$cell.[string tolower $pin]]
        if {[dict exists $cells::flop $cell]} {
            characterise::write $folder [chain::flop_deck $corner $cell $pin $output $points]
        } else {
            characterise::write $folder [chain::deck $corner $cell $pin $output $points]
        }
        lappend runs [list {*}$run $folder]
    }
    set constraints {}
    foreach corner $corners {
        if {[dict get $corner name] ni [dict get $chosen corner]} {
            continue
        }
        foreach case $constraint_cases {
            lassign $case cell kind dir
            if {$cell ni [dict get $chosen cell]} {
                continue
            }
            set folder [characterise::folder $corner chain.$cell.$kind.$dir]
            characterise::write $folder [chain::constraint_deck $corner $cell $kind $dir \
                [dict get $libraries [dict get $corner name]]]
            lappend constraints [list $corner $cell $kind $dir $folder]
        }
    }
    set folders {}
    foreach run [concat $constraints $runs] {
        lappend folders [lindex $run end]
    }
    pool::run $folders [exec nproc]
    set failed 0
    set all {}
    foreach run $runs {
        lassign $run corner cell pin output points folder
        set corner_name [dict get $corner name]
        set library [dict get $libraries $corner_name]
        set values [characterise::measured $folder]
        set index 0
        foreach point $points {
            lassign $point wire load
            foreach result [chain::check $library $values [chain::prefixes $cell $pin $index] $cell $pin $output $wire $load] {
                dict with result {
                    puts [format "%s %s %s to %s, %g fF wire, %g fF load, %.2f fF net, %s: Liberty %.1f ps, chain %.1f ps, %+.1f%%%s" \
                        $corner_name $cell $pin $output [expr {$wire * 1e15}] [expr {$load * 1e15}] [expr {$net * 1e15}] $name \
                        [expr {$expected * 1e12}] [expr {$simulated * 1e12}] \
                        $error [expr {$pass ? "" : " differs"}]]
                }
                lappend all $result
                if {![dict get $result pass]} {
                    incr failed
                }
            }
            incr index
        }
    }
    variable misses
    set checked 0
    set missed 0
    foreach run $constraints {
        lassign $run corner cell kind dir folder
        foreach result [chain::constraint_check [characterise::measured $folder] $cell $kind $dir] {
            set verdict [chain::verdict $result [dict get $corner name] $misses]
            set note [dict get {pass "" miss " differs, a listed miss" differs " differs"} $verdict]
            if {$verdict eq "differs" && [dict get $result pass]} {
                set note " passes where a miss is listed"
            }
            dict with result {
                puts [format "%s %s %s of D %s, %g fF data wire, %.1f ps slew: Liberty %.1f ps, run at %.1f ps %s, %s 30%% short%s" \
                    [dict get $corner name] $cell $kind [lindex [chain::constraint_table $kind $dir] 1] \
                    [expr {$wire * 1e15}] [expr {$slew * 1e12}] [expr {$table * 1e12}] [expr {$measured * 1e12}] \
                    [expr {$works ? "works" : "fails"}] [expr {$disturbed ? "disturbed" : "not disturbed"}] $note]
            }
            incr checked
            if {$verdict eq "differs"} {
                incr failed
            } elseif {$verdict eq "miss"} {
                incr missed
            }
        }
    }
    set worst [chain::worst $all]
    puts [format "chain: %d comparisons and %d constraints, %d differ, %d listed misses, worst %+.1f%%" \
        [llength $all] $checked $failed $missed [dict get $worst error]]
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} passed]} {
        puts stderr "chain: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
