/* anvil_sc_hd anvil_sc_hd__ha_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 2f18f7197cef51db */
library ("anvil_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0000000000;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25;
    nom_voltage : 1.80;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.80);
    voltage_map ("VPWR", 1.80);
    cell ("anvil_sc_hd__ha_1") {
        area : 17.5168;
        leakage_power () {
            value : 1.0292274;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.5712282;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.5647698;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.5663124;
            when : "A&B";
        }
        cell_leakage_power : 0.6828844;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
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
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0036670;
            direction : "input";
            fall_capacitance : 0.0036562;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036778;
        }
        pin ("B") {
            capacitance : 0.0031046;
            direction : "input";
            fall_capacitance : 0.0031264;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030829;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.1574810;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0144485, 0.0131059, 0.0097789, 0.0011825, -0.0217322, -0.0820158, -0.2399773", \
                        "0.0143358, 0.0130634, 0.0097578, 0.0011279, -0.0217084, -0.0820545, -0.2401555", \
                        "0.0142808, 0.0130011, 0.0096950, 0.0010599, -0.0217926, -0.0819195, -0.2400889", \
                        "0.0142089, 0.0129222, 0.0096141, 0.0009644, -0.0218915, -0.0819006, -0.2392672", \
                        "0.0141785, 0.0128753, 0.0095399, 0.0008591, -0.0219920, -0.0820248, -0.2393257", \
                        "0.0145127, 0.0131517, 0.0097411, 0.0009791, -0.0219094, -0.0820734, -0.2397361", \
                        "0.0156625, 0.0142109, 0.0106438, 0.0017312, -0.0212516, -0.0813597, -0.2390971");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0101605, 0.0115332, 0.0150736, 0.0242042, 0.0476809, 0.1083339, 0.2654991", \
                        "0.0101306, 0.0114832, 0.0150178, 0.0241214, 0.0475285, 0.1082016, 0.2653281", \
                        "0.0100561, 0.0114071, 0.0149376, 0.0240415, 0.0474088, 0.1081224, 0.2652282", \
                        "0.0099289, 0.0112735, 0.0147942, 0.0238839, 0.0472549, 0.1078983, 0.2650239", \
                        "0.0098273, 0.0111614, 0.0146562, 0.0237078, 0.0470509, 0.1075356, 0.2648169", \
                        "0.0099264, 0.0112371, 0.0146876, 0.0236797, 0.0469866, 0.1074861, 0.2648889", \
                        "0.0105719, 0.0118462, 0.0152285, 0.0241384, 0.0473683, 0.1078146, 0.2655954");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1341510, 0.1413140, 0.1561690, 0.1848460, 0.2417490, 0.3690310, 0.6839150", \
                        "0.1389270, 0.1461020, 0.1609870, 0.1897890, 0.2470480, 0.3725290, 0.6871930", \
                        "0.1507310, 0.1579000, 0.1727840, 0.2016270, 0.2591960, 0.3845210, 0.6980880", \
                        "0.1795080, 0.1866620, 0.2015170, 0.2303450, 0.2880530, 0.4144340, 0.7261170", \
                        "0.2472820, 0.2544790, 0.2693640, 0.2982760, 0.3561420, 0.4827330, 0.7933940", \
                        "0.3654220, 0.3742800, 0.3922360, 0.4254500, 0.4876300, 0.6166390, 0.9305460", \
                        "0.5417640, 0.5530550, 0.5759310, 0.6177070, 0.6903430, 0.8268470, 1.1429300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1008140, 0.1082700, 0.1244670, 0.1594670, 0.2414030, 0.4475990, 0.9829500", \
                        "0.1054990, 0.1129540, 0.1291590, 0.1641480, 0.2458600, 0.4515430, 0.9881500", \
                        "0.1148560, 0.1223140, 0.1385170, 0.1735490, 0.2556420, 0.4624180, 0.9988260", \
                        "0.1348840, 0.1423220, 0.1584800, 0.1934430, 0.2754590, 0.4816860, 1.0166900", \
                        "0.1723170, 0.1803250, 0.1973350, 0.2331490, 0.3155190, 0.5220300, 1.0564400", \
                        "0.2254210, 0.2349970, 0.2544750, 0.2928370, 0.3766650, 0.5838110, 1.1190200", \
                        "0.2808380, 0.2931170, 0.3181310, 0.3637220, 0.4518090, 0.6592770, 1.1954400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0261076, 0.0309985, 0.0417928, 0.0658186, 0.1239260, 0.2723890, 0.6766950", \
                        "0.0261133, 0.0310156, 0.0417980, 0.0658776, 0.1240070, 0.2723730, 0.6760330", \
                        "0.0261202, 0.0310252, 0.0418282, 0.0658544, 0.1240160, 0.2721170, 0.6758710", \
                        "0.0261269, 0.0310436, 0.0418668, 0.0658576, 0.1240860, 0.2722340, 0.6770480", \
                        "0.0271715, 0.0319474, 0.0425882, 0.0664424, 0.1242180, 0.2725510, 0.6769210", \
                        "0.0370712, 0.0422699, 0.0533580, 0.0767254, 0.1318280, 0.2755040, 0.6774100", \
                        "0.0534778, 0.0597050, 0.0727116, 0.0982582, 0.1519540, 0.2879690, 0.6806740");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0280031, 0.0345712, 0.0506760, 0.0923894, 0.2055080, 0.5066980, 1.2993600", \
                        "0.0279970, 0.0345871, 0.0506787, 0.0923672, 0.2055090, 0.5067030, 1.2988300", \
                        "0.0279900, 0.0345743, 0.0506719, 0.0924115, 0.2054360, 0.5068260, 1.2991300", \
                        "0.0280979, 0.0346668, 0.0507822, 0.0924826, 0.2055400, 0.5069480, 1.2991100", \
                        "0.0312680, 0.0378830, 0.0537144, 0.0946078, 0.2062520, 0.5067800, 1.2992500", \
                        "0.0393405, 0.0462939, 0.0618527, 0.1007050, 0.2094620, 0.5079450, 1.2996400", \
                        "0.0531373, 0.0621306, 0.0799684, 0.1168350, 0.2175140, 0.5100980, 1.3005400");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0133818, 0.0120740, 0.0087792, 0.0001465, -0.0227905, -0.0831111, -0.2412094", \
                        "0.0132812, 0.0120162, 0.0087251, 0.0000769, -0.0227856, -0.0831588, -0.2402212", \
                        "0.0131974, 0.0119221, 0.0086283, -0.0000207, -0.0228991, -0.0829311, -0.2399080", \
                        "0.0131305, 0.0118489, 0.0085419, -0.0001163, -0.0229860, -0.0830976, -0.2404129", \
                        "0.0131801, 0.0118753, 0.0085364, -0.0001570, -0.0230079, -0.0829608, -0.2404030", \
                        "0.0135838, 0.0122180, 0.0088033, 0.0000381, -0.0228581, -0.0828465, -0.2408170", \
                        "0.0147354, 0.0132695, 0.0096990, 0.0007861, -0.0221848, -0.0822093, -0.2399863");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0104244, 0.0117756, 0.0153103, 0.0244496, 0.0479163, 0.1085859, 0.2656512", \
                        "0.0103834, 0.0117372, 0.0152738, 0.0243833, 0.0477824, 0.1084761, 0.2655909", \
                        "0.0103206, 0.0116705, 0.0152017, 0.0243024, 0.0476905, 0.1083618, 0.2656584", \
                        "0.0102098, 0.0115499, 0.0150670, 0.0241425, 0.0475100, 0.1080576, 0.2653839", \
                        "0.0101797, 0.0115041, 0.0149802, 0.0240080, 0.0473295, 0.1078596, 0.2652030", \
                        "0.0104461, 0.0117424, 0.0151717, 0.0241304, 0.0474025, 0.1079019, 0.2654883", \
                        "0.0114277, 0.0126765, 0.0160384, 0.0249032, 0.0480818, 0.1084779, 0.2660877");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1181510, 0.1250930, 0.1395680, 0.1676850, 0.2239830, 0.3505580, 0.6644620", \
                        "0.1228140, 0.1297760, 0.1442680, 0.1724380, 0.2289500, 0.3539720, 0.6682580", \
                        "0.1342530, 0.1412000, 0.1556810, 0.1838870, 0.2406300, 0.3655800, 0.6789540", \
                        "0.1626870, 0.1696140, 0.1840440, 0.2122280, 0.2691390, 0.3952400, 0.7065660", \
                        "0.2278720, 0.2351510, 0.2500600, 0.2786750, 0.3359670, 0.4623370, 0.7741000", \
                        "0.3334760, 0.3425020, 0.3608600, 0.3946850, 0.4575200, 0.5872020, 0.9006450", \
                        "0.4902580, 0.5016580, 0.5249660, 0.5678680, 0.6422930, 0.7802840, 1.0963300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0936252, 0.1010760, 0.1172550, 0.1522070, 0.2340280, 0.4403880, 0.9762260", \
                        "0.0978990, 0.1053540, 0.1215490, 0.1565330, 0.2383720, 0.4445780, 0.9806360", \
                        "0.1080870, 0.1155430, 0.1317370, 0.1667350, 0.2486530, 0.4547480, 0.9901430", \
                        "0.1323500, 0.1397700, 0.1558880, 0.1907690, 0.2726960, 0.4785590, 1.0120100", \
                        "0.1758770, 0.1840680, 0.2012200, 0.2371260, 0.3194470, 0.5259200, 1.0604600", \
                        "0.2299940, 0.2403150, 0.2608130, 0.2995890, 0.3832610, 0.5907380, 1.1271100", \
                        "0.2845630, 0.2976480, 0.3242960, 0.3718870, 0.4601130, 0.6670940, 1.2034500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0246602, 0.0295410, 0.0402901, 0.0643163, 0.1227840, 0.2713290, 0.6757090", \
                        "0.0246565, 0.0295393, 0.0403004, 0.0643255, 0.1225710, 0.2713450, 0.6764180", \
                        "0.0246637, 0.0295442, 0.0403275, 0.0643426, 0.1227810, 0.2716840, 0.6763210", \
                        "0.0247004, 0.0296097, 0.0404183, 0.0644435, 0.1227670, 0.2715000, 0.6763030", \
                        "0.0273699, 0.0321116, 0.0425162, 0.0657236, 0.1234650, 0.2720120, 0.6765050", \
                        "0.0377353, 0.0431420, 0.0545270, 0.0780589, 0.1333420, 0.2762540, 0.6770380", \
                        "0.0540210, 0.0606659, 0.0744805, 0.1011620, 0.1553390, 0.2896460, 0.6818450");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0280020, 0.0345813, 0.0506830, 0.0923843, 0.2055130, 0.5068890, 1.2992600", \
                        "0.0279941, 0.0345762, 0.0506868, 0.0924118, 0.2054450, 0.5068740, 1.2991300", \
                        "0.0279942, 0.0345752, 0.0507059, 0.0923677, 0.2055190, 0.5068120, 1.2994500", \
                        "0.0281297, 0.0347406, 0.0508471, 0.0924964, 0.2055250, 0.5069540, 1.2992400", \
                        "0.0332774, 0.0395669, 0.0549136, 0.0952694, 0.2064790, 0.5068370, 1.2993200", \
                        "0.0438885, 0.0508483, 0.0656528, 0.1025980, 0.2102160, 0.5085650, 1.2995400", \
                        "0.0591064, 0.0686342, 0.0868516, 0.1220530, 0.2193030, 0.5103970, 1.3011600");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.1767070;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0184610, 0.0168200, 0.0131753, 0.0037239, -0.0213371, -0.0881185, -0.2664929", \
                        "0.0181015, 0.0167120, 0.0130825, 0.0037667, -0.0211703, -0.0883347, -0.2666574", \
                        "0.0179788, 0.0165516, 0.0129203, 0.0035583, -0.0213800, -0.0883629, -0.2668630", \
                        "0.0178220, 0.0163713, 0.0127437, 0.0033561, -0.0215837, -0.0884274, -0.2669929", \
                        "0.0177367, 0.0162678, 0.0126240, 0.0032220, -0.0217571, -0.0885861, -0.2671641", \
                        "0.0180385, 0.0165066, 0.0127862, 0.0032942, -0.0217526, -0.0885921, -0.2668541", \
                        "0.0193500, 0.0177261, 0.0138275, 0.0041631, -0.0210250, -0.0879489, -0.2662522");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0093917, 0.0107256, 0.0144305, 0.0242482, 0.0500320, 0.1176136, 0.2962957", \
                        "0.0092581, 0.0106543, 0.0143500, 0.0241224, 0.0497478, 0.1174444, 0.2960851", \
                        "0.0091806, 0.0105694, 0.0142562, 0.0239976, 0.0495186, 0.1173886, 0.2959591", \
                        "0.0090783, 0.0104526, 0.0141268, 0.0238408, 0.0494045, 0.1170088, 0.2954749", \
                        "0.0090110, 0.0103599, 0.0139839, 0.0236320, 0.0491655, 0.1166614, 0.2949691", \
                        "0.0092017, 0.0105070, 0.0140626, 0.0236070, 0.0490537, 0.1165372, 0.2953507", \
                        "0.0102276, 0.0114830, 0.0149419, 0.0243396, 0.0496131, 0.1170016, 0.2962309");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2492270, 0.2578690, 0.2770420, 0.3138200, 0.3829290, 0.5314870, 0.8904340", \
                        "0.2518810, 0.2611190, 0.2803520, 0.3173810, 0.3872340, 0.5330260, 0.8936380", \
                        "0.2607170, 0.2699360, 0.2891640, 0.3261750, 0.3964160, 0.5424760, 0.9018470", \
                        "0.2815010, 0.2906670, 0.3099130, 0.3468470, 0.4172720, 0.5647640, 0.9204360", \
                        "0.3301980, 0.3392790, 0.3584760, 0.3953860, 0.4657740, 0.6134900, 0.9740000", \
                        "0.4306770, 0.4402760, 0.4606230, 0.4993320, 0.5717500, 0.7206160, 1.0805800", \
                        "0.6015490, 0.6126230, 0.6356450, 0.6790840, 0.7577500, 0.9125680, 1.2757100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0998074, 0.1069510, 0.1229080, 0.1587290, 0.2463140, 0.4752910, 1.0829700", \
                        "0.1050510, 0.1122010, 0.1281740, 0.1640160, 0.2512880, 0.4799790, 1.0880700", \
                        "0.1160040, 0.1231580, 0.1391420, 0.1750250, 0.2626100, 0.4922690, 1.0990100", \
                        "0.1372280, 0.1443540, 0.1602820, 0.1960850, 0.2837630, 0.5129570, 1.1179300", \
                        "0.1755190, 0.1831330, 0.1997850, 0.2362830, 0.3241220, 0.5534930, 1.1597300", \
                        "0.2293230, 0.2383970, 0.2572660, 0.2958130, 0.3844990, 0.6142830, 1.2218900", \
                        "0.2829640, 0.2947140, 0.3188940, 0.3638220, 0.4552520, 0.6846610, 1.2938800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0377744, 0.0436043, 0.0565021, 0.0839814, 0.1465290, 0.3094110, 0.7643320", \
                        "0.0377724, 0.0436015, 0.0565131, 0.0839758, 0.1465180, 0.3093220, 0.7648630", \
                        "0.0377803, 0.0436056, 0.0565213, 0.0839538, 0.1466390, 0.3094230, 0.7648480", \
                        "0.0377787, 0.0436005, 0.0565295, 0.0840054, 0.1466300, 0.3095070, 0.7648780", \
                        "0.0377935, 0.0436257, 0.0565547, 0.0840779, 0.1467000, 0.3097480, 0.7647540", \
                        "0.0423263, 0.0482315, 0.0613520, 0.0888711, 0.1507380, 0.3114370, 0.7654650", \
                        "0.0527562, 0.0589859, 0.0728991, 0.1017570, 0.1637570, 0.3222230, 0.7706700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0260735, 0.0326700, 0.0493204, 0.0939338, 0.2182980, 0.5560180, 1.4563900", \
                        "0.0261064, 0.0326846, 0.0493507, 0.0939659, 0.2182440, 0.5560650, 1.4566100", \
                        "0.0261229, 0.0326933, 0.0493491, 0.0939469, 0.2183030, 0.5561420, 1.4568500", \
                        "0.0261340, 0.0327148, 0.0493884, 0.0939970, 0.2181950, 0.5561570, 1.4567400", \
                        "0.0288386, 0.0354222, 0.0518197, 0.0956372, 0.2186870, 0.5560120, 1.4565000", \
                        "0.0361797, 0.0429927, 0.0588710, 0.1004310, 0.2208540, 0.5568080, 1.4567900", \
                        "0.0492737, 0.0578628, 0.0755731, 0.1140800, 0.2263080, 0.5581610, 1.4580600");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0085405, 0.0072666, 0.0038357, -0.0053985, -0.0303047, -0.0971322, -0.2758855", \
                        "0.0085106, 0.0072166, 0.0037799, -0.0054812, -0.0304572, -0.0972645, -0.2760565", \
                        "0.0084361, 0.0071405, 0.0036997, -0.0055611, -0.0305769, -0.0973437, -0.2761564", \
                        "0.0083089, 0.0070069, 0.0035563, -0.0057187, -0.0307307, -0.0975678, -0.2763607", \
                        "0.0082073, 0.0068948, 0.0034183, -0.0058948, -0.0309347, -0.0979305, -0.2765677", \
                        "0.0083064, 0.0069705, 0.0034497, -0.0059229, -0.0309991, -0.0979800, -0.2764957", \
                        "0.0089519, 0.0075796, 0.0039906, -0.0054643, -0.0306174, -0.0976515, -0.2757892");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0160685, 0.0173725, 0.0210168, 0.0307851, 0.0562534, 0.1234503, 0.3014073", \
                        "0.0159558, 0.0173300, 0.0209957, 0.0307305, 0.0562773, 0.1234116, 0.3012291", \
                        "0.0159008, 0.0172677, 0.0209329, 0.0306626, 0.0561930, 0.1235466, 0.3012957", \
                        "0.0158289, 0.0171888, 0.0208520, 0.0305670, 0.0560942, 0.1235655, 0.3021174", \
                        "0.0157985, 0.0171419, 0.0207778, 0.0304618, 0.0559937, 0.1234413, 0.3020589", \
                        "0.0161327, 0.0174183, 0.0209790, 0.0305817, 0.0560763, 0.1233927, 0.3016485", \
                        "0.0172825, 0.0184775, 0.0218817, 0.0313338, 0.0567340, 0.1241064, 0.3022875");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1928250, 0.1987970, 0.2112980, 0.2369610, 0.2926650, 0.4277710, 0.7833230", \
                        "0.1975060, 0.2034760, 0.2159840, 0.2416300, 0.2971590, 0.4317860, 0.7908100", \
                        "0.2067590, 0.2127300, 0.2252350, 0.2509470, 0.3068130, 0.4425270, 0.8014820", \
                        "0.2261480, 0.2321110, 0.2446120, 0.2703220, 0.3261890, 0.4613880, 0.8159720", \
                        "0.2659900, 0.2719130, 0.2843450, 0.3100220, 0.3658570, 0.5009950, 0.8559800", \
                        "0.3287010, 0.3344360, 0.3465580, 0.3719310, 0.4275440, 0.5624800, 0.9193730", \
                        "0.4059600, 0.4113990, 0.4229170, 0.4478160, 0.5033260, 0.6382500, 0.9957170");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2245230, 0.2311950, 0.2459040, 0.2794480, 0.3649110, 0.5946380, 1.2080000", \
                        "0.2293510, 0.2360600, 0.2507990, 0.2844600, 0.3702800, 0.5981390, 1.2137000", \
                        "0.2412490, 0.2479490, 0.2626930, 0.2963920, 0.3825090, 0.6099360, 1.2237200", \
                        "0.2699790, 0.2766790, 0.2914280, 0.3251590, 0.4113830, 0.6399050, 1.2483900", \
                        "0.3374300, 0.3441270, 0.3588660, 0.3925990, 0.4788530, 0.7075810, 1.3126000", \
                        "0.4664930, 0.4729950, 0.4872360, 0.5202300, 0.6059380, 0.8346710, 1.4404300", \
                        "0.6639740, 0.6704910, 0.6841660, 0.7159150, 0.8005250, 1.0279500, 1.6373200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0223325, 0.0269545, 0.0373716, 0.0611163, 0.1219200, 0.2917180, 0.7568090", \
                        "0.0223315, 0.0269594, 0.0373910, 0.0610861, 0.1221010, 0.2918580, 0.7570070", \
                        "0.0223282, 0.0269473, 0.0373921, 0.0611108, 0.1221330, 0.2919210, 0.7569340", \
                        "0.0223408, 0.0269682, 0.0374153, 0.0611623, 0.1221150, 0.2916340, 0.7570060", \
                        "0.0225200, 0.0271721, 0.0375560, 0.0612936, 0.1220810, 0.2919760, 0.7570780", \
                        "0.0230490, 0.0276987, 0.0380578, 0.0616288, 0.1222490, 0.2917500, 0.7567580", \
                        "0.0248055, 0.0293853, 0.0397727, 0.0630960, 0.1233530, 0.2921270, 0.7564190");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0274691, 0.0339707, 0.0504875, 0.0946064, 0.2182800, 0.5558800, 1.4565400", \
                        "0.0274765, 0.0339730, 0.0504921, 0.0946112, 0.2183020, 0.5558770, 1.4561500", \
                        "0.0274700, 0.0339676, 0.0504876, 0.0946039, 0.2182690, 0.5558860, 1.4559900", \
                        "0.0274690, 0.0339758, 0.0504918, 0.0945827, 0.2182190, 0.5558500, 1.4565500", \
                        "0.0275698, 0.0340574, 0.0505812, 0.0946239, 0.2182380, 0.5559300, 1.4565300", \
                        "0.0287832, 0.0351819, 0.0513601, 0.0950019, 0.2184290, 0.5559630, 1.4563400", \
                        "0.0323812, 0.0386622, 0.0541481, 0.0965714, 0.2188390, 0.5556790, 1.4561100");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0177358, 0.0161191, 0.0124186, 0.0030926, -0.0218921, -0.0889200, -0.2672912", \
                        "0.0174202, 0.0160262, 0.0123754, 0.0030717, -0.0218755, -0.0888120, -0.2674206", \
                        "0.0173056, 0.0158772, 0.0122488, 0.0028854, -0.0220625, -0.0889262, -0.2675167", \
                        "0.0171862, 0.0157341, 0.0121054, 0.0027181, -0.0222526, -0.0891054, -0.2675061", \
                        "0.0171927, 0.0157248, 0.0120861, 0.0026764, -0.0223113, -0.0891591, -0.2676325", \
                        "0.0177986, 0.0162552, 0.0125146, 0.0029808, -0.0220940, -0.0889386, -0.2672815", \
                        "0.0198119, 0.0181146, 0.0140969, 0.0043121, -0.0209609, -0.0879005, -0.2662069");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0094026, 0.0107462, 0.0144658, 0.0243074, 0.0501209, 0.1177882, 0.2962147", \
                        "0.0093132, 0.0107186, 0.0144359, 0.0242253, 0.0498615, 0.1176784, 0.2961589", \
                        "0.0092454, 0.0106444, 0.0143497, 0.0241173, 0.0496594, 0.1175146, 0.2961895", \
                        "0.0091037, 0.0104840, 0.0141733, 0.0239064, 0.0494621, 0.1170520, 0.2955019", \
                        "0.0089810, 0.0103339, 0.0139697, 0.0236349, 0.0491887, 0.1165426, 0.2949493", \
                        "0.0091476, 0.0104524, 0.0140170, 0.0235728, 0.0490436, 0.1164922, 0.2947261", \
                        "0.0102070, 0.0114526, 0.0149138, 0.0243191, 0.0496119, 0.1169890, 0.2961913");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2290400, 0.2381870, 0.2573840, 0.2941130, 0.3630030, 0.5109390, 0.8697330", \
                        "0.2316970, 0.2408660, 0.2600860, 0.2969700, 0.3665100, 0.5118560, 0.8720000", \
                        "0.2402030, 0.2493650, 0.2685830, 0.3055060, 0.3753930, 0.5214240, 0.8791760", \
                        "0.2640970, 0.2732600, 0.2924720, 0.3293770, 0.3993600, 0.5458260, 0.9024820", \
                        "0.3250070, 0.3341690, 0.3533570, 0.3902190, 0.4602180, 0.6071180, 0.9660960", \
                        "0.4584960, 0.4682610, 0.4884760, 0.5268170, 0.5983420, 0.7459820, 1.1043900", \
                        "0.6659480, 0.6778710, 0.7022920, 0.7469920, 0.8253860, 0.9787580, 1.3415400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0937369, 0.1008190, 0.1166940, 0.1524390, 0.2399250, 0.4685270, 1.0765500", \
                        "0.0992518, 0.1063410, 0.1222360, 0.1579680, 0.2450000, 0.4733680, 1.0812900", \
                        "0.1098930, 0.1169910, 0.1329030, 0.1687070, 0.2562350, 0.4855650, 1.0924700", \
                        "0.1295550, 0.1366380, 0.1525070, 0.1882610, 0.2757830, 0.5045390, 1.1098100", \
                        "0.1639130, 0.1715700, 0.1883010, 0.2248720, 0.3127140, 0.5418220, 1.1487600", \
                        "0.2102600, 0.2195820, 0.2388980, 0.2778900, 0.3667340, 0.5964200, 1.2041600", \
                        "0.2504830, 0.2626600, 0.2878520, 0.3343840, 0.4268130, 0.6561570, 1.2640500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0377788, 0.0436031, 0.0565017, 0.0839922, 0.1465160, 0.3096730, 0.7648780", \
                        "0.0377726, 0.0436018, 0.0565197, 0.0839843, 0.1465720, 0.3096070, 0.7644760", \
                        "0.0377773, 0.0436052, 0.0565215, 0.0839865, 0.1466340, 0.3096740, 0.7639380", \
                        "0.0377831, 0.0436105, 0.0565101, 0.0839920, 0.1465120, 0.3092830, 0.7646110", \
                        "0.0377882, 0.0436151, 0.0565765, 0.0840811, 0.1466750, 0.3096370, 0.7644920", \
                        "0.0435300, 0.0491691, 0.0617084, 0.0887055, 0.1498730, 0.3106810, 0.7650690", \
                        "0.0606645, 0.0667588, 0.0798206, 0.1062110, 0.1647670, 0.3214310, 0.7696280");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0255702, 0.0321716, 0.0488805, 0.0935873, 0.2178930, 0.5557400, 1.4559200", \
                        "0.0256223, 0.0322102, 0.0488899, 0.0936073, 0.2179470, 0.5557200, 1.4563300", \
                        "0.0256761, 0.0322584, 0.0489629, 0.0936580, 0.2179350, 0.5556250, 1.4565600", \
                        "0.0258164, 0.0323931, 0.0490722, 0.0937081, 0.2179850, 0.5558340, 1.4565200", \
                        "0.0288816, 0.0354859, 0.0518765, 0.0956628, 0.2185650, 0.5558880, 1.4563800", \
                        "0.0369822, 0.0440021, 0.0599398, 0.1011800, 0.2209580, 0.5567300, 1.4560600", \
                        "0.0510841, 0.0601466, 0.0784534, 0.1171220, 0.2276600, 0.5580520, 1.4574200");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0088044, 0.0075090, 0.0040724, -0.0051530, -0.0300694, -0.0968802, -0.2757334", \
                        "0.0087634, 0.0074706, 0.0040359, -0.0052194, -0.0302033, -0.0969900, -0.2757937", \
                        "0.0087006, 0.0074039, 0.0039638, -0.0053002, -0.0302952, -0.0971043, -0.2757262", \
                        "0.0085898, 0.0072833, 0.0038291, -0.0054601, -0.0304757, -0.0974085, -0.2760007", \
                        "0.0085597, 0.0072375, 0.0037423, -0.0055947, -0.0306562, -0.0976065, -0.2761816", \
                        "0.0088261, 0.0074758, 0.0039338, -0.0054723, -0.0305832, -0.0975642, -0.2758963", \
                        "0.0098077, 0.0084099, 0.0048005, -0.0046994, -0.0299039, -0.0969882, -0.2752969");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0150018, 0.0163406, 0.0200171, 0.0297491, 0.0551952, 0.1223550, 0.3001752", \
                        "0.0149012, 0.0162828, 0.0199630, 0.0296795, 0.0552001, 0.1223073, 0.3011634", \
                        "0.0148174, 0.0161887, 0.0198662, 0.0295819, 0.0550866, 0.1225350, 0.3014766", \
                        "0.0147505, 0.0161155, 0.0197798, 0.0294863, 0.0549996, 0.1223685, 0.3009717", \
                        "0.0148001, 0.0161419, 0.0197743, 0.0294456, 0.0549778, 0.1225053, 0.3009816", \
                        "0.0152038, 0.0164846, 0.0200412, 0.0296407, 0.0551276, 0.1226196, 0.3005676", \
                        "0.0163554, 0.0175361, 0.0209369, 0.0303887, 0.0558009, 0.1232568, 0.3013983");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1851820, 0.1911310, 0.2035750, 0.2291390, 0.2847390, 0.4198880, 0.7773860", \
                        "0.1894720, 0.1954210, 0.2078880, 0.2334950, 0.2890510, 0.4239840, 0.7826730", \
                        "0.1995610, 0.2055100, 0.2179770, 0.2436180, 0.2992810, 0.4340960, 0.7895840", \
                        "0.2230980, 0.2290430, 0.2415100, 0.2671750, 0.3229210, 0.4577100, 0.8106110", \
                        "0.2700090, 0.2758280, 0.2881310, 0.3136980, 0.3694460, 0.5046940, 0.8594930", \
                        "0.3367410, 0.3421470, 0.3537820, 0.3787290, 0.4340540, 0.5687870, 0.9279430", \
                        "0.4170110, 0.4221000, 0.4326970, 0.4566890, 0.5116300, 0.6461640, 1.0037800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2101890, 0.2169390, 0.2317710, 0.2654090, 0.3510610, 0.5805110, 1.1960400", \
                        "0.2149350, 0.2217230, 0.2365770, 0.2702540, 0.3561100, 0.5838630, 1.1963900", \
                        "0.2265960, 0.2333680, 0.2482210, 0.2819200, 0.3680220, 0.5958170, 1.2042300", \
                        "0.2555560, 0.2623340, 0.2772000, 0.3109100, 0.3971260, 0.6259460, 1.2349100", \
                        "0.3227880, 0.3295390, 0.3443650, 0.3780100, 0.4641680, 0.6929890, 1.3016700", \
                        "0.4423900, 0.4488690, 0.4630200, 0.4956750, 0.5812920, 0.8103030, 1.4204100", \
                        "0.6216100, 0.6280860, 0.6415600, 0.6727070, 0.7568740, 0.9847390, 1.5911400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0222738, 0.0268904, 0.0373089, 0.0609910, 0.1220340, 0.2915810, 0.7573210", \
                        "0.0222760, 0.0268951, 0.0372857, 0.0610176, 0.1221250, 0.2916400, 0.7570540", \
                        "0.0222759, 0.0268990, 0.0373096, 0.0610348, 0.1218930, 0.2918210, 0.7562830", \
                        "0.0223042, 0.0269374, 0.0373440, 0.0609936, 0.1219750, 0.2918250, 0.7568260", \
                        "0.0225508, 0.0271651, 0.0375348, 0.0612192, 0.1221720, 0.2920280, 0.7570540", \
                        "0.0230592, 0.0276724, 0.0380871, 0.0615817, 0.1220270, 0.2915060, 0.7571620", \
                        "0.0251232, 0.0297055, 0.0400622, 0.0631964, 0.1232350, 0.2915750, 0.7560990");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0278504, 0.0343267, 0.0507977, 0.0949053, 0.2185000, 0.5561050, 1.4565600", \
                        "0.0278348, 0.0343151, 0.0508039, 0.0948989, 0.2185900, 0.5561160, 1.4569200", \
                        "0.0278412, 0.0343120, 0.0507856, 0.0948852, 0.2185340, 0.5560290, 1.4567300", \
                        "0.0278232, 0.0342944, 0.0507808, 0.0948894, 0.2185760, 0.5561640, 1.4567700", \
                        "0.0278861, 0.0343561, 0.0508211, 0.0949215, 0.2185640, 0.5560000, 1.4567800", \
                        "0.0288782, 0.0352333, 0.0514856, 0.0952647, 0.2189900, 0.5565970, 1.4565800", \
                        "0.0322655, 0.0385391, 0.0540808, 0.0966078, 0.2190840, 0.5566270, 1.4574400");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
