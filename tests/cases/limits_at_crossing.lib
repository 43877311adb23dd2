library ("limits_good") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 2");
        index_2 ("0.01, 0.05, 0.2");
    }
    cell ("limits_cell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            max_transition : 2;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14;
            max_transition : 2;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                rise_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 2");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.3, 0.8, 2.3", \
                            "0.4, 0.9, 2.4", \
                            "0.6, 1.1, 2.6");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 2");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.2, 0.6, 1.8", \
                            "0.25, 0.65, 1.9", \
                            "0.3, 0.7, 2");
                }
            }
        }
    }
}
