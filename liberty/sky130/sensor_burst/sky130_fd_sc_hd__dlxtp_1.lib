/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_burst") {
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
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.3457, 5.976");
        index_2 ("0.02, 0.3457, 5.976");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.3457, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.01220503;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01228115;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01213833;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01212435;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01227559;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01211177;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01229901;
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
            capacitance : 0.00189238;
            rise_capacitance : 0.001892383;
            fall_capacitance : 0.001892377;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("0.8067761, 0.9716132, 2.539349", \
"0.5963773, 0.7621755, 2.337501", \
"-0.6628781, -0.5652173, 0.6763194");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("0.07509737, 0.2632983, 2.976886", \
"-0.1212475, 0.07235462, 2.790966", \
"-2.978289, -2.790725, -0.07795121");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("-0.7123279, -0.8790859, -2.46686", \
"-0.511175, -0.6817924, -2.270946", \
"1.326244, 1.160061, -0.3924893");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("-0.03233422, -0.2244941, -2.943929", \
"0.1653138, -0.03010477, -2.756948", \
"3.025287, 2.833801, 0.1172104");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.0009961624, 0.0009674789, 0.0009119927, 0.000832628, 0.0007574362, 0.0007002811, 0.0006631861");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003677019, 0.00361249, 0.003541492, 0.003485843, 0.003445729, 0.0034121, 0.003391142");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.00106549, 0.001036831, 0.0009816682, 0.0009028921, 0.0008229314, 0.0007622898, 0.000727373");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003569729, 0.003505219, 0.003435292, 0.003381826, 0.003341256, 0.003310424, 0.00329225");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001830668;
            rise_capacitance : 0.001830664;
            fall_capacitance : 0.001830671;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    values ("0.7116252, 0.7103398, 3.975681");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004791936, 0.004770891, 0.004703203, 0.004570359, 0.004424655, 0.004306455, 0.004212342");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.007901932, 0.00785327, 0.007783803, 0.007707183, 0.007612532, 0.0075045, 0.007423678");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004887576, 0.004867351, 0.004806303, 0.004679057, 0.004542418, 0.004416808, 0.004319845");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.00781225, 0.007762023, 0.007691563, 0.007612599, 0.007502907, 0.007409994, 0.007332797");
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
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.119833, 1.142565, 1.199103, 1.343281, 1.715844, 2.685623, 5.217372", \
"1.136721, 1.159399, 1.215949, 1.360196, 1.73271, 2.702479, 5.234222", \
"1.179133, 1.201815, 1.25836, 1.402627, 1.775201, 2.744977, 5.276662", \
"1.289061, 1.311734, 1.368251, 1.512555, 1.885101, 2.854889, 5.386819", \
"1.519303, 1.541992, 1.598526, 1.742791, 2.115342, 3.085846, 5.617479", \
"1.98129, 2.003984, 2.060467, 2.204757, 2.577241, 3.547542, 6.083029", \
"2.879142, 2.901782, 2.958256, 3.102345, 3.474806, 4.445473, 6.980721");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.6842989, 0.6962369, 0.7208662, 0.7697839, 0.874344, 1.127875, 1.787967", \
"0.700984, 0.7129075, 0.7375234, 0.7864674, 0.8910202, 1.144538, 1.804627", \
"0.7485564, 0.7605081, 0.7851383, 0.8340623, 0.9385945, 1.192619, 1.852289", \
"0.8776534, 0.889592, 0.914221, 0.9631479, 1.067653, 1.321671, 1.981353", \
"1.216941, 1.228869, 1.253491, 1.302424, 1.406887, 1.660874, 2.321053", \
"1.998224, 2.010117, 2.034604, 2.083892, 2.187985, 2.442051, 3.103375", \
"3.628973, 3.640899, 3.665428, 3.714092, 3.817784, 4.071981, 4.733987");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07864222, 0.1058968, 0.1789792, 0.3744123, 0.8890621, 2.238893, 5.770639", \
"0.07878175, 0.1058889, 0.1789857, 0.374753, 0.8891427, 2.238938, 5.770652", \
"0.07878498, 0.10586, 0.1790851, 0.3746558, 0.8897096, 2.23943, 5.77084", \
"0.07878445, 0.1058618, 0.179092, 0.3746576, 0.8896627, 2.240284, 5.771685", \
"0.07879303, 0.1058643, 0.179091, 0.3746031, 0.8896469, 2.241213, 5.774381", \
"0.07881856, 0.1058852, 0.1790576, 0.3747581, 0.8894846, 2.241743, 5.775391", \
"0.07879917, 0.1058746, 0.1790912, 0.3747153, 0.8895508, 2.240041, 5.776626");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0462472, 0.0545014, 0.07356402, 0.1191529, 0.2378188, 0.5662693, 1.445448", \
"0.04637666, 0.0545038, 0.073552, 0.1191546, 0.2380084, 0.5666428, 1.44558", \
"0.04635358, 0.054496, 0.07356358, 0.1192254, 0.2379224, 0.5672022, 1.446441", \
"0.04637639, 0.05448734, 0.07356118, 0.1191532, 0.2379585, 0.5671493, 1.448632", \
"0.04637726, 0.0544918, 0.07357939, 0.1191549, 0.2380029, 0.5671866, 1.448229", \
"0.04639455, 0.05451566, 0.0735983, 0.1191972, 0.2380063, 0.567285, 1.448705", \
"0.04646523, 0.05460052, 0.07362185, 0.1192615, 0.2380452, 0.5670136, 1.446969");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009863207, 0.009885684, 0.009925809, 0.009987239, 0.01007616, 0.01013929, 0.0101865", \
"0.009831646, 0.009854348, 0.009894458, 0.009955823, 0.01004497, 0.01010806, 0.01015522", \
"0.009757578, 0.009780253, 0.009820429, 0.009881905, 0.009970975, 0.0100452, 0.01008122", \
"0.009652426, 0.009675076, 0.009715132, 0.009776752, 0.009865597, 0.009939662, 0.009975663", \
"0.009552088, 0.009574702, 0.009614792, 0.009676218, 0.009764616, 0.009838621, 0.009874546", \
"0.009474813, 0.009497717, 0.009537868, 0.009609513, 0.009686469, 0.009759796, 0.009795663", \
"0.009429354, 0.009451998, 0.009492045, 0.009553569, 0.00963039, 0.009702466, 0.009737532");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01244127, 0.01248398, 0.01255178, 0.01261297, 0.01266363, 0.01266508, 0.01270832", \
"0.01237645, 0.01242008, 0.01248787, 0.01254905, 0.01259954, 0.01260099, 0.01264416", \
"0.01230546, 0.0123491, 0.01241694, 0.01247813, 0.01252816, 0.01255316, 0.0125725", \
"0.01224392, 0.01228766, 0.01235544, 0.01241664, 0.01246556, 0.01249003, 0.01250914", \
"0.01218506, 0.01222857, 0.01229641, 0.01235761, 0.01240439, 0.01242779, 0.01244633", \
"0.01212055, 0.01216406, 0.01223149, 0.01231241, 0.01233619, 0.01235779, 0.01237536", \
"0.01206947, 0.01211215, 0.01217846, 0.01224024, 0.01226548, 0.01228457, 0.01229984");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.023048, 1.045837, 1.102447, 1.246657, 1.619235, 2.589425, 5.12135", \
"1.040423, 1.063225, 1.119839, 1.26409, 1.636658, 2.606834, 5.138755", \
"1.083246, 1.106059, 1.162664, 1.306968, 1.679875, 2.649711, 5.181544", \
"1.195071, 1.217873, 1.274494, 1.418744, 1.791634, 2.761485, 5.293561", \
"1.45106, 1.473849, 1.530471, 1.674743, 2.047579, 3.018393, 5.549439", \
"1.98077, 2.003555, 2.060136, 2.204629, 2.577279, 3.547794, 6.081267", \
"3.052835, 3.07562, 3.132221, 3.276327, 3.648795, 4.619524, 7.153653");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.8120665, 0.8241018, 0.8488704, 0.8979038, 1.002017, 1.255644, 1.915023", \
"0.8291554, 0.8412006, 0.8659726, 0.9150221, 1.019151, 1.272766, 1.932145", \
"0.8728585, 0.8849113, 0.9096861, 0.958742, 1.062929, 1.3165, 1.975943", \
"0.9876429, 0.9996948, 1.024455, 1.073517, 1.177715, 1.431272, 2.09114", \
"1.248013, 1.260058, 1.284827, 1.33388, 1.438058, 1.691677, 2.352308", \
"1.778125, 1.790173, 1.814893, 1.863977, 1.968075, 2.22168, 2.881222", \
"2.843031, 2.855075, 2.879808, 2.928702, 3.032748, 3.286349, 3.945893");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07903367, 0.1062421, 0.179125, 0.3744106, 0.8890563, 2.238894, 5.770638", \
"0.07913128, 0.1062365, 0.1791664, 0.3747696, 0.8892029, 2.238956, 5.770665", \
"0.07913915, 0.1062211, 0.1792496, 0.3747706, 0.8895191, 2.239421, 5.77084", \
"0.07914233, 0.1062689, 0.1791768, 0.3747319, 0.8894791, 2.240274, 5.771557", \
"0.07914689, 0.1062596, 0.1792574, 0.3746033, 0.8894881, 2.24165, 5.774619", \
"0.07916525, 0.1063029, 0.1792861, 0.3746848, 0.8898818, 2.241355, 5.777821", \
"0.0791597, 0.1063247, 0.1792942, 0.3747272, 0.8898549, 2.240366, 5.776441");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04725531, 0.05526756, 0.07408092, 0.1195056, 0.2379336, 0.5662896, 1.445459", \
"0.04733316, 0.05526678, 0.0740849, 0.1195179, 0.2380351, 0.566583, 1.445607", \
"0.0473314, 0.05526802, 0.07408082, 0.1194931, 0.2380729, 0.5672652, 1.446272", \
"0.0473362, 0.05526992, 0.07408214, 0.1194751, 0.2380342, 0.5672661, 1.448422", \
"0.04733936, 0.05527295, 0.07408222, 0.1194659, 0.2380417, 0.5672668, 1.448504", \
"0.0473457, 0.05527588, 0.07408149, 0.1194679, 0.2381396, 0.567352, 1.448241", \
"0.04737941, 0.0553, 0.07409086, 0.119487, 0.2380856, 0.5670236, 1.44825");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01311645, 0.01313849, 0.01317875, 0.01324078, 0.01331854, 0.01339555, 0.01344219", \
"0.01309611, 0.01311888, 0.01315917, 0.01322111, 0.01329899, 0.01337589, 0.01342247", \
"0.01302033, 0.01304313, 0.01308345, 0.01314537, 0.01323553, 0.01330016, 0.0133467", \
"0.01285586, 0.0128786, 0.01291892, 0.01298084, 0.01307052, 0.01313515, 0.01318168", \
"0.01268187, 0.01270458, 0.01274494, 0.01280684, 0.01289555, 0.01297067, 0.01300605", \
"0.01252915, 0.01255191, 0.01259213, 0.01266219, 0.01273997, 0.01281384, 0.01284879", \
"0.01239999, 0.01242258, 0.01246271, 0.01252427, 0.01260127, 0.01267204, 0.0127062");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01371929, 0.01376204, 0.01382943, 0.01388999, 0.0139133, 0.01393749, 0.01397426", \
"0.01369546, 0.01373893, 0.01380626, 0.01386695, 0.01389047, 0.01391434, 0.01395072", \
"0.01362304, 0.01366634, 0.01373385, 0.01379455, 0.0138405, 0.01384149, 0.01387778", \
"0.01349298, 0.01353626, 0.0136035, 0.01366436, 0.01370978, 0.01371071, 0.01374637", \
"0.0133691, 0.01341248, 0.01347983, 0.0135406, 0.01358458, 0.01360502, 0.01362025", \
"0.01326035, 0.01330383, 0.01337112, 0.01344948, 0.01347308, 0.01349203, 0.01350643", \
"0.01315742, 0.01320064, 0.01326794, 0.01332876, 0.01335228, 0.01336825, 0.01338114");
                }
            }
        }
    }
}
