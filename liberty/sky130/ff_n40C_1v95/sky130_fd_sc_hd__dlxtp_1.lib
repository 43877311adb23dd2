/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ff_n40C_1v95 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_ff_n40C_1v95") {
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
        index_2 ("0.01, 0.1225, 1.5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.05805419;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.05733363;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.05880501;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.05872281;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.05735654;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.06609255;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.05001461;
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
            capacitance : 0.002079093;
            rise_capacitance : 0.002079121;
            fall_capacitance : 0.002079065;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.1368853, 0.1575083, 0.1079393", \
"0.1012221, 0.1210263, 0.07279479", \
"-0.01461652, 0.001458264, -0.0427902");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.01923094, 0.06274071, 0.3289935", \
"-0.02640981, 0.01756842, 0.28244", \
"-0.3151012, -0.2719574, -0.01352908");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.130957, -0.1512683, -0.1022383", \
"-0.09504205, -0.1155224, -0.06591312", \
"0.08660123, 0.06611152, 0.1180881");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.01352512, -0.05814921, -0.3255976", \
"0.03339738, -0.01275467, -0.278861", \
"0.3248219, 0.2797097, 0.01643961");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002566969, 0.00237703, 0.002144502, 0.002005866, 0.002203633, 0.003280374, 0.006619271");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009993307, 0.009730652, 0.00956367, 0.009566249, 0.009851603, 0.01090885, 0.0139505");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002746387, 0.002556089, 0.00232605, 0.002187043, 0.002379087, 0.003451362, 0.006782441");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009673719, 0.009410674, 0.009248082, 0.00925457, 0.009567934, 0.01063142, 0.01368675");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002017185;
            rise_capacitance : 0.002017464;
            fall_capacitance : 0.002016906;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    values ("0.1153203, 0.1189991, 0.1110521");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01221082, 0.01204555, 0.01170424, 0.01138593, 0.0113899, 0.01224992, 0.01533654");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02139901, 0.0211341, 0.02087953, 0.02068012, 0.02080675, 0.02175993, 0.02472616");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01244465, 0.01229443, 0.01196278, 0.01165458, 0.01165045, 0.01247969, 0.01551563");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02109685, 0.02082662, 0.02059377, 0.02039258, 0.02052259, 0.0214866, 0.02447634");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1536705;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.2157389, 0.222495, 0.2395562, 0.2851174, 0.4086548, 0.7451924, 1.666697", \
"0.219414, 0.22617, 0.2432315, 0.2887922, 0.4123295, 0.748867, 1.670371", \
"0.2270497, 0.2338059, 0.2508672, 0.2964276, 0.4199647, 0.7565024, 1.678007", \
"0.2361766, 0.2429322, 0.2599937, 0.3055545, 0.429091, 0.7656284, 1.687133", \
"0.2423839, 0.2491403, 0.2662022, 0.3117625, 0.4352992, 0.7718368, 1.693342", \
"0.234895, 0.2416516, 0.258713, 0.304273, 0.427809, 0.7643465, 1.685852", \
"0.1864512, 0.1932099, 0.2102713, 0.2558291, 0.3793623, 0.715901, 1.63741");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1498984, 0.1543356, 0.1637269, 0.1830381, 0.2264118, 0.3390764, 0.6473501", \
"0.1545587, 0.1589963, 0.1683872, 0.187616, 0.2309888, 0.3436531, 0.6519267", \
"0.1669308, 0.171368, 0.1807592, 0.1999882, 0.2433588, 0.3560222, 0.6642955", \
"0.1952446, 0.199682, 0.2090732, 0.2283023, 0.2716717, 0.3843359, 0.6926113", \
"0.2438564, 0.2482951, 0.2576888, 0.2769221, 0.3202978, 0.4329701, 0.7412559", \
"0.3243938, 0.3288356, 0.3382341, 0.3574745, 0.4008567, 0.5135396, 0.8218405", \
"0.4683296, 0.4727804, 0.4821943, 0.501457, 0.5447941, 0.6574859, 0.9658016");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02178111, 0.02890686, 0.05037656, 0.113085, 0.2871283, 0.7652112, 2.077371", \
"0.02178135, 0.02890632, 0.05037737, 0.1130852, 0.2871283, 0.7652112, 2.077371", \
"0.02178171, 0.02890699, 0.05037708, 0.1130851, 0.2871282, 0.7652112, 2.077371", \
"0.02177986, 0.02890526, 0.05037749, 0.1130853, 0.2871284, 0.7652112, 2.077371", \
"0.02178708, 0.02890979, 0.05038008, 0.1130862, 0.2871287, 0.7652113, 2.077371", \
"0.02178694, 0.02891025, 0.05037958, 0.1130858, 0.2871284, 0.7652113, 2.077371", \
"0.02180319, 0.02892334, 0.05038399, 0.1130869, 0.2871291, 0.7652113, 2.077371");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.014194, 0.01719039, 0.02432043, 0.04225707, 0.09232868, 0.2374948, 0.6420344", \
"0.01419358, 0.01718953, 0.02431981, 0.04225696, 0.09232837, 0.2374949, 0.6420344", \
"0.01419277, 0.01719085, 0.02432052, 0.04225706, 0.09232868, 0.2374948, 0.6420344", \
"0.01419391, 0.01719191, 0.02432151, 0.04225768, 0.09232886, 0.2374948, 0.6420344", \
"0.01420646, 0.01720431, 0.02433412, 0.04226664, 0.0923321, 0.2374952, 0.6420344", \
"0.01423566, 0.01723427, 0.02436031, 0.04228269, 0.09233819, 0.2374961, 0.6420344", \
"0.01431123, 0.01730915, 0.02442681, 0.04232867, 0.09235864, 0.2375001, 0.6420345");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0269492, 0.02700608, 0.02714424, 0.02742851, 0.02778738, 0.02805869, 0.02819046", \
"0.02674198, 0.02679882, 0.02693702, 0.02720233, 0.02756112, 0.0278324, 0.02796416", \
"0.02643365, 0.02649054, 0.0266287, 0.02689397, 0.02725258, 0.02752379, 0.02765555", \
"0.02622212, 0.02627887, 0.02641707, 0.02668238, 0.02704045, 0.02731147, 0.0274432", \
"0.02636193, 0.02641859, 0.02655667, 0.02682181, 0.02717892, 0.02744961, 0.02758131", \
"0.02738802, 0.02744475, 0.02758278, 0.02784788, 0.02820291, 0.02847265, 0.02860408", \
"0.03067589, 0.0307325, 0.03087014, 0.03113458, 0.03147749, 0.0317459, 0.03187738");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0341408, 0.03427528, 0.03452646, 0.03484292, 0.03504749, 0.03515294, 0.03521331", \
"0.03391294, 0.03404746, 0.03429866, 0.03457508, 0.03477929, 0.0348846, 0.03494494", \
"0.03372552, 0.03386002, 0.03411123, 0.03438766, 0.03459109, 0.03469604, 0.03475628", \
"0.03366978, 0.03380421, 0.03405521, 0.0343316, 0.03453352, 0.03463779, 0.03469785", \
"0.03390151, 0.03403521, 0.03428538, 0.03456201, 0.0347617, 0.03486485, 0.03492454", \
"0.0348781, 0.03500993, 0.03525755, 0.0355347, 0.03573213, 0.03583388, 0.03589248", \
"0.03787752, 0.03800547, 0.03824847, 0.03852729, 0.03870609, 0.03880668, 0.03886295");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1930766, 0.1998502, 0.216936, 0.2625657, 0.3861159, 0.7226385, 1.644066", \
"0.1970183, 0.2037918, 0.2208776, 0.2665056, 0.3900558, 0.7265762, 1.648003", \
"0.205817, 0.2125903, 0.2296764, 0.2752975, 0.3988474, 0.7353601, 1.656784", \
"0.2207684, 0.2275417, 0.2446277, 0.2902407, 0.41379, 0.7502948, 1.671717", \
"0.2378435, 0.2446194, 0.2617063, 0.3072835, 0.4308305, 0.7673322, 1.688755", \
"0.2492446, 0.2560217, 0.2731073, 0.3186805, 0.4422235, 0.7787215, 1.700149", \
"0.2349128, 0.2417001, 0.2587826, 0.3043355, 0.4278578, 0.7643672, 1.685812");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1796783, 0.1841498, 0.1935781, 0.2128468, 0.2561685, 0.3687931, 0.6770192", \
"0.1836518, 0.1881232, 0.1975515, 0.2168199, 0.2601417, 0.3727657, 0.6809914", \
"0.1927333, 0.1972048, 0.2066331, 0.2259003, 0.2692221, 0.3818448, 0.6900702", \
"0.2075213, 0.2119928, 0.2214212, 0.2406858, 0.2840075, 0.3966277, 0.7048526", \
"0.2231975, 0.2276699, 0.2370989, 0.2563572, 0.2996789, 0.4122973, 0.7205228", \
"0.2309336, 0.2354057, 0.2448348, 0.264093, 0.3074204, 0.4200341, 0.728262", \
"0.2037916, 0.208266, 0.2176986, 0.2369616, 0.2802933, 0.3929101, 0.7011426");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02172813, 0.02890283, 0.05038899, 0.1130821, 0.287126, 0.765211, 2.077371", \
"0.02172756, 0.02890282, 0.05038864, 0.1130823, 0.2871261, 0.765211, 2.077371", \
"0.02172544, 0.0288998, 0.05038874, 0.1130824, 0.287126, 0.765211, 2.077371", \
"0.02172386, 0.02889939, 0.05038808, 0.1130821, 0.2871259, 0.765211, 2.077371", \
"0.02173838, 0.02891179, 0.05039541, 0.1130841, 0.2871266, 0.7652111, 2.077371", \
"0.02175317, 0.02892283, 0.05039724, 0.1130835, 0.287126, 0.765211, 2.077371", \
"0.02185609, 0.02900228, 0.05043184, 0.1130902, 0.2871279, 0.7652094, 2.077371");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01444706, 0.01738833, 0.02444829, 0.04232467, 0.09234886, 0.2374965, 0.6420343", \
"0.01444591, 0.01738886, 0.02444971, 0.042325, 0.09234906, 0.2374965, 0.6420344", \
"0.01444572, 0.01738891, 0.0244499, 0.04232504, 0.09234908, 0.2374965, 0.6420344", \
"0.01444649, 0.01738929, 0.02444997, 0.04232514, 0.09234911, 0.2374965, 0.6420344", \
"0.01445201, 0.01739218, 0.02445358, 0.04232618, 0.09234931, 0.2374966, 0.6420344", \
"0.01445489, 0.01739408, 0.0244552, 0.0423267, 0.09234989, 0.2374967, 0.6420347", \
"0.01447239, 0.01741105, 0.02446809, 0.04233692, 0.0923548, 0.2374979, 0.6420342");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03447711, 0.03453568, 0.03467714, 0.03496445, 0.03531235, 0.03558688, 0.03570684", \
"0.03431688, 0.03437545, 0.03451692, 0.03480403, 0.03515193, 0.0354265, 0.03554655", \
"0.03393228, 0.03399088, 0.03413241, 0.0344192, 0.03476709, 0.03504189, 0.03516221", \
"0.03353471, 0.03359335, 0.03373494, 0.03402043, 0.03436818, 0.03464265, 0.03476327", \
"0.03348923, 0.03354761, 0.03368874, 0.03395876, 0.03430596, 0.03457953, 0.03470095", \
"0.03431412, 0.03437223, 0.03451348, 0.03478141, 0.03513518, 0.03539763, 0.03552009", \
"0.03744407, 0.03750037, 0.03763785, 0.03789984, 0.03824483, 0.03850989, 0.03863751");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03643638, 0.03656905, 0.03681851, 0.03712577, 0.03729743, 0.03742428, 0.03747652", \
"0.03627136, 0.03640402, 0.03665348, 0.0369602, 0.03713187, 0.03725826, 0.03731034", \
"0.03593418, 0.03606683, 0.0363163, 0.036622, 0.03679366, 0.0369193, 0.0369712", \
"0.03561503, 0.03574768, 0.03599711, 0.03630104, 0.03647267, 0.03659728, 0.03664915", \
"0.03562926, 0.03576161, 0.03601095, 0.03628818, 0.03645983, 0.0365824, 0.03663431", \
"0.03643717, 0.03656959, 0.03681846, 0.03709592, 0.03728914, 0.03738594, 0.03743756", \
"0.03945328, 0.03958505, 0.03983327, 0.04011092, 0.04029961, 0.04039384, 0.04044441");
                }
            }
        }
    }
}
