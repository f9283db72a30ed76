/* anvil_sc_hd anvil_sc_hd__ha_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 49ce12cde34c58d7 */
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
    cell ("anvil_sc_hd__ha_2") {
        area : 21.2704;
        leakage_power () {
            value : 1.6138368;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.8669754;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.8605170;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.8620614;
            when : "A&B";
        }
        cell_leakage_power : 1.0508477;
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
            capacitance : 0.0038544;
            direction : "input";
            fall_capacitance : 0.0038461;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038627;
        }
        pin ("B") {
            capacitance : 0.0031105;
            direction : "input";
            fall_capacitance : 0.0031366;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030844;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.2957250;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0205080, 0.0188468, 0.0143431, 0.0015657, -0.0353856, -0.1429506, -0.4566411", \
                        "0.0204068, 0.0188026, 0.0143055, 0.0015624, -0.0352853, -0.1435563, -0.4567095", \
                        "0.0203457, 0.0187286, 0.0142268, 0.0015059, -0.0354463, -0.1428759, -0.4566510", \
                        "0.0202558, 0.0186386, 0.0141355, 0.0014100, -0.0355074, -0.1430262, -0.4567446", \
                        "0.0201946, 0.0185698, 0.0140482, 0.0012777, -0.0356771, -0.1437291, -0.4570389", \
                        "0.0207764, 0.0190693, 0.0143906, 0.0014186, -0.0356867, -0.1434528, -0.4571424", \
                        "0.0226198, 0.0207897, 0.0158256, 0.0024228, -0.0350025, -0.1430514, -0.4593609");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0154546, 0.0169756, 0.0214662, 0.0346865, 0.0727323, 0.1820619, 0.4952466", \
                        "0.0154229, 0.0169258, 0.0214140, 0.0346067, 0.0725445, 0.1817010, 0.4952412", \
                        "0.0153554, 0.0168561, 0.0213420, 0.0345322, 0.0723906, 0.1818063, 0.4950441", \
                        "0.0152352, 0.0167350, 0.0212174, 0.0343888, 0.0723200, 0.1813293, 0.4949775", \
                        "0.0151623, 0.0166495, 0.0211006, 0.0342104, 0.0719822, 0.1801575, 0.4938723", \
                        "0.0153824, 0.0168384, 0.0212285, 0.0342229, 0.0719228, 0.1806777, 0.4917339", \
                        "0.0163274, 0.0177126, 0.0219918, 0.0348183, 0.0722948, 0.1808973, 0.4932099");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1631510, 0.1690100, 0.1825860, 0.2104440, 0.2664070, 0.3894300, 0.7043790", \
                        "0.1679070, 0.1737930, 0.1874140, 0.2154840, 0.2707400, 0.3936500, 0.7108400", \
                        "0.1796140, 0.1854880, 0.1991210, 0.2272550, 0.2827680, 0.4038240, 0.7230960", \
                        "0.2080270, 0.2139000, 0.2275270, 0.2556680, 0.3113760, 0.4335810, 0.7441650", \
                        "0.2762110, 0.2820640, 0.2956340, 0.3237050, 0.3795840, 0.5027680, 0.8145210", \
                        "0.4094880, 0.4163430, 0.4320040, 0.4635270, 0.5233540, 0.6489570, 0.9649660", \
                        "0.6104910, 0.6191010, 0.6388990, 0.6785990, 0.7508270, 0.8883380, 1.2108700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1239270, 0.1302840, 0.1452490, 0.1784600, 0.2573030, 0.4711920, 1.0812100", \
                        "0.1286390, 0.1349990, 0.1499670, 0.1832230, 0.2612490, 0.4748090, 1.0837200", \
                        "0.1380210, 0.1443790, 0.1593640, 0.1926930, 0.2717580, 0.4849350, 1.0951200", \
                        "0.1581480, 0.1645040, 0.1794800, 0.2127660, 0.2917790, 0.5058680, 1.1209200", \
                        "0.1995050, 0.2061770, 0.2217340, 0.2556790, 0.3347620, 0.5483070, 1.1580600", \
                        "0.2638680, 0.2715950, 0.2892990, 0.3261700, 0.4076930, 0.6222580, 1.2352900", \
                        "0.3406500, 0.3501220, 0.3723400, 0.4168510, 0.5044180, 0.7197770, 1.3312400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0297075, 0.0333901, 0.0423287, 0.0626361, 0.1117080, 0.2450560, 0.6445990", \
                        "0.0297072, 0.0334005, 0.0423207, 0.0626664, 0.1113320, 0.2456740, 0.6448460", \
                        "0.0297119, 0.0334031, 0.0423301, 0.0626057, 0.1113560, 0.2452090, 0.6438950", \
                        "0.0297164, 0.0334033, 0.0423657, 0.0627504, 0.1113650, 0.2447780, 0.6438850", \
                        "0.0298248, 0.0335221, 0.0425095, 0.0628527, 0.1118840, 0.2455380, 0.6413700", \
                        "0.0398701, 0.0436039, 0.0525890, 0.0724653, 0.1194040, 0.2484100, 0.6456000", \
                        "0.0593478, 0.0637001, 0.0741775, 0.0966276, 0.1441970, 0.2680250, 0.6500350");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0301070, 0.0352194, 0.0483028, 0.0829109, 0.1853520, 0.4940910, 1.3995600", \
                        "0.0301054, 0.0352342, 0.0482963, 0.0829139, 0.1853080, 0.4938250, 1.4010500", \
                        "0.0301107, 0.0352376, 0.0483161, 0.0829279, 0.1853150, 0.4936470, 1.4010100", \
                        "0.0301243, 0.0352412, 0.0483080, 0.0829134, 0.1851140, 0.4938950, 1.4000300", \
                        "0.0323649, 0.0375592, 0.0506155, 0.0846814, 0.1857550, 0.4937590, 1.4004700", \
                        "0.0393956, 0.0451371, 0.0586055, 0.0920018, 0.1905990, 0.4957880, 1.4010900", \
                        "0.0528024, 0.0600483, 0.0761923, 0.1098250, 0.2015030, 0.4985140, 1.4024400");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0192407, 0.0176130, 0.0131428, 0.0004248, -0.0366515, -0.1439388, -0.4580640", \
                        "0.0191700, 0.0175728, 0.0130955, 0.0003777, -0.0365394, -0.1445796, -0.4578462", \
                        "0.0190946, 0.0174931, 0.0130159, 0.0003139, -0.0366414, -0.1441440, -0.4581576", \
                        "0.0190237, 0.0174185, 0.0129337, 0.0002137, -0.0367407, -0.1446012, -0.4583754", \
                        "0.0190508, 0.0174300, 0.0129139, 0.0001374, -0.0368216, -0.1447677, -0.4584735", \
                        "0.0197466, 0.0180352, 0.0133443, 0.0003580, -0.0368022, -0.1445859, -0.4583178", \
                        "0.0215722, 0.0197332, 0.0147632, 0.0013436, -0.0360631, -0.1437057, -0.4617585");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0157829, 0.0172823, 0.0217689, 0.0349887, 0.0729918, 0.1823157, 0.4955625", \
                        "0.0157479, 0.0172513, 0.0217406, 0.0349220, 0.0728628, 0.1820718, 0.4955283", \
                        "0.0157035, 0.0172034, 0.0216884, 0.0348719, 0.0727671, 0.1820592, 0.4955535", \
                        "0.0156190, 0.0171168, 0.0215977, 0.0347637, 0.0726535, 0.1816605, 0.4952232", \
                        "0.0156890, 0.0171665, 0.0215976, 0.0346663, 0.0723987, 0.1805589, 0.4945428", \
                        "0.0161628, 0.0175986, 0.0219469, 0.0348849, 0.0724907, 0.1811214, 0.4921677", \
                        "0.0175555, 0.0189059, 0.0231126, 0.0358504, 0.0732253, 0.1817046, 0.4946688");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1451540, 0.1508580, 0.1641560, 0.1916180, 0.2467630, 0.3692630, 0.6847330", \
                        "0.1500510, 0.1557800, 0.1691070, 0.1967130, 0.2512780, 0.3736910, 0.6914470", \
                        "0.1616490, 0.1673690, 0.1806970, 0.2083590, 0.2631910, 0.3838860, 0.7003420", \
                        "0.1898900, 0.1956110, 0.2089330, 0.2365720, 0.2915890, 0.4133460, 0.7230620", \
                        "0.2576760, 0.2633740, 0.2766480, 0.3042650, 0.3594930, 0.4816910, 0.7925930", \
                        "0.3813730, 0.3882680, 0.4041140, 0.4361010, 0.4964690, 0.6225620, 0.9392760", \
                        "0.5659080, 0.5744960, 0.5944370, 0.6347760, 0.7083430, 0.8473380, 1.1697800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1151310, 0.1214810, 0.1364220, 0.1695770, 0.2483880, 0.4619770, 1.0718800", \
                        "0.1194820, 0.1258360, 0.1408020, 0.1740230, 0.2525140, 0.4657700, 1.0753100", \
                        "0.1297550, 0.1361140, 0.1510890, 0.1843720, 0.2630950, 0.4754570, 1.0854600", \
                        "0.1540840, 0.1604370, 0.1754040, 0.2086570, 0.2874650, 0.5005040, 1.1078700", \
                        "0.2053300, 0.2121160, 0.2277780, 0.2616650, 0.3404990, 0.5539460, 1.1621000", \
                        "0.2747300, 0.2831000, 0.3021300, 0.3400840, 0.4215850, 0.6359190, 1.2483700", \
                        "0.3525860, 0.3627130, 0.3866910, 0.4345380, 0.5237100, 0.7386100, 1.3490000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0282667, 0.0319665, 0.0409362, 0.0613184, 0.1105580, 0.2445710, 0.6440140", \
                        "0.0282686, 0.0319677, 0.0409396, 0.0613321, 0.1104290, 0.2439580, 0.6433500", \
                        "0.0282749, 0.0319712, 0.0409334, 0.0612331, 0.1103180, 0.2441160, 0.6428650", \
                        "0.0282935, 0.0319920, 0.0409732, 0.0614096, 0.1103640, 0.2447310, 0.6430460", \
                        "0.0288255, 0.0324976, 0.0414258, 0.0617310, 0.1108960, 0.2443130, 0.6422630", \
                        "0.0403553, 0.0442215, 0.0534116, 0.0736004, 0.1198190, 0.2484530, 0.6451550", \
                        "0.0599188, 0.0644033, 0.0753373, 0.0986490, 0.1468560, 0.2702550, 0.6536730");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0301070, 0.0352413, 0.0482983, 0.0829618, 0.1851540, 0.4936160, 1.4007200", \
                        "0.0301012, 0.0352314, 0.0482949, 0.0829792, 0.1851610, 0.4941010, 1.4010100", \
                        "0.0301117, 0.0352274, 0.0483138, 0.0829491, 0.1851500, 0.4938750, 1.4006300", \
                        "0.0301155, 0.0352493, 0.0483028, 0.0830249, 0.1852750, 0.4935710, 1.4009900", \
                        "0.0338793, 0.0389373, 0.0516252, 0.0851368, 0.1860690, 0.4938950, 1.4009900", \
                        "0.0445509, 0.0505094, 0.0637778, 0.0952039, 0.1917530, 0.4956900, 1.4012600", \
                        "0.0602685, 0.0678310, 0.0850902, 0.1184650, 0.2051660, 0.4996850, 1.4028200");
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
            max_capacitance : 0.3122050;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0256585, 0.0235402, 0.0183346, 0.0046190, -0.0339890, -0.1472546, -0.4798242", \
                        "0.0253181, 0.0234560, 0.0182575, 0.0045166, -0.0340358, -0.1476103, -0.4801009", \
                        "0.0252371, 0.0233258, 0.0181380, 0.0044143, -0.0342549, -0.1474891, -0.4802582", \
                        "0.0250790, 0.0231271, 0.0179362, 0.0042102, -0.0344923, -0.1478736, -0.4803730", \
                        "0.0249494, 0.0229892, 0.0178032, 0.0040624, -0.0346775, -0.1479251, -0.4806785", \
                        "0.0254050, 0.0233921, 0.0180955, 0.0041902, -0.0346989, -0.1480459, -0.4803698", \
                        "0.0274997, 0.0253647, 0.0197620, 0.0053413, -0.0339386, -0.1474852, -0.4795852");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0140110, 0.0155537, 0.0201851, 0.0338672, 0.0736168, 0.1889044, 0.5206941", \
                        "0.0139051, 0.0154813, 0.0201081, 0.0337137, 0.0733470, 0.1888054, 0.5208111", \
                        "0.0138380, 0.0154086, 0.0200255, 0.0336084, 0.0730880, 0.1888792, 0.5207067", \
                        "0.0137499, 0.0153089, 0.0199232, 0.0334851, 0.0730507, 0.1877488, 0.5202045", \
                        "0.0137748, 0.0153106, 0.0198671, 0.0333166, 0.0726398, 0.1858786, 0.5183901", \
                        "0.0142044, 0.0156845, 0.0201364, 0.0333985, 0.0725278, 0.1870378, 0.5144715", \
                        "0.0157531, 0.0171308, 0.0214151, 0.0344045, 0.0731551, 0.1872250, 0.5169357");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2989970, 0.3061240, 0.3233470, 0.3587550, 0.4285990, 0.5698020, 0.9126880", \
                        "0.3021210, 0.3096120, 0.3269100, 0.3627090, 0.4319880, 0.5731320, 0.9173810", \
                        "0.3112630, 0.3187360, 0.3360350, 0.3719410, 0.4413300, 0.5808560, 0.9269670", \
                        "0.3319640, 0.3393350, 0.3566650, 0.3925650, 0.4620220, 0.6034720, 0.9405530", \
                        "0.3802140, 0.3875560, 0.4048980, 0.4407850, 0.5101400, 0.6520780, 0.9996640", \
                        "0.4877030, 0.4952330, 0.5131220, 0.5499400, 0.6203140, 0.7625610, 1.1065300", \
                        "0.6759840, 0.6844820, 0.7044750, 0.7454350, 0.8228620, 0.9731700, 1.3232400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1170100, 0.1229070, 0.1370030, 0.1692030, 0.2489370, 0.4715180, 1.1180400", \
                        "0.1222860, 0.1281910, 0.1423120, 0.1745170, 0.2535190, 0.4757380, 1.1225600", \
                        "0.1334740, 0.1393860, 0.1535250, 0.1858530, 0.2656880, 0.4875160, 1.1339400", \
                        "0.1553040, 0.1612110, 0.1753420, 0.2076380, 0.2874230, 0.5113880, 1.1620600", \
                        "0.1975950, 0.2037980, 0.2184560, 0.2513190, 0.3311310, 0.5537280, 1.2015700", \
                        "0.2614080, 0.2686620, 0.2853800, 0.3208690, 0.4024920, 0.6258380, 1.2774600", \
                        "0.3340160, 0.3430650, 0.3642680, 0.4069540, 0.4934820, 0.7166100, 1.3657700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0462023, 0.0503832, 0.0607552, 0.0844011, 0.1377940, 0.2759180, 0.6916230", \
                        "0.0462053, 0.0503839, 0.0607570, 0.0844959, 0.1377830, 0.2765420, 0.6919990", \
                        "0.0462006, 0.0503839, 0.0607557, 0.0844863, 0.1378360, 0.2761950, 0.6909460", \
                        "0.0462085, 0.0503856, 0.0607474, 0.0844899, 0.1380660, 0.2756180, 0.6891910", \
                        "0.0462117, 0.0503773, 0.0607699, 0.0845030, 0.1381230, 0.2756870, 0.6919020", \
                        "0.0498990, 0.0540485, 0.0643456, 0.0877931, 0.1401750, 0.2782280, 0.6923960", \
                        "0.0620049, 0.0663241, 0.0771560, 0.1017240, 0.1559170, 0.2916340, 0.6984720");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0274902, 0.0323940, 0.0452454, 0.0806720, 0.1875940, 0.5147050, 1.4784300", \
                        "0.0275212, 0.0324150, 0.0452816, 0.0806806, 0.1878070, 0.5144090, 1.4784800", \
                        "0.0275599, 0.0324517, 0.0453006, 0.0807372, 0.1878620, 0.5146770, 1.4780000", \
                        "0.0275545, 0.0324503, 0.0453508, 0.0807361, 0.1876830, 0.5147600, 1.4785200", \
                        "0.0296249, 0.0345968, 0.0474328, 0.0822636, 0.1881190, 0.5147730, 1.4765100", \
                        "0.0363818, 0.0417657, 0.0548621, 0.0885438, 0.1919310, 0.5152310, 1.4766100", \
                        "0.0493389, 0.0561157, 0.0717760, 0.1048620, 0.2003760, 0.5175770, 1.4776600");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0138346, 0.0122608, 0.0077437, -0.0052529, -0.0435147, -0.1562913, -0.4896000", \
                        "0.0138029, 0.0122110, 0.0076915, -0.0053328, -0.0437025, -0.1566522, -0.4896054", \
                        "0.0137354, 0.0121412, 0.0076195, -0.0054073, -0.0438564, -0.1565469, -0.4898025", \
                        "0.0136152, 0.0120201, 0.0074950, -0.0055507, -0.0439269, -0.1570239, -0.4898691", \
                        "0.0135423, 0.0119347, 0.0073782, -0.0057290, -0.0442648, -0.1581957, -0.4909743", \
                        "0.0137624, 0.0121235, 0.0075061, -0.0057166, -0.0443242, -0.1576755, -0.4931127", \
                        "0.0147074, 0.0129978, 0.0082693, -0.0051212, -0.0439522, -0.1574559, -0.4916367");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0221280, 0.0235616, 0.0280655, 0.0415052, 0.0808614, 0.1954026, 0.5282055", \
                        "0.0220268, 0.0235174, 0.0280279, 0.0415019, 0.0809617, 0.1947969, 0.5281371", \
                        "0.0219657, 0.0234435, 0.0279492, 0.0414454, 0.0808007, 0.1954773, 0.5281956", \
                        "0.0218758, 0.0233535, 0.0278579, 0.0413495, 0.0807395, 0.1953270, 0.5281020", \
                        "0.0218146, 0.0232846, 0.0277706, 0.0412172, 0.0805699, 0.1946241, 0.5278077", \
                        "0.0223964, 0.0237841, 0.0281130, 0.0413581, 0.0805603, 0.1949004, 0.5277042", \
                        "0.0242398, 0.0255046, 0.0295480, 0.0423623, 0.0812445, 0.1953018, 0.5254857");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2537240, 0.2585450, 0.2696660, 0.2923140, 0.3417790, 0.4625310, 0.7947110", \
                        "0.2584510, 0.2632720, 0.2743930, 0.2970900, 0.3457630, 0.4658780, 0.8028660", \
                        "0.2677820, 0.2726020, 0.2837350, 0.3065100, 0.3562420, 0.4759390, 0.8098320", \
                        "0.2874790, 0.2923000, 0.3034230, 0.3261990, 0.3758410, 0.4966210, 0.8365680", \
                        "0.3303640, 0.3351500, 0.3462140, 0.3688850, 0.4184590, 0.5386900, 0.8737440", \
                        "0.4058450, 0.4104200, 0.4210320, 0.4430650, 0.4921500, 0.6119540, 0.9574110", \
                        "0.5089460, 0.5131660, 0.5227790, 0.5432060, 0.5913360, 0.7108690, 1.0504400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2981410, 0.3037500, 0.3168610, 0.3457060, 0.4205290, 0.6414830, 1.2884900", \
                        "0.3029390, 0.3086020, 0.3217680, 0.3508260, 0.4249510, 0.6453240, 1.2940200", \
                        "0.3147580, 0.3204050, 0.3335760, 0.3627220, 0.4370900, 0.6557650, 1.3173700", \
                        "0.3432110, 0.3488610, 0.3620350, 0.3912090, 0.4657820, 0.6859460, 1.3355900", \
                        "0.4109820, 0.4166340, 0.4298230, 0.4590190, 0.5337140, 0.7541130, 1.3953400", \
                        "0.5556150, 0.5611340, 0.5739330, 0.6023110, 0.6760270, 0.8947510, 1.5301700", \
                        "0.7888640, 0.7944950, 0.8070020, 0.8333140, 0.9038780, 1.1216800, 1.7641700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0256776, 0.0291284, 0.0376807, 0.0571806, 0.1049730, 0.2447930, 0.6747720", \
                        "0.0256757, 0.0291365, 0.0376612, 0.0572105, 0.1048110, 0.2440880, 0.6751610", \
                        "0.0256730, 0.0291341, 0.0376749, 0.0572472, 0.1048700, 0.2449940, 0.6751630", \
                        "0.0256923, 0.0291450, 0.0376766, 0.0572561, 0.1047480, 0.2451020, 0.6730000", \
                        "0.0257598, 0.0292109, 0.0377320, 0.0573378, 0.1049090, 0.2448780, 0.6758610", \
                        "0.0262266, 0.0297054, 0.0382560, 0.0578038, 0.1047730, 0.2444470, 0.6766150", \
                        "0.0277452, 0.0312012, 0.0398825, 0.0594115, 0.1065520, 0.2459080, 0.6720300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0302114, 0.0350661, 0.0477312, 0.0827207, 0.1883570, 0.5145640, 1.4779100", \
                        "0.0302187, 0.0350450, 0.0477505, 0.0827604, 0.1885520, 0.5140600, 1.4773300", \
                        "0.0302120, 0.0350471, 0.0477373, 0.0827617, 0.1885780, 0.5144190, 1.4781100", \
                        "0.0302122, 0.0350486, 0.0477545, 0.0827876, 0.1884640, 0.5146680, 1.4781500", \
                        "0.0302702, 0.0350904, 0.0478206, 0.0828156, 0.1886390, 0.5142140, 1.4781700", \
                        "0.0311299, 0.0359473, 0.0486079, 0.0834021, 0.1889610, 0.5143660, 1.4764800", \
                        "0.0347644, 0.0396704, 0.0521232, 0.0859240, 0.1898310, 0.5140540, 1.4766500");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0242384, 0.0221209, 0.0169025, 0.0032442, -0.0354256, -0.1484019, -0.4814352", \
                        "0.0239692, 0.0220930, 0.0168937, 0.0031864, -0.0354272, -0.1487520, -0.4815634", \
                        "0.0239085, 0.0219892, 0.0167986, 0.0030586, -0.0356038, -0.1488991, -0.4816933", \
                        "0.0237969, 0.0218462, 0.0166532, 0.0029281, -0.0357618, -0.1490908, -0.4816984", \
                        "0.0237704, 0.0218135, 0.0166296, 0.0028883, -0.0358711, -0.1491574, -0.4818094", \
                        "0.0244616, 0.0224521, 0.0171572, 0.0032368, -0.0356884, -0.1490836, -0.4815400", \
                        "0.0279320, 0.0257179, 0.0199133, 0.0051549, -0.0343818, -0.1480219, -0.4802411");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0144780, 0.0160274, 0.0206706, 0.0343872, 0.0740702, 0.1882906, 0.5211819", \
                        "0.0144331, 0.0160160, 0.0206589, 0.0342862, 0.0739332, 0.1886650, 0.5213259", \
                        "0.0144011, 0.0159788, 0.0206139, 0.0342364, 0.0737115, 0.1886056, 0.5213025", \
                        "0.0143020, 0.0158679, 0.0204944, 0.0340854, 0.0736839, 0.1882294, 0.5207391", \
                        "0.0142857, 0.0158242, 0.0203939, 0.0338611, 0.0732127, 0.1868992, 0.5187789", \
                        "0.0146964, 0.0161743, 0.0206285, 0.0339055, 0.0730635, 0.1876858, 0.5151321", \
                        "0.0162810, 0.0176409, 0.0219225, 0.0349114, 0.0736800, 0.1877272, 0.5182083");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2756050, 0.2830040, 0.3002640, 0.3357870, 0.4053160, 0.5459280, 0.8893530", \
                        "0.2787570, 0.2861640, 0.3034650, 0.3392300, 0.4081740, 0.5489380, 0.8939160", \
                        "0.2878390, 0.2952400, 0.3125510, 0.3484090, 0.4174580, 0.5564040, 0.8999480", \
                        "0.3118420, 0.3192440, 0.3365500, 0.3724090, 0.4416300, 0.5815650, 0.9188600", \
                        "0.3722130, 0.3796240, 0.3969380, 0.4328010, 0.5020500, 0.6428730, 0.9838570", \
                        "0.5139780, 0.5215650, 0.5392060, 0.5753840, 0.6449220, 0.7861330, 1.1274900", \
                        "0.7498170, 0.7589450, 0.7801580, 0.8229670, 0.9013310, 1.0506400, 1.3991400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1104350, 0.1162970, 0.1303430, 0.1625240, 0.2420670, 0.4642390, 1.1100800", \
                        "0.1159740, 0.1218460, 0.1359090, 0.1680620, 0.2467740, 0.4690890, 1.1154200", \
                        "0.1268780, 0.1327600, 0.1468540, 0.1791550, 0.2589470, 0.4803380, 1.1275100", \
                        "0.1474430, 0.1533250, 0.1674170, 0.1996730, 0.2794660, 0.5029000, 1.1540300", \
                        "0.1864360, 0.1926570, 0.2073680, 0.2403100, 0.3201730, 0.5429850, 1.1899100", \
                        "0.2440790, 0.2514570, 0.2684790, 0.3043660, 0.3861860, 0.6090600, 1.2561400", \
                        "0.3055050, 0.3147410, 0.3365420, 0.3804480, 0.4680130, 0.6914040, 1.3394900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0462009, 0.0503753, 0.0607383, 0.0844658, 0.1381360, 0.2767550, 0.6921190", \
                        "0.0461989, 0.0503795, 0.0607415, 0.0844794, 0.1381380, 0.2761320, 0.6922460", \
                        "0.0462043, 0.0503837, 0.0607474, 0.0845024, 0.1381310, 0.2762190, 0.6896220", \
                        "0.0462031, 0.0503859, 0.0607529, 0.0844685, 0.1379080, 0.2767610, 0.6904200", \
                        "0.0462064, 0.0503915, 0.0607447, 0.0844971, 0.1381020, 0.2765590, 0.6921250", \
                        "0.0498948, 0.0538798, 0.0637792, 0.0866879, 0.1394640, 0.2766450, 0.6909200", \
                        "0.0713142, 0.0755239, 0.0859622, 0.1089000, 0.1594200, 0.2912420, 0.7005770");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0271688, 0.0320704, 0.0449620, 0.0804004, 0.1876200, 0.5143260, 1.4780800", \
                        "0.0272042, 0.0321009, 0.0449684, 0.0804222, 0.1874770, 0.5140220, 1.4781700", \
                        "0.0272685, 0.0321654, 0.0450466, 0.0805239, 0.1874180, 0.5143330, 1.4771700", \
                        "0.0273266, 0.0321908, 0.0450948, 0.0805036, 0.1876880, 0.5144120, 1.4780000", \
                        "0.0296485, 0.0346242, 0.0474315, 0.0822912, 0.1881900, 0.5141630, 1.4775600", \
                        "0.0370217, 0.0425041, 0.0556976, 0.0892753, 0.1920640, 0.5154520, 1.4777300", \
                        "0.0506802, 0.0576405, 0.0737869, 0.1072130, 0.2018770, 0.5177140, 1.4785900");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0141629, 0.0125674, 0.0080465, -0.0049508, -0.0432552, -0.1560375, -0.4892841", \
                        "0.0141279, 0.0125364, 0.0080182, -0.0050175, -0.0433842, -0.1562814, -0.4893183", \
                        "0.0140835, 0.0124885, 0.0079660, -0.0050675, -0.0434799, -0.1562940, -0.4892931", \
                        "0.0139990, 0.0124020, 0.0078753, -0.0051758, -0.0435935, -0.1566927, -0.4896234", \
                        "0.0140690, 0.0124516, 0.0078751, -0.0052732, -0.0438483, -0.1577943, -0.4903038", \
                        "0.0145428, 0.0128837, 0.0082244, -0.0050546, -0.0437563, -0.1572318, -0.4926789", \
                        "0.0159355, 0.0141910, 0.0093902, -0.0040891, -0.0430216, -0.1566486, -0.4901778");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0208607, 0.0223278, 0.0268652, 0.0403643, 0.0795955, 0.1944144, 0.5267826", \
                        "0.0207900, 0.0222877, 0.0268179, 0.0403172, 0.0797076, 0.1937736, 0.5270004", \
                        "0.0207146, 0.0222080, 0.0267383, 0.0402534, 0.0796056, 0.1942092, 0.5266890", \
                        "0.0206437, 0.0221333, 0.0266561, 0.0401531, 0.0795063, 0.1937520, 0.5264712", \
                        "0.0206708, 0.0221449, 0.0266363, 0.0400769, 0.0794254, 0.1935855, 0.5263731", \
                        "0.0213666, 0.0227500, 0.0270667, 0.0402975, 0.0794448, 0.1937673, 0.5265288", \
                        "0.0231922, 0.0244480, 0.0284856, 0.0412831, 0.0801839, 0.1946475, 0.5230881");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2445560, 0.2493600, 0.2604260, 0.2829860, 0.3323830, 0.4526850, 0.7894170", \
                        "0.2489300, 0.2537370, 0.2648280, 0.2874500, 0.3364780, 0.4563170, 0.7912800", \
                        "0.2591790, 0.2639870, 0.2750880, 0.2977720, 0.3470430, 0.4658510, 0.7969050", \
                        "0.2830980, 0.2879070, 0.2990070, 0.3217050, 0.3712090, 0.4908120, 0.8234420", \
                        "0.3365160, 0.3412260, 0.3521740, 0.3747430, 0.4242070, 0.5443790, 0.8780260", \
                        "0.4222850, 0.4264940, 0.4364010, 0.4576570, 0.5062800, 0.6258680, 0.9665060", \
                        "0.5331050, 0.5370550, 0.5457000, 0.5642170, 0.6109930, 0.7298850, 1.0638700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2829230, 0.2885600, 0.3017880, 0.3308940, 0.4055100, 0.6263490, 1.2774400", \
                        "0.2878900, 0.2935850, 0.3068370, 0.3361170, 0.4101530, 0.6312660, 1.2837000", \
                        "0.2997230, 0.3053950, 0.3186570, 0.3479900, 0.4222710, 0.6411450, 1.2979600", \
                        "0.3284950, 0.3341700, 0.3474390, 0.3768060, 0.4512440, 0.6710410, 1.3143200", \
                        "0.3969730, 0.4026540, 0.4159380, 0.4453460, 0.5197870, 0.7400660, 1.3802600", \
                        "0.5366980, 0.5422010, 0.5549480, 0.5832820, 0.6565560, 0.8755530, 1.5171900", \
                        "0.7545240, 0.7600970, 0.7724740, 0.7984990, 0.8681060, 1.0859000, 1.7325700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0256289, 0.0290918, 0.0375971, 0.0571241, 0.1046460, 0.2446810, 0.6736400", \
                        "0.0256371, 0.0290907, 0.0376143, 0.0571368, 0.1045900, 0.2442450, 0.6749070", \
                        "0.0256413, 0.0290903, 0.0376236, 0.0571184, 0.1045610, 0.2439220, 0.6758980", \
                        "0.0256571, 0.0291061, 0.0376342, 0.0572116, 0.1047760, 0.2449580, 0.6746600", \
                        "0.0257374, 0.0291918, 0.0377320, 0.0572912, 0.1049350, 0.2450140, 0.6753430", \
                        "0.0262780, 0.0297558, 0.0383326, 0.0577970, 0.1048200, 0.2447980, 0.6763320", \
                        "0.0281194, 0.0315887, 0.0402446, 0.0597537, 0.1066040, 0.2448420, 0.6716030");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0304881, 0.0352990, 0.0479329, 0.0829375, 0.1885850, 0.5142250, 1.4782900", \
                        "0.0304830, 0.0352979, 0.0479183, 0.0828946, 0.1887830, 0.5147800, 1.4765400", \
                        "0.0304567, 0.0352962, 0.0479429, 0.0829058, 0.1888060, 0.5144300, 1.4781800", \
                        "0.0304566, 0.0352758, 0.0478945, 0.0828154, 0.1887350, 0.5146020, 1.4768700", \
                        "0.0304211, 0.0352539, 0.0479340, 0.0828922, 0.1887870, 0.5149400, 1.4778500", \
                        "0.0312836, 0.0361017, 0.0486268, 0.0835100, 0.1892420, 0.5150980, 1.4774800", \
                        "0.0345754, 0.0395183, 0.0520489, 0.0860308, 0.1900390, 0.5153910, 1.4781800");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
