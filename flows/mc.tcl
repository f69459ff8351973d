parameters jobs corner sample cells library mc_cells samples first_seed

source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]

if {![info exists mc_cells]} {
    set mc_cells $cells
}
if {![info exists samples]} {
    set samples 100
}
if {![info exists first_seed]} {
    set first_seed 1
}
set build [file join $root build]

# the nominal results again, from the cache, give the points and the library's values
run_char -cells $mc_cells -jobs $jobs -build $build
# the bleeder and the decaps have no timing arc, so the whole library's lanes leave them out
if {$mc_cells eq ""} {
    foreach cell $::soloseed::cell_order {
        if {[llength [soloseed::cell_get $cell arcs]]} {
            lappend mc_cells $cell
        } else {
            puts "soloseed: mismatch lanes leave out $cell, which has no timing arc"
        }
    }
}
run_mc -cells $mc_cells -samples $samples -jobs $jobs -first_seed $first_seed -build $build

set sigmas {}
foreach cell $mc_cells {
    set folder [file join $build mc $corner $cell]
    write_mc_report [file join $folder report.txt] -run $folder
    set sigmas [dict merge $sigmas [soloseed::stats::sigma_tables [soloseed::stats::read_samples [file join $folder samples.csv]] $cell]]
}
set lvf [file join [file dirname $library] [file rootname [file tail $library]]_lvf.lib]
write_sigma_liberty $library $lvf $sigmas

# one path in OpenSTA's POCV mode shows the sigma of lpflow_lsbuf_lh_hl_isowell_tap_1
puts [soloseed::stats::sta_pocv $lvf [file join $root sta pocv_tap.v] pocv_tap in out -slew 0.1 -load 0.005 \
    -folder [file join $build mc $corner pocv]]
