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
        cell_leakage_power : 0.03650682;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.03590944;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.03712741;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.03707284;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.03589929;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.03961234;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.03341962;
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
            capacitance : 0.002044503;
            rise_capacitance : 0.002044585;
            fall_capacitance : 0.002044422;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.2034204, 0.2360668, 0.2932395", \
"0.1619009, 0.1937718, 0.2495062", \
"0.03660151, 0.06364967, 0.1068586");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.03291546, 0.08097753, 0.4067706", \
"-0.01547181, 0.03295389, 0.3573656", \
"-0.3750696, -0.3265743, -0.009654202");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.1941346, -0.2279058, -0.2841646", \
"-0.1511503, -0.1845122, -0.2418801", \
"0.05663053, 0.02341235, -0.03268346");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.02456937, -0.07305728, -0.401184", \
"0.02519119, -0.02468658, -0.3515043", \
"0.3874524, 0.3387462, 0.01580376");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002301967, 0.002163244, 0.001962728, 0.001771544, 0.001706869, 0.001941214, 0.002893082");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.008664094, 0.008448247, 0.008254324, 0.008146731, 0.008147483, 0.008416635, 0.009308061");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002465413, 0.002326748, 0.002126259, 0.001934703, 0.001862358, 0.002090393, 0.0030373");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.008397712, 0.008181737, 0.007989439, 0.007885524, 0.007909561, 0.008184549, 0.00907951");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001982306;
            rise_capacitance : 0.001982906;
            fall_capacitance : 0.001981705;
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
                    values ("0.010645, 0.01054091, 0.01031941, 0.009973445, 0.009734953, 0.009802289, 0.01060037");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01832011, 0.01813658, 0.01791587, 0.0176907, 0.0175173, 0.01765009, 0.01844865");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01078765, 0.01069041, 0.01046947, 0.01013933, 0.00990431, 0.009961169, 0.01073757");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01804444, 0.01785463, 0.01765963, 0.01742565, 0.01725207, 0.01739425, 0.01820622");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1415632;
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
                    values ("0.3104827, 0.3176997, 0.3347182, 0.3767288, 0.484446, 0.763752, 1.492265", \
"0.3149274, 0.322146, 0.3391658, 0.3811747, 0.4888914, 0.7681975, 1.496711", \
"0.3251877, 0.3324038, 0.349425, 0.3914375, 0.4991546, 0.7784604, 1.506974", \
"0.3439711, 0.3511872, 0.3682084, 0.4102172, 0.5179819, 0.7973038, 1.525817", \
"0.368352, 0.3755691, 0.3925877, 0.4345972, 0.5423457, 0.821866, 1.550409", \
"0.3929992, 0.400217, 0.4172387, 0.4592493, 0.5669896, 0.8464707, 1.575762", \
"0.400877, 0.4080943, 0.4251164, 0.4671273, 0.5748563, 0.8543102, 1.583629");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2109984, 0.216159, 0.2270431, 0.2494653, 0.2985286, 0.4206349, 0.7384795", \
"0.2157764, 0.2209368, 0.2318208, 0.2542391, 0.3033024, 0.4254075, 0.7432532", \
"0.2288315, 0.2339918, 0.2448758, 0.2671377, 0.3162011, 0.4383033, 0.7561512", \
"0.2605885, 0.2657484, 0.2766326, 0.2988958, 0.3480038, 0.4701094, 0.7879603", \
"0.3231249, 0.3282866, 0.3391711, 0.3614351, 0.4105387, 0.5328464, 0.8507448", \
"0.4251309, 0.430296, 0.4411853, 0.463457, 0.5125634, 0.6348429, 0.953656", \
"0.5924436, 0.5976163, 0.6085198, 0.6308123, 0.6799319, 0.802072, 1.120845");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02569464, 0.03310607, 0.05351539, 0.1100804, 0.2611772, 0.6577026, 1.695422", \
"0.02570151, 0.03309765, 0.05351324, 0.1100812, 0.2611775, 0.6577024, 1.695422", \
"0.02569728, 0.03310192, 0.05351455, 0.1100813, 0.2611777, 0.6577026, 1.695421", \
"0.02569761, 0.03310125, 0.05351433, 0.1100799, 0.2611795, 0.657704, 1.695423", \
"0.02569657, 0.03310635, 0.05351585, 0.1100801, 0.2611805, 0.6577097, 1.695426", \
"0.0257019, 0.0331123, 0.05351859, 0.1100833, 0.2611805, 0.6577091, 1.695436", \
"0.02570711, 0.03310842, 0.05351876, 0.1100822, 0.2611823, 0.6577136, 1.69543");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01751829, 0.02121426, 0.03003953, 0.05171352, 0.1091499, 0.2664581, 0.684064", \
"0.01751766, 0.02121114, 0.03004008, 0.05171336, 0.1091501, 0.2664582, 0.6840641", \
"0.01751751, 0.02121111, 0.03004011, 0.05171558, 0.1091507, 0.2664584, 0.6840642", \
"0.01751661, 0.02121085, 0.03004019, 0.05171644, 0.1091707, 0.2664669, 0.6840676", \
"0.01751857, 0.02121479, 0.03004484, 0.05172038, 0.1091736, 0.2665021, 0.6840869", \
"0.01754565, 0.0212414, 0.03006843, 0.05173524, 0.1091814, 0.2665009, 0.6841871", \
"0.01761719, 0.02131112, 0.03012947, 0.05178211, 0.1092019, 0.2665086, 0.6841643");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02319268, 0.02325468, 0.02338164, 0.0236159, 0.02387332, 0.02408696, 0.02419672", \
"0.02304443, 0.02310655, 0.02323361, 0.02346757, 0.02372498, 0.02393857, 0.0240483", \
"0.02281845, 0.02288033, 0.02300751, 0.02321947, 0.02347674, 0.0236902, 0.02379985", \
"0.0225656, 0.02262748, 0.02275465, 0.02296638, 0.02322417, 0.02343774, 0.02354722", \
"0.02244607, 0.02250805, 0.02263498, 0.02284701, 0.0231044, 0.02332051, 0.02343028", \
"0.0226343, 0.02269624, 0.0228234, 0.02303531, 0.02329292, 0.0235066, 0.02362903", \
"0.02355797, 0.02361977, 0.02374682, 0.02395881, 0.02421596, 0.02441438, 0.02453575");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02926717, 0.02938313, 0.02959116, 0.02987186, 0.03002252, 0.0301288, 0.03019895", \
"0.02905013, 0.0291661, 0.02937413, 0.02965403, 0.02980468, 0.02991069, 0.02998124", \
"0.02889151, 0.02900749, 0.02921554, 0.02945033, 0.02960089, 0.0297063, 0.0297778", \
"0.02874672, 0.02886266, 0.02907073, 0.02930519, 0.02945722, 0.02956105, 0.02963419", \
"0.02870607, 0.02882166, 0.02902933, 0.02926423, 0.02941548, 0.02952463, 0.02960053", \
"0.02890694, 0.02902189, 0.02922865, 0.02946352, 0.02961619, 0.0297162, 0.02980866", \
"0.02974399, 0.02985711, 0.03006141, 0.03029674, 0.03045296, 0.03052528, 0.03060449");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2839442, 0.2911952, 0.3082617, 0.3502887, 0.4581113, 0.7374649, 1.465975", \
"0.2886078, 0.2958587, 0.3129252, 0.3550489, 0.4627741, 0.742127, 1.470637", \
"0.2991556, 0.3064067, 0.3234732, 0.3655885, 0.4733125, 0.7526617, 1.48117", \
"0.3219349, 0.329186, 0.3462526, 0.3883556, 0.4960502, 0.7753836, 1.503891", \
"0.3581231, 0.3653756, 0.3824447, 0.4244724, 0.5321692, 0.8114231, 1.539893", \
"0.4048154, 0.4120705, 0.4291412, 0.4711697, 0.5788721, 0.8581055, 1.585393", \
"0.4534069, 0.4606655, 0.4777385, 0.5197556, 0.6274446, 0.9066758, 1.633501");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2592903, 0.2645039, 0.2754415, 0.2977414, 0.3468333, 0.4688195, 0.7865999", \
"0.2639384, 0.269151, 0.2800887, 0.3024003, 0.3514801, 0.4734659, 0.7912459", \
"0.274718, 0.2799306, 0.2908681, 0.3131791, 0.3622592, 0.4842441, 0.8020233", \
"0.2980653, 0.3032793, 0.3142168, 0.3365259, 0.3856546, 0.5076482, 0.8254247", \
"0.333618, 0.3388329, 0.3497727, 0.3720778, 0.4212142, 0.5435331, 0.8613559", \
"0.3780955, 0.3833107, 0.3942506, 0.4165542, 0.4656812, 0.5879395, 0.9070893", \
"0.4187863, 0.4240022, 0.4349431, 0.4572562, 0.506382, 0.6285865, 0.9476337");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02573665, 0.03318013, 0.05359131, 0.1100987, 0.2611749, 0.6577019, 1.695422", \
"0.02573493, 0.03318544, 0.05359282, 0.1100996, 0.2611748, 0.6577017, 1.695422", \
"0.02573095, 0.03318301, 0.05359308, 0.1101007, 0.2611746, 0.657702, 1.695421", \
"0.02573145, 0.03318192, 0.05359272, 0.1100997, 0.2611787, 0.6577046, 1.695423", \
"0.02573102, 0.03318618, 0.05359797, 0.1101004, 0.2611786, 0.6577083, 1.695425", \
"0.02575046, 0.03320456, 0.05360749, 0.1101016, 0.2611797, 0.6577119, 1.695432", \
"0.02578598, 0.03323092, 0.05362405, 0.1101076, 0.2611792, 0.6577132, 1.695444");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0178371, 0.02147438, 0.03020106, 0.0517992, 0.1091776, 0.2664606, 0.6840639", \
"0.01784256, 0.02147316, 0.03020458, 0.05180324, 0.1091787, 0.2664611, 0.684064", \
"0.01783945, 0.02147367, 0.03020743, 0.0518061, 0.1091803, 0.2664616, 0.684064", \
"0.01783672, 0.02147464, 0.03020171, 0.05180583, 0.1091995, 0.2664669, 0.6840665", \
"0.01785124, 0.02148284, 0.03020819, 0.05180462, 0.1092013, 0.2665069, 0.6840808", \
"0.01784675, 0.02147458, 0.03020813, 0.0518048, 0.1092023, 0.2665063, 0.6842003", \
"0.01786169, 0.02149096, 0.03021536, 0.05181042, 0.109205, 0.2665086, 0.6841697");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02989147, 0.02995392, 0.03008194, 0.03029599, 0.03057671, 0.03078816, 0.03089317", \
"0.02979259, 0.02985504, 0.02998305, 0.03021768, 0.0304776, 0.03068898, 0.03079398", \
"0.02956085, 0.0296233, 0.02975134, 0.02998533, 0.03024523, 0.03045654, 0.03056159", \
"0.02914284, 0.0292053, 0.02933336, 0.02956648, 0.02982523, 0.03003609, 0.03014131", \
"0.0288401, 0.02890253, 0.02903054, 0.0292445, 0.02950297, 0.0297108, 0.02981513", \
"0.02883786, 0.02890006, 0.02902776, 0.0292424, 0.02949955, 0.02970165, 0.02974364", \
"0.02956656, 0.02962834, 0.0297552, 0.0299677, 0.03022299, 0.03042044, 0.03043811");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03135807, 0.03147359, 0.03168099, 0.0319157, 0.03210333, 0.03220161, 0.03225575", \
"0.0312533, 0.03136881, 0.03157621, 0.03184641, 0.03199808, 0.03209612, 0.03215012", \
"0.03103281, 0.03114834, 0.03135574, 0.03162491, 0.0317765, 0.03187408, 0.0319278", \
"0.03069258, 0.03080812, 0.03101548, 0.03128324, 0.03143542, 0.03153272, 0.03158626", \
"0.03048291, 0.03059843, 0.03080583, 0.03103992, 0.03119216, 0.03129694, 0.03135223", \
"0.03052404, 0.03063954, 0.03084675, 0.03108157, 0.03123341, 0.03132843, 0.03138735", \
"0.03124858, 0.03136389, 0.03157092, 0.03180603, 0.03195855, 0.03204864, 0.03212018");
                }
            }
        }
    }
}
