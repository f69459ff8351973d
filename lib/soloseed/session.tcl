namespace eval ::soloseed::session {
    variable queue {}
    variable running {}
    variable results {}
    variable finished 0
}

proc ::soloseed::session::spiceinit {} {
    return "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

proc ::soloseed::session::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    ::soloseed::write_text [file join $folder deck.sp] $deck
    ::soloseed::write_text [file join $folder .spiceinit] [spiceinit]
}

# jobs are {id folder} pairs, run at most limit at once with one thread each
proc ::soloseed::session::run_all {jobs limit} {
    variable queue
    variable running
    variable results
    variable finished
    if {![string is integer -strict $limit] || $limit < 1} {
        ::soloseed::fail "-jobs must be a positive integer"
    }
    set queue $jobs
    set running {}
    set results {}
    set finished 0
    if {[llength $queue] == 0} {
        return {}
    }
    while {[dict size $running] < $limit && [llength $queue]} {
        start_next
    }
    vwait ::soloseed::session::finished
    return $results
}

proc ::soloseed::session::start_next {} {
    variable queue
    variable running
    set queue [lassign $queue job]
    lassign $job id folder
    set command "cd '$folder' && exec stdbuf -oL ngspice -b deck.sp > session.log 2>&1"
    set channel [open |[list sh -c $command] r]
    fconfigure $channel -blocking 0
    dict set running $id [list $channel $folder [clock milliseconds]]
    fileevent $channel readable [list ::soloseed::session::on_readable $id]
}

proc ::soloseed::session::on_readable {id} {
    variable running
    variable results
    variable queue
    variable finished
    lassign [dict get $running $id] channel folder started
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } elseif {[lindex $error_code 0] eq "CHILDKILLED"} {
            set code "killed [lindex $error_code 2]"
        }
    }
    dict unset running $id
    set log [file join $folder session.log]
    set text [expr {[file exists $log] ? [::soloseed::read_text $log] : ""}]
    dict set results $id [dict create exit $code log $text seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[llength $queue]} {
        start_next
    } elseif {[dict size $running] == 0} {
        set finished 1
    }
}
