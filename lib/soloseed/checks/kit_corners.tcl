namespace eval ::soloseed {
    namespace export kit_corner_runs kit_corner_report
}

namespace eval ::soloseed::kit_corners {
    namespace path ::soloseed
    # models, temperature and power rail volts
    variable corners {
        tt_025C_1v80 {short tt process tt temp 25 volts 1.8}
        ss_100C_1v60 {short ss process ss temp 100 volts 1.6}
        ff_n40C_1v95 {short ff process ff temp -40 volts 1.95}
    }
    variable reference tt_025C_1v80
    variable figures {cell_rise cell_fall}
    variable power_rails {VPWR VPB KAPWR LOWLVPWR VPWRIN}
    variable ground_rails {VGND VNB}
    # thresholds every kit library must share
    variable measured_by {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library}
}

proc ::soloseed::kit_corners::set_study_corner {name} {
    variable corners
    variable power_rails
    variable ground_rails
    if {![dict exists $corners $name]} {
        fail "kit corner study: no corner $name (the study has [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    set rails {}
    foreach rail $power_rails {
        lappend rails $rail [dict get $corner volts]
    }
    foreach rail $ground_rails {
        lappend rails $rail 0
    }
    set_corner $name -process [dict get $corner process] -temp [dict get $corner temp] -rails $rails
}

# the kit's first grid point and its middle slew and load, from the index of tt's header
proc ::soloseed::kit_corners::arc_points {arc} {
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    list first [list [lindex $index_1 0] [lindex $index_2 0]] \
        middle [list [lindex $index_1 [expr {[llength $index_1] / 2}]] [lindex $index_2 [expr {[llength $index_2] / 2}]]]
}

# one session per cell, both points of every delay arc
proc ::soloseed::kit_corners::cell_plan {cell source} {
    set points {}
    set number 0
    foreach arc [cell_get $cell arcs] {
        foreach {name point} [arc_points $arc] {
            lassign $point slew load
            lappend points [dict create id [llength $points] kind arc arc $number slew $slew load $load name $name]
        }
        incr number
    }
    set expected {}
    foreach point $points {
        lappend expected [list EDGE [dict get $point id] a] [list EDGE [dict get $point id] b]
    }
    set label "kit corner study at [corner_get name], $source netlists"
    session_plan $cell $label $source [deck_text $cell "study $source" $points] $points $expected
}

# delays of a finished or cached session, keyed by cell, arc, figure and point
proc ::soloseed::kit_corners::reduce {cell source plan outcomes} {
    variable figures
    set where "kit corner study at [corner_get name] from $source netlists"
    if {[catch {session_markers $cell "$source netlists at [corner_get name]" $plan $outcomes} markers]} {
        fail "$where: [join [failure_row $cell $source $plan {*}$markers] {, }]"
    }
    if {[catch {check_markers $markers [dict get $plan expected]} found]} {
        fail "$where: $cell: $found"
    }

    set arcs [cell_get $cell arcs]
    set values {}
    foreach point [dict get $plan points] {
        set id [dict get $point id]
        set arc [lindex $arcs [dict get $point arc]]
        set edges [dict create a [dict get $found [list $id a] fields] b [dict get $found [list $id b] fields]]
        if {[catch {reduce_arc_point $cell $arc $edges} reduced]} {
            fail "$where: [join [failure_row $cell $source $plan $id $reduced] {, }]"
        }
        foreach figure $figures {
            dict set values [list $cell [arc_name $arc] $figure [dict get $point name]] [dict create \
                cell $cell from [dict get $arc from] to [dict get $arc to] type [dict get $arc type] figure $figure \
                point [dict get $point name] slew [dict get $point slew] load [dict get $point load] \
                value [dict get $reduced $figure]]
        }
    }
    return $values
}

proc ::soloseed::kit_corners::simulate {cells source jobs} {
    set plans {}
    foreach cell $cells {
        dict set plans $cell [cell_plan $cell $source]
    }
    set outcomes [session::run_all [plan_jobs $plans "kit corner study at [corner_get name]"] $jobs]
    set values {}
    dict for {cell plan} $plans {
        set values [dict merge $values [reduce $cell $source $plan $outcomes]]
    }
    return $values
}

# every defined cell at the three corners, as {source {corner values}} under the netlist source in force
proc ::soloseed::kit_corner_runs {args} {
    variable build
    variable cell_order
    variable kit_corners::corners
    variable kit_corners::reference
    set options [parse_options kit_corner_runs {-jobs 1 -build build} $args]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "kit_corner_runs: -jobs must be a positive integer, not '$jobs'"
    }
    set tt_header "[kit_get library]__$reference.lib"
    if {[file tail [header_get path]] ne $tt_header} {
        fail "kit_corner_runs: the points come from the header of $tt_header, not of [file tail [header_get path]]"
    }
    if {[llength $cell_order] == 0} {
        fail "kit_corner_runs: no cell is defined"
    }
    set source [expr {$extraction::source eq "extracted" ? "extracted" : "plain"}]

    set build [dict get $options -build]
    cache::set_folder [file join $build cache]
    set runs {}
    foreach corner [dict keys $corners] {
        kit_corners::set_study_corner $corner
        dict set runs $corner [kit_corners::simulate $cell_order $source $jobs]
    }
    dict create $source $runs
}

# the delay tables of the cells in one kit library, after its thresholds are checked against the header's
proc ::soloseed::kit_corners::read_kit {path cells} {
    variable measured_by
    set header [liberty::read_header $path {}]
    foreach key $measured_by {
        set value [dict get $header attributes $key]
        if {![is_number $value] || $value != [header_get attributes $key]} {
            fail "$path: $key is $value, where the decks measure by [header_get attributes $key]"
        }
    }
    foreach key {time capacitance} {
        if {[dict get $header units $key] != [header_get units $key]} {
            fail "$path: the $key unit differs from the header's"
        }
    }

    set text [read_text $path]
    set tables {}
    foreach cell $cells {
        lassign [liberty::cell_text $text $cell $path] group line
        set statement [lindex [liberty::parse_text $group $path $line] 0]
        dict set tables $cell {}
        foreach pin [liberty::find [dict get $statement body] group pin] {
            foreach timing [liberty::timing_arcs $pin $path] {
                dict lappend tables $cell [dict merge $timing [dict create pin [lindex [dict get $pin args] 0]]]
            }
        }
    }
    dict create path $path cells $tables templates [dict get $header templates]
}

proc ::soloseed::kit_corners::kit_table {kit cell from to type figure} {
    set path [dict get $kit path]
    if {![dict exists $kit cells $cell]} {
        fail "$path: cell $cell was not read"
    }
    set found {}
    foreach timing [dict get $kit cells $cell] {
        if {[dict get $timing pin] eq $to && [dict get $timing related_pin] eq $from && [dict get $timing type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        fail "$path: cell $cell has [llength $found] $type arcs from $from to $to, not one"
    }
    set tables [dict get [lindex $found 0] tables]
    if {![dict exists $tables $figure]} {
        fail "$path: cell $cell has no $figure table for $from to $to"
    }
    set table [dict get $tables $figure]

    # the lookup takes index_1 as the input slew and index_2 as the load
    set template [dict get $table template]
    set axes {}
    if {[dict exists $kit templates $template]} {
        set variables [dict get $kit templates $template]
        foreach key {variable_1 variable_2} {
            lappend axes [expr {[dict exists $variables $key] ? [dict get $variables $key] : "-"}]
        }
    }
    if {$axes ne {input_net_transition total_output_net_capacitance}} {
        fail "$path: cell $cell $figure of $from to $to uses template '$template' over '[join $axes {, }]', not input_net_transition by total_output_net_capacitance"
    }
    return $table
}

# a kit value at a point of tt's grid, read off this kit library's own grid
proc ::soloseed::kit_corners::kit_value {kit cell from to type figure slew load} {
    set table [kit_table $kit $cell $from $to $type $figure]
    if {[catch {grid::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load} value]} {
        fail "[dict get $kit path]: $cell $from to $to $figure at slew $slew, load $load: $value"
    }
    return $value
}

proc ::soloseed::kit_corners::ratio {value reference what} {
    if {$value <= 0 || $reference <= 0} {
        fail "kit corner study: no ratio $what of $value to $reference, as both must be positive"
    }
    expr {double($value) / $reference}
}

# kit values at tt's point, simulated values of every source, and each corner's ratio to tt
proc ::soloseed::kit_corners::point_row {key record runs kits} {
    variable corners
    variable reference
    set cell [dict get $record cell]
    set arc "[dict get $record from]-[dict get $record to]"
    set figure [dict get $record figure]
    set slew [dict get $record slew]
    set load [dict get $record load]
    set row [dict create cell $cell arc $arc figure $figure point [dict get $record point] slew $slew load $load]
    dict for {corner facts} $corners {
        dict set row kit_[dict get $facts short] [kit_value [dict get $kits $corner] $cell \
            [dict get $record from] [dict get $record to] [dict get $record type] $figure $slew $load]
    }

    dict for {source by_corner} $runs {
        dict for {corner facts} $corners {
            if {![dict exists $by_corner $corner $key]} {
                fail "kit corner study: no $source run at $corner of $cell $arc $figure at the [dict get $record point] point"
            }
            set run [dict get $by_corner $corner $key]
            if {![grid::on_index [list $slew] [dict get $run slew]] || ![grid::on_index [list $load] [dict get $run load]]} {
                fail [format "kit corner study: %s %s %s ran at slew %s, load %s at %s from %s netlists, not at slew %s, load %s" \
                    $cell $arc $figure [dict get $run slew] [dict get $run load] $corner $source $slew $load]
            }
            dict set row ${source}_[dict get $facts short] [dict get $run value]
        }
    }

    set tt [dict get $corners $reference short]
    foreach source [concat kit [dict keys $runs]] {
        dict for {corner facts} $corners {
            set short [dict get $facts short]
            if {$corner ne $reference} {
                dict set row ${source}_${short}_$tt [ratio [dict get $row ${source}_$short] [dict get $row ${source}_$tt] \
                    "$source $short/$tt of $cell $arc $figure at the [dict get $record point] point"]
            }
        }
    }
    return $row
}

proc ::soloseed::kit_corners::point_rows {runs kits} {
    variable reference
    if {[dict size $runs] == 0} {
        fail "kit corner study: no runs"
    }
    set rows {}
    dict for {key record} [dict get [lindex [dict values $runs] 0] $reference] {
        lappend rows [point_row $key $record $runs $kits]
    }
    return $rows
}

# the rows with the least and the greatest value of a column; of equal values the first is kept
proc ::soloseed::kit_corners::extremes {rows column} {
    if {[llength $rows] == 0} {
        fail "kit corner study: no rows for $column"
    }
    set least [lindex $rows 0]
    set greatest $least
    foreach row [lrange $rows 1 end] {
        set value [dict get $row $column]
        if {$value < [dict get $least $column]} {
            set least $row
        }
        if {$value > [dict get $greatest $column]} {
            set greatest $row
        }
    }
    list $least $greatest
}

proc ::soloseed::kit_corners::where {row} {
    set time [expr {[header_get units time] / 1e-12}]
    set capacitance [expr {[header_get units capacitance] / 1e-15}]
    format "%s %s %s %s (slew %.4g ps, load %.4g fF)" [dict get $row cell] [dict get $row arc] [dict get $row figure] \
        [dict get $row point] [expr {[dict get $row slew] * $time}] [expr {[dict get $row load] * $capacitance}]
}

# least and greatest ratio per corner and source, at each point and over both
proc ::soloseed::kit_corners::range_rows {rows sources} {
    variable corners
    variable reference
    set tt [dict get $corners $reference short]
    set ranges {}
    dict for {corner facts} $corners {
        if {$corner eq $reference} {
            continue
        }
        foreach source [concat kit $sources] {
            set column ${source}_[dict get $facts short]_$tt
            foreach points {first middle both} {
                set chosen [lmap row $rows {
                    expr {$points eq "both" || [dict get $row point] eq $points ? $row : [continue]}
                }]
                lassign [extremes $chosen $column] least greatest
                lappend ranges [dict create corner $corner source $source points $points count [llength $chosen] \
                    ratio "[dict get $facts short]/$tt" least [dict get $least $column] least_at [where $least] \
                    greatest [dict get $greatest $column] greatest_at [where $greatest]]
            }
        }
    }
    return $ranges
}

# the printed and written form: times in ps, loads in fF, ratios to three places
proc ::soloseed::kit_corners::points_table {rows sources} {
    variable corners
    variable reference
    set tt [dict get $corners $reference short]
    set values {}
    set ratios {}
    foreach source [concat kit $sources] {
        dict for {corner facts} $corners {
            lappend values ${source}_[dict get $facts short]
            if {$corner ne $reference} {
                lappend ratios ${source}_[dict get $facts short]_$tt
            }
        }
    }
    set time [expr {[header_get units time] / 1e-12}]
    set capacitance [expr {[header_get units capacitance] / 1e-15}]
    set table [list [concat {cell arc figure point slew_ps load_ff} [lmap column $values {string cat $column _ps}] $ratios]]
    foreach row $rows {
        set line [list [dict get $row cell] [dict get $row arc] [dict get $row figure] [dict get $row point] \
            [format %.4g [expr {[dict get $row slew] * $time}]] [format %.4g [expr {[dict get $row load] * $capacitance}]]]
        foreach column $values {
            lappend line [format %.3f [expr {[dict get $row $column] * $time}]]
        }
        foreach column $ratios {
            lappend line [format %.3f [dict get $row $column]]
        }
        lappend table $line
    }
    return $table
}

proc ::soloseed::kit_corners::ranges_table {ranges} {
    set columns {corner ratio source points count least least_at greatest greatest_at}
    set table [list $columns]
    foreach range $ranges {
        dict set range least [format %.3f [dict get $range least]]
        dict set range greatest [format %.3f [dict get $range greatest]]
        lappend table [lmap column $columns {dict get $range $column}]
    }
    return $table
}

proc ::soloseed::kit_corners::write_table {path table} {
    write_text $path "[join [lmap line $table {join $line \t}] \n]\n"
}

proc ::soloseed::kit_corners::print_table {table} {
    set widths [lmap cell [lindex $table 0] {string length $cell}]
    foreach line $table {
        set widths [lmap width $widths cell $line {expr {max($width, [string length $cell])}}]
    }
    foreach line $table {
        puts [string trimright [join [lmap width $widths cell $line {format %-*s $width $cell}] "  "]]
    }
}

# the kit's tables at tt's points beside the runs, written to points.tsv and ratios.tsv and printed
proc ::soloseed::kit_corner_report {runs args} {
    variable kit_corners::corners
    variable kit_corners::reference
    set options [parse_options kit_corner_report {-folder build/kit_corners} $args]
    if {[dict size $runs] == 0 || ![dict exists [lindex [dict values $runs] 0] $reference]} {
        fail "kit_corner_report: no run at $reference"
    }
    set cells [lsort -unique [lmap record [dict values [dict get [lindex [dict values $runs] 0] $reference]] {
        dict get $record cell
    }]]
    set kits {}
    foreach corner [dict keys $corners] {
        dict set kits $corner [kit_corners::read_kit [file join [kit_get lib] "[kit_get library]__$corner.lib"] $cells]
    }

    set rows [kit_corners::point_rows $runs $kits]
    set ranges [kit_corners::range_rows $rows [dict keys $runs]]
    set points_table [kit_corners::points_table $rows [dict keys $runs]]
    set ranges_table [kit_corners::ranges_table $ranges]
    set folder [dict get $options -folder]
    kit_corners::write_table [file join $folder points.tsv] $points_table
    kit_corners::write_table [file join $folder ratios.tsv] $ranges_table
    puts "soloseed: kit corner study, [llength $rows] points, written to [file join $folder points.tsv]"
    kit_corners::print_table $points_table
    puts "soloseed: ratio ranges, written to [file join $folder ratios.tsv]"
    kit_corners::print_table $ranges_table
    return $ranges
}

# a deck of its own for one delay, with every rail at one voltage and a straight ramp through the slew thresholds
proc ::soloseed::kit_corners::check_deck {cell from to input output when slew load volts} {
    set rails {}
    dict for {pin facts} [cell_get $cell pg_pins] {
        set level [expr {[dict get $facts type] in {primary_ground backup_ground pwell deeppwell} ? 0 : $volts}]
        lappend rails "vsupply_$pin $pin 0 $level"
    }
    set held {}
    dict for {pin facts} [cell_get $cell pins] {
        if {[dict get $facts direction] eq "input" && $pin ne $from} {
            if {![dict exists $when $pin]} {
                fail "kit corner check: input $pin of $cell is not held"
            }
            lappend held "vhold_$pin $pin 0 [expr {[dict get $when $pin] ? $volts : 0}]"
        }
    }

    set lower [expr {[header_get attributes slew_lower_threshold_pct_$input] / 100.0}]
    set upper [expr {[header_get attributes slew_upper_threshold_pct_$input] / 100.0}]
    set rate [expr {($upper - $lower) * $volts / ($slew * [header_get attributes slew_derate_from_library] * [header_get units time])}]
    set first [expr {$input eq "rise" ? $lower : 1.0 - $upper}]
    set start [expr {200e-12 - $first * $volts / $rate}]
    set end [expr {$start + $volts / $rate}]
    set stop [expr {$end + 5e-9}]
    lassign [expr {$input eq "rise" ? {0 1} : {1 0}}] from_level to_level

    string map [list @CELL@ $cell @FROM@ $from @TO@ $to @CORNER@ [corner_get name] @MODELS@ [kit_get models] \
        @SECTION@ [corner_get process] @TEMP@ [corner_get temp] @SUBCKT@ [cell_get $cell subckt text] \
        @RAILS@ [join $rails \n] @HELD@ [join $held \n] @PORTS@ [cell_get $cell subckt ports] \
        @V_START@ [expr {$from_level * $volts}] @V_END@ [expr {$to_level * $volts}] @T_START@ $start @T_END@ $end \
        @LOAD@ [expr {$load * [header_get units capacitance]}] @TSTEP@ 1e-12 @TSTOP@ $stop @TMAX@ 1e-12 \
        @V_IN@ [expr {[header_get attributes input_threshold_pct_$input] / 100.0 * $volts}] @IN_EDGE@ $input \
        @V_OUT@ [expr {[header_get attributes output_threshold_pct_$output] / 100.0 * $volts}] @OUT_EDGE@ $output] \
        [deck_template kit_corner_check]
}

# the measured delay in the library's time unit; an error line, an exit or a missing value fails
proc ::soloseed::kit_corners::check_result {run} {
    variable ::soloseed::error_pattern
    set log [dict get $run log]
    foreach line [split $log \n] {
        if {[regexp $error_pattern $line]} {
            fail "kit corner check: [string trim $line]"
        }
    }
    if {[dict get $run exit] ne "0"} {
        fail "kit corner check: ngspice exited with [dict get $run exit]"
    }
    set found [regexp -all -inline -line {^\s*check_delay\s*=\s*(\S+)} $log]
    if {[llength $found] != 2 || ![is_number [lindex $found 1]]} {
        fail "kit corner check: the log holds no single measured delay"
    }
    expr {[lindex $found 1] / [header_get units time]}
}

# one delay at the current corner from the check deck, one ngspice session
proc ::soloseed::kit_corners::check_delay {cell args} {
    set options [parse_options check_delay {-from {} -to {} -input {} -output {} -when {} -slew {} -load {}
        -volts {} -folder {}} $args {-from -to -input -output -slew -load -volts -folder}]
    foreach key {-input -output} {
        if {[dict get $options $key] ni {rise fall}} {
            fail "check_delay: $key is rise or fall, not '[dict get $options $key]'"
        }
    }
    foreach key {-slew -load -volts} {
        if {![is_number [dict get $options $key]] || [dict get $options $key] <= 0} {
            fail "check_delay: $key must be a positive number"
        }
    }
    set deck [check_deck $cell {*}[lmap key {-from -to -input -output -when -slew -load -volts} {dict get $options $key}]]
    set folder [file normalize [dict get $options -folder]]
    session::prepare $folder $deck
    check_result [dict get [session::run_all [list [list check $folder]] 1] check]
}
