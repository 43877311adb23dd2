/* written by piqrit characterize --cell clock_buffer --corner sensor_coldstart --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_sensor_coldstart") {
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
    nom_voltage : 1.1;
    nom_temperature : -40;
    operating_conditions ("sensor_coldstart") {
        process : 1;
        voltage : 1.1;
        temperature : -40;
    }
    default_operating_conditions : "sensor_coldstart";
    voltage_map ("VPWR", 1.1);
    voltage_map ("VPB", 1.1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_9x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.002445191;
        leakage_power () {
            when : "!A";
            value : 0.002444559;
        }
        leakage_power () {
            when : "A";
            value : 0.002445823;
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
            capacitance : 0.001268686;
            rise_capacitance : 0.001268757;
            fall_capacitance : 0.001268615;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2926539, 0.3158429, 0.3703623, 0.5043057, 0.8460055, 1.732532, 4.046883", \
"0.3266643, 0.3498509, 0.4043721, 0.5382799, 0.8801517, 1.766966, 4.081254", \
"0.4183528, 0.4415267, 0.4959618, 0.6295842, 0.9712682, 1.858556, 4.173265", \
"0.6672131, 0.6902097, 0.744287, 0.8774258, 1.218826, 2.106375, 4.421919", \
"1.339599, 1.362768, 1.416712, 1.549362, 1.890322, 2.777921, 5.094297", \
"2.963053, 2.989914, 3.048253, 3.182345, 3.521762, 4.406594, 6.721761", \
"6.763321, 6.805265, 6.884376, 7.033452, 7.371872, 8.252038, 10.56128", \
"15.53053, 15.62088, 15.77869, 16.02429, 16.41804, 17.2847, 19.57601", \
"35.3524, 35.57163, 35.93689, 36.46374, 37.18347, 38.23662, 40.47688");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.5008978, 0.5156066, 0.5439136, 0.5954813, 0.6932384, 0.9034636, 1.423403", \
"0.5349478, 0.549673, 0.5780395, 0.6296921, 0.7274463, 0.9376296, 1.45754", \
"0.6273982, 0.6420789, 0.6704146, 0.7221553, 0.819989, 1.030169, 1.550043", \
"0.8799328, 0.8945009, 0.9227796, 0.9746668, 1.072724, 1.282915, 1.802673", \
"1.571657, 1.586232, 1.614569, 1.666781, 1.765228, 1.975773, 2.495554", \
"3.436482, 3.455125, 3.489823, 3.548665, 3.651906, 3.863435, 4.382893", \
"7.875326, 7.913362, 7.981727, 8.088656, 8.246064, 8.496686, 9.02203", \
"18.18216, 18.27053, 18.42515, 18.65552, 18.96803, 19.39106, 20.02138", \
"41.56097, 41.77968, 42.15498, 42.69979, 43.40624, 44.29001, 45.43551");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08410026, 0.1116867, 0.1859663, 0.3853826, 0.9126344, 2.294586, 5.908831", \
"0.0840913, 0.1116925, 0.1859663, 0.38538, 0.9126346, 2.294586, 5.908831", \
"0.0840919, 0.1116942, 0.185973, 0.3853843, 0.9126342, 2.294585, 5.908831", \
"0.08415915, 0.1117836, 0.1860409, 0.3854073, 0.9126332, 2.294583, 5.908826", \
"0.08783758, 0.1144158, 0.1872794, 0.3856101, 0.9126366, 2.294578, 5.908811", \
"0.1245962, 0.1475459, 0.2127757, 0.3997611, 0.917432, 2.295465, 5.908818", \
"0.2513774, 0.2682599, 0.3160013, 0.4672286, 0.9486127, 2.309517, 5.913061", \
"0.6305025, 0.6511407, 0.6961779, 0.7974889, 1.140816, 2.377653, 5.942123", \
"1.635905, 1.67193, 1.740368, 1.860805, 2.101979, 2.919528, 6.107513");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08343698, 0.0904417, 0.1070057, 0.1450688, 0.2368376, 0.4824667, 1.16007", \
"0.08344397, 0.09043691, 0.1069833, 0.1450062, 0.2367982, 0.482457, 1.16007", \
"0.08343709, 0.09045513, 0.1070289, 0.1450152, 0.2367698, 0.4824459, 1.16007", \
"0.08350288, 0.09059889, 0.1072985, 0.1452577, 0.2368415, 0.4824713, 1.160075", \
"0.08386003, 0.09115327, 0.1079767, 0.1457741, 0.2370526, 0.4825145, 1.16008", \
"0.1172607, 0.1235571, 0.1376905, 0.1693285, 0.2507099, 0.4868299, 1.160437", \
"0.2734043, 0.2838313, 0.3033472, 0.3368979, 0.4020823, 0.5865427, 1.197864", \
"0.6864857, 0.7084236, 0.7448693, 0.7959479, 0.8731391, 1.020049, 1.448638", \
"1.816944, 1.865439, 1.944279, 2.045389, 2.165819, 2.347589, 2.704333");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003142719, 0.003179687, 0.003239095, 0.003327052, 0.003412103, 0.003450416, 0.003458399", \
"0.003139284, 0.003176222, 0.003235334, 0.00332201, 0.003412734, 0.003460441, 0.003466259", \
"0.003126426, 0.00316288, 0.003218771, 0.003295588, 0.00338083, 0.003444619, 0.003464212", \
"0.003080287, 0.003109862, 0.003154186, 0.003216374, 0.003293801, 0.003369732, 0.003419069", \
"0.003005626, 0.003030783, 0.003068776, 0.003120709, 0.003187339, 0.003263521, 0.003321247", \
"0.002933913, 0.002955999, 0.002987983, 0.003031623, 0.003087677, 0.003155797, 0.003231025", \
"0.002870938, 0.002890086, 0.002918003, 0.002955446, 0.003002035, 0.003060293, 0.00312877", \
"0.002818246, 0.002835317, 0.00285992, 0.002891903, 0.002931596, 0.002979196, 0.00303846", \
"0.002773788, 0.002788739, 0.002810709, 0.002838978, 0.002872983, 0.002913782, 0.002962153");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004426125, 0.00448521, 0.004569463, 0.004644801, 0.004677269, 0.004684584, 0.004685267", \
"0.004416604, 0.004475996, 0.00456261, 0.004645552, 0.004680766, 0.004684211, 0.004680977", \
"0.004397478, 0.004455717, 0.004539404, 0.00462519, 0.004671182, 0.004675615, 0.004668083", \
"0.004365212, 0.004415409, 0.004485068, 0.004564941, 0.004627923, 0.004650419, 0.004645909", \
"0.004298196, 0.004337598, 0.004394663, 0.004470401, 0.004548963, 0.004603683, 0.004620519", \
"0.004221345, 0.004256341, 0.004307964, 0.004375374, 0.004455028, 0.004530551, 0.004580401", \
"0.004150084, 0.004179891, 0.004224914, 0.004285608, 0.004358957, 0.004438055, 0.004510327", \
"0.004082998, 0.004109043, 0.004148858, 0.004202496, 0.00426786, 0.004341677, 0.004419064", \
"0.004023394, 0.00404544, 0.004080201, 0.004127593, 0.00418542, 0.00425187, 0.004325169");
                }
            }
        }
    }
}
