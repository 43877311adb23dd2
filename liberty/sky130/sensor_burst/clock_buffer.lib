/* written by piqrit characterize --cell clock_buffer --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_sensor_burst") {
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
    nom_voltage : 1.2;
    nom_temperature : 25;
    operating_conditions ("sensor_burst") {
        process : 1;
        voltage : 1.2;
        temperature : 25;
    }
    default_operating_conditions : "sensor_burst";
    voltage_map ("VPWR", 1.2);
    voltage_map ("VPB", 1.2);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.08636496;
        leakage_power () {
            when : "!A";
            value : 0.1054245;
        }
        leakage_power () {
            when : "A";
            value : 0.06730537;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001450406;
            rise_capacitance : 0.001450407;
            fall_capacitance : 0.001450405;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1138407, 0.1215033, 0.1374611, 0.1719184, 0.2547405, 0.4679101, 1.023994", \
"0.1309247, 0.1385618, 0.1545191, 0.188955, 0.2719189, 0.4850976, 1.041121", \
"0.1757058, 0.1833164, 0.199176, 0.2334565, 0.3163964, 0.5298637, 1.085952", \
"0.2918768, 0.2995644, 0.3154611, 0.3496773, 0.4325358, 0.6464124, 1.203403", \
"0.5383046, 0.548562, 0.5680695, 0.6054613, 0.6889884, 0.9024565, 1.459105", \
"1.0207, 1.037273, 1.067161, 1.11636, 1.205619, 1.418366, 1.974163", \
"1.94093, 1.970632, 2.023235, 2.10529, 2.228312, 2.448284, 3.001212");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1496707, 0.1565892, 0.1703731, 0.1965414, 0.2492092, 0.3710328, 0.682473", \
"0.1659862, 0.172899, 0.1866705, 0.2128487, 0.2655469, 0.3873752, 0.698813", \
"0.2091299, 0.2159987, 0.2296693, 0.2557961, 0.3085969, 0.430521, 0.7420474", \
"0.3232916, 0.3300856, 0.3436886, 0.3698683, 0.4228486, 0.5450197, 0.8569904", \
"0.5794045, 0.5883773, 0.605242, 0.6355148, 0.6927905, 0.816931, 1.128502", \
"1.046049, 1.061353, 1.088603, 1.132434, 1.203385, 1.337759, 1.651639", \
"1.845575, 1.874971, 1.92579, 2.003352, 2.115701, 2.287219, 2.613909");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02456209, 0.03069738, 0.04653627, 0.08897598, 0.205198, 0.5146079, 1.325037", \
"0.02456001, 0.03069877, 0.04654292, 0.08893712, 0.2054235, 0.5148204, 1.325111", \
"0.02458681, 0.03072667, 0.04657698, 0.08906298, 0.2054836, 0.5154067, 1.32579", \
"0.0263783, 0.0321477, 0.04750676, 0.08944536, 0.2055227, 0.5154348, 1.327384", \
"0.04170241, 0.04678799, 0.06012588, 0.09762924, 0.2084248, 0.5160678, 1.326201", \
"0.07963916, 0.08509944, 0.09747894, 0.1275415, 0.222397, 0.5193826, 1.328657", \
"0.1697485, 0.1767553, 0.1916654, 0.2216652, 0.2921075, 0.5426502, 1.332617");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02524415, 0.02955091, 0.03946689, 0.06255243, 0.1195054, 0.2720591, 0.6826852", \
"0.02526317, 0.02955264, 0.03947565, 0.06258003, 0.1194976, 0.2722698, 0.6828822", \
"0.02527226, 0.02957848, 0.03954929, 0.06267285, 0.1195343, 0.2722835, 0.6836179", \
"0.02550213, 0.02985875, 0.03989971, 0.06296538, 0.1196641, 0.272302, 0.6838779", \
"0.04004569, 0.04410158, 0.05347854, 0.07515782, 0.1288354, 0.275747, 0.6839516", \
"0.07912074, 0.08431265, 0.09475532, 0.1154926, 0.163664, 0.2985258, 0.6928991", \
"0.1704243, 0.178887, 0.1939638, 0.2202239, 0.268122, 0.3786353, 0.7282065");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004096744, 0.004178174, 0.004303118, 0.004469861, 0.004612846, 0.00467537, 0.00469209", \
"0.004059402, 0.004140499, 0.004263533, 0.004424391, 0.004574272, 0.004647358, 0.004662597", \
"0.003988215, 0.00406363, 0.004170578, 0.004305716, 0.004452035, 0.004555941, 0.004591945", \
"0.003862637, 0.00392154, 0.004008585, 0.004123205, 0.004261608, 0.004393753, 0.004473062", \
"0.003754668, 0.003798943, 0.003868864, 0.003964018, 0.004084733, 0.004220938, 0.004336764", \
"0.003692919, 0.003722948, 0.003775357, 0.003851348, 0.003950926, 0.004073638, 0.004204371", \
"0.003724318, 0.003738756, 0.00376949, 0.003821803, 0.003897495, 0.003998034, 0.004120478");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.005591286, 0.005698089, 0.005890165, 0.006122065, 0.006276187, 0.006339036, 0.00636095", \
"0.005559561, 0.005665429, 0.005854467, 0.006086828, 0.006248262, 0.006312546, 0.006332525", \
"0.005510212, 0.005608887, 0.005776144, 0.005986497, 0.006162623, 0.006250533, 0.006280272", \
"0.00540073, 0.005477564, 0.005610086, 0.005796366, 0.005996659, 0.006140593, 0.006207927", \
"0.00528517, 0.005344564, 0.005450679, 0.005608687, 0.005808103, 0.005998216, 0.006121957", \
"0.005214742, 0.005257845, 0.005339452, 0.005467671, 0.005641586, 0.005842828, 0.006020531", \
"0.005256278, 0.005280433, 0.005333951, 0.0054289, 0.005568832, 0.00574999, 0.005951278");
                }
            }
        }
    }
}
