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
            capacitance : 0.001739474;
            rise_capacitance : 0.001739386;
            fall_capacitance : 0.001739562;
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
            capacitance : 0.001673366;
            rise_capacitance : 0.001677733;
            fall_capacitance : 0.001669;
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
"11.53965, 11.79258, 12.4495, 14.15852, 18.6155, 30.26897, 60.71837", \
"11.75236, 12.00521, 12.66214, 14.37127, 18.82828, 30.48175, 60.93115", \
"12.38057, 12.63345, 13.29047, 14.99977, 19.45742, 31.11187, 61.56052", \
"13.92666, 14.17956, 14.83656, 16.54592, 21.0035, 32.65794, 63.10701", \
"17.60439, 17.85727, 18.51431, 20.22366, 24.68137, 36.33573, 66.78671", \
"26.22645, 26.47944, 27.13684, 28.8463, 33.30429, 44.95845, 75.41039", \
"46.02728, 46.28021, 46.93749, 48.64677, 53.1044, 64.75958, 95.21214");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("5.956987, 6.023268, 6.147102, 6.353086, 6.66748, 7.197966, 8.368517", \
"5.9795, 6.045782, 6.169615, 6.375594, 6.689989, 7.220471, 8.39102", \
"6.059625, 6.125899, 6.249726, 6.455676, 6.770058, 7.300547, 8.471088", \
"6.315993, 6.382285, 6.506069, 6.71184, 7.026149, 7.556722, 8.727241", \
"7.053547, 7.119884, 7.243743, 7.449514, 7.763735, 8.29355, 9.462952", \
"9.087983, 9.154344, 9.27819, 9.481048, 9.795346, 10.32538, 11.49614", \
"14.61971, 14.68606, 14.80998, 15.01286, 15.32959, 15.85738, 17.0287", \
"29.62671, 29.69304, 29.81692, 30.0217, 30.33614, 30.86613, 32.03581", \
"67.32622, 67.39239, 67.51604, 67.71887, 68.03337, 68.56141, 69.73513");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9127501, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127506, 1.263363, 2.188201, 4.618959, 10.99766, 27.7123, 71.4239", \
"0.9127546, 1.263365, 2.188201, 4.618958, 10.99766, 27.7123, 71.4239", \
"0.9127693, 1.263378, 2.188196, 4.61894, 10.99766, 27.7123, 71.4239", \
"0.9127742, 1.263375, 2.188195, 4.618939, 10.99765, 27.71229, 71.4239", \
"0.912774, 1.263377, 2.188196, 4.618941, 10.99765, 27.71229, 71.42389", \
"0.9127693, 1.263376, 2.188196, 4.61894, 10.99765, 27.71229, 71.42389", \
"0.9127759, 1.263378, 2.188211, 4.61895, 10.99765, 27.71229, 71.42389", \
"0.9128008, 1.263401, 2.188225, 4.61896, 10.99766, 27.71229, 71.42389");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3637512, 0.3918717, 0.4450692, 0.5386451, 0.7136441, 1.168395, 2.612804", \
"0.3637518, 0.3918721, 0.4450694, 0.5386448, 0.713644, 1.168395, 2.612804", \
"0.3637456, 0.3918667, 0.4450626, 0.5386367, 0.7136282, 1.168412, 2.612804", \
"0.3637336, 0.3918737, 0.4450629, 0.538768, 0.7137886, 1.168521, 2.612791", \
"0.3637433, 0.3918582, 0.4450752, 0.53876, 0.7138791, 1.16892, 2.612839", \
"0.3637396, 0.3918735, 0.4450768, 0.5387616, 0.7138486, 1.168893, 2.613024", \
"0.3637418, 0.3918576, 0.4450671, 0.5387678, 0.7138937, 1.16885, 2.612895", \
"0.363734, 0.3918627, 0.4450766, 0.5387578, 0.7138915, 1.16892, 2.612937", \
"0.3638213, 0.3919494, 0.4451695, 0.5387981, 0.7137735, 1.16882, 2.612882");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.007715867, 0.007725537, 0.007742081, 0.007777626, 0.007812022, 0.007865693, 0.007923775", \
"0.00771801, 0.007727677, 0.007744228, 0.007779768, 0.00781416, 0.007867824, 0.007925913", \
"0.007708775, 0.007718425, 0.007734886, 0.007770427, 0.007804832, 0.007858498, 0.00791658", \
"0.007682608, 0.007691701, 0.007707708, 0.007742561, 0.00777634, 0.007830033, 0.007888099", \
"0.007647392, 0.007656606, 0.007672972, 0.007708484, 0.007742876, 0.007796887, 0.007856281", \
"0.007612609, 0.007621838, 0.007638156, 0.007663297, 0.007697695, 0.007751403, 0.007817028", \
"0.007566284, 0.00757551, 0.007591879, 0.007617032, 0.007660225, 0.007704695, 0.007770826", \
"0.007524817, 0.007534244, 0.007551156, 0.007584278, 0.00761882, 0.007671379, 0.00772891", \
"0.007502395, 0.007511809, 0.007528657, 0.007553672, 0.007588097, 0.00763295, 0.00769044");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009693226, 0.009710426, 0.009739433, 0.009791431, 0.009798455, 0.0098063, 0.009812969", \
"0.009667562, 0.009684761, 0.009713768, 0.009765726, 0.00977275, 0.009780578, 0.00978724", \
"0.009629024, 0.009646205, 0.0096752, 0.009727008, 0.009733979, 0.009741758, 0.009748381", \
"0.009591431, 0.009608717, 0.009637787, 0.009689107, 0.00969605, 0.009704011, 0.009710554", \
"0.009562653, 0.009580001, 0.009609111, 0.009659807, 0.00966664, 0.009673158, 0.009678509", \
"0.009555304, 0.009572651, 0.009601809, 0.009632424, 0.009639535, 0.009645521, 0.009664392", \
"0.00952475, 0.009542107, 0.009571291, 0.009601799, 0.009625189, 0.009613539, 0.009632024", \
"0.009493219, 0.009510518, 0.009539587, 0.009584041, 0.009591025, 0.009593893, 0.009595445", \
"0.009463708, 0.009480548, 0.009508756, 0.009539087, 0.009548133, 0.009537628, 0.009538994");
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
"10.41521, 10.66816, 11.32511, 13.03987, 17.49701, 29.15413, 59.60617", \
"10.62355, 10.87606, 11.5322, 13.24488, 17.70117, 29.3579, 59.80976", \
"11.24474, 11.49729, 12.15346, 13.86578, 18.31916, 29.95799, 60.39596", \
"12.84412, 13.09668, 13.75284, 15.46515, 19.91854, 31.5575, 61.95243", \
"16.72726, 16.97983, 17.63617, 19.34428, 23.80183, 35.43994, 65.83137", \
"25.96888, 26.22141, 26.87786, 28.58954, 33.0436, 44.68316, 75.07645", \
"47.66285, 47.91532, 48.57181, 50.27994, 54.73375, 66.3736, 96.77106");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("6.779274, 6.847473, 6.976981, 7.187402, 7.505504, 8.035473, 9.204198", \
"6.813116, 6.881315, 7.010825, 7.221248, 7.539352, 8.069321, 9.238046", \
"6.899234, 6.96743, 7.096938, 7.307358, 7.62546, 8.155445, 9.324161", \
"7.126082, 7.194368, 7.323827, 7.534147, 7.852221, 8.382297, 9.55099", \
"7.779787, 7.848109, 7.977647, 8.18805, 8.506128, 9.035924, 10.20433", \
"9.423481, 9.491869, 9.6215, 9.831311, 10.14925, 10.67927, 11.84808", \
"13.36106, 13.42947, 13.55917, 13.76967, 14.08868, 14.61806, 15.78629", \
"22.68612, 22.75445, 22.88407, 23.09481, 23.4133, 23.94352, 25.11253", \
"44.51311, 44.58142, 44.71103, 44.92153, 45.24003, 45.76956, 46.93849");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.9140633, 1.263745, 2.188076, 4.618892, 10.99765, 27.7123, 71.4239", \
"0.9140618, 1.263744, 2.188076, 4.618892, 10.99765, 27.7123, 71.4239", \
"0.9140632, 1.263744, 2.188075, 4.61889, 10.99765, 27.7123, 71.4239", \
"0.914079, 1.263762, 2.188077, 4.618873, 10.99765, 27.7123, 71.4239", \
"0.9140817, 1.263764, 2.188077, 4.618874, 10.99764, 27.71229, 71.42389", \
"0.9141014, 1.263778, 2.18808, 4.618875, 10.99764, 27.7123, 71.42389", \
"0.9143435, 1.263887, 2.188068, 4.618877, 10.99764, 27.7123, 71.42389", \
"0.9143425, 1.263907, 2.188095, 4.618884, 10.99765, 27.71229, 71.42389", \
"0.9143948, 1.263859, 2.188015, 4.618895, 10.99765, 27.71229, 71.42389");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.372072, 0.4038842, 0.4609812, 0.5538347, 0.7212917, 1.171237, 2.613208", \
"0.372075, 0.403889, 0.4609881, 0.5538389, 0.721293, 1.171238, 2.613208", \
"0.3720706, 0.4038913, 0.4609972, 0.5538442, 0.7212849, 1.171257, 2.613208", \
"0.3720523, 0.4039202, 0.4610834, 0.5539888, 0.7214681, 1.171371, 2.613196", \
"0.3720715, 0.4039459, 0.4611523, 0.5540211, 0.7216119, 1.171739, 2.613237", \
"0.372107, 0.4039987, 0.4612194, 0.5540526, 0.7215922, 1.171776, 2.613396", \
"0.3723042, 0.4042531, 0.4617919, 0.5541654, 0.7220005, 1.171769, 2.613412", \
"0.3723575, 0.4042796, 0.4618801, 0.554771, 0.7220453, 1.171848, 2.613477", \
"0.3725801, 0.4045489, 0.4624145, 0.5549702, 0.7221036, 1.171845, 2.613432");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01062504, 0.01063477, 0.01065139, 0.01068717, 0.01072184, 0.01077651, 0.0108365", \
"0.01062968, 0.01063941, 0.01065603, 0.01069178, 0.01072646, 0.01078112, 0.0108411", \
"0.01061908, 0.0106288, 0.01064535, 0.01068109, 0.01071578, 0.01077045, 0.01083045", \
"0.01056118, 0.01057035, 0.01058621, 0.01062073, 0.01065468, 0.01070938, 0.01076942", \
"0.01048583, 0.01049522, 0.01051154, 0.01054671, 0.01058029, 0.0106307, 0.01068918", \
"0.01040314, 0.01041252, 0.01042867, 0.01046292, 0.010496, 0.01054357, 0.01058142", \
"0.01032688, 0.01033619, 0.0103524, 0.01037727, 0.01041929, 0.01045848, 0.01049511", \
"0.0102473, 0.01025676, 0.01027298, 0.01030429, 0.01033794, 0.01038424, 0.01042069", \
"0.010172, 0.01018117, 0.01019769, 0.01022262, 0.010256, 0.01030003, 0.0103364");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0109375, 0.01095455, 0.01098342, 0.01103253, 0.01104023, 0.01104576, 0.0110499", \
"0.01093794, 0.01095499, 0.01098384, 0.01103292, 0.01104062, 0.01104613, 0.01105026", \
"0.01092526, 0.0109423, 0.01097115, 0.01102013, 0.01102781, 0.01103328, 0.01103737", \
"0.01087615, 0.01089307, 0.0109214, 0.01096929, 0.01097667, 0.01098235, 0.01098637", \
"0.01082538, 0.01084252, 0.0108713, 0.01091949, 0.01092763, 0.01093499, 0.01094235", \
"0.01078545, 0.01080266, 0.01083151, 0.01087686, 0.01088404, 0.01088821, 0.0108898", \
"0.01075974, 0.0107769, 0.01080575, 0.01083645, 0.01085864, 0.01084726, 0.01084766", \
"0.01070353, 0.01072072, 0.01074935, 0.01079166, 0.01079944, 0.01080098, 0.01080128", \
"0.01062326, 0.01064036, 0.01066887, 0.01069885, 0.01070641, 0.0107049, 0.01070399");
                }
            }
        }
    }
}
