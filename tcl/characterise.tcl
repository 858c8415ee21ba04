set here [file dirname [file normalize [info script]]]
foreach part {files corners measures pool cells liberty flop} {
    source [file join $here $part.tcl]
}

namespace eval characterise {
    variable root [file dirname $here]
    # Edge start and the least settling time after it; each load adds six
    # time constants of an MCML output (0.5 V over 50 uA, 10 kohm).
    variable start 1e-10
    variable settle 2e-9
    variable settle_per_farad 6e4
    # Largest time step. At 20 ps a delay or slew moves by at most 0.3%
    # from a run at 5 ps, but the trapezoid of a measure over the supply
    # current misses up to 3% of an edge's energy, so the supply charge is
    # integrated by a capacitor in the circuit instead.
    variable largest_step 2e-11
    variable charge_scale 1e-12
    # Largest move of the fixture's VBN or VBP between the operating points
    # of the pins deck, whose DC bias cannot depend on the pins' states.
    variable bias_tolerance 1e-3
    variable frequency 1e6
    # Each output pair feeds the B pair of this cell, the slower of its two,
    # with A held at 1.
    variable load fothar_mcml_and2_1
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
    # Direct Newton iteration never finds the operating point of a deck with
    # the bias cell, so noopiter starts ngspice at gmin stepping.
    lappend lines ".option method=gear reltol=1e-4 noopiter"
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

# The bias cell and IREF of signoff's fixture, on their own supply, the
# standard tree that drives an MCML cell's input pairs and the AND2 whose B
# pair is the standard load on each output pair.
proc characterise::fixture {} {
    variable root
    variable load
    return [join [list \
        [characterise::netlist fothar_mcml_bias_1] \
        [characterise::netlist $load] \
        "xfixture iref itail vbn vbp vdd_fixture vss fothar_mcml_bias_1" \
        "vfixture vdd_fixture 0 {vdd}" \
        ".include [file join $root benches reference.inc]" \
        "vfixture_one fixture_one 0 {vdd}" \
        "vfixture_zero fixture_zero 0 {vdd - [format %g $cells::drive_swing]}" \
        [characterise::standard]] \n]
}

# The standard tree is the AND2's lower pair and tail.
proc characterise::standard {} {
    return [join {
        ".subckt standard_tree IN IN_N W W_N VBN VSS"
        "XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u"
        "XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u"
        "XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4"
        ".ends"
    } \n]
}

# A cell's own netlist, unless the fixture holds it already.
proc characterise::cell_netlist {cell} {
    variable load
    if {$cell eq $load} {
        return ""
    }
    return [characterise::netlist $cell]
}

proc characterise::driver {pin} {
    return v[string tolower $pin]
}

proc characterise::node {pin} {
    return [string tolower $pin]
}

# Gate of the standard tree that draws the current from the pin's partner,
# so that the pin reads 1 while its gate is high.
proc characterise::gate {pin} {
    return g_[string tolower $pin]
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
    return [dict create low [expr {$vdd - $cells::drive_swing}] high $vdd]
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

# Every output pin of a cell.
proc characterise::output_pins {description} {
    return [concat {*}[dict get $description outputs]]
}

# The sensitised event: pair's true pin going dir under a side state, with
# the transition of each output pair's true pin.
proc characterise::event {description pair dir side} {
    set pin [lindex $pair 0]
    set before [characterise::evaluate $description [dict merge $side [dict create $pin [expr {$dir eq "fall"}]]]]
    set after [characterise::evaluate $description [dict merge $side [dict create $pin [expr {$dir eq "rise"}]]]]
    set transitions [dict create]
    foreach output [characterise::output_pins $description] {
        if {[dict get $before $output] == [dict get $after $output]} {
            error "[lindex $pair 0] $dir does not switch $output under $side"
        }
    }
    foreach output_pair [dict get $description outputs] {
        set output [lindex $output_pair 0]
        dict set transitions $output [expr {[dict get $after $output] ? "rise" : "fall"}]
    }
    return $transitions
}

proc characterise::opposite {dir} {
    return [expr {$dir eq "rise" ? "fall" : "rise"}]
}

# Gate sources of the standard trees that drive an MCML cell, and their
# wires: the pair under test ramps through a wire of the given capacitance,
# the others hold the side state.
proc characterise::inputs {description levels pair dir wire side} {
    set slew $cells::drive_slew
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
        lappend lines "xtree_[characterise::node $true] [characterise::gate $true] [characterise::gate $complement] [characterise::node $true] [characterise::node $complement] vbn 0 standard_tree"
        set load [expr {$other eq $pair ? $wire : [lindex $cells::wires 0]}]
        foreach pin $other {
            lappend lines "cwire_[characterise::node $pin] [characterise::node $pin] 0 [format %.6g $load]"
        }
    }
    return [join $lines \n]
}

proc characterise::wave {pin points} {
    return "[characterise::driver $pin] [characterise::gate $pin] 0 pwl([string trim $points {[] }])"
}

# Each output pair feeds the standard load on the fixture's supply, whose
# receiver's load nodes are where its timing is read.
proc characterise::receivers {description} {
    variable load
    set lines {}
    foreach output_pair [dict get $description outputs] {
        lassign $output_pair true complement
        set true [characterise::node $true]
        set complement [characterise::node $complement]
        lappend lines "xone_$true fixture_one fixture_zero one_$true one_$complement vbn 0 standard_tree"
        lappend lines "xload_$true one_$true one_$complement $true $complement vdd_fixture vdd_fixture vbn vbp vdd_fixture 0 $load"
        lappend lines "c$true $true 0 1f" "c$complement $complement 0 1f"
    }
    return [join $lines \n]
}

proc characterise::instance {cell description} {
    set nodes {}
    foreach port [dict get $description ports] {
        lappend nodes [characterise::node $port]
    }
    return "xdut [join $nodes] $cell"
}

# Measures of one differential waveform, named prefix_kind_name: its level
# at the edge's start and at the run's end, and the times at which it
# crosses 20%, 50% and 80% of the way between them in direction dir.
proc characterise::crossings {prefix name wave dir stop} {
    variable start
    set lines [list "let ${prefix}_wave_$name = $wave"]
    set names {}
    foreach {kind time} [list start $start end $stop] {
        set measure ${prefix}_${kind}_$name
        lappend lines "meas tran $measure find ${prefix}_wave_$name at=[format %.6g $time]"
        lappend names $measure
    }
    foreach {kind share count} {middle 0.5 1 first 0.2 last second 0.8 last} {
        set level ${prefix}_${kind}_level_$name
        lappend lines "let $level = ${prefix}_start_$name + $share * (${prefix}_end_$name - ${prefix}_start_$name)"
        set measure ${prefix}_${kind}_$name
        lappend lines "meas tran $measure when ${prefix}_wave_$name=\$&$level $dir=$count"
        lappend names $measure
    }
    return [list $lines $names]
}

# One transient of an event, its measures printed under the run's prefix.
# The timing point of a pin pair is the crossing of the load nodes of the
# receiver that it feeds: the cell's own for the input pair, the standard
# load's B receiver for each output pair.
proc characterise::run {prefix description pair dir transitions wire capacitance} {
    variable load
    variable start
    variable settle
    variable settle_per_farad
    variable largest_step
    set slew $cells::drive_slew
    set lines {}
    foreach output [characterise::output_pins $description] {
        lappend lines "alter c[characterise::node $output] = [format %.6g $capacitance]"
    }
    set stop [expr {$start + $slew / 0.6 + $settle + $settle_per_farad * ($wire + $capacitance)}]
    set step [expr {min($slew / 0.6 / 10, $largest_step)}]
    lappend lines [format "tran %.6g %.6g 0 %.6g" $step $stop $step]
    # Measure to one step short of the stop, which ngspice may miss by a
    # rounding error.
    set stop [expr {$stop - $step}]
    set true [lindex $pair 0]
    lassign [dict get $description receivers $true] own_true own_complement
    set wave "v(xdut.[characterise::node $own_true]) - v(xdut.[characterise::node $own_complement])"
    lassign [characterise::crossings $prefix in_[characterise::node $true] $wave $dir $stop] measures names
    lappend lines {*}$measures
    dict for {output out_dir} $transitions {
        set node [characterise::node $output]
        lassign [dict get $cells::mcml $load receivers B] load_true load_complement
        set wave "v(xload_$node.[characterise::node $load_true]) - v(xload_$node.[characterise::node $load_complement])"
        lassign [characterise::crossings $prefix $node $wave $out_dir $stop] measures more
        lappend lines {*}$measures
        lappend names {*}$more
    }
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

# The charge through a voltage source since the run began, integrated on a
# capacitor of charge_scale farads, so that it holds at any time step. The
# current starts after the operating point, and the resistor gives the node
# a level there; without it every DC method fails and ngspice falls back to a
# transient operating point at twice the cost.
proc characterise::integrator {source} {
    variable charge_scale
    return [list "bcharge_$source 0 charge_$source i=i($source) * (time > 0)" \
        "ccharge_$source charge_$source 0 [format %g $charge_scale]" \
        "rcharge_$source charge_$source 0 1e12"]
}

proc characterise::charge_measure {name source time} {
    variable charge_scale
    return [list "meas tran $name find v(charge_$source) at=[format %.6g $time]" \
        "let $name = $name * [format %g $charge_scale]"]
}

# The output pair that holds a pin, true pin first.
proc characterise::output_pair {description pin} {
    foreach output_pair [dict get $description outputs] {
        if {$pin in $output_pair} {
            return $output_pair
        }
    }
    error "$pin is no output pin"
}

# The other pin of an output pair.
proc characterise::partner {description pin} {
    foreach output_pair [dict get $description outputs] {
        set index [lsearch -exact $output_pair $pin]
        if {$index >= 0} {
            return [lindex $output_pair [expr {1 - $index}]]
        }
    }
    error "$pin is no output pin"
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

# The runs of an event, one for each load, which every output pin carries
# alike: a differential output pair drives the two pins of one input pair.
proc characterise::event_runs {} {
    set runs {}
    set index 0
    foreach load $cells::loads {
        lappend runs [list l$index $load]
        incr index
    }
    return $runs
}

# Every event of a cell: each pair under each side state that sensitises
# it, each edge, each input wire, with the name of its deck. The wire's
# index is the table's slew index.
proc characterise::events {cell description} {
    set events {}
    foreach pair [dict get $description pairs] {
        set side_index 0
        foreach side [characterise::side_states $description $pair] {
            foreach dir {rise fall} {
                set transitions [characterise::event $description $pair $dir $side]
                set slew_index 0
                foreach wire $cells::wires {
                    set name $cell.[characterise::node [lindex $pair 0]].s$side_index.$dir.$slew_index
                    lappend events [dict create name $name pair $pair side $side dir $dir \
                        transitions $transitions wire $wire slew_index $slew_index]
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
            lappend text [characterise::cell_netlist $cell] [characterise::instance $cell $description]
            lappend text "vvdd vdd 0 {vdd}" {*}[characterise::integrator vvdd] "vvss vss 0 0" [characterise::fixture]
            lappend text [characterise::inputs $description $levels $pair $dir $wire $side]
            lappend text [characterise::receivers $description]
            lappend text .control
            foreach run [characterise::event_runs] {
                lassign $run prefix load
                lappend text [characterise::run $prefix $description $pair $dir $transitions $wire $load]
            }
            lappend text .endc .end
            characterise::write $folder [join $text \n]
            lappend folders $folder
        }
    }
    return $folders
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

# Leakage of each state, the input pins' capacitance in each state, and the
# bias pins' capacitance, by small-signal runs at the operating point. Each
# input pin is held by a current source, the nominal tail on the pin that
# carries its pair's current and none on the other, and the output pins
# are tied to the cell's VDD as an unused output pair is. Each bias pin of
# the cell is fed through an AC source from a copy of the fixture's
# voltage, so the fixture itself sees no signal. The bias cell's own supply
# power and IREF capacitance come from a second bias cell fed the same way.
proc characterise::pins_deck {corner mcml bias} {
    set name pins
    set folder [characterise::folder $corner $name]
    set text [list [characterise::header $corner $name]]
    lappend text "vvss vss 0 0" [characterise::fixture]
    set control {}
    set point 0
    dict for {cell description} $mcml {
        set pins [concat {*}[dict get $description pairs]]
        set outputs [characterise::output_pins $description]
        lappend text {*}[characterise::probed $cell [dict get $description ports] [dict get $description bias] $outputs]
        lappend text [characterise::cell_netlist $cell]
        foreach pin $pins {
            lappend text "i${cell}_[characterise::node $pin] ${cell}_[characterise::node $pin] 0 dc 0 ac 0"
        }
        set state_index 0
        foreach state [characterise::all_sides [dict get $description pairs] {}] {
            foreach pair [dict get $description pairs] {
                lassign $pair true complement
                set carrying [expr {[dict get $state $true] ? $complement : $true}]
                foreach pin $pair {
                    set current [expr {$pin eq $carrying ? $cells::tail : 0}]
                    lappend control "alter i${cell}_[characterise::node $pin] dc = [format %.6g $current]"
                }
            }
            lappend control op {*}[characterise::bias_point $point]
            incr point
            set name ${cell}_state${state_index}
            lappend control "let $name = [dict get $corner vdd] * i(vvss_$cell)"
            lappend control "print $name >> measures.txt"
            foreach pin $pins {
                lappend control {*}[characterise::pin_capacitance ${cell}_[characterise::node $pin] ${cell}_[characterise::node $pin]_state${state_index}]
            }
            incr state_index
        }
        foreach port [dict get $description bias] {
            lappend control {*}[characterise::ac_capacitance ${cell}_[characterise::node $port]]
        }
    }
    dict for {cell description} $bias {
        lappend text {*}[characterise::probed $cell [dict get $description ports] [dict get $description inputs] {}]
        lappend control op {*}[characterise::bias_point $point]
        incr point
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

# The fixture's bias voltages at one operating point of the pins deck.
proc characterise::bias_point {point} {
    set lines {}
    foreach node {vbn vbp} {
        lappend lines "let point${point}_$node = v($node)" "print point${point}_$node >> measures.txt"
    }
    return $lines
}

# The number of operating points in the pins deck: one for each state of
# each MCML cell and one for each bias cell.
proc characterise::operating_points {mcml bias} {
    set count [dict size $bias]
    dict for {cell description} $mcml {
        incr count [llength [characterise::all_sides [dict get $description pairs] {}]]
    }
    return $count
}

# An operating point reached from the one before can settle the bias cell's
# loop at a second solution, and the capacitances of that state are then
# read at the wrong bias. Every point must hold the first one's VBN and VBP.
proc characterise::bias_steady {values count} {
    variable bias_tolerance
    foreach node {vbn vbp} {
        set first [measures::get $values point0_$node]
        for {set point 1} {$point < $count} {incr point} {
            set value [measures::get $values point${point}_$node]
            if {abs($value - $first) > $bias_tolerance} {
                error [format "the fixture's %s is %.4f V at operating point %d of the pins deck and %.4f V at the first" \
                    [string toupper $node] $value $point $first]
            }
        }
    }
}

# Supply power of each tie cell and the level of each of its outputs, by
# an operating point on the cell's own supplies with the outputs open.
proc characterise::tie_deck {corner ties} {
    set name ties
    set folder [characterise::folder $corner $name]
    set text [list [characterise::header $corner $name]]
    set control [list op]
    dict for {cell description} $ties {
        lappend text [characterise::netlist $cell]
        lappend text {*}[characterise::probed $cell [dict get $description ports] {} {}]
        lappend control "let ${cell}_supply = -[dict get $corner vdd] * i(vvdd_$cell)"
        lappend control "print ${cell}_supply >> measures.txt"
        foreach output [dict keys [dict get $description constants]] {
            set node ${cell}_[characterise::node $output]
            lappend control "let ${node}_level = v($node)"
            lappend control "print ${node}_level >> measures.txt"
        }
    }
    lappend text .control {*}$control .endc .end
    characterise::write $folder [join $text \n]
    return $folder
}

# An instance of the cell on its own supplies and on nodes of its own, each
# probed port fed from a copy of the fixture's node through an AC source,
# and each tied port joined to the cell's VDD.
proc characterise::probed {cell ports probed tied} {
    set lines {}
    set nodes {}
    foreach port $ports {
        set node [characterise::node $port]
        if {$port in $probed} {
            set node ${cell}_$node
            lappend lines "e${node} ${node}_copy 0 [characterise::node $port] 0 1"
            lappend lines "vac_${node} $node ${node}_copy dc 0 ac 0"
        } elseif {$port in $tied || $port eq "VDD"} {
            set node ${cell}_vdd
        } elseif {$port eq "VSS"} {
            set node ${cell}_vss
        } else {
            set node ${cell}_$node
        }
        lappend nodes $node
    }
    lappend lines "vvdd_$cell ${cell}_vdd 0 {vdd}" "vvss_$cell ${cell}_vss 0 0"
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

# A unit AC current drawn from the pin by its source gives the pin's
# voltage as minus its impedance; the imaginary part of the admittance over
# omega is the capacitance.
proc characterise::pin_capacitance {node name} {
    variable frequency
    set source i$node
    return [list \
        "alter @$source\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let ${name}_capacitance = -imag(1 / v($node)) / (2 * pi * $frequency)" \
        "print ${name}_capacitance >> measures.txt" \
        "alter @$source\[acmag\] = 0"]
}

# RESULTS
proc characterise::measured {folder} {
    return [measures::read [file join $folder measures.txt]]
}

# Time at which one differential waveform of a run crosses the share of its
# swing, and its 20% to 80% time, in seconds, with the sense of its edge
# checked against dir.
proc characterise::edge {values prefix name dir} {
    set start [measures::get $values ${prefix}_start_$name]
    set end [measures::get $values ${prefix}_end_$name]
    if {($dir eq "rise") != ($end > $start)} {
        error "$name went from $start V to $end V in run $prefix, where the arc says $dir"
    }
    set slew [expr {[measures::get $values ${prefix}_second_$name] -
                    [measures::get $values ${prefix}_first_$name]}]
    if {$slew <= 0} {
        error "$name crosses its thresholds out of order in run $prefix"
    }
    return [list [measures::get $values ${prefix}_middle_$name] $slew]
}

# Delay, output slew and input slew of one output pair in one run, from the
# crossing of the receiver behind the input pair to that of the receiver on
# the output pair.
proc characterise::timing {values prefix output out_dir pin dir} {
    lassign [characterise::edge $values $prefix in_[characterise::node $pin] $dir] input input_slew
    lassign [characterise::edge $values $prefix [characterise::node $output] $out_dir] crossing slew
    return [list [expr {$crossing - $input}] $slew $input_slew]
}

# Supply energy of one run beyond the power at its end. The output wires
# are charged by the receivers they feed, not from this cell's supply, so
# no C VDD^2 is taken off.
proc characterise::energy {values prefix vdd} {
    set charge [measures::get $values ${prefix}_charge_vdd]
    set current [measures::get $values ${prefix}_current_vdd]
    set window [measures::get $values ${prefix}_window]
    return [expr {-$vdd * ($charge - $current * $window)}]
}

proc characterise::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Input slews of a table, one for each slew index: the mean over its loads
# of the slew at the cell's own receiver. They index the table and must
# grow with the index.
proc characterise::input_slews {tables output pin out_dir} {
    set slews {}
    foreach slew_index [characterise::indices $cells::wires] {
        set measured {}
        foreach load_index [characterise::indices $cells::loads] {
            lappend measured [lindex [dict get $tables [list $output $pin $out_dir $slew_index $load_index]] 3]
        }
        set slew [characterise::mean $measured]
        if {[llength $slews] > 0 && $slew <= [lindex $slews end]} {
            error "input slews of $output from $pin ($out_dir) do not grow: [concat $slews $slew]"
        }
        lappend slews $slew
    }
    return $slews
}

# Tables of one MCML cell at one corner: per output pin and edge, the
# slowest side state's delay, energy and input slew and the greatest slew at
# each grid point.
# Both pins of a pair share the timing of their common crossing.
proc characterise::mcml_cell {corner cell description area} {
    variable root
    set vdd [dict get $corner vdd]
    set tables [dict create]
    foreach event [characterise::events $cell $description] {
        dict with event {
            set values [characterise::measured [file join $root build characterise [dict get $corner name] $name]]
            set load_index 0
            foreach run [characterise::event_runs] {
                lassign $run prefix load
                set energy [characterise::energy $values $prefix $vdd]
                dict for {output out_dir} $transitions {
                    set timing [characterise::timing $values $prefix $output $out_dir [lindex $pair 0] $dir]
                    lassign $timing delay transition input_slew
                    set partner [characterise::partner $description $output]
                    foreach {pin_output pin_dir} [list $output $out_dir $partner [characterise::opposite $out_dir]] {
                        foreach pin $pair {
                            set key [list $pin_output $pin $pin_dir $slew_index $load_index]
                            set tables [characterise::slowest $tables $key [list $delay $transition $energy $input_slew]]
                        }
                    }
                }
                incr load_index
            }
        }
    }
    set pins {}
    set pin_values [characterise::measured [file join $root build characterise [dict get $corner name] pins]]
    set pairs [dict get $description pairs]
    foreach pair $pairs {
        foreach pin $pair {
            lappend pins [dict create name $pin direction input \
                capacitance [characterise::input_capacitance $cell $pairs $pin $pin_values] fanout_load 1]
        }
    }
    foreach port [dict get $description bias] {
        set value [characterise::positive $cell $port [measures::get $pin_values ${cell}_[characterise::node $port]_capacitance]]
        lappend pins [dict create name $port direction input capacitance $value]
    }
    foreach output [characterise::output_pins $description] {
        set timing {}
        set power {}
        foreach pair $pairs {
            foreach pin $pair {
                set sense [characterise::sense $description $pair $pin $output]
                set table [dict create]
                foreach {out_dir delay_name slew_name power_name index_name} {
                    rise cell_rise rise_transition rise_power rise_index
                    fall cell_fall fall_transition fall_power fall_index
                } {
                    foreach kind [list $delay_name $slew_name $power_name] column {0 1 2} {
                        set rows {}
                        foreach slew_index [characterise::indices $cells::wires] {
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
                    dict set table $index_name [characterise::input_slews $tables $output $pin $out_dir]
                }
                lappend timing [dict create related $pin sense $sense \
                    rise_index [dict get $table rise_index] fall_index [dict get $table fall_index] \
                    cell_rise [dict get $table cell_rise] rise_transition [dict get $table rise_transition] \
                    cell_fall [dict get $table cell_fall] fall_transition [dict get $table fall_transition]]
                lappend power [dict create related $pin \
                    rise_index [dict get $table rise_index] fall_index [dict get $table fall_index] \
                    rise_power [dict get $table rise_power] fall_power [dict get $table fall_power]]
            }
        }
        set loads [characterise::net_loads $description $output $pin_values]
        lappend pins [dict create name $output direction output max_fanout 1 \
            loads $loads max_capacitance [lindex $loads end] \
            function [dict get $description function $output] timing $timing power $power]
    }
    return [dict create name $cell area $area states [characterise::leakage $cell $pairs $pin_values] pins $pins]
}

# An input pin's capacitance: the mean over the legal states of the pairs,
# from the pins deck.
proc characterise::input_capacitance {cell pairs pin values} {
    set states [llength [characterise::all_sides $pairs {}]]
    set capacitances {}
    for {set state 0} {$state < $states} {incr state} {
        lappend capacitances [characterise::positive $cell $pin \
            [measures::get $values ${cell}_[characterise::node $pin]_state${state}_capacitance]]
    }
    return [characterise::mean $capacitances]
}

# The load index of an output's tables, the net's capacitance at each grid
# load: the load beside the standard load and the standard load's pin that
# the output feeds, B from a true pin and B_N from a complement.
proc characterise::net_loads {description output values} {
    variable load
    set pairs [dict get $cells::mcml $load pairs]
    lassign [lsearch -inline -index 0 $pairs B] true complement
    set receiving [expr {$output eq [lindex [characterise::output_pair $description $output] 0] ? $true : $complement}]
    set pin [characterise::input_capacitance $load $pairs $receiving $values]
    return [lmap wire $cells::loads {expr {$wire + $pin}}]
}

# Each legal state of the pairs as a Liberty condition, with its leakage
# from the pins deck.
proc characterise::leakage {cell pairs values} {
    set states {}
    set index 0
    foreach side [characterise::all_sides $pairs {}] {
        set terms {}
        foreach pair $pairs {
            lassign $pair true complement
            if {[dict get $side $true]} {
                lappend terms $true !$complement
            } else {
                lappend terms !$true $complement
            }
        }
        lappend states [join $terms &] [measures::get $values ${cell}_state$index]
        incr index
    }
    return $states
}

# A small-signal capacitance that is not positive means the pin is not
# what the deck assumed.
proc characterise::positive {cell port value} {
    if {$value <= 0} {
        error "$cell $port: capacitance $value is not positive"
    }
    return $value
}

# Keeps the entry of the slowest side state, the one whose delay is the
# greatest, with the greatest slew of all states. The XOR2's two states give
# delays within 0.3% and output slews up to 4% apart, so a slew taken with
# the delay would follow whichever state a rounding makes the slower.
proc characterise::slowest {tables key entry} {
    if {![dict exists $tables $key]} {
        dict set tables $key $entry
        return $tables
    }
    set kept [dict get $tables $key]
    set slew [expr {max([lindex $kept 1], [lindex $entry 1])}]
    if {[lindex $entry 0] > [lindex $kept 0]} {
        set kept $entry
    }
    dict set tables $key [lreplace $kept 1 1 $slew]
    return $tables
}

# positive_unate where the pin rising makes the output rise under every
# side state that sensitises it, negative_unate where it makes it fall under
# every one, and non_unate where the side state decides.
proc characterise::sense {description pair pin output} {
    set senses {}
    foreach side [characterise::side_states $description $pair] {
        set before [characterise::evaluate $description [dict merge $side [dict create [lindex $pair 0] 0]]]
        set after [characterise::evaluate $description [dict merge $side [dict create [lindex $pair 0] 1]]]
        set follows [expr {[dict get $after $output] > [dict get $before $output]}]
        if {$pin ne [lindex $pair 0]} {
            set follows [expr {!$follows}]
        }
        lappend senses [expr {$follows ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] > 1} {
        return non_unate
    }
    return $senses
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

# A tie cell's entry: each output at its rail within 10% of VDD, as
# signoff's logic judges it, and its supply power as the leakage.
proc characterise::tie_cell {corner cell description area} {
    variable root
    set values [characterise::measured [file join $root build characterise [dict get $corner name] ties]]
    set vdd [dict get $corner vdd]
    set pins {}
    dict for {output constant} [dict get $description constants] {
        set level [measures::get $values ${cell}_[characterise::node $output]_level]
        set rail [expr {$constant ? $vdd : 0}]
        if {abs($level - $rail) > 0.1 * $vdd} {
            error "$cell $output sits at $level V, away from its rail at $rail V"
        }
        lappend pins [dict create name $output direction output function $constant]
    }
    set leakage [measures::get $values ${cell}_supply]
    if {$leakage <= 0} {
        error "$cell: supply power $leakage W is not positive"
    }
    return [dict create name $cell area $area leakage $leakage pins $pins]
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
        # The flip-flops' searches run longest, so they start first.
        set folders {}
        dict for {cell description} $cells::flop {
            foreach kind {setup hold high low} {
                foreach dir {rise fall} {
                    lappend folders [flop::search_deck $corner $cell $description $kind $dir]
                }
            }
            lappend folders {*}[flop::clock_decks $corner $cell $description]
        }
        dict for {cell description} $cells::mcml {
            lappend folders {*}[characterise::mcml_decks $corner $cell $description]
        }
        set current [dict merge $cells::mcml $cells::flop]
        set pins [characterise::pins_deck $corner $current $cells::bias]
        lappend folders $pins
        lappend folders [characterise::tie_deck $corner $cells::tie]
        pool::run $folders $jobs
        characterise::bias_steady [characterise::measured $pins] \
            [characterise::operating_points $current $cells::bias]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "characterised %s at %s: %d decks, %.1f s on %d jobs" \
            [join [concat [dict keys $cells::mcml] [dict keys $cells::flop] [dict keys $cells::bias] [dict keys $cells::tie]] { and }] \
            [dict get $corner name] [llength $folders] $seconds $jobs]
        incr all_decks [llength $folders]
        set library {}
        dict for {cell description} $cells::mcml {
            lappend library [characterise::mcml_cell $corner $cell $description [characterise::area $areas $cell]]
        }
        dict for {cell description} $cells::flop {
            lappend library [flop::cell $corner $cell $description [characterise::area $areas $cell]]
        }
        dict for {cell description} $cells::bias {
            lappend library [characterise::bias_cell $corner $cell $description [characterise::area $areas $cell]]
        }
        dict for {cell description} $cells::tie {
            lappend library [characterise::tie_cell $corner $cell $description [characterise::area $areas $cell]]
        }
        foreach cell $cells::fill {
            lappend library [dict create name $cell area [characterise::area $areas $cell] fill 1]
        }
        # The template's loads are those of a true output; every MCML
        # table carries its own.
        set net [characterise::net_loads [dict get $cells::mcml $characterise::load] Y [characterise::measured $pins]]
        set path [file join $output [dict get $corner library].lib]
        liberty::write $path [dict get $corner library] $corner $cells::slews $net $library \
            [lrange $cells::slews 0 [expr {[llength $flop::data_wires] - 1}]]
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
