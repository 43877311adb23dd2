/* written by piqrit characterize --cell storage_6t --corner sensor_sleep --spec corners/sky130.toml --leave-out storage_6t/sensor_sleep/hold from piqrit's own ngspice runs; do not edit */
library ("piqrit_storage_6t_sensor_sleep") {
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
    nom_voltage : 1;
    nom_temperature : 25;
    operating_conditions ("sensor_sleep") {
        process : 1;
        voltage : 1;
        temperature : 25;
    }
    default_operating_conditions : "sensor_sleep";
    voltage_map ("VPWR", 1);
    voltage_map ("VPB", 1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_8x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
        index_2 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
    }
    cell ("storage_6t") {
        area : 3.7536;
        cell_leakage_power : 0.008149374;
        leakage_power () {
            when : "!WL&Q";
            value : 0.008149374;
        }
        leakage_power () {
            when : "!WL&!Q";
            value : 0.008149379;
        }
        leakage_power () {
            when : "WL&BL&!BL_N&Q";
            value : 0.008149369;
        }
        leakage_power () {
            when : "WL&!BL&BL_N&!Q";
            value : 0.008149376;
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
            capacitance : 0.0007871659;
            rise_capacitance : 0.000787051;
            fall_capacitance : 0.0007872809;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81");
                    values ("0.684976, 0.7077352, 0.7476281, 0.8165955, 0.9230383, 1.105757, 1.408231, 1.913202, 2.768181, 4.159155, 6.282303, 9.542218, 14.64836");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.0001034754, -0.0001034753, -0.0001034754, -0.0001034753, -0.0001034751, -0.000103475, -0.000103475, -0.000103475");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.0001034749, 0.000103475, 0.0001034751, 0.000103475, 0.0001034751, 0.0001034751, 0.0001034752, 0.000103476");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-0.0001034754, -0.0001034753, -0.0001034754, -0.0001034753, -0.0001034751, -0.000103475, -0.000103475, -0.000103475");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("0.0001034749, 0.000103475, 0.0001034751, 0.000103475, 0.0001034751, 0.0001034751, 0.0001034752, 0.000103476");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001772137;
            rise_capacitance : 0.0001772171;
            fall_capacitance : 0.0001772102;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    values ("0.6811029, 0.7167632, 0.8029549, 1.049107, 1.718031, 3.601239, 5.416865, 8.248028", \
"0.7151178, 0.7485484, 0.8360428, 1.079583, 1.75579, 3.625406, 5.469915, 8.313225", \
"0.8052999, 0.837276, 0.9282944, 1.168785, 1.844159, 3.73029, 5.54629, 8.398157", \
"1.055766, 1.085273, 1.173559, 1.418078, 2.095803, 3.959525, 5.80452, 8.662827", \
"1.767115, 1.798008, 1.885042, 2.122985, 2.795731, 4.644241, 6.504276, 9.359381", \
"3.875588, 3.901468, 3.981527, 4.204989, 4.832268, 6.585066, 8.38495, 11.30255", \
"6.092856, 6.119658, 6.193311, 6.402499, 6.990528, 8.650069, 10.39719, 13.29403", \
"9.782241, 9.807318, 9.873095, 10.05357, 10.58305, 12.12951, 13.79473, 16.6315");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    values ("0.6811029, 0.7167632, 0.8029549, 1.049107, 1.718031, 3.601238, 5.416872, 8.248007", \
"0.7151178, 0.7485484, 0.8360428, 1.079583, 1.75579, 3.625406, 5.469901, 8.313213", \
"0.8052999, 0.837276, 0.9282944, 1.168788, 1.844167, 3.730282, 5.546276, 8.398181", \
"1.055766, 1.085273, 1.173559, 1.418078, 2.0958, 3.959525, 5.804502, 8.662828", \
"1.767115, 1.798008, 1.885042, 2.122977, 2.795746, 4.644245, 6.504257, 9.35938", \
"3.875588, 3.901468, 3.981527, 4.204989, 4.832276, 6.585065, 8.384941, 11.30252", \
"6.092856, 6.119658, 6.193311, 6.402504, 6.990528, 8.650068, 10.39721, 13.29403", \
"9.782241, 9.807318, 9.873095, 10.05357, 10.58306, 12.12951, 13.79476, 16.63147");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("4.627866e-08, 4.631612e-08, 4.633102e-08, 4.637102e-08, 4.631763e-08, 4.630567e-08, 4.62927e-08, 4.628464e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-4.624492e-08, -4.623975e-08, -4.617963e-08, -4.616205e-08, -4.617786e-08, -4.619243e-08, -4.623077e-08, -4.623134e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-4.624493e-08, -4.623972e-08, -4.617968e-08, -4.616206e-08, -4.617788e-08, -4.619248e-08, -4.623078e-08, -4.623147e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("4.627867e-08, 4.631612e-08, 4.633103e-08, 4.637102e-08, 4.63176e-08, 4.630565e-08, 4.629266e-08, 4.628458e-08");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.0001771317;
            rise_capacitance : 0.0001771352;
            fall_capacitance : 0.0001771282;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_8x8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    values ("0.6811029, 0.7167632, 0.8029549, 1.049107, 1.718031, 3.601238, 5.416872, 8.248007", \
"0.7151178, 0.7485484, 0.8360428, 1.079583, 1.75579, 3.625406, 5.469901, 8.313213", \
"0.8052999, 0.837276, 0.9282944, 1.168788, 1.844167, 3.730282, 5.546276, 8.398181", \
"1.055766, 1.085273, 1.173559, 1.418078, 2.0958, 3.959525, 5.804502, 8.662828", \
"1.767115, 1.798008, 1.885042, 2.122977, 2.795746, 4.644245, 6.504257, 9.35938", \
"3.875588, 3.901468, 3.981527, 4.204989, 4.832276, 6.585065, 8.384941, 11.30252", \
"6.092856, 6.119658, 6.193311, 6.402504, 6.990528, 8.650068, 10.39721, 13.29403", \
"9.782241, 9.807318, 9.873095, 10.05357, 10.58306, 12.12951, 13.79476, 16.63147");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    index_2 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 7.179, 11.81");
                    values ("0.6811029, 0.7167632, 0.8029549, 1.049107, 1.718031, 3.601239, 5.416865, 8.248028", \
"0.7151178, 0.7485484, 0.8360428, 1.079583, 1.75579, 3.625406, 5.469915, 8.313225", \
"0.8052999, 0.837276, 0.9282944, 1.168785, 1.844159, 3.73029, 5.54629, 8.398157", \
"1.055766, 1.085273, 1.173559, 1.418078, 2.095803, 3.959525, 5.80452, 8.662827", \
"1.767115, 1.798008, 1.885042, 2.122985, 2.795731, 4.644241, 6.504276, 9.359381", \
"3.875588, 3.901468, 3.981527, 4.204989, 4.832268, 6.585066, 8.38495, 11.30255", \
"6.092856, 6.119658, 6.193311, 6.402499, 6.990528, 8.650069, 10.39719, 13.29403", \
"9.782241, 9.807318, 9.873095, 10.05357, 10.58305, 12.12951, 13.79473, 16.6315");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-4.624492e-08, -4.623975e-08, -4.617963e-08, -4.616205e-08, -4.617786e-08, -4.619243e-08, -4.623077e-08, -4.623134e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("4.627866e-08, 4.631612e-08, 4.633102e-08, 4.637102e-08, 4.631763e-08, 4.630567e-08, 4.62927e-08, 4.628464e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("4.627867e-08, 4.631612e-08, 4.633103e-08, 4.637102e-08, 4.63176e-08, 4.630565e-08, 4.629266e-08, 4.628458e-08");
                }
                fall_power ("energy_8") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    values ("-4.624493e-08, -4.623972e-08, -4.617968e-08, -4.616206e-08, -4.617788e-08, -4.619248e-08, -4.623078e-08, -4.623147e-08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.01;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383794, 0.2677559, 0.3157877, 0.3943075, 0.5227762, 0.7334291, 1.079531", \
"0.2722955, 0.3016639, 0.3497031, 0.4282379, 0.5566891, 0.7672028, 1.112896", \
"0.3664759, 0.3957056, 0.4435611, 0.5218953, 0.650138, 0.8604845, 1.205889", \
"0.6243618, 0.6532779, 0.7006856, 0.778518, 0.906225, 1.11599, 1.46075", \
"0.8879019, 0.916955, 0.9643443, 1.041835, 1.169027, 1.378439, 1.72289", \
"1.313765, 1.346516, 1.395818, 1.474351, 1.601676, 1.810292, 2.15434", \
"2.991376, 3.050316, 3.138536, 3.266236, 3.444325, 3.684719, 4.033787", \
"7.085934, 7.19005, 7.347278, 7.576721, 7.899223, 8.335705, 8.907963");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07489264, 0.08243559, 0.09477856, 0.1150251, 0.1481991, 0.2027004, 0.2923733", \
"0.1088388, 0.1163683, 0.1287195, 0.1489657, 0.1821307, 0.2365758, 0.3261043", \
"0.2033532, 0.2107169, 0.2228492, 0.2428138, 0.275747, 0.3299502, 0.4192445", \
"0.4584298, 0.4677716, 0.4816424, 0.5016799, 0.533513, 0.5866051, 0.6747499", \
"0.702133, 0.715012, 0.7340791, 0.761404, 0.7990101, 0.8517731, 0.9386854", \
"1.082889, 1.100671, 1.127039, 1.164743, 1.216596, 1.285358, 1.375501", \
"2.628719, 2.662324, 2.712447, 2.784507, 2.883804, 3.015476, 3.18412", \
"6.545437, 6.606413, 6.698384, 6.832153, 7.019027, 7.269459, 7.59293");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265746, 0.2611618, 0.3186956, 0.41492, 0.5764192, 0.8457591, 1.290006", \
"0.2267888, 0.2612126, 0.3187102, 0.4150238, 0.5768561, 0.8467581, 1.29189", \
"0.2269304, 0.2613651, 0.3188996, 0.4153629, 0.5772782, 0.8472338, 1.293063", \
"0.2294144, 0.2640965, 0.3222054, 0.419409, 0.5818605, 0.8513145, 1.295821", \
"0.2548563, 0.2893495, 0.3460055, 0.4392726, 0.5971388, 0.8626705, 1.303005", \
"0.3691371, 0.3985433, 0.4474619, 0.5293089, 0.6691305, 0.9091634, 1.328314", \
"0.6665127, 0.7123678, 0.7800196, 0.8754913, 1.004753, 1.213144, 1.579449", \
"1.064678, 1.151432, 1.281081, 1.467407, 1.722949, 2.058096, 2.480064");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714064, 0.07715108, 0.09365011, 0.1208074, 0.1654458, 0.2391667, 0.3603654", \
"0.06701541, 0.07702778, 0.0935183, 0.1206918, 0.1654043, 0.2389678, 0.3600594", \
"0.06790986, 0.07725361, 0.09314629, 0.1202869, 0.1651171, 0.2387809, 0.3599827", \
"0.09825956, 0.1042312, 0.1151984, 0.1354085, 0.1725235, 0.2398775, 0.3593694", \
"0.1392127, 0.1462679, 0.1565119, 0.1714142, 0.2004412, 0.2573943, 0.3642048", \
"0.1967818, 0.2067569, 0.2212718, 0.241402, 0.2682372, 0.3103259, 0.3985025", \
"0.3815135, 0.4026549, 0.4333591, 0.4758336, 0.5317999, 0.6020536, 0.6878991", \
"0.6852485, 0.728656, 0.7935325, 0.8863673, 1.009552, 1.164635, 1.351028");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705903, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.000754553, 0.0007164088, 0.0006521567, 0.000544184, 0.0003634916, 6.2655e-05", \
"0.000825525, 0.000801458, 0.0007613026, 0.0006939501, 0.0005814274, 0.000394329, 8.54748e-05", \
"0.0008778751, 0.0008527994, 0.0008112825, 0.0007426861, 0.0006290818, 0.0004404274, 0.0001279574", \
"0.0009616501, 0.0009366882, 0.0008946384, 0.0008242663, 0.0007082033, 0.0005182322, 0.000205333", \
"0.001284443, 0.001264103, 0.001228317, 0.001165048, 0.001054517, 0.0008637741, 0.0005437657", \
"0.002028637, 0.002020548, 0.002003047, 0.001965592, 0.001888143, 0.001736496, 0.001453227");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707249, 0.0007494684, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547231, 0.0007166396, 0.0006524188, 0.0005444684, 0.0003637547, 6.269182e-05", \
"0.0008261057, 0.0008021466, 0.0007621356, 0.0006945945, 0.0005821787, 0.0003950988, 8.64528e-05", \
"0.0008789377, 0.000853959, 0.0008125926, 0.0007440774, 0.0006304996, 0.0004422572, 0.0001295399", \
"0.0009633007, 0.0009383138, 0.0008965286, 0.0008262596, 0.0007105953, 0.0005206571, 0.0002082169", \
"0.001288125, 0.001268113, 0.00123279, 0.001169055, 0.001058978, 0.0008692494, 0.000550288", \
"0.002032545, 0.002025155, 0.002008923, 0.0019725, 0.00189592, 0.001745464, 0.001464259");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383549, 0.2677305, 0.3157481, 0.3942801, 0.5227373, 0.7333706, 1.079463", \
"0.2722752, 0.3016119, 0.3496491, 0.4281801, 0.5566023, 0.7670702, 1.112744", \
"0.3664377, 0.3956579, 0.4435096, 0.5218122, 0.6500174, 0.8602957, 1.205627", \
"0.6243153, 0.6532236, 0.7006254, 0.7784263, 0.9060837, 1.115761, 1.460393", \
"0.8878669, 0.9169123, 0.9642869, 1.041755, 1.1689, 1.3782, 1.722527", \
"1.313726, 1.346475, 1.395768, 1.474284, 1.601586, 1.810104, 2.154021", \
"2.991334, 3.050279, 3.138522, 3.266159, 3.44428, 3.684656, 4.033657", \
"7.085943, 7.190054, 7.347282, 7.576745, 7.899142, 8.335712, 8.907916");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07491862, 0.08245935, 0.09481853, 0.1150522, 0.1482411, 0.2027719, 0.292444", \
"0.1088588, 0.1164089, 0.1287723, 0.1490328, 0.1822163, 0.2367185, 0.3262623", \
"0.2033874, 0.2107531, 0.222895, 0.2429028, 0.2758418, 0.3301396, 0.419523", \
"0.4584735, 0.4678271, 0.4817414, 0.5017565, 0.5336403, 0.5868117, 0.6750768", \
"0.7021744, 0.7150505, 0.7341713, 0.7615437, 0.7991384, 0.8520009, 0.938972", \
"1.082973, 1.100737, 1.127137, 1.164933, 1.216731, 1.285542, 1.375803", \
"2.628767, 2.662377, 2.712525, 2.784575, 2.883932, 3.015553, 3.184343", \
"6.545433, 6.606404, 6.698368, 6.832173, 7.01903, 7.269494, 7.593016");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265824, 0.2612459, 0.3186955, 0.4149097, 0.5764127, 0.8457794, 1.290039", \
"0.2267638, 0.2611527, 0.3186668, 0.4149402, 0.5768251, 0.8467277, 1.292016", \
"0.2269045, 0.2613673, 0.3189126, 0.415326, 0.5771508, 0.8472325, 1.293031", \
"0.2293969, 0.2641572, 0.322199, 0.419429, 0.5819081, 0.8512343, 1.295779", \
"0.2552012, 0.2894387, 0.3463342, 0.4392993, 0.5972882, 0.8627911, 1.303045", \
"0.3692473, 0.3987222, 0.4474773, 0.5294506, 0.668884, 0.9091177, 1.328528", \
"0.6664676, 0.7124644, 0.7801076, 0.875589, 1.004821, 1.21334, 1.579958", \
"1.064735, 1.151409, 1.281062, 1.467393, 1.723089, 2.058082, 2.480536");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714975, 0.07717606, 0.09364858, 0.1208035, 0.1654402, 0.2391927, 0.3603895", \
"0.06701831, 0.07705103, 0.09354495, 0.1207099, 0.1654039, 0.2389344, 0.3602232", \
"0.06790734, 0.07726371, 0.09320739, 0.1202887, 0.1651189, 0.2388527, 0.3599487", \
"0.09820559, 0.1041548, 0.1151285, 0.1353686, 0.1725121, 0.2398247, 0.3593801", \
"0.1391474, 0.1461523, 0.1564122, 0.1713094, 0.200358, 0.2572546, 0.3641228", \
"0.1967098, 0.206713, 0.2211621, 0.24129, 0.2680403, 0.3100764, 0.3982715", \
"0.3814231, 0.4026058, 0.4333537, 0.4757538, 0.5316622, 0.6018767, 0.6876024", \
"0.6849189, 0.7286123, 0.7941392, 0.8859802, 1.009371, 1.164409, 1.350874");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707294, 0.000749461, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547177, 0.0007166471, 0.000652444, 0.0005444683, 0.0003637547, 6.269182e-05", \
"0.0008262223, 0.0008021324, 0.0007619749, 0.0006945941, 0.0005821791, 0.000395125, 8.640812e-05", \
"0.0008789636, 0.0008540728, 0.0008126368, 0.000744088, 0.0006304994, 0.0004422399, 0.000129542", \
"0.00096332, 0.0009385495, 0.0008964938, 0.0008263403, 0.0007105796, 0.0005208033, 0.0002080934", \
"0.001288049, 0.001268089, 0.001231896, 0.001170236, 0.001059244, 0.0008692152, 0.0005503179", \
"0.002032748, 0.002025176, 0.002009106, 0.001973054, 0.001897151, 0.00174546, 0.001464219");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705904, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.0007545529, 0.0007164373, 0.0006521551, 0.0005441841, 0.0003634916, 6.2655e-05", \
"0.0008255241, 0.0008014578, 0.0007613048, 0.0006939501, 0.0005814274, 0.0003943277, 8.547477e-05", \
"0.000877874, 0.0008527999, 0.0008112416, 0.0007426874, 0.000629082, 0.0004404273, 0.0001279574", \
"0.000961656, 0.00093663, 0.0008946621, 0.0008242728, 0.0007082012, 0.0005182441, 0.0002053391", \
"0.001284442, 0.001264093, 0.00122833, 0.001165174, 0.001054572, 0.0008637768, 0.0005438554", \
"0.002028641, 0.002020511, 0.002003046, 0.001965474, 0.001888103, 0.001736497, 0.001453228");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2406302, 0.2700881, 0.3182395, 0.3969321, 0.5256381, 0.7365919, 1.083008", \
"0.2729912, 0.3024136, 0.3505416, 0.4292329, 0.5579717, 0.7689715, 1.115373", \
"0.3642379, 0.3933698, 0.441126, 0.5193728, 0.6476381, 0.8581918, 1.204246", \
"0.6188343, 0.6473766, 0.6942203, 0.7712785, 0.8980287, 1.10672, 1.450636", \
"0.8786579, 0.9089441, 0.9567666, 1.033394, 1.15879, 1.365827, 1.707716", \
"1.282759, 1.319453, 1.376276, 1.462055, 1.591395, 1.796748, 2.13559", \
"2.89003, 2.945748, 3.031854, 3.161778, 3.352858, 3.626974, 4.012544", \
"6.8972, 6.984253, 7.118565, 7.321132, 7.617719, 8.040681, 8.630906");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07713879, 0.08475924, 0.09721137, 0.1175866, 0.1509361, 0.2056207, 0.2954784", \
"0.1094923, 0.1170756, 0.1294965, 0.1498439, 0.1832031, 0.2379454, 0.3278411", \
"0.2006836, 0.2079459, 0.2199424, 0.239808, 0.2726289, 0.3269001, 0.4164091", \
"0.444736, 0.4544107, 0.4690514, 0.4903202, 0.5218231, 0.5741411, 0.6615385", \
"0.6769537, 0.689749, 0.70909, 0.7372303, 0.7768503, 0.8312897, 0.916748", \
"1.041592, 1.05843, 1.083957, 1.121093, 1.17374, 1.245461, 1.340483", \
"2.539469, 2.568248, 2.61199, 2.676282, 2.767644, 2.893358, 3.060965", \
"6.388609, 6.436719, 6.510711, 6.620248, 6.777436, 6.994832, 7.286111");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265788, 0.2612252, 0.3186305, 0.4147613, 0.5760605, 0.8449168, 1.288439", \
"0.2267611, 0.2611461, 0.3185754, 0.4147671, 0.5761024, 0.8450688, 1.288783", \
"0.2267247, 0.2611061, 0.3184624, 0.4144761, 0.575574, 0.8441777, 1.287911", \
"0.2263864, 0.2605726, 0.3175966, 0.4130059, 0.5730041, 0.8404342, 1.283394", \
"0.2278402, 0.2606297, 0.3160375, 0.410339, 0.5692115, 0.83533, 1.277388", \
"0.2341966, 0.2668919, 0.3212834, 0.4111959, 0.5625931, 0.8253308, 1.265752", \
"0.258905, 0.2922868, 0.3475658, 0.4386367, 0.588609, 0.8360628, 1.242281", \
"0.3045032, 0.3407399, 0.4001427, 0.4967586, 0.653396, 0.9076736, 1.320124");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0672617, 0.07730199, 0.09380594, 0.1209857, 0.1657491, 0.2394165, 0.3607356", \
"0.06729996, 0.07733192, 0.09383803, 0.1210999, 0.1657772, 0.2395621, 0.3610049", \
"0.07104756, 0.0798996, 0.095246, 0.121438, 0.1661894, 0.2398576, 0.3612055", \
"0.1141453, 0.1198614, 0.1299121, 0.1485218, 0.183131, 0.2471448, 0.3625346", \
"0.1615689, 0.1693748, 0.1808371, 0.1972293, 0.2241252, 0.2771582, 0.3782048", \
"0.2276947, 0.2386372, 0.2548117, 0.2775399, 0.3084264, 0.3511825, 0.4333167", \
"0.4390389, 0.4606867, 0.4934102, 0.5401286, 0.6027931, 0.6844249, 0.785789", \
"0.7911846, 0.8348929, 0.9012424, 0.9964438, 1.127606, 1.298842, 1.512417");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007726109, 0.0007522741, 0.0007171355, 0.0006564825, 0.000552695, 0.0003772983, 8.436466e-05", \
"0.0007704977, 0.0007497332, 0.0007143339, 0.0006538085, 0.0005505918, 0.0003759246, 8.358106e-05", \
"0.0008065518, 0.0007828339, 0.00074331, 0.0006777538, 0.0005692752, 0.0003899063, 9.37609e-05", \
"0.0009769738, 0.0009479583, 0.0009012994, 0.000825657, 0.00070285, 0.0005040611, 0.0001852394", \
"0.001173903, 0.001143548, 0.001092095, 0.001008925, 0.0008771475, 0.0006665063, 0.0003293806", \
"0.001460864, 0.001440683, 0.001402073, 0.00132698, 0.001188908, 0.0009639156, 0.0006078552", \
"0.002446598, 0.002453149, 0.002457205, 0.002448507, 0.002403653, 0.00227281, 0.001957024", \
"0.004590195, 0.004639331, 0.004708059, 0.00479668, 0.004896472, 0.004976602, 0.004967783");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007725992, 0.0007522493, 0.000717098, 0.0006564732, 0.0005527221, 0.0003772766, 8.435112e-05", \
"0.0007705253, 0.0007497067, 0.0007143538, 0.0006538407, 0.0005505767, 0.0003759337, 8.359943e-05", \
"0.000806844, 0.0007828884, 0.0007433575, 0.0006778167, 0.0005693408, 0.0003899362, 9.387229e-05", \
"0.0009779137, 0.0009487004, 0.0009016292, 0.0008258041, 0.0007029146, 0.0005042443, 0.0001853794", \
"0.001175498, 0.001144943, 0.001092773, 0.001009175, 0.0008773628, 0.0006667186, 0.0003296108", \
"0.001463237, 0.001442377, 0.001403105, 0.001327555, 0.001189047, 0.0009641668, 0.0006082783", \
"0.002450982, 0.00245741, 0.002459569, 0.002449996, 0.002404532, 0.002273417, 0.001957501", \
"0.004590205, 0.004638979, 0.004709081, 0.004799561, 0.004899266, 0.004978226, 0.004968998");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.01;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "BL";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383549, 0.2677305, 0.3157481, 0.3942801, 0.5227373, 0.7333706, 1.079463", \
"0.2722752, 0.3016119, 0.3496491, 0.4281801, 0.5566023, 0.7670702, 1.112744", \
"0.3664377, 0.3956579, 0.4435096, 0.5218122, 0.6500174, 0.8602957, 1.205627", \
"0.6243153, 0.6532236, 0.7006254, 0.7784263, 0.9060837, 1.115761, 1.460393", \
"0.8878669, 0.9169123, 0.9642869, 1.041755, 1.1689, 1.3782, 1.722527", \
"1.313726, 1.346475, 1.395768, 1.474284, 1.601586, 1.810104, 2.154021", \
"2.991334, 3.050279, 3.138522, 3.266159, 3.44428, 3.684656, 4.033657", \
"7.085943, 7.190054, 7.347281, 7.576745, 7.899142, 8.335712, 8.907916");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07491862, 0.08245935, 0.09481853, 0.1150522, 0.1482411, 0.2027719, 0.292444", \
"0.1088588, 0.1164089, 0.1287723, 0.1490328, 0.1822163, 0.2367185, 0.3262623", \
"0.2033874, 0.2107531, 0.222895, 0.2429028, 0.2758418, 0.3301396, 0.419523", \
"0.4584735, 0.4678271, 0.4817414, 0.5017565, 0.5336403, 0.5868117, 0.6750768", \
"0.7021744, 0.7150505, 0.7341713, 0.7615437, 0.7991384, 0.8520009, 0.938972", \
"1.082973, 1.100737, 1.127137, 1.164933, 1.216731, 1.285542, 1.375803", \
"2.628767, 2.662377, 2.712525, 2.784575, 2.883932, 3.015553, 3.184343", \
"6.545433, 6.606404, 6.698368, 6.832173, 7.01903, 7.269494, 7.593016");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265824, 0.2612459, 0.3186955, 0.4149097, 0.5764127, 0.8457794, 1.290039", \
"0.2267638, 0.2611527, 0.3186668, 0.4149402, 0.5768251, 0.8467277, 1.292016", \
"0.2269045, 0.2613673, 0.3189126, 0.415326, 0.5771508, 0.8472325, 1.293031", \
"0.2293969, 0.2641572, 0.322199, 0.419429, 0.5819081, 0.8512343, 1.295779", \
"0.2552012, 0.2894387, 0.3463342, 0.4392993, 0.5972882, 0.8627911, 1.303045", \
"0.3692473, 0.3987222, 0.4474773, 0.5294506, 0.668884, 0.9091177, 1.328528", \
"0.6664676, 0.7124644, 0.7801076, 0.875589, 1.004821, 1.21334, 1.579958", \
"1.064735, 1.151409, 1.281061, 1.467393, 1.723089, 2.058082, 2.480536");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714975, 0.07717606, 0.09364858, 0.1208035, 0.1654402, 0.2391927, 0.3603895", \
"0.06701831, 0.07705103, 0.09354495, 0.1207099, 0.1654039, 0.2389344, 0.3602232", \
"0.06790734, 0.07726371, 0.09320739, 0.1202887, 0.1651189, 0.2388527, 0.3599487", \
"0.09820559, 0.1041548, 0.1151285, 0.1353686, 0.1725121, 0.2398247, 0.3593801", \
"0.1391474, 0.1461523, 0.1564122, 0.1713094, 0.200358, 0.2572546, 0.3641228", \
"0.1967098, 0.206713, 0.2211621, 0.24129, 0.2680403, 0.3100764, 0.3982715", \
"0.3814231, 0.4026058, 0.4333537, 0.4757538, 0.5316622, 0.6018767, 0.6876024", \
"0.6849189, 0.7286123, 0.7941392, 0.8859802, 1.009371, 1.164409, 1.350874");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707294, 0.000749461, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547177, 0.0007166471, 0.000652444, 0.0005444683, 0.0003637547, 6.269182e-05", \
"0.0008262223, 0.0008021324, 0.0007619749, 0.0006945941, 0.0005821791, 0.000395125, 8.640812e-05", \
"0.0008789636, 0.0008540728, 0.0008126368, 0.000744088, 0.0006304994, 0.0004422399, 0.000129542", \
"0.00096332, 0.0009385495, 0.0008964938, 0.0008263403, 0.0007105796, 0.0005208033, 0.0002080934", \
"0.001288049, 0.001268089, 0.001231896, 0.001170236, 0.001059244, 0.0008692152, 0.0005503179", \
"0.002032748, 0.002025176, 0.002009106, 0.001973054, 0.001897151, 0.00174546, 0.001464219");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705904, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.0007545529, 0.0007164373, 0.0006521551, 0.0005441841, 0.0003634916, 6.2655e-05", \
"0.0008255241, 0.0008014578, 0.0007613048, 0.0006939501, 0.0005814274, 0.0003943277, 8.547477e-05", \
"0.000877874, 0.0008527999, 0.0008112416, 0.0007426874, 0.000629082, 0.0004404273, 0.0001279574", \
"0.000961656, 0.00093663, 0.0008946621, 0.0008242728, 0.0007082012, 0.0005182441, 0.0002053391", \
"0.001284442, 0.001264093, 0.00122833, 0.001165174, 0.001054572, 0.0008637768, 0.0005438554", \
"0.002028641, 0.002020511, 0.002003046, 0.001965474, 0.001888103, 0.001736497, 0.001453228");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383794, 0.2677559, 0.3157877, 0.3943075, 0.5227762, 0.7334291, 1.079531", \
"0.2722955, 0.3016639, 0.3497031, 0.4282379, 0.5566891, 0.7672028, 1.112896", \
"0.3664759, 0.3957056, 0.4435611, 0.5218953, 0.650138, 0.8604845, 1.205889", \
"0.6243618, 0.6532779, 0.7006856, 0.778518, 0.906225, 1.11599, 1.46075", \
"0.8879019, 0.916955, 0.9643443, 1.041835, 1.169027, 1.378439, 1.72289", \
"1.313765, 1.346516, 1.395818, 1.474351, 1.601676, 1.810292, 2.15434", \
"2.991376, 3.050316, 3.138536, 3.266236, 3.444325, 3.684719, 4.033787", \
"7.085934, 7.19005, 7.347278, 7.576721, 7.899223, 8.335705, 8.907963");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07489264, 0.08243559, 0.09477856, 0.1150251, 0.1481991, 0.2027004, 0.2923733", \
"0.1088388, 0.1163683, 0.1287195, 0.1489657, 0.1821307, 0.2365758, 0.3261043", \
"0.2033532, 0.2107169, 0.2228492, 0.2428138, 0.275747, 0.3299502, 0.4192445", \
"0.4584298, 0.4677716, 0.4816424, 0.5016799, 0.533513, 0.5866051, 0.6747499", \
"0.702133, 0.715012, 0.7340791, 0.761404, 0.7990101, 0.8517731, 0.9386854", \
"1.082889, 1.100671, 1.127039, 1.164743, 1.216596, 1.285358, 1.375501", \
"2.628719, 2.662324, 2.712447, 2.784507, 2.883804, 3.015476, 3.18412", \
"6.545437, 6.606413, 6.698384, 6.832153, 7.019027, 7.269459, 7.59293");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265746, 0.2611618, 0.3186956, 0.41492, 0.5764192, 0.8457591, 1.290006", \
"0.2267888, 0.2612126, 0.3187102, 0.4150238, 0.5768561, 0.8467581, 1.29189", \
"0.2269304, 0.2613651, 0.3188996, 0.4153629, 0.5772782, 0.8472338, 1.293063", \
"0.2294144, 0.2640965, 0.3222054, 0.419409, 0.5818605, 0.8513145, 1.295821", \
"0.2548563, 0.2893495, 0.3460055, 0.4392726, 0.5971388, 0.8626705, 1.303005", \
"0.3691371, 0.3985433, 0.4474619, 0.5293089, 0.6691305, 0.9091634, 1.328314", \
"0.6665127, 0.7123678, 0.7800196, 0.8754913, 1.004753, 1.213144, 1.579449", \
"1.064678, 1.151432, 1.281081, 1.467407, 1.722949, 2.058096, 2.480064");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714063, 0.07715108, 0.09365011, 0.1208074, 0.1654458, 0.2391667, 0.3603654", \
"0.06701541, 0.07702778, 0.0935183, 0.1206918, 0.1654043, 0.2389678, 0.3600594", \
"0.06790986, 0.07725361, 0.09314629, 0.1202869, 0.1651171, 0.2387809, 0.3599827", \
"0.09825956, 0.1042312, 0.1151984, 0.1354085, 0.1725235, 0.2398775, 0.3593694", \
"0.1392127, 0.1462679, 0.1565119, 0.1714142, 0.2004412, 0.2573943, 0.3642048", \
"0.1967818, 0.2067569, 0.2212718, 0.241402, 0.2682372, 0.3103259, 0.3985025", \
"0.3815135, 0.4026549, 0.4333591, 0.4758336, 0.5317999, 0.6020536, 0.6878991", \
"0.6852485, 0.728656, 0.7935326, 0.8863673, 1.009552, 1.164635, 1.351028");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705903, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.000754553, 0.0007164088, 0.0006521567, 0.000544184, 0.0003634916, 6.2655e-05", \
"0.000825525, 0.000801458, 0.0007613026, 0.0006939501, 0.0005814274, 0.000394329, 8.54748e-05", \
"0.0008778751, 0.0008527994, 0.0008112825, 0.0007426861, 0.0006290818, 0.0004404274, 0.0001279574", \
"0.0009616501, 0.0009366882, 0.0008946384, 0.0008242663, 0.0007082033, 0.0005182322, 0.000205333", \
"0.001284443, 0.001264103, 0.001228317, 0.001165048, 0.001054517, 0.0008637741, 0.0005437657", \
"0.002028637, 0.002020548, 0.002003047, 0.001965592, 0.001888143, 0.001736496, 0.001453227");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707249, 0.0007494684, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547231, 0.0007166396, 0.0006524188, 0.0005444684, 0.0003637547, 6.269182e-05", \
"0.0008261057, 0.0008021466, 0.0007621356, 0.0006945945, 0.0005821787, 0.0003950988, 8.64528e-05", \
"0.0008789377, 0.000853959, 0.0008125926, 0.0007440774, 0.0006304996, 0.0004422572, 0.0001295399", \
"0.0009633007, 0.0009383138, 0.0008965286, 0.0008262596, 0.0007105953, 0.0005206571, 0.0002082169", \
"0.001288125, 0.001268113, 0.00123279, 0.001169055, 0.001058978, 0.0008692494, 0.000550288", \
"0.002032545, 0.002025155, 0.002008923, 0.0019725, 0.00189592, 0.001745464, 0.001464259");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2406289, 0.2700844, 0.3182377, 0.3969357, 0.5256393, 0.7365925, 1.083008", \
"0.2729873, 0.3024108, 0.3505428, 0.4292426, 0.557967, 0.7689671, 1.115378", \
"0.364226, 0.3933578, 0.4411191, 0.5193612, 0.6476282, 0.8581783, 1.204214", \
"0.6188412, 0.6473714, 0.6942126, 0.7712746, 0.8980191, 1.106703, 1.450598", \
"0.8786521, 0.9089395, 0.95676, 1.033392, 1.158788, 1.365829, 1.707692", \
"1.282767, 1.319449, 1.376277, 1.462054, 1.591394, 1.796738, 2.135574", \
"2.89003, 2.945737, 3.031854, 3.161785, 3.352861, 3.626966, 4.012562", \
"6.897206, 6.984233, 7.118563, 7.321152, 7.617721, 8.04069, 8.630935");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0771409, 0.08476587, 0.09721778, 0.1175863, 0.1509328, 0.2056381, 0.2954797", \
"0.1094955, 0.1170745, 0.1294965, 0.1498423, 0.1831947, 0.2379244, 0.3278653", \
"0.2007027, 0.2079499, 0.2199492, 0.2398135, 0.2726483, 0.3269147, 0.4164372", \
"0.4447754, 0.4544563, 0.4690365, 0.490265, 0.5218299, 0.5741594, 0.6615883", \
"0.6769493, 0.689785, 0.7090779, 0.7372423, 0.7768982, 0.8313082, 0.9167718", \
"1.041617, 1.058426, 1.083876, 1.121153, 1.17376, 1.245579, 1.340461", \
"2.539528, 2.568303, 2.611921, 2.676255, 2.767763, 2.893519, 3.060674", \
"6.388575, 6.436757, 6.510623, 6.620376, 6.777378, 6.994471, 7.285924");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265733, 0.261179, 0.318643, 0.4147367, 0.576064, 0.8449599, 1.288446", \
"0.2267466, 0.2611636, 0.3185725, 0.4147394, 0.5760617, 0.8449578, 1.288576", \
"0.2267261, 0.2611431, 0.318493, 0.4145174, 0.5756029, 0.8441926, 1.287904", \
"0.2263545, 0.2605163, 0.317625, 0.4130649, 0.5731207, 0.8405218, 1.283434", \
"0.2278547, 0.2606793, 0.316036, 0.4103297, 0.569252, 0.8353524, 1.277253", \
"0.2340425, 0.266914, 0.3212531, 0.4111947, 0.5625986, 0.825344, 1.265791", \
"0.2588905, 0.2923222, 0.3475612, 0.4386381, 0.5886436, 0.8360057, 1.24234", \
"0.3043033, 0.3408807, 0.4001579, 0.4964062, 0.6533968, 0.9068903, 1.320831");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06728525, 0.07727646, 0.09376503, 0.1209915, 0.1657033, 0.2394717, 0.3607263", \
"0.06730038, 0.07735853, 0.09385821, 0.121077, 0.1658488, 0.2395206, 0.3609624", \
"0.07102736, 0.0799634, 0.09523847, 0.121465, 0.1661705, 0.2398555, 0.3612041", \
"0.1140941, 0.1198139, 0.1298448, 0.1485194, 0.1832305, 0.2470028, 0.3626042", \
"0.1614781, 0.1692576, 0.1807802, 0.1972512, 0.2241496, 0.2771285, 0.3779524", \
"0.2277143, 0.2386231, 0.2546965, 0.2774589, 0.3084175, 0.3511621, 0.4332945", \
"0.4388257, 0.4608786, 0.4933871, 0.5401508, 0.6030612, 0.6845406, 0.7859388", \
"0.7913022, 0.8352059, 0.9010754, 0.996252, 1.127482, 1.29923, 1.51286");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007725992, 0.0007522493, 0.000717098, 0.0006564732, 0.0005527221, 0.0003772766, 8.435112e-05", \
"0.0007705264, 0.0007497197, 0.0007143538, 0.0006538407, 0.0005505767, 0.0003759337, 8.359943e-05", \
"0.0008068413, 0.000782931, 0.0007433635, 0.0006778194, 0.0005693378, 0.0003899362, 9.387229e-05", \
"0.0009779121, 0.0009487458, 0.0009016219, 0.0008257705, 0.0007029297, 0.0005042415, 0.0001853769", \
"0.001175565, 0.0011446, 0.001092767, 0.001009188, 0.0008773652, 0.0006667342, 0.0003296832", \
"0.001463293, 0.001443093, 0.001403092, 0.001327558, 0.001189139, 0.0009641556, 0.0006082401", \
"0.002450927, 0.002456398, 0.00246034, 0.002450581, 0.002404596, 0.002273362, 0.001957536", \
"0.004590198, 0.004639271, 0.004709074, 0.004799615, 0.004898916, 0.004978142, 0.004969112");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 0.9799, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007726109, 0.0007522741, 0.0007171355, 0.0006564825, 0.000552695, 0.0003772983, 8.436466e-05", \
"0.0007704916, 0.0007497419, 0.0007143339, 0.0006538085, 0.0005505918, 0.0003759246, 8.358106e-05", \
"0.0008065504, 0.0007828371, 0.000743317, 0.0006777954, 0.0005692921, 0.0003899063, 9.37609e-05", \
"0.0009769845, 0.0009479835, 0.0009012772, 0.0008256773, 0.0007028414, 0.0005040631, 0.0001852395", \
"0.001173951, 0.001143519, 0.001092052, 0.001008945, 0.0008771546, 0.0006665161, 0.0003293412", \
"0.001460816, 0.001440683, 0.001402115, 0.001327007, 0.001188857, 0.0009639146, 0.0006078561", \
"0.002446619, 0.002453314, 0.002457344, 0.002448538, 0.00240365, 0.002272788, 0.001957024", \
"0.004590182, 0.00463878, 0.004708033, 0.004796679, 0.004896388, 0.004976748, 0.004967714");
                }
            }
        }
    }
}
