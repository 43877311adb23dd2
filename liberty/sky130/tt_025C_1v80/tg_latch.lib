/* written by piqrit characterize --cell tg_latch --corner tt_025C_1v80 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_tt_025C_1v80") {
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
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.5524629;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.4171732;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.7268743;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.9164057;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.2430195;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.9441458;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.06715879;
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
            capacitance : 0.001373367;
            rise_capacitance : 0.00137337;
            fall_capacitance : 0.001373363;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("0.06051043, 0.06202896, 0.06513697, 0.06942866, 0.07517339, 0.08405801, 0.09681278, 0.1119831, 0.1307016, 0.1410721, 0.1519258, 0.176289, 0.2023654, 0.2152231, 0.2282845", \
"0.06180344, 0.06333902, 0.06647972, 0.07026748, 0.07661895, 0.08558675, 0.09782442, 0.1130543, 0.1310445, 0.1413646, 0.1530316, 0.1768056, 0.2026418, 0.2161116, 0.2291019", \
"0.06403918, 0.06560312, 0.06825285, 0.07265051, 0.07910501, 0.08761715, 0.09999366, 0.1146812, 0.1327226, 0.1430496, 0.1538147, 0.1778628, 0.2034089, 0.2166875, 0.2294523", \
"0.06746207, 0.06906926, 0.07234139, 0.0762968, 0.08232582, 0.09161812, 0.1036194, 0.117846, 0.1360499, 0.1456045, 0.1563503, 0.179737, 0.2055985, 0.218732, 0.2313329", \
"0.07635792, 0.07806083, 0.08093224, 0.08451843, 0.09024655, 0.0980831, 0.1091774, 0.1230347, 0.1399309, 0.1503377, 0.1602036, 0.1828527, 0.2082355, 0.221051, 0.2341894", \
"0.09297413, 0.09484174, 0.09738334, 0.1007183, 0.1063384, 0.1135804, 0.1221617, 0.133203, 0.1466429, 0.1562549, 0.1660523, 0.1884102, 0.2132778, 0.2265564, 0.2394413", \
"0.1200757, 0.1215771, 0.1232255, 0.1270418, 0.1314527, 0.1376101, 0.1444618, 0.1529161, 0.1632953, 0.1688706, 0.1768894, 0.1962725, 0.2209374, 0.2337217, 0.2469762", \
"0.1616748, 0.1628107, 0.1641836, 0.1673252, 0.1705181, 0.1742309, 0.178613, 0.1836371, 0.1900448, 0.194228, 0.1997263, 0.215131, 0.2348064, 0.2462826, 0.258946", \
"0.2249124, 0.2256308, 0.2267029, 0.2283422, 0.2293628, 0.2302285, 0.2309522, 0.2302778, 0.2311872, 0.2322496, 0.2354163, 0.2471937, 0.265924, 0.2778372, 0.2912271", \
"0.2681989, 0.2682609, 0.2695461, 0.2698698, 0.2695697, 0.2682829, 0.2658976, 0.2627268, 0.2588799, 0.2589076, 0.2604599, 0.2692337, 0.2865811, 0.2986408, 0.3133683", \
"0.3216321, 0.3217816, 0.3215533, 0.3211945, 0.3193183, 0.315483, 0.3104124, 0.3018117, 0.2940317, 0.291716, 0.2907819, 0.2967341, 0.3133576, 0.3256628, 0.3419447", \
"0.4682293, 0.4674724, 0.4657827, 0.4629332, 0.4566882, 0.4464366, 0.4311358, 0.4122077, 0.3921198, 0.383019, 0.3770836, 0.3742989, 0.3878721, 0.4015254, 0.4212396", \
"0.692084, 0.6897799, 0.6856216, 0.6786334, 0.6659459, 0.6453468, 0.6167093, 0.5807507, 0.5415004, 0.5244391, 0.5099753, 0.4956513, 0.5044761, 0.5204168, 0.5464998", \
"0.8437292, 0.8402632, 0.8346422, 0.8257385, 0.8079557, 0.7802376, 0.7431663, 0.6958341, 0.643395, 0.6197431, 0.6005851, 0.5783803, 0.5852618, 0.6034812, 0.6344942", \
"1.031979, 1.026982, 1.019438, 1.006264, 0.9844896, 0.9475539, 0.8986692, 0.8375866, 0.7701343, 0.7385585, 0.7123131, 0.6809162, 0.6853057, 0.7064544, 0.7442282");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("0.09236712, 0.09426489, 0.09741263, 0.1019762, 0.1088446, 0.1192942, 0.1347152, 0.1560091, 0.1826471, 0.1981968, 0.2153077, 0.2555024, 0.3047964, 0.3337868, 0.3640933", \
"0.09083876, 0.0927253, 0.09585834, 0.1003965, 0.1072268, 0.1176079, 0.1329178, 0.154008, 0.1810527, 0.1963892, 0.2141241, 0.2548035, 0.3034378, 0.3319824, 0.3626473", \
"0.08875612, 0.09062959, 0.09374482, 0.09825282, 0.1056092, 0.1159316, 0.1311298, 0.1520032, 0.178629, 0.1944825, 0.2118759, 0.2526542, 0.3013975, 0.3292742, 0.3609375", \
"0.08631782, 0.08873182, 0.09127709, 0.09632782, 0.1030701, 0.1139182, 0.1289889, 0.1503013, 0.1764714, 0.1919649, 0.2097991, 0.2493699, 0.2989956, 0.3275524, 0.3583526", \
"0.08660821, 0.08848351, 0.09103764, 0.09554334, 0.1029066, 0.1131709, 0.1282061, 0.148637, 0.17506, 0.1901586, 0.2074637, 0.246537, 0.2953052, 0.3241177, 0.3553413", \
"0.1026151, 0.1040513, 0.1062182, 0.1098359, 0.1151704, 0.1233968, 0.1335519, 0.1490787, 0.1750767, 0.1897519, 0.2064757, 0.2448494, 0.2938195, 0.321205, 0.3525397", \
"0.1295021, 0.1311422, 0.1329858, 0.1364339, 0.1411334, 0.1482689, 0.1559804, 0.1643064, 0.1783668, 0.1899027, 0.2058569, 0.2441445, 0.2926792, 0.31977, 0.350884", \
"0.1720597, 0.1733173, 0.1748654, 0.1775533, 0.1809857, 0.1863848, 0.190843, 0.1931013, 0.198357, 0.2033666, 0.2108769, 0.2432224, 0.2908836, 0.3186122, 0.3507155", \
"0.2362925, 0.2371123, 0.238333, 0.2401622, 0.2413646, 0.2439984, 0.242992, 0.2381403, 0.2333753, 0.2305992, 0.2322134, 0.2511657, 0.2897868, 0.3183929, 0.3497485", \
"0.279169, 0.2801211, 0.2807263, 0.2820213, 0.2818594, 0.2823806, 0.2780622, 0.2665308, 0.2525378, 0.2447108, 0.2420405, 0.2577599, 0.2962793, 0.321732, 0.3511824", \
"0.3313552, 0.3315693, 0.3323078, 0.3320559, 0.3311503, 0.3282302, 0.3189926, 0.2980478, 0.2698825, 0.2554146, 0.2481317, 0.2613908, 0.302126, 0.3295534, 0.3625876", \
"0.4737406, 0.4729994, 0.4718539, 0.4689954, 0.4626354, 0.4515211, 0.4262259, 0.37632, 0.3129055, 0.2829433, 0.2662774, 0.2704772, 0.3101199, 0.3408582, 0.3826405", \
"0.6895585, 0.6872172, 0.6836606, 0.675867, 0.6615116, 0.6375178, 0.587618, 0.4974164, 0.3836886, 0.3343588, 0.3042739, 0.2952017, 0.3324691, 0.3671137, 0.4151243", \
"0.8359623, 0.832436, 0.8274757, 0.8160886, 0.7963505, 0.7639295, 0.6979165, 0.5793753, 0.4335093, 0.3717161, 0.3329078, 0.3143504, 0.351638, 0.3899256, 0.4437733", \
"1.017195, 1.012112, 1.004433, 0.9901317, 0.9634358, 0.9201708, 0.8335838, 0.6819792, 0.4968773, 0.4181595, 0.3691967, 0.3406217, 0.3788189, 0.4219501, 0.4846881");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("-0.04539153, -0.04730096, -0.05021047, -0.05420122, -0.06061052, -0.06944076, -0.08002708, -0.09370188, -0.1086638, -0.1174159, -0.1262857, -0.1452426, -0.16386, -0.172091, -0.1795086", \
"-0.04708786, -0.04902321, -0.0519725, -0.05601812, -0.0625108, -0.07086412, -0.08217671, -0.09534056, -0.1104127, -0.1192261, -0.1281577, -0.1472491, -0.1660491, -0.174406, -0.1828769", \
"-0.05020818, -0.05218762, -0.05520383, -0.05934353, -0.06540748, -0.07392503, -0.08481814, -0.09817635, -0.113459, -0.1215645, -0.130551, -0.149752, -0.1693668, -0.1786867, -0.1866294", \
"-0.05500347, -0.05650351, -0.05961259, -0.0633208, -0.06955598, -0.07830754, -0.08885268, -0.1018054, -0.1165433, -0.1255389, -0.1337384, -0.1535553, -0.1733705, -0.1828343, -0.1918647", \
"-0.06077758, -0.06291115, -0.06559116, -0.07004502, -0.07596151, -0.08382795, -0.09472794, -0.1066546, -0.1216453, -0.1299178, -0.1381419, -0.1579752, -0.1777398, -0.1879648, -0.1971096", \
"-0.06924117, -0.07091777, -0.07375932, -0.07786705, -0.08348632, -0.09110339, -0.1017856, -0.113369, -0.1278418, -0.1361704, -0.1443943, -0.1635925, -0.1836976, -0.1937985, -0.2037333", \
"-0.07901181, -0.08081866, -0.08324839, -0.08701224, -0.09235286, -0.09974049, -0.1095127, -0.1214022, -0.1351965, -0.1434667, -0.1515214, -0.1712869, -0.1913637, -0.2018979, -0.2124696", \
"-0.08923664, -0.09120324, -0.09317018, -0.09724445, -0.1022941, -0.1094461, -0.1189491, -0.130317, -0.1439839, -0.1520338, -0.1601726, -0.179324, -0.2004376, -0.2109256, -0.2215665", \
"-0.1000986, -0.1022772, -0.1044435, -0.1074034, -0.1121064, -0.1189607, -0.1280707, -0.1395112, -0.1536469, -0.1611927, -0.1696249, -0.1884002, -0.209308, -0.2205712, -0.2323667", \
"-0.1057651, -0.1072796, -0.1095638, -0.1126718, -0.1175973, -0.1238715, -0.1332015, -0.1446808, -0.1585016, -0.1662039, -0.1741113, -0.1932147, -0.2142255, -0.2260273, -0.2375711", \
"-0.1113044, -0.1129171, -0.1153491, -0.1186453, -0.1229509, -0.1294882, -0.1381517, -0.1501687, -0.1636126, -0.1708736, -0.1793252, -0.1979485, -0.2194669, -0.2316081, -0.2436285", \
"-0.1215168, -0.1228769, -0.1251818, -0.1284478, -0.1327749, -0.1389429, -0.147648, -0.1587284, -0.1730129, -0.1804434, -0.1887409, -0.2079381, -0.2305847, -0.2437948, -0.2559944", \
"-0.128964, -0.1306168, -0.1320983, -0.1353707, -0.1398142, -0.1455738, -0.1538657, -0.1653705, -0.1797714, -0.1884147, -0.1966482, -0.2175482, -0.2414728, -0.2552431, -0.2702714", \
"-0.1302708, -0.1321356, -0.1345513, -0.1367061, -0.1408807, -0.1471902, -0.1553178, -0.1665045, -0.1817165, -0.1900238, -0.1993095, -0.2201622, -0.2457628, -0.2603948, -0.2762235", \
"-0.1303471, -0.1324905, -0.1343912, -0.1368446, -0.140696, -0.1468769, -0.1548776, -0.1667622, -0.181346, -0.190919, -0.2001931, -0.2220068, -0.2488473, -0.2639097, -0.2813619");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.3478, 0.4286, 0.6507, 0.988, 1.217, 1.5");
                    values ("-0.06273039, -0.06489949, -0.0676545, -0.07217336, -0.07928879, -0.08962704, -0.1050536, -0.1250575, -0.1494356, -0.164197, -0.1793482, -0.2152136, -0.256691, -0.2805028, -0.3081518", \
"-0.06256631, -0.06420432, -0.06750418, -0.07203435, -0.07916961, -0.0895226, -0.104964, -0.1249428, -0.149213, -0.1630501, -0.1788992, -0.2143587, -0.2565635, -0.2816979, -0.3083838", \
"-0.06230358, -0.06449183, -0.06726433, -0.07181418, -0.07897513, -0.08935721, -0.1048194, -0.1240659, -0.1488757, -0.1625669, -0.1782205, -0.2141715, -0.2556906, -0.2803625, -0.3082971", \
"-0.06323614, -0.06489892, -0.06825994, -0.07286594, -0.0795214, -0.08998474, -0.1048859, -0.1240998, -0.1479342, -0.1622289, -0.1767035, -0.2127655, -0.2543628, -0.279927, -0.3072554", \
"-0.06516382, -0.06686091, -0.07029602, -0.07441122, -0.08178484, -0.09180391, -0.1062217, -0.124781, -0.1484138, -0.1616346, -0.1766389, -0.2116934, -0.253019, -0.2776517, -0.3056704", \
"-0.0674108, -0.06915701, -0.07209982, -0.07692752, -0.08324992, -0.09345748, -0.1073847, -0.1259737, -0.1485207, -0.1613751, -0.1758678, -0.2104574, -0.2522929, -0.2773384, -0.3050568", \
"-0.06804485, -0.07047164, -0.07352047, -0.07787937, -0.08437913, -0.09416218, -0.1082855, -0.1261176, -0.1481298, -0.1613574, -0.1761407, -0.2099117, -0.2530975, -0.2774724, -0.3053772", \
"-0.06782902, -0.069714, -0.07290669, -0.07745405, -0.08349518, -0.09357674, -0.1072158, -0.1257869, -0.1479994, -0.1615495, -0.1754416, -0.2099552, -0.2529419, -0.2775624, -0.3059162", \
"-0.0666061, -0.06863248, -0.07131153, -0.07617972, -0.08257872, -0.09160439, -0.1048554, -0.1226452, -0.1449128, -0.1580897, -0.1728223, -0.2079197, -0.2514819, -0.2772511, -0.3061861", \
"-0.06607465, -0.06821054, -0.07102482, -0.07531973, -0.08200129, -0.09049845, -0.1032043, -0.1201982, -0.1430987, -0.1558255, -0.1704332, -0.2059359, -0.2500978, -0.27568, -0.3054341", \
"-0.06604025, -0.06744798, -0.07043862, -0.07499824, -0.08116474, -0.09005999, -0.1022914, -0.1190942, -0.1407722, -0.1536316, -0.1681746, -0.2027795, -0.2472429, -0.2742262, -0.303594", \
"-0.06504548, -0.06722908, -0.06971276, -0.0740187, -0.08066638, -0.08867147, -0.1000683, -0.1163388, -0.1369535, -0.1492274, -0.1632991, -0.197209, -0.2409217, -0.2677579, -0.2977427", \
"-0.06542425, -0.06685832, -0.06999793, -0.07407332, -0.07964634, -0.08807295, -0.09815847, -0.1131353, -0.1327669, -0.1442149, -0.1576663, -0.1915385, -0.2348039, -0.2619569, -0.2916023", \
"-0.06434839, -0.06600918, -0.06886442, -0.07278656, -0.07917949, -0.08642065, -0.09694114, -0.1117552, -0.130837, -0.1416529, -0.1551301, -0.1880105, -0.2314464, -0.2586297, -0.2891046", \
"-0.06312868, -0.06508218, -0.06756038, -0.07172544, -0.07741524, -0.08493845, -0.09519688, -0.1099657, -0.1286733, -0.1399605, -0.1527626, -0.1841229, -0.2274792, -0.2537758, -0.2855576");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.001078849, -0.001221705, -0.001288298, -0.001191875, -0.0006833728, 0.0008231707, 0.004639002");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.003712878, 0.003664014, 0.003704744, 0.003899757, 0.004480262, 0.006014378, 0.009840157");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.001077651, -0.001218951, -0.001284461, -0.001186726, -0.0006756381, 0.0008268717, 0.004642081");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.003707068, 0.003657662, 0.003697461, 0.003890828, 0.00446799, 0.006006705, 0.009831982");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002279663;
            rise_capacitance : 0.002470364;
            fall_capacitance : 0.002088963;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.08637695, 0.08610918, 0.08670374, 0.08836531, 0.09354727, 0.1069086, 0.1164185, 0.1349658, 0.1550918, 0.1757861, 0.1959308, 0.2132324, 0.222168");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.001353753, -0.00150704, -0.001627719, -0.00161606, -0.001242994, 8.375645e-05, 0.003703897");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.005939102, 0.00585582, 0.00586941, 0.006041174, 0.006590617, 0.008049345, 0.01173249");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.001634635, -0.001797178, -0.001904334, -0.001860083, -0.001443638, -6.431502e-05, 0.003596926");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.006257596, 0.006147137, 0.006131626, 0.006280285, 0.006800179, 0.008212255, 0.01184709");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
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
                    values ("0.0687425, 0.07680875, 0.09303225, 0.1277517, 0.2089744, 0.4176603, 0.9623361", \
"0.07336552, 0.08142777, 0.09764872, 0.132363, 0.2136038, 0.4223005, 0.9669631", \
"0.08378011, 0.09183971, 0.1080414, 0.1427132, 0.223955, 0.4327586, 0.9774204", \
"0.1047873, 0.1129416, 0.1291455, 0.1637393, 0.24499, 0.4540252, 0.9987852", \
"0.1383207, 0.1474702, 0.164903, 0.2004482, 0.281968, 0.4911096, 1.036503", \
"0.1827047, 0.1942031, 0.2148996, 0.2531022, 0.3353912, 0.5444682, 1.090335", \
"0.2316173, 0.2462957, 0.2735845, 0.3198194, 0.4055906, 0.6146723, 1.159904");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1009598, 0.1110185, 0.1301302, 0.1640671, 0.2246042, 0.3529367, 0.6715415", \
"0.105901, 0.1159701, 0.1350776, 0.1690143, 0.2296054, 0.3579353, 0.6765146", \
"0.1175528, 0.1276097, 0.1466914, 0.1806433, 0.2412609, 0.3696102, 0.6882171", \
"0.1432133, 0.1532216, 0.1722529, 0.2062412, 0.2669728, 0.3953998, 0.7140864", \
"0.189155, 0.1997397, 0.2196825, 0.2548265, 0.3163019, 0.44502, 0.7637749", \
"0.2576367, 0.2694667, 0.2916272, 0.330357, 0.3960812, 0.5277861, 0.8470226", \
"0.3580353, 0.3722563, 0.3986685, 0.4439262, 0.5170578, 0.6544348, 0.9754075");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01757678, 0.02448489, 0.04107287, 0.08351061, 0.1981194, 0.5061952, 1.314258", \
"0.0175872, 0.02448066, 0.04107691, 0.08351151, 0.1982693, 0.506264, 1.314281", \
"0.01758676, 0.02448449, 0.04108849, 0.08351108, 0.1982662, 0.5065465, 1.314341", \
"0.01819387, 0.02500948, 0.04142356, 0.08367316, 0.1982953, 0.5069314, 1.315066", \
"0.02146292, 0.02847675, 0.04459222, 0.08571084, 0.1988485, 0.5067059, 1.31549", \
"0.02846811, 0.0365909, 0.05256157, 0.09092686, 0.2007867, 0.50726, 1.316181", \
"0.03957887, 0.05051918, 0.07004194, 0.1060907, 0.207078, 0.5083565, 1.316455");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02348007, 0.03015935, 0.0436324, 0.06872714, 0.1239396, 0.2726207, 0.6841271", \
"0.02349892, 0.030159, 0.04363229, 0.06874123, 0.124045, 0.2728303, 0.6841934", \
"0.02349914, 0.03016196, 0.04366366, 0.06877005, 0.1240697, 0.2728638, 0.6846174", \
"0.02356713, 0.03027323, 0.04382224, 0.06892048, 0.1241334, 0.2729209, 0.6854872", \
"0.02638498, 0.03318976, 0.0467665, 0.0712774, 0.1252398, 0.273267, 0.6854557", \
"0.03247382, 0.03965542, 0.05402291, 0.0793489, 0.132632, 0.2773304, 0.6862178", \
"0.04545655, 0.05323037, 0.06859165, 0.09473009, 0.1464906, 0.2859209, 0.6888002");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009588487, 0.00963459, 0.00976682, 0.01001442, 0.01026598, 0.01041324, 0.01048412", \
"0.009515654, 0.009559833, 0.009691026, 0.009936998, 0.01019045, 0.01033909, 0.01040992", \
"0.009460921, 0.009504107, 0.009627618, 0.009857906, 0.0101129, 0.0102734, 0.01035095", \
"0.009487443, 0.009512921, 0.009599479, 0.009783054, 0.01003293, 0.01022477, 0.01032653", \
"0.009810984, 0.009800068, 0.009822651, 0.009927502, 0.01013572, 0.01035191, 0.01049203", \
"0.0110197, 0.0109561, 0.01089204, 0.01087979, 0.01097652, 0.01116842, 0.01134013", \
"0.01459911, 0.01444721, 0.01426515, 0.01408755, 0.01399756, 0.01405953, 0.01421168");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01613702, 0.01604586, 0.01609427, 0.01632438, 0.01656045, 0.0166971, 0.01676694", \
"0.01607487, 0.01598138, 0.0160283, 0.01625802, 0.0164953, 0.01663288, 0.01670318", \
"0.01601556, 0.0159193, 0.01595515, 0.01617591, 0.01641872, 0.0165641, 0.01663869", \
"0.01603137, 0.0159205, 0.01592255, 0.01611553, 0.01637216, 0.01654509, 0.01663655", \
"0.01652626, 0.01635568, 0.01626658, 0.01638257, 0.01662708, 0.01683129, 0.01694889", \
"0.01813776, 0.01786437, 0.01760689, 0.01757828, 0.01774112, 0.01795249, 0.01809612", \
"0.02236068, 0.02192951, 0.02138209, 0.02107839, 0.02107338, 0.02121631, 0.02136364");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.06032906, 0.06841153, 0.08466051, 0.1194338, 0.2006874, 0.4093375, 0.9539872", \
"0.06483794, 0.07291314, 0.08915395, 0.1239212, 0.2052029, 0.41385, 0.9584991", \
"0.07505942, 0.083119, 0.09930174, 0.1339964, 0.2153075, 0.4241315, 0.9687179", \
"0.09667876, 0.1050502, 0.1213982, 0.1560387, 0.2373443, 0.446409, 0.9910884", \
"0.126158, 0.1363556, 0.1546027, 0.1906722, 0.2727375, 0.4818195, 1.026947", \
"0.1590508, 0.1722343, 0.1957339, 0.2363526, 0.319224, 0.528854, 1.073858", \
"0.1858892, 0.2023014, 0.2335143, 0.2861302, 0.3732796, 0.5815309, 1.127152");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.09297697, 0.1030208, 0.122084, 0.1559694, 0.2164803, 0.344794, 0.6633848", \
"0.09763749, 0.1076982, 0.126769, 0.1606537, 0.2212035, 0.3495124, 0.6680822", \
"0.1077628, 0.1178373, 0.1369095, 0.170778, 0.2313286, 0.3596353, 0.6782402", \
"0.1313049, 0.1413295, 0.1603473, 0.1942303, 0.2548368, 0.3831908, 0.7018517", \
"0.1583328, 0.168076, 0.1867075, 0.2201901, 0.280406, 0.4087216, 0.7274345", \
"0.1799211, 0.1897398, 0.2085076, 0.2422942, 0.3027593, 0.4306392, 0.7486016", \
"0.1978266, 0.2077681, 0.2267459, 0.2609528, 0.3217427, 0.4499773, 0.7678712");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01757778, 0.02447619, 0.04101261, 0.08347786, 0.1981358, 0.5061892, 1.314254", \
"0.01759188, 0.02447738, 0.04100304, 0.08348995, 0.1981921, 0.5062559, 1.314276", \
"0.01758744, 0.02449517, 0.0410488, 0.08352046, 0.1983281, 0.506641, 1.314398", \
"0.01934118, 0.02600001, 0.04204028, 0.08388288, 0.1983499, 0.5069077, 1.314972", \
"0.02544145, 0.03220616, 0.04710822, 0.08724034, 0.1997526, 0.5067659, 1.316197", \
"0.03461047, 0.04367314, 0.05987378, 0.09561479, 0.2023673, 0.5079848, 1.316424", \
"0.04807354, 0.06019759, 0.08268545, 0.1175078, 0.2100187, 0.508691, 1.3173");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02355757, 0.030223, 0.04366165, 0.06877285, 0.12394, 0.2726367, 0.6841254", \
"0.0235819, 0.03023002, 0.0436657, 0.06877188, 0.1240971, 0.2728335, 0.6842049", \
"0.02358068, 0.03020996, 0.04364481, 0.06876001, 0.1240719, 0.2728771, 0.6846156", \
"0.02334081, 0.03006546, 0.04359702, 0.06876901, 0.12407, 0.2730127, 0.6855622", \
"0.02289338, 0.02952765, 0.04298069, 0.06798476, 0.1234468, 0.2727545, 0.6854095", \
"0.02315315, 0.02982018, 0.04339125, 0.0685941, 0.1235659, 0.2715864, 0.6846034", \
"0.02373375, 0.03043595, 0.04417446, 0.0694491, 0.1241701, 0.2723761, 0.6837973");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008843221, 0.008888934, 0.009033479, 0.009302637, 0.009555769, 0.009692299, 0.009756944", \
"0.008654551, 0.008700074, 0.008841676, 0.009108273, 0.009366934, 0.009505856, 0.009569739", \
"0.008480729, 0.008522215, 0.008644403, 0.008884204, 0.009154899, 0.009315821, 0.00938927", \
"0.008541101, 0.008545386, 0.008600194, 0.008767288, 0.009032141, 0.009237926, 0.009341155", \
"0.009279661, 0.009239492, 0.009216072, 0.00927925, 0.009479667, 0.009701905, 0.009843356", \
"0.01168063, 0.01157261, 0.01145308, 0.01138069, 0.01144219, 0.01161286, 0.01177415", \
"0.01767384, 0.01743527, 0.01716454, 0.01690577, 0.01674658, 0.01676308, 0.01688367");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01110538, 0.01100934, 0.01104404, 0.01125818, 0.0114889, 0.01162794, 0.01169919", \
"0.01099758, 0.01090164, 0.01093949, 0.01115314, 0.01138261, 0.01152136, 0.01159234", \
"0.01093634, 0.01084478, 0.01088625, 0.01109669, 0.01132092, 0.01146005, 0.01153213", \
"0.01101544, 0.0109194, 0.01094702, 0.01114824, 0.01138509, 0.01154157, 0.01162446", \
"0.01159681, 0.01149853, 0.01151423, 0.01170438, 0.011948, 0.01211974, 0.01221415", \
"0.0134668, 0.01336381, 0.01336806, 0.0135448, 0.01378316, 0.01395965, 0.0140617", \
"0.01830254, 0.01818917, 0.01817391, 0.01833084, 0.01854866, 0.01872203, 0.01883681");
                }
            }
        }
    }
}
