/* written by piqrit characterize --cell keeper_latch --corner tt_025C_1v80 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_keeper_latch_tt_025C_1v80") {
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
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("keeper_latch") {
        area : 10.0096;
        cell_leakage_power : 0.543983;
        leakage_power () {
            when : "!S&!R&Q";
            value : 0.543983;
        }
        leakage_power () {
            when : "!S&!R&!Q";
            value : 0.5439832;
        }
        leakage_power () {
            when : "S&!R&Q";
            value : 0.543983;
        }
        leakage_power () {
            when : "!S&R&!Q";
            value : 0.5439829;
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
            capacitance : 0.001160555;
            rise_capacitance : 0.00126402;
            fall_capacitance : 0.00105709;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.03723145, 0.04105205, 0.04664762, 0.05529291, 0.06750286, 0.08364353, 0.104071, 0.1304883, 0.164426, 0.2092692, 0.2687051, 0.3521566, 0.4733887");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-2.16773e-09, -1.14425e-09, -6.379454e-10, -1.899913e-11, 6.802642e-10, 3.15464e-10, 1.291706e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-1.471639e-09, -1.257934e-09, -3.269796e-10, 1.237765e-13, 2.274329e-10, 3.247381e-10, 9.122317e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001160555;
            rise_capacitance : 0.001264021;
            fall_capacitance : 0.00105709;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.04567057, 0.04906221, 0.05476025, 0.06304425, 0.07547563, 0.09139856, 0.1134786, 0.1426416, 0.1809404, 0.2327074, 0.3002576, 0.3915723, 0.5178223");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-2.167711e-09, -1.144253e-09, -6.379206e-10, -1.901278e-11, 6.802491e-10, 3.154857e-10, 1.291102e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-1.471741e-09, -1.258018e-09, -3.270753e-10, 1.270826e-14, 2.271758e-10, 3.242842e-10, 9.114718e-10");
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
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0306542, 0.03663141, 0.05052736, 0.08315218, 0.1636448, 0.3720594, 0.916512", \
"0.03599225, 0.04188167, 0.05565428, 0.08829485, 0.1688614, 0.377335, 0.9218128", \
"0.04814394, 0.05390407, 0.06745712, 0.100045, 0.1807529, 0.3893917, 0.9339178", \
"0.06904376, 0.07541789, 0.08927769, 0.1218355, 0.2025501, 0.4112922, 0.95616", \
"0.1033848, 0.1117154, 0.1269337, 0.1597479, 0.2404516, 0.4492565, 0.9946851", \
"0.1636894, 0.1752637, 0.1945846, 0.2284103, 0.3084858, 0.5171788, 1.062875", \
"0.2805833, 0.2954649, 0.3209549, 0.3580845, 0.437031, 0.6446028, 1.190245");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01083735, 0.01761383, 0.0353252, 0.07989186, 0.1967418, 0.5051234, 1.313067", \
"0.01084242, 0.01762586, 0.03529754, 0.07987247, 0.196772, 0.5051914, 1.313078", \
"0.01141935, 0.01788914, 0.03533096, 0.07983329, 0.1967714, 0.505437, 1.313194", \
"0.0143755, 0.02018848, 0.0365848, 0.08015058, 0.1967707, 0.5056402, 1.313816", \
"0.02069325, 0.0261066, 0.04009662, 0.08142043, 0.1971121, 0.505758, 1.314941", \
"0.03038761, 0.03735661, 0.04915224, 0.08446651, 0.1974464, 0.5058979, 1.315477", \
"0.04421249, 0.05307603, 0.06502913, 0.09197096, 0.1981531, 0.5061521, 1.315258");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01112743, 0.0112838, 0.0115253, 0.01173831, 0.01185287, 0.01189899, 0.01191915", \
"0.01114309, 0.01127198, 0.01148573, 0.01171175, 0.01185603, 0.01191984, 0.01194715", \
"0.01141154, 0.01148631, 0.01164736, 0.01187862, 0.01207583, 0.01218055, 0.01222728", \
"0.01227788, 0.01228349, 0.01235602, 0.01253275, 0.01275418, 0.01291272, 0.01299265", \
"0.01423615, 0.01415123, 0.01409857, 0.01415253, 0.01432572, 0.01451749, 0.01464185", \
"0.01839306, 0.01818143, 0.01795466, 0.01780782, 0.01780965, 0.01794565, 0.01809833", \
"0.02701277, 0.02662526, 0.02616402, 0.02572679, 0.02539733, 0.02527726, 0.02533791");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1025643, 0.1098947, 0.1236758, 0.1490927, 0.2005967, 0.3233756, 0.641246", \
"0.107368, 0.1146861, 0.128471, 0.153874, 0.2053743, 0.3281626, 0.6460287", \
"0.1187437, 0.1260474, 0.1397931, 0.165196, 0.2166987, 0.3395053, 0.6573755", \
"0.1410613, 0.1483489, 0.1620877, 0.1874736, 0.2389889, 0.3617948, 0.6798151", \
"0.1808098, 0.1881171, 0.2018567, 0.2272594, 0.2788233, 0.4016531, 0.7200238", \
"0.2527851, 0.2600937, 0.2738281, 0.2992552, 0.3508824, 0.4737633, 0.7918543", \
"0.3872689, 0.394592, 0.4083548, 0.4338159, 0.4855235, 0.6084661, 0.9268727");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01497985, 0.02000178, 0.03017132, 0.05260861, 0.1092157, 0.2646755, 0.6816658", \
"0.01499104, 0.02000592, 0.03018325, 0.05260326, 0.1092696, 0.2648791, 0.6817245", \
"0.01499078, 0.02000235, 0.03018757, 0.05260528, 0.1092666, 0.2649258, 0.6820806", \
"0.01499395, 0.02001152, 0.03020006, 0.05262656, 0.109276, 0.2650468, 0.6830908", \
"0.01507612, 0.0201026, 0.03029881, 0.05268318, 0.1093102, 0.2650669, 0.6831879", \
"0.0151868, 0.02021293, 0.0304077, 0.05281626, 0.1093418, 0.2649185, 0.6831351", \
"0.01538407, 0.02041228, 0.0305718, 0.0529264, 0.1094054, 0.2650805, 0.6825675");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0110684, 0.01115538, 0.01139769, 0.01173107, 0.0119623, 0.01206768, 0.01210847", \
"0.01109037, 0.01117143, 0.01140971, 0.01174133, 0.01197243, 0.01207857, 0.01211917", \
"0.01138428, 0.0114611, 0.0116915, 0.01201771, 0.01224969, 0.01235674, 0.01239869", \
"0.01228557, 0.01235853, 0.01257767, 0.012894, 0.01312882, 0.01324084, 0.01328541", \
"0.01428643, 0.01435256, 0.0145566, 0.01486022, 0.015102, 0.0152246, 0.01527481", \
"0.01849963, 0.01856031, 0.01874592, 0.01903016, 0.01928208, 0.019424, 0.01948544", \
"0.02720246, 0.02725211, 0.02742121, 0.02769837, 0.02795947, 0.02812608, 0.02820579");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.1602;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1025643, 0.1098947, 0.1236758, 0.1490927, 0.2005967, 0.3233756, 0.641246", \
"0.1073681, 0.1146868, 0.1284711, 0.153874, 0.2053743, 0.3281626, 0.6460287", \
"0.1187391, 0.1260475, 0.1397931, 0.165196, 0.2166987, 0.3395053, 0.6573754", \
"0.1410603, 0.1483575, 0.1620877, 0.1874736, 0.2389889, 0.3617948, 0.679815", \
"0.1808104, 0.188117, 0.2018567, 0.2272594, 0.2788233, 0.4016531, 0.7200238", \
"0.2527793, 0.2600937, 0.2738281, 0.2992552, 0.3508824, 0.4737633, 0.7918542", \
"0.3872671, 0.394592, 0.4083548, 0.4338159, 0.4855235, 0.6084661, 0.9268727");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01497985, 0.02000178, 0.03017122, 0.05260863, 0.1092157, 0.2646755, 0.6816658", \
"0.01499097, 0.02000534, 0.03018311, 0.05260326, 0.1092692, 0.2648791, 0.6817245", \
"0.01498948, 0.02000428, 0.03018757, 0.05260528, 0.1092666, 0.2649258, 0.6820809", \
"0.01499301, 0.02001481, 0.03020005, 0.05262657, 0.109276, 0.2650468, 0.6830909", \
"0.01507686, 0.0201026, 0.03029881, 0.05268318, 0.1093102, 0.2650669, 0.6831879", \
"0.01518313, 0.02021293, 0.0304077, 0.05281626, 0.1093418, 0.2649185, 0.6831352", \
"0.01538396, 0.02041228, 0.0305718, 0.0529264, 0.1094054, 0.2650805, 0.6825675");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0110684, 0.01115538, 0.01139769, 0.01173107, 0.0119623, 0.01206768, 0.01210847", \
"0.01109037, 0.01117143, 0.01140971, 0.01174133, 0.01197243, 0.01207857, 0.01211917", \
"0.01138423, 0.01146111, 0.01169155, 0.01201776, 0.01224974, 0.01235679, 0.01239874", \
"0.01228554, 0.01235824, 0.0125777, 0.01289403, 0.01312885, 0.01324086, 0.01328544", \
"0.01428648, 0.01435251, 0.01455655, 0.01486018, 0.01510195, 0.01522455, 0.01527476", \
"0.01849987, 0.01856007, 0.01874568, 0.01902991, 0.01928184, 0.01942376, 0.0194852", \
"0.02720248, 0.02725209, 0.02742119, 0.02769835, 0.02795946, 0.02812606, 0.02820577");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0306542, 0.03663141, 0.05052736, 0.08315218, 0.1636448, 0.3720594, 0.916512", \
"0.03599225, 0.04188167, 0.05565428, 0.08829485, 0.1688614, 0.377335, 0.9218128", \
"0.04814394, 0.05390407, 0.06745712, 0.100045, 0.1807529, 0.3893914, 0.9339178", \
"0.06904376, 0.07541789, 0.08927769, 0.1218355, 0.2025501, 0.4112925, 0.95616", \
"0.1033848, 0.1117154, 0.1269337, 0.1597479, 0.2404516, 0.4492565, 0.9946866", \
"0.1636894, 0.1752637, 0.1945846, 0.2284103, 0.3084858, 0.5171788, 1.062875", \
"0.2805833, 0.2954649, 0.3209549, 0.3580845, 0.437031, 0.6446028, 1.190245");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01083735, 0.01761383, 0.0353252, 0.07989186, 0.1967418, 0.5051234, 1.313067", \
"0.01084242, 0.01762586, 0.03529754, 0.07987247, 0.196772, 0.5051914, 1.313078", \
"0.01141935, 0.01788914, 0.03533096, 0.07983329, 0.1967713, 0.5054345, 1.313194", \
"0.0143755, 0.02018848, 0.0365848, 0.08015058, 0.1967707, 0.5056379, 1.313816", \
"0.02069325, 0.0261066, 0.04009662, 0.08142043, 0.1971121, 0.505758, 1.31494", \
"0.03038761, 0.03735661, 0.04915224, 0.08446651, 0.1974463, 0.5058979, 1.315477", \
"0.04421249, 0.05307603, 0.06502913, 0.09197096, 0.1981531, 0.5061521, 1.315259");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01112743, 0.0112838, 0.0115253, 0.01173831, 0.01185287, 0.01189899, 0.01191915", \
"0.01114309, 0.01127198, 0.01148573, 0.01171175, 0.01185603, 0.01191984, 0.01194715", \
"0.01141154, 0.01148631, 0.01164736, 0.01187862, 0.01207583, 0.01218055, 0.01222728", \
"0.01227788, 0.01228349, 0.01235602, 0.01253275, 0.01275418, 0.01291272, 0.01299265", \
"0.01423615, 0.01415123, 0.01409857, 0.01415253, 0.01432572, 0.01451749, 0.01464185", \
"0.01839306, 0.01818143, 0.01795466, 0.01780782, 0.01780965, 0.01794565, 0.01809833", \
"0.02701277, 0.02662526, 0.02616402, 0.02572679, 0.02539733, 0.02527726, 0.02533791");
                }
            }
        }
    }
}
