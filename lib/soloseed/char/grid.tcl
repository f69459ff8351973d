namespace eval ::soloseed::grid {}

proc ::soloseed::grid::key {x y} {
    format "%.9g %.9g" $x $y
}

proc ::soloseed::grid::interval {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        ::soloseed::fail "an index needs two values, got: $index"
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    set slack [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        ::soloseed::fail "$value lies outside the index $low to $high"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $index [expr {$i + 1}]]} {
            return $i
        }
    }
    return [expr {$last - 1}]
}

# values: rows along index_1, columns along index_2
proc ::soloseed::grid::bilinear {index_1 index_2 values x y} {
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i [expr {$j + 1}]]
    set f10 [lindex $values [expr {$i + 1}] $j]
    set f11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $v) * $f00 + $u * (1 - $v) * $f10 + (1 - $u) * $v * $f01 + $u * $v * $f11}
}

# points at one and two thirds of every interval steer the refinement, and midpoints stay unseen
proc ::soloseed::grid::steering {index} {
    set values {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend values [expr {$low + ($high - $low) / 3.0}] [expr {$low + 2.0 * ($high - $low) / 3.0}]
    }
    return $values
}

proc ::soloseed::grid::axis {index} {
    lsort -real -unique [concat $index [steering $index]]
}

proc ::soloseed::grid::on_index {index value} {
    foreach item $index {
        if {abs($item - $value) <= 1e-9 * abs($item)} {
            return 1
        }
    }
    return 0
}

# a table of one figure on the current index, from simulated values keyed by point
proc ::soloseed::grid::table {index_1 index_2 simulated figure} {
    set rows {}
    foreach x $index_1 {
        set row {}
        foreach y $index_2 {
            set point [key $x $y]
            if {![dict exists $simulated $point $figure]} {
                ::soloseed::fail "no simulated $figure at slew $x, load $y"
            }
            lappend row [dict get $simulated $point $figure]
        }
        lappend rows $row
    }
    return $rows
}

# every steering point against the bilinear interpolation of the current table
# target: command prefix giving the allowed error at a simulated value
proc ::soloseed::grid::check {index_1 index_2 simulated figures target} {
    set tables {}
    foreach figure $figures {
        dict set tables $figure [table $index_1 $index_2 $simulated $figure]
    }
    set misses {}
    set worst {ratio -1}
    foreach x [axis $index_1] {
        set x_on [on_index $index_1 $x]
        foreach y [axis $index_2] {
            if {$x_on && [on_index $index_2 $y]} {
                continue
            }
            set point [key $x $y]
            if {![dict exists $simulated $point]} {
                ::soloseed::fail "steering point slew $x, load $y was not simulated"
            }
            foreach figure $figures {
                set value [dict get $simulated $point $figure]
                set estimate [bilinear $index_1 $index_2 [dict get $tables $figure] $x $y]
                set allowed [{*}$target $value]
                if {$allowed <= 0} {
                    ::soloseed::fail "the allowed error at $value is $allowed, so no grid can meet it"
                }
                set error [expr {abs($estimate - $value)}]
                set ratio [expr {$error / $allowed}]
                if {$ratio > [dict get $worst ratio]} {
                    set worst [dict create ratio $ratio figure $figure x $x y $y value $value estimate $estimate allowed $allowed]
                }
                if {$error > $allowed} {
                    lappend misses [dict create figure $figure x $x y $y value $value estimate $estimate allowed $allowed]
                }
            }
        }
    }
    list $misses $worst
}

# each interval holding a missed point is cut in three at its steering points
proc ::soloseed::grid::refine {index_1 index_2 misses} {
    set add_1 {}
    set add_2 {}
    foreach miss $misses {
        set x [dict get $miss x]
        set y [dict get $miss y]
        if {![on_index $index_1 $x]} {
            lappend add_1 [interval $index_1 $x]
        }
        if {![on_index $index_2 $y]} {
            lappend add_2 [interval $index_2 $y]
        }
    }
    set new_1 $index_1
    foreach i [lsort -integer -unique $add_1] {
        lappend new_1 {*}[lrange [steering $index_1] [expr {2 * $i}] [expr {2 * $i + 1}]]
    }
    set new_2 $index_2
    foreach j [lsort -integer -unique $add_2] {
        lappend new_2 {*}[lrange [steering $index_2] [expr {2 * $j}] [expr {2 * $j + 1}]]
    }
    list [lsort -real -unique $new_1] [lsort -real -unique $new_2]
}

proc ::soloseed::grid::needed {index_1 index_2 simulated} {
    set points {}
    foreach x [axis $index_1] {
        foreach y [axis $index_2] {
            if {![dict exists $simulated [key $x $y]]} {
                lappend points [list $x $y]
            }
        }
    }
    return $points
}
