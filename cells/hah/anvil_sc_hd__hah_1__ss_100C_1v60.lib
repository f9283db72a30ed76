/* anvil_sc_hd anvil_sc_hd__hah_1, corner ss_100C_1v60: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 102fb1d073a463db */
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
        area : 46.2944;
        leakage_power () {
            value : 31.6185600;
            when : "!A&!B";
        }
        leakage_power () {
            value : 29.2968000;
            when : "!A&B";
        }
        leakage_power () {
            value : 28.7380800;
            when : "A&!B";
        }
        leakage_power () {
            value : 19.2377600;
            when : "A&B";
        }
        cell_leakage_power : 27.2228000;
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
            capacitance : 0.0031716;
            direction : "input";
            fall_capacitance : 0.0031704;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031729;
        }
        pin ("B") {
            capacitance : 0.0039544;
            direction : "input";
            fall_capacitance : 0.0039720;
            max_transition : 5.0000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039367;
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
                    values("0.0514191, 0.0499870, 0.0460870, 0.0348699, 0.0019724, -0.0951947, -0.3866291", \
                        "0.0513278, 0.0500342, 0.0461654, 0.0350280, 0.0021092, -0.0949203, -0.3852475", \
                        "0.0513794, 0.0500397, 0.0461640, 0.0349847, 0.0021068, -0.0949947, -0.3858139", \
                        "0.0513400, 0.0499796, 0.0461074, 0.0349380, 0.0020620, -0.0957283, -0.3852307", \
                        "0.0514818, 0.0500951, 0.0461712, 0.0349365, 0.0020724, -0.0951235, -0.3842491", \
                        "0.0545342, 0.0530476, 0.0489165, 0.0373200, 0.0041052, -0.0935051, -0.3847971", \
                        "0.0638880, 0.0622488, 0.0578202, 0.0455660, 0.0113940, -0.0870019, -0.3792227");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0497382, 0.0508546, 0.0544372, 0.0654675, 0.0983624, 0.1963832, 0.4858136", \
                        "0.0496473, 0.0508154, 0.0543732, 0.0653240, 0.0983504, 0.1962792, 0.4868784", \
                        "0.0495997, 0.0507345, 0.0542797, 0.0651996, 0.0980952, 0.1963928, 0.4863064", \
                        "0.0495280, 0.0506570, 0.0542015, 0.0651127, 0.0980408, 0.1959760, 0.4858432", \
                        "0.0498996, 0.0510180, 0.0545397, 0.0654023, 0.0982312, 0.1958392, 0.4858928", \
                        "0.0520840, 0.0531423, 0.0565577, 0.0672339, 0.0998304, 0.1972944, 0.4892392", \
                        "0.0587853, 0.0597026, 0.0628684, 0.0731601, 0.1052760, 0.2023376, 0.4920288");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2509940, 0.2640380, 0.2946160, 0.3605750, 0.5108830, 0.8715830, 1.8113500", \
                        "0.2579240, 0.2714590, 0.3022210, 0.3679500, 0.5174240, 0.8771840, 1.8169700", \
                        "0.2792590, 0.2926060, 0.3233920, 0.3894230, 0.5385630, 0.8968670, 1.8365000", \
                        "0.3408970, 0.3541650, 0.3848520, 0.4508780, 0.6008910, 0.9589240, 1.8966300", \
                        "0.5203080, 0.5336550, 0.5641810, 0.6297600, 0.7797290, 1.1380900, 2.0547500", \
                        "0.8803240, 0.8985760, 0.9396880, 1.0226300, 1.1916100, 1.5591500, 2.5023900", \
                        "1.4806600, 1.5065000, 1.5652600, 1.6839300, 1.9074900, 2.3202500, 3.2578600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2880140, 0.3090380, 0.3586850, 0.4675750, 0.7304440, 1.4367000, 3.3611400", \
                        "0.2955090, 0.3165850, 0.3663080, 0.4747130, 0.7371020, 1.4428500, 3.3680200", \
                        "0.3152890, 0.3363790, 0.3861720, 0.4950880, 0.7566000, 1.4584300, 3.3848800", \
                        "0.3672430, 0.3883290, 0.4381130, 0.5469890, 0.8101900, 1.5168400, 3.4449100", \
                        "0.5154660, 0.5368100, 0.5868640, 0.6955730, 0.9579870, 1.6633400, 3.5716100", \
                        "0.8528110, 0.8767360, 0.9338880, 1.0549000, 1.3255400, 2.0330700, 3.9525200", \
                        "1.5636100, 1.5921700, 1.6616600, 1.8117800, 2.1134600, 2.8415900, 4.7608000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0439971, 0.0535165, 0.0763762, 0.1339870, 0.2955640, 0.6904860, 1.9099600", \
                        "0.0439922, 0.0535407, 0.0764103, 0.1339990, 0.2955080, 0.6898810, 1.9104200", \
                        "0.0439919, 0.0535362, 0.0764163, 0.1340050, 0.2954680, 0.6904160, 1.9099800", \
                        "0.0438935, 0.0534346, 0.0763009, 0.1338320, 0.2950250, 0.6899960, 1.9090000", \
                        "0.0468275, 0.0560318, 0.0780493, 0.1346530, 0.2950850, 0.6875940, 1.9094600", \
                        "0.0793165, 0.0909944, 0.1168750, 0.1744500, 0.3251550, 0.6983130, 1.9096300", \
                        "0.1490620, 0.1657010, 0.2020720, 0.2748750, 0.4284890, 0.7536910, 1.9122200");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0746417, 0.0941196, 0.1397840, 0.2527420, 0.5967930, 1.5564600, 4.3956900", \
                        "0.0746746, 0.0941501, 0.1398070, 0.2527610, 0.5965580, 1.5564700, 4.3952600", \
                        "0.0746684, 0.0941373, 0.1398400, 0.2527920, 0.5966500, 1.5553400, 4.3952300", \
                        "0.0746448, 0.0941466, 0.1397930, 0.2527960, 0.5968160, 1.5564100, 4.3952300", \
                        "0.0769914, 0.0964473, 0.1418440, 0.2540750, 0.5973290, 1.5556900, 4.3933900", \
                        "0.0921670, 0.1141690, 0.1658970, 0.2801870, 0.6115240, 1.5603900, 4.3955900", \
                        "0.1288500, 0.1540660, 0.2171570, 0.3485120, 0.6687040, 1.5914100, 4.3995300");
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
                    values("0.0520656, 0.0506734, 0.0467514, 0.0354646, 0.0024500, -0.0945891, -0.3847747", \
                        "0.0520100, 0.0507175, 0.0468549, 0.0356320, 0.0026956, -0.0943403, -0.3847347", \
                        "0.0520540, 0.0506960, 0.0468174, 0.0356271, 0.0027108, -0.0945387, -0.3849963", \
                        "0.0520209, 0.0506551, 0.0467704, 0.0355741, 0.0027020, -0.0952251, -0.3849299", \
                        "0.0522591, 0.0508576, 0.0469088, 0.0356459, 0.0027644, -0.0945979, -0.3837947", \
                        "0.0552714, 0.0537664, 0.0496108, 0.0379767, 0.0047348, -0.0929483, -0.3848947", \
                        "0.0645291, 0.0628554, 0.0584122, 0.0461298, 0.0119308, -0.0863651, -0.3788539");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0501132, 0.0512283, 0.0548174, 0.0658274, 0.0987192, 0.1968536, 0.4862800", \
                        "0.0500242, 0.0511844, 0.0547407, 0.0656706, 0.0986832, 0.1966432, 0.4866840", \
                        "0.0499515, 0.0510830, 0.0546286, 0.0655482, 0.0984776, 0.1967328, 0.4865904", \
                        "0.0498619, 0.0509906, 0.0545350, 0.0654445, 0.0983528, 0.1964824, 0.4861040", \
                        "0.0505297, 0.0516436, 0.0551539, 0.0659882, 0.0987744, 0.1963776, 0.4863680", \
                        "0.0538616, 0.0548805, 0.0582295, 0.0687984, 0.1012648, 0.1987784, 0.4901480", \
                        "0.0626720, 0.0635051, 0.0665215, 0.0765745, 0.1084096, 0.2053192, 0.4951800");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2401480, 0.2530770, 0.2833670, 0.3488480, 0.4989050, 0.8593980, 1.7976500", \
                        "0.2473720, 0.2606710, 0.2910330, 0.3563690, 0.5055630, 0.8655450, 1.8050700", \
                        "0.2682830, 0.2814080, 0.3118310, 0.3774740, 0.5263960, 0.8852290, 1.8253000", \
                        "0.3291780, 0.3422560, 0.3725680, 0.4381830, 0.5880360, 0.9465510, 1.8841600", \
                        "0.5066880, 0.5201700, 0.5508910, 0.6163990, 0.7662500, 1.1246600, 2.0405600", \
                        "0.8527730, 0.8713960, 0.9133230, 0.9979380, 1.1690700, 1.5386400, 2.4796300", \
                        "1.4323400, 1.4585100, 1.5187300, 1.6401800, 1.8678900, 2.2841500, 3.2208400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.2838410, 0.3048870, 0.3544980, 0.4632240, 0.7261940, 1.4321400, 3.3576100", \
                        "0.2899040, 0.3109770, 0.3606960, 0.4691150, 0.7314650, 1.4374600, 3.3622000", \
                        "0.3084390, 0.3295220, 0.3792860, 0.4880450, 0.7498650, 1.4536600, 3.3798900", \
                        "0.3656630, 0.3867390, 0.4365070, 0.5452990, 0.8080970, 1.5127900, 3.4337200", \
                        "0.5408860, 0.5620420, 0.6117190, 0.7199150, 0.9815190, 1.6855100, 3.5934000", \
                        "0.9204650, 0.9460000, 1.0073100, 1.1344900, 1.4059600, 2.1123500, 4.0358500", \
                        "1.6819500, 1.7130700, 1.7886500, 1.9541000, 2.2734800, 3.0022500, 4.9181300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0427417, 0.0521415, 0.0749149, 0.1329270, 0.2951770, 0.6901790, 1.9100900", \
                        "0.0427355, 0.0521601, 0.0749877, 0.1329450, 0.2949820, 0.6903950, 1.9092100", \
                        "0.0427917, 0.0522025, 0.0750078, 0.1329740, 0.2949610, 0.6905490, 1.9054500", \
                        "0.0427416, 0.0521862, 0.0750290, 0.1328810, 0.2951710, 0.6904170, 1.9087300", \
                        "0.0475870, 0.0568019, 0.0784834, 0.1345530, 0.2946870, 0.6886400, 1.9096000", \
                        "0.0816561, 0.0935013, 0.1201050, 0.1784320, 0.3287240, 0.7015750, 1.9072800", \
                        "0.1535120, 0.1706420, 0.2082280, 0.2826390, 0.4357930, 0.7596100, 1.9121200");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0014840, 0.0044046, 0.0130730, 0.0388011, 0.1151630, 0.3418070");
                    values("0.0746583, 0.0941193, 0.1398040, 0.2527150, 0.5966300, 1.5560700, 4.3945900", \
                        "0.0746530, 0.0941286, 0.1397870, 0.2527190, 0.5968220, 1.5565400, 4.3954200", \
                        "0.0746354, 0.0941211, 0.1398190, 0.2526340, 0.5969090, 1.5554400, 4.3952600", \
                        "0.0746480, 0.0940955, 0.1397700, 0.2527350, 0.5967420, 1.5563200, 4.3952400", \
                        "0.0773922, 0.0967313, 0.1420040, 0.2542890, 0.5973340, 1.5564000, 4.3956100", \
                        "0.1035810, 0.1266930, 0.1809950, 0.2933700, 0.6155120, 1.5609800, 4.3958600", \
                        "0.1529410, 0.1787290, 0.2462700, 0.3885710, 0.6964050, 1.5970700, 4.3992400");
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
                    values("0.0510646, 0.0494562, 0.0449652, 0.0325399, -0.0028100, -0.1087822, -0.4287704", \
                        "0.0509531, 0.0494263, 0.0450126, 0.0327421, -0.0028380, -0.1089059, -0.4265133", \
                        "0.0509389, 0.0494007, 0.0450209, 0.0326751, -0.0030052, -0.1091042, -0.4277726", \
                        "0.0509150, 0.0493682, 0.0449892, 0.0326720, -0.0029622, -0.1089178, -0.4273670", \
                        "0.0509821, 0.0494247, 0.0450353, 0.0326952, -0.0029550, -0.1087542, -0.4269256", \
                        "0.0541133, 0.0524453, 0.0478463, 0.0351247, -0.0009257, -0.1072320, -0.4253773", \
                        "0.0658506, 0.0639740, 0.0589799, 0.0454000, 0.0080744, -0.0989862, -0.4183829");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0560392, 0.0569463, 0.0606610, 0.0724650, 0.1073730, 0.2148403, 0.5335734", \
                        "0.0555784, 0.0569789, 0.0607262, 0.0723791, 0.1080434, 0.2146995, 0.5338550", \
                        "0.0556941, 0.0569277, 0.0606538, 0.0721877, 0.1075970, 0.2146819, 0.5330950", \
                        "0.0556803, 0.0568689, 0.0605823, 0.0721456, 0.1076210, 0.2137379, 0.5328710", \
                        "0.0563112, 0.0574521, 0.0611146, 0.0725576, 0.1077314, 0.2130947, 0.5328726", \
                        "0.0597256, 0.0607460, 0.0642225, 0.0753484, 0.1101010, 0.2160371, 0.5361014", \
                        "0.0699835, 0.0706887, 0.0737945, 0.0843608, 0.1182626, 0.2232483, 0.5405286");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4850870, 0.5009890, 0.5441110, 0.6393080, 0.8488480, 1.2929000, 2.3246700", \
                        "0.4887570, 0.5096700, 0.5538980, 0.6494770, 0.8591870, 1.2994600, 2.3370300", \
                        "0.5103490, 0.5297610, 0.5740820, 0.6696190, 0.8785040, 1.3181900, 2.3548200", \
                        "0.5586290, 0.5776460, 0.6219150, 0.7175950, 0.9272310, 1.3696300, 2.4119200", \
                        "0.6914220, 0.7102030, 0.7541920, 0.8494090, 1.0580700, 1.4996200, 2.5428900", \
                        "1.0351700, 1.0560500, 1.1043300, 1.2069900, 1.4227600, 1.8636200, 2.8953500", \
                        "1.6941800, 1.7204900, 1.7817600, 1.9094300, 2.1642200, 2.6404600, 3.6762400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2490390, 0.2683000, 0.3137490, 0.4179250, 0.6897190, 1.4441200, 3.5579700", \
                        "0.2568170, 0.2761090, 0.3216970, 0.4254840, 0.6966000, 1.4494400, 3.5624700", \
                        "0.2791170, 0.2984220, 0.3440510, 0.4480560, 0.7177850, 1.4686900, 3.5804200", \
                        "0.3366360, 0.3559400, 0.4015780, 0.5057280, 0.7775650, 1.5286200, 3.6457100", \
                        "0.4925700, 0.5123260, 0.5585490, 0.6625370, 0.9335650, 1.6868500, 3.7890900", \
                        "0.8291320, 0.8523990, 0.9074240, 1.0239000, 1.3011400, 2.0552400, 4.1607500", \
                        "1.5050700, 1.5336100, 1.6033000, 1.7524700, 2.0574500, 2.8296200, 4.9363700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0742275, 0.0876996, 0.1201180, 0.1979540, 0.3943670, 0.7899870, 2.0786800", \
                        "0.0740778, 0.0877887, 0.1202150, 0.1981060, 0.3938260, 0.7922630, 2.0868200", \
                        "0.0741910, 0.0878207, 0.1202880, 0.1982010, 0.3937480, 0.7901330, 2.0837800", \
                        "0.0741549, 0.0877901, 0.1202580, 0.1980380, 0.3939540, 0.7902230, 2.0842600", \
                        "0.0734590, 0.0870343, 0.1195060, 0.1974610, 0.3932970, 0.7902170, 2.0867200", \
                        "0.0914642, 0.1060410, 0.1400280, 0.2178000, 0.4051730, 0.7919070, 2.0865700", \
                        "0.1426430, 0.1609780, 0.2022070, 0.2900830, 0.4840400, 0.8382330, 2.0944800");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0630181, 0.0806903, 0.1239280, 0.2422000, 0.6151990, 1.6556400, 4.7898100", \
                        "0.0630467, 0.0807041, 0.1240050, 0.2422260, 0.6151240, 1.6566200, 4.7917900", \
                        "0.0630754, 0.0807063, 0.1240040, 0.2422550, 0.6151050, 1.6565700, 4.7917900", \
                        "0.0630553, 0.0807119, 0.1240020, 0.2422410, 0.6151840, 1.6558800, 4.7913300", \
                        "0.0657960, 0.0836991, 0.1266170, 0.2435690, 0.6154960, 1.6565400, 4.7907400", \
                        "0.0824508, 0.1038380, 0.1526430, 0.2676880, 0.6264990, 1.6591300, 4.7890100", \
                        "0.1184700, 0.1439590, 0.2066520, 0.3364490, 0.6767300, 1.6849600, 4.7911900");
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
                    values("0.0484582, 0.0470276, 0.0429944, 0.0312517, -0.0039540, -0.1095931, -0.4292507", \
                        "0.0483673, 0.0469884, 0.0429304, 0.0311082, -0.0039660, -0.1096971, -0.4281859", \
                        "0.0483197, 0.0469075, 0.0428369, 0.0309838, -0.0042212, -0.1095835, -0.4287579", \
                        "0.0482480, 0.0468300, 0.0427588, 0.0308969, -0.0042756, -0.1100003, -0.4292211", \
                        "0.0486196, 0.0471910, 0.0430969, 0.0311865, -0.0040852, -0.1101371, -0.4291715", \
                        "0.0508040, 0.0493153, 0.0451149, 0.0330181, -0.0024860, -0.1086819, -0.4258251", \
                        "0.0575053, 0.0558756, 0.0514256, 0.0389443, 0.0029596, -0.1036387, -0.4230355");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0526991, 0.0538140, 0.0575298, 0.0690857, 0.1042888, 0.2107816, 0.5284352", \
                        "0.0526078, 0.0538612, 0.0576082, 0.0692438, 0.1044256, 0.2110560, 0.5298168", \
                        "0.0526594, 0.0538667, 0.0576068, 0.0692005, 0.1044232, 0.2109816, 0.5292504", \
                        "0.0526200, 0.0538066, 0.0575502, 0.0691538, 0.1043784, 0.2102480, 0.5298336", \
                        "0.0527618, 0.0539221, 0.0576140, 0.0691523, 0.1043888, 0.2108528, 0.5308152", \
                        "0.0558142, 0.0568746, 0.0603593, 0.0715358, 0.1064216, 0.2124712, 0.5302672", \
                        "0.0651680, 0.0660758, 0.0692630, 0.0797818, 0.1137104, 0.2189744, 0.5358416");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5944990, 0.6081890, 0.6396540, 0.7100920, 0.8826330, 1.2861800, 2.3201800", \
                        "0.6021150, 0.6158360, 0.6473850, 0.7173100, 0.8894310, 1.2929300, 2.3294600", \
                        "0.6219830, 0.6357230, 0.6673220, 0.7377600, 0.9089980, 1.3088500, 2.3483400", \
                        "0.6738970, 0.6876310, 0.7192300, 0.7896750, 0.9625930, 1.3664100, 2.4024700", \
                        "0.8225450, 0.8362620, 0.8678460, 0.9382770, 1.1110100, 1.5143100, 2.5405500", \
                        "1.1934000, 1.2070000, 1.2380200, 1.3078400, 1.4806900, 1.8847200, 2.9197800", \
                        "1.9852500, 1.9990400, 2.0293600, 2.0978400, 2.2718700, 2.6761600, 3.7028000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5197240, 0.5394100, 0.5859870, 0.6903460, 0.9604960, 1.7138400, 3.8248200", \
                        "0.5266250, 0.5468650, 0.5936380, 0.6977380, 0.9668370, 1.7195500, 3.8357600", \
                        "0.5479620, 0.5679820, 0.6147890, 0.7191970, 0.9879750, 1.7392600, 3.8507900", \
                        "0.6090720, 0.6290560, 0.6758980, 0.7804790, 1.0501600, 1.8006700, 3.9109700", \
                        "0.7870970, 0.8070590, 0.8538760, 0.9584530, 1.2283200, 1.9800200, 4.0829900", \
                        "1.2049700, 1.2252900, 1.2726100, 1.3767100, 1.6449600, 2.3963600, 4.5335700", \
                        "1.9451300, 1.9673900, 2.0189600, 2.1262900, 2.3916400, 3.1388000, 5.2373200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0489335, 0.0599583, 0.0872943, 0.1551410, 0.3364550, 0.7515140, 2.0771800", \
                        "0.0489518, 0.0599832, 0.0872762, 0.1552210, 0.3367370, 0.7518830, 2.0800100", \
                        "0.0489350, 0.0599746, 0.0873455, 0.1552910, 0.3367400, 0.7528800, 2.0800500", \
                        "0.0489675, 0.0599728, 0.0872925, 0.1552080, 0.3366340, 0.7520020, 2.0802900", \
                        "0.0490440, 0.0601021, 0.0874548, 0.1553290, 0.3364060, 0.7530730, 2.0774900", \
                        "0.0512310, 0.0624214, 0.0899245, 0.1576080, 0.3378030, 0.7506470, 2.0767000", \
                        "0.0590818, 0.0706873, 0.0988808, 0.1657370, 0.3441460, 0.7567650, 2.0818800");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0669664, 0.0853935, 0.1295400, 0.2469590, 0.6161710, 1.6558500, 4.7873200", \
                        "0.0669665, 0.0854110, 0.1295350, 0.2470280, 0.6160040, 1.6549500, 4.7890100", \
                        "0.0669560, 0.0854172, 0.1294940, 0.2470950, 0.6160630, 1.6557300, 4.7870200", \
                        "0.0669641, 0.0854041, 0.1295470, 0.2471030, 0.6161280, 1.6556600, 4.7900500", \
                        "0.0669262, 0.0854100, 0.1295310, 0.2470260, 0.6162260, 1.6547800, 4.7899100", \
                        "0.0699144, 0.0888632, 0.1333830, 0.2500030, 0.6170010, 1.6557400, 4.7895800", \
                        "0.0801601, 0.1007730, 0.1479090, 0.2627210, 0.6224170, 1.6570300, 4.7881500");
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
                    values("0.0516211, 0.0500165, 0.0456161, 0.0333090, -0.0014625, -0.1085762, -0.4266659", \
                        "0.0514885, 0.0499551, 0.0455804, 0.0331690, -0.0023476, -0.1087605, -0.4260298", \
                        "0.0514240, 0.0498852, 0.0454865, 0.0331940, -0.0024241, -0.1083546, -0.4270672", \
                        "0.0513498, 0.0497975, 0.0454206, 0.0331048, -0.0025868, -0.1085200, -0.4270072", \
                        "0.0515662, 0.0500108, 0.0456244, 0.0332748, -0.0023800, -0.1082605, -0.4264058", \
                        "0.0562091, 0.0544999, 0.0498441, 0.0370101, 0.0008698, -0.1055323, -0.4235462", \
                        "0.0730811, 0.0710972, 0.0659154, 0.0519157, 0.0139773, -0.0936488, -0.4133931");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0533862, 0.0543156, 0.0580716, 0.0701784, 0.1036549, 0.2126563, 0.5312454", \
                        "0.0530022, 0.0544122, 0.0582337, 0.0698732, 0.1056677, 0.2121299, 0.5313606", \
                        "0.0531195, 0.0543921, 0.0581478, 0.0697599, 0.1052060, 0.2122371, 0.5304006", \
                        "0.0530208, 0.0542228, 0.0579828, 0.0696039, 0.1051348, 0.2111267, 0.5302502", \
                        "0.0535539, 0.0547117, 0.0583970, 0.0698834, 0.1050709, 0.2105123, 0.5300598", \
                        "0.0568242, 0.0578530, 0.0613356, 0.0724847, 0.1072658, 0.2131571, 0.5320342", \
                        "0.0670418, 0.0677692, 0.0708700, 0.0814714, 0.1153890, 0.2202931, 0.5385334");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.4676530, 0.4837340, 0.5266630, 0.6242870, 0.8261380, 1.2739000, 2.3094100", \
                        "0.4693200, 0.4900210, 0.5345780, 0.6293440, 0.8388870, 1.2781000, 2.3093400", \
                        "0.4879400, 0.5073510, 0.5515790, 0.6471070, 0.8553300, 1.2932200, 2.3292100", \
                        "0.5394870, 0.5584790, 0.6027550, 0.6983830, 0.9068610, 1.3434200, 2.3791800", \
                        "0.6981400, 0.7169850, 0.7609030, 0.8558640, 1.0634700, 1.5025500, 2.5380700", \
                        "1.1346100, 1.1558800, 1.2045800, 1.3062800, 1.5187300, 1.9564800, 2.9859200", \
                        "1.9438200, 1.9730000, 2.0407200, 2.1788300, 2.4413700, 2.9153800, 3.9461900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.2237420, 0.2425050, 0.2870480, 0.3901480, 0.6608380, 1.4139200, 3.5257200", \
                        "0.2326000, 0.2514010, 0.2960440, 0.3986900, 0.6690770, 1.4215600, 3.5332800", \
                        "0.2555030, 0.2743200, 0.3190160, 0.4218180, 0.6908910, 1.4405800, 3.5526100", \
                        "0.3125770, 0.3314010, 0.3761060, 0.4790750, 0.7498930, 1.5003700, 3.6166200", \
                        "0.4627600, 0.4824020, 0.5285060, 0.6320540, 0.9021690, 1.6540800, 3.7608400", \
                        "0.7763890, 0.7999160, 0.8558190, 0.9738640, 1.2520800, 2.0065700, 4.1137100", \
                        "1.4095600, 1.4384700, 1.5093700, 1.6629000, 1.9733800, 2.7479500, 4.8532200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0742402, 0.0877039, 0.1200910, 0.1980690, 0.3951160, 0.7923070, 2.0836800", \
                        "0.0740628, 0.0877841, 0.1202890, 0.1980170, 0.3941520, 0.7901910, 2.0827000", \
                        "0.0742031, 0.0878522, 0.1203020, 0.1980970, 0.3941320, 0.7917330, 2.0854200", \
                        "0.0741011, 0.0877252, 0.1201800, 0.1980870, 0.3939470, 0.7917240, 2.0792100", \
                        "0.0731269, 0.0867195, 0.1191330, 0.1970170, 0.3928320, 0.7896990, 2.0866000", \
                        "0.0966419, 0.1107940, 0.1431920, 0.2179080, 0.4031150, 0.7910290, 2.0866000", \
                        "0.1780960, 0.1973760, 0.2405610, 0.3261290, 0.5032800, 0.8405460, 2.0961400");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0604916, 0.0778022, 0.1207520, 0.2394260, 0.6132100, 1.6553700, 4.7889000", \
                        "0.0605274, 0.0778328, 0.1208250, 0.2394610, 0.6132670, 1.6545500, 4.7906400", \
                        "0.0605697, 0.0778859, 0.1208260, 0.2394850, 0.6132480, 1.6554200, 4.7906200", \
                        "0.0605973, 0.0778770, 0.1208600, 0.2394850, 0.6131030, 1.6550000, 4.7897200", \
                        "0.0648071, 0.0826644, 0.1255600, 0.2418610, 0.6137650, 1.6557000, 4.7900900", \
                        "0.0827996, 0.1046870, 0.1544470, 0.2695400, 0.6273160, 1.6596200, 4.7895800", \
                        "0.1205530, 0.1461160, 0.2108370, 0.3447700, 0.6832500, 1.6874500, 4.7933400");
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
                    values("0.0488332, 0.0474013, 0.0433747, 0.0316116, -0.0035972, -0.1091227, -0.4287843", \
                        "0.0487442, 0.0473574, 0.0432980, 0.0314548, -0.0036332, -0.1093331, -0.4283803", \
                        "0.0486715, 0.0472560, 0.0431858, 0.0313324, -0.0038388, -0.1092435, -0.4284739", \
                        "0.0485819, 0.0471636, 0.0430922, 0.0312287, -0.0039636, -0.1094939, -0.4289603", \
                        "0.0492497, 0.0478166, 0.0437112, 0.0317724, -0.0035420, -0.1095987, -0.4286963", \
                        "0.0525816, 0.0510535, 0.0467868, 0.0345826, -0.0010516, -0.1071979, -0.4249163", \
                        "0.0613920, 0.0596781, 0.0550788, 0.0423587, 0.0060932, -0.1006571, -0.4198843");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0533456, 0.0545004, 0.0581942, 0.0696804, 0.1047664, 0.2113872, 0.5302896", \
                        "0.0532900, 0.0545445, 0.0582977, 0.0698478, 0.1050120, 0.2116360, 0.5303296", \
                        "0.0533340, 0.0545230, 0.0582602, 0.0698429, 0.1050272, 0.2114376, 0.5300680", \
                        "0.0533009, 0.0544821, 0.0582131, 0.0697899, 0.1050184, 0.2107512, 0.5301344", \
                        "0.0535391, 0.0546846, 0.0583515, 0.0698617, 0.1050808, 0.2113784, 0.5312696", \
                        "0.0565514, 0.0575934, 0.0610535, 0.0721925, 0.1070512, 0.2130280, 0.5301696", \
                        "0.0658091, 0.0666824, 0.0698550, 0.0803456, 0.1142472, 0.2196112, 0.5362104");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5902570, 0.6039510, 0.6353530, 0.7056070, 0.8783060, 1.2822200, 2.3228100", \
                        "0.5963210, 0.6100340, 0.6415590, 0.7114860, 0.8836620, 1.2873200, 2.3229800", \
                        "0.6148840, 0.6286080, 0.6601650, 0.7304540, 0.9020800, 1.3039900, 2.3420600", \
                        "0.6720120, 0.6857420, 0.7173150, 0.7877110, 0.9602670, 1.3622700, 2.3928300", \
                        "0.8463520, 0.8600590, 0.8916040, 0.9620070, 1.1346200, 1.5359500, 2.5622400", \
                        "1.2782800, 1.2914600, 1.3214700, 1.3902200, 1.5625100, 1.9659300, 3.0174400", \
                        "2.1505900, 2.1645900, 2.1948100, 2.2612600, 2.4346300, 2.8378100, 3.8744400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.5350390, 0.5551570, 0.6026420, 0.7082160, 0.9794210, 1.7346900, 3.8468400", \
                        "0.5423960, 0.5629870, 0.6105360, 0.7159580, 0.9860790, 1.7401700, 3.8598300", \
                        "0.5639770, 0.5843260, 0.6319260, 0.7376270, 1.0073600, 1.7602300, 3.8718400", \
                        "0.6267150, 0.6470550, 0.6946850, 0.8004910, 1.0709500, 1.8220400, 3.9319500", \
                        "0.8070110, 0.8273210, 0.8749010, 0.9806580, 1.2513500, 2.0035500, 4.1053500", \
                        "1.2134500, 1.2339000, 1.2816500, 1.3869000, 1.6563300, 2.4095300, 4.5283900", \
                        "1.9328600, 1.9550100, 2.0066200, 2.1145200, 2.3804800, 3.1291500, 5.2255100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0489563, 0.0599833, 0.0873116, 0.1552790, 0.3365830, 0.7526970, 2.0757200", \
                        "0.0489550, 0.0599774, 0.0872795, 0.1552070, 0.3366850, 0.7514560, 2.0797900", \
                        "0.0489468, 0.0599734, 0.0873478, 0.1550750, 0.3365420, 0.7528370, 2.0801300", \
                        "0.0489570, 0.0600188, 0.0873287, 0.1552250, 0.3366250, 0.7522750, 2.0804100", \
                        "0.0490543, 0.0601121, 0.0873431, 0.1551980, 0.3365180, 0.7525020, 2.0759600", \
                        "0.0516943, 0.0628356, 0.0901368, 0.1574620, 0.3375740, 0.7526840, 2.0818500", \
                        "0.0635920, 0.0749587, 0.1036040, 0.1705440, 0.3468210, 0.7551620, 2.0779900");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2("0.0005000, 0.0015058, 0.0045351, 0.0136581, 0.0411336, 0.1238810, 0.3730870");
                    values("0.0694022, 0.0881408, 0.1325680, 0.2494900, 0.6175820, 1.6568200, 4.7902300", \
                        "0.0694203, 0.0881487, 0.1325680, 0.2494650, 0.6177540, 1.6568100, 4.7893100", \
                        "0.0694139, 0.0881388, 0.1325660, 0.2493620, 0.6177360, 1.6564200, 4.7892800", \
                        "0.0693459, 0.0880859, 0.1325010, 0.2493970, 0.6174600, 1.6562400, 4.7914200", \
                        "0.0692901, 0.0879840, 0.1323930, 0.2492630, 0.6174140, 1.6566300, 4.7912900", \
                        "0.0710578, 0.0901776, 0.1350490, 0.2516780, 0.6190450, 1.6577800, 4.7905700", \
                        "0.0803656, 0.1006470, 0.1473710, 0.2625390, 0.6230570, 1.6591700, 4.7913900");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
