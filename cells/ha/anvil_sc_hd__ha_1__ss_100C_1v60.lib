/* anvil_sc_hd anvil_sc_hd__ha_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 138c61c44b2a5770 */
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
    cell ("anvil_sc_hd__ha_1") {
        area : 17.5168;
        leakage_power () {
            value : 5.6704160;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.2381600;
            when : "!A&B";
        }
        leakage_power () {
            value : 3.2084640;
            when : "A&!B";
        }
        leakage_power () {
            value : 3.2308960;
            when : "A&B";
        }
        cell_leakage_power : 3.8369840;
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
            capacitance : 0.0036223;
            direction : "input";
            fall_capacitance : 0.0036131;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036315;
        }
        pin ("B") {
            capacitance : 0.0030139;
            direction : "input";
            fall_capacitance : 0.0030366;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029911;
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
                    values("0.0119945, 0.0106957, 0.0070792, -0.0037912, -0.0366274, -0.1344643, -0.4243283", \
                        "0.0118880, 0.0106722, 0.0070490, -0.0038592, -0.0365174, -0.1346859, -0.4242107", \
                        "0.0118549, 0.0106330, 0.0070029, -0.0038664, -0.0366190, -0.1345691, -0.4243755", \
                        "0.0117802, 0.0105412, 0.0069046, -0.0039704, -0.0367025, -0.1338467, -0.4244123", \
                        "0.0117255, 0.0104603, 0.0067842, -0.0041319, -0.0367267, -0.1344059, -0.4246915", \
                        "0.0121414, 0.0108208, 0.0070410, -0.0039894, -0.0366985, -0.1339707, -0.4211411", \
                        "0.0137892, 0.0123456, 0.0083772, -0.0028652, -0.0357232, -0.1331923, -0.4223539");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0086765, 0.0100100, 0.0139062, 0.0253156, 0.0584633, 0.1563032, 0.4463400", \
                        "0.0086554, 0.0099616, 0.0138351, 0.0251730, 0.0583684, 0.1561456, 0.4463568", \
                        "0.0085834, 0.0098850, 0.0137508, 0.0250731, 0.0581820, 0.1559688, 0.4461264", \
                        "0.0084303, 0.0097296, 0.0135849, 0.0248966, 0.0581205, 0.1555488, 0.4457984", \
                        "0.0082814, 0.0095670, 0.0133917, 0.0246563, 0.0577987, 0.1555864, 0.4460080", \
                        "0.0084401, 0.0096946, 0.0134594, 0.0246556, 0.0577540, 0.1559176, 0.4423088", \
                        "0.0096210, 0.0108001, 0.0144581, 0.0255162, 0.0584634, 0.1563592, 0.4460560");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2030170, 0.2152200, 0.2430090, 0.3029120, 0.4440850, 0.8220910, 1.9320300", \
                        "0.2100430, 0.2223240, 0.2502620, 0.3097850, 0.4496910, 0.8296020, 1.9390600", \
                        "0.2311720, 0.2434330, 0.2714210, 0.3314180, 0.4708580, 0.8479200, 1.9551500", \
                        "0.2935800, 0.3058220, 0.3337390, 0.3938160, 0.5346370, 0.9100110, 2.0161800", \
                        "0.4603070, 0.4736470, 0.5034660, 0.5656380, 0.7078070, 1.0841500, 2.1776700", \
                        "0.7446630, 0.7628660, 0.8024350, 0.8792970, 1.0364800, 1.4213600, 2.5275600", \
                        "1.1543300, 1.1796900, 1.2349500, 1.3407500, 1.5323600, 1.9345000, 3.0522200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1737180, 0.1870520, 0.2180150, 0.2898050, 0.4770730, 1.0173500, 2.6130500", \
                        "0.1814270, 0.1947860, 0.2258390, 0.2971300, 0.4837920, 1.0243200, 2.6206500", \
                        "0.2014440, 0.2148180, 0.2459370, 0.3177170, 0.5034130, 1.0397900, 2.6358200", \
                        "0.2526500, 0.2659850, 0.2970290, 0.3686920, 0.5563630, 1.0945400, 2.6920200", \
                        "0.3729580, 0.3879240, 0.4216740, 0.4961500, 0.6847210, 1.2248000, 2.8137100", \
                        "0.5905910, 0.6105770, 0.6537020, 0.7390550, 0.9335250, 1.4745200, 3.0723100", \
                        "0.9262790, 0.9543280, 1.0169500, 1.1357700, 1.3553300, 1.8994500, 3.5021900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0382442, 0.0468592, 0.0682883, 0.1238390, 0.2842800, 0.7710750, 2.2473600", \
                        "0.0382653, 0.0468683, 0.0681987, 0.1238240, 0.2838350, 0.7690190, 2.2501600", \
                        "0.0382748, 0.0468593, 0.0683237, 0.1238050, 0.2839560, 0.7707770, 2.2473700", \
                        "0.0383253, 0.0469137, 0.0684579, 0.1240080, 0.2833450, 0.7705700, 2.2472200", \
                        "0.0446233, 0.0532450, 0.0742261, 0.1278690, 0.2856020, 0.7691660, 2.2513900", \
                        "0.0689055, 0.0792941, 0.1028270, 0.1570900, 0.3074870, 0.7776050, 2.2468900", \
                        "0.1117060, 0.1257450, 0.1566010, 0.2187200, 0.3616010, 0.8000810, 2.2509300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0443580, 0.0550745, 0.0838862, 0.1677080, 0.4275280, 1.2184300, 3.5767200", \
                        "0.0443391, 0.0550655, 0.0838758, 0.1677020, 0.4273040, 1.2175300, 3.5785700", \
                        "0.0443497, 0.0550599, 0.0838908, 0.1676480, 0.4273530, 1.2182100, 3.5784300", \
                        "0.0444230, 0.0551576, 0.0840206, 0.1677280, 0.4276080, 1.2183200, 3.5787700", \
                        "0.0519949, 0.0629206, 0.0913473, 0.1728060, 0.4291820, 1.2177100, 3.5763500", \
                        "0.0735670, 0.0867103, 0.1163350, 0.1922740, 0.4373790, 1.2199900, 3.5766000", \
                        "0.1134470, 0.1332850, 0.1752780, 0.2558520, 0.4723600, 1.2277800, 3.5792500");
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
                    values("0.0108139, 0.0095526, 0.0059311, -0.0049544, -0.0378045, -0.1353515, -0.4256747", \
                        "0.0107374, 0.0095198, 0.0058908, -0.0049716, -0.0377011, -0.1358915, -0.4253603", \
                        "0.0106868, 0.0094641, 0.0058401, -0.0050430, -0.0378069, -0.1357235, -0.4254459", \
                        "0.0106371, 0.0094055, 0.0057638, -0.0051324, -0.0378544, -0.1356507, -0.4256243", \
                        "0.0107194, 0.0094529, 0.0057672, -0.0051544, -0.0377999, -0.1355083, -0.4257139", \
                        "0.0112270, 0.0098985, 0.0061078, -0.0049295, -0.0376299, -0.1354451, -0.4221747", \
                        "0.0129112, 0.0114377, 0.0074583, -0.0038100, -0.0366912, -0.1347403, -0.4246931");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0088797, 0.0101795, 0.0140716, 0.0254647, 0.0586002, 0.1564024, 0.4465160", \
                        "0.0088366, 0.0101440, 0.0140130, 0.0253509, 0.0585378, 0.1565024, 0.4465072", \
                        "0.0087767, 0.0100783, 0.0139459, 0.0252699, 0.0584518, 0.1561432, 0.4463280", \
                        "0.0086656, 0.0099621, 0.0138143, 0.0251181, 0.0583220, 0.1559296, 0.4459704", \
                        "0.0086678, 0.0099422, 0.0137496, 0.0249891, 0.0580958, 0.1559272, 0.4464464", \
                        "0.0091118, 0.0103458, 0.0140838, 0.0252399, 0.0583022, 0.1564064, 0.4429168", \
                        "0.0108298, 0.0119854, 0.0155933, 0.0265892, 0.0594846, 0.1573072, 0.4472616");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1803420, 0.1923020, 0.2196200, 0.2785230, 0.4184930, 0.7951810, 1.9024500", \
                        "0.1876480, 0.1996740, 0.2271140, 0.2857710, 0.4243580, 0.8040340, 1.9128400", \
                        "0.2084680, 0.2204760, 0.2479360, 0.3069690, 0.4452650, 0.8211280, 1.9295200", \
                        "0.2703630, 0.2823250, 0.3096720, 0.3688200, 0.5086960, 0.8833730, 1.9898500", \
                        "0.4265950, 0.4402370, 0.4706120, 0.5335460, 0.6755720, 1.0533300, 2.1519900", \
                        "0.6785680, 0.6974260, 0.7385100, 0.8175520, 0.9767890, 1.3625400, 2.4734900", \
                        "1.0324500, 1.0586200, 1.1162300, 1.2261500, 1.4238700, 1.8289300, 2.9429400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1605470, 0.1738770, 0.2048210, 0.2764500, 0.4637240, 1.0046000, 2.5990600", \
                        "0.1671670, 0.1805230, 0.2115710, 0.2828540, 0.4696720, 1.0098000, 2.6058800", \
                        "0.1866660, 0.2000310, 0.2311170, 0.3027270, 0.4889520, 1.0274200, 2.6228000", \
                        "0.2440420, 0.2573520, 0.2883350, 0.3599080, 0.5469720, 1.0826500, 2.6710800", \
                        "0.3753140, 0.3911880, 0.4257870, 0.5006300, 0.6891710, 1.2297300, 2.8353500", \
                        "0.5834520, 0.6059840, 0.6539180, 0.7429920, 0.9373390, 1.4790800, 3.0897600", \
                        "0.8924470, 0.9232760, 0.9923860, 1.1211700, 1.3463900, 1.8888600, 3.4950400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0368657, 0.0453306, 0.0666650, 0.1219490, 0.2826160, 0.7693550, 2.2446500", \
                        "0.0368514, 0.0453673, 0.0666038, 0.1219270, 0.2829000, 0.7697600, 2.2497000", \
                        "0.0368763, 0.0453604, 0.0666373, 0.1220260, 0.2829330, 0.7699580, 2.2490300", \
                        "0.0369664, 0.0455399, 0.0668900, 0.1222390, 0.2826430, 0.7701070, 2.2490400", \
                        "0.0459921, 0.0546555, 0.0756175, 0.1287940, 0.2851140, 0.7701020, 2.2508200", \
                        "0.0723620, 0.0830015, 0.1069350, 0.1607940, 0.3096960, 0.7788180, 2.2497200", \
                        "0.1170380, 0.1317780, 0.1638890, 0.2286000, 0.3697760, 0.8024900, 2.2511300");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0443380, 0.0550667, 0.0838260, 0.1677400, 0.4274680, 1.2184200, 3.5770600", \
                        "0.0443670, 0.0550699, 0.0838656, 0.1677570, 0.4277020, 1.2182300, 3.5781600", \
                        "0.0443447, 0.0550861, 0.0838865, 0.1677500, 0.4277050, 1.2175800, 3.5782700", \
                        "0.0445056, 0.0552571, 0.0840486, 0.1678410, 0.4272240, 1.2182300, 3.5786500", \
                        "0.0575693, 0.0678803, 0.0944516, 0.1744400, 0.4295280, 1.2174400, 3.5750200", \
                        "0.0861070, 0.1003400, 0.1297060, 0.1996890, 0.4390370, 1.2212100, 3.5757000", \
                        "0.1310940, 0.1525570, 0.1974390, 0.2777090, 0.4796200, 1.2286300, 3.5811700");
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
                    values("0.0159483, 0.0144449, 0.0104657, -0.0010401, -0.0359368, -0.1415293, -0.4605792", \
                        "0.0156144, 0.0143636, 0.0105311, -0.0009331, -0.0358156, -0.1416885, -0.4608291", \
                        "0.0155005, 0.0141957, 0.0103337, -0.0011699, -0.0360038, -0.1418138, -0.4609122", \
                        "0.0152938, 0.0139655, 0.0100971, -0.0014051, -0.0362884, -0.1420728, -0.4612371", \
                        "0.0152027, 0.0138417, 0.0099500, -0.0015957, -0.0364803, -0.1421315, -0.4607715", \
                        "0.0156774, 0.0142449, 0.0102388, -0.0014432, -0.0364092, -0.1420035, -0.4608451", \
                        "0.0179506, 0.0164069, 0.0121570, 0.0001986, -0.0349995, -0.1407422, -0.4593696");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0074101, 0.0086525, 0.0126908, 0.0248175, 0.0602639, 0.1663523, 0.4851990", \
                        "0.0072281, 0.0085634, 0.0125671, 0.0245200, 0.0600733, 0.1662931, 0.4852678", \
                        "0.0071118, 0.0084367, 0.0124148, 0.0243093, 0.0596735, 0.1660291, 0.4848550", \
                        "0.0069146, 0.0082293, 0.0121929, 0.0240845, 0.0597288, 0.1652563, 0.4843910", \
                        "0.0067715, 0.0080462, 0.0119598, 0.0237581, 0.0591546, 0.1647763, 0.4843542", \
                        "0.0071125, 0.0083349, 0.0121577, 0.0238284, 0.0591532, 0.1657667, 0.4796934", \
                        "0.0091044, 0.0102625, 0.0139396, 0.0253796, 0.0604256, 0.1664931, 0.4859062");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3955520, 0.4104870, 0.4471610, 0.5242740, 0.6893650, 1.1073900, 2.3425900", \
                        "0.3991140, 0.4155590, 0.4526830, 0.5291220, 0.6931570, 1.1117300, 2.3410000", \
                        "0.4149960, 0.4313950, 0.4684400, 0.5455200, 0.7088860, 1.1258900, 2.3570000", \
                        "0.4592010, 0.4754640, 0.5124870, 0.5895540, 0.7548460, 1.1733900, 2.4062000", \
                        "0.5852420, 0.6011380, 0.6381230, 0.7150150, 0.8805600, 1.2992400, 2.5198800", \
                        "0.8413940, 0.8601290, 0.9032790, 0.9902470, 1.1675400, 1.5954900, 2.8247000", \
                        "1.2580600, 1.2824800, 1.3371800, 1.4440800, 1.6461100, 2.0893800, 3.3221000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1801780, 0.1929650, 0.2232550, 0.2957690, 0.4925250, 1.0764400, 2.8307200", \
                        "0.1886520, 0.2014850, 0.2319140, 0.3039940, 0.5001870, 1.0859400, 2.8416900", \
                        "0.2110600, 0.2239080, 0.2543870, 0.3268160, 0.5212620, 1.1016500, 2.8579200", \
                        "0.2641750, 0.2769930, 0.3074150, 0.3798940, 0.5771360, 1.1579600, 2.9200600", \
                        "0.3861870, 0.4003600, 0.4330370, 0.5079060, 0.7056190, 1.2923500, 3.0469800", \
                        "0.6089780, 0.6276330, 0.6686100, 0.7524120, 0.9539430, 1.5404200, 3.3021000", \
                        "0.9454900, 0.9720000, 1.0314500, 1.1452100, 1.3651900, 1.9518400, 3.7155800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0556873, 0.0664607, 0.0923777, 0.1540770, 0.3198600, 0.8381750, 2.4534900", \
                        "0.0556781, 0.0664498, 0.0923354, 0.1538690, 0.3205580, 0.8365390, 2.4583600", \
                        "0.0556801, 0.0664551, 0.0923458, 0.1540580, 0.3205410, 0.8381260, 2.4546300", \
                        "0.0556968, 0.0664842, 0.0923284, 0.1540800, 0.3206240, 0.8383170, 2.4590600", \
                        "0.0562273, 0.0670151, 0.0928608, 0.1544790, 0.3204950, 0.8385340, 2.4606700", \
                        "0.0719843, 0.0839898, 0.1117650, 0.1754030, 0.3389410, 0.8471630, 2.4598500", \
                        "0.1054250, 0.1192540, 0.1515060, 0.2192250, 0.3799820, 0.8715910, 2.4674900");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0417814, 0.0523682, 0.0815840, 0.1693290, 0.4483900, 1.3093200, 3.9045300", \
                        "0.0418265, 0.0523824, 0.0816635, 0.1693800, 0.4485570, 1.3087400, 3.9015200", \
                        "0.0418448, 0.0524505, 0.0816448, 0.1694340, 0.4485480, 1.3093400, 3.9017200", \
                        "0.0418396, 0.0524458, 0.0816372, 0.1693410, 0.4486860, 1.3094200, 3.9022000", \
                        "0.0480130, 0.0586916, 0.0877513, 0.1735300, 0.4497150, 1.3080800, 3.9031500", \
                        "0.0672818, 0.0796256, 0.1089980, 0.1891620, 0.4557030, 1.3115400, 3.9040700", \
                        "0.1044370, 0.1230520, 0.1631940, 0.2432250, 0.4805060, 1.3160600, 3.9086700");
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
                    values("0.0073965, 0.0061830, 0.0024635, -0.0089002, -0.0438531, -0.1496731, -0.4687243", \
                        "0.0073754, 0.0061346, 0.0023924, -0.0090428, -0.0439480, -0.1498307, -0.4687075", \
                        "0.0073034, 0.0060580, 0.0023080, -0.0091427, -0.0441344, -0.1500075, -0.4689379", \
                        "0.0071503, 0.0059026, 0.0021421, -0.0093192, -0.0441959, -0.1504275, -0.4692659", \
                        "0.0070014, 0.0057400, 0.0019489, -0.0095595, -0.0445177, -0.1503899, -0.4690563", \
                        "0.0071601, 0.0058676, 0.0020167, -0.0095602, -0.0445624, -0.1500587, -0.4727555", \
                        "0.0083410, 0.0069731, 0.0030153, -0.0086996, -0.0438530, -0.1496171, -0.4690083");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0132745, 0.0145227, 0.0185219, 0.0304246, 0.0656890, 0.1715120, 0.4907360", \
                        "0.0131680, 0.0144992, 0.0184918, 0.0303566, 0.0657990, 0.1712904, 0.4908536", \
                        "0.0131349, 0.0144600, 0.0184457, 0.0303494, 0.0656974, 0.1714072, 0.4906888", \
                        "0.0130602, 0.0143682, 0.0183474, 0.0302454, 0.0656139, 0.1721296, 0.4906520", \
                        "0.0130055, 0.0142873, 0.0182270, 0.0300839, 0.0655898, 0.1715704, 0.4903728", \
                        "0.0134214, 0.0146478, 0.0184838, 0.0302264, 0.0656179, 0.1720056, 0.4939232", \
                        "0.0150692, 0.0161726, 0.0198200, 0.0313506, 0.0665932, 0.1727840, 0.4927104");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3347270, 0.3453810, 0.3696490, 0.4251930, 0.5660270, 0.9733530, 2.1914500", \
                        "0.3425550, 0.3532400, 0.3776050, 0.4326410, 0.5730480, 0.9817500, 2.2048600", \
                        "0.3625670, 0.3732640, 0.3977030, 0.4532640, 0.5925960, 0.9982420, 2.2188400", \
                        "0.4122530, 0.4229340, 0.4473550, 0.5029560, 0.6441800, 1.0518400, 2.2779200", \
                        "0.5390220, 0.5495190, 0.5736620, 0.6290730, 0.7698210, 1.1762900, 2.3951200", \
                        "0.7920180, 0.8020570, 0.8250320, 0.8793130, 1.0192500, 1.4242900, 2.6502700", \
                        "1.2107500, 1.2204900, 1.2418500, 1.2940100, 1.4335200, 1.8373300, 3.0753700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3568530, 0.3689360, 0.3972490, 0.4657980, 0.6606710, 1.2501600, 3.0121400", \
                        "0.3641070, 0.3763790, 0.4048540, 0.4729540, 0.6665080, 1.2525600, 3.0124600", \
                        "0.3857620, 0.3980060, 0.4265350, 0.4951260, 0.6880900, 1.2744100, 3.0321000", \
                        "0.4480060, 0.4602420, 0.4888000, 0.5575010, 0.7517640, 1.3340100, 3.0890300", \
                        "0.6182210, 0.6303140, 0.6586380, 0.7272560, 0.9220650, 1.5040100, 3.2206600", \
                        "0.9399410, 0.9516700, 0.9784780, 1.0444500, 1.2368300, 1.8199800, 3.5979400", \
                        "1.4154100, 1.4277300, 1.4535500, 1.5154900, 1.7046300, 2.2872800, 4.0700400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0348705, 0.0432026, 0.0644537, 0.1200430, 0.2882560, 0.8231420, 2.4508500", \
                        "0.0348581, 0.0432334, 0.0644166, 0.1201070, 0.2884430, 0.8217380, 2.4517700", \
                        "0.0348860, 0.0432435, 0.0645384, 0.1201870, 0.2886340, 0.8233910, 2.4520100", \
                        "0.0349559, 0.0433118, 0.0645909, 0.1202740, 0.2886900, 0.8236050, 2.4506000", \
                        "0.0351523, 0.0435243, 0.0649987, 0.1204460, 0.2894050, 0.8224760, 2.4479100", \
                        "0.0371561, 0.0455803, 0.0668111, 0.1215700, 0.2885800, 0.8212100, 2.4510500", \
                        "0.0444197, 0.0529116, 0.0747240, 0.1281240, 0.2924700, 0.8236580, 2.4451700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0433440, 0.0539101, 0.0830308, 0.1699760, 0.4480140, 1.3076000, 3.9014600", \
                        "0.0433478, 0.0538804, 0.0830160, 0.1699600, 0.4483290, 1.3085500, 3.9031400", \
                        "0.0433399, 0.0538379, 0.0830622, 0.1699850, 0.4483270, 1.3080100, 3.9020300", \
                        "0.0433326, 0.0538847, 0.0830614, 0.1698300, 0.4481730, 1.3081200, 3.9019300", \
                        "0.0438700, 0.0543393, 0.0834104, 0.1700010, 0.4483660, 1.3086300, 3.9036800", \
                        "0.0480918, 0.0583101, 0.0864921, 0.1715830, 0.4472800, 1.3070400, 3.9025600", \
                        "0.0585771, 0.0699927, 0.0970633, 0.1772110, 0.4500600, 1.3065600, 3.9016600");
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
                    values("0.0147789, 0.0133043, 0.0094228, -0.0020083, -0.0371392, -0.1427357, -0.4620499", \
                        "0.0145175, 0.0132490, 0.0094175, -0.0021325, -0.0369470, -0.1425825, -0.4616481", \
                        "0.0144730, 0.0131652, 0.0092929, -0.0022067, -0.0371278, -0.1426705, -0.4619770", \
                        "0.0143848, 0.0130572, 0.0091911, -0.0023172, -0.0371850, -0.1429625, -0.4618500", \
                        "0.0144284, 0.0130743, 0.0091809, -0.0023820, -0.0372743, -0.1429246, -0.4615792", \
                        "0.0153411, 0.0138773, 0.0098234, -0.0019161, -0.0369246, -0.1425382, -0.4610621", \
                        "0.0182790, 0.0166724, 0.0123047, 0.0002218, -0.0350678, -0.1408195, -0.4593582");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0073988, 0.0086447, 0.0127010, 0.0248087, 0.0601727, 0.1663203, 0.4852374", \
                        "0.0072850, 0.0086297, 0.0126452, 0.0245711, 0.0600996, 0.1662675, 0.4852646", \
                        "0.0072406, 0.0085737, 0.0125665, 0.0244685, 0.0598860, 0.1661299, 0.4849926", \
                        "0.0071132, 0.0084327, 0.0124095, 0.0243117, 0.0599015, 0.1652883, 0.4843926", \
                        "0.0070407, 0.0083195, 0.0122425, 0.0240573, 0.0594948, 0.1656611, 0.4846310", \
                        "0.0074407, 0.0086566, 0.0124833, 0.0241669, 0.0595172, 0.1659027, 0.4800982", \
                        "0.0095107, 0.0106616, 0.0143332, 0.0257781, 0.0608380, 0.1668947, 0.4844614");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3490920, 0.3652620, 0.4020360, 0.4786760, 0.6430120, 1.0600800, 2.2888100", \
                        "0.3535370, 0.3697740, 0.4067330, 0.4828600, 0.6462670, 1.0637900, 2.2953300", \
                        "0.3697720, 0.3860150, 0.4230180, 0.4996560, 0.6623910, 1.0780700, 2.3054400", \
                        "0.4221380, 0.4383850, 0.4753950, 0.5520930, 0.7160350, 1.1295200, 2.3541300", \
                        "0.5797610, 0.5959600, 0.6328590, 0.7095120, 0.8738410, 1.2899600, 2.4970500", \
                        "0.9061440, 0.9259060, 0.9694310, 1.0553700, 1.2292800, 1.6530200, 2.8872200", \
                        "1.3853700, 1.4114500, 1.4692600, 1.5798100, 1.7801600, 2.2167700, 3.4462900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.1608390, 0.1735050, 0.2036380, 0.2759750, 0.4721150, 1.0565400, 2.8105900", \
                        "0.1702370, 0.1829570, 0.2132140, 0.2850180, 0.4806800, 1.0646100, 2.8188900", \
                        "0.1932560, 0.2060010, 0.2363330, 0.3084970, 0.5023550, 1.0830200, 2.8369200", \
                        "0.2448070, 0.2575410, 0.2878420, 0.3601780, 0.5568260, 1.1361900, 2.8960300", \
                        "0.3593140, 0.3735820, 0.4064650, 0.4812910, 0.6785820, 1.2629100, 3.0046000", \
                        "0.5624360, 0.5817220, 0.6241190, 0.7096750, 0.9114000, 1.4960900, 3.2434600", \
                        "0.8536290, 0.8811650, 0.9433550, 1.0633100, 1.2889200, 1.8750800, 3.6322600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0556856, 0.0664610, 0.0923790, 0.1540050, 0.3205480, 0.8373160, 2.4562100", \
                        "0.0556844, 0.0664522, 0.0923338, 0.1541340, 0.3201820, 0.8382300, 2.4586200", \
                        "0.0556816, 0.0664655, 0.0923201, 0.1539990, 0.3197810, 0.8374200, 2.4577600", \
                        "0.0556974, 0.0664842, 0.0923350, 0.1540080, 0.3195300, 0.8372240, 2.4602900", \
                        "0.0559372, 0.0667589, 0.0928037, 0.1546000, 0.3208940, 0.8382440, 2.4607400", \
                        "0.0779549, 0.0892177, 0.1151120, 0.1747170, 0.3363120, 0.8461670, 2.4602800", \
                        "0.1205090, 0.1345230, 0.1660400, 0.2296290, 0.3799160, 0.8651860, 2.4698300");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0409636, 0.0515836, 0.0809354, 0.1687550, 0.4480860, 1.3085100, 3.9034300", \
                        "0.0410248, 0.0516298, 0.0809490, 0.1686860, 0.4479600, 1.3079200, 3.9026100", \
                        "0.0411553, 0.0517312, 0.0809837, 0.1687790, 0.4480110, 1.3084200, 3.9022700", \
                        "0.0412682, 0.0519200, 0.0812299, 0.1689570, 0.4480180, 1.3085300, 3.9016400", \
                        "0.0481708, 0.0590071, 0.0878284, 0.1732570, 0.4490450, 1.3084300, 3.9019600", \
                        "0.0691710, 0.0821697, 0.1124160, 0.1915650, 0.4555440, 1.3096000, 3.9045200", \
                        "0.1084730, 0.1282790, 0.1712370, 0.2542390, 0.4862380, 1.3148800, 3.9030500");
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
                    values("0.0075997, 0.0063525, 0.0026288, -0.0087511, -0.0437162, -0.1495739, -0.4685483", \
                        "0.0075566, 0.0063170, 0.0025703, -0.0088649, -0.0437787, -0.1494739, -0.4685571", \
                        "0.0074967, 0.0062513, 0.0025032, -0.0089459, -0.0438646, -0.1498331, -0.4687363", \
                        "0.0073856, 0.0061351, 0.0023716, -0.0090977, -0.0439944, -0.1500467, -0.4690939", \
                        "0.0073878, 0.0061152, 0.0023068, -0.0092267, -0.0442206, -0.1500491, -0.4686179", \
                        "0.0078318, 0.0065188, 0.0026410, -0.0089759, -0.0440143, -0.1495699, -0.4721475", \
                        "0.0095498, 0.0081584, 0.0041505, -0.0076266, -0.0428318, -0.1486691, -0.4678027");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0120939, 0.0133796, 0.0173738, 0.0292614, 0.0645119, 0.1706248, 0.4893896", \
                        "0.0120174, 0.0133468, 0.0173335, 0.0292442, 0.0646153, 0.1700848, 0.4897040", \
                        "0.0119668, 0.0132911, 0.0172829, 0.0291728, 0.0645095, 0.1702528, 0.4896184", \
                        "0.0119171, 0.0132325, 0.0172066, 0.0290834, 0.0644620, 0.1703256, 0.4894400", \
                        "0.0119994, 0.0132799, 0.0172099, 0.0290614, 0.0645165, 0.1704680, 0.4893504", \
                        "0.0125070, 0.0137255, 0.0175506, 0.0292863, 0.0646865, 0.1705312, 0.4928896", \
                        "0.0141912, 0.0152647, 0.0189010, 0.0304058, 0.0656252, 0.1712360, 0.4903712");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3212520, 0.3318790, 0.3560960, 0.4114380, 0.5524850, 0.9617920, 2.1827600", \
                        "0.3279250, 0.3385770, 0.3628940, 0.4178630, 0.5581950, 0.9651650, 2.1846700", \
                        "0.3473960, 0.3580580, 0.3824140, 0.4377380, 0.5772830, 0.9854550, 2.2000100", \
                        "0.4039210, 0.4145800, 0.4389420, 0.4944130, 0.6352130, 1.0405100, 2.2554700", \
                        "0.5473450, 0.5575980, 0.5813830, 0.6364430, 0.7770110, 1.1833800, 2.4198200", \
                        "0.8024150, 0.8116830, 0.8330740, 0.8858550, 1.0254200, 1.4314500, 2.6647300", \
                        "1.2069600, 1.2163900, 1.2358300, 1.2852800, 1.4234600, 1.8276100, 3.0731800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.3388310, 0.3511580, 0.3798210, 0.4484110, 0.6434020, 1.2329200, 2.9909400", \
                        "0.3463530, 0.3588010, 0.3875840, 0.4559050, 0.6494340, 1.2385500, 2.9989900", \
                        "0.3677610, 0.3801640, 0.4089960, 0.4776550, 0.6706140, 1.2586700, 3.0145500", \
                        "0.4310860, 0.4435010, 0.4723730, 0.5411610, 0.7357400, 1.3196200, 3.0726300", \
                        "0.5985790, 0.6107690, 0.6392670, 0.7076460, 0.9021500, 1.4855500, 3.2076400", \
                        "0.8913290, 0.9030110, 0.9295710, 0.9946770, 1.1869300, 1.7732400, 3.5539100", \
                        "1.3147300, 1.3271000, 1.3527200, 1.4130800, 1.6011200, 2.1840500, 3.9156700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0347889, 0.0431409, 0.0643848, 0.1200770, 0.2889260, 0.8239790, 2.4465700", \
                        "0.0347923, 0.0431466, 0.0644036, 0.1200700, 0.2890840, 0.8235830, 2.4526700", \
                        "0.0347952, 0.0431568, 0.0642941, 0.1200730, 0.2890750, 0.8229730, 2.4527800", \
                        "0.0348664, 0.0431972, 0.0644482, 0.1199670, 0.2884700, 0.8238690, 2.4524900", \
                        "0.0353549, 0.0437948, 0.0650659, 0.1204350, 0.2894080, 0.8222120, 2.4502700", \
                        "0.0375113, 0.0457038, 0.0673186, 0.1219550, 0.2890110, 0.8229810, 2.4519800", \
                        "0.0467461, 0.0550473, 0.0771305, 0.1300100, 0.2941840, 0.8250060, 2.4470000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0441121, 0.0545239, 0.0835816, 0.1703450, 0.4489610, 1.3084500, 3.9025000", \
                        "0.0440863, 0.0545349, 0.0835743, 0.1703150, 0.4486060, 1.3092000, 3.9038800", \
                        "0.0440812, 0.0545555, 0.0836219, 0.1703230, 0.4486090, 1.3079900, 3.9033700", \
                        "0.0440609, 0.0544876, 0.0835875, 0.1704190, 0.4488130, 1.3085600, 3.9037100", \
                        "0.0445559, 0.0549284, 0.0839806, 0.1706870, 0.4486490, 1.3089900, 3.9043500", \
                        "0.0481070, 0.0582125, 0.0867652, 0.1721410, 0.4492630, 1.3107700, 3.9050000", \
                        "0.0595687, 0.0701794, 0.0976966, 0.1775840, 0.4507590, 1.3084100, 3.9026200");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
