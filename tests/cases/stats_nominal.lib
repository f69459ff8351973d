/* hand-written nominal tables for the sigma library; the cell keeps the kit's name */
library ("stats_nominal") {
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
    lu_table_template ("del_1_5_4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1") {
        area : 35.0336000;
        pin ("A") {
            direction : input;
            capacitance : 0.0056203;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            max_capacitance : 0.1281840;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_5_4") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.03, 0.128184");
                    values ("0.1288550, 0.1696700, 0.3964200, 1.2869489", \
                        "0.1317350, 0.1725500, 0.3993000, 1.2898289", \
                        "0.1425350, 0.1833500, 0.4101000, 1.3006289", \
                        "0.1713350, 0.2121500, 0.4389000, 1.3294289", \
                        "0.2361350, 0.2769500, 0.5037000, 1.3942289");
                }
                cell_fall ("del_1_5_4") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.03, 0.128184");
                    values ("0.1055500, 0.1202200, 0.2017200, 0.5217998", \
                        "0.1148300, 0.1295000, 0.2110000, 0.5310798", \
                        "0.1496300, 0.1643000, 0.2458000, 0.5658798", \
                        "0.2424300, 0.2571000, 0.3386000, 0.6586798", \
                        "0.4512300, 0.4659000, 0.5474000, 0.8674798");
                }
                /* transitions from 20% to 80% */
                rise_transition ("del_1_5_4") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.03, 0.128184");
                    values ("0.0212000, 0.0805100, 0.4100100, 1.7040751", \
                        "0.0212400, 0.0805500, 0.4100500, 1.7041151", \
                        "0.0213900, 0.0807000, 0.4102000, 1.7042651", \
                        "0.0217900, 0.0811000, 0.4106000, 1.7046651", \
                        "0.0226900, 0.0820000, 0.4115000, 1.7055651");
                }
                fall_transition ("del_1_5_4") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.03, 0.128184");
                    values ("0.0113980, 0.0302530, 0.1350030, 0.5463940", \
                        "0.0114100, 0.0302650, 0.1350150, 0.5464060", \
                        "0.0114550, 0.0303100, 0.1350600, 0.5464510", \
                        "0.0115750, 0.0304300, 0.1351800, 0.5465710", \
                        "0.0118450, 0.0307000, 0.1354500, 0.5468410");
                }
            }
        }
    }
}
