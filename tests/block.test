package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases block]

# SIMULATION
# Icarus drops specify blocks unless -gspecify is given, and the benches'
# waits would then prove nothing about the ripple. The zero-delay runs
# check the models as a simulator without timing sees them.
proc folder {name} {
    set work [file join [temporaryDirectory] block $name]
    file delete -force $work
    file mkdir $work
    return $work
}

proc compile {name timing sources} {
    set work [file join [temporaryDirectory] block $name]
    set options [expr {$timing eq "specify" ? {-gspecify} : {}}]
    exec iverilog -g2012 {*}$options -o [file join $work block.vvp] \
        [file join $::root verilog fothar.v] {*}$sources 2>@1
    return [exec vvp -n [file join $work block.vvp] 2>@1]
}

proc simulate {name script bench {timing specify}} {
    set work [folder $name]
    exec tclsh $script [file join $work block.v] 2>@1
    return [compile $name $timing [list [file join $work block.v] [file join $::cases $bench.v]]]
}

proc summary {bench output} {
    if {![regexp "$bench: (\\d+) checked, (\\d+) failed" $output -> checked failed]} {
        error "no summary from the testbench:\n$output"
    }
    return [list $checked $failed]
}

# TESTS
test block-adder {every case of the adder's netlist gives the sum on both wires} -body {
    summary adder_bench [simulate adder [file join $root block adder.tcl] adder_bench]
} -result {512 0}

test block-fault {a carry OR without its output swap is caught} -body {
    set copy [file join [temporaryDirectory] block adder_or_unswapped]
    file delete -force $copy
    file mkdir [file join $copy block]
    file copy [file join $root block adder.tcl] [file join $copy block]
    exec patch -s -d $copy -p1 -i [file join $root tests faults adder_or_unswapped.patch]
    lassign [summary adder_bench [simulate fault [file join $copy block adder.tcl] adder_bench]] checked failed
    list $checked [expr {$failed > 0}]
} -result {512 1}

test block-summary {output without the bench's last line fails} -body {
    summary adder_bench "fail: A=1 B=2 CI=0"
} -returnCodes error -match glob -result {no summary from the testbench*}

test block-accumulator {64 additions of the accumulator's netlist, registered on both wires} -body {
    summary accumulator_bench [simulate accumulator [file join $root block accumulator.tcl] accumulator_bench]
} -result {64 0}

test block-accumulator-fault {the accumulator built on the adder with the carry fault is caught} -body {
    set copy [file join [temporaryDirectory] block accumulator_or_unswapped]
    file delete -force $copy
    file mkdir [file join $copy block]
    file copy [file join $root block adder.tcl] [file join $root block accumulator.tcl] [file join $copy block]
    exec patch -s -d $copy -p1 -i [file join $root tests faults adder_or_unswapped.patch]
    lassign [summary accumulator_bench [simulate accumulator_fault [file join $copy block accumulator.tcl] accumulator_bench]] checked failed
    list $checked [expr {$failed > 0}]
} -result {64 1}

test block-accumulator-zero-delay {64 additions of the accumulator's netlist without specify delays} -body {
    summary accumulator_bench [simulate accumulator_zero_delay [file join $root block accumulator.tcl] accumulator_bench zero]
} -result {64 0}

foreach timing {specify zero} {
    test block-clock-fanout-$timing "a flip-flop clocked through three fan-out cells stores on the rising clock only, $timing delay" -body {
        folder clock_fanout_$timing
        summary clock_fanout_bench [compile clock_fanout_$timing $timing [list [file join $cases clock_fanout_bench.v]]]
    } -result {4 0}
}

# PIN ACCESS
# Four flip-flops on one bias cell, routed by the block's own flow with its
# router defaults. The flow fails on any violation left after routing.
test block-registers {four flip-flops in N and FS rows route clean} -body {
    set work [folder registers4]
    set log [file join $work flow.log]
    set ::env(FLOW_DESIGN) fothar_registers4
    set ::env(FLOW_NETLIST) [file join $cases registers4.v]
    set ::env(FLOW_OUTPUT) $work
    set ::env(FLOW_UTILIZATION) 20
    cd $root
    set code [catch {exec openroad -no_init -exit [file join $root block flow.tcl] > $log 2>@1} message]
    foreach name {FLOW_DESIGN FLOW_NETLIST FLOW_OUTPUT FLOW_UTILIZATION} {
        unset ::env($name)
    }
    set text [read [set handle [open $log]]][close $handle]
    if {$code} {
        error "the flow failed: [string range $text end-2000 end]"
    }
    regexp {detailed_route: ([\d.]+) s} $text -> seconds
    puts "block-registers: detailed_route $seconds s"
    set def [read [set handle [open [file join $work fothar_registers4.def]]]][close $handle]
    set placed [regexp -all -inline -line {register\d+ fothar_mcml_dff_1 \+ PLACED \( -?\d+ -?\d+ \) (\S+)} $def]
    list [regexp -inline {detailed_route: \d+ violations} $text] [expr {[llength $placed] / 2}] \
        [lsort -unique [lmap {line orientation} $placed {set orientation}]]
} -result {{{detailed_route: 0 violations}} 4 {FS N}}

file delete -force [file join [temporaryDirectory] block]
cleanupTests
