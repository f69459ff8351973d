namespace eval ::soloseed::driven {
    variable paths {}
    variable path_order {}
    # a level shifter from a lower input rail switches high in its input swing, where a gate on that rail
    # has a long tail that the 20 to 80% slew does not carry, so a path in which such a gate drives it is
    # timed early. Throwaway decks of this construction with the kit's inv_1, buf_1, nand2_1 and nor2_1 on
    # the 1.2 V rail, with and without 2 fF of wire, into one and four inv_2, on all seven shifters at the
    # three corners with a 1.2 V input rail, found at worst 11.02% early on the whole path. A gate's edge as
    # the tables' input edge would carry the tail but times the chains of level shifters later still
    # (Design review, row 71), so this class of arcs keeps its ramp and takes this one wider bound, in percent
    variable bound_pct 12
    # kit rail pins of a driver or receiver, each wired to the rail of the pin it drives or is driven by
    variable rail_pins {VPWR VPB VGND VNB}
}

proc ::soloseed::define_driven_path {name args} {
    variable driven::paths
    variable driven::path_order
    set options [parse_options define_driven_path {-cell {} -driver {} -sense {} -receiver {} -fanout {} -slew {}
        -netlist {}} $args {-cell -driver -sense -receiver -fanout -slew}]
    set path [driven::shifter_facts $name [dict get $options -cell]]
    driven::check_options $name $options
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [kit_get spice]
    }
    dict set path driver [driven::kit_cell $name $netlist [dict get $options -driver]]
    dict set path receiver [driven::kit_cell $name $netlist [dict get $options -receiver]]
    foreach key {sense fanout slew} {
        dict set path $key [dict get $options -$key]
    }
    if {$name ni $path_order} {
        lappend path_order $name
    }
    dict set paths $name [dict merge [dict create name $name] $path]
    return $name
}

# the level shifter's one arc from its data pin, whose rail must lie below the output's
proc ::soloseed::driven::shifter_facts {name cell} {
    set shifter [::soloseed::cell_get $cell level_shifter]
    if {$shifter eq ""} {
        ::soloseed::fail "define_driven_path $name: $cell is no level shifter"
    }
    set data [dict get $shifter data]
    set arcs [lmap arc [::soloseed::cell_get $cell arcs] {expr {[dict get $arc from] eq $data ? $arc : [continue]}}]
    if {[llength $arcs] != 1} {
        ::soloseed::fail "define_driven_path $name: $cell has [llength $arcs] arcs from $data, and the path follows exactly one"
    }
    set in_swing [::soloseed::pin_swing $cell $data]
    set out_swing [::soloseed::pin_swing $cell [dict get [lindex $arcs 0] to]]
    if {[lindex $in_swing 1] >= [lindex $out_swing 1]} {
        ::soloseed::fail "define_driven_path $name: $data of $cell swings to [lindex $in_swing 1] V, not below its output's [lindex $out_swing 1] V, so the path is not of the class that its bound covers"
    }
    dict create cell $cell data $data arc [lindex $arcs 0] in_swing $in_swing out_swing $out_swing
}

proc ::soloseed::driven::check_options {name options} {
    if {[dict get $options -sense] ni {positive_unate negative_unate}} {
        ::soloseed::fail "define_driven_path $name: -sense is positive_unate or negative_unate, not '[dict get $options -sense]'"
    }
    set fanout [dict get $options -fanout]
    if {![string is integer -strict $fanout] || $fanout < 1} {
        ::soloseed::fail "define_driven_path $name: -fanout must be a whole number of at least 1"
    }
    set slew [dict get $options -slew]
    if {![::soloseed::is_number $slew] || $slew <= 0} {
        ::soloseed::fail "define_driven_path $name: -slew '$slew' is not a positive number"
    }
}

# a single-input gate of the netlist, with ports A, the rail pins and one output
proc ::soloseed::driven::kit_cell {name netlist cell} {
    variable rail_pins
    set subckt [::soloseed::read_subckt $netlist $cell]
    set others [lmap port [dict get $subckt ports] {expr {$port in [concat A $rail_pins] ? [continue] : $port}}]
    foreach port [concat A $rail_pins] {
        if {$port ni [dict get $subckt ports]} {
            ::soloseed::fail "define_driven_path $name: $cell has no port $port"
        }
    }
    if {[llength $others] != 1} {
        ::soloseed::fail "define_driven_path $name: $cell has ports [join $others {, }] besides A and its rails, where one output is needed"
    }
    dict create name $cell text [dict get $subckt text] ports [dict get $subckt ports]
}

proc ::soloseed::driven::get {name} {
    variable paths
    if {![dict exists $paths $name]} {
        ::soloseed::fail "unknown driven path $name"
    }
    dict get $paths $name
}

# ports of a kit gate on the given swing, its input and output on the named nodes
proc ::soloseed::driven::gate_ports {gate swing input output} {
    lassign $swing low high
    lmap port [dict get $gate ports] {
        switch -- $port {
            A { set input }
            VPWR - VPB { set high }
            VGND - VNB { set low }
            default { set output }
        }
    }
}

proc ::soloseed::driven::out_edge {path edge} {
    if {[dict get $path arc sense] eq "negative_unate"} {
        return [::soloseed::paths::other_edge $edge]
    }
    return $edge
}

proc ::soloseed::driven::port_edge {path edge} {
    if {[dict get $path sense] eq "negative_unate"} {
        return [::soloseed::paths::other_edge $edge]
    }
    return $edge
}

# the circuit of the path: rails, the gate at the port on the input rail, the cell and its receivers
proc ::soloseed::driven::circuit_map {path} {
    set cell [dict get $path cell]
    set rails [::soloseed::rail_map $cell]
    set supplies {}
    set stage {}
    foreach port [::soloseed::cell_get $cell subckt ports] {
        if {[dict exists $rails $port]} {
            lappend supplies "vrail_$port rail_$port 0 [::soloseed::si [dict get $rails $port]]"
            lappend stage rail_$port
        } elseif {$port eq [dict get $path data]} {
            lappend stage a
        } elseif {$port eq [dict get $path arc to]} {
            lappend stage x
        } else {
            ::soloseed::fail "driven path [dict get $path name]: port $port of $cell is neither a rail, A nor its output"
        }
    }
    foreach {name swing} [list in [dict get $path in_swing] out [dict get $path out_swing]] {
        lassign $swing low high
        lappend supplies "v${name}_low ${name}_low 0 [::soloseed::si $low]" "v${name}_high ${name}_high 0 [::soloseed::si $high]"
    }
    set receivers {}
    for {set index 1} {$index <= [dict get $path fanout]} {incr index} {
        lappend receivers "xreceiver$index [gate_ports [dict get $path receiver] {out_low out_high} sense open$index] [dict get $path receiver name]"
    }
    set subckts [list [::soloseed::cell_get $cell subckt text] [dict get $path driver text]]
    if {[dict get $path receiver name] ne [dict get $path driver name]} {
        lappend subckts [dict get $path receiver text]
    }
    list @SUBCKTS@ [join $subckts \n\n] @SUPPLIES@ [join $supplies \n] @CELL@ $cell \
        @DRIVER@ [dict get $path driver name] @DRIVER_PORTS@ [gate_ports [dict get $path driver] {in_low in_high} port a] \
        @STAGE_PORTS@ $stage @RECEIVERS@ [join $receivers \n]
}

# window of an edge: the port's ramp, then time for the gate and for the slowest entry of the cell's tables
proc ::soloseed::driven::plan {path written edge} {
    set time_unit [::soloseed::header_get units time]
    set slowest 0.0
    set arc [written_arc $written $path]
    foreach name {cell_rise cell_fall} {
        foreach row [dict get $arc tables $name values] {
            set slowest [expr {max($slowest, [tcl::mathfunc::max {*}$row])}]
        }
    }
    set ramp [::soloseed::ramp_time [dict get $path slew] [port_edge $path $edge]]
    set t1 50e-12
    set stop [expr {$t1 + $ramp + 2e-9 + 4 * $slowest * $time_unit}]
    dict create t1 $t1 ramp $ramp stop $stop run [expr {$stop * 1.001}]
}

proc ::soloseed::driven::point_text {path written id edge} {
    set plan [plan $path $written $edge]
    set port_edge [port_edge $path $edge]
    set out_edge [out_edge $path $edge]
    set in_swing [dict get $path in_swing]
    set out_swing [dict get $path out_swing]
    set shape [::soloseed::paths::edge_shape $in_swing $port_edge $plan]
    lassign [::soloseed::paths::slew_levels $in_swing $edge] lower upper
    set stop [dict get $plan stop]
    string map [list @ID@ $id @SHAPE@ $shape @EDGE@ $edge @OUT_EDGE@ $out_edge @PORT_EDGE@ $port_edge @T1@ [::soloseed::si [dict get $plan t1]] \
        @TSTEP@ [::soloseed::si [expr {$stop / 1000.0}]] @TRUN@ [::soloseed::si [dict get $plan run]] \
        @TMAX@ [::soloseed::si [expr {$stop / 200.0}]] @STOP@ [::soloseed::si $stop] \
        @PORT_MID@ [::soloseed::si [::soloseed::level_at $in_swing [::soloseed::threshold input_threshold_pct_$port_edge]]] \
        @A_MID@ [::soloseed::si [::soloseed::level_at $in_swing [::soloseed::threshold input_threshold_pct_$edge]]] \
        @X_MID@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold output_threshold_pct_$out_edge]]] \
        @SLEW_TRIG@ [::soloseed::si $lower] @SLEW_TARG@ [::soloseed::si $upper]] [::soloseed::deck_template driven_point]
}

# the written arc from the data pin of the path's cell
proc ::soloseed::driven::written_arc {written path} {
    set pins [dict get [::soloseed::paths::written_cell $written [dict get $path cell]] pins]
    set to [dict get $path arc to]
    if {![dict exists $pins $to]} {
        ::soloseed::fail "pin $to of [dict get $path cell] is not in the written library"
    }
    set found {}
    foreach arc [dict get $pins $to arcs] {
        if {[dict get $arc related_pin] eq [dict get $path data] && [dict get $arc type] eq "combinational"} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        ::soloseed::fail "the written [dict get $path cell] has [llength $found] arcs from [dict get $path data] to $to"
    }
    lindex $found 0
}

proc ::soloseed::driven::edges {} {
    list 0 rise 1 fall
}

proc ::soloseed::driven::deck_text {path written} {
    set blocks [lmap {id edge} [edges] {point_text $path $written $id $edge}]
    lassign [::soloseed::model_line] models section
    string map [concat [circuit_map $path] [list @PATH@ [dict get $path name] @CORNER@ [::soloseed::corner_get name] \
        @MODELS@ $models @SECTION@ $section @TEMP@ [::soloseed::corner_get temp] @POINTS@ [join $blocks \n] \
        @COUNT@ [llength $blocks]]] [::soloseed::deck_template driven_path]
}

proc ::soloseed::driven::expected_markers {} {
    lmap {id edge} [edges] {list DRIVEN $id $edge}
}

# one edge in library units: the gate's delay, the whole path, the slew at the cell's input and the
# receivers' charge over the output swing
proc ::soloseed::driven::reduce_edge {path edge fields} {
    set name [dict get $path name]
    set out_edge [out_edge $path $edge]
    set out_swing [dict get $path out_swing]
    set rises [expr {$out_edge eq "rise"}]
    foreach {field state} [list level_start [expr {!$rises}] level_end $rises] {
        if {![::soloseed::settled [dict get $fields $field] $out_swing $state]} {
            ::soloseed::fail "$name, $edge: the output is at [dict get $fields $field] V at $field, not settled at its [expr {$state ? {high} : {low}}] rail"
        }
    }
    if {![::soloseed::settled [dict get $fields input_end] [dict get $path in_swing] [expr {$edge eq "rise"}]]} {
        ::soloseed::fail "$name, $edge: the cell's input ends at [dict get $fields input_end] V, not at its [expr {$edge eq {rise} ? {high} : {low}}] rail"
    }
    set driver [dict get $fields driver]
    set whole [dict get $fields path]
    set slew [dict get $fields slew]
    if {$slew <= 0 || $whole <= $driver} {
        ::soloseed::fail "$name, $edge: gate delay $driver s, slew $slew s and path delay $whole s do not follow one another"
    }
    set charge [dict get $fields charge]
    if {($rises && $charge <= 0) || (!$rises && $charge >= 0)} {
        ::soloseed::fail "$name, $edge: the receivers' charge is $charge C on a [expr {$rises ? {rising} : {falling}}] output"
    }
    lassign $out_swing low high
    set time_unit [::soloseed::header_get units time]
    dict create edge $edge out_edge $out_edge driver [expr {$driver / $time_unit}] spice [expr {$whole / $time_unit}] \
        slew [expr {$slew / [::soloseed::header_get attributes slew_derate_from_library] / $time_unit}] \
        load [expr {abs($charge) / ($high - $low) / [::soloseed::header_get units capacitance]}]
}

proc ::soloseed::driven::measured_edges {path run} {
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] [expected_markers]]
    if {[dict get $outcome status] ne "ok"} {
        ::soloseed::fail "ngspice failed at point [dict get $outcome point]: [dict get $outcome reason]"
    }
    set found [::soloseed::check_markers [dict get $outcome markers] [expected_markers]]
    lmap {id edge} [edges] {reduce_edge $path $edge [dict get $found [list $id $edge] fields]}
}

# the cell alone between two ports, as OpenSTA times it
proc ::soloseed::driven::netlist_text {path} {
    set cell [dict get $path cell]
    format "module driven (in, out);\n  input in;\n  output out;\n\n  %s stage (.%s(in), .%s(out));\nendmodule\n" \
        $cell [dict get $path data] [dict get $path arc to]
}

# OpenSTA's arrival through the cell at the measured slew and load, held to the written table looked up here
proc ::soloseed::driven::timed {path libraries written measured folder} {
    variable ::soloseed::paths::lookup_pct
    set netlist [file join $folder driven.v]
    ::soloseed::write_text $netlist [netlist_text $path]
    set edge [dict get $measured edge]
    set values [dict create transparent {} edges {} input_delay 0 liberty [lmap library $libraries {file normalize $library}] \
        netlist [file normalize $netlist] top driven from in to out load [dict get $measured load] case {} \
        slews [list [dict get $measured slew]] sdf_folder [file normalize $folder]]
    set text [::soloseed::paths::run_sta [file join $::soloseed::root sta path.tcl] $folder sta.$edge $values]
    set arrivals [::soloseed::paths::arrivals $text STA [list [dict get $measured slew]]]
    set found [dict get $arrivals [list [::soloseed::paths::slew_key [dict get $measured slew]] $edge]]
    if {[dict get $found out_edge] ne [dict get $measured out_edge]} {
        ::soloseed::fail "[dict get $path name], $edge: OpenSTA gives a [dict get $found out_edge] output, ngspice a [dict get $measured out_edge]"
    }
    set lookup [::soloseed::paths::table_lookup $written [written_arc $written $path] cell_[dict get $measured out_edge] \
        [dict get $measured slew] [dict get $measured load]]
    set arrival [dict get $found arrival]
    if {abs($lookup - $arrival) > $lookup_pct / 100.0 * abs($arrival)} {
        ::soloseed::fail [format "%s, %s: the written table gives %.6f, OpenSTA %.6f" [dict get $path name] $edge $lookup $arrival]
    }
    list $arrival $lookup
}

# the gate's simulated delay plus OpenSTA's arrival through the cell, against the whole path in ngspice
proc ::soloseed::driven::path_rows {path libraries written run folder} {
    set rows {}
    foreach measured [measured_edges $path $run] {
        lassign [timed $path $libraries $written $measured $folder] arrival lookup
        set timed [expr {[dict get $measured driver] + $arrival}]
        lappend rows [dict merge $measured [dict create path [dict get $path name] cell [dict get $path cell] \
            sta $arrival lookup $lookup timed $timed error [::soloseed::paths::path_error $timed [dict get $measured spice]]]]
    }
    return $rows
}

proc ::soloseed::driven::write_rows {file rows} {
    set lines [list [join {path edge gate slew load sta lookup timed ngspice error_pct} \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row path] [dict get $row edge] [format %.6f [dict get $row driver]] \
            [format %.6f [dict get $row slew]] [format %.6f [dict get $row load]] [format %.6f [dict get $row sta]] \
            [format %.6f [dict get $row lookup]] [format %.6f [dict get $row timed]] [format %.6f [dict get $row spice]] \
            [format %.3f [expr {100 * [dict get $row error]}]]] \t]
    }
    ::soloseed::write_text $file "[join $lines \n]\n"
}

proc ::soloseed::driven::show_rows {rows} {
    foreach row $rows {
        puts [format "soloseed: driven %s %s: gate %.4f, slew %.4f, load %.5f, OpenSTA %.4f, timed %.4f, ngspice %.4f, error %+.2f%%" \
            [dict get $row path] [dict get $row edge] [dict get $row driver] [dict get $row slew] [dict get $row load] \
            [dict get $row sta] [dict get $row timed] [dict get $row spice] [expr {100 * [dict get $row error]}]]
    }
}

proc ::soloseed::driven::miss_faults {rows} {
    variable bound_pct
    lmap row $rows {
        if {abs([dict get $row error]) <= $bound_pct / 100.0} {
            continue
        }
        format "%s, %s: the timed path is %+.2f%% off ngspice, beyond %s%%" [dict get $row path] [dict get $row edge] \
            [expr {100 * [dict get $row error]}] $bound_pct
    }
}

proc ::soloseed::check_driven_paths {library args} {
    variable driven::path_order
    variable driven::bound_pct
    set options [parse_options check_driven_paths {-with {} -jobs 1 -build build} $args]
    if {[llength $path_order] == 0} {
        fail "check_driven_paths: no driven path is defined"
    }
    set libraries [concat [dict get $options -with] [list $library]]
    set written [paths::read_libraries $libraries]
    set base [file join [dict get $options -build] driven [corner_get name]]
    set jobs {}
    foreach name $path_order {
        set folder [file normalize [file join $base $name]]
        session::prepare [file join $folder spice] [driven::deck_text [driven::get $name] $written]
        lappend jobs [list $name [file join $folder spice]]
    }
    set outcomes [session::run_all $jobs [dict get $options -jobs]]

    set rows {}
    set faults {}
    foreach name $path_order {
        set folder [file normalize [file join $base $name]]
        if {[catch {driven::path_rows [driven::get $name] $libraries $written [dict get $outcomes $name] $folder} found details]} {
            if {[dict get $details -errorcode] ne "SOLOSEED"} {
                return -options $details $found
            }
            lappend faults "$name: $found"
            continue
        }
        lappend rows {*}$found
    }
    driven::write_rows [file join $base driven.tsv] $rows
    driven::show_rows $rows
    lappend faults {*}[driven::miss_faults $rows]
    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: driven paths: $fault"
        }
        fail "check_driven_paths: [llength $faults] fault(s)"
    }
    set worst [paths::worst $rows error]
    puts [format "soloseed: %d driven path edges within %s%%, worst %+.2f%% (%s, %s)" [llength $rows] $bound_pct \
        [expr {100 * [dict get $worst error]}] [dict get $worst path] [dict get $worst edge]]
    return [llength $rows]
}
