/* anvil_sc_hd anvil_sc_hd__ha_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 138c61c44b2a5770 */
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
    cell ("anvil_sc_hd__ha_1") {
        area : 17.5168;
        leakage_power () {
            value : 0.2508753;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.1476639;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.1447296;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.1419245;
            when : "A&B";
        }
        cell_leakage_power : 0.1712983;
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
            capacitance : 0.0037638;
            direction : "input";
            fall_capacitance : 0.0037719;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037558;
        }
        pin ("B") {
            capacitance : 0.0031242;
            direction : "input";
            fall_capacitance : 0.0031522;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030963;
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
                    values("0.0174233, 0.0156759, 0.0112598, -0.0007250, -0.0338812, -0.1253172, -0.3742723", \
                        "0.0172724, 0.0156078, 0.0112027, -0.0008052, -0.0339909, -0.1252148, -0.3742353", \
                        "0.0171935, 0.0155171, 0.0111010, -0.0009208, -0.0340171, -0.1253825, -0.3745317", \
                        "0.0171226, 0.0154366, 0.0110012, -0.0010244, -0.0341211, -0.1249155, -0.3745599", \
                        "0.0173441, 0.0155966, 0.0110770, -0.0010047, -0.0341169, -0.1251992, -0.3747237", \
                        "0.0184964, 0.0166328, 0.0118863, -0.0003867, -0.0336397, -0.1250022, -0.3755232", \
                        "0.0213758, 0.0193816, 0.0143365, 0.0016910, -0.0317277, -0.1231302, -0.3715423");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0123175, 0.0140242, 0.0186697, 0.0312538, 0.0651368, 0.1573426, 0.4061245", \
                        "0.0122707, 0.0139453, 0.0185862, 0.0311240, 0.0649665, 0.1566532, 0.4059676", \
                        "0.0121293, 0.0138020, 0.0184328, 0.0309675, 0.0648189, 0.1565548, 0.4058116", \
                        "0.0118958, 0.0135532, 0.0181531, 0.0306364, 0.0643446, 0.1556685, 0.4054264", \
                        "0.0118663, 0.0134998, 0.0180553, 0.0304811, 0.0641674, 0.1555729, 0.4035759", \
                        "0.0123961, 0.0139866, 0.0184644, 0.0308005, 0.0644023, 0.1558469, 0.4026516", \
                        "0.0145349, 0.0160374, 0.0204050, 0.0325881, 0.0660184, 0.1573631, 0.4086478");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0955025, 0.1011980, 0.1133460, 0.1370960, 0.1863320, 0.3002490, 0.5993930", \
                        "0.0999138, 0.1056200, 0.1177900, 0.1417660, 0.1905140, 0.3046560, 0.6042900", \
                        "0.1111780, 0.1168740, 0.1290460, 0.1530490, 0.2023780, 0.3158410, 0.6150910", \
                        "0.1391860, 0.1448620, 0.1569880, 0.1810030, 0.2306020, 0.3446590, 0.6389200", \
                        "0.1987910, 0.2050230, 0.2180910, 0.2433370, 0.2936420, 0.4076050, 0.7008290", \
                        "0.2922820, 0.2999510, 0.3159580, 0.3461450, 0.4018950, 0.5193380, 0.8201110", \
                        "0.4424230, 0.4517850, 0.4714690, 0.5087740, 0.5748830, 0.6988890, 1.0011600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0700642, 0.0764588, 0.0912325, 0.1261650, 0.2160990, 0.4591290, 1.1176100", \
                        "0.0737336, 0.0801324, 0.0949238, 0.1298910, 0.2201530, 0.4627110, 1.1207900", \
                        "0.0813698, 0.0877654, 0.1025380, 0.1375140, 0.2277630, 0.4719170, 1.1292800", \
                        "0.0966936, 0.1032460, 0.1181640, 0.1530760, 0.2431320, 0.4847340, 1.1395200", \
                        "0.1178220, 0.1250810, 0.1409710, 0.1766650, 0.2671040, 0.5092770, 1.1743800", \
                        "0.1341770, 0.1430470, 0.1617530, 0.1997040, 0.2902700, 0.5327600, 1.1914700", \
                        "0.1224500, 0.1331670, 0.1566530, 0.2019590, 0.2955540, 0.5372330, 1.1978500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0196399, 0.0235231, 0.0323532, 0.0524305, 0.1025360, 0.2380990, 0.6264970", \
                        "0.0196529, 0.0235262, 0.0323631, 0.0523899, 0.1025960, 0.2384900, 0.6259590", \
                        "0.0196689, 0.0235342, 0.0324031, 0.0524160, 0.1025910, 0.2383060, 0.6268000", \
                        "0.0196930, 0.0235871, 0.0324615, 0.0524984, 0.1023830, 0.2377050, 0.6263650", \
                        "0.0236868, 0.0274993, 0.0361214, 0.0553075, 0.1038660, 0.2384620, 0.6273610", \
                        "0.0333792, 0.0376981, 0.0472043, 0.0671188, 0.1136820, 0.2438970, 0.6271700", \
                        "0.0472440, 0.0523523, 0.0634643, 0.0864044, 0.1327600, 0.2541720, 0.6300100");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0211495, 0.0272536, 0.0433295, 0.0883268, 0.2161120, 0.5694350, 1.5369300", \
                        "0.0211525, 0.0272495, 0.0433347, 0.0883193, 0.2161730, 0.5693140, 1.5361800", \
                        "0.0211513, 0.0272755, 0.0433350, 0.0883562, 0.2162170, 0.5696410, 1.5369300", \
                        "0.0221947, 0.0282601, 0.0440893, 0.0886565, 0.2162370, 0.5695290, 1.5369000", \
                        "0.0259967, 0.0320840, 0.0474354, 0.0907748, 0.2170540, 0.5696730, 1.5369800", \
                        "0.0334098, 0.0403911, 0.0557631, 0.0960621, 0.2187700, 0.5703140, 1.5371200", \
                        "0.0443099, 0.0533529, 0.0721649, 0.1112460, 0.2250940, 0.5715260, 1.5372400");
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
                    values("0.0157480, 0.0140582, 0.0096654, -0.0023351, -0.0355635, -0.1268245, -0.3759903", \
                        "0.0155882, 0.0139380, 0.0095326, -0.0024645, -0.0357317, -0.1269337, -0.3760761", \
                        "0.0154587, 0.0137967, 0.0094001, -0.0026325, -0.0357766, -0.1271287, -0.3764553", \
                        "0.0154139, 0.0137442, 0.0093194, -0.0027129, -0.0358711, -0.1265613, -0.3762954", \
                        "0.0157884, 0.0140424, 0.0095246, -0.0025781, -0.0357539, -0.1267582, -0.3764748", \
                        "0.0169852, 0.0151253, 0.0103861, -0.0018791, -0.0350637, -0.1261527, -0.3773670", \
                        "0.0198348, 0.0178267, 0.0127850, 0.0001574, -0.0332357, -0.1242222, -0.3720610");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0126009, 0.0142806, 0.0189095, 0.0315078, 0.0653808, 0.1574742, 0.4064005", \
                        "0.0125414, 0.0142152, 0.0188547, 0.0314137, 0.0652480, 0.1568073, 0.4061041", \
                        "0.0124433, 0.0141139, 0.0187452, 0.0312824, 0.0650628, 0.1568141, 0.4060485", \
                        "0.0123805, 0.0140292, 0.0186137, 0.0310780, 0.0647516, 0.1561872, 0.4057326", \
                        "0.0125746, 0.0141938, 0.0187200, 0.0311104, 0.0647987, 0.1561960, 0.4041287", \
                        "0.0134438, 0.0150127, 0.0194658, 0.0317428, 0.0653090, 0.1567244, 0.4047430", \
                        "0.0161058, 0.0175778, 0.0218838, 0.0340083, 0.0673902, 0.1586676, 0.4096238");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0845940, 0.0900706, 0.1018570, 0.1251560, 0.1737680, 0.2878240, 0.5870210", \
                        "0.0888275, 0.0943097, 0.1061010, 0.1295230, 0.1777440, 0.2922210, 0.5915910", \
                        "0.0998415, 0.1053100, 0.1170830, 0.1405350, 0.1892580, 0.3026210, 0.6015410", \
                        "0.1276310, 0.1330720, 0.1448040, 0.1682760, 0.2172820, 0.3308570, 0.6245450", \
                        "0.1825850, 0.1887580, 0.2018400, 0.2271980, 0.2775870, 0.3916230, 0.6847340", \
                        "0.2669130, 0.2744490, 0.2903880, 0.3208690, 0.3773030, 0.4950320, 0.7946450", \
                        "0.4044060, 0.4135050, 0.4328820, 0.4703130, 0.5376260, 0.6627510, 0.9640550");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0655928, 0.0719866, 0.0867528, 0.1216700, 0.2117680, 0.4544420, 1.1125500", \
                        "0.0693593, 0.0757563, 0.0905354, 0.1254800, 0.2155760, 0.4578400, 1.1162900", \
                        "0.0784365, 0.0848286, 0.0995819, 0.1344840, 0.2246060, 0.4658960, 1.1235100", \
                        "0.0976583, 0.1042530, 0.1191660, 0.1539850, 0.2439700, 0.4848090, 1.1361100", \
                        "0.1207260, 0.1282990, 0.1444350, 0.1801120, 0.2705600, 0.5129900, 1.1790500", \
                        "0.1379810, 0.1472800, 0.1667920, 0.2050960, 0.2954000, 0.5377970, 1.1967100", \
                        "0.1288790, 0.1399000, 0.1643350, 0.2111140, 0.3045470, 0.5457560, 1.2076300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0181863, 0.0221083, 0.0310215, 0.0511523, 0.1017170, 0.2382420, 0.6259560", \
                        "0.0181890, 0.0221125, 0.0310266, 0.0511586, 0.1017420, 0.2379690, 0.6260210", \
                        "0.0181958, 0.0221250, 0.0310313, 0.0512138, 0.1017410, 0.2375950, 0.6254980", \
                        "0.0183032, 0.0222312, 0.0312080, 0.0513505, 0.1015890, 0.2381110, 0.6271020", \
                        "0.0232686, 0.0272133, 0.0360964, 0.0555244, 0.1040350, 0.2389140, 0.6269080", \
                        "0.0326771, 0.0371590, 0.0471387, 0.0677344, 0.1146860, 0.2444070, 0.6282480", \
                        "0.0461138, 0.0512546, 0.0628801, 0.0871273, 0.1348140, 0.2555930, 0.6297530");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0211352, 0.0272623, 0.0433134, 0.0883156, 0.2162200, 0.5692340, 1.5367700", \
                        "0.0211347, 0.0272698, 0.0433303, 0.0883342, 0.2161900, 0.5694770, 1.5364600", \
                        "0.0211478, 0.0272703, 0.0433553, 0.0883118, 0.2162440, 0.5695750, 1.5369900", \
                        "0.0228297, 0.0287894, 0.0444414, 0.0887992, 0.2162830, 0.5695320, 1.5365900", \
                        "0.0280823, 0.0340090, 0.0487660, 0.0915053, 0.2172690, 0.5696930, 1.5369700", \
                        "0.0362617, 0.0435100, 0.0587179, 0.0974534, 0.2191010, 0.5708550, 1.5372800", \
                        "0.0484990, 0.0576411, 0.0769329, 0.1152420, 0.2260360, 0.5718140, 1.5381700");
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
                    values("0.0236863, 0.0215059, 0.0164151, 0.0032469, -0.0332002, -0.1363132, -0.4226346", \
                        "0.0232263, 0.0212444, 0.0161555, 0.0030482, -0.0335740, -0.1364848, -0.4233598", \
                        "0.0229328, 0.0209141, 0.0158244, 0.0026593, -0.0339297, -0.1365624, -0.4233663", \
                        "0.0226890, 0.0206454, 0.0155541, 0.0023614, -0.0341884, -0.1368722, -0.4237826", \
                        "0.0227249, 0.0206622, 0.0155194, 0.0022693, -0.0343460, -0.1369099, -0.4239111", \
                        "0.0238932, 0.0217167, 0.0163345, 0.0028606, -0.0338591, -0.1364171, -0.4228236", \
                        "0.0274954, 0.0251823, 0.0194300, 0.0054829, -0.0314664, -0.1341202, -0.4207043");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0099179, 0.0116144, 0.0164946, 0.0301454, 0.0674631, 0.1717377, 0.4580170", \
                        "0.0097272, 0.0114738, 0.0163530, 0.0299040, 0.0673418, 0.1708914, 0.4581769", \
                        "0.0095543, 0.0112953, 0.0161657, 0.0297002, 0.0671053, 0.1705560, 0.4580482", \
                        "0.0093838, 0.0110956, 0.0159104, 0.0293517, 0.0665217, 0.1695615, 0.4570634", \
                        "0.0094303, 0.0110943, 0.0158226, 0.0291423, 0.0663306, 0.1689667, 0.4538927", \
                        "0.0103236, 0.0119214, 0.0165373, 0.0296735, 0.0666765, 0.1697253, 0.4533467", \
                        "0.0136724, 0.0151800, 0.0196339, 0.0325115, 0.0691764, 0.1720789, 0.4617610");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1805090, 0.1875880, 0.2035110, 0.2345720, 0.2952900, 0.4304610, 0.7770750", \
                        "0.1824500, 0.1899110, 0.2058670, 0.2373360, 0.2974620, 0.4326670, 0.7781430", \
                        "0.1897670, 0.1972050, 0.2131480, 0.2446050, 0.3058950, 0.4392570, 0.7892960", \
                        "0.2089360, 0.2163250, 0.2322780, 0.2636920, 0.3250930, 0.4592690, 0.8063760", \
                        "0.2552650, 0.2626000, 0.2785140, 0.3099240, 0.3713320, 0.5056770, 0.8528460", \
                        "0.3400000, 0.3481690, 0.3656940, 0.3998420, 0.4646510, 0.6019430, 0.9510070", \
                        "0.4960120, 0.5053700, 0.5253750, 0.5637990, 0.6344660, 0.7765780, 1.1271400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0708731, 0.0771871, 0.0921840, 0.1290220, 0.2274490, 0.5009580, 1.2589200", \
                        "0.0751504, 0.0814679, 0.0964806, 0.1333380, 0.2318080, 0.5040810, 1.2620300", \
                        "0.0834983, 0.0898163, 0.1048230, 0.1417170, 0.2404120, 0.5146750, 1.2717700", \
                        "0.0991522, 0.1056290, 0.1207360, 0.1575190, 0.2559500, 0.5276120, 1.2838200", \
                        "0.1201460, 0.1272410, 0.1432210, 0.1806550, 0.2794840, 0.5523060, 1.3181400", \
                        "0.1353900, 0.1441120, 0.1627490, 0.2019190, 0.3004260, 0.5738670, 1.3316300", \
                        "0.1184050, 0.1290250, 0.1524830, 0.1981290, 0.2979890, 0.5703480, 1.3302000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0295134, 0.0341227, 0.0446870, 0.0680501, 0.1228830, 0.2725620, 0.7151290", \
                        "0.0295182, 0.0341227, 0.0446979, 0.0680372, 0.1228390, 0.2730610, 0.7140190", \
                        "0.0295183, 0.0341160, 0.0446903, 0.0680577, 0.1229120, 0.2731640, 0.7150130", \
                        "0.0295144, 0.0341204, 0.0447038, 0.0681015, 0.1230040, 0.2730600, 0.7145290", \
                        "0.0302060, 0.0346860, 0.0451246, 0.0684151, 0.1231530, 0.2730180, 0.7144280", \
                        "0.0360546, 0.0407927, 0.0516440, 0.0754084, 0.1297690, 0.2771380, 0.7167010", \
                        "0.0461509, 0.0512325, 0.0627615, 0.0873894, 0.1414970, 0.2860410, 0.7207060");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0200403, 0.0262781, 0.0431378, 0.0918933, 0.2336200, 0.6327010, 1.7459300", \
                        "0.0200657, 0.0262949, 0.0431470, 0.0918947, 0.2335870, 0.6326690, 1.7456600", \
                        "0.0200659, 0.0262833, 0.0431646, 0.0918782, 0.2336300, 0.6326750, 1.7463600", \
                        "0.0210016, 0.0271533, 0.0437599, 0.0920803, 0.2335200, 0.6325150, 1.7463700", \
                        "0.0243557, 0.0304907, 0.0466026, 0.0939081, 0.2343570, 0.6327420, 1.7460200", \
                        "0.0314938, 0.0384095, 0.0541783, 0.0977993, 0.2353300, 0.6336920, 1.7456600", \
                        "0.0419317, 0.0507874, 0.0694299, 0.1104960, 0.2391190, 0.6343780, 1.7475700");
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
                    values("0.0104162, 0.0087779, 0.0041913, -0.0087070, -0.0451691, -0.1471757, -0.4346443", \
                        "0.0103694, 0.0086990, 0.0041079, -0.0088368, -0.0453395, -0.1478650, -0.4348013", \
                        "0.0102280, 0.0085557, 0.0039544, -0.0089934, -0.0454871, -0.1479635, -0.4349573", \
                        "0.0099945, 0.0083069, 0.0036748, -0.0093245, -0.0459613, -0.1488498, -0.4353424", \
                        "0.0099651, 0.0082534, 0.0035770, -0.0094797, -0.0461386, -0.1489453, -0.4371930", \
                        "0.0104948, 0.0087403, 0.0039860, -0.0091603, -0.0459037, -0.1486713, -0.4381173", \
                        "0.0126337, 0.0107911, 0.0059266, -0.0073727, -0.0442875, -0.1471552, -0.4321210");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0193246, 0.0209222, 0.0257381, 0.0392359, 0.0764248, 0.1792011, 0.4664966", \
                        "0.0191737, 0.0208541, 0.0256810, 0.0391556, 0.0763151, 0.1793035, 0.4665336", \
                        "0.0190948, 0.0207634, 0.0255793, 0.0390401, 0.0762889, 0.1791358, 0.4662372", \
                        "0.0190238, 0.0206829, 0.0254796, 0.0389364, 0.0761848, 0.1796028, 0.4662089", \
                        "0.0192453, 0.0208429, 0.0255553, 0.0389561, 0.0761890, 0.1793191, 0.4660451", \
                        "0.0203977, 0.0218791, 0.0263647, 0.0395742, 0.0766663, 0.1795160, 0.4652456", \
                        "0.0232771, 0.0246279, 0.0288149, 0.0416518, 0.0785783, 0.1813880, 0.4692265");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1327330, 0.1376160, 0.1482290, 0.1706110, 0.2200560, 0.3461460, 0.6907330", \
                        "0.1363490, 0.1412370, 0.1518630, 0.1743040, 0.2240090, 0.3491620, 0.6926840", \
                        "0.1435820, 0.1484620, 0.1590830, 0.1815590, 0.2312390, 0.3595590, 0.7010140", \
                        "0.1579960, 0.1628550, 0.1734650, 0.1959500, 0.2455310, 0.3703350, 0.7127940", \
                        "0.1826120, 0.1873440, 0.1977360, 0.2199070, 0.2691220, 0.3938790, 0.7507420", \
                        "0.2089130, 0.2134490, 0.2235800, 0.2456900, 0.2950290, 0.4197940, 0.7689530", \
                        "0.2154280, 0.2198190, 0.2295970, 0.2515430, 0.3010030, 0.4255110, 0.7748900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1627540, 0.1687360, 0.1827050, 0.2175810, 0.3149140, 0.5877850, 1.3482100", \
                        "0.1672730, 0.1732850, 0.1872840, 0.2223720, 0.3192110, 0.5927620, 1.3515300", \
                        "0.1786820, 0.1846890, 0.1986920, 0.2338190, 0.3312330, 0.6039520, 1.3673800", \
                        "0.2065670, 0.2125780, 0.2265890, 0.2617520, 0.3593740, 0.6319880, 1.3873800", \
                        "0.2685750, 0.2745310, 0.2884310, 0.3234480, 0.4209120, 0.6926400, 1.4418000", \
                        "0.3741960, 0.3801200, 0.3936000, 0.4277310, 0.5242090, 0.7971430, 1.5488700", \
                        "0.5406430, 0.5468770, 0.5602440, 0.5934550, 0.6890950, 0.9603490, 1.7264000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0167472, 0.0205877, 0.0293476, 0.0495407, 0.1030510, 0.2600520, 0.7114260", \
                        "0.0167384, 0.0205830, 0.0293681, 0.0496107, 0.1031630, 0.2601660, 0.7111450", \
                        "0.0167422, 0.0205979, 0.0293722, 0.0495129, 0.1033860, 0.2599210, 0.7103080", \
                        "0.0168024, 0.0206686, 0.0293907, 0.0496687, 0.1033360, 0.2598400, 0.7115940", \
                        "0.0167896, 0.0206441, 0.0292976, 0.0491749, 0.1029820, 0.2600220, 0.7105040", \
                        "0.0175316, 0.0213703, 0.0300479, 0.0499638, 0.1030520, 0.2583570, 0.7104560", \
                        "0.0197934, 0.0235602, 0.0323226, 0.0519543, 0.1047410, 0.2603840, 0.7087290");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0215144, 0.0275997, 0.0442134, 0.0923457, 0.2336120, 0.6324000, 1.7459600", \
                        "0.0215038, 0.0276051, 0.0441916, 0.0923578, 0.2336280, 0.6325180, 1.7458100", \
                        "0.0215064, 0.0275874, 0.0442133, 0.0923695, 0.2336030, 0.6325450, 1.7454300", \
                        "0.0215067, 0.0276109, 0.0442242, 0.0923270, 0.2336160, 0.6323760, 1.7454900", \
                        "0.0218818, 0.0279192, 0.0444458, 0.0924804, 0.2336510, 0.6326010, 1.7455200", \
                        "0.0235007, 0.0294408, 0.0454204, 0.0927440, 0.2334670, 0.6326030, 1.7459200", \
                        "0.0268433, 0.0326771, 0.0482923, 0.0939607, 0.2339890, 0.6321830, 1.7461500");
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
                    values("0.0220865, 0.0199329, 0.0148352, 0.0016617, -0.0347533, -0.1379157, -0.4248239", \
                        "0.0217731, 0.0197886, 0.0147004, 0.0015693, -0.0350533, -0.1376201, -0.4250366", \
                        "0.0216339, 0.0196168, 0.0145259, 0.0013482, -0.0352141, -0.1377897, -0.4248247", \
                        "0.0215783, 0.0195401, 0.0144428, 0.0012553, -0.0353495, -0.1380270, -0.4250721", \
                        "0.0218739, 0.0198172, 0.0146766, 0.0014184, -0.0352005, -0.1377993, -0.4245887", \
                        "0.0238832, 0.0216459, 0.0161401, 0.0025345, -0.0342577, -0.1368434, -0.4232413", \
                        "0.0285661, 0.0261473, 0.0201302, 0.0057907, -0.0313516, -0.1341091, -0.4208588");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0098694, 0.0115834, 0.0164792, 0.0301536, 0.0673570, 0.1709479, 0.4579078", \
                        "0.0097792, 0.0115377, 0.0164408, 0.0300030, 0.0675403, 0.1708582, 0.4579195", \
                        "0.0096961, 0.0114467, 0.0163361, 0.0299001, 0.0672547, 0.1703473, 0.4580267", \
                        "0.0096033, 0.0113203, 0.0161516, 0.0296156, 0.0667385, 0.1697682, 0.4573423", \
                        "0.0097241, 0.0113917, 0.0161292, 0.0294683, 0.0666972, 0.1694542, 0.4544797", \
                        "0.0106464, 0.0122429, 0.0168643, 0.0300177, 0.0670507, 0.1703259, 0.4549750", \
                        "0.0140459, 0.0155401, 0.0199886, 0.0328750, 0.0695668, 0.1725508, 0.4616693");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1578640, 0.1652690, 0.1811710, 0.2122030, 0.2727100, 0.4074450, 0.7532260", \
                        "0.1606870, 0.1681000, 0.1840320, 0.2154170, 0.2754980, 0.4099340, 0.7586270", \
                        "0.1697190, 0.1771290, 0.1930580, 0.2244440, 0.2852640, 0.4182630, 0.7669930", \
                        "0.1945150, 0.2019200, 0.2178470, 0.2492190, 0.3102170, 0.4437680, 0.7882930", \
                        "0.2559440, 0.2633060, 0.2791620, 0.3105000, 0.3715490, 0.5052640, 0.8502160", \
                        "0.3691790, 0.3777680, 0.3959120, 0.4304050, 0.4947660, 0.6308960, 0.9774530", \
                        "0.5483260, 0.5585690, 0.5804350, 0.6216740, 0.6942670, 0.8355650, 1.1852800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0643726, 0.0706473, 0.0856093, 0.1224300, 0.2205940, 0.4931750, 1.2509200", \
                        "0.0688318, 0.0751124, 0.0900945, 0.1269130, 0.2252580, 0.4974330, 1.2555700", \
                        "0.0768945, 0.0831762, 0.0981504, 0.1350080, 0.2335940, 0.5076670, 1.2642800", \
                        "0.0911762, 0.0976059, 0.1127360, 0.1495290, 0.2479640, 0.5207470, 1.2737500", \
                        "0.1094120, 0.1166150, 0.1327190, 0.1701530, 0.2687030, 0.5411200, 1.3037500", \
                        "0.1189550, 0.1279030, 0.1470470, 0.1867030, 0.2851650, 0.5578280, 1.3184700", \
                        "0.0905315, 0.1014710, 0.1258110, 0.1732820, 0.2741250, 0.5462140, 1.3037400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0295161, 0.0341188, 0.0446794, 0.0680792, 0.1229630, 0.2733710, 0.7139740", \
                        "0.0295150, 0.0341164, 0.0446920, 0.0680400, 0.1229200, 0.2727890, 0.7149100", \
                        "0.0295154, 0.0341144, 0.0446966, 0.0680690, 0.1228320, 0.2733010, 0.7152030", \
                        "0.0295105, 0.0341198, 0.0446979, 0.0680686, 0.1230070, 0.2732800, 0.7150440", \
                        "0.0297278, 0.0343238, 0.0449236, 0.0683101, 0.1231010, 0.2729700, 0.7145840", \
                        "0.0399117, 0.0445129, 0.0547173, 0.0769089, 0.1296850, 0.2763300, 0.7151050", \
                        "0.0551314, 0.0603507, 0.0720214, 0.0955057, 0.1453770, 0.2858710, 0.7210030");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0197130, 0.0259396, 0.0428731, 0.0917009, 0.2333850, 0.6325440, 1.7456700", \
                        "0.0197383, 0.0259846, 0.0429019, 0.0916703, 0.2334350, 0.6324230, 1.7455800", \
                        "0.0197775, 0.0260151, 0.0429345, 0.0917412, 0.2333750, 0.6325590, 1.7462100", \
                        "0.0207449, 0.0269631, 0.0436540, 0.0919561, 0.2335010, 0.6324820, 1.7461400", \
                        "0.0246599, 0.0308044, 0.0468335, 0.0937497, 0.2340150, 0.6325830, 1.7454800", \
                        "0.0321716, 0.0393551, 0.0553127, 0.0985552, 0.2350760, 0.6329460, 1.7459400", \
                        "0.0435490, 0.0526898, 0.0723199, 0.1137880, 0.2404150, 0.6340940, 1.7469600");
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
                    values("0.0106996, 0.0090343, 0.0044312, -0.0084530, -0.0449252, -0.1470441, -0.4343684", \
                        "0.0106402, 0.0089689, 0.0043764, -0.0085471, -0.0450580, -0.1477110, -0.4346648", \
                        "0.0105421, 0.0088676, 0.0042668, -0.0086785, -0.0452431, -0.1477041, -0.4347204", \
                        "0.0104792, 0.0087829, 0.0041354, -0.0088828, -0.0455544, -0.1483311, -0.4350363", \
                        "0.0106733, 0.0089474, 0.0042416, -0.0088505, -0.0455073, -0.1483223, -0.4366401", \
                        "0.0115425, 0.0097664, 0.0049874, -0.0082181, -0.0449970, -0.1477938, -0.4360259", \
                        "0.0142046, 0.0123315, 0.0074054, -0.0059526, -0.0429157, -0.1458507, -0.4311450");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0176493, 0.0193045, 0.0241437, 0.0376257, 0.0747424, 0.1776937, 0.4647786", \
                        "0.0174895, 0.0191843, 0.0240109, 0.0374964, 0.0745742, 0.1775845, 0.4646928", \
                        "0.0173600, 0.0190430, 0.0238784, 0.0373284, 0.0745294, 0.1773896, 0.4643135", \
                        "0.0173151, 0.0189905, 0.0237978, 0.0372479, 0.0744348, 0.1779570, 0.4644734", \
                        "0.0176896, 0.0192887, 0.0240029, 0.0373828, 0.0745521, 0.1777601, 0.4642940", \
                        "0.0188864, 0.0203716, 0.0248644, 0.0380817, 0.0752423, 0.1783655, 0.4634019", \
                        "0.0217361, 0.0230730, 0.0272633, 0.0401182, 0.0770702, 0.1802960, 0.4687078");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1280890, 0.1329560, 0.1435290, 0.1658420, 0.2153190, 0.3407850, 0.6841470", \
                        "0.1318380, 0.1367050, 0.1472870, 0.1696440, 0.2191110, 0.3442520, 0.6892460", \
                        "0.1406640, 0.1455310, 0.1561230, 0.1785290, 0.2279930, 0.3530280, 0.6951660", \
                        "0.1601710, 0.1650070, 0.1755740, 0.1979600, 0.2474840, 0.3714190, 0.7099950", \
                        "0.1878540, 0.1924790, 0.2027670, 0.2249330, 0.2743620, 0.3997810, 0.7570800", \
                        "0.2161900, 0.2204550, 0.2301560, 0.2519440, 0.3011850, 0.4256150, 0.7734310", \
                        "0.2267490, 0.2308520, 0.2399960, 0.2613810, 0.3105170, 0.4353820, 0.7823060");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1535670, 0.1595970, 0.1736290, 0.2085260, 0.3057720, 0.5799430, 1.3370600", \
                        "0.1578020, 0.1638460, 0.1778930, 0.2129070, 0.3097170, 0.5843340, 1.3449100", \
                        "0.1689480, 0.1749860, 0.1890330, 0.2240710, 0.3213800, 0.5934190, 1.3524800", \
                        "0.1970810, 0.2031290, 0.2171900, 0.2522360, 0.3497530, 0.6223720, 1.3773800", \
                        "0.2571750, 0.2631370, 0.2770170, 0.3117870, 0.4089020, 0.6798640, 1.4290900", \
                        "0.3538240, 0.3596840, 0.3730410, 0.4068560, 0.5034900, 0.7758350, 1.5364000", \
                        "0.5071390, 0.5132400, 0.5264060, 0.5591870, 0.6545970, 0.9258170, 1.6866600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0166844, 0.0205188, 0.0292706, 0.0494861, 0.1033370, 0.2603170, 0.7118220", \
                        "0.0166873, 0.0205344, 0.0292812, 0.0494836, 0.1032530, 0.2599870, 0.7104390", \
                        "0.0166969, 0.0205286, 0.0292901, 0.0495340, 0.1033730, 0.2601970, 0.7110010", \
                        "0.0167508, 0.0205976, 0.0293114, 0.0494976, 0.1033700, 0.2599360, 0.7103830", \
                        "0.0169641, 0.0207997, 0.0294527, 0.0495879, 0.1032560, 0.2598540, 0.7101930", \
                        "0.0176950, 0.0215376, 0.0302413, 0.0500622, 0.1036270, 0.2591740, 0.7108020", \
                        "0.0201497, 0.0240315, 0.0325698, 0.0521387, 0.1047330, 0.2601240, 0.7104890");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0216529, 0.0277295, 0.0443313, 0.0924895, 0.2337580, 0.6326880, 1.7459800", \
                        "0.0216598, 0.0277311, 0.0443334, 0.0924359, 0.2337460, 0.6327270, 1.7459500", \
                        "0.0216468, 0.0277243, 0.0443233, 0.0924434, 0.2337720, 0.6325000, 1.7458000", \
                        "0.0216540, 0.0277306, 0.0443055, 0.0924758, 0.2336550, 0.6327080, 1.7457300", \
                        "0.0220466, 0.0280620, 0.0445726, 0.0925968, 0.2337690, 0.6326800, 1.7457000", \
                        "0.0233771, 0.0292390, 0.0453997, 0.0928953, 0.2339740, 0.6329310, 1.7459000", \
                        "0.0264416, 0.0325454, 0.0480530, 0.0939248, 0.2341890, 0.6330530, 1.7458700");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
