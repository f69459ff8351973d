library ("power_garbled") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    input_threshold_pct_fall : 50.0000000;
    input_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    slew_derate_from_library : 1.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    nom_process : 1.0000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("LOWLVPWR", 1.2000000);
    lu_table_template ("del_1_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_1_3_3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_1_3") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    cell ("shifter") {
        area : 12.5120000;
        is_level_shifter : true;
        pg_pin ("LOWLVPWR") {
            pg_type : primary_power;
            voltage_name : "LOWLVPWR";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        cell_leakage_power : 0.0252000;
        leakage_power () {
            when : "!A";
            related_pg_pin : "LOWLVPWR";
            value : 0.0037000;
        }
        leakage_power () {
            when : "!A";
            related_pg_pin : "VPWR";
            value : 0.0192000;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "LOWLVPWR";
            value : 0.0011000;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "VPWR";
            value : 0.0264000;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021000;
            level_shifter_data_pin : true;
            related_power_pin : "LOWLVPWR";
            related_ground_pin : "VGND";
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
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1500000, 0.4500000, 0.7500000", "0.2000000, 0.5000000, 0.8000000", "0.2500000, 0.5500000, 0.8500000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1600000, 0.4600000, 0.7600000", "0.2100000, 0.5100000, 0.8100000", "0.2600000, 0.5600000, 0.8600000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1700000, 0.4700000, 0.7700000", "0.2200000, 0.5200000, 0.8200000", "0.2700000, 0.5700000, 0.8700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1800000, 0.4800000, 0.7800000", "0.2300000, 0.5300000, 0.8300000", "0.2800000, 0.5800000, 0.8800000");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "LOWLVPWR";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0012000, 0.0013000, 0.0014000", "0.0015000, 0.0016000, 0.0017000", "0.0018000, 0.0019000, 0.0020000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0009000, 0.0009500, 0.0010000", "0.0011000, 0.0011500, 0.0012000", "0.0013000, 0.0013500, 0.0014000");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0133000, 0.0264000, 0.0395000", "0.0157000, 0.0288000", "0.0181000, 0.0312000, 0.0443000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0117000, 0.0123000, 0.0129000", "0.0138000, 0.0144000, 0.0150000", "0.0159000, 0.0165000, 0.0171000");
                }
            }
        }
    }
}
