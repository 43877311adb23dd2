/* written by piqrit characterize --cell clock_buffer --corner tt_025C_1v80 from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_tt_025C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.5782149;
        leakage_power () {
            when : "!A";
            value : 0.769156;
        }
        leakage_power () {
            when : "A";
            value : 0.3872739;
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
            capacitance : 0.001608291;
            rise_capacitance : 0.001608285;
            fall_capacitance : 0.001608298;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04864703, 0.05205408, 0.05902409, 0.07336516, 0.1059441, 0.1881541, 0.4019522", \
"0.05321895, 0.05662562, 0.06359266, 0.07792047, 0.1104945, 0.192719, 0.4065233", \
"0.06424591, 0.0676451, 0.07458437, 0.08884174, 0.121363, 0.2036334, 0.4174934", \
"0.0872269, 0.09100997, 0.09838028, 0.1128745, 0.1453277, 0.2275919, 0.4415468", \
"0.1186037, 0.1235168, 0.1328544, 0.1493007, 0.1826042, 0.2649232, 0.4788051", \
"0.1578889, 0.1640057, 0.1761715, 0.1971428, 0.2334058, 0.3157216, 0.529715", \
"0.2034233, 0.2107392, 0.2261108, 0.2541644, 0.2997227, 0.3851769, 0.5991774");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05614265, 0.05955186, 0.06647215, 0.07970767, 0.1060242, 0.1663093, 0.3199896", \
"0.06096147, 0.06436468, 0.07127354, 0.08449778, 0.1108225, 0.1711278, 0.3248281", \
"0.0726745, 0.0760652, 0.0829369, 0.09610652, 0.1224405, 0.1827916, 0.3365743", \
"0.09932147, 0.1028631, 0.1098919, 0.1231534, 0.1496031, 0.2100804, 0.3640273", \
"0.1399979, 0.1444272, 0.153142, 0.1686498, 0.1971647, 0.2587996, 0.4127671", \
"0.1935265, 0.1990919, 0.2102436, 0.2301534, 0.2633938, 0.3276489, 0.482503", \
"0.264336, 0.2711325, 0.2850228, 0.310532, 0.3529877, 0.4243734, 0.5803009");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01157501, 0.01413308, 0.0202571, 0.03616265, 0.08027466, 0.2000031, 0.5147474", \
"0.01157806, 0.01411447, 0.02026259, 0.03616294, 0.08027699, 0.2000027, 0.5147475", \
"0.01158145, 0.01412372, 0.02028853, 0.03619826, 0.08029033, 0.2000029, 0.5147475", \
"0.01393146, 0.01637477, 0.02208328, 0.03718676, 0.08052634, 0.2000134, 0.5147475", \
"0.01922355, 0.02229592, 0.02824861, 0.04190968, 0.08265253, 0.2004976, 0.5147529", \
"0.02677287, 0.03084798, 0.03866735, 0.05251161, 0.08847762, 0.2019633, 0.5154034", \
"0.03905453, 0.04395616, 0.05452567, 0.07265219, 0.106027, 0.2088511, 0.517325");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01039044, 0.01276322, 0.01775767, 0.02876635, 0.05602816, 0.129857, 0.329008", \
"0.01038844, 0.0127668, 0.01776051, 0.02877485, 0.05603156, 0.1298569, 0.3290079", \
"0.01039379, 0.01278159, 0.01779958, 0.02882894, 0.05605384, 0.1298604, 0.3290074", \
"0.01156784, 0.01390177, 0.01873672, 0.02943887, 0.05633202, 0.1299153, 0.3290095", \
"0.0165223, 0.01923982, 0.0245756, 0.03504702, 0.06052462, 0.1316663, 0.32912", \
"0.02469762, 0.02791939, 0.03454317, 0.04637139, 0.07007704, 0.1369099, 0.331305", \
"0.03724397, 0.0408314, 0.04876451, 0.06382807, 0.08934208, 0.1493472, 0.3350857");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009845628, 0.00990439, 0.01010283, 0.01055149, 0.01112459, 0.01140465, 0.009719454", \
"0.009694361, 0.00976189, 0.009956557, 0.01038921, 0.01096403, 0.01136636, 0.009621172", \
"0.009515934, 0.009576931, 0.009746132, 0.01011321, 0.01064416, 0.01109266, 0.009478865", \
"0.009552047, 0.009558504, 0.009619243, 0.009830875, 0.01025449, 0.01074341, 0.009416447", \
"0.01006647, 0.01000847, 0.009952684, 0.009980224, 0.01021497, 0.01064139, 0.009856144", \
"0.01180601, 0.01164589, 0.01144264, 0.01125311, 0.01121358, 0.01144081, 0.01136284", \
"0.01694032, 0.01659322, 0.01613266, 0.01564547, 0.01521842, 0.01505591, 0.01518453");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01355113, 0.01366772, 0.01403449, 0.01470515, 0.01534502, 0.01561926, 0.01429844", \
"0.01341243, 0.01354066, 0.0138946, 0.01454434, 0.0151958, 0.01556935, 0.01421707", \
"0.01328233, 0.01339693, 0.0137073, 0.01428903, 0.01494428, 0.01537343, 0.01415351", \
"0.01327702, 0.01332955, 0.01352989, 0.01398396, 0.01463288, 0.01518421, 0.01425207", \
"0.01400305, 0.01390256, 0.01391298, 0.01417409, 0.0147154, 0.01533267, 0.01489385", \
"0.01635204, 0.01601704, 0.01565665, 0.01560509, 0.01592711, 0.01649037, 0.0166635", \
"0.02211967, 0.02155275, 0.020664, 0.01997786, 0.01990778, 0.02026452, 0.02074199");
                }
            }
        }
    }
}
