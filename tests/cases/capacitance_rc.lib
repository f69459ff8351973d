library ("capacitance_rc") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000, "pf");
    voltage_map ("VIN", 1.2000000);
    voltage_map ("VOUT", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    cell ("rc_stage") {
        pin ("A") {
            direction : input;
            related_power_pin : "VIN";
            related_ground_pin : "VGND";
            capacitance : 0.0100000;
            rise_capacitance : 0.0100000;
            fall_capacitance : 0.0100000;
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VOUT";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 0.0200000");
                    index_2 ("0.0010000, 0.0020000");
                }
            }
        }
    }
}
