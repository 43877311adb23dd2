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
    lu_table_template ("delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_8x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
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
            capacitance : 0.001032884;
            rise_capacitance : 0.001132701;
            fall_capacitance : 0.0009330681;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "S";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    values ("0.08245853, 0.09135018, 0.1053174, 0.125645, 0.1599016, 0.2174306, 0.3090153, 0.4540621, 0.6830508, 1.049827, 1.636661, 2.587241, 4.149088");
                }
            }
            internal_power () {
                when : "!R&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-8.429582e-09, -5.00522e-09, -1.104994e-09, 3.9217e-11, 1.070561e-10, 6.537098e-11, 2.253583e-10, 1.123469e-10");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-2.378933e-09, -1.84076e-09, -2.138875e-09, -4.796014e-10, 2.721139e-10, 6.197006e-10, 1.09633e-09, 3.321133e-10");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001032884;
            rise_capacitance : 0.0011327;
            fall_capacitance : 0.0009330682;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "R";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    values ("0.1083467, 0.1182744, 0.1333376, 0.1558388, 0.1914871, 0.2482039, 0.3409103, 0.4828562, 0.7072724, 1.071987, 1.663492, 2.621911, 4.184959");
                }
            }
            internal_power () {
                when : "!S&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-8.429685e-09, -5.005341e-09, -1.105091e-09, 3.909136e-11, 1.068767e-10, 6.494487e-11, 2.248078e-10, 1.117579e-10");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-2.379079e-09, -1.840913e-09, -2.139008e-09, -4.797838e-10, 2.717883e-10, 6.193294e-10, 1.095836e-09, 3.312415e-10");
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
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07859345, 0.09607977, 0.1337871, 0.2161406, 0.4065935, 0.856602, 1.925281", \
"0.08876592, 0.1061107, 0.1437776, 0.2262219, 0.4167787, 0.8668173, 1.935486", \
"0.1178418, 0.1348892, 0.1722517, 0.2547852, 0.445696, 0.896032, 1.964751", \
"0.2004015, 0.2171762, 0.2542261, 0.3366457, 0.5277906, 0.9785248, 2.047709", \
"0.4018687, 0.4195934, 0.4574213, 0.5400372, 0.7309688, 1.181834, 2.252425", \
"0.5951093, 0.6137332, 0.6523887, 0.735328, 0.9266203, 1.377392, 2.448566", \
"0.9034185, 0.9236525, 0.9635816, 1.046876, 1.238181, 1.689095, 2.758401", \
"2.207722, 2.236016, 2.281797, 2.36627, 2.557007, 3.007417, 4.07699");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03486752, 0.05605474, 0.104061, 0.2162942, 0.4857961, 1.129003, 2.662288", \
"0.03484109, 0.05600808, 0.1041078, 0.2162807, 0.4858553, 1.129043, 2.662297", \
"0.0347079, 0.05584354, 0.1039601, 0.2161589, 0.4858593, 1.129303, 2.662432", \
"0.03502007, 0.05580178, 0.1037241, 0.2160514, 0.485813, 1.129851, 2.663163", \
"0.03982521, 0.06002016, 0.1066581, 0.217185, 0.4859699, 1.130406, 2.663929", \
"0.04486584, 0.06427877, 0.1095892, 0.2190791, 0.4868157, 1.130234, 2.664156", \
"0.05395441, 0.07161364, 0.1143544, 0.22127, 0.4879469, 1.130989, 2.665082", \
"0.0945434, 0.10522, 0.1348411, 0.229135, 0.4902918, 1.131897, 2.665475");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004785035, 0.004831888, 0.004881104, 0.004914423, 0.004928262, 0.004932301, 0.004934047", \
"0.004760589, 0.004801333, 0.004851675, 0.004891606, 0.004910664, 0.004916346, 0.004917712", \
"0.004710679, 0.004740775, 0.004786008, 0.004835465, 0.004872159, 0.004889635, 0.004896157", \
"0.004868061, 0.004890751, 0.004928833, 0.004977001, 0.005026552, 0.005063131, 0.005081943", \
"0.005490537, 0.005499585, 0.005522741, 0.005560419, 0.005609785, 0.005659064, 0.005695209", \
"0.006126469, 0.00612393, 0.006135961, 0.006165097, 0.006209421, 0.006261095, 0.006304649", \
"0.007145463, 0.007127555, 0.007124541, 0.007141873, 0.007179081, 0.007227714, 0.007276536", \
"0.01132589, 0.01126235, 0.01122019, 0.01120424, 0.0112182, 0.01125414, 0.01130114");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.3832128, 0.3985119, 0.4243677, 0.4675819, 0.5442708, 0.6981407, 1.047125", \
"0.3928647, 0.4081656, 0.4340363, 0.4773208, 0.5541127, 0.7079889, 1.056952", \
"0.4194299, 0.4347299, 0.4605505, 0.5038275, 0.5806459, 0.7345525, 1.083584", \
"0.4993738, 0.5146153, 0.54041, 0.5836767, 0.6604598, 0.8143571, 1.163595", \
"0.7041258, 0.7193536, 0.7451316, 0.7883432, 0.8651798, 1.019075, 1.368251", \
"0.9025402, 0.917811, 0.9436082, 0.9868361, 1.06371, 1.217619, 1.566602", \
"1.218774, 1.234041, 1.259876, 1.303212, 1.38018, 1.53416, 1.883209", \
"2.554524, 2.569855, 2.595743, 2.639132, 2.716343, 2.870483, 3.219564");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04356287, 0.05222568, 0.06918645, 0.1031805, 0.1772423, 0.3567454, 0.8054733", \
"0.04366574, 0.05227006, 0.06923914, 0.1034312, 0.1776123, 0.3568625, 0.8054812", \
"0.04366607, 0.05226025, 0.06924856, 0.1034356, 0.1776215, 0.3571729, 0.8059689", \
"0.04366909, 0.05223307, 0.06925817, 0.103455, 0.1776415, 0.357207, 0.806902", \
"0.04367065, 0.05226013, 0.06928263, 0.1033958, 0.1776022, 0.3572168, 0.8066596", \
"0.04377759, 0.05235343, 0.06937754, 0.1034511, 0.177655, 0.3571006, 0.8067676", \
"0.04384768, 0.0524732, 0.06950768, 0.1036519, 0.1777649, 0.3571308, 0.8067873", \
"0.04402347, 0.0526417, 0.06974867, 0.1038254, 0.1778613, 0.3573236, 0.806796");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004778697, 0.004838879, 0.004925508, 0.005021884, 0.005081274, 0.005101071, 0.005105279", \
"0.0047568, 0.004816666, 0.004904034, 0.00500078, 0.005060801, 0.005081322, 0.005085447", \
"0.004715393, 0.004773618, 0.004859296, 0.004955213, 0.005015101, 0.005036342, 0.005041893", \
"0.004880793, 0.004937253, 0.005020681, 0.005115466, 0.005176012, 0.005197795, 0.005202934", \
"0.00551526, 0.005570412, 0.005651439, 0.005744571, 0.005808194, 0.005830523, 0.005835298", \
"0.006160687, 0.006215834, 0.006294352, 0.006386962, 0.006453456, 0.006478169, 0.006482822", \
"0.007192255, 0.007246413, 0.007324162, 0.007415182, 0.007484732, 0.007513089, 0.007517383", \
"0.0114071, 0.01146089, 0.01153522, 0.01162664, 0.01170474, 0.01174499, 0.0117545");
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
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.3832128, 0.398512, 0.4243677, 0.4675821, 0.5442708, 0.6981407, 1.047125", \
"0.3928647, 0.4081656, 0.4340363, 0.4773208, 0.5541127, 0.7079889, 1.056952", \
"0.4194299, 0.4347299, 0.4605505, 0.5038275, 0.5806459, 0.7345525, 1.083584", \
"0.4993738, 0.5146153, 0.5404114, 0.5836767, 0.6604598, 0.8143571, 1.163595", \
"0.7041258, 0.7193536, 0.7451593, 0.7883432, 0.8651798, 1.019075, 1.368252", \
"0.9025402, 0.917811, 0.9436152, 0.9868361, 1.06371, 1.217619, 1.566602", \
"1.218774, 1.234041, 1.259883, 1.303212, 1.38018, 1.534155, 1.883211", \
"2.554524, 2.569855, 2.595713, 2.639132, 2.716343, 2.870479, 3.21956");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04356287, 0.05222682, 0.06918645, 0.103181, 0.1772423, 0.3567454, 0.8054733", \
"0.04366574, 0.05227006, 0.06923914, 0.1034312, 0.1776123, 0.3568625, 0.8054812", \
"0.04366607, 0.05226028, 0.06924873, 0.1034356, 0.1776215, 0.3571729, 0.8059689", \
"0.0436691, 0.05223307, 0.06926316, 0.103455, 0.1776415, 0.357207, 0.806902", \
"0.04367065, 0.05226013, 0.0692844, 0.1033958, 0.1776022, 0.3572168, 0.8066594", \
"0.04377756, 0.05235343, 0.06938681, 0.1034511, 0.177655, 0.3571027, 0.8067676", \
"0.04384767, 0.05247315, 0.06951131, 0.1036519, 0.1777649, 0.3572016, 0.8067867", \
"0.04402347, 0.0526417, 0.06972739, 0.1038254, 0.1778613, 0.35733, 0.8067978");
                }
            }
            internal_power () {
                related_pin : "S";
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004778697, 0.004838879, 0.004925508, 0.005021884, 0.005081274, 0.005101071, 0.005105279", \
"0.0047568, 0.004816666, 0.004904034, 0.00500078, 0.005060801, 0.005081322, 0.005085447", \
"0.004715393, 0.004773618, 0.004859296, 0.004955213, 0.005015101, 0.005036342, 0.005041893", \
"0.004880793, 0.004937253, 0.005020684, 0.005115466, 0.005176012, 0.005197795, 0.005202934", \
"0.00551526, 0.005570412, 0.005651411, 0.005744571, 0.005808194, 0.005830523, 0.005835298", \
"0.006160687, 0.006215834, 0.006294355, 0.006386962, 0.006453456, 0.00647817, 0.006482822", \
"0.007192255, 0.007246413, 0.007324292, 0.007415182, 0.007484732, 0.00751307, 0.007517383", \
"0.0114071, 0.01146089, 0.01153519, 0.01162664, 0.01170474, 0.01174497, 0.0117545");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07859345, 0.09607974, 0.1337871, 0.2161406, 0.4065935, 0.856602, 1.925281", \
"0.08876592, 0.1061107, 0.1437776, 0.2262219, 0.4167787, 0.8668173, 1.935486", \
"0.1178418, 0.1348893, 0.1722517, 0.2547852, 0.445696, 0.896032, 1.964751", \
"0.2004015, 0.2171762, 0.2542261, 0.3366457, 0.5277906, 0.9785248, 2.047709", \
"0.4018687, 0.4195934, 0.4574213, 0.5400372, 0.7309688, 1.181834, 2.252425", \
"0.5951093, 0.6137332, 0.6523887, 0.735328, 0.9266203, 1.377392, 2.448566", \
"0.9034185, 0.9236525, 0.9635816, 1.046876, 1.238181, 1.689095, 2.758401", \
"2.207722, 2.236016, 2.281797, 2.36627, 2.557007, 3.007417, 4.07699");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03486752, 0.05605475, 0.104061, 0.2162942, 0.4857961, 1.129003, 2.662288", \
"0.03484109, 0.05600808, 0.1041078, 0.2162807, 0.4858553, 1.129043, 2.662297", \
"0.0347079, 0.05584311, 0.1039601, 0.2161589, 0.4858591, 1.129303, 2.662432", \
"0.03502007, 0.05580178, 0.1037241, 0.2160514, 0.485813, 1.12985, 2.663164", \
"0.03982521, 0.06002016, 0.1066581, 0.217185, 0.4859704, 1.130406, 2.663929", \
"0.04486584, 0.06427877, 0.1095892, 0.2190791, 0.4868157, 1.130235, 2.664156", \
"0.05395441, 0.07161364, 0.1143544, 0.22127, 0.4879474, 1.13099, 2.665082", \
"0.0945434, 0.10522, 0.1348411, 0.229135, 0.4902902, 1.131897, 2.665475");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004785035, 0.004831888, 0.004881104, 0.004914423, 0.004928262, 0.004932301, 0.004934047", \
"0.004760589, 0.004801333, 0.004851675, 0.004891606, 0.004910664, 0.004916346, 0.004917712", \
"0.004710679, 0.004740776, 0.004786008, 0.004835465, 0.004872159, 0.004889635, 0.004896157", \
"0.004868061, 0.004890751, 0.004928833, 0.004977001, 0.005026552, 0.005063131, 0.005081943", \
"0.005490537, 0.005499585, 0.005522741, 0.005560419, 0.005609785, 0.005659064, 0.005695209", \
"0.006126469, 0.00612393, 0.006135961, 0.006165097, 0.006209421, 0.006261095, 0.006304649", \
"0.007145463, 0.007127555, 0.007124541, 0.007141873, 0.007179081, 0.007227714, 0.007276536", \
"0.01132589, 0.01126235, 0.01122019, 0.01120424, 0.0112182, 0.01125414, 0.01130114");
                }
            }
        }
    }
}
