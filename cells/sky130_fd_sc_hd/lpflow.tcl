# isolation, clamp 1 while SLEEP is high
define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A) | (SLEEP)"} \
    -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 1}
define_arc sky130_fd_sc_hd__lpflow_inputiso1p_1 -from A -to X -sense positive_unate -when {SLEEP 0}
define_arc sky130_fd_sc_hd__lpflow_inputiso1p_1 -from SLEEP -to X -sense positive_unate -when {A 0}

# isolation, clamp 0 while SLEEP is high; its kit grid reaches 0.42 pF, so the window follows its drive
define_cell sky130_fd_sc_hd__lpflow_isobufsrc_8 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A&!SLEEP)"} \
    -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 0} \
    -drive_kohm 2
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8 -from A -to X -sense positive_unate -when {SLEEP 0}
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8 -from SLEEP -to X -sense negative_unate -when {A 1}

# isolation latch, transparent while SLEEP_B is high and holding Q while it is low; a_629_21# follows the
# stored value and a_476_47# its complement, in the kit netlist and in the extracted one
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{D input VPWR VGND} {SLEEP_B input VPWR VGND} {Q output VPWR VGND}} \
    -functions {Q "IQ"} \
    -latch {state IQ state_n IQ_N data_in D enable SLEEP_B storage {a_629_21# a_476_47#}} \
    -isolation {enable SLEEP_B enable_state 0 condition "!SLEEP_B" data D output Q clamp latch}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -from D -to Q -sense positive_unate -when {SLEEP_B 1}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -from SLEEP_B -to Q -sense non_unate -type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -from SLEEP_B -to D -type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -from SLEEP_B -to D -type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -from SLEEP_B -to SLEEP_B -type min_pulse_width

# always-on clock buffer, powered from KAPWR only
define_cell sky130_fd_sc_hd__lpflow_clkbufkapwr_2 \
    -pg_pins {{KAPWR backup_power} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input KAPWR VGND} {X output KAPWR VGND}} \
    -functions {X "(A)"} \
    -always_on true
define_arc sky130_fd_sc_hd__lpflow_clkbufkapwr_2 -from A -to X -sense positive_unate

# level shifter from LOWLVPWR up to VPWR, simulated from the kit CDL, because the kit SPICE has
# no path from X to VGND and never pulls X low. Its layout draws VGND as two rails, which the row joins.
define_cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 -netlist cdl -joined VGND \
    -pg_pins {{LOWLVPWR primary_power} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -rail_map {LOWLVPWR LOWLVPWR VPWR VPWR VGND VGND VPB VPB VNB VNB} \
    -pins {{A input LOWLVPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A)"} \
    -level_shifter {type LH data A input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}
        source "the kit's tt_025C_1v80 library, the cell's input_voltage_range and output_voltage_range"}
define_arc sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 -from A -to X -sense positive_unate

# level shifter from VPWRIN to VPWR, up or down, with its well tap
define_cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 \
    -pg_pins {{VPWRIN primary_power} {VPWR primary_power VPWR VPB} {VGND primary_ground} {VPB nwell}} \
    -rail_map {VPWRIN VPWRIN VPWR VPWR VGND VGND VPB VPB} \
    -pins {{A input VPWRIN VGND} {X output VPWR VGND}} \
    -functions {X "(A)"} \
    -level_shifter {type HL_LH data A input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}
        source "the kit's tt_025C_1v80 library, the cell's input_voltage_range and output_voltage_range"}
define_arc sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 -from A -to X -sense positive_unate

# isolation, clamp 0 while SLEEP_B is low
define_cell sky130_fd_sc_hd__lpflow_inputiso0n_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP_B input VPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A&SLEEP_B)"} \
    -isolation {enable SLEEP_B enable_state 0 condition "!SLEEP_B" data A output X clamp 0}
define_arc sky130_fd_sc_hd__lpflow_inputiso0n_1 -from A -to X -sense positive_unate -when {SLEEP_B 1}
define_arc sky130_fd_sc_hd__lpflow_inputiso0n_1 -from SLEEP_B -to X -sense positive_unate -when {A 1}

# isolation, clamp 0 while SLEEP is high
define_cell sky130_fd_sc_hd__lpflow_inputiso0p_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A&!SLEEP)"} \
    -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 0}
define_arc sky130_fd_sc_hd__lpflow_inputiso0p_1 -from A -to X -sense positive_unate -when {SLEEP 0}
define_arc sky130_fd_sc_hd__lpflow_inputiso0p_1 -from SLEEP -to X -sense negative_unate -when {A 1}

# isolation, clamp 1 while SLEEP_B is low
define_cell sky130_fd_sc_hd__lpflow_inputiso1n_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP_B input VPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A) | (!SLEEP_B)"} \
    -isolation {enable SLEEP_B enable_state 0 condition "!SLEEP_B" data A output X clamp 1}
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -from A -to X -sense positive_unate -when {SLEEP_B 1}
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -from SLEEP_B -to X -sense negative_unate -when {A 0}

# the other drives of the isolation buffer; the two largest reach loads where the window follows their drive
foreach {drive kohm} {1 15 2 15 4 15 16 2} {
    define_cell sky130_fd_sc_hd__lpflow_isobufsrc_$drive \
        -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
        -functions {X "(A&!SLEEP)"} \
        -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 0} \
        -drive_kohm $kohm
    define_arc sky130_fd_sc_hd__lpflow_isobufsrc_$drive -from A -to X -sense positive_unate -when {SLEEP 0}
    define_arc sky130_fd_sc_hd__lpflow_isobufsrc_$drive -from SLEEP -to X -sense negative_unate -when {A 1}
}

# isolation buffer whose output stage runs from KAPWR; SLEEP drives the NMOS that pull the first stage low
# without VPWR, so SLEEP and X stay on while VPWR is off and A is the only pin on VPWR. Its kit grid
# reaches 1.72 pF.
define_cell sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 \
    -pg_pins {{KAPWR backup_power} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{A input VPWR VGND} {SLEEP input KAPWR VGND} {X output KAPWR VGND}} \
    -functions {X "(A&!SLEEP)"} \
    -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 0} \
    -always_on {SLEEP X} -drive_kohm 1
define_arc sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 -from A -to X -sense positive_unate -when {SLEEP 0}
define_arc sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 -from SLEEP -to X -sense negative_unate -when {A 1}

# the tap level shifters: from LOWLVPWR up to VPWR, with no VNB pin and the NMOS bodies on VGND, and the
# other drives of the one from VPWRIN, up or down
foreach {family rail type drives} {lsbuf_lh_isowell_tap LOWLVPWR LH {1 2 4} lsbuf_lh_hl_isowell_tap VPWRIN HL_LH {2 4}} {
    foreach drive $drives {
        define_cell sky130_fd_sc_hd__lpflow_${family}_$drive \
            -pg_pins [list [list $rail primary_power] {VPWR primary_power VPWR VPB} {VGND primary_ground} {VPB nwell}] \
            -rail_map [list $rail $rail VPWR VPWR VGND VGND VPB VPB] \
            -pins [list [list A input $rail VGND] {X output VPWR VGND}] \
            -functions {X "(A)"} \
            -level_shifter [list type $type data A input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1} \
                source "the kit's tt_025C_1v80 library, the cell's input_voltage_range and output_voltage_range"]
        define_arc sky130_fd_sc_hd__lpflow_${family}_$drive -from A -to X -sense positive_unate
    }
}

# the other drives of the always-on clock buffer, and the always-on clock inverters, all powered from KAPWR
# only; the larger drives reach loads where the window follows their drive
foreach {kind drive kohm} {clkbufkapwr 1 15 clkbufkapwr 4 4 clkbufkapwr 8 2 clkbufkapwr 16 1
        clkinvkapwr 1 15 clkinvkapwr 2 8 clkinvkapwr 4 4 clkinvkapwr 8 2 clkinvkapwr 16 1} {
    set output [expr {$kind eq "clkbufkapwr" ? "X" : "Y"}]
    define_cell sky130_fd_sc_hd__lpflow_${kind}_$drive \
        -pg_pins {{KAPWR backup_power} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
        -pins [list {A input KAPWR VGND} [list $output output KAPWR VGND]] \
        -functions [list $output [expr {$kind eq "clkbufkapwr" ? "(A)" : "(!A)"}]] \
        -always_on true -drive_kohm $kohm
    define_arc sky130_fd_sc_hd__lpflow_${kind}_$drive -from A -to $output \
        -sense [expr {$kind eq "clkbufkapwr" ? "positive_unate" : "negative_unate"}]
}

# the bleeder: five series NMOS discharge VPWR to VGND while SHORT is high, which is its function, so it has
# no output. SHORT is driven from a domain that stays on while VPWR is switched off, as the kit marks it.
define_cell sky130_fd_sc_hd__lpflow_bleeder_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{SHORT input VPWR VGND}} -always_on {SHORT}

# the decaps: MOS capacitors between KAPWR and VGND, with no signal pin
foreach drive {3 4 6 8 12} {
    define_cell sky130_fd_sc_hd__lpflow_decapkapwr_$drive \
        -pg_pins {{KAPWR backup_power} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
        -pins {}
}
