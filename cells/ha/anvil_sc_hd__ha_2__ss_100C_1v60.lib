/* anvil_sc_hd anvil_sc_hd__ha_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 e852f25655134992 */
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
            capacitance : 0.0036092;
            direction : "input";
            fall_capacitance : 0.0035979;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036205;
        }
        pin ("B") {
            capacitance : 0.0030375;
            direction : "input";
            fall_capacitance : 0.0030645;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030105;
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
                    values("0.0164692, 0.0149204, 0.0100866, -0.0054287, -0.0569492, -0.2277658, -0.7896954", \
                        "0.0163776, 0.0148938, 0.0100912, -0.0054341, -0.0570324, -0.2274714, -0.7898394", \
                        "0.0163512, 0.0148608, 0.0100707, -0.0055037, -0.0569748, -0.2310226, -0.7895674", \
                        "0.0162986, 0.0148007, 0.0100081, -0.0055717, -0.0571756, -0.2278498, -0.7897914", \
                        "0.0163166, 0.0147922, 0.0099510, -0.0057098, -0.0573260, -0.2280394, -0.7901674", \
                        "0.0172086, 0.0155714, 0.0105110, -0.0054223, -0.0571508, -0.2297426, -0.7910074", \
                        "0.0199781, 0.0181805, 0.0127238, -0.0038402, -0.0561028, -0.2287778, -0.7795514");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0130806, 0.0145557, 0.0193947, 0.0357196, 0.0881632, 0.2594376, 0.8207440", \
                        "0.0130602, 0.0145166, 0.0193981, 0.0355586, 0.0881256, 0.2591208, 0.8210320", \
                        "0.0130106, 0.0144622, 0.0193349, 0.0354601, 0.0880608, 0.2592440, 0.8208560", \
                        "0.0129162, 0.0143668, 0.0192337, 0.0353612, 0.0881520, 0.2590840, 0.8209280", \
                        "0.0129069, 0.0143415, 0.0191695, 0.0351889, 0.0874640, 0.2586424, 0.8207120", \
                        "0.0133634, 0.0147502, 0.0194728, 0.0353448, 0.0876272, 0.2581080, 0.8156240", \
                        "0.0152511, 0.0165257, 0.0210244, 0.0365871, 0.0884736, 0.2593712, 0.8143200");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2425270, 0.2521440, 0.2766010, 0.3320620, 0.4582520, 0.8039970, 1.8810800", \
                        "0.2497790, 0.2594910, 0.2841190, 0.3388270, 0.4645940, 0.8077350, 1.8816700", \
                        "0.2714070, 0.2810960, 0.3058120, 0.3610770, 0.4845830, 0.8289220, 1.9062600", \
                        "0.3341530, 0.3438540, 0.3685580, 0.4239420, 0.5491980, 0.8867030, 1.9607000", \
                        "0.5105860, 0.5205920, 0.5457880, 0.6016030, 0.7279150, 1.0647400, 2.1101200", \
                        "0.8406280, 0.8540160, 0.8874920, 0.9584440, 1.1025300, 1.4559300, 2.5291200", \
                        "1.3311800, 1.3494000, 1.3955800, 1.4938000, 1.6797300, 2.0655000, 3.1519300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2029120, 0.2135090, 0.2403110, 0.3024590, 0.4596410, 0.9377250, 2.4843600", \
                        "0.2108370, 0.2214650, 0.2483210, 0.3100630, 0.4662690, 0.9427450, 2.4916300", \
                        "0.2312930, 0.2419310, 0.2688970, 0.3312430, 0.4853080, 0.9579860, 2.5062200", \
                        "0.2830670, 0.2937090, 0.3206560, 0.3828530, 0.5404320, 1.0180600, 2.5682900", \
                        "0.4128300, 0.4243750, 0.4532090, 0.5178140, 0.6760800, 1.1511100, 2.6837100", \
                        "0.6598840, 0.6746190, 0.7112400, 0.7880730, 0.9567160, 1.4361200, 2.9957000", \
                        "1.0581900, 1.0777100, 1.1285700, 1.2370900, 1.4410600, 1.9305500, 3.4824800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0430854, 0.0494289, 0.0664311, 0.1104210, 0.2382280, 0.6606350, 2.1023500", \
                        "0.0430802, 0.0494442, 0.0664853, 0.1102830, 0.2390740, 0.6613590, 2.1042300", \
                        "0.0430874, 0.0494384, 0.0665197, 0.1105750, 0.2396040, 0.6558550, 2.1053700", \
                        "0.0431044, 0.0494561, 0.0665227, 0.1105010, 0.2384540, 0.6602040, 2.1055500", \
                        "0.0467204, 0.0528631, 0.0692426, 0.1123950, 0.2396170, 0.6583530, 2.1069700", \
                        "0.0741784, 0.0815693, 0.1005760, 0.1446150, 0.2683170, 0.6752980, 2.1039800", \
                        "0.1251460, 0.1344840, 0.1594060, 0.2144130, 0.3383130, 0.7208970, 2.0954100");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0475989, 0.0552782, 0.0763169, 0.1362730, 0.3360460, 1.0237000, 3.3186300", \
                        "0.0476265, 0.0552957, 0.0762303, 0.1361500, 0.3368090, 1.0207000, 3.3051900", \
                        "0.0476383, 0.0552706, 0.0762218, 0.1365490, 0.3364060, 1.0215100, 3.3092400", \
                        "0.0476490, 0.0552933, 0.0763054, 0.1364000, 0.3365360, 1.0204800, 3.3048900", \
                        "0.0535356, 0.0614444, 0.0825338, 0.1411950, 0.3371400, 1.0210000, 3.3073400", \
                        "0.0738844, 0.0836220, 0.1079860, 0.1660190, 0.3532540, 1.0262100, 3.3082000", \
                        "0.1147860, 0.1288490, 0.1635520, 0.2342110, 0.4036840, 1.0399000, 3.3148700");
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
                    values("0.0156183, 0.0140765, 0.0092719, -0.0062355, -0.0578452, -0.2316578, -0.7903514", \
                        "0.0155683, 0.0140837, 0.0093183, -0.0062254, -0.0578500, -0.2285050, -0.7901354", \
                        "0.0155433, 0.0140490, 0.0092705, -0.0062778, -0.0577860, -0.2318106, -0.7905994", \
                        "0.0155047, 0.0140106, 0.0092245, -0.0063418, -0.0579676, -0.2285618, -0.7905594", \
                        "0.0156290, 0.0140978, 0.0092434, -0.0064280, -0.0580212, -0.2287642, -0.7911354", \
                        "0.0165739, 0.0149266, 0.0098482, -0.0061190, -0.0577708, -0.2312746, -0.7930394", \
                        "0.0193661, 0.0175182, 0.0120784, -0.0045483, -0.0566460, -0.2289058, -0.7859594");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0133170, 0.0147619, 0.0196049, 0.0359001, 0.0884144, 0.2595504, 0.8211680", \
                        "0.0132788, 0.0147372, 0.0196118, 0.0357807, 0.0883184, 0.2595288, 0.8208160", \
                        "0.0132385, 0.0146890, 0.0195614, 0.0357101, 0.0883640, 0.2593624, 0.8211120", \
                        "0.0131522, 0.0146019, 0.0194697, 0.0355843, 0.0883472, 0.2593152, 0.8207920", \
                        "0.0132837, 0.0147038, 0.0195041, 0.0354836, 0.0876488, 0.2589504, 0.8211280", \
                        "0.0140989, 0.0154462, 0.0201104, 0.0359030, 0.0880888, 0.2590760, 0.8177600", \
                        "0.0167434, 0.0179290, 0.0223173, 0.0377221, 0.0894600, 0.2604600, 0.8152720");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.2198720, 0.2293050, 0.2533530, 0.3081610, 0.4328490, 0.7773060, 1.8539200", \
                        "0.2275290, 0.2370500, 0.2612820, 0.3153410, 0.4397610, 0.7805570, 1.8562100", \
                        "0.2488300, 0.2583390, 0.2826220, 0.3371150, 0.4594580, 0.8026540, 1.8769200", \
                        "0.3107860, 0.3203050, 0.3445790, 0.3992310, 0.5233410, 0.8600200, 1.9334300", \
                        "0.4815760, 0.4917530, 0.5173140, 0.5734330, 0.6989520, 1.0386300, 2.0804700", \
                        "0.7835540, 0.7973320, 0.8317480, 0.9042800, 1.0504000, 1.4049800, 2.4715000", \
                        "1.2234200, 1.2420400, 1.2893100, 1.3904700, 1.5810400, 1.9712700, 3.0570100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.1902170, 0.2008150, 0.2275760, 0.2896600, 0.4466930, 0.9231810, 2.4706300", \
                        "0.1970140, 0.2076380, 0.2344970, 0.2961030, 0.4526060, 0.9283090, 2.4765800", \
                        "0.2168110, 0.2274490, 0.2543830, 0.3163670, 0.4718480, 0.9456910, 2.4943300", \
                        "0.2743250, 0.2849650, 0.3118800, 0.3739840, 0.5307110, 0.9987150, 2.5478800", \
                        "0.4206950, 0.4328970, 0.4626710, 0.5278080, 0.6858640, 1.1629100, 2.7014900", \
                        "0.6643030, 0.6807810, 0.7221270, 0.8057100, 0.9762960, 1.4548000, 3.0524200", \
                        "1.0360400, 1.0573700, 1.1135900, 1.2345400, 1.4521500, 1.9421400, 3.5156000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0417122, 0.0479842, 0.0649136, 0.1085470, 0.2376360, 0.6545010, 2.1052900", \
                        "0.0416967, 0.0479952, 0.0647713, 0.1087540, 0.2373720, 0.6570310, 2.1063000", \
                        "0.0417131, 0.0480333, 0.0648079, 0.1086310, 0.2365630, 0.6581520, 2.1025600", \
                        "0.0417332, 0.0480736, 0.0650066, 0.1085650, 0.2374680, 0.6601580, 2.1052500", \
                        "0.0478616, 0.0540377, 0.0705325, 0.1121610, 0.2392750, 0.6620390, 2.0897800", \
                        "0.0771912, 0.0847975, 0.1041730, 0.1491520, 0.2715170, 0.6712300, 2.1043100", \
                        "0.1304280, 0.1398910, 0.1657350, 0.2219040, 0.3459640, 0.7214820, 2.0907900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016436, 0.0054032, 0.0177618, 0.0583882, 0.1919390, 0.6309610");
                    values("0.0476140, 0.0552763, 0.0763173, 0.1361940, 0.3357780, 1.0235800, 3.3185300", \
                        "0.0476212, 0.0552909, 0.0761813, 0.1362500, 0.3365070, 1.0228100, 3.3115600", \
                        "0.0476114, 0.0552744, 0.0762686, 0.1364840, 0.3368130, 1.0223800, 3.3102600", \
                        "0.0476405, 0.0553339, 0.0762100, 0.1366180, 0.3356460, 1.0225700, 3.3098000", \
                        "0.0583419, 0.0661488, 0.0862813, 0.1431750, 0.3384630, 1.0213300, 3.3148000", \
                        "0.0871357, 0.0982766, 0.1242780, 0.1789900, 0.3575660, 1.0265400, 3.3060500", \
                        "0.1356900, 0.1504680, 0.1891870, 0.2649160, 0.4227500, 1.0448700, 3.3144700");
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
                    values("0.0202522, 0.0183290, 0.0130250, -0.0032478, -0.0561940, -0.2331595, -0.8192656", \
                        "0.0198907, 0.0182898, 0.0130500, -0.0032583, -0.0563030, -0.2329005, -0.8192384", \
                        "0.0198786, 0.0182042, 0.0129735, -0.0033484, -0.0565022, -0.2331243, -0.8199539", \
                        "0.0197685, 0.0180436, 0.0128001, -0.0034806, -0.0566156, -0.2334482, -0.8197376", \
                        "0.0196834, 0.0179404, 0.0126983, -0.0036156, -0.0568475, -0.2337464, -0.8197104", \
                        "0.0206942, 0.0188376, 0.0133493, -0.0032988, -0.0567838, -0.2333818, -0.8196336", \
                        "0.0244261, 0.0223498, 0.0163709, -0.0010516, -0.0552175, -0.2322853, -0.8190027");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0128370, 0.0142556, 0.0191191, 0.0359772, 0.0898797, 0.2675210, 0.8536947", \
                        "0.0126935, 0.0141858, 0.0191453, 0.0356594, 0.0897757, 0.2674154, 0.8534867", \
                        "0.0126330, 0.0141149, 0.0190487, 0.0354821, 0.0896749, 0.2670010, 0.8533587", \
                        "0.0125457, 0.0140133, 0.0189453, 0.0353778, 0.0898541, 0.2668250, 0.8531987", \
                        "0.0126170, 0.0140498, 0.0189193, 0.0351689, 0.0887613, 0.2664202, 0.8528947", \
                        "0.0134238, 0.0147661, 0.0194713, 0.0354855, 0.0891901, 0.2654826, 0.8337267", \
                        "0.0165843, 0.0177300, 0.0221055, 0.0376677, 0.0906781, 0.2675898, 0.8363027");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4720920, 0.4837490, 0.5159340, 0.5879430, 0.7417210, 1.1158300, 2.2637400", \
                        "0.4766360, 0.4894390, 0.5218540, 0.5933740, 0.7461190, 1.1204200, 2.2683100", \
                        "0.4944060, 0.5072000, 0.5397040, 0.6117020, 0.7629390, 1.1372100, 2.2829800", \
                        "0.5404430, 0.5530260, 0.5855430, 0.6577280, 0.8111150, 1.1873000, 2.3248800", \
                        "0.6673860, 0.6798050, 0.7123800, 0.7845650, 0.9378310, 1.3147700, 2.4127300", \
                        "0.9592940, 0.9730410, 1.0092800, 1.0887900, 1.2520500, 1.6348800, 2.7994700", \
                        "1.4527400, 1.4699500, 1.5145100, 1.6114400, 1.8025000, 2.2116700, 3.3565600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.2051810, 0.2151540, 0.2405450, 0.3008590, 0.4583380, 0.9489960, 2.5630700", \
                        "0.2135610, 0.2235780, 0.2491310, 0.3089510, 0.4656280, 0.9570780, 2.5742600", \
                        "0.2366290, 0.2466650, 0.2722850, 0.3322430, 0.4863580, 0.9745840, 2.5916000", \
                        "0.2917120, 0.3017500, 0.3273870, 0.3877440, 0.5460720, 1.0390000, 2.6569300", \
                        "0.4237430, 0.4345390, 0.4617500, 0.5240270, 0.6822670, 1.1759800, 2.7723000", \
                        "0.6748120, 0.6885840, 0.7229680, 0.7961880, 0.9627820, 1.4571300, 3.0841800", \
                        "1.0709400, 1.0893400, 1.1374500, 1.2403800, 1.4374600, 1.9362900, 3.5498200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0673701, 0.0751546, 0.0960595, 0.1469000, 0.2810310, 0.7068650, 2.1850600", \
                        "0.0673581, 0.0751646, 0.0960618, 0.1469200, 0.2807300, 0.7087500, 2.1940900", \
                        "0.0673610, 0.0751499, 0.0960232, 0.1472940, 0.2812710, 0.7046270, 2.1836600", \
                        "0.0673812, 0.0751768, 0.0960760, 0.1472180, 0.2811820, 0.7040630, 2.1953100", \
                        "0.0674145, 0.0752462, 0.0962227, 0.1476200, 0.2816460, 0.7085410, 2.1969400", \
                        "0.0829336, 0.0910722, 0.1130500, 0.1656520, 0.2992190, 0.7188950, 2.1955000", \
                        "0.1213290, 0.1304400, 0.1551420, 0.2130020, 0.3491280, 0.7588440, 2.1976300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0448804, 0.0521328, 0.0725528, 0.1331290, 0.3387140, 1.0570800, 3.4500200", \
                        "0.0448884, 0.0521804, 0.0725311, 0.1327280, 0.3393760, 1.0557900, 3.4532100", \
                        "0.0449795, 0.0522136, 0.0726905, 0.1332940, 0.3387930, 1.0561500, 3.4536300", \
                        "0.0450006, 0.0522737, 0.0726492, 0.1334100, 0.3394000, 1.0568300, 3.4541000", \
                        "0.0499107, 0.0573935, 0.0779427, 0.1371370, 0.3400540, 1.0561100, 3.4516400", \
                        "0.0686423, 0.0779555, 0.1007470, 0.1585940, 0.3519560, 1.0552400, 3.4502900", \
                        "0.1081070, 0.1207940, 0.1534010, 0.2216200, 0.3949600, 1.0686100, 3.4413000");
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
                    values("0.0118006, 0.0103338, 0.0054691, -0.0102132, -0.0633452, -0.2403154, -0.8277194", \
                        "0.0117802, 0.0102947, 0.0054725, -0.0103742, -0.0633828, -0.2406322, -0.8274314", \
                        "0.0117306, 0.0102402, 0.0054093, -0.0104727, -0.0634476, -0.2405090, -0.8276074", \
                        "0.0116362, 0.0101449, 0.0053081, -0.0105716, -0.0633564, -0.2406690, -0.8275354", \
                        "0.0116269, 0.0101196, 0.0052439, -0.0107439, -0.0640444, -0.2411106, -0.8277514", \
                        "0.0120834, 0.0105282, 0.0055472, -0.0105880, -0.0638812, -0.2416450, -0.8328394", \
                        "0.0139711, 0.0123038, 0.0070988, -0.0093457, -0.0630348, -0.2403818, -0.8341434");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0177492, 0.0191423, 0.0240122, 0.0405041, 0.0945592, 0.2719872, 0.8587680", \
                        "0.0176576, 0.0191157, 0.0240168, 0.0404987, 0.0944760, 0.2722816, 0.8586240", \
                        "0.0176312, 0.0190827, 0.0239963, 0.0404291, 0.0945336, 0.2687304, 0.8588960", \
                        "0.0175786, 0.0190226, 0.0239337, 0.0403611, 0.0943328, 0.2719032, 0.8586720", \
                        "0.0175966, 0.0190141, 0.0238766, 0.0402230, 0.0941824, 0.2717136, 0.8582960", \
                        "0.0184886, 0.0197933, 0.0244366, 0.0405105, 0.0943576, 0.2700104, 0.8574560", \
                        "0.0212581, 0.0224024, 0.0266494, 0.0420926, 0.0954056, 0.2709752, 0.8689120");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4337860, 0.4419500, 0.4626390, 0.5086560, 0.6249550, 0.9764590, 2.0968100", \
                        "0.4418170, 0.4500100, 0.4707720, 0.5163570, 0.6317720, 0.9788830, 2.1012800", \
                        "0.4623480, 0.4705540, 0.4914340, 0.5375870, 0.6509900, 0.9931100, 2.1150600", \
                        "0.5135880, 0.5217980, 0.5426570, 0.5887730, 0.7053450, 1.0520300, 2.1819700", \
                        "0.6502430, 0.6583170, 0.6789300, 0.7246910, 0.8411050, 1.1896600, 2.3030800", \
                        "0.9395170, 0.9471090, 0.9662610, 1.0094700, 1.1239500, 1.4702200, 2.6256900", \
                        "1.4428100, 1.4499600, 1.4673800, 1.5037700, 1.6133000, 1.9578500, 3.1126100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4610950, 0.4706110, 0.4944700, 0.5493180, 0.6990810, 1.1964400, 2.8159300", \
                        "0.4684020, 0.4780920, 0.5021260, 0.5562040, 0.7058560, 1.1997100, 2.8148000", \
                        "0.4903030, 0.4999550, 0.5240720, 0.5786850, 0.7259790, 1.2277600, 2.8435300", \
                        "0.5530730, 0.5627300, 0.5868780, 0.6417290, 0.7907600, 1.2746200, 2.8871800", \
                        "0.7300650, 0.7396820, 0.7637630, 0.8185880, 0.9677730, 1.4502500, 3.0276600", \
                        "1.1084500, 1.1177400, 1.1405000, 1.1915300, 1.3373300, 1.8237400, 3.4731600", \
                        "1.6920600, 1.7020600, 1.7247900, 1.7700200, 1.9061400, 2.3878100, 4.0419300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0396459, 0.0456536, 0.0619977, 0.1051370, 0.2309740, 0.6697650, 2.1869400", \
                        "0.0396528, 0.0456578, 0.0620978, 0.1052260, 0.2328240, 0.6726220, 2.1762200", \
                        "0.0396574, 0.0456744, 0.0620771, 0.1054050, 0.2324600, 0.6736050, 2.1810000", \
                        "0.0396936, 0.0457195, 0.0619901, 0.1050300, 0.2322420, 0.6732210, 2.1707800", \
                        "0.0399203, 0.0458741, 0.0624569, 0.1059280, 0.2316980, 0.6724370, 2.1683700", \
                        "0.0414368, 0.0476133, 0.0643779, 0.1075520, 0.2342490, 0.6736060, 2.1751300", \
                        "0.0484137, 0.0541615, 0.0715858, 0.1154260, 0.2368570, 0.6692480, 2.1621300");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0477774, 0.0550657, 0.0754390, 0.1357490, 0.3385200, 1.0562000, 3.4391300", \
                        "0.0477760, 0.0550222, 0.0755146, 0.1355790, 0.3400360, 1.0550800, 3.4500300", \
                        "0.0477558, 0.0550229, 0.0754859, 0.1359060, 0.3400340, 1.0527300, 3.4377400", \
                        "0.0477443, 0.0550303, 0.0755627, 0.1359480, 0.3397890, 1.0547900, 3.4390400", \
                        "0.0479978, 0.0553285, 0.0756934, 0.1359970, 0.3393490, 1.0516500, 3.4489800", \
                        "0.0520446, 0.0594912, 0.0797267, 0.1391080, 0.3404400, 1.0555600, 3.4385700", \
                        "0.0637465, 0.0720511, 0.0929839, 0.1504640, 0.3449860, 1.0550200, 3.4408900");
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
                    values("0.0195475, 0.0175997, 0.0123743, -0.0039244, -0.0568527, -0.2335678, -0.8203746", \
                        "0.0192280, 0.0176370, 0.0123929, -0.0038449, -0.0570183, -0.2336206, -0.8197333", \
                        "0.0192526, 0.0175672, 0.0123193, -0.0039627, -0.0570807, -0.2339819, -0.8206363", \
                        "0.0191611, 0.0174455, 0.0121957, -0.0040891, -0.0572289, -0.2341186, -0.8202408", \
                        "0.0191538, 0.0174188, 0.0121746, -0.0041537, -0.0574022, -0.2342717, -0.8203586", \
                        "0.0207630, 0.0188679, 0.0132929, -0.0034795, -0.0570820, -0.2337398, -0.8198533", \
                        "0.0258858, 0.0237532, 0.0175055, -0.0003815, -0.0548843, -0.2321134, -0.8184434");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0127982, 0.0142164, 0.0191133, 0.0359660, 0.0900269, 0.2670490, 0.8540787", \
                        "0.0127095, 0.0142104, 0.0191882, 0.0357461, 0.0898477, 0.2674458, 0.8540147", \
                        "0.0126811, 0.0141698, 0.0191301, 0.0355909, 0.0899677, 0.2671674, 0.8536947", \
                        "0.0125687, 0.0140453, 0.0189946, 0.0354597, 0.0899949, 0.2669194, 0.8531667", \
                        "0.0125919, 0.0140295, 0.0189063, 0.0351871, 0.0889997, 0.2663146, 0.8528147", \
                        "0.0134001, 0.0147360, 0.0194437, 0.0354657, 0.0892013, 0.2644202, 0.8351187", \
                        "0.0166922, 0.0178221, 0.0221948, 0.0376946, 0.0907453, 0.2677162, 0.8413427");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4389030, 0.4514430, 0.4837410, 0.5557030, 0.7087600, 1.0825900, 2.2266800", \
                        "0.4436750, 0.4563130, 0.4887080, 0.5601100, 0.7123310, 1.0849400, 2.2307200", \
                        "0.4603010, 0.4729610, 0.5054280, 0.5772980, 0.7281630, 1.0999900, 2.2421400", \
                        "0.5122780, 0.5249410, 0.5574450, 0.6294310, 0.7815330, 1.1491500, 2.2872300", \
                        "0.6688270, 0.6814900, 0.7139830, 0.7860470, 0.9387350, 1.3114500, 2.4165600", \
                        "1.0447200, 1.0591900, 1.0959200, 1.1750700, 1.3364900, 1.7154700, 2.8828100", \
                        "1.6202400, 1.6388000, 1.6867400, 1.7898400, 1.9845300, 2.3893200, 3.5464200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.1919840, 0.2018660, 0.2271510, 0.2872620, 0.4441690, 0.9348380, 2.5475200", \
                        "0.2012390, 0.2111780, 0.2365780, 0.2961890, 0.4524140, 0.9434470, 2.5601200", \
                        "0.2244500, 0.2344170, 0.2599200, 0.3198510, 0.4735260, 0.9610730, 2.5781600", \
                        "0.2773430, 0.2873210, 0.3128530, 0.3731040, 0.5312150, 1.0237700, 2.6403300", \
                        "0.4017750, 0.4126480, 0.4400340, 0.5026410, 0.6607190, 1.1508500, 2.7708400", \
                        "0.6351790, 0.6492220, 0.6844020, 0.7591670, 0.9267310, 1.4196600, 3.0251400", \
                        "0.9932830, 1.0121100, 1.0615500, 1.1684900, 1.3711800, 1.8724200, 3.4796100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0673624, 0.0751591, 0.0960599, 0.1469130, 0.2819220, 0.7054250, 2.1830200", \
                        "0.0673648, 0.0751479, 0.0960571, 0.1469220, 0.2819100, 0.7082810, 2.1952000", \
                        "0.0673551, 0.0751666, 0.0960221, 0.1472300, 0.2818000, 0.7081530, 2.1821700", \
                        "0.0673688, 0.0751628, 0.0960667, 0.1473230, 0.2806780, 0.7078090, 2.1954400", \
                        "0.0674393, 0.0752092, 0.0961798, 0.1475760, 0.2817340, 0.7086480, 2.1971000", \
                        "0.0889068, 0.0966757, 0.1174470, 0.1671670, 0.2968700, 0.7168160, 2.2007400", \
                        "0.1431470, 0.1519920, 0.1769890, 0.2332660, 0.3592930, 0.7575920, 2.2035000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0441140, 0.0514034, 0.0718305, 0.1322410, 0.3377700, 1.0562000, 3.4469500", \
                        "0.0441639, 0.0514133, 0.0718524, 0.1325020, 0.3386850, 1.0547400, 3.4390400", \
                        "0.0443388, 0.0515960, 0.0721217, 0.1323590, 0.3389710, 1.0554400, 3.4498200", \
                        "0.0444684, 0.0517097, 0.0722063, 0.1329180, 0.3380970, 1.0557000, 3.4531000", \
                        "0.0500408, 0.0576297, 0.0782882, 0.1375460, 0.3398920, 1.0537900, 3.4504800", \
                        "0.0701710, 0.0796413, 0.1031680, 0.1613180, 0.3536860, 1.0561500, 3.4469400", \
                        "0.1113440, 0.1247360, 0.1590760, 0.2306610, 0.4016580, 1.0699900, 3.4427400");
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
                    values("0.0120370, 0.0105400, 0.0056793, -0.0100327, -0.0630940, -0.2402026, -0.8272954", \
                        "0.0119988, 0.0105153, 0.0056862, -0.0101521, -0.0631900, -0.2402242, -0.8276474", \
                        "0.0119585, 0.0104671, 0.0056358, -0.0102227, -0.0631444, -0.2403906, -0.8273514", \
                        "0.0118722, 0.0103800, 0.0055441, -0.0103485, -0.0631612, -0.2404378, -0.8276714", \
                        "0.0120037, 0.0104819, 0.0055785, -0.0104492, -0.0638596, -0.2408026, -0.8273354", \
                        "0.0128189, 0.0112242, 0.0061848, -0.0100298, -0.0634196, -0.2406770, -0.8307034", \
                        "0.0154634, 0.0137071, 0.0083917, -0.0082107, -0.0620484, -0.2392930, -0.8331914");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0168983, 0.0182984, 0.0231975, 0.0396973, 0.0936632, 0.2680952, 0.8581120", \
                        "0.0168483, 0.0183056, 0.0232439, 0.0397074, 0.0936584, 0.2712480, 0.8583280", \
                        "0.0168233, 0.0182709, 0.0231961, 0.0396550, 0.0937224, 0.2679424, 0.8578640", \
                        "0.0167847, 0.0182325, 0.0231501, 0.0395910, 0.0935408, 0.2711912, 0.8579040", \
                        "0.0169090, 0.0183198, 0.0231690, 0.0395048, 0.0934872, 0.2709888, 0.8573280", \
                        "0.0178539, 0.0191486, 0.0237738, 0.0398138, 0.0937376, 0.2684784, 0.8554240", \
                        "0.0206461, 0.0217401, 0.0260040, 0.0413845, 0.0948624, 0.2708472, 0.8625040");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4205770, 0.4287280, 0.4493510, 0.4952340, 0.6118200, 0.9616200, 2.0835100", \
                        "0.4274440, 0.4356200, 0.4563280, 0.5017040, 0.6173020, 0.9622000, 2.0843400", \
                        "0.4472980, 0.4554920, 0.4762790, 0.5220220, 0.6363720, 0.9789680, 2.1014400", \
                        "0.5042310, 0.5124140, 0.5332160, 0.5791470, 0.6951160, 1.0325900, 2.1573800", \
                        "0.6613430, 0.6691910, 0.6893660, 0.7347740, 0.8506660, 1.2005300, 2.3231300", \
                        "0.9671400, 0.9742770, 0.9916790, 1.0316500, 1.1442000, 1.4887800, 2.6624100", \
                        "1.4650700, 1.4726500, 1.4896200, 1.5211700, 1.6255900, 1.9668100, 3.1306300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.4426640, 0.4523210, 0.4763960, 0.5318140, 0.6818630, 1.1854700, 2.8019700", \
                        "0.4505580, 0.4603720, 0.4846820, 0.5392800, 0.6888500, 1.1865600, 2.8006500", \
                        "0.4725840, 0.4823280, 0.5066840, 0.5617840, 0.7088960, 1.2123500, 2.8294000", \
                        "0.5361220, 0.5458820, 0.5702710, 0.6256140, 0.7742860, 1.2627000, 2.8719500", \
                        "0.7130650, 0.7227210, 0.7469390, 0.8021570, 0.9513340, 1.4379100, 3.0168700", \
                        "1.0695500, 1.0788600, 1.1015000, 1.1521200, 1.2967000, 1.7877600, 3.4121400", \
                        "1.6068000, 1.6165700, 1.6395100, 1.6835600, 1.8175600, 2.2965500, 3.9136200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0396073, 0.0456193, 0.0619655, 0.1051760, 0.2318000, 0.6703120, 2.1867900", \
                        "0.0396237, 0.0455983, 0.0619493, 0.1052370, 0.2320510, 0.6745980, 2.1839600", \
                        "0.0396083, 0.0455667, 0.0620123, 0.1052610, 0.2328010, 0.6746660, 2.1826000", \
                        "0.0396394, 0.0456162, 0.0621076, 0.1055090, 0.2315670, 0.6747840, 2.1819600", \
                        "0.0399103, 0.0458871, 0.0622539, 0.1052270, 0.2323410, 0.6713380, 2.1863200", \
                        "0.0417530, 0.0480506, 0.0646743, 0.1076180, 0.2332300, 0.6730260, 2.1711800", \
                        "0.0497777, 0.0566972, 0.0733688, 0.1164340, 0.2397790, 0.6695630, 2.1618900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016547, 0.0054762, 0.0181232, 0.0599777, 0.1984930, 0.6569010");
                    values("0.0485448, 0.0558011, 0.0761297, 0.1362900, 0.3402650, 1.0537200, 3.4389900", \
                        "0.0485592, 0.0557947, 0.0760701, 0.1360920, 0.3389130, 1.0520900, 3.4439200", \
                        "0.0485286, 0.0557408, 0.0760040, 0.1363510, 0.3397420, 1.0515500, 3.4494800", \
                        "0.0484690, 0.0557354, 0.0759521, 0.1363900, 0.3392350, 1.0568900, 3.4407100", \
                        "0.0486348, 0.0558493, 0.0760652, 0.1363270, 0.3403310, 1.0560700, 3.4539600", \
                        "0.0520204, 0.0594199, 0.0797804, 0.1390120, 0.3402790, 1.0530800, 3.4442600", \
                        "0.0632117, 0.0717863, 0.0933865, 0.1496760, 0.3457830, 1.0572300, 3.4537100");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
