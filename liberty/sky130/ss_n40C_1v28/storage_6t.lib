/* written by piqrit characterize --cell storage_6t --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_storage_6t_ss_n40C_1v28") {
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
    nom_voltage : 1.28;
    nom_temperature : -40;
    operating_conditions ("ss_n40C_1v28") {
        process : 1;
        voltage : 1.28;
        temperature : -40;
    }
    default_operating_conditions : "ss_n40C_1v28";
    voltage_map ("VPWR", 1.28);
    voltage_map ("VPB", 1.28);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.223607, 5");
        index_2 ("0.01, 0.223607, 5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.223607, 5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    }
    cell ("storage_6t") {
        area : 3.7536;
        cell_leakage_power : 0.004981678;
        leakage_power () {
            when : "!WL&Q";
            value : 0.004981677;
        }
        leakage_power () {
            when : "!WL&!Q";
            value : 0.00498168;
        }
        leakage_power () {
            when : "WL&BL&!BL_N&Q";
            value : 0.004981677;
        }
        leakage_power () {
            when : "WL&!BL&BL_N&!Q";
            value : 0.004981679;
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
            enable : "WL";
            data_in : "BL";
        }
        pin ("WL") {
            direction : "input";
            clock : "true";
            capacitance : 0.0007947754;
            rise_capacitance : 0.0007947184;
            fall_capacitance : 0.0007948324;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.223607, 5");
                    values ("0.3720222, 0.6274422, 5.763286");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-0.0001635385, -0.0001635384, -0.0001635387, -0.0001635385, -0.0001635383, -0.0001635382, -0.0001635382");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.0001635374, 0.0001635378, 0.000163538, 0.0001635379, 0.0001635381, 0.0001635382, 0.0001635383");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-0.0001635385, -0.0001635384, -0.0001635387, -0.0001635385, -0.0001635383, -0.0001635382, -0.0001635382");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.0001635374, 0.0001635378, 0.000163538, 0.0001635379, 0.0001635381, 0.0001635382, 0.0001635383");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001792801;
            rise_capacitance : 0.0001792813;
            fall_capacitance : 0.0001792789;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.3707939, 0.5011656, 3.405007", \
"0.5040289, 0.6336867, 3.553028", \
"4.149811, 4.248681, 6.828579");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.2621461, 0.3985021, 3.269161", \
"0.3967589, 0.5326344, 3.420546", \
"4.080234, 4.1177, 6.700045");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-0.03270103, -0.1517827, -2.276772", \
"-0.1687651, -0.3070927, -2.454891", \
"-2.341944, -2.501448, -6.257375");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-0.01411733, -0.1126339, -1.837131", \
"-0.1205994, -0.2709153, -2.351829", \
"-1.901604, -2.064241, -5.933176");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("1.526334e-09, 1.525976e-09, 1.524472e-09, 1.52583e-09, 1.524516e-09, 1.523436e-09, 1.523055e-09");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-1.524037e-09, -1.519618e-09, -1.52192e-09, -1.519332e-09, -1.522157e-09, -1.512868e-09, -1.51551e-09");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-1.523997e-09, -1.51966e-09, -1.52192e-09, -1.519357e-09, -1.522159e-09, -1.512867e-09, -1.515586e-09");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("1.526353e-09, 1.525933e-09, 1.524457e-09, 1.525803e-09, 1.52451e-09, 1.523441e-09, 1.5231e-09");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.0001792781;
            rise_capacitance : 0.0001792793;
            fall_capacitance : 0.000179277;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.2621461, 0.3985021, 3.269161", \
"0.3967589, 0.5326344, 3.420546", \
"4.080234, 4.1177, 6.700045");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.3707939, 0.5011656, 3.405007", \
"0.5040289, 0.6336867, 3.553028", \
"4.149811, 4.248681, 6.828579");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-0.01411733, -0.1126339, -1.837131", \
"-0.1205994, -0.2709153, -2.351829", \
"-1.901604, -2.064241, -5.933176");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-0.03270103, -0.1517827, -2.276772", \
"-0.1687651, -0.3070927, -2.454891", \
"-2.341944, -2.501448, -6.257375");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-1.524037e-09, -1.519618e-09, -1.52192e-09, -1.519332e-09, -1.522157e-09, -1.512868e-09, -1.51551e-09");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("1.526334e-09, 1.525976e-09, 1.524472e-09, 1.52583e-09, 1.524516e-09, 1.523436e-09, 1.523055e-09");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("1.526353e-09, 1.525933e-09, 1.524457e-09, 1.525803e-09, 1.52451e-09, 1.523441e-09, 1.5231e-09");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-1.523997e-09, -1.51966e-09, -1.52192e-09, -1.519357e-09, -1.522159e-09, -1.512867e-09, -1.515586e-09");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.01;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1408369, 0.1591443, 0.1890987, 0.2381149, 0.3183383, 0.4499019, 0.6659732", \
"0.1521323, 0.1704381, 0.200418, 0.2494447, 0.3296507, 0.4611434, 0.677076", \
"0.1846827, 0.2029822, 0.2329353, 0.2819415, 0.3621248, 0.493581, 0.7093837", \
"0.2778648, 0.296092, 0.3259608, 0.3748755, 0.4549528, 0.5862395, 0.8018171", \
"0.5430848, 0.5606441, 0.5895595, 0.6375335, 0.7171381, 0.8484489, 1.064296", \
"1.226826, 1.257212, 1.302559, 1.368121, 1.459901, 1.589568, 1.801673", \
"2.91023, 2.965854, 3.048973, 3.169203, 3.336884, 3.563333, 3.86114");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03834558, 0.04261169, 0.04960152, 0.06105586, 0.07984753, 0.1107388, 0.1615609", \
"0.04962863, 0.05390944, 0.06091947, 0.07239836, 0.09120466, 0.1220807, 0.1728563", \
"0.08226199, 0.08650606, 0.09347501, 0.1049207, 0.1236873, 0.1545353, 0.2052418", \
"0.1755605, 0.1802341, 0.1872728, 0.1983867, 0.2168336, 0.2473562, 0.2977605", \
"0.4110008, 0.4195027, 0.4322785, 0.450819, 0.4768601, 0.5121583, 0.5619395", \
"1.004555, 1.020139, 1.043561, 1.077633, 1.125351, 1.190011, 1.275098", \
"2.548813, 2.577031, 2.61969, 2.682024, 2.769655, 2.888657, 3.045265");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.167753, 0.194098, 0.2384854, 0.3126372, 0.4334317, 0.6298271, 0.9511166", \
"0.167881, 0.1942157, 0.2385738, 0.3128829, 0.4337862, 0.6303053, 0.9517567", \
"0.1679132, 0.194309, 0.2387103, 0.3129419, 0.4340414, 0.6307345, 0.9524149", \
"0.1702355, 0.1970654, 0.2419804, 0.3157429, 0.435569, 0.6314784, 0.9530409", \
"0.2311578, 0.2532197, 0.2904707, 0.353913, 0.4622113, 0.6468219, 0.9599476", \
"0.4000063, 0.4254546, 0.4629543, 0.5168332, 0.6063141, 0.7645709, 1.045051", \
"0.6858821, 0.7359716, 0.8097325, 0.9143948, 1.056996, 1.24441, 1.490111");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03673737, 0.04222665, 0.05123143, 0.06609983, 0.09060742, 0.1309214, 0.1973312", \
"0.03670282, 0.04216902, 0.05118683, 0.06605233, 0.09054723, 0.1308505, 0.1973288", \
"0.03658123, 0.04198913, 0.05105691, 0.0659849, 0.09045779, 0.1307929, 0.1972315", \
"0.04668922, 0.05059331, 0.05758501, 0.06989392, 0.09181259, 0.1306165, 0.1970861", \
"0.08893507, 0.09415257, 0.1018736, 0.1128776, 0.1280457, 0.1554454, 0.2087138", \
"0.1716871, 0.1817287, 0.1965004, 0.2173824, 0.24586, 0.2833089, 0.3316218", \
"0.3253228, 0.3439031, 0.3724469, 0.413133, 0.4693382, 0.5431368, 0.6363491");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128411, 0.001075556, 0.0009871805, 0.0008391823, 0.0005920922, 0.0001810253, -0.0004995701", \
"0.001117336, 0.001065165, 0.0009776577, 0.0008304421, 0.0005835901, 0.0001717228, -0.0005109313", \
"0.001110878, 0.001058275, 0.000970343, 0.0008229346, 0.0005761647, 0.0001640066, -0.0005208532", \
"0.001138756, 0.001085644, 0.0009967738, 0.0008477549, 0.0005978815, 0.0001810207, -0.0005099379", \
"0.001236164, 0.00118113, 0.001090522, 0.0009410289, 0.0006945738, 0.0002831823, -0.0004058409", \
"0.001506038, 0.001451661, 0.001360722, 0.001208718, 0.0009557936, 0.0005385997, -0.0001425595", \
"0.002183294, 0.002137354, 0.002058048, 0.001920275, 0.001682171, 0.001274978, 0.0005894574");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128427, 0.001075525, 0.0009871266, 0.0008389805, 0.0005917062, 0.0001805599, -0.0004999578", \
"0.001117385, 0.001065137, 0.0009775854, 0.0008303345, 0.0005833832, 0.0001712907, -0.0005120801", \
"0.001110869, 0.00105835, 0.0009704396, 0.0008230894, 0.0005763726, 0.0001640489, -0.0005211556", \
"0.001138903, 0.00108578, 0.0009969091, 0.0008479482, 0.0005981597, 0.0001815215, -0.0005092003", \
"0.001237051, 0.001182161, 0.001091419, 0.0009419432, 0.0006956402, 0.0002846941, -0.0004041639", \
"0.001508517, 0.001454479, 0.00136363, 0.001211868, 0.0009595502, 0.0005429125, -0.0001380832", \
"0.002188145, 0.002143908, 0.002065346, 0.001926668, 0.001689717, 0.001283783, 0.0005998555");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1408373, 0.159145, 0.1890965, 0.238109, 0.3183253, 0.4498869, 0.6659594", \
"0.1521212, 0.1704274, 0.2004115, 0.2494374, 0.32964, 0.4611336, 0.6770397", \
"0.1846841, 0.2029736, 0.2329278, 0.2819218, 0.3620832, 0.4935257, 0.7093293", \
"0.2778537, 0.2960742, 0.325944, 0.3748503, 0.4549096, 0.58618, 0.801727", \
"0.5430664, 0.5606257, 0.5895362, 0.6375009, 0.7170953, 0.8483827, 1.064184", \
"1.226814, 1.257177, 1.302538, 1.368123, 1.459857, 1.58949, 1.801547", \
"2.910271, 2.965824, 3.048945, 3.169196, 3.336856, 3.56326, 3.861029");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03834554, 0.04261312, 0.04960328, 0.06106056, 0.07985792, 0.1107518, 0.1615712", \
"0.04963523, 0.05391823, 0.06092858, 0.07240801, 0.09121055, 0.1220914, 0.1728732", \
"0.08226901, 0.08651718, 0.09349194, 0.1049375, 0.123725, 0.1545847, 0.2053075", \
"0.1755707, 0.1802499, 0.1872907, 0.1984079, 0.2168705, 0.2474166, 0.2978531", \
"0.4110341, 0.4195523, 0.4323154, 0.450863, 0.4768907, 0.5122389, 0.5620555", \
"1.004581, 1.020192, 1.043625, 1.077702, 1.12544, 1.190147, 1.275279", \
"2.548815, 2.577054, 2.619712, 2.682038, 2.769672, 2.888729, 3.045433");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1677379, 0.194104, 0.2384853, 0.3126331, 0.4334416, 0.6298216, 0.9511251", \
"0.1678908, 0.1940896, 0.2385812, 0.3128673, 0.4338115, 0.6302929, 0.9517438", \
"0.1679947, 0.1943401, 0.2387211, 0.3130749, 0.4340218, 0.6307583, 0.9525481", \
"0.170228, 0.1971233, 0.2419932, 0.3158058, 0.4355426, 0.631358, 0.953049", \
"0.2311901, 0.2532274, 0.2905376, 0.3539402, 0.4623155, 0.6469102, 0.9597665", \
"0.4000322, 0.4255052, 0.4630245, 0.5169197, 0.6065359, 0.7648044, 1.044977", \
"0.6859215, 0.7359259, 0.8097742, 0.9144468, 1.057006, 1.244547, 1.490341");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0367413, 0.04222698, 0.05123229, 0.06609695, 0.09060099, 0.1309281, 0.1973372", \
"0.03670899, 0.04219279, 0.05119816, 0.06605522, 0.09053462, 0.1308694, 0.1973029", \
"0.03657632, 0.0419982, 0.05108363, 0.06596327, 0.09049537, 0.1307836, 0.1971821", \
"0.04668374, 0.05062094, 0.0575466, 0.06988245, 0.09177752, 0.1306621, 0.1970687", \
"0.08890023, 0.09410986, 0.1018259, 0.1128231, 0.127977, 0.1553657, 0.2087378", \
"0.1716602, 0.1816738, 0.1964055, 0.2172885, 0.2456938, 0.2831511, 0.3313733", \
"0.3254821, 0.3440089, 0.3724186, 0.4132187, 0.4694084, 0.5429114, 0.6359371");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128427, 0.001075525, 0.0009871266, 0.0008389805, 0.0005917062, 0.0001805599, -0.0004999578", \
"0.001117385, 0.001065137, 0.0009775854, 0.0008303345, 0.0005833832, 0.0001712907, -0.0005120801", \
"0.001110858, 0.001058347, 0.0009704155, 0.0008230819, 0.0005763726, 0.0001640489, -0.0005211556", \
"0.001138888, 0.001085781, 0.000996898, 0.0008479657, 0.0005981523, 0.0001815259, -0.0005091635", \
"0.001236928, 0.001181997, 0.001091427, 0.0009419134, 0.0006955724, 0.0002847015, -0.0004041632", \
"0.001508535, 0.001454481, 0.001363643, 0.001212167, 0.000959449, 0.0005424212, -0.0001383542", \
"0.002188145, 0.002142619, 0.002065326, 0.001926606, 0.00168946, 0.001283767, 0.0006004381");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128411, 0.001075556, 0.0009871805, 0.0008391823, 0.0005920922, 0.0001810253, -0.0004995701", \
"0.001117336, 0.001065165, 0.0009776577, 0.0008304421, 0.0005835901, 0.0001717228, -0.0005109313", \
"0.001110878, 0.001058279, 0.0009703431, 0.0008229352, 0.0005761647, 0.0001640066, -0.0005208532", \
"0.001138739, 0.001085644, 0.0009967739, 0.0008477548, 0.000597876, 0.0001810208, -0.0005099381", \
"0.001236174, 0.001181123, 0.00109052, 0.0009410344, 0.0006945649, 0.0002832326, -0.0004058413", \
"0.001506044, 0.001451659, 0.001360729, 0.001208713, 0.0009557868, 0.0005387191, -0.0001425613", \
"0.002183293, 0.002137355, 0.002058027, 0.001920269, 0.001682191, 0.001275009, 0.0005894827");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1423296, 0.1606753, 0.1906684, 0.2397362, 0.3200213, 0.451652, 0.6677853", \
"0.1528791, 0.171222, 0.2012449, 0.2503412, 0.3306577, 0.4623058, 0.6784442", \
"0.183616, 0.2018949, 0.2318349, 0.2808386, 0.3610789, 0.492665, 0.7087628", \
"0.273823, 0.2918138, 0.321357, 0.369891, 0.4495507, 0.5804707, 0.7958728", \
"0.5263087, 0.5479025, 0.5808404, 0.6306178, 0.7086355, 0.8367345, 1.049398", \
"1.134534, 1.166645, 1.216531, 1.292307, 1.404415, 1.565522, 1.790751", \
"2.668497, 2.716143, 2.79015, 2.902672, 3.069753, 3.312604, 3.658541");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03982903, 0.04412729, 0.05115486, 0.06265735, 0.08150811, 0.1124492, 0.1633158", \
"0.05036847, 0.05467857, 0.06172075, 0.0732492, 0.09212496, 0.1230946, 0.1739917", \
"0.08109807, 0.08532682, 0.09227527, 0.1036993, 0.1224782, 0.1533776, 0.2042242", \
"0.1682684, 0.1732942, 0.1809248, 0.192231, 0.2104638, 0.2407159, 0.2909041", \
"0.3838152, 0.3924102, 0.4054168, 0.4246298, 0.4520411, 0.4899094, 0.541365", \
"0.9315273, 0.9458849, 0.9677438, 1.000101, 1.046605, 1.111283, 1.198893", \
"2.375762, 2.3995, 2.435757, 2.489613, 2.567284, 2.676105, 2.824329");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1677299, 0.1940786, 0.2384422, 0.312537, 0.4332855, 0.6296164, 0.9508601", \
"0.1678807, 0.1941575, 0.2384712, 0.3125911, 0.4333385, 0.6296551, 0.9507834", \
"0.1678869, 0.1941169, 0.2383699, 0.3124313, 0.4331648, 0.6295756, 0.9508343", \
"0.1670852, 0.1930374, 0.2368376, 0.3103087, 0.4310232, 0.6276521, 0.9493753", \
"0.1677303, 0.1921433, 0.2322451, 0.2987027, 0.4135989, 0.613029, 0.9386907", \
"0.1739436, 0.1984741, 0.23891, 0.3060053, 0.4172386, 0.6000464, 0.900168", \
"0.1861999, 0.210893, 0.2517808, 0.3192518, 0.4307922, 0.6146818, 0.917871");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03677242, 0.04226319, 0.05128247, 0.066164, 0.09064998, 0.1309604, 0.1973892", \
"0.03677968, 0.04228135, 0.05129544, 0.06618118, 0.09069446, 0.1310605, 0.1975648", \
"0.03733117, 0.04253917, 0.05141809, 0.06627262, 0.09077453, 0.1311175, 0.1976135", \
"0.05352102, 0.05704039, 0.06333461, 0.07473479, 0.09533105, 0.1324485, 0.1979623", \
"0.105047, 0.110617, 0.1188826, 0.1309493, 0.1478592, 0.1731383, 0.222455", \
"0.208868, 0.219349, 0.2347721, 0.2568842, 0.2875927, 0.3286316, 0.3826358", \
"0.4071177, 0.4273649, 0.4575667, 0.501299, 0.5613674, 0.6411013, 0.743367");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001121064, 0.001069294, 0.000982229, 0.0008358064, 0.0005905585, 0.0001812897, -0.0004976714", \
"0.001114426, 0.001063109, 0.0009768561, 0.000831574, 0.0005875666, 0.0001795914, -0.0004982735", \
"0.001130671, 0.00107731, 0.0009886638, 0.0008409379, 0.0005947395, 0.0001852029, -0.0004937014", \
"0.00126988, 0.001211095, 0.001114385, 0.0009555761, 0.0006947373, 0.0002671123, -0.0004307777", \
"0.0017939, 0.001738587, 0.001638013, 0.00145596, 0.001156989, 0.0006908797, -5.4333e-05", \
"0.002860012, 0.002846041, 0.002813022, 0.002735765, 0.002562256, 0.002182927, 0.001394847", \
"0.005135578, 0.005176102, 0.00522866, 0.005283379, 0.005311422, 0.005247404, 0.004949821");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001121074, 0.00106927, 0.0009822159, 0.000835856, 0.0005905598, 0.0001812918, -0.0004976703", \
"0.001114452, 0.001063089, 0.0009768689, 0.0008315915, 0.0005875275, 0.0001795708, -0.0004982216", \
"0.00113073, 0.001077334, 0.0009886905, 0.0008409513, 0.0005947791, 0.0001852588, -0.0004936801", \
"0.001270566, 0.001211329, 0.001114655, 0.0009558794, 0.0006950307, 0.0002674704, -0.0004303815", \
"0.001795785, 0.00174039, 0.00163887, 0.00145653, 0.001157676, 0.0006919747, -5.327476e-05", \
"0.002864102, 0.002850121, 0.002815953, 0.002737619, 0.002563504, 0.002184189, 0.001396781", \
"0.005142347, 0.005184516, 0.005235819, 0.005288053, 0.005314554, 0.005249999, 0.004952425");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.01;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1408373, 0.159145, 0.1890965, 0.238109, 0.3183253, 0.4498869, 0.6659594", \
"0.1521212, 0.1704274, 0.2004115, 0.2494374, 0.32964, 0.4611336, 0.6770397", \
"0.1846841, 0.2029736, 0.2329278, 0.2819218, 0.3620832, 0.4935257, 0.7093293", \
"0.2778537, 0.2960742, 0.325944, 0.3748503, 0.4549096, 0.58618, 0.801727", \
"0.5430664, 0.5606257, 0.5895362, 0.6375009, 0.7170953, 0.8483827, 1.064184", \
"1.226814, 1.257177, 1.302538, 1.368123, 1.459857, 1.58949, 1.801547", \
"2.910271, 2.965824, 3.048945, 3.169196, 3.336856, 3.56326, 3.861029");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03834554, 0.04261312, 0.04960328, 0.06106056, 0.07985792, 0.1107518, 0.1615712", \
"0.04963523, 0.05391823, 0.06092858, 0.07240801, 0.09121055, 0.1220914, 0.1728732", \
"0.08226901, 0.08651718, 0.09349194, 0.1049375, 0.123725, 0.1545847, 0.2053075", \
"0.1755707, 0.1802499, 0.1872907, 0.1984079, 0.2168705, 0.2474166, 0.2978531", \
"0.4110341, 0.4195523, 0.4323154, 0.450863, 0.4768907, 0.5122389, 0.5620555", \
"1.004581, 1.020192, 1.043625, 1.077702, 1.12544, 1.190147, 1.275279", \
"2.548815, 2.577054, 2.619712, 2.682038, 2.769672, 2.888729, 3.045433");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1677379, 0.194104, 0.2384853, 0.3126331, 0.4334416, 0.6298216, 0.9511251", \
"0.1678908, 0.1940896, 0.2385812, 0.3128673, 0.4338115, 0.6302929, 0.9517438", \
"0.1679947, 0.1943401, 0.2387211, 0.3130749, 0.4340218, 0.6307583, 0.9525481", \
"0.170228, 0.1971233, 0.2419932, 0.3158058, 0.4355426, 0.631358, 0.953049", \
"0.2311901, 0.2532274, 0.2905377, 0.3539402, 0.4623154, 0.6469102, 0.9597665", \
"0.4000322, 0.4255052, 0.4630245, 0.5169197, 0.6065359, 0.7648044, 1.044977", \
"0.6859215, 0.7359259, 0.8097742, 0.9144468, 1.057006, 1.244547, 1.490341");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0367413, 0.04222698, 0.05123229, 0.06609695, 0.09060099, 0.1309281, 0.1973372", \
"0.03670899, 0.04219279, 0.05119816, 0.06605522, 0.09053462, 0.1308694, 0.1973029", \
"0.03657632, 0.0419982, 0.05108363, 0.06596327, 0.09049537, 0.1307836, 0.1971821", \
"0.04668374, 0.05062094, 0.0575466, 0.06988245, 0.09177752, 0.1306621, 0.1970687", \
"0.08890023, 0.09410986, 0.1018259, 0.1128231, 0.127977, 0.1553657, 0.2087378", \
"0.1716602, 0.1816738, 0.1964055, 0.2172885, 0.2456938, 0.2831511, 0.3313733", \
"0.3254821, 0.3440089, 0.3724186, 0.4132187, 0.4694084, 0.5429114, 0.6359371");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128427, 0.001075525, 0.0009871266, 0.0008389805, 0.0005917062, 0.0001805599, -0.0004999578", \
"0.001117385, 0.001065137, 0.0009775854, 0.0008303345, 0.0005833832, 0.0001712907, -0.0005120801", \
"0.001110858, 0.001058347, 0.0009704155, 0.0008230819, 0.0005763726, 0.0001640489, -0.0005211556", \
"0.001138888, 0.001085781, 0.000996898, 0.0008479657, 0.0005981523, 0.0001815259, -0.0005091635", \
"0.001236928, 0.001181997, 0.001091427, 0.0009419134, 0.0006955724, 0.0002847015, -0.0004041632", \
"0.001508535, 0.001454481, 0.001363643, 0.001212167, 0.000959449, 0.0005424212, -0.0001383542", \
"0.002188145, 0.002142619, 0.002065326, 0.001926606, 0.00168946, 0.001283767, 0.0006004381");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128411, 0.001075556, 0.0009871805, 0.0008391823, 0.0005920922, 0.0001810253, -0.0004995701", \
"0.001117336, 0.001065165, 0.0009776577, 0.0008304421, 0.0005835901, 0.0001717228, -0.0005109313", \
"0.001110878, 0.001058279, 0.0009703431, 0.0008229352, 0.0005761647, 0.0001640066, -0.0005208532", \
"0.001138739, 0.001085644, 0.0009967739, 0.0008477548, 0.000597876, 0.0001810208, -0.0005099381", \
"0.001236174, 0.001181123, 0.00109052, 0.0009410344, 0.0006945649, 0.0002832326, -0.0004058413", \
"0.001506044, 0.001451659, 0.001360729, 0.001208713, 0.0009557868, 0.0005387191, -0.0001425613", \
"0.002183293, 0.002137355, 0.002058027, 0.001920269, 0.001682191, 0.001275009, 0.0005894827");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1408369, 0.1591443, 0.1890987, 0.2381149, 0.3183383, 0.4499019, 0.6659732", \
"0.1521323, 0.1704381, 0.200418, 0.2494447, 0.3296507, 0.4611434, 0.677076", \
"0.1846827, 0.2029822, 0.2329353, 0.2819415, 0.3621248, 0.493581, 0.7093837", \
"0.2778648, 0.296092, 0.3259608, 0.3748755, 0.4549528, 0.5862395, 0.8018171", \
"0.5430848, 0.5606441, 0.5895595, 0.6375335, 0.7171381, 0.8484489, 1.064296", \
"1.226826, 1.257212, 1.302559, 1.368121, 1.459901, 1.589568, 1.801673", \
"2.91023, 2.965854, 3.048973, 3.169203, 3.336884, 3.563333, 3.86114");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03834558, 0.04261169, 0.04960152, 0.06105586, 0.07984753, 0.1107388, 0.1615609", \
"0.04962863, 0.05390944, 0.06091947, 0.07239836, 0.09120466, 0.1220807, 0.1728563", \
"0.08226199, 0.08650606, 0.09347501, 0.1049207, 0.1236873, 0.1545353, 0.2052418", \
"0.1755605, 0.1802341, 0.1872728, 0.1983867, 0.2168336, 0.2473562, 0.2977605", \
"0.4110008, 0.4195027, 0.4322785, 0.450819, 0.4768601, 0.5121583, 0.5619395", \
"1.004555, 1.020139, 1.043561, 1.077633, 1.125351, 1.190011, 1.275098", \
"2.548813, 2.577031, 2.61969, 2.682024, 2.769655, 2.888657, 3.045265");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.167753, 0.194098, 0.2384854, 0.3126372, 0.4334317, 0.6298271, 0.9511166", \
"0.167881, 0.1942157, 0.2385738, 0.3128829, 0.4337862, 0.6303053, 0.9517567", \
"0.1679132, 0.194309, 0.2387103, 0.3129419, 0.4340414, 0.6307345, 0.9524149", \
"0.1702355, 0.1970654, 0.2419804, 0.3157429, 0.435569, 0.6314784, 0.9530409", \
"0.2311578, 0.2532197, 0.2904707, 0.353913, 0.4622113, 0.6468219, 0.9599476", \
"0.4000063, 0.4254546, 0.4629543, 0.5168332, 0.6063141, 0.7645709, 1.045051", \
"0.6858821, 0.7359716, 0.8097325, 0.9143948, 1.056996, 1.24441, 1.490111");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03673737, 0.04222665, 0.05123143, 0.06609983, 0.09060742, 0.1309214, 0.1973312", \
"0.03670282, 0.04216902, 0.05118683, 0.06605233, 0.09054723, 0.1308505, 0.1973288", \
"0.03658123, 0.04198913, 0.05105691, 0.0659849, 0.09045779, 0.1307929, 0.1972315", \
"0.04668922, 0.05059331, 0.05758501, 0.06989392, 0.09181259, 0.1306165, 0.1970861", \
"0.08893507, 0.09415257, 0.1018736, 0.1128776, 0.1280457, 0.1554454, 0.2087138", \
"0.1716871, 0.1817287, 0.1965004, 0.2173824, 0.24586, 0.2833089, 0.3316218", \
"0.3253228, 0.3439031, 0.3724469, 0.413133, 0.4693382, 0.5431369, 0.6363491");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128411, 0.001075556, 0.0009871805, 0.0008391823, 0.0005920922, 0.0001810253, -0.0004995701", \
"0.001117336, 0.001065165, 0.0009776577, 0.0008304421, 0.0005835901, 0.0001717228, -0.0005109313", \
"0.001110878, 0.001058275, 0.000970343, 0.0008229346, 0.0005761647, 0.0001640066, -0.0005208532", \
"0.001138756, 0.001085644, 0.0009967738, 0.0008477549, 0.0005978815, 0.0001810207, -0.0005099379", \
"0.001236164, 0.00118113, 0.001090522, 0.0009410289, 0.0006945738, 0.0002831823, -0.0004058409", \
"0.001506038, 0.001451661, 0.001360722, 0.001208718, 0.0009557936, 0.0005385997, -0.0001425595", \
"0.002183294, 0.002137354, 0.002058048, 0.001920275, 0.001682171, 0.001274978, 0.0005894574");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001128427, 0.001075525, 0.0009871266, 0.0008389805, 0.0005917062, 0.0001805599, -0.0004999578", \
"0.001117385, 0.001065137, 0.0009775854, 0.0008303345, 0.0005833832, 0.0001712907, -0.0005120801", \
"0.001110869, 0.00105835, 0.0009704396, 0.0008230894, 0.0005763726, 0.0001640489, -0.0005211556", \
"0.001138903, 0.00108578, 0.0009969091, 0.0008479482, 0.0005981597, 0.0001815215, -0.0005092003", \
"0.001237051, 0.001182161, 0.001091419, 0.0009419432, 0.0006956402, 0.0002846941, -0.0004041639", \
"0.001508517, 0.001454479, 0.00136363, 0.001211868, 0.0009595502, 0.0005429125, -0.0001380832", \
"0.002188145, 0.002143908, 0.002065346, 0.001926668, 0.001689717, 0.001283783, 0.0005998555");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1423287, 0.1606693, 0.1906673, 0.2397288, 0.320021, 0.4516515, 0.6677855", \
"0.1528711, 0.1712284, 0.2012436, 0.2503414, 0.3306515, 0.462308, 0.6784492", \
"0.1836068, 0.2018931, 0.2318352, 0.2808392, 0.3610751, 0.4926601, 0.7087538", \
"0.2738257, 0.2917998, 0.3213504, 0.3698817, 0.4495382, 0.5804544, 0.7958408", \
"0.526302, 0.5478943, 0.5808238, 0.6306208, 0.7086264, 0.8367255, 1.049365", \
"1.134531, 1.166645, 1.216532, 1.292315, 1.404404, 1.565515, 1.790729", \
"2.66849, 2.716151, 2.790147, 2.902683, 3.069745, 3.312599, 3.658529");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03983058, 0.04413088, 0.05115369, 0.06266077, 0.08150895, 0.1124515, 0.163315", \
"0.05036847, 0.05467543, 0.06172061, 0.07324777, 0.09212233, 0.1231014, 0.1739969", \
"0.0810987, 0.08532559, 0.09227547, 0.1037011, 0.1224834, 0.1533836, 0.2042342", \
"0.1682695, 0.1733112, 0.180951, 0.192233, 0.2104732, 0.2407305, 0.290934", \
"0.3838498, 0.392387, 0.4054195, 0.4246415, 0.4520473, 0.4899547, 0.5413989", \
"0.9315334, 0.9458405, 0.9677377, 1.000095, 1.04668, 1.111417, 1.198912", \
"2.375747, 2.399462, 2.435772, 2.489619, 2.567325, 2.676097, 2.824324");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.1677261, 0.1940886, 0.2384496, 0.3125403, 0.4332818, 0.6296095, 0.9508726", \
"0.1678482, 0.1941172, 0.2384779, 0.3126268, 0.4333267, 0.6296367, 0.9507241", \
"0.1678226, 0.1941262, 0.2383692, 0.3124404, 0.4331706, 0.6294597, 0.9508588", \
"0.1671062, 0.1931318, 0.2368915, 0.3102997, 0.4310165, 0.6276633, 0.9494193", \
"0.1677704, 0.1921319, 0.2322456, 0.2987129, 0.4136407, 0.6130093, 0.9386831", \
"0.1739376, 0.1984726, 0.2389369, 0.3058907, 0.4172824, 0.5999434, 0.9004763", \
"0.1861882, 0.2108977, 0.2517804, 0.3193208, 0.430767, 0.6146917, 0.9178179");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.03677544, 0.04226442, 0.0512829, 0.06614173, 0.09065726, 0.1309669, 0.1974002", \
"0.03679046, 0.04227883, 0.05130395, 0.06616907, 0.09068935, 0.1310733, 0.1975351", \
"0.03732971, 0.04254244, 0.05140422, 0.06627933, 0.09078103, 0.1311412, 0.1976221", \
"0.05349027, 0.05703621, 0.06331451, 0.07470342, 0.09530893, 0.1324015, 0.1980066", \
"0.1050191, 0.1105603, 0.1188952, 0.1309003, 0.1478259, 0.1731143, 0.2223828", \
"0.2089151, 0.2193407, 0.2347928, 0.2569268, 0.2876665, 0.328753, 0.3825967", \
"0.4072217, 0.4273625, 0.4576145, 0.501287, 0.5615742, 0.6412022, 0.7434262");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001121074, 0.00106927, 0.0009822159, 0.000835856, 0.0005905598, 0.0001812918, -0.0004976703", \
"0.001114452, 0.001063089, 0.0009768689, 0.0008315915, 0.0005875275, 0.0001795708, -0.0004982216", \
"0.001130736, 0.00107733, 0.000988694, 0.0008409589, 0.0005947791, 0.0001852588, -0.0004936801", \
"0.001270547, 0.001211406, 0.001114631, 0.0009558697, 0.000694966, 0.0002674645, -0.0004303938", \
"0.001795767, 0.001740391, 0.001638909, 0.001456466, 0.001157681, 0.0006919783, -5.32649e-05", \
"0.002863858, 0.002849623, 0.002815944, 0.002737613, 0.002563498, 0.00218419, 0.001396747", \
"0.005142398, 0.00518452, 0.005235885, 0.005288201, 0.005314504, 0.005249968, 0.004952417");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.001121064, 0.001069294, 0.000982229, 0.0008358064, 0.0005905585, 0.0001812897, -0.0004976714", \
"0.001114426, 0.001063109, 0.0009768561, 0.000831574, 0.0005875666, 0.0001795914, -0.0004982735", \
"0.001130664, 0.001077346, 0.0009886527, 0.0008409579, 0.0005947395, 0.0001852029, -0.0004937014", \
"0.001269881, 0.00121097, 0.001114391, 0.0009554687, 0.000694737, 0.0002671121, -0.0004307282", \
"0.001793927, 0.00173857, 0.001637948, 0.001455911, 0.001156968, 0.0006911798, -5.436435e-05", \
"0.002860001, 0.002846037, 0.00281297, 0.002735848, 0.002562222, 0.002182916, 0.001394844", \
"0.005135502, 0.00517612, 0.005228669, 0.005283346, 0.005311422, 0.005247379, 0.004949846");
                }
            }
        }
    }
}
