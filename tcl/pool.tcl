namespace eval pool {
    variable running 0
    variable failed {}
}

# Runs ngspice on deck.sp in each folder, jobs at a time, each run in its
# own folder with its own .spiceinit. Fails after all have ended if any run
# exits non-zero.
proc pool::run {folders jobs} {
    variable running
    variable failed
    set running 0
    set failed {}
    set queue $folders
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            pool::start $folder
        }
        vwait pool::running
    }
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed {, }]"
    }
}

proc pool::start {folder} {
    variable running
    set command {cd "$1" && exec ngspice -b deck.sp > deck.log 2>&1}
    set channel [open |[list sh -c $command sh $folder] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::finish $channel $folder]
    incr running
}

proc pool::finish {channel folder} {
    variable running
    variable failed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $folder
    }
    incr running -1
}

# The kit's models for ngspice, one thread per run.
proc pool::spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    foreach model {psp103 psp103_nqs mosvar r3_cmc} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    close $handle
}
