/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ff_n40C_1v95 --spec corners/sky130.toml --models older from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_ff_n40C_1v95") {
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
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.05795156;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.05192234;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.06414118;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.06362761;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.05194256;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.07098918;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.04508646;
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
            capacitance : 0.002132288;
            rise_capacitance : 0.002132291;
            fall_capacitance : 0.002132285;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.1087746, 0.1248525, 0.04081001", \
"0.07542812, 0.09183041, 0.009558592", \
"-0.04243206, -0.03097917, -0.08919101");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.02018609, 0.06300735, 0.3307199", \
"-0.02613467, 0.01775972, 0.2839153", \
"-0.3044069, -0.2624197, -0.004240574");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.1038146, -0.1207806, -0.03437407", \
"-0.06987439, -0.08642559, -0.0002056303", \
"0.122101, 0.1050057, 0.1935884");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("-0.01537586, -0.05948403, -0.3273378", \
"0.03105872, -0.01359552, -0.2803501", \
"0.3132807, 0.2692833, 0.007144179");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002566496, 0.002361707, 0.002146911, 0.002097678, 0.002548028, 0.004376209, 0.009700103");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01014326, 0.009894116, 0.009773551, 0.009877795, 0.01044215, 0.01221004, 0.01714795");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.002756114, 0.002550909, 0.002337618, 0.002286803, 0.002731418, 0.004552538, 0.009863734");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.009823576, 0.009574647, 0.009459279, 0.0095675, 0.01014451, 0.01191946, 0.01688638");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002070579;
            rise_capacitance : 0.002070573;
            fall_capacitance : 0.002070584;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.1225, 1.5");
                    values ("0.09211117, 0.09901454, 0.0204777");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01230258, 0.01211854, 0.01177353, 0.01154925, 0.01181686, 0.01339397, 0.01845141");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02170818, 0.0214353, 0.02122316, 0.0211181, 0.02153422, 0.02321356, 0.02805709");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.01249381, 0.01232614, 0.01201683, 0.01178283, 0.01203502, 0.01357064, 0.0185733");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values ("0.02142748, 0.02115055, 0.02091317, 0.02083479, 0.02125712, 0.02295764, 0.02784491");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2133279;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1742711, 0.1791025, 0.1910806, 0.2232048, 0.3105, 0.5484226, 1.199636", \
"0.177699, 0.1825137, 0.194491, 0.2266119, 0.3139139, 0.5518408, 1.203053", \
"0.1844588, 0.189272, 0.2012497, 0.233371, 0.3206732, 0.5586129, 1.209818", \
"0.1910732, 0.1958865, 0.2078636, 0.2399846, 0.3272883, 0.5652957, 1.216603", \
"0.1917761, 0.1965909, 0.2085646, 0.2406757, 0.3279919, 0.5659625, 1.217918", \
"0.1737967, 0.1786187, 0.190599, 0.2227167, 0.3100223, 0.5479513, 1.200101", \
"0.1050215, 0.1098419, 0.1218241, 0.1539542, 0.2412448, 0.4792202, 1.130529");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1225839, 0.1261683, 0.1338456, 0.1499693, 0.1873851, 0.2861412, 0.5565645", \
"0.1274302, 0.1309979, 0.1386778, 0.1548013, 0.192216, 0.2909812, 0.5614045", \
"0.1401189, 0.1436902, 0.1513675, 0.167492, 0.2049003, 0.3036565, 0.5741273", \
"0.1673295, 0.170897, 0.1785778, 0.1947022, 0.2321082, 0.3308667, 0.6014547", \
"0.2129266, 0.216498, 0.22418, 0.2403053, 0.2777124, 0.3764914, 0.6471553", \
"0.2914238, 0.2950012, 0.302704, 0.3188409, 0.3562043, 0.4549707, 0.7255816", \
"0.4401648, 0.4437504, 0.4514636, 0.4676532, 0.5050391, 0.6037679, 0.8744839");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01607262, 0.02085364, 0.03561051, 0.07961184, 0.2017673, 0.5373898, 1.458675", \
"0.01611003, 0.02084741, 0.03561027, 0.07959643, 0.2018424, 0.5374281, 1.458703", \
"0.0161101, 0.0208569, 0.0356034, 0.07959886, 0.2018953, 0.5378574, 1.458835", \
"0.01610421, 0.02085374, 0.03559832, 0.07959427, 0.2018911, 0.5380239, 1.459425", \
"0.01611591, 0.02085817, 0.035604, 0.07961153, 0.2018885, 0.5379427, 1.460787", \
"0.01611432, 0.02085546, 0.03560564, 0.07960072, 0.2018967, 0.5378276, 1.46085", \
"0.01615908, 0.02089877, 0.03561496, 0.07959838, 0.2019003, 0.5379884, 1.460141");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01123963, 0.01378254, 0.01983936, 0.03532474, 0.07921515, 0.2060109, 0.5577492", \
"0.01125109, 0.01378353, 0.01983961, 0.03532641, 0.07921581, 0.2060819, 0.5577807", \
"0.01125354, 0.01378247, 0.01983951, 0.03532793, 0.07921568, 0.2060888, 0.5579391", \
"0.01125424, 0.01378702, 0.01984101, 0.0353273, 0.07921645, 0.2060872, 0.5581511", \
"0.01127137, 0.01379842, 0.01985548, 0.03533411, 0.07921792, 0.206061, 0.5580676", \
"0.01130773, 0.01383122, 0.01988862, 0.03535604, 0.0792254, 0.2060236, 0.5579887", \
"0.01141615, 0.01394365, 0.01998931, 0.03541727, 0.0792504, 0.2060994, 0.5580075");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.02748926, 0.02753486, 0.02764514, 0.02787684, 0.02824177, 0.02857416, 0.02875939", \
"0.02725136, 0.02729289, 0.02740313, 0.02763501, 0.02799933, 0.02833169, 0.02851694", \
"0.02696937, 0.02701112, 0.02712104, 0.0273534, 0.02771732, 0.02804934, 0.02823444", \
"0.02685687, 0.02689816, 0.02700862, 0.02724053, 0.02760357, 0.02793556, 0.02812015", \
"0.02725918, 0.02730111, 0.02741119, 0.02764314, 0.02800369, 0.02833431, 0.02851925", \
"0.02904646, 0.0290888, 0.02919905, 0.02943104, 0.02977791, 0.03010633, 0.03029122", \
"0.03430264, 0.03434434, 0.03445473, 0.03468686, 0.0350328, 0.03535162, 0.03553738");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03460707, 0.03472842, 0.03495399, 0.03521208, 0.03542117, 0.03553658, 0.03564198", \
"0.03435426, 0.03447193, 0.03469741, 0.03495565, 0.03516361, 0.03527861, 0.035388", \
"0.03420633, 0.03432441, 0.03454967, 0.03480802, 0.03501413, 0.03512815, 0.03524599", \
"0.03424867, 0.03436611, 0.03459144, 0.03484985, 0.03505223, 0.03516495, 0.03529613", \
"0.03475595, 0.0348741, 0.03509857, 0.0353566, 0.0355553, 0.03566447, 0.03580135", \
"0.03648449, 0.03660069, 0.0368262, 0.03709108, 0.03726098, 0.03736676, 0.03748384", \
"0.04142027, 0.0415302, 0.04174624, 0.04201496, 0.04220745, 0.04229073, 0.04236655");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1567309, 0.1615666, 0.1735608, 0.2056927, 0.2930423, 0.5309813, 1.182173", \
"0.1603214, 0.1651408, 0.1771358, 0.209269, 0.2966236, 0.5345659, 1.185748", \
"0.1683464, 0.1731663, 0.1851602, 0.2172911, 0.3046485, 0.5426288, 1.193796", \
"0.1808241, 0.1856436, 0.1976384, 0.2297685, 0.3171205, 0.5550702, 1.206339", \
"0.1920543, 0.1968785, 0.2088724, 0.2409936, 0.3283363, 0.5663305, 1.217927", \
"0.191756, 0.1965847, 0.2085901, 0.2407104, 0.3280455, 0.5659687, 1.217433", \
"0.1533, 0.1581729, 0.1701696, 0.2022813, 0.2895518, 0.5275189, 1.178757");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.1487662, 0.1524036, 0.1601313, 0.1762915, 0.2136635, 0.3123633, 0.5828988", \
"0.1524357, 0.1560516, 0.1637794, 0.1799407, 0.2173109, 0.3160267, 0.5865531", \
"0.1608028, 0.1644184, 0.1721466, 0.188307, 0.2256772, 0.3244016, 0.5949467", \
"0.1732181, 0.1768358, 0.1845619, 0.2007236, 0.2380927, 0.3368136, 0.6074712", \
"0.1833667, 0.1869831, 0.1947121, 0.2108755, 0.2482377, 0.3469479, 0.6177451", \
"0.1791548, 0.1827779, 0.1905084, 0.2066683, 0.2440397, 0.3427691, 0.6132955", \
"0.1279208, 0.1315433, 0.1392814, 0.1554495, 0.1928225, 0.2915558, 0.5621408");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01599084, 0.0208135, 0.03558766, 0.07962551, 0.2017652, 0.5373903, 1.458677", \
"0.01601554, 0.02081102, 0.03559905, 0.0796224, 0.2018346, 0.5374694, 1.458701", \
"0.01601317, 0.02081251, 0.03560414, 0.07962268, 0.2019078, 0.5378823, 1.458843", \
"0.01600905, 0.02080949, 0.03558887, 0.07962248, 0.2018841, 0.537845, 1.459689", \
"0.01602416, 0.0208169, 0.03559375, 0.07956441, 0.2019208, 0.5379708, 1.460866", \
"0.01605407, 0.02084382, 0.03561867, 0.07960602, 0.201864, 0.537925, 1.460964", \
"0.01633344, 0.02106176, 0.03571773, 0.07961733, 0.2019119, 0.5378419, 1.459923");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.01149901, 0.01399944, 0.01998771, 0.03539445, 0.07922499, 0.2060127, 0.5577497", \
"0.01149887, 0.0140011, 0.01998231, 0.0353966, 0.07923137, 0.2060638, 0.5577739", \
"0.01150192, 0.01400059, 0.01998606, 0.03539563, 0.07923161, 0.2060517, 0.5579284", \
"0.01149972, 0.01400166, 0.01998168, 0.0353998, 0.07923187, 0.2060899, 0.5581036", \
"0.01150057, 0.01400001, 0.01998797, 0.03539519, 0.07923541, 0.2060821, 0.558169", \
"0.01150604, 0.01400728, 0.01999136, 0.03540076, 0.079237, 0.2060606, 0.5580501", \
"0.01153593, 0.01403404, 0.02001736, 0.03541405, 0.07924558, 0.2060897, 0.557966");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.0350917, 0.03514045, 0.03525414, 0.03549156, 0.03586147, 0.03619076, 0.03636587", \
"0.03491337, 0.03495699, 0.03507029, 0.0353077, 0.03567773, 0.03600622, 0.03618131", \
"0.03452503, 0.03456841, 0.03468239, 0.03491964, 0.03528938, 0.03561838, 0.03579342", \
"0.03421907, 0.03426135, 0.03437506, 0.03461352, 0.03498183, 0.03530989, 0.03548535", \
"0.03442668, 0.03447074, 0.03458361, 0.03482156, 0.03518527, 0.03551189, 0.03568848", \
"0.03598496, 0.03602815, 0.03613987, 0.03637583, 0.03673108, 0.03705543, 0.03723414", \
"0.04122482, 0.04126366, 0.04136901, 0.04159253, 0.04193137, 0.04225741, 0.04244814");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.00137188, 0.00376411, 0.0103278, 0.0283371, 0.0777501, 0.213328");
                    values ("0.03683094, 0.03695289, 0.03717625, 0.03743473, 0.03763409, 0.03773919, 0.03779828", \
"0.03665361, 0.03677013, 0.03699355, 0.0372514, 0.03745019, 0.03755506, 0.03761435", \
"0.0363246, 0.03644102, 0.03666438, 0.036922, 0.0371207, 0.03722529, 0.03728377", \
"0.03608832, 0.03620512, 0.03642828, 0.03668621, 0.03688325, 0.036986, 0.03704585", \
"0.03631667, 0.03643265, 0.0366562, 0.03691416, 0.03710719, 0.03720986, 0.03726903", \
"0.03782411, 0.03794103, 0.03816344, 0.03842162, 0.03860979, 0.03870972, 0.03876821", \
"0.0428346, 0.04295054, 0.04317488, 0.04343733, 0.04360561, 0.04370154, 0.04376164");
                }
            }
        }
    }
}
