lassign $argv seeds sample0 behaviours
fconfigure stdout -buffering line

proc spin {count} {
    for {set i 0} {$i < $count} {incr i} {}
}

proc sample {seed behaviour} {
    puts "SOLOSEED_START seed=$seed"
    spin 400000
    puts "SOLOSEED_EDGE point=0 edge=a delay=1e-10 slew=2e-11 charge=-1e-15 level_start=0 level_end=1.8"
    switch $behaviour {
        hang {
            while 1 {}
        }
        sleep {
            vwait forever
        }
        exit {
            puts "fake lane: leaving at seed $seed"
            exit 3
        }
        crash {
            exec kill -KILL [pid]
        }
        garbage {
            puts "\x01#@! garbage"
            puts "SOLOSEED_DONE seed=x$seed"
            return
        }
        error {
            puts "Error: measure failed"
        }
    }
    puts "SOLOSEED_EDGE point=0 edge=b delay=1.1e-10 slew=2.1e-11 charge=1e-15 level_start=1.8 level_end=0"
    puts "SOLOSEED_DONE seed=$seed"
}

puts "fake lane for seeds $seeds"
spin 2000000
puts "  SOLOSEED_LOADED"
if {$sample0} {
    set seeds [linsert $seeds 0 0]
}
foreach seed $seeds {
    set behaviour {}
    foreach {name at} $behaviours {
        if {$at == $seed} {
            set behaviour $name
        }
    }
    sample $seed $behaviour
}
puts "SOLOSEED_END samples=[llength $seeds]"
