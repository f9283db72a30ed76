/* anvil_sc_hd anvil_sc_hd__ha_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9e4fe0627587a5f8 */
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
            value : 0.1899253;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.1171890;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.1142546;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.1114495;
            when : "A&B";
        }
        cell_leakage_power : 0.1332046;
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
            capacitance : 0.0038549;
            direction : "input";
            fall_capacitance : 0.0038539;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038560;
        }
        pin ("B") {
            capacitance : 0.0031576;
            direction : "input";
            fall_capacitance : 0.0031831;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031321;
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
                    values("0.0169912, 0.0152697, 0.0108308, -0.0010975, -0.0344729, -0.1257969, -0.3747306", \
                        "0.0168348, 0.0151784, 0.0107674, -0.0012370, -0.0344480, -0.1259285, -0.3749958", \
                        "0.0167182, 0.0150537, 0.0106490, -0.0013632, -0.0345274, -0.1259324, -0.3747384", \
                        "0.0166238, 0.0149475, 0.0105254, -0.0014994, -0.0346641, -0.1254566, -0.3749334", \
                        "0.0168451, 0.0151105, 0.0106038, -0.0014706, -0.0346212, -0.1257432, -0.3749831", \
                        "0.0179638, 0.0161191, 0.0114046, -0.0008476, -0.0341094, -0.1254498, -0.3759357", \
                        "0.0207892, 0.0188231, 0.0138265, 0.0012307, -0.0321959, -0.1236460, -0.3718875");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0111863, 0.0128921, 0.0175422, 0.0301133, 0.0639489, 0.1561970, 0.4048346", \
                        "0.0111146, 0.0128038, 0.0174496, 0.0299782, 0.0637780, 0.1559093, 0.4047362", \
                        "0.0109720, 0.0126575, 0.0172999, 0.0298225, 0.0636469, 0.1553663, 0.4046367", \
                        "0.0107701, 0.0124433, 0.0170500, 0.0295305, 0.0632241, 0.1545463, 0.4042369", \
                        "0.0107548, 0.0124033, 0.0169679, 0.0293915, 0.0630407, 0.1544771, 0.4024819", \
                        "0.0112888, 0.0128927, 0.0173929, 0.0297281, 0.0633131, 0.1547237, 0.4018141", \
                        "0.0133593, 0.0148914, 0.0192778, 0.0314905, 0.0649361, 0.1562476, 0.4074057");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0958512, 0.1016790, 0.1139950, 0.1380730, 0.1874910, 0.3013620, 0.6004470", \
                        "0.1001070, 0.1059400, 0.1182810, 0.1424730, 0.1915140, 0.3055680, 0.6051730", \
                        "0.1111750, 0.1170010, 0.1293380, 0.1535610, 0.2031800, 0.3165550, 0.6159210", \
                        "0.1390280, 0.1448300, 0.1571250, 0.1813650, 0.2312870, 0.3452620, 0.6405630", \
                        "0.1983550, 0.2047560, 0.2180680, 0.2436360, 0.2943030, 0.4081670, 0.7043610", \
                        "0.2911270, 0.2990610, 0.3154380, 0.3460860, 0.4024240, 0.5199460, 0.8207300", \
                        "0.4402860, 0.4499840, 0.4702420, 0.5082420, 0.5752770, 0.6994090, 1.0017700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0720143, 0.0788285, 0.0946175, 0.1323210, 0.2298420, 0.4934080, 1.2085100", \
                        "0.0756452, 0.0824632, 0.0982716, 0.1360150, 0.2338300, 0.4969740, 1.2111000", \
                        "0.0832213, 0.0900375, 0.1058310, 0.1435690, 0.2414070, 0.5060840, 1.2196200", \
                        "0.0985017, 0.1054950, 0.1214190, 0.1590740, 0.2567080, 0.5187440, 1.2320500", \
                        "0.1196860, 0.1273750, 0.1442630, 0.1826910, 0.2807420, 0.5434750, 1.2648400", \
                        "0.1364010, 0.1458110, 0.1654970, 0.2059450, 0.3040290, 0.5672460, 1.2818800", \
                        "0.1252430, 0.1367310, 0.1616010, 0.2092390, 0.3098070, 0.5721500, 1.2889000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0194870, 0.0233936, 0.0323306, 0.0526799, 0.1026590, 0.2376850, 0.6260180", \
                        "0.0194863, 0.0234057, 0.0323272, 0.0525938, 0.1026740, 0.2382190, 0.6255280", \
                        "0.0194950, 0.0234033, 0.0323545, 0.0526469, 0.1026820, 0.2380520, 0.6261860", \
                        "0.0195128, 0.0234603, 0.0324149, 0.0526858, 0.1024320, 0.2373680, 0.6262550", \
                        "0.0236290, 0.0274969, 0.0362098, 0.0556449, 0.1039740, 0.2381270, 0.6275660", \
                        "0.0333532, 0.0378092, 0.0474414, 0.0676683, 0.1140770, 0.2438810, 0.6269020", \
                        "0.0472064, 0.0525004, 0.0639774, 0.0873245, 0.1334580, 0.2541570, 0.6301040");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0216651, 0.0283707, 0.0461301, 0.0959809, 0.2366540, 0.6250510, 1.6879600", \
                        "0.0216607, 0.0283802, 0.0461350, 0.0959947, 0.2366900, 0.6250520, 1.6877300", \
                        "0.0216519, 0.0283924, 0.0461414, 0.0960040, 0.2367330, 0.6251950, 1.6885500", \
                        "0.0227135, 0.0293696, 0.0468133, 0.0962561, 0.2367240, 0.6251970, 1.6885700", \
                        "0.0263786, 0.0329858, 0.0500013, 0.0983658, 0.2375770, 0.6252460, 1.6885200", \
                        "0.0337616, 0.0412687, 0.0579958, 0.1029300, 0.2390210, 0.6259180, 1.6884200", \
                        "0.0448097, 0.0544286, 0.0743644, 0.1174260, 0.2444130, 0.6269640, 1.6888000");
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
                    values("0.0156261, 0.0139365, 0.0095507, -0.0025233, -0.0358922, -0.1269883, -0.3761726", \
                        "0.0154660, 0.0138276, 0.0094289, -0.0025795, -0.0358548, -0.1270731, -0.3760176", \
                        "0.0153528, 0.0136979, 0.0093086, -0.0027244, -0.0359315, -0.1272155, -0.3764183", \
                        "0.0153270, 0.0136639, 0.0092464, -0.0027938, -0.0359341, -0.1267572, -0.3764719", \
                        "0.0157066, 0.0139722, 0.0094654, -0.0026325, -0.0358488, -0.1269006, -0.3766006", \
                        "0.0168763, 0.0150360, 0.0103281, -0.0019153, -0.0351108, -0.1261128, -0.3772997", \
                        "0.0196472, 0.0176767, 0.0126911, 0.0001141, -0.0332931, -0.1245674, -0.3719528");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0113771, 0.0130716, 0.0177094, 0.0302798, 0.0641004, 0.1562340, 0.4049779", \
                        "0.0113221, 0.0130113, 0.0176561, 0.0301919, 0.0640046, 0.1559044, 0.4048492", \
                        "0.0112312, 0.0129168, 0.0175505, 0.0300656, 0.0638062, 0.1555057, 0.4047693", \
                        "0.0111585, 0.0128234, 0.0174128, 0.0298688, 0.0635116, 0.1549353, 0.4044992", \
                        "0.0113332, 0.0129691, 0.0175088, 0.0298932, 0.0635308, 0.1549675, 0.4030026", \
                        "0.0121620, 0.0137511, 0.0182177, 0.0305113, 0.0640511, 0.1554433, 0.4035135", \
                        "0.0147485, 0.0162432, 0.0205883, 0.0327372, 0.0661021, 0.1573835, 0.4082510");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0825657, 0.0881438, 0.1000570, 0.1234970, 0.1724100, 0.2864700, 0.5856170", \
                        "0.0868659, 0.0924493, 0.1043660, 0.1279190, 0.1764480, 0.2908360, 0.5900750", \
                        "0.0979622, 0.1035310, 0.1154340, 0.1390250, 0.1880380, 0.3013550, 0.6001500", \
                        "0.1258020, 0.1313440, 0.1432080, 0.1668520, 0.2161390, 0.3295720, 0.6228300", \
                        "0.1803460, 0.1866810, 0.1999800, 0.2255590, 0.2763210, 0.3903460, 0.6836090", \
                        "0.2639750, 0.2717530, 0.2880350, 0.3189370, 0.3759070, 0.4935710, 0.7931170", \
                        "0.4006290, 0.4100460, 0.4299420, 0.4680040, 0.5362660, 0.6614910, 0.9627060");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0659531, 0.0727651, 0.0885515, 0.1262270, 0.2238610, 0.4869650, 1.2014100", \
                        "0.0697413, 0.0765568, 0.0923549, 0.1300440, 0.2276830, 0.4904510, 1.2050100", \
                        "0.0788586, 0.0856690, 0.1014380, 0.1390980, 0.2367410, 0.4985210, 1.2121500", \
                        "0.0981685, 0.1051800, 0.1210820, 0.1586360, 0.2561660, 0.5175660, 1.2252800", \
                        "0.1215910, 0.1295750, 0.1466490, 0.1849590, 0.2828880, 0.5458690, 1.2681100", \
                        "0.1393700, 0.1492390, 0.1697230, 0.2103920, 0.3081130, 0.5710770, 1.2859400", \
                        "0.1309390, 0.1428020, 0.1686810, 0.2177520, 0.3179990, 0.5796700, 1.2975000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0179235, 0.0218792, 0.0308968, 0.0512784, 0.1016950, 0.2379430, 0.6251310", \
                        "0.0179238, 0.0218936, 0.0308971, 0.0513113, 0.1017910, 0.2375820, 0.6256320", \
                        "0.0179379, 0.0219148, 0.0309257, 0.0513110, 0.1017450, 0.2373990, 0.6249560", \
                        "0.0180648, 0.0220551, 0.0310568, 0.0514560, 0.1016890, 0.2378770, 0.6272760", \
                        "0.0231351, 0.0271492, 0.0360487, 0.0557217, 0.1041280, 0.2386030, 0.6259740", \
                        "0.0325682, 0.0371716, 0.0472713, 0.0682764, 0.1151090, 0.2441960, 0.6279300", \
                        "0.0459542, 0.0512682, 0.0632855, 0.0879192, 0.1353690, 0.2555450, 0.6293280");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0216628, 0.0283835, 0.0461343, 0.0960037, 0.2367400, 0.6249960, 1.6875900", \
                        "0.0216695, 0.0283837, 0.0461211, 0.0959837, 0.2367300, 0.6251640, 1.6883800", \
                        "0.0216656, 0.0283798, 0.0461259, 0.0960053, 0.2367300, 0.6250910, 1.6884800", \
                        "0.0232574, 0.0297979, 0.0470978, 0.0963547, 0.2367280, 0.6252060, 1.6884100", \
                        "0.0283583, 0.0347840, 0.0511029, 0.0988039, 0.2376860, 0.6252770, 1.6885400", \
                        "0.0365674, 0.0442756, 0.0606963, 0.1042110, 0.2392860, 0.6262260, 1.6885000", \
                        "0.0486333, 0.0584342, 0.0790880, 0.1209600, 0.2450840, 0.6271390, 1.6889200");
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
                    values("0.0223396, 0.0202141, 0.0151595, 0.0020730, -0.0343150, -0.1371386, -0.4245142", \
                        "0.0218784, 0.0199477, 0.0149654, 0.0018963, -0.0348725, -0.1373223, -0.4245390", \
                        "0.0216473, 0.0196788, 0.0146938, 0.0015773, -0.0349540, -0.1378443, -0.4245673", \
                        "0.0214689, 0.0194824, 0.0144922, 0.0013499, -0.0352299, -0.1379584, -0.4249740", \
                        "0.0215637, 0.0195395, 0.0144881, 0.0012756, -0.0353206, -0.1379705, -0.4248325", \
                        "0.0226857, 0.0205608, 0.0152876, 0.0018850, -0.0348276, -0.1374354, -0.4238140", \
                        "0.0262216, 0.0239686, 0.0183526, 0.0045378, -0.0323736, -0.1350790, -0.4216388");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0091143, 0.0108167, 0.0157160, 0.0293640, 0.0664725, 0.1707061, 0.4571512", \
                        "0.0089345, 0.0106921, 0.0155924, 0.0291392, 0.0665979, 0.1700158, 0.4570868", \
                        "0.0088004, 0.0105520, 0.0154354, 0.0289838, 0.0663559, 0.1696726, 0.4566500", \
                        "0.0086771, 0.0103963, 0.0152258, 0.0286840, 0.0658177, 0.1688205, 0.4563575", \
                        "0.0087489, 0.0104210, 0.0151676, 0.0285121, 0.0657124, 0.1683388, 0.4536236", \
                        "0.0096043, 0.0112171, 0.0158597, 0.0290341, 0.0660710, 0.1691910, 0.4528943", \
                        "0.0128208, 0.0143512, 0.0188463, 0.0317875, 0.0685329, 0.1714920, 0.4611506");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1686570, 0.1756010, 0.1911950, 0.2214170, 0.2806560, 0.4148620, 0.7599160", \
                        "0.1708540, 0.1782720, 0.1939340, 0.2245400, 0.2833660, 0.4172930, 0.7642060", \
                        "0.1786970, 0.1860920, 0.2017380, 0.2323590, 0.2923130, 0.4244620, 0.7745290", \
                        "0.1984000, 0.2057370, 0.2213860, 0.2519620, 0.3120510, 0.4450760, 0.7923170", \
                        "0.2445940, 0.2519480, 0.2676310, 0.2982850, 0.3584090, 0.4913630, 0.8381740", \
                        "0.3282910, 0.3364910, 0.3538480, 0.3872730, 0.4506900, 0.5865500, 0.9361010", \
                        "0.4820830, 0.4915630, 0.5115620, 0.5494040, 0.6187220, 0.7591080, 1.1088400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0673139, 0.0739125, 0.0897579, 0.1294000, 0.2360770, 0.5323950, 1.3547400", \
                        "0.0716950, 0.0782965, 0.0941570, 0.1338060, 0.2406180, 0.5359960, 1.3588100", \
                        "0.0803038, 0.0869025, 0.1027490, 0.1424270, 0.2493500, 0.5465540, 1.3681800", \
                        "0.0962285, 0.1029730, 0.1189340, 0.1584850, 0.2652850, 0.5606910, 1.3817000", \
                        "0.1170510, 0.1244560, 0.1412020, 0.1812430, 0.2883410, 0.5842490, 1.4145300", \
                        "0.1313820, 0.1405110, 0.1598610, 0.2013050, 0.3079950, 0.6045980, 1.4278800", \
                        "0.1123900, 0.1236790, 0.1481700, 0.1956810, 0.3032120, 0.5988940, 1.4224000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0280551, 0.0325656, 0.0428565, 0.0657134, 0.1201640, 0.2714500, 0.7136990", \
                        "0.0280596, 0.0325631, 0.0428635, 0.0656969, 0.1200880, 0.2714850, 0.7143420", \
                        "0.0280547, 0.0325671, 0.0428714, 0.0657676, 0.1203540, 0.2710110, 0.7146590", \
                        "0.0280604, 0.0325680, 0.0428490, 0.0657803, 0.1204190, 0.2714140, 0.7146180", \
                        "0.0292724, 0.0336206, 0.0436210, 0.0662043, 0.1205540, 0.2712460, 0.7147150", \
                        "0.0347498, 0.0394462, 0.0499802, 0.0731708, 0.1270170, 0.2757870, 0.7166590", \
                        "0.0449335, 0.0500082, 0.0612673, 0.0852299, 0.1384980, 0.2834670, 0.7191080");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0199036, 0.0267366, 0.0454355, 0.0996516, 0.2559840, 0.6946200, 1.9184500", \
                        "0.0199310, 0.0267389, 0.0454519, 0.0996653, 0.2559860, 0.6946020, 1.9180600", \
                        "0.0199238, 0.0267353, 0.0454618, 0.0996483, 0.2559300, 0.6946200, 1.9184200", \
                        "0.0208572, 0.0276094, 0.0460401, 0.0998113, 0.2559560, 0.6943820, 1.9184600", \
                        "0.0242799, 0.0308977, 0.0486113, 0.1013140, 0.2564140, 0.6946960, 1.9182200", \
                        "0.0313241, 0.0386974, 0.0556241, 0.1046440, 0.2573260, 0.6954130, 1.9180700", \
                        "0.0418433, 0.0511654, 0.0709046, 0.1160460, 0.2602890, 0.6959870, 1.9194300");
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
                    values("0.0092850, 0.0076458, 0.0030638, -0.0098476, -0.0463571, -0.1483213, -0.4359342", \
                        "0.0092134, 0.0075575, 0.0029712, -0.0099826, -0.0465280, -0.1486089, -0.4360327", \
                        "0.0090707, 0.0074112, 0.0028216, -0.0101383, -0.0466590, -0.1491520, -0.4361322", \
                        "0.0088689, 0.0071970, 0.0025717, -0.0104303, -0.0470819, -0.1499720, -0.4365319", \
                        "0.0088536, 0.0071570, 0.0024896, -0.0105694, -0.0472653, -0.1500412, -0.4382869", \
                        "0.0093876, 0.0076464, 0.0029146, -0.0102327, -0.0469929, -0.1497945, -0.4389548", \
                        "0.0114580, 0.0096451, 0.0047994, -0.0084703, -0.0453699, -0.1482706, -0.4333632");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0188925, 0.0205160, 0.0253091, 0.0388634, 0.0758331, 0.1787214, 0.4660383", \
                        "0.0187361, 0.0204247, 0.0252458, 0.0387239, 0.0758579, 0.1785898, 0.4657731", \
                        "0.0186195, 0.0203000, 0.0251274, 0.0385976, 0.0757786, 0.1785859, 0.4660305", \
                        "0.0185250, 0.0201938, 0.0250038, 0.0384614, 0.0756419, 0.1790617, 0.4658355", \
                        "0.0187463, 0.0203568, 0.0250822, 0.0384903, 0.0756848, 0.1787750, 0.4657858", \
                        "0.0198650, 0.0213654, 0.0258829, 0.0391133, 0.0761965, 0.1790685, 0.4648332", \
                        "0.0226905, 0.0240694, 0.0283048, 0.0411915, 0.0781101, 0.1808723, 0.4688814");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1271070, 0.1317840, 0.1420050, 0.1636910, 0.2121970, 0.3377560, 0.6837920", \
                        "0.1307050, 0.1353810, 0.1456210, 0.1673680, 0.2160960, 0.3413560, 0.6856720", \
                        "0.1380220, 0.1426970, 0.1529380, 0.1747190, 0.2234350, 0.3513100, 0.6927590", \
                        "0.1528990, 0.1575600, 0.1677940, 0.1895840, 0.2382510, 0.3626430, 0.7081510", \
                        "0.1772040, 0.1817600, 0.1918430, 0.2134600, 0.2619020, 0.3865380, 0.7413100", \
                        "0.2024920, 0.2068300, 0.2166960, 0.2382430, 0.2867740, 0.4119020, 0.7625630", \
                        "0.2074330, 0.2116120, 0.2211990, 0.2427810, 0.2914330, 0.4155410, 0.7676090");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1606290, 0.1668060, 0.1814430, 0.2192120, 0.3248430, 0.6213560, 1.4443500", \
                        "0.1649360, 0.1711240, 0.1857860, 0.2236730, 0.3289390, 0.6261980, 1.4495100", \
                        "0.1760430, 0.1822270, 0.1968950, 0.2348200, 0.3406550, 0.6362150, 1.4647500", \
                        "0.2037210, 0.2099090, 0.2245880, 0.2625300, 0.3685780, 0.6640680, 1.4861300", \
                        "0.2656710, 0.2717940, 0.2863340, 0.3241300, 0.4300750, 0.7247070, 1.5432600", \
                        "0.3702900, 0.3763360, 0.3903650, 0.4272280, 0.5323550, 0.8281090, 1.6456900", \
                        "0.5353870, 0.5416780, 0.5554340, 0.5911760, 0.6953500, 0.9906840, 1.8225000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0156092, 0.0193250, 0.0277735, 0.0477245, 0.1017460, 0.2593970, 0.7112020", \
                        "0.0155980, 0.0193053, 0.0277469, 0.0477851, 0.1017690, 0.2588390, 0.7104600", \
                        "0.0156155, 0.0193246, 0.0277639, 0.0477695, 0.1015100, 0.2594730, 0.7105650", \
                        "0.0156721, 0.0193869, 0.0277953, 0.0477893, 0.1016870, 0.2591330, 0.7100790", \
                        "0.0158344, 0.0195253, 0.0278860, 0.0476012, 0.1014430, 0.2595980, 0.7107180", \
                        "0.0166061, 0.0203386, 0.0286727, 0.0482541, 0.1019410, 0.2580290, 0.7105970", \
                        "0.0189214, 0.0227210, 0.0308522, 0.0503001, 0.1027500, 0.2598530, 0.7086630");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0211194, 0.0277682, 0.0462112, 0.0999212, 0.2558430, 0.6942790, 1.9179300", \
                        "0.0211022, 0.0277741, 0.0461863, 0.0998772, 0.2558770, 0.6944190, 1.9177300", \
                        "0.0211219, 0.0277718, 0.0462098, 0.0999113, 0.2558030, 0.6944240, 1.9181000", \
                        "0.0211298, 0.0277997, 0.0461961, 0.0998852, 0.2558920, 0.6942450, 1.9178900", \
                        "0.0214786, 0.0280876, 0.0464101, 0.1000110, 0.2559120, 0.6945420, 1.9180900", \
                        "0.0231466, 0.0295543, 0.0473961, 0.1002530, 0.2557750, 0.6945410, 1.9182100", \
                        "0.0265493, 0.0329431, 0.0496996, 0.1013070, 0.2562330, 0.6940960, 1.9182000");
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
                    values("0.0207422, 0.0185788, 0.0136328, 0.0004896, -0.0359547, -0.1390693, -0.4262080", \
                        "0.0203855, 0.0184581, 0.0134641, 0.0003866, -0.0363779, -0.1392015, -0.4262870", \
                        "0.0202363, 0.0182752, 0.0132787, 0.0001542, -0.0364358, -0.1390246, -0.4265734", \
                        "0.0201868, 0.0182005, 0.0132065, 0.0000444, -0.0365563, -0.1392828, -0.4264432", \
                        "0.0205210, 0.0185060, 0.0134544, 0.0002328, -0.0363896, -0.1390533, -0.4257735", \
                        "0.0224679, 0.0202784, 0.0148806, 0.0013581, -0.0354115, -0.1380118, -0.4244702", \
                        "0.0269539, 0.0245986, 0.0187389, 0.0045858, -0.0324839, -0.1352440, -0.4220075");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0090942, 0.0108164, 0.0157411, 0.0294013, 0.0665753, 0.1701231, 0.4570907", \
                        "0.0089895, 0.0107621, 0.0156877, 0.0292704, 0.0667978, 0.1700490, 0.4571161", \
                        "0.0088874, 0.0106483, 0.0155580, 0.0291466, 0.0664782, 0.1696453, 0.4568333", \
                        "0.0087643, 0.0104914, 0.0153381, 0.0288188, 0.0659630, 0.1689375, 0.4565233", \
                        "0.0088468, 0.0105231, 0.0152825, 0.0286482, 0.0659123, 0.1687522, 0.4540234", \
                        "0.0097391, 0.0113499, 0.0160005, 0.0291961, 0.0662781, 0.1696063, 0.4542964", \
                        "0.0130844, 0.0146023, 0.0190940, 0.0320429, 0.0688082, 0.1718976, 0.4606280");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1498310, 0.1571890, 0.1727990, 0.2029670, 0.2620280, 0.3953990, 0.7417170", \
                        "0.1524520, 0.1598210, 0.1754590, 0.2059880, 0.2646390, 0.3978730, 0.7471770", \
                        "0.1613170, 0.1686810, 0.1843080, 0.2148360, 0.2742660, 0.4059690, 0.7540220", \
                        "0.1860660, 0.1934260, 0.2090470, 0.2395680, 0.2991570, 0.4313900, 0.7757290", \
                        "0.2473120, 0.2546330, 0.2701930, 0.3007020, 0.3603970, 0.4927350, 0.8373520", \
                        "0.3568920, 0.3655860, 0.3836560, 0.4174460, 0.4804820, 0.6155750, 0.9617600", \
                        "0.5314550, 0.5418530, 0.5637500, 0.6042850, 0.6749610, 0.8143750, 1.1635500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0623452, 0.0688675, 0.0846080, 0.1241530, 0.2306700, 0.5261890, 1.3483800", \
                        "0.0667293, 0.0732552, 0.0890193, 0.1285580, 0.2351590, 0.5307140, 1.3533900", \
                        "0.0747065, 0.0812300, 0.0969695, 0.1365590, 0.2434870, 0.5405210, 1.3616200", \
                        "0.0886341, 0.0953296, 0.1112550, 0.1507540, 0.2575440, 0.5539330, 1.3716700", \
                        "0.1057820, 0.1132830, 0.1301350, 0.1701410, 0.2770400, 0.5725590, 1.3979000", \
                        "0.1134800, 0.1228670, 0.1427690, 0.1846340, 0.2912310, 0.5871690, 1.4134500", \
                        "0.0819654, 0.0936235, 0.1191730, 0.1685890, 0.2769550, 0.5724580, 1.3953500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0280603, 0.0325620, 0.0428538, 0.0657472, 0.1204470, 0.2707340, 0.7137420", \
                        "0.0280599, 0.0325695, 0.0428623, 0.0657444, 0.1203730, 0.2711630, 0.7147140", \
                        "0.0280517, 0.0325687, 0.0428540, 0.0657493, 0.1203280, 0.2713150, 0.7144000", \
                        "0.0280515, 0.0325648, 0.0428795, 0.0658015, 0.1204170, 0.2708580, 0.7148300", \
                        "0.0286666, 0.0330431, 0.0432499, 0.0661476, 0.1204120, 0.2712010, 0.7147620", \
                        "0.0388567, 0.0434057, 0.0533051, 0.0748491, 0.1271140, 0.2753960, 0.7155520", \
                        "0.0535913, 0.0588287, 0.0701654, 0.0927587, 0.1418030, 0.2832410, 0.7209750");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0194388, 0.0262683, 0.0450095, 0.0993263, 0.2556160, 0.6944370, 1.9182900", \
                        "0.0194799, 0.0262962, 0.0450317, 0.0993447, 0.2556760, 0.6943620, 1.9178500", \
                        "0.0194997, 0.0263225, 0.0450761, 0.0993605, 0.2557200, 0.6944460, 1.9182700", \
                        "0.0205883, 0.0273611, 0.0458202, 0.0996000, 0.2557150, 0.6944010, 1.9181300", \
                        "0.0245271, 0.0311597, 0.0487800, 0.1010900, 0.2561990, 0.6944670, 1.9180100", \
                        "0.0321162, 0.0397050, 0.0567845, 0.1051050, 0.2570190, 0.6949550, 1.9178400", \
                        "0.0434738, 0.0534051, 0.0739958, 0.1192150, 0.2614020, 0.6958770, 1.9189800");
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
                    values("0.0094758, 0.0078253, 0.0032311, -0.0096811, -0.0462056, -0.1482843, -0.4357909", \
                        "0.0094208, 0.0077650, 0.0031777, -0.0097689, -0.0463014, -0.1486138, -0.4359196", \
                        "0.0093300, 0.0076705, 0.0030721, -0.0098953, -0.0464997, -0.1490126, -0.4359996", \
                        "0.0092572, 0.0075771, 0.0029345, -0.0100920, -0.0467944, -0.1495830, -0.4362696", \
                        "0.0094320, 0.0077228, 0.0030304, -0.0100676, -0.0467752, -0.1495508, -0.4377663", \
                        "0.0102607, 0.0085048, 0.0037393, -0.0094496, -0.0462549, -0.1490750, -0.4372554", \
                        "0.0128473, 0.0109969, 0.0061099, -0.0072237, -0.0442039, -0.1471347, -0.4325178");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0175274, 0.0191828, 0.0240291, 0.0374376, 0.0744138, 0.1775299, 0.4645963", \
                        "0.0173673, 0.0190739, 0.0239073, 0.0373813, 0.0744512, 0.1774451, 0.4647513", \
                        "0.0172541, 0.0189442, 0.0237870, 0.0372364, 0.0743745, 0.1773028, 0.4643506", \
                        "0.0172283, 0.0189102, 0.0237248, 0.0371671, 0.0743718, 0.1777610, 0.4642969", \
                        "0.0176078, 0.0192185, 0.0239438, 0.0373284, 0.0744571, 0.1776177, 0.4641683", \
                        "0.0187775, 0.0202823, 0.0248064, 0.0380456, 0.0751951, 0.1784055, 0.4634692", \
                        "0.0215485, 0.0229230, 0.0271694, 0.0400749, 0.0770128, 0.1799509, 0.4688161");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1208850, 0.1255530, 0.1357580, 0.1574120, 0.2059710, 0.3311900, 0.6755830", \
                        "0.1246530, 0.1293220, 0.1395370, 0.1612360, 0.2097530, 0.3354920, 0.6805770", \
                        "0.1335160, 0.1381910, 0.1484100, 0.1701500, 0.2187310, 0.3427490, 0.6853110", \
                        "0.1529430, 0.1575840, 0.1677880, 0.1895390, 0.2381620, 0.3619840, 0.7001220", \
                        "0.1804510, 0.1848850, 0.1948320, 0.2163830, 0.2648460, 0.3897290, 0.7455870", \
                        "0.2083510, 0.2123990, 0.2218740, 0.2431660, 0.2915570, 0.4159000, 0.7657850", \
                        "0.2174840, 0.2213350, 0.2304170, 0.2515940, 0.3000700, 0.4240890, 0.7738700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.1489210, 0.1551760, 0.1699370, 0.2076820, 0.3134220, 0.6112580, 1.4332100", \
                        "0.1532380, 0.1594990, 0.1742670, 0.2121320, 0.3174960, 0.6149720, 1.4413700", \
                        "0.1644880, 0.1707470, 0.1855150, 0.2234030, 0.3292090, 0.6247630, 1.4457900", \
                        "0.1927500, 0.1990170, 0.2138060, 0.2516850, 0.3576840, 0.6541660, 1.4704300", \
                        "0.2526120, 0.2587800, 0.2733510, 0.3109110, 0.4164640, 0.7107700, 1.5247800", \
                        "0.3485480, 0.3545610, 0.3685010, 0.4051080, 0.5102290, 0.8067010, 1.6335700", \
                        "0.5008820, 0.5070600, 0.5206200, 0.5559560, 0.6600250, 0.9555190, 1.7757000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0155900, 0.0192978, 0.0277074, 0.0477414, 0.1015260, 0.2590180, 0.7108430", \
                        "0.0155861, 0.0193070, 0.0277242, 0.0477034, 0.1014890, 0.2591540, 0.7091550", \
                        "0.0155898, 0.0193114, 0.0277257, 0.0476900, 0.1016300, 0.2595410, 0.7111350", \
                        "0.0156614, 0.0193751, 0.0277790, 0.0477629, 0.1016710, 0.2591630, 0.7091910", \
                        "0.0159095, 0.0196272, 0.0279906, 0.0476709, 0.1016840, 0.2595270, 0.7104480", \
                        "0.0167623, 0.0204883, 0.0288427, 0.0485304, 0.1019990, 0.2582540, 0.7106630", \
                        "0.0195037, 0.0233799, 0.0315758, 0.0506868, 0.1035330, 0.2600320, 0.7092820");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0214073, 0.0280603, 0.0464678, 0.1001870, 0.2561010, 0.6946220, 1.9177600", \
                        "0.0214122, 0.0280584, 0.0465019, 0.1001630, 0.2561230, 0.6946480, 1.9178400", \
                        "0.0214045, 0.0280490, 0.0464986, 0.1001840, 0.2560800, 0.6944580, 1.9177900", \
                        "0.0213872, 0.0280597, 0.0464948, 0.1001650, 0.2561090, 0.6946620, 1.9184600", \
                        "0.0217770, 0.0283834, 0.0467003, 0.1003000, 0.2561450, 0.6945860, 1.9179300", \
                        "0.0230750, 0.0295161, 0.0474273, 0.1005690, 0.2565120, 0.6949030, 1.9182500", \
                        "0.0262618, 0.0326782, 0.0497942, 0.1013820, 0.2565920, 0.6951300, 1.9181200");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
