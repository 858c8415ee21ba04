namespace eval corners {}

# Corners of the specification, read from the [[corner]] tables of a limits
# file. Lines of other tables are passed over; a line inside a corner that is
# not "key = value" fails.
proc corners::read {path} {
    set lines [split [files::text $path "limits file"] \n]
    set corners {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [corners::complete $current $path]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: not a key and value: $line"
        }
        dict set current $key [corners::value $value "$path:$number"]
    }
    if {$inside} {
        lappend corners [corners::complete $current $path]
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    return $corners
}

# A TOML string, number or array of strings.
proc corners::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "$where: not a string in an array: $item"
            }
            lappend items $string
        }
        return $items
    }
    error "$where: not a string, number or array: $text"
}

proc corners::complete {corner path} {
    foreach key {name process vdd temp lib} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    if {![string is double -strict [dict get $corner vdd]] ||
        ![string is double -strict [dict get $corner temp]]} {
        error "$path: corner [dict get $corner name] has no numeric vdd or temp"
    }
    if {[llength [dict get $corner lib]] != 1} {
        error "$path: corner [dict get $corner name] must name one Liberty file"
    }
    if {![dict exists $corner res]} {
        dict set corner res typ
    }
    dict set corner library [file rootname [file tail [dict get $corner lib]]]
    return $corner
}
