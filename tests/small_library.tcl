# one buffer with a made-up 2 by 2 table written at a corner, so the writer runs without a simulation.
# The options go to define_cell and give the buffer a footprint of its own unless they say otherwise.
proc write_small_library {folder corner temperature vpwr {options {-footprint rc_stage}}} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::read_liberty_header [file join $::root tests cases small_header.lib]
    soloseed::define_cell rc_stage -netlist [file join $::root tests cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A} {*}$options
    soloseed::define_arc rc_stage -from A -to X -sense positive_unate -index_1 {0.01 0.1} -index_2 {0.001 0.01}
    soloseed::set_corner $corner -process tt -temp $temperature -rails [list VIN 1.2 VOUT $vpwr VPWR $vpwr VGND 0]
    dict set soloseed::results $corner rc_stage [dict create arcs [list [made_up_arc]] capacitance {A {0.001 0.001}} \
        clamp {} constraints {}]
    set path [file join $folder $corner.lib]
    soloseed::write_liberty $path -cells rc_stage
    return $path
}

# one arc's result, the same 2 by 2 table for every figure
proc made_up_arc {} {
    set table {{0.1 0.2} {0.3 0.4}}
    dict create index_1 {0.01 0.1} index_2 {0.001 0.01} tables [dict create cell_rise $table \
        cell_fall $table rise_transition $table fall_transition $table]
}
