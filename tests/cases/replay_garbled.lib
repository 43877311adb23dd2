/* energy_cell at sensor_sleep cut off inside its first delay table, with a garbled value row */
library ("piqrit_energy_cell_sensor_sleep") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    operating_conditions ("sensor_sleep") {
        process : 1;
        voltage : 1;
        temperature : 25;
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.5956, 11.81");
        index_2 ("0.0005, 0.008951, 0.1602");
    }
    cell ("energy_cell") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.0005, 0.008951, 0.1602");
                    values ("0.02, 0.03, 0.13", \
                            "0.41, 0.41 0.52" \
