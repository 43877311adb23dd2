/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_025C_1v80 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_tt_025C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("constraint_15x15") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
        index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.03650617;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.03590911;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.03712744;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.03707241;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.03589927;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.03961209;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.03341672;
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
            capacitance : 0.002044491;
            rise_capacitance : 0.002044493;
            fall_capacitance : 0.002044489;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("0.2034019, 0.2053941, 0.2084224, 0.2118061, 0.2187299, 0.226949, 0.2360623, 0.2482669, 0.2614049, 0.2672145, 0.2728767, 0.2848033, 0.2931583, 0.2934128, 0.2932468", \
"0.20133, 0.2032854, 0.2062583, 0.2095473, 0.216341, 0.2243455, 0.2344853, 0.2462798, 0.258785, 0.2659131, 0.2711899, 0.2821072, 0.290441, 0.291549, 0.2907518", \
"0.1981442, 0.2000445, 0.2029318, 0.2073072, 0.2126787, 0.2216728, 0.2313831, 0.2425029, 0.2556307, 0.2621776, 0.268634, 0.2791657, 0.2870448, 0.2887486, 0.2870062", \
"0.1931435, 0.1949589, 0.197719, 0.2019017, 0.2082394, 0.216821, 0.2258493, 0.2374141, 0.250762, 0.2564401, 0.262793, 0.2741089, 0.281894, 0.2837039, 0.2822609", \
"0.1857022, 0.1873983, 0.1899749, 0.1938784, 0.2011024, 0.2090658, 0.2185019, 0.2301401, 0.2431165, 0.249292, 0.2551741, 0.2674643, 0.2754483, 0.2768211, 0.2750419", \
"0.1751559, 0.1766839, 0.1803056, 0.183846, 0.1905599, 0.1990474, 0.2086095, 0.2198377, 0.2334012, 0.2396677, 0.2445264, 0.256401, 0.2639623, 0.2653642, 0.2639492", \
"0.1618801, 0.163195, 0.1651923, 0.1696082, 0.1756403, 0.1844725, 0.193766, 0.2055324, 0.218811, 0.2245273, 0.2305685, 0.2427769, 0.2494908, 0.2515608, 0.2495129", \
"0.1457493, 0.1468028, 0.1498774, 0.1538188, 0.1590757, 0.1682596, 0.177095, 0.1891305, 0.2014666, 0.2081032, 0.2138479, 0.2247962, 0.2327266, 0.2344053, 0.2323355", \
"0.1270247, 0.1285888, 0.1313757, 0.1347971, 0.1408676, 0.1497348, 0.1589266, 0.1702541, 0.1831624, 0.1895026, 0.1956021, 0.2065559, 0.2142487, 0.2144105, 0.2129975", \
"0.1184195, 0.1198879, 0.1225555, 0.1257414, 0.1315044, 0.1398529, 0.1498409, 0.1603813, 0.1736658, 0.1792446, 0.1854489, 0.1960083, 0.2027984, 0.2043488, 0.2029172", \
"0.1090672, 0.1104474, 0.1130155, 0.1169223, 0.1224267, 0.1303205, 0.1403571, 0.1512264, 0.1628436, 0.1687845, 0.1751373, 0.1852355, 0.1925597, 0.1936515, 0.1918977", \
"0.08932633, 0.09058527, 0.09305455, 0.09680814, 0.101979, 0.1103467, 0.119971, 0.1299159, 0.1421682, 0.1481254, 0.1538461, 0.1633896, 0.1700571, 0.169618, 0.1687197", \
"0.06562356, 0.06756182, 0.06945569, 0.07267542, 0.077933, 0.08571011, 0.09516113, 0.1053381, 0.1172627, 0.1226019, 0.1275818, 0.1372044, 0.1429428, 0.1429292, 0.1415958", \
"0.05217019, 0.05347773, 0.05545102, 0.05883445, 0.0639775, 0.07126714, 0.08068411, 0.09088426, 0.1017578, 0.107229, 0.1128035, 0.1212374, 0.1268784, 0.1274989, 0.1254491", \
"0.03657655, 0.03754201, 0.03967899, 0.04245371, 0.04757093, 0.05489043, 0.06364281, 0.07386856, 0.08461864, 0.08967173, 0.09434523, 0.1034861, 0.108939, 0.1087193, 0.1061097");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("0.03290078, 0.0348638, 0.03772381, 0.04241594, 0.05061501, 0.06261747, 0.08096971, 0.1076072, 0.1422126, 0.1641215, 0.1866591, 0.2421032, 0.3147972, 0.3580704, 0.4067775", \
"0.03115187, 0.03310276, 0.03594808, 0.04061361, 0.04878789, 0.06073631, 0.0796652, 0.1061969, 0.14057, 0.1614263, 0.1845749, 0.2403995, 0.3121892, 0.3564613, 0.4046374", \
"0.02846687, 0.0301152, 0.03293407, 0.03785793, 0.04538106, 0.05754542, 0.07633076, 0.1033158, 0.137251, 0.1577692, 0.1814178, 0.2372572, 0.3089819, 0.3524196, 0.401428", \
"0.02356355, 0.02547374, 0.02824785, 0.03311511, 0.04086599, 0.0532372, 0.07184937, 0.0984941, 0.1325611, 0.153486, 0.1765741, 0.2330447, 0.3041145, 0.3479414, 0.3975198", \
"0.01594254, 0.01751148, 0.02051907, 0.02530319, 0.03292583, 0.04511033, 0.06443284, 0.0905415, 0.1252264, 0.1454474, 0.1685678, 0.2247908, 0.296666, 0.3402842, 0.3896879", \
"0.003382356, 0.005183892, 0.008108211, 0.0130925, 0.02086823, 0.03314097, 0.05171451, 0.07891482, 0.1130442, 0.1340359, 0.1568666, 0.2130257, 0.2843489, 0.3284503, 0.3766838", \
"-0.01581241, -0.01409045, -0.01094036, -0.006090236, 0.001830878, 0.01415399, 0.03294553, 0.05956002, 0.09430461, 0.1148001, 0.1377697, 0.1934832, 0.2648421, 0.308126, 0.3573728", \
"-0.04463393, -0.04299529, -0.03993355, -0.03520447, -0.02744471, -0.01463602, 0.004047814, 0.03079712, 0.06544942, 0.08604439, 0.109773, 0.1648514, 0.2370082, 0.2798111, 0.3285575", \
"-0.08364393, -0.08204212, -0.07936438, -0.07421919, -0.06679488, -0.05427795, -0.03523914, -0.008241594, 0.02597783, 0.04648681, 0.06984746, 0.1259484, 0.1972618, 0.2398974, 0.2884107", \
"-0.1070382, -0.1054162, -0.1026856, -0.09824325, -0.0897706, -0.07737257, -0.05890863, -0.03180245, 0.002258951, 0.0228069, 0.04587146, 0.1013879, 0.1727183, 0.2149321, 0.2649225", \
"-0.134012, -0.1323353, -0.129491, -0.1239307, -0.1168951, -0.1039691, -0.08486761, -0.05822748, -0.02411629, -0.003839083, 0.01947837, 0.07493747, 0.1450136, 0.1887033, 0.2359573", \
"-0.1967395, -0.1947671, -0.1919416, -0.1869901, -0.1787065, -0.1669919, -0.147437, -0.120981, -0.08725136, -0.06679969, -0.04374638, 0.01127202, 0.08150176, 0.1241282, 0.1724326", \
"-0.2752439, -0.2733162, -0.2709139, -0.2657392, -0.2583686, -0.2459967, -0.2269891, -0.2005649, -0.1654166, -0.1462143, -0.1232332, -0.06840479, 0.001299961, 0.04296399, 0.09094438", \
"-0.3223858, -0.3200637, -0.317121, -0.3124721, -0.3051805, -0.2928634, -0.273776, -0.2474248, -0.2131601, -0.1930738, -0.1703079, -0.1151095, -0.04612863, -0.004290799, 0.04348714", \
"-0.3750889, -0.3731311, -0.3703587, -0.3654724, -0.3582498, -0.3459336, -0.3265821, -0.3009426, -0.2661367, -0.24648, -0.2233577, -0.1688243, -0.09973201, -0.05812787, -0.01041439");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("-0.194116, -0.1960339, -0.1977652, -0.2021616, -0.208825, -0.2166518, -0.2279012, -0.2394517, -0.2516119, -0.2585046, -0.2634937, -0.2769499, -0.2847683, -0.2854878, -0.2841718", \
"-0.1919766, -0.1938577, -0.1967177, -0.1998354, -0.2063687, -0.2152765, -0.224905, -0.237414, -0.2489414, -0.2554107, -0.2617647, -0.2742243, -0.2820257, -0.2836029, -0.2816558", \
"-0.1886884, -0.1905144, -0.1932887, -0.1974928, -0.2038633, -0.2125141, -0.2217131, -0.2335602, -0.2457102, -0.2533615, -0.2591448, -0.271238, -0.2785911, -0.2807704, -0.2778781", \
"-0.1835321, -0.1852733, -0.1879205, -0.1919318, -0.1980092, -0.2075262, -0.2174442, -0.2283548, -0.2407249, -0.2475269, -0.2541653, -0.2661132, -0.273382, -0.2756771, -0.2730842", \
"-0.1758546, -0.1774765, -0.1811946, -0.1849481, -0.190636, -0.1995644, -0.2099196, -0.2209037, -0.2346046, -0.2402312, -0.2473869, -0.2593653, -0.2668477, -0.2671004, -0.2657914", \
"-0.1662255, -0.1676885, -0.1699123, -0.1746019, -0.1797349, -0.1892322, -0.1982831, -0.2103323, -0.2229181, -0.2303828, -0.2365599, -0.2481451, -0.2566831, -0.2571516, -0.2564592", \
"-0.1511293, -0.1523699, -0.1556215, -0.1598876, -0.1656918, -0.1741808, -0.1845063, -0.1956185, -0.2079193, -0.2158645, -0.2223297, -0.2330692, -0.2405515, -0.243178, -0.2418868", \
"-0.1327244, -0.1336944, -0.136642, -0.1403907, -0.1468791, -0.1556708, -0.1655685, -0.1768408, -0.1909142, -0.1969468, -0.2030326, -0.2146751, -0.2234772, -0.2240359, -0.2225444", \
"-0.1101833, -0.1124565, -0.1151023, -0.1191339, -0.1248952, -0.1341617, -0.1444996, -0.1559111, -0.1686348, -0.1752991, -0.1816833, -0.1931209, -0.1996693, -0.2017642, -0.1997597", \
"-0.09789295, -0.09924986, -0.1026151, -0.1064324, -0.1127313, -0.1214834, -0.131696, -0.1432197, -0.1562099, -0.1620563, -0.168464, -0.1792466, -0.1877393, -0.1876095, -0.187243", \
"-0.08419938, -0.08545421, -0.0887646, -0.09239296, -0.09843391, -0.1076832, -0.1179006, -0.1297212, -0.1420222, -0.1481866, -0.154674, -0.1662222, -0.1734308, -0.1743948, -0.1724969", \
"-0.05021333, -0.05241382, -0.05463971, -0.05858601, -0.06491412, -0.07423254, -0.08452694, -0.09600364, -0.1087309, -0.1147082, -0.1217326, -0.1321668, -0.1393413, -0.1401281, -0.1383467", \
"-0.005411741, -0.007146812, -0.009773018, -0.01358137, -0.01991989, -0.02885107, -0.03944253, -0.05138782, -0.06447023, -0.07092859, -0.07728997, -0.08830045, -0.09466964, -0.09531088, -0.09394711", \
"0.02322678, 0.02135964, 0.01893605, 0.01486974, 0.008882299, -0.000137065, -0.01044982, -0.02263889, -0.03566862, -0.04236555, -0.04846467, -0.05969069, -0.06736364, -0.06780976, -0.06600762", \
"0.05665616, 0.05503345, 0.0528086, 0.04876721, 0.04263634, 0.03420413, 0.02341937, 0.01132011, -0.001697528, -0.008413347, -0.0147631, -0.02644865, -0.03387568, -0.03493305, -0.03306996");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("-0.02455457, -0.0264479, -0.02948493, -0.03430828, -0.04197562, -0.05454071, -0.07304941, -0.1004236, -0.134159, -0.1554833, -0.1791759, -0.2364525, -0.3076848, -0.3515919, -0.4011909", \
"-0.02302274, -0.02462362, -0.02764809, -0.03244692, -0.0403874, -0.05260473, -0.07169431, -0.09824852, -0.1324743, -0.154482, -0.1779976, -0.2335934, -0.3064823, -0.349966, -0.3990381", \
"-0.01996135, -0.02182581, -0.0245412, -0.02960159, -0.03719412, -0.04964655, -0.06828301, -0.09529703, -0.1299072, -0.1507737, -0.1747957, -0.2315534, -0.3032494, -0.3458987, -0.3958095", \
"-0.01491226, -0.01675278, -0.01971409, -0.02472271, -0.03254788, -0.04489605, -0.06368503, -0.09036842, -0.1251298, -0.1464128, -0.169884, -0.2261419, -0.2983432, -0.3413817, -0.3918722", \
"-0.006774067, -0.008569077, -0.01177126, -0.01670413, -0.02472386, -0.03723366, -0.05609135, -0.08300689, -0.1176622, -0.1382561, -0.1617743, -0.2189647, -0.2908356, -0.3336654, -0.383996", \
"0.005826531, 0.003785413, 0.0006517239, -0.004179686, -0.01237491, -0.02499535, -0.04418037, -0.0711561, -0.1061413, -0.1266653, -0.1499163, -0.2058999, -0.2784289, -0.3217418, -0.3709247", \
"0.02488396, 0.02322705, 0.02017685, 0.01514429, 0.007104966, -0.005599873, -0.02505396, -0.05227079, -0.0871293, -0.1071571, -0.1305811, -0.1873748, -0.2587859, -0.3029925, -0.3515115", \
"0.05372929, 0.05179891, 0.04882639, 0.04387264, 0.03594377, 0.023428, 0.003984733, -0.0234736, -0.058335, -0.07899506, -0.1022227, -0.1584847, -0.2307453, -0.2727598, -0.3225412", \
"0.0929801, 0.09143404, 0.08884194, 0.0838278, 0.07578648, 0.06270684, 0.04317374, 0.01576126, -0.01904585, -0.03970296, -0.06290549, -0.1191897, -0.1906854, -0.2325325, -0.2821593", \
"0.117014, 0.1154478, 0.1119597, 0.1067835, 0.09934854, 0.08633449, 0.06685552, 0.03974856, 0.00449269, -0.01625926, -0.0395174, -0.0950653, -0.1659287, -0.2092485, -0.2585112", \
"0.1438798, 0.1413525, 0.1385795, 0.1340482, 0.1262599, 0.1135886, 0.09387376, 0.06617012, 0.0312789, 0.0104637, -0.0127791, -0.06831893, -0.1397241, -0.1808623, -0.2315516", \
"0.2064398, 0.2045093, 0.201748, 0.1968948, 0.1887615, 0.1761335, 0.1568884, 0.1296594, 0.09521195, 0.07441841, 0.05066618, -0.005078779, -0.07567008, -0.1177052, -0.1664736", \
"0.2860624, 0.2848503, 0.2818267, 0.2767393, 0.2688065, 0.255917, 0.2371805, 0.2096505, 0.1750241, 0.1545129, 0.131024, 0.07514589, 0.004246019, -0.03813298, -0.08629269", \
"0.3339258, 0.3324103, 0.3295246, 0.3241824, 0.3162271, 0.3040882, 0.2844508, 0.2576285, 0.2220982, 0.2013812, 0.1779785, 0.1225028, 0.05214051, 0.009494534, -0.03850932", \
"0.3874718, 0.3864333, 0.382824, 0.3780142, 0.3700043, 0.3578536, 0.3387539, 0.3115627, 0.2762263, 0.2558237, 0.2319495, 0.1770237, 0.1056609, 0.06379222, 0.0154109");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.00230606, 0.002166037, 0.001965711, 0.001773614, 0.001709925, 0.001944391, 0.002898305");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.008669004, 0.008451725, 0.008256363, 0.00814805, 0.008149844, 0.008421847, 0.009317492");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002469937, 0.002329182, 0.002129233, 0.001937023, 0.001863916, 0.002092828, 0.003042443");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.008401897, 0.008185114, 0.007992041, 0.007887703, 0.007912367, 0.00819021, 0.009089206");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001982784;
            rise_capacitance : 0.001982777;
            fall_capacitance : 0.001982791;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.1787109, 0.178226, 0.1774638, 0.1777641, 0.1775272, 0.1783657, 0.1834473, 0.1957324, 0.2182773, 0.251123, 0.2880437, 0.3269564, 0.3605957");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01064907, 0.01054268, 0.01032079, 0.009977793, 0.009738827, 0.009809376, 0.01060873");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01832556, 0.01814092, 0.01791887, 0.01769342, 0.01752131, 0.01765763, 0.01845875");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01079399, 0.01069373, 0.01047207, 0.01014318, 0.009908567, 0.009967024, 0.01074563");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01805029, 0.01785865, 0.01766301, 0.01742829, 0.0172564, 0.01740115, 0.01821634");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1413798;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3104975, 0.3177553, 0.3347692, 0.3767738, 0.4844885, 0.7637948, 1.492309", \
"0.3149537, 0.3221732, 0.339184, 0.381197, 0.488926, 0.7682277, 1.49673", \
"0.3252165, 0.3324331, 0.3494493, 0.3914625, 0.4991938, 0.7785396, 1.507024", \
"0.3439843, 0.3512023, 0.368217, 0.4102338, 0.5179559, 0.7973455, 1.525844", \
"0.3683572, 0.3755791, 0.392588, 0.4345916, 0.5423338, 0.82167, 1.550476", \
"0.3929813, 0.400207, 0.4172227, 0.4592319, 0.566948, 0.8463192, 1.575817", \
"0.4008728, 0.408089, 0.4251027, 0.4671175, 0.5748461, 0.8542383, 1.583719");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2110235, 0.2162079, 0.2271106, 0.2495465, 0.298597, 0.4206928, 0.7385356", \
"0.2158016, 0.2209639, 0.2318657, 0.2542967, 0.303349, 0.4254493, 0.7432973", \
"0.2288443, 0.2340068, 0.2449124, 0.2671799, 0.316234, 0.4383535, 0.7561987", \
"0.2606112, 0.265772, 0.2766775, 0.2989458, 0.3480019, 0.4701072, 0.788117", \
"0.3231287, 0.3282917, 0.3391981, 0.3614658, 0.4105213, 0.5326329, 0.85067", \
"0.4251208, 0.4302887, 0.4412041, 0.4634837, 0.5125447, 0.6346478, 0.9527332", \
"0.5924345, 0.597598, 0.6085214, 0.6308442, 0.6799282, 0.801933, 1.119966");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02569657, 0.03314885, 0.05356854, 0.1101662, 0.2612087, 0.6577175, 1.695427", \
"0.02575635, 0.03316407, 0.05355465, 0.110218, 0.2613235, 0.6577499, 1.695449", \
"0.02575569, 0.03315467, 0.05355875, 0.1102214, 0.2613904, 0.6580867, 1.695582", \
"0.02573374, 0.03315066, 0.05357147, 0.1102176, 0.2614487, 0.6581663, 1.696271", \
"0.02573737, 0.03316403, 0.05357263, 0.1102238, 0.2613764, 0.658261, 1.697268", \
"0.02575783, 0.0331707, 0.0535735, 0.1102217, 0.2614073, 0.6581895, 1.697663", \
"0.0257645, 0.0331705, 0.05357534, 0.1102253, 0.2614499, 0.6581852, 1.696872");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01751262, 0.02124945, 0.03009061, 0.05179071, 0.1092348, 0.2664923, 0.6840785", \
"0.0175364, 0.02125003, 0.03010217, 0.05178384, 0.1092348, 0.2666978, 0.6841471", \
"0.01753574, 0.02125096, 0.03009204, 0.0517981, 0.1092384, 0.2667539, 0.6844659", \
"0.01753696, 0.02125203, 0.03009862, 0.05179852, 0.1092208, 0.2667685, 0.6850969", \
"0.01754323, 0.02124862, 0.03010701, 0.05179949, 0.1092213, 0.2667628, 0.6849703", \
"0.01757022, 0.02128435, 0.03012912, 0.05180571, 0.1092242, 0.2667285, 0.6850212", \
"0.01763418, 0.02133493, 0.03018126, 0.05186478, 0.1092695, 0.2667645, 0.6846503");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02319723, 0.02326298, 0.02338974, 0.0236228, 0.02387921, 0.02409317, 0.02420352", \
"0.0230501, 0.0231121, 0.02323892, 0.02347174, 0.02372815, 0.02394198, 0.02405231", \
"0.02282565, 0.02288774, 0.02301429, 0.02322527, 0.0234816, 0.02369543, 0.02380576", \
"0.02257159, 0.02263363, 0.02276051, 0.02297127, 0.02322765, 0.02344137, 0.02355148", \
"0.02245155, 0.02251347, 0.0226403, 0.02285121, 0.02310775, 0.02332041, 0.0234305", \
"0.02263944, 0.02270136, 0.02282844, 0.02303962, 0.02329593, 0.02350707, 0.02361654", \
"0.02356183, 0.0236239, 0.02375159, 0.02396348, 0.02422002, 0.02441637, 0.02452439");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02927165, 0.02938959, 0.02959786, 0.0298779, 0.03002784, 0.03013405, 0.03020399", \
"0.02905584, 0.02917172, 0.02937995, 0.02965956, 0.02980942, 0.02991548, 0.02998583", \
"0.02889597, 0.02901229, 0.02922012, 0.02945474, 0.02960443, 0.02970977, 0.02978125", \
"0.02875112, 0.02886723, 0.02907522, 0.02930976, 0.02945978, 0.02956364, 0.02963643", \
"0.02871181, 0.0288278, 0.02903537, 0.02926948, 0.02941993, 0.0295214, 0.02959492", \
"0.0289116, 0.02902772, 0.02923649, 0.02947146, 0.02962304, 0.02972074, 0.02978885", \
"0.02974754, 0.02986064, 0.03006694, 0.03030575, 0.0304643, 0.03053315, 0.03059115");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2839691, 0.2912536, 0.3083136, 0.3503418, 0.458153, 0.7375044, 1.466011", \
"0.2886366, 0.2958915, 0.3129521, 0.3550697, 0.4628132, 0.7421468, 1.470651", \
"0.2991751, 0.3064308, 0.3234899, 0.3656032, 0.4733487, 0.7527418, 1.481198", \
"0.3219498, 0.3292028, 0.3462657, 0.3883702, 0.496104, 0.7755013, 1.504013", \
"0.3581376, 0.365394, 0.3824588, 0.4244862, 0.5322193, 0.8116372, 1.540864", \
"0.4048408, 0.4120976, 0.4291643, 0.4711996, 0.5789142, 0.8582917, 1.588392", \
"0.4534398, 0.4606922, 0.4777463, 0.5197725, 0.6274919, 0.9068988, 1.636456");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2593076, 0.2645464, 0.2754996, 0.297811, 0.3469007, 0.4688781, 0.7866539", \
"0.2639596, 0.269175, 0.2801182, 0.3024475, 0.3515243, 0.4735131, 0.7912804", \
"0.2747374, 0.2799474, 0.2908944, 0.3132201, 0.3623011, 0.4842761, 0.8020833", \
"0.2980821, 0.3032936, 0.31424, 0.3365658, 0.38564, 0.5076352, 0.82555", \
"0.3336453, 0.3388624, 0.3498113, 0.3721252, 0.421201, 0.543181, 0.8611533", \
"0.3781191, 0.3833337, 0.3942814, 0.4165997, 0.4656756, 0.587648, 0.9056379", \
"0.4188251, 0.4240257, 0.4349709, 0.4572857, 0.5063634, 0.6283356, 0.946218");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02572657, 0.03321265, 0.05363932, 0.1101848, 0.2612112, 0.6577155, 1.695428", \
"0.02578261, 0.03321643, 0.05363938, 0.1102427, 0.2613496, 0.6577733, 1.695439", \
"0.02578146, 0.03321653, 0.05362602, 0.1102426, 0.2613353, 0.6580935, 1.695531", \
"0.0257829, 0.03321112, 0.05363884, 0.1102423, 0.2613899, 0.6583136, 1.69627", \
"0.02576415, 0.03322267, 0.05364562, 0.1102427, 0.2613708, 0.6583772, 1.697142", \
"0.02578178, 0.03322839, 0.05365028, 0.1102373, 0.2614179, 0.6582444, 1.697657", \
"0.02581905, 0.03326108, 0.05365331, 0.1102455, 0.261367, 0.6580927, 1.697514");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01782385, 0.02148376, 0.03025608, 0.05187779, 0.1092671, 0.2664988, 0.6840814", \
"0.01782966, 0.02148673, 0.03025106, 0.05188838, 0.1092541, 0.2666626, 0.6841662", \
"0.0178296, 0.02148342, 0.03024611, 0.0518819, 0.1092564, 0.2667558, 0.6845965", \
"0.01783, 0.02148699, 0.0302501, 0.05189126, 0.1092698, 0.2667735, 0.6849338", \
"0.01784135, 0.02149555, 0.03026093, 0.05189293, 0.1092696, 0.2666864, 0.6851228", \
"0.01784306, 0.02149591, 0.03025849, 0.05189302, 0.1092704, 0.2667675, 0.6851244", \
"0.01784954, 0.02149815, 0.03026791, 0.05189413, 0.1092702, 0.266772, 0.6845281");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02989664, 0.02996385, 0.03009168, 0.03030531, 0.03058431, 0.03079665, 0.030902", \
"0.02980025, 0.0298628, 0.02999001, 0.03022357, 0.03048274, 0.03069449, 0.03079999", \
"0.02956688, 0.02962933, 0.02975711, 0.02999032, 0.03024922, 0.03046098, 0.03056658", \
"0.02914991, 0.0292122, 0.02934064, 0.02957279, 0.02983124, 0.03004296, 0.03014852", \
"0.02884768, 0.02891041, 0.02903817, 0.02925133, 0.02950994, 0.02972031, 0.02982586", \
"0.02884754, 0.02890966, 0.02903733, 0.02924979, 0.02950775, 0.02971611, 0.02982205", \
"0.02957544, 0.02963792, 0.02976585, 0.02997794, 0.03023502, 0.03043953, 0.03054493");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03136377, 0.03148332, 0.03169045, 0.03192466, 0.03211147, 0.03220955, 0.03226349", \
"0.03126034, 0.03137555, 0.03158285, 0.03185256, 0.03200361, 0.03210152, 0.03215521", \
"0.03103939, 0.0311546, 0.03136211, 0.03163072, 0.03178149, 0.03187887, 0.03193253", \
"0.03069956, 0.0308151, 0.03102203, 0.03128933, 0.03144027, 0.03153681, 0.03159028", \
"0.03048835, 0.03060382, 0.03081119, 0.03104533, 0.03119641, 0.03129175, 0.03134445", \
"0.03053052, 0.0306462, 0.03085327, 0.03108784, 0.03123901, 0.03133155, 0.03138318", \
"0.03125532, 0.03137092, 0.03157908, 0.03181447, 0.03196579, 0.03205311, 0.03210306");
                }
            }
        }
    }
}
