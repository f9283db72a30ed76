/* anvil_sc_hd anvil_sc_hd__ha_2, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_2.
   netlist sha256 e852f25655134992 */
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
            value : 0.4855851;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.2688270;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.2658922;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.2630882;
            when : "A&B";
        }
        cell_leakage_power : 0.3208481;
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
            capacitance : 0.0037426;
            direction : "input";
            fall_capacitance : 0.0037406;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037445;
        }
        pin ("B") {
            capacitance : 0.0031444;
            direction : "input";
            fall_capacitance : 0.0031727;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031161;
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
                    values("0.0247487, 0.0225086, 0.0162832, -0.0015468, -0.0552451, -0.2206160, -0.7170952", \
                        "0.0246289, 0.0224523, 0.0162255, -0.0015604, -0.0552646, -0.2207165, -0.7183578", \
                        "0.0245648, 0.0223802, 0.0161554, -0.0016468, -0.0552276, -0.2209173, -0.7187712", \
                        "0.0245092, 0.0223213, 0.0160884, -0.0017342, -0.0553397, -0.2174921, -0.7180263", \
                        "0.0248285, 0.0225990, 0.0162687, -0.0017125, -0.0554021, -0.2191721, -0.7156239", \
                        "0.0269050, 0.0245315, 0.0178144, -0.0008160, -0.0547498, -0.2168603, -0.7166798", \
                        "0.0314177, 0.0288904, 0.0217642, 0.0020592, -0.0528018, -0.2179143, -0.7080881");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0192004, 0.0209812, 0.0266972, 0.0448754, 0.0997708, 0.2647174, 0.7627678", \
                        "0.0191638, 0.0209252, 0.0266259, 0.0447325, 0.0997318, 0.2642513, 0.7627835", \
                        "0.0190750, 0.0208322, 0.0265413, 0.0446770, 0.0996080, 0.2640797, 0.7626479", \
                        "0.0189966, 0.0207458, 0.0264241, 0.0444593, 0.0989528, 0.2630258, 0.7626664", \
                        "0.0192290, 0.0209448, 0.0265549, 0.0444678, 0.0989830, 0.2622048, 0.7624042", \
                        "0.0202301, 0.0218712, 0.0273464, 0.0450164, 0.0994159, 0.2632178, 0.7549708", \
                        "0.0231551, 0.0246605, 0.0298751, 0.0472174, 0.1010665, 0.2653687, 0.7629638");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1140310, 0.1184710, 0.1291790, 0.1521210, 0.1997230, 0.3103600, 0.6128780", \
                        "0.1187040, 0.1231560, 0.1338910, 0.1569730, 0.2033220, 0.3139860, 0.6150340", \
                        "0.1301820, 0.1346300, 0.1453840, 0.1685080, 0.2155460, 0.3235690, 0.6258490", \
                        "0.1580810, 0.1625320, 0.1732700, 0.1964090, 0.2439740, 0.3532450, 0.6547720", \
                        "0.2222400, 0.2268520, 0.2378980, 0.2613580, 0.3091410, 0.4190370, 0.7180370", \
                        "0.3289870, 0.3345420, 0.3479030, 0.3758970, 0.4299200, 0.5449410, 0.8510080", \
                        "0.4965220, 0.5031380, 0.5193410, 0.5537640, 0.6195100, 0.7454880, 1.0531900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0809963, 0.0858098, 0.0977008, 0.1259410, 0.2007470, 0.4198670, 1.0786500", \
                        "0.0847577, 0.0895780, 0.1015150, 0.1300610, 0.2049580, 0.4240120, 1.0821100", \
                        "0.0925423, 0.0973644, 0.1093060, 0.1378460, 0.2127920, 0.4317070, 1.0912400", \
                        "0.1093030, 0.1141520, 0.1261070, 0.1545590, 0.2290030, 0.4463750, 1.1038700", \
                        "0.1356980, 0.1410310, 0.1539660, 0.1835140, 0.2586510, 0.4770530, 1.1262200", \
                        "0.1619840, 0.1682190, 0.1835690, 0.2164310, 0.2930080, 0.5120490, 1.1676500", \
                        "0.1659120, 0.1730110, 0.1913500, 0.2316810, 0.3142320, 0.5333380, 1.1943500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0228490, 0.0256592, 0.0328154, 0.0499773, 0.0931616, 0.2126000, 0.5990100", \
                        "0.0228502, 0.0256669, 0.0328431, 0.0499749, 0.0923169, 0.2158650, 0.6037290", \
                        "0.0228525, 0.0256698, 0.0328212, 0.0500167, 0.0923239, 0.2159490, 0.6022530", \
                        "0.0228620, 0.0256773, 0.0328715, 0.0499986, 0.0932045, 0.2148360, 0.6037940", \
                        "0.0254122, 0.0280879, 0.0348899, 0.0514455, 0.0937809, 0.2159000, 0.5970250", \
                        "0.0366674, 0.0395856, 0.0470659, 0.0644454, 0.1047840, 0.2228520, 0.6024810", \
                        "0.0539432, 0.0571043, 0.0656656, 0.0856595, 0.1293590, 0.2393120, 0.6033610");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0211414, 0.0252767, 0.0364110, 0.0682684, 0.1692930, 0.4862740, 1.4524600", \
                        "0.0211325, 0.0252604, 0.0364160, 0.0682265, 0.1693590, 0.4859310, 1.4538100", \
                        "0.0211570, 0.0252701, 0.0364068, 0.0683473, 0.1693570, 0.4860000, 1.4516500", \
                        "0.0216194, 0.0257167, 0.0367315, 0.0684751, 0.1693050, 0.4854650, 1.4523100", \
                        "0.0248847, 0.0292117, 0.0403833, 0.0712884, 0.1705430, 0.4861990, 1.4530800", \
                        "0.0318760, 0.0370211, 0.0492598, 0.0789807, 0.1740570, 0.4865730, 1.4553300", \
                        "0.0433092, 0.0490827, 0.0644296, 0.0968733, 0.1846240, 0.4891160, 1.4547600");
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
                    values("0.0234878, 0.0213066, 0.0151438, -0.0026238, -0.0564454, -0.2220444, -0.7189253", \
                        "0.0233714, 0.0212128, 0.0150464, -0.0026848, -0.0563449, -0.2197171, -0.7196507", \
                        "0.0232555, 0.0210959, 0.0149295, -0.0028130, -0.0563469, -0.2197229, -0.7194352", \
                        "0.0232001, 0.0210333, 0.0148508, -0.0029457, -0.0565897, -0.2203333, -0.7185967", \
                        "0.0236932, 0.0214647, 0.0151337, -0.0028304, -0.0564639, -0.2200954, -0.7176490", \
                        "0.0257586, 0.0233824, 0.0166693, -0.0019417, -0.0559676, -0.2184428, -0.7173731", \
                        "0.0301300, 0.0275962, 0.0204872, 0.0008087, -0.0540264, -0.2190609, -0.7110755");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0195338, 0.0212946, 0.0269973, 0.0451719, 0.1000935, 0.2648792, 0.7630789", \
                        "0.0194863, 0.0212463, 0.0269536, 0.0450627, 0.1000759, 0.2646364, 0.7630613", \
                        "0.0194164, 0.0211732, 0.0268801, 0.0449985, 0.1000165, 0.2644093, 0.7629073", \
                        "0.0194473, 0.0211877, 0.0268514, 0.0448532, 0.0993115, 0.2633533, 0.7629248", \
                        "0.0199375, 0.0216275, 0.0271940, 0.0450107, 0.0994519, 0.2625597, 0.7627064", \
                        "0.0213355, 0.0229319, 0.0283319, 0.0459246, 0.1000955, 0.2637677, 0.7558736", \
                        "0.0250310, 0.0264490, 0.0315307, 0.0486832, 0.1024306, 0.2664285, 0.7693764");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.1035530, 0.1077960, 0.1181450, 0.1405830, 0.1874820, 0.2971870, 0.5981150", \
                        "0.1080220, 0.1122750, 0.1226500, 0.1452220, 0.1914760, 0.3014910, 0.6020760", \
                        "0.1190960, 0.1233470, 0.1337290, 0.1563160, 0.2026960, 0.3106530, 0.6127760", \
                        "0.1466450, 0.1508950, 0.1612630, 0.1838600, 0.2307680, 0.3395310, 0.6410740", \
                        "0.2082860, 0.2128060, 0.2237180, 0.2471330, 0.2945750, 0.4040290, 0.7015270", \
                        "0.3069820, 0.3124070, 0.3255600, 0.3535430, 0.4080170, 0.5232980, 0.8287150", \
                        "0.4626520, 0.4690870, 0.4848920, 0.5188670, 0.5852350, 0.7121500, 1.0221400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0766718, 0.0814856, 0.0933898, 0.1217530, 0.1963540, 0.4158720, 1.0745000", \
                        "0.0804972, 0.0853166, 0.0972411, 0.1256830, 0.2001330, 0.4188390, 1.0768700", \
                        "0.0895878, 0.0944083, 0.1063430, 0.1348440, 0.2094720, 0.4287470, 1.0863000", \
                        "0.1108600, 0.1156940, 0.1276140, 0.1559800, 0.2301580, 0.4458370, 1.1023000", \
                        "0.1413030, 0.1469240, 0.1603490, 0.1901510, 0.2652370, 0.4848400, 1.1327600", \
                        "0.1694520, 0.1759520, 0.1921850, 0.2264210, 0.3029360, 0.5221510, 1.1733700", \
                        "0.1764890, 0.1837790, 0.2028050, 0.2452990, 0.3294240, 0.5473730, 1.2135800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0212201, 0.0240334, 0.0312871, 0.0485954, 0.0911894, 0.2143610, 0.6030200", \
                        "0.0212239, 0.0240351, 0.0312578, 0.0486005, 0.0913495, 0.2152530, 0.6012310", \
                        "0.0212296, 0.0240474, 0.0312780, 0.0484565, 0.0919377, 0.2147270, 0.6032420", \
                        "0.0212486, 0.0240672, 0.0313353, 0.0487454, 0.0917822, 0.2132460, 0.5991970", \
                        "0.0249408, 0.0276503, 0.0346146, 0.0513009, 0.0927015, 0.2135460, 0.6024430", \
                        "0.0361341, 0.0390806, 0.0467381, 0.0645972, 0.1061640, 0.2217470, 0.5984730", \
                        "0.0530431, 0.0561712, 0.0648033, 0.0853873, 0.1299760, 0.2418350, 0.6032420");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015176, 0.0046063, 0.0139811, 0.0424356, 0.1288010, 0.3909400");
                    values("0.0211464, 0.0252809, 0.0364047, 0.0683378, 0.1690470, 0.4862310, 1.4528200", \
                        "0.0211518, 0.0252917, 0.0364051, 0.0683464, 0.1692400, 0.4855930, 1.4541300", \
                        "0.0211527, 0.0252846, 0.0364108, 0.0681970, 0.1693170, 0.4862450, 1.4522400", \
                        "0.0218400, 0.0258786, 0.0368955, 0.0686412, 0.1693930, 0.4862910, 1.4530900", \
                        "0.0272780, 0.0316605, 0.0425317, 0.0724980, 0.1707740, 0.4858000, 1.4528400", \
                        "0.0356297, 0.0408873, 0.0535993, 0.0822914, 0.1750140, 0.4865900, 1.4549600", \
                        "0.0490720, 0.0547759, 0.0703735, 0.1035420, 0.1876680, 0.4898570, 1.4544600");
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
                    values("0.0329226, 0.0299902, 0.0223107, 0.0021963, -0.0543791, -0.2274877, -0.7615439", \
                        "0.0325254, 0.0298529, 0.0221994, 0.0020424, -0.0547094, -0.2281725, -0.7621234", \
                        "0.0323764, 0.0296232, 0.0219782, 0.0018004, -0.0548276, -0.2284742, -0.7632022", \
                        "0.0321807, 0.0294177, 0.0217645, 0.0015969, -0.0550807, -0.2283332, -0.7628309", \
                        "0.0321467, 0.0293713, 0.0217056, 0.0014890, -0.0552278, -0.2286865, -0.7619764", \
                        "0.0340663, 0.0311902, 0.0232475, 0.0024221, -0.0547522, -0.2284145, -0.7610507", \
                        "0.0394101, 0.0363954, 0.0279936, 0.0059658, -0.0522501, -0.2260199, -0.7595506");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0177129, 0.0196312, 0.0256891, 0.0446244, 0.1020288, 0.2764984, 0.8107230", \
                        "0.0175809, 0.0195319, 0.0255869, 0.0443764, 0.1023434, 0.2773330, 0.8106898", \
                        "0.0174931, 0.0194352, 0.0254867, 0.0442822, 0.1020436, 0.2762878, 0.8105533", \
                        "0.0175034, 0.0194261, 0.0254276, 0.0440741, 0.1009846, 0.2747395, 0.8100385", \
                        "0.0179815, 0.0198416, 0.0257252, 0.0441476, 0.1011100, 0.2733530, 0.8104012", \
                        "0.0196303, 0.0213712, 0.0270410, 0.0451016, 0.1017344, 0.2751139, 0.7963534", \
                        "0.0243578, 0.0258677, 0.0311696, 0.0487048, 0.1045490, 0.2782573, 0.8111422");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2163960, 0.2218050, 0.2355680, 0.2652240, 0.3252250, 0.4526790, 0.7920660", \
                        "0.2195120, 0.2251830, 0.2390010, 0.2687640, 0.3283360, 0.4561660, 0.7926410", \
                        "0.2278550, 0.2334910, 0.2473190, 0.2771170, 0.3368300, 0.4605040, 0.7960430", \
                        "0.2473330, 0.2529470, 0.2667800, 0.2965770, 0.3565980, 0.4852870, 0.8208330", \
                        "0.2939470, 0.2995330, 0.3133420, 0.3431260, 0.4031740, 0.5313190, 0.8680600", \
                        "0.3893280, 0.3952510, 0.4098980, 0.4412820, 0.5038360, 0.6336580, 0.9662260", \
                        "0.5617190, 0.5682870, 0.5845970, 0.6195630, 0.6881830, 0.8250640, 1.1614500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0804394, 0.0850627, 0.0966782, 0.1250290, 0.2021900, 0.4332670, 1.1382900", \
                        "0.0847842, 0.0894091, 0.1010300, 0.1294620, 0.2065030, 0.4376790, 1.1431000", \
                        "0.0933966, 0.0980259, 0.1096670, 0.1381770, 0.2155910, 0.4455610, 1.1518600", \
                        "0.1106690, 0.1153180, 0.1269540, 0.1553520, 0.2321300, 0.4632900, 1.1672700", \
                        "0.1371640, 0.1422980, 0.1548620, 0.1842470, 0.2616530, 0.4919540, 1.1882700", \
                        "0.1623730, 0.1684590, 0.1834650, 0.2159180, 0.2942450, 0.5255780, 1.2285200", \
                        "0.1611300, 0.1681030, 0.1862190, 0.2259270, 0.3089590, 0.5396140, 1.2445200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0373957, 0.0405561, 0.0488562, 0.0687530, 0.1160230, 0.2441630, 0.6486230", \
                        "0.0373957, 0.0405506, 0.0488457, 0.0688115, 0.1158540, 0.2435520, 0.6515880", \
                        "0.0373987, 0.0405576, 0.0488386, 0.0687740, 0.1157750, 0.2439200, 0.6486350", \
                        "0.0373915, 0.0405491, 0.0488476, 0.0688327, 0.1160340, 0.2441990, 0.6461070", \
                        "0.0373788, 0.0405453, 0.0488651, 0.0688100, 0.1155260, 0.2429900, 0.6506480", \
                        "0.0433412, 0.0464619, 0.0547306, 0.0746844, 0.1213790, 0.2467180, 0.6455480", \
                        "0.0553147, 0.0584116, 0.0670423, 0.0876594, 0.1358120, 0.2601430, 0.6536000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0199549, 0.0239719, 0.0351017, 0.0680164, 0.1743840, 0.5111920, 1.5482600", \
                        "0.0199786, 0.0240009, 0.0351749, 0.0680053, 0.1743120, 0.5109580, 1.5469800", \
                        "0.0199886, 0.0240063, 0.0351715, 0.0681574, 0.1742400, 0.5114620, 1.5487700", \
                        "0.0203740, 0.0243612, 0.0353626, 0.0682713, 0.1744690, 0.5111610, 1.5467600", \
                        "0.0234903, 0.0276566, 0.0387860, 0.0706887, 0.1750800, 0.5115600, 1.5467600", \
                        "0.0303405, 0.0352863, 0.0473901, 0.0776507, 0.1780770, 0.5120370, 1.5491700", \
                        "0.0414091, 0.0470900, 0.0621271, 0.0939754, 0.1862830, 0.5131180, 1.5501600");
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
                    values("0.0172991, 0.0151798, 0.0089944, -0.0091454, -0.0650800, -0.2383591, -0.7725200", \
                        "0.0172626, 0.0151237, 0.0089231, -0.0092883, -0.0651190, -0.2388251, -0.7725044", \
                        "0.0171737, 0.0150308, 0.0088385, -0.0093438, -0.0652428, -0.2389967, -0.7726400", \
                        "0.0170954, 0.0149443, 0.0087213, -0.0095615, -0.0658980, -0.2400507, -0.7726214", \
                        "0.0173278, 0.0151433, 0.0088522, -0.0095530, -0.0658678, -0.2408717, -0.7728837", \
                        "0.0183288, 0.0160698, 0.0096437, -0.0090044, -0.0654349, -0.2398586, -0.7803171", \
                        "0.0212538, 0.0188591, 0.0121723, -0.0068034, -0.0637842, -0.2377078, -0.7723241");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0266500, 0.0283100, 0.0339860, 0.0524740, 0.1096056, 0.2824604, 0.8181927", \
                        "0.0265301, 0.0282537, 0.0339282, 0.0524604, 0.1095861, 0.2823600, 0.8169301", \
                        "0.0264661, 0.0281816, 0.0338581, 0.0523740, 0.1096232, 0.2821591, 0.8165167", \
                        "0.0264104, 0.0281227, 0.0337912, 0.0522866, 0.1095110, 0.2855843, 0.8172616", \
                        "0.0267297, 0.0284004, 0.0339714, 0.0523083, 0.1094486, 0.2839044, 0.8196640", \
                        "0.0288063, 0.0303329, 0.0355171, 0.0532048, 0.1101009, 0.2862161, 0.8186080", \
                        "0.0333190, 0.0346919, 0.0394669, 0.0560800, 0.1120489, 0.2851622, 0.8271998");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1726440, 0.1763460, 0.1852990, 0.2044880, 0.2487210, 0.3585150, 0.6775380", \
                        "0.1763850, 0.1800910, 0.1890910, 0.2085900, 0.2528450, 0.3642400, 0.6847240", \
                        "0.1840210, 0.1877260, 0.1967330, 0.2162190, 0.2604580, 0.3716610, 0.6907350", \
                        "0.2003270, 0.2040240, 0.2130060, 0.2324840, 0.2763740, 0.3879560, 0.7071940", \
                        "0.2306290, 0.2342240, 0.2430020, 0.2622700, 0.3061830, 0.4161480, 0.7265290", \
                        "0.2688830, 0.2722250, 0.2804450, 0.2989490, 0.3425790, 0.4548710, 0.7870800", \
                        "0.2955530, 0.2987820, 0.3062920, 0.3233690, 0.3660920, 0.4785010, 0.8042860");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2106180, 0.2151020, 0.2260130, 0.2516370, 0.3251870, 0.5554440, 1.2731800", \
                        "0.2153300, 0.2198460, 0.2307910, 0.2565650, 0.3289150, 0.5617790, 1.2703800", \
                        "0.2268950, 0.2314020, 0.2423630, 0.2681850, 0.3412310, 0.5715510, 1.2764000", \
                        "0.2547820, 0.2592920, 0.2702620, 0.2961280, 0.3696480, 0.6012370, 1.3051300", \
                        "0.3197290, 0.3242280, 0.3351660, 0.3609980, 0.4344260, 0.6633770, 1.3691100", \
                        "0.4418280, 0.4463460, 0.4570340, 0.4818370, 0.5538030, 0.7846790, 1.4781200", \
                        "0.6330400, 0.6377480, 0.6487530, 0.6725130, 0.7421080, 0.9697740, 1.6904800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0196181, 0.0223171, 0.0293920, 0.0462120, 0.0882688, 0.2195510, 0.6318520", \
                        "0.0196155, 0.0223085, 0.0293907, 0.0462461, 0.0887093, 0.2183220, 0.6371710", \
                        "0.0196205, 0.0223112, 0.0294198, 0.0461892, 0.0887396, 0.2182620, 0.6354170", \
                        "0.0196252, 0.0223308, 0.0294563, 0.0461340, 0.0882027, 0.2165350, 0.6335070", \
                        "0.0197185, 0.0224312, 0.0295697, 0.0461232, 0.0888012, 0.2185580, 0.6345290", \
                        "0.0203291, 0.0230064, 0.0301915, 0.0469335, 0.0888499, 0.2158790, 0.6339690", \
                        "0.0221051, 0.0249120, 0.0321663, 0.0487421, 0.0908244, 0.2187010, 0.6400970");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0224412, 0.0264703, 0.0373714, 0.0697594, 0.1747320, 0.5111420, 1.5479700", \
                        "0.0224290, 0.0264592, 0.0373772, 0.0697774, 0.1748770, 0.5115330, 1.5484000", \
                        "0.0224402, 0.0264373, 0.0373876, 0.0697776, 0.1748890, 0.5114980, 1.5472700", \
                        "0.0224342, 0.0264504, 0.0374026, 0.0697716, 0.1748060, 0.5106660, 1.5484600", \
                        "0.0225871, 0.0265973, 0.0375401, 0.0698105, 0.1747350, 0.5105520, 1.5471200", \
                        "0.0241077, 0.0281835, 0.0390852, 0.0707734, 0.1747950, 0.5109980, 1.5461600", \
                        "0.0275614, 0.0320553, 0.0430512, 0.0736838, 0.1761410, 0.5102290, 1.5459600");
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
                    values("0.0319894, 0.0290830, 0.0214001, 0.0012568, -0.0553570, -0.2288402, -0.7624518", \
                        "0.0316514, 0.0289727, 0.0212821, 0.0010885, -0.0556297, -0.2291267, -0.7633658", \
                        "0.0315297, 0.0287831, 0.0211278, 0.0009684, -0.0556753, -0.2291050, -0.7636614", \
                        "0.0314184, 0.0286595, 0.0210085, 0.0008122, -0.0558576, -0.2292868, -0.7635873", \
                        "0.0315902, 0.0288184, 0.0211561, 0.0009405, -0.0558192, -0.2293657, -0.7623100", \
                        "0.0345895, 0.0316691, 0.0235979, 0.0025368, -0.0548756, -0.2285387, -0.7610437", \
                        "0.0425199, 0.0393982, 0.0306460, 0.0076709, -0.0515007, -0.2257793, -0.7590619");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0176145, 0.0195474, 0.0256212, 0.0446269, 0.1020475, 0.2763970, 0.8107074", \
                        "0.0175578, 0.0195199, 0.0255965, 0.0444159, 0.1025370, 0.2773642, 0.8107386", \
                        "0.0174948, 0.0194461, 0.0255194, 0.0443797, 0.1022111, 0.2764204, 0.8106216", \
                        "0.0174826, 0.0194116, 0.0254348, 0.0441090, 0.1010023, 0.2742169, 0.8104363", \
                        "0.0179274, 0.0197897, 0.0256807, 0.0441357, 0.1012098, 0.2722474, 0.8103037", \
                        "0.0195456, 0.0212791, 0.0269480, 0.0450214, 0.1016622, 0.2758744, 0.7956826", \
                        "0.0243222, 0.0258014, 0.0310760, 0.0486127, 0.1044620, 0.2783041, 0.8250613");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2004450, 0.2060700, 0.2198490, 0.2494780, 0.3094600, 0.4367110, 0.7752520", \
                        "0.2035090, 0.2091430, 0.2229500, 0.2526610, 0.3120420, 0.4391860, 0.7738150", \
                        "0.2124870, 0.2181170, 0.2319220, 0.2616810, 0.3209960, 0.4448980, 0.7794660", \
                        "0.2366370, 0.2422700, 0.2560790, 0.2858260, 0.3455920, 0.4713420, 0.8037120", \
                        "0.2972450, 0.3028740, 0.3166740, 0.3463980, 0.4062840, 0.5336960, 0.8649840", \
                        "0.4257580, 0.4318610, 0.4468080, 0.4784990, 0.5408040, 0.6691870, 1.0042600", \
                        "0.6287560, 0.6358150, 0.6534800, 0.6914100, 0.7634860, 0.9012900, 1.2359600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0758880, 0.0804780, 0.0920335, 0.1202710, 0.1972330, 0.4285170, 1.1334200", \
                        "0.0803554, 0.0849520, 0.0965335, 0.1249250, 0.2018820, 0.4326720, 1.1380900", \
                        "0.0887066, 0.0933108, 0.1049160, 0.1334390, 0.2108760, 0.4411190, 1.1471500", \
                        "0.1048030, 0.1094640, 0.1211060, 0.1495400, 0.2263470, 0.4564640, 1.1597600", \
                        "0.1285900, 0.1337700, 0.1464380, 0.1759460, 0.2534190, 0.4837670, 1.1804700", \
                        "0.1486340, 0.1547970, 0.1700840, 0.2030500, 0.2814970, 0.5123700, 1.2204000", \
                        "0.1377840, 0.1448440, 0.1633260, 0.2042220, 0.2886270, 0.5192620, 1.2238800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0373937, 0.0405455, 0.0488354, 0.0688112, 0.1158090, 0.2437260, 0.6506260", \
                        "0.0373957, 0.0405530, 0.0488480, 0.0687834, 0.1156180, 0.2433100, 0.6511470", \
                        "0.0373906, 0.0405518, 0.0488342, 0.0688232, 0.1156290, 0.2435130, 0.6459920", \
                        "0.0373894, 0.0405560, 0.0488557, 0.0687556, 0.1158250, 0.2435950, 0.6425470", \
                        "0.0373663, 0.0405319, 0.0488480, 0.0688791, 0.1158570, 0.2426940, 0.6503280", \
                        "0.0466019, 0.0495405, 0.0574507, 0.0762752, 0.1219550, 0.2452960, 0.6516950", \
                        "0.0668578, 0.0698611, 0.0784597, 0.0988760, 0.1435330, 0.2622300, 0.6599980");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0196793, 0.0236961, 0.0348986, 0.0679326, 0.1742050, 0.5109550, 1.5478000", \
                        "0.0196941, 0.0237132, 0.0348679, 0.0679560, 0.1742710, 0.5109820, 1.5473000", \
                        "0.0197493, 0.0237784, 0.0349390, 0.0679015, 0.1742730, 0.5113600, 1.5484500", \
                        "0.0202714, 0.0243008, 0.0353140, 0.0681966, 0.1742810, 0.5112590, 1.5458200", \
                        "0.0236573, 0.0278969, 0.0390148, 0.0708343, 0.1754410, 0.5110860, 1.5470700", \
                        "0.0308354, 0.0359160, 0.0482149, 0.0783904, 0.1779650, 0.5113680, 1.5494200", \
                        "0.0425536, 0.0484318, 0.0639012, 0.0966935, 0.1881690, 0.5138530, 1.5506300");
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
                    values("0.0176326, 0.0154932, 0.0092945, -0.0088488, -0.0647572, -0.2381972, -0.7722090", \
                        "0.0175851, 0.0154449, 0.0092508, -0.0089580, -0.0647748, -0.2384400, -0.7722266", \
                        "0.0175152, 0.0153718, 0.0091773, -0.0090223, -0.0648343, -0.2386672, -0.7723806", \
                        "0.0175461, 0.0153863, 0.0091487, -0.0091676, -0.0655392, -0.2397231, -0.7723631", \
                        "0.0180362, 0.0158261, 0.0094913, -0.0090101, -0.0653988, -0.2405168, -0.7725815", \
                        "0.0194343, 0.0171305, 0.0106292, -0.0080961, -0.0647553, -0.2393087, -0.7794143", \
                        "0.0231297, 0.0206476, 0.0138280, -0.0053376, -0.0624202, -0.2366480, -0.7659115");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0253891, 0.0271080, 0.0328466, 0.0513970, 0.1084054, 0.2810320, 0.8163626", \
                        "0.0252727, 0.0270142, 0.0327492, 0.0513360, 0.1085058, 0.2833594, 0.8156372", \
                        "0.0251568, 0.0268973, 0.0326323, 0.0512078, 0.1085038, 0.2833535, 0.8158527", \
                        "0.0251014, 0.0268347, 0.0325536, 0.0510751, 0.1082611, 0.2827432, 0.8166912", \
                        "0.0255944, 0.0272661, 0.0328364, 0.0511904, 0.1083868, 0.2829811, 0.8176389", \
                        "0.0276599, 0.0291838, 0.0343721, 0.0520790, 0.1088831, 0.2846337, 0.8179148", \
                        "0.0320313, 0.0333976, 0.0381900, 0.0548295, 0.1108244, 0.2840156, 0.8242124");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.1680680, 0.1717580, 0.1807090, 0.1999730, 0.2439270, 0.3542250, 0.6736460", \
                        "0.1718980, 0.1755930, 0.1845600, 0.2039070, 0.2476760, 0.3595620, 0.6810590", \
                        "0.1808600, 0.1845570, 0.1935400, 0.2129650, 0.2568630, 0.3673430, 0.6849600", \
                        "0.2016570, 0.2053460, 0.2143030, 0.2337290, 0.2773940, 0.3861910, 0.7053290", \
                        "0.2381730, 0.2416010, 0.2501270, 0.2691730, 0.3129590, 0.4235910, 0.7308750", \
                        "0.2814710, 0.2845800, 0.2921130, 0.3098400, 0.3529180, 0.4639840, 0.7912350", \
                        "0.3141710, 0.3172860, 0.3242560, 0.3397710, 0.3816420, 0.4923730, 0.8172240");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.2014900, 0.2059720, 0.2169090, 0.2425820, 0.3161740, 0.5475210, 1.2565300", \
                        "0.2059970, 0.2105050, 0.2214690, 0.2473190, 0.3201860, 0.5533400, 1.2601200", \
                        "0.2172520, 0.2217530, 0.2327330, 0.2586330, 0.3314770, 0.5621070, 1.2674700", \
                        "0.2451660, 0.2496720, 0.2606680, 0.2866220, 0.3599740, 0.5890290, 1.2948100", \
                        "0.3096270, 0.3140930, 0.3250070, 0.3508280, 0.4240010, 0.6542750, 1.3558500", \
                        "0.4249490, 0.4293910, 0.4399770, 0.4645790, 0.5362050, 0.7667750, 1.4803500", \
                        "0.6038450, 0.6084860, 0.6192390, 0.6426380, 0.7116460, 0.9400860, 1.6621900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0195867, 0.0222652, 0.0293842, 0.0460082, 0.0881368, 0.2194940, 0.6333530", \
                        "0.0195849, 0.0222677, 0.0293870, 0.0460340, 0.0880206, 0.2171540, 0.6391750", \
                        "0.0195845, 0.0222688, 0.0293860, 0.0460716, 0.0882664, 0.2192280, 0.6331610", \
                        "0.0196113, 0.0223011, 0.0293919, 0.0461591, 0.0880692, 0.2189550, 0.6337120", \
                        "0.0197937, 0.0224922, 0.0296172, 0.0462692, 0.0885791, 0.2173720, 0.6338500", \
                        "0.0204369, 0.0231070, 0.0302062, 0.0468444, 0.0890374, 0.2162550, 0.6335150", \
                        "0.0225633, 0.0252968, 0.0326071, 0.0489176, 0.0899590, 0.2180060, 0.6392480");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015338, 0.0047048, 0.0144322, 0.0442709, 0.1358020, 0.4165750");
                    values("0.0225511, 0.0265586, 0.0374722, 0.0698377, 0.1749430, 0.5115200, 1.5483500", \
                        "0.0225655, 0.0265747, 0.0374590, 0.0698233, 0.1748490, 0.5113890, 1.5473400", \
                        "0.0225637, 0.0265695, 0.0374597, 0.0697105, 0.1746600, 0.5109780, 1.5484000", \
                        "0.0225439, 0.0265290, 0.0374457, 0.0697116, 0.1748940, 0.5108630, 1.5463800", \
                        "0.0226702, 0.0266496, 0.0375831, 0.0698316, 0.1749930, 0.5112680, 1.5483700", \
                        "0.0240111, 0.0281021, 0.0389033, 0.0707745, 0.1751400, 0.5120570, 1.5461000", \
                        "0.0273466, 0.0316911, 0.0427815, 0.0732748, 0.1760940, 0.5117150, 1.5479000");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
