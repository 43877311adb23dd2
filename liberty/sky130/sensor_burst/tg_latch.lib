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
    lu_table_template ("constraint_22x22") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
        index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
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
                rise_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("0.1499114, 0.1560827, 0.1662569, 0.1824956, 0.2089946, 0.2514803, 0.3161335, 0.4166895, 0.5615108, 0.6551594, 0.7691309, 0.9028664, 0.9799426, 1.066967, 1.155742, 1.251794, 1.361788, 1.475943, 1.600666, 1.737503, 1.88744, 2.044327", \
"0.1559582, 0.162186, 0.1718011, 0.1881717, 0.2142183, 0.2556424, 0.3206962, 0.4202983, 0.5657254, 0.6597201, 0.772141, 0.9060998, 0.9832887, 1.065773, 1.159288, 1.255423, 1.365485, 1.479706, 1.604476, 1.741352, 1.891319, 2.048216", \
"0.1684248, 0.1747527, 0.1845246, 0.1998367, 0.2255943, 0.2662125, 0.329199, 0.4282591, 0.5714907, 0.6659759, 0.7808561, 0.9155245, 0.9886609, 1.071304, 1.164981, 1.261247, 1.365888, 1.485748, 1.610602, 1.747542, 1.890249, 2.054472", \
"0.1885365, 0.1950255, 0.2043942, 0.2200954, 0.2458057, 0.2852942, 0.3496424, 0.4445395, 0.5848778, 0.6785946, 0.788659, 0.9239179, 0.9973086, 1.080213, 1.169192, 1.270604, 1.375439, 1.489533, 1.6141, 1.750678, 1.900254, 2.05661", \
"0.2206669, 0.2267446, 0.236499, 0.2521489, 0.2767798, 0.3170087, 0.3806224, 0.4738294, 0.6110536, 0.699379, 0.8091011, 0.9417065, 1.015709, 1.099264, 1.18887, 1.285662, 1.390786, 1.505125, 1.629901, 1.766646, 1.908977, 2.072737", \
"0.2744595, 0.2802521, 0.2899436, 0.3051957, 0.3292381, 0.3681933, 0.4307236, 0.5222079, 0.6548493, 0.7424927, 0.8494748, 0.9721932, 1.04728, 1.127148, 1.212552, 1.309879, 1.415459, 1.530207, 1.655307, 1.785401, 1.934782, 2.090652", \
"0.3654272, 0.3711188, 0.3796522, 0.3942744, 0.417755, 0.4550915, 0.5144339, 0.601633, 0.7289456, 0.8118872, 0.9135586, 1.034201, 1.106901, 1.179088, 1.26612, 1.354261, 1.460916, 1.570518, 1.696155, 1.826559, 1.968721, 2.124113", \
"0.5169464, 0.5220442, 0.5304683, 0.5435543, 0.5659336, 0.5999668, 0.6525058, 0.7313768, 0.8475958, 0.925605, 1.019694, 1.138211, 1.20484, 1.280069, 1.359876, 1.44517, 1.542749, 1.647988, 1.761838, 1.892767, 2.035264, 2.190833", \
"0.7667898, 0.770666, 0.7777772, 0.7889716, 0.807044, 0.8346896, 0.8766423, 0.9402623, 1.040471, 1.109186, 1.195339, 1.299981, 1.36362, 1.432863, 1.511304, 1.594688, 1.690042, 1.792356, 1.902501, 2.021622, 2.158236, 2.306681", \
"0.9439877, 0.9476601, 0.954134, 0.9635548, 0.9781197, 1.00166, 1.035465, 1.089485, 1.176921, 1.237929, 1.318175, 1.416085, 1.477346, 1.541086, 1.619283, 1.699098, 1.790451, 1.888025, 1.999795, 2.120492, 2.250694, 2.391532", \
"1.169777, 1.173239, 1.177165, 1.184623, 1.195297, 1.212401, 1.237224, 1.276696, 1.350418, 1.40334, 1.472706, 1.563711, 1.619915, 1.68081, 1.750093, 1.832397, 1.919785, 2.012656, 2.119117, 2.233552, 2.364781, 2.506536", \
"1.45604, 1.458237, 1.460686, 1.464305, 1.471434, 1.479997, 1.492252, 1.516137, 1.568564, 1.612444, 1.669856, 1.750775, 1.798645, 1.856536, 1.922569, 1.994834, 2.077829, 2.172851, 2.273916, 2.381983, 2.51477, 2.648637", \
"1.627371, 1.628306, 1.630149, 1.632343, 1.635252, 1.639954, 1.644423, 1.658798, 1.701077, 1.737389, 1.789579, 1.862201, 1.908562, 1.961833, 2.022895, 2.093092, 2.17383, 2.262606, 2.364496, 2.473299, 2.598189, 2.732272", \
"1.819957, 1.820587, 1.820624, 1.82064, 1.821656, 1.820901, 1.816711, 1.819332, 1.847773, 1.878432, 1.922072, 1.98865, 2.030299, 2.078556, 2.137636, 2.205723, 2.280501, 2.366498, 2.465336, 2.574859, 2.691436, 2.825676", \
"2.036931, 2.036039, 2.035203, 2.032751, 2.029204, 2.023456, 2.010742, 2.000205, 2.015994, 2.034811, 2.071934, 2.128802, 2.165257, 2.211415, 2.264922, 2.330676, 2.402834, 2.482013, 2.577569, 2.687778, 2.80492, 2.929894", \
"2.280697, 2.279306, 2.276836, 2.272182, 2.264703, 2.251346, 2.22892, 2.203494, 2.203511, 2.215045, 2.238844, 2.288169, 2.322391, 2.362894, 2.410425, 2.469942, 2.539193, 2.615138, 2.707337, 2.809302, 2.921865, 3.046625", \
"2.556306, 2.553668, 2.549311, 2.542099, 2.529418, 2.510038, 2.475136, 2.434185, 2.413335, 2.416526, 2.431902, 2.466166, 2.494247, 2.532001, 2.576696, 2.629509, 2.691607, 2.763943, 2.852444, 2.950254, 3.058144, 3.182879", \
"2.865501, 2.862113, 2.856262, 2.845375, 2.828096, 2.798861, 2.751776, 2.692989, 2.651486, 2.641905, 2.644186, 2.668557, 2.689862, 2.72074, 2.758244, 2.807564, 2.866029, 2.934546, 3.014505, 3.10774, 3.210503, 3.3351", \
"3.214267, 3.209245, 3.200892, 3.186481, 3.163081, 3.125498, 3.06356, 2.984218, 2.920629, 2.896493, 2.885717, 2.898929, 2.912669, 2.935928, 2.969636, 3.010983, 3.061028, 3.125244, 3.20065, 3.289079, 3.386468, 3.499832", \
"3.606981, 3.600849, 3.590372, 3.57184, 3.542114, 3.493163, 3.4148, 3.313352, 3.224194, 3.185167, 3.161356, 3.153865, 3.162994, 3.177586, 3.202549, 3.239285, 3.284578, 3.339233, 3.409533, 3.487255, 3.583978, 3.690958", \
"4.049486, 4.042042, 4.028209, 4.004854, 3.967724, 3.907274, 3.809815, 3.683605, 3.564747, 3.508464, 3.467456, 3.444641, 3.44414, 3.453356, 3.468507, 3.49532, 3.535167, 3.584213, 3.643622, 3.715036, 3.805324, 3.911294", \
"4.548119, 4.5382, 4.522287, 4.493281, 4.448422, 4.374534, 4.255786, 4.101727, 3.950356, 3.876199, 3.813187, 3.772625, 3.761094, 3.759275, 3.767978, 3.788518, 3.817076, 3.854314, 3.906876, 3.976937, 4.060274, 4.152548");
                }
                fall_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("0.3002374, 0.3056822, 0.3157694, 0.3329925, 0.358767, 0.4007119, 0.468684, 0.5714548, 0.7274701, 0.8321008, 0.9512713, 1.095129, 1.176337, 1.26353, 1.357506, 1.459461, 1.576166, 1.691842, 1.824504, 1.963505, 2.115669, 2.274811", \
"0.292949, 0.2996819, 0.3097617, 0.325642, 0.3527093, 0.3945949, 0.4609958, 0.5634147, 0.7204656, 0.8246697, 0.9471184, 1.090485, 1.171369, 1.258177, 1.351705, 1.45838, 1.569243, 1.690156, 1.82244, 1.960982, 2.11263, 2.271161", \
"0.2814163, 0.2881334, 0.298181, 0.3153468, 0.3410005, 0.3841354, 0.4503215, 0.5538584, 0.7118979, 0.8155868, 0.9372901, 1.079578, 1.159782, 1.250503, 1.343361, 1.449272, 1.559232, 1.679105, 1.810204, 1.954199, 2.104811, 2.26215", \
"0.2660556, 0.2727672, 0.2827896, 0.2985753, 0.3255077, 0.3670984, 0.4344165, 0.5373674, 0.6958963, 0.7986443, 0.9189707, 1.063638, 1.147338, 1.232392, 1.328864, 1.433503, 1.547566, 1.666075, 1.801996, 1.937799, 2.093711, 2.249234", \
"0.2447352, 0.2514467, 0.261462, 0.2785974, 0.3041312, 0.3470525, 0.4141926, 0.5166018, 0.6738066, 0.7790271, 0.8977734, 1.044516, 1.126971, 1.215278, 1.310267, 1.413153, 1.525168, 1.647294, 1.780903, 1.920866, 2.07423, 2.234767", \
"0.2385347, 0.2440027, 0.2528086, 0.2688273, 0.2947308, 0.3367732, 0.4030921, 0.5028651, 0.6546703, 0.7552792, 0.8762221, 1.016195, 1.096833, 1.187801, 1.28046, 1.385997, 1.500851, 1.620002, 1.750174, 1.893069, 2.042339, 2.206205", \
"0.2972421, 0.3017145, 0.3083307, 0.3211234, 0.3398815, 0.3707553, 0.4213235, 0.5042327, 0.645368, 0.7421268, 0.8580331, 0.9957186, 1.070023, 1.158805, 1.253894, 1.356491, 1.46783, 1.588933, 1.714593, 1.859312, 2.010578, 2.168601", \
"0.4297331, 0.4334211, 0.4396479, 0.4497471, 0.4604434, 0.4795891, 0.4996555, 0.5456298, 0.6550371, 0.7411871, 0.8442569, 0.9799773, 1.057402, 1.139299, 1.231779, 1.331075, 1.438364, 1.554619, 1.68115, 1.819612, 1.963431, 2.1294", \
"0.6263587, 0.629295, 0.6336609, 0.6393733, 0.6446705, 0.6530351, 0.6540427, 0.650218, 0.7110622, 0.7819469, 0.873924, 0.9914147, 1.057961, 1.138161, 1.217129, 1.312793, 1.421734, 1.539298, 1.659791, 1.791024, 1.942116, 2.090687", \
"0.762552, 0.7642237, 0.767576, 0.7690718, 0.7668489, 0.7681703, 0.7506811, 0.7232286, 0.7629154, 0.8207724, 0.9028828, 1.011293, 1.077741, 1.152247, 1.23024, 1.318699, 1.419438, 1.527499, 1.651264, 1.785894, 1.932574, 2.08432", \
"0.937242, 0.936552, 0.9359578, 0.9317269, 0.9219198, 0.9094243, 0.8668444, 0.8040359, 0.8220116, 0.8750989, 0.9496103, 1.049192, 1.110568, 1.179359, 1.256753, 1.344319, 1.437127, 1.54299, 1.656628, 1.779443, 1.920884, 2.07518", \
"1.157872, 1.155432, 1.150222, 1.139279, 1.117457, 1.086706, 1.012664, 0.9043543, 0.8904251, 0.9356541, 1.004338, 1.100022, 1.159082, 1.222064, 1.292897, 1.373042, 1.464122, 1.567825, 1.6785, 1.797474, 1.925661, 2.073903", \
"1.289262, 1.285805, 1.27848, 1.263139, 1.234422, 1.193223, 1.098968, 0.966003, 0.9344124, 0.9729042, 1.037217, 1.128029, 1.184325, 1.247272, 1.317931, 1.397734, 1.488304, 1.583711, 1.692842, 1.809785, 1.944406, 2.080728", \
"1.437573, 1.431869, 1.422183, 1.403091, 1.365588, 1.313992, 1.197474, 1.034985, 0.9841502, 1.015464, 1.075217, 1.157963, 1.214492, 1.274268, 1.348168, 1.427781, 1.510547, 1.604796, 1.712523, 1.827528, 1.959877, 2.102879", \
"1.604082, 1.59704, 1.584718, 1.55905, 1.514152, 1.449759, 1.309791, 1.11214, 1.03747, 1.066657, 1.115747, 1.19618, 1.246643, 1.306445, 1.373411, 1.448885, 1.538202, 1.631433, 1.737874, 1.85105, 1.981231, 2.121448", \
"1.791924, 1.783374, 1.766827, 1.736283, 1.680535, 1.601778, 1.432944, 1.198795, 1.100697, 1.121742, 1.165481, 1.237177, 1.284533, 1.341002, 1.404225, 1.479261, 1.564088, 1.664388, 1.769684, 1.881155, 2.009285, 2.146809", \
"2.003249, 1.992982, 1.972981, 1.935581, 1.868925, 1.773965, 1.575502, 1.29918, 1.172159, 1.1843, 1.222282, 1.288103, 1.332323, 1.381785, 1.444955, 1.515953, 1.596182, 1.687117, 1.790624, 1.909066, 2.034769, 2.179692", \
"2.241257, 2.22762, 2.205088, 2.158492, 2.080874, 1.967571, 1.732711, 1.411929, 1.252583, 1.254895, 1.286637, 1.34256, 1.38337, 1.43291, 1.488397, 1.555063, 1.634695, 1.724744, 1.827064, 1.943962, 2.067385, 2.209576", \
"2.50861, 2.492629, 2.465691, 2.411629, 2.318493, 2.184304, 1.9129, 1.535532, 1.343101, 1.337993, 1.359386, 1.408364, 1.445656, 1.487487, 1.542941, 1.605264, 1.680188, 1.764911, 1.861183, 1.976271, 2.09707, 2.236107", \
"2.811843, 2.791562, 2.757954, 2.69533, 2.587686, 2.431289, 2.114955, 1.678504, 1.445234, 1.428104, 1.441728, 1.483145, 1.512525, 1.554369, 1.60573, 1.663498, 1.733533, 1.81275, 1.90786, 2.016322, 2.140248, 2.276636", \
"3.150676, 3.12889, 3.089347, 3.015171, 2.890918, 2.707329, 2.341488, 1.839661, 1.563917, 1.533345, 1.534359, 1.56746, 1.592498, 1.630144, 1.677139, 1.730081, 1.794982, 1.87356, 1.962648, 2.069807, 2.186205, 2.319849", \
"3.534449, 3.509082, 3.46269, 3.377081, 3.231853, 3.01891, 2.598322, 2.019885, 1.691557, 1.647658, 1.638694, 1.662576, 1.682849, 1.715933, 1.758248, 1.806029, 1.865511, 1.938309, 2.02648, 2.126797, 2.241226, 2.372382");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("-0.1206067, -0.1266461, -0.1372529, -0.1538101, -0.180449, -0.2214307, -0.2875917, -0.3816161, -0.5195014, -0.6086358, -0.7113181, -0.8398539, -0.9094314, -0.9881153, -1.067587, -1.158398, -1.256981, -1.364162, -1.481062, -1.602341, -1.73461, -1.879226", \
"-0.1252606, -0.1319932, -0.1420388, -0.1587229, -0.1855663, -0.2268547, -0.2920554, -0.386641, -0.5235922, -0.6112735, -0.7180438, -0.8429388, -0.9126192, -0.9867529, -1.070955, -1.161849, -1.26049, -1.367736, -1.478379, -1.605992, -1.738281, -1.882907", \
"-0.1336753, -0.1404948, -0.1506736, -0.1669171, -0.1940901, -0.2358791, -0.3003992, -0.3944269, -0.5291588, -0.6173147, -0.7226564, -0.8478984, -0.9177369, -0.9920137, -1.076362, -1.167386, -1.260591, -1.367568, -1.484187, -1.60508, -1.736877, -1.880942", \
"-0.1482424, -0.1545536, -0.1649516, -0.1815377, -0.2079107, -0.249113, -0.3133229, -0.4073246, -0.5422261, -0.6277728, -0.7300754, -0.8558824, -0.9259751, -1.000488, -1.085061, -1.171043, -1.269656, -1.376775, -1.487173, -1.614488, -1.746345, -1.890431", \
"-0.1724729, -0.1783413, -0.1890949, -0.2055687, -0.2321258, -0.2739379, -0.3364217, -0.4282647, -0.5609809, -0.6461455, -0.7499004, -0.8687194, -0.9392174, -1.014108, -1.09905, -1.185319, -1.284221, -1.38561, -1.502151, -1.622783, -1.754204, -1.897739", \
"-0.2115235, -0.2184085, -0.2283653, -0.2450251, -0.271549, -0.3125516, -0.3734791, -0.4644539, -0.593259, -0.6789563, -0.777243, -0.8980813, -0.9696642, -1.040802, -1.12154, -1.213626, -1.307637, -1.409368, -1.526234, -1.647066, -1.778619, -1.922219", \
"-0.2697752, -0.2764892, -0.286538, -0.302344, -0.3279508, -0.3681831, -0.428655, -0.5171026, -0.6437391, -0.7273237, -0.8270545, -0.9448829, -1.013461, -1.085923, -1.168031, -1.256094, -1.351073, -1.453701, -1.564955, -1.686096, -1.817868, -1.961573", \
"-0.3490765, -0.355027, -0.364685, -0.3807063, -0.4051742, -0.4439476, -0.5027974, -0.5901948, -0.7166037, -0.7971295, -0.8974204, -1.013013, -1.07892, -1.153207, -1.231869, -1.321424, -1.411799, -1.515282, -1.627217, -1.748883, -1.880989, -2.016574", \
"-0.4538856, -0.4607492, -0.470227, -0.4852874, -0.5091008, -0.546341, -0.603001, -0.6882725, -0.8124425, -0.8946895, -0.9921798, -1.108412, -1.174248, -1.24563, -1.326218, -1.411792, -1.503222, -1.607713, -1.713335, -1.83489, -1.966505, -2.1095", \
"-0.5191459, -0.5248729, -0.5343257, -0.5498363, -0.5730365, -0.6097139, -0.6651107, -0.7493012, -0.8739983, -0.9531633, -1.051618, -1.165862, -1.232961, -1.30269, -1.38135, -1.467509, -1.559262, -1.663989, -1.769372, -1.890576, -2.02156, -2.163572", \
"-0.5923595, -0.5986736, -0.6081445, -0.623304, -0.6459116, -0.6821059, -0.7373086, -0.8206685, -0.9419085, -1.022422, -1.119688, -1.234441, -1.300208, -1.370965, -1.447561, -1.53433, -1.626335, -1.724164, -1.836089, -1.956659, -2.086566, -2.227068", \
"-0.6766852, -0.6826946, -0.6922128, -0.7064955, -0.7294959, -0.7641937, -0.8193111, -0.9019164, -1.023087, -1.102878, -1.196317, -1.311559, -1.375759, -1.447514, -1.524822, -1.608835, -1.700767, -1.798017, -1.90913, -2.028327, -2.156263, -2.303486", \
"-0.7229152, -0.728755, -0.7377744, -0.75236, -0.7745181, -0.8100112, -0.864569, -0.9462166, -1.066755, -1.146129, -1.241549, -1.352861, -1.417653, -1.489934, -1.567591, -1.651761, -1.743642, -1.840541, -1.951169, -2.069536, -2.196282, -2.342133", \
"-0.7713991, -0.7770457, -0.7866214, -0.8009797, -0.8227741, -0.8579954, -0.9119193, -0.9937329, -1.113636, -1.192593, -1.287307, -1.40032, -1.465875, -1.535576, -1.613588, -1.697899, -1.789693, -1.890017, -1.992093, -2.117866, -2.243477, -2.378264", \
"-0.8228368, -0.8288541, -0.837871, -0.8525557, -0.8745284, -0.9094439, -0.9626716, -1.043389, -1.163923, -1.242454, -1.336439, -1.448179, -1.514438, -1.584635, -1.659532, -1.743837, -1.835339, -1.935077, -2.044412, -2.156219, -2.289083, -2.431735", \
"-0.8776793, -0.8828705, -0.8924926, -0.9062873, -0.9284324, -0.9623337, -1.016031, -1.096863, -1.215272, -1.293275, -1.389493, -1.499889, -1.563578, -1.634218, -1.712922, -1.793604, -1.884794, -1.988032, -2.092257, -2.211533, -2.333472, -2.473739", \
"-0.9349658, -0.9405283, -0.9495107, -0.9642636, -0.9859262, -1.019346, -1.07218, -1.153099, -1.272152, -1.348116, -1.443598, -1.555877, -1.620333, -1.691626, -1.767052, -1.851572, -1.94264, -2.041257, -2.148753, -2.266771, -2.391703, -2.529944", \
"-0.9958901, -1.001169, -1.010109, -1.024522, -1.046304, -1.080569, -1.132401, -1.211888, -1.331601, -1.406926, -1.501663, -1.616094, -1.677746, -1.749679, -1.825419, -1.905949, -1.996584, -2.098788, -2.205165, -2.321586, -2.449382, -2.590522", \
"-1.059169, -1.064854, -1.073729, -1.087726, -1.109604, -1.144, -1.195387, -1.274788, -1.393571, -1.471657, -1.563896, -1.677018, -1.739428, -1.808134, -1.884149, -1.968834, -2.059234, -2.156331, -2.26618, -2.380944, -2.511833, -2.650411", \
"-1.126396, -1.13174, -1.140518, -1.154812, -1.176761, -1.210437, -1.261238, -1.340456, -1.458132, -1.535613, -1.630683, -1.742487, -1.805817, -1.875255, -1.951825, -2.032341, -2.122431, -2.223551, -2.332466, -2.445475, -2.574245, -2.709814", \
"-1.197319, -1.202253, -1.211757, -1.225496, -1.246602, -1.280245, -1.332072, -1.410117, -1.528434, -1.605323, -1.699656, -1.812144, -1.872217, -1.942481, -2.019626, -2.100225, -2.195021, -2.29072, -2.398509, -2.515044, -2.641597, -2.780071", \
"-1.271102, -1.276469, -1.285858, -1.299841, -1.320853, -1.354386, -1.406348, -1.483916, -1.600884, -1.679185, -1.772758, -1.881626, -1.947317, -2.013973, -2.091925, -2.172772, -2.267783, -2.362812, -2.469564, -2.590128, -2.714441, -2.849881");
                }
                fall_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("-0.2199926, -0.226383, -0.2359093, -0.2522291, -0.2792469, -0.3217083, -0.3876309, -0.4910903, -0.6423713, -0.7378996, -0.8537823, -0.9889524, -1.064998, -1.146397, -1.233884, -1.32855, -1.431495, -1.53762, -1.653231, -1.77973, -1.910553, -2.053358", \
"-0.2123974, -0.2187759, -0.2295998, -0.2459059, -0.2728973, -0.3139183, -0.3811179, -0.4843433, -0.6351195, -0.7338443, -0.8493819, -0.984061, -1.059782, -1.140796, -1.227835, -1.321975, -1.424315, -1.535677, -1.6509, -1.77694, -1.907236, -2.049431", \
"-0.202986, -0.2093603, -0.2188561, -0.2351335, -0.2620801, -0.3043966, -0.3714667, -0.4743815, -0.6261543, -0.7243637, -0.8391562, -0.9727563, -1.047797, -1.132724, -1.219094, -1.317716, -1.41948, -1.53017, -1.644604, -1.769727, -1.906324, -2.047909", \
"-0.1908177, -0.1972036, -0.2067018, -0.2229932, -0.2499658, -0.2922773, -0.35929, -0.4619516, -0.6129683, -0.7104561, -0.824148, -0.9604759, -1.039219, -1.11871, -1.208953, -1.306595, -1.407175, -1.516501, -1.635731, -1.759495, -1.894533, -2.034302", \
"-0.1830705, -0.1895191, -0.1991114, -0.2155657, -0.2427924, -0.285464, -0.3514597, -0.4513406, -0.6003805, -0.693567, -0.8099474, -0.9447056, -1.017865, -1.100609, -1.189369, -1.285258, -1.389405, -1.496691, -1.613567, -1.741492, -1.873941, -2.018724", \
"-0.1863372, -0.191588, -0.2028216, -0.2183072, -0.2447807, -0.2854852, -0.3496569, -0.4459965, -0.5869802, -0.6796429, -0.7909988, -0.9236742, -0.9953629, -1.076388, -1.163078, -1.261909, -1.3635, -1.473835, -1.587621, -1.718939, -1.847747, -1.996444", \
"-0.1859517, -0.1928434, -0.2030859, -0.2206238, -0.2466209, -0.2887533, -0.3502278, -0.4421467, -0.5793259, -0.6721396, -0.7789054, -0.9054764, -0.980369, -1.054847, -1.144485, -1.235458, -1.333756, -1.440213, -1.562597, -1.682523, -1.820812, -1.964248", \
"-0.1938095, -0.2011601, -0.2105618, -0.2276923, -0.2553162, -0.2951193, -0.3564281, -0.443345, -0.5743957, -0.6600023, -0.7662147, -0.890997, -0.9644977, -1.041991, -1.124159, -1.217624, -1.318356, -1.420897, -1.538779, -1.660275, -1.784912, -1.929116", \
"-0.2089432, -0.2154004, -0.2257913, -0.2413128, -0.2682216, -0.3047116, -0.3619619, -0.4468043, -0.5752629, -0.6562521, -0.7586555, -0.8823335, -0.9495006, -1.024834, -1.109664, -1.199788, -1.3025, -1.406442, -1.518698, -1.640671, -1.773344, -1.909662", \
"-0.2148193, -0.2208346, -0.2301464, -0.2466718, -0.271662, -0.3084432, -0.3649288, -0.4474558, -0.5732881, -0.6577325, -0.7587231, -0.8773194, -0.9437572, -1.023652, -1.101526, -1.195855, -1.290038, -1.397589, -1.513529, -1.631649, -1.767947, -1.908023", \
"-0.2178997, -0.2243953, -0.2344544, -0.2503735, -0.275329, -0.3127922, -0.3669277, -0.4475314, -0.5713708, -0.65539, -0.757607, -0.8763854, -0.9423657, -1.01588, -1.098204, -1.184579, -1.282626, -1.387125, -1.506696, -1.62821, -1.759788, -1.902998", \
"-0.2201498, -0.2262496, -0.2362398, -0.2515865, -0.2777596, -0.3152945, -0.3693832, -0.4508916, -0.5738476, -0.6557263, -0.754818, -0.8714812, -0.9400404, -1.012903, -1.094145, -1.178657, -1.281322, -1.382874, -1.498872, -1.615469, -1.749819, -1.895769", \
"-0.2212907, -0.2266538, -0.2361098, -0.2533326, -0.278676, -0.3169343, -0.3712244, -0.4535874, -0.5753232, -0.6562979, -0.7540033, -0.8713489, -0.9400357, -1.012729, -1.093581, -1.177251, -1.278984, -1.37891, -1.492915, -1.615202, -1.746863, -1.889474", \
"-0.2230268, -0.2275981, -0.2376068, -0.2535574, -0.2803031, -0.3183088, -0.3741372, -0.4552072, -0.5758513, -0.6587738, -0.7553158, -0.8707231, -0.9396589, -1.012278, -1.089414, -1.17925, -1.272829, -1.378712, -1.490911, -1.610755, -1.748506, -1.887862", \
"-0.2241135, -0.230162, -0.2396313, -0.25539, -0.2813661, -0.3203745, -0.3755412, -0.4579254, -0.5805395, -0.6602274, -0.7586997, -0.872417, -0.938567, -1.011228, -1.091566, -1.177391, -1.26991, -1.374382, -1.484534, -1.610542, -1.74556, -1.881201", \
"-0.2280825, -0.2320723, -0.2421954, -0.2577745, -0.2842025, -0.3231493, -0.3803611, -0.461815, -0.5840929, -0.6634088, -0.7612128, -0.8766471, -0.9400354, -1.013014, -1.089764, -1.175076, -1.270588, -1.373897, -1.482201, -1.605916, -1.73786, -1.879601", \
"-0.2313649, -0.2370065, -0.2465685, -0.2619766, -0.2876305, -0.3279322, -0.3848014, -0.4668288, -0.5891302, -0.6683232, -0.7657486, -0.8800401, -0.944128, -1.017732, -1.094704, -1.17996, -1.270957, -1.373185, -1.484192, -1.605842, -1.734923, -1.883499", \
"-0.2377612, -0.242463, -0.2513979, -0.2680432, -0.2942815, -0.333314, -0.3913527, -0.472721, -0.5953779, -0.674688, -0.7720374, -0.885503, -0.9506099, -1.021326, -1.098715, -1.184071, -1.274667, -1.376107, -1.485743, -1.600462, -1.736716, -1.871153", \
"-0.2447389, -0.249881, -0.2596071, -0.2746552, -0.3015576, -0.3407072, -0.3985949, -0.4825946, -0.6027049, -0.685896, -0.7799714, -0.8929528, -0.9594369, -1.031305, -1.105429, -1.186946, -1.281783, -1.37812, -1.486497, -1.604148, -1.738142, -1.87458", \
"-0.2538872, -0.2595293, -0.2685505, -0.2850029, -0.3110585, -0.3503664, -0.4081464, -0.4918315, -0.6146681, -0.6951177, -0.7895635, -0.9064675, -0.9707132, -1.039895, -1.114988, -1.197175, -1.287859, -1.388627, -1.491226, -1.612578, -1.739066, -1.877904", \
"-0.2670851, -0.2715727, -0.2797767, -0.2960868, -0.3228891, -0.3623606, -0.4200202, -0.505278, -0.6276734, -0.709158, -0.8044421, -0.91775, -0.9840018, -1.050476, -1.126964, -1.210249, -1.301681, -1.397709, -1.504904, -1.619923, -1.744366, -1.88026", \
"-0.2823255, -0.287333, -0.2964401, -0.3116329, -0.3373795, -0.3770016, -0.4364366, -0.5196128, -0.6436861, -0.7244138, -0.8208903, -0.9350508, -0.9992563, -1.067733, -1.141359, -1.22623, -1.313714, -1.410157, -1.517315, -1.631524, -1.754323, -1.89403");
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
