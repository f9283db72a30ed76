/* anvil_sc_hd anvil_sc_hd__ha_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 9ab2b580eabec3f0 */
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
    cell ("anvil_sc_hd__ha_2") {
        area : 21.2704;
        leakage_power () {
            value : 11.3145760;
            when : "!A&!B";
        }
        leakage_power () {
            value : 6.0678720;
            when : "!A&B";
        }
        leakage_power () {
            value : 6.0381600;
            when : "A&!B";
        }
        leakage_power () {
            value : 6.0606080;
            when : "A&B";
        }
        cell_leakage_power : 7.3703040;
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
            capacitance : 0.0037283;
            direction : "input";
            fall_capacitance : 0.0037337;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037230;
        }
        pin ("B") {
            capacitance : 0.0029967;
            direction : "input";
            fall_capacitance : 0.0030227;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029707;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.6309610;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0169725, 0.0154328, 0.0106373, -0.0049377, -0.0565148, -0.2271370, -0.7891194", \
                        "0.0168961, 0.0154050, 0.0106129, -0.0049427, -0.0564748, -0.2269034, -0.7896714", \
                        "0.0168578, 0.0153662, 0.0105674, -0.0050166, -0.0564332, -0.2304938, -0.7891354", \
                        "0.0167825, 0.0152820, 0.0104851, -0.0051027, -0.0566972, -0.2274282, -0.7893994", \
                        "0.0167579, 0.0152342, 0.0103882, -0.0052764, -0.0569308, -0.2275682, -0.7897194", \
                        "0.0176093, 0.0159773, 0.0109184, -0.0050312, -0.0568164, -0.2289706, -0.7902794", \
                        "0.0203468, 0.0185421, 0.0131264, -0.0034404, -0.0556820, -0.2276362, -0.7780154");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0132930, 0.0147611, 0.0195816, 0.0359244, 0.0883744, 0.2597896, 0.8209600", \
                        "0.0132577, 0.0147118, 0.0195878, 0.0357486, 0.0883392, 0.2593048, 0.8212320", \
                        "0.0131950, 0.0146427, 0.0195066, 0.0356224, 0.0881968, 0.2591240, 0.8213200", \
                        "0.0130694, 0.0145156, 0.0193773, 0.0355014, 0.0882776, 0.2592048, 0.8209680", \
                        "0.0130014, 0.0144295, 0.0192518, 0.0352729, 0.0875248, 0.2587200, 0.8208640", \
                        "0.0134257, 0.0148068, 0.0195282, 0.0354012, 0.0876752, 0.2583784, 0.8161440", \
                        "0.0153078, 0.0165545, 0.0210693, 0.0366207, 0.0885256, 0.2594696, 0.8139680");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2515850, 0.2613290, 0.2860870, 0.3422510, 0.4690890, 0.8150870, 1.8909700", \
                        "0.2586700, 0.2685100, 0.2934640, 0.3488440, 0.4751590, 0.8187470, 1.8907800", \
                        "0.2799050, 0.2897390, 0.3147500, 0.3706200, 0.4949710, 0.8395610, 1.9169000", \
                        "0.3420230, 0.3518490, 0.3768950, 0.4329350, 0.5588190, 0.8964500, 1.9704100", \
                        "0.5187540, 0.5288610, 0.5542530, 0.6106050, 0.7375320, 1.0741600, 2.1200300", \
                        "0.8524000, 0.8659280, 0.8997010, 0.9711010, 1.1161700, 1.4704100, 2.5462100", \
                        "1.3488200, 1.3671900, 1.4138400, 1.5128000, 1.6995800, 2.0870600, 3.1767600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2110320, 0.2217920, 0.2489710, 0.3117050, 0.4692930, 0.9466340, 2.4919900", \
                        "0.2188220, 0.2296140, 0.2568410, 0.3191730, 0.4756780, 0.9522390, 2.5008300", \
                        "0.2389460, 0.2497480, 0.2770820, 0.3399920, 0.4944200, 0.9673210, 2.5164400", \
                        "0.2901490, 0.3009630, 0.3282870, 0.3910720, 0.5490030, 1.0269000, 2.5776200", \
                        "0.4197110, 0.4313990, 0.4605910, 0.5258100, 0.6845010, 1.1602800, 2.6907200", \
                        "0.6687130, 0.6835320, 0.7203830, 0.7977490, 0.9670230, 1.4469800, 3.0113500", \
                        "1.0726600, 1.0922700, 1.1433300, 1.2523400, 1.4566900, 1.9465200, 3.5015600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0435080, 0.0499531, 0.0671310, 0.1113540, 0.2384290, 0.6614050, 2.0936100", \
                        "0.0435255, 0.0499890, 0.0671188, 0.1114600, 0.2404920, 0.6619030, 2.0951100", \
                        "0.0435498, 0.0499948, 0.0670965, 0.1111270, 0.2405290, 0.6574190, 2.1040200", \
                        "0.0435387, 0.0499644, 0.0672396, 0.1112370, 0.2404390, 0.6590330, 2.1061600", \
                        "0.0468524, 0.0530526, 0.0696552, 0.1128310, 0.2396590, 0.6617330, 2.1075900", \
                        "0.0742278, 0.0817169, 0.1008510, 0.1459400, 0.2691480, 0.6761900, 2.1031500", \
                        "0.1251160, 0.1347080, 0.1597600, 0.2152450, 0.3392850, 0.7211440, 2.0973100");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0482586, 0.0559866, 0.0770577, 0.1372980, 0.3370840, 1.0238500, 3.3177600", \
                        "0.0482481, 0.0559658, 0.0771849, 0.1373500, 0.3364510, 1.0207300, 3.3069100", \
                        "0.0482541, 0.0559890, 0.0771651, 0.1370210, 0.3362570, 1.0197700, 3.3023700", \
                        "0.0482589, 0.0560242, 0.0772001, 0.1374240, 0.3370870, 1.0203800, 3.3078600", \
                        "0.0540322, 0.0620665, 0.0833483, 0.1422740, 0.3381850, 1.0209200, 3.3191800", \
                        "0.0740175, 0.0838120, 0.1083390, 0.1661780, 0.3532490, 1.0261000, 3.3064700", \
                        "0.1147130, 0.1288100, 0.1637660, 0.2351840, 0.4044660, 1.0425400, 3.3145700");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0159123, 0.0143558, 0.0095366, -0.0059730, -0.0575940, -0.2282082, -0.7902394", \
                        "0.0158516, 0.0143739, 0.0095892, -0.0059666, -0.0574404, -0.2281978, -0.7906954", \
                        "0.0158302, 0.0143379, 0.0095483, -0.0060183, -0.0575580, -0.2315130, -0.7904954", \
                        "0.0158094, 0.0143100, 0.0095170, -0.0060683, -0.0577340, -0.2284386, -0.7902954", \
                        "0.0159672, 0.0144334, 0.0095732, -0.0061058, -0.0577404, -0.2285154, -0.7907914", \
                        "0.0169462, 0.0152934, 0.0102128, -0.0057621, -0.0574476, -0.2306098, -0.7919114", \
                        "0.0197421, 0.0178886, 0.0124168, -0.0041566, -0.0564500, -0.2283290, -0.7834394");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0135374, 0.0149790, 0.0198090, 0.0361006, 0.0885920, 0.2597880, 0.8212640", \
                        "0.0134989, 0.0149538, 0.0198215, 0.0359758, 0.0885352, 0.2597488, 0.8210960", \
                        "0.0134614, 0.0149088, 0.0197706, 0.0359095, 0.0885336, 0.2595744, 0.8210960", \
                        "0.0133806, 0.0148262, 0.0196838, 0.0357947, 0.0885512, 0.2595080, 0.8210080", \
                        "0.0135208, 0.0149378, 0.0197332, 0.0357106, 0.0878784, 0.2591576, 0.8213120", \
                        "0.0143420, 0.0156937, 0.0203534, 0.0361214, 0.0883264, 0.2595376, 0.8183760", \
                        "0.0169756, 0.0181890, 0.0225537, 0.0379437, 0.0897056, 0.2607912, 0.8148560");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2243530, 0.2339390, 0.2583170, 0.3138150, 0.4394120, 0.7839050, 1.8610600", \
                        "0.2320580, 0.2417310, 0.2663300, 0.3210280, 0.4466470, 0.7881640, 1.8631100", \
                        "0.2534490, 0.2631010, 0.2877600, 0.3429850, 0.4661240, 0.8098630, 1.8847100", \
                        "0.3154790, 0.3251320, 0.3498000, 0.4050750, 0.5300880, 0.8675390, 1.9407600", \
                        "0.4872970, 0.4975530, 0.5233970, 0.5798980, 0.7062660, 1.0454600, 2.0885300", \
                        "0.7940160, 0.8078820, 0.8425960, 0.9157540, 1.0624800, 1.4176800, 2.4848700", \
                        "1.2417900, 1.2605700, 1.3083100, 1.4103300, 1.6020000, 1.9933900, 3.0784400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.1936930, 0.2044510, 0.2315850, 0.2942550, 0.4518030, 0.9282270, 2.4761400", \
                        "0.2005370, 0.2113260, 0.2385540, 0.3007590, 0.4576240, 0.9334010, 2.4814300", \
                        "0.2204130, 0.2312120, 0.2585100, 0.3210640, 0.4769050, 0.9508490, 2.4989800", \
                        "0.2780060, 0.2888130, 0.3161110, 0.3787770, 0.5359590, 1.0043700, 2.5531500", \
                        "0.4257740, 0.4380840, 0.4681520, 0.5337450, 0.6920390, 1.1692300, 2.7098500", \
                        "0.6730650, 0.6897000, 0.7313190, 0.8156630, 0.9867060, 1.4658000, 3.0640700", \
                        "1.0509700, 1.0724700, 1.1291100, 1.2507200, 1.4694500, 1.9597300, 3.5348800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0422516, 0.0486278, 0.0656584, 0.1098360, 0.2389370, 0.6586530, 2.1047000", \
                        "0.0422598, 0.0486284, 0.0656994, 0.1096110, 0.2371150, 0.6610530, 2.1046100", \
                        "0.0422557, 0.0486419, 0.0657081, 0.1098200, 0.2371880, 0.6575380, 2.1056200", \
                        "0.0423139, 0.0486828, 0.0657967, 0.1098610, 0.2374930, 0.6613160, 2.1057200", \
                        "0.0480443, 0.0542553, 0.0708517, 0.1132700, 0.2403920, 0.6596600, 2.1020500", \
                        "0.0771742, 0.0847382, 0.1044380, 0.1490220, 0.2719170, 0.6737650, 2.1043700", \
                        "0.1301750, 0.1399550, 0.1658910, 0.2228820, 0.3481340, 0.7187170, 2.0923000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0482519, 0.0559694, 0.0771002, 0.1372610, 0.3357980, 1.0234800, 3.3180000", \
                        "0.0482537, 0.0560061, 0.0771659, 0.1373530, 0.3371130, 1.0227600, 3.3118400", \
                        "0.0482539, 0.0559755, 0.0771839, 0.1369710, 0.3371680, 1.0224200, 3.3114200", \
                        "0.0482533, 0.0560420, 0.0772463, 0.1369640, 0.3365440, 1.0222900, 3.3105000", \
                        "0.0586437, 0.0665177, 0.0868864, 0.1433670, 0.3389410, 1.0219800, 3.3096500", \
                        "0.0872865, 0.0984697, 0.1247830, 0.1797630, 0.3583140, 1.0255400, 3.3071800", \
                        "0.1355560, 0.1505050, 0.1895920, 0.2659840, 0.4233600, 1.0471400, 3.3128600");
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
            max_capacitance : 0.6569010;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0214112, 0.0195013, 0.0141367, -0.0021089, -0.0550327, -0.2317685, -0.8182091", \
                        "0.0210672, 0.0194584, 0.0142425, -0.0020945, -0.0551423, -0.2317667, -0.8183659", \
                        "0.0210510, 0.0193792, 0.0141175, -0.0021569, -0.0552668, -0.2319893, -0.8187576", \
                        "0.0209122, 0.0191880, 0.0139455, -0.0023577, -0.0554657, -0.2323347, -0.8183827", \
                        "0.0207917, 0.0190589, 0.0138066, -0.0025227, -0.0557422, -0.2327053, -0.8184333", \
                        "0.0217803, 0.0199309, 0.0144401, -0.0022223, -0.0557161, -0.2323454, -0.8186187", \
                        "0.0255022, 0.0234815, 0.0174709, 0.0000018, -0.0541631, -0.2312710, -0.8180131");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0120744, 0.0134868, 0.0183401, 0.0352170, 0.0891341, 0.2667706, 0.8529587", \
                        "0.0119111, 0.0134050, 0.0183575, 0.0348777, 0.0890493, 0.2666922, 0.8528947", \
                        "0.0118311, 0.0133121, 0.0182433, 0.0346701, 0.0888573, 0.2663050, 0.8528627", \
                        "0.0116960, 0.0131625, 0.0180916, 0.0345113, 0.0890221, 0.2659866, 0.8524627", \
                        "0.0117129, 0.0131448, 0.0180065, 0.0342461, 0.0878189, 0.2654522, 0.8524787", \
                        "0.0125050, 0.0138403, 0.0185413, 0.0345485, 0.0882413, 0.2646250, 0.8327027", \
                        "0.0157272, 0.0169055, 0.0212637, 0.0367962, 0.0897869, 0.2667034, 0.8376627");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4780360, 0.4894170, 0.5219600, 0.5944150, 0.7494940, 1.1245800, 2.2733000", \
                        "0.4823350, 0.4953690, 0.5280750, 0.6003050, 0.7541340, 1.1296700, 2.2775800", \
                        "0.5000700, 0.5130130, 0.5457900, 0.6184190, 0.7707150, 1.1462400, 2.2937800", \
                        "0.5457770, 0.5584260, 0.5912810, 0.6640200, 0.8186110, 1.1957900, 2.3345100", \
                        "0.6726730, 0.6851980, 0.7180410, 0.7907420, 0.9451240, 1.3223500, 2.4234200", \
                        "0.9651700, 0.9789450, 1.0156500, 1.0958800, 1.2607300, 1.6448000, 2.8097400", \
                        "1.4580600, 1.4756000, 1.5207100, 1.6190200, 1.8120100, 2.2235500, 3.3695100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.2075230, 0.2176120, 0.2432440, 0.3039160, 0.4616900, 0.9529450, 2.5676800", \
                        "0.2160460, 0.2261800, 0.2519710, 0.3120450, 0.4689720, 0.9607160, 2.5780300", \
                        "0.2390810, 0.2492300, 0.2750970, 0.3355080, 0.4895530, 0.9778040, 2.5949400", \
                        "0.2937540, 0.3039090, 0.3297930, 0.3904950, 0.5490390, 1.0420700, 2.6604500", \
                        "0.4252660, 0.4361850, 0.4636480, 0.5263110, 0.6849140, 1.1785500, 2.7748200", \
                        "0.6764030, 0.6902840, 0.7247820, 0.7982270, 0.9651680, 1.4600300, 3.0904900", \
                        "1.0763100, 1.0949600, 1.1431900, 1.2460900, 1.4429800, 1.9420000, 3.5573800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0673753, 0.0752757, 0.0963770, 0.1479930, 0.2816590, 0.7076200, 2.1853700", \
                        "0.0673880, 0.0752823, 0.0963823, 0.1480070, 0.2825920, 0.7084760, 2.1923400", \
                        "0.0673892, 0.0752760, 0.0963323, 0.1478920, 0.2827750, 0.7041140, 2.1837400", \
                        "0.0674016, 0.0752851, 0.0963458, 0.1479600, 0.2820960, 0.7049670, 2.1938200", \
                        "0.0674462, 0.0753391, 0.0964413, 0.1478810, 0.2826950, 0.7083000, 2.1959800", \
                        "0.0831152, 0.0914891, 0.1136800, 0.1664740, 0.3001990, 0.7187410, 2.1961700", \
                        "0.1218520, 0.1311690, 0.1561860, 0.2150040, 0.3520460, 0.7610960, 2.1975300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0452015, 0.0525197, 0.0730406, 0.1332620, 0.3393730, 1.0573100, 3.4512200", \
                        "0.0452273, 0.0525615, 0.0730962, 0.1334300, 0.3395820, 1.0561800, 3.4533900", \
                        "0.0453357, 0.0526687, 0.0731873, 0.1334990, 0.3389160, 1.0564700, 3.4537900", \
                        "0.0453188, 0.0526730, 0.0732121, 0.1338180, 0.3397590, 1.0568600, 3.4543000", \
                        "0.0503387, 0.0578458, 0.0784791, 0.1376100, 0.3405870, 1.0564600, 3.4495300", \
                        "0.0689690, 0.0781871, 0.1011030, 0.1586820, 0.3521840, 1.0562600, 3.4504500", \
                        "0.1081630, 0.1210470, 0.1538820, 0.2211230, 0.3950430, 1.0696000, 3.4429000");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0120130, 0.0105392, 0.0056560, -0.0100084, -0.0631340, -0.2399634, -0.8275034", \
                        "0.0119777, 0.0104899, 0.0056622, -0.0101842, -0.0631692, -0.2404482, -0.8272314", \
                        "0.0119150, 0.0104208, 0.0055810, -0.0103104, -0.0633116, -0.2406290, -0.8271434", \
                        "0.0117894, 0.0102937, 0.0054517, -0.0104314, -0.0632308, -0.2405482, -0.8274954", \
                        "0.0117214, 0.0102076, 0.0053262, -0.0106599, -0.0639836, -0.2410330, -0.8275994", \
                        "0.0121457, 0.0105849, 0.0056026, -0.0105316, -0.0638332, -0.2413746, -0.8323194", \
                        "0.0140278, 0.0123326, 0.0071437, -0.0093121, -0.0629828, -0.2402834, -0.8344954");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0182525, 0.0196547, 0.0245629, 0.0409951, 0.0949936, 0.2726160, 0.8593440", \
                        "0.0181761, 0.0196269, 0.0245385, 0.0409901, 0.0950336, 0.2728496, 0.8587920", \
                        "0.0181378, 0.0195882, 0.0244930, 0.0409162, 0.0950752, 0.2692592, 0.8593280", \
                        "0.0180625, 0.0195039, 0.0244107, 0.0408301, 0.0948112, 0.2723248, 0.8590640", \
                        "0.0180379, 0.0194562, 0.0243138, 0.0406564, 0.0945776, 0.2721848, 0.8587440", \
                        "0.0188893, 0.0201992, 0.0248440, 0.0409016, 0.0946920, 0.2707824, 0.8581840", \
                        "0.0216268, 0.0227640, 0.0270520, 0.0424924, 0.0958264, 0.2721168, 0.8704480");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4462990, 0.4545840, 0.4755930, 0.5222510, 0.6392040, 0.9873650, 2.1085500", \
                        "0.4542510, 0.4625690, 0.4836480, 0.5298970, 0.6461760, 0.9932160, 2.1169100", \
                        "0.4744830, 0.4828220, 0.5040240, 0.5507940, 0.6649610, 1.0095800, 2.1331100", \
                        "0.5250380, 0.5333720, 0.5545340, 0.6012650, 0.7185750, 1.0667500, 2.1973900", \
                        "0.6604590, 0.6686910, 0.6896300, 0.7360800, 0.8530770, 1.2025600, 2.3152200", \
                        "0.9517140, 0.9594020, 0.9789830, 1.0230100, 1.1379000, 1.4848200, 2.6399700", \
                        "1.4605900, 1.4679600, 1.4858600, 1.5234300, 1.6337100, 1.9755300, 3.1284600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4725180, 0.4821550, 0.5061400, 0.5612500, 0.7113090, 1.2060500, 2.8259600", \
                        "0.4797500, 0.4895290, 0.5137410, 0.5680320, 0.7175510, 1.2153100, 2.8362600", \
                        "0.5013410, 0.5110860, 0.5353590, 0.5901710, 0.7373750, 1.2374300, 2.8535900", \
                        "0.5634720, 0.5732180, 0.5975190, 0.6525570, 0.8016290, 1.2850000, 2.9000300", \
                        "0.7401590, 0.7498860, 0.7741650, 0.8292350, 0.9788150, 1.4605600, 3.0366300", \
                        "1.1223100, 1.1317600, 1.1548200, 1.2062900, 1.3522700, 1.8404500, 3.4947900", \
                        "1.7127700, 1.7227800, 1.7460500, 1.7921800, 1.9286500, 2.4140400, 4.0689000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0399543, 0.0459972, 0.0624833, 0.1058010, 0.2336210, 0.6722620, 2.1881500", \
                        "0.0399580, 0.0460162, 0.0626074, 0.1059120, 0.2325370, 0.6727890, 2.1777000", \
                        "0.0399749, 0.0460379, 0.0625828, 0.1061500, 0.2325000, 0.6716290, 2.1724100", \
                        "0.0400043, 0.0460932, 0.0626523, 0.1061330, 0.2337490, 0.6729900, 2.1671000", \
                        "0.0402152, 0.0463137, 0.0628039, 0.1059190, 0.2334000, 0.6711440, 2.1894300", \
                        "0.0418371, 0.0480769, 0.0648513, 0.1083830, 0.2342040, 0.6728080, 2.1736600", \
                        "0.0484667, 0.0543707, 0.0719036, 0.1139960, 0.2402760, 0.6709970, 2.1604300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0479796, 0.0553205, 0.0756286, 0.1359650, 0.3394510, 1.0564100, 3.4474300", \
                        "0.0479821, 0.0553171, 0.0756999, 0.1359650, 0.3397810, 1.0544400, 3.4529800", \
                        "0.0479778, 0.0552958, 0.0756977, 0.1355120, 0.3392310, 1.0536800, 3.4364800", \
                        "0.0480094, 0.0553256, 0.0755938, 0.1353930, 0.3399180, 1.0536100, 3.4403700", \
                        "0.0482035, 0.0555662, 0.0759625, 0.1361140, 0.3387220, 1.0539100, 3.4461700", \
                        "0.0522307, 0.0597427, 0.0799792, 0.1391010, 0.3400770, 1.0560500, 3.4377400", \
                        "0.0636891, 0.0720736, 0.0927365, 0.1510250, 0.3449730, 1.0518000, 3.4359400");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0199157, 0.0180532, 0.0127057, -0.0037852, -0.0565657, -0.2334754, -0.8200661", \
                        "0.0196494, 0.0180426, 0.0127575, -0.0034619, -0.0566585, -0.2332901, -0.8194307", \
                        "0.0196578, 0.0179695, 0.0127185, -0.0036009, -0.0568068, -0.2336373, -0.8203410", \
                        "0.0195792, 0.0178581, 0.0126189, -0.0036905, -0.0568398, -0.2337586, -0.8198997", \
                        "0.0195795, 0.0178535, 0.0125977, -0.0037273, -0.0570011, -0.2338954, -0.8199880", \
                        "0.0212010, 0.0193122, 0.0137335, -0.0030505, -0.0566649, -0.2333434, -0.8194816", \
                        "0.0263264, 0.0241959, 0.0179484, 0.0000530, -0.0544550, -0.2317099, -0.8180285");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0121092, 0.0135293, 0.0184255, 0.0352716, 0.0893229, 0.2663434, 0.8533267", \
                        "0.0120312, 0.0135317, 0.0185018, 0.0350581, 0.0891645, 0.2667482, 0.8531827", \
                        "0.0120130, 0.0134999, 0.0184548, 0.0349132, 0.0892973, 0.2664826, 0.8530067", \
                        "0.0119130, 0.0133874, 0.0183369, 0.0347941, 0.0893373, 0.2662314, 0.8524147", \
                        "0.0119577, 0.0133963, 0.0182671, 0.0345468, 0.0883613, 0.2656714, 0.8521747", \
                        "0.0128012, 0.0141333, 0.0188409, 0.0348613, 0.0885821, 0.2637178, 0.8345107", \
                        "0.0161362, 0.0172698, 0.0216461, 0.0371469, 0.0901853, 0.2671178, 0.8408147");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4347130, 0.4473490, 0.4799460, 0.5524460, 0.7063590, 1.0809900, 2.2246600", \
                        "0.4392390, 0.4520000, 0.4846890, 0.5566340, 0.7098250, 1.0831100, 2.2282700", \
                        "0.4558320, 0.4686140, 0.5013560, 0.5738170, 0.7255840, 1.0979800, 2.2394100", \
                        "0.5080360, 0.5208170, 0.5535910, 0.6261960, 0.7792270, 1.1474500, 2.2849300", \
                        "0.6646650, 0.6774570, 0.7102410, 0.7828320, 0.9364990, 1.3097800, 2.4139200", \
                        "1.0389300, 1.0535800, 1.0907100, 1.1705700, 1.3330100, 1.7127200, 2.8798600", \
                        "1.6107100, 1.6295400, 1.6780600, 1.7818200, 1.9782700, 2.3845600, 3.5410300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.1894850, 0.1994120, 0.2247870, 0.2849250, 0.4417520, 0.9324530, 2.5452200", \
                        "0.1987890, 0.2087790, 0.2342610, 0.2939320, 0.4500950, 0.9411440, 2.5576200", \
                        "0.2220310, 0.2320450, 0.2576170, 0.3176130, 0.4712660, 0.9588910, 2.5760500", \
                        "0.2748260, 0.2848610, 0.3104650, 0.3707630, 0.5288420, 1.0214700, 2.6382400", \
                        "0.3986680, 0.4095760, 0.4370410, 0.4996790, 0.6576070, 1.1476000, 2.7689900", \
                        "0.6312250, 0.6453110, 0.6805840, 0.7553050, 0.9227180, 1.4154100, 3.0196200", \
                        "0.9893920, 1.0082900, 1.0578500, 1.1645100, 1.3666600, 1.8676300, 3.4739500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0673750, 0.0752747, 0.0963217, 0.1476870, 0.2813590, 0.7057820, 2.1818800", \
                        "0.0673803, 0.0752825, 0.0963538, 0.1477650, 0.2828360, 0.7081260, 2.1936200", \
                        "0.0673884, 0.0752657, 0.0963771, 0.1475990, 0.2828080, 0.7083980, 2.1806200", \
                        "0.0673989, 0.0752759, 0.0963779, 0.1480150, 0.2816910, 0.7080090, 2.1940500", \
                        "0.0674497, 0.0753421, 0.0964517, 0.1482650, 0.2824910, 0.7087130, 2.1956200", \
                        "0.0890583, 0.0969504, 0.1178290, 0.1683680, 0.2980430, 0.7167090, 2.2003900", \
                        "0.1428770, 0.1523370, 0.1775600, 0.2337580, 0.3610650, 0.7581070, 2.2028000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0441449, 0.0514148, 0.0719137, 0.1324430, 0.3377370, 1.0561000, 3.4470300", \
                        "0.0441900, 0.0515045, 0.0720237, 0.1321480, 0.3383740, 1.0539000, 3.4373500", \
                        "0.0443674, 0.0516268, 0.0719593, 0.1325660, 0.3388050, 1.0546300, 3.4466200", \
                        "0.0445022, 0.0517473, 0.0722619, 0.1329180, 0.3376680, 1.0552500, 3.4525300", \
                        "0.0500418, 0.0575776, 0.0782043, 0.1372230, 0.3399790, 1.0533100, 3.4513000", \
                        "0.0700366, 0.0794982, 0.1030840, 0.1607080, 0.3532140, 1.0560600, 3.4464300", \
                        "0.1107670, 0.1239640, 0.1584420, 0.2298240, 0.4009030, 1.0700000, 3.4427600");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0122574, 0.0107571, 0.0058834, -0.0098322, -0.0629164, -0.2399650, -0.8271994", \
                        "0.0122189, 0.0107319, 0.0058959, -0.0099570, -0.0629732, -0.2400042, -0.8273674", \
                        "0.0121814, 0.0106869, 0.0058450, -0.0100233, -0.0629748, -0.2401786, -0.8273674", \
                        "0.0121006, 0.0106042, 0.0057582, -0.0101381, -0.0629572, -0.2402450, -0.8274554", \
                        "0.0122408, 0.0107159, 0.0058076, -0.0102222, -0.0636300, -0.2405954, -0.8271514", \
                        "0.0130620, 0.0114718, 0.0064278, -0.0098114, -0.0631820, -0.2402154, -0.8300874", \
                        "0.0156956, 0.0139671, 0.0086281, -0.0079891, -0.0618028, -0.2389618, -0.8336074");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0171923, 0.0185777, 0.0234622, 0.0399598, 0.0939144, 0.2715448, 0.8582240", \
                        "0.0171316, 0.0185958, 0.0235148, 0.0399662, 0.0940680, 0.2715552, 0.8577680", \
                        "0.0171102, 0.0185598, 0.0234739, 0.0399145, 0.0939504, 0.2682400, 0.8579680", \
                        "0.0170894, 0.0185319, 0.0234426, 0.0398645, 0.0937744, 0.2713144, 0.8581680", \
                        "0.0172472, 0.0186553, 0.0234988, 0.0398270, 0.0937680, 0.2712376, 0.8576720", \
                        "0.0182262, 0.0195154, 0.0241384, 0.0401707, 0.0940608, 0.2691432, 0.8565520", \
                        "0.0210221, 0.0221106, 0.0263424, 0.0417762, 0.0950584, 0.2714240, 0.8650240");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4290890, 0.4373640, 0.4583480, 0.5049210, 0.6220730, 0.9718610, 2.0934700", \
                        "0.4359810, 0.4442940, 0.4653860, 0.5114770, 0.6276610, 0.9731820, 2.0955800", \
                        "0.4559060, 0.4642320, 0.4853770, 0.5317980, 0.6469600, 0.9901470, 2.1126000", \
                        "0.5130160, 0.5213430, 0.5425030, 0.5891680, 0.7056570, 1.0438600, 2.1700200", \
                        "0.6711980, 0.6792250, 0.6997950, 0.7459340, 0.8625630, 1.2127700, 2.3341800", \
                        "0.9808810, 0.9882110, 1.0061200, 1.0471800, 1.1605600, 1.5078600, 2.6793000", \
                        "1.4857700, 1.4935300, 1.5109200, 1.5438300, 1.6493200, 1.9892700, 3.1495800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4517200, 0.4615430, 0.4859670, 0.5420080, 0.6921430, 1.1920300, 2.8115000", \
                        "0.4596130, 0.4696060, 0.4942700, 0.5495030, 0.6999710, 1.1986600, 2.8054800", \
                        "0.4816910, 0.4916160, 0.5163490, 0.5720180, 0.7197160, 1.2224300, 2.8370400", \
                        "0.5456160, 0.5555360, 0.5803010, 0.6362130, 0.7854640, 1.2702100, 2.8815300", \
                        "0.7239570, 0.7338110, 0.7584390, 0.8143340, 0.9635110, 1.4490400, 3.0262000", \
                        "1.0857400, 1.0952400, 1.1183500, 1.1699900, 1.3150500, 1.8043700, 3.4469100", \
                        "1.6315100, 1.6416500, 1.6650300, 1.7106400, 1.8452300, 2.3268400, 3.9628300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0399522, 0.0459986, 0.0625899, 0.1058960, 0.2319410, 0.6706690, 2.1854700", \
                        "0.0399532, 0.0460129, 0.0625955, 0.1057660, 0.2337860, 0.6746620, 2.1838200", \
                        "0.0399617, 0.0460442, 0.0625596, 0.1060460, 0.2336470, 0.6747090, 2.1833700", \
                        "0.0399824, 0.0460617, 0.0624783, 0.1058000, 0.2330490, 0.6747040, 2.1822000", \
                        "0.0401723, 0.0462835, 0.0628019, 0.1066010, 0.2336920, 0.6696280, 2.1799100", \
                        "0.0420875, 0.0482830, 0.0647482, 0.1088140, 0.2341240, 0.6718400, 2.1689000", \
                        "0.0502132, 0.0565056, 0.0733945, 0.1181870, 0.2420460, 0.6750780, 2.1614600");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0491994, 0.0565199, 0.0767974, 0.1369060, 0.3398190, 1.0566100, 3.4380500", \
                        "0.0491882, 0.0564952, 0.0768222, 0.1370080, 0.3409730, 1.0535600, 3.4486700", \
                        "0.0491524, 0.0564849, 0.0768131, 0.1365770, 0.3409510, 1.0521600, 3.4459900", \
                        "0.0490883, 0.0564238, 0.0768062, 0.1364280, 0.3403410, 1.0568600, 3.4417300", \
                        "0.0491563, 0.0564887, 0.0768624, 0.1369760, 0.3403690, 1.0537900, 3.4518900", \
                        "0.0524427, 0.0598645, 0.0801874, 0.1399210, 0.3407390, 1.0556700, 3.4410000", \
                        "0.0639058, 0.0722140, 0.0936871, 0.1499970, 0.3455990, 1.0577000, 3.4507900");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
