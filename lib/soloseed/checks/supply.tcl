namespace eval ::soloseed::supply {
    # power pins get distinct voltages this far apart, so an output's high level names its rail
    variable step 0.15
    variable top 1.8
    variable tolerance 0.05
    # a cell without outputs does its work as a current: the bleeder draws about 52.6 uA from VPWR with SHORT
    # high at tt, its other state about 25 pA, so a supply current counts as flowing above this
    variable flow_floor 1e-6
}

# a Liberty function as a Tcl expression over 0 and 1
proc ::soloseed::supply::evaluate {function values} {
    set text $function
    if {[string first ' $text] >= 0} {
        ::soloseed::fail "function '$function': the postfix ' is not read"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()]|\S} $text]
    set expression {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^[&*]$} { append expression " && " }
            {^[|+]$} { append expression " || " }
            {^\^$} { append expression " ^ " }
            {^[!()]$} { append expression $token }
            {^[01]$} { append expression $token }
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    ::soloseed::fail "function '$function' names $token, which is no input"
                }
                append expression [expr {[dict get $values $token] ? 1 : 0}]
            }
            default { ::soloseed::fail "function '$function' holds '$token'" }
        }
    }
    if {[catch {expr $expression} result]} {
        ::soloseed::fail "function '$function' cannot be evaluated: $result"
    }
    expr {$result ? 1 : 0}
}

# groups of one kind by name, each with the attributes asked for
proc ::soloseed::supply::named_groups {body kind attributes} {
    set result {}
    foreach group [::soloseed::liberty::find $body group $kind] {
        set group_body [dict get $group body]
        set facts {}
        foreach {key attribute} $attributes {
            dict set facts $key [::soloseed::liberty::attribute $group_body $attribute]
        }
        dict set result [lindex [dict get $group args] 0] $facts
    }
    return $result
}

# supply facts of one written or kit cell: pg_pins and signal pins with their related rails
proc ::soloseed::supply::cell_facts {cell_group} {
    set body [dict get $cell_group body]
    set latch {}
    foreach group [::soloseed::liberty::find $body group latch] {
        set latch [dict create states [dict get $group args] \
            data_in [::soloseed::liberty::attribute [dict get $group body] data_in] \
            enable [::soloseed::liberty::attribute [dict get $group body] enable]]
    }
    set pins [named_groups $body pin {direction direction function function
        power related_power_pin ground related_ground_pin always_on always_on}]
    dict for {pin facts} $pins {
        dict set pins $pin always_on [flag [dict get $facts always_on]]
    }
    dict create latch $latch always_on [flag [::soloseed::liberty::attribute $body always_on]] \
        pg_pins [named_groups $body pg_pin {pg_type pg_type voltage_name voltage_name
            related_bias_pin related_bias_pin physical_connection physical_connection}] \
        pins $pins
}

# a Liberty boolean, false where the attribute is absent
proc ::soloseed::supply::flag {value} {
    if {$value eq ""} {
        return false
    }
    if {![string is boolean -strict $value]} {
        ::soloseed::fail "'$value' is no Liberty boolean"
    }
    expr {[string is true $value] ? "true" : "false"}
}

proc ::soloseed::supply::library_cells {path} {
    set cells {}
    foreach group [::soloseed::liberty::find [::soloseed::liberty::library_body $path] group cell] {
        dict set cells [lindex [dict get $group args] 0] [cell_facts $group]
    }
    return $cells
}

# differences between the written supply data and the kit's, one line each
proc ::soloseed::supply::compare_kit {cell written kit} {
    set faults {}
    if {[dict get $written always_on] ne [dict get $kit always_on]} {
        lappend faults "$cell: always_on is [dict get $written always_on], the kit has [dict get $kit always_on]"
    }
    set written_pg [dict get $written pg_pins]
    set kit_pg [dict get $kit pg_pins]
    if {[lsort [dict keys $written_pg]] ne [lsort [dict keys $kit_pg]]} {
        lappend faults "$cell: pg_pins [lsort [dict keys $written_pg]], the kit has [lsort [dict keys $kit_pg]]"
    }
    dict for {pin facts} $written_pg {
        if {![dict exists $kit_pg $pin]} {
            continue
        }
        foreach key {pg_type voltage_name related_bias_pin physical_connection} {
            if {[dict get $facts $key] ne [dict get $kit_pg $pin $key]} {
                lappend faults "$cell: pg_pin $pin has $key [dict get $facts $key], the kit has [dict get $kit_pg $pin $key]"
            }
        }
    }
    dict for {pin facts} [dict get $written pins] {
        if {![dict exists $kit pins $pin]} {
            lappend faults "$cell: pin $pin is not in the kit's cell"
            continue
        }
        foreach key {direction power ground always_on} name {direction related_power_pin related_ground_pin always_on} {
            if {[dict get $facts $key] ne [dict get $kit pins $pin $key]} {
                lappend faults "$cell: pin $pin has $name '[dict get $facts $key]', the kit has '[dict get $kit pins $pin $key]'"
            }
        }
    }
    return $faults
}

# a distinct voltage on every power pin, nwells at the top, grounds and pwells at 0
proc ::soloseed::supply::test_rails {written} {
    variable step
    variable top
    set rails {}
    set level $top
    foreach pin [lsort [dict keys [dict get $written pg_pins]]] {
        switch [dict get $written pg_pins $pin pg_type] {
            primary_power - backup_power {
                dict set rails $pin $level
                set level [expr {$level - $step}]
            }
            nwell - deepnwell { dict set rails $pin $top }
            default { dict set rails $pin 0 }
        }
    }
    return $rails
}

proc ::soloseed::supply::vectors {written} {
    set inputs [pins_of $written input]
    set count [expr {1 << [llength $inputs]}]
    set vectors {}
    for {set code 0} {$code < $count} {incr code} {
        set values {}
        set bit 0
        foreach pin $inputs {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit
        }
        lappend vectors $values
    }
    return $vectors
}

# an output's value for one input vector, or held when a closed latch decides it
proc ::soloseed::supply::output_state {written function values} {
    set latch [expr {[dict exists $written latch] ? [dict get $written latch] : {}}]
    if {$latch eq ""} {
        return [evaluate $function $values]
    }
    if {![evaluate [dict get $latch enable] $values]} {
        return held
    }
    set data [evaluate [dict get $latch data_in] $values]
    lassign [dict get $latch states] state state_n
    evaluate $function [dict merge $values [list $state $data $state_n [expr {!$data}]]]
}

proc ::soloseed::supply::deck {cell written rails vectors} {
    set supplies {}
    dict for {pin volts} $rails {
        lappend supplies "vrail_$pin $pin 0 [::soloseed::si $volts]"
    }
    set sources {}
    dict for {pin facts} [dict get $written pins] {
        if {[dict get $facts direction] eq "input"} {
            lappend sources "vpin_$pin $pin 0 pwl(0 0 1 0)"
        }
    }
    set blocks {}
    set number 0
    foreach values $vectors {
        foreach edge [edges $written $values] {
            lappend blocks [block $written $rails $values $number $edge]
        }
        incr number
    }
    set subckt [::soloseed::cell_get $cell subckt]
    lassign [::soloseed::model_line] models section
    string map [list @CELL@ $cell @MODELS@ $models @SECTION@ $section @TEMP@ [::soloseed::corner_get temp] \
        @SUBCKT@ [dict get $subckt text] @SUPPLIES@ [join $supplies \n] @SOURCES@ [join $sources \n] \
        @PORTS@ [dict get $subckt ports] @VECTORS@ [join $blocks \n] @COUNT@ $number] \
        [::soloseed::deck_template supply]
}

# a closed latch is judged twice, once after storing each value, because the operating point of a
# bistable cell may be its metastable one
proc ::soloseed::supply::edges {written values} {
    dict for {pin facts} [dict get $written pins] {
        if {[dict get $facts direction] eq "output" && [output_state $written [dict get $facts function] $values] eq "held"} {
            return {store0 store1}
        }
    }
    return dc
}

proc ::soloseed::supply::level {written rails pin value} {
    ::soloseed::si [dict get $rails [dict get $written pins $pin [expr {$value ? "power" : "ground"}]]]
}

# the latch's enable and data pins, the enable level that opens it and the data level that stores a 1
proc ::soloseed::supply::latch_pins {written} {
    set latch [dict get $written latch]
    set pins {}
    foreach key {enable data_in} {
        set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $latch $key]]
        if {[llength $names] != 1 || ![dict exists $written pins [lindex $names 0]]} {
            ::soloseed::fail "latch $key '[dict get $latch $key]' is not one input pin"
        }
        set pin [lindex $names 0]
        set high [evaluate [dict get $latch $key] [list $pin 1]]
        if {$high == [evaluate [dict get $latch $key] [list $pin 0]]} {
            ::soloseed::fail "latch $key '[dict get $latch $key]' does not depend on $pin"
        }
        lappend pins $pin $high
    }
    return $pins
}

# the latch opens with its data at the stored value, closes at 1 ns, and the vector's data comes at 2 ns
proc ::soloseed::supply::shapes {written rails values edge} {
    set shapes {}
    dict for {pin value} $values {
        set volts [level $written $rails $pin $value]
        dict set shapes $pin "0 $volts 1 $volts"
    }
    if {$edge eq "dc"} {
        return $shapes
    }
    lassign [latch_pins $written] enable open data one
    set stored [string index $edge end]
    foreach pin [list $enable $data] first [list $open [expr {$stored ? $one : !$one}]] switched {1n 2n} {
        set start [level $written $rails $pin $first]
        set end [level $written $rails $pin [dict get $values $pin]]
        dict set shapes $pin "0 $start $switched $start [expr {$pin eq $enable ? "1.1n" : "2.1n"}] $end 4n $end"
    }
    return $shapes
}

proc ::soloseed::supply::block {written rails values number edge} {
    set lines [list "echo SOLOSEED_BEGIN point=$number"]
    dict for {pin shape} [shapes $written $rails $values $edge] {
        lappend lines "alter @vpin_$pin\[pwl\] = \[ $shape \]"
    }
    lappend lines [expr {$edge eq "dc" ? "op" : "tran 10p 4n"}]
    set fields {}
    if {[outputs $written] eq ""} {
        foreach pin [dict keys $rails] {
            lappend fields "i_$pin=\$&vrail_$pin#branch"
        }
    }
    dict for {pin facts} [dict get $written pins] {
        if {[dict get $facts direction] ne "output"} {
            continue
        }
        if {$edge eq "dc"} {
            lappend fields "$pin=\$&v($pin)"
        } else {
            lappend lines "meas tran level_$pin find v($pin) at=3.9n"
            lappend fields "$pin=\$&level_$pin"
        }
    }
    lappend lines "echo SOLOSEED_LEVEL point=$number edge=$edge [join $fields { }]" "destroy all"
    join $lines \n
}

# an output's value for one vector, with a closed latch holding the value its run stored
proc ::soloseed::supply::expected_state {written function values edge} {
    if {$edge eq "dc"} {
        return [output_state $written $function $values]
    }
    set stored [string index $edge end]
    lassign [dict get $written latch states] state state_n
    evaluate $function [dict merge $values [list $state $stored $state_n [expr {!$stored}]]]
}

# each output's level for every input vector, against the rails the written library names
proc ::soloseed::supply::judge_levels {written rails vectors found} {
    variable tolerance
    set faults {}
    set number 0
    foreach values $vectors {
        foreach edge [edges $written $values] {
            set fields [dict get $found [list $number $edge] fields]
            dict for {pin facts} [dict get $written pins] {
                if {[dict get $facts direction] ne "output"} {
                    continue
                }
                if {![dict exists $fields $pin]} {
                    ::soloseed::fail "vector $number ($edge): no level of output $pin"
                }
                set level [dict get $fields $pin]
                set state [expected_state $written [dict get $facts function] $values $edge]
                set rail [dict get $facts [expr {$state ? "power" : "ground"}]]
                set expected [dict get $rails $rail]
                if {abs($level - $expected) > $tolerance} {
                    lappend faults [format "%s is %.3f V with %s%s, but its %s %s is at %.3f V" \
                        $pin $level [join [lmap {name value} $values {string cat $name = $value}] { }] \
                        [expr {$edge eq "dc" ? "" : " after storing [string index $edge end]"}] \
                        [expr {$state ? "related_power_pin" : "related_ground_pin"}] $rail $expected]
                }
            }
        }
        incr number
    }
    return $faults
}

# the written pins of one direction
proc ::soloseed::supply::pins_of {written direction} {
    set found {}
    dict for {pin facts} [dict get $written pins] {
        if {[dict get $facts direction] eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

proc ::soloseed::supply::outputs {written} {
    pins_of $written output
}

# the power and ground pins that a cell without outputs must draw its current through in a vector: those
# related to an input that is high, as the bleeder's SHORT switches its current from VPWR to VGND
proc ::soloseed::supply::flowing_rails {written values} {
    set rails {}
    dict for {pin value} $values {
        if {$value} {
            lappend rails [dict get $written pins $pin power] [dict get $written pins $pin ground]
        }
    }
    lsort -unique $rails
}

# each power pin's current drawn and each ground pin's current returned in every vector of a cell without
# outputs: above the floor through the rails of its high inputs and nowhere else
proc ::soloseed::supply::judge_currents {written rails vectors found} {
    variable flow_floor
    set faults {}
    set number 0
    foreach values $vectors {
        set fields [dict get $found [list $number dc] fields]
        set flowing [flowing_rails $written $values]
        set vector [join [lmap {name value} $values {string cat $name = $value}] { }]
        dict for {pin facts} [dict get $written pg_pins] {
            set type [dict get $facts pg_type]
            if {$type ni {primary_power backup_power primary_ground backup_ground}} {
                continue
            }
            if {![dict exists $fields i_$pin] || ![::soloseed::is_number [dict get $fields i_$pin]]} {
                ::soloseed::fail "vector $number: no current of $pin"
            }
            set current [expr {($type in {primary_power backup_power} ? -1 : 1) * [dict get $fields i_$pin]}]
            set expected [expr {$pin in $flowing}]
            if {$expected && $current <= $flow_floor} {
                lappend faults [format "%s carries %.3g A with %s, where the current of its high inputs flows" \
                    $pin $current [expr {$vector eq "" ? "no input" : $vector}]]
            } elseif {!$expected && abs($current) > $flow_floor} {
                lappend faults [format "%s carries %.3g A with %s, where no input related to it is high" \
                    $pin $current [expr {$vector eq "" ? "no input" : $vector}]]
            }
        }
        incr number
    }
    return $faults
}

# the currents of a cell without outputs as the check shows them
proc ::soloseed::supply::shown_currents {written vectors found} {
    set shown {}
    set number 0
    foreach values $vectors {
        set fields [dict get $found [list $number dc] fields]
        set vector [join [lmap {name value} $values {string cat $name = $value}] { }]
        set currents {}
        dict for {pin facts} [dict get $written pg_pins] {
            if {[dict get $facts pg_type] in {primary_power backup_power}} {
                lappend currents [format "%s %.3g A" $pin [expr {-[dict get $fields i_$pin]}]]
            }
        }
        lappend shown "[expr {$vector eq "" ? "no input" : $vector}]: [join $currents {, }]"
        incr number
    }
    join $shown "; "
}

# the markers of a supply session
proc ::soloseed::supply::expected {written vectors} {
    set expected {}
    set number 0
    foreach values $vectors {
        foreach edge [edges $written $values] {
            lappend expected [list LEVEL $number $edge]
        }
        incr number
    }
    return $expected
}

# the written supply data against the kit's cell of the same name
proc ::soloseed::supply::kit_faults {cell written kit_text kit_path} {
    lassign [::soloseed::liberty::cell_text $kit_text $cell $kit_path] kit_group line
    set kit [cell_facts [lindex [::soloseed::liberty::parse_text $kit_group $kit_path $line] 0]]
    compare_kit $cell $written $kit
}

# a pin related to no pg_pin leaves nothing to simulate against
proc ::soloseed::supply::unusable_faults {cell written} {
    set faults {}
    dict for {pin facts} [dict get $written pins] {
        foreach key {power ground} {
            if {![dict exists $written pg_pins [dict get $facts $key]]} {
                lappend faults "$cell: pin $pin is related to '[dict get $facts $key]', which is no pg_pin"
            }
        }
        if {[dict get $facts direction] eq "output" && [dict get $facts function] eq ""} {
            lappend faults "$cell: output $pin has no function"
        }
    }
    return $faults
}

# test rails, input vectors and a session of every cell that can be simulated
proc ::soloseed::supply::prepare_all {written_cells kit_text kit_path build jobsName faultsName} {
    upvar 1 $jobsName jobs $faultsName faults
    set plans {}
    dict for {cell written} $written_cells {
        lappend faults {*}[kit_faults $cell $written $kit_text $kit_path]
        set unusable [unusable_faults $cell $written]
        if {[llength $unusable]} {
            lappend faults {*}$unusable
            continue
        }
        set rails [test_rails $written]
        set vectors [vectors $written]
        set folder [file normalize [file join $build supply [::soloseed::corner_get name] $cell]]
        ::soloseed::session::prepare $folder [deck $cell $written $rails $vectors]
        lappend jobs [list $cell $folder]
        dict set plans $cell [dict create rails $rails vectors $vectors]
    }
    return $plans
}

# the simulated levels of one cell, its faults returned and its test rails printed
proc ::soloseed::supply::judge_cell {cell written plan run} {
    set expected [expected $written [dict get $plan vectors]]
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        return [list "$cell: the supply session failed at point [dict get $outcome point]: [dict get $outcome reason]"]
    }
    set found [::soloseed::check_markers [dict get $outcome markers] $expected]
    set shown [lmap {pin volts} [dict get $plan rails] {format "%s %.2f V" $pin $volts}]
    if {[outputs $written] eq ""} {
        set judged [judge_currents $written [dict get $plan rails] [dict get $plan vectors] $found]
        puts "soloseed: supply currents of $cell simulated with [join $shown {, }]:\
            [shown_currents $written [dict get $plan vectors] $found]"
    } else {
        set judged [judge_levels $written [dict get $plan rails] [dict get $plan vectors] $found]
        puts "soloseed: supply levels of $cell simulated with [join $shown {, }]"
    }
    lmap fault $judged {string cat "$cell: " $fault}
}

proc ::soloseed::check_supply {library args} {
    set options [parse_options check_supply {-kit_library {} -jobs 1 -build build} $args {-kit_library}]
    set written_cells [supply::library_cells $library]
    if {[dict size $written_cells] == 0} {
        fail "$library: no cell"
    }
    set kit_path [dict get $options -kit_library]
    set kit_text [read_text $kit_path]
    set build [dict get $options -build]
    set faults {}
    set jobs {}
    set plans [supply::prepare_all $written_cells $kit_text $kit_path $build jobs faults]

    if {[llength $jobs]} {
        set outcomes [session::run_all $jobs [dict get $options -jobs]]
    }
    dict for {cell plan} $plans {
        set run [dict get $outcomes $cell]
        lappend faults {*}[supply::judge_cell $cell [dict get $written_cells $cell] $plan $run]
    }

    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: supply: $fault"
        }
        fail "check_supply: [llength $faults] fault(s) in $library"
    }
    puts "soloseed: supply data of [dict size $written_cells] cell(s) in $library agree with the kit and with simulation"
    return [dict size $written_cells]
}
