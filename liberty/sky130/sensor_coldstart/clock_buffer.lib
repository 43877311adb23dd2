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
"0.4183528, 0.4415267, 0.4959618, 0.6295842, 0.9712956, 1.858584, 4.173292", \
"0.6672131, 0.6902097, 0.744287, 0.8774258, 1.218865, 2.106553, 4.422201", \
"1.339599, 1.362768, 1.416712, 1.549362, 1.890323, 2.777934, 5.094195", \
"2.963053, 2.989914, 3.048253, 3.182345, 3.521724, 4.406481, 6.7215", \
"6.763321, 6.805265, 6.884376, 7.033452, 7.371847, 8.251595, 10.56065", \
"15.53057, 15.62095, 15.77881, 16.02448, 16.41829, 17.28518, 19.57532", \
"35.35247, 35.5718, 35.93724, 36.46436, 37.18437, 38.23771, 40.47857");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.5008978, 0.5156066, 0.5439136, 0.5954813, 0.6932384, 0.9034636, 1.423403", \
"0.5349478, 0.549673, 0.5780395, 0.6296921, 0.7274463, 0.9376296, 1.45754", \
"0.6273982, 0.6420789, 0.6704146, 0.7221553, 0.820013, 1.030194, 1.550069", \
"0.8799328, 0.8945009, 0.9227796, 0.9746668, 1.072782, 1.283119, 1.80301", \
"1.571657, 1.586232, 1.614569, 1.666781, 1.765226, 1.97584, 2.495891", \
"3.436482, 3.455125, 3.489823, 3.548665, 3.651911, 3.863398, 4.3828", \
"7.875326, 7.913362, 7.981727, 8.088656, 8.24598, 8.49656, 9.021767", \
"18.18204, 18.27043, 18.42503, 18.65544, 18.96801, 19.39097, 20.0212", \
"41.56003, 41.77886, 42.15427, 42.69926, 43.406, 44.29003, 45.43552");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08410026, 0.1116867, 0.1859663, 0.3853826, 0.9126344, 2.294586, 5.908831", \
"0.0840913, 0.1116925, 0.1859663, 0.38538, 0.9126346, 2.294586, 5.908831", \
"0.0840919, 0.1116942, 0.185973, 0.3853843, 0.9126344, 2.294586, 5.908831", \
"0.08415915, 0.1117836, 0.1860409, 0.3854073, 0.9126341, 2.294587, 5.908831", \
"0.08783758, 0.1144158, 0.1872794, 0.3856101, 0.912637, 2.294587, 5.908832", \
"0.1245962, 0.1475459, 0.2127757, 0.3997611, 0.9174357, 2.295471, 5.908831", \
"0.2513774, 0.2682599, 0.3160013, 0.4672286, 0.9486255, 2.309545, 5.913072", \
"0.6305443, 0.6511788, 0.6961671, 0.7974488, 1.140769, 2.377658, 5.942174", \
"1.636227, 1.672184, 1.740574, 1.860972, 2.101952, 2.919382, 6.10747");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08343698, 0.0904417, 0.1070057, 0.1450688, 0.2368376, 0.4824667, 1.16007", \
"0.08344397, 0.09043691, 0.1069833, 0.1450062, 0.2367982, 0.482457, 1.16007", \
"0.08343709, 0.09045513, 0.1070289, 0.1450152, 0.2367578, 0.4824461, 1.160069", \
"0.08350288, 0.09059889, 0.1072985, 0.1452577, 0.2368234, 0.4824441, 1.160068", \
"0.08386003, 0.09115327, 0.1079767, 0.1457741, 0.2370403, 0.4824727, 1.160069", \
"0.1172607, 0.1235571, 0.1376905, 0.1693285, 0.2506971, 0.486764, 1.160437", \
"0.2734043, 0.2838313, 0.3033472, 0.3368979, 0.4020978, 0.5864128, 1.197662", \
"0.6865292, 0.7084645, 0.7449244, 0.7960121, 0.8732137, 1.020126, 1.448322", \
"1.817259, 1.865721, 1.94456, 2.045674, 2.166084, 2.347835, 2.704624");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003142719, 0.003179687, 0.003239095, 0.003327052, 0.003412103, 0.003450416, 0.003458399", \
"0.003139284, 0.003176222, 0.003235334, 0.00332201, 0.003412734, 0.003460441, 0.003466259", \
"0.003126426, 0.00316288, 0.003218771, 0.003295588, 0.003381254, 0.003444886, 0.003464465", \
"0.003080287, 0.003109862, 0.003154186, 0.003216374, 0.0032945, 0.003372279, 0.003422975", \
"0.003005626, 0.003030783, 0.003068776, 0.003120709, 0.003187645, 0.003265091, 0.003336563", \
"0.002933913, 0.002955999, 0.002987983, 0.003031623, 0.003087475, 0.003155375, 0.003230884", \
"0.002870938, 0.002890086, 0.002918003, 0.002955446, 0.003001927, 0.003059142, 0.003127442", \
"0.002818112, 0.002835162, 0.002859884, 0.002892207, 0.00293195, 0.002979739, 0.003037682", \
"0.002773636, 0.002788565, 0.002810529, 0.002838944, 0.002873404, 0.002914338, 0.002963");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004426125, 0.00448521, 0.004569463, 0.004644801, 0.004677269, 0.004684584, 0.004685267", \
"0.004416604, 0.004475996, 0.00456261, 0.004645552, 0.004680766, 0.004684211, 0.004680977", \
"0.004397478, 0.004455717, 0.004539404, 0.00462519, 0.004671321, 0.004675977, 0.00466822", \
"0.004365212, 0.004415409, 0.004485068, 0.004564941, 0.004628179, 0.004652092, 0.004648352", \
"0.004298196, 0.004337598, 0.004394663, 0.004470401, 0.004548916, 0.00460439, 0.004622681", \
"0.004221345, 0.004256341, 0.004307964, 0.004375374, 0.004455123, 0.004531068, 0.004580924", \
"0.004150084, 0.004179891, 0.004224914, 0.004285608, 0.004358693, 0.004438292, 0.004510799", \
"0.004082728, 0.004108753, 0.004148444, 0.004201928, 0.004267181, 0.004341176, 0.004419118", \
"0.004022694, 0.004044764, 0.004079489, 0.004126781, 0.004184568, 0.004250938, 0.004324361");
                }
            }
        }
    }
}
