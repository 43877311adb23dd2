/* written by piqrit characterize --cell tg_latch --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_sensor_burst") {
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
    lu_table_template ("constraint_15x15") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
        index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
    }
    lu_table_template ("pulse_14") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.1084846;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.09182172;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.1297038;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.1675705;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.0585083;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.1771413;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.02616186;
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
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001240046;
            rise_capacitance : 0.001240048;
            fall_capacitance : 0.001240043;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    values ("0.1499114, 0.1560827, 0.1662569, 0.1824956, 0.2089946, 0.2514803, 0.3161335, 0.4166895, 0.5615108, 0.7691311, 1.066962, 1.251797, 1.475942, 1.7375, 2.044328", \
"0.1559582, 0.162186, 0.1718011, 0.1881717, 0.2142183, 0.2556424, 0.3206962, 0.4202983, 0.5657254, 0.7721343, 1.065766, 1.255416, 1.479705, 1.741347, 2.048218", \
"0.1684248, 0.1747527, 0.1845246, 0.1998367, 0.2255943, 0.2662125, 0.329199, 0.4282591, 0.5714907, 0.7808537, 1.071302, 1.261236, 1.485746, 1.747538, 2.054467", \
"0.1885365, 0.1950255, 0.2043942, 0.2200954, 0.2458057, 0.2852942, 0.3496424, 0.4445395, 0.5848778, 0.7886586, 1.080207, 1.270605, 1.489533, 1.750679, 2.056619", \
"0.2206669, 0.2267446, 0.236499, 0.2521489, 0.2767798, 0.3170087, 0.3806224, 0.4738294, 0.6110536, 0.8091017, 1.099259, 1.285669, 1.505128, 1.766645, 2.072741", \
"0.2744595, 0.2802521, 0.2899436, 0.3051957, 0.3292381, 0.3681933, 0.4307236, 0.5222079, 0.6548493, 0.8494764, 1.127143, 1.309879, 1.5302, 1.7854, 2.09066", \
"0.3654272, 0.3711188, 0.3796522, 0.3942744, 0.417755, 0.4550915, 0.5144339, 0.601633, 0.7289456, 0.9135545, 1.179083, 1.354257, 1.570518, 1.826561, 2.124108", \
"0.5169464, 0.5220442, 0.5304683, 0.5435543, 0.5659336, 0.5999668, 0.6525058, 0.7313768, 0.8475958, 1.019691, 1.28006, 1.445161, 1.64799, 1.892761, 2.190821", \
"0.7667898, 0.770666, 0.7777772, 0.7889716, 0.807044, 0.8346896, 0.8766423, 0.9402623, 1.040471, 1.195333, 1.432855, 1.594686, 1.792355, 2.021617, 2.306676", \
"1.169777, 1.173239, 1.177165, 1.184623, 1.195297, 1.212401, 1.237224, 1.276696, 1.350418, 1.47271, 1.680801, 1.832399, 2.012655, 2.233537, 2.506536", \
"1.819957, 1.820587, 1.820624, 1.82064, 1.821656, 1.820901, 1.816711, 1.819332, 1.847773, 1.922073, 2.078549, 2.205719, 2.36649, 2.574851, 2.825676", \
"2.280697, 2.279306, 2.276836, 2.272182, 2.264703, 2.251346, 2.22892, 2.203494, 2.203511, 2.238848, 2.362887, 2.469941, 2.615139, 2.809297, 3.046627", \
"2.865501, 2.862113, 2.856262, 2.845375, 2.828096, 2.798861, 2.751776, 2.692989, 2.651486, 2.644188, 2.720737, 2.807563, 2.934541, 3.10774, 3.33509", \
"3.606981, 3.600849, 3.590372, 3.57184, 3.542114, 3.493163, 3.4148, 3.313352, 3.224194, 3.161357, 3.17759, 3.23928, 3.339233, 3.487247, 3.690954", \
"4.548119, 4.5382, 4.522287, 4.493281, 4.448422, 4.374534, 4.255786, 4.101727, 3.950356, 3.813186, 3.759273, 3.788514, 3.854318, 3.976938, 4.152538");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    values ("0.3002374, 0.3056822, 0.3157694, 0.3329925, 0.358767, 0.4007119, 0.468684, 0.5714548, 0.7274701, 0.95127, 1.263521, 1.459459, 1.691834, 1.963491, 2.274791", \
"0.292949, 0.2996819, 0.3097617, 0.325642, 0.3527093, 0.3945949, 0.4609958, 0.5634147, 0.7204656, 0.9471187, 1.258167, 1.458376, 1.690153, 1.96097, 2.271147", \
"0.2814163, 0.2881334, 0.298181, 0.3153468, 0.3410005, 0.3841354, 0.4503215, 0.5538584, 0.7118979, 0.9372876, 1.25049, 1.44927, 1.679102, 1.954183, 2.262131", \
"0.2660556, 0.2727672, 0.2827896, 0.2985753, 0.3255077, 0.3670984, 0.4344165, 0.5373674, 0.6958963, 0.9189699, 1.232379, 1.4335, 1.666064, 1.937778, 2.24922", \
"0.2447352, 0.2514467, 0.261462, 0.2785974, 0.3041312, 0.3470525, 0.4141926, 0.5166018, 0.6738066, 0.8977751, 1.21527, 1.413149, 1.647285, 1.92086, 2.234738", \
"0.2385347, 0.2440027, 0.2528086, 0.2688273, 0.2947308, 0.3367732, 0.4030921, 0.5028651, 0.6546703, 0.8762229, 1.187791, 1.385994, 1.619993, 1.89306, 2.206196", \
"0.2972421, 0.3017145, 0.3083307, 0.3211234, 0.3398815, 0.3707553, 0.4213235, 0.5042327, 0.645368, 0.8580329, 1.158798, 1.356486, 1.588928, 1.859307, 2.168584", \
"0.4297331, 0.4334211, 0.4396479, 0.4497471, 0.4604434, 0.4795891, 0.4996555, 0.5456298, 0.6550371, 0.8442564, 1.139287, 1.331069, 1.554612, 1.819599, 2.129385", \
"0.6263587, 0.629295, 0.6336609, 0.6393733, 0.6446705, 0.6530351, 0.6540427, 0.650218, 0.7110622, 0.8739238, 1.138149, 1.312793, 1.539288, 1.791012, 2.090666", \
"0.937242, 0.936552, 0.9359578, 0.9317269, 0.9219198, 0.9094243, 0.8668444, 0.8040359, 0.8220116, 0.9496077, 1.179351, 1.344309, 1.542978, 1.77943, 2.075163", \
"1.437573, 1.431869, 1.422183, 1.403091, 1.365588, 1.313992, 1.197474, 1.034985, 0.9841502, 1.075215, 1.274253, 1.427779, 1.604787, 1.827519, 2.102873", \
"1.791924, 1.783374, 1.766827, 1.736283, 1.680535, 1.601778, 1.432944, 1.198795, 1.100697, 1.16548, 1.340985, 1.479261, 1.664376, 1.881137, 2.146778", \
"2.241257, 2.22762, 2.205088, 2.158492, 2.080874, 1.967571, 1.732711, 1.411929, 1.252583, 1.286634, 1.432896, 1.555061, 1.724734, 1.943944, 2.209555", \
"2.811843, 2.791562, 2.757954, 2.69533, 2.587686, 2.431289, 2.114955, 1.678504, 1.445234, 1.441727, 1.554359, 1.663489, 1.812739, 2.016304, 2.276616", \
"3.534449, 3.509082, 3.46269, 3.377081, 3.231853, 3.01891, 2.598322, 2.019885, 1.691557, 1.638693, 1.71592, 1.806026, 1.938292, 2.126784, 2.372371");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    values ("-0.1206067, -0.1266461, -0.1372529, -0.1538101, -0.180449, -0.2214307, -0.2875917, -0.3816161, -0.5195014, -0.7113183, -0.9881106, -1.1584, -1.364161, -1.602339, -1.879227", \
"-0.1252606, -0.1319932, -0.1420388, -0.1587229, -0.1855663, -0.2268547, -0.2920554, -0.386641, -0.5235922, -0.7180371, -0.9867463, -1.161841, -1.367736, -1.605987, -1.88291", \
"-0.1336753, -0.1404948, -0.1506736, -0.1669171, -0.1940901, -0.2358791, -0.3003992, -0.3944269, -0.5291588, -0.722654, -0.9920119, -1.167375, -1.367566, -1.605076, -1.880936", \
"-0.1482424, -0.1545536, -0.1649516, -0.1815377, -0.2079107, -0.249113, -0.3133229, -0.4073246, -0.5422261, -0.7300751, -1.000482, -1.171044, -1.376776, -1.61449, -1.890439", \
"-0.1724729, -0.1783413, -0.1890949, -0.2055687, -0.2321258, -0.2739379, -0.3364217, -0.4282647, -0.5609809, -0.7499009, -1.014103, -1.185326, -1.385613, -1.622783, -1.897743", \
"-0.2115235, -0.2184085, -0.2283653, -0.2450251, -0.271549, -0.3125516, -0.3734791, -0.4644539, -0.593259, -0.7772446, -1.040797, -1.213627, -1.409362, -1.647064, -1.922227", \
"-0.2697752, -0.2764892, -0.286538, -0.302344, -0.3279508, -0.3681831, -0.428655, -0.5171026, -0.6437391, -0.8270504, -1.085918, -1.256089, -1.453701, -1.686098, -1.961568", \
"-0.3490765, -0.355027, -0.364685, -0.3807063, -0.4051742, -0.4439476, -0.5027974, -0.5901948, -0.7166037, -0.8974177, -1.153198, -1.321415, -1.515284, -1.748877, -2.016562", \
"-0.4538856, -0.4607492, -0.470227, -0.4852874, -0.5091008, -0.546341, -0.603001, -0.6882725, -0.8124425, -0.9921743, -1.245622, -1.41179, -1.607711, -1.834885, -2.109494", \
"-0.5923595, -0.5986736, -0.6081445, -0.623304, -0.6459116, -0.6821059, -0.7373086, -0.8206685, -0.9419085, -1.119692, -1.370956, -1.534332, -1.724163, -1.956643, -2.227069", \
"-0.7713991, -0.7770457, -0.7866214, -0.8009797, -0.8227741, -0.8579954, -0.9119193, -0.9937329, -1.113636, -1.287307, -1.535568, -1.697895, -1.89001, -2.117858, -2.378264", \
"-0.8776793, -0.8828705, -0.8924926, -0.9062873, -0.9284324, -0.9623337, -1.016031, -1.096863, -1.215272, -1.389497, -1.634211, -1.793603, -1.988033, -2.211527, -2.473741", \
"-0.9958901, -1.001169, -1.010109, -1.024522, -1.046304, -1.080569, -1.132401, -1.211888, -1.331601, -1.501665, -1.749676, -1.905948, -2.098784, -2.321585, -2.590512", \
"-1.126396, -1.13174, -1.140518, -1.154812, -1.176761, -1.210437, -1.261238, -1.340456, -1.458132, -1.630684, -1.875259, -2.032336, -2.22355, -2.445467, -2.709809", \
"-1.271102, -1.276469, -1.285858, -1.299841, -1.320853, -1.354386, -1.406348, -1.483916, -1.600884, -1.772757, -2.01397, -2.172768, -2.362815, -2.590129, -2.849871");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 2.93, 3.716, 4.712, 5.976");
                    values ("-0.2199926, -0.226383, -0.2359093, -0.2522291, -0.2792469, -0.3217083, -0.3876309, -0.4910903, -0.6423713, -0.8537809, -1.146387, -1.328547, -1.537613, -1.779716, -2.053338", \
"-0.2123974, -0.2187759, -0.2295998, -0.2459059, -0.2728973, -0.3139183, -0.3811179, -0.4843433, -0.6351195, -0.8493822, -1.140786, -1.321971, -1.535674, -1.776927, -2.049416", \
"-0.202986, -0.2093603, -0.2188561, -0.2351335, -0.2620801, -0.3043966, -0.3714667, -0.4743815, -0.6261543, -0.8391536, -1.132711, -1.317714, -1.530167, -1.769711, -2.047889", \
"-0.1908177, -0.1972036, -0.2067018, -0.2229932, -0.2499658, -0.2922773, -0.35929, -0.4619516, -0.6129683, -0.8241472, -1.118697, -1.306592, -1.516489, -1.759473, -2.034288", \
"-0.1830705, -0.1895191, -0.1991114, -0.2155657, -0.2427924, -0.285464, -0.3514597, -0.4513406, -0.6003805, -0.8099491, -1.100601, -1.285253, -1.496681, -1.741486, -2.018695", \
"-0.1863372, -0.191588, -0.2028216, -0.2183072, -0.2447807, -0.2854852, -0.3496569, -0.4459965, -0.5869802, -0.7909996, -1.076378, -1.261905, -1.473826, -1.71893, -1.996435", \
"-0.1859517, -0.1928434, -0.2030859, -0.2206238, -0.2466209, -0.2887533, -0.3502278, -0.4421467, -0.5793259, -0.7789052, -1.054839, -1.235453, -1.440208, -1.682519, -1.964231", \
"-0.1938095, -0.2011601, -0.2105618, -0.2276923, -0.2553162, -0.2951193, -0.3564281, -0.443345, -0.5743957, -0.7662142, -1.041979, -1.217618, -1.42089, -1.660262, -1.929101", \
"-0.2089432, -0.2154004, -0.2257913, -0.2413128, -0.2682216, -0.3047116, -0.3619619, -0.4468043, -0.5752629, -0.7586553, -1.024822, -1.199788, -1.406432, -1.640658, -1.909641", \
"-0.2178997, -0.2243953, -0.2344544, -0.2503735, -0.275329, -0.3127922, -0.3669277, -0.4475314, -0.5713708, -0.7576044, -1.015873, -1.184569, -1.387113, -1.628196, -1.902981", \
"-0.2230268, -0.2275981, -0.2376068, -0.2535574, -0.2803031, -0.3183088, -0.3741372, -0.4552072, -0.5758513, -0.7553142, -1.012262, -1.179248, -1.378702, -1.610746, -1.887856", \
"-0.2280825, -0.2320723, -0.2421954, -0.2577745, -0.2842025, -0.3231493, -0.3803611, -0.461815, -0.5840929, -0.7612118, -1.012997, -1.175077, -1.373884, -1.605897, -1.87957", \
"-0.2377612, -0.242463, -0.2513979, -0.2680432, -0.2942815, -0.333314, -0.3913527, -0.472721, -0.5953779, -0.7720341, -1.021311, -1.184069, -1.376097, -1.600444, -1.871132", \
"-0.2538872, -0.2595293, -0.2685505, -0.2850029, -0.3110585, -0.3503664, -0.4081464, -0.4918315, -0.6146681, -0.7895626, -1.039884, -1.197166, -1.388616, -1.612559, -1.877883", \
"-0.2823255, -0.287333, -0.2964401, -0.3116329, -0.3373795, -0.3770016, -0.4364366, -0.5196128, -0.6436861, -0.8208893, -1.06772, -1.226227, -1.41014, -1.631511, -1.894019");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0003609409, -0.0004266161, -0.000480322, -0.0005165024, -0.0005344048, -0.0005211024, -0.0004329178");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.001616382, 0.001580993, 0.001556389, 0.001541829, 0.001543101, 0.001574602, 0.001681165");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0003607339, -0.0004262098, -0.000479603, -0.0005153257, -0.0005322304, -0.0005186006, -0.0004294128");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.001611581, 0.001576062, 0.001551209, 0.001535921, 0.001535557, 0.001566037, 0.001673224");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002071495;
            rise_capacitance : 0.002226862;
            fall_capacitance : 0.001916127;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_14") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.2811666, 0.2822848, 0.2815677, 0.2818937, 0.2864609, 0.2968719, 0.3480662, 0.4763132, 0.6462739, 0.8766305, 1.194365, 1.623527, 2.203901, 2.970758");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0005030877, -0.0005620552, -0.0006280759, -0.0006804315, -0.0007121855, -0.0007127524, -0.0006444407");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.002525321, 0.002482485, 0.002451985, 0.002433052, 0.002428715, 0.002461815, 0.002577223");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-0.0006241616, -0.0006910102, -0.0007559047, -0.0008017327, -0.0008260443, -0.0008217596, -0.0007473664");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.002632285, 0.002585557, 0.002550369, 0.002529027, 0.002522882, 0.002550811, 0.002650397");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1792346, 0.1975677, 0.2350144, 0.3175869, 0.5172077, 1.03567, 2.39032", \
"0.1960003, 0.2143237, 0.2517702, 0.334345, 0.5340304, 1.052494, 2.407111", \
"0.2392191, 0.2575363, 0.2949272, 0.3774079, 0.5772125, 1.095749, 2.450331", \
"0.3467146, 0.3649613, 0.4022205, 0.484526, 0.6843133, 1.203487, 2.557866", \
"0.5943233, 0.6146403, 0.6542889, 0.7380586, 0.9377872, 1.457415, 2.813834", \
"1.103642, 1.131219, 1.180098, 1.271295, 1.472758, 1.991664, 3.347426", \
"2.091017, 2.137654, 2.215845, 2.338783, 2.552229, 3.069747, 4.425539");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3441394, 0.3678683, 0.4109277, 0.4831458, 0.6083503, 0.8741657, 1.53526", \
"0.3605484, 0.3843212, 0.427396, 0.4996377, 0.6249557, 0.8907669, 1.551783", \
"0.4035671, 0.4273051, 0.4703386, 0.5426378, 0.6680399, 0.9338578, 1.594994", \
"0.5125971, 0.536271, 0.5792053, 0.6516298, 0.7774224, 1.043263, 1.704611", \
"0.7709263, 0.7948636, 0.8379854, 0.9107189, 1.036932, 1.303059, 1.964801", \
"1.296015, 1.32635, 1.379073, 1.463643, 1.600821, 1.874236, 2.536658", \
"2.283676, 2.331625, 2.410446, 2.526025, 2.692919, 2.990074, 3.66004");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03870819, 0.05484998, 0.09513157, 0.1989871, 0.4801921, 1.231012, 3.196698", \
"0.03877674, 0.05484236, 0.09512914, 0.1991867, 0.4806158, 1.231126, 3.196735", \
"0.03878093, 0.05484145, 0.09516634, 0.1992364, 0.4814064, 1.232164, 3.196914", \
"0.03892152, 0.05498501, 0.09528682, 0.1993288, 0.4814144, 1.232709, 3.199782", \
"0.04635916, 0.06213145, 0.1011018, 0.2021727, 0.4818814, 1.232475, 3.201231", \
"0.07152396, 0.08726862, 0.1235323, 0.2161451, 0.4857464, 1.234114, 3.204956", \
"0.1412066, 0.1611345, 0.2003114, 0.2761398, 0.5080867, 1.236803, 3.201515");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05923625, 0.07409601, 0.1030869, 0.1534418, 0.2668269, 0.5797052, 1.447616", \
"0.05932758, 0.07411532, 0.10307, 0.1534171, 0.267132, 0.5799719, 1.447732", \
"0.05932112, 0.07411294, 0.1031253, 0.153511, 0.2671934, 0.580567, 1.448497", \
"0.05934401, 0.07425487, 0.1034101, 0.153773, 0.2672797, 0.5805259, 1.450528", \
"0.06155601, 0.07605814, 0.1047327, 0.15466, 0.2675872, 0.5805665, 1.450133", \
"0.08304319, 0.09956543, 0.1303273, 0.1794649, 0.2877051, 0.591227, 1.452281", \
"0.1452227, 0.1657816, 0.2006262, 0.2473247, 0.3461119, 0.63051, 1.466931");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004069101, 0.004114696, 0.004181542, 0.004261212, 0.004318248, 0.004357381, 0.004373177", \
"0.004038517, 0.004084071, 0.004150601, 0.004230453, 0.00429003, 0.004329298, 0.004344026", \
"0.004005282, 0.004050452, 0.004113398, 0.004186861, 0.004249616, 0.004294921, 0.004311217", \
"0.003948409, 0.003988471, 0.004041363, 0.004102843, 0.00417333, 0.004227594, 0.004255069", \
"0.003865858, 0.003897715, 0.003940767, 0.00399142, 0.004056985, 0.00412399, 0.004170669", \
"0.003804804, 0.003828007, 0.003861603, 0.003902126, 0.003952825, 0.004021053, 0.004084995", \
"0.003815016, 0.003827793, 0.003849725, 0.003879238, 0.003918138, 0.003973189, 0.004042296");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.006287073, 0.006338616, 0.006432548, 0.006548343, 0.006626789, 0.006677655, 0.006700215", \
"0.006265457, 0.00631693, 0.006410894, 0.006527895, 0.006607011, 0.006657237, 0.00667913", \
"0.006234844, 0.006285595, 0.006376062, 0.00649103, 0.006573542, 0.006625423, 0.006648012", \
"0.006195059, 0.006241312, 0.006317984, 0.006421915, 0.006519533, 0.006576614, 0.006605036", \
"0.006142178, 0.006178743, 0.006238162, 0.006326803, 0.006430755, 0.006509136, 0.006552586", \
"0.006105183, 0.006132787, 0.006177013, 0.006246563, 0.006341502, 0.006438278, 0.006503692", \
"0.006131745, 0.006148916, 0.006179216, 0.006229786, 0.006308854, 0.006406451, 0.006496878");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.159691, 0.1780799, 0.2156647, 0.2983627, 0.4979601, 1.016363, 2.370965", \
"0.1758262, 0.1941948, 0.2317644, 0.3144824, 0.5142146, 1.032581, 2.387135", \
"0.2177716, 0.2361047, 0.273535, 0.3561294, 0.5560997, 1.074646, 2.429123", \
"0.3266412, 0.3448807, 0.3821698, 0.4646047, 0.6646962, 1.184469, 2.538498", \
"0.5681516, 0.5899176, 0.6307267, 0.715403, 0.9157004, 1.434702, 2.79005", \
"1.028892, 1.062623, 1.118389, 1.21337, 1.41532, 1.935282, 3.29262", \
"1.878142, 1.937422, 2.032509, 2.175946, 2.397112, 2.913675, 4.26922");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3230865, 0.3468184, 0.3898161, 0.4619527, 0.5872468, 0.8528437, 1.513878", \
"0.3405092, 0.364309, 0.4073098, 0.4794367, 0.6048466, 0.8704293, 1.531426", \
"0.3834153, 0.4072272, 0.450217, 0.5223218, 0.6477206, 0.9133478, 1.574404", \
"0.4908771, 0.5146995, 0.5577016, 0.6299163, 0.755456, 1.021172, 1.682574", \
"0.6925928, 0.7161901, 0.7588474, 0.830961, 0.9566043, 1.222433, 1.883916", \
"1.064109, 1.087937, 1.130917, 1.203166, 1.328589, 1.593383, 2.252642", \
"1.759992, 1.784, 1.827219, 1.899979, 2.026091, 2.292015, 2.952423");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03869549, 0.05482064, 0.09503404, 0.1989873, 0.4802463, 1.231014, 3.196697", \
"0.0387835, 0.05482042, 0.09503823, 0.1991578, 0.4805338, 1.231131, 3.196738", \
"0.03877337, 0.05484931, 0.09510054, 0.1991946, 0.4809913, 1.232096, 3.197033", \
"0.039366, 0.05533374, 0.09543677, 0.1994211, 0.4807336, 1.234264, 3.199308", \
"0.05386909, 0.06790506, 0.1046181, 0.2041615, 0.4820346, 1.233336, 3.204934", \
"0.09559773, 0.1100143, 0.1409173, 0.2245411, 0.4892671, 1.236659, 3.204204", \
"0.1925282, 0.2126255, 0.2507059, 0.3168062, 0.5234886, 1.239695, 3.205997");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05947475, 0.07432296, 0.1031866, 0.1535816, 0.2669433, 0.5797285, 1.447614", \
"0.05956282, 0.07435927, 0.1031897, 0.1535811, 0.267273, 0.5800371, 1.447734", \
"0.059547, 0.07432285, 0.1031514, 0.1535807, 0.2672834, 0.5804999, 1.448257", \
"0.05953911, 0.07432532, 0.1032342, 0.1536954, 0.2673443, 0.5804049, 1.450411", \
"0.05875759, 0.07344328, 0.102441, 0.1532816, 0.2671595, 0.5803383, 1.450204", \
"0.05946398, 0.07424511, 0.1031806, 0.1534638, 0.2664675, 0.5778517, 1.44771", \
"0.06055799, 0.07549961, 0.1045249, 0.1547709, 0.2679219, 0.5798432, 1.446848");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003780409, 0.003828001, 0.003903527, 0.003991181, 0.00404383, 0.004079961, 0.00409371", \
"0.003706377, 0.00375422, 0.003828548, 0.003917165, 0.003974844, 0.00401078, 0.004022287", \
"0.003613154, 0.003658908, 0.003724639, 0.003804471, 0.003871257, 0.003917977, 0.003931286", \
"0.003482546, 0.003519829, 0.00357348, 0.003643183, 0.003724755, 0.003783895, 0.003811072", \
"0.003359869, 0.003389232, 0.003433677, 0.003492696, 0.003569633, 0.003641808, 0.003688904", \
"0.003318127, 0.003339321, 0.003373714, 0.00342119, 0.003481241, 0.003553721, 0.003616553", \
"0.003419451, 0.003430052, 0.003451165, 0.003485077, 0.003532465, 0.003592452, 0.00365891");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004206074, 0.00425673, 0.004345982, 0.004454905, 0.004533191, 0.00458471, 0.004608381", \
"0.004191945, 0.004243209, 0.004333738, 0.004442212, 0.004520305, 0.004571873, 0.004595756", \
"0.004165052, 0.004217431, 0.004309195, 0.004416572, 0.004493388, 0.004544757, 0.004569035", \
"0.004148453, 0.004201054, 0.004287069, 0.004388768, 0.004472599, 0.004523006, 0.004550067", \
"0.004165902, 0.00421578, 0.004295344, 0.00439076, 0.004477187, 0.004532157, 0.00456402", \
"0.004238401, 0.004287135, 0.004363232, 0.00445274, 0.004532569, 0.004592947, 0.004629178", \
"0.004404727, 0.004447969, 0.004514994, 0.004598313, 0.004679644, 0.004743173, 0.004788971");
                }
            }
        }
    }
}
