/* anvil_sc_hd anvil_sc_hd__hah_1, corner ff_n40C_1v95: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9f83addab4b8734d */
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
    cell ("anvil_sc_hd__hah_1") {
        area : 45.0432;
        leakage_power () {
            value : 0.2763657;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.2576457;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.2234134;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.2519868;
            when : "A&B";
        }
        cell_leakage_power : 0.2523529;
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
            capacitance : 0.0033503;
            direction : "input";
            fall_capacitance : 0.0033509;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033496;
        }
        pin ("B") {
            capacitance : 0.0039014;
            direction : "input";
            fall_capacitance : 0.0039364;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038664;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.2069190;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0752793, 0.0733886, 0.0685743, 0.0560275, 0.0224803, -0.0687496, -0.3183492", \
                        "0.0751892, 0.0733734, 0.0685420, 0.0559942, 0.0225924, -0.0684961, -0.3184321", \
                        "0.0751971, 0.0733492, 0.0685326, 0.0559944, 0.0225768, -0.0682670, -0.3175478", \
                        "0.0752380, 0.0733785, 0.0685597, 0.0560203, 0.0226519, -0.0685176, -0.3174932", \
                        "0.0760923, 0.0742014, 0.0693136, 0.0566878, 0.0232456, -0.0676995, -0.3167951", \
                        "0.0808325, 0.0788166, 0.0736114, 0.0603861, 0.0264183, -0.0652221, -0.3150762", \
                        "0.0921387, 0.0899934, 0.0844422, 0.0702717, 0.0349954, -0.0570399, -0.3066580");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0692240, 0.0706445, 0.0748072, 0.0869205, 0.1206991, 0.2127138, 0.4618195", \
                        "0.0691285, 0.0705738, 0.0747339, 0.0867975, 0.1204837, 0.2125559, 0.4612452", \
                        "0.0690429, 0.0704747, 0.0746298, 0.0866940, 0.1203706, 0.2121697, 0.4614119", \
                        "0.0690203, 0.0704488, 0.0745961, 0.0866381, 0.1203433, 0.2120615, 0.4622738", \
                        "0.0696380, 0.0710485, 0.0751585, 0.0871245, 0.1206153, 0.2122380, 0.4595721", \
                        "0.0718570, 0.0732222, 0.0772314, 0.0890204, 0.1223294, 0.2137746, 0.4658082", \
                        "0.0776664, 0.0789438, 0.0827681, 0.0942629, 0.1272131, 0.2184400, 0.4686718");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1228230, 0.1283050, 0.1412200, 0.1688150, 0.2265040, 0.3496190, 0.6167310", \
                        "0.1274460, 0.1330190, 0.1459790, 0.1737280, 0.2312030, 0.3542500, 0.6219690", \
                        "0.1388820, 0.1444180, 0.1573760, 0.1851720, 0.2429690, 0.3658060, 0.6313770", \
                        "0.1669870, 0.1724880, 0.1853820, 0.2131200, 0.2710280, 0.3942840, 0.6594050", \
                        "0.2346780, 0.2402870, 0.2532600, 0.2809500, 0.3387180, 0.4616900, 0.7249320", \
                        "0.3561460, 0.3633260, 0.3799440, 0.4140500, 0.4790200, 0.6051530, 0.8700220", \
                        "0.5576480, 0.5669070, 0.5886410, 0.6337390, 0.7168300, 0.8610990, 1.1289300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1244730, 0.1310550, 0.1472240, 0.1860970, 0.2858790, 0.5467270, 1.2111900", \
                        "0.1281200, 0.1347080, 0.1508950, 0.1898300, 0.2899040, 0.5507320, 1.2149700", \
                        "0.1358900, 0.1424790, 0.1586670, 0.1976410, 0.2976740, 0.5605620, 1.2252900", \
                        "0.1540000, 0.1605810, 0.1767470, 0.2156580, 0.3156910, 0.5764650, 1.2441800", \
                        "0.1917750, 0.1985260, 0.2149780, 0.2540760, 0.3536510, 0.6142200, 1.2745100", \
                        "0.2498770, 0.2572450, 0.2749650, 0.3156080, 0.4159130, 0.6762440, 1.3406300", \
                        "0.3268230, 0.3351330, 0.3555570, 0.4008990, 0.5041560, 0.7660830, 1.4293300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0350735, 0.0388304, 0.0480065, 0.0701199, 0.1241310, 0.2398090, 0.5557480", \
                        "0.0350646, 0.0388291, 0.0480056, 0.0700932, 0.1242240, 0.2403230, 0.5538060", \
                        "0.0350479, 0.0388126, 0.0479909, 0.0700907, 0.1241380, 0.2404550, 0.5537900", \
                        "0.0349263, 0.0386963, 0.0479011, 0.0699535, 0.1240730, 0.2397050, 0.5531700", \
                        "0.0380546, 0.0415231, 0.0500287, 0.0710523, 0.1243240, 0.2396710, 0.5538150", \
                        "0.0569914, 0.0611289, 0.0706765, 0.0911885, 0.1385470, 0.2453030, 0.5555840", \
                        "0.0902860, 0.0955013, 0.1076740, 0.1323490, 0.1809050, 0.2727110, 0.5613010");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0411702, 0.0478413, 0.0652775, 0.1132170, 0.2503850, 0.6053190, 1.5538500", \
                        "0.0411616, 0.0478349, 0.0652561, 0.1132430, 0.2503550, 0.6055340, 1.5546200", \
                        "0.0411498, 0.0478270, 0.0652632, 0.1132040, 0.2503580, 0.6055550, 1.5543000", \
                        "0.0411299, 0.0478111, 0.0652555, 0.1132500, 0.2502910, 0.6056420, 1.5540400", \
                        "0.0432405, 0.0499735, 0.0673348, 0.1146170, 0.2507390, 0.6056290, 1.5546900", \
                        "0.0501232, 0.0571472, 0.0746969, 0.1209080, 0.2544410, 0.6069830, 1.5543300", \
                        "0.0631780, 0.0710890, 0.0902932, 0.1363960, 0.2650810, 0.6127240, 1.5561800");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0760602, 0.0741518, 0.0693706, 0.0567351, 0.0230770, -0.0677044, -0.3168702", \
                        "0.0759263, 0.0741256, 0.0693215, 0.0567932, 0.0232622, -0.0679053, -0.3167619", \
                        "0.0758745, 0.0740270, 0.0692239, 0.0566819, 0.0232027, -0.0677834, -0.3170798", \
                        "0.0758902, 0.0740308, 0.0692119, 0.0566545, 0.0232739, -0.0678438, -0.3169345", \
                        "0.0767848, 0.0748813, 0.0699726, 0.0573242, 0.0238677, -0.0673281, -0.3161896", \
                        "0.0813148, 0.0792872, 0.0740567, 0.0607917, 0.0268307, -0.0647765, -0.3148256", \
                        "0.0921574, 0.0899965, 0.0844149, 0.0702385, 0.0349408, -0.0568380, -0.3065917");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0694406, 0.0708642, 0.0750041, 0.0871208, 0.1208659, 0.2127898, 0.4617103", \
                        "0.0693342, 0.0707843, 0.0749359, 0.0870090, 0.1206504, 0.2124798, 0.4611136", \
                        "0.0692656, 0.0706974, 0.0748474, 0.0868960, 0.1204885, 0.2123004, 0.4616118", \
                        "0.0692993, 0.0707254, 0.0748663, 0.0868884, 0.1205071, 0.2122487, 0.4622602", \
                        "0.0703065, 0.0717011, 0.0757785, 0.0876802, 0.1210755, 0.2125627, 0.4608094", \
                        "0.0732719, 0.0746079, 0.0785583, 0.0902398, 0.1233482, 0.2145653, 0.4653850", \
                        "0.0803903, 0.0816119, 0.0853280, 0.0966478, 0.1293542, 0.2200224, 0.4699773");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1165920, 0.1218920, 0.1344490, 0.1615030, 0.2184590, 0.3411190, 0.6076290", \
                        "0.1210080, 0.1264030, 0.1390010, 0.1661760, 0.2228660, 0.3458060, 0.6133260", \
                        "0.1321000, 0.1374480, 0.1500400, 0.1772470, 0.2342600, 0.3568680, 0.6225370", \
                        "0.1600240, 0.1653180, 0.1778190, 0.2049640, 0.2621280, 0.3851400, 0.6500780", \
                        "0.2265580, 0.2320920, 0.2449910, 0.2723900, 0.3296130, 0.4523130, 0.7149130", \
                        "0.3435620, 0.3506800, 0.3671910, 0.4013310, 0.4667420, 0.5935140, 0.8574860", \
                        "0.5384230, 0.5476290, 0.5692730, 0.6142380, 0.6978850, 0.8436740, 1.1112400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.1217710, 0.1283590, 0.1445300, 0.1833930, 0.2831820, 0.5432200, 1.2067000", \
                        "0.1254240, 0.1320140, 0.1481980, 0.1871100, 0.2868420, 0.5465460, 1.2105900", \
                        "0.1344080, 0.1409980, 0.1571860, 0.1961180, 0.2958730, 0.5560750, 1.2203500", \
                        "0.1570440, 0.1636190, 0.1797570, 0.2185510, 0.3182430, 0.5782430, 1.2385800", \
                        "0.2055620, 0.2123090, 0.2286920, 0.2676400, 0.3667090, 0.6268510, 1.2858100", \
                        "0.2752960, 0.2829430, 0.3012650, 0.3422200, 0.4417980, 0.7013620, 1.3657200", \
                        "0.3702810, 0.3788210, 0.4000460, 0.4473740, 0.5508390, 0.8112700, 1.4735400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0331085, 0.0368551, 0.0461151, 0.0684634, 0.1230690, 0.2403820, 0.5544440", \
                        "0.0331018, 0.0368669, 0.0461226, 0.0684525, 0.1231370, 0.2404590, 0.5556450", \
                        "0.0330977, 0.0368627, 0.0461276, 0.0684561, 0.1230710, 0.2395880, 0.5543880", \
                        "0.0330470, 0.0368195, 0.0461094, 0.0684116, 0.1228160, 0.2394010, 0.5544890", \
                        "0.0375714, 0.0410252, 0.0494993, 0.0702545, 0.1234100, 0.2393620, 0.5544800", \
                        "0.0565201, 0.0606781, 0.0703694, 0.0913590, 0.1394260, 0.2448780, 0.5532820", \
                        "0.0899075, 0.0951181, 0.1073490, 0.1324180, 0.1822260, 0.2731030, 0.5602310");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013649, 0.0037260, 0.0101715, 0.0277667, 0.0757988, 0.2069190");
                    values("0.0411013, 0.0477867, 0.0652169, 0.1131870, 0.2503520, 0.6054720, 1.5547300", \
                        "0.0411077, 0.0477901, 0.0652084, 0.1131450, 0.2503560, 0.6056460, 1.5547000", \
                        "0.0411020, 0.0477750, 0.0651996, 0.1131830, 0.2502860, 0.6054820, 1.5547700", \
                        "0.0410739, 0.0477575, 0.0652198, 0.1131830, 0.2502950, 0.6056350, 1.5548100", \
                        "0.0442396, 0.0509102, 0.0681954, 0.1151020, 0.2508350, 0.6055170, 1.5548200", \
                        "0.0540786, 0.0611627, 0.0785266, 0.1232870, 0.2550020, 0.6069620, 1.5550300", \
                        "0.0697620, 0.0777608, 0.0976015, 0.1432030, 0.2679240, 0.6127490, 1.5562200");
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
            max_capacitance : 0.2353000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0793155, 0.0767075, 0.0702571, 0.0543404, 0.0154746, -0.0881979, -0.3748567", \
                        "0.0791918, 0.0766794, 0.0702183, 0.0543304, 0.0152698, -0.0882702, -0.3725822", \
                        "0.0791667, 0.0766268, 0.0701637, 0.0542636, 0.0152932, -0.0882162, -0.3756716", \
                        "0.0791253, 0.0765946, 0.0701397, 0.0542445, 0.0152874, -0.0879103, -0.3754487", \
                        "0.0793703, 0.0768557, 0.0704076, 0.0545217, 0.0155533, -0.0876581, -0.3736785", \
                        "0.0833527, 0.0807374, 0.0740892, 0.0578521, 0.0185575, -0.0851668, -0.3730641", \
                        "0.0968540, 0.0940303, 0.0869029, 0.0695859, 0.0285719, -0.0757235, -0.3638207");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0757563, 0.0770470, 0.0815868, 0.0948979, 0.1323088, 0.2368209, 0.5229793", \
                        "0.0752443, 0.0770014, 0.0816244, 0.0948466, 0.1323862, 0.2367448, 0.5228038", \
                        "0.0753234, 0.0769747, 0.0815930, 0.0948201, 0.1322123, 0.2363431, 0.5234434", \
                        "0.0754621, 0.0770544, 0.0816675, 0.0948466, 0.1322076, 0.2353798, 0.5239582", \
                        "0.0767073, 0.0782375, 0.0827531, 0.0957514, 0.1327924, 0.2359863, 0.5189116", \
                        "0.0803254, 0.0817596, 0.0861127, 0.0988216, 0.1353727, 0.2383789, 0.5287864", \
                        "0.0894408, 0.0907175, 0.0948261, 0.1071544, 0.1430371, 0.2453814, 0.5304575");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2188950, 0.2283610, 0.2518290, 0.2997020, 0.3915980, 0.5618520, 0.8722960", \
                        "0.2221720, 0.2334330, 0.2572670, 0.3054140, 0.3979780, 0.5664230, 0.8739600", \
                        "0.2329360, 0.2438070, 0.2676860, 0.3159040, 0.4086540, 0.5772480, 0.8855670", \
                        "0.2551780, 0.2659040, 0.2897950, 0.3380150, 0.4303990, 0.5988510, 0.9089130", \
                        "0.3082850, 0.3189470, 0.3426850, 0.3906270, 0.4823410, 0.6508300, 0.9648830", \
                        "0.4310180, 0.4423130, 0.4672820, 0.5168340, 0.6090680, 0.7768900, 1.0871500", \
                        "0.6647130, 0.6777200, 0.7067020, 0.7641100, 0.8675790, 1.0453100, 1.3567500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0956141, 0.1030580, 0.1204480, 0.1615990, 0.2706200, 0.5609630, 1.3232000", \
                        "0.0997997, 0.1072470, 0.1246510, 0.1658410, 0.2748150, 0.5651370, 1.3278700", \
                        "0.1087410, 0.1161900, 0.1336010, 0.1748470, 0.2839190, 0.5754650, 1.3373100", \
                        "0.1287540, 0.1361830, 0.1535500, 0.1947040, 0.3037280, 0.5934720, 1.3562400", \
                        "0.1676270, 0.1754390, 0.1933580, 0.2347500, 0.3433740, 0.6337440, 1.3912700", \
                        "0.2202340, 0.2290370, 0.2490920, 0.2925080, 0.4017520, 0.6918650, 1.4545800", \
                        "0.2823650, 0.2922960, 0.3156840, 0.3650270, 0.4769960, 0.7688420, 1.5305800");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0489780, 0.0565043, 0.0735382, 0.1079030, 0.1775500, 0.2952060, 0.6304360", \
                        "0.0488390, 0.0565653, 0.0736529, 0.1080580, 0.1776790, 0.2952450, 0.6315770", \
                        "0.0489233, 0.0566039, 0.0736991, 0.1080840, 0.1777010, 0.2950260, 0.6318670", \
                        "0.0488623, 0.0565298, 0.0736091, 0.1080130, 0.1775420, 0.2950050, 0.6315380", \
                        "0.0483132, 0.0559444, 0.0729919, 0.1073920, 0.1770810, 0.2944180, 0.6297350", \
                        "0.0559512, 0.0635369, 0.0802694, 0.1131380, 0.1793510, 0.2952750, 0.6297330", \
                        "0.0771871, 0.0853636, 0.1038670, 0.1390670, 0.2042940, 0.3101390, 0.6329700");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0235709, 0.0310549, 0.0498310, 0.1019910, 0.2543720, 0.6532820, 1.7495700", \
                        "0.0235667, 0.0310715, 0.0498451, 0.1019640, 0.2543430, 0.6530840, 1.7494700", \
                        "0.0235721, 0.0310682, 0.0498529, 0.1019760, 0.2543940, 0.6534050, 1.7493400", \
                        "0.0235390, 0.0310337, 0.0498180, 0.1019440, 0.2543530, 0.6532580, 1.7496800", \
                        "0.0258617, 0.0335160, 0.0521117, 0.1033280, 0.2546070, 0.6531260, 1.7487100", \
                        "0.0317792, 0.0401229, 0.0594315, 0.1089060, 0.2574590, 0.6544240, 1.7495300", \
                        "0.0416425, 0.0509365, 0.0731089, 0.1227490, 0.2661440, 0.6593230, 1.7505600");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0673228, 0.0653982, 0.0603288, 0.0469596, 0.0103932, -0.0918045, -0.3789494", \
                        "0.0672272, 0.0653275, 0.0602556, 0.0468367, 0.0101777, -0.0919624, -0.3795237", \
                        "0.0671416, 0.0652283, 0.0601515, 0.0467331, 0.0100646, -0.0923485, -0.3793569", \
                        "0.0671191, 0.0652025, 0.0601177, 0.0466773, 0.0100373, -0.0924567, -0.3784950", \
                        "0.0677368, 0.0658022, 0.0606801, 0.0471637, 0.0103093, -0.0922803, -0.3811968", \
                        "0.0699558, 0.0679759, 0.0627530, 0.0490596, 0.0120234, -0.0907437, -0.3749607", \
                        "0.0757651, 0.0736975, 0.0682898, 0.0543020, 0.0169072, -0.0860783, -0.3720971");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0771805, 0.0786349, 0.0830526, 0.0959884, 0.1327862, 0.2357686, 0.5224196", \
                        "0.0770904, 0.0786197, 0.0830204, 0.0959550, 0.1328983, 0.2360221, 0.5223368", \
                        "0.0770983, 0.0785955, 0.0830109, 0.0959552, 0.1328827, 0.2362513, 0.5232211", \
                        "0.0771393, 0.0786248, 0.0830380, 0.0959811, 0.1329578, 0.2360007, 0.5232757", \
                        "0.0779936, 0.0794477, 0.0837920, 0.0966486, 0.1335516, 0.2368187, 0.5239738", \
                        "0.0827337, 0.0840629, 0.0880898, 0.1003470, 0.1367242, 0.2392962, 0.5256927", \
                        "0.0940399, 0.0952398, 0.0989206, 0.1102325, 0.1453013, 0.2474784, 0.5341108");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2053220, 0.2118060, 0.2258130, 0.2547010, 0.3159090, 0.4503000, 0.7544820", \
                        "0.2090710, 0.2155450, 0.2295380, 0.2584660, 0.3199350, 0.4543430, 0.7580210", \
                        "0.2168480, 0.2233070, 0.2372870, 0.2662660, 0.3277080, 0.4636060, 0.7693970", \
                        "0.2348180, 0.2412770, 0.2552660, 0.2842470, 0.3458170, 0.4801410, 0.7876000", \
                        "0.2740960, 0.2805260, 0.2944610, 0.3234050, 0.3849120, 0.5193540, 0.8215860", \
                        "0.3388060, 0.3451710, 0.3589760, 0.3877760, 0.4491690, 0.5831060, 0.8871330", \
                        "0.4313610, 0.4376060, 0.4511320, 0.4796280, 0.5409140, 0.6744830, 0.9794780");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2383800, 0.2457820, 0.2627390, 0.3015960, 0.4076860, 0.6962970, 1.4629300", \
                        "0.2429820, 0.2504980, 0.2675020, 0.3064950, 0.4123640, 0.7008300, 1.4703000", \
                        "0.2543770, 0.2618540, 0.2788690, 0.3179190, 0.4241040, 0.7126320, 1.4775500", \
                        "0.2821800, 0.2896540, 0.3066830, 0.3457690, 0.4521060, 0.7410500, 1.5073600", \
                        "0.3503690, 0.3578360, 0.3748480, 0.4139200, 0.5201740, 0.8092590, 1.5710500", \
                        "0.4964540, 0.5039670, 0.5208300, 0.5590510, 0.6638890, 0.9518300, 1.7080300", \
                        "0.7484150, 0.7564140, 0.7741280, 0.8118160, 0.9134600, 1.1985900, 1.9600500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0236223, 0.0286367, 0.0397077, 0.0640069, 0.1233760, 0.2517470, 0.6222530", \
                        "0.0236540, 0.0286702, 0.0397393, 0.0641091, 0.1233360, 0.2522750, 0.6208390", \
                        "0.0236704, 0.0286815, 0.0397403, 0.0640889, 0.1234000, 0.2525910, 0.6209020", \
                        "0.0236835, 0.0287017, 0.0397755, 0.0640750, 0.1232890, 0.2523880, 0.6214920", \
                        "0.0238204, 0.0288529, 0.0398687, 0.0641573, 0.1234250, 0.2519460, 0.6200840", \
                        "0.0248307, 0.0298747, 0.0410161, 0.0651143, 0.1239790, 0.2519500, 0.6216700", \
                        "0.0272825, 0.0324721, 0.0438028, 0.0676072, 0.1256520, 0.2532960, 0.6196810");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0259870, 0.0336017, 0.0522460, 0.1038160, 0.2550810, 0.6528810, 1.7482900", \
                        "0.0259814, 0.0335860, 0.0522434, 0.1038050, 0.2551160, 0.6529460, 1.7491400", \
                        "0.0259872, 0.0335845, 0.0522475, 0.1037770, 0.2550380, 0.6531380, 1.7492400", \
                        "0.0259904, 0.0336006, 0.0522368, 0.1038190, 0.2551110, 0.6529480, 1.7491000", \
                        "0.0259813, 0.0335645, 0.0522534, 0.1038350, 0.2551210, 0.6528130, 1.7488400", \
                        "0.0269110, 0.0345906, 0.0531719, 0.1044320, 0.2553380, 0.6530720, 1.7491800", \
                        "0.0299537, 0.0378761, 0.0566654, 0.1072750, 0.2565890, 0.6534870, 1.7489000");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0795206, 0.0769154, 0.0704615, 0.0545348, 0.0152560, -0.0883001, -0.3747202", \
                        "0.0793640, 0.0768409, 0.0703776, 0.0544116, 0.0155773, -0.0883459, -0.3755573", \
                        "0.0792788, 0.0767387, 0.0702760, 0.0543663, 0.0154679, -0.0879927, -0.3762293", \
                        "0.0793201, 0.0767929, 0.0703404, 0.0544328, 0.0154153, -0.0877703, -0.3766768", \
                        "0.0801232, 0.0776113, 0.0711724, 0.0552912, 0.0163347, -0.0870423, -0.3730137", \
                        "0.0865771, 0.0839274, 0.0772125, 0.0608990, 0.0215385, -0.0820607, -0.3697340", \
                        "0.1085224, 0.1055802, 0.0981310, 0.0800652, 0.0379154, -0.0672666, -0.3530001");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0725700, 0.0738494, 0.0784239, 0.0918408, 0.1292214, 0.2338530, 0.5199373", \
                        "0.0720866, 0.0738937, 0.0785719, 0.0918323, 0.1294396, 0.2336541, 0.5198027", \
                        "0.0721559, 0.0738262, 0.0784886, 0.0917502, 0.1292296, 0.2334396, 0.5203585", \
                        "0.0721699, 0.0737702, 0.0784061, 0.0916267, 0.1289687, 0.2322735, 0.5212204", \
                        "0.0732716, 0.0748051, 0.0793299, 0.0923467, 0.1294285, 0.2325153, 0.5146294", \
                        "0.0768559, 0.0782829, 0.0826318, 0.0953524, 0.1319044, 0.2349723, 0.5251321", \
                        "0.0866644, 0.0879163, 0.0919875, 0.1042789, 0.1401394, 0.2423589, 0.5278211");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2087010, 0.2181100, 0.2415850, 0.2895130, 0.3807050, 0.5514880, 0.8606110", \
                        "0.2104000, 0.2217170, 0.2456020, 0.2937200, 0.3862490, 0.5546220, 0.8621990", \
                        "0.2202100, 0.2310890, 0.2549620, 0.3031650, 0.3956790, 0.5630970, 0.8724870", \
                        "0.2448850, 0.2556130, 0.2794800, 0.3276570, 0.4197780, 0.5873830, 0.8955050", \
                        "0.3093610, 0.3200170, 0.3436820, 0.3914570, 0.4828360, 0.6504950, 0.9631560", \
                        "0.4663480, 0.4778680, 0.5030430, 0.5521240, 0.6429260, 0.8099360, 1.1194000", \
                        "0.7494210, 0.7638520, 0.7961050, 0.8594880, 0.9695230, 1.1494200, 1.4604000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0867156, 0.0940171, 0.1111550, 0.1520600, 0.2608950, 0.5514280, 1.3132900", \
                        "0.0911993, 0.0985067, 0.1156600, 0.1565480, 0.2654170, 0.5555810, 1.3180600", \
                        "0.1001040, 0.1074140, 0.1245760, 0.1655240, 0.2743970, 0.5657050, 1.3272600", \
                        "0.1195200, 0.1268050, 0.1438950, 0.1846850, 0.2933930, 0.5825160, 1.3440600", \
                        "0.1543540, 0.1622000, 0.1801430, 0.2214790, 0.3299560, 0.6200720, 1.3811800", \
                        "0.1995280, 0.2084630, 0.2288810, 0.2726580, 0.3819800, 0.6721110, 1.4357200", \
                        "0.2513330, 0.2614940, 0.2854940, 0.3363560, 0.4495630, 0.7417950, 1.5032900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0490121, 0.0564821, 0.0735056, 0.1078600, 0.1774820, 0.2951930, 0.6297700", \
                        "0.0488168, 0.0565519, 0.0736473, 0.1080390, 0.1776750, 0.2949350, 0.6321280", \
                        "0.0489054, 0.0565882, 0.0736802, 0.1080610, 0.1777000, 0.2950940, 0.6306260", \
                        "0.0487773, 0.0564344, 0.0735192, 0.1078860, 0.1774390, 0.2945600, 0.6320230", \
                        "0.0479781, 0.0556071, 0.0726067, 0.1069940, 0.1767540, 0.2940260, 0.6299080", \
                        "0.0594876, 0.0667093, 0.0824587, 0.1131410, 0.1783140, 0.2948630, 0.6305930", \
                        "0.0984713, 0.1067400, 0.1258110, 0.1608170, 0.2196890, 0.3142140, 0.6329940");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0228200, 0.0301815, 0.0488623, 0.1010370, 0.2537060, 0.6527920, 1.7492000", \
                        "0.0228246, 0.0302088, 0.0488735, 0.1010730, 0.2537410, 0.6530090, 1.7486700", \
                        "0.0228349, 0.0302047, 0.0488607, 0.1010480, 0.2537850, 0.6530110, 1.7488600", \
                        "0.0229452, 0.0303001, 0.0489085, 0.1010900, 0.2538070, 0.6532160, 1.7494700", \
                        "0.0260131, 0.0336422, 0.0520922, 0.1031270, 0.2542050, 0.6530770, 1.7486800", \
                        "0.0324901, 0.0410248, 0.0603978, 0.1095320, 0.2576620, 0.6541690, 1.7488000", \
                        "0.0436711, 0.0530013, 0.0758572, 0.1260370, 0.2682180, 0.6598420, 1.7504400");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0675393, 0.0656179, 0.0605258, 0.0471600, 0.0105599, -0.0917284, -0.3790586", \
                        "0.0674329, 0.0655380, 0.0604575, 0.0470481, 0.0103444, -0.0920385, -0.3796553", \
                        "0.0673643, 0.0654511, 0.0603691, 0.0469351, 0.0101826, -0.0922179, -0.3791571", \
                        "0.0673980, 0.0654791, 0.0603879, 0.0469275, 0.0102011, -0.0922695, -0.3785087", \
                        "0.0684052, 0.0664548, 0.0613001, 0.0477193, 0.0107695, -0.0919556, -0.3799595", \
                        "0.0713707, 0.0693616, 0.0640799, 0.0502789, 0.0130423, -0.0899529, -0.3753838", \
                        "0.0784891, 0.0763656, 0.0708496, 0.0566869, 0.0190483, -0.0844959, -0.3707916");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0779615, 0.0793982, 0.0838489, 0.0966959, 0.1333829, 0.2368138, 0.5238987", \
                        "0.0778275, 0.0793719, 0.0837999, 0.0967540, 0.1335682, 0.2366130, 0.5240069", \
                        "0.0777757, 0.0792733, 0.0837023, 0.0966428, 0.1335087, 0.2367349, 0.5236891", \
                        "0.0777914, 0.0792772, 0.0836903, 0.0966154, 0.1335799, 0.2366744, 0.5238344", \
                        "0.0786860, 0.0801276, 0.0844510, 0.0972850, 0.1341736, 0.2371902, 0.5245792", \
                        "0.0832161, 0.0845335, 0.0885351, 0.1007526, 0.1371367, 0.2397418, 0.5259433", \
                        "0.0940586, 0.0952428, 0.0988933, 0.1101994, 0.1452467, 0.2476802, 0.5341771");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2026210, 0.2090750, 0.2230280, 0.2519290, 0.3133600, 0.4477430, 0.7507430", \
                        "0.2062730, 0.2127270, 0.2267010, 0.2556350, 0.3170120, 0.4508330, 0.7554710", \
                        "0.2152410, 0.2216940, 0.2356700, 0.2646470, 0.3260320, 0.4599300, 0.7657450", \
                        "0.2376830, 0.2441430, 0.2581270, 0.2871220, 0.3486570, 0.4826280, 0.7832120", \
                        "0.2882750, 0.2946710, 0.3085620, 0.3374380, 0.3989210, 0.5338420, 0.8365220", \
                        "0.3675150, 0.3736920, 0.3871380, 0.4155790, 0.4766570, 0.6105550, 0.9149370", \
                        "0.4822700, 0.4884360, 0.5014480, 0.5292120, 0.5898470, 0.7229120, 1.0254000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.2397120, 0.2471620, 0.2643400, 0.3040330, 0.4111200, 0.7003830, 1.4627900", \
                        "0.2441180, 0.2517000, 0.2689150, 0.3087090, 0.4155060, 0.7048490, 1.4750400", \
                        "0.2553560, 0.2628830, 0.2801020, 0.3199020, 0.4269740, 0.7161150, 1.4797900", \
                        "0.2835450, 0.2910730, 0.3083070, 0.3481390, 0.4552970, 0.7447890, 1.5085200", \
                        "0.3520760, 0.3595840, 0.3767740, 0.4165650, 0.5235710, 0.8131370, 1.5742900", \
                        "0.4942820, 0.5018010, 0.5188140, 0.5578060, 0.6635560, 0.9521170, 1.7083000", \
                        "0.7378920, 0.7458140, 0.7635080, 0.8019280, 0.9047650, 1.1907200, 1.9534900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0236857, 0.0286888, 0.0397425, 0.0640785, 0.1233740, 0.2518960, 0.6206790", \
                        "0.0236773, 0.0287045, 0.0397449, 0.0640019, 0.1233780, 0.2524610, 0.6203970", \
                        "0.0236810, 0.0286944, 0.0397540, 0.0640760, 0.1233160, 0.2523360, 0.6189850", \
                        "0.0236922, 0.0287130, 0.0397659, 0.0640775, 0.1233990, 0.2522250, 0.6198390", \
                        "0.0238408, 0.0288610, 0.0398915, 0.0641751, 0.1233630, 0.2524890, 0.6202120", \
                        "0.0250508, 0.0300860, 0.0411499, 0.0651805, 0.1239860, 0.2524870, 0.6202970", \
                        "0.0283102, 0.0336289, 0.0448346, 0.0682588, 0.1259510, 0.2528410, 0.6199850");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013945, 0.0038892, 0.0108467, 0.0302509, 0.0843686, 0.2353000");
                    values("0.0263802, 0.0340658, 0.0528029, 0.1043370, 0.2553010, 0.6530690, 1.7490600", \
                        "0.0263896, 0.0340645, 0.0528109, 0.1043470, 0.2552990, 0.6528750, 1.7490600", \
                        "0.0263885, 0.0340660, 0.0528093, 0.1043450, 0.2552750, 0.6532050, 1.7492200", \
                        "0.0263662, 0.0340323, 0.0527666, 0.1043260, 0.2552910, 0.6531150, 1.7492200", \
                        "0.0263728, 0.0340244, 0.0527488, 0.1042960, 0.2552390, 0.6529630, 1.7489600", \
                        "0.0271177, 0.0348696, 0.0535969, 0.1050130, 0.2556590, 0.6531750, 1.7486900", \
                        "0.0298077, 0.0378884, 0.0569065, 0.1074290, 0.2566810, 0.6538980, 1.7495000");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
