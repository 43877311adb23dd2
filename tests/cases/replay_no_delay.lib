/* energy_cell at sensor_sleep in the shape that piqrit writes, with an internal_power group but no timing group */
library ("piqrit_energy_cell_sensor_sleep") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1;
    nom_temperature : 25;
    operating_conditions ("sensor_sleep") {
        process : 1;
        voltage : 1;
        temperature : 25;
    }
    default_operating_conditions : "sensor_sleep";
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.5956, 11.81");
        index_2 ("0.0005, 0.008951, 0.1602");
    }
    cell ("energy_cell") {
        area : 1;
        leakage_power () {
            when : "!A";
            value : 1000;
        }
        leakage_power () {
            when : "A";
            value : 1000;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.01;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.0005, 0.008951, 0.1602");
                    values ("0.001, 0.001, 0.001", "0.001, 0.001, 0.001", "0.001, 0.001, 0.001");
                }
            }
        }
    }
}
