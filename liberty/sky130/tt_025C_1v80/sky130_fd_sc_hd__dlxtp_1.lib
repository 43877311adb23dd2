/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_025C_1v80 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_tt_025C_1v80") {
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
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
        index_2 ("0.01, 0.1225, 1.5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.1225, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.03650682;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.03590944;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.03712741;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.03707284;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.03589929;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.03961234;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.03341962;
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
            capacitance : 0.002044442;
            rise_capacitance : 0.002044532;
            fall_capacitance : 0.002044352;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.2034204, 0.2360668, 0.2932395", \
"0.1619009, 0.1937718, 0.2495062", \
"0.03660151, 0.06364967, 0.1068586");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.03291546, 0.08097753, 0.4067706", \
"-0.01547181, 0.03295389, 0.3573656", \
"-0.3750696, -0.3265743, -0.009654202");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.1964561, -0.229266, -0.2859796", \
"-0.1524941, -0.1860554, -0.2437866", \
"0.05394114, 0.02057337, -0.03571101");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.02456937, -0.07305728, -0.401184", \
"0.02519119, -0.02468658, -0.3515043", \
"0.3874524, 0.3387462, 0.01580376");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001982281;
            rise_capacitance : 0.001982853;
            fall_capacitance : 0.00198171;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    values ("0.1787109, 0.1834473, 0.3605957");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3104827, 0.3176997, 0.3347182, 0.3767288, 0.484446, 0.763752, 1.492265", \
"0.3149274, 0.322146, 0.3391658, 0.3811747, 0.4888914, 0.7681975, 1.496711", \
"0.3251877, 0.3324038, 0.349425, 0.3914338, 0.4991505, 0.7784553, 1.506969", \
"0.3439711, 0.3511872, 0.3682084, 0.4102172, 0.5179338, 0.7972397, 1.525752", \
"0.368352, 0.3755691, 0.3925877, 0.4345978, 0.5423144, 0.8216203, 1.550134", \
"0.3929945, 0.400215, 0.4172359, 0.4592444, 0.5669639, 0.8462726, 1.574787", \
"0.400877, 0.4080943, 0.4251164, 0.4671246, 0.5748402, 0.854146, 1.582661");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2100704, 0.2152307, 0.2261121, 0.2493044, 0.2981256, 0.4186395, 0.7384795", \
"0.2150445, 0.2202052, 0.2310873, 0.2540819, 0.3029483, 0.4235627, 0.7432532", \
"0.2282363, 0.2333975, 0.2442805, 0.2669881, 0.3159316, 0.4367711, 0.7561505", \
"0.2602518, 0.2654134, 0.2762968, 0.2987614, 0.347789, 0.4690702, 0.7879056", \
"0.322888, 0.3280491, 0.338934, 0.3613141, 0.4103771, 0.5322049, 0.8504705", \
"0.4249467, 0.4301127, 0.4410019, 0.4633515, 0.5124232, 0.6344888, 0.9525333", \
"0.5921942, 0.597368, 0.6082712, 0.6306147, 0.6797056, 0.8017756, 1.119817");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02569464, 0.03310607, 0.05351539, 0.1100804, 0.2611772, 0.6577026, 1.695422", \
"0.02570151, 0.03309765, 0.05351324, 0.1100812, 0.2611775, 0.6577024, 1.695422", \
"0.02569728, 0.03310192, 0.05351455, 0.1100812, 0.2611775, 0.6577025, 1.695422", \
"0.02569761, 0.03310125, 0.05351433, 0.1100812, 0.2611775, 0.6577025, 1.695422", \
"0.02569657, 0.03310635, 0.05351585, 0.1100808, 0.2611774, 0.6577026, 1.695422", \
"0.02570489, 0.0331068, 0.05351574, 0.1100815, 0.261178, 0.6577028, 1.695422", \
"0.02570711, 0.03310842, 0.05351876, 0.1100827, 0.2611783, 0.6577028, 1.695422");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01751804, 0.02121628, 0.03003895, 0.05171306, 0.1091789, 0.2664876, 0.684064", \
"0.01751602, 0.02121774, 0.03003706, 0.0517122, 0.1091732, 0.2664851, 0.6840641", \
"0.01751707, 0.02121803, 0.03003364, 0.05170984, 0.1091634, 0.2664797, 0.6840641", \
"0.01751502, 0.02121509, 0.03003468, 0.05171025, 0.1091537, 0.2664718, 0.684064", \
"0.01752499, 0.02121995, 0.03004563, 0.05171741, 0.1091518, 0.2664621, 0.684064", \
"0.01753885, 0.02124623, 0.03005979, 0.05173196, 0.1091576, 0.2664602, 0.6840642", \
"0.0176139, 0.02131274, 0.03012581, 0.05177567, 0.1091799, 0.2664643, 0.6840642");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0224533, 0.02251405, 0.02254111, 0.02357356, 0.02050041, 0.01517456, 0.02393856", \
"0.02234345, 0.02240448, 0.02245217, 0.02342529, 0.02048965, 0.01516227, 0.02379189", \
"0.02217867, 0.02223975, 0.02232022, 0.02317748, 0.02054099, 0.01522214, 0.02354764", \
"0.02211389, 0.0221753, 0.02229079, 0.0229251, 0.02099239, 0.01579071, 0.02330498", \
"0.02226741, 0.02232926, 0.02245552, 0.02280703, 0.02212507, 0.01772559, 0.023213", \
"0.02256961, 0.02263173, 0.0227587, 0.02299818, 0.02316561, 0.02116088, 0.02345913", \
"0.02350204, 0.02356384, 0.02369088, 0.02391492, 0.02417177, 0.02415456, 0.02444927");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02862768, 0.02874264, 0.02886759, 0.02978037, 0.02763761, 0.02389531, 0.02995619", \
"0.02846078, 0.02857589, 0.0287176, 0.02956288, 0.02751287, 0.02380378, 0.02973985", \
"0.02834344, 0.0284588, 0.02862744, 0.02935992, 0.02750672, 0.0238759, 0.02953974", \
"0.02833751, 0.02845309, 0.02865126, 0.02921598, 0.02781799, 0.02437055, 0.02940375", \
"0.02848293, 0.02859849, 0.02880552, 0.02917548, 0.02862382, 0.0257005, 0.02938451", \
"0.02877205, 0.02888698, 0.02909371, 0.02937671, 0.0294555, 0.02799086, 0.02962822", \
"0.02960856, 0.02972161, 0.02992588, 0.03018893, 0.03034489, 0.03026596, 0.03049552");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2837891, 0.2910388, 0.3081028, 0.3502887, 0.458014, 0.737412, 1.465975", \
"0.2884567, 0.295706, 0.31277, 0.3549523, 0.4626776, 0.7420748, 1.470637", \
"0.2990173, 0.3062671, 0.3233313, 0.3655002, 0.4732256, 0.7526161, 1.481172", \
"0.3218217, 0.3290716, 0.3461359, 0.3882797, 0.496004, 0.7753827, 1.503928", \
"0.3579728, 0.3652231, 0.3822879, 0.4244056, 0.5321294, 0.8114958, 1.540034", \
"0.4047019, 0.411955, 0.4290222, 0.4711134, 0.5788337, 0.858189, 1.586724", \
"0.4533322, 0.4605893, 0.4776593, 0.5197207, 0.6274334, 0.9067775, 1.635319");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.259275, 0.2644869, 0.2754226, 0.2977414, 0.3468206, 0.4688129, 0.7865999", \
"0.2639241, 0.2691349, 0.2800708, 0.3023886, 0.3514681, 0.4734597, 0.7912459", \
"0.2747063, 0.2799174, 0.2908532, 0.3131675, 0.362247, 0.4842377, 0.8020223", \
"0.2980596, 0.303272, 0.3142079, 0.3365168, 0.385596, 0.5075828, 0.8253642", \
"0.333621, 0.3388332, 0.34977, 0.3720701, 0.4211497, 0.5431336, 0.8609115", \
"0.3781079, 0.3833209, 0.3942573, 0.4165525, 0.4656322, 0.5876116, 0.9053884", \
"0.4187984, 0.4240122, 0.434951, 0.4572491, 0.5063307, 0.6283086, 0.9460903");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02573702, 0.03318193, 0.05358833, 0.1100987, 0.261175, 0.6577019, 1.695422", \
"0.02573157, 0.03318454, 0.05358863, 0.110098, 0.2611748, 0.6577018, 1.695422", \
"0.02573602, 0.03317815, 0.0535874, 0.1100986, 0.2611749, 0.657702, 1.695422", \
"0.02573558, 0.03317788, 0.05358736, 0.1100986, 0.2611749, 0.657702, 1.695422", \
"0.02573748, 0.03317964, 0.05358876, 0.1100987, 0.261175, 0.657702, 1.695422", \
"0.02575145, 0.03320075, 0.05360214, 0.1100998, 0.2611755, 0.6577027, 1.695422", \
"0.02578599, 0.03322967, 0.05361933, 0.1101056, 0.261176, 0.6577007, 1.695422");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01782856, 0.02146679, 0.03019578, 0.0517992, 0.1091768, 0.2664606, 0.6840639", \
"0.01783373, 0.02146535, 0.03020011, 0.05180098, 0.109178, 0.266461, 0.684064", \
"0.01783036, 0.02146599, 0.03020271, 0.05179985, 0.1091786, 0.2664612, 0.684064", \
"0.01782864, 0.02146773, 0.03019703, 0.05179904, 0.109177, 0.2664606, 0.6840639", \
"0.01783456, 0.02147019, 0.03019837, 0.05179889, 0.1091774, 0.266461, 0.6840639", \
"0.01783324, 0.02146946, 0.03020556, 0.0518006, 0.1091781, 0.2664619, 0.684064", \
"0.01785056, 0.02148187, 0.03020923, 0.05180669, 0.1091802, 0.2664619, 0.684064");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02936319, 0.029425, 0.02951975, 0.03026845, 0.02792327, 0.02269957, 0.03063797", \
"0.02928902, 0.02935088, 0.02945205, 0.03016923, 0.02792697, 0.02271757, 0.03054036", \
"0.02911177, 0.02917373, 0.02928544, 0.02993678, 0.02792369, 0.02275712, 0.03031211", \
"0.02880566, 0.02886779, 0.02899065, 0.02951717, 0.02799273, 0.02298102, 0.02990151", \
"0.02866561, 0.02872795, 0.02885541, 0.02919451, 0.02860042, 0.0243219, 0.0296022", \
"0.02875425, 0.02881643, 0.02894414, 0.02919117, 0.02934851, 0.02724854, 0.02964972", \
"0.02948445, 0.02954622, 0.02967308, 0.02991306, 0.03016883, 0.03010677, 0.03045016");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.03126557, 0.03138096, 0.03158769, 0.03188352, 0.03203518, 0.03214147, 0.03223161", \
"0.03116159, 0.03127696, 0.0314838, 0.03177824, 0.0319299, 0.03203599, 0.03212592", \
"0.0309423, 0.03105773, 0.0312648, 0.0315567, 0.03170834, 0.03181423, 0.03190377", \
"0.03060295, 0.03071846, 0.03092569, 0.03121414, 0.03136575, 0.03147114, 0.03156054", \
"0.03036412, 0.03047961, 0.03068699, 0.03096968, 0.03112119, 0.03122631, 0.03131491", \
"0.03041337, 0.03052884, 0.03073605, 0.03101051, 0.03116274, 0.0312639, 0.03135188", \
"0.03114164, 0.03125693, 0.03146393, 0.03173373, 0.03188641, 0.03198201, 0.03206636");
                }
            }
        }
    }
}
