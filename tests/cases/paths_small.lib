library ("paths_small") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("buf_t") {
        area : 2.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.001;
            fall_capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.05, 0.31", \
                            "0.03, 0.07, 0.37", \
                            "0.11, 0.17, 0.53");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.04, 0.09, 0.43", \
                            "0.06, 0.12, 0.47", \
                            "0.19, 0.23, 0.61");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.041, 0.29", \
                            "0.017, 0.053, 0.31", \
                            "0.13, 0.19, 0.47");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.009, 0.037, 0.23", \
                            "0.019, 0.047, 0.27", \
                            "0.11, 0.17, 0.41");
                }
            }
        }
    }
    cell ("inv_t") {
        area : 1.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0025;
            rise_capacitance : 0.003;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.013, 0.043, 0.29", \
                            "0.029, 0.061, 0.33", \
                            "0.101, 0.151, 0.43");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.017, 0.047, 0.23", \
                            "0.031, 0.067, 0.27", \
                            "0.097, 0.137, 0.37");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.012, 0.045, 0.33", \
                            "0.021, 0.057, 0.35", \
                            "0.14, 0.21, 0.53");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.008, 0.033, 0.21", \
                            "0.018, 0.043, 0.25", \
                            "0.12, 0.15, 0.39");
                }
            }
        }
    }
}
