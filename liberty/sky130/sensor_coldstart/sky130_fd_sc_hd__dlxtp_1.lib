/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_coldstart --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_coldstart") {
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
    nom_voltage : 1.1;
    nom_temperature : -40;
    operating_conditions ("sensor_coldstart") {
        process : 1;
        voltage : 1.1;
        temperature : -40;
    }
    default_operating_conditions : "sensor_coldstart";
    voltage_map ("VPWR", 1.1);
    voltage_map ("VPB", 1.1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_9x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 1.612, 86.55");
        index_2 ("0.03, 1.612, 86.55");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 1.612, 86.55");
    }
    power_lut_template ("energy_9") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.009604586;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.009699809;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.009514618;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.00950584;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.009705049;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.009505435;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.009696764;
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
            capacitance : 0.001739447;
            rise_capacitance : 0.001739449;
            fall_capacitance : 0.001739446;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("8.799071, 9.717199, 43.16487", \
"7.006378, 7.934242, 41.47649", \
"-37.30785, -36.42655, -5.066188");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-0.06026656, 1.060263, 60.85291", \
"-1.148023, -0.0812184, 59.75596", \
"-61.88543, -60.84961, -1.165903");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-7.248138, -8.198445, -41.80237", \
"-5.623814, -6.572897, -40.09598", \
"41.48491, 40.53947, 7.414425");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("0.4543455, -0.6491196, -60.44279", \
"1.553292, 0.4807336, -59.3407", \
"62.36692, 61.27283, 1.51178");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0007744272, 0.0007729548, 0.0007691414, 0.0007597048, 0.0007398326, 0.0007080358, 0.0006727694, 0.0006409894, 0.0006121879");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002919677, 0.00289301, 0.002853948, 0.002815742, 0.002785199, 0.002760766, 0.002736872, 0.002717012, 0.002697658");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0008109909, 0.0008095558, 0.0008058254, 0.0007967554, 0.0007776744, 0.0007480803, 0.0007103023, 0.0006764722, 0.0006424442");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002855087, 0.002828439, 0.002789584, 0.002752777, 0.002723627, 0.002699797, 0.002678117, 0.002659115, 0.002641224");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001677731;
            rise_capacitance : 0.00167773;
            fall_capacitance : 0.001677732;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 1.612, 86.55");
                    values ("7.668213, 6.808613, 72.46216");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.003940116, 0.003939216, 0.003928208, 0.003886042, 0.003831248, 0.003763109, 0.003696015, 0.003629121, 0.003566164");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006359627, 0.006341373, 0.006308144, 0.006269261, 0.006235844, 0.006213498, 0.006163743, 0.006109239, 0.006064059");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.004069915, 0.004068078, 0.004057458, 0.004016339, 0.003961775, 0.003892074, 0.003825952, 0.003757501, 0.003691932");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006286228, 0.006267341, 0.006233621, 0.006195015, 0.006161937, 0.006143881, 0.006091288, 0.006041236, 0.006002518");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("11.42547, 11.6794, 12.33638, 14.0454, 18.50238, 30.15589, 60.6053", \
"11.46141, 11.71429, 12.37121, 14.08029, 18.53718, 30.19072, 60.64006", \
"11.53855, 11.79096, 12.44818, 14.15704, 18.61407, 30.26761, 60.71706", \
"11.75144, 12.00428, 12.66116, 14.37007, 18.82743, 30.48077, 60.93016", \
"12.37916, 12.63237, 13.28931, 14.99819, 19.45495, 31.10876, 61.55807", \
"13.92478, 14.17738, 14.8347, 16.54342, 21.00091, 32.65431, 63.10325", \
"17.60213, 17.85513, 18.51218, 20.22114, 24.67848, 36.33181, 66.78118", \
"26.22478, 26.47819, 27.13458, 28.84375, 33.30002, 44.95331, 75.40314", \
"46.02567, 46.2788, 46.93613, 48.64468, 53.10248, 64.75617, 95.20366");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("5.956895, 6.023185, 6.146992, 6.353077, 6.667588, 7.198188, 8.368729", \
"5.978755, 6.044883, 6.168936, 6.374942, 6.689457, 7.220341, 8.390847", \
"6.05835, 6.124579, 6.248409, 6.45424, 6.769337, 7.301555, 8.471648", \
"6.31427, 6.380624, 6.504295, 6.710557, 7.025745, 7.55732, 8.727327", \
"7.051078, 7.117167, 7.241021, 7.446991, 7.762087, 8.293969, 9.463915", \
"9.08502, 9.151326, 9.274945, 9.478269, 9.793018, 10.32465, 11.49714", \
"14.61729, 14.6835, 14.80674, 15.00984, 15.32693, 15.85587, 17.02789", \
"29.62543, 29.69159, 29.81489, 30.01902, 30.33392, 30.86474, 32.03395", \
"67.32551, 67.39157, 67.51509, 67.71745, 68.03194, 68.55881, 69.72669");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9127793, 1.263369, 2.188214, 4.618958, 10.99765, 27.7123, 71.4239", \
"0.9128713, 1.263402, 2.188234, 4.618972, 10.99764, 27.71228, 71.42389", \
"0.9130382, 1.2639, 2.188363, 4.618934, 10.9976, 27.71225, 71.42386", \
"0.9127911, 1.264195, 2.188516, 4.619303, 10.99768, 27.71211, 71.42378", \
"0.9130175, 1.264125, 2.18807, 4.618725, 10.99745, 27.71112, 71.423", \
"0.9127446, 1.264244, 2.187946, 4.619315, 10.99791, 27.71118, 71.42343", \
"0.9138783, 1.264235, 2.187918, 4.619463, 10.99791, 27.71112, 71.42343", \
"0.9128966, 1.263804, 2.188776, 4.619149, 10.99717, 27.71204, 71.42288", \
"0.9139248, 1.263912, 2.188, 4.619347, 10.99789, 27.71148, 71.42333");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3638295, 0.3921489, 0.4453124, 0.5388835, 0.713982, 1.168651, 2.612842", \
"0.3649808, 0.392953, 0.4462517, 0.5398621, 0.7150715, 1.169534, 2.613", \
"0.3651492, 0.3931657, 0.446234, 0.540934, 0.7163317, 1.172083, 2.613957", \
"0.3649913, 0.393225, 0.4462379, 0.5408162, 0.7167551, 1.171848, 2.61574", \
"0.3649388, 0.3930993, 0.4464208, 0.5408408, 0.7167565, 1.172042, 2.615429", \
"0.3649303, 0.3932114, 0.4463075, 0.5407579, 0.7167748, 1.172092, 2.615649", \
"0.3650033, 0.3932103, 0.4463463, 0.5408427, 0.716736, 1.171717, 2.615788", \
"0.3650342, 0.3932026, 0.4462811, 0.5409195, 0.7167909, 1.171874, 2.615783", \
"0.3651858, 0.3932282, 0.446365, 0.540907, 0.7163181, 1.1721, 2.615155");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.007720032, 0.007729526, 0.007746415, 0.007782051, 0.007816447, 0.007870104, 0.007928118", \
"0.007719128, 0.007728923, 0.00774585, 0.007781547, 0.007815924, 0.00786962, 0.007927673", \
"0.007708224, 0.00771798, 0.007734907, 0.007770624, 0.007805103, 0.007858881, 0.007917103", \
"0.007681495, 0.007691185, 0.007708066, 0.007743594, 0.007778115, 0.007831844, 0.007890056", \
"0.00764511, 0.007654837, 0.007671653, 0.007707121, 0.007741589, 0.007795346, 0.007853569", \
"0.007610049, 0.007619728, 0.007636619, 0.00766168, 0.007696165, 0.007749772, 0.007816107", \
"0.007563982, 0.007573686, 0.007590489, 0.007615595, 0.007658762, 0.007702986, 0.007769075", \
"0.007522718, 0.00753244, 0.007549316, 0.007582475, 0.007616846, 0.007669353, 0.00772637", \
"0.007500637, 0.007510356, 0.007527197, 0.007552288, 0.007586709, 0.007631285, 0.007688058");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009694292, 0.009711523, 0.009740719, 0.009792869, 0.009800054, 0.009808059, 0.009814834", \
"0.00966666, 0.009684015, 0.009713197, 0.009765508, 0.009772693, 0.009780761, 0.009787477", \
"0.009627278, 0.009644628, 0.009673955, 0.00972619, 0.009733453, 0.0097415, 0.00974833", \
"0.009590139, 0.009607523, 0.00963684, 0.009688772, 0.009696053, 0.009703953, 0.009710562", \
"0.009560982, 0.009578301, 0.009607619, 0.009658822, 0.009666167, 0.009673689, 0.009680255", \
"0.00955377, 0.009571109, 0.009600352, 0.009631276, 0.009638586, 0.009645345, 0.009666818", \
"0.009523857, 0.009541181, 0.009570453, 0.009601252, 0.009624772, 0.00961339, 0.009633532", \
"0.00949227, 0.009509584, 0.009538806, 0.009583471, 0.009590685, 0.009593801, 0.009596809", \
"0.009462905, 0.009479943, 0.009508323, 0.009538918, 0.009548051, 0.009537559, 0.009538625");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("10.28389, 10.53624, 11.19325, 12.90823, 17.36533, 29.02254, 59.47464", \
"10.32658, 10.57942, 11.23644, 12.95142, 17.40849, 29.06574, 59.51784", \
"10.4141, 10.66726, 11.32387, 13.03884, 17.49586, 29.15297, 59.60505", \
"10.62408, 10.87732, 11.53434, 13.24857, 17.70555, 29.362, 59.81394", \
"11.24498, 11.49817, 12.15518, 13.86918, 18.32582, 29.98257, 60.43391", \
"12.84438, 13.09716, 13.75415, 15.46808, 19.92539, 31.58126, 62.03309", \
"16.72608, 16.97931, 17.63596, 19.34554, 23.80556, 35.45871, 65.91124", \
"25.96856, 26.22188, 26.87851, 28.59104, 33.04798, 44.70345, 75.15552", \
"47.66342, 47.91653, 48.57342, 50.28271, 54.73994, 66.3954, 96.84662");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.779694, 6.84744, 6.976976, 7.187499, 7.505672, 8.035785, 9.204501", \
"6.812641, 6.880903, 7.01023, 7.220616, 7.538873, 8.069283, 9.237983", \
"6.898584, 6.966901, 7.096191, 7.306535, 7.6252, 8.156763, 9.324882", \
"7.125665, 7.193909, 7.323341, 7.533461, 7.852236, 8.383896, 9.551966", \
"7.779199, 7.847501, 7.976868, 8.187052, 8.505859, 9.037449, 10.20565", \
"9.421937, 9.490268, 9.619627, 9.829789, 10.1488, 10.68009, 11.84812", \
"13.36026, 13.42851, 13.55804, 13.76801, 14.08718, 14.61816, 15.78617", \
"22.68604, 22.75439, 22.88373, 23.09395, 23.41247, 23.94403, 25.11182", \
"44.51385, 44.58227, 44.71186, 44.92242, 45.24118, 45.77166, 46.93849");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9141039, 1.263766, 2.188097, 4.618892, 10.99764, 27.7123, 71.4239", \
"0.9141591, 1.263827, 2.188113, 4.6189, 10.99763, 27.71228, 71.42389", \
"0.9150626, 1.263828, 2.188067, 4.61885, 10.99758, 27.71225, 71.42388", \
"0.9145334, 1.263725, 2.188355, 4.619409, 10.99737, 27.71206, 71.42378", \
"0.9146538, 1.264717, 2.188705, 4.619432, 10.99723, 27.71125, 71.42332", \
"0.9149659, 1.264671, 2.188683, 4.619723, 10.99777, 27.71208, 71.42372", \
"0.9148485, 1.264791, 2.188535, 4.619503, 10.99768, 27.71208, 71.42354", \
"0.9152206, 1.264244, 2.188099, 4.619139, 10.99773, 27.71206, 71.42132", \
"0.9154141, 1.264351, 2.188545, 4.618926, 10.99768, 27.71224, 71.42291");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3721232, 0.4040873, 0.4611809, 0.5540228, 0.7215982, 1.171464, 2.613249", \
"0.3730582, 0.4045704, 0.4618282, 0.5546597, 0.7226175, 1.172292, 2.613398", \
"0.3728602, 0.4049024, 0.4624437, 0.5547748, 0.7236946, 1.174428, 2.614345", \
"0.3732338, 0.4046032, 0.4624354, 0.5548822, 0.7236419, 1.174405, 2.616203", \
"0.3732527, 0.4047832, 0.462407, 0.5548717, 0.7236807, 1.174577, 2.616118", \
"0.3733066, 0.405094, 0.4625097, 0.5549912, 0.7236438, 1.174513, 2.616229", \
"0.3732934, 0.4051291, 0.4631865, 0.5550454, 0.7239775, 1.174537, 2.616192", \
"0.3735937, 0.4052244, 0.4632624, 0.5555827, 0.7240238, 1.174666, 2.616207", \
"0.3738344, 0.4057123, 0.4637691, 0.5557751, 0.724178, 1.175208, 2.616077");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01062925, 0.01063768, 0.01065464, 0.01069048, 0.01072513, 0.01077981, 0.01083973", \
"0.01063004, 0.01063989, 0.01065689, 0.01069278, 0.01072738, 0.01078217, 0.01084204", \
"0.01061795, 0.01062775, 0.01064474, 0.01068069, 0.0107154, 0.01077017, 0.01083039", \
"0.01056085, 0.01057059, 0.01058762, 0.01062354, 0.01065827, 0.01071304, 0.01077324", \
"0.01048395, 0.01049374, 0.01051069, 0.01054643, 0.01058116, 0.01063592, 0.01069602", \
"0.01040102, 0.01041065, 0.01042766, 0.0104626, 0.0104974, 0.01055188, 0.01061192", \
"0.01032486, 0.01033469, 0.01035161, 0.01037695, 0.01041976, 0.01046472, 0.01052436", \
"0.01024547, 0.01025532, 0.01027228, 0.010304, 0.01033861, 0.01039121, 0.01044961", \
"0.01017117, 0.01018092, 0.0101978, 0.01022299, 0.0102573, 0.01030734, 0.01036447");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01094133, 0.01095761, 0.01098653, 0.01103568, 0.01104341, 0.01104913, 0.01105334", \
"0.01093877, 0.01095601, 0.0109849, 0.01103396, 0.01104167, 0.01104732, 0.01105157", \
"0.01092475, 0.01094207, 0.01097104, 0.01102005, 0.01102793, 0.01103345, 0.0110378", \
"0.01087599, 0.01089315, 0.01092227, 0.01097097, 0.01097888, 0.01098447, 0.01098853", \
"0.01082394, 0.01084107, 0.01087015, 0.01091837, 0.01092633, 0.01093157, 0.01093558", \
"0.01078191, 0.01079908, 0.01082805, 0.01087523, 0.01088302, 0.01088768, 0.01089134", \
"0.01075773, 0.01077478, 0.01080395, 0.01083457, 0.01085667, 0.01084525, 0.01084839", \
"0.01070136, 0.01071859, 0.01074764, 0.01079014, 0.01079792, 0.01079929, 0.01080026", \
"0.01062161, 0.01063878, 0.01066764, 0.01069799, 0.01070555, 0.01070427, 0.01070407");
                }
            }
        }
    }
}
