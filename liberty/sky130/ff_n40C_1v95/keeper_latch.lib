/* written by piqrit characterize --cell keeper_latch --corner ff_n40C_1v95 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_keeper_latch_ff_n40C_1v95") {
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
    lu_table_template ("pulse_16") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
    }
    cell ("keeper_latch") {
        area : 10.0096;
        cell_leakage_power : 0.1373625;
        leakage_power () {
            when : "!S&!R&Q";
            value : 0.1373623;
        }
        leakage_power () {
            when : "!S&!R&!Q";
            value : 0.1373625;
        }
        leakage_power () {
            when : "S&!R&Q";
            value : 0.1373625;
        }
        leakage_power () {
            when : "!S&R&!Q";
            value : 0.1373625;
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
            clear : "R";
            preset : "S";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.001196515;
            rise_capacitance : 0.001303771;
            fall_capacitance : 0.001089259;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_16") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.02756082, 0.03081606, 0.0358332, 0.04289368, 0.05170642, 0.05627419, 0.06176261, 0.06453444, 0.06748769, 0.074488, 0.08802166, 0.1045791, 0.1244841, 0.1494037, 0.1830495, 0.2354935");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-5.035507e-09, -1.777507e-09, -3.35254e-10, -1.305253e-11, 7.087746e-10, 2.594468e-10, 3.360912e-10, 2.88444e-10");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-4.061891e-09, -1.414249e-09, -2.821606e-10, 1.991865e-10, 2.206845e-10, 3.929772e-10, 5.108841e-10, 9.5775e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001196515;
            rise_capacitance : 0.001303771;
            fall_capacitance : 0.001089259;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_16") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.06547, 0.08067, 0.08955, 0.09941, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.03300046, 0.03595208, 0.04068562, 0.04748944, 0.05647932, 0.06198317, 0.06806492, 0.0717999, 0.07488957, 0.08266352, 0.1006684, 0.1226906, 0.1490996, 0.1812293, 0.220702, 0.2717233");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-5.035539e-09, -1.777547e-09, -3.353014e-10, -1.310902e-11, 7.086632e-10, 2.59142e-10, 3.356425e-10, 2.880639e-10");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    values ("-4.061954e-09, -1.41433e-09, -2.822509e-10, 1.991004e-10, 2.204779e-10, 3.925081e-10, 5.099465e-10, 9.568602e-10");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2026087;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02395203, 0.02941038, 0.04313401, 0.07758307, 0.1686336, 0.4167785, 1.097209", \
"0.02878142, 0.03409392, 0.0476367, 0.08209096, 0.1732638, 0.4215016, 1.101957", \
"0.03795074, 0.04329151, 0.05662221, 0.09093427, 0.1822231, 0.4306351, 1.111122", \
"0.05128943, 0.05743249, 0.07090972, 0.1050946, 0.1963012, 0.4450905, 1.125536", \
"0.07032367, 0.07851171, 0.09349634, 0.1273541, 0.2182526, 0.466867, 1.148024", \
"0.1003889, 0.1108215, 0.1296785, 0.1638329, 0.2536199, 0.5017246, 1.183621", \
"0.1230574, 0.1343886, 0.1554967, 0.1904532, 0.2794274, 0.5268417, 1.208301", \
"0.1538782, 0.1659073, 0.1890861, 0.2252941, 0.3132618, 0.559615, 1.239734");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.00877039, 0.01531526, 0.03319878, 0.0810718, 0.2132035, 0.5773054, 1.577034", \
"0.008818974, 0.0153361, 0.03318781, 0.08106018, 0.2133333, 0.5773356, 1.577055", \
"0.01001177, 0.01600985, 0.03334483, 0.08106132, 0.2134059, 0.5776885, 1.577133", \
"0.01334462, 0.01848902, 0.03442446, 0.08139006, 0.2133325, 0.5778339, 1.577403", \
"0.01891063, 0.02454174, 0.03793771, 0.08206255, 0.2136208, 0.5780191, 1.5785", \
"0.02673963, 0.03407671, 0.04625799, 0.08426938, 0.2137256, 0.5779962, 1.578728", \
"0.0320695, 0.03988779, 0.05224112, 0.08664083, 0.2137559, 0.5779674, 1.579116", \
"0.03871808, 0.04654201, 0.05909572, 0.08993719, 0.2138583, 0.5783558, 1.578964");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0130926, 0.01328142, 0.01360056, 0.01390991, 0.01408544, 0.01415813, 0.01418394", \
"0.01318818, 0.01331768, 0.0135773, 0.01390327, 0.01413443, 0.01424167, 0.01428226", \
"0.01371356, 0.01376268, 0.01392148, 0.01421554, 0.01450647, 0.01467207, 0.01474057", \
"0.01501379, 0.01496762, 0.01498683, 0.01515788, 0.01544441, 0.01567406, 0.01578797", \
"0.01786777, 0.01769091, 0.01752513, 0.01747304, 0.01761873, 0.01785564, 0.01802316", \
"0.02390389, 0.02353162, 0.02310839, 0.02272419, 0.0225094, 0.02255824, 0.02271629", \
"0.02906639, 0.02856767, 0.02797711, 0.02738169, 0.02689355, 0.02670835, 0.02677594", \
"0.0365382, 0.03589231, 0.03510702, 0.03427358, 0.03344695, 0.03290065, 0.03276243");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.07208982, 0.07782684, 0.08902526, 0.1101789, 0.1550573, 0.2681601, 0.5764241", \
"0.07634423, 0.08206248, 0.09324989, 0.1143946, 0.1592722, 0.2723809, 0.5806465", \
"0.08537347, 0.09108622, 0.1022489, 0.1233869, 0.1682669, 0.2814119, 0.5896739", \
"0.1005568, 0.1062712, 0.1174303, 0.1385897, 0.183486, 0.2966384, 0.6050051", \
"0.1250308, 0.1307468, 0.1419139, 0.163077, 0.2080099, 0.3211674, 0.629636", \
"0.1647787, 0.170503, 0.1816697, 0.2028838, 0.2478746, 0.3610628, 0.66956", \
"0.1933741, 0.1991119, 0.2102911, 0.2315342, 0.2765649, 0.3897903, 0.6983924", \
"0.230392, 0.2361452, 0.2473566, 0.2686371, 0.3137108, 0.4269687, 0.7355858");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01123376, 0.01527213, 0.02365606, 0.04245155, 0.09233573, 0.2363539, 0.6405453", \
"0.01124694, 0.0152733, 0.02366366, 0.04245316, 0.09237168, 0.2364921, 0.6406195", \
"0.01125123, 0.01527921, 0.02366383, 0.04244615, 0.09235457, 0.2365703, 0.6409994", \
"0.01129231, 0.01532451, 0.02371034, 0.04248598, 0.09236977, 0.2366414, 0.6411273", \
"0.01135599, 0.0153918, 0.02379532, 0.04252337, 0.09235736, 0.2366067, 0.6412121", \
"0.01149827, 0.01553186, 0.02391964, 0.0426265, 0.0924172, 0.2365377, 0.6410785", \
"0.01162476, 0.01565466, 0.02403362, 0.04268604, 0.09245203, 0.2365311, 0.6412737", \
"0.01180831, 0.0158164, 0.02416053, 0.04278217, 0.09248196, 0.2366527, 0.6412527");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01296955, 0.01299174, 0.01325995, 0.01362235, 0.01384903, 0.01394544, 0.013982", \
"0.01308258, 0.01309481, 0.01335573, 0.0137136, 0.01394058, 0.01403873, 0.01407553", \
"0.01364393, 0.01365033, 0.01389765, 0.01424893, 0.01447838, 0.01457841, 0.01461606", \
"0.014987, 0.01498386, 0.01521248, 0.01555486, 0.01579233, 0.01589938, 0.01594078", \
"0.01790315, 0.01788899, 0.01809147, 0.01841932, 0.01867281, 0.01879638, 0.01884491", \
"0.02403172, 0.02400277, 0.02417303, 0.02448301, 0.0247569, 0.02490716, 0.0249695", \
"0.02924764, 0.02920826, 0.02936836, 0.02967133, 0.02995509, 0.03011897, 0.03019096", \
"0.03677254, 0.03671919, 0.03686618, 0.03717, 0.03746262, 0.0376433, 0.03772561");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.2026087;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.07208982, 0.07782709, 0.08902521, 0.1101789, 0.1550573, 0.2681601, 0.5764241", \
"0.07634423, 0.08206421, 0.09324989, 0.1143946, 0.1592722, 0.2723809, 0.5806465", \
"0.08537347, 0.09108537, 0.1022489, 0.1233869, 0.1682669, 0.2814119, 0.5896739", \
"0.1005568, 0.1062711, 0.1174303, 0.1385897, 0.1834858, 0.2966384, 0.6050051", \
"0.1250308, 0.1307454, 0.1419139, 0.163077, 0.2080099, 0.3211674, 0.629636", \
"0.1647787, 0.1705034, 0.1816697, 0.2028838, 0.2478746, 0.3610628, 0.66956", \
"0.1933741, 0.1991067, 0.2102911, 0.2315342, 0.2765649, 0.3897903, 0.6983924", \
"0.230392, 0.2361451, 0.2473566, 0.2686371, 0.3137108, 0.4269687, 0.7355857");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01123376, 0.01527279, 0.02365614, 0.04245155, 0.09233571, 0.2363539, 0.6405453", \
"0.01124694, 0.01527416, 0.02366365, 0.04245316, 0.09237168, 0.2364921, 0.6406195", \
"0.01125122, 0.01527574, 0.02366383, 0.04244611, 0.09235423, 0.2365703, 0.6409994", \
"0.01129231, 0.01532506, 0.02371034, 0.04248598, 0.09237316, 0.2366414, 0.6411273", \
"0.01135599, 0.01539215, 0.02379532, 0.04252337, 0.0923575, 0.2366067, 0.6412121", \
"0.01149827, 0.01552922, 0.02391964, 0.0426265, 0.0924172, 0.2365377, 0.6410785", \
"0.01162476, 0.01565395, 0.02403362, 0.04268604, 0.09245203, 0.2365311, 0.6412737", \
"0.01180831, 0.01581643, 0.02416053, 0.04278217, 0.09248196, 0.2366527, 0.6412527");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01296955, 0.01299174, 0.01325995, 0.01362235, 0.01384903, 0.01394544, 0.013982", \
"0.01308258, 0.01309486, 0.01335573, 0.0137136, 0.01394058, 0.01403873, 0.01407553", \
"0.01364393, 0.01365039, 0.01389765, 0.01424893, 0.01447838, 0.01457841, 0.01461606", \
"0.014987, 0.01498392, 0.01521248, 0.01555486, 0.01579233, 0.01589938, 0.01594078", \
"0.01790315, 0.01788897, 0.01809147, 0.01841932, 0.01867282, 0.01879638, 0.01884491", \
"0.02403172, 0.02400271, 0.02417303, 0.02448301, 0.0247569, 0.02490716, 0.0249695", \
"0.02924764, 0.02920763, 0.02936836, 0.02967133, 0.02995509, 0.03011897, 0.03019096", \
"0.03677254, 0.03671918, 0.03686618, 0.03717, 0.03746262, 0.0376433, 0.03772561");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02395203, 0.02941038, 0.04313401, 0.07758307, 0.1686336, 0.4167785, 1.097209", \
"0.02878142, 0.03409392, 0.0476367, 0.08209096, 0.1732638, 0.4215017, 1.101957", \
"0.03795074, 0.04329151, 0.05662221, 0.09093427, 0.1822231, 0.4306351, 1.111122", \
"0.05128943, 0.05743249, 0.07090972, 0.1050946, 0.1963012, 0.4450905, 1.125536", \
"0.07032367, 0.07851171, 0.09349634, 0.1273541, 0.2182526, 0.466867, 1.148024", \
"0.1003889, 0.1108215, 0.1296785, 0.1638329, 0.2536199, 0.5017246, 1.183621", \
"0.1230574, 0.1343886, 0.1554967, 0.1904532, 0.2794274, 0.5268417, 1.208301", \
"0.1538782, 0.1659073, 0.1890861, 0.2252941, 0.3132618, 0.559615, 1.239734");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.00877039, 0.01531526, 0.03319878, 0.0810718, 0.2132035, 0.5773054, 1.577034", \
"0.008818974, 0.0153361, 0.03318781, 0.08106018, 0.2133333, 0.5773358, 1.577055", \
"0.01001177, 0.01600985, 0.03334483, 0.08106132, 0.2134057, 0.5776885, 1.577133", \
"0.01334462, 0.01848902, 0.03442446, 0.08139006, 0.2133325, 0.5778339, 1.577403", \
"0.01891063, 0.02454174, 0.03793771, 0.08206255, 0.2136208, 0.5780191, 1.5785", \
"0.02673963, 0.03407671, 0.04625799, 0.08426938, 0.2137256, 0.5779962, 1.578728", \
"0.0320695, 0.03988779, 0.05224112, 0.08664083, 0.2137559, 0.5779674, 1.579116", \
"0.03871808, 0.04654201, 0.05909572, 0.08993719, 0.2138583, 0.5783558, 1.578964");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 0.988, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0130926, 0.01328142, 0.01360056, 0.01390991, 0.01408544, 0.01415813, 0.01418394", \
"0.01318818, 0.01331768, 0.0135773, 0.01390327, 0.01413443, 0.01424167, 0.01428226", \
"0.01371356, 0.01376268, 0.01392148, 0.01421554, 0.01450647, 0.01467207, 0.01474057", \
"0.01501379, 0.01496762, 0.01498683, 0.01515788, 0.01544441, 0.01567406, 0.01578797", \
"0.01786777, 0.01769091, 0.01752513, 0.01747304, 0.01761873, 0.01785564, 0.01802316", \
"0.02390389, 0.02353162, 0.02310839, 0.02272419, 0.0225094, 0.02255824, 0.02271629", \
"0.02906639, 0.02856767, 0.02797711, 0.02738169, 0.02689355, 0.02670835, 0.02677594", \
"0.0365382, 0.03589231, 0.03510702, 0.03427358, 0.03344695, 0.03290065, 0.03276243");
                }
            }
        }
    }
}
