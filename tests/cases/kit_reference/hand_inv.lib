library ("kit_reference_hand") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0200000000, 0.1500000000");
    }
    cell ("hand_inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1500000000;
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0200000000, 0.1500000000");
                    values("0.0240000000, 0.0410000000, 0.1630000000", \
                        "-0.0065000000, 0.0880000000, 0.2270000000");
                }
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0200000000, 0.1500000000");
                    values("0.0310000000, 0.0520000000, 0.2150000000", \
                        "0.0830000000, 0.1040000000, 0.2790000000");
                }
                fall_transition ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0200000000, 0.1500000000");
                    values("0.0120000000, 0.0370000000, 0.2880000000", \
                        "0.0440000000, 0.0650000000, 0.2990000000");
                }
                related_pin : "A";
                rise_transition ("del_2_3") {
                    values("0.0180000000, 0.0560000000, 0.4470000000", \
                        "0.0610000000, 0.0920000000, 0.4590000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
