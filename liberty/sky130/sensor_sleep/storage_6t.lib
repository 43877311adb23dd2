/* written by piqrit characterize --cell storage_6t --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
        index_2 ("0.03, 0.5956, 11.81");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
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
            rise_capacitance : 0.0007870509;
            fall_capacitance : 0.0007872809;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    values ("0.684976, 1.408231, 14.64836");
                }
            }
            internal_power () {
                when : "BL&!BL_N&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.0001034754, -0.0001034753, -0.0001034754, -0.0001034753, -0.000103475, -0.000103475, -0.000103475");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0001034749, 0.000103475, 0.0001034751, 0.000103475, 0.0001034751, 0.0001034752, 0.000103476");
                }
            }
            internal_power () {
                when : "!BL&BL_N&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-0.0001034754, -0.0001034753, -0.0001034754, -0.0001034753, -0.000103475, -0.000103475, -0.000103475");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0001034749, 0.000103475, 0.0001034751, 0.000103475, 0.0001034751, 0.0001034752, 0.000103476");
                }
            }
        }
        pin ("BL") {
            direction : "input";
            capacitance : 0.0001772137;
            rise_capacitance : 0.0001772168;
            fall_capacitance : 0.0001772105;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.6811029, 1.049107, 8.248005", \
"1.055766, 1.418078, 8.662791", \
"9.782241, 10.05357, 16.63146");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.4964138, 0.8774973, 8.066573", \
"0.8737795, 1.255631, 8.46352", \
"9.710037, 9.821266, 16.30008");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.07536336, -0.3919355, -5.789417", \
"-0.439222, -0.8266797, -6.251002", \
"-6.228663, -6.656288, -15.52483");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.04496478, -0.3402913, -5.30559", \
"-0.3512213, -0.7590132, -6.217621", \
"-5.35449, -5.784225, -14.92359");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("4.627866e-08, 4.631612e-08, 4.633102e-08, 4.637102e-08, 4.630567e-08, 4.62927e-08, 4.628464e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-4.624492e-08, -4.623975e-08, -4.617963e-08, -4.616205e-08, -4.619243e-08, -4.623077e-08, -4.623134e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-4.624493e-08, -4.623972e-08, -4.617968e-08, -4.616206e-08, -4.619248e-08, -4.623078e-08, -4.623147e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("4.627867e-08, 4.631612e-08, 4.633103e-08, 4.637102e-08, 4.630565e-08, 4.629266e-08, 4.628458e-08");
                }
            }
        }
        pin ("BL_N") {
            direction : "input";
            capacitance : 0.0001771317;
            rise_capacitance : 0.0001771349;
            fall_capacitance : 0.0001771285;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.4964138, 0.8774973, 8.066573", \
"0.8737795, 1.255631, 8.46352", \
"9.710037, 9.821266, 16.30008");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.6811029, 1.049107, 8.248005", \
"1.055766, 1.418078, 8.662791", \
"9.782241, 10.05357, 16.63146");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.04496478, -0.3402913, -5.30559", \
"-0.3512213, -0.7590132, -6.217621", \
"-5.35449, -5.784225, -14.92359");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.07536336, -0.3919355, -5.789417", \
"-0.439222, -0.8266797, -6.251002", \
"-6.228663, -6.656288, -15.52483");
                }
            }
            internal_power () {
                when : "!WL&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-4.624492e-08, -4.623975e-08, -4.617963e-08, -4.616205e-08, -4.619243e-08, -4.623077e-08, -4.623134e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("4.627866e-08, 4.631612e-08, 4.633102e-08, 4.637102e-08, 4.630567e-08, 4.62927e-08, 4.628464e-08");
                }
            }
            internal_power () {
                when : "!WL&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("4.627867e-08, 4.631612e-08, 4.633103e-08, 4.637102e-08, 4.630565e-08, 4.629266e-08, 4.628458e-08");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("-4.624493e-08, -4.623972e-08, -4.617968e-08, -4.616206e-08, -4.619248e-08, -4.623078e-08, -4.623147e-08");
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
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383794, 0.2677559, 0.3157877, 0.3943075, 0.5227762, 0.7334291, 1.079531", \
"0.2722955, 0.3016639, 0.3497031, 0.4282379, 0.5566891, 0.7672028, 1.112896", \
"0.3664759, 0.3957056, 0.4435611, 0.5218953, 0.650138, 0.8604845, 1.205889", \
"0.6243618, 0.6532779, 0.7006856, 0.778518, 0.906225, 1.11599, 1.46075", \
"1.31376, 1.346509, 1.395819, 1.47435, 1.601671, 1.810292, 2.154316", \
"2.991376, 3.050315, 3.138536, 3.266249, 3.444324, 3.684719, 4.033785", \
"7.085934, 7.19005, 7.347285, 7.57675, 7.899172, 8.335705, 8.907963");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07489264, 0.08243559, 0.09477856, 0.1150251, 0.1481991, 0.2027004, 0.2923733", \
"0.1088388, 0.1163683, 0.1287195, 0.1489657, 0.1821307, 0.2365758, 0.3261043", \
"0.2033532, 0.2107169, 0.2228492, 0.2428138, 0.275747, 0.3299502, 0.4192445", \
"0.4584298, 0.4677716, 0.4816424, 0.5016799, 0.533513, 0.5866051, 0.6747499", \
"1.082928, 1.100676, 1.127027, 1.164773, 1.216651, 1.285336, 1.375521", \
"2.628719, 2.662324, 2.712453, 2.784436, 2.883763, 3.015417, 3.184133", \
"6.545421, 6.606413, 6.698387, 6.832175, 7.019037, 7.269457, 7.592931");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265746, 0.2611618, 0.3186956, 0.41492, 0.5764192, 0.8457591, 1.290006", \
"0.2267888, 0.2612126, 0.3187102, 0.4150238, 0.5768561, 0.8467581, 1.29189", \
"0.2269304, 0.2613651, 0.3188996, 0.4153629, 0.5772782, 0.8472338, 1.293063", \
"0.2294144, 0.2640965, 0.3222054, 0.419409, 0.5818605, 0.8513145, 1.295821", \
"0.3690949, 0.398628, 0.4474398, 0.529343, 0.6686913, 0.9091621, 1.328294", \
"0.6665127, 0.7123776, 0.7800183, 0.8754855, 1.004753, 1.21315, 1.579322", \
"1.064678, 1.151432, 1.281026, 1.467435, 1.722923, 2.058096, 2.480065");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714064, 0.07715108, 0.09365011, 0.1208074, 0.1654458, 0.2391667, 0.3603654", \
"0.06701541, 0.07702778, 0.0935183, 0.1206918, 0.1654043, 0.2389678, 0.3600594", \
"0.06790986, 0.07725361, 0.09314629, 0.1202869, 0.1651171, 0.2387809, 0.3599827", \
"0.09825956, 0.1042312, 0.1151984, 0.1354085, 0.1725235, 0.2398775, 0.3593694", \
"0.1967733, 0.2067886, 0.2212615, 0.2413729, 0.2681861, 0.3103479, 0.3984454", \
"0.3815091, 0.4026532, 0.4333815, 0.476009, 0.5317207, 0.6020313, 0.6879094", \
"0.6852555, 0.728656, 0.7938608, 0.8862277, 1.009236, 1.164645, 1.351018");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705903, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.000754553, 0.0007164088, 0.0006521567, 0.000544184, 0.0003634916, 6.2655e-05", \
"0.000825525, 0.000801458, 0.0007613026, 0.0006939501, 0.0005814274, 0.000394329, 8.54748e-05", \
"0.0009616386, 0.000936655, 0.0008945894, 0.0008242274, 0.0007082113, 0.0005182334, 0.0002052067", \
"0.001284443, 0.001264096, 0.001228317, 0.001165127, 0.001054519, 0.0008637729, 0.0005437598", \
"0.002028637, 0.002020548, 0.002003049, 0.001965547, 0.001888107, 0.001736497, 0.001453227");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707249, 0.0007494684, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547231, 0.0007166396, 0.0006524188, 0.0005444684, 0.0003637547, 6.269182e-05", \
"0.0008261057, 0.0008021466, 0.0007621356, 0.0006945945, 0.0005821787, 0.0003950988, 8.64528e-05", \
"0.0009631848, 0.0009382214, 0.0008962864, 0.0008262452, 0.0007106587, 0.0005206637, 0.0002080771", \
"0.001288124, 0.001268112, 0.001232791, 0.001170237, 0.001058939, 0.0008691975, 0.0005506544", \
"0.002032526, 0.002025155, 0.002009103, 0.001972689, 0.001897296, 0.001745465, 0.001464244");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383549, 0.2677305, 0.3157481, 0.3942801, 0.5227373, 0.7333706, 1.079463", \
"0.2722752, 0.3016119, 0.3496491, 0.4281801, 0.5566023, 0.7670702, 1.112744", \
"0.3664377, 0.3956579, 0.4435096, 0.5218122, 0.6500174, 0.8602957, 1.205627", \
"0.6243153, 0.6532236, 0.7006254, 0.7784263, 0.9060837, 1.115761, 1.460393", \
"1.313707, 1.346475, 1.395766, 1.474274, 1.601573, 1.810114, 2.15402", \
"2.991334, 3.050265, 3.138523, 3.266159, 3.444309, 3.684629, 4.033657", \
"7.085943, 7.190042, 7.347282, 7.576745, 7.899164, 8.335712, 8.907916");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07491862, 0.08245935, 0.09481853, 0.1150522, 0.1482411, 0.2027719, 0.292444", \
"0.1088588, 0.1164089, 0.1287723, 0.1490328, 0.1822163, 0.2367185, 0.3262623", \
"0.2033874, 0.2107531, 0.222895, 0.2429028, 0.2758418, 0.3301396, 0.419523", \
"0.4584735, 0.4678271, 0.4817414, 0.5017565, 0.5336403, 0.5868117, 0.6750768", \
"1.082975, 1.100748, 1.127159, 1.164919, 1.216786, 1.285551, 1.375736", \
"2.628767, 2.662375, 2.712526, 2.784575, 2.883867, 3.015551, 3.184344", \
"6.545433, 6.606393, 6.698368, 6.832173, 7.01903, 7.269494, 7.593016");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265824, 0.2612459, 0.3186955, 0.4149097, 0.5764127, 0.8457794, 1.290039", \
"0.2267638, 0.2611527, 0.3186668, 0.4149402, 0.5768251, 0.8467277, 1.292016", \
"0.2269045, 0.2613673, 0.3189126, 0.415326, 0.5771508, 0.8472325, 1.293031", \
"0.2293969, 0.2641572, 0.322199, 0.419429, 0.5819081, 0.8512343, 1.295779", \
"0.3692492, 0.3986995, 0.4476697, 0.5295502, 0.6688431, 0.9091681, 1.328538", \
"0.6664694, 0.7125513, 0.7801235, 0.875589, 1.004784, 1.213389, 1.579979", \
"1.064735, 1.151396, 1.281062, 1.467393, 1.723061, 2.058082, 2.480536");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714975, 0.07717606, 0.09364858, 0.1208035, 0.1654402, 0.2391927, 0.3603895", \
"0.06701831, 0.07705103, 0.09354495, 0.1207099, 0.1654039, 0.2389344, 0.3602232", \
"0.06790734, 0.07726371, 0.09320739, 0.1202887, 0.1651189, 0.2388527, 0.3599487", \
"0.09820559, 0.1041548, 0.1151285, 0.1353686, 0.1725121, 0.2398247, 0.3593801", \
"0.1967071, 0.2067011, 0.2211891, 0.24129, 0.2680083, 0.3100954, 0.3982741", \
"0.3814231, 0.4026096, 0.4333535, 0.4757538, 0.5316539, 0.6018763, 0.6876027", \
"0.6849189, 0.7284613, 0.7941392, 0.8859802, 1.009369, 1.164409, 1.350874");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707294, 0.000749461, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547177, 0.0007166471, 0.000652444, 0.0005444683, 0.0003637547, 6.269182e-05", \
"0.0008262223, 0.0008021324, 0.0007619749, 0.0006945941, 0.0005821791, 0.000395125, 8.640812e-05", \
"0.0009631705, 0.0009383217, 0.0008964979, 0.000826235, 0.0007106486, 0.0005207992, 0.000208077", \
"0.001288048, 0.001268095, 0.001231895, 0.001170236, 0.001059268, 0.0008692171, 0.0005503205", \
"0.002032748, 0.002025222, 0.002009106, 0.001973054, 0.001897396, 0.00174546, 0.001464219");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705904, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.0007545529, 0.0007164373, 0.0006521551, 0.0005441841, 0.0003634916, 6.2655e-05", \
"0.0008255241, 0.0008014578, 0.0007613048, 0.0006939501, 0.0005814274, 0.0003943277, 8.547477e-05", \
"0.0009616391, 0.0009366508, 0.0008946142, 0.0008242275, 0.0007082114, 0.0005182328, 0.0002052066", \
"0.001284442, 0.00126409, 0.001228331, 0.001165174, 0.001054408, 0.0008637776, 0.0005438551", \
"0.002028641, 0.002020549, 0.002003046, 0.001965474, 0.001888103, 0.001736497, 0.001453228");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2406302, 0.2700881, 0.3182395, 0.3969321, 0.5256381, 0.7365919, 1.083008", \
"0.2729912, 0.3024136, 0.3505416, 0.4292329, 0.5579717, 0.7689715, 1.115373", \
"0.3642379, 0.3933698, 0.441126, 0.5193728, 0.6476381, 0.8581918, 1.204246", \
"0.6188343, 0.6473766, 0.6942203, 0.7712785, 0.8980287, 1.10672, 1.450636", \
"1.282764, 1.319453, 1.376278, 1.462061, 1.591391, 1.796748, 2.135573", \
"2.890038, 2.945736, 3.031855, 3.161783, 3.352879, 3.626974, 4.012544", \
"6.897189, 6.984246, 7.118567, 7.321132, 7.617719, 8.040709, 8.630903");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07713879, 0.08475924, 0.09721137, 0.1175866, 0.1509361, 0.2056207, 0.2954784", \
"0.1094923, 0.1170756, 0.1294965, 0.1498439, 0.1832031, 0.2379454, 0.3278411", \
"0.2006836, 0.2079459, 0.2199424, 0.239808, 0.2726289, 0.3269001, 0.4164091", \
"0.444736, 0.4544107, 0.4690514, 0.4903202, 0.5218231, 0.5741411, 0.6615385", \
"1.041588, 1.058473, 1.083874, 1.121141, 1.173759, 1.245455, 1.340476", \
"2.539561, 2.568348, 2.611958, 2.676267, 2.767633, 2.893269, 3.060828", \
"6.388597, 6.436776, 6.510728, 6.620248, 6.77721, 6.99485, 7.285901");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265788, 0.2612252, 0.3186305, 0.4147613, 0.5760605, 0.8449168, 1.288439", \
"0.2267611, 0.2611461, 0.3185754, 0.4147671, 0.5761024, 0.8450688, 1.288783", \
"0.2267247, 0.2611061, 0.3184624, 0.4144761, 0.575574, 0.8441777, 1.287911", \
"0.2263864, 0.2605726, 0.3175966, 0.4130059, 0.5730041, 0.8404342, 1.283394", \
"0.2340834, 0.2669221, 0.3212619, 0.4111758, 0.5625985, 0.8253822, 1.265872", \
"0.2588907, 0.2923189, 0.3475343, 0.4386353, 0.5886143, 0.83606, 1.242282", \
"0.3046211, 0.3409013, 0.4001197, 0.4967586, 0.6533959, 0.9076964, 1.320186");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0672617, 0.07730199, 0.09380594, 0.1209857, 0.1657491, 0.2394165, 0.3607356", \
"0.06729996, 0.07733192, 0.09383803, 0.1210999, 0.1657772, 0.2395621, 0.3610049", \
"0.07104756, 0.0798996, 0.095246, 0.121438, 0.1661894, 0.2398576, 0.3612055", \
"0.1141453, 0.1198614, 0.1299121, 0.1485218, 0.183131, 0.2471448, 0.3625346", \
"0.2277512, 0.2387376, 0.254629, 0.2776074, 0.3085626, 0.3511594, 0.4332324", \
"0.438819, 0.4608018, 0.4936152, 0.5401484, 0.6028488, 0.6846175, 0.7858605", \
"0.7912386, 0.8355026, 0.901291, 0.9964438, 1.12709, 1.298687, 1.512768");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007726109, 0.0007522741, 0.0007171355, 0.0006564825, 0.000552695, 0.0003772983, 8.436466e-05", \
"0.0007704977, 0.0007497332, 0.0007143339, 0.0006538085, 0.0005505918, 0.0003759246, 8.358106e-05", \
"0.0008065518, 0.0007828339, 0.00074331, 0.0006777538, 0.0005692752, 0.0003899063, 9.37609e-05", \
"0.0009769738, 0.0009479583, 0.0009012994, 0.000825657, 0.00070285, 0.0005040611, 0.0001852394", \
"0.001460879, 0.001440691, 0.001402025, 0.001326934, 0.001188851, 0.0009638956, 0.0006078591", \
"0.002446611, 0.002453124, 0.002457324, 0.002448529, 0.002403658, 0.002272802, 0.001957025", \
"0.004590182, 0.004639393, 0.004708065, 0.00479668, 0.004896471, 0.004976715, 0.004967798");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007725992, 0.0007522493, 0.000717098, 0.0006564732, 0.0005527221, 0.0003772766, 8.435112e-05", \
"0.0007705253, 0.0007497067, 0.0007143538, 0.0006538407, 0.0005505767, 0.0003759337, 8.359943e-05", \
"0.000806844, 0.0007828884, 0.0007433575, 0.0006778167, 0.0005693408, 0.0003899362, 9.387229e-05", \
"0.0009779137, 0.0009487004, 0.0009016292, 0.0008258041, 0.0007029146, 0.0005042443, 0.0001853794", \
"0.001463588, 0.001442264, 0.001403024, 0.001327552, 0.001189113, 0.0009641452, 0.0006082586", \
"0.002451087, 0.002457415, 0.002460316, 0.002449986, 0.002404525, 0.002273366, 0.001957523", \
"0.004590198, 0.00463891, 0.004709089, 0.004799561, 0.004898873, 0.004978389, 0.004969101");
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
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383549, 0.2677305, 0.3157481, 0.3942801, 0.5227373, 0.7333706, 1.079463", \
"0.2722752, 0.3016119, 0.3496491, 0.4281801, 0.5566023, 0.7670702, 1.112744", \
"0.3664377, 0.3956579, 0.4435096, 0.5218122, 0.6500174, 0.8602957, 1.205627", \
"0.6243153, 0.6532236, 0.7006254, 0.7784263, 0.9060837, 1.115761, 1.460393", \
"1.313707, 1.346475, 1.395766, 1.474274, 1.601573, 1.810114, 2.15402", \
"2.991334, 3.050265, 3.138523, 3.266159, 3.444309, 3.684629, 4.033657", \
"7.085943, 7.190042, 7.347281, 7.576745, 7.899164, 8.335712, 8.907916");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07491862, 0.08245935, 0.09481853, 0.1150522, 0.1482411, 0.2027719, 0.292444", \
"0.1088588, 0.1164089, 0.1287723, 0.1490328, 0.1822163, 0.2367185, 0.3262623", \
"0.2033874, 0.2107531, 0.222895, 0.2429028, 0.2758418, 0.3301396, 0.419523", \
"0.4584735, 0.4678271, 0.4817414, 0.5017565, 0.5336403, 0.5868117, 0.6750768", \
"1.082975, 1.100748, 1.127159, 1.164919, 1.216786, 1.285551, 1.375736", \
"2.628767, 2.662375, 2.712526, 2.784575, 2.883867, 3.015551, 3.184344", \
"6.545433, 6.606393, 6.698368, 6.832173, 7.01903, 7.269494, 7.593016");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265824, 0.2612459, 0.3186955, 0.4149097, 0.5764127, 0.8457794, 1.290039", \
"0.2267638, 0.2611527, 0.3186668, 0.4149402, 0.5768251, 0.8467277, 1.292016", \
"0.2269045, 0.2613673, 0.3189126, 0.415326, 0.5771508, 0.8472325, 1.293031", \
"0.2293969, 0.2641572, 0.322199, 0.419429, 0.5819081, 0.8512343, 1.295779", \
"0.3692492, 0.3986995, 0.4476697, 0.5295502, 0.6688431, 0.909168, 1.328538", \
"0.6664694, 0.7125513, 0.7801235, 0.875589, 1.004784, 1.213389, 1.579979", \
"1.064735, 1.151396, 1.281061, 1.467393, 1.723061, 2.058082, 2.480536");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714975, 0.07717606, 0.09364858, 0.1208035, 0.1654402, 0.2391927, 0.3603895", \
"0.06701831, 0.07705103, 0.09354495, 0.1207099, 0.1654039, 0.2389344, 0.3602232", \
"0.06790734, 0.07726371, 0.09320739, 0.1202887, 0.1651189, 0.2388527, 0.3599487", \
"0.09820559, 0.1041548, 0.1151285, 0.1353686, 0.1725121, 0.2398247, 0.3593801", \
"0.1967071, 0.2067011, 0.2211891, 0.24129, 0.2680083, 0.3100954, 0.3982741", \
"0.3814231, 0.4026096, 0.4333535, 0.4757538, 0.5316539, 0.6018763, 0.6876027", \
"0.6849189, 0.7284613, 0.7941392, 0.8859802, 1.009369, 1.164409, 1.350874");
                }
            }
            internal_power () {
                related_pin : "BL";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707294, 0.000749461, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547177, 0.0007166471, 0.000652444, 0.0005444683, 0.0003637547, 6.269182e-05", \
"0.0008262223, 0.0008021324, 0.0007619749, 0.0006945941, 0.0005821791, 0.000395125, 8.640812e-05", \
"0.0009631705, 0.0009383217, 0.0008964979, 0.000826235, 0.0007106486, 0.0005207992, 0.000208077", \
"0.001288048, 0.001268095, 0.001231895, 0.001170236, 0.001059268, 0.0008692171, 0.0005503205", \
"0.002032748, 0.002025222, 0.002009106, 0.001973054, 0.001897396, 0.00174546, 0.001464219");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705904, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.0007545529, 0.0007164373, 0.0006521551, 0.0005441841, 0.0003634916, 6.2655e-05", \
"0.0008255241, 0.0008014578, 0.0007613048, 0.0006939501, 0.0005814274, 0.0003943277, 8.547477e-05", \
"0.0009616391, 0.0009366508, 0.0008946142, 0.0008242275, 0.0007082114, 0.0005182328, 0.0002052066", \
"0.001284442, 0.00126409, 0.001228331, 0.001165174, 0.001054408, 0.0008637776, 0.0005438551", \
"0.002028641, 0.002020549, 0.002003046, 0.001965474, 0.001888103, 0.001736497, 0.001453228");
                }
            }
            timing () {
                related_pin : "BL_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2383794, 0.2677559, 0.3157877, 0.3943075, 0.5227762, 0.7334291, 1.079531", \
"0.2722955, 0.3016639, 0.3497031, 0.4282379, 0.5566891, 0.7672028, 1.112896", \
"0.3664759, 0.3957056, 0.4435611, 0.5218953, 0.650138, 0.8604845, 1.205889", \
"0.6243618, 0.6532779, 0.7006856, 0.778518, 0.906225, 1.11599, 1.46075", \
"1.31376, 1.346509, 1.395819, 1.47435, 1.601671, 1.810292, 2.154316", \
"2.991376, 3.050315, 3.138536, 3.266249, 3.444324, 3.684719, 4.033785", \
"7.085934, 7.19005, 7.347285, 7.57675, 7.899172, 8.335705, 8.907963");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.07489264, 0.08243559, 0.09477856, 0.1150251, 0.1481991, 0.2027004, 0.2923733", \
"0.1088388, 0.1163683, 0.1287195, 0.1489657, 0.1821307, 0.2365758, 0.3261043", \
"0.2033532, 0.2107169, 0.2228492, 0.2428138, 0.275747, 0.3299502, 0.4192445", \
"0.4584298, 0.4677716, 0.4816424, 0.5016799, 0.533513, 0.5866051, 0.6747499", \
"1.082928, 1.100676, 1.127027, 1.164773, 1.216651, 1.285336, 1.375521", \
"2.628719, 2.662324, 2.712453, 2.784436, 2.883763, 3.015417, 3.184133", \
"6.545421, 6.606413, 6.698387, 6.832175, 7.019037, 7.269457, 7.592931");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265746, 0.2611618, 0.3186956, 0.41492, 0.5764192, 0.8457591, 1.290006", \
"0.2267888, 0.2612126, 0.3187102, 0.4150238, 0.5768561, 0.8467581, 1.29189", \
"0.2269304, 0.2613651, 0.3188996, 0.4153629, 0.5772782, 0.8472338, 1.293063", \
"0.2294144, 0.2640965, 0.3222054, 0.419409, 0.5818605, 0.8513145, 1.295821", \
"0.3690949, 0.398628, 0.4474398, 0.529343, 0.6686913, 0.9091621, 1.328294", \
"0.6665127, 0.7123776, 0.7800183, 0.8754855, 1.004753, 1.21315, 1.579322", \
"1.064678, 1.151432, 1.281026, 1.467435, 1.722923, 2.058096, 2.480065");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06714063, 0.07715108, 0.09365011, 0.1208074, 0.1654458, 0.2391667, 0.3603654", \
"0.06701541, 0.07702778, 0.0935183, 0.1206918, 0.1654043, 0.2389678, 0.3600594", \
"0.06790986, 0.07725361, 0.09314629, 0.1202869, 0.1651171, 0.2387809, 0.3599827", \
"0.09825956, 0.1042312, 0.1151984, 0.1354085, 0.1725235, 0.2398775, 0.3593694", \
"0.1967733, 0.2067886, 0.2212615, 0.2413729, 0.2681861, 0.3103479, 0.3984454", \
"0.3815091, 0.4026532, 0.4333815, 0.476009, 0.5317207, 0.6020313, 0.6879094", \
"0.6852555, 0.728656, 0.7938608, 0.8862277, 1.009236, 1.164645, 1.351018");
                }
            }
            internal_power () {
                related_pin : "BL_N";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007782809, 0.000757003, 0.0007205027, 0.0006580344, 0.0005518933, 0.000373693, 7.782061e-05", \
"0.0007705903, 0.0007493541, 0.000713083, 0.0006510001, 0.0005451249, 0.0003662005, 6.755366e-05", \
"0.0007772029, 0.000754553, 0.0007164088, 0.0006521567, 0.000544184, 0.0003634916, 6.2655e-05", \
"0.000825525, 0.000801458, 0.0007613026, 0.0006939501, 0.0005814274, 0.000394329, 8.54748e-05", \
"0.0009616386, 0.000936655, 0.0008945894, 0.0008242274, 0.0007082113, 0.0005182334, 0.0002052067", \
"0.001284443, 0.001264096, 0.001228317, 0.001165127, 0.001054519, 0.0008637729, 0.0005437598", \
"0.002028637, 0.002020548, 0.002003049, 0.001965547, 0.001888107, 0.001736497, 0.001453227");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007783136, 0.000757009, 0.0007204922, 0.0006579145, 0.0005516104, 0.0003730618, 7.714163e-05", \
"0.0007707249, 0.0007494684, 0.0007131537, 0.0006510301, 0.0005450465, 0.0003658681, 6.676986e-05", \
"0.0007773567, 0.0007547231, 0.0007166396, 0.0006524188, 0.0005444684, 0.0003637547, 6.269182e-05", \
"0.0008261057, 0.0008021466, 0.0007621356, 0.0006945945, 0.0005821787, 0.0003950988, 8.64528e-05", \
"0.0009631848, 0.0009382214, 0.0008962864, 0.0008262452, 0.0007106587, 0.0005206637, 0.0002080771", \
"0.001288124, 0.001268112, 0.001232791, 0.001170237, 0.001058939, 0.0008691975, 0.0005506544", \
"0.002032526, 0.002025155, 0.002009103, 0.001972689, 0.001897296, 0.001745465, 0.001464244");
                }
            }
            timing () {
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2406289, 0.2700844, 0.3182377, 0.3969357, 0.5256393, 0.7365925, 1.083008", \
"0.2729873, 0.3024108, 0.3505428, 0.4292426, 0.557967, 0.7689671, 1.115378", \
"0.364226, 0.3933578, 0.4411191, 0.5193612, 0.6476282, 0.8581783, 1.204214", \
"0.6188412, 0.6473714, 0.6942126, 0.7712746, 0.8980191, 1.106703, 1.450598", \
"1.282765, 1.319459, 1.37628, 1.462061, 1.591386, 1.796738, 2.13556", \
"2.89003, 2.945737, 3.031862, 3.161787, 3.352862, 3.62696, 4.012566", \
"6.897209, 6.984236, 7.118563, 7.321133, 7.617719, 8.040693, 8.63089");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0771409, 0.08476587, 0.09721778, 0.1175863, 0.1509328, 0.2056381, 0.2954797", \
"0.1094955, 0.1170745, 0.1294965, 0.1498423, 0.1831947, 0.2379244, 0.3278653", \
"0.2007027, 0.2079499, 0.2199492, 0.2398135, 0.2726483, 0.3269147, 0.4164372", \
"0.4447754, 0.4544563, 0.4690365, 0.490265, 0.5218299, 0.5741594, 0.6615883", \
"1.041689, 1.058433, 1.083896, 1.121129, 1.173773, 1.245486, 1.340487", \
"2.539562, 2.568186, 2.611978, 2.676343, 2.767668, 2.893296, 3.060758", \
"6.388577, 6.436933, 6.510623, 6.620238, 6.777376, 6.994489, 7.286106");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.2265733, 0.261179, 0.318643, 0.4147367, 0.576064, 0.8449599, 1.288446", \
"0.2267466, 0.2611636, 0.3185725, 0.4147394, 0.5760617, 0.8449578, 1.288576", \
"0.2267261, 0.2611431, 0.318493, 0.4145174, 0.5756029, 0.8441926, 1.287904", \
"0.2263545, 0.2605163, 0.317625, 0.4130649, 0.5731207, 0.8405218, 1.283434", \
"0.2341126, 0.2669216, 0.3212645, 0.4111884, 0.5625856, 0.8253442, 1.265859", \
"0.2589058, 0.2923508, 0.3475617, 0.4386197, 0.5886394, 0.8361106, 1.242348", \
"0.3043085, 0.3408764, 0.4001579, 0.4962371, 0.6533956, 0.9068616, 1.320602");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.06728525, 0.07727646, 0.09376503, 0.1209915, 0.1657033, 0.2394717, 0.3607263", \
"0.06730038, 0.07735853, 0.09385821, 0.121077, 0.1658488, 0.2395206, 0.3609624", \
"0.07102736, 0.0799634, 0.09523847, 0.121465, 0.1661705, 0.2398555, 0.3612041", \
"0.1140941, 0.1198139, 0.1298448, 0.1485194, 0.1832305, 0.2470028, 0.3626042", \
"0.2278584, 0.2386356, 0.2547447, 0.2775571, 0.3084595, 0.3512183, 0.4330274", \
"0.4387974, 0.4610355, 0.4933717, 0.5400276, 0.6031324, 0.6843081, 0.7860015", \
"0.7913083, 0.8348544, 0.9010754, 0.9963027, 1.127481, 1.299193, 1.512771");
                }
            }
            internal_power () {
                related_pin : "WL";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007725992, 0.0007522493, 0.000717098, 0.0006564732, 0.0005527221, 0.0003772766, 8.435112e-05", \
"0.0007705264, 0.0007497197, 0.0007143538, 0.0006538407, 0.0005505767, 0.0003759337, 8.359943e-05", \
"0.0008068413, 0.000782931, 0.0007433635, 0.0006778194, 0.0005693378, 0.0003899362, 9.387229e-05", \
"0.0009779121, 0.0009487458, 0.0009016219, 0.0008257705, 0.0007029297, 0.0005042415, 0.0001853769", \
"0.001463012, 0.001442234, 0.001403017, 0.001327557, 0.001189137, 0.0009641452, 0.0006082567", \
"0.002451124, 0.002457298, 0.002459583, 0.002450013, 0.002404629, 0.002273368, 0.001957548", \
"0.004590203, 0.004639276, 0.004709074, 0.00479955, 0.004898875, 0.004978142, 0.004968821");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.00607, 0.01");
                    values ("0.0007726109, 0.0007522741, 0.0007171355, 0.0006564825, 0.000552695, 0.0003772983, 8.436466e-05", \
"0.0007704916, 0.0007497419, 0.0007143339, 0.0006538085, 0.0005505918, 0.0003759246, 8.358106e-05", \
"0.0008065504, 0.0007828371, 0.000743317, 0.0006777954, 0.0005692921, 0.0003899063, 9.37609e-05", \
"0.0009769845, 0.0009479835, 0.0009012772, 0.0008256773, 0.0007028414, 0.0005040631, 0.0001852395", \
"0.001460839, 0.001440615, 0.001402091, 0.001326932, 0.001188865, 0.0009638831, 0.0006078203", \
"0.00244658, 0.00245315, 0.00245734, 0.00244856, 0.002403648, 0.002272802, 0.001957078", \
"0.004590194, 0.004639233, 0.004708033, 0.004796569, 0.004896388, 0.004976676, 0.004967737");
                }
            }
        }
    }
}
