/* written by piqrit characterize --cell clock_buffer --corner sensor_burst --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_sensor_burst") {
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
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.08636498;
        leakage_power () {
            when : "!A";
            value : 0.1054246;
        }
        leakage_power () {
            when : "A";
            value : 0.06730537;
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
            capacitance : 0.001450552;
            rise_capacitance : 0.001450826;
            fall_capacitance : 0.001450278;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 5.976;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1137778, 0.1214043, 0.1373416, 0.1717946, 0.2546424, 0.4678212, 1.023912", \
"0.1309295, 0.1385538, 0.1544801, 0.1888999, 0.2717899, 0.4850397, 1.041119", \
"0.1757463, 0.1833393, 0.1991721, 0.2334333, 0.3162759, 0.5297135, 1.085932", \
"0.2919518, 0.299625, 0.3155041, 0.3497046, 0.4324632, 0.6460357, 1.202493", \
"0.538363, 0.5486327, 0.5681417, 0.6054394, 0.6889424, 0.9022514, 1.458786", \
"1.020772, 1.037344, 1.067295, 1.116443, 1.20562, 1.418333, 1.974464", \
"1.941186, 1.970938, 2.023569, 2.105803, 2.22846, 2.448362, 3.00071");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.14961, 0.1565222, 0.1702955, 0.1964284, 0.2490859, 0.3709492, 0.682413", \
"0.1660159, 0.1729219, 0.1866827, 0.2128311, 0.2655246, 0.3873934, 0.6988491", \
"0.2092407, 0.2160897, 0.2297495, 0.2558444, 0.3086304, 0.4305723, 0.7420633", \
"0.3234084, 0.3302089, 0.3437953, 0.369919, 0.4229231, 0.5451073, 0.8567204", \
"0.5794942, 0.588474, 0.6053928, 0.6356857, 0.6928387, 0.8170653, 1.12848", \
"1.046158, 1.061441, 1.088704, 1.132585, 1.203641, 1.337851, 1.651805", \
"1.845829, 1.875234, 1.92616, 2.003622, 2.116223, 2.287606, 2.614144");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.02459267, 0.03065335, 0.04642572, 0.08882651, 0.2050645, 0.5145691, 1.32502", \
"0.02457276, 0.03066563, 0.04643588, 0.0888272, 0.2050636, 0.5145682, 1.32502", \
"0.02457345, 0.03070064, 0.04648613, 0.08888096, 0.2050748, 0.5145691, 1.32502", \
"0.02636416, 0.03214345, 0.0473969, 0.08925287, 0.2051282, 0.5145738, 1.32503", \
"0.04162488, 0.04667015, 0.05989121, 0.09729668, 0.2080595, 0.5150621, 1.32506", \
"0.07947245, 0.08489038, 0.09704664, 0.126795, 0.2219257, 0.5188557, 1.326505", \
"0.1694346, 0.1762929, 0.1910409, 0.2206831, 0.2903193, 0.541321, 1.331191");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0252549, 0.02952627, 0.03940267, 0.06243233, 0.1193313, 0.2719559, 0.6826523", \
"0.02525476, 0.02952821, 0.03941056, 0.06243738, 0.1193272, 0.2719546, 0.6826522", \
"0.02525964, 0.02954011, 0.03948975, 0.06252672, 0.1193691, 0.2719582, 0.6826533", \
"0.0254952, 0.02982242, 0.03981586, 0.0628279, 0.1194967, 0.2719938, 0.6826673", \
"0.03995612, 0.04402649, 0.05329085, 0.07491275, 0.1285704, 0.2754158, 0.6828798", \
"0.07896684, 0.08416833, 0.09445441, 0.1149521, 0.1629197, 0.297873, 0.692298", \
"0.1701213, 0.1785084, 0.1933832, 0.2193178, 0.2671857, 0.3771809, 0.7269975");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.004092164, 0.004173754, 0.004299179, 0.004466159, 0.004608619, 0.004670613, 0.004687451", \
"0.004056931, 0.004138341, 0.004261977, 0.00442306, 0.004572616, 0.004645187, 0.004660312", \
"0.003986585, 0.004062204, 0.004169468, 0.004304709, 0.004450373, 0.004553881, 0.004590171", \
"0.003861856, 0.003920846, 0.004007888, 0.004122255, 0.004260061, 0.004387304, 0.004462569", \
"0.003754079, 0.003798467, 0.003868429, 0.003963183, 0.004083672, 0.004219833, 0.004335836", \
"0.003691673, 0.003721959, 0.003774755, 0.003850283, 0.003949809, 0.004072207, 0.004203296", \
"0.003723458, 0.003738281, 0.003769281, 0.003821053, 0.003896106, 0.003995888, 0.004118234");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.02, 0.0517, 0.1337, 0.3457, 0.8939, 2.311, 5.976");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.005587688, 0.005694249, 0.005886703, 0.006118067, 0.006270073, 0.006333989, 0.006356204", \
"0.005558188, 0.005663946, 0.005852749, 0.006084737, 0.006244623, 0.006309801, 0.006329906", \
"0.00550953, 0.005608118, 0.00577552, 0.005986372, 0.00616193, 0.006249108, 0.006278926", \
"0.005400467, 0.005477322, 0.005609592, 0.005794948, 0.005995748, 0.006138815, 0.006204554", \
"0.00528459, 0.005344088, 0.00545027, 0.005608095, 0.005806045, 0.005996626, 0.006119927", \
"0.005214084, 0.005257154, 0.005338708, 0.005466926, 0.00563929, 0.005839957, 0.006017077", \
"0.005257011, 0.005281012, 0.005334416, 0.005429368, 0.005567375, 0.005746683, 0.005945825");
                }
            }
        }
    }
}
