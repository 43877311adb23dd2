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
"0.1844463, 0.1892591, 0.201242, 0.2333552, 0.3206639, 0.5585885, 1.209806", \
"0.1910552, 0.1958681, 0.2078508, 0.2399642, 0.3272728, 0.5651973, 1.216415", \
"0.1917555, 0.1965688, 0.2085513, 0.2406643, 0.3279727, 0.5658971, 1.217115", \
"0.1737817, 0.1785953, 0.1905785, 0.2226911, 0.3099988, 0.5479229, 1.199142", \
"0.10496, 0.1097807, 0.1217652, 0.1538737, 0.2411772, 0.4791019, 1.130326");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1225842, 0.1261504, 0.1338206, 0.1499359, 0.1873595, 0.2861191, 0.5565439", \
"0.127417, 0.1309836, 0.1386536, 0.1547689, 0.1921904, 0.2909496, 0.5613808", \
"0.1401034, 0.1436698, 0.1513407, 0.1674556, 0.2048725, 0.3036299, 0.5740758", \
"0.1673175, 0.1708841, 0.1785544, 0.19467, 0.2320839, 0.3308433, 0.6013239", \
"0.2129076, 0.2164758, 0.2241496, 0.2402686, 0.2776828, 0.3764479, 0.646986", \
"0.2914219, 0.2949952, 0.3026753, 0.3188046, 0.3561738, 0.4549413, 0.7255348", \
"0.4401615, 0.4437498, 0.4514557, 0.4676159, 0.5050069, 0.6037235, 0.8743378");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01607332, 0.02082209, 0.03556758, 0.07952649, 0.2017201, 0.5373728, 1.45867", \
"0.01607354, 0.0208219, 0.03556767, 0.07952648, 0.2017201, 0.5373728, 1.45867", \
"0.01607041, 0.0208232, 0.03556656, 0.07952602, 0.2017203, 0.5373728, 1.45867", \
"0.01607389, 0.02082218, 0.03556778, 0.0795265, 0.2017201, 0.5373728, 1.45867", \
"0.01607944, 0.02082623, 0.03556973, 0.07952689, 0.2017205, 0.5373728, 1.45867", \
"0.01608153, 0.02082758, 0.03557042, 0.07952702, 0.2017205, 0.5373728, 1.45867", \
"0.01612547, 0.02086278, 0.0355854, 0.0795303, 0.201722, 0.537373, 1.45867");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01123979, 0.01376231, 0.01981021, 0.03529017, 0.07919024, 0.2059928, 0.5577419", \
"0.01124028, 0.01376259, 0.01981, 0.03529033, 0.07919023, 0.2059928, 0.5577419", \
"0.01124032, 0.01376243, 0.01981022, 0.03529014, 0.07919019, 0.2059928, 0.5577419", \
"0.01124178, 0.01376421, 0.01981174, 0.03529117, 0.07919049, 0.2059928, 0.5577419", \
"0.01125723, 0.01377953, 0.01982446, 0.03529925, 0.07919357, 0.2059933, 0.5577419", \
"0.01129379, 0.01381581, 0.01985705, 0.03531992, 0.07920045, 0.2059936, 0.5577419", \
"0.01140336, 0.01392487, 0.01995409, 0.03538273, 0.07922438, 0.2059968, 0.557742");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02748904, 0.02753036, 0.02764075, 0.02787439, 0.02824058, 0.02857308, 0.02875755", \
"0.02724492, 0.02728624, 0.02739663, 0.02763027, 0.02799625, 0.02832867, 0.02851314", \
"0.02696174, 0.02700306, 0.02711345, 0.02734708, 0.0277126, 0.02804485, 0.02822929", \
"0.02685016, 0.02689147, 0.02700185, 0.02723546, 0.0275998, 0.0279316, 0.02811602", \
"0.02725362, 0.02729469, 0.02740479, 0.02763824, 0.02800019, 0.02833103, 0.02851539", \
"0.02904078, 0.02908181, 0.029192, 0.02942537, 0.02977332, 0.03010219, 0.03028628", \
"0.03429738, 0.0343378, 0.0344468, 0.03467836, 0.03502446, 0.03534233, 0.03552735");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03460623, 0.0347244, 0.03495004, 0.03520874, 0.03541799, 0.03553334, 0.03563874", \
"0.0343491, 0.03446728, 0.03469291, 0.03495162, 0.03515992, 0.03527502, 0.03538452", \
"0.03420051, 0.03431867, 0.03454439, 0.03480302, 0.03500942, 0.03512385, 0.0352422", \
"0.03424023, 0.03435826, 0.03458362, 0.03484228, 0.03504536, 0.03515835, 0.03529111", \
"0.03474549, 0.03486239, 0.03508645, 0.03534554, 0.03554431, 0.03565455, 0.03579797", \
"0.03647889, 0.03659373, 0.036815, 0.0370746, 0.03724496, 0.03735147, 0.03747717", \
"0.04141564, 0.04152513, 0.0417406, 0.0420025, 0.0421819, 0.04226325, 0.04234285");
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
"0.1683367, 0.1731531, 0.1851504, 0.2172776, 0.304636, 0.5425714, 1.193765", \
"0.1808057, 0.1856213, 0.1976186, 0.229746, 0.3170997, 0.5550321, 1.206224", \
"0.1920287, 0.1968467, 0.2088434, 0.2409686, 0.3283165, 0.5662469, 1.217441", \
"0.1917259, 0.1965486, 0.2085464, 0.2406664, 0.3280008, 0.5659289, 1.217129", \
"0.1533037, 0.1581698, 0.1701738, 0.2022605, 0.2895466, 0.5274819, 1.178709");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1487673, 0.1523849, 0.1601083, 0.1762565, 0.2136291, 0.3123356, 0.5828741", \
"0.1524185, 0.1560363, 0.1637591, 0.1799075, 0.2172796, 0.3159858, 0.586524", \
"0.160783, 0.1644012, 0.1721243, 0.1882726, 0.2256439, 0.3243496, 0.5948876", \
"0.173193, 0.1768115, 0.1845343, 0.2006828, 0.2380522, 0.3367575, 0.6072962", \
"0.1833257, 0.186944, 0.1946668, 0.2108155, 0.248185, 0.3468908, 0.6174305", \
"0.1791185, 0.1827365, 0.1904607, 0.2066104, 0.2439818, 0.3426907, 0.6132376", \
"0.1278845, 0.1315077, 0.1392393, 0.1553973, 0.1927731, 0.2914888, 0.5620449");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01599331, 0.02078737, 0.03556451, 0.07952276, 0.2017176, 0.5373725, 1.45867", \
"0.01599149, 0.02078677, 0.03556398, 0.0795224, 0.2017178, 0.5373725, 1.45867", \
"0.01598974, 0.02078409, 0.03556345, 0.07952236, 0.2017177, 0.5373725, 1.45867", \
"0.01598105, 0.02078261, 0.0355609, 0.07952205, 0.2017176, 0.5373725, 1.45867", \
"0.01599802, 0.02079408, 0.03556586, 0.07952239, 0.201718, 0.5373726, 1.45867", \
"0.01603356, 0.02081834, 0.03557831, 0.07952297, 0.201718, 0.5373726, 1.45867", \
"0.0163118, 0.02103989, 0.03567236, 0.07954114, 0.2017242, 0.5373714, 1.45867");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01149622, 0.01399459, 0.01995973, 0.0353632, 0.07921026, 0.205994, 0.5577419", \
"0.01150059, 0.01399205, 0.01996118, 0.03536265, 0.0792103, 0.2059939, 0.5577419", \
"0.01149867, 0.01399419, 0.0199593, 0.03536337, 0.07921024, 0.205994, 0.5577419", \
"0.01150085, 0.01399307, 0.019961, 0.03536341, 0.07921037, 0.2059939, 0.5577419", \
"0.01150124, 0.0139945, 0.01996123, 0.03536383, 0.07921079, 0.205994, 0.5577419", \
"0.01150476, 0.01400077, 0.01996553, 0.03536604, 0.07921148, 0.2059941, 0.557742", \
"0.01153287, 0.01402978, 0.01998994, 0.03538296, 0.07921847, 0.2059956, 0.5577422");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0350922, 0.03513529, 0.03524906, 0.03548801, 0.03585918, 0.03618785, 0.03636261", \
"0.03490757, 0.03495067, 0.03506446, 0.03530345, 0.03567442, 0.03600304, 0.03617785", \
"0.03451541, 0.03455856, 0.03467244, 0.03491155, 0.03528221, 0.03561077, 0.03578574", \
"0.03420865, 0.03425186, 0.03436586, 0.03460512, 0.03497433, 0.03530231, 0.03547755", \
"0.03441652, 0.03445921, 0.03457291, 0.03481169, 0.03517665, 0.03550341, 0.0356796", \
"0.03597209, 0.03601405, 0.03612651, 0.03636286, 0.03671959, 0.03704437, 0.03722291", \
"0.04121416, 0.04125178, 0.04135517, 0.04157811, 0.04191742, 0.04224333, 0.04243421");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0368309, 0.03694739, 0.03717131, 0.03742973, 0.03763005, 0.03773528, 0.0377947", \
"0.03664673, 0.03676323, 0.03698716, 0.03724557, 0.0374453, 0.03755026, 0.03760945", \
"0.03631507, 0.03643158, 0.0366555, 0.03691391, 0.0371127, 0.03721721, 0.03727617", \
"0.03607933, 0.03619582, 0.03641975, 0.03667816, 0.03687516, 0.03697915, 0.03703822", \
"0.03630643, 0.03642282, 0.03664661, 0.03690508, 0.03709923, 0.03720171, 0.03726055", \
"0.03781264, 0.03792877, 0.03815232, 0.03841098, 0.03859934, 0.03869892, 0.03875731", \
"0.04282266, 0.04293802, 0.04316069, 0.04341981, 0.04358865, 0.0436839, 0.04373983");
                }
            }
        }
    }
}
