library ("refined_rc") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("rc_stage") {
        area : 1.0;
        pin ("A") {
            direction : input;
            capacitance : 0.01;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
@TABLES@            }
        }
    }
}
