namespace eval ::soloseed::agreement {}

# sigma of every column over the ok samples other than sample 0
proc ::soloseed::agreement::sigmas {samples} {
    set columns [dict get $samples columns]
    set result {}
    set index 0
    foreach column $columns {
        set values {}
        dict for {seed sample} [dict get $samples samples] {
            if {$seed != 0 && [dict get $sample status] eq "ok"} {
                lappend values [lindex [dict get $sample values] $index]
            }
        }
        if {[catch {::soloseed::stats::summary $values} summary]} {
            ::soloseed::fail "[dict get $samples path]: $column: $summary"
        }
        dict set result $column [dict get $summary sigma]
        incr index
    }
    return $result
}

# lane against reference sigma for every reference column, each within the figure of its class, in ps
proc ::soloseed::agreement::compare {lane reference figures unit} {
    set rows {}
    set faults {}
    dict for {column reference_sigma} $reference {
        set figure [lindex [split $column /] end]
        if {![dict exists $figures $figure]} {
            ::soloseed::fail "no agreement figure is given for $figure"
        }
        if {![dict exists $lane $column]} {
            ::soloseed::fail "the lanes have no sigma for $column"
        }
        set lane_ps [expr {[dict get $lane $column] * $unit * 1e12}]
        set reference_ps [expr {$reference_sigma * $unit * 1e12}]
        set difference [expr {$lane_ps - $reference_ps}]
        set allowed [dict get $figures $figure]
        lappend rows [dict create column $column lane $lane_ps reference $reference_ps difference $difference allowed $allowed]
        if {abs($difference) > $allowed} {
            lappend faults [format "%s: lane sigma %.3f ps, reference %.3f ps, %+.3f ps apart, beyond %s ps" \
                $column $lane_ps $reference_ps $difference $allowed]
        }
    }
    if {[llength $rows] == 0} {
        ::soloseed::fail "the reference holds no column"
    }
    list $rows $faults
}

proc ::soloseed::check_agreement {args} {
    set options [parse_options check_agreement {-cells {} -figures {} -build build} $args {-cells -figures}]
    set unit [header_get units time]
    set faults {}
    foreach cell [dict get $options -cells] {
        set folder [file join [dict get $options -build] mc [corner_get name] $cell]
        set lane [agreement::sigmas [stats::read_samples [file join $folder samples.csv]]]
        set reference [agreement::sigmas [stats::read_samples [file join $folder reference.csv]]]
        lassign [agreement::compare $lane $reference [dict get $options -figures] $unit] rows cell_faults
        foreach row $rows {
            puts [format "soloseed: sigma agreement %s %s: lanes %.3f ps, reference %.3f ps, %+.3f ps within %s ps" \
                $cell [dict get $row column] [dict get $row lane] [dict get $row reference] [dict get $row difference] \
                [dict get $row allowed]]
        }
        foreach fault $cell_faults {
            lappend faults "$cell $fault"
        }
    }
    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: sigma agreement: $fault"
        }
        fail "sigma agreement: [llength $faults] fault(s)"
    }
    return [llength [dict get $options -cells]]
}
