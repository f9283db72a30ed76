/* anvil_sc_hd anvil_sc_hd__ha_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9e4fe0627587a5f8 */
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
            value : 0.8138844;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.4635558;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.4570974;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.4586400;
            when : "A&B";
        }
        cell_leakage_power : 0.5482944;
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
            capacitance : 0.0038033;
            direction : "input";
            fall_capacitance : 0.0038019;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038047;
        }
        pin ("B") {
            capacitance : 0.0031149;
            direction : "input";
            fall_capacitance : 0.0031396;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030903;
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
                    values("0.0146060, 0.0132746, 0.0099586, 0.0013000, -0.0214988, -0.0817377, -0.2391754", \
                        "0.0144868, 0.0132206, 0.0099277, 0.0012800, -0.0215841, -0.0820266, -0.2399809", \
                        "0.0144067, 0.0131307, 0.0098302, 0.0011855, -0.0217093, -0.0819312, -0.2398171", \
                        "0.0143030, 0.0130208, 0.0097133, 0.0010587, -0.0218193, -0.0818268, -0.2391961", \
                        "0.0142394, 0.0129398, 0.0096092, 0.0009257, -0.0219434, -0.0820275, -0.2393536", \
                        "0.0145336, 0.0131790, 0.0097756, 0.0010163, -0.0218805, -0.0820599, -0.2396740", \
                        "0.0156221, 0.0141839, 0.0106378, 0.0017383, -0.0212432, -0.0813606, -0.2384500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0097447, 0.0111135, 0.0146499, 0.0237703, 0.0472301, 0.1078407, 0.2649699", \
                        "0.0096970, 0.0110525, 0.0145864, 0.0236759, 0.0470691, 0.1077120, 0.2647557", \
                        "0.0096047, 0.0109580, 0.0144870, 0.0235764, 0.0469253, 0.1075977, 0.2646270", \
                        "0.0094426, 0.0107897, 0.0143091, 0.0233824, 0.0467408, 0.1073763, 0.2644956", \
                        "0.0092843, 0.0106213, 0.0141167, 0.0231550, 0.0464787, 0.1069524, 0.2642553", \
                        "0.0093365, 0.0106506, 0.0141043, 0.0230931, 0.0463825, 0.1068705, 0.2643147", \
                        "0.0099352, 0.0112124, 0.0146078, 0.0235211, 0.0467437, 0.1071819, 0.2649384");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1365740, 0.1439160, 0.1590200, 0.1879300, 0.2455600, 0.3722060, 0.6869630", \
                        "0.1411000, 0.1484640, 0.1635890, 0.1926070, 0.2500250, 0.3753310, 0.6903460", \
                        "0.1525180, 0.1598740, 0.1749940, 0.2040620, 0.2617720, 0.3869670, 0.7005040", \
                        "0.1809000, 0.1882380, 0.2033260, 0.2323810, 0.2902290, 0.4165270, 0.7281100", \
                        "0.2485530, 0.2559290, 0.2710630, 0.3001900, 0.3582280, 0.4847050, 0.7953140", \
                        "0.3662500, 0.3753910, 0.3937100, 0.4272920, 0.4898590, 0.6190520, 0.9328400", \
                        "0.5416540, 0.5533590, 0.5767930, 0.6190920, 0.6922280, 0.8290830, 1.1456600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1062190, 0.1144050, 0.1322610, 0.1713680, 0.2643020, 0.4994510, 1.1109900", \
                        "0.1108020, 0.1189860, 0.1368500, 0.1759360, 0.2687130, 0.5032360, 1.1158200", \
                        "0.1199860, 0.1281730, 0.1460360, 0.1851740, 0.2782800, 0.5139170, 1.1263900", \
                        "0.1398140, 0.1479780, 0.1657870, 0.2048320, 0.2978740, 0.5330770, 1.1441800", \
                        "0.1771520, 0.1859010, 0.2045790, 0.2445170, 0.3377650, 0.5732530, 1.1836900", \
                        "0.2309350, 0.2412640, 0.2623070, 0.3044820, 0.3990720, 0.6353600, 1.2464900", \
                        "0.2879840, 0.3012710, 0.3280220, 0.3769610, 0.4749500, 0.7110370, 1.3239400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0259259, 0.0308673, 0.0417109, 0.0658286, 0.1238670, 0.2718410, 0.6763650", \
                        "0.0259271, 0.0308718, 0.0417038, 0.0657826, 0.1237110, 0.2718440, 0.6757100", \
                        "0.0259342, 0.0308795, 0.0417301, 0.0658369, 0.1238920, 0.2716650, 0.6753390", \
                        "0.0259466, 0.0308897, 0.0417820, 0.0659198, 0.1239110, 0.2718230, 0.6766430", \
                        "0.0270059, 0.0317885, 0.0425054, 0.0663325, 0.1241160, 0.2722260, 0.6766120", \
                        "0.0371017, 0.0423379, 0.0534221, 0.0768362, 0.1320660, 0.2752400, 0.6769810", \
                        "0.0536565, 0.0599639, 0.0730210, 0.0986193, 0.1521140, 0.2882990, 0.6812100");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0293940, 0.0368436, 0.0552466, 0.1033400, 0.2335980, 0.5801990, 1.4900500", \
                        "0.0293867, 0.0368394, 0.0552375, 0.1033210, 0.2336110, 0.5801880, 1.4899300", \
                        "0.0293962, 0.0368462, 0.0552305, 0.1033220, 0.2336500, 0.5801730, 1.4897800", \
                        "0.0294581, 0.0369237, 0.0553294, 0.1034030, 0.2335580, 0.5799550, 1.4898400", \
                        "0.0325613, 0.0400492, 0.0582106, 0.1054410, 0.2342240, 0.5801990, 1.4901300", \
                        "0.0404096, 0.0481178, 0.0658005, 0.1109040, 0.2373030, 0.5813280, 1.4897300", \
                        "0.0543635, 0.0641046, 0.0835167, 0.1256130, 0.2438180, 0.5830460, 1.4910900");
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
                    values("0.0133862, 0.0120736, 0.0087839, 0.0000878, -0.0228214, -0.0831552, -0.2410879", \
                        "0.0132824, 0.0120195, 0.0087313, 0.0000710, -0.0228725, -0.0832551, -0.2399539", \
                        "0.0131961, 0.0119252, 0.0086339, -0.0000263, -0.0229544, -0.0829842, -0.2398855", \
                        "0.0131400, 0.0118609, 0.0085530, -0.0001165, -0.0230038, -0.0831705, -0.2405056", \
                        "0.0132057, 0.0119018, 0.0085682, -0.0001255, -0.0229981, -0.0830049, -0.2404651", \
                        "0.0136160, 0.0122564, 0.0088493, 0.0000873, -0.0228163, -0.0828348, -0.2407216", \
                        "0.0147362, 0.0132878, 0.0097382, 0.0008410, -0.0221300, -0.0821778, -0.2398936");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0099015, 0.0112546, 0.0147888, 0.0239089, 0.0473443, 0.1079694, 0.2650230", \
                        "0.0098624, 0.0112177, 0.0147517, 0.0238442, 0.0472197, 0.1078758, 0.2649024", \
                        "0.0098024, 0.0111552, 0.0146839, 0.0237694, 0.0471294, 0.1077552, 0.2650752", \
                        "0.0096962, 0.0110413, 0.0145550, 0.0236155, 0.0469612, 0.1074924, 0.2647980", \
                        "0.0096637, 0.0109919, 0.0144690, 0.0234858, 0.0467891, 0.1072917, 0.2646513", \
                        "0.0099107, 0.0112131, 0.0146471, 0.0236019, 0.0468608, 0.1073448, 0.2649519", \
                        "0.0108454, 0.0121076, 0.0154779, 0.0243521, 0.0475290, 0.1079190, 0.2655144");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1174260, 0.1245550, 0.1392660, 0.1675800, 0.2240410, 0.3505880, 0.6644390", \
                        "0.1221210, 0.1292650, 0.1439950, 0.1723690, 0.2290520, 0.3540660, 0.6681230", \
                        "0.1335800, 0.1407110, 0.1554300, 0.1838470, 0.2407280, 0.3656850, 0.6790430", \
                        "0.1620190, 0.1691280, 0.1837940, 0.2122060, 0.2692640, 0.3953510, 0.7066580", \
                        "0.2271650, 0.2346300, 0.2498070, 0.2786780, 0.3361310, 0.4624880, 0.7741800", \
                        "0.3326400, 0.3419300, 0.3606490, 0.3948300, 0.4579010, 0.5876230, 0.9010310", \
                        "0.4889940, 0.5008080, 0.5246510, 0.5680400, 0.6428800, 0.7811100, 1.0971700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0965377, 0.1047180, 0.1225550, 0.1615910, 0.2544020, 0.4895970, 1.1015900", \
                        "0.1008190, 0.1090040, 0.1268570, 0.1659270, 0.2587260, 0.4937530, 1.1058300", \
                        "0.1110300, 0.1192150, 0.1370660, 0.1761480, 0.2690510, 0.5039540, 1.1155500", \
                        "0.1353310, 0.1434780, 0.1612470, 0.2002040, 0.2931170, 0.5279710, 1.1373600", \
                        "0.1795330, 0.1884200, 0.2071610, 0.2470470, 0.3401470, 0.5755620, 1.1864100", \
                        "0.2350540, 0.2461520, 0.2681080, 0.3104830, 0.4047800, 0.6409580, 1.2534400", \
                        "0.2916310, 0.3058030, 0.3342660, 0.3849840, 0.4826880, 0.7183090, 1.3309800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0244927, 0.0294190, 0.0402649, 0.0643526, 0.1227120, 0.2710690, 0.6750840", \
                        "0.0244956, 0.0294317, 0.0402737, 0.0643627, 0.1224900, 0.2710910, 0.6758330", \
                        "0.0244984, 0.0294397, 0.0402987, 0.0643723, 0.1227040, 0.2714300, 0.6760050", \
                        "0.0245408, 0.0295051, 0.0403917, 0.0644700, 0.1226820, 0.2712440, 0.6758090", \
                        "0.0272478, 0.0320480, 0.0424869, 0.0657309, 0.1233720, 0.2717600, 0.6759170", \
                        "0.0377146, 0.0431871, 0.0545854, 0.0781093, 0.1332830, 0.2760360, 0.6767530", \
                        "0.0541461, 0.0607999, 0.0746169, 0.1013220, 0.1554520, 0.2896120, 0.6816200");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0293930, 0.0368480, 0.0552477, 0.1033470, 0.2335670, 0.5800680, 1.4900200", \
                        "0.0293869, 0.0368444, 0.0552374, 0.1033340, 0.2336330, 0.5800580, 1.4897000", \
                        "0.0293946, 0.0368457, 0.0552553, 0.1033600, 0.2336310, 0.5801040, 1.4898100", \
                        "0.0295093, 0.0369798, 0.0553741, 0.1034580, 0.2336670, 0.5801370, 1.4896400", \
                        "0.0343476, 0.0414583, 0.0590976, 0.1058420, 0.2342720, 0.5802400, 1.4901500", \
                        "0.0448837, 0.0525446, 0.0691861, 0.1123450, 0.2376230, 0.5816140, 1.4895300", \
                        "0.0603146, 0.0704503, 0.0901885, 0.1301550, 0.2448300, 0.5830940, 1.4911600");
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
                    values("0.0189196, 0.0173049, 0.0136783, 0.0043402, -0.0206562, -0.0877185, -0.2661250", \
                        "0.0185485, 0.0171622, 0.0135737, 0.0042666, -0.0206837, -0.0876824, -0.2659775", \
                        "0.0183947, 0.0169775, 0.0133791, 0.0040275, -0.0209271, -0.0879621, -0.2665008", \
                        "0.0182108, 0.0167826, 0.0131750, 0.0037971, -0.0211704, -0.0880791, -0.2666587", \
                        "0.0181143, 0.0166641, 0.0130427, 0.0036492, -0.0213281, -0.0882063, -0.2668801", \
                        "0.0183937, 0.0168814, 0.0131890, 0.0037087, -0.0213407, -0.0882197, -0.2665346", \
                        "0.0196474, 0.0180545, 0.0141959, 0.0045589, -0.0206195, -0.0875783, -0.2659214");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0081669, 0.0095007, 0.0132058, 0.0230267, 0.0488094, 0.1164562, 0.2950861", \
                        "0.0080204, 0.0094195, 0.0131203, 0.0228874, 0.0485288, 0.1162510, 0.2949259", \
                        "0.0079245, 0.0093160, 0.0130072, 0.0227509, 0.0482845, 0.1160782, 0.2947063", \
                        "0.0077881, 0.0091659, 0.0128429, 0.0225555, 0.0481222, 0.1157218, 0.2942437", \
                        "0.0076751, 0.0090265, 0.0126553, 0.0223069, 0.0478477, 0.1153240, 0.2936623", \
                        "0.0078161, 0.0091254, 0.0126924, 0.0222478, 0.0477064, 0.1151818, 0.2939197", \
                        "0.0087895, 0.0100556, 0.0135343, 0.0229572, 0.0482584, 0.1156498, 0.2948863");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2439640, 0.2526340, 0.2718840, 0.3085810, 0.3773430, 0.5257330, 0.8842500", \
                        "0.2462340, 0.2556270, 0.2749580, 0.3118970, 0.3815310, 0.5267940, 0.8874410", \
                        "0.2546680, 0.2640340, 0.2833610, 0.3202610, 0.3902670, 0.5358850, 0.8949750", \
                        "0.2751910, 0.2845190, 0.3038400, 0.3406560, 0.4108740, 0.5579320, 0.9132480", \
                        "0.3238830, 0.3330800, 0.3523570, 0.3891550, 0.4593280, 0.6066670, 0.9668800", \
                        "0.4229590, 0.4327590, 0.4533740, 0.4921800, 0.5646810, 0.7132800, 1.0730900", \
                        "0.5905580, 0.6019840, 0.6254340, 0.6691740, 0.7479810, 0.9027170, 1.2659600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0999215, 0.1077180, 0.1252530, 0.1653590, 0.2650550, 0.5264970, 1.2207200", \
                        "0.1052330, 0.1130350, 0.1305840, 0.1706740, 0.2700340, 0.5311270, 1.2259600", \
                        "0.1162090, 0.1240160, 0.1415770, 0.1817310, 0.2814540, 0.5435580, 1.2369100", \
                        "0.1375350, 0.1453080, 0.1628000, 0.2028620, 0.3026720, 0.5643160, 1.2558400", \
                        "0.1757010, 0.1839900, 0.2022200, 0.2429700, 0.3428570, 0.6047870, 1.2974000", \
                        "0.2291160, 0.2388850, 0.2592310, 0.3016690, 0.4022540, 0.6647300, 1.3588300", \
                        "0.2825110, 0.2951890, 0.3209450, 0.3691400, 0.4714920, 0.7335660, 1.4294000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0364844, 0.0423228, 0.0551856, 0.0825761, 0.1451910, 0.3077910, 0.7633740", \
                        "0.0364796, 0.0423223, 0.0551855, 0.0825768, 0.1452160, 0.3079500, 0.7637070", \
                        "0.0364855, 0.0423220, 0.0551961, 0.0825978, 0.1450730, 0.3078190, 0.7634940", \
                        "0.0364860, 0.0423174, 0.0552008, 0.0826073, 0.1450960, 0.3083280, 0.7637020", \
                        "0.0364973, 0.0423454, 0.0552446, 0.0827341, 0.1452890, 0.3082140, 0.7633190", \
                        "0.0413333, 0.0472916, 0.0604239, 0.0879678, 0.1495010, 0.3101270, 0.7641780", \
                        "0.0518507, 0.0581669, 0.0720888, 0.1009440, 0.1629100, 0.3213450, 0.7693150");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0268333, 0.0343006, 0.0534196, 0.1051560, 0.2487760, 0.6369110, 1.6703900", \
                        "0.0268469, 0.0343245, 0.0534359, 0.1051800, 0.2487890, 0.6369040, 1.6704300", \
                        "0.0268724, 0.0343474, 0.0534361, 0.1051840, 0.2488020, 0.6368540, 1.6703300", \
                        "0.0268691, 0.0343420, 0.0534650, 0.1051820, 0.2487960, 0.6369000, 1.6704300", \
                        "0.0295653, 0.0370314, 0.0558681, 0.1067200, 0.2490520, 0.6369480, 1.6703700", \
                        "0.0367386, 0.0442556, 0.0623295, 0.1107640, 0.2510720, 0.6377950, 1.6702900", \
                        "0.0497833, 0.0591288, 0.0783339, 0.1226660, 0.2549120, 0.6389330, 1.6716900");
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
                    values("0.0081248, 0.0068469, 0.0034120, -0.0058323, -0.0307556, -0.0976254, -0.2764147", \
                        "0.0080770, 0.0067859, 0.0033485, -0.0059267, -0.0309166, -0.0977541, -0.2766289", \
                        "0.0079847, 0.0066914, 0.0032491, -0.0060262, -0.0310604, -0.0978684, -0.2767576", \
                        "0.0078226, 0.0065231, 0.0030712, -0.0062202, -0.0312449, -0.0980898, -0.2768890", \
                        "0.0076643, 0.0063547, 0.0028788, -0.0064476, -0.0315070, -0.0985137, -0.2771293", \
                        "0.0077165, 0.0063840, 0.0028664, -0.0065095, -0.0316032, -0.0985956, -0.2770699", \
                        "0.0083152, 0.0069458, 0.0033699, -0.0060816, -0.0312420, -0.0982842, -0.2764462");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0162260, 0.0175412, 0.0211965, 0.0309026, 0.0564869, 0.1237284, 0.3022092", \
                        "0.0161068, 0.0174872, 0.0211656, 0.0308826, 0.0564016, 0.1234395, 0.3014037", \
                        "0.0160267, 0.0173973, 0.0210681, 0.0307881, 0.0562764, 0.1235349, 0.3015675", \
                        "0.0159230, 0.0172874, 0.0209512, 0.0306613, 0.0561664, 0.1236393, 0.3021885", \
                        "0.0158594, 0.0172064, 0.0208471, 0.0305283, 0.0560423, 0.1234386, 0.3020310", \
                        "0.0161536, 0.0174456, 0.0210135, 0.0306189, 0.0561052, 0.1234062, 0.3017106", \
                        "0.0172421, 0.0184505, 0.0218757, 0.0313409, 0.0567425, 0.1241055, 0.3029346");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1916470, 0.1976210, 0.2100860, 0.2357970, 0.2913550, 0.4265720, 0.7836470", \
                        "0.1962350, 0.2022050, 0.2146770, 0.2403710, 0.2957870, 0.4304040, 0.7894310", \
                        "0.2053230, 0.2112970, 0.2237720, 0.2495240, 0.3052530, 0.4408340, 0.7998670", \
                        "0.2243620, 0.2303290, 0.2427970, 0.2685630, 0.3243070, 0.4594320, 0.8141190", \
                        "0.2634790, 0.2694060, 0.2818250, 0.3075870, 0.3632990, 0.4983520, 0.8530740", \
                        "0.3261050, 0.3318340, 0.3439490, 0.3694250, 0.4248530, 0.5595290, 0.9161630", \
                        "0.4032060, 0.4086080, 0.4201590, 0.4452970, 0.5007450, 0.6354910, 0.9924750");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2276760, 0.2349320, 0.2510790, 0.2887350, 0.3868320, 0.6484610, 1.3476200", \
                        "0.2322720, 0.2395570, 0.2557250, 0.2935010, 0.3913570, 0.6515930, 1.3543200", \
                        "0.2437740, 0.2510500, 0.2672230, 0.3050410, 0.4032020, 0.6630560, 1.3637900", \
                        "0.2720660, 0.2793430, 0.2955210, 0.3333560, 0.4316280, 0.6926370, 1.3879200", \
                        "0.3392770, 0.3465480, 0.3627150, 0.4005530, 0.4988250, 0.7600480, 1.4517700", \
                        "0.4683200, 0.4753550, 0.4909600, 0.5279650, 0.6256680, 0.8869500, 1.5788300", \
                        "0.6656770, 0.6726850, 0.6876050, 0.7232140, 0.8196960, 1.0795400, 1.7719400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0215715, 0.0261980, 0.0365773, 0.0602635, 0.1212640, 0.2911030, 0.7564730", \
                        "0.0215671, 0.0262111, 0.0365692, 0.0602677, 0.1212470, 0.2911910, 0.7564710", \
                        "0.0215718, 0.0262097, 0.0365845, 0.0602875, 0.1213940, 0.2912480, 0.7563400", \
                        "0.0215963, 0.0262363, 0.0366053, 0.0602847, 0.1212200, 0.2910650, 0.7564340", \
                        "0.0218270, 0.0264761, 0.0367825, 0.0603995, 0.1214410, 0.2912410, 0.7566180", \
                        "0.0223359, 0.0269409, 0.0372140, 0.0606743, 0.1210890, 0.2908250, 0.7559720", \
                        "0.0240462, 0.0286819, 0.0390148, 0.0621447, 0.1224280, 0.2912730, 0.7553460");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0280117, 0.0353839, 0.0543030, 0.1055440, 0.2485840, 0.6364000, 1.6694900", \
                        "0.0280123, 0.0353922, 0.0543121, 0.1055160, 0.2486010, 0.6363780, 1.6697900", \
                        "0.0280168, 0.0353912, 0.0543184, 0.1055040, 0.2486270, 0.6364390, 1.6699100", \
                        "0.0280262, 0.0353947, 0.0543319, 0.1055060, 0.2486360, 0.6364350, 1.6695200", \
                        "0.0281291, 0.0354927, 0.0543933, 0.1055810, 0.2486430, 0.6363920, 1.6697900", \
                        "0.0292348, 0.0364682, 0.0551078, 0.1058000, 0.2487210, 0.6364500, 1.6698700", \
                        "0.0326854, 0.0397253, 0.0577008, 0.1071670, 0.2490680, 0.6360520, 1.6696400");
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
                    values("0.0175194, 0.0159353, 0.0123131, 0.0029671, -0.0220614, -0.0888635, -0.2675470", \
                        "0.0172269, 0.0158547, 0.0122445, 0.0028798, -0.0221459, -0.0890459, -0.2676883", \
                        "0.0171299, 0.0157153, 0.0121108, 0.0027473, -0.0222207, -0.0892512, -0.2677831", \
                        "0.0170180, 0.0155890, 0.0119825, 0.0025994, -0.0223928, -0.0893468, -0.2677205", \
                        "0.0170409, 0.0155962, 0.0119731, 0.0025634, -0.0224304, -0.0893317, -0.2678422", \
                        "0.0176490, 0.0161249, 0.0124044, 0.0028921, -0.0221856, -0.0890624, -0.2674525", \
                        "0.0195822, 0.0179184, 0.0139510, 0.0042072, -0.0210443, -0.0880109, -0.2663422");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0081931, 0.0095392, 0.0132637, 0.0231000, 0.0488560, 0.1166038, 0.2948485", \
                        "0.0081085, 0.0095178, 0.0132383, 0.0230229, 0.0486492, 0.1164976, 0.2949673", \
                        "0.0080482, 0.0094501, 0.0131604, 0.0229207, 0.0484699, 0.1162402, 0.2948449", \
                        "0.0079134, 0.0092976, 0.0129896, 0.0227200, 0.0482649, 0.1158190, 0.2943733", \
                        "0.0077945, 0.0091522, 0.0127919, 0.0224581, 0.0480122, 0.1153348, 0.2937901", \
                        "0.0079539, 0.0092633, 0.0128377, 0.0224082, 0.0478909, 0.1153276, 0.2934967", \
                        "0.0089884, 0.0102457, 0.0137278, 0.0231604, 0.0484834, 0.1158604, 0.2950357");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2179410, 0.2272220, 0.2465070, 0.2831010, 0.3515680, 0.4990840, 0.8576660", \
                        "0.2206010, 0.2299100, 0.2492150, 0.2859650, 0.3551020, 0.4999960, 0.8595140", \
                        "0.2292050, 0.2385110, 0.2578160, 0.2945970, 0.3640940, 0.5089110, 0.8667750", \
                        "0.2532910, 0.2626020, 0.2818990, 0.3186710, 0.3882620, 0.5341960, 0.8912660", \
                        "0.3143670, 0.3236710, 0.3429390, 0.3796640, 0.4493000, 0.5957390, 0.9543270", \
                        "0.4456940, 0.4557090, 0.4761690, 0.5145540, 0.5859870, 0.7332510, 1.0913600", \
                        "0.6478180, 0.6601570, 0.6850290, 0.7299840, 0.8082620, 0.9611970, 1.3236800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0921827, 0.0998744, 0.1172530, 0.1571470, 0.2565960, 0.5178070, 1.2123900", \
                        "0.0976945, 0.1053930, 0.1227890, 0.1626670, 0.2617270, 0.5225870, 1.2171600", \
                        "0.1082860, 0.1159930, 0.1334040, 0.1733570, 0.2728700, 0.5345780, 1.2278300", \
                        "0.1278620, 0.1355540, 0.1529160, 0.1928020, 0.2923130, 0.5535280, 1.2453500", \
                        "0.1618740, 0.1701670, 0.1883830, 0.2289990, 0.3287470, 0.5903320, 1.2840700", \
                        "0.2073990, 0.2174210, 0.2381740, 0.2809100, 0.3813260, 0.6433440, 1.3376500", \
                        "0.2464380, 0.2595950, 0.2864700, 0.3362130, 0.4391740, 0.7008860, 1.3952800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0364795, 0.0423168, 0.0551936, 0.0825910, 0.1450630, 0.3077930, 0.7635720", \
                        "0.0364836, 0.0423177, 0.0551908, 0.0826036, 0.1451620, 0.3078940, 0.7625140", \
                        "0.0364830, 0.0423203, 0.0551944, 0.0826319, 0.1452460, 0.3077620, 0.7627480", \
                        "0.0364871, 0.0423204, 0.0552045, 0.0826360, 0.1451080, 0.3082450, 0.7627960", \
                        "0.0364913, 0.0423486, 0.0552473, 0.0827080, 0.1452820, 0.3079010, 0.7626030", \
                        "0.0427794, 0.0483848, 0.0608248, 0.0877010, 0.1488340, 0.3097480, 0.7641440", \
                        "0.0597225, 0.0659130, 0.0789566, 0.1051560, 0.1633320, 0.3197880, 0.7686400");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0261840, 0.0336560, 0.0527717, 0.1045740, 0.2482570, 0.6364640, 1.6699400", \
                        "0.0262265, 0.0336890, 0.0528099, 0.1046280, 0.2483430, 0.6364720, 1.6699900", \
                        "0.0262726, 0.0337324, 0.0528469, 0.1046330, 0.2482810, 0.6364860, 1.6697600", \
                        "0.0264369, 0.0338791, 0.0529724, 0.1047190, 0.2483690, 0.6363790, 1.6696700", \
                        "0.0294906, 0.0369170, 0.0556534, 0.1064090, 0.2487940, 0.6363650, 1.6699600", \
                        "0.0374955, 0.0452236, 0.0632199, 0.1111260, 0.2506240, 0.6372370, 1.6700700", \
                        "0.0516042, 0.0614381, 0.0812493, 0.1254100, 0.2557740, 0.6382760, 1.6708500");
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
                    values("0.0082815, 0.0069880, 0.0035509, -0.0056937, -0.0306413, -0.0974967, -0.2763616", \
                        "0.0082424, 0.0069511, 0.0035138, -0.0057584, -0.0307660, -0.0975903, -0.2764822", \
                        "0.0081824, 0.0068886, 0.0034460, -0.0058333, -0.0308563, -0.0977109, -0.2763094", \
                        "0.0080762, 0.0067747, 0.0033171, -0.0059872, -0.0310245, -0.0979737, -0.2765866", \
                        "0.0080437, 0.0067253, 0.0032311, -0.0061168, -0.0311966, -0.0981744, -0.2767333", \
                        "0.0082907, 0.0069465, 0.0034092, -0.0060007, -0.0311248, -0.0981213, -0.2764327", \
                        "0.0092254, 0.0078410, 0.0042400, -0.0052505, -0.0304567, -0.0975471, -0.2758702");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0150062, 0.0163402, 0.0200219, 0.0296904, 0.0551642, 0.1223109, 0.3002967", \
                        "0.0149024, 0.0162861, 0.0199692, 0.0296736, 0.0551131, 0.1222110, 0.3014307", \
                        "0.0148161, 0.0161918, 0.0198718, 0.0295763, 0.0550312, 0.1224819, 0.3014991", \
                        "0.0147600, 0.0161275, 0.0197909, 0.0294862, 0.0549819, 0.1222956, 0.3008790", \
                        "0.0148257, 0.0161684, 0.0198061, 0.0294772, 0.0549876, 0.1224612, 0.3009195", \
                        "0.0152360, 0.0165230, 0.0200872, 0.0296899, 0.0551694, 0.1226313, 0.3006630", \
                        "0.0163561, 0.0175544, 0.0209761, 0.0304436, 0.0558557, 0.1232883, 0.3014910");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1817230, 0.1876800, 0.2001130, 0.2257470, 0.2812290, 0.4162660, 0.7748620", \
                        "0.1860130, 0.1919760, 0.2044200, 0.2300980, 0.2855480, 0.4203500, 0.7785400", \
                        "0.1961330, 0.2020970, 0.2145470, 0.2402580, 0.2958070, 0.4305040, 0.7860100", \
                        "0.2197880, 0.2257490, 0.2382010, 0.2639370, 0.3195740, 0.4542900, 0.8071590", \
                        "0.2670080, 0.2728440, 0.2851550, 0.3108170, 0.3664640, 0.5015560, 0.8562560", \
                        "0.3339060, 0.3393270, 0.3509990, 0.3761560, 0.4314610, 0.5661750, 0.9252560", \
                        "0.4141930, 0.4191730, 0.4299000, 0.4542440, 0.5092900, 0.6438310, 1.0013700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2108780, 0.2182580, 0.2346110, 0.2724370, 0.3702100, 0.6321630, 1.3342400", \
                        "0.2156370, 0.2230470, 0.2394170, 0.2772860, 0.3753140, 0.6355650, 1.3332500", \
                        "0.2273000, 0.2346960, 0.2510660, 0.2889710, 0.3871650, 0.6474990, 1.3421600", \
                        "0.2563390, 0.2637420, 0.2801240, 0.3180270, 0.4163440, 0.6776650, 1.3733800", \
                        "0.3238240, 0.3311960, 0.3475370, 0.3853580, 0.4836470, 0.7450470, 1.4412700", \
                        "0.4438270, 0.4508990, 0.4665160, 0.5033350, 0.6011330, 0.8627060, 1.5591900", \
                        "0.6234700, 0.6304210, 0.6452210, 0.6802710, 0.7764670, 1.0371900, 1.7298400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0215462, 0.0261875, 0.0365334, 0.0602056, 0.1212110, 0.2910470, 0.7567480", \
                        "0.0215381, 0.0261813, 0.0365474, 0.0602415, 0.1212880, 0.2909920, 0.7561680", \
                        "0.0215473, 0.0261893, 0.0365362, 0.0602578, 0.1213190, 0.2908730, 0.7559570", \
                        "0.0215747, 0.0262189, 0.0365687, 0.0602713, 0.1213580, 0.2912610, 0.7560710", \
                        "0.0218237, 0.0264555, 0.0367765, 0.0604593, 0.1212840, 0.2913220, 0.7565640", \
                        "0.0223839, 0.0270395, 0.0373428, 0.0607627, 0.1214050, 0.2909800, 0.7564680", \
                        "0.0243111, 0.0291441, 0.0393313, 0.0623942, 0.1223750, 0.2911330, 0.7556810");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0285425, 0.0358920, 0.0548159, 0.1060040, 0.2490750, 0.6369630, 1.6700300", \
                        "0.0285307, 0.0358995, 0.0548216, 0.1060340, 0.2490580, 0.6369620, 1.6703600", \
                        "0.0285337, 0.0358855, 0.0548108, 0.1060110, 0.2490570, 0.6369590, 1.6703900", \
                        "0.0285228, 0.0358734, 0.0548024, 0.1059800, 0.2490000, 0.6369510, 1.6700500", \
                        "0.0285813, 0.0359345, 0.0548262, 0.1060260, 0.2490010, 0.6370070, 1.6702100", \
                        "0.0294652, 0.0367012, 0.0554679, 0.1063860, 0.2495400, 0.6371260, 1.6705100", \
                        "0.0325638, 0.0396366, 0.0576687, 0.1074220, 0.2496480, 0.6376850, 1.6711000");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
