/* anvil_sc_hd anvil_sc_hd__maj3_2, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__maj3_2.
   netlist sha256 6f037429fd83db28 */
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
    cell ("anvil_sc_hd__maj3_2") {
        area : 12.5120;
        leakage_power () {
            value : 5.6550880;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 5.6636960;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 5.6602880;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.9419680;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 5.6551040;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 2.4855040;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 2.1315680;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.5455552;
            when : "A&B&C";
        }
        cell_leakage_power : 3.8423464;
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
            capacitance : 0.0040544;
            direction : "input";
            fall_capacitance : 0.0040652;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040437;
        }
        pin ("B") {
            capacitance : 0.0036105;
            direction : "input";
            fall_capacitance : 0.0036231;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035979;
        }
        pin ("C") {
            capacitance : 0.0017468;
            direction : "input";
            fall_capacitance : 0.0017536;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017399;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            max_capacitance : 0.6462200;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0223475, 0.0205308, 0.0155447, -0.0000716, -0.0525330, -0.2268802, -0.8030059", \
                        "0.0219917, 0.0205074, 0.0156400, -0.0000439, -0.0523047, -0.2268022, -0.8025987", \
                        "0.0219635, 0.0204372, 0.0155267, -0.0001985, -0.0525881, -0.2271032, -0.8027390", \
                        "0.0218206, 0.0202564, 0.0153533, -0.0004090, -0.0526837, -0.2271910, -0.8034493", \
                        "0.0218694, 0.0202436, 0.0152717, -0.0006337, -0.0530465, -0.2271338, -0.8032680", \
                        "0.0231378, 0.0213965, 0.0161469, -0.0000956, -0.0527642, -0.2269726, -0.8030771", \
                        "0.0280805, 0.0261421, 0.0203579, 0.0033601, -0.0499138, -0.2243194, -0.7998374");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0110445, 0.0124510, 0.0174272, 0.0340343, 0.0872838, 0.2624768, 0.8388704", \
                        "0.0108517, 0.0123349, 0.0172464, 0.0336006, 0.0873094, 0.2622688, 0.8382624", \
                        "0.0107300, 0.0121986, 0.0170939, 0.0333419, 0.0868438, 0.2618640, 0.8377024", \
                        "0.0105394, 0.0119963, 0.0168802, 0.0331182, 0.0869622, 0.2613728, 0.8374304", \
                        "0.0105570, 0.0119736, 0.0167963, 0.0328687, 0.0856950, 0.2608272, 0.8373344", \
                        "0.0115638, 0.0129052, 0.0175583, 0.0333931, 0.0864198, 0.2614864, 0.8335744", \
                        "0.0158766, 0.0170556, 0.0213901, 0.0367510, 0.0891190, 0.2643888, 0.8324704");
                }
                when : "!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.3098920, 0.3192020, 0.3455570, 0.4054060, 0.5385890, 0.8886290, 2.0026300", \
                        "0.3150970, 0.3256420, 0.3522150, 0.4115130, 0.5441180, 0.8963060, 2.0097200", \
                        "0.3317560, 0.3422420, 0.3688710, 0.4286330, 0.5603860, 0.9120370, 2.0260500", \
                        "0.3744240, 0.3847250, 0.4113360, 0.4710750, 0.6040360, 0.9600750, 2.0587900", \
                        "0.4896640, 0.5002200, 0.5278210, 0.5886690, 0.7223370, 1.0705600, 2.1440700", \
                        "0.6936710, 0.7063970, 0.7390840, 0.8102070, 0.9583390, 1.3216500, 2.4319600", \
                        "0.9660610, 0.9826230, 1.0248000, 1.1156100, 1.2921600, 1.6778800, 2.8177100");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2186460, 0.2288580, 0.2547240, 0.3156310, 0.4720480, 0.9576380, 2.5444900", \
                        "0.2259410, 0.2362010, 0.2622260, 0.3224560, 0.4781540, 0.9625680, 2.5519900", \
                        "0.2465120, 0.2567740, 0.2828580, 0.3436720, 0.4966990, 0.9775830, 2.5665100", \
                        "0.2982490, 0.3085210, 0.3346050, 0.3953710, 0.5523730, 1.0388700, 2.6263600", \
                        "0.4302520, 0.4412840, 0.4689380, 0.5316780, 0.6888950, 1.1769400, 2.7461000", \
                        "0.6898230, 0.7037770, 0.7384080, 0.8116460, 0.9770720, 1.4637100, 3.0906400", \
                        "1.1394600, 1.1581000, 1.2059800, 1.3073200, 1.5005700, 1.9950200, 3.6024400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0482644, 0.0550428, 0.0731685, 0.1190770, 0.2483710, 0.6726870, 2.1352900", \
                        "0.0482784, 0.0550302, 0.0731683, 0.1191370, 0.2466130, 0.6737010, 2.1461900", \
                        "0.0482879, 0.0550467, 0.0731868, 0.1190900, 0.2458620, 0.6756240, 2.1490400", \
                        "0.0482963, 0.0550412, 0.0731811, 0.1192570, 0.2483050, 0.6756340, 2.1432200", \
                        "0.0520815, 0.0588614, 0.0768696, 0.1217120, 0.2483060, 0.6742590, 2.1454200", \
                        "0.0693821, 0.0770097, 0.0968651, 0.1455490, 0.2717050, 0.6881780, 2.1544600", \
                        "0.1077460, 0.1168430, 0.1405810, 0.1949200, 0.3200660, 0.7226370, 2.1613400");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0463153, 0.0536057, 0.0741167, 0.1340070, 0.3370630, 1.0430000, 3.3960400", \
                        "0.0463345, 0.0536604, 0.0741530, 0.1337750, 0.3358470, 1.0421400, 3.3964500", \
                        "0.0463439, 0.0536593, 0.0740893, 0.1342070, 0.3355050, 1.0428900, 3.3979700", \
                        "0.0463448, 0.0537232, 0.0741859, 0.1336800, 0.3366530, 1.0428300, 3.3949400", \
                        "0.0513594, 0.0589692, 0.0794841, 0.1380420, 0.3380380, 1.0426900, 3.3876700", \
                        "0.0700871, 0.0792827, 0.1019340, 0.1593160, 0.3503290, 1.0434700, 3.3960000", \
                        "0.1082170, 0.1211600, 0.1525690, 0.2185010, 0.3892010, 1.0539300, 3.3918400");
                }
                sdf_cond : "!B && C";
                when : "!B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0212923, 0.0194985, 0.0146483, -0.0013441, -0.0532719, -0.2279430, -0.8039086", \
                        "0.0209947, 0.0195394, 0.0146282, -0.0010017, -0.0532943, -0.2280629, -0.8043176", \
                        "0.0210258, 0.0194932, 0.0146221, -0.0011543, -0.0533929, -0.2278056, -0.8034139", \
                        "0.0209272, 0.0193671, 0.0144760, -0.0012789, -0.0535570, -0.2281002, -0.8040830", \
                        "0.0209984, 0.0193889, 0.0144248, -0.0014636, -0.0538889, -0.2280755, -0.8041744", \
                        "0.0222138, 0.0204914, 0.0152354, -0.0010101, -0.0536961, -0.2279398, -0.8041781", \
                        "0.0271392, 0.0251940, 0.0193810, 0.0023383, -0.0509658, -0.2254227, -0.8010781");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0123039, 0.0135924, 0.0185258, 0.0351164, 0.0884518, 0.2643664, 0.8399264", \
                        "0.0118870, 0.0133744, 0.0182787, 0.0346273, 0.0883830, 0.2634336, 0.8393344", \
                        "0.0117183, 0.0131915, 0.0180693, 0.0343081, 0.0878278, 0.2629024, 0.8391584", \
                        "0.0115090, 0.0129566, 0.0178239, 0.0340748, 0.0880390, 0.2624208, 0.8386784", \
                        "0.0115425, 0.0129379, 0.0177515, 0.0338046, 0.0866918, 0.2617856, 0.8383744", \
                        "0.0126628, 0.0139855, 0.0186303, 0.0344489, 0.0874614, 0.2626848, 0.8350144", \
                        "0.0171800, 0.0183596, 0.0226967, 0.0380420, 0.0904134, 0.2659104, 0.8343904");
                }
                when : "B&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.3008090, 0.3089880, 0.3352030, 0.3950220, 0.5288530, 0.8800900, 1.9937000", \
                        "0.3053840, 0.3160390, 0.3425470, 0.4019470, 0.5351720, 0.8876590, 1.9999900", \
                        "0.3240130, 0.3345770, 0.3611750, 0.4209020, 0.5524100, 0.9054650, 2.0192500", \
                        "0.3693510, 0.3795400, 0.4060200, 0.4658510, 0.5995250, 0.9562690, 2.0566300", \
                        "0.4856290, 0.4959240, 0.5235730, 0.5846100, 0.7189890, 1.0679700, 2.1428000", \
                        "0.6847340, 0.6973830, 0.7303740, 0.8024880, 0.9521650, 1.3171100, 2.4277700", \
                        "0.9405970, 0.9574510, 1.0005800, 1.0938800, 1.2749100, 1.6645500, 2.7999600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2203370, 0.2307230, 0.2569160, 0.3179950, 0.4748140, 0.9599010, 2.5477500", \
                        "0.2273320, 0.2377190, 0.2640170, 0.3245420, 0.4803880, 0.9655890, 2.5560100", \
                        "0.2459320, 0.2563380, 0.2826810, 0.3437700, 0.4983390, 0.9793780, 2.5692000", \
                        "0.2961030, 0.3065070, 0.3328400, 0.3938670, 0.5509170, 1.0369000, 2.6259300", \
                        "0.4278750, 0.4390090, 0.4668490, 0.5297220, 0.6871890, 1.1751000, 2.7473200", \
                        "0.6908860, 0.7048500, 0.7393510, 0.8119490, 0.9767020, 1.4636700, 3.0958400", \
                        "1.1552600, 1.1738200, 1.2213200, 1.3204500, 1.5099300, 2.0033000, 3.6142900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0477663, 0.0545495, 0.0727041, 0.1187880, 0.2481060, 0.6752840, 2.1443200", \
                        "0.0477658, 0.0545235, 0.0727019, 0.1186300, 0.2478690, 0.6724690, 2.1468500", \
                        "0.0477693, 0.0545496, 0.0727783, 0.1187470, 0.2473080, 0.6755290, 2.1483700", \
                        "0.0477886, 0.0545750, 0.0727498, 0.1189630, 0.2478900, 0.6754190, 2.1438500", \
                        "0.0518494, 0.0587240, 0.0768368, 0.1216510, 0.2489050, 0.6736630, 2.1446600", \
                        "0.0700723, 0.0778210, 0.0980730, 0.1470120, 0.2721880, 0.6889410, 2.1532800", \
                        "0.1105060, 0.1196360, 0.1440940, 0.1998240, 0.3285630, 0.7281250, 2.1643700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0473208, 0.0547019, 0.0750850, 0.1345400, 0.3375600, 1.0425400, 3.3915900", \
                        "0.0472700, 0.0546434, 0.0750208, 0.1344370, 0.3364740, 1.0432800, 3.3973500", \
                        "0.0472695, 0.0546203, 0.0749810, 0.1348600, 0.3363930, 1.0436500, 3.3983900", \
                        "0.0472564, 0.0545937, 0.0749259, 0.1343600, 0.3374660, 1.0432200, 3.3977100", \
                        "0.0522152, 0.0596791, 0.0801489, 0.1386260, 0.3385820, 1.0435000, 3.3885900", \
                        "0.0705630, 0.0795961, 0.1018020, 0.1585000, 0.3499800, 1.0440800, 3.3961900", \
                        "0.1079900, 0.1207530, 0.1515650, 0.2139180, 0.3855590, 1.0536400, 3.3930800");
                }
                sdf_cond : "B && !C";
                when : "B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0210637, 0.0193602, 0.0143213, -0.0015989, -0.0535745, -0.2280029, -0.8038507", \
                        "0.0208408, 0.0193433, 0.0144543, -0.0012433, -0.0535916, -0.2280779, -0.8039322", \
                        "0.0207706, 0.0192351, 0.0143483, -0.0014098, -0.0536743, -0.2284538, -0.8040506", \
                        "0.0205864, 0.0190153, 0.0141082, -0.0016588, -0.0540165, -0.2285944, -0.8045714", \
                        "0.0207350, 0.0191167, 0.0141275, -0.0017932, -0.0542708, -0.2282899, -0.8045890", \
                        "0.0229088, 0.0210953, 0.0157090, -0.0006943, -0.0534858, -0.2276115, -0.8034923", \
                        "0.0293338, 0.0273081, 0.0212920, 0.0039257, -0.0495957, -0.2241149, -0.8001376");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0100761, 0.0115603, 0.0165744, 0.0331361, 0.0865830, 0.2617872, 0.8369824", \
                        "0.0100427, 0.0115254, 0.0164629, 0.0328753, 0.0864886, 0.2613008, 0.8373184", \
                        "0.0099216, 0.0113981, 0.0163248, 0.0326291, 0.0863846, 0.2608720, 0.8369664", \
                        "0.0096750, 0.0111486, 0.0160682, 0.0323783, 0.0861878, 0.2605296, 0.8362144", \
                        "0.0096748, 0.0111132, 0.0159463, 0.0320543, 0.0852150, 0.2598416, 0.8360384", \
                        "0.0107624, 0.0121166, 0.0167770, 0.0326164, 0.0856118, 0.2589936, 0.8288064", \
                        "0.0154539, 0.0166164, 0.0209315, 0.0362855, 0.0886214, 0.2630832, 0.8259744");
                }
                when : "!A&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2943630, 0.3046880, 0.3312920, 0.3907370, 0.5231830, 0.8738110, 1.9878400", \
                        "0.2999200, 0.3103050, 0.3368660, 0.3963030, 0.5280830, 0.8790790, 1.9903800", \
                        "0.3155160, 0.3258830, 0.3524900, 0.4120760, 0.5437200, 0.8939550, 2.0057000", \
                        "0.3630800, 0.3734430, 0.4000370, 0.4596730, 0.5916400, 0.9388970, 2.0420200", \
                        "0.5048250, 0.5154750, 0.5425690, 0.6026930, 0.7354320, 1.0812000, 2.1611700", \
                        "0.7452330, 0.7588040, 0.7928630, 0.8650360, 1.0116700, 1.3727800, 2.4680300", \
                        "1.0262900, 1.0439500, 1.0891700, 1.1857900, 1.3666800, 1.7486800, 2.8827600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1884420, 0.1991590, 0.2267250, 0.2904660, 0.4496620, 0.9333140, 2.5204400", \
                        "0.1966320, 0.2073940, 0.2350110, 0.2983960, 0.4567920, 0.9412100, 2.5287600", \
                        "0.2171820, 0.2279400, 0.2556160, 0.3194540, 0.4753610, 0.9566970, 2.5444800", \
                        "0.2684950, 0.2791840, 0.3067300, 0.3704100, 0.5302200, 1.0164400, 2.6058600", \
                        "0.3946520, 0.4057600, 0.4343500, 0.5008790, 0.6622420, 1.1451100, 2.7389100", \
                        "0.6343720, 0.6485940, 0.6841340, 0.7600220, 0.9318940, 1.4222100, 3.0109500", \
                        "1.0413400, 1.0601900, 1.1095900, 1.2156000, 1.4183100, 1.9191800, 3.5173600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0482895, 0.0550441, 0.0731759, 0.1191400, 0.2474860, 0.6755280, 2.1486300", \
                        "0.0482847, 0.0550537, 0.0731694, 0.1191540, 0.2483400, 0.6729490, 2.1455400", \
                        "0.0482803, 0.0550577, 0.0731732, 0.1190910, 0.2482120, 0.6753560, 2.1501700", \
                        "0.0483008, 0.0550396, 0.0732355, 0.1187640, 0.2465470, 0.6758260, 2.1394100", \
                        "0.0517538, 0.0583992, 0.0760399, 0.1206630, 0.2476960, 0.6751580, 2.1436900", \
                        "0.0786533, 0.0859748, 0.1050040, 0.1497510, 0.2717380, 0.6827580, 2.1548200", \
                        "0.1261300, 0.1350390, 0.1592490, 0.2123490, 0.3304820, 0.7187330, 2.1515900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0467403, 0.0550184, 0.0772162, 0.1381000, 0.3382920, 1.0423300, 3.3963000", \
                        "0.0467623, 0.0550315, 0.0771797, 0.1382180, 0.3395990, 1.0379700, 3.3834900", \
                        "0.0467223, 0.0549317, 0.0771084, 0.1379970, 0.3394590, 1.0377700, 3.3821900", \
                        "0.0464476, 0.0546746, 0.0769090, 0.1382290, 0.3388670, 1.0379800, 3.3886400", \
                        "0.0509923, 0.0591882, 0.0820144, 0.1441500, 0.3412920, 1.0406300, 3.3961600", \
                        "0.0713685, 0.0809356, 0.1047310, 0.1646010, 0.3573730, 1.0465500, 3.3919700", \
                        "0.1115870, 0.1251290, 0.1589180, 0.2289780, 0.4044780, 1.0670100, 3.3909800");
                }
                sdf_cond : "!A && C";
                when : "!A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0192994, 0.0176025, 0.0126357, -0.0030322, -0.0552853, -0.2298312, -0.8065288", \
                        "0.0190856, 0.0176116, 0.0126930, -0.0029561, -0.0553785, -0.2302090, -0.8066302", \
                        "0.0190904, 0.0175546, 0.0126603, -0.0030599, -0.0554829, -0.2301824, -0.8060344", \
                        "0.0189901, 0.0174225, 0.0125250, -0.0032306, -0.0555884, -0.2302280, -0.8064709", \
                        "0.0191046, 0.0175029, 0.0125111, -0.0034023, -0.0558164, -0.2299598, -0.8063213", \
                        "0.0203667, 0.0186514, 0.0133781, -0.0028917, -0.0555956, -0.2297782, -0.8060629", \
                        "0.0254840, 0.0235613, 0.0177096, 0.0005567, -0.0527847, -0.2272258, -0.8031507");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0133414, 0.0146205, 0.0195469, 0.0360615, 0.0892758, 0.2647280, 0.8411104", \
                        "0.0130661, 0.0145585, 0.0194443, 0.0357756, 0.0894374, 0.2644752, 0.8405024", \
                        "0.0129526, 0.0144205, 0.0193039, 0.0355531, 0.0890854, 0.2641024, 0.8401504", \
                        "0.0126907, 0.0141329, 0.0190042, 0.0352379, 0.0891206, 0.2636560, 0.8397504", \
                        "0.0128195, 0.0142063, 0.0189730, 0.0349857, 0.0877222, 0.2629888, 0.8395104", \
                        "0.0144634, 0.0157385, 0.0203069, 0.0359979, 0.0888374, 0.2654672, 0.8389504", \
                        "0.0201082, 0.0211316, 0.0252946, 0.0405447, 0.0926230, 0.2677168, 0.8402944");
                }
                when : "A&!C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2584100, 0.2658610, 0.2942850, 0.3600760, 0.5026570, 0.8657600, 1.9775400", \
                        "0.2624760, 0.2741370, 0.3031560, 0.3681830, 0.5107000, 0.8707600, 1.9827100", \
                        "0.2823600, 0.2937070, 0.3227910, 0.3879330, 0.5286000, 0.8904490, 2.0021300", \
                        "0.3295230, 0.3404080, 0.3692600, 0.4343640, 0.5768230, 0.9412510, 2.0402500", \
                        "0.4429840, 0.4538360, 0.4834280, 0.5512150, 0.6956170, 1.0561500, 2.1333400", \
                        "0.6286980, 0.6415360, 0.6751490, 0.7493100, 0.9086180, 1.2879400, 2.4093700", \
                        "0.8535470, 0.8708180, 0.9151660, 1.0109600, 1.1983100, 1.6056100, 2.7414400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2154720, 0.2258390, 0.2519920, 0.3130510, 0.4699810, 0.9558370, 2.5449000", \
                        "0.2226730, 0.2330680, 0.2593380, 0.3197770, 0.4758550, 0.9614200, 2.5520800", \
                        "0.2423650, 0.2527660, 0.2790980, 0.3399340, 0.4950980, 0.9778500, 2.5679100", \
                        "0.2985220, 0.3089320, 0.3352670, 0.3962140, 0.5526430, 1.0326000, 2.6238900", \
                        "0.4521270, 0.4635090, 0.4915150, 0.5540290, 0.7108130, 1.1978400, 2.7776800", \
                        "0.7258250, 0.7412790, 0.7795600, 0.8565310, 1.0214900, 1.5102400, 3.1628500", \
                        "1.1828900, 1.2030900, 1.2556100, 1.3652600, 1.5630100, 2.0536700, 3.6704800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0506424, 0.0582842, 0.0785691, 0.1277010, 0.2589100, 0.6828270, 2.1358800", \
                        "0.0506157, 0.0582924, 0.0786312, 0.1278090, 0.2589590, 0.6797060, 2.1492000", \
                        "0.0505802, 0.0582494, 0.0785470, 0.1279960, 0.2595190, 0.6824570, 2.1401600", \
                        "0.0503006, 0.0579449, 0.0782814, 0.1277670, 0.2587500, 0.6825280, 2.1515600", \
                        "0.0537148, 0.0614318, 0.0824936, 0.1335590, 0.2622900, 0.6799280, 2.1455700", \
                        "0.0715883, 0.0794716, 0.1003570, 0.1524290, 0.2896080, 0.7057720, 2.1556000", \
                        "0.1145120, 0.1243690, 0.1494960, 0.2060220, 0.3413210, 0.7486900, 2.1836000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0473392, 0.0547002, 0.0751572, 0.1349540, 0.3380980, 1.0446100, 3.3997400", \
                        "0.0472927, 0.0546433, 0.0750166, 0.1347770, 0.3367830, 1.0429600, 3.3966800", \
                        "0.0472937, 0.0546356, 0.0750437, 0.1346910, 0.3363300, 1.0437000, 3.3985700", \
                        "0.0472658, 0.0546548, 0.0750854, 0.1344210, 0.3373490, 1.0427200, 3.3986000", \
                        "0.0547231, 0.0619401, 0.0812588, 0.1383040, 0.3378400, 1.0442600, 3.3987200", \
                        "0.0815759, 0.0913109, 0.1146450, 0.1671240, 0.3513670, 1.0457800, 3.3975700", \
                        "0.1257140, 0.1390390, 0.1730290, 0.2386100, 0.3971160, 1.0582800, 3.3959700");
                }
                sdf_cond : "A && !C";
                when : "A&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0172866, 0.0156748, 0.0107403, -0.0049949, -0.0571841, -0.2319912, -0.8077262", \
                        "0.0171939, 0.0156687, 0.0107851, -0.0049431, -0.0574645, -0.2320240, -0.8084952", \
                        "0.0171403, 0.0155938, 0.0107008, -0.0050489, -0.0574221, -0.2321126, -0.8078309", \
                        "0.0170304, 0.0154722, 0.0105874, -0.0051951, -0.0575676, -0.2321149, -0.8081867", \
                        "0.0173141, 0.0156997, 0.0107023, -0.0052340, -0.0577188, -0.2318026, -0.8080725", \
                        "0.0195726, 0.0177634, 0.0123544, -0.0040794, -0.0568989, -0.2311331, -0.8069634", \
                        "0.0260698, 0.0239869, 0.0179267, 0.0004926, -0.0530743, -0.2276222, -0.8041264");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0120380, 0.0135081, 0.0184671, 0.0348947, 0.0879526, 0.2634000, 0.8389344", \
                        "0.0120262, 0.0135002, 0.0184199, 0.0347846, 0.0883382, 0.2639664, 0.8390144", \
                        "0.0119498, 0.0134215, 0.0183394, 0.0346494, 0.0883718, 0.2639120, 0.8388224", \
                        "0.0118006, 0.0132682, 0.0181699, 0.0344587, 0.0882246, 0.2633024, 0.8381184", \
                        "0.0121991, 0.0136053, 0.0183739, 0.0343599, 0.0872502, 0.2622048, 0.8386304", \
                        "0.0141144, 0.0153945, 0.0199253, 0.0355987, 0.0884470, 0.2634000, 0.8351424", \
                        "0.0204032, 0.0214281, 0.0254762, 0.0405313, 0.0925830, 0.2675808, 0.8279584");
                }
                when : "!A&B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2644930, 0.2747830, 0.3011220, 0.3607810, 0.4926890, 0.8459280, 1.9568600", \
                        "0.2705890, 0.2809100, 0.3073780, 0.3665300, 0.4988130, 0.8492820, 1.9569000", \
                        "0.2873670, 0.2976900, 0.3242190, 0.3836870, 0.5146140, 0.8657970, 1.9753300", \
                        "0.3368790, 0.3472130, 0.3737200, 0.4333390, 0.5654070, 0.9114360, 2.0153100", \
                        "0.4777200, 0.4883870, 0.5156210, 0.5761040, 0.7092790, 1.0573300, 2.1390500", \
                        "0.7040190, 0.7177250, 0.7522260, 0.8252630, 0.9728410, 1.3340800, 2.4326200", \
                        "0.9590320, 0.9769880, 1.0229600, 1.1212300, 1.3045800, 1.6877500, 2.7997200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1739180, 0.1850740, 0.2139940, 0.2787550, 0.4379610, 0.9227390, 2.5109400", \
                        "0.1812150, 0.1924040, 0.2213940, 0.2857690, 0.4447360, 0.9285200, 2.5140300", \
                        "0.2011910, 0.2123960, 0.2414540, 0.3061360, 0.4644090, 0.9456630, 2.5312600", \
                        "0.2584840, 0.2696790, 0.2987050, 0.3634660, 0.5224390, 0.9977710, 2.5842000", \
                        "0.3998090, 0.4126890, 0.4454900, 0.5142660, 0.6754060, 1.1615600, 2.7491700", \
                        "0.6377230, 0.6546810, 0.6995670, 0.7903720, 0.9653350, 1.4525400, 3.0910900", \
                        "1.0329200, 1.0546100, 1.1139700, 1.2466800, 1.4727800, 1.9731200, 3.5874200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0477678, 0.0545528, 0.0727386, 0.1188680, 0.2484200, 0.6751880, 2.1493600", \
                        "0.0477605, 0.0545513, 0.0727256, 0.1188250, 0.2458220, 0.6709210, 2.1475200", \
                        "0.0477660, 0.0545530, 0.0726754, 0.1184450, 0.2457860, 0.6737250, 2.1510300", \
                        "0.0477872, 0.0545802, 0.0727765, 0.1190620, 0.2484000, 0.6741120, 2.1361000", \
                        "0.0522987, 0.0588964, 0.0768103, 0.1219300, 0.2497180, 0.6724120, 2.1449600", \
                        "0.0804453, 0.0878286, 0.1069160, 0.1517360, 0.2744730, 0.6871640, 2.1537400", \
                        "0.1296920, 0.1388540, 0.1630910, 0.2170610, 0.3350090, 0.7224290, 2.1498200");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0481637, 0.0571297, 0.0798846, 0.1397700, 0.3387230, 1.0425600, 3.3974500", \
                        "0.0481494, 0.0571339, 0.0798882, 0.1397390, 0.3394550, 1.0409500, 3.3924300", \
                        "0.0481596, 0.0570936, 0.0798298, 0.1397500, 0.3398880, 1.0404800, 3.3903700", \
                        "0.0481826, 0.0571461, 0.0800059, 0.1397450, 0.3385030, 1.0416700, 3.3938100", \
                        "0.0600530, 0.0695941, 0.0921123, 0.1479830, 0.3415890, 1.0420800, 3.3898600", \
                        "0.0885747, 0.1018240, 0.1330310, 0.1893100, 0.3631690, 1.0435400, 3.3960100", \
                        "0.1378640, 0.1544440, 0.2009460, 0.2828990, 0.4322460, 1.0654100, 3.3891800");
                }
                sdf_cond : "!A && B";
                when : "!A&B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0170138, 0.0153857, 0.0104482, -0.0054485, -0.0572719, -0.2321902, -0.8087013", \
                        "0.0169075, 0.0153663, 0.0104773, -0.0052591, -0.0576927, -0.2324621, -0.8085829", \
                        "0.0168550, 0.0152916, 0.0103802, -0.0053674, -0.0577583, -0.2323675, -0.8084059", \
                        "0.0167530, 0.0151810, 0.0102699, -0.0055239, -0.0579989, -0.2325365, -0.8087438", \
                        "0.0171811, 0.0155413, 0.0104706, -0.0055385, -0.0580444, -0.2321213, -0.8085509", \
                        "0.0198467, 0.0179916, 0.0124402, -0.0041665, -0.0570988, -0.2313347, -0.8072306", \
                        "0.0270490, 0.0249162, 0.0186773, 0.0008995, -0.0529631, -0.2277322, -0.8039949");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0133185, 0.0147194, 0.0196386, 0.0359934, 0.0883142, 0.2642480, 0.8409504", \
                        "0.0132557, 0.0147252, 0.0196107, 0.0359107, 0.0892886, 0.2642160, 0.8400544", \
                        "0.0132116, 0.0146709, 0.0195551, 0.0358134, 0.0894198, 0.2640368, 0.8402944", \
                        "0.0130749, 0.0145305, 0.0194162, 0.0356444, 0.0895206, 0.2638256, 0.8397984", \
                        "0.0134153, 0.0148149, 0.0195818, 0.0355603, 0.0882934, 0.2635280, 0.8401664", \
                        "0.0152071, 0.0164913, 0.0210507, 0.0367148, 0.0895398, 0.2651872, 0.8384224", \
                        "0.0211595, 0.0221973, 0.0263367, 0.0414556, 0.0935686, 0.2687024, 0.8376224");
                }
                when : "A&!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.2465620, 0.2572260, 0.2864650, 0.3523320, 0.4925840, 0.8556240, 1.9661100", \
                        "0.2517850, 0.2632720, 0.2927880, 0.3581780, 0.5002360, 0.8594950, 1.9680900", \
                        "0.2685020, 0.2798870, 0.3094260, 0.3752540, 0.5159570, 0.8751860, 1.9859900", \
                        "0.3182030, 0.3295660, 0.3592150, 0.4249610, 0.5669320, 0.9220080, 2.0249600", \
                        "0.4557740, 0.4676760, 0.4985390, 0.5661930, 0.7096600, 1.0682100, 2.1544900", \
                        "0.6681990, 0.6838210, 0.7240170, 0.8078160, 0.9703940, 1.3438100, 2.4600600", \
                        "0.9089700, 0.9290530, 0.9824050, 1.0948800, 1.3026100, 1.7090800, 2.8366300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.1941180, 0.2043320, 0.2302410, 0.2908380, 0.4472700, 0.9314540, 2.5189400", \
                        "0.2015270, 0.2117800, 0.2377560, 0.2979920, 0.4536740, 0.9384110, 2.5278900", \
                        "0.2217480, 0.2320050, 0.2580590, 0.3186030, 0.4733810, 0.9561350, 2.5458900", \
                        "0.2791270, 0.2893920, 0.3154560, 0.3761250, 0.5322560, 1.0096600, 2.6000200", \
                        "0.4295680, 0.4410790, 0.4692840, 0.5320100, 0.6888520, 1.1770100, 2.7580000", \
                        "0.6900400, 0.7057380, 0.7445970, 0.8227920, 0.9884090, 1.4752400, 3.1280300", \
                        "1.1202100, 1.1408200, 1.1945300, 1.3074800, 1.5100100, 2.0024800, 3.6215100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0521143, 0.0595665, 0.0799548, 0.1291400, 0.2605820, 0.6831040, 2.1392200", \
                        "0.0517374, 0.0596174, 0.0800746, 0.1292000, 0.2588930, 0.6784230, 2.1499900", \
                        "0.0518268, 0.0596389, 0.0800871, 0.1289210, 0.2590730, 0.6818400, 2.1439500", \
                        "0.0519161, 0.0597575, 0.0803065, 0.1293300, 0.2604010, 0.6819590, 2.1494600", \
                        "0.0590342, 0.0667389, 0.0867427, 0.1341710, 0.2626410, 0.6817970, 2.1434300", \
                        "0.0936330, 0.1024110, 0.1244770, 0.1717820, 0.2938670, 0.6982770, 2.1542100", \
                        "0.1540880, 0.1641160, 0.1911820, 0.2486220, 0.3711580, 0.7442760, 2.1475300");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0016502, 0.0054464, 0.0179753, 0.0593258, 0.1958000, 0.6462200");
                    values("0.0462963, 0.0536792, 0.0740809, 0.1340170, 0.3355170, 1.0432800, 3.3967400", \
                        "0.0463401, 0.0536880, 0.0741319, 0.1341680, 0.3370660, 1.0390700, 3.3865300", \
                        "0.0463242, 0.0536679, 0.0741112, 0.1336890, 0.3370310, 1.0404200, 3.3905200", \
                        "0.0463523, 0.0537101, 0.0742348, 0.1338410, 0.3366300, 1.0408600, 3.3926100", \
                        "0.0553484, 0.0626727, 0.0820603, 0.1389950, 0.3382060, 1.0427900, 3.3814000", \
                        "0.0829431, 0.0931230, 0.1167420, 0.1686510, 0.3520090, 1.0442600, 3.3970300", \
                        "0.1297490, 0.1432080, 0.1784600, 0.2458770, 0.4037140, 1.0562800, 3.3922000");
                }
                sdf_cond : "A && !B";
                when : "A&!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
