/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_sleep") {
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
        index_2 ("0.03, 0.5956, 11.81");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.008393297;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.008451119;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.008341459;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.008332486;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.00844656;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.00832129;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.008466868;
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
            capacitance : 0.001811476;
            rise_capacitance : 0.001811446;
            fall_capacitance : 0.001811505;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("2.539918, 2.87079, 7.625004", \
"2.063279, 2.391082, 7.153925", \
"-2.026479, -1.740845, 2.47251");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.1273778, 0.4774694, 7.468914", \
"-0.2463676, 0.1133208, 7.096628", \
"-7.434662, -7.089528, -0.1036801");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-2.167655, -2.517201, -7.288105", \
"-1.714195, -2.054687, -6.842431", \
"3.164609, 2.821859, -1.864584");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.01985081, -0.3532381, -7.366536", \
"0.381072, 0.01344441, -6.991488", \
"7.564281, 7.208014, 0.2102784");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0006688991, 0.0006624315, 0.0006440798, 0.0006082407, 0.0005616115, 0.0005188224, 0.0004839252");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.002481665, 0.002453634, 0.002414473, 0.002378189, 0.00234989, 0.002323761, 0.002302621");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0007157371, 0.0007093928, 0.0006913333, 0.0006563551, 0.0006063563, 0.0005606062, 0.0005232758");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.002408326, 0.002380325, 0.002341304, 0.002306391, 0.002277248, 0.002253541, 0.002233531");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001748955;
            rise_capacitance : 0.001749785;
            fall_capacitance : 0.001748125;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    values ("2.245485, 2.09832, 11.11154");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.00330932, 0.003305946, 0.003283834, 0.003219015, 0.003129985, 0.003048639, 0.002975163");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.005371939, 0.005353481, 0.005320115, 0.005279815, 0.005240692, 0.005168768, 0.005105801");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.003393341, 0.003389419, 0.003369199, 0.003307171, 0.00321894, 0.003138663, 0.003057823");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.005314189, 0.005295308, 0.005261653, 0.005220939, 0.005184253, 0.005110288, 0.005061012");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.09603409;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.398143, 3.470367, 3.655106, 4.131676, 5.369658, 8.600853, 17.03937", \
"3.430405, 3.502623, 3.687362, 4.16393, 5.401911, 8.633106, 17.07162", \
"3.511783, 3.584, 3.768735, 4.245298, 5.483278, 8.714473, 17.15299", \
"3.739842, 3.81206, 3.996799, 4.47338, 5.71125, 8.942371, 17.3809", \
"4.323721, 4.395938, 4.580673, 5.057287, 6.295351, 9.52731, 17.96688", \
"5.639482, 5.711699, 5.896437, 6.373062, 7.611105, 10.84283, 19.28551", \
"8.535068, 8.607271, 8.792001, 9.268755, 10.50685, 13.73867, 22.17933");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.984831, 2.014681, 2.073332, 2.183528, 2.399273, 2.904546, 4.207166", \
"2.014206, 2.044053, 2.102707, 2.212892, 2.428641, 2.933903, 4.23653", \
"2.100731, 2.130577, 2.189232, 2.299359, 2.515105, 3.020359, 4.322978", \
"2.348068, 2.377918, 2.43657, 2.546624, 2.762247, 3.267372, 4.56997", \
"3.031621, 3.061472, 3.121354, 3.230051, 3.445787, 3.950938, 5.253506", \
"4.897097, 4.926947, 4.985597, 5.094317, 5.3112, 5.815189, 7.117066", \
"9.409884, 9.439717, 9.498351, 9.608435, 9.82428, 10.33019, 11.63292");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2552485, 0.3496662, 0.6014114, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552482, 0.3496631, 0.6014134, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552477, 0.3496664, 0.6014126, 1.267039, 3.015129, 7.597136, 19.58121", \
"0.2552449, 0.3496655, 0.6014134, 1.267035, 3.015113, 7.597127, 19.58121", \
"0.2552474, 0.3496664, 0.6014127, 1.267036, 3.015113, 7.59711, 19.58119", \
"0.255248, 0.3496636, 0.6014136, 1.267035, 3.015112, 7.597115, 19.58117", \
"0.2552529, 0.3496698, 0.6014173, 1.267043, 3.015115, 7.597109, 19.58118");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1349194, 0.1518069, 0.1894524, 0.2770731, 0.5066951, 1.156029, 2.92038", \
"0.1349119, 0.1518039, 0.1894461, 0.2770689, 0.5066939, 1.156029, 2.920379", \
"0.1349124, 0.1517907, 0.1894472, 0.2770836, 0.506698, 1.156028, 2.920379", \
"0.1349183, 0.1518072, 0.1894522, 0.2771151, 0.506791, 1.156019, 2.920365", \
"0.1349197, 0.1518046, 0.1894478, 0.2771242, 0.5068022, 1.156096, 2.920291", \
"0.1349197, 0.1518041, 0.1894536, 0.2771099, 0.5067974, 1.156082, 2.920335", \
"0.1349485, 0.1518478, 0.1894996, 0.2771568, 0.5068158, 1.156092, 2.920348");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.006631536, 0.006643927, 0.006665118, 0.006706998, 0.006746956, 0.006796477, 0.006828282", \
"0.00662505, 0.00663741, 0.006658596, 0.006700464, 0.006740421, 0.006789938, 0.006821741", \
"0.006597424, 0.006609784, 0.006630962, 0.006672632, 0.006712568, 0.006762082, 0.006793882", \
"0.006544907, 0.006557266, 0.006578452, 0.006619849, 0.006657377, 0.006705309, 0.006737157", \
"0.006483071, 0.006495431, 0.006526879, 0.006558158, 0.006597991, 0.006647194, 0.00667877", \
"0.006437081, 0.00644944, 0.006470622, 0.006501868, 0.006550582, 0.006590263, 0.006621148", \
"0.006390834, 0.006403114, 0.006424241, 0.006463962, 0.006503825, 0.006551977, 0.006573894");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008356654, 0.008380049, 0.008416533, 0.00847128, 0.008479119, 0.008492788, 0.008504758", \
"0.008328995, 0.008352396, 0.00838888, 0.008443511, 0.008451362, 0.008464964, 0.008476936", \
"0.0082909, 0.008314297, 0.00835078, 0.008404949, 0.008412807, 0.008426298, 0.008438167", \
"0.008254945, 0.008278345, 0.00831483, 0.008368046, 0.008374999, 0.008388175, 0.008399655", \
"0.008220166, 0.008243562, 0.008299341, 0.00833152, 0.008339064, 0.008349854, 0.008359909", \
"0.008201797, 0.008225181, 0.008261625, 0.0082938, 0.008317832, 0.008309888, 0.008302393", \
"0.00815191, 0.008175002, 0.008210909, 0.008256718, 0.008264835, 0.008273263, 0.008267696");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.09784, 3.170197, 3.354962, 3.831565, 5.07101, 8.303092, 16.74198", \
"3.131527, 3.203875, 3.388639, 3.865238, 5.104658, 8.33675, 16.77563", \
"3.215486, 3.287831, 3.472596, 3.949112, 5.188487, 8.42056, 16.85942", \
"3.439145, 3.511494, 3.696259, 4.173788, 5.410863, 8.642427, 17.08123", \
"4.048382, 4.120732, 4.305496, 4.782998, 6.020222, 9.246686, 17.6816", \
"5.477029, 5.549389, 5.734164, 6.210836, 7.4483, 10.67362, 19.09651", \
"8.702862, 8.775226, 8.95999, 9.437167, 10.67474, 13.89948, 22.32204");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("2.282139, 2.31242, 2.371554, 2.480608, 2.696918, 3.201263, 4.503012", \
"2.314379, 2.34466, 2.403793, 2.512849, 2.729158, 3.233502, 4.535252", \
"2.39955, 2.429835, 2.488969, 2.597982, 2.814285, 3.318625, 4.620373", \
"2.630381, 2.660661, 2.719797, 2.829177, 3.045018, 3.549284, 4.851015", \
"3.251729, 3.282019, 3.341159, 3.450448, 3.666457, 4.171184, 5.473371", \
"4.696553, 4.726872, 4.78604, 4.895188, 5.111252, 5.615904, 6.921213", \
"7.934, 7.964318, 8.02349, 8.132747, 8.348842, 8.85324, 10.15766");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2562877, 0.3503802, 0.60156, 1.267011, 3.015123, 7.597136, 19.58121", \
"0.256284, 0.3503808, 0.6015615, 1.26701, 3.015123, 7.597136, 19.58121", \
"0.2562864, 0.3503815, 0.6015614, 1.267007, 3.015121, 7.597136, 19.58121", \
"0.2562905, 0.3503799, 0.6015625, 1.267002, 3.015104, 7.597128, 19.58121", \
"0.2563021, 0.3503907, 0.6015632, 1.267001, 3.015106, 7.597114, 19.58119", \
"0.2563936, 0.3504775, 0.6015913, 1.267005, 3.015107, 7.597115, 19.58116", \
"0.2563826, 0.3504726, 0.6015624, 1.267009, 3.015109, 7.597111, 19.58118");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1384103, 0.1545991, 0.1913172, 0.2780779, 0.5070976, 1.156099, 2.92038", \
"0.1384176, 0.1545956, 0.191313, 0.2780802, 0.5070947, 1.156101, 2.92038", \
"0.1384166, 0.154603, 0.1913166, 0.2780945, 0.5071038, 1.156099, 2.92038", \
"0.1384346, 0.1546186, 0.1913291, 0.2781831, 0.507213, 1.156102, 2.920363", \
"0.1384538, 0.154632, 0.1913373, 0.2781812, 0.5071717, 1.156147, 2.920329", \
"0.1386582, 0.1547932, 0.191437, 0.278195, 0.5072106, 1.15617, 2.920388", \
"0.1386868, 0.1548162, 0.1914569, 0.2782428, 0.5072385, 1.156174, 2.920334");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008960996, 0.008973449, 0.00899477, 0.009026321, 0.009077693, 0.009128745, 0.009161845", \
"0.008958879, 0.008971293, 0.008992605, 0.009024141, 0.009075446, 0.009126494, 0.009159581", \
"0.00893361, 0.008946015, 0.008967324, 0.008998584, 0.009049791, 0.009100825, 0.009133911", \
"0.008850079, 0.008862493, 0.008883808, 0.008925221, 0.008963663, 0.009013472, 0.009046563", \
"0.008745872, 0.008758286, 0.008779597, 0.008820456, 0.00886007, 0.008904184, 0.008932736", \
"0.008652707, 0.008665082, 0.008686423, 0.008718202, 0.00875794, 0.008800273, 0.008814656", \
"0.008558479, 0.008570885, 0.008592025, 0.008629528, 0.008669268, 0.008702943, 0.008713883");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009346765, 0.009370041, 0.009406226, 0.009438274, 0.009465226, 0.009476085, 0.009485305", \
"0.00934209, 0.009365353, 0.009401526, 0.00943356, 0.009460428, 0.009471245, 0.009480449", \
"0.00931633, 0.009339594, 0.009375762, 0.00940749, 0.009434135, 0.009444841, 0.00945398", \
"0.009246965, 0.009270225, 0.009306389, 0.009356108, 0.0093625, 0.009372664, 0.009381414", \
"0.009178818, 0.009202083, 0.009238255, 0.00928663, 0.009294144, 0.009303003, 0.009311746", \
"0.009131092, 0.009154357, 0.009190543, 0.009222615, 0.009230321, 0.009238021, 0.009243152", \
"0.009055043, 0.009078299, 0.009114472, 0.009158532, 0.009166282, 0.009159513, 0.009164201");
                }
            }
        }
    }
}
