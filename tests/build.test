package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Magic stamps each save with the time and with the area its DRC last
# looked at, so those lines are left out.
proc geometry {path} {
    set kept {}
    set skip 0
    foreach line [split [slurp $path] \n] {
        if {[string match "<< *" $line]} {
            set skip [expr {$line eq "<< checkpaint >>"}]
        }
        if {!$skip && ![string match "timestamp *" $line]} {
            lappend kept $line
        }
    }
    join $kept \n
}

test layouts-drawn {each committed layout is what its script draws} -body {
    set work [file join [temporaryDirectory] redraw]
    file delete -force $work
    file mkdir $work/mag $work/tcl
    file copy {*}[glob [file join $root tcl *.tcl]] $work/tcl
    set differ {}
    foreach script [lsort [glob [file join $root mag fothar_*.tcl]]] {
        set cell [file rootname [file tail $script]]
        file copy $script $work/mag
        cd $work/mag
        catch {exec {*}$magic < $cell.tcl >& $work/$cell.log}
        cd $root
        if {![file exists $work/mag/$cell.mag]} {
            lappend differ "$cell: not drawn"
        } elseif {[geometry $work/mag/$cell.mag] ne [geometry [file join $root mag $cell.mag]]} {
            lappend differ $cell
        }
    }
    file delete -force $work
    set differ
} -result {}

cleanupTests
