/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 99429932c1613340 */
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
    cell ("anvil_sc_hd__maj3_2") {
        area : 12.5120;
        leakage_power () {
            value : 4.5968800;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 4.6056480;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 4.6020800;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.9419840;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 4.5969120;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 2.4855040;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 2.1316800;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.5456336;
            when : "A&B&C";
        }
        cell_leakage_power : 3.3132902;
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
            capacitance : 0.0040020;
            direction : "input";
            fall_capacitance : 0.0040049;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039991;
        }
        pin ("B") {
            capacitance : 0.0035218;
            direction : "input";
            fall_capacitance : 0.0035238;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035197;
        }
        pin ("C") {
            capacitance : 0.0016972;
            direction : "input";
            fall_capacitance : 0.0017019;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016925;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            max_capacitance : 0.6462200;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0218107, 0.0200810, 0.0151955, -0.0008106, -0.0530399, -0.2276309, -0.8033054", \
                        "0.0214478, 0.0199804, 0.0151495, -0.0004914, -0.0531170, -0.2274091, -0.8032293", \
                        "0.0214146, 0.0199061, 0.0150523, -0.0006599, -0.0530956, -0.2278192, -0.8035430", \
                        "0.0212760, 0.0197234, 0.0148693, -0.0008839, -0.0532285, -0.2277678, -0.8035395", \
                        "0.0213240, 0.0197177, 0.0147735, -0.0010860, -0.0535141, -0.2276883, -0.8040744", \
                        "0.0225160, 0.0208002, 0.0156047, -0.0005802, -0.0532181, -0.2274658, -0.8035702", \
                        "0.0272421, 0.0253389, 0.0196503, 0.0027905, -0.0503946, -0.2247918, -0.8003094");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0101390, 0.0115562, 0.0165547, 0.0331753, 0.0864118, 0.2614992, 0.8377024", \
                        "0.0099465, 0.0114393, 0.0163685, 0.0327551, 0.0864358, 0.2613872, 0.8376544", \
                        "0.0098240, 0.0113049, 0.0162186, 0.0324972, 0.0860198, 0.2609520, 0.8371904", \
                        "0.0096368, 0.0111013, 0.0160091, 0.0322753, 0.0860918, 0.2606096, 0.8369664", \
                        "0.0096222, 0.0110524, 0.0158976, 0.0320206, 0.0849366, 0.2600800, 0.8366944", \
                        "0.0105029, 0.0118661, 0.0165603, 0.0324542, 0.0855430, 0.2603984, 0.8328384", \
                        "0.0144933, 0.0157135, 0.0201280, 0.0356019, 0.0881014, 0.2632784, 0.8316864");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2976210, 0.3070500, 0.3333490, 0.3923650, 0.5244070, 0.8738250, 1.9865900", \
                        "0.3028010, 0.3134320, 0.3399240, 0.3986150, 0.5300920, 0.8812320, 1.9937300", \
                        "0.3194110, 0.3300030, 0.3565510, 0.4157340, 0.5463700, 0.8978090, 2.0111000", \
                        "0.3621050, 0.3724590, 0.3990340, 0.4581700, 0.5900010, 0.9453010, 2.0440500", \
                        "0.4760080, 0.4867400, 0.5143800, 0.5750290, 0.7078800, 1.0562000, 2.1296100", \
                        "0.6742890, 0.6873070, 0.7202610, 0.7912880, 0.9386510, 1.3014200, 2.4127300", \
                        "0.9348420, 0.9519680, 0.9949270, 1.0861500, 1.2623200, 1.6466400, 2.7841000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2172920, 0.2281460, 0.2557270, 0.3221580, 0.4999990, 1.0635400, 2.9102200", \
                        "0.2245830, 0.2354830, 0.2632350, 0.3290080, 0.5064690, 1.0674500, 2.9134900", \
                        "0.2452400, 0.2561430, 0.2839530, 0.3502650, 0.5248500, 1.0828600, 2.9293000", \
                        "0.2971400, 0.3080420, 0.3358520, 0.4021850, 0.5808040, 1.1445400, 2.9922200", \
                        "0.4288370, 0.4405620, 0.4700060, 0.5381960, 0.7167290, 1.2820600, 3.1091300", \
                        "0.6867820, 0.7016490, 0.7383120, 0.8166240, 1.0020600, 1.5657900, 3.4429500", \
                        "1.1322600, 1.1522000, 1.2033200, 1.3101000, 1.5198100, 2.0874600, 3.9481900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0468037, 0.0534782, 0.0714494, 0.1171110, 0.2454980, 0.6725880, 2.1343100", \
                        "0.0468008, 0.0535063, 0.0714054, 0.1170710, 0.2461310, 0.6713040, 2.1449500", \
                        "0.0467992, 0.0535092, 0.0713849, 0.1167040, 0.2458690, 0.6739880, 2.1492700", \
                        "0.0468119, 0.0534938, 0.0714072, 0.1168610, 0.2439610, 0.6743780, 2.1359900", \
                        "0.0509901, 0.0577880, 0.0757336, 0.1204330, 0.2478240, 0.6712210, 2.1462000", \
                        "0.0684978, 0.0761282, 0.0960100, 0.1438420, 0.2701520, 0.6875810, 2.1532400", \
                        "0.1073460, 0.1163010, 0.1398250, 0.1935920, 0.3205310, 0.7229580, 2.1648800");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0464453, 0.0545218, 0.0775906, 0.1470100, 0.3855470, 1.2081600, 3.9380200", \
                        "0.0464260, 0.0545690, 0.0775855, 0.1468010, 0.3847810, 1.2101300, 3.9448100", \
                        "0.0464214, 0.0545483, 0.0776275, 0.1471450, 0.3853120, 1.2102000, 3.9417900", \
                        "0.0464831, 0.0546153, 0.0776723, 0.1469040, 0.3851880, 1.2102300, 3.9336400", \
                        "0.0515452, 0.0598391, 0.0826707, 0.1508440, 0.3867830, 1.2096600, 3.9366000", \
                        "0.0700271, 0.0799517, 0.1048720, 0.1701640, 0.3970280, 1.2117600, 3.9447000", \
                        "0.1079010, 0.1214640, 0.1558060, 0.2266580, 0.4285140, 1.2180600, 3.9468000");
                }
                sdf_cond : "!B && C";
                when : "!B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0206746, 0.0189674, 0.0141122, -0.0016097, -0.0541505, -0.2286517, -0.8032718", \
                        "0.0203965, 0.0189497, 0.0141179, -0.0016177, -0.0539151, -0.2287680, -0.8045834", \
                        "0.0204107, 0.0188975, 0.0140469, -0.0016407, -0.0539841, -0.2285850, -0.8045237", \
                        "0.0203058, 0.0187684, 0.0139287, -0.0017930, -0.0541873, -0.2288856, -0.8048160", \
                        "0.0203787, 0.0187925, 0.0138592, -0.0019900, -0.0544425, -0.2287086, -0.8049197", \
                        "0.0215067, 0.0198103, 0.0146098, -0.0015810, -0.0542261, -0.2285179, -0.8048118", \
                        "0.0262003, 0.0243005, 0.0185783, 0.0016742, -0.0515505, -0.2259914, -0.8016838");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0114373, 0.0127356, 0.0176893, 0.0342790, 0.0876422, 0.2632400, 0.8391744", \
                        "0.0110225, 0.0125215, 0.0174439, 0.0338227, 0.0875750, 0.2626096, 0.8389824", \
                        "0.0108516, 0.0123313, 0.0172261, 0.0335121, 0.0870486, 0.2620496, 0.8383904", \
                        "0.0106342, 0.0120939, 0.0169856, 0.0332681, 0.0872214, 0.2616960, 0.8379424", \
                        "0.0106383, 0.0120461, 0.0168848, 0.0329847, 0.0859750, 0.2610736, 0.8377664", \
                        "0.0116358, 0.0129816, 0.0176683, 0.0335465, 0.0866278, 0.2615968, 0.8342784", \
                        "0.0158538, 0.0170121, 0.0214831, 0.0369495, 0.0894502, 0.2648480, 0.8334944");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2877910, 0.2960540, 0.3222020, 0.3810840, 0.5140090, 0.8651200, 1.9770500", \
                        "0.2923640, 0.3031120, 0.3294830, 0.3883540, 0.5202390, 0.8715850, 1.9827800", \
                        "0.3110860, 0.3216310, 0.3481050, 0.4073460, 0.5375910, 0.8904150, 2.0025500", \
                        "0.3565340, 0.3668190, 0.3932420, 0.4524590, 0.5850100, 0.9409520, 2.0406600", \
                        "0.4714410, 0.4818720, 0.5096440, 0.5704920, 0.7041140, 1.0532600, 2.1278700", \
                        "0.6637940, 0.6767200, 0.7100870, 0.7821630, 0.9313980, 1.2958100, 2.4077700", \
                        "0.9057640, 0.9231180, 0.9671820, 1.0611000, 1.2418900, 1.6306700, 2.7629200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2190570, 0.2300790, 0.2579790, 0.3245480, 0.5029890, 1.0667700, 2.9129200", \
                        "0.2260190, 0.2370480, 0.2650480, 0.3310860, 0.5085930, 1.0704800, 2.9173800", \
                        "0.2445730, 0.2556160, 0.2836610, 0.3502390, 0.5262860, 1.0844300, 2.9314500", \
                        "0.2946910, 0.3057310, 0.3337650, 0.4002830, 0.5789100, 1.1418600, 2.9909500", \
                        "0.4259250, 0.4377640, 0.4673410, 0.5356170, 0.7143710, 1.2793100, 3.1100400", \
                        "0.6871820, 0.7020350, 0.7384510, 0.8159490, 1.0007500, 1.5649300, 3.4476300", \
                        "1.1480600, 1.1678800, 1.2184300, 1.3223500, 1.5279000, 2.0954500, 3.9596800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0461936, 0.0528885, 0.0708739, 0.1164610, 0.2434980, 0.6740400, 2.1437000", \
                        "0.0461797, 0.0529000, 0.0708465, 0.1161820, 0.2461040, 0.6704420, 2.1456100", \
                        "0.0461788, 0.0528745, 0.0709238, 0.1167930, 0.2462250, 0.6736070, 2.1486700", \
                        "0.0462074, 0.0529356, 0.0708728, 0.1169150, 0.2438970, 0.6738840, 2.1363200", \
                        "0.0506988, 0.0575606, 0.0755254, 0.1201640, 0.2478940, 0.6702010, 2.1453800", \
                        "0.0693531, 0.0769558, 0.0971335, 0.1456610, 0.2729310, 0.6880430, 2.1519700", \
                        "0.1100240, 0.1192840, 0.1439610, 0.1992800, 0.3257890, 0.7274180, 2.1678200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0474315, 0.0555362, 0.0784883, 0.1475100, 0.3859460, 1.2068900, 3.9377900", \
                        "0.0474072, 0.0554898, 0.0783367, 0.1472300, 0.3858450, 1.2112100, 3.9461600", \
                        "0.0473886, 0.0554599, 0.0784372, 0.1477420, 0.3861760, 1.2110700, 3.9436700", \
                        "0.0474034, 0.0554627, 0.0784181, 0.1475010, 0.3859520, 1.2111700, 3.9416200", \
                        "0.0523345, 0.0605593, 0.0833890, 0.1513560, 0.3874630, 1.2107000, 3.9370700", \
                        "0.0703696, 0.0801533, 0.1044790, 0.1692310, 0.3967840, 1.2125600, 3.9446300", \
                        "0.1076070, 0.1207620, 0.1541890, 0.2223280, 0.4249840, 1.2185700, 3.9473500");
                }
                sdf_cond : "B && !C";
                when : "B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0205194, 0.0187754, 0.0139882, -0.0017517, -0.0543335, -0.2288931, -0.8041798", \
                        "0.0202654, 0.0188185, 0.0139677, -0.0017946, -0.0541167, -0.2289666, -0.8043910", \
                        "0.0202158, 0.0187020, 0.0138474, -0.0018725, -0.0542914, -0.2291360, -0.8047442", \
                        "0.0200298, 0.0184717, 0.0136107, -0.0021473, -0.0545266, -0.2291830, -0.8052886", \
                        "0.0201864, 0.0185836, 0.0136283, -0.0022775, -0.0547348, -0.2288966, -0.8052914", \
                        "0.0222387, 0.0204517, 0.0151275, -0.0012106, -0.0539591, -0.2281558, -0.8040539", \
                        "0.0283536, 0.0263725, 0.0204667, 0.0032771, -0.0501317, -0.2246445, -0.8005912");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0092271, 0.0107215, 0.0157549, 0.0323374, 0.0857270, 0.2606992, 0.8366464", \
                        "0.0091920, 0.0106865, 0.0156418, 0.0320721, 0.0856934, 0.2605152, 0.8364224", \
                        "0.0090693, 0.0105546, 0.0155035, 0.0318348, 0.0855878, 0.2601280, 0.8362304", \
                        "0.0088220, 0.0103041, 0.0152431, 0.0315727, 0.0853478, 0.2597824, 0.8357664", \
                        "0.0087835, 0.0102339, 0.0150922, 0.0312385, 0.0844598, 0.2591200, 0.8355104", \
                        "0.0097443, 0.0111174, 0.0158199, 0.0317273, 0.0847750, 0.2582096, 0.8285824", \
                        "0.0141209, 0.0153242, 0.0197155, 0.0351937, 0.0876854, 0.2621136, 0.8259904");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2824530, 0.2928620, 0.3194330, 0.3784310, 0.5094060, 0.8599330, 1.9732000", \
                        "0.2879390, 0.2984100, 0.3249240, 0.3837120, 0.5141910, 0.8642480, 1.9747000", \
                        "0.3034470, 0.3139070, 0.3404490, 0.3994210, 0.5297240, 0.8794400, 1.9906600", \
                        "0.3510150, 0.3614640, 0.3880010, 0.4470650, 0.5778360, 0.9238760, 2.0272900", \
                        "0.4915460, 0.5023410, 0.5296240, 0.5894590, 0.7210720, 1.0646900, 2.1466600", \
                        "0.7237360, 0.7376470, 0.7721660, 0.8442490, 0.9900400, 1.3505200, 2.4455600", \
                        "0.9917470, 1.0100000, 1.0560600, 1.1529700, 1.3328600, 1.7130300, 2.8512200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1877000, 0.1992060, 0.2287090, 0.2981240, 0.4782500, 1.0390200, 2.8850900", \
                        "0.1958710, 0.2074200, 0.2369760, 0.3060100, 0.4853870, 1.0470800, 2.8912300", \
                        "0.2164740, 0.2280190, 0.2576230, 0.3271140, 0.5041110, 1.0622400, 2.9060600", \
                        "0.2678710, 0.2793370, 0.3088090, 0.3781330, 0.5587100, 1.1221300, 2.9651800", \
                        "0.3932320, 0.4051180, 0.4358710, 0.5082300, 0.6903270, 1.2485300, 3.1049100", \
                        "0.6309000, 0.6461130, 0.6838510, 0.7653910, 0.9569710, 1.5236200, 3.3592900", \
                        "1.0329200, 1.0534000, 1.1063700, 1.2184500, 1.4384500, 2.0130500, 3.8601800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0467953, 0.0534895, 0.0714289, 0.1169430, 0.2439410, 0.6741340, 2.1489000", \
                        "0.0468007, 0.0534787, 0.0714570, 0.1169890, 0.2457420, 0.6703520, 2.1440400", \
                        "0.0467842, 0.0535037, 0.0714653, 0.1166740, 0.2460590, 0.6733280, 2.1504900", \
                        "0.0468258, 0.0534922, 0.0714465, 0.1169780, 0.2449300, 0.6739430, 2.1351900", \
                        "0.0508868, 0.0574564, 0.0750930, 0.1193420, 0.2461730, 0.6726060, 2.1446000", \
                        "0.0781993, 0.0854078, 0.1042220, 0.1483280, 0.2706950, 0.6834750, 2.1546100", \
                        "0.1254120, 0.1344910, 0.1585080, 0.2108870, 0.3286930, 0.7139080, 2.1570300");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0473642, 0.0564295, 0.0810130, 0.1510710, 0.3874310, 1.2082000, 3.9366100", \
                        "0.0473796, 0.0564127, 0.0809290, 0.1511950, 0.3875660, 1.2073000, 3.9389300", \
                        "0.0473047, 0.0563762, 0.0809387, 0.1507350, 0.3871070, 1.2078600, 3.9398400", \
                        "0.0470441, 0.0560830, 0.0806396, 0.1511500, 0.3875960, 1.2074000, 3.9418100", \
                        "0.0514671, 0.0604948, 0.0859134, 0.1567920, 0.3886300, 1.2094100, 3.9363800", \
                        "0.0716221, 0.0820449, 0.1080020, 0.1769590, 0.4035160, 1.2106100, 3.9452300", \
                        "0.1115010, 0.1257670, 0.1626610, 0.2381980, 0.4460850, 1.2276600, 3.9467500");
                }
                sdf_cond : "!A && C";
                when : "!A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0186710, 0.0169924, 0.0121160, -0.0037949, -0.0560690, -0.2307798, -0.8066379", \
                        "0.0184312, 0.0169993, 0.0121928, -0.0034748, -0.0558257, -0.2305472, -0.8067038", \
                        "0.0184512, 0.0169423, 0.0120997, -0.0036303, -0.0560746, -0.2309155, -0.8067901", \
                        "0.0183514, 0.0168183, 0.0119711, -0.0037530, -0.0562637, -0.2309037, -0.8068942", \
                        "0.0184627, 0.0168861, 0.0119354, -0.0039237, -0.0563679, -0.2305682, -0.8070379", \
                        "0.0196557, 0.0179676, 0.0127512, -0.0034487, -0.0561599, -0.2303491, -0.8066931", \
                        "0.0245442, 0.0226660, 0.0168823, -0.0001028, -0.0533404, -0.2278040, -0.8038434");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0124544, 0.0137412, 0.0186872, 0.0352407, 0.0884278, 0.2636816, 0.8401024", \
                        "0.0121749, 0.0136762, 0.0186000, 0.0349524, 0.0885974, 0.2636400, 0.8400384", \
                        "0.0120595, 0.0135431, 0.0184426, 0.0347271, 0.0882854, 0.2632320, 0.8395904", \
                        "0.0117950, 0.0132562, 0.0181474, 0.0344084, 0.0882838, 0.2628944, 0.8391264", \
                        "0.0118743, 0.0132744, 0.0180682, 0.0341231, 0.0869430, 0.2622752, 0.8389184", \
                        "0.0133391, 0.0146413, 0.0192592, 0.0350260, 0.0879734, 0.2642880, 0.8382784", \
                        "0.0186042, 0.0196465, 0.0239872, 0.0393195, 0.0915718, 0.2669328, 0.8390464");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2454140, 0.2529090, 0.2814200, 0.3466120, 0.4881110, 0.8504020, 1.9610400", \
                        "0.2494420, 0.2611640, 0.2903300, 0.3546790, 0.4956390, 0.8551290, 1.9652800", \
                        "0.2693360, 0.2808370, 0.3097870, 0.3744640, 0.5138820, 0.8743240, 1.9855100", \
                        "0.3166450, 0.3277490, 0.3564890, 0.4209460, 0.5623930, 0.9254190, 2.0236200", \
                        "0.4281730, 0.4391350, 0.4686710, 0.5361350, 0.6800910, 1.0403900, 2.1184900", \
                        "0.6065860, 0.6197840, 0.6537790, 0.7279070, 0.8864640, 1.2648400, 2.3899800", \
                        "0.8167760, 0.8345880, 0.8799660, 0.9766010, 1.1635700, 1.5700700, 2.6996400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2140260, 0.2250360, 0.2528920, 0.3194280, 0.4977340, 1.0610300, 2.9082800", \
                        "0.2212060, 0.2322470, 0.2602100, 0.3261240, 0.5040620, 1.0659800, 2.9126300", \
                        "0.2408560, 0.2518970, 0.2799230, 0.3462920, 0.5230200, 1.0827100, 2.9298800", \
                        "0.2969860, 0.3080270, 0.3360580, 0.4025260, 0.5805630, 1.1372300, 2.9858000", \
                        "0.4499550, 0.4620110, 0.4916590, 0.5595230, 0.7377490, 1.3034700, 3.1418000", \
                        "0.7216650, 0.7381550, 0.7782850, 0.8591900, 1.0435100, 1.6096200, 3.5232000", \
                        "1.1756500, 1.1972600, 1.2529300, 1.3670400, 1.5781700, 2.1435200, 4.0202000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0488175, 0.0564459, 0.0765976, 0.1255200, 0.2576140, 0.6809800, 2.1349200", \
                        "0.0487894, 0.0564463, 0.0766635, 0.1258130, 0.2570280, 0.6755620, 2.1492700", \
                        "0.0487586, 0.0563770, 0.0765548, 0.1256640, 0.2556830, 0.6797880, 2.1410100", \
                        "0.0484558, 0.0560898, 0.0763006, 0.1255870, 0.2574700, 0.6802000, 2.1503100", \
                        "0.0523069, 0.0599007, 0.0808528, 0.1320700, 0.2591480, 0.6780680, 2.1462500", \
                        "0.0710451, 0.0788841, 0.0994274, 0.1510140, 0.2872630, 0.7029630, 2.1547800", \
                        "0.1147510, 0.1242000, 0.1494120, 0.2059240, 0.3395180, 0.7465340, 2.1855600");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0474490, 0.0555609, 0.0784564, 0.1478830, 0.3867040, 1.2105800, 3.9399300", \
                        "0.0474278, 0.0555134, 0.0784515, 0.1477270, 0.3854440, 1.2112100, 3.9471000", \
                        "0.0473957, 0.0554759, 0.0782997, 0.1475400, 0.3859650, 1.2112300, 3.9445300", \
                        "0.0474120, 0.0555142, 0.0784350, 0.1474540, 0.3859090, 1.2111600, 3.9437200", \
                        "0.0546933, 0.0625536, 0.0843571, 0.1508700, 0.3863540, 1.2097600, 3.9418400", \
                        "0.0812231, 0.0918330, 0.1163890, 0.1757790, 0.3972970, 1.2121300, 3.9421900", \
                        "0.1245290, 0.1393170, 0.1749330, 0.2439980, 0.4331000, 1.2212400, 3.9473000");
                }
                sdf_cond : "A && !C";
                when : "A&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0166301, 0.0150418, 0.0102256, -0.0055453, -0.0580679, -0.2325891, -0.8086560", \
                        "0.0165397, 0.0150356, 0.0101971, -0.0054969, -0.0580927, -0.2327590, -0.8088387", \
                        "0.0164842, 0.0149533, 0.0101093, -0.0056119, -0.0580445, -0.2328318, -0.8084718", \
                        "0.0163706, 0.0148417, 0.0099904, -0.0057604, -0.0582473, -0.2328312, -0.8088546", \
                        "0.0166659, 0.0150703, 0.0101013, -0.0058057, -0.0582938, -0.2324013, -0.8089312", \
                        "0.0187986, 0.0170197, 0.0116722, -0.0046855, -0.0574722, -0.2317760, -0.8075405", \
                        "0.0249837, 0.0229479, 0.0170045, -0.0002450, -0.0536556, -0.2282246, -0.8040771");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0112020, 0.0126822, 0.0176602, 0.0341030, 0.0876454, 0.2624448, 0.8383904", \
                        "0.0111885, 0.0126731, 0.0176117, 0.0339913, 0.0875414, 0.2628688, 0.8384544", \
                        "0.0111107, 0.0125925, 0.0175315, 0.0338747, 0.0875686, 0.2627456, 0.8382624", \
                        "0.0109607, 0.0124382, 0.0173592, 0.0336596, 0.0873910, 0.2617040, 0.8373184", \
                        "0.0112922, 0.0127125, 0.0175080, 0.0335383, 0.0864998, 0.2614992, 0.8381024", \
                        "0.0130314, 0.0143375, 0.0189226, 0.0346727, 0.0875958, 0.2623536, 0.8346624", \
                        "0.0189459, 0.0200042, 0.0241568, 0.0393611, 0.0915910, 0.2666368, 0.8293184");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2512310, 0.2615940, 0.2878790, 0.3468400, 0.4781050, 0.8300390, 1.9401600", \
                        "0.2573150, 0.2677080, 0.2940950, 0.3525710, 0.4835860, 0.8331100, 1.9402000", \
                        "0.2740720, 0.2844690, 0.3109180, 0.3697470, 0.4994080, 0.8495050, 1.9580400", \
                        "0.3236640, 0.3340550, 0.3604850, 0.4193970, 0.5501600, 0.8951400, 2.0004500", \
                        "0.4626150, 0.4734470, 0.5007970, 0.5610080, 0.6931130, 1.0419800, 2.1239300", \
                        "0.6792840, 0.6934020, 0.7284470, 0.8014960, 0.9479750, 1.3084100, 2.4098300", \
                        "0.9195820, 0.9381840, 0.9850370, 1.0836600, 1.2662800, 1.6483300, 2.7838500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1725950, 0.1847140, 0.2155370, 0.2857420, 0.4662450, 1.0281100, 2.8735700", \
                        "0.1798790, 0.1920330, 0.2229120, 0.2927400, 0.4723350, 1.0346200, 2.8797000", \
                        "0.1998410, 0.2120080, 0.2429550, 0.3131260, 0.4920970, 1.0519300, 2.8970200", \
                        "0.2571550, 0.2693070, 0.3002310, 0.3704400, 0.5501620, 1.1032200, 2.9488000", \
                        "0.3972960, 0.4112900, 0.4461670, 0.5200560, 0.7014170, 1.2644300, 3.1132400", \
                        "0.6326680, 0.6512130, 0.6995660, 0.7942600, 0.9871140, 1.5494700, 3.4439200", \
                        "1.0240500, 1.0478400, 1.1127400, 1.2517200, 1.4901700, 2.0608900, 3.9313700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0461920, 0.0529133, 0.0709032, 0.1166030, 0.2457800, 0.6729420, 2.1496300", \
                        "0.0461761, 0.0528894, 0.0708990, 0.1165030, 0.2458590, 0.6713890, 2.1437300", \
                        "0.0461866, 0.0529201, 0.0708152, 0.1164420, 0.2455260, 0.6706650, 2.1512300", \
                        "0.0461983, 0.0529087, 0.0709346, 0.1169340, 0.2456620, 0.6709180, 2.1406500", \
                        "0.0515043, 0.0580344, 0.0756764, 0.1205290, 0.2470940, 0.6705950, 2.1456100", \
                        "0.0801267, 0.0874367, 0.1063660, 0.1501640, 0.2700790, 0.6876960, 2.1525400", \
                        "0.1291870, 0.1383000, 0.1626820, 0.2156260, 0.3329600, 0.7236130, 2.1656400");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0490620, 0.0587634, 0.0836605, 0.1524940, 0.3866780, 1.2084600, 3.9409200", \
                        "0.0490913, 0.0587806, 0.0835953, 0.1524610, 0.3880110, 1.2053300, 3.9308800", \
                        "0.0490812, 0.0587502, 0.0836357, 0.1522760, 0.3880200, 1.2048200, 3.9321400", \
                        "0.0491100, 0.0588051, 0.0837119, 0.1523320, 0.3875600, 1.2063400, 3.9326400", \
                        "0.0611858, 0.0713703, 0.0956960, 0.1601560, 0.3896750, 1.2096600, 3.9328600", \
                        "0.0898417, 0.1043640, 0.1366830, 0.1973050, 0.4063110, 1.2110000, 3.9447100", \
                        "0.1386520, 0.1577500, 0.2070640, 0.2904400, 0.4663860, 1.2226400, 3.9448500");
                }
                sdf_cond : "!A && B";
                when : "!A&B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0163394, 0.0147383, 0.0098226, -0.0058533, -0.0584122, -0.2330552, -0.8091200", \
                        "0.0162315, 0.0147255, 0.0098888, -0.0058305, -0.0584284, -0.2329586, -0.8091026", \
                        "0.0161768, 0.0146500, 0.0097923, -0.0059476, -0.0584034, -0.2331726, -0.8093733", \
                        "0.0160768, 0.0145394, 0.0096653, -0.0061161, -0.0586527, -0.2331834, -0.8093718", \
                        "0.0165130, 0.0148917, 0.0098613, -0.0061039, -0.0586316, -0.2327142, -0.8093690", \
                        "0.0190170, 0.0171961, 0.0117235, -0.0047884, -0.0576673, -0.2319765, -0.8078368", \
                        "0.0258454, 0.0237631, 0.0176581, 0.0001062, -0.0535959, -0.2283264, -0.8044712");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0124428, 0.0138532, 0.0187951, 0.0351846, 0.0886438, 0.2633264, 0.8396864", \
                        "0.0123782, 0.0138567, 0.0187701, 0.0350924, 0.0884678, 0.2634784, 0.8399584", \
                        "0.0123323, 0.0138079, 0.0187122, 0.0349964, 0.0886326, 0.2633056, 0.8397184", \
                        "0.0121955, 0.0136678, 0.0185683, 0.0348196, 0.0886678, 0.2630640, 0.8390784", \
                        "0.0124784, 0.0138890, 0.0186848, 0.0347156, 0.0875558, 0.2627968, 0.8395584", \
                        "0.0140926, 0.0154042, 0.0200133, 0.0357604, 0.0886854, 0.2639488, 0.8377024", \
                        "0.0196613, 0.0207452, 0.0249901, 0.0402590, 0.0925366, 0.2677232, 0.8366624");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2331060, 0.2438570, 0.2731180, 0.3384340, 0.4799110, 0.8392960, 1.9491300", \
                        "0.2382920, 0.2498630, 0.2794470, 0.3442190, 0.4850900, 0.8434570, 1.9509400", \
                        "0.2549740, 0.2665210, 0.2960210, 0.3611890, 0.5008010, 0.8584120, 1.9681400", \
                        "0.3047800, 0.3163150, 0.3458300, 0.4109910, 0.5517950, 0.9052480, 2.0081000", \
                        "0.4397370, 0.4518650, 0.4830190, 0.5507030, 0.6932870, 1.0516400, 2.1391800", \
                        "0.6416480, 0.6578270, 0.6988830, 0.7833050, 0.9452890, 1.3181600, 2.4375600", \
                        "0.8664330, 0.8874040, 0.9423680, 1.0563800, 1.2644300, 1.6696500, 2.8033500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1922280, 0.2030780, 0.2307140, 0.2968880, 0.4748070, 1.0363100, 2.8827200", \
                        "0.1996340, 0.2105160, 0.2382250, 0.3040080, 0.4809060, 1.0431100, 2.8873900", \
                        "0.2198450, 0.2307430, 0.2585220, 0.3246070, 0.5007930, 1.0603800, 2.9044700", \
                        "0.2772410, 0.2881390, 0.3159280, 0.3821210, 0.5593590, 1.1132200, 2.9568500", \
                        "0.4268410, 0.4390000, 0.4688500, 0.5369040, 0.7149040, 1.2806600, 3.1171900", \
                        "0.6850240, 0.7017300, 0.7425590, 0.8246040, 1.0091300, 1.5725900, 3.4836300", \
                        "1.1115400, 1.1336800, 1.1907500, 1.3085700, 1.5242100, 2.0898200, 3.9662900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0502506, 0.0577008, 0.0780295, 0.1268950, 0.2579940, 0.6809050, 2.1403000", \
                        "0.0498857, 0.0577245, 0.0781187, 0.1268860, 0.2578220, 0.6774030, 2.1504700", \
                        "0.0499581, 0.0578150, 0.0781021, 0.1268100, 0.2575660, 0.6784690, 2.1464700", \
                        "0.0500693, 0.0578986, 0.0783765, 0.1272260, 0.2579630, 0.6787760, 2.1453200", \
                        "0.0582901, 0.0659421, 0.0858777, 0.1330920, 0.2602150, 0.6779480, 2.1442800", \
                        "0.0932031, 0.1022240, 0.1244050, 0.1712990, 0.2917330, 0.6994430, 2.1536100", \
                        "0.1535970, 0.1639380, 0.1916270, 0.2480920, 0.3679910, 0.7468200, 2.1698000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0464489, 0.0545706, 0.0776158, 0.1469270, 0.3853200, 1.2090100, 3.9365100", \
                        "0.0464385, 0.0545734, 0.0775305, 0.1471000, 0.3858560, 1.2085100, 3.9410800", \
                        "0.0464339, 0.0545707, 0.0775807, 0.1467860, 0.3855080, 1.2091600, 3.9422100", \
                        "0.0464551, 0.0546124, 0.0776392, 0.1469660, 0.3858000, 1.2096300, 3.9442500", \
                        "0.0554820, 0.0633816, 0.0849460, 0.1516900, 0.3868840, 1.2097800, 3.9409500", \
                        "0.0828100, 0.0933499, 0.1184540, 0.1779430, 0.3978680, 1.2113700, 3.9437900", \
                        "0.1284890, 0.1437910, 0.1808820, 0.2521190, 0.4380610, 1.2191700, 3.9457500");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
