package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require soloseed

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    file join $::cases $name
}

proc rows {args} {
    set number 0
    lmap key $args {list $key {not built yet} [incr number]}
}

# accuracy rows
test accuracy-arcs {arcs rows of any configuration are accuracy rows} -body {
    llength [soloseed::pending::accuracy_rows [rows soloseed:arcs:X dualrail:arcs:Y]]
} -result 2

test accuracy-reference {the reference row is an accuracy row} -body {
    llength [soloseed::pending::accuracy_rows [rows soloseed:reference]]
} -result 1

test accuracy-not-liberty {a missing cell in the library is no accuracy row} -body {
    soloseed::pending::accuracy_rows [rows soloseed:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/present]
} -result {}

test accuracy-timed-paths {the project's own accuracy gates are accuracy rows} -body {
    llength [soloseed::pending::accuracy_rows [rows plan:timed_paths plan:refined_values plan:pin_capacitance \
        plan:reproduction plan:sigma_agreement]]
} -result 5

test accuracy-not-yosys {a mapping step not built yet is no accuracy row} -body {
    soloseed::pending::accuracy_rows [rows plan:yosys_latch_dfflibmap]
} -result {}

test accuracy-from-file {the accuracy rows of a file, with their lines} -body {
    lmap row [soloseed::pending::accuracy_rows [soloseed::pending::read_rows [case pending_accuracy]]] {
        list {*}[lrange [split [lindex $row 0] :] 0 1] [lindex $row 2]
    }
} -result {{soloseed arcs 2} {plan timed_paths 3} {soloseed reference 4} {dualrail arcs 5}}

# reading rows
test rows-no-reason {a row with no reason names file and line} -body {
    soloseed::pending::read_rows [case pending_no_reason]
} -returnCodes error -result "[case pending_no_reason]:3: a row is a key and a reason: 'plan:timed_paths'"

test rows-missing {a missing file fails} -body {
    soloseed::pending::read_rows [case pending_absent]
} -returnCodes error -result "[case pending_absent]: no pending list"

# check_pending
test check-clean {a clean list gives its row count} -body {
    soloseed::check_pending [case pending_clean]
} -result 3 -match glob -output "soloseed: [case pending_clean] holds 3 row(s):*plan:mismatch_lanes*"

test check-accuracy {an accuracy row on the list fails naming its line} -body {
    soloseed::check_pending [case pending_accuracy]
} -returnCodes error -result {4 accuracy gate(s) on the pending list} -match glob -output * \
    -errorOutput "*[case pending_accuracy]:2: soloseed:arcs:*[case pending_accuracy]:3: plan:timed_paths *[case pending_accuracy]:4: soloseed:reference *[case pending_accuracy]:5: dualrail:arcs:*"

test check-missing {check_pending on a missing file fails} -body {
    soloseed::check_pending [case pending_absent]
} -returnCodes error -result "[case pending_absent]: no pending list"


# 'tool:' rows on constraint items
proc tool_row {key reason} {
    list $key $reason 1
}

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_1v80

test tool-setup {a 'tool:' row on a setup, hold or pulse-width item is accepted} -body {
    lmap kind {setup hold pulse} {
        soloseed::pending::accuracy_rows [list [tool_row soloseed:arcs:$latch/$kind/D/rise "tool: edge of function at 2 ps"]]
    }
} -result {{} {} {}}

test tool-delay {a 'tool:' row on a delay or slew item is refused} -body {
    llength [soloseed::pending::accuracy_rows [list [tool_row soloseed:arcs:$latch/delay/D-Q/rise "tool: seen"] \
        [tool_row soloseed:arcs:$latch/slew/D-Q/fall "tool: seen"]]]
} -result 2

test tool-reason {a setup row whose reason does not start with 'tool:' is refused} -body {
    llength [soloseed::pending::accuracy_rows [list [tool_row soloseed:arcs:$latch/setup/D/rise "edge of function at 2 ps"] \
        [tool_row soloseed:arcs:$latch/setup/D/rise "see tool: below"]]]
} -result 2

test tool-whole-check {a 'tool:' row on the whole arcs check is refused} -body {
    llength [soloseed::pending::accuracy_rows [list [tool_row soloseed:arcs "tool: seen"]]]
} -result 1

test tool-setup-delay {an item that names both a constraint and a delay is refused} -body {
    llength [soloseed::pending::accuracy_rows [list [tool_row soloseed:arcs:$latch/setup/delay "tool: seen"]]]
} -result 1

test tool-reference {a 'tool:' row on the reference check is refused} -body {
    llength [soloseed::pending::accuracy_rows [list [tool_row soloseed:reference:setup "tool: seen"]]]
} -result 1

cleanupTests
