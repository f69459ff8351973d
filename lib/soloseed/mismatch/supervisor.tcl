namespace eval ::soloseed::supervisor {
    variable limits {-poll_ms 200 -stall_factor 20 -load_factor 3 -first_floor 6000 -idle_ticks 300}
    variable defaults [dict merge {-start {} -on_sample {} -folder build/lanes -restarts 3} $limits]
    variable options {}
    variable lanes {}
    variable processes {}
    variable run {}
    variable finished 0
}

# stall rule

proc ::soloseed::supervisor::median {values} {
    set count [llength $values]
    if {$count == 0} {
        return {}
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# cpu ticks a process may use up to the end of its first sample
proc ::soloseed::supervisor::load_floor {load median options} {
    if {$load eq ""} {
        return [dict get $options -first_floor]
    }
    set allowance [dict get $options -first_floor]
    if {$median ne ""} {
        set allowance [expr {[dict get $options -stall_factor] * max($median, 1)}]
    }
    expr {[dict get $options -load_factor] * $load + $allowance}
}

# the reason a process is stalled, or nothing; an empty median means the floor applies
proc ::soloseed::supervisor::stalled {used floor median factor idle idle_limit} {
    if {$idle >= $idle_limit} {
        return "no cpu ticks for $idle supervisor ticks"
    }
    if {$median eq ""} {
        if {$used > $floor} {
            return "$used cpu ticks before its first sample or point ended, over the floor of $floor"
        }
        return {}
    }
    # a median under one clock tick counts as one, the resolution of /proc
    set limit [expr {$factor * max($median, 1)}]
    if {$used > $limit} {
        return "$used cpu ticks since its last start marker, over $factor times the median of $median"
    }
    return {}
}

# cpu meter

proc ::soloseed::supervisor::meter {} {
    dict create ticks 0 before 0 idle 0 span {} mark 0 completed 0 ended 0 good 0
}

# state, process group and utime plus stime of a process, or nothing once it is gone
proc ::soloseed::supervisor::cpu {pid} {
    if {[catch {
        set channel [open /proc/$pid/stat r]
        set text [read $channel]
        close $channel
    }]} {
        return {}
    }
    # the command name may hold spaces and parentheses, so fields count from its last one
    set fields [string range $text [string last ) $text]+2 end]
    dict create state [lindex $fields 0] group [lindex $fields 2] ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
}

proc ::soloseed::supervisor::gone {status} {
    expr {$status eq "" || [dict get $status state] in {Z X}}
}

proc ::soloseed::supervisor::observe {meter ticks} {
    set last [dict get $meter ticks]
    dict set meter before $last
    dict set meter idle [expr {$ticks > $last ? 0 : [dict get $meter idle] + 1}]
    dict set meter ticks $ticks
}

# a start marker seen on this tick
proc ::soloseed::supervisor::begin {meter} {
    if {[dict get $meter span] eq ""} {
        dict set meter span [dict get $meter before]
    }
    dict set meter mark [dict get $meter ticks]
}

# a sample that ended on this tick, good when it counts towards the median
proc ::soloseed::supervisor::end {meter good} {
    dict incr meter ended
    dict incr meter good $good
    dict set meter completed 1
}

# samples ending on one tick share the ticks since the last tick that ended one
proc ::soloseed::supervisor::settle {meterName samplesName} {
    upvar 1 $meterName meter $samplesName samples
    set ended [dict get $meter ended]
    if {$ended == 0} {
        return
    }
    set share [expr {double([dict get $meter ticks] - [dict get $meter span]) / $ended}]
    for {set count 0} {$count < [dict get $meter good]} {incr count} {
        lappend samples $share
    }
    dict set meter span [dict get $meter ticks]
    dict set meter ended 0
    dict set meter good 0
}

proc ::soloseed::supervisor::verdict {meter load samples options} {
    set median [median $samples]
    set floor [load_floor $load $median $options]
    if {[dict get $meter completed]} {
        set used [expr {[dict get $meter ticks] - [dict get $meter mark]}]
    } else {
        set used [dict get $meter ticks]
        set median {}
    }
    stalled $used $floor $median [dict get $options -stall_factor] [dict get $meter idle] [dict get $options -idle_ticks]
}

# processes

proc ::soloseed::supervisor::quote {word} {
    return '[string map [list ' {'\''}] $word]'
}

# each process leads its own group and logs stdout and stderr together; setsid and sh both exec, so the pid stays the program's
proc ::soloseed::supervisor::spawn {folder command log} {
    set words [lmap word $command {quote $word}]
    set script "cd [quote $folder] && exec [join $words] < /dev/null > [quote $log] 2>&1"
    set channel [open |[list setsid sh -c $script] r]
    list $channel [pid $channel]
}

proc ::soloseed::supervisor::kill_group {pid} {
    if {[catch {exec kill -KILL -- -$pid}]} {
        catch {exec kill -KILL $pid}
    }
}

# exit status of a process that has ended, so close does not wait
proc ::soloseed::supervisor::reap {channel} {
    fconfigure $channel -blocking 1
    if {![catch {close $channel} message details]} {
        return 0
    }
    set code [dict get $details -errorcode]
    switch [lindex $code 0] {
        CHILDSTATUS { return [lindex $code 2] }
        CHILDKILLED { return "killed [lindex $code 2]" }
    }
    return 1
}

# complete lines a log gained past offset, as {offset partial lines}
proc ::soloseed::supervisor::read_log {path offset partial} {
    if {![file exists $path]} {
        return [list $offset $partial {}]
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    seek $channel $offset
    set data [read $channel]
    close $channel
    set lines [split $partial$data \n]
    set partial [lindex $lines end]
    set lines [lmap line [lrange $lines 0 end-1] {encoding convertfrom utf-8 [string trimright $line \r]}]
    list [expr {$offset + [string length $data]}] $partial $lines
}

# run

proc ::soloseed::supervisor::run {lane_list arguments} {
    variable defaults
    variable run
    set options [::soloseed::parse_options supervisor::run $defaults $arguments -start]
    check_options $options
    reset $lane_list $options
    after 0 ::soloseed::supervisor::tick
    vwait ::soloseed::supervisor::finished
    if {[dict get $run error] ne ""} {
        lassign [dict get $run error] message details
        return -options $details $message
    }
    set median [expr {[llength [dict get $run samples]] ? [median [dict get $run samples]] : {}}]
    dict create counts [dict get $run counts] records [dict get $run records] processes [dict get $run processes] \
        load_ticks [dict get $run load] median_ticks $median cpu_ticks [dict get $run cpu]
}

proc ::soloseed::supervisor::reset {lane_list arguments} {
    variable options $arguments
    variable lanes [check_lanes $lane_list]
    variable processes {}
    variable run [dict create load {} samples {} records {} counts {ok 0 failed 0 timed_out 0} processes 0 cpu 0 error {}]
    variable finished 0
    dict set options -folder [file normalize [dict get $options -folder]]
}

proc ::soloseed::supervisor::check_options {options} {
    if {[llength [dict get $options -start]] == 0} {
        ::soloseed::fail "supervisor::run: -start needs a command prefix"
    }
    foreach {name minimum} {-poll_ms 1 -first_floor 1 -idle_ticks 1 -restarts 0} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < $minimum} {
            ::soloseed::fail "supervisor::run: $name must be an integer of at least $minimum, got '$value'"
        }
    }
    foreach name {-stall_factor -load_factor} {
        set value [dict get $options $name]
        if {![::soloseed::is_number $value] || $value <= 0} {
            ::soloseed::fail "supervisor::run: $name must be a positive number, got '$value'"
        }
    }
}

# lane name to {pending sample0 launched done}; sample 0 heads pending as seed 0
proc ::soloseed::supervisor::check_lanes {lane_list} {
    set lanes {}
    set seen {}
    foreach lane $lane_list {
        foreach key {name seeds sample0} {
            if {![dict exists $lane $key]} {
                ::soloseed::fail "supervisor::run: lane without $key: $lane"
            }
        }
        set name [dict get $lane name]
        if {$name eq "" || [dict exists $lanes $name]} {
            ::soloseed::fail "supervisor::run: lane name '$name' is empty or repeated"
        }
        if {![string is boolean -strict [dict get $lane sample0]]} {
            ::soloseed::fail "supervisor::run: sample0 of lane $name is '[dict get $lane sample0]', not 0 or 1"
        }
        set pending [check_seeds $name [dict get $lane seeds] seen]
        set sample0 [expr {[dict get $lane sample0] ? 1 : 0}]
        if {$sample0} {
            set pending [linsert $pending 0 0]
        }
        dict set lanes $name [dict create pending $pending sample0 $sample0 launched 0 done 0]
    }
    return $lanes
}

# seed 0 is sample 0's alone, and no seed may run twice
proc ::soloseed::supervisor::check_seeds {name seeds seenName} {
    upvar 1 $seenName seen
    set checked {}
    foreach seed $seeds {
        if {![regexp {^[0-9]+$} $seed] || [scan $seed %d] == 0 || [dict exists $seen [scan $seed %d]]} {
            ::soloseed::fail "supervisor::run: seed '$seed' of lane $name is not a new positive integer"
        }
        lappend checked [scan $seed %d]
        dict set seen [scan $seed %d] 1
    }
    return $checked
}

proc ::soloseed::supervisor::tick {} {
    variable lanes
    variable options
    variable run
    variable finished
    if {[catch {
        foreach name [dict keys $lanes] {
            if {[dict get $lanes $name done]} {
                continue
            }
            if {[has_process $name]} {
                watch $name
            } else {
                advance $name
            }
        }
    } message details]} {
        stop_all
        dict set run error [list $message $details]
        set finished 1
        return
    }
    foreach name [dict keys $lanes] {
        if {![dict get $lanes $name done]} {
            after [dict get $options -poll_ms] ::soloseed::supervisor::tick
            return
        }
    }
    set finished 1
}

proc ::soloseed::supervisor::stop_all {} {
    variable processes
    dict for {name process} $processes {
        kill_group [dict get $process pid]
        catch {reap [dict get $process channel]}
    }
    set processes {}
}

proc ::soloseed::supervisor::has_process {name} {
    variable processes
    dict exists $processes $name
}

proc ::soloseed::supervisor::field {name key} {
    variable processes
    dict get $processes $name $key
}

proc ::soloseed::supervisor::store {name key value} {
    variable processes
    dict set processes $name $key $value
}

# lanes

# a new process for the seeds left, unless none are left or the restarts are used up
proc ::soloseed::supervisor::advance {name} {
    variable lanes
    variable options
    set pending [dict get $lanes $name pending]
    if {[llength $pending] == 0} {
        dict set lanes $name done 1
        return
    }
    set restarts [dict get $options -restarts]
    if {[dict get $lanes $name launched] > $restarts} {
        foreach seed $pending {
            record $name $seed failed "not run: lane $name used all $restarts restarts" {}
        }
        dict set lanes $name done 1
        return
    }
    launch $name
}

proc ::soloseed::supervisor::launch {name} {
    variable lanes
    variable options
    variable processes
    variable run
    set count [expr {[dict get $lanes $name launched] + 1}]
    dict set lanes $name launched $count
    set folder [file join [dict get $options -folder] $name process$count]
    file delete -force $folder
    file mkdir $folder
    set pending [dict get $lanes $name pending]
    set sample0 [dict get $lanes $name sample0]
    set seeds [expr {$sample0 ? [lrange $pending 1 end] : $pending}]
    set command [{*}[dict get $options -start] $name $seeds $sample0 $folder]
    if {[llength $command] == 0} {
        ::soloseed::fail "supervisor::run: -start gave no command for lane $name"
    }
    lassign [spawn $folder $command lane.log] channel pid
    dict set processes $name [fresh $pid $channel [file join $folder lane.log]]
    dict incr run processes
}

proc ::soloseed::supervisor::fresh {pid channel log} {
    dict merge [meter] [dict create pid $pid channel $channel log $log offset 0 partial {} last {} loaded 0 \
        current {} recorded 0 lines {} killed 0]
}

proc ::soloseed::supervisor::watch {name} {
    variable processes
    variable run
    variable options
    set status [cpu [field $name pid]]
    if {[gone $status]} {
        finish $name $status
        return
    }
    if {[field $name killed]} {
        return
    }
    dict set processes $name [observe [dict get $processes $name] [dict get $status ticks]]
    drain $name 0
    set reason [verdict [dict get $processes $name] [dict get $run load] [dict get $run samples] $options]
    if {$reason ne ""} {
        kill_group [field $name pid]
        store $name killed 1
        set current [field $name current]
        if {$current ne "" && ![field $name recorded]} {
            record $name $current timed_out "stalled: $reason" [field $name lines]
        }
    }
}

# the process has ended: read the rest of its log and reap it
proc ::soloseed::supervisor::finish {name status} {
    variable processes
    variable run
    dict incr run cpu [field $name ticks]
    if {![field $name killed]} {
        if {$status ne ""} {
            dict set processes $name [observe [dict get $processes $name] [dict get $status ticks]]
        }
        drain $name 1
    }
    set code [reap [field $name channel]]
    set current [field $name current]
    if {![field $name killed] && $current ne "" && ![field $name recorded]} {
        record $name $current failed "exited with $code before SOLOSEED_DONE seed=$current, last line: [field $name last]" \
            [field $name lines]
    }
    dict unset processes $name
    advance $name
}

proc ::soloseed::supervisor::drain {name final} {
    variable processes
    variable run
    lassign [read_log [field $name log] [field $name offset] [field $name partial]] offset partial lines
    if {$final && $partial ne ""} {
        lappend lines [encoding convertfrom utf-8 $partial]
        set partial {}
    }
    store $name offset $offset
    store $name partial $partial
    foreach line $lines {
        take $name $line
    }
    set meter [dict get $processes $name]
    set samples [dict get $run samples]
    settle meter samples
    dict set processes $name $meter
    dict set run samples $samples
}

proc ::soloseed::supervisor::take {name line} {
    set text [string trim $line]
    if {$text ne ""} {
        store $name last $text
    }
    if {[regexp {^SOLOSEED_(LOADED|START|DONE|END)(?:\s|$)} $text -> marker]} {
        [string tolower $marker]_marker $name $text
        return
    }
    set current [field $name current]
    if {$current eq "" || [field $name recorded]} {
        return
    }
    store $name lines [linsert [field $name lines] end $line]
    if {[regexp $::soloseed::error_pattern $text]} {
        record $name $current failed $text [field $name lines]
        store $name recorded 1
    }
}

proc ::soloseed::supervisor::seed_of {text} {
    if {![regexp {\sseed=([0-9]+)(?:\s|$)} $text -> seed]} {
        return {}
    }
    scan $seed %d
}

proc ::soloseed::supervisor::loaded_marker {name text} {
    variable run
    if {[field $name loaded]} {
        return
    }
    store $name loaded 1
    set ticks [field $name ticks]
    set load [dict get $run load]
    if {$load eq "" || $ticks > $load} {
        dict set run load $ticks
    }
}

# a start while a sample is open, or for another seed than the next one, fails a sample with the line
proc ::soloseed::supervisor::start_marker {name text} {
    variable processes
    variable lanes
    dict set processes $name [begin [dict get $processes $name]]
    close_sample $name $text
    set next [lindex [dict get $lanes $name pending] 0]
    if {$next eq ""} {
        return
    }
    store $name current $next
    store $name recorded 0
    store $name lines {}
    if {[seed_of $text] ne $next} {
        record $name $next failed $text {}
        store $name recorded 1
    }
}

proc ::soloseed::supervisor::done_marker {name text} {
    variable processes
    set current [field $name current]
    if {$current eq ""} {
        return
    }
    set good 0
    if {![field $name recorded]} {
        if {[seed_of $text] eq $current} {
            record $name $current ok {} [field $name lines]
            set good 1
        } else {
            record $name $current failed $text [field $name lines]
        }
    }
    dict set processes $name [end [dict get $processes $name] $good]
    store $name current {}
}

proc ::soloseed::supervisor::end_marker {name text} {
    close_sample $name $text
}

# a sample still open when a marker other than its done arrives
proc ::soloseed::supervisor::close_sample {name text} {
    variable processes
    set current [field $name current]
    if {$current eq ""} {
        return
    }
    if {![field $name recorded]} {
        record $name $current failed $text [field $name lines]
    }
    dict set processes $name [end [dict get $processes $name] 0]
    store $name current {}
}

proc ::soloseed::supervisor::record {name seed status reason lines} {
    variable lanes
    variable run
    variable options
    set pending [dict get $lanes $name pending]
    set index [lsearch -exact $pending $seed]
    if {$index >= 0} {
        dict set lanes $name pending [lreplace $pending $index $index]
    }
    if {$seed == 0} {
        dict set lanes $name sample0 0
    }
    set entry [dict create seed $seed lane $name process [dict get $lanes $name launched] status $status reason $reason \
        lines $lines]
    dict lappend run records $entry
    dict set run counts $status [expr {[dict get $run counts $status] + 1}]
    set prefix [dict get $options -on_sample]
    if {[llength $prefix]} {
        {*}$prefix $entry
    }
}
