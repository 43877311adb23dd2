/* written by piqrit characterize --cell tg_latch --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_sensor_sleep") {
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
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.0592208;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.05222349;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.06765921;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.08816342;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.03472566;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.09458862;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01796443;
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
            capacitance : 0.001167693;
            rise_capacitance : 0.001167695;
            fall_capacitance : 0.001167691;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.3307272, 0.6712223, 5.714989", \
"0.7218774, 1.041997, 5.894168", \
"9.378146, 9.212538, 11.04046");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.6938986, 1.023961, 5.973384", \
"0.5312221, 0.8387566, 5.727471", \
"7.005886, 6.039807, 6.326282");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.2055696, -0.5491308, -5.423518", \
"-0.5685978, -0.9071029, -5.544453", \
"-3.912855, -4.213163, -8.488299");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.4253601, -0.7549944, -5.567468", \
"-0.3825301, -0.7113238, -5.343442", \
"-0.3648164, -0.6891408, -4.906003");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.0002009958, -0.0002388206, -0.0002752108, -0.0003036656, -0.0003247632, -0.0003358286, -0.0003227053");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.001106131, 0.001082753, 0.001064237, 0.001050427, 0.001042353, 0.001042158, 0.001063644");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.00020178, -0.0002395583, -0.0002759582, -0.0003044739, -0.0003258259, -0.0003365182, -0.0003226205");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.001101422, 0.001077978, 0.001059191, 0.00104489, 0.001035411, 0.001035198, 0.001056479");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001958167;
            rise_capacitance : 0.00209631;
            fall_capacitance : 0.001820024;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    values ("0.6618001, 0.9930553, 8.989438");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.0003152997, -0.000344894, -0.0003841659, -0.0004206332, -0.0004482468, -0.0004649469, -0.0004606575");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.001702075, 0.001676875, 0.001655318, 0.001639703, 0.001629113, 0.001641366, 0.001665448");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.0003942156, -0.0004288438, -0.0004694628, -0.0005031383, -0.0005271572, -0.0005428627, -0.0005355976");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.001760129, 0.001734835, 0.00171154, 0.001694838, 0.001684254, 0.001686503, 0.001707351");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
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
                    values ("0.3898826, 0.4253308, 0.4988123, 0.6631057, 1.066364, 2.117617, 4.865419", \
"0.4211719, 0.4566485, 0.5301116, 0.6944482, 1.097847, 2.149006, 4.89679", \
"0.5055384, 0.5410048, 0.6144029, 0.7786316, 1.182138, 2.233612, 4.981246", \
"0.7331028, 0.7684573, 0.8416342, 1.005556, 1.409002, 2.461367, 5.208939", \
"1.330739, 1.366782, 1.440292, 1.604046, 2.007292, 3.060812, 5.810174", \
"2.746247, 2.793392, 2.880411, 3.053341, 3.457197, 4.509739, 7.260623", \
"5.863907, 5.948363, 6.08748, 6.308484, 6.724507, 7.772364, 10.51798");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.8031164, 0.8520215, 0.9396455, 1.082679, 1.324922, 1.844523, 3.149157", \
"0.8326705, 0.8817369, 0.9694038, 1.112489, 1.354967, 1.874457, 3.178971", \
"0.9139267, 0.9629714, 1.050621, 1.193825, 1.43639, 1.956037, 3.26052", \
"1.13175, 1.180697, 1.268179, 1.411599, 1.654843, 2.174392, 3.478773", \
"1.698738, 1.747338, 1.834608, 1.978324, 2.22212, 2.741944, 4.047275", \
"3.077072, 3.133979, 3.232487, 3.388282, 3.640953, 4.163958, 5.468787", \
"6.042739, 6.132734, 6.279996, 6.492951, 6.798007, 7.359859, 8.674417");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07986858, 0.1123991, 0.194942, 0.4089692, 0.9918, 2.543703, 6.604747", \
"0.07998325, 0.1124032, 0.1949406, 0.4092503, 0.9921432, 2.543819, 6.604771", \
"0.07998813, 0.1123783, 0.1949598, 0.4096083, 0.9929889, 2.544595, 6.605063", \
"0.08001873, 0.1124825, 0.1951035, 0.4093655, 0.993328, 2.545971, 6.607066", \
"0.08450284, 0.1159153, 0.1968907, 0.409948, 0.9933579, 2.546501, 6.609264", \
"0.1256786, 0.1562957, 0.2314664, 0.4288289, 0.997316, 2.54695, 6.611295", \
"0.2681701, 0.302421, 0.3718995, 0.5263643, 1.030316, 2.554055, 6.615845");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.130765, 0.1619031, 0.2202181, 0.3155319, 0.5365989, 1.169059, 2.921287", \
"0.1310099, 0.1619056, 0.2202181, 0.3158531, 0.5373473, 1.169118, 2.921334", \
"0.1309821, 0.161898, 0.2202698, 0.3158938, 0.5373181, 1.170189, 2.921998", \
"0.1309946, 0.1620308, 0.2206651, 0.316204, 0.5374564, 1.170387, 2.925479", \
"0.1314426, 0.16268, 0.2215586, 0.3170405, 0.537715, 1.170228, 2.925846", \
"0.1609993, 0.1933295, 0.2519848, 0.3427168, 0.5532967, 1.175023, 2.925813", \
"0.2779453, 0.3181106, 0.384222, 0.4694282, 0.6601373, 1.241828, 2.948138");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002756622, 0.002782013, 0.002817237, 0.002856921, 0.002883883, 0.002903624, 0.002911444", \
"0.002739205, 0.002765051, 0.002800098, 0.002840461, 0.00286949, 0.002889053, 0.002895779", \
"0.002720484, 0.002746201, 0.002779827, 0.002817816, 0.002849272, 0.002872061, 0.00287871", \
"0.002692254, 0.002715558, 0.002743547, 0.002774029, 0.002810117, 0.002837791, 0.002850665", \
"0.002637171, 0.002656454, 0.002679112, 0.002704061, 0.002738159, 0.002773639, 0.002798397", \
"0.002581321, 0.002597315, 0.002616587, 0.002637472, 0.00266366, 0.002700211, 0.002734533", \
"0.002544365, 0.002556724, 0.002572692, 0.002590171, 0.002612029, 0.002644749, 0.002678703");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004162887, 0.004196006, 0.004250003, 0.004311925, 0.004351959, 0.004378955, 0.00439111", \
"0.00415238, 0.004185661, 0.004239869, 0.004303065, 0.0043434, 0.004369721, 0.004381322", \
"0.004137896, 0.004170864, 0.004223891, 0.004287406, 0.004329711, 0.004356147, 0.004367299", \
"0.004117049, 0.004147908, 0.004194329, 0.004253017, 0.004304645, 0.00433236, 0.004345472", \
"0.004085434, 0.004110317, 0.004145803, 0.004195381, 0.004251907, 0.004292692, 0.00431416", \
"0.004045195, 0.004065429, 0.004093261, 0.004132857, 0.004184419, 0.004236647, 0.004272219", \
"0.004010194, 0.004026777, 0.004049732, 0.004080914, 0.004124862, 0.004179522, 0.004226909");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3497904, 0.3853882, 0.4591345, 0.6236668, 1.02682, 2.077981, 4.825687", \
"0.3792785, 0.4148691, 0.4886155, 0.6532259, 1.056539, 2.107675, 4.855296", \
"0.4598828, 0.4954731, 0.5690552, 0.7334894, 1.137344, 2.188578, 4.936061", \
"0.6792456, 0.714624, 0.7878876, 0.9520443, 1.356073, 2.40925, 5.155579", \
"1.265518, 1.303264, 1.378521, 1.542739, 1.946302, 2.998359, 5.749336", \
"2.576568, 2.634063, 2.731204, 2.908674, 3.313088, 4.366119, 7.116062", \
"5.352772, 5.465487, 5.641896, 5.900232, 6.325018, 7.372521, 10.11598");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.7637473, 0.812731, 0.9002967, 1.04322, 1.285674, 1.804847, 3.109358", \
"0.7970524, 0.8461919, 0.9337426, 1.076687, 1.319421, 1.838541, 3.142936", \
"0.8813148, 0.9304584, 1.017995, 1.160867, 1.40359, 1.922759, 3.227254", \
"1.106656, 1.155818, 1.243355, 1.386342, 1.629166, 2.148467, 3.453691", \
"1.630733, 1.679981, 1.767649, 1.911, 2.154176, 2.673637, 3.979951", \
"2.743164, 2.792206, 2.879426, 3.022081, 3.26417, 3.78085, 5.087744", \
"5.126897, 5.17645, 5.26445, 5.407992, 5.651557, 6.170774, 7.472833");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07985721, 0.1123284, 0.1946773, 0.4089256, 0.9918348, 2.543713, 6.604747", \
"0.07997058, 0.1123287, 0.1946774, 0.4091766, 0.9919553, 2.54381, 6.604798", \
"0.07995464, 0.112329, 0.1947475, 0.4092985, 0.9923645, 2.544607, 6.605062", \
"0.08014576, 0.1125818, 0.1949939, 0.4093299, 0.9933772, 2.546625, 6.607095", \
"0.09285861, 0.122822, 0.2008904, 0.4110979, 0.993487, 2.546764, 6.612134", \
"0.1693791, 0.1955844, 0.2590901, 0.4415513, 1.001985, 2.548999, 6.609718", \
"0.3800448, 0.4159351, 0.4804716, 0.6031991, 1.056362, 2.559351, 6.619226");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1312156, 0.1623194, 0.2204218, 0.3158509, 0.5368773, 1.169086, 2.921289", \
"0.1314249, 0.1623495, 0.2204364, 0.3161101, 0.5374581, 1.169256, 2.921289", \
"0.1314214, 0.1623325, 0.2203891, 0.3160617, 0.5375932, 1.170441, 2.921682", \
"0.1313538, 0.1623008, 0.2204605, 0.3161409, 0.5376612, 1.170483, 2.924596", \
"0.1313656, 0.1623222, 0.2207238, 0.3165186, 0.5377398, 1.170376, 2.924892", \
"0.1310758, 0.1618975, 0.2198685, 0.3150972, 0.5346559, 1.166568, 2.923945", \
"0.1338653, 0.1649856, 0.2227928, 0.3177495, 0.5382587, 1.168272, 2.918222");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002579477, 0.002607291, 0.002648769, 0.002692879, 0.002715843, 0.002734276, 0.002741184", \
"0.002542593, 0.00257083, 0.002612022, 0.002657921, 0.002684275, 0.002701846, 0.002706637", \
"0.002491041, 0.002519018, 0.002556723, 0.002598536, 0.002630442, 0.002653317, 0.002657703", \
"0.002416111, 0.002439407, 0.002469862, 0.002505911, 0.002547513, 0.002576885, 0.002588798", \
"0.002324669, 0.002344607, 0.002370629, 0.002401953, 0.002442099, 0.002479206, 0.002503458", \
"0.002259621, 0.002276334, 0.002298566, 0.00232532, 0.002356419, 0.002394495, 0.002427643", \
"0.002242404, 0.002255147, 0.002273299, 0.002295778, 0.002322496, 0.002356991, 0.002388705");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002786512, 0.002819297, 0.002870286, 0.002927887, 0.002968083, 0.002996193, 0.003009155", \
"0.002795939, 0.002829196, 0.002880681, 0.002938089, 0.002978377, 0.003006748, 0.003019906", \
"0.002789461, 0.002823068, 0.00287535, 0.002932499, 0.002971969, 0.003000275, 0.003013565", \
"0.002776138, 0.002810061, 0.002860416, 0.002915267, 0.002959168, 0.002984693, 0.002999186", \
"0.002773546, 0.002805835, 0.002851229, 0.002901437, 0.002946832, 0.002976652, 0.002993854", \
"0.002788083, 0.002819238, 0.002861917, 0.002907532, 0.002948152, 0.002981765, 0.003002794", \
"0.00282757, 0.002855345, 0.002892672, 0.002935368, 0.002975677, 0.003013951, 0.003036967");
                }
            }
        }
    }
}
