/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 99429932c1613340 */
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
            value : 0.1813689;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.1899251;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.1871084;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0896173;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.1813691;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0692433;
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
        cell_leakage_power : 0.1224416;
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
            capacitance : 0.0041093;
            direction : "input";
            fall_capacitance : 0.0041143;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041043;
        }
        pin ("B") {
            capacitance : 0.0036292;
            direction : "input";
            fall_capacitance : 0.0036312;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036273;
        }
        pin ("C") {
            capacitance : 0.0017593;
            direction : "input";
            fall_capacitance : 0.0017651;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017534;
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
                    values("0.0336745, 0.0310500, 0.0243073, 0.0059259, -0.0489399, -0.2182465, -0.7350049", \
                        "0.0332627, 0.0308905, 0.0241554, 0.0057024, -0.0489983, -0.2185232, -0.7362677", \
                        "0.0330693, 0.0306495, 0.0239010, 0.0055287, -0.0494423, -0.2185758, -0.7351574", \
                        "0.0328481, 0.0304046, 0.0236473, 0.0052375, -0.0496833, -0.2189719, -0.7361211", \
                        "0.0332436, 0.0307294, 0.0238471, 0.0052278, -0.0498280, -0.2189101, -0.7352878", \
                        "0.0356780, 0.0330283, 0.0257681, 0.0064699, -0.0488986, -0.2175962, -0.7332904", \
                        "0.0422963, 0.0394766, 0.0316725, 0.0111958, -0.0449805, -0.2140614, -0.7319781");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0134674, 0.0153858, 0.0213782, 0.0400224, 0.0965889, 0.2665338, 0.7837924", \
                        "0.0132812, 0.0152278, 0.0212220, 0.0397166, 0.0963304, 0.2668809, 0.7843579", \
                        "0.0131207, 0.0150580, 0.0210473, 0.0395550, 0.0960390, 0.2659488, 0.7835116", \
                        "0.0130170, 0.0149347, 0.0208827, 0.0392342, 0.0951186, 0.2645448, 0.7834687", \
                        "0.0133708, 0.0152331, 0.0210692, 0.0392202, 0.0950631, 0.2628249, 0.7835194", \
                        "0.0151129, 0.0168685, 0.0225163, 0.0403424, 0.0958126, 0.2643147, 0.7721685", \
                        "0.0208330, 0.0223891, 0.0277148, 0.0450860, 0.0998536, 0.2690396, 0.7865439");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1461540, 0.1507040, 0.1622000, 0.1868370, 0.2376050, 0.3517440, 0.6694660", \
                        "0.1495200, 0.1543460, 0.1658930, 0.1906670, 0.2411290, 0.3560600, 0.6746370", \
                        "0.1576170, 0.1624180, 0.1739750, 0.1987650, 0.2491870, 0.3612210, 0.6819730", \
                        "0.1768770, 0.1816580, 0.1931900, 0.2179830, 0.2685680, 0.3846850, 0.7048600", \
                        "0.2211670, 0.2260820, 0.2379720, 0.2631310, 0.3139720, 0.4281310, 0.7461090", \
                        "0.3000640, 0.3054810, 0.3185490, 0.3461810, 0.4010400, 0.5195440, 0.8378410", \
                        "0.4368550, 0.4430760, 0.4581930, 0.4900750, 0.5519700, 0.6769580, 0.9945490");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0837212, 0.0885806, 0.1007290, 0.1304460, 0.2121680, 0.4565890, 1.1986600", \
                        "0.0875487, 0.0924105, 0.1045790, 0.1344990, 0.2162680, 0.4607060, 1.2023000", \
                        "0.0954004, 0.1002640, 0.1124420, 0.1423940, 0.2241900, 0.4674500, 1.2114000", \
                        "0.1122370, 0.1171190, 0.1292930, 0.1591610, 0.2404400, 0.4847860, 1.2251900", \
                        "0.1389200, 0.1442960, 0.1573640, 0.1881420, 0.2701660, 0.5147470, 1.2462500", \
                        "0.1664810, 0.1728780, 0.1883390, 0.2217410, 0.3042180, 0.5489410, 1.2822300", \
                        "0.1759560, 0.1833420, 0.2021970, 0.2425980, 0.3289810, 0.5726040, 1.3192600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0259309, 0.0288041, 0.0361730, 0.0540144, 0.0973867, 0.2216280, 0.6186140", \
                        "0.0259339, 0.0288100, 0.0361734, 0.0540721, 0.0973363, 0.2233370, 0.6177680", \
                        "0.0259364, 0.0288095, 0.0361961, 0.0539902, 0.0973564, 0.2232530, 0.6238660", \
                        "0.0259382, 0.0287992, 0.0361955, 0.0540511, 0.0973986, 0.2223810, 0.6247560", \
                        "0.0280300, 0.0308900, 0.0380926, 0.0554944, 0.0980010, 0.2217740, 0.6242400", \
                        "0.0342379, 0.0371591, 0.0447604, 0.0628887, 0.1060000, 0.2287770, 0.6247490", \
                        "0.0463223, 0.0493946, 0.0574338, 0.0765937, 0.1204010, 0.2391260, 0.6242350");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0202447, 0.0245639, 0.0366122, 0.0723915, 0.1871170, 0.5482010, 1.6527400", \
                        "0.0202353, 0.0245696, 0.0366315, 0.0724163, 0.1869700, 0.5475410, 1.6505800", \
                        "0.0202541, 0.0245884, 0.0366485, 0.0723762, 0.1869670, 0.5480920, 1.6527700", \
                        "0.0206160, 0.0248971, 0.0368570, 0.0725095, 0.1872900, 0.5482210, 1.6506500", \
                        "0.0236566, 0.0281169, 0.0399719, 0.0748277, 0.1879810, 0.5482880, 1.6510100", \
                        "0.0303475, 0.0355531, 0.0480503, 0.0808238, 0.1904130, 0.5491650, 1.6526700", \
                        "0.0408800, 0.0469265, 0.0624975, 0.0959526, 0.1974060, 0.5504950, 1.6539000");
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
                    values("0.0319180, 0.0293564, 0.0225863, 0.0043967, -0.0504764, -0.2199475, -0.7390166", \
                        "0.0316292, 0.0292550, 0.0226026, 0.0042996, -0.0507061, -0.2200461, -0.7364077", \
                        "0.0315019, 0.0290971, 0.0224178, 0.0041020, -0.0510099, -0.2199951, -0.7368232", \
                        "0.0313164, 0.0288962, 0.0222054, 0.0038524, -0.0510489, -0.2204841, -0.7379539", \
                        "0.0316996, 0.0292157, 0.0223661, 0.0037936, -0.0512374, -0.2203154, -0.7372714", \
                        "0.0340378, 0.0314190, 0.0241775, 0.0049045, -0.0504912, -0.2192548, -0.7350809", \
                        "0.0406628, 0.0378590, 0.0300462, 0.0095525, -0.0466157, -0.2157994, -0.7337107");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0150459, 0.0168714, 0.0228657, 0.0414559, 0.0980979, 0.2681309, 0.7855864", \
                        "0.0147049, 0.0166448, 0.0226212, 0.0410510, 0.0977145, 0.2682927, 0.7858692", \
                        "0.0144960, 0.0164277, 0.0224102, 0.0408716, 0.0974235, 0.2673002, 0.7850014", \
                        "0.0143730, 0.0162818, 0.0222193, 0.0405503, 0.0964760, 0.2660093, 0.7843287", \
                        "0.0147411, 0.0165935, 0.0224223, 0.0405635, 0.0964207, 0.2640476, 0.7848532", \
                        "0.0165586, 0.0183025, 0.0239497, 0.0417657, 0.0972580, 0.2657402, 0.7735764", \
                        "0.0223372, 0.0238996, 0.0292391, 0.0466179, 0.1013922, 0.2705001, 0.7881136");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1406270, 0.1448530, 0.1561740, 0.1803180, 0.2314060, 0.3459700, 0.6630890", \
                        "0.1442490, 0.1490140, 0.1604100, 0.1849540, 0.2352850, 0.3503070, 0.6681570", \
                        "0.1533260, 0.1580470, 0.1694540, 0.1940380, 0.2443730, 0.3562120, 0.6767410", \
                        "0.1734300, 0.1781090, 0.1895040, 0.2140500, 0.2646960, 0.3811930, 0.7000320", \
                        "0.2174650, 0.2222730, 0.2340250, 0.2590920, 0.3099980, 0.4244440, 0.7275990", \
                        "0.2938760, 0.2992110, 0.3121950, 0.3398270, 0.3949820, 0.5138440, 0.8325470", \
                        "0.4265590, 0.4327390, 0.4477700, 0.4797960, 0.5422990, 0.6684510, 0.9876590");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0838161, 0.0887165, 0.1009380, 0.1306420, 0.2126460, 0.4572600, 1.1995000", \
                        "0.0871845, 0.0920947, 0.1043370, 0.1343940, 0.2163950, 0.4610500, 1.2026500", \
                        "0.0946517, 0.0995618, 0.1118070, 0.1418420, 0.2237040, 0.4680450, 1.2110400", \
                        "0.1112570, 0.1161850, 0.1284260, 0.1583770, 0.2397870, 0.4832520, 1.2234200", \
                        "0.1381880, 0.1435590, 0.1565870, 0.1873240, 0.2694000, 0.5140210, 1.2451800", \
                        "0.1671000, 0.1734240, 0.1886250, 0.2215950, 0.3039370, 0.5488420, 1.2817300", \
                        "0.1792260, 0.1864930, 0.2049750, 0.2443360, 0.3298260, 0.5735360, 1.3205800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0250983, 0.0279821, 0.0354229, 0.0533939, 0.0974111, 0.2225610, 0.6158080", \
                        "0.0251015, 0.0279906, 0.0354409, 0.0533225, 0.0973160, 0.2231670, 0.6238030", \
                        "0.0251024, 0.0279902, 0.0354251, 0.0534184, 0.0972294, 0.2228490, 0.6243040", \
                        "0.0251009, 0.0279952, 0.0354393, 0.0534671, 0.0974300, 0.2226490, 0.6246940", \
                        "0.0273074, 0.0301595, 0.0375071, 0.0551209, 0.0979845, 0.2209690, 0.6255980", \
                        "0.0337319, 0.0367332, 0.0444563, 0.0628690, 0.1064400, 0.2280930, 0.6241300", \
                        "0.0460451, 0.0491038, 0.0574841, 0.0771109, 0.1217630, 0.2417410, 0.6239280");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0205905, 0.0249054, 0.0369301, 0.0726616, 0.1873680, 0.5484070, 1.6529100", \
                        "0.0205870, 0.0249155, 0.0369313, 0.0726951, 0.1872450, 0.5477700, 1.6510600", \
                        "0.0205747, 0.0249111, 0.0369320, 0.0726423, 0.1872010, 0.5482890, 1.6527100", \
                        "0.0209542, 0.0252279, 0.0371225, 0.0727755, 0.1875630, 0.5483990, 1.6507600", \
                        "0.0237301, 0.0281376, 0.0399828, 0.0748000, 0.1882330, 0.5484950, 1.6512100", \
                        "0.0301243, 0.0351785, 0.0474176, 0.0802063, 0.1903410, 0.5493500, 1.6528200", \
                        "0.0401136, 0.0462435, 0.0612106, 0.0938141, 0.1962950, 0.5506220, 1.6540600");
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
                    values("0.0321374, 0.0295624, 0.0228091, 0.0043150, -0.0508508, -0.2198917, -0.7389753", \
                        "0.0317433, 0.0293563, 0.0226292, 0.0042596, -0.0505649, -0.2196491, -0.7375972", \
                        "0.0314508, 0.0290054, 0.0222770, 0.0038875, -0.0510853, -0.2206103, -0.7375494", \
                        "0.0312281, 0.0287818, 0.0220330, 0.0035828, -0.0513149, -0.2205970, -0.7371491", \
                        "0.0319765, 0.0294617, 0.0225740, 0.0039047, -0.0512099, -0.2203443, -0.7361421", \
                        "0.0363045, 0.0335601, 0.0260305, 0.0062779, -0.0493216, -0.2181492, -0.7331633", \
                        "0.0455766, 0.0426515, 0.0345019, 0.0131422, -0.0436859, -0.2130063, -0.7305667");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0125084, 0.0144748, 0.0204912, 0.0392028, 0.0957797, 0.2660717, 0.7829988", \
                        "0.0124413, 0.0143900, 0.0204034, 0.0389433, 0.0957325, 0.2658201, 0.7829968", \
                        "0.0122599, 0.0142046, 0.0202270, 0.0388173, 0.0952606, 0.2650752, 0.7828642", \
                        "0.0120960, 0.0140218, 0.0199947, 0.0383986, 0.0942135, 0.2628815, 0.7823709", \
                        "0.0124408, 0.0143127, 0.0201548, 0.0383403, 0.0942946, 0.2623745, 0.7823728", \
                        "0.0143531, 0.0161132, 0.0217638, 0.0395975, 0.0951097, 0.2642601, 0.7702887", \
                        "0.0210618, 0.0225816, 0.0278788, 0.0452350, 0.1000356, 0.2694120, 0.7862007");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1399640, 0.1447680, 0.1563020, 0.1807290, 0.2317410, 0.3459780, 0.6630910", \
                        "0.1426180, 0.1474150, 0.1589670, 0.1837540, 0.2340320, 0.3487750, 0.6671380", \
                        "0.1502970, 0.1550880, 0.1666250, 0.1914090, 0.2413910, 0.3533530, 0.6725450", \
                        "0.1721270, 0.1769140, 0.1884450, 0.2131800, 0.2636360, 0.3774660, 0.6946920", \
                        "0.2276740, 0.2325740, 0.2442990, 0.2691930, 0.3197860, 0.4330840, 0.7487220", \
                        "0.3196340, 0.3254500, 0.3394170, 0.3683980, 0.4240610, 0.5427470, 0.8591350", \
                        "0.4618460, 0.4686320, 0.4852460, 0.5202560, 0.5860370, 0.7123290, 1.0331000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0752589, 0.0803753, 0.0930913, 0.1237110, 0.2058170, 0.4503480, 1.1919500", \
                        "0.0792239, 0.0843456, 0.0970942, 0.1279140, 0.2100930, 0.4539570, 1.1955700", \
                        "0.0870037, 0.0921248, 0.1048760, 0.1357250, 0.2179840, 0.4616710, 1.2050800", \
                        "0.1027280, 0.1080110, 0.1209210, 0.1517790, 0.2338080, 0.4765890, 1.2160200", \
                        "0.1258540, 0.1313600, 0.1450570, 0.1772050, 0.2603630, 0.5041440, 1.2391400", \
                        "0.1475790, 0.1541110, 0.1700020, 0.2047570, 0.2889140, 0.5344400, 1.2735000", \
                        "0.1462270, 0.1537710, 0.1732270, 0.2154910, 0.3054560, 0.5513720, 1.2967400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0259335, 0.0288113, 0.0361800, 0.0539751, 0.0976997, 0.2226340, 0.6156510", \
                        "0.0259353, 0.0288064, 0.0361850, 0.0540779, 0.0976712, 0.2232300, 0.6185430", \
                        "0.0259361, 0.0288088, 0.0361840, 0.0540308, 0.0977015, 0.2226540, 0.6244390", \
                        "0.0259317, 0.0288213, 0.0362030, 0.0540267, 0.0977705, 0.2230080, 0.6250000", \
                        "0.0281199, 0.0308255, 0.0378273, 0.0551857, 0.0984915, 0.2226660, 0.6240000", \
                        "0.0398314, 0.0427540, 0.0502053, 0.0672820, 0.1083430, 0.2291740, 0.6262630", \
                        "0.0562515, 0.0593490, 0.0678766, 0.0873385, 0.1289510, 0.2437740, 0.6266500");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0211862, 0.0256642, 0.0379172, 0.0735863, 0.1876200, 0.5476560, 1.6508400", \
                        "0.0211750, 0.0256448, 0.0378730, 0.0736035, 0.1875820, 0.5478010, 1.6521700", \
                        "0.0211328, 0.0256169, 0.0378803, 0.0735111, 0.1875730, 0.5480230, 1.6517800", \
                        "0.0217810, 0.0263579, 0.0385192, 0.0739232, 0.1876740, 0.5478300, 1.6525700", \
                        "0.0240571, 0.0288715, 0.0415732, 0.0770381, 0.1894520, 0.5479580, 1.6512200", \
                        "0.0310798, 0.0364193, 0.0495003, 0.0834911, 0.1924760, 0.5489070, 1.6529800", \
                        "0.0427645, 0.0491486, 0.0653650, 0.1005510, 0.2027310, 0.5523010, 1.6545300");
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
                    values("0.0289573, 0.0264488, 0.0197083, 0.0014996, -0.0538103, -0.2229862, -0.7411218", \
                        "0.0286722, 0.0263507, 0.0196905, 0.0013652, -0.0536155, -0.2230917, -0.7404163", \
                        "0.0285381, 0.0261544, 0.0195166, 0.0011770, -0.0538906, -0.2231090, -0.7405415", \
                        "0.0283388, 0.0259496, 0.0193030, 0.0009425, -0.0541209, -0.2235008, -0.7400891", \
                        "0.0287566, 0.0263041, 0.0194965, 0.0008937, -0.0542155, -0.2231500, -0.7395844", \
                        "0.0310342, 0.0284419, 0.0212388, 0.0020257, -0.0533495, -0.2223173, -0.7384308", \
                        "0.0377146, 0.0349136, 0.0271268, 0.0066445, -0.0494351, -0.2187108, -0.7360095");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0166988, 0.0185267, 0.0244930, 0.0430878, 0.0996075, 0.2701199, 0.7870626", \
                        "0.0164684, 0.0184134, 0.0243941, 0.0428462, 0.0994597, 0.2698254, 0.7871659", \
                        "0.0163072, 0.0182344, 0.0242104, 0.0426584, 0.0992994, 0.2690513, 0.7867116", \
                        "0.0162103, 0.0181166, 0.0240392, 0.0423456, 0.0983295, 0.2680412, 0.7866706", \
                        "0.0168085, 0.0186309, 0.0244017, 0.0424365, 0.0982033, 0.2656583, 0.7866297", \
                        "0.0190068, 0.0206953, 0.0262505, 0.0439253, 0.0991559, 0.2681582, 0.7768485", \
                        "0.0256928, 0.0271428, 0.0323232, 0.0495088, 0.1040025, 0.2735792, 0.7918908");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1170590, 0.1209330, 0.1324400, 0.1583650, 0.2125150, 0.3323140, 0.6519440", \
                        "0.1209140, 0.1256630, 0.1372650, 0.1630820, 0.2164900, 0.3353350, 0.6544580", \
                        "0.1307970, 0.1354600, 0.1470350, 0.1729090, 0.2265550, 0.3428090, 0.6644010", \
                        "0.1520320, 0.1566670, 0.1681850, 0.1939550, 0.2477700, 0.3683710, 0.6903310", \
                        "0.1959500, 0.2005820, 0.2121950, 0.2383110, 0.2928070, 0.4121040, 0.7328590", \
                        "0.2698320, 0.2750030, 0.2876440, 0.3150250, 0.3716650, 0.4964540, 0.8250620", \
                        "0.3949040, 0.4008830, 0.4155830, 0.4473970, 0.5105130, 0.6410330, 0.9690700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0821903, 0.0870935, 0.0993071, 0.1292210, 0.2109590, 0.4556660, 1.1979300", \
                        "0.0861683, 0.0910738, 0.1033070, 0.1332700, 0.2148500, 0.4597340, 1.2011000", \
                        "0.0951598, 0.1000680, 0.1123100, 0.1423110, 0.2239930, 0.4685240, 1.2101000", \
                        "0.1164640, 0.1213470, 0.1335250, 0.1633800, 0.2446880, 0.4869980, 1.2258800", \
                        "0.1495850, 0.1551490, 0.1683580, 0.1990010, 0.2807660, 0.5268260, 1.2618300", \
                        "0.1821280, 0.1887140, 0.2046730, 0.2382290, 0.3202160, 0.5644100, 1.2971200", \
                        "0.1997640, 0.2071990, 0.2263840, 0.2674720, 0.3530050, 0.5965880, 1.3460700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0242624, 0.0274339, 0.0358114, 0.0560280, 0.1024120, 0.2287490, 0.6186060", \
                        "0.0242637, 0.0274256, 0.0358200, 0.0560284, 0.1023310, 0.2276030, 0.6231070", \
                        "0.0242288, 0.0273997, 0.0357910, 0.0559344, 0.1022110, 0.2271080, 0.6267460", \
                        "0.0241121, 0.0272590, 0.0356342, 0.0558964, 0.1021420, 0.2285300, 0.6268360", \
                        "0.0259562, 0.0289738, 0.0371724, 0.0576681, 0.1035350, 0.2284920, 0.6269400", \
                        "0.0327863, 0.0356765, 0.0434561, 0.0626883, 0.1103490, 0.2358560, 0.6266090", \
                        "0.0453467, 0.0484656, 0.0568565, 0.0770582, 0.1235860, 0.2485440, 0.6291770");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0205807, 0.0249102, 0.0369369, 0.0727146, 0.1874680, 0.5483520, 1.6527500", \
                        "0.0205777, 0.0248932, 0.0369149, 0.0726979, 0.1872660, 0.5480460, 1.6518100", \
                        "0.0205829, 0.0249185, 0.0369408, 0.0726396, 0.1872200, 0.5482690, 1.6526200", \
                        "0.0207311, 0.0250204, 0.0370498, 0.0726624, 0.1873410, 0.5483730, 1.6529000", \
                        "0.0254289, 0.0297430, 0.0411228, 0.0752511, 0.1884660, 0.5484260, 1.6512000", \
                        "0.0330079, 0.0381958, 0.0505094, 0.0820252, 0.1904400, 0.5493850, 1.6518800", \
                        "0.0447511, 0.0506828, 0.0661536, 0.0986996, 0.1974460, 0.5496910, 1.6539900");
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
                    values("0.0261649, 0.0237028, 0.0169765, -0.0012977, -0.0557587, -0.2256288, -0.7438392", \
                        "0.0259769, 0.0235556, 0.0168864, -0.0014246, -0.0563901, -0.2255299, -0.7430993", \
                        "0.0257969, 0.0233807, 0.0167076, -0.0016423, -0.0566415, -0.2258823, -0.7430094", \
                        "0.0257453, 0.0233222, 0.0166314, -0.0017351, -0.0567555, -0.2261169, -0.7429028", \
                        "0.0267384, 0.0242332, 0.0173425, -0.0013172, -0.0564311, -0.2255884, -0.7412472", \
                        "0.0311224, 0.0283902, 0.0208527, 0.0010766, -0.0545448, -0.2234128, -0.7386621", \
                        "0.0403051, 0.0373754, 0.0292194, 0.0078283, -0.0490261, -0.2184011, -0.7360473");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0155057, 0.0174548, 0.0234501, 0.0420565, 0.0977186, 0.2684877, 0.7856079", \
                        "0.0154820, 0.0174203, 0.0234275, 0.0419354, 0.0985836, 0.2683317, 0.7850833", \
                        "0.0153891, 0.0173261, 0.0233296, 0.0418267, 0.0983771, 0.2684234, 0.7856293", \
                        "0.0155881, 0.0174811, 0.0233752, 0.0416351, 0.0974235, 0.2660327, 0.7852218", \
                        "0.0165944, 0.0183904, 0.0241008, 0.0420752, 0.0976940, 0.2652254, 0.7853973", \
                        "0.0195293, 0.0211620, 0.0266046, 0.0441426, 0.0992337, 0.2682167, 0.7750330", \
                        "0.0279037, 0.0292381, 0.0342032, 0.0511376, 0.1053472, 0.2742617, 0.7917426");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1223540, 0.1270660, 0.1384280, 0.1628590, 0.2128540, 0.3279950, 0.6452260", \
                        "0.1257800, 0.1304900, 0.1418700, 0.1663750, 0.2163070, 0.3298870, 0.6477970", \
                        "0.1345990, 0.1393070, 0.1506910, 0.1752170, 0.2251730, 0.3378070, 0.6547380", \
                        "0.1576640, 0.1623710, 0.1737420, 0.1982630, 0.2485300, 0.3621370, 0.6785030", \
                        "0.2128640, 0.2177370, 0.2294090, 0.2543110, 0.3048780, 0.4179490, 0.7348670", \
                        "0.3001640, 0.3059300, 0.3198420, 0.3489210, 0.4047860, 0.5234190, 0.8397580", \
                        "0.4346630, 0.4413670, 0.4578250, 0.4927860, 0.5591230, 0.6859900, 1.0064200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0700790, 0.0752510, 0.0880413, 0.1187570, 0.2009590, 0.4453880, 1.1865200", \
                        "0.0740483, 0.0792256, 0.0920345, 0.1228340, 0.2047490, 0.4488410, 1.1908600", \
                        "0.0832039, 0.0883845, 0.1012000, 0.1320380, 0.2140150, 0.4587000, 1.1983100", \
                        "0.1038980, 0.1091400, 0.1219740, 0.1526850, 0.2343410, 0.4752380, 1.2143700", \
                        "0.1318300, 0.1378970, 0.1522860, 0.1843240, 0.2666550, 0.5120990, 1.2405100", \
                        "0.1577470, 0.1647210, 0.1820920, 0.2184560, 0.3018710, 0.5457370, 1.2797400", \
                        "0.1650100, 0.1728120, 0.1933140, 0.2388740, 0.3297540, 0.5733880, 1.3215300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0250975, 0.0279784, 0.0354204, 0.0534497, 0.0975188, 0.2231350, 0.6171310", \
                        "0.0250968, 0.0279863, 0.0354117, 0.0533326, 0.0973540, 0.2226970, 0.6219760", \
                        "0.0251014, 0.0279956, 0.0354488, 0.0535089, 0.0972904, 0.2203240, 0.6245710", \
                        "0.0251040, 0.0279912, 0.0354455, 0.0534569, 0.0972124, 0.2227400, 0.6243200", \
                        "0.0280112, 0.0307423, 0.0378290, 0.0552603, 0.0983448, 0.2219520, 0.6248010", \
                        "0.0397736, 0.0427204, 0.0502973, 0.0676821, 0.1086980, 0.2303420, 0.6251940", \
                        "0.0561729, 0.0592673, 0.0678524, 0.0877828, 0.1295140, 0.2419720, 0.6260970");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0217189, 0.0261022, 0.0381607, 0.0735791, 0.1875200, 0.5474150, 1.6513900", \
                        "0.0217233, 0.0261004, 0.0381526, 0.0736395, 0.1876260, 0.5480550, 1.6525300", \
                        "0.0217260, 0.0261004, 0.0381576, 0.0737320, 0.1876470, 0.5478420, 1.6508500", \
                        "0.0228541, 0.0271231, 0.0388924, 0.0741386, 0.1877490, 0.5477890, 1.6525200", \
                        "0.0286844, 0.0332120, 0.0446515, 0.0778620, 0.1890970, 0.5481230, 1.6507600", \
                        "0.0373099, 0.0427554, 0.0560962, 0.0873767, 0.1925210, 0.5489270, 1.6526500", \
                        "0.0513178, 0.0573596, 0.0741248, 0.1096760, 0.2054200, 0.5516110, 1.6536800");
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
                    values("0.0255520, 0.0230969, 0.0163794, -0.0019591, -0.0564788, -0.2263171, -0.7436297", \
                        "0.0253278, 0.0229361, 0.0162765, -0.0020978, -0.0571364, -0.2262873, -0.7436988", \
                        "0.0251523, 0.0227559, 0.0160869, -0.0023361, -0.0572692, -0.2268405, -0.7439821", \
                        "0.0251382, 0.0227307, 0.0160386, -0.0024357, -0.0575313, -0.2267175, -0.7436572", \
                        "0.0264402, 0.0239253, 0.0169590, -0.0018745, -0.0571112, -0.2261097, -0.7416319", \
                        "0.0311633, 0.0284312, 0.0208344, 0.0007488, -0.0550805, -0.2240891, -0.7395515", \
                        "0.0408320, 0.0379101, 0.0297176, 0.0080024, -0.0492976, -0.2188720, -0.7360702");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0170457, 0.0189573, 0.0249306, 0.0434798, 0.0988024, 0.2697942, 0.7874779", \
                        "0.0170020, 0.0189378, 0.0249237, 0.0433766, 0.0999741, 0.2698293, 0.7866550", \
                        "0.0169321, 0.0188666, 0.0248541, 0.0433204, 0.0998720, 0.2693964, 0.7870743", \
                        "0.0170466, 0.0189516, 0.0248680, 0.0431455, 0.0989003, 0.2682011, 0.7865068", \
                        "0.0178686, 0.0196967, 0.0254584, 0.0434776, 0.0991975, 0.2665475, 0.7870704", \
                        "0.0203401, 0.0220338, 0.0275822, 0.0452426, 0.1004583, 0.2690474, 0.7765696", \
                        "0.0279006, 0.0293173, 0.0344680, 0.0516302, 0.1060798, 0.2752113, 0.7928872");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.1103090, 0.1148960, 0.1265570, 0.1525910, 0.2059860, 0.3257440, 0.6443460", \
                        "0.1134740, 0.1181920, 0.1298880, 0.1559890, 0.2096520, 0.3287420, 0.6471300", \
                        "0.1223030, 0.1270160, 0.1387080, 0.1648300, 0.2185280, 0.3363340, 0.6550820", \
                        "0.1456710, 0.1503770, 0.1620540, 0.1881780, 0.2422750, 0.3604930, 0.6790140", \
                        "0.1991500, 0.2040960, 0.2162800, 0.2431410, 0.2978330, 0.4170390, 0.7351510", \
                        "0.2809040, 0.2867060, 0.3011190, 0.3326390, 0.3941070, 0.5192150, 0.8429000", \
                        "0.4099140, 0.4165880, 0.4334940, 0.4710160, 0.5443970, 0.6810360, 1.0082100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0750556, 0.0799102, 0.0920503, 0.1218470, 0.2034250, 0.4482810, 1.1901700", \
                        "0.0790658, 0.0839260, 0.0960843, 0.1259590, 0.2073010, 0.4512590, 1.1928900", \
                        "0.0882474, 0.0931110, 0.1052800, 0.1351940, 0.2167260, 0.4614830, 1.2022300", \
                        "0.1095950, 0.1144620, 0.1265910, 0.1563530, 0.2373850, 0.4787530, 1.2177200", \
                        "0.1404740, 0.1460720, 0.1593400, 0.1899490, 0.2716910, 0.5174900, 1.2453300", \
                        "0.1697620, 0.1763910, 0.1925140, 0.2263040, 0.3081880, 0.5523160, 1.2824300", \
                        "0.1808270, 0.1883530, 0.2078790, 0.2500560, 0.3370280, 0.5807950, 1.3301600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0246323, 0.0277847, 0.0362852, 0.0565648, 0.1031350, 0.2289820, 0.6194420", \
                        "0.0245746, 0.0277800, 0.0362902, 0.0566050, 0.1029760, 0.2273390, 0.6243520", \
                        "0.0245837, 0.0277984, 0.0363128, 0.0565903, 0.1028810, 0.2266880, 0.6267990", \
                        "0.0245872, 0.0278049, 0.0363538, 0.0567507, 0.1029320, 0.2285360, 0.6266300", \
                        "0.0287254, 0.0317690, 0.0399074, 0.0595638, 0.1047080, 0.2284280, 0.6269990", \
                        "0.0407610, 0.0440425, 0.0529962, 0.0737144, 0.1175050, 0.2382840, 0.6279550", \
                        "0.0574743, 0.0609581, 0.0710815, 0.0951688, 0.1427930, 0.2555230, 0.6311770");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015264, 0.0046596, 0.0142245, 0.0434236, 0.1325610, 0.4046730");
                    values("0.0202422, 0.0245715, 0.0366114, 0.0724220, 0.1872220, 0.5476170, 1.6512500", \
                        "0.0202370, 0.0245714, 0.0366327, 0.0724039, 0.1872560, 0.5480140, 1.6521100", \
                        "0.0202304, 0.0245917, 0.0366090, 0.0723801, 0.1872390, 0.5482360, 1.6522700", \
                        "0.0207531, 0.0250209, 0.0369544, 0.0725063, 0.1873390, 0.5481280, 1.6505500", \
                        "0.0256308, 0.0299904, 0.0413017, 0.0753362, 0.1880060, 0.5482690, 1.6506000", \
                        "0.0333637, 0.0386700, 0.0511532, 0.0822610, 0.1905960, 0.5492340, 1.6525700", \
                        "0.0461792, 0.0522613, 0.0680424, 0.1013230, 0.1998740, 0.5509530, 1.6536700");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
