package require tcltest 2.5
namespace import ::tcltest::*

set root $::env(FOTHAR_ROOT)
set cases [file join $root tests cases rails]
source [file join $root tcl rails.tcl]

proc rounded {gaps} {
    set result {}
    dict for {cell layers} $gaps {
        dict for {layer gap} $layers {
            lappend result $cell $layer [format %.3f $gap]
        }
    }
    return $result
}

test rails-inside {shapes 0.21 um from the stack on both rails stand} -body {
    set gaps [rails::gaps [file join $cases inside.lef]]
    list [rounded $gaps] [rails::short $gaps]
} -result {{fothar_test_inside Metal5 0.210 fothar_test_inside Metal4 0.215} {}}

test rails-past {a Metal5 pad 0.01 um past at the bottom and a Metal2 strap 0.005 um past at the top fail} -body {
    rails::short [rails::gaps [file join $cases past.lef]]
} -result {{fothar_test_low Metal5 0.200} {fothar_test_high Metal2 0.205}}

test rails-least {the least gap of a cell's shapes, whichever comes first} -body {
    set lef [file join [temporaryDirectory] order.lef]
    set handle [open $lef w]
    puts $handle "MACRO c\n  SIZE 2 BY 3.78 ;\n  OBS\n    LAYER Metal4 ;\n      RECT 0 1 1 3.3 ;\n      RECT 0 0.6 1 2 ;\n  END\nEND c"
    puts $handle "MACRO d\n  SIZE 2 BY 3.78 ;\n  OBS\n    LAYER Metal4 ;\n      RECT 0 0.6 1 2 ;\n      RECT 0 1 1 3.3 ;\n  END\nEND d"
    close $handle
    rounded [rails::gaps $lef]
} -cleanup {
    file delete $lef
} -result {c Metal4 0.335 d Metal4 0.335}

test rails-missing {a LEF that is not there fails} -body {
    rails::gaps [file join $cases absent.lef]
} -returnCodes error -match glob -result {no LEF *absent.lef}

test rails-garbled {a RECT that cannot be read fails} -body {
    rails::gaps [file join $cases garbled.lef]
} -returnCodes error -match glob -result {*a RECT that cannot be read*}

test rails-library {every cell of the built LEF keeps clear of the power grid's stacks} -body {
    rails::short [rails::gaps [file join $root build lef fothar.lef]]
} -result {}

cleanupTests
