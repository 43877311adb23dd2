/* written by piqrit characterize --cell tg_latch --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_sensor_sleep") {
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
    voltage_map ("VPWR", 1);
    voltage_map ("VPB", 1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("constraint_12x12") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
        index_2 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
    }
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.0592208;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.05222349;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.06765921;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.08816342;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.03472566;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.09458862;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01796443;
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
            capacitance : 0.001167692;
            rise_capacitance : 0.001167694;
            fall_capacitance : 0.001167691;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_12x12") {
                    index_1 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    values ("0.3307272, 0.3612135, 0.443808, 0.5311272, 0.671223, 0.8976609, 1.262122, 1.818817, 2.647516, 3.884943, 4.710258, 5.715118", \
"0.3601132, 0.3898194, 0.4711049, 0.5570004, 0.6933024, 0.9193973, 1.28078, 1.833654, 2.665399, 3.905444, 4.731742, 5.721133", \
"0.4587066, 0.4886781, 0.5686955, 0.6516614, 0.7883501, 1.011354, 1.365041, 1.905572, 2.723372, 3.948893, 4.762079, 5.764992", \
"0.5571148, 0.5858828, 0.6657471, 0.7498259, 0.88372, 1.106323, 1.458823, 1.995414, 2.792348, 4.005629, 4.821469, 5.810006", \
"0.7218774, 0.7516771, 0.8278205, 0.9092965, 1.042, 1.262692, 1.606633, 2.139079, 2.933473, 4.111405, 4.904886, 5.8943", \
"1.004563, 1.030682, 1.105986, 1.183156, 1.313111, 1.522153, 1.855879, 2.367434, 3.14147, 4.316255, 5.094525, 6.043092", \
"1.480438, 1.505459, 1.575475, 1.648322, 1.770941, 1.965369, 2.269666, 2.757251, 3.498288, 4.637689, 5.404805, 6.35017", \
"2.279714, 2.302897, 2.362657, 2.426309, 2.528384, 2.69163, 2.956444, 3.385699, 4.080675, 5.174556, 5.923017, 6.836233", \
"3.605282, 3.620889, 3.662366, 3.708273, 3.778469, 3.890678, 4.079049, 4.435865, 5.037751, 6.054195, 6.755803, 7.637986", \
"5.788248, 5.79085, 5.800911, 5.812481, 5.83317, 5.861164, 5.926945, 6.152553, 6.609218, 7.4767, 8.105174, 8.931916", \
"7.360803, 7.355217, 7.341977, 7.330031, 7.314317, 7.283305, 7.260973, 7.388691, 7.737958, 8.492877, 9.096714, 9.869238", \
"9.378146, 9.36259, 9.319707, 9.278035, 9.212536, 9.106577, 8.97045, 8.972237, 9.186872, 9.798013, 10.33593, 11.04059");
                }
                fall_constraint ("constraint_12x12") {
                    index_1 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    values ("0.6938986, 0.7242293, 0.8059351, 0.8865384, 1.023961, 1.24508, 1.591643, 2.143722, 2.979792, 4.200021, 5.009622, 5.973478", \
"0.6563829, 0.6865786, 0.7678626, 0.8479774, 0.9845678, 1.207277, 1.551086, 2.105762, 2.942745, 4.173646, 4.976578, 5.947721", \
"0.567961, 0.5979091, 0.6784515, 0.7605932, 0.8957091, 1.118722, 1.463698, 2.023761, 2.861552, 4.098585, 4.911219, 5.878837", \
"0.5064457, 0.5364335, 0.6170246, 0.7020732, 0.837018, 1.059297, 1.408821, 1.963513, 2.797802, 4.034652, 4.845161, 5.826027", \
"0.5312221, 0.5594573, 0.6370601, 0.7127146, 0.8387539, 1.042295, 1.366166, 1.902664, 2.723976, 3.942589, 4.757892, 5.72757", \
"0.7440778, 0.7692836, 0.8204964, 0.8744724, 0.9745581, 1.139669, 1.414722, 1.878413, 2.653935, 3.838635, 4.638559, 5.602273", \
"1.142954, 1.162907, 1.20826, 1.248857, 1.316293, 1.42343, 1.624137, 1.975119, 2.650033, 3.759012, 4.526457, 5.460032", \
"1.748311, 1.755007, 1.77176, 1.793305, 1.835288, 1.889613, 2.029254, 2.292002, 2.806312, 3.765427, 4.456292, 5.355293", \
"2.730278, 2.716968, 2.67517, 2.648464, 2.619258, 2.579271, 2.635652, 2.825415, 3.237912, 3.972803, 4.577548, 5.377927", \
"4.347833, 4.300354, 4.164793, 4.057868, 3.911442, 3.690607, 3.574469, 3.620336, 3.943509, 4.533814, 5.002212, 5.645808", \
"5.511001, 5.441331, 5.236423, 5.073568, 4.842848, 4.49289, 4.250328, 4.185645, 4.417836, 4.93676, 5.357002, 5.939149", \
"7.005886, 6.9027, 6.616478, 6.378944, 6.039807, 5.52307, 5.118346, 4.919364, 5.029925, 5.424272, 5.788394, 6.326385");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_12x12") {
                    index_1 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    values ("-0.2055696, -0.2375444, -0.3211233, -0.408161, -0.5491316, -0.780193, -1.129776, -1.671165, -2.525679, -3.705371, -4.489015, -5.423648", \
"-0.2512283, -0.2826041, -0.3667127, -0.4528262, -0.596686, -0.8291465, -1.188594, -1.7399, -2.533607, -3.713234, -4.482093, -5.428914", \
"-0.34615, -0.3778351, -0.4621572, -0.5482696, -0.6898698, -0.9226335, -1.278271, -1.802538, -2.589998, -3.742749, -4.510397, -5.438044", \
"-0.4380053, -0.4685078, -0.5541518, -0.6384943, -0.780291, -1.00308, -1.349438, -1.866753, -2.638071, -3.79752, -4.55361, -5.480748", \
"-0.5685978, -0.5999681, -0.6829534, -0.7701544, -0.9071052, -1.126514, -1.465312, -1.97445, -2.736826, -3.875201, -4.633415, -5.544586", \
"-0.7688932, -0.7991807, -0.8834176, -0.9668343, -1.10233, -1.316964, -1.64798, -2.145285, -2.897988, -4.023131, -4.773309, -5.669845", \
"-1.055858, -1.087596, -1.1677, -1.251187, -1.383919, -1.591871, -1.918431, -2.413025, -3.157183, -4.266439, -4.996697, -5.895685", \
"-1.467171, -1.496121, -1.575564, -1.655923, -1.785277, -1.988902, -2.305232, -2.796356, -3.528392, -4.62445, -5.364365, -6.249784", \
"-2.043848, -2.072818, -2.151536, -2.229139, -2.353983, -2.553189, -2.862003, -3.339942, -4.057419, -5.155281, -5.870713, -6.750597", \
"-2.840316, -2.867395, -2.945242, -3.020559, -3.143329, -3.341081, -3.645476, -4.1142, -4.824397, -5.893446, -6.612111, -7.479215", \
"-3.338505, -3.365306, -3.44123, -3.518597, -3.641581, -3.832863, -4.135344, -4.59973, -5.304409, -6.354414, -7.073521, -7.95263", \
"-3.912855, -3.940644, -4.016493, -4.091651, -4.21316, -4.403439, -4.705148, -5.162214, -5.869103, -6.920007, -7.619878, -8.48844");
                }
                fall_constraint ("constraint_12x12") {
                    index_1 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 9.208, 11.81");
                    values ("-0.4253601, -0.4559541, -0.5366387, -0.619192, -0.7549944, -0.9814187, -1.344074, -1.970851, -2.771827, -3.935145, -4.676356, -5.567563", \
"-0.3830545, -0.4135102, -0.4937483, -0.5758076, -0.7137052, -0.935546, -1.302017, -1.908277, -2.743358, -3.907853, -4.65624, -5.557043", \
"-0.3248435, -0.3526388, -0.4358985, -0.5181153, -0.6530699, -0.8742949, -1.238689, -1.863513, -2.669401, -3.842502, -4.602324, -5.501839", \
"-0.3400375, -0.3714268, -0.4510781, -0.5352379, -0.6701164, -0.8825054, -1.222996, -1.809082, -2.603339, -3.776142, -4.533724, -5.429864", \
"-0.3825301, -0.4153976, -0.4957594, -0.5774475, -0.7113211, -0.9142745, -1.234096, -1.761257, -2.535624, -3.680087, -4.442272, -5.343542", \
"-0.4491752, -0.4813213, -0.5643122, -0.6483286, -0.7740265, -0.9669274, -1.261723, -1.74032, -2.480094, -3.582378, -4.330718, -5.211051", \
"-0.4837909, -0.5156677, -0.5995052, -0.6803413, -0.8051787, -0.996002, -1.281234, -1.737344, -2.445966, -3.519121, -4.222987, -5.074503", \
"-0.4425165, -0.4709132, -0.5573256, -0.6434696, -0.7773521, -0.972765, -1.272355, -1.722483, -2.412363, -3.453607, -4.151915, -4.987886", \
"-0.3634656, -0.3885832, -0.4688453, -0.5566049, -0.6938292, -0.9026713, -1.215515, -1.692629, -2.394214, -3.412397, -4.089981, -4.923364", \
"-0.3143266, -0.3391095, -0.4210962, -0.5053623, -0.6419201, -0.8481576, -1.162459, -1.651044, -2.355343, -3.390921, -4.076127, -4.873902", \
"-0.3204904, -0.3470414, -0.4249489, -0.5112747, -0.6447372, -0.8500049, -1.165938, -1.649053, -2.37027, -3.395556, -4.075693, -4.8961", \
"-0.3648164, -0.3862173, -0.4662217, -0.5516051, -0.6891408, -0.8907089, -1.200029, -1.683437, -2.402468, -3.434641, -4.098363, -4.90611");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.0002009958, -0.0002388206, -0.0002752108, -0.0003036656, -0.0003151461, -0.0003247632, -0.0003358286, -0.0003227053");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.001106131, 0.001082753, 0.001064237, 0.001050427, 0.001045469, 0.001042353, 0.001042158, 0.001063644");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.00020178, -0.0002395583, -0.0002759582, -0.0003044739, -0.000316067, -0.0003258259, -0.0003365182, -0.0003226205");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.001101422, 0.001077978, 0.001059191, 0.00104489, 0.0010394, 0.001035411, 0.001035198, 0.001056479");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001958223;
            rise_capacitance : 0.002096365;
            fall_capacitance : 0.001820081;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81");
                    values ("0.6618001, 0.6612417, 0.6567705, 0.651706, 0.6524926, 0.7019389, 0.9930553, 1.436382, 2.06326, 2.97915, 4.303898, 6.229862, 8.989438");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.0003152997, -0.000344894, -0.0003841659, -0.0004206332, -0.0004355, -0.0004482468, -0.0004649469, -0.0004606575");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.001702075, 0.001676875, 0.001655318, 0.001639703, 0.001633718, 0.001629113, 0.001641366, 0.001665448");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.0003942156, -0.0004288438, -0.0004694628, -0.0005031383, -0.0005162863, -0.0005271572, -0.0005428627, -0.0005355976");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.001760129, 0.001734835, 0.00171154, 0.001694838, 0.00168885, 0.001684254, 0.001686503, 0.001707351");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3898826, 0.4253308, 0.4988123, 0.6631057, 1.066364, 2.117617, 4.865419", \
"0.4211719, 0.4566485, 0.5301116, 0.6944482, 1.097847, 2.149006, 4.89679", \
"0.5055384, 0.5410048, 0.6144029, 0.7786316, 1.182138, 2.233612, 4.981246", \
"0.7331028, 0.7684573, 0.8416342, 1.005556, 1.409002, 2.461367, 5.208939", \
"0.9620965, 0.9973786, 1.070436, 1.234213, 1.637629, 2.691248, 5.438611", \
"1.33073, 1.366789, 1.440292, 1.604041, 2.007306, 3.060812, 5.810174", \
"2.746236, 2.793393, 2.880411, 3.053341, 3.457198, 4.509739, 7.260623", \
"5.863892, 5.948363, 6.08748, 6.308484, 6.724507, 7.772364, 10.51798");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.8031164, 0.8520215, 0.9396455, 1.082679, 1.324922, 1.844523, 3.149157", \
"0.8326705, 0.8817369, 0.9694038, 1.112489, 1.354967, 1.874457, 3.178971", \
"0.9139267, 0.9629714, 1.050621, 1.193825, 1.43639, 1.956037, 3.26052", \
"1.13175, 1.180697, 1.268179, 1.411599, 1.654843, 2.174392, 3.478773", \
"1.351121, 1.39991, 1.487282, 1.630847, 1.874368, 2.394118, 3.698796", \
"1.698738, 1.747355, 1.834618, 1.97833, 2.222121, 2.741944, 4.047275", \
"3.077083, 3.13398, 3.232487, 3.388282, 3.640932, 4.163958, 5.468787", \
"6.042709, 6.132734, 6.279996, 6.492951, 6.79804, 7.359859, 8.674417");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07986858, 0.1123991, 0.194942, 0.4089692, 0.9918, 2.543703, 6.604747", \
"0.07998325, 0.1124032, 0.1949406, 0.4092503, 0.9921432, 2.543819, 6.604771", \
"0.07998813, 0.1123783, 0.1949598, 0.4096083, 0.9929889, 2.544595, 6.605063", \
"0.08001873, 0.1124825, 0.1951035, 0.4093655, 0.993328, 2.545971, 6.607066", \
"0.08021494, 0.1126915, 0.1952477, 0.409664, 0.9933373, 2.546292, 6.605442", \
"0.08451228, 0.1158842, 0.1968992, 0.410058, 0.9933392, 2.546501, 6.609264", \
"0.1257178, 0.1562958, 0.2314664, 0.4288289, 0.9973229, 2.54695, 6.611295", \
"0.2680493, 0.302421, 0.3718995, 0.5263643, 1.030299, 2.554055, 6.615845");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.130765, 0.1619031, 0.2202181, 0.3155319, 0.5365989, 1.169059, 2.921287", \
"0.1310099, 0.1619056, 0.2202181, 0.3158531, 0.5373473, 1.169118, 2.921334", \
"0.1309821, 0.161898, 0.2202698, 0.3158938, 0.5373181, 1.170189, 2.921998", \
"0.1309946, 0.1620308, 0.2206651, 0.316204, 0.5374564, 1.170387, 2.925479", \
"0.1311094, 0.1622994, 0.2210604, 0.316596, 0.537568, 1.170337, 2.925691", \
"0.1314368, 0.1627162, 0.2215524, 0.3170402, 0.5377319, 1.170228, 2.925846", \
"0.1610074, 0.1933286, 0.2519835, 0.3427168, 0.5532908, 1.175023, 2.925813", \
"0.2779524, 0.3181106, 0.384222, 0.4694282, 0.6601402, 1.241828, 2.948138");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002756622, 0.002782013, 0.002817237, 0.002856921, 0.002883883, 0.002903624, 0.002911444", \
"0.002739205, 0.002765051, 0.002800098, 0.002840461, 0.00286949, 0.002889053, 0.002895779", \
"0.002720484, 0.002746201, 0.002779827, 0.002817816, 0.002849272, 0.002872061, 0.00287871", \
"0.002692254, 0.002715558, 0.002743547, 0.002774029, 0.002810117, 0.002837791, 0.002850665", \
"0.002666778, 0.002687957, 0.002712998, 0.002740338, 0.002776043, 0.002808349, 0.002826972", \
"0.002637166, 0.00265647, 0.002679138, 0.002704045, 0.002738145, 0.002773639, 0.002798397", \
"0.002581304, 0.002597315, 0.002616586, 0.002637472, 0.00266366, 0.002700211, 0.002734533", \
"0.002544355, 0.002556724, 0.002572692, 0.002590171, 0.002612029, 0.002644749, 0.002678703");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004162887, 0.004196006, 0.004250003, 0.004311925, 0.004351959, 0.004378955, 0.00439111", \
"0.00415238, 0.004185661, 0.004239869, 0.004303065, 0.0043434, 0.004369721, 0.004381322", \
"0.004137896, 0.004170864, 0.004223891, 0.004287406, 0.004329711, 0.004356147, 0.004367299", \
"0.004117049, 0.004147908, 0.004194329, 0.004253017, 0.004304645, 0.00433236, 0.004345472", \
"0.004103597, 0.004131523, 0.004172266, 0.004226457, 0.004281066, 0.00431487, 0.004331223", \
"0.004085437, 0.004110322, 0.00414578, 0.004195401, 0.004251853, 0.004292692, 0.00431416", \
"0.004045203, 0.004065429, 0.004093261, 0.004132857, 0.004184412, 0.004236647, 0.004272219", \
"0.004010184, 0.004026777, 0.004049732, 0.004080914, 0.004124858, 0.004179522, 0.004226909");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3497904, 0.3853882, 0.4591345, 0.6236668, 1.02682, 2.077981, 4.825687", \
"0.3792785, 0.4148691, 0.4886155, 0.6532259, 1.056539, 2.107675, 4.855296", \
"0.4598828, 0.4954731, 0.5690552, 0.7334894, 1.137344, 2.188578, 4.936061", \
"0.6792456, 0.714624, 0.7878876, 0.9520443, 1.356073, 2.40925, 5.155579", \
"0.9060068, 0.9413264, 1.014555, 1.178585, 1.582656, 2.635954, 5.382627", \
"1.265519, 1.303265, 1.378513, 1.542738, 1.946381, 2.998185, 5.749336", \
"2.576546, 2.634069, 2.731209, 2.908669, 3.313134, 4.36604, 7.116062", \
"5.352772, 5.465496, 5.641874, 5.900267, 6.325018, 7.371453, 10.11598");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.7637473, 0.812731, 0.9002967, 1.04322, 1.285674, 1.804847, 3.109358", \
"0.7970524, 0.8461919, 0.9337426, 1.076687, 1.319421, 1.838541, 3.142936", \
"0.8813148, 0.9304584, 1.017995, 1.160867, 1.40359, 1.922759, 3.227254", \
"1.106656, 1.155818, 1.243355, 1.386342, 1.629166, 2.148467, 3.453691", \
"1.321684, 1.370897, 1.458484, 1.601652, 1.844653, 2.364011, 3.670503", \
"1.630748, 1.679995, 1.767627, 1.911002, 2.154184, 2.673709, 3.979951", \
"2.743159, 2.792224, 2.879433, 3.022056, 3.264175, 3.780807, 5.087744", \
"5.126934, 5.176452, 5.264409, 5.407967, 5.651557, 6.170657, 7.472833");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07985721, 0.1123284, 0.1946773, 0.4089256, 0.9918348, 2.543713, 6.604747", \
"0.07997058, 0.1123287, 0.1946774, 0.4091766, 0.9919553, 2.54381, 6.604798", \
"0.07995464, 0.112329, 0.1947475, 0.4092985, 0.9923645, 2.544607, 6.605062", \
"0.08014576, 0.1125818, 0.1949939, 0.4093299, 0.9933772, 2.546625, 6.607095", \
"0.08090619, 0.1131924, 0.1953192, 0.4096087, 0.9933472, 2.546224, 6.60809", \
"0.09287694, 0.1228388, 0.2008878, 0.4111008, 0.9934669, 2.546749, 6.612134", \
"0.1693916, 0.1955865, 0.2590459, 0.4415226, 1.001992, 2.549076, 6.609718", \
"0.3800005, 0.4160229, 0.4805585, 0.6030668, 1.056362, 2.560261, 6.619226");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1312156, 0.1623194, 0.2204218, 0.3158509, 0.5368773, 1.169086, 2.921289", \
"0.1314249, 0.1623495, 0.2204364, 0.3161101, 0.5374581, 1.169256, 2.921289", \
"0.1314214, 0.1623325, 0.2203891, 0.3160617, 0.5375932, 1.170441, 2.921682", \
"0.1313538, 0.1623008, 0.2204605, 0.3161409, 0.5376612, 1.170483, 2.924596", \
"0.1313481, 0.1622877, 0.2205957, 0.3163539, 0.5377167, 1.170381, 2.925685", \
"0.1313501, 0.162355, 0.2207227, 0.3165092, 0.5377341, 1.170462, 2.924892", \
"0.1310755, 0.1619251, 0.2198788, 0.3150244, 0.534656, 1.166577, 2.923945", \
"0.133859, 0.164953, 0.2227893, 0.3177822, 0.5382587, 1.168063, 2.918222");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002579477, 0.002607291, 0.002648769, 0.002692879, 0.002715843, 0.002734276, 0.002741184", \
"0.002542593, 0.00257083, 0.002612022, 0.002657921, 0.002684275, 0.002701846, 0.002706637", \
"0.002491041, 0.002519018, 0.002556723, 0.002598536, 0.002630442, 0.002653317, 0.002657703", \
"0.002416111, 0.002439407, 0.002469862, 0.002505911, 0.002547513, 0.002576885, 0.002588798", \
"0.002369632, 0.0023912, 0.002419585, 0.002453147, 0.002494541, 0.002528783, 0.002546953", \
"0.002324682, 0.002344598, 0.002370635, 0.002401962, 0.002442099, 0.002479197, 0.002503458", \
"0.002259598, 0.002276332, 0.002298557, 0.00232533, 0.002356416, 0.002394477, 0.002427643", \
"0.002242406, 0.002255151, 0.002273315, 0.002295776, 0.002322496, 0.002356989, 0.002388705");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002786512, 0.002819297, 0.002870286, 0.002927887, 0.002968083, 0.002996193, 0.003009155", \
"0.002795939, 0.002829196, 0.002880681, 0.002938089, 0.002978377, 0.003006748, 0.003019906", \
"0.002789461, 0.002823068, 0.00287535, 0.002932499, 0.002971969, 0.003000275, 0.003013565", \
"0.002776138, 0.002810061, 0.002860416, 0.002915267, 0.002959168, 0.002984693, 0.002999186", \
"0.002773231, 0.002806456, 0.002854235, 0.002906796, 0.002951687, 0.002979329, 0.002994914", \
"0.002773469, 0.002805807, 0.002851238, 0.00290131, 0.002946868, 0.002976668, 0.002993854", \
"0.002788082, 0.002819359, 0.002861952, 0.002907541, 0.002948126, 0.002981586, 0.003002794", \
"0.002827568, 0.002855344, 0.002892615, 0.002935481, 0.002975677, 0.003013891, 0.003036967");
                }
            }
        }
    }
}
