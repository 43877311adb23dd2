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
        cell_leakage_power : 0.009604638;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.009699926;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.009514601;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.009505845;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.009705172;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.00950544;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.009696842;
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
            capacitance : 0.001739445;
            rise_capacitance : 0.001739449;
            fall_capacitance : 0.001739442;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("8.795011, 9.713264, 43.16065", \
"7.001848, 7.929923, 41.47218", \
"-37.31558, -36.43389, -5.07219");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-0.04626343, 1.059489, 60.84082", \
"-1.150643, -0.06152903, 59.74365", \
"-61.89295, -60.83417, -1.185861");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-7.243807, -8.194271, -41.79811", \
"-5.619058, -6.568378, -40.09161", \
"41.49279, 40.54695, 7.42047");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("0.4577356, -0.6668063, -60.43067", \
"1.556149, 0.4812472, -59.32834", \
"62.3745, 61.27972, 1.53176");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0007744245, 0.000772953, 0.0007691244, 0.0007597368, 0.0007398225, 0.0007080495, 0.0006727653, 0.0006410569, 0.0006120728");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002919661, 0.002893001, 0.002854008, 0.002815751, 0.002785199, 0.002760764, 0.002736875, 0.002717021, 0.002697666");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0008109949, 0.0008095534, 0.0008058239, 0.0007967571, 0.0007776736, 0.0007480932, 0.0007103024, 0.0006764762, 0.0006424597");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002855083, 0.002828437, 0.002789581, 0.002752816, 0.002723617, 0.002699772, 0.002678117, 0.002659103, 0.00264123");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001677731;
            rise_capacitance : 0.001677729;
            fall_capacitance : 0.001677733;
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
                    values ("0.003940126, 0.003939224, 0.003928208, 0.003886043, 0.003831243, 0.00376311, 0.003696087, 0.003629121, 0.003566165");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006359627, 0.006341374, 0.006308144, 0.006269262, 0.006235844, 0.006213498, 0.006163743, 0.006109239, 0.006064059");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.004069907, 0.004068073, 0.004057457, 0.004016341, 0.003961771, 0.003892072, 0.003825955, 0.003757501, 0.003691889");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006286227, 0.00626734, 0.00623362, 0.006195014, 0.006161936, 0.00614388, 0.006091287, 0.006041236, 0.006002519");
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
                    values ("11.43864, 11.69716, 12.3661, 14.10623, 18.64448, 30.51009, 61.51369", \
"11.47451, 11.7319, 12.40083, 14.14111, 18.67922, 30.54491, 61.54844", \
"11.55175, 11.80906, 12.47769, 14.21793, 18.75614, 30.62182, 61.62552", \
"11.7643, 12.02163, 12.69105, 14.43104, 18.96951, 30.83483, 61.83853", \
"12.392, 12.64976, 13.31879, 15.05908, 19.59744, 31.46282, 62.46641", \
"13.93789, 14.19584, 14.86441, 16.60458, 21.14302, 33.00839, 64.01179", \
"17.61554, 17.87335, 18.54203, 20.28178, 24.82045, 36.68591, 67.68923", \
"26.23746, 26.49589, 27.16461, 28.90438, 33.44253, 45.30798, 76.31142", \
"46.0388, 46.29715, 46.96569, 48.70584, 53.24419, 65.11023, 96.11284");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.001127, 6.068401, 6.194018, 6.402702, 6.720713, 7.254545, 8.428164", \
"6.022961, 6.090305, 6.215778, 6.424528, 6.742592, 7.276679, 8.450331", \
"6.102592, 6.169948, 6.295339, 6.503946, 6.822598, 7.358212, 8.531033", \
"6.358515, 6.425718, 6.551155, 6.760077, 7.078434, 7.613927, 8.786926", \
"7.095247, 7.162557, 7.287896, 7.496747, 7.814863, 8.350265, 9.523497", \
"9.129218, 9.196469, 9.321913, 9.527621, 9.845927, 10.38115, 11.55422", \
"14.66126, 14.72857, 14.85376, 15.05943, 15.37981, 15.91223, 17.08475", \
"29.66962, 29.7367, 29.86194, 30.06865, 30.38711, 30.92111, 32.09099", \
"67.36946, 67.43647, 67.56169, 67.76698, 68.08464, 68.61486, 69.78331");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9286825, 1.286017, 2.228317, 4.704672, 11.20274, 28.22952, 72.75711", \
"0.9287721, 1.286077, 2.228322, 4.704675, 11.20273, 28.22951, 72.7571", \
"0.9289274, 1.286469, 2.228357, 4.704652, 11.20267, 28.22948, 72.75708", \
"0.9298281, 1.286583, 2.22837, 4.705251, 11.20285, 28.22934, 72.75693", \
"0.9298297, 1.286859, 2.22873, 4.703952, 11.20224, 28.22902, 72.75627", \
"0.9296605, 1.285907, 2.228731, 4.704892, 11.20224, 28.22882, 72.7555", \
"0.9287496, 1.286808, 2.228752, 4.704804, 11.20224, 28.22891, 72.75581", \
"0.9287352, 1.286108, 2.228396, 4.704979, 11.20255, 28.22879, 72.75562", \
"0.9298847, 1.286136, 2.228347, 4.705387, 11.20301, 28.22954, 72.75597");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3699101, 0.3985169, 0.4522759, 0.5466169, 0.7222148, 1.174589, 2.614808", \
"0.3710558, 0.3995549, 0.4532905, 0.5476492, 0.7231494, 1.175596, 2.614973", \
"0.3710171, 0.3996832, 0.4532602, 0.5486082, 0.7248387, 1.178558, 2.615758", \
"0.3710863, 0.3996339, 0.4532628, 0.5485877, 0.7246845, 1.178237, 2.617715", \
"0.371085, 0.3996365, 0.4532325, 0.5485637, 0.7247139, 1.177496, 2.617295", \
"0.3711338, 0.3996364, 0.4533404, 0.548569, 0.7247474, 1.177331, 2.61729", \
"0.3709605, 0.3996186, 0.4533564, 0.5485988, 0.7250008, 1.177542, 2.618202", \
"0.3711021, 0.3996245, 0.453533, 0.5486169, 0.725038, 1.177841, 2.617262", \
"0.3712745, 0.399709, 0.4534022, 0.5486676, 0.7249763, 1.177466, 2.617244");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.007720562, 0.007730047, 0.007746951, 0.007782593, 0.007817003, 0.007870627, 0.007936773", \
"0.007719641, 0.007729434, 0.007746345, 0.007782075, 0.007816454, 0.007870157, 0.007936333", \
"0.00770875, 0.007718507, 0.007735434, 0.007771152, 0.007805632, 0.007859437, 0.00792577", \
"0.007681989, 0.007691713, 0.007708548, 0.007744117, 0.00777863, 0.007832377, 0.007898701", \
"0.007645676, 0.007655346, 0.007672155, 0.007707721, 0.00774221, 0.007795987, 0.007862193", \
"0.007610555, 0.007620241, 0.007637087, 0.007662196, 0.007696816, 0.007750306, 0.007816636", \
"0.007564407, 0.007574169, 0.007591043, 0.007616067, 0.007659262, 0.007703539, 0.007769651", \
"0.007523208, 0.007532949, 0.007549815, 0.007582926, 0.007617444, 0.007669816, 0.007726932", \
"0.007501138, 0.007510839, 0.007527644, 0.007552758, 0.007587168, 0.007631781, 0.007688593");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009693751, 0.009710943, 0.009740043, 0.009792126, 0.009799268, 0.009807315, 0.009829767", \
"0.009666108, 0.009683466, 0.009712598, 0.009764773, 0.009771931, 0.009779986, 0.00980248", \
"0.0096268, 0.009644048, 0.009673289, 0.009725385, 0.00973274, 0.009740733, 0.009763138", \
"0.009589653, 0.00960694, 0.009636163, 0.009688013, 0.009695346, 0.009703162, 0.009725561", \
"0.009560418, 0.009577762, 0.009606968, 0.009658012, 0.009665394, 0.009672833, 0.009695034", \
"0.009553222, 0.009570474, 0.009599638, 0.009630494, 0.009637847, 0.009644589, 0.009666145", \
"0.00952329, 0.009540602, 0.009569812, 0.009600491, 0.00962401, 0.009612517, 0.00963277", \
"0.009491782, 0.009509008, 0.009538126, 0.00958275, 0.009589915, 0.009593044, 0.009596089", \
"0.00946243, 0.009479367, 0.00950771, 0.009538235, 0.009547291, 0.00953671, 0.009537921");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("10.29707, 10.55402, 11.22297, 12.96905, 17.50737, 29.37674, 60.38306", \
"10.33974, 10.59725, 11.26619, 13.01228, 17.55056, 29.41991, 60.42622", \
"10.42738, 10.68469, 11.35382, 13.09959, 17.6379, 29.50723, 60.51353", \
"10.63734, 10.89503, 11.56384, 13.30921, 17.84754, 29.71623, 60.72227", \
"11.25825, 11.51639, 12.18511, 13.92979, 18.46829, 30.33663, 61.34258", \
"12.85736, 13.11545, 13.78364, 15.52861, 20.06738, 31.93584, 62.94159", \
"16.73921, 16.99696, 17.66606, 19.40608, 23.94781, 35.81351, 66.82045", \
"25.98186, 26.23934, 26.90794, 28.65185, 33.18997, 45.05798, 76.06295", \
"47.67666, 47.93462, 48.60306, 50.34328, 54.8846, 66.74981, 97.75389");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.823823, 6.892593, 7.023922, 7.237295, 7.558983, 8.092472, 9.261811", \
"6.85672, 6.926028, 7.05719, 7.270436, 7.592301, 8.125976, 9.2953", \
"6.94276, 7.012029, 7.143135, 7.356384, 7.678477, 8.213614, 9.382347", \
"7.169739, 7.239128, 7.370225, 7.583301, 7.90568, 8.440719, 9.609512", \
"7.823263, 7.892639, 8.023803, 8.236798, 8.558951, 9.09426, 10.26311", \
"9.465996, 9.535456, 9.666608, 9.879566, 10.20175, 10.73693, 11.90565", \
"13.40437, 13.47367, 13.60498, 13.81783, 14.14055, 14.675, 15.84445", \
"22.73023, 22.79957, 22.93066, 23.14378, 23.46583, 24.00077, 25.16913", \
"44.55792, 44.62746, 44.7588, 44.97221, 45.29485, 45.82824, 46.99586");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9299254, 1.286358, 2.228186, 4.704608, 11.20273, 28.22952, 72.75711", \
"0.9299908, 1.286441, 2.228193, 4.704623, 11.20272, 28.22951, 72.7571", \
"0.9306857, 1.286957, 2.228459, 4.704641, 11.20265, 28.22948, 72.75708", \
"0.930917, 1.286109, 2.228136, 4.705339, 11.20286, 28.22935, 72.75694", \
"0.9304121, 1.286738, 2.228174, 4.705316, 11.20292, 28.22911, 72.75636", \
"0.9309562, 1.286823, 2.228627, 4.704797, 11.20265, 28.22915, 72.75489", \
"0.9302948, 1.286513, 2.227985, 4.704022, 11.20292, 28.2284, 72.75504", \
"0.9312924, 1.286919, 2.228922, 4.704603, 11.20286, 28.22854, 72.75511", \
"0.9311443, 1.287127, 2.228604, 4.70421, 11.20283, 28.22856, 72.75489");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3783476, 0.4107035, 0.4684366, 0.5620787, 0.7300232, 1.177513, 2.615231", \
"0.3793943, 0.411047, 0.4689431, 0.5626692, 0.7309614, 1.178468, 2.615411", \
"0.379186, 0.4116345, 0.4696774, 0.5628318, 0.7320596, 1.181177, 2.616103", \
"0.3793152, 0.4115971, 0.4694753, 0.5628571, 0.7321636, 1.181292, 2.618603", \
"0.379496, 0.4116491, 0.4695265, 0.5628843, 0.7320464, 1.181294, 2.618449", \
"0.3794459, 0.411686, 0.4698744, 0.5629405, 0.7320792, 1.181313, 2.617773", \
"0.37958, 0.4120398, 0.4701897, 0.5630328, 0.732441, 1.181319, 2.618641", \
"0.3796262, 0.412118, 0.4705505, 0.5636498, 0.7325411, 1.180556, 2.617737", \
"0.3801083, 0.411858, 0.4711011, 0.5639072, 0.7328191, 1.180569, 2.618346");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01063004, 0.0106384, 0.01065547, 0.01069126, 0.01072596, 0.01078063, 0.01084052", \
"0.01063076, 0.01064074, 0.01065766, 0.0106935, 0.01072817, 0.01078297, 0.01084284", \
"0.0106188, 0.0106286, 0.01064555, 0.01068148, 0.01071625, 0.010771, 0.01083126", \
"0.01056162, 0.01057134, 0.01058837, 0.0106243, 0.01065904, 0.01071381, 0.01077399", \
"0.01048473, 0.01049451, 0.01051147, 0.0105471, 0.01058195, 0.01063661, 0.01069689", \
"0.01040175, 0.01041144, 0.01042833, 0.01046346, 0.01049826, 0.01055266, 0.01061269", \
"0.01032558, 0.01033535, 0.01035235, 0.01037768, 0.01042061, 0.01046548, 0.01053334", \
"0.01024614, 0.01025598, 0.01027289, 0.0103047, 0.01033933, 0.01039179, 0.0104503", \
"0.01017173, 0.01018148, 0.01019835, 0.01022353, 0.01026299, 0.01030791, 0.01036509");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01094079, 0.01095706, 0.01098583, 0.01103497, 0.01104249, 0.01104834, 0.01105257", \
"0.01093817, 0.01095541, 0.01098421, 0.0110332, 0.01104091, 0.01104657, 0.01105081", \
"0.01092426, 0.01094154, 0.01097032, 0.01101932, 0.01102713, 0.01103277, 0.01103702", \
"0.01087544, 0.01089264, 0.01092149, 0.01097035, 0.01097808, 0.01098366, 0.01098777", \
"0.01082325, 0.01084047, 0.01086951, 0.01091756, 0.01092536, 0.01093083, 0.01093483", \
"0.01078127, 0.01079851, 0.01082745, 0.01087446, 0.0108823, 0.01088692, 0.01089064", \
"0.01075713, 0.01077432, 0.01080315, 0.01083368, 0.01085575, 0.01084455, 0.01086041", \
"0.01070079, 0.01071803, 0.01074691, 0.01078943, 0.01079711, 0.01079858, 0.01079949", \
"0.01062102, 0.01063822, 0.01066697, 0.01069724, 0.01071438, 0.01070342, 0.01070331");
                }
            }
        }
    }
}
