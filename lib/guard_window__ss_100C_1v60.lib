library ("guard_window__ss_100C_1v60") {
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
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    /* process corner ss */
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_7_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("gw_tdp5_1") {
        area : 23.7728000000;
        cell_leakage_power : 0.0439708000;
        leakage_power () {
            value : 0.0452724000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0426692000;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0071727812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0071741250;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0071714375;
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                rise_power ("power_outputs_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0274156825, 0.0274283769, 0.0273215702", \
                        "0.0272616938, 0.0272823313, 0.0271846959", \
                        "0.0270576625, 0.0270837609, 0.0269997823", \
                        "0.0268528691, 0.0268788819, 0.0268028305", \
                        "0.0266853972, 0.0267110075, 0.0266474673", \
                        "0.0265280994, 0.0265524482, 0.0265214055", \
                        "0.0264218169, 0.0264466744, 0.0264339870");
                }
                fall_power ("power_outputs_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0274156825, 0.0274283769, 0.0273215702", \
                        "0.0272616938, 0.0272823313, 0.0271846959", \
                        "0.0270576625, 0.0270837609, 0.0269997823", \
                        "0.0268528691, 0.0268788819, 0.0268028305", \
                        "0.0266853972, 0.0267110075, 0.0266474673", \
                        "0.0265280994, 0.0265524482, 0.0265214055", \
                        "0.0264218169, 0.0264466744, 0.0264339870");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0034729300;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("1.0660400000, 1.0776300000, 1.1007000000", \
                        "1.0693000000, 1.0808800000, 1.1039600000", \
                        "1.0799900000, 1.0915800000, 1.1146700000", \
                        "1.1114700000, 1.1231100000, 1.1463200000", \
                        "1.1936700000, 1.2053600000, 1.2291400000", \
                        "1.3902100000, 1.4020700000, 1.4270100000", \
                        "1.7860300000, 1.7978900000, 1.8238300000");
                }
                fall_transition ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0591455000, 0.0689030000, 0.0946151000", \
                        "0.0592639000, 0.0691399000, 0.0949178000", \
                        "0.0592812000, 0.0691362000, 0.0949934000", \
                        "0.0592951000, 0.0691505000, 0.0949865000", \
                        "0.0592641000, 0.0691463000, 0.0948248000", \
                        "0.0591996000, 0.0690291000, 0.0945545000", \
                        "0.0591456000, 0.0689631000, 0.0944386000");
                }
                cell_rise ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.2365720000, 0.2664190000, 0.3437130000", \
                        "0.2403850000, 0.2704660000, 0.3482500000", \
                        "0.2515240000, 0.2819030000, 0.3602700000", \
                        "0.2785770000, 0.3088840000, 0.3873910000", \
                        "0.3407010000, 0.3709170000, 0.4490760000", \
                        "0.4799940000, 0.5129810000, 0.5927550000", \
                        "0.7312670000, 0.7763940000, 0.8831120000");
                }
                rise_transition ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.1975100000, 0.2364820000, 0.3393670000", \
                        "0.1976250000, 0.2365800000, 0.3394420000", \
                        "0.1976430000, 0.2366070000, 0.3395220000", \
                        "0.1976160000, 0.2365620000, 0.3395600000", \
                        "0.1970170000, 0.2361190000, 0.3394380000", \
                        "0.2294160000, 0.2633100000, 0.3555040000", \
                        "0.3296910000, 0.3674600000, 0.4600510000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("gw_dor4_1") {
        area : 11.2608000000;
        cell_leakage_power : 0.0111752591;
        leakage_power () {
            value : 0.0122856000;
            when : "!A&!B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0311123000;
            when : "!A&!B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0160751000;
            when : "!A&!B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047984300;
            when : "!A&!B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0160752000;
            when : "!A&!B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "!A&!B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "!A&!B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "!A&!B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0160751000;
            when : "!A&B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "!A&B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "!A&B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "!A&B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "!A&B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "!A&B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161974000;
            when : "!A&B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "!A&B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0160751000;
            when : "A&!B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "A&!B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "A&!B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "A&!B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "A&!B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "A&!B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161974000;
            when : "A&!B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "A&!B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0161521000;
            when : "A&B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047984300;
            when : "A&B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0161975000;
            when : "A&B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "A&B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0161975000;
            when : "A&B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0047985300;
            when : "A&B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0162298000;
            when : "A&B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0047985200;
            when : "A&B&C&D&CLK";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0010585437;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009640062;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011530812;
        }
        pin ("B") {
            capacitance : 0.0011038500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010191187;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011885812;
        }
        pin ("C") {
            capacitance : 0.0010453906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009710937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011196875;
        }
        pin ("D") {
            capacitance : 0.0011202812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010473687;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011931937;
        }
        pin ("CLK") {
            capacitance : 0.0016559594;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016482625;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values("0.0016387716, 0.0016304145, 0.0016176157, 0.0016050360, 0.0016020701, 0.0016029315, 0.0016018049");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values("-0.0015586939, -0.0015572742, -0.0015557086, -0.0015535031, -0.0015555785, -0.0015581318, -0.0015581804");
                }
                when : "!A&!B&!C&!D";
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016636562;
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&(A|B|C|D))";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0164275297, 0.0176739666, 0.0208511017, 0.0288329209, 0.0491595495, 0.1020748613, 0.2411148956", \
                        "0.0163737630, 0.0176275423, 0.0208140215, 0.0288214502, 0.0491521140, 0.1020621394, 0.2411003593", \
                        "0.0162964360, 0.0175478777, 0.0207309456, 0.0287277168, 0.0491309102, 0.1020506332, 0.2410784547", \
                        "0.0162568938, 0.0174997178, 0.0206629586, 0.0286604545, 0.0490248224, 0.1020525198, 0.2411094757", \
                        "0.0165238648, 0.0177539929, 0.0209071041, 0.0289167456, 0.0493523902, 0.1023780812, 0.2415665843", \
                        "0.0176924076, 0.0189260220, 0.0220877060, 0.0301501651, 0.0507055298, 0.1039306672, 0.2432493399", \
                        "0.0207574059, 0.0220072908, 0.0252068148, 0.0333517667, 0.0541436865, 0.1077015519, 0.2473457414");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0260537764, 0.0250700175, 0.0224682652, 0.0155526006, -0.0029750763, -0.0527674466, -0.1853555029", \
                        "0.0259764704, 0.0249955694, 0.0223953945, 0.0154789950, -0.0030417819, -0.0528303632, -0.1854171959", \
                        "0.0258462022, 0.0248678792, 0.0222724711, 0.0153562335, -0.0031648692, -0.0529442270, -0.1855305770", \
                        "0.0256634687, 0.0246866337, 0.0220943699, 0.0151762628, -0.0033498187, -0.0531288270, -0.1857088747", \
                        "0.0254812275, 0.0245047440, 0.0219127786, 0.0149998034, -0.0035336193, -0.0533119164, -0.1858870509", \
                        "0.0253431515, 0.0243680349, 0.0217764849, 0.0148475662, -0.0037334060, -0.0535338923, -0.1860604150", \
                        "0.0252647823, 0.0242730287, 0.0216490994, 0.0146540888, -0.0040177357, -0.0538362462, -0.1862477482");
                }
                related_pin : "CLK";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0171127553, 0.0183499458, 0.0215057241, 0.0294634457, 0.0497953415, 0.1027335173, 0.2417922460", \
                        "0.0170863262, 0.0183308175, 0.0214954215, 0.0294695286, 0.0498060244, 0.1027473026, 0.2418000489", \
                        "0.0170943656, 0.0183334969, 0.0214831104, 0.0294448112, 0.0498504302, 0.1028101788, 0.2418661603", \
                        "0.0172747290, 0.0184973194, 0.0216265458, 0.0295835649, 0.0499546416, 0.1030453230, 0.2421509269", \
                        "0.0182159768, 0.0194241769, 0.0225384769, 0.0305018160, 0.0509411982, 0.1040294460, 0.2432875027", \
                        "0.0206347436, 0.0218551212, 0.0249990084, 0.0330043619, 0.0535573442, 0.1068063104, 0.2461989959", \
                        "0.0255207419, 0.0267836988, 0.0300057028, 0.0381816707, 0.0589916849, 0.1125045999, 0.2522509414");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0169452305, 0.0181827474, 0.0213370281, 0.0292941945, 0.0496260199, 0.1025650293, 0.2416232746", \
                        "0.0169205502, 0.0181639199, 0.0213278199, 0.0293018134, 0.0496374292, 0.1025794370, 0.2416346105", \
                        "0.0169305528, 0.0181691449, 0.0213198944, 0.0292810832, 0.0496841102, 0.1026454396, 0.2417046083", \
                        "0.0171151578, 0.0183382506, 0.0214669330, 0.0294260273, 0.0497955408, 0.1028928366, 0.2419925029", \
                        "0.0180582968, 0.0192720841, 0.0223837681, 0.0303484160, 0.0507795758, 0.1038755116, 0.2431335843", \
                        "0.0204853916, 0.0217090092, 0.0248504372, 0.0328633891, 0.0534075554, 0.1066636960, 0.2460545543", \
                        "0.0253748171, 0.0266368796, 0.0298594004, 0.0380359283, 0.0588510145, 0.1123718191, 0.2521145894");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0170950769, 0.0183269922, 0.0214674921, 0.0293943961, 0.0496930423, 0.1026115044, 0.2416606972", \
                        "0.0170709630, 0.0183097311, 0.0214618039, 0.0294055270, 0.0497082340, 0.1026254082, 0.2416749897", \
                        "0.0170772408, 0.0183126473, 0.0214519488, 0.0293869440, 0.0497606526, 0.1026942380, 0.2417373699", \
                        "0.0172469290, 0.0184688314, 0.0215917074, 0.0295340177, 0.0498761712, 0.1029391374, 0.2420277269", \
                        "0.0181734680, 0.0193807113, 0.0224892769, 0.0304493024, 0.0508686734, 0.1039328220, 0.2431719027", \
                        "0.0205856108, 0.0218084524, 0.0249456724, 0.0329514979, 0.0534984178, 0.1067275328, 0.2460946839", \
                        "0.0254667371, 0.0267291596, 0.0299513828, 0.0381242707, 0.0589313137, 0.1124389279, 0.2521626662");
                }
                related_pin : "C";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0169338769, 0.0181680674, 0.0213138249, 0.0292534585, 0.0495663063, 0.1024949541, 0.2415471212", \
                        "0.0169098638, 0.0181510015, 0.0213042551, 0.0292637878, 0.0495813348, 0.1025094450, 0.2415613593", \
                        "0.0169189768, 0.0181567737, 0.0213009168, 0.0292475680, 0.0496333214, 0.1025749724, 0.2416293347", \
                        "0.0170998090, 0.0183207866, 0.0214479042, 0.0293969393, 0.0497554000, 0.1028386174, 0.2419224629", \
                        "0.0180327656, 0.0192456441, 0.0223544721, 0.0303161568, 0.0507392750, 0.1038197036, 0.2430666275", \
                        "0.0204556524, 0.0216789180, 0.0248203780, 0.0328294291, 0.0533799218, 0.1066190544, 0.2459957095", \
                        "0.0253415659, 0.0266036956, 0.0298255588, 0.0380014259, 0.0588160945, 0.1123366799, 0.2520651958");
                }
                related_pin : "D";
            }
            max_capacitance : 0.1675515000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.5339880000, 0.5466470000, 0.5757880000, 0.6386630000, 0.7739660000, 1.0920300000, 1.9063900000", \
                        "0.5393600000, 0.5520190000, 0.5811860000, 0.6440980000, 0.7794410000, 1.0975300000, 1.9118900000", \
                        "0.5525270000, 0.5651830000, 0.5944060000, 0.6573870000, 0.7927950000, 1.1108300000, 1.9252100000", \
                        "0.5850760000, 0.5977320000, 0.6269030000, 0.6898900000, 0.8254470000, 1.1436300000, 1.9579400000", \
                        "0.6645360000, 0.6771670000, 0.7062650000, 0.7692850000, 0.9047030000, 1.2229900000, 2.0372500000", \
                        "0.8535800000, 0.8662250000, 0.8954480000, 0.9582620000, 1.0933300000, 1.4115300000, 2.2260200000", \
                        "1.2925200000, 1.3051600000, 1.3342500000, 1.3969300000, 1.5317700000, 1.8495900000, 2.6648000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0981941000, 0.1068920000, 0.1287560000, 0.1836410000, 0.3276550000, 0.7239180000, 1.7962400000", \
                        "0.0983223000, 0.1071300000, 0.1289500000, 0.1838420000, 0.3277180000, 0.7239340000, 1.7962500000", \
                        "0.0984332000, 0.1072380000, 0.1293230000, 0.1841730000, 0.3281160000, 0.7240420000, 1.7963000000", \
                        "0.0985020000, 0.1072810000, 0.1292890000, 0.1841570000, 0.3283520000, 0.7246630000, 1.7965100000", \
                        "0.0985134000, 0.1072570000, 0.1293130000, 0.1841640000, 0.3286000000, 0.7251610000, 1.7967700000", \
                        "0.0983993000, 0.1072700000, 0.1293220000, 0.1843500000, 0.3287220000, 0.7253400000, 1.7966400000", \
                        "0.1013250000, 0.1097830000, 0.1313070000, 0.1858080000, 0.3294250000, 0.7253270000, 1.7967800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1878750000, 0.1953470000, 0.2128770000, 0.2520250000, 0.3420800000, 0.5667720000, 1.1523600000", \
                        "0.1932880000, 0.2008190000, 0.2183900000, 0.2575900000, 0.3476300000, 0.5722770000, 1.1578500000", \
                        "0.2057900000, 0.2133150000, 0.2309100000, 0.2702220000, 0.3604600000, 0.5850100000, 1.1704800000", \
                        "0.2316730000, 0.2391270000, 0.2566430000, 0.2960300000, 0.3865050000, 0.6114560000, 1.1968300000", \
                        "0.2860590000, 0.2935210000, 0.3110810000, 0.3506580000, 0.4415300000, 0.6668980000, 1.2524500000", \
                        "0.3933500000, 0.4015410000, 0.4205230000, 0.4623660000, 0.5556460000, 0.7823040000, 1.3683800000", \
                        "0.5867740000, 0.5964630000, 0.6185370000, 0.6654350000, 0.7650090000, 0.9978180000, 1.5887900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0549220000, 0.0612375000, 0.0772598000, 0.1183400000, 0.2271620000, 0.5206640000, 1.3015900000", \
                        "0.0550623000, 0.0614253000, 0.0775561000, 0.1185560000, 0.2272580000, 0.5207090000, 1.3016100000", \
                        "0.0550923000, 0.0614137000, 0.0775340000, 0.1187710000, 0.2278440000, 0.5208830000, 1.3016900000", \
                        "0.0551343000, 0.0614847000, 0.0776042000, 0.1187730000, 0.2278920000, 0.5222980000, 1.3022800000", \
                        "0.0556537000, 0.0619047000, 0.0779585000, 0.1190230000, 0.2278140000, 0.5222900000, 1.3023600000", \
                        "0.0618818000, 0.0682562000, 0.0840182000, 0.1241850000, 0.2307950000, 0.5223580000, 1.3026700000", \
                        "0.0742116000, 0.0807321000, 0.0961898000, 0.1358320000, 0.2397860000, 0.5275670000, 1.3042200000");
                }
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1660670000, 0.1734930000, 0.1909260000, 0.2300060000, 0.3201300000, 0.5449450000, 1.1306200000", \
                        "0.1711700000, 0.1786500000, 0.1961210000, 0.2352160000, 0.3253320000, 0.5501380000, 1.1357900000", \
                        "0.1834790000, 0.1909270000, 0.2083930000, 0.2475880000, 0.3378920000, 0.5626440000, 1.1482400000", \
                        "0.2131450000, 0.2205340000, 0.2379560000, 0.2772450000, 0.3678240000, 0.5930890000, 1.1786800000", \
                        "0.2850360000, 0.2924410000, 0.3098510000, 0.3493710000, 0.4402810000, 0.6658480000, 1.2517800000", \
                        "0.4280350000, 0.4361890000, 0.4550420000, 0.4966480000, 0.5897870000, 0.8162840000, 1.4026700000", \
                        "0.6833160000, 0.6935400000, 0.7162850000, 0.7637560000, 0.8635580000, 1.0967600000, 1.6884000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0549358000, 0.0612282000, 0.0772874000, 0.1183760000, 0.2271740000, 0.5206620000, 1.3015900000", \
                        "0.0551194000, 0.0614022000, 0.0775798000, 0.1186110000, 0.2272730000, 0.5207090000, 1.3016100000", \
                        "0.0550972000, 0.0614822000, 0.0775047000, 0.1187830000, 0.2277370000, 0.5209610000, 1.3017200000", \
                        "0.0551536000, 0.0615138000, 0.0776581000, 0.1188790000, 0.2277880000, 0.5222720000, 1.3021700000", \
                        "0.0557481000, 0.0620515000, 0.0781353000, 0.1191010000, 0.2280000000, 0.5224250000, 1.3026900000", \
                        "0.0632553000, 0.0690423000, 0.0844589000, 0.1242600000, 0.2304860000, 0.5225850000, 1.3025800000", \
                        "0.0782003000, 0.0837831000, 0.0979497000, 0.1353860000, 0.2384650000, 0.5269830000, 1.3040100000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1657300000, 0.1731560000, 0.1905660000, 0.2296240000, 0.3197450000, 0.5445590000, 1.1302200000", \
                        "0.1708410000, 0.1783130000, 0.1957630000, 0.2348590000, 0.3249530000, 0.5497710000, 1.1354200000", \
                        "0.1831610000, 0.1906160000, 0.2080620000, 0.2472550000, 0.3375440000, 0.5623030000, 1.1479100000", \
                        "0.2128670000, 0.2202490000, 0.2376630000, 0.2769550000, 0.3675300000, 0.5927830000, 1.1783800000", \
                        "0.2848080000, 0.2921940000, 0.3095970000, 0.3490890000, 0.4399970000, 0.6655790000, 1.2515000000", \
                        "0.4277930000, 0.4359630000, 0.4548050000, 0.4964380000, 0.5895290000, 0.8160640000, 1.4024200000", \
                        "0.6831030000, 0.6933010000, 0.7160780000, 0.7635330000, 0.8634050000, 1.0966000000, 1.6881600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0549307000, 0.0612309000, 0.0772503000, 0.1183610000, 0.2271650000, 0.5206570000, 1.3015900000", \
                        "0.0551115000, 0.0614314000, 0.0776022000, 0.1185750000, 0.2272610000, 0.5207030000, 1.3016100000", \
                        "0.0550965000, 0.0614335000, 0.0775536000, 0.1187850000, 0.2278400000, 0.5209510000, 1.3016900000", \
                        "0.0551666000, 0.0615402000, 0.0776652000, 0.1187820000, 0.2277310000, 0.5222690000, 1.3022200000", \
                        "0.0557746000, 0.0620701000, 0.0781483000, 0.1191000000, 0.2279360000, 0.5224230000, 1.3025900000", \
                        "0.0631058000, 0.0690746000, 0.0845547000, 0.1242710000, 0.2305980000, 0.5225510000, 1.3024300000", \
                        "0.0781939000, 0.0837001000, 0.0979465000, 0.1353680000, 0.2383890000, 0.5273440000, 1.3038200000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1660190000, 0.1734180000, 0.1907760000, 0.2297260000, 0.3197320000, 0.5444890000, 1.1301400000", \
                        "0.1711370000, 0.1785840000, 0.1959940000, 0.2349670000, 0.3249540000, 0.5496840000, 1.1353300000", \
                        "0.1834410000, 0.1908660000, 0.2082760000, 0.2473720000, 0.3375540000, 0.5622150000, 1.1477700000", \
                        "0.2130420000, 0.2204340000, 0.2378250000, 0.2770590000, 0.3675040000, 0.5926940000, 1.1782100000", \
                        "0.2848700000, 0.2922630000, 0.3096920000, 0.3491640000, 0.4400380000, 0.6655880000, 1.2513500000", \
                        "0.4278500000, 0.4359870000, 0.4548630000, 0.4964550000, 0.5895640000, 0.8159740000, 1.4022200000", \
                        "0.6831550000, 0.6933710000, 0.7161110000, 0.7635690000, 0.8633650000, 1.0965400000, 1.6880500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0549668000, 0.0612422000, 0.0773093000, 0.1184080000, 0.2271870000, 0.5206670000, 1.3015900000", \
                        "0.0550925000, 0.0614570000, 0.0775924000, 0.1186670000, 0.2272890000, 0.5207020000, 1.3016100000", \
                        "0.0551186000, 0.0614926000, 0.0775244000, 0.1188550000, 0.2278310000, 0.5209650000, 1.3017200000", \
                        "0.0552043000, 0.0615241000, 0.0776328000, 0.1188170000, 0.2280520000, 0.5222770000, 1.3023200000", \
                        "0.0557988000, 0.0621511000, 0.0780925000, 0.1191630000, 0.2281280000, 0.5222950000, 1.3026900000", \
                        "0.0632833000, 0.0691043000, 0.0845804000, 0.1242800000, 0.2306130000, 0.5226230000, 1.3026700000", \
                        "0.0783238000, 0.0838190000, 0.0979850000, 0.1354250000, 0.2383720000, 0.5271420000, 1.3039400000");
                }
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1657350000, 0.1731470000, 0.1905170000, 0.2295070000, 0.3195700000, 0.5443560000, 1.1300100000", \
                        "0.1708440000, 0.1783130000, 0.1957250000, 0.2347570000, 0.3247910000, 0.5495680000, 1.1352100000", \
                        "0.1831630000, 0.1906130000, 0.2080250000, 0.2471780000, 0.3374030000, 0.5620860000, 1.1476900000", \
                        "0.2128150000, 0.2202170000, 0.2376170000, 0.2768880000, 0.3673860000, 0.5926230000, 1.1781600000", \
                        "0.2847340000, 0.2921050000, 0.3095300000, 0.3490050000, 0.4398960000, 0.6654310000, 1.2513300000", \
                        "0.4276960000, 0.4358770000, 0.4547170000, 0.4963400000, 0.5894260000, 0.8159080000, 1.4022200000", \
                        "0.6830070000, 0.6932120000, 0.7159770000, 0.7634460000, 0.8633200000, 1.0964900000, 1.6880200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0549527000, 0.0612553000, 0.0772905000, 0.1183950000, 0.2271770000, 0.5206630000, 1.3015900000", \
                        "0.0550942000, 0.0614098000, 0.0775745000, 0.1186500000, 0.2272830000, 0.5207040000, 1.3016100000", \
                        "0.0551151000, 0.0614905000, 0.0775952000, 0.1188030000, 0.2278780000, 0.5208720000, 1.3017000000", \
                        "0.0551845000, 0.0615145000, 0.0776920000, 0.1188120000, 0.2278830000, 0.5222860000, 1.3022900000", \
                        "0.0558197000, 0.0621115000, 0.0781823000, 0.1191480000, 0.2279890000, 0.5224150000, 1.3026300000", \
                        "0.0631242000, 0.0692512000, 0.0844607000, 0.1242770000, 0.2305820000, 0.5226220000, 1.3026900000", \
                        "0.0783322000, 0.0837375000, 0.0979596000, 0.1353810000, 0.2384560000, 0.5273290000, 1.3038100000");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
