/* anvil_sc_hd anvil_sc_hd__ha_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 9ab2b580eabec3f0 */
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
    cell ("anvil_sc_hd__ha_2") {
        area : 21.2704;
        leakage_power () {
            value : 2.0445300;
            when : "!A&!B";
        }
        leakage_power () {
            value : 1.0823184;
            when : "!A&B";
        }
        leakage_power () {
            value : 1.0758618;
            when : "A&!B";
        }
        leakage_power () {
            value : 1.0774044;
            when : "A&B";
        }
        cell_leakage_power : 1.3200287;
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
            capacitance : 0.0037853;
            direction : "input";
            fall_capacitance : 0.0037782;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037924;
        }
        pin ("B") {
            capacitance : 0.0030528;
            direction : "input";
            fall_capacitance : 0.0030750;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030305;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.2957250;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0213936, 0.0197285, 0.0151939, 0.0024331, -0.0344488, -0.1422864, -0.4562289", \
                        "0.0213163, 0.0196919, 0.0151607, 0.0024034, -0.0345384, -0.1428003, -0.4560489", \
                        "0.0212572, 0.0196242, 0.0150950, 0.0023400, -0.0345887, -0.1422243, -0.4560543", \
                        "0.0211703, 0.0195349, 0.0150019, 0.0022374, -0.0346650, -0.1420893, -0.4562235", \
                        "0.0210973, 0.0194556, 0.0149042, 0.0020931, -0.0348727, -0.1429812, -0.4563153", \
                        "0.0216822, 0.0199569, 0.0152430, 0.0022318, -0.0348786, -0.1425807, -0.4562217", \
                        "0.0236146, 0.0217616, 0.0167391, 0.0032452, -0.0342295, -0.1424115, -0.4575123");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0165701, 0.0180590, 0.0225138, 0.0357205, 0.0738140, 0.1832688, 0.4963761", \
                        "0.0165203, 0.0180068, 0.0224594, 0.0356301, 0.0736205, 0.1828638, 0.4963680", \
                        "0.0164524, 0.0179335, 0.0223826, 0.0355461, 0.0734414, 0.1830168, 0.4963068", \
                        "0.0163233, 0.0178023, 0.0222490, 0.0354001, 0.0733663, 0.1824660, 0.4959054", \
                        "0.0162269, 0.0176932, 0.0221063, 0.0351914, 0.0729895, 0.1811457, 0.4949298", \
                        "0.0164615, 0.0178953, 0.0222472, 0.0352150, 0.0729150, 0.1817181, 0.4923738", \
                        "0.0175010, 0.0188639, 0.0230966, 0.0358667, 0.0733342, 0.1819206, 0.4942557");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1684660, 0.1742070, 0.1876760, 0.2155510, 0.2716900, 0.3948630, 0.7100390", \
                        "0.1731960, 0.1789840, 0.1924980, 0.2205810, 0.2760480, 0.3990270, 0.7158490", \
                        "0.1848730, 0.1906450, 0.2041630, 0.2323330, 0.2880510, 0.4091910, 0.7286970", \
                        "0.2132230, 0.2189980, 0.2325170, 0.2606720, 0.3165930, 0.4388450, 0.7497750", \
                        "0.2813710, 0.2871280, 0.3005960, 0.3286830, 0.3846890, 0.5080450, 0.8201100", \
                        "0.4165600, 0.4232180, 0.4385990, 0.4699140, 0.5296130, 0.6551790, 0.9716280", \
                        "0.6211530, 0.6294670, 0.6487730, 0.6880250, 0.7599010, 0.8972780, 1.2199800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1237250, 0.1296460, 0.1435730, 0.1740540, 0.2444870, 0.4324340, 0.9670930", \
                        "0.1284090, 0.1343300, 0.1482630, 0.1787930, 0.2485000, 0.4362430, 0.9703370", \
                        "0.1377360, 0.1436580, 0.1576010, 0.1882090, 0.2589300, 0.4461840, 0.9809700", \
                        "0.1578150, 0.1637360, 0.1776690, 0.2082480, 0.2788870, 0.4670420, 1.0064500", \
                        "0.1991470, 0.2053630, 0.2198650, 0.2511340, 0.3219140, 0.5095490, 1.0431400", \
                        "0.2636210, 0.2707960, 0.2873820, 0.3216500, 0.3951710, 0.5841240, 1.1215700", \
                        "0.3408140, 0.3495470, 0.3702660, 0.4122110, 0.4925960, 0.6832250, 1.2185300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0301997, 0.0338827, 0.0428673, 0.0632210, 0.1117980, 0.2453810, 0.6451810", \
                        "0.0301956, 0.0338954, 0.0428673, 0.0632305, 0.1121160, 0.2459590, 0.6451960", \
                        "0.0302101, 0.0338947, 0.0428831, 0.0632082, 0.1121970, 0.2455290, 0.6438060", \
                        "0.0302173, 0.0339127, 0.0428686, 0.0632968, 0.1122480, 0.2448870, 0.6438510", \
                        "0.0302631, 0.0339689, 0.0430149, 0.0634484, 0.1118860, 0.2457780, 0.6421930", \
                        "0.0398003, 0.0435602, 0.0525230, 0.0725458, 0.1188320, 0.2484240, 0.6449160", \
                        "0.0590561, 0.0633760, 0.0737867, 0.0964228, 0.1439980, 0.2679360, 0.6500310");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0295407, 0.0341672, 0.0458560, 0.0761205, 0.1643190, 0.4325120, 1.2218200", \
                        "0.0295432, 0.0341812, 0.0458574, 0.0761556, 0.1641710, 0.4320640, 1.2213900", \
                        "0.0295435, 0.0341626, 0.0458619, 0.0761496, 0.1642050, 0.4323900, 1.2222100", \
                        "0.0295339, 0.0341801, 0.0458395, 0.0762132, 0.1643570, 0.4324740, 1.2213100", \
                        "0.0318029, 0.0365420, 0.0482358, 0.0780152, 0.1651770, 0.4325440, 1.2226600", \
                        "0.0387791, 0.0440311, 0.0562976, 0.0857291, 0.1704730, 0.4339600, 1.2229800", \
                        "0.0522743, 0.0589024, 0.0739408, 0.1043220, 0.1827850, 0.4388220, 1.2241200");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0200645, 0.0184109, 0.0138747, 0.0011471, -0.0359197, -0.1434402, -0.4573485", \
                        "0.0199916, 0.0183690, 0.0138600, 0.0011348, -0.0358659, -0.1437984, -0.4572585", \
                        "0.0199262, 0.0182988, 0.0137880, 0.0010521, -0.0359114, -0.1433925, -0.4573170", \
                        "0.0198675, 0.0182440, 0.0137257, 0.0009764, -0.0359808, -0.1436238, -0.4576536", \
                        "0.0199273, 0.0182865, 0.0137418, 0.0009343, -0.0360485, -0.1440765, -0.4576626", \
                        "0.0207050, 0.0189695, 0.0142400, 0.0012147, -0.0359532, -0.1437642, -0.4574169", \
                        "0.0226767, 0.0208106, 0.0157767, 0.0022709, -0.0351968, -0.1430541, -0.4608243");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0168636, 0.0183413, 0.0227906, 0.0359807, 0.0740431, 0.1834884, 0.4966380", \
                        "0.0168275, 0.0183119, 0.0227627, 0.0359260, 0.0739013, 0.1832175, 0.4966083", \
                        "0.0167871, 0.0182672, 0.0227159, 0.0358786, 0.0737898, 0.1832643, 0.4964688", \
                        "0.0167103, 0.0181886, 0.0226337, 0.0357769, 0.0736942, 0.1828035, 0.4962879", \
                        "0.0168225, 0.0182784, 0.0226714, 0.0357065, 0.0734669, 0.1816029, 0.4955625", \
                        "0.0173743, 0.0187850, 0.0230915, 0.0359802, 0.0735744, 0.1822320, 0.4929210", \
                        "0.0188988, 0.0202216, 0.0243733, 0.0370403, 0.0743562, 0.1828215, 0.4959864");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1497520, 0.1553610, 0.1685780, 0.1960680, 0.2514220, 0.3740060, 0.6896600", \
                        "0.1547050, 0.1603490, 0.1735870, 0.2012430, 0.2560130, 0.3785580, 0.6963930", \
                        "0.1663920, 0.1720240, 0.1852710, 0.2129980, 0.2680160, 0.3887550, 0.7072040", \
                        "0.1946870, 0.2003170, 0.2135570, 0.2412500, 0.2964700, 0.4182640, 0.7286380", \
                        "0.2625550, 0.2681680, 0.2813670, 0.3089950, 0.3643640, 0.4867590, 0.7981490", \
                        "0.3887240, 0.3954190, 0.4109730, 0.4426890, 0.5029270, 0.6288070, 0.9455050", \
                        "0.5773060, 0.5856110, 0.6050690, 0.6449250, 0.7181280, 0.8568050, 1.1796700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1142690, 0.1201830, 0.1340820, 0.1645150, 0.2349770, 0.4227220, 0.9569870", \
                        "0.1186400, 0.1245590, 0.1384840, 0.1689880, 0.2391000, 0.4265070, 0.9605500", \
                        "0.1289450, 0.1348640, 0.1488000, 0.1793610, 0.2497130, 0.4362570, 0.9701170", \
                        "0.1532980, 0.1592170, 0.1731480, 0.2036840, 0.2741620, 0.4613070, 0.9931400", \
                        "0.2047320, 0.2110660, 0.2256910, 0.2569180, 0.3275220, 0.5150160, 1.0472100", \
                        "0.2744610, 0.2822470, 0.3001710, 0.3357920, 0.4094900, 0.5981230, 1.1347000", \
                        "0.3528380, 0.3621850, 0.3845460, 0.4298890, 0.5126420, 0.7027030, 1.2374400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0288236, 0.0325220, 0.0415116, 0.0619352, 0.1107850, 0.2453540, 0.6446470", \
                        "0.0288208, 0.0325329, 0.0415225, 0.0619143, 0.1104040, 0.2440820, 0.6447890", \
                        "0.0288305, 0.0325395, 0.0415294, 0.0619547, 0.1106080, 0.2451550, 0.6448230", \
                        "0.0288451, 0.0325503, 0.0415398, 0.0619814, 0.1106300, 0.2448960, 0.6412960", \
                        "0.0292162, 0.0329092, 0.0419422, 0.0623625, 0.1110090, 0.2444010, 0.6409950", \
                        "0.0402630, 0.0441185, 0.0533604, 0.0735494, 0.1201450, 0.2497110, 0.6460220", \
                        "0.0596199, 0.0640583, 0.0749302, 0.0983274, 0.1463340, 0.2692680, 0.6531930");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0295466, 0.0341719, 0.0458346, 0.0761054, 0.1643260, 0.4322430, 1.2202900", \
                        "0.0295371, 0.0341789, 0.0458476, 0.0761335, 0.1643630, 0.4319180, 1.2218400", \
                        "0.0295499, 0.0341710, 0.0458512, 0.0761077, 0.1643470, 0.4319370, 1.2226800", \
                        "0.0295359, 0.0342007, 0.0458899, 0.0761270, 0.1642650, 0.4323480, 1.2218900", \
                        "0.0333872, 0.0379696, 0.0492969, 0.0785451, 0.1652980, 0.4327500, 1.2227800", \
                        "0.0440984, 0.0496235, 0.0619274, 0.0896349, 0.1715400, 0.4345740, 1.2227500", \
                        "0.0599607, 0.0668774, 0.0830093, 0.1139010, 0.1878380, 0.4392110, 1.2232400");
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
            max_capacitance : 0.3122050;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0277358, 0.0255776, 0.0202474, 0.0063747, -0.0323078, -0.1457444, -0.4777862", \
                        "0.0274115, 0.0255168, 0.0202046, 0.0062881, -0.0323103, -0.1459696, -0.4782848", \
                        "0.0273283, 0.0253688, 0.0200597, 0.0061773, -0.0326066, -0.1459271, -0.4785226", \
                        "0.0271445, 0.0251392, 0.0198361, 0.0059598, -0.0328010, -0.1460689, -0.4788536", \
                        "0.0269784, 0.0249705, 0.0196617, 0.0057838, -0.0330053, -0.1462356, -0.4789184", \
                        "0.0273848, 0.0253265, 0.0199182, 0.0058698, -0.0330712, -0.1464430, -0.4787725", \
                        "0.0295834, 0.0274059, 0.0216710, 0.0070422, -0.0323548, -0.1459316, -0.4779580");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0145767, 0.0161060, 0.0207080, 0.0343471, 0.0741581, 0.1899592, 0.5212953", \
                        "0.0144568, 0.0160196, 0.0206182, 0.0341818, 0.0738035, 0.1891096, 0.5211009", \
                        "0.0143724, 0.0159300, 0.0205181, 0.0340630, 0.0735257, 0.1894984, 0.5210037", \
                        "0.0142453, 0.0157918, 0.0203776, 0.0338976, 0.0734325, 0.1877866, 0.5204097", \
                        "0.0142490, 0.0157696, 0.0202949, 0.0337021, 0.0729825, 0.1860658, 0.5188185", \
                        "0.0147297, 0.0161869, 0.0206051, 0.0338083, 0.0728876, 0.1872646, 0.5140089", \
                        "0.0164861, 0.0178312, 0.0220636, 0.0349621, 0.0736002, 0.1876084, 0.5173965");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.3155570, 0.3225620, 0.3399060, 0.3760380, 0.4475020, 0.5912550, 0.9355570", \
                        "0.3186930, 0.3261850, 0.3435960, 0.3800930, 0.4510840, 0.5945610, 0.9394010", \
                        "0.3278430, 0.3352970, 0.3527190, 0.3892660, 0.4603550, 0.6022210, 0.9499940", \
                        "0.3483910, 0.3557310, 0.3731660, 0.4097350, 0.4808210, 0.6245000, 0.9635990", \
                        "0.3964200, 0.4037120, 0.4211820, 0.4577560, 0.5286870, 0.6728290, 1.0213300", \
                        "0.5053190, 0.5127440, 0.5306930, 0.5680160, 0.6396110, 0.7838310, 1.1283500", \
                        "0.6969680, 0.7053090, 0.7252330, 0.7666850, 0.8456510, 0.9983400, 1.3502900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1203960, 0.1259930, 0.1393110, 0.1691050, 0.2404390, 0.4359300, 1.0025700", \
                        "0.1256330, 0.1312370, 0.1445720, 0.1743790, 0.2448210, 0.4398830, 1.0064300", \
                        "0.1366050, 0.1422170, 0.1555760, 0.1855130, 0.2569080, 0.4516110, 1.0178800", \
                        "0.1581290, 0.1637420, 0.1770960, 0.2070060, 0.2784480, 0.4749070, 1.0454100", \
                        "0.2002870, 0.2061610, 0.2200180, 0.2505220, 0.3220050, 0.5172010, 1.0841100", \
                        "0.2648700, 0.2716770, 0.2874830, 0.3206620, 0.3943440, 0.5907260, 1.1625200", \
                        "0.3401700, 0.3485600, 0.3684900, 0.4088450, 0.4882850, 0.6851630, 1.2533800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0476480, 0.0519146, 0.0625629, 0.0869236, 0.1410560, 0.2799030, 0.6917970", \
                        "0.0476471, 0.0519163, 0.0625710, 0.0869397, 0.1412910, 0.2796710, 0.6934790", \
                        "0.0476499, 0.0519232, 0.0625664, 0.0868945, 0.1411220, 0.2796080, 0.6938490", \
                        "0.0476505, 0.0519238, 0.0625676, 0.0869588, 0.1414220, 0.2799660, 0.6933200", \
                        "0.0476602, 0.0519306, 0.0625815, 0.0870043, 0.1413720, 0.2800630, 0.6934600", \
                        "0.0510592, 0.0553076, 0.0658614, 0.0897181, 0.1428610, 0.2804150, 0.6923110", \
                        "0.0629907, 0.0673832, 0.0785612, 0.1039340, 0.1592900, 0.2947650, 0.6987730");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0276287, 0.0320874, 0.0436101, 0.0744832, 0.1665810, 0.4497670, 1.2892300", \
                        "0.0276598, 0.0321138, 0.0436142, 0.0745203, 0.1665110, 0.4500510, 1.2896800", \
                        "0.0276980, 0.0321515, 0.0436524, 0.0744464, 0.1664760, 0.4498870, 1.2898900", \
                        "0.0277139, 0.0321686, 0.0436754, 0.0745924, 0.1666550, 0.4496270, 1.2887900", \
                        "0.0297181, 0.0342477, 0.0457430, 0.0761462, 0.1672710, 0.4501080, 1.2897600", \
                        "0.0362829, 0.0412392, 0.0532263, 0.0828625, 0.1715800, 0.4514430, 1.2893700", \
                        "0.0493149, 0.0554754, 0.0698823, 0.1000830, 0.1816330, 0.4541250, 1.2913500");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0149501, 0.0133441, 0.0087913, -0.0042190, -0.0424330, -0.1550844, -0.4884705", \
                        "0.0149003, 0.0132919, 0.0087370, -0.0043094, -0.0426265, -0.1554894, -0.4884786", \
                        "0.0148324, 0.0132186, 0.0086602, -0.0043933, -0.0428055, -0.1553364, -0.4885398", \
                        "0.0147033, 0.0130874, 0.0085266, -0.0045394, -0.0428807, -0.1558872, -0.4889412", \
                        "0.0146069, 0.0129783, 0.0083839, -0.0047481, -0.0432575, -0.1572075, -0.4899168", \
                        "0.0148415, 0.0131805, 0.0085248, -0.0047245, -0.0433320, -0.1566351, -0.4924728", \
                        "0.0158810, 0.0141490, 0.0093742, -0.0040728, -0.0429128, -0.1564326, -0.4905909");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0230136, 0.0244434, 0.0289164, 0.0423725, 0.0817982, 0.1960668, 0.5286177", \
                        "0.0229363, 0.0244067, 0.0288832, 0.0423428, 0.0817086, 0.1955529, 0.5287977", \
                        "0.0228772, 0.0243391, 0.0288175, 0.0422795, 0.0816583, 0.1961289, 0.5287923", \
                        "0.0227903, 0.0242498, 0.0287243, 0.0421769, 0.0815820, 0.1962639, 0.5286231", \
                        "0.0227173, 0.0241705, 0.0286267, 0.0420326, 0.0813743, 0.1953720, 0.5285313", \
                        "0.0233022, 0.0246718, 0.0289654, 0.0421713, 0.0813684, 0.1957725, 0.5286249", \
                        "0.0252346, 0.0264765, 0.0304615, 0.0431847, 0.0820175, 0.1959417, 0.5273343");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2661320, 0.2710510, 0.2825800, 0.3061620, 0.3562070, 0.4779650, 0.8101080", \
                        "0.2708680, 0.2757900, 0.2873230, 0.3109360, 0.3602210, 0.4813430, 0.8170940", \
                        "0.2801700, 0.2850930, 0.2966370, 0.3203230, 0.3706420, 0.4913200, 0.8271410", \
                        "0.2997280, 0.3046470, 0.3161850, 0.3398630, 0.3900880, 0.5118760, 0.8501000", \
                        "0.3421490, 0.3470380, 0.3585080, 0.3820920, 0.4322490, 0.5533190, 0.8883080", \
                        "0.4185560, 0.4232550, 0.4342970, 0.4571680, 0.5066670, 0.6271790, 0.9694610", \
                        "0.5240590, 0.5284370, 0.5385800, 0.5599520, 0.6082580, 0.7283830, 1.0647000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.3053830, 0.3107030, 0.3231070, 0.3497180, 0.4160250, 0.6096070, 1.1799800", \
                        "0.3101830, 0.3155860, 0.3280480, 0.3548700, 0.4204300, 0.6135840, 1.1800900", \
                        "0.3220280, 0.3274010, 0.3398660, 0.3667760, 0.4325860, 0.6240880, 1.2037700", \
                        "0.3504470, 0.3558230, 0.3682950, 0.3952240, 0.4612230, 0.6533950, 1.2234100", \
                        "0.4181190, 0.4234980, 0.4359840, 0.4629460, 0.5291650, 0.7225130, 1.2834900", \
                        "0.5636460, 0.5689210, 0.5810980, 0.6073930, 0.6727060, 0.8642150, 1.4194800", \
                        "0.8000150, 0.8054060, 0.8174000, 0.8420190, 0.9045140, 1.0949900, 1.6622400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0268025, 0.0303281, 0.0390020, 0.0590553, 0.1071540, 0.2458540, 0.6759040", \
                        "0.0268100, 0.0303264, 0.0390061, 0.0590476, 0.1070750, 0.2466840, 0.6735770", \
                        "0.0268136, 0.0303237, 0.0390175, 0.0589735, 0.1071200, 0.2461380, 0.6745750", \
                        "0.0268196, 0.0303295, 0.0390527, 0.0590763, 0.1068300, 0.2461140, 0.6754960", \
                        "0.0268907, 0.0304231, 0.0391250, 0.0592022, 0.1070430, 0.2462650, 0.6762400", \
                        "0.0272270, 0.0307454, 0.0394241, 0.0594219, 0.1066920, 0.2463220, 0.6767260", \
                        "0.0286251, 0.0321894, 0.0408913, 0.0608223, 0.1084310, 0.2462880, 0.6716010");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0303255, 0.0347572, 0.0460717, 0.0765179, 0.1671850, 0.4496240, 1.2897100", \
                        "0.0303261, 0.0347361, 0.0460999, 0.0765505, 0.1672440, 0.4498360, 1.2896700", \
                        "0.0303171, 0.0347349, 0.0460970, 0.0765529, 0.1672740, 0.4497640, 1.2893300", \
                        "0.0303035, 0.0347524, 0.0460750, 0.0765722, 0.1671630, 0.4493350, 1.2892600", \
                        "0.0303403, 0.0347915, 0.0461362, 0.0765853, 0.1672820, 0.4497470, 1.2882000", \
                        "0.0312279, 0.0356077, 0.0469720, 0.0772703, 0.1677120, 0.4498400, 1.2895600", \
                        "0.0346291, 0.0393575, 0.0507599, 0.0801987, 0.1686950, 0.4497210, 1.2895300");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0259043, 0.0237811, 0.0184525, 0.0044619, -0.0344707, -0.1475716, -0.4799340", \
                        "0.0256495, 0.0237362, 0.0184141, 0.0045634, -0.0341184, -0.1475066, -0.4802200", \
                        "0.0256199, 0.0236516, 0.0183342, 0.0044694, -0.0342732, -0.1477208, -0.4802760", \
                        "0.0255195, 0.0235206, 0.0182091, 0.0043337, -0.0344210, -0.1477865, -0.4804902", \
                        "0.0254911, 0.0234848, 0.0181812, 0.0042925, -0.0345150, -0.1477915, -0.4804790", \
                        "0.0261396, 0.0240925, 0.0186947, 0.0046424, -0.0343535, -0.1477364, -0.4801538", \
                        "0.0298447, 0.0275841, 0.0216455, 0.0066701, -0.0330004, -0.1466908, -0.4788306");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0146442, 0.0161849, 0.0208018, 0.0344859, 0.0742533, 0.1890502, 0.5213331", \
                        "0.0146123, 0.0161825, 0.0207991, 0.0343924, 0.0740357, 0.1889278, 0.5211855", \
                        "0.0145911, 0.0161541, 0.0207646, 0.0343543, 0.0738184, 0.1887892, 0.5214357", \
                        "0.0145072, 0.0160609, 0.0206618, 0.0342196, 0.0738092, 0.1885372, 0.5206599", \
                        "0.0145333, 0.0160591, 0.0206033, 0.0340306, 0.0733520, 0.1868542, 0.5189121", \
                        "0.0150555, 0.0165157, 0.0209361, 0.0341599, 0.0732703, 0.1878442, 0.5143977", \
                        "0.0168706, 0.0182061, 0.0224315, 0.0353385, 0.0740096, 0.1879810, 0.5187033");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2862870, 0.2936590, 0.3110330, 0.3472190, 0.4184630, 0.5615100, 0.9055080", \
                        "0.2893900, 0.2967810, 0.3141890, 0.3506150, 0.4211730, 0.5641240, 0.9101100", \
                        "0.2985460, 0.3059240, 0.3233380, 0.3598610, 0.4305210, 0.5716440, 0.9173420", \
                        "0.3226220, 0.3299990, 0.3474190, 0.3839430, 0.4547380, 0.5969290, 0.9362860", \
                        "0.3829150, 0.3902920, 0.4077290, 0.4442370, 0.5150780, 0.6581850, 1.0003800", \
                        "0.5254110, 0.5329020, 0.5505190, 0.5871530, 0.6581840, 0.8015330, 1.1439900", \
                        "0.7666390, 0.7755460, 0.7965420, 0.8395790, 0.9192260, 1.0706500, 1.4203500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1109190, 0.1164460, 0.1296250, 0.1592620, 0.2301770, 0.4251680, 0.9906260", \
                        "0.1164890, 0.1220250, 0.1352210, 0.1648270, 0.2350220, 0.4299310, 0.9958320", \
                        "0.1273750, 0.1329220, 0.1461510, 0.1758940, 0.2471900, 0.4412380, 1.0079500", \
                        "0.1478080, 0.1533550, 0.1665870, 0.1963170, 0.2674950, 0.4636650, 1.0344600", \
                        "0.1868220, 0.1926700, 0.2064770, 0.2368770, 0.3081990, 0.5035970, 1.0702400", \
                        "0.2452150, 0.2521070, 0.2681180, 0.3015690, 0.3752610, 0.5709160, 1.1383900", \
                        "0.3087450, 0.3172740, 0.3376340, 0.3790430, 0.4594250, 0.6562310, 1.2236200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0476487, 0.0519149, 0.0625785, 0.0869274, 0.1412650, 0.2794870, 0.6934530", \
                        "0.0476482, 0.0519169, 0.0625772, 0.0869419, 0.1413660, 0.2799340, 0.6936910", \
                        "0.0476487, 0.0519210, 0.0625812, 0.0869443, 0.1412740, 0.2799240, 0.6918300", \
                        "0.0476518, 0.0519161, 0.0625821, 0.0869709, 0.1411400, 0.2795200, 0.6906380", \
                        "0.0476577, 0.0519260, 0.0625774, 0.0870088, 0.1412490, 0.2794500, 0.6933800", \
                        "0.0505719, 0.0546240, 0.0648428, 0.0886357, 0.1423170, 0.2804080, 0.6934150", \
                        "0.0717774, 0.0760723, 0.0867719, 0.1106190, 0.1622560, 0.2951270, 0.7014740");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0270725, 0.0315117, 0.0429819, 0.0738292, 0.1659020, 0.4495870, 1.2886600", \
                        "0.0271312, 0.0315583, 0.0430367, 0.0738403, 0.1661340, 0.4495960, 1.2890000", \
                        "0.0271946, 0.0316076, 0.0430627, 0.0739890, 0.1661760, 0.4495850, 1.2895100", \
                        "0.0272538, 0.0316632, 0.0431382, 0.0740041, 0.1661460, 0.4495590, 1.2894100", \
                        "0.0294691, 0.0339954, 0.0454657, 0.0758668, 0.1668050, 0.4497600, 1.2876900", \
                        "0.0367107, 0.0417196, 0.0537650, 0.0832946, 0.1712580, 0.4505470, 1.2877300", \
                        "0.0502055, 0.0567515, 0.0717181, 0.1021970, 0.1830240, 0.4537180, 1.2889700");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0152436, 0.0136264, 0.0090682, -0.0039588, -0.0422039, -0.1548648, -0.4882086", \
                        "0.0152075, 0.0135971, 0.0090403, -0.0040135, -0.0423457, -0.1551357, -0.4882383", \
                        "0.0151671, 0.0135523, 0.0089935, -0.0040609, -0.0424572, -0.1550889, -0.4883778", \
                        "0.0150903, 0.0134738, 0.0089113, -0.0041626, -0.0425528, -0.1555497, -0.4885587", \
                        "0.0152025, 0.0135635, 0.0089489, -0.0042330, -0.0427801, -0.1567503, -0.4892841", \
                        "0.0157543, 0.0140701, 0.0093691, -0.0039593, -0.0426726, -0.1561212, -0.4919256", \
                        "0.0172788, 0.0155067, 0.0106508, -0.0028992, -0.0418908, -0.1555317, -0.4888602");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0216845, 0.0231258, 0.0275972, 0.0410866, 0.0803273, 0.1949130, 0.5274981", \
                        "0.0216116, 0.0230838, 0.0275824, 0.0410743, 0.0803811, 0.1945548, 0.5275881", \
                        "0.0215462, 0.0230136, 0.0275104, 0.0409916, 0.0803356, 0.1949607, 0.5275296", \
                        "0.0214875, 0.0229588, 0.0274481, 0.0409159, 0.0802661, 0.1947294, 0.5271930", \
                        "0.0215473, 0.0230014, 0.0274642, 0.0408738, 0.0801985, 0.1942767, 0.5271840", \
                        "0.0223250, 0.0236844, 0.0279625, 0.0411542, 0.0802938, 0.1945890, 0.5274297", \
                        "0.0242967, 0.0255254, 0.0294991, 0.0422104, 0.0810502, 0.1952991, 0.5240223");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2566930, 0.2616060, 0.2731040, 0.2966030, 0.3466260, 0.4679010, 0.8023500", \
                        "0.2610910, 0.2660080, 0.2775330, 0.3011140, 0.3507340, 0.4713420, 0.8072830", \
                        "0.2713770, 0.2762950, 0.2878300, 0.3114700, 0.3613370, 0.4810410, 0.8124790", \
                        "0.2953720, 0.3002890, 0.3118290, 0.3354690, 0.3855840, 0.5062740, 0.8396090", \
                        "0.3492600, 0.3540890, 0.3654830, 0.3889990, 0.4390800, 0.5601250, 0.8935370", \
                        "0.4366620, 0.4410390, 0.4514510, 0.4736550, 0.5227760, 0.6435110, 0.9802640", \
                        "0.5500800, 0.5542870, 0.5637010, 0.5831730, 0.6301070, 0.7498690, 1.0823500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2903940, 0.2957840, 0.3083880, 0.3353940, 0.4016910, 0.5951830, 1.1662900", \
                        "0.2953870, 0.3008630, 0.3134890, 0.3407190, 0.4064030, 0.5997880, 1.1704100", \
                        "0.3073180, 0.3127590, 0.3253990, 0.3526730, 0.4185990, 0.6099410, 1.1881100", \
                        "0.3362730, 0.3417160, 0.3543670, 0.3816640, 0.4477420, 0.6403950, 1.2038800", \
                        "0.4052070, 0.4106610, 0.4233240, 0.4506790, 0.5168370, 0.7092550, 1.2700200", \
                        "0.5468980, 0.5521960, 0.5644560, 0.5909330, 0.6559680, 0.8471120, 1.4053500", \
                        "0.7683780, 0.7737390, 0.7857160, 0.8102460, 0.8719810, 1.0627600, 1.6256000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0268028, 0.0303192, 0.0389960, 0.0589386, 0.1067990, 0.2465210, 0.6736050", \
                        "0.0268020, 0.0303155, 0.0390018, 0.0590164, 0.1066570, 0.2464590, 0.6742040", \
                        "0.0267964, 0.0303103, 0.0390110, 0.0590024, 0.1067040, 0.2467500, 0.6761450", \
                        "0.0268119, 0.0303341, 0.0389840, 0.0590164, 0.1070140, 0.2461940, 0.6741760", \
                        "0.0268809, 0.0304022, 0.0390905, 0.0591622, 0.1071420, 0.2462270, 0.6752000", \
                        "0.0273953, 0.0309007, 0.0395954, 0.0596855, 0.1072760, 0.2463760, 0.6761550", \
                        "0.0288203, 0.0325507, 0.0412980, 0.0613829, 0.1087950, 0.2470760, 0.6714610");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0308573, 0.0352936, 0.0466197, 0.0770764, 0.1676360, 0.4502800, 1.2898300", \
                        "0.0308518, 0.0352789, 0.0465810, 0.0770535, 0.1678570, 0.4499280, 1.2898800", \
                        "0.0308430, 0.0352709, 0.0465859, 0.0770475, 0.1678770, 0.4502230, 1.2898800", \
                        "0.0308153, 0.0352331, 0.0465724, 0.0769669, 0.1677950, 0.4502200, 1.2882900", \
                        "0.0307870, 0.0352130, 0.0465516, 0.0770089, 0.1679090, 0.4495850, 1.2885400", \
                        "0.0315949, 0.0360308, 0.0472926, 0.0776025, 0.1683060, 0.4498750, 1.2893300", \
                        "0.0347506, 0.0392601, 0.0506957, 0.0801721, 0.1689860, 0.4502360, 1.2897100");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
