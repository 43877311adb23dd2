/* written by piqrit characterize --cell clock_buffer --corner tt_025C_1v80 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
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
            value : 0.7691558;
        }
        leakage_power () {
            when : "A";
            value : 0.387274;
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
            capacitance : 0.001608297;
            rise_capacitance : 0.001608492;
            fall_capacitance : 0.001608102;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0486309, 0.0520387, 0.0590106, 0.07335104, 0.105926, 0.1881333, 0.401931", \
"0.05321564, 0.05662323, 0.06359237, 0.07791946, 0.1104895, 0.1927114, 0.4065152", \
"0.064249, 0.06764906, 0.07459031, 0.08884679, 0.1213644, 0.2036325, 0.4174917", \
"0.08722791, 0.09101129, 0.09838548, 0.1128812, 0.1453335, 0.227605, 0.4415539", \
"0.1186055, 0.1235172, 0.1328545, 0.1493049, 0.1826096, 0.264946, 0.4788683", \
"0.1578329, 0.1639472, 0.1761118, 0.1970891, 0.2333728, 0.315743, 0.5297891", \
"0.2033867, 0.2107001, 0.2260767, 0.254134, 0.2996657, 0.3851938, 0.5992466");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05612343, 0.05953096, 0.06645096, 0.07968567, 0.1060014, 0.166295, 0.3202489", \
"0.06095722, 0.06435895, 0.07126774, 0.08449114, 0.1108144, 0.1711181, 0.3250763", \
"0.07267811, 0.07606672, 0.08293732, 0.09610669, 0.1224392, 0.1827884, 0.3367777", \
"0.09932559, 0.1028655, 0.1098938, 0.1231565, 0.1496069, 0.2100843, 0.3641547", \
"0.1400015, 0.1444296, 0.1531437, 0.1686528, 0.1971703, 0.2588192, 0.4128728", \
"0.1935641, 0.1991095, 0.2102498, 0.2301553, 0.2633944, 0.3276675, 0.482578", \
"0.2643706, 0.2711623, 0.2850426, 0.3105506, 0.3530107, 0.4243772, 0.5803597");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01160611, 0.01416401, 0.02027951, 0.03616997, 0.08027466, 0.2000032, 0.5147477", \
"0.01161155, 0.0141469, 0.02028462, 0.03617033, 0.08027712, 0.2000028, 0.5147478", \
"0.01161458, 0.01415624, 0.02031038, 0.03620584, 0.08029049, 0.200004, 0.5147477", \
"0.0139595, 0.01640481, 0.02210621, 0.03719828, 0.08052696, 0.2000177, 0.5147509", \
"0.01924, 0.02231419, 0.02826793, 0.04192485, 0.08265781, 0.2004985, 0.5147678", \
"0.02678792, 0.03086426, 0.03868911, 0.0525323, 0.08849079, 0.2019782, 0.5154199", \
"0.0390622, 0.04396638, 0.0545408, 0.07267196, 0.1060516, 0.2088852, 0.5173474");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0104064, 0.01278101, 0.01777184, 0.02877801, 0.05603333, 0.1298574, 0.3290083", \
"0.01040493, 0.01278379, 0.01777522, 0.0287867, 0.05603674, 0.1298579, 0.3290083", \
"0.01040964, 0.01279785, 0.01781466, 0.02884078, 0.0560624, 0.1298621, 0.3290084", \
"0.01158181, 0.01391843, 0.01875285, 0.02945235, 0.05634257, 0.1299342, 0.3290176", \
"0.01653286, 0.01925053, 0.02458734, 0.03506005, 0.06053847, 0.1316996, 0.3291644", \
"0.02469574, 0.02792304, 0.03454903, 0.04637926, 0.07009285, 0.1369433, 0.3313614", \
"0.03724096, 0.04083053, 0.04876535, 0.06383246, 0.08936902, 0.1494042, 0.3351635");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009823713, 0.009891565, 0.01008828, 0.01053325, 0.011112, 0.01150064, 0.01167469", \
"0.00969153, 0.009759081, 0.009953961, 0.01038694, 0.01096134, 0.01136367, 0.01154256", \
"0.009515659, 0.009576681, 0.009746014, 0.01011326, 0.01064415, 0.01109276, 0.01132112", \
"0.009553182, 0.009560071, 0.009618414, 0.00983131, 0.01025471, 0.01073866, 0.01106512", \
"0.01006753, 0.01000946, 0.009953212, 0.009980132, 0.010216, 0.01064391, 0.0110445", \
"0.01180511, 0.01164469, 0.01144094, 0.01125001, 0.01121236, 0.01144221, 0.01182089", \
"0.01694118, 0.01659336, 0.01613558, 0.0156479, 0.01521702, 0.0150571, 0.01522558");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01352944, 0.01366007, 0.01402267, 0.01468589, 0.01533145, 0.01569432, 0.01585037", \
"0.01341068, 0.01353896, 0.01389297, 0.01454186, 0.01519247, 0.01556611, 0.01572666", \
"0.01328264, 0.01339696, 0.01370701, 0.01428808, 0.01494261, 0.01537154, 0.01557025", \
"0.01327689, 0.01332975, 0.01352992, 0.01398359, 0.01463249, 0.01518351, 0.01548583", \
"0.01400329, 0.01390299, 0.01391342, 0.01417424, 0.01471532, 0.01533368, 0.01576309", \
"0.0163543, 0.01601806, 0.01565703, 0.01560511, 0.01592607, 0.01649002, 0.01700697", \
"0.02212069, 0.02155396, 0.02066487, 0.01997925, 0.01991006, 0.02026395, 0.02077189");
                }
            }
        }
    }
}
