/* anvil_sc_hd anvil_sc_hd__hah_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 9f83addab4b8734d */
library ("anvil_sc_hd__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0000000000;
        temperature : 25;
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
    nom_temperature : 25;
    nom_voltage : 1.80;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.80);
    voltage_map ("VPWR", 1.80);
    cell ("anvil_sc_hd__hah_1") {
        area : 45.0432;
        leakage_power () {
            value : 1.0886616;
            when : "!A&!B";
        }
        leakage_power () {
            value : 1.0728864;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.9467838;
            when : "A&!B";
        }
        leakage_power () {
            value : 1.0694160;
            when : "A&B";
        }
        cell_leakage_power : 1.0444370;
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
            capacitance : 0.0033064;
            direction : "input";
            fall_capacitance : 0.0033090;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033037;
        }
        pin ("B") {
            capacitance : 0.0038610;
            direction : "input";
            fall_capacitance : 0.0038973;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038247;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.1574810;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0627107, 0.0616239, 0.0581368, 0.0492906, 0.0260471, -0.0346362, -0.1910425", \
                        "0.0629559, 0.0616466, 0.0581775, 0.0492841, 0.0262892, -0.0338289, -0.1914070", \
                        "0.0629864, 0.0616181, 0.0581422, 0.0492620, 0.0262271, -0.0338703, -0.1913827", \
                        "0.0629532, 0.0615775, 0.0581039, 0.0492194, 0.0261902, -0.0338676, -0.1918129", \
                        "0.0630208, 0.0616320, 0.0581353, 0.0492284, 0.0262118, -0.0338262, -0.1902199", \
                        "0.0645467, 0.0630908, 0.0594681, 0.0503990, 0.0272612, -0.0328560, -0.1903531", \
                        "0.0694349, 0.0678710, 0.0639950, 0.0544678, 0.0308693, -0.0295197, -0.1873606");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0580208, 0.0593524, 0.0626724, 0.0716082, 0.0950112, 0.1553220, 0.3132189", \
                        "0.0580645, 0.0593094, 0.0626360, 0.0715061, 0.0948600, 0.1554948, 0.3134142", \
                        "0.0580053, 0.0592276, 0.0625453, 0.0714155, 0.0947214, 0.1553607, 0.3133638", \
                        "0.0579223, 0.0591403, 0.0624569, 0.0713272, 0.0946179, 0.1553373, 0.3134655", \
                        "0.0580289, 0.0592424, 0.0625460, 0.0713903, 0.0946341, 0.1550790, 0.3124791", \
                        "0.0589068, 0.0601009, 0.0633587, 0.0721282, 0.0952794, 0.1557585, 0.3134844", \
                        "0.0614988, 0.0626468, 0.0658127, 0.0744308, 0.0973989, 0.1577520, 0.3148416");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1613190, 0.1681260, 0.1824900, 0.2127870, 0.2748380, 0.4102180, 0.6892080", \
                        "0.1667610, 0.1732030, 0.1876250, 0.2179680, 0.2802930, 0.4154820, 0.6936420", \
                        "0.1788050, 0.1851460, 0.1995680, 0.2299650, 0.2925340, 0.4274910, 0.7049550", \
                        "0.2075310, 0.2138510, 0.2282400, 0.2586030, 0.3212310, 0.4569050, 0.7335180", \
                        "0.2772730, 0.2835130, 0.2977370, 0.3279040, 0.3904260, 0.5261350, 0.8021700", \
                        "0.4173340, 0.4247670, 0.4414260, 0.4754290, 0.5417460, 0.6784080, 0.9554830", \
                        "0.6402850, 0.6500660, 0.6720230, 0.7165800, 0.7997390, 0.9538060, 1.2359000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1828470, 0.1908430, 0.2094150, 0.2505540, 0.3450470, 0.5794620, 1.1364900", \
                        "0.1874140, 0.1954220, 0.2140030, 0.2551390, 0.3494980, 0.5834430, 1.1414500", \
                        "0.1966630, 0.2046720, 0.2232580, 0.2644560, 0.3591350, 0.5939930, 1.1527800", \
                        "0.2171680, 0.2251830, 0.2437690, 0.2849480, 0.3795700, 0.6144040, 1.1733100", \
                        "0.2652980, 0.2733150, 0.2918620, 0.3329220, 0.4272990, 0.6618710, 1.2177200", \
                        "0.3579740, 0.3666660, 0.3865660, 0.4295340, 0.5252550, 0.7597920, 1.3170900", \
                        "0.5090660, 0.5191310, 0.5420690, 0.5898440, 0.6901570, 0.9284820, 1.4865200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0416840, 0.0462330, 0.0569910, 0.0823612, 0.1435050, 0.2798900, 0.5965100", \
                        "0.0417515, 0.0462532, 0.0570137, 0.0823418, 0.1436610, 0.2791810, 0.5964310", \
                        "0.0417626, 0.0462393, 0.0570002, 0.0823681, 0.1435860, 0.2794800, 0.5960950", \
                        "0.0416895, 0.0461749, 0.0569511, 0.0822765, 0.1435160, 0.2790220, 0.5965200", \
                        "0.0417926, 0.0462619, 0.0569840, 0.0822762, 0.1432840, 0.2790280, 0.5966220", \
                        "0.0563719, 0.0608320, 0.0712703, 0.0950132, 0.1511150, 0.2807100, 0.5964310", \
                        "0.0871402, 0.0927407, 0.1055470, 0.1328050, 0.1905110, 0.3094380, 0.6050580");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0556473, 0.0629473, 0.0808429, 0.1260680, 0.2499750, 0.5668230, 1.3381100", \
                        "0.0556366, 0.0629359, 0.0808279, 0.1260790, 0.2499390, 0.5667950, 1.3380700", \
                        "0.0556352, 0.0629353, 0.0808199, 0.1260670, 0.2499780, 0.5667360, 1.3382200", \
                        "0.0556094, 0.0629160, 0.0808073, 0.1260420, 0.2499840, 0.5666840, 1.3379800", \
                        "0.0561898, 0.0634312, 0.0812195, 0.1263520, 0.2500730, 0.5666950, 1.3384000", \
                        "0.0630862, 0.0706409, 0.0886728, 0.1330040, 0.2539100, 0.5676140, 1.3386400", \
                        "0.0783603, 0.0867404, 0.1059980, 0.1499360, 0.2670790, 0.5759110, 1.3411900");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0633880, 0.0622869, 0.0588286, 0.0498561, 0.0266060, -0.0342699, -0.1901398", \
                        "0.0636318, 0.0623411, 0.0588627, 0.0499316, 0.0268265, -0.0335112, -0.1904683", \
                        "0.0636496, 0.0622745, 0.0588038, 0.0499017, 0.0267851, -0.0334041, -0.1907545", \
                        "0.0636017, 0.0622207, 0.0587328, 0.0498304, 0.0267734, -0.0333465, -0.1913251", \
                        "0.0636816, 0.0622862, 0.0587717, 0.0498365, 0.0267941, -0.0333069, -0.1896979", \
                        "0.0651696, 0.0637002, 0.0600524, 0.0509455, 0.0277859, -0.0322962, -0.1899049", \
                        "0.0698001, 0.0682242, 0.0643296, 0.0547782, 0.0311672, -0.0291759, -0.1870888");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0582160, 0.0595445, 0.0628603, 0.0717778, 0.0951921, 0.1554480, 0.3132225", \
                        "0.0582547, 0.0595067, 0.0628273, 0.0717075, 0.0950256, 0.1555443, 0.3134214", \
                        "0.0581968, 0.0594214, 0.0627374, 0.0716115, 0.0948879, 0.1554480, 0.3133872", \
                        "0.0581335, 0.0593513, 0.0626666, 0.0715285, 0.0947853, 0.1553418, 0.3134934", \
                        "0.0583604, 0.0595695, 0.0628601, 0.0716798, 0.0948843, 0.1553238, 0.3129219", \
                        "0.0597425, 0.0609185, 0.0641439, 0.0728542, 0.0959274, 0.1562823, 0.3137751", \
                        "0.0632218, 0.0643356, 0.0674379, 0.0759613, 0.0988065, 0.1589670, 0.3162384");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1528740, 0.1595020, 0.1736160, 0.2033590, 0.2647470, 0.3996020, 0.6783930", \
                        "0.1581850, 0.1645160, 0.1786790, 0.2085160, 0.2700030, 0.4045520, 0.6825460", \
                        "0.1698970, 0.1761130, 0.1902840, 0.2201850, 0.2818780, 0.4162930, 0.6937460", \
                        "0.1982430, 0.2044220, 0.2185210, 0.2483870, 0.3102190, 0.4453530, 0.7220040", \
                        "0.2677020, 0.2738070, 0.2877650, 0.3174720, 0.3793070, 0.5144370, 0.7900960", \
                        "0.4022520, 0.4097280, 0.4264950, 0.4607980, 0.5275060, 0.6643700, 0.9412770", \
                        "0.6160460, 0.6258400, 0.6479100, 0.6929720, 0.7773610, 0.9329190, 1.2156200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1784580, 0.1864610, 0.2050280, 0.2461270, 0.3403680, 0.5741320, 1.1310200", \
                        "0.1825330, 0.1905470, 0.2091260, 0.2502710, 0.3445120, 0.5781880, 1.1351600", \
                        "0.1924540, 0.2004740, 0.2190600, 0.2602290, 0.3545940, 0.5880730, 1.1454300", \
                        "0.2169680, 0.2249840, 0.2435690, 0.2847030, 0.3790630, 0.6130520, 1.1699100", \
                        "0.2776350, 0.2856130, 0.3040700, 0.3449560, 0.4390040, 0.6728870, 1.2271800", \
                        "0.3916380, 0.4005680, 0.4207900, 0.4637950, 0.5590150, 0.7928720, 1.3494900", \
                        "0.5664770, 0.5771920, 0.6017280, 0.6518780, 0.7527390, 0.9898510, 1.5471600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0400282, 0.0445825, 0.0553737, 0.0808450, 0.1422180, 0.2796310, 0.5964830", \
                        "0.0400982, 0.0446059, 0.0554048, 0.0808158, 0.1423030, 0.2793510, 0.5959390", \
                        "0.0401256, 0.0446150, 0.0554027, 0.0808395, 0.1422460, 0.2790290, 0.5957270", \
                        "0.0400886, 0.0446003, 0.0554191, 0.0807695, 0.1421400, 0.2790680, 0.5963030", \
                        "0.0408580, 0.0452662, 0.0559316, 0.0810602, 0.1419690, 0.2783320, 0.5964630", \
                        "0.0565721, 0.0611471, 0.0718355, 0.0958273, 0.1517140, 0.2813950, 0.5953720", \
                        "0.0873728, 0.0931312, 0.1063250, 0.1344000, 0.1929320, 0.3117030, 0.6047790");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0555739, 0.0628729, 0.0807645, 0.1260030, 0.2499640, 0.5668670, 1.3379700", \
                        "0.0555696, 0.0628743, 0.0807678, 0.1260180, 0.2499410, 0.5668710, 1.3383700", \
                        "0.0555701, 0.0628675, 0.0807709, 0.1260250, 0.2499000, 0.5668570, 1.3385200", \
                        "0.0555406, 0.0628490, 0.0807521, 0.1260090, 0.2499770, 0.5666840, 1.3382100", \
                        "0.0561764, 0.0634398, 0.0812867, 0.1264150, 0.2501140, 0.5666540, 1.3384900", \
                        "0.0670954, 0.0745123, 0.0919249, 0.1347860, 0.2543890, 0.5676670, 1.3384100", \
                        "0.0876080, 0.0964309, 0.1161830, 0.1586500, 0.2708660, 0.5766510, 1.3415600");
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
            max_capacitance : 0.1767070;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0612765, 0.0595373, 0.0552214, 0.0447986, 0.0188911, -0.0481590, -0.2269251", \
                        "0.0612486, 0.0595014, 0.0551733, 0.0447752, 0.0190295, -0.0481758, -0.2263649", \
                        "0.0612202, 0.0594593, 0.0551359, 0.0447298, 0.0189615, -0.0482120, -0.2264450", \
                        "0.0611638, 0.0594051, 0.0550878, 0.0446902, 0.0188968, -0.0483272, -0.2270626", \
                        "0.0611568, 0.0594073, 0.0550959, 0.0446962, 0.0189233, -0.0482352, -0.2267960", \
                        "0.0622150, 0.0604261, 0.0560456, 0.0455505, 0.0196768, -0.0476012, -0.2263624", \
                        "0.0679828, 0.0660515, 0.0613831, 0.0503158, 0.0238418, -0.0437526, -0.2223439");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0650288, 0.0662507, 0.0697186, 0.0793003, 0.1049367, 0.1722994, 0.3516187", \
                        "0.0648146, 0.0662721, 0.0697871, 0.0793032, 0.1050159, 0.1727008, 0.3518851", \
                        "0.0649017, 0.0662419, 0.0697427, 0.0792405, 0.1047437, 0.1724578, 0.3518707", \
                        "0.0649089, 0.0661938, 0.0696980, 0.0791912, 0.1046393, 0.1725370, 0.3517105", \
                        "0.0652162, 0.0664687, 0.0699455, 0.0793888, 0.1047676, 0.1720942, 0.3503479", \
                        "0.0668444, 0.0680459, 0.0714332, 0.0807320, 0.1059276, 0.1733362, 0.3527527", \
                        "0.0712390, 0.0723443, 0.0755812, 0.0846407, 0.1095159, 0.1766068, 0.3556219");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2878300, 0.2994740, 0.3248010, 0.3752600, 0.4713450, 0.6641190, 0.9943710", \
                        "0.2922240, 0.3051440, 0.3308730, 0.3815760, 0.4793640, 0.6694870, 0.9988650", \
                        "0.3042680, 0.3165750, 0.3423490, 0.3931180, 0.4906030, 0.6807080, 1.0098000", \
                        "0.3276270, 0.3397140, 0.3655460, 0.4163540, 0.5136170, 0.7045240, 1.0317400", \
                        "0.3799630, 0.3919870, 0.4177690, 0.4684690, 0.5653970, 0.7559150, 1.0864400", \
                        "0.5044690, 0.5167530, 0.5428940, 0.5936410, 0.6900200, 0.8794890, 1.2087800", \
                        "0.7392280, 0.7534310, 0.7836170, 0.8418200, 0.9490870, 1.1474200, 1.4781200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1416780, 0.1508280, 0.1708160, 0.2136760, 0.3142940, 0.5722740, 1.1990300", \
                        "0.1466030, 0.1557550, 0.1757590, 0.2186100, 0.3190190, 0.5766570, 1.2028700", \
                        "0.1574920, 0.1666490, 0.1866610, 0.2295660, 0.3302010, 0.5881250, 1.2132500", \
                        "0.1805350, 0.1896920, 0.2096980, 0.2525940, 0.3533100, 0.6115590, 1.2367900", \
                        "0.2324510, 0.2416970, 0.2617560, 0.3045320, 0.4050280, 0.6629780, 1.2882400", \
                        "0.3250810, 0.3354570, 0.3576070, 0.4028310, 0.5046720, 0.7625410, 1.3883000", \
                        "0.4652080, 0.4775160, 0.5041490, 0.5557450, 0.6622140, 0.9240100, 1.5506400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0538616, 0.0622026, 0.0802944, 0.1179520, 0.1985520, 0.3511600, 0.6754920", \
                        "0.0538259, 0.0622654, 0.0804146, 0.1180800, 0.1989100, 0.3506430, 0.6753210", \
                        "0.0539170, 0.0623106, 0.0804629, 0.1181420, 0.1988000, 0.3508890, 0.6749690", \
                        "0.0539119, 0.0622814, 0.0804433, 0.1181200, 0.1988600, 0.3508400, 0.6752300", \
                        "0.0536188, 0.0619840, 0.0801195, 0.1177900, 0.1985550, 0.3505310, 0.6744090", \
                        "0.0569447, 0.0651331, 0.0826884, 0.1190210, 0.1984480, 0.3498360, 0.6748740", \
                        "0.0737786, 0.0829761, 0.1027150, 0.1419850, 0.2211000, 0.3635990, 0.6776390");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0329543, 0.0412080, 0.0605293, 0.1091830, 0.2460160, 0.5980330, 1.4756100", \
                        "0.0329603, 0.0412193, 0.0605404, 0.1091860, 0.2460240, 0.5980480, 1.4753300", \
                        "0.0329687, 0.0412305, 0.0605578, 0.1092010, 0.2460570, 0.5981330, 1.4755200", \
                        "0.0329637, 0.0412166, 0.0605398, 0.1091870, 0.2460690, 0.5981530, 1.4752600", \
                        "0.0338012, 0.0420032, 0.0610955, 0.1094110, 0.2460510, 0.5981520, 1.4755100", \
                        "0.0398669, 0.0487879, 0.0684619, 0.1155620, 0.2491760, 0.5987310, 1.4758100", \
                        "0.0519728, 0.0624829, 0.0847050, 0.1313820, 0.2601580, 0.6056340, 1.4776900");
                }
                sdf_cond : "!B";
                when : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0564008, 0.0550858, 0.0514345, 0.0420056, 0.0170255, -0.0501441, -0.2281657", \
                        "0.0564445, 0.0550428, 0.0513981, 0.0419035, 0.0168743, -0.0499713, -0.2279704", \
                        "0.0563853, 0.0549610, 0.0513074, 0.0418128, 0.0167357, -0.0501054, -0.2280208", \
                        "0.0563023, 0.0548737, 0.0512190, 0.0417245, 0.0166322, -0.0501288, -0.2279191", \
                        "0.0564089, 0.0549758, 0.0513081, 0.0417877, 0.0166484, -0.0503871, -0.2289055", \
                        "0.0572868, 0.0558343, 0.0521207, 0.0425255, 0.0172937, -0.0497076, -0.2279002", \
                        "0.0598788, 0.0583802, 0.0545748, 0.0448282, 0.0194132, -0.0477141, -0.2265430");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0643307, 0.0658905, 0.0693747, 0.0788932, 0.1040328, 0.1708299, 0.3503421", \
                        "0.0645759, 0.0659132, 0.0694154, 0.0788867, 0.1042749, 0.1716372, 0.3499776", \
                        "0.0646064, 0.0658847, 0.0693801, 0.0788646, 0.1042128, 0.1715958, 0.3500019", \
                        "0.0645732, 0.0658441, 0.0693418, 0.0788220, 0.1041759, 0.1715985, 0.3495717", \
                        "0.0646408, 0.0658986, 0.0693732, 0.0788310, 0.1041975, 0.1716399, 0.3511647", \
                        "0.0661667, 0.0673574, 0.0707060, 0.0800016, 0.1052469, 0.1726101, 0.3510315", \
                        "0.0710549, 0.0721376, 0.0752329, 0.0840704, 0.1088550, 0.1759464, 0.3540240");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3047680, 0.3122380, 0.3278460, 0.3589880, 0.4247610, 0.5727240, 0.8825280", \
                        "0.3094760, 0.3169470, 0.3325390, 0.3636470, 0.4292260, 0.5767680, 0.8889810", \
                        "0.3187910, 0.3262550, 0.3418350, 0.3729820, 0.4388990, 0.5872810, 0.9002840", \
                        "0.3392670, 0.3467270, 0.3623090, 0.3934590, 0.4593570, 0.6076030, 0.9200540", \
                        "0.3873320, 0.3948040, 0.4103750, 0.4415260, 0.5074110, 0.6554580, 0.9649160", \
                        "0.4873330, 0.4947640, 0.5102370, 0.5412270, 0.6069770, 0.7549640, 1.0659700", \
                        "0.6565030, 0.6638320, 0.6789930, 0.7095750, 0.7751160, 0.9229910, 1.2335600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3136610, 0.3235150, 0.3433670, 0.3847660, 0.4820950, 0.7384560, 1.3638300", \
                        "0.3192120, 0.3286150, 0.3485230, 0.3899450, 0.4875160, 0.7428230, 1.3696900", \
                        "0.3312550, 0.3405330, 0.3604460, 0.4019210, 0.4997430, 0.7548910, 1.3812200", \
                        "0.3597820, 0.3690590, 0.3889850, 0.4304900, 0.5283830, 0.7842150, 1.4081800", \
                        "0.4288110, 0.4380890, 0.4580190, 0.4995460, 0.5974980, 0.8535460, 1.4772500", \
                        "0.5837700, 0.5929230, 0.6125350, 0.6534400, 0.7506240, 1.0061900, 1.6304400", \
                        "0.8569790, 0.8665590, 0.8866310, 0.9268000, 1.0213100, 1.2746200, 1.8982100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0291282, 0.0349032, 0.0476786, 0.0755375, 0.1424180, 0.2908370, 0.6522640", \
                        "0.0291537, 0.0349328, 0.0477057, 0.0755746, 0.1422950, 0.2909110, 0.6532480", \
                        "0.0291742, 0.0349557, 0.0477270, 0.0755603, 0.1424710, 0.2911320, 0.6534040", \
                        "0.0291876, 0.0349621, 0.0477552, 0.0755598, 0.1424080, 0.2912650, 0.6531350", \
                        "0.0292085, 0.0349892, 0.0477880, 0.0755861, 0.1424550, 0.2912230, 0.6532430", \
                        "0.0298689, 0.0356681, 0.0485277, 0.0762196, 0.1428170, 0.2914690, 0.6534180", \
                        "0.0318266, 0.0376764, 0.0507260, 0.0784347, 0.1446020, 0.2922290, 0.6529460");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0360114, 0.0444656, 0.0638193, 0.1121110, 0.2477500, 0.5979020, 1.4746500", \
                        "0.0360182, 0.0444716, 0.0638189, 0.1121060, 0.2477800, 0.5978030, 1.4745600", \
                        "0.0360239, 0.0444757, 0.0638219, 0.1120980, 0.2477150, 0.5978960, 1.4744500", \
                        "0.0360195, 0.0444743, 0.0638332, 0.1120740, 0.2477930, 0.5978250, 1.4745800", \
                        "0.0360045, 0.0444478, 0.0638055, 0.1120970, 0.2477610, 0.5978990, 1.4745200", \
                        "0.0364288, 0.0448618, 0.0641671, 0.1123820, 0.2477990, 0.5979080, 1.4747100", \
                        "0.0397617, 0.0487033, 0.0682285, 0.1158170, 0.2496130, 0.5983390, 1.4746100");
                }
                sdf_cond : "B";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0614309, 0.0596928, 0.0553787, 0.0449611, 0.0190718, -0.0482490, -0.2268558", \
                        "0.0613633, 0.0596289, 0.0552694, 0.0448425, 0.0191488, -0.0480768, -0.2269793", \
                        "0.0613044, 0.0595380, 0.0552187, 0.0447882, 0.0190412, -0.0481578, -0.2266020", \
                        "0.0612140, 0.0594604, 0.0551434, 0.0447435, 0.0189372, -0.0482768, -0.2270799", \
                        "0.0613582, 0.0596121, 0.0553040, 0.0449106, 0.0191272, -0.0480840, -0.2263633", \
                        "0.0632110, 0.0614229, 0.0570469, 0.0465507, 0.0206596, -0.0465873, -0.2254306", \
                        "0.0726298, 0.0706143, 0.0657821, 0.0544153, 0.0276090, -0.0401688, -0.2190359");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0623063, 0.0634586, 0.0669467, 0.0766010, 0.1024080, 0.1698028, 0.3491743", \
                        "0.0620903, 0.0635968, 0.0671379, 0.0767025, 0.1025005, 0.1702726, 0.3493003", \
                        "0.0622161, 0.0635761, 0.0671127, 0.0766617, 0.1022286, 0.1700710, 0.3490951", \
                        "0.0621126, 0.0634114, 0.0669476, 0.0765061, 0.1019820, 0.1698640, 0.3487837", \
                        "0.0622838, 0.0635511, 0.0670403, 0.0765056, 0.1019047, 0.1692898, 0.3475525", \
                        "0.0637996, 0.0650033, 0.0683941, 0.0777046, 0.1029196, 0.1703356, 0.3500149", \
                        "0.0682004, 0.0692996, 0.0725280, 0.0815908, 0.1064787, 0.1735576, 0.3523441");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2751050, 0.2863200, 0.3116690, 0.3621930, 0.4583580, 0.6512060, 0.9804860", \
                        "0.2773730, 0.2903890, 0.3161280, 0.3667970, 0.4646610, 0.6540950, 0.9830800", \
                        "0.2877000, 0.2999900, 0.3257750, 0.3765570, 0.4740380, 0.6633060, 0.9914800", \
                        "0.3120210, 0.3241110, 0.3499430, 0.4007430, 0.4979270, 0.6876340, 1.0149000", \
                        "0.3736560, 0.3857080, 0.4114500, 0.4620600, 0.5588130, 0.7482540, 1.0772300", \
                        "0.5302220, 0.5423490, 0.5678570, 0.6177420, 0.7134790, 0.9019030, 1.2299800", \
                        "0.8218450, 0.8372140, 0.8697350, 0.9317460, 1.0416300, 1.2393100, 1.5686800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1275130, 0.1364360, 0.1560150, 0.1982990, 0.2985410, 0.5556290, 1.1817500", \
                        "0.1329410, 0.1418720, 0.1614760, 0.2037880, 0.3036410, 0.5609460, 1.1855200", \
                        "0.1439870, 0.1529240, 0.1725410, 0.2149000, 0.3149580, 0.5725700, 1.1966500", \
                        "0.1665240, 0.1754590, 0.1950680, 0.2374030, 0.3375700, 0.5953320, 1.2199700", \
                        "0.2158510, 0.2250430, 0.2449980, 0.2874050, 0.3873900, 0.6448150, 1.2706100", \
                        "0.2997420, 0.3102660, 0.3326800, 0.3781320, 0.4800010, 0.7376830, 1.3629000", \
                        "0.4251480, 0.4377560, 0.4651090, 0.5180190, 0.6253400, 0.8874930, 1.5139100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0538677, 0.0621592, 0.0802616, 0.1178890, 0.1985990, 0.3515320, 0.6754220", \
                        "0.0538030, 0.0622618, 0.0804029, 0.1180610, 0.1988910, 0.3510880, 0.6752210", \
                        "0.0539101, 0.0623071, 0.0804640, 0.1181390, 0.1989200, 0.3510360, 0.6756340", \
                        "0.0538670, 0.0622466, 0.0803974, 0.1180650, 0.1987890, 0.3507760, 0.6748080", \
                        "0.0534358, 0.0617833, 0.0798883, 0.1175570, 0.1982880, 0.3501700, 0.6748210", \
                        "0.0563166, 0.0641278, 0.0811625, 0.1175660, 0.1975830, 0.3487440, 0.6752990", \
                        "0.0865599, 0.0960079, 0.1160110, 0.1540320, 0.2276390, 0.3643680, 0.6769130");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0316950, 0.0398154, 0.0589983, 0.1076500, 0.2448170, 0.5974790, 1.4749500", \
                        "0.0317111, 0.0398267, 0.0590187, 0.1076480, 0.2447970, 0.5975000, 1.4749600", \
                        "0.0317207, 0.0398585, 0.0590357, 0.1076890, 0.2448260, 0.5974760, 1.4749000", \
                        "0.0317338, 0.0398565, 0.0590200, 0.1076960, 0.2447740, 0.5972880, 1.4750000", \
                        "0.0333917, 0.0415503, 0.0604973, 0.1084530, 0.2450450, 0.5972280, 1.4749400", \
                        "0.0404828, 0.0494612, 0.0690892, 0.1158760, 0.2491040, 0.5982130, 1.4747400", \
                        "0.0535367, 0.0644657, 0.0872058, 0.1339240, 0.2616590, 0.6064120, 1.4771700");
                }
                sdf_cond : "!A";
                when : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0565960, 0.0552779, 0.0516224, 0.0421752, 0.0172064, -0.0500181, -0.2281621", \
                        "0.0566347, 0.0552401, 0.0515894, 0.0421049, 0.0170399, -0.0499218, -0.2279632", \
                        "0.0565768, 0.0551548, 0.0514995, 0.0420089, 0.0169022, -0.0500181, -0.2279974", \
                        "0.0565135, 0.0550847, 0.0514286, 0.0419259, 0.0167996, -0.0501243, -0.2278912", \
                        "0.0567404, 0.0553029, 0.0516221, 0.0420772, 0.0168986, -0.0501423, -0.2284627", \
                        "0.0581225, 0.0566519, 0.0529060, 0.0432516, 0.0179417, -0.0491838, -0.2276095", \
                        "0.0616018, 0.0600690, 0.0562000, 0.0463587, 0.0208208, -0.0464991, -0.2251462");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0650080, 0.0665535, 0.0700665, 0.0794588, 0.1045917, 0.1711962, 0.3512448", \
                        "0.0652518, 0.0666077, 0.0701006, 0.0795343, 0.1048122, 0.1719549, 0.3509163", \
                        "0.0652696, 0.0665411, 0.0700417, 0.0795043, 0.1047708, 0.1720620, 0.3506301", \
                        "0.0652217, 0.0664873, 0.0699707, 0.0794330, 0.1047591, 0.1721196, 0.3500595", \
                        "0.0653016, 0.0665528, 0.0700096, 0.0794391, 0.1047798, 0.1721592, 0.3516867", \
                        "0.0667896, 0.0679668, 0.0712903, 0.0805481, 0.1057716, 0.1731699, 0.3514797", \
                        "0.0714201, 0.0724908, 0.0755675, 0.0843809, 0.1091529, 0.1762902, 0.3542958");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3004500, 0.3078870, 0.3234220, 0.3544840, 0.4201840, 0.5682650, 0.8791680", \
                        "0.3045270, 0.3119760, 0.3275230, 0.3586330, 0.4243310, 0.5722770, 0.8842690", \
                        "0.3144480, 0.3219030, 0.3374570, 0.3685930, 0.4343940, 0.5821260, 0.8942210", \
                        "0.3388910, 0.3463440, 0.3619160, 0.3930670, 0.4589510, 0.6069290, 0.9181450", \
                        "0.3993680, 0.4068350, 0.4223980, 0.4535600, 0.5194500, 0.6673090, 0.9756690", \
                        "0.5230660, 0.5303290, 0.5455470, 0.5762740, 0.6418210, 0.7896900, 1.0988200", \
                        "0.7239110, 0.7309080, 0.7454090, 0.7749980, 0.8397170, 0.9869560, 1.2960400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3163540, 0.3263570, 0.3465630, 0.3888710, 0.4879090, 0.7454700, 1.3723500", \
                        "0.3218940, 0.3314710, 0.3517170, 0.3940830, 0.4932140, 0.7497220, 1.3776300", \
                        "0.3338770, 0.3432970, 0.3635500, 0.4059510, 0.5052110, 0.7614870, 1.3887500", \
                        "0.3628610, 0.3722780, 0.3925370, 0.4349560, 0.5342870, 0.7912150, 1.4156100", \
                        "0.4330660, 0.4424830, 0.4627420, 0.5051640, 0.6044620, 0.8614440, 1.4852700", \
                        "0.5854820, 0.5947520, 0.6146320, 0.6563390, 0.7548220, 1.0113500, 1.6367800", \
                        "0.8486430, 0.8582450, 0.8784840, 0.9195570, 1.0155000, 1.2700100, 1.8946400");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0291891, 0.0349669, 0.0477385, 0.0755744, 0.1424100, 0.2910180, 0.6526550", \
                        "0.0291893, 0.0349755, 0.0477410, 0.0755743, 0.1424440, 0.2909960, 0.6533750", \
                        "0.0291832, 0.0349750, 0.0477489, 0.0755508, 0.1423110, 0.2908860, 0.6534130", \
                        "0.0291961, 0.0349684, 0.0477482, 0.0755194, 0.1423750, 0.2912490, 0.6531980", \
                        "0.0292261, 0.0350119, 0.0477830, 0.0755494, 0.1424150, 0.2912330, 0.6533470", \
                        "0.0299066, 0.0356904, 0.0485107, 0.0762964, 0.1426950, 0.2911570, 0.6523760", \
                        "0.0323722, 0.0382985, 0.0512484, 0.0788819, 0.1445200, 0.2920960, 0.6532030");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0369716, 0.0455142, 0.0649771, 0.1131500, 0.2483150, 0.5981430, 1.4748600", \
                        "0.0369747, 0.0455155, 0.0649669, 0.1131560, 0.2482650, 0.5981470, 1.4748600", \
                        "0.0369664, 0.0455107, 0.0649678, 0.1131660, 0.2483300, 0.5981310, 1.4747800", \
                        "0.0369527, 0.0454952, 0.0649398, 0.1131180, 0.2482560, 0.5980770, 1.4748700", \
                        "0.0369157, 0.0454372, 0.0648870, 0.1130880, 0.2481890, 0.5981550, 1.4748600", \
                        "0.0372773, 0.0458278, 0.0652777, 0.1133310, 0.2483890, 0.5979450, 1.4746600", \
                        "0.0401472, 0.0488418, 0.0685152, 0.1161950, 0.2503000, 0.5991430, 1.4751600");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
