/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_sleep") {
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
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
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
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.008392985;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.00845128;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.008341451;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.008332671;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.008446504;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.008320777;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.008465229;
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
            capacitance : 0.0018115;
            rise_capacitance : 0.001811503;
            fall_capacitance : 0.001811497;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("2.539871, 2.870846, 7.625314", \
"2.063222, 2.391129, 7.154226", \
"-2.026549, -1.74077, 2.472965");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.1273875, 0.4778259, 7.469051", \
"-0.2463574, 0.1137232, 7.096777", \
"-7.434644, -7.08901, -0.1034876");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-2.167606, -2.51726, -7.288419", \
"-1.714136, -2.068752, -6.842736", \
"3.164681, 2.821781, -1.865046");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.01984102, -0.3535986, -7.366674", \
"0.3810616, 0.01303787, -6.991638", \
"7.564262, 7.207494, 0.2100854");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0006726427, 0.0006641831, 0.0006447747, 0.0006083022, 0.0005614454, 0.0005186632, 0.0004839152");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.002483054, 0.002453991, 0.00241443, 0.00237778, 0.002349618, 0.002323491, 0.002302471");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.0007193965, 0.0007110365, 0.0006919137, 0.000656308, 0.0006059183, 0.0005602792, 0.0005232303");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.002409776, 0.002380719, 0.002341344, 0.002306082, 0.002277039, 0.002253298, 0.002233471");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001749789;
            rise_capacitance : 0.001749785;
            fall_capacitance : 0.001749792;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    values ("2.245485, 2.09832, 11.11154");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.003312913, 0.00330735, 0.00328409, 0.003218917, 0.003130316, 0.003048577, 0.002974945");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.005372903, 0.005352511, 0.005318572, 0.005278054, 0.005239476, 0.00516798, 0.005105198");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.003396242, 0.003390263, 0.00336909, 0.003306943, 0.003217967, 0.003137575, 0.003057254");
                }
                fall_power ("energy_7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    values ("0.005315193, 0.00529431, 0.005260218, 0.005219273, 0.005183018, 0.005109655, 0.005060584");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.09601565;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.398419, 3.470465, 3.65521, 4.131719, 5.369704, 8.600894, 17.03941", \
"3.430172, 3.502424, 3.68714, 4.16364, 5.401657, 8.632885, 17.07139", \
"3.511614, 3.583925, 3.768917, 4.245337, 5.483209, 8.714482, 17.15288", \
"3.73972, 3.812011, 3.996954, 4.473233, 5.711754, 8.942489, 17.38101", \
"4.323461, 4.395689, 4.580718, 5.057114, 6.295474, 9.527939, 17.96566", \
"5.638871, 5.711087, 5.896092, 6.372282, 7.610804, 10.84344, 19.28391", \
"8.534411, 8.606601, 8.791489, 9.267711, 10.50566, 13.73755, 22.17652");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.984937, 2.014749, 2.073446, 2.183695, 2.399458, 2.904666, 4.207264", \
"2.013811, 2.04376, 2.102495, 2.213049, 2.428884, 2.934025, 4.236585", \
"2.100139, 2.130054, 2.188847, 2.299293, 2.515134, 3.020378, 4.322889", \
"2.34728, 2.3772, 2.435984, 2.546368, 2.762171, 3.267462, 4.570676", \
"3.030839, 3.060703, 3.120706, 3.229751, 3.445558, 3.950673, 5.257396", \
"4.896509, 4.926401, 4.985094, 5.094028, 5.310873, 5.814804, 7.12135", \
"9.409524, 9.43934, 9.497903, 9.607687, 9.822985, 10.32852, 11.6313");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2552464, 0.349761, 0.6014398, 1.26707, 3.015131, 7.59713, 19.5812", \
"0.2554639, 0.3499574, 0.6016643, 1.267173, 3.015162, 7.597137, 19.5812", \
"0.2553974, 0.3499486, 0.6015299, 1.267369, 3.015422, 7.59718, 19.58121", \
"0.2555463, 0.3499474, 0.6015377, 1.267431, 3.015273, 7.597163, 19.58147", \
"0.2554485, 0.3499528, 0.6016484, 1.267363, 3.015751, 7.599041, 19.58099", \
"0.2555523, 0.3499312, 0.6015363, 1.267447, 3.015567, 7.598505, 19.58246", \
"0.2555623, 0.3499493, 0.6016066, 1.267072, 3.01603, 7.598726, 19.58405");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1349215, 0.1521589, 0.1899466, 0.2774826, 0.5068505, 1.156051, 2.920391", \
"0.1353003, 0.152423, 0.1900394, 0.2780867, 0.5074524, 1.156211, 2.920453", \
"0.1352352, 0.1524183, 0.1902045, 0.2780868, 0.5073077, 1.157016, 2.921224", \
"0.1352371, 0.1524273, 0.1901995, 0.2780167, 0.5074267, 1.157567, 2.924079", \
"0.1353245, 0.1524108, 0.190187, 0.2781336, 0.5074438, 1.157455, 2.925507", \
"0.1352359, 0.152418, 0.1902219, 0.2778776, 0.5073895, 1.157458, 2.925173", \
"0.1354301, 0.1524537, 0.1902469, 0.2780519, 0.5074679, 1.157201, 2.924939");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.006635367, 0.006647489, 0.006668741, 0.006710606, 0.006750683, 0.006800153, 0.006831954", \
"0.00662621, 0.006638572, 0.006659784, 0.006701712, 0.006741951, 0.006791466, 0.006823171", \
"0.006597557, 0.006609987, 0.006631126, 0.006673119, 0.006713294, 0.006762881, 0.006794515", \
"0.006544437, 0.006556832, 0.006577943, 0.006619863, 0.006660036, 0.006709532, 0.006741191", \
"0.006482348, 0.006494565, 0.006525872, 0.006557282, 0.006597417, 0.006646859, 0.006678429", \
"0.006436432, 0.006448788, 0.006469905, 0.006501112, 0.006550068, 0.006590307, 0.006621712", \
"0.006390323, 0.006402604, 0.006423773, 0.006463208, 0.006503362, 0.006551549, 0.006574417");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008357983, 0.008380914, 0.008417427, 0.008472141, 0.008479843, 0.0084936, 0.008505686", \
"0.008328326, 0.008351774, 0.008388319, 0.008443051, 0.008450848, 0.00846459, 0.008476664", \
"0.008289769, 0.008313229, 0.008349809, 0.008404157, 0.008411985, 0.008425597, 0.008437594", \
"0.008253521, 0.008276947, 0.008313519, 0.00836703, 0.008374853, 0.008388078, 0.008399937", \
"0.008219417, 0.008242787, 0.008298557, 0.008331027, 0.008338803, 0.008351205, 0.008362628", \
"0.00820112, 0.008224513, 0.008260952, 0.008293215, 0.008317446, 0.008311593, 0.008322173", \
"0.008151254, 0.008174372, 0.008210319, 0.008256216, 0.008264506, 0.00827328, 0.008267793");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.098193, 3.170322, 3.355082, 3.831648, 5.07104, 8.303143, 16.74204", \
"3.13118, 3.20355, 3.388302, 3.864921, 5.104302, 8.336373, 16.77523", \
"3.214954, 3.28735, 3.472266, 3.948702, 5.188165, 8.420098, 16.85892", \
"3.43867, 3.511059, 3.695949, 4.173662, 5.412124, 8.644016, 17.0824", \
"4.047745, 4.120107, 4.304993, 4.782654, 6.021127, 9.253132, 17.69246", \
"5.475634, 5.547995, 5.732832, 6.209301, 7.447857, 10.681, 19.12123", \
"8.701888, 8.774204, 8.958931, 9.435755, 10.67389, 13.90469, 22.34537");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("2.282439, 2.312329, 2.371564, 2.480718, 2.697048, 3.201338, 4.503063", \
"2.313921, 2.344257, 2.403506, 2.51294, 2.729336, 3.233537, 4.535239", \
"2.398989, 2.429315, 2.488594, 2.597989, 2.814395, 3.318644, 4.620327", \
"2.629933, 2.660233, 2.719505, 2.829318, 3.045317, 3.549628, 4.852095", \
"3.251084, 3.28135, 3.340699, 3.450386, 3.666403, 4.170661, 5.472909", \
"4.695926, 4.726319, 4.785671, 4.895024, 5.110968, 5.615177, 6.920732", \
"7.933764, 7.964042, 8.023336, 8.132624, 8.348557, 8.85248, 10.1542");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2562892, 0.3504751, 0.6016044, 1.267055, 3.015124, 7.597128, 19.5812", \
"0.2565507, 0.350581, 0.6017548, 1.267146, 3.015169, 7.597139, 19.5812", \
"0.2564938, 0.3506557, 0.6018502, 1.267404, 3.015428, 7.597177, 19.58122", \
"0.2565458, 0.3506445, 0.6018775, 1.267292, 3.015776, 7.597832, 19.58132", \
"0.2564466, 0.350664, 0.601891, 1.267358, 3.015814, 7.597166, 19.58006", \
"0.2566043, 0.3506228, 0.6019154, 1.267435, 3.015807, 7.597993, 19.58043", \
"0.256689, 0.3507888, 0.6019229, 1.26741, 3.015653, 7.598355, 19.58392");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1384179, 0.15493, 0.1916957, 0.2785129, 0.5073091, 1.156127, 2.920386", \
"0.1387097, 0.1549641, 0.1917909, 0.279112, 0.5078134, 1.156366, 2.920466", \
"0.1387013, 0.1549787, 0.1918729, 0.2791193, 0.5077739, 1.157646, 2.921348", \
"0.1387334, 0.1549641, 0.1918425, 0.2789452, 0.507844, 1.157646, 2.923807", \
"0.1387495, 0.1549962, 0.1918912, 0.2791451, 0.5078454, 1.157229, 2.92487", \
"0.1389352, 0.1551312, 0.1919932, 0.2789511, 0.5078427, 1.157507, 2.924885", \
"0.1389759, 0.155196, 0.1920126, 0.2790275, 0.5077052, 1.157149, 2.92342");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008964763, 0.00897613, 0.008997495, 0.009028979, 0.009080388, 0.009131389, 0.009164477", \
"0.008959099, 0.008971516, 0.008992895, 0.009024535, 0.009076038, 0.009127095, 0.009160035", \
"0.008932848, 0.008945279, 0.008966654, 0.008998189, 0.009049681, 0.00910074, 0.009133679", \
"0.008849283, 0.008861732, 0.00888311, 0.008925041, 0.00896592, 0.009016857, 0.009049761", \
"0.008744544, 0.008756849, 0.008778044, 0.008819267, 0.008860176, 0.008910813, 0.008943651", \
"0.008651046, 0.008663472, 0.008684789, 0.008716318, 0.00875679, 0.008806713, 0.00883906", \
"0.008557173, 0.008569412, 0.008590631, 0.008628351, 0.00866893, 0.008709994, 0.008741202");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009350242, 0.009372105, 0.009408169, 0.009440321, 0.009467173, 0.009478113, 0.009487355", \
"0.009341881, 0.009365188, 0.009401394, 0.009433552, 0.009460368, 0.009471348, 0.009480652", \
"0.009315068, 0.009338342, 0.009374673, 0.009406628, 0.009433372, 0.009444164, 0.009453339", \
"0.009245963, 0.009269185, 0.009305418, 0.009355706, 0.009363634, 0.009374177, 0.009383321", \
"0.009176632, 0.009199879, 0.009235952, 0.009285197, 0.009293078, 0.009303086, 0.009312024", \
"0.009129489, 0.009152974, 0.009189074, 0.009221154, 0.009228798, 0.009237876, 0.009246159", \
"0.009053705, 0.009076838, 0.009113093, 0.009157237, 0.009165125, 0.009159245, 0.009166373");
                }
            }
        }
    }
}
