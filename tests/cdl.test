package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory cdl_build[pid]]
set kit_cdl [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]
set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

proc case {name} {
    file join $::cases $name
}

proc small {{cell small_inv}} {
    soloseed::read_cdl_subckt [case cdl_small.cdl] $cell
}

# fields of the instance line that starts with name
proc instance {subckt name} {
    foreach line [split [dict get $subckt text] \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc garbled {cell} {
    soloseed::read_cdl_subckt [case cdl_garbled.cdl] $cell
}

# conversion
test cdl-text {the small inverter in ngspice form} -body {
    dict get [small] text
} -result {.subckt small_inv A VGND VNB VPB VPWR Y
XMI1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMI2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=2 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52 nrd=0.1 nrs=0.1
.ends}

test cdl-multiplier {m=4 is kept on the instance} -body {
    lsearch -inline [instance [small] XMI1] m=*
} -result m=4

test cdl-mult {mult is kept as written} -body {
    lsearch -inline [instance [small] XMI2] mult=*
} -result mult=2

test cdl-continuation {parameters on continuation lines survive} -body {
    list [lsearch -inline [instance [small] XMI1] sd=*] [lsearch -inline [instance [small] XMI2] nrs=*]
} -result {sd=0.28 nrs=0.1}

test cdl-dropped {topography, area and perim are dropped} -body {
    regexp -all {topography|area|perim} [dict get [small] text]
} -result 0

test cdl-model-prefix {the prefix is added once} -body {
    list [lindex [instance [small] XMI1] 5] [lindex [instance [small] XMI2] 5]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

test cdl-ports {ports in the order of the .subckt line} -body {
    dict get [small] ports
} -result {A VGND VNB VPB VPWR Y}

test cdl-unused-port {a port that no device touches is kept} -body {
    list [dict get [small small_inv_2] ports] [lindex [split [dict get [small small_inv_2] text] \n] end]
} -result {{A VGND VNB VPB VPWR Y UNUSED} .ends}

test cdl-comment {comment and pin-info lines are ignored} -body {
    set text [dict get [small] text]
    list [llength [split $text \n]] [string first * $text] [string first PININFO $text]
} -result {4 -1 -1}

test cdl-source {the source is the path read} -body {
    dict get [small] source
} -result [case cdl_small.cdl]

# garbled input
test cdl-no-equals {a parameter without = fails} -body {
    garbled no_equals
} -returnCodes error -match glob -result "[case cdl_garbled.cdl]:2: parameter 'w' is not key=value in 'MI1 *'"

test cdl-word-value {a value that is not a number fails} -body {
    garbled word_value
} -returnCodes error -match glob -result "[case cdl_garbled.cdl]:6: parameter w has value 'wide', not a number, in 'MI1 *'"

test cdl-short-line {an M line of fewer than six fields fails} -body {
    garbled short_line
} -returnCodes error -result "[case cdl_garbled.cdl]:10: 'MI1 Y A VGND nfet_01v8' lacks a name, four nodes and a model"

test cdl-element-letter {a device other than a MOSFET fails} -body {
    garbled resistor
} -returnCodes error -result "[case cdl_garbled.cdl]:14: 'rI1 A Y sky130_fd_pr__res_generic_po' is not a MOSFET line"

test cdl-unknown-key {an unknown parameter fails} -body {
    garbled unknown_key
} -returnCodes error -match glob -result "[case cdl_garbled.cdl]:18: unknown parameter 'delvto' in 'MI1 *'"

test cdl-no-ends {a subcircuit without .ends fails} -body {
    garbled no_ends
} -returnCodes error -result "[case cdl_garbled.cdl]:21: no .ends after '.SUBCKT no_ends A Y VGND VNB'"

test cdl-missing {an absent subcircuit fails} -body {
    small small_nand
} -returnCodes error -result "[case cdl_small.cdl]: no subcircuit small_nand"

test cdl-exact-name {the name matches exactly, neither by case nor by prefix} -body {
    list [catch {small Small_Inv}] [catch {small small}] [dict get [small small_inv_2] ports]
} -result {1 1 {A VGND VNB VPB VPWR Y UNUSED}}

# kit cell
test cdl-kit-shifter {the kit's level shifter reads with its ports and ten devices} -body {
    set subckt [soloseed::read_cdl_subckt $kit_cdl $shifter]
    set lines [lrange [split [dict get $subckt text] \n] 1 end-1]
    list [dict get $subckt ports] [llength $lines] [llength [lsearch -all -not -glob $lines {XM* sky130_fd_pr__*}]]
} -result {{A LOWLVPWR VGND VNB VPB VPWR X} 10 0}

# A is held low, then high, with the output on the 1.8 V rail
# output levels of the shifter at A = 0 V and A = 1.2 V, with LOWLVPWR at 1.2 V
proc shifter_levels {subckt name} {
    set deck [join [list "* $::shifter from the kit" ".lib \"$::models\" tt" [dict get $subckt text] \
        "X1 [dict get $subckt ports] $::shifter" \
        "vlow LOWLVPWR 0 1.2" "vpwr VPWR 0 1.8" "vpb VPB 0 1.8" "vgnd VGND 0 0" "vnb VNB 0 0" "va A 0 0" \
        .control op "print v(X)" "alter va dc=1.2" op "print v(X)" .endc .end] \n]
    set folder [file join $::build $name]
    soloseed::session::prepare $folder $deck
    set result [dict get [soloseed::session::run_all [list [list $name $folder]] 1] $name]
    set levels [regexp -all -inline -line {^v\(x\) = (\S+)} [dict get $result log]]
    list [dict get $result exit] [lmap {-> level} $levels {set level}]
}

test cdl-kit-shifter-ngspice {ngspice solves the converted shifter at both input levels} -body {
    lassign [shifter_levels [soloseed::read_cdl_subckt $kit_cdl $shifter] cdl] exit levels
    lassign $levels low high
    list $exit [llength $levels] [expr {$low < 0.1}] [expr {$high > 1.7}]
} -result {0 2 1 1}

# the reason the cell is simulated from the CDL: X settles at neither rail, 10% of VPWR away at least
test kit-spice-shifter-stuck {the kit SPICE of the shifter pulls X neither low nor high} -body {
    lassign [shifter_levels [soloseed::read_subckt $kit_spice $shifter] spice] exit levels
    lassign $levels low high
    puts "kit SPICE of $shifter: X is $low V with A at 0 V and $high V with A at 1.2 V"
    list $exit [llength $levels] [expr {$low > 0.18}] [expr {$high < 1.62}]
} -result {0 2 1 1}

cleanupTests
