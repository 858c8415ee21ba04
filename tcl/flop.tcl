namespace eval flop {
    # Each run starts from a stored level: the operating point holds the
    # latch that is closed at the complement of the level under test by
    # .ic, because at a plain operating point a closed latch sits at its
    # balance point. The open latch follows the data or the other latch.
    # Setup and hold runs clock at lead after the run's start, so that a
    # data edge up to that far ahead fits.
    variable lead 2.5e-9
    # A capture counts where Q crosses half its swing within 10% more than
    # its clock-to-Q with the data settled, and Q still holds the stored
    # level at the end of the run, capture_window after the clock edge.
    variable pushout 1.1
    variable capture_window 2.5e-9
    # Clock-to-Q tables leave out the grid's 20 fF wire: up to 40 fF the
    # clock receiver, whose load nodes drive four clock-pair gates, sets
    # the slew, and 1 and 20 fF give slews within 0.3%, which cannot both
    # index a table.
    variable clock_wires {0 2 3 4}
    # Constraint runs: the clock on the middle grid wire, the output on the
    # middle load, the data on four of the grid's wires. With the 1, 40 and
    # 160 fF wires alone the hold at 20 fF lay above the straight line
    # between 1 and 40 fF, and the cell failed at the table's value there
    # (design review, D65).
    variable clock_wire 2
    variable constraint_load 2
    variable data_wires {0 1 2 4}
    # Bisection of each search: the first wire's bracket, the bracket that
    # the next wire starts from beside the answer before it, and the number
    # of runs that halve each.
    variable first_bracket {-4e-10 8e-10}
    variable next_bracket 6.4e-10
    variable first_halvings 8
    variable next_halvings 7
    # A pulse search's setting is the pulse's flat top; below zero the gate
    # turns back before it has reached the far level.
    variable pulse_bracket {-4e-10 8e-10}
    variable pulse_halvings 8
}

# SEQUENCE
proc flop::ramp {} {
    return [expr {$cells::drive_slew / 0.6}]
}

# Gate levels of a pair for each value in turn.
proc flop::levels {corner values} {
    set levels [characterise::levels $corner]
    set result {}
    foreach value $values {
        lappend result [dict get $levels [expr {$value ? "high" : "low"}]]
    }
    return $result
}

# Control lines that set the gate sources of a pair: from the first level,
# a ramp to each next level at each edge time. Edge times may be control
# expressions; prefix names the vectors that hold them, prefix_t0 on.
proc flop::alter_pair {pair levels times corner prefix} {
    set lines {}
    set count 0
    foreach time $times {
        lappend lines "let ${prefix}_t$count = $time" \
            "let ${prefix}_r$count = ${prefix}_t$count + [format %.6g [flop::ramp]]"
        incr count
    }
    set points {}
    set level [lindex $levels 0]
    set count 0
    foreach next [lrange $levels 1 end] {
        lappend points [list "\$&${prefix}_t$count" $level] [list "\$&${prefix}_r$count" $next]
        set level $next
        incr count
    }
    return [concat $lines [flop::alter_sources $pair $levels $points $corner]]
}

# Control lines that set the gate sources of a pair to a pulse from the
# first level toward the second and back, starting at a time and held for
# the setting, a control expression. Below zero the gate turns back early,
# at the share of the swing that it has reached.
proc flop::alter_pulse {pair levels start setting corner prefix} {
    lassign $levels from to
    lassign [dict values [characterise::levels $corner]] low high
    set ramp [format %.6g [flop::ramp]]
    set lines [list \
        "let ${prefix}_setting = $setting" \
        "let ${prefix}_rise = $ramp + (${prefix}_setting - abs(${prefix}_setting)) / 2" \
        "let ${prefix}_flat = (${prefix}_setting + abs(${prefix}_setting)) / 2 + 1e-13" \
        "let ${prefix}_t0 = [format %.6g $start]" \
        "let ${prefix}_r0 = ${prefix}_t0 + ${prefix}_rise" \
        "let ${prefix}_t1 = ${prefix}_r0 + ${prefix}_flat" \
        "let ${prefix}_r1 = ${prefix}_t1 + ${prefix}_rise" \
        "let ${prefix}_peak = $from + ($to - $from) * ${prefix}_rise / $ramp" \
        "let ${prefix}_peak_n = [format %.6g [expr {$high + $low}]] - ${prefix}_peak"]
    lassign $pair true complement
    foreach pin [list $true $complement] peak [list ${prefix}_peak ${prefix}_peak_n] \
            level [list $from [format %.6g [expr {$high + $low - $from}]]] {
        lappend lines "alter @[characterise::driver $pin]\[pwl\] = \[ 0 $level \$&${prefix}_t0 $level \$&${prefix}_r0 \$&$peak \$&${prefix}_t1 \$&$peak \$&${prefix}_r1 $level \]"
    }
    return $lines
}

# The alter lines of a pair's two gate sources through points of time and
# true level after the first level; the complement is mirrored. Without
# points the level holds.
proc flop::alter_sources {pair levels points corner} {
    lassign $pair true complement
    lassign [dict values [characterise::levels $corner]] low high
    if {[llength $points] == 0} {
        set points [list [list 1 [lindex $levels 0]]]
    }
    set lines {}
    foreach pin [list $true $complement] mirror {0 1} {
        set values [list 0 [flop::mirror [lindex $levels 0] $mirror $low $high]]
        foreach point $points {
            lassign $point time level
            lappend values $time [flop::mirror $level $mirror $low $high]
        }
        lappend lines "alter @[characterise::driver $pin]\[pwl\] = \[ [join $values] \]"
    }
    return $lines
}

proc flop::mirror {level mirror low high} {
    if {!$mirror} {
        return [format %.6g $level]
    }
    return [format %.6g [expr {$high + $low - $level}]]
}

# DECK
# The cell, its supplies, the fixture, the standard load on the output
# pair and the gate sources of both pairs, steady at their levels at the
# operating point, where hold names the latch held at stored.
proc flop::deck {corner name cell description clock_level data_level clock_wire data_wire hold stored} {
    set text [list [characterise::header $corner $name]]
    lappend text [characterise::cell_netlist $cell] [characterise::instance $cell $description]
    lappend text "vvdd vdd 0 {vdd}" {*}[characterise::integrator vvdd] "vvss vss 0 0" [characterise::fixture]
    lappend text [characterise::receivers $description]
    lassign [dict values [characterise::levels $corner]] low high
    foreach role {clock data} level [list $clock_level $data_level] wire [list $clock_wire $data_wire] {
        lassign [dict get $description $role] true complement
        set true_level [expr {$level ? $high : $low}]
        set complement_level [expr {$level ? $low : $high}]
        lappend text \
            "[characterise::driver $true] [characterise::gate $true] 0 pwl(0 [format %.6g $true_level] 1 [format %.6g $true_level])" \
            "[characterise::driver $complement] [characterise::gate $complement] 0 pwl(0 [format %.6g $complement_level] 1 [format %.6g $complement_level])" \
            "xtree_[characterise::node $true] [characterise::gate $true] [characterise::gate $complement] [characterise::node $true] [characterise::node $complement] vbn 0 standard_tree"
        foreach pin [list $true $complement] {
            lappend text "cwire_[characterise::node $pin] [characterise::node $pin] 0 [format %.6g $wire]"
        }
    }
    lassign [dict get $description latches $hold] node node_n
    lappend text [format ".ic v(xdut.%s)=%.6g v(xdut.%s)=%.6g" \
        [characterise::node $node] [expr {$stored ? $high : $low}] \
        [characterise::node $node_n] [expr {$stored ? $low : $high}]]
    return $text
}

# Differential waves of a run: the cell's clock and data receivers and the
# standard load's receiver on the true output pair.
proc flop::waves {prefix description} {
    set load $characterise::load
    lassign [dict get $description receivers [lindex [dict get $description clock] 0]] clock clock_n
    lassign [dict get $description receivers [lindex [dict get $description data] 0]] data data_n
    set output [characterise::node [lindex [dict get $description outputs] 0 0]]
    lassign [dict get $cells::mcml $load receivers B] load_true load_complement
    return [list \
        "let ${prefix}_clock = v(xdut.[characterise::node $clock]) - v(xdut.[characterise::node $clock_n])" \
        "let ${prefix}_data = v(xdut.[characterise::node $data]) - v(xdut.[characterise::node $data_n])" \
        "let ${prefix}_output = v(xload_$output.[characterise::node $load_true]) - v(xload_$output.[characterise::node $load_complement])"]
}

proc flop::tran {stop} {
    set step $characterise::largest_step
    return [format "tran %.6g %.6g 0 %.6g" $step $stop $step]
}

# CLOCK TO Q
# One deck for each edge of Q and each clock wire, a run for each load,
# with the data settled at the level under test and the slave holding its
# complement.
proc flop::clock_decks {corner cell description} {
    set folders {}
    set data_wire [lindex $cells::wires 0]
    foreach dir {rise fall} {
        set value [expr {$dir eq "rise"}]
        foreach wire_index [set flop::clock_wires] {
            set wire [lindex $cells::wires $wire_index]
            set name $cell.clock.$dir.$wire_index
            set folder [characterise::folder $corner $name]
            set text [flop::deck $corner $name $cell $description 0 $value $wire $data_wire slave [expr {!$value}]]
            lappend text .control
            lappend text {*}[flop::alter_pair [dict get $description clock] [flop::levels $corner {0 1}] \
                [list $characterise::start] $corner clock]
            set run_index 0
            foreach load $cells::loads {
                lappend text [flop::clock_run l$run_index $description $dir $wire $load]
                incr run_index
            }
            lappend text .endc .end
            characterise::write $folder [join $text \n]
            lappend folders $folder
        }
    }
    return $folders
}

proc flop::clock_stop {wire load} {
    return [expr {$characterise::start + [flop::ramp] + $characterise::settle \
        + $characterise::settle_per_farad * ($wire + $load)}]
}

proc flop::clock_run {prefix description dir wire load} {
    set lines {}
    foreach output [characterise::output_pins $description] {
        lappend lines "alter c[characterise::node $output] = [format %.6g $load]"
    }
    set stop [flop::clock_stop $wire $load]
    lappend lines [flop::tran $stop]
    set stop [expr {$stop - $characterise::largest_step}]
    set pins [concat [dict get $description clock] [lindex [dict get $description outputs] 0]]
    lassign [dict get $description receivers [lindex [dict get $description clock] 0]] clock clock_n
    set wave "v(xdut.[characterise::node $clock]) - v(xdut.[characterise::node $clock_n])"
    lassign [characterise::crossings $prefix clock $wave rise $stop] measures names
    lappend lines {*}$measures
    set output [characterise::node [lindex [dict get $description outputs] 0 0]]
    lassign [dict get $cells::mcml $characterise::load receivers B] load_true load_complement
    set wave "v(xload_$output.[characterise::node $load_true]) - v(xload_$output.[characterise::node $load_complement])"
    lassign [characterise::crossings $prefix output $wave $dir $stop] measures more
    lappend lines {*}$measures
    lappend names {*}$more
    lappend lines {*}[characterise::charge_measure ${prefix}_charge_vdd vvdd $stop]
    lappend lines "meas tran ${prefix}_current_vdd find i(vvdd) at=[format %.6g $stop]"
    lappend lines "let ${prefix}_window = [format %.6g $stop]"
    lappend names ${prefix}_charge_vdd ${prefix}_current_vdd ${prefix}_window
    foreach name $names {
        lappend lines "print $name >> measures.txt"
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

# SEARCHES
# A search moves one data edge of a run, or the length of a clock pulse,
# and keeps the least setting at which the cell still captures. It runs
# inside one ngspice process: a first run with the data settled gives the
# clock-to-Q against which a capture is judged, then each data wire is
# bisected, the first over first_bracket and each next one over
# next_bracket from the answer before it, since a longer wire only delays
# the data. Each bisection prints its least passing and greatest failing
# setting, whether each moved, and the constraint measured at the receivers
# in the last passing run; a bracket end that never moved means that the
# answer lies outside it, which fails when the results are read.
#
# kind is setup, hold, high or low. The setting is the time by which the
# data edge leads the clock edge (setup) or trails it (hold), or the flat
# top of a clock pulse (high, low).
proc flop::search_deck {corner cell description kind dir} {
    variable lead
    variable clock_wire
    variable constraint_load
    variable data_wires
    variable capture_window
    variable pulse_bracket
    set name $cell.$kind.$dir
    set folder [characterise::folder $corner $name]
    set wire [lindex $cells::wires $clock_wire]
    set load [lindex $cells::loads $constraint_load]
    set value [expr {$dir eq "rise"}]
    set data_wire [lindex $cells::wires [lindex $data_wires 0]]
    set ramp [flop::ramp]
    switch -- $kind {
        setup {
            set text [flop::deck $corner $name $cell $description 0 [expr {!$value}] $wire $data_wire slave [expr {!$value}]]
            set edge [expr {$characterise::start + $lead}]
        }
        hold {
            set text [flop::deck $corner $name $cell $description 0 $value $wire $data_wire slave [expr {!$value}]]
            set edge [expr {$characterise::start + $lead}]
        }
        high {
            set text [flop::deck $corner $name $cell $description 0 $value $wire $data_wire slave [expr {!$value}]]
            set edge $characterise::start
        }
        low {
            set text [flop::deck $corner $name $cell $description 1 $value $wire $data_wire master [expr {!$value}]]
            set edge $characterise::start
        }
    }
    set stop [expr {$edge + $ramp + $capture_window}]
    if {$kind in {high low}} {
        set stop [expr {$stop + $ramp + [lindex $pulse_bracket 1]}]
    }
    lappend text .control
    foreach output [characterise::output_pins $description] {
        lappend text "alter c[characterise::node $output] = [format %.6g $load]"
    }
    if {$kind eq "setup"} {
        lappend text {*}[flop::slew_runs $corner $description $dir]
    }
    lappend text {*}[flop::reference $corner $kind $description $dir $edge $stop]
    if {$kind in {high low}} {
        lappend text {*}[flop::bisection $corner $kind $description $dir $edge $stop \
            p0 $pulse_bracket [set flop::pulse_halvings]]
    } else {
        set index 0
        foreach wire_index $data_wires {
            set data_wire [lindex $cells::wires $wire_index]
            foreach pin [dict get $description data] {
                lappend text "alter cwire_[characterise::node $pin] = [format %.6g $data_wire]"
            }
            if {$index == 0} {
                set bracket [set flop::first_bracket]
                set halvings [set flop::first_halvings]
            } else {
                set bracket [flop::next $kind [set flop::next_bracket] s[expr {$index - 1}]]
                set halvings [set flop::next_halvings]
            }
            lappend text {*}[flop::bisection $corner $kind $description $dir $edge $stop \
                s$index $bracket $halvings]
            incr index
        }
    }
    lappend text .endc .end
    characterise::write $folder [join $text \n]
    return $folder
}

# The bracket of the next data wire, beside the answer of the one before:
# a longer wire delays the data, so a setup search moves its lead up and a
# hold search its lag down. Control variables, resolved in the run.
proc flop::next {kind span before} {
    if {$kind eq "setup"} {
        return [list "\$${before}_pass" "\$${before}_pass + [format %.6g $span]"]
    }
    return [list "\$${before}_pass - [format %.6g $span]" "\$${before}_pass"]
}

# Control lines that set the clock and data of one run of a search, with
# the setting a control expression. With reference set, the data is
# settled at the level under test and a pulse lasts ample.
proc flop::settings {corner kind description dir edge setting reference} {
    set value [expr {$dir eq "rise"}]
    set clock [dict get $description clock]
    set data [dict get $description data]
    set lines {}
    switch -- $kind {
        setup - hold {
            lappend lines {*}[flop::alter_pair $clock [flop::levels $corner {0 1}] [list $edge] $corner clock]
            if {$reference} {
                lappend lines {*}[flop::alter_pair $data [flop::levels $corner $value] {} $corner data]
            } elseif {$kind eq "setup"} {
                lappend lines {*}[flop::alter_pair $data [flop::levels $corner [list [expr {!$value}] $value]] \
                    [list "[format %.6g $edge] - $setting"] $corner data]
            } else {
                lappend lines {*}[flop::alter_pair $data [flop::levels $corner [list $value [expr {!$value}]]] \
                    [list "[format %.6g $edge] + $setting"] $corner data]
            }
        }
        high {
            lappend lines {*}[flop::alter_pulse $clock [flop::levels $corner {0 1}] $edge $setting $corner clock]
        }
        low {
            lappend lines {*}[flop::alter_pulse $clock [flop::levels $corner {1 0}] $edge $setting $corner clock]
        }
    }
    return $lines
}

# The run with the data settled: its clock-to-Q judges every capture of
# the deck. Setup and hold runs time it from the clock receiver's rising
# crossing, pulse runs from the gate edge that opens the slave, since a
# short pulse may leave the receiver short of its crossing.
proc flop::reference {corner kind description dir edge stop} {
    variable pulse_bracket
    set lines [flop::settings $corner $kind $description $dir $edge [lindex $pulse_bracket 1] 1]
    lappend lines [flop::tran $stop]
    lappend lines {*}[flop::waves reference $description]
    lappend lines "meas tran reference_output_cross when reference_output=0 $dir=1 td=[format %.6g $edge]"
    lappend lines {*}[flop::anchor $kind reference $edge]
    lappend lines "let reference = reference_output_cross - reference_anchor"
    lappend lines "print reference >> measures.txt"
    lappend lines "set reference = \"\$&reference\""
    lappend lines "destroy all"
    return $lines
}

# The time from which a run's clock-to-Q counts: the clock receiver's
# rising crossing, or the start of the gate's rise into the slave's open
# phase.
proc flop::anchor {kind prefix edge} {
    switch -- $kind {
        setup - hold {
            return [list "meas tran ${prefix}_clock_cross when ${prefix}_clock=0 rise=1 td=[format %.6g $edge]" \
                "let ${prefix}_anchor = ${prefix}_clock_cross"]
        }
        high {
            return [list "let ${prefix}_anchor = clock_t0"]
        }
        low {
            return [list "let ${prefix}_anchor = clock_t1"]
        }
    }
}

# One run of a search at a setting, a control expression: it leaves
# trial_pass at 1 where the cell captured and trial_constraint at the
# constraint measured at the receivers.
proc flop::trial {corner kind description dir edge stop setting} {
    variable pushout
    set step $characterise::largest_step
    set sense [expr {$dir eq "rise" ? 1 : -1}]
    set lines [list "let setting = $setting"]
    lappend lines {*}[flop::settings $corner $kind $description $dir $edge setting 0]
    lappend lines [flop::tran $stop]
    lappend lines {*}[flop::waves trial $description]
    lappend lines "meas tran trial_end_level find trial_output at=[format %.6g [expr {$stop - $step}]]"
    lappend lines {*}[flop::anchor $kind trial $edge]
    lappend lines "let trial_limit = trial_anchor + $pushout * \$reference"
    lappend lines "meas tran trial_limit_level find trial_output at=\$&trial_limit"
    lassign [flop::constraint $kind $edge] measures crossed
    lappend lines {*}$measures
    lappend lines "let trial_pass = ($sense * trial_limit_level gt 0) and ($sense * trial_end_level gt 0)$crossed"
    return $lines
}

# One bisection: halvings runs between the bracket's settings, the pass
# side high.
proc flop::bisection {corner kind description dir edge stop prefix bracket halvings} {
    lassign $bracket low high
    set lines [list \
        "let ${prefix}_low = $low" "let ${prefix}_high = $high" \
        "set ${prefix}_fail = \"\$&${prefix}_low\"" "set ${prefix}_pass = \"\$&${prefix}_high\"" \
        "set ${prefix}_moved_fail = 0" "set ${prefix}_moved_pass = 0" "set ${prefix}_constraint = -1"]
    lappend lines "repeat $halvings"
    lappend lines {*}[flop::trial $corner $kind $description $dir $edge $stop "(\$${prefix}_fail + \$${prefix}_pass) / 2"]
    lappend lines "if trial_pass > 0"
    lappend lines "set ${prefix}_pass = \"\$&setting\"" "set ${prefix}_moved_pass = 1"
    lappend lines "set ${prefix}_constraint = \"\$&trial_constraint\""
    lappend lines "else" "set ${prefix}_fail = \"\$&setting\"" "set ${prefix}_moved_fail = 1" "end"
    lappend lines "destroy all" "end"
    foreach name {pass fail moved_pass moved_fail constraint} {
        lappend lines "echo ${prefix}_$name = \$${prefix}_$name >> measures.txt"
    }
    return $lines
}

# Measures of the constraint of a run at the receivers, and the terms that
# a capture must also meet: the data's crossing before the clock's for
# setup, after it for hold, and for high and low the width of the clock
# receiver's pulse between its crossings. A measure that ngspice cannot
# make keeps its -1 and fails the run: a pulse that never takes the
# receiver across zero is no pulse at the timing point, whatever Q does
# (design review, D60).
proc flop::constraint {kind edge} {
    switch -- $kind {
        setup {
            set lines [list "let trial_data_cross = -1" \
                "meas tran trial_data_cross when trial_data=0 cross=1 td=\$&data_t0" \
                "let trial_constraint = trial_anchor - trial_data_cross"]
            return [list $lines " and (trial_data_cross gt 0)"]
        }
        hold {
            set lines [list "let trial_data_cross = -1" \
                "meas tran trial_data_cross when trial_data=0 cross=1 td=\$&data_t0" \
                "let trial_constraint = trial_data_cross - trial_anchor"]
            return [list $lines " and (trial_data_cross gt 0)"]
        }
        high {
            set first rise
            set second fall
        }
        low {
            set first fall
            set second rise
        }
    }
    set lines [list "let trial_${first}_cross = -1" "let trial_${second}_cross = -1" \
        "meas tran trial_${first}_cross when trial_clock=0 $first=1 td=[format %.6g $edge]" \
        "meas tran trial_${second}_cross when trial_clock=0 $second=1 td=\$&trial_${first}_cross" \
        "let trial_constraint = trial_${second}_cross - trial_${first}_cross"]
    return [list $lines " and (trial_${first}_cross gt 0) and (trial_${second}_cross gt 0)"]
}

# DATA SLEWS
# The data receiver's slew on each constraint wire, by the characteriser's
# rule for a run's end, with the clock low.
proc flop::slew_runs {corner description dir} {
    variable data_wires
    set lines [flop::alter_pair [dict get $description clock] [flop::levels $corner 0] {} $corner clock]
    set value [expr {$dir eq "rise"}]
    lappend lines {*}[flop::alter_pair [dict get $description data] \
        [flop::levels $corner [list [expr {!$value}] $value]] [list $characterise::start] $corner data]
    lassign [dict get $description receivers [lindex [dict get $description data] 0]] data data_n
    set wave "v(xdut.[characterise::node $data]) - v(xdut.[characterise::node $data_n])"
    foreach wire_index $data_wires {
        set wire [lindex $cells::wires $wire_index]
        foreach pin [dict get $description data] {
            lappend lines "alter cwire_[characterise::node $pin] = [format %.6g $wire]"
        }
        set stop [flop::clock_stop $wire 0]
        lappend lines [flop::tran $stop]
        lassign [characterise::crossings w$wire_index data $wave $dir [expr {$stop - $characterise::largest_step}]] measures names
        lappend lines {*}$measures
        foreach name $names {
            lappend lines "print $name >> measures.txt"
        }
        lappend lines "destroy all"
    }
    return $lines
}

# RESULTS
proc flop::measured {corner name} {
    return [characterise::measured [file join $characterise::root build characterise [dict get $corner name] $name]]
}

# Clock-to-Q of each edge of Q at each grid point: delay, output slew,
# energy and the clock receiver's slew.
proc flop::clock_tables {corner cell} {
    set vdd [dict get $corner vdd]
    set tables [dict create]
    foreach dir {rise fall} {
        foreach wire_index [set flop::clock_wires] {
            set values [flop::measured $corner $cell.clock.$dir.$wire_index]
            foreach load_index [characterise::indices $cells::loads] {
                set prefix l$load_index
                lassign [characterise::edge $values $prefix clock rise] clock clock_slew
                lassign [characterise::edge $values $prefix output $dir] output slew
                dict set tables [list $dir $wire_index $load_index] \
                    [list [expr {$output - $clock}] $slew [characterise::energy $values $prefix $vdd] $clock_slew]
            }
        }
    }
    return $tables
}

# Rows of one column of the clock tables, by wire and load.
proc flop::rows {tables dir column} {
    set rows {}
    foreach wire_index [set flop::clock_wires] {
        set row {}
        foreach load_index [characterise::indices $cells::loads] {
            lappend row [lindex [dict get $tables [list $dir $wire_index $load_index]] $column]
        }
        lappend rows $row
    }
    return $rows
}

# The clock slews of a table: the mean over its loads for each wire, which
# must grow with the wire.
proc flop::clock_slews {tables dir} {
    set slews {}
    foreach row [flop::rows $tables $dir 3] {
        set slew [characterise::mean $row]
        if {[llength $slews] > 0 && $slew <= [lindex $slews end]} {
            error "clock slews of the $dir edge do not grow: [concat $slews $slew]"
        }
        lappend slews $slew
    }
    return $slews
}

# The answer of one bisection: its constraint, after checking that both
# ends of its bracket moved and that the passing run measured it.
proc flop::answer {values deck prefix} {
    foreach side {pass fail} {
        if {[measures::get $values ${prefix}_moved_$side] != 1} {
            error "$deck: the $side end of search $prefix never moved, so its answer lies outside the bracket"
        }
    }
    set constraint [measures::get $values ${prefix}_constraint]
    if {$constraint == -1} {
        error "$deck: search $prefix found no crossing to measure its constraint from"
    }
    return $constraint
}

# Constraint values of a setup or hold deck, one for each data wire.
proc flop::constraints {corner cell kind dir} {
    variable data_wires
    set deck $cell.$kind.$dir
    set values [flop::measured $corner $deck]
    set result {}
    foreach index [characterise::indices $data_wires] {
        lappend result [flop::answer $values $deck s$index]
    }
    return $result
}

# The data receiver's slews of an edge, one for each data wire, which must
# grow with the wire.
proc flop::data_slews {corner cell dir} {
    variable data_wires
    set values [flop::measured $corner $cell.setup.$dir]
    set slews {}
    foreach wire_index $data_wires {
        lassign [characterise::edge $values w$wire_index data $dir] crossing slew
        if {[llength $slews] > 0 && $slew <= [lindex $slews end]} {
            error "data slews of the $dir edge do not grow: [concat $slews $slew]"
        }
        lappend slews $slew
    }
    return $slews
}

# The least pulse of a kind, the greater of the two stored levels.
proc flop::pulse {corner cell kind} {
    set widths {}
    foreach dir {rise fall} {
        set deck $cell.$kind.$dir
        lappend widths [flop::answer [flop::measured $corner $deck] $deck p0]
    }
    return [tcl::mathfunc::max {*}$widths]
}

# Liberty entry of a flip-flop at one corner. Both pins of a pair share the
# timing of their common crossing: Q_N rises where Q falls, and D_N's rise
# is D's fall.
proc flop::cell {corner cell description area} {
    set tables [flop::clock_tables $corner $cell]
    set pin_values [characterise::measured [file join $characterise::root build characterise [dict get $corner name] pins]]
    lassign [dict get $description data] data data_n
    lassign [dict get $description clock] clock clock_n
    lassign [lindex [dict get $description outputs] 0] output output_n
    lassign [dict get $description state] state state_n
    set pairs [dict get $description pairs]
    set capacitances [dict create]
    foreach pair $pairs {
        foreach pin $pair {
            dict set capacitances $pin [characterise::input_capacitance $cell $pairs $pin $pin_values]
        }
    }
    # Constraints by the data pin's edge.
    set constraint [dict create]
    foreach dir {rise fall} other {fall rise} {
        dict set constraint setup $dir [flop::constraints $corner $cell setup $dir]
        dict set constraint hold $dir [flop::constraints $corner $cell hold $other]
        dict set constraint slews $dir [flop::data_slews $corner $cell $dir]
    }
    set high [flop::pulse $corner $cell high]
    set low [flop::pulse $corner $cell low]
    set pins {}
    foreach pin [list $data $data_n] swap {0 1} {
        set arcs {}
        foreach kind {setup hold} {
            set rise_dir [expr {$swap ? "fall" : "rise"}]
            set fall_dir [expr {$swap ? "rise" : "fall"}]
            lappend arcs [dict create related $clock type ${kind}_rising \
                rise_index [dict get $constraint slews $rise_dir] fall_index [dict get $constraint slews $fall_dir] \
                rise_constraint [dict get $constraint $kind $rise_dir] fall_constraint [dict get $constraint $kind $fall_dir]]
        }
        lappend pins [dict create name $pin direction input capacitance [dict get $capacitances $pin] \
            fanout_load 1 constraints $arcs]
    }
    foreach pin [list $clock $clock_n] swap {0 1} {
        lappend pins [dict create name $pin direction input clock true \
            capacitance [dict get $capacitances $pin] fanout_load 1 \
            min_pulse_width_high [expr {$swap ? $low : $high}] min_pulse_width_low [expr {$swap ? $high : $low}]]
    }
    foreach port [dict get $description bias] {
        set value [characterise::positive $cell $port [measures::get $pin_values ${cell}_[characterise::node $port]_capacitance]]
        lappend pins [dict create name $port direction input capacitance $value]
    }
    foreach pin [list $output $output_n] function [list $state $state_n] swap {0 1} {
        set rise [expr {$swap ? "fall" : "rise"}]
        set fall [expr {$swap ? "rise" : "fall"}]
        set timing [list [dict create related $clock type rising_edge sense non_unate \
            rise_index [flop::clock_slews $tables $rise] fall_index [flop::clock_slews $tables $fall] \
            cell_rise [flop::rows $tables $rise 0] rise_transition [flop::rows $tables $rise 1] \
            cell_fall [flop::rows $tables $fall 0] fall_transition [flop::rows $tables $fall 1]]]
        set power [list [dict create related $clock \
            rise_index [flop::clock_slews $tables $rise] fall_index [flop::clock_slews $tables $fall] \
            rise_power [flop::rows $tables $rise 2] fall_power [flop::rows $tables $fall 2]]]
        set loads [characterise::net_loads $description $pin $pin_values]
        lappend pins [dict create name $pin direction output max_fanout 1 \
            loads $loads max_capacitance [lindex $loads end] function $function timing $timing power $power]
    }
    return [dict create name $cell area $area states [characterise::leakage $cell $pairs $pin_values] pins $pins \
        ff [dict create state $state state_n $state_n \
            clocked_on [dict get $description clocked_on] next_state [dict get $description next_state]]]
}
