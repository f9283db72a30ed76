/* anvil_sc_hd anvil_sc_hd__ha_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9e4fe0627587a5f8 */
library ("anvil_sc_hd__ss_100C_1v60") {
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
    default_max_transition : 5.0000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0000000000;
        temperature : 100;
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
    nom_temperature : 100;
    nom_voltage : 1.60;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.60);
    voltage_map ("VPWR", 1.60);
    cell ("anvil_sc_hd__ha_1") {
        area : 17.5168;
        leakage_power () {
            value : 4.6117760;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2.7088480;
            when : "!A&B";
        }
        leakage_power () {
            value : 2.6791360;
            when : "A&!B";
        }
        leakage_power () {
            value : 2.7015680;
            when : "A&B";
        }
        cell_leakage_power : 3.1753320;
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
            capacitance : 0.0037219;
            direction : "input";
            fall_capacitance : 0.0037180;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037259;
        }
        pin ("B") {
            capacitance : 0.0030480;
            direction : "input";
            fall_capacitance : 0.0030739;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030222;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.3418070;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0116908, 0.0104042, 0.0067924, -0.0040848, -0.0367970, -0.1347315, -0.4244371", \
                        "0.0115763, 0.0103716, 0.0067376, -0.0041260, -0.0368259, -0.1349307, -0.4245883", \
                        "0.0115262, 0.0103026, 0.0066868, -0.0041892, -0.0369710, -0.1348291, -0.4247155", \
                        "0.0114273, 0.0101964, 0.0065648, -0.0043190, -0.0370857, -0.1342115, -0.4246771", \
                        "0.0113740, 0.0101138, 0.0064456, -0.0044687, -0.0370925, -0.1348515, -0.4250771", \
                        "0.0117778, 0.0104644, 0.0066982, -0.0043208, -0.0370823, -0.1345075, -0.4220387", \
                        "0.0133647, 0.0119462, 0.0080016, -0.0032096, -0.0360521, -0.1333643, -0.4224531");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0079047, 0.0092386, 0.0131366, 0.0245223, 0.0576450, 0.1553576, 0.4455096", \
                        "0.0078722, 0.0091838, 0.0130622, 0.0243888, 0.0575462, 0.1553248, 0.4456416", \
                        "0.0077881, 0.0090954, 0.0129626, 0.0242708, 0.0573663, 0.1551368, 0.4453984", \
                        "0.0076357, 0.0089402, 0.0128011, 0.0240990, 0.0572961, 0.1547560, 0.4450128", \
                        "0.0074978, 0.0087880, 0.0126194, 0.0238764, 0.0570052, 0.1548024, 0.4452088", \
                        "0.0076497, 0.0089089, 0.0126846, 0.0238796, 0.0569615, 0.1551160, 0.4420096", \
                        "0.0087687, 0.0099763, 0.0136506, 0.0247214, 0.0576847, 0.1555336, 0.4452904");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2034220, 0.2159450, 0.2441330, 0.3045130, 0.4463020, 0.8240550, 1.9346800", \
                        "0.2103280, 0.2229180, 0.2512740, 0.3112730, 0.4517490, 0.8313000, 1.9406700", \
                        "0.2311480, 0.2437230, 0.2721330, 0.3326040, 0.4726560, 0.8493680, 1.9571800", \
                        "0.2931450, 0.3056980, 0.3340260, 0.3946010, 0.5360060, 0.9110030, 2.0162300", \
                        "0.4593340, 0.4730750, 0.5034680, 0.5663320, 0.7091430, 1.0851200, 2.1784200", \
                        "0.7415950, 0.7604660, 0.8011040, 0.8791760, 1.0377200, 1.4227300, 2.5292400", \
                        "1.1470900, 1.1734400, 1.2307200, 1.3389400, 1.5331600, 1.9355900, 3.0539700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1805390, 0.1951710, 0.2294310, 0.3106550, 0.5267810, 1.1539200, 3.0085600", \
                        "0.1881390, 0.2027940, 0.2371400, 0.3178780, 0.5334980, 1.1620600, 3.0153000", \
                        "0.2079300, 0.2225950, 0.2570120, 0.3382460, 0.5528930, 1.1758100, 3.0310400", \
                        "0.2587910, 0.2734210, 0.3077530, 0.3888900, 0.6053370, 1.2302700, 3.0860000", \
                        "0.3792390, 0.3955450, 0.4325620, 0.5163750, 0.7334990, 1.3609000, 3.2096700", \
                        "0.5985610, 0.6201550, 0.6666160, 0.7604970, 0.9825190, 1.6107700, 3.4681800", \
                        "0.9378960, 0.9683970, 1.0359300, 1.1633800, 1.4067100, 2.0361000, 3.8981900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0377678, 0.0464607, 0.0680313, 0.1241750, 0.2841240, 0.7701650, 2.2508300", \
                        "0.0377706, 0.0464570, 0.0680265, 0.1241700, 0.2838030, 0.7680100, 2.2495100", \
                        "0.0377877, 0.0464654, 0.0681264, 0.1241270, 0.2838870, 0.7698250, 2.2490800", \
                        "0.0378347, 0.0465296, 0.0682528, 0.1243370, 0.2830710, 0.7696410, 2.2461400", \
                        "0.0442972, 0.0530414, 0.0742388, 0.1283050, 0.2854000, 0.7682050, 2.2512700", \
                        "0.0690386, 0.0795034, 0.1032340, 0.1581390, 0.3080250, 0.7772040, 2.2461300", \
                        "0.1122120, 0.1262410, 0.1577460, 0.2210860, 0.3630970, 0.7996060, 2.2511600");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0461971, 0.0584643, 0.0917418, 0.1902740, 0.4937400, 1.4139500, 4.1600800", \
                        "0.0462115, 0.0584506, 0.0918065, 0.1902680, 0.4938570, 1.4145300, 4.1588300", \
                        "0.0461997, 0.0584287, 0.0918138, 0.1902560, 0.4938520, 1.4146200, 4.1596700", \
                        "0.0462643, 0.0585482, 0.0918395, 0.1903480, 0.4937030, 1.4144500, 4.1565900", \
                        "0.0536256, 0.0660460, 0.0989624, 0.1950110, 0.4944310, 1.4147200, 4.1596700", \
                        "0.0751742, 0.0896594, 0.1230040, 0.2126730, 0.5025850, 1.4171200, 4.1602300", \
                        "0.1151850, 0.1370610, 0.1824290, 0.2729880, 0.5299750, 1.4215900, 4.1633200");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0106994, 0.0094349, 0.0057728, -0.0050817, -0.0379604, -0.1354955, -0.4254747", \
                        "0.0106270, 0.0094193, 0.0058005, -0.0050932, -0.0378356, -0.1357795, -0.4257195", \
                        "0.0105818, 0.0093578, 0.0057373, -0.0051527, -0.0379341, -0.1356211, -0.4257075", \
                        "0.0105481, 0.0093174, 0.0056796, -0.0052170, -0.0379667, -0.1357779, -0.4259019", \
                        "0.0106404, 0.0093767, 0.0056988, -0.0052191, -0.0379127, -0.1356507, -0.4258507", \
                        "0.0111323, 0.0098151, 0.0060374, -0.0049903, -0.0377634, -0.1356131, -0.4231235", \
                        "0.0127501, 0.0112810, 0.0073321, -0.0038987, -0.0367623, -0.1341035, -0.4247059");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0080390, 0.0093450, 0.0132399, 0.0246142, 0.0577226, 0.1554160, 0.4456344", \
                        "0.0080002, 0.0093117, 0.0131880, 0.0245002, 0.0576574, 0.1555344, 0.4457024", \
                        "0.0079448, 0.0092514, 0.0131201, 0.0244309, 0.0575846, 0.1552400, 0.4455376", \
                        "0.0078386, 0.0091406, 0.0129955, 0.0242811, 0.0574438, 0.1551040, 0.4452184", \
                        "0.0078290, 0.0091099, 0.0129213, 0.0241550, 0.0572505, 0.1551064, 0.4455640", \
                        "0.0082392, 0.0094820, 0.0132302, 0.0243882, 0.0574386, 0.1555392, 0.4425192", \
                        "0.0098696, 0.0110417, 0.0146880, 0.0257028, 0.0586156, 0.1563976, 0.4463864");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1759070, 0.1881510, 0.2157860, 0.2750020, 0.4154960, 0.7919710, 1.9001000", \
                        "0.1833150, 0.1956190, 0.2233690, 0.2823370, 0.4214870, 0.8007630, 1.9095400", \
                        "0.2042720, 0.2165520, 0.2443490, 0.3036830, 0.4425550, 0.8181410, 1.9262700", \
                        "0.2663070, 0.2785420, 0.3062350, 0.3657270, 0.5061800, 0.8805520, 1.9869600", \
                        "0.4214720, 0.4355430, 0.4664860, 0.5299970, 0.6727230, 1.0501900, 2.1495300", \
                        "0.6705000, 0.6900970, 0.7322200, 0.8125480, 0.9731240, 1.3584800, 2.4702000", \
                        "1.0194300, 1.0468000, 1.1062700, 1.2188500, 1.4195600, 1.8247200, 2.9383100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1628250, 0.1774510, 0.2116860, 0.2927310, 0.5087750, 1.1370600, 2.9911100", \
                        "0.1694700, 0.1841230, 0.2184620, 0.2991560, 0.5146780, 1.1415800, 2.9963200", \
                        "0.1890870, 0.2037500, 0.2381240, 0.3191420, 0.5340590, 1.1596100, 3.0133400", \
                        "0.2466620, 0.2612660, 0.2955270, 0.3764940, 0.5923840, 1.2146500, 3.0608300", \
                        "0.3789510, 0.3960710, 0.4337430, 0.5176370, 0.7346150, 1.3622700, 3.2270100", \
                        "0.5896080, 0.6138960, 0.6650900, 0.7618780, 0.9833700, 1.6118400, 3.4811700", \
                        "0.9025490, 0.9361650, 1.0105300, 1.1479800, 1.3951400, 2.0227400, 3.8872000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0362679, 0.0448649, 0.0662737, 0.1220300, 0.2826200, 0.7682650, 2.2487100", \
                        "0.0362445, 0.0448734, 0.0662797, 0.1220280, 0.2826520, 0.7689710, 2.2492900", \
                        "0.0362543, 0.0448777, 0.0663438, 0.1220700, 0.2827160, 0.7689930, 2.2463600", \
                        "0.0363714, 0.0450556, 0.0664788, 0.1222980, 0.2822320, 0.7692420, 2.2492000", \
                        "0.0457550, 0.0544795, 0.0755289, 0.1290720, 0.2851010, 0.7686560, 2.2489100", \
                        "0.0724566, 0.0832678, 0.1073770, 0.1621240, 0.3105630, 0.7777350, 2.2491800", \
                        "0.1174820, 0.1326170, 0.1653380, 0.2309840, 0.3713170, 0.8023590, 2.2499600");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0462132, 0.0584367, 0.0917444, 0.1901630, 0.4937370, 1.4145100, 4.1584400", \
                        "0.0461941, 0.0584723, 0.0917432, 0.1901980, 0.4935130, 1.4139600, 4.1599100", \
                        "0.0462201, 0.0584778, 0.0918133, 0.1902350, 0.4935710, 1.4148000, 4.1599300", \
                        "0.0463482, 0.0586228, 0.0919309, 0.1904420, 0.4938560, 1.4146800, 4.1589000", \
                        "0.0588579, 0.0704723, 0.1015780, 0.1960290, 0.4946060, 1.4147500, 4.1599400", \
                        "0.0874600, 0.1030560, 0.1354350, 0.2183510, 0.5033940, 1.4175000, 4.1604100", \
                        "0.1326180, 0.1559990, 0.2048670, 0.2932430, 0.5366120, 1.4218900, 4.1637100");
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
            max_capacitance : 0.3730870;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0150703, 0.0135423, 0.0096814, -0.0016904, -0.0367804, -0.1423805, -0.4618595", \
                        "0.0146986, 0.0134629, 0.0096314, -0.0017851, -0.0366585, -0.1422920, -0.4613869", \
                        "0.0146103, 0.0133257, 0.0094869, -0.0019637, -0.0369015, -0.1426333, -0.4616965", \
                        "0.0144609, 0.0131457, 0.0093146, -0.0021813, -0.0370388, -0.1428894, -0.4619459", \
                        "0.0144180, 0.0130674, 0.0092003, -0.0023423, -0.0372091, -0.1428999, -0.4616005", \
                        "0.0148673, 0.0134498, 0.0094754, -0.0021818, -0.0371301, -0.1427483, -0.4617104", \
                        "0.0170603, 0.0155453, 0.0113466, -0.0005548, -0.0357161, -0.1414666, -0.4601565");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0068547, 0.0080965, 0.0121425, 0.0242621, 0.0596085, 0.1657779, 0.4847398", \
                        "0.0066728, 0.0080164, 0.0120319, 0.0239864, 0.0595004, 0.1656243, 0.4847190", \
                        "0.0065818, 0.0079139, 0.0119018, 0.0237965, 0.0592013, 0.1653923, 0.4842534", \
                        "0.0064402, 0.0077576, 0.0117353, 0.0236309, 0.0592693, 0.1646307, 0.4839014", \
                        "0.0063442, 0.0076259, 0.0115508, 0.0233621, 0.0587810, 0.1646179, 0.4839894", \
                        "0.0066612, 0.0078938, 0.0117356, 0.0234325, 0.0587831, 0.1653747, 0.4799398", \
                        "0.0085012, 0.0096846, 0.0133940, 0.0248848, 0.0599868, 0.1660659, 0.4847782");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3688820, 0.3832200, 0.4190290, 0.4943430, 0.6567930, 1.0744900, 2.3065400", \
                        "0.3721220, 0.3884190, 0.4247520, 0.4992840, 0.6609740, 1.0782400, 2.3111300", \
                        "0.3886400, 0.4048630, 0.4410610, 0.5162980, 0.6773150, 1.0935300, 2.3253400", \
                        "0.4338990, 0.4499300, 0.4862190, 0.5613180, 0.7243480, 1.1422700, 2.3752700", \
                        "0.5601900, 0.5759700, 0.6122540, 0.6873900, 0.8507610, 1.2682700, 2.4847900", \
                        "0.8103260, 0.8290880, 0.8717770, 0.9571310, 1.1319200, 1.5579000, 2.7850700", \
                        "1.2130100, 1.2377700, 1.2923800, 1.3980400, 1.5971800, 2.0372500, 3.2701000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1718700, 0.1854820, 0.2182910, 0.2997680, 0.5274940, 1.2070700, 3.2463500", \
                        "0.1805390, 0.1941950, 0.2271460, 0.3081720, 0.5352990, 1.2152000, 3.2556200", \
                        "0.2035000, 0.2171760, 0.2501720, 0.3314840, 0.5568970, 1.2336000, 3.2730500", \
                        "0.2577420, 0.2713820, 0.3043020, 0.3857000, 0.6137720, 1.2887200, 3.3333900", \
                        "0.3805400, 0.3955890, 0.4307250, 0.5141110, 0.7424080, 1.4233400, 3.4604900", \
                        "0.6012490, 0.6210420, 0.6644680, 0.7557850, 0.9864540, 1.6672100, 3.7091200", \
                        "0.9300490, 0.9584440, 1.0214400, 1.1418900, 1.3864400, 2.0669700, 4.1135800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0525911, 0.0631264, 0.0885093, 0.1495030, 0.3154990, 0.8360160, 2.4540700", \
                        "0.0525924, 0.0631340, 0.0884640, 0.1495340, 0.3164110, 0.8365460, 2.4579100", \
                        "0.0526072, 0.0631326, 0.0885000, 0.1495270, 0.3164920, 0.8363360, 2.4552100", \
                        "0.0526174, 0.0631402, 0.0885426, 0.1496930, 0.3162950, 0.8361850, 2.4596600", \
                        "0.0539306, 0.0643066, 0.0894842, 0.1504140, 0.3163780, 0.8353930, 2.4603100", \
                        "0.0693675, 0.0810818, 0.1083070, 0.1711170, 0.3344400, 0.8467390, 2.4579600", \
                        "0.1029290, 0.1167000, 0.1480090, 0.2148670, 0.3744570, 0.8669070, 2.4662400");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0418479, 0.0538398, 0.0877276, 0.1914220, 0.5192830, 1.5204600, 4.5360800", \
                        "0.0418940, 0.0538653, 0.0877792, 0.1913860, 0.5189710, 1.5208600, 4.5387900", \
                        "0.0419447, 0.0539071, 0.0877773, 0.1913640, 0.5189830, 1.5199900, 4.5388900", \
                        "0.0419100, 0.0539158, 0.0877837, 0.1914430, 0.5194090, 1.5201200, 4.5384400", \
                        "0.0479620, 0.0601565, 0.0933976, 0.1948800, 0.5199220, 1.5208900, 4.5362400", \
                        "0.0671429, 0.0807997, 0.1137980, 0.2082280, 0.5244990, 1.5227800, 4.5374600", \
                        "0.1040200, 0.1243250, 0.1674050, 0.2574210, 0.5425710, 1.5265100, 4.5421100");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0066247, 0.0054116, 0.0016938, -0.0096935, -0.0446715, -0.1506187, -0.4695547", \
                        "0.0065922, 0.0053568, 0.0016194, -0.0098270, -0.0447702, -0.1506515, -0.4694227", \
                        "0.0065081, 0.0052684, 0.0015198, -0.0099450, -0.0449501, -0.1508395, -0.4696659", \
                        "0.0063557, 0.0051132, 0.0013584, -0.0101168, -0.0450203, -0.1512203, -0.4700515", \
                        "0.0062178, 0.0049610, 0.0011767, -0.0103394, -0.0453112, -0.1511739, -0.4698555", \
                        "0.0063697, 0.0050819, 0.0012418, -0.0103362, -0.0453549, -0.1508603, -0.4730547", \
                        "0.0074887, 0.0061493, 0.0022079, -0.0094944, -0.0446317, -0.1504427, -0.4697739");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0129708, 0.0142312, 0.0182352, 0.0301310, 0.0655194, 0.1712448, 0.4906272", \
                        "0.0128563, 0.0141986, 0.0181803, 0.0300898, 0.0654906, 0.1710456, 0.4904760", \
                        "0.0128062, 0.0141296, 0.0181296, 0.0300266, 0.0653454, 0.1711472, 0.4903488", \
                        "0.0127073, 0.0140234, 0.0180075, 0.0298968, 0.0652307, 0.1717648, 0.4903872", \
                        "0.0126540, 0.0139408, 0.0178884, 0.0297471, 0.0652239, 0.1711248, 0.4899872", \
                        "0.0130578, 0.0142914, 0.0181410, 0.0298950, 0.0652342, 0.1714688, 0.4930256", \
                        "0.0146447, 0.0157732, 0.0194444, 0.0310062, 0.0662643, 0.1726120, 0.4926112");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3224210, 0.3325940, 0.3557960, 0.4102790, 0.5499960, 0.9604050, 2.1795100", \
                        "0.3300820, 0.3402840, 0.3635710, 0.4175630, 0.5567320, 0.9668740, 2.1863800", \
                        "0.3498520, 0.3600690, 0.3834350, 0.4379300, 0.5760600, 0.9820990, 2.2024900", \
                        "0.3996730, 0.4098860, 0.4332350, 0.4877830, 0.6279640, 1.0372000, 2.2620300", \
                        "0.5267650, 0.5368060, 0.5599190, 0.6143620, 0.7539050, 1.1606200, 2.3794000", \
                        "0.7767090, 0.7862610, 0.8083570, 0.8621180, 1.0013700, 1.4060500, 2.6345200", \
                        "1.1899100, 1.1988700, 1.2190400, 1.2718400, 1.4108800, 1.8159500, 3.0594600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3529770, 0.3657820, 0.3962210, 0.4734980, 0.6992960, 1.3840400, 3.4304300", \
                        "0.3600090, 0.3729110, 0.4035230, 0.4803870, 0.7048520, 1.3853700, 3.4310000", \
                        "0.3810160, 0.3939050, 0.4245720, 0.5019090, 0.7259120, 1.4077900, 3.4486900", \
                        "0.4426850, 0.4555770, 0.4862640, 0.5637410, 0.7888380, 1.4666800, 3.5043400", \
                        "0.6129340, 0.6256760, 0.6561130, 0.7334130, 0.9591370, 1.6355700, 3.6305200", \
                        "0.9321040, 0.9443740, 0.9731050, 1.0476700, 1.2710800, 1.9472000, 4.0102300", \
                        "1.4028800, 1.4158900, 1.4430700, 1.5131200, 1.7331700, 2.4100100, 4.4742300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0325778, 0.0407397, 0.0614591, 0.1167840, 0.2865850, 0.8224860, 2.4482400", \
                        "0.0325917, 0.0407304, 0.0615293, 0.1168120, 0.2867080, 0.8224950, 2.4512000", \
                        "0.0325931, 0.0407949, 0.0614506, 0.1168430, 0.2867580, 0.8218650, 2.4509900", \
                        "0.0326544, 0.0407784, 0.0615367, 0.1168510, 0.2867610, 0.8225530, 2.4504700", \
                        "0.0330139, 0.0411217, 0.0619910, 0.1172600, 0.2863300, 0.8226250, 2.4457100", \
                        "0.0352246, 0.0435023, 0.0641265, 0.1184720, 0.2871290, 0.8195680, 2.4494100", \
                        "0.0437361, 0.0520759, 0.0727116, 0.1246850, 0.2909990, 0.8236000, 2.4446500");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0430069, 0.0548962, 0.0886170, 0.1912860, 0.5183820, 1.5199000, 4.5361700", \
                        "0.0429902, 0.0548892, 0.0885983, 0.1912750, 0.5183950, 1.5190800, 4.5375000", \
                        "0.0429892, 0.0548606, 0.0885453, 0.1913080, 0.5184110, 1.5197900, 4.5378200", \
                        "0.0430342, 0.0549338, 0.0886459, 0.1914460, 0.5185930, 1.5198200, 4.5379900", \
                        "0.0434296, 0.0553859, 0.0889564, 0.1915650, 0.5186030, 1.5193900, 4.5357200", \
                        "0.0477644, 0.0592547, 0.0918282, 0.1927000, 0.5180270, 1.5195300, 4.5379400", \
                        "0.0588583, 0.0707216, 0.1015660, 0.1973010, 0.5200910, 1.5186500, 4.5360500");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0139047, 0.0124194, 0.0085567, -0.0030497, -0.0379637, -0.1436087, -0.4626446", \
                        "0.0135998, 0.0123512, 0.0085582, -0.0029774, -0.0379850, -0.1434432, -0.4627055", \
                        "0.0135647, 0.0122705, 0.0084314, -0.0030337, -0.0379841, -0.1435667, -0.4627179", \
                        "0.0134704, 0.0121601, 0.0083161, -0.0031844, -0.0380646, -0.1437975, -0.4626931", \
                        "0.0135297, 0.0121840, 0.0083088, -0.0032468, -0.0381256, -0.1437890, -0.4624773", \
                        "0.0143956, 0.0129487, 0.0089292, -0.0027787, -0.0377628, -0.1433852, -0.4620786", \
                        "0.0171926, 0.0156217, 0.0113204, -0.0006848, -0.0359174, -0.1416646, -0.4602162");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0068652, 0.0081159, 0.0121796, 0.0242951, 0.0595733, 0.1658147, 0.4847238", \
                        "0.0067435, 0.0080965, 0.0121266, 0.0240591, 0.0595796, 0.1658851, 0.4847382", \
                        "0.0066874, 0.0080290, 0.0120326, 0.0239389, 0.0593829, 0.1654483, 0.4844806", \
                        "0.0065458, 0.0078707, 0.0118598, 0.0237666, 0.0593191, 0.1646947, 0.4837046", \
                        "0.0064464, 0.0077314, 0.0116662, 0.0234914, 0.0589506, 0.1653059, 0.4840774", \
                        "0.0067906, 0.0080178, 0.0118644, 0.0235756, 0.0589524, 0.1651955, 0.4793286", \
                        "0.0087476, 0.0099205, 0.0136234, 0.0251234, 0.0602415, 0.1662755, 0.4833654");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3298910, 0.3458640, 0.3817910, 0.4564580, 0.6179980, 1.0338900, 2.2622300", \
                        "0.3341170, 0.3501540, 0.3862820, 0.4604560, 0.6211430, 1.0376100, 2.2693100", \
                        "0.3499320, 0.3659730, 0.4021420, 0.4768310, 0.6368530, 1.0511800, 2.2779900", \
                        "0.4019140, 0.4179730, 0.4541240, 0.5288840, 0.6901420, 1.1024300, 2.3271200", \
                        "0.5589660, 0.5749680, 0.6110230, 0.6857600, 0.8474690, 1.2624400, 2.4671400", \
                        "0.8723460, 0.8921520, 0.9351450, 1.0192100, 1.1903800, 1.6130800, 2.8461100", \
                        "1.3299600, 1.3563400, 1.4136900, 1.5217800, 1.7171500, 2.1504800, 3.3827700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1569670, 0.1703720, 0.2028550, 0.2837960, 0.5106050, 1.1902900, 3.2290000", \
                        "0.1662240, 0.1796800, 0.2122850, 0.2927290, 0.5189310, 1.1967800, 3.2354100", \
                        "0.1889250, 0.2024040, 0.2350790, 0.3159410, 0.5403020, 1.2164300, 3.2531100", \
                        "0.2401440, 0.2536060, 0.2862290, 0.3671470, 0.5942820, 1.2681100, 3.3104000", \
                        "0.3527590, 0.3678980, 0.4031790, 0.4864370, 0.7142030, 1.3917400, 3.4114500", \
                        "0.5498360, 0.5703600, 0.6153580, 0.7082660, 0.9387710, 1.6185200, 3.6461600", \
                        "0.8273530, 0.8569280, 0.9233880, 1.0506800, 1.3000900, 1.9797900, 4.0192400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0525917, 0.0631219, 0.0884726, 0.1494890, 0.3159260, 0.8356080, 2.4576300", \
                        "0.0526009, 0.0631186, 0.0885033, 0.1495510, 0.3164860, 0.8360570, 2.4583400", \
                        "0.0526043, 0.0631215, 0.0884596, 0.1495410, 0.3163940, 0.8352050, 2.4592100", \
                        "0.0526268, 0.0631479, 0.0885163, 0.1495510, 0.3162280, 0.8353410, 2.4599200", \
                        "0.0532049, 0.0636833, 0.0890595, 0.1501900, 0.3163580, 0.8350070, 2.4600000", \
                        "0.0755185, 0.0864277, 0.1114590, 0.1701670, 0.3321680, 0.8421760, 2.4599600", \
                        "0.1167600, 0.1307520, 0.1610900, 0.2220410, 0.3724160, 0.8612960, 2.4692500");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0407577, 0.0527248, 0.0866355, 0.1904330, 0.5182830, 1.5194200, 4.5364400", \
                        "0.0408187, 0.0528237, 0.0867156, 0.1904420, 0.5183950, 1.5198900, 4.5379600", \
                        "0.0409196, 0.0528984, 0.0868217, 0.1904580, 0.5184130, 1.5196600, 4.5379600", \
                        "0.0410996, 0.0530936, 0.0869187, 0.1904880, 0.5181050, 1.5190000, 4.5379800", \
                        "0.0480798, 0.0602954, 0.0934588, 0.1945190, 0.5189410, 1.5196100, 4.5373100", \
                        "0.0691537, 0.0835461, 0.1171420, 0.2100160, 0.5240700, 1.5209700, 4.5361000", \
                        "0.1083500, 0.1300630, 0.1766910, 0.2692740, 0.5483670, 1.5251400, 4.5404000");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0067590, 0.0055180, 0.0017972, -0.0096016, -0.0445939, -0.1505603, -0.4694299", \
                        "0.0067202, 0.0054847, 0.0017452, -0.0097156, -0.0446590, -0.1504419, -0.4693619", \
                        "0.0066648, 0.0054244, 0.0016773, -0.0097849, -0.0447318, -0.1507363, -0.4695267", \
                        "0.0065586, 0.0053136, 0.0015528, -0.0099347, -0.0448727, -0.1508723, -0.4698459", \
                        "0.0065490, 0.0052829, 0.0014785, -0.0100608, -0.0450659, -0.1508699, -0.4695003", \
                        "0.0069592, 0.0056550, 0.0017875, -0.0098276, -0.0448778, -0.1504371, -0.4725451", \
                        "0.0085896, 0.0072147, 0.0032452, -0.0085130, -0.0437008, -0.1495787, -0.4686779");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0119794, 0.0132619, 0.0172155, 0.0291341, 0.0643560, 0.1704808, 0.4895896", \
                        "0.0119070, 0.0132463, 0.0172433, 0.0291226, 0.0644808, 0.1701968, 0.4893448", \
                        "0.0118618, 0.0131848, 0.0171801, 0.0290631, 0.0643823, 0.1703552, 0.4893568", \
                        "0.0118281, 0.0131444, 0.0171224, 0.0289988, 0.0643497, 0.1701984, 0.4891624", \
                        "0.0119204, 0.0132037, 0.0171416, 0.0289967, 0.0644037, 0.1703256, 0.4892136", \
                        "0.0124123, 0.0136421, 0.0174802, 0.0292255, 0.0645530, 0.1703632, 0.4919408", \
                        "0.0140301, 0.0151080, 0.0187749, 0.0303171, 0.0655541, 0.1718728, 0.4903584");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3043370, 0.3144970, 0.3376560, 0.3920160, 0.5317990, 0.9430150, 2.1656800", \
                        "0.3110300, 0.3212110, 0.3444770, 0.3984570, 0.5377210, 0.9465820, 2.1654100", \
                        "0.3306020, 0.3407980, 0.3641020, 0.4184410, 0.5568920, 0.9634600, 2.1817100", \
                        "0.3872510, 0.3974440, 0.4207750, 0.4752610, 0.6148630, 1.0204100, 2.2332900", \
                        "0.5299590, 0.5397350, 0.5625360, 0.6167270, 0.7561210, 1.1623300, 2.3955000", \
                        "0.7830520, 0.7917580, 0.8123420, 0.8649070, 1.0036800, 1.4081200, 2.6425900", \
                        "1.1811700, 1.1897900, 1.2083700, 1.2590700, 1.3973200, 1.8034900, 3.0538600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3294750, 0.3425640, 0.3735280, 0.4510380, 0.6771840, 1.3603200, 3.4031400", \
                        "0.3371730, 0.3503500, 0.3814440, 0.4586830, 0.6835210, 1.3689900, 3.4143400", \
                        "0.3587960, 0.3719440, 0.4030910, 0.4806900, 0.7050160, 1.3878900, 3.4252900", \
                        "0.4225160, 0.4356820, 0.4668760, 0.5445840, 0.7704470, 1.4499700, 3.4861100", \
                        "0.5896480, 0.6025810, 0.6333600, 0.7106500, 0.9361240, 1.6132900, 3.6142700", \
                        "0.8797890, 0.8921100, 0.9207160, 0.9945900, 1.2182800, 1.9010100, 3.9564300", \
                        "1.2986500, 1.3115600, 1.3386700, 1.4072200, 1.6264100, 2.3042400, 4.3206900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0325605, 0.0407317, 0.0613831, 0.1165010, 0.2864170, 0.8222660, 2.4488000", \
                        "0.0325355, 0.0407300, 0.0613917, 0.1166110, 0.2865240, 0.8231410, 2.4509400", \
                        "0.0325573, 0.0407333, 0.0614710, 0.1166410, 0.2866130, 0.8219870, 2.4510100", \
                        "0.0326449, 0.0408070, 0.0614925, 0.1168670, 0.2868910, 0.8220220, 2.4518400", \
                        "0.0331631, 0.0413796, 0.0620124, 0.1171230, 0.2863080, 0.8226400, 2.4475100", \
                        "0.0357557, 0.0441109, 0.0645821, 0.1186200, 0.2874850, 0.8201530, 2.4498300", \
                        "0.0452288, 0.0541706, 0.0746362, 0.1273840, 0.2910680, 0.8243450, 2.4452600");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0440726, 0.0559450, 0.0896274, 0.1924190, 0.5195500, 1.5207400, 4.5386100", \
                        "0.0440581, 0.0559126, 0.0895895, 0.1924130, 0.5194280, 1.5204900, 4.5384500", \
                        "0.0440567, 0.0559130, 0.0895758, 0.1924090, 0.5194270, 1.5207300, 4.5389200", \
                        "0.0440188, 0.0558685, 0.0895371, 0.1922850, 0.5192640, 1.5207500, 4.5383500", \
                        "0.0444613, 0.0563119, 0.0898636, 0.1925480, 0.5191770, 1.5207900, 4.5378600", \
                        "0.0477121, 0.0593678, 0.0923035, 0.1935210, 0.5201210, 1.5216400, 4.5383000", \
                        "0.0590195, 0.0708823, 0.1017280, 0.1973590, 0.5203930, 1.5213300, 4.5405500");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
