/* written by piqrit characterize --cell storage_6t --corner tt_025C_1v80 --spec corners/sky130.toml --leave-out storage_6t/tt_025C_1v80/hold from piqrit's own ngspice runs; do not edit */
library ("piqrit_storage_6t_tt_025C_1v80") {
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
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_7x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("storage_6t") {
        area : 3.7536;
        cell_leakage_power : 0.03269234;
        leakage_power () {
            when : "!WL&Q";
            value : 0.03269236;
        }
        leakage_power () {
            when : "!WL&!Q";
            value : 0.03269232;
        }
        leakage_power () {
            when : "WL&BL&!BL_N&Q";
            value : 0.03269236;
        }
        leakage_power () {
            when : "WL&!BL&BL_N&!Q";
            value : 0.03269232;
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
            capacitance : 0.0008548958;
            rise_capacitance : 0.0008548107;
            fall_capacitance : 0.0008549809;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    values ("0.1449544, 0.1491892, 0.1566752, 0.1679458, 0.1844369, 0.2121554, 0.2563558, 0.3268604, 0.4293745, 0.5440999, 0.6778696, 0.8710221, 1.14502");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.0003352036, -0.0003352033, -0.0003352033, -0.0003352034, -0.0003352031, -0.0003352032, -0.0003352033");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.0003352037, 0.0003352035, 0.0003352028, 0.0003352031, 0.0003352033, 0.0003352034, 0.0003352034");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-0.0003352036, -0.0003352033, -0.0003352033, -0.0003352034, -0.0003352031, -0.0003352032, -0.0003352033");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.0003352037, 0.0003352035, 0.0003352028, 0.0003352031, 0.0003352033, 0.0003352034, 0.0003352034");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001662001;
            rise_capacitance : 0.0001662004;
            fall_capacitance : 0.0001661997;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.1439525, 0.1495197, 0.1621038, 0.193915, 0.2702343, 0.4349994, 0.7409538", \
"0.1512222, 0.1569143, 0.1691773, 0.2009155, 0.2774737, 0.4435714, 0.7472829", \
"0.1680768, 0.1734544, 0.1862901, 0.2180363, 0.2938166, 0.4604177, 0.7657653", \
"0.2132371, 0.2186304, 0.2309723, 0.2609086, 0.3347322, 0.5001185, 0.8115443", \
"0.3289272, 0.3333519, 0.3447148, 0.372732, 0.4426877, 0.6025803, 0.91569", \
"0.6049037, 0.609286, 0.6192403, 0.6452932, 0.7100517, 0.8641119, 1.175795", \
"1.260937, 1.26374, 1.271767, 1.292872, 1.347646, 1.498998, 1.807305");
                }
                fall_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.1439525, 0.1495197, 0.1621038, 0.193915, 0.2702343, 0.4349994, 0.7409538", \
"0.1512222, 0.1569143, 0.1697748, 0.2009155, 0.2774737, 0.4435714, 0.7472829", \
"0.1680768, 0.1734544, 0.1862901, 0.2180363, 0.2938166, 0.4604177, 0.7657653", \
"0.2132371, 0.2186304, 0.2309723, 0.2609088, 0.3347346, 0.5001238, 0.8115443", \
"0.3289272, 0.3333519, 0.3447148, 0.3727353, 0.4426877, 0.6025802, 0.915687", \
"0.6049037, 0.609286, 0.6192403, 0.6452924, 0.7100515, 0.8641078, 1.175795", \
"1.260937, 1.26374, 1.271767, 1.292873, 1.347646, 1.499003, 1.807305");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("9.332313e-08, 9.333256e-08, 9.332818e-08, 9.333483e-08, 9.33431e-08, 9.333712e-08, 9.334093e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-9.330838e-08, -9.330588e-08, -9.330969e-08, -9.323574e-08, -9.305901e-08, -9.303423e-08, -9.310079e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-9.330837e-08, -9.330587e-08, -9.330968e-08, -9.323573e-08, -9.305898e-08, -9.303421e-08, -9.310072e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("9.332314e-08, 9.333255e-08, 9.332819e-08, 9.333484e-08, 9.334312e-08, 9.333714e-08, 9.334098e-08");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.0001661391;
            rise_capacitance : 0.0001661394;
            fall_capacitance : 0.0001661387;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.1439525, 0.1495197, 0.1621038, 0.193915, 0.2702343, 0.4349994, 0.7409538", \
"0.1512222, 0.1569143, 0.1697748, 0.2009155, 0.2774737, 0.4435714, 0.7472829", \
"0.1680768, 0.1734544, 0.1862901, 0.2180363, 0.2938166, 0.4604177, 0.7657653", \
"0.2132371, 0.2186304, 0.2309723, 0.2609088, 0.3347346, 0.5001238, 0.8115443", \
"0.3289272, 0.3333519, 0.3447148, 0.3727353, 0.4426877, 0.6025802, 0.915687", \
"0.6049037, 0.609286, 0.6192403, 0.6452924, 0.7100515, 0.8641078, 1.175795", \
"1.260937, 1.26374, 1.271767, 1.292873, 1.347646, 1.499003, 1.807305");
                }
                fall_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.1439525, 0.1495197, 0.1621038, 0.193915, 0.2702343, 0.4349994, 0.7409538", \
"0.1512222, 0.1569143, 0.1691773, 0.2009155, 0.2774737, 0.4435714, 0.7472829", \
"0.1680768, 0.1734544, 0.1862901, 0.2180363, 0.2938166, 0.4604177, 0.7657653", \
"0.2132371, 0.2186304, 0.2309723, 0.2609086, 0.3347322, 0.5001185, 0.8115443", \
"0.3289272, 0.3333519, 0.3447148, 0.372732, 0.4426877, 0.6025803, 0.91569", \
"0.6049037, 0.609286, 0.6192403, 0.6452932, 0.7100517, 0.8641119, 1.175795", \
"1.260937, 1.26374, 1.271767, 1.292872, 1.347646, 1.498998, 1.807305");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-9.330838e-08, -9.330588e-08, -9.330969e-08, -9.323574e-08, -9.305901e-08, -9.303423e-08, -9.310079e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("9.332313e-08, 9.333256e-08, 9.332818e-08, 9.333483e-08, 9.33431e-08, 9.333712e-08, 9.334093e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("9.332314e-08, 9.333255e-08, 9.332819e-08, 9.333484e-08, 9.334312e-08, 9.333714e-08, 9.334098e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("-9.330837e-08, -9.330587e-08, -9.330968e-08, -9.323573e-08, -9.305898e-08, -9.303421e-08, -9.310072e-08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.01;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04435635, 0.04885997, 0.05622564, 0.06828328, 0.08802578, 0.1204362, 0.1737416", \
"0.0504304, 0.05491503, 0.06225355, 0.07427211, 0.09396149, 0.1262863, 0.179453", \
"0.06529602, 0.06972458, 0.07697826, 0.08886964, 0.1083871, 0.1405068, 0.1934187", \
"0.09887268, 0.1037751, 0.1112867, 0.1233387, 0.1429489, 0.1748616, 0.227277", \
"0.1614802, 0.1682662, 0.1788414, 0.1949339, 0.2188634, 0.2536303, 0.3071443", \
"0.281004, 0.2903837, 0.3050061, 0.3274096, 0.3608275, 0.4094815, 0.4784773", \
"0.5227517, 0.5356438, 0.5558066, 0.586681, 0.6328584, 0.7003602, 0.7967795");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02127875, 0.0232928, 0.02658977, 0.0319849, 0.04083119, 0.05536624, 0.07925693", \
"0.02739872, 0.02938483, 0.03264895, 0.03801147, 0.04681821, 0.06129191, 0.0851202", \
"0.04268176, 0.04458818, 0.04763949, 0.05277242, 0.06134687, 0.07560556, 0.09921588", \
"0.07339746, 0.07625916, 0.08065349, 0.08721818, 0.09671999, 0.1104711, 0.1332937", \
"0.1313321, 0.1356183, 0.1422317, 0.1521497, 0.1665594, 0.1868418, 0.214541", \
"0.2459179, 0.2522642, 0.2620638, 0.2768298, 0.2984334, 0.3290883, 0.3712853", \
"0.4828057, 0.4920954, 0.5064456, 0.5281859, 0.5600362, 0.6055208, 0.6686438");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0513544, 0.05785119, 0.06850132, 0.08603294, 0.1147697, 0.1620222, 0.2397075", \
"0.05146667, 0.05793954, 0.06858421, 0.08611542, 0.114925, 0.1622962, 0.2400837", \
"0.05293939, 0.05903586, 0.0692946, 0.08654302, 0.1152049, 0.1625333, 0.2404524", \
"0.06264203, 0.06795114, 0.07690421, 0.09231858, 0.1187541, 0.1640185, 0.24117", \
"0.08469183, 0.09108078, 0.1011339, 0.1162272, 0.1399314, 0.1801976, 0.2506322", \
"0.1128261, 0.1215004, 0.1350993, 0.155898, 0.1871413, 0.2330494, 0.300116", \
"0.1478647, 0.1595825, 0.177895, 0.2062141, 0.248648, 0.311247, 0.4010712");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02101804, 0.02361861, 0.02790654, 0.0349906, 0.04669235, 0.06599407, 0.0978133", \
"0.02105571, 0.0235565, 0.02779095, 0.0349005, 0.04656957, 0.06583628, 0.09759885", \
"0.02514525, 0.02711513, 0.03051811, 0.03653038, 0.04710378, 0.06573007, 0.09742643", \
"0.04152445, 0.04303525, 0.04542434, 0.04931922, 0.0572032, 0.07211806, 0.09973182", \
"0.074851, 0.07726619, 0.08094057, 0.08638245, 0.09437711, 0.1058101, 0.125282", \
"0.1287768, 0.1342087, 0.1421379, 0.1530003, 0.1673768, 0.1860594, 0.2104664", \
"0.2067526, 0.2169533, 0.2322997, 0.2546688, 0.2851533, 0.3240642, 0.3704826");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739845, 0.002635107, 0.00246043, 0.002168425, 0.001681814, 0.0008740028, -0.0004569851", \
"0.002739912, 0.002633295, 0.002455639, 0.002159661, 0.001666827, 0.0008497682, -0.0004968368", \
"0.002864846, 0.002751809, 0.002563982, 0.002252084, 0.001737122, 0.0008935116, -0.0004853302", \
"0.00325167, 0.00313352, 0.002939319, 0.002622, 0.002097712, 0.001217023, -0.0002322912", \
"0.004116738, 0.004009296, 0.003828799, 0.003521065, 0.003000817, 0.002126731, 0.0006820632", \
"0.005875061, 0.005793901, 0.005650662, 0.005396377, 0.004945956, 0.004154482, 0.002770026", \
"0.009471033, 0.009442877, 0.009379522, 0.009236558, 0.008934721, 0.008326549, 0.007166133");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739863, 0.002635077, 0.002460527, 0.002167659, 0.001679856, 0.000873451, -0.0004574166", \
"0.002740992, 0.002634104, 0.002457045, 0.00216011, 0.001666899, 0.0008480122, -0.0004979829", \
"0.002865672, 0.002752367, 0.002564932, 0.002253051, 0.001738611, 0.0008967669, -0.0004854559", \
"0.003254257, 0.003135698, 0.002941737, 0.002624447, 0.002101036, 0.001221508, -0.0002279553", \
"0.004121219, 0.004014449, 0.003833823, 0.003526242, 0.003006681, 0.002133448, 0.0006901697", \
"0.005885499, 0.00580437, 0.005661907, 0.005408367, 0.004958617, 0.004168384, 0.002785642", \
"0.009498391, 0.009469545, 0.009405457, 0.009262812, 0.008960621, 0.008355964, 0.007197296");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04435642, 0.0488592, 0.05622634, 0.06827683, 0.08801391, 0.1204325, 0.1737384", \
"0.05043215, 0.05491267, 0.06225275, 0.07426475, 0.09394756, 0.1262652, 0.1794337", \
"0.06529338, 0.06972131, 0.07697353, 0.0888625, 0.108376, 0.1405028, 0.1933949", \
"0.09887245, 0.1037741, 0.1112845, 0.1233361, 0.1429449, 0.1748536, 0.2272438", \
"0.1614793, 0.1682657, 0.1788407, 0.1949285, 0.2188612, 0.2536222, 0.30712", \
"0.2810029, 0.2903747, 0.305013, 0.3273955, 0.3608186, 0.4094743, 0.478464", \
"0.5227808, 0.5356668, 0.5558084, 0.5866642, 0.6328439, 0.7003512, 0.796766");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02127884, 0.02329359, 0.02659055, 0.03199165, 0.0408407, 0.05536937, 0.07925936", \
"0.02740152, 0.02938805, 0.03265348, 0.0380187, 0.04682857, 0.06130929, 0.08513911", \
"0.04268428, 0.04459074, 0.04764327, 0.0527773, 0.06135752, 0.0756205, 0.09923862", \
"0.0733961, 0.07625821, 0.08065673, 0.08722379, 0.09673105, 0.1104829, 0.1333219", \
"0.1313344, 0.1356213, 0.1422383, 0.1521541, 0.166566, 0.1868468, 0.2145542", \
"0.2459267, 0.2522674, 0.2620631, 0.2768343, 0.2984393, 0.3290943, 0.3712953", \
"0.4828032, 0.4920673, 0.5064711, 0.5281654, 0.5600447, 0.6055152, 0.6686547");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.05135872, 0.05784388, 0.06850375, 0.08603336, 0.114803, 0.1620468, 0.239712", \
"0.05146732, 0.05793533, 0.06860392, 0.08611791, 0.1149227, 0.1622847, 0.2401187", \
"0.05293986, 0.05903654, 0.06930202, 0.08654369, 0.115178, 0.1625323, 0.2404526", \
"0.0626599, 0.06795578, 0.07693056, 0.09229374, 0.1187507, 0.1640293, 0.2411062", \
"0.08468578, 0.09108591, 0.1011468, 0.1161996, 0.1399723, 0.1802843, 0.250646", \
"0.1129082, 0.1214829, 0.1350842, 0.1559001, 0.1870564, 0.2330239, 0.3001209", \
"0.1478981, 0.1594927, 0.1779258, 0.2061017, 0.2486646, 0.3112356, 0.4008271");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02102005, 0.02361905, 0.027907, 0.03499856, 0.0466951, 0.06599294, 0.0978216", \
"0.02105591, 0.02355527, 0.02778934, 0.03490077, 0.04659088, 0.06584966, 0.09761118", \
"0.02514309, 0.02710903, 0.03052417, 0.03651509, 0.04710111, 0.06572966, 0.09744917", \
"0.0415221, 0.04303554, 0.04541362, 0.04930381, 0.05719956, 0.07213337, 0.09968334", \
"0.07484668, 0.07727268, 0.08092189, 0.08638931, 0.09436764, 0.10581, 0.1252915", \
"0.1287883, 0.1342087, 0.1421371, 0.1530144, 0.1673477, 0.1860214, 0.2103887", \
"0.2066454, 0.21685, 0.2323611, 0.2546475, 0.2852075, 0.3239708, 0.3704423");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739863, 0.002635077, 0.002460527, 0.002167659, 0.001679856, 0.000873451, -0.0004574166", \
"0.002741005, 0.002634104, 0.002457045, 0.00216011, 0.001666899, 0.0008480122, -0.0004979829", \
"0.002865671, 0.002752548, 0.002564588, 0.00225305, 0.001738766, 0.0008967669, -0.0004854559", \
"0.003254239, 0.003135722, 0.002941769, 0.002624436, 0.002101036, 0.001221494, -0.0002280524", \
"0.00412156, 0.004014232, 0.00383373, 0.003526013, 0.003007052, 0.002133521, 0.0006898778", \
"0.005885518, 0.005805623, 0.00566265, 0.005408409, 0.00495865, 0.004168203, 0.00278606", \
"0.009496985, 0.009467839, 0.009405536, 0.009262389, 0.008960596, 0.008354189, 0.007197715");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739845, 0.002635107, 0.00246043, 0.002168425, 0.001681814, 0.0008740028, -0.0004569851", \
"0.002739912, 0.002633295, 0.002455639, 0.002159661, 0.001666827, 0.0008497682, -0.0004968368", \
"0.002864846, 0.002751809, 0.002564067, 0.002252084, 0.00173712, 0.0008935116, -0.0004853302", \
"0.003251669, 0.003133519, 0.002939319, 0.002622001, 0.002097712, 0.001217023, -0.000232291", \
"0.004116725, 0.004009297, 0.003828798, 0.003521084, 0.003000817, 0.002126731, 0.0006820784", \
"0.005875061, 0.005793899, 0.005650642, 0.005396377, 0.004945955, 0.004154482, 0.002769991", \
"0.009471864, 0.009442827, 0.009379523, 0.009236562, 0.008934727, 0.008326726, 0.007166134");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.044654, 0.04916061, 0.05653852, 0.06861793, 0.08839916, 0.120859, 0.1742212", \
"0.05014011, 0.05460382, 0.06192443, 0.0739361, 0.09365008, 0.1260507, 0.1793544", \
"0.06408357, 0.06842773, 0.07556535, 0.08731543, 0.1067014, 0.1387446, 0.1917196", \
"0.09799625, 0.1025165, 0.1096871, 0.1211063, 0.1398793, 0.170982, 0.2227057", \
"0.1598835, 0.1672632, 0.1786267, 0.19553, 0.2193708, 0.2514054, 0.3011153", \
"0.2721653, 0.2823788, 0.2983658, 0.3228177, 0.3591864, 0.4113837, 0.4823261", \
"0.4968842, 0.5105284, 0.53197, 0.5650389, 0.6148365, 0.6880388, 0.7928156");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02156037, 0.02357151, 0.02687121, 0.03227618, 0.04113295, 0.0556759, 0.07958121", \
"0.02705567, 0.02901236, 0.032241, 0.03756872, 0.04634957, 0.06082527, 0.08467564", \
"0.04063699, 0.04266957, 0.04576826, 0.05078468, 0.05921879, 0.07334842, 0.09689226", \
"0.06609286, 0.06900013, 0.07351301, 0.08033195, 0.09035746, 0.1046355, 0.1270787", \
"0.114379, 0.1183709, 0.1246174, 0.1341848, 0.1484454, 0.1690424, 0.197987", \
"0.2127819, 0.2180765, 0.2264652, 0.2393248, 0.2587579, 0.2873807, 0.3284019", \
"0.4226216, 0.429791, 0.4409009, 0.4581607, 0.4840295, 0.5224512, 0.5781883");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.05132408, 0.05780532, 0.06841298, 0.08590755, 0.1146005, 0.1617428, 0.2393048", \
"0.05133634, 0.05777956, 0.06838553, 0.08581667, 0.1145152, 0.1616802, 0.2392463", \
"0.05124871, 0.05764201, 0.06815022, 0.08546533, 0.114097, 0.1612649, 0.2388399", \
"0.05595676, 0.06158356, 0.07070149, 0.08609204, 0.1128323, 0.1593705, 0.2371535", \
"0.06382379, 0.07073767, 0.08178426, 0.09926022, 0.1260988, 0.1664025, 0.2355284", \
"0.0710901, 0.07889952, 0.09151509, 0.1117349, 0.1437185, 0.1935164, 0.2690365", \
"0.0784572, 0.08712513, 0.1010798, 0.1235166, 0.1593984, 0.2161637, 0.3048538");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02110857, 0.02371689, 0.02803005, 0.03514434, 0.04686673, 0.06617632, 0.09802522", \
"0.0216517, 0.02406561, 0.02816546, 0.03522105, 0.04694288, 0.06625627, 0.09806658", \
"0.02813472, 0.02992776, 0.03309881, 0.03875081, 0.04884503, 0.06681227, 0.09828649", \
"0.04753631, 0.04948876, 0.05247088, 0.05701525, 0.06428956, 0.07809772, 0.1041878", \
"0.08500305, 0.08793224, 0.09240079, 0.09902942, 0.1086869, 0.1224573, 0.1422577", \
"0.1567098, 0.161433, 0.1686979, 0.1792609, 0.1942893, 0.2150044, 0.2431722", \
"0.2944316, 0.30233, 0.3143034, 0.3319162, 0.3569813, 0.3909166, 0.4357716");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002758844, 0.002654396, 0.002481081, 0.002191527, 0.001708888, 0.0009070644, -0.0004174612", \
"0.002835255, 0.002724803, 0.002543059, 0.002243911, 0.001751242, 0.0009409869, -0.0003926263", \
"0.003201587, 0.003072278, 0.002862615, 0.002525062, 0.001984655, 0.001122535, -0.0002580039", \
"0.004454658, 0.004299694, 0.004029951, 0.003599423, 0.002947302, 0.001945648, 0.0003923045", \
"0.006804418, 0.00677108, 0.00668526, 0.006468719, 0.0059372, 0.004746015, 0.002826008", \
"0.01095694, 0.01103451, 0.01113196, 0.01122126, 0.01121837, 0.01090492, 0.009750168", \
"0.01921285, 0.01942011, 0.0197228, 0.02013702, 0.020647, 0.02115667, 0.02139835");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002758941, 0.002654032, 0.002481057, 0.002191566, 0.001708709, 0.0009074753, -0.0004176249", \
"0.002835251, 0.002724747, 0.002543015, 0.002243886, 0.001751422, 0.0009408797, -0.0003932126", \
"0.003201818, 0.003072487, 0.002862772, 0.002525351, 0.001984615, 0.00112322, -0.0002573689", \
"0.004455829, 0.004301184, 0.00403157, 0.003601182, 0.002949191, 0.001947109, 0.000393938", \
"0.006807108, 0.006774004, 0.006688986, 0.006472579, 0.005941806, 0.004750712, 0.002830121", \
"0.01096409, 0.01104277, 0.01113984, 0.01122928, 0.01122646, 0.01091573, 0.009761736", \
"0.01922495, 0.01943493, 0.01974285, 0.0201584, 0.0206644, 0.02117598, 0.0214188");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.01;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04435642, 0.0488592, 0.05622634, 0.06827683, 0.08801391, 0.1204325, 0.1737384", \
"0.05043215, 0.05491267, 0.06225275, 0.07426475, 0.09394756, 0.1262652, 0.1794337", \
"0.06529338, 0.06972131, 0.07697353, 0.0888625, 0.108376, 0.1405028, 0.1933949", \
"0.09887245, 0.1037741, 0.1112845, 0.1233361, 0.1429449, 0.1748536, 0.2272438", \
"0.1614793, 0.1682657, 0.1788407, 0.1949285, 0.2188612, 0.2536222, 0.30712", \
"0.2810029, 0.2903747, 0.305013, 0.3273955, 0.3608186, 0.4094743, 0.478464", \
"0.5227808, 0.5356668, 0.5558084, 0.5866642, 0.6328439, 0.7003512, 0.796766");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02127884, 0.02329359, 0.02659055, 0.03199165, 0.0408407, 0.05536937, 0.07925936", \
"0.02740152, 0.02938805, 0.03265348, 0.0380187, 0.04682857, 0.06130929, 0.08513911", \
"0.04268428, 0.04459074, 0.04764327, 0.0527773, 0.06135752, 0.0756205, 0.09923862", \
"0.0733961, 0.07625821, 0.08065673, 0.08722379, 0.09673105, 0.1104829, 0.1333219", \
"0.1313344, 0.1356213, 0.1422383, 0.1521541, 0.166566, 0.1868468, 0.2145542", \
"0.2459267, 0.2522674, 0.2620631, 0.2768343, 0.2984393, 0.3290943, 0.3712953", \
"0.4828032, 0.4920673, 0.5064711, 0.5281654, 0.5600447, 0.6055152, 0.6686547");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.05135872, 0.05784388, 0.06850375, 0.08603336, 0.114803, 0.1620468, 0.239712", \
"0.05146732, 0.05793533, 0.06860392, 0.08611791, 0.1149227, 0.1622847, 0.2401187", \
"0.05293986, 0.05903654, 0.06930202, 0.08654369, 0.115178, 0.1625323, 0.2404526", \
"0.0626599, 0.06795578, 0.07693056, 0.09229374, 0.1187507, 0.1640293, 0.2411062", \
"0.08468578, 0.09108591, 0.1011468, 0.1161996, 0.1399723, 0.1802843, 0.250646", \
"0.1129082, 0.1214829, 0.1350842, 0.1559001, 0.1870563, 0.2330239, 0.3001209", \
"0.1478981, 0.1594927, 0.1779258, 0.2061017, 0.2486646, 0.3112356, 0.4008271");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02102005, 0.02361905, 0.027907, 0.03499856, 0.0466951, 0.06599294, 0.0978216", \
"0.02105591, 0.02355527, 0.02778934, 0.03490077, 0.04659088, 0.06584966, 0.09761118", \
"0.02514309, 0.02710903, 0.03052417, 0.03651509, 0.04710111, 0.06572966, 0.09744917", \
"0.0415221, 0.04303554, 0.04541362, 0.04930381, 0.05719956, 0.07213337, 0.09968334", \
"0.07484668, 0.07727268, 0.08092189, 0.08638931, 0.09436764, 0.10581, 0.1252915", \
"0.1287883, 0.1342087, 0.1421371, 0.1530144, 0.1673477, 0.1860214, 0.2103887", \
"0.2066454, 0.21685, 0.2323611, 0.2546475, 0.2852075, 0.3239708, 0.3704423");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739863, 0.002635077, 0.002460527, 0.002167659, 0.001679856, 0.000873451, -0.0004574166", \
"0.002741005, 0.002634104, 0.002457045, 0.00216011, 0.001666899, 0.0008480122, -0.0004979829", \
"0.002865671, 0.002752548, 0.002564588, 0.00225305, 0.001738766, 0.0008967669, -0.0004854559", \
"0.003254239, 0.003135722, 0.002941769, 0.002624436, 0.002101036, 0.001221494, -0.0002280524", \
"0.00412156, 0.004014232, 0.00383373, 0.003526013, 0.003007052, 0.002133521, 0.0006898778", \
"0.005885518, 0.005805623, 0.00566265, 0.005408409, 0.00495865, 0.004168203, 0.00278606", \
"0.009496985, 0.009467839, 0.009405536, 0.009262389, 0.008960596, 0.008354189, 0.007197715");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739845, 0.002635107, 0.00246043, 0.002168425, 0.001681814, 0.0008740028, -0.0004569851", \
"0.002739912, 0.002633295, 0.002455639, 0.002159661, 0.001666827, 0.0008497682, -0.0004968368", \
"0.002864846, 0.002751809, 0.002564067, 0.002252084, 0.00173712, 0.0008935116, -0.0004853302", \
"0.003251669, 0.003133519, 0.002939319, 0.002622001, 0.002097712, 0.001217023, -0.000232291", \
"0.004116725, 0.004009297, 0.003828798, 0.003521084, 0.003000817, 0.002126731, 0.0006820784", \
"0.005875061, 0.005793899, 0.005650642, 0.005396377, 0.004945955, 0.004154482, 0.002769991", \
"0.009471864, 0.009442827, 0.009379523, 0.009236562, 0.008934727, 0.008326726, 0.007166134");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04435635, 0.04885997, 0.05622564, 0.06828328, 0.08802578, 0.1204362, 0.1737416", \
"0.0504304, 0.05491503, 0.06225355, 0.07427211, 0.09396149, 0.1262863, 0.179453", \
"0.06529602, 0.06972458, 0.07697826, 0.08886964, 0.1083871, 0.1405068, 0.1934187", \
"0.09887268, 0.1037751, 0.1112867, 0.1233387, 0.1429489, 0.1748616, 0.227277", \
"0.1614802, 0.1682662, 0.1788414, 0.1949339, 0.2188634, 0.2536303, 0.3071443", \
"0.281004, 0.2903837, 0.3050061, 0.3274096, 0.3608275, 0.4094815, 0.4784773", \
"0.5227517, 0.5356438, 0.5558066, 0.586681, 0.6328584, 0.7003602, 0.7967795");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02127875, 0.0232928, 0.02658977, 0.0319849, 0.04083119, 0.05536624, 0.07925693", \
"0.02739872, 0.02938483, 0.03264895, 0.03801147, 0.04681821, 0.06129191, 0.0851202", \
"0.04268176, 0.04458818, 0.04763949, 0.05277242, 0.06134687, 0.07560556, 0.09921588", \
"0.07339746, 0.07625916, 0.08065349, 0.08721818, 0.09671999, 0.1104711, 0.1332937", \
"0.1313321, 0.1356183, 0.1422317, 0.1521497, 0.1665594, 0.1868418, 0.214541", \
"0.2459179, 0.2522642, 0.2620638, 0.2768298, 0.2984334, 0.3290883, 0.3712853", \
"0.4828057, 0.4920954, 0.5064456, 0.5281859, 0.5600362, 0.6055208, 0.6686438");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0513544, 0.05785119, 0.06850132, 0.08603294, 0.1147697, 0.1620222, 0.2397075", \
"0.05146667, 0.05793954, 0.06858421, 0.08611542, 0.114925, 0.1622962, 0.2400837", \
"0.05293939, 0.05903586, 0.0692946, 0.08654302, 0.1152049, 0.1625333, 0.2404524", \
"0.06264203, 0.06795114, 0.07690421, 0.09231858, 0.1187541, 0.1640185, 0.24117", \
"0.08469183, 0.09108078, 0.1011339, 0.1162272, 0.1399314, 0.1801976, 0.2506322", \
"0.1128261, 0.1215004, 0.1350993, 0.155898, 0.1871413, 0.2330494, 0.300116", \
"0.1478647, 0.1595825, 0.177895, 0.2062141, 0.248648, 0.311247, 0.4010712");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02101804, 0.02361861, 0.02790654, 0.0349906, 0.04669235, 0.06599407, 0.0978133", \
"0.02105571, 0.0235565, 0.02779095, 0.0349005, 0.04656957, 0.06583628, 0.09759885", \
"0.02514525, 0.02711513, 0.03051811, 0.03653038, 0.04710378, 0.06573007, 0.09742643", \
"0.04152445, 0.04303525, 0.04542434, 0.04931922, 0.0572032, 0.07211806, 0.09973182", \
"0.074851, 0.0772662, 0.08094057, 0.08638245, 0.09437711, 0.1058101, 0.125282", \
"0.1287768, 0.1342087, 0.1421379, 0.1530003, 0.1673768, 0.1860594, 0.2104664", \
"0.2067526, 0.2169533, 0.2322997, 0.2546688, 0.2851533, 0.3240642, 0.3704826");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739845, 0.002635107, 0.00246043, 0.002168425, 0.001681814, 0.0008740028, -0.0004569851", \
"0.002739912, 0.002633295, 0.002455639, 0.002159661, 0.001666827, 0.0008497682, -0.0004968368", \
"0.002864846, 0.002751809, 0.002563982, 0.002252084, 0.001737122, 0.0008935116, -0.0004853302", \
"0.00325167, 0.00313352, 0.002939319, 0.002622, 0.002097712, 0.001217023, -0.0002322912", \
"0.004116738, 0.004009296, 0.003828799, 0.003521065, 0.003000817, 0.002126731, 0.0006820632", \
"0.005875061, 0.005793901, 0.005650662, 0.005396377, 0.004945956, 0.004154482, 0.002770026", \
"0.009471033, 0.009442877, 0.009379522, 0.009236558, 0.008934721, 0.008326549, 0.007166133");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002739863, 0.002635077, 0.002460527, 0.002167659, 0.001679856, 0.000873451, -0.0004574166", \
"0.002740992, 0.002634104, 0.002457045, 0.00216011, 0.001666899, 0.0008480122, -0.0004979829", \
"0.002865672, 0.002752367, 0.002564932, 0.002253051, 0.001738611, 0.0008967669, -0.0004854559", \
"0.003254257, 0.003135698, 0.002941737, 0.002624447, 0.002101036, 0.001221508, -0.0002279553", \
"0.004121219, 0.004014449, 0.003833823, 0.003526242, 0.003006681, 0.002133448, 0.0006901697", \
"0.005885499, 0.00580437, 0.005661907, 0.005408367, 0.004958617, 0.004168384, 0.002785642", \
"0.009498391, 0.009469545, 0.009405457, 0.009262812, 0.008960621, 0.008355964, 0.007197296");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.04465364, 0.04915844, 0.05653967, 0.06861831, 0.0883977, 0.1208586, 0.1742201", \
"0.05013972, 0.05460332, 0.06192442, 0.07393671, 0.09365135, 0.1260535, 0.1793496", \
"0.06408375, 0.06842829, 0.07556372, 0.08731713, 0.1066994, 0.1387478, 0.1917225", \
"0.09799653, 0.1025171, 0.1096886, 0.1211077, 0.1398808, 0.1709812, 0.2227083", \
"0.1598839, 0.167264, 0.1786269, 0.1955323, 0.2193725, 0.2514086, 0.3011227", \
"0.2721657, 0.2823795, 0.2983663, 0.3228175, 0.3591875, 0.411382, 0.4823255", \
"0.4968748, 0.5105364, 0.5319766, 0.5650331, 0.6148383, 0.6880488, 0.7928205");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02156021, 0.02357289, 0.026871, 0.03227609, 0.04113333, 0.05567546, 0.0795823", \
"0.02705572, 0.02901283, 0.03224099, 0.03756824, 0.04634985, 0.06082433, 0.08467512", \
"0.04063674, 0.04267038, 0.0457672, 0.05078357, 0.05921783, 0.073346, 0.09688912", \
"0.06609285, 0.06899528, 0.07350478, 0.08033076, 0.09035964, 0.1046331, 0.1270764", \
"0.1143868, 0.1183617, 0.1246084, 0.1341702, 0.1484358, 0.169055, 0.1979788", \
"0.2127645, 0.2181153, 0.2264633, 0.2393606, 0.2587451, 0.2873749, 0.3284006", \
"0.4226216, 0.4297413, 0.4409268, 0.4580937, 0.4840554, 0.5224804, 0.5780833");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.05132217, 0.0578032, 0.06843588, 0.0859009, 0.1146005, 0.1617691, 0.2393196", \
"0.05134177, 0.0577787, 0.06838516, 0.08581529, 0.1145063, 0.161679, 0.2392363", \
"0.05126226, 0.05764432, 0.06812719, 0.08547876, 0.1141041, 0.161257, 0.238846", \
"0.05595699, 0.06158792, 0.07069153, 0.08610393, 0.1128406, 0.1593602, 0.2371608", \
"0.0638175, 0.07072044, 0.08176431, 0.09926021, 0.1260811, 0.1663837, 0.2354961", \
"0.07108894, 0.07889517, 0.09151816, 0.1117232, 0.1437123, 0.1935268, 0.2690372", \
"0.07846688, 0.08706731, 0.1010523, 0.1235338, 0.1593992, 0.21617, 0.3048966");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.02110867, 0.02372016, 0.02803056, 0.0351407, 0.0468663, 0.06619059, 0.09801818", \
"0.02165246, 0.02406069, 0.02816521, 0.03522146, 0.046946, 0.06624796, 0.09806249", \
"0.0281305, 0.02993589, 0.03310987, 0.03875529, 0.04884106, 0.06681916, 0.098279", \
"0.04753848, 0.04948185, 0.05249759, 0.05702296, 0.06427439, 0.07809877, 0.1041849", \
"0.0849601, 0.08790962, 0.09238842, 0.09902787, 0.1087221, 0.1224737, 0.1421902", \
"0.1567222, 0.1614969, 0.1687093, 0.1792463, 0.1943116, 0.2150252, 0.2431904", \
"0.2944506, 0.3021011, 0.3142302, 0.3318923, 0.3569794, 0.3910152, 0.4356882");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002758941, 0.002654032, 0.002481057, 0.002191566, 0.001708709, 0.0009074753, -0.0004176249", \
"0.002835251, 0.002724747, 0.002543015, 0.002243886, 0.001751422, 0.0009408797, -0.0003932126", \
"0.003201729, 0.003072467, 0.0028627, 0.002525249, 0.001984622, 0.00112322, -0.0002573689", \
"0.004456073, 0.00430117, 0.00403157, 0.003601261, 0.002949139, 0.001947332, 0.0003940136", \
"0.006806877, 0.00677405, 0.006689357, 0.006472382, 0.005941936, 0.004750616, 0.002830277", \
"0.01096418, 0.01104347, 0.01113962, 0.01122902, 0.01122724, 0.0109158, 0.009761071", \
"0.01922479, 0.01943555, 0.01974287, 0.02015562, 0.02066639, 0.02117477, 0.02141829");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.002758844, 0.002654396, 0.002481081, 0.002191527, 0.001708888, 0.0009070644, -0.0004174612", \
"0.002835255, 0.002724803, 0.002543059, 0.002243911, 0.001751242, 0.0009409869, -0.0003926263", \
"0.003201489, 0.003072243, 0.002862591, 0.002525066, 0.001984865, 0.001122535, -0.0002580039", \
"0.004454724, 0.004299704, 0.004029971, 0.003599574, 0.002947401, 0.001945498, 0.00039233", \
"0.006804418, 0.006771362, 0.006685354, 0.006468766, 0.005937355, 0.004746016, 0.00282604", \
"0.0109568, 0.0110345, 0.01113185, 0.01122126, 0.01121876, 0.01090453, 0.009750161", \
"0.01921288, 0.01942029, 0.01972279, 0.02013715, 0.02064671, 0.02115669, 0.0213999");
                }
            }
        }
    }
}
