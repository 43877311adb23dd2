/* written by piqrit characterize --cell keeper_latch --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_keeper_latch_ss_n40C_1v28") {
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
    nom_voltage : 1.28;
    nom_temperature : -40;
    operating_conditions ("ss_n40C_1v28") {
        process : 1;
        voltage : 1.28;
        temperature : -40;
    }
    default_operating_conditions : "ss_n40C_1v28";
    voltage_map ("VPWR", 1.28);
    voltage_map ("VPB", 1.28);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.223607, 5");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    }
    cell ("keeper_latch") {
        area : 10.0096;
        cell_leakage_power : 0.008300568;
        leakage_power () {
            when : "!S&!R&Q";
            value : 0.008300507;
        }
        leakage_power () {
            when : "!S&!R&!Q";
            value : 0.0083006;
        }
        leakage_power () {
            when : "S&!R&Q";
            value : 0.008300547;
        }
        leakage_power () {
            when : "!S&R&!Q";
            value : 0.008300618;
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
            clear : "R";
            preset : "S";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.001032883;
            rise_capacitance : 0.001132698;
            fall_capacitance : 0.0009330688;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.223607, 5");
                    values ("0.08245853, 0.3090153, 4.149088");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-8.429582e-09, -5.00522e-09, -1.104994e-09, 3.9217e-11, 1.070561e-10, 2.253583e-10, 1.123469e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-2.378933e-09, -1.84076e-09, -2.138875e-09, -4.796014e-10, 2.721139e-10, 1.09633e-09, 3.321133e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001032883;
            rise_capacitance : 0.001132698;
            fall_capacitance : 0.0009330684;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.223607, 5");
                    values ("0.1083467, 0.3409103, 4.184959");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-8.429685e-09, -5.005341e-09, -1.105091e-09, 3.909136e-11, 1.068767e-10, 2.248078e-10, 1.117579e-10");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-2.379079e-09, -1.840913e-09, -2.139008e-09, -4.797838e-10, 2.717883e-10, 1.095836e-09, 3.312415e-10");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.09079979;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07859345, 0.09607977, 0.1337871, 0.2161406, 0.4065935, 0.856602, 1.925281", \
"0.08876592, 0.1061107, 0.1437776, 0.2262219, 0.4167787, 0.8668173, 1.935486", \
"0.1178418, 0.1348892, 0.1722517, 0.2547852, 0.445696, 0.896032, 1.964751", \
"0.2004015, 0.2171762, 0.2542261, 0.3366457, 0.5277906, 0.9785248, 2.047709", \
"0.4018687, 0.4195934, 0.4574213, 0.5400372, 0.7309688, 1.181834, 2.252425", \
"0.9034204, 0.9236525, 0.96357, 1.04687, 1.238182, 1.689112, 2.758401", \
"2.207722, 2.236019, 2.2818, 2.36627, 2.557007, 3.007413, 4.07699");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03486752, 0.05605474, 0.104061, 0.2162942, 0.4857961, 1.129003, 2.662288", \
"0.03484109, 0.05600808, 0.1041078, 0.2162807, 0.4858553, 1.129043, 2.662297", \
"0.0347079, 0.05584354, 0.1039601, 0.2161589, 0.4858593, 1.129303, 2.662432", \
"0.03502007, 0.05580178, 0.1037241, 0.2160514, 0.485813, 1.129851, 2.663163", \
"0.03982521, 0.06002016, 0.1066581, 0.217185, 0.4859699, 1.130406, 2.663929", \
"0.05394886, 0.07160613, 0.1143322, 0.2212668, 0.4879598, 1.130705, 2.665082", \
"0.09462709, 0.1052281, 0.1348495, 0.2291354, 0.4902873, 1.132188, 2.665475");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004785035, 0.004831888, 0.004881104, 0.004914423, 0.004928262, 0.004932301, 0.004934047", \
"0.004760589, 0.004801333, 0.004851675, 0.004891606, 0.004910664, 0.004916346, 0.004917712", \
"0.004710679, 0.004740775, 0.004786008, 0.004835465, 0.004872159, 0.004889635, 0.004896157", \
"0.004868061, 0.004890751, 0.004928833, 0.004977001, 0.005026552, 0.005063131, 0.005081943", \
"0.005490537, 0.005499585, 0.005522741, 0.005560419, 0.005609785, 0.005659064, 0.005695209", \
"0.007145111, 0.007128152, 0.007124894, 0.007142343, 0.007179436, 0.007228064, 0.007276888", \
"0.01132584, 0.01126243, 0.01122025, 0.01120429, 0.01121824, 0.01125407, 0.01130119");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.3832128, 0.3985119, 0.4243677, 0.4675819, 0.5442708, 0.6981407, 1.047125", \
"0.3928647, 0.4081656, 0.4340363, 0.4773208, 0.5541127, 0.7079889, 1.056952", \
"0.4194299, 0.4347299, 0.4605505, 0.5038275, 0.5806459, 0.7345525, 1.083584", \
"0.4993738, 0.5146153, 0.54041, 0.5836767, 0.6604598, 0.8143571, 1.163595", \
"0.7041258, 0.7193536, 0.7451316, 0.7883432, 0.8651798, 1.019075, 1.368251", \
"1.218764, 1.234039, 1.25987, 1.303208, 1.380179, 1.534138, 1.883256", \
"2.554513, 2.569839, 2.595706, 2.639153, 2.716341, 2.870516, 3.219664");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04356287, 0.05222568, 0.06918645, 0.1031805, 0.1772423, 0.3567454, 0.8054733", \
"0.04366574, 0.05227006, 0.06923914, 0.1034312, 0.1776123, 0.3568625, 0.8054812", \
"0.04366607, 0.05226025, 0.06924856, 0.1034356, 0.1776215, 0.3571729, 0.8059689", \
"0.04366909, 0.05223307, 0.06925817, 0.103455, 0.1776415, 0.357207, 0.806902", \
"0.04367065, 0.05226013, 0.06928263, 0.1033958, 0.1776022, 0.3572168, 0.8066596", \
"0.04384895, 0.05248119, 0.06948825, 0.103649, 0.1777633, 0.3572504, 0.8067603", \
"0.04402442, 0.05264731, 0.06971525, 0.1038821, 0.1778771, 0.3571879, 0.8068077");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004778697, 0.004838879, 0.004925508, 0.005021884, 0.005081274, 0.005101071, 0.005105279", \
"0.0047568, 0.004816666, 0.004904034, 0.00500078, 0.005060801, 0.005081322, 0.005085447", \
"0.004715393, 0.004773618, 0.004859296, 0.004955213, 0.005015101, 0.005036342, 0.005041893", \
"0.004880793, 0.004937253, 0.005020681, 0.005115466, 0.005176012, 0.005197795, 0.005202934", \
"0.00551526, 0.005570412, 0.005651439, 0.005744571, 0.005808194, 0.005830523, 0.005835298", \
"0.00719219, 0.007246198, 0.007323936, 0.007414972, 0.007484798, 0.007513123, 0.00751745", \
"0.0114072, 0.01146041, 0.0115347, 0.01162654, 0.01170464, 0.01174497, 0.01175416");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.09079979;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.3832128, 0.398512, 0.4243677, 0.4675821, 0.5442708, 0.6981407, 1.047125", \
"0.3928647, 0.4081656, 0.4340363, 0.4773208, 0.5541127, 0.7079889, 1.056952", \
"0.4194299, 0.4347299, 0.4605505, 0.5038275, 0.5806459, 0.7345525, 1.083584", \
"0.4993738, 0.5146153, 0.5404114, 0.5836767, 0.6604598, 0.8143571, 1.163595", \
"0.7041258, 0.7193536, 0.7451593, 0.7883432, 0.8651798, 1.019075, 1.368252", \
"1.218764, 1.234039, 1.259872, 1.303208, 1.380179, 1.534138, 1.883256", \
"2.554513, 2.569839, 2.59571, 2.639153, 2.716341, 2.870516, 3.219664");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04356287, 0.05222682, 0.06918645, 0.103181, 0.1772423, 0.3567454, 0.8054733", \
"0.04366574, 0.05227006, 0.06923914, 0.1034312, 0.1776123, 0.3568625, 0.8054812", \
"0.04366607, 0.05226028, 0.06924873, 0.1034356, 0.1776215, 0.3571729, 0.8059689", \
"0.0436691, 0.05223307, 0.06926316, 0.103455, 0.1776415, 0.357207, 0.806902", \
"0.04367065, 0.05226013, 0.0692844, 0.1033958, 0.1776022, 0.3572168, 0.8066594", \
"0.04384895, 0.05248119, 0.06948384, 0.103649, 0.1777633, 0.3572504, 0.8067603", \
"0.04402443, 0.05264731, 0.06973268, 0.1038821, 0.1778772, 0.3571886, 0.8068076");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004778697, 0.004838879, 0.004925508, 0.005021884, 0.005081274, 0.005101071, 0.005105279", \
"0.0047568, 0.004816666, 0.004904034, 0.00500078, 0.005060801, 0.005081322, 0.005085447", \
"0.004715393, 0.004773618, 0.004859296, 0.004955213, 0.005015101, 0.005036342, 0.005041893", \
"0.004880793, 0.004937253, 0.005020684, 0.005115466, 0.005176012, 0.005197795, 0.005202934", \
"0.00551526, 0.005570412, 0.005651411, 0.005744571, 0.005808194, 0.005830523, 0.005835298", \
"0.00719219, 0.007246198, 0.007323936, 0.007414972, 0.007484798, 0.007513123, 0.00751745", \
"0.0114072, 0.01146041, 0.01153494, 0.01162654, 0.01170464, 0.01174497, 0.01175416");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07859345, 0.09607974, 0.1337871, 0.2161406, 0.4065935, 0.856602, 1.925281", \
"0.08876592, 0.1061107, 0.1437776, 0.2262219, 0.4167787, 0.8668173, 1.935486", \
"0.1178418, 0.1348893, 0.1722517, 0.2547852, 0.445696, 0.896032, 1.964751", \
"0.2004015, 0.2171762, 0.2542261, 0.3366457, 0.5277906, 0.9785248, 2.047709", \
"0.4018687, 0.4195934, 0.4574213, 0.5400372, 0.7309688, 1.181834, 2.252425", \
"0.9034204, 0.9236525, 0.96357, 1.04687, 1.238182, 1.689112, 2.758401", \
"2.207722, 2.236019, 2.2818, 2.36627, 2.557007, 3.007413, 4.07699");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03486752, 0.05605475, 0.104061, 0.2162942, 0.4857961, 1.129003, 2.662288", \
"0.03484109, 0.05600808, 0.1041078, 0.2162807, 0.4858553, 1.129043, 2.662297", \
"0.0347079, 0.05584311, 0.1039601, 0.2161589, 0.4858591, 1.129303, 2.662432", \
"0.03502007, 0.05580178, 0.1037241, 0.2160514, 0.485813, 1.12985, 2.663164", \
"0.03982521, 0.06002016, 0.1066581, 0.217185, 0.4859704, 1.130406, 2.663929", \
"0.05394886, 0.07160613, 0.1143322, 0.2212668, 0.4879598, 1.130704, 2.665082", \
"0.09462709, 0.1052281, 0.1348495, 0.2291354, 0.4902873, 1.132188, 2.665475");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004785035, 0.004831888, 0.004881104, 0.004914423, 0.004928262, 0.004932301, 0.004934047", \
"0.004760589, 0.004801333, 0.004851675, 0.004891606, 0.004910664, 0.004916346, 0.004917712", \
"0.004710679, 0.004740776, 0.004786008, 0.004835465, 0.004872159, 0.004889635, 0.004896157", \
"0.004868061, 0.004890751, 0.004928833, 0.004977001, 0.005026552, 0.005063131, 0.005081943", \
"0.005490537, 0.005499585, 0.005522741, 0.005560419, 0.005609785, 0.005659064, 0.005695209", \
"0.007145111, 0.007128152, 0.007124894, 0.007142343, 0.007179436, 0.007228064, 0.007276888", \
"0.01132584, 0.01126243, 0.01122025, 0.01120429, 0.01121824, 0.01125407, 0.01130119");
                }
            }
        }
    }
}
