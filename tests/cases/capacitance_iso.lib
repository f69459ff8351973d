library ("capacitance_iso") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000, "pf");
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VNB", 0.0000000);
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010900;
            rise_capacitance : 0.0010901;
            fall_capacitance : 0.0010899;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010792;
            rise_capacitance : 0.0010772;
            fall_capacitance : 0.0010812;
        }
        pin ("X") {
            direction : output;
            function : "(A) | (SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.5000000");
                    index_2 ("0.0005000, 0.1648050");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0230506, 1.5000000");
                    index_2 ("0.0013141, 0.1648050");
                }
            }
        }
    }
}
