lassign $argv root build cells
lappend auto_path [file join $root lib]
package require soloseed

soloseed::set_kit sky130A -library sky130_fd_sc_hd
soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
soloseed::read_limits [file join $root signoff soloseed.limits.toml]
soloseed::set_refinement -passes 2 -offset_share 0.1 -offset_run test

set netlist [file join $root tests cases rc_stage.spice]
foreach cell {rc_stage rc_slow} {
    soloseed::define_cell $cell -netlist $netlist -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc $cell -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

# the wide grid needs a second pass and still misses after it
soloseed::define_cell iso_good -netlist $netlist -area 1 \
    -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
    -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"} \
    -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 1}
soloseed::define_arc iso_good -from A -to X -sense positive_unate -when {SLEEP 0} -index_1 {0.01 1.5} -index_2 {0.0005 0.2}

soloseed::set_corner test_corner -process tt -temp 25 -rails {VIN 1.2 VOUT 1.8 VPWR 1.8 VGND 0}
set code [catch {soloseed::run_char -cells $cells -jobs 3 -build $build} message]
puts "run_char returned $code: $message"
