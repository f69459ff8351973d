# ramp of length ramp into rc, as a share of the swing at time after the ramp starts
proc rc_response {tau ramp time} {
    if {$time <= $ramp} {
        return [expr {($time - $tau * (1 - exp(-$time / $tau))) / $ramp}]
    }
    expr {1 - $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$time / $tau)}
}

proc rc_crossing {tau ramp share} {
    set low 0.0
    set high [expr {$ramp + 20 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[rc_response $tau $ramp $middle] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}
