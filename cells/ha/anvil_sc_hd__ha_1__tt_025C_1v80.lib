/* anvil_sc_hd anvil_sc_hd__ha_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 138c61c44b2a5770 */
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
            capacitance : 0.0037023;
            direction : "input";
            fall_capacitance : 0.0037010;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037036;
        }
        pin ("B") {
            capacitance : 0.0030769;
            direction : "input";
            fall_capacitance : 0.0030993;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030544;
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
                    values("0.0149755, 0.0136292, 0.0103291, 0.0016465, -0.0212327, -0.0814947, -0.2388469", \
                        "0.0148616, 0.0135890, 0.0102767, 0.0016441, -0.0211915, -0.0815325, -0.2397442", \
                        "0.0148067, 0.0135214, 0.0102213, 0.0015756, -0.0212769, -0.0814992, -0.2395705", \
                        "0.0147313, 0.0134433, 0.0101281, 0.0014704, -0.0213814, -0.0813894, -0.2387029", \
                        "0.0146722, 0.0133668, 0.0100298, 0.0013439, -0.0215087, -0.0815739, -0.2388442", \
                        "0.0149677, 0.0136049, 0.0101922, 0.0014250, -0.0214729, -0.0816180, -0.2391673", \
                        "0.0160891, 0.0146338, 0.0110667, 0.0021482, -0.0208419, -0.0809835, -0.2385607");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0107116, 0.0120827, 0.0156161, 0.0247483, 0.0482354, 0.1088856, 0.2661084", \
                        "0.0106808, 0.0120296, 0.0155579, 0.0246567, 0.0480732, 0.1087389, 0.2659293", \
                        "0.0105973, 0.0119434, 0.0154677, 0.0245659, 0.0479407, 0.1086561, 0.2657934", \
                        "0.0104256, 0.0117654, 0.0152809, 0.0243599, 0.0477400, 0.1083780, 0.2654640", \
                        "0.0102474, 0.0115778, 0.0150663, 0.0241148, 0.0474566, 0.1079505, 0.2652102", \
                        "0.0102952, 0.0116028, 0.0150494, 0.0240379, 0.0473438, 0.1078488, 0.2653299", \
                        "0.0109026, 0.0121726, 0.0155563, 0.0244617, 0.0476887, 0.1081323, 0.2658582");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1361780, 0.1433330, 0.1581950, 0.1868150, 0.2433680, 0.3707040, 0.6855900", \
                        "0.1408430, 0.1480250, 0.1629060, 0.1916470, 0.2485860, 0.3740490, 0.6889540", \
                        "0.1524910, 0.1596640, 0.1745410, 0.2033350, 0.2605630, 0.3858930, 0.6995110", \
                        "0.1811260, 0.1882850, 0.2031320, 0.2319040, 0.2892720, 0.4156790, 0.7274000", \
                        "0.2489360, 0.2561280, 0.2710090, 0.2998310, 0.3573710, 0.4839880, 0.7946490", \
                        "0.3674080, 0.3762490, 0.3941610, 0.4272380, 0.4890650, 0.6182020, 0.9320840", \
                        "0.5441890, 0.5554030, 0.5782060, 0.6196870, 0.6917030, 0.8283810, 1.1446800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1024480, 0.1099250, 0.1261410, 0.1611020, 0.2427980, 0.4490950, 0.9843970", \
                        "0.1070880, 0.1145640, 0.1307880, 0.1657310, 0.2472610, 0.4529790, 0.9895480", \
                        "0.1163640, 0.1238440, 0.1400660, 0.1750600, 0.2569240, 0.4637550, 1.0002600", \
                        "0.1363160, 0.1437730, 0.1599480, 0.1948610, 0.2766710, 0.4830000, 1.0180900", \
                        "0.1736880, 0.1817110, 0.1987420, 0.2345390, 0.3167000, 0.5232560, 1.0576000", \
                        "0.2270190, 0.2365890, 0.2560590, 0.2943390, 0.3779480, 0.5852180, 1.1204400", \
                        "0.2830800, 0.2953470, 0.3202670, 0.3656620, 0.4533780, 0.6609380, 1.1972200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0261961, 0.0310852, 0.0418271, 0.0656889, 0.1236590, 0.2723620, 0.6768180", \
                        "0.0261978, 0.0310884, 0.0418425, 0.0656552, 0.1236020, 0.2723540, 0.6762740", \
                        "0.0262095, 0.0311054, 0.0418527, 0.0656751, 0.1237090, 0.2721260, 0.6758200", \
                        "0.0262212, 0.0311171, 0.0418996, 0.0657636, 0.1237490, 0.2722730, 0.6771240", \
                        "0.0272090, 0.0319707, 0.0426046, 0.0661769, 0.1239390, 0.2726550, 0.6770850", \
                        "0.0371081, 0.0423037, 0.0532691, 0.0764163, 0.1315810, 0.2755480, 0.6774620", \
                        "0.0535058, 0.0596683, 0.0726421, 0.0977888, 0.1513110, 0.2883140, 0.6809300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0281644, 0.0347253, 0.0507711, 0.0922418, 0.2053330, 0.5068290, 1.2994300", \
                        "0.0281707, 0.0347401, 0.0507783, 0.0922822, 0.2053020, 0.5068440, 1.2989600", \
                        "0.0281583, 0.0347246, 0.0507916, 0.0922808, 0.2052870, 0.5069550, 1.2991500", \
                        "0.0282507, 0.0348182, 0.0508739, 0.0923290, 0.2053390, 0.5070070, 1.2991500", \
                        "0.0314062, 0.0380118, 0.0538573, 0.0945246, 0.2060880, 0.5068120, 1.2993400", \
                        "0.0394028, 0.0463942, 0.0619038, 0.1005140, 0.2093410, 0.5080690, 1.2996900", \
                        "0.0532873, 0.0622522, 0.0799309, 0.1165190, 0.2172780, 0.5102310, 1.3007500");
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
                    values("0.0135044, 0.0121965, 0.0089010, 0.0002084, -0.0226707, -0.0828330, -0.2411086", \
                        "0.0133963, 0.0121262, 0.0088381, 0.0001879, -0.0227326, -0.0830616, -0.2400007", \
                        "0.0133073, 0.0120271, 0.0087270, 0.0000787, -0.0228029, -0.0829419, -0.2399782", \
                        "0.0132316, 0.0119502, 0.0086413, -0.0000244, -0.0229027, -0.0829644, -0.2402635", \
                        "0.0132818, 0.0119770, 0.0086347, -0.0000618, -0.0229214, -0.0829131, -0.2402680", \
                        "0.0136937, 0.0123259, 0.0089090, 0.0001405, -0.0227520, -0.0828096, -0.2406667", \
                        "0.0148505, 0.0133854, 0.0098124, 0.0008948, -0.0220846, -0.0820725, -0.2399647");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0109500, 0.0122944, 0.0158235, 0.0249608, 0.0484371, 0.1091124, 0.2662758", \
                        "0.0109047, 0.0122549, 0.0157868, 0.0248959, 0.0483044, 0.1089972, 0.2661309", \
                        "0.0108413, 0.0121864, 0.0157126, 0.0248141, 0.0482008, 0.1089036, 0.2660895", \
                        "0.0107320, 0.0120686, 0.0155793, 0.0246549, 0.0480257, 0.1085841, 0.2658600", \
                        "0.0107090, 0.0120293, 0.0155002, 0.0245226, 0.0478536, 0.1083816, 0.2657142", \
                        "0.0109775, 0.0122719, 0.0156960, 0.0246516, 0.0479291, 0.1084239, 0.2661084", \
                        "0.0119561, 0.0132108, 0.0165611, 0.0254180, 0.0485952, 0.1089999, 0.2665215");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1203510, 0.1273190, 0.1418400, 0.1699850, 0.2260150, 0.3526800, 0.6666980", \
                        "0.1249640, 0.1319560, 0.1464990, 0.1746930, 0.2309910, 0.3560160, 0.6701900", \
                        "0.1363290, 0.1433090, 0.1578370, 0.1860560, 0.2425490, 0.3675540, 0.6809110", \
                        "0.1646700, 0.1716250, 0.1861040, 0.2143050, 0.2709530, 0.3971210, 0.7084650", \
                        "0.2300700, 0.2373520, 0.2522530, 0.2808410, 0.3378390, 0.4642640, 0.7758300", \
                        "0.3365040, 0.3455140, 0.3638170, 0.3975260, 0.4599560, 0.5897530, 0.9032500", \
                        "0.4943480, 0.5057320, 0.5289550, 0.5715230, 0.6452490, 0.7833010, 1.0995400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0952633, 0.1027360, 0.1189340, 0.1538340, 0.2354350, 0.4418310, 0.9776160", \
                        "0.0995222, 0.1069990, 0.1232130, 0.1581600, 0.2397650, 0.4459940, 0.9821040", \
                        "0.1096790, 0.1171560, 0.1333710, 0.1683180, 0.2499960, 0.4561740, 0.9916650", \
                        "0.1339020, 0.1413440, 0.1574830, 0.1923320, 0.2740150, 0.4800090, 1.0135400", \
                        "0.1777750, 0.1859760, 0.2031440, 0.2390110, 0.3210730, 0.5275750, 1.0623500", \
                        "0.2324520, 0.2427780, 0.2632680, 0.3019650, 0.3853650, 0.5929650, 1.1294300", \
                        "0.2878590, 0.3009380, 0.3275100, 0.3749190, 0.4627720, 0.6697850, 1.2062300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0248687, 0.0297514, 0.0404688, 0.0643152, 0.1224880, 0.2716490, 0.6757950", \
                        "0.0248687, 0.0297464, 0.0404814, 0.0642969, 0.1224860, 0.2716570, 0.6762490", \
                        "0.0248795, 0.0297617, 0.0405096, 0.0643305, 0.1224520, 0.2719120, 0.6764500", \
                        "0.0249100, 0.0298087, 0.0405903, 0.0643880, 0.1224360, 0.2717650, 0.6764650", \
                        "0.0274621, 0.0321798, 0.0425363, 0.0656996, 0.1231500, 0.2720770, 0.6767200", \
                        "0.0378072, 0.0431899, 0.0544980, 0.0777326, 0.1328780, 0.2762510, 0.6772700", \
                        "0.0541788, 0.0606698, 0.0743245, 0.1004480, 0.1545630, 0.2897090, 0.6824050");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0281595, 0.0347387, 0.0507706, 0.0922857, 0.2053060, 0.5069400, 1.2993500", \
                        "0.0281733, 0.0347305, 0.0507804, 0.0922513, 0.2052630, 0.5069240, 1.2991500", \
                        "0.0281609, 0.0347281, 0.0507640, 0.0922956, 0.2053330, 0.5068550, 1.2994900", \
                        "0.0282802, 0.0348830, 0.0509243, 0.0924008, 0.2053620, 0.5070370, 1.2992800", \
                        "0.0334050, 0.0396859, 0.0549640, 0.0951778, 0.2062510, 0.5069770, 1.2994100", \
                        "0.0440411, 0.0510205, 0.0657439, 0.1023310, 0.2100950, 0.5087620, 1.2995700", \
                        "0.0593996, 0.0686386, 0.0868268, 0.1217540, 0.2188580, 0.5106380, 1.3012700");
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
                    values("0.0200286, 0.0184206, 0.0147548, 0.0053935, -0.0196176, -0.0866405, -0.2650446", \
                        "0.0196753, 0.0182739, 0.0146346, 0.0052949, -0.0195929, -0.0866301, -0.2652208", \
                        "0.0194812, 0.0180411, 0.0143954, 0.0050191, -0.0199560, -0.0868472, -0.2654987", \
                        "0.0192373, 0.0177778, 0.0141328, 0.0047292, -0.0202406, -0.0871398, -0.2656780", \
                        "0.0190910, 0.0176165, 0.0139641, 0.0045520, -0.0204463, -0.0873182, -0.2659003", \
                        "0.0193664, 0.0178327, 0.0140996, 0.0045871, -0.0204749, -0.0873382, -0.2656339", \
                        "0.0206498, 0.0190238, 0.0151100, 0.0054283, -0.0197740, -0.0867194, -0.2650383");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0088555, 0.0101882, 0.0138815, 0.0237006, 0.0495037, 0.1170034, 0.2956891", \
                        "0.0087058, 0.0100961, 0.0137846, 0.0235446, 0.0491932, 0.1168324, 0.2957071", \
                        "0.0085842, 0.0099673, 0.0136455, 0.0233833, 0.0489369, 0.1167766, 0.2954353", \
                        "0.0084015, 0.0097701, 0.0134367, 0.0231399, 0.0487219, 0.1163644, 0.2948323", \
                        "0.0082408, 0.0095861, 0.0132041, 0.0228454, 0.0483688, 0.1158982, 0.2942347", \
                        "0.0083758, 0.0096765, 0.0132284, 0.0227612, 0.0481983, 0.1156768, 0.2946505", \
                        "0.0094166, 0.0106690, 0.0141230, 0.0235098, 0.0487705, 0.1161430, 0.2953057");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2612230, 0.2701510, 0.2898400, 0.3275760, 0.3979950, 0.5476410, 0.9068340", \
                        "0.2633850, 0.2728710, 0.2926220, 0.3305720, 0.4019980, 0.5485410, 0.9092490", \
                        "0.2712880, 0.2807480, 0.3004900, 0.3384130, 0.4099970, 0.5570650, 0.9160940", \
                        "0.2911010, 0.3005110, 0.3202620, 0.3581170, 0.4298290, 0.5785010, 0.9334740", \
                        "0.3391500, 0.3484710, 0.3681940, 0.4060340, 0.4776700, 0.6265640, 0.9869150", \
                        "0.4396920, 0.4495590, 0.4705270, 0.5102630, 0.5841560, 0.7340430, 1.0937900", \
                        "0.6103300, 0.6216850, 0.6453370, 0.6898160, 0.7701980, 0.9269640, 1.2913800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1046750, 0.1119680, 0.1281580, 0.1642390, 0.2519070, 0.4809740, 1.0882900", \
                        "0.1098770, 0.1171750, 0.1333790, 0.1694480, 0.2567610, 0.4854500, 1.0934100", \
                        "0.1205660, 0.1278680, 0.1440870, 0.1802220, 0.2679630, 0.4974070, 1.1045400", \
                        "0.1413650, 0.1486410, 0.1648040, 0.2008470, 0.2886710, 0.5180250, 1.1235200", \
                        "0.1791190, 0.1868930, 0.2038230, 0.2407130, 0.3286940, 0.5580600, 1.1644000", \
                        "0.2331340, 0.2423180, 0.2614090, 0.3002820, 0.3893060, 0.6194710, 1.2269600", \
                        "0.2885510, 0.3004170, 0.3247770, 0.3699570, 0.4617210, 0.6913480, 1.3010300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0385028, 0.0444977, 0.0577203, 0.0856603, 0.1484960, 0.3107070, 0.7632650", \
                        "0.0385052, 0.0445018, 0.0577248, 0.0856593, 0.1485070, 0.3107750, 0.7641000", \
                        "0.0385036, 0.0445017, 0.0577318, 0.0856461, 0.1485000, 0.3107500, 0.7643650", \
                        "0.0385054, 0.0445010, 0.0577259, 0.0856352, 0.1484930, 0.3107290, 0.7642150", \
                        "0.0385064, 0.0445042, 0.0577638, 0.0857117, 0.1486520, 0.3102880, 0.7644160", \
                        "0.0432054, 0.0493256, 0.0627903, 0.0909423, 0.1527960, 0.3126350, 0.7649840", \
                        "0.0534984, 0.0600282, 0.0743115, 0.1037320, 0.1665570, 0.3245580, 0.7717370");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0265913, 0.0331979, 0.0498442, 0.0942564, 0.2181960, 0.5560350, 1.4561500", \
                        "0.0266185, 0.0332189, 0.0498701, 0.0942809, 0.2182860, 0.5560410, 1.4564800", \
                        "0.0266357, 0.0332301, 0.0498740, 0.0942707, 0.2182350, 0.5560610, 1.4566600", \
                        "0.0266197, 0.0332222, 0.0498767, 0.0943160, 0.2182810, 0.5559440, 1.4565600", \
                        "0.0293179, 0.0359555, 0.0524263, 0.0961598, 0.2187610, 0.5560020, 1.4562700", \
                        "0.0364217, 0.0433352, 0.0593208, 0.1008930, 0.2213970, 0.5571230, 1.4567500", \
                        "0.0494157, 0.0581738, 0.0758972, 0.1145040, 0.2265860, 0.5584660, 1.4585600");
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
                    values("0.0090916, 0.0078161, 0.0043782, -0.0048543, -0.0297503, -0.0965805, -0.2752762", \
                        "0.0090608, 0.0077630, 0.0043200, -0.0049459, -0.0299124, -0.0967272, -0.2754553", \
                        "0.0089773, 0.0076769, 0.0042298, -0.0050367, -0.0300450, -0.0968100, -0.2755912", \
                        "0.0088056, 0.0074988, 0.0040430, -0.0052427, -0.0302457, -0.0970881, -0.2759206", \
                        "0.0086274, 0.0073112, 0.0038284, -0.0054878, -0.0305290, -0.0975156, -0.2761744", \
                        "0.0086752, 0.0073362, 0.0038115, -0.0055647, -0.0306419, -0.0976173, -0.2760547", \
                        "0.0092826, 0.0079060, 0.0043184, -0.0051409, -0.0302970, -0.0973338, -0.2755264");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0165955, 0.0178958, 0.0215670, 0.0312491, 0.0567530, 0.1239714, 0.3025377", \
                        "0.0164816, 0.0178556, 0.0215146, 0.0312467, 0.0567941, 0.1239336, 0.3016404", \
                        "0.0164267, 0.0177880, 0.0214592, 0.0311783, 0.0567087, 0.1239669, 0.3018141", \
                        "0.0163513, 0.0177099, 0.0213660, 0.0310730, 0.0566042, 0.1240767, 0.3026817", \
                        "0.0162922, 0.0176334, 0.0212677, 0.0309465, 0.0564770, 0.1238922, 0.3025404", \
                        "0.0165877, 0.0178715, 0.0214301, 0.0310276, 0.0565128, 0.1238481, 0.3022173", \
                        "0.0177091, 0.0189004, 0.0223046, 0.0317508, 0.0571438, 0.1244826, 0.3028239");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1997800, 0.2060360, 0.2190950, 0.2455060, 0.3021060, 0.4377620, 0.7925710", \
                        "0.2044400, 0.2106960, 0.2237550, 0.2501560, 0.3066080, 0.4417300, 0.7998920", \
                        "0.2135680, 0.2198280, 0.2328830, 0.2593470, 0.3161290, 0.4522960, 0.8114010", \
                        "0.2323450, 0.2385880, 0.2516300, 0.2781020, 0.3348860, 0.4705570, 0.8255950", \
                        "0.2710350, 0.2772320, 0.2902080, 0.3166540, 0.3734390, 0.5092190, 0.8645060", \
                        "0.3348770, 0.3408580, 0.3534660, 0.3794530, 0.4357070, 0.5705290, 0.9279610", \
                        "0.4136850, 0.4193760, 0.4313890, 0.4568780, 0.5131210, 0.6482500, 1.0057100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2300570, 0.2368960, 0.2519280, 0.2856690, 0.3710400, 0.6005040, 1.2129200", \
                        "0.2348600, 0.2417670, 0.2568170, 0.2906670, 0.3764230, 0.6038890, 1.2195600", \
                        "0.2467520, 0.2536430, 0.2686960, 0.3025960, 0.3886490, 0.6158410, 1.2299600", \
                        "0.2754130, 0.2823050, 0.2973620, 0.3312780, 0.4174500, 0.6456600, 1.2538000", \
                        "0.3427030, 0.3495910, 0.3646390, 0.3985650, 0.4847460, 0.7133640, 1.3179600", \
                        "0.4724180, 0.4791070, 0.4936450, 0.5267590, 0.6123050, 0.8409540, 1.4479100", \
                        "0.6716040, 0.6783220, 0.6923530, 0.7242050, 0.8085270, 1.0358200, 1.6435800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0231386, 0.0279095, 0.0386247, 0.0626569, 0.1233660, 0.2920520, 0.7563760", \
                        "0.0231332, 0.0279088, 0.0386167, 0.0626662, 0.1233520, 0.2921850, 0.7568460", \
                        "0.0231359, 0.0279112, 0.0386361, 0.0626768, 0.1235480, 0.2921770, 0.7569900", \
                        "0.0231612, 0.0279472, 0.0386396, 0.0626861, 0.1233460, 0.2923640, 0.7570730", \
                        "0.0233468, 0.0281246, 0.0388201, 0.0627878, 0.1235780, 0.2924290, 0.7566360", \
                        "0.0236808, 0.0284670, 0.0390584, 0.0628673, 0.1228810, 0.2913190, 0.7568920", \
                        "0.0251877, 0.0301374, 0.0408487, 0.0643707, 0.1243990, 0.2916010, 0.7549730");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0281126, 0.0346577, 0.0511602, 0.0950529, 0.2183020, 0.5557600, 1.4564500", \
                        "0.0281033, 0.0346502, 0.0511373, 0.0950177, 0.2182970, 0.5557620, 1.4562300", \
                        "0.0280985, 0.0346289, 0.0511265, 0.0950166, 0.2183130, 0.5557320, 1.4559800", \
                        "0.0281010, 0.0346295, 0.0511426, 0.0950340, 0.2183390, 0.5557730, 1.4564400", \
                        "0.0282017, 0.0347340, 0.0512243, 0.0950513, 0.2183570, 0.5557490, 1.4564100", \
                        "0.0293171, 0.0357368, 0.0519603, 0.0952889, 0.2182530, 0.5557970, 1.4563400", \
                        "0.0327447, 0.0390715, 0.0547661, 0.0969745, 0.2188160, 0.5550340, 1.4556500");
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
                    values("0.0186167, 0.0170301, 0.0133143, 0.0039836, -0.0212642, -0.0877792, -0.2661833", \
                        "0.0183571, 0.0169529, 0.0133107, 0.0039138, -0.0210189, -0.0882272, -0.2666232", \
                        "0.0182702, 0.0168301, 0.0131725, 0.0037966, -0.0211739, -0.0882040, -0.2666875", \
                        "0.0181615, 0.0166992, 0.0130569, 0.0036454, -0.0213270, -0.0882661, -0.2666160", \
                        "0.0181723, 0.0167023, 0.0130481, 0.0036222, -0.0213965, -0.0882778, -0.2667460", \
                        "0.0187740, 0.0172338, 0.0134747, 0.0039352, -0.0211600, -0.0880404, -0.2663775", \
                        "0.0207968, 0.0190977, 0.0150639, 0.0052600, -0.0200296, -0.0869964, -0.2653139");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0088572, 0.0101983, 0.0139036, 0.0237336, 0.0495307, 0.1171906, 0.2956531", \
                        "0.0087830, 0.0101819, 0.0138872, 0.0236592, 0.0492943, 0.1171024, 0.2956945", \
                        "0.0087349, 0.0101277, 0.0138214, 0.0235723, 0.0491223, 0.1169656, 0.2955235", \
                        "0.0086224, 0.0099964, 0.0136761, 0.0233952, 0.0489531, 0.1165390, 0.2950285", \
                        "0.0085279, 0.0098770, 0.0135051, 0.0231604, 0.0486996, 0.1160836, 0.2945227", \
                        "0.0087222, 0.0100253, 0.0135812, 0.0231277, 0.0485839, 0.1160260, 0.2943499", \
                        "0.0098069, 0.0110495, 0.0145066, 0.0239011, 0.0491799, 0.1165516, 0.2957575");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2298700, 0.2392640, 0.2589660, 0.2965950, 0.3668300, 0.5158380, 0.8746370", \
                        "0.2327340, 0.2421510, 0.2618750, 0.2996570, 0.3704720, 0.5170740, 0.8771470", \
                        "0.2416110, 0.2510220, 0.2707470, 0.3085680, 0.3797620, 0.5262360, 0.8848500", \
                        "0.2658730, 0.2752890, 0.2950130, 0.3328350, 0.4041020, 0.5517200, 0.9085080", \
                        "0.3270090, 0.3364250, 0.3561280, 0.3938910, 0.4651940, 0.6132220, 0.9722290", \
                        "0.4613100, 0.4713280, 0.4920400, 0.5312490, 0.6039470, 0.7526940, 1.1111500", \
                        "0.6705190, 0.6827550, 0.7078250, 0.7537120, 0.8338860, 0.9888300, 1.3514300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0944824, 0.1017180, 0.1178360, 0.1538110, 0.2414060, 0.4700100, 1.0779700", \
                        "0.1000810, 0.1073250, 0.1234610, 0.1594370, 0.2465410, 0.4749670, 1.0828500", \
                        "0.1108400, 0.1180940, 0.1342500, 0.1703090, 0.2579130, 0.4872780, 1.0943200", \
                        "0.1305810, 0.1378210, 0.1539410, 0.1899410, 0.2775670, 0.5063700, 1.1119300", \
                        "0.1654340, 0.1732280, 0.1901710, 0.2269460, 0.3148470, 0.5439190, 1.1509200", \
                        "0.2130720, 0.2225020, 0.2419980, 0.2812450, 0.3701680, 0.5997260, 1.2073600", \
                        "0.2559960, 0.2682590, 0.2935630, 0.3402630, 0.4328880, 0.6621840, 1.2700100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0384991, 0.0444943, 0.0577174, 0.0856056, 0.1484960, 0.3108320, 0.7644060", \
                        "0.0385033, 0.0444998, 0.0577196, 0.0856208, 0.1485130, 0.3108380, 0.7642320", \
                        "0.0385068, 0.0444965, 0.0577185, 0.0856483, 0.1484510, 0.3108340, 0.7638470", \
                        "0.0385053, 0.0445058, 0.0577208, 0.0856415, 0.1485960, 0.3107810, 0.7643520", \
                        "0.0385093, 0.0445144, 0.0577643, 0.0857377, 0.1486660, 0.3109290, 0.7643060", \
                        "0.0441572, 0.0499764, 0.0628447, 0.0901566, 0.1514220, 0.3120110, 0.7644880", \
                        "0.0613879, 0.0677215, 0.0813379, 0.1084650, 0.1672450, 0.3228380, 0.7696110");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0261325, 0.0327580, 0.0494309, 0.0939327, 0.2178720, 0.5555960, 1.4558800", \
                        "0.0261785, 0.0327954, 0.0494858, 0.0939748, 0.2179840, 0.5555710, 1.4562700", \
                        "0.0262353, 0.0328384, 0.0495239, 0.0939777, 0.2179120, 0.5555670, 1.4564500", \
                        "0.0263456, 0.0329569, 0.0496220, 0.0940882, 0.2180230, 0.5557220, 1.4564200", \
                        "0.0292832, 0.0359078, 0.0523524, 0.0959316, 0.2184910, 0.5557220, 1.4562300", \
                        "0.0372410, 0.0443177, 0.0602600, 0.1014060, 0.2209450, 0.5565270, 1.4560000", \
                        "0.0511574, 0.0602498, 0.0785797, 0.1172780, 0.2277210, 0.5577170, 1.4569900");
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
                    values("0.0093300, 0.0080278, 0.0045856, -0.0046418, -0.0295486, -0.0963537, -0.2751088", \
                        "0.0092847, 0.0079883, 0.0045489, -0.0047067, -0.0296812, -0.0964689, -0.2752537", \
                        "0.0092213, 0.0079199, 0.0044747, -0.0047885, -0.0297849, -0.0965625, -0.2752951", \
                        "0.0091120, 0.0078020, 0.0043414, -0.0049477, -0.0299600, -0.0968820, -0.2755246", \
                        "0.0090890, 0.0077627, 0.0042623, -0.0050800, -0.0301320, -0.0970845, -0.2756704", \
                        "0.0093575, 0.0080053, 0.0044581, -0.0049510, -0.0300565, -0.0970422, -0.2752762", \
                        "0.0103361, 0.0089442, 0.0053232, -0.0041846, -0.0293904, -0.0964662, -0.2748631");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0151244, 0.0164631, 0.0201389, 0.0298111, 0.0553150, 0.1226331, 0.3002760", \
                        "0.0150163, 0.0163928, 0.0200760, 0.0297905, 0.0552531, 0.1224045, 0.3013839", \
                        "0.0149273, 0.0162937, 0.0199649, 0.0296813, 0.0551828, 0.1225242, 0.3014064", \
                        "0.0148516, 0.0162168, 0.0198792, 0.0295782, 0.0550830, 0.1225017, 0.3011211", \
                        "0.0149018, 0.0162436, 0.0198726, 0.0295408, 0.0550643, 0.1225530, 0.3011166", \
                        "0.0153137, 0.0165925, 0.0201469, 0.0297431, 0.0552336, 0.1226565, 0.3007179", \
                        "0.0164705, 0.0176520, 0.0210503, 0.0304974, 0.0559011, 0.1233936, 0.3014199");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1923520, 0.1985840, 0.2115820, 0.2378830, 0.2943800, 0.4299730, 0.7862010", \
                        "0.1966250, 0.2028640, 0.2158740, 0.2422200, 0.2986810, 0.4340720, 0.7929950", \
                        "0.2066960, 0.2129340, 0.2259500, 0.2523350, 0.3088930, 0.4442230, 0.8005180", \
                        "0.2303110, 0.2365440, 0.2495590, 0.2759610, 0.3326150, 0.4678950, 0.8211800", \
                        "0.2778580, 0.2839600, 0.2968080, 0.3230930, 0.3797600, 0.5157210, 0.8716060", \
                        "0.3451830, 0.3508610, 0.3630320, 0.3886840, 0.4449130, 0.5801330, 0.9396190", \
                        "0.4267830, 0.4321310, 0.4432060, 0.4676940, 0.5234240, 0.6584520, 1.0161500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2168750, 0.2238010, 0.2389460, 0.2727780, 0.3583170, 0.5878810, 1.2024900", \
                        "0.2215230, 0.2285070, 0.2436750, 0.2775300, 0.3633710, 0.5911300, 1.2042000", \
                        "0.2330710, 0.2400280, 0.2551920, 0.2890810, 0.3750810, 0.6028370, 1.2129100", \
                        "0.2619120, 0.2688770, 0.2840510, 0.3179430, 0.4040470, 0.6329120, 1.2413400", \
                        "0.3293450, 0.3362860, 0.3514250, 0.3852570, 0.4713440, 0.6998810, 1.3079900", \
                        "0.4502090, 0.4568910, 0.4713830, 0.5042460, 0.5897260, 0.8183570, 1.4271400", \
                        "0.6313930, 0.6380500, 0.6518900, 0.6831590, 0.7670990, 0.9945380, 1.6031700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0230726, 0.0278245, 0.0385314, 0.0625525, 0.1233160, 0.2924660, 0.7569950", \
                        "0.0230655, 0.0278356, 0.0385267, 0.0625068, 0.1234690, 0.2924650, 0.7572040", \
                        "0.0230696, 0.0278454, 0.0385241, 0.0625684, 0.1233160, 0.2924160, 0.7564690", \
                        "0.0230972, 0.0278721, 0.0385623, 0.0625839, 0.1234080, 0.2923160, 0.7571140", \
                        "0.0233007, 0.0280547, 0.0387303, 0.0627164, 0.1235170, 0.2922030, 0.7564420", \
                        "0.0237986, 0.0285789, 0.0392270, 0.0629874, 0.1235160, 0.2919790, 0.7573070", \
                        "0.0256111, 0.0304159, 0.0411179, 0.0644552, 0.1244170, 0.2925000, 0.7559770");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0284176, 0.0349282, 0.0513682, 0.0952489, 0.2185840, 0.5559980, 1.4566000", \
                        "0.0284250, 0.0349278, 0.0513955, 0.0952525, 0.2184880, 0.5559860, 1.4562000", \
                        "0.0284241, 0.0349305, 0.0513759, 0.0952676, 0.2185900, 0.5560420, 1.4564400", \
                        "0.0283898, 0.0349070, 0.0513795, 0.0952777, 0.2185730, 0.5559130, 1.4567200", \
                        "0.0284598, 0.0349657, 0.0514149, 0.0953034, 0.2186050, 0.5560550, 1.4567300", \
                        "0.0294400, 0.0358530, 0.0520828, 0.0956693, 0.2189590, 0.5562770, 1.4563700", \
                        "0.0326643, 0.0389945, 0.0547862, 0.0969861, 0.2190910, 0.5565710, 1.4575400");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
