library ("power_small") {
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
    voltage_map ("KAPWR", 1.6000000);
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
    cell ("kapwr_buf") {
        area : 7.5072000;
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
        cell_leakage_power : 0.0151000;
        leakage_power () {
            when : "!A";
            related_pg_pin : "KAPWR";
            value : 0.0021000;
        }
        leakage_power () {
            when : "!A";
            related_pg_pin : "VPWR";
            value : 0.0105000;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "KAPWR";
            value : 0.0034000;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "VPWR";
            value : 0.0142000;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0023000;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1000000, 0.4000000, 0.7000000", "0.1500000, 0.4500000, 0.7500000", "0.2000000, 0.5000000, 0.8000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1100000, 0.4100000, 0.7100000", "0.1600000, 0.4600000, 0.7600000", "0.2100000, 0.5100000, 0.8100000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1200000, 0.4200000, 0.7200000", "0.1700000, 0.4700000, 0.7700000", "0.2200000, 0.5200000, 0.8200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1300000, 0.4300000, 0.7300000", "0.1800000, 0.4800000, 0.7800000", "0.2300000, 0.5300000, 0.8300000");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "KAPWR";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0041000, 0.0143000, 0.0245000", "0.0051000, 0.0153000, 0.0255000", "0.0061000, 0.0163000, 0.0265000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0033000, 0.0036000, 0.0039000", "0.0044000, 0.0047000, 0.0050000", "0.0055000, 0.0058000, 0.0061000");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0005200, 0.0005600, 0.0006000", "0.0006300, 0.0006700, 0.0007100", "0.0007400, 0.0007800, 0.0008200");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0004700, 0.0004900, 0.0005100", "0.0005600, 0.0005800, 0.0006000", "0.0006500, 0.0006700, 0.0006900");
                }
            }
        }
    }
    cell ("iso_buf") {
        area : 6.2560000;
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
        cell_leakage_power : 0.0229500;
        leakage_power () {
            when : "!A&!SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0213000;
        }
        leakage_power () {
            when : "!A&SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0187000;
        }
        leakage_power () {
            when : "A&!SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0352000;
        }
        leakage_power () {
            when : "A&SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0166000;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0015000;
            isolation_cell_data_pin : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pg_pin : "VPWR";
                when : "SLEEP";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0003100, 0.0003600, 0.0005800");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0002700, 0.0002900, 0.0004400");
                }
            }
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0017000;
            isolation_cell_enable_pin : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!A";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0012300, 0.0013100, 0.0017200");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0009400, 0.0010100, 0.0013900");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1200000, 0.4200000, 0.7200000", "0.1700000, 0.4700000, 0.7700000", "0.2200000, 0.5200000, 0.8200000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1300000, 0.4300000, 0.7300000", "0.1800000, 0.4800000, 0.7800000", "0.2300000, 0.5300000, 0.8300000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1400000, 0.4400000, 0.7400000", "0.1900000, 0.4900000, 0.7900000", "0.2400000, 0.5400000, 0.8400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1500000, 0.4500000, 0.7500000", "0.2000000, 0.5000000, 0.8000000", "0.2500000, 0.5500000, 0.8500000");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1400000, 0.4400000, 0.7400000", "0.1900000, 0.4900000, 0.7900000", "0.2400000, 0.5400000, 0.8400000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1500000, 0.4500000, 0.7500000", "0.2000000, 0.5000000, 0.8000000", "0.2500000, 0.5500000, 0.8500000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1600000, 0.4600000, 0.7600000", "0.2100000, 0.5100000, 0.8100000", "0.2600000, 0.5600000, 0.8600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.1700000, 0.4700000, 0.7700000", "0.2200000, 0.5200000, 0.8200000", "0.2700000, 0.5700000, 0.8700000");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "!SLEEP";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0062000, 0.0133000, 0.0204000", "0.0075000, 0.0146000, 0.0217000", "0.0088000, 0.0159000, 0.0230000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0048000, 0.0050000, 0.0052000", "0.0060000, 0.0062000, 0.0064000", "0.0072000, 0.0074000, 0.0076000");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                related_pg_pin : "VPWR";
                when : "A";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0075000, 0.0158000, 0.0241000", "0.0091000, 0.0174000, 0.0257000", "0.0107000, 0.0190000, 0.0273000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0059000, 0.0062000, 0.0065000", "0.0073000, 0.0076000, 0.0079000", "0.0087000, 0.0090000, 0.0093000");
                }
            }
        }
    }
    cell ("iso_latch") {
        area : 13.7632000;
        is_isolation_cell : true;
        latch ("IQ","IQ_N") {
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
        cell_leakage_power : 0.0420333;
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            related_pg_pin : "VPWR";
            value : 0.0412000;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            related_pg_pin : "VPWR";
            value : 0.0388000;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            related_pg_pin : "VPWR";
            value : 0.0455000;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            related_pg_pin : "VPWR";
            value : 0.0367000;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            related_pg_pin : "VPWR";
            value : 0.0429000;
        }
        leakage_power () {
            when : "D&SLEEP_B&Q";
            related_pg_pin : "VPWR";
            value : 0.0471000;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017000;
            isolation_cell_data_pin : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!SLEEP_B";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0007100, 0.0007700, 0.0009600");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0006400, 0.0006800, 0.0008900");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            capacitance : 0.0019000;
            isolation_cell_enable_pin : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pg_pin : "VPWR";
                when : "D&Q";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0021300, 0.0022400, 0.0026800");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0018700, 0.0019600, 0.0024100");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!D&!Q";
                rise_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0020200, 0.0021900, 0.0025700");
                }
                fall_power ("power_1_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    values ("0.0017800, 0.0018300, 0.0023300");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2000000, 0.5000000, 0.8000000", "0.2500000, 0.5500000, 0.8500000", "0.3000000, 0.6000000, 0.9000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2100000, 0.5100000, 0.8100000", "0.2600000, 0.5600000, 0.8600000", "0.3100000, 0.6100000, 0.9100000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2200000, 0.5200000, 0.8200000", "0.2700000, 0.5700000, 0.8700000", "0.3200000, 0.6200000, 0.9200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2300000, 0.5300000, 0.8300000", "0.2800000, 0.5800000, 0.8800000", "0.3300000, 0.6300000, 0.9300000");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2200000, 0.5200000, 0.8200000", "0.2700000, 0.5700000, 0.8700000", "0.3200000, 0.6200000, 0.9200000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2300000, 0.5300000, 0.8300000", "0.2800000, 0.5800000, 0.8800000", "0.3300000, 0.6300000, 0.9300000");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2400000, 0.5400000, 0.8400000", "0.2900000, 0.5900000, 0.8900000", "0.3400000, 0.6400000, 0.9400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.2500000, 0.5500000, 0.8500000", "0.3000000, 0.6000000, 0.9000000", "0.3500000, 0.6500000, 0.9500000");
                }
            }
            internal_power () {
                related_pin : "D";
                related_pg_pin : "VPWR";
                when : "SLEEP_B";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0091000, 0.0179000, 0.0267000", "0.0106000, 0.0194000, 0.0282000", "0.0121000, 0.0209000, 0.0297000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0081000, 0.0085000, 0.0089000", "0.0098000, 0.0102000, 0.0106000", "0.0115000, 0.0119000, 0.0123000");
                }
            }
            internal_power () {
                related_pin : "SLEEP_B";
                related_pg_pin : "VPWR";
                rise_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0113000, 0.0205000, 0.0297000", "0.0132000, 0.0224000, 0.0316000", "0.0151000, 0.0243000, 0.0335000");
                }
                fall_power ("power_1_3_3") {
                    index_1 ("0.0100000, 0.1000000, 1.0000000");
                    index_2 ("0.0010000, 0.0100000, 0.1000000");
                    values ("0.0102000, 0.0107000, 0.0112000", "0.0123000, 0.0128000, 0.0133000", "0.0144000, 0.0149000, 0.0154000");
                }
            }
        }
    }
}
