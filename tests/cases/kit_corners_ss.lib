library ("kit_corners_ss") {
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
    nom_temperature : 100.0;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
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
                    index_1 ("0.01, 0.02, 0.08");
                    index_2 ("0.001, 0.002, 0.008");
                    values ("0.22, 0.27, 0.49", "0.26, 0.33, 0.59", "0.43, 0.52, 0.86");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.02, 0.08");
                    index_2 ("0.001, 0.002, 0.008");
                    values ("0.20, 0.25, 0.45", "0.24, 0.31, 0.55", "0.40, 0.48, 0.80");
                }
            }
        }
    }
}
