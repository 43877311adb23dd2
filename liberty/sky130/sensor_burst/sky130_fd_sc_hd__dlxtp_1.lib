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
        cell_leakage_power : 0.01220553;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.0122814;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01213833;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01212426;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01227557;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01211254;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01230109;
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
            capacitance : 0.001892466;
            rise_capacitance : 0.001892453;
            fall_capacitance : 0.001892479;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("0.8068197, 0.9716256, 2.547326", \
"0.5964206, 0.7621884, 2.33743", \
"-0.6628221, -0.5652012, 0.676223");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("0.07509556, 0.2631927, 2.976836", \
"-0.1212487, 0.072242, 2.790919", \
"-2.978294, -2.790865, -0.07801381");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("-0.7123725, -0.8790986, -2.466782", \
"-0.5112191, -0.6818054, -2.270874", \
"1.326185, 1.160044, -0.3923918");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.3457, 5.976");
                    index_2 ("0.02, 0.3457, 5.976");
                    values ("-0.0323324, -0.2243878, -2.943879", \
"0.165315, -0.02999138, -2.756901", \
"3.025292, 2.833941, 0.1172731");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.0009929963, 0.0009659786, 0.0009111692, 0.0008326882, 0.0007575126, 0.0006999983, 0.0006626891");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003675136, 0.003611665, 0.003541643, 0.003486256, 0.003445896, 0.003412014, 0.003390733");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.001062355, 0.001035443, 0.0009809877, 0.0009031116, 0.0008229943, 0.0007621652, 0.0007269136");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003567826, 0.00350439, 0.003435414, 0.003382151, 0.003341304, 0.003310248, 0.003291734");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001830158;
            rise_capacitance : 0.001830756;
            fall_capacitance : 0.001829559;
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
                    values ("0.004789126, 0.004770069, 0.004703044, 0.004570613, 0.004425022, 0.004305679, 0.004211841");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.007900674, 0.007852934, 0.007784367, 0.007708079, 0.007612643, 0.007504579, 0.00742318");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004884518, 0.004866304, 0.004805949, 0.004679388, 0.004543389, 0.004417322, 0.004319672");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.007811002, 0.007762017, 0.00769244, 0.007613495, 0.007502848, 0.007409864, 0.007332229");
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
                    values ("1.119773, 1.142456, 1.198984, 1.34318, 1.715746, 2.685529, 5.217281", \
"1.136715, 1.159398, 1.215925, 1.36012, 1.732684, 2.702467, 5.234221", \
"1.179061, 1.201744, 1.258271, 1.402466, 1.775025, 2.744807, 5.276566", \
"1.289027, 1.311711, 1.368239, 1.512434, 1.88499, 2.854775, 5.386533", \
"1.519358, 1.54204, 1.598568, 1.742763, 2.11532, 3.085104, 5.616862", \
"1.981502, 2.004186, 2.060711, 2.204907, 2.577464, 3.547246, 6.079006", \
"2.87922, 2.901899, 2.958431, 3.102626, 3.475183, 4.444963, 6.976723");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.6842865, 0.6962112, 0.7207796, 0.7696077, 0.8741848, 1.127748, 1.787838", \
"0.7010688, 0.7129934, 0.7375625, 0.7863903, 0.8909575, 1.144521, 1.804614", \
"0.7487428, 0.7606674, 0.7852351, 0.834063, 0.9386175, 1.192618, 1.85227", \
"0.8778564, 0.889781, 0.9143498, 0.9631778, 1.067705, 1.321694, 1.98134", \
"1.217093, 1.229018, 1.253587, 1.302415, 1.406884, 1.660847, 2.32048", \
"1.99833, 2.010252, 2.034822, 2.084055, 2.188134, 2.442167, 3.101896", \
"3.629081, 3.641005, 3.665577, 3.714429, 3.818532, 4.072684, 4.73261");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07864223, 0.1057478, 0.178818, 0.3743357, 0.8890287, 2.238883, 5.770637", \
"0.07863853, 0.1057438, 0.1788172, 0.3743348, 0.8890285, 2.238883, 5.770637", \
"0.07863871, 0.105744, 0.1788172, 0.3743348, 0.8890288, 2.238883, 5.770637", \
"0.0786439, 0.1057492, 0.1788178, 0.3743358, 0.8890283, 2.238883, 5.770637", \
"0.07864493, 0.1057508, 0.1788167, 0.3743359, 0.8890288, 2.238883, 5.770637", \
"0.07865153, 0.1057547, 0.1788234, 0.3743388, 0.8890296, 2.238883, 5.770637", \
"0.078655, 0.1057545, 0.1788216, 0.3743389, 0.8890311, 2.238884, 5.770637");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04624096, 0.05434015, 0.07334838, 0.1188389, 0.2376667, 0.5662338, 1.445432", \
"0.04624706, 0.05434469, 0.07335319, 0.1188383, 0.2376668, 0.5662338, 1.445433", \
"0.04623567, 0.05434203, 0.07334886, 0.118838, 0.2376668, 0.5662337, 1.445433", \
"0.04624415, 0.05434063, 0.0733509, 0.1188388, 0.2376657, 0.5662333, 1.445433", \
"0.04624845, 0.05434785, 0.07335443, 0.1188398, 0.2376671, 0.5662327, 1.445433", \
"0.04627041, 0.05437375, 0.07337677, 0.1188515, 0.2376733, 0.5662343, 1.445433", \
"0.04634045, 0.05444539, 0.07343572, 0.1189005, 0.2376954, 0.5662395, 1.445433");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009859826, 0.00988247, 0.009922502, 0.009983884, 0.01007287, 0.01013594, 0.01018311", \
"0.009830492, 0.009853134, 0.009893161, 0.009954535, 0.01004338, 0.01010645, 0.01015371", \
"0.009756701, 0.009779342, 0.009819367, 0.009880739, 0.009969419, 0.01004356, 0.01007981", \
"0.009652484, 0.009675124, 0.009715151, 0.009776522, 0.009865092, 0.009939154, 0.009975384", \
"0.009552281, 0.009574922, 0.009614945, 0.00967633, 0.00976439, 0.009838305, 0.009874447", \
"0.009475222, 0.009497854, 0.009537825, 0.009609556, 0.009686048, 0.00975936, 0.00979528", \
"0.009429951, 0.009452485, 0.009492573, 0.009553894, 0.009630383, 0.009702258, 0.009737464");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01243949, 0.01248312, 0.01255092, 0.01261206, 0.01266287, 0.01266423, 0.01270721", \
"0.01237661, 0.01242024, 0.01248804, 0.01254919, 0.01259977, 0.01260116, 0.01264404", \
"0.01230668, 0.01235031, 0.01241811, 0.01247925, 0.01252936, 0.01255426, 0.01257336", \
"0.01224527, 0.0122889, 0.0123567, 0.01241783, 0.01246685, 0.01249126, 0.01251012", \
"0.01218556, 0.01222919, 0.01229697, 0.01235809, 0.01240493, 0.01242828, 0.0124466", \
"0.01212111, 0.01216444, 0.01223177, 0.01231276, 0.01233639, 0.01235799, 0.01237538", \
"0.01207017, 0.01211279, 0.01217915, 0.01224073, 0.01226597, 0.01228456, 0.01229959");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.023069, 1.045865, 1.102464, 1.24667, 1.619262, 2.589469, 5.12139", \
"1.040567, 1.063364, 1.119962, 1.264168, 1.63676, 2.606965, 5.138892", \
"1.083454, 1.106249, 1.16285, 1.307055, 1.680002, 2.649835, 5.181743", \
"1.195269, 1.218066, 1.27467, 1.418875, 1.791781, 2.761614, 5.293496", \
"1.451506, 1.474302, 1.530903, 1.675108, 2.047998, 3.01797, 5.54971", \
"1.981226, 2.004026, 2.060627, 2.205087, 2.57767, 3.547631, 6.079381", \
"3.053048, 3.075851, 3.132458, 3.276645, 3.649211, 4.619135, 7.150905");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.812009, 0.8240693, 0.8487846, 0.8977245, 1.001851, 1.255517, 1.914906", \
"0.8292069, 0.8412679, 0.8659852, 0.9149238, 1.019051, 1.272715, 1.932105", \
"0.8729443, 0.8850052, 0.9097214, 0.9586613, 1.062876, 1.316447, 1.975837", \
"0.9877425, 0.9998039, 1.024521, 1.073461, 1.177669, 1.431239, 2.090624", \
"1.248148, 1.26021, 1.284926, 1.333867, 1.438051, 1.691685, 2.350988", \
"1.778235, 1.790298, 1.815017, 1.863985, 1.968114, 2.221729, 2.881018", \
"2.843014, 2.855079, 2.8798, 2.928744, 3.032876, 3.286457, 3.945725");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07903719, 0.1061203, 0.1790029, 0.3743402, 0.8890238, 2.238883, 5.770637", \
"0.07903314, 0.1061131, 0.1790028, 0.374339, 0.8890234, 2.238883, 5.770637", \
"0.07903815, 0.1061194, 0.1790014, 0.3743399, 0.8890233, 2.238883, 5.770637", \
"0.07903349, 0.1061165, 0.1790041, 0.3743397, 0.8890227, 2.238883, 5.770637", \
"0.07904143, 0.1061246, 0.1790062, 0.3743408, 0.8890235, 2.238883, 5.770637", \
"0.07906413, 0.1061416, 0.1790214, 0.3743466, 0.889025, 2.238883, 5.770637", \
"0.07907065, 0.106161, 0.1790266, 0.3743384, 0.8890176, 2.238883, 5.770636");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04726537, 0.05516251, 0.07389405, 0.1191379, 0.2377733, 0.5662482, 1.445433", \
"0.0472619, 0.05516304, 0.07390181, 0.1191366, 0.2377751, 0.5662483, 1.445432", \
"0.04726888, 0.05516654, 0.07389873, 0.1191378, 0.2377788, 0.5662477, 1.445433", \
"0.04727129, 0.05516916, 0.07390178, 0.1191378, 0.237779, 0.5662474, 1.445433", \
"0.04727293, 0.05516786, 0.07389625, 0.1191403, 0.2377795, 0.5662491, 1.445433", \
"0.04727542, 0.0551735, 0.07390795, 0.1191471, 0.2377787, 0.5662483, 1.445432", \
"0.04730481, 0.05519534, 0.07391137, 0.1191475, 0.23778, 0.5662484, 1.445433");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01311333, 0.01313605, 0.01317623, 0.01323805, 0.01331575, 0.01339288, 0.0134395", \
"0.01309585, 0.01311856, 0.01315876, 0.01322058, 0.01329827, 0.01337524, 0.01342196", \
"0.01302098, 0.01304369, 0.01308389, 0.01314571, 0.01323561, 0.01330026, 0.01334707", \
"0.01285699, 0.0128797, 0.01291991, 0.01298174, 0.01307126, 0.01313593, 0.01318258", \
"0.01268459, 0.01270727, 0.01274746, 0.01280927, 0.01289779, 0.01297295, 0.01300847", \
"0.01253124, 0.01255385, 0.01259396, 0.01266392, 0.01274139, 0.01281524, 0.0128505", \
"0.0124011, 0.01242361, 0.01246397, 0.01252501, 0.01260148, 0.0126722, 0.0127066");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01371615, 0.0137596, 0.01382694, 0.01388764, 0.01391112, 0.01393532, 0.01397158", \
"0.01369502, 0.01373847, 0.0138058, 0.01386651, 0.01388997, 0.01391396, 0.01395017", \
"0.01362332, 0.01366677, 0.0137341, 0.0137948, 0.01384096, 0.01384181, 0.01387782", \
"0.01349402, 0.01353747, 0.01360479, 0.01366549, 0.01371097, 0.01371182, 0.01374729", \
"0.01337068, 0.01341412, 0.01348146, 0.01354215, 0.01358616, 0.01360653, 0.01362151", \
"0.013262, 0.01330546, 0.01337282, 0.0134513, 0.01347477, 0.01349364, 0.01350794", \
"0.01315874, 0.01320216, 0.01326944, 0.01333025, 0.01335386, 0.01336945, 0.01338213");
                }
            }
        }
    }
}
