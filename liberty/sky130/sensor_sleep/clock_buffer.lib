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
"0.3501983, 0.3651374, 0.3971651, 0.469488, 0.6493301, 1.115184, 2.330449", \
"0.5879774, 0.6027607, 0.6345625, 0.7066273, 0.8863949, 1.352569, 2.568361", \
"1.201379, 1.218359, 1.252862, 1.326354, 1.505392, 1.971094, 3.187105", \
"2.565705, 2.593783, 2.644416, 2.732401, 2.915017, 3.378476, 4.592072", \
"5.505741, 5.563809, 5.6635, 5.814759, 6.043979, 6.508187, 7.714586");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.3113521, 0.3244538, 0.3502317, 0.3993134, 0.4997403, 0.7346747, 1.336202", \
"0.3413391, 0.3544326, 0.3802334, 0.4293954, 0.5298657, 0.7647636, 1.366259", \
"0.4229541, 0.4359708, 0.4616216, 0.5108239, 0.6115092, 0.846523, 1.448026", \
"0.6471315, 0.6599987, 0.6855701, 0.7349389, 0.8360268, 1.071405, 1.673077", \
"1.246932, 1.261702, 1.290154, 1.34281, 1.4458, 1.681592, 2.283401", \
"2.541387, 2.567977, 2.614858, 2.690222, 2.816309, 3.066199, 3.669676", \
"5.122968, 5.181867, 5.282114, 5.429961, 5.635625, 5.945856, 6.565349");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.05247873, 0.06585224, 0.1015154, 0.1991136, 0.4644139, 1.165805, 3.001052", \
"0.05253225, 0.06581918, 0.1015091, 0.1991242, 0.4644117, 1.165806, 3.001052", \
"0.0525196, 0.06585928, 0.1015576, 0.1991624, 0.4644174, 1.165806, 3.001051", \
"0.05273212, 0.06608739, 0.1017857, 0.1992767, 0.4644299, 1.165806, 3.001052", \
"0.07009945, 0.08143213, 0.1132389, 0.2047512, 0.465421, 1.165811, 3.001052", \
"0.1424073, 0.1516458, 0.1757873, 0.2478682, 0.4833493, 1.170455, 3.001965", \
"0.3428078, 0.3540722, 0.3786104, 0.4314631, 0.5952222, 1.205128, 3.012719");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.0552962, 0.06348217, 0.08275136, 0.1279959, 0.2403847, 0.5422038, 1.351463", \
"0.05530218, 0.06346911, 0.08275324, 0.1279676, 0.2403638, 0.5422009, 1.351463", \
"0.05533562, 0.06352553, 0.08287265, 0.1280904, 0.2403816, 0.5421978, 1.351463", \
"0.05550163, 0.06383296, 0.08331111, 0.1284631, 0.2405162, 0.5422099, 1.351463", \
"0.07041188, 0.07788105, 0.09575186, 0.1375911, 0.2447975, 0.5429937, 1.351485", \
"0.1495535, 0.1576377, 0.1744334, 0.2112382, 0.3060387, 0.5790155, 1.362313", \
"0.3643246, 0.3782202, 0.4024483, 0.4421882, 0.5169613, 0.7277662, 1.432982");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.002761118, 0.002808368, 0.002875807, 0.002961961, 0.00302689, 0.003048112, 0.003050186", \
"0.002747775, 0.002794996, 0.002861495, 0.002946063, 0.003018556, 0.00304602, 0.003044846", \
"0.00271614, 0.002761241, 0.002820518, 0.002892526, 0.00296489, 0.003010794, 0.003019627", \
"0.002643876, 0.002679731, 0.002727445, 0.00278806, 0.002858368, 0.002922439, 0.002958172", \
"0.002560263, 0.002590501, 0.002631891, 0.002684162, 0.002747002, 0.002815109, 0.002872288", \
"0.002493304, 0.002517837, 0.002553137, 0.002598148, 0.002652312, 0.002715406, 0.002780558", \
"0.0024565, 0.002474463, 0.00250302, 0.002540604, 0.00258673, 0.002640988, 0.002703112");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.003761348, 0.003832371, 0.003942075, 0.004051046, 0.004109824, 0.00413051, 0.004136513", \
"0.003750308, 0.003820577, 0.003930303, 0.004044486, 0.004107904, 0.004126667, 0.00412977", \
"0.003727652, 0.003793849, 0.003892745, 0.004002161, 0.004078986, 0.004107173, 0.004111038", \
"0.003669451, 0.003720814, 0.003799509, 0.003899735, 0.00399731, 0.004057599, 0.004078125", \
"0.00358115, 0.003623561, 0.003690445, 0.0037814, 0.00388584, 0.00397785, 0.004030853", \
"0.003504104, 0.003538351, 0.003594749, 0.00367362, 0.003770767, 0.003874251, 0.003960507", \
"0.003454795, 0.003479928, 0.003524977, 0.003591422, 0.003675547, 0.003773446, 0.003874419");
                }
            }
        }
    }
}
