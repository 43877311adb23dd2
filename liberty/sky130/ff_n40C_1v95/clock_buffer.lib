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
            value : 0.2488362;
        }
        leakage_power () {
            when : "A";
            value : 0.08717169;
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
            capacitance : 0.001636689;
            rise_capacitance : 0.001636689;
            fall_capacitance : 0.00163669;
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
                    values ("0.03515647, 0.03803007, 0.04417056, 0.05791633, 0.09260064, 0.1860594, 0.4414831", \
"0.03916723, 0.04203712, 0.04817539, 0.06189384, 0.09657685, 0.1900623, 0.4454934", \
"0.04869347, 0.05156538, 0.0576611, 0.07125524, 0.1058404, 0.1995097, 0.4549385", \
"0.06228011, 0.06585401, 0.07292116, 0.08707638, 0.1215774, 0.2151451, 0.4708524", \
"0.0756493, 0.07996336, 0.08883786, 0.1050462, 0.1398437, 0.2331695, 0.4891208", \
"0.08370277, 0.08867086, 0.09963048, 0.1203284, 0.1581503, 0.2512666, 0.506735", \
"0.07015827, 0.07583511, 0.08892526, 0.115848, 0.1642485, 0.2611548, 0.5183097");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.04475636, 0.04772733, 0.05387234, 0.06571626, 0.08996922, 0.148572, 0.3065622", \
"0.04916004, 0.05212622, 0.05824946, 0.07007602, 0.09432997, 0.1529425, 0.3109487", \
"0.06020207, 0.06315339, 0.06924969, 0.08102748, 0.1053, 0.1639559, 0.3220234", \
"0.08284883, 0.08610835, 0.0928036, 0.1052771, 0.129924, 0.1886751, 0.3468765", \
"0.1153829, 0.1193124, 0.1275152, 0.1426863, 0.1698105, 0.2297247, 0.3877723", \
"0.1633606, 0.1680246, 0.1778821, 0.1968009, 0.2292638, 0.2917302, 0.4500474", \
"0.2434973, 0.2490149, 0.2610172, 0.2844066, 0.326235, 0.3974476, 0.556786");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.00877168, 0.01107, 0.01690426, 0.03350058, 0.08234372, 0.2188219, 0.593825", \
"0.008781081, 0.01106944, 0.01690603, 0.03350823, 0.08235264, 0.2189815, 0.5938539", \
"0.00917538, 0.01137365, 0.01712709, 0.0336104, 0.08235305, 0.2191616, 0.5941307", \
"0.01215886, 0.014654, 0.02009062, 0.03524984, 0.08274544, 0.2190689, 0.5945682", \
"0.01615801, 0.01937689, 0.02576586, 0.03969232, 0.08414058, 0.2193932, 0.5948266", \
"0.02263286, 0.02641617, 0.03481295, 0.05017855, 0.08986784, 0.2206717, 0.5947731", \
"0.03515555, 0.03897767, 0.04926749, 0.07014541, 0.1093791, 0.2296267, 0.5987925");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.00826468, 0.01035812, 0.01478947, 0.02450134, 0.0495807, 0.121467, 0.3247754", \
"0.008274393, 0.01035808, 0.01479591, 0.02451478, 0.04958328, 0.1214804, 0.3248703", \
"0.008288807, 0.01038548, 0.01484985, 0.02456558, 0.04960332, 0.1214638, 0.3249335", \
"0.01038686, 0.01249104, 0.01695478, 0.0261778, 0.05031739, 0.1215935, 0.3249598", \
"0.01502754, 0.01737864, 0.02252363, 0.03231351, 0.05488761, 0.1235018, 0.3251053", \
"0.02200294, 0.02454309, 0.03043111, 0.04235234, 0.06451753, 0.1279797, 0.3266212", \
"0.0342618, 0.03680852, 0.04339156, 0.0576913, 0.08399824, 0.14113, 0.3297416");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01140558, 0.0114586, 0.0116577, 0.01219592, 0.01294159, 0.01343787, 0.01365475", \
"0.01124101, 0.01129152, 0.01148378, 0.0119857, 0.01271087, 0.01323869, 0.01347655", \
"0.01120849, 0.01121885, 0.01130984, 0.0116387, 0.01226535, 0.01287472, 0.01320504", \
"0.01164572, 0.01157907, 0.01151658, 0.01158838, 0.01198376, 0.01258176, 0.01301971", \
"0.01317979, 0.01300318, 0.01277079, 0.01255617, 0.01259343, 0.01300074, 0.0134751", \
"0.01814919, 0.01777922, 0.01729142, 0.01673056, 0.01625548, 0.01620545, 0.01652817", \
"0.03196178, 0.03126063, 0.03023733, 0.02910237, 0.02786999, 0.02689007, 0.02663687");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01609439, 0.01613575, 0.01651746, 0.01729215, 0.01802013, 0.01840697, 0.01856931", \
"0.01593714, 0.01596734, 0.01632708, 0.01707058, 0.01780518, 0.01821436, 0.01838947", \
"0.01583745, 0.01583986, 0.01612568, 0.01677316, 0.01753745, 0.01804, 0.01827529", \
"0.01644203, 0.01625393, 0.01631051, 0.01677423, 0.01751967, 0.01815737, 0.01850836", \
"0.01886016, 0.01833784, 0.01781281, 0.01793818, 0.01852675, 0.01922435, 0.01969379", \
"0.02471399, 0.02390551, 0.02259612, 0.02187585, 0.02214121, 0.02275687, 0.0233137", \
"0.03858605, 0.03752886, 0.03544636, 0.03296325, 0.03234436, 0.03267503, 0.03321423");
                }
            }
        }
    }
}
