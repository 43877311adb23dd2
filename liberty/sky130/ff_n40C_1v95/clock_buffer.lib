/* written by piqrit characterize --cell clock_buffer --corner ff_n40C_1v95 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_ff_n40C_1v95") {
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
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.168004;
        leakage_power () {
            when : "!A";
            value : 0.2488363;
        }
        leakage_power () {
            when : "A";
            value : 0.08717171;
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
            capacitance : 0.001636639;
            rise_capacitance : 0.001636735;
            fall_capacitance : 0.001636543;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.2133279;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03515366, 0.03801291, 0.04413998, 0.05789386, 0.09258767, 0.1860549, 0.4414809", \
"0.03916428, 0.04202356, 0.04814641, 0.06187208, 0.09654583, 0.1900371, 0.4454808", \
"0.0486932, 0.05155724, 0.0576342, 0.07123368, 0.1058079, 0.1993506, 0.4548692", \
"0.06228093, 0.06584207, 0.07289621, 0.08703574, 0.1215559, 0.2150066, 0.4705741", \
"0.07563459, 0.07993861, 0.0887981, 0.1049814, 0.1398082, 0.2331412, 0.4886923", \
"0.08368853, 0.08865889, 0.09961113, 0.1202814, 0.1580764, 0.2512018, 0.5066877", \
"0.07015718, 0.07584704, 0.08893079, 0.1158526, 0.1641233, 0.2611061, 0.5180116");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.04475416, 0.04772103, 0.0538664, 0.06569625, 0.08995268, 0.1485669, 0.3065653", \
"0.04916295, 0.05212254, 0.05825064, 0.07006136, 0.09432183, 0.1529464, 0.3109519", \
"0.06020434, 0.0631487, 0.06923807, 0.08100399, 0.1052835, 0.1639515, 0.3219882", \
"0.08286023, 0.0861124, 0.09280544, 0.1052689, 0.1299075, 0.1886826, 0.3467467", \
"0.1153967, 0.1193104, 0.1275098, 0.1426716, 0.1697591, 0.2296948, 0.3877801", \
"0.1633708, 0.1680223, 0.1778755, 0.1967615, 0.2292199, 0.2916775, 0.4500845", \
"0.2435211, 0.2490255, 0.2609963, 0.2843953, 0.3262462, 0.3973428, 0.5567647");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.008770635, 0.01103686, 0.01686019, 0.03347501, 0.08225041, 0.2187998, 0.5938124", \
"0.008775836, 0.01104058, 0.01686409, 0.03348232, 0.08225183, 0.2187998, 0.5938125", \
"0.009169292, 0.01135121, 0.01708042, 0.03358784, 0.08226788, 0.2188012, 0.5938128", \
"0.01214134, 0.01461537, 0.02000193, 0.03518245, 0.08264448, 0.2188125, 0.5938152", \
"0.01613256, 0.01933349, 0.02569471, 0.03954975, 0.08403683, 0.219182, 0.5938562", \
"0.02259385, 0.02636195, 0.03472096, 0.05005523, 0.08971046, 0.2203538, 0.5943401", \
"0.0350997, 0.03889476, 0.0491332, 0.06994598, 0.1090612, 0.2292428, 0.5978033");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.008267266, 0.01034387, 0.01475379, 0.02445325, 0.04953849, 0.1214274, 0.3247533", \
"0.008268306, 0.01034467, 0.0147607, 0.02446603, 0.04954353, 0.1214279, 0.3247533", \
"0.008280824, 0.0103694, 0.01481309, 0.02453068, 0.04957717, 0.1214319, 0.3247544", \
"0.01037009, 0.01247417, 0.0169027, 0.02613856, 0.05028345, 0.1215601, 0.3247618", \
"0.01500483, 0.01734891, 0.02247149, 0.0322096, 0.05479772, 0.123485, 0.3249886", \
"0.02197181, 0.02449644, 0.0303807, 0.04227733, 0.06437762, 0.1278907, 0.3265691", \
"0.03423058, 0.03674747, 0.04331307, 0.05756471, 0.08377018, 0.1409325, 0.3295801");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01139744, 0.01144973, 0.01164977, 0.01218951, 0.0129374, 0.01343405, 0.01365066", \
"0.01123294, 0.0112848, 0.01147826, 0.01198156, 0.01270849, 0.01323647, 0.01347388", \
"0.0111985, 0.01121036, 0.01130307, 0.01163363, 0.01226314, 0.01287182, 0.01320174", \
"0.01163457, 0.01156702, 0.0115046, 0.01157932, 0.0119806, 0.01258517, 0.01302059", \
"0.01316519, 0.0129898, 0.01275439, 0.01254203, 0.01258466, 0.01300093, 0.01348772", \
"0.01813141, 0.01776224, 0.01727154, 0.01670939, 0.0162388, 0.01619349, 0.01652823", \
"0.03194273, 0.03124147, 0.03020752, 0.0290635, 0.02783219, 0.02686715, 0.02658512");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01609054, 0.01612713, 0.01650838, 0.01728158, 0.01801234, 0.01840149, 0.0185641", \
"0.01592859, 0.01595923, 0.01631816, 0.01706, 0.01779937, 0.01820944, 0.01838429", \
"0.0158297, 0.01583217, 0.01611671, 0.01676482, 0.0175302, 0.01803243, 0.01826873", \
"0.01643184, 0.01623872, 0.01629445, 0.01675935, 0.01750426, 0.01814594, 0.01849828", \
"0.01885158, 0.01832537, 0.01779381, 0.01791773, 0.01850371, 0.01920379, 0.01968416", \
"0.02470544, 0.02389647, 0.02258246, 0.02185042, 0.02210463, 0.02272256, 0.02328929", \
"0.03857738, 0.03752247, 0.03543963, 0.03294418, 0.03230606, 0.03260806, 0.03315098");
                }
            }
        }
    }
}
