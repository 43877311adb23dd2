/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_coldstart --spec corners/sky130.toml --leave-out sky130_fd_sc_hd__dlxtp_1/sensor_coldstart/hold --leave-out sky130_fd_sc_hd__dlxtp_1/sensor_coldstart/setup from piqrit's own ngspice runs; do not edit */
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
    lu_table_template ("delay_13x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
        index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_13x9") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
        index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("pulse_18") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
    }
    power_lut_template ("energy_13") {
        variable_1 : "input_transition_time";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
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
            capacitance : 0.001739447;
            rise_capacitance : 0.001739449;
            fall_capacitance : 0.001739446;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.0007744245, 0.000772953, 0.0007691244, 0.0007597368, 0.0007398225, 0.0007250923, 0.0007167559, 0.0007080495, 0.0006896966, 0.0006727653, 0.0006410569, 0.000626326, 0.0006120728");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.002919661, 0.002893001, 0.002854008, 0.002815751, 0.002785199, 0.002772303, 0.002766371, 0.002760764, 0.002746621, 0.002736875, 0.002717021, 0.002706906, 0.002697666");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.0008109949, 0.0008095534, 0.0008058239, 0.0007967571, 0.0007776736, 0.0007638486, 0.0007560845, 0.0007480932, 0.0007262898, 0.0007103024, 0.0006764762, 0.0006588541, 0.0006424597");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.002855083, 0.002828437, 0.002789581, 0.002752816, 0.002723617, 0.002711125, 0.002705367, 0.002699772, 0.002687881, 0.002678117, 0.002659103, 0.002649839, 0.00264123");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001677731;
            rise_capacitance : 0.001677729;
            fall_capacitance : 0.001677732;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_18") {
                    index_1 ("0.03, 0.04936, 0.0812, 0.1337, 0.22, 0.362, 0.5956, 0.764, 0.9799, 1.612, 2.652, 4.364, 7.179, 11.81, 19.43, 31.97, 52.6, 86.55");
                    values ("7.668213, 7.644603, 7.657247, 7.615162, 7.554329, 7.450371, 7.313804, 7.213555, 7.094496, 6.808613, 6.615352, 7.63222, 10.00375, 14.43499, 21.12578, 31.56483, 47.79655, 72.46216");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.003940126, 0.003939224, 0.003928208, 0.003886043, 0.003831243, 0.003795996, 0.003779718, 0.00376311, 0.003729252, 0.003696087, 0.003629121, 0.003596704, 0.003566165");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.006359627, 0.006341374, 0.006308144, 0.006269262, 0.006235844, 0.006230195, 0.006222209, 0.006213498, 0.006191992, 0.006163743, 0.006109239, 0.006086768, 0.006064059");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.004069907, 0.004068073, 0.004057457, 0.004016341, 0.003961771, 0.003932316, 0.003908248, 0.003892072, 0.003858836, 0.003825955, 0.003757501, 0.003723553, 0.003691889");
                }
                fall_power ("energy_13") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    values ("0.006286227, 0.00626734, 0.00623362, 0.006195014, 0.006161936, 0.00614622, 0.006153166, 0.00614388, 0.006120501, 0.006091287, 0.006041236, 0.006022399, 0.006002519");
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
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("11.43864, 11.69716, 11.95333, 12.3661, 13.0318, 14.10623, 18.64448, 30.51009, 61.51369", \
"11.47451, 11.7319, 11.9881, 12.40083, 13.06671, 14.14111, 18.67922, 30.54491, 61.54844", \
"11.55175, 11.80906, 12.06492, 12.47769, 13.14343, 14.21793, 18.75614, 30.62182, 61.62552", \
"11.7643, 12.02163, 12.27814, 12.69105, 13.35634, 14.43104, 18.96951, 30.83483, 61.83853", \
"12.392, 12.64976, 12.90699, 13.31879, 13.98446, 15.05908, 19.59744, 31.46282, 62.46641", \
"12.99929, 13.25696, 13.51244, 13.9256, 14.59128, 15.66587, 20.20415, 32.06964, 63.07287", \
"13.4171, 13.6755, 13.93235, 14.34362, 15.00936, 16.08427, 20.62281, 32.48805, 63.49187", \
"13.93789, 14.19584, 14.45258, 14.86442, 15.52997, 16.6046, 21.14302, 33.00838, 64.01179", \
"15.38663, 15.64444, 15.90131, 16.31313, 16.97886, 18.05328, 22.59151, 34.45676, 65.46084", \
"17.61554, 17.87335, 18.13024, 18.54202, 19.2076, 20.28181, 24.82041, 36.68567, 67.68922", \
"26.23792, 26.49589, 26.75137, 27.16461, 27.83022, 28.90436, 33.442, 45.30806, 76.31085", \
"34.12975, 34.38781, 34.64365, 35.05659, 35.72228, 36.797, 41.33538, 53.20025, 84.20377", \
"46.03866, 46.29716, 46.55317, 46.96564, 47.63116, 48.70584, 53.2444, 65.11004, 96.11284");
                }
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.001127, 6.068401, 6.122607, 6.194018, 6.288505, 6.402702, 6.720713, 7.254545, 8.428164", \
"6.022961, 6.090305, 6.144541, 6.215778, 6.310329, 6.424528, 6.742592, 7.276679, 8.450331", \
"6.102592, 6.169948, 6.223892, 6.295339, 6.389869, 6.503946, 6.822598, 7.358212, 8.531033", \
"6.358515, 6.425718, 6.479837, 6.551155, 6.645602, 6.760077, 7.078434, 7.613927, 8.786926", \
"7.095247, 7.162557, 7.216591, 7.287896, 7.382299, 7.496747, 7.814863, 8.350265, 9.523497", \
"7.860534, 7.927806, 7.981986, 8.056144, 8.147567, 8.261688, 8.580238, 9.115381, 10.28855", \
"8.414557, 8.481801, 8.535878, 8.610042, 8.701479, 8.815441, 9.134077, 9.669341, 10.84244", \
"9.129209, 9.196469, 9.250635, 9.321862, 9.413284, 9.527682, 9.845927, 10.38128, 11.55422", \
"11.21734, 11.28463, 11.33867, 11.40998, 11.50132, 11.61564, 11.93625, 12.46884, 13.64167", \
"14.66134, 14.72856, 14.7826, 14.85381, 14.94518, 15.05915, 15.38006, 15.9122, 17.08497", \
"29.66959, 29.7367, 29.79068, 29.86181, 29.95284, 30.06856, 30.38681, 30.92112, 32.09101", \
"44.40959, 44.47658, 44.53063, 44.60182, 44.69307, 44.80675, 45.1242, 45.65803, 46.82847", \
"67.36933, 67.43649, 67.49053, 67.56169, 67.65297, 67.767, 68.08477, 68.61486, 69.78331");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9286825, 1.286017, 1.645492, 2.228317, 3.172946, 4.704672, 11.20274, 28.22952, 72.75711", \
"0.9287721, 1.286077, 1.645466, 2.228322, 3.172959, 4.704675, 11.20273, 28.22951, 72.7571", \
"0.9289274, 1.286469, 1.645748, 2.228357, 3.173014, 4.704652, 11.20267, 28.22948, 72.75708", \
"0.9298281, 1.286583, 1.645625, 2.22837, 3.173356, 4.705251, 11.20285, 28.22934, 72.75693", \
"0.9298297, 1.286859, 1.645928, 2.22873, 3.173138, 4.703952, 11.20224, 28.22902, 72.75627", \
"0.9286387, 1.286808, 1.645417, 2.228751, 3.173295, 4.704414, 11.20224, 28.22885, 72.75561", \
"0.9298216, 1.286808, 1.645956, 2.228693, 3.172777, 4.70538, 11.20228, 28.22888, 72.7566", \
"0.9296615, 1.285907, 1.645914, 2.228732, 3.173253, 4.704018, 11.20223, 28.22888, 72.75549", \
"0.929615, 1.286809, 1.645961, 2.228364, 3.173355, 4.704591, 11.20224, 28.22907, 72.75673", \
"0.928747, 1.286808, 1.645956, 2.228945, 3.173163, 4.704719, 11.20225, 28.22903, 72.75581", \
"0.9288343, 1.286108, 1.646193, 2.228396, 3.173469, 4.704884, 11.20273, 28.2288, 72.75556", \
"0.9297228, 1.285968, 1.645689, 2.228684, 3.173387, 4.70461, 11.20262, 28.22893, 72.75598", \
"0.9298727, 1.286139, 1.645839, 2.228693, 3.172797, 4.705385, 11.2023, 28.22939, 72.75597");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3699101, 0.3985169, 0.4215664, 0.4522759, 0.4928931, 0.5466169, 0.7222148, 1.174589, 2.614808", \
"0.3710558, 0.3995549, 0.4223508, 0.4532905, 0.4936926, 0.5476492, 0.7231494, 1.175596, 2.614973", \
"0.3710171, 0.3996832, 0.4225939, 0.4532602, 0.4942418, 0.5486082, 0.7248387, 1.178558, 2.615758", \
"0.3710863, 0.3996339, 0.4224598, 0.4532628, 0.4941479, 0.5485877, 0.7246845, 1.178237, 2.617715", \
"0.371085, 0.3996365, 0.4224219, 0.4532325, 0.4941985, 0.5485637, 0.7247139, 1.177496, 2.617295", \
"0.371087, 0.3996383, 0.4224526, 0.453352, 0.4942389, 0.5485971, 0.7250086, 1.177494, 2.617119", \
"0.3710315, 0.3996395, 0.4226257, 0.4533763, 0.4939624, 0.5481171, 0.7246491, 1.177414, 2.617139", \
"0.3710988, 0.3996364, 0.4224656, 0.4533421, 0.4940525, 0.5485618, 0.7247475, 1.17822, 2.61729", \
"0.3711285, 0.3996409, 0.4225972, 0.4533742, 0.4941089, 0.5485612, 0.7248617, 1.177922, 2.617437", \
"0.371129, 0.3996186, 0.4226014, 0.4533904, 0.49427, 0.5486756, 0.7250084, 1.177859, 2.617329", \
"0.3710809, 0.3996245, 0.4226411, 0.4532826, 0.4941458, 0.5487057, 0.7250117, 1.177476, 2.617197", \
"0.371091, 0.3996311, 0.4226366, 0.4534403, 0.4941844, 0.5486212, 0.7249842, 1.177735, 2.617274", \
"0.3712785, 0.3997284, 0.4227328, 0.453382, 0.4943544, 0.5486646, 0.7249855, 1.178005, 2.617244");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.007720562, 0.007730047, 0.007737519, 0.007746951, 0.007768942, 0.007782593, 0.007817003, 0.007870627, 0.007936773", \
"0.007719641, 0.007729434, 0.007736906, 0.007746345, 0.007768376, 0.007782075, 0.007816454, 0.007870157, 0.007936333", \
"0.00770875, 0.007718507, 0.007725984, 0.007735434, 0.00775745, 0.007771152, 0.007805632, 0.007859437, 0.00792577", \
"0.007681989, 0.007691713, 0.007699155, 0.007708548, 0.00773051, 0.007744117, 0.00777863, 0.007832377, 0.007898701", \
"0.007645676, 0.007655346, 0.007662779, 0.007672155, 0.007694023, 0.007707721, 0.00774221, 0.007795987, 0.007862193", \
"0.007623773, 0.00763352, 0.007640944, 0.007660671, 0.007672108, 0.007685813, 0.007720328, 0.00777396, 0.007840278", \
"0.007612147, 0.007621933, 0.007629356, 0.007648964, 0.007660527, 0.007674094, 0.007708673, 0.007762221, 0.007828501", \
"0.007610556, 0.007620241, 0.00762768, 0.007637088, 0.007648481, 0.007662266, 0.007696816, 0.007750305, 0.007816636", \
"0.007587072, 0.007596736, 0.00760419, 0.007613486, 0.007624945, 0.007638482, 0.007681916, 0.007726396, 0.007792702", \
"0.007564407, 0.007574168, 0.007581662, 0.007591046, 0.0076025, 0.007616067, 0.007659235, 0.007703546, 0.007769651", \
"0.007523154, 0.007532949, 0.007540421, 0.007549815, 0.007561334, 0.007582952, 0.00761739, 0.007669846, 0.007726928", \
"0.007512151, 0.007521847, 0.00752927, 0.007538707, 0.007550144, 0.007563829, 0.007598305, 0.007650357, 0.007707483", \
"0.007501124, 0.007510838, 0.00751827, 0.00752765, 0.007539176, 0.007552758, 0.007587236, 0.007631746, 0.007688593");
                }
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009693751, 0.009710943, 0.00972412, 0.009740043, 0.009778301, 0.009792126, 0.009799268, 0.009807315, 0.009829767", \
"0.009666108, 0.009683466, 0.00969666, 0.009712598, 0.009750935, 0.009764773, 0.009771931, 0.009779986, 0.00980248", \
"0.0096268, 0.009644048, 0.009657333, 0.009673289, 0.009711503, 0.009725385, 0.00973274, 0.009740733, 0.009763138", \
"0.009589653, 0.00960694, 0.009620094, 0.009636163, 0.009674046, 0.009688013, 0.009695346, 0.009703162, 0.009725561", \
"0.009560418, 0.009577762, 0.009590941, 0.009606968, 0.009644119, 0.009658012, 0.009665394, 0.009672833, 0.009695034", \
"0.009547521, 0.009564829, 0.009578047, 0.009613667, 0.009630474, 0.009644447, 0.009651726, 0.009658941, 0.009680827", \
"0.009541077, 0.009558346, 0.009571533, 0.009606774, 0.009623596, 0.00963759, 0.009644965, 0.009651881, 0.009673627", \
"0.009553158, 0.009570474, 0.009583725, 0.009599706, 0.009616576, 0.009630494, 0.009637847, 0.00964457, 0.009666145", \
"0.009538553, 0.009555758, 0.009569025, 0.009584927, 0.009601744, 0.009615555, 0.009639977, 0.009628831, 0.009649956", \
"0.00952332, 0.009540584, 0.00955381, 0.009569828, 0.009586603, 0.009600504, 0.009624077, 0.009612546, 0.009632714", \
"0.009491714, 0.009509008, 0.009522209, 0.009538188, 0.009554872, 0.00958273, 0.009589917, 0.009593065, 0.009596072", \
"0.009478691, 0.00949587, 0.009508882, 0.009524668, 0.009541274, 0.009555044, 0.009562765, 0.009565087, 0.009567563", \
"0.009462412, 0.009479366, 0.009492207, 0.009507711, 0.00952421, 0.009538235, 0.009547305, 0.009536818, 0.009537921");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("10.29707, 10.55402, 10.81018, 11.22297, 11.88874, 12.96905, 17.50737, 29.37674, 60.38306", \
"10.33974, 10.59725, 10.85339, 11.26619, 11.93192, 13.01228, 17.55056, 29.41991, 60.42622", \
"10.42738, 10.68469, 10.94086, 11.35382, 12.01956, 13.09959, 17.6379, 29.50723, 60.51353", \
"10.63734, 10.89503, 11.15197, 11.56384, 12.2293, 13.30921, 17.84754, 29.71623, 60.72227", \
"11.25825, 11.51639, 11.77204, 12.18511, 12.8503, 13.92979, 18.46829, 30.33663, 61.34258", \
"11.88152, 12.13952, 12.39549, 12.80802, 13.47851, 14.55296, 19.0914, 30.95989, 61.96544", \
"12.31544, 12.57332, 12.82994, 13.24215, 13.91243, 14.98673, 19.52542, 31.39376, 62.39956", \
"12.85736, 13.11535, 13.3711, 13.78404, 14.45445, 15.52861, 20.06739, 31.93567, 62.94159", \
"14.38132, 14.63876, 14.89545, 15.30801, 15.97385, 17.04792, 21.58659, 33.45503, 64.46119", \
"16.73934, 16.99711, 17.25323, 17.66603, 18.33147, 19.40614, 23.94773, 35.8135, 66.82062", \
"25.98167, 26.23948, 26.49632, 26.90827, 27.57407, 28.65176, 33.18965, 45.05798, 76.06304", \
"34.55888, 34.8165, 35.07265, 35.48577, 36.15132, 37.22585, 41.76406, 53.63187, 84.63758", \
"47.67669, 47.93452, 48.19081, 48.60301, 49.269, 50.34326, 54.88463, 66.74981, 97.75383");
                }
                cell_fall ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.823823, 6.892593, 6.948889, 7.023922, 7.119282, 7.237295, 7.558983, 8.092472, 9.261811", \
"6.85672, 6.926028, 6.982225, 7.05719, 7.152463, 7.270436, 7.592301, 8.125976, 9.2953", \
"6.94276, 7.012029, 7.06818, 7.143135, 7.238412, 7.356384, 7.678477, 8.213614, 9.382347", \
"7.169739, 7.239128, 7.295282, 7.370225, 7.465554, 7.583301, 7.90568, 8.440719, 9.609512", \
"7.823263, 7.892639, 7.94885, 8.023803, 8.119048, 8.236798, 8.558951, 9.09426, 10.26311", \
"8.467701, 8.537085, 8.593275, 8.668242, 8.763989, 8.881197, 9.203428, 9.73861, 10.90743", \
"8.91252, 8.981897, 9.038041, 9.113063, 9.208782, 9.326043, 9.648373, 10.18342, 11.35222", \
"9.466031, 9.535458, 9.591621, 9.666597, 9.762336, 9.879561, 10.20174, 10.73692, 11.90565", \
"11.01151, 11.08094, 11.13717, 11.21221, 11.30768, 11.42496, 11.74709, 12.28223, 13.45081", \
"13.40424, 13.47364, 13.52983, 13.60503, 13.70051, 13.81786, 14.14097, 14.67496, 15.84446", \
"22.7301, 22.79951, 22.85568, 22.93069, 23.02619, 23.14388, 23.46583, 24.00077, 25.16912", \
"31.36995, 31.43942, 31.49568, 31.57082, 31.66654, 31.78407, 32.10596, 32.6402, 33.80866", \
"44.55789, 44.62742, 44.68368, 44.75887, 44.85457, 44.9723, 45.29499, 45.82824, 46.99584");
                }
                rise_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9299254, 1.286358, 1.645472, 2.228186, 3.172852, 4.704608, 11.20273, 28.22952, 72.75711", \
"0.9299908, 1.286441, 1.645519, 2.228193, 3.172866, 4.704623, 11.20272, 28.22951, 72.7571", \
"0.9306857, 1.286957, 1.645756, 2.228459, 3.172865, 4.704641, 11.20265, 28.22948, 72.75708", \
"0.930917, 1.286109, 1.645983, 2.228136, 3.172846, 4.705339, 11.20286, 28.22935, 72.75694", \
"0.9304121, 1.286738, 1.645554, 2.228174, 3.172795, 4.705316, 11.20292, 28.22911, 72.75636", \
"0.9309696, 1.286936, 1.645656, 2.228903, 3.173241, 4.704099, 11.20292, 28.22917, 72.75486", \
"0.9308864, 1.286939, 1.646107, 2.228067, 3.173206, 4.70403, 11.20293, 28.22908, 72.75595", \
"0.9309562, 1.286827, 1.645622, 2.228075, 3.173273, 4.704726, 11.20292, 28.2292, 72.75489", \
"0.9309881, 1.286629, 1.646046, 2.228074, 3.173489, 4.704266, 11.20292, 28.22935, 72.75602", \
"0.931135, 1.28667, 1.645628, 2.227955, 3.173274, 4.704097, 11.20289, 28.22853, 72.75539", \
"0.9311435, 1.28689, 1.645761, 2.228668, 3.173336, 4.704271, 11.20227, 28.22854, 72.75534", \
"0.9305884, 1.286698, 1.645448, 2.228121, 3.173421, 4.704467, 11.2029, 28.22942, 72.75678", \
"0.9307667, 1.28729, 1.646109, 2.228622, 3.173317, 4.704209, 11.20284, 28.22856, 72.75485");
                }
                fall_transition ("delay_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3783476, 0.4107035, 0.4361657, 0.4684366, 0.5092625, 0.5620787, 0.7300232, 1.177513, 2.615231", \
"0.3793943, 0.411047, 0.4367454, 0.4689431, 0.5097812, 0.5626692, 0.7309614, 1.178468, 2.615411", \
"0.379186, 0.4116345, 0.4369585, 0.4696774, 0.5098333, 0.5628318, 0.7320596, 1.181177, 2.616103", \
"0.3793152, 0.4115971, 0.4371847, 0.4694753, 0.5098844, 0.5628571, 0.7321636, 1.181292, 2.618603", \
"0.379496, 0.4116491, 0.4372194, 0.4695265, 0.5099345, 0.5628843, 0.7320464, 1.181294, 2.618449", \
"0.379516, 0.4116612, 0.4372463, 0.4698239, 0.5105733, 0.562901, 0.7320707, 1.181305, 2.61841", \
"0.379526, 0.4116681, 0.4373109, 0.4698477, 0.5105869, 0.5629314, 0.7320965, 1.18131, 2.618494", \
"0.379531, 0.4116897, 0.4372907, 0.4698746, 0.5106032, 0.5629452, 0.7320746, 1.181313, 2.617773", \
"0.3797431, 0.4120152, 0.4376895, 0.4701231, 0.5106449, 0.5629738, 0.7321047, 1.181318, 2.618323", \
"0.3797656, 0.4120448, 0.4377316, 0.4701478, 0.5106967, 0.5630359, 0.7323767, 1.181319, 2.618452", \
"0.3797028, 0.4121178, 0.4378649, 0.4702195, 0.5108372, 0.5636996, 0.7324908, 1.180556, 2.617654", \
"0.3800246, 0.4123412, 0.4382258, 0.4701723, 0.5113674, 0.5638004, 0.732608, 1.180556, 2.617709", \
"0.3800244, 0.4118743, 0.4382646, 0.4710849, 0.5113681, 0.5638875, 0.732863, 1.180569, 2.618364");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01063004, 0.0106384, 0.01064598, 0.01065547, 0.01066694, 0.01069126, 0.01072596, 0.01078063, 0.01084052", \
"0.01063076, 0.01064074, 0.01064811, 0.01065766, 0.01066908, 0.0106935, 0.01072817, 0.01078297, 0.01084284", \
"0.0106188, 0.0106286, 0.01063601, 0.01064555, 0.01065713, 0.01068148, 0.01071625, 0.010771, 0.01083126", \
"0.01056162, 0.01057134, 0.01057885, 0.01058837, 0.01059996, 0.0106243, 0.01065904, 0.01071381, 0.01077399", \
"0.01048473, 0.01049451, 0.01050202, 0.01051147, 0.01052306, 0.0105471, 0.01058195, 0.01063661, 0.01069689", \
"0.01044395, 0.01045373, 0.01046126, 0.01047076, 0.01049232, 0.01050619, 0.01054092, 0.01059551, 0.0106557", \
"0.01042289, 0.01043272, 0.01044027, 0.01044971, 0.01047116, 0.01048504, 0.01051981, 0.01057424, 0.01063427", \
"0.01040175, 0.01041139, 0.01041877, 0.01042844, 0.01044955, 0.01046346, 0.0104982, 0.01055246, 0.01061269", \
"0.01036821, 0.01037802, 0.01038537, 0.01039487, 0.01040644, 0.01042014, 0.01045462, 0.01050887, 0.01056875", \
"0.01032549, 0.01033539, 0.01034289, 0.01035235, 0.01036389, 0.01037771, 0.01042059, 0.01046548, 0.01053338", \
"0.01024618, 0.01025595, 0.01026351, 0.01027293, 0.01028454, 0.0103047, 0.01033932, 0.01039179, 0.01045023", \
"0.01021311, 0.01022281, 0.01023021, 0.01023956, 0.01025111, 0.01026483, 0.01029949, 0.01035105, 0.01040911", \
"0.01017169, 0.01018147, 0.01018892, 0.01019834, 0.01020982, 0.01022352, 0.01026299, 0.01030791, 0.01036506");
                }
                fall_power ("energy_13x9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 2.652, 3.402, 4.364, 7.179, 11.81, 31.97, 52.6, 86.55");
                    index_2 ("0.0005, 0.001308, 0.002116, 0.003422, 0.005534, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01094079, 0.01095706, 0.01097019, 0.01098583, 0.01100248, 0.01103497, 0.01104249, 0.01104834, 0.01105257", \
"0.01093817, 0.01095541, 0.01096849, 0.01098421, 0.01100082, 0.0110332, 0.01104091, 0.01104657, 0.01105081", \
"0.01092426, 0.01094154, 0.01095456, 0.01097032, 0.01098706, 0.01101932, 0.01102713, 0.01103277, 0.01103702", \
"0.01087544, 0.01089264, 0.0109057, 0.01092149, 0.01093825, 0.01097035, 0.01097808, 0.01098366, 0.01098777", \
"0.01082325, 0.01084047, 0.01085364, 0.01086951, 0.01088597, 0.01091756, 0.01092536, 0.01093083, 0.01093483", \
"0.01080179, 0.01081896, 0.01083216, 0.01084788, 0.01088167, 0.01089554, 0.01090339, 0.01090838, 0.01091228", \
"0.01079139, 0.01080861, 0.01082167, 0.01083756, 0.01087092, 0.01088491, 0.01089269, 0.01089754, 0.0109014", \
"0.01078134, 0.01079855, 0.01081159, 0.01082738, 0.01086055, 0.01087447, 0.01088228, 0.01088692, 0.01089064", \
"0.01077801, 0.01079519, 0.01080822, 0.01082411, 0.01084059, 0.0108544, 0.01086206, 0.01086621, 0.01086978", \
"0.01075714, 0.0107742, 0.0107873, 0.01080334, 0.01081981, 0.01083368, 0.01085576, 0.0108444, 0.0108603", \
"0.01070082, 0.01071801, 0.0107311, 0.01074699, 0.01076362, 0.0107894, 0.01079711, 0.01079858, 0.01079951", \
"0.01067077, 0.01068788, 0.01070089, 0.01071663, 0.0107333, 0.01074707, 0.01075475, 0.01075509, 0.01075569", \
"0.01062102, 0.0106382, 0.01065122, 0.01066702, 0.01068351, 0.01069725, 0.01071445, 0.01070342, 0.01070329");
                }
            }
        }
    }
}
