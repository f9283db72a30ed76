/* anvil_sc_hd anvil_sc_hd__hah_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 716a714b12c41342 */
library ("anvil_sc_hd__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        process : 1.0000000000;
        temperature : -40;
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
    nom_temperature : -40;
    nom_voltage : 1.95;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    cell ("anvil_sc_hd__hah_1") {
        area : 47.5456;
        leakage_power () {
            value : 0.2154165;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.2270853;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.1928527;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.2214244;
            when : "A&B";
        }
        cell_leakage_power : 0.2141947;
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
            capacitance : 0.0032271;
            direction : "input";
            fall_capacitance : 0.0032254;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032289;
        }
        pin ("B") {
            capacitance : 0.0039838;
            direction : "input";
            fall_capacitance : 0.0040118;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039558;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.2069190;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0718874, 0.0699570, 0.0651122, 0.0526523, 0.0192949, -0.0717828, -0.3219470", \
                        "0.0717896, 0.0699355, 0.0651379, 0.0526694, 0.0194217, -0.0718101, -0.3204465", \
                        "0.0717909, 0.0699098, 0.0651039, 0.0526491, 0.0193349, -0.0717429, -0.3209515", \
                        "0.0718370, 0.0699510, 0.0651378, 0.0526922, 0.0193915, -0.0719681, -0.3206931", \
                        "0.0727295, 0.0708027, 0.0659157, 0.0533918, 0.0200067, -0.0711306, -0.3202983", \
                        "0.0771635, 0.0751013, 0.0698895, 0.0568611, 0.0231199, -0.0684054, -0.3189489", \
                        "0.0876528, 0.0854370, 0.0798398, 0.0659193, 0.0312894, -0.0603705, -0.3099798");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0654355, 0.0668501, 0.0710717, 0.0832798, 0.1170409, 0.2090585, 0.4577878", \
                        "0.0653269, 0.0667776, 0.0709989, 0.0831593, 0.1168459, 0.2088070, 0.4573803", \
                        "0.0652577, 0.0666887, 0.0709075, 0.0830626, 0.1166997, 0.2086393, 0.4578668", \
                        "0.0652497, 0.0666796, 0.0708883, 0.0830258, 0.1166880, 0.2080933, 0.4585971", \
                        "0.0658629, 0.0672712, 0.0714422, 0.0835057, 0.1170068, 0.2085915, 0.4557725", \
                        "0.0679746, 0.0693345, 0.0734095, 0.0853183, 0.1186185, 0.2101339, 0.4619560", \
                        "0.0735897, 0.0748519, 0.0787503, 0.0904070, 0.1233853, 0.2146930, 0.4646012");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1085100, 0.1163840, 0.1333350, 0.1671580, 0.2366540, 0.3808470, 0.7105690", \
                        "0.1131020, 0.1210850, 0.1380770, 0.1720420, 0.2412570, 0.3855180, 0.7157380", \
                        "0.1245730, 0.1325140, 0.1494920, 0.1834860, 0.2530340, 0.3969510, 0.7251230", \
                        "0.1528590, 0.1607560, 0.1776460, 0.2115490, 0.2811800, 0.4255500, 0.7530810", \
                        "0.2199090, 0.2282050, 0.2455320, 0.2795330, 0.3489890, 0.4929440, 0.8184670", \
                        "0.3367110, 0.3474180, 0.3698700, 0.4121100, 0.4893650, 0.6357870, 0.9629810", \
                        "0.5318900, 0.5457370, 0.5753360, 0.6314260, 0.7293160, 0.8918870, 1.2203100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1050130, 0.1133350, 0.1322390, 0.1751380, 0.2837050, 0.5656150, 1.2848600", \
                        "0.1086500, 0.1169770, 0.1358980, 0.1788570, 0.2877020, 0.5697010, 1.2894400", \
                        "0.1164210, 0.1247490, 0.1436700, 0.1866660, 0.2954860, 0.5797920, 1.2993000", \
                        "0.1345690, 0.1428810, 0.1617650, 0.2046820, 0.3135100, 0.5953990, 1.3176200", \
                        "0.1711430, 0.1797830, 0.1992270, 0.2425570, 0.3511170, 0.6331360, 1.3487000", \
                        "0.2254690, 0.2350300, 0.2564570, 0.3020200, 0.4117120, 0.6937220, 1.4137400", \
                        "0.2963030, 0.3071710, 0.3321050, 0.3838260, 0.4973390, 0.7816490, 1.4997800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0257657, 0.0312983, 0.0435137, 0.0713028, 0.1381300, 0.2778580, 0.6804140", \
                        "0.0257518, 0.0312967, 0.0435146, 0.0712867, 0.1380600, 0.2774340, 0.6804260", \
                        "0.0257408, 0.0312769, 0.0434893, 0.0712427, 0.1380560, 0.2771270, 0.6787080", \
                        "0.0256237, 0.0311613, 0.0433977, 0.0711651, 0.1378500, 0.2774160, 0.6791770", \
                        "0.0291998, 0.0344417, 0.0457669, 0.0722072, 0.1380080, 0.2772150, 0.6802940", \
                        "0.0442278, 0.0508724, 0.0645157, 0.0910268, 0.1501400, 0.2799310, 0.6797800", \
                        "0.0707360, 0.0793544, 0.0972285, 0.1295560, 0.1896180, 0.3006020, 0.6832380");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0271045, 0.0353844, 0.0552814, 0.1082270, 0.2594920, 0.6486630, 1.6923100", \
                        "0.0271016, 0.0353677, 0.0552606, 0.1081900, 0.2595140, 0.6484210, 1.6926300", \
                        "0.0271008, 0.0353847, 0.0552695, 0.1082340, 0.2595920, 0.6486450, 1.6928200", \
                        "0.0270786, 0.0353700, 0.0552692, 0.1082180, 0.2595640, 0.6484510, 1.6929800", \
                        "0.0289970, 0.0374930, 0.0574711, 0.1097410, 0.2599430, 0.6483710, 1.6926500", \
                        "0.0346323, 0.0438105, 0.0645491, 0.1158070, 0.2633940, 0.6497720, 1.6929900", \
                        "0.0450630, 0.0553178, 0.0788398, 0.1307820, 0.2733590, 0.6550640, 1.6934400");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0723543, 0.0704619, 0.0656774, 0.0531644, 0.0196313, -0.0712680, -0.3207945", \
                        "0.0722258, 0.0703703, 0.0655799, 0.0531780, 0.0198702, -0.0714367, -0.3204825", \
                        "0.0721392, 0.0702691, 0.0654703, 0.0530371, 0.0197171, -0.0708634, -0.3203207", \
                        "0.0721960, 0.0703146, 0.0655198, 0.0530840, 0.0197668, -0.0712505, -0.3203733", \
                        "0.0732785, 0.0713399, 0.0664382, 0.0538975, 0.0205049, -0.0705933, -0.3200097", \
                        "0.0776577, 0.0755828, 0.0703552, 0.0572962, 0.0235430, -0.0679316, -0.3183327", \
                        "0.0878652, 0.0856349, 0.0800194, 0.0660821, 0.0314405, -0.0600585, -0.3098502");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0660073, 0.0674418, 0.0716427, 0.0838486, 0.1176026, 0.2094563, 0.4582159", \
                        "0.0659003, 0.0673416, 0.0715559, 0.0837246, 0.1173802, 0.2093198, 0.4579029", \
                        "0.0658024, 0.0672352, 0.0714497, 0.0835945, 0.1171755, 0.2092038, 0.4584908", \
                        "0.0658177, 0.0672475, 0.0714550, 0.0835878, 0.1171989, 0.2088625, 0.4590787", \
                        "0.0668597, 0.0682530, 0.0723932, 0.0844060, 0.1178590, 0.2093286, 0.4571911", \
                        "0.0696992, 0.0710277, 0.0750454, 0.0868735, 0.1201034, 0.2112650, 0.4625254", \
                        "0.0764683, 0.0776790, 0.0814869, 0.0930190, 0.1258481, 0.2168107, 0.4666740");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1029680, 0.1105840, 0.1270890, 0.1604980, 0.2296640, 0.3739280, 0.7026290", \
                        "0.1073170, 0.1149850, 0.1315200, 0.1650520, 0.2339920, 0.3785280, 0.7082020", \
                        "0.1183200, 0.1259660, 0.1424910, 0.1760220, 0.2452740, 0.3894460, 0.7178120", \
                        "0.1464590, 0.1540470, 0.1704500, 0.2038800, 0.2732100, 0.4177800, 0.7449530", \
                        "0.2121560, 0.2204040, 0.2377460, 0.2716530, 0.3409310, 0.4850130, 0.8099780", \
                        "0.3242780, 0.3349520, 0.3574290, 0.4000850, 0.4783760, 0.6255970, 0.9523100", \
                        "0.5132390, 0.5270740, 0.5567310, 0.6130690, 0.7121270, 0.8761330, 1.2046400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1036780, 0.1119990, 0.1308970, 0.1737930, 0.2825490, 0.5643380, 1.2835900", \
                        "0.1072630, 0.1155870, 0.1344990, 0.1774370, 0.2861430, 0.5677680, 1.2877200", \
                        "0.1161740, 0.1244990, 0.1434140, 0.1863840, 0.2951260, 0.5772860, 1.2970400", \
                        "0.1388660, 0.1471750, 0.1660400, 0.2089040, 0.3176360, 0.5992620, 1.3146900", \
                        "0.1856390, 0.1944170, 0.2140180, 0.2573800, 0.3655990, 0.6472250, 1.3609500", \
                        "0.2500400, 0.2600050, 0.2824000, 0.3287210, 0.4382300, 0.7200190, 1.4388700", \
                        "0.3378440, 0.3492140, 0.3752770, 0.4294730, 0.5435550, 0.8271240, 1.5459400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0241842, 0.0296574, 0.0419492, 0.0701142, 0.1376700, 0.2775560, 0.6799110", \
                        "0.0241859, 0.0296595, 0.0419644, 0.0701952, 0.1376450, 0.2767130, 0.6804760", \
                        "0.0241793, 0.0296539, 0.0419711, 0.0701750, 0.1376720, 0.2776110, 0.6787480", \
                        "0.0241041, 0.0295647, 0.0418957, 0.0700416, 0.1374370, 0.2774830, 0.6792300", \
                        "0.0289455, 0.0342508, 0.0456856, 0.0718581, 0.1375760, 0.2773600, 0.6804780", \
                        "0.0441823, 0.0509117, 0.0648221, 0.0921296, 0.1519280, 0.2814160, 0.6809360", \
                        "0.0710852, 0.0797080, 0.0977644, 0.1306940, 0.1920750, 0.3029560, 0.6838920");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0270974, 0.0353736, 0.0552630, 0.1082250, 0.2595250, 0.6486360, 1.6923800", \
                        "0.0270973, 0.0353730, 0.0552807, 0.1081950, 0.2595020, 0.6483410, 1.6926500", \
                        "0.0270962, 0.0353784, 0.0552510, 0.1082270, 0.2595960, 0.6486740, 1.6928000", \
                        "0.0270444, 0.0353489, 0.0552402, 0.1081850, 0.2595870, 0.6484480, 1.6929900", \
                        "0.0303681, 0.0388158, 0.0586460, 0.1103650, 0.2600580, 0.6487340, 1.6929000", \
                        "0.0380862, 0.0474700, 0.0683645, 0.1184900, 0.2646030, 0.6503030, 1.6920700", \
                        "0.0507611, 0.0609968, 0.0853216, 0.1373810, 0.2764070, 0.6558890, 1.6945800");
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
            max_capacitance : 0.2353000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0750374, 0.0724686, 0.0661685, 0.0507329, 0.0128506, -0.0909347, -0.3775114", \
                        "0.0749336, 0.0724351, 0.0660882, 0.0507185, 0.0125650, -0.0911888, -0.3780069", \
                        "0.0748915, 0.0723830, 0.0660593, 0.0506485, 0.0124959, -0.0909374, -0.3784626", \
                        "0.0748504, 0.0723528, 0.0660383, 0.0506249, 0.0124092, -0.0907561, -0.3791291", \
                        "0.0751130, 0.0726275, 0.0663220, 0.0509140, 0.0127477, -0.0901699, -0.3760583", \
                        "0.0788933, 0.0763089, 0.0698072, 0.0540892, 0.0156818, -0.0878094, -0.3747678", \
                        "0.0914985, 0.0887018, 0.0817120, 0.0649570, 0.0252692, -0.0786164, -0.3688515");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0745290, 0.0758212, 0.0803992, 0.0937630, 0.1308791, 0.2355709, 0.5216338", \
                        "0.0740062, 0.0757762, 0.0804334, 0.0937041, 0.1312449, 0.2355085, 0.5214076", \
                        "0.0740879, 0.0757477, 0.0804008, 0.0936836, 0.1310899, 0.2350795, 0.5223904", \
                        "0.0742205, 0.0758208, 0.0804616, 0.0936918, 0.1310573, 0.2341338, 0.5225990", \
                        "0.0753667, 0.0769056, 0.0814479, 0.0945086, 0.1316160, 0.2347929, 0.5178176", \
                        "0.0787552, 0.0802013, 0.0845863, 0.0973722, 0.1340498, 0.2371329, 0.5272907", \
                        "0.0874376, 0.0887517, 0.0929169, 0.1053391, 0.1414186, 0.2439735, 0.5291101");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2195310, 0.2308380, 0.2580430, 0.3128100, 0.4178090, 0.6053800, 0.9845830", \
                        "0.2227830, 0.2359220, 0.2634950, 0.3185430, 0.4245310, 0.6098680, 0.9860930", \
                        "0.2335260, 0.2462690, 0.2738790, 0.3289930, 0.4351510, 0.6204240, 0.9980080", \
                        "0.2557400, 0.2683330, 0.2959410, 0.3510610, 0.4568380, 0.6422460, 1.0212000", \
                        "0.3089280, 0.3214350, 0.3488540, 0.4036440, 0.5087660, 0.6940580, 1.0769900", \
                        "0.4320940, 0.4453410, 0.4741010, 0.5303950, 0.6355800, 0.8201000, 1.1992300", \
                        "0.6668810, 0.6822180, 0.7156180, 0.7803860, 0.8968390, 1.0891600, 1.4685500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0929511, 0.1010240, 0.1197200, 0.1641730, 0.2827360, 0.5959190, 1.4218400", \
                        "0.0971303, 0.1052070, 0.1239150, 0.1683960, 0.2869280, 0.6001290, 1.4264800", \
                        "0.1060850, 0.1141630, 0.1328780, 0.1774120, 0.2960460, 0.6103140, 1.4357200", \
                        "0.1260970, 0.1341480, 0.1528010, 0.1972430, 0.3158160, 0.6282600, 1.4543600", \
                        "0.1643170, 0.1728310, 0.1920990, 0.2367780, 0.3550530, 0.6682860, 1.4899000", \
                        "0.2154860, 0.2251950, 0.2468130, 0.2935050, 0.4125120, 0.7256250, 1.5522700", \
                        "0.2754050, 0.2865150, 0.3120410, 0.3648650, 0.4866530, 0.8016620, 1.6272200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0487570, 0.0577874, 0.0776148, 0.1173330, 0.1982570, 0.3329530, 0.7738330", \
                        "0.0486165, 0.0578458, 0.0777344, 0.1174550, 0.1982920, 0.3327070, 0.7755930", \
                        "0.0486949, 0.0578880, 0.0777635, 0.1175250, 0.1982620, 0.3326360, 0.7743150", \
                        "0.0486301, 0.0577972, 0.0776883, 0.1174230, 0.1981630, 0.3326900, 0.7754940", \
                        "0.0480600, 0.0571881, 0.0770155, 0.1167850, 0.1976230, 0.3322270, 0.7754870", \
                        "0.0553920, 0.0644905, 0.0839068, 0.1217520, 0.1990520, 0.3324670, 0.7742800", \
                        "0.0756963, 0.0856916, 0.1071180, 0.1469640, 0.2219730, 0.3427810, 0.7759050");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0231280, 0.0312713, 0.0517986, 0.1096160, 0.2770580, 0.7131120, 1.9197700", \
                        "0.0231400, 0.0312878, 0.0517892, 0.1096570, 0.2770400, 0.7128640, 1.9198600", \
                        "0.0231473, 0.0312865, 0.0518097, 0.1096150, 0.2770640, 0.7131860, 1.9193900", \
                        "0.0231114, 0.0312563, 0.0517669, 0.1096440, 0.2770010, 0.7129750, 1.9198300", \
                        "0.0255678, 0.0338697, 0.0541297, 0.1108860, 0.2772480, 0.7129760, 1.9194500", \
                        "0.0314820, 0.0406568, 0.0614957, 0.1162640, 0.2800200, 0.7140550, 1.9200000", \
                        "0.0413427, 0.0516891, 0.0754787, 0.1298790, 0.2880690, 0.7185070, 1.9205700");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0635342, 0.0616038, 0.0565934, 0.0433190, 0.0067350, -0.0954597, -0.3829810", \
                        "0.0634256, 0.0615312, 0.0565206, 0.0431985, 0.0065400, -0.0957113, -0.3833886", \
                        "0.0633565, 0.0614424, 0.0564291, 0.0431017, 0.0063937, -0.0958790, -0.3829020", \
                        "0.0633485, 0.0614333, 0.0564100, 0.0430650, 0.0063820, -0.0964250, -0.3821718", \
                        "0.0639617, 0.0620249, 0.0569639, 0.0435449, 0.0067009, -0.0959268, -0.3849963", \
                        "0.0660733, 0.0640882, 0.0589311, 0.0453575, 0.0083125, -0.0943843, -0.3788129", \
                        "0.0716884, 0.0696056, 0.0642719, 0.0504461, 0.0130793, -0.0898252, -0.3761677");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0737887, 0.0752033, 0.0795905, 0.0926132, 0.1296009, 0.2327354, 0.5188219", \
                        "0.0736909, 0.0751818, 0.0796163, 0.0926303, 0.1297276, 0.2327081, 0.5203224", \
                        "0.0736922, 0.0751561, 0.0795822, 0.0926100, 0.1296409, 0.2327754, 0.5198173", \
                        "0.0737383, 0.0751973, 0.0796162, 0.0926531, 0.1296974, 0.2325502, 0.5200757", \
                        "0.0746308, 0.0760490, 0.0803940, 0.0933526, 0.1303127, 0.2333877, 0.5204706", \
                        "0.0790648, 0.0803476, 0.0843678, 0.0968220, 0.1334258, 0.2361128, 0.5218200", \
                        "0.0895540, 0.0906833, 0.0943182, 0.1058801, 0.1415953, 0.2441478, 0.5307890");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1972700, 0.2050500, 0.2216800, 0.2559120, 0.3293360, 0.4859340, 0.8618570", \
                        "0.2009280, 0.2087110, 0.2253560, 0.2596650, 0.3333700, 0.4894880, 0.8681200", \
                        "0.2086950, 0.2164790, 0.2331270, 0.2674670, 0.3411260, 0.4994060, 0.8780220", \
                        "0.2266860, 0.2344720, 0.2511180, 0.2854780, 0.3592330, 0.5154640, 0.8961230", \
                        "0.2653680, 0.2731380, 0.2897610, 0.3240790, 0.3977980, 0.5546910, 0.9306130", \
                        "0.3274770, 0.3352570, 0.3518850, 0.3862950, 0.4601210, 0.6165490, 0.9954110", \
                        "0.4153660, 0.4232390, 0.4399970, 0.4746990, 0.5489050, 0.7050820, 1.0853800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2251690, 0.2333710, 0.2520610, 0.2953550, 0.4129930, 0.7253410, 1.5578700", \
                        "0.2297330, 0.2380820, 0.2568110, 0.3002540, 0.4175760, 0.7301980, 1.5602400", \
                        "0.2411590, 0.2494570, 0.2681970, 0.3116730, 0.4293470, 0.7415550, 1.5683900", \
                        "0.2690790, 0.2773760, 0.2961250, 0.3396380, 0.4574070, 0.7698710, 1.5963700", \
                        "0.3373160, 0.3456020, 0.3643350, 0.4078300, 0.5255640, 0.8382180, 1.6651900", \
                        "0.4799060, 0.4883470, 0.5071450, 0.5502610, 0.6673150, 0.9798030, 1.7985500", \
                        "0.7244940, 0.7335670, 0.7534040, 0.7965610, 0.9124950, 1.2234900, 2.0504500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0233593, 0.0291633, 0.0422030, 0.0717924, 0.1439530, 0.2990520, 0.7699440", \
                        "0.0233591, 0.0291563, 0.0422072, 0.0717999, 0.1439010, 0.2993140, 0.7692200", \
                        "0.0233619, 0.0291622, 0.0421969, 0.0718407, 0.1439550, 0.2992670, 0.7690570", \
                        "0.0233732, 0.0291725, 0.0422255, 0.0717934, 0.1438230, 0.2993560, 0.7700750", \
                        "0.0235313, 0.0293143, 0.0423323, 0.0718706, 0.1439270, 0.2994170, 0.7688070", \
                        "0.0244242, 0.0302876, 0.0433236, 0.0727547, 0.1444770, 0.2994230, 0.7711780", \
                        "0.0267207, 0.0327669, 0.0458736, 0.0748380, 0.1457750, 0.2998550, 0.7687740");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0254444, 0.0336751, 0.0539287, 0.1111930, 0.2776730, 0.7125770, 1.9192200", \
                        "0.0254463, 0.0336878, 0.0539367, 0.1111690, 0.2776590, 0.7128060, 1.9196900", \
                        "0.0254580, 0.0336793, 0.0539335, 0.1111970, 0.2776780, 0.7129090, 1.9195600", \
                        "0.0254432, 0.0336714, 0.0539221, 0.1111900, 0.2776610, 0.7126110, 1.9196700", \
                        "0.0254671, 0.0336870, 0.0539351, 0.1111810, 0.2775930, 0.7127330, 1.9194200", \
                        "0.0265599, 0.0348261, 0.0549663, 0.1118400, 0.2778390, 0.7129800, 1.9193500", \
                        "0.0299234, 0.0385584, 0.0587676, 0.1144200, 0.2788690, 0.7131260, 1.9195300");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0757819, 0.0731583, 0.0668916, 0.0512789, 0.0135821, -0.0904306, -0.3775350", \
                        "0.0755914, 0.0730809, 0.0667444, 0.0513700, 0.0132514, -0.0900886, -0.3775717", \
                        "0.0754864, 0.0729830, 0.0666545, 0.0511950, 0.0130168, -0.0900629, -0.3766776", \
                        "0.0755215, 0.0730257, 0.0667061, 0.0513025, 0.0131116, -0.0899367, -0.3785149", \
                        "0.0763448, 0.0738642, 0.0675686, 0.0521767, 0.0140269, -0.0888810, -0.3745858", \
                        "0.0825207, 0.0798940, 0.0733350, 0.0575532, 0.0190409, -0.0842963, -0.3716025", \
                        "0.1029323, 0.0999962, 0.0926759, 0.0752151, 0.0346009, -0.0697448, -0.3550835");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0711690, 0.0724844, 0.0770868, 0.0905934, 0.1275904, 0.2317548, 0.5178137", \
                        "0.0707008, 0.0725037, 0.0772178, 0.0905154, 0.1281261, 0.2322891, 0.5184767", \
                        "0.0707558, 0.0724347, 0.0771275, 0.0904331, 0.1279116, 0.2317567, 0.5191085", \
                        "0.0707680, 0.0723752, 0.0770392, 0.0902955, 0.1276081, 0.2307915, 0.5193698", \
                        "0.0717674, 0.0733092, 0.0778627, 0.0909399, 0.1280660, 0.2310079, 0.5134301", \
                        "0.0750824, 0.0765299, 0.0809131, 0.0937146, 0.1303859, 0.2335410, 0.5232952", \
                        "0.0843806, 0.0856837, 0.0898195, 0.1022100, 0.1382635, 0.2406604, 0.5264756");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2095160, 0.2208440, 0.2480280, 0.3029540, 0.4074100, 0.5950330, 0.9726420", \
                        "0.2113950, 0.2245350, 0.2521630, 0.3071880, 0.4129840, 0.5981580, 0.9747310", \
                        "0.2212540, 0.2339900, 0.2615920, 0.3167000, 0.4225650, 0.6069910, 0.9852840", \
                        "0.2460210, 0.2586090, 0.2861980, 0.3412690, 0.4467440, 0.6312200, 1.0083400", \
                        "0.3107180, 0.3232070, 0.3505380, 0.4051410, 0.5099070, 0.6944670, 1.0759900", \
                        "0.4685810, 0.4820580, 0.5109280, 0.5663700, 0.6702850, 0.8541710, 1.2324700", \
                        "0.7541400, 0.7711630, 0.8082730, 0.8791660, 1.0009600, 1.1944900, 1.5728100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0842170, 0.0921328, 0.1105650, 0.1547640, 0.2731360, 0.5864650, 1.4119300", \
                        "0.0887397, 0.0966593, 0.1151010, 0.1592890, 0.2776810, 0.5905160, 1.4168200", \
                        "0.0978122, 0.1057340, 0.1241820, 0.1684060, 0.2868120, 0.6006850, 1.4260600", \
                        "0.1174330, 0.1253280, 0.1436870, 0.1877530, 0.3060250, 0.6178150, 1.4429500", \
                        "0.1517580, 0.1603210, 0.1796260, 0.2242820, 0.3423920, 0.6552980, 1.4803800", \
                        "0.1955710, 0.2054440, 0.2274770, 0.2745460, 0.3936560, 0.7067520, 1.5340500", \
                        "0.2450110, 0.2563960, 0.2826650, 0.3371920, 0.4601560, 0.7755590, 1.6009000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0487906, 0.0577767, 0.0775877, 0.1173560, 0.1982110, 0.3325610, 0.7752630", \
                        "0.0486057, 0.0578433, 0.0777320, 0.1174630, 0.1983500, 0.3325720, 0.7751860", \
                        "0.0486836, 0.0578723, 0.0777663, 0.1175060, 0.1982380, 0.3328280, 0.7737770", \
                        "0.0485403, 0.0577012, 0.0775658, 0.1173450, 0.1980630, 0.3322120, 0.7749550", \
                        "0.0477211, 0.0568252, 0.0766001, 0.1163660, 0.1972590, 0.3319580, 0.7754880", \
                        "0.0586384, 0.0673269, 0.0855341, 0.1212110, 0.1981780, 0.3320450, 0.7740850", \
                        "0.0958045, 0.1060690, 0.1281820, 0.1668930, 0.2339500, 0.3457070, 0.7752160");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0223716, 0.0303721, 0.0507949, 0.1087420, 0.2764600, 0.7125570, 1.9192700", \
                        "0.0223725, 0.0303914, 0.0508124, 0.1087580, 0.2764660, 0.7127480, 1.9193400", \
                        "0.0223914, 0.0303938, 0.0508235, 0.1087880, 0.2765220, 0.7128860, 1.9188900", \
                        "0.0225513, 0.0305323, 0.0509044, 0.1088360, 0.2765220, 0.7129470, 1.9198000", \
                        "0.0257414, 0.0340026, 0.0541480, 0.1107080, 0.2768590, 0.7128050, 1.9189300", \
                        "0.0322180, 0.0415820, 0.0624721, 0.1168270, 0.2801370, 0.7137660, 1.9194600", \
                        "0.0433814, 0.0537996, 0.0785104, 0.1332870, 0.2903440, 0.7191610, 1.9205800");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0641061, 0.0621955, 0.0571643, 0.0438878, 0.0072966, -0.0950619, -0.3825530", \
                        "0.0639991, 0.0620953, 0.0570776, 0.0437638, 0.0070743, -0.0951984, -0.3828660", \
                        "0.0639011, 0.0619889, 0.0569713, 0.0436336, 0.0068695, -0.0953145, -0.3822780", \
                        "0.0639164, 0.0620012, 0.0569767, 0.0436270, 0.0068929, -0.0956557, -0.3816901", \
                        "0.0649584, 0.0630067, 0.0579148, 0.0444452, 0.0075530, -0.0951897, -0.3835777", \
                        "0.0677980, 0.0657814, 0.0605670, 0.0469126, 0.0097975, -0.0932533, -0.3782435", \
                        "0.0745670, 0.0724327, 0.0670085, 0.0530581, 0.0155422, -0.0877075, -0.3740949");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0742555, 0.0757082, 0.0801557, 0.0931253, 0.1299373, 0.2332502, 0.5199743", \
                        "0.0741270, 0.0756166, 0.0800582, 0.0931388, 0.1301761, 0.2330815, 0.5202863", \
                        "0.0740404, 0.0755154, 0.0799486, 0.0929979, 0.1300231, 0.2336548, 0.5204482", \
                        "0.0740973, 0.0755609, 0.0799982, 0.0930448, 0.1300728, 0.2332678, 0.5203955", \
                        "0.0751797, 0.0765862, 0.0809165, 0.0938584, 0.1308109, 0.2339249, 0.5207592", \
                        "0.0795589, 0.0808292, 0.0848336, 0.0972570, 0.1338490, 0.2365867, 0.5224362", \
                        "0.0897665, 0.0908812, 0.0944978, 0.1060429, 0.1417465, 0.2444598, 0.5309187");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1958990, 0.2036750, 0.2202920, 0.2545140, 0.3281110, 0.4845530, 0.8602620", \
                        "0.1994860, 0.2072650, 0.2238950, 0.2581660, 0.3317100, 0.4873700, 0.8664550", \
                        "0.2083720, 0.2161550, 0.2327890, 0.2671020, 0.3406770, 0.4969530, 0.8750670", \
                        "0.2308110, 0.2385930, 0.2552360, 0.2895600, 0.3632800, 0.5192600, 0.8935540", \
                        "0.2803740, 0.2880950, 0.3046580, 0.3389290, 0.4126490, 0.5692960, 0.9439560", \
                        "0.3555970, 0.3632090, 0.3796110, 0.4138090, 0.4875100, 0.6434790, 1.0205600", \
                        "0.4643150, 0.4722110, 0.4886720, 0.5229580, 0.5968980, 0.7526420, 1.1291000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2289540, 0.2372500, 0.2561210, 0.2998610, 0.4177060, 0.7304970, 1.5565400", \
                        "0.2333110, 0.2416830, 0.2605860, 0.3044610, 0.4220600, 0.7352370, 1.5685800", \
                        "0.2445100, 0.2528650, 0.2717750, 0.3156550, 0.4335320, 0.7460280, 1.5725500", \
                        "0.2731000, 0.2814540, 0.3003770, 0.3443140, 0.4623010, 0.7749740, 1.6009700", \
                        "0.3421120, 0.3504450, 0.3693380, 0.4132430, 0.5311210, 0.8441030, 1.6702300", \
                        "0.4810100, 0.4894810, 0.5084360, 0.5520640, 0.6695710, 0.9822980, 1.8012100", \
                        "0.7180020, 0.7270300, 0.7468490, 0.7903520, 0.9068070, 1.2185600, 2.0455700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0233533, 0.0291594, 0.0421891, 0.0718108, 0.1439660, 0.2991010, 0.7698730", \
                        "0.0233575, 0.0291464, 0.0421808, 0.0717848, 0.1439470, 0.2994240, 0.7691700", \
                        "0.0233529, 0.0291594, 0.0421872, 0.0718269, 0.1439270, 0.2990430, 0.7687600", \
                        "0.0233658, 0.0291735, 0.0421950, 0.0717842, 0.1439550, 0.2992990, 0.7694530", \
                        "0.0235619, 0.0293598, 0.0423700, 0.0719219, 0.1438580, 0.2990500, 0.7704440", \
                        "0.0246183, 0.0304897, 0.0435263, 0.0728681, 0.1443350, 0.2992630, 0.7699830", \
                        "0.0276560, 0.0336200, 0.0466947, 0.0754355, 0.1459560, 0.3001900, 0.7709300");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0258909, 0.0342243, 0.0546164, 0.1119000, 0.2780100, 0.7130170, 1.9197200", \
                        "0.0258978, 0.0342276, 0.0546121, 0.1118600, 0.2780210, 0.7129390, 1.9196900", \
                        "0.0258990, 0.0342114, 0.0546117, 0.1118760, 0.2780650, 0.7132250, 1.9195000", \
                        "0.0258810, 0.0341795, 0.0545842, 0.1118820, 0.2780040, 0.7130660, 1.9197200", \
                        "0.0258717, 0.0341650, 0.0545728, 0.1118570, 0.2780490, 0.7129080, 1.9195900", \
                        "0.0267565, 0.0351105, 0.0555672, 0.1126740, 0.2784710, 0.7132920, 1.9192700", \
                        "0.0295873, 0.0385361, 0.0588852, 0.1148160, 0.2795540, 0.7139520, 1.9201700");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
