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
        cell_leakage_power : 0.0185726;
        leakage_power () {
            value : 0.0252495;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0277525;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.0193099;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0178353;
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
            value : 0.0093929;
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
            capacitance : 0.00775517;
            rise_capacitance : 0.00775561;
            fall_capacitance : 0.00775472;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00172789");
                }
                fall_power ("scalar") {
                    values ("0.00172679");
                }
            }
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00774497;
            rise_capacitance : 0.00774517;
            fall_capacitance : 0.00774478;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00268872");
                }
                fall_power ("scalar") {
                    values ("0.00269611");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00507578;
            rise_capacitance : 0.0050781;
            fall_capacitance : 0.00507347;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.000861343");
                }
                fall_power ("scalar") {
                    values ("0.0152806");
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
                    values ("0.0158376, 0.0159438, 0.0161351, 0.0163774, 0.0165714, 0.0166669, 0.0166635", \
                    "0.0158319, 0.0159255, 0.0160883, 0.0163087, 0.016517, 0.0166392, 0.0166556", \
                    "0.0157642, 0.0158323, 0.015952, 0.0161313, 0.0163592, 0.0165454, 0.0166109", \
                    "0.0157002, 0.0157427, 0.0158232, 0.0159471, 0.0161365, 0.0163729, 0.0165172", \
                    "0.0157331, 0.0157466, 0.0157784, 0.0158443, 0.01595, 0.0161487, 0.0163614", \
                    "0.0160154, 0.0159868, 0.0159512, 0.0159231, 0.0159277, 0.0160021, 0.0161895", \
                    "0.0172031, 0.0170632, 0.0168534, 0.0166064, 0.016369, 0.016192, 0.0161633");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00996628, -0.00984012, -0.00965963, -0.00949157, -0.00939302, -0.00934706, -0.00932739", \
                    "-0.0101174, -0.0099946, -0.00979235, -0.00957988, -0.00943718, -0.00936738, -0.00933702", \
                    "-0.0102649, -0.0101746, -0.00998626, -0.0097294, -0.00951956, -0.00940426, -0.00935228", \
                    "-0.0102478, -0.0102155, -0.0101141, -0.00989792, -0.00964075, -0.00946541, -0.00937655", \
                    "-0.00994185, -0.00998895, -0.0100182, -0.00995467, -0.00976092, -0.00955008, -0.00941832", \
                    "-0.0090165, -0.00919555, -0.0094486, -0.00966001, -0.0097081, -0.00959287, -0.0094575", \
                    "-0.00684869, -0.00713992, -0.00769847, -0.00843624, -0.00902648, -0.00931847, -0.00936914");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0119704, 0.0120859, 0.0122822, 0.0125126, 0.0126869, 0.0127677, 0.012759", \
                    "0.0119471, 0.0120432, 0.0122066, 0.0124228, 0.0126232, 0.0127394, 0.0127506", \
                    "0.0118546, 0.0119239, 0.0120452, 0.0122264, 0.0124565, 0.0126407, 0.0127024", \
                    "0.0117885, 0.0118314, 0.0119127, 0.0120385, 0.0122327, 0.0124706, 0.012613", \
                    "0.011821, 0.0118341, 0.0118672, 0.0119333, 0.012041, 0.0122412, 0.0124557", \
                    "0.0121135, 0.0120834, 0.0120452, 0.0120151, 0.0120184, 0.012093, 0.0122822", \
                    "0.0133257, 0.0131825, 0.0129673, 0.0127138, 0.0124699, 0.0122875, 0.0122569");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00613455, -0.00600899, -0.00581061, -0.00561728, -0.00549687, -0.00544014, -0.00541612", \
                    "-0.00624128, -0.00612467, -0.00591989, -0.0056936, -0.00553738, -0.00545946, -0.00542556", \
                    "-0.00637351, -0.0062879, -0.00610486, -0.00583908, -0.00561946, -0.0054971, -0.00544147", \
                    "-0.00633873, -0.00630914, -0.00621164, -0.00599667, -0.00573727, -0.00555591, -0.00546482", \
                    "-0.00602203, -0.00606973, -0.00610131, -0.006041, -0.00584861, -0.00563756, -0.00550533", \
                    "-0.00509896, -0.00527837, -0.00553179, -0.00574404, -0.00579346, -0.00567971, -0.00554466", \
                    "-0.00293729, -0.0032295, -0.00378886, -0.00452626, -0.00511583, -0.00540753, -0.00545761");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0289539, 0.0290221, 0.0291452, 0.029315, 0.0295041, 0.0296639, 0.0297234", \
                    "0.0286818, 0.02875, 0.0288711, 0.0290431, 0.0292329, 0.0293922, 0.0294499", \
                    "0.0284421, 0.0285109, 0.0286296, 0.0287985, 0.028991, 0.0291458, 0.0292039", \
                    "0.0283238, 0.0283929, 0.0285178, 0.0286902, 0.0288765, 0.0290279, 0.029082", \
                    "0.0283665, 0.028434, 0.0285579, 0.0287369, 0.0289783, 0.0289302, 0.0289949", \
                    "0.0287488, 0.0288096, 0.0289256, 0.0291039, 0.029307, 0.0292864, 0.0293748", \
                    "0.0300544, 0.0301029, 0.0302037, 0.0303734, 0.0305929, 0.0306878, 0.0308133");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("0.00781433, 0.00795356, 0.00817095, 0.00836865, 0.00847853, 0.00852309, 0.0085402", \
                    "0.0075398, 0.00767537, 0.00789119, 0.00809359, 0.00820626, 0.00825156, 0.00826897", \
                    "0.00730218, 0.00742058, 0.00762135, 0.00783015, 0.00796612, 0.00802425, 0.00804653", \
                    "0.00709102, 0.00719718, 0.00738756, 0.00761459, 0.007803, 0.00789983, 0.00794155", \
                    "0.00708134, 0.00715971, 0.00732081, 0.00755702, 0.00779241, 0.00793377, 0.00800663", \
                    "0.00752517, 0.00757287, 0.00768619, 0.0078952, 0.00815607, 0.00835845, 0.00847166", \
                    "0.00905808, 0.00906805, 0.00912246, 0.00926779, 0.00950743, 0.00974538, 0.00990539");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0550774, 0.0616552, 0.0774926, 0.116219, 0.213111, 0.459231, 1.08788", \
                    "0.0587345, 0.0652628, 0.0809887, 0.119625, 0.216571, 0.462798, 1.09152", \
                    "0.0696561, 0.0760805, 0.0916333, 0.130097, 0.227108, 0.473583, 1.10251", \
                    "0.0977054, 0.104919, 0.120755, 0.158991, 0.255805, 0.502443, 1.13167", \
                    "0.146524, 0.158543, 0.183677, 0.2314, 0.328395, 0.574696, 1.20409", \
                    "0.223686, 0.24385, 0.285926, 0.364251, 0.497425, 0.7464, 1.37526", \
                    "0.350282, 0.38231, 0.450272, 0.57861, 0.795298, 1.13922, 1.77338");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0231408, 0.0308541, 0.0511054, 0.104084, 0.240748, 0.590824, 1.48652", \
                    "0.0231354, 0.0308565, 0.0511066, 0.104085, 0.240748, 0.590824, 1.48652", \
                    "0.0231981, 0.0309103, 0.0511354, 0.104089, 0.240753, 0.590826, 1.48652", \
                    "0.0281166, 0.0347473, 0.0529772, 0.104344, 0.240776, 0.590835, 1.48653", \
                    "0.0474759, 0.0570306, 0.0773237, 0.119457, 0.242766, 0.590865, 1.48655", \
                    "0.0832712, 0.0988758, 0.130447, 0.187209, 0.290505, 0.596884, 1.48653", \
                    "0.148498, 0.173374, 0.224381, 0.314131, 0.457775, 0.712446, 1.49744");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0445217, 0.0492921, 0.0592804, 0.0796968, 0.12415, 0.231836, 0.506093", \
                    "0.0473152, 0.0521349, 0.062228, 0.0827658, 0.12729, 0.235008, 0.50928", \
                    "0.0586194, 0.063631, 0.0740283, 0.0949177, 0.139666, 0.247458, 0.521757", \
                    "0.0815396, 0.088795, 0.102064, 0.124897, 0.17047, 0.278365, 0.552657", \
                    "0.104749, 0.118799, 0.143127, 0.179826, 0.236829, 0.34625, 0.620247", \
                    "0.100404, 0.126278, 0.175605, 0.247532, 0.342279, 0.490658, 0.768921", \
                    "0.0458651, 0.0792224, 0.149975, 0.282089, 0.465603, 0.706034, 1.09167");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0171989, 0.0208534, 0.0293976, 0.0496926, 0.101488, 0.239808, 0.600054", \
                    "0.0174812, 0.0210991, 0.0295614, 0.0497509, 0.101494, 0.239807, 0.600054", \
                    "0.0193558, 0.02263, 0.0306456, 0.0503334, 0.101694, 0.239832, 0.600056", \
                    "0.0336241, 0.0353295, 0.0398374, 0.0551022, 0.103231, 0.240034, 0.600071", \
                    "0.0730658, 0.0751188, 0.0776317, 0.0864211, 0.120988, 0.24316, 0.600169", \
                    "0.134153, 0.146826, 0.162715, 0.17299, 0.198636, 0.295011, 0.607478", \
                    "0.197192, 0.222335, 0.271975, 0.334522, 0.3809, 0.477527, 0.740228");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0491983, 0.0557235, 0.0714734, 0.110085, 0.206898, 0.452969, 1.0816", \
                    "0.053484, 0.0599372, 0.0755605, 0.114108, 0.211019, 0.457224, 1.08593", \
                    "0.0653312, 0.0716849, 0.0871432, 0.125547, 0.222564, 0.469035, 1.09795", \
                    "0.0941555, 0.101655, 0.11771, 0.155896, 0.2527, 0.49935, 1.12857", \
                    "0.142882, 0.155226, 0.180912, 0.229305, 0.326417, 0.572723, 1.20211", \
                    "0.22004, 0.240545, 0.283197, 0.362208, 0.495995, 0.745102, 1.37395", \
                    "0.347247, 0.379502, 0.447853, 0.576708, 0.793907, 1.13824, 1.77247");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0226344, 0.0304054, 0.0507736, 0.103924, 0.24072, 0.590824, 1.48652", \
                    "0.0226624, 0.0304326, 0.0507913, 0.103928, 0.240721, 0.590824, 1.48652", \
                    "0.0228381, 0.030564, 0.0508625, 0.103946, 0.240725, 0.590825, 1.48652", \
                    "0.029125, 0.035644, 0.0534705, 0.104303, 0.240753, 0.590834, 1.48653", \
                    "0.0487781, 0.0584494, 0.0788074, 0.120532, 0.242941, 0.590838, 1.48655", \
                    "0.0848927, 0.100592, 0.13217, 0.188679, 0.291431, 0.597075, 1.48654", \
                    "0.150259, 0.175104, 0.226012, 0.315543, 0.458877, 0.713062, 1.49756");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0505454, 0.0553632, 0.0654342, 0.0859368, 0.130429, 0.238122, 0.512386", \
                    "0.0522834, 0.0571399, 0.0672977, 0.0879129, 0.13248, 0.240205, 0.514483", \
                    "0.0619677, 0.0669699, 0.0773737, 0.0982985, 0.143079, 0.250881, 0.525188", \
                    "0.0843443, 0.0913473, 0.10423, 0.126879, 0.172421, 0.280325, 0.554628", \
                    "0.107093, 0.120964, 0.144956, 0.181218, 0.237797, 0.347137, 0.621137", \
                    "0.101418, 0.127298, 0.176565, 0.248291, 0.342712, 0.490763, 0.768943", \
                    "0.0457304, 0.0790888, 0.149781, 0.281655, 0.465043, 0.70536, 1.09097");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0175372, 0.0211238, 0.0295609, 0.049756, 0.101487, 0.239795, 0.600053", \
                    "0.0177927, 0.021357, 0.029739, 0.0498446, 0.101511, 0.239798, 0.600053", \
                    "0.0192075, 0.0225672, 0.0306442, 0.0503711, 0.101696, 0.239825, 0.600054", \
                    "0.0322986, 0.0340627, 0.0388581, 0.0546068, 0.103135, 0.240032, 0.600069", \
                    "0.072386, 0.0742423, 0.0766012, 0.0854848, 0.120406, 0.243011, 0.600168", \
                    "0.134297, 0.146851, 0.162479, 0.172463, 0.198026, 0.294588, 0.607379", \
                    "0.197115, 0.222162, 0.271619, 0.334084, 0.380562, 0.477395, 0.74022");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0528172, 0.0594304, 0.0753495, 0.114056, 0.210745, 0.456647, 1.08517", \
                    "0.0574847, 0.0640599, 0.079921, 0.118646, 0.215415, 0.461352, 1.08988", \
                    "0.0683141, 0.0747911, 0.0905252, 0.129256, 0.226244, 0.472372, 1.10098", \
                    "0.0873191, 0.0939192, 0.109776, 0.148462, 0.245601, 0.491986, 1.12075", \
                    "0.111363, 0.118376, 0.134541, 0.173386, 0.270917, 0.517444, 1.14638", \
                    "0.133856, 0.142189, 0.159857, 0.199171, 0.296391, 0.543558, 1.17262", \
                    "0.132205, 0.143269, 0.16543, 0.208216, 0.305474, 0.552153, 1.18179");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0223373, 0.0301853, 0.0506712, 0.10391, 0.24072, 0.590824, 1.48652", \
                    "0.0223425, 0.0301933, 0.0506758, 0.103912, 0.240721, 0.590824, 1.48652", \
                    "0.0224239, 0.0302551, 0.0507169, 0.103927, 0.240723, 0.590824, 1.48652", \
                    "0.0237943, 0.0314456, 0.0513915, 0.104076, 0.240738, 0.590838, 1.48653", \
                    "0.0270241, 0.0341067, 0.053163, 0.10509, 0.241314, 0.590854, 1.48655", \
                    "0.034496, 0.0410522, 0.0582082, 0.107091, 0.241978, 0.59168, 1.48662", \
                    "0.0481266, 0.0553557, 0.071623, 0.114925, 0.243785, 0.592325, 1.48747");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0686655, 0.0733081, 0.0831082, 0.103229, 0.147426, 0.25511, 0.529405", \
                    "0.073764, 0.0783988, 0.0881941, 0.108323, 0.152528, 0.260215, 0.53451", \
                    "0.0869464, 0.091556, 0.101331, 0.121475, 0.165711, 0.273416, 0.547719", \
                    "0.118628, 0.123239, 0.13305, 0.153313, 0.197662, 0.305431, 0.579764", \
                    "0.17796, 0.183465, 0.194676, 0.216636, 0.262399, 0.370334, 0.644648", \
                    "0.27366, 0.280833, 0.295066, 0.321008, 0.370186, 0.480027, 0.754632", \
                    "0.431385, 0.440902, 0.459651, 0.49286, 0.549927, 0.663222, 0.938242");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0160859, 0.0196505, 0.0281321, 0.0485527, 0.100858, 0.239691, 0.600052", \
                    "0.0160915, 0.0196668, 0.0281521, 0.048557, 0.100859, 0.239693, 0.600052", \
                    "0.0161239, 0.0197147, 0.0282026, 0.0486209, 0.100869, 0.239696, 0.600055", \
                    "0.0165529, 0.0200971, 0.0285033, 0.0488932, 0.100998, 0.239734, 0.600064", \
                    "0.021515, 0.0250311, 0.0331091, 0.0526386, 0.103359, 0.240101, 0.600117", \
                    "0.0304164, 0.0345094, 0.0431151, 0.0618288, 0.109706, 0.24353, 0.600893", \
                    "0.0438805, 0.04906, 0.0594752, 0.0796767, 0.124287, 0.24968, 0.603337");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.114429, 0.120939, 0.136578, 0.17503, 0.271889, 0.518275, 1.14719", \
                    "0.119479, 0.12599, 0.141629, 0.180087, 0.276949, 0.523326, 1.15224", \
                    "0.132761, 0.139273, 0.15492, 0.193395, 0.29026, 0.536618, 1.16552", \
                    "0.165281, 0.171794, 0.187454, 0.225986, 0.322888, 0.569203, 1.19808", \
                    "0.233127, 0.239657, 0.255349, 0.293924, 0.391023, 0.637403, 1.26629", \
                    "0.343818, 0.350505, 0.366324, 0.404934, 0.50194, 0.748412, 1.37729", \
                    "0.52319, 0.530279, 0.546496, 0.585329, 0.682534, 0.929116, 1.55787");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.023767, 0.0313641, 0.0514101, 0.104184, 0.240761, 0.590824, 1.48652", \
                    "0.0237622, 0.0313642, 0.0514096, 0.104184, 0.240761, 0.590824, 1.48652", \
                    "0.0237551, 0.0313608, 0.0514121, 0.104192, 0.240765, 0.590825, 1.48652", \
                    "0.0237544, 0.0313564, 0.0514124, 0.104216, 0.240785, 0.590831, 1.48653", \
                    "0.0239743, 0.0315413, 0.0515447, 0.104286, 0.240814, 0.590893, 1.48654", \
                    "0.0251172, 0.0324688, 0.0521021, 0.104459, 0.24077, 0.590918, 1.48655", \
                    "0.0278828, 0.0347925, 0.053639, 0.105287, 0.241122, 0.590632, 1.4864");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0773801, 0.0822011, 0.0923255, 0.11295, 0.157546, 0.265286, 0.53957", \
                    "0.0821581, 0.0869772, 0.0970933, 0.117707, 0.162299, 0.270039, 0.544324", \
                    "0.0937335, 0.0985452, 0.108642, 0.129229, 0.173814, 0.281553, 0.555839", \
                    "0.120531, 0.125351, 0.13548, 0.156151, 0.200814, 0.308575, 0.582874", \
                    "0.15554, 0.160358, 0.170493, 0.191165, 0.235885, 0.343748, 0.618064", \
                    "0.188882, 0.193802, 0.204106, 0.225013, 0.270013, 0.377983, 0.651761", \
                    "0.203793, 0.209051, 0.219875, 0.241393, 0.286909, 0.39506, 0.668991");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0178722, 0.0214575, 0.0298487, 0.0499263, 0.101544, 0.239803, 0.600053", \
                    "0.0178641, 0.0214462, 0.0298507, 0.0499305, 0.101546, 0.239802, 0.600053", \
                    "0.0178411, 0.0214168, 0.0298571, 0.0499499, 0.101555, 0.239806, 0.600055", \
                    "0.0178851, 0.0214675, 0.0298991, 0.050044, 0.10166, 0.239821, 0.600067", \
                    "0.0178815, 0.021459, 0.02986, 0.0499029, 0.101555, 0.239843, 0.60013", \
                    "0.0184667, 0.0220294, 0.0303903, 0.0504478, 0.101732, 0.239442, 0.599589", \
                    "0.0204199, 0.023923, 0.0321024, 0.0518341, 0.102969, 0.240067, 0.599471");
                }
            }
        }
    }
}
