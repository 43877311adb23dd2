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
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    lu_table_template ("constraint_8x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
        index_2 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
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
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    index_2 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    values ("1.500221, 1.512771, 1.538942, 1.619587, 1.831088, 2.338683, 2.808592, 3.524672", \
"1.486387, 1.498728, 1.524256, 1.603145, 1.815708, 2.319815, 2.790404, 3.508466", \
"1.440088, 1.451797, 1.47541, 1.549043, 1.765199, 2.275825, 2.742928, 3.47113", \
"1.30755, 1.317579, 1.346674, 1.423543, 1.642867, 2.152874, 2.62906, 3.348384", \
"0.9953103, 1.007564, 1.032605, 1.11217, 1.33272, 1.839321, 2.318266, 3.043385", \
"0.2808655, 0.2907706, 0.3143409, 0.3742049, 0.5554923, 1.099494, 1.616251, 2.396139", \
"-0.3879795, -0.3792369, -0.3505177, -0.2730475, -0.06161314, 0.3976068, 0.8549347, 1.577661", \
"-1.383568, -1.370727, -1.341969, -1.267856, -1.050919, -0.5555655, -0.1249915, 0.5590158");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    index_2 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    values ("0.05965814, 0.06807235, 0.0967799, 0.1896356, 0.4627006, 1.25304, 2.090644, 3.434637", \
"0.05062126, 0.05898534, 0.08758299, 0.180194, 0.4523015, 1.246374, 2.080745, 3.432315", \
"0.01008694, 0.01992069, 0.0535139, 0.1486825, 0.4246397, 1.21603, 2.048431, 3.394186", \
"-0.08457518, -0.07634084, -0.04694185, 0.04966132, 0.3278123, 1.121976, 1.961601, 3.312662", \
"-0.36264, -0.3519133, -0.3234642, -0.2307412, 0.04562845, 0.845162, 1.677436, 3.034538", \
"-1.153814, -1.146107, -1.116332, -1.02482, -0.7473658, 0.04144575, 0.8821528, 2.251556", \
"-1.995433, -1.986339, -1.959512, -1.868377, -1.589757, -0.797992, 0.03829242, 1.40165", \
"-3.386333, -3.376193, -3.349285, -3.259727, -2.988545, -2.192955, -1.355416, -0.00551847");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    index_2 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    values ("-1.2684, -1.279268, -1.310692, -1.389238, -1.608935, -2.127591, -2.602369, -3.329298", \
"-1.253147, -1.263805, -1.294646, -1.371496, -1.59246, -2.107954, -2.58359, -3.312678", \
"-1.212733, -1.22283, -1.252117, -1.329771, -1.551102, -2.061797, -2.544871, -3.260108", \
"-1.095282, -1.103875, -1.13429, -1.211395, -1.433257, -1.949676, -2.426543, -3.148143", \
"-0.7851193, -0.7961109, -0.8236203, -0.9061103, -1.122324, -1.638505, -2.114503, -2.833884", \
"-0.05606523, -0.0673651, -0.0959605, -0.1715165, -0.3602094, -0.8631818, -1.352582, -2.11007", \
"0.6246931, 0.6095367, 0.5806798, 0.5020803, 0.2796945, -0.2065778, -0.6656433, -1.380393", \
"1.668498, 1.656428, 1.62981, 1.548352, 1.326374, 0.8194764, 0.3577066, -0.3437651");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    index_2 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.9789, 5");
                    values ("0.01724297, 0.004956545, -0.02955533, -0.1243148, -0.4035209, -1.197822, -2.039351, -3.391999", \
"0.02707223, 0.01761433, -0.01791517, -0.114474, -0.3928113, -1.190949, -2.029304, -3.375347", \
"0.05771245, 0.04838383, 0.01741928, -0.08245641, -0.3614, -1.160021, -1.996573, -3.351209", \
"0.151406, 0.1430443, 0.1131629, 0.01581499, -0.2649822, -1.064325, -1.908569, -3.254421", \
"0.4305777, 0.4202738, 0.3930472, 0.2979888, 0.0141784, -0.7828806, -1.632365, -2.973651", \
"1.223148, 1.215763, 1.186916, 1.090363, 0.8111796, 0.00899472, -0.8361941, -2.183216", \
"2.064869, 2.056029, 2.025241, 1.931237, 1.652567, 0.8552342, 0.006037069, -1.354038", \
"3.449071, 3.439101, 3.412681, 3.318048, 3.043577, 2.248991, 1.410558, 0.04285871");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001095901, 0.001089662, 0.001073723, 0.001037869, 0.000976669, 0.0009435461, 0.0009128271, 0.0008597665");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.004111066, 0.004064543, 0.003993261, 0.003923824, 0.003862021, 0.00384244, 0.003825621, 0.00378872");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001153419, 0.001147311, 0.001131879, 0.001097398, 0.001033315, 0.001001295, 0.0009721659, 0.0009123933");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.004008904, 0.003962388, 0.003891082, 0.003823109, 0.00377292, 0.003753791, 0.003736901, 0.003704965");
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
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    values ("1.311666, 1.315443, 1.306322, 1.301254, 1.287109, 1.267252, 1.238153, 1.213785, 1.269215, 1.540116, 2.11961, 3.050951, 4.519756");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.00537445, 0.005372245, 0.005355997, 0.005283971, 0.005171377, 0.005104048, 0.005043888, 0.004932541");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.008824282, 0.008793833, 0.008736187, 0.008663942, 0.008598637, 0.008571957, 0.008524078, 0.008435529");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.005525412, 0.005521807, 0.005505868, 0.005437627, 0.005326304, 0.005266955, 0.005197123, 0.005083887");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.008712716, 0.008681052, 0.008621922, 0.008550136, 0.008483959, 0.008443656, 0.008411052, 0.00832692");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.07343301;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("2.002991, 2.038384, 2.121088, 2.315348, 2.773531, 3.859087, 6.436986", \
"2.014229, 2.049615, 2.132311, 2.326568, 2.784746, 3.870298, 6.448201", \
"2.042834, 2.078209, 2.160993, 2.355221, 2.813403, 3.898925, 6.476823", \
"2.121644, 2.157035, 2.239833, 2.434031, 2.892271, 3.97792, 6.555709", \
"2.341966, 2.377362, 2.460153, 2.654387, 3.112569, 4.198564, 6.776617", \
"2.545762, 2.581162, 2.663919, 2.858173, 3.316372, 4.402299, 6.980533", \
"2.857002, 2.892427, 2.975195, 3.169411, 3.627562, 4.713533, 7.291171", \
"4.059195, 4.094624, 4.177224, 4.371486, 4.829627, 5.915589, 8.493815");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.170831, 1.184153, 1.209249, 1.253209, 1.330924, 1.485431, 1.834195", \
"1.179512, 1.192839, 1.217946, 1.261975, 1.340508, 1.494359, 1.84308", \
"1.209198, 1.22253, 1.247626, 1.291677, 1.370243, 1.524077, 1.872808", \
"1.303901, 1.317244, 1.342353, 1.386332, 1.464895, 1.618773, 1.967519", \
"1.582918, 1.596248, 1.621364, 1.665359, 1.743865, 1.897726, 2.246499", \
"1.879492, 1.892812, 1.9179, 1.961903, 2.040374, 2.194231, 2.542982", \
"2.379436, 2.39276, 2.417872, 2.461884, 2.540246, 2.694105, 3.042807", \
"4.580692, 4.593984, 4.618975, 4.6629, 4.740672, 4.894973, 5.243198");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1411109, 0.1859509, 0.2939765, 0.5529358, 1.170872, 2.645043, 6.15644", \
"0.1412682, 0.1861123, 0.294032, 0.5529772, 1.170889, 2.645048, 6.15644", \
"0.1411977, 0.1861027, 0.2942219, 0.5530924, 1.171022, 2.64511, 6.156455", \
"0.1412096, 0.1860959, 0.2942219, 0.5532138, 1.171249, 2.645639, 6.15661", \
"0.1412522, 0.186096, 0.2942442, 0.5532214, 1.171358, 2.64586, 6.15753", \
"0.1412001, 0.1860959, 0.2942219, 0.5532201, 1.171267, 2.645822, 6.158611", \
"0.1412096, 0.1860964, 0.2942442, 0.5532224, 1.171358, 2.645824, 6.158769", \
"0.1412832, 0.186018, 0.2942045, 0.5531916, 1.171342, 2.645863, 6.158413");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06585111, 0.07373593, 0.08936425, 0.1207228, 0.1903175, 0.365045, 0.8111965", \
"0.06603252, 0.07384339, 0.0895399, 0.1210571, 0.1908215, 0.3652159, 0.8112222", \
"0.06603212, 0.07383914, 0.08952739, 0.1209712, 0.1907913, 0.365382, 0.8116836", \
"0.06603512, 0.07383936, 0.08949607, 0.1210973, 0.190849, 0.3653995, 0.8122889", \
"0.06603896, 0.0738394, 0.0894994, 0.121095, 0.1908504, 0.3653794, 0.8121929", \
"0.06603542, 0.07383939, 0.08950209, 0.1211004, 0.1908222, 0.3653774, 0.8121869", \
"0.06599638, 0.07383931, 0.08950027, 0.1210073, 0.1908494, 0.3654042, 0.8122453", \
"0.06599767, 0.07384262, 0.08953719, 0.1210544, 0.190782, 0.3654219, 0.8121713");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01084962, 0.01086543, 0.01089284, 0.01093566, 0.01099663, 0.011084, 0.01116293", \
"0.01084543, 0.01086124, 0.01088871, 0.01093171, 0.01100504, 0.01108017, 0.01115907", \
"0.0108243, 0.01084002, 0.01086737, 0.01091038, 0.01098362, 0.01105889, 0.01113782", \
"0.01076465, 0.01078042, 0.01080774, 0.01085068, 0.01092388, 0.01099945, 0.01107834", \
"0.01067946, 0.01069522, 0.01072247, 0.01076543, 0.01083845, 0.01091408, 0.01099285", \
"0.01063473, 0.01065037, 0.01067742, 0.01072033, 0.01079323, 0.01086877, 0.01094751", \
"0.01059288, 0.01060859, 0.01063597, 0.01067861, 0.01075111, 0.01082648, 0.01090497", \
"0.01053259, 0.01054839, 0.01057568, 0.01061855, 0.01067936, 0.01076432, 0.01083244");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01363549, 0.01366495, 0.01371259, 0.01376407, 0.01378923, 0.01381293, 0.0138277", \
"0.01358788, 0.0136177, 0.01366547, 0.01371687, 0.01376841, 0.0137659, 0.01378077", \
"0.0135175, 0.01354727, 0.01359496, 0.01364664, 0.01369779, 0.0136953, 0.01371003", \
"0.01344924, 0.01347907, 0.013527, 0.01357843, 0.01362921, 0.01362666, 0.01364123", \
"0.01339734, 0.01342711, 0.0134751, 0.0135266, 0.01357586, 0.01357349, 0.01358737", \
"0.01337238, 0.01340201, 0.01344981, 0.01350131, 0.01354946, 0.013547, 0.01356033", \
"0.01334682, 0.0133766, 0.01342433, 0.01347558, 0.01352207, 0.01351971, 0.01353218", \
"0.01331064, 0.01334041, 0.01338801, 0.01343931, 0.01346455, 0.01348107, 0.01347173");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.817411, 1.852843, 1.935557, 2.129821, 2.58804, 3.674805, 6.253524", \
"1.829243, 1.864705, 1.947425, 2.141685, 2.599879, 3.686643, 6.265342", \
"1.859349, 1.894786, 1.977529, 2.171796, 2.630015, 3.716739, 6.295424", \
"1.937853, 1.97329, 2.056037, 2.250317, 2.708529, 3.79517, 6.37382", \
"2.164416, 2.199861, 2.282607, 2.476887, 2.936031, 4.021629, 6.600797", \
"2.382983, 2.418433, 2.501134, 2.695496, 3.154568, 4.240343, 6.819795", \
"2.719135, 2.754582, 2.837305, 3.031609, 3.490647, 4.576687, 7.15591", \
"4.03106, 4.066447, 4.14913, 4.343401, 4.801504, 5.887768, 8.466368");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.3868, 1.400565, 1.426412, 1.470967, 1.549014, 1.703061, 2.05131", \
"1.397407, 1.411191, 1.437023, 1.481576, 1.559792, 1.713822, 2.062004", \
"1.426666, 1.440452, 1.466302, 1.510821, 1.589092, 1.743121, 2.091325", \
"1.50735, 1.521128, 1.546982, 1.5915, 1.669758, 1.823795, 2.172069", \
"1.739803, 1.753584, 1.779441, 1.82398, 1.902307, 2.05625, 2.404504", \
"1.962702, 1.976478, 2.002329, 2.046864, 2.125207, 2.279141, 2.627384", \
"2.30408, 2.317873, 2.343723, 2.388277, 2.46658, 2.620509, 2.968731", \
"3.621502, 3.635268, 3.661098, 3.705606, 3.783869, 3.937792, 4.285914");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1415587, 0.1862776, 0.2940772, 0.5529193, 1.170864, 2.645042, 6.15644", \
"0.1417036, 0.1863667, 0.2941724, 0.5529369, 1.170888, 2.645045, 6.156439", \
"0.1416839, 0.1863766, 0.2943023, 0.5530713, 1.171021, 2.645087, 6.156454", \
"0.1416732, 0.1863518, 0.2942997, 0.5530982, 1.171378, 2.64554, 6.156629", \
"0.1416838, 0.1864094, 0.294301, 0.5531178, 1.171246, 2.645746, 6.157888", \
"0.141687, 0.1863951, 0.2943102, 0.5531624, 1.171252, 2.645744, 6.157672", \
"0.1416932, 0.1863695, 0.2943019, 0.5531005, 1.171391, 2.646134, 6.15765", \
"0.1417336, 0.1864116, 0.2942325, 0.5531498, 1.171348, 2.645619, 6.158696");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06766197, 0.07580072, 0.09154457, 0.1223055, 0.1911106, 0.3653007, 0.8112285", \
"0.06773859, 0.07585113, 0.09161176, 0.1224865, 0.1914802, 0.3654934, 0.8112853", \
"0.06778193, 0.07589546, 0.09160154, 0.1225172, 0.1915434, 0.3657672, 0.811682", \
"0.06775772, 0.07589807, 0.09161244, 0.1225176, 0.1915591, 0.365776, 0.8122707", \
"0.06776909, 0.07590392, 0.09161568, 0.1224963, 0.1915672, 0.3658315, 0.812327", \
"0.0677952, 0.07593061, 0.09162085, 0.1225238, 0.191584, 0.3658323, 0.8123276", \
"0.06778035, 0.07584125, 0.09162845, 0.1225079, 0.1915429, 0.3658434, 0.8123528", \
"0.06782135, 0.07596192, 0.09169479, 0.1225787, 0.191575, 0.3658209, 0.8124001");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01468992, 0.01470503, 0.01473255, 0.01477563, 0.01483728, 0.01492601, 0.01500757", \
"0.01468959, 0.01470555, 0.01473319, 0.01477648, 0.0148382, 0.01492689, 0.01500839", \
"0.01467474, 0.0146906, 0.01471817, 0.01476144, 0.01482318, 0.01491195, 0.01499342", \
"0.01458502, 0.0146009, 0.0146285, 0.01467168, 0.01473346, 0.01482231, 0.01490383", \
"0.01443832, 0.01445425, 0.01448188, 0.01452509, 0.01459844, 0.01467521, 0.01475664", \
"0.01436112, 0.01437696, 0.0144044, 0.01444768, 0.0145205, 0.01459725, 0.01467855", \
"0.01428479, 0.01430074, 0.01432814, 0.01437113, 0.01444314, 0.01452006, 0.01460093", \
"0.01415491, 0.01417074, 0.01419826, 0.01424137, 0.01430281, 0.01438766, 0.01445818");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01516809, 0.01519728, 0.01524463, 0.01529566, 0.01532081, 0.01534098, 0.01535246", \
"0.01516407, 0.01519374, 0.015241, 0.01529225, 0.01531754, 0.01533761, 0.01534912", \
"0.01514452, 0.01517435, 0.0152218, 0.01527288, 0.0152981, 0.01531816, 0.01532961", \
"0.01506439, 0.015094, 0.0151414, 0.0151925, 0.01521796, 0.01523735, 0.01524865", \
"0.01496099, 0.01499064, 0.01503816, 0.01508918, 0.0151351, 0.01513292, 0.01514376", \
"0.01491323, 0.01494268, 0.01499001, 0.01504122, 0.01508624, 0.01508418, 0.01509442", \
"0.01486903, 0.0148986, 0.01494598, 0.01499704, 0.0150408, 0.01503862, 0.01504827", \
"0.01480249, 0.01483219, 0.01487954, 0.01493059, 0.01495565, 0.01496987, 0.01496071");
                }
            }
        }
    }
}
