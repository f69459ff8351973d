parameters jobs corner sample library

source [file join $root flows corner.tcl]

# When SHORT falls, the bleeder's five series NMOS couple their inner nodes down to about -0.4 V, and
# those recover over microseconds (still -0.17 V at 2 us) while SHORT goes on drawing charge: its fall
# capacitance is 1.660 fF over the window, 1.691 fF over 5 ns and about 1.78 fF over 2 us, in throwaway runs
# of this check's deck. The tail falls as about 1/t, so no window leaves less than 1% of the charge to flow.
# The edge leaves 1.36% of its charge at tt_025C_1v80 and 1.30% at ss_150C_1v60; the extracted netlist's
# wiring adds charge that settles, and at tt_025C_1v80_extracted it leaves 0.96%, so it is not listed there.
set listed_unsettled {}
if {$corner in {tt_025C_1v80 ss_150C_1v60}} {
    set listed_unsettled {
        {sky130_fd_sc_hd__lpflow_bleeder_1 SHORT fall "the inner nodes of the NMOS stack recover over microseconds after SHORT falls, and the charge with them"}
    }
}

check_capacitance $library -jobs $jobs -build [file join $root build] -listed_unsettled $listed_unsettled
