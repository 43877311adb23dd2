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
            max_capacitance : 0.1415651;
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
"0.3251877, 0.3324038, 0.349425, 0.3914338, 0.4991505, 0.7784553, 1.506969", \
"0.3439711, 0.3511872, 0.3682084, 0.4102172, 0.5179338, 0.7972397, 1.525752", \
"0.368352, 0.3755691, 0.3925877, 0.4345978, 0.5423144, 0.8216203, 1.550134", \
"0.3929992, 0.400217, 0.4172387, 0.4592476, 0.5669674, 0.8462726, 1.574787", \
"0.400877, 0.4080943, 0.4251164, 0.4671246, 0.5748402, 0.854146, 1.582661");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2109984, 0.216159, 0.2270431, 0.2494653, 0.2985286, 0.4206349, 0.7384795", \
"0.2157764, 0.2209368, 0.2318208, 0.2542391, 0.3033024, 0.4254075, 0.7432532", \
"0.2288315, 0.2339918, 0.2448758, 0.2671369, 0.3162002, 0.4383025, 0.7561505", \
"0.2605885, 0.2657484, 0.2766326, 0.2988936, 0.347957, 0.4700528, 0.7879056", \
"0.3231249, 0.3282866, 0.3391711, 0.3614336, 0.4104986, 0.5325962, 0.8504705", \
"0.4251309, 0.430296, 0.4411853, 0.4634555, 0.512527, 0.6346288, 0.9525333", \
"0.5924436, 0.5976163, 0.6085198, 0.6308109, 0.6799019, 0.8018902, 1.119817");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02569464, 0.03310607, 0.05351539, 0.1100804, 0.2611772, 0.6577026, 1.695422", \
"0.02570151, 0.03309765, 0.05351324, 0.1100812, 0.2611775, 0.6577024, 1.695422", \
"0.02569728, 0.03310192, 0.05351455, 0.1100812, 0.2611775, 0.6577025, 1.695422", \
"0.02569761, 0.03310125, 0.05351433, 0.1100812, 0.2611775, 0.6577025, 1.695422", \
"0.02569657, 0.03310635, 0.05351585, 0.1100808, 0.2611774, 0.6577026, 1.695422", \
"0.0257019, 0.0331123, 0.05351859, 0.110081, 0.2611782, 0.6577028, 1.695422", \
"0.02570711, 0.03310842, 0.05351876, 0.1100827, 0.2611783, 0.6577028, 1.695422");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01751829, 0.02121426, 0.03003953, 0.05171352, 0.1091499, 0.2664581, 0.684064", \
"0.01751766, 0.02121114, 0.03004008, 0.05171336, 0.1091501, 0.2664582, 0.6840641", \
"0.01751751, 0.02121111, 0.03004011, 0.05171207, 0.1091502, 0.2664584, 0.6840641", \
"0.01751661, 0.02121085, 0.03004019, 0.0517115, 0.1091501, 0.2664584, 0.684064", \
"0.01751857, 0.02121479, 0.03004484, 0.05171398, 0.1091511, 0.2664582, 0.684064", \
"0.01754565, 0.0212414, 0.03006843, 0.05173036, 0.1091573, 0.2664596, 0.6840642", \
"0.01761719, 0.02131112, 0.03012947, 0.05177665, 0.1091805, 0.2664644, 0.6840642");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02319268, 0.02325468, 0.02338164, 0.0236159, 0.02387332, 0.02408696, 0.02419672", \
"0.02304443, 0.02310655, 0.02323361, 0.02346757, 0.02372498, 0.02393857, 0.0240483", \
"0.02281845, 0.02288033, 0.02300751, 0.02321963, 0.02347702, 0.02369038, 0.02380008", \
"0.0225656, 0.02262748, 0.02275465, 0.02296677, 0.02322415, 0.02343731, 0.0235468", \
"0.02244607, 0.02250805, 0.02263498, 0.02284716, 0.02310447, 0.0233169, 0.02342629", \
"0.0226343, 0.02269624, 0.0228234, 0.02303538, 0.02329291, 0.02350358, 0.02361236", \
"0.02355797, 0.02361977, 0.02374682, 0.02395873, 0.02421578, 0.02441164, 0.02451917");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02926717, 0.02938313, 0.02959116, 0.02987186, 0.03002252, 0.0301288, 0.03019895", \
"0.02905013, 0.0291661, 0.02937413, 0.02965403, 0.02980468, 0.02991069, 0.02998124", \
"0.02889151, 0.02900749, 0.02921554, 0.02945047, 0.02960114, 0.0297065, 0.029778", \
"0.02874672, 0.02886266, 0.02907073, 0.02930566, 0.02945633, 0.02956035, 0.02963354", \
"0.02870607, 0.02882166, 0.02902933, 0.02926415, 0.02941534, 0.0295171, 0.02959103", \
"0.02890694, 0.02902189, 0.02922865, 0.02946371, 0.02961624, 0.02971377, 0.02978501", \
"0.02974399, 0.02985711, 0.03006141, 0.03029688, 0.030453, 0.03052182, 0.03058241");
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
"0.2991556, 0.3064067, 0.3234732, 0.3655904, 0.4733157, 0.7526646, 1.481172", \
"0.3219349, 0.329186, 0.3462526, 0.3883576, 0.4960819, 0.7754246, 1.503928", \
"0.3581231, 0.3653756, 0.3824447, 0.424472, 0.5321957, 0.8115317, 1.540034", \
"0.4048154, 0.4120705, 0.4291412, 0.4711674, 0.5788876, 0.8582201, 1.586724", \
"0.4534069, 0.4606655, 0.4777385, 0.5197596, 0.6274725, 0.9068066, 1.635319");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2592903, 0.2645039, 0.2754415, 0.2977414, 0.3468333, 0.4688195, 0.7865999", \
"0.2639384, 0.269151, 0.2800887, 0.3024003, 0.3514801, 0.4734659, 0.7912459", \
"0.274718, 0.2799306, 0.2908681, 0.3131783, 0.3622582, 0.484243, 0.8020223", \
"0.2980653, 0.3032793, 0.3142168, 0.3365237, 0.3856032, 0.5075861, 0.8253642", \
"0.333618, 0.3388329, 0.3497727, 0.372074, 0.4211539, 0.5431322, 0.8609115", \
"0.3780955, 0.3833107, 0.3942506, 0.4165512, 0.4656317, 0.5876105, 0.9053884", \
"0.4187863, 0.4240022, 0.4349431, 0.4572465, 0.5063283, 0.6283081, 0.9460903");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02573665, 0.03318013, 0.05359131, 0.1100987, 0.2611749, 0.6577019, 1.695422", \
"0.02573493, 0.03318544, 0.05359282, 0.1100996, 0.2611748, 0.6577017, 1.695422", \
"0.02573095, 0.03318301, 0.05359308, 0.1100995, 0.2611748, 0.657702, 1.695422", \
"0.02573145, 0.03318192, 0.05359272, 0.1100996, 0.2611748, 0.657702, 1.695422", \
"0.02573102, 0.03318618, 0.05359797, 0.1101001, 0.261175, 0.6577019, 1.695422", \
"0.02575046, 0.03320456, 0.05360749, 0.1101011, 0.2611759, 0.6577027, 1.695422", \
"0.02578598, 0.03323092, 0.05362405, 0.1101066, 0.2611761, 0.6577007, 1.695422");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0178371, 0.02147438, 0.03020106, 0.0517992, 0.1091776, 0.2664606, 0.6840639", \
"0.01784256, 0.02147316, 0.03020458, 0.05180324, 0.1091787, 0.2664611, 0.684064", \
"0.01783945, 0.02147367, 0.03020743, 0.05180222, 0.1091794, 0.2664613, 0.684064", \
"0.01783672, 0.02147464, 0.03020171, 0.05180115, 0.1091777, 0.2664607, 0.6840639", \
"0.01785124, 0.02148284, 0.03020819, 0.05180368, 0.1091786, 0.2664612, 0.6840639", \
"0.01784675, 0.02147458, 0.03020813, 0.05180253, 0.1091792, 0.266462, 0.684064", \
"0.01786169, 0.02149096, 0.03021536, 0.05180834, 0.1091807, 0.2664619, 0.684064");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02989147, 0.02995392, 0.03008194, 0.03029599, 0.03057671, 0.03078816, 0.03089317", \
"0.02979259, 0.02985504, 0.02998305, 0.03021768, 0.0304776, 0.03068898, 0.03079398", \
"0.02956085, 0.0296233, 0.02975134, 0.02998556, 0.03024548, 0.0304568, 0.03056189", \
"0.02914284, 0.0292053, 0.02933336, 0.02956658, 0.02982645, 0.03003749, 0.03014263", \
"0.0288401, 0.02890253, 0.02903054, 0.02924448, 0.02950403, 0.02971405, 0.02981918", \
"0.02883786, 0.02890006, 0.02902776, 0.02924191, 0.0295001, 0.02970758, 0.02981267", \
"0.02956656, 0.02962834, 0.0297552, 0.02996782, 0.030224, 0.03042798, 0.03053305");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03135807, 0.03147359, 0.03168099, 0.0319157, 0.03210333, 0.03220161, 0.03225575", \
"0.0312533, 0.03136881, 0.03157621, 0.03184641, 0.03199808, 0.03209612, 0.03215012", \
"0.03103281, 0.03114834, 0.03135574, 0.03162515, 0.0317768, 0.03187439, 0.03192808", \
"0.03069258, 0.03080812, 0.03101548, 0.0312832, 0.03143482, 0.03153169, 0.03158509", \
"0.03048291, 0.03059843, 0.03080583, 0.03104052, 0.03119213, 0.03128689, 0.03133999", \
"0.03052404, 0.03063954, 0.03084675, 0.03108154, 0.03123411, 0.03132648, 0.03137805", \
"0.03124858, 0.03136389, 0.03157092, 0.03180578, 0.03195848, 0.03204558, 0.03209467");
                }
            }
        }
    }
}
