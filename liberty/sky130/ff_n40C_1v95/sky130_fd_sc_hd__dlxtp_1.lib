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
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    lu_table_template ("constraint_13x13") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
        index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    lu_table_template ("pulse_16") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.05762102;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.056901;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.05837221;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.05829007;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.05692387;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.06565823;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.0495807;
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
                rise_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.1369293, 0.1388416, 0.1408786, 0.1443828, 0.1485462, 0.1528435, 0.1575565, 0.1617201, 0.1635915, 0.162821, 0.1560733, 0.1396225, 0.1079825", \
"0.1350894, 0.1369564, 0.1389155, 0.1423057, 0.1462861, 0.1512663, 0.1555973, 0.1591796, 0.1614993, 0.160499, 0.154426, 0.1380343, 0.1068678", \
"0.1326512, 0.1335762, 0.1363032, 0.1395329, 0.1432532, 0.1478274, 0.1525734, 0.1564462, 0.1589623, 0.1581385, 0.1514512, 0.1350204, 0.1035555", \
"0.1282716, 0.1299734, 0.1316503, 0.1346286, 0.1389064, 0.1439046, 0.1488843, 0.1527511, 0.1543386, 0.1537005, 0.1473835, 0.1307479, 0.09894802", \
"0.1214518, 0.1230084, 0.1253735, 0.1289677, 0.1327433, 0.1369348, 0.1417454, 0.1455649, 0.1480306, 0.1467411, 0.1405841, 0.124191, 0.09317861", \
"0.1124597, 0.1138227, 0.1158965, 0.1200542, 0.1241455, 0.1283035, 0.1326002, 0.1364559, 0.1390923, 0.1384518, 0.1313502, 0.1155828, 0.08388391", \
"0.1012711, 0.1034365, 0.1051628, 0.1088619, 0.1132007, 0.11711, 0.1216892, 0.1257365, 0.1278073, 0.126697, 0.1210193, 0.1045245, 0.07283774", \
"0.08882023, 0.09024708, 0.0927133, 0.09590494, 0.09993113, 0.1040733, 0.1087876, 0.1126443, 0.1149185, 0.1141208, 0.1077207, 0.09181757, 0.06054636", \
"0.07537808, 0.0765954, 0.0787809, 0.08213209, 0.08593984, 0.09053161, 0.09480413, 0.09840417, 0.1006487, 0.09954291, 0.09282873, 0.07742639, 0.04699047", \
"0.05990745, 0.06133356, 0.06331227, 0.06634734, 0.07018264, 0.074944, 0.07905862, 0.0827424, 0.08425786, 0.08319953, 0.07678732, 0.06124107, 0.03188245", \
"0.04194657, 0.04336522, 0.0452817, 0.04821659, 0.05212138, 0.05632343, 0.06057095, 0.06379174, 0.06537146, 0.06405041, 0.05728693, 0.04224096, 0.01352474", \
"0.01839212, 0.01935742, 0.02113212, 0.02399089, 0.02765733, 0.03154294, 0.03560288, 0.03908695, 0.04026195, 0.03869474, 0.03228544, 0.01723569, -0.01013281", \
"-0.01455607, -0.01379564, -0.01203012, -0.009763263, -0.00633431, -0.002439051, 0.00152186, 0.004513956, 0.005635299, 0.003756487, -0.002793145, -0.0168248, -0.04238893");
                }
                fall_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.0192461, 0.02071088, 0.02344075, 0.02796752, 0.03545955, 0.0467045, 0.06263163, 0.08338008, 0.1102171, 0.1443468, 0.1884615, 0.2486234, 0.3293714", \
"0.01733925, 0.01920008, 0.02191128, 0.02641595, 0.03387739, 0.04506193, 0.06138586, 0.0819512, 0.1084383, 0.1427448, 0.1870567, 0.2463042, 0.3273653", \
"0.01459422, 0.01643475, 0.01911479, 0.02357294, 0.03096897, 0.04252471, 0.05815961, 0.07888612, 0.1053859, 0.1395206, 0.1844396, 0.2434419, 0.3243544", \
"0.009832008, 0.01163418, 0.01426034, 0.01909287, 0.02639667, 0.03779618, 0.05364094, 0.07440098, 0.1006518, 0.1349534, 0.1789438, 0.2390883, 0.3206589", \
"0.002577398, 0.004335949, 0.006885001, 0.01162963, 0.01926761, 0.0304524, 0.04640211, 0.06695233, 0.09385998, 0.1277974, 0.1719438, 0.2311032, 0.3132977", \
"-0.009304275, -0.0076139, -0.004694749, -6.363583e-05, 0.007408561, 0.01880305, 0.03501168, 0.05536773, 0.08174438, 0.1158954, 0.1598368, 0.2199781, 0.3010737", \
"-0.02695464, -0.02558843, -0.02249833, -0.01772096, -0.01014136, 0.001239165, 0.01739821, 0.0379521, 0.06475086, 0.09840416, 0.1428529, 0.2022342, 0.2828256", \
"-0.05062189, -0.04903935, -0.04620934, -0.04168928, -0.03407965, -0.02245077, -0.006369787, 0.01427369, 0.04035012, 0.07375869, 0.11756, 0.1766076, 0.2572585", \
"-0.08050764, -0.07948846, -0.07649529, -0.07170032, -0.06394913, -0.05277957, -0.0367691, -0.01596619, 0.01004229, 0.0433074, 0.08712527, 0.1453383, 0.2263615", \
"-0.1189771, -0.1170789, -0.1143634, -0.1095724, -0.1022199, -0.09081064, -0.074521, -0.05421656, -0.02855208, 0.004548969, 0.04804685, 0.1060249, 0.1876701", \
"-0.1667899, -0.1652909, -0.1627187, -0.1584811, -0.1510838, -0.1388476, -0.1232716, -0.1027708, -0.07726567, -0.04410053, -0.001361149, 0.05641937, 0.1363186", \
"-0.2300623, -0.2284801, -0.2259677, -0.2211056, -0.2137843, -0.2026477, -0.1869358, -0.1661288, -0.1406731, -0.1078837, -0.06500874, -0.007536429, 0.07181534", \
"-0.3145903, -0.3136778, -0.3104584, -0.3061864, -0.2981833, -0.2871021, -0.2714595, -0.2514556, -0.2253281, -0.1921802, -0.1501969, -0.09308459, -0.01418645");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("-0.1310014, -0.1328497, -0.1347895, -0.1381462, -0.1430108, -0.1470258, -0.151317, -0.1559941, -0.1583794, -0.1574285, -0.1503763, -0.1341324, -0.1022816", \
"-0.1299577, -0.1309055, -0.1336457, -0.1369095, -0.1407002, -0.145398, -0.1503555, -0.1534114, -0.1562534, -0.155077, -0.1487037, -0.1325252, -0.1003355", \
"-0.1265746, -0.1283128, -0.1300654, -0.1340598, -0.1375904, -0.1428732, -0.1472676, -0.1506139, -0.1536652, -0.1526717, -0.1456905, -0.1300978, -0.09781739", \
"-0.122059, -0.1236968, -0.126187, -0.1290389, -0.1340903, -0.1378429, -0.1424008, -0.1468217, -0.1489638, -0.1481656, -0.1415645, -0.1257864, -0.09317588", \
"-0.1159495, -0.1174513, -0.119733, -0.1232009, -0.1267867, -0.1317357, -0.1361948, -0.1407033, -0.1425376, -0.1419084, -0.1346765, -0.1191705, -0.08652283", \
"-0.1066885, -0.1079966, -0.1099871, -0.1140184, -0.11792, -0.1228803, -0.1268254, -0.131415, -0.1334201, -0.1326567, -0.1263151, -0.1098339, -0.07798167", \
"-0.09509137, -0.09616284, -0.09884489, -0.1024176, -0.1065667, -0.1113464, -0.1155741, -0.1197591, -0.1218627, -0.1206636, -0.114773, -0.09796657, -0.06595616", \
"-0.08145378, -0.08282119, -0.08519712, -0.08825183, -0.09267701, -0.09716489, -0.1014925, -0.105486, -0.1077657, -0.1068121, -0.1000716, -0.08363801, -0.051686", \
"-0.06441276, -0.06555235, -0.06761978, -0.07145896, -0.07569666, -0.07993556, -0.08442229, -0.08887374, -0.09104437, -0.08962333, -0.0828744, -0.06661417, -0.03403737", \
"-0.04271569, -0.04442324, -0.04663696, -0.04983863, -0.05414388, -0.0588475, -0.06356747, -0.06767358, -0.06987127, -0.06820079, -0.06130545, -0.04446367, -0.01120269", \
"-0.01407426, -0.01535804, -0.0175478, -0.0211441, -0.02558893, -0.03041359, -0.03505752, -0.03917658, -0.04103329, -0.03950691, -0.0322816, -0.01524874, 0.01819141", \
"0.02672269, 0.02531464, 0.02317798, 0.01976742, 0.01540105, 0.01040008, 0.005846723, 0.001626001, -0.0004578866, 0.0008532834, 0.00829505, 0.02535081, 0.05923384", \
"0.08653944, 0.08557006, 0.08328463, 0.07981532, 0.07579889, 0.07075819, 0.06561354, 0.06153731, 0.05914168, 0.06068858, 0.06765507, 0.08432931, 0.1180414");
                }
                fall_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("-0.01354353, -0.01535551, -0.01799292, -0.02280819, -0.03010075, -0.04198611, -0.05804222, -0.07884528, -0.105654, -0.1396698, -0.1845759, -0.2448412, -0.325976", \
"-0.0119892, -0.01337374, -0.01640864, -0.02120602, -0.02846801, -0.04030138, -0.05624437, -0.07738269, -0.1038456, -0.1380425, -0.1831543, -0.2425093, -0.3239614", \
"-0.009160919, -0.01051874, -0.0135289, -0.01828616, -0.02593991, -0.03721764, -0.05347463, -0.07426637, -0.101411, -0.1355699, -0.1805116, -0.2396279, -0.3209377", \
"-0.004272391, -0.006014413, -0.008987531, -0.01368949, -0.02126074, -0.03287441, -0.0488685, -0.0697035, -0.09661852, -0.1309542, -0.1759686, -0.2352451, -0.3172227", \
"0.003174143, 0.001475719, -0.001435039, -0.006049103, -0.01396928, -0.02538301, -0.04176933, -0.06273869, -0.08905116, -0.1237244, -0.1679179, -0.2272157, -0.309832", \
"0.01534717, 0.01371692, 0.01041365, 0.005425656, -0.00211575, -0.01377423, -0.0301884, -0.0509972, -0.07748806, -0.1117103, -0.1567501, -0.2160234, -0.2975632", \
"0.03294119, 0.03087524, 0.02811511, 0.02319668, 0.01552255, 0.003549667, -0.01258632, -0.03367249, -0.06029029, -0.09404889, -0.1386011, -0.1981773, -0.279247", \
"0.05667801, 0.05514635, 0.05183228, 0.04742102, 0.03938781, 0.02767885, 0.01126851, -0.00965818, -0.0363746, -0.07006777, -0.1142161, -0.1737997, -0.2554175", \
"0.08679689, 0.08519042, 0.08226125, 0.07756421, 0.06996261, 0.05798035, 0.04152406, 0.02069688, -0.005674916, -0.03955328, -0.08354632, -0.1423736, -0.2225229", \
"0.125709, 0.1238524, 0.121201, 0.1165078, 0.1085177, 0.09649811, 0.08047515, 0.05920784, 0.03301849, -0.0009084564, -0.04476674, -0.1028221, -0.1835933", \
"0.1742197, 0.1727577, 0.1702425, 0.1651405, 0.1578596, 0.1458003, 0.1294596, 0.1087561, 0.08195879, 0.04832846, 0.004719927, -0.05374615, -0.1340995", \
"0.2384849, 0.236935, 0.2338649, 0.2290736, 0.2212391, 0.2096203, 0.193465, 0.1722611, 0.1457403, 0.1126099, 0.06854331, 0.0103643, -0.06932171", \
"0.3243097, 0.3226127, 0.3202482, 0.3152202, 0.3073086, 0.2955241, 0.2792108, 0.2585733, 0.2318536, 0.1981564, 0.1545649, 0.09617622, 0.01636918");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.002568863, 0.002379294, 0.002147104, 0.002009398, 0.002206981, 0.003284368, 0.00453463, 0.006633083");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.009996604, 0.009733136, 0.009565428, 0.009568701, 0.009857603, 0.01092057, 0.01206017, 0.01397109");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.002748432, 0.002558749, 0.002328853, 0.002189961, 0.002380987, 0.003454188, 0.004698459, 0.006795116");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.009676133, 0.009413673, 0.009250555, 0.009257838, 0.009574326, 0.0106434, 0.01178808, 0.01370788");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002017365;
            rise_capacitance : 0.002017363;
            fall_capacitance : 0.002017367;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_16") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.1153203, 0.1151934, 0.1157114, 0.1148938, 0.1153451, 0.1158107, 0.1159625, 0.1162475, 0.1175592, 0.1189991, 0.1254562, 0.1355438, 0.1455831, 0.1494037, 0.1425005, 0.1110521");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.01221207, 0.01204696, 0.01170838, 0.01139134, 0.01139604, 0.012258, 0.01337986, 0.01534955");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.02140257, 0.0211372, 0.02088301, 0.02068523, 0.02081558, 0.02177317, 0.02288314, 0.0247426");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.0124481, 0.01229753, 0.01196807, 0.01165978, 0.01165671, 0.01248602, 0.0135833, 0.01552886");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.02110139, 0.02083073, 0.02059762, 0.02039785, 0.02053012, 0.02149847, 0.02261985, 0.02449115");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1577663;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.2155825, 0.2222241, 0.2388453, 0.2831564, 0.4032455, 0.730362, 1.626075", \
"0.2192924, 0.2259005, 0.2425245, 0.2868232, 0.4069395, 0.7340474, 1.629753", \
"0.2269216, 0.233532, 0.2501544, 0.2944776, 0.4145623, 0.7416986, 1.637401", \
"0.2360454, 0.2426553, 0.25928, 0.3035904, 0.4236888, 0.750891, 1.646564", \
"0.2422491, 0.2488612, 0.2654846, 0.3098102, 0.4298897, 0.7570956, 1.653088", \
"0.2347623, 0.2413742, 0.2579981, 0.3023055, 0.4224075, 0.7495858, 1.64652", \
"0.2185181, 0.2251339, 0.2417591, 0.2860817, 0.4061673, 0.7334046, 1.630819", \
"0.1863612, 0.1929703, 0.2096042, 0.2539236, 0.3740117, 0.7012185, 1.597095");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.148938, 0.1533325, 0.1626459, 0.1818661, 0.2251041, 0.3378204, 0.6460958", \
"0.1536161, 0.1579129, 0.1673033, 0.1864471, 0.2296826, 0.3424085, 0.6506755", \
"0.1659989, 0.1703786, 0.17969, 0.1988283, 0.242128, 0.3547878, 0.6630797", \
"0.1943041, 0.1986787, 0.2079869, 0.2271309, 0.2704288, 0.3830788, 0.6914647", \
"0.2429199, 0.2473054, 0.256614, 0.2757626, 0.3190681, 0.4317475, 0.7402046", \
"0.3234672, 0.327864, 0.3371871, 0.3563441, 0.3996566, 0.5123427, 0.8207877", \
"0.3842731, 0.3886693, 0.3980082, 0.4171777, 0.4604308, 0.5731084, 0.8814307", \
"0.4674372, 0.4718267, 0.481166, 0.500368, 0.543638, 0.656319, 0.9648062");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02133181, 0.02830516, 0.04916957, 0.1101742, 0.2794465, 0.744588, 2.021282", \
"0.0213815, 0.02830512, 0.04916375, 0.1102375, 0.2795976, 0.7446368, 2.021293", \
"0.02138681, 0.02830487, 0.04916501, 0.1102204, 0.2796845, 0.7448751, 2.021367", \
"0.02138285, 0.02830528, 0.04916385, 0.1102015, 0.2796989, 0.7454049, 2.021974", \
"0.02137964, 0.02829665, 0.04916792, 0.1102149, 0.2796976, 0.7454136, 2.023624", \
"0.02138757, 0.02830999, 0.04916962, 0.1102236, 0.2795117, 0.745429, 2.023944", \
"0.02139222, 0.02831242, 0.04917218, 0.1102133, 0.279699, 0.7452061, 2.02298", \
"0.02139995, 0.02832186, 0.0491716, 0.1102029, 0.2796838, 0.7453476, 2.023553");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01397211, 0.01698333, 0.02412355, 0.04211664, 0.09226812, 0.2375115, 0.6420405", \
"0.01398976, 0.01698291, 0.02412182, 0.04211636, 0.09227932, 0.2376828, 0.6421171", \
"0.01398797, 0.01697781, 0.02412336, 0.0421167, 0.09227522, 0.2376616, 0.6423672", \
"0.01399096, 0.01698324, 0.02412512, 0.0421171, 0.09228301, 0.2376502, 0.6424917", \
"0.01399784, 0.0169854, 0.02413669, 0.0421221, 0.09228515, 0.2376832, 0.6425005", \
"0.01403592, 0.01701863, 0.02415398, 0.04213476, 0.09228856, 0.2376333, 0.6425058", \
"0.01406696, 0.01705036, 0.02419002, 0.0421522, 0.09229003, 0.2376494, 0.6425959", \
"0.01411069, 0.0171033, 0.02421628, 0.04218776, 0.09230087, 0.2376208, 0.6422989");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0269567, 0.02702044, 0.02715963, 0.02744316, 0.02778639, 0.02807331, 0.02820556", \
"0.02675427, 0.02679406, 0.02695264, 0.02721689, 0.02756006, 0.02784685, 0.02797902", \
"0.02644753, 0.02650581, 0.02664553, 0.02690984, 0.02726785, 0.02753969, 0.0276719", \
"0.02623485, 0.0262937, 0.02643314, 0.02669787, 0.0270552, 0.02732668, 0.02745884", \
"0.02637436, 0.02643283, 0.0265726, 0.02683716, 0.02719371, 0.02746482, 0.02759683", \
"0.02739988, 0.02745837, 0.02759812, 0.02786271, 0.02821715, 0.02848739, 0.02861986", \
"0.02862967, 0.02868887, 0.02882915, 0.02909421, 0.02943733, 0.02970649, 0.02983866", \
"0.03068742, 0.03074636, 0.03088807, 0.03115272, 0.03149594, 0.03176495, 0.03189679");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03415782, 0.03429592, 0.03454817, 0.03486387, 0.03503558, 0.03517148, 0.03523147", \
"0.03393294, 0.03402963, 0.03432074, 0.03459632, 0.03476785, 0.03490279, 0.03496253", \
"0.03374523, 0.03388099, 0.03413338, 0.03440889, 0.03461066, 0.03471464, 0.03477428", \
"0.03369077, 0.03382609, 0.03407849, 0.03435377, 0.03455374, 0.03465712, 0.03471672", \
"0.03392512, 0.03406022, 0.03431167, 0.03458722, 0.03478554, 0.03488792, 0.03494705", \
"0.03489838, 0.03503329, 0.03528567, 0.03556457, 0.03576059, 0.0358609, 0.0359191", \
"0.03602057, 0.03615318, 0.03640339, 0.03668637, 0.03686257, 0.03696264, 0.0370192", \
"0.03789415, 0.03802356, 0.03826986, 0.03855522, 0.03874173, 0.03884087, 0.03889691");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.192918, 0.1995699, 0.2162192, 0.2605991, 0.3806893, 0.7078066, 1.603421", \
"0.1968775, 0.2035086, 0.220155, 0.2645471, 0.3846299, 0.7117324, 1.607357", \
"0.2056732, 0.2123027, 0.228951, 0.2733215, 0.3934261, 0.7205501, 1.616159", \
"0.2206286, 0.2272584, 0.2439049, 0.2882652, 0.4083731, 0.735556, 1.631148", \
"0.2377154, 0.2443483, 0.2610002, 0.3053266, 0.4254263, 0.752699, 1.648621", \
"0.2491274, 0.2557676, 0.2724143, 0.3167508, 0.4368414, 0.7641018, 1.660637", \
"0.2474301, 0.2540652, 0.270719, 0.3150437, 0.435129, 0.7623475, 1.659277", \
"0.2347608, 0.2414037, 0.2580423, 0.3023685, 0.4224415, 0.7496059, 1.646009");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1787046, 0.1831437, 0.1924786, 0.2116684, 0.2549232, 0.3675229, 0.6757566", \
"0.1826954, 0.1871116, 0.1964523, 0.2156386, 0.2588894, 0.3715057, 0.6797269", \
"0.191779, 0.1961941, 0.2055378, 0.2247186, 0.2679698, 0.3805932, 0.6888367", \
"0.206567, 0.2109813, 0.2203291, 0.2395057, 0.2827563, 0.3953717, 0.7037534", \
"0.2222603, 0.2266774, 0.2360207, 0.2551873, 0.298438, 0.4110654, 0.7194914", \
"0.2299957, 0.2344179, 0.2437612, 0.2629337, 0.3061872, 0.4188064, 0.7271198", \
"0.2237623, 0.2281802, 0.2375263, 0.2567023, 0.2999565, 0.4125789, 0.7208604", \
"0.2028502, 0.207268, 0.21661, 0.2357898, 0.2790429, 0.3916634, 0.6999102");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02128011, 0.02829744, 0.04916015, 0.1101636, 0.2794543, 0.7445885, 2.021282", \
"0.02132066, 0.02829754, 0.04916596, 0.1102131, 0.2795451, 0.7446453, 2.021301", \
"0.02132052, 0.02829621, 0.04918436, 0.1102198, 0.2796755, 0.744809, 2.02139", \
"0.02131938, 0.02829402, 0.04918007, 0.1102202, 0.2796831, 0.7453201, 2.021945", \
"0.02132344, 0.02830548, 0.04918176, 0.110224, 0.279671, 0.7453761, 2.023563", \
"0.02134413, 0.02832048, 0.04919072, 0.1102201, 0.2796014, 0.7453678, 2.023936", \
"0.02136894, 0.02834125, 0.04920351, 0.1102225, 0.2796948, 0.7452661, 2.023939", \
"0.02145086, 0.0283974, 0.04921059, 0.1102275, 0.2796996, 0.7453224, 2.023616");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01421684, 0.01716398, 0.02423478, 0.04218109, 0.09229881, 0.2375114, 0.6420395", \
"0.01422973, 0.01716164, 0.02423839, 0.04218425, 0.0923035, 0.2376243, 0.6421161", \
"0.01422884, 0.01716252, 0.02424401, 0.04218007, 0.09229873, 0.2376662, 0.642451", \
"0.01423055, 0.01716359, 0.02424431, 0.04218432, 0.09229847, 0.2376102, 0.6425407", \
"0.01423472, 0.01716716, 0.02422943, 0.04217763, 0.09230447, 0.2376835, 0.6425387", \
"0.01423925, 0.01717056, 0.02424964, 0.0421826, 0.09230433, 0.2376122, 0.6426409", \
"0.01424411, 0.01717366, 0.02425045, 0.04218605, 0.09230619, 0.237689, 0.6424456", \
"0.014256, 0.01718795, 0.02425944, 0.0421977, 0.09231011, 0.2376415, 0.6424725");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03448403, 0.03455014, 0.03469297, 0.03497995, 0.03532738, 0.03559023, 0.03572241", \
"0.03432909, 0.03438903, 0.03453197, 0.03481829, 0.03516624, 0.03544102, 0.03556128", \
"0.03394666, 0.0340068, 0.03414971, 0.03443578, 0.03478329, 0.03505928, 0.03517927", \
"0.03355015, 0.03361023, 0.03375306, 0.03403836, 0.03438593, 0.03466014, 0.03478089", \
"0.03350618, 0.03356653, 0.03370932, 0.03397879, 0.03432581, 0.0345997, 0.0347212", \
"0.03433314, 0.03439269, 0.03453551, 0.0348038, 0.03514932, 0.03542012, 0.03554279", \
"0.03545607, 0.03551587, 0.03565812, 0.03592427, 0.03626911, 0.03653805, 0.03666292", \
"0.03746223, 0.03752089, 0.03766121, 0.03792509, 0.03826726, 0.03853494, 0.03866366");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03645278, 0.03659208, 0.03684237, 0.03714833, 0.03731796, 0.03741781, 0.03749588", \
"0.0362926, 0.03642642, 0.03667676, 0.03698218, 0.03715178, 0.03727735, 0.03732911", \
"0.0359573, 0.03609115, 0.03634148, 0.0366458, 0.03681546, 0.03694039, 0.03699207", \
"0.03563774, 0.035772, 0.03602208, 0.03632436, 0.03649442, 0.03661808, 0.03666981", \
"0.0356522, 0.0357861, 0.03603656, 0.0363123, 0.036482, 0.03660382, 0.03665519", \
"0.03646151, 0.03659508, 0.03684535, 0.03712161, 0.03729155, 0.03740908, 0.03746044", \
"0.03754567, 0.03767969, 0.03793092, 0.03820742, 0.03837789, 0.03849198, 0.03854287", \
"0.03947753, 0.03961113, 0.03986285, 0.04014125, 0.04031214, 0.04042168, 0.04047305");
                }
            }
        }
    }
}
