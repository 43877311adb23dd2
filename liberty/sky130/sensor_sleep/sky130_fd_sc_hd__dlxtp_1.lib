/* written by piqrit characterize --cell sky130_fd_sc_hd__dlxtp_1 --corner sensor_sleep --spec corners/sky130.toml from piqrit's own ngspice runs; do not edit */
library ("piqrit_sky130_fd_sc_hd__dlxtp_1_sensor_sleep") {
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
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
        index_2 ("0.03, 0.5956, 11.81");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.03, 0.5956, 11.81");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 0.008393297;
        leakage_power () {
            when : "D&GATE&Q";
            value : 0.008451119;
        }
        leakage_power () {
            when : "!D&!GATE&!Q";
            value : 0.008341459;
        }
        leakage_power () {
            when : "!D&GATE&!Q";
            value : 0.008332486;
        }
        leakage_power () {
            when : "D&!GATE&Q";
            value : 0.00844656;
        }
        leakage_power () {
            when : "D&!GATE&!Q";
            value : 0.00832129;
        }
        leakage_power () {
            when : "!D&!GATE&Q";
            value : 0.008466868;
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
            capacitance : 0.001811469;
            rise_capacitance : 0.001811441;
            fall_capacitance : 0.001811496;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("2.539918, 2.87079, 7.625004", \
"2.063279, 2.391082, 7.153925", \
"-2.026479, -1.740845, 2.47251");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("0.1273778, 0.4774694, 7.468914", \
"-0.2463676, 0.1133208, 7.096628", \
"-7.434662, -7.089528, -0.1036801");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-2.28774, -2.621968, -7.321795", \
"-1.830557, -2.166819, -6.877041", \
"3.086655, 2.75732, -1.891016");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    index_2 ("0.03, 0.5956, 11.81");
                    values ("-0.002799753, -0.3718728, -7.366536", \
"0.3688261, 0.0001007059, -6.991488", \
"7.564281, 7.200115, 0.1836288");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.001748961;
            rise_capacitance : 0.001749784;
            fall_capacitance : 0.001748139;
            max_transition : 11.81;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.03, 0.5956, 11.81");
                    values ("2.245485, 2.09832, 11.11154");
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
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.398143, 3.470367, 3.655106, 4.131676, 5.369658, 8.600853, 17.03937", \
"3.430405, 3.502623, 3.687362, 4.16393, 5.401911, 8.633106, 17.07162", \
"3.511783, 3.584, 3.768735, 4.245303, 5.483285, 8.714479, 17.153", \
"3.739842, 3.81206, 3.996799, 4.473366, 5.711345, 8.942539, 17.38106", \
"4.323721, 4.395938, 4.580673, 5.057239, 6.29522, 9.526414, 17.96493", \
"5.639482, 5.711699, 5.896437, 6.373003, 7.610983, 10.84218, 19.28069", \
"8.535068, 8.607271, 8.792001, 9.268581, 10.50659, 13.73778, 22.1763");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("1.982748, 2.012593, 2.071247, 2.182033, 2.397631, 2.901793, 4.170997", \
"2.012188, 2.042037, 2.100688, 2.211407, 2.427021, 2.931233, 4.201063", \
"2.098845, 2.128694, 2.187345, 2.297932, 2.513587, 3.017927, 4.289507", \
"2.346422, 2.376267, 2.434922, 2.545271, 2.760988, 3.265595, 4.541543", \
"3.030349, 3.060196, 3.118849, 3.228824, 3.444571, 3.949523, 5.234826", \
"4.895291, 4.925137, 4.983789, 5.093318, 5.309066, 5.813992, 7.111707", \
"9.408104, 9.437933, 9.496566, 9.60598, 9.821737, 10.32676, 11.62941");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2552485, 0.3496662, 0.6014114, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552482, 0.3496631, 0.6014134, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552477, 0.3496664, 0.6014126, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552449, 0.3496655, 0.6014134, 1.267041, 3.01513, 7.597136, 19.58121", \
"0.2552474, 0.3496664, 0.6014127, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.255248, 0.3496636, 0.6014136, 1.267042, 3.01513, 7.597136, 19.58121", \
"0.2552529, 0.3496698, 0.6014173, 1.267047, 3.015132, 7.597137, 19.58121");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1349087, 0.1517946, 0.1894486, 0.2770691, 0.5067253, 1.156104, 2.920428", \
"0.1349189, 0.1518026, 0.1894519, 0.277073, 0.5067233, 1.156101, 2.920427", \
"0.1349171, 0.1518074, 0.1894513, 0.2770733, 0.5067139, 1.156091, 2.920424", \
"0.1349106, 0.1517993, 0.1894482, 0.277069, 0.5067004, 1.156069, 2.920417", \
"0.1349132, 0.1518067, 0.1894482, 0.2770677, 0.5066941, 1.156042, 2.920403", \
"0.1349118, 0.1518048, 0.1894468, 0.2770702, 0.5066937, 1.156029, 2.920386", \
"0.1349393, 0.1518339, 0.1894972, 0.2771055, 0.5067055, 1.15603, 2.92038");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.006592604, 0.006604959, 0.006622943, 0.006687924, 0.006343487, 0.005700189, -0.005596355", \
"0.006586197, 0.006598522, 0.006616683, 0.006681342, 0.006340529, 0.005697055, -0.00559339", \
"0.00655904, 0.006571368, 0.006590073, 0.006653558, 0.00632609, 0.005682784, -0.005577374", \
"0.006507388, 0.006519719, 0.006539388, 0.006600649, 0.0063034, 0.005660877, -0.005533805", \
"0.006448131, 0.006460475, 0.006481308, 0.006537801, 0.006327458, 0.005700685, -0.00523417", \
"0.006396657, 0.006409014, 0.006430187, 0.006480272, 0.006452094, 0.005994842, -0.003619885", \
"0.006354887, 0.006367168, 0.006388294, 0.006432894, 0.006472453, 0.006431214, 0.001043362");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008291086, 0.008314452, 0.008348045, 0.008427229, 0.008127274, 0.007595053, -0.001331227", \
"0.008263849, 0.008287215, 0.008320974, 0.00839944, 0.008102304, 0.007571711, -0.001330956", \
"0.00822678, 0.008250151, 0.008284404, 0.008360951, 0.008074113, 0.007548081, -0.001279825", \
"0.008191957, 0.008215335, 0.008250444, 0.008323921, 0.008059392, 0.007542861, -0.001107472", \
"0.008157837, 0.008181222, 0.008217391, 0.008286343, 0.008086865, 0.007588065, -0.0006215666", \
"0.00811852, 0.008141906, 0.008178339, 0.008244823, 0.008193412, 0.007806892, 0.0007445697", \
"0.008060789, 0.008083878, 0.008119761, 0.008185831, 0.008193665, 0.008134769, 0.003969633");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("3.095463, 3.167794, 3.352558, 3.831565, 5.069653, 8.302412, 16.7418", \
"3.129149, 3.201478, 3.38624, 3.865238, 5.103326, 8.336061, 16.77545", \
"3.213243, 3.285574, 3.470334, 3.949196, 5.187283, 8.419982, 16.85934", \
"3.437178, 3.509507, 3.694269, 4.172857, 5.410943, 8.643479, 17.08278", \
"4.046627, 4.118961, 4.303723, 4.782096, 6.020184, 9.252689, 17.69198", \
"5.4745, 5.546841, 5.731605, 6.209693, 7.447776, 10.68024, 19.11956", \
"8.701026, 8.773384, 8.958151, 9.435695, 10.67374, 13.90598, 22.34527");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("2.281788, 2.312041, 2.371144, 2.480608, 2.696518, 3.200886, 4.502652", \
"2.314031, 2.344283, 2.403385, 2.512849, 2.728759, 3.233125, 4.534891", \
"2.399211, 2.429471, 2.488573, 2.598024, 2.813934, 3.318294, 4.620056", \
"2.630074, 2.660329, 2.719439, 2.828855, 3.044765, 3.549109, 4.850862", \
"3.251503, 3.281771, 3.340886, 3.450215, 3.666128, 4.170419, 5.472142", \
"4.696282, 4.726561, 4.785686, 4.894896, 5.110808, 5.615007, 6.916669", \
"7.933998, 7.964285, 8.023425, 8.132489, 8.3484, 8.85246, 10.15401");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.2561904, 0.3502913, 0.6015377, 1.267011, 3.015123, 7.597136, 19.58121", \
"0.2561922, 0.3502948, 0.601536, 1.26701, 3.015123, 7.597136, 19.58121", \
"0.2561938, 0.3502949, 0.6015373, 1.26701, 3.015123, 7.597136, 19.58121", \
"0.2561956, 0.3502997, 0.6015379, 1.267011, 3.015123, 7.597136, 19.58121", \
"0.2562127, 0.3503162, 0.6015445, 1.267011, 3.015123, 7.597136, 19.58121", \
"0.256263, 0.3503534, 0.6015545, 1.26701, 3.015123, 7.597136, 19.58121", \
"0.2562904, 0.3503819, 0.601538, 1.267017, 3.015126, 7.597137, 19.58121");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.1381954, 0.1544245, 0.1912035, 0.2780779, 0.5070773, 1.156096, 2.92038", \
"0.1382049, 0.1544295, 0.1912062, 0.2780802, 0.507074, 1.156097, 2.92038", \
"0.1382155, 0.1544405, 0.1912074, 0.278079, 0.5070784, 1.156097, 2.92038", \
"0.1382452, 0.1544661, 0.1912314, 0.2780835, 0.5070773, 1.156096, 2.92038", \
"0.1382851, 0.154498, 0.1912471, 0.2780893, 0.5070822, 1.156097, 2.92038", \
"0.1383649, 0.1545565, 0.1912831, 0.2781005, 0.5070855, 1.156098, 2.92038", \
"0.1384629, 0.1546374, 0.1913408, 0.2781219, 0.507091, 1.156095, 2.920382");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.008926121, 0.008938527, 0.008959442, 0.009013872, 0.008817051, 0.008217718, -0.002419782", \
"0.00892388, 0.008936281, 0.008957193, 0.009011596, 0.008816485, 0.008217462, -0.002417131", \
"0.008898551, 0.008910952, 0.008931924, 0.008986085, 0.008798331, 0.008201736, -0.002407984", \
"0.008814853, 0.008827255, 0.00884835, 0.008901924, 0.00873453, 0.008145788, -0.002388473", \
"0.00870998, 0.008722386, 0.008743622, 0.00879602, 0.008675971, 0.008112083, -0.002220852", \
"0.008606955, 0.008619365, 0.008640665, 0.008691079, 0.008679368, 0.008265685, -0.001014215", \
"0.008508468, 0.008520935, 0.008542101, 0.008591948, 0.008631609, 0.008582233, 0.002969691");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.03, 0.0812, 0.22, 0.5956, 1.612, 4.364, 11.81");
                    index_2 ("0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602");
                    values ("0.009304595, 0.009327867, 0.009364051, 0.009421882, 0.009429847, 0.009445169, 0.009457759", \
"0.009299836, 0.009323103, 0.009359274, 0.009417055, 0.009425027, 0.009440363, 0.009452991", \
"0.009273861, 0.009297123, 0.009333292, 0.00939098, 0.009398939, 0.009414178, 0.009426723", \
"0.009203724, 0.009226983, 0.009263147, 0.009320776, 0.009328734, 0.009343906, 0.009356387", \
"0.009132881, 0.009156146, 0.009192317, 0.009250472, 0.009258427, 0.009273682, 0.009286145", \
"0.009064616, 0.00908788, 0.009124062, 0.009182992, 0.009190934, 0.009206573, 0.009219166", \
"0.008985661, 0.009008918, 0.009045094, 0.009102279, 0.009110236, 0.009125487, 0.009138142");
                }
            }
        }
    }
}
