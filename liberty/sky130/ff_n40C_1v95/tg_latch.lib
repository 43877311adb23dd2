/* written by piqrit characterize --cell tg_latch --corner ff_n40C_1v95 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_ff_n40C_1v95") {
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
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.1378978;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.1002513;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.1812172;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.2105622;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.07537403;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.2210187;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.03896345;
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
            capacitance : 0.001401772;
            rise_capacitance : 0.001401775;
            fall_capacitance : 0.001401769;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.04159364, 0.04352139, 0.04591665, 0.04932238, 0.05449674, 0.06095455, 0.06856846, 0.07726076, 0.0860565, 0.09365872, 0.09933926, 0.09869639, 0.08830041", \
"0.04309245, 0.04465891, 0.04708644, 0.05053657, 0.05577342, 0.06230143, 0.0695004, 0.07820074, 0.08634417, 0.09448051, 0.09911296, 0.09863088, 0.08865005", \
"0.04538672, 0.04699217, 0.04907443, 0.05259706, 0.05793617, 0.06412761, 0.07140704, 0.07962937, 0.08771449, 0.09498303, 0.1001641, 0.100035, 0.08999295", \
"0.05032992, 0.05201165, 0.05419826, 0.05745795, 0.06169256, 0.06714674, 0.07406548, 0.08179554, 0.08979414, 0.09686807, 0.101757, 0.1018654, 0.09162199", \
"0.06099734, 0.06240337, 0.06436017, 0.06702361, 0.07070404, 0.07514899, 0.07942074, 0.0850874, 0.09295295, 0.0997306, 0.1051306, 0.1049593, 0.09533344", \
"0.07789267, 0.07905003, 0.08128569, 0.08295961, 0.08620201, 0.08827343, 0.09096718, 0.09482254, 0.09909439, 0.104873, 0.1098038, 0.1096914, 0.1014157", \
"0.1038081, 0.1052088, 0.1059032, 0.1080051, 0.1088532, 0.1094177, 0.1099766, 0.1108238, 0.1142182, 0.1197844, 0.1245376, 0.1269163, 0.1222512", \
"0.1435266, 0.1441953, 0.1446812, 0.144633, 0.1437771, 0.141444, 0.1382839, 0.136309, 0.1373211, 0.1426835, 0.151615, 0.1601326, 0.1588469", \
"0.2041745, 0.204506, 0.2034717, 0.2012648, 0.1968996, 0.190787, 0.1821557, 0.1750666, 0.1730165, 0.178994, 0.1934335, 0.2114224, 0.2182667", \
"0.2969139, 0.2959749, 0.2934423, 0.2880762, 0.278641, 0.2654698, 0.2498127, 0.2354909, 0.229055, 0.235436, 0.2587254, 0.2902687, 0.310407", \
"0.4377333, 0.4347434, 0.4297497, 0.4193573, 0.4029013, 0.3807109, 0.3526576, 0.3276312, 0.3151989, 0.3235629, 0.3609299, 0.4102403, 0.4493073", \
"0.6510676, 0.6458078, 0.6366645, 0.6197773, 0.5918278, 0.5543003, 0.5093624, 0.4682721, 0.4469287, 0.4594619, 0.5185311, 0.5965216, 0.6632948", \
"0.9751591, 0.9668459, 0.9523, 0.9238191, 0.8784529, 0.818923, 0.747169, 0.6822223, 0.6464646, 0.6671692, 0.7584648, 0.8808252, 0.9899339");
                }
                fall_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.06193711, 0.06372554, 0.06724982, 0.07108964, 0.0780506, 0.0881533, 0.1022722, 0.1197364, 0.1426837, 0.1710509, 0.2066057, 0.2533302, 0.3146229", \
"0.06140912, 0.06319548, 0.06591992, 0.07055501, 0.07750988, 0.08758946, 0.1016432, 0.1189477, 0.1415987, 0.1702129, 0.2060925, 0.2527738, 0.3141468", \
"0.06256068, 0.06396661, 0.0667146, 0.0705526, 0.07665788, 0.08670315, 0.1006611, 0.1188366, 0.1412105, 0.1693171, 0.2053172, 0.2516364, 0.314272", \
"0.06938402, 0.07128142, 0.07333505, 0.07649852, 0.08195941, 0.0904441, 0.1011109, 0.1186081, 0.1405691, 0.1686874, 0.2045977, 0.2508347, 0.3136286", \
"0.08070259, 0.08188955, 0.0841158, 0.08754093, 0.09341174, 0.1005566, 0.1113406, 0.1238967, 0.1401105, 0.1680133, 0.2034317, 0.2502098, 0.313487", \
"0.09920072, 0.1005635, 0.1030785, 0.1060062, 0.1105935, 0.1180006, 0.1271094, 0.1382871, 0.1513922, 0.1711557, 0.2034302, 0.2504121, 0.3144961", \
"0.1284878, 0.130106, 0.1310798, 0.134533, 0.1388797, 0.1447255, 0.152257, 0.1610283, 0.1711182, 0.1869793, 0.2158795, 0.2596425, 0.3211151", \
"0.172998, 0.1738872, 0.1757519, 0.1777395, 0.1813406, 0.1854909, 0.190756, 0.1956089, 0.2016874, 0.2134764, 0.2404238, 0.2855869, 0.3494679", \
"0.2406091, 0.24117, 0.2422988, 0.2436513, 0.245011, 0.2463152, 0.2486888, 0.2486514, 0.2473392, 0.2532166, 0.2790684, 0.3270426, 0.3956783", \
"0.3429408, 0.3429632, 0.3429631, 0.3425178, 0.340569, 0.3376813, 0.3324433, 0.3216413, 0.3037236, 0.2961705, 0.3289005, 0.3890855, 0.4662852", \
"0.4954344, 0.4944854, 0.4925573, 0.4900163, 0.4826881, 0.4710386, 0.4533407, 0.4228106, 0.3750015, 0.3483281, 0.3836884, 0.4664526, 0.5700622", \
"0.7261663, 0.7240802, 0.720008, 0.7119584, 0.6974123, 0.673174, 0.6365854, 0.5763759, 0.4888974, 0.438559, 0.476421, 0.5781701, 0.7124329", \
"1.077645, 1.072741, 1.064924, 1.050611, 1.023843, 0.9801271, 0.9156101, 0.8115974, 0.665024, 0.5813579, 0.6262736, 0.7579128, 0.927971");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("-0.03241115, -0.03384113, -0.03645574, -0.04001232, -0.04481899, -0.05072441, -0.05703099, -0.06336421, -0.06945386, -0.07379316, -0.07364628, -0.06770929, -0.04855942", \
"-0.03419561, -0.03604754, -0.03832119, -0.04194755, -0.04684869, -0.05242334, -0.0583467, -0.06473328, -0.07086597, -0.0752411, -0.07606742, -0.07052426, -0.05282948", \
"-0.0367358, -0.03863773, -0.04097794, -0.04428896, -0.04887693, -0.05456403, -0.06059739, -0.06709201, -0.0727017, -0.07781624, -0.07881492, -0.07418275, -0.05685843", \
"-0.04065935, -0.04223052, -0.0446638, -0.04768014, -0.05242928, -0.05737911, -0.06354312, -0.06958951, -0.0751834, -0.0802339, -0.08206016, -0.0776224, -0.06154034", \
"-0.04512463, -0.04677792, -0.04890523, -0.05206754, -0.05611616, -0.06123224, -0.06704089, -0.07312617, -0.07865268, -0.08354251, -0.08607653, -0.08226145, -0.06661951", \
"-0.05016542, -0.05192202, -0.05418273, -0.057071, -0.060853, -0.06566993, -0.07105234, -0.07706273, -0.08295622, -0.08821422, -0.09030146, -0.08782825, -0.07480437", \
"-0.0554441, -0.05685374, -0.05878471, -0.06184572, -0.0653056, -0.06972848, -0.07506752, -0.08077415, -0.08666601, -0.09248301, -0.09628117, -0.09547385, -0.08406305", \
"-0.06044496, -0.06197724, -0.06352866, -0.066267, -0.069329, -0.07382197, -0.07900805, -0.0848029, -0.09031628, -0.09609694, -0.1006949, -0.1013908, -0.09326218", \
"-0.06399968, -0.06569764, -0.0673792, -0.0697243, -0.07292216, -0.07683485, -0.08242536, -0.08736127, -0.09354799, -0.09953311, -0.1045756, -0.1061233, -0.1013197", \
"-0.06547033, -0.06669655, -0.06783955, -0.07040692, -0.07305501, -0.07774816, -0.08307145, -0.08846738, -0.09431964, -0.1008835, -0.1071046, -0.1109698, -0.1079861", \
"-0.06166654, -0.06312063, -0.06442227, -0.06647961, -0.06937134, -0.07346195, -0.07857485, -0.08477756, -0.0913447, -0.09853044, -0.1062252, -0.1129977, -0.1148208", \
"-0.05003143, -0.05070422, -0.05232386, -0.05425539, -0.05710119, -0.06112716, -0.06637315, -0.07314892, -0.0801178, -0.08880018, -0.09872244, -0.1085388, -0.1163314", \
"-0.02403972, -0.02497824, -0.02639888, -0.0282115, -0.03115941, -0.03499469, -0.04021918, -0.04717038, -0.05618928, -0.06562331, -0.07787521, -0.09339185, -0.1085222");
                }
                fall_constraint ("constraint_13x13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("-0.0441339, -0.04570761, -0.04890485, -0.05306696, -0.05973203, -0.06966843, -0.08274415, -0.09960851, -0.1200938, -0.144699, -0.1764728, -0.2171471, -0.2698816", \
"-0.04419448, -0.04617136, -0.04899313, -0.0535883, -0.06030074, -0.07029696, -0.0829314, -0.09976024, -0.1194888, -0.1444706, -0.1767706, -0.2183125, -0.2726143", \
"-0.04506423, -0.04706941, -0.04992823, -0.05416376, -0.06093908, -0.07055168, -0.08370126, -0.09942501, -0.1195146, -0.144884, -0.176749, -0.2188516, -0.2742471", \
"-0.04616432, -0.04820766, -0.0511206, -0.05543128, -0.06187366, -0.0715966, -0.08432916, -0.09998509, -0.1191906, -0.1439434, -0.1767, -0.2190392, -0.2750479", \
"-0.04735468, -0.04945323, -0.05200699, -0.05641151, -0.06297832, -0.07188561, -0.08465231, -0.09957471, -0.1189075, -0.143585, -0.1760826, -0.2186687, -0.2754129", \
"-0.04763434, -0.04980328, -0.05242759, -0.05695878, -0.06320812, -0.07224797, -0.08454391, -0.0991891, -0.1185119, -0.1436013, -0.1754536, -0.2189527, -0.276775", \
"-0.04617219, -0.04843733, -0.05115178, -0.05534985, -0.06176241, -0.07041623, -0.08268663, -0.09810888, -0.1171895, -0.1422227, -0.1750678, -0.2187815, -0.2782734", \
"-0.04361568, -0.04550555, -0.04837428, -0.05224569, -0.05838433, -0.067269, -0.07899304, -0.09389945, -0.1138248, -0.1390967, -0.1726187, -0.2177831, -0.2783555", \
"-0.04006722, -0.04184992, -0.04439063, -0.04860894, -0.05461323, -0.06273665, -0.07407844, -0.08864192, -0.1072386, -0.1333519, -0.1673962, -0.2140875, -0.2773212", \
"-0.03476663, -0.03647402, -0.03904465, -0.0431624, -0.04885087, -0.05669598, -0.06720888, -0.0810153, -0.1004114, -0.1255737, -0.1596354, -0.20729, -0.2725042", \
"-0.02713911, -0.02880592, -0.03153379, -0.03521811, -0.0407186, -0.04810836, -0.05808111, -0.07176143, -0.0900745, -0.1151284, -0.1495993, -0.1981426, -0.2650739", \
"-0.01374992, -0.01568128, -0.01812079, -0.02210827, -0.02719381, -0.03452686, -0.04429497, -0.05783631, -0.07540134, -0.09936949, -0.1341232, -0.1837935, -0.2524986", \
"0.008477685, 0.006925757, 0.004219279, 0.0005556691, -0.004647178, -0.01160334, -0.02143273, -0.03475782, -0.05228364, -0.07672169, -0.1114155, -0.1615503, -0.232081");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.001382855, -0.001512942, -0.001492106, -0.001025878, 0.0004772567, 0.004339468, 0.007979966, 0.01355574");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.004247346, 0.004263529, 0.004440632, 0.004995078, 0.006512213, 0.01036408, 0.01399789, 0.01955984");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.001380229, -0.001508699, -0.001486972, -0.001019299, 0.0004820175, 0.004343555, 0.007983774, 0.01355994");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.00424153, 0.004257355, 0.00443371, 0.00498634, 0.006504249, 0.01035513, 0.01399274, 0.01956842");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002339171;
            rise_capacitance : 0.00253132;
            fall_capacitance : 0.002147021;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_16") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.05584693, 0.05649612, 0.05934874, 0.06893628, 0.08352576, 0.08971248, 0.08319045, 0.07436418, 0.07314795, 0.07721318, 0.08448055, 0.09055731, 0.0928356, 0.0875205, 0.0666161, 0.02205291");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.001681703, -0.001843253, -0.001922763, -0.001657068, -0.0003951129, 0.003215718, 0.0067459, 0.01222892");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.006964223, 0.006933963, 0.007078163, 0.007583296, 0.008996365, 0.01264554, 0.01616812, 0.02162019");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-0.00203186, -0.002196827, -0.002248148, -0.001916077, -0.0005832155, 0.003083616, 0.006631668, 0.01213084");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("0.007270777, 0.007201829, 0.007313412, 0.007784381, 0.009146542, 0.01273364, 0.01623454, 0.02167913");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2023892;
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
                    values ("0.0484204, 0.0552299, 0.07010089, 0.1053617, 0.1966033, 0.4449701, 1.125525", \
"0.05244574, 0.05924741, 0.07411113, 0.1093558, 0.2006379, 0.4489968, 1.129547", \
"0.06099822, 0.06778056, 0.08258212, 0.1177371, 0.2090042, 0.4575217, 1.138064", \
"0.07534346, 0.08247505, 0.09755082, 0.1327183, 0.2239533, 0.4728189, 1.153214", \
"0.09229793, 0.1006581, 0.1169946, 0.1527453, 0.2439354, 0.4927875, 1.1738", \
"0.1041319, 0.1144662, 0.1343896, 0.1726157, 0.2637407, 0.5123642, 1.193796", \
"0.1029438, 0.1142853, 0.1369362, 0.1785195, 0.2704592, 0.5187674, 1.200079", \
"0.09155623, 0.1039001, 0.1295592, 0.1766608, 0.2709144, 0.5198511, 1.20046");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.06648626, 0.07424915, 0.08956135, 0.1175961, 0.1697446, 0.2868604, 0.5954245", \
"0.07122409, 0.07897768, 0.09427893, 0.1223201, 0.1745155, 0.2916229, 0.600169", \
"0.08240656, 0.0901357, 0.1054094, 0.1334759, 0.185714, 0.3028459, 0.6114298", \
"0.1058904, 0.1137373, 0.1291112, 0.1573671, 0.2097892, 0.3270046, 0.6356999", \
"0.1437688, 0.1522789, 0.1688595, 0.1989731, 0.2530982, 0.3709161, 0.6795226", \
"0.202542, 0.2125463, 0.2315651, 0.2652781, 0.3234746, 0.4440114, 0.753199", \
"0.2451162, 0.2561974, 0.2772323, 0.3139203, 0.3753912, 0.4980203, 0.807746", \
"0.301937, 0.3143181, 0.3380161, 0.3790137, 0.4456609, 0.5715607, 0.8815179");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01332324, 0.01965641, 0.03633611, 0.0825221, 0.2137072, 0.5779263, 1.577674", \
"0.01333095, 0.01966107, 0.03633094, 0.08255239, 0.2138496, 0.5779855, 1.577694", \
"0.01335938, 0.0197029, 0.0363792, 0.08256634, 0.2139973, 0.5782019, 1.577795", \
"0.01474026, 0.021021, 0.03735171, 0.08294894, 0.2139319, 0.5784757, 1.578159", \
"0.01844933, 0.02498885, 0.0405186, 0.08448921, 0.2142483, 0.5787236, 1.579999", \
"0.02448044, 0.03273008, 0.04885322, 0.08918215, 0.2152844, 0.5790649, 1.57986", \
"0.02883887, 0.03813789, 0.05620476, 0.09511753, 0.2173754, 0.5792133, 1.580284", \
"0.03482993, 0.04497437, 0.06594172, 0.1052037, 0.2219032, 0.5811107, 1.579375");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01729388, 0.02267596, 0.03380854, 0.05508575, 0.1038143, 0.2419603, 0.6421945", \
"0.01730318, 0.02268381, 0.03381713, 0.05508779, 0.1038478, 0.2421231, 0.642269", \
"0.01731102, 0.02270895, 0.03387285, 0.05513247, 0.1038483, 0.2421503, 0.642608", \
"0.01833082, 0.0236194, 0.03455975, 0.0555681, 0.1040331, 0.2421872, 0.6428714", \
"0.02207532, 0.02746422, 0.03858457, 0.05945712, 0.1065698, 0.2429273, 0.6428358", \
"0.03029933, 0.03573068, 0.0468615, 0.06773754, 0.1136344, 0.2467581, 0.6436372", \
"0.03644531, 0.04218974, 0.05376599, 0.07468718, 0.119425, 0.2496978, 0.6446979", \
"0.04456317, 0.0508954, 0.06355879, 0.08507722, 0.1284176, 0.2543348, 0.6458281");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0111051, 0.01115047, 0.01130774, 0.01163038, 0.01194346, 0.01211635, 0.0122033", \
"0.01103869, 0.01107994, 0.01123397, 0.01154882, 0.01186478, 0.01204304, 0.01213211", \
"0.01103907, 0.01107091, 0.0111953, 0.01146855, 0.01179059, 0.0119972, 0.01210304", \
"0.01133376, 0.01132647, 0.01137342, 0.0115543, 0.01185347, 0.01210462, 0.01224741", \
"0.01243804, 0.01237095, 0.01231358, 0.0123499, 0.01255282, 0.01281632, 0.01300463", \
"0.01584578, 0.01568407, 0.01549264, 0.01532699, 0.01531761, 0.01549552, 0.01570517", \
"0.01947645, 0.01923692, 0.0189532, 0.01865506, 0.01848621, 0.01855636, 0.01874078", \
"0.0254266, 0.02506803, 0.02465888, 0.02419944, 0.02381402, 0.02370874, 0.02381969");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01964644, 0.01938936, 0.01926784, 0.01948176, 0.01968828, 0.01979546, 0.01985119", \
"0.01957511, 0.01931264, 0.01918515, 0.01939814, 0.01960871, 0.01971904, 0.0197754", \
"0.0195501, 0.01927596, 0.01912308, 0.01932666, 0.01955594, 0.01968283, 0.01974624", \
"0.01990403, 0.01958276, 0.01934763, 0.01950443, 0.01975666, 0.01991777, 0.01999935", \
"0.02152117, 0.02108675, 0.02061668, 0.02061107, 0.02083321, 0.02101964, 0.02112559", \
"0.02576527, 0.02516187, 0.0243234, 0.02397141, 0.02405742, 0.02422902, 0.02435037", \
"0.02982543, 0.02912532, 0.02804028, 0.02739364, 0.02735487, 0.02748927, 0.02760955", \
"0.03620872, 0.03540921, 0.0340392, 0.03294338, 0.03271233, 0.03277166, 0.03287069");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.04261191, 0.04943158, 0.06431273, 0.09964391, 0.1908905, 0.4392285, 1.119762", \
"0.04653088, 0.05333702, 0.06819755, 0.1034965, 0.1947766, 0.4431375, 1.123669", \
"0.05532532, 0.06207993, 0.07680774, 0.1119618, 0.2033076, 0.4517908, 1.13233", \
"0.06866504, 0.0761256, 0.09140318, 0.1267932, 0.2180201, 0.4666684, 1.14731", \
"0.08086532, 0.09009889, 0.1073882, 0.1437349, 0.2352249, 0.4841584, 1.165191", \
"0.08423707, 0.09542856, 0.1174987, 0.1577829, 0.2487054, 0.4972931, 1.179393", \
"0.07569967, 0.0878164, 0.1126587, 0.1570344, 0.2481532, 0.4962251, 1.17803", \
"0.05084903, 0.06390227, 0.09145065, 0.1412093, 0.2335768, 0.4805633, 1.161491");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0595451, 0.06727965, 0.08253563, 0.110539, 0.16268, 0.2797957, 0.5883356", \
"0.06308404, 0.07082982, 0.08608898, 0.1140879, 0.1662479, 0.2833576, 0.5918822", \
"0.07134112, 0.07908502, 0.09432304, 0.1223005, 0.1744645, 0.2915826, 0.6001355", \
"0.09104287, 0.09839162, 0.1130791, 0.1407953, 0.1929051, 0.310039, 0.6187269", \
"0.09907785, 0.1064618, 0.1211907, 0.1488036, 0.2006285, 0.3172833, 0.6259397", \
"0.09554354, 0.1030127, 0.1178905, 0.1458426, 0.1979972, 0.3148127, 0.6224876", \
"0.08597635, 0.09351157, 0.1084953, 0.1366484, 0.1888962, 0.3058288, 0.6136682", \
"0.06725587, 0.07489265, 0.09003966, 0.1184428, 0.1706887, 0.2874811, 0.5954836");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01332765, 0.0196544, 0.03630443, 0.08254757, 0.2137158, 0.5779303, 1.577674", \
"0.01334251, 0.0196516, 0.03631232, 0.08253176, 0.2138637, 0.5779819, 1.57769", \
"0.01351095, 0.01980578, 0.03643729, 0.08260021, 0.2139344, 0.5782264, 1.577814", \
"0.01641192, 0.02237334, 0.03829684, 0.08340554, 0.2139989, 0.5786658, 1.578327", \
"0.02137377, 0.02817631, 0.04312135, 0.08584552, 0.2149642, 0.5789496, 1.57965", \
"0.02850715, 0.03742024, 0.05473898, 0.09258961, 0.215856, 0.5794138, 1.580149", \
"0.03361559, 0.04342842, 0.06312677, 0.09950943, 0.2170811, 0.5793169, 1.579818", \
"0.04014727, 0.0505216, 0.07287294, 0.1094812, 0.2198906, 0.5796683, 1.580637");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01733345, 0.02270758, 0.03381886, 0.05511063, 0.1038265, 0.2419647, 0.6421952", \
"0.01734011, 0.02269457, 0.03380636, 0.05510942, 0.1038404, 0.2420778, 0.6422645", \
"0.01724068, 0.0226155, 0.03376185, 0.05507747, 0.1038304, 0.2421312, 0.6426498", \
"0.01721034, 0.02225204, 0.03332519, 0.05482892, 0.1037245, 0.2421199, 0.6428081", \
"0.01749227, 0.02252831, 0.0334397, 0.05460499, 0.1029971, 0.2415772, 0.6428652", \
"0.01791018, 0.02297219, 0.03398428, 0.05527268, 0.1036257, 0.2413249, 0.641765", \
"0.01826109, 0.02334732, 0.03441693, 0.0556561, 0.1038055, 0.2415145, 0.6413801", \
"0.0189702, 0.02404335, 0.03511205, 0.05612618, 0.1037896, 0.2414121, 0.6415069");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01024931, 0.01029215, 0.01046395, 0.0108123, 0.01112554, 0.0112853, 0.01136779", \
"0.01004431, 0.01008664, 0.01024753, 0.01058139, 0.01090627, 0.01107666, 0.01116248", \
"0.0100028, 0.01001756, 0.01011399, 0.01037801, 0.01072053, 0.01093536, 0.01104381", \
"0.01060712, 0.01056705, 0.0105612, 0.0106983, 0.01099873, 0.01126088, 0.0114072", \
"0.01293616, 0.01282787, 0.01271126, 0.01268203, 0.01285161, 0.01310771, 0.01329341", \
"0.01889369, 0.01865141, 0.01837632, 0.01812366, 0.01804336, 0.01818015, 0.01836533", \
"0.02440133, 0.02404528, 0.02365613, 0.02325579, 0.02299728, 0.02300937, 0.02315719", \
"0.0326451, 0.03214444, 0.03159169, 0.0310177, 0.03053097, 0.03036675, 0.03043707");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01378746, 0.01352152, 0.01338103, 0.01357986, 0.01378768, 0.01389846, 0.01395681", \
"0.01367818, 0.01341643, 0.01328093, 0.01347662, 0.01368093, 0.01379026, 0.013848", \
"0.01365122, 0.01339192, 0.01325306, 0.01344418, 0.01365286, 0.0137692, 0.01383102", \
"0.01404492, 0.0137549, 0.01358106, 0.0137651, 0.01400857, 0.0141582, 0.0142372", \
"0.0157604, 0.01545706, 0.01526411, 0.01543144, 0.01567627, 0.01583811, 0.01592562", \
"0.02043028, 0.02011041, 0.01987916, 0.02001825, 0.02025058, 0.02042413, 0.02052317", \
"0.02489929, 0.02456728, 0.0243044, 0.02442174, 0.0246516, 0.02483724, 0.02494276", \
"0.0318297, 0.03147288, 0.03116974, 0.03125956, 0.03147734, 0.03166459, 0.03179501");
                }
            }
        }
    }
}
