/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 49d3fd286269cc0c */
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
            capacitance : 0.0041558;
            direction : "input";
            fall_capacitance : 0.0041579;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041538;
        }
        pin ("B") {
            capacitance : 0.0037395;
            direction : "input";
            fall_capacitance : 0.0037509;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037280;
        }
        pin ("C") {
            capacitance : 0.0018184;
            direction : "input";
            fall_capacitance : 0.0018252;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018116;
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
                    values("0.0347238, 0.0320395, 0.0250789, 0.0064504, -0.0477276, -0.2174874, -0.7346028", \
                        "0.0343221, 0.0318905, 0.0250095, 0.0064953, -0.0482797, -0.2171789, -0.7359849", \
                        "0.0341424, 0.0316430, 0.0247629, 0.0062086, -0.0486510, -0.2176459, -0.7346738", \
                        "0.0339091, 0.0313954, 0.0245056, 0.0059542, -0.0489417, -0.2181736, -0.7351837", \
                        "0.0342738, 0.0317035, 0.0246882, 0.0059298, -0.0491197, -0.2180466, -0.7344337", \
                        "0.0368119, 0.0341000, 0.0266770, 0.0071947, -0.0481701, -0.2168322, -0.7323845", \
                        "0.0436463, 0.0407647, 0.0327633, 0.0119547, -0.0443062, -0.2133348, -0.7312782");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0146552, 0.0165593, 0.0225202, 0.0411140, 0.0969058, 0.2677331, 0.7851438", \
                        "0.0144706, 0.0164028, 0.0223620, 0.0408098, 0.0973849, 0.2681387, 0.7850970", \
                        "0.0143114, 0.0162331, 0.0221889, 0.0406544, 0.0971034, 0.2673041, 0.7849527", \
                        "0.0142217, 0.0161239, 0.0220422, 0.0403444, 0.0962319, 0.2657148, 0.7842273", \
                        "0.0146513, 0.0164963, 0.0222930, 0.0403871, 0.0961812, 0.2637590, 0.7844788", \
                        "0.0165647, 0.0182929, 0.0238854, 0.0416224, 0.0969854, 0.2654613, 0.7725643", \
                        "0.0225945, 0.0241094, 0.0293500, 0.0465894, 0.1011857, 0.2703695, 0.7878972");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1519150, 0.1564400, 0.1679720, 0.1929210, 0.2438310, 0.3591170, 0.6776490", \
                        "0.1553220, 0.1601240, 0.1717030, 0.1967740, 0.2479200, 0.3634440, 0.6818640", \
                        "0.1634380, 0.1682080, 0.1797900, 0.2049010, 0.2560340, 0.3687380, 0.6902230", \
                        "0.1826670, 0.1874150, 0.1990000, 0.2240880, 0.2753120, 0.3920110, 0.7127930", \
                        "0.2274500, 0.2323200, 0.2441780, 0.2695090, 0.3209620, 0.4357010, 0.7536090", \
                        "0.3078000, 0.3131430, 0.3261420, 0.3539130, 0.4093590, 0.5284710, 0.8463090", \
                        "0.4470090, 0.4531230, 0.4680790, 0.4999800, 0.5622100, 0.6882790, 1.0056300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0847742, 0.0894361, 0.1010600, 0.1291040, 0.2049470, 0.4297390, 1.1128700", \
                        "0.0885790, 0.0932439, 0.1048950, 0.1331520, 0.2088990, 0.4344380, 1.1181500", \
                        "0.0964086, 0.1010770, 0.1127350, 0.1410370, 0.2167440, 0.4412120, 1.1257100", \
                        "0.1133000, 0.1179750, 0.1296280, 0.1578410, 0.2332450, 0.4583180, 1.1410100", \
                        "0.1403620, 0.1455030, 0.1580330, 0.1872090, 0.2632250, 0.4889080, 1.1621000", \
                        "0.1687760, 0.1748230, 0.1896400, 0.2216480, 0.2985720, 0.5242010, 1.1994400", \
                        "0.1796190, 0.1865240, 0.2043730, 0.2433190, 0.3249370, 0.5498620, 1.2377300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0266043, 0.0295050, 0.0369741, 0.0550675, 0.0987819, 0.2221010, 0.6201960", \
                        "0.0266075, 0.0295044, 0.0369759, 0.0550983, 0.0988221, 0.2241070, 0.6176120", \
                        "0.0266101, 0.0295079, 0.0369669, 0.0550672, 0.0988744, 0.2244080, 0.6235660", \
                        "0.0266131, 0.0295065, 0.0369976, 0.0551357, 0.0987280, 0.2223750, 0.6247830", \
                        "0.0285115, 0.0313233, 0.0385714, 0.0562112, 0.0997249, 0.2241060, 0.6239310", \
                        "0.0345807, 0.0375372, 0.0452174, 0.0635505, 0.1072510, 0.2304240, 0.6257360", \
                        "0.0466107, 0.0496509, 0.0578612, 0.0771060, 0.1213920, 0.2392860, 0.6253870");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0202859, 0.0243454, 0.0354097, 0.0676655, 0.1712540, 0.4995290, 1.5048200", \
                        "0.0203018, 0.0243319, 0.0353774, 0.0677313, 0.1712160, 0.4988060, 1.5030300", \
                        "0.0202877, 0.0243107, 0.0354460, 0.0676882, 0.1712170, 0.4993630, 1.5049100", \
                        "0.0206407, 0.0246316, 0.0356217, 0.0678640, 0.1714520, 0.4995360, 1.5023500", \
                        "0.0236440, 0.0278545, 0.0388417, 0.0704064, 0.1723870, 0.4996300, 1.5033800", \
                        "0.0302856, 0.0352009, 0.0470725, 0.0768246, 0.1753290, 0.5004170, 1.5056100", \
                        "0.0409443, 0.0466902, 0.0614065, 0.0928984, 0.1833950, 0.5020930, 1.5058200");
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
                    values("0.0330671, 0.0304364, 0.0235724, 0.0051712, -0.0496614, -0.2189294, -0.7382208", \
                        "0.0327799, 0.0303601, 0.0235312, 0.0050786, -0.0498717, -0.2186156, -0.7372792", \
                        "0.0326553, 0.0301829, 0.0233509, 0.0049187, -0.0501195, -0.2192383, -0.7363112", \
                        "0.0324617, 0.0299738, 0.0231385, 0.0046473, -0.0502158, -0.2194738, -0.7367632", \
                        "0.0328171, 0.0302731, 0.0232949, 0.0045962, -0.0504399, -0.2194734, -0.7359990", \
                        "0.0352749, 0.0325923, 0.0251930, 0.0057209, -0.0496692, -0.2183198, -0.7340451", \
                        "0.0421296, 0.0392511, 0.0312622, 0.0104499, -0.0458079, -0.2149551, -0.7329248");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0161940, 0.0180002, 0.0239598, 0.0425012, 0.0991629, 0.2691312, 0.7867584", \
                        "0.0158472, 0.0177717, 0.0237149, 0.0421007, 0.0986990, 0.2694939, 0.7865536", \
                        "0.0156442, 0.0175591, 0.0235084, 0.0419231, 0.0984017, 0.2685755, 0.7863040", \
                        "0.0155383, 0.0174308, 0.0233362, 0.0416251, 0.0975366, 0.2671169, 0.7855884", \
                        "0.0159809, 0.0178163, 0.0236075, 0.0416900, 0.0974957, 0.2649407, 0.7857678", \
                        "0.0179653, 0.0196819, 0.0252726, 0.0430001, 0.0983730, 0.2668458, 0.7739410", \
                        "0.0240396, 0.0255614, 0.0308160, 0.0480601, 0.1026573, 0.2718144, 0.7894357");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1467770, 0.1509840, 0.1623530, 0.1871430, 0.2385370, 0.3536670, 0.6712180", \
                        "0.1504120, 0.1551630, 0.1666100, 0.1914440, 0.2424350, 0.3582440, 0.6770630", \
                        "0.1594370, 0.1641360, 0.1755910, 0.2005120, 0.2514770, 0.3641950, 0.6854820", \
                        "0.1794430, 0.1841010, 0.1955560, 0.2204430, 0.2716650, 0.3887760, 0.7083030", \
                        "0.2240580, 0.2288300, 0.2405910, 0.2658060, 0.3172370, 0.4323000, 0.7491250", \
                        "0.3022610, 0.3075380, 0.3204440, 0.3482130, 0.4038560, 0.5233790, 0.8413400", \
                        "0.4377010, 0.4437690, 0.4586840, 0.4906950, 0.5537760, 0.6805970, 0.9988730");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0848690, 0.0895712, 0.1012780, 0.1293290, 0.2054270, 0.4303980, 1.1138400", \
                        "0.0882559, 0.0929669, 0.1046960, 0.1330920, 0.2090450, 0.4348160, 1.1186800", \
                        "0.0957469, 0.1004570, 0.1121910, 0.1405720, 0.2163680, 0.4418350, 1.1253600", \
                        "0.1124510, 0.1171710, 0.1288940, 0.1571850, 0.2327000, 0.4569360, 1.1393700", \
                        "0.1398140, 0.1449470, 0.1574590, 0.1866030, 0.2626690, 0.4883820, 1.1612200", \
                        "0.1695790, 0.1755700, 0.1901910, 0.2218040, 0.2985570, 0.5243650, 1.1991800", \
                        "0.1830110, 0.1898330, 0.2073990, 0.2454490, 0.3261340, 0.5511090, 1.2394200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0258411, 0.0287500, 0.0362724, 0.0544719, 0.0982312, 0.2226040, 0.6177680", \
                        "0.0258363, 0.0287473, 0.0362882, 0.0545141, 0.0984388, 0.2242910, 0.6179860", \
                        "0.0258400, 0.0287532, 0.0362820, 0.0544647, 0.0984221, 0.2243520, 0.6241780", \
                        "0.0258378, 0.0287618, 0.0363041, 0.0544982, 0.0983622, 0.2228670, 0.6249370", \
                        "0.0278306, 0.0307055, 0.0380324, 0.0557754, 0.0993056, 0.2235630, 0.6241810", \
                        "0.0341161, 0.0371058, 0.0448711, 0.0635585, 0.1073510, 0.2304930, 0.6253260", \
                        "0.0463478, 0.0494388, 0.0577060, 0.0776161, 0.1226740, 0.2410150, 0.6253210");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0206350, 0.0246833, 0.0357074, 0.0679326, 0.1715050, 0.4997550, 1.5049800", \
                        "0.0206364, 0.0246568, 0.0356969, 0.0680143, 0.1714940, 0.4990430, 1.5034900", \
                        "0.0206363, 0.0246820, 0.0357432, 0.0679189, 0.1714580, 0.4995810, 1.5048700", \
                        "0.0209600, 0.0249495, 0.0359475, 0.0681549, 0.1717250, 0.4997150, 1.5024600", \
                        "0.0237310, 0.0279306, 0.0388510, 0.0704459, 0.1725350, 0.4998340, 1.5035700", \
                        "0.0301548, 0.0349703, 0.0465754, 0.0762230, 0.1752220, 0.5005810, 1.5057100", \
                        "0.0404246, 0.0460236, 0.0601718, 0.0910624, 0.1822660, 0.5021050, 1.5059500");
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
                    values("0.0332143, 0.0305785, 0.0236751, 0.0052059, -0.0494723, -0.2185168, -0.7381678", \
                        "0.0328308, 0.0303821, 0.0234971, 0.0050051, -0.0500025, -0.2187162, -0.7372753", \
                        "0.0325428, 0.0300382, 0.0231362, 0.0046077, -0.0503510, -0.2197084, -0.7363726", \
                        "0.0323039, 0.0297897, 0.0229100, 0.0043228, -0.0505483, -0.2196712, -0.7365300", \
                        "0.0329891, 0.0304223, 0.0234025, 0.0046114, -0.0505241, -0.2195070, -0.7351648", \
                        "0.0375131, 0.0347057, 0.0270118, 0.0070419, -0.0486410, -0.2173889, -0.7323147", \
                        "0.0471855, 0.0441885, 0.0358311, 0.0140480, -0.0429525, -0.2123199, -0.7297260");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0136265, 0.0155792, 0.0215645, 0.0402231, 0.0957727, 0.2672241, 0.7839972", \
                        "0.0135614, 0.0154945, 0.0214755, 0.0399740, 0.0967574, 0.2671422, 0.7840284", \
                        "0.0133838, 0.0153125, 0.0213028, 0.0398590, 0.0963224, 0.2660580, 0.7838607", \
                        "0.0132352, 0.0151489, 0.0210896, 0.0394524, 0.0952382, 0.2639345, 0.7834356", \
                        "0.0136616, 0.0155163, 0.0213203, 0.0394466, 0.0953337, 0.2631915, 0.7833634", \
                        "0.0157311, 0.0174636, 0.0230601, 0.0408114, 0.0962387, 0.2651805, 0.7705305", \
                        "0.0227222, 0.0242034, 0.0294144, 0.0466374, 0.1012596, 0.2705079, 0.7872693");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1458570, 0.1506300, 0.1622000, 0.1873760, 0.2380670, 0.3533870, 0.6708250", \
                        "0.1485600, 0.1533290, 0.1649110, 0.1899920, 0.2408870, 0.3564590, 0.6748570", \
                        "0.1562440, 0.1610060, 0.1725790, 0.1976680, 0.2482770, 0.3610920, 0.6823460", \
                        "0.1779680, 0.1827280, 0.1942940, 0.2193420, 0.2703700, 0.3849320, 0.7026840", \
                        "0.2338230, 0.2386640, 0.2502970, 0.2754140, 0.3265690, 0.4405650, 0.7562720", \
                        "0.3281830, 0.3338950, 0.3477180, 0.3767980, 0.4329130, 0.5521970, 0.8697900", \
                        "0.4731930, 0.4798380, 0.4962520, 0.5312170, 0.5977670, 0.7247600, 1.0462200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0761887, 0.0810846, 0.0932437, 0.1221870, 0.1983690, 0.4237390, 1.1073400", \
                        "0.0801407, 0.0850415, 0.0972345, 0.1263860, 0.2027680, 0.4277300, 1.1113300", \
                        "0.0879104, 0.0928080, 0.1050050, 0.1341960, 0.2106350, 0.4348480, 1.1201300", \
                        "0.1037920, 0.1088260, 0.1211520, 0.1503330, 0.2263800, 0.4500350, 1.1315900", \
                        "0.1274360, 0.1326740, 0.1457320, 0.1762170, 0.2535580, 0.4780300, 1.1550600", \
                        "0.1500770, 0.1562320, 0.1714170, 0.2046070, 0.2832910, 0.5098700, 1.1901300", \
                        "0.1501930, 0.1572610, 0.1756270, 0.2162080, 0.3012100, 0.5280890, 1.2158300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0266064, 0.0294980, 0.0369756, 0.0550115, 0.0986328, 0.2226620, 0.6178430", \
                        "0.0266082, 0.0295037, 0.0369852, 0.0550989, 0.0986284, 0.2244320, 0.6182920", \
                        "0.0266001, 0.0295072, 0.0369758, 0.0550865, 0.0986043, 0.2243270, 0.6220720", \
                        "0.0266144, 0.0295096, 0.0369818, 0.0549963, 0.0985394, 0.2234250, 0.6253660", \
                        "0.0283091, 0.0310459, 0.0382569, 0.0559857, 0.0994490, 0.2246320, 0.6236110", \
                        "0.0400247, 0.0429124, 0.0504448, 0.0679231, 0.1093410, 0.2298050, 0.6267850", \
                        "0.0566411, 0.0597265, 0.0681920, 0.0879170, 0.1303340, 0.2447660, 0.6286040");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0211799, 0.0253658, 0.0366798, 0.0689264, 0.1719220, 0.4986030, 1.5021500", \
                        "0.0211713, 0.0253636, 0.0366564, 0.0689704, 0.1718610, 0.4990570, 1.5044300", \
                        "0.0211036, 0.0253141, 0.0366000, 0.0689168, 0.1718510, 0.4993190, 1.5023100", \
                        "0.0216961, 0.0259801, 0.0372332, 0.0693288, 0.1720090, 0.4990520, 1.5045300", \
                        "0.0239509, 0.0284671, 0.0403077, 0.0726431, 0.1739360, 0.4991510, 1.5035900", \
                        "0.0309907, 0.0360664, 0.0483700, 0.0794286, 0.1773690, 0.5003030, 1.5059400", \
                        "0.0428379, 0.0486666, 0.0639498, 0.0970657, 0.1887710, 0.5043460, 1.5065500");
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
                    values("0.0301408, 0.0275203, 0.0207306, 0.0022532, -0.0522688, -0.2216024, -0.7398953", \
                        "0.0298551, 0.0274657, 0.0206546, 0.0021764, -0.0526845, -0.2216707, -0.7390909", \
                        "0.0297180, 0.0272664, 0.0204598, 0.0019801, -0.0530486, -0.2223333, -0.7389794", \
                        "0.0295156, 0.0270609, 0.0202504, 0.0017455, -0.0531822, -0.2226796, -0.7396804", \
                        "0.0299227, 0.0274072, 0.0204539, 0.0017115, -0.0534097, -0.2222611, -0.7385474", \
                        "0.0322495, 0.0295953, 0.0222380, 0.0028299, -0.0525956, -0.2213688, -0.7373964", \
                        "0.0391385, 0.0362711, 0.0282988, 0.0075134, -0.0487403, -0.2179099, -0.7353923");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0178904, 0.0197004, 0.0256343, 0.0441728, 0.1002768, 0.2707341, 0.7883320", \
                        "0.0176519, 0.0195817, 0.0255267, 0.0439378, 0.1004965, 0.2711007, 0.7882345", \
                        "0.0174914, 0.0194017, 0.0253463, 0.0437434, 0.1003439, 0.2703773, 0.7880278", \
                        "0.0174124, 0.0193038, 0.0251967, 0.0434626, 0.0994502, 0.2692209, 0.7878133", \
                        "0.0181453, 0.0199475, 0.0256741, 0.0436371, 0.0993398, 0.2665943, 0.7877139", \
                        "0.0205624, 0.0222189, 0.0277107, 0.0452808, 0.1003889, 0.2695134, 0.7777455", \
                        "0.0276284, 0.0290359, 0.0341125, 0.0511325, 0.1054086, 0.2749130, 0.7936243");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1233790, 0.1272210, 0.1387930, 0.1649730, 0.2191480, 0.3405160, 0.6608320", \
                        "0.1271700, 0.1319180, 0.1435630, 0.1697460, 0.2238440, 0.3435790, 0.6634700", \
                        "0.1370140, 0.1416640, 0.1533150, 0.1795030, 0.2337980, 0.3508350, 0.6728560", \
                        "0.1581650, 0.1627920, 0.1743910, 0.2004760, 0.2549080, 0.3762880, 0.6990160", \
                        "0.2028060, 0.2074380, 0.2191180, 0.2455400, 0.3005050, 0.4206400, 0.7421600", \
                        "0.2786360, 0.2837440, 0.2963560, 0.3238830, 0.3810230, 0.5063710, 0.8333050", \
                        "0.4065980, 0.4124950, 0.4271120, 0.4588960, 0.5223140, 0.6535590, 0.9813000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0833937, 0.0880978, 0.0997984, 0.1280480, 0.2039000, 0.4290410, 1.1126200", \
                        "0.0873798, 0.0920880, 0.1038060, 0.1321030, 0.2077030, 0.4337860, 1.1175800", \
                        "0.0963821, 0.1010940, 0.1128200, 0.1411700, 0.2167710, 0.4424820, 1.1247600", \
                        "0.1177150, 0.1224010, 0.1340670, 0.1622750, 0.2376690, 0.4609760, 1.1409300", \
                        "0.1515010, 0.1568350, 0.1695970, 0.1987080, 0.2745860, 0.5012400, 1.1796500", \
                        "0.1849900, 0.1912250, 0.2066050, 0.2390410, 0.3155370, 0.5406470, 1.2183000", \
                        "0.2038990, 0.2109050, 0.2291300, 0.2690580, 0.3502710, 0.5741980, 1.2645600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0250890, 0.0282757, 0.0367281, 0.0570947, 0.1036470, 0.2295920, 0.6183260", \
                        "0.0250752, 0.0282696, 0.0367294, 0.0570963, 0.1039250, 0.2298040, 0.6219080", \
                        "0.0250571, 0.0282377, 0.0367074, 0.0570613, 0.1038690, 0.2292100, 0.6272040", \
                        "0.0249370, 0.0281143, 0.0365481, 0.0569676, 0.1037450, 0.2295950, 0.6274810", \
                        "0.0265447, 0.0296396, 0.0379604, 0.0585079, 0.1048230, 0.2283820, 0.6268930", \
                        "0.0331126, 0.0360611, 0.0438921, 0.0634296, 0.1116700, 0.2365910, 0.6280390", \
                        "0.0456554, 0.0486646, 0.0570938, 0.0775253, 0.1248440, 0.2503890, 0.6309200");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0206234, 0.0246830, 0.0357454, 0.0680440, 0.1716130, 0.4996920, 1.5046500", \
                        "0.0206320, 0.0246839, 0.0357478, 0.0680706, 0.1714090, 0.4993540, 1.5042200", \
                        "0.0206316, 0.0246542, 0.0357586, 0.0679782, 0.1714830, 0.4995550, 1.5046100", \
                        "0.0207476, 0.0247951, 0.0358253, 0.0681673, 0.1714350, 0.4996920, 1.5050000", \
                        "0.0254967, 0.0295930, 0.0402094, 0.0709112, 0.1727940, 0.4997660, 1.5020300", \
                        "0.0331684, 0.0381296, 0.0499947, 0.0785878, 0.1756870, 0.5007220, 1.5044000", \
                        "0.0452151, 0.0506726, 0.0653665, 0.0964021, 0.1841820, 0.5011030, 1.5057900");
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
                    values("0.0273811, 0.0248535, 0.0180081, -0.0004547, -0.0549128, -0.2245052, -0.7429687", \
                        "0.0271941, 0.0247135, 0.0178819, -0.0005592, -0.0555503, -0.2244682, -0.7421951", \
                        "0.0270081, 0.0245284, 0.0176929, -0.0007609, -0.0557527, -0.2250064, -0.7423755", \
                        "0.0269414, 0.0244540, 0.0176097, -0.0008925, -0.0558110, -0.2251315, -0.7418168", \
                        "0.0278618, 0.0253075, 0.0182943, -0.0004785, -0.0555594, -0.2246604, -0.7402161", \
                        "0.0324554, 0.0296610, 0.0219570, 0.0019498, -0.0536946, -0.2224872, -0.7376760", \
                        "0.0420344, 0.0390286, 0.0306663, 0.0088612, -0.0482069, -0.2175443, -0.7351810");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0166160, 0.0185494, 0.0245117, 0.0430876, 0.0988433, 0.2696031, 0.7866082", \
                        "0.0165927, 0.0185154, 0.0244871, 0.0429511, 0.0995282, 0.2701920, 0.7866043", \
                        "0.0164987, 0.0184191, 0.0243888, 0.0428581, 0.0993952, 0.2695739, 0.7863781", \
                        "0.0167317, 0.0186098, 0.0244739, 0.0426898, 0.0984557, 0.2670993, 0.7862494", \
                        "0.0178708, 0.0196429, 0.0253073, 0.0432017, 0.0987692, 0.2660541, 0.7863645", \
                        "0.0210231, 0.0226217, 0.0279901, 0.0454194, 0.1003862, 0.2692853, 0.7754445", \
                        "0.0297851, 0.0310785, 0.0359274, 0.0526886, 0.1066636, 0.2754726, 0.7929984");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1289160, 0.1336090, 0.1450280, 0.1697830, 0.2204690, 0.3363100, 0.6537740", \
                        "0.1323390, 0.1370320, 0.1484650, 0.1732940, 0.2238800, 0.3388520, 0.6568770", \
                        "0.1411170, 0.1458050, 0.1572390, 0.1820970, 0.2327170, 0.3461030, 0.6636570", \
                        "0.1640500, 0.1687380, 0.1801680, 0.2050210, 0.2559330, 0.3703000, 0.6872220", \
                        "0.2198220, 0.2246330, 0.2362790, 0.2613370, 0.3124060, 0.4269550, 0.7432420", \
                        "0.3098390, 0.3155070, 0.3292980, 0.3584370, 0.4147480, 0.5341770, 0.8504870", \
                        "0.4474040, 0.4539830, 0.4702830, 0.5052140, 0.5721650, 0.6998260, 1.0210800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0712287, 0.0761850, 0.0884282, 0.1174890, 0.1936240, 0.4193390, 1.1030200", \
                        "0.0751987, 0.0801597, 0.0924197, 0.1215630, 0.1975020, 0.4223670, 1.1053900", \
                        "0.0843439, 0.0893071, 0.1015770, 0.1307530, 0.2068530, 0.4322320, 1.1146300", \
                        "0.1051920, 0.1101980, 0.1224790, 0.1515390, 0.2272560, 0.4491060, 1.1294200", \
                        "0.1337880, 0.1395670, 0.1534310, 0.1839840, 0.2605770, 0.4867250, 1.1583900", \
                        "0.1606280, 0.1671860, 0.1837940, 0.2189700, 0.2971610, 0.5219410, 1.1985200", \
                        "0.1691240, 0.1764210, 0.1957850, 0.2396290, 0.3264850, 0.5513980, 1.2402700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0258353, 0.0287530, 0.0362727, 0.0545254, 0.0982804, 0.2242600, 0.6167790", \
                        "0.0258402, 0.0287450, 0.0362758, 0.0544156, 0.0984411, 0.2234080, 0.6208730", \
                        "0.0258363, 0.0287484, 0.0362935, 0.0545786, 0.0984363, 0.2226630, 0.6251240", \
                        "0.0258435, 0.0287599, 0.0362915, 0.0544793, 0.0983879, 0.2241790, 0.6251860", \
                        "0.0282423, 0.0310034, 0.0382001, 0.0559624, 0.0989032, 0.2225880, 0.6247160", \
                        "0.0400069, 0.0429178, 0.0505425, 0.0682373, 0.1096220, 0.2314700, 0.6263780", \
                        "0.0565904, 0.0596658, 0.0681775, 0.0882918, 0.1315300, 0.2445710, 0.6271240");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0217436, 0.0258379, 0.0369641, 0.0691110, 0.1718810, 0.4986580, 1.5036200", \
                        "0.0217446, 0.0258466, 0.0369474, 0.0690953, 0.1719460, 0.4993690, 1.5046400", \
                        "0.0217482, 0.0258546, 0.0369747, 0.0692066, 0.1719600, 0.4990170, 1.5032300", \
                        "0.0227953, 0.0268093, 0.0376754, 0.0695029, 0.1721050, 0.4989890, 1.5047500", \
                        "0.0287210, 0.0330092, 0.0437335, 0.0738152, 0.1735460, 0.4994920, 1.5030500", \
                        "0.0375644, 0.0426768, 0.0553150, 0.0840902, 0.1781050, 0.5003910, 1.5054100", \
                        "0.0520295, 0.0575662, 0.0731634, 0.1071160, 0.1928950, 0.5036620, 1.5055800");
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
                    values("0.0268180, 0.0242868, 0.0173995, -0.0011177, -0.0557283, -0.2252456, -0.7429813", \
                        "0.0265883, 0.0241244, 0.0172908, -0.0012217, -0.0561975, -0.2252948, -0.7425937", \
                        "0.0264067, 0.0239409, 0.0171097, -0.0014336, -0.0563981, -0.2255995, -0.7429579", \
                        "0.0263780, 0.0239080, 0.0170541, -0.0015709, -0.0566070, -0.2257793, -0.7425952", \
                        "0.0276093, 0.0250395, 0.0179412, -0.0010469, -0.0562630, -0.2252363, -0.7407377", \
                        "0.0325847, 0.0297843, 0.0220075, 0.0016343, -0.0542547, -0.2231330, -0.7385574", \
                        "0.0427025, 0.0396989, 0.0312825, 0.0090983, -0.0484922, -0.2180603, -0.7352943");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0182064, 0.0201033, 0.0260444, 0.0445484, 0.1002809, 0.2710500, 0.7881897", \
                        "0.0181633, 0.0200836, 0.0260366, 0.0444483, 0.1010695, 0.2711651, 0.7882092", \
                        "0.0180920, 0.0200115, 0.0259691, 0.0443945, 0.1009495, 0.2705313, 0.7880551", \
                        "0.0182278, 0.0201201, 0.0260064, 0.0442397, 0.0999995, 0.2692814, 0.7879849", \
                        "0.0191788, 0.0209847, 0.0267043, 0.0446539, 0.1003105, 0.2674718, 0.7880863", \
                        "0.0218593, 0.0235211, 0.0290025, 0.0465532, 0.1016297, 0.2702895, 0.7771663", \
                        "0.0297796, 0.0311553, 0.0361990, 0.0531972, 0.1074280, 0.2765666, 0.7943946");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1169060, 0.1214840, 0.1332060, 0.1595440, 0.2138980, 0.3343710, 0.6537030", \
                        "0.1200730, 0.1247820, 0.1365330, 0.1629720, 0.2173240, 0.3370150, 0.6560280", \
                        "0.1288460, 0.1335520, 0.1453170, 0.1717730, 0.2260630, 0.3455940, 0.6642730", \
                        "0.1520560, 0.1567620, 0.1685110, 0.1949400, 0.2496120, 0.3686480, 0.6882220", \
                        "0.2064740, 0.2113620, 0.2235000, 0.2504530, 0.3056390, 0.4256740, 0.7447070", \
                        "0.2910330, 0.2967580, 0.3110640, 0.3425990, 0.4044200, 0.5301050, 0.8528450", \
                        "0.4230760, 0.4296610, 0.4464410, 0.4838950, 0.5576780, 0.6950790, 1.0230400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0764222, 0.0810798, 0.0927008, 0.1208280, 0.1963410, 0.4220580, 1.1058400", \
                        "0.0804315, 0.0850951, 0.0967358, 0.1249370, 0.2003390, 0.4254360, 1.1092300", \
                        "0.0896057, 0.0942717, 0.1059240, 0.1341810, 0.2097850, 0.4350760, 1.1175000", \
                        "0.1110290, 0.1156880, 0.1272980, 0.1553990, 0.2305110, 0.4526150, 1.1338900", \
                        "0.1426210, 0.1479900, 0.1607990, 0.1899070, 0.2656820, 0.4922630, 1.1581900", \
                        "0.1729110, 0.1791770, 0.1946940, 0.2273890, 0.3038290, 0.5286920, 1.2023200", \
                        "0.1853460, 0.1924170, 0.2109230, 0.2517850, 0.3344230, 0.5590920, 1.2492900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0254489, 0.0286291, 0.0371884, 0.0576424, 0.1040410, 0.2302270, 0.6190990", \
                        "0.0253975, 0.0286238, 0.0371974, 0.0576784, 0.1039930, 0.2292180, 0.6235180", \
                        "0.0253985, 0.0286354, 0.0372315, 0.0577337, 0.1039650, 0.2287100, 0.6274740", \
                        "0.0254058, 0.0286533, 0.0372564, 0.0578251, 0.1040890, 0.2300890, 0.6275750", \
                        "0.0289686, 0.0320324, 0.0402891, 0.0601649, 0.1054460, 0.2292960, 0.6268460", \
                        "0.0410515, 0.0443366, 0.0533029, 0.0740282, 0.1189490, 0.2400750, 0.6291600", \
                        "0.0579834, 0.0614019, 0.0715382, 0.0956598, 0.1438010, 0.2576640, 0.6322680");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0202959, 0.0243440, 0.0353877, 0.0677779, 0.1714250, 0.4985440, 1.5021500", \
                        "0.0202894, 0.0243391, 0.0354137, 0.0678034, 0.1714330, 0.4992890, 1.5044800", \
                        "0.0202803, 0.0243253, 0.0354129, 0.0676860, 0.1713970, 0.4995410, 1.5031200", \
                        "0.0207277, 0.0246851, 0.0356840, 0.0679960, 0.1715310, 0.4994540, 1.5022900", \
                        "0.0257134, 0.0298088, 0.0403827, 0.0709702, 0.1725780, 0.4996140, 1.5035400", \
                        "0.0335275, 0.0385060, 0.0505202, 0.0791103, 0.1754530, 0.5005370, 1.5052600", \
                        "0.0466311, 0.0521734, 0.0670741, 0.0989952, 0.1866930, 0.5023880, 1.5055600");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
