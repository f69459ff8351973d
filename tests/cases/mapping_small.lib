library ("mapping_small") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    nom_process : 1.0000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("KAPWR", 1.8000000);
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.5000000;
        is_isolation_cell : true;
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
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010000;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010000;
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : output;
            function : "(A) | (SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!(VPWR)+VGND)";
            isolation_enable_condition : "SLEEP";
            clamp_1_function : "SLEEP";
            max_capacitance : 0.1000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.0500000, 0.8000000", \
                        "0.1000000, 0.9000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.1000000, 0.5000000", \
                        "0.3000000, 0.7000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 4.7500000;
        always_on : true;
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
        pin ("A") {
            direction : input;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020000;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!(KAPWR)+VGND)";
            max_capacitance : 0.2000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.2000000");
                    values ("0.0400000, 0.9000000", \
                        "0.1200000, 1.0000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.2000000");
                    values ("0.0500000, 0.6000000", \
                        "0.2500000, 0.8000000");
                }
            }
        }
    }
}
