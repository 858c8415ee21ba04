namespace eval measures {}

# Reads the "name = value" lines that a deck echoes. ngspice echoes a failed
# measure as an empty value, which fails here like any line that is not a
# name and a number.
proc measures::read {path} {
    set text [files::text $path "measures in"]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            error "$path:$number: not a measure: $line"
        }
        if {$value eq ""} {
            error "$path:$number: measure $name failed"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: measure $name is not a number: $value"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: measure $name given twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "no measures in $path"
    }
    return $values
}

proc measures::get {values name} {
    if {![dict exists $values $name]} {
        error "measure $name is missing"
    }
    return [dict get $values $name]
}
