/* written by piqrit characterize --cell tg_latch --corner sensor_coldstart --spec corners/sky130.toml --leave-out tg_latch/sensor_coldstart/hold --leave-out tg_latch/sensor_coldstart/setup from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_sensor_coldstart") {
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
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.009488534;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.008556472;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.009816883;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.008557794;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01009136;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.009822679;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01008601;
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
            capacitance : 0.001092019;
            rise_capacitance : 0.001092019;
            fall_capacitance : 0.001092018;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-0.0001818504, -0.0002054021, -0.0002355738, -0.0002642825, -0.0002881549, -0.0002986356, -0.0003036105, -0.0003083777, -0.0003173097, -0.0003254913, -0.0003400022, -0.0003460959, -0.0003507451");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.001283171, 0.001259735, 0.001239974, 0.001224143, 0.001211097, 0.001205554, 0.001203031, 0.001200667, 0.001196484, 0.001193171, 0.001186716, 0.001183552, 0.0011817");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-0.000181599, -0.0002051362, -0.0002352624, -0.0002640517, -0.0002879306, -0.000298475, -0.00030343, -0.0003082211, -0.0003172415, -0.0003254462, -0.0003392031, -0.0003443228, -0.0003490535");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.001278522, 0.001255066, 0.001235294, 0.001219395, 0.00120613, 0.001200342, 0.001197608, 0.00119508, 0.001190307, 0.001186108, 0.001179565, 0.001177556, 0.001176515");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.00184545;
            rise_capacitance : 0.001960405;
            fall_capacitance : 0.001730494;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_18") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
                    values ("1.353674, 1.347205, 1.333742, 1.309839, 1.276176, 1.241729, 1.232392, 1.311925, 1.597083, 2.36269, 3.512183, 5.254342, 7.878494, 11.86092, 17.82488, 26.73433, 40.08366, 59.89746");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-0.0003384656, -0.0003523712, -0.0003766385, -0.0004080702, -0.0004371823, -0.0004497349, -0.0004555635, -0.0004610905, -0.0004712412, -0.0004808617, -0.0004971865, -0.0005041323, -0.0005098169");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.00195897, 0.00193446, 0.001912281, 0.001895361, 0.001881711, 0.001875737, 0.001872953, 0.001870334, 0.00187246, 0.001868188, 0.00187432, 0.001872046, 0.001876995");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("-0.0004263008, -0.0004430414, -0.0004710254, -0.0005027921, -0.0005293721, -0.0005402498, -0.0005453463, -0.0005502008, -0.0005593045, -0.0005708805, -0.0005878567, -0.0005956019, -0.0006016051");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.00200085, 0.001976709, 0.001952806, 0.001934673, 0.001921148, 0.001915489, 0.00191279, 0.001910201, 0.001905317, 0.001905426, 0.00190241, 0.001903858, 0.001906173");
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
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.4963028, 0.5488593, 0.5965221, 0.6695963, 0.7838347, 0.9612035, 1.698726, 3.623775, 8.655221", \
"0.5298949, 0.5823922, 0.6300691, 0.7031419, 0.8173733, 0.9948283, 1.732454, 3.657524, 8.688893", \
"0.6194696, 0.6719725, 0.7196341, 0.7926881, 0.9068771, 1.084287, 1.822055, 3.747236, 8.778621", \
"0.8625112, 0.9149764, 0.9626012, 1.035556, 1.149585, 1.326729, 2.065631, 3.988725, 9.021642", \
"1.510247, 1.562496, 1.609952, 1.682711, 1.79651, 1.973446, 2.711118, 4.63826, 9.668686", \
"2.158767, 2.211977, 2.259725, 2.332458, 2.446108, 2.622924, 3.361268, 5.287178, 10.3167", \
"2.608851, 2.663541, 2.712089, 2.785574, 2.899551, 3.076196, 3.814158, 5.74029, 10.77415", \
"3.169181, 3.225701, 3.275279, 3.349643, 3.464328, 3.64145, 4.378883, 6.302768, 11.33198", \
"4.730473, 4.7927, 4.845513, 4.922765, 5.039586, 5.21772, 5.954202, 7.880578, 12.91095", \
"7.130036, 7.203411, 7.262589, 7.34574, 7.46715, 7.647598, 8.38364, 10.30555, 15.34251", \
"16.34081, 16.47734, 16.5784, 16.70589, 16.86817, 17.07687, 17.81815, 19.73479, 24.75624", \
"24.69351, 24.89559, 25.04273, 25.22434, 25.44756, 25.71435, 26.5037, 28.40921, 33.42757", \
"37.19969, 37.50574, 37.72536, 37.9919, 38.31379, 38.68783, 39.6404, 41.5499, 46.55351");
                }
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.491698, 1.558674, 1.608428, 1.67256, 1.754789, 1.858394, 2.132643, 2.633634, 3.807508", \
"1.524871, 1.592085, 1.641842, 1.705988, 1.788256, 1.891862, 2.166245, 2.667334, 3.841062", \
"1.61724, 1.684441, 1.734198, 1.798397, 1.880734, 1.984388, 2.258677, 2.760135, 3.933759", \
"1.86939, 1.936436, 1.986126, 2.050279, 2.132664, 2.236486, 2.511036, 3.012427, 4.186326", \
"2.551293, 2.618129, 2.667669, 2.731873, 2.814447, 2.918554, 3.193662, 3.695382, 4.869513", \
"3.247339, 3.314132, 3.363745, 3.427956, 3.510654, 3.614943, 3.890351, 4.392301, 5.566505", \
"3.742406, 3.809157, 3.858777, 3.923058, 4.005842, 4.11016, 4.385746, 4.887781, 6.06195", \
"4.370705, 4.437447, 4.487046, 4.551473, 4.634292, 4.738681, 5.014314, 5.516449, 6.690483", \
"6.185532, 6.252627, 6.302467, 6.366961, 6.450008, 6.554555, 6.830626, 7.332809, 8.506781", \
"9.059663, 9.137048, 9.193394, 9.265335, 9.35635, 9.468884, 9.757144, 10.26416, 11.43866", \
"20.39564, 20.52403, 20.61484, 20.72773, 20.86629, 21.03096, 21.41988, 22.00438, 23.20761", \
"30.88654, 31.07571, 31.20803, 31.37032, 31.56698, 31.79558, 32.31016, 32.99268, 34.24545", \
"46.68841, 46.98183, 47.18602, 47.43439, 47.73377, 48.0776, 48.82452, 49.71051, 51.09535");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.115564, 0.1773731, 0.2389641, 0.338011, 0.4955354, 0.7531522, 1.859596, 4.778475, 12.4124", \
"0.1156908, 0.1773533, 0.2389928, 0.3380158, 0.4957589, 0.7532826, 1.859585, 4.77847, 12.41239", \
"0.1156934, 0.1773528, 0.238994, 0.3380055, 0.4958412, 0.7532648, 1.859694, 4.778134, 12.41235", \
"0.1156867, 0.1773767, 0.2390101, 0.3380168, 0.4957511, 0.7534358, 1.858679, 4.776897, 12.41171", \
"0.1158982, 0.1775532, 0.2391654, 0.3381566, 0.4957194, 0.7534969, 1.858106, 4.774524, 12.40683", \
"0.1206778, 0.1810728, 0.2416676, 0.3396547, 0.4965633, 0.7536308, 1.858703, 4.773077, 12.40524", \
"0.1264364, 0.1865609, 0.2465805, 0.3433898, 0.4989646, 0.7545685, 1.858721, 4.773779, 12.40275", \
"0.1337855, 0.1935208, 0.2529899, 0.3491, 0.503297, 0.7574162, 1.859193, 4.775257, 12.40516", \
"0.1569771, 0.2154558, 0.2731747, 0.3664236, 0.516603, 0.7666546, 1.862935, 4.775991, 12.40363", \
"0.2026373, 0.2588846, 0.3133758, 0.4013456, 0.5434379, 0.7842791, 1.867719, 4.778902, 12.40401", \
"0.4485209, 0.5165561, 0.5701024, 0.6442582, 0.7512174, 0.9373146, 1.913604, 4.790895, 12.41528", \
"0.7123642, 0.8032097, 0.8707001, 0.9547686, 1.05248, 1.199639, 2.026851, 4.81151, 12.41922", \
"1.144899, 1.271154, 1.362657, 1.469989, 1.578397, 1.709106, 2.343611, 4.890197, 12.43418");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2123837, 0.2465635, 0.2751314, 0.3140274, 0.3634337, 0.4176635, 0.5925589, 1.099059, 2.594429", \
"0.2126806, 0.2467374, 0.2754226, 0.3141327, 0.3635079, 0.4177752, 0.5932945, 1.099607, 2.594436", \
"0.2127834, 0.2467183, 0.2754958, 0.3141197, 0.3634656, 0.4177253, 0.5934717, 1.100757, 2.595032", \
"0.2127753, 0.2467836, 0.2755005, 0.3142814, 0.3636512, 0.4178333, 0.5934519, 1.100538, 2.597727", \
"0.212926, 0.2472216, 0.2762261, 0.3150031, 0.3643523, 0.4184141, 0.5937513, 1.100596, 2.597094", \
"0.2133246, 0.2478115, 0.2766782, 0.3155401, 0.3648301, 0.4187409, 0.5937859, 1.100792, 2.597149", \
"0.2135613, 0.2481186, 0.2771826, 0.3158811, 0.3650892, 0.418943, 0.5937823, 1.100574, 2.597256", \
"0.2138951, 0.2484669, 0.2775234, 0.3161632, 0.3653413, 0.4191094, 0.5939668, 1.100532, 2.597353", \
"0.216395, 0.250387, 0.2791655, 0.317465, 0.3663334, 0.4198934, 0.5942193, 1.100537, 2.597244", \
"0.2566226, 0.291564, 0.3205387, 0.3583932, 0.405942, 0.4562453, 0.6175987, 1.109716, 2.598555", \
"0.4597968, 0.506691, 0.5441599, 0.5919539, 0.647721, 0.6993401, 0.8312475, 1.257066, 2.656984", \
"0.7098355, 0.7722744, 0.821529, 0.8828669, 0.9490849, 1.004759, 1.102117, 1.454201, 2.751045", \
"1.148557, 1.241639, 1.313911, 1.402612, 1.493541, 1.564623, 1.620678, 1.875236, 2.988014");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003170802, 0.003192106, 0.003206888, 0.003224679, 0.00324545, 0.003267335, 0.00330287, 0.003319294, 0.003324901", \
"0.003158988, 0.003180915, 0.003195671, 0.003213531, 0.003234417, 0.003256809, 0.003294618, 0.003311584, 0.003315854", \
"0.003145727, 0.003167653, 0.003182393, 0.00320004, 0.003220156, 0.003241696, 0.00328067, 0.003301361, 0.003305624", \
"0.003129398, 0.003150878, 0.003164909, 0.003180914, 0.003198466, 0.003216415, 0.003251611, 0.003279071, 0.0032903", \
"0.003090169, 0.003108038, 0.00311951, 0.003132768, 0.003147233, 0.003162023, 0.003192411, 0.003224359, 0.003249137", \
"0.003063063, 0.003079646, 0.003090074, 0.003101792, 0.003114932, 0.003128722, 0.003156646, 0.00318804, 0.003218277", \
"0.00304867, 0.003064541, 0.003074601, 0.003085936, 0.003098373, 0.003111425, 0.003138297, 0.003168902, 0.003201041", \
"0.003034196, 0.003049451, 0.003059034, 0.003069949, 0.003081956, 0.003094577, 0.003120254, 0.003149682, 0.003183033", \
"0.003005681, 0.00301981, 0.003028654, 0.003038693, 0.003049782, 0.003061624, 0.003085303, 0.00311213, 0.00314609", \
"0.002978149, 0.002991291, 0.002999448, 0.003008721, 0.003018939, 0.003029951, 0.003052781, 0.003077154, 0.003109227", \
"0.00292865, 0.002940082, 0.002947197, 0.002955168, 0.002963941, 0.00297347, 0.002993907, 0.003014865, 0.003041023", \
"0.002906542, 0.002917301, 0.002923953, 0.002931391, 0.00293958, 0.002948454, 0.002967696, 0.002987412, 0.003011184", \
"0.002886584, 0.002896625, 0.002902901, 0.002909855, 0.0029175, 0.002925769, 0.002943892, 0.002962511, 0.002983871");
                }
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004840306, 0.004869911, 0.004892187, 0.004918644, 0.004945202, 0.004967366, 0.004993757, 0.00500574, 0.005011152", \
"0.004830054, 0.004859867, 0.004882308, 0.004909348, 0.004936866, 0.004959815, 0.004986129, 0.004997133, 0.005001867", \
"0.00481629, 0.004846064, 0.004868533, 0.004895744, 0.004924201, 0.004948589, 0.004976032, 0.004985949, 0.004989394", \
"0.004796854, 0.004825779, 0.004846996, 0.004872529, 0.004899809, 0.004924939, 0.004957302, 0.004968659, 0.004971226", \
"0.004771439, 0.004796211, 0.004813531, 0.004834796, 0.004858532, 0.004882682, 0.004922192, 0.004942574, 0.004948184", \
"0.004752783, 0.004774368, 0.004789579, 0.004808266, 0.004830096, 0.004853555, 0.00489622, 0.004923387, 0.004933338", \
"0.004741952, 0.00476206, 0.004776385, 0.004794166, 0.004815103, 0.004837859, 0.00488155, 0.004912177, 0.004924817", \
"0.004730433, 0.004749235, 0.004762744, 0.004779683, 0.004799812, 0.004822062, 0.004866085, 0.004899771, 0.004915599", \
"0.004706611, 0.004723235, 0.004735291, 0.004750574, 0.00476907, 0.004790045, 0.004835353, 0.004872582, 0.004895365", \
"0.00468334, 0.004698178, 0.004708949, 0.004722743, 0.004739633, 0.004759173, 0.004802279, 0.004842795, 0.004872239", \
"0.004636522, 0.004648861, 0.004657582, 0.004668743, 0.004682672, 0.004699226, 0.004737893, 0.004779401, 0.004817997", \
"0.004614933, 0.004626404, 0.004634299, 0.004644309, 0.004656876, 0.004671994, 0.004708027, 0.004748101, 0.004787597", \
"0.004594956, 0.004605692, 0.004612887, 0.004621853, 0.004633114, 0.004646812, 0.004680183, 0.004718299, 0.004757762");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.4456525, 0.4983253, 0.5461498, 0.6194263, 0.733799, 0.9115037, 1.648874, 3.573619, 8.604892", \
"0.4772329, 0.5298781, 0.5776967, 0.6509636, 0.7653583, 0.943196, 1.680738, 3.605547, 8.63666", \
"0.5635719, 0.6162166, 0.6640127, 0.7372157, 0.8514912, 1.029239, 1.767237, 3.692183, 8.723349", \
"0.7980155, 0.8504719, 0.8980681, 0.9710055, 1.084958, 1.262428, 2.000454, 3.925449, 8.957987", \
"1.439183, 1.491441, 1.538899, 1.611608, 1.725308, 1.902556, 2.640869, 4.568765, 9.599202", \
"2.068557, 2.122895, 2.171367, 2.244874, 2.358473, 2.535356, 3.272929, 5.198217, 10.23563", \
"2.498106, 2.554111, 2.603374, 2.67751, 2.792227, 2.969665, 3.707117, 5.634325, 10.66603", \
"3.028545, 3.087031, 3.137513, 3.212536, 3.327726, 3.5058, 4.243586, 6.170349, 11.2034", \
"4.490286, 4.558151, 4.613535, 4.692408, 4.80985, 4.988302, 5.725084, 7.651574, 12.68337", \
"6.710318, 6.798532, 6.865826, 6.955198, 7.079903, 7.2607, 7.994828, 9.917634, 14.94974", \
"15.12852, 15.3107, 15.4423, 15.60288, 15.79901, 16.03533, 16.78202, 18.68775, 23.71339", \
"22.71715, 22.99075, 23.18499, 23.41695, 23.69506, 24.01789, 24.85802, 26.74773, 31.75639", \
"34.05242, 34.46984, 34.76119, 35.10155, 35.50454, 35.96327, 37.03773, 38.9532, 43.92717");
                }
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.396479, 1.46314, 1.512657, 1.576654, 1.658806, 1.762206, 2.036449, 2.537475, 3.711326", \
"1.43528, 1.502209, 1.5517, 1.615713, 1.697884, 1.801337, 2.07583, 2.577021, 3.750738", \
"1.523842, 1.590801, 1.640291, 1.70425, 1.786375, 1.889801, 2.164163, 2.66585, 3.839465", \
"1.748897, 1.815651, 1.865058, 1.92899, 2.011157, 2.114649, 2.389148, 2.890813, 4.064922", \
"2.372092, 2.438889, 2.488435, 2.552636, 2.635164, 2.739039, 3.014097, 3.515965, 4.69012", \
"2.93976, 3.006867, 3.056589, 3.120973, 3.203756, 3.307912, 3.583288, 4.085373, 5.259546", \
"3.318639, 3.385864, 3.435618, 3.50008, 3.582909, 3.687141, 3.962753, 4.464804, 5.638997", \
"3.78422, 3.851358, 3.901098, 3.965547, 4.048367, 4.152591, 4.428127, 4.930365, 6.104365", \
"5.071654, 5.138437, 5.187977, 5.252099, 5.33441, 5.43803, 5.712262, 6.212061, 7.385932", \
"7.022297, 7.089516, 7.139279, 7.20359, 7.28614, 7.389933, 7.665202, 8.166038, 9.33647", \
"14.45077, 14.51952, 14.57032, 14.63578, 14.71901, 14.82296, 15.09897, 15.60179, 16.77513", \
"21.20159, 21.27251, 21.32486, 21.39218, 21.47727, 21.58276, 21.86009, 22.36431, 23.53836", \
"31.33196, 31.41287, 31.47204, 31.54714, 31.63994, 31.75219, 32.03866, 32.54713, 33.72183");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1155801, 0.1773695, 0.2387563, 0.3379481, 0.4955232, 0.7531481, 1.859624, 4.778471, 12.4124", \
"0.1157088, 0.1773752, 0.2387437, 0.3379548, 0.4956802, 0.7532725, 1.859607, 4.778425, 12.41239", \
"0.1156748, 0.1773457, 0.2387401, 0.3379359, 0.4957117, 0.7533373, 1.859114, 4.778083, 12.41229", \
"0.1157659, 0.1774282, 0.2388348, 0.3379966, 0.4958686, 0.7531955, 1.857963, 4.776905, 12.41162", \
"0.1166588, 0.1780654, 0.2392552, 0.3382868, 0.4959525, 0.7534861, 1.858309, 4.774397, 12.40913", \
"0.127384, 0.1870843, 0.2465259, 0.3432762, 0.4987243, 0.7546575, 1.858219, 4.775104, 12.39909", \
"0.1364307, 0.1947032, 0.2534634, 0.3497851, 0.503741, 0.7577784, 1.858717, 4.774772, 12.40351", \
"0.1493961, 0.2057774, 0.262879, 0.3571874, 0.5100988, 0.7625846, 1.861188, 4.775683, 12.39983", \
"0.1942228, 0.2456008, 0.2976102, 0.3851907, 0.5293516, 0.7752951, 1.86704, 4.778483, 12.40181", \
"0.2787187, 0.3277657, 0.3736425, 0.4500659, 0.5776901, 0.8050661, 1.874853, 4.782762, 12.40386", \
"0.6636685, 0.7360809, 0.7884565, 0.8571256, 0.9400738, 1.083263, 1.960558, 4.800601, 12.42099", \
"1.049735, 1.146841, 1.214907, 1.298336, 1.3781, 1.483399, 2.1609, 4.838292, 12.42812", \
"1.6642, 1.796343, 1.889022, 1.994101, 2.079401, 2.170752, 2.639784, 4.982133, 12.46025");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2123974, 0.2467065, 0.2755519, 0.314492, 0.3635718, 0.4177238, 0.5925266, 1.099128, 2.594428", \
"0.2128238, 0.2468688, 0.2758527, 0.3145997, 0.3637455, 0.417952, 0.593336, 1.099675, 2.594465", \
"0.212769, 0.2468001, 0.2757157, 0.3144869, 0.3637184, 0.4179578, 0.5935923, 1.100841, 2.595193", \
"0.2126384, 0.2466689, 0.275666, 0.3145283, 0.3637942, 0.4180349, 0.5936546, 1.100805, 2.598086", \
"0.2125933, 0.2469033, 0.2759844, 0.3150931, 0.3643132, 0.41848, 0.5938961, 1.101061, 2.597197", \
"0.2126927, 0.2470857, 0.2762067, 0.3153076, 0.3645543, 0.4186648, 0.5939285, 1.100593, 2.597252", \
"0.212684, 0.2470975, 0.2764014, 0.315396, 0.3646603, 0.418811, 0.5939341, 1.100847, 2.597261", \
"0.2118882, 0.2465788, 0.2760094, 0.3151694, 0.3645256, 0.4187037, 0.5939955, 1.100834, 2.597375", \
"0.2114888, 0.245677, 0.274798, 0.3134295, 0.3623976, 0.4162141, 0.5904593, 1.097351, 2.596848", \
"0.2128842, 0.2472987, 0.2761927, 0.3149705, 0.3637945, 0.4177097, 0.5924284, 1.097629, 2.590027", \
"0.219112, 0.2538989, 0.2826035, 0.3203771, 0.3679048, 0.4207208, 0.5956013, 1.10156, 2.594693", \
"0.2306737, 0.265529, 0.2940234, 0.3308565, 0.3767957, 0.4275548, 0.5995883, 1.105112, 2.597171", \
"0.2737457, 0.3096784, 0.3380688, 0.3733085, 0.4155513, 0.4603559, 0.6186278, 1.115195, 2.601375");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002989727, 0.003012836, 0.003029746, 0.003050807, 0.003075194, 0.003099462, 0.003132189, 0.003144512, 0.003148282", \
"0.002973653, 0.002997425, 0.003014355, 0.003035447, 0.003060062, 0.00308548, 0.003122311, 0.003134491, 0.003135702", \
"0.002943942, 0.002967914, 0.002984631, 0.003004562, 0.003027195, 0.003051035, 0.003091566, 0.003109909, 0.003110682", \
"0.002892263, 0.0029131, 0.002926847, 0.002942824, 0.002961118, 0.002981254, 0.003022574, 0.00305385, 0.003064549", \
"0.002815597, 0.002833174, 0.002844753, 0.0028581, 0.00287331, 0.002890337, 0.002928544, 0.002967245, 0.002993099", \
"0.0027755, 0.00279191, 0.002802334, 0.002814317, 0.002828196, 0.002843732, 0.002879312, 0.002918734, 0.002950329", \
"0.002755591, 0.002771423, 0.002781452, 0.002792897, 0.002805939, 0.002820625, 0.002855079, 0.002894039, 0.002927905", \
"0.002736181, 0.002751471, 0.002761108, 0.002772125, 0.002784585, 0.002798534, 0.002831211, 0.002869608, 0.002905225", \
"0.002699588, 0.002713857, 0.002722809, 0.002732998, 0.002744459, 0.002757256, 0.002787096, 0.002822896, 0.00286047", \
"0.002666442, 0.002679817, 0.002688198, 0.002697674, 0.002708261, 0.002719881, 0.002747446, 0.002780262, 0.002817454", \
"0.002608754, 0.002620644, 0.002628017, 0.002636291, 0.002645475, 0.002655559, 0.00267876, 0.002706745, 0.002740221", \
"0.002584543, 0.002595786, 0.002602726, 0.002610492, 0.002619063, 0.002628487, 0.00264995, 0.002675643, 0.002706415", \
"0.002563977, 0.00257452, 0.002581054, 0.002588374, 0.00259642, 0.002605188, 0.002625073, 0.002648724, 0.002677035");
                }
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003266568, 0.003295956, 0.003316959, 0.003340764, 0.003364465, 0.003384778, 0.003410976, 0.003425525, 0.003432863", \
"0.003304557, 0.003334654, 0.003355879, 0.003379806, 0.003403391, 0.003423636, 0.003450564, 0.003465794, 0.003473322", \
"0.003322768, 0.003353461, 0.003375089, 0.003399257, 0.003422611, 0.003442439, 0.003468722, 0.003484093, 0.003491842", \
"0.003321136, 0.003352106, 0.003372927, 0.003396072, 0.003418456, 0.003438029, 0.003464373, 0.003479913, 0.003488279", \
"0.003318678, 0.003345737, 0.003363141, 0.003382511, 0.00340272, 0.003422135, 0.003453169, 0.00347313, 0.003483685", \
"0.003319083, 0.003344954, 0.003360952, 0.003378381, 0.003397198, 0.003416115, 0.003448745, 0.003471584, 0.003483876", \
"0.003320159, 0.003345874, 0.003361554, 0.003378519, 0.0033963, 0.003414412, 0.003447302, 0.003471394, 0.003484581", \
"0.003322041, 0.003347335, 0.003362646, 0.003379225, 0.00339629, 0.003413561, 0.003445731, 0.003471324, 0.003485606", \
"0.003325541, 0.003350417, 0.00336529, 0.003381161, 0.003397028, 0.003412753, 0.003443529, 0.003470505, 0.003487398", \
"0.003330444, 0.00335444, 0.003368808, 0.003383863, 0.003399112, 0.003411455, 0.003442428, 0.003468097, 0.003487592", \
"0.003328395, 0.003349644, 0.003362554, 0.00337663, 0.003391108, 0.003405203, 0.00343224, 0.003458123, 0.003482596", \
"0.003322331, 0.003342563, 0.003355084, 0.00336883, 0.003383559, 0.003398528, 0.003426156, 0.003451733, 0.003475701", \
"0.0033157, 0.003335097, 0.003347255, 0.003360813, 0.003375258, 0.003390464, 0.003420095, 0.003445873, 0.003470532");
                }
            }
        }
    }
}
