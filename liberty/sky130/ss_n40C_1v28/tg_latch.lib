/* written by piqrit characterize --cell tg_latch --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_tg_latch_ss_n40C_1v28") {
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
    lu_table_template ("constraint_19x19") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
        index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
    }
    lu_table_template ("pulse_13") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
    }
    power_lut_template ("energy_8") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
    }
    cell ("tg_latch") {
        area : 13.7632;
        cell_leakage_power : 0.01296678;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01162641;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.0134597;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01161526;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01381951;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01350767;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01377215;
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
            capacitance : 0.001162635;
            rise_capacitance : 0.001162637;
            fall_capacitance : 0.001162633;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_19x19") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    values ("0.1747682, 0.1786415, 0.1849175, 0.1952831, 0.2134162, 0.2432925, 0.2937357, 0.3765891, 0.4372765, 0.5134573, 0.7301743, 0.8756887, 1.060354, 1.168306, 1.28785, 1.420959, 1.569861, 1.91421, 2.338322", \
"0.1765492, 0.1804403, 0.1877423, 0.1981631, 0.2163882, 0.2464136, 0.2960003, 0.3791511, 0.4400337, 0.517736, 0.7322555, 0.8779587, 1.06281, 1.17085, 1.290479, 1.423663, 1.567895, 1.917098, 2.341305", \
"0.1818638, 0.1857928, 0.192152, 0.2026633, 0.2210341, 0.2512983, 0.301264, 0.3838381, 0.4438457, 0.5206101, 0.7357501, 0.8817692, 1.066935, 1.171249, 1.290757, 1.423785, 1.572546, 1.916401, 2.346299", \
"0.1931673, 0.1971649, 0.2026218, 0.2133049, 0.2309315, 0.2605849, 0.3112299, 0.393677, 0.4531279, 0.5306261, 0.7446117, 0.8914532, 1.07386, 1.178401, 1.298143, 1.43139, 1.575586, 1.924537, 2.348079", \
"0.2154002, 0.2195225, 0.2251661, 0.2361857, 0.253312, 0.2827678, 0.3314464, 0.4134783, 0.4716838, 0.5492656, 0.7575038, 0.9055227, 1.085473, 1.190415, 1.310549, 1.444157, 1.588664, 1.932592, 2.355488", \
"0.250433, 0.2537078, 0.2606975, 0.2711887, 0.2880779, 0.3178007, 0.3663465, 0.4480076, 0.5070205, 0.5817837, 0.7894568, 0.9336993, 1.112445, 1.218493, 1.335582, 1.465583, 1.610623, 1.949828, 2.372352", \
"0.3093978, 0.3129599, 0.3193927, 0.329616, 0.3467196, 0.3763766, 0.4248247, 0.5054772, 0.563921, 0.6384307, 0.8459761, 0.9883284, 1.164363, 1.268613, 1.383466, 1.510723, 1.652388, 1.988149, 2.405026", \
"0.4141428, 0.4176144, 0.4237159, 0.4335137, 0.4504299, 0.4788451, 0.5253577, 0.6051186, 0.6607312, 0.7327763, 0.9369484, 1.076114, 1.25162, 1.351089, 1.464677, 1.59487, 1.734508, 2.06999, 2.477954", \
"0.4928328, 0.4966206, 0.5020681, 0.5121328, 0.5286702, 0.5557146, 0.602028, 0.6793244, 0.7342548, 0.8045759, 1.003799, 1.140729, 1.313251, 1.414936, 1.526383, 1.654034, 1.790445, 2.123224, 2.533303", \
"0.5976525, 0.6012205, 0.6066619, 0.6159053, 0.6316282, 0.6588534, 0.7029364, 0.7771269, 0.8304964, 0.8966399, 1.09053, 1.222296, 1.392462, 1.492545, 1.601945, 1.727134, 1.865592, 2.196717, 2.603189", \
"0.9173386, 0.919806, 0.9254458, 0.9330913, 0.947494, 0.9710749, 1.010008, 1.074913, 1.119981, 1.176885, 1.349494, 1.472682, 1.632552, 1.726173, 1.832704, 1.949084, 2.088063, 2.405599, 2.805171", \
"1.153706, 1.156668, 1.160932, 1.168431, 1.180579, 1.201729, 1.237076, 1.292783, 1.331529, 1.382579, 1.540594, 1.657954, 1.80407, 1.89702, 1.997455, 2.112141, 2.243442, 2.56059, 2.957876", \
"1.460914, 1.463597, 1.467021, 1.473415, 1.482744, 1.49995, 1.528092, 1.574418, 1.60754, 1.64776, 1.786894, 1.893206, 2.034066, 2.116376, 2.2158, 2.329246, 2.452822, 2.757472, 3.14447", \
"1.647527, 1.649577, 1.652477, 1.657712, 1.666222, 1.681467, 1.705717, 1.746404, 1.774138, 1.811133, 1.938459, 2.037482, 2.172972, 2.252164, 2.348377, 2.452188, 2.577557, 2.879035, 3.261091", \
"1.859712, 1.861028, 1.863306, 1.868157, 1.874696, 1.887605, 1.907294, 1.940346, 1.964025, 1.992848, 2.108885, 2.199695, 2.329158, 2.404896, 2.497577, 2.603526, 2.718257, 3.008919, 3.393143", \
"2.10086, 2.10235, 2.103884, 2.107212, 2.112453, 2.121515, 2.136877, 2.160999, 2.178788, 2.202894, 2.303679, 2.387996, 2.505234, 2.583073, 2.665851, 2.767506, 2.88407, 3.163916, 3.534103", \
"2.374829, 2.376488, 2.377133, 2.379753, 2.383404, 2.38903, 2.398061, 2.414016, 2.423722, 2.440997, 2.524026, 2.600777, 2.707225, 2.777939, 2.862553, 2.952892, 3.06422, 3.339395, 3.703544", \
"3.043519, 3.043595, 3.043797, 3.043131, 3.041134, 3.039531, 3.034552, 3.027578, 3.022084, 3.020291, 3.064167, 3.115521, 3.202042, 3.259251, 3.329924, 3.41216, 3.515542, 3.772544, 4.114173", \
"3.910339, 3.908871, 3.906752, 3.902003, 3.894027, 3.881679, 3.860953, 3.824168, 3.798599, 3.771507, 3.761776, 3.78541, 3.840815, 3.883943, 3.940464, 4.007871, 4.09209, 4.320575, 4.6335");
                }
                fall_constraint ("constraint_19x19") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    values ("0.4905014, 0.4950515, 0.501907, 0.5133952, 0.5321852, 0.5659793, 0.620203, 0.7140784, 0.7810583, 0.8686916, 1.12215, 1.301094, 1.535133, 1.674468, 1.825509, 1.998925, 2.18869, 2.648268, 3.206843", \
"0.4863433, 0.4888214, 0.495648, 0.5070969, 0.527927, 0.5594646, 0.6157247, 0.7069323, 0.7761173, 0.8634652, 1.11602, 1.297601, 1.531051, 1.670009, 1.820604, 1.993485, 2.192411, 2.640692, 3.210763", \
"0.4772945, 0.4818166, 0.4886209, 0.5000239, 0.5186435, 0.5521797, 0.6059289, 0.6989842, 0.7653165, 0.8547263, 1.108838, 1.289525, 1.521732, 1.659912, 1.818081, 1.9905, 2.179088, 2.635686, 3.203781", \
"0.4620061, 0.466496, 0.4732303, 0.4845319, 0.5029734, 0.5362029, 0.591696, 0.6839474, 0.7521825, 0.8382204, 1.092646, 1.27483, 1.508626, 1.645651, 1.802488, 1.973326, 2.16987, 2.623511, 3.187607", \
"0.4372984, 0.4417361, 0.4483814, 0.4595077, 0.4798424, 0.5126649, 0.5674295, 0.6608069, 0.7281252, 0.8155799, 1.069357, 1.248815, 1.478871, 1.621586, 1.776193, 1.953585, 2.14778, 2.595393, 3.165047", \
"0.4000912, 0.4044619, 0.4109744, 0.4240737, 0.4418722, 0.4740588, 0.5300561, 0.6240701, 0.6900029, 0.7782984, 1.032459, 1.214604, 1.443438, 1.58321, 1.742966, 1.91687, 2.106909, 2.567158, 3.1407", \
"0.3535614, 0.3556496, 0.3642762, 0.3749861, 0.3946832, 0.4262942, 0.4812775, 0.5759129, 0.6429436, 0.7292156, 0.9825874, 1.166309, 1.395903, 1.535794, 1.691059, 1.868959, 2.063324, 2.510647, 3.080408", \
"0.3333873, 0.3378003, 0.3443177, 0.3552216, 0.3753208, 0.4074629, 0.4632973, 0.5536121, 0.6208113, 0.7069629, 0.9514034, 1.127978, 1.351347, 1.482779, 1.637149, 1.808878, 1.995684, 2.447121, 3.008213", \
"0.3974976, 0.3997592, 0.4067197, 0.4134237, 0.4272452, 0.4510039, 0.4910122, 0.5620814, 0.6189138, 0.6997697, 0.9441585, 1.112319, 1.332857, 1.466552, 1.614043, 1.782592, 1.965407, 2.406359, 2.966914", \
"0.5131646, 0.5183225, 0.5208542, 0.528497, 0.5413848, 0.5625715, 0.5959304, 0.6504447, 0.6902179, 0.7470163, 0.9421891, 1.105991, 1.320444, 1.447919, 1.592755, 1.758017, 1.947345, 2.378605, 2.92519", \
"0.7920487, 0.7953753, 0.8003612, 0.8086699, 0.8206702, 0.8400533, 0.869947, 0.912126, 0.9438596, 0.9834874, 1.105661, 1.214798, 1.36364, 1.457077, 1.573471, 1.722215, 1.897767, 2.323669, 2.852015", \
"0.983319, 0.9855292, 0.9896438, 0.9959476, 1.006527, 1.023874, 1.048057, 1.082256, 1.107064, 1.13605, 1.231423, 1.328237, 1.46762, 1.547907, 1.644631, 1.760585, 1.899105, 2.288011, 2.811583", \
"1.227714, 1.228549, 1.231603, 1.235468, 1.244266, 1.255477, 1.268933, 1.291265, 1.307581, 1.319688, 1.383074, 1.470395, 1.59429, 1.676041, 1.768746, 1.874238, 1.9884, 2.291276, 2.766418", \
"1.375333, 1.376279, 1.377763, 1.382033, 1.386006, 1.394495, 1.401581, 1.411839, 1.423039, 1.431636, 1.46992, 1.549249, 1.669591, 1.752246, 1.839878, 1.945764, 2.059972, 2.326246, 2.746591", \
"1.544381, 1.54348, 1.545148, 1.545889, 1.550364, 1.551725, 1.551569, 1.548191, 1.551442, 1.544693, 1.568772, 1.639482, 1.756166, 1.828267, 1.922274, 2.022375, 2.136466, 2.393782, 2.760516", \
"1.736375, 1.735453, 1.735217, 1.736148, 1.734781, 1.732269, 1.721654, 1.702776, 1.694709, 1.675443, 1.670924, 1.737113, 1.84962, 1.922343, 2.010992, 2.111417, 2.218619, 2.473824, 2.793365", \
"1.952888, 1.951929, 1.951732, 1.950577, 1.947005, 1.937717, 1.915056, 1.880829, 1.859941, 1.8215, 1.781977, 1.842968, 1.950729, 2.017662, 2.10679, 2.20747, 2.314387, 2.567888, 2.86533", \
"2.484729, 2.481039, 2.47695, 2.473068, 2.4612, 2.437396, 2.389928, 2.311935, 2.262154, 2.182593, 2.05603, 2.089048, 2.178774, 2.246259, 2.329603, 2.423428, 2.53755, 2.778553, 3.065064", \
"3.172652, 3.166715, 3.160283, 3.147909, 3.126005, 3.085217, 3.002144, 2.871094, 2.782423, 2.651455, 2.410935, 2.404769, 2.464798, 2.5215, 2.597878, 2.683576, 2.789138, 3.033506, 3.318209");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_19x19") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    values ("-0.1084852, -0.1121405, -0.1190503, -0.1298218, -0.1479839, -0.1793617, -0.2304558, -0.313788, -0.3740702, -0.4467185, -0.6500398, -0.7909578, -0.9658757, -1.067946, -1.180812, -1.306341, -1.446638, -1.775671, -2.180512", \
"-0.1140495, -0.1177356, -0.124695, -0.1355519, -0.1538546, -0.184416, -0.2347479, -0.3196983, -0.3791203, -0.4508536, -0.6579188, -0.7963487, -0.9718275, -1.074212, -1.18742, -1.313315, -1.454018, -1.783968, -2.196524", \
"-0.1220622, -0.126796, -0.1328343, -0.1438228, -0.162337, -0.193249, -0.2441458, -0.3276601, -0.3875923, -0.4612317, -0.6671472, -0.8064748, -0.9830183, -1.086003, -1.199862, -1.326475, -1.467955, -1.805274, -2.260626", \
"-0.1359124, -0.1397246, -0.1458847, -0.1570801, -0.1749037, -0.2063607, -0.2570259, -0.3418383, -0.4014394, -0.4734872, -0.6816476, -0.8223795, -1.000577, -1.104484, -1.219346, -1.351493, -1.499271, -1.84653, -2.262204", \
"-0.1563837, -0.1603174, -0.1666717, -0.1782076, -0.1965792, -0.2268016, -0.277722, -0.3622563, -0.4219345, -0.4941756, -0.7030646, -0.8458467, -1.02643, -1.127751, -1.247949, -1.377185, -1.521522, -1.865416, -2.275905", \
"-0.1911851, -0.1953171, -0.2020023, -0.2130407, -0.2312344, -0.2617932, -0.3127114, -0.3970565, -0.4563947, -0.5284405, -0.737297, -0.8799527, -1.056434, -1.159089, -1.276542, -1.40697, -1.552547, -1.882126, -2.292243", \
"-0.2459011, -0.2503507, -0.2564681, -0.2672572, -0.2857082, -0.3162235, -0.3671052, -0.4504817, -0.5092192, -0.5836164, -0.7862823, -0.9299722, -1.107249, -1.208105, -1.323397, -1.446571, -1.588516, -1.919564, -2.324035", \
"-0.3361935, -0.3400128, -0.3468911, -0.3572345, -0.3754841, -0.4058467, -0.4559356, -0.5382254, -0.5966159, -0.6683323, -0.8683783, -1.00499, -1.17693, -1.276257, -1.389637, -1.514873, -1.653922, -1.976568, -2.381736", \
"-0.3952284, -0.3987478, -0.4055343, -0.4166626, -0.4338092, -0.4650608, -0.5146604, -0.5952049, -0.6511066, -0.7233285, -0.9199108, -1.05686, -1.224782, -1.325737, -1.436295, -1.562911, -1.69816, -2.022429, -2.421895", \
"-0.4654262, -0.4692701, -0.4753854, -0.4861912, -0.5041639, -0.5340236, -0.5833832, -0.6624921, -0.7189459, -0.7891407, -0.986356, -1.120684, -1.289005, -1.387796, -1.500275, -1.623962, -1.760715, -2.081841, -2.48283", \
"-0.6540604, -0.6580507, -0.6641115, -0.6743855, -0.6918238, -0.7211941, -0.7687721, -0.8460744, -0.9016368, -0.9717307, -1.16612, -1.30001, -1.466566, -1.56124, -1.673689, -1.796522, -1.931496, -2.252144, -2.64176", \
"-0.779616, -0.7833348, -0.7893887, -0.8001682, -0.817375, -0.84542, -0.8934022, -0.9683981, -1.023749, -1.092367, -1.285929, -1.417849, -1.58601, -1.683452, -1.788514, -1.913599, -2.044677, -2.361143, -2.758141", \
"-0.9316243, -0.935865, -0.9419019, -0.9524093, -0.9693061, -0.9974854, -1.043248, -1.119199, -1.172482, -1.239448, -1.432362, -1.564553, -1.72987, -1.825086, -1.932596, -2.054552, -2.187274, -2.506274, -2.89611", \
"-1.019523, -1.023158, -1.029625, -1.039948, -1.056166, -1.084361, -1.130171, -1.205621, -1.257651, -1.325722, -1.517215, -1.650801, -1.81464, -1.911423, -2.014723, -2.13789, -2.271549, -2.584763, -2.981909", \
"-1.115392, -1.119296, -1.12623, -1.136327, -1.152727, -1.180898, -1.226703, -1.301521, -1.354268, -1.421387, -1.611293, -1.743843, -1.905903, -2.004281, -2.108884, -2.227239, -2.361727, -2.675711, -3.07248", \
"-1.222372, -1.225548, -1.231966, -1.242811, -1.259371, -1.286393, -1.332074, -1.406009, -1.457183, -1.525395, -1.71328, -1.844558, -2.010265, -2.104537, -2.210438, -2.32999, -2.465546, -2.780752, -3.168824", \
"-1.33933, -1.343306, -1.349119, -1.359678, -1.376365, -1.403117, -1.44854, -1.521323, -1.574265, -1.638738, -1.829484, -1.959505, -2.123413, -2.219365, -2.326852, -2.441055, -2.577649, -2.885808, -3.280942", \
"-1.609189, -1.613197, -1.619334, -1.629692, -1.645835, -1.672227, -1.716515, -1.789848, -1.841207, -1.906042, -2.09113, -2.220714, -2.383311, -2.479575, -2.586856, -2.703307, -2.830683, -3.148003, -3.531691", \
"-1.935433, -1.939394, -1.945846, -1.955703, -1.971516, -1.998417, -2.041137, -2.112496, -2.164266, -2.228898, -2.412243, -2.541052, -2.702009, -2.794822, -2.901894, -3.021202, -3.150466, -3.456355, -3.846413");
                }
                fall_constraint ("constraint_19x19") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    index_2 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.486247, 0.629961, 1.05737, 1.36989, 1.77477, 2.02009, 2.29932, 2.61714, 2.9789, 3.85934, 5");
                    values ("-0.27312, -0.2769858, -0.2847543, -0.2943163, -0.3141031, -0.3468983, -0.4036113, -0.4954746, -0.565285, -0.6542623, -0.9142607, -1.103107, -1.333099, -1.475753, -1.664442, -1.835541, -2.02281, -2.454344, -2.99031", \
"-0.2683767, -0.2722332, -0.2779154, -0.2895305, -0.3092762, -0.3420005, -0.3963416, -0.4902338, -0.5573548, -0.6485883, -0.9108177, -1.099289, -1.32872, -1.471018, -1.633864, -1.829902, -2.016575, -2.457999, -2.994053", \
"-0.2583455, -0.2621833, -0.2678326, -0.2793927, -0.299038, -0.331605, -0.3879173, -0.4814519, -0.5482717, -0.6390989, -0.8999421, -1.087296, -1.3189, -1.460457, -1.622426, -1.826583, -2.012706, -2.44126, -2.986774", \
"-0.2434894, -0.2473015, -0.2549897, -0.2665009, -0.2860613, -0.318456, -0.372191, -0.4650149, -0.5337996, -0.6240107, -0.8857807, -1.075053, -1.304954, -1.445419, -1.606118, -1.790574, -2.002959, -2.440024, -2.970102", \
"-0.2244691, -0.2282548, -0.2337996, -0.2452158, -0.2646406, -0.29901, -0.3523562, -0.4469007, -0.5151935, -0.6046891, -0.8669697, -1.054323, -1.28898, -1.428109, -1.587211, -1.769789, -1.979982, -2.41107, -2.960353", \
"-0.2064971, -0.2102869, -0.217987, -0.2294539, -0.2489428, -0.2811599, -0.3368278, -0.4288739, -0.4969172, -0.5859695, -0.8430102, -1.027981, -1.259039, -1.403928, -1.578089, -1.759153, -1.947579, -2.381433, -2.934692", \
"-0.2089623, -0.2128619, -0.2185491, -0.2303271, -0.2503418, -0.2833741, -0.3379076, -0.4316527, -0.4980711, -0.5825176, -0.8274976, -1.00395, -1.223634, -1.353276, -1.532212, -1.718166, -1.90164, -2.334323, -2.886074", \
"-0.2183322, -0.2224288, -0.2307776, -0.2431848, -0.2642493, -0.2964741, -0.3509451, -0.4456306, -0.511366, -0.5921244, -0.8272869, -0.9964707, -1.209995, -1.337544, -1.482929, -1.644463, -1.830049, -2.279095, -2.810422", \
"-0.2292523, -0.2335132, -0.2397327, -0.2526116, -0.274448, -0.310386, -0.3641131, -0.4560687, -0.5204306, -0.5996196, -0.830481, -0.9925343, -1.20899, -1.335696, -1.475259, -1.634811, -1.817948, -2.247988, -2.780903", \
"-0.2448588, -0.2493391, -0.2558715, -0.2668072, -0.2896892, -0.3219434, -0.3805966, -0.4702255, -0.533515, -0.6114887, -0.8353372, -0.9940449, -1.201559, -1.32699, -1.464691, -1.621857, -1.796612, -2.22961, -2.750681", \
"-0.2520685, -0.2556492, -0.2629941, -0.275275, -0.296527, -0.3324457, -0.3881273, -0.4792654, -0.5404982, -0.6195259, -0.8319918, -0.9833557, -1.184485, -1.30745, -1.446197, -1.598226, -1.765951, -2.166326, -2.684396", \
"-0.190799, -0.192972, -0.1991183, -0.2104335, -0.2311596, -0.2671636, -0.3300895, -0.4295974, -0.4924005, -0.5729563, -0.8025428, -0.9578604, -1.152497, -1.273533, -1.404094, -1.55736, -1.725526, -2.131374, -2.638369", \
"-0.08661265, -0.08882794, -0.09358396, -0.1038211, -0.1222561, -0.1558626, -0.2166169, -0.3220653, -0.3962475, -0.4825801, -0.7270405, -0.8905786, -1.097247, -1.21615, -1.348814, -1.503811, -1.672651, -2.077082, -2.577753", \
"-0.02604317, -0.02739654, -0.03184496, -0.04201313, -0.06068586, -0.09415893, -0.1522548, -0.2529182, -0.3267379, -0.4165432, -0.6721065, -0.8404544, -1.056593, -1.174403, -1.311182, -1.464171, -1.636522, -2.040008, -2.544931", \
"0.0402269, 0.03884103, 0.03469142, 0.02453763, 0.005953626, -0.02731219, -0.0851283, -0.183298, -0.2529448, -0.3449449, -0.6044022, -0.778388, -0.9939656, -1.127783, -1.263297, -1.420633, -1.590376, -1.992748, -2.501624", \
"0.1120265, 0.110585, 0.1062081, 0.09650529, 0.07739022, 0.04466584, -0.01292073, -0.1092208, -0.1781582, -0.2662107, -0.5263876, -0.7073642, -0.9291199, -1.05671, -1.203236, -1.36548, -1.539571, -1.949528, -2.455607", \
"0.1912064, 0.1885545, 0.1849978, 0.1735043, 0.15536, 0.1221908, 0.06481489, -0.03058901, -0.09860619, -0.184764, -0.4410187, -0.6193472, -0.8485448, -0.982416, -1.128553, -1.296423, -1.475474, -1.893951, -2.397009", \
"0.3648271, 0.3629849, 0.360044, 0.3504467, 0.3317491, 0.2982907, 0.2424847, 0.1469173, 0.07910731, -0.005745777, -0.2517023, -0.4280432, -0.6596279, -0.7964488, -0.9438202, -1.111677, -1.303794, -1.735879, -2.263222", \
"0.5737833, 0.5729698, 0.5676765, 0.5589344, 0.5391976, 0.5063741, 0.4501161, 0.3572286, 0.2889884, 0.2045378, -0.03572305, -0.207612, -0.4323161, -0.5649336, -0.7139018, -0.8863155, -1.072721, -1.520009, -2.062213");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-0.0002858432, -0.0003322136, -0.0003903461, -0.0004403363, -0.0004767635, -0.0004915181, -0.0005054029, -0.0005291173");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001812109, 0.00176909, 0.001734711, 0.001710028, 0.001691801, 0.0016849, 0.001676027, 0.001661754");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-0.0002847357, -0.0003310371, -0.000389177, -0.0004389964, -0.0004752881, -0.0004898371, -0.0005023716, -0.0005272957");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.001806442, 0.001763477, 0.001728718, 0.001703443, 0.001683553, 0.001675084, 0.001667556, 0.001654727");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001956458;
            rise_capacitance : 0.002088495;
            fall_capacitance : 0.001824422;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_13") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    values ("0.4525631, 0.451943, 0.450256, 0.4480365, 0.4402229, 0.4318344, 0.4329352, 0.5747761, 0.8332251, 1.210487, 1.770814, 2.60891, 3.868098");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-0.0004865201, -0.0005144642, -0.0005632861, -0.0006226109, -0.0006719699, -0.0006903075, -0.0007072482, -0.0007342422");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.002768116, 0.002721612, 0.002681146, 0.002653167, 0.002632642, 0.002632533, 0.002624574, 0.002627808");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("-0.000598418, -0.0006324342, -0.0006881021, -0.0007474541, -0.0007913615, -0.0008134613, -0.0008279707, -0.0008592159");
                }
                fall_power ("energy_8") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    values ("0.002854023, 0.002809034, 0.002763902, 0.002732659, 0.002712074, 0.002710547, 0.002702967, 0.002700867");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.09079979;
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
                    values ("0.2163342, 0.236312, 0.2766096, 0.3625592, 0.5537816, 1.003754, 2.072922", \
"0.2269698, 0.2469314, 0.2872277, 0.3731965, 0.5644662, 1.014448, 2.083593", \
"0.2561188, 0.2760807, 0.3163732, 0.4023256, 0.5936939, 1.043671, 2.112836", \
"0.3377264, 0.3576738, 0.3979162, 0.4837102, 0.6750044, 1.125577, 2.194565", \
"0.5594166, 0.5793423, 0.6194853, 0.7050635, 0.8961256, 1.347174, 2.416478", \
"0.7774797, 0.7984819, 0.839756, 0.9259204, 1.116749, 1.567637, 2.63807", \
"1.11335, 1.136131, 1.179551, 1.267413, 1.458999, 1.909261, 2.979425", \
"2.411716, 2.443562, 2.498224, 2.595368, 2.789513, 3.238752, 4.308216");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.5120042, 0.5362153, 0.5772386, 0.6447772, 0.7476905, 0.9232507, 1.281936", \
"0.5224475, 0.5467311, 0.5877613, 0.6553122, 0.7582281, 0.9338521, 1.292504", \
"0.5532037, 0.5775015, 0.6185398, 0.6861311, 0.7890249, 0.9648216, 1.323447", \
"0.6411631, 0.6654144, 0.7063822, 0.7739987, 0.8770462, 1.052851, 1.411504", \
"0.8886521, 0.9127675, 0.9536349, 1.021362, 1.124722, 1.300745, 1.659478", \
"1.143003, 1.167084, 1.207903, 1.275721, 1.379246, 1.555459, 1.914284", \
"1.554023, 1.578143, 1.619071, 1.686982, 1.790706, 1.967087, 2.32599", \
"3.195117, 3.226519, 3.277861, 3.359816, 3.478592, 3.667551, 4.033317");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04744881, 0.0676303, 0.1145001, 0.2240686, 0.4893493, 1.132132, 2.6665", \
"0.04751749, 0.06761845, 0.1144819, 0.2242839, 0.489438, 1.132148, 2.666515", \
"0.0475181, 0.06762624, 0.1144959, 0.2243562, 0.4899118, 1.132267, 2.666598", \
"0.04752134, 0.06763211, 0.1144964, 0.2243089, 0.489995, 1.133241, 2.667365", \
"0.04802364, 0.0680316, 0.1147653, 0.2244423, 0.4899777, 1.132755, 2.668436", \
"0.05211438, 0.07198409, 0.1179294, 0.2259416, 0.4901233, 1.132913, 2.667809", \
"0.0589194, 0.07876585, 0.1240145, 0.2300391, 0.491857, 1.133566, 2.668638", \
"0.09456469, 0.1145273, 0.1563191, 0.2522063, 0.5007195, 1.136609, 2.669613");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07685272, 0.0904968, 0.1171894, 0.1611481, 0.233517, 0.3988486, 0.8263147", \
"0.07698982, 0.09054479, 0.1172327, 0.1612044, 0.233724, 0.3990614, 0.8263425", \
"0.0770017, 0.09053821, 0.1172188, 0.1611863, 0.2338508, 0.3995917, 0.8267228", \
"0.07695678, 0.09057182, 0.1172802, 0.1612589, 0.2338331, 0.3995879, 0.8272782", \
"0.07701449, 0.09073785, 0.117595, 0.1616167, 0.2340209, 0.3995889, 0.8273908", \
"0.07716518, 0.09097084, 0.1178814, 0.1618698, 0.234216, 0.399635, 0.827394", \
"0.07815837, 0.09182654, 0.1185483, 0.162346, 0.2344861, 0.399717, 0.8271117", \
"0.1094245, 0.1246013, 0.1537968, 0.1991453, 0.2680543, 0.4246251, 0.8390511");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004459426, 0.004491652, 0.004539233, 0.004604111, 0.004667568, 0.004706759, 0.004725359", \
"0.004435236, 0.004468283, 0.004515846, 0.004581489, 0.004647104, 0.004686861, 0.0047043", \
"0.004408492, 0.004441524, 0.004488856, 0.004553355, 0.00462056, 0.004663803, 0.004681256", \
"0.004377929, 0.004410271, 0.004455044, 0.004511862, 0.004573284, 0.004623593, 0.004649731", \
"0.00431374, 0.004341174, 0.004378158, 0.004424182, 0.004476439, 0.004531274, 0.004575759", \
"0.004271147, 0.004296115, 0.004328989, 0.004370484, 0.004417729, 0.004470983, 0.004522488", \
"0.004226257, 0.004249101, 0.004278794, 0.004315829, 0.004358261, 0.004408104, 0.004463269", \
"0.004143704, 0.004162844, 0.004187405, 0.004217778, 0.004252347, 0.004291524, 0.004342502");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.006898583, 0.006939773, 0.007009853, 0.007098704, 0.007165262, 0.007201595, 0.00721878", \
"0.006879338, 0.006920632, 0.006991261, 0.00708156, 0.007148711, 0.007184391, 0.007200879", \
"0.006855078, 0.006896353, 0.006967068, 0.007059171, 0.007128183, 0.007163321, 0.007178576", \
"0.006820499, 0.006861248, 0.006928724, 0.007017901, 0.007090923, 0.007129566, 0.007145081", \
"0.00677598, 0.006810762, 0.006866287, 0.00694339, 0.007021138, 0.00707438, 0.007099104", \
"0.006744898, 0.006774868, 0.00682239, 0.006892796, 0.006971859, 0.00703501, 0.007068836", \
"0.006712442, 0.006738368, 0.006779775, 0.006842771, 0.006920106, 0.006989737, 0.007034627", \
"0.006644489, 0.00666429, 0.006695717, 0.006745426, 0.006812952, 0.006887682, 0.006951822");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1927087, 0.2127299, 0.2531514, 0.3392478, 0.5305413, 0.9804289, 2.049519", \
"0.2025718, 0.2225817, 0.2630035, 0.3491321, 0.5405266, 0.9904095, 2.059462", \
"0.2308984, 0.2509052, 0.2913179, 0.3774024, 0.5689863, 1.018914, 2.087956", \
"0.3110931, 0.3310238, 0.3712545, 0.4570634, 0.6485321, 1.099234, 2.168126", \
"0.5367582, 0.5568844, 0.5971337, 0.6827428, 0.8740216, 1.325075, 2.395938", \
"0.7505489, 0.7719932, 0.813806, 0.9007063, 1.091869, 1.542289, 2.61383", \
"1.071487, 1.095349, 1.139652, 1.227935, 1.420444, 1.871002, 2.941477", \
"2.274651, 2.312397, 2.37434, 2.475744, 2.669848, 3.119958, 4.189846");
                }
                cell_fall ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.4707059, 0.4948282, 0.5357503, 0.6030626, 0.7058761, 0.8814417, 1.240118", \
"0.4829917, 0.5072073, 0.5481357, 0.6154692, 0.7183559, 0.8939843, 1.25264", \
"0.5125593, 0.5367963, 0.5777209, 0.6450336, 0.7479248, 0.9237112, 1.282342", \
"0.590107, 0.6143046, 0.655154, 0.7224059, 0.8253042, 1.001116, 1.359799", \
"0.8099709, 0.834176, 0.875114, 0.9426832, 1.045933, 1.22196, 1.580739", \
"0.9962907, 1.020568, 1.061623, 1.12937, 1.232827, 1.408958, 1.767804", \
"1.269564, 1.293697, 1.334481, 1.401746, 1.504518, 1.68025, 2.039077", \
"2.29186, 2.31619, 2.357284, 2.424909, 2.528308, 2.704315, 3.062408");
                }
                rise_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.04745154, 0.06761864, 0.1143808, 0.2240309, 0.4894137, 1.132134, 2.6665", \
"0.04752025, 0.06761117, 0.1143743, 0.2242448, 0.4894949, 1.132148, 2.666516", \
"0.04750799, 0.06761189, 0.1143862, 0.2243243, 0.490096, 1.132395, 2.666578", \
"0.04752887, 0.06764942, 0.1144498, 0.2243963, 0.4899982, 1.133514, 2.667379", \
"0.04932906, 0.06901864, 0.1151718, 0.2245678, 0.4898463, 1.133208, 2.667692", \
"0.05523128, 0.07460983, 0.1200116, 0.2273498, 0.4907856, 1.133256, 2.667462", \
"0.06656605, 0.0847883, 0.1278489, 0.2325243, 0.4939854, 1.13458, 2.669219", \
"0.1237105, 0.1427969, 0.1797753, 0.2653787, 0.5051256, 1.138806, 2.671662");
                }
                fall_transition ("delay_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.07690102, 0.09060395, 0.1173157, 0.1611379, 0.2334823, 0.398884, 0.8263213", \
"0.07700592, 0.09066115, 0.1173595, 0.1612392, 0.2337774, 0.3990902, 0.8263791", \
"0.07702717, 0.0906508, 0.1173397, 0.1612343, 0.2338771, 0.3996497, 0.826767", \
"0.07699248, 0.0905898, 0.1173174, 0.1612518, 0.2339406, 0.3996387, 0.8271871", \
"0.07694407, 0.09064176, 0.1175235, 0.1615213, 0.2340512, 0.3996677, 0.8274386", \
"0.07690996, 0.09063369, 0.1175646, 0.1615876, 0.2341352, 0.3997049, 0.8270793", \
"0.07627345, 0.08987725, 0.1165698, 0.160265, 0.2327199, 0.3986966, 0.8272484", \
"0.07718577, 0.09090186, 0.1177336, 0.1615313, 0.2339197, 0.3987705, 0.8252127");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004185771, 0.004219533, 0.00427277, 0.004346442, 0.004409972, 0.004444519, 0.004459515", \
"0.004153424, 0.004187875, 0.004241265, 0.004316865, 0.004384435, 0.00441908, 0.004431637", \
"0.004092754, 0.004127478, 0.004179938, 0.004252716, 0.004324386, 0.004365258, 0.004377342", \
"0.004001687, 0.004032755, 0.004076632, 0.004136745, 0.004205752, 0.004262508, 0.004288935", \
"0.00386909, 0.003894789, 0.003930767, 0.003979793, 0.004041593, 0.004107216, 0.004155978", \
"0.003802537, 0.003826231, 0.003858714, 0.003902761, 0.00395908, 0.004023511, 0.004079884", \
"0.003740747, 0.003762796, 0.003792296, 0.003831423, 0.003882437, 0.003942905, 0.00400341", \
"0.00364027, 0.003659629, 0.003684751, 0.003716499, 0.003756385, 0.003806458, 0.003865005");
                }
                fall_power ("energy_8x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.05737, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004635005, 0.004675613, 0.004742978, 0.004826083, 0.004889669, 0.004928638, 0.004948399", \
"0.004660579, 0.004701964, 0.004769434, 0.004851861, 0.004916022, 0.004955663, 0.004976036", \
"0.004673719, 0.004715997, 0.004785029, 0.004867247, 0.004930685, 0.004970296, 0.004990823", \
"0.004658861, 0.004703083, 0.004771937, 0.004851251, 0.004912727, 0.004952171, 0.004973491", \
"0.004648598, 0.004688318, 0.004746669, 0.004817667, 0.004882705, 0.004929663, 0.004956856", \
"0.004653329, 0.004691885, 0.004746427, 0.004814046, 0.004878695, 0.004929197, 0.004959246", \
"0.004666899, 0.004705023, 0.004758607, 0.004822412, 0.004888518, 0.004936957, 0.004969546", \
"0.004706026, 0.004742857, 0.004793238, 0.004851668, 0.00490832, 0.00496025, 0.004995602");
                }
            }
        }
    }
}
