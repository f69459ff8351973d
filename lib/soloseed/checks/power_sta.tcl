namespace eval ::soloseed::power_sta {
    # report_power against the hand sum, per instance and figure, in percent of the hand sum
    variable bound_pct 1
    # toggles per ns and duty of each input by pin name: data toggles often, the isolation enables
    # seldom, and the enables differ in duty so that a state weighted the wrong way shows
    variable activities {SLEEP {0.002 0.2} SLEEP_B {0.002 0.8}}
    variable data_activity {0.02 0.3}
    variable top soloseed_power_top
}

# liberty expressions as trees: {var NAME} {const 0|1} {not T} {and T T} {or T T} {xor T T},
# with inversion binding first, then xor, then and, then or
proc ::soloseed::power_sta::parse_expression {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|[^\s]} $text]
    set position 0
    set tree [parse_or $tokens position $text]
    if {$position < [llength $tokens]} {
        ::soloseed::fail "expression '$text': unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc ::soloseed::power_sta::parse_or {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_and $tokens position $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [parse_and $tokens position $text]]
    }
    return $tree
}

# a name, a constant, '!' or '(' right after an operand is an and, as in "A B"
proc ::soloseed::power_sta::parse_and {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_xor $tokens position $text]
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {![regexp {^([A-Za-z_01]|!|\()} $token]} {
            break
        }
        set tree [list and $tree [parse_xor $tokens position $text]]
    }
    return $tree
}

proc ::soloseed::power_sta::parse_xor {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_unary $tokens position $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [parse_unary $tokens position $text]]
    }
    return $tree
}

proc ::soloseed::power_sta::parse_unary {tokens positionName text} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_unary $tokens position $text]]
    }
    if {$token eq "("} {
        set tree [parse_or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            ::soloseed::fail "expression '$text': '(' is never closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list var $token]
    } else {
        ::soloseed::fail "expression '$text': expected a name, got '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc ::soloseed::power_sta::names {tree} {
    switch [lindex $tree 0] {
        var { return [list [lindex $tree 1]] }
        const { return {} }
        not { return [names [lindex $tree 1]] }
        default { return [lsort -unique [concat [names [lindex $tree 1]] [names [lindex $tree 2]]]] }
    }
}

proc ::soloseed::power_sta::value {tree assignment} {
    lassign $tree operator left right
    switch $operator {
        var { dict get $assignment $left }
        const { return $left }
        not { expr {![value $left $assignment]} }
        and { expr {[value $left $assignment] && [value $right $assignment]} }
        or { expr {[value $left $assignment] || [value $right $assignment]} }
        xor { expr {[value $left $assignment] != [value $right $assignment]} }
    }
}

proc ::soloseed::power_sta::substitute {tree name bit} {
    lassign $tree operator left right
    switch $operator {
        var { expr {$left eq $name ? [list const $bit] : $tree} }
        const { return $tree }
        not { list not [substitute $left $name $bit] }
        default { list $operator [substitute $left $name $bit] [substitute $right $name $bit] }
    }
}

# chance that tree is true, every name independent at its own duty
proc ::soloseed::power_sta::probability {tree duties} {
    set variables [names $tree]
    foreach name $variables {
        if {![dict exists $duties $name]} {
            ::soloseed::fail "expression names $name, which has no duty"
        }
    }
    set total 0.0
    for {set code 0} {$code < (1 << [llength $variables])} {incr code} {
        set weight 1.0
        set assignment {}
        set bit_number 0
        foreach name $variables {
            set bit [expr {($code >> $bit_number) & 1}]
            incr bit_number
            dict set assignment $name $bit
            set duty [dict get $duties $name]
            set weight [expr {$weight * ($bit ? $duty : 1.0 - $duty)}]
        }
        if {[value $tree $assignment]} {
            set total [expr {$total + $weight}]
        }
    }
    return $total
}

# chance that a change of name changes tree (the Boolean difference)
proc ::soloseed::power_sta::sensitised {tree name duties} {
    probability [list xor [substitute $tree $name 1] [substitute $tree $name 0]] $duties
}

# toggles per ns of tree
proc ::soloseed::power_sta::density {tree activity} {
    set duties [duties $activity]
    set total 0.0
    foreach name [names $tree] {
        set total [expr {$total + [lindex [dict get $activity $name] 0] * [sensitised $tree $name $duties]}]
    }
    return $total
}

proc ::soloseed::power_sta::duties {activity} {
    dict map {name pair} $activity {lindex $pair 1}
}

proc ::soloseed::power_sta::input_activity {pin} {
    variable activities
    variable data_activity
    expr {[dict exists $activities $pin] ? [dict get $activities $pin] : $data_activity}
}

# density and duty of every signal pin. OpenSTA 3.1 gives a latch output the data's duty, and the
# data's density while that is at most half the enable's density, else the data's density times
# the enable's duty (measured: against an enable at 0.05 per ns, data at 0.025 reached Q whole and
# data at 0.026 was scaled)
proc ::soloseed::power_sta::cell_activity {cell facts} {
    set activity {}
    dict for {pin pin_facts} [dict get $facts pins] {
        set direction [dict get $pin_facts direction]
        if {$direction eq "input"} {
            dict set activity $pin [input_activity $pin]
        } elseif {$direction ne "output"} {
            ::soloseed::fail "pin $pin of $cell has direction '$direction', neither input nor output"
        }
    }
    set latch [dict get $facts latch]
    if {$latch ne ""} {
        set data [parse_expression [dict get $latch data_in]]
        set enable [parse_expression [dict get $latch enable]]
        set data_density [density $data $activity]
        set enable_density [density $enable $activity]
        if {$data_density > $enable_density / 2.0} {
            set data_density [expr {$data_density * [probability $enable [duties $activity]]}]
        }
        set data_duty [probability $data [duties $activity]]
        dict set activity [dict get $latch state] [list $data_density $data_duty]
        dict set activity [dict get $latch state_n] [list $data_density [expr {1.0 - $data_duty}]]
    }
    dict for {pin pin_facts} [dict get $facts pins] {
        if {[dict get $pin_facts direction] ne "output"} {
            continue
        }
        set function [dict get $pin_facts function]
        if {$function eq ""} {
            ::soloseed::fail "output $pin of $cell has no function"
        }
        set tree [parse_expression $function]
        if {$latch ne "" && [lsearch -exact [names $tree] [dict get $latch state]] >= 0} {
            if {$tree ne [list var [dict get $latch state]]} {
                ::soloseed::fail "output $pin of $cell has function '$function', and only the latch state alone is summed"
            }
            dict set activity $pin [dict get $activity [dict get $latch state]]
        } else {
            dict set activity $pin [list [density $tree $activity] [probability $tree [duties $activity]]]
        }
    }
    return $activity
}

proc ::soloseed::power_sta::template_variables {written table} {
    set template [dict get $table template]
    if {![dict exists $written templates $template]} {
        ::soloseed::fail "power table uses template '$template', which the library does not hold"
    }
    set variables [lsearch -all -inline -not -exact [dict get $written templates $template] {}]
    foreach variable $variables {
        if {$variable ni {input_transition_time total_output_net_capacitance}} {
            ::soloseed::fail "template $template has variable $variable, which the power lookup does not follow"
        }
    }
    return $variables
}

# index values by axis variable
proc ::soloseed::power_sta::table_axes {written table} {
    set axes {}
    foreach variable [template_variables $written $table] key {index_1 index_2} {
        if {$variable ne ""} {
            dict set axes $variable [dict get $table $key]
        }
    }
    return $axes
}

# index lists that each input slew and output load must sit on
proc ::soloseed::power_sta::grid_demands {written cell facts} {
    set demands {}
    dict for {pin pin_facts} [dict get $facts pins] {
        foreach group [dict get $pin_facts internal_power] {
            if {[dict get $pin_facts direction] eq "output"} {
                set slew_pin [dict get $group related_pin]
                if {$slew_pin eq ""} {
                    ::soloseed::fail "$cell: an internal_power group of output $pin has no related_pin"
                }
            } else {
                set slew_pin $pin
            }
            dict for {name table} [dict get $group tables] {
                dict for {variable index} [table_axes $written $table] {
                    if {$variable eq "input_transition_time"} {
                        dict lappend demands [list slew $slew_pin] $index
                    } elseif {[dict get $pin_facts direction] eq "output"} {
                        dict lappend demands [list load $pin] $index
                    } else {
                        ::soloseed::fail "$cell: the $name table of input $pin is indexed by load"
                    }
                }
            }
        }
    }
    return $demands
}

# middle of the shared values, so that every lookup lands on a grid point
proc ::soloseed::power_sta::grid_point {written cell facts} {
    set point {slew {} load {}}
    dict for {key indices} [grid_demands $written $cell $facts] {
        set common [lindex $indices 0]
        foreach index [lrange $indices 1 end] {
            set common [lmap value $common {
                if {[lsearch -exact -real $index $value] < 0} continue
                set value
            }]
        }
        if {[llength $common] == 0} {
            ::soloseed::fail "$cell: the power tables of [lindex $key 1] share no [lindex $key 0] grid point"
        }
        dict set point {*}$key [lindex [lsort -real $common] [expr {[llength $common] / 2}]]
    }
    dict for {pin pin_facts} [dict get $facts pins] {
        set kind [expr {[dict get $pin_facts direction] eq "input" ? "slew" : "load"}]
        if {![dict exists $point $kind $pin]} {
            ::soloseed::fail "$cell: no power table is indexed by the $kind of $pin"
        }
    }
    return $point
}

proc ::soloseed::power_sta::lookup {written table coordinates} {
    set row 0
    set column 0
    foreach variable [template_variables $written $table] key {index_1 index_2} position {row column} {
        if {$variable eq ""} {
            continue
        }
        set at [lsearch -exact -real [dict get $table $key] [dict get $coordinates $variable]]
        if {$at < 0} {
            ::soloseed::fail "[dict get $coordinates $variable] is no grid point of $key [dict get $table $key]"
        }
        set $position $at
    }
    if {[dict get $table index_2] eq ""} {
        return [lindex [dict get $table values] $row]
    }
    lindex [dict get $table values] $row $column
}

# mean of rise and fall energy, in library units
proc ::soloseed::power_sta::group_energy {written cell group coordinates} {
    set total 0.0
    foreach name {rise_power fall_power} {
        if {![dict exists $group tables $name]} {
            ::soloseed::fail "$cell: an internal_power group (line [dict get $group line]) has no $name table"
        }
        set total [expr {$total + [lookup $written [dict get $group tables $name] $coordinates]}]
    }
    expr {$total / 2.0}
}

# OpenSTA 3.1 weighs an output group by its related pin's density times the chance that the pin
# reaches the output (the Boolean difference of the function, the when only where the function
# lacks the pin, 0.5 where neither). The output's density is shared among the groups of each
# related_pg_pin by weight, each at the mean of its rise and fall energy
proc ::soloseed::power_sta::output_internal {written cell pin facts activity point} {
    set function [parse_expression [dict get $facts pins $pin function]]
    set duties [duties $activity]
    set groups {}
    set shares {}
    foreach group [dict get $facts pins $pin internal_power] {
        set from [dict get $group related_pin]
        if {![dict exists $activity $from]} {
            ::soloseed::fail "$cell: internal_power of $pin names related_pin $from, which is no pin"
        }
        if {[lsearch -exact [names $function] $from] >= 0} {
            set duty [sensitised $function $from $duties]
        } elseif {[dict get $group when] ne ""} {
            set duty [probability [parse_expression [dict get $group when]] $duties]
        } else {
            set duty 0.5
        }
        set weight [expr {[lindex [dict get $activity $from] 0] * $duty}]
        dict set group weight $weight
        lappend groups $group
        set pg_pin [dict get $group related_pg_pin]
        set share [expr {[dict exists $shares $pg_pin] ? [dict get $shares $pg_pin] : 0.0}]
        dict set shares $pg_pin [expr {$share + $weight}]
    }
    set total 0.0
    set output_density [lindex [dict get $activity $pin] 0]
    foreach group $groups {
        set share [dict get $shares [dict get $group related_pg_pin]]
        if {$share == 0} {
            continue
        }
        set coordinates [dict create input_transition_time [dict get $point slew [dict get $group related_pin]] \
            total_output_net_capacitance [dict get $point load $pin]]
        set energy [group_energy $written $cell $group $coordinates]
        set total [expr {$total + [dict get $group weight] / $share * $energy * $output_density}]
    }
    return $total
}

# an input group counts at the pin's density times the chance of its when, except where the when
# names an output whose function holds the pin, which takes the Boolean difference instead
proc ::soloseed::power_sta::input_internal {written cell pin facts activity point} {
    set duties [duties $activity]
    set total 0.0
    foreach group [dict get $facts pins $pin internal_power] {
        set duty 1.0
        if {[dict get $group when] ne ""} {
            set when [parse_expression [dict get $group when]]
            set duty [probability $when $duties]
            foreach name [names $when] {
                if {![dict exists $facts pins $name] || [dict get $facts pins $name direction] ne "output"} {
                    continue
                }
                set function [dict get $facts pins $name function]
                if {$function ne "" && [lsearch -exact [names [parse_expression $function]] $pin] >= 0} {
                    set duty [sensitised [parse_expression $function] $pin $duties]
                }
                break
            }
        }
        set energy [group_energy $written $cell $group [dict create input_transition_time [dict get $point slew $pin]]]
        set total [expr {$total + $energy * $duty * [lindex [dict get $activity $pin] 0]}]
    }
    return $total
}

# OpenSTA 3.1 drops every leakage_power group whose related_pg_pin is a pg_pin other than
# primary_power (measured: the groups of a backup_power KAPWR are dropped and count in full once
# KAPWR is relabelled primary_power, and groups on VGND or on a pin relabelled nwell are dropped).
# The rest count per related_pg_pin, each state at the product of its pins' duties with a latch
# output taken as independent of its data, plus cell_leakage_power times one less the duties of
# that pin's positive states. A group without a when gives its pin that value alone, with no
# share of cell_leakage_power, and is dropped where the pin also has states (measured: 5 nW
# without a when beside 4 nW when A at duty 0.3, under a cell_leakage_power of 7 nW, gave 6.1 nW,
# and 5 nW on a cell without pins gave 5 nW). With no group left, cell_leakage_power counts alone
proc ::soloseed::power_sta::leakage {cell facts activity} {
    lassign [leakage_groups $cell $facts $activity] pins constants
    set cell_leakage [dict get $facts cell_leakage_power]
    if {[dict size $pins] == 0 && [dict size $constants] == 0} {
        return [expr {$cell_leakage eq "" ? 0.0 : $cell_leakage}]
    }
    set total 0.0
    dict for {pg_pin value} $constants {
        if {![dict exists $pins $pg_pin]} {
            set total [expr {$total + $value}]
        }
    }
    dict for {pg_pin states} $pins {
        set covered 0.0
        foreach state $states {
            lassign $state value duty
            set total [expr {$total + $value * $duty}]
            if {$value > 0} {
                set covered [expr {$covered + $duty}]
            }
        }
        if {$cell_leakage ne ""} {
            set total [expr {$total + $cell_leakage * (1.0 - $covered)}]
        }
    }
    return $total
}

# counted groups by related_pg_pin, as value and duty of each state and the value without a when.
# OpenSTA keeps only the last of two groups without a when on one pin, so such a cell is refused
proc ::soloseed::power_sta::leakage_groups {cell facts activity} {
    set duties [duties $activity]
    set pins {}
    set constants {}
    foreach group [dict get $facts leakage] {
        set pg_pin [dict get $group related_pg_pin]
        set line [dict get $group line]
        if {$pg_pin eq ""} {
            ::soloseed::fail "$cell: a leakage_power group (line $line) lacks a related_pg_pin"
        }
        if {[dict exists $facts pg_pins $pg_pin] && [dict get $facts pg_pins $pg_pin pg_type] ne "primary_power"} {
            continue
        }
        if {[dict get $group when] ne ""} {
            set duty [probability [parse_expression [dict get $group when]] $duties]
            dict lappend pins $pg_pin [list [dict get $group value] $duty]
        } elseif {[dict exists $constants $pg_pin]} {
            ::soloseed::fail "$cell: a second leakage_power group on $pg_pin without a when (line $line)"
        } else {
            dict set constants $pg_pin [dict get $group value]
        }
    }
    list $pins $constants
}

# figures that the library itself gives as zero: no internal_power group, every leakage value
# zero, and for the total no output either
proc ::soloseed::power_sta::zeros {facts} {
    set groups 0
    set outputs 0
    dict for {pin pin_facts} [dict get $facts pins] {
        incr groups [llength [dict get $pin_facts internal_power]]
        incr outputs [expr {[dict get $pin_facts direction] eq "output"}]
    }
    set zeros {}
    if {$groups == 0} {
        lappend zeros internal
    }
    set values [lmap group [dict get $facts leakage] {dict get $group value}]
    if {[lsearch -not -exact -real [concat $values [dict get $facts cell_leakage_power]] 0] < 0} {
        lappend zeros leakage
    }
    if {[llength $zeros] == 2 && $outputs == 0} {
        lappend zeros total
    }
    return $zeros
}

# library units in J, W, V, s and F
proc ::soloseed::power_sta::units {written} {
    set path [dict get $written path]
    set attributes [dict get $written attributes]
    foreach key {time_unit voltage_unit leakage_power_unit} {
        if {![dict exists $attributes $key]} {
            ::soloseed::fail "$path: the library has no $key"
        }
    }
    if {[dict get $written capacitive_load_unit] eq ""} {
        ::soloseed::fail "$path: the library has no capacitive_load_unit"
    }
    set scales {}
    foreach key {voltage_unit leakage_power_unit} {
        dict set scales $key [::soloseed::liberty::unit_scale $key [dict get $attributes $key] $path]
    }
    set time [::soloseed::liberty::time_scale [dict get $attributes time_unit] $path]
    set capacitance [::soloseed::liberty::capacitance_scale [dict get $written capacitive_load_unit] $path]
    set volt [dict get $scales voltage_unit]
    dict create time $time capacitance $capacitance voltage $volt leakage [dict get $scales leakage_power_unit] \
        energy [expr {$capacitance * $volt * $volt}]
}

# OpenSTA charges the load of each output at the voltage of its related_power_pin
proc ::soloseed::power_sta::switching {written cell facts activity point units} {
    set total 0.0
    dict for {pin pin_facts} [dict get $facts pins] {
        if {[dict get $pin_facts direction] ne "output"} {
            continue
        }
        set power_pin [dict get $pin_facts related_power_pin]
        if {![dict exists $facts pg_pins $power_pin]
                || ![dict exists $written voltage_map [dict get $facts pg_pins $power_pin voltage_name]]} {
            ::soloseed::fail "$cell: output $pin has related_power_pin '$power_pin' without a voltage_map entry"
        }
        set rail [dict get $facts pg_pins $power_pin voltage_name]
        set volts [expr {[dict get $written voltage_map $rail] * [dict get $units voltage]}]
        set load [expr {[dict get $point load $pin] * [dict get $units capacitance]}]
        set total [expr {$total + 0.5 * $load * $volts * $volts * [lindex [dict get $activity $pin] 0] * 1e9}]
    }
    return $total
}

# OpenSTA caps a pin's density at one over its slew, so the chosen densities must stay well below
proc ::soloseed::power_sta::clear_of_slews {written cell facts activity point units} {
    set slowest 0.0
    dict for {pin slew} [dict get $point slew] {
        set slowest [expr {max($slowest, $slew)}]
    }
    dict for {pin pin_facts} [dict get $facts pins] {
        foreach arc [dict get $pin_facts arcs] {
            foreach name {rise_transition fall_transition} {
                if {[dict exists $arc tables $name]} {
                    foreach value [concat {*}[dict get $arc tables $name values]] {
                        set slowest [expr {max($slowest, $value)}]
                    }
                }
            }
        }
    }
    set slowest_ns [expr {$slowest * [dict get $units time] / 1e-9}]
    dict for {pin pair} $activity {
        if {[lindex $pair 0] * $slowest_ns >= 0.5} {
            ::soloseed::fail "$cell: density [lindex $pair 0] per ns at $pin comes near one over\
                the slowest slew of $slowest_ns ns"
        }
    }
}

# power of one instance in W, with its grid point and activities
proc ::soloseed::power_sta::hand {written cell} {
    set facts [dict get $written cells $cell]
    set units [units $written]
    set activity [cell_activity $cell $facts]
    set point [grid_point $written $cell $facts]
    clear_of_slews $written $cell $facts $activity $point $units
    set internal 0.0
    dict for {pin pin_facts} [dict get $facts pins] {
        if {[dict get $pin_facts direction] eq "output"} {
            set internal [expr {$internal + [output_internal $written $cell $pin $facts $activity $point]}]
        } else {
            set internal [expr {$internal + [input_internal $written $cell $pin $facts $activity $point]}]
        }
    }
    set internal [expr {$internal * [dict get $units energy] * 1e9}]
    set leakage [expr {[leakage $cell $facts $activity] * [dict get $units leakage]}]
    set switching [switching $written $cell $facts $activity $point $units]
    set command_point {slew {} load {}}
    set scales [list slew [expr {[dict get $units time] / 1e-9}] load [expr {[dict get $units capacitance] / 1e-12}]]
    foreach {kind scale} $scales {
        dict for {pin value} [dict get $point $kind] {
            dict set command_point $kind $pin [expr {$value * $scale}]
        }
    }
    dict create internal $internal switching $switching leakage $leakage \
        total [expr {$internal + $switching + $leakage}] point $command_point activity $activity zeros [zeros $facts]
}

proc ::soloseed::power_sta::instance {cell} {
    return u_$cell
}

proc ::soloseed::power_sta::port {cell pin} {
    return ${cell}_$pin
}

# one instance of every cell, each pin on a port of its own
proc ::soloseed::power_sta::netlist {written source} {
    variable top
    set ports {}
    set declarations {}
    set instances {}
    dict for {cell facts} [dict get $written cells] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
            ::soloseed::fail "cell '$cell' is no plain Verilog name"
        }
        set connections {}
        dict for {pin pin_facts} [dict get $facts pins] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                ::soloseed::fail "pin '$pin' of $cell is no plain Verilog name"
            }
            lappend ports "    [port $cell $pin]"
            lappend declarations "    [dict get $pin_facts direction] [port $cell $pin];"
            lappend connections ".$pin\([port $cell $pin]\)"
        }
        lappend instances "    $cell [instance $cell] ([join $connections {, }]);"
    }
    set lines [list "// generated by soloseed power_sta from $source" "module $top ("]
    lappend lines [join $ports ",\n"] ");" {*}$declarations {*}$instances endmodule ""
    join $lines \n
}

# inputs as port, slew, density and duty, outputs as port and load, in ns and pF
proc ::soloseed::power_sta::constraints {hands} {
    set inputs {}
    set outputs {}
    dict for {cell hand} $hands {
        dict for {pin slew} [dict get $hand point slew] {
            lassign [dict get $hand activity $pin] density duty
            lappend inputs [port $cell $pin] [format %.9g $slew] $density $duty
        }
        dict for {pin load} [dict get $hand point load] {
            lappend outputs [port $cell $pin] [format %.9g $load]
        }
    }
    list $inputs $outputs
}

proc ::soloseed::power_sta::sta_on_path {} {
    foreach folder [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] :] {
        if {$folder ne "" && [file executable [file join $folder sta]] && [file isfile [file join $folder sta]]} {
            return 1
        }
    }
    return 0
}

proc ::soloseed::power_sta::run {folder name values} {
    if {![sta_on_path]} {
        ::soloseed::fail "power_sta: OpenSTA (sta) is not on PATH"
    }
    ::soloseed::paths::run_sta [file join $::soloseed::root sta power.tcl] $folder $name $values
}

# report_power -instances rows by instance, in W
proc ::soloseed::power_sta::read_report {text path} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^-+$}]
    if {$start < 0 || ![regexp {Internal\s+Switching\s+Leakage\s+Total} [join [lrange $lines 0 $start] \n]]} {
        ::soloseed::fail "$path: no report_power table"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -inline {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line]
        set numbers [lrange $fields 1 4]
        set read [lmap number $numbers {::soloseed::is_number $number}]
        if {[llength $fields] != 6 || 0 in $read} {
            ::soloseed::fail "$path: report_power line not read: '[string trim $line]'"
        }
        set name [lindex $fields 5]
        if {[dict exists $rows $name]} {
            ::soloseed::fail "$path: instance $name is reported twice"
        }
        lassign $numbers internal switching leakage total
        dict set rows $name [dict create internal [expr {double($internal)}] switching [expr {double($switching)}] \
            leakage [expr {double($leakage)}] total [expr {double($total)}]]
    }
    return $rows
}

# figures beyond the bound, missing rows and hand sums of zero
proc ::soloseed::power_sta::judge {hands rows} {
    variable bound_pct
    set misses {}
    dict for {cell hand} $hands {
        set name [instance $cell]
        if {![dict exists $rows $name]} {
            lappend misses "$cell: report_power has no row for $name"
            continue
        }
        foreach figure {internal leakage total} {
            set expected [dict get $hand $figure]
            set reported [dict get $rows $name $figure]
            if {$expected == 0 && $figure in [dict get $hand zeros]} {
                if {$reported != 0} {
                    lappend misses [format "%s: %s power %.6g W in report_power, where the library gives none" \
                        $cell $figure $reported]
                }
            } elseif {$expected == 0} {
                lappend misses "$cell: the hand sum of $figure power is zero, so there is nothing to compare"
            } elseif {abs($reported - $expected) > $bound_pct / 100.0 * abs($expected)} {
                lappend misses [format "%s: %s power %.6g W in report_power, %.6g W by hand (%+.3f%%, beyond %s%%)" \
                    $cell $figure $reported $expected [expr {100.0 * ($reported / $expected - 1.0)}] $bound_pct]
            }
        }
    }
    set instances [lmap cell [dict keys $hands] {instance $cell}]
    dict for {name row} $rows {
        if {$name ni $instances} {
            lappend misses "report_power has a row for $name, which the netlist does not hold"
        }
    }
    return $misses
}

proc ::soloseed::power_sta::show {hands rows} {
    puts [format "%-50s %12s %12s %8s %12s %12s %8s" cell internal hand ratio leakage hand ratio]
    dict for {cell hand} $hands {
        set name [instance $cell]
        if {![dict exists $rows $name]} {
            continue
        }
        set line [format %-50s $cell]
        foreach figure {internal leakage} {
            set reported [dict get $rows $name $figure]
            set expected [dict get $hand $figure]
            set ratio -
            if {$expected != 0} {
                set ratio [format %.5f [expr {$reported / $expected}]]
            }
            append line [format " %12.5e %12.5e %8s" $reported $expected $ratio]
        }
        puts $line
    }
}

proc ::soloseed::power_sta::check {library args} {
    variable top
    variable bound_pct
    set options [::soloseed::parse_options power_sta::check {-build build} $args]
    set written [::soloseed::liberty::read_library $library]
    set name [dict get $written name]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        ::soloseed::fail "$library: library name '$name' cannot name a build folder"
    }
    if {[dict size [dict get $written cells]] == 0} {
        ::soloseed::fail "$library: no cell"
    }
    set hands {}
    dict for {cell facts} [dict get $written cells] {
        dict set hands $cell [hand $written $cell]
    }

    # OpenSTA on one instance of each cell
    set folder [::soloseed::fresh_folder [file join [dict get $options -build] power sta $name] {report.txt power.log design.v}]
    ::soloseed::write_text [file join $folder design.v] [netlist $written [file normalize $library]]
    lassign [constraints $hands] inputs outputs
    set report [file join $folder report.txt]
    set log [run $folder power [dict create liberty [list [file normalize $library]] netlist [file join $folder design.v] \
        top $top inputs $inputs outputs $outputs input_activity {} instances 1 report $report]]
    set faults [::soloseed::paths::sta_faults $log]
    if {![file exists $report]} {
        lappend faults "OpenSTA wrote no report"
    }
    if {[llength $faults]} {
        ::soloseed::fail "power_sta: OpenSTA on $name ([file join $folder power.log]): [lindex $faults 0]"
    }

    # judge
    set rows [read_report [::soloseed::read_text $report] $report]
    show $hands $rows
    set misses [judge $hands $rows]
    if {[llength $misses]} {
        foreach miss $misses {
            puts stderr "soloseed: power_sta: $miss"
        }
        ::soloseed::fail "power_sta: [llength $misses] miss(es) in $library (see $report)"
    }
    puts "soloseed: power_sta: report_power of [dict size $hands] cell(s) of $name within $bound_pct% of the hand sums"
    dict map {cell hand} $hands {
        dict create instance [instance $cell] hand [dict filter $hand key internal switching leakage total] \
            reported [dict get $rows [instance $cell]]
    }
}

# Total row of a design report, in W
proc ::soloseed::power_sta::read_total {text path} {
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $text -> internal switching leakage total]} {
        ::soloseed::fail "$path: report_power prints no Total row"
    }
    foreach number [list $internal $switching $leakage $total] {
        if {![::soloseed::is_number $number]} {
            ::soloseed::fail "$path: the Total row holds '$number', not a number"
        }
    }
    dict create internal $internal switching $switching leakage $leakage total $total
}

# report_power of a mapped design, every input at the data activity unless told, the libraries
# read in the order given
proc ::soloseed::power_sta::report {netlist libraries top args} {
    variable data_activity
    set options [::soloseed::parse_options power_sta::report \
        [dict create -build build -name $top -density [lindex $data_activity 0] -duty [lindex $data_activity 1]] $args]
    foreach path [concat [list $netlist] $libraries] {
        if {![file readable $path]} {
            ::soloseed::fail "power_sta::report: cannot read $path"
        }
    }
    set folder [file normalize [file join [dict get $options -build] power report [dict get $options -name]]]
    file mkdir $folder
    set report [file join $folder report.txt]
    file delete $report
    set log [run $folder power [dict create liberty [lmap path $libraries {file normalize $path}] \
        netlist [file normalize $netlist] top $top inputs {} outputs {} \
        input_activity [list [dict get $options -density] [dict get $options -duty]] instances 0 report $report]]
    if {![file exists $report]} {
        ::soloseed::fail "power_sta::report: OpenSTA wrote no report ([file join $folder power.log])"
    }
    set text [::soloseed::read_text $report]
    set total [read_total $text $report]
    foreach fault [::soloseed::paths::sta_faults $log] {
        puts stderr "soloseed: power_sta: $fault"
    }
    puts -nonewline $text
    return $total
}
