package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory power_build[pid]]
set small [file join $cases power_small.lib]
set shifter [file join $cases power_shifter.lib]
set bleeder [file join $cases power_bleeder_decap.lib]

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

proc hand_of {path cell} {
    soloseed::power_sta::hand [soloseed::liberty::read_library $path] $cell
}

# a copy of a case library with text replaced, in the build folder
proc variant {path name map} {
    set copy [file join $::build $name.lib]
    soloseed::write_text $copy [string map $map [soloseed::read_text $path]]
    return $copy
}

# hand sums of the case libraries at the middle grid point (slew 0.1 ns, load 0.01 pF). A and D
# toggle 0.02 times per ns at duty 0.3, SLEEP 0.002 times at 0.2 and SLEEP_B 0.002 times at 0.8.
# Energy in pJ times toggles per ns gives mW, and leakage is in nW
test hand-kapwr {the KAPWR groups, a backup_power pin, leave the leakage} -body {
    set hand [hand_of $small kapwr_buf]
    set internal [expr {0.02 * ((0.0153 + 0.0047) / 2 + (0.00067 + 0.00058) / 2) * 1e-3}]
    set leakage [expr {(0.0105 * 0.7 + 0.0142 * 0.3 + 0.0151 * (1 - 1.0)) * 1e-9}]
    set switching [expr {0.5 * 0.01e-12 * 1.6 * 1.6 * 0.02e9}]
    list [near [dict get $hand internal] $internal] [near [dict get $hand leakage] $leakage] \
        [near [dict get $hand switching] $switching] [dict get $hand point]
} -result {1 1 1 {slew {A 0.1} load {X 0.01}}}

test hand-isolation {output groups by Boolean difference, input groups by their when} -body {
    set hand [hand_of $small iso_buf]
    set output [expr {0.02 * 0.8 * (0.0146 + 0.0062) / 2 + 0.002 * 0.3 * (0.0174 + 0.0076) / 2}]
    set inputs [expr {0.02 * 0.2 * (0.00036 + 0.00029) / 2 + 0.002 * 0.7 * (0.00131 + 0.00101) / 2}]
    set leakage [expr {(0.0213 * 0.56 + 0.0187 * 0.14 + 0.0352 * 0.24 + 0.0166 * 0.06) * 1e-9}]
    set switching [expr {0.5 * 0.01e-12 * 1.8 * 1.8 * (0.02 * 0.8 + 0.002 * 0.3) * 1e9}]
    list [near [dict get $hand internal] [expr {($output + $inputs) * 1e-3}]] [near [dict get $hand leakage] $leakage] \
        [near [dict get $hand switching] $switching]
} -result {1 1 1}

test hand-latch {Q at the data's density times the enable's duty, its states taken as independent of D} -body {
    set hand [hand_of $small iso_latch]
    set density [expr {0.02 * 0.8}]
    set data_weight [expr {0.02 * 0.8}]
    set enable_weight [expr {0.002 * 0.5}]
    set output [expr {$density * ($data_weight * (0.0194 + 0.0102) / 2 + $enable_weight * (0.0224 + 0.0128) / 2)
        / ($data_weight + $enable_weight)}]
    set inputs [expr {0.02 * 0.2 * (0.00077 + 0.00068) / 2 + 0.002 * 0.09 * (0.00224 + 0.00196) / 2
        + 0.002 * 0.49 * (0.00219 + 0.00183) / 2}]
    set states [expr {0.7 * 0.2 * 0.7 + 0.7 * 0.2 * 0.3 + 0.7 * 0.8 * 0.7 + 0.3 * 0.2 * 0.7 + 0.3 * 0.2 * 0.3 + 0.3 * 0.8 * 0.3}]
    set leakage [expr {(0.0412 * 0.098 + 0.0388 * 0.042 + 0.0455 * 0.392 + 0.0367 * 0.042 + 0.0429 * 0.018
        + 0.0471 * 0.072 + 0.0420333 * (1 - $states)) * 1e-9}]
    list [near [dict get $hand internal] [expr {($output + $inputs) * 1e-3}]] [near [dict get $hand leakage] $leakage] \
        [near [dict get $hand switching] [expr {0.5 * 0.01e-12 * 1.8 * 1.8 * $density * 1e9}]] [format %.3f $states]
} -result {1 1 1 0.664}

test hand-shifter {both primary_power pins count} -body {
    set hand [hand_of $shifter shifter]
    set internal [expr {0.02 * ((0.0016 + 0.00115) / 2 + (0.0288 + 0.0144) / 2) * 1e-3}]
    set leakage [expr {(0.0037 * 0.7 + 0.0011 * 0.3 + 0.0192 * 0.7 + 0.0264 * 0.3) * 1e-9}]
    list [near [dict get $hand internal] $internal] [near [dict get $hand leakage] $leakage]
} -result {1 1}

test hand-no-leakage-groups {with every group on an nwell pin, cell_leakage_power counts alone} -body {
    set facts [dict get [soloseed::liberty::read_library $shifter] cells shifter]
    dict set facts leakage [lmap group [dict get $facts leakage] {dict set group related_pg_pin VPB}]
    soloseed::power_sta::leakage shifter $facts {A {0.02 0.3}}
} -result 0.0252

test hand-unread-leakage {a leakage group without a related_pg_pin fails} -body {
    hand_of [variant $shifter no_pg_pin [list "when : \"A\";\n            related_pg_pin : \"VPWR\";" {when : "A";}]] shifter
} -returnCodes error -match glob -result "shifter: a leakage_power group (line *) lacks a related_pg_pin"

test hand-off-grid {tables that share no grid point fail} -body {
    set table {index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0012000}
    set moved [string map {"0.0100000, 0.1000000, 1.0000000" "0.0200000, 0.2000000, 2.0000000"} $table]
    hand_of [variant $shifter off_grid [list $table $moved]] shifter
} -returnCodes error -result "shifter: the power tables of A share no slew grid point"

# SHORT of the bleeder toggles 0.02 times per ns at duty 0.3, so its two states weigh 0.3 and 0.7
test hand-bleeder {an input group without a when counts at the density alone, the leakage by state} -body {
    set hand [hand_of $bleeder bleeder]
    set internal [expr {0.02 * (-0.0048 + 0.0016) / 2 * 1e-3}]
    set leakage [expr {(94.6 * 0.3 + 0.0004 * 0.7) * 1e-9}]
    list [near [dict get $hand internal] $internal] [near [dict get $hand leakage] $leakage] \
        [dict get $hand switching] [dict get $hand point] [dict get $hand zeros]
} -result {1 1 0.0 {slew {SHORT 0.1} load {}} {}}

test hand-no-pins {a cell without pins draws its primary_power group without a when, in place of cell_leakage_power} -body {
    set hand [hand_of $bleeder decap]
    list [near [dict get $hand leakage] 0.0044e-9] [dict get $hand internal] [dict get $hand point] \
        [dict get $hand zeros] [dict get [hand_of $bleeder decap_zero] zeros]
} -result {1 0.0 {slew {} load {}} internal {internal leakage total}}

test hand-two-constants {two leakage groups without a when on one pin fail} -body {
    hand_of [variant $bleeder two_constants {{related_pg_pin : "KAPWR";} {related_pg_pin : "VPWR";}}] decap
} -returnCodes error -match glob -result {decap: a second leakage_power group on VPWR without a when (line *)}

test hand-leakage-no-value {a leakage group without its value fails} -body {
    hand_of [variant $bleeder no_value {{value : 94.6000000;} {}}] bleeder
} -returnCodes error -match glob -result {*no_value.lib:*: leakage_power has value '', not a number}

test hand-input-no-table {an input group without its fall_power table fails} -body {
    set table {fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0009000, 0.0016000, 0.0052000");
                }}
    hand_of [variant $bleeder no_table [list $table {}]] bleeder
} -returnCodes error -match glob -result {bleeder: an internal_power group (line *) has no fall_power table}

# liberty expressions
test expression-precedence {inversion, then xor, then and, then or, with a space as and} -body {
    lmap text {"A B" "A'" "!A|B&C" "A^B&C" "!(A+B)" "(A&!SLEEP)"} {soloseed::power_sta::parse_expression $text}
} -result {{and {var A} {var B}} {not {var A}} {or {not {var A}} {and {var B} {var C}}} {and {xor {var A} {var B}} {var C}} {not {or {var A} {var B}}} {and {var A} {not {var SLEEP}}}}

test expression-probability {independent duties and the Boolean difference} -body {
    set tree [soloseed::power_sta::parse_expression "A&!SLEEP"]
    list [format %.4f [soloseed::power_sta::probability $tree {A 0.3 SLEEP 0.2}]] \
        [format %.4f [soloseed::power_sta::sensitised $tree SLEEP {A 0.3 SLEEP 0.2}]] \
        [format %.4f [soloseed::power_sta::sensitised $tree A {A 0.3 SLEEP 0.2}]]
} -result {0.2400 0.3000 0.8000}

test expression-garbled {an expression cut short fails} -body {
    soloseed::power_sta::parse_expression "A&"
} -returnCodes error -result {expression 'A&': expected a name, got ''}

# the judge, on hand sums and rows that differ in one figure
proc judged {figure factor} {
    set hand [dict create internal 2.0e-7 switching 2.5e-7 leakage 1.5e-11 total 4.500150e-7]
    set row $hand
    dict set row $figure [expr {[dict get $hand $figure] * $factor}]
    soloseed::power_sta::judge [dict create kapwr_buf $hand] [dict create u_kapwr_buf $row]
}

test judge-past-high {just over 1% high fails, in each figure} -body {
    lmap figure {internal leakage total} {llength [judged $figure 1.0101]}
} -result {1 1 1}

test judge-past-low {just over 1% low fails, in each figure} -body {
    lmap figure {internal leakage total} {llength [judged $figure 0.9899]}
} -result {1 1 1}

test judge-inside {just inside 1% either way passes} -body {
    lmap factor {1.0099 0.9901} {
        lmap figure {internal leakage total} {llength [judged $figure $factor]}
    }
} -result {{0 0 0} {0 0 0}}

test judge-names-figure {a miss names cell, figure and both values} -body {
    judged leakage 1.02
} -result {{kapwr_buf: leakage power 1.53e-11 W in report_power, 1.5e-11 W by hand (+2.000%, beyond 1%)}}

test judge-zero {a hand sum of zero is a miss, not a pass} -body {
    soloseed::power_sta::judge [dict create iso_buf {internal 0.0 switching 0.0 leakage 1e-11 total 1e-11 zeros {}}] \
        [dict create u_iso_buf {internal 0.0 switching 0.0 leakage 1e-11 total 1e-11}]
} -result {{iso_buf: the hand sum of internal power is zero, so there is nothing to compare}}

test judge-library-zero {figures the library gives as zero pass against zero alone} -body {
    set hand {internal 0.0 switching 0.0 leakage 0.0 total 0.0 zeros {internal leakage total}}
    lmap leakage {0.0 2e-12} {
        soloseed::power_sta::judge [dict create decap $hand] \
            [dict create u_decap [dict create internal 0.0 switching 0.0 leakage $leakage total $leakage]]
    }
} -result {{} {{decap: leakage power 2e-12 W in report_power, where the library gives none} {decap: total power 2e-12 W in report_power, where the library gives none}}}

# report_power as OpenSTA 3.1 prints it
set report_text {       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 2.44683122e-07 2.59199993e-07 4.33311824e-11 5.03926458e-07 u_iso_latch
 2.12499998e-07 2.55999993e-07 1.16099994e-11 4.68511587e-07 u_kapwr_buf
}

test report-rows {every row read by instance} -body {
    set rows [soloseed::power_sta::read_report $report_text report.txt]
    list [dict keys $rows] [dict get $rows u_kapwr_buf leakage]
} -result {{u_iso_latch u_kapwr_buf} 1.16099994e-11}

test report-missing-instance {an instance without a row is a miss} -body {
    set rows [soloseed::power_sta::read_report $report_text report.txt]
    soloseed::power_sta::judge [dict create iso_latch [dict get $rows u_iso_latch] kapwr_buf [dict get $rows u_kapwr_buf] \
        iso_buf [dict get $rows u_kapwr_buf]] $rows
} -result {{iso_buf: report_power has no row for u_iso_buf}}

test report-extra-instance {a row for an instance the netlist lacks is a miss} -body {
    set rows [soloseed::power_sta::read_report $report_text report.txt]
    lindex [soloseed::power_sta::judge {} $rows] 0
} -result {report_power has a row for u_iso_latch, which the netlist does not hold}

test report-garbled {a row with a figure missing fails} -body {
    soloseed::power_sta::read_report [string map {"1.16099994e-11 " ""} $report_text] report.txt
} -returnCodes error -result {report.txt: report_power line not read: '2.12499998e-07 2.55999993e-07 4.68511587e-07 u_kapwr_buf'}

test report-garbled-number {a row with a word for a figure fails} -body {
    soloseed::power_sta::read_report [string map {"1.16099994e-11" "-nan"} $report_text] report.txt
} -returnCodes error -match glob -result {report.txt: report_power line not read: *u_kapwr_buf'}

test report-no-table {text without the table fails} -body {
    soloseed::power_sta::read_report "Error: no design\n" report.txt
} -returnCodes error -result {report.txt: no report_power table}

# OpenSTA
test check-small {report_power of the three cells within 1% of the hand sums} -body {
    set result [soloseed::power_sta::check $small -build $build]
    list [dict keys $result] [file exists [file join $build power sta power_small report.txt]] \
        [dict get $result iso_latch instance]
} -output {*iso_latch*within 1% of the hand sums*} -match glob -result {{kapwr_buf iso_buf iso_latch} 1 u_iso_latch}

test check-shifter {both primary_power pins of a level shifter} -body {
    dict keys [soloseed::power_sta::check $shifter -build $build]
} -output {*shifter*} -match glob -result shifter

test check-bleeder-decap {the bleeder and cells without pins, each an instance with no connection} -body {
    set result [soloseed::power_sta::check $bleeder -build $build]
    set design [soloseed::read_text [file join $build power sta power_bleeder_decap design.v]]
    list [dict keys $result] [string match "*    decap u_decap ();*" $design] \
        [dict get $result decap_zero reported leakage]
} -output {*within 1% of the hand sums*} -match glob -result {{bleeder decap decap_zero} 1 0.0}

test check-kapwr-primary {KAPWR relabelled primary_power counts in full on both sides} -body {
    set path [variant $small kapwr_primary {"pg_type : backup_power;" "pg_type : primary_power;"
        "library (\"power_small\")" "library (\"power_kapwr_primary\")"}]
    set result [soloseed::power_sta::check $path -build $build]
    expr {[dict get $result kapwr_buf hand leakage] > 1.2e-11}
} -output {*} -match glob -result 1

test check-backup-counted {a hand sum that keeps the backup_power groups misses OpenSTA by a fifth} -setup {
    rename soloseed::power_sta::leakage soloseed::power_sta::measured_leakage
    proc soloseed::power_sta::leakage {cell facts activity} {
        set relabelled [dict map {pin pin_facts} [dict get $facts pg_pins] {dict replace $pin_facts pg_type primary_power}]
        soloseed::power_sta::measured_leakage $cell [dict replace $facts pg_pins $relabelled] $activity
    }
} -body {
    catch {soloseed::power_sta::check $small -build $build} message
    set message
} -cleanup {
    rename soloseed::power_sta::leakage {}
    rename soloseed::power_sta::measured_leakage soloseed::power_sta::leakage
} -output {*} -errorOutput {*kapwr_buf: leakage power *beyond 1%*} -match glob \
    -result "power_sta: 1 miss(es) in $small (see *report.txt)"

test check-latch-regimes {Q just below and just above half the enable's density} -setup {
    set saved $soloseed::power_sta::activities
} -body {
    set densities {}
    foreach data {0.0009 0.0011} {
        set soloseed::power_sta::activities [dict create SLEEP {0.002 0.2} SLEEP_B {0.002 0.8} D [list $data 0.3]]
        set result [soloseed::power_sta::check $small -build $build]
        lappend densities [format %.5f [lindex [dict get [hand_of $small iso_latch] activity Q] 0]]
    }
    set densities
} -cleanup {
    set soloseed::power_sta::activities $saved
} -output {*} -match glob -result {0.00090 0.00088}

test check-density-cap {a density near one over the slowest slew fails} -setup {
    set saved $soloseed::power_sta::activities
    set soloseed::power_sta::activities {A {0.7 0.3}}
} -body {
    hand_of $small kapwr_buf
} -cleanup {
    set soloseed::power_sta::activities $saved
} -returnCodes error -result {kapwr_buf: density 0.7 per ns at A comes near one over the slowest slew of 0.83 ns}

test check-no-sta {no sta on PATH fails the check} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    soloseed::power_sta::check $small -build $build
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {power_sta: OpenSTA (sta) is not on PATH}

test check-garbled-library {a garbled power table fails before OpenSTA runs} -body {
    soloseed::power_sta::check [file join $cases power_garbled.lib] -build $build
} -returnCodes error -match glob -result {*power_garbled.lib:148: a row of table rise_power*}

# the design report
test report-design {report_power of a design prints its Total row} -body {
    soloseed::power_sta::check $small -build $build
    set total [soloseed::power_sta::report [file join $build power sta power_small design.v] [list $small] \
        soloseed_power_top -build $build -name small]
    list [expr {[dict get $total total] > 0}] [file exists [file join $build power report small report.txt]]
} -output {*Total*} -match glob -result {1 1}

test report-design-bad-top {OpenSTA failing on the design fails the report} -body {
    soloseed::power_sta::report [file join $build power sta power_small design.v] [list $small] no_such_top \
        -build $build -name bad_top
} -returnCodes error -match glob -result {OpenSTA failed on power *}

test report-no-total {a report without its Total row fails} -body {
    soloseed::power_sta::read_total "Group  Internal  Switching  Leakage  Total\n" report.txt
} -returnCodes error -result {report.txt: report_power prints no Total row}

cleanupTests
