/* pesto__ss_100C_1v60: written by pesto characterise from the netlists of signoff extract; not to be edited */
library ("pesto__ss_100C_1v60") {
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
    nom_temperature : 100;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);

    lu_table_template ("pesto_inv_1_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001215, 0.002951, 0.007169, 0.01742, 0.04231, 0.1028");
    }
    power_lut_template ("pesto_inv_1_energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001215, 0.002951, 0.007169, 0.01742, 0.04231, 0.1028");
    }

    lu_table_template ("pesto_mux2i_1_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001215, 0.002951, 0.007169, 0.01742, 0.04231, 0.1028");
    }
    power_lut_template ("pesto_mux2i_1_energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001215, 0.002951, 0.007169, 0.01742, 0.04231, 0.1028");
    }

    cell ("pesto_inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.00790642;
        leakage_power () {
            value : 0.00932113;
            when : "!A";
        }
        leakage_power () {
            value : 0.0064917;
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
            capacitance : 0.00228481;
            rise_capacitance : 0.00228426;
            fall_capacitance : 0.00228536;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1028;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("pesto_inv_1_energy") {
                    values ("0.00558767, 0.00566031, 0.00574807, 0.00581912, 0.00585922, 0.00586983, 0.00584765", \
                    "0.00541767, 0.00549692, 0.00561481, 0.00573622, 0.00581901, 0.00585451, 0.00584462", \
                    "0.00527172, 0.00533245, 0.0054399, 0.0055909, 0.00573005, 0.0058101, 0.0058252", \
                    "0.00518662, 0.00522256, 0.00529453, 0.00541735, 0.00558384, 0.00572336, 0.00578424", \
                    "0.00518316, 0.00519592, 0.00522786, 0.00529654, 0.00541604, 0.00558117, 0.00570218", \
                    "0.00532562, 0.00531333, 0.00529921, 0.00529909, 0.00533746, 0.00544201, 0.00559036", \
                    "0.00581738, 0.00576675, 0.00568468, 0.00558045, 0.0054854, 0.00544607, 0.00550527");
                }
                fall_power ("pesto_inv_1_energy") {
                    values ("-0.000225302, -0.000177439, -0.000125968, -0.0000892869, -0.0000698028, -0.000060165, -0.0000566711", \
                    "-0.000384636, -0.000311543, -0.000217867, -0.000141465, -0.0000972926, -0.0000759988, -0.0000666585", \
                    "-0.000583654, -0.000500409, -0.000366828, -0.000234131, -0.000143442, -0.0000966938, -0.0000754703", \
                    "-0.000756276, -0.000690484, -0.000563861, -0.000389339, -0.000234431, -0.000140966, -0.0000951085", \
                    "-0.000821202, -0.0007903, -0.000717816, -0.00057354, -0.000382207, -0.000225799, -0.000135507", \
                    "-0.000706197, -0.000712177, -0.00070727, -0.000659868, -0.000531472, -0.000352727, -0.00020961", \
                    "-0.000192741, -0.000247424, -0.000333955, -0.000429392, -0.000476297, -0.000418427, -0.000288045");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_inv_1_timing") {
                    values ("0.0348604, 0.0427295, 0.0611337, 0.104691, 0.209438, 0.463067, 1.0791", \
                    "0.0402453, 0.0481392, 0.0667349, 0.110636, 0.215685, 0.46949, 1.08561", \
                    "0.0544628, 0.0621833, 0.0806677, 0.124746, 0.230183, 0.484301, 1.10059", \
                    "0.0861941, 0.0958578, 0.114675, 0.158472, 0.264044, 0.518562, 1.13516", \
                    "0.138923, 0.155223, 0.18599, 0.238289, 0.343397, 0.598003, 1.21497", \
                    "0.224238, 0.251979, 0.30423, 0.392007, 0.528166, 0.782645, 1.39959", \
                    "0.363207, 0.409035, 0.496636, 0.645141, 0.873707, 1.20951, 1.82676");
                }
                rise_transition ("pesto_inv_1_timing") {
                    values ("0.0289356, 0.0391765, 0.0640481, 0.124473, 0.271318, 0.627859, 1.49435", \
                    "0.0289323, 0.0391763, 0.0640476, 0.124474, 0.271318, 0.627859, 1.49435", \
                    "0.0294381, 0.0391777, 0.0640572, 0.12448, 0.271323, 0.627862, 1.49435", \
                    "0.0415035, 0.0481562, 0.0678431, 0.12452, 0.271339, 0.627865, 1.49436", \
                    "0.0706586, 0.0800751, 0.0985734, 0.140432, 0.272238, 0.627893, 1.49437", \
                    "0.123108, 0.138344, 0.166851, 0.216341, 0.315317, 0.630507, 1.49439", \
                    "0.211872, 0.238736, 0.28783, 0.367812, 0.493349, 0.73232, 1.49932");
                }
                cell_fall ("pesto_inv_1_timing") {
                    values ("0.0198146, 0.0235232, 0.0322451, 0.0530276, 0.103187, 0.224772, 0.520158", \
                    "0.0249298, 0.0287106, 0.0375632, 0.058479, 0.108725, 0.230352, 0.525759", \
                    "0.0361041, 0.0408296, 0.050072, 0.0711247, 0.121504, 0.24321, 0.538654", \
                    "0.052461, 0.0601482, 0.0749214, 0.10063, 0.151118, 0.272905, 0.568401", \
                    "0.0741806, 0.0867906, 0.1109, 0.152481, 0.219192, 0.341623, 0.637074", \
                    "0.0974349, 0.118492, 0.158453, 0.226597, 0.334361, 0.499078, 0.796017", \
                    "0.106318, 0.141548, 0.208397, 0.321766, 0.498663, 0.764184, 1.16096");
                }
                fall_transition ("pesto_inv_1_timing") {
                    values ("0.0130129, 0.0176611, 0.0289477, 0.0564051, 0.12315, 0.285222, 0.67911", \
                    "0.0130475, 0.0176618, 0.028948, 0.0564045, 0.12315, 0.285223, 0.67911", \
                    "0.0179615, 0.0211666, 0.0304761, 0.0564207, 0.123163, 0.285228, 0.679112", \
                    "0.0300802, 0.0347429, 0.044083, 0.0639689, 0.123823, 0.285257, 0.679124", \
                    "0.0526446, 0.0597106, 0.0734414, 0.0983115, 0.145675, 0.287318, 0.679141", \
                    "0.0947065, 0.105927, 0.127133, 0.164204, 0.226751, 0.339987, 0.683802", \
                    "0.17229, 0.191184, 0.225934, 0.284044, 0.377673, 0.529126, 0.802867");
                }
            }
        }
    }

    cell ("pesto_mux2i_1") {
        area : 10.0096;
        cell_leakage_power : 0.0247261;
        leakage_power () {
            value : 0.0364688;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0336394;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.0306709;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0187813;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0216108;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0278415;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0158128;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0129833;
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
            capacitance : 0.00790713;
            rise_capacitance : 0.00790806;
            fall_capacitance : 0.00790619;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00149119");
                }
                fall_power ("scalar") {
                    values ("0.00148968");
                }
            }
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00789741;
            rise_capacitance : 0.00789763;
            fall_capacitance : 0.00789719;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00224561");
                }
                fall_power ("scalar") {
                    values ("0.00225269");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00497272;
            rise_capacitance : 0.00497449;
            fall_capacitance : 0.00497095;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.000450671");
                }
                fall_power ("scalar") {
                    values ("0.0121953");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(S&!A1)|(!S&!A0)";
            max_capacitance : 0.1028;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A0";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0129098, 0.0129861, 0.0131167, 0.0132771, 0.0134058, 0.0134715, 0.0134768", \
                    "0.0129081, 0.0129783, 0.0130962, 0.0132483, 0.0133828, 0.0134603, 0.0134739", \
                    "0.0128777, 0.0129321, 0.0130217, 0.0131508, 0.0132988, 0.0134097, 0.0134503", \
                    "0.0128015, 0.0128407, 0.0129062, 0.0129997, 0.0131404, 0.0132952, 0.0133871", \
                    "0.012763, 0.0127863, 0.0128267, 0.0128906, 0.0129806, 0.0131356, 0.0132813", \
                    "0.0128161, 0.0128211, 0.0128329, 0.012858, 0.0129017, 0.0129945, 0.0131522", \
                    "0.0131148, 0.0130919, 0.013058, 0.0130166, 0.0129822, 0.0129778, 0.0130554");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00795206, -0.00786062, -0.0077253, -0.00759775, -0.00751583, -0.00747548, -0.00745768", \
                    "-0.00802361, -0.00793483, -0.00779472, -0.00764598, -0.00754337, -0.00748949, -0.00746487", \
                    "-0.00816542, -0.0080863, -0.00794255, -0.00775619, -0.00760612, -0.0075197, -0.00747807", \
                    "-0.00826394, -0.00821839, -0.0081118, -0.00792366, -0.00771728, -0.00757614, -0.00750281", \
                    "-0.00820099, -0.00819563, -0.00816248, -0.0080547, -0.0078592, -0.00766628, -0.00754644", \
                    "-0.00785501, -0.00789628, -0.00795113, -0.00798136, -0.0079214, -0.0077655, -0.00761512", \
                    "-0.00698053, -0.00709792, -0.00727736, -0.00748835, -0.00766078, -0.00771306, -0.00764482");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.00993281, 0.010015, 0.0101479, 0.0102991, 0.0104122, 0.0104667, 0.0104664", \
                    "0.00992224, 0.00999459, 0.0101118, 0.0102576, 0.010383, 0.0104532, 0.0104629", \
                    "0.00986647, 0.00992095, 0.0100104, 0.0101413, 0.0102895, 0.0103991, 0.0104374", \
                    "0.00978401, 0.00982324, 0.00988935, 0.00998458, 0.0101294, 0.0102852, 0.0103758", \
                    "0.00974467, 0.00976805, 0.00980885, 0.00987291, 0.00996567, 0.0101224, 0.0102696", \
                    "0.00979983, 0.00980463, 0.0098157, 0.00984064, 0.00988452, 0.00997939, 0.0101379", \
                    "0.0101034, 0.0100799, 0.0100447, 0.0100017, 0.00996621, 0.00996173, 0.01004");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.0050078, -0.00491433, -0.00476907, -0.00461914, -0.00451779, -0.00446635, -0.00444332", \
                    "-0.00505219, -0.00496472, -0.00481968, -0.00465751, -0.00454101, -0.00447846, -0.00444977", \
                    "-0.00516022, -0.00508742, -0.00494565, -0.00475788, -0.00459955, -0.00450733, -0.00446263", \
                    "-0.00525466, -0.00521009, -0.00510578, -0.00491848, -0.0047098, -0.00456434, -0.00448809", \
                    "-0.00518866, -0.00518352, -0.00515104, -0.00504372, -0.00484611, -0.00465186, -0.0045302", \
                    "-0.00484124, -0.0048824, -0.00493701, -0.00496706, -0.00490644, -0.00474963, -0.00459832", \
                    "-0.00396988, -0.00408712, -0.0042664, -0.0044766, -0.00464764, -0.00469815, -0.0046284");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0233084, 0.0233595, 0.0234432, 0.0235529, 0.023674, 0.0237825, 0.0238338", \
                    "0.0231435, 0.0231941, 0.0232764, 0.0233871, 0.0235083, 0.0236159, 0.0236677", \
                    "0.0229425, 0.0229927, 0.0230706, 0.0231805, 0.0233031, 0.0234086, 0.0234589", \
                    "0.0227855, 0.0228356, 0.0229178, 0.0230254, 0.0231469, 0.02325, 0.0232992", \
                    "0.0227145, 0.0227651, 0.0228514, 0.022969, 0.0231174, 0.0232195, 0.023264", \
                    "0.0227634, 0.0228114, 0.0228952, 0.0230143, 0.0231512, 0.0232817, 0.023345", \
                    "0.0231047, 0.0231474, 0.0232258, 0.0233438, 0.0234828, 0.0236364, 0.0237232");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("0.00640124, 0.00650167, 0.00665743, 0.00680779, 0.0068963, 0.00693493, 0.00695029", \
                    "0.00621842, 0.00631948, 0.00647597, 0.00662916, 0.00671799, 0.00675539, 0.00676981", \
                    "0.0060101, 0.00610915, 0.00626181, 0.00641449, 0.00651015, 0.00655054, 0.00656571", \
                    "0.00581762, 0.00590249, 0.00604246, 0.00620504, 0.00632599, 0.006388, 0.00641385", \
                    "0.0056521, 0.005723, 0.00584965, 0.00602427, 0.00620001, 0.00631245, 0.00636499", \
                    "0.00567197, 0.00572256, 0.00582401, 0.00598376, 0.00617784, 0.00632347, 0.00641311", \
                    "0.00607838, 0.00610684, 0.00617199, 0.00629885, 0.00648117, 0.00666804, 0.0067974");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0855347, 0.0940833, 0.113458, 0.158019, 0.263518, 0.517585, 1.13384", \
                    "0.0889125, 0.0974174, 0.116707, 0.161207, 0.266747, 0.520893, 1.1372", \
                    "0.0993865, 0.107776, 0.126871, 0.171208, 0.27683, 0.531212, 1.14771", \
                    "0.129415, 0.137731, 0.156675, 0.200781, 0.306342, 0.56102, 1.17787", \
                    "0.198004, 0.209425, 0.23253, 0.277883, 0.383079, 0.637667, 1.25487", \
                    "0.311963, 0.331734, 0.371584, 0.444651, 0.567631, 0.821683, 1.43874", \
                    "0.493438, 0.527648, 0.596786, 0.722857, 0.930431, 1.25008, 1.86647");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0341806, 0.0438368, 0.0677035, 0.127115, 0.273479, 0.629932, 1.49643", \
                    "0.0341749, 0.0438376, 0.0677123, 0.127117, 0.273479, 0.629932, 1.49643", \
                    "0.0341795, 0.0438579, 0.0677509, 0.127127, 0.273482, 0.629934, 1.49643", \
                    "0.034692, 0.0442403, 0.0679534, 0.127185, 0.273495, 0.629935, 1.49643", \
                    "0.0501844, 0.0593388, 0.079125, 0.131425, 0.273775, 0.629947, 1.49644", \
                    "0.0876967, 0.102502, 0.132531, 0.187263, 0.300444, 0.630601, 1.49646", \
                    "0.157831, 0.183126, 0.233154, 0.320045, 0.457276, 0.714335, 1.49893");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0746423, 0.08098, 0.0939116, 0.119634, 0.173273, 0.295797, 0.591281", \
                    "0.0768179, 0.0831811, 0.0961825, 0.122005, 0.175718, 0.298281, 0.593783", \
                    "0.0879179, 0.0943266, 0.107464, 0.133515, 0.187419, 0.310086, 0.605638", \
                    "0.120904, 0.127489, 0.14092, 0.167389, 0.221676, 0.344544, 0.640193", \
                    "0.18554, 0.195223, 0.213277, 0.244346, 0.300678, 0.423889, 0.719564", \
                    "0.278071, 0.296058, 0.327608, 0.378359, 0.459899, 0.597362, 0.892722", \
                    "0.362581, 0.404249, 0.473326, 0.570117, 0.706448, 0.921715, 1.27555");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0257105, 0.0307124, 0.04207, 0.0680401, 0.130824, 0.289148, 0.682007", \
                    "0.0258765, 0.0308692, 0.042179, 0.0680874, 0.130829, 0.289147, 0.682007", \
                    "0.0263559, 0.0313118, 0.042545, 0.0682553, 0.130871, 0.28915, 0.682009", \
                    "0.0290648, 0.0335767, 0.0442107, 0.0693762, 0.131307, 0.289241, 0.682022", \
                    "0.0503605, 0.0535672, 0.061251, 0.0804915, 0.135682, 0.290017, 0.682064", \
                    "0.114493, 0.114318, 0.11751, 0.13455, 0.183704, 0.310621, 0.682987", \
                    "0.287673, 0.288641, 0.28274, 0.276012, 0.316049, 0.45356, 0.756067");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0756078, 0.0840565, 0.103263, 0.147617, 0.252981, 0.506977, 1.12319", \
                    "0.0798347, 0.0882176, 0.107322, 0.151636, 0.257084, 0.511188, 1.12747", \
                    "0.0918178, 0.100082, 0.119009, 0.163214, 0.26881, 0.523191, 1.13968", \
                    "0.123833, 0.132072, 0.150886, 0.194869, 0.300421, 0.555115, 1.17196", \
                    "0.192673, 0.204449, 0.228199, 0.273963, 0.379127, 0.633743, 1.25094", \
                    "0.306028, 0.326257, 0.366913, 0.441047, 0.564992, 0.819035, 1.4361", \
                    "0.486843, 0.521578, 0.591638, 0.718909, 0.927629, 1.24817, 1.86458");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0333657, 0.0430841, 0.0671101, 0.126785, 0.273395, 0.629929, 1.49643", \
                    "0.0333915, 0.0431148, 0.0671351, 0.126791, 0.273395, 0.629929, 1.49643", \
                    "0.0334856, 0.0432033, 0.0672105, 0.12681, 0.2734, 0.629931, 1.49643", \
                    "0.0344351, 0.0439023, 0.067568, 0.126922, 0.27341, 0.629934, 1.49643", \
                    "0.0516256, 0.060989, 0.0806979, 0.132183, 0.273687, 0.629993, 1.49645", \
                    "0.0896867, 0.104718, 0.134949, 0.189588, 0.301619, 0.630641, 1.49645", \
                    "0.160422, 0.185951, 0.23616, 0.322856, 0.45938, 0.715378, 1.49901");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0838146, 0.0902349, 0.103323, 0.12924, 0.183022, 0.305592, 0.601091", \
                    "0.0849103, 0.0913449, 0.104479, 0.130477, 0.184324, 0.306929, 0.602444", \
                    "0.0936336, 0.100098, 0.113337, 0.139538, 0.193569, 0.316273, 0.611837", \
                    "0.124165, 0.13079, 0.144301, 0.170888, 0.225295, 0.348196, 0.643852", \
                    "0.187849, 0.197446, 0.215347, 0.246187, 0.302538, 0.42577, 0.721457", \
                    "0.279033, 0.297048, 0.328618, 0.379308, 0.460636, 0.597838, 0.893197", \
                    "0.360561, 0.402387, 0.471841, 0.569103, 0.705684, 0.920936, 1.27475");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0261001, 0.0310692, 0.042355, 0.0682447, 0.130922, 0.289161, 0.682006", \
                    "0.0262456, 0.0312128, 0.042475, 0.0683047, 0.13094, 0.289163, 0.682005", \
                    "0.026715, 0.0316582, 0.0428598, 0.0685336, 0.131014, 0.289176, 0.682007", \
                    "0.0290691, 0.0336992, 0.0444102, 0.0695595, 0.131437, 0.28925, 0.682014", \
                    "0.0497324, 0.0529761, 0.0606736, 0.0801416, 0.135715, 0.290002, 0.68205", \
                    "0.114338, 0.114232, 0.117435, 0.13435, 0.18327, 0.310315, 0.682982", \
                    "0.287099, 0.288545, 0.28336, 0.277016, 0.316596, 0.4536, 0.756069");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0808447, 0.0893586, 0.108694, 0.153116, 0.258349, 0.512159, 1.12825", \
                    "0.0860881, 0.0945866, 0.113915, 0.158379, 0.263659, 0.517467, 1.13354", \
                    "0.0983537, 0.106767, 0.125985, 0.170459, 0.27592, 0.529859, 1.14598", \
                    "0.125967, 0.13431, 0.153431, 0.197921, 0.30365, 0.557913, 1.17421", \
                    "0.171697, 0.18048, 0.200113, 0.245069, 0.350969, 0.605502, 1.22206", \
                    "0.236188, 0.245991, 0.266857, 0.312363, 0.41871, 0.673948, 1.29067", \
                    "0.31405, 0.326575, 0.351212, 0.399671, 0.506356, 0.761477, 1.37916");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0328562, 0.0426755, 0.0668769, 0.126726, 0.273392, 0.629929, 1.49643", \
                    "0.0328661, 0.0426835, 0.06688, 0.126725, 0.273392, 0.629929, 1.49643", \
                    "0.0329003, 0.0427205, 0.0669158, 0.12674, 0.273397, 0.629929, 1.49643", \
                    "0.03332, 0.0430332, 0.0670781, 0.126812, 0.273423, 0.629942, 1.49643", \
                    "0.0365574, 0.0459508, 0.0693455, 0.127938, 0.27375, 0.629993, 1.49645", \
                    "0.0434616, 0.0522314, 0.0740737, 0.130612, 0.275362, 0.630874, 1.49648", \
                    "0.0590557, 0.0674495, 0.0871159, 0.13841, 0.277727, 0.6323, 1.4978");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.102706, 0.108913, 0.12164, 0.147032, 0.200351, 0.322831, 0.618357", \
                    "0.108164, 0.114372, 0.127108, 0.152515, 0.205842, 0.328322, 0.623845", \
                    "0.12196, 0.128148, 0.140864, 0.166285, 0.219637, 0.342128, 0.637654", \
                    "0.155663, 0.161806, 0.174497, 0.199972, 0.253422, 0.375979, 0.67154", \
                    "0.231154, 0.237662, 0.250854, 0.276844, 0.330691, 0.453405, 0.749039", \
                    "0.360634, 0.368765, 0.384666, 0.414273, 0.471662, 0.596294, 0.89181", \
                    "0.568303, 0.579385, 0.600572, 0.637596, 0.702086, 0.830448, 1.12772");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0241413, 0.0291062, 0.0404355, 0.0665756, 0.129941, 0.288927, 0.681999", \
                    "0.0241442, 0.0291132, 0.040449, 0.066584, 0.129945, 0.288928, 0.681999", \
                    "0.0241684, 0.029148, 0.040506, 0.0666212, 0.129963, 0.288932, 0.682001", \
                    "0.0242926, 0.0292835, 0.0406423, 0.0667828, 0.130047, 0.288958, 0.682012", \
                    "0.0269674, 0.0317369, 0.042604, 0.0678908, 0.130793, 0.28906, 0.682022", \
                    "0.0366693, 0.0416231, 0.052442, 0.0770719, 0.137284, 0.291851, 0.682283", \
                    "0.0542939, 0.0601738, 0.0720622, 0.0960571, 0.151794, 0.299804, 0.685936");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.171962, 0.180424, 0.199579, 0.243841, 0.349297, 0.603675, 1.22027", \
                    "0.177351, 0.185812, 0.204968, 0.249235, 0.35469, 0.609059, 1.22565", \
                    "0.191153, 0.199615, 0.218775, 0.263048, 0.368505, 0.622856, 1.23944", \
                    "0.225241, 0.233704, 0.252877, 0.297192, 0.402664, 0.65698, 1.27354", \
                    "0.305054, 0.313526, 0.332719, 0.377087, 0.482754, 0.737108, 1.35364", \
                    "0.451415, 0.459987, 0.479285, 0.523676, 0.629316, 0.883907, 1.50044", \
                    "0.687608, 0.696523, 0.716251, 0.761012, 0.866795, 1.12107, 1.73754");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0349132, 0.044482, 0.0681553, 0.127302, 0.273511, 0.629933, 1.49643", \
                    "0.034916, 0.0444801, 0.0681551, 0.127301, 0.273512, 0.629933, 1.49643", \
                    "0.0349086, 0.0444753, 0.068156, 0.127311, 0.273515, 0.629933, 1.49643", \
                    "0.0349091, 0.0444736, 0.0681523, 0.127343, 0.27354, 0.629944, 1.49643", \
                    "0.0349364, 0.044495, 0.0681757, 0.127337, 0.273542, 0.629951, 1.49644", \
                    "0.0356891, 0.0451411, 0.0686041, 0.127479, 0.273652, 0.630047, 1.49647", \
                    "0.0380185, 0.0472268, 0.0702157, 0.128466, 0.273823, 0.629731, 1.49631");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.124823, 0.131228, 0.144362, 0.170441, 0.224395, 0.347063, 0.642609", \
                    "0.130145, 0.136549, 0.149675, 0.175745, 0.229696, 0.352365, 0.647912", \
                    "0.142776, 0.149177, 0.16229, 0.188338, 0.242276, 0.364942, 0.66049", \
                    "0.173114, 0.179508, 0.192604, 0.21864, 0.272575, 0.39524, 0.690793", \
                    "0.232992, 0.239365, 0.252484, 0.278622, 0.332829, 0.455573, 0.751152", \
                    "0.312139, 0.318608, 0.331845, 0.35809, 0.412301, 0.534876, 0.830321", \
                    "0.409635, 0.416316, 0.429902, 0.456624, 0.511326, 0.634299, 0.929303");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0265495, 0.0315329, 0.0427766, 0.0685117, 0.131023, 0.289177, 0.682006", \
                    "0.0265365, 0.0315224, 0.0427733, 0.0685132, 0.131024, 0.289178, 0.682006", \
                    "0.0265219, 0.0315035, 0.0427664, 0.068536, 0.131033, 0.289181, 0.682006", \
                    "0.0264802, 0.031466, 0.0427664, 0.0686546, 0.13111, 0.289202, 0.682016", \
                    "0.0263926, 0.0314034, 0.0427532, 0.0686997, 0.131459, 0.289292, 0.682051", \
                    "0.0269024, 0.0318858, 0.0431361, 0.0688437, 0.131014, 0.28873, 0.681913", \
                    "0.0282494, 0.0332041, 0.044392, 0.0700267, 0.132202, 0.289286, 0.680875");
                }
            }
        }
    }
}
