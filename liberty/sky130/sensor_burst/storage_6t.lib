/* written by piqrit characterize --cell storage_6t --corner sensor_burst --spec corners/sky130.toml --leave-out storage_6t/sensor_burst/hold from piqrit's own ngspice runs; do not edit */
library ("piqrit_storage_6t_sensor_burst") {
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
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_8x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
        index_2 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("storage_6t") {
        area : 3.7536;
        cell_leakage_power : 0.01195905;
        leakage_power () {
            when : "!WL&Q";
            value : 0.01195904;
        }
        leakage_power () {
            when : "!WL&!Q";
            value : 0.01195907;
        }
        leakage_power () {
            when : "WL&BL&!BL_N&Q";
            value : 0.01195904;
        }
        leakage_power () {
            when : "WL&!BL&BL_N&!Q";
            value : 0.01195906;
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
        latch ("IQ", "IQ_N") {
            enable : "WL";
            data_in : "BL";
        }
        pin ("WL") {
            direction : "input";
            clock : "true";
            capacitance : 0.0008119367;
            rise_capacitance : 0.0008118325;
            fall_capacitance : 0.0008120409;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.3309306, 0.3434882, 0.3657866, 0.4012542, 0.4593698, 0.5532003, 0.7075866, 0.9679487, 1.385332, 1.977257, 2.846614, 4.165977, 6.161572");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0001489927, -0.0001489929, -0.0001489928, -0.0001489926, -0.0001489926, -0.0001489925, -0.0001489926");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.0001489924, 0.0001489925, 0.0001489924, 0.0001489924, 0.0001489927, 0.0001489927, 0.0001489927");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0001489927, -0.0001489929, -0.0001489928, -0.0001489926, -0.0001489926, -0.0001489925, -0.0001489926");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.0001489924, 0.0001489925, 0.0001489924, 0.0001489924, 0.0001489927, 0.0001489927, 0.0001489927");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001739642;
            rise_capacitance : 0.0001739657;
            fall_capacitance : 0.0001739626;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    index_2 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    values ("0.3293087, 0.3464477, 0.395194, 0.520542, 0.8515188, 1.695411, 2.452329, 3.599548", \
"0.348143, 0.3656272, 0.4125405, 0.5369832, 0.8686401, 1.719234, 2.480614, 3.616775", \
"0.396882, 0.4138745, 0.4616251, 0.5870142, 0.9198983, 1.770633, 2.53437, 3.678146", \
"0.5282652, 0.5445046, 0.5919459, 0.7166146, 1.04893, 1.901554, 2.667089, 3.828008", \
"0.9185428, 0.9348882, 0.979018, 1.09539, 1.414976, 2.250704, 3.034951, 4.200794", \
"2.005631, 2.020519, 2.060496, 2.165953, 2.45556, 3.230824, 4.002582, 5.180466", \
"3.108454, 3.121417, 3.156373, 3.253111, 3.51904, 4.257883, 5.02109, 6.185547", \
"4.889413, 4.900922, 4.928273, 5.00889, 5.24576, 5.948514, 6.705151, 7.862944");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    index_2 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    values ("0.3293087, 0.3464477, 0.395194, 0.520542, 0.8515188, 1.695408, 2.452329, 3.599548", \
"0.348143, 0.3656272, 0.4125405, 0.5369832, 0.8686401, 1.719231, 2.480614, 3.616794", \
"0.396882, 0.4138745, 0.4616251, 0.5870143, 0.9199008, 1.770644, 2.53437, 3.678146", \
"0.5282652, 0.5445046, 0.5919459, 0.7166157, 1.048931, 1.901552, 2.667082, 3.828007", \
"0.9185428, 0.9348882, 0.979018, 1.095389, 1.414975, 2.250706, 3.034943, 4.200794", \
"2.005631, 2.020519, 2.060496, 2.165953, 2.455554, 3.230834, 4.002582, 5.180478", \
"3.108454, 3.121417, 3.156373, 3.253111, 3.51904, 4.257881, 5.021091, 6.185551", \
"4.889413, 4.900922, 4.928273, 5.00889, 5.245759, 5.948508, 6.705138, 7.862941");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("5.715464e-08, 5.721614e-08, 5.716626e-08, 5.72081e-08, 5.722708e-08, 5.716965e-08, 5.715765e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-5.712948e-08, -5.712586e-08, -5.705349e-08, -5.702373e-08, -5.708777e-08, -5.711549e-08, -5.711995e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-5.712951e-08, -5.712591e-08, -5.705355e-08, -5.702379e-08, -5.708783e-08, -5.711563e-08, -5.712015e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("5.715464e-08, 5.721608e-08, 5.716622e-08, 5.720806e-08, 5.722702e-08, 5.716954e-08, 5.715745e-08");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.0001738902;
            rise_capacitance : 0.0001738918;
            fall_capacitance : 0.0001738887;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    index_2 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    values ("0.3293087, 0.3464477, 0.395194, 0.520542, 0.8515188, 1.695408, 2.452329, 3.599548", \
"0.348143, 0.3656272, 0.4125405, 0.5369832, 0.8686401, 1.719231, 2.480614, 3.616794", \
"0.396882, 0.4138745, 0.4616251, 0.5870143, 0.9199008, 1.770644, 2.53437, 3.678146", \
"0.5282652, 0.5445046, 0.5919459, 0.7166157, 1.048931, 1.901552, 2.667082, 3.828007", \
"0.9185428, 0.9348882, 0.979018, 1.095389, 1.414975, 2.250706, 3.034943, 4.200794", \
"2.005631, 2.020519, 2.060496, 2.165953, 2.455554, 3.230834, 4.002582, 5.180478", \
"3.108454, 3.121417, 3.156373, 3.253111, 3.51904, 4.257881, 5.021091, 6.185551", \
"4.889413, 4.900922, 4.928273, 5.00889, 5.245759, 5.948508, 6.705138, 7.862941");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    index_2 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 3.716, 5.976");
                    values ("0.3293087, 0.3464477, 0.395194, 0.520542, 0.8515188, 1.695411, 2.452329, 3.599548", \
"0.348143, 0.3656272, 0.4125405, 0.5369832, 0.8686401, 1.719234, 2.480614, 3.616775", \
"0.396882, 0.4138745, 0.4616251, 0.5870142, 0.9198983, 1.770633, 2.53437, 3.678146", \
"0.5282652, 0.5445046, 0.5919459, 0.7166146, 1.04893, 1.901554, 2.667089, 3.828008", \
"0.9185428, 0.9348882, 0.979018, 1.09539, 1.414976, 2.250704, 3.034951, 4.200794", \
"2.005631, 2.020519, 2.060496, 2.165953, 2.45556, 3.230824, 4.002582, 5.180466", \
"3.108454, 3.121417, 3.156373, 3.253111, 3.51904, 4.257883, 5.02109, 6.185547", \
"4.889413, 4.900922, 4.928273, 5.00889, 5.24576, 5.948514, 6.705151, 7.862944");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-5.712948e-08, -5.712586e-08, -5.705349e-08, -5.702373e-08, -5.708777e-08, -5.711549e-08, -5.711995e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("5.715464e-08, 5.721614e-08, 5.716626e-08, 5.72081e-08, 5.722708e-08, 5.716965e-08, 5.715765e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("5.715464e-08, 5.721608e-08, 5.716622e-08, 5.720806e-08, 5.722702e-08, 5.716954e-08, 5.715745e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-5.712951e-08, -5.712591e-08, -5.705355e-08, -5.702379e-08, -5.708783e-08, -5.711563e-08, -5.712015e-08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.01;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1124365, 0.1252523, 0.1461981, 0.1804304, 0.2364228, 0.3282397, 0.4790878", \
"0.131526, 0.1443262, 0.1652566, 0.19948, 0.2554369, 0.3471484, 0.4977616", \
"0.1823692, 0.1950839, 0.2159023, 0.2499734, 0.3057709, 0.3972974, 0.547658", \
"0.3150583, 0.3276295, 0.3482516, 0.3821259, 0.437726, 0.529041, 0.679006", \
"0.6311912, 0.6497551, 0.6778987, 0.7193689, 0.7787451, 0.8702051, 1.02025", \
"1.336706, 1.366914, 1.412876, 1.480799, 1.577972, 1.712821, 1.894856", \
"2.983961, 3.031762, 3.105077, 3.214363, 3.372017, 3.59253, 3.891905");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0418124, 0.04569025, 0.0520344, 0.06242125, 0.07943466, 0.1073876, 0.1533557", \
"0.06095032, 0.06480662, 0.07113312, 0.08149452, 0.09847906, 0.1263842, 0.1722333", \
"0.112425, 0.1160799, 0.1221661, 0.1322819, 0.1490137, 0.1766701, 0.2222782", \
"0.2365563, 0.2424868, 0.2514182, 0.2644493, 0.2828402, 0.3096414, 0.3542814", \
"0.5182146, 0.5284403, 0.5438472, 0.5663617, 0.5981016, 0.6413496, 0.6985779", \
"1.178673, 1.196071, 1.222436, 1.261096, 1.315808, 1.390663, 1.489792", \
"2.774706, 2.803609, 2.847662, 2.912815, 3.005776, 3.133821, 3.304618");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.120571, 0.1391787, 0.1694592, 0.218525, 0.2980868, 0.4280906, 0.6410324", \
"0.120838, 0.139412, 0.1695914, 0.2187229, 0.2985452, 0.4286717, 0.6421854", \
"0.1236163, 0.1418302, 0.1715579, 0.2200219, 0.2992737, 0.4293551, 0.6428472", \
"0.1515912, 0.166868, 0.1924549, 0.2358451, 0.3093544, 0.4343152, 0.6451993", \
"0.2288338, 0.2448554, 0.2685484, 0.306147, 0.3704022, 0.4818666, 0.675532", \
"0.3483642, 0.3753788, 0.4162512, 0.4760429, 0.5602864, 0.6754092, 0.8448556", \
"0.4928672, 0.5365355, 0.6030512, 0.7023397, 0.8446301, 1.04091, 1.302275");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03559824, 0.04063556, 0.04889477, 0.0625345, 0.08499897, 0.122025, 0.1830562", \
"0.03539086, 0.04046832, 0.04876506, 0.06241601, 0.08488621, 0.1218664, 0.1827957", \
"0.03981886, 0.0438957, 0.05097558, 0.06327809, 0.08476078, 0.121716, 0.1826466", \
"0.0676045, 0.07109106, 0.07630244, 0.08438053, 0.1000508, 0.1297789, 0.1843999", \
"0.1270375, 0.1331985, 0.1424309, 0.1557411, 0.1741286, 0.1987092, 0.2354647", \
"0.2395328, 0.2494961, 0.2654779, 0.2895451, 0.3232447, 0.3682121, 0.4257677", \
"0.485562, 0.5044331, 0.5179598, 0.5423744, 0.5957836, 0.6768251, 0.7851773");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120175, 0.001080493, 0.0010133, 0.0008995558, 0.0007081058, 0.0003885677, -0.0001404925", \
"0.001110757, 0.001070795, 0.001003412, 0.0008896866, 0.0006979508, 0.0003765037, -0.0001576106", \
"0.001135018, 0.001093009, 0.001022681, 0.0009049005, 0.0007083644, 0.0003815847, -0.0001590477", \
"0.00124045, 0.001195609, 0.001121843, 0.001000495, 0.0008002032, 0.0004662351, -8.84163e-05", \
"0.001511191, 0.001468072, 0.001395486, 0.001272737, 0.001067179, 0.0007272706, 0.0001731107", \
"0.002121008, 0.002087177, 0.002027661, 0.001922055, 0.001735717, 0.001412629, 0.0008599715", \
"0.003495116, 0.003482709, 0.003454264, 0.003393224, 0.003265889, 0.003013587, 0.002537717");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120171, 0.001080519, 0.001013222, 0.0008993567, 0.0007075037, 0.0003874851, -0.0001416929", \
"0.00111105, 0.001070956, 0.001003732, 0.0008897921, 0.0006980155, 0.0003761839, -0.0001588478", \
"0.001135246, 0.001093231, 0.00102295, 0.0009052718, 0.0007088732, 0.0003822143, -0.0001587307", \
"0.001241248, 0.001196456, 0.001122719, 0.001001962, 0.0008015716, 0.0004680585, -8.572432e-05", \
"0.001513905, 0.001470679, 0.001398145, 0.001276241, 0.001070817, 0.0007311917, 0.0001771288", \
"0.002126662, 0.002093136, 0.002033709, 0.001928703, 0.001743258, 0.001420837, 0.0008689381", \
"0.003505981, 0.003494294, 0.003467013, 0.003407334, 0.003279194, 0.003029609, 0.002555835");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1124265, 0.1252442, 0.1461832, 0.1804122, 0.2364009, 0.3282072, 0.4790447", \
"0.1315277, 0.1443113, 0.1652439, 0.1994391, 0.2553828, 0.3470866, 0.4976671", \
"0.1823608, 0.1950682, 0.2158854, 0.2499504, 0.3057297, 0.3972363, 0.5475523", \
"0.3150423, 0.327612, 0.3482302, 0.3821033, 0.4376843, 0.5289652, 0.6788847", \
"0.6311682, 0.6497296, 0.6778715, 0.7193296, 0.7786967, 0.8701326, 1.020131", \
"1.336696, 1.366902, 1.412873, 1.480763, 1.57793, 1.712733, 1.894757", \
"2.983928, 3.031774, 3.105071, 3.214326, 3.372024, 3.592512, 3.891854");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04181785, 0.04569828, 0.05204728, 0.0624363, 0.07945827, 0.1074145, 0.1533943", \
"0.06095912, 0.06482074, 0.07114908, 0.08152471, 0.09853347, 0.1264439, 0.1723255", \
"0.1124326, 0.1160942, 0.1221854, 0.1323039, 0.1490528, 0.1767299, 0.2223911", \
"0.2365722, 0.2425091, 0.2514408, 0.2644943, 0.2828782, 0.3097165, 0.3544008", \
"0.518251, 0.5284798, 0.5438898, 0.5664235, 0.5981669, 0.6414426, 0.6987255", \
"1.178682, 1.196087, 1.222448, 1.261157, 1.315884, 1.390733, 1.489973", \
"2.7747, 2.80361, 2.847686, 2.912805, 3.005754, 3.133839, 3.304672");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1205619, 0.1391768, 0.1694402, 0.2184776, 0.2981374, 0.428073, 0.6410623", \
"0.1208017, 0.1393491, 0.169666, 0.218605, 0.2984718, 0.4288129, 0.6421612", \
"0.1236613, 0.1419039, 0.1715616, 0.2198641, 0.2992925, 0.429288, 0.6432415", \
"0.1516834, 0.1668926, 0.1924764, 0.2358712, 0.3093609, 0.4344079, 0.645177", \
"0.2288443, 0.244902, 0.2685911, 0.3061781, 0.3705103, 0.481899, 0.6759813", \
"0.3483302, 0.3754113, 0.4162406, 0.4760893, 0.5603775, 0.675478, 0.8450264", \
"0.493025, 0.5365203, 0.6032855, 0.7025132, 0.8446114, 1.040953, 1.302442");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03562478, 0.04063303, 0.0489061, 0.06253692, 0.0849924, 0.1220454, 0.1830552", \
"0.03539846, 0.04046159, 0.04878432, 0.06245463, 0.08489663, 0.1218935, 0.1828213", \
"0.03981504, 0.04391648, 0.0509921, 0.0632894, 0.08476426, 0.1217233, 0.1826662", \
"0.06758814, 0.07105713, 0.07625873, 0.08434067, 0.1000048, 0.1297295, 0.1844191", \
"0.1269224, 0.1331179, 0.1423851, 0.15565, 0.1740655, 0.1986042, 0.2353063", \
"0.2395153, 0.2494608, 0.2653687, 0.2894076, 0.3230807, 0.3679999, 0.4255633", \
"0.4851505, 0.5043908, 0.5179407, 0.5421528, 0.5957125, 0.6771564, 0.7851798");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120171, 0.001080519, 0.001013222, 0.0008993567, 0.0007075037, 0.0003874851, -0.0001416929", \
"0.001111083, 0.001070954, 0.001003704, 0.0008897921, 0.0006980155, 0.0003761839, -0.0001588478", \
"0.001135237, 0.001093209, 0.001023031, 0.0009053224, 0.0007087731, 0.0003822144, -0.0001587307", \
"0.001241163, 0.001196438, 0.001122815, 0.001001554, 0.0008015668, 0.0004679482, -8.575215e-05", \
"0.001513914, 0.001470742, 0.001398259, 0.001275904, 0.001070339, 0.0007311077, 0.0001771025", \
"0.002126658, 0.002093141, 0.002033781, 0.00192874, 0.001743385, 0.001420872, 0.0008689412", \
"0.003506199, 0.003494292, 0.003467065, 0.003407399, 0.003279208, 0.003029588, 0.002555756");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120175, 0.001080493, 0.0010133, 0.0008995558, 0.0007081058, 0.0003885677, -0.0001404925", \
"0.001110756, 0.001070795, 0.001003411, 0.0008896866, 0.0006979508, 0.0003765037, -0.0001576106", \
"0.001135018, 0.001092964, 0.00102268, 0.0009049003, 0.0007083643, 0.0003815847, -0.0001590477", \
"0.001240447, 0.001195509, 0.001121845, 0.001000587, 0.0008002032, 0.0004662351, -8.841629e-05", \
"0.001511195, 0.001468071, 0.001395486, 0.001272751, 0.001067196, 0.0007272689, 0.0001731521", \
"0.002121018, 0.002087176, 0.002027534, 0.001922059, 0.001735902, 0.001412588, 0.0008598892", \
"0.003495115, 0.003482709, 0.003454168, 0.003393293, 0.003265884, 0.00301363, 0.002537702");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1133595, 0.1262039, 0.1471948, 0.1815083, 0.2376224, 0.329599, 0.4806261", \
"0.1313655, 0.1441623, 0.1650972, 0.1993543, 0.2554214, 0.3473604, 0.4983529", \
"0.1804113, 0.1929957, 0.2136414, 0.2475211, 0.303144, 0.3946137, 0.5451617", \
"0.3112919, 0.324313, 0.3449056, 0.378047, 0.4323749, 0.5222588, 0.6709527", \
"0.6090968, 0.6286535, 0.6588608, 0.7043329, 0.7706722, 0.8653211, 1.01066", \
"1.281687, 1.310305, 1.35476, 1.422195, 1.521895, 1.665586, 1.86691", \
"2.876266, 2.918566, 2.984268, 3.083992, 3.231365, 3.444165, 3.744652");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04271125, 0.04661192, 0.05299031, 0.06342888, 0.08051398, 0.10855, 0.1546157", \
"0.06071127, 0.06455655, 0.07086597, 0.08122961, 0.09825327, 0.1262407, 0.1722742", \
"0.1095109, 0.1132246, 0.119205, 0.1291562, 0.1456983, 0.1732004, 0.2187909", \
"0.2238205, 0.2297967, 0.2389331, 0.2525043, 0.2719003, 0.2992622, 0.3431847", \
"0.4859749, 0.495397, 0.5098377, 0.5313407, 0.5625687, 0.6061672, 0.6657765", \
"1.111583, 1.126271, 1.148902, 1.182707, 1.231878, 1.300996, 1.39623", \
"2.646836, 2.669872, 2.705319, 2.758241, 2.835213, 2.944215, 3.094387");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1204843, 0.1390815, 0.1692111, 0.2181596, 0.2975419, 0.427278, 0.6399727", \
"0.1205133, 0.1389809, 0.169118, 0.2179077, 0.2974596, 0.427145, 0.6400264", \
"0.1202158, 0.1383628, 0.16831, 0.2170223, 0.296401, 0.4261365, 0.639281", \
"0.1189478, 0.1355706, 0.163435, 0.2106049, 0.2901563, 0.4209771, 0.6351689", \
"0.126986, 0.1440788, 0.1720868, 0.2186783, 0.2941331, 0.4151621, 0.6181885", \
"0.1409738, 0.1587261, 0.1878967, 0.2355825, 0.3137935, 0.4413764, 0.64827", \
"0.1628586, 0.1822315, 0.2137685, 0.26508, 0.3476222, 0.4808699, 0.6954342");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03573926, 0.04076045, 0.04905587, 0.06272781, 0.08524343, 0.1223355, 0.183383", \
"0.03576872, 0.04083429, 0.04913665, 0.06282466, 0.08533883, 0.1224155, 0.1834775", \
"0.04403728, 0.04780597, 0.05440264, 0.06601004, 0.08657224, 0.1228018, 0.1837623", \
"0.07976728, 0.08362719, 0.0893639, 0.09776097, 0.1119949, 0.1394075, 0.1910694", \
"0.1533584, 0.1600796, 0.1701029, 0.1845204, 0.2046388, 0.2319311, 0.2689721", \
"0.2921853, 0.304984, 0.323803, 0.3507289, 0.3880936, 0.4375695, 0.500957", \
"0.5429305, 0.5669484, 0.602722, 0.6547143, 0.7269437, 0.8225239, 0.9440555");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120102, 0.001081286, 0.00101545, 0.0009037971, 0.0007154441, 0.000399919, -0.0001245294", \
"0.00113223, 0.00109177, 0.001024154, 0.0009108783, 0.0007211907, 0.0004047903, -0.0001205078", \
"0.001239682, 0.001193428, 0.001117309, 0.0009925892, 0.0007893316, 0.0004584677, -8.027372e-05", \
"0.001659892, 0.001604157, 0.001510417, 0.00136042, 0.001125458, 0.0007539967, 0.0001638661", \
"0.002574203, 0.002556725, 0.002517658, 0.002429932, 0.00223536, 0.001828965, 0.0011422", \
"0.004357919, 0.004387167, 0.004422413, 0.004452475, 0.004445455, 0.004328044, 0.003940855", \
"0.008200301, 0.008297864, 0.008438815, 0.00862825, 0.008858784, 0.009096462, 0.009242215");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120133, 0.001081224, 0.00101543, 0.0009037986, 0.0007154373, 0.0003999499, -0.0001245881", \
"0.00113231, 0.001091796, 0.001024189, 0.0009108747, 0.0007212299, 0.0004048689, -0.0001203907", \
"0.001240191, 0.001193585, 0.001117528, 0.0009929143, 0.0007895797, 0.0004587851, -7.972542e-05", \
"0.001661549, 0.001605186, 0.001511003, 0.001360989, 0.001126173, 0.0007548393, 0.0001649562", \
"0.002577917, 0.00255987, 0.002519553, 0.002431259, 0.002236535, 0.001830583, 0.001144", \
"0.004365646, 0.004394374, 0.004426979, 0.004455336, 0.004447761, 0.004330296, 0.003943875", \
"0.008200481, 0.008298664, 0.008441933, 0.008634142, 0.008863788, 0.009100625, 0.009246924");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.01;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1124265, 0.1252442, 0.1461832, 0.1804122, 0.2364009, 0.3282072, 0.4790447", \
"0.1315277, 0.1443113, 0.1652439, 0.1994391, 0.2553828, 0.3470866, 0.4976671", \
"0.1823608, 0.1950682, 0.2158854, 0.2499504, 0.3057297, 0.3972363, 0.5475523", \
"0.3150423, 0.327612, 0.3482302, 0.3821033, 0.4376843, 0.5289652, 0.6788847", \
"0.6311682, 0.6497296, 0.6778715, 0.7193296, 0.7786967, 0.8701326, 1.020131", \
"1.336696, 1.366902, 1.412873, 1.480763, 1.57793, 1.712733, 1.894757", \
"2.983928, 3.031774, 3.105071, 3.214326, 3.372024, 3.592512, 3.891854");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04181785, 0.04569828, 0.05204728, 0.0624363, 0.07945827, 0.1074145, 0.1533943", \
"0.06095912, 0.06482074, 0.07114908, 0.08152471, 0.09853347, 0.1264439, 0.1723255", \
"0.1124326, 0.1160942, 0.1221854, 0.1323039, 0.1490528, 0.1767299, 0.2223911", \
"0.2365722, 0.2425091, 0.2514408, 0.2644943, 0.2828782, 0.3097165, 0.3544008", \
"0.518251, 0.5284798, 0.5438898, 0.5664235, 0.5981669, 0.6414426, 0.6987255", \
"1.178682, 1.196087, 1.222448, 1.261157, 1.315884, 1.390733, 1.489973", \
"2.7747, 2.80361, 2.847686, 2.912805, 3.005754, 3.133839, 3.304672");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1205619, 0.1391768, 0.1694402, 0.2184776, 0.2981374, 0.428073, 0.6410623", \
"0.120803, 0.1393491, 0.169666, 0.218605, 0.2984718, 0.4288129, 0.6421612", \
"0.1236613, 0.1419039, 0.1715616, 0.2198641, 0.2992925, 0.429288, 0.6432415", \
"0.1516834, 0.1668926, 0.1924764, 0.2358712, 0.3093609, 0.4344079, 0.645177", \
"0.2288443, 0.244902, 0.2685911, 0.3061781, 0.3705103, 0.481899, 0.6759813", \
"0.3483302, 0.3754113, 0.4162406, 0.4760893, 0.5603775, 0.675478, 0.8450264", \
"0.493025, 0.5365203, 0.6032855, 0.7025132, 0.8446114, 1.040953, 1.302442");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03562478, 0.04063303, 0.0489061, 0.06253692, 0.0849924, 0.1220454, 0.1830552", \
"0.03539846, 0.04046159, 0.04878432, 0.06245463, 0.08489663, 0.1218935, 0.1828213", \
"0.03981504, 0.04391648, 0.0509921, 0.0632894, 0.08476426, 0.1217233, 0.1826662", \
"0.06758814, 0.07105713, 0.07625873, 0.08434067, 0.1000048, 0.1297295, 0.1844191", \
"0.1269224, 0.1331179, 0.1423851, 0.15565, 0.1740655, 0.1986042, 0.2353063", \
"0.2395153, 0.2494608, 0.2653687, 0.2894076, 0.3230807, 0.3679999, 0.4255633", \
"0.4851505, 0.5043908, 0.5179407, 0.5421528, 0.5957125, 0.6771564, 0.7851798");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120171, 0.001080519, 0.001013222, 0.0008993567, 0.0007075037, 0.0003874851, -0.0001416929", \
"0.001111082, 0.001070954, 0.001003704, 0.0008897921, 0.0006980155, 0.0003761839, -0.0001588478", \
"0.001135237, 0.001093209, 0.001023031, 0.0009053224, 0.0007087731, 0.0003822144, -0.0001587307", \
"0.001241163, 0.001196438, 0.001122815, 0.001001554, 0.0008015668, 0.0004679482, -8.575215e-05", \
"0.001513914, 0.001470742, 0.001398259, 0.001275904, 0.001070339, 0.0007311077, 0.0001771025", \
"0.002126658, 0.002093141, 0.002033781, 0.00192874, 0.001743385, 0.001420872, 0.0008689412", \
"0.003506199, 0.003494292, 0.003467065, 0.003407399, 0.003279208, 0.003029588, 0.002555756");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120175, 0.001080493, 0.0010133, 0.0008995558, 0.0007081058, 0.0003885677, -0.0001404925", \
"0.001110756, 0.001070795, 0.001003411, 0.0008896866, 0.0006979508, 0.0003765037, -0.0001576106", \
"0.001135018, 0.001092964, 0.00102268, 0.0009049003, 0.0007083643, 0.0003815847, -0.0001590477", \
"0.001240447, 0.001195509, 0.001121845, 0.001000587, 0.0008002032, 0.0004662351, -8.841629e-05", \
"0.001511195, 0.001468071, 0.001395486, 0.001272751, 0.001067196, 0.0007272689, 0.0001731521", \
"0.002121018, 0.002087176, 0.002027534, 0.001922059, 0.001735902, 0.001412588, 0.0008598892", \
"0.003495115, 0.003482709, 0.003454168, 0.003393293, 0.003265884, 0.00301363, 0.002537702");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1124365, 0.1252523, 0.1461981, 0.1804304, 0.2364228, 0.3282397, 0.4790878", \
"0.131526, 0.1443262, 0.1652566, 0.19948, 0.2554369, 0.3471484, 0.4977616", \
"0.1823692, 0.1950839, 0.2159023, 0.2499734, 0.3057709, 0.3972974, 0.547658", \
"0.3150583, 0.3276295, 0.3482516, 0.3821259, 0.437726, 0.529041, 0.679006", \
"0.6311912, 0.6497551, 0.6778987, 0.7193689, 0.7787451, 0.8702051, 1.02025", \
"1.336706, 1.366914, 1.412876, 1.480799, 1.577972, 1.712821, 1.894856", \
"2.983961, 3.031762, 3.105077, 3.214363, 3.372017, 3.59253, 3.891905");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0418124, 0.04569025, 0.0520344, 0.06242125, 0.07943466, 0.1073876, 0.1533557", \
"0.06095032, 0.06480662, 0.07113312, 0.08149452, 0.09847906, 0.1263842, 0.1722333", \
"0.112425, 0.1160799, 0.1221661, 0.1322819, 0.1490137, 0.1766701, 0.2222782", \
"0.2365563, 0.2424868, 0.2514182, 0.2644493, 0.2828402, 0.3096414, 0.3542814", \
"0.5182146, 0.5284403, 0.5438472, 0.5663617, 0.5981016, 0.6413496, 0.6985779", \
"1.178673, 1.196071, 1.222436, 1.261096, 1.315808, 1.390663, 1.489792", \
"2.774706, 2.803609, 2.847662, 2.912815, 3.005776, 3.133821, 3.304618");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.120571, 0.1391787, 0.1694592, 0.218525, 0.2980868, 0.4280906, 0.6410324", \
"0.120838, 0.139412, 0.1695914, 0.2187229, 0.2985452, 0.4286717, 0.6421854", \
"0.1236163, 0.1418302, 0.1715579, 0.2200219, 0.2992737, 0.4293551, 0.6428472", \
"0.1515912, 0.166868, 0.1924549, 0.2358451, 0.3093544, 0.4343152, 0.6451993", \
"0.2288338, 0.2448554, 0.2685484, 0.306147, 0.3704022, 0.4818666, 0.675532", \
"0.3483642, 0.3753788, 0.4162512, 0.4760429, 0.5602864, 0.6754092, 0.8448556", \
"0.4928672, 0.5365355, 0.6030512, 0.7023397, 0.8446301, 1.04091, 1.302275");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03559824, 0.04063556, 0.04889477, 0.0625345, 0.08499897, 0.122025, 0.1830562", \
"0.03539086, 0.04046832, 0.04876506, 0.06241601, 0.08488622, 0.1218664, 0.1827957", \
"0.03981886, 0.0438957, 0.05097558, 0.06327809, 0.08476078, 0.121716, 0.1826466", \
"0.0676045, 0.07109106, 0.07630244, 0.08438053, 0.1000508, 0.1297789, 0.1843999", \
"0.1270375, 0.1331985, 0.1424309, 0.1557411, 0.1741286, 0.1987092, 0.2354647", \
"0.2395328, 0.2494961, 0.2654779, 0.2895451, 0.3232447, 0.3682121, 0.4257677", \
"0.485562, 0.5044331, 0.5179598, 0.5423744, 0.5957836, 0.6768251, 0.7851773");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120175, 0.001080493, 0.0010133, 0.0008995558, 0.0007081058, 0.0003885677, -0.0001404925", \
"0.001110757, 0.001070795, 0.001003412, 0.0008896866, 0.0006979508, 0.0003765037, -0.0001576106", \
"0.001135018, 0.001093009, 0.001022681, 0.0009049005, 0.0007083644, 0.0003815847, -0.0001590477", \
"0.00124045, 0.001195609, 0.001121843, 0.001000495, 0.0008002032, 0.0004662351, -8.84163e-05", \
"0.001511191, 0.001468072, 0.001395486, 0.001272737, 0.001067179, 0.0007272706, 0.0001731107", \
"0.002121008, 0.002087177, 0.002027661, 0.001922055, 0.001735717, 0.001412629, 0.0008599715", \
"0.003495116, 0.003482709, 0.003454264, 0.003393224, 0.003265889, 0.003013587, 0.002537717");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120171, 0.001080519, 0.001013222, 0.0008993567, 0.0007075037, 0.0003874851, -0.0001416929", \
"0.00111105, 0.001070956, 0.001003732, 0.0008897921, 0.0006980155, 0.0003761839, -0.0001588478", \
"0.001135246, 0.001093231, 0.00102295, 0.0009052718, 0.0007088733, 0.0003822143, -0.0001587307", \
"0.001241248, 0.001196456, 0.001122719, 0.001001962, 0.0008015716, 0.0004680585, -8.572432e-05", \
"0.001513905, 0.001470679, 0.001398145, 0.001276241, 0.001070817, 0.0007311917, 0.0001771288", \
"0.002126662, 0.002093136, 0.002033709, 0.001928703, 0.001743258, 0.001420837, 0.0008689381", \
"0.003505981, 0.003494294, 0.003467013, 0.003407334, 0.003279194, 0.003029609, 0.002555835");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1133567, 0.1262019, 0.1471926, 0.1815088, 0.2376234, 0.3295977, 0.480627", \
"0.1313622, 0.1441605, 0.1650984, 0.1993522, 0.255419, 0.3473543, 0.4983523", \
"0.1804054, 0.19299, 0.2136343, 0.2475149, 0.3031337, 0.394594, 0.5451332", \
"0.311285, 0.3243093, 0.3449016, 0.3780365, 0.4323548, 0.5222293, 0.6709197", \
"0.609106, 0.6286505, 0.658859, 0.7043263, 0.770667, 0.8653102, 1.010623", \
"1.281691, 1.310306, 1.354769, 1.422198, 1.521896, 1.665581, 1.866898", \
"2.876261, 2.918583, 2.984279, 3.083986, 3.231364, 3.444156, 3.744633");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04271443, 0.04661401, 0.05299192, 0.06342839, 0.08051276, 0.1085484, 0.1546143", \
"0.06071388, 0.06455722, 0.07086636, 0.08123169, 0.0982571, 0.1262472, 0.1722798", \
"0.1095182, 0.1132294, 0.1192086, 0.1291602, 0.1457109, 0.1732173, 0.218825", \
"0.2237974, 0.2298336, 0.2389806, 0.2525045, 0.2719123, 0.2992831, 0.3432332", \
"0.485982, 0.4953374, 0.5098283, 0.531346, 0.5625409, 0.6062275, 0.6657898", \
"1.111609, 1.126292, 1.148856, 1.182713, 1.231864, 1.301019, 1.396135", \
"2.646874, 2.669903, 2.705223, 2.75835, 2.83517, 2.944038, 3.094391");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1204876, 0.139081, 0.1692196, 0.2181593, 0.2975427, 0.4272765, 0.6399426", \
"0.1205132, 0.1390128, 0.1690995, 0.2179058, 0.2974557, 0.4272177, 0.6399585", \
"0.1201857, 0.1384415, 0.1683152, 0.2170083, 0.2962361, 0.4261904, 0.6390819", \
"0.1189901, 0.1355483, 0.1633896, 0.210555, 0.2901404, 0.4211486, 0.63497", \
"0.1269927, 0.1440601, 0.1721442, 0.2187526, 0.2939938, 0.4151526, 0.6182906", \
"0.1411098, 0.1586985, 0.1878626, 0.2356177, 0.3137711, 0.441321, 0.6483066", \
"0.1627755, 0.1821822, 0.213863, 0.2650208, 0.347623, 0.4808331, 0.6954657");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03573397, 0.04076139, 0.04905376, 0.06272796, 0.08524301, 0.1223343, 0.1833951", \
"0.03577058, 0.04082795, 0.04914393, 0.06282499, 0.08533988, 0.1224099, 0.1834767", \
"0.04402751, 0.04780298, 0.05438892, 0.06599511, 0.086569, 0.1228009, 0.1837486", \
"0.07980352, 0.08359973, 0.08936089, 0.09774883, 0.1120108, 0.1394334, 0.1910746", \
"0.1533059, 0.1599966, 0.1700963, 0.1845085, 0.2046442, 0.2319131, 0.2690466", \
"0.2922839, 0.304949, 0.323817, 0.3509217, 0.3881556, 0.4375477, 0.5008684", \
"0.543001, 0.5670354, 0.6028626, 0.6548238, 0.7270989, 0.8226802, 0.9438183");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120133, 0.001081224, 0.00101543, 0.0009037986, 0.0007154373, 0.0003999499, -0.0001245881", \
"0.001132295, 0.001091799, 0.001024198, 0.0009108747, 0.0007212299, 0.0004048689, -0.0001203907", \
"0.001240116, 0.001193651, 0.001117519, 0.0009929202, 0.0007896122, 0.0004587878, -7.972542e-05", \
"0.001661524, 0.001605246, 0.001511038, 0.001360989, 0.001126179, 0.0007548718, 0.0001649726", \
"0.002577742, 0.002559805, 0.002519568, 0.002431256, 0.002236493, 0.001830595, 0.001144342", \
"0.004365534, 0.004394354, 0.004426986, 0.004455358, 0.004447704, 0.004330262, 0.00394389", \
"0.008200553, 0.008298843, 0.008442127, 0.008634156, 0.008863796, 0.009100833, 0.009246788");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001120102, 0.001081286, 0.00101545, 0.0009037971, 0.0007154441, 0.000399919, -0.0001245294", \
"0.00113223, 0.00109178, 0.001024157, 0.0009108783, 0.0007211907, 0.0004047903, -0.0001205078", \
"0.00123969, 0.00119339, 0.001117236, 0.0009925895, 0.0007893293, 0.0004584171, -8.027372e-05", \
"0.001659897, 0.001604192, 0.001510462, 0.001360377, 0.001125457, 0.0007540037, 0.0001638646", \
"0.002574263, 0.002556725, 0.002517683, 0.002429941, 0.002235355, 0.001828959, 0.0011422", \
"0.004357915, 0.004387195, 0.004422396, 0.004452475, 0.004445454, 0.004328043, 0.003940861", \
"0.008200398, 0.008297693, 0.008438784, 0.00862827, 0.008858793, 0.009096282, 0.009242285");
                }
            }
        }
    }
}
