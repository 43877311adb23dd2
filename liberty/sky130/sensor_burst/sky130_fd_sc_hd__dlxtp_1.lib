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
"1.179061, 1.201744, 1.258271, 1.402471, 1.775051, 2.744831, 5.27659", \
"1.289027, 1.311711, 1.368239, 1.512445, 1.885098, 2.85504, 5.386798", \
"1.519358, 1.54204, 1.598568, 1.74277, 2.115406, 3.085706, 5.618352", \
"1.981502, 2.004186, 2.060711, 2.204916, 2.577507, 3.547475, 6.079821", \
"2.87922, 2.901899, 2.958431, 3.102629, 3.475221, 4.445221, 6.978518");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.6842865, 0.6962112, 0.7207796, 0.7696077, 0.8741848, 1.127748, 1.787838", \
"0.7010688, 0.7129934, 0.7375625, 0.7863903, 0.8909575, 1.144521, 1.804614", \
"0.7487428, 0.7606674, 0.7852351, 0.8340537, 0.9386002, 1.1926, 1.852252", \
"0.8778564, 0.889781, 0.9143498, 0.9631772, 1.067705, 1.321694, 1.981338", \
"1.217093, 1.229018, 1.253587, 1.302421, 1.406948, 1.661242, 2.321442", \
"1.99833, 2.010252, 2.034822, 2.084076, 2.188205, 2.442503, 3.104689", \
"3.629081, 3.641005, 3.665577, 3.714449, 3.818604, 4.072908, 4.733813");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07864223, 0.1057478, 0.178818, 0.3743357, 0.8890287, 2.238883, 5.770637", \
"0.07863853, 0.1057438, 0.1788172, 0.3743348, 0.8890285, 2.238883, 5.770637", \
"0.07863871, 0.105744, 0.1788172, 0.3743362, 0.8890293, 2.238881, 5.770636", \
"0.0786439, 0.1057492, 0.1788178, 0.3743365, 0.8890286, 2.238873, 5.770631", \
"0.07864493, 0.1057508, 0.1788167, 0.3743374, 0.8890291, 2.238874, 5.77062", \
"0.07865153, 0.1057547, 0.1788234, 0.3743401, 0.889029, 2.238875, 5.770616", \
"0.078655, 0.1057545, 0.1788216, 0.3743409, 0.8890342, 2.238874, 5.770637");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04624096, 0.05434015, 0.07334838, 0.1188389, 0.2376667, 0.5662338, 1.445432", \
"0.04624706, 0.05434469, 0.07335319, 0.1188383, 0.2376668, 0.5662338, 1.445433", \
"0.04623567, 0.05434203, 0.07334886, 0.1188447, 0.2376746, 0.5662354, 1.445433", \
"0.04624415, 0.05434063, 0.0733509, 0.11885, 0.2377016, 0.5662464, 1.44544", \
"0.04624845, 0.05434785, 0.07335443, 0.1188542, 0.237704, 0.5662778, 1.445484", \
"0.04627041, 0.05437375, 0.07337677, 0.118871, 0.2377212, 0.5662984, 1.445623", \
"0.04634045, 0.05444539, 0.07343572, 0.118908, 0.2377247, 0.5663038, 1.445558");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009859826, 0.00988247, 0.009922502, 0.009983884, 0.01007287, 0.01013594, 0.01018311", \
"0.009830492, 0.009853134, 0.009893161, 0.009954535, 0.01004338, 0.01010645, 0.01015371", \
"0.009756701, 0.009779342, 0.009819367, 0.009880497, 0.009969128, 0.01004314, 0.01007942", \
"0.009652484, 0.009675124, 0.009715151, 0.009776475, 0.009865073, 0.009939565, 0.009975703", \
"0.009552281, 0.009574922, 0.009614945, 0.009676286, 0.009764246, 0.009837482, 0.009872645", \
"0.009475222, 0.009497854, 0.009537825, 0.009609488, 0.009685433, 0.009754441, 0.009756394", \
"0.009429951, 0.009452485, 0.009492573, 0.00955387, 0.009630226, 0.009701656, 0.009735536");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01243949, 0.01248312, 0.01255092, 0.01261206, 0.01266287, 0.01266423, 0.01270721", \
"0.01237661, 0.01242024, 0.01248804, 0.01254919, 0.01259977, 0.01260116, 0.01264404", \
"0.01230668, 0.01235031, 0.01241811, 0.01247896, 0.01252886, 0.01255382, 0.01257295", \
"0.01224527, 0.0122889, 0.0123567, 0.01241767, 0.01246538, 0.01248874, 0.01250789", \
"0.01218556, 0.01222919, 0.01229697, 0.01235805, 0.01240502, 0.01243026, 0.01245211", \
"0.01212111, 0.01216444, 0.01223177, 0.01231284, 0.01233608, 0.01235654, 0.01237022", \
"0.01207017, 0.01211279, 0.01217915, 0.01224081, 0.01226581, 0.01228358, 0.01229732");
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
"1.083454, 1.106249, 1.16285, 1.306986, 1.679894, 2.649727, 5.181632", \
"1.195269, 1.218066, 1.27467, 1.41882, 1.791466, 2.760979, 5.292899", \
"1.451506, 1.474302, 1.530903, 1.675087, 2.047511, 3.016364, 5.546658", \
"1.981226, 2.004026, 2.060627, 2.205089, 2.577204, 3.545863, 6.071294", \
"3.053048, 3.075851, 3.132458, 3.276596, 3.648917, 4.617691, 7.144417");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.812009, 0.8240693, 0.8487846, 0.8977245, 1.001851, 1.255517, 1.914906", \
"0.8292069, 0.8412679, 0.8659852, 0.9149238, 1.019051, 1.272715, 1.932105", \
"0.8729443, 0.8850052, 0.9097214, 0.9586424, 1.062847, 1.316416, 1.97581", \
"0.9877425, 0.9998039, 1.024521, 1.073458, 1.177687, 1.43126, 2.090641", \
"1.248148, 1.26021, 1.284926, 1.333875, 1.438118, 1.692157, 2.352302", \
"1.778235, 1.790298, 1.815017, 1.864003, 1.968214, 2.222102, 2.883565", \
"2.843014, 2.855079, 2.8798, 2.928745, 3.032938, 3.28682, 3.947974");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07903719, 0.1061203, 0.1790029, 0.3743402, 0.8890238, 2.238883, 5.770637", \
"0.07903314, 0.1061131, 0.1790028, 0.374339, 0.8890234, 2.238883, 5.770637", \
"0.07903815, 0.1061194, 0.1790014, 0.3743404, 0.8890238, 2.238881, 5.770636", \
"0.07903349, 0.1061165, 0.1790041, 0.3743403, 0.8890243, 2.238872, 5.770631", \
"0.07904143, 0.1061246, 0.1790062, 0.3743408, 0.8890254, 2.238874, 5.770619", \
"0.07906413, 0.1061416, 0.1790214, 0.374347, 0.8890265, 2.238873, 5.770634", \
"0.07907065, 0.106161, 0.1790266, 0.3743382, 0.8890135, 2.238875, 5.770624");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04726537, 0.05516251, 0.07389405, 0.1191379, 0.2377733, 0.5662482, 1.445433", \
"0.0472619, 0.05516304, 0.07390181, 0.1191366, 0.2377751, 0.5662483, 1.445432", \
"0.04726888, 0.05516654, 0.07389873, 0.1191544, 0.2377867, 0.5662486, 1.445433", \
"0.04727129, 0.05516916, 0.07390178, 0.1191551, 0.2378067, 0.5662675, 1.445441", \
"0.04727293, 0.05516786, 0.07389625, 0.1191554, 0.2378275, 0.5663152, 1.4455", \
"0.04727542, 0.0551735, 0.07390795, 0.1191625, 0.2378147, 0.5663193, 1.445568", \
"0.04730481, 0.05519534, 0.07391137, 0.119167, 0.2378256, 0.5662895, 1.44561");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01311333, 0.01313605, 0.01317623, 0.01323805, 0.01331575, 0.01339288, 0.0134395", \
"0.01309585, 0.01311856, 0.01315876, 0.01322058, 0.01329827, 0.01337524, 0.01342196", \
"0.01302098, 0.01304369, 0.01308389, 0.0131451, 0.01323467, 0.01329924, 0.01334606", \
"0.01285699, 0.0128797, 0.01291991, 0.0129814, 0.01306909, 0.01313105, 0.0131778", \
"0.01268459, 0.01270727, 0.01274746, 0.01280901, 0.01289489, 0.01296197, 0.01298587", \
"0.01253124, 0.01255385, 0.01259396, 0.01266405, 0.01273895, 0.01280209, 0.01276836", \
"0.0124011, 0.01242361, 0.01246397, 0.01252472, 0.01259999, 0.01266383, 0.0126659");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01371615, 0.0137596, 0.01382694, 0.01388764, 0.01391112, 0.01393532, 0.01397158", \
"0.01369502, 0.01373847, 0.0138058, 0.01386651, 0.01388997, 0.01391396, 0.01395017", \
"0.01362332, 0.01366677, 0.0137341, 0.01379419, 0.01384005, 0.01384093, 0.01387704", \
"0.01349402, 0.01353747, 0.01360479, 0.01366521, 0.01370972, 0.0137095, 0.01374534", \
"0.01337068, 0.01341412, 0.01348146, 0.0135421, 0.01358516, 0.01360387, 0.01362016", \
"0.013262, 0.01330546, 0.01337282, 0.01345117, 0.01347451, 0.01349099, 0.01350373", \
"0.01315874, 0.01320216, 0.01326944, 0.01333002, 0.01335268, 0.01336695, 0.0133765");
                }
            }
        }
    }
}
