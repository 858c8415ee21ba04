set here [file dirname [file normalize [info script]]]
foreach part {files corners measures pool cells liberty} {
    source [file join $here $part.tcl]
}

namespace eval characterise {
    variable root [file dirname $here]
    # Edge start and the least settling time after it; each load adds six
    # time constants of an MCML output (0.5 V over 50 uA, 10 kohm).
    variable start 1e-10
    variable settle 2e-9
    variable settle_per_farad 6e4
    variable frequency 1e6
}

# DECKS
proc characterise::header {corner title} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list "* $title at [dict get $corner name]"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $corner res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_typ"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_typ"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_$process"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".option method=gear reltol=1e-4"
    return [join $lines \n]
}

proc characterise::netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path: run signoff extract first"
    }
    return ".include $path"
}

# The bias cell and IREF of signoff's fixture, on their own supply.
proc characterise::fixture {} {
    variable root
    return [join [list \
        [characterise::netlist fothar_mcml_bias_1] \
        "xfixture iref vbn vbp vdd_fixture vss fothar_mcml_bias_1" \
        "vfixture vdd_fixture 0 {vdd}" \
        ".include [file join $root benches reference.inc]"] \n]
}

proc characterise::driver {pin} {
    return v[string tolower $pin]
}

proc characterise::node {pin} {
    return [string tolower $pin]
}

# A straight ramp from one level to the other, its 20% to 80% time the slew.
proc characterise::ramp {from to slew} {
    variable start
    set end [expr {$start + $slew / 0.6}]
    return [format {[ 0 %.6g %.6g %.6g %.6g %.6g 1 %.6g ]} $from $start $from $end $to $to]
}

proc characterise::steady {level} {
    return [format {[ 0 %.6g 1 %.6g ]} $level $level]
}

proc characterise::levels {corner} {
    set vdd [dict get $corner vdd]
    return [dict create low [expr {$vdd - $cells::drive_swing}] high $vdd \
        middle [expr {$vdd - $cells::drive_swing / 2}]]
}

# Each output's value for a state of the true pins.
proc characterise::evaluate {description state} {
    set values [dict create]
    dict for {output expression} [dict get $description logic] {
        dict set values $output [expr [string map [characterise::substitution $state] $expression] ? 1 : 0]
    }
    return $values
}

proc characterise::substitution {state} {
    set map {}
    dict for {pin value} $state {
        lappend map \$$pin $value
    }
    return $map
}

# The sensitised event: pair's true pin going dir under a side state, with
# each output's transition.
proc characterise::event {description pair dir side} {
    set pin [lindex $pair 0]
    set before [characterise::evaluate $description [dict merge $side [dict create $pin [expr {$dir eq "fall"}]]]]
    set after [characterise::evaluate $description [dict merge $side [dict create $pin [expr {$dir eq "rise"}]]]]
    set transitions [dict create]
    foreach output [dict get $description outputs] {
        set old [dict get $before $output]
        set new [dict get $after $output]
        if {$old == $new} {
            error "[lindex $pair 0] $dir does not switch $output under $side"
        }
        dict set transitions $output [expr {$new ? "rise" : "fall"}]
    }
    return $transitions
}

proc characterise::opposite {dir} {
    return [expr {$dir eq "rise" ? "fall" : "rise"}]
}

# Input sources of an MCML cell: the pair under test ramps, the others hold
# the side state.
proc characterise::inputs {description levels pair dir slew side} {
    set lines {}
    set high [dict get $levels high]
    set low [dict get $levels low]
    foreach other [dict get $description pairs] {
        lassign $other true complement
        if {$other eq $pair} {
            if {$dir eq "rise"} {
                set true_wave [characterise::ramp $low $high $slew]
                set complement_wave [characterise::ramp $high $low $slew]
            } else {
                set true_wave [characterise::ramp $high $low $slew]
                set complement_wave [characterise::ramp $low $high $slew]
            }
        } else {
            set value [dict get $side $true]
            set true_wave [characterise::steady [expr {$value ? $high : $low}]]
            set complement_wave [characterise::steady [expr {$value ? $low : $high}]]
        }
        lappend lines [characterise::wave $true $true_wave]
        lappend lines [characterise::wave $complement $complement_wave]
    }
    return [join $lines \n]
}

proc characterise::wave {pin points} {
    return "[characterise::driver $pin] [characterise::node $pin] 0 pwl([string trim $points {[] }])"
}

proc characterise::instance {cell description} {
    set nodes {}
    foreach port [dict get $description ports] {
        lappend nodes [characterise::node $port]
    }
    return "xdut [join $nodes] $cell"
}

# One transient of an event, its measures printed under the run's prefix.
proc characterise::run {prefix pair dir transitions levels slew loads} {
    variable start
    variable settle
    variable settle_per_farad
    set most 0.0
    set lines {}
    dict for {output load} $loads {
        lappend lines "alter c[characterise::node $output] = [format %.6g $load]"
        set most [expr {max($most, $load)}]
    }
    set stop [expr {$start + $slew / 0.6 + $settle + $settle_per_farad * $most}]
    set step [expr {min($slew / 0.6 / 10, 1e-11)}]
    lappend lines [format "tran %.6g %.6g 0 %.6g" $step $stop $step]
    # Measure to one step short of the stop, which ngspice may miss by a
    # rounding error.
    set stop [expr {$stop - $step}]
    set names {}
    foreach pin $pair {
        set pin_dir [expr {$pin eq [lindex $pair 0] ? $dir : [characterise::opposite $dir]}]
        set name ${prefix}_in_[characterise::node $pin]
        lappend lines "meas tran $name when v([characterise::node $pin])=[dict get $levels middle] $pin_dir=1"
        lappend names $name
    }
    # Output thresholds are shares of the run's own swing, from the level
    # before the edge to the level at the end of the run.
    dict for {output out_dir} $transitions {
        set node [characterise::node $output]
        foreach {kind time} [list start $start end $stop] {
            set name ${prefix}_${kind}_$node
            lappend lines "meas tran $name find v($node) at=[format %.6g $time]"
            lappend names $name
        }
        foreach {kind share count} {middle 0.5 1 first 0.2 last second 0.8 last} {
            set level ${prefix}_${kind}_level_$node
            lappend lines "let $level = ${prefix}_start_$node + $share * (${prefix}_end_$node - ${prefix}_start_$node)"
            set name ${prefix}_${kind}_$node
            lappend lines "meas tran $name when v($node)=\$&$level $out_dir=$count"
            lappend names $name
        }
    }
    lappend lines "meas tran ${prefix}_charge_vdd integ i(vvdd) from=0 to=[format %.6g $stop]"
    lappend lines "meas tran ${prefix}_current_vdd find i(vvdd) at=[format %.6g $stop]"
    lappend lines "let ${prefix}_window = [format %.6g $stop]"
    lappend names ${prefix}_charge_vdd ${prefix}_current_vdd ${prefix}_window
    foreach name $names {
        lappend lines "print $name >> measures.txt"
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

proc characterise::folder {corner name} {
    variable root
    set folder [file join $root build characterise [dict get $corner name] $name]
    file delete -force $folder
    file mkdir $folder
    pool::spiceinit $folder
    return $folder
}

proc characterise::write {folder text} {
    set handle [open [file join $folder deck.sp] w]
    puts $handle $text
    close $handle
}

# The runs of an event, one for each load, which every output
# carries alike: a differential output pair drives the two pins of one
# input pair.
proc characterise::event_runs {description} {
    set runs {}
    set index 0
    foreach load $cells::loads {
        set loads [dict create]
        foreach output [dict get $description outputs] {
            dict set loads $output $load
        }
        lappend runs [list l$index $loads]
        incr index
    }
    return $runs
}

# Every event of a cell: each pair under each side state that sensitises
# it, each edge, each input slew, with the name of its deck.
proc characterise::events {cell description} {
    set events {}
    foreach pair [dict get $description pairs] {
        set side_index 0
        foreach side [characterise::side_states $description $pair] {
            foreach dir {rise fall} {
                set transitions [characterise::event $description $pair $dir $side]
                set slew_index 0
                foreach slew $cells::slews {
                    set name $cell.[characterise::node [lindex $pair 0]].s$side_index.$dir.$slew_index
                    lappend events [dict create name $name pair $pair side $side dir $dir \
                        transitions $transitions slew $slew slew_index $slew_index]
                    incr slew_index
                }
            }
            incr side_index
        }
    }
    return $events
}

proc characterise::side_states {description pair} {
    set pin [lindex $pair 0]
    return [dict get $description sensitise $pin]
}

proc characterise::mcml_decks {corner cell description} {
    set levels [characterise::levels $corner]
    set folders {}
    foreach event [characterise::events $cell $description] {
        dict with event {
            set folder [characterise::folder $corner $name]
            set text [list [characterise::header $corner $name]]
            lappend text [characterise::netlist $cell] [characterise::instance $cell $description]
            lappend text "vvdd vdd 0 {vdd}" "vvss vss 0 0" [characterise::fixture]
            lappend text [characterise::inputs $description $levels $pair $dir $slew $side]
            foreach output [dict get $description outputs] {
                lappend text "c[characterise::node $output] [characterise::node $output] 0 1f"
            }
            lappend text .control
            foreach run [characterise::event_runs $description] {
                lassign $run prefix loads
                lappend text [characterise::run $prefix $pair $dir $transitions $levels $slew $loads]
            }
            lappend text .endc .end
            characterise::write $folder [join $text \n]
            lappend folders $folder
        }
    }
    return $folders
}

# Every side state and both edges of each pair, at the middle slew and the
# least load, for the pins' charge over swing.
proc characterise::capacitance_deck {corner cell description} {
    set levels [characterise::levels $corner]
    set slew [lindex $cells::slews 2]
    set least [lindex $cells::loads 0]
    set name $cell.capacitance
    set folder [characterise::folder $corner $name]
    set pairs [dict get $description pairs]
    set text [list [characterise::header $corner $name]]
    lappend text [characterise::netlist $cell] [characterise::instance $cell $description]
    lappend text "vvdd vdd 0 {vdd}" "vvss vss 0 0" [characterise::fixture]
    set first [lindex $pairs 0]
    set side [dict create]
    foreach other [lrange $pairs 1 end] {
        dict set side [lindex $other 0] 1
    }
    lappend text [characterise::inputs $description $levels $first rise $slew $side]
    set loads [dict create]
    foreach output [dict get $description outputs] {
        lappend text "c[characterise::node $output] [characterise::node $output] 0 [format %.6g $least]"
        dict set loads $output $least
    }
    lappend text .control
    set run 0
    foreach pair $pairs {
        foreach side [characterise::all_sides $pairs $pair] {
            foreach dir {rise fall} {
                foreach other $pairs {
                    lassign $other true complement
                    if {$other eq $pair} {
                        set from [expr {$dir eq "rise" ? [dict get $levels low] : [dict get $levels high]}]
                        set to [expr {$dir eq "rise" ? [dict get $levels high] : [dict get $levels low]}]
                        lappend text "alter @[characterise::driver $true]\[pwl\] = [characterise::ramp $from $to $slew]"
                        lappend text "alter @[characterise::driver $complement]\[pwl\] = [characterise::ramp $to $from $slew]"
                    } else {
                        set value [dict get $side $true]
                        set true_level [expr {$value ? [dict get $levels high] : [dict get $levels low]}]
                        set complement_level [expr {$value ? [dict get $levels low] : [dict get $levels high]}]
                        lappend text "alter @[characterise::driver $true]\[pwl\] = [characterise::steady $true_level]"
                        lappend text "alter @[characterise::driver $complement]\[pwl\] = [characterise::steady $complement_level]"
                    }
                }
                lappend text [characterise::charge_run c$run $pair $slew $loads]
                incr run
            }
        }
    }
    lappend text .endc .end
    characterise::write $folder [join $text \n]
    return $folder
}

proc characterise::charge_run {prefix pair slew loads} {
    variable start
    variable settle
    set stop [expr {$start + $slew / 0.6 + $settle}]
    set step [expr {min($slew / 0.6 / 10, 1e-11)}]
    set lines [list [format "tran %.6g %.6g 0 %.6g" $step $stop $step]]
    set stop [expr {$stop - $step}]
    set names {}
    foreach pin $pair {
        set name ${prefix}_charge_[characterise::node $pin]
        lappend lines "meas tran $name integ i([characterise::driver $pin]) from=0 to=[format %.6g $stop]"
        lappend names $name
        set name ${prefix}_current_[characterise::node $pin]
        lappend lines "meas tran $name find i([characterise::driver $pin]) at=[format %.6g $stop]"
        lappend names $name
    }
    lappend lines "let ${prefix}_window = [format %.6g $stop]"
    lappend names ${prefix}_window
    foreach name $names {
        lappend lines "print $name >> measures.txt"
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

# Every state of the pairs other than the one given.
proc characterise::all_sides {pairs pair} {
    set sides [list [dict create]]
    foreach other $pairs {
        if {$other eq $pair} {
            continue
        }
        set next {}
        foreach side $sides {
            lappend next [dict merge $side [dict create [lindex $other 0] 0]]
            lappend next [dict merge $side [dict create [lindex $other 0] 1]]
        }
        set sides $next
    }
    return $sides
}

# Leakage of each state, and the bias pins' capacitance at the operating
# point by a small-signal run: each bias pin of the cell is fed through an
# AC source from a copy of the fixture's voltage, so the fixture itself sees
# no signal. The bias cell's own supply power and IREF capacitance come from
# a second bias cell fed the same way.
proc characterise::pins_deck {corner mcml bias} {
    set levels [characterise::levels $corner]
    set name pins
    set folder [characterise::folder $corner $name]
    set text [list [characterise::header $corner $name]]
    lappend text "vvss vss 0 0" [characterise::fixture]
    set control {}
    dict for {cell description} $mcml {
        lappend text {*}[characterise::probed $cell [dict get $description ports] [dict get $description bias]]
        lappend text [characterise::netlist $cell]
        foreach pair [dict get $description pairs] {
            foreach pin $pair {
                lappend text "v${cell}_[characterise::node $pin] ${cell}_[characterise::node $pin] 0 [dict get $levels high]"
            }
        }
        set state_index 0
        foreach state [characterise::all_sides [dict get $description pairs] {}] {
            foreach pair [dict get $description pairs] {
                lassign $pair true complement
                set value [dict get $state $true]
                lappend control "alter v${cell}_[characterise::node $true] dc = [expr {$value ? [dict get $levels high] : [dict get $levels low]}]"
                lappend control "alter v${cell}_[characterise::node $complement] dc = [expr {$value ? [dict get $levels low] : [dict get $levels high]}]"
            }
            lappend control op
            set name ${cell}_state${state_index}
            lappend control "let $name = -[dict get $corner vdd] * i(vvdd_$cell)"
            lappend control "print $name >> measures.txt"
            incr state_index
        }
        foreach port [dict get $description bias] {
            lappend control {*}[characterise::ac_capacitance ${cell}_[characterise::node $port]]
        }
    }
    dict for {cell description} $bias {
        lappend text {*}[characterise::probed $cell [dict get $description ports] [dict get $description inputs]]
        lappend control op
        set name ${cell}_supply
        lappend control "let $name = -[dict get $corner vdd] * i(vvdd_$cell)"
        lappend control "print $name >> measures.txt"
        foreach port [dict get $description inputs] {
            lappend control {*}[characterise::ac_capacitance ${cell}_[characterise::node $port]]
        }
    }
    lappend text .control {*}$control .endc .end
    characterise::write $folder [join $text \n]
    return $folder
}

# An instance of the cell on its own supply and on nodes of its own, each
# probed port fed from a copy of the fixture's node through an AC source.
proc characterise::probed {cell ports probed} {
    set lines {}
    set nodes {}
    foreach port $ports {
        set node [characterise::node $port]
        if {$port in $probed} {
            set node ${cell}_$node
            lappend lines "e${node} ${node}_copy 0 [characterise::node $port] 0 1"
            lappend lines "vac_${node} $node ${node}_copy dc 0 ac 0"
        } elseif {$port eq "VDD"} {
            set node ${cell}_vdd
            lappend lines "vvdd_$cell $node 0 {vdd}"
        } elseif {$port ne "VSS"} {
            set node ${cell}_$node
        }
        lappend nodes $node
    }
    lappend lines "x$cell [join $nodes] $cell"
    return $lines
}

proc characterise::ac_capacitance {node} {
    variable frequency
    set source vac_$node
    return [list \
        "alter @$source\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let ${node}_capacitance = -imag(i($source)) / (2 * pi * $frequency)" \
        "print ${node}_capacitance >> measures.txt" \
        "alter @$source\[acmag\] = 0"]
}

# RESULTS
proc characterise::measured {folder} {
    return [measures::read [file join $folder measures.txt]]
}

# Delay and slew of one output in one run, in seconds, with the sense of
# its edge checked against the arc's.
proc characterise::timing {values prefix output out_dir pin} {
    set node [characterise::node $output]
    set start [measures::get $values ${prefix}_start_$node]
    set end [measures::get $values ${prefix}_end_$node]
    if {($out_dir eq "rise") != ($end > $start)} {
        error "$output went from $start V to $end V in run $prefix, where the arc says $out_dir"
    }
    set slew [expr {[measures::get $values ${prefix}_second_$node] -
                    [measures::get $values ${prefix}_first_$node]}]
    if {$slew <= 0} {
        error "$output crosses its thresholds out of order in run $prefix"
    }
    set delay [expr {[measures::get $values ${prefix}_middle_$node] -
                     [measures::get $values ${prefix}_in_[characterise::node $pin]]}]
    return [list $delay $slew]
}

# Supply energy of one run beyond the power at its end, less C VDD^2 for
# each rising output, as signoff defines internal energy.
proc characterise::energy {values prefix vdd transitions loads} {
    set charge [measures::get $values ${prefix}_charge_vdd]
    set current [measures::get $values ${prefix}_current_vdd]
    set window [measures::get $values ${prefix}_window]
    set energy [expr {-$vdd * ($charge - $current * $window)}]
    dict for {output out_dir} $transitions {
        if {$out_dir eq "rise"} {
            set energy [expr {$energy - [dict get $loads $output] * $vdd * $vdd}]
        }
    }
    return $energy
}

# Charge over swing, less the pin's steady current over the window.
proc characterise::capacitance {values prefix pin swing} {
    set node [characterise::node $pin]
    set charge [measures::get $values ${prefix}_charge_$node]
    set current [measures::get $values ${prefix}_current_$node]
    set window [measures::get $values ${prefix}_window]
    return [expr {abs($charge - $current * $window) / $swing}]
}

proc characterise::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Tables of one MCML cell at one corner: per output and event direction,
# the slowest side state's delay and slew at each grid point.
proc characterise::mcml_cell {corner cell description area} {
    variable root
    set vdd [dict get $corner vdd]
    set tables [dict create]
    foreach event [characterise::events $cell $description] {
        dict with event {
            set values [characterise::measured [file join $root build characterise [dict get $corner name] $name]]
            set load_index 0
            foreach run [characterise::event_runs $description] {
                lassign $run prefix loads
                set energy [characterise::energy $values $prefix $vdd $transitions $loads]
                dict for {output out_dir} $transitions {
                    foreach pin $pair {
                        lassign [characterise::timing $values $prefix $output $out_dir $pin] delay transition
                        set key [list $output $pin $out_dir $slew_index $load_index]
                        set tables [characterise::slowest $tables $key [list $delay $transition $energy]]
                    }
                }
                incr load_index
            }
        }
    }
    set pins {}
    set capacitance [characterise::measured [file join $root build characterise [dict get $corner name] $cell.capacitance]]
    set pairs [dict get $description pairs]
    foreach pair $pairs {
        foreach pin $pair {
            set charges {}
            set run 0
            foreach other $pairs {
                foreach side [characterise::all_sides $pairs $other] {
                    foreach dir {rise fall} {
                        if {$other eq $pair} {
                            lappend charges [characterise::capacitance $capacitance c$run $pin $cells::drive_swing]
                        }
                        incr run
                    }
                }
            }
            lappend pins [dict create name $pin direction input capacitance [characterise::mean $charges]]
        }
    }
    set pin_values [characterise::measured [file join $root build characterise [dict get $corner name] pins]]
    foreach port [dict get $description bias] {
        set value [characterise::positive $cell $port [measures::get $pin_values ${cell}_[characterise::node $port]_capacitance]]
        lappend pins [dict create name $port direction input capacitance $value]
    }
    foreach output [dict get $description outputs] {
        set timing {}
        set power {}
        foreach pair $pairs {
            foreach pin $pair {
                set sense [characterise::sense $description $pair $pin $output]
                set table [dict create]
                foreach {out_dir delay_name slew_name power_name} {
                    rise cell_rise rise_transition rise_power
                    fall cell_fall fall_transition fall_power
                } {
                    foreach kind [list $delay_name $slew_name $power_name] column {0 1 2} {
                        set rows {}
                        foreach slew_index [characterise::indices $cells::slews] {
                            set row {}
                            foreach load_index [characterise::indices $cells::loads] {
                                set key [list $output $pin $out_dir $slew_index $load_index]
                                if {![dict exists $tables $key]} {
                                    error "$cell: no $out_dir of $output from $pin"
                                }
                                lappend row [lindex [dict get $tables $key] $column]
                            }
                            lappend rows $row
                        }
                        dict set table $kind $rows
                    }
                }
                lappend timing [dict create related $pin sense $sense \
                    cell_rise [dict get $table cell_rise] rise_transition [dict get $table rise_transition] \
                    cell_fall [dict get $table cell_fall] fall_transition [dict get $table fall_transition]]
                lappend power [dict create related $pin \
                    rise_power [dict get $table rise_power] fall_power [dict get $table fall_power]]
            }
        }
        lappend pins [dict create name $output direction output \
            function [dict get $description function $output] timing $timing power $power]
    }
    set states {}
    set state_index 0
    foreach state [characterise::all_sides $pairs {}] {
        set terms {}
        foreach pair $pairs {
            lassign $pair true complement
            if {[dict get $state $true]} {
                lappend terms $true !$complement
            } else {
                lappend terms !$true $complement
            }
        }
        lappend states [join $terms &] [measures::get $pin_values ${cell}_state$state_index]
        incr state_index
    }
    return [dict create name $cell area $area states $states pins $pins]
}

# A small-signal capacitance that is not positive means the pin is not
# what the deck assumed.
proc characterise::positive {cell port value} {
    if {$value <= 0} {
        error "$cell $port: capacitance $value is not positive"
    }
    return $value
}

# Keeps the entry of the slowest side state: delay, slew and energy of the
# state whose delay is the greatest.
proc characterise::slowest {tables key entry} {
    if {![dict exists $tables $key] || [lindex $entry 0] > [lindex [dict get $tables $key] 0]} {
        dict set tables $key $entry
    }
    return $tables
}

# positive_unate where the pin rising makes the output rise.
proc characterise::sense {description pair pin output} {
    set side [lindex [characterise::side_states $description $pair] 0]
    set transitions [characterise::event $description $pair rise $side]
    set follows [expr {[dict get $transitions $output] eq "rise"}]
    if {$pin ne [lindex $pair 0]} {
        set follows [expr {!$follows}]
    }
    return [expr {$follows ? "positive_unate" : "negative_unate"}]
}

proc characterise::indices {list} {
    set indices {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

proc characterise::bias_cell {corner cell description area} {
    variable root
    set values [characterise::measured [file join $root build characterise [dict get $corner name] pins]]
    set pins {}
    foreach port [dict get $description inputs] {
        set value [characterise::positive $cell $port [measures::get $values ${cell}_[characterise::node $port]_capacitance]]
        lappend pins [dict create name $port direction input capacitance $value]
    }
    foreach port [dict get $description outputs] {
        lappend pins [dict create name $port direction output]
    }
    return [dict create name $cell area $area \
        leakage [measures::get $values ${cell}_supply] pins $pins]
}

# Cell areas from the built LEF.
proc characterise::areas {path} {
    set text [files::text $path LEF]
    set areas [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> cell]} {
            continue
        }
        if {$cell ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            dict set areas $cell [expr {$width * $height}]
            set cell ""
        }
    }
    return $areas
}

proc characterise::area {areas cell} {
    if {![dict exists $areas $cell]} {
        error "$cell is not in the LEF"
    }
    return [dict get $areas $cell]
}

# MAIN
proc characterise::main {argv} {
    variable root
    if {[llength $argv] != 1} {
        error "usage: tclsh tcl/characterise.tcl OUTPUT_FOLDER"
    }
    set output [lindex $argv 0]
    file mkdir $output
    set corners [corners::read [file join $root signoff fothar.limits.toml]]
    set areas [characterise::areas [file join $root build lef fothar.lef]]
    set jobs [exec nproc]
    set all_decks 0
    set all_start [clock milliseconds]
    foreach corner $corners {
        set start [clock milliseconds]
        set folders {}
        dict for {cell description} $cells::mcml {
            lappend folders {*}[characterise::mcml_decks $corner $cell $description]
            lappend folders [characterise::capacitance_deck $corner $cell $description]
        }
        lappend folders [characterise::pins_deck $corner $cells::mcml $cells::bias]
        pool::run $folders $jobs
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "characterised %s at %s: %d decks, %.1f s on %d jobs" \
            [join [concat [dict keys $cells::mcml] [dict keys $cells::bias]] { and }] \
            [dict get $corner name] [llength $folders] $seconds $jobs]
        incr all_decks [llength $folders]
        set library {}
        dict for {cell description} $cells::mcml {
            lappend library [characterise::mcml_cell $corner $cell $description [characterise::area $areas $cell]]
        }
        dict for {cell description} $cells::bias {
            lappend library [characterise::bias_cell $corner $cell $description [characterise::area $areas $cell]]
        }
        foreach cell $cells::fill {
            lappend library [dict create name $cell area [characterise::area $areas $cell] fill 1]
        }
        set path [file join $output [dict get $corner library].lib]
        liberty::write $path [dict get $corner library] $corner $cells::slews $cells::loads $library
    }
    set seconds [expr {([clock milliseconds] - $all_start) / 1000.0}]
    puts [format "characterisation: %d decks, %.1f s" $all_decks $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
