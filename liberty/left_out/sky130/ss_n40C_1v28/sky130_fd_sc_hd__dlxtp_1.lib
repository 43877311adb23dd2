/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_ss_n40C_1v28") {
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
    nom_voltage : 1.28;
    nom_temperature : -40;
    operating_conditions ("ss_n40C_1v28") {
        process : 1;
        voltage : 1.28;
        temperature : -40;
    }
    default_operating_conditions : "ss_n40C_1v28";
    voltage_map ("VPWR", 1.28);
    voltage_map ("VPB", 1.28);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.223607, 5");
        index_2 ("0.01, 0.223607, 5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.223607, 5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.0132224;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01333074;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01312206;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01310857;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01333899;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01312409;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01330996;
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
            capacitance : 0.001815133;
            rise_capacitance : 0.001815135;
            fall_capacitance : 0.001815131;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("1.500221, 1.619587, 3.524672", \
"1.30755, 1.423544, 3.348382", \
"-1.383568, -1.267858, 0.5645268");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.06242437, 0.1920549, 3.434638", \
"-0.08218836, 0.05063345, 3.312662", \
"-3.386333, -3.259718, 0.007396174");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-1.2684, -1.389238, -3.329298", \
"-1.095282, -1.211395, -3.148141", \
"1.668498, 1.548354, -0.3437568");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.01724297, -0.1243148, -3.392", \
"0.1537928, 0.01678771, -3.254421", \
"3.449071, 3.31804, 0.05960686");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001095901, 0.001089662, 0.001073723, 0.001037869, 0.000976669, 0.0009128271, 0.0008597665");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.004111066, 0.004064543, 0.003993261, 0.003923824, 0.003862021, 0.003825621, 0.00378872");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001153419, 0.001147311, 0.001131879, 0.001097398, 0.001033315, 0.0009721659, 0.0009123933");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.004008904, 0.003962388, 0.003891082, 0.003823109, 0.00377292, 0.003736901, 0.003704965");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001753417;
            rise_capacitance : 0.001753416;
            fall_capacitance : 0.001753418;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.223607, 5");
                    values ("1.311666, 1.238153, 4.519756");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.00537445, 0.005372245, 0.005355997, 0.005283971, 0.005171377, 0.005043888, 0.004932541");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008824282, 0.008793833, 0.008736187, 0.008663942, 0.008598637, 0.008524078, 0.008435529");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.005525412, 0.005521807, 0.005505868, 0.005437627, 0.005326304, 0.005197123, 0.005083887");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008712716, 0.008681052, 0.008621922, 0.008550136, 0.008483959, 0.008411052, 0.00832692");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.07343296;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("2.002991, 2.038384, 2.121088, 2.315348, 2.773531, 3.859087, 6.436986", \
"2.014229, 2.049615, 2.132311, 2.326568, 2.784746, 3.870298, 6.448201", \
"2.042834, 2.078209, 2.160993, 2.355221, 2.813403, 3.898925, 6.476823", \
"2.121644, 2.157035, 2.239833, 2.434031, 2.892271, 3.97792, 6.555709", \
"2.341966, 2.377362, 2.460153, 2.654387, 3.112569, 4.198564, 6.776617", \
"2.856999, 2.892427, 2.975195, 3.169379, 3.627603, 4.713533, 7.291189", \
"4.059208, 4.094624, 4.177223, 4.371495, 4.829634, 5.915589, 8.493816");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.170831, 1.184153, 1.209249, 1.253209, 1.330924, 1.485431, 1.834195", \
"1.179512, 1.192839, 1.217946, 1.261975, 1.340508, 1.494359, 1.84308", \
"1.209198, 1.22253, 1.247626, 1.291677, 1.370243, 1.524077, 1.872808", \
"1.303901, 1.317244, 1.342353, 1.386332, 1.464895, 1.618773, 1.967519", \
"1.582918, 1.596248, 1.621364, 1.665359, 1.743865, 1.897726, 2.246499", \
"2.379466, 2.39276, 2.417879, 2.461863, 2.540238, 2.694105, 3.042826", \
"4.580723, 4.593984, 4.618976, 4.662902, 4.740733, 4.894973, 5.243197");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1411109, 0.1859509, 0.2939765, 0.5529358, 1.170872, 2.645043, 6.15644", \
"0.1412682, 0.1861123, 0.294032, 0.5529772, 1.170889, 2.645048, 6.15644", \
"0.1411977, 0.1861027, 0.2942219, 0.5530924, 1.171022, 2.64511, 6.156455", \
"0.1412096, 0.1860959, 0.2942219, 0.5532138, 1.171249, 2.645639, 6.15661", \
"0.1412522, 0.186096, 0.2942442, 0.5532214, 1.171358, 2.64586, 6.15753", \
"0.1412004, 0.1860964, 0.2942442, 0.5532192, 1.171367, 2.645824, 6.158774", \
"0.141284, 0.186018, 0.2941907, 0.5531101, 1.171311, 2.645863, 6.158413");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06585111, 0.07373593, 0.08936425, 0.1207228, 0.1903175, 0.365045, 0.8111965", \
"0.06603252, 0.07384339, 0.0895399, 0.1210571, 0.1908215, 0.3652159, 0.8112222", \
"0.06603212, 0.07383914, 0.08952739, 0.1209712, 0.1907913, 0.365382, 0.8116836", \
"0.06603512, 0.07383936, 0.08949607, 0.1210973, 0.190849, 0.3653995, 0.8122889", \
"0.06603896, 0.0738394, 0.0894994, 0.121095, 0.1908504, 0.3653794, 0.8121929", \
"0.06603462, 0.07383931, 0.0895361, 0.1210363, 0.1908279, 0.3654042, 0.812187", \
"0.06605076, 0.07384262, 0.08953704, 0.1211024, 0.1908421, 0.3654219, 0.8121754");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01084962, 0.01086543, 0.01089284, 0.01093566, 0.01099663, 0.011084, 0.01116293", \
"0.01084543, 0.01086124, 0.01088871, 0.01093171, 0.01100504, 0.01108017, 0.01115907", \
"0.0108243, 0.01084002, 0.01086737, 0.01091038, 0.01098362, 0.01105889, 0.01113782", \
"0.01076465, 0.01078042, 0.01080774, 0.01085068, 0.01092388, 0.01099945, 0.01107834", \
"0.01067946, 0.01069522, 0.01072247, 0.01076543, 0.01083845, 0.01091408, 0.01099285", \
"0.01059286, 0.01060859, 0.01063597, 0.01067867, 0.01075102, 0.01082648, 0.01090497", \
"0.01053259, 0.01054839, 0.01057567, 0.01061856, 0.01067936, 0.01076432, 0.01083244");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01363549, 0.01366495, 0.01371259, 0.01376407, 0.01378923, 0.01381293, 0.0138277", \
"0.01358788, 0.0136177, 0.01366547, 0.01371687, 0.01376841, 0.0137659, 0.01378077", \
"0.0135175, 0.01354727, 0.01359496, 0.01364664, 0.01369779, 0.0136953, 0.01371003", \
"0.01344924, 0.01347907, 0.013527, 0.01357843, 0.01362921, 0.01362666, 0.01364123", \
"0.01339734, 0.01342711, 0.0134751, 0.0135266, 0.01357586, 0.01357349, 0.01358737", \
"0.0133469, 0.0133766, 0.01342427, 0.01347558, 0.01352205, 0.01351971, 0.01353214", \
"0.01331064, 0.01334041, 0.013388, 0.01343936, 0.01346445, 0.01348107, 0.01347173");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.817411, 1.852843, 1.935557, 2.129821, 2.58804, 3.674805, 6.253524", \
"1.829243, 1.864705, 1.947425, 2.141685, 2.599879, 3.686643, 6.265342", \
"1.859349, 1.894786, 1.977529, 2.171796, 2.630015, 3.716739, 6.295424", \
"1.937853, 1.97329, 2.056037, 2.250317, 2.708529, 3.79517, 6.37382", \
"2.164416, 2.199861, 2.282607, 2.476887, 2.936031, 4.021629, 6.600797", \
"2.719179, 2.754598, 2.837324, 3.031598, 3.490688, 4.576687, 7.155838", \
"4.031047, 4.066455, 4.149156, 4.343318, 4.801504, 5.887768, 8.466341");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.3868, 1.400565, 1.426412, 1.470967, 1.549014, 1.703061, 2.05131", \
"1.397407, 1.411191, 1.437023, 1.481576, 1.559792, 1.713822, 2.062004", \
"1.426666, 1.440452, 1.466302, 1.510821, 1.589092, 1.743121, 2.091325", \
"1.50735, 1.521128, 1.546982, 1.5915, 1.669758, 1.823795, 2.172069", \
"1.739803, 1.753584, 1.779441, 1.82398, 1.902307, 2.05625, 2.404504", \
"2.304094, 2.317881, 2.34373, 2.388284, 2.466579, 2.620509, 2.968733", \
"3.621517, 3.635278, 3.661107, 3.705609, 3.783869, 3.937792, 4.285908");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1415587, 0.1862776, 0.2940772, 0.5529193, 1.170864, 2.645042, 6.15644", \
"0.1417036, 0.1863667, 0.2941724, 0.5529369, 1.170888, 2.645045, 6.156439", \
"0.1416839, 0.1863766, 0.2943023, 0.5530713, 1.171021, 2.645087, 6.156454", \
"0.1416732, 0.1863518, 0.2942997, 0.5530982, 1.171378, 2.64554, 6.156629", \
"0.1416838, 0.1864094, 0.294301, 0.5531178, 1.171246, 2.645746, 6.157888", \
"0.1416763, 0.1863698, 0.2943025, 0.5531266, 1.171246, 2.646134, 6.15799", \
"0.1417483, 0.1864091, 0.2942189, 0.5532092, 1.171348, 2.645619, 6.158712");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06766197, 0.07580072, 0.09154457, 0.1223055, 0.1911106, 0.3653007, 0.8112285", \
"0.06773859, 0.07585113, 0.09161176, 0.1224865, 0.1914802, 0.3654934, 0.8112853", \
"0.06778193, 0.07589546, 0.09160154, 0.1225172, 0.1915434, 0.3657672, 0.811682", \
"0.06775772, 0.07589807, 0.09161244, 0.1225176, 0.1915591, 0.365776, 0.8122707", \
"0.06776909, 0.07590392, 0.09161568, 0.1224963, 0.1915672, 0.3658315, 0.812327", \
"0.06777506, 0.07591123, 0.09163895, 0.122504, 0.191542, 0.3658434, 0.8123198", \
"0.06782148, 0.07593096, 0.09168252, 0.1225823, 0.191575, 0.3658209, 0.8124359");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01468992, 0.01470503, 0.01473255, 0.01477563, 0.01483728, 0.01492601, 0.01500757", \
"0.01468959, 0.01470555, 0.01473319, 0.01477648, 0.0148382, 0.01492689, 0.01500839", \
"0.01467474, 0.0146906, 0.01471817, 0.01476144, 0.01482318, 0.01491195, 0.01499342", \
"0.01458502, 0.0146009, 0.0146285, 0.01467168, 0.01473346, 0.01482231, 0.01490383", \
"0.01443832, 0.01445425, 0.01448188, 0.01452509, 0.01459844, 0.01467521, 0.01475664", \
"0.01428492, 0.01430074, 0.01432823, 0.01437123, 0.01444315, 0.01452006, 0.0146007", \
"0.01415485, 0.01417072, 0.01419825, 0.01424132, 0.01430281, 0.01438766, 0.0144581");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01516809, 0.01519728, 0.01524463, 0.01529566, 0.01532081, 0.01534098, 0.01535246", \
"0.01516407, 0.01519374, 0.015241, 0.01529225, 0.01531754, 0.01533761, 0.01534912", \
"0.01514452, 0.01517435, 0.0152218, 0.01527288, 0.0152981, 0.01531816, 0.01532961", \
"0.01506439, 0.015094, 0.0151414, 0.0151925, 0.01521796, 0.01523735, 0.01524865", \
"0.01496099, 0.01499064, 0.01503816, 0.01508918, 0.0151351, 0.01513292, 0.01514376", \
"0.01486909, 0.01489872, 0.01494603, 0.01499698, 0.0150407, 0.01503862, 0.01504826", \
"0.01480247, 0.01483207, 0.01487946, 0.01493073, 0.01495565, 0.01496987, 0.0149607");
                }
            }
        }
    }
}
