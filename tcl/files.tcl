namespace eval files {}

# The text of a file, or an error naming what is missing.
proc files::text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
