namespace eval ::soloseed::session {
    variable queue {}
    variable running {}
    variable results {}
    variable finished 0
    variable options {}
    variable job_limit 1
    variable load {}
    variable points {}
    variable error {}
    variable progress_step 250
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

# jobs are {id folder ?total? ?label?}, run at most limit at once with one thread each
proc ::soloseed::session::run_all {jobs limit {arguments {}}} {
    variable results
    variable error
    if {![string is integer -strict $limit] || $limit < 1} {
        ::soloseed::fail "-jobs must be a positive integer"
    }
    foreach job $jobs {
        lassign $job id folder total
        if {$total ne "" && (![string is integer -strict $total] || $total < 0)} {
            ::soloseed::fail "session::run_all: job $id has '$total' as its total of points, not a whole number"
        }
    }
    reset $jobs $limit [::soloseed::parse_options session::run_all $::soloseed::supervisor::limits $arguments]
    if {[llength $jobs] == 0} {
        return {}
    }
    after 0 ::soloseed::session::tick
    vwait ::soloseed::session::finished
    if {$error ne ""} {
        lassign $error message details
        return -options $details $message
    }
    return $results
}

proc ::soloseed::session::reset {jobs limit arguments} {
    variable queue $jobs
    variable job_limit $limit
    variable options $arguments
    variable running {}
    variable results {}
    variable load {}
    variable points {}
    variable error {}
    variable finished 0
}

proc ::soloseed::session::tick {} {
    variable queue
    variable running
    variable options
    variable job_limit
    variable finished
    variable error
    if {[catch {
        foreach id [dict keys $running] {
            watch $id
        }
        while {[dict size $running] < $job_limit && [llength $queue]} {
            start_next
        }
    } message details]} {
        dict for {id session} $running {
            ::soloseed::supervisor::kill_group [dict get $session pid]
            catch {::soloseed::supervisor::reap [dict get $session channel]}
        }
        set error [list $message $details]
        set finished 1
        return
    }
    if {[dict size $running] == 0} {
        set finished 1
        return
    }
    after [dict get $options -poll_ms] ::soloseed::session::tick
}

proc ::soloseed::session::start_next {} {
    variable queue
    variable running
    set queue [lassign $queue job]
    lassign $job id folder total label
    if {$label eq ""} {
        set label $id
    }
    lassign [::soloseed::supervisor::spawn $folder {stdbuf -oL ngspice -b deck.sp} session.log] channel pid
    dict set running $id [dict merge [::soloseed::supervisor::meter] [dict create channel $channel pid $pid folder $folder \
        started [clock milliseconds] offset 0 partial {} begun 0 stall {} total $total label $label done 0]]
}

# a session is judged like a lane, with each SOLOSEED_BEGIN opening a point as a start marker opens a sample
proc ::soloseed::session::watch {id} {
    variable running
    variable options
    variable load
    variable points
    set session [dict get $running $id]
    set status [::soloseed::supervisor::cpu [dict get $session pid]]
    if {[::soloseed::supervisor::gone $status]} {
        collect $id
        return
    }
    if {[dict get $session stall] ne ""} {
        return
    }
    set session [::soloseed::supervisor::observe $session [dict get $status ticks]]
    set session [progress $session]
    ::soloseed::supervisor::settle session points
    set reason [::soloseed::supervisor::verdict $session $load $points $options]
    if {$reason ne ""} {
        ::soloseed::supervisor::kill_group [dict get $session pid]
        dict set session stall $reason
    }
    dict set running $id $session
}

proc ::soloseed::session::progress {session} {
    variable load
    set log [file join [dict get $session folder] session.log]
    lassign [::soloseed::supervisor::read_log $log [dict get $session offset] [dict get $session partial]] offset partial lines
    dict set session offset $offset
    dict set session partial $partial
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^SOLOSEED_LOADED(?:\s|$)} $line] && ($load eq "" || [dict get $session ticks] > $load)} {
            set load [dict get $session ticks]
        } elseif {[regexp {^SOLOSEED_(BEGIN|END)(?:\s|$)} $line -> marker]} {
            if {[dict get $session begun]} {
                set session [::soloseed::supervisor::end $session 1]
                set session [point_done $session]
            }
            dict set session begun [expr {$marker eq "BEGIN"}]
            if {$marker eq "BEGIN"} {
                set session [::soloseed::supervisor::begin $session]
            }
        }
    }
    return $session
}

# the log is read once more after the process ends, because the last poll may have missed its tail
proc ::soloseed::session::last_points {session} {
    set log [file join [dict get $session folder] session.log]
    lassign [::soloseed::supervisor::read_log $log [dict get $session offset] [dict get $session partial]] offset partial lines
    foreach line [linsert $lines end $partial] {
        if {[regexp {^SOLOSEED_(BEGIN|END)(?:\s|$)} [string trim $line] -> marker]} {
            if {[dict get $session begun]} {
                set session [point_done $session]
            }
            dict set session begun [expr {$marker eq "BEGIN"}]
        }
    }
    return $session
}

# a point is done when the next one begins or the deck ends
proc ::soloseed::session::point_done {session} {
    variable progress_step
    dict incr session done
    set total [dict get $session total]
    if {$total ne "" && [dict get $session done] % $progress_step == 0} {
        puts "soloseed: [dict get $session label]: [dict get $session done] of $total points"
    }
    return $session
}

proc ::soloseed::session::collect {id} {
    variable running
    variable results
    set session [dict get $running $id]
    dict unset running $id
    set code [::soloseed::supervisor::reap [dict get $session channel]]
    if {[dict get $session stall] ne ""} {
        set code "stalled ([dict get $session stall])"
    } else {
        last_points $session
    }
    set log [file join [dict get $session folder] session.log]
    set text [expr {[file exists $log] ? [::soloseed::read_text $log] : ""}]
    set seconds [expr {([clock milliseconds] - [dict get $session started]) / 1000.0}]
    dict set results $id [dict create exit $code log $text seconds $seconds ticks [dict get $session ticks]]
}
