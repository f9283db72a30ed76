/* anvil_sc_hd anvil_sc_hd__ha_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 49ce12cde34c58d7 */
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
    cell ("anvil_sc_hd__ha_2") {
        area : 21.2704;
        leakage_power () {
            value : 0.3636848;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.2078778;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.2049430;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.2021389;
            when : "A&B";
        }
        cell_leakage_power : 0.2446611;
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
            capacitance : 0.0039135;
            direction : "input";
            fall_capacitance : 0.0039134;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039135;
        }
        pin ("B") {
            capacitance : 0.0031591;
            direction : "input";
            fall_capacitance : 0.0031898;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031285;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.3909400;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0244187, 0.0222097, 0.0160284, -0.0017382, -0.0552841, -0.2207165, -0.7170562", \
                        "0.0242783, 0.0221280, 0.0159629, -0.0017984, -0.0554821, -0.2209895, -0.7178079", \
                        "0.0241815, 0.0220259, 0.0158487, -0.0019104, -0.0554655, -0.2212439, -0.7183744", \
                        "0.0240937, 0.0219362, 0.0157562, -0.0020310, -0.0556498, -0.2178197, -0.7180439", \
                        "0.0243858, 0.0221835, 0.0159087, -0.0020289, -0.0557083, -0.2194334, -0.7164127", \
                        "0.0263333, 0.0239961, 0.0173628, -0.0011605, -0.0550345, -0.2174814, -0.7165034", \
                        "0.0306155, 0.0281385, 0.0211256, 0.0016152, -0.0530329, -0.2180235, -0.7091285");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0181854, 0.0199991, 0.0257718, 0.0439650, 0.0988026, 0.2636381, 0.7616739", \
                        "0.0181415, 0.0199329, 0.0256948, 0.0438138, 0.0987314, 0.2633894, 0.7613073", \
                        "0.0180356, 0.0198245, 0.0255893, 0.0437399, 0.0986203, 0.2629702, 0.7615822", \
                        "0.0179236, 0.0197022, 0.0254450, 0.0434966, 0.0979846, 0.2622614, 0.7608413", \
                        "0.0180835, 0.0198341, 0.0255135, 0.0434579, 0.0979300, 0.2611811, 0.7613990", \
                        "0.0189736, 0.0206512, 0.0261935, 0.0439383, 0.0983141, 0.2620966, 0.7544882", \
                        "0.0217249, 0.0232578, 0.0285561, 0.0459821, 0.0998858, 0.2641958, 0.7619157");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1145950, 0.1191620, 0.1300480, 0.1532030, 0.2010740, 0.3120170, 0.6147570", \
                        "0.1190870, 0.1236600, 0.1345890, 0.1578660, 0.2050520, 0.3153620, 0.6163890", \
                        "0.1302890, 0.1348570, 0.1457970, 0.1691150, 0.2163990, 0.3244500, 0.6269610", \
                        "0.1579380, 0.1625100, 0.1734350, 0.1967680, 0.2446070, 0.3541080, 0.6555650", \
                        "0.2218280, 0.2265840, 0.2378720, 0.2615730, 0.3096600, 0.4188680, 0.7185850", \
                        "0.3276020, 0.3333520, 0.3470420, 0.3754550, 0.4300240, 0.5453480, 0.8473330", \
                        "0.4937190, 0.5005950, 0.5172540, 0.5522890, 0.6187500, 0.7455900, 1.0535000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0836082, 0.0887282, 0.1013510, 0.1315320, 0.2123980, 0.4496020, 1.1636500", \
                        "0.0873340, 0.0924624, 0.1051310, 0.1356130, 0.2164440, 0.4543530, 1.1690800", \
                        "0.0950470, 0.1001760, 0.1128510, 0.1433270, 0.2241940, 0.4617180, 1.1761900", \
                        "0.1117410, 0.1168920, 0.1295720, 0.1599600, 0.2404340, 0.4767820, 1.1907200", \
                        "0.1381000, 0.1437700, 0.1574410, 0.1889140, 0.2701350, 0.5070600, 1.2122700", \
                        "0.1647650, 0.1714380, 0.1876280, 0.2222190, 0.3045230, 0.5422450, 1.2536100", \
                        "0.1693840, 0.1770140, 0.1965620, 0.2388640, 0.3264560, 0.5637680, 1.2806800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0226846, 0.0255447, 0.0327781, 0.0500353, 0.0933256, 0.2128330, 0.5995120", \
                        "0.0226908, 0.0255433, 0.0327698, 0.0500297, 0.0929460, 0.2157720, 0.6034510", \
                        "0.0226841, 0.0255553, 0.0327875, 0.0500169, 0.0926400, 0.2159350, 0.6022660", \
                        "0.0226975, 0.0255565, 0.0328195, 0.0500784, 0.0934738, 0.2149080, 0.6035170", \
                        "0.0254047, 0.0281266, 0.0349790, 0.0515807, 0.0939967, 0.2159090, 0.5971200", \
                        "0.0367063, 0.0396981, 0.0473036, 0.0647838, 0.1058810, 0.2227750, 0.6017780", \
                        "0.0538531, 0.0571785, 0.0659953, 0.0862055, 0.1302050, 0.2386990, 0.6037270");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0215034, 0.0259951, 0.0381265, 0.0733261, 0.1848880, 0.5336000, 1.5948500", \
                        "0.0214969, 0.0259778, 0.0381534, 0.0733313, 0.1848470, 0.5331590, 1.5970300", \
                        "0.0215157, 0.0259695, 0.0381283, 0.0732823, 0.1848280, 0.5326250, 1.5948900", \
                        "0.0219343, 0.0263509, 0.0384349, 0.0734483, 0.1849190, 0.5330120, 1.5966500", \
                        "0.0251290, 0.0297672, 0.0418968, 0.0760847, 0.1860260, 0.5331540, 1.5963900", \
                        "0.0320479, 0.0375834, 0.0505979, 0.0832553, 0.1890060, 0.5337470, 1.5979000", \
                        "0.0433086, 0.0495894, 0.0658968, 0.1003640, 0.1984130, 0.5361600, 1.5982000");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0229439, 0.0207841, 0.0146691, -0.0030672, -0.0567310, -0.2224500, -0.7189097", \
                        "0.0228223, 0.0206894, 0.0145737, -0.0031571, -0.0567106, -0.2201607, -0.7196380", \
                        "0.0227059, 0.0205685, 0.0144513, -0.0032594, -0.0568607, -0.2203460, -0.7195610", \
                        "0.0226442, 0.0205013, 0.0143674, -0.0033943, -0.0570148, -0.2209212, -0.7191095", \
                        "0.0231142, 0.0209115, 0.0146354, -0.0032870, -0.0569075, -0.2205653, -0.7184085", \
                        "0.0250560, 0.0227194, 0.0160906, -0.0024393, -0.0564093, -0.2191165, -0.7252306", \
                        "0.0292012, 0.0267177, 0.0197117, 0.0002409, -0.0544437, -0.2195913, -0.7125146");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0185745, 0.0203678, 0.0261262, 0.0443131, 0.0991126, 0.2639393, 0.7617168", \
                        "0.0185299, 0.0203209, 0.0260861, 0.0442090, 0.0991487, 0.2636722, 0.7621058", \
                        "0.0184600, 0.0202476, 0.0260128, 0.0441400, 0.0990961, 0.2634197, 0.7616164", \
                        "0.0184684, 0.0202400, 0.0259676, 0.0439887, 0.0984487, 0.2626075, 0.7616446", \
                        "0.0188938, 0.0206219, 0.0262496, 0.0441110, 0.0985325, 0.2616793, 0.7617831", \
                        "0.0201754, 0.0218162, 0.0272944, 0.0449228, 0.0991409, 0.2628151, 0.7555295", \
                        "0.0236555, 0.0251256, 0.0302917, 0.0475491, 0.1013386, 0.2653950, 0.7632407");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1023920, 0.1067510, 0.1172840, 0.1399080, 0.1871010, 0.2970590, 0.5977880", \
                        "0.1068480, 0.1112140, 0.1217710, 0.1445240, 0.1910830, 0.3014140, 0.6019820", \
                        "0.1179020, 0.1222670, 0.1328280, 0.1556070, 0.2022780, 0.3105400, 0.6127440", \
                        "0.1454430, 0.1498040, 0.1603460, 0.1831500, 0.2303690, 0.3394190, 0.6409290", \
                        "0.2068500, 0.2115140, 0.2226600, 0.2463460, 0.2941400, 0.4038380, 0.7012270", \
                        "0.3048500, 0.3104640, 0.3239310, 0.3523670, 0.4073330, 0.5230590, 0.8261430", \
                        "0.4595310, 0.4661910, 0.4824470, 0.5170560, 0.5841540, 0.7117990, 1.0221200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0780953, 0.0832173, 0.0958540, 0.1261420, 0.2068830, 0.4443350, 1.1591900", \
                        "0.0819219, 0.0870488, 0.0997047, 0.1300850, 0.2106000, 0.4479610, 1.1628500", \
                        "0.0910128, 0.0961417, 0.1088070, 0.1392390, 0.2198700, 0.4575480, 1.1705500", \
                        "0.1123440, 0.1174820, 0.1301280, 0.1604210, 0.2406160, 0.4748330, 1.1869900", \
                        "0.1432520, 0.1492220, 0.1633450, 0.1949840, 0.2760930, 0.5143800, 1.2181700", \
                        "0.1720370, 0.1790150, 0.1961780, 0.2320270, 0.3142630, 0.5518120, 1.2588300", \
                        "0.1800070, 0.1878510, 0.2081980, 0.2527900, 0.3416920, 0.5781020, 1.3000700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0210927, 0.0239465, 0.0312312, 0.0486400, 0.0915714, 0.2145090, 0.6023390", \
                        "0.0210941, 0.0239419, 0.0312611, 0.0486381, 0.0916153, 0.2153570, 0.6009630", \
                        "0.0211026, 0.0239519, 0.0312658, 0.0486178, 0.0922425, 0.2148160, 0.6028300", \
                        "0.0211068, 0.0239861, 0.0313334, 0.0487957, 0.0921534, 0.2133550, 0.5986830", \
                        "0.0249572, 0.0277120, 0.0347285, 0.0513754, 0.0931112, 0.2138850, 0.6021820", \
                        "0.0362294, 0.0392125, 0.0469792, 0.0650367, 0.1067580, 0.2219850, 0.5993730", \
                        "0.0531107, 0.0563280, 0.0651885, 0.0859509, 0.1309440, 0.2425390, 0.6033030");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0214976, 0.0259747, 0.0381425, 0.0732656, 0.1847180, 0.5335480, 1.5962900", \
                        "0.0214993, 0.0259836, 0.0381546, 0.0733058, 0.1848490, 0.5328890, 1.5969100", \
                        "0.0215153, 0.0259971, 0.0381516, 0.0732492, 0.1848840, 0.5333010, 1.5956200", \
                        "0.0221220, 0.0265205, 0.0385660, 0.0735409, 0.1849520, 0.5331910, 1.5964000", \
                        "0.0274681, 0.0321675, 0.0439054, 0.0771273, 0.1861210, 0.5327000, 1.5961500", \
                        "0.0357263, 0.0414136, 0.0548685, 0.0863304, 0.1898840, 0.5339500, 1.5976300", \
                        "0.0487340, 0.0550967, 0.0719395, 0.1068580, 0.2009370, 0.5364770, 1.5978200");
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
            max_capacitance : 0.4165750;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0319453, 0.0290903, 0.0216185, 0.0018242, -0.0543442, -0.2279984, -0.7624846", \
                        "0.0315171, 0.0289321, 0.0214886, 0.0016698, -0.0548124, -0.2281831, -0.7630161", \
                        "0.0313632, 0.0287046, 0.0212628, 0.0014409, -0.0551999, -0.2286372, -0.7635818", \
                        "0.0311719, 0.0284879, 0.0210374, 0.0012149, -0.0553420, -0.2289040, -0.7634685", \
                        "0.0311604, 0.0284592, 0.0210011, 0.0011230, -0.0555417, -0.2290315, -0.7623461", \
                        "0.0330299, 0.0302283, 0.0224909, 0.0020157, -0.0550328, -0.2287131, -0.7617596", \
                        "0.0381371, 0.0351986, 0.0270124, 0.0054347, -0.0525212, -0.2262709, -0.7600822");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0159064, 0.0178399, 0.0239319, 0.0429201, 0.0999269, 0.2749286, 0.8090226", \
                        "0.0157710, 0.0177378, 0.0238272, 0.0426602, 0.1005673, 0.2752855, 0.8098747", \
                        "0.0156797, 0.0176387, 0.0237241, 0.0425630, 0.1003756, 0.2748038, 0.8086794", \
                        "0.0156761, 0.0176133, 0.0236453, 0.0423337, 0.0992483, 0.2728733, 0.8079676", \
                        "0.0160745, 0.0179530, 0.0238721, 0.0423534, 0.0993659, 0.2718866, 0.8086774", \
                        "0.0175432, 0.0193124, 0.0250339, 0.0431837, 0.0999117, 0.2734817, 0.7955032", \
                        "0.0219367, 0.0234910, 0.0288822, 0.0465580, 0.1025834, 0.2764087, 0.8094516");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2073560, 0.2128160, 0.2265860, 0.2559200, 0.3147900, 0.4414940, 0.7806880", \
                        "0.2103260, 0.2160570, 0.2298870, 0.2591710, 0.3179290, 0.4444100, 0.7794560", \
                        "0.2185330, 0.2242380, 0.2380750, 0.2675460, 0.3262900, 0.4484530, 0.7834960", \
                        "0.2380010, 0.2436740, 0.2575070, 0.2869760, 0.3460510, 0.4737060, 0.8024900", \
                        "0.2846960, 0.2903360, 0.3041400, 0.3335770, 0.3926660, 0.5198780, 0.8550020", \
                        "0.3783070, 0.3843370, 0.3990960, 0.4303350, 0.4920850, 0.6207900, 0.9524180", \
                        "0.5477100, 0.5544380, 0.5709480, 0.6059220, 0.6739010, 0.8097090, 1.1446800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0785255, 0.0833411, 0.0954666, 0.1254980, 0.2087570, 0.4598350, 1.2254000", \
                        "0.0829302, 0.0877478, 0.0998774, 0.1299900, 0.2130690, 0.4634320, 1.2287400", \
                        "0.0916958, 0.0965170, 0.1086670, 0.1388680, 0.2223280, 0.4719960, 1.2394200", \
                        "0.1091160, 0.1139690, 0.1261220, 0.1562100, 0.2391180, 0.4892380, 1.2537600", \
                        "0.1352270, 0.1406070, 0.1537160, 0.1847320, 0.2682640, 0.5183340, 1.2744400", \
                        "0.1594020, 0.1658670, 0.1815280, 0.2153880, 0.2993780, 0.5502940, 1.3141100", \
                        "0.1564230, 0.1638890, 0.1830270, 0.2242450, 0.3121250, 0.5622800, 1.3266300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0360631, 0.0392484, 0.0474918, 0.0671897, 0.1137290, 0.2419870, 0.6488030", \
                        "0.0360650, 0.0392451, 0.0475015, 0.0671451, 0.1139540, 0.2415280, 0.6502000", \
                        "0.0360611, 0.0392474, 0.0474887, 0.0671926, 0.1140390, 0.2410930, 0.6455480", \
                        "0.0360645, 0.0392483, 0.0474886, 0.0671575, 0.1138120, 0.2414580, 0.6424430", \
                        "0.0360606, 0.0392491, 0.0475373, 0.0672434, 0.1142620, 0.2418950, 0.6479540", \
                        "0.0423427, 0.0454585, 0.0537629, 0.0734610, 0.1194040, 0.2444140, 0.6454360", \
                        "0.0542441, 0.0574312, 0.0661426, 0.0865485, 0.1333480, 0.2582110, 0.6543530");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0197098, 0.0240367, 0.0361704, 0.0726414, 0.1904340, 0.5611790, 1.7008200", \
                        "0.0197264, 0.0240640, 0.0362152, 0.0726604, 0.1904120, 0.5607750, 1.6986700", \
                        "0.0197633, 0.0240918, 0.0362138, 0.0726311, 0.1903610, 0.5612550, 1.7009800", \
                        "0.0201986, 0.0244687, 0.0364799, 0.0728182, 0.1905060, 0.5609630, 1.7001500", \
                        "0.0233812, 0.0278490, 0.0398240, 0.0752296, 0.1911560, 0.5613140, 1.6986400", \
                        "0.0302112, 0.0355213, 0.0482210, 0.0812814, 0.1934270, 0.5618080, 1.7003100", \
                        "0.0410314, 0.0472905, 0.0629677, 0.0969495, 0.1998680, 0.5628570, 1.7020400");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0162842, 0.0141977, 0.0080690, -0.0100558, -0.0660481, -0.2394384, -0.7736140", \
                        "0.0162403, 0.0141315, 0.0079920, -0.0102070, -0.0661193, -0.2396870, -0.7739806", \
                        "0.0161343, 0.0140231, 0.0078865, -0.0102809, -0.0662305, -0.2401063, -0.7737056", \
                        "0.0160224, 0.0139008, 0.0077422, -0.0105242, -0.0668662, -0.2408151, -0.7744466", \
                        "0.0161823, 0.0140327, 0.0078108, -0.0105629, -0.0669208, -0.2418954, -0.7738889", \
                        "0.0170723, 0.0148498, 0.0084907, -0.0100825, -0.0665366, -0.2409799, -0.7807997", \
                        "0.0198236, 0.0174564, 0.0108533, -0.0080387, -0.0649649, -0.2388807, -0.7733722");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0263199, 0.0280111, 0.0337311, 0.0522826, 0.1095666, 0.2823600, 0.8182317", \
                        "0.0261795, 0.0279295, 0.0336657, 0.0522224, 0.1093687, 0.2820870, 0.8174800", \
                        "0.0260827, 0.0278273, 0.0335514, 0.0521104, 0.1093853, 0.2818325, 0.8169135", \
                        "0.0259950, 0.0277376, 0.0334590, 0.0519898, 0.1092010, 0.2852567, 0.8172440", \
                        "0.0262871, 0.0279849, 0.0336115, 0.0519919, 0.1091425, 0.2836431, 0.8188752", \
                        "0.0282345, 0.0297976, 0.0350656, 0.0528603, 0.1098162, 0.2855950, 0.8187845", \
                        "0.0325167, 0.0339399, 0.0388283, 0.0556359, 0.1118179, 0.2850530, 0.8261594");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1689880, 0.1726560, 0.1814160, 0.2003430, 0.2442140, 0.3534770, 0.6730590", \
                        "0.1726890, 0.1763610, 0.1851660, 0.2043840, 0.2482260, 0.3603390, 0.6809540", \
                        "0.1802570, 0.1839300, 0.1927290, 0.2119720, 0.2557760, 0.3668540, 0.6849960", \
                        "0.1964370, 0.2001000, 0.2088880, 0.2280900, 0.2716300, 0.3823050, 0.7032310", \
                        "0.2264700, 0.2300390, 0.2386130, 0.2576180, 0.3011670, 0.4112630, 0.7215550", \
                        "0.2643450, 0.2676220, 0.2756370, 0.2940010, 0.3372450, 0.4495310, 0.7797430", \
                        "0.2904260, 0.2935590, 0.3007330, 0.3176830, 0.3604090, 0.4722740, 0.7995240");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2104310, 0.2150910, 0.2264030, 0.2535560, 0.3333960, 0.5830770, 1.3628600", \
                        "0.2149610, 0.2196390, 0.2310020, 0.2582830, 0.3374890, 0.5900280, 1.3577400", \
                        "0.2262370, 0.2309100, 0.2422820, 0.2696130, 0.3489350, 0.5993810, 1.3638700", \
                        "0.2538520, 0.2585330, 0.2699120, 0.2972820, 0.3769680, 0.6280040, 1.3912900", \
                        "0.3186670, 0.3233270, 0.3346720, 0.3619970, 0.4416100, 0.6892660, 1.4573100", \
                        "0.4402920, 0.4449640, 0.4559980, 0.4821410, 0.5603170, 0.8088510, 1.5829900", \
                        "0.6306150, 0.6355750, 0.6468510, 0.6716280, 0.7472570, 0.9945160, 1.7771500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0189261, 0.0216101, 0.0286626, 0.0450278, 0.0871132, 0.2185220, 0.6340040", \
                        "0.0189263, 0.0216181, 0.0286677, 0.0450460, 0.0869906, 0.2158840, 0.6375110", \
                        "0.0189193, 0.0216104, 0.0286618, 0.0450526, 0.0869956, 0.2176110, 0.6339730", \
                        "0.0189509, 0.0216396, 0.0286791, 0.0450874, 0.0873042, 0.2182760, 0.6352080", \
                        "0.0190691, 0.0217419, 0.0288190, 0.0452683, 0.0873997, 0.2182540, 0.6347630", \
                        "0.0197127, 0.0224228, 0.0294951, 0.0458206, 0.0877566, 0.2145820, 0.6343890", \
                        "0.0216686, 0.0244366, 0.0316040, 0.0476538, 0.0890902, 0.2190390, 0.6397760");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0222294, 0.0265167, 0.0383476, 0.0742378, 0.1906700, 0.5608750, 1.6987800", \
                        "0.0222275, 0.0265032, 0.0383512, 0.0742412, 0.1907930, 0.5612770, 1.7007700", \
                        "0.0222216, 0.0265076, 0.0383515, 0.0741094, 0.1908690, 0.5612570, 1.7001900", \
                        "0.0222516, 0.0265094, 0.0383820, 0.0741955, 0.1908220, 0.5605270, 1.7007700", \
                        "0.0223490, 0.0266325, 0.0384851, 0.0741930, 0.1907840, 0.5605500, 1.6984900", \
                        "0.0239261, 0.0282980, 0.0400097, 0.0751875, 0.1909830, 0.5608850, 1.6992900", \
                        "0.0273466, 0.0319786, 0.0438399, 0.0776860, 0.1918600, 0.5610230, 1.6990500");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0303223, 0.0275018, 0.0200358, 0.0002457, -0.0559691, -0.2299833, -0.7637573", \
                        "0.0299894, 0.0273834, 0.0199108, 0.0001106, -0.0565343, -0.2297801, -0.7649956", \
                        "0.0298633, 0.0271978, 0.0197447, -0.0000762, -0.0567347, -0.2303762, -0.7648924", \
                        "0.0297671, 0.0270816, 0.0196419, -0.0001958, -0.0567486, -0.2303296, -0.7642585", \
                        "0.0299571, 0.0272674, 0.0198126, -0.0000766, -0.0567630, -0.2303368, -0.7633131", \
                        "0.0329454, 0.0300949, 0.0222159, 0.0014939, -0.0557769, -0.2294987, -0.7619624", \
                        "0.0403753, 0.0373331, 0.0288106, 0.0063467, -0.0524763, -0.2266831, -0.7600001");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0164002, 0.0183456, 0.0244503, 0.0434844, 0.1005866, 0.2754571, 0.8095335", \
                        "0.0163414, 0.0183179, 0.0244255, 0.0432818, 0.1014181, 0.2760889, 0.8095627", \
                        "0.0162766, 0.0182426, 0.0243475, 0.0432413, 0.1010384, 0.2753401, 0.8097382", \
                        "0.0162504, 0.0181931, 0.0242473, 0.0429632, 0.0998745, 0.2729318, 0.8091903", \
                        "0.0166191, 0.0185002, 0.0244251, 0.0429343, 0.1000784, 0.2711924, 0.8091688", \
                        "0.0180651, 0.0198254, 0.0255489, 0.0437141, 0.1004478, 0.2748721, 0.7954291", \
                        "0.0225362, 0.0240495, 0.0294134, 0.0470861, 0.1031081, 0.2772101, 0.8236476");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1904940, 0.1961820, 0.2099730, 0.2392550, 0.2979870, 0.4242120, 0.7619590", \
                        "0.1935490, 0.1992450, 0.2130610, 0.2424610, 0.3008020, 0.4266860, 0.7596120", \
                        "0.2025640, 0.2082550, 0.2220700, 0.2514840, 0.3098180, 0.4326000, 0.7663620", \
                        "0.2268470, 0.2325430, 0.2463590, 0.2758110, 0.3345800, 0.4589510, 0.7909790", \
                        "0.2876610, 0.2933480, 0.3071430, 0.3365640, 0.3954720, 0.5215520, 0.8516260", \
                        "0.4136590, 0.4199010, 0.4350370, 0.4666590, 0.5283220, 0.6558560, 0.9899600", \
                        "0.6119080, 0.6191630, 0.6371330, 0.6751400, 0.7465820, 0.8830900, 1.2169400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0742548, 0.0790399, 0.0911103, 0.1210510, 0.2042800, 0.4552620, 1.2207000", \
                        "0.0787164, 0.0835089, 0.0956073, 0.1256960, 0.2087550, 0.4587460, 1.2236800", \
                        "0.0870680, 0.0918674, 0.1039890, 0.1342000, 0.2177310, 0.4676000, 1.2346800", \
                        "0.1030680, 0.1079400, 0.1201120, 0.1502350, 0.2333660, 0.4825660, 1.2454300", \
                        "0.1263290, 0.1317640, 0.1449790, 0.1761020, 0.2596110, 0.5101100, 1.2663300", \
                        "0.1452220, 0.1517800, 0.1677700, 0.2021400, 0.2863790, 0.5367370, 1.3054700", \
                        "0.1324780, 0.1400510, 0.1596680, 0.2021770, 0.2913880, 0.5412510, 1.3058300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0360596, 0.0392456, 0.0474764, 0.0670777, 0.1139750, 0.2416670, 0.6501410", \
                        "0.0360594, 0.0392435, 0.0474934, 0.0671367, 0.1140670, 0.2418650, 0.6488220", \
                        "0.0360589, 0.0392448, 0.0474828, 0.0671148, 0.1141360, 0.2422060, 0.6421120", \
                        "0.0360562, 0.0392441, 0.0475022, 0.0671628, 0.1141630, 0.2411560, 0.6419140", \
                        "0.0360136, 0.0392208, 0.0475021, 0.0672035, 0.1142240, 0.2418550, 0.6476010", \
                        "0.0459483, 0.0489540, 0.0568415, 0.0754743, 0.1201340, 0.2449350, 0.6485640", \
                        "0.0657875, 0.0688548, 0.0776893, 0.0978775, 0.1418150, 0.2608740, 0.6567960");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0194845, 0.0237941, 0.0359864, 0.0724227, 0.1902180, 0.5609720, 1.7006200", \
                        "0.0195145, 0.0238282, 0.0359929, 0.0724509, 0.1903160, 0.5607980, 1.6991400", \
                        "0.0195416, 0.0238722, 0.0360658, 0.0725692, 0.1903360, 0.5610500, 1.7007500", \
                        "0.0201442, 0.0244308, 0.0364360, 0.0726920, 0.1902550, 0.5611090, 1.6990900", \
                        "0.0235723, 0.0280947, 0.0399804, 0.0753080, 0.1912760, 0.5609890, 1.6989500", \
                        "0.0307131, 0.0361141, 0.0491489, 0.0821645, 0.1935280, 0.5610340, 1.7006200", \
                        "0.0422592, 0.0485618, 0.0650006, 0.0997590, 0.2016190, 0.5630150, 1.7023300");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0166733, 0.0145663, 0.0084234, -0.0097077, -0.0657381, -0.2391371, -0.7735711", \
                        "0.0166286, 0.0145194, 0.0083834, -0.0098118, -0.0657020, -0.2394043, -0.7731821", \
                        "0.0165587, 0.0144462, 0.0083101, -0.0098808, -0.0657547, -0.2396568, -0.7736715", \
                        "0.0165672, 0.0144386, 0.0082648, -0.0100321, -0.0664021, -0.2404690, -0.7736432", \
                        "0.0169926, 0.0148205, 0.0085469, -0.0099097, -0.0663182, -0.2413972, -0.7735048", \
                        "0.0182741, 0.0160148, 0.0095917, -0.0090980, -0.0657098, -0.2402613, -0.7797584", \
                        "0.0217543, 0.0193241, 0.0125889, -0.0064717, -0.0635122, -0.2376815, -0.7720472");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0248451, 0.0265855, 0.0323719, 0.0509536, 0.1081197, 0.2806265, 0.8163782", \
                        "0.0247236, 0.0264908, 0.0322765, 0.0508637, 0.1081402, 0.2829157, 0.8156499", \
                        "0.0246071, 0.0263699, 0.0321540, 0.0507614, 0.1079900, 0.2827305, 0.8157269", \
                        "0.0245454, 0.0263027, 0.0320702, 0.0506265, 0.1078360, 0.2821552, 0.8161783", \
                        "0.0250155, 0.0267130, 0.0323381, 0.0507338, 0.1079432, 0.2825111, 0.8168794", \
                        "0.0269573, 0.0285208, 0.0337933, 0.0515815, 0.1084414, 0.2839600, 0.8100573", \
                        "0.0311024, 0.0325191, 0.0374145, 0.0542617, 0.1104070, 0.2834851, 0.8227733");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1632210, 0.1668790, 0.1756310, 0.1946500, 0.2382240, 0.3482520, 0.6680700", \
                        "0.1670470, 0.1707100, 0.1794820, 0.1985730, 0.2419580, 0.3538340, 0.6757890", \
                        "0.1760160, 0.1796840, 0.1884530, 0.2076270, 0.2511400, 0.3609350, 0.6787400", \
                        "0.1968470, 0.2005040, 0.2092640, 0.2284150, 0.2717190, 0.3800330, 0.6992250", \
                        "0.2334020, 0.2367900, 0.2451050, 0.2638990, 0.3073810, 0.4179290, 0.7252610", \
                        "0.2765430, 0.2795730, 0.2868560, 0.3044310, 0.3473080, 0.4582330, 0.7841380", \
                        "0.3087340, 0.3117130, 0.3182890, 0.3339030, 0.3756190, 0.4864780, 0.8119460");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1998530, 0.2045090, 0.2158590, 0.2430790, 0.3229080, 0.5743500, 1.3424900", \
                        "0.2043440, 0.2090180, 0.2204100, 0.2477590, 0.3268480, 0.5801320, 1.3462600", \
                        "0.2155640, 0.2202300, 0.2316300, 0.2590480, 0.3380740, 0.5885010, 1.3521800", \
                        "0.2434440, 0.2481170, 0.2595350, 0.2870080, 0.3666990, 0.6149390, 1.3823100", \
                        "0.3078350, 0.3124630, 0.3237840, 0.3510880, 0.4305860, 0.6805590, 1.4413100", \
                        "0.4228090, 0.4274040, 0.4383340, 0.4642680, 0.5419990, 0.7917420, 1.5562100", \
                        "0.6011540, 0.6059770, 0.6170680, 0.6414730, 0.7164320, 0.9648530, 1.7465600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0188913, 0.0215785, 0.0286110, 0.0449383, 0.0874342, 0.2180430, 0.6343750", \
                        "0.0188921, 0.0215779, 0.0286133, 0.0449657, 0.0871273, 0.2154800, 0.6392260", \
                        "0.0188913, 0.0215841, 0.0286127, 0.0450504, 0.0871403, 0.2188160, 0.6322210", \
                        "0.0189265, 0.0216066, 0.0286647, 0.0450128, 0.0872350, 0.2185310, 0.6340540", \
                        "0.0191170, 0.0218102, 0.0288192, 0.0452064, 0.0875617, 0.2174540, 0.6341650", \
                        "0.0198894, 0.0225882, 0.0295734, 0.0458333, 0.0878113, 0.2152660, 0.6339730", \
                        "0.0222053, 0.0249663, 0.0323085, 0.0481845, 0.0891876, 0.2175810, 0.6393910");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0223443, 0.0265850, 0.0384353, 0.0741329, 0.1909500, 0.5612580, 1.7004200", \
                        "0.0223413, 0.0265856, 0.0384368, 0.0741557, 0.1908960, 0.5612150, 1.7001300", \
                        "0.0223230, 0.0265991, 0.0384077, 0.0742851, 0.1907450, 0.5610430, 1.7008200", \
                        "0.0223291, 0.0265908, 0.0383421, 0.0742478, 0.1908030, 0.5607230, 1.6993500", \
                        "0.0224597, 0.0267165, 0.0385229, 0.0743916, 0.1908740, 0.5611340, 1.7005700", \
                        "0.0237688, 0.0280902, 0.0398762, 0.0751057, 0.1911340, 0.5618440, 1.6982000", \
                        "0.0271121, 0.0318983, 0.0436104, 0.0776056, 0.1915670, 0.5610990, 1.7000000");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
