/* anvil_sc_hd anvil_sc_hd__maj3_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2. */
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
    cell ("anvil_sc_hd__maj3_2") {
        area : 12.5120;
        leakage_power () {
            value : 1.0218582;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 1.0292256;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.0268010;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0588114;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.0218870;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0572672;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0570836;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0254975;
            when : "A&B&C";
        }
        cell_leakage_power : 0.5373039;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0035619;
            direction : "input";
            fall_capacitance : 0.0035483;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035755;
        }
        pin ("B") {
            capacitance : 0.0033751;
            direction : "input";
            fall_capacitance : 0.0033664;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033838;
        }
        pin ("C") {
            capacitance : 0.0015404;
            direction : "input";
            fall_capacitance : 0.0015394;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015413;
        }
        pin ("X") {
            direction : "output";
            function : "(!A&B&C) | (A&!B&C) | (A&B&!C) | (A&B&C)";
            max_capacitance : 0.3048800;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0273103, 0.0253391, 0.0200854, 0.0064349, -0.0315724, -0.1423804, -0.4663107", \
                        "0.0272018, 0.0252164, 0.0199888, 0.0063363, -0.0316693, -0.1425065, -0.4664101", \
                        "0.0270509, 0.0250713, 0.0198343, 0.0061640, -0.0318480, -0.1426594, -0.4665722", \
                        "0.0268668, 0.0248933, 0.0196407, 0.0059743, -0.0320519, -0.1428703, -0.4667848", \
                        "0.0267296, 0.0247516, 0.0195013, 0.0058204, -0.0322411, -0.1430921, -0.4669936", \
                        "0.0272416, 0.0252174, 0.0198495, 0.0059804, -0.0322609, -0.1431938, -0.4670203", \
                        "0.0295949, 0.0274458, 0.0217526, 0.0073016, -0.0314032, -0.1425112, -0.4662506");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0134841, 0.0150281, 0.0195775, 0.0329398, 0.0717202, 0.1835996, 0.5081688", \
                        "0.0134278, 0.0149729, 0.0195220, 0.0328841, 0.0716644, 0.1835492, 0.5081166", \
                        "0.0133602, 0.0149046, 0.0194544, 0.0328150, 0.0715901, 0.1834790, 0.5080500", \
                        "0.0132644, 0.0148068, 0.0193512, 0.0327004, 0.0714441, 0.1833494, 0.5079492", \
                        "0.0133228, 0.0148408, 0.0193267, 0.0325470, 0.0711269, 0.1829912, 0.5076540", \
                        "0.0138837, 0.0153453, 0.0197127, 0.0327270, 0.0711073, 0.1828670, 0.5078970", \
                        "0.0157456, 0.0170982, 0.0212797, 0.0339874, 0.0719236, 0.1834970, 0.5072886");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.3019190, 0.3092080, 0.3264240, 0.3625170, 0.4324950, 0.5729450, 0.9079720", \
                        "0.3056740, 0.3129540, 0.3301730, 0.3662850, 0.4362830, 0.5767530, 0.9117970", \
                        "0.3142540, 0.3215370, 0.3387420, 0.3748550, 0.4448890, 0.5854170, 0.9205300", \
                        "0.3337530, 0.3410390, 0.3582430, 0.3943310, 0.4643650, 0.6049150, 0.9400850", \
                        "0.3811850, 0.3884690, 0.4056710, 0.4417280, 0.5116750, 0.6522980, 0.9874500", \
                        "0.4892300, 0.4967560, 0.5144790, 0.5514270, 0.6222040, 0.7634720, 1.0986900", \
                        "0.6806590, 0.6890140, 0.7086950, 0.7496460, 0.8275070, 0.9771460, 1.3194600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1168830, 0.1224080, 0.1355490, 0.1649600, 0.2348730, 0.4254930, 0.9767710", \
                        "0.1216660, 0.1271880, 0.1403260, 0.1697390, 0.2396570, 0.4302810, 0.9815550", \
                        "0.1314910, 0.1370160, 0.1501650, 0.1795920, 0.2494980, 0.4401250, 0.9914010", \
                        "0.1520630, 0.1575880, 0.1707250, 0.2001480, 0.2700470, 0.4606810, 1.0119900", \
                        "0.1934100, 0.1992310, 0.2129320, 0.2430300, 0.3133250, 0.5039030, 1.0552600", \
                        "0.2563500, 0.2631410, 0.2788770, 0.3117300, 0.3841390, 0.5759970, 1.1273900", \
                        "0.3285920, 0.3369670, 0.3567950, 0.3968700, 0.4751570, 0.6677860, 1.2206200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0476279, 0.0518393, 0.0623507, 0.0863065, 0.1392430, 0.2730740, 0.6733940", \
                        "0.0476302, 0.0518476, 0.0623595, 0.0863187, 0.1392470, 0.2730710, 0.6733910", \
                        "0.0476326, 0.0518495, 0.0623832, 0.0863623, 0.1392910, 0.2730970, 0.6733950", \
                        "0.0476327, 0.0518463, 0.0623839, 0.0864556, 0.1395650, 0.2731660, 0.6734320", \
                        "0.0476438, 0.0518516, 0.0623955, 0.0865098, 0.1398410, 0.2735860, 0.6736100", \
                        "0.0514381, 0.0556076, 0.0660582, 0.0897278, 0.1419110, 0.2771510, 0.6747470", \
                        "0.0635786, 0.0678615, 0.0788500, 0.1037720, 0.1580450, 0.2906580, 0.6852720");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0275021, 0.0318899, 0.0432348, 0.0735728, 0.1638630, 0.4407550, 1.2577600", \
                        "0.0275137, 0.0319116, 0.0432559, 0.0735825, 0.1638690, 0.4407550, 1.2577600", \
                        "0.0275045, 0.0319161, 0.0433125, 0.0736431, 0.1638900, 0.4407610, 1.2577700", \
                        "0.0275268, 0.0319215, 0.0433246, 0.0738165, 0.1639160, 0.4407920, 1.2577700", \
                        "0.0297784, 0.0342836, 0.0456062, 0.0755845, 0.1647710, 0.4409950, 1.2578200", \
                        "0.0368253, 0.0418112, 0.0535134, 0.0824716, 0.1693770, 0.4422180, 1.2582200", \
                        "0.0500184, 0.0562442, 0.0705707, 0.1000680, 0.1799290, 0.4454490, 1.2611700");
                }
                sdf_cond : "!B && C";
                when : "!B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0260222, 0.0240635, 0.0188404, 0.0052387, -0.0327343, -0.1435531, -0.4675095", \
                        "0.0259533, 0.0239808, 0.0187830, 0.0051798, -0.0327939, -0.1436470, -0.4675810", \
                        "0.0258365, 0.0238692, 0.0186631, 0.0050394, -0.0329397, -0.1437671, -0.4677151", \
                        "0.0256797, 0.0237195, 0.0184996, 0.0048826, -0.0331116, -0.1439464, -0.4678965", \
                        "0.0255578, 0.0235933, 0.0183731, 0.0047417, -0.0332867, -0.1441535, -0.4680864", \
                        "0.0260554, 0.0240395, 0.0186921, 0.0048545, -0.0333586, -0.1442880, -0.4681328", \
                        "0.0283187, 0.0261720, 0.0204829, 0.0060361, -0.0326524, -0.1437827, -0.4675473");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0144804, 0.0160209, 0.0205615, 0.0339100, 0.0726908, 0.1846148, 0.5092542", \
                        "0.0143802, 0.0159197, 0.0204602, 0.0338065, 0.0725831, 0.1845032, 0.5091300", \
                        "0.0142773, 0.0158180, 0.0203583, 0.0337067, 0.0724750, 0.1843952, 0.5090148", \
                        "0.0141663, 0.0157035, 0.0202402, 0.0335647, 0.0723167, 0.1842476, 0.5088942", \
                        "0.0142306, 0.0157449, 0.0202242, 0.0334288, 0.0719828, 0.1838660, 0.5085702", \
                        "0.0148360, 0.0162952, 0.0206571, 0.0336610, 0.0720170, 0.1838300, 0.5088330", \
                        "0.0168026, 0.0181546, 0.0223347, 0.0350341, 0.0729545, 0.1845284, 0.5082696");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2898970, 0.2971320, 0.3142430, 0.3502120, 0.4201660, 0.5608580, 0.8961300", \
                        "0.2940480, 0.3012800, 0.3183930, 0.3543760, 0.4243390, 0.5650350, 0.9003100", \
                        "0.3038580, 0.3110900, 0.3281930, 0.3641670, 0.4341750, 0.5749530, 0.9103250", \
                        "0.3252260, 0.3324560, 0.3495660, 0.3855450, 0.4555630, 0.5964440, 0.9319800", \
                        "0.3740030, 0.3812320, 0.3983230, 0.4342540, 0.5042150, 0.6451550, 0.9807310", \
                        "0.4812730, 0.4887660, 0.5064440, 0.5434040, 0.6143290, 0.7560130, 1.0916400", \
                        "0.6668630, 0.6751950, 0.6949140, 0.7360050, 0.8143530, 0.9650700, 1.3080900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1166570, 0.1222370, 0.1354640, 0.1649540, 0.2349670, 0.4258230, 0.9773550", \
                        "0.1210000, 0.1265820, 0.1398070, 0.1692960, 0.2393090, 0.4301560, 0.9816560", \
                        "0.1299740, 0.1355530, 0.1487830, 0.1782860, 0.2482860, 0.4391300, 0.9906240", \
                        "0.1501140, 0.1556890, 0.1689040, 0.1983900, 0.2683950, 0.4592250, 1.0107500", \
                        "0.1912670, 0.1971250, 0.2108760, 0.2410020, 0.3113300, 0.5021290, 1.0536800", \
                        "0.2547610, 0.2615430, 0.2771750, 0.3097800, 0.3819880, 0.5738980, 1.1254800", \
                        "0.3294550, 0.3377500, 0.3573230, 0.3965790, 0.4738680, 0.6663000, 1.2191300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0465569, 0.0508037, 0.0613768, 0.0854604, 0.1386810, 0.2728560, 0.6729530", \
                        "0.0465599, 0.0508138, 0.0613899, 0.0854722, 0.1386870, 0.2728550, 0.6729530", \
                        "0.0465645, 0.0508100, 0.0613968, 0.0855309, 0.1387260, 0.2728760, 0.6729510", \
                        "0.0465591, 0.0508135, 0.0614110, 0.0855988, 0.1389720, 0.2730000, 0.6729990", \
                        "0.0465689, 0.0508230, 0.0614327, 0.0856651, 0.1395160, 0.2735320, 0.6731580", \
                        "0.0506823, 0.0549187, 0.0654490, 0.0893444, 0.1419640, 0.2768550, 0.6741940", \
                        "0.0632560, 0.0676890, 0.0788093, 0.1041700, 0.1587840, 0.2911210, 0.6861880");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0279580, 0.0323347, 0.0436305, 0.0738750, 0.1641610, 0.4411170, 1.2581100", \
                        "0.0279555, 0.0323579, 0.0436466, 0.0738749, 0.1641560, 0.4410940, 1.2580600", \
                        "0.0279448, 0.0323387, 0.0436811, 0.0739481, 0.1641820, 0.4410900, 1.2580500", \
                        "0.0279476, 0.0323379, 0.0436666, 0.0740603, 0.1642500, 0.4411230, 1.2580600", \
                        "0.0301413, 0.0346283, 0.0459166, 0.0758211, 0.1648820, 0.4413410, 1.2580900", \
                        "0.0369704, 0.0417247, 0.0533469, 0.0823163, 0.1692140, 0.4425700, 1.2585400", \
                        "0.0499131, 0.0559337, 0.0697180, 0.0985458, 0.1787480, 0.4452560, 1.2614700");
                }
                sdf_cond : "B && !C";
                when : "B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0270137, 0.0250423, 0.0197888, 0.0061363, -0.0318755, -0.1426921, -0.4666311", \
                        "0.0269089, 0.0249237, 0.0196954, 0.0060409, -0.0319677, -0.1428136, -0.4667303", \
                        "0.0266861, 0.0247057, 0.0194671, 0.0057938, -0.0322213, -0.1430363, -0.4669646", \
                        "0.0263842, 0.0244096, 0.0191572, 0.0054892, -0.0325433, -0.1433662, -0.4672946", \
                        "0.0261941, 0.0242163, 0.0189653, 0.0052847, -0.0327908, -0.1436528, -0.4675606", \
                        "0.0267674, 0.0247494, 0.0194018, 0.0055438, -0.0327268, -0.1436701, -0.4675124", \
                        "0.0304537, 0.0282281, 0.0223362, 0.0075439, -0.0314295, -0.1426867, -0.4665442");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0126664, 0.0142161, 0.0187831, 0.0321845, 0.0709853, 0.1828220, 0.5073390", \
                        "0.0126605, 0.0142103, 0.0187777, 0.0321798, 0.0709846, 0.1828292, 0.5073408", \
                        "0.0126011, 0.0141514, 0.0187203, 0.0321227, 0.0709259, 0.1827788, 0.5072922", \
                        "0.0124774, 0.0140244, 0.0185857, 0.0319629, 0.0707236, 0.1826042, 0.5071518", \
                        "0.0124797, 0.0140011, 0.0184968, 0.0317352, 0.0703405, 0.1822172, 0.5068404", \
                        "0.0130166, 0.0144765, 0.0188474, 0.0318742, 0.0702538, 0.1822550, 0.5073066", \
                        "0.0148973, 0.0162426, 0.0204139, 0.0331255, 0.0710740, 0.1825286, 0.5051070");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2991610, 0.3064540, 0.3236670, 0.3597150, 0.4295670, 0.5697970, 0.9045600", \
                        "0.3022070, 0.3094860, 0.3266940, 0.3627550, 0.4326200, 0.5728570, 0.9076140", \
                        "0.3098400, 0.3171110, 0.3342890, 0.3703150, 0.4401800, 0.5804230, 0.9151750", \
                        "0.3311330, 0.3384040, 0.3555730, 0.3915660, 0.4613610, 0.6016140, 0.9363720", \
                        "0.3886680, 0.3959430, 0.4131150, 0.4490920, 0.5188570, 0.6590950, 0.9938530", \
                        "0.5295040, 0.5369180, 0.5543210, 0.5904970, 0.6604140, 0.8010690, 1.1358100", \
                        "0.7686350, 0.7774400, 0.7981900, 0.8407310, 0.9196030, 1.0686800, 1.4102400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1078080, 0.1137160, 0.1277010, 0.1585350, 0.2298700, 0.4207200, 0.9717910", \
                        "0.1128210, 0.1187240, 0.1327030, 0.1635380, 0.2348870, 0.4257400, 0.9768040", \
                        "0.1226550, 0.1285570, 0.1425390, 0.1733800, 0.2447200, 0.4355840, 0.9866470", \
                        "0.1431290, 0.1490000, 0.1629290, 0.1937150, 0.2650660, 0.4559220, 1.0070300", \
                        "0.1820020, 0.1880450, 0.2025950, 0.2345320, 0.3067420, 0.4978220, 1.0489200", \
                        "0.2400790, 0.2469710, 0.2630110, 0.2972010, 0.3722450, 0.5656470, 1.1167000", \
                        "0.3030010, 0.3114910, 0.3317320, 0.3728290, 0.4539200, 0.6486410, 1.2023200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0476323, 0.0518448, 0.0623546, 0.0863105, 0.1392480, 0.2730810, 0.6734060", \
                        "0.0476294, 0.0518486, 0.0623621, 0.0863190, 0.1392470, 0.2730720, 0.6733940", \
                        "0.0476330, 0.0518454, 0.0623672, 0.0863649, 0.1392880, 0.2730920, 0.6733920", \
                        "0.0476351, 0.0518521, 0.0623876, 0.0864340, 0.1394900, 0.2731900, 0.6734070", \
                        "0.0476438, 0.0518564, 0.0623872, 0.0865030, 0.1400290, 0.2739080, 0.6735590", \
                        "0.0508058, 0.0548260, 0.0648984, 0.0882561, 0.1410850, 0.2764170, 0.6740750", \
                        "0.0722594, 0.0764650, 0.0870678, 0.1106660, 0.1617390, 0.2909400, 0.6860900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0289683, 0.0336440, 0.0453913, 0.0759780, 0.1654900, 0.4408790, 1.2575300", \
                        "0.0289705, 0.0336516, 0.0454121, 0.0759864, 0.1654930, 0.4408790, 1.2575300", \
                        "0.0289257, 0.0336146, 0.0454120, 0.0760611, 0.1655160, 0.4408840, 1.2575300", \
                        "0.0287390, 0.0334393, 0.0453261, 0.0761547, 0.1656730, 0.4408880, 1.2575400", \
                        "0.0303023, 0.0352880, 0.0478050, 0.0789681, 0.1672360, 0.4412570, 1.2575400", \
                        "0.0373402, 0.0424043, 0.0546860, 0.0855114, 0.1728050, 0.4443140, 1.2581300", \
                        "0.0510244, 0.0575000, 0.0720779, 0.1027180, 0.1842940, 0.4483050, 1.2621600");
                }
                sdf_cond : "!A && C";
                when : "!A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0240876, 0.0221429, 0.0169363, 0.0033404, -0.0346189, -0.1454882, -0.4695064", \
                        "0.0240104, 0.0220523, 0.0168699, 0.0032714, -0.0346871, -0.1455899, -0.4695853", \
                        "0.0238619, 0.0219083, 0.0167158, 0.0030967, -0.0348691, -0.1457447, -0.4697577", \
                        "0.0236731, 0.0217260, 0.0165200, 0.0029035, -0.0350790, -0.1459566, -0.4699726", \
                        "0.0235172, 0.0215669, 0.0163654, 0.0027331, -0.0352923, -0.1461812, -0.4701694", \
                        "0.0240275, 0.0220237, 0.0166937, 0.0028349, -0.0353733, -0.1462729, -0.4701793", \
                        "0.0262305, 0.0240894, 0.0184152, 0.0039907, -0.0346783, -0.1457532, -0.4695100");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0152105, 0.0167510, 0.0212918, 0.0346406, 0.0734232, 0.1853492, 0.5099904", \
                        "0.0151852, 0.0167270, 0.0212666, 0.0346145, 0.0733953, 0.1853222, 0.5099526", \
                        "0.0151226, 0.0166626, 0.0212027, 0.0345491, 0.0733208, 0.1852502, 0.5098734", \
                        "0.0149992, 0.0165386, 0.0210747, 0.0344021, 0.0731352, 0.1850756, 0.5097348", \
                        "0.0152012, 0.0167004, 0.0211370, 0.0342818, 0.0727484, 0.1844924, 0.5092308", \
                        "0.0160831, 0.0175062, 0.0218021, 0.0346937, 0.0729043, 0.1843628, 0.5090400", \
                        "0.0186174, 0.0199024, 0.0239668, 0.0365201, 0.0742354, 0.1856300, 0.5116050");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2486850, 0.2560490, 0.2737220, 0.3115490, 0.3854610, 0.5321560, 0.8727500", \
                        "0.2536850, 0.2610340, 0.2786740, 0.3164480, 0.3902420, 0.5367240, 0.8770860", \
                        "0.2642020, 0.2715380, 0.2891480, 0.3268610, 0.4006000, 0.5469670, 0.8871170", \
                        "0.2864110, 0.2937390, 0.3113340, 0.3490130, 0.4227010, 0.5690790, 0.9092200", \
                        "0.3366120, 0.3439090, 0.3614110, 0.3989230, 0.4724440, 0.6188590, 0.9590160", \
                        "0.4415510, 0.4489700, 0.4667400, 0.5048550, 0.5805300, 0.7286290, 1.0692700", \
                        "0.6190560, 0.6272370, 0.6467480, 0.6877970, 0.7676840, 0.9252650, 1.2770700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1141260, 0.1197070, 0.1329360, 0.1624290, 0.2324480, 0.4233130, 0.9748600", \
                        "0.1187490, 0.1243250, 0.1375510, 0.1670410, 0.2370610, 0.4279180, 0.9794260", \
                        "0.1292270, 0.1348040, 0.1480300, 0.1775190, 0.2475220, 0.4383780, 0.9898720", \
                        "0.1535640, 0.1591390, 0.1723560, 0.2018280, 0.2717710, 0.4626120, 1.0141500", \
                        "0.2053240, 0.2112280, 0.2249730, 0.2549280, 0.3249520, 0.5156920, 1.0672300", \
                        "0.2752730, 0.2825480, 0.2992060, 0.3325720, 0.4046130, 0.5966720, 1.1477200", \
                        "0.3522180, 0.3610180, 0.3820110, 0.4240140, 0.5024490, 0.6941050, 1.2496100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0460712, 0.0507739, 0.0625317, 0.0888469, 0.1448620, 0.2807010, 0.6774650", \
                        "0.0460720, 0.0507824, 0.0625367, 0.0888527, 0.1448680, 0.2807000, 0.6774640", \
                        "0.0460574, 0.0507649, 0.0625319, 0.0888972, 0.1448980, 0.2807190, 0.6774610", \
                        "0.0460072, 0.0507140, 0.0624645, 0.0888972, 0.1451120, 0.2808150, 0.6774990", \
                        "0.0457667, 0.0504582, 0.0622036, 0.0886506, 0.1454600, 0.2813870, 0.6776860", \
                        "0.0495161, 0.0540366, 0.0655723, 0.0926100, 0.1498990, 0.2851980, 0.6791490", \
                        "0.0623275, 0.0668063, 0.0781155, 0.1044450, 0.1631510, 0.3033500, 0.6965900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0279569, 0.0323434, 0.0436321, 0.0738789, 0.1641700, 0.4411320, 1.2581400", \
                        "0.0279670, 0.0323588, 0.0436580, 0.0738814, 0.1641600, 0.4411050, 1.2580900", \
                        "0.0279669, 0.0323656, 0.0436784, 0.0739702, 0.1641800, 0.4410910, 1.2580600", \
                        "0.0279403, 0.0323138, 0.0436792, 0.0740253, 0.1642720, 0.4411120, 1.2580500", \
                        "0.0312402, 0.0355184, 0.0464761, 0.0759218, 0.1650730, 0.4412700, 1.2581100", \
                        "0.0413794, 0.0463585, 0.0576599, 0.0848977, 0.1698980, 0.4434340, 1.2582400", \
                        "0.0566006, 0.0628734, 0.0774775, 0.1060890, 0.1816470, 0.4459860, 1.2613700");
                }
                sdf_cond : "A && !C";
                when : "A&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0225005, 0.0205403, 0.0153217, 0.0017098, -0.0362888, -0.1471493, -0.4711234", \
                        "0.0224487, 0.0204822, 0.0152735, 0.0016613, -0.0363356, -0.1472065, -0.4711693", \
                        "0.0223274, 0.0203612, 0.0151479, 0.0015254, -0.0364726, -0.1473320, -0.4712978", \
                        "0.0221692, 0.0202053, 0.0149837, 0.0013627, -0.0366506, -0.1475152, -0.4714781", \
                        "0.0221080, 0.0201427, 0.0149216, 0.0012803, -0.0367802, -0.1476684, -0.4715980", \
                        "0.0228978, 0.0208746, 0.0155169, 0.0016529, -0.0366322, -0.1475991, -0.4714454", \
                        "0.0266674, 0.0244355, 0.0185234, 0.0036917, -0.0352986, -0.1465364, -0.4704131");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0147234, 0.0162702, 0.0208323, 0.0342246, 0.0730096, 0.1848488, 0.5093802", \
                        "0.0147322, 0.0162794, 0.0208409, 0.0342327, 0.0730177, 0.1848614, 0.5093910", \
                        "0.0147079, 0.0162554, 0.0208166, 0.0342035, 0.0729743, 0.1848272, 0.5093658", \
                        "0.0146779, 0.0162187, 0.0207592, 0.0340901, 0.0727851, 0.1846634, 0.5092542", \
                        "0.0150664, 0.0165519, 0.0209752, 0.0340936, 0.0725783, 0.1842602, 0.5089266", \
                        "0.0162217, 0.0176099, 0.0218584, 0.0347020, 0.0728589, 0.1843016, 0.5090508", \
                        "0.0191993, 0.0204104, 0.0243639, 0.0368044, 0.0744047, 0.1856426, 0.5103900");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2624920, 0.2697110, 0.2867660, 0.3225770, 0.3921830, 0.5323310, 0.8669540", \
                        "0.2665280, 0.2737370, 0.2907870, 0.3266050, 0.3962250, 0.5363780, 0.8709990", \
                        "0.2759310, 0.2831330, 0.3001640, 0.3359480, 0.4055730, 0.5457310, 0.8803490", \
                        "0.2996960, 0.3069000, 0.3239220, 0.3596880, 0.4292420, 0.5694180, 0.9040410", \
                        "0.3595170, 0.3667260, 0.3837530, 0.4195030, 0.4890050, 0.6292030, 0.9638390", \
                        "0.4993860, 0.5068010, 0.5242540, 0.5605670, 0.6305000, 0.7711780, 1.1058400", \
                        "0.7280000, 0.7368370, 0.7577130, 0.8005790, 0.8799220, 1.0293400, 1.3706900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0997076, 0.1058420, 0.1201170, 0.1511660, 0.2225750, 0.4134310, 0.9645180", \
                        "0.1043480, 0.1104790, 0.1247510, 0.1558010, 0.2272180, 0.4180750, 0.9691590", \
                        "0.1149520, 0.1210850, 0.1353560, 0.1663940, 0.2377910, 0.4286580, 0.9797480", \
                        "0.1395910, 0.1457120, 0.1599520, 0.1909230, 0.2622510, 0.4531130, 1.0042700", \
                        "0.1875950, 0.1943600, 0.2096230, 0.2416010, 0.3134220, 0.5042260, 1.0554200", \
                        "0.2490910, 0.2574720, 0.2764900, 0.3133960, 0.3883420, 0.5804290, 1.1315000", \
                        "0.3133670, 0.3233980, 0.3470300, 0.3943070, 0.4790470, 0.6723020, 1.2258100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0465582, 0.0508018, 0.0613772, 0.0854605, 0.1386890, 0.2728610, 0.6729530", \
                        "0.0465619, 0.0508101, 0.0613906, 0.0854725, 0.1386970, 0.2728610, 0.6729520", \
                        "0.0465648, 0.0508145, 0.0613950, 0.0855193, 0.1387430, 0.2728870, 0.6729560", \
                        "0.0465599, 0.0508163, 0.0614079, 0.0855684, 0.1389270, 0.2730150, 0.6729890", \
                        "0.0465716, 0.0508165, 0.0614250, 0.0856111, 0.1395480, 0.2733790, 0.6731750", \
                        "0.0510834, 0.0551309, 0.0652731, 0.0886043, 0.1412280, 0.2765660, 0.6742120", \
                        "0.0728795, 0.0771674, 0.0879506, 0.1118600, 0.1628340, 0.2922140, 0.6865360");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0301221, 0.0348132, 0.0463199, 0.0764438, 0.1656430, 0.4408950, 1.2575300", \
                        "0.0301222, 0.0348357, 0.0463484, 0.0764610, 0.1656500, 0.4408960, 1.2575300", \
                        "0.0301331, 0.0348233, 0.0463888, 0.0765198, 0.1656780, 0.4409020, 1.2575300", \
                        "0.0301466, 0.0348776, 0.0464599, 0.0766916, 0.1658440, 0.4409240, 1.2575200", \
                        "0.0355700, 0.0402415, 0.0512638, 0.0799913, 0.1671720, 0.4412070, 1.2575800", \
                        "0.0478876, 0.0535686, 0.0657998, 0.0922535, 0.1739360, 0.4432140, 1.2579100", \
                        "0.0667364, 0.0734965, 0.0893906, 0.1189910, 0.1907770, 0.4481510, 1.2609000");
                }
                sdf_cond : "!A && B";
                when : "!A&B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0215735, 0.0196230, 0.0144052, 0.0007757, -0.0372147, -0.1481130, -0.4721391", \
                        "0.0215111, 0.0195536, 0.0143458, 0.0007147, -0.0372734, -0.1481827, -0.4721978", \
                        "0.0213813, 0.0194245, 0.0142101, 0.0005657, -0.0374269, -0.1483223, -0.4723405", \
                        "0.0212342, 0.0192780, 0.0140527, 0.0004030, -0.0376123, -0.1485085, -0.4725227", \
                        "0.0212071, 0.0192477, 0.0140149, 0.0003281, -0.0377470, -0.1486496, -0.4726233", \
                        "0.0222959, 0.0202505, 0.0148152, 0.0008062, -0.0375367, -0.1485225, -0.4724129", \
                        "0.0264118, 0.0241565, 0.0181562, 0.0030725, -0.0360980, -0.1474245, -0.4713025");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0155745, 0.0171185, 0.0216680, 0.0350299, 0.0738030, 0.1856822, 0.5102604", \
                        "0.0155877, 0.0171315, 0.0216808, 0.0350422, 0.0738143, 0.1856984, 0.5102748", \
                        "0.0155731, 0.0171176, 0.0216666, 0.0350243, 0.0737852, 0.1856732, 0.5102550", \
                        "0.0155338, 0.0170760, 0.0216162, 0.0349423, 0.0736613, 0.1855634, 0.5101938", \
                        "0.0158774, 0.0173736, 0.0218095, 0.0349385, 0.0734074, 0.1851656, 0.5098662", \
                        "0.0168967, 0.0183128, 0.0226036, 0.0354833, 0.0736743, 0.1851656, 0.5099796", \
                        "0.0195322, 0.0208065, 0.0248571, 0.0373975, 0.0750819, 0.1864562, 0.5111028");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2365410, 0.2439320, 0.2616970, 0.2997250, 0.3736580, 0.5199910, 0.8598450", \
                        "0.2403780, 0.2477610, 0.2655210, 0.3035580, 0.3775050, 0.5238400, 0.8636900", \
                        "0.2495890, 0.2569620, 0.2747050, 0.3127100, 0.3866490, 0.5329840, 0.8728200", \
                        "0.2734210, 0.2807980, 0.2985400, 0.3365340, 0.4103800, 0.5567130, 0.8965480", \
                        "0.3337300, 0.3411060, 0.3588530, 0.3968370, 0.4706540, 0.6169750, 0.9568110", \
                        "0.4698070, 0.4775590, 0.4960820, 0.5353160, 0.6102850, 0.7575090, 1.0976000", \
                        "0.6846310, 0.6938320, 0.7160110, 0.7628360, 0.8493070, 1.0077800, 1.3561400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1046200, 0.1101450, 0.1232860, 0.1526980, 0.2226010, 0.4132200, 0.9645110", \
                        "0.1092810, 0.1148030, 0.1279430, 0.1573540, 0.2272610, 0.4178820, 0.9691710", \
                        "0.1199160, 0.1254400, 0.1385800, 0.1679880, 0.2378720, 0.4284950, 0.9797900", \
                        "0.1445840, 0.1501060, 0.1632300, 0.1925980, 0.2624340, 0.4530330, 1.0043800", \
                        "0.1948460, 0.2007740, 0.2145340, 0.2445330, 0.3146100, 0.5050750, 1.0564800", \
                        "0.2608030, 0.2681540, 0.2849780, 0.3185800, 0.3907020, 0.5820860, 1.1334200", \
                        "0.3308240, 0.3397060, 0.3609380, 0.4035550, 0.4825760, 0.6739740, 1.2284400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0465317, 0.0513187, 0.0632604, 0.0897313, 0.1455630, 0.2810820, 0.6775900", \
                        "0.0465395, 0.0513288, 0.0632729, 0.0897471, 0.1455730, 0.2810810, 0.6775880", \
                        "0.0465444, 0.0513458, 0.0633053, 0.0898094, 0.1456110, 0.2811060, 0.6775910", \
                        "0.0465658, 0.0513702, 0.0633537, 0.0899217, 0.1458480, 0.2812260, 0.6776190", \
                        "0.0466057, 0.0514190, 0.0634380, 0.0900466, 0.1464510, 0.2819740, 0.6778140", \
                        "0.0535221, 0.0581482, 0.0697199, 0.0953599, 0.1500330, 0.2853320, 0.6792380", \
                        "0.0768534, 0.0818971, 0.0947020, 0.1220050, 0.1758540, 0.3044690, 0.6940710");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0274990, 0.0318852, 0.0432312, 0.0735711, 0.1638650, 0.4407550, 1.2577600", \
                        "0.0275055, 0.0319148, 0.0432598, 0.0735865, 0.1638680, 0.4407560, 1.2577600", \
                        "0.0275166, 0.0319087, 0.0433107, 0.0736753, 0.1638870, 0.4407610, 1.2577700", \
                        "0.0275152, 0.0319167, 0.0433056, 0.0738143, 0.1640320, 0.4407770, 1.2577700", \
                        "0.0314508, 0.0357461, 0.0466148, 0.0760162, 0.1649650, 0.4409590, 1.2578200", \
                        "0.0418929, 0.0469248, 0.0583025, 0.0853903, 0.1697170, 0.4425450, 1.2580800", \
                        "0.0575697, 0.0638999, 0.0786960, 0.1075560, 0.1825570, 0.4459180, 1.2610700");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
