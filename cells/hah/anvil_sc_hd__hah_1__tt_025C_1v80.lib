/* anvil_sc_hd anvil_sc_hd__hah_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 102fb1d073a463db */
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
    cell ("anvil_sc_hd__hah_1") {
        area : 46.2944;
        leakage_power () {
            value : 10.9046700;
            when : "!A&!B";
        }
        leakage_power () {
            value : 10.3633380;
            when : "!A&B";
        }
        leakage_power () {
            value : 10.2372300;
            when : "A&!B";
        }
        leakage_power () {
            value : 5.9774220;
            when : "A&B";
        }
        cell_leakage_power : 9.3706650;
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
            capacitance : 0.0032474;
            direction : "input";
            fall_capacitance : 0.0032496;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032452;
        }
        pin ("B") {
            capacitance : 0.0040277;
            direction : "input";
            fall_capacitance : 0.0040516;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040038;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.1574810;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0662042, 0.0651797, 0.0615102, 0.0523448, 0.0289289, -0.0323799, -0.1880401", \
                        "0.0666342, 0.0652095, 0.0615416, 0.0523258, 0.0289532, -0.0313188, -0.1880302", \
                        "0.0666617, 0.0651896, 0.0615133, 0.0523040, 0.0289433, -0.0313458, -0.1882057", \
                        "0.0666303, 0.0651551, 0.0614723, 0.0522703, 0.0289208, -0.0315078, -0.1891408", \
                        "0.0666680, 0.0651791, 0.0614852, 0.0522579, 0.0288965, -0.0314259, -0.1887862", \
                        "0.0685105, 0.0669653, 0.0631502, 0.0537216, 0.0301358, -0.0302613, -0.1877440", \
                        "0.0751807, 0.0735403, 0.0695173, 0.0596465, 0.0353540, -0.0257226, -0.1832422");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0635386, 0.0648214, 0.0679406, 0.0765079, 0.0994905, 0.1595061, 0.3174174", \
                        "0.0636266, 0.0647718, 0.0678945, 0.0764083, 0.0993186, 0.1597068, 0.3174912", \
                        "0.0635696, 0.0646935, 0.0678089, 0.0763190, 0.0991764, 0.1595295, 0.3173652", \
                        "0.0635052, 0.0646262, 0.0677400, 0.0762501, 0.0990999, 0.1594665, 0.3166785", \
                        "0.0637819, 0.0648991, 0.0679988, 0.0764788, 0.0992691, 0.1594062, 0.3169755", \
                        "0.0652750, 0.0663584, 0.0693967, 0.0777666, 0.1003968, 0.1604304, 0.3180807", \
                        "0.0692724, 0.0702667, 0.0731642, 0.0813157, 0.1036431, 0.1633095, 0.3202956");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1762020, 0.1851670, 0.2025850, 0.2364810, 0.3015390, 0.4380110, 0.7158980", \
                        "0.1818790, 0.1902100, 0.2076770, 0.2416410, 0.3068450, 0.4430470, 0.7210040", \
                        "0.1938700, 0.2021220, 0.2195890, 0.2535900, 0.3190480, 0.4550030, 0.7322350", \
                        "0.2224180, 0.2306540, 0.2480920, 0.2820570, 0.3475650, 0.4841630, 0.7601590", \
                        "0.2916480, 0.2997970, 0.3170510, 0.3507400, 0.4161060, 0.5528770, 0.8298510", \
                        "0.4402800, 0.4495150, 0.4687480, 0.5051240, 0.5724830, 0.7092830, 0.9860590", \
                        "0.6818390, 0.6936760, 0.7185740, 0.7655960, 0.8490500, 1.0007600, 1.2811900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1687320, 0.1789630, 0.2015620, 0.2484750, 0.3501910, 0.5992740, 1.2024200", \
                        "0.1732820, 0.1835110, 0.2061170, 0.2530200, 0.3545770, 0.6031880, 1.2070700", \
                        "0.1825030, 0.1927350, 0.2153450, 0.2623100, 0.3641980, 0.6137200, 1.2183400", \
                        "0.2030250, 0.2132580, 0.2358640, 0.2828190, 0.3846480, 0.6341790, 1.2387100", \
                        "0.2512830, 0.2615050, 0.2840630, 0.3308530, 0.4323580, 0.6814000, 1.2830400", \
                        "0.3434630, 0.3542640, 0.3782800, 0.4274840, 0.5305770, 0.7792820, 1.3822000", \
                        "0.4937860, 0.5057680, 0.5325610, 0.5877120, 0.6969260, 0.9485920, 1.5517600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0347383, 0.0408282, 0.0532764, 0.0791673, 0.1387510, 0.2730940, 0.5875780", \
                        "0.0348184, 0.0408379, 0.0532976, 0.0791822, 0.1387190, 0.2726320, 0.5888000", \
                        "0.0348199, 0.0408318, 0.0533032, 0.0791902, 0.1387430, 0.2726840, 0.5889900", \
                        "0.0347595, 0.0407621, 0.0532366, 0.0791503, 0.1386270, 0.2725180, 0.5878200", \
                        "0.0345284, 0.0405620, 0.0530718, 0.0789973, 0.1384490, 0.2725640, 0.5874710", \
                        "0.0457050, 0.0519503, 0.0644520, 0.0887828, 0.1438620, 0.2733620, 0.5884960", \
                        "0.0733126, 0.0814889, 0.0974834, 0.1263280, 0.1818890, 0.2987660, 0.5939210");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0423902, 0.0526243, 0.0751445, 0.1253100, 0.2562530, 0.6007890, 1.4580900", \
                        "0.0423930, 0.0526141, 0.0751452, 0.1252740, 0.2561800, 0.6008000, 1.4576500", \
                        "0.0423937, 0.0526151, 0.0751392, 0.1252980, 0.2562690, 0.6008090, 1.4577700", \
                        "0.0423747, 0.0526136, 0.0751318, 0.1253110, 0.2562250, 0.6006340, 1.4577400", \
                        "0.0428661, 0.0530522, 0.0755270, 0.1256340, 0.2563810, 0.6008550, 1.4583300", \
                        "0.0472777, 0.0580354, 0.0818505, 0.1325210, 0.2606320, 0.6019840, 1.4588600", \
                        "0.0582398, 0.0694625, 0.0957475, 0.1496380, 0.2748370, 0.6100260, 1.4615200");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0669281, 0.0659692, 0.0623051, 0.0531213, 0.0295103, -0.0312954, -0.1870798", \
                        "0.0674186, 0.0659751, 0.0622907, 0.0531140, 0.0297920, -0.0307455, -0.1873894", \
                        "0.0673915, 0.0659140, 0.0622343, 0.0530347, 0.0296390, -0.0306699, -0.1873318", \
                        "0.0673286, 0.0658493, 0.0621623, 0.0529544, 0.0296066, -0.0308094, -0.1883947", \
                        "0.0673848, 0.0658916, 0.0621906, 0.0529537, 0.0295688, -0.0307590, -0.1882021", \
                        "0.0693604, 0.0678033, 0.0639671, 0.0545000, 0.0308648, -0.0295719, -0.1871482", \
                        "0.0758510, 0.0741964, 0.0701593, 0.0602688, 0.0359417, -0.0251889, -0.1828066");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0639919, 0.0652786, 0.0683923, 0.0769537, 0.0999351, 0.1601307, 0.3182400", \
                        "0.0640839, 0.0652219, 0.0683409, 0.0768590, 0.0997650, 0.1601325, 0.3178935", \
                        "0.0640027, 0.0651276, 0.0682401, 0.0767549, 0.0996156, 0.1599435, 0.3177729", \
                        "0.0639351, 0.0650550, 0.0681691, 0.0766790, 0.0995202, 0.1597851, 0.3171348", \
                        "0.0644394, 0.0655549, 0.0686506, 0.0771159, 0.0998802, 0.1599984, 0.3178062", \
                        "0.0668387, 0.0678931, 0.0708865, 0.0791823, 0.1016991, 0.1616175, 0.3185154", \
                        "0.0722146, 0.0731437, 0.0759368, 0.0839490, 0.1060902, 0.1655865, 0.3227931");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1681170, 0.1768990, 0.1940400, 0.2276140, 0.2925410, 0.4293850, 0.7068640", \
                        "0.1737170, 0.1818590, 0.1990380, 0.2326770, 0.2977340, 0.4339730, 0.7121350", \
                        "0.1853010, 0.1933960, 0.2105820, 0.2442600, 0.3094930, 0.4456300, 0.7229760", \
                        "0.2133110, 0.2213870, 0.2385400, 0.2721820, 0.3374770, 0.4741960, 0.7506050", \
                        "0.2825050, 0.2904790, 0.3074220, 0.3407730, 0.4059090, 0.5426930, 0.8201920", \
                        "0.4267470, 0.4360470, 0.4554780, 0.4923850, 0.5606350, 0.6977830, 0.9746390", \
                        "0.6600620, 0.6719600, 0.6970690, 0.7449290, 0.8298710, 0.9834080, 1.2646200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1664420, 0.1766650, 0.1992470, 0.2461110, 0.3477240, 0.5969470, 1.2001600", \
                        "0.1704510, 0.1806790, 0.2032760, 0.2501850, 0.3518210, 0.6008740, 1.2043000", \
                        "0.1802580, 0.1904880, 0.2130900, 0.2600310, 0.3617360, 0.6105750, 1.2144800", \
                        "0.2046020, 0.2148330, 0.2374340, 0.2843730, 0.3861120, 0.6353310, 1.2384500", \
                        "0.2655100, 0.2756700, 0.2981150, 0.3447270, 0.4459650, 0.6946520, 1.2956300", \
                        "0.3787690, 0.3899500, 0.4147370, 0.4647440, 0.5677450, 0.8154820, 1.4179400", \
                        "0.5520230, 0.5647630, 0.5930540, 0.6516120, 0.7634780, 1.0143500, 1.6166000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0332583, 0.0392974, 0.0517637, 0.0779085, 0.1380790, 0.2733830, 0.5881430", \
                        "0.0333554, 0.0393148, 0.0517818, 0.0779280, 0.1380790, 0.2732110, 0.5891500", \
                        "0.0333745, 0.0393277, 0.0518087, 0.0779430, 0.1380670, 0.2729770, 0.5891910", \
                        "0.0333357, 0.0393008, 0.0518091, 0.0779601, 0.1380240, 0.2730490, 0.5885680", \
                        "0.0332626, 0.0392461, 0.0518008, 0.0779653, 0.1377890, 0.2721030, 0.5882260", \
                        "0.0460955, 0.0524876, 0.0653144, 0.0902578, 0.1452600, 0.2740010, 0.5891040", \
                        "0.0741061, 0.0823872, 0.0988727, 0.1288150, 0.1853500, 0.3017260, 0.5952670");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0423836, 0.0526062, 0.0751288, 0.1252920, 0.2562640, 0.6007750, 1.4580400", \
                        "0.0423824, 0.0526070, 0.0751306, 0.1253130, 0.2562370, 0.6007810, 1.4576500", \
                        "0.0423768, 0.0526107, 0.0751349, 0.1253030, 0.2562100, 0.6007960, 1.4579000", \
                        "0.0423626, 0.0525979, 0.0751164, 0.1252650, 0.2562130, 0.6006010, 1.4577300", \
                        "0.0426414, 0.0528548, 0.0753867, 0.1255750, 0.2563740, 0.6007270, 1.4581700", \
                        "0.0510600, 0.0619521, 0.0858604, 0.1357560, 0.2619900, 0.6022780, 1.4583900", \
                        "0.0663337, 0.0775605, 0.1047530, 0.1600420, 0.2816800, 0.6119760, 1.4624600");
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
            max_capacitance : 0.1767070;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0704401, 0.0686847, 0.0642257, 0.0532883, 0.0262930, -0.0421170, -0.2214950", \
                        "0.0704221, 0.0686526, 0.0641819, 0.0532761, 0.0263564, -0.0423841, -0.2210976", \
                        "0.0703993, 0.0686175, 0.0641528, 0.0532386, 0.0262552, -0.0423101, -0.2214788", \
                        "0.0703503, 0.0685675, 0.0641062, 0.0531900, 0.0262228, -0.0423161, -0.2214830", \
                        "0.0703422, 0.0685641, 0.0641103, 0.0531985, 0.0262309, -0.0423301, -0.2221385", \
                        "0.0711918, 0.0693942, 0.0649050, 0.0539169, 0.0268611, -0.0416549, -0.2211876", \
                        "0.0780241, 0.0761104, 0.0713868, 0.0599089, 0.0321088, -0.0371254, -0.2170773");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0697376, 0.0709570, 0.0743154, 0.0837328, 0.1091553, 0.1764736, 0.3568711", \
                        "0.0695797, 0.0709838, 0.0743894, 0.0837366, 0.1093206, 0.1770172, 0.3571645", \
                        "0.0696751, 0.0709579, 0.0743467, 0.0836764, 0.1090511, 0.1767076, 0.3569341", \
                        "0.0696991, 0.0709232, 0.0743163, 0.0836419, 0.1089553, 0.1766788, 0.3558595", \
                        "0.0702158, 0.0714039, 0.0747636, 0.0840163, 0.1092126, 0.1764142, 0.3547255", \
                        "0.0725800, 0.0736926, 0.0769267, 0.0859610, 0.1108102, 0.1778956, 0.3569467", \
                        "0.0785174, 0.0794629, 0.0824667, 0.0911567, 0.1154697, 0.1819312, 0.3603757");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3421850, 0.3540490, 0.3792950, 0.4303840, 0.5277060, 0.7206780, 1.0498100", \
                        "0.3469220, 0.3598160, 0.3855160, 0.4368090, 0.5359910, 0.7261870, 1.0540800", \
                        "0.3591130, 0.3712940, 0.3970560, 0.4484320, 0.5472590, 0.7374550, 1.0649800", \
                        "0.3824530, 0.3943760, 0.4201970, 0.4716240, 0.5702060, 0.7611990, 1.0870100", \
                        "0.4341630, 0.4460540, 0.4718880, 0.5232600, 0.6214720, 0.8122210, 1.1409100", \
                        "0.5599300, 0.5717330, 0.5972220, 0.6479400, 0.7452620, 0.9350760, 1.2632900", \
                        "0.8116040, 0.8248990, 0.8536280, 0.9099950, 1.0151100, 1.2102400, 1.5377400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1455370, 0.1552650, 0.1767760, 0.2228660, 0.3296540, 0.6032950, 1.2826900", \
                        "0.1504490, 0.1601800, 0.1817080, 0.2277930, 0.3343420, 0.6076850, 1.2866800", \
                        "0.1613890, 0.1711230, 0.1926600, 0.2387940, 0.3455990, 0.6192300, 1.2971200", \
                        "0.1845540, 0.1942870, 0.2158240, 0.2619500, 0.3688540, 0.6426470, 1.3201100", \
                        "0.2365410, 0.2463260, 0.2678570, 0.3137800, 0.4202760, 0.6937010, 1.3702700", \
                        "0.3295510, 0.3402060, 0.3637330, 0.4122090, 0.5197310, 0.7925340, 1.4703400", \
                        "0.4705820, 0.4826220, 0.5098010, 0.5651850, 0.6777890, 0.9529050, 1.6305000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0630487, 0.0722354, 0.0913739, 0.1293810, 0.2082440, 0.3551890, 0.6760960", \
                        "0.0630449, 0.0723023, 0.0914750, 0.1295000, 0.2083450, 0.3548110, 0.6760090", \
                        "0.0631344, 0.0723423, 0.0915379, 0.1295600, 0.2084540, 0.3550480, 0.6763070", \
                        "0.0631376, 0.0723256, 0.0915223, 0.1295550, 0.2083630, 0.3548450, 0.6755990", \
                        "0.0628705, 0.0720602, 0.0912294, 0.1292670, 0.2081100, 0.3547650, 0.6762220", \
                        "0.0637444, 0.0726700, 0.0913987, 0.1289590, 0.2075960, 0.3538880, 0.6746580", \
                        "0.0822320, 0.0922349, 0.1128780, 0.1520640, 0.2283970, 0.3651840, 0.6762730");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0365137, 0.0461394, 0.0679657, 0.1206230, 0.2662220, 0.6497190, 1.6249900", \
                        "0.0365191, 0.0461521, 0.0679638, 0.1206380, 0.2661380, 0.6497120, 1.6253000", \
                        "0.0365266, 0.0461599, 0.0679644, 0.1206190, 0.2662340, 0.6496700, 1.6253400", \
                        "0.0365155, 0.0461390, 0.0679701, 0.1206420, 0.2661680, 0.6496450, 1.6253100", \
                        "0.0372236, 0.0468347, 0.0685253, 0.1209240, 0.2663440, 0.6495760, 1.6252500", \
                        "0.0424123, 0.0528835, 0.0759507, 0.1277930, 0.2695120, 0.6503610, 1.6253300", \
                        "0.0532789, 0.0648068, 0.0912147, 0.1452690, 0.2815250, 0.6568640, 1.6274100");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0619186, 0.0605548, 0.0567026, 0.0469053, 0.0215048, -0.0459600, -0.2239672", \
                        "0.0620066, 0.0605052, 0.0566566, 0.0468057, 0.0213329, -0.0457593, -0.2238934", \
                        "0.0619496, 0.0604269, 0.0565710, 0.0467164, 0.0211907, -0.0459366, -0.2240194", \
                        "0.0618852, 0.0603596, 0.0565021, 0.0466475, 0.0211142, -0.0459996, -0.2247061", \
                        "0.0621619, 0.0606325, 0.0567609, 0.0468761, 0.0212834, -0.0460599, -0.2244091", \
                        "0.0636550, 0.0620918, 0.0581588, 0.0481640, 0.0224111, -0.0450357, -0.2233039", \
                        "0.0676524, 0.0660001, 0.0619263, 0.0517131, 0.0256574, -0.0421566, -0.2210890");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0678242, 0.0694463, 0.0727481, 0.0819474, 0.1069146, 0.1730862, 0.3533445", \
                        "0.0682542, 0.0694761, 0.0727795, 0.0819284, 0.1069389, 0.1741473, 0.3533544", \
                        "0.0682816, 0.0694562, 0.0727512, 0.0819067, 0.1069290, 0.1741203, 0.3531789", \
                        "0.0682503, 0.0694217, 0.0727102, 0.0818729, 0.1069065, 0.1739583, 0.3522438", \
                        "0.0682880, 0.0694457, 0.0727231, 0.0818605, 0.1068822, 0.1740402, 0.3525984", \
                        "0.0701305, 0.0712318, 0.0743881, 0.0833243, 0.1081215, 0.1752048, 0.3536406", \
                        "0.0768007, 0.0778069, 0.0807552, 0.0892491, 0.1133397, 0.1797435, 0.3581424");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3478520, 0.3558110, 0.3726540, 0.4062950, 0.4774010, 0.6329840, 0.9459830", \
                        "0.3524310, 0.3603900, 0.3772360, 0.4108730, 0.4818130, 0.6369040, 0.9515310", \
                        "0.3616730, 0.3696360, 0.3864850, 0.4201810, 0.4914510, 0.6473880, 0.9631810", \
                        "0.3821520, 0.3901140, 0.4069620, 0.4406600, 0.5119230, 0.6678360, 0.9826640", \
                        "0.4299760, 0.4379370, 0.4547780, 0.4884720, 0.5597050, 0.7153050, 1.0280600", \
                        "0.5298300, 0.5377110, 0.5543870, 0.5878670, 0.6589970, 0.8147180, 1.1298800", \
                        "0.7002740, 0.7080160, 0.7243200, 0.7572490, 0.8282970, 0.9840870, 1.2981800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3542840, 0.3652340, 0.3872930, 0.4333040, 0.5381720, 0.8106560, 1.4886500", \
                        "0.3601170, 0.3702980, 0.3924040, 0.4384780, 0.5434640, 0.8148660, 1.4933000", \
                        "0.3721060, 0.3821930, 0.4043070, 0.4504180, 0.5556770, 0.8268630, 1.5042600", \
                        "0.4004570, 0.4105410, 0.4326620, 0.4787960, 0.5841430, 0.8559860, 1.5324400", \
                        "0.4687460, 0.4788300, 0.5009560, 0.5471160, 0.6525030, 0.9246150, 1.6024400", \
                        "0.6275020, 0.6375510, 0.6595770, 0.7055400, 0.8106550, 1.0826300, 1.7611000", \
                        "0.9203230, 0.9307600, 0.9535810, 0.9999550, 1.1039200, 1.3742000, 2.0505700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0338575, 0.0403289, 0.0543428, 0.0842159, 0.1527590, 0.3018210, 0.6569420", \
                        "0.0338658, 0.0403274, 0.0543548, 0.0842175, 0.1527870, 0.3018330, 0.6572060", \
                        "0.0338644, 0.0403386, 0.0543485, 0.0842330, 0.1528750, 0.3018900, 0.6570400", \
                        "0.0338659, 0.0403257, 0.0543665, 0.0842353, 0.1528290, 0.3014030, 0.6573570", \
                        "0.0339008, 0.0403466, 0.0543865, 0.0842389, 0.1529030, 0.3018170, 0.6563680", \
                        "0.0344108, 0.0409317, 0.0549696, 0.0847024, 0.1531800, 0.3018030, 0.6567260", \
                        "0.0365016, 0.0430580, 0.0571742, 0.0868564, 0.1547860, 0.3028420, 0.6569840");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0395119, 0.0495878, 0.0719042, 0.1243000, 0.2680950, 0.6495190, 1.6248700", \
                        "0.0395162, 0.0495933, 0.0718984, 0.1242860, 0.2680520, 0.6495280, 1.6250200", \
                        "0.0395172, 0.0495828, 0.0719146, 0.1242760, 0.2680890, 0.6496060, 1.6249500", \
                        "0.0395125, 0.0495919, 0.0719046, 0.1242890, 0.2680450, 0.6495520, 1.6249700", \
                        "0.0395044, 0.0495794, 0.0718952, 0.1242370, 0.2680830, 0.6495010, 1.6249400", \
                        "0.0396473, 0.0497160, 0.0720102, 0.1243900, 0.2680080, 0.6496170, 1.6245200", \
                        "0.0424691, 0.0529110, 0.0756316, 0.1275620, 0.2696120, 0.6501090, 1.6251400");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0711641, 0.0694032, 0.0649414, 0.0540146, 0.0266070, -0.0415397, -0.2205776", \
                        "0.0710969, 0.0693312, 0.0648580, 0.0538893, 0.0270307, -0.0415532, -0.2202995", \
                        "0.0710134, 0.0692369, 0.0647709, 0.0538575, 0.0268476, -0.0418054, -0.2210114", \
                        "0.0709234, 0.0691430, 0.0646832, 0.0537727, 0.0268059, -0.0417395, -0.2208978", \
                        "0.0710293, 0.0692533, 0.0648024, 0.0538922, 0.0269083, -0.0416672, -0.2213415", \
                        "0.0725168, 0.0707210, 0.0662395, 0.0552591, 0.0281949, -0.0403641, -0.2197057", \
                        "0.0831906, 0.0812064, 0.0763692, 0.0646616, 0.0365188, -0.0331652, -0.2132048");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0666112, 0.0677820, 0.0711703, 0.0806809, 0.1063185, 0.1736368, 0.3528211", \
                        "0.0664627, 0.0679010, 0.0713483, 0.0807788, 0.1064465, 0.1741750, 0.3532099", \
                        "0.0665856, 0.0678894, 0.0713249, 0.0807189, 0.1061857, 0.1738762, 0.3530335", \
                        "0.0665231, 0.0677652, 0.0712005, 0.0806017, 0.1059871, 0.1736692, 0.3527689", \
                        "0.0669582, 0.0681614, 0.0715384, 0.0808299, 0.1060644, 0.1733092, 0.3514945", \
                        "0.0692066, 0.0703230, 0.0735614, 0.0826130, 0.1074979, 0.1746232, 0.3537247", \
                        "0.0750838, 0.0760242, 0.0790129, 0.0877079, 0.1120416, 0.1784932, 0.3568963");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3299580, 0.3413920, 0.3666830, 0.4177850, 0.5150070, 0.7080730, 1.0360800", \
                        "0.3327900, 0.3457370, 0.3714330, 0.4227470, 0.5218600, 0.7113250, 1.0388700", \
                        "0.3434010, 0.3555690, 0.3813220, 0.4327190, 0.5314810, 0.7208300, 1.0476300", \
                        "0.3676820, 0.3795610, 0.4053910, 0.4568130, 0.5552660, 0.7451100, 1.0706600", \
                        "0.4280810, 0.4400290, 0.4658370, 0.5171470, 0.6151920, 0.8049020, 1.1321400", \
                        "0.5832350, 0.5949700, 0.6202770, 0.6707240, 0.7676740, 0.9565240, 1.2837000", \
                        "0.9035020, 0.9174630, 0.9474030, 1.0054700, 1.1107500, 1.3036600, 1.6301900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1319540, 0.1415190, 0.1627060, 0.2083700, 0.3150300, 0.5881810, 1.2666800", \
                        "0.1373840, 0.1469560, 0.1681680, 0.2138750, 0.3202140, 0.5935360, 1.2711400", \
                        "0.1486800, 0.1582560, 0.1794810, 0.2252150, 0.3316820, 0.6051420, 1.2817100", \
                        "0.1716810, 0.1812560, 0.2024780, 0.2481920, 0.3547180, 0.6283290, 1.3049800", \
                        "0.2216100, 0.2313610, 0.2528210, 0.2984600, 0.4045730, 0.6776830, 1.3546400", \
                        "0.3065740, 0.3173420, 0.3411260, 0.3899450, 0.4976570, 0.7704930, 1.4476200", \
                        "0.4335160, 0.4457600, 0.4734190, 0.5300210, 0.6437200, 0.9193820, 1.5969600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0630625, 0.0722049, 0.0913461, 0.1293240, 0.2081900, 0.3557250, 0.6757040", \
                        "0.0630297, 0.0722957, 0.0914803, 0.1295000, 0.2084170, 0.3552120, 0.6764980", \
                        "0.0631349, 0.0723474, 0.0915411, 0.1295590, 0.2083820, 0.3551540, 0.6764160", \
                        "0.0631041, 0.0722907, 0.0914815, 0.1295170, 0.2083580, 0.3550030, 0.6764240", \
                        "0.0626985, 0.0718717, 0.0910261, 0.1290670, 0.2080010, 0.3545280, 0.6763290", \
                        "0.0619013, 0.0709642, 0.0900246, 0.1280330, 0.2068990, 0.3527260, 0.6753980", \
                        "0.0931354, 0.1032260, 0.1237360, 0.1612540, 0.2325800, 0.3648380, 0.6754790");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0354528, 0.0449138, 0.0665100, 0.1191830, 0.2651540, 0.6488120, 1.6246400", \
                        "0.0354795, 0.0449233, 0.0665344, 0.1191840, 0.2651750, 0.6488540, 1.6248600", \
                        "0.0354927, 0.0449565, 0.0665589, 0.1192060, 0.2651540, 0.6489260, 1.6248100", \
                        "0.0355060, 0.0449579, 0.0665545, 0.1192250, 0.2651750, 0.6489430, 1.6248500", \
                        "0.0368495, 0.0464285, 0.0679320, 0.1200530, 0.2654050, 0.6489850, 1.6243700", \
                        "0.0427400, 0.0533592, 0.0764795, 0.1281930, 0.2695980, 0.6499060, 1.6251000", \
                        "0.0543058, 0.0660118, 0.0930095, 0.1476180, 0.2831690, 0.6574330, 1.6276000");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0623719, 0.0610120, 0.0571544, 0.0473511, 0.0219494, -0.0453354, -0.2231446", \
                        "0.0624639, 0.0609553, 0.0571030, 0.0472564, 0.0217793, -0.0453336, -0.2234911", \
                        "0.0623827, 0.0608610, 0.0570022, 0.0471523, 0.0216299, -0.0455226, -0.2236117", \
                        "0.0623151, 0.0607884, 0.0569312, 0.0470764, 0.0215345, -0.0456810, -0.2242498", \
                        "0.0628194, 0.0612883, 0.0574127, 0.0475133, 0.0218945, -0.0454677, -0.2235784", \
                        "0.0652187, 0.0636265, 0.0596486, 0.0495797, 0.0237134, -0.0438486, -0.2228692", \
                        "0.0705946, 0.0688771, 0.0646989, 0.0543464, 0.0281045, -0.0398796, -0.2185915");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0685480, 0.0702358, 0.0735430, 0.0827240, 0.1074960, 0.1741707, 0.3543048", \
                        "0.0690386, 0.0702417, 0.0735286, 0.0827167, 0.1077777, 0.1747206, 0.3539952", \
                        "0.0690115, 0.0701806, 0.0734722, 0.0826373, 0.1076247, 0.1747962, 0.3540528", \
                        "0.0689486, 0.0701159, 0.0734002, 0.0825570, 0.1075923, 0.1746567, 0.3529899", \
                        "0.0690048, 0.0701582, 0.0734285, 0.0825563, 0.1075545, 0.1747071, 0.3531825", \
                        "0.0709804, 0.0720699, 0.0752050, 0.0841026, 0.1088505, 0.1758942, 0.3542364", \
                        "0.0774710, 0.0784630, 0.0813972, 0.0898714, 0.1139274, 0.1802772, 0.3585780");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3454500, 0.3533980, 0.3702150, 0.4038030, 0.4747960, 0.6305850, 0.9437350", \
                        "0.3494640, 0.3574140, 0.3742450, 0.4078800, 0.4788940, 0.6344810, 0.9489190", \
                        "0.3592780, 0.3672300, 0.3840700, 0.4177330, 0.4888420, 0.6441350, 0.9595650", \
                        "0.3835500, 0.3915110, 0.4083510, 0.4420260, 0.5132300, 0.6688690, 0.9823420", \
                        "0.4433870, 0.4513430, 0.4681740, 0.5018570, 0.5730850, 0.7287460, 1.0403900", \
                        "0.5679020, 0.5756060, 0.5920070, 0.6252480, 0.6962260, 0.8518020, 1.1648100", \
                        "0.7705780, 0.7780870, 0.7937220, 0.8256060, 0.8961030, 1.0515800, 1.3651300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3623710, 0.3734440, 0.3956760, 0.4420930, 0.5474550, 0.8201330, 1.4984600", \
                        "0.3682830, 0.3784840, 0.4007560, 0.4472190, 0.5527060, 0.8243790, 1.5041100", \
                        "0.3800680, 0.3902040, 0.4124830, 0.4589870, 0.5646230, 0.8361000, 1.5147400", \
                        "0.4085770, 0.4187090, 0.4409940, 0.4875280, 0.5932260, 0.8652920, 1.5421700", \
                        "0.4779590, 0.4880950, 0.5103930, 0.5569630, 0.6626780, 0.9350410, 1.6125600", \
                        "0.6351920, 0.6452890, 0.6674580, 0.7137770, 0.8191810, 1.0913900, 1.7701600", \
                        "0.9190650, 0.9295030, 0.9523350, 0.9990160, 1.1034300, 1.3744700, 2.0513600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0338553, 0.0403302, 0.0543408, 0.0842296, 0.1528500, 0.3017060, 0.6571400", \
                        "0.0338527, 0.0403279, 0.0543420, 0.0842212, 0.1527290, 0.3017260, 0.6571290", \
                        "0.0338578, 0.0403226, 0.0543455, 0.0842199, 0.1528150, 0.3018160, 0.6568570", \
                        "0.0338644, 0.0403377, 0.0543361, 0.0842442, 0.1528140, 0.3013510, 0.6573550", \
                        "0.0339009, 0.0403477, 0.0543771, 0.0842445, 0.1528480, 0.3013350, 0.6572170", \
                        "0.0345492, 0.0410311, 0.0550239, 0.0848140, 0.1531710, 0.3013210, 0.6570990", \
                        "0.0372159, 0.0437981, 0.0579745, 0.0874795, 0.1550560, 0.3026750, 0.6567230");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0403019, 0.0504683, 0.0729446, 0.1253620, 0.2688280, 0.6502680, 1.6251100", \
                        "0.0403092, 0.0504618, 0.0729570, 0.1253720, 0.2688450, 0.6502700, 1.6254200", \
                        "0.0402984, 0.0504636, 0.0729454, 0.1253570, 0.2687830, 0.6502750, 1.6254700", \
                        "0.0402840, 0.0504471, 0.0729224, 0.1253160, 0.2688220, 0.6502120, 1.6253400", \
                        "0.0402677, 0.0504038, 0.0728857, 0.1252490, 0.2687690, 0.6502430, 1.6253800", \
                        "0.0404349, 0.0505788, 0.0730222, 0.1253630, 0.2688260, 0.6500770, 1.6251600", \
                        "0.0424812, 0.0529871, 0.0758996, 0.1281310, 0.2704590, 0.6512850, 1.6258300");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
