/* anvil_sc_hd anvil_sc_hd__hah_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 102fb1d073a463db */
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
        area : 46.2944;
        leakage_power () {
            value : 3.6602865;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.7569480;
            when : "!A&B";
        }
        leakage_power () {
            value : 3.7227060;
            when : "A&!B";
        }
        leakage_power () {
            value : 1.9439472;
            when : "A&B";
        }
        cell_leakage_power : 3.2709719;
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
            capacitance : 0.0032961;
            direction : "input";
            fall_capacitance : 0.0033028;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032894;
        }
        pin ("B") {
            capacitance : 0.0040702;
            direction : "input";
            fall_capacitance : 0.0040924;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040480;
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
                    values("0.0815283, 0.0795421, 0.0744602, 0.0614382, 0.0270062, -0.0651899, -0.3145253", \
                        "0.0814818, 0.0795360, 0.0744761, 0.0613953, 0.0271720, -0.0646088, -0.3168721", \
                        "0.0814748, 0.0795071, 0.0744386, 0.0613611, 0.0271768, -0.0644577, -0.3158025", \
                        "0.0814981, 0.0795267, 0.0744562, 0.0613826, 0.0271720, -0.0645766, -0.3146579", \
                        "0.0822019, 0.0802064, 0.0750928, 0.0619452, 0.0276907, -0.0641067, -0.3127469", \
                        "0.0880955, 0.0860001, 0.0806520, 0.0670259, 0.0320899, -0.0604251, -0.3107793", \
                        "0.1027679, 0.1005373, 0.0948776, 0.0805296, 0.0442120, -0.0494193, -0.2973750");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0762856, 0.0776422, 0.0816435, 0.0932737, 0.1263356, 0.2176239, 0.4672736", \
                        "0.0762020, 0.0775651, 0.0815627, 0.0931394, 0.1261338, 0.2179027, 0.4673360", \
                        "0.0761236, 0.0774769, 0.0814742, 0.0930563, 0.1259817, 0.2174669, 0.4670318", \
                        "0.0761887, 0.0775421, 0.0815328, 0.0930964, 0.1260344, 0.2171393, 0.4670825", \
                        "0.0772921, 0.0786161, 0.0825601, 0.0940271, 0.1267529, 0.2175800, 0.4651988", \
                        "0.0807368, 0.0819730, 0.0857752, 0.0970023, 0.1293883, 0.2199054, 0.4706335", \
                        "0.0888979, 0.0899539, 0.0934503, 0.1042909, 0.1361597, 0.2262429, 0.4756440");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1365210, 0.1436150, 0.1591410, 0.1898600, 0.2501470, 0.3735500, 0.6396350", \
                        "0.1411740, 0.1483060, 0.1638660, 0.1947440, 0.2547370, 0.3783870, 0.6443410", \
                        "0.1525360, 0.1596480, 0.1752080, 0.2061190, 0.2664440, 0.3894230, 0.6555490", \
                        "0.1802870, 0.1873770, 0.2028860, 0.2337160, 0.2941160, 0.4176790, 0.6823320", \
                        "0.2488050, 0.2557630, 0.2709800, 0.3013960, 0.3614940, 0.4849640, 0.7493930", \
                        "0.3815510, 0.3900800, 0.4085260, 0.4440320, 0.5089460, 0.6338460, 0.8971610", \
                        "0.6032790, 0.6138970, 0.6372730, 0.6828950, 0.7640800, 0.9038540, 1.1689700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1127500, 0.1198590, 0.1364790, 0.1733350, 0.2609960, 0.4919470, 1.0865300", \
                        "0.1163700, 0.1234840, 0.1401220, 0.1770410, 0.2650230, 0.4961600, 1.0894100", \
                        "0.1241230, 0.1312380, 0.1478770, 0.1848320, 0.2727640, 0.5054010, 1.0990000", \
                        "0.1422490, 0.1493610, 0.1659850, 0.2028940, 0.2908360, 0.5218830, 1.1181100", \
                        "0.1803270, 0.1875620, 0.2045030, 0.2417560, 0.3293430, 0.5595320, 1.1492300", \
                        "0.2388890, 0.2466750, 0.2648780, 0.3044850, 0.3934000, 0.6232330, 1.2150400", \
                        "0.3157060, 0.3246830, 0.3450220, 0.3897180, 0.4838510, 0.7151000, 1.3063100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0304509, 0.0358895, 0.0471100, 0.0699525, 0.1224570, 0.2363620, 0.5511900", \
                        "0.0304482, 0.0358848, 0.0471187, 0.0699291, 0.1224350, 0.2362630, 0.5501000", \
                        "0.0304373, 0.0358680, 0.0470982, 0.0699082, 0.1224610, 0.2352430, 0.5495470", \
                        "0.0303263, 0.0357484, 0.0469807, 0.0698297, 0.1221700, 0.2353990, 0.5509480", \
                        "0.0312034, 0.0364569, 0.0474458, 0.0700659, 0.1220570, 0.2352830, 0.5494950", \
                        "0.0479107, 0.0540525, 0.0661494, 0.0879714, 0.1340620, 0.2388460, 0.5489800", \
                        "0.0788391, 0.0866950, 0.1023860, 0.1292940, 0.1761990, 0.2655690, 0.5577360");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0271673, 0.0346744, 0.0524400, 0.0951462, 0.2145470, 0.5388790, 1.4007100", \
                        "0.0271657, 0.0346748, 0.0524628, 0.0951869, 0.2145640, 0.5389020, 1.4007600", \
                        "0.0271614, 0.0346775, 0.0524512, 0.0951828, 0.2144580, 0.5385700, 1.4009800", \
                        "0.0271647, 0.0346588, 0.0524537, 0.0951960, 0.2145260, 0.5388970, 1.4011500", \
                        "0.0285883, 0.0361675, 0.0541549, 0.0967534, 0.2151190, 0.5390680, 1.4004500", \
                        "0.0338664, 0.0414688, 0.0603268, 0.1034460, 0.2195820, 0.5405040, 1.4012000", \
                        "0.0447974, 0.0522156, 0.0719774, 0.1182490, 0.2311550, 0.5466820, 1.4033100");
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
                    values("0.0823724, 0.0804349, 0.0753850, 0.0623342, 0.0281177, -0.0646088, -0.3134206", \
                        "0.0822957, 0.0803475, 0.0752971, 0.0622708, 0.0280056, -0.0637752, -0.3145428", \
                        "0.0822003, 0.0802383, 0.0751900, 0.0621324, 0.0279744, -0.0638541, -0.3153921", \
                        "0.0821751, 0.0802020, 0.0751448, 0.0620904, 0.0279393, -0.0636864, -0.3140973", \
                        "0.0829882, 0.0809832, 0.0758628, 0.0627047, 0.0284297, -0.0634661, -0.3120693", \
                        "0.0889000, 0.0867913, 0.0814234, 0.0677679, 0.0327675, -0.0597182, -0.3099204", \
                        "0.1031784, 0.1009390, 0.0952628, 0.0809109, 0.0445981, -0.0492096, -0.2989809");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0767929, 0.0781671, 0.0821470, 0.0937789, 0.1268553, 0.2180841, 0.4681141", \
                        "0.0767087, 0.0780671, 0.0820608, 0.0936483, 0.1266164, 0.2183708, 0.4665239", \
                        "0.0766150, 0.0779689, 0.0819632, 0.0935363, 0.1264058, 0.2179281, 0.4674130", \
                        "0.0767550, 0.0781089, 0.0820971, 0.0936573, 0.1265355, 0.2178618, 0.4670240", \
                        "0.0786169, 0.0799195, 0.0838236, 0.0952203, 0.1278323, 0.2185267, 0.4667276", \
                        "0.0833140, 0.0844762, 0.0881713, 0.0992764, 0.1314739, 0.2217199, 0.4711619", \
                        "0.0934424, 0.0943969, 0.0977096, 0.1082806, 0.1398169, 0.2294624, 0.4791979");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1304520, 0.1373720, 0.1525350, 0.1829430, 0.2430510, 0.3664380, 0.6331320", \
                        "0.1349210, 0.1418380, 0.1570390, 0.1875450, 0.2474010, 0.3711360, 0.6368400", \
                        "0.1458410, 0.1527530, 0.1679490, 0.1984810, 0.2586300, 0.3818400, 0.6482140", \
                        "0.1732830, 0.1801690, 0.1953100, 0.2257450, 0.2859770, 0.4098700, 0.6744320", \
                        "0.2418860, 0.2486880, 0.2635670, 0.2935910, 0.3534920, 0.4770850, 0.7409580", \
                        "0.3704260, 0.3789250, 0.3973600, 0.4331110, 0.4988290, 0.6242880, 0.8879710", \
                        "0.5865100, 0.5971200, 0.6204960, 0.6662750, 0.7483120, 0.8897200, 1.1553400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1113870, 0.1184960, 0.1351110, 0.1719490, 0.2598040, 0.4906620, 1.0851200", \
                        "0.1149890, 0.1221020, 0.1387280, 0.1756250, 0.2634200, 0.4941490, 1.0875600", \
                        "0.1238880, 0.1310010, 0.1476340, 0.1845630, 0.2724200, 0.5028230, 1.0967300", \
                        "0.1464130, 0.1535230, 0.1701430, 0.2070070, 0.2947820, 0.5254680, 1.1154600", \
                        "0.1958470, 0.2031690, 0.2202410, 0.2575150, 0.3446730, 0.5741790, 1.1644100", \
                        "0.2656230, 0.2738010, 0.2927060, 0.3336120, 0.4226990, 0.6518840, 1.2451000", \
                        "0.3595940, 0.3691850, 0.3906260, 0.4373410, 0.5339860, 0.7642610, 1.3542500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0287923, 0.0341355, 0.0453591, 0.0685524, 0.1217190, 0.2364780, 0.5515340", \
                        "0.0288064, 0.0341526, 0.0453674, 0.0686176, 0.1217060, 0.2357840, 0.5507020", \
                        "0.0288064, 0.0341509, 0.0453528, 0.0686144, 0.1216800, 0.2355420, 0.5511160", \
                        "0.0287047, 0.0340519, 0.0452907, 0.0685392, 0.1217770, 0.2359530, 0.5508210", \
                        "0.0306945, 0.0357657, 0.0464945, 0.0691998, 0.1218820, 0.2357120, 0.5492200", \
                        "0.0479156, 0.0541001, 0.0664012, 0.0887898, 0.1355420, 0.2395440, 0.5497650", \
                        "0.0790674, 0.0870157, 0.1029050, 0.1303180, 0.1783080, 0.2663270, 0.5577780");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0271573, 0.0346761, 0.0524464, 0.0951452, 0.2145230, 0.5389020, 1.4005700", \
                        "0.0271571, 0.0346708, 0.0524321, 0.0951759, 0.2145520, 0.5388750, 1.4007200", \
                        "0.0271563, 0.0346712, 0.0524456, 0.0951788, 0.2144510, 0.5386680, 1.4011200", \
                        "0.0271556, 0.0346574, 0.0524077, 0.0952030, 0.2144700, 0.5389420, 1.4011800", \
                        "0.0299399, 0.0374296, 0.0553443, 0.0975184, 0.2154240, 0.5390120, 1.4013400", \
                        "0.0378537, 0.0452836, 0.0643617, 0.1073490, 0.2212690, 0.5407960, 1.4005600", \
                        "0.0518784, 0.0591373, 0.0785588, 0.1257010, 0.2368150, 0.5479560, 1.4035500");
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
                    values("0.0937394, 0.0911747, 0.0847341, 0.0684830, 0.0276853, -0.0782936, -0.3682881", \
                        "0.0936273, 0.0911379, 0.0847035, 0.0684215, 0.0276147, -0.0788457, -0.3667110", \
                        "0.0936020, 0.0911155, 0.0846608, 0.0683985, 0.0275700, -0.0784481, -0.3652691", \
                        "0.0935612, 0.0910903, 0.0846342, 0.0683946, 0.0274856, -0.0791183, -0.3673283", \
                        "0.0937486, 0.0912896, 0.0848433, 0.0686171, 0.0276814, -0.0785557, -0.3678829", \
                        "0.0973939, 0.0948727, 0.0883158, 0.0718422, 0.0306419, -0.0757177, -0.3649480", \
                        "0.1127664, 0.1100872, 0.1031661, 0.0858307, 0.0431248, -0.0651146, -0.3548033");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0815422, 0.0827383, 0.0871367, 0.1002518, 0.1375011, 0.2416978, 0.5281097", \
                        "0.0810090, 0.0826969, 0.0871804, 0.1001935, 0.1375635, 0.2417875, 0.5277958", \
                        "0.0811021, 0.0826790, 0.0871544, 0.1001775, 0.1373459, 0.2412630, 0.5282677", \
                        "0.0813507, 0.0828652, 0.0873364, 0.1002958, 0.1374024, 0.2404869, 0.5288566", \
                        "0.0832098, 0.0846413, 0.0889896, 0.1017004, 0.1383961, 0.2410641, 0.5240537", \
                        "0.0882219, 0.0894782, 0.0935836, 0.1059062, 0.1418710, 0.2442445, 0.5335756", \
                        "0.0999773, 0.1009175, 0.1045664, 0.1163403, 0.1513773, 0.2525379, 0.5377057");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2705720, 0.2794700, 0.3024090, 0.3501060, 0.4420370, 0.6097640, 0.9161740", \
                        "0.2736950, 0.2846400, 0.3079950, 0.3558950, 0.4483900, 0.6144810, 0.9206480", \
                        "0.2845570, 0.2950770, 0.3184670, 0.3664160, 0.4590190, 0.6248400, 0.9306710", \
                        "0.3066500, 0.3170220, 0.3404360, 0.3884010, 0.4806230, 0.6468580, 0.9547100", \
                        "0.3586870, 0.3690310, 0.3923790, 0.4401950, 0.5319400, 0.6977710, 1.0089800", \
                        "0.4865990, 0.4970950, 0.5205890, 0.5682190, 0.6588080, 0.8237580, 1.1322900", \
                        "0.7396270, 0.7512950, 0.7776020, 0.8306070, 0.9291670, 1.0995600, 1.4075800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0969708, 0.1038820, 0.1200540, 0.1572760, 0.2520770, 0.5090010, 1.1890200", \
                        "0.1011620, 0.1080770, 0.1242620, 0.1615100, 0.2562880, 0.5127870, 1.1934200", \
                        "0.1101570, 0.1170730, 0.1332670, 0.1705820, 0.2654200, 0.5235240, 1.2032700", \
                        "0.1302060, 0.1371090, 0.1532670, 0.1904900, 0.2852640, 0.5416170, 1.2219400", \
                        "0.1694890, 0.1766490, 0.1933340, 0.2308840, 0.3250920, 0.5815200, 1.2562800", \
                        "0.2230480, 0.2309040, 0.2494290, 0.2895790, 0.3845600, 0.6403670, 1.3191800", \
                        "0.2861840, 0.2952260, 0.3160820, 0.3620740, 0.4611110, 0.7177410, 1.3953800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0604596, 0.0688616, 0.0868522, 0.1213340, 0.1881150, 0.2982400, 0.6319620", \
                        "0.0603074, 0.0689237, 0.0869727, 0.1214500, 0.1882950, 0.2981410, 0.6310480", \
                        "0.0603945, 0.0689694, 0.0870261, 0.1215100, 0.1882240, 0.2982970, 0.6299780", \
                        "0.0603550, 0.0689133, 0.0869694, 0.1214440, 0.1881040, 0.2981260, 0.6310190", \
                        "0.0598295, 0.0683599, 0.0863803, 0.1208620, 0.1877560, 0.2977220, 0.6306600", \
                        "0.0647104, 0.0731550, 0.0906499, 0.1236540, 0.1884110, 0.2978340, 0.6308650", \
                        "0.0867211, 0.0960094, 0.1152700, 0.1502080, 0.2127300, 0.3100340, 0.6354780");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0235111, 0.0307966, 0.0483833, 0.0941121, 0.2276020, 0.5918760, 1.5868700", \
                        "0.0235125, 0.0308052, 0.0484038, 0.0941209, 0.2276120, 0.5920550, 1.5863600", \
                        "0.0235246, 0.0308169, 0.0484210, 0.0941159, 0.2275530, 0.5921120, 1.5873600", \
                        "0.0234994, 0.0307848, 0.0483929, 0.0941123, 0.2274810, 0.5921490, 1.5874700", \
                        "0.0254391, 0.0329311, 0.0507152, 0.0957858, 0.2280200, 0.5920830, 1.5869400", \
                        "0.0308880, 0.0387340, 0.0577337, 0.1023710, 0.2314030, 0.5935060, 1.5870500", \
                        "0.0413331, 0.0487535, 0.0694946, 0.1170990, 0.2410310, 0.5983370, 1.5889500");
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
                    values("0.0743843, 0.0723959, 0.0671651, 0.0533128, 0.0160297, -0.0868944, -0.3734952", \
                        "0.0743008, 0.0723188, 0.0670844, 0.0531786, 0.0158278, -0.0866155, -0.3734328", \
                        "0.0742224, 0.0722306, 0.0669959, 0.0530955, 0.0156757, -0.0870513, -0.3737370", \
                        "0.0742875, 0.0722958, 0.0670545, 0.0531356, 0.0157284, -0.0873789, -0.3736863", \
                        "0.0753909, 0.0733698, 0.0680817, 0.0540663, 0.0164470, -0.0869382, -0.3755700", \
                        "0.0788356, 0.0767267, 0.0712969, 0.0570414, 0.0190824, -0.0846129, -0.3701354", \
                        "0.0869966, 0.0847076, 0.0789720, 0.0643300, 0.0258538, -0.0782754, -0.3651249");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0834296, 0.0847884, 0.0889385, 0.1013990, 0.1373122, 0.2393284, 0.5262436", \
                        "0.0833831, 0.0847823, 0.0889544, 0.1013561, 0.1374779, 0.2399095, 0.5238967", \
                        "0.0833761, 0.0847534, 0.0889170, 0.1013220, 0.1374828, 0.2400606, 0.5249663", \
                        "0.0833994, 0.0847730, 0.0889345, 0.1013435, 0.1374779, 0.2399416, 0.5261110", \
                        "0.0841031, 0.0854527, 0.0895712, 0.1019060, 0.1379966, 0.2404116, 0.5280220", \
                        "0.0899968, 0.0912464, 0.0951304, 0.1069867, 0.1423958, 0.2440932, 0.5299895", \
                        "0.1046692, 0.1057836, 0.1093560, 0.1204905, 0.1545180, 0.2550990, 0.5433938");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2314050, 0.2377660, 0.2516700, 0.2804160, 0.3426370, 0.4784370, 0.7846920", \
                        "0.2350470, 0.2414110, 0.2553340, 0.2841390, 0.3466550, 0.4828590, 0.7861770", \
                        "0.2428000, 0.2491630, 0.2630920, 0.2919370, 0.3544120, 0.4916800, 0.7980070", \
                        "0.2607550, 0.2671140, 0.2810450, 0.3098900, 0.3724700, 0.5085930, 0.8183490", \
                        "0.2999680, 0.3063020, 0.3201590, 0.3489550, 0.4114980, 0.5474010, 0.8511960", \
                        "0.3661220, 0.3723130, 0.3859120, 0.4143900, 0.4767520, 0.6121690, 0.9148970", \
                        "0.4603030, 0.4663820, 0.4795290, 0.5073010, 0.5694480, 0.7047550, 1.0088300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2730580, 0.2801890, 0.2966890, 0.3331520, 0.4257750, 0.6811950, 1.3593600", \
                        "0.2777090, 0.2848840, 0.3014220, 0.3380320, 0.4303670, 0.6854200, 1.3651900", \
                        "0.2890300, 0.2961820, 0.3127330, 0.3493940, 0.4420690, 0.6967170, 1.3800100", \
                        "0.3164850, 0.3236340, 0.3401920, 0.3768850, 0.4696520, 0.7249750, 1.4012000", \
                        "0.3839590, 0.3911100, 0.4076700, 0.4443830, 0.5372400, 0.7929270, 1.4749000", \
                        "0.5371160, 0.5443100, 0.5609100, 0.5974440, 0.6895890, 0.9434760, 1.6187900", \
                        "0.8094530, 0.8169960, 0.8344740, 0.8717260, 0.9625380, 1.2153100, 1.8937000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0258167, 0.0311303, 0.0427441, 0.0675602, 0.1263830, 0.2545410, 0.6200530", \
                        "0.0258205, 0.0311427, 0.0427397, 0.0675723, 0.1263940, 0.2548150, 0.6223610", \
                        "0.0258225, 0.0311476, 0.0427227, 0.0675706, 0.1263940, 0.2543780, 0.6222710", \
                        "0.0258339, 0.0311475, 0.0427637, 0.0675552, 0.1264770, 0.2549120, 0.6223470", \
                        "0.0259379, 0.0312341, 0.0428532, 0.0676718, 0.1265290, 0.2546330, 0.6201450", \
                        "0.0268496, 0.0321493, 0.0438173, 0.0685264, 0.1269200, 0.2546960, 0.6199550", \
                        "0.0294597, 0.0347716, 0.0465047, 0.0708668, 0.1285120, 0.2556990, 0.6205080");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0260412, 0.0335647, 0.0514662, 0.0966541, 0.2285940, 0.5918740, 1.5865200", \
                        "0.0260303, 0.0335667, 0.0514642, 0.0967191, 0.2285710, 0.5920910, 1.5871100", \
                        "0.0260418, 0.0335631, 0.0514923, 0.0966868, 0.2286160, 0.5921240, 1.5866100", \
                        "0.0260309, 0.0335677, 0.0514810, 0.0967106, 0.2285700, 0.5918260, 1.5868300", \
                        "0.0260314, 0.0335721, 0.0514501, 0.0965986, 0.2284750, 0.5920080, 1.5864800", \
                        "0.0266045, 0.0341582, 0.0520914, 0.0971129, 0.2287090, 0.5919620, 1.5865200", \
                        "0.0294395, 0.0371154, 0.0554488, 0.1001120, 0.2299520, 0.5925850, 1.5874800");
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
                    values("0.0945935, 0.0919744, 0.0855673, 0.0693061, 0.0285300, -0.0779518, -0.3672123", \
                        "0.0944161, 0.0919195, 0.0854848, 0.0691832, 0.0281929, -0.0781874, -0.3653044", \
                        "0.0943217, 0.0918340, 0.0853799, 0.0691308, 0.0283065, -0.0779606, -0.3651227", \
                        "0.0943320, 0.0918580, 0.0854135, 0.0691760, 0.0282572, -0.0781335, -0.3669943", \
                        "0.0950202, 0.0925612, 0.0861174, 0.0698959, 0.0289434, -0.0772935, -0.3664499", \
                        "0.1007023, 0.0981721, 0.0916049, 0.0750956, 0.0337938, -0.0726166, -0.3619543", \
                        "0.1255821, 0.1228178, 0.1156882, 0.0978285, 0.0541403, -0.0549642, -0.3458241");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0778651, 0.0790803, 0.0835075, 0.0967712, 0.1342274, 0.2377939, 0.5246933", \
                        "0.0773838, 0.0791132, 0.0836485, 0.0967461, 0.1342781, 0.2384062, 0.5244164", \
                        "0.0774667, 0.0790680, 0.0835986, 0.0966687, 0.1339714, 0.2379948, 0.5250404", \
                        "0.0776504, 0.0791799, 0.0836858, 0.0967065, 0.1338468, 0.2369593, 0.5256976", \
                        "0.0794114, 0.0808460, 0.0852050, 0.0979387, 0.1346679, 0.2374722, 0.5195141", \
                        "0.0843428, 0.0855882, 0.0896842, 0.1020134, 0.1379788, 0.2403796, 0.5298023", \
                        "0.0966816, 0.0975920, 0.1011662, 0.1128919, 0.1478985, 0.2490279, 0.5335463");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2606340, 0.2695120, 0.2924170, 0.3401170, 0.4321760, 0.5995260, 0.9062030", \
                        "0.2623870, 0.2733530, 0.2967220, 0.3446720, 0.4370050, 0.6027560, 0.9088740", \
                        "0.2723550, 0.2828660, 0.3062620, 0.3541800, 0.4465980, 0.6117500, 0.9169760", \
                        "0.2966770, 0.3070460, 0.3304470, 0.3783840, 0.4704420, 0.6355070, 0.9414830", \
                        "0.3593350, 0.3696840, 0.3929860, 0.4406960, 0.5321810, 0.6973570, 1.0072600", \
                        "0.5221470, 0.5324570, 0.5552830, 0.6016120, 0.6913340, 0.8558420, 1.1630000", \
                        "0.8395090, 0.8519940, 0.8799860, 0.9358320, 1.0366500, 1.2065600, 1.5121200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0883498, 0.0951807, 0.1111800, 0.1482640, 0.2430300, 0.4997820, 1.1797700", \
                        "0.0928953, 0.0997297, 0.1157380, 0.1528000, 0.2475770, 0.5041850, 1.1842900", \
                        "0.1020280, 0.1088650, 0.1248820, 0.1619830, 0.2567490, 0.5145870, 1.1938900", \
                        "0.1217820, 0.1285950, 0.1445450, 0.1814990, 0.2760690, 0.5320950, 1.2116900", \
                        "0.1574910, 0.1646930, 0.1814480, 0.2190410, 0.3132600, 0.5696290, 1.2462300", \
                        "0.2039770, 0.2119340, 0.2307110, 0.2713590, 0.3665580, 0.6224840, 1.3024800", \
                        "0.2567210, 0.2660120, 0.2872870, 0.3343800, 0.4349300, 0.6919250, 1.3695100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0604690, 0.0688433, 0.0868290, 0.1213190, 0.1881440, 0.2983840, 0.6319240", \
                        "0.0602915, 0.0689207, 0.0869767, 0.1214410, 0.1883320, 0.2984440, 0.6307590", \
                        "0.0603881, 0.0689579, 0.0870229, 0.1215130, 0.1882060, 0.2980940, 0.6310010", \
                        "0.0602804, 0.0688357, 0.0868790, 0.1213750, 0.1881430, 0.2981760, 0.6305090", \
                        "0.0595334, 0.0680530, 0.0860356, 0.1205450, 0.1874990, 0.2974870, 0.6307110", \
                        "0.0645566, 0.0725080, 0.0892404, 0.1218950, 0.1876630, 0.2977100, 0.6316670", \
                        "0.1052410, 0.1147300, 0.1343860, 0.1682880, 0.2246310, 0.3144520, 0.6351320");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0229505, 0.0301432, 0.0475681, 0.0932972, 0.2270600, 0.5917690, 1.5870100", \
                        "0.0229588, 0.0301521, 0.0475915, 0.0932792, 0.2270110, 0.5918420, 1.5862700", \
                        "0.0229734, 0.0301709, 0.0475988, 0.0933286, 0.2271020, 0.5916520, 1.5871900", \
                        "0.0230214, 0.0302114, 0.0476503, 0.0933364, 0.2271120, 0.5919710, 1.5870900", \
                        "0.0255823, 0.0330430, 0.0507933, 0.0957252, 0.2277520, 0.5920480, 1.5869200", \
                        "0.0313865, 0.0393288, 0.0586291, 0.1032100, 0.2316480, 0.5932080, 1.5866900", \
                        "0.0429763, 0.0506906, 0.0714192, 0.1198390, 0.2433260, 0.5988320, 1.5888100");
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
                    values("0.0748916, 0.0729208, 0.0676686, 0.0538181, 0.0165493, -0.0864342, -0.3726548", \
                        "0.0748075, 0.0728208, 0.0675824, 0.0536874, 0.0163105, -0.0861475, -0.3742450", \
                        "0.0747138, 0.0727226, 0.0674848, 0.0535755, 0.0160999, -0.0865902, -0.3733558", \
                        "0.0748538, 0.0728626, 0.0676188, 0.0536965, 0.0162295, -0.0866565, -0.3737448", \
                        "0.0767156, 0.0746732, 0.0693452, 0.0552594, 0.0175263, -0.0859915, -0.3740412", \
                        "0.0814128, 0.0792299, 0.0736929, 0.0593156, 0.0211679, -0.0827984, -0.3696069", \
                        "0.0915412, 0.0891506, 0.0832313, 0.0683197, 0.0295110, -0.0750559, -0.3615710");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0842736, 0.0856812, 0.0898633, 0.1022950, 0.1384237, 0.2399095, 0.5273482", \
                        "0.0841969, 0.0855938, 0.0897755, 0.1022317, 0.1383116, 0.2407431, 0.5262260", \
                        "0.0841015, 0.0854846, 0.0896684, 0.1020932, 0.1382803, 0.2406641, 0.5253768", \
                        "0.0840764, 0.0854483, 0.0896232, 0.1020513, 0.1382453, 0.2408318, 0.5266716", \
                        "0.0848894, 0.0862295, 0.0903412, 0.1026655, 0.1387357, 0.2410522, 0.5286996", \
                        "0.0908013, 0.0920376, 0.0959018, 0.1077287, 0.1430735, 0.2448001, 0.5308485", \
                        "0.1050797, 0.1061853, 0.1097411, 0.1208717, 0.1549041, 0.2553086, 0.5417880");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2299790, 0.2363350, 0.2502290, 0.2789700, 0.3413770, 0.4771550, 0.7829990", \
                        "0.2335860, 0.2399430, 0.2538470, 0.2826250, 0.3449780, 0.4808230, 0.7846720", \
                        "0.2424710, 0.2488280, 0.2627430, 0.2915590, 0.3539570, 0.4890080, 0.7957290", \
                        "0.2647190, 0.2710770, 0.2849920, 0.3138420, 0.3763520, 0.5120500, 0.8152890", \
                        "0.3155700, 0.3218420, 0.3356360, 0.3643760, 0.4268250, 0.5627930, 0.8692860", \
                        "0.3972820, 0.4032450, 0.4163690, 0.4444120, 0.5065330, 0.6419650, 0.9495200", \
                        "0.5134310, 0.5194990, 0.5322950, 0.5590740, 0.6207200, 0.7554700, 1.0600200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2785160, 0.2856550, 0.3021880, 0.3389270, 0.4316900, 0.6873840, 1.3678400", \
                        "0.2830160, 0.2901550, 0.3067210, 0.3435770, 0.4360680, 0.6915050, 1.3686200", \
                        "0.2940350, 0.3011670, 0.3177420, 0.3546280, 0.4473830, 0.7021340, 1.3861700", \
                        "0.3215930, 0.3287250, 0.3453060, 0.3822270, 0.4751410, 0.7306110, 1.4062000", \
                        "0.3895650, 0.3967010, 0.4132880, 0.4502300, 0.5431470, 0.7988330, 1.4793400", \
                        "0.5398800, 0.5470610, 0.5637110, 0.6004890, 0.6927370, 0.9467460, 1.6225100", \
                        "0.8044580, 0.8119580, 0.8293530, 0.8667560, 0.9578190, 1.2110500, 1.8894700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0258181, 0.0311303, 0.0427234, 0.0675489, 0.1263860, 0.2546070, 0.6202120", \
                        "0.0258130, 0.0311408, 0.0427376, 0.0675627, 0.1263850, 0.2548060, 0.6223040", \
                        "0.0258192, 0.0311369, 0.0427292, 0.0675479, 0.1263980, 0.2542280, 0.6219180", \
                        "0.0258152, 0.0311397, 0.0427302, 0.0676056, 0.1264400, 0.2548470, 0.6223120", \
                        "0.0259420, 0.0312565, 0.0428388, 0.0676027, 0.1264690, 0.2542160, 0.6213920", \
                        "0.0271389, 0.0325046, 0.0441017, 0.0686377, 0.1270210, 0.2550390, 0.6199170", \
                        "0.0307335, 0.0361338, 0.0480397, 0.0717997, 0.1289940, 0.2552960, 0.6203700");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0263018, 0.0338494, 0.0518054, 0.0970840, 0.2288910, 0.5922710, 1.5865200", \
                        "0.0263051, 0.0338545, 0.0518158, 0.0971282, 0.2289090, 0.5921920, 1.5865200", \
                        "0.0263036, 0.0338359, 0.0518358, 0.0970861, 0.2288310, 0.5924240, 1.5865900", \
                        "0.0262894, 0.0338507, 0.0517863, 0.0971075, 0.2288790, 0.5922630, 1.5866500", \
                        "0.0262872, 0.0338414, 0.0518180, 0.0969902, 0.2289190, 0.5920570, 1.5871600", \
                        "0.0268373, 0.0344275, 0.0524126, 0.0976335, 0.2290700, 0.5921070, 1.5867500", \
                        "0.0293638, 0.0370296, 0.0553091, 0.1003680, 0.2304220, 0.5931800, 1.5878200");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
