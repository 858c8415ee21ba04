set here [file dirname [file normalize [info script]]]
foreach part {files liberty cells} {
    source [file join $here $part.tcl]
}

namespace eval verilog {}

# A Tcl expression of the true pins as a Verilog expression of their
# values.
proc verilog::expression {text} {
    regsub -all {\$(\w+)} $text {\1_value} text
    return [string map {&& & || | ! ~} $text]
}

# Each specify delay is the typical table's entry at the middle slew and
# middle load.
proc verilog::delay {library cell output related table} {
    set key [list $cell $output $related $table]
    if {![dict exists $library tables $key]} {
        error "no $table of $cell $output from $related in the Liberty"
    }
    set rows [dict get $library tables $key]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

proc verilog::mcml {library cell description} {
    set ports [dict get $description ports]
    set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    set inputs {}
    foreach pair [dict get $description pairs] {
        lappend inputs {*}$pair
    }
    lappend inputs {*}[dict get $description bias]
    # A pair that is not complementary reads as x, and the output follows
    # as far as the logic lets it: an AND2 with one pair at 0 gives 0
    # whatever its other pair holds, as its tree does.
    set lines [list "// [verilog::summary $cell]: a pair that is not complementary reads as x." \
        "`celldefine" "module $cell ([join $signals {, }]);"]
    set outputs [concat {*}[dict get $description outputs]]
    lappend lines "\tinput [join $inputs {, }];" "\toutput [join $outputs {, }];" ""
    foreach pair [dict get $description pairs] {
        lassign $pair true complement
        lappend lines "\twire ${true}_value = ($true ^ $complement) === 1'b1 ? $true : 1'bx;"
    }
    lappend lines ""
    dict for {output expression} [dict get $description logic] {
        lappend lines "\tassign $output = [verilog::expression $expression];"
    }
    lappend lines "" "\tspecify"
    foreach output $outputs {
        foreach pair [dict get $description pairs] {
            foreach pin $pair {
                set rise [verilog::delay $library $cell $output $pin cell_rise]
                set fall [verilog::delay $library $cell $output $pin cell_fall]
                lappend lines "\t\t($pin => $output) = ($rise, $fall);"
            }
        }
    }
    lappend lines "\tendspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

# A flip-flop with no reset: it starts unknown and stores on the rise of
# the clock pair's function, as the Liberty's clocked_on; a data pair that
# is not complementary at the edge stores x. Its specify delays are the
# clock-to-Q tables' middle entries, and its setup and hold the middle
# entries of the constraint tables.
proc verilog::flop {library cell description} {
    set signals [lsearch -all -inline -not -regexp [dict get $description ports] {^(VDD|VSS)$}]
    lassign [dict get $description data] data data_n
    lassign [dict get $description clock] clock clock_n
    lassign [lindex [dict get $description outputs] 0] output output_n
    set inputs [concat [dict get $description data] [dict get $description clock] [dict get $description bias]]
    set lines [list "// [verilog::summary $cell]: stores $data as $clock rises and $clock_n falls; a data pair that is not complementary stores x, a clock pair that is not complementary stores nothing." \
        "`celldefine" "module $cell ([join $signals {, }]);"]
    lappend lines "\tinput [join $inputs {, }];" "\toutput $output, $output_n;" "\treg state;" ""
    # The clock is high only while its pair is known and complementary. A
    # pair from an MCML model passes through x for a delta at each edge, and
    # with the pins' plain AND a falling edge's 0 to x would count as a rise.
    lappend lines "\twire clock = ($clock === 1'b1) && ($clock_n === 1'b0);" \
        "\talways @(posedge clock)" \
        "\t\tstate <= ($data ^ $data_n) === 1'b1 ? $data : 1'bx;" \
        "\tassign $output = state;" "\tassign $output_n = ~state;" ""
    lappend lines "\tspecify"
    foreach pin [list $output $output_n] {
        set rise [verilog::delay $library $cell $pin $clock cell_rise]
        set fall [verilog::delay $library $cell $pin $clock cell_fall]
        set polarity [expr {$pin eq $output ? "+" : "-"}]
        lappend lines "\t\t(posedge $clock => ($pin ${polarity}: $data)) = ($rise, $fall);"
    }
    foreach pin [list $data $data_n] {
        foreach edge {posedge negedge} name {rise_constraint fall_constraint} {
            set setup [verilog::middle $library $cell $pin $clock setup_rising.$name]
            set hold [verilog::middle $library $cell $pin $clock hold_rising.$name]
            lappend lines "\t\t\$setuphold(posedge $clock, $edge $pin, $setup, $hold);"
        }
    }
    lappend lines "\tendspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

# The middle entry of a constraint table's row.
proc verilog::middle {library cell pin related table} {
    set key [list $cell $pin $related $table]
    if {![dict exists $library tables $key]} {
        error "no $table of $cell $pin to $related in the Liberty"
    }
    set row [lindex [dict get $library tables $key] 0]
    return [lindex $row [expr {[llength $row] / 2}]]
}

proc verilog::summary {cell} {
    if {[regexp {^fothar_mcml_(\w+)_\d+$} $cell -> function]} {
        return "MCML [string toupper $function]"
    }
    return $cell
}

proc verilog::bias {cell description} {
    set signals [lsearch -all -inline -not -regexp [dict get $description ports] {^(VDD|VSS)$}]
    return [join [list "// MCML bias: VBN and VBP are analog levels with no logic value." \
        "`celldefine" "module $cell ([join $signals {, }]);" \
        "\tinput [join [dict get $description inputs] {, }];" \
        "\toutput [join [dict get $description outputs] {, }];" \
        "endmodule" "`endcelldefine"] \n]
}

proc verilog::tie {cell description} {
    set constants [dict get $description constants]
    set held {}
    dict for {output constant} $constants {
        lappend held "$output holds $constant"
    }
    set lines [list "// CMOS tie: [join $held { and }]." \
        "`celldefine" "module $cell ([join [dict keys $constants] {, }]);" \
        "\toutput [join [dict keys $constants] {, }];" ""]
    dict for {output constant} $constants {
        lappend lines "\tassign $output = 1'b$constant;"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]
}

proc verilog::fill {cell} {
    return [join [list "`celldefine" "module $cell ();" "endmodule" "`endcelldefine"] \n]
}

proc verilog::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh tcl/verilog.tcl TYPICAL_LIBERTY OUTPUT"
    }
    lassign $argv typical output
    set library [liberty::read $typical]
    set parts [list [join [list \
        "// Generated by tcl/verilog.tcl from [file tail $typical]; do not edit." \
        "// Behavioural models of the Fothar cells; specify delays are the typical" \
        "// tables' entries at the middle slew and load." \
        "`timescale 1ns/1ps"] \n]]
    dict for {cell description} $cells::mcml {
        lappend parts [verilog::mcml $library $cell $description]
    }
    dict for {cell description} $cells::flop {
        lappend parts [verilog::flop $library $cell $description]
    }
    dict for {cell description} $cells::bias {
        lappend parts [verilog::bias $cell $description]
    }
    dict for {cell description} $cells::tie {
        lappend parts [verilog::tie $cell $description]
    }
    foreach cell $cells::fill {
        lappend parts [verilog::fill $cell]
    }
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $parts \n\n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
