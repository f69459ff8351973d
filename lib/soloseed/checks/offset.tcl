# worst offset at grid points, as a share of the bound there, from the sign-off's report.json
proc ::soloseed::grid_offset {report} {
    package require json
    if {[catch {json::json2dict [read_text $report]} data options]} {
        if {[dict get $options -errorcode] eq "SOLOSEED"} {
            return -options $options $data
        }
        fail "$report: not readable as JSON ([string trim [lindex [split $data \n] 0]])"
    }
    if {![dict exists $data checks arcs items]} {
        fail "$report: no arcs items"
    }
    set time_unit [header_get units time]
    set worst {}
    set count 0
    foreach item [dict get $data checks arcs items] {
        set name [dict get $item name]
        if {![regexp {/(delay|slew)/[^/]+/(rise|fall)$} $name]} {
            continue
        }
        foreach key {table_ps ngspice_ps} {
            if {![dict exists $item $key]} {
                fail "$report: $name has no $key"
            }
        }
        set table [dict get $item table_ps]
        incr count
        foreach simulated [dict get $item ngspice_ps] {
            if {![is_number $table] || ![is_number $simulated]} {
                fail "$report: $name has a figure that is not a number"
            }
            set share [expr {abs($table - $simulated) / [arc_bound [expr {$simulated * 1e-12 / $time_unit}]] * 1e-12 / $time_unit}]
            if {$worst eq "" || $share > [dict get $worst share]} {
                set worst [dict create share $share item $name table_ps $table ngspice_ps $simulated]
            }
        }
    }
    if {$count == 0} {
        fail "$report: no grid-point delay or slew item"
    }
    dict set worst count $count
    return $worst
}

proc ::soloseed::check_offset {report} {
    variable refinement
    set committed [dict get $refinement offset_share]
    if {$committed eq ""} {
        fail "no refinement offset: call set_refinement first"
    }
    set worst [grid_offset $report]
    puts [format "soloseed: worst grid-point offset %.4f of the bound (%s, table %.4f ps, ngspice %.4f ps, %d items); refinement assumes %.4f (%s)" \
        [dict get $worst share] [dict get $worst item] [dict get $worst table_ps] [dict get $worst ngspice_ps] \
        [dict get $worst count] $committed [dict get $refinement offset_run]]
    if {[dict get $worst share] > $committed} {
        fail "the grid-point offset [format %.4f [dict get $worst share]] exceeds the [format %.4f $committed] that refinement assumes"
    }
    return [dict get $worst share]
}
