library ("power_bleeder_decap") {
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
    voltage_map ("KAPWR", 1.8000000);
    power_lut_template ("power_1_3") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    cell ("bleeder") {
        area : 7.5072000;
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
        cell_leakage_power : 47.3002000;
        leakage_power () {
            when : "!SHORT";
            related_pg_pin : "VPWR";
            value : 0.0004000;
        }
        leakage_power () {
            when : "SHORT";
            related_pg_pin : "VPWR";
            value : 94.6000000;
        }
        pin ("SHORT") {
            direction : input;
            capacitance : 0.0017500;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            always_on : true;
            internal_power () {
                related_pg_pin : "VPWR";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("-0.0021000, -0.0048000, -0.0190000");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0009000, 0.0016000, 0.0052000");
                }
            }
        }
    }
    cell ("decap") {
        area : 3.7536000;
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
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
        cell_leakage_power : 0.0061000;
        leakage_power () {
            related_pg_pin : "KAPWR";
            value : 0.0017000;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0044000;
        }
    }
    cell ("decap_zero") {
        area : 3.7536000;
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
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
        cell_leakage_power : 0;
        leakage_power () {
            related_pg_pin : "KAPWR";
            value : 0;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0;
        }
    }
}
