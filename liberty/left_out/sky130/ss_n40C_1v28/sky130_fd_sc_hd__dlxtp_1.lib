/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_ss_n40C_1v28") {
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
    lu_table_template ("constraint_15x15") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
        index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.0132224;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01333074;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01312206;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01310857;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01333899;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01312409;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01330996;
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
            capacitance : 0.001815133;
            rise_capacitance : 0.001815135;
            fall_capacitance : 0.001815131;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    values ("1.500221, 1.504879, 1.512771, 1.526175, 1.538942, 1.566875, 1.619587, 1.696896, 1.831088, 2.031583, 2.33868, 2.549569, 2.808592, 3.13451, 3.524674", \
"1.49626, 1.500896, 1.508743, 1.512246, 1.534701, 1.562402, 1.614749, 1.691421, 1.824579, 2.023329, 2.335684, 2.54545, 2.80306, 3.1272, 3.529061", \
"1.486387, 1.490966, 1.498728, 1.50205, 1.524256, 1.55152, 1.603145, 1.684123, 1.815708, 2.011813, 2.319815, 2.53556, 2.790404, 3.111042, 3.508466", \
"1.463196, 1.46767, 1.475257, 1.488145, 1.509986, 1.53658, 1.587111, 1.666231, 1.794719, 1.999338, 2.301401, 2.512919, 2.772702, 3.099994, 3.492755", \
"1.440088, 1.444431, 1.451797, 1.454297, 1.47541, 1.500672, 1.549043, 1.635762, 1.765202, 1.968946, 2.275825, 2.4901, 2.742928, 3.073469, 3.471131", \
"1.387814, 1.391905, 1.393791, 1.405588, 1.425607, 1.454126, 1.499406, 1.586763, 1.720404, 1.919057, 2.232076, 2.435721, 2.695908, 3.024485, 3.420459", \
"1.30755, 1.311267, 1.317579, 1.328354, 1.346674, 1.377604, 1.423545, 1.509114, 1.642867, 1.843201, 2.152872, 2.366746, 2.62906, 2.94873, 3.34837", \
"1.184442, 1.187585, 1.198416, 1.207662, 1.223427, 1.255735, 1.300226, 1.386486, 1.5213, 1.721655, 2.030766, 2.246539, 2.49955, 2.832571, 3.222979", \
"0.9953103, 0.9976537, 1.007564, 1.020489, 1.032605, 1.065309, 1.112172, 1.195847, 1.332722, 1.530322, 1.839321, 2.055595, 2.318266, 2.63854, 3.043379", \
"0.7235485, 0.7248681, 0.733762, 0.7445427, 0.7652513, 0.7916027, 0.840704, 0.9274708, 1.056874, 1.261315, 1.577532, 1.785744, 2.046462, 2.375762, 2.77808", \
"0.2808655, 0.2847633, 0.2907706, 0.2991665, 0.3143409, 0.3370687, 0.3742049, 0.4369205, 0.5554923, 0.7581659, 1.099494, 1.332847, 1.616247, 1.968257, 2.396143", \
"-0.02989871, -0.02573584, -0.01863589, -0.007804248, 0.009472832, 0.03758601, 0.08565869, 0.1657653, 0.2812534, 0.4585476, 0.7509887, 0.961634, 1.225236, 1.562507, 1.966467", \
"-0.3879795, -0.3868786, -0.3792369, -0.3702053, -0.3505177, -0.3233565, -0.2730505, -0.1911714, -0.06161272, 0.1214442, 0.3976076, 0.6001074, 0.8549256, 1.166595, 1.577664", \
"-0.835082, -0.8314853, -0.823469, -0.8116172, -0.7912541, -0.7639667, -0.7158173, -0.6322571, -0.5023046, -0.3061069, -0.0242477, 0.1680486, 0.4138878, 0.719078, 1.114773", \
"-1.383568, -1.379624, -1.370727, -1.364223, -1.341969, -1.31935, -1.267855, -1.185709, -1.050912, -0.8550913, -0.5555736, -0.3611076, -0.1249892, 0.1760031, 0.5590076");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    values ("0.05965814, 0.06275212, 0.06807235, 0.07830952, 0.0967799, 0.1306744, 0.1896356, 0.2899871, 0.4627006, 0.7544538, 1.25304, 1.612936, 2.090644, 2.688375, 3.434638", \
"0.05683543, 0.05937134, 0.06523821, 0.07490064, 0.09391516, 0.1277926, 0.1855023, 0.2869823, 0.459515, 0.7508605, 1.248566, 1.616636, 2.084361, 2.680617, 3.439088", \
"0.05062126, 0.05369694, 0.05898534, 0.06918053, 0.08758014, 0.1213895, 0.180194, 0.2802281, 0.4523015, 0.7491946, 1.246375, 1.604943, 2.080744, 2.675699, 3.432315", \
"0.03713364, 0.04074487, 0.04654984, 0.05724354, 0.07612843, 0.1098067, 0.1683702, 0.2705743, 0.4420543, 0.737674, 1.232109, 1.597341, 2.071276, 2.663489, 3.416276", \
"0.01008694, 0.01335749, 0.01992069, 0.03249101, 0.05351363, 0.08867817, 0.1486825, 0.251525, 0.4246397, 0.7181423, 1.21603, 1.578488, 2.048431, 2.647036, 3.394186", \
"-0.02491599, -0.02199868, -0.01640593, -0.005722265, 0.0144538, 0.05132115, 0.1125135, 0.2168269, 0.3877719, 0.6868117, 1.177705, 1.543298, 2.016617, 2.619146, 3.371331", \
"-0.08457518, -0.0817716, -0.07634084, -0.06557602, -0.04694192, -0.0124528, 0.04966062, 0.1545239, 0.3278123, 0.6271665, 1.121976, 1.488418, 1.9616, 2.550534, 3.312663", \
"-0.1878034, -0.1845374, -0.1793386, -0.1688999, -0.1501167, -0.1160017, -0.0563663, 0.04788928, 0.2230077, 0.5177889, 1.021705, 1.38392, 1.860308, 2.451207, 3.200429", \
"-0.36264, -0.3581798, -0.3519133, -0.3417985, -0.3234705, -0.289985, -0.2307411, -0.12876, 0.04562831, 0.3413763, 0.8451621, 1.206211, 1.677436, 2.283136, 3.034538", \
"-0.6556303, -0.6542035, -0.6480127, -0.6380869, -0.6198988, -0.5863809, -0.5238283, -0.4225112, -0.2509359, 0.04343447, 0.5440057, 0.9089216, 1.390069, 1.987579, 2.736828", \
"-1.153814, -1.148979, -1.146107, -1.135675, -1.116334, -1.084179, -1.024819, -0.9226142, -0.7473655, -0.4562579, 0.04144455, 0.4081421, 0.8821528, 1.488275, 2.251556", \
"-1.517529, -1.51638, -1.509362, -1.50221, -1.481312, -1.450809, -1.391264, -1.286866, -1.117162, -0.8199773, -0.3241518, 0.04086905, 0.5164397, 1.118143, 1.88668", \
"-1.995433, -1.989575, -1.986339, -1.978353, -1.959513, -1.925292, -1.868376, -1.76302, -1.589756, -1.298629, -0.797992, -0.433507, 0.03829242, 0.6420611, 1.401652", \
"-2.608823, -2.601995, -2.598112, -2.588603, -2.571722, -2.536839, -2.481284, -2.38237, -2.210424, -1.910779, -1.418784, -1.049101, -0.5758695, 0.0228807, 0.7786336", \
"-3.386333, -3.381209, -3.376193, -3.367383, -3.349288, -3.315571, -3.259723, -3.159094, -2.988543, -2.694208, -2.192956, -1.827245, -1.355417, -0.7581315, -0.005513628");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    values ("-1.2684, -1.272428, -1.279268, -1.290922, -1.310692, -1.333945, -1.389238, -1.475932, -1.608935, -1.814005, -2.127588, -2.331731, -2.602369, -2.920258, -3.3293", \
"-1.263909, -1.267915, -1.274711, -1.286286, -1.305944, -1.328964, -1.383915, -1.470015, -1.602017, -1.805398, -2.116175, -2.327347, -2.596616, -2.912749, -3.319566", \
"-1.253147, -1.257095, -1.263805, -1.275238, -1.294646, -1.31723, -1.371496, -1.461976, -1.59246, -1.800118, -2.107955, -2.317012, -2.58359, -2.90819, -3.312678", \
"-1.238243, -1.242113, -1.248691, -1.259902, -1.278945, -1.300858, -1.354093, -1.44284, -1.576385, -1.779818, -2.088731, -2.302762, -2.565265, -2.896614, -3.296532", \
"-1.212733, -1.216471, -1.22283, -1.23368, -1.252117, -1.272901, -1.329771, -1.415919, -1.551105, -1.754667, -2.061797, -2.278742, -2.544871, -2.869201, -3.260109", \
"-1.166488, -1.170001, -1.175987, -1.191318, -1.208782, -1.233027, -1.287412, -1.369225, -1.50324, -1.709061, -2.01577, -2.231624, -2.496186, -2.818727, -3.222277", \
"-1.095282, -1.098461, -1.103875, -1.113154, -1.13429, -1.161149, -1.211397, -1.29773, -1.433257, -1.635938, -1.949674, -2.159413, -2.426543, -2.74047, -3.148129", \
"-0.9728989, -0.9755296, -0.985506, -0.9988248, -1.012279, -1.040719, -1.090353, -1.17845, -1.31014, -1.514626, -1.830355, -2.043444, -2.303247, -2.632611, -3.033831", \
"-0.7851193, -0.7869895, -0.7961109, -0.8077228, -0.8236203, -0.8527627, -0.9061121, -0.9933198, -1.122326, -1.327304, -1.638505, -1.853882, -2.114503, -2.444861, -2.833879", \
"-0.5601912, -0.5611822, -0.5695282, -0.5793971, -0.5985854, -0.629161, -0.6810865, -0.768437, -0.9026975, -1.108243, -1.420354, -1.634806, -1.890256, -2.212471, -2.60582", \
"-0.05606523, -0.06006166, -0.0673651, -0.07859446, -0.0959605, -0.1247794, -0.1715165, -0.2480003, -0.3602094, -0.5502253, -0.8631818, -1.081919, -1.352578, -1.687528, -2.110074", \
"0.2486037, 0.2431701, 0.2360891, 0.2253721, 0.2069139, 0.1788631, 0.1277321, 0.04120815, -0.08786455, -0.2690901, -0.5614682, -0.7695937, -1.028714, -1.35933, -1.75429", \
"0.6246931, 0.6166581, 0.6095367, 0.5989381, 0.5806798, 0.5509619, 0.5020834, 0.4151262, 0.2796941, 0.08138019, -0.2065786, -0.4088618, -0.6656341, -0.9825091, -1.380396", \
"1.090262, 1.086968, 1.079455, 1.068443, 1.049478, 1.018867, 0.9688259, 0.8798326, 0.7476916, 0.5412681, 0.2400095, 0.04050368, -0.2108277, -0.523771, -0.9125687", \
"1.668498, 1.664843, 1.656428, 1.650726, 1.62981, 1.602837, 1.548351, 1.465449, 1.326367, 1.12367, 0.8194846, 0.6061838, 0.3577043, 0.04551901, -0.3437568");
                }
                fall_constraint ("constraint_15x15") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.29932, 2.9789, 3.85934, 5");
                    values ("0.01724297, 0.0132569, 0.004956545, -0.008340314, -0.02955533, -0.06482293, -0.1243148, -0.2283552, -0.4035209, -0.6961646, -1.197822, -1.55941, -2.039351, -2.64043, -3.392", \
"0.02081221, 0.01710486, 0.0102069, -0.003632829, -0.02509997, -0.06061691, -0.1212448, -0.2226445, -0.4002194, -0.6924719, -1.19327, -1.563043, -2.033012, -2.632627, -3.382194", \
"0.02707223, 0.02365635, 0.01761433, 0.00436033, -0.01791227, -0.05394726, -0.114474, -0.2182413, -0.3928113, -0.6841331, -1.19095, -1.551239, -2.029303, -2.627636, -3.375347", \
"0.0380178, 0.0348974, 0.02888546, 0.01765732, -0.005122123, -0.04191724, -0.10223, -0.2069149, -0.3822375, -0.6788387, -1.176466, -1.543451, -2.019679, -2.615302, -3.373456", \
"0.05771245, 0.05434439, 0.04838383, 0.03779504, 0.01741956, -0.02063496, -0.08245641, -0.187226, -0.3614, -0.6588369, -1.160021, -1.524284, -1.996573, -2.59864, -3.351209", \
"0.09200054, 0.0886848, 0.08281582, 0.07235491, 0.05305262, 0.01645148, -0.0470048, -0.1514542, -0.3264865, -0.6200403, -1.121083, -1.488568, -1.96432, -2.558212, -3.313678", \
"0.151406, 0.1481794, 0.1430443, 0.132782, 0.113163, 0.07851846, 0.01581571, -0.09009072, -0.2649822, -0.5657482, -1.064325, -1.432806, -1.908568, -2.501198, -3.254422", \
"0.2543258, 0.2524839, 0.2463091, 0.2363506, 0.2158072, 0.1817098, 0.1208852, 0.014789, -0.1622579, -0.4612196, -0.9623253, -1.326826, -1.806042, -2.400884, -3.156007", \
"0.4305777, 0.4262739, 0.4202738, 0.4106119, 0.3930536, 0.3580382, 0.2979888, 0.1932829, 0.01376321, -0.285234, -0.7828807, -1.156561, -1.632365, -2.231155, -2.973651", \
"0.726133, 0.7217785, 0.7158221, 0.7062949, 0.6887841, 0.6532319, 0.5958043, 0.4909182, 0.3133332, 0.01230055, -0.4912443, -0.8557929, -1.330252, -1.932815, -2.689076", \
"1.223148, 1.222088, 1.215763, 1.205674, 1.186918, 1.151988, 1.090362, 0.990685, 0.8111792, 0.5170259, 0.008995928, -0.3580203, -0.8361941, -1.428841, -2.183216", \
"1.586822, 1.585779, 1.578942, 1.572098, 1.551724, 1.517914, 1.459781, 1.353331, 1.178017, 0.8811934, 0.3764165, 0.006557722, -0.4674929, -1.071006, -1.814925", \
"2.064869, 2.059105, 2.056029, 2.043651, 2.025241, 1.991752, 1.931236, 1.827813, 1.652566, 1.355173, 0.8552342, 0.4850816, 0.006037071, -0.5958104, -1.35404", \
"2.67297, 2.671569, 2.667824, 2.658551, 2.636659, 2.602402, 2.547906, 2.445076, 2.269931, 1.974488, 1.468322, 1.102253, 0.6254412, 0.01789985, -0.737678", \
"3.449071, 3.44401, 3.439101, 3.430472, 3.412684, 3.376294, 3.318044, 3.218754, 3.043575, 2.752601, 2.248991, 1.878374, 1.410558, 0.8033745, 0.04285386");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001095901, 0.001089662, 0.001073723, 0.001037869, 0.000976669, 0.0009435461, 0.0009128271, 0.0008597665");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.004111066, 0.004064543, 0.003993261, 0.003923824, 0.003862021, 0.00384244, 0.003825621, 0.00378872");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001153419, 0.001147311, 0.001131879, 0.001097398, 0.001033315, 0.001001295, 0.0009721659, 0.0009123933");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.004008904, 0.003962388, 0.003891082, 0.003823109, 0.00377292, 0.003753791, 0.003736901, 0.003704965");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001753417;
            rise_capacitance : 0.001753416;
            fall_capacitance : 0.001753418;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    values ("1.311666, 1.315443, 1.306322, 1.301254, 1.287109, 1.267252, 1.238153, 1.213785, 1.269215, 1.540116, 2.11961, 3.050951, 4.519756");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.00537445, 0.005372245, 0.005355997, 0.005283971, 0.005171377, 0.005104048, 0.005043888, 0.004932541");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.008824282, 0.008793833, 0.008736187, 0.008663942, 0.008598637, 0.008571957, 0.008524078, 0.008435529");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.005525412, 0.005521807, 0.005505868, 0.005437627, 0.005326304, 0.005266955, 0.005197123, 0.005083887");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.008712716, 0.008681052, 0.008621922, 0.008550136, 0.008483959, 0.008443656, 0.008411052, 0.00832692");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.07343301;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("2.002991, 2.038384, 2.121088, 2.315348, 2.773531, 3.859087, 6.436986", \
"2.014229, 2.049615, 2.132311, 2.326568, 2.784746, 3.870298, 6.448201", \
"2.042834, 2.078209, 2.160993, 2.355221, 2.813403, 3.898925, 6.476823", \
"2.121644, 2.157035, 2.239833, 2.434031, 2.892271, 3.97792, 6.555709", \
"2.341966, 2.377362, 2.460153, 2.654387, 3.112569, 4.198564, 6.776617", \
"2.545762, 2.581162, 2.663919, 2.858173, 3.316372, 4.402299, 6.980533", \
"2.857002, 2.892427, 2.975195, 3.169411, 3.627562, 4.713533, 7.291171", \
"4.059195, 4.094624, 4.177224, 4.371486, 4.829627, 5.915589, 8.493815");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.170831, 1.184153, 1.209249, 1.253209, 1.330924, 1.485431, 1.834195", \
"1.179512, 1.192839, 1.217946, 1.261975, 1.340508, 1.494359, 1.84308", \
"1.209198, 1.22253, 1.247626, 1.291677, 1.370243, 1.524077, 1.872808", \
"1.303901, 1.317244, 1.342353, 1.386332, 1.464895, 1.618773, 1.967519", \
"1.582918, 1.596248, 1.621364, 1.665359, 1.743865, 1.897726, 2.246499", \
"1.879492, 1.892812, 1.9179, 1.961903, 2.040374, 2.194231, 2.542982", \
"2.379436, 2.39276, 2.417872, 2.461884, 2.540246, 2.694105, 3.042807", \
"4.580692, 4.593984, 4.618975, 4.6629, 4.740672, 4.894973, 5.243198");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1411109, 0.1859509, 0.2939765, 0.5529358, 1.170872, 2.645043, 6.15644", \
"0.1412682, 0.1861123, 0.294032, 0.5529772, 1.170889, 2.645048, 6.15644", \
"0.1411977, 0.1861027, 0.2942219, 0.5530924, 1.171022, 2.64511, 6.156455", \
"0.1412096, 0.1860959, 0.2942219, 0.5532138, 1.171249, 2.645639, 6.15661", \
"0.1412522, 0.186096, 0.2942442, 0.5532214, 1.171358, 2.64586, 6.15753", \
"0.1412001, 0.1860959, 0.2942219, 0.5532201, 1.171267, 2.645822, 6.158611", \
"0.1412096, 0.1860964, 0.2942442, 0.5532224, 1.171358, 2.645824, 6.158769", \
"0.1412832, 0.186018, 0.2942045, 0.5531916, 1.171342, 2.645863, 6.158413");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06585111, 0.07373593, 0.08936425, 0.1207228, 0.1903175, 0.365045, 0.8111965", \
"0.06603252, 0.07384339, 0.0895399, 0.1210571, 0.1908215, 0.3652159, 0.8112222", \
"0.06603212, 0.07383914, 0.08952739, 0.1209712, 0.1907913, 0.365382, 0.8116836", \
"0.06603512, 0.07383936, 0.08949607, 0.1210973, 0.190849, 0.3653995, 0.8122889", \
"0.06603896, 0.0738394, 0.0894994, 0.121095, 0.1908504, 0.3653794, 0.8121929", \
"0.06603542, 0.07383939, 0.08950209, 0.1211004, 0.1908222, 0.3653774, 0.8121869", \
"0.06599638, 0.07383931, 0.08950027, 0.1210073, 0.1908494, 0.3654042, 0.8122453", \
"0.06599767, 0.07384262, 0.08953719, 0.1210544, 0.190782, 0.3654219, 0.8121713");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01084962, 0.01086543, 0.01089284, 0.01093566, 0.01099663, 0.011084, 0.01116293", \
"0.01084543, 0.01086124, 0.01088871, 0.01093171, 0.01100504, 0.01108017, 0.01115907", \
"0.0108243, 0.01084002, 0.01086737, 0.01091038, 0.01098362, 0.01105889, 0.01113782", \
"0.01076465, 0.01078042, 0.01080774, 0.01085068, 0.01092388, 0.01099945, 0.01107834", \
"0.01067946, 0.01069522, 0.01072247, 0.01076543, 0.01083845, 0.01091408, 0.01099285", \
"0.01063473, 0.01065037, 0.01067742, 0.01072033, 0.01079323, 0.01086877, 0.01094751", \
"0.01059288, 0.01060859, 0.01063597, 0.01067861, 0.01075111, 0.01082648, 0.01090497", \
"0.01053259, 0.01054839, 0.01057568, 0.01061855, 0.01067936, 0.01076432, 0.01083244");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01363549, 0.01366495, 0.01371259, 0.01376407, 0.01378923, 0.01381293, 0.0138277", \
"0.01358788, 0.0136177, 0.01366547, 0.01371687, 0.01376841, 0.0137659, 0.01378077", \
"0.0135175, 0.01354727, 0.01359496, 0.01364664, 0.01369779, 0.0136953, 0.01371003", \
"0.01344924, 0.01347907, 0.013527, 0.01357843, 0.01362921, 0.01362666, 0.01364123", \
"0.01339734, 0.01342711, 0.0134751, 0.0135266, 0.01357586, 0.01357349, 0.01358737", \
"0.01337238, 0.01340201, 0.01344981, 0.01350131, 0.01354946, 0.013547, 0.01356033", \
"0.01334682, 0.0133766, 0.01342433, 0.01347558, 0.01352207, 0.01351971, 0.01353218", \
"0.01331064, 0.01334041, 0.01338801, 0.01343931, 0.01346455, 0.01348107, 0.01347173");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.817411, 1.852843, 1.935557, 2.129821, 2.58804, 3.674805, 6.253524", \
"1.829243, 1.864705, 1.947425, 2.141685, 2.599879, 3.686643, 6.265342", \
"1.859349, 1.894786, 1.977529, 2.171796, 2.630015, 3.716739, 6.295424", \
"1.937853, 1.97329, 2.056037, 2.250317, 2.708529, 3.79517, 6.37382", \
"2.164416, 2.199861, 2.282607, 2.476887, 2.936031, 4.021629, 6.600797", \
"2.382983, 2.418433, 2.501134, 2.695496, 3.154568, 4.240343, 6.819795", \
"2.719135, 2.754582, 2.837305, 3.031609, 3.490647, 4.576687, 7.15591", \
"4.03106, 4.066447, 4.14913, 4.343401, 4.801504, 5.887768, 8.466368");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("1.3868, 1.400565, 1.426412, 1.470967, 1.549014, 1.703061, 2.05131", \
"1.397407, 1.411191, 1.437023, 1.481576, 1.559792, 1.713822, 2.062004", \
"1.426666, 1.440452, 1.466302, 1.510821, 1.589092, 1.743121, 2.091325", \
"1.50735, 1.521128, 1.546982, 1.5915, 1.669758, 1.823795, 2.172069", \
"1.739803, 1.753584, 1.779441, 1.82398, 1.902307, 2.05625, 2.404504", \
"1.962702, 1.976478, 2.002329, 2.046864, 2.125207, 2.279141, 2.627384", \
"2.30408, 2.317873, 2.343723, 2.388277, 2.46658, 2.620509, 2.968731", \
"3.621502, 3.635268, 3.661098, 3.705606, 3.783869, 3.937792, 4.285914");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1415587, 0.1862776, 0.2940772, 0.5529193, 1.170864, 2.645042, 6.15644", \
"0.1417036, 0.1863667, 0.2941724, 0.5529369, 1.170888, 2.645045, 6.156439", \
"0.1416839, 0.1863766, 0.2943023, 0.5530713, 1.171021, 2.645087, 6.156454", \
"0.1416732, 0.1863518, 0.2942997, 0.5530982, 1.171378, 2.64554, 6.156629", \
"0.1416838, 0.1864094, 0.294301, 0.5531178, 1.171246, 2.645746, 6.157888", \
"0.141687, 0.1863951, 0.2943102, 0.5531624, 1.171252, 2.645744, 6.157672", \
"0.1416932, 0.1863695, 0.2943019, 0.5531005, 1.171391, 2.646134, 6.15765", \
"0.1417336, 0.1864116, 0.2942325, 0.5531498, 1.171348, 2.645619, 6.158696");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.06766197, 0.07580072, 0.09154457, 0.1223055, 0.1911106, 0.3653007, 0.8112285", \
"0.06773859, 0.07585113, 0.09161176, 0.1224865, 0.1914802, 0.3654934, 0.8112853", \
"0.06778193, 0.07589546, 0.09160154, 0.1225172, 0.1915434, 0.3657672, 0.811682", \
"0.06775772, 0.07589807, 0.09161244, 0.1225176, 0.1915591, 0.365776, 0.8122707", \
"0.06776909, 0.07590392, 0.09161568, 0.1224963, 0.1915672, 0.3658315, 0.812327", \
"0.0677952, 0.07593061, 0.09162085, 0.1225238, 0.191584, 0.3658323, 0.8123276", \
"0.06778035, 0.07584125, 0.09162845, 0.1225079, 0.1915429, 0.3658434, 0.8123528", \
"0.06782135, 0.07596192, 0.09169479, 0.1225787, 0.191575, 0.3658209, 0.8124001");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01468992, 0.01470503, 0.01473255, 0.01477563, 0.01483728, 0.01492601, 0.01500757", \
"0.01468959, 0.01470555, 0.01473319, 0.01477648, 0.0148382, 0.01492689, 0.01500839", \
"0.01467474, 0.0146906, 0.01471817, 0.01476144, 0.01482318, 0.01491195, 0.01499342", \
"0.01458502, 0.0146009, 0.0146285, 0.01467168, 0.01473346, 0.01482231, 0.01490383", \
"0.01443832, 0.01445425, 0.01448188, 0.01452509, 0.01459844, 0.01467521, 0.01475664", \
"0.01436112, 0.01437696, 0.0144044, 0.01444768, 0.0145205, 0.01459725, 0.01467855", \
"0.01428479, 0.01430074, 0.01432814, 0.01437113, 0.01444314, 0.01452006, 0.01460093", \
"0.01415491, 0.01417074, 0.01419826, 0.01424137, 0.01430281, 0.01438766, 0.01445818");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.01516809, 0.01519728, 0.01524463, 0.01529566, 0.01532081, 0.01534098, 0.01535246", \
"0.01516407, 0.01519374, 0.015241, 0.01529225, 0.01531754, 0.01533761, 0.01534912", \
"0.01514452, 0.01517435, 0.0152218, 0.01527288, 0.0152981, 0.01531816, 0.01532961", \
"0.01506439, 0.015094, 0.0151414, 0.0151925, 0.01521796, 0.01523735, 0.01524865", \
"0.01496099, 0.01499064, 0.01503816, 0.01508918, 0.0151351, 0.01513292, 0.01514376", \
"0.01491323, 0.01494268, 0.01499001, 0.01504122, 0.01508624, 0.01508418, 0.01509442", \
"0.01486903, 0.0148986, 0.01494598, 0.01499704, 0.0150408, 0.01503862, 0.01504827", \
"0.01480249, 0.01483219, 0.01487954, 0.01493059, 0.01495565, 0.01496987, 0.01496071");
                }
            }
        }
    }
}
