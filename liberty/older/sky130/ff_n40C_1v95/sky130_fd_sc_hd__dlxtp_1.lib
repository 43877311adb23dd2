/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ff_n40C_1v95 --spec corners/sky130.toml --models older from piqrit's own ngspice runs; do not edit */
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
        index_2 ("0.01, 0.1225, 1.5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.05795212;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.0519218;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.06414122;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.06362759;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.05194239;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.07099039;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.04508934;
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
            capacitance : 0.002132307;
            rise_capacitance : 0.002132287;
            fall_capacitance : 0.002132327;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.1087804, 0.1248597, 0.0408403", \
"0.0754346, 0.09183785, 0.00958911", \
"-0.04242487, -0.03096973, -0.08986534");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.02018994, 0.06301134, 0.3307188", \
"-0.02613053, 0.01776397, 0.2839135", \
"-0.3044026, -0.262414, -0.004241953");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.1038205, -0.1207879, -0.03440442", \
"-0.06937603, -0.08643308, 0.0006140298", \
"0.1220936, 0.1049961, 0.1942622");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.01537973, -0.05948804, -0.3273367", \
"0.03105457, -0.01359979, -0.2803483", \
"0.3132764, 0.2692776, 0.00714556");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002567058, 0.002360344, 0.002144674, 0.002094272, 0.002545504, 0.004371277, 0.009679058");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01014196, 0.009891911, 0.009771845, 0.009874333, 0.01043483, 0.01219678, 0.01712275");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002756623, 0.002549582, 0.002334968, 0.002285032, 0.002729883, 0.004548225, 0.009843942");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009822725, 0.00957232, 0.009456465, 0.00956303, 0.0101369, 0.0119064, 0.0168609");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002070686;
            rise_capacitance : 0.002070609;
            fall_capacitance : 0.002070762;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    values ("0.09211117, 0.09901454, 0.0204777");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01230391, 0.01211791, 0.01176888, 0.01154389, 0.01181173, 0.01338473, 0.01843");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02170722, 0.0214331, 0.02122126, 0.02111234, 0.02152348, 0.02319746, 0.02803722");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01249376, 0.01232461, 0.01201193, 0.01177764, 0.01202931, 0.01356264, 0.01855382");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02142566, 0.02114783, 0.02091121, 0.02082961, 0.02124785, 0.02294442, 0.02782683");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2133279;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1742738, 0.1790867, 0.1910694, 0.2231829, 0.3104917, 0.5484165, 1.199634", \
"0.1776814, 0.1824943, 0.1944771, 0.2265905, 0.3138993, 0.551824, 1.203042", \
"0.1844463, 0.1892591, 0.201242, 0.2333628, 0.320685, 0.5586088, 1.209826", \
"0.1910552, 0.1958681, 0.2078508, 0.2399697, 0.3273148, 0.5652948, 1.216511", \
"0.1917555, 0.1965688, 0.2085513, 0.2406697, 0.3280085, 0.5661133, 1.217486", \
"0.1737817, 0.1785953, 0.1905785, 0.2226959, 0.3100288, 0.5481071, 1.200089", \
"0.10496, 0.1097807, 0.1217652, 0.1538776, 0.2412016, 0.4792569, 1.131133");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1225842, 0.1261504, 0.1338206, 0.1499359, 0.1873595, 0.2861191, 0.5565439", \
"0.127417, 0.1309836, 0.1386536, 0.1547689, 0.1921904, 0.2909496, 0.5613808", \
"0.1401034, 0.1436698, 0.1513407, 0.1674626, 0.2048908, 0.303647, 0.5740925", \
"0.1673175, 0.1708841, 0.1785544, 0.1946757, 0.2321267, 0.330935, 0.6014136", \
"0.2129076, 0.2164758, 0.2241496, 0.2402737, 0.2777223, 0.3766788, 0.6473608", \
"0.2914219, 0.2949952, 0.3026753, 0.3188088, 0.3562065, 0.4551438, 0.7266205", \
"0.4401615, 0.4437498, 0.4514557, 0.4676201, 0.5050354, 0.6038934, 0.8751685");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01607332, 0.02082209, 0.03556758, 0.07952649, 0.2017201, 0.5373728, 1.45867", \
"0.01607354, 0.0208219, 0.03556767, 0.07952648, 0.2017201, 0.5373728, 1.45867", \
"0.01607041, 0.0208232, 0.03556656, 0.07952763, 0.2017215, 0.5373731, 1.45867", \
"0.01607389, 0.02082218, 0.03556778, 0.07952733, 0.2017239, 0.537374, 1.45867", \
"0.01607944, 0.02082623, 0.03556973, 0.07952804, 0.201724, 0.5373804, 1.458673", \
"0.01608153, 0.02082758, 0.03557042, 0.07952812, 0.2017239, 0.5373772, 1.45869", \
"0.01612547, 0.02086278, 0.0355854, 0.0795306, 0.2017249, 0.5373832, 1.458691");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01123979, 0.01376231, 0.01981021, 0.03529017, 0.07919024, 0.2059928, 0.5577419", \
"0.01124028, 0.01376259, 0.01981, 0.03529033, 0.07919023, 0.2059928, 0.5577419", \
"0.01124032, 0.01376243, 0.01981022, 0.03529431, 0.07919262, 0.2059931, 0.5577421", \
"0.01124178, 0.01376421, 0.01981174, 0.03529403, 0.07919655, 0.2059953, 0.5577435", \
"0.01125723, 0.01377953, 0.01982446, 0.03530176, 0.07919976, 0.2059997, 0.5577519", \
"0.01129379, 0.01381581, 0.01985705, 0.03532249, 0.07920505, 0.206, 0.5577831", \
"0.01140336, 0.01392487, 0.01995409, 0.03538678, 0.07922851, 0.2060021, 0.5577744");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02748904, 0.02753036, 0.02764075, 0.02787439, 0.02824058, 0.02857308, 0.02875755", \
"0.02724492, 0.02728624, 0.02739663, 0.02763027, 0.02799625, 0.02832867, 0.02851314", \
"0.02696174, 0.02700306, 0.02711345, 0.02734758, 0.02771429, 0.02804639, 0.02823069", \
"0.02685016, 0.02689147, 0.02700185, 0.02723576, 0.02760198, 0.02793673, 0.02812049", \
"0.02725362, 0.02729469, 0.02740479, 0.02763871, 0.02800264, 0.02834593, 0.02854054", \
"0.02904078, 0.02908181, 0.029192, 0.02942582, 0.02977596, 0.03011571, 0.03035944", \
"0.03429738, 0.0343378, 0.0344468, 0.03467881, 0.03502733, 0.03535604, 0.03559954");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03460623, 0.0347244, 0.03495004, 0.03520874, 0.03541799, 0.03553334, 0.03563874", \
"0.0343491, 0.03446728, 0.03469291, 0.03495162, 0.03515992, 0.03527502, 0.03538452", \
"0.03420051, 0.03431867, 0.03454439, 0.03480446, 0.03500965, 0.03512391, 0.03524226", \
"0.03424023, 0.03435826, 0.03458362, 0.03484267, 0.03504735, 0.03516209, 0.03529467", \
"0.03474549, 0.03486239, 0.03508645, 0.03534595, 0.03554748, 0.03567623, 0.03583851", \
"0.03647889, 0.03659373, 0.036815, 0.037075, 0.03724789, 0.03736907, 0.03758976", \
"0.04141564, 0.04152513, 0.0417406, 0.04200282, 0.04218423, 0.04227973, 0.04242001");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1567305, 0.1615471, 0.1735444, 0.2056712, 0.2930353, 0.530975, 1.182172", \
"0.1603086, 0.1651253, 0.1771226, 0.2092494, 0.2966122, 0.5345508, 1.185747", \
"0.1683367, 0.1731531, 0.1851504, 0.2172756, 0.3046273, 0.5425633, 1.193759", \
"0.1808057, 0.1856213, 0.1976186, 0.2297447, 0.3170886, 0.5550106, 1.206213", \
"0.1920287, 0.1968467, 0.2088434, 0.2409668, 0.3283017, 0.5661686, 1.217131", \
"0.1917259, 0.1965486, 0.2085464, 0.2406635, 0.3279988, 0.5658381, 1.216548", \
"0.1533037, 0.1581698, 0.1701738, 0.2022243, 0.2894665, 0.527289, 1.177521");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1487673, 0.1523849, 0.1601083, 0.1762565, 0.2136291, 0.3123356, 0.5828741", \
"0.1524185, 0.1560363, 0.1637591, 0.1799075, 0.2172796, 0.3159858, 0.586524", \
"0.160783, 0.1644012, 0.1721243, 0.1882791, 0.2256621, 0.3243665, 0.5949041", \
"0.173193, 0.1768115, 0.1845343, 0.2006889, 0.2381101, 0.33689, 0.6074265", \
"0.1833257, 0.186944, 0.1946668, 0.210826, 0.2482505, 0.3472536, 0.6180591", \
"0.1791185, 0.1827365, 0.1904607, 0.2066267, 0.2440382, 0.3429976, 0.6147732", \
"0.1278845, 0.1315077, 0.1392393, 0.1553956, 0.1928235, 0.2917474, 0.563308");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01599331, 0.02078737, 0.03556451, 0.07952276, 0.2017176, 0.5373725, 1.45867", \
"0.01599149, 0.02078677, 0.03556398, 0.0795224, 0.2017178, 0.5373725, 1.45867", \
"0.01598974, 0.02078409, 0.03556345, 0.07952286, 0.2017182, 0.537373, 1.45867", \
"0.01598105, 0.02078261, 0.0355609, 0.07952342, 0.2017211, 0.537374, 1.45867", \
"0.01599802, 0.02079408, 0.03556586, 0.0795235, 0.2017217, 0.53738, 1.458672", \
"0.01603356, 0.02081834, 0.03557831, 0.07952385, 0.2017214, 0.5373797, 1.458682", \
"0.0163118, 0.02103989, 0.03567236, 0.07954264, 0.2017254, 0.5373842, 1.458693");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01149622, 0.01399459, 0.01995973, 0.0353632, 0.07921026, 0.205994, 0.5577419", \
"0.01150059, 0.01399205, 0.01996118, 0.03536265, 0.0792103, 0.2059939, 0.5577419", \
"0.01149867, 0.01399419, 0.0199593, 0.03536761, 0.07921276, 0.2059944, 0.5577421", \
"0.01150085, 0.01399307, 0.019961, 0.03536559, 0.07921617, 0.2059945, 0.5577436", \
"0.01150124, 0.0139945, 0.01996123, 0.03536834, 0.07921772, 0.2059993, 0.5577519", \
"0.01150476, 0.01400077, 0.01996553, 0.03537103, 0.07921726, 0.2059962, 0.5577652", \
"0.01153287, 0.01402978, 0.01998994, 0.03538744, 0.07922591, 0.205997, 0.5577737");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0350922, 0.03513529, 0.03524906, 0.03548801, 0.03585918, 0.03618785, 0.03636261", \
"0.03490757, 0.03495067, 0.03506446, 0.03530345, 0.03567442, 0.03600304, 0.03617785", \
"0.03451541, 0.03455856, 0.03467244, 0.03491152, 0.03528167, 0.0356102, 0.03578524", \
"0.03420865, 0.03425186, 0.03436586, 0.03460546, 0.03497623, 0.03530687, 0.03548244", \
"0.03441652, 0.03445921, 0.03457291, 0.03481187, 0.03517726, 0.0355057, 0.03566484", \
"0.03597209, 0.03601405, 0.03612651, 0.03636259, 0.0367205, 0.03704303, 0.03720602", \
"0.04121416, 0.04125178, 0.04135517, 0.04157591, 0.04191276, 0.04223474, 0.04238792");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0368309, 0.03694739, 0.03717131, 0.03742973, 0.03763005, 0.03773528, 0.0377947", \
"0.03664673, 0.03676323, 0.03698716, 0.03724557, 0.0374453, 0.03755026, 0.03760945", \
"0.03631507, 0.03643158, 0.0366555, 0.03691414, 0.03711256, 0.03721697, 0.037276", \
"0.03607933, 0.03619582, 0.03641975, 0.03667837, 0.03687847, 0.0369862, 0.03704528", \
"0.03630643, 0.03642282, 0.03664661, 0.03690587, 0.03710316, 0.0372246, 0.03730193", \
"0.03781264, 0.03792877, 0.03815232, 0.03841201, 0.03860309, 0.03871989, 0.03885757", \
"0.04282266, 0.04293802, 0.04316069, 0.04341991, 0.0435922, 0.04370443, 0.04384921");
                }
            }
        }
    }
}
