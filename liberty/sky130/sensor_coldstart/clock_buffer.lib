/* written by piqrit characterize --cell clock_buffer --corner sensor_coldstart --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_sensor_coldstart") {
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
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.002445185;
        leakage_power () {
            when : "!A";
            value : 0.002444544;
        }
        leakage_power () {
            when : "A";
            value : 0.002445826;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.001268678;
            rise_capacitance : 0.001268678;
            fall_capacitance : 0.001268677;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 86.55;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2930917, 0.3163711, 0.3708632, 0.5047603, 0.8464411, 1.732973, 4.047322", \
"0.3267851, 0.3500155, 0.4044425, 0.5384151, 0.8802164, 1.767056, 4.081347", \
"0.4183136, 0.4415191, 0.4959725, 0.6295885, 0.9715462, 1.857984, 4.173136", \
"0.6671248, 0.6901058, 0.7441826, 0.8773254, 1.218726, 2.106948, 4.420829", \
"1.339439, 1.362664, 1.4166, 1.549182, 1.890232, 2.777208, 5.091991", \
"2.962856, 2.989749, 3.048268, 3.182286, 3.521849, 4.406534, 6.722826", \
"6.763527, 6.805548, 6.884911, 7.034562, 7.372643, 8.25134, 10.55989", \
"15.53052, 15.62118, 15.77913, 16.02524, 16.42063, 17.28713, 19.57845", \
"35.35203, 35.57108, 35.93671, 36.4651, 37.18509, 38.24209, 40.48402");
                }
                cell_fall ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.5013812, 0.5159773, 0.5443225, 0.5959357, 0.6937997, 0.9039293, 1.423768", \
"0.5349306, 0.5496178, 0.5780028, 0.6297098, 0.7276632, 0.9377403, 1.457535", \
"0.6271066, 0.6417883, 0.6701312, 0.7219415, 0.8199711, 1.030045, 1.549826", \
"0.8793736, 0.8938872, 0.9222072, 0.9741315, 1.072468, 1.282709, 1.802591", \
"1.571039, 1.585622, 1.61419, 1.666429, 1.764978, 1.975495, 2.49567", \
"3.436189, 3.454762, 3.489394, 3.548432, 3.651792, 3.863246, 4.382572", \
"7.874905, 7.91306, 7.981461, 8.088585, 8.245826, 8.496653, 9.021922", \
"18.18165, 18.26997, 18.42465, 18.65534, 18.96743, 19.39051, 20.02094", \
"41.55987, 41.77851, 42.15405, 42.69911, 43.40547, 44.28739, 45.43341");
                }
                rise_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08411723, 0.1116573, 0.1858284, 0.3852761, 0.9125848, 2.294573, 5.908826", \
"0.08408359, 0.1117023, 0.1858841, 0.3851208, 0.9123964, 2.29447, 5.908787", \
"0.08408635, 0.1116996, 0.1858141, 0.3849482, 0.9117624, 2.293489, 5.908601", \
"0.08419005, 0.1117851, 0.1858857, 0.3848792, 0.9114461, 2.291393, 5.906577", \
"0.08789439, 0.1144768, 0.1872768, 0.3852284, 0.9116509, 2.291913, 5.901821", \
"0.1249093, 0.1478751, 0.2130141, 0.3996947, 0.9171239, 2.293686, 5.903526", \
"0.2519554, 0.2688875, 0.3171309, 0.4683679, 0.9486482, 2.308161, 5.906008", \
"0.6317662, 0.6524196, 0.6984126, 0.8008112, 1.144382, 2.37807, 5.938309", \
"1.638692, 1.675251, 1.745023, 1.866291, 2.108837, 2.927585, 6.106843");
                }
                fall_transition ("delay_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.08343095, 0.09059849, 0.1072511, 0.1453339, 0.237177, 0.482515, 1.16008", \
"0.08355135, 0.09059581, 0.107193, 0.1453643, 0.2372543, 0.4828183, 1.160193", \
"0.0835552, 0.09062307, 0.1072317, 0.1453769, 0.2371435, 0.4827018, 1.160983", \
"0.08361473, 0.09074669, 0.1075527, 0.1456231, 0.2372072, 0.4827209, 1.161328", \
"0.0839951, 0.09131878, 0.1081864, 0.146154, 0.2374772, 0.4827523, 1.161285", \
"0.1175139, 0.1239231, 0.1381461, 0.1699672, 0.2514436, 0.4871778, 1.161652", \
"0.2739434, 0.2844814, 0.3039325, 0.3381984, 0.4041016, 0.588581, 1.199429", \
"0.6876405, 0.7098404, 0.7465338, 0.7982341, 0.8765479, 1.024517, 1.453016", \
"1.819671, 1.867808, 1.947835, 2.049131, 2.17278, 2.356943, 2.713209");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003147751, 0.00318404, 0.003243388, 0.003330987, 0.003416372, 0.003455361, 0.003463456", \
"0.003140938, 0.003177851, 0.003237015, 0.00332366, 0.003414557, 0.003462816, 0.003468871", \
"0.0031265, 0.00316283, 0.003218781, 0.003295633, 0.00338146, 0.003445224, 0.003465017", \
"0.003079737, 0.003108968, 0.003153559, 0.003215972, 0.003294102, 0.003372183, 0.003422796", \
"0.003004659, 0.003029814, 0.003067431, 0.003119207, 0.003185673, 0.003263911, 0.003335732", \
"0.00293319, 0.002955042, 0.002987339, 0.00303092, 0.00308641, 0.003153972, 0.003230092", \
"0.002871016, 0.002890268, 0.002918474, 0.002955808, 0.003002347, 0.003059399, 0.003127384", \
"0.002817754, 0.002834764, 0.002859603, 0.002892052, 0.002931848, 0.002979802, 0.003037646", \
"0.002773523, 0.002788362, 0.002810267, 0.002838671, 0.002873097, 0.002914053, 0.002962778");
                }
                fall_power ("energy_9x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81, 31.97, 86.55");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004429226, 0.004487045, 0.004572289, 0.004649071, 0.004682506, 0.004689152, 0.004689533", \
"0.00441661, 0.004475922, 0.004562902, 0.004646678, 0.004683007, 0.004686208, 0.004682852", \
"0.004396506, 0.004454418, 0.00453834, 0.004624855, 0.004671541, 0.004676213, 0.004668641", \
"0.004363381, 0.004413521, 0.004483252, 0.004563164, 0.004626463, 0.004650288, 0.004646818", \
"0.004295652, 0.00433508, 0.004393846, 0.004469747, 0.004547415, 0.004602183, 0.004620725", \
"0.004220183, 0.00425443, 0.004305955, 0.004374842, 0.004454398, 0.004529173, 0.004578404", \
"0.004148896, 0.004178932, 0.004224022, 0.004284648, 0.00435809, 0.004437519, 0.004509001", \
"0.00408189, 0.004107915, 0.004147631, 0.004201235, 0.004266594, 0.004340762, 0.004418483", \
"0.004022497, 0.00404451, 0.004079205, 0.004126479, 0.004184279, 0.004250688, 0.004324173");
                }
            }
        }
    }
}
