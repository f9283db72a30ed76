/* anvil_sc_hd anvil_sc_hd__hah_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9f83addab4b8734d */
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
    cell ("anvil_sc_hd__hah_1") {
        area : 45.0432;
        leakage_power () {
            value : 6.0712800;
            when : "!A&!B";
        }
        leakage_power () {
            value : 6.4630080;
            when : "!A&B";
        }
        leakage_power () {
            value : 5.9041440;
            when : "A&!B";
        }
        leakage_power () {
            value : 6.4644000;
            when : "A&B";
        }
        cell_leakage_power : 6.2257080;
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
            capacitance : 0.0032368;
            direction : "input";
            fall_capacitance : 0.0032416;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032319;
        }
        pin ("B") {
            capacitance : 0.0037988;
            direction : "input";
            fall_capacitance : 0.0038314;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037663;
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
                    values("0.0494919, 0.0481443, 0.0443998, 0.0334409, 0.0004124, -0.0966259, -0.3872539", \
                        "0.0493642, 0.0481672, 0.0444592, 0.0334301, 0.0006444, -0.0965211, -0.3870483", \
                        "0.0494243, 0.0481608, 0.0444265, 0.0334214, 0.0006020, -0.0967907, -0.3871747", \
                        "0.0493682, 0.0480864, 0.0443543, 0.0333405, 0.0006036, -0.0976075, -0.3869171", \
                        "0.0495063, 0.0482017, 0.0444298, 0.0333774, 0.0006532, -0.0962595, -0.3865219", \
                        "0.0517330, 0.0503468, 0.0464192, 0.0351518, 0.0022316, -0.0955499, -0.3852155", \
                        "0.0589320, 0.0574180, 0.0531957, 0.0413856, 0.0079356, -0.0901339, -0.3830091");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0457834, 0.0469931, 0.0507698, 0.0620919, 0.0952280, 0.1934584, 0.4829304", \
                        "0.0456866, 0.0469614, 0.0507166, 0.0619401, 0.0952056, 0.1934536, 0.4827176", \
                        "0.0456433, 0.0468802, 0.0506218, 0.0618192, 0.0949568, 0.1933776, 0.4825744", \
                        "0.0455545, 0.0467886, 0.0505299, 0.0617140, 0.0948896, 0.1928096, 0.4824128", \
                        "0.0457228, 0.0469495, 0.0506737, 0.0618255, 0.0949288, 0.1923744, 0.4827112", \
                        "0.0470640, 0.0482603, 0.0519174, 0.0629613, 0.0959320, 0.1938704, 0.4820880", \
                        "0.0515804, 0.0526901, 0.0561990, 0.0670091, 0.0997256, 0.1977560, 0.4863624");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2321840, 0.2422090, 0.2681700, 0.3297820, 0.4773290, 0.8370880, 1.7782100", \
                        "0.2390350, 0.2496830, 0.2758950, 0.3370010, 0.4841350, 0.8439250, 1.7833700", \
                        "0.2604660, 0.2708690, 0.2971050, 0.3586050, 0.5053300, 0.8637220, 1.8036900", \
                        "0.3224160, 0.3327380, 0.3588700, 0.4203640, 0.5680650, 0.9257790, 1.8626700", \
                        "0.4985320, 0.5092760, 0.5361060, 0.5980180, 0.7458540, 1.1024600, 2.0180000", \
                        "0.8332050, 0.8481180, 0.8845950, 0.9644850, 1.1340600, 1.5035400, 2.4437200", \
                        "1.3838400, 1.4055200, 1.4590800, 1.5749000, 1.8020300, 2.2210000, 3.1564500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.3138710, 0.3289020, 0.3667880, 0.4562370, 0.6824570, 1.2883300, 2.8983100", \
                        "0.3214260, 0.3364920, 0.3744580, 0.4634220, 0.6892450, 1.2948200, 2.9042700", \
                        "0.3412390, 0.3563140, 0.3943490, 0.4838290, 0.7087700, 1.3109300, 2.9217000", \
                        "0.3930310, 0.4082010, 0.4462270, 0.5356470, 0.7622440, 1.3689700, 2.9834100", \
                        "0.5418060, 0.5571240, 0.5952870, 0.6846130, 0.9107530, 1.5168900, 3.1102300", \
                        "0.8846660, 0.9027630, 0.9471890, 1.0461700, 1.2801300, 1.8889500, 3.4920200", \
                        "1.6058100, 1.6291300, 1.6871100, 1.8109800, 2.0699800, 2.7003200, 4.3070400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0557787, 0.0635818, 0.0850026, 0.1432020, 0.3061350, 0.6998810, 1.9211200", \
                        "0.0557427, 0.0636132, 0.0849587, 0.1432100, 0.3065550, 0.7018790, 1.9166500", \
                        "0.0557603, 0.0636167, 0.0850063, 0.1433360, 0.3064900, 0.7009190, 1.9176400", \
                        "0.0556334, 0.0635020, 0.0848875, 0.1431990, 0.3060050, 0.7012180, 1.9190500", \
                        "0.0613843, 0.0688622, 0.0891443, 0.1451690, 0.3057790, 0.7008340, 1.9210600", \
                        "0.0986427, 0.1076180, 0.1308340, 0.1890900, 0.3416330, 0.7123760, 1.9192100", \
                        "0.1771920, 0.1895000, 0.2203420, 0.2923720, 0.4507400, 0.7715720, 1.9217500");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0893592, 0.1016100, 0.1348220, 0.2291160, 0.5221410, 1.3106300, 3.6063700", \
                        "0.0893641, 0.1015840, 0.1348080, 0.2291210, 0.5218510, 1.3109300, 3.6060700", \
                        "0.0893577, 0.1015920, 0.1348120, 0.2291420, 0.5217370, 1.3097900, 3.6056500", \
                        "0.0893285, 0.1015850, 0.1348070, 0.2291930, 0.5220770, 1.3104300, 3.6063100", \
                        "0.0919184, 0.1039710, 0.1365970, 0.2299630, 0.5219230, 1.3096900, 3.6063300", \
                        "0.1143870, 0.1278400, 0.1621500, 0.2535110, 0.5359790, 1.3138900, 3.6075600", \
                        "0.1643170, 0.1817960, 0.2235540, 0.3173010, 0.5874900, 1.3443600, 3.6120700");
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
                    values("0.0500585, 0.0487062, 0.0448814, 0.0337281, 0.0009500, -0.0963203, -0.3866507", \
                        "0.0499485, 0.0487563, 0.0450425, 0.0339520, 0.0010468, -0.0959795, -0.3864291", \
                        "0.0500262, 0.0487632, 0.0450178, 0.0339647, 0.0010876, -0.0962907, -0.3866275", \
                        "0.0499968, 0.0487073, 0.0449547, 0.0339208, 0.0011332, -0.0971411, -0.3866795", \
                        "0.0501500, 0.0488300, 0.0450330, 0.0339464, 0.0012068, -0.0958971, -0.3862579", \
                        "0.0522374, 0.0508385, 0.0468873, 0.0355911, 0.0026812, -0.0951803, -0.3853267", \
                        "0.0592440, 0.0576937, 0.0534492, 0.0416224, 0.0081412, -0.0897035, -0.3824347");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0459680, 0.0471695, 0.0509366, 0.0622262, 0.0953928, 0.1935632, 0.4829496", \
                        "0.0458580, 0.0471340, 0.0508868, 0.0620982, 0.0953256, 0.1934472, 0.4825304", \
                        "0.0458074, 0.0470471, 0.0507882, 0.0619799, 0.0951000, 0.1933424, 0.4830272", \
                        "0.0457289, 0.0469622, 0.0507012, 0.0618784, 0.0949912, 0.1930192, 0.4825992", \
                        "0.0460641, 0.0472842, 0.0509937, 0.0621159, 0.0951664, 0.1927368, 0.4829208", \
                        "0.0481180, 0.0492922, 0.0529036, 0.0638730, 0.0967656, 0.1944416, 0.4881544", \
                        "0.0540530, 0.0551277, 0.0585390, 0.0691972, 0.1017464, 0.1990384, 0.4902360");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2207670, 0.2306670, 0.2562740, 0.3167010, 0.4633860, 0.8218360, 1.7603200", \
                        "0.2277960, 0.2382930, 0.2641420, 0.3244590, 0.4699230, 0.8299100, 1.7683600", \
                        "0.2488710, 0.2591410, 0.2850260, 0.3456760, 0.4909100, 0.8493920, 1.7880300", \
                        "0.3103230, 0.3204710, 0.3461740, 0.4068770, 0.5532830, 0.9108730, 1.8470000", \
                        "0.4829260, 0.4937490, 0.5207330, 0.5827350, 0.7296570, 1.0860900, 2.0017200", \
                        "0.8031910, 0.8183550, 0.8554860, 0.9365200, 1.1074400, 1.4784700, 2.4140000", \
                        "1.3293100, 1.3515100, 1.4061800, 1.5243200, 1.7553200, 2.1780000, 3.1120900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.3058030, 0.3209090, 0.3587890, 0.4480580, 0.6737150, 1.2787600, 2.8884200", \
                        "0.3120310, 0.3271490, 0.3651340, 0.4540920, 0.6793610, 1.2838700, 2.8924200", \
                        "0.3308560, 0.3459790, 0.3840050, 0.4732950, 0.6980680, 1.3012300, 2.9104200", \
                        "0.3884630, 0.4036300, 0.4416380, 0.5308900, 0.7565600, 1.3604400, 2.9674800", \
                        "0.5640460, 0.5792600, 0.6172370, 0.7062230, 0.9317760, 1.5356600, 3.1274700", \
                        "0.9542320, 0.9739180, 1.0215700, 1.1232200, 1.3565100, 1.9638300, 3.5768000", \
                        "1.7312200, 1.7570500, 1.8218300, 1.9595600, 2.2283900, 2.8575800, 4.4619500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0543280, 0.0620828, 0.0834151, 0.1414260, 0.3051520, 0.6997940, 1.9208700", \
                        "0.0543133, 0.0620844, 0.0834153, 0.1415100, 0.3045850, 0.7015290, 1.9208400", \
                        "0.0543589, 0.0621447, 0.0834272, 0.1415960, 0.3046130, 0.6991170, 1.9171500", \
                        "0.0542963, 0.0621239, 0.0834847, 0.1414580, 0.3044830, 0.6999360, 1.9206900", \
                        "0.0622115, 0.0696681, 0.0898936, 0.1451120, 0.3048260, 0.7008710, 1.9210000", \
                        "0.1009740, 0.1101190, 0.1336220, 0.1919110, 0.3443880, 0.7128700, 1.9185600", \
                        "0.1816180, 0.1940800, 0.2259170, 0.2990130, 0.4576670, 0.7788220, 1.9207000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0892627, 0.1015130, 0.1347460, 0.2290410, 0.5219180, 1.3098800, 3.6047200", \
                        "0.0892735, 0.1015060, 0.1347360, 0.2290170, 0.5218280, 1.3111200, 3.6062300", \
                        "0.0892708, 0.1015060, 0.1347600, 0.2290950, 0.5219160, 1.3105000, 3.6060100", \
                        "0.0892094, 0.1014720, 0.1347230, 0.2289500, 0.5220190, 1.3103400, 3.6063600", \
                        "0.0924767, 0.1044600, 0.1369500, 0.2304040, 0.5223510, 1.3100000, 3.6066000", \
                        "0.1291230, 0.1429490, 0.1763330, 0.2617340, 0.5374550, 1.3131600, 3.6075000", \
                        "0.1933950, 0.2125660, 0.2587710, 0.3539920, 0.6057700, 1.3469900, 3.6085800");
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
                    values("0.0460107, 0.0444457, 0.0403372, 0.0282509, -0.0068027, -0.1121166, -0.4317373", \
                        "0.0458978, 0.0444623, 0.0403111, 0.0284528, -0.0068371, -0.1121530, -0.4305595", \
                        "0.0458896, 0.0444321, 0.0402823, 0.0284130, -0.0067948, -0.1121826, -0.4313640", \
                        "0.0458510, 0.0443873, 0.0402406, 0.0283740, -0.0067520, -0.1125267, -0.4310046", \
                        "0.0459216, 0.0444476, 0.0402935, 0.0283988, -0.0067443, -0.1121856, -0.4303552", \
                        "0.0485346, 0.0469463, 0.0425844, 0.0304072, -0.0049731, -0.1107901, -0.4292570", \
                        "0.0580210, 0.0562485, 0.0514767, 0.0386196, 0.0026108, -0.1034597, -0.4225602");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0522813, 0.0532658, 0.0571065, 0.0690573, 0.1044090, 0.2118755, 0.5299766", \
                        "0.0518403, 0.0532844, 0.0571535, 0.0689362, 0.1047064, 0.2114803, 0.5296502", \
                        "0.0519360, 0.0532327, 0.0570734, 0.0687696, 0.1042428, 0.2117539, 0.5292982", \
                        "0.0519114, 0.0531562, 0.0569902, 0.0687104, 0.1042546, 0.2105859, 0.5293254", \
                        "0.0522909, 0.0535029, 0.0573034, 0.0689485, 0.1042580, 0.2092915, 0.5289126", \
                        "0.0547091, 0.0558484, 0.0595247, 0.0709925, 0.1061303, 0.2122419, 0.5271558", \
                        "0.0624891, 0.0634493, 0.0668998, 0.0780290, 0.1127282, 0.2183811, 0.5356646");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4177230, 0.4338600, 0.4766310, 0.5701710, 0.7779510, 1.2205300, 2.2572500", \
                        "0.4214790, 0.4423150, 0.4861450, 0.5799180, 0.7878610, 1.2271900, 2.2649400", \
                        "0.4429090, 0.4624130, 0.5062430, 0.6002070, 0.8070900, 1.2467400, 2.2872000", \
                        "0.4913790, 0.5104130, 0.5542380, 0.6482960, 0.8559240, 1.2973600, 2.3411300", \
                        "0.6257570, 0.6445010, 0.6879460, 0.7814550, 0.9879710, 1.4284900, 2.4723800", \
                        "0.9502910, 0.9720850, 1.0220600, 1.1262600, 1.3440600, 1.7859600, 2.8223700", \
                        "1.5601400, 1.5891600, 1.6546500, 1.7878900, 2.0488600, 2.5317500, 3.5673700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2440890, 0.2610960, 0.3005710, 0.3906150, 0.6261690, 1.2750600, 3.0418600", \
                        "0.2519100, 0.2689490, 0.3085570, 0.3982040, 0.6331480, 1.2804200, 3.0464100", \
                        "0.2741740, 0.2912260, 0.3308770, 0.4207560, 0.6542930, 1.2991000, 3.0640400", \
                        "0.3313880, 0.3484390, 0.3880920, 0.4781070, 0.7136420, 1.3595900, 3.1319500", \
                        "0.4876100, 0.5052100, 0.5455500, 0.6356850, 0.8708560, 1.5190800, 3.2748900", \
                        "0.8259710, 0.8478930, 0.8969630, 0.9984850, 1.2413500, 1.8915600, 3.6479300", \
                        "1.5053000, 1.5342300, 1.6012500, 1.7333800, 2.0018000, 2.6730800, 4.4369000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0667819, 0.0796162, 0.1113980, 0.1899320, 0.3888170, 0.7903050, 2.0770700", \
                        "0.0666500, 0.0796877, 0.1115170, 0.1901610, 0.3884440, 0.7905520, 2.0802800", \
                        "0.0667539, 0.0797343, 0.1115890, 0.1901310, 0.3883170, 0.7896940, 2.0868000", \
                        "0.0667088, 0.0796550, 0.1114980, 0.1901790, 0.3887380, 0.7896100, 2.0812400", \
                        "0.0660305, 0.0789277, 0.1107110, 0.1893570, 0.3877580, 0.7869050, 2.0867500", \
                        "0.0852431, 0.0992672, 0.1330410, 0.2124400, 0.4036010, 0.7904610, 2.0805600", \
                        "0.1327610, 0.1505640, 0.1915870, 0.2814280, 0.4810840, 0.8387960, 2.0898200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0540340, 0.0677857, 0.1029610, 0.2025240, 0.5185240, 1.3740500, 3.9063300", \
                        "0.0540626, 0.0678197, 0.1030120, 0.2025460, 0.5188100, 1.3733800, 3.9090200", \
                        "0.0540832, 0.0678224, 0.1029810, 0.2025670, 0.5188060, 1.3737000, 3.9095100", \
                        "0.0540512, 0.0678118, 0.1030080, 0.2025560, 0.5184620, 1.3740300, 3.9068100", \
                        "0.0570229, 0.0708091, 0.1053450, 0.2035720, 0.5185200, 1.3739100, 3.9089900", \
                        "0.0760064, 0.0923853, 0.1295740, 0.2244930, 0.5301480, 1.3766100, 3.9103800", \
                        "0.1140420, 0.1367130, 0.1857690, 0.2846470, 0.5745260, 1.4024800, 3.9146100");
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
                    values("0.0445034, 0.0431661, 0.0393271, 0.0278761, -0.0070884, -0.1125179, -0.4321339", \
                        "0.0444066, 0.0431344, 0.0392739, 0.0277243, -0.0071108, -0.1125227, -0.4323467", \
                        "0.0443633, 0.0430532, 0.0391790, 0.0276034, -0.0073596, -0.1125987, -0.4324899", \
                        "0.0442745, 0.0429616, 0.0390872, 0.0274982, -0.0074268, -0.1131667, -0.4326515", \
                        "0.0444428, 0.0431225, 0.0392309, 0.0276097, -0.0073876, -0.1136019, -0.4323531", \
                        "0.0457840, 0.0444333, 0.0404746, 0.0287455, -0.0063844, -0.1121059, -0.4329763", \
                        "0.0503004, 0.0488631, 0.0447562, 0.0327933, -0.0025908, -0.1082203, -0.4287019");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0507719, 0.0519713, 0.0558426, 0.0676567, 0.1027288, 0.2093504, 0.5278104", \
                        "0.0506442, 0.0519942, 0.0559020, 0.0676459, 0.1029608, 0.2094552, 0.5280160", \
                        "0.0507043, 0.0519878, 0.0558693, 0.0676372, 0.1029184, 0.2091856, 0.5278896", \
                        "0.0506482, 0.0519134, 0.0557970, 0.0675563, 0.1029200, 0.2083688, 0.5281472", \
                        "0.0507863, 0.0520287, 0.0558726, 0.0675932, 0.1029696, 0.2097168, 0.5285424", \
                        "0.0530130, 0.0541738, 0.0578619, 0.0693676, 0.1045480, 0.2104264, 0.5298488", \
                        "0.0602120, 0.0612450, 0.0646385, 0.0756014, 0.1102520, 0.2158424, 0.5320552");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5181690, 0.5300770, 0.5570810, 0.6184850, 0.7736860, 1.1587700, 2.1911100", \
                        "0.5260520, 0.5379710, 0.5650230, 0.6258640, 0.7807080, 1.1662800, 2.1962700", \
                        "0.5461290, 0.5580560, 0.5851320, 0.6464350, 0.8003730, 1.1810200, 2.2161200", \
                        "0.5979560, 0.6099800, 0.6370410, 0.6983160, 0.8539180, 1.2396900, 2.2754200", \
                        "0.7475260, 0.7595210, 0.7865730, 0.8478280, 1.0032800, 1.3883800, 2.4106400", \
                        "1.1196300, 1.1315600, 1.1581100, 1.2185800, 1.3736100, 1.7586000, 2.7848000", \
                        "1.9139600, 1.9258300, 1.9516600, 2.0097800, 2.1637400, 2.5468700, 3.5697200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4694190, 0.4863830, 0.5258850, 0.6140470, 0.8460010, 1.4929600, 3.2633100", \
                        "0.4762150, 0.4939040, 0.5336480, 0.6212570, 0.8526530, 1.4986700, 3.2662200", \
                        "0.4976490, 0.5150510, 0.5548170, 0.6428150, 0.8738100, 1.5189100, 3.2908700", \
                        "0.5591070, 0.5764810, 0.6162880, 0.7044050, 0.9363210, 1.5801800, 3.3431500", \
                        "0.7368400, 0.7541210, 0.7937670, 0.8817750, 1.1137900, 1.7597300, 3.5079700", \
                        "1.1329000, 1.1503400, 1.1896200, 1.2753700, 1.5040300, 2.1482500, 3.9191300", \
                        "1.8248300, 1.8443500, 1.8866300, 1.9710700, 2.1921600, 2.8292100, 4.5972700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0405704, 0.0501573, 0.0744614, 0.1367630, 0.3114430, 0.7357300, 2.0767400", \
                        "0.0405880, 0.0502076, 0.0745236, 0.1367560, 0.3108090, 0.7340410, 2.0775500", \
                        "0.0406305, 0.0502200, 0.0745748, 0.1368990, 0.3109590, 0.7350560, 2.0781100", \
                        "0.0406354, 0.0502643, 0.0745160, 0.1370570, 0.3116750, 0.7360840, 2.0769400", \
                        "0.0407070, 0.0503784, 0.0747156, 0.1370290, 0.3111380, 0.7357720, 2.0755300", \
                        "0.0430427, 0.0528352, 0.0772745, 0.1394460, 0.3122960, 0.7354430, 2.0778300", \
                        "0.0499161, 0.0603931, 0.0857655, 0.1476120, 0.3193000, 0.7388550, 2.0772000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0580253, 0.0720692, 0.1074790, 0.2065250, 0.5195990, 1.3722400, 3.9074200", \
                        "0.0580347, 0.0721084, 0.1074810, 0.2064930, 0.5196170, 1.3709100, 3.9067600", \
                        "0.0580225, 0.0721082, 0.1074550, 0.2065720, 0.5196430, 1.3719400, 3.9055900", \
                        "0.0580333, 0.0720751, 0.1074740, 0.2065630, 0.5198250, 1.3718000, 3.9078300", \
                        "0.0580396, 0.0721235, 0.1074380, 0.2066800, 0.5197690, 1.3710500, 3.9081100", \
                        "0.0620907, 0.0763814, 0.1115100, 0.2100520, 0.5211460, 1.3710400, 3.9043100", \
                        "0.0735011, 0.0894312, 0.1262210, 0.2227590, 0.5277080, 1.3734400, 3.9049400");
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
                    values("0.0460718, 0.0445823, 0.0404222, 0.0282356, -0.0068540, -0.1121336, -0.4310819", \
                        "0.0459635, 0.0445332, 0.0403834, 0.0285301, -0.0066177, -0.1125120, -0.4314914", \
                        "0.0459291, 0.0444517, 0.0402970, 0.0284146, -0.0066894, -0.1122800, -0.4308798", \
                        "0.0458462, 0.0443804, 0.0402374, 0.0283658, -0.0068363, -0.1126946, -0.4315277", \
                        "0.0460954, 0.0446271, 0.0404767, 0.0285824, -0.0065896, -0.1120515, -0.4301899", \
                        "0.0502976, 0.0486692, 0.0442366, 0.0319618, -0.0034707, -0.1095419, -0.4277717", \
                        "0.0640906, 0.0622305, 0.0572241, 0.0439271, 0.0074724, -0.0991104, -0.4169230");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0499749, 0.0509354, 0.0548020, 0.0668164, 0.1022424, 0.2099347, 0.5276902", \
                        "0.0495706, 0.0510817, 0.0549444, 0.0668069, 0.1026232, 0.2085667, 0.5274294", \
                        "0.0497238, 0.0510225, 0.0549073, 0.0666287, 0.1021103, 0.2094867, 0.5271302", \
                        "0.0495602, 0.0508226, 0.0546868, 0.0664456, 0.1020532, 0.2080979, 0.5270806", \
                        "0.0498133, 0.0510365, 0.0548494, 0.0665200, 0.1018376, 0.2068387, 0.5263814", \
                        "0.0521218, 0.0532657, 0.0569457, 0.0684300, 0.1035816, 0.2094579, 0.5235862", \
                        "0.0599547, 0.0609450, 0.0643804, 0.0754917, 0.1101778, 0.2158595, 0.5346390");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3994450, 0.4155920, 0.4582680, 0.5518150, 0.7602770, 1.2014100, 2.2413500", \
                        "0.4005480, 0.4217770, 0.4652870, 0.5595410, 0.7667380, 1.2049400, 2.2393300", \
                        "0.4191450, 0.4384860, 0.4824180, 0.5762450, 0.7827100, 1.2197900, 2.2589500", \
                        "0.4708970, 0.4899500, 0.5337530, 0.6278010, 0.8343930, 1.2703400, 2.3081700", \
                        "0.6323840, 0.6512020, 0.6945300, 0.7877580, 0.9933190, 1.4312300, 2.4669400", \
                        "1.0432400, 1.0662500, 1.1177200, 1.2224200, 1.4380300, 1.8769700, 2.9053300", \
                        "1.7793400, 1.8124600, 1.8872800, 2.0356600, 2.3099300, 2.7931500, 3.8260200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2171990, 0.2336500, 0.2721360, 0.3608880, 0.5947070, 1.2417400, 3.0075300", \
                        "0.2261380, 0.2426320, 0.2812310, 0.3695060, 0.6032000, 1.2500500, 3.0154500", \
                        "0.2487240, 0.2652400, 0.3038910, 0.3923760, 0.6246100, 1.2682600, 3.0338900", \
                        "0.3047460, 0.3212590, 0.3599130, 0.4485270, 0.6827220, 1.3278200, 3.0993700", \
                        "0.4542920, 0.4718060, 0.5120390, 0.6016690, 0.8355920, 1.4821100, 3.2435100", \
                        "0.7680930, 0.7904420, 0.8407190, 0.9436270, 1.1871400, 1.8370300, 3.5990800", \
                        "1.4028700, 1.4326200, 1.5018700, 1.6393800, 1.9127400, 2.5862600, 4.3469500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0667953, 0.0795671, 0.1113090, 0.1898110, 0.3887560, 0.7883680, 2.0868000", \
                        "0.0666021, 0.0796931, 0.1114980, 0.1900970, 0.3889990, 0.7905260, 2.0805900", \
                        "0.0667539, 0.0797355, 0.1116030, 0.1901730, 0.3889200, 0.7879030, 2.0854600", \
                        "0.0666344, 0.0796026, 0.1113930, 0.1899190, 0.3887220, 0.7878720, 2.0837400", \
                        "0.0655902, 0.0784830, 0.1102200, 0.1887790, 0.3870540, 0.7866250, 2.0867700", \
                        "0.0929344, 0.1066920, 0.1388450, 0.2145830, 0.4024040, 0.7884550, 2.0863200", \
                        "0.1674580, 0.1869060, 0.2305230, 0.3193330, 0.5036010, 0.8422960, 2.0837800");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0514188, 0.0649406, 0.0999693, 0.1997030, 0.5161910, 1.3720100, 3.9081100", \
                        "0.0514556, 0.0649763, 0.1000110, 0.1997370, 0.5164670, 1.3722400, 3.9067100", \
                        "0.0514917, 0.0650447, 0.1000160, 0.1998220, 0.5164450, 1.3716600, 3.9077800", \
                        "0.0514975, 0.0650708, 0.1000930, 0.1996680, 0.5163660, 1.3720900, 3.9059000", \
                        "0.0563393, 0.0700436, 0.1045570, 0.2021220, 0.5164670, 1.3711000, 3.9082500", \
                        "0.0773151, 0.0941268, 0.1318480, 0.2266550, 0.5308070, 1.3751700, 3.9059300", \
                        "0.1172240, 0.1407680, 0.1927680, 0.2944100, 0.5816120, 1.4043300, 3.9120500");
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
                    values("0.0446880, 0.0433425, 0.0394939, 0.0280104, -0.0069236, -0.1124131, -0.4321147", \
                        "0.0445780, 0.0433070, 0.0394440, 0.0278824, -0.0069908, -0.1125291, -0.4325339", \
                        "0.0445274, 0.0432201, 0.0393454, 0.0277641, -0.0072164, -0.1126339, -0.4320371", \
                        "0.0444489, 0.0431352, 0.0392584, 0.0276626, -0.0073252, -0.1129571, -0.4324651", \
                        "0.0447841, 0.0434572, 0.0395509, 0.0279001, -0.0071500, -0.1132395, -0.4321435", \
                        "0.0468380, 0.0454652, 0.0414608, 0.0296572, -0.0055508, -0.1115347, -0.4269099", \
                        "0.0527730, 0.0513007, 0.0470962, 0.0349814, -0.0005700, -0.1069379, -0.4248283");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0513385, 0.0525332, 0.0563242, 0.0679439, 0.1032664, 0.2096560, 0.5284136", \
                        "0.0512285, 0.0525833, 0.0564853, 0.0681678, 0.1033632, 0.2099968, 0.5286352", \
                        "0.0513062, 0.0525902, 0.0564606, 0.0681805, 0.1034040, 0.2096856, 0.5284368", \
                        "0.0512768, 0.0525343, 0.0563974, 0.0681366, 0.1034496, 0.2088352, 0.5283848", \
                        "0.0514300, 0.0526570, 0.0564758, 0.0681622, 0.1035232, 0.2100792, 0.5288064", \
                        "0.0535174, 0.0546655, 0.0583301, 0.0698069, 0.1049976, 0.2107960, 0.5297376", \
                        "0.0605240, 0.0615207, 0.0648919, 0.0758382, 0.1104576, 0.2162728, 0.5326296");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5106200, 0.5225360, 0.5494010, 0.6105340, 0.7659950, 1.1507800, 2.1922900", \
                        "0.5168550, 0.5287800, 0.5557510, 0.6165630, 0.7715010, 1.1572100, 2.1865900", \
                        "0.5356950, 0.5476320, 0.5746290, 0.6357810, 0.7901450, 1.1732300, 2.2056800", \
                        "0.5932080, 0.6051850, 0.6322000, 0.6934680, 0.8487620, 1.2324200, 2.2646300", \
                        "0.7694920, 0.7814380, 0.8084410, 0.8696990, 1.0250200, 1.4090900, 2.4315100", \
                        "1.2024700, 1.2138700, 1.2393200, 1.2984500, 1.4525100, 1.8360900, 2.8906400", \
                        "2.0815600, 2.0936400, 2.1185300, 2.1740800, 2.3257200, 2.7075500, 3.7456400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4774100, 0.4947920, 0.5352500, 0.6254830, 0.8612870, 1.5104300, 3.2757600", \
                        "0.4845230, 0.5027020, 0.5434080, 0.6334910, 0.8678230, 1.5186500, 3.2814100", \
                        "0.5064300, 0.5242980, 0.5650120, 0.6552920, 0.8891530, 1.5373100, 3.3075200", \
                        "0.5699310, 0.5877520, 0.6284940, 0.7188670, 0.9537060, 1.5991100, 3.3572000", \
                        "0.7485100, 0.7661940, 0.8066720, 0.8967900, 1.1314200, 1.7795200, 3.5300600", \
                        "1.1312400, 1.1488300, 1.1886500, 1.2764600, 1.5079000, 2.1547500, 3.9137000", \
                        "1.7998500, 1.8192300, 1.8620600, 1.9488700, 2.1723600, 2.8113000, 4.5847300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0406583, 0.0502761, 0.0746017, 0.1369260, 0.3110690, 0.7358810, 2.0793500", \
                        "0.0406596, 0.0502888, 0.0745134, 0.1369680, 0.3114050, 0.7348780, 2.0771300", \
                        "0.0406720, 0.0502812, 0.0745714, 0.1368350, 0.3115380, 0.7345840, 2.0774700", \
                        "0.0406869, 0.0503070, 0.0746021, 0.1368030, 0.3114040, 0.7362680, 2.0766000", \
                        "0.0407845, 0.0503622, 0.0747288, 0.1369590, 0.3114970, 0.7360750, 2.0749200", \
                        "0.0433030, 0.0528243, 0.0775585, 0.1396750, 0.3122830, 0.7358370, 2.0741600", \
                        "0.0530538, 0.0628978, 0.0896534, 0.1505220, 0.3196750, 0.7383510, 2.0793000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0605625, 0.0747241, 0.1101270, 0.2085460, 0.5208140, 1.3725500, 3.9085200", \
                        "0.0605445, 0.0747631, 0.1101120, 0.2085730, 0.5207330, 1.3722200, 3.9088400", \
                        "0.0605435, 0.0747558, 0.1101460, 0.2086220, 0.5207100, 1.3724700, 3.9074600", \
                        "0.0604848, 0.0746931, 0.1100570, 0.2086480, 0.5205200, 1.3719200, 3.9086500", \
                        "0.0604499, 0.0746510, 0.1099650, 0.2086280, 0.5203780, 1.3720700, 3.9086300", \
                        "0.0631525, 0.0774145, 0.1129710, 0.2114790, 0.5226740, 1.3728200, 3.9058100", \
                        "0.0742806, 0.0901424, 0.1264530, 0.2225770, 0.5281640, 1.3750300, 3.9066200");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
