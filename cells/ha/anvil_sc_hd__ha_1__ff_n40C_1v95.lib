/* anvil_sc_hd anvil_sc_hd__ha_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 2f18f7197cef51db */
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
            capacitance : 0.0037223;
            direction : "input";
            fall_capacitance : 0.0037161;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037285;
        }
        pin ("B") {
            capacitance : 0.0031487;
            direction : "input";
            fall_capacitance : 0.0031723;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031251;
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
                    values("0.0168113, 0.0150522, 0.0106604, -0.0013917, -0.0346297, -0.1257793, -0.3745034", \
                        "0.0166666, 0.0150032, 0.0105996, -0.0013944, -0.0345789, -0.1260884, -0.3750328", \
                        "0.0165871, 0.0149145, 0.0105046, -0.0014941, -0.0346590, -0.1259382, -0.3748212", \
                        "0.0165286, 0.0148465, 0.0104173, -0.0015965, -0.0347041, -0.1254166, -0.3750270", \
                        "0.0167937, 0.0150492, 0.0105329, -0.0015386, -0.0346684, -0.1257696, -0.3753390", \
                        "0.0179893, 0.0161273, 0.0113833, -0.0008811, -0.0341405, -0.1254702, -0.3761131", \
                        "0.0209158, 0.0189198, 0.0138713, 0.0012231, -0.0322091, -0.1236060, -0.3718104");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0116597, 0.0133711, 0.0180251, 0.0306052, 0.0644732, 0.1566513, 0.4054206", \
                        "0.0116157, 0.0133002, 0.0179498, 0.0304947, 0.0643355, 0.1559425, 0.4052773", \
                        "0.0114974, 0.0131804, 0.0178236, 0.0303653, 0.0642153, 0.1559054, 0.4051837", \
                        "0.0113583, 0.0130263, 0.0176350, 0.0301326, 0.0638311, 0.1551352, 0.4049419", \
                        "0.0114094, 0.0130526, 0.0176144, 0.0300485, 0.0637119, 0.1551430, 0.4031908", \
                        "0.0119965, 0.0135916, 0.0180829, 0.0304219, 0.0640166, 0.1554511, 0.4024196", \
                        "0.0141608, 0.0156779, 0.0200424, 0.0322426, 0.0656803, 0.1570004, 0.4081994");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0941165, 0.0998220, 0.1119800, 0.1357920, 0.1852630, 0.2990810, 0.5982470", \
                        "0.0986458, 0.1043510, 0.1165320, 0.1405790, 0.1895570, 0.3036500, 0.6032400", \
                        "0.1100400, 0.1157390, 0.1279130, 0.1519920, 0.2015080, 0.3149360, 0.6140850", \
                        "0.1381140, 0.1437950, 0.1559300, 0.1800150, 0.2298370, 0.3437800, 0.6389040", \
                        "0.1976100, 0.2038430, 0.2169520, 0.2422590, 0.2927890, 0.4066780, 0.6999120", \
                        "0.2909330, 0.2986280, 0.3147030, 0.3450370, 0.4010990, 0.5183420, 0.8190320", \
                        "0.4409430, 0.4503470, 0.4701710, 0.5077360, 0.5743960, 0.6981750, 1.0002500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0690029, 0.0753831, 0.0901507, 0.1251380, 0.2151570, 0.4580700, 1.1163800", \
                        "0.0727073, 0.0790919, 0.0938754, 0.1289100, 0.2192610, 0.4617250, 1.1198800", \
                        "0.0803904, 0.0867718, 0.1015380, 0.1365710, 0.2268960, 0.4709340, 1.1282400", \
                        "0.0957454, 0.1022750, 0.1171880, 0.1521610, 0.2423180, 0.4839680, 1.1385200", \
                        "0.1168270, 0.1240840, 0.1399790, 0.1757200, 0.2662190, 0.5083230, 1.1732900", \
                        "0.1329230, 0.1418080, 0.1605530, 0.1986110, 0.2892880, 0.5316540, 1.1905200", \
                        "0.1207230, 0.1314620, 0.1550470, 0.2005900, 0.2944200, 0.5360460, 1.1964500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0195984, 0.0234842, 0.0323685, 0.0525696, 0.1026210, 0.2380940, 0.6260220", \
                        "0.0196052, 0.0234925, 0.0323751, 0.0526174, 0.1027380, 0.2384850, 0.6253430", \
                        "0.0196109, 0.0235029, 0.0323890, 0.0526264, 0.1027090, 0.2381330, 0.6262760", \
                        "0.0196501, 0.0235460, 0.0324792, 0.0527279, 0.1025550, 0.2376480, 0.6265310", \
                        "0.0236560, 0.0274704, 0.0361110, 0.0555103, 0.1039920, 0.2383690, 0.6274310", \
                        "0.0333703, 0.0377108, 0.0472856, 0.0674590, 0.1138180, 0.2435980, 0.6271550", \
                        "0.0472439, 0.0524619, 0.0637776, 0.0870408, 0.1331300, 0.2538550, 0.6296240");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0210325, 0.0271690, 0.0432938, 0.0884582, 0.2161880, 0.5693190, 1.5368900", \
                        "0.0210326, 0.0271707, 0.0432762, 0.0884243, 0.2161950, 0.5692540, 1.5360300", \
                        "0.0210344, 0.0271518, 0.0433155, 0.0884843, 0.2162880, 0.5695650, 1.5369200", \
                        "0.0220758, 0.0281648, 0.0440124, 0.0887662, 0.2162830, 0.5694720, 1.5367000", \
                        "0.0259149, 0.0320096, 0.0473840, 0.0908983, 0.2170800, 0.5696040, 1.5369300", \
                        "0.0332882, 0.0403929, 0.0557894, 0.0962018, 0.2187710, 0.5701100, 1.5370400", \
                        "0.0444256, 0.0534443, 0.0723808, 0.1116360, 0.2252440, 0.5713360, 1.5370200");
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
                    values("0.0156028, 0.0139136, 0.0095275, -0.0024649, -0.0358502, -0.1272038, -0.3761180", \
                        "0.0154482, 0.0138026, 0.0094177, -0.0025873, -0.0357685, -0.1272340, -0.3761472", \
                        "0.0153310, 0.0136776, 0.0092830, -0.0027344, -0.0359080, -0.1271004, -0.3765860", \
                        "0.0152935, 0.0136266, 0.0092063, -0.0028190, -0.0359567, -0.1266393, -0.3762506", \
                        "0.0156644, 0.0139209, 0.0094054, -0.0026912, -0.0358905, -0.1268850, -0.3765811", \
                        "0.0168607, 0.0150024, 0.0102628, -0.0019936, -0.0351731, -0.1261362, -0.3774791", \
                        "0.0197150, 0.0177123, 0.0126691, 0.0000418, -0.0333689, -0.1241735, -0.3727065");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0119738, 0.0136652, 0.0183057, 0.0309004, 0.0647557, 0.1563286, 0.4057258", \
                        "0.0119175, 0.0136022, 0.0182527, 0.0308087, 0.0646496, 0.1561482, 0.4055123", \
                        "0.0118202, 0.0135013, 0.0181400, 0.0306780, 0.0644462, 0.1561618, 0.4054245", \
                        "0.0117482, 0.0134070, 0.0179971, 0.0304689, 0.0641327, 0.1555564, 0.4051476", \
                        "0.0119370, 0.0135650, 0.0181025, 0.0304944, 0.0641487, 0.1555817, 0.4036081", \
                        "0.0128082, 0.0143858, 0.0188408, 0.0311323, 0.0646790, 0.1560760, 0.4040575", \
                        "0.0154681, 0.0169515, 0.0212787, 0.0334109, 0.0667636, 0.1580377, 0.4089365");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0830481, 0.0885087, 0.1002660, 0.1235590, 0.1723530, 0.2864010, 0.5855830", \
                        "0.0873304, 0.0927949, 0.1045550, 0.1279610, 0.1763730, 0.2907310, 0.5899940", \
                        "0.0984180, 0.1038680, 0.1156150, 0.1390500, 0.1879570, 0.3012340, 0.6000480", \
                        "0.1262680, 0.1316910, 0.1433980, 0.1668690, 0.2160470, 0.3294470, 0.6226350", \
                        "0.1808600, 0.1870420, 0.2001510, 0.2255370, 0.2761780, 0.3901700, 0.6834090", \
                        "0.2646500, 0.2722000, 0.2882120, 0.3188640, 0.3756260, 0.4931760, 0.7928050", \
                        "0.4016850, 0.4108240, 0.4303400, 0.4680370, 0.5360210, 0.6609180, 0.9626650");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0645177, 0.0708971, 0.0856618, 0.1206400, 0.2108320, 0.4533630, 1.1115500", \
                        "0.0682967, 0.0746798, 0.0894556, 0.1244500, 0.2146440, 0.4568880, 1.1153500", \
                        "0.0774027, 0.0837785, 0.0985272, 0.1334940, 0.2236960, 0.4648460, 1.1224100", \
                        "0.0965068, 0.1030850, 0.1180090, 0.1528980, 0.2429740, 0.4839050, 1.1351800", \
                        "0.1193070, 0.1268730, 0.1430110, 0.1787310, 0.2692740, 0.5116990, 1.1778700", \
                        "0.1361810, 0.1454770, 0.1650100, 0.2034220, 0.2938500, 0.5361720, 1.1949600", \
                        "0.1265080, 0.1375760, 0.1620690, 0.2090950, 0.3028050, 0.5439130, 1.2057500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0180309, 0.0219563, 0.0308886, 0.0512144, 0.1017060, 0.2380710, 0.6251760", \
                        "0.0180282, 0.0219582, 0.0308887, 0.0512431, 0.1018030, 0.2377130, 0.6256350", \
                        "0.0180380, 0.0219673, 0.0309204, 0.0512434, 0.1017580, 0.2375430, 0.6249720", \
                        "0.0181675, 0.0221181, 0.0310566, 0.0514037, 0.1017090, 0.2380100, 0.6274870", \
                        "0.0232099, 0.0271761, 0.0360330, 0.0556874, 0.1041390, 0.2387050, 0.6270570", \
                        "0.0326154, 0.0371332, 0.0471994, 0.0681897, 0.1150200, 0.2442520, 0.6281230", \
                        "0.0460511, 0.0512629, 0.0631743, 0.0877973, 0.1351460, 0.2553530, 0.6292790");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0210188, 0.0271720, 0.0433025, 0.0884635, 0.2162930, 0.5691730, 1.5365200", \
                        "0.0210262, 0.0271716, 0.0432989, 0.0884582, 0.2162690, 0.5694250, 1.5364700", \
                        "0.0210372, 0.0271647, 0.0433176, 0.0884627, 0.2162980, 0.5694690, 1.5369500", \
                        "0.0227430, 0.0286949, 0.0444130, 0.0889346, 0.2163170, 0.5694720, 1.5365500", \
                        "0.0279833, 0.0339122, 0.0486673, 0.0915754, 0.2173480, 0.5696200, 1.5369300", \
                        "0.0361648, 0.0433936, 0.0586877, 0.0975846, 0.2192020, 0.5706840, 1.5371900", \
                        "0.0483951, 0.0574657, 0.0769462, 0.1155850, 0.2261790, 0.5716900, 1.5379800");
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
                    values("0.0218751, 0.0196581, 0.0145392, 0.0014420, -0.0352506, -0.1379512, -0.4249853", \
                        "0.0214369, 0.0194684, 0.0144077, 0.0013215, -0.0353966, -0.1378035, -0.4247391", \
                        "0.0212429, 0.0192389, 0.0141749, 0.0010161, -0.0354592, -0.1382756, -0.4253506", \
                        "0.0210881, 0.0190556, 0.0139937, 0.0008228, -0.0356948, -0.1384311, -0.4254442", \
                        "0.0211883, 0.0191191, 0.0140064, 0.0007753, -0.0357962, -0.1383919, -0.4252915", \
                        "0.0223716, 0.0201953, 0.0148443, 0.0013987, -0.0352939, -0.1378511, -0.4242143", \
                        "0.0260031, 0.0236960, 0.0179620, 0.0040649, -0.0328667, -0.1355051, -0.4220635");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0105468, 0.0122471, 0.0171410, 0.0307916, 0.0680848, 0.1717767, 0.4585961", \
                        "0.0103822, 0.0121362, 0.0170279, 0.0305693, 0.0680579, 0.1714666, 0.4586663", \
                        "0.0102761, 0.0120242, 0.0169018, 0.0304527, 0.0678527, 0.1711624, 0.4587580", \
                        "0.0101986, 0.0119143, 0.0167372, 0.0301947, 0.0673161, 0.1702966, 0.4579877", \
                        "0.0103326, 0.0119979, 0.0167347, 0.0300664, 0.0672617, 0.1698520, 0.4549282", \
                        "0.0112532, 0.0128551, 0.0174778, 0.0306261, 0.0676398, 0.1707588, 0.4542008", \
                        "0.0145716, 0.0160802, 0.0205401, 0.0334296, 0.0701169, 0.1730286, 0.4627925");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1723810, 0.1792880, 0.1948590, 0.2252150, 0.2849330, 0.4192010, 0.7646390", \
                        "0.1749570, 0.1822670, 0.1978840, 0.2286540, 0.2878020, 0.4220540, 0.7686050", \
                        "0.1830870, 0.1903790, 0.2059810, 0.2367610, 0.2970010, 0.4296800, 0.7792730", \
                        "0.2028900, 0.2101250, 0.2257330, 0.2564870, 0.3168270, 0.4502370, 0.7972830", \
                        "0.2492540, 0.2564740, 0.2721090, 0.3028790, 0.3632710, 0.4966060, 0.8441710", \
                        "0.3346390, 0.3426460, 0.3598090, 0.3931740, 0.4566400, 0.5925760, 0.9420940", \
                        "0.4908580, 0.5000630, 0.5197050, 0.5573470, 0.6266400, 0.7670640, 1.1167400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0677468, 0.0739623, 0.0888304, 0.1255920, 0.2239830, 0.4972300, 1.2549400", \
                        "0.0721016, 0.0783197, 0.0931923, 0.1299360, 0.2284580, 0.5004410, 1.2587400", \
                        "0.0806238, 0.0868395, 0.1017010, 0.1384910, 0.2371080, 0.5111990, 1.2684000", \
                        "0.0964753, 0.1028180, 0.1177850, 0.1544660, 0.2529160, 0.5249640, 1.2793200", \
                        "0.1175520, 0.1245680, 0.1403860, 0.1775990, 0.2762830, 0.5489970, 1.3147000", \
                        "0.1321300, 0.1407880, 0.1593080, 0.1982860, 0.2966670, 0.5698160, 1.3282700", \
                        "0.1133150, 0.1238900, 0.1472780, 0.1928330, 0.2925200, 0.5648460, 1.3237300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0291554, 0.0336165, 0.0439157, 0.0668188, 0.1214050, 0.2722910, 0.7148090", \
                        "0.0291499, 0.0336090, 0.0439146, 0.0668023, 0.1213990, 0.2725190, 0.7148890", \
                        "0.0291531, 0.0336081, 0.0439062, 0.0668247, 0.1212100, 0.2718370, 0.7155580", \
                        "0.0291488, 0.0336082, 0.0439247, 0.0668862, 0.1212460, 0.2725240, 0.7152670", \
                        "0.0301094, 0.0344332, 0.0445253, 0.0672977, 0.1215250, 0.2721070, 0.7151920", \
                        "0.0356423, 0.0402501, 0.0507546, 0.0738721, 0.1278420, 0.2760030, 0.7173410", \
                        "0.0458718, 0.0507789, 0.0619318, 0.0858027, 0.1393280, 0.2842840, 0.7189430");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0197215, 0.0259305, 0.0428571, 0.0917667, 0.2337090, 0.6327820, 1.7461400", \
                        "0.0197288, 0.0259543, 0.0428736, 0.0918205, 0.2337180, 0.6327610, 1.7457200", \
                        "0.0197347, 0.0259448, 0.0428859, 0.0918139, 0.2336560, 0.6328070, 1.7464600", \
                        "0.0206246, 0.0267966, 0.0434620, 0.0919408, 0.2336880, 0.6326680, 1.7460700", \
                        "0.0241822, 0.0302613, 0.0462903, 0.0936078, 0.2341740, 0.6328530, 1.7460000", \
                        "0.0314125, 0.0382998, 0.0539721, 0.0976534, 0.2351750, 0.6333900, 1.7458600", \
                        "0.0420097, 0.0508232, 0.0695303, 0.1105070, 0.2388690, 0.6339560, 1.7473800");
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
                    values("0.0097585, 0.0081247, 0.0035468, -0.0093557, -0.0458327, -0.1478670, -0.4353483", \
                        "0.0097144, 0.0080539, 0.0034715, -0.0094662, -0.0459705, -0.1485758, -0.4354916", \
                        "0.0095961, 0.0079341, 0.0033452, -0.0095956, -0.0460907, -0.1486128, -0.4355852", \
                        "0.0094570, 0.0077800, 0.0031567, -0.0098283, -0.0464749, -0.1493831, -0.4358270", \
                        "0.0095081, 0.0078063, 0.0031361, -0.0099123, -0.0465941, -0.1493753, -0.4375781", \
                        "0.0100952, 0.0083453, 0.0036046, -0.0095389, -0.0462893, -0.1490672, -0.4383493", \
                        "0.0122596, 0.0104316, 0.0055640, -0.0077183, -0.0446257, -0.1475179, -0.4325695");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0187126, 0.0202985, 0.0251387, 0.0385691, 0.0756763, 0.1787389, 0.4662655", \
                        "0.0185678, 0.0202495, 0.0250780, 0.0385664, 0.0757271, 0.1784299, 0.4657361", \
                        "0.0184883, 0.0201609, 0.0249829, 0.0384668, 0.0756469, 0.1785800, 0.4659476", \
                        "0.0184298, 0.0200928, 0.0248956, 0.0383644, 0.0756019, 0.1791017, 0.4657419", \
                        "0.0186949, 0.0202955, 0.0250113, 0.0384222, 0.0756376, 0.1787487, 0.4654299", \
                        "0.0198906, 0.0213736, 0.0258617, 0.0390798, 0.0761654, 0.1790480, 0.4646557", \
                        "0.0228170, 0.0241662, 0.0283497, 0.0411840, 0.0780968, 0.1809122, 0.4689584");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1280430, 0.1327120, 0.1429170, 0.1646640, 0.2133260, 0.3388240, 0.6830760", \
                        "0.1317030, 0.1363760, 0.1465940, 0.1684010, 0.2173450, 0.3421660, 0.6863380", \
                        "0.1391220, 0.1437910, 0.1540080, 0.1758480, 0.2247020, 0.3525290, 0.6936070", \
                        "0.1544330, 0.1590870, 0.1693000, 0.1911230, 0.2399290, 0.3645410, 0.7073220", \
                        "0.1789790, 0.1835310, 0.1936030, 0.2152910, 0.2639610, 0.3885990, 0.7441820", \
                        "0.2042870, 0.2086430, 0.2184420, 0.2400320, 0.2887530, 0.4140710, 0.7650120", \
                        "0.2094820, 0.2137080, 0.2232110, 0.2447440, 0.2935350, 0.4178510, 0.7697370");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1589230, 0.1647790, 0.1785590, 0.2134150, 0.3108600, 0.5842400, 1.3414800", \
                        "0.1634950, 0.1693660, 0.1831680, 0.2182520, 0.3152090, 0.5892620, 1.3481000", \
                        "0.1749380, 0.1808070, 0.1946160, 0.2297430, 0.3272350, 0.5996610, 1.3626900", \
                        "0.2028880, 0.2087620, 0.2225810, 0.2577270, 0.3554460, 0.6278070, 1.3847100", \
                        "0.2649320, 0.2707470, 0.2844500, 0.3194670, 0.4170640, 0.6885690, 1.4374700", \
                        "0.3697020, 0.3754680, 0.3887450, 0.4229150, 0.5197030, 0.7923880, 1.5454700", \
                        "0.5350530, 0.5411180, 0.5542550, 0.5875260, 0.6834250, 0.9554720, 1.7224900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0161536, 0.0198732, 0.0283486, 0.0482420, 0.1023120, 0.2598090, 0.7116830", \
                        "0.0161383, 0.0198764, 0.0283711, 0.0483829, 0.1023120, 0.2595470, 0.7108740", \
                        "0.0161523, 0.0198652, 0.0283626, 0.0482775, 0.1021790, 0.2598930, 0.7110540", \
                        "0.0162034, 0.0199297, 0.0283973, 0.0483817, 0.1022270, 0.2594770, 0.7119570", \
                        "0.0163653, 0.0200823, 0.0285085, 0.0482181, 0.1021950, 0.2600050, 0.7109550", \
                        "0.0171442, 0.0208675, 0.0292872, 0.0490117, 0.1026730, 0.2587830, 0.7110840", \
                        "0.0193977, 0.0231965, 0.0316222, 0.0507924, 0.1036650, 0.2605410, 0.7092730");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0210625, 0.0271443, 0.0438341, 0.0922348, 0.2335940, 0.6325720, 1.7460200", \
                        "0.0210676, 0.0271388, 0.0438310, 0.0921790, 0.2336440, 0.6326690, 1.7457900", \
                        "0.0210808, 0.0271550, 0.0438151, 0.0921877, 0.2335820, 0.6325670, 1.7454200", \
                        "0.0211039, 0.0271583, 0.0438330, 0.0922251, 0.2337150, 0.6325630, 1.7455900", \
                        "0.0214583, 0.0274858, 0.0440532, 0.0922905, 0.2337250, 0.6326950, 1.7456600", \
                        "0.0231127, 0.0290245, 0.0450988, 0.0927376, 0.2335990, 0.6326590, 1.7459500", \
                        "0.0266747, 0.0324487, 0.0478320, 0.0938713, 0.2341200, 0.6324490, 1.7463800");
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
                    values("0.0210532, 0.0188647, 0.0138013, 0.0006343, -0.0357757, -0.1388359, -0.4252884", \
                        "0.0206634, 0.0186934, 0.0136310, 0.0005377, -0.0361979, -0.1385828, -0.4260114", \
                        "0.0204965, 0.0184916, 0.0134294, 0.0002798, -0.0362509, -0.1387947, -0.4262002", \
                        "0.0204282, 0.0183963, 0.0133321, 0.0001645, -0.0364009, -0.1389960, -0.4260731", \
                        "0.0207277, 0.0186734, 0.0135612, 0.0003199, -0.0362761, -0.1388749, -0.4255150", \
                        "0.0227427, 0.0205025, 0.0150187, 0.0014418, -0.0353239, -0.1378862, -0.4242915", \
                        "0.0274102, 0.0249943, 0.0189932, 0.0047016, -0.0324131, -0.1351551, -0.4218860");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0105013, 0.0122205, 0.0171366, 0.0308251, 0.0680175, 0.1715953, 0.4585591", \
                        "0.0103898, 0.0121574, 0.0170763, 0.0306574, 0.0682191, 0.1714842, 0.4585084", \
                        "0.0102789, 0.0120379, 0.0169404, 0.0305297, 0.0678917, 0.1709421, 0.4586741", \
                        "0.0101528, 0.0118746, 0.0167152, 0.0301953, 0.0673225, 0.1703200, 0.4579663", \
                        "0.0102425, 0.0119125, 0.0166600, 0.0300136, 0.0672689, 0.1700334, 0.4551622", \
                        "0.0111458, 0.0127439, 0.0173731, 0.0305404, 0.0675934, 0.1709148, 0.4554839", \
                        "0.0145518, 0.0160468, 0.0204972, 0.0333947, 0.0701019, 0.1731319, 0.4620866");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1577400, 0.1649980, 0.1805730, 0.2109270, 0.2703710, 0.4042470, 0.7499170", \
                        "0.1603030, 0.1675690, 0.1831720, 0.2138790, 0.2728640, 0.4065100, 0.7553370", \
                        "0.1690360, 0.1762930, 0.1918870, 0.2226130, 0.2823830, 0.4144570, 0.7628820", \
                        "0.1936210, 0.2008790, 0.2164630, 0.2471720, 0.3071050, 0.4397530, 0.7833970", \
                        "0.2549350, 0.2621430, 0.2776610, 0.3083260, 0.3683660, 0.5011140, 0.8460460", \
                        "0.3672860, 0.3757370, 0.3935460, 0.4273100, 0.4905480, 0.6258790, 0.9723510", \
                        "0.5453280, 0.5554180, 0.5769570, 0.6174030, 0.6882660, 0.8280790, 1.1777700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0638144, 0.0699857, 0.0848020, 0.1215430, 0.2197120, 0.4921620, 1.2498600", \
                        "0.0682175, 0.0743949, 0.0892316, 0.1259600, 0.2242960, 0.4964790, 1.2546700", \
                        "0.0762481, 0.0824230, 0.0972454, 0.1340140, 0.2326150, 0.5065750, 1.2632800", \
                        "0.0903420, 0.0966803, 0.1116860, 0.1484010, 0.2468650, 0.5198330, 1.2725400", \
                        "0.1079220, 0.1150500, 0.1310290, 0.1683570, 0.2670000, 0.5393940, 1.3012300", \
                        "0.1162040, 0.1251040, 0.1441640, 0.1836960, 0.2821660, 0.5548830, 1.3160800", \
                        "0.0856123, 0.0965183, 0.1208470, 0.1682850, 0.2691500, 0.5412250, 1.2990600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0291530, 0.0336146, 0.0438887, 0.0668042, 0.1213420, 0.2723600, 0.7139160", \
                        "0.0291517, 0.0336060, 0.0438922, 0.0668066, 0.1213050, 0.2717500, 0.7154340", \
                        "0.0291517, 0.0336151, 0.0439115, 0.0668392, 0.1212410, 0.2725140, 0.7153100", \
                        "0.0291450, 0.0336002, 0.0439126, 0.0668512, 0.1213570, 0.2721580, 0.7155720", \
                        "0.0294231, 0.0338527, 0.0441568, 0.0671319, 0.1216830, 0.2718910, 0.7150910", \
                        "0.0397113, 0.0441106, 0.0539387, 0.0757319, 0.1278980, 0.2758660, 0.7157220", \
                        "0.0549599, 0.0600523, 0.0712081, 0.0938763, 0.1429710, 0.2845080, 0.7216620");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0193411, 0.0255845, 0.0425522, 0.0915844, 0.2334390, 0.6326370, 1.7458800", \
                        "0.0193871, 0.0255947, 0.0425730, 0.0915675, 0.2334960, 0.6325280, 1.7454600", \
                        "0.0194077, 0.0256247, 0.0425983, 0.0916386, 0.2334850, 0.6326490, 1.7463100", \
                        "0.0204853, 0.0267002, 0.0433774, 0.0918697, 0.2335600, 0.6325880, 1.7462400", \
                        "0.0244834, 0.0306024, 0.0465912, 0.0936478, 0.2341510, 0.6326600, 1.7454700", \
                        "0.0321539, 0.0392870, 0.0551423, 0.0984331, 0.2352330, 0.6332340, 1.7460900", \
                        "0.0437553, 0.0528401, 0.0725477, 0.1138740, 0.2406540, 0.6343420, 1.7471000");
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
                    values("0.0100725, 0.0084189, 0.0038274, -0.0090605, -0.0455503, -0.1481897, -0.4350431", \
                        "0.0100163, 0.0083559, 0.0037743, -0.0091521, -0.0456563, -0.1483701, -0.4352566", \
                        "0.0099190, 0.0082550, 0.0036616, -0.0092829, -0.0458597, -0.1483564, -0.4353444", \
                        "0.0098469, 0.0081607, 0.0035188, -0.0094919, -0.0461733, -0.1489619, -0.4356213", \
                        "0.0100358, 0.0083187, 0.0036242, -0.0094665, -0.0461573, -0.1489365, -0.4371608", \
                        "0.0109069, 0.0091395, 0.0043624, -0.0088285, -0.0456270, -0.1484422, -0.4367113", \
                        "0.0135668, 0.0117052, 0.0068003, -0.0065499, -0.0435423, -0.1464805, -0.4318324");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0175041, 0.0191599, 0.0240059, 0.0374960, 0.0744558, 0.1773145, 0.4646509", \
                        "0.0173494, 0.0190489, 0.0238961, 0.0373736, 0.0745375, 0.1772842, 0.4646216", \
                        "0.0172322, 0.0189239, 0.0237613, 0.0372265, 0.0743980, 0.1774178, 0.4641829", \
                        "0.0171947, 0.0188729, 0.0236847, 0.0371418, 0.0743493, 0.1778790, 0.4645183", \
                        "0.0175657, 0.0191672, 0.0238838, 0.0372697, 0.0744154, 0.1776333, 0.4641878", \
                        "0.0187619, 0.0202487, 0.0247411, 0.0379673, 0.0751328, 0.1783821, 0.4632898", \
                        "0.0216162, 0.0229586, 0.0271475, 0.0400027, 0.0769371, 0.1803448, 0.4680624");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1232550, 0.1279070, 0.1380800, 0.1597700, 0.2084550, 0.3335680, 0.6772590", \
                        "0.1270120, 0.1316700, 0.1418500, 0.1635870, 0.2122460, 0.3376260, 0.6829590", \
                        "0.1358290, 0.1404820, 0.1506770, 0.1724540, 0.2211560, 0.3453680, 0.6878070", \
                        "0.1550800, 0.1597050, 0.1698730, 0.1916450, 0.2403980, 0.3643300, 0.7024030", \
                        "0.1823920, 0.1868130, 0.1967030, 0.2182350, 0.2668080, 0.3917540, 0.7485250", \
                        "0.2102150, 0.2142880, 0.2236430, 0.2448880, 0.2933780, 0.4177130, 0.7672650", \
                        "0.2194990, 0.2234710, 0.2323490, 0.2534000, 0.3018830, 0.4260150, 0.7754010");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1489100, 0.1548070, 0.1686400, 0.2035240, 0.3009220, 0.5755170, 1.3327700", \
                        "0.1532230, 0.1591280, 0.1729720, 0.2079860, 0.3049790, 0.5793130, 1.3409000", \
                        "0.1644640, 0.1703670, 0.1842130, 0.2192500, 0.3167050, 0.5890130, 1.3454400", \
                        "0.1926470, 0.1985590, 0.2124160, 0.2474660, 0.3451030, 0.6183050, 1.3700900", \
                        "0.2522550, 0.2580820, 0.2717520, 0.3065080, 0.4036920, 0.6748500, 1.4242900", \
                        "0.3479880, 0.3536980, 0.3668210, 0.4006640, 0.4973970, 0.7705530, 1.5329800", \
                        "0.5001300, 0.5060450, 0.5189530, 0.5517830, 0.6474570, 0.9195220, 1.6880700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0161119, 0.0198204, 0.0282559, 0.0482145, 0.1020260, 0.2597470, 0.7115270", \
                        "0.0161140, 0.0198267, 0.0283010, 0.0482895, 0.1021770, 0.2594510, 0.7099100", \
                        "0.0161172, 0.0198284, 0.0282864, 0.0482861, 0.1020870, 0.2600020, 0.7115280", \
                        "0.0161723, 0.0198920, 0.0283291, 0.0482998, 0.1021750, 0.2594880, 0.7099020", \
                        "0.0163836, 0.0201051, 0.0284844, 0.0482801, 0.1022190, 0.2598870, 0.7107620", \
                        "0.0172570, 0.0209535, 0.0292529, 0.0488785, 0.1023550, 0.2586660, 0.7109770", \
                        "0.0199423, 0.0237715, 0.0318582, 0.0509983, 0.1039350, 0.2603400, 0.7097380");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0212611, 0.0273290, 0.0439831, 0.0923825, 0.2338300, 0.6328160, 1.7459200", \
                        "0.0212734, 0.0273152, 0.0439965, 0.0923443, 0.2338500, 0.6328050, 1.7459800", \
                        "0.0212677, 0.0273236, 0.0439748, 0.0923207, 0.2338070, 0.6327050, 1.7459300", \
                        "0.0212634, 0.0273104, 0.0439743, 0.0923806, 0.2338570, 0.6328290, 1.7463500", \
                        "0.0216593, 0.0276838, 0.0442291, 0.0924763, 0.2338980, 0.6326630, 1.7457700", \
                        "0.0230556, 0.0288823, 0.0450879, 0.0927805, 0.2341850, 0.6331690, 1.7459000", \
                        "0.0264146, 0.0322389, 0.0476195, 0.0938067, 0.2341470, 0.6329550, 1.7461600");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
