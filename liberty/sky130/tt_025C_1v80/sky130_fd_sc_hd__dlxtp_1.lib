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
        cell_leakage_power : 0.03650618;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.0359091;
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
            value : 0.03341675;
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
            capacitance : 0.002044492;
            rise_capacitance : 0.002044495;
            fall_capacitance : 0.00204449;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.2034019, 0.2360616, 0.2932455", \
"0.1618801, 0.1937673, 0.2495139", \
"0.03657663, 0.06364226, 0.1068657");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.03290079, 0.08096962, 0.4067764", \
"-0.01548843, 0.03294511, 0.3573728", \
"-0.3750889, -0.3265819, -0.009648473");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.194116, -0.2279005, -0.2841706", \
"-0.1511293, -0.1845076, -0.2418878", \
"0.05665607, 0.02341993, -0.03269067");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.02455458, -0.07304931, -0.4011898", \
"0.02520794, -0.02467775, -0.3515115", \
"0.3874718, 0.3387537, 0.01579802");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.00230606, 0.002166017, 0.001965697, 0.001773614, 0.001709925, 0.001944391, 0.002898304");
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
                    values ("0.002469937, 0.002329492, 0.002129233, 0.001937023, 0.001863916, 0.002092828, 0.003042443");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.008401884, 0.008185164, 0.007992041, 0.007887703, 0.007912367, 0.00819021, 0.009089206");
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
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    values ("0.1787109, 0.1834473, 0.3605957");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01064907, 0.01054268, 0.01032076, 0.009977793, 0.009738827, 0.00980938, 0.01060873");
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
                    values ("0.01079399, 0.01069373, 0.01047207, 0.01014324, 0.009908567, 0.009967024, 0.01074566");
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
            max_capacitance : 0.1413788;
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
"0.3149552, 0.3221723, 0.339184, 0.3811969, 0.488926, 0.7682277, 1.49673", \
"0.3252145, 0.3324322, 0.3494471, 0.3914598, 0.4991938, 0.7785396, 1.507024", \
"0.3439842, 0.3512035, 0.368217, 0.4102296, 0.5179555, 0.7973455, 1.525844", \
"0.3683598, 0.3755788, 0.3925885, 0.4345988, 0.5423227, 0.821717, 1.550475", \
"0.3929813, 0.400209, 0.4172184, 0.4592224, 0.5669489, 0.8463311, 1.575817", \
"0.4008758, 0.4080852, 0.4251032, 0.4671234, 0.5748434, 0.8542337, 1.583947");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2110225, 0.216209, 0.2271133, 0.2495453, 0.2985992, 0.4206936, 0.7385359", \
"0.2157994, 0.2209677, 0.2318617, 0.2542976, 0.303349, 0.4254594, 0.7432986", \
"0.2288448, 0.2340141, 0.2449088, 0.2671807, 0.3162353, 0.4383521, 0.7562098", \
"0.2606073, 0.2657756, 0.2766716, 0.2989449, 0.3480027, 0.4701072, 0.788099", \
"0.3231286, 0.3282897, 0.3391975, 0.3614662, 0.4105227, 0.5326334, 0.8506191", \
"0.4251177, 0.4302938, 0.4411995, 0.4634842, 0.5125437, 0.634643, 0.9527558", \
"0.5924303, 0.5976007, 0.6085206, 0.6308442, 0.6799311, 0.8019192, 1.12005");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02569657, 0.03314735, 0.05356858, 0.1101662, 0.2612088, 0.6577175, 1.695427", \
"0.02574332, 0.03316227, 0.05355465, 0.110218, 0.2613235, 0.65775, 1.695449", \
"0.0257561, 0.03316401, 0.05356946, 0.1102179, 0.2613866, 0.6580867, 1.695582", \
"0.02575481, 0.03315506, 0.05355823, 0.1102227, 0.261449, 0.6581664, 1.696271", \
"0.02573698, 0.03316555, 0.05356506, 0.1102183, 0.2614491, 0.6581414, 1.697269", \
"0.02575775, 0.03316879, 0.0535575, 0.1102249, 0.2614186, 0.6581986, 1.697662", \
"0.02574923, 0.033174, 0.0535697, 0.1102247, 0.2614471, 0.6582133, 1.697538");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01750847, 0.02125108, 0.03009672, 0.05179488, 0.1092364, 0.2664983, 0.6840798", \
"0.01753603, 0.02125988, 0.0300945, 0.0517912, 0.1092348, 0.2666197, 0.6841452", \
"0.0175365, 0.02125612, 0.03009566, 0.05177675, 0.1092257, 0.2667654, 0.6845898", \
"0.01753519, 0.02124114, 0.03009868, 0.05178382, 0.1092206, 0.2667685, 0.685105", \
"0.01754325, 0.02125083, 0.03010513, 0.05178753, 0.1092098, 0.2667589, 0.6851027", \
"0.01755371, 0.02128983, 0.03012753, 0.05181309, 0.1092254, 0.2667648, 0.6851126", \
"0.01763347, 0.02135719, 0.03018579, 0.05186494, 0.109252, 0.2667791, 0.6846121");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02319723, 0.02326298, 0.02338974, 0.0236228, 0.02387921, 0.02409317, 0.02420352", \
"0.02305003, 0.02311199, 0.02323892, 0.02347174, 0.02372815, 0.02394198, 0.02405231", \
"0.02282577, 0.02288776, 0.02301423, 0.02322526, 0.0234816, 0.02369543, 0.02380576", \
"0.02257163, 0.02263361, 0.02276039, 0.02297158, 0.02322765, 0.02344137, 0.02355148", \
"0.02245158, 0.02251341, 0.02264037, 0.02285132, 0.02310771, 0.02332043, 0.0234305", \
"0.02263944, 0.02270135, 0.02282836, 0.02303951, 0.02329597, 0.02350706, 0.02361654", \
"0.02356192, 0.02362386, 0.0237515, 0.02396342, 0.02422006, 0.02441637, 0.02452442");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02927165, 0.02938965, 0.0295979, 0.02987793, 0.03002801, 0.03013406, 0.03020401", \
"0.02905593, 0.02917199, 0.02937989, 0.02965961, 0.02980942, 0.02991548, 0.02998578", \
"0.02889602, 0.02901214, 0.02922038, 0.0294547, 0.02960444, 0.02970983, 0.02978118", \
"0.02875122, 0.02886735, 0.02907533, 0.02930976, 0.02945965, 0.02956364, 0.02963642", \
"0.02871134, 0.02882758, 0.02903538, 0.02926961, 0.02941991, 0.02952135, 0.02959492", \
"0.02891161, 0.02902769, 0.02923641, 0.02947161, 0.0296234, 0.0297208, 0.02978885", \
"0.02974743, 0.02986063, 0.03006679, 0.03030576, 0.03046388, 0.0305331, 0.0305912");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2839691, 0.2912529, 0.3083129, 0.3503418, 0.4581535, 0.7375052, 1.466011", \
"0.2886352, 0.2958889, 0.3129487, 0.3550682, 0.4628132, 0.7421543, 1.470651", \
"0.2991772, 0.3064309, 0.3234926, 0.3656173, 0.4733436, 0.7527416, 1.481198", \
"0.3219492, 0.3292039, 0.3462662, 0.388369, 0.496108, 0.7755202, 1.504097", \
"0.3581392, 0.3653934, 0.3824586, 0.4244971, 0.5322183, 0.8116374, 1.540578", \
"0.4048405, 0.4120989, 0.4291644, 0.4711932, 0.5789149, 0.8582717, 1.588392", \
"0.4534404, 0.4606923, 0.4777479, 0.5197713, 0.627491, 0.9068942, 1.636485");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2593068, 0.2645516, 0.2754938, 0.2978091, 0.3469006, 0.4688774, 0.7866522", \
"0.263959, 0.2691717, 0.280124, 0.3024459, 0.3515251, 0.4735114, 0.7912838", \
"0.2747368, 0.2799515, 0.2909027, 0.3132222, 0.3623015, 0.4842901, 0.8020721", \
"0.2980819, 0.3032957, 0.314247, 0.3365651, 0.3856407, 0.5076159, 0.8255722", \
"0.3336442, 0.3388573, 0.3498071, 0.3721264, 0.4212028, 0.5431725, 0.8611655", \
"0.3781195, 0.3833313, 0.3942845, 0.416599, 0.4656774, 0.5876464, 0.9056384", \
"0.4188257, 0.4240257, 0.4349654, 0.4572856, 0.5063634, 0.6283509, 0.9462512");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02572657, 0.03321836, 0.05363875, 0.1101848, 0.2612111, 0.6577168, 1.695427", \
"0.0257842, 0.0332169, 0.05363744, 0.1102425, 0.2613493, 0.6577771, 1.695439", \
"0.02578431, 0.03321428, 0.05363337, 0.1102365, 0.2613836, 0.6580968, 1.695531", \
"0.02578048, 0.03321338, 0.0536382, 0.1102424, 0.2613526, 0.6584165, 1.696204", \
"0.02577474, 0.03322121, 0.05364553, 0.1102093, 0.261396, 0.6583761, 1.697665", \
"0.02578945, 0.03323907, 0.05365016, 0.1102454, 0.2614072, 0.6583742, 1.697658", \
"0.02581312, 0.03326318, 0.05367459, 0.1102455, 0.2613722, 0.6580905, 1.697395");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0178245, 0.02148698, 0.03024883, 0.05188963, 0.109267, 0.2664983, 0.6840827", \
"0.01782785, 0.02148238, 0.03025589, 0.05189282, 0.1092641, 0.2666987, 0.6841544", \
"0.01782954, 0.02148725, 0.03025612, 0.0518771, 0.109253, 0.2667191, 0.6844824", \
"0.01782874, 0.02148747, 0.03025634, 0.05189213, 0.1092696, 0.2667674, 0.6849365", \
"0.01784142, 0.02148983, 0.03025824, 0.05189068, 0.1092611, 0.2667672, 0.6851276", \
"0.01784287, 0.02149035, 0.03026047, 0.05189089, 0.1092703, 0.2667655, 0.6851246", \
"0.01784898, 0.02149721, 0.03026591, 0.05189409, 0.1092706, 0.2667657, 0.68457");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02989664, 0.0299638, 0.03009173, 0.03030531, 0.0305843, 0.03079641, 0.03090213", \
"0.02979974, 0.02986224, 0.02998976, 0.03022355, 0.03048272, 0.0306945, 0.03079999", \
"0.02956688, 0.02962933, 0.0297571, 0.02999036, 0.03024934, 0.03046109, 0.03056658", \
"0.02915017, 0.02921223, 0.02934041, 0.02957239, 0.02983147, 0.0300429, 0.03014859", \
"0.028848, 0.02891043, 0.02903829, 0.02925126, 0.02950979, 0.0297202, 0.02982577", \
"0.02884749, 0.02891009, 0.02903726, 0.02925016, 0.02950775, 0.02971642, 0.02982205", \
"0.02957547, 0.0296378, 0.0297658, 0.02997822, 0.03023507, 0.03043941, 0.03054453");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03136398, 0.03148333, 0.03169032, 0.03192454, 0.03211143, 0.03220949, 0.03226362", \
"0.03126053, 0.03137591, 0.03158296, 0.03185271, 0.0320035, 0.0321015, 0.03215506", \
"0.03103936, 0.03115467, 0.03136183, 0.03163057, 0.03178148, 0.03187903, 0.03193251", \
"0.03069966, 0.03081521, 0.03102204, 0.03128932, 0.03144016, 0.03153676, 0.03159013", \
"0.0304883, 0.03060386, 0.03081109, 0.03104541, 0.03119626, 0.0312916, 0.0313445", \
"0.03053059, 0.03064617, 0.03085339, 0.03108769, 0.03123902, 0.03133172, 0.03138319", \
"0.03125536, 0.03137077, 0.03157856, 0.03181431, 0.03196607, 0.03205322, 0.03210279");
                }
            }
        }
    }
}
