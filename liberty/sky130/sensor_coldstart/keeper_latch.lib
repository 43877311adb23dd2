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
    lu_table_template ("delay_13x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
        index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_13x9") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
        index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("pulse_18") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
    }
    power_lut_template ("energy_13") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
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
            capacitance : 0.0009829257;
            rise_capacitance : 0.001082742;
            fall_capacitance : 0.0008831093;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_18") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
                    values ("0.1848587, 0.2134379, 0.2549801, 0.3205763, 0.4257212, 0.5969849, 0.8699238, 1.0601, 1.301479, 1.985846, 3.08094, 4.832461, 7.642354, 12.18899, 19.55392, 31.4399, 50.83496, 82.10083");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-4.4961e-09, -3.519027e-09, -6.430839e-10, -4.590813e-11, 1.722107e-10, 1.023247e-10, 1.476797e-10, 9.019991e-11, 1.340788e-10, 2.857051e-10, 1.470303e-10, 1.33426e-10, 1.40626e-10");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-1.345286e-09, -1.183548e-09, -4.374434e-10, -2.577091e-10, 2.252916e-09, 1.097281e-09, 1.091451e-09, 9.573988e-10, 6.893608e-10, 2.401501e-10, 1.708213e-10, 8.598329e-11, 1.589016e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0009829262;
            rise_capacitance : 0.001082743;
            fall_capacitance : 0.0008831094;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_18") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
                    values ("0.2406097, 0.2702242, 0.3138216, 0.3815448, 0.4899251, 0.6606632, 0.9383901, 1.129149, 1.367169, 2.04089, 3.129844, 4.880402, 7.706755, 12.23946, 19.6168, 31.56483, 50.83496, 82.10083");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-4.495895e-09, -3.519462e-09, -6.430316e-10, -4.53234e-11, 1.730984e-10, 1.028445e-10, 1.477379e-10, 9.042805e-11, 1.349224e-10, 2.86446e-10, 1.474773e-10, 1.360559e-10, 1.461033e-10");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-1.345422e-09, -1.184171e-09, -4.375763e-10, -2.581348e-10, 2.253436e-09, 1.097614e-09, 1.091415e-09, 9.575265e-10, 6.897436e-10, 2.411766e-10, 1.721304e-10, 8.806496e-11, 1.634038e-10");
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
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1733274, 0.2225834, 0.2683254, 0.3387074, 0.4486496, 0.6243155, 1.363349, 3.287108, 8.317842", \
"0.2051797, 0.2539087, 0.2995956, 0.3698188, 0.47992, 0.6558549, 1.395362, 3.319193, 8.349921", \
"0.2936644, 0.3417785, 0.3870015, 0.4570904, 0.5671914, 0.7433412, 1.483716, 3.408136, 8.439045", \
"0.5340364, 0.5816687, 0.6265749, 0.6963248, 0.8063039, 0.9825277, 1.723357, 3.64943, 8.679967", \
"1.125651, 1.174917, 1.220466, 1.290613, 1.400283, 1.576081, 2.316587, 4.246189, 9.274868", \
"1.694998, 1.74596, 1.79244, 1.86304, 1.973058, 2.149177, 2.889132, 4.815876, 9.851928", \
"2.095668, 2.14769, 2.194618, 2.265575, 2.375644, 2.55166, 3.29192, 5.220225, 10.24527", \
"2.602166, 2.655546, 2.703025, 2.774273, 2.884314, 3.060381, 3.801009, 5.730476, 10.76406", \
"4.055857, 4.113306, 4.162194, 4.23416, 4.344142, 4.519873, 5.260817, 7.187563, 12.22185", \
"6.39662, 6.461003, 6.51208, 6.584929, 6.69464, 6.86995, 7.610711, 9.536066, 14.57129", \
"16.28034, 16.37084, 16.43037, 16.50616, 16.61494, 16.78815, 17.52744, 19.45034, 24.47912", \
"26.14742, 26.2584, 26.32472, 26.40344, 26.5117, 26.68327, 27.42095, 29.34089, 34.37102", \
"42.11017, 42.24755, 42.32294, 42.40577, 42.51275, 42.68199, 43.41691, 45.33693, 50.3618");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.09200684, 0.155939, 0.2175285, 0.3163964, 0.477466, 0.7395295, 1.852852, 4.768132, 12.40132", \
"0.0917307, 0.1555609, 0.2171507, 0.3162715, 0.4772567, 0.7394504, 1.852811, 4.768115, 12.40132", \
"0.09123796, 0.1549545, 0.2166566, 0.3157884, 0.476976, 0.7392786, 1.852963, 4.768093, 12.40119", \
"0.09134666, 0.1545938, 0.2162109, 0.3155375, 0.4767332, 0.7391656, 1.853668, 4.767997, 12.40097", \
"0.10149, 0.1627592, 0.2225738, 0.3195961, 0.4788611, 0.739885, 1.853643, 4.765672, 12.39873", \
"0.1117433, 0.1712804, 0.2296711, 0.3253804, 0.4831274, 0.7423798, 1.854107, 4.764563, 12.3913", \
"0.1193509, 0.1772317, 0.2344774, 0.3287555, 0.4856044, 0.744348, 1.854965, 4.764997, 12.38697", \
"0.1291957, 0.1845984, 0.2403597, 0.332959, 0.488413, 0.7464868, 1.855785, 4.766376, 12.39148", \
"0.1582628, 0.2060942, 0.256392, 0.34393, 0.4955437, 0.7511162, 1.858801, 4.766222, 12.38977", \
"0.2036768, 0.2387364, 0.2807027, 0.3595122, 0.5049689, 0.7568294, 1.861089, 4.770653, 12.39265", \
"0.3611473, 0.3506727, 0.3622659, 0.4107724, 0.5326733, 0.7713147, 1.866682, 4.76912, 12.39423", \
"0.4862365, 0.4359957, 0.423555, 0.4491188, 0.5524573, 0.7804996, 1.869237, 4.769178, 12.38948", \
"0.6578258, 0.5466096, 0.5009903, 0.4964984, 0.5773574, 0.791312, 1.871959, 4.769933, 12.38875");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003363069, 0.003389224, 0.003403772, 0.003416064, 0.003424704, 0.003429197, 0.003430351, 0.003428752, 0.003427536", \
"0.003321917, 0.003342834, 0.0033577, 0.003371167, 0.003383007, 0.003392453, 0.003400592, 0.003400488, 0.003399297", \
"0.003281439, 0.003298121, 0.003311478, 0.003324371, 0.003338418, 0.003352502, 0.003373679, 0.003382518, 0.00338348", \
"0.003417441, 0.003430052, 0.003441226, 0.003452685, 0.003465896, 0.003481029, 0.003510241, 0.003529565, 0.003538813", \
"0.003907905, 0.003911133, 0.00391681, 0.003924471, 0.003933957, 0.003946672, 0.003977186, 0.004004814, 0.004023991", \
"0.004398313, 0.004393687, 0.00439555, 0.004399913, 0.004407396, 0.004417705, 0.004446028, 0.00447627, 0.004499379", \
"0.004742951, 0.004732575, 0.004732053, 0.004734501, 0.004740278, 0.004749266, 0.004775526, 0.004805762, 0.00483125", \
"0.005176028, 0.005159004, 0.005155754, 0.005155609, 0.00515872, 0.00516674, 0.005190299, 0.005220368, 0.005247845", \
"0.006396725, 0.006365523, 0.006355632, 0.006349458, 0.006348585, 0.006352375, 0.006371051, 0.006399271, 0.006428118", \
"0.008302352, 0.008254473, 0.008237329, 0.008224054, 0.00821647, 0.008215997, 0.008227852, 0.00825276, 0.008281844", \
"0.01578992, 0.015704, 0.01566591, 0.01563669, 0.015622, 0.01561693, 0.01561108, 0.01562516, 0.01564772", \
"0.02274943, 0.02264867, 0.02259908, 0.02255872, 0.02253211, 0.02252326, 0.02252195, 0.022529, 0.02254891", \
"0.03342993, 0.03331901, 0.03326409, 0.03321405, 0.03316695, 0.03314151, 0.03315911, 0.03315982, 0.03316807");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.011647, 1.049812, 1.078037, 1.114271, 1.161091, 1.22271, 1.425759, 1.8821, 3.047004", \
"1.040524, 1.078685, 1.106911, 1.143211, 1.190057, 1.251731, 1.45515, 1.911322, 3.076201", \
"1.122834, 1.160903, 1.189117, 1.225401, 1.272181, 1.333906, 1.537329, 1.993719, 3.15852", \
"1.357866, 1.395863, 1.424032, 1.460267, 1.50705, 1.568757, 1.772135, 2.228563, 3.394187", \
"1.955156, 1.993156, 2.021306, 2.057537, 2.104299, 2.166011, 2.369473, 2.825846, 3.992508", \
"2.534481, 2.572444, 2.600605, 2.636858, 2.683695, 2.745474, 2.948972, 3.40523, 4.571551", \
"2.942019, 2.980063, 3.00818, 3.04444, 3.091274, 3.153065, 3.356686, 3.813142, 4.979769", \
"3.456424, 3.494482, 3.522715, 3.559022, 3.605896, 3.667795, 3.871397, 4.327691, 5.49271", \
"4.930476, 4.968617, 4.996843, 5.033211, 5.080204, 5.142155, 5.346211, 5.80281, 6.969885", \
"7.29838, 7.336584, 7.365019, 7.401383, 7.448471, 7.510523, 7.714838, 8.171486, 9.338409", \
"17.25918, 17.29757, 17.326, 17.36228, 17.40932, 17.4711, 17.67577, 18.13347, 19.29953", \
"27.17822, 27.21632, 27.2447, 27.28107, 27.32806, 27.39019, 27.59363, 28.0515, 29.21921", \
"43.20248, 43.24024, 43.26847, 43.3046, 43.35167, 43.41348, 43.61633, 44.07205, 45.24038");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1125743, 0.1311143, 0.1463345, 0.1682764, 0.200413, 0.2492672, 0.4516716, 1.016068, 2.56063", \
"0.1128311, 0.1310234, 0.1464131, 0.1683245, 0.2006692, 0.2495388, 0.4524502, 1.016273, 2.560702", \
"0.1128633, 0.1311233, 0.1463475, 0.1684123, 0.200711, 0.2496659, 0.4524932, 1.01704, 2.561131", \
"0.1128818, 0.1311336, 0.1464507, 0.1683492, 0.2007112, 0.249679, 0.4525505, 1.01745, 2.563981", \
"0.112904, 0.1311589, 0.1464917, 0.1684599, 0.2007319, 0.249604, 0.4525028, 1.017376, 2.563842", \
"0.112851, 0.1311682, 0.1465365, 0.1684973, 0.2007231, 0.2496775, 0.4524061, 1.017237, 2.56392", \
"0.1130361, 0.1312957, 0.1466145, 0.1685498, 0.2008271, 0.2496978, 0.4525021, 1.017435, 2.56384", \
"0.1132529, 0.1315457, 0.1468886, 0.1688391, 0.2009776, 0.24983, 0.4524147, 1.017303, 2.564458", \
"0.1134368, 0.1317644, 0.1471762, 0.1691263, 0.201404, 0.2500986, 0.4527665, 1.016928, 2.56373", \
"0.1137271, 0.1321263, 0.1474856, 0.1693723, 0.201689, 0.2505229, 0.4529025, 1.01734, 2.563293", \
"0.1143827, 0.1327639, 0.1482705, 0.1702703, 0.2024305, 0.251109, 0.4532865, 1.017544, 2.564014", \
"0.1147046, 0.1332048, 0.1486329, 0.1706477, 0.2028236, 0.2513783, 0.4533983, 1.017541, 2.563617", \
"0.1149607, 0.1335455, 0.1490171, 0.1710405, 0.2031297, 0.2517999, 0.4535665, 1.017543, 2.563632");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003365541, 0.003406116, 0.003432155, 0.003461736, 0.003491658, 0.003515526, 0.003535628, 0.003535435, 0.003532509", \
"0.003328001, 0.003367285, 0.00339343, 0.003423769, 0.003453838, 0.003477761, 0.0034987, 0.003499091, 0.003496637", \
"0.003292968, 0.003330874, 0.003356488, 0.003385987, 0.003415525, 0.003439122, 0.00345983, 0.003461146, 0.003459318", \
"0.003432365, 0.003469325, 0.003494304, 0.003523212, 0.003552595, 0.003576421, 0.003597936, 0.003598915, 0.003596509", \
"0.003929961, 0.003966674, 0.00399097, 0.004018596, 0.004047775, 0.004072801, 0.004097776, 0.004098073, 0.004094069", \
"0.00442722, 0.00446306, 0.004486985, 0.004514454, 0.004543312, 0.004569359, 0.004597632, 0.004598957, 0.004593831", \
"0.004775903, 0.004811373, 0.004834961, 0.004862255, 0.004891182, 0.004917115, 0.004947655, 0.004950113, 0.004943823", \
"0.005213492, 0.005248452, 0.005272046, 0.005298658, 0.005327141, 0.005353998, 0.005386295, 0.005389252, 0.005383166", \
"0.006444725, 0.006480375, 0.006503287, 0.006529722, 0.006557341, 0.006583619, 0.006620577, 0.006627689, 0.006621132", \
"0.008359679, 0.008394341, 0.008418039, 0.00844315, 0.008470943, 0.008499206, 0.008539136, 0.008551723, 0.008546605", \
"0.01586853, 0.01590031, 0.01592078, 0.01594115, 0.01596361, 0.01598495, 0.01603424, 0.01606976, 0.01607134", \
"0.02284088, 0.0228692, 0.02288769, 0.02290708, 0.02292732, 0.02294894, 0.02298254, 0.0230371, 0.02304779", \
"0.03353563, 0.03356054, 0.03357705, 0.03359361, 0.03361252, 0.03363002, 0.03365563, 0.03368845, 0.03374041");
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
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.011647, 1.049812, 1.078037, 1.114271, 1.161091, 1.22271, 1.425759, 1.882101, 3.047004", \
"1.040524, 1.078663, 1.106911, 1.143211, 1.190057, 1.251731, 1.45515, 1.911322, 3.076201", \
"1.122834, 1.160901, 1.189138, 1.225401, 1.272181, 1.333906, 1.537329, 1.993719, 3.15852", \
"1.357866, 1.395874, 1.424031, 1.460267, 1.50705, 1.568734, 1.772135, 2.228563, 3.394187", \
"1.955156, 1.993151, 2.021306, 2.05754, 2.104299, 2.166022, 2.369498, 2.825846, 3.992508", \
"2.534461, 2.572448, 2.600605, 2.636851, 2.683695, 2.745401, 2.948988, 3.405231, 4.57203", \
"2.942028, 2.980026, 3.00818, 3.044424, 3.091274, 3.153062, 3.356682, 3.813142, 4.979969", \
"3.456434, 3.49451, 3.522715, 3.559029, 3.605896, 3.667799, 3.87142, 4.327691, 5.493996", \
"4.930472, 4.968574, 4.996843, 5.033191, 5.080204, 5.142188, 5.346222, 5.80281, 6.969885", \
"7.298386, 7.336629, 7.365019, 7.401367, 7.448471, 7.510487, 7.714833, 8.171486, 9.338412", \
"17.25935, 17.29763, 17.326, 17.36223, 17.40932, 17.47112, 17.6759, 18.13347, 19.2995", \
"27.17826, 27.21631, 27.2447, 27.28108, 27.32806, 27.3899, 27.59363, 28.0515, 29.21921", \
"43.20247, 43.2403, 43.26847, 43.30464, 43.35167, 43.41341, 43.61633, 44.07205, 45.24038");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1125743, 0.1311143, 0.1463345, 0.1682766, 0.200413, 0.2492672, 0.4516716, 1.016068, 2.56063", \
"0.1128311, 0.1310224, 0.1464131, 0.1683246, 0.2006692, 0.2495388, 0.4524501, 1.016273, 2.560702", \
"0.1128633, 0.1311015, 0.1463744, 0.168413, 0.200711, 0.2496659, 0.4524932, 1.01704, 2.561131", \
"0.1128818, 0.1310805, 0.1464506, 0.1683492, 0.2007112, 0.2495821, 0.4525505, 1.01745, 2.563981", \
"0.1129047, 0.1311375, 0.1464917, 0.1684609, 0.2007317, 0.2495659, 0.4524517, 1.017376, 2.563842", \
"0.1129071, 0.1311489, 0.1465365, 0.168488, 0.2007231, 0.2495748, 0.4524642, 1.017238, 2.563749", \
"0.1130329, 0.131283, 0.1466145, 0.1685644, 0.2008271, 0.2495882, 0.4524769, 1.017435, 2.563648", \
"0.1132346, 0.1314961, 0.1468886, 0.1687167, 0.2009777, 0.2496455, 0.4523043, 1.017303, 2.5643", \
"0.1134376, 0.1317389, 0.1471762, 0.1691268, 0.201404, 0.2500764, 0.4527433, 1.016928, 2.56373", \
"0.1137085, 0.1320338, 0.1474855, 0.1694436, 0.201689, 0.250485, 0.4529461, 1.017341, 2.56329", \
"0.1143266, 0.1328333, 0.1482705, 0.1701964, 0.2024305, 0.2511546, 0.4532905, 1.017544, 2.564021", \
"0.1147059, 0.1331964, 0.1486329, 0.170635, 0.2028236, 0.2514981, 0.4533978, 1.017541, 2.563615", \
"0.1149607, 0.1335489, 0.1490171, 0.1709736, 0.2031297, 0.2518051, 0.4535665, 1.017543, 2.563633");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003365541, 0.003406116, 0.003432155, 0.003461736, 0.003491658, 0.003515526, 0.003535628, 0.003535435, 0.003532509", \
"0.003328001, 0.003367162, 0.00339343, 0.003423769, 0.003453838, 0.003477761, 0.0034987, 0.003499091, 0.003496637", \
"0.003292968, 0.003330918, 0.003356564, 0.003385981, 0.003415525, 0.003439122, 0.00345983, 0.003461146, 0.003459318", \
"0.003432365, 0.003469435, 0.003494369, 0.003523212, 0.003552595, 0.003576489, 0.003597936, 0.003598915, 0.003596509", \
"0.003929961, 0.003966342, 0.00399097, 0.004018596, 0.004047775, 0.004073266, 0.004097791, 0.004098073, 0.004094069", \
"0.004427221, 0.004462932, 0.004486984, 0.004514444, 0.004543311, 0.00456945, 0.004597599, 0.004598956, 0.00459379", \
"0.004776148, 0.004811494, 0.004834716, 0.004861992, 0.004890937, 0.004917077, 0.004947442, 0.004949868, 0.004943579", \
"0.005213504, 0.005248571, 0.005272034, 0.005298758, 0.005327129, 0.005353922, 0.005386267, 0.00538924, 0.005383156", \
"0.006444659, 0.006479883, 0.006503352, 0.006529336, 0.006557407, 0.006584004, 0.006620657, 0.006627754, 0.006621198", \
"0.008359691, 0.008394368, 0.008418027, 0.008443118, 0.008470931, 0.008499078, 0.008539123, 0.008551711, 0.008546593", \
"0.01586913, 0.01590036, 0.01592018, 0.01593998, 0.01596302, 0.01598444, 0.0160347, 0.01606916, 0.01607075", \
"0.02284102, 0.02286894, 0.02288755, 0.02290714, 0.02292719, 0.02294642, 0.0229824, 0.02303697, 0.02304765", \
"0.03353561, 0.033561, 0.03357707, 0.03359388, 0.03361255, 0.03362957, 0.03365565, 0.03368848, 0.03374043");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1733274, 0.2225834, 0.2683254, 0.3387074, 0.4486496, 0.6243155, 1.363349, 3.287108, 8.317842", \
"0.2051797, 0.2539087, 0.2995956, 0.3698188, 0.47992, 0.6558549, 1.395362, 3.319193, 8.349921", \
"0.2936325, 0.3417732, 0.3870015, 0.4570904, 0.5671914, 0.7433412, 1.483716, 3.408133, 8.439045", \
"0.5340334, 0.5816687, 0.6265749, 0.6963249, 0.8063039, 0.9825277, 1.723357, 3.64943, 8.679755", \
"1.125647, 1.174917, 1.220466, 1.290613, 1.400283, 1.576081, 2.316588, 4.246189, 9.274868", \
"1.694996, 1.74596, 1.79244, 1.86304, 1.973058, 2.149177, 2.889126, 4.815876, 9.851928", \
"2.095661, 2.14769, 2.194618, 2.265575, 2.375644, 2.55166, 3.29192, 5.220225, 10.24527", \
"2.602166, 2.655546, 2.703025, 2.774273, 2.884314, 3.060381, 3.801008, 5.730725, 10.76406", \
"4.055857, 4.113306, 4.162194, 4.23416, 4.344142, 4.519873, 5.260771, 7.187564, 12.22185", \
"6.396625, 6.461003, 6.51208, 6.584929, 6.69464, 6.86995, 7.610734, 9.536064, 14.57128", \
"16.28033, 16.37084, 16.43037, 16.50616, 16.61494, 16.78815, 17.52743, 19.45034, 24.47912", \
"26.14745, 26.2584, 26.32472, 26.40344, 26.5117, 26.68327, 27.42095, 29.34093, 34.37095", \
"42.11016, 42.24755, 42.32294, 42.40577, 42.51275, 42.68199, 43.41692, 45.337, 50.3618");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.09200684, 0.155939, 0.2175285, 0.3163964, 0.477466, 0.7395295, 1.852852, 4.768132, 12.40132", \
"0.0917307, 0.1555609, 0.2171507, 0.3162715, 0.4772567, 0.7394504, 1.852811, 4.768115, 12.40132", \
"0.09128155, 0.1549433, 0.2166566, 0.3157884, 0.476976, 0.7392786, 1.852963, 4.76809, 12.40119", \
"0.09137591, 0.1545938, 0.2162108, 0.3155375, 0.4767332, 0.7391656, 1.853668, 4.767997, 12.40014", \
"0.1014927, 0.1627592, 0.2225738, 0.3195961, 0.4788611, 0.739885, 1.853643, 4.765672, 12.39873", \
"0.1117552, 0.1712804, 0.2296711, 0.3253804, 0.4831274, 0.7423798, 1.854113, 4.764563, 12.3913", \
"0.1193113, 0.1772317, 0.2344774, 0.3287555, 0.4856044, 0.744348, 1.854965, 4.764997, 12.38697", \
"0.1291952, 0.1845984, 0.2403597, 0.332959, 0.488413, 0.7464868, 1.855783, 4.766406, 12.39148", \
"0.158259, 0.2060942, 0.256392, 0.34393, 0.4955437, 0.7511162, 1.858149, 4.766223, 12.38977", \
"0.2036813, 0.2387364, 0.2807027, 0.3595122, 0.5049689, 0.7568294, 1.861612, 4.770652, 12.39265", \
"0.3608664, 0.3506727, 0.3622659, 0.4107724, 0.5326733, 0.7713147, 1.866687, 4.76912, 12.39423", \
"0.4862265, 0.4359957, 0.423555, 0.4491188, 0.5524573, 0.7804996, 1.869237, 4.769191, 12.38947", \
"0.6579275, 0.5466096, 0.5009903, 0.4964984, 0.5773574, 0.791312, 1.871922, 4.769969, 12.38875");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003363069, 0.003389224, 0.003403772, 0.003416064, 0.003424704, 0.003429197, 0.003430351, 0.003428752, 0.003427536", \
"0.003321917, 0.003342834, 0.0033577, 0.003371167, 0.003383007, 0.003392453, 0.003400592, 0.003400488, 0.003399296", \
"0.00328148, 0.003298058, 0.003311437, 0.00332433, 0.003338378, 0.003352462, 0.003373639, 0.003382478, 0.00338344", \
"0.003417468, 0.003430025, 0.003441198, 0.003452657, 0.003465869, 0.003481001, 0.003510214, 0.003529538, 0.003538787", \
"0.003907853, 0.003911185, 0.003916862, 0.003924523, 0.00393401, 0.003946724, 0.003977239, 0.004004866, 0.004024043", \
"0.004398316, 0.004393684, 0.004395547, 0.00439991, 0.004407393, 0.004417702, 0.004446025, 0.004476267, 0.004499376", \
"0.004742973, 0.004732552, 0.004732031, 0.004734478, 0.004740255, 0.004749243, 0.004775503, 0.004805739, 0.004831228", \
"0.005175907, 0.005159124, 0.005155875, 0.005155729, 0.005158841, 0.00516686, 0.00519042, 0.005220488, 0.005247966", \
"0.006396726, 0.006365523, 0.006355632, 0.006349457, 0.006348584, 0.006352375, 0.006371049, 0.006399271, 0.006428117", \
"0.008302374, 0.008254451, 0.008237307, 0.008224032, 0.008216453, 0.008215975, 0.008227744, 0.008252738, 0.008281822", \
"0.01578998, 0.01570394, 0.01566584, 0.01563663, 0.01562194, 0.01561687, 0.01561106, 0.0156251, 0.01564766", \
"0.02274952, 0.02264859, 0.022599, 0.02255863, 0.02253202, 0.02252317, 0.02252186, 0.02252891, 0.02254834", \
"0.03342991, 0.03331902, 0.0332641, 0.03321407, 0.03316696, 0.03314153, 0.03315914, 0.03315984, 0.03316808");
                }
            }
        }
    }
}
