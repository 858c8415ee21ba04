package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -testdir [file join $root tests] -verbose e
set ::env(FOTHAR_ROOT) $root

set passed 0
set failed 0
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Passed\s+(\d+).*Failed\s+(\d+)} $output -> pass fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
