library ("written_small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000, "pf");
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("KAPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    power_lut_template ("power_inputs_1") {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_1_3_2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    cell ("cell_b") {
        cell_leakage_power : 2.75;
        leakage_power () {
            when : "A";
            related_pg_pin : "VPWR";
            value : 2.5;
        }
        leakage_power () {
            when : "!A";
            related_pg_pin : "VPWR";
            value : 3;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_1_3_2") {
                    index_1 ("0.01, 0.02305060, 0.05313290");
                    index_2 ("0.0005, 0.00131413");
                    values ("9, 1", "10, 2", "39.5, 3");
                }
                fall_power ("power_1_3_2") {
                    index_1 ("0.01, 0.02305060, 0.05313290");
                    index_2 ("0.0005, 0.00131413");
                    values ("4, 5", "9, 6", "5.5, 7.5");
                }
            }
        }
    }
    cell ("cell_a") {
        cell_leakage_power : 2.9625;
        leakage_power () {
            when : "A&B";
            related_pg_pin : "VPWR";
            value : 1.5;
        }
        leakage_power () {
            when : "A&B";
            related_pg_pin : "KAPWR";
            value : 0.9;
        }
        leakage_power () {
            when : "B&!A";
            related_pg_pin : "VPWR";
            value : 3;
        }
        leakage_power () {
            when : "B&!A";
            related_pg_pin : "KAPWR";
            value : 0.6;
        }
        leakage_power () {
            when : "A&!B";
            related_pg_pin : "VPWR";
            value : 4;
        }
        leakage_power () {
            when : "A&!B";
            related_pg_pin : "KAPWR";
            value : 1.25;
        }
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "VPWR";
            value : 0.4;
        }
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "KAPWR";
            value : 0.2;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : input;
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!B";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.6, -0.5");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506");
                    values ("0.7, 0.8");
                }
            }
        }
        pin ("B") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "(A) & (B)";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("5, 8, 9.1", "20, 2, 9.2", "9.3, 9.4, 9.5");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("3, 1, 9.6", "12, -5, 9.7", "9.8, 9.9, 8.1");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "KAPWR";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("2, 3, 8.2", "6, -2, 8.3", "8.4, 8.5, 8.6");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("1, 2, 8.7", "4, 1, 8.8", "8.9, 7.1, 7.2");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("4, 11, 7.1", "21, 30, 7.2", "7.3, 7.4, 7.5");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329");
                    index_2 ("0.0005, 0.00131413, 0.00345385");
                    values ("2, 9, 6.1", "15, 26, 6.2", "6.3, 6.4, 6.5");
                }
            }
        }
    }
}
