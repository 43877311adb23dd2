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
            max_capacitance : 0.1536689;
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
"0.2270497, 0.2338059, 0.2508671, 0.296434, 0.4199768, 0.7565138, 1.678018", \
"0.2361766, 0.2429322, 0.2599938, 0.3055609, 0.4291392, 0.7657137, 1.687217", \
"0.2423839, 0.2491403, 0.2662026, 0.3117648, 0.4353233, 0.7719026, 1.693399", \
"0.234895, 0.2416516, 0.2587133, 0.3042749, 0.4278381, 0.7645406, 1.68687", \
"0.1864512, 0.1932099, 0.2102713, 0.25583, 0.3793857, 0.7160603, 1.63836");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1498984, 0.1543356, 0.1637269, 0.1830381, 0.2264118, 0.3390764, 0.6473501", \
"0.1545587, 0.1589963, 0.1683872, 0.187616, 0.2309888, 0.3436531, 0.6519267", \
"0.1669308, 0.171368, 0.1807594, 0.1999962, 0.2433731, 0.3560351, 0.6643081", \
"0.1952446, 0.199682, 0.2090733, 0.2283111, 0.2717216, 0.3844137, 0.6926871", \
"0.2438564, 0.2482951, 0.257689, 0.2769298, 0.3203446, 0.4332276, 0.7415968", \
"0.3243938, 0.3288356, 0.3382342, 0.3574815, 0.4008977, 0.513766, 0.8230508", \
"0.4683296, 0.4727804, 0.4821943, 0.5014626, 0.5448293, 0.657675, 0.9668652");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02178111, 0.02890686, 0.05037656, 0.113085, 0.2871283, 0.7652112, 2.077371", \
"0.02178135, 0.02890632, 0.05037737, 0.1130852, 0.2871283, 0.7652112, 2.077371", \
"0.02178171, 0.02890699, 0.05037737, 0.1130849, 0.2871293, 0.7652117, 2.07737", \
"0.02177986, 0.02890526, 0.05037727, 0.1130856, 0.2871315, 0.7652136, 2.07737", \
"0.02178708, 0.02890979, 0.05037969, 0.1130867, 0.2871319, 0.7652211, 2.077373", \
"0.02178694, 0.02891025, 0.05037955, 0.1130859, 0.2871317, 0.7652168, 2.077379", \
"0.02180319, 0.02892334, 0.05038425, 0.1130875, 0.28713, 0.7652215, 2.077392");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.014194, 0.01719039, 0.02432043, 0.04225707, 0.09232868, 0.2374948, 0.6420344", \
"0.01419358, 0.01718953, 0.02431981, 0.04225696, 0.09232837, 0.2374949, 0.6420344", \
"0.01419277, 0.01719085, 0.02432105, 0.04226299, 0.09233419, 0.2374957, 0.642035", \
"0.01419391, 0.01719191, 0.02432172, 0.04226828, 0.09234952, 0.2375045, 0.642039", \
"0.01420646, 0.01720431, 0.02433452, 0.04227744, 0.09235293, 0.2375139, 0.6420584", \
"0.01423566, 0.01723427, 0.02435909, 0.04229282, 0.09235983, 0.2375267, 0.642117", \
"0.01431123, 0.01730915, 0.02442873, 0.04233613, 0.09237878, 0.2375356, 0.6421206");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0269492, 0.02700608, 0.02714424, 0.02742851, 0.02778738, 0.02805869, 0.02819046", \
"0.02674198, 0.02679882, 0.02693702, 0.02720233, 0.02756112, 0.0278324, 0.02796416", \
"0.02643365, 0.02649054, 0.02662868, 0.02689402, 0.02725279, 0.02752393, 0.02765541", \
"0.02622212, 0.02627887, 0.02641708, 0.0266823, 0.02704136, 0.0273136, 0.02744469", \
"0.02636193, 0.02641859, 0.02655672, 0.02682115, 0.02717538, 0.02740299, 0.02750784", \
"0.02738802, 0.02744475, 0.02758281, 0.02784763, 0.02820387, 0.02848095, 0.02865014", \
"0.03067589, 0.0307325, 0.03087015, 0.03113429, 0.0314785, 0.03175336, 0.0319209");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0341408, 0.03427528, 0.03452646, 0.03484292, 0.03504749, 0.03515294, 0.03521331", \
"0.03391294, 0.03404746, 0.03429866, 0.03457508, 0.03477929, 0.0348846, 0.03494494", \
"0.03372552, 0.03386002, 0.03411124, 0.03438741, 0.0345908, 0.03469541, 0.03475574", \
"0.03366978, 0.03380421, 0.03405521, 0.03433166, 0.03453319, 0.03463696, 0.03469711", \
"0.03390151, 0.03403521, 0.03428539, 0.03456212, 0.03476232, 0.03487299, 0.03493474", \
"0.0348781, 0.03500993, 0.03525755, 0.03553515, 0.03573426, 0.03584792, 0.03598157", \
"0.03787752, 0.03800547, 0.03824847, 0.03852783, 0.03870825, 0.03882068, 0.03893553");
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
"0.205817, 0.2125903, 0.2296762, 0.2752925, 0.3988335, 0.7353511, 1.656779", \
"0.2207684, 0.2275417, 0.2446278, 0.2902356, 0.4137544, 0.7502568, 1.6717", \
"0.2378435, 0.2446194, 0.2617065, 0.3072811, 0.4307905, 0.7670678, 1.688216", \
"0.2492446, 0.2560217, 0.2731069, 0.3186831, 0.4422071, 0.7785615, 1.698926", \
"0.2349128, 0.2417001, 0.2587804, 0.3042757, 0.4277858, 0.7641185, 1.684162");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1796783, 0.1841498, 0.1935781, 0.2128468, 0.2561685, 0.3687931, 0.6770192", \
"0.1836518, 0.1881232, 0.1975515, 0.2168199, 0.2601417, 0.3727657, 0.6809914", \
"0.1927333, 0.1972048, 0.2066333, 0.2259085, 0.2692363, 0.3818582, 0.6900834", \
"0.2075213, 0.2119928, 0.2214214, 0.2406957, 0.2840718, 0.3967332, 0.7049566", \
"0.2231975, 0.2276699, 0.2370994, 0.2563688, 0.2997481, 0.4126633, 0.7210095", \
"0.2309336, 0.2354057, 0.2448345, 0.2641124, 0.3074876, 0.4203801, 0.7300347", \
"0.2037916, 0.208266, 0.2176982, 0.2369577, 0.2803468, 0.3931848, 0.70261");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02172813, 0.02890283, 0.05038899, 0.1130821, 0.287126, 0.765211, 2.077371", \
"0.02172756, 0.02890282, 0.05038864, 0.1130823, 0.2871261, 0.765211, 2.077371", \
"0.02172544, 0.0288998, 0.05038898, 0.1130829, 0.2871269, 0.7652114, 2.07737", \
"0.02172386, 0.02889939, 0.05038826, 0.1130819, 0.2871289, 0.7652134, 2.07737", \
"0.02173838, 0.02891179, 0.05039555, 0.1130843, 0.2871301, 0.7652209, 2.077373", \
"0.02175317, 0.02892283, 0.05039643, 0.1130843, 0.2871288, 0.7652163, 2.077376", \
"0.02185609, 0.02900228, 0.05043147, 0.1130908, 0.2871304, 0.765217, 2.077378");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01444706, 0.01738833, 0.02444829, 0.04232467, 0.09234886, 0.2374965, 0.6420343", \
"0.01444591, 0.01738886, 0.02444971, 0.042325, 0.09234906, 0.2374965, 0.6420344", \
"0.01444572, 0.01738891, 0.02444944, 0.04233232, 0.09235393, 0.2374981, 0.6420349", \
"0.01444649, 0.01738929, 0.02445081, 0.04233561, 0.0923623, 0.2375059, 0.6420387", \
"0.01445201, 0.01739218, 0.02445402, 0.04233379, 0.09237115, 0.2375243, 0.6420535", \
"0.01445489, 0.01739408, 0.02445393, 0.04233747, 0.09236404, 0.2375191, 0.6421234", \
"0.01447239, 0.01741105, 0.02446799, 0.04234487, 0.09237534, 0.2375195, 0.6421229");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03447711, 0.03453568, 0.03467714, 0.03496445, 0.03531235, 0.03558688, 0.03570684", \
"0.03431688, 0.03437545, 0.03451692, 0.03480403, 0.03515193, 0.0354265, 0.03554655", \
"0.03393228, 0.03399088, 0.03413242, 0.03441918, 0.03476613, 0.03504123, 0.03516157", \
"0.03353471, 0.03359335, 0.03373492, 0.03402087, 0.03436703, 0.03464222, 0.03476377", \
"0.03348923, 0.03354761, 0.03368875, 0.03395963, 0.03430402, 0.03454219, 0.03463", \
"0.03431412, 0.03437223, 0.03451349, 0.03478259, 0.0351358, 0.03539087, 0.03544712", \
"0.03744407, 0.03750037, 0.03763776, 0.0378965, 0.03824118, 0.03849628, 0.03854528");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03643638, 0.03656905, 0.03681851, 0.03712577, 0.03729743, 0.03742428, 0.03747652", \
"0.03627136, 0.03640402, 0.03665348, 0.0369602, 0.03713187, 0.03725826, 0.03731034", \
"0.03593418, 0.03606683, 0.03631629, 0.03662139, 0.03679289, 0.03691852, 0.03697059", \
"0.03561503, 0.03574768, 0.03599714, 0.03630165, 0.03647451, 0.03660066, 0.03665281", \
"0.03562926, 0.03576161, 0.03601098, 0.03628874, 0.03646263, 0.03659799, 0.03665812", \
"0.03643717, 0.03656959, 0.03681846, 0.03709671, 0.03729199, 0.03740193, 0.03753116", \
"0.03945328, 0.03958505, 0.0398333, 0.04011072, 0.0403023, 0.04041009, 0.04056232");
                }
            }
        }
    }
}
