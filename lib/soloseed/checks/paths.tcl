namespace eval ::soloseed::paths {
    variable paths {}
    variable path_order {}
    # OpenSTA against ngspice over a whole path, in percent
    variable bound_pct 10
    # OpenSTA against the written tables looked up and summed here, in percent
    variable lookup_pct 0.1
    # arrival of the driven port after a latch enable opens, in library time units
    variable input_delay 1.0
}

proc ::soloseed::define_path {name args} {
    variable paths::paths
    variable paths::path_order
    set options [parse_options define_path {-netlist {} -from {} -to {} -load {} -slews {} -case {} -transparent {}
        -listed_miss {}} $args \
        {-netlist -from -to -load -slews}]
    set netlist [verilog::read_netlist [dict get $options -netlist]]
    set ports [dict get $netlist ports]
    set from [dict get $options -from]
    set to [dict get $options -to]
    if {![dict exists $ports $from] || [dict get $ports $from] ne "input"} {
        fail "define_path $name: -from $from is no input port of [dict get $netlist module]"
    }
    if {![dict exists $ports $to] || [dict get $ports $to] ne "output"} {
        fail "define_path $name: -to $to is no output port of [dict get $netlist module]"
    }
    set load [dict get $options -load]
    if {![is_number $load] || $load < 0} {
        fail "define_path $name: -load must be a number of at least 0"
    }
    set slews [dict get $options -slews]
    if {[llength $slews] == 0} {
        fail "define_path $name: -slews needs at least one value"
    }
    foreach slew $slews {
        if {![is_number $slew] || $slew <= 0} {
            fail "define_path $name: slew '$slew' is not a positive number"
        }
    }
    set case [dict get $options -case]
    set transparent [dict get $options -transparent]
    foreach {option pairs} [list -case $case -transparent $transparent] {
        if {[llength $pairs] % 2} {
            fail "define_path $name: $option takes pairs of port and value"
        }
    }
    foreach {port value} [concat $case $transparent] {
        if {[dict exists $case $port] && [dict exists $transparent $port]} {
            fail "define_path $name: $port is both held and a latch enable"
        }
        if {![dict exists $ports $port] || [dict get $ports $port] ne "input" || $port eq $from} {
            fail "define_path $name: -case names $port, which is no other input port"
        }
        if {$value ni {0 1}} {
            fail "define_path $name: $port is given the value '$value'"
        }
    }
    dict for {port direction} $ports {
        if {$direction eq "input" && $port ne $from && ![dict exists $case $port] && ![dict exists $transparent $port]} {
            fail "define_path $name: input port $port is neither -from nor held by -case or -transparent"
        }
    }
    set listed [dict get $options -listed_miss]
    if {"-listed_miss" in [dict keys $args] && [string trim $listed] eq ""} {
        fail "define_path $name: -listed_miss needs the reason the path lies outside its tables"
    }
    if {$name ni $path_order} {
        lappend path_order $name
    }
    dict set paths $name [dict create name $name netlist $netlist from $from to $to load $load \
        slews $slews case $case transparent $transparent listed_miss $listed]
    return $name
}

proc ::soloseed::paths::get {name} {
    variable paths
    if {![dict exists $paths $name]} {
        ::soloseed::fail "unknown path $name"
    }
    dict get $paths $name
}

# signal nets get a prefix, so that no net takes the name of a rail or of ground
proc ::soloseed::paths::node {net} {
    return "net_$net"
}

proc ::soloseed::paths::connected_pins {netlist net} {
    set found {}
    foreach instance [dict get $netlist instances] {
        dict for {pin connected} [dict get $instance connections] {
            if {$connected eq $net} {
                lappend found [list [dict get $instance name] [dict get $instance cell] $pin]
            }
        }
    }
    return $found
}

# the swing of a net: of the one output that drives it, or of every input it reaches, which must agree
proc ::soloseed::paths::net_swing {netlist net direction} {
    set swings {}
    foreach item [connected_pins $netlist $net] {
        lassign $item instance cell pin
        if {[dict get [::soloseed::cell_get $cell pins] $pin direction] eq $direction} {
            lappend swings [list $instance $pin [::soloseed::pin_swing $cell $pin]]
        }
    }
    if {[llength $swings] == 0} {
        ::soloseed::fail "net $net reaches no cell $direction"
    }
    if {$direction eq "output" && [llength $swings] > 1} {
        ::soloseed::fail "net $net is driven by [llength $swings] outputs"
    }
    lassign [lindex $swings 0] first_instance first_pin swing
    foreach item $swings {
        lassign $item instance pin other
        foreach a $swing b $other {
            if {abs($a - $b) > 1e-9} {
                ::soloseed::fail "net $net reaches $first_instance/$first_pin at $swing V and $instance/$pin at $other V"
            }
        }
    }
    return $swing
}

# subcircuits, one supply per pg_pin of every instance from its cell's rail map, and the instances
proc ::soloseed::paths::circuit {netlist} {
    set subckts {}
    set supplies {}
    set lines {}
    set nodes {}
    foreach instance [dict get $netlist instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set pins [::soloseed::cell_get $cell pins]
        set connections [dict get $instance connections]
        dict for {pin net} $connections {
            if {![dict exists $pins $pin]} {
                ::soloseed::fail "instance $name connects $pin, which is no signal pin of $cell"
            }
        }
        dict set subckts $cell [::soloseed::cell_get $cell subckt text]
        set rails [::soloseed::rail_map $cell]
        set ports {}
        foreach port [::soloseed::cell_get $cell subckt ports] {
            if {[dict exists $rails $port]} {
                lappend ports rail_${name}_$port
                lappend supplies "vrail_${name}_$port rail_${name}_$port 0 [::soloseed::si [dict get $rails $port]]"
            } elseif {[dict exists $connections $port] && [dict get $connections $port] ne ""} {
                lappend ports [node [dict get $connections $port]]
            } elseif {[dict get $pins $port direction] eq "output"} {
                lappend ports open_${name}_$port
            } else {
                ::soloseed::fail "instance $name leaves input $port open"
            }
        }
        lappend lines "x$name $ports $cell"
    }
    foreach net [concat [dict keys [dict get $netlist ports]] [dict get $netlist wires]] {
        set key [string tolower $net]
        if {[dict exists $nodes $key]} {
            ::soloseed::fail "nets [dict get $nodes $key] and $net differ only in case, which ngspice does not tell apart"
        }
        dict set nodes $key $net
    }
    list [join [dict values $subckts] \n\n] [join $supplies \n] [join $lines \n]
}

proc ::soloseed::paths::port_sources {netlist from case} {
    set lines [list "vport_$from [node $from] 0 pwl(0 0 1 0)"]
    foreach {port value} $case {
        set level [lindex [net_swing $netlist $port input] $value]
        lappend lines "vport_$port [node $port] 0 [::soloseed::si $level]"
    }
    join $lines \n
}

proc ::soloseed::paths::other_edge {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# the pwl values of an edge across a swing
proc ::soloseed::paths::edge_shape {swing edge plan} {
    if {$edge eq "rise"} {
        return [::soloseed::pwl_edge {*}$swing $plan]
    }
    ::soloseed::pwl_edge {*}[lreverse $swing] $plan
}

# the levels at which an edge's slew starts and ends
proc ::soloseed::paths::slew_levels {swing edge} {
    set lower [::soloseed::level_at $swing [::soloseed::threshold slew_lower_threshold_pct_$edge]]
    set upper [::soloseed::level_at $swing [::soloseed::threshold slew_upper_threshold_pct_$edge]]
    expr {$edge eq "fall" ? [list $upper $lower] : [list $lower $upper]}
}

# one input edge at one slew, with a window sized from the delay that OpenSTA expects
proc ::soloseed::paths::point_text {setup point} {
    set in_edge [dict get $point in_edge]
    set out_edge [dict get $point out_edge]
    set ramp [::soloseed::ramp_time [dict get $point slew] $in_edge]
    set expected [expr {[dict get $point expected] * [::soloseed::header_get units time]}]
    set t1 50e-12
    set stop [expr {$t1 + $ramp + 1e-9 + 3 * $ramp + 4 * $expected}]
    set plan [dict create t1 $t1 ramp $ramp run [expr {$stop * 1.001}]]
    set in_swing [dict get $setup in_swing]
    set out_swing [dict get $setup out_swing]
    set shape [edge_shape $in_swing $in_edge $plan]
    lassign [slew_levels $out_swing $out_edge] lower upper
    set load [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}]
    set map [list @ID@ [dict get $point id] @LOAD@ [::soloseed::si $load] @FROM_PORT@ [dict get $setup from] \
        @FROM@ [node [dict get $setup from]] @TO@ [node [dict get $setup to]] @SHAPE@ $shape \
        @TSTEP@ [::soloseed::si [expr {$stop / 1000.0}]] @TRUN@ [::soloseed::si [dict get $plan run]] \
        @TMAX@ [::soloseed::si [expr {$stop / 200.0}]] @STOP@ [::soloseed::si $stop] @T1@ [::soloseed::si $t1] \
        @IN_EDGE@ $in_edge @OUT_EDGE@ $out_edge \
        @IN@ [::soloseed::si [::soloseed::level_at $in_swing [::soloseed::threshold input_threshold_pct_$in_edge]]] \
        @OUT@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold output_threshold_pct_$out_edge]]] \
        @SLEW_TRIG@ [::soloseed::si $lower] @SLEW_TARG@ [::soloseed::si $upper]]
    string map $map [::soloseed::deck_template path_point]
}

proc ::soloseed::paths::deck_setup {netlist from to} {
    dict create from $from to $to in_swing [net_swing $netlist $from input] \
        out_swing [net_swing $netlist $to output]
}

proc ::soloseed::paths::deck_text {name netlist from to case points} {
    set circuit [circuit $netlist]
    set setup [deck_setup $netlist $from $to]
    set blocks [lmap point $points {point_text $setup $point}]
    frame_text $name $circuit $to [port_sources $netlist $from $case] $blocks
}

# the path deck around its point blocks, with the circuit as circuit gives it
proc ::soloseed::paths::frame_text {name circuit to sources blocks} {
    lassign $circuit subckts supplies instances
    lassign [::soloseed::model_line] models section
    string map [list @PATH@ $name @CORNER@ [::soloseed::corner_get name] @MODELS@ $models @SECTION@ $section \
        @TEMP@ [::soloseed::corner_get temp] @SUBCKTS@ $subckts @SUPPLIES@ $supplies \
        @SOURCES@ $sources @INSTANCES@ $instances @TO@ [node $to] \
        @POINTS@ [join $blocks \n] @COUNT@ [llength $blocks]] [::soloseed::deck_template path]
}

proc ::soloseed::paths::expected_markers {points} {
    lmap point $points {list PATH [dict get $point id] [dict get $point in_edge]}
}

# delay and output transition of a point in library units, once the output has settled at both ends
proc ::soloseed::paths::reduce_point {setup point fields} {
    set out_swing [dict get $setup out_swing]
    set rises [expr {[dict get $point out_edge] eq "rise"}]
    foreach {name state} [list level_start [expr {!$rises}] level_end $rises] {
        if {![::soloseed::settled [dict get $fields $name] $out_swing $state]} {
            ::soloseed::fail "[dict get $setup to] is at [dict get $fields $name] V at $name, not settled at its [expr {$state ? {high} : {low}}] rail"
        }
    }
    set time_unit [::soloseed::header_get units time]
    set derate [::soloseed::header_get attributes slew_derate_from_library]
    dict create delay [expr {[dict get $fields delay] / $time_unit}] \
        transition [expr {[dict get $fields slew] / $derate / $time_unit}]
}

# an OpenSTA script run on a setup file of variables, its log returned
proc ::soloseed::paths::run_sta {script folder name values} {
    file mkdir $folder
    set setup [file join $folder $name.setup.tcl]
    set lines [lmap {variable value} $values {list set $variable $value}]
    ::soloseed::write_text $setup "[join $lines \n]\n"
    set log [file join $folder $name.log]
    file delete -force $log
    set code [catch {exec env SOLOSEED_STA_SETUP=$setup sta -no_init -no_splash -exit $script >& $log} message]
    if {![file exists $log]} {
        ::soloseed::fail "OpenSTA wrote no log for $name: $message"
    }
    set text [::soloseed::read_text $log]
    if {$code} {
        set last [lindex [lsearch -all -inline -regexp [split $text \n] {\S}] end]
        ::soloseed::fail "OpenSTA failed on $name ($log): [string trim $last]"
    }
    return $text
}

proc ::soloseed::paths::sta_faults {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Warning|Error)\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::soloseed::paths::slew_key {slew} {
    format %.9g $slew
}

# arrivals by slew and input edge from the marker lines of kind, one output edge each
proc ::soloseed::paths::arrivals {text kind slews} {
    set faults [sta_faults $text]
    if {[llength $faults]} {
        ::soloseed::fail "OpenSTA: [lindex $faults 0]"
    }
    set found {}
    foreach line [split $text \n] {
        if {![string match SOLOSEED_* $line]} {
            continue
        }
        lassign [::soloseed::parse_marker [string trim $line]] marker fields
        if {$marker ne $kind} {
            ::soloseed::fail "unexpected marker SOLOSEED_$marker in an OpenSTA log of SOLOSEED_$kind lines"
        }
        foreach key {slew in_edge out_edge arrival} {
            if {![dict exists $fields $key]} {
                ::soloseed::fail "SOLOSEED_$kind line without $key: $line"
            }
        }
        if {![::soloseed::is_number [dict get $fields slew]] || ![::soloseed::is_number [dict get $fields arrival]]
                || [dict get $fields in_edge] ni {rise fall} || [dict get $fields out_edge] ni {rise fall}} {
            ::soloseed::fail "garbled SOLOSEED_$kind line: $line"
        }
        set key [list [slew_key [dict get $fields slew]] [dict get $fields in_edge]]
        if {[dict exists $found $key]} {
            ::soloseed::fail "slew [dict get $fields slew], input [dict get $fields in_edge]: the path end both rises and falls, and only unate paths are compared"
        }
        dict set found $key [dict create out_edge [dict get $fields out_edge] arrival [dict get $fields arrival]]
    }
    foreach slew $slews {
        foreach in_edge {rise fall} {
            if {![dict exists $found [list [slew_key $slew] $in_edge]]} {
                ::soloseed::fail "no SOLOSEED_$kind arrival at slew $slew for a $in_edge at the input"
            }
        }
    }
    return $found
}

# every row of OpenSTA's annotation report must be fully annotated
proc ::soloseed::paths::annotation {text} {
    set rows [regexp -all -inline -line \
        {^\s*(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $text]
    if {[llength $rows] == 0} {
        ::soloseed::fail "no annotation report in the OpenSTA log"
    }
    set cell_arcs 0
    foreach {-> kind total annotated missing} $rows {
        if {$missing != 0 || $annotated != $total} {
            ::soloseed::fail "$kind: $missing of $total not annotated from the SDF"
        }
        if {$kind eq "cell arcs"} {
            set cell_arcs $annotated
        }
    }
    if {$cell_arcs == 0} {
        ::soloseed::fail "no cell arc was annotated from the SDF"
    }
    return $cell_arcs
}

# cells and templates of several libraries, a cell taken from the last that holds it, because
# OpenSTA times a cell from the last library read that holds it
proc ::soloseed::paths::read_libraries {libraries} {
    set merged {}
    foreach library $libraries {
        set written [::soloseed::liberty::read_library $library]
        if {$merged eq ""} {
            set merged $written
            continue
        }
        dict for {template variables} [dict get $written templates] {
            if {[dict exists $merged templates $template] && [dict get $merged templates $template] ne $variables} {
                ::soloseed::fail "template $template has variables [dict get $merged templates $template] in [dict get $merged path] and $variables in $library"
            }
            dict set merged templates $template $variables
        }
        dict for {cell facts} [dict get $written cells] {
            dict set merged cells $cell $facts
        }
        dict set merged path "[dict get $merged path] $library"
    }
    return $merged
}

proc ::soloseed::paths::written_cell {written cell} {
    if {![dict exists $written cells $cell]} {
        ::soloseed::fail "cell $cell is not in the written library [dict get $written path]"
    }
    dict get $written cells $cell
}

# every chain of combinational arcs from one net to another, one stage a cell
proc ::soloseed::paths::trace {written netlist from to} {
    set chains {}
    trace_from $written $netlist $from $to {} chains
    if {[llength $chains] != 1} {
        ::soloseed::fail "[dict get $netlist module] holds [llength $chains] chains of arcs from $from to $to, and the lookup follows exactly one"
    }
    lindex $chains 0
}

proc ::soloseed::paths::trace_from {written netlist net to stages chainsName} {
    upvar 1 $chainsName chains
    if {$net eq $to} {
        lappend chains $stages
        return
    }
    if {[llength $stages] > [llength [dict get $netlist instances]]} {
        ::soloseed::fail "[dict get $netlist module] loops back on net $net"
    }
    foreach instance [dict get $netlist instances] {
        set connections [dict get $instance connections]
        set cell [dict get $instance cell]
        dict for {pin connected} $connections {
            if {$connected ne $net} {
                continue
            }
            dict for {out_pin facts} [dict get [written_cell $written $cell] pins] {
                if {![dict exists $connections $out_pin] || [dict get $connections $out_pin] eq ""} {
                    continue
                }
                foreach arc [dict get $facts arcs] {
                    if {[dict get $arc related_pin] ne $pin || [dict get $arc type] ne "combinational"} {
                        continue
                    }
                    set stage [dict create instance [dict get $instance name] cell $cell pin $pin \
                        out_pin $out_pin net [dict get $connections $out_pin] arc $arc]
                    trace_from $written $netlist [dict get $stage net] $to [concat $stages [list $stage]] chains
                }
            }
        }
    }
}

# total input capacitance on a net for one edge, as a timer adds it
proc ::soloseed::paths::net_load {written netlist net edge} {
    set total 0.0
    foreach item [connected_pins $netlist $net] {
        lassign $item instance cell pin
        set pins [dict get [written_cell $written $cell] pins]
        if {![dict exists $pins $pin]} {
            ::soloseed::fail "pin $pin of $instance is not in the written cell $cell"
        }
        if {[dict get $pins $pin direction] ne "input"} {
            continue
        }
        set value [dict get $pins $pin ${edge}_capacitance]
        if {![::soloseed::is_number $value]} {
            ::soloseed::fail "pin $pin of $cell has ${edge}_capacitance '$value'"
        }
        set total [expr {$total + $value}]
    }
    return $total
}

proc ::soloseed::paths::table_lookup {written arc name transition load} {
    if {![dict exists $arc tables $name]} {
        ::soloseed::fail "the arc from [dict get $arc related_pin] has no $name table"
    }
    set table [dict get $arc tables $name]
    set template [dict get $table template]
    if {![dict exists $written templates $template]} {
        ::soloseed::fail "table $name uses template $template, which the library does not hold"
    }
    switch -- [dict get $written templates $template] {
        {input_net_transition total_output_net_capacitance} { set point [list $transition $load] }
        {total_output_net_capacitance input_net_transition} { set point [list $load $transition] }
        default { ::soloseed::fail "template $template has variables [dict get $written templates $template]" }
    }
    ::soloseed::grid::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] {*}$point
}

# arrival at the end of a chain from the written tables, stage by stage
proc ::soloseed::paths::lookup_arrival {written netlist chain to load slew in_edge} {
    set edge $in_edge
    set transition $slew
    set arrival 0.0
    foreach stage $chain {
        set arc [dict get $stage arc]
        switch [dict get $arc sense] {
            positive_unate { set out_edge $edge }
            negative_unate { set out_edge [other_edge $edge] }
            default { ::soloseed::fail "arc [dict get $stage pin] to [dict get $stage out_pin] of [dict get $stage cell] is [dict get $arc sense]" }
        }
        set capacitance [net_load $written $netlist [dict get $stage net] $out_edge]
        if {[dict get $stage net] eq $to} {
            set capacitance [expr {$capacitance + $load}]
        }
        set arrival [expr {$arrival + [table_lookup $written $arc cell_$out_edge $transition $capacitance]}]
        set transition [table_lookup $written $arc ${out_edge}_transition $transition $capacitance]
        set edge $out_edge
    }
    list $arrival $edge
}

# OpenSTA against ngspice as a signed share of the ngspice value
proc ::soloseed::paths::path_error {sta spice} {
    if {![::soloseed::is_number $sta] || ![::soloseed::is_number $spice] || $spice <= 0} {
        ::soloseed::fail "no path error from OpenSTA '$sta' and ngspice '$spice'"
    }
    expr {($sta - $spice) / $spice}
}

proc ::soloseed::paths::worst {rows key} {
    set worst {}
    foreach row $rows {
        if {$worst eq "" || abs([dict get $row $key]) > abs([dict get $worst $key])} {
            set worst $row
        }
    }
    return $worst
}

proc ::soloseed::paths::misses {rows} {
    variable bound_pct
    set found {}
    foreach row $rows {
        if {abs([dict get $row error]) > $bound_pct / 100.0} {
            lappend found $row
        }
    }
    return $found
}

# arrivals timed from an SDF against the timer's own, within 0.01 ps
proc ::soloseed::paths::compare_sdf {sta sdf} {
    set allowed [expr {0.01e-12 / [::soloseed::header_get units time]}]
    dict for {key found} $sdf {
        lassign $key slew in_edge
        if {![dict exists $sta $key]} {
            ::soloseed::fail "slew $slew, input $in_edge: the SDF gives an arrival that OpenSTA did not"
        }
        set expected [dict get $sta $key]
        if {[dict get $found out_edge] ne [dict get $expected out_edge]
                || abs([dict get $found arrival] - [dict get $expected arrival]) > $allowed} {
            ::soloseed::fail "slew $slew, input $in_edge: the SDF gives [dict get $found out_edge] [dict get $found arrival], OpenSTA [dict get $expected out_edge] [dict get $expected arrival]"
        }
    }
}

# each SDF read back alone, with every arc annotated
proc ::soloseed::paths::check_sdf {values folder sta slews} {
    foreach slew $slews {
        dict set values slews [list $slew]
        set text [run_sta [file join $::soloseed::root sta sdf.tcl] $folder sdf.[slew_key $slew] $values]
        annotation $text
        compare_sdf $sta [arrivals $text SDF [list $slew]]
    }
}

# the timer's arrivals against the written tables looked up and summed here
proc ::soloseed::paths::check_lookup {written path sta} {
    variable lookup_pct
    set netlist [dict get $path netlist]
    set chain [trace $written $netlist [dict get $path from] [dict get $path to]]
    set results {}
    dict for {key found} $sta {
        lassign $key slew in_edge
        lassign [lookup_arrival $written $netlist $chain [dict get $path to] [dict get $path load] $slew $in_edge] arrival edge
        if {$edge ne [dict get $found out_edge]
                || abs($arrival - [dict get $found arrival]) > $lookup_pct / 100.0 * abs([dict get $found arrival])} {
            ::soloseed::fail [format "slew %s, input %s: the written tables give %s %.6f, OpenSTA %s %.6f" \
                $slew $in_edge $edge $arrival [dict get $found out_edge] [dict get $found arrival]]
        }
        dict set results $key $arrival
    }
    return $results
}

proc ::soloseed::paths::sta_values {libraries path folder {edges {}}} {
    variable input_delay
    set netlist [dict get $path netlist]
    set transparent [expr {[dict exists $path transparent] ? [dict get $path transparent] : {}}]
    dict create transparent $transparent edges $edges input_delay $input_delay liberty [lmap library $libraries {file normalize $library}] netlist [file normalize [dict get $netlist path]] \
        top [dict get $netlist module] from [dict get $path from] to [dict get $path to] \
        load [dict get $path load] case [dict get $path case] slews [dict get $path slews] \
        sdf_folder [file normalize $folder]
}

# OpenSTA, SDF and the lookup of one path, and its ngspice deck
# the output edge of each input edge along the one chain of arcs, which must be unate
proc ::soloseed::paths::chain_edges {written path} {
    set chain [trace $written [dict get $path netlist] [dict get $path from] [dict get $path to]]
    set edges {}
    foreach in_edge {rise fall} {
        set edge $in_edge
        foreach stage $chain {
            switch [dict get $stage arc sense] {
                positive_unate {}
                negative_unate { set edge [other_edge $edge] }
                default { ::soloseed::fail "arc [dict get $stage pin] to [dict get $stage out_pin] of [dict get $stage cell] is not unate" }
            }
        }
        lappend edges $in_edge $edge
    }
    return $edges
}

proc ::soloseed::paths::prepare_path {written libraries path folder} {
    set edges [expr {[llength [dict get $path transparent]] ? [chain_edges $written $path] : {}}]
    set values [sta_values $libraries $path [file join $folder sta] $edges]
    set text [run_sta [file join $::soloseed::root sta path.tcl] [file join $folder sta] path $values]
    set sta [arrivals $text STA [dict get $path slews]]
    check_sdf $values [file join $folder sta] $sta [dict get $path slews]
    set lookup [check_lookup $written $path $sta]
    set points {}
    dict for {key found} $sta {
        lassign $key slew in_edge
        lappend points [dict create id [llength $points] slew $slew in_edge $in_edge \
            out_edge [dict get $found out_edge] load [dict get $path load] expected [dict get $found arrival] \
            lookup [dict get $lookup $key]]
    }
    set deck [deck_text [dict get $path name] [dict get $path netlist] [dict get $path from] [dict get $path to] \
        [concat [dict get $path case] [dict get $path transparent]] $points]
    ::soloseed::session::prepare [file join $folder spice] $deck
    return $points
}

proc ::soloseed::paths::path_rows {path points run} {
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] [expected_markers $points]]
    if {[dict get $outcome status] ne "ok"} {
        ::soloseed::fail "ngspice failed at point [dict get $outcome point]: [dict get $outcome reason]"
    }
    set found [::soloseed::check_markers [dict get $outcome markers] [expected_markers $points]]
    set setup [deck_setup [dict get $path netlist] [dict get $path from] [dict get $path to]]
    set rows {}
    foreach point $points {
        set fields [dict get $found [list [dict get $point id] [dict get $point in_edge]] fields]
        set spice [reduce_point $setup $point $fields]
        lappend rows [dict create path [dict get $path name] slew [dict get $point slew] \
            in_edge [dict get $point in_edge] out_edge [dict get $point out_edge] \
            sta [dict get $point expected] lookup [dict get $point lookup] spice [dict get $spice delay] \
            transition [dict get $spice transition] error [path_error [dict get $point expected] [dict get $spice delay]]]
    }
    return $rows
}

proc ::soloseed::paths::write_rows {path rows} {
    set lines [list [join {path slew in_edge out_edge sta lookup ngspice error_pct ngspice_transition} \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row path] [dict get $row slew] [dict get $row in_edge] \
            [dict get $row out_edge] [format %.6f [dict get $row sta]] [format %.6f [dict get $row lookup]] \
            [format %.6f [dict get $row spice]] [format %.3f [expr {100 * [dict get $row error]}]] \
            [format %.6f [dict get $row transition]]] \t]
    }
    ::soloseed::write_text $path "[join $lines \n]\n"
}

# the paths asked for, or else every defined path
proc ::soloseed::paths::chosen {names} {
    variable path_order
    if {$names eq ""} {
        set names $path_order
    }
    if {[llength $names] == 0} {
        ::soloseed::fail "check_paths: no path is defined"
    }
    return $names
}

# points and a session of every path, a path that cannot be prepared kept as a fault
proc ::soloseed::paths::prepare_all {written libraries names base jobsName faultsName} {
    upvar 1 $jobsName jobs $faultsName faults
    set plans {}
    foreach name $names {
        set path [get $name]
        set folder [file normalize [file join $base $name]]
        if {[catch {prepare_path $written $libraries $path $folder} points details]} {
            if {[dict get $details -errorcode] ne "SOLOSEED"} {
                return -options $details $points
            }
            lappend faults "$name: $points"
            continue
        }
        dict set plans $name $points
        lappend jobs [list $name [file join $folder spice]]
    }
    return $plans
}

# rows of every prepared path, a path whose session cannot be read kept as a fault
proc ::soloseed::paths::collect_rows {plans outcomes faultsName} {
    upvar 1 $faultsName faults
    set rows {}
    dict for {name points} $plans {
        if {[catch {path_rows [get $name] $points [dict get $outcomes $name]} found details]} {
            if {[dict get $details -errorcode] ne "SOLOSEED"} {
                return -options $details $found
            }
            lappend faults "$name: $found"
            continue
        }
        lappend rows {*}$found
    }
    return $rows
}

proc ::soloseed::paths::show_rows {rows} {
    foreach row $rows {
        puts [format "soloseed: path %s slew %s %s to %s: OpenSTA %.4f, lookup %.4f, ngspice %.4f, error %+.2f%%" \
            [dict get $row path] [dict get $row slew] [dict get $row in_edge] [dict get $row out_edge] \
            [dict get $row sta] [dict get $row lookup] [dict get $row spice] [expr {100 * [dict get $row error]}]]
    }
}

# the rows of paths listed as misses and those of the others
proc ::soloseed::paths::split_listed {rows} {
    set listed {}
    set judged {}
    foreach row $rows {
        if {[dict get [get [dict get $row path]] listed_miss] ne ""} {
            lappend listed $row
        } else {
            lappend judged $row
        }
    }
    list $listed $judged
}

# a listed path is printed with its misses and its reason; one that misses nowhere is a fault, so that
# its listing is removed
proc ::soloseed::paths::listed_faults {rows} {
    variable bound_pct
    set faults {}
    foreach name [lsort -unique [lmap row $rows {dict get $row path}]] {
        set own [lmap row $rows {expr {[dict get $row path] eq $name ? $row : [continue]}}]
        set lines [miss_faults $own]
        if {[llength $lines] == 0} {
            lappend faults "$name is listed as a miss but lies within $bound_pct% at every point: remove -listed_miss"
        }
        foreach line $lines {
            puts "soloseed: listed miss: $line ([dict get [get $name] listed_miss])"
        }
    }
    return $faults
}

# a fault for every point beyond the bound against ngspice
proc ::soloseed::paths::miss_faults {rows} {
    variable bound_pct
    lmap row [misses $rows] {
        format "%s: slew %s, input %s: OpenSTA is %+.2f%% off ngspice, beyond %s%%" \
            [dict get $row path] [dict get $row slew] [dict get $row in_edge] [expr {100 * [dict get $row error]}] $bound_pct
    }
}

proc ::soloseed::check_paths {library args} {
    variable paths::bound_pct
    set options [parse_options check_paths {-paths {} -with {} -jobs 1 -build build} $args]
    set names [paths::chosen [dict get $options -paths]]
    set libraries [concat [dict get $options -with] [list $library]]
    set written [paths::read_libraries $libraries]
    set base [file join [dict get $options -build] paths [corner_get name]]
    set faults {}
    set jobs {}
    set plans [paths::prepare_all $written $libraries $names $base jobs faults]

    set outcomes [session::run_all $jobs [dict get $options -jobs]]
    set rows [paths::collect_rows $plans $outcomes faults]
    paths::write_rows [file join $base paths.tsv] $rows
    paths::show_rows $rows
    lassign [paths::split_listed $rows] listed rows
    lappend faults {*}[paths::listed_faults $listed] {*}[paths::miss_faults $rows]
    if {[llength $rows] == 0} {
        lappend faults "every path is listed as a miss, so none is judged"
    }
    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: paths: $fault"
        }
        fail "check_paths: [llength $faults] fault(s)"
    }
    set worst [paths::worst $rows error]
    puts [format "soloseed: %d path points within %s%%, worst %+.2f%% (%s, slew %s, input %s)" [llength $rows] $bound_pct \
        [expr {100 * [dict get $worst error]}] [dict get $worst path] [dict get $worst slew] [dict get $worst in_edge]]
    return [llength $rows]
}
