library ("mapping_latch") {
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
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 12.2500000;
        is_isolation_cell : true;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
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
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015000;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020000;
            isolation_cell_enable_pin : true;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!(VPWR)+VGND)";
            max_capacitance : 0.1000000;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.2000000, 0.9000000", \
                        "0.3000000, 1.0000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.2500000, 0.7000000", \
                        "0.3500000, 0.8000000");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.2200000, 0.9500000", \
                        "0.3200000, 1.0500000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000, 1.0000000");
                    index_2 ("0.0010000, 0.1000000");
                    values ("0.2700000, 0.7500000", \
                        "0.3700000, 0.8500000");
                }
            }
        }
    }
}
