/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_burst --spec corners/sky130.toml --leave-out sky130_fd_sc_hd__dlxtp_1/sensor_burst/hold --leave-out sky130_fd_sc_hd__dlxtp_1/sensor_burst/setup from piqrit's own ngspice runs; do not edit */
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
    lu_table_template ("pulse_14") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.01220502;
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
            value : 0.01212429;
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
                    values ("0.00106549, 0.001036831, 0.0009816682, 0.0009028921, 0.0008229314, 0.0007622898, 0.0007273729");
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
                rise_constraint ("pulse_14") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.7116252, 0.7094592, 0.7039193, 0.6958458, 0.6916354, 0.6837842, 0.6828979, 0.7103398, 0.8188086, 1.049397, 1.434695, 2.002205, 2.82495, 3.975681");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004791936, 0.004770891, 0.004703203, 0.004570359, 0.004424655, 0.004306455, 0.004212341");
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
"1.179129, 1.201804, 1.25836, 1.402627, 1.775201, 2.744977, 5.276662", \
"1.289061, 1.311732, 1.368256, 1.512497, 1.885101, 2.854889, 5.386819", \
"1.519302, 1.541986, 1.598526, 1.742791, 2.115351, 3.085696, 5.617479", \
"1.98129, 2.003978, 2.060463, 2.204756, 2.577242, 3.547515, 6.083034", \
"2.879129, 2.901774, 2.958278, 3.102419, 3.474857, 4.445471, 6.979308");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.6842989, 0.6962369, 0.7208604, 0.7697838, 0.8743377, 1.127874, 1.787968", \
"0.7009861, 0.7129076, 0.7375234, 0.7864709, 0.8910134, 1.144539, 1.804623", \
"0.7485644, 0.7605069, 0.7851274, 0.834064, 0.9385961, 1.192608, 1.852328", \
"0.8776658, 0.8895809, 0.9142163, 0.9631431, 1.067654, 1.321671, 1.981354", \
"1.216941, 1.228854, 1.253491, 1.302427, 1.406881, 1.66087, 2.322263", \
"1.998227, 2.010118, 2.034605, 2.083882, 2.187985, 2.442048, 3.10338", \
"3.628967, 3.640893, 3.665421, 3.714096, 3.81776, 4.07196, 4.732006");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07864222, 0.1058969, 0.1789792, 0.3744123, 0.8890621, 2.238893, 5.770639", \
"0.07878173, 0.105889, 0.1789859, 0.3747528, 0.8891426, 2.238938, 5.770652", \
"0.07879267, 0.105895, 0.1790851, 0.3746541, 0.8897095, 2.23943, 5.77084", \
"0.07879311, 0.1059021, 0.1790995, 0.3747059, 0.8896598, 2.240283, 5.771685", \
"0.0787938, 0.1059101, 0.179091, 0.3746046, 0.8896999, 2.241395, 5.774381", \
"0.0788134, 0.1059313, 0.1790603, 0.3747612, 0.8894975, 2.24174, 5.775407", \
"0.07879409, 0.1059263, 0.1790775, 0.3747265, 0.8898605, 2.239942, 5.776753");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0462472, 0.05450158, 0.07357413, 0.1191536, 0.2378155, 0.5662639, 1.445454", \
"0.04637921, 0.0545075, 0.073552, 0.1191455, 0.2379226, 0.5666433, 1.445567", \
"0.04635263, 0.05449521, 0.07357151, 0.1191684, 0.2379256, 0.5672424, 1.446221", \
"0.04637781, 0.05450437, 0.07355738, 0.1191873, 0.2380175, 0.567146, 1.448632", \
"0.04637815, 0.05448076, 0.07356827, 0.1191951, 0.2380185, 0.5671872, 1.44878", \
"0.04639939, 0.05451653, 0.07359644, 0.119189, 0.2380087, 0.5672918, 1.448707", \
"0.04645938, 0.05460769, 0.07367032, 0.1192622, 0.2380343, 0.5672545, 1.447454");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009863207, 0.009885684, 0.009925809, 0.009987239, 0.01007616, 0.01013929, 0.0101865", \
"0.009831646, 0.009854348, 0.009894458, 0.009955823, 0.01004497, 0.01010806, 0.01015522", \
"0.009757553, 0.009780207, 0.009820429, 0.009881902, 0.009970975, 0.0100452, 0.01008122", \
"0.009652425, 0.009675079, 0.009715134, 0.009776635, 0.009865597, 0.009939662, 0.009975663", \
"0.009552069, 0.009574711, 0.009614792, 0.009676218, 0.009764634, 0.00983862, 0.009874546", \
"0.009474796, 0.00949767, 0.009537818, 0.009609531, 0.009686532, 0.00975977, 0.009795659", \
"0.009429336, 0.009451991, 0.009491996, 0.00955357, 0.009630363, 0.009702467, 0.009737523");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01244127, 0.01248398, 0.0125518, 0.01261297, 0.01266362, 0.01266508, 0.01270832", \
"0.01237645, 0.01242008, 0.01248787, 0.0125491, 0.01259957, 0.01260099, 0.01264415", \
"0.01230555, 0.01234916, 0.01241698, 0.01247815, 0.01252816, 0.01255315, 0.01257249", \
"0.01224403, 0.01228757, 0.01235543, 0.01241663, 0.01246555, 0.01249003, 0.01250914", \
"0.01218504, 0.01222858, 0.01229642, 0.01235763, 0.01240438, 0.01242781, 0.01244632", \
"0.0121205, 0.01216406, 0.0122315, 0.01231241, 0.01233619, 0.0123578, 0.01237541", \
"0.01206949, 0.01211212, 0.01217859, 0.0122402, 0.0122655, 0.01228457, 0.01229981");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.023048, 1.045837, 1.102449, 1.246658, 1.619235, 2.58943, 5.12135", \
"1.040422, 1.063222, 1.119841, 1.26409, 1.636658, 2.606834, 5.138755", \
"1.083251, 1.106063, 1.162661, 1.306968, 1.679875, 2.649711, 5.181544", \
"1.195067, 1.217867, 1.274481, 1.418778, 1.791699, 2.761812, 5.293562", \
"1.451024, 1.473846, 1.530469, 1.674677, 2.047613, 3.018393, 5.549439", \
"1.980774, 2.003557, 2.060139, 2.204617, 2.577255, 3.547826, 6.081686", \
"3.052841, 3.075623, 3.132222, 3.276295, 3.648789, 4.619468, 7.152283");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.8120668, 0.8240875, 0.8488706, 0.8979137, 1.002017, 1.255638, 1.915027", \
"0.8291541, 0.8412046, 0.8659971, 0.915022, 1.019131, 1.272775, 1.932151", \
"0.8728511, 0.8849193, 0.9096815, 0.958737, 1.062927, 1.316493, 1.975955", \
"0.9876364, 0.9996904, 1.024463, 1.073517, 1.177711, 1.431269, 2.091151", \
"1.247982, 1.260065, 1.28483, 1.333884, 1.438047, 1.691651, 2.353074", \
"1.778126, 1.790171, 1.814891, 1.863968, 1.968084, 2.221696, 2.881335", \
"2.843036, 2.855078, 2.8798, 2.928681, 3.032751, 3.286317, 3.945919");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07903367, 0.1062421, 0.1791294, 0.3744083, 0.8890563, 2.238893, 5.770638", \
"0.07914212, 0.1062326, 0.1792544, 0.3747695, 0.8892029, 2.238959, 5.770664", \
"0.07914485, 0.1062107, 0.1792473, 0.3747716, 0.8895191, 2.239421, 5.77084", \
"0.07914084, 0.1062774, 0.1791841, 0.3747699, 0.8897762, 2.240606, 5.77155", \
"0.07914652, 0.1062567, 0.1792634, 0.374661, 0.8895078, 2.24165, 5.774619", \
"0.07918638, 0.1062594, 0.1792871, 0.374686, 0.8897773, 2.241324, 5.776831", \
"0.07917311, 0.1063245, 0.1792986, 0.374735, 0.8898444, 2.24068, 5.777215");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04725545, 0.05526306, 0.07408092, 0.119469, 0.2379339, 0.5662897, 1.445458", \
"0.04733045, 0.05526595, 0.07408352, 0.1195179, 0.2380588, 0.5665841, 1.445607", \
"0.04733339, 0.05526803, 0.07407827, 0.1195179, 0.2381284, 0.5672649, 1.446264", \
"0.04733593, 0.05527135, 0.07408484, 0.1194908, 0.2380342, 0.5672662, 1.448421", \
"0.04734185, 0.05527443, 0.07408586, 0.1195064, 0.238134, 0.5673466, 1.448934", \
"0.04734518, 0.05527596, 0.07407146, 0.1195074, 0.2380092, 0.5672864, 1.448243", \
"0.04737977, 0.0553004, 0.07410996, 0.1194893, 0.2381108, 0.5673188, 1.44825");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01311645, 0.01313849, 0.01317877, 0.01324078, 0.01331854, 0.01339557, 0.01344219", \
"0.01309614, 0.01311888, 0.01315919, 0.01322111, 0.01329899, 0.01337589, 0.01342247", \
"0.01302034, 0.01304322, 0.01308341, 0.01314536, 0.01323553, 0.01330016, 0.0133467", \
"0.01285583, 0.01287852, 0.01291886, 0.01298083, 0.01307052, 0.01313518, 0.01318169", \
"0.01268179, 0.01270458, 0.01274482, 0.01280681, 0.01289549, 0.01297067, 0.01300605", \
"0.01252918, 0.01255179, 0.01259214, 0.01266216, 0.01273996, 0.01281392, 0.01284878", \
"0.0124, 0.01242259, 0.01246274, 0.01252419, 0.01260131, 0.01267205, 0.01270625");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01371931, 0.01376161, 0.01382944, 0.01389017, 0.01391329, 0.0139374, 0.01397426", \
"0.01369546, 0.01373877, 0.01380622, 0.01386695, 0.0138904, 0.01391436, 0.01395094", \
"0.0136229, 0.01366617, 0.01373365, 0.01379449, 0.01384043, 0.01384138, 0.01387776", \
"0.01349272, 0.01353629, 0.0136036, 0.01366426, 0.01370976, 0.01371075, 0.01374643", \
"0.013369, 0.01341249, 0.01347983, 0.01354059, 0.01358458, 0.01360496, 0.01362025", \
"0.01326034, 0.01330383, 0.01337113, 0.01344956, 0.01347304, 0.01349188, 0.0135066", \
"0.01315741, 0.01320064, 0.01326796, 0.01332874, 0.01335224, 0.01336822, 0.01338115");
                }
            }
        }
    }
}
