/* anvil_sc_hd anvil_sc_hd__ha_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 9ab2b580eabec3f0 */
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
    cell ("anvil_sc_hd__ha_2") {
        area : 21.2704;
        leakage_power () {
            value : 0.4855851;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.2688270;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.2658922;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.2630882;
            when : "A&B";
        }
        cell_leakage_power : 0.3208481;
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
            capacitance : 0.0038499;
            direction : "input";
            fall_capacitance : 0.0038548;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038449;
        }
        pin ("B") {
            capacitance : 0.0031046;
            direction : "input";
            fall_capacitance : 0.0031358;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030734;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.3909400;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0254990, 0.0232746, 0.0170310, -0.0007854, -0.0545353, -0.2196508, -0.7164068", \
                        "0.0253909, 0.0232094, 0.0169735, -0.0008502, -0.0544671, -0.2201412, -0.7171264", \
                        "0.0252997, 0.0231095, 0.0168702, -0.0009553, -0.0545441, -0.2204805, -0.7180195", \
                        "0.0252044, 0.0230113, 0.0167678, -0.0010806, -0.0546553, -0.2167833, -0.7172921", \
                        "0.0254669, 0.0232338, 0.0168933, -0.0011026, -0.0548464, -0.2187177, -0.7155908", \
                        "0.0274909, 0.0251174, 0.0183909, -0.0002451, -0.0542185, -0.2163845, -0.7237954", \
                        "0.0319720, 0.0294433, 0.0223097, 0.0025972, -0.0522275, -0.2155724, -0.7072984");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0195337, 0.0212933, 0.0269930, 0.0451451, 0.1000915, 0.2646082, 0.7630877", \
                        "0.0194626, 0.0212195, 0.0269077, 0.0450038, 0.0999609, 0.2646199, 0.7630915", \
                        "0.0193550, 0.0211066, 0.0267959, 0.0449126, 0.0998273, 0.2640914, 0.7629541", \
                        "0.0192222, 0.0209640, 0.0266284, 0.0446448, 0.0991663, 0.2633962, 0.7626148", \
                        "0.0193735, 0.0210849, 0.0266848, 0.0445692, 0.0990941, 0.2622448, 0.7625163", \
                        "0.0203282, 0.0219709, 0.0274366, 0.0450983, 0.0994685, 0.2631983, 0.7550741", \
                        "0.0232453, 0.0247337, 0.0299309, 0.0472685, 0.1011367, 0.2654038, 0.7629599");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1182770, 0.1227600, 0.1335720, 0.1567780, 0.2047740, 0.3159780, 0.6189400", \
                        "0.1227370, 0.1272400, 0.1381000, 0.1614230, 0.2087460, 0.3192510, 0.6204190", \
                        "0.1339030, 0.1383980, 0.1492600, 0.1726590, 0.2200670, 0.3281780, 0.6307320", \
                        "0.1614980, 0.1659920, 0.1768530, 0.2002180, 0.2481510, 0.3578740, 0.6594790", \
                        "0.2257860, 0.2304370, 0.2415580, 0.2651720, 0.3133400, 0.4223980, 0.7234720", \
                        "0.3332760, 0.3388730, 0.3523250, 0.3805040, 0.4349420, 0.5505180, 0.8565550", \
                        "0.5017400, 0.5084090, 0.5247390, 0.5593280, 0.6257170, 0.7521880, 1.0603400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0839317, 0.0888009, 0.1008110, 0.1292150, 0.2041890, 0.4231030, 1.0819100", \
                        "0.0876356, 0.0925109, 0.1045650, 0.1332740, 0.2082290, 0.4275650, 1.0856900", \
                        "0.0953243, 0.1002010, 0.1122610, 0.1409780, 0.2159340, 0.4347420, 1.0944100", \
                        "0.1120240, 0.1169190, 0.1289810, 0.1576080, 0.2321560, 0.4499930, 1.1080200", \
                        "0.1384580, 0.1438330, 0.1568640, 0.1866240, 0.2619260, 0.4803800, 1.1296000", \
                        "0.1654110, 0.1716700, 0.1870870, 0.2201130, 0.2968470, 0.5162240, 1.1707800", \
                        "0.1705190, 0.1776440, 0.1960390, 0.2365030, 0.3192730, 0.5383630, 1.2000200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0230434, 0.0258874, 0.0331358, 0.0504486, 0.0931746, 0.2135510, 0.5961150", \
                        "0.0230468, 0.0258933, 0.0331292, 0.0504614, 0.0927741, 0.2156800, 0.6036690", \
                        "0.0230523, 0.0259050, 0.0331602, 0.0504852, 0.0935178, 0.2160590, 0.6019920", \
                        "0.0230513, 0.0259073, 0.0331710, 0.0505612, 0.0937011, 0.2152460, 0.6038450", \
                        "0.0254685, 0.0281732, 0.0350436, 0.0517588, 0.0937640, 0.2165610, 0.6028010", \
                        "0.0366842, 0.0396498, 0.0471970, 0.0646016, 0.1053360, 0.2232950, 0.6038600", \
                        "0.0539488, 0.0570993, 0.0658641, 0.0858480, 0.1296720, 0.2411210, 0.6057060");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0213668, 0.0255429, 0.0367098, 0.0685843, 0.1694110, 0.4862170, 1.4516100", \
                        "0.0213711, 0.0255339, 0.0367111, 0.0686071, 0.1693660, 0.4858970, 1.4536200", \
                        "0.0213756, 0.0255399, 0.0367057, 0.0685080, 0.1693510, 0.4852590, 1.4514400", \
                        "0.0218053, 0.0259208, 0.0370064, 0.0687701, 0.1694680, 0.4859160, 1.4528800", \
                        "0.0249460, 0.0293353, 0.0405832, 0.0716926, 0.1706520, 0.4860190, 1.4529100", \
                        "0.0319249, 0.0370829, 0.0494537, 0.0791300, 0.1741720, 0.4865350, 1.4551400", \
                        "0.0432955, 0.0490614, 0.0643774, 0.0967954, 0.1847540, 0.4893730, 1.4547900");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0239685, 0.0217463, 0.0155837, -0.0022118, -0.0560485, -0.2215413, -0.7181453", \
                        "0.0238482, 0.0216799, 0.0154926, -0.0022600, -0.0558760, -0.2197034, -0.7189067", \
                        "0.0237396, 0.0215683, 0.0153777, -0.0023890, -0.0559696, -0.2196206, -0.7190042", \
                        "0.0237002, 0.0215272, 0.0153192, -0.0024959, -0.0561470, -0.2199150, -0.7182759", \
                        "0.0242091, 0.0219722, 0.0156330, -0.0023486, -0.0560476, -0.2196059, -0.7175915", \
                        "0.0263065, 0.0239294, 0.0172098, -0.0014176, -0.0554957, -0.2176286, -0.7166535", \
                        "0.0306949, 0.0281698, 0.0210370, 0.0013597, -0.0534726, -0.2183141, -0.7095770");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0198816, 0.0216344, 0.0273188, 0.0454688, 0.1003587, 0.2652458, 0.7633802", \
                        "0.0198353, 0.0215879, 0.0272798, 0.0453719, 0.1003480, 0.2647847, 0.7633606", \
                        "0.0197715, 0.0215214, 0.0272110, 0.0453088, 0.1002914, 0.2647232, 0.7632251", \
                        "0.0198092, 0.0215451, 0.0271952, 0.0451782, 0.0996469, 0.2637580, 0.7632456", \
                        "0.0203183, 0.0220039, 0.0275543, 0.0453575, 0.0997951, 0.2628941, 0.7629814", \
                        "0.0217229, 0.0233210, 0.0287099, 0.0462848, 0.1004075, 0.2641558, 0.7562470", \
                        "0.0253990, 0.0268190, 0.0318933, 0.0490574, 0.1027874, 0.2668321, 0.7695285");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1055660, 0.1098650, 0.1203490, 0.1430420, 0.1903880, 0.3005910, 0.6021550", \
                        "0.1100800, 0.1143900, 0.1248980, 0.1477270, 0.1944430, 0.3047500, 0.6056420", \
                        "0.1211960, 0.1255060, 0.1360200, 0.1589000, 0.2057290, 0.3140520, 0.6164360", \
                        "0.1487380, 0.1530480, 0.1635450, 0.1864000, 0.2337470, 0.3429740, 0.6450050", \
                        "0.2108150, 0.2153780, 0.2263850, 0.2499400, 0.2977850, 0.4077900, 0.7059400", \
                        "0.3107770, 0.3162530, 0.3295070, 0.3576670, 0.4124600, 0.5282210, 0.8329670", \
                        "0.4680180, 0.4745210, 0.4904700, 0.5247210, 0.5913800, 0.7191520, 1.0292800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0780134, 0.0828845, 0.0949056, 0.1234330, 0.1981150, 0.4175390, 1.0762000", \
                        "0.0818540, 0.0867291, 0.0987699, 0.1273820, 0.2019350, 0.4207280, 1.0787700", \
                        "0.0909607, 0.0958390, 0.1078890, 0.1365430, 0.2112660, 0.4305660, 1.0880600", \
                        "0.1123400, 0.1172210, 0.1292510, 0.1577870, 0.2320580, 0.4478690, 1.1045500", \
                        "0.1435320, 0.1491940, 0.1627230, 0.1927020, 0.2679150, 0.4874250, 1.1363200", \
                        "0.1727370, 0.1792780, 0.1956180, 0.2300720, 0.3068530, 0.5258160, 1.1767700", \
                        "0.1811920, 0.1885280, 0.2076670, 0.2504300, 0.3348680, 0.5528560, 1.2189900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0214949, 0.0243483, 0.0316520, 0.0491555, 0.0918552, 0.2143050, 0.5962890", \
                        "0.0214932, 0.0243474, 0.0316774, 0.0491638, 0.0924127, 0.2159970, 0.6022060", \
                        "0.0215000, 0.0243565, 0.0316720, 0.0491986, 0.0926362, 0.2156010, 0.6026530", \
                        "0.0215149, 0.0243710, 0.0317379, 0.0492460, 0.0919955, 0.2138530, 0.6031400", \
                        "0.0249986, 0.0277443, 0.0347802, 0.0516199, 0.0930862, 0.2147350, 0.6029590", \
                        "0.0361784, 0.0391140, 0.0468566, 0.0648930, 0.1062310, 0.2232430, 0.5995100", \
                        "0.0530403, 0.0562414, 0.0649951, 0.0857418, 0.1308590, 0.2418000, 0.6038440");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0213591, 0.0255390, 0.0367102, 0.0685276, 0.1692140, 0.4862000, 1.4528400", \
                        "0.0213707, 0.0255461, 0.0367083, 0.0685760, 0.1693610, 0.4856320, 1.4540500", \
                        "0.0213777, 0.0255471, 0.0367291, 0.0685609, 0.1694060, 0.4862020, 1.4522500", \
                        "0.0219566, 0.0260265, 0.0371082, 0.0688529, 0.1695000, 0.4861520, 1.4524600", \
                        "0.0273611, 0.0318028, 0.0427100, 0.0727918, 0.1709680, 0.4855590, 1.4526400", \
                        "0.0357172, 0.0410209, 0.0537966, 0.0827954, 0.1750140, 0.4868470, 1.4547000", \
                        "0.0490880, 0.0548397, 0.0705730, 0.1039680, 0.1880830, 0.4898450, 1.4541300");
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
            max_capacitance : 0.4165750;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0345914, 0.0316354, 0.0240078, 0.0036919, -0.0526928, -0.2262631, -0.7596214", \
                        "0.0341882, 0.0315204, 0.0238662, 0.0037122, -0.0530709, -0.2265751, -0.7604624", \
                        "0.0340061, 0.0312672, 0.0236203, 0.0034642, -0.0532152, -0.2266837, -0.7611669", \
                        "0.0337703, 0.0310120, 0.0233594, 0.0032103, -0.0534848, -0.2267363, -0.7618413", \
                        "0.0336870, 0.0309145, 0.0232570, 0.0030473, -0.0536892, -0.2271560, -0.7605546", \
                        "0.0355846, 0.0327169, 0.0247736, 0.0039406, -0.0532616, -0.2269056, -0.7596313", \
                        "0.0409089, 0.0378986, 0.0294902, 0.0074533, -0.0507896, -0.2245767, -0.7581086");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0165763, 0.0184895, 0.0245433, 0.0434739, 0.1009255, 0.2754454, 0.8096310", \
                        "0.0164245, 0.0183750, 0.0244230, 0.0431989, 0.1011496, 0.2762000, 0.8095939", \
                        "0.0163056, 0.0182469, 0.0242890, 0.0430788, 0.1008672, 0.2751275, 0.8094282", \
                        "0.0162726, 0.0181913, 0.0241852, 0.0428193, 0.0997900, 0.2736670, 0.8084551", \
                        "0.0166960, 0.0185536, 0.0244333, 0.0428403, 0.0998015, 0.2719529, 0.8091591", \
                        "0.0183319, 0.0200680, 0.0257359, 0.0437863, 0.1004058, 0.2737216, 0.7951191", \
                        "0.0230800, 0.0245885, 0.0298931, 0.0474258, 0.1032466, 0.2769371, 0.8098435");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2188930, 0.2242320, 0.2380390, 0.2678500, 0.3282910, 0.4562220, 0.7964340", \
                        "0.2217830, 0.2274780, 0.2413420, 0.2712250, 0.3312210, 0.4597530, 0.7970750", \
                        "0.2298900, 0.2355450, 0.2494130, 0.2793310, 0.3395180, 0.4636600, 0.7997390", \
                        "0.2491330, 0.2547550, 0.2686220, 0.2985530, 0.3589870, 0.4883310, 0.8237260", \
                        "0.2955880, 0.3011810, 0.3150450, 0.3449480, 0.4053160, 0.5342170, 0.8703810", \
                        "0.3906540, 0.3965890, 0.4113210, 0.4429070, 0.5059490, 0.6365000, 0.9696450", \
                        "0.5624910, 0.5690920, 0.5854760, 0.6206670, 0.6899300, 0.8277150, 1.1652700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0811799, 0.0858364, 0.0975068, 0.1258780, 0.2031830, 0.4342570, 1.1393200", \
                        "0.0855097, 0.0901730, 0.1018660, 0.1303780, 0.2075270, 0.4389350, 1.1443600", \
                        "0.0941427, 0.0988087, 0.1105230, 0.1391440, 0.2165640, 0.4468210, 1.1528300", \
                        "0.1114830, 0.1161660, 0.1278690, 0.1563820, 0.2332760, 0.4643600, 1.1684300", \
                        "0.1379000, 0.1430560, 0.1556760, 0.1851800, 0.2627400, 0.4931890, 1.1893900", \
                        "0.1634100, 0.1695050, 0.1845270, 0.2169800, 0.2953930, 0.5269520, 1.2295600", \
                        "0.1631110, 0.1700730, 0.1881770, 0.2278600, 0.3108220, 0.5416390, 1.2467600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0371187, 0.0403149, 0.0487210, 0.0688651, 0.1161960, 0.2445050, 0.6483460", \
                        "0.0371183, 0.0403190, 0.0487062, 0.0687972, 0.1160400, 0.2441980, 0.6519130", \
                        "0.0371179, 0.0403169, 0.0487122, 0.0688260, 0.1160560, 0.2444650, 0.6491650", \
                        "0.0371184, 0.0403128, 0.0487268, 0.0688293, 0.1162380, 0.2447000, 0.6464860", \
                        "0.0370859, 0.0403010, 0.0487235, 0.0689353, 0.1160960, 0.2430630, 0.6506250", \
                        "0.0431602, 0.0463145, 0.0547487, 0.0748568, 0.1220420, 0.2482000, 0.6464410", \
                        "0.0550634, 0.0582119, 0.0669987, 0.0879515, 0.1365860, 0.2610570, 0.6537640");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0200323, 0.0240847, 0.0352902, 0.0682168, 0.1744500, 0.5112210, 1.5482800", \
                        "0.0200627, 0.0241079, 0.0352922, 0.0682217, 0.1743500, 0.5110050, 1.5470000", \
                        "0.0200963, 0.0241424, 0.0353311, 0.0682854, 0.1742680, 0.5114570, 1.5487200", \
                        "0.0205017, 0.0244685, 0.0355583, 0.0684246, 0.1745420, 0.5112380, 1.5464400", \
                        "0.0235147, 0.0277423, 0.0388232, 0.0709194, 0.1752680, 0.5116370, 1.5466500", \
                        "0.0303309, 0.0353180, 0.0473064, 0.0776618, 0.1781730, 0.5122830, 1.5491000", \
                        "0.0411964, 0.0470415, 0.0619471, 0.0939613, 0.1863720, 0.5131890, 1.5502300");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0176325, 0.0154919, 0.0092902, -0.0088757, -0.0647592, -0.2384683, -0.7722002", \
                        "0.0175613, 0.0154181, 0.0092049, -0.0090170, -0.0648898, -0.2384566, -0.7721963", \
                        "0.0174538, 0.0153052, 0.0090932, -0.0091082, -0.0650234, -0.2389850, -0.7723338", \
                        "0.0173210, 0.0151625, 0.0089257, -0.0093760, -0.0656845, -0.2396802, -0.7726731", \
                        "0.0174723, 0.0152834, 0.0089820, -0.0094516, -0.0657566, -0.2408317, -0.7727716", \
                        "0.0184269, 0.0161695, 0.0097338, -0.0089225, -0.0653822, -0.2398781, -0.7802138", \
                        "0.0213440, 0.0189323, 0.0122282, -0.0067523, -0.0637140, -0.2376727, -0.7723280");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0274002, 0.0290761, 0.0347338, 0.0532354, 0.1103154, 0.2834257, 0.8188810", \
                        "0.0272921, 0.0290108, 0.0346763, 0.0531706, 0.1103836, 0.2829352, 0.8181615", \
                        "0.0272009, 0.0289109, 0.0345729, 0.0530654, 0.1103066, 0.2825959, 0.8172684", \
                        "0.0271057, 0.0288127, 0.0344705, 0.0529402, 0.1101955, 0.2862932, 0.8179958", \
                        "0.0273682, 0.0290352, 0.0345960, 0.0529182, 0.1100044, 0.2843587, 0.8196971", \
                        "0.0293922, 0.0309188, 0.0360936, 0.0537756, 0.1106323, 0.2866919, 0.8114925", \
                        "0.0338733, 0.0352447, 0.0400124, 0.0566180, 0.1126232, 0.2875041, 0.8279895");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1773350, 0.1810890, 0.1901770, 0.2096170, 0.2542700, 0.3646440, 0.6854910", \
                        "0.1810420, 0.1847990, 0.1939330, 0.2136870, 0.2581760, 0.3700130, 0.6899870", \
                        "0.1885800, 0.1923390, 0.2014670, 0.2212270, 0.2656920, 0.3782910, 0.6970060", \
                        "0.2044830, 0.2082340, 0.2173380, 0.2370430, 0.2813590, 0.3931610, 0.7124490", \
                        "0.2344120, 0.2380560, 0.2469760, 0.2664890, 0.3107910, 0.4206850, 0.7309730", \
                        "0.2735960, 0.2769930, 0.2853670, 0.3041550, 0.3480510, 0.4600650, 0.7918420", \
                        "0.3014820, 0.3047590, 0.3124590, 0.3297630, 0.3728910, 0.4854460, 0.8091930");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2159520, 0.2204820, 0.2314590, 0.2571890, 0.3308180, 0.5614170, 1.2784600", \
                        "0.2204710, 0.2250340, 0.2360630, 0.2619130, 0.3348750, 0.5665840, 1.2759500", \
                        "0.2317430, 0.2362930, 0.2473300, 0.2732530, 0.3462700, 0.5759490, 1.2835800", \
                        "0.2593020, 0.2638550, 0.2748990, 0.3008660, 0.3743640, 0.6055860, 1.3089200", \
                        "0.3241640, 0.3287100, 0.3397320, 0.3656480, 0.4390370, 0.6672050, 1.3730800", \
                        "0.4470120, 0.4515790, 0.4623800, 0.4873340, 0.5593830, 0.7900140, 1.4956900", \
                        "0.6394510, 0.6442370, 0.6553630, 0.6793790, 0.7492850, 0.9777830, 1.6957800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0197569, 0.0224935, 0.0296550, 0.0466140, 0.0892441, 0.2196720, 0.6370340", \
                        "0.0197593, 0.0224884, 0.0296651, 0.0465635, 0.0890953, 0.2190650, 0.6363870", \
                        "0.0197620, 0.0224987, 0.0296652, 0.0466193, 0.0890658, 0.2165000, 0.6364870", \
                        "0.0197996, 0.0225320, 0.0296827, 0.0465461, 0.0891701, 0.2177370, 0.6330300", \
                        "0.0198188, 0.0225657, 0.0297829, 0.0466920, 0.0890554, 0.2181490, 0.6339140", \
                        "0.0204457, 0.0231743, 0.0303739, 0.0470660, 0.0892346, 0.2160850, 0.6332430", \
                        "0.0221561, 0.0249227, 0.0322902, 0.0487947, 0.0908182, 0.2184230, 0.6393190");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0225443, 0.0265861, 0.0375101, 0.0698050, 0.1748050, 0.5109890, 1.5457200", \
                        "0.0225422, 0.0265887, 0.0375023, 0.0698059, 0.1748170, 0.5114400, 1.5483600", \
                        "0.0225431, 0.0265801, 0.0374839, 0.0696466, 0.1747360, 0.5114590, 1.5471900", \
                        "0.0225410, 0.0266045, 0.0375254, 0.0696826, 0.1745390, 0.5106130, 1.5483100", \
                        "0.0226511, 0.0267256, 0.0376377, 0.0698154, 0.1746230, 0.5110880, 1.5472800", \
                        "0.0241784, 0.0283106, 0.0391493, 0.0708092, 0.1749010, 0.5105490, 1.5463000", \
                        "0.0276102, 0.0319413, 0.0431697, 0.0739760, 0.1755690, 0.5100350, 1.5458300");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0324745, 0.0296002, 0.0219273, 0.0018012, -0.0551854, -0.2283363, -0.7622783", \
                        "0.0321846, 0.0295033, 0.0218224, 0.0016992, -0.0549058, -0.2286550, -0.7628705", \
                        "0.0320812, 0.0293364, 0.0216742, 0.0015349, -0.0552202, -0.2285816, -0.7627989", \
                        "0.0319919, 0.0292303, 0.0215832, 0.0013946, -0.0552855, -0.2287768, -0.7629721", \
                        "0.0321746, 0.0294093, 0.0217526, 0.0015489, -0.0552268, -0.2288484, -0.7616295", \
                        "0.0351854, 0.0322732, 0.0241993, 0.0031385, -0.0542662, -0.2279604, -0.7604661", \
                        "0.0430899, 0.0399734, 0.0312277, 0.0082659, -0.0509218, -0.2252072, -0.7584537");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0165994, 0.0185308, 0.0246014, 0.0435905, 0.1010772, 0.2753342, 0.8096563", \
                        "0.0165550, 0.0185146, 0.0245889, 0.0434002, 0.1014982, 0.2762956, 0.8096953", \
                        "0.0165045, 0.0184542, 0.0245238, 0.0433705, 0.1012102, 0.2754005, 0.8095744", \
                        "0.0165108, 0.0184378, 0.0244588, 0.0431270, 0.1000203, 0.2731034, 0.8093599", \
                        "0.0169829, 0.0188455, 0.0247346, 0.0431853, 0.1002537, 0.2711905, 0.8093014", \
                        "0.0186512, 0.0203855, 0.0260535, 0.0441271, 0.1007592, 0.2749891, 0.7947564", \
                        "0.0234913, 0.0249734, 0.0302546, 0.0477929, 0.1036407, 0.2774851, 0.8244217");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1975050, 0.2031390, 0.2169580, 0.2467000, 0.3069520, 0.4347730, 0.7736490", \
                        "0.2005970, 0.2062410, 0.2200880, 0.2499270, 0.3096280, 0.4372000, 0.7720040", \
                        "0.2096890, 0.2153330, 0.2291810, 0.2590430, 0.3187640, 0.4432330, 0.7778950", \
                        "0.2339650, 0.2396160, 0.2534710, 0.2833650, 0.3434710, 0.4696850, 0.8023720", \
                        "0.2946140, 0.3002610, 0.3140970, 0.3439820, 0.4042010, 0.5320730, 0.8636380", \
                        "0.4226180, 0.4287450, 0.4437430, 0.4755450, 0.5382100, 0.6671890, 1.0026700", \
                        "0.6247270, 0.6318020, 0.6495260, 0.6874860, 0.7601160, 0.8984510, 1.2333600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0750986, 0.0797024, 0.0912706, 0.1195130, 0.1964330, 0.4277480, 1.1326900", \
                        "0.0795643, 0.0841749, 0.0957715, 0.1241660, 0.2010670, 0.4318450, 1.1372900", \
                        "0.0878445, 0.0924636, 0.1040820, 0.1325960, 0.2100240, 0.4402900, 1.1464300", \
                        "0.1037680, 0.1084450, 0.1201060, 0.1485240, 0.2253380, 0.4553560, 1.1588100", \
                        "0.1274120, 0.1326010, 0.1452590, 0.1747480, 0.2521330, 0.4826010, 1.1794400", \
                        "0.1474440, 0.1536130, 0.1688710, 0.2017570, 0.2801490, 0.5108800, 1.2194400", \
                        "0.1368050, 0.1438770, 0.1623350, 0.2030960, 0.2873370, 0.5179030, 1.2223100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0371147, 0.0403140, 0.0487052, 0.0688253, 0.1163990, 0.2440660, 0.6511780", \
                        "0.0371164, 0.0403169, 0.0487119, 0.0688418, 0.1162570, 0.2435370, 0.6513300", \
                        "0.0371124, 0.0403148, 0.0487045, 0.0688544, 0.1161090, 0.2441100, 0.6455190", \
                        "0.0371154, 0.0403034, 0.0487144, 0.0688888, 0.1160120, 0.2442480, 0.6420840", \
                        "0.0370864, 0.0402936, 0.0487008, 0.0688822, 0.1158980, 0.2433660, 0.6500150", \
                        "0.0463494, 0.0493224, 0.0573396, 0.0765319, 0.1221620, 0.2459670, 0.6513600", \
                        "0.0664195, 0.0694598, 0.0782260, 0.0988503, 0.1441420, 0.2624260, 0.6597040");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0196490, 0.0236876, 0.0348486, 0.0678466, 0.1741060, 0.5107760, 1.5475200", \
                        "0.0197032, 0.0237290, 0.0348867, 0.0678690, 0.1741910, 0.5109720, 1.5473900", \
                        "0.0197508, 0.0237546, 0.0349317, 0.0678961, 0.1742040, 0.5113160, 1.5481700", \
                        "0.0202861, 0.0242561, 0.0352847, 0.0681362, 0.1741570, 0.5112490, 1.5467400", \
                        "0.0235869, 0.0278165, 0.0388574, 0.0707649, 0.1753290, 0.5109470, 1.5470500", \
                        "0.0306898, 0.0358095, 0.0480549, 0.0782509, 0.1778330, 0.5111460, 1.5494100", \
                        "0.0422930, 0.0482163, 0.0635198, 0.0963307, 0.1877930, 0.5136720, 1.5505500");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0179804, 0.0158330, 0.0096161, -0.0085520, -0.0644920, -0.2378306, -0.7719077", \
                        "0.0179341, 0.0157864, 0.0095771, -0.0086489, -0.0645028, -0.2382918, -0.7719272", \
                        "0.0178703, 0.0157200, 0.0095082, -0.0087120, -0.0645593, -0.2383532, -0.7720628", \
                        "0.0179079, 0.0157436, 0.0094924, -0.0088426, -0.0652038, -0.2393185, -0.7720423", \
                        "0.0184171, 0.0162025, 0.0098515, -0.0086633, -0.0650556, -0.2401823, -0.7723065", \
                        "0.0198217, 0.0175196, 0.0110072, -0.0077360, -0.0644433, -0.2389207, -0.7790408", \
                        "0.0234978, 0.0210176, 0.0141906, -0.0049634, -0.0620633, -0.2362443, -0.7657594");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0258698, 0.0275477, 0.0332864, 0.0518090, 0.1088022, 0.2815352, 0.8171426", \
                        "0.0257495, 0.0274813, 0.0331953, 0.0517608, 0.1089748, 0.2833730, 0.8163811", \
                        "0.0256408, 0.0273697, 0.0330805, 0.0516318, 0.1088812, 0.2834559, 0.8162837", \
                        "0.0256015, 0.0273286, 0.0330220, 0.0515248, 0.1087037, 0.2831614, 0.8170120", \
                        "0.0261103, 0.0277737, 0.0333357, 0.0516722, 0.1088032, 0.2834705, 0.8176964", \
                        "0.0282077, 0.0297308, 0.0349125, 0.0526032, 0.1093550, 0.2854478, 0.8186344", \
                        "0.0325961, 0.0339712, 0.0387398, 0.0553805, 0.1113781, 0.2847624, 0.8257109");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1714210, 0.1751710, 0.1842720, 0.2038070, 0.2481590, 0.3586170, 0.6781600", \
                        "0.1752650, 0.1790210, 0.1881380, 0.2077710, 0.2519420, 0.3639830, 0.6857480", \
                        "0.1842630, 0.1880200, 0.1971410, 0.2168230, 0.2611470, 0.3723780, 0.6897180", \
                        "0.2052250, 0.2089740, 0.2180850, 0.2377560, 0.2818820, 0.3914120, 0.7099490", \
                        "0.2425410, 0.2460540, 0.2547690, 0.2740770, 0.3182830, 0.4292290, 0.7374600", \
                        "0.2868550, 0.2900520, 0.2978150, 0.3158400, 0.3593710, 0.4702530, 0.7974340", \
                        "0.3210840, 0.3243050, 0.3315030, 0.3474320, 0.3896560, 0.5003370, 0.8243410");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2056330, 0.2101860, 0.2212650, 0.2471840, 0.3208010, 0.5514940, 1.2662000", \
                        "0.2101660, 0.2147470, 0.2258680, 0.2519490, 0.3248480, 0.5575110, 1.2656100", \
                        "0.2214670, 0.2260400, 0.2371660, 0.2632870, 0.3361640, 0.5667770, 1.2713800", \
                        "0.2494940, 0.2540730, 0.2652150, 0.2913900, 0.3648460, 0.5950410, 1.2994200", \
                        "0.3144000, 0.3189410, 0.3300210, 0.3561080, 0.4293710, 0.6589100, 1.3623100", \
                        "0.4312040, 0.4357210, 0.4465000, 0.4714470, 0.5431160, 0.7745600, 1.4905700", \
                        "0.6119520, 0.6166570, 0.6276490, 0.6514700, 0.7206790, 0.9481320, 1.6736800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0197533, 0.0224684, 0.0296455, 0.0465976, 0.0886694, 0.2199810, 0.6331800", \
                        "0.0197557, 0.0224738, 0.0296526, 0.0465980, 0.0891013, 0.2182580, 0.6391320", \
                        "0.0197635, 0.0224736, 0.0296284, 0.0465102, 0.0892252, 0.2192340, 0.6332870", \
                        "0.0197796, 0.0225002, 0.0296659, 0.0465359, 0.0891891, 0.2184070, 0.6328220", \
                        "0.0200033, 0.0227309, 0.0298947, 0.0468604, 0.0888531, 0.2172360, 0.6329230", \
                        "0.0205923, 0.0233498, 0.0305240, 0.0474354, 0.0891320, 0.2167450, 0.6330130", \
                        "0.0227205, 0.0255988, 0.0328772, 0.0495567, 0.0914696, 0.2188410, 0.6384460");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0228199, 0.0268627, 0.0377712, 0.0700043, 0.1748880, 0.5114270, 1.5457400", \
                        "0.0228001, 0.0268540, 0.0377753, 0.0699762, 0.1748690, 0.5115880, 1.5477100", \
                        "0.0228165, 0.0268357, 0.0377676, 0.0700923, 0.1749840, 0.5114020, 1.5478500", \
                        "0.0227970, 0.0268430, 0.0377667, 0.0700944, 0.1751090, 0.5107940, 1.5482800", \
                        "0.0228827, 0.0269236, 0.0378447, 0.0701435, 0.1751550, 0.5110710, 1.5484000", \
                        "0.0241181, 0.0283040, 0.0391199, 0.0710455, 0.1755570, 0.5118690, 1.5459500", \
                        "0.0274427, 0.0319278, 0.0429829, 0.0736933, 0.1762630, 0.5118010, 1.5473600");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
