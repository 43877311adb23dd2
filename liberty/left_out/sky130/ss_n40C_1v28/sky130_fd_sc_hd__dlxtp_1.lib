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
        cell_leakage_power : 0.01322293;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01333124;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01312265;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01310912;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01333949;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01312468;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01331042;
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
            capacitance : 0.001815133;
            rise_capacitance : 0.001815135;
            fall_capacitance : 0.001815131;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("1.500492, 1.61986, 3.525001", \
"1.307859, 1.423858, 3.348716", \
"-1.383006, -1.267296, 0.5650095");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.05950578, 0.1886757, 3.435702", \
"-0.08538399, 0.05215446, 3.313758", \
"-3.384191, -3.257616, 0.008976291");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("-1.268697, -1.389535, -3.329635", \
"-1.095614, -1.21173, -3.148483", \
"1.667923, 1.54778, -0.3442449");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.223607, 5");
                    index_2 ("0.01, 0.223607, 5");
                    values ("0.02013065, -0.1209596, -3.393069", \
"0.1521908, 0.02042897, -3.255524", \
"3.450057, 3.322409, 0.0580216");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.0010959, 0.001089654, 0.001073675, 0.00103787, 0.0009766928, 0.0009128287, 0.0008598189");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.004111073, 0.004064525, 0.003993261, 0.003923839, 0.003862, 0.003825618, 0.00378872");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001153418, 0.001147311, 0.001131879, 0.001097398, 0.001033315, 0.0009721659, 0.0009123931");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.004008931, 0.003962388, 0.003891084, 0.003823109, 0.003772928, 0.003736901, 0.003704966");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001753417;
            rise_capacitance : 0.001753416;
            fall_capacitance : 0.001753418;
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
                    values ("0.005374444, 0.005372243, 0.005356017, 0.005283901, 0.005171376, 0.005043932, 0.004932565");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008824282, 0.008793832, 0.008736186, 0.008663942, 0.008598636, 0.008524077, 0.008435528");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.00552543, 0.005521769, 0.005505856, 0.005437606, 0.005326305, 0.005197238, 0.005083887");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.008712716, 0.008681058, 0.008621912, 0.008550134, 0.00848396, 0.008411052, 0.00832692");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.07407216;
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
                    values ("2.001895, 2.036999, 2.119008, 2.311618, 2.76591, 3.842215, 6.398144", \
"2.013127, 2.048217, 2.130231, 2.32283, 2.777128, 3.853434, 6.409357", \
"2.041721, 2.07682, 2.158881, 2.351528, 2.805785, 3.882053, 6.437977", \
"2.120548, 2.155653, 2.237719, 2.430349, 2.884621, 3.961082, 6.516849", \
"2.34086, 2.37596, 2.458062, 2.650616, 3.104909, 4.181712, 6.737574", \
"2.855924, 2.891018, 2.97313, 3.165703, 3.619964, 4.696636, 7.25258", \
"4.058125, 4.093233, 4.175156, 4.367723, 4.821955, 5.898725, 8.45494");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.167319, 1.180571, 1.205565, 1.249365, 1.326918, 1.481326, 1.83007", \
"1.176001, 1.189252, 1.214253, 1.258135, 1.335845, 1.490251, 1.838943", \
"1.205678, 1.21896, 1.243978, 1.287813, 1.366208, 1.519964, 1.868675", \
"1.300425, 1.313635, 1.338665, 1.382484, 1.460914, 1.614629, 1.963394", \
"1.579421, 1.592646, 1.617654, 1.661521, 1.739855, 1.893623, 2.242328", \
"2.375963, 2.389175, 2.414191, 2.458014, 2.536231, 2.689993, 3.038646", \
"4.577213, 4.590401, 4.615307, 4.659081, 4.736671, 4.890862, 5.239036");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1400222, 0.1844677, 0.2915432, 0.5482994, 1.161, 2.622678, 6.104362", \
"0.1401296, 0.1845864, 0.2916334, 0.5483246, 1.161012, 2.622686, 6.104361", \
"0.1401552, 0.1846069, 0.2917852, 0.5485911, 1.161177, 2.622744, 6.104386", \
"0.1401739, 0.1846069, 0.2917869, 0.5484618, 1.161422, 2.623242, 6.104553", \
"0.1401256, 0.1846069, 0.2917968, 0.548592, 1.161532, 2.623657, 6.106182", \
"0.140141, 0.1846036, 0.2917965, 0.5484889, 1.161412, 2.623483, 6.106692", \
"0.1401225, 0.1845453, 0.2917933, 0.548505, 1.161508, 2.623538, 6.106409");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06546219, 0.0733294, 0.08893842, 0.1202546, 0.1899322, 0.3648102, 0.8111157", \
"0.06563521, 0.07342755, 0.08908234, 0.1206534, 0.1903633, 0.3649656, 0.8111726", \
"0.06563669, 0.07341614, 0.08907017, 0.1206404, 0.1904538, 0.36521, 0.8114829", \
"0.06565145, 0.07341611, 0.08905211, 0.1206507, 0.1904516, 0.3652194, 0.8122649", \
"0.06564355, 0.0734161, 0.08908885, 0.1206405, 0.1904073, 0.3652254, 0.8122685", \
"0.06564394, 0.0734161, 0.08905785, 0.1206434, 0.190426, 0.3652302, 0.8122676", \
"0.06564501, 0.07342749, 0.0890761, 0.1206455, 0.1903881, 0.3652387, 0.8122319");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01084912, 0.01086493, 0.01089235, 0.01093516, 0.01099614, 0.01108349, 0.01116239", \
"0.01084493, 0.01086074, 0.01088822, 0.01093122, 0.01099232, 0.0110797, 0.01115853", \
"0.01082377, 0.01083951, 0.01086688, 0.01090987, 0.01098312, 0.0110584, 0.01113728", \
"0.01076415, 0.01077997, 0.01080729, 0.01085014, 0.01092339, 0.01099895, 0.01107779", \
"0.01067896, 0.01069472, 0.01072197, 0.01076497, 0.01083794, 0.01091355, 0.01099233", \
"0.01059237, 0.01060813, 0.01063549, 0.01067817, 0.01075054, 0.01082598, 0.01090444", \
"0.01053211, 0.01054792, 0.01057521, 0.01061806, 0.01067897, 0.01076383, 0.01083194");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.013636, 0.01366549, 0.01371327, 0.01376484, 0.0137901, 0.01381388, 0.01382867", \
"0.01358841, 0.01361835, 0.01366606, 0.01371783, 0.01374318, 0.01376691, 0.01378165", \
"0.01351781, 0.01354788, 0.01359581, 0.01364729, 0.01369871, 0.0136963, 0.01371104", \
"0.01344985, 0.01347979, 0.01352768, 0.01357919, 0.0136301, 0.01362762, 0.01364206", \
"0.013398, 0.01342786, 0.01347565, 0.0135275, 0.01357679, 0.01357452, 0.01358832", \
"0.01334742, 0.01337723, 0.01342498, 0.01347647, 0.01352298, 0.01352067, 0.01353297", \
"0.01331109, 0.01334096, 0.0133887, 0.01344014, 0.01346542, 0.01348207, 0.01347268");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.816318, 1.851456, 1.933473, 2.126088, 2.580415, 3.657933, 6.214674", \
"1.828145, 1.863309, 1.945335, 2.137956, 2.592268, 3.669766, 6.22647", \
"1.858244, 1.893385, 1.975437, 2.168073, 2.622392, 3.69986, 6.256579", \
"1.936752, 1.971897, 2.053949, 2.246577, 2.700934, 3.778388, 6.334969", \
"2.163315, 2.198456, 2.280522, 2.473163, 2.928335, 4.005215, 6.56141", \
"2.718063, 2.753181, 2.835246, 3.027854, 3.483074, 4.559649, 7.116795", \
"4.029952, 4.06505, 4.147067, 4.339661, 4.793979, 5.871211, 8.427909");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.383293, 1.396989, 1.422724, 1.46712, 1.544991, 1.698933, 2.047163", \
"1.393881, 1.407599, 1.433345, 1.477713, 1.555752, 1.709694, 2.057864", \
"1.423156, 1.436871, 1.462611, 1.506964, 1.585073, 1.73899, 2.087187", \
"1.503835, 1.517551, 1.543284, 1.587651, 1.665751, 1.819664, 2.167929", \
"1.736294, 1.750007, 1.775746, 1.820114, 1.898301, 2.052116, 2.40033", \
"2.300574, 2.314281, 2.340043, 2.384399, 2.462556, 2.616375, 2.964561", \
"3.618002, 3.631704, 3.657425, 3.701776, 3.779851, 3.93368, 4.281771");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1404728, 0.1847837, 0.2916489, 0.5482841, 1.160991, 2.622677, 6.104363", \
"0.1406128, 0.1848398, 0.2917445, 0.5483292, 1.161004, 2.62268, 6.104362", \
"0.140599, 0.184948, 0.2918476, 0.548491, 1.161115, 2.622743, 6.104378", \
"0.1405543, 0.1848778, 0.2918254, 0.5485068, 1.16131, 2.62329, 6.104443", \
"0.1405931, 0.1849305, 0.2918318, 0.5485771, 1.1615, 2.623733, 6.106382", \
"0.1406051, 0.1849193, 0.29188, 0.5485631, 1.161286, 2.623663, 6.106291", \
"0.1406442, 0.1849862, 0.2918059, 0.5484688, 1.161299, 2.623509, 6.105847");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06725466, 0.07536722, 0.09109402, 0.1218371, 0.1907133, 0.3650716, 0.8111473", \
"0.06735253, 0.075388, 0.09115347, 0.1220431, 0.1910815, 0.3652877, 0.8112011", \
"0.06735225, 0.07546736, 0.0911493, 0.1220315, 0.1911522, 0.3656017, 0.811558", \
"0.06735846, 0.07547013, 0.09114555, 0.1220342, 0.191152, 0.3655799, 0.8122114", \
"0.06740316, 0.07542332, 0.09115774, 0.1220442, 0.191149, 0.3655913, 0.8122969", \
"0.06740962, 0.07544167, 0.09115856, 0.1220545, 0.1911928, 0.3656004, 0.8122909", \
"0.0674353, 0.07545655, 0.09123167, 0.1221019, 0.1911304, 0.3655166, 0.8123366");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01468911, 0.01470424, 0.01473172, 0.01477481, 0.01483647, 0.01492517, 0.01500669", \
"0.01468889, 0.01470472, 0.01473234, 0.01477565, 0.01483737, 0.01492604, 0.01500745", \
"0.01467389, 0.01468975, 0.0147173, 0.01476063, 0.01482235, 0.0149111, 0.01499255", \
"0.01458418, 0.01460008, 0.01462768, 0.0146709, 0.01473262, 0.01482146, 0.01490293", \
"0.0144376, 0.01445338, 0.01448106, 0.01452426, 0.01459758, 0.01467437, 0.01475578", \
"0.01428415, 0.01429994, 0.0143275, 0.0143703, 0.01444231, 0.01451918, 0.01459984", \
"0.01415412, 0.01416996, 0.01419753, 0.0142406, 0.0143022, 0.01438676, 0.01445742");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01516862, 0.01519785, 0.01524532, 0.01529646, 0.01532168, 0.01534195, 0.01535344", \
"0.01516449, 0.0151941, 0.01524186, 0.01529308, 0.01531821, 0.01533847, 0.01535016", \
"0.01514508, 0.01517489, 0.01522246, 0.0152736, 0.01529908, 0.01531908, 0.01533068", \
"0.01506486, 0.01509461, 0.01514213, 0.0151934, 0.01521876, 0.01523825, 0.01524965", \
"0.01496153, 0.01499118, 0.01503885, 0.0150901, 0.01513601, 0.01513387, 0.0151447", \
"0.01486958, 0.01489933, 0.01494671, 0.01499783, 0.01504158, 0.0150396, 0.01504919", \
"0.01480302, 0.01483278, 0.01488012, 0.01493138, 0.01495659, 0.01497076, 0.01496161");
                }
            }
        }
    }
}
