library ("ranges_shifters") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000, "pf");
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("LOWLVPWR", 1.2000000);
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("shifter") {
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (1.2000000, 2.1000000);
        output_voltage_range (1.6000000, 2.0000000);
        pin ("A") {
            direction : input;
            related_power_pin : "LOWLVPWR";
            related_ground_pin : "VGND";
            level_shifter_data_pin : true;
            input_signal_level : "LOWLVPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.5000000");
                    index_2 ("0.0005000, 0.5000000");
                    values ("0.1500000, 0.9000000", "0.3000000, 1.1000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000, 1.5000000");
                    index_2 ("0.0005000, 0.5000000");
                    values ("0.3100000, 0.8000000", "0.4000000, 1.0000000");
                }
            }
        }
    }
    cell ("buffer") {
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
