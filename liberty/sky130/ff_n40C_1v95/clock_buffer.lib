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
"0.0486932, 0.05155724, 0.0576342, 0.07123356, 0.1058044, 0.1993496, 0.4548694", \
"0.06228093, 0.06584207, 0.07289621, 0.08703362, 0.1215413, 0.2149757, 0.4705519", \
"0.07563459, 0.07993861, 0.0887981, 0.1049857, 0.1397732, 0.2330889, 0.4885987", \
"0.08368853, 0.08865889, 0.09961113, 0.1202883, 0.1580826, 0.251164, 0.506578", \
"0.07015718, 0.07584802, 0.08893654, 0.1158785, 0.1641734, 0.2611055, 0.5179583");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.04475416, 0.04772103, 0.0538664, 0.06569625, 0.08995268, 0.1485669, 0.3065653", \
"0.04916295, 0.05212254, 0.05825064, 0.07006136, 0.09432183, 0.1529464, 0.3109519", \
"0.06020434, 0.0631487, 0.06923807, 0.08100413, 0.1052809, 0.1639499, 0.321987", \
"0.08286023, 0.0861124, 0.09280544, 0.10527, 0.1299147, 0.1886777, 0.3467476", \
"0.1153967, 0.1193104, 0.1275098, 0.1426729, 0.1697696, 0.2296996, 0.3877313", \
"0.1633708, 0.1680223, 0.1778755, 0.1967663, 0.2292485, 0.2916925, 0.4500325", \
"0.2435211, 0.2490256, 0.2610004, 0.2844119, 0.3262551, 0.3973836, 0.5567642");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.008770635, 0.01103686, 0.01686019, 0.03347501, 0.08225041, 0.2187998, 0.5938124", \
"0.008775836, 0.01104058, 0.01686409, 0.03348232, 0.08225183, 0.2187998, 0.5938125", \
"0.009169292, 0.01135121, 0.01708042, 0.03358641, 0.0822668, 0.2187997, 0.5938124", \
"0.01214134, 0.01461537, 0.02000193, 0.03518249, 0.08264327, 0.2188051, 0.5938125", \
"0.01613256, 0.01933349, 0.02569471, 0.03954731, 0.08402621, 0.2191803, 0.5938397", \
"0.02259385, 0.02636195, 0.03472096, 0.05005057, 0.08969708, 0.2203392, 0.5943208", \
"0.0350997, 0.0388932, 0.04912732, 0.06994853, 0.1090488, 0.2292106, 0.5977845");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.008267266, 0.01034387, 0.01475379, 0.02445325, 0.04953849, 0.1214274, 0.3247533", \
"0.008268306, 0.01034467, 0.0147607, 0.02446603, 0.04954353, 0.1214279, 0.3247533", \
"0.008280824, 0.0103694, 0.01481309, 0.02453065, 0.04957064, 0.1214306, 0.3247534", \
"0.01037009, 0.01247417, 0.0169027, 0.02613909, 0.05027333, 0.1215484, 0.3247554", \
"0.01500483, 0.01734891, 0.02247149, 0.03220942, 0.05478412, 0.1234558, 0.3249536", \
"0.02197181, 0.02449644, 0.0303807, 0.04227753, 0.06437342, 0.1278499, 0.3265342", \
"0.03423058, 0.03674718, 0.04331134, 0.05756092, 0.08375037, 0.1408943, 0.3295048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01139744, 0.01144973, 0.01164977, 0.01218951, 0.0129374, 0.01343405, 0.01365066", \
"0.01123294, 0.0112848, 0.01147826, 0.01198156, 0.01270849, 0.01323647, 0.01347388", \
"0.0111985, 0.01121036, 0.01130307, 0.01163362, 0.0122631, 0.01287226, 0.01320248", \
"0.01163457, 0.01156702, 0.0115046, 0.01157886, 0.01197733, 0.01257738, 0.01301635", \
"0.01316519, 0.0129898, 0.01275439, 0.01254276, 0.01257973, 0.01299068, 0.01346914", \
"0.01813141, 0.01776224, 0.01727154, 0.01670954, 0.01623898, 0.01618629, 0.01651024", \
"0.03194273, 0.03124144, 0.03020702, 0.02906411, 0.02783602, 0.02686619, 0.02657428");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01609054, 0.01612713, 0.01650838, 0.01728158, 0.01801234, 0.01840149, 0.0185641", \
"0.01592859, 0.01595923, 0.01631816, 0.01706, 0.01779937, 0.01820944, 0.01838429", \
"0.0158297, 0.01583217, 0.01611671, 0.01676482, 0.01753162, 0.01803403, 0.01826919", \
"0.01643184, 0.01623872, 0.01629445, 0.01675956, 0.01750706, 0.01814664, 0.01849952", \
"0.01885158, 0.01832537, 0.01779381, 0.01791777, 0.01850557, 0.01920601, 0.0196819", \
"0.02470544, 0.02389647, 0.02258246, 0.02185339, 0.02210872, 0.02272383, 0.02328657", \
"0.03857738, 0.03752256, 0.0354395, 0.03294614, 0.03230645, 0.03261145, 0.03315307");
                }
            }
        }
    }
}
