/* anvil_sc_hd anvil_sc_hd__hah_1, corner tt_025C_1v80: characterized by char/char.tcl with ngspice
   from the Magic-extracted netlist with parasitics; index grid of sky130_fd_sc_hd__ha_1.
   netlist sha256 716a714b12c41342 */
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
        area : 47.5456;
        leakage_power () {
            value : 0.8733186;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.9643878;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.8382852;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.9609192;
            when : "A&B";
        }
        cell_leakage_power : 0.9092277;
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
            capacitance : 0.0031861;
            direction : "input";
            fall_capacitance : 0.0031894;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031828;
        }
        pin ("B") {
            capacitance : 0.0039317;
            direction : "input";
            fall_capacitance : 0.0039506;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039129;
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
                    values("0.0600080, 0.0588424, 0.0553638, 0.0465230, 0.0234371, -0.0370482, -0.1940242", \
                        "0.0601903, 0.0588714, 0.0554048, 0.0465415, 0.0235811, -0.0366549, -0.1941979", \
                        "0.0602264, 0.0588471, 0.0553709, 0.0465087, 0.0235154, -0.0366540, -0.1942654", \
                        "0.0601913, 0.0588032, 0.0553343, 0.0464731, 0.0234758, -0.0366387, -0.1945921", \
                        "0.0602719, 0.0588742, 0.0553850, 0.0465014, 0.0235028, -0.0366180, -0.1929397", \
                        "0.0617463, 0.0602744, 0.0566576, 0.0476407, 0.0245405, -0.0356577, -0.1931953", \
                        "0.0662290, 0.0646477, 0.0607912, 0.0514105, 0.0280154, -0.0322791, -0.1900192");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0549383, 0.0562572, 0.0595970, 0.0685388, 0.0919305, 0.1523871, 0.3099384", \
                        "0.0549590, 0.0562171, 0.0595620, 0.0684472, 0.0917739, 0.1523169, 0.3102345", \
                        "0.0549133, 0.0561396, 0.0594763, 0.0683624, 0.0916353, 0.1522134, 0.3101859", \
                        "0.0548410, 0.0560631, 0.0594007, 0.0682833, 0.0915525, 0.1521549, 0.3100995", \
                        "0.0549564, 0.0561738, 0.0594977, 0.0683555, 0.0915741, 0.1519191, 0.3090474", \
                        "0.0558019, 0.0569965, 0.0602751, 0.0690665, 0.0922212, 0.1526364, 0.3101769", \
                        "0.0582736, 0.0594191, 0.0626100, 0.0712722, 0.0942840, 0.1545948, 0.3117672");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1436210, 0.1530930, 0.1721080, 0.2096860, 0.2858200, 0.4505950, 0.7930630", \
                        "0.1489280, 0.1581580, 0.1772300, 0.2148880, 0.2912750, 0.4549580, 0.7974740", \
                        "0.1609860, 0.1701030, 0.1891730, 0.2268770, 0.3034770, 0.4670160, 0.8088730", \
                        "0.1898290, 0.1989150, 0.2179360, 0.2555830, 0.3322250, 0.4964200, 0.8373520", \
                        "0.2598970, 0.2688740, 0.2876960, 0.3251150, 0.4015770, 0.5656590, 0.9057720", \
                        "0.3952320, 0.4063500, 0.4290060, 0.4716690, 0.5523410, 0.7170120, 1.0587000", \
                        "0.6098570, 0.6245600, 0.6546910, 0.7109120, 0.8109350, 0.9924530, 1.3365000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1569430, 0.1676930, 0.1906300, 0.2382320, 0.3458100, 0.6120790, 1.2419500", \
                        "0.1615030, 0.1722540, 0.1951980, 0.2427860, 0.3502260, 0.6160100, 1.2466700", \
                        "0.1707670, 0.1815220, 0.2044690, 0.2521190, 0.3598930, 0.6265960, 1.2579500", \
                        "0.1913350, 0.2020920, 0.2250330, 0.2726580, 0.3803950, 0.6471010, 1.2784800", \
                        "0.2391890, 0.2500390, 0.2730260, 0.3205770, 0.4281310, 0.6946570, 1.3233900", \
                        "0.3282710, 0.3401890, 0.3652730, 0.4155030, 0.5247750, 0.7914230, 1.4211400", \
                        "0.4714890, 0.4854280, 0.5149250, 0.5715920, 0.6863340, 0.9574360, 1.5876500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0310690, 0.0375913, 0.0519353, 0.0843045, 0.1621880, 0.3255970, 0.7343250", \
                        "0.0311130, 0.0376028, 0.0519591, 0.0843322, 0.1623300, 0.3255280, 0.7344080", \
                        "0.0311252, 0.0376016, 0.0519527, 0.0843105, 0.1622420, 0.3255740, 0.7348090", \
                        "0.0310510, 0.0375239, 0.0518844, 0.0842660, 0.1621190, 0.3253100, 0.7341270", \
                        "0.0313247, 0.0377117, 0.0519653, 0.0841985, 0.1619240, 0.3247140, 0.7340920", \
                        "0.0439744, 0.0509407, 0.0655317, 0.0963609, 0.1686050, 0.3255390, 0.7342070", \
                        "0.0681902, 0.0772286, 0.0958572, 0.1319750, 0.2056120, 0.3482370, 0.7381600");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0389367, 0.0484335, 0.0699319, 0.1223100, 0.2657220, 0.6258310, 1.5095200", \
                        "0.0389391, 0.0484455, 0.0699299, 0.1223100, 0.2656300, 0.6258350, 1.5098300", \
                        "0.0389415, 0.0484364, 0.0699350, 0.1223190, 0.2657230, 0.6258980, 1.5099700", \
                        "0.0389311, 0.0484319, 0.0699191, 0.1222730, 0.2657120, 0.6260190, 1.5097800", \
                        "0.0397808, 0.0492252, 0.0705292, 0.1226280, 0.2657890, 0.6258220, 1.5099700", \
                        "0.0453093, 0.0555947, 0.0777815, 0.1291470, 0.2692410, 0.6264380, 1.5100000", \
                        "0.0574341, 0.0692704, 0.0938872, 0.1453320, 0.2815880, 0.6343540, 1.5121000");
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
                    values("0.0603820, 0.0592711, 0.0558015, 0.0469479, 0.0237278, -0.0367845, -0.1933294", \
                        "0.0605932, 0.0592667, 0.0557828, 0.0469168, 0.0239141, -0.0364128, -0.1937506", \
                        "0.0605780, 0.0591982, 0.0557277, 0.0468697, 0.0238889, -0.0362940, -0.1937290", \
                        "0.0605376, 0.0591509, 0.0556791, 0.0468092, 0.0238169, -0.0362958, -0.1942951", \
                        "0.0607253, 0.0593209, 0.0558210, 0.0469233, 0.0239222, -0.0361797, -0.1924222", \
                        "0.0622799, 0.0607951, 0.0571603, 0.0481190, 0.0250121, -0.0350898, -0.1926346", \
                        "0.0666506, 0.0650532, 0.0611828, 0.0517810, 0.0283772, -0.0318714, -0.1896988");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0554445, 0.0567726, 0.0601098, 0.0690402, 0.0924273, 0.1528380, 0.3104775", \
                        "0.0554719, 0.0567188, 0.0600604, 0.0689515, 0.0922662, 0.1527462, 0.3107412", \
                        "0.0553941, 0.0566210, 0.0599570, 0.0688442, 0.0921204, 0.1526715, 0.3106980", \
                        "0.0553096, 0.0565313, 0.0598692, 0.0687483, 0.0920088, 0.1525158, 0.3105981", \
                        "0.0555484, 0.0567633, 0.0600781, 0.0689214, 0.0921339, 0.1525014, 0.3099825", \
                        "0.0569120, 0.0580890, 0.0613379, 0.0700832, 0.0931842, 0.1535517, 0.3109959", \
                        "0.0602075, 0.0613209, 0.0644578, 0.0730439, 0.0959571, 0.1561842, 0.3132270");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1359000, 0.1451780, 0.1639110, 0.2011430, 0.2771020, 0.4417410, 0.7843020", \
                        "0.1410950, 0.1500700, 0.1688380, 0.2061540, 0.2822620, 0.4461140, 0.7883210", \
                        "0.1526570, 0.1615650, 0.1803320, 0.2176790, 0.2939810, 0.4576500, 0.7994210", \
                        "0.1810430, 0.1899100, 0.2085980, 0.2458720, 0.3222170, 0.4866500, 0.8277360", \
                        "0.2509040, 0.2597230, 0.2782680, 0.3153340, 0.3915080, 0.5557340, 0.8957020", \
                        "0.3798790, 0.3911090, 0.4140920, 0.4575390, 0.5393510, 0.7048230, 1.0464600", \
                        "0.5852630, 0.6000590, 0.6305390, 0.6878320, 0.7899700, 0.9734930, 1.3183200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.1546470, 0.1653910, 0.1883110, 0.2358620, 0.3433520, 0.6097250, 1.2398900", \
                        "0.1586220, 0.1693730, 0.1923070, 0.2399070, 0.3474270, 0.6136280, 1.2438800", \
                        "0.1684070, 0.1791610, 0.2021010, 0.2497290, 0.3573550, 0.6233430, 1.2540000", \
                        "0.1928270, 0.2035810, 0.2265150, 0.2741170, 0.3817770, 0.6481810, 1.2782500", \
                        "0.2535670, 0.2643030, 0.2871440, 0.3345220, 0.4419130, 0.7081100, 1.3353300", \
                        "0.3613420, 0.3738390, 0.3997540, 0.4504570, 0.5597840, 0.8260600, 1.4551000", \
                        "0.5260550, 0.5409300, 0.5726480, 0.6325070, 0.7482150, 1.0190300, 1.6492300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0296977, 0.0362174, 0.0506410, 0.0832557, 0.1617140, 0.3253900, 0.7341900", \
                        "0.0297561, 0.0362456, 0.0506744, 0.0832969, 0.1617020, 0.3252350, 0.7350080", \
                        "0.0297661, 0.0362442, 0.0506844, 0.0832701, 0.1617370, 0.3253010, 0.7352450", \
                        "0.0297121, 0.0362091, 0.0506647, 0.0832577, 0.1615930, 0.3250440, 0.7338030", \
                        "0.0308088, 0.0370431, 0.0511780, 0.0834158, 0.1613460, 0.3248250, 0.7336050", \
                        "0.0443387, 0.0515232, 0.0666085, 0.0980416, 0.1702750, 0.3266250, 0.7350030", \
                        "0.0687941, 0.0781274, 0.0974284, 0.1348230, 0.2094140, 0.3515300, 0.7396610");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013042, 0.0034019, 0.0088736, 0.0231459, 0.0603741, 0.1574810");
                    values("0.0389315, 0.0484393, 0.0699220, 0.1222990, 0.2657330, 0.6258890, 1.5093700", \
                        "0.0389339, 0.0484345, 0.0699183, 0.1222970, 0.2657130, 0.6258820, 1.5099100", \
                        "0.0389300, 0.0484364, 0.0699250, 0.1222890, 0.2656690, 0.6258270, 1.5100500", \
                        "0.0389127, 0.0484140, 0.0698979, 0.1222960, 0.2657000, 0.6259960, 1.5097800", \
                        "0.0397520, 0.0491346, 0.0704619, 0.1226430, 0.2657640, 0.6259130, 1.5099500", \
                        "0.0493500, 0.0596553, 0.0813684, 0.1314080, 0.2701640, 0.6266430, 1.5100300", \
                        "0.0650212, 0.0775416, 0.1032400, 0.1537570, 0.2852030, 0.6356130, 1.5125100");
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
                    values("0.0584172, 0.0567159, 0.0525320, 0.0423711, 0.0167437, -0.0505478, -0.2291724", \
                        "0.0583760, 0.0566776, 0.0524774, 0.0423443, 0.0167336, -0.0503234, -0.2285672", \
                        "0.0583450, 0.0566333, 0.0524382, 0.0422964, 0.0167608, -0.0504501, -0.2290921", \
                        "0.0582937, 0.0565793, 0.0523874, 0.0422521, 0.0166965, -0.0504229, -0.2292071", \
                        "0.0582914, 0.0565849, 0.0523973, 0.0422593, 0.0166976, -0.0504213, -0.2287483", \
                        "0.0593057, 0.0575601, 0.0533092, 0.0430859, 0.0174504, -0.0497450, -0.2283514", \
                        "0.0646425, 0.0627638, 0.0582367, 0.0475179, 0.0214599, -0.0459209, -0.2244391");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0639817, 0.0651878, 0.0686868, 0.0783175, 0.1038856, 0.1718404, 0.3503569", \
                        "0.0637387, 0.0652096, 0.0687521, 0.0783047, 0.1040860, 0.1717090, 0.3520975", \
                        "0.0638273, 0.0651774, 0.0687073, 0.0782424, 0.1038124, 0.1714372, 0.3507097", \
                        "0.0638320, 0.0651295, 0.0686605, 0.0781926, 0.1037112, 0.1715092, 0.3507151", \
                        "0.0641185, 0.0653819, 0.0688835, 0.0783659, 0.1038226, 0.1710952, 0.3492571", \
                        "0.0656287, 0.0668395, 0.0702569, 0.0796119, 0.1049001, 0.1723156, 0.3517429", \
                        "0.0697671, 0.0708864, 0.0741646, 0.0833008, 0.1083097, 0.1755016, 0.3544933");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2881260, 0.3017000, 0.3312110, 0.3897280, 0.5025000, 0.7240030, 1.1187300", \
                        "0.2923710, 0.3074050, 0.3372940, 0.3959960, 0.5109300, 0.7286700, 1.1230300", \
                        "0.3043710, 0.3187900, 0.3487440, 0.4075340, 0.5221220, 0.7398930, 1.1339600", \
                        "0.3276640, 0.3418750, 0.3718600, 0.4307020, 0.5449790, 0.7635520, 1.1559600", \
                        "0.3800280, 0.3941440, 0.4240560, 0.4827470, 0.5965470, 0.8149010, 1.2105300", \
                        "0.5047500, 0.5191430, 0.5493590, 0.6079570, 0.7209840, 0.9381790, 1.3329900", \
                        "0.7398890, 0.7565890, 0.7915360, 0.8584270, 0.9823910, 1.2068400, 1.6018200");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1388640, 0.1491050, 0.1712520, 0.2190340, 0.3336000, 0.6257410, 1.3350900", \
                        "0.1437720, 0.1540170, 0.1761790, 0.2239500, 0.3383320, 0.6301110, 1.3381000", \
                        "0.1546640, 0.1649130, 0.1870840, 0.2349120, 0.3495080, 0.6415800, 1.3486100", \
                        "0.1777580, 0.1880060, 0.2101680, 0.2579810, 0.3726950, 0.6651150, 1.3721800", \
                        "0.2294540, 0.2398250, 0.2620610, 0.3097480, 0.4242880, 0.7163980, 1.4239200", \
                        "0.3207640, 0.3324710, 0.3570110, 0.4071840, 0.5229280, 0.8150410, 1.5227600", \
                        "0.4582990, 0.4723840, 0.5020400, 0.5587940, 0.6790190, 0.9752730, 1.6835900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0543124, 0.0643353, 0.0859184, 0.1312580, 0.2301500, 0.3995750, 0.8307390", \
                        "0.0542649, 0.0644063, 0.0860236, 0.1313690, 0.2303050, 0.3993580, 0.8311770", \
                        "0.0543509, 0.0644431, 0.0860812, 0.1314300, 0.2303860, 0.3993400, 0.8307760", \
                        "0.0543478, 0.0644248, 0.0860526, 0.1314330, 0.2302950, 0.3995720, 0.8312580", \
                        "0.0540479, 0.0641041, 0.0857016, 0.1310760, 0.2299660, 0.3991630, 0.8304080", \
                        "0.0572774, 0.0671411, 0.0880249, 0.1319870, 0.2296440, 0.3982180, 0.8303420", \
                        "0.0737263, 0.0848850, 0.1082950, 0.1549680, 0.2505470, 0.4087470, 0.8307650");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0329521, 0.0421957, 0.0640000, 0.1202560, 0.2786890, 0.6768390, 1.6828500", \
                        "0.0329621, 0.0421997, 0.0640140, 0.1202720, 0.2786930, 0.6768240, 1.6833300", \
                        "0.0329715, 0.0422115, 0.0640225, 0.1202570, 0.2786640, 0.6767600, 1.6832800", \
                        "0.0329632, 0.0421990, 0.0640008, 0.1202720, 0.2786750, 0.6767320, 1.6833000", \
                        "0.0339019, 0.0430604, 0.0646333, 0.1205040, 0.2787030, 0.6765820, 1.6830000", \
                        "0.0402417, 0.0501363, 0.0719699, 0.1263220, 0.2813250, 0.6770190, 1.6828400", \
                        "0.0524714, 0.0642927, 0.0886459, 0.1415430, 0.2918430, 0.6836020, 1.6841700");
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
                    values("0.0533183, 0.0519906, 0.0483591, 0.0389362, 0.0139448, -0.0530790, -0.2314462", \
                        "0.0533390, 0.0519505, 0.0483241, 0.0388445, 0.0137882, -0.0531492, -0.2311501", \
                        "0.0532933, 0.0518730, 0.0482384, 0.0387598, 0.0136496, -0.0532527, -0.2311987", \
                        "0.0532210, 0.0517965, 0.0481628, 0.0386807, 0.0135668, -0.0533112, -0.2312851", \
                        "0.0533364, 0.0519072, 0.0482598, 0.0387529, 0.0135884, -0.0535470, -0.2323372", \
                        "0.0541819, 0.0527300, 0.0490372, 0.0394639, 0.0142355, -0.0528297, -0.2312077", \
                        "0.0566536, 0.0551525, 0.0513721, 0.0416696, 0.0162983, -0.0508713, -0.2296174");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0616280, 0.0631090, 0.0666017, 0.0761256, 0.1014228, 0.1684179, 0.3473604", \
                        "0.0618103, 0.0631380, 0.0666427, 0.0761441, 0.1015668, 0.1688112, 0.3471867", \
                        "0.0618464, 0.0631137, 0.0666088, 0.0761113, 0.1015011, 0.1688121, 0.3471192", \
                        "0.0618113, 0.0630698, 0.0665722, 0.0760757, 0.1014615, 0.1688274, 0.3467925", \
                        "0.0618919, 0.0631408, 0.0666229, 0.0761040, 0.1014885, 0.1688481, 0.3484449", \
                        "0.0633663, 0.0645410, 0.0678955, 0.0772433, 0.1025262, 0.1698084, 0.3481893", \
                        "0.0678490, 0.0689143, 0.0720291, 0.0810131, 0.1060011, 0.1731870, 0.3513654");
                }
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2919280, 0.3009930, 0.3198410, 0.3576620, 0.4387150, 0.6160280, 1.0024200", \
                        "0.2965140, 0.3055810, 0.3244350, 0.3622450, 0.4431280, 0.6199800, 1.0076600", \
                        "0.3057910, 0.3148650, 0.3337210, 0.3715960, 0.4528290, 0.6305910, 1.0184800", \
                        "0.3263070, 0.3353840, 0.3542440, 0.3921220, 0.4733380, 0.6510460, 1.0389800", \
                        "0.3743630, 0.3834370, 0.4022950, 0.4401730, 0.5213600, 0.6989450, 1.0837000", \
                        "0.4722740, 0.4813680, 0.5002150, 0.5381060, 0.6193310, 0.7968620, 1.1822300", \
                        "0.6359100, 0.6450510, 0.6639980, 0.7020090, 0.7835770, 0.9612940, 1.3465900");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2983060, 0.3093420, 0.3317860, 0.3790570, 0.4925220, 0.7845480, 1.4932400", \
                        "0.3037140, 0.3144340, 0.3369350, 0.3842660, 0.4979570, 0.7886580, 1.4984500", \
                        "0.3157720, 0.3263570, 0.3488620, 0.3962460, 0.5101530, 0.8006720, 1.5097400", \
                        "0.3443750, 0.3549540, 0.3774680, 0.4248780, 0.5388510, 0.8301220, 1.5374900", \
                        "0.4135740, 0.4241500, 0.4466660, 0.4940830, 0.6080710, 0.8994850, 1.6063700", \
                        "0.5660070, 0.5765560, 0.5989360, 0.6460450, 0.7596460, 1.0507200, 1.7570900", \
                        "0.8301700, 0.8413920, 0.8646450, 0.9119130, 1.0247500, 1.3153200, 2.0222100");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0293064, 0.0361293, 0.0514153, 0.0859743, 0.1706990, 0.3478890, 0.8181940", \
                        "0.0293121, 0.0361319, 0.0514191, 0.0860025, 0.1706990, 0.3478870, 0.8184030", \
                        "0.0293171, 0.0361358, 0.0514382, 0.0859830, 0.1706630, 0.3478360, 0.8183050", \
                        "0.0293196, 0.0361522, 0.0514191, 0.0859606, 0.1706760, 0.3479170, 0.8184980", \
                        "0.0293372, 0.0361543, 0.0514629, 0.0860288, 0.1707280, 0.3477620, 0.8180590", \
                        "0.0300108, 0.0368653, 0.0521916, 0.0866476, 0.1710240, 0.3474860, 0.8178530", \
                        "0.0318597, 0.0388462, 0.0542025, 0.0886007, 0.1725390, 0.3487330, 0.8188410");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0358718, 0.0452436, 0.0669416, 0.1227060, 0.2800510, 0.6764360, 1.6819700", \
                        "0.0358813, 0.0452543, 0.0669421, 0.1227070, 0.2800400, 0.6764410, 1.6825000", \
                        "0.0358815, 0.0452520, 0.0669565, 0.1226840, 0.2800800, 0.6764800, 1.6826200", \
                        "0.0358739, 0.0452494, 0.0669543, 0.1227180, 0.2800430, 0.6763730, 1.6822500", \
                        "0.0358613, 0.0452435, 0.0669286, 0.1226830, 0.2799790, 0.6764150, 1.6823000", \
                        "0.0363829, 0.0457892, 0.0673898, 0.1229820, 0.2801080, 0.6763390, 1.6825900", \
                        "0.0401977, 0.0497634, 0.0714839, 0.1261790, 0.2817530, 0.6768600, 1.6826000");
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
                    values("0.0590458, 0.0573035, 0.0530912, 0.0428751, 0.0173557, -0.0500402, -0.2283736", \
                        "0.0589684, 0.0572570, 0.0530543, 0.0429190, 0.0174027, -0.0501758, -0.2282078", \
                        "0.0588667, 0.0571492, 0.0529530, 0.0428132, 0.0172119, -0.0499572, -0.2287354", \
                        "0.0587624, 0.0570486, 0.0528556, 0.0427218, 0.0171606, -0.0499756, -0.2289555", \
                        "0.0589057, 0.0572048, 0.0530187, 0.0428848, 0.0173103, -0.0498401, -0.2281408", \
                        "0.0607091, 0.0589656, 0.0547215, 0.0444892, 0.0188383, -0.0483108, -0.2270443", \
                        "0.0694269, 0.0674535, 0.0627711, 0.0518006, 0.0255034, -0.0419872, -0.2207563");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0611294, 0.0622986, 0.0658140, 0.0755026, 0.1012337, 0.1690000, 0.3479053", \
                        "0.0609095, 0.0624074, 0.0659792, 0.0755818, 0.1013865, 0.1690144, 0.3475363", \
                        "0.0610130, 0.0623804, 0.0659440, 0.0755190, 0.1011208, 0.1688668, 0.3476119", \
                        "0.0609165, 0.0622265, 0.0657897, 0.0753689, 0.1009018, 0.1686004, 0.3476083", \
                        "0.0610711, 0.0623480, 0.0658671, 0.0753678, 0.1008256, 0.1681378, 0.3463321", \
                        "0.0624492, 0.0636663, 0.0670900, 0.0764577, 0.1017548, 0.1691620, 0.3487621", \
                        "0.0665383, 0.0676639, 0.0709440, 0.0800899, 0.1050979, 0.1722706, 0.3509977");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2757700, 0.2890550, 0.3185820, 0.3771040, 0.4898970, 0.7112120, 1.1049600", \
                        "0.2782240, 0.2932400, 0.3231490, 0.3818520, 0.4966260, 0.7136560, 1.1077800", \
                        "0.2885570, 0.3029490, 0.3329040, 0.3917100, 0.5061680, 0.7231050, 1.1164600", \
                        "0.3129210, 0.3271310, 0.3571160, 0.4159410, 0.5300300, 0.7474830, 1.1398300", \
                        "0.3746740, 0.3888320, 0.4186880, 0.4772710, 0.5907960, 0.8080600, 1.2023600", \
                        "0.5315890, 0.5457910, 0.5753040, 0.6330500, 0.7454200, 0.9615220, 1.3554100", \
                        "0.8243990, 0.8424750, 0.8800090, 0.9505870, 1.0761300, 1.2994200, 1.6933400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.1249720, 0.1349540, 0.1566560, 0.2038400, 0.3180400, 0.6093470, 1.3171500", \
                        "0.1303890, 0.1403800, 0.1621080, 0.2093320, 0.3231840, 0.6146870, 1.3213200", \
                        "0.1416190, 0.1516160, 0.1733560, 0.2206090, 0.3346280, 0.6263400, 1.3324400", \
                        "0.1645140, 0.1745060, 0.1962310, 0.2434530, 0.3575900, 0.6495230, 1.3561000", \
                        "0.2139100, 0.2242200, 0.2463480, 0.2936470, 0.4076320, 0.6992820, 1.4072000", \
                        "0.2967300, 0.3086160, 0.3334460, 0.3838590, 0.4996470, 0.7915120, 1.4987900", \
                        "0.4195640, 0.4339950, 0.4645340, 0.5226600, 0.6436570, 0.9403190, 1.6485000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0543231, 0.0643106, 0.0858904, 0.1312230, 0.2301000, 0.3997570, 0.8313500", \
                        "0.0542576, 0.0644036, 0.0860285, 0.1313640, 0.2303860, 0.3995750, 0.8305410", \
                        "0.0543532, 0.0644502, 0.0860725, 0.1314150, 0.2303390, 0.3995690, 0.8307410", \
                        "0.0543053, 0.0643806, 0.0860047, 0.1313860, 0.2302510, 0.3992170, 0.8304090", \
                        "0.0538445, 0.0638827, 0.0854647, 0.1308310, 0.2297960, 0.3985370, 0.8305590", \
                        "0.0565488, 0.0659568, 0.0864111, 0.1305720, 0.2288130, 0.3972320, 0.8308010", \
                        "0.0859688, 0.0974036, 0.1209390, 0.1654770, 0.2550550, 0.4087900, 0.8309130");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0316469, 0.0407378, 0.0624338, 0.1187350, 0.2775020, 0.6759430, 1.6826200", \
                        "0.0316643, 0.0407648, 0.0624624, 0.1187850, 0.2775460, 0.6759310, 1.6827000", \
                        "0.0316874, 0.0407892, 0.0624722, 0.1187890, 0.2775380, 0.6759930, 1.6826300", \
                        "0.0316887, 0.0407689, 0.0624522, 0.1188060, 0.2775650, 0.6759990, 1.6826300", \
                        "0.0334962, 0.0426284, 0.0640082, 0.1195170, 0.2776710, 0.6758410, 1.6821200", \
                        "0.0407972, 0.0507666, 0.0725793, 0.1265730, 0.2812640, 0.6763900, 1.6825500", \
                        "0.0540181, 0.0662942, 0.0912951, 0.1440700, 0.2929720, 0.6841810, 1.6844200");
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
                    values("0.0538245, 0.0525060, 0.0488719, 0.0394376, 0.0144416, -0.0526281, -0.2309071", \
                        "0.0538519, 0.0524522, 0.0488225, 0.0393489, 0.0142805, -0.0527199, -0.2306434", \
                        "0.0537741, 0.0523544, 0.0487191, 0.0392416, 0.0141347, -0.0527946, -0.2306866", \
                        "0.0536896, 0.0522647, 0.0486313, 0.0391457, 0.0140231, -0.0529503, -0.2307865", \
                        "0.0539284, 0.0524967, 0.0488402, 0.0393188, 0.0141482, -0.0529647, -0.2314021", \
                        "0.0552920, 0.0538224, 0.0501000, 0.0404806, 0.0151985, -0.0519144, -0.2303887", \
                        "0.0585875, 0.0570543, 0.0532199, 0.0434413, 0.0179714, -0.0492819, -0.2281576");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0620020, 0.0635377, 0.0670394, 0.0765505, 0.1017135, 0.1686816, 0.3480552", \
                        "0.0622132, 0.0635333, 0.0670208, 0.0765194, 0.1018998, 0.1690533, 0.3476340", \
                        "0.0621980, 0.0634648, 0.0669656, 0.0764723, 0.1018746, 0.1691721, 0.3476556", \
                        "0.0621576, 0.0634175, 0.0669170, 0.0764118, 0.1018026, 0.1691703, 0.3470895", \
                        "0.0623453, 0.0635875, 0.0670589, 0.0765259, 0.1019079, 0.1692864, 0.3489624", \
                        "0.0638999, 0.0650617, 0.0683982, 0.0777216, 0.1029978, 0.1703763, 0.3487500", \
                        "0.0682706, 0.0693198, 0.0724208, 0.0813836, 0.1063629, 0.1735947, 0.3516858");
                }
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.2895690, 0.2986280, 0.3174490, 0.3552200, 0.4361590, 0.6136000, 1.0007900", \
                        "0.2935450, 0.3026090, 0.3214490, 0.3592610, 0.4402250, 0.6174830, 1.0046100", \
                        "0.3033280, 0.3123950, 0.3312390, 0.3690860, 0.4501510, 0.6271900, 1.0140500", \
                        "0.3276580, 0.3367320, 0.3555790, 0.3934450, 0.4745980, 0.6520040, 1.0386500", \
                        "0.3880840, 0.3971530, 0.4159920, 0.4538590, 0.5350140, 0.7123030, 1.0958200", \
                        "0.5082030, 0.5171410, 0.5358130, 0.5735570, 0.6546700, 0.8320030, 1.2175500", \
                        "0.7009210, 0.7098630, 0.7283090, 0.7657850, 0.8469720, 1.0243400, 1.4088400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.3042630, 0.3155590, 0.3383670, 0.3863100, 0.5005230, 0.7929640, 1.5025200", \
                        "0.3097060, 0.3205500, 0.3433880, 0.3913970, 0.5057650, 0.7970510, 1.5078700", \
                        "0.3215640, 0.3323100, 0.3551550, 0.4031900, 0.5177100, 0.8087930, 1.5187100", \
                        "0.3507940, 0.3615350, 0.3843880, 0.4324580, 0.5470110, 0.8387350, 1.5460700", \
                        "0.4217620, 0.4324980, 0.4553500, 0.5034370, 0.6179560, 0.9098060, 1.6161600", \
                        "0.5718850, 0.5825980, 0.6053120, 0.6530660, 0.7672030, 1.0588400, 1.7661500", \
                        "0.8264250, 0.8376550, 0.8610690, 0.9089060, 1.0224500, 1.3141400, 2.0216700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0293026, 0.0361364, 0.0514126, 0.0859914, 0.1706360, 0.3479250, 0.8183140", \
                        "0.0293046, 0.0361314, 0.0514295, 0.0859808, 0.1706810, 0.3479090, 0.8183630", \
                        "0.0293093, 0.0361407, 0.0514336, 0.0859920, 0.1707040, 0.3479000, 0.8181640", \
                        "0.0293131, 0.0361392, 0.0514456, 0.0859850, 0.1707070, 0.3479290, 0.8184980", \
                        "0.0293445, 0.0361554, 0.0514527, 0.0859961, 0.1707170, 0.3479110, 0.8183750", \
                        "0.0300777, 0.0369528, 0.0522576, 0.0866558, 0.1710050, 0.3478280, 0.8187560", \
                        "0.0322875, 0.0392770, 0.0547808, 0.0889182, 0.1726130, 0.3486060, 0.8191670");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013295, 0.0035351, 0.0093997, 0.0249934, 0.0664568, 0.1767070");
                    values("0.0369299, 0.0464252, 0.0682221, 0.1239950, 0.2809470, 0.6770500, 1.6828200", \
                        "0.0369347, 0.0464185, 0.0682316, 0.1239790, 0.2809190, 0.6770460, 1.6827600", \
                        "0.0369254, 0.0464074, 0.0682172, 0.1239860, 0.2809370, 0.6770010, 1.6829400", \
                        "0.0369017, 0.0463869, 0.0681901, 0.1239480, 0.2808680, 0.6770430, 1.6825200", \
                        "0.0368562, 0.0463287, 0.0681226, 0.1239060, 0.2808580, 0.6769820, 1.6826100", \
                        "0.0374265, 0.0469414, 0.0686787, 0.1242470, 0.2809370, 0.6769390, 1.6831900", \
                        "0.0403257, 0.0501287, 0.0719412, 0.1269700, 0.2830050, 0.6784600, 1.6835900");
                }
                sdf_cond : "A";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
