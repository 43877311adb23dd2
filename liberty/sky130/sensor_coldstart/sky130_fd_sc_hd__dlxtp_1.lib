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
        cell_leakage_power : 0.009604975;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.009699833;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.009514625;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.00950576;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.009704936;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.009506466;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.009698229;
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
            capacitance : 0.001739396;
            rise_capacitance : 0.001739357;
            fall_capacitance : 0.001739434;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("8.799522, 9.717066, 43.16488", \
"7.006865, 7.934074, 41.47651", \
"-37.30696, -36.42671, -5.066167");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-0.06034311, 1.059046, 60.85266", \
"-1.148107, -0.08252622, 59.75572", \
"-61.88551, -60.8515, -1.166315");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("-7.248619, -8.198304, -41.80238", \
"-5.624325, -6.572721, -40.096", \
"41.484, 40.53963, 7.414403");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 1.612, 86.55");
                    index_2 ("0.03, 1.612, 86.55");
                    values ("0.454423, -0.6665768, -60.44254", \
"1.553377, 0.4820554, -59.34045", \
"62.367, 61.27472, 1.512192");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0007702342, 0.000770813, 0.000768357, 0.0007594552, 0.0007399347, 0.0007083862, 0.0006733839, 0.0006418579, 0.0006132754");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002918105, 0.002892881, 0.002854185, 0.002816238, 0.002785696, 0.002761363, 0.002737435, 0.002717767, 0.002698928");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.0008068713, 0.0008074825, 0.0008051457, 0.0007966024, 0.000778, 0.0007485974, 0.0007110186, 0.0006772995, 0.0006436897");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.002853443, 0.002828239, 0.002789682, 0.002753191, 0.002724021, 0.002700274, 0.002678559, 0.002659717, 0.002642357");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001676407;
            rise_capacitance : 0.001677593;
            fall_capacitance : 0.001675222;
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
                    values ("0.00393631, 0.003937444, 0.003927841, 0.00388603, 0.003831479, 0.003764055, 0.003697153, 0.003630713, 0.003568207");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006358243, 0.006341723, 0.006309693, 0.006271142, 0.006237707, 0.006215498, 0.006164958, 0.006111348, 0.006065505");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.004066441, 0.004066579, 0.004057466, 0.004016496, 0.003962744, 0.00389339, 0.003827392, 0.003759323, 0.003693839");
                }
                fall_power ("energy_9") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    values ("0.006284783, 0.006267586, 0.006235025, 0.006196818, 0.006163756, 0.006145759, 0.006092499, 0.006043141, 0.00600433");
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
                    values ("11.42501, 11.67794, 12.3349, 14.0439, 18.50087, 30.15435, 60.60375", \
"11.46231, 11.71524, 12.3722, 14.0812, 18.53817, 30.19165, 60.64106", \
"11.53968, 11.7926, 12.44956, 14.15856, 18.61553, 30.269, 60.71841", \
"11.75189, 12.00483, 12.66178, 14.37077, 18.82775, 30.48122, 60.93063", \
"12.37993, 12.63286, 13.28981, 14.99881, 19.45578, 31.10925, 61.55866", \
"13.92596, 14.17889, 14.83585, 16.54484, 21.00181, 32.65528, 63.10468", \
"17.60374, 17.85666, 18.51362, 20.22261, 24.67958, 36.33305, 66.78245", \
"26.22551, 26.47843, 27.13537, 28.84436, 33.30132, 44.95478, 75.40419", \
"46.0268, 46.27972, 46.93666, 48.64564, 53.10259, 64.75605, 95.20544");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("5.956987, 6.023268, 6.147102, 6.353086, 6.66748, 7.197966, 8.368517", \
"5.9795, 6.045782, 6.169615, 6.375594, 6.689989, 7.220471, 8.39102", \
"6.059693, 6.125973, 6.249806, 6.455764, 6.770158, 7.300636, 8.471183", \
"6.316354, 6.382635, 6.506468, 6.712377, 7.026771, 7.557226, 8.727762", \
"7.053782, 7.12006, 7.243894, 7.449666, 7.764061, 8.294455, 9.464967", \
"9.088067, 9.154347, 9.278181, 9.480949, 9.795345, 10.3256, 11.49849", \
"14.61984, 14.68612, 14.80996, 15.01272, 15.32939, 15.85705, 17.02969", \
"29.6267, 29.69297, 29.81679, 30.02145, 30.33584, 30.86573, 32.03605", \
"67.32633, 67.39254, 67.51627, 67.719, 68.03341, 68.56101, 69.73343");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9127501, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127506, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127494, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127504, 1.263362, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127495, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127506, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.912751, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127666, 1.263378, 2.188214, 4.618967, 10.99766, 27.7123, 71.4239", \
"0.9127921, 1.263397, 2.188228, 4.618978, 10.99767, 27.7123, 71.4239");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3637512, 0.3918717, 0.4450692, 0.5386451, 0.7136441, 1.168395, 2.612804", \
"0.3637518, 0.3918721, 0.4450694, 0.5386448, 0.713644, 1.168395, 2.612804", \
"0.3637526, 0.3918719, 0.4450686, 0.5386454, 0.7136438, 1.168396, 2.612804", \
"0.3637511, 0.3918718, 0.4450692, 0.5386451, 0.7136441, 1.168395, 2.612804", \
"0.3637551, 0.3918764, 0.4450685, 0.5386446, 0.7136422, 1.168396, 2.612804", \
"0.3637545, 0.3918745, 0.4450701, 0.5386454, 0.713644, 1.168395, 2.612804", \
"0.3637558, 0.3918772, 0.4450683, 0.5386429, 0.7136439, 1.168396, 2.612804", \
"0.3637503, 0.3918731, 0.4450689, 0.5386528, 0.7136478, 1.168393, 2.612803", \
"0.3638316, 0.3919685, 0.4451874, 0.5387149, 0.7136247, 1.168337, 2.612788");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.007715867, 0.007725537, 0.007742081, 0.007777626, 0.007812022, 0.007865693, 0.007923775", \
"0.00771801, 0.007727677, 0.007744228, 0.007779768, 0.00781416, 0.007867824, 0.007925913", \
"0.007708879, 0.007718539, 0.007735085, 0.007770616, 0.007805008, 0.007858668, 0.007916752", \
"0.007682654, 0.007692321, 0.007708864, 0.007744352, 0.007778758, 0.007832408, 0.00789048", \
"0.007646795, 0.007656459, 0.007673006, 0.007708435, 0.007742828, 0.007796455, 0.007854517", \
"0.007612055, 0.007621716, 0.007638274, 0.007663298, 0.007697695, 0.007751228, 0.007817384", \
"0.007565722, 0.007575377, 0.007591936, 0.007616957, 0.007660168, 0.007704598, 0.007770559", \
"0.007524214, 0.007533846, 0.007550377, 0.007583397, 0.007617785, 0.007670206, 0.00772758", \
"0.007501992, 0.007511623, 0.007528148, 0.007553147, 0.007587521, 0.007631931, 0.007688733");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009693226, 0.009710426, 0.009739433, 0.009791431, 0.009798455, 0.0098063, 0.009812969", \
"0.009667562, 0.009684761, 0.009713768, 0.009765726, 0.00977275, 0.009780578, 0.00978724", \
"0.009629003, 0.009646205, 0.009675209, 0.009727057, 0.009734082, 0.009741867, 0.009748512", \
"0.009592174, 0.009609372, 0.009638379, 0.009689928, 0.009696952, 0.009704616, 0.009711206", \
"0.009563129, 0.009580324, 0.009609332, 0.009660115, 0.009667137, 0.009674467, 0.009680911", \
"0.009555799, 0.009572997, 0.009602007, 0.009632481, 0.009639508, 0.009646037, 0.00966753", \
"0.009525237, 0.009542431, 0.009571437, 0.009601907, 0.009625291, 0.009613883, 0.009634055", \
"0.009493488, 0.009510653, 0.009539566, 0.009583943, 0.009590902, 0.009593958, 0.009597401", \
"0.009464126, 0.009480953, 0.009509126, 0.009539407, 0.009548289, 0.00953761, 0.009538812");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("10.28292, 10.53587, 11.19286, 12.90778, 17.36491, 29.02212, 59.47422", \
"10.32732, 10.58026, 11.23726, 12.95216, 17.4093, 29.0665, 59.5186", \
"10.41553, 10.66847, 11.32546, 13.04021, 17.49735, 29.15446, 59.6065", \
"10.62544, 10.87838, 11.53537, 13.24951, 17.70665, 29.36341, 59.81525", \
"11.24652, 11.49947, 12.15645, 13.87014, 18.32727, 29.9838, 60.43551", \
"12.84555, 13.09848, 13.75547, 15.46916, 19.9263, 31.58292, 62.03472", \
"16.72843, 16.98137, 17.63836, 19.34744, 23.80769, 35.46148, 65.9135", \
"25.97003, 26.22299, 26.88, 28.59259, 33.04971, 44.70582, 75.15726", \
"47.66424, 47.91721, 48.57425, 50.28342, 54.74052, 66.39682, 96.84848");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.779274, 6.847473, 6.976981, 7.187402, 7.505504, 8.035473, 9.204198", \
"6.813116, 6.881315, 7.010825, 7.221248, 7.539352, 8.069321, 9.238046", \
"6.89935, 6.967547, 7.097061, 7.307487, 7.625593, 8.155558, 9.324282", \
"7.12636, 7.194562, 7.324075, 7.534511, 7.852617, 8.382578, 9.551297", \
"7.780164, 7.848368, 7.977892, 8.188323, 8.506441, 9.036379, 10.20509", \
"9.423129, 9.491344, 9.620884, 9.831273, 10.14941, 10.67928, 11.84794", \
"13.36118, 13.42945, 13.55909, 13.76931, 14.08811, 14.61723, 15.78581", \
"22.6866, 22.75478, 22.88435, 23.09492, 23.41324, 23.94296, 25.11146", \
"44.5135, 44.58183, 44.7114, 44.92203, 45.24043, 45.76985, 46.93813");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9140633, 1.263745, 2.188076, 4.618892, 10.99765, 27.7123, 71.4239", \
"0.9140618, 1.263744, 2.188076, 4.618892, 10.99765, 27.7123, 71.4239", \
"0.9140592, 1.263743, 2.188076, 4.618892, 10.99765, 27.7123, 71.4239", \
"0.9140508, 1.26374, 2.188077, 4.618893, 10.99765, 27.7123, 71.4239", \
"0.9140529, 1.263741, 2.188078, 4.618893, 10.99765, 27.7123, 71.4239", \
"0.9140765, 1.263752, 2.188079, 4.618894, 10.99765, 27.7123, 71.4239", \
"0.9143153, 1.263862, 2.188069, 4.618894, 10.99765, 27.7123, 71.4239", \
"0.9144131, 1.263926, 2.188098, 4.618905, 10.99765, 27.7123, 71.4239", \
"0.9144625, 1.263909, 2.188043, 4.618911, 10.99766, 27.7123, 71.4239");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.372072, 0.4038842, 0.4609812, 0.5538347, 0.7212917, 1.171237, 2.613208", \
"0.372075, 0.403889, 0.4609881, 0.5538389, 0.721293, 1.171238, 2.613208", \
"0.3720757, 0.403893, 0.4609997, 0.5538465, 0.721295, 1.171238, 2.613209", \
"0.3720868, 0.4039046, 0.461022, 0.5538587, 0.7213046, 1.171239, 2.613208", \
"0.372104, 0.4039307, 0.4610721, 0.5538874, 0.7213183, 1.171243, 2.613209", \
"0.372138, 0.4039725, 0.4611623, 0.5539414, 0.7213523, 1.171248, 2.613209", \
"0.3723498, 0.4042525, 0.4617324, 0.5540463, 0.7217139, 1.171259, 2.61321", \
"0.3723828, 0.4042845, 0.461843, 0.5546513, 0.7217548, 1.171373, 2.613226", \
"0.3726052, 0.4045451, 0.4623706, 0.5548385, 0.7218828, 1.171392, 2.613228");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01062504, 0.01063477, 0.01065139, 0.01068717, 0.01072184, 0.01077651, 0.0108365", \
"0.01062968, 0.01063941, 0.01065603, 0.01069178, 0.01072646, 0.01078112, 0.0108411", \
"0.0106194, 0.01062912, 0.01064574, 0.01068149, 0.01071617, 0.01077084, 0.01083083", \
"0.0105624, 0.01057212, 0.01058873, 0.01062446, 0.01065914, 0.01071382, 0.01077384", \
"0.0104862, 0.01049593, 0.01051254, 0.01054804, 0.01058271, 0.0106373, 0.01069731", \
"0.01040318, 0.01041289, 0.01042951, 0.01046431, 0.01049898, 0.01055328, 0.01061316", \
"0.01032713, 0.01033685, 0.01035346, 0.01037864, 0.01042163, 0.01046675, 0.01052623", \
"0.01024693, 0.01025678, 0.01027348, 0.01030517, 0.01033983, 0.01039231, 0.01045106", \
"0.0101717, 0.01018142, 0.01019845, 0.01022373, 0.01025827, 0.01030825, 0.01036535");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0109375, 0.01095455, 0.01098342, 0.01103253, 0.01104023, 0.01104576, 0.0110499", \
"0.01093794, 0.01095499, 0.01098384, 0.01103292, 0.01104062, 0.01104613, 0.01105026", \
"0.01092557, 0.0109426, 0.01097145, 0.01102044, 0.01102813, 0.0110336, 0.01103772", \
"0.01087696, 0.01089401, 0.01092285, 0.0109716, 0.0109793, 0.01098467, 0.01098873", \
"0.01082615, 0.01084319, 0.01087203, 0.01092024, 0.01092794, 0.01093303, 0.01093694", \
"0.01078452, 0.01080156, 0.01083041, 0.0108774, 0.01088509, 0.01088953, 0.01089311", \
"0.01075976, 0.01077681, 0.01080566, 0.01083622, 0.01085828, 0.01084714, 0.01085009", \
"0.01070415, 0.01072103, 0.01074977, 0.01079213, 0.01079975, 0.01080106, 0.01080246", \
"0.0106236, 0.01064057, 0.01066916, 0.0106994, 0.01070696, 0.01070554, 0.01070546");
                }
            }
        }
    }
}
