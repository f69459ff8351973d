library ("kit_corners_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, pf);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("kc_gate") {
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.25");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.11, 0.15, 0.32", "0.13, 0.19, 0.37", "0.22, 0.28, 0.51");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.25");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.10, 0.14, 0.30", "0.12, 0.17, 0.35", "0.20, 0.26, 0.47");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.25");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.10, 0.14, 0.30", "0.12, 0.17, 0.35", "0.20, 0.26, 0.47");
                }
            }
        }
    }
}
