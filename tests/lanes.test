package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [makeDirectory lanes_build[pid]]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# seeds split and subsets
test ranges-even {seeds split into contiguous ranges, the first ones a seed longer} -body {
    soloseed::lanes::ranges {1 2 3 4 5 6 7} 3
} -result {{1 2 3} {4 5} {6 7}}

test ranges-one {one lane takes every seed} -body {
    soloseed::lanes::ranges {5 6 7} 1
} -result {{5 6 7}}

test subset-seven {first, middle and last index values} -body {
    soloseed::lanes::subset {0.01 0.02 0.05 0.12 0.28 0.65 1.5}
} -result {0.01 0.12 1.5}

test subset-two {a two-value index gives its two values} -body {
    soloseed::lanes::subset {0.01 1.5}
} -result {0.01 1.5}

# device multiplicity
test expand-four {m=4 stands as four instances of m=1, and m=1 and no m are kept} -body {
    soloseed::lanes::expand_multiplicity "XMI5 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1\nXMI2 a b c d sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79\nX0 a b c d sky130_fd_pr__nfet_01v8 w=650000u"
} -result "XMI5_1 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
XMI5_2 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
XMI5_3 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
XMI5_4 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
XMI2 a b c d sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79
X0 a b c d sky130_fd_pr__nfet_01v8 w=650000u"

test seed-zero {a lane deck never passes seed 0 to setseed} -body {
    soloseed::lanes::deck_text cell lane1 {0 1} 1 {}
} -returnCodes error -result {cell: seed 0 is refused by setseed and stands for the nominal sample only}

# the drain current of one m=4 device against four m=1 devices, over the same seeds in one process
proc currents {name device} {
    set lines [list "* multiplicity $name" ".lib \"$::models\" tt_mm" "vd d 0 0.9" "vg g 0 0.9" "$device" .control]
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend lines "setseed $seed" reset op "echo CURRENT seed=$seed value=\$&i(vd)" "destroy all"
    }
    lappend lines quit .endc .end
    set folder [file join $::build $name]
    soloseed::session::prepare $folder [join $lines \n]
    set run [dict get [soloseed::session::run_all [list [list $name $folder]] 1] $name]
    lmap {-> value} [regexp -all -inline -line {^CURRENT seed=\d+ value=(\S+)} [dict get $run log]] {set value}
}

test multiplicity-sigma {four instances of m=1 give half the relative sigma of one m=4 instance} -body {
    set device "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1"
    set single [currents single $device]
    set expanded [currents expanded [soloseed::lanes::expand_multiplicity $device]]
    set ratio [expr {[sigma $single] / [sigma $expanded]}]
    puts "sigma of the drain current over 40 seeds: one m=4 instance [sigma $single] A, four m=1 instances [sigma $expanded] A, ratio $ratio"
    list [llength $single] [llength $expanded] [expr {$ratio > 1.4 && $ratio < 2.8}]
} -result {40 40 1}

cleanupTests
