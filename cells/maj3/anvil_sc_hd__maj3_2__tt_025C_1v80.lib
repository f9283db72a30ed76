/* anvil_sc_hd anvil_sc_hd__maj3_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 6f037429fd83db28 */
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
    cell ("anvil_sc_hd__maj3_2") {
        area : 12.5120;
        leakage_power () {
            value : 1.0218564;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 1.0292238;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.0268010;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.4222998;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.0218870;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.3300822;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.2312316;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0333205;
            when : "A&B&C";
        }
        cell_leakage_power : 0.6395878;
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
            capacitance : 0.0041207;
            direction : "input";
            fall_capacitance : 0.0041189;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041225;
        }
        pin ("B") {
            capacitance : 0.0036666;
            direction : "input";
            fall_capacitance : 0.0036659;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036673;
        }
        pin ("C") {
            capacitance : 0.0017812;
            direction : "input";
            fall_capacitance : 0.0017863;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017761;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            max_capacitance : 0.3048800;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0285057, 0.0265323, 0.0217490, 0.0085445, -0.0288496, -0.1399615, -0.4642859", \
                        "0.0281669, 0.0264670, 0.0216790, 0.0086398, -0.0291140, -0.1401484, -0.4644374", \
                        "0.0280755, 0.0263271, 0.0215362, 0.0084731, -0.0292178, -0.1398913, -0.4646752", \
                        "0.0278957, 0.0261057, 0.0213183, 0.0082569, -0.0294770, -0.1402835, -0.4649362", \
                        "0.0277650, 0.0259587, 0.0211541, 0.0080171, -0.0297319, -0.1405672, -0.4646619", \
                        "0.0286072, 0.0266999, 0.0216808, 0.0082909, -0.0296767, -0.1404104, -0.4641482", \
                        "0.0314815, 0.0294307, 0.0240287, 0.0100922, -0.0282714, -0.1392559, -0.4629859");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0131480, 0.0146564, 0.0192069, 0.0326505, 0.0717105, 0.1850576, 0.5079996", \
                        "0.0129882, 0.0145372, 0.0190769, 0.0324406, 0.0713725, 0.1840460, 0.5079006", \
                        "0.0128690, 0.0144115, 0.0189453, 0.0322946, 0.0710589, 0.1845122, 0.5077872", \
                        "0.0126952, 0.0142277, 0.0187578, 0.0320788, 0.0709100, 0.1828328, 0.5071788", \
                        "0.0126716, 0.0141788, 0.0186521, 0.0318578, 0.0704264, 0.1810598, 0.5054094", \
                        "0.0132442, 0.0146926, 0.0190589, 0.0320678, 0.0704404, 0.1820624, 0.5009292", \
                        "0.0154879, 0.0168379, 0.0210191, 0.0337310, 0.0716659, 0.1832864, 0.5072382");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2124790, 0.2182030, 0.2325260, 0.2623920, 0.3224040, 0.4505580, 0.7822270", \
                        "0.2162060, 0.2223630, 0.2367330, 0.2668920, 0.3263670, 0.4542950, 0.7826640", \
                        "0.2252220, 0.2313510, 0.2457270, 0.2759290, 0.3357910, 0.4628250, 0.7922400", \
                        "0.2451150, 0.2511740, 0.2655610, 0.2957740, 0.3555730, 0.4833410, 0.8086440", \
                        "0.2922010, 0.2982310, 0.3125940, 0.3427130, 0.4025690, 0.5311590, 0.8613020", \
                        "0.3834910, 0.3900600, 0.4056310, 0.4380940, 0.5010630, 0.6319030, 0.9602890", \
                        "0.5310050, 0.5386330, 0.5565070, 0.5935730, 0.6638820, 0.8026750, 1.1379900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1263190, 0.1319460, 0.1452890, 0.1749530, 0.2453170, 0.4367800, 0.9886910", \
                        "0.1309490, 0.1365790, 0.1499200, 0.1796030, 0.2491010, 0.4401680, 0.9916970", \
                        "0.1406170, 0.1462500, 0.1596110, 0.1894030, 0.2600150, 0.4510840, 1.0032700", \
                        "0.1608910, 0.1665210, 0.1798800, 0.2096400, 0.2800440, 0.4722310, 1.0290300", \
                        "0.2029820, 0.2088670, 0.2227120, 0.2530340, 0.3234950, 0.5145790, 1.0668100", \
                        "0.2696830, 0.2764740, 0.2922100, 0.3251600, 0.3978700, 0.5901710, 1.1475200", \
                        "0.3536040, 0.3619300, 0.3816080, 0.4214040, 0.4995530, 0.6924170, 1.2455500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0341582, 0.0379713, 0.0473962, 0.0688657, 0.1186500, 0.2546500, 0.6629240", \
                        "0.0341652, 0.0379716, 0.0473898, 0.0688460, 0.1186820, 0.2533190, 0.6658650", \
                        "0.0341628, 0.0379781, 0.0474061, 0.0688575, 0.1186330, 0.2542440, 0.6651770", \
                        "0.0341645, 0.0379829, 0.0474029, 0.0689207, 0.1189220, 0.2545530, 0.6640670", \
                        "0.0342349, 0.0380450, 0.0475152, 0.0690148, 0.1189240, 0.2543270, 0.6660000", \
                        "0.0404374, 0.0443404, 0.0539561, 0.0758284, 0.1250660, 0.2579390, 0.6673520", \
                        "0.0527613, 0.0568213, 0.0670808, 0.0902250, 0.1407690, 0.2722110, 0.6749130");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0281487, 0.0326005, 0.0440302, 0.0744421, 0.1646850, 0.4409390, 1.2581900", \
                        "0.0281582, 0.0326064, 0.0440104, 0.0744819, 0.1647540, 0.4414730, 1.2600700", \
                        "0.0281486, 0.0326075, 0.0440359, 0.0744666, 0.1647480, 0.4411280, 1.2600900", \
                        "0.0281674, 0.0325986, 0.0440520, 0.0744265, 0.1646850, 0.4409160, 1.2591500", \
                        "0.0301034, 0.0346365, 0.0461048, 0.0760348, 0.1652970, 0.4415800, 1.2588000", \
                        "0.0366919, 0.0416530, 0.0534459, 0.0827623, 0.1696480, 0.4431390, 1.2595800", \
                        "0.0493932, 0.0556252, 0.0697980, 0.0992558, 0.1795580, 0.4460290, 1.2608000");
                }
                sdf_cond : "!B && C";
                when : "!B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0271316, 0.0251865, 0.0203484, 0.0074087, -0.0300782, -0.1412428, -0.4651796", \
                        "0.0268805, 0.0251825, 0.0204217, 0.0074118, -0.0301807, -0.1414139, -0.4657388", \
                        "0.0268402, 0.0250932, 0.0203266, 0.0073119, -0.0303664, -0.1412782, -0.4659010", \
                        "0.0267102, 0.0249273, 0.0201717, 0.0071193, -0.0305696, -0.1414609, -0.4660657", \
                        "0.0266022, 0.0248169, 0.0200293, 0.0069352, -0.0308234, -0.1416987, -0.4658940", \
                        "0.0274054, 0.0255191, 0.0205119, 0.0071342, -0.0308283, -0.1416226, -0.4653866", \
                        "0.0302161, 0.0281759, 0.0227658, 0.0088158, -0.0295566, -0.1405784, -0.4643838");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0145331, 0.0159662, 0.0204910, 0.0338997, 0.0728981, 0.1863356, 0.5096502", \
                        "0.0142161, 0.0157664, 0.0203034, 0.0336373, 0.0725727, 0.1852574, 0.5092704", \
                        "0.0140512, 0.0155923, 0.0201135, 0.0334245, 0.0721576, 0.1856624, 0.5090688", \
                        "0.0138545, 0.0153786, 0.0198991, 0.0331905, 0.0720449, 0.1847030, 0.5084082", \
                        "0.0138326, 0.0153311, 0.0197922, 0.0329853, 0.0715107, 0.1823072, 0.5067792", \
                        "0.0144597, 0.0158916, 0.0202555, 0.0332470, 0.0715962, 0.1832774, 0.5022108", \
                        "0.0168277, 0.0181724, 0.0223498, 0.0350540, 0.0729723, 0.1846382, 0.5087088");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2052270, 0.2105210, 0.2247160, 0.2544960, 0.3144040, 0.4431510, 0.7751620", \
                        "0.2089950, 0.2151640, 0.2294570, 0.2594930, 0.3191640, 0.4473100, 0.7756870", \
                        "0.2191340, 0.2252570, 0.2395540, 0.2696680, 0.3295590, 0.4568130, 0.7867970", \
                        "0.2404220, 0.2464110, 0.2607310, 0.2908140, 0.3507590, 0.4791070, 0.8034870", \
                        "0.2883440, 0.2942800, 0.3085470, 0.3386360, 0.3984710, 0.5275110, 0.8587290", \
                        "0.3782880, 0.3847370, 0.4003600, 0.4328670, 0.4961500, 0.6276320, 0.9561430", \
                        "0.5206150, 0.5282820, 0.5463160, 0.5837810, 0.6550450, 0.7949550, 1.1305300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1267850, 0.1324770, 0.1459290, 0.1756830, 0.2460740, 0.4378290, 0.9900580", \
                        "0.1309820, 0.1366800, 0.1501520, 0.1800260, 0.2499840, 0.4417270, 0.9936630", \
                        "0.1397350, 0.1454290, 0.1589030, 0.1888070, 0.2594340, 0.4506790, 1.0039900", \
                        "0.1595210, 0.1652170, 0.1786840, 0.2085610, 0.2791340, 0.4710080, 1.0278900", \
                        "0.2014800, 0.2074180, 0.2213330, 0.2517300, 0.3223320, 0.5136500, 1.0663000", \
                        "0.2691070, 0.2758840, 0.2915460, 0.3243180, 0.3968900, 0.5893250, 1.1472200", \
                        "0.3564390, 0.3646750, 0.3841230, 0.4231050, 0.5003800, 0.6931530, 1.2462800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0335556, 0.0373831, 0.0468480, 0.0684106, 0.1187790, 0.2540240, 0.6641600", \
                        "0.0335517, 0.0373877, 0.0468580, 0.0684292, 0.1186040, 0.2530870, 0.6656640", \
                        "0.0335535, 0.0373798, 0.0468509, 0.0684393, 0.1186490, 0.2535320, 0.6642440", \
                        "0.0335617, 0.0373827, 0.0468603, 0.0684431, 0.1185150, 0.2542460, 0.6630580", \
                        "0.0336609, 0.0375006, 0.0470040, 0.0686279, 0.1187640, 0.2539890, 0.6656410", \
                        "0.0401607, 0.0440924, 0.0538141, 0.0757363, 0.1253610, 0.2583280, 0.6672490", \
                        "0.0530538, 0.0572136, 0.0677063, 0.0912121, 0.1423400, 0.2733400, 0.6751310");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0286835, 0.0331301, 0.0445323, 0.0749057, 0.1651580, 0.4413880, 1.2589500", \
                        "0.0286806, 0.0331150, 0.0445013, 0.0748597, 0.1651490, 0.4418580, 1.2604700", \
                        "0.0286761, 0.0331226, 0.0445105, 0.0748883, 0.1651390, 0.4415460, 1.2604400", \
                        "0.0286633, 0.0331215, 0.0445472, 0.0748432, 0.1650760, 0.4413970, 1.2589400", \
                        "0.0305604, 0.0350538, 0.0464369, 0.0762776, 0.1656630, 0.4420050, 1.2591700", \
                        "0.0368506, 0.0417297, 0.0533555, 0.0826007, 0.1695820, 0.4434180, 1.2599700", \
                        "0.0492730, 0.0552032, 0.0688987, 0.0976740, 0.1784340, 0.4460230, 1.2611400");
                }
                sdf_cond : "B && !C";
                when : "B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0270835, 0.0251307, 0.0203704, 0.0073249, -0.0305396, -0.1412984, -0.4657302", \
                        "0.0268200, 0.0251015, 0.0203261, 0.0072518, -0.0304715, -0.1415653, -0.4659241", \
                        "0.0266717, 0.0249033, 0.0201173, 0.0070597, -0.0306650, -0.1415651, -0.4661226", \
                        "0.0264229, 0.0246323, 0.0198437, 0.0067566, -0.0309768, -0.1415923, -0.4664727", \
                        "0.0263628, 0.0245574, 0.0197497, 0.0066184, -0.0311856, -0.1419572, -0.4661428", \
                        "0.0278987, 0.0259486, 0.0208395, 0.0073322, -0.0307460, -0.1414989, -0.4652735", \
                        "0.0323613, 0.0301980, 0.0245338, 0.0101878, -0.0284525, -0.1394980, -0.4631627");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0121494, 0.0137101, 0.0182849, 0.0317867, 0.0706611, 0.1838498, 0.5070258", \
                        "0.0121101, 0.0136617, 0.0182269, 0.0316445, 0.0705763, 0.1831010, 0.5068674", \
                        "0.0119942, 0.0135454, 0.0181060, 0.0315233, 0.0703236, 0.1828868, 0.5069826", \
                        "0.0117751, 0.0133217, 0.0178770, 0.0312546, 0.0701483, 0.1823738, 0.5061420", \
                        "0.0117091, 0.0132303, 0.0177251, 0.0309607, 0.0695608, 0.1806170, 0.5043726", \
                        "0.0123171, 0.0137792, 0.0181495, 0.0311711, 0.0695626, 0.1815188, 0.5001930", \
                        "0.0147694, 0.0161181, 0.0202933, 0.0330132, 0.0709536, 0.1824638, 0.5046804");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2031970, 0.2092920, 0.2236490, 0.2536990, 0.3134110, 0.4411040, 0.7713210", \
                        "0.2064990, 0.2125930, 0.2269790, 0.2571160, 0.3168510, 0.4440810, 0.7721220", \
                        "0.2146940, 0.2207830, 0.2351610, 0.2653490, 0.3249360, 0.4509230, 0.7813680", \
                        "0.2362870, 0.2423750, 0.2567470, 0.2869180, 0.3465530, 0.4739170, 0.7987910", \
                        "0.2923030, 0.2983850, 0.3127210, 0.3428240, 0.4024950, 0.5304950, 0.8556490", \
                        "0.4067830, 0.4135710, 0.4293900, 0.4618900, 0.5245440, 0.6546350, 0.9829940", \
                        "0.5690920, 0.5773690, 0.5968040, 0.6363660, 0.7087420, 0.8471140, 1.1818200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1114290, 0.1174050, 0.1315410, 0.1626210, 0.2342840, 0.4254950, 0.9771360", \
                        "0.1163870, 0.1223640, 0.1364960, 0.1675600, 0.2384560, 0.4299840, 0.9817400", \
                        "0.1260300, 0.1320050, 0.1461480, 0.1772900, 0.2492570, 0.4403250, 0.9930350", \
                        "0.1461070, 0.1520560, 0.1661510, 0.1972130, 0.2690080, 0.4609210, 1.0176600", \
                        "0.1852450, 0.1913450, 0.2060160, 0.2381710, 0.3106120, 0.5021940, 1.0556900", \
                        "0.2452890, 0.2522130, 0.2683310, 0.3027030, 0.3780330, 0.5715710, 1.1272300", \
                        "0.3167840, 0.3252960, 0.3455750, 0.3867340, 0.4682650, 0.6636170, 1.2175300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0341672, 0.0379777, 0.0473939, 0.0688350, 0.1189390, 0.2537860, 0.6648200", \
                        "0.0341627, 0.0379712, 0.0474000, 0.0688446, 0.1189040, 0.2535210, 0.6659180", \
                        "0.0341650, 0.0379781, 0.0473980, 0.0688463, 0.1188970, 0.2530210, 0.6637010", \
                        "0.0341662, 0.0379730, 0.0474088, 0.0688641, 0.1187930, 0.2536240, 0.6626370", \
                        "0.0342057, 0.0380147, 0.0474922, 0.0690180, 0.1189350, 0.2542810, 0.6658810", \
                        "0.0433921, 0.0470713, 0.0561261, 0.0770103, 0.1254160, 0.2570260, 0.6657360", \
                        "0.0626818, 0.0668325, 0.0770181, 0.0992219, 0.1462480, 0.2733150, 0.6737440");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0293242, 0.0340637, 0.0459274, 0.0766395, 0.1662880, 0.4414950, 1.2594500", \
                        "0.0293083, 0.0340560, 0.0459373, 0.0766080, 0.1661450, 0.4416010, 1.2596900", \
                        "0.0292815, 0.0340184, 0.0459142, 0.0766061, 0.1661390, 0.4415140, 1.2593900", \
                        "0.0290913, 0.0338563, 0.0458065, 0.0765951, 0.1660910, 0.4414700, 1.2597600", \
                        "0.0304992, 0.0355595, 0.0481336, 0.0791799, 0.1672420, 0.4419200, 1.2577100", \
                        "0.0373354, 0.0424177, 0.0548210, 0.0858317, 0.1729950, 0.4441370, 1.2581900", \
                        "0.0508870, 0.0572412, 0.0720077, 0.1029780, 0.1850830, 0.4483340, 1.2603300");
                }
                sdf_cond : "!A && C";
                when : "!A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0246175, 0.0226994, 0.0178617, 0.0049037, -0.0329858, -0.1437653, -0.4682048", \
                        "0.0243823, 0.0227027, 0.0179267, 0.0049318, -0.0328420, -0.1439314, -0.4683256", \
                        "0.0243400, 0.0225903, 0.0178322, 0.0048212, -0.0328830, -0.1436575, -0.4683865", \
                        "0.0242051, 0.0224357, 0.0176716, 0.0046378, -0.0330554, -0.1441224, -0.4685800", \
                        "0.0241463, 0.0223594, 0.0175620, 0.0044458, -0.0333400, -0.1441994, -0.4684968", \
                        "0.0248951, 0.0230294, 0.0180307, 0.0046614, -0.0332727, -0.1441795, -0.4679480", \
                        "0.0277828, 0.0257484, 0.0203333, 0.0063755, -0.0319695, -0.1429661, -0.4669711");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0159135, 0.0173437, 0.0218633, 0.0352596, 0.0740660, 0.1875686, 0.5108670", \
                        "0.0157188, 0.0172728, 0.0218014, 0.0351203, 0.0740444, 0.1867208, 0.5106654", \
                        "0.0156080, 0.0171455, 0.0216716, 0.0349885, 0.0737499, 0.1871762, 0.5105448", \
                        "0.0153826, 0.0169103, 0.0214360, 0.0347275, 0.0735080, 0.1863554, 0.5100156", \
                        "0.0154500, 0.0169328, 0.0213766, 0.0345029, 0.0729327, 0.1838210, 0.5091102", \
                        "0.0163711, 0.0177723, 0.0220689, 0.0349579, 0.0731611, 0.1846508, 0.5039298", \
                        "0.0193354, 0.0206147, 0.0246947, 0.0372526, 0.0749644, 0.1862726, 0.5131224");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1727470, 0.1778080, 0.1928330, 0.2251220, 0.2891790, 0.4246320, 0.7585580", \
                        "0.1767310, 0.1831960, 0.1983080, 0.2307680, 0.2951310, 0.4295100, 0.7636230", \
                        "0.1877760, 0.1940960, 0.2092590, 0.2417430, 0.3060270, 0.4390610, 0.7744330", \
                        "0.2102760, 0.2165100, 0.2316370, 0.2639640, 0.3282920, 0.4627320, 0.7907860", \
                        "0.2599350, 0.2660180, 0.2809820, 0.3130220, 0.3770590, 0.5113690, 0.8464520", \
                        "0.3460410, 0.3524660, 0.3680700, 0.4013480, 0.4689140, 0.6086440, 0.9438010", \
                        "0.4800000, 0.4876000, 0.5057160, 0.5434800, 0.6162790, 0.7633070, 1.1058600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1241520, 0.1298440, 0.1432860, 0.1730010, 0.2434930, 0.4352020, 0.9881350", \
                        "0.1287590, 0.1344530, 0.1479130, 0.1777300, 0.2479430, 0.4390730, 0.9910630", \
                        "0.1390460, 0.1447430, 0.1582070, 0.1880760, 0.2584420, 0.4490020, 1.0014500", \
                        "0.1629100, 0.1686020, 0.1820690, 0.2119320, 0.2823570, 0.4737260, 1.0252800", \
                        "0.2162490, 0.2221760, 0.2360120, 0.2661040, 0.3364440, 0.5275550, 1.0776400", \
                        "0.2927290, 0.2999830, 0.3165560, 0.3499090, 0.4222120, 0.6143210, 1.1660600", \
                        "0.3856330, 0.3943940, 0.4152070, 0.4567180, 0.5349180, 0.7267760, 1.2828900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0339673, 0.0382951, 0.0490496, 0.0730691, 0.1259140, 0.2619520, 0.6686910", \
                        "0.0339658, 0.0382940, 0.0490307, 0.0730670, 0.1259190, 0.2625360, 0.6689220", \
                        "0.0339434, 0.0382733, 0.0490199, 0.0730578, 0.1259090, 0.2621910, 0.6659570", \
                        "0.0338428, 0.0381696, 0.0488904, 0.0729036, 0.1259580, 0.2613510, 0.6663390", \
                        "0.0341023, 0.0382907, 0.0488504, 0.0728513, 0.1256510, 0.2615430, 0.6689480", \
                        "0.0395325, 0.0436034, 0.0538740, 0.0781244, 0.1339510, 0.2684940, 0.6714790", \
                        "0.0530982, 0.0574500, 0.0680933, 0.0923074, 0.1467670, 0.2849060, 0.6840570");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0286916, 0.0331345, 0.0445455, 0.0749164, 0.1650590, 0.4415820, 1.2599300", \
                        "0.0286815, 0.0331359, 0.0445315, 0.0748900, 0.1651590, 0.4419640, 1.2605700", \
                        "0.0286690, 0.0331276, 0.0445323, 0.0749111, 0.1651300, 0.4416420, 1.2604600", \
                        "0.0286545, 0.0331175, 0.0445405, 0.0749401, 0.1649780, 0.4412440, 1.2593300", \
                        "0.0311732, 0.0355358, 0.0465841, 0.0761609, 0.1656160, 0.4415040, 1.2603400", \
                        "0.0409755, 0.0459610, 0.0572467, 0.0846146, 0.1700910, 0.4430770, 1.2606200", \
                        "0.0555425, 0.0618731, 0.0762717, 0.1046360, 0.1811920, 0.4464140, 1.2622700");
                }
                sdf_cond : "A && !C";
                when : "A&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0222192, 0.0203988, 0.0156351, 0.0025889, -0.0350779, -0.1459737, -0.4705319", \
                        "0.0221040, 0.0203454, 0.0155840, 0.0025621, -0.0351854, -0.1461506, -0.4706113", \
                        "0.0219913, 0.0202246, 0.0154623, 0.0024159, -0.0352599, -0.1461294, -0.4706282", \
                        "0.0218594, 0.0200833, 0.0153219, 0.0022721, -0.0354367, -0.1462900, -0.4707740", \
                        "0.0219260, 0.0201384, 0.0153455, 0.0022201, -0.0355924, -0.1464089, -0.4706015", \
                        "0.0236142, 0.0216698, 0.0165447, 0.0030241, -0.0350520, -0.1458693, -0.4697609", \
                        "0.0281021, 0.0259423, 0.0202579, 0.0058766, -0.0327656, -0.1439006, -0.4676269");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0146556, 0.0162072, 0.0207595, 0.0341978, 0.0729665, 0.1851962, 0.5092056", \
                        "0.0146452, 0.0161913, 0.0207496, 0.0341306, 0.0730043, 0.1852772, 0.5092650", \
                        "0.0145769, 0.0161219, 0.0206766, 0.0340588, 0.0728823, 0.1851746, 0.5090904", \
                        "0.0144653, 0.0160047, 0.0205428, 0.0338741, 0.0726404, 0.1849964, 0.5087646", \
                        "0.0148058, 0.0162918, 0.0207127, 0.0338281, 0.0723068, 0.1832342, 0.5077836", \
                        "0.0160802, 0.0174693, 0.0217222, 0.0345711, 0.0727502, 0.1841738, 0.5033862", \
                        "0.0196754, 0.0208962, 0.0248664, 0.0373224, 0.0749586, 0.1862348, 0.5108760");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1807210, 0.1867650, 0.2010290, 0.2309600, 0.2904530, 0.4181910, 0.7471680", \
                        "0.1846240, 0.1906730, 0.2049600, 0.2349570, 0.2941850, 0.4218900, 0.7508830", \
                        "0.1938510, 0.1998960, 0.2141780, 0.2442310, 0.3036430, 0.4300070, 0.7610450", \
                        "0.2168640, 0.2229060, 0.2371860, 0.2672480, 0.3267710, 0.4540380, 0.7794810", \
                        "0.2741760, 0.2802000, 0.2944370, 0.3244150, 0.3839790, 0.5117180, 0.8362930", \
                        "0.3844170, 0.3912580, 0.4072060, 0.4398960, 0.5027560, 0.6332170, 0.9612180", \
                        "0.5375290, 0.5458710, 0.5654550, 0.6054720, 0.6784570, 0.8173640, 1.1516300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1037220, 0.1099340, 0.1243580, 0.1555900, 0.2272440, 0.4188510, 0.9706890", \
                        "0.1083060, 0.1145240, 0.1289720, 0.1602470, 0.2316750, 0.4232330, 0.9750900", \
                        "0.1186920, 0.1249120, 0.1393710, 0.1707010, 0.2423560, 0.4327840, 0.9842270", \
                        "0.1429720, 0.1491840, 0.1636210, 0.1948940, 0.2665610, 0.4572640, 1.0061900", \
                        "0.1917740, 0.1985870, 0.2139650, 0.2461710, 0.3182370, 0.5095980, 1.0623000", \
                        "0.2566620, 0.2650770, 0.2841550, 0.3212320, 0.3964810, 0.5889190, 1.1423100", \
                        "0.3331980, 0.3432700, 0.3669510, 0.4142190, 0.4991090, 0.6928530, 1.2462500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0335556, 0.0373798, 0.0468375, 0.0684276, 0.1185260, 0.2545130, 0.6655730", \
                        "0.0335571, 0.0373873, 0.0468533, 0.0684411, 0.1184440, 0.2544830, 0.6654940", \
                        "0.0335544, 0.0373868, 0.0468528, 0.0684646, 0.1185280, 0.2546690, 0.6631110", \
                        "0.0335571, 0.0373924, 0.0468459, 0.0683726, 0.1187310, 0.2543420, 0.6636750", \
                        "0.0335879, 0.0374461, 0.0469709, 0.0686647, 0.1188230, 0.2533850, 0.6654340", \
                        "0.0439360, 0.0476315, 0.0567595, 0.0775711, 0.1257840, 0.2582000, 0.6670240", \
                        "0.0634643, 0.0676279, 0.0780152, 0.1004680, 0.1472530, 0.2732440, 0.6743280");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0304919, 0.0352664, 0.0469336, 0.0770866, 0.1662130, 0.4415990, 1.2597900", \
                        "0.0304816, 0.0352564, 0.0469273, 0.0771629, 0.1664330, 0.4415590, 1.2596300", \
                        "0.0304964, 0.0352728, 0.0469320, 0.0771322, 0.1664280, 0.4416200, 1.2583400", \
                        "0.0305112, 0.0353007, 0.0469741, 0.0772767, 0.1663220, 0.4415870, 1.2589700", \
                        "0.0355878, 0.0403142, 0.0514944, 0.0802593, 0.1676330, 0.4419080, 1.2582500", \
                        "0.0476155, 0.0533834, 0.0657792, 0.0924447, 0.1740260, 0.4437440, 1.2590400", \
                        "0.0660371, 0.0729197, 0.0888531, 0.1185430, 0.1908410, 0.4482420, 1.2602700");
                }
                sdf_cond : "!A && B";
                when : "!A&B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0217652, 0.0199267, 0.0150939, 0.0020181, -0.0356210, -0.1464194, -0.4710542", \
                        "0.0216230, 0.0198630, 0.0150773, 0.0020316, -0.0356375, -0.1466869, -0.4711271", \
                        "0.0215100, 0.0197325, 0.0149482, 0.0018934, -0.0358231, -0.1467794, -0.4709812", \
                        "0.0213883, 0.0196115, 0.0148123, 0.0017378, -0.0360013, -0.1469284, -0.4713867", \
                        "0.0215512, 0.0197447, 0.0148908, 0.0017062, -0.0361225, -0.1469768, -0.4711718", \
                        "0.0235467, 0.0215708, 0.0163296, 0.0026465, -0.0355020, -0.1464125, -0.4703132", \
                        "0.0284648, 0.0262776, 0.0204696, 0.0057823, -0.0330522, -0.1442525, -0.4680896");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0160985, 0.0176117, 0.0221364, 0.0355179, 0.0743255, 0.1869818, 0.5106708", \
                        "0.0160676, 0.0176078, 0.0221414, 0.0354630, 0.0743045, 0.1866020, 0.5105016", \
                        "0.0160250, 0.0175613, 0.0220921, 0.0354207, 0.0741461, 0.1873778, 0.5106348", \
                        "0.0159151, 0.0174497, 0.0219769, 0.0352832, 0.0740626, 0.1865678, 0.5101920", \
                        "0.0161861, 0.0176758, 0.0221036, 0.0352283, 0.0736689, 0.1843844, 0.5094504", \
                        "0.0172915, 0.0187036, 0.0229928, 0.0358671, 0.0740500, 0.1854842, 0.5043240", \
                        "0.0204732, 0.0217497, 0.0258193, 0.0383677, 0.0760512, 0.1873958, 0.5127156");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1649470, 0.1711050, 0.1863880, 0.2190770, 0.2834720, 0.4174160, 0.7512260", \
                        "0.1685030, 0.1748830, 0.1902150, 0.2230080, 0.2873020, 0.4216450, 0.7555490", \
                        "0.1776460, 0.1840060, 0.1993380, 0.2321800, 0.2966090, 0.4295620, 0.7631900", \
                        "0.2007850, 0.2071410, 0.2224710, 0.2553330, 0.3198060, 0.4538290, 0.7827840", \
                        "0.2584270, 0.2647220, 0.2799820, 0.3127790, 0.3773590, 0.5114830, 0.8397710", \
                        "0.3619430, 0.3692550, 0.3868010, 0.4234780, 0.4927530, 0.6308860, 0.9645160", \
                        "0.5055200, 0.5143810, 0.5358880, 0.5811050, 0.6633720, 0.8134650, 1.1537200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1129160, 0.1185390, 0.1318570, 0.1614930, 0.2317240, 0.4228790, 0.9749000", \
                        "0.1175590, 0.1231870, 0.1365320, 0.1662040, 0.2361630, 0.4271390, 0.9792160", \
                        "0.1280360, 0.1336650, 0.1470200, 0.1767600, 0.2469310, 0.4370760, 0.9893580", \
                        "0.1523590, 0.1579880, 0.1713370, 0.2010650, 0.2713690, 0.4621550, 1.0122800", \
                        "0.2044450, 0.2103900, 0.2242310, 0.2543970, 0.3246410, 0.5156810, 1.0676500", \
                        "0.2764470, 0.2837680, 0.3005150, 0.3341020, 0.4064310, 0.5983090, 1.1516300", \
                        "0.3620650, 0.3709160, 0.3920180, 0.4342210, 0.5131050, 0.7051310, 1.2599400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0345663, 0.0389011, 0.0498073, 0.0738969, 0.1266630, 0.2628510, 0.6688840", \
                        "0.0344877, 0.0389141, 0.0498234, 0.0739119, 0.1266590, 0.2626600, 0.6689520", \
                        "0.0345053, 0.0389264, 0.0498593, 0.0739074, 0.1267370, 0.2628830, 0.6667880", \
                        "0.0345230, 0.0389500, 0.0499097, 0.0740728, 0.1266230, 0.2625920, 0.6670980", \
                        "0.0348776, 0.0392983, 0.0502933, 0.0744869, 0.1268430, 0.2620910, 0.6690490", \
                        "0.0473456, 0.0518232, 0.0628131, 0.0864152, 0.1364310, 0.2684480, 0.6706960", \
                        "0.0684296, 0.0735686, 0.0865121, 0.1132690, 0.1638340, 0.2876180, 0.6811970");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0281439, 0.0325985, 0.0440183, 0.0744805, 0.1647450, 0.4414940, 1.2598100", \
                        "0.0281634, 0.0326149, 0.0440258, 0.0744967, 0.1647140, 0.4415520, 1.2600700", \
                        "0.0281700, 0.0326022, 0.0440478, 0.0744932, 0.1647070, 0.4415450, 1.2597200", \
                        "0.0281464, 0.0326188, 0.0440404, 0.0745387, 0.1646970, 0.4413950, 1.2600800", \
                        "0.0313936, 0.0357321, 0.0467510, 0.0763344, 0.1653130, 0.4415330, 1.2589400", \
                        "0.0414816, 0.0465389, 0.0579508, 0.0852072, 0.1700190, 0.4431260, 1.2597400", \
                        "0.0566440, 0.0629462, 0.0777043, 0.1064310, 0.1822440, 0.4457620, 1.2611000");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
