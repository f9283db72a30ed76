/* anvil_sc_hd anvil_sc_hd__hah_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 716a714b12c41342 */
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
        area : 47.5456;
        leakage_power () {
            value : 5.0136160;
            when : "!A&!B";
        }
        leakage_power () {
            value : 5.9275840;
            when : "!A&B";
        }
        leakage_power () {
            value : 5.3684000;
            when : "A&!B";
        }
        leakage_power () {
            value : 5.9286560;
            when : "A&B";
        }
        cell_leakage_power : 5.5595640;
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
            capacitance : 0.0031238;
            direction : "input";
            fall_capacitance : 0.0031266;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031210;
        }
        pin ("B") {
            capacitance : 0.0038717;
            direction : "input";
            fall_capacitance : 0.0038864;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038569;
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
                    values("0.0473397, 0.0459854, 0.0422398, 0.0311697, -0.0015476, -0.0993155, -0.3894395", \
                        "0.0472178, 0.0460091, 0.0423050, 0.0312520, -0.0014492, -0.0990491, -0.3894987", \
                        "0.0472778, 0.0460118, 0.0422882, 0.0312552, -0.0015388, -0.0991835, -0.3893267", \
                        "0.0472245, 0.0459418, 0.0422116, 0.0311851, -0.0015908, -0.0997323, -0.3893323", \
                        "0.0473807, 0.0460742, 0.0423071, 0.0312552, -0.0015092, -0.0986219, -0.3890395", \
                        "0.0494449, 0.0480587, 0.0441580, 0.0329543, 0.0000708, -0.0977387, -0.3878827", \
                        "0.0560739, 0.0545538, 0.0503944, 0.0387856, 0.0055564, -0.0924067, -0.3847411");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0433814, 0.0445865, 0.0483619, 0.0596732, 0.0927792, 0.1909120, 0.4801736", \
                        "0.0432736, 0.0445528, 0.0483114, 0.0595256, 0.0927392, 0.1908920, 0.4804056", \
                        "0.0432329, 0.0444727, 0.0482162, 0.0594023, 0.0924744, 0.1907920, 0.4804376", \
                        "0.0431565, 0.0443895, 0.0481321, 0.0593055, 0.0924240, 0.1902424, 0.4801464", \
                        "0.0433292, 0.0445538, 0.0482799, 0.0594254, 0.0924848, 0.1897832, 0.4801304", \
                        "0.0446115, 0.0458022, 0.0494650, 0.0605224, 0.0934928, 0.1914176, 0.4793040", \
                        "0.0489133, 0.0500154, 0.0535491, 0.0644208, 0.0972368, 0.1951960, 0.4836816");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2089220, 0.2234830, 0.2578190, 0.3353880, 0.5232600, 0.9674780, 2.1959100", \
                        "0.2157170, 0.2309260, 0.2655450, 0.3426730, 0.5298320, 0.9751080, 2.2011000", \
                        "0.2371440, 0.2521140, 0.2867360, 0.3642160, 0.5510120, 0.9941580, 2.2200700", \
                        "0.2993190, 0.3141780, 0.3486500, 0.4260810, 0.6138240, 1.0565000, 2.2782600", \
                        "0.4734760, 0.4893730, 0.5253530, 0.6035520, 0.7912680, 1.2328300, 2.4359100", \
                        "0.7956500, 0.8181240, 0.8677050, 0.9681850, 1.1789800, 1.6300300, 2.8542400", \
                        "1.3252200, 1.3583200, 1.4318600, 1.5778800, 1.8527500, 2.3425500, 3.5614800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2718150, 0.2926000, 0.3395910, 0.4430990, 0.7041290, 1.3951900, 3.2585200", \
                        "0.2793330, 0.3001480, 0.3472120, 0.4502470, 0.7108690, 1.4011900, 3.2636000", \
                        "0.2991930, 0.3200210, 0.3671560, 0.4706970, 0.7303910, 1.4177900, 3.2806600", \
                        "0.3512950, 0.3721190, 0.4192290, 0.5227100, 0.7841380, 1.4759700, 3.3435300", \
                        "0.4988010, 0.5201730, 0.5679520, 0.6715940, 0.9328280, 1.6240800, 3.4706900", \
                        "0.8303630, 0.8560560, 0.9128070, 1.0287300, 1.2987200, 1.9925200, 3.8491800", \
                        "1.5267600, 1.5602400, 1.6357300, 1.7827700, 2.0809400, 2.7963600, 4.6556500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0423096, 0.0534883, 0.0820885, 0.1585060, 0.3653330, 0.8756950, 2.4951800", \
                        "0.0422647, 0.0535160, 0.0821279, 0.1585120, 0.3655300, 0.8743840, 2.4932600", \
                        "0.0423044, 0.0535309, 0.0820715, 0.1585930, 0.3654890, 0.8751210, 2.4978500", \
                        "0.0421516, 0.0533537, 0.0819922, 0.1584380, 0.3649110, 0.8745050, 2.4950000", \
                        "0.0480788, 0.0591213, 0.0864918, 0.1601360, 0.3639510, 0.8735440, 2.4912500", \
                        "0.0780238, 0.0921325, 0.1248150, 0.2017780, 0.3946760, 0.8810070, 2.4976300", \
                        "0.1395370, 0.1599140, 0.2054150, 0.3012250, 0.4961260, 0.9229680, 2.4944400");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0651365, 0.0813228, 0.1213960, 0.2321040, 0.5734370, 1.4797800, 4.1639300", \
                        "0.0651383, 0.0813145, 0.1213980, 0.2321340, 0.5736150, 1.4799300, 4.1633700", \
                        "0.0651282, 0.0813341, 0.1214220, 0.2321940, 0.5736210, 1.4789700, 4.1632200", \
                        "0.0651415, 0.0812861, 0.1213670, 0.2322960, 0.5734690, 1.4797000, 4.1633300", \
                        "0.0681992, 0.0843721, 0.1237390, 0.2332010, 0.5737980, 1.4789300, 4.1627100", \
                        "0.0863346, 0.1054520, 0.1481360, 0.2557950, 0.5859370, 1.4818700, 4.1634100", \
                        "0.1254770, 0.1509710, 0.2057240, 0.3167450, 0.6340020, 1.5086700, 4.1665900");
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
                    values("0.0476921, 0.0463160, 0.0426298, 0.0314866, -0.0013092, -0.0988123, -0.3888299", \
                        "0.0476053, 0.0464059, 0.0426798, 0.0316912, -0.0012196, -0.0981075, -0.3893459", \
                        "0.0476534, 0.0463734, 0.0426517, 0.0316257, -0.0012116, -0.0986475, -0.3888891", \
                        "0.0476332, 0.0463477, 0.0426059, 0.0315784, -0.0011700, -0.0995403, -0.3889923", \
                        "0.0479050, 0.0465855, 0.0428004, 0.0317354, -0.0010204, -0.0982275, -0.3885659", \
                        "0.0499479, 0.0485444, 0.0446268, 0.0334054, 0.0005260, -0.0972835, -0.3877283", \
                        "0.0565215, 0.0549559, 0.0507776, 0.0391488, 0.0059228, -0.0919691, -0.3839387");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0437992, 0.0450058, 0.0487815, 0.0600665, 0.0932048, 0.1913704, 0.4809808", \
                        "0.0436926, 0.0449638, 0.0487179, 0.0599196, 0.0931152, 0.1912568, 0.4807768", \
                        "0.0436225, 0.0448575, 0.0486043, 0.0597850, 0.0928848, 0.1911448, 0.4807440", \
                        "0.0435203, 0.0447534, 0.0484972, 0.0596710, 0.0927688, 0.1907704, 0.4805320", \
                        "0.0438706, 0.0450903, 0.0488068, 0.0599338, 0.0929704, 0.1904464, 0.4807584", \
                        "0.0458464, 0.0470150, 0.0506414, 0.0616454, 0.0945560, 0.1922808, 0.4857384", \
                        "0.0514250, 0.0525017, 0.0559549, 0.0667147, 0.0994088, 0.1969152, 0.4867240");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.1983600, 0.2128160, 0.2468550, 0.3239230, 0.5116790, 0.9553120, 2.1810900", \
                        "0.2053910, 0.2203370, 0.2546060, 0.3314140, 0.5180610, 0.9638740, 2.1901800", \
                        "0.2262810, 0.2410110, 0.2753080, 0.3523490, 0.5388290, 0.9822390, 2.2081900", \
                        "0.2878560, 0.3024840, 0.3365750, 0.4135540, 0.6011090, 1.0441200, 2.2680400", \
                        "0.4578150, 0.4739770, 0.5105210, 0.5893340, 0.7769660, 1.2191300, 2.4236200", \
                        "0.7643470, 0.7874100, 0.8382900, 0.9410230, 1.1544200, 1.6076100, 2.8289300", \
                        "1.2702300, 1.3042600, 1.3798000, 1.5297000, 1.8099300, 2.3029900, 3.5228300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2675860, 0.2883730, 0.3353240, 0.4386710, 0.6998620, 1.3910600, 3.2554200", \
                        "0.2735710, 0.2943830, 0.3414440, 0.4444910, 0.7051280, 1.3956600, 3.2581300", \
                        "0.2920390, 0.3128620, 0.3599670, 0.4633470, 0.7234790, 1.4128200, 3.2753100", \
                        "0.3494130, 0.3702260, 0.4173140, 0.5207030, 0.7817610, 1.4718600, 3.3330300", \
                        "0.5240980, 0.5454550, 0.5929330, 0.6962420, 0.9571400, 1.6467300, 3.4917400", \
                        "0.8956280, 0.9239730, 0.9858120, 1.1057600, 1.3760600, 2.0690000, 3.9340700", \
                        "1.6426800, 1.6798600, 1.7647000, 1.9287500, 2.2371400, 2.9526900, 4.8116800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0412087, 0.0523233, 0.0809142, 0.1575120, 0.3653360, 0.8754720, 2.4920300", \
                        "0.0411856, 0.0523267, 0.0809286, 0.1575690, 0.3652790, 0.8746630, 2.4904600", \
                        "0.0412457, 0.0523624, 0.0809261, 0.1576260, 0.3652410, 0.8753940, 2.4968100", \
                        "0.0411338, 0.0522785, 0.0808508, 0.1574620, 0.3645580, 0.8749230, 2.4921000", \
                        "0.0491455, 0.0602860, 0.0878573, 0.1607310, 0.3645650, 0.8740770, 2.4924000", \
                        "0.0804904, 0.0949888, 0.1285060, 0.2061660, 0.3994890, 0.8822430, 2.4970700", \
                        "0.1441370, 0.1651900, 0.2122950, 0.3096440, 0.5048920, 0.9264330, 2.4985400");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0651046, 0.0812791, 0.1213590, 0.2322770, 0.5735550, 1.4793800, 4.1634600", \
                        "0.0651152, 0.0812802, 0.1213850, 0.2322870, 0.5735860, 1.4799400, 4.1633000", \
                        "0.0651175, 0.0813125, 0.1213810, 0.2322410, 0.5735480, 1.4792200, 4.1630600", \
                        "0.0650700, 0.0812551, 0.1213420, 0.2322730, 0.5735310, 1.4795700, 4.1637800", \
                        "0.0692242, 0.0849243, 0.1238530, 0.2333100, 0.5734860, 1.4791800, 4.1631800", \
                        "0.0989897, 0.1193480, 0.1623180, 0.2635450, 0.5876320, 1.4817700, 4.1630100", \
                        "0.1487680, 0.1770810, 0.2382650, 0.3512040, 0.6496860, 1.5110000, 4.1673900");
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
                    values("0.0440818, 0.0426125, 0.0384378, 0.0265474, -0.0080568, -0.1140357, -0.4334747", \
                        "0.0439870, 0.0425738, 0.0385033, 0.0267453, -0.0084945, -0.1139206, -0.4326464", \
                        "0.0439613, 0.0425317, 0.0384706, 0.0266682, -0.0083886, -0.1138846, -0.4327238", \
                        "0.0439219, 0.0424921, 0.0384254, 0.0266538, -0.0084156, -0.1143795, -0.4323106", \
                        "0.0439877, 0.0425516, 0.0384745, 0.0266813, -0.0084025, -0.1138250, -0.4321946", \
                        "0.0463998, 0.0448585, 0.0406042, 0.0285908, -0.0066768, -0.1124374, -0.4310099", \
                        "0.0552867, 0.0535789, 0.0489644, 0.0364175, 0.0007056, -0.1053323, -0.4243306");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0514261, 0.0524169, 0.0562814, 0.0682692, 0.1034048, 0.2110179, 0.5287782", \
                        "0.0509763, 0.0524394, 0.0563188, 0.0681512, 0.1039068, 0.2104803, 0.5288310", \
                        "0.0510771, 0.0523796, 0.0562425, 0.0679618, 0.1034351, 0.2107507, 0.5284566", \
                        "0.0510478, 0.0523053, 0.0561634, 0.0679133, 0.1034664, 0.2096099, 0.5285078", \
                        "0.0514032, 0.0526252, 0.0564518, 0.0681304, 0.1034701, 0.2086131, 0.5281814", \
                        "0.0536677, 0.0548169, 0.0585334, 0.0700677, 0.1052832, 0.2114355, 0.5267078", \
                        "0.0610546, 0.0620324, 0.0655585, 0.0768317, 0.1116850, 0.2174547, 0.5352614");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4190200, 0.4387840, 0.4895910, 0.6019270, 0.8564640, 1.3757100, 2.7242800", \
                        "0.4228140, 0.4473230, 0.4990310, 0.6117830, 0.8666080, 1.3824900, 2.7302000", \
                        "0.4442320, 0.4672770, 0.5191250, 0.6318910, 0.8858610, 1.4008300, 2.7543500", \
                        "0.4925020, 0.5151610, 0.5670170, 0.6798840, 0.9345020, 1.4522800, 2.8071700", \
                        "0.6269450, 0.6492630, 0.7006540, 0.8128460, 1.0662900, 1.5832800, 2.9398800", \
                        "0.9520100, 0.9779490, 1.0365800, 1.1603500, 1.4236600, 1.9401400, 3.2886100", \
                        "1.5638500, 1.5982200, 1.6750900, 1.8307500, 2.1394100, 2.6866200, 4.0298400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2399800, 0.2591290, 0.3030250, 0.4043450, 0.6767030, 1.4150100, 3.4606200", \
                        "0.2477540, 0.2669410, 0.3109760, 0.4119060, 0.6837320, 1.4202000, 3.4658000", \
                        "0.2699990, 0.2891960, 0.3332670, 0.4344300, 0.7048510, 1.4382900, 3.4837000", \
                        "0.3273520, 0.3465500, 0.3906150, 0.4919070, 0.7643960, 1.4996700, 3.5503600", \
                        "0.4830430, 0.5029030, 0.5477740, 0.6491740, 0.9214380, 1.6587400, 3.6944700", \
                        "0.8179560, 0.8429500, 0.8975190, 1.0104600, 1.2899700, 2.0286800, 4.0647500", \
                        "1.4896700, 1.5233600, 1.5988000, 1.7439800, 2.0486800, 2.8069900, 4.8497200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0687205, 0.0846449, 0.1242840, 0.2237070, 0.4633150, 0.9687350, 2.7224900", \
                        "0.0685821, 0.0847326, 0.1244110, 0.2238910, 0.4627260, 0.9694370, 2.7193800", \
                        "0.0686964, 0.0847763, 0.1244790, 0.2239760, 0.4626050, 0.9689350, 2.7214100", \
                        "0.0686367, 0.0846854, 0.1244200, 0.2239160, 0.4627860, 0.9689700, 2.7194000", \
                        "0.0679127, 0.0839101, 0.1235730, 0.2230570, 0.4614140, 0.9687460, 2.7238700", \
                        "0.0869516, 0.1043760, 0.1461270, 0.2456030, 0.4741290, 0.9691220, 2.7240800", \
                        "0.1335050, 0.1554020, 0.2056560, 0.3158100, 0.5483400, 1.0027800, 2.7244400");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0541147, 0.0695507, 0.1096240, 0.2267500, 0.5933860, 1.5730100, 4.5389900", \
                        "0.0541214, 0.0695443, 0.1096580, 0.2267690, 0.5932210, 1.5737400, 4.5378100", \
                        "0.0541161, 0.0695727, 0.1096160, 0.2267250, 0.5932040, 1.5739300, 4.5374500", \
                        "0.0541256, 0.0695471, 0.1096650, 0.2268730, 0.5933380, 1.5731400, 4.5387600", \
                        "0.0573815, 0.0727625, 0.1120500, 0.2276770, 0.5933530, 1.5734300, 4.5376800", \
                        "0.0770055, 0.0950044, 0.1362850, 0.2474500, 0.6032060, 1.5748600, 4.5391100", \
                        "0.1159990, 0.1411820, 0.1951980, 0.3058530, 0.6459910, 1.5972600, 4.5385600");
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
                    values("0.0421014, 0.0407595, 0.0369192, 0.0254574, -0.0095372, -0.1150643, -0.4348907", \
                        "0.0419936, 0.0407258, 0.0368687, 0.0253098, -0.0095772, -0.1150843, -0.4346587", \
                        "0.0419529, 0.0406457, 0.0367735, 0.0251865, -0.0098420, -0.1151843, -0.4346267", \
                        "0.0418765, 0.0405625, 0.0366893, 0.0250897, -0.0098924, -0.1157339, -0.4349179", \
                        "0.0420492, 0.0407268, 0.0368372, 0.0252096, -0.0098316, -0.1161931, -0.4349339", \
                        "0.0433315, 0.0419752, 0.0380223, 0.0263066, -0.0088236, -0.1145587, -0.4357603", \
                        "0.0476333, 0.0461884, 0.0421064, 0.0302050, -0.0050796, -0.1107803, -0.4313827");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0486197, 0.0498124, 0.0536826, 0.0653855, 0.1007688, 0.2066608, 0.5256248", \
                        "0.0484978, 0.0498361, 0.0537478, 0.0654678, 0.1008672, 0.2069272, 0.5255656", \
                        "0.0485578, 0.0498388, 0.0537310, 0.0654710, 0.1007776, 0.2067928, 0.5257376", \
                        "0.0485045, 0.0497688, 0.0536543, 0.0654009, 0.1007256, 0.2062440, 0.5257320", \
                        "0.0486607, 0.0499012, 0.0537498, 0.0654710, 0.1008072, 0.2073544, 0.5260248", \
                        "0.0507249, 0.0518857, 0.0556007, 0.0671701, 0.1023872, 0.2082376, 0.5271816", \
                        "0.0573539, 0.0583808, 0.0618372, 0.0730014, 0.1078728, 0.2135696, 0.5303232");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4957430, 0.5106950, 0.5446620, 0.6232510, 0.8227000, 1.2978200, 2.6544900", \
                        "0.5033500, 0.5183190, 0.5523700, 0.6304700, 0.8294930, 1.3055100, 2.6532200", \
                        "0.5232780, 0.5382640, 0.5723770, 0.6509880, 0.8490570, 1.3212400, 2.6691200", \
                        "0.5753300, 0.5903120, 0.6244190, 0.7030300, 0.9028570, 1.3784000, 2.7362600", \
                        "0.7247910, 0.7397550, 0.7738640, 0.8524480, 1.0521100, 1.5276400, 2.8670300", \
                        "1.0899200, 1.1050000, 1.1392000, 1.2178900, 1.4179000, 1.8933300, 3.2370200", \
                        "1.8661900, 1.8819200, 1.9168400, 1.9960200, 2.1974100, 2.6726400, 4.0190700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4486190, 0.4680110, 0.5125910, 0.6136430, 0.8855690, 1.6229500, 3.6753700", \
                        "0.4553480, 0.4754990, 0.5203570, 0.6209290, 0.8919450, 1.6289100, 3.6731300", \
                        "0.4767810, 0.4966560, 0.5415320, 0.6424430, 0.9130940, 1.6494100, 3.7015500", \
                        "0.5383610, 0.5581920, 0.6030920, 0.7041190, 0.9757690, 1.7107500, 3.7514300", \
                        "0.7154070, 0.7351510, 0.7799380, 0.8808960, 1.1526500, 1.8888200, 3.9208600", \
                        "1.0988800, 1.1192500, 1.1646100, 1.2651600, 1.5359900, 2.2721500, 4.3102000", \
                        "1.7640100, 1.7872200, 1.8369300, 1.9393100, 2.2092800, 2.9427100, 4.9990200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0417715, 0.0534981, 0.0837994, 0.1647170, 0.3826620, 0.9312710, 2.7215900", \
                        "0.0417940, 0.0534975, 0.0838024, 0.1647680, 0.3827130, 0.9324760, 2.7212000", \
                        "0.0417958, 0.0535334, 0.0837834, 0.1648000, 0.3826710, 0.9322210, 2.7211000", \
                        "0.0418181, 0.0535442, 0.0838092, 0.1646890, 0.3826960, 0.9309840, 2.7210900", \
                        "0.0418776, 0.0536508, 0.0838785, 0.1648560, 0.3826050, 0.9319410, 2.7203400", \
                        "0.0441841, 0.0559350, 0.0863984, 0.1669380, 0.3833450, 0.9311560, 2.7192000", \
                        "0.0509417, 0.0637825, 0.0945053, 0.1742220, 0.3883270, 0.9349070, 2.7199900");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0579505, 0.0736201, 0.1137090, 0.2302780, 0.5939970, 1.5714700, 4.5352600", \
                        "0.0579435, 0.0736250, 0.1137220, 0.2302350, 0.5937570, 1.5722000, 4.5364700", \
                        "0.0579320, 0.0736386, 0.1137060, 0.2302430, 0.5937080, 1.5717700, 4.5374600", \
                        "0.0579415, 0.0736174, 0.1136650, 0.2302080, 0.5939900, 1.5717600, 4.5368500", \
                        "0.0579713, 0.0736325, 0.1136550, 0.2302920, 0.5938020, 1.5722300, 4.5351200", \
                        "0.0623733, 0.0782221, 0.1179310, 0.2332460, 0.5949630, 1.5723600, 4.5379100", \
                        "0.0749767, 0.0927308, 0.1325160, 0.2443610, 0.5998600, 1.5735700, 4.5378900");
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
                    values("0.0445594, 0.0430973, 0.0389030, 0.0272396, -0.0074932, -0.1138581, -0.4323230", \
                        "0.0444466, 0.0430290, 0.0389634, 0.0270988, -0.0081228, -0.1139328, -0.4327685", \
                        "0.0443712, 0.0429429, 0.0388594, 0.0270780, -0.0080516, -0.1135603, -0.4324570", \
                        "0.0442717, 0.0428421, 0.0387793, 0.0270015, -0.0081236, -0.1138584, -0.4328394", \
                        "0.0445174, 0.0430839, 0.0390114, 0.0272109, -0.0078760, -0.1133624, -0.4316464", \
                        "0.0484218, 0.0468370, 0.0425255, 0.0304349, -0.0048464, -0.1107771, -0.4290782", \
                        "0.0612920, 0.0594818, 0.0546513, 0.0417520, 0.0057397, -0.1006501, -0.4180362");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0490109, 0.0500159, 0.0539191, 0.0661256, 0.1000114, 0.2088003, 0.5264806", \
                        "0.0486347, 0.0501143, 0.0540455, 0.0658172, 0.1016402, 0.2082243, 0.5258502", \
                        "0.0487466, 0.0500650, 0.0539561, 0.0657205, 0.1011584, 0.2083315, 0.5258550", \
                        "0.0486122, 0.0498829, 0.0537716, 0.0655484, 0.1011221, 0.2069939, 0.5259110", \
                        "0.0488400, 0.0500757, 0.0539148, 0.0656192, 0.1009322, 0.2060659, 0.5254774", \
                        "0.0509571, 0.0521191, 0.0558406, 0.0673984, 0.1026036, 0.2084899, 0.5230342", \
                        "0.0583189, 0.0593487, 0.0628559, 0.0740944, 0.1089506, 0.2147715, 0.5336870");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4014410, 0.4214860, 0.4722760, 0.5865650, 0.8342620, 1.3570100, 2.7090300", \
                        "0.4032440, 0.4276970, 0.4796490, 0.5916270, 0.8461840, 1.3607900, 2.7064300", \
                        "0.4217230, 0.4447350, 0.4966160, 0.6094070, 0.8625340, 1.3760000, 2.7262900", \
                        "0.4735610, 0.4962230, 0.5480780, 0.6609320, 0.9142620, 1.4265800, 2.7763100", \
                        "0.6352070, 0.6575750, 0.7088430, 0.8207400, 1.0730400, 1.5875400, 2.9358800", \
                        "1.0471000, 1.0742100, 1.1342300, 1.2575700, 1.5180200, 2.0321200, 3.3725600", \
                        "1.7880600, 1.8273100, 1.9143200, 2.0848800, 2.4034600, 2.9482200, 4.2908600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2136520, 0.2321680, 0.2750080, 0.3749730, 0.6457610, 1.3812600, 3.4268400", \
                        "0.2224990, 0.2410550, 0.2839930, 0.3835080, 0.6540420, 1.3905300, 3.4348700", \
                        "0.2453150, 0.2638890, 0.3068820, 0.4065640, 0.6757620, 1.4086300, 3.4541200", \
                        "0.3021750, 0.3207500, 0.3637360, 0.4635670, 0.7347810, 1.4686800, 3.5196100", \
                        "0.4517730, 0.4715480, 0.5162930, 0.6171060, 0.8880940, 1.6232900, 3.6655400", \
                        "0.7625940, 0.7881570, 0.8439870, 0.9583280, 1.2385600, 1.9769400, 4.0183700", \
                        "1.3892200, 1.4238300, 1.5021400, 1.6531600, 1.9626500, 2.7227900, 4.7630500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0687239, 0.0846034, 0.1242620, 0.2238890, 0.4639500, 0.9689680, 2.7216100", \
                        "0.0685642, 0.0847310, 0.1244520, 0.2239670, 0.4629080, 0.9684330, 2.7201900", \
                        "0.0686930, 0.0847490, 0.1244840, 0.2239200, 0.4629630, 0.9691800, 2.7180400", \
                        "0.0685577, 0.0846026, 0.1243160, 0.2238250, 0.4624940, 0.9689420, 2.7190900", \
                        "0.0674811, 0.0834606, 0.1230730, 0.2225430, 0.4605690, 0.9682490, 2.7237700", \
                        "0.0939192, 0.1108280, 0.1505710, 0.2462760, 0.4714330, 0.9685690, 2.7235000", \
                        "0.1671850, 0.1910620, 0.2435170, 0.3501960, 0.5646020, 1.0036200, 2.7284500");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0513990, 0.0666616, 0.1066790, 0.2241330, 0.5913340, 1.5728300, 4.5374800", \
                        "0.0514070, 0.0666978, 0.1066680, 0.2241490, 0.5912910, 1.5717900, 4.5361700", \
                        "0.0514463, 0.0667461, 0.1067100, 0.2241270, 0.5912920, 1.5725400, 4.5366400", \
                        "0.0514558, 0.0667362, 0.1067010, 0.2241630, 0.5911580, 1.5722700, 4.5377900", \
                        "0.0565473, 0.0720127, 0.1112200, 0.2261960, 0.5914330, 1.5724600, 4.5372600", \
                        "0.0782562, 0.0968927, 0.1387620, 0.2492430, 0.6041150, 1.5749700, 4.5378600", \
                        "0.1188320, 0.1460050, 0.2025580, 0.3155210, 0.6524860, 1.6000700, 4.5397100");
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
                    values("0.0425192, 0.0411788, 0.0373388, 0.0258507, -0.0091116, -0.1146059, -0.4340835", \
                        "0.0424126, 0.0411368, 0.0372752, 0.0257038, -0.0092012, -0.1147195, -0.4342875", \
                        "0.0423425, 0.0410305, 0.0371616, 0.0255692, -0.0094316, -0.1148315, -0.4343203", \
                        "0.0422403, 0.0409264, 0.0370544, 0.0254552, -0.0095476, -0.1152059, -0.4345323", \
                        "0.0425906, 0.0412633, 0.0373640, 0.0257180, -0.0093460, -0.1155299, -0.4343059", \
                        "0.0445664, 0.0431880, 0.0391987, 0.0274296, -0.0077604, -0.1136955, -0.4293259", \
                        "0.0501450, 0.0486747, 0.0445121, 0.0324989, -0.0029076, -0.1090611, -0.4283403");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0489721, 0.0501430, 0.0540726, 0.0657024, 0.1010072, 0.2071640, 0.5262344", \
                        "0.0488853, 0.0502329, 0.0541226, 0.0659070, 0.1010968, 0.2078688, 0.5257184", \
                        "0.0489334, 0.0502004, 0.0540945, 0.0658415, 0.1011048, 0.2073288, 0.5261752", \
                        "0.0489132, 0.0501747, 0.0540486, 0.0657942, 0.1011464, 0.2064360, 0.5260720", \
                        "0.0491850, 0.0504125, 0.0542431, 0.0659512, 0.1012960, 0.2077488, 0.5264984", \
                        "0.0512279, 0.0523714, 0.0560695, 0.0676212, 0.1028424, 0.2086928, 0.5273360", \
                        "0.0578015, 0.0587829, 0.0622204, 0.0733646, 0.1082392, 0.2140072, 0.5311256");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4915040, 0.5064410, 0.5403610, 0.6187860, 0.8184000, 1.2938300, 2.6539800", \
                        "0.4974880, 0.5124520, 0.5464800, 0.6245920, 0.8236520, 1.2995900, 2.6478900", \
                        "0.5159660, 0.5309420, 0.5650180, 0.6434630, 0.8419950, 1.3164700, 2.6632900", \
                        "0.5732150, 0.5881910, 0.6222890, 0.7008390, 0.9003050, 1.3740000, 2.7281800", \
                        "0.7493100, 0.7642460, 0.7983150, 0.8768790, 1.0764000, 1.5508800, 2.8877700", \
                        "1.1710400, 1.1857400, 1.2191700, 1.2971200, 1.4966300, 1.9722400, 3.3309900", \
                        "2.0265800, 2.0427200, 2.0774400, 2.1554300, 2.3560300, 2.8301800, 4.1749300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4618490, 0.4818590, 0.5274830, 0.6301900, 0.9039540, 1.6431000, 3.6876100", \
                        "0.4689980, 0.4896920, 0.5355390, 0.6379670, 0.9104210, 1.6508700, 3.6944000", \
                        "0.4907950, 0.5111680, 0.5570670, 0.6596450, 0.9317400, 1.6689000, 3.7216400", \
                        "0.5549580, 0.5753200, 0.6212350, 0.7239670, 0.9968900, 1.7313100, 3.7706400", \
                        "0.7338210, 0.7540480, 0.7997750, 0.9023890, 1.1753300, 1.9132100, 3.9478600", \
                        "1.1038700, 1.1244800, 1.1704500, 1.2725200, 1.5453600, 2.2833800, 4.3157700", \
                        "1.7479200, 1.7711000, 1.8211000, 1.9244900, 2.1954900, 2.9302500, 4.9892600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0417920, 0.0535203, 0.0837872, 0.1648120, 0.3827750, 0.9313110, 2.7203200", \
                        "0.0417636, 0.0535051, 0.0838083, 0.1647210, 0.3824890, 0.9323280, 2.7211800", \
                        "0.0417745, 0.0535345, 0.0837640, 0.1647450, 0.3822730, 0.9324130, 2.7209800", \
                        "0.0418200, 0.0535409, 0.0838240, 0.1647970, 0.3827650, 0.9307930, 2.7214700", \
                        "0.0418859, 0.0536408, 0.0838337, 0.1648650, 0.3823550, 0.9302310, 2.7208100", \
                        "0.0443807, 0.0563469, 0.0866313, 0.1671160, 0.3832570, 0.9304570, 2.7197600", \
                        "0.0536686, 0.0664065, 0.0974684, 0.1768590, 0.3891150, 0.9338720, 2.7197500");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0606088, 0.0764432, 0.1165020, 0.2326890, 0.5951990, 1.5733400, 4.5380500", \
                        "0.0606207, 0.0764390, 0.1165030, 0.2326900, 0.5955200, 1.5735700, 4.5375800", \
                        "0.0606169, 0.0764263, 0.1165180, 0.2326570, 0.5955250, 1.5735100, 4.5385500", \
                        "0.0605423, 0.0763547, 0.1164090, 0.2325960, 0.5953280, 1.5735400, 4.5379200", \
                        "0.0604613, 0.0762316, 0.1164120, 0.2324120, 0.5953220, 1.5737000, 4.5369600", \
                        "0.0635024, 0.0794581, 0.1197650, 0.2354850, 0.5978610, 1.5746800, 4.5388500", \
                        "0.0752747, 0.0928333, 0.1328320, 0.2452350, 0.6018030, 1.5760100, 4.5418700");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
