/* written by piqrit characterize --cell keeper_latch --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_keeper_latch_sensor_burst") {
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
    nom_voltage : 1.2;
    nom_temperature : 25;
    operating_conditions ("sensor_burst") {
        process : 1;
        voltage : 1.2;
        temperature : 25;
    }
    default_operating_conditions : "sensor_burst";
    voltage_map ("VPWR", 1.2);
    voltage_map ("VPB", 1.2);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("pulse_14") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("keeper_latch") {
        area : 10.0096;
        cell_leakage_power : 0.09255557;
        leakage_power () {
            when : "!S&!R&Q";
            value : 0.09255554;
        }
        leakage_power () {
            when : "!S&!R&!Q";
            value : 0.09255556;
        }
        leakage_power () {
            when : "S&!R&Q";
            value : 0.0925556;
        }
        leakage_power () {
            when : "!S&R&!Q";
            value : 0.09255557;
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
            capacitance : 0.001057651;
            rise_capacitance : 0.001161135;
            fall_capacitance : 0.000954168;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_14") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.0895752, 0.1030464, 0.1238144, 0.1574542, 0.2129102, 0.2511993, 0.298437, 0.4260662, 0.6199551, 0.9150231, 1.36915, 2.067495, 3.160207, 4.877911");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-3.455873e-09, -1.242775e-09, -1.858262e-10, 8.81239e-10, 1.343779e-10, 8.835629e-11, 2.170163e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-9.655868e-10, -3.49727e-10, -8.307469e-11, 2.117071e-10, 4.988905e-10, 6.766922e-10, 2.208075e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001057653;
            rise_capacitance : 0.001161138;
            fall_capacitance : 0.0009541684;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_14") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.1132131, 0.1274029, 0.1495828, 0.18285, 0.2361367, 0.2740356, 0.3215973, 0.447404, 0.6433496, 0.9438175, 1.401923, 2.111021, 3.209671, 4.921923");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-3.45571e-09, -1.242662e-09, -1.858029e-10, 8.813039e-10, 1.344118e-10, 8.849393e-11, 2.17394e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("-9.655749e-10, -3.498049e-10, -8.311206e-11, 2.116536e-10, 4.988765e-10, 6.766866e-10, 2.209207e-10");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07458006, 0.0893998, 0.123167, 0.2021859, 0.4016633, 0.9196473, 2.273851", \
"0.0921807, 0.1067591, 0.1403892, 0.2194862, 0.4191323, 0.9371927, 2.29141", \
"0.1396949, 0.1539795, 0.1873443, 0.2664872, 0.4664262, 0.9846914, 2.339046", \
"0.2549998, 0.2698839, 0.3033773, 0.3822971, 0.5823758, 1.101128, 2.455489", \
"0.5148008, 0.5326177, 0.5684642, 0.6482495, 0.8483137, 1.367163, 2.723009", \
"1.120506, 1.146876, 1.189488, 1.270813, 1.470613, 1.989194, 3.346586", \
"2.57847, 2.621182, 2.679454, 2.764819, 2.963587, 3.481409, 4.83742");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02582096, 0.04290377, 0.08546334, 0.1929181, 0.4778544, 1.227911, 3.193265", \
"0.02576444, 0.04283635, 0.08532468, 0.1928488, 0.4781494, 1.227989, 3.193326", \
"0.02576436, 0.042749, 0.08511901, 0.1927329, 0.4783844, 1.229094, 3.193595", \
"0.02945555, 0.04533016, 0.08608208, 0.19274, 0.4783132, 1.230973, 3.196319", \
"0.04217809, 0.05558357, 0.09248773, 0.1954326, 0.4788807, 1.229819, 3.201622", \
"0.07467291, 0.0833168, 0.1089645, 0.2006184, 0.480171, 1.230855, 3.200535", \
"0.1415904, 0.1415381, 0.1460104, 0.2120975, 0.4812744, 1.231801, 3.197119");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004564726, 0.004623058, 0.004683087, 0.004718849, 0.004731328, 0.004734541, 0.004735396", \
"0.004531702, 0.004577566, 0.004633638, 0.004680423, 0.004703634, 0.004711045, 0.004713346", \
"0.00460586, 0.004640853, 0.004691403, 0.004747825, 0.004789993, 0.004810717, 0.004818111", \
"0.005084731, 0.005105599, 0.005143722, 0.005197301, 0.005252225, 0.005290618, 0.005309817", \
"0.006308048, 0.006302995, 0.006317176, 0.00635544, 0.006409077, 0.006461755, 0.006497633", \
"0.009120196, 0.009079356, 0.009057422, 0.009067701, 0.009106566, 0.009159901, 0.009211703", \
"0.01543148, 0.01533854, 0.01526506, 0.01524655, 0.01525581, 0.01529556, 0.01535107");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2832742, 0.2986967, 0.3267861, 0.3783739, 0.4842365, 0.7387173, 1.398301", \
"0.2996538, 0.3150194, 0.3430801, 0.3946855, 0.5005956, 0.755084, 1.414637", \
"0.3451337, 0.3604624, 0.3884797, 0.4400755, 0.545984, 0.8005519, 1.460068", \
"0.461388, 0.4766982, 0.5046759, 0.5562546, 0.66218, 0.9167006, 1.576589", \
"0.7318895, 0.7472234, 0.7752043, 0.8268345, 0.9328503, 1.187505, 1.847485", \
"1.3635, 1.378834, 1.406838, 1.458587, 1.564762, 1.819404, 2.479217", \
"2.870443, 2.885838, 2.913906, 2.965778, 3.07221, 3.327109, 3.987219");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03484429, 0.04457315, 0.06542197, 0.112696, 0.2324889, 0.561073, 1.440151", \
"0.03490348, 0.04457312, 0.065403, 0.1127491, 0.2327519, 0.561299, 1.440301", \
"0.034904, 0.04457347, 0.06540442, 0.112747, 0.2327165, 0.5619395, 1.441267", \
"0.03489453, 0.04457836, 0.06542311, 0.1127563, 0.2327299, 0.5617945, 1.44291", \
"0.03500711, 0.04467708, 0.06555939, 0.1128572, 0.2328055, 0.5621049, 1.443106", \
"0.03514151, 0.04483338, 0.06577072, 0.1130274, 0.2329422, 0.5617475, 1.443207", \
"0.03532423, 0.04506795, 0.06598497, 0.1131874, 0.2329618, 0.5619939, 1.443211");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004560841, 0.00464345, 0.004764863, 0.004885122, 0.004945889, 0.004965635, 0.004971096", \
"0.004531868, 0.004608633, 0.004728844, 0.004848404, 0.004909513, 0.00492982, 0.004935935", \
"0.004614665, 0.004689476, 0.004807347, 0.004924986, 0.004986717, 0.005007644, 0.005014114", \
"0.00510606, 0.005179514, 0.005293896, 0.00540997, 0.005473982, 0.005495438, 0.005501514", \
"0.006347349, 0.00641878, 0.00652765, 0.006642491, 0.006711588, 0.006736533, 0.006743471", \
"0.009180483, 0.009250679, 0.009356439, 0.009467957, 0.009545298, 0.009578295, 0.009588013", \
"0.01550861, 0.015574, 0.0156704, 0.01578413, 0.0158861, 0.01593094, 0.01594829");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2832742, 0.2986967, 0.3267862, 0.3783739, 0.4842365, 0.7387173, 1.398301", \
"0.2996538, 0.31502, 0.3430849, 0.3946855, 0.5005956, 0.755084, 1.414637", \
"0.3451337, 0.3604625, 0.3884895, 0.4400753, 0.5459839, 0.8005519, 1.460068", \
"0.461388, 0.4766982, 0.5046871, 0.556253, 0.6621803, 0.9167005, 1.57659", \
"0.7318895, 0.7472234, 0.7751975, 0.8268312, 0.9328507, 1.187505, 1.847486", \
"1.3635, 1.378834, 1.406853, 1.458589, 1.564783, 1.819403, 2.479217", \
"2.870443, 2.885838, 2.913903, 2.965778, 3.072202, 3.327109, 3.987219");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03484429, 0.04457315, 0.06542198, 0.112696, 0.2324887, 0.561073, 1.440151", \
"0.03490348, 0.04457133, 0.06542111, 0.1127492, 0.2327519, 0.561299, 1.440301", \
"0.034904, 0.04457347, 0.06542309, 0.1127469, 0.2327184, 0.5619395, 1.441267", \
"0.03489452, 0.04457836, 0.06542654, 0.1127495, 0.2327251, 0.5617947, 1.442909", \
"0.03500711, 0.04467708, 0.06556098, 0.1128888, 0.2328019, 0.5621049, 1.443106", \
"0.03514151, 0.04483337, 0.06577313, 0.1130257, 0.2328463, 0.5617472, 1.443207", \
"0.03532423, 0.04506795, 0.06597577, 0.1131859, 0.2328852, 0.5619938, 1.443211");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004560841, 0.00464345, 0.004764863, 0.004885122, 0.004945889, 0.004965635, 0.004971096", \
"0.004531868, 0.004608625, 0.004728844, 0.004848404, 0.004909513, 0.00492982, 0.004935935", \
"0.004614665, 0.004689476, 0.004807342, 0.004924986, 0.004986717, 0.005007644, 0.005014114", \
"0.00510606, 0.005179514, 0.00529392, 0.005409986, 0.005473992, 0.005495439, 0.005501514", \
"0.006347349, 0.00641878, 0.006527656, 0.006642491, 0.006711588, 0.006736533, 0.006743471", \
"0.009180483, 0.009250679, 0.00935641, 0.009467805, 0.0095453, 0.009578295, 0.009588013", \
"0.01550861, 0.015574, 0.01567035, 0.01578412, 0.01588578, 0.01593094, 0.01594829");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07458006, 0.0893998, 0.123167, 0.2021859, 0.4016633, 0.9196473, 2.273851", \
"0.0921807, 0.1067591, 0.1403892, 0.2194862, 0.4191323, 0.9371928, 2.29141", \
"0.1396926, 0.1539795, 0.1873443, 0.2664872, 0.4664262, 0.9846914, 2.339046", \
"0.2549997, 0.2698839, 0.3033773, 0.3822961, 0.5823758, 1.101128, 2.455489", \
"0.5148051, 0.5326177, 0.5684642, 0.6482495, 0.8483137, 1.367164, 2.723009", \
"1.120509, 1.146876, 1.189488, 1.270813, 1.470613, 1.989194, 3.346587", \
"2.578473, 2.621182, 2.679454, 2.764819, 2.963587, 3.481409, 4.836313");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02582096, 0.04290381, 0.08546334, 0.1929181, 0.4778544, 1.227911, 3.193265", \
"0.0257645, 0.04283635, 0.08532468, 0.1928488, 0.4781494, 1.227989, 3.193326", \
"0.02575726, 0.042749, 0.08511901, 0.1927329, 0.4783845, 1.229094, 3.193595", \
"0.02946663, 0.04533016, 0.08608208, 0.1927381, 0.4783134, 1.230973, 3.196319", \
"0.04223812, 0.05558357, 0.09248773, 0.1954326, 0.4788807, 1.229819, 3.201622", \
"0.07469243, 0.08331679, 0.1089645, 0.2006184, 0.480171, 1.230855, 3.200535", \
"0.1416049, 0.1415381, 0.1460104, 0.2120975, 0.4812744, 1.231801, 3.197884");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004564726, 0.004623058, 0.004683087, 0.004718849, 0.004731328, 0.004734541, 0.004735396", \
"0.004531702, 0.004577566, 0.004633638, 0.004680423, 0.004703634, 0.004711046, 0.004713346", \
"0.00460588, 0.004640832, 0.004691383, 0.004747804, 0.004789972, 0.004810696, 0.00481809", \
"0.005084724, 0.005105606, 0.005143729, 0.005197376, 0.005252232, 0.005290625, 0.005309824", \
"0.006308046, 0.006302997, 0.006317178, 0.006355444, 0.006409079, 0.006461757, 0.006497635", \
"0.009120161, 0.009079391, 0.009057457, 0.009067736, 0.009106601, 0.009159936, 0.009211738", \
"0.01543137, 0.01533865, 0.01526516, 0.01524666, 0.01525592, 0.01529567, 0.01535118");
                }
            }
        }
    }
}
