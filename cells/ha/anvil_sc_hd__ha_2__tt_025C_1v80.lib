/* anvil_sc_hd anvil_sc_hd__ha_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 e852f25655134992 */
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
            capacitance : 0.0036812;
            direction : "input";
            fall_capacitance : 0.0036695;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036930;
        }
        pin ("B") {
            capacitance : 0.0031005;
            direction : "input";
            fall_capacitance : 0.0031288;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030722;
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
                    values("0.0207539, 0.0190783, 0.0145255, 0.0018031, -0.0351856, -0.1427085, -0.4568913", \
                        "0.0206660, 0.0190466, 0.0145208, 0.0017797, -0.0350794, -0.1431594, -0.4565943", \
                        "0.0206225, 0.0189967, 0.0144723, 0.0017318, -0.0352160, -0.1426365, -0.4563720", \
                        "0.0205639, 0.0189316, 0.0144045, 0.0016507, -0.0352350, -0.1426995, -0.4566888", \
                        "0.0205273, 0.0188881, 0.0143428, 0.0015475, -0.0354129, -0.1434762, -0.4568625", \
                        "0.0211590, 0.0194324, 0.0147216, 0.0017182, -0.0353935, -0.1431162, -0.4567986", \
                        "0.0231331, 0.0212750, 0.0162568, 0.0027727, -0.0346929, -0.1427850, -0.4589271");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0162989, 0.0178038, 0.0222684, 0.0354773, 0.0735533, 0.1830294, 0.4961322", \
                        "0.0162719, 0.0177610, 0.0222215, 0.0354044, 0.0733821, 0.1826649, 0.4960980", \
                        "0.0162170, 0.0177016, 0.0221602, 0.0353404, 0.0732285, 0.1828008, 0.4959198", \
                        "0.0161168, 0.0176004, 0.0220587, 0.0352214, 0.0731924, 0.1822239, 0.4957074", \
                        "0.0160848, 0.0175567, 0.0219802, 0.0350731, 0.0728735, 0.1810575, 0.4947903", \
                        "0.0163720, 0.0178106, 0.0221657, 0.0351351, 0.0728527, 0.1816569, 0.4923369", \
                        "0.0174244, 0.0187965, 0.0230216, 0.0358000, 0.0732748, 0.1818810, 0.4939875");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1624430, 0.1681250, 0.1814290, 0.2089720, 0.2646140, 0.3873030, 0.7024460", \
                        "0.1673590, 0.1730730, 0.1864210, 0.2141720, 0.2691080, 0.3916750, 0.7090740", \
                        "0.1793590, 0.1850600, 0.1984140, 0.2262560, 0.2814220, 0.4021650, 0.7213050", \
                        "0.2081330, 0.2138330, 0.2271950, 0.2550220, 0.3104070, 0.4322940, 0.7431740", \
                        "0.2765620, 0.2822490, 0.2955540, 0.3233150, 0.3788460, 0.5016810, 0.8134850", \
                        "0.4107490, 0.4173440, 0.4325970, 0.4636300, 0.5228740, 0.6479650, 0.9641060", \
                        "0.6136530, 0.6218640, 0.6410480, 0.6799510, 0.7513440, 0.8879500, 1.2100800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1191900, 0.1250310, 0.1387890, 0.1690220, 0.2392660, 0.4272140, 0.9620670", \
                        "0.1239520, 0.1297930, 0.1435560, 0.1738300, 0.2432970, 0.4309710, 0.9651430", \
                        "0.1334210, 0.1392650, 0.1530400, 0.1833930, 0.2538790, 0.4410970, 0.9758070", \
                        "0.1537170, 0.1595580, 0.1733240, 0.2036370, 0.2740530, 0.4621080, 1.0013000", \
                        "0.1951950, 0.2013340, 0.2156590, 0.2466400, 0.3172220, 0.5049010, 1.0387200", \
                        "0.2591890, 0.2663120, 0.2827770, 0.3168070, 0.3900290, 0.5785910, 1.1155200", \
                        "0.3348090, 0.3435120, 0.3641300, 0.4058530, 0.4859590, 0.6761930, 1.2114500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0299103, 0.0335602, 0.0424296, 0.0626564, 0.1115380, 0.2450460, 0.6448550", \
                        "0.0299164, 0.0335566, 0.0424332, 0.0626566, 0.1112590, 0.2456420, 0.6452340", \
                        "0.0299190, 0.0335667, 0.0424546, 0.0626277, 0.1110570, 0.2453280, 0.6443550", \
                        "0.0299175, 0.0335672, 0.0424673, 0.0627406, 0.1110330, 0.2448200, 0.6442440", \
                        "0.0300248, 0.0336686, 0.0426021, 0.0628494, 0.1116890, 0.2455430, 0.6429050", \
                        "0.0397488, 0.0434509, 0.0523638, 0.0721740, 0.1188590, 0.2482430, 0.6459590", \
                        "0.0591037, 0.0633271, 0.0736372, 0.0958984, 0.1432600, 0.2672980, 0.6498680");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0292006, 0.0337780, 0.0453916, 0.0756660, 0.1641190, 0.4324930, 1.2207700", \
                        "0.0291855, 0.0337838, 0.0453954, 0.0756784, 0.1641370, 0.4317640, 1.2213100", \
                        "0.0291863, 0.0337948, 0.0453990, 0.0757061, 0.1641590, 0.4322290, 1.2225800", \
                        "0.0292015, 0.0338061, 0.0454267, 0.0756460, 0.1640160, 0.4323960, 1.2204600", \
                        "0.0314879, 0.0361645, 0.0477727, 0.0775231, 0.1647840, 0.4323530, 1.2226300", \
                        "0.0387364, 0.0439085, 0.0560628, 0.0853188, 0.1696730, 0.4339590, 1.2230900", \
                        "0.0522621, 0.0588327, 0.0738194, 0.1042240, 0.1824430, 0.4382600, 1.2240800");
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
                    values("0.0196808, 0.0180417, 0.0135463, 0.0007556, -0.0362542, -0.1434942, -0.4578921", \
                        "0.0196154, 0.0179965, 0.0135044, 0.0007913, -0.0361299, -0.1440450, -0.4575681", \
                        "0.0195416, 0.0179276, 0.0134218, 0.0007046, -0.0362329, -0.1435617, -0.4577643", \
                        "0.0194758, 0.0178567, 0.0133489, 0.0006161, -0.0363255, -0.1440225, -0.4577211", \
                        "0.0195063, 0.0178739, 0.0133370, 0.0005391, -0.0364143, -0.1443879, -0.4579398", \
                        "0.0202542, 0.0185232, 0.0137985, 0.0007749, -0.0364002, -0.1442394, -0.4578993", \
                        "0.0222041, 0.0203365, 0.0153057, 0.0018112, -0.0356520, -0.1433340, -0.4616856");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0165802, 0.0180635, 0.0225224, 0.0357352, 0.0737930, 0.1832319, 0.4963896", \
                        "0.0165436, 0.0180325, 0.0224950, 0.0356711, 0.0736510, 0.1827522, 0.4963653", \
                        "0.0165004, 0.0179854, 0.0224419, 0.0356214, 0.0735477, 0.1826433, 0.4962303", \
                        "0.0164177, 0.0178998, 0.0223520, 0.0355087, 0.0734383, 0.1825425, 0.4960440", \
                        "0.0165193, 0.0179795, 0.0223768, 0.0354287, 0.0731894, 0.1813338, 0.4954122", \
                        "0.0170592, 0.0184721, 0.0227867, 0.0356860, 0.0732974, 0.1819557, 0.4926537", \
                        "0.0185752, 0.0198980, 0.0240599, 0.0367431, 0.0740804, 0.1825623, 0.4953996");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1468460, 0.1523790, 0.1654040, 0.1925600, 0.2473550, 0.3694360, 0.6848260", \
                        "0.1517550, 0.1573140, 0.1703770, 0.1976820, 0.2518830, 0.3738820, 0.6916350", \
                        "0.1633790, 0.1689310, 0.1819940, 0.2093340, 0.2638150, 0.3840840, 0.7005870", \
                        "0.1916400, 0.1971900, 0.2102430, 0.2375890, 0.2922260, 0.4135550, 0.7274390", \
                        "0.2594640, 0.2649930, 0.2780100, 0.3052990, 0.3601150, 0.4819030, 0.7928580", \
                        "0.3840120, 0.3906620, 0.4060790, 0.4375760, 0.4973490, 0.6228840, 0.9395600", \
                        "0.5700440, 0.5782740, 0.5975490, 0.6371140, 0.7098030, 0.8478470, 1.1701100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.1122470, 0.1180820, 0.1318160, 0.1619880, 0.2322010, 0.4199210, 0.9540490", \
                        "0.1165990, 0.1224370, 0.1361960, 0.1664400, 0.2363360, 0.4237530, 0.9578270", \
                        "0.1268690, 0.1327130, 0.1464790, 0.1767820, 0.2469190, 0.4334120, 0.9673100", \
                        "0.1511950, 0.1570330, 0.1707920, 0.2010680, 0.2712920, 0.4583970, 0.9899650", \
                        "0.2020440, 0.2083180, 0.2228060, 0.2538340, 0.3242040, 0.5117300, 1.0444000", \
                        "0.2703670, 0.2780910, 0.2958650, 0.3312180, 0.4046320, 0.5932390, 1.1302700", \
                        "0.3466900, 0.3559600, 0.3781690, 0.4231890, 0.5054660, 0.6953730, 1.2297900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0284563, 0.0321087, 0.0409958, 0.0612165, 0.1101990, 0.2444380, 0.6442560", \
                        "0.0284625, 0.0321090, 0.0409867, 0.0612502, 0.1100180, 0.2437790, 0.6438710", \
                        "0.0284688, 0.0321161, 0.0410116, 0.0611640, 0.1098860, 0.2440070, 0.6432590", \
                        "0.0284830, 0.0321429, 0.0410251, 0.0613176, 0.1099320, 0.2445550, 0.6407150", \
                        "0.0289407, 0.0325805, 0.0414927, 0.0616557, 0.1105290, 0.2441330, 0.6421290", \
                        "0.0402524, 0.0440417, 0.0531891, 0.0733113, 0.1193030, 0.2484740, 0.6454470", \
                        "0.0597076, 0.0640880, 0.0747423, 0.0980483, 0.1459800, 0.2694840, 0.6536760");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250");
                    values("0.0291891, 0.0337775, 0.0453756, 0.0756677, 0.1639570, 0.4321390, 1.2203400", \
                        "0.0291900, 0.0337891, 0.0453781, 0.0756825, 0.1641280, 0.4320540, 1.2215500", \
                        "0.0291842, 0.0337930, 0.0454079, 0.0757106, 0.1641160, 0.4318040, 1.2227200", \
                        "0.0292077, 0.0337981, 0.0454154, 0.0757812, 0.1640760, 0.4322620, 1.2223300", \
                        "0.0332133, 0.0377531, 0.0490108, 0.0782240, 0.1652100, 0.4326900, 1.2227300", \
                        "0.0439812, 0.0494028, 0.0616188, 0.0890933, 0.1712590, 0.4343200, 1.2229000", \
                        "0.0599464, 0.0667566, 0.0827222, 0.1134040, 0.1872580, 0.4394450, 1.2238400");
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
                    values("0.0262773, 0.0241124, 0.0187804, 0.0049351, -0.0337910, -0.1470989, -0.4791852", \
                        "0.0259508, 0.0240541, 0.0187460, 0.0048793, -0.0338923, -0.1473469, -0.4796995", \
                        "0.0258883, 0.0239225, 0.0186163, 0.0047396, -0.0339755, -0.1473221, -0.4798944", \
                        "0.0257341, 0.0237271, 0.0184193, 0.0045438, -0.0341776, -0.1474573, -0.4802085", \
                        "0.0256023, 0.0235881, 0.0182856, 0.0044068, -0.0343762, -0.1475872, -0.4802582", \
                        "0.0260402, 0.0239774, 0.0185718, 0.0045286, -0.0344080, -0.1477424, -0.4800638", \
                        "0.0282715, 0.0260831, 0.0203527, 0.0057373, -0.0336367, -0.1471973, -0.4792025");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0155470, 0.0170802, 0.0216856, 0.0353317, 0.0750798, 0.1908610, 0.5222313", \
                        "0.0154445, 0.0170084, 0.0216111, 0.0351821, 0.0747899, 0.1901032, 0.5219829", \
                        "0.0153801, 0.0169384, 0.0215306, 0.0350793, 0.0745521, 0.1904938, 0.5219541", \
                        "0.0152949, 0.0168419, 0.0214316, 0.0349621, 0.0745042, 0.1887784, 0.5213907", \
                        "0.0153464, 0.0168700, 0.0214016, 0.0348172, 0.0741125, 0.1871602, 0.5197473", \
                        "0.0158640, 0.0173261, 0.0217461, 0.0349578, 0.0740486, 0.1884472, 0.5152545", \
                        "0.0176049, 0.0189518, 0.0231863, 0.0360931, 0.0747470, 0.1887748, 0.5184495");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.3120470, 0.3191160, 0.3363260, 0.3721720, 0.4431080, 0.5860830, 0.9297570", \
                        "0.3153310, 0.3227390, 0.3400260, 0.3762120, 0.4465920, 0.5892770, 0.9339440", \
                        "0.3246670, 0.3320490, 0.3493390, 0.3856250, 0.4561220, 0.5972020, 0.9443040", \
                        "0.3454950, 0.3527750, 0.3700800, 0.4064020, 0.4769930, 0.6198960, 0.9584920", \
                        "0.3937080, 0.4009580, 0.4183050, 0.4546020, 0.5250500, 0.6684360, 1.0165900", \
                        "0.5024670, 0.5098640, 0.5276260, 0.5646280, 0.6358270, 0.7793380, 1.1240700", \
                        "0.6948040, 0.7030760, 0.7228180, 0.7638740, 0.8420550, 0.9935900, 1.3446200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1192410, 0.1247860, 0.1380000, 0.1676470, 0.2388680, 0.4342440, 1.0003600", \
                        "0.1244450, 0.1299990, 0.1432350, 0.1728890, 0.2433290, 0.4381830, 1.0046300", \
                        "0.1354750, 0.1410330, 0.1542880, 0.1840680, 0.2553540, 0.4500130, 1.0156900", \
                        "0.1570270, 0.1625820, 0.1758330, 0.2055810, 0.2768710, 0.4734020, 1.0437400", \
                        "0.1992930, 0.2051120, 0.2188510, 0.2491750, 0.3204940, 0.5155600, 1.0826100", \
                        "0.2639460, 0.2707180, 0.2864630, 0.3195430, 0.3930500, 0.5891090, 1.1609100", \
                        "0.3384730, 0.3468380, 0.3667260, 0.4071060, 0.4865180, 0.6831640, 1.2510200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0477994, 0.0519983, 0.0625156, 0.0866265, 0.1405940, 0.2791750, 0.6923590", \
                        "0.0478010, 0.0519969, 0.0625095, 0.0866365, 0.1403420, 0.2789080, 0.6937740", \
                        "0.0478016, 0.0520050, 0.0625234, 0.0866762, 0.1405270, 0.2790180, 0.6939430", \
                        "0.0477992, 0.0520003, 0.0625149, 0.0866246, 0.1407140, 0.2791790, 0.6931650", \
                        "0.0477990, 0.0520120, 0.0625177, 0.0866479, 0.1408650, 0.2792410, 0.6936710", \
                        "0.0510740, 0.0552387, 0.0656352, 0.0893766, 0.1425750, 0.2803420, 0.6929130", \
                        "0.0630624, 0.0673828, 0.0782406, 0.1032830, 0.1577850, 0.2939160, 0.6984510");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0274759, 0.0319081, 0.0433522, 0.0742578, 0.1664480, 0.4497260, 1.2888600", \
                        "0.0274964, 0.0319242, 0.0434033, 0.0742656, 0.1663730, 0.4499560, 1.2895500", \
                        "0.0275285, 0.0319473, 0.0434226, 0.0742975, 0.1663600, 0.4498270, 1.2898600", \
                        "0.0275324, 0.0319562, 0.0434332, 0.0743066, 0.1664640, 0.4495990, 1.2889700", \
                        "0.0295151, 0.0339866, 0.0454839, 0.0758824, 0.1670430, 0.4500310, 1.2895800", \
                        "0.0362700, 0.0412321, 0.0531244, 0.0826033, 0.1712300, 0.4510700, 1.2892100", \
                        "0.0492387, 0.0556019, 0.0700109, 0.1001370, 0.1816190, 0.4538640, 1.2909000");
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
                    values("0.0146789, 0.0130889, 0.0085460, -0.0044622, -0.0426937, -0.1553238, -0.4887144", \
                        "0.0146519, 0.0130461, 0.0084991, -0.0045351, -0.0428649, -0.1556883, -0.4887486", \
                        "0.0145970, 0.0129867, 0.0084377, -0.0045991, -0.0430185, -0.1555524, -0.4889268", \
                        "0.0144968, 0.0128855, 0.0083363, -0.0047181, -0.0430546, -0.1561293, -0.4891392", \
                        "0.0144648, 0.0128419, 0.0082577, -0.0048664, -0.0433734, -0.1572957, -0.4900563", \
                        "0.0147520, 0.0130957, 0.0084433, -0.0048044, -0.0433943, -0.1566963, -0.4925097", \
                        "0.0158044, 0.0140816, 0.0092992, -0.0041395, -0.0429722, -0.1564722, -0.4908591");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0223739, 0.0237932, 0.0282479, 0.0417425, 0.0810614, 0.1956447, 0.5279553", \
                        "0.0222860, 0.0237614, 0.0282433, 0.0417191, 0.0811676, 0.1951938, 0.5282523", \
                        "0.0222425, 0.0237116, 0.0281948, 0.0416713, 0.0810310, 0.1957167, 0.5284746", \
                        "0.0221839, 0.0236464, 0.0281269, 0.0415902, 0.0810120, 0.1956537, 0.5281578", \
                        "0.0221473, 0.0236030, 0.0280652, 0.0414869, 0.0808340, 0.1948770, 0.5279841", \
                        "0.0227790, 0.0241473, 0.0284441, 0.0416577, 0.0808535, 0.1952370, 0.5280480", \
                        "0.0247531, 0.0259898, 0.0299792, 0.0427122, 0.0815540, 0.1955682, 0.5259195");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2589610, 0.2638120, 0.2751800, 0.2984090, 0.3479930, 0.4692890, 0.8036410", \
                        "0.2637500, 0.2686000, 0.2799700, 0.3032450, 0.3520800, 0.4725960, 0.8084450", \
                        "0.2731770, 0.2780290, 0.2894090, 0.3127610, 0.3626350, 0.4827480, 0.8172910", \
                        "0.2930380, 0.2978910, 0.3092640, 0.3326100, 0.3824440, 0.5036240, 0.8436470", \
                        "0.3362170, 0.3410320, 0.3523390, 0.3755820, 0.4253240, 0.5460400, 0.8814950", \
                        "0.4122550, 0.4168700, 0.4277430, 0.4502890, 0.4994310, 0.6196680, 0.9634720", \
                        "0.5160340, 0.5203230, 0.5302930, 0.5512080, 0.5991570, 0.7188500, 1.0572000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2977930, 0.3030650, 0.3153810, 0.3418580, 0.4081240, 0.6015640, 1.1680400", \
                        "0.3027510, 0.3080920, 0.3204530, 0.3471590, 0.4126830, 0.6055460, 1.1739500", \
                        "0.3148810, 0.3202030, 0.3325760, 0.3593590, 0.4251150, 0.6163970, 1.1968000", \
                        "0.3437200, 0.3490430, 0.3614200, 0.3882310, 0.4542230, 0.6467470, 1.2158000", \
                        "0.4117680, 0.4170970, 0.4294860, 0.4563310, 0.5224260, 0.7154110, 1.2775500", \
                        "0.5566820, 0.5618900, 0.5739330, 0.6000240, 0.6652360, 0.8565950, 1.4116800", \
                        "0.7909830, 0.7963000, 0.8081150, 0.8324110, 0.8946800, 1.0849900, 1.6489200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0266096, 0.0300811, 0.0387034, 0.0585764, 0.1061170, 0.2455280, 0.6736170", \
                        "0.0266128, 0.0300909, 0.0386880, 0.0585257, 0.1062270, 0.2460310, 0.6735280", \
                        "0.0266153, 0.0300864, 0.0386861, 0.0585670, 0.1061770, 0.2462710, 0.6750280", \
                        "0.0266220, 0.0301065, 0.0387029, 0.0586028, 0.1066000, 0.2459600, 0.6728800", \
                        "0.0266705, 0.0301704, 0.0387680, 0.0587139, 0.1066000, 0.2462470, 0.6763600", \
                        "0.0270731, 0.0305584, 0.0392276, 0.0591198, 0.1061910, 0.2452490, 0.6769760", \
                        "0.0283928, 0.0319064, 0.0406162, 0.0604866, 0.1078420, 0.2469280, 0.6724820");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0301809, 0.0345930, 0.0459233, 0.0765167, 0.1674520, 0.4498990, 1.2897100", \
                        "0.0301817, 0.0345991, 0.0459431, 0.0765191, 0.1673600, 0.4498280, 1.2896900", \
                        "0.0301738, 0.0345909, 0.0459317, 0.0764848, 0.1673370, 0.4499270, 1.2897000", \
                        "0.0301837, 0.0345908, 0.0459162, 0.0764867, 0.1673720, 0.4497120, 1.2895200", \
                        "0.0302299, 0.0346096, 0.0459684, 0.0765386, 0.1673460, 0.4496060, 1.2880100", \
                        "0.0310529, 0.0354406, 0.0467650, 0.0772212, 0.1675930, 0.4496490, 1.2893700", \
                        "0.0345164, 0.0392729, 0.0505995, 0.0801604, 0.1688030, 0.4500730, 1.2893100");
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
                    values("0.0254536, 0.0233059, 0.0179697, 0.0041325, -0.0346186, -0.1476585, -0.4802967", \
                        "0.0251777, 0.0232718, 0.0179386, 0.0040909, -0.0345754, -0.1478941, -0.4806225", \
                        "0.0251278, 0.0231556, 0.0178588, 0.0039786, -0.0348010, -0.1479757, -0.4803318", \
                        "0.0250115, 0.0230125, 0.0176977, 0.0038326, -0.0349147, -0.1482419, -0.4807087", \
                        "0.0249743, 0.0229648, 0.0176642, 0.0037761, -0.0350370, -0.1482367, -0.4809263", \
                        "0.0256064, 0.0235550, 0.0181578, 0.0041127, -0.0348715, -0.1482248, -0.4806265", \
                        "0.0293159, 0.0270477, 0.0211096, 0.0061409, -0.0335228, -0.1471948, -0.4793575");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0155131, 0.0170537, 0.0216741, 0.0353720, 0.0751468, 0.1908034, 0.5222349", \
                        "0.0154700, 0.0170424, 0.0216629, 0.0352653, 0.0749177, 0.1897828, 0.5220567", \
                        "0.0154399, 0.0170066, 0.0216192, 0.0352134, 0.0746763, 0.1896658, 0.5222889", \
                        "0.0153406, 0.0168959, 0.0215002, 0.0350665, 0.0746702, 0.1893814, 0.5214987", \
                        "0.0153485, 0.0168754, 0.0214237, 0.0348543, 0.0741870, 0.1876336, 0.5196771", \
                        "0.0158426, 0.0173034, 0.0217234, 0.0349535, 0.0740688, 0.1886470, 0.5153427", \
                        "0.0176094, 0.0189463, 0.0231685, 0.0360803, 0.0747551, 0.1887460, 0.5196105");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2899870, 0.2973030, 0.3145530, 0.3504690, 0.4212050, 0.5636460, 0.9073020", \
                        "0.2931520, 0.3004760, 0.3177650, 0.3539550, 0.4239890, 0.5652130, 0.9118100", \
                        "0.3022370, 0.3095500, 0.3268490, 0.3630910, 0.4332700, 0.5737670, 0.9207030", \
                        "0.3261410, 0.3334590, 0.3507600, 0.3870160, 0.4573490, 0.5988560, 0.9377520", \
                        "0.3863150, 0.3936380, 0.4109490, 0.4472100, 0.5175700, 0.6599850, 1.0018300", \
                        "0.5290810, 0.5365080, 0.5539780, 0.5903290, 0.6608280, 0.8035330, 1.1456000", \
                        "0.7716280, 0.7804660, 0.8013120, 0.8439750, 0.9230660, 1.0736800, 1.4231300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.1122270, 0.1177340, 0.1308860, 0.1605060, 0.2314780, 0.4264970, 0.9918890", \
                        "0.1177790, 0.1232940, 0.1364640, 0.1660570, 0.2362900, 0.4310160, 0.9971190", \
                        "0.1286830, 0.1342080, 0.1474090, 0.1771470, 0.2484470, 0.4425240, 1.0091300", \
                        "0.1492330, 0.1547600, 0.1679620, 0.1976800, 0.2688690, 0.4651030, 1.0357800", \
                        "0.1885110, 0.1943450, 0.2081270, 0.2385340, 0.3099050, 0.5052720, 1.0718800", \
                        "0.2472100, 0.2540890, 0.2701060, 0.3035770, 0.3773320, 0.5731090, 1.1410000", \
                        "0.3107970, 0.3193110, 0.3396810, 0.3812140, 0.4617410, 0.6586510, 1.2260500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0477986, 0.0520014, 0.0625126, 0.0866497, 0.1408000, 0.2787140, 0.6936070", \
                        "0.0477984, 0.0520010, 0.0625122, 0.0866253, 0.1408050, 0.2790420, 0.6938910", \
                        "0.0478015, 0.0520042, 0.0625182, 0.0866311, 0.1408120, 0.2792740, 0.6940000", \
                        "0.0477985, 0.0520047, 0.0625309, 0.0866247, 0.1404670, 0.2787540, 0.6907740", \
                        "0.0478027, 0.0520043, 0.0625258, 0.0866158, 0.1406870, 0.2788560, 0.6935950", \
                        "0.0506002, 0.0545740, 0.0646597, 0.0881651, 0.1416820, 0.2799810, 0.6938250", \
                        "0.0719538, 0.0761462, 0.0866699, 0.1101460, 0.1615960, 0.2945390, 0.7017690");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0270754, 0.0315007, 0.0430151, 0.0739178, 0.1660840, 0.4496700, 1.2886400", \
                        "0.0271319, 0.0315479, 0.0430451, 0.0739418, 0.1662610, 0.4496880, 1.2890800", \
                        "0.0271955, 0.0316080, 0.0431162, 0.0740553, 0.1662740, 0.4496730, 1.2896300", \
                        "0.0272565, 0.0316768, 0.0431828, 0.0740305, 0.1661910, 0.4496290, 1.2894100", \
                        "0.0294967, 0.0340069, 0.0454862, 0.0758548, 0.1668550, 0.4498800, 1.2876900", \
                        "0.0367857, 0.0418949, 0.0539022, 0.0832984, 0.1715710, 0.4506010, 1.2880100", \
                        "0.0505206, 0.0569266, 0.0719667, 0.1025620, 0.1832760, 0.4541050, 1.2894000");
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
                    values("0.0149602, 0.0133487, 0.0088000, -0.0042043, -0.0424540, -0.1551213, -0.4884570", \
                        "0.0149236, 0.0133176, 0.0087725, -0.0042683, -0.0425960, -0.1556010, -0.4884813", \
                        "0.0148804, 0.0132706, 0.0087195, -0.0043181, -0.0426993, -0.1557099, -0.4886163", \
                        "0.0147977, 0.0131850, 0.0086296, -0.0044308, -0.0428087, -0.1558107, -0.4888026", \
                        "0.0148993, 0.0132646, 0.0086544, -0.0045108, -0.0430575, -0.1570194, -0.4894344", \
                        "0.0154392, 0.0137573, 0.0090643, -0.0042535, -0.0429495, -0.1563975, -0.4921929", \
                        "0.0169552, 0.0151831, 0.0103375, -0.0031963, -0.0421666, -0.1557909, -0.4894470");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0213008, 0.0227566, 0.0272687, 0.0406950, 0.0799928, 0.1948590, 0.5269545", \
                        "0.0212354, 0.0227114, 0.0272268, 0.0407308, 0.0801171, 0.1943082, 0.5272785", \
                        "0.0211616, 0.0226425, 0.0271443, 0.0406441, 0.0800141, 0.1947915, 0.5270823", \
                        "0.0210958, 0.0225715, 0.0270714, 0.0405556, 0.0799215, 0.1943307, 0.5271255", \
                        "0.0211263, 0.0225887, 0.0270594, 0.0404786, 0.0798327, 0.1939653, 0.5269068", \
                        "0.0218742, 0.0232381, 0.0275209, 0.0407144, 0.0798468, 0.1941138, 0.5269473", \
                        "0.0238241, 0.0250513, 0.0290282, 0.0417507, 0.0805950, 0.1950192, 0.5231610");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2516550, 0.2564900, 0.2678050, 0.2909280, 0.3405260, 0.4612400, 0.7960690", \
                        "0.2560350, 0.2608740, 0.2722190, 0.2954200, 0.3446070, 0.4648220, 0.8002200", \
                        "0.2662880, 0.2711280, 0.2824770, 0.3057390, 0.3551770, 0.4743810, 0.8056370", \
                        "0.2901840, 0.2950240, 0.3063750, 0.3296430, 0.3793220, 0.4994290, 0.8321660", \
                        "0.3435610, 0.3483010, 0.3594920, 0.3826010, 0.4321830, 0.5528280, 0.8871140", \
                        "0.4294860, 0.4337530, 0.4439250, 0.4656410, 0.5142250, 0.6342870, 0.9735460", \
                        "0.5407420, 0.5448760, 0.5539800, 0.5728770, 0.6192820, 0.7384620, 1.0714100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.2845520, 0.2898470, 0.3022470, 0.3290050, 0.3951030, 0.5883720, 1.1593100", \
                        "0.2895240, 0.2948950, 0.3073440, 0.3342640, 0.3997060, 0.5931590, 1.1647600", \
                        "0.3014080, 0.3067550, 0.3192060, 0.3461780, 0.4118470, 0.6031790, 1.1792000", \
                        "0.3302350, 0.3355850, 0.3480450, 0.3750400, 0.4408810, 0.6333610, 1.2017100", \
                        "0.3987820, 0.4041380, 0.4166130, 0.4436570, 0.5096060, 0.7019940, 1.2618900", \
                        "0.5388260, 0.5440150, 0.5560100, 0.5820670, 0.6468730, 0.8380430, 1.3985100", \
                        "0.7574430, 0.7626790, 0.7744070, 0.7983840, 0.8597710, 1.0498900, 1.6150300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0265704, 0.0300451, 0.0386321, 0.0584370, 0.1065010, 0.2463310, 0.6730880", \
                        "0.0265730, 0.0300374, 0.0386500, 0.0584719, 0.1063980, 0.2454350, 0.6741320", \
                        "0.0265740, 0.0300423, 0.0386374, 0.0584847, 0.1064240, 0.2461700, 0.6762780", \
                        "0.0265822, 0.0300491, 0.0386587, 0.0584854, 0.1064190, 0.2462380, 0.6749380", \
                        "0.0266596, 0.0301327, 0.0387346, 0.0586396, 0.1064100, 0.2458520, 0.6763250", \
                        "0.0271327, 0.0306209, 0.0391767, 0.0591385, 0.1063210, 0.2462540, 0.6765680", \
                        "0.0286500, 0.0322748, 0.0410077, 0.0608865, 0.1078560, 0.2456480, 0.6718450");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014618, 0.0042736, 0.0124941, 0.0365272, 0.1067890, 0.3122050");
                    values("0.0304779, 0.0348710, 0.0461781, 0.0766967, 0.1676080, 0.4500640, 1.2897300", \
                        "0.0304683, 0.0348751, 0.0461560, 0.0766554, 0.1674830, 0.4494580, 1.2892400", \
                        "0.0304646, 0.0348484, 0.0461386, 0.0766611, 0.1674850, 0.4498700, 1.2891000", \
                        "0.0304493, 0.0348401, 0.0461514, 0.0765743, 0.1675590, 0.4501580, 1.2880000", \
                        "0.0304262, 0.0348465, 0.0461392, 0.0766566, 0.1674450, 0.4498070, 1.2881900", \
                        "0.0312664, 0.0356707, 0.0469148, 0.0771834, 0.1678140, 0.4502500, 1.2886800", \
                        "0.0345484, 0.0390300, 0.0503915, 0.0799754, 0.1690910, 0.4503800, 1.2889900");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
