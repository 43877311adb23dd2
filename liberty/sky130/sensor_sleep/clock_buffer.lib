/* written by piqrit characterize --cell clock_buffer --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_clock_buffer_sensor_sleep") {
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
    nom_voltage : 1;
    nom_temperature : 25;
    operating_conditions ("sensor_sleep") {
        process : 1;
        voltage : 1;
        temperature : 25;
    }
    default_operating_conditions : "sensor_sleep";
    voltage_map ("VPWR", 1);
    voltage_map ("VPB", 1);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
        index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
    }
    cell ("clock_buffer") {
        area : 7.5072;
        cell_leakage_power : 0.04186055;
        leakage_power () {
            when : "!A";
            value : 0.04929248;
        }
        leakage_power () {
            when : "A";
            value : 0.03442862;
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
            capacitance : 0.00136488;
            rise_capacitance : 0.001364937;
            fall_capacitance : 0.001364823;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1602;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2310922, 0.2460765, 0.2782401, 0.3508173, 0.5305377, 0.9959097, 2.211036", \
"0.2632133, 0.278188, 0.3103366, 0.3828928, 0.5627567, 1.028256, 2.24332", \
"0.3501983, 0.3651374, 0.3971651, 0.469488, 0.6493133, 1.115165, 2.330428", \
"0.5879774, 0.6027607, 0.6345625, 0.7066273, 0.8863536, 1.352537, 2.568319", \
"1.201379, 1.218359, 1.252862, 1.326354, 1.50541, 1.971131, 3.187462", \
"2.565705, 2.593783, 2.644416, 2.732401, 2.915156, 3.378786, 4.592542", \
"5.505741, 5.563809, 5.6635, 5.814754, 6.043936, 6.508493, 7.715142");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3113521, 0.3244538, 0.3502317, 0.3993134, 0.4997403, 0.7346747, 1.336202", \
"0.3413391, 0.3544326, 0.3802334, 0.4293954, 0.5298657, 0.7647636, 1.366259", \
"0.4229541, 0.4359708, 0.4616216, 0.5108239, 0.6114905, 0.8465006, 1.448005", \
"0.6471315, 0.6599987, 0.6855701, 0.7349389, 0.8360184, 1.071215, 1.672833", \
"1.246932, 1.261702, 1.290154, 1.34281, 1.445809, 1.681611, 2.283488", \
"2.541387, 2.567977, 2.614858, 2.690222, 2.816305, 3.066253, 3.66988", \
"5.122968, 5.181867, 5.282114, 5.429986, 5.635727, 5.945867, 6.56553");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05247873, 0.06585224, 0.1015154, 0.1991136, 0.4644139, 1.165805, 3.001052", \
"0.05253225, 0.06581918, 0.1015091, 0.1991242, 0.4644117, 1.165806, 3.001052", \
"0.0525196, 0.06585928, 0.1015576, 0.1991624, 0.4644153, 1.165806, 3.001052", \
"0.05273212, 0.06608739, 0.1017857, 0.1992767, 0.4644288, 1.165813, 3.001051", \
"0.07009945, 0.08143213, 0.1132389, 0.2047512, 0.4654157, 1.165817, 3.001041", \
"0.1424073, 0.1516458, 0.1757873, 0.2478682, 0.4833552, 1.170443, 3.001993", \
"0.3428078, 0.3540722, 0.3786104, 0.4314681, 0.5952572, 1.205164, 3.012687");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0552962, 0.06348217, 0.08275136, 0.1279959, 0.2403847, 0.5422038, 1.351463", \
"0.05530218, 0.06346911, 0.08275324, 0.1279676, 0.2403638, 0.5422009, 1.351463", \
"0.05533562, 0.06352553, 0.08287265, 0.1280904, 0.2403848, 0.5421991, 1.351464", \
"0.05550163, 0.06383296, 0.08331111, 0.1284631, 0.2405229, 0.5422023, 1.351472", \
"0.07041188, 0.07788105, 0.09575186, 0.1375911, 0.2448051, 0.5430076, 1.351557", \
"0.1495535, 0.1576377, 0.1744334, 0.2112382, 0.3060805, 0.5791234, 1.362421", \
"0.3643246, 0.3782202, 0.4024483, 0.4421758, 0.5169416, 0.7279407, 1.433239");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002761118, 0.002808368, 0.002875807, 0.002961961, 0.00302689, 0.003048112, 0.003050186", \
"0.002747775, 0.002794996, 0.002861495, 0.002946063, 0.003018556, 0.00304602, 0.003044846", \
"0.00271614, 0.002761241, 0.002820518, 0.002892526, 0.002964668, 0.00301059, 0.003019441", \
"0.002643876, 0.002679731, 0.002727445, 0.00278806, 0.002858113, 0.002924889, 0.002961698", \
"0.002560263, 0.002590501, 0.002631891, 0.002684162, 0.00274695, 0.00281476, 0.002866886", \
"0.002493304, 0.002517837, 0.002553137, 0.002598148, 0.002652835, 0.00271664, 0.002781984", \
"0.0024565, 0.002474463, 0.00250302, 0.00254059, 0.00258649, 0.002641421, 0.00270377");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003761348, 0.003832371, 0.003942075, 0.004051046, 0.004109824, 0.00413051, 0.004136513", \
"0.003750308, 0.003820577, 0.003930303, 0.004044486, 0.004107904, 0.004126667, 0.00412977", \
"0.003727652, 0.003793849, 0.003892745, 0.004002161, 0.004078809, 0.004106784, 0.004110887", \
"0.003669451, 0.003720814, 0.003799509, 0.003899735, 0.003997139, 0.004055695, 0.004076106", \
"0.00358115, 0.003623561, 0.003690445, 0.0037814, 0.003885789, 0.003977278, 0.004030827", \
"0.003504104, 0.003538351, 0.003594749, 0.00367362, 0.003770667, 0.003873913, 0.003959858", \
"0.003454795, 0.003479928, 0.003524977, 0.0035915, 0.003675778, 0.003773147, 0.00387409");
                }
            }
        }
    }
}
