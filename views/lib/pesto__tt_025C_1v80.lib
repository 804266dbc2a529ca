/* pesto__tt_025C_1v80: written by pesto characterise from the netlists of signoff extract; not to be edited */
library ("pesto__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    nom_process : 1;
    default_max_transition : 1.5;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);

    lu_table_template ("pesto_inv_1_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
        index_2 ("0.0005, 0.001279, 0.003272, 0.00837, 0.02141, 0.05477, 0.1401");
    }
    power_lut_template ("pesto_inv_1_energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
        index_2 ("0.0005, 0.001279, 0.003272, 0.00837, 0.02141, 0.05477, 0.1401");
    }

    lu_table_template ("pesto_mux2i_1_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001279, 0.003273, 0.008373, 0.02142, 0.0548, 0.1402");
    }
    power_lut_template ("pesto_mux2i_1_energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001279, 0.003273, 0.008373, 0.02142, 0.0548, 0.1402");
    }

    cell ("pesto_inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.0046964;
        leakage_power () {
            value : 0.00344501;
            when : "!A";
        }
        leakage_power () {
            value : 0.00594779;
            when : "A";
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
            capacitance : 0.00233603;
            rise_capacitance : 0.00233503;
            fall_capacitance : 0.00233703;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1401;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("pesto_inv_1_energy") {
                    values ("0.00675487, 0.00688073, 0.00705352, 0.0072056, 0.00729442, 0.00732351, 0.00728941", \
                    "0.00654589, 0.0066486, 0.00682822, 0.00704749, 0.0072139, 0.007292, 0.00728127", \
                    "0.00641678, 0.00647862, 0.00660488, 0.00681588, 0.00705464, 0.00721006, 0.00724675", \
                    "0.0063944, 0.00641899, 0.00647973, 0.00660913, 0.00683016, 0.00706162, 0.00717354", \
                    "0.00654824, 0.00653505, 0.00652605, 0.00655095, 0.00665188, 0.00685416, 0.00704337", \
                    "0.00675281, 0.00671615, 0.00666405, 0.00662305, 0.00664278, 0.00676829, 0.00696301", \
                    "0.00711367, 0.00704527, 0.00693831, 0.00681363, 0.00672736, 0.00675208, 0.00690531", \
                    "0.00772843, 0.00761376, 0.00743122, 0.00719582, 0.006968, 0.00683782, 0.00688294", \
                    "0.0087542, 0.00857129, 0.00827731, 0.00789025, 0.00746427, 0.00711045, 0.0069611");
                }
                fall_power ("pesto_inv_1_energy") {
                    values ("-0.000553157, -0.000467652, -0.000371043, -0.000303914, -0.000270334, -0.000255417, -0.000249298", \
                    "-0.000791825, -0.000675475, -0.000518661, -0.000385915, -0.000311062, -0.000277029, -0.000262264", \
                    "-0.00103594, -0.000927554, -0.000739606, -0.000526719, -0.000381034, -0.000306843, -0.000274729", \
                    "-0.00118062, -0.0011173, -0.0009746, -0.00074007, -0.000511394, -0.000368902, -0.000300903", \
                    "-0.0011161, -0.00111048, -0.00106775, -0.00093181, -0.000694108, -0.000477312, -0.000351441", \
                    "-0.000942364, -0.000972184, -0.000993004, -0.000944892, -0.000770139, -0.000543945, -0.00038786", \
                    "-0.000597565, -0.000673058, -0.000774771, -0.000841736, -0.000783065, -0.000599999, -0.000428322", \
                    "0.0000219893, -0.000113515, -0.000323456, -0.000546131, -0.000662863, -0.000598497, -0.000451838", \
                    "0.00107708, 0.000865309, 0.000510433, 0.0000691965, -0.000302473, -0.000460928, -0.000421857");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_inv_1_timing") {
                    values ("0.024745, 0.0310372, 0.0464789, 0.0846873, 0.181063, 0.426746, 1.05474", \
                    "0.0300768, 0.0362447, 0.0516791, 0.0901334, 0.186817, 0.432696, 1.06079", \
                    "0.0438051, 0.0498003, 0.0649366, 0.103301, 0.200245, 0.446431, 1.0747", \
                    "0.0679952, 0.0776381, 0.0967671, 0.135064, 0.231834, 0.478268, 1.10683", \
                    "0.107566, 0.123121, 0.153698, 0.207598, 0.306202, 0.552299, 1.18106", \
                    "0.136183, 0.155815, 0.194618, 0.262796, 0.375002, 0.620595, 1.2492", \
                    "0.173728, 0.198166, 0.247068, 0.333539, 0.474092, 0.724845, 1.35299", \
                    "0.224062, 0.253993, 0.314827, 0.424097, 0.601884, 0.883808, 1.51101", \
                    "0.292999, 0.329153, 0.40369, 0.540427, 0.765643, 1.11668, 1.75166");
                }
                rise_transition ("pesto_inv_1_timing") {
                    values ("0.0200839, 0.0282552, 0.049162, 0.102636, 0.239408, 0.589298, 1.48426", \
                    "0.0200745, 0.0282527, 0.0491591, 0.102638, 0.239408, 0.589298, 1.48426", \
                    "0.0235003, 0.0301006, 0.0492573, 0.102651, 0.239411, 0.5893, 1.48426", \
                    "0.0373491, 0.0439391, 0.058319, 0.104312, 0.239433, 0.589308, 1.48426", \
                    "0.0616242, 0.0714214, 0.0908912, 0.128651, 0.244096, 0.589371, 1.48428", \
                    "0.0792938, 0.0918728, 0.116215, 0.160139, 0.26125, 0.589436, 1.48429", \
                    "0.101608, 0.117872, 0.149157, 0.203304, 0.300665, 0.5981, 1.4843", \
                    "0.130028, 0.150697, 0.191124, 0.260059, 0.373275, 0.63492, 1.48431", \
                    "0.167218, 0.192709, 0.244102, 0.333138, 0.473836, 0.721936, 1.49747");
                }
                cell_fall ("pesto_inv_1_timing") {
                    values ("0.0136239, 0.0163179, 0.0229407, 0.0394777, 0.0814381, 0.1886, 0.46262", \
                    "0.0181757, 0.0209996, 0.0276918, 0.0443262, 0.0863543, 0.193549, 0.467584", \
                    "0.0247102, 0.0292908, 0.0383835, 0.0556341, 0.0977216, 0.20496, 0.479016", \
                    "0.0319419, 0.0392139, 0.053652, 0.079402, 0.124168, 0.231355, 0.505403", \
                    "0.0363001, 0.0479037, 0.0709024, 0.111723, 0.178981, 0.292665, 0.566402", \
                    "0.0345459, 0.0491983, 0.078251, 0.129751, 0.214298, 0.349074, 0.622464", \
                    "0.0271164, 0.0455669, 0.0822174, 0.147238, 0.253772, 0.42228, 0.707996", \
                    "0.0100323, 0.033165, 0.0792581, 0.161288, 0.295649, 0.5072, 0.838619", \
                    "-0.0228876, 0.00594178, 0.0636583, 0.166888, 0.336432, 0.602609, 1.01627");
                }
                fall_transition ("pesto_inv_1_timing") {
                    values ("0.00805677, 0.0113388, 0.0197398, 0.0412636, 0.0963403, 0.237256, 0.597698", \
                    "0.00943564, 0.0121246, 0.019814, 0.0412668, 0.0963425, 0.237256, 0.597698", \
                    "0.0153832, 0.0183563, 0.0245578, 0.0425199, 0.0963446, 0.237262, 0.5977", \
                    "0.0260332, 0.0304565, 0.0393894, 0.0561291, 0.100278, 0.237291, 0.597714", \
                    "0.0450723, 0.0519888, 0.065599, 0.0902023, 0.133088, 0.245869, 0.597786", \
                    "0.0596194, 0.0683352, 0.0853864, 0.115736, 0.167623, 0.26956, 0.598308", \
                    "0.0792008, 0.0901868, 0.111637, 0.14944, 0.212828, 0.319657, 0.613116", \
                    "0.105742, 0.119568, 0.146597, 0.194003, 0.272385, 0.401319, 0.662753", \
                    "0.142015, 0.159357, 0.193414, 0.253092, 0.350751, 0.508478, 0.773025");
                }
            }
        }
    }

    cell ("pesto_mux2i_1") {
        area : 10.0096;
        cell_leakage_power : 0.0185727;
        leakage_power () {
            value : 0.0252498;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0277525;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.0193101;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0178352;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0153325;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0218129;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.00939292;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0118957;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.00749739;
            rise_capacitance : 0.00749761;
            fall_capacitance : 0.00749717;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00216357");
                }
                fall_power ("scalar") {
                    values ("0.00216246");
                }
            }
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00725169;
            rise_capacitance : 0.00725172;
            fall_capacitance : 0.00725167;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00277849");
                }
                fall_power ("scalar") {
                    values ("0.00278708");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00515518;
            rise_capacitance : 0.00515593;
            fall_capacitance : 0.00515443;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.000939753");
                }
                fall_power ("scalar") {
                    values ("0.0151963");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(S&!A1)|(!S&!A0)";
            max_capacitance : 0.1402;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A0";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0153118, 0.0154212, 0.0156109, 0.0158395, 0.0160157, 0.0161002, 0.0160895", \
                    "0.0152986, 0.0153913, 0.0155493, 0.01576, 0.0159569, 0.016071, 0.016082", \
                    "0.0152143, 0.0152813, 0.0153967, 0.0155693, 0.0157927, 0.0159726, 0.0160344", \
                    "0.0151485, 0.01519, 0.0152688, 0.0153882, 0.0155742, 0.0158063, 0.015947", \
                    "0.0151814, 0.0151944, 0.0152248, 0.015288, 0.0153901, 0.0155833, 0.0157924", \
                    "0.0154739, 0.0154433, 0.0154051, 0.0153733, 0.0153737, 0.0154444, 0.0156283", \
                    "0.0167093, 0.0165628, 0.0163435, 0.0160853, 0.0158362, 0.0156489, 0.0156112");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00945793, -0.00933713, -0.00916131, -0.00900502, -0.00891361, -0.00887128, -0.00885339", \
                    "-0.00962369, -0.00950415, -0.00930419, -0.00909453, -0.00895898, -0.00889292, -0.00886431", \
                    "-0.00977136, -0.00968136, -0.00949643, -0.00924228, -0.00903883, -0.00892818, -0.00887878", \
                    "-0.00975792, -0.00972527, -0.00962384, -0.00941094, -0.00915681, -0.00898751, -0.00890237", \
                    "-0.00946318, -0.00950953, -0.00953703, -0.00947089, -0.00927859, -0.00907208, -0.00894388", \
                    "-0.00855711, -0.00873459, -0.00898443, -0.0091912, -0.00923461, -0.00911899, -0.00898483", \
                    "-0.00642794, -0.00671349, -0.00726318, -0.00798988, -0.00856958, -0.00885467, -0.00890223");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0112782, 0.0113952, 0.0115877, 0.0118051, 0.0119645, 0.0120363, 0.0120221", \
                    "0.0112405, 0.0113353, 0.0114948, 0.011704, 0.0118957, 0.0120045, 0.0120119", \
                    "0.0111368, 0.0112053, 0.0113245, 0.0115019, 0.0117276, 0.0119062, 0.0119662", \
                    "0.0110696, 0.0111115, 0.0111913, 0.0113136, 0.0115056, 0.0117395, 0.0118783", \
                    "0.0111021, 0.0111148, 0.0111468, 0.0112109, 0.0113162, 0.011514, 0.0117231", \
                    "0.0114028, 0.0113709, 0.0113302, 0.0112982, 0.0112983, 0.0113704, 0.0115542", \
                    "0.0126551, 0.0125063, 0.0122828, 0.0120204, 0.011767, 0.0115757, 0.011538");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00546515, -0.00533832, -0.00514888, -0.0049646, -0.00485323, -0.00480081, -0.00477851", \
                    "-0.00558818, -0.00546866, -0.00526685, -0.00504531, -0.00489495, -0.00481981, -0.00478726", \
                    "-0.00571903, -0.00563275, -0.00545006, -0.00519108, -0.00497729, -0.00485587, -0.00480243", \
                    "-0.00568163, -0.00565232, -0.00555604, -0.00534311, -0.00508906, -0.00491351, -0.00482496", \
                    "-0.00537214, -0.0054199, -0.00545072, -0.00538981, -0.00520077, -0.0049945, -0.00486544", \
                    "-0.00446363, -0.00464281, -0.00489536, -0.00510428, -0.00515102, -0.00503838, -0.00490496", \
                    "-0.00233517, -0.00262275, -0.00317572, -0.00390515, -0.00448675, -0.00477337, -0.00482138");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.027821, 0.0278905, 0.0280137, 0.0281841, 0.0283829, 0.0285592, 0.0286277", \
                    "0.0275342, 0.0276036, 0.0277253, 0.0278973, 0.0280964, 0.0282697, 0.02834", \
                    "0.0272808, 0.0273506, 0.02747, 0.0276396, 0.0278398, 0.0280089, 0.0280778", \
                    "0.0271518, 0.0272226, 0.0273488, 0.0275205, 0.0277243, 0.0278851, 0.0279519", \
                    "0.0271937, 0.0272625, 0.0273889, 0.0275707, 0.0278435, 0.0277505, 0.0278235", \
                    "0.0275808, 0.0276436, 0.0277628, 0.0279436, 0.0282022, 0.0280994, 0.0281977", \
                    "0.0288922, 0.0289443, 0.0290495, 0.0292222, 0.0294438, 0.029705, 0.0298325");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("0.00888495, 0.00901886, 0.0092202, 0.00939221, 0.00947937, 0.00951193, 0.00952373", \
                    "0.00859452, 0.00872574, 0.00892363, 0.00910291, 0.00919279, 0.00922582, 0.00923766", \
                    "0.00832927, 0.00845095, 0.00864109, 0.00883195, 0.00894055, 0.00898441, 0.00900029", \
                    "0.00810053, 0.00820358, 0.00838512, 0.00859908, 0.00876777, 0.00885221, 0.00888547", \
                    "0.00807753, 0.00815434, 0.00831078, 0.00853962, 0.00875638, 0.00887931, 0.00894122", \
                    "0.0085095, 0.00855628, 0.008668, 0.00886938, 0.00911959, 0.00930514, 0.00940343", \
                    "0.0100227, 0.0100327, 0.0100871, 0.0102299, 0.010459, 0.0106826, 0.0108307");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0512334, 0.0577271, 0.0734626, 0.112097, 0.208914, 0.454985, 1.08361", \
                    "0.0550412, 0.0614709, 0.0770828, 0.115639, 0.212535, 0.458728, 1.08743", \
                    "0.0662335, 0.0725593, 0.0880002, 0.1264, 0.223384, 0.469839, 1.09875", \
                    "0.0942543, 0.101674, 0.117619, 0.155782, 0.252559, 0.499184, 1.12839", \
                    "0.142067, 0.1544, 0.180082, 0.228489, 0.325581, 0.571859, 1.20123", \
                    "0.217771, 0.238397, 0.281264, 0.360563, 0.494633, 0.7438, 1.37262", \
                    "0.343112, 0.375619, 0.444412, 0.57387, 0.791682, 1.13652, 1.77085");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0224295, 0.0302199, 0.0506292, 0.103782, 0.240518, 0.590605, 1.48631", \
                    "0.0224278, 0.0302257, 0.0506371, 0.103782, 0.240518, 0.590605, 1.48631", \
                    "0.0225292, 0.0303029, 0.0506729, 0.103797, 0.240518, 0.590605, 1.48631", \
                    "0.0285293, 0.0350853, 0.0530629, 0.104082, 0.240551, 0.590616, 1.48631", \
                    "0.0482512, 0.057998, 0.078477, 0.120302, 0.2427, 0.590638, 1.48633", \
                    "0.084641, 0.100482, 0.132239, 0.188874, 0.291606, 0.596944, 1.48633", \
                    "0.150655, 0.175631, 0.226707, 0.316342, 0.459653, 0.713509, 1.49747");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0415589, 0.0460548, 0.0555444, 0.0752484, 0.119044, 0.226545, 0.500804", \
                    "0.0447408, 0.0492972, 0.0589077, 0.0787415, 0.122611, 0.230144, 0.504417", \
                    "0.0564102, 0.0611912, 0.0711377, 0.0913349, 0.135419, 0.243018, 0.517316", \
                    "0.0787429, 0.0859096, 0.0989658, 0.121337, 0.166199, 0.27386, 0.548145", \
                    "0.10055, 0.114632, 0.138789, 0.175099, 0.232043, 0.341232, 0.615222", \
                    "0.0945335, 0.120268, 0.169474, 0.240889, 0.335264, 0.484518, 0.76313", \
                    "0.0398403, 0.0729285, 0.142943, 0.273708, 0.455635, 0.6967, 1.08443");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0160567, 0.0195956, 0.0279923, 0.0482174, 0.100422, 0.239441, 0.599905", \
                    "0.0163596, 0.0198573, 0.0281691, 0.0482876, 0.100433, 0.239441, 0.599905", \
                    "0.0184662, 0.0215441, 0.0293216, 0.0489171, 0.100634, 0.239465, 0.599906", \
                    "0.0332289, 0.0348055, 0.0390795, 0.0539314, 0.102098, 0.239637, 0.599921", \
                    "0.0726666, 0.074643, 0.0768674, 0.0856243, 0.120582, 0.242684, 0.599965", \
                    "0.131708, 0.144683, 0.160861, 0.17137, 0.198148, 0.296209, 0.607817", \
                    "0.193378, 0.218277, 0.267643, 0.330061, 0.377994, 0.478683, 0.742747");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0464346, 0.0528949, 0.0685694, 0.107117, 0.203868, 0.449898, 1.0785", \
                    "0.0508178, 0.0571958, 0.0727385, 0.111244, 0.208119, 0.454295, 1.08299", \
                    "0.0628526, 0.0691327, 0.084514, 0.122882, 0.219878, 0.466327, 1.09523", \
                    "0.0915101, 0.0991598, 0.115369, 0.153492, 0.250286, 0.49691, 1.12611", \
                    "0.139338, 0.151944, 0.178073, 0.226996, 0.324189, 0.570478, 1.19985", \
                    "0.215166, 0.23606, 0.279366, 0.359175, 0.49368, 0.742952, 1.37177", \
                    "0.341144, 0.373811, 0.442874, 0.572684, 0.790841, 1.13595, 1.77032");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0220456, 0.0298883, 0.0503981, 0.103676, 0.240501, 0.590605, 1.48631", \
                    "0.0220808, 0.029919, 0.0504138, 0.103679, 0.240501, 0.590605, 1.48631", \
                    "0.022301, 0.0300691, 0.050479, 0.103692, 0.240506, 0.590607, 1.48631", \
                    "0.0294607, 0.0359374, 0.0535656, 0.10404, 0.240518, 0.590618, 1.48631", \
                    "0.0493588, 0.0591799, 0.0796612, 0.121069, 0.242812, 0.590657, 1.48632", \
                    "0.0859257, 0.101819, 0.133544, 0.189937, 0.29226, 0.597068, 1.48634", \
                    "0.151904, 0.176844, 0.227828, 0.317281, 0.460361, 0.713899, 1.49754");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0472193, 0.0517581, 0.0613241, 0.0811128, 0.124956, 0.23247, 0.506734", \
                    "0.0494497, 0.0540346, 0.0636995, 0.0836056, 0.127523, 0.23507, 0.509348", \
                    "0.0598368, 0.0645859, 0.0745144, 0.0947332, 0.138852, 0.246469, 0.520774", \
                    "0.082007, 0.0888872, 0.101526, 0.123609, 0.16845, 0.276116, 0.550413", \
                    "0.103796, 0.117639, 0.141346, 0.1771, 0.233536, 0.342612, 0.616603", \
                    "0.0966137, 0.122465, 0.171679, 0.242734, 0.336557, 0.485352, 0.76382", \
                    "0.0405112, 0.0736845, 0.143871, 0.274806, 0.456528, 0.697187, 1.08463");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0163323, 0.0198258, 0.0281316, 0.0482868, 0.10044, 0.239439, 0.599905", \
                    "0.0166074, 0.020064, 0.0283082, 0.0483723, 0.100461, 0.239442, 0.599905", \
                    "0.0181685, 0.021379, 0.0292594, 0.0489153, 0.100628, 0.239464, 0.599907", \
                    "0.0318204, 0.0334458, 0.0379862, 0.0533865, 0.101978, 0.239622, 0.599911", \
                    "0.072172, 0.0737887, 0.0756868, 0.0845212, 0.119884, 0.242578, 0.599982", \
                    "0.13277, 0.145495, 0.161071, 0.170769, 0.197325, 0.295524, 0.60766", \
                    "0.194115, 0.219051, 0.268397, 0.330472, 0.377677, 0.478116, 0.742393");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0504396, 0.0569723, 0.0727852, 0.111369, 0.207938, 0.453766, 1.08225", \
                    "0.0550771, 0.0615661, 0.0773188, 0.115935, 0.212596, 0.458459, 1.08695", \
                    "0.0657771, 0.0721733, 0.0878119, 0.126459, 0.223358, 0.469411, 1.09798", \
                    "0.0838213, 0.0903171, 0.106073, 0.144706, 0.241781, 0.488082, 1.11679", \
                    "0.106342, 0.113178, 0.129111, 0.167829, 0.265282, 0.511793, 1.14068", \
                    "0.126559, 0.134596, 0.151774, 0.190726, 0.287856, 0.534984, 1.164", \
                    "0.121431, 0.132211, 0.153623, 0.195377, 0.29234, 0.538981, 1.16857");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0218019, 0.0297115, 0.050325, 0.103668, 0.240501, 0.590605, 1.48631", \
                    "0.0218155, 0.0297247, 0.0503304, 0.103669, 0.240501, 0.590606, 1.48631", \
                    "0.0219081, 0.029789, 0.0503624, 0.103683, 0.240501, 0.590606, 1.48631", \
                    "0.0231618, 0.0308805, 0.0509976, 0.103867, 0.240535, 0.590611, 1.48631", \
                    "0.0261167, 0.0332127, 0.052442, 0.104707, 0.241029, 0.590675, 1.48631", \
                    "0.0332813, 0.0396696, 0.0568545, 0.106307, 0.241638, 0.59144, 1.48644", \
                    "0.0469501, 0.0538027, 0.0694963, 0.113092, 0.243122, 0.592121, 1.48727");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0652301, 0.0696661, 0.0790613, 0.0985618, 0.142162, 0.249668, 0.523953", \
                    "0.070308, 0.0747357, 0.0841259, 0.103636, 0.147244, 0.254751, 0.529037", \
                    "0.0835113, 0.0879133, 0.0972881, 0.116821, 0.160462, 0.267987, 0.54228", \
                    "0.115081, 0.119505, 0.128944, 0.148615, 0.192372, 0.299953, 0.574273", \
                    "0.172915, 0.178233, 0.189043, 0.210372, 0.255559, 0.363284, 0.637549", \
                    "0.266118, 0.273102, 0.286876, 0.311889, 0.35992, 0.469196, 0.743871", \
                    "0.420143, 0.429451, 0.447715, 0.479846, 0.53497, 0.64679, 0.921664");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0152094, 0.0186858, 0.0270249, 0.0473277, 0.0999341, 0.239359, 0.599904", \
                    "0.0152125, 0.0186986, 0.0270378, 0.0473368, 0.0999379, 0.23936, 0.599905", \
                    "0.0152555, 0.0187553, 0.0271078, 0.0473797, 0.0999467, 0.239365, 0.599907", \
                    "0.0158094, 0.0192309, 0.027464, 0.0476811, 0.100069, 0.239398, 0.599914", \
                    "0.0207692, 0.0241302, 0.0319967, 0.0513237, 0.102186, 0.239831, 0.599985", \
                    "0.029629, 0.0335286, 0.0417159, 0.0598933, 0.107868, 0.242938, 0.600865", \
                    "0.0429227, 0.0479298, 0.0579105, 0.0771163, 0.121079, 0.247755, 0.603036");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.109017, 0.115431, 0.13096, 0.169369, 0.266266, 0.512716, 1.14167", \
                    "0.114005, 0.120418, 0.13595, 0.174365, 0.271261, 0.5177, 1.14665", \
                    "0.127231, 0.133644, 0.149185, 0.187618, 0.284511, 0.530926, 1.15987", \
                    "0.159717, 0.166135, 0.181689, 0.220185, 0.317108, 0.563467, 1.19239", \
                    "0.226583, 0.233019, 0.24858, 0.287103, 0.384175, 0.630635, 1.25953", \
                    "0.334893, 0.341453, 0.357125, 0.395668, 0.492684, 0.739414, 1.36832", \
                    "0.510286, 0.51716, 0.53311, 0.571793, 0.66894, 0.915438, 1.54423");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0230293, 0.0306984, 0.0509034, 0.10387, 0.24053, 0.590605, 1.48631", \
                    "0.0230234, 0.0306957, 0.0509051, 0.103869, 0.24053, 0.590605, 1.48631", \
                    "0.0230192, 0.0306916, 0.0509089, 0.103881, 0.24053, 0.590606, 1.48631", \
                    "0.0230193, 0.0306896, 0.050907, 0.103874, 0.240552, 0.590615, 1.48631", \
                    "0.023216, 0.0308348, 0.0510031, 0.103957, 0.240646, 0.590636, 1.48633", \
                    "0.0242322, 0.0316527, 0.0514876, 0.104082, 0.240486, 0.590566, 1.48636", \
                    "0.026558, 0.0335624, 0.0526895, 0.104739, 0.240882, 0.590461, 1.48617");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0728878, 0.077453, 0.0871106, 0.107047, 0.151004, 0.258574, 0.532864", \
                    "0.0776439, 0.0822053, 0.0918519, 0.111778, 0.155733, 0.263304, 0.537595", \
                    "0.0892095, 0.0937634, 0.103386, 0.123287, 0.167237, 0.274813, 0.549107", \
                    "0.115511, 0.120066, 0.12972, 0.149715, 0.193751, 0.301352, 0.575669", \
                    "0.14884, 0.153399, 0.163061, 0.183046, 0.227163, 0.334805, 0.609126", \
                    "0.180567, 0.18523, 0.195056, 0.215268, 0.259626, 0.367445, 0.641283", \
                    "0.192839, 0.197838, 0.20817, 0.228978, 0.273806, 0.381763, 0.65573");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.016671, 0.0201402, 0.0283827, 0.0484166, 0.100475, 0.239443, 0.599905", \
                    "0.0166616, 0.0201259, 0.0283859, 0.0484143, 0.100477, 0.239442, 0.599905", \
                    "0.016634, 0.0201093, 0.0283799, 0.0484574, 0.100493, 0.239448, 0.599905", \
                    "0.0166206, 0.0201138, 0.0284131, 0.0485872, 0.100546, 0.239463, 0.599914", \
                    "0.0166577, 0.0201357, 0.0283872, 0.0484288, 0.100509, 0.239464, 0.599985", \
                    "0.0172597, 0.0207132, 0.0289324, 0.0488807, 0.10072, 0.239246, 0.599541", \
                    "0.0192095, 0.0225899, 0.0306055, 0.0502631, 0.101676, 0.239818, 0.599296");
                }
            }
        }
    }
}
