/* written by piqrit characterize --cell tg_latch --corner sensor_coldstart --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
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
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 1.612, 86.55");
        index_2 ("0.03, 1.612, 86.55");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 1.612, 86.55");
    }
    power_lut_template ("energy_9") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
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
            rise_capacitance : 0.00109202;
            fall_capacitance : 0.001092018;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("0.4073123, 1.415456, 36.596", \
"1.556153, 2.488959, 37.05336", \
"68.1866, 62.48906, 73.1289");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("1.439398, 2.504868, 47.4276", \
"1.237983, 2.111722, 46.78194", \
"53.29511, 43.05142, 38.43963");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-0.2355416, -1.246489, -35.64433", \
"-1.259345, -2.237624, -35.89591", \
"-28.1241, -28.95588, -60.37952");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-0.7056605, -1.775125, -44.89305", \
"-0.5969429, -1.639932, -44.21391", \
"13.65897, 12.594, -29.70919");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-0.0001818504, -0.0002054021, -0.0002355738, -0.0002642825, -0.0002881549, -0.0003083777, -0.0003254913, -0.0003400022, -0.0003507451");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.001283171, 0.001259735, 0.001239974, 0.001224143, 0.001211097, 0.001200667, 0.001193171, 0.001186716, 0.0011817");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-0.000181599, -0.0002051362, -0.0002352624, -0.0002640517, -0.0002879306, -0.0003082211, -0.0003254462, -0.0003392031, -0.0003490535");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.001278522, 0.001255066, 0.001235294, 0.001219395, 0.00120613, 0.00119508, 0.001186108, 0.001179565, 0.001176515");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001845428;
            rise_capacitance : 0.001960385;
            fall_capacitance : 0.001730471;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 1.612, 86.55");
                    values ("1.353674, 2.36269, 59.89746");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-0.0003384656, -0.0003523712, -0.0003766385, -0.0004080702, -0.0004371823, -0.0004610905, -0.0004808617, -0.0004971865, -0.0005098169");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.00195897, 0.00193446, 0.001912281, 0.001895361, 0.001881711, 0.001870334, 0.001868188, 0.00187432, 0.001876995");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("-0.0004263008, -0.0004430414, -0.0004710254, -0.0005027921, -0.0005293721, -0.0005502008, -0.0005708805, -0.0005878567, -0.0006016051");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.00200085, 0.001976709, 0.001952806, 0.001934673, 0.001921148, 0.001910201, 0.001905426, 0.00190241, 0.001906173");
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
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.4963028, 0.5488593, 0.6695963, 0.9612035, 1.698726, 3.623775, 8.655221", \
"0.5298949, 0.5823922, 0.7031419, 0.9948283, 1.732454, 3.657524, 8.688893", \
"0.6194696, 0.6719725, 0.7926881, 1.084287, 1.822055, 3.747236, 8.778621", \
"0.8625112, 0.9149764, 1.035556, 1.326729, 2.065631, 3.988725, 9.021642", \
"1.510247, 1.562496, 1.682711, 1.973446, 2.711118, 4.63826, 9.668686", \
"3.169184, 3.225696, 3.349638, 3.641443, 4.378882, 6.304262, 11.33198", \
"7.130036, 7.203429, 7.345727, 7.647611, 8.383275, 10.30567, 15.34251", \
"16.3408, 16.47733, 16.70589, 17.07687, 17.81811, 19.73479, 24.75722", \
"37.2001, 37.50637, 37.99246, 38.68851, 39.6409, 41.55015, 46.55299");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.491698, 1.558674, 1.67256, 1.858394, 2.132643, 2.633634, 3.807508", \
"1.524871, 1.592085, 1.705988, 1.891862, 2.166245, 2.667334, 3.841062", \
"1.61724, 1.684441, 1.798397, 1.984388, 2.258677, 2.760135, 3.933759", \
"1.86939, 1.936436, 2.050279, 2.236486, 2.511036, 3.012427, 4.186326", \
"2.551293, 2.618129, 2.731873, 2.918554, 3.193662, 3.695382, 4.869513", \
"4.370751, 4.437433, 4.551473, 4.738697, 5.01443, 5.516476, 6.690314", \
"9.059687, 9.137102, 9.265314, 9.468925, 9.757188, 10.26418, 11.4386", \
"20.39565, 20.52403, 20.72768, 21.03096, 21.41982, 22.00436, 23.20765", \
"46.68919, 46.98285, 47.43543, 48.0785, 48.82514, 49.71079, 51.09546");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.115564, 0.1773731, 0.338011, 0.7531522, 1.859596, 4.778475, 12.4124", \
"0.1156908, 0.1773533, 0.3380158, 0.7532826, 1.859585, 4.77847, 12.41239", \
"0.1156934, 0.1773528, 0.3380055, 0.7532648, 1.859694, 4.778134, 12.41235", \
"0.1156867, 0.1773767, 0.3380168, 0.7534358, 1.858679, 4.776897, 12.41171", \
"0.1158982, 0.1775532, 0.3381566, 0.7534969, 1.858106, 4.774524, 12.40683", \
"0.1337862, 0.1935137, 0.3490983, 0.7574163, 1.859191, 4.774877, 12.40515", \
"0.2025464, 0.2588978, 0.4013325, 0.7843446, 1.86733, 4.779892, 12.40401", \
"0.4484524, 0.5165695, 0.6442687, 0.9373159, 1.913643, 4.790893, 12.41526", \
"1.14468, 1.271301, 1.469867, 1.708956, 2.343541, 4.890982, 12.43629");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2123837, 0.2465635, 0.3140274, 0.4176635, 0.5925589, 1.099059, 2.594429", \
"0.2126806, 0.2467374, 0.3141327, 0.4177752, 0.5932945, 1.099607, 2.594436", \
"0.2127834, 0.2467183, 0.3141197, 0.4177253, 0.5934717, 1.100757, 2.595032", \
"0.2127753, 0.2467836, 0.3142814, 0.4178333, 0.5934519, 1.100538, 2.597727", \
"0.212926, 0.2472216, 0.3150031, 0.4184141, 0.5937513, 1.100596, 2.597094", \
"0.213918, 0.2484848, 0.3161797, 0.4191161, 0.5938542, 1.100601, 2.597195", \
"0.2566311, 0.2914855, 0.358441, 0.4562644, 0.6175329, 1.109644, 2.598494", \
"0.4597868, 0.5066528, 0.5919096, 0.699313, 0.831238, 1.257044, 2.657507", \
"1.149629, 1.241124, 1.402762, 1.564491, 1.620446, 1.875181, 2.987982");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003170802, 0.003192106, 0.003224679, 0.003267335, 0.00330287, 0.003319294, 0.003324901", \
"0.003158988, 0.003180915, 0.003213531, 0.003256809, 0.003294618, 0.003311584, 0.003315854", \
"0.003145727, 0.003167653, 0.00320004, 0.003241696, 0.00328067, 0.003301361, 0.003305624", \
"0.003129398, 0.003150878, 0.003180914, 0.003216415, 0.003251611, 0.003279071, 0.0032903", \
"0.003090169, 0.003108038, 0.003132768, 0.003162023, 0.003192411, 0.003224359, 0.003249137", \
"0.003034187, 0.003049443, 0.003069951, 0.003094576, 0.003120249, 0.003149694, 0.003183033", \
"0.002978141, 0.002991295, 0.003008717, 0.003029977, 0.003052781, 0.003077154, 0.003109227", \
"0.002928654, 0.002940048, 0.002955169, 0.00297347, 0.002993902, 0.003014865, 0.00304103", \
"0.002886545, 0.002896627, 0.002909837, 0.002925771, 0.002943894, 0.00296252, 0.002983875");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004840306, 0.004869911, 0.004918644, 0.004967366, 0.004993757, 0.00500574, 0.005011152", \
"0.004830054, 0.004859867, 0.004909348, 0.004959815, 0.004986129, 0.004997133, 0.005001867", \
"0.00481629, 0.004846064, 0.004895744, 0.004948589, 0.004976032, 0.004985949, 0.004989394", \
"0.004796854, 0.004825779, 0.004872529, 0.004924939, 0.004957302, 0.004968659, 0.004971226", \
"0.004771439, 0.004796211, 0.004834796, 0.004882682, 0.004922192, 0.004942574, 0.004948184", \
"0.004730445, 0.004749239, 0.004779686, 0.004822068, 0.004866085, 0.0048998, 0.004915603", \
"0.004683375, 0.004698194, 0.004722755, 0.004759164, 0.004802317, 0.0048428, 0.004872227", \
"0.004636522, 0.004648866, 0.004668741, 0.00469922, 0.00473789, 0.004779393, 0.004817987", \
"0.00459496, 0.004605735, 0.004621907, 0.004646856, 0.004680199, 0.004718291, 0.004757781");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.4456525, 0.4983253, 0.6194263, 0.9115037, 1.648874, 3.573619, 8.604892", \
"0.4772329, 0.5298781, 0.6509636, 0.943196, 1.680738, 3.605547, 8.63666", \
"0.5635719, 0.6162166, 0.7372157, 1.029239, 1.767237, 3.692183, 8.723349", \
"0.7980155, 0.8504719, 0.9710055, 1.262428, 2.000454, 3.925449, 8.957987", \
"1.439183, 1.491441, 1.611608, 1.902556, 2.640869, 4.568765, 9.599202", \
"3.028558, 3.087032, 3.212545, 3.505799, 4.243395, 6.170318, 11.20489", \
"6.710485, 6.798656, 6.955175, 7.260736, 7.995005, 9.917661, 14.95371", \
"15.12855, 15.3107, 15.60287, 16.03532, 16.78199, 18.69001, 23.71201", \
"34.05245, 34.46987, 35.10158, 35.96312, 37.0377, 38.95371, 43.92609");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.396479, 1.46314, 1.576654, 1.762206, 2.036449, 2.537475, 3.711326", \
"1.43528, 1.502209, 1.615713, 1.801337, 2.07583, 2.577021, 3.750738", \
"1.523842, 1.590801, 1.70425, 1.889801, 2.164163, 2.66585, 3.839465", \
"1.748897, 1.815651, 1.92899, 2.114649, 2.389148, 2.890813, 4.064922", \
"2.372092, 2.438889, 2.552636, 2.739039, 3.014097, 3.515965, 4.69012", \
"3.784225, 3.851308, 3.965521, 4.152589, 4.428145, 4.930373, 6.104664", \
"7.022447, 7.089599, 7.203607, 7.39003, 7.665077, 8.166011, 9.33647", \
"14.45079, 14.51952, 14.6358, 14.82299, 15.09886, 15.60194, 16.77527", \
"31.33202, 31.41288, 31.54711, 31.75219, 32.03863, 32.54726, 33.72193");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1155801, 0.1773695, 0.3379481, 0.7531481, 1.859624, 4.778471, 12.4124", \
"0.1157088, 0.1773752, 0.3379548, 0.7532725, 1.859607, 4.778425, 12.41239", \
"0.1156748, 0.1773457, 0.3379359, 0.7533373, 1.859114, 4.778083, 12.41229", \
"0.1157659, 0.1774282, 0.3379966, 0.7531955, 1.857963, 4.776905, 12.41162", \
"0.1166588, 0.1780654, 0.3382868, 0.7534861, 1.858309, 4.774397, 12.40913", \
"0.149459, 0.2057986, 0.3571905, 0.7626577, 1.860976, 4.775763, 12.40203", \
"0.2785551, 0.3277839, 0.4500712, 0.8047697, 1.874992, 4.783765, 12.40091", \
"0.6636539, 0.7360809, 0.8571099, 1.083271, 1.960527, 4.801985, 12.4218", \
"1.664083, 1.796265, 1.993873, 2.170658, 2.639802, 4.980926, 12.45925");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2123974, 0.2467065, 0.314492, 0.4177238, 0.5925266, 1.099128, 2.594428", \
"0.2128238, 0.2468688, 0.3145997, 0.417952, 0.593336, 1.099675, 2.594465", \
"0.212769, 0.2468001, 0.3144869, 0.4179578, 0.5935923, 1.100841, 2.595193", \
"0.2126384, 0.2466689, 0.3145283, 0.4180349, 0.5936546, 1.100805, 2.598086", \
"0.2125933, 0.2469033, 0.3150931, 0.41848, 0.5938961, 1.101061, 2.597197", \
"0.2118746, 0.2466084, 0.3151293, 0.4187345, 0.5939242, 1.100823, 2.597193", \
"0.2129349, 0.2472988, 0.3149838, 0.4177409, 0.5924012, 1.097509, 2.589449", \
"0.2190254, 0.2538989, 0.3204072, 0.4206815, 0.5956149, 1.102152, 2.594672", \
"0.2738032, 0.309686, 0.3733121, 0.4603748, 0.6186178, 1.115191, 2.600925");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002989727, 0.003012836, 0.003050807, 0.003099462, 0.003132189, 0.003144512, 0.003148282", \
"0.002973653, 0.002997425, 0.003035447, 0.00308548, 0.003122311, 0.003134491, 0.003135702", \
"0.002943942, 0.002967914, 0.003004562, 0.003051035, 0.003091566, 0.003109909, 0.003110682", \
"0.002892263, 0.0029131, 0.002942824, 0.002981254, 0.003022574, 0.00305385, 0.003064549", \
"0.002815597, 0.002833174, 0.0028581, 0.002890337, 0.002928544, 0.002967245, 0.002993099", \
"0.002736199, 0.00275149, 0.002772124, 0.002798525, 0.002831211, 0.002869552, 0.002905221", \
"0.002666447, 0.002679838, 0.002697664, 0.002719879, 0.002747448, 0.002780264, 0.002817452", \
"0.002608745, 0.002620644, 0.002636292, 0.002655571, 0.002678755, 0.002706755, 0.002740244", \
"0.002563969, 0.002574525, 0.002588375, 0.00260519, 0.002625048, 0.002648703, 0.00267704");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003266568, 0.003295956, 0.003340764, 0.003384778, 0.003410976, 0.003425525, 0.003432863", \
"0.003304557, 0.003334654, 0.003379806, 0.003423636, 0.003450564, 0.003465794, 0.003473322", \
"0.003322768, 0.003353461, 0.003399257, 0.003442439, 0.003468722, 0.003484093, 0.003491842", \
"0.003321136, 0.003352106, 0.003396072, 0.003438029, 0.003464373, 0.003479913, 0.003488279", \
"0.003318678, 0.003345737, 0.003382511, 0.003422135, 0.003453169, 0.00347313, 0.003483685", \
"0.003321903, 0.003347394, 0.003379076, 0.00341351, 0.003445835, 0.003471342, 0.003485542", \
"0.003330579, 0.003354361, 0.003383891, 0.003411444, 0.00344241, 0.003468084, 0.003487719", \
"0.003328381, 0.003349644, 0.003376633, 0.003405202, 0.003432252, 0.003458068, 0.003482571", \
"0.003315697, 0.003335074, 0.003360771, 0.003390457, 0.00342013, 0.003445839, 0.003470666");
                }
            }
        }
    }
}
