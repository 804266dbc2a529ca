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
        cell_leakage_power : 0.0247262;
        leakage_power () {
            value : 0.036469;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0336394;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.030671;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0187815;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0216109;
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
            value : 0.0129834;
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
            capacitance : 0.00764966;
            rise_capacitance : 0.00764994;
            fall_capacitance : 0.00764937;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00183531");
                }
                fall_power ("scalar") {
                    values ("0.00183379");
                }
            }
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00740444;
            rise_capacitance : 0.00740419;
            fall_capacitance : 0.00740469;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00231663");
                }
                fall_power ("scalar") {
                    values ("0.00232465");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00505383;
            rise_capacitance : 0.00505647;
            fall_capacitance : 0.00505119;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.000508885");
                }
                fall_power ("scalar") {
                    values ("0.012138");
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
                    values ("0.0124941, 0.0125717, 0.0126999, 0.0128507, 0.0129664, 0.0130236, 0.0130238", \
                    "0.0124895, 0.0125592, 0.0126735, 0.012817, 0.0129418, 0.0130121, 0.0130211", \
                    "0.0124458, 0.0124983, 0.0125839, 0.0127093, 0.0128529, 0.0129598, 0.0129973", \
                    "0.0123645, 0.0124026, 0.0124656, 0.0125556, 0.0126946, 0.0128464, 0.0129342", \
                    "0.0123261, 0.0123488, 0.0123874, 0.0124485, 0.0125366, 0.0126891, 0.012833", \
                    "0.0123808, 0.0123853, 0.0123961, 0.0124192, 0.0124604, 0.0125516, 0.012706", \
                    "0.0126871, 0.012663, 0.0126272, 0.012583, 0.0125456, 0.0125387, 0.0126139");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00754511, -0.00745492, -0.00732782, -0.00720866, -0.00713483, -0.00709823, -0.00708215", \
                    "-0.00762828, -0.00753984, -0.00740342, -0.00726097, -0.00716403, -0.00711353, -0.00709045", \
                    "-0.00777709, -0.00769921, -0.00755683, -0.00737443, -0.00722673, -0.00714242, -0.00710288", \
                    "-0.00787611, -0.0078302, -0.00772364, -0.00753635, -0.0073345, -0.00719758, -0.00712692", \
                    "-0.00781308, -0.00780766, -0.00777421, -0.00766668, -0.00747332, -0.0072867, -0.00717063", \
                    "-0.00747525, -0.00751618, -0.00756991, -0.0075985, -0.00753756, -0.00738422, -0.00723732", \
                    "-0.00661984, -0.00673728, -0.00691546, -0.00712276, -0.00728928, -0.00733762, -0.00726885");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.00938603, 0.00946846, 0.00959758, 0.00973863, 0.00984123, 0.00988884, 0.00988574", \
                    "0.00936811, 0.00943923, 0.00955263, 0.00969127, 0.0098092, 0.00987395, 0.00988061", \
                    "0.00929924, 0.0093523, 0.00943964, 0.0095676, 0.00971269, 0.00981868, 0.00985486", \
                    "0.00921532, 0.009253, 0.00931741, 0.00941082, 0.00955299, 0.00970591, 0.00979393", \
                    "0.00917523, 0.00919801, 0.00923799, 0.00930032, 0.00939218, 0.00954628, 0.00969113", \
                    "0.00923172, 0.00923618, 0.00924679, 0.00927036, 0.00931273, 0.00940591, 0.00956219", \
                    "0.00954119, 0.00951664, 0.00947958, 0.00943523, 0.00939756, 0.00939119, 0.0094674");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("-0.00447163, -0.00437968, -0.00423968, -0.0040989, -0.00400677, -0.00395977, -0.0039389", \
                    "-0.00452464, -0.00443785, -0.00429624, -0.00414085, -0.00403075, -0.00397206, -0.003945", \
                    "-0.00464509, -0.00457026, -0.00443066, -0.00424583, -0.00409191, -0.00400073, -0.00395763", \
                    "-0.00473722, -0.00469297, -0.00458983, -0.00440383, -0.00419806, -0.00405625, -0.00398235", \
                    "-0.00466958, -0.00466458, -0.00463253, -0.00452619, -0.0043328, -0.00414289, -0.00402437", \
                    "-0.00432667, -0.00436787, -0.00442208, -0.00445183, -0.00439166, -0.00423815, -0.00409011", \
                    "-0.00346964, -0.00358728, -0.00376627, -0.00397395, -0.00414132, -0.00418998, -0.00412071");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("pesto_mux2i_1_energy") {
                    values ("0.0224206, 0.022471, 0.0225538, 0.0226644, 0.0227938, 0.0229145, 0.022975", \
                    "0.0222456, 0.0222958, 0.0223774, 0.0224888, 0.0226179, 0.0227376, 0.0227978", \
                    "0.0220328, 0.0220827, 0.0221603, 0.0222709, 0.0224003, 0.0225174, 0.0225778", \
                    "0.0218652, 0.0219152, 0.0219972, 0.0221062, 0.0222327, 0.0223457, 0.0224037", \
                    "0.021787, 0.0218383, 0.0219249, 0.0220425, 0.0221994, 0.0223015, 0.0223629", \
                    "0.021837, 0.0218859, 0.0219702, 0.0220874, 0.0222334, 0.0223975, 0.0224674", \
                    "0.0221822, 0.0222264, 0.0223059, 0.022423, 0.0225606, 0.0226566, 0.0227459");
                }
                fall_power ("pesto_mux2i_1_energy") {
                    values ("0.00725268, 0.00735145, 0.00749493, 0.0076264, 0.007697, 0.00772543, 0.00773582", \
                    "0.00706161, 0.00716007, 0.00730549, 0.00743856, 0.00751043, 0.00753716, 0.00754625", \
                    "0.00684066, 0.00693503, 0.00707542, 0.00721419, 0.00729094, 0.00732069, 0.00733052", \
                    "0.00662685, 0.00670843, 0.0068407, 0.00698636, 0.0070978, 0.00714983, 0.00716892", \
                    "0.00645069, 0.00651776, 0.00664026, 0.00680883, 0.0069667, 0.00706623, 0.00711035", \
                    "0.00646086, 0.00651033, 0.00660888, 0.00676397, 0.00694305, 0.00707893, 0.00715897", \
                    "0.00685777, 0.00688582, 0.0069498, 0.0070717, 0.00724836, 0.00742196, 0.00754241");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0792762, 0.0876739, 0.106841, 0.151221, 0.256605, 0.510606, 1.12682", \
                    "0.0827847, 0.0911286, 0.110202, 0.154529, 0.259974, 0.514066, 1.13034", \
                    "0.0936649, 0.101886, 0.120766, 0.164959, 0.270527, 0.524876, 1.14135", \
                    "0.124305, 0.132478, 0.151223, 0.195187, 0.300703, 0.555359, 1.17219", \
                    "0.19189, 0.203616, 0.227302, 0.272974, 0.378113, 0.632683, 1.24985", \
                    "0.303239, 0.32356, 0.364402, 0.438825, 0.563054, 0.81707, 1.4341", \
                    "0.480345, 0.515461, 0.586212, 0.714437, 0.924132, 1.2455, 1.86192");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0330683, 0.0428008, 0.0668703, 0.126575, 0.273123, 0.629615, 1.49611", \
                    "0.0330604, 0.0428004, 0.0668787, 0.126577, 0.273123, 0.629615, 1.49611", \
                    "0.0330911, 0.0428435, 0.0669201, 0.126591, 0.273126, 0.629615, 1.49611", \
                    "0.0338451, 0.04338, 0.0671802, 0.12666, 0.273135, 0.62962, 1.49611", \
                    "0.0509384, 0.0603769, 0.0801865, 0.131777, 0.273409, 0.629689, 1.49614", \
                    "0.0892697, 0.104472, 0.134956, 0.189801, 0.301675, 0.630417, 1.49613", \
                    "0.160848, 0.186719, 0.237361, 0.324284, 0.460759, 0.715993, 1.49877");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0690859, 0.0750787, 0.0873986, 0.112247, 0.165031, 0.287229, 0.582694", \
                    "0.0716296, 0.0776595, 0.0900624, 0.115019, 0.167878, 0.290115, 0.5856", \
                    "0.0834759, 0.0895668, 0.102126, 0.127324, 0.180378, 0.302718, 0.598252", \
                    "0.116783, 0.123098, 0.136002, 0.161641, 0.215064, 0.33759, 0.633216", \
                    "0.179662, 0.18923, 0.207101, 0.238028, 0.293715, 0.416506, 0.71213", \
                    "0.268737, 0.28664, 0.31795, 0.368463, 0.450366, 0.588795, 0.884032", \
                    "0.346501, 0.388462, 0.457658, 0.554138, 0.690864, 0.908372, 1.26515");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0240699, 0.0289783, 0.0401758, 0.0660719, 0.129297, 0.288501, 0.681761", \
                    "0.0242479, 0.0291283, 0.0402865, 0.0661184, 0.129301, 0.2885, 0.681761", \
                    "0.0247582, 0.0295939, 0.0406629, 0.0663152, 0.129351, 0.288507, 0.681763", \
                    "0.0279083, 0.0321681, 0.0424802, 0.0674821, 0.129754, 0.288584, 0.681775", \
                    "0.0496735, 0.0528286, 0.0605696, 0.0796945, 0.134722, 0.289356, 0.681845", \
                    "0.114544, 0.113925, 0.116713, 0.134098, 0.184732, 0.31168, 0.682561", \
                    "0.286212, 0.287579, 0.281944, 0.275385, 0.317451, 0.457626, 0.759179");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0710862, 0.0794143, 0.0984586, 0.142681, 0.247957, 0.501897, 1.11808", \
                    "0.0754032, 0.0836552, 0.102597, 0.146799, 0.252179, 0.506238, 1.1225", \
                    "0.0876465, 0.0957783, 0.11455, 0.158669, 0.26423, 0.518579, 1.13505", \
                    "0.120055, 0.128186, 0.146849, 0.190741, 0.296263, 0.550927, 1.16775", \
                    "0.187836, 0.199872, 0.224101, 0.270167, 0.375289, 0.629873, 1.24704", \
                    "0.29889, 0.31959, 0.361081, 0.436316, 0.561267, 0.815282, 1.43233", \
                    "0.475778, 0.511301, 0.582746, 0.711837, 0.922348, 1.24433, 1.86076");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.03245, 0.0422419, 0.0664496, 0.126354, 0.27307, 0.629613, 1.49611", \
                    "0.0324787, 0.0422752, 0.0664698, 0.126359, 0.273071, 0.629613, 1.49611", \
                    "0.0325772, 0.0423649, 0.0665381, 0.126379, 0.273073, 0.629615, 1.49611", \
                    "0.0338305, 0.0432269, 0.0669424, 0.126458, 0.273094, 0.629625, 1.49612", \
                    "0.0521926, 0.0617676, 0.0815472, 0.132455, 0.273394, 0.629684, 1.49614", \
                    "0.0908969, 0.106258, 0.136853, 0.191554, 0.302563, 0.63051, 1.49615", \
                    "0.162794, 0.188825, 0.239558, 0.326255, 0.462253, 0.716722, 1.49886");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0778274, 0.0838978, 0.0963607, 0.121388, 0.174304, 0.296547, 0.592025", \
                    "0.0793293, 0.0854208, 0.0979416, 0.123056, 0.17604, 0.298318, 0.593815", \
                    "0.0890455, 0.0951775, 0.10782, 0.133145, 0.186312, 0.308691, 0.604235", \
                    "0.1204, 0.126722, 0.139665, 0.165389, 0.218915, 0.341473, 0.637106", \
                    "0.182913, 0.192332, 0.209953, 0.240524, 0.296151, 0.418963, 0.714596", \
                    "0.271648, 0.289413, 0.320501, 0.370718, 0.452184, 0.59016, 0.885399", \
                    "0.348373, 0.390259, 0.459338, 0.555673, 0.692107, 0.909186, 1.2656");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0244002, 0.0292702, 0.0404174, 0.0662509, 0.12939, 0.288519, 0.681761", \
                    "0.024558, 0.0294192, 0.0405328, 0.0663113, 0.129406, 0.288521, 0.681761", \
                    "0.0250357, 0.0298718, 0.0409235, 0.0665326, 0.129472, 0.288532, 0.681762", \
                    "0.0276706, 0.0320968, 0.0425866, 0.0675708, 0.129898, 0.288589, 0.681766", \
                    "0.0487017, 0.0519237, 0.0597201, 0.0791179, 0.134497, 0.289362, 0.681846", \
                    "0.113437, 0.11293, 0.115857, 0.133295, 0.183852, 0.311148, 0.682562", \
                    "0.285897, 0.287223, 0.281566, 0.275017, 0.316846, 0.456893, 0.758765");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.0769962, 0.0853742, 0.104516, 0.148743, 0.253818, 0.507528, 1.12357", \
                    "0.0822069, 0.0905673, 0.109702, 0.153983, 0.25911, 0.512815, 1.12883", \
                    "0.0944047, 0.102675, 0.121704, 0.166026, 0.271357, 0.525198, 1.14126", \
                    "0.121542, 0.129755, 0.148703, 0.193061, 0.298684, 0.552846, 1.16907", \
                    "0.165305, 0.173905, 0.193289, 0.238071, 0.343914, 0.598376, 1.21484", \
                    "0.226733, 0.236234, 0.25663, 0.301729, 0.407953, 0.663141, 1.27976", \
                    "0.299721, 0.31179, 0.335566, 0.383021, 0.489289, 0.744343, 1.36194");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0320314, 0.0419129, 0.0662696, 0.126313, 0.273069, 0.629613, 1.49611", \
                    "0.0320416, 0.0419215, 0.0662743, 0.126313, 0.27307, 0.629613, 1.49611", \
                    "0.0320805, 0.0419581, 0.0663052, 0.126318, 0.273074, 0.629615, 1.49611", \
                    "0.0325662, 0.042299, 0.0664628, 0.12639, 0.273101, 0.629625, 1.49612", \
                    "0.0354998, 0.0449264, 0.0684712, 0.127498, 0.273409, 0.629661, 1.49613", \
                    "0.0419174, 0.0506308, 0.072598, 0.129643, 0.274908, 0.630567, 1.49615", \
                    "0.0571111, 0.0651445, 0.0845234, 0.136343, 0.276906, 0.631901, 1.49747");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.0974204, 0.103357, 0.115573, 0.140185, 0.192709, 0.314871, 0.610364", \
                    "0.102826, 0.108763, 0.120987, 0.145616, 0.198148, 0.320308, 0.615798", \
                    "0.116604, 0.122521, 0.134728, 0.159374, 0.211933, 0.334103, 0.629595", \
                    "0.150327, 0.156204, 0.168398, 0.193119, 0.245781, 0.368019, 0.663544", \
                    "0.22474, 0.231024, 0.243867, 0.269215, 0.322326, 0.444702, 0.740278", \
                    "0.350914, 0.358763, 0.374085, 0.402755, 0.459065, 0.583292, 0.878743", \
                    "0.553005, 0.563795, 0.584295, 0.619944, 0.682467, 0.809419, 1.1065");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0228937, 0.0277511, 0.0389044, 0.0649131, 0.128597, 0.288336, 0.681757", \
                    "0.0229041, 0.0277604, 0.0389153, 0.0649153, 0.1286, 0.288337, 0.681757", \
                    "0.0229217, 0.0277963, 0.0389845, 0.0649618, 0.128616, 0.28834, 0.681759", \
                    "0.0230601, 0.0279429, 0.039111, 0.0651288, 0.128662, 0.288365, 0.681769", \
                    "0.0259683, 0.0306799, 0.0413616, 0.0665285, 0.129485, 0.288564, 0.68183", \
                    "0.0354334, 0.0401652, 0.0506327, 0.0749318, 0.135626, 0.291294, 0.682041", \
                    "0.0529669, 0.0585424, 0.069786, 0.0928245, 0.148611, 0.297754, 0.685598");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pesto_mux2i_1_timing") {
                    values ("0.163708, 0.172011, 0.190962, 0.235107, 0.340596, 0.595062, 1.21172", \
                    "0.169024, 0.177327, 0.196278, 0.240427, 0.345912, 0.600369, 1.21702", \
                    "0.18274, 0.191043, 0.21, 0.254157, 0.359637, 0.614069, 1.23072", \
                    "0.216755, 0.225061, 0.244031, 0.28823, 0.393717, 0.648107, 1.26473", \
                    "0.296341, 0.30466, 0.323657, 0.367901, 0.473671, 0.728069, 1.34466", \
                    "0.440219, 0.448624, 0.467702, 0.511941, 0.617528, 0.872027, 1.48863", \
                    "0.67161, 0.680302, 0.699722, 0.744255, 0.84996, 1.10421, 1.72068");
                }
                rise_transition ("pesto_mux2i_1_timing") {
                    values ("0.0338029, 0.0434306, 0.0672923, 0.126739, 0.273151, 0.629616, 1.49611", \
                    "0.0338036, 0.0434313, 0.0672924, 0.126737, 0.273151, 0.629616, 1.49611", \
                    "0.0338006, 0.0434258, 0.0672993, 0.126745, 0.273155, 0.629617, 1.49611", \
                    "0.0337971, 0.0434243, 0.0672968, 0.126778, 0.273165, 0.629625, 1.49611", \
                    "0.0338287, 0.043447, 0.0673053, 0.126787, 0.273268, 0.629684, 1.49614", \
                    "0.0345097, 0.0440251, 0.0676648, 0.126847, 0.273261, 0.629768, 1.49617", \
                    "0.0365505, 0.0458209, 0.0690246, 0.127682, 0.273432, 0.629381, 1.49597");
                }
                cell_fall ("pesto_mux2i_1_timing") {
                    values ("0.117206, 0.123297, 0.135865, 0.161104, 0.214219, 0.336577, 0.632114", \
                    "0.122499, 0.128587, 0.141145, 0.166375, 0.219488, 0.341848, 0.637388", \
                    "0.135092, 0.141176, 0.153716, 0.178923, 0.232025, 0.354386, 0.649928", \
                    "0.165445, 0.171514, 0.184033, 0.209239, 0.262347, 0.384716, 0.680271", \
                    "0.223685, 0.229736, 0.242227, 0.267491, 0.320896, 0.443366, 0.738952", \
                    "0.300586, 0.306729, 0.319379, 0.344768, 0.398138, 0.520441, 0.815835", \
                    "0.395052, 0.401406, 0.414399, 0.440248, 0.494062, 0.616665, 0.911691");
                }
                fall_transition ("pesto_mux2i_1_timing") {
                    values ("0.0248537, 0.0297137, 0.0407834, 0.0664576, 0.129453, 0.288527, 0.681761", \
                    "0.0248463, 0.0297085, 0.0407866, 0.0664619, 0.129455, 0.288527, 0.681761", \
                    "0.0248243, 0.0296872, 0.0408075, 0.0664779, 0.129461, 0.288531, 0.681762", \
                    "0.0247839, 0.0296595, 0.0407765, 0.0666151, 0.129521, 0.288537, 0.681766", \
                    "0.0246808, 0.0295451, 0.0406974, 0.0665088, 0.129874, 0.288673, 0.681826", \
                    "0.0251914, 0.0300554, 0.0411341, 0.0668178, 0.129504, 0.28805, 0.681633", \
                    "0.0265306, 0.0313671, 0.0423834, 0.0679142, 0.130399, 0.288557, 0.680579");
                }
            }
        }
    }
}
