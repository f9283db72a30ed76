/* anvil_sc_hd anvil_sc_hd__ha_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 49ce12cde34c58d7 */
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
            value : 9.1981600;
            when : "!A&!B";
        }
        leakage_power () {
            value : 5.0096800;
            when : "!A&B";
        }
        leakage_power () {
            value : 4.9799680;
            when : "A&!B";
        }
        leakage_power () {
            value : 5.0024000;
            when : "A&B";
        }
        cell_leakage_power : 6.0475520;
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
            capacitance : 0.0037747;
            direction : "input";
            fall_capacitance : 0.0037663;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037831;
        }
        pin ("B") {
            capacitance : 0.0030440;
            direction : "input";
            fall_capacitance : 0.0030648;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030232;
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
                    values("0.0162622, 0.0147254, 0.0099016, -0.0055857, -0.0571524, -0.2280506, -0.7900474", \
                        "0.0161607, 0.0146915, 0.0099123, -0.0056022, -0.0570908, -0.2276274, -0.7902714", \
                        "0.0161244, 0.0146427, 0.0098791, -0.0056858, -0.0572004, -0.2309074, -0.7900234", \
                        "0.0160466, 0.0145575, 0.0097857, -0.0057803, -0.0573796, -0.2281234, -0.7901754", \
                        "0.0160370, 0.0145230, 0.0097012, -0.0059402, -0.0575636, -0.2282482, -0.7903994", \
                        "0.0168473, 0.0152259, 0.0102013, -0.0056940, -0.0575236, -0.2298706, -0.7913114", \
                        "0.0194362, 0.0176557, 0.0122702, -0.0041950, -0.0564172, -0.2291298, -0.7817674");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0123973, 0.0138836, 0.0187405, 0.0350750, 0.0874544, 0.2587400, 0.8204480", \
                        "0.0123744, 0.0138404, 0.0187400, 0.0348995, 0.0874120, 0.2583656, 0.8200640", \
                        "0.0123119, 0.0137742, 0.0186654, 0.0347991, 0.0873304, 0.2581776, 0.8198640", \
                        "0.0121947, 0.0136558, 0.0185442, 0.0346698, 0.0873688, 0.2582504, 0.8197440", \
                        "0.0121407, 0.0135866, 0.0184370, 0.0344726, 0.0867176, 0.2579792, 0.8201840", \
                        "0.0125187, 0.0139172, 0.0186707, 0.0345685, 0.0868400, 0.2574344, 0.8157040", \
                        "0.0142465, 0.0155291, 0.0200533, 0.0356788, 0.0876072, 0.2585184, 0.8130800");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2434530, 0.2533890, 0.2783140, 0.3343280, 0.4610580, 0.8070340, 1.8837000", \
                        "0.2505650, 0.2605760, 0.2857200, 0.3409460, 0.4671020, 0.8104710, 1.8834300", \
                        "0.2718280, 0.2818270, 0.3070450, 0.3628150, 0.4869120, 0.8313700, 1.9085300", \
                        "0.3340190, 0.3440260, 0.3692340, 0.4251330, 0.5509390, 0.8885510, 1.9622500", \
                        "0.5098860, 0.5202570, 0.5460410, 0.6024840, 0.7294130, 1.0663000, 2.1108300", \
                        "0.8372330, 0.8512270, 0.8857720, 0.9578580, 1.1033100, 1.4575500, 2.5304700", \
                        "1.3221500, 1.3412400, 1.3891800, 1.4897000, 1.6781500, 2.0655900, 3.1528200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2115810, 0.2231290, 0.2523360, 0.3210690, 0.5001200, 1.0526400, 2.8508700", \
                        "0.2193990, 0.2309780, 0.2602520, 0.3285510, 0.5069630, 1.0579300, 2.8548600", \
                        "0.2396410, 0.2512410, 0.2806170, 0.3495350, 0.5257690, 1.0725300, 2.8684400", \
                        "0.2910010, 0.3025900, 0.3319440, 0.4007190, 0.5802920, 1.1324700, 2.9312300", \
                        "0.4206800, 0.4332280, 0.4644970, 0.5355510, 0.7154800, 1.2650100, 3.0492800", \
                        "0.6695280, 0.6854520, 0.7247510, 0.8077050, 0.9966580, 1.5513200, 3.3587000", \
                        "1.0723900, 1.0936900, 1.1486100, 1.2643300, 1.4854500, 2.0464100, 3.8468400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0427229, 0.0491720, 0.0662481, 0.1102820, 0.2383630, 0.6603770, 2.0999900", \
                        "0.0427168, 0.0491548, 0.0662558, 0.1102930, 0.2393060, 0.6612900, 2.1011000", \
                        "0.0427317, 0.0491512, 0.0662952, 0.1105750, 0.2400540, 0.6557240, 2.1035400", \
                        "0.0427349, 0.0491732, 0.0663555, 0.1105650, 0.2390510, 0.6595120, 2.1062100", \
                        "0.0466138, 0.0528452, 0.0692729, 0.1124570, 0.2398250, 0.6568300, 2.1046400", \
                        "0.0744726, 0.0820142, 0.1010910, 0.1452360, 0.2694030, 0.6756810, 2.1033500", \
                        "0.1260360, 0.1359160, 0.1609180, 0.2162040, 0.3401940, 0.7218870, 2.0960200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0490359, 0.0576179, 0.0813291, 0.1510350, 0.3853270, 1.1855300, 3.8439800", \
                        "0.0490390, 0.0576301, 0.0813940, 0.1509610, 0.3845070, 1.1848700, 3.8439700", \
                        "0.0490454, 0.0576290, 0.0813562, 0.1509050, 0.3841660, 1.1859100, 3.8483400", \
                        "0.0490642, 0.0576746, 0.0814423, 0.1508820, 0.3849170, 1.1855500, 3.8519900", \
                        "0.0547607, 0.0636111, 0.0873744, 0.1554000, 0.3865720, 1.1868400, 3.8503700", \
                        "0.0747690, 0.0856550, 0.1119770, 0.1782690, 0.3989670, 1.1874000, 3.8493100", \
                        "0.1153260, 0.1307110, 0.1681810, 0.2451620, 0.4445030, 1.2017300, 3.8431500");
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
                    values("0.0152535, 0.0137465, 0.0089855, -0.0065630, -0.0582292, -0.2317762, -0.7910154", \
                        "0.0152073, 0.0137350, 0.0089646, -0.0065587, -0.0580740, -0.2289850, -0.7912394", \
                        "0.0151708, 0.0136926, 0.0089330, -0.0066052, -0.0582172, -0.2317474, -0.7912234", \
                        "0.0151290, 0.0136454, 0.0088811, -0.0066821, -0.0583380, -0.2290226, -0.7910074", \
                        "0.0152388, 0.0137190, 0.0088823, -0.0067700, -0.0583524, -0.2290954, -0.7914234", \
                        "0.0161082, 0.0144756, 0.0094347, -0.0064890, -0.0582236, -0.2313810, -0.7934234", \
                        "0.0187131, 0.0168939, 0.0115054, -0.0050122, -0.0572460, -0.2281578, -0.7879274");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0126692, 0.0141274, 0.0189892, 0.0352697, 0.0877480, 0.2586880, 0.8206480", \
                        "0.0126333, 0.0140994, 0.0189954, 0.0351631, 0.0876480, 0.2588544, 0.8206800", \
                        "0.0125910, 0.0140522, 0.0189435, 0.0350890, 0.0876968, 0.2586912, 0.8205280", \
                        "0.0125037, 0.0139630, 0.0188497, 0.0349688, 0.0876464, 0.2585368, 0.8198320", \
                        "0.0125966, 0.0140310, 0.0188557, 0.0348504, 0.0870216, 0.2583784, 0.8204640", \
                        "0.0133158, 0.0146879, 0.0193905, 0.0352086, 0.0873944, 0.2584336, 0.8177200", \
                        "0.0157328, 0.0169566, 0.0214226, 0.0368890, 0.0886776, 0.2596904, 0.8155520");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2173020, 0.2270530, 0.2516020, 0.3069300, 0.4322580, 0.7769260, 1.8534800", \
                        "0.2249550, 0.2347820, 0.2595390, 0.3141310, 0.4391480, 0.7806690, 1.8545100", \
                        "0.2462190, 0.2560290, 0.2808440, 0.3358560, 0.4588260, 0.8022550, 1.8763400", \
                        "0.3081420, 0.3179540, 0.3427620, 0.3979240, 0.5227080, 0.8596390, 1.9329700", \
                        "0.4784210, 0.4889490, 0.5151760, 0.5720300, 0.6982840, 1.0383300, 2.0805800", \
                        "0.7778600, 0.7922620, 0.8277550, 0.9016660, 1.0491100, 1.4044200, 2.4709300", \
                        "1.2127700, 1.2323300, 1.2816600, 1.3851900, 1.5783800, 1.9699100, 3.0569400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.1954980, 0.2070440, 0.2362280, 0.3048830, 0.4840100, 1.0342300, 2.8322200", \
                        "0.2022930, 0.2138660, 0.2431300, 0.3113130, 0.4896970, 1.0419000, 2.8395300", \
                        "0.2220940, 0.2336870, 0.2630180, 0.3315900, 0.5090510, 1.0589100, 2.8562800", \
                        "0.2796170, 0.2911990, 0.3205370, 0.3892050, 0.5676590, 1.1118000, 2.9092600", \
                        "0.4271860, 0.4403090, 0.4723670, 0.5437100, 0.7233960, 1.2747300, 3.0642800", \
                        "0.6740700, 0.6919810, 0.7362080, 0.8253100, 1.0156500, 1.5686900, 3.4143300", \
                        "1.0513300, 1.0746400, 1.1353900, 1.2641500, 1.4975700, 2.0578900, 3.8773100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0413914, 0.0477444, 0.0646786, 0.1085570, 0.2380570, 0.6542450, 2.1041900", \
                        "0.0413756, 0.0477452, 0.0647683, 0.1088340, 0.2379490, 0.6599250, 2.1027200", \
                        "0.0413905, 0.0477593, 0.0647746, 0.1088080, 0.2370120, 0.6579540, 2.1019100", \
                        "0.0414176, 0.0477971, 0.0648342, 0.1088200, 0.2380250, 0.6597900, 2.1051600", \
                        "0.0478983, 0.0541829, 0.0706443, 0.1123950, 0.2397300, 0.6617980, 2.0851500", \
                        "0.0776388, 0.0852525, 0.1047430, 0.1498680, 0.2725400, 0.6711700, 2.1037100", \
                        "0.1313210, 0.1413890, 0.1669380, 0.2240230, 0.3484220, 0.7176560, 2.0905000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0490275, 0.0575810, 0.0814024, 0.1510450, 0.3849930, 1.1871600, 3.8523800", \
                        "0.0490471, 0.0576354, 0.0813586, 0.1510040, 0.3852850, 1.1841400, 3.8399700", \
                        "0.0490648, 0.0576263, 0.0813996, 0.1508110, 0.3848780, 1.1835600, 3.8403500", \
                        "0.0490552, 0.0576709, 0.0814324, 0.1508120, 0.3853060, 1.1834600, 3.8429400", \
                        "0.0592637, 0.0678304, 0.0905350, 0.1566150, 0.3869100, 1.1871100, 3.8456300", \
                        "0.0880699, 0.0999912, 0.1282770, 0.1897950, 0.4022270, 1.1893300, 3.8520100", \
                        "0.1357930, 0.1521520, 0.1940900, 0.2755310, 0.4603340, 1.2044600, 3.8462300");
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
                    values("0.0198059, 0.0179354, 0.0125965, -0.0036923, -0.0567131, -0.2328746, -0.8198186", \
                        "0.0194360, 0.0178647, 0.0126746, -0.0034873, -0.0565718, -0.2332189, -0.8198518", \
                        "0.0194149, 0.0177704, 0.0126109, -0.0036089, -0.0566764, -0.2333698, -0.8202438", \
                        "0.0192910, 0.0176090, 0.0124340, -0.0037524, -0.0568918, -0.2338181, -0.8204018", \
                        "0.0192154, 0.0175056, 0.0123329, -0.0039105, -0.0571233, -0.2340926, -0.8200720", \
                        "0.0201570, 0.0183340, 0.0129309, -0.0036191, -0.0570388, -0.2337131, -0.8201053", \
                        "0.0236443, 0.0216709, 0.0157789, -0.0014961, -0.0555297, -0.2326045, -0.8194070");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0116057, 0.0130357, 0.0179215, 0.0348095, 0.0887421, 0.2660890, 0.8528147", \
                        "0.0114604, 0.0129631, 0.0179455, 0.0344890, 0.0885885, 0.2662938, 0.8527827", \
                        "0.0113975, 0.0128902, 0.0178482, 0.0343100, 0.0885341, 0.2659162, 0.8524467", \
                        "0.0113053, 0.0127858, 0.0177386, 0.0341964, 0.0886445, 0.2657018, 0.8521587", \
                        "0.0113453, 0.0127890, 0.0176831, 0.0339751, 0.0876861, 0.2652954, 0.8521587", \
                        "0.0120260, 0.0133910, 0.0181359, 0.0342087, 0.0879757, 0.2640954, 0.8358867", \
                        "0.0148538, 0.0160744, 0.0205220, 0.0361671, 0.0893165, 0.2662186, 0.8363507");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4519510, 0.4637040, 0.4958030, 0.5669220, 0.7184460, 1.0911900, 2.2396200", \
                        "0.4563060, 0.4692390, 0.5015930, 0.5718470, 0.7229250, 1.0945600, 2.2412700", \
                        "0.4738070, 0.4867420, 0.5191650, 0.5902890, 0.7395700, 1.1118400, 2.2568500", \
                        "0.5195920, 0.5323240, 0.5647570, 0.6360570, 0.7873220, 1.1621900, 2.2981200", \
                        "0.6464930, 0.6590030, 0.6914770, 0.7626540, 0.9143930, 1.2883000, 2.3842200", \
                        "0.9317170, 0.9457690, 0.9823600, 1.0614300, 1.2237700, 1.6044900, 2.7648700", \
                        "1.4101100, 1.4280100, 1.4732900, 1.5703000, 1.7597100, 2.1667800, 3.3084900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.2015770, 0.2121520, 0.2392110, 0.3050580, 0.4842440, 1.0534300, 2.9317100", \
                        "0.2101130, 0.2207320, 0.2479580, 0.3132840, 0.4916420, 1.0611000, 2.9380900", \
                        "0.2334680, 0.2441180, 0.2714000, 0.3368750, 0.5129520, 1.0793900, 2.9578700", \
                        "0.2890200, 0.2996650, 0.3269730, 0.3928530, 0.5727800, 1.1444600, 3.0250100", \
                        "0.4209490, 0.4324430, 0.4613930, 0.5291420, 0.7086910, 1.2801200, 3.1404000", \
                        "0.6697360, 0.6844440, 0.7208500, 0.7991570, 0.9856390, 1.5588500, 3.4364800", \
                        "1.0598300, 1.0798600, 1.1312400, 1.2398500, 1.4529600, 2.0275700, 3.8934000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0650246, 0.0727405, 0.0932790, 0.1437170, 0.2777840, 0.7011700, 2.1817300", \
                        "0.0650273, 0.0727255, 0.0932712, 0.1437250, 0.2772570, 0.7057100, 2.1937400", \
                        "0.0650283, 0.0727441, 0.0932914, 0.1436860, 0.2774210, 0.7040600, 2.1801700", \
                        "0.0650241, 0.0727416, 0.0932860, 0.1438400, 0.2771130, 0.7036650, 2.1938300", \
                        "0.0651385, 0.0728917, 0.0934191, 0.1442500, 0.2779980, 0.7055190, 2.1942600", \
                        "0.0813710, 0.0895150, 0.1111820, 0.1633450, 0.2958960, 0.7164750, 2.1898000", \
                        "0.1203890, 0.1295490, 0.1540140, 0.2111200, 0.3456710, 0.7534840, 2.1979500");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0446759, 0.0527030, 0.0758373, 0.1461510, 0.3885930, 1.2245400, 3.9965400", \
                        "0.0447556, 0.0527717, 0.0758352, 0.1459540, 0.3885310, 1.2258900, 4.0099400", \
                        "0.0448077, 0.0528682, 0.0759002, 0.1462340, 0.3880850, 1.2263600, 4.0094900", \
                        "0.0448597, 0.0528936, 0.0759485, 0.1461790, 0.3887180, 1.2261500, 4.0039800", \
                        "0.0499120, 0.0581658, 0.0811673, 0.1495750, 0.3895710, 1.2261300, 4.0028200", \
                        "0.0686735, 0.0784787, 0.1036080, 0.1699310, 0.3990890, 1.2266600, 4.0097600", \
                        "0.1074750, 0.1214880, 0.1567980, 0.2297450, 0.4338240, 1.2346500, 4.0117200");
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
                    values("0.0111173, 0.0096617, 0.0048149, -0.0108578, -0.0640540, -0.2410130, -0.8280154", \
                        "0.0110944, 0.0096185, 0.0048144, -0.0110333, -0.0640964, -0.2413874, -0.8283994", \
                        "0.0110319, 0.0095523, 0.0047398, -0.0111337, -0.0641780, -0.2415754, -0.8285994", \
                        "0.0109147, 0.0094338, 0.0046186, -0.0112630, -0.0641396, -0.2415026, -0.8287194", \
                        "0.0108607, 0.0093647, 0.0045114, -0.0114602, -0.0647908, -0.2417738, -0.8282794", \
                        "0.0112387, 0.0096953, 0.0047451, -0.0113643, -0.0646684, -0.2423186, -0.8327594", \
                        "0.0129665, 0.0113072, 0.0061277, -0.0102540, -0.0639012, -0.2412346, -0.8353834");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0175422, 0.0189474, 0.0238272, 0.0403471, 0.0943560, 0.2717024, 0.8584160", \
                        "0.0174407, 0.0189134, 0.0238379, 0.0403306, 0.0944176, 0.2721256, 0.8581920", \
                        "0.0174044, 0.0188646, 0.0238047, 0.0402470, 0.0943080, 0.2688456, 0.8584400", \
                        "0.0173266, 0.0187794, 0.0237113, 0.0401525, 0.0941288, 0.2716296, 0.8582880", \
                        "0.0173170, 0.0187450, 0.0236268, 0.0399926, 0.0939448, 0.2715048, 0.8580640", \
                        "0.0181273, 0.0194478, 0.0241269, 0.0402388, 0.0939848, 0.2698824, 0.8571520", \
                        "0.0207162, 0.0218776, 0.0261958, 0.0417378, 0.0950912, 0.2706232, 0.8666960");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4260980, 0.4342090, 0.4544110, 0.4994150, 0.6157960, 0.9635050, 2.0843000", \
                        "0.4340040, 0.4421530, 0.4624000, 0.5070140, 0.6224680, 0.9672960, 2.0897000", \
                        "0.4542960, 0.4624640, 0.4828250, 0.5280610, 0.6413690, 0.9833800, 2.1058200", \
                        "0.5051030, 0.5132610, 0.5336040, 0.5787370, 0.6954420, 1.0412700, 2.1731600", \
                        "0.6410830, 0.6491280, 0.6692180, 0.7141670, 0.8306820, 1.1794100, 2.2905200", \
                        "0.9289250, 0.9364040, 0.9550170, 0.9974990, 1.1124400, 1.4584000, 2.6171400", \
                        "1.4298300, 1.4367500, 1.4531200, 1.4891000, 1.6000700, 1.9463300, 3.1022300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4616890, 0.4718160, 0.4971950, 0.5573470, 0.7292280, 1.3053700, 3.1830600", \
                        "0.4688620, 0.4791260, 0.5047530, 0.5640830, 0.7352320, 1.3098800, 3.1892700", \
                        "0.4903590, 0.5006000, 0.5262840, 0.5861650, 0.7554050, 1.3359000, 3.2116500", \
                        "0.5525290, 0.5627700, 0.5884850, 0.6486110, 0.8191680, 1.3838300, 3.2555500", \
                        "0.7291430, 0.7393460, 0.7649950, 0.8250800, 0.9964420, 1.5569900, 3.3993700", \
                        "1.1064100, 1.1163100, 1.1404700, 1.1965200, 1.3640000, 1.9283900, 3.8339600", \
                        "1.6873300, 1.6980000, 1.7220300, 1.7713600, 1.9283600, 2.4864700, 4.3980900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0382474, 0.0442266, 0.0605145, 0.1032820, 0.2295500, 0.6696110, 2.1872500", \
                        "0.0382714, 0.0442218, 0.0605287, 0.1033090, 0.2304730, 0.6725930, 2.1822100", \
                        "0.0382760, 0.0442353, 0.0604874, 0.1029290, 0.2309100, 0.6726230, 2.1785300", \
                        "0.0383068, 0.0442647, 0.0606301, 0.1035000, 0.2296810, 0.6733210, 2.1712900", \
                        "0.0385615, 0.0444445, 0.0609149, 0.1033330, 0.2304770, 0.6722420, 2.1863900", \
                        "0.0405356, 0.0465930, 0.0630115, 0.1054660, 0.2315150, 0.6725020, 2.1752000", \
                        "0.0477419, 0.0534157, 0.0702524, 0.1124800, 0.2360970, 0.6693180, 2.1615800");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0476983, 0.0557169, 0.0786195, 0.1483440, 0.3886630, 1.2253800, 4.0085500", \
                        "0.0477019, 0.0557270, 0.0785490, 0.1481590, 0.3891750, 1.2218800, 3.9982400", \
                        "0.0476933, 0.0557367, 0.0786650, 0.1485870, 0.3888710, 1.2251800, 4.0072100", \
                        "0.0477165, 0.0557290, 0.0785798, 0.1485390, 0.3892140, 1.2213800, 4.0037600", \
                        "0.0479676, 0.0559750, 0.0789433, 0.1487760, 0.3882920, 1.2242300, 3.9974500", \
                        "0.0519771, 0.0599221, 0.0827959, 0.1509980, 0.3899560, 1.2260200, 4.0064300", \
                        "0.0636199, 0.0721691, 0.0958586, 0.1613630, 0.3936510, 1.2220200, 4.0037000");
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
                    values("0.0186256, 0.0167708, 0.0115777, -0.0046206, -0.0579049, -0.2344870, -0.8214314", \
                        "0.0183325, 0.0167466, 0.0115893, -0.0046558, -0.0579987, -0.2344768, -0.8210752", \
                        "0.0183214, 0.0166808, 0.0115154, -0.0047239, -0.0578931, -0.2345120, -0.8214107", \
                        "0.0182395, 0.0165554, 0.0113844, -0.0048123, -0.0579583, -0.2349443, -0.8211693", \
                        "0.0182430, 0.0165394, 0.0113669, -0.0048846, -0.0581177, -0.2350280, -0.8212115", \
                        "0.0197816, 0.0179200, 0.0124239, -0.0042473, -0.0577651, -0.2344550, -0.8206046", \
                        "0.0245213, 0.0224532, 0.0163237, -0.0013470, -0.0556694, -0.2328642, -0.8192310");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0119629, 0.0133913, 0.0183121, 0.0351713, 0.0892349, 0.2664106, 0.8531667", \
                        "0.0118750, 0.0133851, 0.0183793, 0.0349581, 0.0890429, 0.2667146, 0.8534867", \
                        "0.0118456, 0.0133465, 0.0183237, 0.0348045, 0.0891949, 0.2664090, 0.8531987", \
                        "0.0117320, 0.0132198, 0.0181885, 0.0346765, 0.0891709, 0.2661482, 0.8525267", \
                        "0.0117293, 0.0131761, 0.0180778, 0.0343953, 0.0883117, 0.2656490, 0.8523347", \
                        "0.0124162, 0.0137709, 0.0185185, 0.0345997, 0.0884045, 0.2636282, 0.8376467", \
                        "0.0153688, 0.0165656, 0.0210009, 0.0366245, 0.0897949, 0.2668938, 0.8433267");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4167020, 0.4293950, 0.4616260, 0.5326160, 0.6834590, 1.0551100, 2.1984400", \
                        "0.4214770, 0.4342570, 0.4665920, 0.5370250, 0.6873120, 1.0573200, 2.2021500", \
                        "0.4381060, 0.4508980, 0.4833050, 0.5542210, 0.7031210, 1.0720800, 2.2131700", \
                        "0.4902060, 0.5030030, 0.5354120, 0.6065390, 0.7564520, 1.1217800, 2.2582400", \
                        "0.6470200, 0.6598230, 0.6922060, 0.7632840, 0.9141740, 1.2841300, 2.3864300", \
                        "1.0139400, 1.0287900, 1.0659600, 1.1448500, 1.3046400, 1.6824200, 2.8486900", \
                        "1.5694200, 1.5887000, 1.6376700, 1.7409400, 1.9340900, 2.3362900, 3.4942800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.1890750, 0.1995700, 0.2265510, 0.2921940, 0.4712790, 1.0405000, 2.9180800", \
                        "0.1983140, 0.2088690, 0.2359630, 0.3011690, 0.4787640, 1.0480900, 2.9239200", \
                        "0.2215220, 0.2321030, 0.2592940, 0.3247500, 0.4999880, 1.0655900, 2.9409900", \
                        "0.2744700, 0.2850700, 0.3122790, 0.3780570, 0.5577830, 1.1284900, 3.0070800", \
                        "0.3982500, 0.4098110, 0.4389800, 0.5070660, 0.6868280, 1.2533700, 3.1420800", \
                        "0.6287810, 0.6438610, 0.6812170, 0.7610770, 0.9483160, 1.5192400, 3.3752300", \
                        "0.9799900, 1.0004300, 1.0534800, 1.1665900, 1.3851900, 1.9599500, 3.8269400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0650191, 0.0727271, 0.0932606, 0.1438070, 0.2771960, 0.7047520, 2.1800500", \
                        "0.0650256, 0.0727347, 0.0932735, 0.1438340, 0.2771910, 0.7050430, 2.1939500", \
                        "0.0650123, 0.0727349, 0.0932675, 0.1437040, 0.2770900, 0.7059460, 2.1784800", \
                        "0.0650311, 0.0727535, 0.0932928, 0.1436600, 0.2773390, 0.7056930, 2.1939900", \
                        "0.0650891, 0.0728049, 0.0933643, 0.1442560, 0.2780190, 0.7054320, 2.1945300", \
                        "0.0879322, 0.0957344, 0.1161130, 0.1652770, 0.2944860, 0.7111240, 2.1981100", \
                        "0.1420270, 0.1511920, 0.1758270, 0.2307920, 0.3540970, 0.7513910, 2.2049000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0440751, 0.0521079, 0.0752496, 0.1454380, 0.3869910, 1.2233300, 3.9977100", \
                        "0.0441229, 0.0521951, 0.0753016, 0.1452820, 0.3883040, 1.2249600, 4.0064800", \
                        "0.0442792, 0.0522812, 0.0753940, 0.1455420, 0.3882430, 1.2253900, 4.0073900", \
                        "0.0444025, 0.0524259, 0.0754617, 0.1458270, 0.3880370, 1.2256500, 4.0074200", \
                        "0.0500694, 0.0582983, 0.0815443, 0.1500610, 0.3885900, 1.2252300, 3.9989600", \
                        "0.0702578, 0.0805131, 0.1061190, 0.1724640, 0.3998140, 1.2226900, 4.0096200", \
                        "0.1108360, 0.1256220, 0.1626500, 0.2398100, 0.4393590, 1.2322100, 4.0049700");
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
                    values("0.0113892, 0.0099055, 0.0050636, -0.0106631, -0.0637604, -0.2410650, -0.8278154", \
                        "0.0113533, 0.0098774, 0.0050698, -0.0107697, -0.0638604, -0.2408986, -0.8277834", \
                        "0.0113110, 0.0098303, 0.0050179, -0.0108438, -0.0638116, -0.2410618, -0.8279354", \
                        "0.0112237, 0.0097411, 0.0049241, -0.0109640, -0.0638620, -0.2412162, -0.8286314", \
                        "0.0113166, 0.0098090, 0.0049301, -0.0110824, -0.0644868, -0.2413746, -0.8279994", \
                        "0.0120358, 0.0104660, 0.0054649, -0.0107242, -0.0641140, -0.2413194, -0.8307434", \
                        "0.0144528, 0.0127347, 0.0074970, -0.0090438, -0.0628308, -0.2400626, -0.8329114");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0165335, 0.0179684, 0.0229111, 0.0393698, 0.0932792, 0.2679768, 0.8574480", \
                        "0.0164873, 0.0179569, 0.0228902, 0.0393741, 0.0934344, 0.2707680, 0.8572240", \
                        "0.0164508, 0.0179146, 0.0228586, 0.0393276, 0.0932912, 0.2680056, 0.8572400", \
                        "0.0164090, 0.0178673, 0.0228067, 0.0392507, 0.0931704, 0.2707304, 0.8574560", \
                        "0.0165188, 0.0179409, 0.0228079, 0.0391628, 0.0931560, 0.2706576, 0.8570400", \
                        "0.0173882, 0.0186975, 0.0233603, 0.0394438, 0.0932848, 0.2683720, 0.8550400", \
                        "0.0199931, 0.0211158, 0.0254310, 0.0409206, 0.0942624, 0.2715952, 0.8605360");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4094950, 0.4175850, 0.4377040, 0.4826230, 0.5992290, 0.9474330, 2.0745300", \
                        "0.4163350, 0.4244610, 0.4446750, 0.4890890, 0.6048020, 0.9500990, 2.0722900", \
                        "0.4361820, 0.4443190, 0.4646140, 0.5094400, 0.6238280, 0.9669000, 2.0891800", \
                        "0.4931280, 0.5012640, 0.5215660, 0.5665670, 0.6826260, 1.0205700, 2.1450800", \
                        "0.6502340, 0.6580090, 0.6777140, 0.7222270, 0.8383480, 1.1881200, 2.3102100", \
                        "0.9552910, 0.9622640, 0.9788300, 1.0183600, 1.1316800, 1.4755400, 2.6511800", \
                        "1.4506300, 1.4579600, 1.4732200, 1.5037700, 1.6110600, 1.9545100, 3.1207000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4405300, 0.4507800, 0.4764520, 0.5371200, 0.7092350, 1.2917000, 3.1687800", \
                        "0.4484170, 0.4588000, 0.4846940, 0.5445470, 0.7161840, 1.2951300, 3.1721900", \
                        "0.4703550, 0.4806900, 0.5066280, 0.5670020, 0.7358640, 1.3188800, 3.2000200", \
                        "0.5337870, 0.5441230, 0.5701040, 0.6307230, 0.8015030, 1.3694700, 3.2384000", \
                        "0.7105120, 0.7207330, 0.7465260, 0.8070020, 0.9782310, 1.5449600, 3.3844800", \
                        "1.0658500, 1.0757000, 1.0997700, 1.1553900, 1.3214500, 1.8916400, 3.7684700", \
                        "1.6009300, 1.6115000, 1.6356200, 1.6839700, 1.8389300, 2.4047600, 4.2606200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0382331, 0.0441892, 0.0604654, 0.1032700, 0.2304670, 0.6703850, 2.1676700", \
                        "0.0382299, 0.0441994, 0.0604615, 0.1032940, 0.2297210, 0.6722530, 2.1864900", \
                        "0.0382255, 0.0441794, 0.0604944, 0.1027300, 0.2293280, 0.6728040, 2.1854400", \
                        "0.0382537, 0.0442235, 0.0604817, 0.1033030, 0.2302080, 0.6733110, 2.1837800", \
                        "0.0385478, 0.0444876, 0.0609013, 0.1035470, 0.2300290, 0.6716320, 2.1813400", \
                        "0.0408228, 0.0467652, 0.0634969, 0.1056900, 0.2324060, 0.6724900, 2.1720500", \
                        "0.0492629, 0.0560511, 0.0728115, 0.1161280, 0.2364920, 0.6690090, 2.1615300");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0483947, 0.0564170, 0.0792053, 0.1490230, 0.3889970, 1.2256000, 4.0069500", \
                        "0.0484153, 0.0563847, 0.0790882, 0.1489030, 0.3890990, 1.2231600, 3.9956800", \
                        "0.0483893, 0.0563724, 0.0791882, 0.1489030, 0.3895200, 1.2241200, 3.9952300", \
                        "0.0483592, 0.0563173, 0.0790877, 0.1488850, 0.3887510, 1.2255200, 4.0055800", \
                        "0.0484685, 0.0564398, 0.0792739, 0.1491100, 0.3894430, 1.2231900, 4.0066400", \
                        "0.0520288, 0.0601302, 0.0826166, 0.1512070, 0.3901340, 1.2260600, 4.0024200", \
                        "0.0638289, 0.0724487, 0.0953035, 0.1618220, 0.3930830, 1.2258600, 4.0073000");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
