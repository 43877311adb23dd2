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
            value : 0.7691559;
        }
        leakage_power () {
            when : "A";
            value : 0.3872738;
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
            capacitance : 0.001608292;
            rise_capacitance : 0.001608293;
            fall_capacitance : 0.001608292;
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
                    values ("0.04865255, 0.0520696, 0.05905367, 0.07339464, 0.1059716, 0.1881652, 0.4019565", \
"0.05322133, 0.0566376, 0.06361945, 0.07794766, 0.1105145, 0.1927676, 0.4065408", \
"0.06424772, 0.06765471, 0.07461006, 0.08886926, 0.1213877, 0.2037491, 0.4176056", \
"0.08721702, 0.0910088, 0.09839839, 0.1128996, 0.1453568, 0.2277208, 0.4419386", \
"0.1185902, 0.1234976, 0.1328476, 0.1493398, 0.1826426, 0.2649502, 0.4789838", \
"0.157861, 0.1639723, 0.176133, 0.197145, 0.2334694, 0.3157627, 0.5298514", \
"0.2033817, 0.2106849, 0.2260675, 0.2541512, 0.2997563, 0.385255, 0.5995008");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05614615, 0.05955417, 0.06648232, 0.07972993, 0.1060491, 0.1663245, 0.3202611", \
"0.06095785, 0.0643639, 0.07127854, 0.08452127, 0.1108402, 0.1711275, 0.3250779", \
"0.07267895, 0.076074, 0.08294834, 0.09614405, 0.1224728, 0.1828052, 0.3368381", \
"0.09932197, 0.1028661, 0.1098857, 0.1231734, 0.1496281, 0.2100849, 0.364238", \
"0.139986, 0.1444223, 0.1531302, 0.168652, 0.1972148, 0.2588211, 0.4128553", \
"0.1935065, 0.1990735, 0.2102333, 0.2301223, 0.2634268, 0.3277071, 0.4825607", \
"0.2643271, 0.2711125, 0.28501, 0.3105019, 0.3530271, 0.4244537, 0.5803475");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0115664, 0.01415571, 0.02031926, 0.03622346, 0.08032636, 0.2000371, 0.5147546", \
"0.01157164, 0.01415865, 0.02032466, 0.03622467, 0.0803473, 0.2002197, 0.5147863", \
"0.01158159, 0.01416923, 0.02035271, 0.03624354, 0.08038676, 0.2003245, 0.5151468", \
"0.01393982, 0.01640675, 0.02215198, 0.03726695, 0.08062154, 0.2003424, 0.5156489", \
"0.01924221, 0.02234436, 0.02835267, 0.0420685, 0.08279822, 0.2007894, 0.5153936", \
"0.02681624, 0.03091107, 0.03875895, 0.05279339, 0.08869846, 0.2022261, 0.5161073", \
"0.03910033, 0.04404646, 0.05467719, 0.07290605, 0.1064979, 0.2091398, 0.5182583");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01038781, 0.01278033, 0.01780719, 0.02884496, 0.05609954, 0.1299081, 0.3290425", \
"0.01039212, 0.0127828, 0.01781329, 0.02885051, 0.05609683, 0.1299123, 0.3291762", \
"0.01039543, 0.01279245, 0.01783865, 0.02888864, 0.05613003, 0.1299238, 0.3292639", \
"0.01157502, 0.01391399, 0.01878049, 0.02952738, 0.05640258, 0.1299821, 0.3292879", \
"0.01653596, 0.01927203, 0.02463974, 0.03515578, 0.06067227, 0.1317494, 0.329378", \
"0.02472663, 0.02797222, 0.03462609, 0.04650828, 0.07025998, 0.1370793, 0.3314438", \
"0.03730098, 0.04092439, 0.04887934, 0.06399308, 0.089706, 0.1496195, 0.3355245");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009834264, 0.009902287, 0.0100982, 0.01054157, 0.0111202, 0.01150835, 0.01168239", \
"0.009698363, 0.00976544, 0.009959649, 0.01039101, 0.01096527, 0.01136743, 0.01154678", \
"0.009521101, 0.009581529, 0.009749387, 0.01011493, 0.01064512, 0.01109398, 0.01132303", \
"0.009558892, 0.00956595, 0.009625465, 0.009835666, 0.01025768, 0.01074564, 0.01107292", \
"0.01007475, 0.01001694, 0.009961865, 0.009987613, 0.01022028, 0.01064464, 0.01103935", \
"0.01181624, 0.01165544, 0.01145356, 0.01126489, 0.01122301, 0.01144819, 0.01181877", \
"0.01695421, 0.01660656, 0.01614972, 0.01566432, 0.01523657, 0.01507074, 0.01523805");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01353696, 0.01366896, 0.01403286, 0.01469754, 0.01534363, 0.01570409, 0.01585864", \
"0.01341714, 0.0135456, 0.01389973, 0.0145488, 0.0151998, 0.01557152, 0.01573095", \
"0.01328733, 0.01340214, 0.01371154, 0.01429306, 0.01494657, 0.0153749, 0.01557273", \
"0.01328246, 0.01333568, 0.01353568, 0.01399047, 0.01463844, 0.01518762, 0.01548997", \
"0.01400971, 0.01390935, 0.01392115, 0.01418183, 0.0147227, 0.01533922, 0.01576465", \
"0.01635843, 0.01602452, 0.01566637, 0.01561621, 0.01593695, 0.01649936, 0.01701145", \
"0.02212792, 0.02155996, 0.02067323, 0.01999378, 0.01992616, 0.02028232, 0.02078601");
                }
            }
        }
    }
}
