/* written by piqrit characterize --cell keeper_latch --corner sensor_coldstart --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_keeper_latch_sensor_coldstart") {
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
    nom_voltage : 1.1;
    nom_temperature : -40;
    operating_conditions ("sensor_coldstart") {
        process : 1;
        voltage : 1.1;
        temperature : -40;
    }
    default_operating_conditions : "sensor_coldstart";
    voltage_map ("VPWR", 1.1);
    voltage_map ("VPB", 1.1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_9x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 1.612, 86.55");
    }
    power_lut_template ("energy_9") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
    }
    cell ("keeper_latch") {
        area : 10.0096;
        cell_leakage_power : 0.006110639;
        leakage_power () {
            when : "!S&!R&Q";
            value : 0.006110663;
        }
        leakage_power () {
            when : "!S&!R&!Q";
            value : 0.00611065;
        }
        leakage_power () {
            when : "S&!R&Q";
            value : 0.006110636;
        }
        leakage_power () {
            when : "!S&R&!Q";
            value : 0.006110608;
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
            clear : "R";
            preset : "S";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.000982926;
            rise_capacitance : 0.001082743;
            fall_capacitance : 0.0008831095;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 1.612, 86.55");
                    values ("0.1848587, 1.985846, 82.10083");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-4.4961e-09, -3.519027e-09, -6.430839e-10, -4.590813e-11, 1.722107e-10, 9.019991e-11, 2.857051e-10, 1.470303e-10, 1.40626e-10");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-1.345286e-09, -1.183548e-09, -4.374434e-10, -2.577091e-10, 2.252916e-09, 9.573988e-10, 2.401501e-10, 1.708213e-10, 1.589016e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0009829263;
            rise_capacitance : 0.001082743;
            fall_capacitance : 0.0008831095;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 1.612, 86.55");
                    values ("0.2425659, 2.04089, 82.10083");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-4.495895e-09, -3.519462e-09, -6.430316e-10, -4.53234e-11, 1.730984e-10, 9.042805e-11, 2.86446e-10, 1.474773e-10, 1.461033e-10");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-1.345422e-09, -1.184171e-09, -4.375763e-10, -2.581348e-10, 2.253436e-09, 9.575265e-10, 2.411766e-10, 1.721304e-10, 1.634038e-10");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1733274, 0.2225834, 0.3387074, 0.6243155, 1.363349, 3.287108, 8.317842", \
"0.2051797, 0.2539087, 0.3698188, 0.6558549, 1.395362, 3.319193, 8.349921", \
"0.2936644, 0.3417785, 0.4570904, 0.7433412, 1.483716, 3.408136, 8.439045", \
"0.5340364, 0.5816687, 0.6963248, 0.9825277, 1.723357, 3.64943, 8.679967", \
"1.125651, 1.174917, 1.290613, 1.576081, 2.316587, 4.246189, 9.274868", \
"2.602164, 2.655541, 2.774304, 3.060391, 3.801002, 5.730476, 10.76406", \
"6.396564, 6.461008, 6.584936, 6.869884, 7.610732, 9.535183, 14.57129", \
"16.28033, 16.37106, 16.50616, 16.78814, 17.52741, 19.45034, 24.47912", \
"42.11097, 42.2483, 42.40624, 42.68166, 43.41698, 45.33671, 50.36161");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.09200684, 0.155939, 0.3163964, 0.7395295, 1.852852, 4.768132, 12.40132", \
"0.0917307, 0.1555609, 0.3162715, 0.7394504, 1.852811, 4.768115, 12.40132", \
"0.09123796, 0.1549545, 0.3157884, 0.7392786, 1.852963, 4.768093, 12.40119", \
"0.09134666, 0.1545938, 0.3155375, 0.7391656, 1.853668, 4.767997, 12.40097", \
"0.10149, 0.1627592, 0.3195961, 0.739885, 1.853643, 4.765672, 12.39873", \
"0.1291989, 0.1846071, 0.3328108, 0.7464825, 1.856023, 4.766376, 12.39148", \
"0.203919, 0.2387908, 0.3597005, 0.7568169, 1.861519, 4.76984, 12.39265", \
"0.361042, 0.3508035, 0.4107761, 0.7713154, 1.866756, 4.76912, 12.39423", \
"0.6581015, 0.5466461, 0.4965337, 0.791343, 1.87207, 4.769816, 12.38888");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003363069, 0.003389224, 0.003416064, 0.003429197, 0.003430351, 0.003428752, 0.003427536", \
"0.003321917, 0.003342834, 0.003371167, 0.003392453, 0.003400592, 0.003400488, 0.003399297", \
"0.003281439, 0.003298121, 0.003324371, 0.003352502, 0.003373679, 0.003382518, 0.00338348", \
"0.003417441, 0.003430052, 0.003452685, 0.003481029, 0.003510241, 0.003529565, 0.003538813", \
"0.003907905, 0.003911133, 0.003924471, 0.003946672, 0.003977186, 0.004004814, 0.004023991", \
"0.005175881, 0.005159065, 0.005155616, 0.005166574, 0.005190503, 0.005220514, 0.005247991", \
"0.008300966, 0.008255073, 0.008225272, 0.008217011, 0.008229382, 0.008254146, 0.008283231", \
"0.01578993, 0.01570507, 0.01563667, 0.01561691, 0.0156111, 0.01562515, 0.01564771", \
"0.03343172, 0.03332132, 0.03321496, 0.03313764, 0.03315745, 0.03315804, 0.03316628");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.011647, 1.049812, 1.114271, 1.22271, 1.425759, 1.8821, 3.047004", \
"1.040524, 1.078685, 1.143211, 1.251731, 1.45515, 1.911322, 3.076201", \
"1.122834, 1.160903, 1.225401, 1.333906, 1.537329, 1.993719, 3.15852", \
"1.357866, 1.395863, 1.460267, 1.568757, 1.772135, 2.228563, 3.394187", \
"1.955156, 1.993156, 2.057537, 2.166011, 2.369473, 2.825846, 3.992508", \
"3.456465, 3.494526, 3.559054, 3.667805, 3.871397, 4.327845, 5.49271", \
"7.298408, 7.33664, 7.401267, 7.510381, 7.714769, 8.171618, 9.33776", \
"17.25935, 17.29768, 17.36228, 17.47108, 17.6759, 18.1335, 19.30013", \
"43.2025, 43.24009, 43.30449, 43.41346, 43.61685, 44.07215, 45.23908");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1125743, 0.1311143, 0.1682764, 0.2492672, 0.4516716, 1.016068, 2.56063", \
"0.1128311, 0.1310234, 0.1683245, 0.2495388, 0.4524502, 1.016273, 2.560702", \
"0.1128633, 0.1311233, 0.1684123, 0.2496659, 0.4524932, 1.01704, 2.561131", \
"0.1128818, 0.1311336, 0.1683492, 0.249679, 0.4525505, 1.01745, 2.563981", \
"0.112904, 0.1311589, 0.1684599, 0.249604, 0.4525028, 1.017376, 2.563842", \
"0.1131854, 0.131522, 0.1688569, 0.2498736, 0.4524147, 1.017232, 2.564458", \
"0.1137067, 0.1321358, 0.1694387, 0.2504712, 0.4528938, 1.017543, 2.562407", \
"0.1143125, 0.1327517, 0.1702679, 0.251142, 0.4533005, 1.01753, 2.563839", \
"0.1149757, 0.1335886, 0.1710311, 0.2517423, 0.4534215, 1.017616, 2.564028");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003365541, 0.003406116, 0.003461736, 0.003515526, 0.003535628, 0.003535435, 0.003532509", \
"0.003328001, 0.003367285, 0.003423769, 0.003477761, 0.0034987, 0.003499091, 0.003496637", \
"0.003292968, 0.003330874, 0.003385987, 0.003439122, 0.00345983, 0.003461146, 0.003459318", \
"0.003432365, 0.003469325, 0.003523212, 0.003576421, 0.003597936, 0.003598915, 0.003596509", \
"0.003929961, 0.003966674, 0.004018596, 0.004072801, 0.004097776, 0.004098073, 0.004094069", \
"0.005213494, 0.005248863, 0.005298864, 0.00535395, 0.005386293, 0.005389256, 0.005383165", \
"0.008359814, 0.008394765, 0.008441918, 0.008497809, 0.008538326, 0.008551575, 0.008546971", \
"0.01586911, 0.01590037, 0.01594065, 0.01598422, 0.01603469, 0.01607084, 0.01607029", \
"0.03353571, 0.03355957, 0.03359284, 0.03362995, 0.03365888, 0.03368841, 0.03374043");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.1602;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.011647, 1.049812, 1.114271, 1.22271, 1.425759, 1.882101, 3.047004", \
"1.040524, 1.078663, 1.143211, 1.251731, 1.45515, 1.911322, 3.076201", \
"1.122834, 1.160901, 1.225401, 1.333906, 1.537329, 1.993719, 3.15852", \
"1.357866, 1.395874, 1.460267, 1.568734, 1.772135, 2.228563, 3.394187", \
"1.955156, 1.993151, 2.05754, 2.166022, 2.369498, 2.825846, 3.992508", \
"3.456451, 3.494517, 3.559017, 3.667804, 3.871403, 4.327848, 5.492713", \
"7.298264, 7.336602, 7.401335, 7.510412, 7.714768, 8.171676, 9.337405", \
"17.25932, 17.29757, 17.36223, 17.47111, 17.67602, 18.1335, 19.30091", \
"43.20249, 43.2403, 43.30462, 43.41354, 43.61686, 44.0719, 45.24011");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1125743, 0.1311143, 0.1682766, 0.2492672, 0.4516716, 1.016068, 2.56063", \
"0.1128311, 0.1310224, 0.1683246, 0.2495388, 0.4524501, 1.016273, 2.560702", \
"0.1128633, 0.1311015, 0.168413, 0.2496659, 0.4524932, 1.01704, 2.561131", \
"0.1128818, 0.1310805, 0.1683492, 0.2495821, 0.4525505, 1.01745, 2.563981", \
"0.1129047, 0.1311375, 0.1684609, 0.2495659, 0.4524517, 1.017376, 2.563842", \
"0.1132066, 0.1315523, 0.1687155, 0.2498826, 0.4523826, 1.017247, 2.564459", \
"0.1137224, 0.1321281, 0.1694659, 0.2505132, 0.4528735, 1.017564, 2.562261", \
"0.1143378, 0.1328425, 0.1702327, 0.2511092, 0.453298, 1.017533, 2.563512", \
"0.1149567, 0.1334763, 0.1708831, 0.2517823, 0.453567, 1.017622, 2.563744");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003365541, 0.003406116, 0.003461736, 0.003515526, 0.003535628, 0.003535435, 0.003532509", \
"0.003328001, 0.003367162, 0.003423769, 0.003477761, 0.0034987, 0.003499091, 0.003496637", \
"0.003292968, 0.003330918, 0.003385981, 0.003439122, 0.00345983, 0.003461146, 0.003459318", \
"0.003432365, 0.003469435, 0.003523212, 0.003576489, 0.003597936, 0.003598915, 0.003596509", \
"0.003929961, 0.003966342, 0.004018596, 0.004073266, 0.004097791, 0.004098073, 0.004094069", \
"0.005213494, 0.005249079, 0.005298859, 0.005353916, 0.00538646, 0.005389255, 0.005383164", \
"0.008359133, 0.008395084, 0.008443327, 0.00849849, 0.008539023, 0.008552362, 0.008547652", \
"0.01586893, 0.01590001, 0.01594045, 0.01598459, 0.01603581, 0.01607102, 0.01607182", \
"0.03353568, 0.0335608, 0.0335937, 0.03363034, 0.03365891, 0.03368694, 0.03373909");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1733274, 0.2225834, 0.3387074, 0.6243155, 1.363349, 3.287108, 8.317842", \
"0.2051797, 0.2539087, 0.3698188, 0.6558549, 1.395362, 3.319193, 8.349921", \
"0.2936325, 0.3417732, 0.4570904, 0.7433412, 1.483716, 3.408133, 8.439045", \
"0.5340334, 0.5816687, 0.6963249, 0.9825277, 1.723357, 3.64943, 8.679755", \
"1.125647, 1.174917, 1.290613, 1.576081, 2.316588, 4.246189, 9.274868", \
"2.602165, 2.655541, 2.774304, 3.060391, 3.801001, 5.730725, 10.76406", \
"6.396569, 6.461008, 6.584936, 6.869884, 7.610758, 9.535277, 14.57128", \
"16.28034, 16.37106, 16.50616, 16.78814, 17.52746, 19.45034, 24.47912", \
"42.11142, 42.2483, 42.40624, 42.68166, 43.41667, 45.33671, 50.36162");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.09200684, 0.155939, 0.3163964, 0.7395295, 1.852852, 4.768132, 12.40132", \
"0.0917307, 0.1555609, 0.3162715, 0.7394504, 1.852811, 4.768115, 12.40132", \
"0.09128155, 0.1549433, 0.3157884, 0.7392786, 1.852963, 4.76809, 12.40119", \
"0.09137591, 0.1545938, 0.3155375, 0.7391656, 1.853668, 4.767997, 12.40014", \
"0.1014927, 0.1627592, 0.3195961, 0.739885, 1.853643, 4.765672, 12.39873", \
"0.1291976, 0.1846071, 0.3328108, 0.7464825, 1.855724, 4.766406, 12.39148", \
"0.2039504, 0.2387908, 0.3597005, 0.7568169, 1.861672, 4.769975, 12.39265", \
"0.3608937, 0.3508035, 0.4107761, 0.7713154, 1.867246, 4.76912, 12.39423", \
"0.6580399, 0.5466461, 0.4965337, 0.791343, 1.871441, 4.769816, 12.38887");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003363069, 0.003389224, 0.003416064, 0.003429197, 0.003430351, 0.003428752, 0.003427536", \
"0.003321917, 0.003342834, 0.003371167, 0.003392453, 0.003400592, 0.003400488, 0.003399296", \
"0.00328148, 0.003298058, 0.00332433, 0.003352462, 0.003373639, 0.003382478, 0.00338344", \
"0.003417468, 0.003430025, 0.003452657, 0.003481001, 0.003510214, 0.003529538, 0.003538787", \
"0.003907853, 0.003911185, 0.003924523, 0.003946724, 0.003977239, 0.004004866, 0.004024043", \
"0.005175883, 0.005159063, 0.005155614, 0.005166572, 0.005190501, 0.005220512, 0.005247989", \
"0.008301222, 0.008254816, 0.008225016, 0.008216755, 0.008229199, 0.00825389, 0.008282974", \
"0.01579001, 0.015705, 0.01563659, 0.01561684, 0.01561104, 0.01562508, 0.01564764", \
"0.0334331, 0.03331994, 0.03321358, 0.03313626, 0.03315318, 0.03315666, 0.0331649");
                }
            }
        }
    }
}
