/* written by piqrit characterize --cell clock_buffer --corner ss_n40C_1v28 --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_ss_n40C_1v28") {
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.003320447;
        leakage_power () {
            when : "!A";
            value : 0.003319789;
        }
        leakage_power () {
            when : "A";
            value : 0.003321106;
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
            capacitance : 0.001353065;
            rise_capacitance : 0.001353209;
            fall_capacitance : 0.001352922;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.09079979;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1325217, 0.1407086, 0.1573455, 0.192351, 0.2709871, 0.4546427, 0.8894588", \
"0.1431782, 0.1513654, 0.1680037, 0.2030076, 0.2816925, 0.4654291, 0.9002398", \
"0.1729718, 0.1811574, 0.1977902, 0.2327398, 0.3113615, 0.4952104, 0.9301492", \
"0.2575598, 0.2656792, 0.2821898, 0.3169407, 0.3953643, 0.5792524, 1.014512", \
"0.4905976, 0.499131, 0.5161421, 0.5511171, 0.6292791, 0.8130128, 1.248491", \
"1.032716, 1.043709, 1.064136, 1.102301, 1.181553, 1.364989, 1.799779", \
"2.273354, 2.291426, 2.323153, 2.374616, 2.46194, 2.645011, 3.078213");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.1956301, 0.2019748, 0.2137331, 0.2345021, 0.2718803, 0.3450552, 0.5057361", \
"0.2064929, 0.2128427, 0.2246153, 0.2454155, 0.2828145, 0.3559828, 0.5166511", \
"0.2372271, 0.2435685, 0.2553267, 0.2761336, 0.3135763, 0.3867629, 0.5474219", \
"0.3252785, 0.3315823, 0.3432522, 0.3639968, 0.4015056, 0.4747253, 0.6354002", \
"0.5775109, 0.583735, 0.5953691, 0.6161449, 0.6537762, 0.7272772, 0.8881185", \
"1.234962, 1.243792, 1.259454, 1.285552, 1.328612, 1.406296, 1.568392", \
"2.739063, 2.755306, 2.7833, 2.827193, 2.893189, 2.993174, 3.167048");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03074583, 0.03837737, 0.05667466, 0.1012602, 0.2106342, 0.4740987, 1.101963", \
"0.03075261, 0.03838914, 0.05666992, 0.1012592, 0.2106342, 0.4740985, 1.101963", \
"0.03073989, 0.038387, 0.05667795, 0.1012644, 0.2106338, 0.4740985, 1.101962", \
"0.03078437, 0.03844552, 0.05674368, 0.1013145, 0.2106466, 0.4741017, 1.101965", \
"0.03446078, 0.04172521, 0.05923192, 0.1025578, 0.2108886, 0.4741055, 1.101973", \
"0.05356452, 0.05983002, 0.07523457, 0.1143004, 0.2169826, 0.4764404, 1.102641", \
"0.1084142, 0.1147664, 0.1286031, 0.1593417, 0.24374, 0.4865865, 1.107351");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.03129087, 0.03467731, 0.04216535, 0.05826899, 0.09317802, 0.1744879, 0.3758845", \
"0.03129044, 0.03467717, 0.04215855, 0.05825519, 0.09315891, 0.1744805, 0.3758831", \
"0.03129, 0.0346789, 0.04216698, 0.05826211, 0.09314934, 0.1744723, 0.375882", \
"0.03130361, 0.0347096, 0.04224595, 0.05838224, 0.09321718, 0.1744948, 0.3758905", \
"0.03151094, 0.03498792, 0.04261076, 0.05872692, 0.0934307, 0.1745646, 0.3759006", \
"0.05411599, 0.05744541, 0.06453609, 0.07892133, 0.110018, 0.1853592, 0.3795758", \
"0.1191484, 0.1237829, 0.1329746, 0.1500973, 0.180949, 0.2436705, 0.412709");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.004449131, 0.00450766, 0.004591096, 0.00471433, 0.004858206, 0.004957355, 0.00500124", \
"0.00444142, 0.004499886, 0.004583074, 0.004706021, 0.004855503, 0.004964101, 0.005007092", \
"0.004412938, 0.004471227, 0.004553224, 0.004669277, 0.004811185, 0.004933304, 0.00499125", \
"0.004339779, 0.004389014, 0.00445559, 0.004547833, 0.004668332, 0.00479867, 0.00489616", \
"0.004216183, 0.004256999, 0.004312069, 0.00438702, 0.004487029, 0.004609063, 0.004729151", \
"0.004106169, 0.004140709, 0.004186764, 0.004247436, 0.004327376, 0.004430961, 0.004551103", \
"0.004014613, 0.004043776, 0.004083142, 0.004133014, 0.004197146, 0.004279986, 0.004382303");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00118984, 0.00283145, 0.00673794, 0.0160342, 0.0381562, 0.0907998");
                    values ("0.006194734, 0.006278943, 0.006413294, 0.006578265, 0.006703382, 0.006764268, 0.006788783", \
"0.006179807, 0.006264625, 0.006401272, 0.006571504, 0.006702137, 0.006761823, 0.006782271", \
"0.0061465, 0.006230476, 0.006363856, 0.006533829, 0.00667448, 0.006740063, 0.006757622", \
"0.006095669, 0.006172665, 0.00628822, 0.006435805, 0.006581636, 0.006673114, 0.006706226", \
"0.005988252, 0.006046595, 0.006136602, 0.00626113, 0.006410441, 0.006547468, 0.006628157", \
"0.005877134, 0.005925338, 0.005998185, 0.006101306, 0.006234414, 0.006384554, 0.006515485", \
"0.005778972, 0.005818577, 0.005879508, 0.005963498, 0.006073614, 0.00620851, 0.00635546");
                }
            }
        }
    }
}
