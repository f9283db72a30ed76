/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 49d3fd286269cc0c */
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
            value : 5.6550880;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 5.6636960;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 5.6602880;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.9419680;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 5.6551040;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 2.4855040;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 2.1315680;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.5455552;
            when : "A&B&C";
        }
        cell_leakage_power : 3.8423464;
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
            capacitance : 0.0040419;
            direction : "input";
            fall_capacitance : 0.0040558;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040281;
        }
        pin ("B") {
            capacitance : 0.0036124;
            direction : "input";
            fall_capacitance : 0.0036189;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036059;
        }
        pin ("C") {
            capacitance : 0.0017582;
            direction : "input";
            fall_capacitance : 0.0017660;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017503;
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
                    values("0.0224197, 0.0206058, 0.0155983, -0.0000042, -0.0521935, -0.2268264, -0.8027624", \
                        "0.0220765, 0.0205765, 0.0157119, -0.0000772, -0.0522420, -0.2270208, -0.8028160", \
                        "0.0220402, 0.0205045, 0.0156165, -0.0001277, -0.0524108, -0.2267658, -0.8026811", \
                        "0.0219002, 0.0203301, 0.0154240, -0.0003495, -0.0526545, -0.2272565, -0.8033885", \
                        "0.0219446, 0.0203188, 0.0153483, -0.0005591, -0.0529615, -0.2271152, -0.8032037", \
                        "0.0232102, 0.0214700, 0.0162223, -0.0000185, -0.0526924, -0.2268883, -0.8030688", \
                        "0.0281426, 0.0262065, 0.0204279, 0.0034350, -0.0498433, -0.2242499, -0.7997568");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0109544, 0.0123611, 0.0173338, 0.0339395, 0.0871830, 0.2623664, 0.8387584", \
                        "0.0107624, 0.0122441, 0.0171549, 0.0335063, 0.0872086, 0.2621632, 0.8381504", \
                        "0.0106408, 0.0121095, 0.0170032, 0.0332486, 0.0867462, 0.2617600, 0.8376064", \
                        "0.0104515, 0.0119074, 0.0167906, 0.0330259, 0.0868646, 0.2612704, 0.8373184", \
                        "0.0104680, 0.0118844, 0.0167063, 0.0327763, 0.0855990, 0.2607280, 0.8372384", \
                        "0.0114733, 0.0128148, 0.0174677, 0.0333011, 0.0863254, 0.2614016, 0.8334944", \
                        "0.0157810, 0.0169617, 0.0212984, 0.0366591, 0.0890262, 0.2642960, 0.8324064");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.3097550, 0.3190890, 0.3454430, 0.4053610, 0.5385950, 0.8886600, 2.0026700", \
                        "0.3149860, 0.3255310, 0.3521420, 0.4114890, 0.5441420, 0.8963560, 2.0097600", \
                        "0.3316580, 0.3421680, 0.3688230, 0.4286300, 0.5604320, 0.9121020, 2.0261300", \
                        "0.3743670, 0.3846720, 0.4113230, 0.4711060, 0.6041180, 0.9601740, 2.0589100", \
                        "0.4896580, 0.5002320, 0.5278620, 0.5887480, 0.7224620, 1.0706900, 2.1442200", \
                        "0.6938320, 0.7065800, 0.7393140, 0.8104930, 0.9586860, 1.3220100, 2.4322700", \
                        "0.9664500, 0.9830390, 1.0253000, 1.1161900, 1.2928500, 1.6786700, 2.8185400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2185690, 0.2287960, 0.2546900, 0.3156320, 0.4720620, 0.9576330, 2.5445300", \
                        "0.2258660, 0.2361420, 0.2621940, 0.3224580, 0.4781650, 0.9625620, 2.5519800", \
                        "0.2464320, 0.2567100, 0.2828230, 0.3436750, 0.4967140, 0.9775720, 2.5665000", \
                        "0.2981750, 0.3084630, 0.3345760, 0.3953780, 0.5523890, 1.0388400, 2.6263400", \
                        "0.4302100, 0.4412590, 0.4689430, 0.5317180, 0.6889510, 1.1769700, 2.7461700", \
                        "0.6898460, 0.7038240, 0.7385010, 0.8118030, 0.9772860, 1.4638900, 3.0909100", \
                        "1.1395700, 1.1582500, 1.2062000, 1.3076400, 1.5010400, 1.9955300, 3.6029900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0481222, 0.0549164, 0.0730631, 0.1189950, 0.2482940, 0.6725790, 2.1352300", \
                        "0.0481339, 0.0549052, 0.0730673, 0.1190570, 0.2465320, 0.6735620, 2.1459800", \
                        "0.0481397, 0.0549117, 0.0730850, 0.1190120, 0.2457750, 0.6754980, 2.1488600", \
                        "0.0481516, 0.0549067, 0.0730793, 0.1191760, 0.2482290, 0.6755060, 2.1429200", \
                        "0.0519065, 0.0587024, 0.0767322, 0.1216010, 0.2481930, 0.6741060, 2.1452300", \
                        "0.0691062, 0.0767591, 0.0966588, 0.1453760, 0.2716200, 0.6879650, 2.1542600", \
                        "0.1071570, 0.1163370, 0.1402160, 0.1946250, 0.3197680, 0.7223560, 2.1609500");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0462240, 0.0535385, 0.0740629, 0.1339550, 0.3369740, 1.0428900, 3.3960600", \
                        "0.0462454, 0.0535919, 0.0740941, 0.1337240, 0.3357620, 1.0420000, 3.3962800", \
                        "0.0462548, 0.0535930, 0.0740276, 0.1341530, 0.3354220, 1.0427600, 3.3978200", \
                        "0.0462622, 0.0536519, 0.0741253, 0.1336300, 0.3365620, 1.0426800, 3.3948500", \
                        "0.0512581, 0.0588772, 0.0794116, 0.1379740, 0.3379470, 1.0425600, 3.3874800", \
                        "0.0699128, 0.0791339, 0.1018220, 0.1592430, 0.3502340, 1.0433400, 3.3958800", \
                        "0.1078410, 0.1208220, 0.1523080, 0.2183680, 0.3890890, 1.0537900, 3.3916900");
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
                    values("0.0213594, 0.0196258, 0.0147155, -0.0009921, -0.0532130, -0.2278901, -0.8038581", \
                        "0.0210774, 0.0196066, 0.0147391, -0.0009370, -0.0535233, -0.2277288, -0.8039824", \
                        "0.0210928, 0.0195700, 0.0146746, -0.0010498, -0.0534463, -0.2277531, -0.8036883", \
                        "0.0209955, 0.0194364, 0.0145503, -0.0012132, -0.0534970, -0.2281730, -0.8043256", \
                        "0.0210659, 0.0194583, 0.0144906, -0.0013927, -0.0538276, -0.2280672, -0.8041208", \
                        "0.0222765, 0.0205549, 0.0153021, -0.0009444, -0.0536338, -0.2278656, -0.8041261", \
                        "0.0271910, 0.0252484, 0.0194392, 0.0024020, -0.0509005, -0.2253568, -0.8010053");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0122168, 0.0135044, 0.0184368, 0.0350247, 0.0883542, 0.2642688, 0.8398144", \
                        "0.0117995, 0.0132867, 0.0181901, 0.0345359, 0.0882870, 0.2633312, 0.8392224", \
                        "0.0116313, 0.0131064, 0.0179808, 0.0342174, 0.0877318, 0.2628016, 0.8387904", \
                        "0.0114227, 0.0128701, 0.0177365, 0.0339844, 0.0879430, 0.2623184, 0.8383904", \
                        "0.0114555, 0.0128507, 0.0176635, 0.0337145, 0.0865974, 0.2616896, 0.8382784", \
                        "0.0125742, 0.0138972, 0.0185421, 0.0343591, 0.0873686, 0.2625984, 0.8349344", \
                        "0.0170856, 0.0182668, 0.0226061, 0.0379519, 0.0903222, 0.2658176, 0.8343424");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.3007120, 0.3089010, 0.3351420, 0.3949940, 0.5288680, 0.8801060, 1.9937100", \
                        "0.3052850, 0.3159550, 0.3424950, 0.4019250, 0.5351820, 0.8876780, 2.0000100", \
                        "0.3239240, 0.3345060, 0.3611260, 0.4208880, 0.5524310, 0.9054890, 2.0184300", \
                        "0.3692750, 0.3794790, 0.4059850, 0.4658480, 0.5995550, 0.9563040, 2.0557700", \
                        "0.4855590, 0.4958710, 0.5235470, 0.5846220, 0.7190330, 1.0680200, 2.1428200", \
                        "0.6846870, 0.6973630, 0.7304090, 0.8025630, 0.9522940, 1.3172600, 2.4278600", \
                        "0.9405280, 0.9574310, 1.0006300, 1.0940300, 1.2751600, 1.6648900, 2.8003400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2202350, 0.2306360, 0.2568560, 0.3179650, 0.4747910, 0.9598580, 2.5477200", \
                        "0.2272340, 0.2376350, 0.2639590, 0.3245150, 0.4803640, 0.9655510, 2.5559700", \
                        "0.2458420, 0.2562620, 0.2826310, 0.3437490, 0.4983230, 0.9793490, 2.5691700", \
                        "0.2960220, 0.3064400, 0.3327990, 0.3938550, 0.5509130, 1.0368800, 2.6259000", \
                        "0.4278030, 0.4389520, 0.4668190, 0.5297230, 0.6872020, 1.1751000, 2.7473300", \
                        "0.6908360, 0.7048230, 0.7393620, 0.8120100, 0.9768020, 1.4637500, 3.0960200", \
                        "1.1552200, 1.1738100, 1.2213700, 1.3205900, 1.5101600, 2.0035600, 3.6146200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0476043, 0.0544088, 0.0725870, 0.1186900, 0.2479970, 0.6751170, 2.1441600", \
                        "0.0476073, 0.0543745, 0.0725777, 0.1185320, 0.2477630, 0.6722930, 2.1465600", \
                        "0.0476082, 0.0544091, 0.0726584, 0.1186420, 0.2472000, 0.6753470, 2.1482200", \
                        "0.0476332, 0.0544340, 0.0726211, 0.1188590, 0.2477790, 0.6752620, 2.1433900", \
                        "0.0516725, 0.0585620, 0.0767050, 0.1215430, 0.2487890, 0.6734770, 2.1444600", \
                        "0.0698030, 0.0775769, 0.0978030, 0.1468550, 0.2720600, 0.6887480, 2.1530700", \
                        "0.1099880, 0.1191810, 0.1437250, 0.1995230, 0.3283420, 0.7278970, 2.1640700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0472227, 0.0546220, 0.0750104, 0.1344790, 0.3374650, 1.0424100, 3.3914400", \
                        "0.0471852, 0.0545551, 0.0749552, 0.1343620, 0.3363850, 1.0431500, 3.3971900", \
                        "0.0471680, 0.0545434, 0.0749057, 0.1347910, 0.3362870, 1.0435100, 3.3982400", \
                        "0.0471513, 0.0545021, 0.0748628, 0.1342950, 0.3373680, 1.0430800, 3.3975900", \
                        "0.0520946, 0.0595697, 0.0800646, 0.1385520, 0.3384810, 1.0433700, 3.3884500", \
                        "0.0703774, 0.0794342, 0.1016660, 0.1583950, 0.3498710, 1.0439500, 3.3960600", \
                        "0.1076140, 0.1204030, 0.1512890, 0.2137190, 0.3854420, 1.0534700, 3.3929400");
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
                    values("0.0211472, 0.0194421, 0.0144037, -0.0012580, -0.0537581, -0.2281843, -0.8037691", \
                        "0.0209078, 0.0194081, 0.0145352, -0.0011540, -0.0535119, -0.2279966, -0.8041126", \
                        "0.0208525, 0.0193162, 0.0144135, -0.0013658, -0.0537047, -0.2281046, -0.8039701", \
                        "0.0206635, 0.0190956, 0.0141939, -0.0015943, -0.0539412, -0.2285197, -0.8047597", \
                        "0.0208118, 0.0191953, 0.0142067, -0.0017159, -0.0541957, -0.2282606, -0.8046538", \
                        "0.0229805, 0.0211684, 0.0157855, -0.0006186, -0.0534097, -0.2275365, -0.8034219", \
                        "0.0293917, 0.0273676, 0.0213603, 0.0040009, -0.0495223, -0.2240408, -0.8000901");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0099897, 0.0114735, 0.0164863, 0.0330455, 0.0864870, 0.2616928, 0.8369184", \
                        "0.0099564, 0.0114385, 0.0163744, 0.0327823, 0.0863926, 0.2612080, 0.8372384", \
                        "0.0098340, 0.0113100, 0.0162355, 0.0325385, 0.0862870, 0.2607792, 0.8368704", \
                        "0.0095858, 0.0110587, 0.0159768, 0.0322844, 0.0860918, 0.2604352, 0.8361184", \
                        "0.0095836, 0.0110218, 0.0158541, 0.0319604, 0.0851158, 0.2597472, 0.8359424", \
                        "0.0106684, 0.0120230, 0.0166837, 0.0325217, 0.0855142, 0.2589088, 0.8287424", \
                        "0.0153516, 0.0165162, 0.0208349, 0.0361886, 0.0885222, 0.2629888, 0.8259264");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2948030, 0.3051420, 0.3317760, 0.3912660, 0.5237760, 0.8743840, 1.9884600", \
                        "0.3003510, 0.3107510, 0.3373490, 0.3968230, 0.5286740, 0.8797180, 1.9910800", \
                        "0.3159280, 0.3263120, 0.3529480, 0.4125810, 0.5442860, 0.8945280, 2.0063100", \
                        "0.3634560, 0.3738420, 0.4004640, 0.4601500, 0.5921690, 0.9394750, 2.0426100", \
                        "0.5052110, 0.5158720, 0.5430090, 0.6031780, 0.7359610, 1.0817200, 2.1616900", \
                        "0.7457390, 0.7593290, 0.7934480, 0.8656780, 1.0124200, 1.3736000, 2.4688900", \
                        "1.0268900, 1.0446200, 1.0899100, 1.1866900, 1.3677300, 1.7499000, 2.8838800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1886880, 0.1994130, 0.2269990, 0.2907640, 0.4499820, 0.9336180, 2.5207500", \
                        "0.1968710, 0.2076440, 0.2352780, 0.2986860, 0.4570940, 0.9415210, 2.5290900", \
                        "0.2174140, 0.2281810, 0.2558740, 0.3197350, 0.4756500, 0.9569990, 2.5447900", \
                        "0.2687130, 0.2794130, 0.3069820, 0.3706860, 0.5305140, 1.0167700, 2.6061900", \
                        "0.3948960, 0.4060170, 0.4346310, 0.5011900, 0.6625780, 1.1454700, 2.7390800", \
                        "0.6346820, 0.6489260, 0.6845070, 0.7604410, 0.9323610, 1.4226900, 3.0117200", \
                        "1.0417000, 1.0606000, 1.1100500, 1.2161400, 1.4189800, 1.9199400, 3.5182600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0481367, 0.0549207, 0.0730540, 0.1190660, 0.2474800, 0.6753970, 2.1484200", \
                        "0.0481307, 0.0549286, 0.0730780, 0.1190720, 0.2482370, 0.6728020, 2.1453600", \
                        "0.0481377, 0.0549156, 0.0730902, 0.1189810, 0.2480930, 0.6752360, 2.1499500", \
                        "0.0481546, 0.0549276, 0.0731321, 0.1186160, 0.2465680, 0.6757010, 2.1392400", \
                        "0.0515878, 0.0582338, 0.0759156, 0.1205520, 0.2477110, 0.6750760, 2.1435300", \
                        "0.0783086, 0.0856372, 0.1047670, 0.1496280, 0.2717550, 0.6828290, 2.1546100", \
                        "0.1254720, 0.1344790, 0.1587510, 0.2120070, 0.3301660, 0.7187260, 2.1511900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0466436, 0.0549325, 0.0771304, 0.1380120, 0.3382320, 1.0422100, 3.3961900", \
                        "0.0466503, 0.0549384, 0.0771127, 0.1381530, 0.3395040, 1.0378400, 3.3833300", \
                        "0.0466281, 0.0548470, 0.0770446, 0.1379340, 0.3393520, 1.0376600, 3.3820000", \
                        "0.0463480, 0.0545998, 0.0768450, 0.1381560, 0.3387940, 1.0379400, 3.3888200", \
                        "0.0508767, 0.0590988, 0.0819415, 0.1440720, 0.3411510, 1.0405300, 3.3959300", \
                        "0.0711459, 0.0807623, 0.1045870, 0.1644910, 0.3572590, 1.0464200, 3.3918800", \
                        "0.1111540, 0.1247510, 0.1586250, 0.2287300, 0.4042800, 1.0668700, 3.3907900");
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
                    values("0.0193683, 0.0176701, 0.0127155, -0.0029812, -0.0552197, -0.2300310, -0.8067227", \
                        "0.0191526, 0.0176545, 0.0127963, -0.0029884, -0.0553135, -0.2298725, -0.8065598", \
                        "0.0191547, 0.0176129, 0.0127378, -0.0029953, -0.0553141, -0.2298488, -0.8059662", \
                        "0.0190523, 0.0174879, 0.0125909, -0.0031645, -0.0555639, -0.2301667, -0.8064067", \
                        "0.0191691, 0.0175685, 0.0125767, -0.0033383, -0.0557548, -0.2299440, -0.8063923", \
                        "0.0204274, 0.0187140, 0.0134416, -0.0028269, -0.0555325, -0.2297189, -0.8060517", \
                        "0.0255341, 0.0236161, 0.0177653, 0.0006199, -0.0527191, -0.2271651, -0.8030717");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0132609, 0.0145396, 0.0194613, 0.0359772, 0.0891894, 0.2646432, 0.8410144", \
                        "0.0129849, 0.0144716, 0.0193623, 0.0356907, 0.0893526, 0.2643904, 0.8404224", \
                        "0.0128698, 0.0143357, 0.0192189, 0.0354671, 0.0889974, 0.2640176, 0.8400704", \
                        "0.0126056, 0.0140495, 0.0189208, 0.0351532, 0.0890262, 0.2635664, 0.8396704", \
                        "0.0127346, 0.0141220, 0.0188869, 0.0348987, 0.0876342, 0.2628960, 0.8394144", \
                        "0.0143760, 0.0156521, 0.0202205, 0.0359111, 0.0887478, 0.2653856, 0.8388704", \
                        "0.0200126, 0.0210332, 0.0252040, 0.0404574, 0.0925334, 0.2676192, 0.8402624");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2587200, 0.2661730, 0.2946640, 0.3603530, 0.5031010, 0.8662270, 1.9780300", \
                        "0.2627530, 0.2743930, 0.3034630, 0.3685550, 0.5111360, 0.8712320, 1.9832200", \
                        "0.2825780, 0.2939410, 0.3230630, 0.3882830, 0.5290400, 0.8909050, 2.0026000", \
                        "0.3297190, 0.3406550, 0.3695580, 0.4347020, 0.5771530, 0.9416630, 2.0406700", \
                        "0.4432200, 0.4540980, 0.4837100, 0.5515570, 0.6960030, 1.0565300, 2.1336700", \
                        "0.6289500, 0.6418230, 0.6754590, 0.7497000, 0.9090920, 1.2884800, 2.4098100", \
                        "0.8538230, 0.8711530, 0.9155700, 1.0114800, 1.1989300, 1.6063600, 2.7423600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2156370, 0.2260170, 0.2521970, 0.3132840, 0.4702280, 0.9561350, 2.5452200", \
                        "0.2228300, 0.2332410, 0.2595360, 0.3200040, 0.4760940, 0.9616560, 2.5523200", \
                        "0.2425140, 0.2529300, 0.2792890, 0.3401560, 0.4953330, 0.9780800, 2.5681400", \
                        "0.2986570, 0.3090800, 0.3354420, 0.3964200, 0.5528570, 1.0328300, 2.6241000", \
                        "0.4522650, 0.4636640, 0.4917030, 0.5542550, 0.7110620, 1.1980200, 2.7778000", \
                        "0.7259810, 0.7414590, 0.7797870, 0.8568250, 1.0218400, 1.5106300, 3.1631200", \
                        "1.1830300, 1.2032700, 1.2558600, 1.3656100, 1.5635200, 2.0542400, 3.6710200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0504898, 0.0581525, 0.0784418, 0.1276120, 0.2587740, 0.6826920, 2.1357200", \
                        "0.0504628, 0.0581601, 0.0785174, 0.1277580, 0.2589210, 0.6795920, 2.1489900", \
                        "0.0504273, 0.0581124, 0.0784495, 0.1278890, 0.2594600, 0.6823370, 2.1399300", \
                        "0.0501411, 0.0578183, 0.0781680, 0.1276820, 0.2586250, 0.6824000, 2.1513600", \
                        "0.0535628, 0.0612782, 0.0823870, 0.1334630, 0.2622240, 0.6798210, 2.1453500", \
                        "0.0713144, 0.0792302, 0.1001380, 0.1522580, 0.2895380, 0.7056730, 2.1554200", \
                        "0.1139710, 0.1238590, 0.1490810, 0.2056690, 0.3411470, 0.7485990, 2.1833800");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0472512, 0.0546168, 0.0750876, 0.1348800, 0.3380000, 1.0444900, 3.3996500", \
                        "0.0472024, 0.0545494, 0.0749447, 0.1346940, 0.3366790, 1.0428700, 3.3965900", \
                        "0.0471936, 0.0545493, 0.0749806, 0.1346390, 0.3362230, 1.0435900, 3.3984500", \
                        "0.0471618, 0.0545660, 0.0750212, 0.1343760, 0.3372310, 1.0425700, 3.3985200", \
                        "0.0545890, 0.0618347, 0.0811777, 0.1382290, 0.3377320, 1.0441400, 3.3985100", \
                        "0.0813305, 0.0910951, 0.1144640, 0.1670140, 0.3512300, 1.0456800, 3.3974500", \
                        "0.1251890, 0.1385720, 0.1726560, 0.2383340, 0.3969650, 1.0582000, 3.3958800");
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
                    values("0.0173605, 0.0157234, 0.0108587, -0.0049178, -0.0571124, -0.2319210, -0.8076565", \
                        "0.0172693, 0.0157409, 0.0108624, -0.0048722, -0.0573948, -0.2319560, -0.8084258", \
                        "0.0172096, 0.0156650, 0.0107735, -0.0049610, -0.0573546, -0.2320362, -0.8077642", \
                        "0.0170962, 0.0155381, 0.0106514, -0.0051281, -0.0575423, -0.2320290, -0.8081242", \
                        "0.0173787, 0.0157663, 0.0107696, -0.0051722, -0.0576493, -0.2317440, -0.8080128", \
                        "0.0196306, 0.0178239, 0.0124183, -0.0040137, -0.0568346, -0.2310730, -0.8069078", \
                        "0.0261146, 0.0240341, 0.0179805, 0.0005545, -0.0530113, -0.2275646, -0.8032694");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0119566, 0.0134264, 0.0183808, 0.0348095, 0.0878630, 0.2633184, 0.8388384", \
                        "0.0119437, 0.0134176, 0.0183322, 0.0346993, 0.0882454, 0.2638800, 0.8389184", \
                        "0.0118657, 0.0133369, 0.0182535, 0.0345604, 0.0882806, 0.2638224, 0.8387424", \
                        "0.0117132, 0.0131804, 0.0180813, 0.0343678, 0.0881110, 0.2632784, 0.8380224", \
                        "0.0121083, 0.0135146, 0.0182829, 0.0342679, 0.0871558, 0.2621088, 0.8385344", \
                        "0.0140190, 0.0153002, 0.0198322, 0.0355049, 0.0883510, 0.2633120, 0.8350624", \
                        "0.0202960, 0.0213239, 0.0253778, 0.0404361, 0.0924870, 0.2674816, 0.8278624");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2649210, 0.2752230, 0.3015970, 0.3612890, 0.4932190, 0.8464640, 1.9574100", \
                        "0.2710030, 0.2813370, 0.3078330, 0.3670140, 0.4993340, 0.8498150, 1.9574700", \
                        "0.2877470, 0.2980820, 0.3246440, 0.3841430, 0.5151070, 0.8663140, 1.9758500", \
                        "0.3372040, 0.3475510, 0.3740870, 0.4337340, 0.5658430, 0.9119350, 2.0157400", \
                        "0.4780160, 0.4887050, 0.5159720, 0.5764910, 0.7097080, 1.0577200, 2.1393800", \
                        "0.7042630, 0.7180040, 0.7526120, 0.8256640, 0.9732800, 1.3346700, 2.4331600", \
                        "0.9591300, 0.9771410, 1.0232100, 1.1216200, 1.3051200, 1.6884300, 2.8164800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1742030, 0.1853640, 0.2142970, 0.2790770, 0.4382900, 0.9230540, 2.5112300", \
                        "0.1814880, 0.1926850, 0.2216840, 0.2860790, 0.4450640, 0.9288700, 2.5143600", \
                        "0.2014420, 0.2126530, 0.2417220, 0.3064260, 0.4647040, 0.9459710, 2.5316000", \
                        "0.2586990, 0.2699000, 0.2989390, 0.3637210, 0.5227200, 0.9980660, 2.5844000", \
                        "0.4000230, 0.4129130, 0.4457300, 0.5145310, 0.6756990, 1.1618300, 2.7493300", \
                        "0.6379440, 0.6549240, 0.6998270, 0.7906530, 0.9656750, 1.4529600, 3.0915500", \
                        "1.0330900, 1.0548200, 1.1142500, 1.2469600, 1.4731400, 1.9736000, 3.5879300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0476143, 0.0544111, 0.0726211, 0.1187460, 0.2482810, 0.6750470, 2.1491300", \
                        "0.0476132, 0.0543947, 0.0725877, 0.1186960, 0.2455980, 0.6706860, 2.1472700", \
                        "0.0476093, 0.0543969, 0.0725226, 0.1183590, 0.2457830, 0.6735930, 2.1507900", \
                        "0.0476217, 0.0544421, 0.0726370, 0.1189700, 0.2482710, 0.6739760, 2.1358100", \
                        "0.0521172, 0.0587882, 0.0766774, 0.1218320, 0.2495860, 0.6722750, 2.1447400", \
                        "0.0800348, 0.0875197, 0.1067420, 0.1515790, 0.2737870, 0.6869860, 2.1535600", \
                        "0.1289790, 0.1382250, 0.1625540, 0.2166770, 0.3347300, 0.7221630, 2.1693000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0480484, 0.0570148, 0.0797854, 0.1396950, 0.3386150, 1.0424300, 3.3973400", \
                        "0.0480295, 0.0570206, 0.0797907, 0.1396510, 0.3393830, 1.0408300, 3.3923000", \
                        "0.0480470, 0.0569690, 0.0797363, 0.1396600, 0.3398020, 1.0403500, 3.3901800", \
                        "0.0480620, 0.0570467, 0.0799084, 0.1396550, 0.3384370, 1.0415100, 3.3934800", \
                        "0.0598932, 0.0694249, 0.0919781, 0.1479230, 0.3415140, 1.0419700, 3.3895800", \
                        "0.0882749, 0.1015240, 0.1327450, 0.1890980, 0.3630430, 1.0434900, 3.3959000", \
                        "0.1372350, 0.1538850, 0.2003970, 0.2824470, 0.4319260, 1.0652300, 3.3891300");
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
                    values("0.0170923, 0.0154623, 0.0105327, -0.0052287, -0.0571965, -0.2322618, -0.8086168", \
                        "0.0169822, 0.0154420, 0.0105575, -0.0051813, -0.0574847, -0.2322478, -0.8086597", \
                        "0.0169301, 0.0153671, 0.0104499, -0.0052957, -0.0576861, -0.2324355, -0.8086659", \
                        "0.0168248, 0.0152543, 0.0103415, -0.0054569, -0.0579495, -0.2324104, -0.8085606", \
                        "0.0172496, 0.0156132, 0.0105419, -0.0054685, -0.0579770, -0.2320350, -0.8084869", \
                        "0.0199090, 0.0180557, 0.0125074, -0.0040972, -0.0570329, -0.2312771, -0.8071686", \
                        "0.0270976, 0.0249666, 0.0187339, 0.0009652, -0.0528978, -0.2276672, -0.8039283");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0132392, 0.0146393, 0.0195591, 0.0359099, 0.0882278, 0.2641744, 0.8408224", \
                        "0.0131751, 0.0146441, 0.0195283, 0.0358271, 0.0891910, 0.2641264, 0.8399744", \
                        "0.0131290, 0.0145903, 0.0194733, 0.0357271, 0.0893270, 0.2639456, 0.8399104", \
                        "0.0129904, 0.0144457, 0.0193291, 0.0355587, 0.0894294, 0.2637344, 0.8394464", \
                        "0.0133262, 0.0147290, 0.0194941, 0.0354700, 0.0882006, 0.2634336, 0.8400704", \
                        "0.0151154, 0.0164002, 0.0209605, 0.0366236, 0.0894470, 0.2651104, 0.8383584", \
                        "0.0210582, 0.0220991, 0.0262424, 0.0413631, 0.0934758, 0.2686048, 0.8375744");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2470470, 0.2577200, 0.2870140, 0.3529200, 0.4932250, 0.8562860, 1.9667900", \
                        "0.2522430, 0.2637360, 0.2933100, 0.3587650, 0.5011820, 0.8601200, 1.9687600", \
                        "0.2689130, 0.2803450, 0.3099210, 0.3757470, 0.5165330, 0.8758070, 1.9857900", \
                        "0.3185680, 0.3299500, 0.3596160, 0.4254660, 0.5674400, 0.9225780, 2.0250000", \
                        "0.4561180, 0.4680790, 0.4989680, 0.5666650, 0.7101850, 1.0687300, 2.1549200", \
                        "0.6685410, 0.6842100, 0.7244790, 0.8083560, 0.9709240, 1.3445700, 2.4607200", \
                        "0.9092230, 0.9293740, 0.9828500, 1.0954900, 1.3033900, 1.7100100, 2.8380500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1944230, 0.2046520, 0.2305910, 0.2912300, 0.4476850, 0.9318530, 2.5193600", \
                        "0.2018260, 0.2120910, 0.2381020, 0.2983730, 0.4540720, 0.9388070, 2.5283500", \
                        "0.2220280, 0.2323020, 0.2583860, 0.3189630, 0.4737580, 0.9565030, 2.5462600", \
                        "0.2793750, 0.2896520, 0.3157460, 0.3764520, 0.5326070, 1.0100400, 2.6004000", \
                        "0.4298070, 0.4413390, 0.4695790, 0.5323500, 0.6892190, 1.1773500, 2.7583900", \
                        "0.6902970, 0.7060140, 0.7449220, 0.8231840, 0.9888960, 1.4757900, 3.1285500", \
                        "1.1204500, 1.1411100, 1.1949000, 1.3079400, 1.5106200, 2.0031900, 3.6222500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0519517, 0.0594317, 0.0798456, 0.1290480, 0.2604650, 0.6829780, 2.1389400", \
                        "0.0515642, 0.0594597, 0.0799768, 0.1291010, 0.2599210, 0.6783640, 2.1497200", \
                        "0.0516502, 0.0595230, 0.0800021, 0.1288130, 0.2589920, 0.6817470, 2.1439600", \
                        "0.0517503, 0.0596192, 0.0801820, 0.1292860, 0.2602890, 0.6818560, 2.1491000", \
                        "0.0588379, 0.0665580, 0.0866305, 0.1341050, 0.2625320, 0.6816790, 2.1431900", \
                        "0.0932017, 0.1020430, 0.1242210, 0.1715470, 0.2934340, 0.6980810, 2.1540200", \
                        "0.1533100, 0.1634220, 0.1906130, 0.2482000, 0.3709120, 0.7442610, 2.1477900");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0462310, 0.0535934, 0.0740068, 0.1339900, 0.3354770, 1.0431500, 3.3966700", \
                        "0.0462537, 0.0536069, 0.0740654, 0.1341230, 0.3369840, 1.0390900, 3.3870200", \
                        "0.0462295, 0.0535779, 0.0740774, 0.1335830, 0.3369270, 1.0403300, 3.3906800", \
                        "0.0462740, 0.0536251, 0.0741740, 0.1337410, 0.3365630, 1.0407500, 3.3926500", \
                        "0.0552148, 0.0625427, 0.0819745, 0.1389080, 0.3381280, 1.0426800, 3.3817300", \
                        "0.0827037, 0.0928931, 0.1165740, 0.1684910, 0.3519170, 1.0442000, 3.3969100", \
                        "0.1292170, 0.1427080, 0.1780710, 0.2455820, 0.4035150, 1.0561600, 3.3921400");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
