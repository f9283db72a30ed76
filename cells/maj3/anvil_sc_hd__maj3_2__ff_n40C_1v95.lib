/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 6f037429fd83db28 */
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
    cell ("anvil_sc_hd__maj3_2") {
        area : 12.5120;
        leakage_power () {
            value : 0.2423187;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.2508753;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.2480576;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0896173;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.2423187;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0692431;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0512770;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0296240;
            when : "A&B&C";
        }
        cell_leakage_power : 0.1529165;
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
            capacitance : 0.0041714;
            direction : "input";
            fall_capacitance : 0.0041731;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041697;
        }
        pin ("B") {
            capacitance : 0.0037244;
            direction : "input";
            fall_capacitance : 0.0037280;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037208;
        }
        pin ("C") {
            capacitance : 0.0018094;
            direction : "input";
            fall_capacitance : 0.0018159;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018029;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            max_capacitance : 0.4046730;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0346201, 0.0319361, 0.0250331, 0.0064949, -0.0478345, -0.2175804, -0.7346880", \
                        "0.0342178, 0.0317824, 0.0249036, 0.0063863, -0.0486028, -0.2172695, -0.7356181", \
                        "0.0340343, 0.0315432, 0.0246509, 0.0060969, -0.0487547, -0.2179934, -0.7347486", \
                        "0.0337980, 0.0312821, 0.0243916, 0.0058239, -0.0490919, -0.2181346, -0.7352683", \
                        "0.0341654, 0.0315929, 0.0245755, 0.0058147, -0.0492287, -0.2181492, -0.7343721", \
                        "0.0367097, 0.0339976, 0.0265719, 0.0070777, -0.0482807, -0.2169355, -0.7324894", \
                        "0.0435556, 0.0406748, 0.0326668, 0.0118461, -0.0444158, -0.2134409, -0.7313753");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0147869, 0.0166916, 0.0226561, 0.0412519, 0.0970057, 0.2678891, 0.7853076", \
                        "0.0146017, 0.0165342, 0.0224956, 0.0409469, 0.0975296, 0.2682927, 0.7852588", \
                        "0.0144416, 0.0163640, 0.0223211, 0.0407905, 0.0972461, 0.2674581, 0.7851145", \
                        "0.0143525, 0.0162549, 0.0221750, 0.0404803, 0.0963719, 0.2658630, 0.7843891", \
                        "0.0147835, 0.0166292, 0.0224266, 0.0405230, 0.0963214, 0.2639111, 0.7846348", \
                        "0.0166991, 0.0184269, 0.0240195, 0.0417581, 0.0971250, 0.2656017, 0.7727028", \
                        "0.0227352, 0.0242480, 0.0294861, 0.0467255, 0.1013243, 0.2705060, 0.7880337");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1519880, 0.1565010, 0.1680080, 0.1927450, 0.2438020, 0.3590750, 0.6775970", \
                        "0.1553820, 0.1601720, 0.1717350, 0.1967770, 0.2478970, 0.3633940, 0.6818160", \
                        "0.1634810, 0.1682410, 0.1798030, 0.2048880, 0.2559890, 0.3686540, 0.6901520", \
                        "0.1826950, 0.1874310, 0.1989980, 0.2240600, 0.2752530, 0.3919290, 0.7126830", \
                        "0.2274640, 0.2323240, 0.2441620, 0.2694690, 0.3208900, 0.4356030, 0.7534950", \
                        "0.3077580, 0.3130870, 0.3260610, 0.3538050, 0.4092210, 0.5283060, 0.8461560", \
                        "0.4469240, 0.4530190, 0.4679430, 0.4998030, 0.5619860, 0.6880150, 1.0053600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0848157, 0.0894723, 0.1010880, 0.1291260, 0.2049720, 0.4297790, 1.1129100", \
                        "0.0886216, 0.0932812, 0.1049230, 0.1331720, 0.2089250, 0.4344760, 1.1182000", \
                        "0.0964490, 0.1011120, 0.1127610, 0.1410540, 0.2167670, 0.4412380, 1.1257700", \
                        "0.1133360, 0.1180060, 0.1296490, 0.1578530, 0.2332580, 0.4583540, 1.1410600", \
                        "0.1403760, 0.1455100, 0.1580300, 0.1871950, 0.2632130, 0.4888990, 1.1621300", \
                        "0.1687640, 0.1748030, 0.1896040, 0.2215880, 0.2985000, 0.5241480, 1.1994200", \
                        "0.1795820, 0.1864730, 0.2042990, 0.2432120, 0.3247920, 0.5497090, 1.2376000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0266990, 0.0295862, 0.0370346, 0.0551125, 0.0988137, 0.2221450, 0.6203010", \
                        "0.0267003, 0.0295862, 0.0370368, 0.0551380, 0.0988467, 0.2241430, 0.6176820", \
                        "0.0267040, 0.0295890, 0.0370279, 0.0551079, 0.0988985, 0.2244440, 0.6236560", \
                        "0.0267069, 0.0295886, 0.0370594, 0.0551770, 0.0987492, 0.2224240, 0.6248670", \
                        "0.0286244, 0.0314207, 0.0386489, 0.0562626, 0.0997548, 0.2241350, 0.6240190", \
                        "0.0347290, 0.0376663, 0.0453170, 0.0636173, 0.1073020, 0.2304880, 0.6258150", \
                        "0.0468247, 0.0498380, 0.0580126, 0.0772003, 0.1214720, 0.2393630, 0.6254770");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0203310, 0.0243809, 0.0354365, 0.0676932, 0.1712960, 0.4995850, 1.5048800", \
                        "0.0203410, 0.0243704, 0.0354095, 0.0677600, 0.1712650, 0.4988550, 1.5030700", \
                        "0.0203320, 0.0243510, 0.0354759, 0.0677222, 0.1712650, 0.4994140, 1.5049700", \
                        "0.0206798, 0.0246703, 0.0356482, 0.0678937, 0.1714950, 0.4995900, 1.5023800", \
                        "0.0236982, 0.0279010, 0.0388801, 0.0704440, 0.1724390, 0.4996840, 1.5034300", \
                        "0.0303693, 0.0352713, 0.0471254, 0.0768589, 0.1753800, 0.5004820, 1.5056600", \
                        "0.0410857, 0.0468107, 0.0614943, 0.0929584, 0.1834410, 0.5021690, 1.5058900");
                }
                sdf_cond : "!B && C";
                when : "!B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0329780, 0.0303463, 0.0234782, 0.0050759, -0.0497496, -0.2190095, -0.7382863", \
                        "0.0326904, 0.0302690, 0.0234328, 0.0049823, -0.0497160, -0.2191195, -0.7373472", \
                        "0.0325644, 0.0300805, 0.0232381, 0.0048212, -0.0502090, -0.2193194, -0.7363771", \
                        "0.0323694, 0.0298798, 0.0230348, 0.0045486, -0.0503069, -0.2195551, -0.7367517", \
                        "0.0327272, 0.0301840, 0.0231956, 0.0045045, -0.0505321, -0.2195040, -0.7359188", \
                        "0.0351920, 0.0325088, 0.0251043, 0.0056254, -0.0497617, -0.2184296, -0.7341984", \
                        "0.0420599, 0.0391784, 0.0311848, 0.0103613, -0.0459013, -0.2150331, -0.7330048");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0163213, 0.0181285, 0.0240895, 0.0426346, 0.0993018, 0.2692794, 0.7869163", \
                        "0.0159753, 0.0179002, 0.0238442, 0.0422333, 0.0988539, 0.2696441, 0.7867116", \
                        "0.0157715, 0.0176865, 0.0236385, 0.0420559, 0.0985415, 0.2687256, 0.7864600", \
                        "0.0156659, 0.0175591, 0.0234659, 0.0417581, 0.0976747, 0.2672651, 0.7860447", \
                        "0.0161106, 0.0179464, 0.0237383, 0.0418230, 0.0976332, 0.2650889, 0.7859218", \
                        "0.0180978, 0.0198137, 0.0254046, 0.0431334, 0.0985101, 0.2669862, 0.7740775", \
                        "0.0241796, 0.0256988, 0.0309512, 0.0481949, 0.1027940, 0.2719529, 0.7895742");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1468520, 0.1510510, 0.1624040, 0.1871750, 0.2385500, 0.3536620, 0.6712110", \
                        "0.1504810, 0.1552230, 0.1666510, 0.1914710, 0.2420070, 0.3582350, 0.6770540", \
                        "0.1595000, 0.1641870, 0.1756320, 0.2005310, 0.2514760, 0.3641700, 0.6854620", \
                        "0.1795000, 0.1841490, 0.1955890, 0.2204570, 0.2716590, 0.3887530, 0.7083150", \
                        "0.2241160, 0.2288780, 0.2406230, 0.2658170, 0.3172270, 0.4322730, 0.7490990", \
                        "0.3023160, 0.3075800, 0.3204660, 0.3482080, 0.4038240, 0.5233260, 0.8413040", \
                        "0.4377780, 0.4438270, 0.4587120, 0.4906840, 0.5537260, 0.6805040, 0.9987840");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0849126, 0.0896097, 0.1013090, 0.1293540, 0.2054570, 0.4304420, 1.1138800", \
                        "0.0882981, 0.0930043, 0.1047260, 0.1331150, 0.2090720, 0.4348570, 1.1187300", \
                        "0.0957875, 0.1004930, 0.1122190, 0.1405940, 0.2163940, 0.4418710, 1.1254000", \
                        "0.1124920, 0.1172070, 0.1289220, 0.1572070, 0.2327250, 0.4569700, 1.1394100", \
                        "0.1398470, 0.1449740, 0.1574770, 0.1866120, 0.2626810, 0.4883980, 1.1612600", \
                        "0.1696010, 0.1755850, 0.1901940, 0.2217900, 0.2985350, 0.5243550, 1.1991800", \
                        "0.1830330, 0.1898420, 0.2073890, 0.2454160, 0.3260760, 0.5510430, 1.2393600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0259472, 0.0288434, 0.0363477, 0.0545256, 0.0982722, 0.2226560, 0.6178570", \
                        "0.0259424, 0.0288429, 0.0363629, 0.0545684, 0.0984730, 0.2243430, 0.6180680", \
                        "0.0259474, 0.0288466, 0.0363561, 0.0545237, 0.0984694, 0.2244050, 0.6242630", \
                        "0.0259454, 0.0288565, 0.0363801, 0.0545578, 0.0984108, 0.2229220, 0.6250220", \
                        "0.0279496, 0.0308089, 0.0381136, 0.0558376, 0.0993509, 0.2236190, 0.6242680", \
                        "0.0342703, 0.0372451, 0.0449821, 0.0636412, 0.1074190, 0.2305590, 0.6254090", \
                        "0.0465774, 0.0496448, 0.0578694, 0.0777305, 0.1227490, 0.2410990, 0.6254100");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0206824, 0.0247219, 0.0357403, 0.0679725, 0.1715480, 0.4998090, 1.5050400", \
                        "0.0206814, 0.0247011, 0.0357350, 0.0680481, 0.1715440, 0.4990910, 1.5035300", \
                        "0.0206792, 0.0247198, 0.0357798, 0.0679593, 0.1715090, 0.4996330, 1.5049300", \
                        "0.0210063, 0.0249852, 0.0359796, 0.0681895, 0.1717700, 0.4997700, 1.5024900", \
                        "0.0237926, 0.0279832, 0.0388917, 0.0704884, 0.1725890, 0.4998880, 1.5036200", \
                        "0.0302441, 0.0350500, 0.0466357, 0.0762734, 0.1752770, 0.5006430, 1.5057700", \
                        "0.0405610, 0.0461546, 0.0602801, 0.0911323, 0.1823290, 0.5021750, 1.5060200");
                }
                sdf_cond : "B && !C";
                when : "B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0330975, 0.0304621, 0.0235605, 0.0050878, -0.0502507, -0.2190737, -0.7378530", \
                        "0.0327171, 0.0302673, 0.0233797, 0.0048867, -0.0501195, -0.2188344, -0.7373761", \
                        "0.0324312, 0.0299245, 0.0230233, 0.0045386, -0.0504686, -0.2198240, -0.7365688", \
                        "0.0321968, 0.0296866, 0.0227889, 0.0042247, -0.0506571, -0.2199096, -0.7366483", \
                        "0.0328842, 0.0303158, 0.0232888, 0.0045047, -0.0506031, -0.2196183, -0.7351162", \
                        "0.0374187, 0.0346103, 0.0269127, 0.0069262, -0.0487278, -0.2174946, -0.7324274", \
                        "0.0471032, 0.0441057, 0.0357447, 0.0139437, -0.0430669, -0.2124271, -0.7298081");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0137526, 0.0157061, 0.0216926, 0.0403557, 0.0968877, 0.2673567, 0.7841337", \
                        "0.0136883, 0.0156221, 0.0216048, 0.0401061, 0.0968961, 0.2672787, 0.7841668", \
                        "0.0135122, 0.0154417, 0.0214330, 0.0399935, 0.0964591, 0.2661965, 0.7839991", \
                        "0.0133648, 0.0152786, 0.0212205, 0.0395860, 0.0953757, 0.2640612, 0.7835838", \
                        "0.0137930, 0.0156478, 0.0214525, 0.0395809, 0.0954737, 0.2633495, 0.7834765", \
                        "0.0158664, 0.0175983, 0.0231945, 0.0409469, 0.0963770, 0.2653326, 0.7706592", \
                        "0.0228671, 0.0243453, 0.0295534, 0.0467756, 0.1014004, 0.2706542, 0.7874077");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1456320, 0.1503950, 0.1619440, 0.1871030, 0.2382270, 0.3530420, 0.6704600", \
                        "0.1483460, 0.1531030, 0.1646680, 0.1897200, 0.2405810, 0.3561170, 0.6745200", \
                        "0.1560470, 0.1607980, 0.1723530, 0.1974060, 0.2479890, 0.3607760, 0.6820120", \
                        "0.1777910, 0.1825400, 0.1940870, 0.2191110, 0.2701270, 0.3846350, 0.7023720", \
                        "0.2336520, 0.2384800, 0.2500950, 0.2751830, 0.3263140, 0.4402790, 0.7559790", \
                        "0.3280000, 0.3336960, 0.3474870, 0.3765290, 0.4326250, 0.5518400, 0.8693770", \
                        "0.4730180, 0.4796450, 0.4960120, 0.5309290, 0.5974230, 0.7243300, 1.0457400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0761163, 0.0810078, 0.0931604, 0.1220970, 0.1982790, 0.4236560, 1.1072600", \
                        "0.0800690, 0.0849650, 0.0971524, 0.1262970, 0.2026790, 0.4276420, 1.1112400", \
                        "0.0878386, 0.0927322, 0.1049220, 0.1341070, 0.2105450, 0.4347640, 1.1200600", \
                        "0.1037090, 0.1087400, 0.1210610, 0.1502360, 0.2262850, 0.4499380, 1.1314600", \
                        "0.1273440, 0.1325780, 0.1456250, 0.1760980, 0.2534320, 0.4779110, 1.1549800", \
                        "0.1499720, 0.1561190, 0.1712890, 0.2044590, 0.2831300, 0.5096960, 1.1900300", \
                        "0.1500800, 0.1571340, 0.1754760, 0.2160230, 0.3009960, 0.5278630, 1.2155700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0266971, 0.0295847, 0.0370446, 0.0550681, 0.0985520, 0.2227570, 0.6178530", \
                        "0.0266973, 0.0295801, 0.0370417, 0.0551400, 0.0986335, 0.2244710, 0.6183920", \
                        "0.0267000, 0.0295849, 0.0370413, 0.0551367, 0.0986074, 0.2243510, 0.6213920", \
                        "0.0267078, 0.0295886, 0.0370406, 0.0550346, 0.0985454, 0.2234960, 0.6254510", \
                        "0.0284227, 0.0311460, 0.0383367, 0.0560441, 0.0995063, 0.2246480, 0.6237240", \
                        "0.0402117, 0.0430819, 0.0505694, 0.0680099, 0.1093710, 0.2298430, 0.6268640", \
                        "0.0569254, 0.0599571, 0.0684073, 0.0880578, 0.1304550, 0.2448390, 0.6285700");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0212268, 0.0254085, 0.0367162, 0.0689681, 0.1719670, 0.4986520, 1.5022100", \
                        "0.0212189, 0.0254054, 0.0366904, 0.0690107, 0.1719090, 0.4991170, 1.5044900", \
                        "0.0211473, 0.0253580, 0.0366418, 0.0689451, 0.1718990, 0.4993730, 1.5023400", \
                        "0.0217511, 0.0260287, 0.0372743, 0.0693729, 0.1720530, 0.4991000, 1.5046300", \
                        "0.0240124, 0.0285146, 0.0403552, 0.0726759, 0.1739770, 0.4991990, 1.5036400", \
                        "0.0310866, 0.0361459, 0.0484345, 0.0794661, 0.1774220, 0.5003350, 1.5060000", \
                        "0.0429983, 0.0487919, 0.0640668, 0.0971207, 0.1888170, 0.5043850, 1.5065900");
                }
                sdf_cond : "!A && C";
                when : "!A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0300483, 0.0274638, 0.0206538, 0.0019791, -0.0525818, -0.2221112, -0.7404068", \
                        "0.0297627, 0.0273784, 0.0205616, 0.0020811, -0.0527809, -0.2221765, -0.7396071", \
                        "0.0296359, 0.0271771, 0.0203640, 0.0018870, -0.0531389, -0.2224279, -0.7395100", \
                        "0.0294319, 0.0269689, 0.0201661, 0.0016386, -0.0532654, -0.2226373, -0.7397652", \
                        "0.0298354, 0.0273208, 0.0203605, 0.0016183, -0.0535006, -0.2223485, -0.7386291", \
                        "0.0321703, 0.0295154, 0.0221538, 0.0027337, -0.0526859, -0.2214386, -0.7374198", \
                        "0.0390721, 0.0362029, 0.0282233, 0.0074276, -0.0488354, -0.2180084, -0.7354423");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0180073, 0.0198178, 0.0257529, 0.0442960, 0.1008743, 0.2709915, 0.7884607", \
                        "0.0177704, 0.0197014, 0.0256474, 0.0440616, 0.1006286, 0.2712333, 0.7883632", \
                        "0.0176115, 0.0195220, 0.0254678, 0.0438690, 0.1004753, 0.2705099, 0.7881585", \
                        "0.0175338, 0.0194253, 0.0253204, 0.0435870, 0.0995767, 0.2693477, 0.7879440", \
                        "0.0182674, 0.0200702, 0.0257967, 0.0437600, 0.0994673, 0.2667269, 0.7878465", \
                        "0.0206883, 0.0223439, 0.0278347, 0.0454056, 0.1005155, 0.2696343, 0.7778488", \
                        "0.0277645, 0.0291683, 0.0342404, 0.0512591, 0.1055365, 0.2750436, 0.7937452");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1232320, 0.1270670, 0.1386410, 0.1647870, 0.2198000, 0.3402640, 0.6605550", \
                        "0.1270440, 0.1317880, 0.1434160, 0.1695770, 0.2236430, 0.3433370, 0.6631970", \
                        "0.1369070, 0.1415450, 0.1531780, 0.1793510, 0.2336180, 0.3506370, 0.6726330", \
                        "0.1580660, 0.1626830, 0.1742730, 0.2003340, 0.2547320, 0.3760900, 0.6988080", \
                        "0.2027130, 0.2073360, 0.2189940, 0.2453830, 0.3003320, 0.4204350, 0.7419530", \
                        "0.2785590, 0.2836530, 0.2962420, 0.3237360, 0.3808380, 0.5061500, 0.8331200", \
                        "0.4065490, 0.4124260, 0.4270090, 0.4587510, 0.5221180, 0.6533120, 0.9810380");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0833453, 0.0880447, 0.0997376, 0.1279810, 0.2038320, 0.4289860, 1.1125700", \
                        "0.0873326, 0.0920362, 0.1037460, 0.1320370, 0.2076400, 0.4337110, 1.1175000", \
                        "0.0963367, 0.1010440, 0.1127620, 0.1411070, 0.2167120, 0.4424180, 1.1247200", \
                        "0.1176700, 0.1223520, 0.1340090, 0.1622090, 0.2376030, 0.4609000, 1.1409000", \
                        "0.1514490, 0.1567760, 0.1695250, 0.1986210, 0.2744910, 0.5011630, 1.1795000", \
                        "0.1849360, 0.1911620, 0.2065280, 0.2389390, 0.3154110, 0.5405070, 1.2180600", \
                        "0.2038600, 0.2108490, 0.2290480, 0.2689440, 0.3501170, 0.5740200, 1.2643800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0251891, 0.0283579, 0.0368025, 0.0571428, 0.1037220, 0.2296500, 0.6184260", \
                        "0.0251743, 0.0283520, 0.0367974, 0.0571447, 0.1039580, 0.2298270, 0.6220500", \
                        "0.0251538, 0.0283263, 0.0367744, 0.0571131, 0.1039140, 0.2292300, 0.6272880", \
                        "0.0250326, 0.0281988, 0.0366130, 0.0570112, 0.1037840, 0.2296440, 0.6275600", \
                        "0.0266465, 0.0297346, 0.0380230, 0.0585558, 0.1048690, 0.2284580, 0.6269870", \
                        "0.0332672, 0.0361970, 0.0440049, 0.0634940, 0.1117160, 0.2366310, 0.6280970", \
                        "0.0458892, 0.0488823, 0.0572574, 0.0776325, 0.1249070, 0.2504300, 0.6309530");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0206657, 0.0247243, 0.0357777, 0.0680829, 0.1716600, 0.4997270, 1.5046700", \
                        "0.0206777, 0.0247248, 0.0357833, 0.0681085, 0.1714530, 0.4994030, 1.5042600", \
                        "0.0206765, 0.0246947, 0.0357932, 0.0680101, 0.1715290, 0.4996110, 1.5046100", \
                        "0.0207981, 0.0248376, 0.0358583, 0.0682045, 0.1714860, 0.4997470, 1.5050600", \
                        "0.0255637, 0.0296488, 0.0402481, 0.0709456, 0.1728370, 0.4998190, 1.5020900", \
                        "0.0332725, 0.0382247, 0.0500628, 0.0786316, 0.1757220, 0.5007720, 1.5044700", \
                        "0.0453843, 0.0508322, 0.0654935, 0.0964735, 0.1842180, 0.5011360, 1.5058400");
                }
                sdf_cond : "A && !C";
                when : "A&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0272842, 0.0247552, 0.0179070, -0.0005583, -0.0550197, -0.2246062, -0.7430535", \
                        "0.0271001, 0.0246170, 0.0177824, -0.0006996, -0.0555384, -0.2245705, -0.7422739", \
                        "0.0269145, 0.0244368, 0.0175956, -0.0008603, -0.0558954, -0.2249572, -0.7422355", \
                        "0.0268548, 0.0243683, 0.0175163, -0.0009941, -0.0559030, -0.2252840, -0.7420736", \
                        "0.0277791, 0.0252223, 0.0182054, -0.0005756, -0.0556577, -0.2247456, -0.7402958", \
                        "0.0323829, 0.0295867, 0.0218774, 0.0018599, -0.0537837, -0.2225599, -0.7378000", \
                        "0.0419806, 0.0389717, 0.0306045, 0.0087815, -0.0482978, -0.2176252, -0.7352640");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0167354, 0.0186693, 0.0246324, 0.0432122, 0.0989832, 0.2697299, 0.7867428", \
                        "0.0167134, 0.0186365, 0.0246100, 0.0430769, 0.0996608, 0.2703149, 0.7867389", \
                        "0.0166216, 0.0185425, 0.0245136, 0.0429852, 0.0995268, 0.2697026, 0.7865146", \
                        "0.0168584, 0.0187367, 0.0246014, 0.0428187, 0.0985883, 0.2672241, 0.7863879", \
                        "0.0180021, 0.0197740, 0.0254381, 0.0433339, 0.0989024, 0.2661965, 0.7865049", \
                        "0.0211626, 0.0227592, 0.0281256, 0.0455546, 0.1005223, 0.2694257, 0.7755751", \
                        "0.0299397, 0.0312281, 0.0360705, 0.0528281, 0.1068034, 0.2756111, 0.7931368");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1287130, 0.1333990, 0.1447990, 0.1695390, 0.2202020, 0.3360220, 0.6534840", \
                        "0.1321550, 0.1368400, 0.1482560, 0.1730670, 0.2236240, 0.3385680, 0.6565770", \
                        "0.1409590, 0.1456380, 0.1570580, 0.1818950, 0.2324950, 0.3458730, 0.6633910", \
                        "0.1639180, 0.1685990, 0.1800140, 0.2048490, 0.2557360, 0.3700830, 0.6870000", \
                        "0.2197110, 0.2245110, 0.2361380, 0.2611770, 0.3122220, 0.4267530, 0.7430560", \
                        "0.3097740, 0.3154270, 0.3291900, 0.3582930, 0.4145660, 0.5339410, 0.8502390", \
                        "0.4474160, 0.4539720, 0.4702390, 0.5051150, 0.5720060, 0.6996040, 1.0208000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0711493, 0.0761011, 0.0883381, 0.1173930, 0.1935350, 0.4192440, 1.1029300", \
                        "0.0751237, 0.0800802, 0.0923333, 0.1214710, 0.1974100, 0.4222740, 1.1053500", \
                        "0.0842752, 0.0892342, 0.1014970, 0.1306660, 0.2067660, 0.4321550, 1.1145400", \
                        "0.1051260, 0.1101270, 0.1224010, 0.1514540, 0.2271700, 0.4490200, 1.1293100", \
                        "0.1337300, 0.1395020, 0.1533560, 0.1838910, 0.2604700, 0.4866150, 1.1582600", \
                        "0.1605890, 0.1671350, 0.1837280, 0.2188840, 0.2970500, 0.5218160, 1.1984000", \
                        "0.1691290, 0.1764070, 0.1957410, 0.2395550, 0.3263740, 0.5512580, 1.2401200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0259456, 0.0288482, 0.0363509, 0.0545685, 0.0983495, 0.2243220, 0.6168890", \
                        "0.0259470, 0.0288431, 0.0363519, 0.0544681, 0.0984822, 0.2234290, 0.6210210", \
                        "0.0259465, 0.0288476, 0.0363724, 0.0546316, 0.0984892, 0.2226830, 0.6252110", \
                        "0.0259515, 0.0288503, 0.0363741, 0.0545303, 0.0984099, 0.2242320, 0.6252680", \
                        "0.0283550, 0.0311068, 0.0382847, 0.0560238, 0.0989348, 0.2226100, 0.6248190", \
                        "0.0401969, 0.0430848, 0.0506755, 0.0683239, 0.1096810, 0.2315230, 0.6264430", \
                        "0.0568906, 0.0599391, 0.0684614, 0.0884623, 0.1316330, 0.2445900, 0.6271620");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0217982, 0.0258892, 0.0370080, 0.0691429, 0.1719270, 0.4987140, 1.5036900", \
                        "0.0217971, 0.0258922, 0.0369879, 0.0691326, 0.1719910, 0.4994240, 1.5046700", \
                        "0.0218005, 0.0259038, 0.0370160, 0.0692441, 0.1720060, 0.4990620, 1.5032900", \
                        "0.0228563, 0.0268658, 0.0377217, 0.0695505, 0.1721500, 0.4990380, 1.5048000", \
                        "0.0288058, 0.0330897, 0.0437937, 0.0738498, 0.1735890, 0.4995410, 1.5031100", \
                        "0.0376999, 0.0427927, 0.0554096, 0.0841608, 0.1781430, 0.5004240, 1.5054600", \
                        "0.0522330, 0.0577529, 0.0733094, 0.1072320, 0.1929590, 0.5037170, 1.5056200");
                }
                sdf_cond : "!A && B";
                when : "!A&B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0267125, 0.0241821, 0.0173211, -0.0012281, -0.0558357, -0.2251298, -0.7430742", \
                        "0.0264882, 0.0240191, 0.0171853, -0.0013291, -0.0564086, -0.2256124, -0.7426918", \
                        "0.0263069, 0.0238387, 0.0170081, -0.0015541, -0.0565485, -0.2255781, -0.7432766", \
                        "0.0262839, 0.0238124, 0.0169560, -0.0016645, -0.0566844, -0.2258747, -0.7426857", \
                        "0.0275186, 0.0249473, 0.0178458, -0.0011425, -0.0563605, -0.2253008, -0.7407426", \
                        "0.0325053, 0.0297035, 0.0219207, 0.0015382, -0.0543520, -0.2232397, -0.7386490", \
                        "0.0426389, 0.0396339, 0.0312129, 0.0090104, -0.0485899, -0.2181484, -0.7353834");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0183223, 0.0202201, 0.0261612, 0.0446700, 0.1004010, 0.2711729, 0.7883203", \
                        "0.0182805, 0.0202008, 0.0261553, 0.0445704, 0.1012015, 0.2712957, 0.7883398", \
                        "0.0182107, 0.0201306, 0.0260900, 0.0445183, 0.1010759, 0.2706620, 0.7881877", \
                        "0.0183499, 0.0202423, 0.0261300, 0.0443649, 0.1001237, 0.2694023, 0.7881195", \
                        "0.0193040, 0.0211101, 0.0268300, 0.0447808, 0.1004404, 0.2676063, 0.7882228", \
                        "0.0219901, 0.0236507, 0.0291314, 0.0466826, 0.1017623, 0.2704163, 0.7772794", \
                        "0.0299218, 0.0312936, 0.0363324, 0.0533290, 0.1075618, 0.2766972, 0.7945194");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1166680, 0.1212380, 0.1329400, 0.1592600, 0.2135790, 0.3340130, 0.6533220", \
                        "0.1198550, 0.1245520, 0.1362890, 0.1627060, 0.2170280, 0.3366820, 0.6556860", \
                        "0.1286540, 0.1333510, 0.1451010, 0.1715370, 0.2258020, 0.3456480, 0.6639400", \
                        "0.1518900, 0.1565850, 0.1683200, 0.1947260, 0.2493750, 0.3683830, 0.6879350", \
                        "0.2063240, 0.2112010, 0.2233170, 0.2502440, 0.3054050, 0.4254040, 0.7444240", \
                        "0.2909150, 0.2966220, 0.3108990, 0.3423920, 0.4041650, 0.5297970, 0.8525500", \
                        "0.4230210, 0.4295800, 0.4463160, 0.4837480, 0.5574410, 0.6947650, 1.0226600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0763243, 0.0809757, 0.0925882, 0.1207060, 0.1962180, 0.4219570, 1.1057200", \
                        "0.0803367, 0.0849941, 0.0966261, 0.1248170, 0.2002180, 0.4253110, 1.1091100", \
                        "0.0895163, 0.0941770, 0.1058200, 0.1340690, 0.2096710, 0.4349640, 1.1173900", \
                        "0.1109430, 0.1155970, 0.1271980, 0.1552870, 0.2303970, 0.4524850, 1.1337800", \
                        "0.1425300, 0.1478910, 0.1606880, 0.1897780, 0.2655360, 0.4921220, 1.1580500", \
                        "0.1728200, 0.1790770, 0.1945770, 0.2272470, 0.3036640, 0.5285140, 1.2021000", \
                        "0.1852690, 0.1923220, 0.2108010, 0.2516320, 0.3342230, 0.5588730, 1.2490600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0255446, 0.0287183, 0.0372669, 0.0576814, 0.1040790, 0.2302770, 0.6192140", \
                        "0.0254948, 0.0287174, 0.0372766, 0.0577262, 0.1040370, 0.2291940, 0.6236600", \
                        "0.0254981, 0.0287211, 0.0372983, 0.0577768, 0.1040100, 0.2295200, 0.6275510", \
                        "0.0255129, 0.0287355, 0.0373235, 0.0578735, 0.1040930, 0.2301260, 0.6276460", \
                        "0.0290853, 0.0321463, 0.0403789, 0.0602248, 0.1054870, 0.2293610, 0.6269480", \
                        "0.0412560, 0.0445122, 0.0534359, 0.0741397, 0.1190110, 0.2400990, 0.6292150", \
                        "0.0583045, 0.0616995, 0.0717619, 0.0957296, 0.1438850, 0.2577240, 0.6322970");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0203350, 0.0243776, 0.0354250, 0.0678135, 0.1714680, 0.4985840, 1.5022000", \
                        "0.0203253, 0.0243726, 0.0354363, 0.0678367, 0.1714790, 0.4993460, 1.5045300", \
                        "0.0203265, 0.0243537, 0.0354356, 0.0677075, 0.1714440, 0.4995920, 1.5031800", \
                        "0.0207738, 0.0247307, 0.0357179, 0.0680285, 0.1715770, 0.4995050, 1.5021900", \
                        "0.0257794, 0.0298605, 0.0404312, 0.0709886, 0.1726120, 0.4996670, 1.5036000", \
                        "0.0336272, 0.0385985, 0.0505977, 0.0791542, 0.1755050, 0.5005720, 1.5053200", \
                        "0.0468117, 0.0523295, 0.0672074, 0.0990828, 0.1867370, 0.5024420, 1.5056000");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
