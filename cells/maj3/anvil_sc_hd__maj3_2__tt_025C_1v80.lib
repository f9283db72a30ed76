/* anvil_sc_hd anvil_sc_hd__maj3_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 49d3fd286269cc0c */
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
            capacitance : 0.0041109;
            direction : "input";
            fall_capacitance : 0.0041152;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041066;
        }
        pin ("B") {
            capacitance : 0.0036832;
            direction : "input";
            fall_capacitance : 0.0036913;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036751;
        }
        pin ("C") {
            capacitance : 0.0017912;
            direction : "input";
            fall_capacitance : 0.0017979;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017845;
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
                    values("0.0285962, 0.0265878, 0.0218377, 0.0087697, -0.0287664, -0.1395301, -0.4642132", \
                        "0.0282573, 0.0265583, 0.0217711, 0.0087307, -0.0288744, -0.1397034, -0.4643647", \
                        "0.0281738, 0.0264211, 0.0216311, 0.0085404, -0.0291302, -0.1400022, -0.4646007", \
                        "0.0279916, 0.0261988, 0.0214160, 0.0083527, -0.0293572, -0.1402006, -0.4648565", \
                        "0.0278627, 0.0260552, 0.0212509, 0.0081134, -0.0296389, -0.1404445, -0.4644830", \
                        "0.0287015, 0.0267944, 0.0217762, 0.0083856, -0.0295885, -0.1403366, -0.4640186", \
                        "0.0315686, 0.0295189, 0.0241212, 0.0101883, -0.0281805, -0.1391647, -0.4628986");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0130350, 0.0145430, 0.0190918, 0.0325330, 0.0715856, 0.1849208, 0.5078718", \
                        "0.0128755, 0.0144240, 0.0189626, 0.0323238, 0.0712499, 0.1839110, 0.5077674", \
                        "0.0127568, 0.0142990, 0.0188316, 0.0321782, 0.0709370, 0.1843808, 0.5076522", \
                        "0.0125838, 0.0141160, 0.0186449, 0.0319633, 0.0707891, 0.1827068, 0.5070474", \
                        "0.0125592, 0.0140660, 0.0185383, 0.0317419, 0.0703052, 0.1809338, 0.5052888", \
                        "0.0131306, 0.0145789, 0.0189448, 0.0319519, 0.0703213, 0.1819364, 0.5008014", \
                        "0.0153717, 0.0167225, 0.0209041, 0.0336153, 0.0715478, 0.1831622, 0.5071356");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2123860, 0.2181220, 0.2324660, 0.2623640, 0.3224030, 0.4505940, 0.7822550", \
                        "0.2161270, 0.2222950, 0.2366870, 0.2668740, 0.3263860, 0.4543460, 0.7827330", \
                        "0.2251600, 0.2313020, 0.2456990, 0.2759290, 0.3358270, 0.4628940, 0.7923130", \
                        "0.2450760, 0.2511460, 0.2655550, 0.2957970, 0.3556320, 0.4834370, 0.8087600", \
                        "0.2921760, 0.2982190, 0.3126020, 0.3427510, 0.4026420, 0.5312680, 0.8614190", \
                        "0.3835350, 0.3901160, 0.4057130, 0.4382020, 0.5012040, 0.6320660, 0.9604520", \
                        "0.5311300, 0.5387620, 0.5566900, 0.5937960, 0.6641410, 0.8029810, 1.1383000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1262680, 0.1319030, 0.1452590, 0.1749390, 0.2453070, 0.4367560, 0.9886530", \
                        "0.1308970, 0.1365340, 0.1498890, 0.1795890, 0.2490900, 0.4401510, 0.9916710", \
                        "0.1405630, 0.1462030, 0.1595790, 0.1893860, 0.2600010, 0.4510500, 1.0032500", \
                        "0.1608420, 0.1664800, 0.1798520, 0.2096280, 0.2800380, 0.4722070, 1.0289800", \
                        "0.2029480, 0.2088410, 0.2226990, 0.2530350, 0.3235060, 0.5145810, 1.0667800", \
                        "0.2696830, 0.2764850, 0.2922390, 0.3252140, 0.3979400, 0.5902280, 1.1475500", \
                        "0.3536420, 0.3619830, 0.3816860, 0.4215210, 0.4997140, 0.6925910, 1.2457100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0340489, 0.0378736, 0.0473183, 0.0688066, 0.1186060, 0.2545930, 0.6628260", \
                        "0.0340551, 0.0378749, 0.0473096, 0.0687839, 0.1186360, 0.2532720, 0.6657790", \
                        "0.0340533, 0.0378805, 0.0473265, 0.0687999, 0.1185890, 0.2541890, 0.6650750", \
                        "0.0340551, 0.0378853, 0.0473228, 0.0688618, 0.1188760, 0.2544980, 0.6639730", \
                        "0.0341242, 0.0379459, 0.0474358, 0.0689578, 0.1188820, 0.2542740, 0.6658940", \
                        "0.0402869, 0.0442034, 0.0538374, 0.0757352, 0.1249770, 0.2578630, 0.6672340", \
                        "0.0525363, 0.0566872, 0.0668996, 0.0900895, 0.1406580, 0.2721170, 0.6747580");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0280986, 0.0325517, 0.0439941, 0.0744025, 0.1646310, 0.4408700, 1.2581200", \
                        "0.0281019, 0.0325613, 0.0439749, 0.0744466, 0.1647010, 0.4414020, 1.2600000", \
                        "0.0280995, 0.0325568, 0.0439936, 0.0744320, 0.1646950, 0.4410590, 1.2600200", \
                        "0.0281155, 0.0325498, 0.0440144, 0.0743869, 0.1646350, 0.4408500, 1.2590600", \
                        "0.0300436, 0.0345822, 0.0460570, 0.0759909, 0.1652440, 0.4415100, 1.2587200", \
                        "0.0366071, 0.0415787, 0.0533910, 0.0827138, 0.1695880, 0.4430570, 1.2595000", \
                        "0.0492528, 0.0555051, 0.0696997, 0.0991912, 0.1794960, 0.4459420, 1.2607100");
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
                    values("0.0272129, 0.0252686, 0.0204903, 0.0074908, -0.0300003, -0.1408088, -0.4654784", \
                        "0.0269622, 0.0252651, 0.0205056, 0.0074948, -0.0301034, -0.1409713, -0.4656757", \
                        "0.0269282, 0.0251769, 0.0204235, 0.0073958, -0.0303547, -0.1412078, -0.4658377", \
                        "0.0267926, 0.0250151, 0.0202577, 0.0072156, -0.0305203, -0.1413900, -0.4659998", \
                        "0.0266877, 0.0249030, 0.0201155, 0.0070203, -0.0307432, -0.1415891, -0.4658305", \
                        "0.0274846, 0.0255996, 0.0205934, 0.0072152, -0.0307478, -0.1415473, -0.4653160", \
                        "0.0302899, 0.0282488, 0.0228434, 0.0088961, -0.0294731, -0.1405024, -0.4643113");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0144237, 0.0158560, 0.0203796, 0.0337859, 0.0727757, 0.1862060, 0.5095206", \
                        "0.0141061, 0.0156560, 0.0201920, 0.0335233, 0.0724535, 0.1851278, 0.5091408", \
                        "0.0139417, 0.0154824, 0.0200026, 0.0333113, 0.0720397, 0.1855346, 0.5089374", \
                        "0.0137457, 0.0152695, 0.0197890, 0.0330776, 0.0719263, 0.1845824, 0.5082786", \
                        "0.0137227, 0.0152209, 0.0196810, 0.0328721, 0.0713932, 0.1821830, 0.5066586", \
                        "0.0143484, 0.0157806, 0.0201438, 0.0331338, 0.0714801, 0.1831532, 0.5020848", \
                        "0.0167136, 0.0180587, 0.0222368, 0.0349406, 0.0728567, 0.1845176, 0.5086026");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2051410, 0.2104430, 0.2246560, 0.2544580, 0.3143860, 0.4431580, 0.7751660", \
                        "0.2089130, 0.2150920, 0.2294020, 0.2594610, 0.3191570, 0.4473210, 0.7757000", \
                        "0.2190590, 0.2251930, 0.2395080, 0.2696440, 0.3295600, 0.4568340, 0.7868100", \
                        "0.2403550, 0.2463540, 0.2606930, 0.2907980, 0.3507660, 0.4791350, 0.8035230", \
                        "0.2882840, 0.2942300, 0.3085140, 0.3386250, 0.3984850, 0.5275460, 0.8587600", \
                        "0.3782320, 0.3846960, 0.4003390, 0.4328730, 0.4961830, 0.6276840, 0.9561910", \
                        "0.5205560, 0.5282370, 0.5463070, 0.5838130, 0.6551170, 0.7950650, 1.1306500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1267260, 0.1324250, 0.1458890, 0.1756550, 0.2460500, 0.4377920, 0.9900090", \
                        "0.1309250, 0.1366300, 0.1501130, 0.1800000, 0.2499590, 0.4416920, 0.9936210", \
                        "0.1396810, 0.1453820, 0.1588680, 0.1887830, 0.2594140, 0.4506470, 1.0039500", \
                        "0.1594700, 0.1651720, 0.1786510, 0.2085400, 0.2791160, 0.4709780, 1.0278500", \
                        "0.2014310, 0.2073760, 0.2213030, 0.2517120, 0.3223210, 0.5136310, 1.0662600", \
                        "0.2690720, 0.2758580, 0.2915350, 0.3243260, 0.3969090, 0.5893360, 1.1472200", \
                        "0.3564160, 0.3646640, 0.3841340, 0.4231440, 0.5004470, 0.6932290, 1.2463500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0334344, 0.0372742, 0.0467571, 0.0683307, 0.1187130, 0.2539400, 0.6640510", \
                        "0.0334299, 0.0372771, 0.0467661, 0.0683563, 0.1185390, 0.2530100, 0.6655410", \
                        "0.0334302, 0.0372706, 0.0467556, 0.0683661, 0.1185830, 0.2534480, 0.6641160", \
                        "0.0334406, 0.0372737, 0.0467678, 0.0683692, 0.1184520, 0.2541740, 0.6629320", \
                        "0.0335394, 0.0373918, 0.0469112, 0.0685551, 0.1186950, 0.2539070, 0.6655160", \
                        "0.0400032, 0.0439492, 0.0536922, 0.0756397, 0.1252750, 0.2582310, 0.6671290", \
                        "0.0528143, 0.0570007, 0.0675358, 0.0910794, 0.1422430, 0.2732450, 0.6749910");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0286227, 0.0330778, 0.0444843, 0.0748581, 0.1650990, 0.4413220, 1.2588900", \
                        "0.0286201, 0.0330652, 0.0444522, 0.0748171, 0.1650900, 0.4417880, 1.2603900", \
                        "0.0286167, 0.0330720, 0.0444663, 0.0748449, 0.1650800, 0.4414770, 1.2603700", \
                        "0.0286080, 0.0330681, 0.0445005, 0.0748007, 0.1650190, 0.4413280, 1.2588500", \
                        "0.0304885, 0.0349901, 0.0463808, 0.0762322, 0.1656060, 0.4419340, 1.2590900", \
                        "0.0367593, 0.0416469, 0.0532848, 0.0825426, 0.1695150, 0.4433370, 1.2599000", \
                        "0.0491249, 0.0550583, 0.0687924, 0.0975882, 0.1783590, 0.4459360, 1.2610500");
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
                    values("0.0271870, 0.0252646, 0.0204109, 0.0074235, -0.0301150, -0.1408534, -0.4656281", \
                        "0.0269233, 0.0252025, 0.0203959, 0.0073562, -0.0303707, -0.1411061, -0.4658222", \
                        "0.0267714, 0.0249984, 0.0202190, 0.0071605, -0.0305047, -0.1414665, -0.4660241", \
                        "0.0265212, 0.0247300, 0.0199515, 0.0068653, -0.0308535, -0.1415502, -0.4663795", \
                        "0.0264571, 0.0246562, 0.0198500, 0.0067159, -0.0310765, -0.1418638, -0.4660508", \
                        "0.0279893, 0.0260408, 0.0209343, 0.0074300, -0.0306449, -0.1414051, -0.4652233", \
                        "0.0324419, 0.0302817, 0.0246234, 0.0102837, -0.0283565, -0.1394035, -0.4630671");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0120410, 0.0136015, 0.0181746, 0.0316735, 0.0705452, 0.1837310, 0.5069088", \
                        "0.0120013, 0.0135523, 0.0181162, 0.0315314, 0.0704591, 0.1829858, 0.5067522", \
                        "0.0118843, 0.0134347, 0.0179946, 0.0314089, 0.0702053, 0.1827716, 0.5068674", \
                        "0.0116639, 0.0132095, 0.0177638, 0.0311392, 0.0700291, 0.1822586, 0.5060214", \
                        "0.0115964, 0.0131171, 0.0176113, 0.0308453, 0.0694420, 0.1804892, 0.5042646", \
                        "0.0122025, 0.0136645, 0.0180347, 0.0310548, 0.0694447, 0.1813946, 0.5000634", \
                        "0.0146502, 0.0159998, 0.0201760, 0.0328953, 0.0708339, 0.1823432, 0.5045742");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2035100, 0.2096160, 0.2239950, 0.2540730, 0.3138260, 0.4415600, 0.7718150", \
                        "0.2068030, 0.2129080, 0.2273140, 0.2574780, 0.3172570, 0.4445260, 0.7725780", \
                        "0.2149810, 0.2210820, 0.2354790, 0.2657030, 0.3253240, 0.4513550, 0.7817700", \
                        "0.2365520, 0.2426530, 0.2570410, 0.2872420, 0.3469150, 0.4741650, 0.7991960", \
                        "0.2925420, 0.2986360, 0.3129940, 0.3431310, 0.4028470, 0.5308800, 0.8560630", \
                        "0.4070540, 0.4138570, 0.4297020, 0.4622380, 0.5249380, 0.6550760, 0.9834730", \
                        "0.5693990, 0.5777000, 0.5971720, 0.6367870, 0.7092440, 0.8476770, 1.1824300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1115530, 0.1175350, 0.1316800, 0.1627720, 0.2344410, 0.4256480, 0.9772930", \
                        "0.1165090, 0.1224920, 0.1366330, 0.1677080, 0.2386100, 0.4301280, 0.9818900", \
                        "0.1261510, 0.1321320, 0.1462850, 0.1774380, 0.2494100, 0.4404800, 0.9931730", \
                        "0.1462260, 0.1521810, 0.1662870, 0.1973600, 0.2691660, 0.4610780, 1.0178200", \
                        "0.1853770, 0.1914860, 0.2061670, 0.2383360, 0.3107850, 0.5023540, 1.0558500", \
                        "0.2454430, 0.2523760, 0.2685100, 0.3029050, 0.3782500, 0.5718000, 1.1275000", \
                        "0.3169670, 0.3254970, 0.3457940, 0.3869890, 0.4685570, 0.6639280, 1.2178400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0340559, 0.0378766, 0.0473198, 0.0687662, 0.1189000, 0.2537790, 0.6646880", \
                        "0.0340482, 0.0378677, 0.0473147, 0.0687857, 0.1188410, 0.2533980, 0.6658140", \
                        "0.0340553, 0.0378809, 0.0473081, 0.0687895, 0.1188600, 0.2529380, 0.6636530", \
                        "0.0340588, 0.0378679, 0.0473344, 0.0688245, 0.1187460, 0.2535940, 0.6625910", \
                        "0.0340885, 0.0379216, 0.0474050, 0.0689671, 0.1189050, 0.2542470, 0.6657850", \
                        "0.0432109, 0.0469209, 0.0560203, 0.0769041, 0.1253410, 0.2569150, 0.6655950", \
                        "0.0624021, 0.0665746, 0.0768106, 0.0990547, 0.1461340, 0.2732590, 0.6736420");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0292596, 0.0340016, 0.0458824, 0.0766026, 0.1662300, 0.4414200, 1.2593700", \
                        "0.0292421, 0.0339940, 0.0458860, 0.0765596, 0.1660790, 0.4415270, 1.2596200", \
                        "0.0292148, 0.0339613, 0.0458646, 0.0765694, 0.1660830, 0.4414410, 1.2593200", \
                        "0.0290282, 0.0337941, 0.0457612, 0.0765492, 0.1660430, 0.4413940, 1.2596800", \
                        "0.0304214, 0.0355023, 0.0480900, 0.0791438, 0.1671730, 0.4418490, 1.2576400", \
                        "0.0372452, 0.0423418, 0.0547636, 0.0857626, 0.1729580, 0.4440650, 1.2581200", \
                        "0.0507163, 0.0570953, 0.0719107, 0.1028850, 0.1850080, 0.4482930, 1.2602400");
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
                    values("0.0247014, 0.0227855, 0.0180154, 0.0049798, -0.0325754, -0.1433324, -0.4681210", \
                        "0.0244658, 0.0227810, 0.0179857, 0.0050144, -0.0326132, -0.1434926, -0.4682437", \
                        "0.0244256, 0.0226748, 0.0179148, 0.0049015, -0.0328013, -0.1437608, -0.4683074", \
                        "0.0242849, 0.0225115, 0.0177591, 0.0047150, -0.0329842, -0.1439708, -0.4685033", \
                        "0.0242228, 0.0224390, 0.0176407, 0.0045273, -0.0332626, -0.1440907, -0.4684255", \
                        "0.0249707, 0.0231078, 0.0181119, 0.0047420, -0.0331998, -0.1441033, -0.4678724", \
                        "0.0278519, 0.0258186, 0.0204078, 0.0064556, -0.0318928, -0.1428973, -0.4669144");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0158128, 0.0172425, 0.0217632, 0.0351514, 0.0739591, 0.1874552, 0.5107608", \
                        "0.0156171, 0.0171709, 0.0216977, 0.0350148, 0.0739346, 0.1866002, 0.5105574", \
                        "0.0155051, 0.0170433, 0.0215668, 0.0348839, 0.0736415, 0.1870628, 0.5104332", \
                        "0.0152788, 0.0168050, 0.0213312, 0.0346192, 0.0733953, 0.1862474, 0.5099058", \
                        "0.0153442, 0.0168282, 0.0212686, 0.0343970, 0.0728222, 0.1837112, 0.5090004", \
                        "0.0162643, 0.0176654, 0.0219634, 0.0348497, 0.0730517, 0.1845392, 0.5038236", \
                        "0.0192244, 0.0205050, 0.0245863, 0.0371447, 0.0748549, 0.1861574, 0.5130252");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1729560, 0.1780230, 0.1930900, 0.2253480, 0.2894690, 0.4249690, 0.7589040", \
                        "0.1769180, 0.1833960, 0.1985220, 0.2310090, 0.2954030, 0.4298290, 0.7639400", \
                        "0.1879400, 0.1942830, 0.2094490, 0.2419700, 0.3062940, 0.4393590, 0.7747570", \
                        "0.2104260, 0.2166590, 0.2318230, 0.2641530, 0.3285130, 0.4629980, 0.7910680", \
                        "0.2600740, 0.2661810, 0.2811390, 0.3132320, 0.3772870, 0.5116360, 0.8467260", \
                        "0.3461770, 0.3526110, 0.3682470, 0.4015510, 0.4691710, 0.6089380, 0.9440780", \
                        "0.4801330, 0.4877520, 0.5059060, 0.5437120, 0.6165580, 0.7636490, 1.1062600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1242370, 0.1299350, 0.1433890, 0.1731170, 0.2436180, 0.4353230, 0.9882650", \
                        "0.1288420, 0.1345430, 0.1480140, 0.1778440, 0.2480630, 0.4391940, 0.9911830", \
                        "0.1391260, 0.1448290, 0.1583060, 0.1881880, 0.2585600, 0.4491170, 1.0015700", \
                        "0.1629860, 0.1686850, 0.1821620, 0.2120390, 0.2824680, 0.4738370, 1.0253900", \
                        "0.2163290, 0.2222640, 0.2361150, 0.2662220, 0.3365680, 0.5276680, 1.0777100", \
                        "0.2928180, 0.3000830, 0.3166730, 0.3500550, 0.4223860, 0.6145040, 1.1662100", \
                        "0.3857240, 0.3945010, 0.4153410, 0.4568900, 0.5351360, 0.7270220, 1.2831500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0338522, 0.0381949, 0.0489595, 0.0730053, 0.1258370, 0.2618570, 0.6685810", \
                        "0.0338487, 0.0381936, 0.0489447, 0.0730057, 0.1258860, 0.2624700, 0.6688060", \
                        "0.0338261, 0.0381676, 0.0489319, 0.0729881, 0.1258770, 0.2621060, 0.6658900", \
                        "0.0337259, 0.0380665, 0.0488005, 0.0728382, 0.1258910, 0.2612550, 0.6662150", \
                        "0.0339724, 0.0381750, 0.0487630, 0.0727881, 0.1256220, 0.2614450, 0.6688300", \
                        "0.0393858, 0.0434602, 0.0537664, 0.0780359, 0.1338760, 0.2684140, 0.6713610", \
                        "0.0528656, 0.0572360, 0.0679286, 0.0921770, 0.1466520, 0.2848230, 0.6840100");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0286310, 0.0330841, 0.0444983, 0.0748717, 0.1650080, 0.4415070, 1.2598500", \
                        "0.0286193, 0.0330828, 0.0444896, 0.0748482, 0.1651020, 0.4418910, 1.2605000", \
                        "0.0286074, 0.0330766, 0.0444817, 0.0748648, 0.1650730, 0.4415660, 1.2603900", \
                        "0.0285994, 0.0330646, 0.0444921, 0.0748958, 0.1649160, 0.4411670, 1.2592400", \
                        "0.0311035, 0.0354788, 0.0465375, 0.0761167, 0.1655570, 0.4414350, 1.2602600", \
                        "0.0408656, 0.0458634, 0.0571767, 0.0845447, 0.1700310, 0.4430070, 1.2605400", \
                        "0.0553466, 0.0617049, 0.0761410, 0.1045290, 0.1811270, 0.4463500, 1.2622100");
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
                    values("0.0223085, 0.0204892, 0.0157008, 0.0026787, -0.0349904, -0.1457030, -0.4702626", \
                        "0.0221920, 0.0204287, 0.0156789, 0.0026512, -0.0350223, -0.1460650, -0.4705277", \
                        "0.0220784, 0.0203106, 0.0155496, 0.0025151, -0.0351760, -0.1459561, -0.4705479", \
                        "0.0219407, 0.0201670, 0.0154083, 0.0023551, -0.0353562, -0.1462498, -0.4707007", \
                        "0.0220050, 0.0202172, 0.0154251, 0.0023041, -0.0355204, -0.1463161, -0.4704788", \
                        "0.0236880, 0.0217456, 0.0166239, 0.0031048, -0.0349760, -0.1457935, -0.4696873", \
                        "0.0281644, 0.0260067, 0.0203272, 0.0059543, -0.0326884, -0.1438249, -0.4675523");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0145531, 0.0161044, 0.0206557, 0.0340905, 0.0728593, 0.1850864, 0.5090922", \
                        "0.0145418, 0.0160875, 0.0206447, 0.0340232, 0.0728911, 0.1851656, 0.5091498", \
                        "0.0144718, 0.0160164, 0.0205698, 0.0339492, 0.0727693, 0.1850630, 0.5089752", \
                        "0.0143571, 0.0158961, 0.0204336, 0.0337627, 0.0725255, 0.1848866, 0.5086458", \
                        "0.0146946, 0.0161804, 0.0206008, 0.0337148, 0.0721897, 0.1831118, 0.5076756", \
                        "0.0159644, 0.0173543, 0.0216077, 0.0344559, 0.0726332, 0.1840550, 0.5032638", \
                        "0.0195514, 0.0207745, 0.0247476, 0.0372050, 0.0748405, 0.1861142, 0.5107680");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1810090, 0.1870640, 0.2013450, 0.2313010, 0.2908210, 0.4185870, 0.7475720", \
                        "0.1848960, 0.1909540, 0.2052590, 0.2352800, 0.2945340, 0.4222710, 0.7512310", \
                        "0.1940970, 0.2001500, 0.2144520, 0.2445260, 0.3039640, 0.4303570, 0.7614080", \
                        "0.2170750, 0.2231260, 0.2374240, 0.2675120, 0.3270610, 0.4543430, 0.7797720", \
                        "0.2743580, 0.2803910, 0.2946490, 0.3246510, 0.3842400, 0.5120070, 0.8365910", \
                        "0.3845670, 0.3914240, 0.4073970, 0.4401020, 0.5030360, 0.6335330, 0.9615370", \
                        "0.5376170, 0.5459810, 0.5656050, 0.6056700, 0.6787190, 0.8177040, 1.1520300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1038600, 0.1100780, 0.1245100, 0.1557530, 0.2274160, 0.4190130, 0.9708460", \
                        "0.1084400, 0.1146630, 0.1291190, 0.1604060, 0.2318400, 0.4233880, 0.9752380", \
                        "0.1188160, 0.1250410, 0.1395090, 0.1708500, 0.2425120, 0.4329320, 0.9843630", \
                        "0.1430830, 0.1492990, 0.1637450, 0.1950300, 0.2667040, 0.4574110, 1.0063700", \
                        "0.1918840, 0.1987010, 0.2140920, 0.2463160, 0.3183930, 0.5097510, 1.0624300", \
                        "0.2567630, 0.2651860, 0.2842790, 0.3213770, 0.3966540, 0.5891180, 1.1424700", \
                        "0.3332690, 0.3433570, 0.3670610, 0.4143580, 0.4992900, 0.6930760, 1.2465100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0334316, 0.0372693, 0.0467485, 0.0683591, 0.1184580, 0.2544090, 0.6654450", \
                        "0.0334316, 0.0372729, 0.0467528, 0.0683626, 0.1183640, 0.2544200, 0.6653830", \
                        "0.0334367, 0.0372790, 0.0467631, 0.0683877, 0.1184550, 0.2545840, 0.6629710", \
                        "0.0334331, 0.0372776, 0.0467591, 0.0683145, 0.1186480, 0.2542370, 0.6635340", \
                        "0.0334695, 0.0373383, 0.0468828, 0.0685872, 0.1187470, 0.2532970, 0.6653160", \
                        "0.0437495, 0.0474747, 0.0566190, 0.0773878, 0.1257350, 0.2581410, 0.6668920", \
                        "0.0631522, 0.0673544, 0.0777897, 0.1003060, 0.1471490, 0.2731250, 0.6742050");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0304157, 0.0352008, 0.0468766, 0.0770372, 0.1661680, 0.4415260, 1.2597200", \
                        "0.0304066, 0.0351844, 0.0468656, 0.0771050, 0.1663800, 0.4414870, 1.2595700", \
                        "0.0304203, 0.0352023, 0.0468765, 0.0770804, 0.1663750, 0.4415470, 1.2582300", \
                        "0.0304355, 0.0352299, 0.0469186, 0.0772236, 0.1662610, 0.4415120, 1.2589300", \
                        "0.0354831, 0.0402218, 0.0514236, 0.0802165, 0.1675760, 0.4418340, 1.2581800", \
                        "0.0474516, 0.0532359, 0.0656575, 0.0923676, 0.1739880, 0.4436940, 1.2589700", \
                        "0.0657672, 0.0726661, 0.0886436, 0.1183900, 0.1907790, 0.4481840, 1.2602300");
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
                    values("0.0218608, 0.0200066, 0.0152285, 0.0021893, -0.0355272, -0.1463578, -0.4709617", \
                        "0.0217157, 0.0199591, 0.0151585, 0.0021263, -0.0355448, -0.1465949, -0.4710373", \
                        "0.0216007, 0.0198237, 0.0150399, 0.0019850, -0.0357335, -0.1466896, -0.4710812", \
                        "0.0214774, 0.0196967, 0.0149016, 0.0018269, -0.0359149, -0.1468787, -0.4713064", \
                        "0.0216353, 0.0198293, 0.0149776, 0.0017951, -0.0360384, -0.1468771, -0.4710926", \
                        "0.0236254, 0.0216513, 0.0164131, 0.0027325, -0.0354181, -0.1463312, -0.4702336", \
                        "0.0285322, 0.0263475, 0.0205444, 0.0058656, -0.0329680, -0.1441647, -0.4680097");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0159990, 0.0175118, 0.0220366, 0.0354131, 0.0742193, 0.1868288, 0.5105592", \
                        "0.0159671, 0.0175073, 0.0220390, 0.0353586, 0.0741958, 0.1864958, 0.5103900", \
                        "0.0159231, 0.0174589, 0.0219888, 0.0353147, 0.0740368, 0.1872698, 0.5105268", \
                        "0.0158112, 0.0173444, 0.0218712, 0.0351754, 0.0739508, 0.1864616, 0.5100768", \
                        "0.0160786, 0.0175683, 0.0219958, 0.0351188, 0.0735559, 0.1842710, 0.5093370", \
                        "0.0171809, 0.0185931, 0.0228823, 0.0357559, 0.0739364, 0.1853672, 0.5042106", \
                        "0.0203569, 0.0216349, 0.0257061, 0.0382548, 0.0759365, 0.1872770, 0.5126238");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1652810, 0.1714500, 0.1867630, 0.2195060, 0.2839030, 0.4178700, 0.7516780", \
                        "0.1688180, 0.1752120, 0.1905560, 0.2233810, 0.2877130, 0.4220840, 0.7559970", \
                        "0.1779330, 0.1843010, 0.1996530, 0.2325210, 0.2969900, 0.4299720, 0.7636370", \
                        "0.2010360, 0.2073970, 0.2227520, 0.2556380, 0.3201460, 0.4541990, 0.7831520", \
                        "0.2586540, 0.2649610, 0.2802430, 0.3130610, 0.3776770, 0.5118390, 0.8401620", \
                        "0.3621590, 0.3694880, 0.3870600, 0.4237750, 0.4931030, 0.6312890, 0.9649160", \
                        "0.5056980, 0.5145830, 0.5361340, 0.5814090, 0.6637460, 0.8137990, 1.1542600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1130800, 0.1187100, 0.1320430, 0.1616940, 0.2319360, 0.4230890, 0.9751240", \
                        "0.1177190, 0.1233550, 0.1367120, 0.1664020, 0.2363680, 0.4273350, 0.9794160", \
                        "0.1281880, 0.1338250, 0.1471940, 0.1769490, 0.2471280, 0.4372740, 0.9895450", \
                        "0.1524980, 0.1581340, 0.1714970, 0.2012420, 0.2715570, 0.4623440, 1.0124800", \
                        "0.2045840, 0.2105370, 0.2243950, 0.2545830, 0.3248450, 0.5158700, 1.0677900", \
                        "0.2765930, 0.2839270, 0.3006910, 0.3343090, 0.4066740, 0.5985720, 1.1518500", \
                        "0.3622110, 0.3710800, 0.3922080, 0.4344490, 0.5133870, 0.7054520, 1.2603100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0344439, 0.0387931, 0.0497316, 0.0738314, 0.1266090, 0.2627710, 0.6687810", \
                        "0.0343637, 0.0388003, 0.0497293, 0.0738447, 0.1265880, 0.2626190, 0.6688480", \
                        "0.0343807, 0.0388131, 0.0497621, 0.0738431, 0.1266750, 0.2628210, 0.6666530", \
                        "0.0344016, 0.0388421, 0.0498181, 0.0740010, 0.1265980, 0.2625070, 0.6669710", \
                        "0.0347491, 0.0391904, 0.0501973, 0.0744287, 0.1268260, 0.2619820, 0.6689430", \
                        "0.0471505, 0.0516368, 0.0626694, 0.0863107, 0.1364130, 0.2683620, 0.6705790", \
                        "0.0680809, 0.0732475, 0.0862735, 0.1130720, 0.1637120, 0.2885560, 0.6810820");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0280958, 0.0325440, 0.0439786, 0.0744398, 0.1646950, 0.4414180, 1.2597400", \
                        "0.0281096, 0.0325634, 0.0439980, 0.0744620, 0.1646530, 0.4414780, 1.2600000", \
                        "0.0281150, 0.0325449, 0.0440117, 0.0744487, 0.1646460, 0.4414700, 1.2596400", \
                        "0.0280945, 0.0325730, 0.0439972, 0.0744939, 0.1646490, 0.4413180, 1.2600000", \
                        "0.0313161, 0.0356742, 0.0466957, 0.0762941, 0.1652540, 0.4414550, 1.2588800", \
                        "0.0413638, 0.0464407, 0.0578728, 0.0851402, 0.1699600, 0.4430670, 1.2596700", \
                        "0.0564597, 0.0627772, 0.0775543, 0.1063390, 0.1821930, 0.4456950, 1.2610600");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
