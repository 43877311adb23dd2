/* written by piqrit characterize --cell storage_6t --corner ff_n40C_1v95 --spec corners/sky130.toml --leave-out storage_6t/ff_n40C_1v95/hold from piqrit's own ngspice runs; do not edit */
library ("piqrit_storage_6t_ff_n40C_1v95") {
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
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_7x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
    }
    cell ("storage_6t") {
        area : 3.7536;
        cell_leakage_power : 0.01614758;
        leakage_power () {
            when : "!WL&Q";
            value : 0.01614756;
        }
        leakage_power () {
            when : "!WL&!Q";
            value : 0.0161476;
        }
        leakage_power () {
            when : "WL&BL&!BL_N&Q";
            value : 0.01614757;
        }
        leakage_power () {
            when : "WL&!BL&BL_N&!Q";
            value : 0.01614759;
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
            capacitance : 0.000881216;
            rise_capacitance : 0.0008811589;
            fall_capacitance : 0.0008812732;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.1022652, 0.1071225, 0.1142183, 0.1256172, 0.143187, 0.1722631, 0.2171053, 0.2812646, 0.3417808, 0.4022876, 0.4932973, 0.6198194, 0.7954798");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.0004078516, -0.0004078526, -0.0004078511, -0.0004078501, -0.0004078501, -0.00040785, -0.00040785, -0.00040785");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.0004078499, 0.0004078499, 0.0004078496, 0.0004078496, 0.00040785, 0.0004078502, 0.00040785, 0.0004078502");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.0004078516, -0.0004078526, -0.0004078511, -0.0004078501, -0.0004078501, -0.00040785, -0.00040785, -0.00040785");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.0004078499, 0.0004078499, 0.0004078496, 0.0004078496, 0.00040785, 0.0004078502, 0.00040785, 0.0004078502");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001584009;
            rise_capacitance : 0.0001584013;
            fall_capacitance : 0.0001584005;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.102741, 0.1073127, 0.1190307, 0.1484158, 0.2157569, 0.3376565, 0.5607986", \
"0.1102597, 0.1149921, 0.1271031, 0.1558439, 0.2231746, 0.3462463, 0.5695431", \
"0.1297854, 0.1340354, 0.1451996, 0.173624, 0.2405726, 0.3653654, 0.5887862", \
"0.1785609, 0.183127, 0.1942078, 0.2212185, 0.2848599, 0.409674, 0.6353278", \
"0.2967851, 0.300921, 0.3108293, 0.3360345, 0.397151, 0.5210032, 0.7467464", \
"0.5762138, 0.578961, 0.5885121, 0.6098446, 0.6671122, 0.7922174, 1.017376", \
"1.234581, 1.237419, 1.2431, 1.258484, 1.310453, 1.438571, 1.665072");
                }
                fall_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.102741, 0.1073127, 0.1190307, 0.1479137, 0.2157569, 0.3376565, 0.5607986", \
"0.1102597, 0.1149921, 0.1271031, 0.1558439, 0.2231746, 0.3462463, 0.5695431", \
"0.1297854, 0.1340354, 0.1461459, 0.1736253, 0.2405726, 0.3653654, 0.5887862", \
"0.1785609, 0.183127, 0.1942078, 0.2212188, 0.2848598, 0.4096734, 0.6353278", \
"0.2967851, 0.300921, 0.3108293, 0.3360349, 0.3971511, 0.521002, 0.7467569", \
"0.5762138, 0.578961, 0.5885121, 0.6098429, 0.6671125, 0.7922175, 1.017375", \
"1.234581, 1.237419, 1.2431, 1.258484, 1.310453, 1.438572, 1.665082");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("3.09012e-08, 3.089165e-08, 3.08937e-08, 3.089615e-08, 3.089654e-08, 3.0889e-08, 3.088326e-08, 3.088562e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-3.088543e-08, -3.088242e-08, -3.086351e-08, -3.068858e-08, -3.032891e-08, -3.034967e-08, -3.036155e-08, -3.038182e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-3.088544e-08, -3.088242e-08, -3.086351e-08, -3.06886e-08, -3.032892e-08, -3.03497e-08, -3.03616e-08, -3.038192e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("3.090119e-08, 3.089165e-08, 3.089369e-08, 3.089614e-08, 3.089654e-08, 3.088897e-08, 3.088324e-08, 3.088559e-08");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.000158381;
            rise_capacitance : 0.0001583814;
            fall_capacitance : 0.0001583806;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.102741, 0.1073127, 0.1190307, 0.1479137, 0.2157569, 0.3376565, 0.5607986", \
"0.1102597, 0.1149921, 0.1271031, 0.1558439, 0.2231746, 0.3462463, 0.5695431", \
"0.1297854, 0.1340354, 0.1461459, 0.1736253, 0.2405726, 0.3653654, 0.5887862", \
"0.1785609, 0.183127, 0.1942078, 0.2212188, 0.2848598, 0.4096734, 0.6353278", \
"0.2967851, 0.300921, 0.3108293, 0.3360349, 0.3971511, 0.521002, 0.7467569", \
"0.5762138, 0.578961, 0.5885121, 0.6098429, 0.6671125, 0.7922175, 1.017375", \
"1.234581, 1.237419, 1.2431, 1.258484, 1.310453, 1.438572, 1.665082");
                }
                fall_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.102741, 0.1073127, 0.1190307, 0.1484158, 0.2157569, 0.3376565, 0.5607986", \
"0.1102597, 0.1149921, 0.1271031, 0.1558439, 0.2231746, 0.3462463, 0.5695431", \
"0.1297854, 0.1340354, 0.1451996, 0.173624, 0.2405726, 0.3653654, 0.5887862", \
"0.1785609, 0.183127, 0.1942078, 0.2212185, 0.2848599, 0.409674, 0.6353278", \
"0.2967851, 0.300921, 0.3108293, 0.3360345, 0.397151, 0.5210032, 0.7467464", \
"0.5762138, 0.578961, 0.5885121, 0.6098446, 0.6671122, 0.7922174, 1.017376", \
"1.234581, 1.237419, 1.2431, 1.258484, 1.310453, 1.438571, 1.665072");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-3.088543e-08, -3.088242e-08, -3.086351e-08, -3.068858e-08, -3.032891e-08, -3.034967e-08, -3.036155e-08, -3.038182e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("3.09012e-08, 3.089165e-08, 3.08937e-08, 3.089615e-08, 3.089654e-08, 3.0889e-08, 3.088326e-08, 3.088562e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("3.090119e-08, 3.089165e-08, 3.089369e-08, 3.089614e-08, 3.089654e-08, 3.088897e-08, 3.088324e-08, 3.088559e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-3.088544e-08, -3.088242e-08, -3.086351e-08, -3.06886e-08, -3.032892e-08, -3.03497e-08, -3.03616e-08, -3.038192e-08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.01;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03027132, 0.03316005, 0.03788544, 0.04562, 0.05827991, 0.07906133, 0.1132643", \
"0.0360125, 0.03886894, 0.04354976, 0.05123056, 0.06381907, 0.08451146, 0.1185795", \
"0.04957388, 0.05245536, 0.05716233, 0.06483286, 0.07732534, 0.09782306, 0.1316211", \
"0.07537754, 0.07922836, 0.08524823, 0.09447244, 0.1082378, 0.1293214, 0.1631552", \
"0.1210188, 0.1262852, 0.1345375, 0.1472051, 0.1661825, 0.1938971, 0.2334427", \
"0.2073254, 0.2145449, 0.2258386, 0.2431773, 0.26921, 0.3073991, 0.3621687", \
"0.2783365, 0.2868093, 0.3000633, 0.3203894, 0.3508738, 0.395571, 0.4598115", \
"0.3797251, 0.3897047, 0.4053001, 0.4292092, 0.464983, 0.5173705, 0.5925724");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01558716, 0.01694532, 0.01917198, 0.02282113, 0.02880042, 0.03862262, 0.05477861", \
"0.02144739, 0.02274697, 0.0249037, 0.02847857, 0.03438612, 0.04413336, 0.06020858", \
"0.03456057, 0.03620425, 0.03873328, 0.04251303, 0.04815028, 0.05756941, 0.07334576", \
"0.05781403, 0.0602558, 0.06402626, 0.06969115, 0.07793909, 0.0895773, 0.1055549", \
"0.100536, 0.1041246, 0.1096933, 0.1181052, 0.1304357, 0.1479697, 0.1720971", \
"0.1834275, 0.1886627, 0.1967827, 0.2090653, 0.2271917, 0.2531607, 0.2892445", \
"0.2525572, 0.2588719, 0.2686405, 0.2834912, 0.3053614, 0.3367283, 0.3805452", \
"0.3520186, 0.3596002, 0.3714526, 0.389346, 0.4157073, 0.4535546, 0.5065432");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03671922, 0.04129339, 0.048799, 0.0611492, 0.08145781, 0.1148086, 0.1696492", \
"0.03698434, 0.04148134, 0.04893946, 0.06125857, 0.08155563, 0.1149523, 0.1699346", \
"0.04041302, 0.0444332, 0.05121121, 0.06272878, 0.08222278, 0.1153013, 0.1701734", \
"0.05286763, 0.05654938, 0.06256145, 0.07267577, 0.089977, 0.1201593, 0.1721874", \
"0.0703708, 0.07557772, 0.0837629, 0.09638107, 0.1157315, 0.1443148, 0.1911556", \
"0.09391042, 0.1008836, 0.1117816, 0.12875, 0.1542601, 0.1919485, 0.2469602", \
"0.1079979, 0.1160987, 0.1288411, 0.1485136, 0.1781509, 0.2217228, 0.2851009", \
"0.1241303, 0.1333652, 0.1481111, 0.1706977, 0.2052603, 0.2560176, 0.329253");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01445178, 0.01622126, 0.01912753, 0.02392177, 0.03182917, 0.04486313, 0.06636645", \
"0.01559976, 0.01709762, 0.01965316, 0.02408231, 0.0317629, 0.04478575, 0.06623019", \
"0.02264006, 0.02356695, 0.0253602, 0.02872761, 0.03490831, 0.04613476, 0.06631414", \
"0.04034722, 0.04164005, 0.04364269, 0.04671755, 0.05135001, 0.05914241, 0.07499977", \
"0.071764, 0.07419565, 0.07778841, 0.08291031, 0.09012037, 0.1001726, 0.1141162", \
"0.1207768, 0.1259855, 0.1336487, 0.1444795, 0.1588296, 0.1769117, 0.1996193", \
"0.1537564, 0.1607218, 0.1712314, 0.1863571, 0.2071347, 0.2335175, 0.265097", \
"0.1950538, 0.2040109, 0.2175968, 0.2378093, 0.2660928, 0.303518, 0.3492683");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998266, 0.002843897, 0.00258869, 0.002163719, 0.001458082, 0.0002903011, -0.001633945", \
"0.003055125, 0.002896552, 0.002633772, 0.002198311, 0.001479094, 0.0002934565, -0.001655116", \
"0.003308168, 0.003146754, 0.002881108, 0.002438101, 0.001695981, 0.0004685196, -0.001537236", \
"0.003970462, 0.003807567, 0.003537319, 0.003087413, 0.002342301, 0.001119927, -0.0009272833", \
"0.005323109, 0.005178591, 0.00493518, 0.004522393, 0.003823436, 0.002633013, 0.0006180993", \
"0.008064943, 0.007962221, 0.007778253, 0.007447689, 0.006856489, 0.005804423, 0.003961091", \
"0.01037136, 0.01030141, 0.01016756, 0.009908462, 0.009411193, 0.008476299, 0.006774566", \
"0.01368325, 0.01365842, 0.01359124, 0.01342963, 0.01306535, 0.0123018, 0.01080154");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998412, 0.00284467, 0.002588734, 0.002163753, 0.001457063, 0.0002886501, -0.001635075", \
"0.003055549, 0.002896963, 0.002634404, 0.002199395, 0.001481035, 0.0002940057, -0.001655915", \
"0.003309107, 0.003147961, 0.002882257, 0.002439667, 0.001698146, 0.0004708469, -0.001532816", \
"0.003972232, 0.003809819, 0.003539947, 0.003090427, 0.002345955, 0.001125535, -0.0009211623", \
"0.005328207, 0.00518351, 0.004940747, 0.004527715, 0.003829729, 0.002641829, 0.0006278781", \
"0.008077191, 0.007972768, 0.007789287, 0.007459692, 0.006872613, 0.005822367, 0.003977813", \
"0.01038774, 0.01031685, 0.01018381, 0.009926204, 0.00942966, 0.008497705, 0.00679692", \
"0.01370998, 0.01368479, 0.01361963, 0.01345653, 0.01309448, 0.01233106, 0.01083503");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03027163, 0.03315992, 0.03788111, 0.04561484, 0.05827431, 0.07905597, 0.1132579", \
"0.0360118, 0.03886863, 0.04354587, 0.05122376, 0.06381119, 0.08450493, 0.1185701", \
"0.04957379, 0.05245585, 0.05716374, 0.06482883, 0.0773199, 0.09781624, 0.1316094", \
"0.07537902, 0.07922989, 0.08524943, 0.09447222, 0.1082387, 0.1293184, 0.1631452", \
"0.1210202, 0.1262867, 0.1345384, 0.1472071, 0.1661841, 0.1938989, 0.2334393", \
"0.207335, 0.2145462, 0.2258375, 0.2431726, 0.2692124, 0.3074011, 0.3621667", \
"0.2783352, 0.2868036, 0.3000583, 0.3203923, 0.3508797, 0.3955923, 0.4598031", \
"0.3797295, 0.3896873, 0.4052976, 0.4292097, 0.4649818, 0.5173754, 0.5925866");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01558736, 0.01694571, 0.01917279, 0.02282246, 0.02880494, 0.03862804, 0.05478376", \
"0.02144888, 0.0227489, 0.02490637, 0.02848213, 0.0343883, 0.04413842, 0.06021727", \
"0.03456194, 0.03620502, 0.03873501, 0.04251214, 0.04815474, 0.05757449, 0.0733539", \
"0.05781317, 0.06025518, 0.06402465, 0.06969029, 0.07794416, 0.08957651, 0.1055618", \
"0.1005314, 0.1041225, 0.109689, 0.1181005, 0.130434, 0.1479651, 0.1720974", \
"0.1834264, 0.1886585, 0.1967828, 0.2090799, 0.2272048, 0.2531474, 0.2892538", \
"0.2525523, 0.2588629, 0.268651, 0.2834723, 0.3053399, 0.3367038, 0.3805744", \
"0.3520243, 0.3596245, 0.3714364, 0.3893488, 0.4157043, 0.4535383, 0.5065095");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03672011, 0.0412925, 0.04879976, 0.06114974, 0.08145871, 0.1148068, 0.1696691", \
"0.03696118, 0.041496, 0.04894504, 0.06125613, 0.08156528, 0.1149648, 0.1699345", \
"0.0404177, 0.04441595, 0.05123621, 0.06272644, 0.08223209, 0.1152984, 0.1702284", \
"0.05285677, 0.05655436, 0.06256082, 0.07268236, 0.0899773, 0.1201546, 0.1722106", \
"0.070381, 0.07557485, 0.08373209, 0.09642773, 0.1157272, 0.1442692, 0.1911614", \
"0.09387522, 0.1008614, 0.111815, 0.1286818, 0.1542541, 0.191964, 0.246915", \
"0.1080761, 0.1161642, 0.1288824, 0.1484114, 0.1779687, 0.2218243, 0.2851296", \
"0.1239485, 0.1334451, 0.1479774, 0.1707103, 0.2051879, 0.2558351, 0.3294308");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01444986, 0.01622074, 0.01912736, 0.02392214, 0.03183058, 0.04486741, 0.06637801", \
"0.01560008, 0.01709232, 0.01965375, 0.02408643, 0.03175762, 0.04478625, 0.06624028", \
"0.02263951, 0.0235664, 0.02536185, 0.02871611, 0.03490305, 0.04613534, 0.06629418", \
"0.04035925, 0.0416393, 0.04364704, 0.04672254, 0.05135101, 0.05914963, 0.07497442", \
"0.07178165, 0.07419855, 0.07778915, 0.08292849, 0.09012897, 0.1001626, 0.1141126", \
"0.1207848, 0.1259866, 0.1336512, 0.1444851, 0.1588214, 0.1768775, 0.1995997", \
"0.1536995, 0.160659, 0.1711712, 0.1864103, 0.207084, 0.2334993, 0.2650927", \
"0.1951399, 0.2040508, 0.2176932, 0.2378177, 0.2661032, 0.3034516, 0.3493892");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998412, 0.00284467, 0.002588734, 0.002163753, 0.001457063, 0.0002886501, -0.001635075", \
"0.003055592, 0.002896975, 0.002634363, 0.002199395, 0.001481035, 0.0002940057, -0.001655915", \
"0.003309101, 0.003147962, 0.002882338, 0.002439548, 0.001698118, 0.0004708469, -0.001532816", \
"0.003972391, 0.003809913, 0.003539981, 0.003090804, 0.002345963, 0.001125115, -0.000920671", \
"0.005327388, 0.005183508, 0.004940082, 0.004529185, 0.003829676, 0.002641929, 0.0006285882", \
"0.008075878, 0.007972797, 0.007788817, 0.007459962, 0.006869858, 0.005821166, 0.003978139", \
"0.01038737, 0.0103175, 0.01018414, 0.009924977, 0.009430024, 0.008497703, 0.006798527", \
"0.01370994, 0.01368172, 0.01361738, 0.01345626, 0.01309153, 0.012331, 0.01083502");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998266, 0.002843897, 0.00258869, 0.002163719, 0.001458082, 0.0002903011, -0.001633945", \
"0.00305511, 0.002896556, 0.002633773, 0.002198311, 0.001479094, 0.0002934565, -0.001655116", \
"0.003308169, 0.003146753, 0.002881107, 0.002437882, 0.001696083, 0.0004685196, -0.001537236", \
"0.003970462, 0.003807566, 0.003537319, 0.003087412, 0.002342303, 0.001120157, -0.0009272818", \
"0.005323105, 0.005178591, 0.004935181, 0.004522389, 0.003823436, 0.002632968, 0.0006180919", \
"0.008065841, 0.007962221, 0.00777825, 0.00744852, 0.006856494, 0.005804422, 0.003961108", \
"0.01037137, 0.01030144, 0.01016773, 0.00990847, 0.009411194, 0.008476303, 0.006774563", \
"0.01368327, 0.01365843, 0.01359126, 0.01342966, 0.01306531, 0.01230181, 0.01080154");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03023861, 0.03312448, 0.03784919, 0.04558614, 0.0582725, 0.0791013, 0.1133655", \
"0.03532456, 0.03815597, 0.04280187, 0.05044867, 0.06302235, 0.08374402, 0.1178926", \
"0.04830026, 0.05104935, 0.0555664, 0.06301102, 0.07526825, 0.0955392, 0.1291859", \
"0.07604612, 0.08014666, 0.08624803, 0.0948437, 0.1066651, 0.1259872, 0.1585264", \
"0.1179642, 0.1241165, 0.1336919, 0.1481847, 0.1692265, 0.1978374, 0.233315", \
"0.1922456, 0.2005168, 0.2135196, 0.233548, 0.2636425, 0.3075554, 0.3690947", \
"0.2521164, 0.2616226, 0.2765878, 0.2997231, 0.3346657, 0.3861625, 0.459936", \
"0.3370585, 0.3479549, 0.3651196, 0.3917158, 0.4319903, 0.4917034, 0.5781181");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0155402, 0.01688946, 0.01910497, 0.02274362, 0.0287202, 0.03854594, 0.05470942", \
"0.02065563, 0.02191937, 0.02402976, 0.02755, 0.03340391, 0.04311443, 0.05917911", \
"0.03085381, 0.03259556, 0.03528744, 0.03934393, 0.04526846, 0.05453787, 0.07016677", \
"0.04778378, 0.05021148, 0.05399534, 0.05977899, 0.06834266, 0.08064001, 0.09779076", \
"0.07877983, 0.08199543, 0.08705813, 0.09490139, 0.1067614, 0.1241233, 0.1487955", \
"0.1408619, 0.1449861, 0.1515624, 0.1617416, 0.1772941, 0.2005473, 0.2344955", \
"0.1940634, 0.1987358, 0.2062016, 0.2177471, 0.2354337, 0.2619022, 0.3008956", \
"0.2719625, 0.2773827, 0.2857792, 0.299, 0.3190606, 0.3490444, 0.3934729");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03669162, 0.04125298, 0.04873145, 0.06103437, 0.08127405, 0.1145232, 0.1692491", \
"0.03675834, 0.04122727, 0.04866409, 0.0609287, 0.08113521, 0.114396, 0.1691149", \
"0.03785343, 0.04185028, 0.0486927, 0.06039338, 0.08039847, 0.1136585, 0.1684502", \
"0.04479351, 0.04940435, 0.05666752, 0.06754268, 0.08416209, 0.1135132, 0.1659814", \
"0.05076509, 0.05624181, 0.06503478, 0.07898871, 0.100656, 0.1333943, 0.1795211", \
"0.05605344, 0.06215914, 0.07207698, 0.08802381, 0.1133561, 0.1531027, 0.2139982", \
"0.05863583, 0.06505482, 0.07550966, 0.09224864, 0.1190329, 0.1613917, 0.2273813", \
"0.06117871, 0.06789226, 0.07879019, 0.09640584, 0.1245166, 0.1692393, 0.2395259");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0145272, 0.01631127, 0.01923667, 0.02404962, 0.03198128, 0.04504226, 0.06655581", \
"0.01674999, 0.01815494, 0.02058987, 0.02482585, 0.03224497, 0.04514807, 0.06663698", \
"0.02601319, 0.02717532, 0.02889059, 0.03198556, 0.03771326, 0.04833828, 0.06773374", \
"0.04518335, 0.04685511, 0.04940414, 0.05325056, 0.05895306, 0.06721103, 0.08186291", \
"0.08271809, 0.08521498, 0.08900149, 0.09465122, 0.1029051, 0.1146299, 0.1310695", \
"0.1561536, 0.1601397, 0.166315, 0.1754504, 0.1882693, 0.2060594, 0.2302654", \
"0.2159886, 0.2212624, 0.229237, 0.2410421, 0.2576213, 0.2802772, 0.3106126", \
"0.300854, 0.3075615, 0.3178893, 0.3330077, 0.3543126, 0.3839007, 0.4225854");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.003045378, 0.002889486, 0.00263307, 0.002208489, 0.001505764, 0.0003444775, -0.001570853", \
"0.003243704, 0.003075972, 0.002801827, 0.002353748, 0.001624784, 0.0004369741, -0.00150195", \
"0.004041349, 0.003834274, 0.003508715, 0.002998784, 0.002188209, 0.0008973652, -0.001154033", \
"0.006149344, 0.006025065, 0.005773304, 0.005243397, 0.00422153, 0.002663155, 0.0003405917", \
"0.009458611, 0.009472968, 0.009462176, 0.009360751, 0.009003826, 0.007985696, 0.005395804", \
"0.0156139, 0.01576049, 0.0159656, 0.01621866, 0.01645827, 0.01649623, 0.01584654", \
"0.02074734, 0.02096978, 0.02129401, 0.02173593, 0.02227399, 0.02279228, 0.02295434", \
"0.02818064, 0.02848772, 0.02894522, 0.02959735, 0.03045812, 0.03147657, 0.03243193");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.003045341, 0.002889366, 0.002632983, 0.002208316, 0.001505781, 0.0003444256, -0.001570461", \
"0.003243721, 0.003075973, 0.002801685, 0.002353745, 0.001624797, 0.0004371301, -0.00150216", \
"0.004041519, 0.003834265, 0.003508721, 0.002998618, 0.002188492, 0.0008972461, -0.001154036", \
"0.006150087, 0.006025622, 0.005774162, 0.005243857, 0.004221852, 0.002663303, 0.0003400929", \
"0.009461195, 0.009475344, 0.009464059, 0.009362881, 0.009006345, 0.007988173, 0.005398399", \
"0.01562125, 0.01576751, 0.01597059, 0.0162232, 0.01646262, 0.01650193, 0.01585366", \
"0.02075824, 0.02098149, 0.02130233, 0.02174381, 0.0222801, 0.02279934, 0.02296262", \
"0.02819808, 0.02850482, 0.02896181, 0.02961159, 0.03046898, 0.03148767, 0.03244552");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.01;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03027163, 0.03315992, 0.03788111, 0.04561484, 0.05827431, 0.07905597, 0.1132579", \
"0.0360118, 0.03886863, 0.04354587, 0.05122376, 0.06381119, 0.08450493, 0.1185701", \
"0.04957379, 0.05245585, 0.05716374, 0.06482883, 0.0773199, 0.09781624, 0.1316094", \
"0.07537902, 0.07922989, 0.08524943, 0.09447222, 0.1082387, 0.1293184, 0.1631452", \
"0.1210202, 0.1262867, 0.1345384, 0.1472071, 0.1661841, 0.1938989, 0.2334393", \
"0.207335, 0.2145462, 0.2258375, 0.2431726, 0.2692124, 0.3074011, 0.3621667", \
"0.2783352, 0.2868036, 0.3000583, 0.3203923, 0.3508797, 0.3955923, 0.4598031", \
"0.3797295, 0.3896873, 0.4052976, 0.4292097, 0.4649818, 0.5173754, 0.5925866");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01558736, 0.01694571, 0.01917279, 0.02282246, 0.02880494, 0.03862804, 0.05478376", \
"0.02144888, 0.0227489, 0.02490637, 0.02848213, 0.0343883, 0.04413842, 0.06021727", \
"0.03456194, 0.03620502, 0.03873501, 0.04251214, 0.04815474, 0.05757449, 0.0733539", \
"0.05781317, 0.06025518, 0.06402465, 0.06969029, 0.07794416, 0.08957651, 0.1055618", \
"0.1005314, 0.1041225, 0.109689, 0.1181005, 0.130434, 0.1479651, 0.1720974", \
"0.1834264, 0.1886585, 0.1967828, 0.2090799, 0.2272048, 0.2531474, 0.2892538", \
"0.2525523, 0.2588629, 0.268651, 0.2834723, 0.3053399, 0.3367038, 0.3805744", \
"0.3520243, 0.3596245, 0.3714364, 0.3893488, 0.4157043, 0.4535383, 0.5065095");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03672011, 0.0412925, 0.04879976, 0.06114974, 0.08145871, 0.1148068, 0.1696691", \
"0.03696118, 0.041496, 0.04894504, 0.06125613, 0.08156528, 0.1149648, 0.1699345", \
"0.0404177, 0.04441595, 0.05123621, 0.06272644, 0.08223209, 0.1152984, 0.1702284", \
"0.05285677, 0.05655436, 0.06256082, 0.07268236, 0.0899773, 0.1201546, 0.1722106", \
"0.070381, 0.07557485, 0.08373209, 0.09642773, 0.1157272, 0.1442692, 0.1911614", \
"0.09387522, 0.1008614, 0.111815, 0.1286818, 0.1542541, 0.191964, 0.246915", \
"0.1080761, 0.1161642, 0.1288824, 0.1484115, 0.1779687, 0.2218243, 0.2851296", \
"0.1239485, 0.1334451, 0.1479774, 0.1707103, 0.2051843, 0.2558351, 0.3294308");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01444986, 0.01622074, 0.01912736, 0.02392214, 0.03183058, 0.04486741, 0.06637801", \
"0.01560008, 0.01709232, 0.01965375, 0.02408643, 0.03175762, 0.04478625, 0.06624028", \
"0.02263951, 0.0235664, 0.02536185, 0.02871611, 0.03490305, 0.04613534, 0.06629418", \
"0.04035925, 0.0416393, 0.04364704, 0.04672254, 0.05135101, 0.05914963, 0.07497442", \
"0.07178165, 0.07419855, 0.07778915, 0.08292849, 0.09012897, 0.1001626, 0.1141126", \
"0.1207848, 0.1259866, 0.1336512, 0.1444851, 0.1588214, 0.1768775, 0.1995997", \
"0.1536995, 0.160659, 0.1711712, 0.1864103, 0.207084, 0.2334993, 0.2650927", \
"0.1951399, 0.2040508, 0.2176932, 0.2378177, 0.2661032, 0.3034516, 0.3493892");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998412, 0.00284467, 0.002588734, 0.002163753, 0.001457063, 0.0002886501, -0.001635075", \
"0.003055592, 0.002896975, 0.002634363, 0.002199395, 0.001481035, 0.0002940057, -0.001655915", \
"0.003309101, 0.003147962, 0.002882338, 0.002439548, 0.001698118, 0.0004708469, -0.001532816", \
"0.003972391, 0.003809913, 0.003539981, 0.003090804, 0.002345963, 0.001125115, -0.000920671", \
"0.005327388, 0.005183508, 0.004940082, 0.004529184, 0.003829676, 0.002641929, 0.0006285882", \
"0.008075878, 0.007972797, 0.007788817, 0.007459962, 0.006869858, 0.005821166, 0.003978139", \
"0.01038737, 0.0103175, 0.01018414, 0.009924977, 0.009430024, 0.008497703, 0.006798527", \
"0.01370994, 0.01368172, 0.01361738, 0.01345626, 0.01309153, 0.012331, 0.01083502");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998266, 0.002843897, 0.00258869, 0.002163719, 0.001458082, 0.0002903011, -0.001633945", \
"0.00305511, 0.002896556, 0.002633773, 0.002198311, 0.001479094, 0.0002934565, -0.001655116", \
"0.003308169, 0.003146753, 0.002881107, 0.002437882, 0.001696083, 0.0004685196, -0.001537236", \
"0.003970462, 0.003807566, 0.003537319, 0.003087412, 0.002342303, 0.001120157, -0.0009272818", \
"0.005323105, 0.005178591, 0.004935181, 0.004522389, 0.003823436, 0.002632968, 0.0006180919", \
"0.008065841, 0.007962221, 0.00777825, 0.00744852, 0.006856494, 0.005804422, 0.003961108", \
"0.01037137, 0.01030144, 0.01016773, 0.00990847, 0.009411194, 0.008476303, 0.006774563", \
"0.01368327, 0.01365843, 0.01359126, 0.01342966, 0.01306531, 0.01230181, 0.01080154");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03027132, 0.03316005, 0.03788544, 0.04562, 0.05827991, 0.07906133, 0.1132643", \
"0.0360125, 0.03886894, 0.04354976, 0.05123056, 0.06381907, 0.08451146, 0.1185795", \
"0.04957388, 0.05245536, 0.05716233, 0.06483286, 0.07732534, 0.09782306, 0.1316211", \
"0.07537754, 0.07922836, 0.08524823, 0.09447244, 0.1082378, 0.1293214, 0.1631552", \
"0.1210188, 0.1262852, 0.1345375, 0.1472051, 0.1661825, 0.1938971, 0.2334427", \
"0.2073254, 0.2145449, 0.2258386, 0.2431773, 0.26921, 0.3073991, 0.3621687", \
"0.2783365, 0.2868093, 0.3000633, 0.3203894, 0.3508738, 0.395571, 0.4598115", \
"0.3797251, 0.3897047, 0.4053001, 0.4292092, 0.464983, 0.5173705, 0.5925724");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01558716, 0.01694532, 0.01917198, 0.02282113, 0.02880042, 0.03862262, 0.05477861", \
"0.02144739, 0.02274697, 0.0249037, 0.02847857, 0.03438612, 0.04413336, 0.06020858", \
"0.03456057, 0.03620425, 0.03873328, 0.04251303, 0.04815028, 0.05756941, 0.07334576", \
"0.05781403, 0.0602558, 0.06402626, 0.06969115, 0.07793909, 0.0895773, 0.1055549", \
"0.100536, 0.1041246, 0.1096933, 0.1181052, 0.1304357, 0.1479697, 0.1720971", \
"0.1834275, 0.1886627, 0.1967827, 0.2090653, 0.2271917, 0.2531607, 0.2892445", \
"0.2525572, 0.2588719, 0.2686405, 0.2834912, 0.3053614, 0.3367283, 0.3805452", \
"0.3520186, 0.3596002, 0.3714526, 0.389346, 0.4157073, 0.4535546, 0.5065432");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03671922, 0.04129339, 0.048799, 0.0611492, 0.08145781, 0.1148086, 0.1696492", \
"0.03698434, 0.04148134, 0.04893946, 0.06125857, 0.08155563, 0.1149523, 0.1699346", \
"0.04041302, 0.0444332, 0.05121121, 0.06272878, 0.08222278, 0.1153013, 0.1701734", \
"0.05286763, 0.05654938, 0.06256145, 0.07267577, 0.089977, 0.1201593, 0.1721874", \
"0.0703708, 0.07557772, 0.0837629, 0.09638107, 0.1157315, 0.1443148, 0.1911556", \
"0.09391042, 0.1008836, 0.1117816, 0.12875, 0.1542601, 0.1919485, 0.2469602", \
"0.1079979, 0.1160987, 0.1288411, 0.1485136, 0.1781509, 0.2217228, 0.2851009", \
"0.1241303, 0.1333652, 0.1481111, 0.1706977, 0.2052603, 0.2560176, 0.329253");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01445178, 0.01622126, 0.01912753, 0.02392177, 0.03182917, 0.04486313, 0.06636645", \
"0.01559976, 0.01709762, 0.01965316, 0.02408231, 0.0317629, 0.04478575, 0.06623019", \
"0.02264006, 0.02356695, 0.0253602, 0.02872761, 0.03490831, 0.04613476, 0.06631414", \
"0.04034722, 0.04164005, 0.04364269, 0.04671755, 0.05135001, 0.05914241, 0.07499977", \
"0.071764, 0.07419565, 0.07778841, 0.08291031, 0.09012037, 0.1001726, 0.1141162", \
"0.1207768, 0.1259855, 0.1336487, 0.1444795, 0.1588296, 0.1769115, 0.1996193", \
"0.1537564, 0.1607218, 0.1712314, 0.1863571, 0.2071347, 0.2335175, 0.265097", \
"0.1950538, 0.204011, 0.2175968, 0.2378093, 0.2660927, 0.303518, 0.3492683");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998266, 0.002843897, 0.00258869, 0.002163719, 0.001458082, 0.0002903011, -0.001633945", \
"0.003055125, 0.002896552, 0.002633772, 0.002198311, 0.001479094, 0.0002934565, -0.001655116", \
"0.003308168, 0.003146754, 0.002881108, 0.002438101, 0.001695981, 0.0004685196, -0.001537236", \
"0.003970462, 0.003807567, 0.003537319, 0.003087413, 0.002342301, 0.001119927, -0.0009272833", \
"0.005323109, 0.005178591, 0.00493518, 0.004522393, 0.003823436, 0.002633013, 0.0006180993", \
"0.008064943, 0.007962221, 0.007778253, 0.007447689, 0.006856489, 0.005804423, 0.003961091", \
"0.01037136, 0.01030141, 0.01016756, 0.009908462, 0.009411193, 0.008476299, 0.006774566", \
"0.01368325, 0.01365842, 0.01359124, 0.01342963, 0.01306535, 0.0123018, 0.01080154");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002998412, 0.00284467, 0.002588734, 0.002163753, 0.001457063, 0.0002886501, -0.001635075", \
"0.003055549, 0.002896963, 0.002634404, 0.002199395, 0.001481035, 0.0002940057, -0.001655915", \
"0.003309107, 0.003147961, 0.002882257, 0.002439667, 0.001698146, 0.0004708469, -0.001532816", \
"0.003972232, 0.003809819, 0.003539947, 0.003090427, 0.002345955, 0.001125535, -0.0009211623", \
"0.005328207, 0.00518351, 0.004940747, 0.004527715, 0.003829729, 0.002641829, 0.0006278781", \
"0.008077191, 0.007972768, 0.007789287, 0.007459692, 0.006872613, 0.005822356, 0.003977813", \
"0.01038774, 0.01031685, 0.01018381, 0.009926205, 0.00942966, 0.008497705, 0.00679692", \
"0.01370998, 0.01368479, 0.01361963, 0.01345653, 0.01309448, 0.01233106, 0.01083503");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0302389, 0.0331244, 0.03785186, 0.04559117, 0.05827152, 0.07910418, 0.1133651", \
"0.03532509, 0.03815537, 0.04280447, 0.05044857, 0.06302336, 0.08374412, 0.1178906", \
"0.04829943, 0.05104894, 0.0555665, 0.06300833, 0.07526724, 0.09553663, 0.1291873", \
"0.07604591, 0.080146, 0.08624883, 0.09484446, 0.1066651, 0.1259916, 0.1585225", \
"0.1179652, 0.124117, 0.1336921, 0.1481831, 0.1692262, 0.1978358, 0.2333151", \
"0.1922423, 0.2005207, 0.2135193, 0.233544, 0.2636424, 0.3075551, 0.3690934", \
"0.2521159, 0.2616288, 0.2765878, 0.2997241, 0.3346629, 0.3861618, 0.4599359", \
"0.3370607, 0.3479549, 0.3651236, 0.3917111, 0.4319947, 0.4917129, 0.5781208");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01554027, 0.01688964, 0.01910479, 0.02274398, 0.02872033, 0.03854601, 0.05470982", \
"0.02065595, 0.02191958, 0.02402972, 0.02755008, 0.03340399, 0.04311464, 0.05917839", \
"0.03085444, 0.03259476, 0.03528411, 0.03934184, 0.04526858, 0.05453786, 0.07016537", \
"0.0477857, 0.05020886, 0.05399554, 0.05977951, 0.06834605, 0.08063996, 0.09778937", \
"0.078786, 0.08200222, 0.08705481, 0.09491189, 0.1067544, 0.1241233, 0.1487964", \
"0.1408731, 0.1449755, 0.1515416, 0.1617461, 0.1772775, 0.2005567, 0.2344833", \
"0.1940489, 0.1987393, 0.2062003, 0.217734, 0.2353941, 0.2618895, 0.3008743", \
"0.2719558, 0.2773413, 0.2857713, 0.2989357, 0.3189747, 0.3491208, 0.3935266");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03669352, 0.04125306, 0.04870677, 0.06103778, 0.08127469, 0.1145055, 0.1692636", \
"0.03673956, 0.04124973, 0.04866093, 0.06093006, 0.0811358, 0.1144015, 0.1690987", \
"0.03785508, 0.04185394, 0.04869384, 0.06036818, 0.08041214, 0.113639, 0.1684551", \
"0.04479283, 0.04940443, 0.05667193, 0.06753167, 0.08416515, 0.1135168, 0.1659792", \
"0.05076268, 0.05623088, 0.06503498, 0.07898334, 0.1006641, 0.1333958, 0.1795206", \
"0.05603655, 0.06215996, 0.07207811, 0.08802368, 0.1133557, 0.1531014, 0.2140287", \
"0.05865955, 0.06506328, 0.07550975, 0.09224206, 0.1190208, 0.1614026, 0.2273817", \
"0.06116494, 0.06789839, 0.07881614, 0.09637844, 0.1245518, 0.1692463, 0.2395252");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.01452699, 0.01631167, 0.01923468, 0.02405511, 0.03197997, 0.04504081, 0.06656728", \
"0.01674788, 0.01815552, 0.02058518, 0.02482814, 0.03224805, 0.04515019, 0.06664265", \
"0.02601303, 0.02717214, 0.02890235, 0.03197276, 0.03771572, 0.04835418, 0.06773476", \
"0.04520211, 0.0468531, 0.04939986, 0.05325914, 0.05893619, 0.06721284, 0.08187431", \
"0.08270032, 0.08519594, 0.0889705, 0.09466756, 0.1028804, 0.1146539, 0.1310745", \
"0.1561034, 0.1601798, 0.1663055, 0.1754455, 0.1882949, 0.2060721, 0.2302938", \
"0.2160353, 0.2212704, 0.2292087, 0.2410148, 0.2577039, 0.2803437, 0.310456", \
"0.3008401, 0.3076218, 0.3179274, 0.3328484, 0.3544988, 0.3838634, 0.4224705");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.003045341, 0.002889366, 0.002632983, 0.002208316, 0.001505781, 0.0003444256, -0.001570461", \
"0.0032437, 0.00307598, 0.002801908, 0.002353745, 0.001624797, 0.0004371301, -0.00150216", \
"0.004041409, 0.003834299, 0.003508657, 0.002998824, 0.002188566, 0.0008972218, -0.001154036", \
"0.006150086, 0.006025525, 0.005774232, 0.005243959, 0.004221782, 0.002663537, 0.0003407533", \
"0.009461408, 0.009475379, 0.009464028, 0.009362979, 0.009006522, 0.007988144, 0.00539845", \
"0.01562105, 0.01576799, 0.01597059, 0.01622252, 0.01646315, 0.01650194, 0.01585394", \
"0.02075841, 0.02098113, 0.02130233, 0.02174404, 0.02228247, 0.02279941, 0.02296264", \
"0.02819816, 0.02850529, 0.02895958, 0.02960845, 0.03046864, 0.03148893, 0.03244552");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.003045378, 0.002889486, 0.00263307, 0.002208489, 0.001505764, 0.0003444775, -0.001570853", \
"0.0032436, 0.003075977, 0.002801787, 0.002353748, 0.001624784, 0.0004369741, -0.00150195", \
"0.00404109, 0.003834273, 0.00350871, 0.002998589, 0.002188302, 0.0008972094, -0.001154033", \
"0.006149344, 0.006025063, 0.00577356, 0.005243367, 0.004221503, 0.002663115, 0.000340328", \
"0.009458614, 0.00947297, 0.009462145, 0.009360739, 0.009003929, 0.0079857, 0.005395607", \
"0.01561376, 0.0157605, 0.01596559, 0.01621847, 0.01645827, 0.01649644, 0.01584657", \
"0.0207474, 0.02096968, 0.02129401, 0.02173593, 0.02227398, 0.02279241, 0.02295437", \
"0.02818089, 0.02848774, 0.02894522, 0.02959731, 0.03045777, 0.0314768, 0.03243193");
                }
            }
        }
    }
}
