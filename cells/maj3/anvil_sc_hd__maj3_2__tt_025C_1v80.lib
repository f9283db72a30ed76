/* anvil_sc_hd anvil_sc_hd__maj3_2, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 99429932c1613340 */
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
            value : 0.8065134;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.8138808;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.8114562;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.4222998;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.8065422;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.3300822;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.2312334;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0333203;
            when : "A&B&C";
        }
        cell_leakage_power : 0.5319160;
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
            capacitance : 0.0040562;
            direction : "input";
            fall_capacitance : 0.0040511;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040614;
        }
        pin ("B") {
            capacitance : 0.0035800;
            direction : "input";
            fall_capacitance : 0.0035844;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035756;
        }
        pin ("C") {
            capacitance : 0.0017354;
            direction : "input";
            fall_capacitance : 0.0017424;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017285;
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
                    values("0.0278176, 0.0258788, 0.0211525, 0.0081701, -0.0295244, -0.1405955, -0.4648599", \
                        "0.0274725, 0.0258021, 0.0210825, 0.0081064, -0.0295249, -0.1407479, -0.4651731", \
                        "0.0273778, 0.0256552, 0.0209421, 0.0079133, -0.0297708, -0.1405298, -0.4653387", \
                        "0.0271967, 0.0254450, 0.0207228, 0.0077102, -0.0300151, -0.1409659, -0.4653657", \
                        "0.0270808, 0.0253064, 0.0205650, 0.0074800, -0.0302870, -0.1411427, -0.4653311", \
                        "0.0278851, 0.0260132, 0.0210650, 0.0077380, -0.0302246, -0.1410311, -0.4647505", \
                        "0.0306475, 0.0286389, 0.0233346, 0.0095146, -0.0287920, -0.1398033, -0.4636183");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0120225, 0.0135413, 0.0181135, 0.0315885, 0.0703416, 0.1839272, 0.5071518", \
                        "0.0118629, 0.0134221, 0.0179859, 0.0313768, 0.0703411, 0.1831100, 0.5070348", \
                        "0.0117425, 0.0132966, 0.0178533, 0.0312326, 0.0700225, 0.1833692, 0.5069052", \
                        "0.0115700, 0.0131140, 0.0176666, 0.0310148, 0.0698614, 0.1822910, 0.5062788", \
                        "0.0115205, 0.0130395, 0.0175379, 0.0307798, 0.0693908, 0.1801274, 0.5044806", \
                        "0.0120073, 0.0134720, 0.0178707, 0.0309311, 0.0693520, 0.1810580, 0.5005404", \
                        "0.0140611, 0.0154367, 0.0196741, 0.0324653, 0.0704986, 0.1821812, 0.5057964");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.2042690, 0.2100440, 0.2243440, 0.2539080, 0.3129450, 0.4405490, 0.7722320", \
                        "0.2079630, 0.2141660, 0.2285230, 0.2583800, 0.3171850, 0.4441920, 0.7719550", \
                        "0.2169520, 0.2231380, 0.2375030, 0.2674180, 0.3265610, 0.4526690, 0.7824750", \
                        "0.2368710, 0.2429850, 0.2573480, 0.2872560, 0.3464310, 0.4732490, 0.7983020", \
                        "0.2839720, 0.2900360, 0.3043830, 0.3342070, 0.3933930, 0.5210340, 0.8506750", \
                        "0.3734220, 0.3801120, 0.3957680, 0.4280950, 0.4905890, 0.6208250, 0.9491810", \
                        "0.5176400, 0.5254410, 0.5435490, 0.5806070, 0.6505210, 0.7885190, 1.1232400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1253830, 0.1313770, 0.1456250, 0.1778290, 0.2565340, 0.4748150, 1.1049700", \
                        "0.1300200, 0.1360150, 0.1502660, 0.1824850, 0.2603350, 0.4780760, 1.1081100", \
                        "0.1397500, 0.1457480, 0.1600180, 0.1923490, 0.2712970, 0.4892180, 1.1196600", \
                        "0.1600690, 0.1660650, 0.1803300, 0.2126330, 0.2914280, 0.5103450, 1.1453400", \
                        "0.2019990, 0.2082720, 0.2230440, 0.2558970, 0.3347160, 0.5525340, 1.1837300", \
                        "0.2680370, 0.2752960, 0.2920070, 0.3273630, 0.4080490, 0.6269320, 1.2630300", \
                        "0.3505090, 0.3594840, 0.3804540, 0.4225140, 0.5078090, 0.7266080, 1.3583200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0331783, 0.0369572, 0.0462570, 0.0674521, 0.1173330, 0.2527800, 0.6627190", \
                        "0.0331800, 0.0369501, 0.0462509, 0.0674918, 0.1172750, 0.2520250, 0.6651570", \
                        "0.0331827, 0.0369493, 0.0462466, 0.0674948, 0.1173030, 0.2515550, 0.6631460", \
                        "0.0331790, 0.0369568, 0.0462585, 0.0674891, 0.1172700, 0.2520330, 0.6617100", \
                        "0.0332977, 0.0370852, 0.0463946, 0.0676066, 0.1173740, 0.2515360, 0.6651910", \
                        "0.0397770, 0.0436396, 0.0531441, 0.0747571, 0.1237830, 0.2568120, 0.6670880", \
                        "0.0522731, 0.0563963, 0.0664624, 0.0893612, 0.1393800, 0.2696130, 0.6739050");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0283677, 0.0332856, 0.0461113, 0.0809729, 0.1857050, 0.5050050, 1.4437600", \
                        "0.0283678, 0.0332888, 0.0461024, 0.0809152, 0.1855230, 0.5050770, 1.4438300", \
                        "0.0283751, 0.0332849, 0.0461126, 0.0809308, 0.1855250, 0.5050760, 1.4439300", \
                        "0.0283770, 0.0332828, 0.0461064, 0.0809780, 0.1857720, 0.5050230, 1.4429200", \
                        "0.0303823, 0.0353421, 0.0480857, 0.0824488, 0.1862480, 0.5052540, 1.4426500", \
                        "0.0369537, 0.0423304, 0.0552930, 0.0886786, 0.1900210, 0.5057980, 1.4424100", \
                        "0.0496575, 0.0563255, 0.0715578, 0.1042260, 0.1981490, 0.5083720, 1.4442600");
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
                    values("0.0263437, 0.0244389, 0.0197355, 0.0068867, -0.0304487, -0.1419930, -0.4664477", \
                        "0.0260971, 0.0244307, 0.0197440, 0.0067267, -0.0308530, -0.1421145, -0.4666900", \
                        "0.0260485, 0.0243389, 0.0196525, 0.0066877, -0.0310407, -0.1420040, -0.4666594", \
                        "0.0259168, 0.0241758, 0.0194862, 0.0065051, -0.0312236, -0.1422482, -0.4667918", \
                        "0.0258318, 0.0240734, 0.0193519, 0.0062976, -0.0314898, -0.1424072, -0.4666696", \
                        "0.0265837, 0.0247341, 0.0197973, 0.0064931, -0.0314711, -0.1423375, -0.4660981", \
                        "0.0292675, 0.0272703, 0.0219598, 0.0081277, -0.0301825, -0.1412336, -0.4651434");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0134537, 0.0148988, 0.0194473, 0.0328786, 0.0714635, 0.1853096, 0.5086926", \
                        "0.0131386, 0.0146996, 0.0192600, 0.0326257, 0.0715856, 0.1843790, 0.5084640", \
                        "0.0129701, 0.0145227, 0.0190652, 0.0324084, 0.0711689, 0.1845752, 0.5082282", \
                        "0.0127699, 0.0143059, 0.0188497, 0.0321713, 0.0710562, 0.1835456, 0.5075568", \
                        "0.0127202, 0.0142288, 0.0187173, 0.0319431, 0.0705198, 0.1814288, 0.5059152", \
                        "0.0132625, 0.0147112, 0.0191064, 0.0321515, 0.0705565, 0.1823288, 0.5018598", \
                        "0.0154525, 0.0168228, 0.0210562, 0.0338398, 0.0718612, 0.1835852, 0.5072490");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1964650, 0.2017910, 0.2159520, 0.2456310, 0.3036560, 0.4324540, 0.7640150", \
                        "0.2002080, 0.2064120, 0.2206750, 0.2503880, 0.3093550, 0.4366180, 0.7644230", \
                        "0.2103910, 0.2165550, 0.2308000, 0.2606130, 0.3195960, 0.4461380, 0.7765440", \
                        "0.2317950, 0.2378260, 0.2521190, 0.2818620, 0.3411300, 0.4685600, 0.7924730", \
                        "0.2797720, 0.2857210, 0.2999560, 0.3296830, 0.3889830, 0.5169480, 0.8477090", \
                        "0.3675160, 0.3740870, 0.3897890, 0.4222140, 0.4850890, 0.6159500, 0.9444760", \
                        "0.5057540, 0.5135900, 0.5318980, 0.5694060, 0.6402530, 0.7795670, 1.1143400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1258630, 0.1319220, 0.1462720, 0.1785470, 0.2572580, 0.4758100, 1.1065500", \
                        "0.1300400, 0.1361030, 0.1504740, 0.1828750, 0.2611600, 0.4796270, 1.1100300", \
                        "0.1387640, 0.1448270, 0.1591970, 0.1916270, 0.2705680, 0.4886850, 1.1203800", \
                        "0.1585220, 0.1645800, 0.1789440, 0.2113350, 0.2903070, 0.5089080, 1.1442100", \
                        "0.2002110, 0.2065300, 0.2213660, 0.2542840, 0.3332400, 0.5513330, 1.1829300", \
                        "0.2670840, 0.2743180, 0.2909090, 0.3260350, 0.4065710, 0.6256560, 1.2622900", \
                        "0.3529960, 0.3618760, 0.3824860, 0.4235950, 0.5080040, 0.7267990, 1.3585600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0324800, 0.0362747, 0.0456250, 0.0669836, 0.1169060, 0.2515840, 0.6638050", \
                        "0.0324823, 0.0362755, 0.0456232, 0.0669288, 0.1168640, 0.2528040, 0.6648770", \
                        "0.0324779, 0.0362793, 0.0456219, 0.0669665, 0.1169270, 0.2518400, 0.6618480", \
                        "0.0324802, 0.0362720, 0.0456340, 0.0670243, 0.1170580, 0.2515900, 0.6617260", \
                        "0.0326743, 0.0364612, 0.0458269, 0.0672388, 0.1172790, 0.2517060, 0.6648120", \
                        "0.0394560, 0.0433771, 0.0530070, 0.0748360, 0.1239050, 0.2566680, 0.6668220", \
                        "0.0525909, 0.0567978, 0.0671532, 0.0904087, 0.1412660, 0.2707290, 0.6735940");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0288769, 0.0337927, 0.0465479, 0.0813771, 0.1861040, 0.5054860, 1.4444900", \
                        "0.0288686, 0.0337750, 0.0465433, 0.0813155, 0.1859070, 0.5055180, 1.4441600", \
                        "0.0288669, 0.0337745, 0.0465382, 0.0812957, 0.1859670, 0.5054840, 1.4440100", \
                        "0.0288694, 0.0337848, 0.0465280, 0.0812447, 0.1861260, 0.5054690, 1.4444300", \
                        "0.0307939, 0.0357344, 0.0484877, 0.0826694, 0.1865700, 0.5056510, 1.4431300", \
                        "0.0369842, 0.0422567, 0.0551380, 0.0884234, 0.1900520, 0.5062290, 1.4428900", \
                        "0.0491805, 0.0558101, 0.0704166, 0.1025510, 0.1971480, 0.5084910, 1.4445500");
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
                    values("0.0263864, 0.0244938, 0.0197794, 0.0066517, -0.0304827, -0.1417720, -0.4664984", \
                        "0.0261067, 0.0244290, 0.0197064, 0.0067078, -0.0308467, -0.1421919, -0.4666617", \
                        "0.0259515, 0.0242183, 0.0194986, 0.0064828, -0.0312293, -0.1422031, -0.4668367", \
                        "0.0257065, 0.0239567, 0.0192321, 0.0062009, -0.0315425, -0.1423442, -0.4671434", \
                        "0.0256626, 0.0238941, 0.0191444, 0.0060521, -0.0317557, -0.1425994, -0.4667270", \
                        "0.0271620, 0.0252477, 0.0202044, 0.0067672, -0.0312684, -0.1420884, -0.4659498", \
                        "0.0314042, 0.0292914, 0.0237439, 0.0095534, -0.0289853, -0.1400717, -0.4638094");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0110893, 0.0126618, 0.0172582, 0.0307933, 0.0691986, 0.1827014, 0.5059512", \
                        "0.0110485, 0.0126112, 0.0171991, 0.0306437, 0.0695863, 0.1820318, 0.5060250", \
                        "0.0109299, 0.0124909, 0.0170764, 0.0305188, 0.0693316, 0.1817996, 0.5059566", \
                        "0.0107103, 0.0122651, 0.0168433, 0.0302434, 0.0691370, 0.1812452, 0.5052672", \
                        "0.0106127, 0.0121450, 0.0166613, 0.0299300, 0.0685675, 0.1797458, 0.5034546", \
                        "0.0111303, 0.0126077, 0.0170114, 0.0300850, 0.0685114, 0.1805288, 0.4998834", \
                        "0.0133996, 0.0147772, 0.0190074, 0.0318079, 0.0698495, 0.1813964, 0.5036508");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1952270, 0.2013730, 0.2157160, 0.2454600, 0.3041140, 0.4312460, 0.7606490", \
                        "0.1984640, 0.2046100, 0.2189810, 0.2488180, 0.3078700, 0.4342120, 0.7618920", \
                        "0.2065990, 0.2127400, 0.2270990, 0.2569780, 0.3158980, 0.4409640, 0.7716640", \
                        "0.2282090, 0.2343470, 0.2486950, 0.2785600, 0.3374420, 0.4635850, 0.7882840", \
                        "0.2843710, 0.2904970, 0.3048160, 0.3346050, 0.3935650, 0.5206100, 0.8451060", \
                        "0.3963530, 0.4032970, 0.4192790, 0.4516970, 0.5138490, 0.6433230, 0.9709280", \
                        "0.5540990, 0.5626180, 0.5823520, 0.6220210, 0.6939340, 0.8314700, 1.1658300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1108910, 0.1172750, 0.1323820, 0.1660530, 0.2459220, 0.4637210, 1.0938300", \
                        "0.1158500, 0.1222350, 0.1373370, 0.1709890, 0.2501370, 0.4683290, 1.0984200", \
                        "0.1255330, 0.1319160, 0.1470330, 0.1807630, 0.2609780, 0.4786570, 1.1095500", \
                        "0.1456200, 0.1519760, 0.1670440, 0.2006970, 0.2806860, 0.4992390, 1.1342200", \
                        "0.1843460, 0.1909160, 0.2066600, 0.2414600, 0.3219970, 0.5402810, 1.1721200", \
                        "0.2435100, 0.2509300, 0.2681160, 0.3051890, 0.3884010, 0.6082450, 1.2416400", \
                        "0.3133840, 0.3226010, 0.3442820, 0.3879320, 0.4768070, 0.6976980, 1.3301900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0331831, 0.0369480, 0.0462614, 0.0674780, 0.1172360, 0.2516990, 0.6645210", \
                        "0.0331765, 0.0369537, 0.0462455, 0.0674265, 0.1171360, 0.2530240, 0.6652940", \
                        "0.0331802, 0.0369498, 0.0462545, 0.0675007, 0.1171820, 0.2525840, 0.6616130", \
                        "0.0331862, 0.0369567, 0.0462533, 0.0674644, 0.1171730, 0.2518480, 0.6623500", \
                        "0.0332408, 0.0370219, 0.0463757, 0.0676044, 0.1173740, 0.2515630, 0.6652090", \
                        "0.0430415, 0.0466830, 0.0556224, 0.0761364, 0.1244220, 0.2566470, 0.6659380", \
                        "0.0623294, 0.0664627, 0.0764793, 0.0982108, 0.1445560, 0.2699940, 0.6733430");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0296700, 0.0348608, 0.0480526, 0.0831486, 0.1868060, 0.5049810, 1.4438000", \
                        "0.0296659, 0.0348643, 0.0480656, 0.0831163, 0.1869680, 0.5047140, 1.4436200", \
                        "0.0296323, 0.0348332, 0.0480580, 0.0831262, 0.1869660, 0.5049490, 1.4420300", \
                        "0.0294467, 0.0346662, 0.0479540, 0.0830952, 0.1870070, 0.5049780, 1.4431900", \
                        "0.0309793, 0.0365373, 0.0504471, 0.0856888, 0.1881040, 0.5049230, 1.4431300", \
                        "0.0376977, 0.0431956, 0.0569913, 0.0920826, 0.1933110, 0.5074420, 1.4434100", \
                        "0.0511904, 0.0582542, 0.0740620, 0.1081850, 0.2036540, 0.5111590, 1.4459000");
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
                    values("0.0238138, 0.0219400, 0.0171905, 0.0043167, -0.0330796, -0.1445472, -0.4690939", \
                        "0.0235768, 0.0219312, 0.0172436, 0.0043108, -0.0335186, -0.1446570, -0.4691138", \
                        "0.0235343, 0.0218244, 0.0171412, 0.0041839, -0.0335416, -0.1446068, -0.4691486", \
                        "0.0233946, 0.0216682, 0.0169756, 0.0040064, -0.0337380, -0.1449259, -0.4691441", \
                        "0.0233537, 0.0216005, 0.0168773, 0.0038168, -0.0339740, -0.1449470, -0.4691855", \
                        "0.0240662, 0.0222390, 0.0173152, 0.0040228, -0.0339241, -0.1448829, -0.4685960", \
                        "0.0268425, 0.0248540, 0.0195368, 0.0057065, -0.0326058, -0.1436044, -0.4677566");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0148070, 0.0162479, 0.0207919, 0.0342142, 0.0728976, 0.1865066, 0.5099184", \
                        "0.0146131, 0.0161778, 0.0207304, 0.0340849, 0.0730409, 0.1858082, 0.5098068", \
                        "0.0145003, 0.0160520, 0.0206011, 0.0339431, 0.0727360, 0.1860548, 0.5096574", \
                        "0.0142739, 0.0158132, 0.0203563, 0.0336815, 0.0724910, 0.1851710, 0.5091534", \
                        "0.0142926, 0.0157885, 0.0202559, 0.0334207, 0.0719101, 0.1828706, 0.5081760", \
                        "0.0150810, 0.0165040, 0.0208413, 0.0337903, 0.0720673, 0.1835852, 0.5033916", \
                        "0.0178132, 0.0191266, 0.0232745, 0.0359276, 0.0737684, 0.1852160, 0.5114070");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1640630, 0.1691670, 0.1841720, 0.2161400, 0.2793340, 0.4141420, 0.7475550", \
                        "0.1680600, 0.1745510, 0.1896410, 0.2217870, 0.2854290, 0.4189270, 0.7528630", \
                        "0.1791090, 0.1854880, 0.2006140, 0.2327000, 0.2963380, 0.4284360, 0.7628860", \
                        "0.2017020, 0.2079680, 0.2229980, 0.2550500, 0.3186670, 0.4522530, 0.7793500", \
                        "0.2511120, 0.2572490, 0.2721890, 0.3039470, 0.3674060, 0.5007130, 0.8351810", \
                        "0.3348790, 0.3414050, 0.3570700, 0.3901610, 0.4571640, 0.5963480, 0.9319760", \
                        "0.4644430, 0.4722270, 0.4905710, 0.5284870, 0.6008250, 0.7471890, 1.0889500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1231380, 0.1291950, 0.1435370, 0.1757840, 0.2546610, 0.4731420, 1.1045600", \
                        "0.1277340, 0.1337930, 0.1481510, 0.1805040, 0.2590110, 0.4769010, 1.1073900", \
                        "0.1379990, 0.1440600, 0.1584240, 0.1908230, 0.2694850, 0.4869050, 1.1178000", \
                        "0.1618490, 0.1679080, 0.1822710, 0.2146620, 0.2934930, 0.5114940, 1.1416300", \
                        "0.2148280, 0.2211360, 0.2358650, 0.2684590, 0.3471310, 0.5650880, 1.1944600", \
                        "0.2903030, 0.2980110, 0.3154320, 0.3508760, 0.4310080, 0.6498070, 1.2806200", \
                        "0.3817220, 0.3911370, 0.4131760, 0.4565120, 0.5411040, 0.7592920, 1.3942800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0327439, 0.0370522, 0.0477176, 0.0714983, 0.1245570, 0.2609360, 0.6678330", \
                        "0.0327331, 0.0370484, 0.0477110, 0.0715174, 0.1244620, 0.2605380, 0.6677670", \
                        "0.0327166, 0.0370260, 0.0476929, 0.0714754, 0.1244540, 0.2609480, 0.6656650", \
                        "0.0326084, 0.0369101, 0.0475635, 0.0714326, 0.1240740, 0.2606740, 0.6662160", \
                        "0.0333454, 0.0374479, 0.0477884, 0.0714324, 0.1244520, 0.2609010, 0.6676660", \
                        "0.0388404, 0.0428729, 0.0529867, 0.0768939, 0.1322820, 0.2679030, 0.6709230", \
                        "0.0526425, 0.0570201, 0.0676848, 0.0915847, 0.1455070, 0.2833640, 0.6808180");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0288887, 0.0337777, 0.0465603, 0.0813395, 0.1862280, 0.5055940, 1.4448000", \
                        "0.0288627, 0.0337883, 0.0465250, 0.0813439, 0.1860230, 0.5055240, 1.4438500", \
                        "0.0288794, 0.0337881, 0.0465428, 0.0813370, 0.1860420, 0.5055180, 1.4437900", \
                        "0.0288708, 0.0337621, 0.0465229, 0.0813881, 0.1861950, 0.5053710, 1.4445700", \
                        "0.0313829, 0.0361650, 0.0485456, 0.0825143, 0.1863520, 0.5053490, 1.4442800", \
                        "0.0409945, 0.0462779, 0.0585587, 0.0900545, 0.1900020, 0.5066650, 1.4436100", \
                        "0.0553142, 0.0621027, 0.0772585, 0.1082150, 0.1990220, 0.5083510, 1.4460200");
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
                    values("0.0213815, 0.0195833, 0.0149025, 0.0019187, -0.0356282, -0.1466417, -0.4714385", \
                        "0.0212594, 0.0195460, 0.0148566, 0.0018871, -0.0358120, -0.1469340, -0.4714841", \
                        "0.0211505, 0.0194198, 0.0147308, 0.0017560, -0.0360188, -0.1469509, -0.4714279", \
                        "0.0210208, 0.0192852, 0.0145933, 0.0015973, -0.0361495, -0.1471561, -0.4714711", \
                        "0.0211095, 0.0193556, 0.0146205, 0.0015415, -0.0362728, -0.1471586, -0.4714105", \
                        "0.0227533, 0.0208431, 0.0157865, 0.0023365, -0.0357346, -0.1465985, -0.4705546", \
                        "0.0270128, 0.0249046, 0.0193383, 0.0051186, -0.0334505, -0.1445922, -0.4683713");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0136110, 0.0151745, 0.0197488, 0.0332159, 0.0717533, 0.1841954, 0.5082246", \
                        "0.0135996, 0.0151569, 0.0197375, 0.0331453, 0.0720437, 0.1842008, 0.5082534", \
                        "0.0135300, 0.0150864, 0.0196632, 0.0330735, 0.0718952, 0.1840550, 0.5082138", \
                        "0.0134177, 0.0149676, 0.0195255, 0.0328802, 0.0716576, 0.1838768, 0.5078232", \
                        "0.0136952, 0.0151947, 0.0196428, 0.0328017, 0.0713237, 0.1823774, 0.5068980", \
                        "0.0148353, 0.0162477, 0.0205441, 0.0334573, 0.0716878, 0.1832054, 0.5029524", \
                        "0.0181921, 0.0194483, 0.0234921, 0.0360563, 0.0738055, 0.1851836, 0.5093586");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1717710, 0.1778590, 0.1920900, 0.2216730, 0.2801720, 0.4073060, 0.7356540", \
                        "0.1756570, 0.1817440, 0.1959920, 0.2256790, 0.2841120, 0.4108400, 0.7400020", \
                        "0.1848760, 0.1909630, 0.2052070, 0.2349400, 0.2935470, 0.4189870, 0.7496550", \
                        "0.2079450, 0.2140290, 0.2282680, 0.2579740, 0.3167600, 0.4431940, 0.7688390", \
                        "0.2653910, 0.2714460, 0.2856260, 0.3152520, 0.3741190, 0.5007990, 0.8245050", \
                        "0.3723850, 0.3793780, 0.3954910, 0.4281160, 0.4904650, 0.6203500, 0.9480770", \
                        "0.5202490, 0.5288250, 0.5487020, 0.5888180, 0.6613900, 0.7994210, 1.1328300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1029130, 0.1095150, 0.1248720, 0.1586610, 0.2385600, 0.4567930, 1.0870100", \
                        "0.1074920, 0.1140990, 0.1294800, 0.1633180, 0.2428840, 0.4611280, 1.0912700", \
                        "0.1178720, 0.1244820, 0.1398730, 0.1737560, 0.2535550, 0.4706740, 1.1008700", \
                        "0.1421590, 0.1487570, 0.1641180, 0.1979270, 0.2778300, 0.4949960, 1.1218900", \
                        "0.1904240, 0.1976410, 0.2139370, 0.2486290, 0.3287780, 0.5466710, 1.1782700", \
                        "0.2543260, 0.2632990, 0.2833780, 0.3225120, 0.4052210, 0.6239110, 1.2564900", \
                        "0.3295430, 0.3403140, 0.3654510, 0.4149320, 0.5057570, 0.7247130, 1.3563400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0324799, 0.0362749, 0.0456104, 0.0669871, 0.1169890, 0.2530500, 0.6647480", \
                        "0.0324749, 0.0362762, 0.0456234, 0.0669103, 0.1170920, 0.2516820, 0.6637880", \
                        "0.0324802, 0.0362787, 0.0456247, 0.0668798, 0.1170410, 0.2526310, 0.6630680", \
                        "0.0324830, 0.0362832, 0.0456379, 0.0670435, 0.1170530, 0.2530810, 0.6635850", \
                        "0.0325651, 0.0363988, 0.0457836, 0.0671993, 0.1173280, 0.2530280, 0.6637580", \
                        "0.0436162, 0.0473195, 0.0562797, 0.0766825, 0.1246060, 0.2570350, 0.6667240", \
                        "0.0630104, 0.0672306, 0.0775483, 0.0997079, 0.1459500, 0.2725050, 0.6743570");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0308692, 0.0360472, 0.0489485, 0.0835097, 0.1871490, 0.5048840, 1.4434200", \
                        "0.0308751, 0.0360299, 0.0489555, 0.0834647, 0.1870370, 0.5043920, 1.4424200", \
                        "0.0308702, 0.0360584, 0.0489344, 0.0835397, 0.1870560, 0.5047330, 1.4439100", \
                        "0.0308872, 0.0360921, 0.0489998, 0.0836030, 0.1872240, 0.5049360, 1.4425600", \
                        "0.0360305, 0.0410664, 0.0533633, 0.0864180, 0.1879750, 0.5051320, 1.4428200", \
                        "0.0480371, 0.0541228, 0.0671213, 0.0972815, 0.1936320, 0.5061860, 1.4426000", \
                        "0.0661432, 0.0734927, 0.0903125, 0.1221080, 0.2075720, 0.5096550, 1.4438900");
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
                    values("0.0209027, 0.0190944, 0.0144018, 0.0013989, -0.0363786, -0.1472245, -0.4719314", \
                        "0.0207614, 0.0190470, 0.0143436, 0.0013681, -0.0364317, -0.1473858, -0.4719546", \
                        "0.0206433, 0.0189137, 0.0142086, 0.0012252, -0.0365393, -0.1475111, -0.4720142", \
                        "0.0205297, 0.0187927, 0.0140808, 0.0010603, -0.0367373, -0.1477408, -0.4721090", \
                        "0.0207202, 0.0189507, 0.0141685, 0.0010380, -0.0367966, -0.1477246, -0.4719357", \
                        "0.0226413, 0.0207075, 0.0155527, 0.0019650, -0.0361462, -0.1471117, -0.4710274", \
                        "0.0272846, 0.0251553, 0.0194853, 0.0049996, -0.0337204, -0.1449079, -0.4688006");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0150103, 0.0165344, 0.0210834, 0.0344915, 0.0730958, 0.1862042, 0.5096646", \
                        "0.0149781, 0.0165301, 0.0210857, 0.0344383, 0.0732967, 0.1861286, 0.5096664", \
                        "0.0149348, 0.0164828, 0.0210364, 0.0343938, 0.0731372, 0.1862078, 0.5096646", \
                        "0.0148247, 0.0163703, 0.0209201, 0.0342518, 0.0730510, 0.1853996, 0.5092830", \
                        "0.0150434, 0.0165454, 0.0210013, 0.0341636, 0.0726589, 0.1834862, 0.5085612", \
                        "0.0160175, 0.0174513, 0.0217823, 0.0347198, 0.0729721, 0.1844870, 0.5039028", \
                        "0.0189693, 0.0202820, 0.0244202, 0.0370655, 0.0748808, 0.1863608, 0.5110020");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1559660, 0.1621580, 0.1774200, 0.2097390, 0.2732290, 0.4069010, 0.7399990", \
                        "0.1594890, 0.1659140, 0.1812090, 0.2137040, 0.2772790, 0.4098460, 0.7440510", \
                        "0.1686250, 0.1750230, 0.1903260, 0.2228580, 0.2865910, 0.4186450, 0.7514260", \
                        "0.1918440, 0.1982340, 0.2135340, 0.2460290, 0.3098740, 0.4430180, 0.7713160", \
                        "0.2494720, 0.2557980, 0.2710350, 0.3035110, 0.3674700, 0.5006350, 0.8275550", \
                        "0.3492000, 0.3566740, 0.3744520, 0.4112120, 0.4802230, 0.6178580, 0.9515490", \
                        "0.4873300, 0.4964290, 0.5182980, 0.5638390, 0.6460150, 0.7953120, 1.1349200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.1116940, 0.1176820, 0.1319090, 0.1640930, 0.2426120, 0.4605000, 1.0909900", \
                        "0.1163340, 0.1223270, 0.1365800, 0.1688070, 0.2471090, 0.4649630, 1.0953800", \
                        "0.1268070, 0.1328050, 0.1470660, 0.1793490, 0.2578690, 0.4747440, 1.1054300", \
                        "0.1511410, 0.1571350, 0.1713910, 0.2036510, 0.2822480, 0.4998220, 1.1281700", \
                        "0.2027430, 0.2090610, 0.2237990, 0.2564650, 0.3350310, 0.5529280, 1.1841300", \
                        "0.2736370, 0.2814330, 0.2990440, 0.3346930, 0.4147810, 0.6332510, 1.2661200", \
                        "0.3576240, 0.3671570, 0.3895460, 0.4336290, 0.5187830, 0.7366660, 1.3700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0333373, 0.0376552, 0.0484724, 0.0723478, 0.1248810, 0.2611620, 0.6677640", \
                        "0.0332576, 0.0376657, 0.0485022, 0.0724496, 0.1246720, 0.2612720, 0.6674020", \
                        "0.0332802, 0.0376681, 0.0485147, 0.0724811, 0.1247600, 0.2607330, 0.6666060", \
                        "0.0333022, 0.0377032, 0.0485651, 0.0725078, 0.1252020, 0.2611860, 0.6668380", \
                        "0.0340532, 0.0383638, 0.0491759, 0.0730921, 0.1256240, 0.2614300, 0.6673730", \
                        "0.0469154, 0.0514044, 0.0623868, 0.0857691, 0.1356050, 0.2671760, 0.6702130", \
                        "0.0677037, 0.0729450, 0.0860110, 0.1126980, 0.1627810, 0.2871160, 0.6812510");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014560, 0.0042399, 0.0123467, 0.0359537, 0.1046980, 0.3048800");
                    values("0.0283582, 0.0332779, 0.0461125, 0.0809321, 0.1856310, 0.5050570, 1.4441300", \
                        "0.0283665, 0.0332838, 0.0460994, 0.0809691, 0.1855960, 0.5046760, 1.4440100", \
                        "0.0283714, 0.0332916, 0.0460872, 0.0809420, 0.1855820, 0.5049760, 1.4424200", \
                        "0.0283708, 0.0332902, 0.0461054, 0.0809983, 0.1857120, 0.5051290, 1.4436700", \
                        "0.0315880, 0.0363551, 0.0487150, 0.0826741, 0.1862880, 0.5052400, 1.4427200", \
                        "0.0415124, 0.0469005, 0.0592364, 0.0905504, 0.1899160, 0.5058090, 1.4423700", \
                        "0.0564270, 0.0633343, 0.0789092, 0.1100770, 0.1999140, 0.5086530, 1.4441300");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
