# the kit's own header, with a model library that is an empty tt section, so that a session of B-source
# cells starts at once instead of reading the kit's models for about 7 s
proc standin_kit {folder} {
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    set header [file join [soloseed::kit_get lib] sky130_fd_sc_hd__tt_025C_1v80.lib]
    file mkdir [file join $folder nokit libs.ref sky130_fd_sc_hd]
    soloseed::write_text [file join $folder nokit libs.tech combined sky130.lib.spice] ".lib tt\n.endl tt\n"
    soloseed::set_kit nokit -library sky130_fd_sc_hd -root $folder
    soloseed::read_liberty_header $header
}

proc setup_standin {build rails} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::results {}
    standin_kit [file join $build kits]
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_refinement -offset_share 0.1 -offset_run test
    soloseed::set_corner test_corner -process tt -temp 25 -rails $rails
}

# VPB is the n-well of VOUT at a voltage of its own. VPWR is set only because write_liberty takes the
# nominal voltage from it.
proc define_stage {build} {
    setup_standin $build {VIN 1.2 VOUT 1.8 VGND 0 VPB 1.5 VPWR 1.8}
    soloseed::define_cell power_stage -netlist [file join $::cases power_stage.spice] -area 1 -footprint power_stage \
        -pg_pins {{VIN primary_power} {VOUT primary_power VOUT VPB} {VGND primary_ground} {VPB nwell}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc power_stage -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

# characterised and written to stage.lib in the build folder
proc stage_library {build} {
    define_stage $build
    soloseed::run_char -jobs 2 -build $build
    set path [file join $build stage.lib]
    soloseed::write_liberty $path
    return $path
}

proc define_latch {build storage} {
    setup_standin $build {VPWR 1.8 VGND 0}
    soloseed::define_cell power_latch -netlist [file join $::cases power_latch.spice] -area 1 -footprint power_latch \
        -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
        -pins {{D input VPWR VGND} {SLEEP_B input VPWR VGND} {Q output VPWR VGND}} -functions {Q IQ} \
        -latch [concat {state IQ state_n IQ_N data_in D enable SLEEP_B} $storage]
}

# a copy of a written library with text replaced, each old text found exactly once
proc planted {path name map} {
    set text [soloseed::read_text $path]
    foreach {old new} $map {
        if {[llength [regexp -all -inline -indices ***=$old $text]] != 1} {
            error "planted: '$old' is not in $path exactly once"
        }
    }
    set copy [file join [file dirname $path] $name.lib]
    soloseed::write_text $copy [string map $map $text]
    return $copy
}
