library ("kit_small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("cell_a") {
        leakage_power () {
            value : 2.0000000000;
            when : "A&B";
        }
        leakage_power () {
            value : 4.0000000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 5.0000000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 1.0000000000;
            when : "!A&!B";
        }
        cell_leakage_power : 3.0000000000;
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000");
                    values("0.5000000000, 0.6000000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000");
                    values("-0.7000000000, -0.8000000000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800");
                    index_2("0.0005000000, 0.0013141250");
                    values("4.0000000000, -10.0000000000", \
                        "15.0000000000, -12.0000000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800");
                    index_2("0.0005000000, 0.0013141250");
                    values("6.0000000000, 30.0000000000", \
                        "25.0000000000, 7.0000000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800");
                    index_2("0.0005000000, 0.0013141250");
                    values("3.0000000000, 7.0000000000", \
                        "12.0000000000, 24.0000000000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800");
                    index_2("0.0005000000, 0.0013141250");
                    values("5.0000000000, 9.0000000000", \
                        "20.0000000000, 40.0000000000");
                }
            }
        }
    }
    cell ("cell_b") {
        leakage_power () {
            value : 2.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 4.0000000000;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300");
                    index_2("0.0005000000");
                    values("4.0000000000", \
                        "8.0000000000", \
                        "15.0000000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300");
                    index_2("0.0005000000");
                    values("6.0000000000", \
                        "12.0000000000", \
                        "35.0000000000");
                }
            }
        }
    }
}
