namespace eval liberty {
    # Units of the files: ns, pF, pJ and pW, from seconds, farads, joules
    # and watts.
    variable time 1e9
    variable capacitance 1e12
    variable energy 1e12
    variable power 1e12
}

# WRITER
proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::index {values scale} {
    set items {}
    foreach value $values {
        lappend items [liberty::number [expr {$value * $scale}]]
    }
    return "\"[join $items {, }]\""
}

# A table of rows by input slew, columns by load, in seconds or joules.
proc liberty::table {name template rows scale slews loads indent} {
    if {[llength $rows] != [llength $slews]} {
        error "$name has [llength $rows] rows for [llength $slews] slews"
    }
    set lines [list "$indent$name ($template) \{"]
    lappend lines "$indent  index_1 ([liberty::index $slews 1]);"
    lappend lines "$indent  index_2 ([liberty::index $loads 1]);"
    set texts {}
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$name has a row of [llength $row] for [llength $loads] loads"
        }
        lappend texts "$indent    [liberty::index $row $scale]"
    }
    lappend lines "$indent  values ( \\"
    lappend lines "[join $texts ", \\\n"] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return [join $lines \n]
}

# A table of one row by the constrained pin's slew, in seconds.
proc liberty::vector {name template values scale slews indent} {
    if {[llength $values] != [llength $slews]} {
        error "$name has [llength $values] values for [llength $slews] slews"
    }
    return [join [list "$indent$name ($template) \{" \
        "$indent  index_1 ([liberty::index $slews 1]);" \
        "$indent  values ([liberty::index $values $scale]);" \
        "$indent\}"] \n]
}

# An arc's own input slews, in ns, where it has them, else the template's.
proc liberty::arc_slews {arc index slews} {
    variable time
    if {![dict exists $arc $index]} {
        return $slews
    }
    set scaled {}
    foreach slew [dict get $arc $index] {
        lappend scaled [expr {$slew * $time}]
    }
    return $scaled
}

proc liberty::pin {pin slews loads} {
    variable time
    variable capacitance
    variable energy
    if {[dict exists $pin loads]} {
        set loads [lmap load [dict get $pin loads] {expr {$load * $capacitance}}]
    }
    set lines [list "    pin ([dict get $pin name]) \{"]
    lappend lines "      direction : [dict get $pin direction];"
    if {[dict exists $pin capacitance]} {
        lappend lines "      capacitance : [liberty::number [expr {[dict get $pin capacitance] * $capacitance}]];"
    }
    foreach key {clock fanout_load max_fanout} {
        if {[dict exists $pin $key]} {
            lappend lines "      $key : [dict get $pin $key];"
        }
    }
    foreach key {min_pulse_width_high min_pulse_width_low} {
        if {[dict exists $pin $key]} {
            lappend lines "      $key : [liberty::number [expr {[dict get $pin $key] * $time}]];"
        }
    }
    if {[dict exists $pin max_capacitance]} {
        lappend lines "      max_capacitance : [liberty::number [expr {[dict get $pin max_capacitance] * $capacitance}]];"
    }
    if {[dict exists $pin function]} {
        lappend lines "      function : \"[dict get $pin function]\";"
    }
    if {[dict exists $pin timing]} {
        foreach arc [dict get $pin timing] {
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $arc related]\";"
            lappend lines "        timing_sense : [dict get $arc sense];"
            if {[dict exists $arc type]} {
                lappend lines "        timing_type : [dict get $arc type];"
            } else {
                lappend lines "        timing_type : combinational;"
            }
            foreach name {cell_rise rise_transition cell_fall fall_transition} index {rise_index rise_index fall_index fall_index} {
                lappend lines [liberty::table $name delay_template [dict get $arc $name] $time [liberty::arc_slews $arc $index $slews] $loads "        "]
            }
            lappend lines "      \}"
        }
    }
    if {[dict exists $pin constraints]} {
        foreach arc [dict get $pin constraints] {
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $arc related]\";"
            lappend lines "        timing_type : [dict get $arc type];"
            foreach name {rise_constraint fall_constraint} index {rise_index fall_index} {
                lappend lines [liberty::vector $name constraint_template [dict get $arc $name] $time \
                    [liberty::arc_slews $arc $index {}] "        "]
            }
            lappend lines "      \}"
        }
    }
    if {[dict exists $pin power]} {
        foreach arc [dict get $pin power] {
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"[dict get $arc related]\";"
            foreach name {rise_power fall_power} index {rise_index fall_index} {
                lappend lines [liberty::table $name energy_template [dict get $arc $name] $energy [liberty::arc_slews $arc $index $slews] $loads "        "]
            }
            lappend lines "      \}"
        }
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::cell {cell slews loads} {
    variable power
    set lines [list "  cell ([dict get $cell name]) \{"]
    lappend lines "    area : [liberty::number [dict get $cell area]];"
    if {[dict exists $cell fill]} {
        lappend lines "    cell_leakage_power : 0;" "    dont_touch : true;" "    dont_use : true;" "    is_filler_cell : true;"
    }
    if {[dict exists $cell leakage]} {
        lappend lines "    cell_leakage_power : [liberty::number [expr {[dict get $cell leakage] * $power}]];"
    }
    if {[dict exists $cell states]} {
        set values {}
        foreach {when value} [dict get $cell states] {
            lappend values $value
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        lappend lines "    cell_leakage_power : [liberty::number [expr {$mean * $power}]];"
        foreach {when value} [dict get $cell states] {
            lappend lines "    leakage_power () \{"
            lappend lines "      value : [liberty::number [expr {$value * $power}]];"
            lappend lines "      when : \"$when\";"
            lappend lines "    \}"
        }
    }
    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        lappend lines "    ff ([dict get $ff state], [dict get $ff state_n]) \{"
        lappend lines "      clocked_on : \"[dict get $ff clocked_on]\";"
        lappend lines "      next_state : \"[dict get $ff next_state]\";"
        lappend lines "    \}"
    }
    if {[dict exists $cell pins]} {
        foreach pin [dict get $cell pins] {
            lappend lines [liberty::pin $pin $slews $loads]
        }
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# One library file for one corner. Slews in seconds, loads in farads; a
# constraint template is written where constraint_slews holds its index.
proc liberty::write {path library corner slews loads cells {constraint_slews {}}} {
    variable time
    variable capacitance
    set slew_index [liberty::index $slews $time]
    set load_index [liberty::index $loads $capacitance]
    set scaled_slews {}
    foreach slew $slews {
        lappend scaled_slews [expr {$slew * $time}]
    }
    set scaled_loads {}
    foreach load $loads {
        lappend scaled_loads [expr {$load * $capacitance}]
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set text [list \
        "/* Generated by tcl/characterise.tcl from ngspice runs on the netlists" \
        "   that signoff extract writes; do not edit. An MCML pin pair is timed" \
        "   at the receiver that it feeds: the differential voltage of that" \
        "   receiver's load nodes, with thresholds as shares of its swing from" \
        "   the level before the edge to the level at the end of the run. Each" \
        "   MCML table has its own index_1, the input slews measured so, and" \
        "   its own index_2, the net's capacitance: the wire and the pin of the" \
        "   standard load that the output feeds, B or B_N of an AND2. */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($library) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $library;" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slew_index);" \
        "    index_2 ($load_index);" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slew_index);" \
        "    index_2 ($load_index);" \
        "  \}"]
    if {[llength $constraint_slews] > 0} {
        lappend text "  lu_table_template (constraint_template) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    index_1 ([liberty::index $constraint_slews $time]);" \
            "  \}"
    }
    foreach cell $cells {
        lappend text [liberty::cell $cell $scaled_slews $scaled_loads]
    }
    lappend text "\}"
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle
}

# READER
# Reads what liberty::write writes: the library's name, each cell's area,
# each pin's direction and capacitance, and each timing table with its two
# indices, as dicts keyed by cell, pin, related pin and table. A constraint
# table's key names it by its timing type, as setup_rising.rise_constraint,
# and holds its one row.
proc liberty::read {path} {
    set lines [split [files::text $path "Liberty file"] \n]
    set result [dict create tables {} indices {} areas {} pins {} capacitances {}]
    set library ""
    set cell ""
    set pin ""
    set related ""
    set type ""
    set table ""
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^library \((\S+)\) \{$} $line -> name]} {
            if {$library ne ""} {
                error "$path:$number: a second library"
            }
            set library $name
        } elseif {[regexp {^cell \((\S+)\) \{$} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^area : (\S+);$} $line -> area]} {
            dict set result areas $cell $area
        } elseif {[regexp {^pin \((\S+)\) \{$} $line -> pin]} {
            set related ""
        } elseif {[regexp {^direction : (\S+);$} $line -> direction]} {
            dict set result pins $cell $pin $direction
        } elseif {[regexp {^capacitance : (\S+);$} $line -> value]} {
            if {$cell eq "" || $pin eq ""} {
                error "$path:$number: a capacitance outside a pin"
            }
            dict set result capacitances [list $cell $pin] [liberty::numbers $value $path $number]
        } elseif {[regexp {^related_pin : "(\S+)";$} $line -> related]} {
        } elseif {[regexp {^timing_type : (\S+);$} $line -> type]} {
        } elseif {[regexp {^(rise_constraint|fall_constraint) \(} $line -> name]} {
            set table $type.$name
            set indices {}
        } elseif {$table ne "" && [regexp {^values \("([^"]*)"\);$} $line -> row]} {
            if {$cell eq "" || $pin eq "" || $related eq ""} {
                error "$path:$number: $table outside a timing group"
            }
            dict set result tables [list $cell $pin $related $table] [list [liberty::numbers $row $path $number]]
            dict set result indices [list $cell $pin $related $table] $indices
            set table ""
        } elseif {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(} $line -> table]} {
            set rows {}
            set indices {}
        } elseif {$table ne "" && [regexp {^index_[12] \("([^"]*)"\);$} $line -> row]} {
            lappend indices [liberty::numbers $row $path $number]
        } elseif {$table ne "" && [regexp {^"([^"]*)",? \\$} $line -> row]} {
            lappend rows [liberty::numbers $row $path $number]
        } elseif {$table ne "" && $line eq ");"} {
            if {$cell eq "" || $pin eq "" || $related eq ""} {
                error "$path:$number: $table outside a timing group"
            }
            if {[llength $indices] != 2} {
                error "$path:$number: $table without its two indices"
            }
            dict set result tables [list $cell $pin $related $table] $rows
            dict set result indices [list $cell $pin $related $table] $indices
            set table ""
        }
    }
    if {$library eq ""} {
        error "$path: no library"
    }
    dict set result library $library
    return $result
}

proc liberty::numbers {text path number} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$path:$number: not a number: $item"
        }
        lappend values $item
    }
    return $values
}
