/* anvil_sc_hd anvil_sc_hd__ha_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 2f18f7197cef51db */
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
            value : 5.6704160;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.2381600;
            when : "!A&B";
        }
        leakage_power () {
            value : 3.2084640;
            when : "A&!B";
        }
        leakage_power () {
            value : 3.2308960;
            when : "A&B";
        }
        cell_leakage_power : 3.8369840;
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
            capacitance : 0.0035923;
            direction : "input";
            fall_capacitance : 0.0035837;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036009;
        }
        pin ("B") {
            capacitance : 0.0030347;
            direction : "input";
            fall_capacitance : 0.0030532;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030161;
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
                    values("0.0115758, 0.0102564, 0.0066618, -0.0042001, -0.0370032, -0.1347627, -0.4247427", \
                        "0.0114670, 0.0102532, 0.0066321, -0.0042671, -0.0369124, -0.1350667, -0.4246475", \
                        "0.0114275, 0.0102043, 0.0065827, -0.0042848, -0.0370404, -0.1348979, -0.4246771", \
                        "0.0113596, 0.0101249, 0.0064951, -0.0043852, -0.0371239, -0.1348419, -0.4247043", \
                        "0.0113411, 0.0100788, 0.0064037, -0.0045063, -0.0371089, -0.1348235, -0.4250819", \
                        "0.0117946, 0.0104744, 0.0066938, -0.0043307, -0.0370745, -0.1344859, -0.4215283", \
                        "0.0134668, 0.0120236, 0.0080556, -0.0031820, -0.0360751, -0.1333203, -0.4223187");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0082458, 0.0095777, 0.0134811, 0.0248797, 0.0580120, 0.1557800, 0.4458808", \
                        "0.0082262, 0.0095340, 0.0134138, 0.0247524, 0.0579239, 0.1557104, 0.4458896", \
                        "0.0081593, 0.0094645, 0.0133346, 0.0246559, 0.0577714, 0.1555336, 0.4456928", \
                        "0.0080401, 0.0093434, 0.0132060, 0.0245162, 0.0577344, 0.1551448, 0.4454080", \
                        "0.0079565, 0.0092442, 0.0130735, 0.0243426, 0.0574904, 0.1553184, 0.4457400", \
                        "0.0081539, 0.0094069, 0.0131767, 0.0243753, 0.0574713, 0.1556224, 0.4422696", \
                        "0.0093474, 0.0105495, 0.0142013, 0.0252575, 0.0582180, 0.1560664, 0.4458240");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1998530, 0.2120600, 0.2398260, 0.2999140, 0.4416700, 0.8194870, 1.9281900", \
                        "0.2069890, 0.2192490, 0.2471810, 0.3068680, 0.4473900, 0.8272590, 1.9367500", \
                        "0.2283250, 0.2405730, 0.2685550, 0.3287100, 0.4687440, 0.8456390, 1.9526700", \
                        "0.2909580, 0.3031760, 0.3311040, 0.3913280, 0.5327770, 0.9080040, 2.0142400", \
                        "0.4572850, 0.4706370, 0.5004840, 0.5628720, 0.7056330, 1.0820100, 2.1761400", \
                        "0.7404920, 0.7586870, 0.7983900, 0.8757080, 1.0336500, 1.4181900, 2.5248600", \
                        "1.1485500, 1.1738500, 1.2296100, 1.3363100, 1.5295300, 1.9311900, 3.0487300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1707970, 0.1840860, 0.2150080, 0.2869410, 0.4745320, 1.0147300, 2.6103500", \
                        "0.1785810, 0.1918950, 0.2229030, 0.2943430, 0.4814050, 1.0224400, 2.6184500", \
                        "0.1987790, 0.2121040, 0.2431820, 0.3151110, 0.5011530, 1.0375100, 2.6331600", \
                        "0.2502130, 0.2635090, 0.2945060, 0.3663340, 0.5542970, 1.0921900, 2.6895100", \
                        "0.3705720, 0.3855180, 0.4192230, 0.4938460, 0.6827480, 1.2225400, 2.8106800", \
                        "0.5873260, 0.6073050, 0.6505850, 0.7362400, 0.9312090, 1.4719200, 3.0691200", \
                        "0.9207130, 0.9488050, 1.0117000, 1.1312800, 1.3521500, 1.8960600, 3.4987000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0380895, 0.0467192, 0.0681900, 0.1241830, 0.2846530, 0.7708950, 2.2440700", \
                        "0.0380979, 0.0467205, 0.0682792, 0.1241570, 0.2840240, 0.7690640, 2.2498500", \
                        "0.0381046, 0.0467216, 0.0682280, 0.1242860, 0.2841710, 0.7706390, 2.2443400", \
                        "0.0381306, 0.0467902, 0.0683627, 0.1243450, 0.2839910, 0.7702470, 2.2473200", \
                        "0.0445262, 0.0531336, 0.0741795, 0.1282850, 0.2860460, 0.7690130, 2.2516300", \
                        "0.0688667, 0.0792608, 0.1028330, 0.1577540, 0.3077200, 0.7773490, 2.2470400", \
                        "0.1112990, 0.1254000, 0.1568540, 0.2204070, 0.3625440, 0.7997030, 2.2501200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0440505, 0.0548157, 0.0837306, 0.1681080, 0.4276580, 1.2182200, 3.5762500", \
                        "0.0440292, 0.0548119, 0.0837274, 0.1681110, 0.4276250, 1.2177400, 3.5782100", \
                        "0.0440568, 0.0548271, 0.0837429, 0.1681060, 0.4276640, 1.2179200, 3.5783900", \
                        "0.0441709, 0.0549304, 0.0838391, 0.1681410, 0.4277470, 1.2180700, 3.5786600", \
                        "0.0516585, 0.0626665, 0.0911510, 0.1731580, 0.4293600, 1.2176500, 3.5764000", \
                        "0.0734418, 0.0866996, 0.1164450, 0.1930600, 0.4374760, 1.2194100, 3.5766600", \
                        "0.1134320, 0.1330710, 0.1759160, 0.2574690, 0.4729780, 1.2273900, 3.5791000");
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
                    values("0.0107150, 0.0094281, 0.0057880, -0.0050515, -0.0377484, -0.1353059, -0.4258019", \
                        "0.0106468, 0.0094339, 0.0058166, -0.0050980, -0.0377853, -0.1358915, -0.4254531", \
                        "0.0106013, 0.0093732, 0.0057512, -0.0051367, -0.0379149, -0.1352843, -0.4255371", \
                        "0.0105558, 0.0093220, 0.0056860, -0.0052085, -0.0379176, -0.1357211, -0.4258011", \
                        "0.0106316, 0.0093659, 0.0056840, -0.0052312, -0.0379059, -0.1356523, -0.4258859", \
                        "0.0111301, 0.0098063, 0.0060137, -0.0050204, -0.0377287, -0.1356651, -0.4225939", \
                        "0.0128245, 0.0113320, 0.0073570, -0.0038997, -0.0368291, -0.1337427, -0.4247771");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0084674, 0.0097697, 0.0136684, 0.0250600, 0.0581785, 0.1559688, 0.4461008", \
                        "0.0084274, 0.0097367, 0.0136147, 0.0249458, 0.0581258, 0.1560440, 0.4460792", \
                        "0.0083686, 0.0096742, 0.0135455, 0.0248732, 0.0580557, 0.1557288, 0.4459056", \
                        "0.0082584, 0.0095575, 0.0134126, 0.0247161, 0.0579022, 0.1555464, 0.4455416", \
                        "0.0082558, 0.0095329, 0.0133412, 0.0245848, 0.0576974, 0.1555672, 0.4460632", \
                        "0.0086971, 0.0099351, 0.0136736, 0.0248300, 0.0578902, 0.1559992, 0.4427392", \
                        "0.0104042, 0.0115683, 0.0151896, 0.0261832, 0.0590869, 0.1568632, 0.4468768");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1770280, 0.1889300, 0.2161500, 0.2750670, 0.4155230, 0.7921060, 1.8994800", \
                        "0.1843710, 0.1963420, 0.2236850, 0.2823500, 0.4214430, 0.8008480, 1.9096800", \
                        "0.2052920, 0.2172410, 0.2446150, 0.3036400, 0.4424750, 0.8182440, 1.9261400", \
                        "0.2673200, 0.2792170, 0.3064920, 0.3656310, 0.5060530, 0.8804890, 1.9869900", \
                        "0.4225980, 0.4362390, 0.4666360, 0.5297140, 0.6723620, 1.0500300, 2.1496100", \
                        "0.6721520, 0.6910520, 0.7322490, 0.8117470, 0.9719310, 1.3573000, 2.4694800", \
                        "1.0228400, 1.0490700, 1.1069300, 1.2180700, 1.4178800, 1.8221600, 2.9361600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1576550, 0.1709360, 0.2018370, 0.2736120, 0.4612490, 1.0021300, 2.5965500", \
                        "0.1643020, 0.1776120, 0.2086190, 0.2800410, 0.4672380, 1.0070800, 2.6031900", \
                        "0.1838690, 0.1971910, 0.2282340, 0.2999850, 0.4865870, 1.0248400, 2.6202300", \
                        "0.2413710, 0.2546330, 0.2855720, 0.3572750, 0.5446240, 1.0801100, 2.6682700", \
                        "0.3718540, 0.3877150, 0.4223400, 0.4973120, 0.6862860, 1.2267800, 2.8321600", \
                        "0.5783720, 0.6009300, 0.6489880, 0.7384180, 0.9333370, 1.4747700, 3.0852300", \
                        "0.8846600, 0.9156710, 0.9849070, 1.1147300, 1.3413900, 1.8835900, 3.4896300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0365046, 0.0450167, 0.0663348, 0.1220840, 0.2830390, 0.7688920, 2.2445400", \
                        "0.0365501, 0.0450461, 0.0663710, 0.1220790, 0.2830880, 0.7695690, 2.2499200", \
                        "0.0365671, 0.0450368, 0.0664184, 0.1221200, 0.2831540, 0.7674280, 2.2454100", \
                        "0.0366571, 0.0452095, 0.0665267, 0.1223610, 0.2826880, 0.7696740, 2.2494300", \
                        "0.0458626, 0.0545539, 0.0755547, 0.1291740, 0.2855290, 0.7693450, 2.2492600", \
                        "0.0722417, 0.0830471, 0.1071050, 0.1620130, 0.3108650, 0.7782780, 2.2497900", \
                        "0.1171890, 0.1316960, 0.1646000, 0.2304800, 0.3711200, 0.8052300, 2.2506400");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0440380, 0.0548066, 0.0837797, 0.1681250, 0.4277530, 1.2182000, 3.5769700", \
                        "0.0440466, 0.0547910, 0.0837543, 0.1681160, 0.4278890, 1.2180400, 3.5780000", \
                        "0.0440233, 0.0547764, 0.0837768, 0.1681360, 0.4278790, 1.2171400, 3.5779500", \
                        "0.0442342, 0.0549886, 0.0839705, 0.1681230, 0.4274060, 1.2180000, 3.5784500", \
                        "0.0573878, 0.0676328, 0.0945104, 0.1747020, 0.4297840, 1.2174100, 3.5751000", \
                        "0.0858249, 0.1002780, 0.1297700, 0.2002010, 0.4391830, 1.2206200, 3.5758500", \
                        "0.1311030, 0.1526680, 0.1982770, 0.2790530, 0.4809030, 1.2282100, 3.5810800");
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
                    values("0.0147066, 0.0131586, 0.0092687, -0.0020815, -0.0371414, -0.1427053, -0.4619824", \
                        "0.0143317, 0.0130723, 0.0092739, -0.0021731, -0.0370270, -0.1428500, -0.4619143", \
                        "0.0142693, 0.0129764, 0.0091169, -0.0023537, -0.0371767, -0.1427648, -0.4620260", \
                        "0.0141420, 0.0128187, 0.0089627, -0.0025224, -0.0373647, -0.1431670, -0.4620330", \
                        "0.0141127, 0.0127560, 0.0088681, -0.0026746, -0.0375268, -0.1431866, -0.4617741", \
                        "0.0146075, 0.0131708, 0.0091775, -0.0024941, -0.0374403, -0.1430235, -0.4618994", \
                        "0.0168939, 0.0153545, 0.0111127, -0.0008270, -0.0360123, -0.1417326, -0.4603843");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0078313, 0.0090722, 0.0131105, 0.0252421, 0.0606210, 0.1667283, 0.4856742", \
                        "0.0076599, 0.0090000, 0.0130135, 0.0249597, 0.0604588, 0.1666707, 0.4856694", \
                        "0.0075873, 0.0089179, 0.0129030, 0.0247927, 0.0601877, 0.1664771, 0.4853158", \
                        "0.0074813, 0.0087979, 0.0127710, 0.0246671, 0.0603237, 0.1657011, 0.4848806", \
                        "0.0074334, 0.0087145, 0.0126324, 0.0244376, 0.0598418, 0.1655779, 0.4850646", \
                        "0.0078020, 0.0090278, 0.0128562, 0.0245378, 0.0598724, 0.1665155, 0.4803718", \
                        "0.0097304, 0.0108983, 0.0145777, 0.0260284, 0.0610853, 0.1671651, 0.4861190");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3765820, 0.3909690, 0.4265880, 0.5021250, 0.6652050, 1.0828100, 2.3158200", \
                        "0.3803480, 0.3963220, 0.4324620, 0.5071710, 0.6693410, 1.0871000, 2.3186200", \
                        "0.3973620, 0.4132940, 0.4493730, 0.5247480, 0.6861870, 1.1028800, 2.3329400", \
                        "0.4430620, 0.4588500, 0.4949120, 0.5703350, 0.7336380, 1.1518300, 2.3854500", \
                        "0.5694100, 0.5849930, 0.6210600, 0.6963850, 0.8600590, 1.2781800, 2.4967000", \
                        "0.8247310, 0.8429650, 0.8849820, 0.9699450, 1.1444700, 1.5702800, 2.7990700", \
                        "1.2382600, 1.2620500, 1.3153000, 1.4197200, 1.6180000, 2.0582600, 3.2899500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1713080, 0.1837730, 0.2135110, 0.2854890, 0.4821330, 1.0666500, 2.8213900", \
                        "0.1797830, 0.1922910, 0.2221700, 0.2937220, 0.4897760, 1.0752200, 2.8310800", \
                        "0.2026740, 0.2151920, 0.2451240, 0.3169090, 0.5112980, 1.0923300, 2.8479400", \
                        "0.2570770, 0.2695680, 0.2994370, 0.3713580, 0.5684560, 1.1480600, 2.9106400", \
                        "0.3802600, 0.3940890, 0.4261690, 0.5002370, 0.6975920, 1.2844700, 3.0376600", \
                        "0.6017890, 0.6201310, 0.6605870, 0.7436790, 0.9444260, 1.5301500, 3.2898800", \
                        "0.9305730, 0.9567140, 1.0155400, 1.1287800, 1.3481200, 1.9346300, 3.6973200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0544615, 0.0649585, 0.0903961, 0.1516020, 0.3182090, 0.8383220, 2.4549900", \
                        "0.0544633, 0.0649909, 0.0904370, 0.1516070, 0.3179690, 0.8381150, 2.4597800", \
                        "0.0544814, 0.0649656, 0.0904243, 0.1514820, 0.3182730, 0.8385420, 2.4577600", \
                        "0.0544833, 0.0650083, 0.0904221, 0.1516000, 0.3175600, 0.8385070, 2.4613100", \
                        "0.0554602, 0.0659529, 0.0912559, 0.1523530, 0.3185820, 0.8379960, 2.4619600", \
                        "0.0706808, 0.0822852, 0.1096460, 0.1721080, 0.3359310, 0.8478430, 2.4606500", \
                        "0.1039730, 0.1173450, 0.1488820, 0.2153850, 0.3765910, 0.8694150, 2.4659700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0407716, 0.0512965, 0.0805708, 0.1687970, 0.4486500, 1.3094700, 3.9044600", \
                        "0.0408255, 0.0513256, 0.0806159, 0.1688100, 0.4488200, 1.3084700, 3.9033600", \
                        "0.0408719, 0.0513729, 0.0806881, 0.1687040, 0.4488230, 1.3095000, 3.9016700", \
                        "0.0408651, 0.0513986, 0.0807120, 0.1687790, 0.4483620, 1.3095900, 3.9021900", \
                        "0.0469757, 0.0577180, 0.0865775, 0.1726190, 0.4495960, 1.3081300, 3.9031100", \
                        "0.0664426, 0.0787173, 0.1081930, 0.1881840, 0.4551840, 1.3107000, 3.9039600", \
                        "0.1037040, 0.1222140, 0.1624290, 0.2428690, 0.4799250, 1.3153600, 3.9072000");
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
                    values("0.0069658, 0.0057507, 0.0020384, -0.0093361, -0.0443044, -0.1501963, -0.4691835", \
                        "0.0069462, 0.0057070, 0.0019710, -0.0094634, -0.0443925, -0.1502659, -0.4691747", \
                        "0.0068793, 0.0056375, 0.0018918, -0.0095599, -0.0445450, -0.1504427, -0.4693715", \
                        "0.0067601, 0.0055164, 0.0017632, -0.0096996, -0.0445820, -0.1508315, -0.4696563", \
                        "0.0066765, 0.0054172, 0.0016308, -0.0098732, -0.0448260, -0.1506579, -0.4693243", \
                        "0.0068739, 0.0055799, 0.0017340, -0.0098405, -0.0448451, -0.1503539, -0.4727947", \
                        "0.0080674, 0.0067225, 0.0027585, -0.0089583, -0.0440984, -0.1499099, -0.4692403");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0128558, 0.0140834, 0.0181046, 0.0300157, 0.0653132, 0.1712136, 0.4903216", \
                        "0.0127470, 0.0140802, 0.0180749, 0.0299487, 0.0654040, 0.1709096, 0.4904168", \
                        "0.0127075, 0.0140313, 0.0180254, 0.0299310, 0.0652760, 0.1710784, 0.4903872", \
                        "0.0126396, 0.0139519, 0.0179378, 0.0298306, 0.0651925, 0.1711344, 0.4903600", \
                        "0.0126211, 0.0139058, 0.0178465, 0.0297095, 0.0652075, 0.1711528, 0.4899824", \
                        "0.0130746, 0.0143014, 0.0181366, 0.0298851, 0.0652419, 0.1714904, 0.4935360", \
                        "0.0147468, 0.0158506, 0.0194984, 0.0310338, 0.0662413, 0.1726560, 0.4927456");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3234700, 0.3336510, 0.3569590, 0.4112930, 0.5511240, 0.9591760, 2.1779100", \
                        "0.3313180, 0.3415190, 0.3649140, 0.4187570, 0.5580380, 0.9671000, 2.1882200", \
                        "0.3514870, 0.3617050, 0.3851760, 0.4395250, 0.5777090, 0.9840900, 2.2018500", \
                        "0.4020600, 0.4122720, 0.4357350, 0.4901210, 0.6303840, 1.0391400, 2.2636400", \
                        "0.5303950, 0.5404480, 0.5636640, 0.6178610, 0.7574710, 1.1640000, 2.3825900", \
                        "0.7806250, 0.7901210, 0.8123090, 0.8656120, 1.0050200, 1.4101600, 2.6377800", \
                        "1.1941700, 1.2034300, 1.2239500, 1.2755000, 1.4143900, 1.8194800, 3.0632600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3481450, 0.3598980, 0.3875310, 0.4556180, 0.6504660, 1.2406100, 3.0006800", \
                        "0.3553560, 0.3672240, 0.3950220, 0.4626780, 0.6562190, 1.2425600, 3.0036800", \
                        "0.3768850, 0.3887380, 0.4165950, 0.4847280, 0.6777160, 1.2656700, 3.0228500", \
                        "0.4392860, 0.4511410, 0.4790220, 0.5472930, 0.7416580, 1.3250200, 3.0802300", \
                        "0.6096390, 0.6213530, 0.6489920, 0.7171170, 0.9118240, 1.4935300, 3.2068400", \
                        "0.9283330, 0.9397170, 0.9658030, 1.0314500, 1.2241200, 1.8064500, 3.5856800", \
                        "1.3991600, 1.4109900, 1.4360900, 1.4980400, 1.6874000, 2.2698600, 4.0506800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0336943, 0.0418614, 0.0627169, 0.1180180, 0.2875190, 0.8234050, 2.4501800", \
                        "0.0337357, 0.0418774, 0.0627245, 0.1180700, 0.2877580, 0.8231100, 2.4519500", \
                        "0.0337459, 0.0418525, 0.0627612, 0.1181320, 0.2878620, 0.8230650, 2.4522200", \
                        "0.0337828, 0.0419363, 0.0628087, 0.1181780, 0.2876800, 0.8234730, 2.4514400", \
                        "0.0341336, 0.0422977, 0.0630687, 0.1181470, 0.2875370, 0.8233080, 2.4468700", \
                        "0.0363103, 0.0444621, 0.0653448, 0.1195140, 0.2885970, 0.8214540, 2.4505400", \
                        "0.0443675, 0.0522341, 0.0735588, 0.1254300, 0.2924440, 0.8248760, 2.4462200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0422161, 0.0526828, 0.0818425, 0.1692140, 0.4482970, 1.3076500, 3.9007500", \
                        "0.0422078, 0.0526910, 0.0818359, 0.1692250, 0.4482050, 1.3086200, 3.9033100", \
                        "0.0422007, 0.0526455, 0.0817728, 0.1692150, 0.4482150, 1.3078500, 3.9005000", \
                        "0.0422432, 0.0526917, 0.0818800, 0.1691950, 0.4479420, 1.3082100, 3.9023800", \
                        "0.0426807, 0.0531124, 0.0822767, 0.1694120, 0.4481610, 1.3086800, 3.9036300", \
                        "0.0469644, 0.0572861, 0.0855497, 0.1710560, 0.4477280, 1.3080400, 3.9032700", \
                        "0.0585079, 0.0695171, 0.0960103, 0.1757840, 0.4505860, 1.3081900, 3.9022700");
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
                    values("0.0140845, 0.0125662, 0.0087165, -0.0028961, -0.0378039, -0.1431306, -0.4626399", \
                        "0.0137640, 0.0125058, 0.0086623, -0.0028365, -0.0375408, -0.1434838, -0.4624977", \
                        "0.0137087, 0.0124114, 0.0085576, -0.0029260, -0.0378191, -0.1435398, -0.4626015", \
                        "0.0136094, 0.0122855, 0.0084287, -0.0030666, -0.0379461, -0.1435980, -0.4627114", \
                        "0.0136526, 0.0122926, 0.0084134, -0.0031470, -0.0380072, -0.1436292, -0.4622747", \
                        "0.0145548, 0.0130882, 0.0090474, -0.0026775, -0.0376636, -0.1432635, -0.4618449", \
                        "0.0174736, 0.0158721, 0.0115182, -0.0005417, -0.0358097, -0.1415386, -0.4600658");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0078321, 0.0090790, 0.0131524, 0.0252708, 0.0606208, 0.1667555, 0.4856790", \
                        "0.0077044, 0.0090570, 0.0130822, 0.0250221, 0.0605298, 0.1666995, 0.4856950", \
                        "0.0076428, 0.0089810, 0.0129825, 0.0248941, 0.0603226, 0.1665459, 0.4854054", \
                        "0.0074912, 0.0088150, 0.0128014, 0.0247138, 0.0603154, 0.1656163, 0.4847734", \
                        "0.0073914, 0.0086714, 0.0126031, 0.0244269, 0.0598800, 0.1661171, 0.4849974", \
                        "0.0077559, 0.0089733, 0.0128076, 0.0245018, 0.0598666, 0.1661955, 0.4800838", \
                        "0.0097898, 0.0109463, 0.0146178, 0.0260767, 0.0611482, 0.1671971, 0.4843926");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3461990, 0.3619130, 0.3976840, 0.4726360, 0.6350300, 1.0516400, 2.2808500", \
                        "0.3505200, 0.3663040, 0.4022850, 0.4767220, 0.6374920, 1.0550400, 2.2871800", \
                        "0.3662840, 0.3820650, 0.4180840, 0.4930820, 0.6538380, 1.0690300, 2.2968800", \
                        "0.4179940, 0.4337850, 0.4697940, 0.5448500, 0.7068160, 1.1197800, 2.3452600", \
                        "0.5751360, 0.5908670, 0.6267810, 0.7017640, 0.8641400, 1.2798200, 2.4866400", \
                        "0.8975730, 0.9167580, 0.9590770, 1.0429400, 1.2145100, 1.6377200, 2.8729500", \
                        "1.3707200, 1.3960200, 1.4521800, 1.5596200, 1.7552000, 2.1895100, 3.4206500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1597010, 0.1720320, 0.2015990, 0.2733240, 0.4692560, 1.0536800, 2.8071800", \
                        "0.1689320, 0.1813130, 0.2110070, 0.2822270, 0.4776990, 1.0612500, 2.8156100", \
                        "0.1916530, 0.2040600, 0.2338200, 0.3054160, 0.4991040, 1.0797000, 2.8333800", \
                        "0.2429760, 0.2553700, 0.2850930, 0.3568040, 0.5532370, 1.1323200, 2.8922700", \
                        "0.3564290, 0.3704030, 0.4027710, 0.4771010, 0.6743110, 1.2581800, 2.9978000", \
                        "0.5558630, 0.5748580, 0.6168140, 0.7017960, 0.9031000, 1.4882800, 3.2342200", \
                        "0.8373760, 0.8645710, 0.9263350, 1.0459800, 1.2714100, 1.8576600, 3.6137300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0544669, 0.0649591, 0.0904212, 0.1515940, 0.3184620, 0.8372030, 2.4581000", \
                        "0.0544688, 0.0649783, 0.0904252, 0.1514650, 0.3184430, 0.8385560, 2.4601000", \
                        "0.0544824, 0.0649684, 0.0903860, 0.1515370, 0.3180720, 0.8374510, 2.4598100", \
                        "0.0544823, 0.0649835, 0.0904051, 0.1516770, 0.3183000, 0.8371670, 2.4617900", \
                        "0.0547865, 0.0653335, 0.0908775, 0.1520980, 0.3187350, 0.8380780, 2.4618900", \
                        "0.0765767, 0.0874336, 0.1127810, 0.1721380, 0.3341350, 0.8461830, 2.4619400", \
                        "0.1186240, 0.1319910, 0.1626540, 0.2238880, 0.3742640, 0.8650390, 2.4720400");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0399179, 0.0504495, 0.0797632, 0.1681150, 0.4480520, 1.3086800, 3.9037900", \
                        "0.0400064, 0.0505261, 0.0798515, 0.1681140, 0.4478420, 1.3080800, 3.9024700", \
                        "0.0401010, 0.0506418, 0.0799683, 0.1680180, 0.4478900, 1.3085900, 3.9021200", \
                        "0.0402704, 0.0507903, 0.0801323, 0.1681900, 0.4480900, 1.3087100, 3.9018300", \
                        "0.0472227, 0.0580713, 0.0870383, 0.1728170, 0.4492140, 1.3087500, 3.9019000", \
                        "0.0684815, 0.0814762, 0.1114280, 0.1908060, 0.4556150, 1.3102400, 3.9047300", \
                        "0.1082070, 0.1278870, 0.1709200, 0.2544370, 0.4870460, 1.3156900, 3.9043000");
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
                    values("0.0071874, 0.0059427, 0.0022256, -0.0091558, -0.0441379, -0.1500075, -0.4689635", \
                        "0.0071474, 0.0059097, 0.0021720, -0.0092700, -0.0441907, -0.1499323, -0.4689851", \
                        "0.0070886, 0.0058472, 0.0021028, -0.0093426, -0.0442607, -0.1502475, -0.4691587", \
                        "0.0069784, 0.0057305, 0.0019698, -0.0094997, -0.0444143, -0.1504299, -0.4695227", \
                        "0.0069758, 0.0057059, 0.0018984, -0.0096310, -0.0446191, -0.1504091, -0.4690011", \
                        "0.0074171, 0.0061081, 0.0022308, -0.0093858, -0.0444263, -0.1499771, -0.4723251", \
                        "0.0091242, 0.0077413, 0.0037468, -0.0080326, -0.0432295, -0.1491131, -0.4681875");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0119950, 0.0132551, 0.0172308, 0.0291643, 0.0645680, 0.1706704, 0.4892624", \
                        "0.0119268, 0.0132609, 0.0172594, 0.0291178, 0.0645311, 0.1700848, 0.4896112", \
                        "0.0118813, 0.0132002, 0.0171939, 0.0290791, 0.0644015, 0.1706920, 0.4895272", \
                        "0.0118358, 0.0131490, 0.0171288, 0.0290073, 0.0643988, 0.1702552, 0.4892632", \
                        "0.0119116, 0.0131929, 0.0171267, 0.0289846, 0.0644106, 0.1703240, 0.4891784", \
                        "0.0124101, 0.0136333, 0.0174565, 0.0291954, 0.0645878, 0.1703112, 0.4924704", \
                        "0.0141045, 0.0151590, 0.0187998, 0.0303161, 0.0654874, 0.1722336, 0.4902872");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3096280, 0.3197830, 0.3430150, 0.3971880, 0.5370630, 0.9478080, 2.1695300", \
                        "0.3163400, 0.3265190, 0.3498540, 0.4036480, 0.5430060, 0.9500170, 2.1685500", \
                        "0.3358650, 0.3460510, 0.3694350, 0.4235790, 0.5621450, 0.9692620, 2.1845700", \
                        "0.3923400, 0.4025270, 0.4259220, 0.4802110, 0.6199410, 1.0249700, 2.2385000", \
                        "0.5345450, 0.5442990, 0.5671100, 0.6210230, 0.7604630, 1.1667600, 2.4010400", \
                        "0.7875260, 0.7963120, 0.8167760, 0.8686420, 1.0072600, 1.4116900, 2.6459300", \
                        "1.1863600, 1.1955400, 1.2140100, 1.2632400, 1.4007700, 1.8065300, 3.0564200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3282220, 0.3401870, 0.3681650, 0.4363040, 0.6315220, 1.2201800, 2.9797900", \
                        "0.3359010, 0.3479550, 0.3760680, 0.4439260, 0.6376430, 1.2283800, 2.9883500", \
                        "0.3575060, 0.3695330, 0.3976980, 0.4658930, 0.6591460, 1.2432600, 3.0001600", \
                        "0.4209870, 0.4330340, 0.4612380, 0.5295510, 0.7242450, 1.3079800, 3.0607400", \
                        "0.5873320, 0.5991660, 0.6269680, 0.6948950, 0.8893990, 1.4720200, 3.1903300", \
                        "0.8766030, 0.8878720, 0.9136910, 0.9784030, 1.1709500, 1.7584100, 3.5308500", \
                        "1.2943900, 1.3063400, 1.3309500, 1.3912800, 1.5797400, 2.1591700, 3.8955400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0336631, 0.0417520, 0.0625350, 0.1180280, 0.2878280, 0.8239430, 2.4469000", \
                        "0.0336767, 0.0417660, 0.0625198, 0.1179910, 0.2872740, 0.8239980, 2.4526200", \
                        "0.0336845, 0.0418188, 0.0626187, 0.1179790, 0.2872670, 0.8222440, 2.4526700", \
                        "0.0337190, 0.0418182, 0.0625965, 0.1179500, 0.2880810, 0.8235520, 2.4527800", \
                        "0.0341875, 0.0424128, 0.0632874, 0.1183670, 0.2878900, 0.8233630, 2.4490100", \
                        "0.0366810, 0.0447018, 0.0656765, 0.1200090, 0.2885050, 0.8213550, 2.4510800", \
                        "0.0456472, 0.0547179, 0.0758020, 0.1286140, 0.2924120, 0.8251700, 2.4458500");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0430426, 0.0534514, 0.0825256, 0.1696940, 0.4485860, 1.3090400, 3.9013400", \
                        "0.0430523, 0.0534509, 0.0825089, 0.1696880, 0.4488750, 1.3090900, 3.9042500", \
                        "0.0430326, 0.0534337, 0.0825244, 0.1697470, 0.4488590, 1.3094700, 3.9023000", \
                        "0.0429971, 0.0533413, 0.0824813, 0.1696890, 0.4490160, 1.3087500, 3.9042400", \
                        "0.0436153, 0.0539305, 0.0828963, 0.1699390, 0.4490420, 1.3091100, 3.9031900", \
                        "0.0471880, 0.0572498, 0.0856025, 0.1713980, 0.4494830, 1.3106700, 3.9054500", \
                        "0.0588253, 0.0694702, 0.0965341, 0.1762270, 0.4506930, 1.3103800, 3.9034100");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
