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
        cell_leakage_power : 0.05805372;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.0573336;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.05880504;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.0587229;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.05735644;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.06609104;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.05001327;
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
            capacitance : 0.002079079;
            rise_capacitance : 0.002079081;
            fall_capacitance : 0.002079077;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.1368755, 0.1575005, 0.1079119", \
"0.1012112, 0.1216289, 0.07276656", \
"-0.01462981, 0.001448409, -0.04282092");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.01922573, 0.06273378, 0.3289916", \
"-0.02641675, 0.01756017, 0.2824379", \
"-0.3151099, -0.2711034, -0.01353237");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.1309471, -0.1512605, -0.1022108", \
"-0.09503109, -0.1155134, -0.06588483", \
"0.08661482, 0.06612157, 0.1181192");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.01351986, -0.05814225, -0.3255957", \
"0.03340437, -0.01274638, -0.2788589", \
"0.3248306, 0.279717, 0.0164429");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002568869, 0.002379254, 0.002147107, 0.0020092, 0.00220692, 0.003284409, 0.006633366");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009996574, 0.009733213, 0.009565335, 0.009568569, 0.009858171, 0.0109202, 0.01397029");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002748613, 0.002558626, 0.002328831, 0.002189982, 0.00238089, 0.003453879, 0.006794991");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009676036, 0.009413691, 0.00925065, 0.009257839, 0.009574031, 0.01064352, 0.01370672");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002017369;
            rise_capacitance : 0.002017362;
            fall_capacitance : 0.002017377;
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
                    values ("0.01221204, 0.01204654, 0.0117084, 0.01139116, 0.01139606, 0.012258, 0.01534955");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02140274, 0.02113722, 0.02088278, 0.02068524, 0.02081558, 0.02177317, 0.02474259");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01244777, 0.01229776, 0.01196812, 0.01165993, 0.01165676, 0.01248616, 0.01552884");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02110131, 0.02083074, 0.02059761, 0.02039784, 0.02053012, 0.02149847, 0.02449115");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1534948;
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
                    values ("0.2157332, 0.2225226, 0.2395766, 0.2851364, 0.4086719, 0.7452068, 1.666709", \
"0.2194406, 0.2261982, 0.243252, 0.2888271, 0.4123466, 0.7488899, 1.670385", \
"0.2270732, 0.2338282, 0.250883, 0.2964546, 0.4199977, 0.7565689, 1.678022", \
"0.2361972, 0.2429532, 0.2600087, 0.3055772, 0.4291218, 0.7658455, 1.687251", \
"0.2423977, 0.249155, 0.2662114, 0.3117951, 0.4353104, 0.7720415, 1.693746", \
"0.2349135, 0.2416732, 0.2587257, 0.3042975, 0.4278169, 0.7645052, 1.687942", \
"0.1865061, 0.1932691, 0.2103278, 0.2559007, 0.3794395, 0.7160657, 1.638137");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1498987, 0.1543542, 0.1637488, 0.1830851, 0.226452, 0.3391061, 0.6473784", \
"0.1544934, 0.1589305, 0.1684099, 0.1876617, 0.2310288, 0.3436945, 0.6519606", \
"0.1669593, 0.171393, 0.1807983, 0.2000487, 0.2434095, 0.3560636, 0.6643573", \
"0.1952619, 0.1996982, 0.2091023, 0.2283498, 0.2717121, 0.3843733, 0.6928185", \
"0.2438719, 0.2483147, 0.257716, 0.2769711, 0.3203392, 0.4330281, 0.741456", \
"0.3244057, 0.3288545, 0.33827, 0.357535, 0.4009127, 0.513609, 0.8220287", \
"0.4683388, 0.4727816, 0.4822175, 0.5015216, 0.5448572, 0.6575632, 0.9659967");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02178082, 0.02894352, 0.05043481, 0.113171, 0.2871504, 0.7652234, 2.077375", \
"0.02183434, 0.02894473, 0.05041696, 0.1131625, 0.2872588, 0.7652565, 2.077386", \
"0.02182879, 0.02894951, 0.05041703, 0.1132124, 0.2873856, 0.7655238, 2.077468", \
"0.02183409, 0.02894511, 0.05043495, 0.1132132, 0.2873758, 0.7658367, 2.078007", \
"0.02182683, 0.02894431, 0.05043102, 0.1131961, 0.2873301, 0.7658518, 2.078964", \
"0.02183974, 0.02895338, 0.05043617, 0.1132133, 0.2873203, 0.7659027, 2.079063", \
"0.02185548, 0.02896821, 0.05043398, 0.1132142, 0.2873867, 0.7659328, 2.079674");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01419298, 0.01721939, 0.02436003, 0.04231373, 0.0923866, 0.2375385, 0.6420528", \
"0.01421757, 0.01722765, 0.0243654, 0.04231345, 0.09237934, 0.2377007, 0.6421204", \
"0.01421026, 0.01722911, 0.02437831, 0.04231375, 0.09238284, 0.23767, 0.6423367", \
"0.01421223, 0.01722412, 0.02437747, 0.04231965, 0.09238397, 0.2376829, 0.6424894", \
"0.01422234, 0.01724202, 0.02438076, 0.04233022, 0.09239077, 0.237701, 0.6424652", \
"0.01425278, 0.01727039, 0.02441343, 0.04234669, 0.09239803, 0.2376334, 0.6424863", \
"0.0143342, 0.01734517, 0.02446679, 0.04239375, 0.09241088, 0.2377126, 0.6423365");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02695072, 0.02701311, 0.02715063, 0.02743264, 0.0277907, 0.0280625, 0.02819467", \
"0.02672959, 0.02678647, 0.02694334, 0.02720644, 0.02756438, 0.02783602, 0.02796809", \
"0.02644104, 0.02649827, 0.02663585, 0.02689946, 0.02725709, 0.02752888, 0.02766091", \
"0.02622905, 0.02628589, 0.02642393, 0.02668734, 0.02704439, 0.02731579, 0.02744786", \
"0.02636827, 0.0264253, 0.02656309, 0.02682641, 0.02718269, 0.02745387, 0.0275858", \
"0.02739385, 0.02745086, 0.02758889, 0.02785222, 0.02820627, 0.02847635, 0.02860869", \
"0.03068086, 0.03073847, 0.03087776, 0.03114211, 0.03148461, 0.03175354, 0.03188528");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0341432, 0.03428028, 0.03453109, 0.03484704, 0.03505108, 0.03515666, 0.03521696", \
"0.03387957, 0.03401382, 0.0343037, 0.03457948, 0.03478285, 0.03488821, 0.03494843", \
"0.03373093, 0.03386539, 0.03411621, 0.03439203, 0.03459505, 0.03469981, 0.03476027", \
"0.03367605, 0.03381026, 0.03406147, 0.03433722, 0.03453822, 0.03464294, 0.03470281", \
"0.03391158, 0.03404508, 0.0342945, 0.03457032, 0.03476944, 0.03487344, 0.03493256", \
"0.03488498, 0.0350187, 0.03526982, 0.03554836, 0.03574508, 0.03584716, 0.03590665", \
"0.03788229, 0.03801035, 0.03825542, 0.03854068, 0.0387281, 0.03882926, 0.03888468");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1930749, 0.1998755, 0.2169541, 0.2625873, 0.3861265, 0.7226392, 1.644065", \
"0.1970338, 0.2038123, 0.2208934, 0.2665382, 0.3900724, 0.7265839, 1.648", \
"0.2058299, 0.2126059, 0.229688, 0.2753261, 0.3988638, 0.7353837, 1.656784", \
"0.2207834, 0.2275616, 0.2446419, 0.290253, 0.4138034, 0.7504878, 1.671784", \
"0.237871, 0.244652, 0.2617346, 0.3073299, 0.4308592, 0.7675022, 1.68896", \
"0.2492834, 0.2560687, 0.2731506, 0.3187169, 0.4422684, 0.778958, 1.701749", \
"0.2349089, 0.2416973, 0.2587684, 0.3043283, 0.4278419, 0.7644801, 1.686472");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1796753, 0.184167, 0.1936041, 0.2129014, 0.2562173, 0.3688298, 0.6770558", \
"0.1836665, 0.1881354, 0.1975749, 0.2168704, 0.2601859, 0.3728053, 0.681026", \
"0.1927466, 0.1972245, 0.2066536, 0.2259481, 0.2692665, 0.3818981, 0.6901358", \
"0.2075379, 0.2120144, 0.2214452, 0.2407377, 0.2840534, 0.396666, 0.7050512", \
"0.2232322, 0.2277053, 0.2371411, 0.2564146, 0.299734, 0.4123681, 0.7206154", \
"0.2309679, 0.2354368, 0.244874, 0.2641641, 0.3074843, 0.4201023, 0.7284003", \
"0.2038133, 0.2082902, 0.2177259, 0.2370131, 0.2803382, 0.3929489, 0.7012483");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02172798, 0.02893499, 0.05043893, 0.1131655, 0.287152, 0.7652203, 2.077375", \
"0.02177053, 0.02893783, 0.05043856, 0.1132058, 0.2872404, 0.7652782, 2.077391", \
"0.02176883, 0.02893821, 0.0504412, 0.1132057, 0.2873502, 0.765538, 2.077479", \
"0.02176655, 0.02893697, 0.05044068, 0.1131868, 0.2872993, 0.7659915, 2.077887", \
"0.02177589, 0.02894353, 0.05044589, 0.1131855, 0.2873101, 0.7659807, 2.078793", \
"0.0217895, 0.02895734, 0.05044929, 0.1132094, 0.2873189, 0.7659976, 2.079796", \
"0.02189418, 0.02904072, 0.05047251, 0.1132194, 0.2872736, 0.7659518, 2.079403");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01444429, 0.01741325, 0.02449484, 0.04239004, 0.09240879, 0.2375381, 0.6420507", \
"0.01445918, 0.01741152, 0.02449425, 0.04239006, 0.09240034, 0.2376441, 0.6421285", \
"0.01445927, 0.0174134, 0.0244921, 0.04239201, 0.09240148, 0.2377068, 0.6424688", \
"0.01445972, 0.01741465, 0.0244951, 0.04239103, 0.09240162, 0.237666, 0.6425506", \
"0.0144664, 0.01741216, 0.02448412, 0.04237646, 0.09241052, 0.2377013, 0.6426355", \
"0.0144682, 0.01741604, 0.02450065, 0.0423855, 0.09240282, 0.237612, 0.6426396", \
"0.01448532, 0.01743732, 0.02451709, 0.04239412, 0.09240792, 0.2376843, 0.64248");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03447949, 0.03454423, 0.03468517, 0.03497076, 0.03531835, 0.03559294, 0.03571314", \
"0.03432444, 0.03438308, 0.03452453, 0.03481022, 0.03515701, 0.03543195, 0.03555219", \
"0.03394177, 0.03400046, 0.03414176, 0.03442683, 0.03477418, 0.03504964, 0.03516979", \
"0.03354514, 0.0336037, 0.03374512, 0.03402892, 0.0343764, 0.03465059, 0.03477146", \
"0.03350133, 0.03355956, 0.03370074, 0.0339693, 0.03431586, 0.03458945, 0.03471135", \
"0.03432761, 0.03438563, 0.03452634, 0.03479364, 0.03514728, 0.03540953, 0.03553239", \
"0.03745534, 0.03751254, 0.03765111, 0.03791483, 0.0382578, 0.03852359, 0.03865076");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03643863, 0.03657647, 0.03682556, 0.03713176, 0.03730263, 0.03742964, 0.03748195", \
"0.03627892, 0.03641107, 0.03665999, 0.03696582, 0.03713654, 0.03726322, 0.03731532", \
"0.03594336, 0.03607598, 0.03632458, 0.03662932, 0.03680035, 0.03692625, 0.03697809", \
"0.03562415, 0.03575643, 0.03600508, 0.03630795, 0.03647933, 0.03660362, 0.0366554", \
"0.03563813, 0.03577062, 0.03601974, 0.03629587, 0.03646674, 0.03658955, 0.03664133", \
"0.03644756, 0.03658045, 0.03682877, 0.03710542, 0.03729759, 0.03739452, 0.03744653", \
"0.03946416, 0.03959642, 0.0398465, 0.04012483, 0.04031313, 0.04040775, 0.04045908");
                }
            }
        }
    }
}
