/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_burst") {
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
    nom_voltage : 1.2;
    nom_temperature : 25;
    operating_conditions ("sensor_burst") {
        process : 1;
        voltage : 1.2;
        temperature : 25;
    }
    default_operating_conditions : "sensor_burst";
    voltage_map ("VPWR", 1.2);
    voltage_map ("VPB", 1.2);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    lu_table_template ("constraint_22x22") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
        index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
    }
    lu_table_template ("pulse_14") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.01220502;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.01228115;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.01213833;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.01212429;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.01227559;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.01211177;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.01229901;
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
            capacitance : 0.00189238;
            rise_capacitance : 0.001892383;
            fall_capacitance : 0.001892377;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("0.8067761, 0.8147221, 0.8243025, 0.8365356, 0.8644152, 0.9051293, 0.9716132, 1.065232, 1.198618, 1.28041, 1.385943, 1.513044, 1.581053, 1.658891, 1.737383, 1.821935, 1.918854, 2.023143, 2.141774, 2.263015, 2.400146, 2.539347", \
"0.7949184, 0.8028151, 0.8123042, 0.8300736, 0.8520242, 0.8983114, 0.9644245, 1.057387, 1.189637, 1.278204, 1.375042, 1.50078, 1.567943, 1.64485, 1.732507, 1.816432, 1.912651, 2.016154, 2.1339, 2.254147, 2.390163, 2.536172", \
"0.780219, 0.7880556, 0.7974306, 0.8150225, 0.8424787, 0.8824936, 0.9478117, 1.039411, 1.176581, 1.263924, 1.367322, 1.482792, 1.558, 1.633958, 1.710281, 1.803243, 1.898082, 2.00614, 2.116047, 2.241308, 2.375651, 2.519769", \
"0.7584957, 0.7662489, 0.7754511, 0.7899077, 0.8198408, 0.8591323, 0.9232836, 1.019518, 1.153914, 1.239197, 1.339919, 1.460848, 1.534418, 1.60849, 1.687816, 1.778682, 1.876889, 1.982637, 2.09646, 2.219241, 2.350794, 2.499884", \
"0.7231347, 0.7307449, 0.7396822, 0.7566301, 0.7830116, 0.8242367, 0.8930289, 0.9867347, 1.116692, 1.206473, 1.311795, 1.428593, 1.499722, 1.580837, 1.65748, 1.745325, 1.840129, 1.948198, 2.064683, 2.183493, 2.318156, 2.462853", \
"0.6734185, 0.6779058, 0.6894284, 0.7058379, 0.7313447, 0.7742051, 0.8374934, 0.9371891, 1.06804, 1.15347, 1.261517, 1.380595, 1.448053, 1.525046, 1.607395, 1.695976, 1.791514, 1.900466, 2.011308, 2.137904, 2.266432, 2.412413", \
"0.5963773, 0.6035616, 0.6146838, 0.6303689, 0.6546586, 0.6988179, 0.7621755, 0.8564884, 0.9889898, 1.07585, 1.180152, 1.302839, 1.374341, 1.4505, 1.531689, 1.618794, 1.718516, 1.819495, 1.934731, 2.05928, 2.193235, 2.337505", \
"0.4974644, 0.5011828, 0.5118614, 0.5299678, 0.5528577, 0.5949846, 0.6615232, 0.7566566, 0.8896516, 0.9768568, 1.079914, 1.204304, 1.273634, 1.346993, 1.430273, 1.519342, 1.614972, 1.717558, 1.834707, 1.961385, 2.090007, 2.236869", \
"0.3995487, 0.4029244, 0.4134302, 0.4313198, 0.4568912, 0.4979707, 0.5624185, 0.6564754, 0.7918389, 0.875732, 0.977739, 1.098773, 1.165283, 1.240454, 1.319568, 1.409575, 1.505727, 1.608509, 1.718689, 1.84497, 1.972855, 2.119301", \
"0.3278158, 0.3309929, 0.3377452, 0.3518291, 0.3732589, 0.4175093, 0.4886316, 0.5841607, 0.7228201, 0.8068666, 0.9127926, 1.031474, 1.09879, 1.174516, 1.253813, 1.337463, 1.432832, 1.534427, 1.650409, 1.767492, 1.901418, 2.045981", \
"0.2164379, 0.2213325, 0.227792, 0.2395913, 0.2584181, 0.2919785, 0.3554903, 0.4513293, 0.5911744, 0.6783847, 0.7862451, 0.9102907, 0.9826229, 1.057338, 1.141151, 1.229113, 1.322031, 1.427658, 1.540344, 1.66122, 1.799491, 1.939655", \
"0.09368783, 0.09961404, 0.1080407, 0.1207552, 0.1414621, 0.1758831, 0.231485, 0.3138874, 0.4429739, 0.5296912, 0.6352392, 0.7540971, 0.8257311, 0.9051021, 0.9868302, 1.078527, 1.174724, 1.283597, 1.399242, 1.52287, 1.655216, 1.797574", \
"0.02806826, 0.03379879, 0.0422993, 0.05620545, 0.07759672, 0.1133887, 0.1680172, 0.2475359, 0.3696119, 0.451555, 0.5538265, 0.6736654, 0.7485699, 0.8246177, 0.9022582, 0.9962556, 1.09445, 1.197524, 1.314491, 1.439191, 1.572449, 1.725306", \
"-0.04000454, -0.03444411, -0.02551035, -0.01195697, 0.009735467, 0.04603533, 0.1014823, 0.1783982, 0.2951168, 0.3753612, 0.4749988, 0.5969463, 0.662954, 0.7356503, 0.8160835, 0.9057047, 1.006134, 1.111138, 1.229951, 1.356251, 1.490911, 1.635313", \
"-0.1110639, -0.1047405, -0.0964822, -0.08321871, -0.06103465, -0.0251833, 0.03022792, 0.1075152, 0.2200716, 0.2976879, 0.3921647, 0.5073118, 0.5739938, 0.6504831, 0.7274107, 0.8203582, 0.916185, 1.023741, 1.136443, 1.25542, 1.391036, 1.53608", \
"-0.1842797, -0.178999, -0.1698139, -0.1574147, -0.1351792, -0.1002227, -0.0451086, 0.03179243, 0.1410016, 0.2147982, 0.3075529, 0.4197072, 0.4842702, 0.5582281, 0.6355087, 0.7247851, 0.8159239, 0.9264177, 1.032823, 1.162845, 1.290758, 1.437111", \
"-0.2603484, -0.2548202, -0.2452146, -0.2322924, -0.2132712, -0.1776362, -0.1238424, -0.04857822, 0.05751255, 0.1285744, 0.2185776, 0.3266307, 0.3930059, 0.4610935, 0.5392979, 0.6211824, 0.7203254, 0.8174979, 0.935738, 1.05943, 1.189491, 1.327193", \
"-0.3371945, -0.3342475, -0.3241047, -0.3134298, -0.2919842, -0.2590192, -0.2074256, -0.1325596, -0.02891366, 0.0389914, 0.1237408, 0.2300952, 0.2914016, 0.3613693, 0.4372165, 0.5201216, 0.6114537, 0.7082149, 0.8258763, 0.9430753, 1.075657, 1.215414", \
"-0.418113, -0.4118738, -0.4072552, -0.3959072, -0.3762751, -0.3444958, -0.2917589, -0.2203472, -0.1196788, -0.05412739, 0.0266424, 0.1279031, 0.1872317, 0.253814, 0.325563, 0.40795, 0.4958869, 0.5929689, 0.7009327, 0.8218486, 0.958017, 1.0894", \
"-0.5005776, -0.4938527, -0.4888473, -0.4766177, -0.4588632, -0.4281527, -0.3822229, -0.312363, -0.2135399, -0.1517803, -0.07501728, 0.02094435, 0.07793549, 0.1409367, 0.2111831, 0.2893159, 0.376753, 0.4751969, 0.5788445, 0.6944299, 0.8241372, 0.9587763", \
"-0.5811802, -0.5774192, -0.5719198, -0.5621783, -0.5464481, -0.5167833, -0.470966, -0.4077881, -0.313965, -0.2522744, -0.1790597, -0.08996863, -0.03626342, 0.02436687, 0.09144392, 0.1669796, 0.25238, 0.3455266, 0.4479521, 0.5643073, 0.6882987, 0.8216591", \
"-0.6628781, -0.6586891, -0.6525628, -0.6456185, -0.632092, -0.6073032, -0.5652231, -0.5051511, -0.4138776, -0.357911, -0.288933, -0.2038613, -0.1545876, -0.09704776, -0.03357464, 0.03839213, 0.1199115, 0.2095728, 0.3089632, 0.4184666, 0.5431953, 0.6763181");
                }
                fall_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("0.07376102, 0.07985089, 0.09038142, 0.1075569, 0.1364484, 0.1849533, 0.2633005, 0.3897048, 0.5980349, 0.7397113, 0.91167, 1.116996, 1.242504, 1.368839, 1.511399, 1.673055, 1.845501, 2.029725, 2.240213, 2.467377, 2.712294, 2.976885", \
"0.06793442, 0.07401923, 0.08454088, 0.1017173, 0.1312986, 0.1783746, 0.2566474, 0.3860904, 0.5908702, 0.7322159, 0.9036689, 1.11266, 1.228674, 1.363935, 1.506107, 1.667311, 1.839208, 2.022775, 2.232527, 2.458814, 2.702713, 2.982639", \
"0.05823531, 0.06430953, 0.07414602, 0.09129755, 0.1201541, 0.168599, 0.2483116, 0.3744536, 0.5785941, 0.7231267, 0.8940113, 1.102138, 1.226834, 1.352127, 1.493463, 1.653698, 1.824445, 2.019048, 2.214872, 2.439381, 2.696535, 2.958836", \
"0.03856029, 0.0449498, 0.05611624, 0.07323318, 0.1027383, 0.1503742, 0.2283621, 0.3555521, 0.5622275, 0.7061059, 0.8759041, 1.08243, 1.201432, 1.335006, 1.47512, 1.633929, 1.802968, 1.995618, 2.202412, 2.425227, 2.680461, 2.957045", \
"0.00666215, 0.01302043, 0.02379605, 0.04222963, 0.07234463, 0.1212763, 0.1989703, 0.3271412, 0.5324957, 0.6751358, 0.8470963, 1.05562, 1.173195, 1.305082, 1.453579, 1.610602, 1.777468, 1.967612, 2.17144, 2.405138, 2.642072, 2.914088", \
"-0.04191411, -0.03595456, -0.02558925, -0.00794241, 0.02205659, 0.07112629, 0.1498525, 0.2803598, 0.4873639, 0.6283103, 0.8017597, 1.0066, 1.12646, 1.255647, 1.400979, 1.554169, 1.728337, 1.914018, 2.126108, 2.354772, 2.601266, 2.867689", \
"-0.1212475, -0.1146086, -0.1043019, -0.08747882, -0.05832612, -0.009473135, 0.0699126, 0.2000541, 0.4095712, 0.5518066, 0.7212796, 0.9292773, 1.050404, 1.180553, 1.32127, 1.480227, 1.648538, 1.840096, 2.045035, 2.279947, 2.51771, 2.790967", \
"-0.2481474, -0.2430677, -0.2320104, -0.2144081, -0.1852135, -0.1375461, -0.05927071, 0.06969181, 0.2780119, 0.4247569, 0.5973661, 0.8020914, 0.9230331, 1.052243, 1.196832, 1.353737, 1.525189, 1.713369, 1.920955, 2.143696, 2.399078, 2.675472", \
"-0.4561886, -0.449452, -0.441601, -0.4237388, -0.3940825, -0.3475938, -0.2692774, -0.1405193, 0.068968, 0.2125415, 0.3873503, 0.5960812, 0.7153345, 0.8470831, 0.9877755, 1.145392, 1.316561, 1.503531, 1.70897, 1.936115, 2.188058, 2.459935", \
"-0.6057488, -0.6006762, -0.5909851, -0.5727672, -0.5425294, -0.4952785, -0.4177961, -0.2890885, -0.08092981, 0.06335228, 0.2397105, 0.450555, 0.5658632, 0.6984271, 0.8391685, 0.9962048, 1.172605, 1.357637, 1.56776, 1.791633, 2.039434, 2.306018", \
"-0.7921427, -0.7869558, -0.7769707, -0.7600291, -0.7306944, -0.6840069, -0.6025258, -0.4756526, -0.2653718, -0.1221943, 0.05138262, 0.2625877, 0.3822339, 0.5129199, 0.6536942, 0.8165021, 0.9846094, 1.173815, 1.380226, 1.607049, 1.857546, 2.126426", \
"-1.017131, -1.009612, -1.001121, -0.9831973, -0.9542715, -0.9072381, -0.8284193, -0.6968425, -0.4912031, -0.3468344, -0.1722722, 0.03613542, 0.1558356, 0.288296, 0.4331068, 0.592673, 0.7663533, 0.9531375, 1.155621, 1.385414, 1.629171, 1.898905", \
"-1.142728, -1.137061, -1.128245, -1.111783, -1.081721, -1.035188, -0.9560215, -0.8255669, -0.6159027, -0.4723845, -0.3012159, -0.09174584, 0.02761696, 0.1588011, 0.3028836, 0.4592476, 0.6323605, 0.8216507, 1.026133, 1.257606, 1.502406, 1.772732", \
"-1.283696, -1.277763, -1.266234, -1.248955, -1.222081, -1.173435, -1.095806, -0.9657694, -0.7559466, -0.615589, -0.4401303, -0.2319859, -0.1129049, 0.01822599, 0.1620646, 0.3210419, 0.4943813, 0.6871249, 0.8860932, 1.119706, 1.365891, 1.637062", \
"-1.432975, -1.429078, -1.419288, -1.401002, -1.372579, -1.326244, -1.247296, -1.119553, -0.9083299, -0.764711, -0.5925169, -0.3847638, -0.2658475, -0.134608, 0.008668817, 0.1672579, 0.339295, 0.5277544, 0.733772, 0.9609237, 1.208434, 1.480221", \
"-1.599691, -1.592978, -1.58503, -1.568061, -1.537751, -1.491026, -1.41273, -1.283856, -1.075415, -0.9334762, -0.7576259, -0.5506909, -0.4330062, -0.3009717, -0.1575673, -0.001550045, 0.1707854, 0.3618239, 0.5674213, 0.7978032, 1.047831, 1.310782", \
"-1.781504, -1.774264, -1.765637, -1.747303, -1.720092, -1.672659, -1.594607, -1.466582, -1.259967, -1.112554, -0.9447108, -0.7341406, -0.6152943, -0.482528, -0.3410955, -0.1850559, -0.01308471, 0.1754947, 0.3846803, 0.6094841, 0.8623314, 1.126894", \
"-1.980504, -1.972626, -1.963169, -1.946077, -1.91932, -1.870807, -1.792511, -1.664602, -1.458556, -1.310774, -1.143637, -0.9347387, -0.8138312, -0.6794121, -0.5411979, -0.3852483, -0.2126828, -0.02512202, 0.1812554, 0.4122113, 0.6588084, 0.925875", \
"-2.196267, -2.190673, -2.180207, -2.164433, -2.134961, -2.088035, -2.009051, -1.883774, -1.677172, -1.535204, -1.356811, -1.148043, -1.031843, -0.9029545, -0.7590402, -0.6020973, -0.4294182, -0.2423577, -0.03807867, 0.1880537, 0.4369134, 0.710662", \
"-2.434643, -2.428377, -2.416723, -2.399066, -2.3729, -2.32425, -2.247421, -2.120929, -1.912214, -1.771819, -1.598831, -1.393151, -1.273138, -1.140737, -0.9937076, -0.8389838, -0.669735, -0.4826696, -0.2768198, -0.05243619, 0.1947641, 0.4665022", \
"-2.693168, -2.687853, -2.678272, -2.658432, -2.632452, -2.585206, -2.506923, -2.382138, -2.17386, -2.030495, -1.862398, -1.649805, -1.533227, -1.404953, -1.262884, -1.104938, -0.9282913, -0.7448642, -0.5361249, -0.314504, -0.06822483, 0.2038157", \
"-2.978289, -2.972177, -2.961214, -2.944468, -2.916733, -2.867095, -2.790731, -2.663352, -2.458483, -2.319409, -2.146958, -1.938725, -1.820503, -1.690979, -1.543175, -1.39014, -1.21956, -1.027895, -0.8284543, -0.6010171, -0.3554764, -0.08531002");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("-0.7123279, -0.7198828, -0.7288374, -0.745741, -0.7720991, -0.8162809, -0.8790859, -0.9734335, -1.11254, -1.196755, -1.304436, -1.424666, -1.497836, -1.571544, -1.655629, -1.746355, -1.844447, -1.950087, -2.06381, -2.186486, -2.325411, -2.466858", \
"-0.7057094, -0.7076394, -0.7221381, -0.7389623, -0.7651808, -0.8032231, -0.8716003, -0.9653117, -1.103321, -1.186707, -1.293337, -1.421062, -1.484547, -1.56705, -1.650594, -1.735306, -1.838116, -1.942979, -2.055817, -2.17751, -2.315329, -2.463594", \
"-0.6905011, -0.6979696, -0.7067557, -0.7234023, -0.7493369, -0.7928714, -0.8607306, -0.9534992, -1.089884, -1.179701, -1.277096, -1.402788, -1.474318, -1.546146, -1.628114, -1.721878, -1.82334, -1.92666, -2.044296, -2.164496, -2.300658, -2.447048", \
"-0.6707884, -0.678185, -0.6868166, -0.7032463, -0.7258804, -0.7687425, -0.8354861, -0.9329405, -1.066603, -1.154411, -1.257384, -1.380383, -1.450276, -1.530027, -1.615562, -1.702383, -1.801814, -1.908964, -2.024428, -2.149156, -2.283071, -2.426933", \
"-0.6370223, -0.6442874, -0.6555728, -0.6716641, -0.6966666, -0.7387209, -0.8040793, -0.8990878, -1.035752, -1.120782, -1.228437, -1.347388, -1.414839, -1.491824, -1.579447, -1.66845, -1.770335, -1.874031, -1.985609, -2.112996, -2.250062, -2.397677", \
"-0.5882577, -0.5924114, -0.6034004, -0.6189531, -0.6461247, -0.689957, -0.7564201, -0.847822, -0.9856442, -1.074247, -1.176836, -1.298199, -1.371543, -1.449877, -1.52837, -1.618175, -1.715044, -1.825505, -1.938096, -2.05963, -2.197742, -2.346709", \
"-0.511175, -0.5180372, -0.528644, -0.5466044, -0.5727603, -0.6149246, -0.6817924, -0.7749865, -0.911957, -0.9985662, -1.102025, -1.227896, -1.296129, -1.373736, -1.456443, -1.545167, -1.646653, -1.74961, -1.86711, -1.987059, -2.123589, -2.270949", \
"-0.4139004, -0.4205452, -0.4307637, -0.4448581, -0.4731538, -0.5168369, -0.5840753, -0.6786495, -0.8132203, -0.9005616, -1.003219, -1.126624, -1.197745, -1.272951, -1.358178, -1.443492, -1.541055, -1.652316, -1.765376, -1.887452, -2.018821, -2.168945", \
"-0.2913876, -0.2944067, -0.3043419, -0.3213158, -0.3454134, -0.3914597, -0.4637375, -0.560723, -0.7015858, -0.789972, -0.8915812, -1.016692, -1.085268, -1.162561, -1.243897, -1.330148, -1.428509, -1.533717, -1.646607, -1.768286, -1.899194, -2.049177", \
"-0.1823118, -0.1887297, -0.1966301, -0.2095915, -0.2330052, -0.2724829, -0.3410014, -0.4418957, -0.5835575, -0.6750352, -0.7832834, -0.9143324, -0.9826816, -1.059349, -1.145536, -1.236594, -1.333391, -1.443508, -1.554174, -1.681, -1.817626, -1.95638", \
"-0.05968756, -0.06609471, -0.07628567, -0.09094542, -0.1150678, -0.1551624, -0.2156559, -0.3073003, -0.4442425, -0.5346706, -0.645075, -0.7709902, -0.8439907, -0.9252113, -1.009632, -1.098078, -1.198249, -1.311798, -1.425592, -1.555787, -1.687345, -1.838372", \
"0.08245299, 0.07540823, 0.06506705, 0.0492451, 0.02361729, -0.0181327, -0.08131147, -0.1691656, -0.2989619, -0.3874288, -0.4911515, -0.612849, -0.685669, -0.7660826, -0.848732, -0.9412261, -1.045303, -1.15517, -1.271827, -1.396516, -1.538997, -1.683324", \
"0.1633185, 0.1555855, 0.1456388, 0.1296089, 0.1039443, 0.06141406, -0.003375532, -0.09278973, -0.2202653, -0.3069671, -0.4106013, -0.5339977, -0.6042028, -0.6814803, -0.7669925, -0.8552113, -0.9542826, -1.065915, -1.184081, -1.31003, -1.44467, -1.599102", \
"0.2512295, 0.2444472, 0.2343, 0.2167772, 0.1930003, 0.1479108, 0.08285538, -0.008360272, -0.135675, -0.2195208, -0.3205644, -0.4430059, -0.513739, -0.5878759, -0.6696282, -0.760445, -0.8619619, -0.9679939, -1.087807, -1.215107, -1.350843, -1.506369", \
"0.3477013, 0.3407132, 0.3302748, 0.3122449, 0.2879029, 0.2441514, 0.1778395, 0.08481069, -0.04303817, -0.1264794, -0.2269407, -0.3475694, -0.4159698, -0.4940218, -0.5759823, -0.6628624, -0.7675131, -0.8681448, -0.9902736, -1.119545, -1.25699, -1.404057", \
"0.4518742, 0.4446131, 0.4337877, 0.4176895, 0.3925784, 0.350056, 0.2819476, 0.1880746, 0.05885455, -0.02389319, -0.1239125, -0.2449411, -0.3129821, -0.3885401, -0.4709971, -0.5578004, -0.6540886, -0.7657494, -0.8821153, -1.004315, -1.143134, -1.291195", \
"0.5653891, 0.5577758, 0.5519302, 0.5324022, 0.5062526, 0.4648112, 0.3971344, 0.3024741, 0.1716082, 0.08823008, -0.01160169, -0.1308209, -0.1979327, -0.2730467, -0.3526041, -0.44369, -0.5398786, -0.64673, -0.761579, -0.8861549, -1.027207, -1.166338", \
"0.6901221, 0.6849782, 0.6730411, 0.6582934, 0.630814, 0.593307, 0.5226895, 0.4280164, 0.2980474, 0.2125646, 0.1126601, -0.006830827, -0.07487207, -0.1491382, -0.2302214, -0.3183686, -0.4149969, -0.5217496, -0.6357803, -0.7587238, -0.8974751, -1.038419", \
"0.8281891, 0.8227149, 0.8131238, 0.7943716, 0.7683724, 0.7255127, 0.6607151, 0.5653737, 0.4318215, 0.3503139, 0.2471944, 0.1297455, 0.06163674, -0.0124994, -0.09292169, -0.1816787, -0.2771924, -0.3797425, -0.4933339, -0.6201054, -0.7570676, -0.9005898", \
"0.9788054, 0.9729144, 0.9626172, 0.9458438, 0.921387, 0.8790207, 0.810184, 0.7168843, 0.5819358, 0.4985297, 0.3976732, 0.2789419, 0.2117152, 0.1376179, 0.05721486, -0.03066602, -0.1262764, -0.2300131, -0.3441705, -0.4681446, -0.6039468, -0.7450672", \
"1.144012, 1.13762, 1.13002, 1.111888, 1.085446, 1.043377, 0.9769073, 0.8815546, 0.7478237, 0.6615397, 0.562313, 0.4420638, 0.3768061, 0.3017571, 0.2226615, 0.1349428, 0.0389821, -0.06500152, -0.1779836, -0.2997233, -0.4351315, -0.5807146", \
"1.326244, 1.319237, 1.310875, 1.294945, 1.269973, 1.224184, 1.160067, 1.065811, 0.9325433, 0.8466083, 0.7439736, 0.6254583, 0.5594383, 0.4862444, 0.4047708, 0.3163607, 0.2223118, 0.1171122, 0.00406003, -0.1189367, -0.2505843, -0.3957132");
                }
                fall_constraint ("constraint_22x22") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    index_2 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.215, 0.3457, 0.5559, 0.8939, 1.133, 1.437, 1.822, 2.052, 2.311, 2.602, 2.93, 3.3, 3.716, 4.184, 4.712, 5.306, 5.976");
                    values ("-0.03266831, -0.03858294, -0.04916742, -0.06656943, -0.09612527, -0.1434972, -0.2244964, -0.3514527, -0.5628962, -0.7060182, -0.8793995, -1.086207, -1.205583, -1.329974, -1.480617, -1.629568, -1.810824, -1.992736, -2.200633, -2.424883, -2.681786, -2.943927", \
"-0.02467763, -0.03125215, -0.04215876, -0.05989582, -0.08943659, -0.1382095, -0.2177146, -0.3477195, -0.5556326, -0.6984337, -0.8713192, -1.081802, -1.200925, -1.324991, -1.475266, -1.623744, -1.804471, -1.985727, -2.192888, -2.416261, -2.672166, -2.933143", \
"-0.0116863, -0.01858008, -0.03015126, -0.04854399, -0.07805354, -0.1267688, -0.2061613, -0.3358918, -0.5431975, -0.6892015, -0.8615344, -1.071169, -1.189707, -1.313056, -1.462527, -1.620928, -1.789613, -1.981905, -2.188383, -2.410949, -2.650619, -2.925776", \
"0.007068026, 0.0008694502, -0.01033192, -0.02938711, -0.05954592, -0.1096282, -0.18889, -0.3166833, -0.5265749, -0.6719503, -0.8432225, -1.051281, -1.173433, -1.29573, -1.44403, -1.601005, -1.767982, -1.958321, -2.162524, -2.396692, -2.634391, -2.9073", \
"0.0368902, 0.0307114, 0.0202266, 0.001558242, -0.02924309, -0.07921637, -0.1589633, -0.2877787, -0.4964317, -0.6406099, -0.8140855, -1.024183, -1.140242, -1.265477, -1.411797, -1.566374, -1.742235, -1.930069, -2.131305, -2.362089, -2.611194, -2.88076", \
"0.08615457, 0.07966242, 0.06886569, 0.05131022, 0.020935, -0.02925526, -0.1105572, -0.2402033, -0.4506383, -0.5931889, -0.7682196, -0.9747006, -1.093044, -1.225546, -1.369246, -1.520602, -1.692707, -1.876078, -2.085576, -2.311326, -2.554552, -2.834096", \
"0.1653138, 0.1588459, 0.149558, 0.1309433, 0.1009696, 0.05125797, -0.03010021, -0.1603477, -0.3717819, -0.515728, -0.6868886, -0.8966329, -1.016243, -1.144691, -1.288898, -1.446022, -1.61227, -1.801517, -2.003865, -2.235863, -2.486142, -2.756949", \
"0.2947796, 0.2883108, 0.2775212, 0.2603529, 0.2302518, 0.1820308, 0.09989569, -0.03164192, -0.242462, -0.3871388, -0.5616066, -0.7682495, -0.8876749, -1.020478, -1.163433, -1.318505, -1.494111, -1.673764, -1.878758, -2.113622, -2.3507, -2.623419", \
"0.503563, 0.4969858, 0.4893934, 0.4719502, 0.4394796, 0.3904365, 0.3117827, 0.1804826, -0.03358321, -0.1780164, -0.3541353, -0.5603139, -0.6833771, -0.8136673, -0.9585684, -1.114657, -1.284107, -1.476027, -1.679739, -1.904941, -2.154706, -2.424132", \
"0.6522688, 0.6455494, 0.6360891, 0.6182454, 0.5904561, 0.5404562, 0.4605937, 0.3279762, 0.1157344, -0.02993445, -0.2051334, -0.4134256, -0.5327383, -0.6638438, -0.8089884, -0.9644963, -1.139178, -1.329355, -1.530248, -1.75968, -2.005303, -2.278582", \
"0.83614, 0.8310842, 0.8193836, 0.8027713, 0.7739691, 0.7241289, 0.6439067, 0.5147201, 0.302708, 0.155248, -0.02026076, -0.2292782, -0.3505087, -0.4798579, -0.6222772, -0.7835566, -0.9568783, -1.144544, -1.349227, -1.574107, -1.822426, -2.098249", \
"1.056453, 1.051117, 1.040727, 1.023087, 0.9946216, 0.9461677, 0.8662563, 0.7387298, 0.5260655, 0.3807004, 0.2038989, -0.007177454, -0.1269484, -0.2566731, -0.4001232, -0.5581609, -0.7301229, -0.9226126, -1.123368, -1.351219, -1.60189, -1.869787", \
"1.183828, 1.17827, 1.167451, 1.151258, 1.121632, 1.073545, 0.9931301, 0.8642975, 0.6520753, 0.5101658, 0.332497, 0.1212497, 0.0005922091, -0.1311261, -0.2723561, -0.4308893, -0.6026275, -0.7903772, -1.001383, -1.222663, -1.474564, -1.743053", \
"1.322261, 1.316425, 1.307337, 1.288028, 1.259244, 1.211222, 1.132176, 1.001134, 0.7935947, 0.6492375, 0.4725707, 0.2617345, 0.1404426, 0.008664151, -0.1349603, -0.2918405, -0.4638052, -0.6550082, -0.8607101, -1.08392, -1.327926, -1.60675", \
"1.473554, 1.467361, 1.457719, 1.439672, 1.411637, 1.363446, 1.282899, 1.153931, 0.9476356, 0.7997805, 0.6293272, 0.4140124, 0.2943917, 0.1615755, 0.01754531, -0.1399356, -0.311712, -0.4988234, -0.7076785, -0.9333732, -1.17925, -1.449199", \
"1.640017, 1.633396, 1.623061, 1.606316, 1.576369, 1.527617, 1.450202, 1.319969, 1.110707, 0.9701472, 0.7960378, 0.5845239, 0.4609391, 0.3298769, 0.1856863, 0.02740113, -0.1453236, -0.334092, -0.540527, -0.7600014, -1.007851, -1.278959", \
"1.821569, 1.814415, 1.805926, 1.787816, 1.758243, 1.711357, 1.63136, 1.501723, 1.293974, 1.151032, 0.9782263, 0.7694792, 0.6444316, 0.5126376, 0.3722936, 0.2113978, 0.03816733, -0.1500969, -0.3568826, -0.5802294, -0.8314427, -1.094168", \
"2.020268, 2.015315, 2.003141, 1.986259, 1.956947, 1.908942, 1.831464, 1.701775, 1.491164, 1.351283, 1.178845, 0.9717699, 0.8519456, 0.7187417, 0.5696811, 0.4148015, 0.2390451, 0.04977325, -0.1560438, -0.381941, -0.6269041, -0.897757", \
"2.238696, 2.233183, 2.222846, 2.204221, 2.175063, 2.125522, 2.047293, 1.919944, 1.711685, 1.567299, 1.393923, 1.186979, 1.063858, 0.9359417, 0.7931158, 0.6329835, 0.4615072, 0.2710179, 0.06272984, -0.1631852, -0.4093743, -0.6815918", \
"2.476835, 2.470643, 2.46237, 2.444922, 2.415795, 2.364315, 2.28824, 2.159463, 1.948875, 1.805848, 1.634166, 1.426018, 1.306871, 1.175443, 1.029502, 0.876001, 0.703328, 0.5126189, 0.305461, 0.07696265, -0.1704428, -0.4393723", \
"2.738502, 2.733261, 2.7238, 2.704154, 2.674948, 2.628171, 2.547, 2.419585, 2.212938, 2.066699, 1.89574, 1.693305, 1.568894, 1.441592, 1.300612, 1.134151, 0.9686168, 0.7762637, 0.56882, 0.3401181, 0.09282781, -0.1787334", \
"3.025287, 3.019247, 3.008398, 2.99184, 2.9625, 2.913331, 2.833807, 2.707543, 2.496107, 2.353772, 2.182481, 1.975707, 1.85362, 1.729799, 1.583084, 1.431272, 1.25144, 1.060931, 0.8570634, 0.6308404, 0.3835428, 0.109847");
                }
            }
            internal_power () {
                when : "!GATE&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.0009961624, 0.0009674789, 0.0009119927, 0.000832628, 0.0007574362, 0.0007002811, 0.0006631861");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003677019, 0.00361249, 0.003541492, 0.003485843, 0.003445729, 0.0034121, 0.003391142");
                }
            }
            internal_power () {
                when : "!GATE&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.00106549, 0.001036831, 0.0009816682, 0.0009028921, 0.0008229314, 0.0007622898, 0.0007273729");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.003569729, 0.003505219, 0.003435292, 0.003381826, 0.003341256, 0.003310424, 0.00329225");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001830668;
            rise_capacitance : 0.001830664;
            fall_capacitance : 0.001830671;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_14") {
                    index_1 ("0.02, 0.03216, 0.0517, 0.08314, 0.1337, 0.1695, 0.215, 0.3457, 0.5559, 0.8939, 1.437, 2.311, 3.716, 5.976");
                    values ("0.7116252, 0.7094592, 0.7039193, 0.6958458, 0.6916354, 0.6837842, 0.6828979, 0.7103398, 0.8188086, 1.049397, 1.434695, 2.002205, 2.82495, 3.975681");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004791936, 0.004770891, 0.004703203, 0.004570359, 0.004424655, 0.004306455, 0.004212341");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.007901932, 0.00785327, 0.007783803, 0.007707183, 0.007612532, 0.0075045, 0.007423678");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.004887576, 0.004867351, 0.004806303, 0.004679057, 0.004542418, 0.004416808, 0.004319845");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    values ("0.00781225, 0.007762023, 0.007691563, 0.007612599, 0.007502907, 0.007409994, 0.007332797");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.119833, 1.142565, 1.199103, 1.343281, 1.715844, 2.685623, 5.217372", \
"1.136721, 1.159399, 1.215949, 1.360196, 1.73271, 2.702479, 5.234222", \
"1.179129, 1.201804, 1.25836, 1.402627, 1.775201, 2.744977, 5.276662", \
"1.289061, 1.311732, 1.368256, 1.512497, 1.885101, 2.854889, 5.386819", \
"1.519302, 1.541986, 1.598526, 1.742791, 2.115351, 3.085696, 5.617479", \
"1.98129, 2.003978, 2.060463, 2.204756, 2.577242, 3.547515, 6.083034", \
"2.879129, 2.901774, 2.958278, 3.102419, 3.474857, 4.445471, 6.979308");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.6842989, 0.6962369, 0.7208604, 0.7697838, 0.8743377, 1.127874, 1.787968", \
"0.7009861, 0.7129076, 0.7375234, 0.7864709, 0.8910134, 1.144539, 1.804623", \
"0.7485644, 0.7605069, 0.7851274, 0.834064, 0.9385961, 1.192608, 1.852328", \
"0.8776658, 0.8895809, 0.9142163, 0.9631431, 1.067654, 1.321671, 1.981354", \
"1.216941, 1.228854, 1.253491, 1.302427, 1.406881, 1.66087, 2.322263", \
"1.998227, 2.010118, 2.034605, 2.083882, 2.187985, 2.442048, 3.10338", \
"3.628967, 3.640893, 3.665421, 3.714096, 3.81776, 4.07196, 4.732006");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07864222, 0.1058969, 0.1789792, 0.3744123, 0.8890621, 2.238893, 5.770639", \
"0.07878173, 0.105889, 0.1789859, 0.3747528, 0.8891426, 2.238938, 5.770652", \
"0.07879267, 0.105895, 0.1790851, 0.3746541, 0.8897095, 2.23943, 5.77084", \
"0.07879311, 0.1059021, 0.1790995, 0.3747059, 0.8896598, 2.240283, 5.771685", \
"0.0787938, 0.1059101, 0.179091, 0.3746046, 0.8896999, 2.241395, 5.774381", \
"0.0788134, 0.1059313, 0.1790603, 0.3747612, 0.8894975, 2.24174, 5.775407", \
"0.07879409, 0.1059263, 0.1790775, 0.3747265, 0.8898605, 2.239942, 5.776753");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0462472, 0.05450158, 0.07357413, 0.1191536, 0.2378155, 0.5662639, 1.445454", \
"0.04637921, 0.0545075, 0.073552, 0.1191455, 0.2379226, 0.5666433, 1.445567", \
"0.04635263, 0.05449521, 0.07357151, 0.1191684, 0.2379256, 0.5672424, 1.446221", \
"0.04637781, 0.05450437, 0.07355738, 0.1191873, 0.2380175, 0.567146, 1.448632", \
"0.04637815, 0.05448076, 0.07356827, 0.1191951, 0.2380185, 0.5671872, 1.44878", \
"0.04639939, 0.05451653, 0.07359644, 0.119189, 0.2380087, 0.5672918, 1.448707", \
"0.04645938, 0.05460769, 0.07367032, 0.1192622, 0.2380343, 0.5672545, 1.447454");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009863207, 0.009885684, 0.009925809, 0.009987239, 0.01007616, 0.01013929, 0.0101865", \
"0.009831646, 0.009854348, 0.009894458, 0.009955823, 0.01004497, 0.01010806, 0.01015522", \
"0.009757553, 0.009780207, 0.009820429, 0.009881902, 0.009970975, 0.0100452, 0.01008122", \
"0.009652425, 0.009675079, 0.009715134, 0.009776635, 0.009865597, 0.009939662, 0.009975663", \
"0.009552069, 0.009574711, 0.009614792, 0.009676218, 0.009764634, 0.00983862, 0.009874546", \
"0.009474796, 0.00949767, 0.009537818, 0.009609531, 0.009686532, 0.00975977, 0.009795659", \
"0.009429336, 0.009451991, 0.009491996, 0.00955357, 0.009630363, 0.009702467, 0.009737523");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01244127, 0.01248398, 0.0125518, 0.01261297, 0.01266362, 0.01266508, 0.01270832", \
"0.01237645, 0.01242008, 0.01248787, 0.0125491, 0.01259957, 0.01260099, 0.01264415", \
"0.01230555, 0.01234916, 0.01241698, 0.01247815, 0.01252816, 0.01255315, 0.01257249", \
"0.01224403, 0.01228757, 0.01235543, 0.01241663, 0.01246555, 0.01249003, 0.01250914", \
"0.01218504, 0.01222858, 0.01229642, 0.01235763, 0.01240438, 0.01242781, 0.01244632", \
"0.0121205, 0.01216406, 0.0122315, 0.01231241, 0.01233619, 0.0123578, 0.01237541", \
"0.01206949, 0.01211212, 0.01217859, 0.0122402, 0.0122655, 0.01228457, 0.01229981");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.023048, 1.045837, 1.102449, 1.246658, 1.619235, 2.58943, 5.12135", \
"1.040422, 1.063222, 1.119841, 1.26409, 1.636658, 2.606834, 5.138755", \
"1.083251, 1.106063, 1.162661, 1.306968, 1.679875, 2.649711, 5.181544", \
"1.195067, 1.217867, 1.274481, 1.418778, 1.791699, 2.761812, 5.293562", \
"1.451024, 1.473846, 1.530469, 1.674677, 2.047613, 3.018393, 5.549439", \
"1.980774, 2.003557, 2.060139, 2.204617, 2.577255, 3.547826, 6.081686", \
"3.052841, 3.075623, 3.132222, 3.276295, 3.648789, 4.619468, 7.152283");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.8120668, 0.8240875, 0.8488706, 0.8979137, 1.002017, 1.255638, 1.915027", \
"0.8291541, 0.8412046, 0.8659971, 0.915022, 1.019131, 1.272775, 1.932151", \
"0.8728511, 0.8849193, 0.9096815, 0.958737, 1.062927, 1.316493, 1.975955", \
"0.9876364, 0.9996904, 1.024463, 1.073517, 1.177711, 1.431269, 2.091151", \
"1.247982, 1.260065, 1.28483, 1.333884, 1.438047, 1.691651, 2.353074", \
"1.778126, 1.790171, 1.814891, 1.863968, 1.968084, 2.221696, 2.881335", \
"2.843036, 2.855078, 2.8798, 2.928681, 3.032751, 3.286317, 3.945919");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.07903367, 0.1062421, 0.1791294, 0.3744083, 0.8890563, 2.238893, 5.770638", \
"0.07914212, 0.1062326, 0.1792544, 0.3747695, 0.8892029, 2.238959, 5.770664", \
"0.07914485, 0.1062107, 0.1792473, 0.3747716, 0.8895191, 2.239421, 5.77084", \
"0.07914084, 0.1062774, 0.1791841, 0.3747699, 0.8897762, 2.240606, 5.77155", \
"0.07914652, 0.1062567, 0.1792634, 0.374661, 0.8895078, 2.24165, 5.774619", \
"0.07918638, 0.1062594, 0.1792871, 0.374686, 0.8897773, 2.241324, 5.776831", \
"0.07917311, 0.1063245, 0.1792986, 0.374735, 0.8898444, 2.24068, 5.777215");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.04725545, 0.05526306, 0.07408092, 0.119469, 0.2379339, 0.5662897, 1.445458", \
"0.04733045, 0.05526595, 0.07408352, 0.1195179, 0.2380588, 0.5665841, 1.445607", \
"0.04733339, 0.05526803, 0.07407827, 0.1195179, 0.2381284, 0.5672649, 1.446264", \
"0.04733593, 0.05527135, 0.07408484, 0.1194908, 0.2380342, 0.5672662, 1.448421", \
"0.04734185, 0.05527443, 0.07408586, 0.1195064, 0.238134, 0.5673466, 1.448934", \
"0.04734518, 0.05527596, 0.07407146, 0.1195074, 0.2380092, 0.5672864, 1.448243", \
"0.04737977, 0.0553004, 0.07410996, 0.1194893, 0.2381108, 0.5673188, 1.44825");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01311645, 0.01313849, 0.01317877, 0.01324078, 0.01331854, 0.01339557, 0.01344219", \
"0.01309614, 0.01311888, 0.01315919, 0.01322111, 0.01329899, 0.01337589, 0.01342247", \
"0.01302034, 0.01304322, 0.01308341, 0.01314536, 0.01323553, 0.01330016, 0.0133467", \
"0.01285583, 0.01287852, 0.01291886, 0.01298083, 0.01307052, 0.01313518, 0.01318169", \
"0.01268179, 0.01270458, 0.01274482, 0.01280681, 0.01289549, 0.01297067, 0.01300605", \
"0.01252918, 0.01255179, 0.01259214, 0.01266216, 0.01273996, 0.01281392, 0.01284878", \
"0.0124, 0.01242259, 0.01246274, 0.01252419, 0.01260131, 0.01267205, 0.01270625");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.01371931, 0.01376161, 0.01382944, 0.01389017, 0.01391329, 0.0139374, 0.01397426", \
"0.01369546, 0.01373877, 0.01380622, 0.01386695, 0.0138904, 0.01391436, 0.01395094", \
"0.0136229, 0.01366617, 0.01373365, 0.01379449, 0.01384043, 0.01384138, 0.01387776", \
"0.01349272, 0.01353629, 0.0136036, 0.01366426, 0.01370976, 0.01371075, 0.01374643", \
"0.013369, 0.01341249, 0.01347983, 0.01354059, 0.01358458, 0.01360496, 0.01362025", \
"0.01326034, 0.01330383, 0.01337113, 0.01344956, 0.01347304, 0.01349188, 0.0135066", \
"0.01315741, 0.01320064, 0.01326796, 0.01332874, 0.01335224, 0.01336822, 0.01338115");
                }
            }
        }
    }
}
