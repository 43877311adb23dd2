/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_ss_n40C_1v28") {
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
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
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
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.01322358;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01333127;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01312267;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.013109;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01333948;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01312625;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01331283;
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
            capacitance : 0.001815134;
            rise_capacitance : 0.001815209;
            fall_capacitance : 0.001815059;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("1.50056, 1.619863, 3.524909", \
"1.307938, 1.423854, 3.348625", \
"-1.382865, -1.267303, 0.564872");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.05956073, 0.1933394, 3.435644", \
"-0.0853257, 0.05197676, 3.313698", \
"-3.387249, -3.257867, 0.008890185");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-1.268772, -1.389539, -3.329541", \
"-1.090521, -1.211725, -3.148389", \
"1.66778, 1.554466, -0.3441058");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.02007458, -0.1207835, -3.393011", \
"0.1521316, 0.02060946, -3.255464", \
"3.449978, 3.322661, 0.05810798");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001091388, 0.001087058, 0.001072664, 0.001037438, 0.0009770743, 0.0009132819, 0.0008602865");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.004105903, 0.004063642, 0.003993193, 0.003924258, 0.003862484, 0.003826123, 0.003789309");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001148976, 0.001144812, 0.00113094, 0.001097133, 0.001033772, 0.000972768, 0.0009130914");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.0040035, 0.003961247, 0.003890649, 0.003823035, 0.003773176, 0.00373719, 0.003705471");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.00175098;
            rise_capacitance : 0.001753489;
            fall_capacitance : 0.001748471;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.223607, 5");
                    values ("1.311666, 1.238153, 4.519756");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.005370261, 0.005370064, 0.005355609, 0.005283812, 0.005172024, 0.005044989, 0.004932964");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008819848, 0.008794158, 0.008737656, 0.008665886, 0.008600791, 0.008525743, 0.008437479");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.005521262, 0.005519731, 0.005505574, 0.005437367, 0.005327732, 0.005199247, 0.005085664");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008708406, 0.008681511, 0.008623867, 0.008552517, 0.008486701, 0.00841298, 0.008328637");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.07410124;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("2.001641, 2.036728, 2.118738, 2.311352, 2.765644, 3.841948, 6.397876", \
"2.013069, 2.048155, 2.130164, 2.32278, 2.777072, 3.853377, 6.409305", \
"2.041789, 2.076876, 2.158885, 2.3515, 2.805792, 3.882096, 6.438025", \
"2.120558, 2.155644, 2.237654, 2.43026, 2.884542, 3.960822, 6.51675", \
"2.340885, 2.375971, 2.457978, 2.650597, 3.104933, 4.181312, 6.737692", \
"2.856026, 2.891114, 2.973121, 3.165742, 3.620076, 4.696444, 7.253053", \
"4.058262, 4.093351, 4.17536, 4.368041, 4.822349, 5.898794, 8.455163");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.167188, 1.180433, 1.205415, 1.249202, 1.326744, 1.48115, 1.829903", \
"1.176108, 1.189357, 1.214337, 1.258124, 1.335666, 1.490073, 1.838825", \
"1.205972, 1.219221, 1.2442, 1.287989, 1.366186, 1.519927, 1.868677", \
"1.300778, 1.314027, 1.339008, 1.382776, 1.460904, 1.614606, 1.963345", \
"1.579933, 1.59318, 1.618161, 1.661938, 1.740061, 1.893753, 2.242317", \
"2.37636, 2.389609, 2.414588, 2.458377, 2.536412, 2.690169, 3.038964", \
"4.577374, 4.59062, 4.6156, 4.659426, 4.736986, 4.891258, 5.239539");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1400228, 0.1844512, 0.2915401, 0.5482885, 1.160998, 2.62268, 6.104364", \
"0.140023, 0.1844519, 0.2915404, 0.5482887, 1.160997, 2.62268, 6.104364", \
"0.1400229, 0.184452, 0.2915404, 0.5482887, 1.160997, 2.62268, 6.104364", \
"0.1400213, 0.1844527, 0.2915403, 0.5482893, 1.160993, 2.622677, 6.104363", \
"0.1400225, 0.1844525, 0.2915404, 0.5482893, 1.160993, 2.622673, 6.104356", \
"0.1400222, 0.1844509, 0.2915397, 0.5482894, 1.160993, 2.622673, 6.104351", \
"0.1400218, 0.1844529, 0.2915428, 0.5482944, 1.160995, 2.622673, 6.104352");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.0654543, 0.07322017, 0.08882183, 0.1201689, 0.1898698, 0.3647869, 0.8111071", \
"0.06545384, 0.07322025, 0.08882294, 0.1201694, 0.189871, 0.3647869, 0.8111069", \
"0.06545499, 0.07321892, 0.08882337, 0.1201655, 0.1898715, 0.3647877, 0.8111073", \
"0.0654535, 0.07321956, 0.08882171, 0.1201833, 0.1899049, 0.3648128, 0.8111103", \
"0.06545538, 0.07321978, 0.08882134, 0.1201818, 0.1899103, 0.364873, 0.8111418", \
"0.06545679, 0.0732156, 0.08882211, 0.1201798, 0.1899094, 0.3648731, 0.8111856", \
"0.06545595, 0.0732231, 0.08882605, 0.120189, 0.1899104, 0.3648738, 0.8111964");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.0108442, 0.01085996, 0.01088735, 0.01093016, 0.01099112, 0.01107838, 0.01115729", \
"0.01084259, 0.01085835, 0.01088573, 0.01092855, 0.01098951, 0.01107676, 0.01115567", \
"0.01082346, 0.01083921, 0.0108666, 0.01090941, 0.01098257, 0.0110576, 0.0111365", \
"0.01076434, 0.0107801, 0.01080747, 0.01085009, 0.01092218, 0.01099562, 0.01107457", \
"0.01067996, 0.01069572, 0.01072309, 0.01076584, 0.01083873, 0.01091314, 0.01099066", \
"0.01059304, 0.0106088, 0.01063617, 0.01067897, 0.01075138, 0.01082606, 0.0109041", \
"0.01053259, 0.01054836, 0.01057571, 0.01061913, 0.01067985, 0.01076448, 0.01083193");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.0136308, 0.0136605, 0.01370826, 0.01375973, 0.01378507, 0.01380902, 0.01382375", \
"0.01358847, 0.01361822, 0.01366595, 0.01371743, 0.01374277, 0.01376667, 0.01378137", \
"0.01351891, 0.01354857, 0.01359637, 0.01364784, 0.0136991, 0.01369686, 0.01371148", \
"0.01345131, 0.01348106, 0.01352882, 0.01358011, 0.01363012, 0.01362765, 0.01364215", \
"0.01339992, 0.01342963, 0.0134774, 0.01352887, 0.0135778, 0.01357406, 0.013585", \
"0.01334841, 0.01337813, 0.01342586, 0.01347732, 0.01352379, 0.0135207, 0.01353001", \
"0.01331184, 0.0133415, 0.01338909, 0.01344077, 0.01346601, 0.01348257, 0.01347149");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.816065, 1.851202, 1.933225, 2.125847, 2.580171, 3.657688, 6.214435", \
"1.82817, 1.863309, 1.945332, 2.137954, 2.592278, 3.669795, 6.226544", \
"1.858406, 1.893541, 1.975564, 2.168185, 2.622509, 3.700011, 6.25675", \
"1.936924, 1.972062, 2.054085, 2.246634, 2.700733, 3.777984, 6.334642", \
"2.163517, 2.198654, 2.280678, 2.473238, 2.928227, 4.003867, 6.558558", \
"2.718623, 2.753761, 2.835783, 3.028493, 3.483669, 4.559593, 7.112079", \
"4.030539, 4.065688, 4.147712, 4.340304, 4.794688, 5.871326, 8.421694");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.383088, 1.396814, 1.42255, 1.46693, 1.544787, 1.698727, 2.046978", \
"1.393928, 1.407654, 1.433392, 1.477772, 1.55563, 1.709569, 2.057821", \
"1.423282, 1.437009, 1.462748, 1.507129, 1.584986, 1.738926, 2.087178", \
"1.503949, 1.517679, 1.543421, 1.587792, 1.665623, 1.819553, 2.1678", \
"1.736456, 1.750185, 1.77593, 1.820309, 1.898256, 2.052138, 2.400462", \
"2.300841, 2.314572, 2.340323, 2.384696, 2.462575, 2.616485, 2.96514", \
"3.618135, 3.631864, 3.657643, 3.702053, 3.780019, 3.934033, 4.282351");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1404731, 0.1847735, 0.2916422, 0.5482756, 1.16099, 2.622679, 6.104364", \
"0.1404711, 0.1847732, 0.2916411, 0.5482752, 1.16099, 2.622679, 6.104364", \
"0.1404713, 0.1847737, 0.2916418, 0.5482753, 1.160989, 2.622679, 6.104364", \
"0.1404691, 0.1847721, 0.2916409, 0.5482764, 1.160984, 2.622676, 6.104363", \
"0.1404699, 0.184773, 0.2916414, 0.548277, 1.160984, 2.622672, 6.104357", \
"0.1404794, 0.1847787, 0.2916447, 0.5482768, 1.160984, 2.622672, 6.104354", \
"0.1405162, 0.1848161, 0.2916738, 0.5482843, 1.160988, 2.622673, 6.104353");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06724695, 0.07530955, 0.09100859, 0.1217378, 0.1906283, 0.3650386, 0.8111391", \
"0.06724957, 0.07530993, 0.0910081, 0.1217405, 0.1906298, 0.3650389, 0.8111392", \
"0.06725023, 0.07531421, 0.09101079, 0.1217375, 0.1906285, 0.3650385, 0.8111388", \
"0.06725326, 0.07531693, 0.09101401, 0.1217543, 0.1906807, 0.3650644, 0.8111411", \
"0.06725617, 0.07532286, 0.09102089, 0.1217648, 0.1907173, 0.3651022, 0.811178", \
"0.06726507, 0.07533045, 0.09103464, 0.1217806, 0.190717, 0.3651157, 0.8112", \
"0.06729039, 0.07537874, 0.09109716, 0.1218292, 0.1907182, 0.3651283, 0.8112133");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01468423, 0.01470005, 0.01472756, 0.01477065, 0.01483225, 0.01492085, 0.01500241", \
"0.01468734, 0.01470317, 0.01473066, 0.01477374, 0.01483534, 0.01492389, 0.01500542", \
"0.01467424, 0.01469005, 0.01471754, 0.01476061, 0.01482221, 0.01491077, 0.0149923", \
"0.01458455, 0.01460036, 0.01462786, 0.01467055, 0.01473096, 0.01481861, 0.01490027", \
"0.01443934, 0.01445515, 0.01448266, 0.0145255, 0.01459798, 0.01467216, 0.01474881", \
"0.01428648, 0.01430229, 0.01432978, 0.01437342, 0.01444483, 0.01451914, 0.01458705", \
"0.01415685, 0.01417268, 0.01419991, 0.01424234, 0.01430414, 0.01438794, 0.01444156");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01516433, 0.01519395, 0.01524126, 0.01529236, 0.01531767, 0.01533809, 0.01534971", \
"0.01516336, 0.01519297, 0.01524027, 0.01529138, 0.01531669, 0.01533705, 0.01534864", \
"0.0151457, 0.01517536, 0.01522269, 0.01527377, 0.01529907, 0.01531926, 0.01533076", \
"0.01506561, 0.01509529, 0.01514262, 0.01519345, 0.01521773, 0.01523721, 0.01524859", \
"0.01496369, 0.01499333, 0.01504063, 0.01509143, 0.01513691, 0.01513431, 0.01514519", \
"0.01487274, 0.01490242, 0.01494976, 0.0150007, 0.01504336, 0.01504051, 0.01504848", \
"0.01480584, 0.01483543, 0.01488276, 0.01493365, 0.01495926, 0.01497369, 0.01496081");
                }
            }
        }
    }
}
