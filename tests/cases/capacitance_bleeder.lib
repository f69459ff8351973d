library ("capacitance_bleeder") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000, "pf");
    voltage_map ("KAPWR", 1.8000000);
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VNB", 0.0000000);
    cell ("power_bleeder") {
        area : 1.0000000;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("SHORT") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            always_on : true;
            capacitance : 0.0020000;
            rise_capacitance : 0.0020000;
            fall_capacitance : 0.0020000;
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_decapkapwr_3") {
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
    }
}
