library ("guard_window__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    /* process corner tt */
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("gw_tdp5_1") {
        area : 23.7728000000;
        cell_leakage_power : 0.0091101100;
        leakage_power () {
            value : 0.0097185500;
            when : "!A";
        }
        leakage_power () {
            value : 0.0085016700;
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
            capacitance : 0.0072881944;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0072901111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0072862778;
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                rise_power ("power_outputs_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0344173182, 0.0344387338, 0.0342829982", \
                        "0.0341426703, 0.0341747598, 0.0340368793", \
                        "0.0338524356, 0.0338883276, 0.0337608160", \
                        "0.0336273642, 0.0336592134, 0.0335420482", \
                        "0.0334422070, 0.0334740391, 0.0333943058", \
                        "0.0332924945, 0.0333247290, 0.0332978500", \
                        "0.0334715630, 0.0334889637, 0.0334514035");
                }
                fall_power ("power_outputs_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0344173182, 0.0344387338, 0.0342829982", \
                        "0.0341426703, 0.0341747598, 0.0340368793", \
                        "0.0338524356, 0.0338883276, 0.0337608160", \
                        "0.0336273642, 0.0336592134, 0.0335420482", \
                        "0.0334422070, 0.0334740391, 0.0333943058", \
                        "0.0332924945, 0.0333247290, 0.0332978500", \
                        "0.0334715630, 0.0334889637, 0.0334514035");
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
                    values("0.6885190000, 0.6964050000, 0.7111620000", \
                        "0.6915060000, 0.6993780000, 0.7141280000", \
                        "0.7029330000, 0.7108150000, 0.7256200000", \
                        "0.7363490000, 0.7442860000, 0.7593590000", \
                        "0.8199560000, 0.8279840000, 0.8437910000", \
                        "1.0069300000, 1.0150400000, 1.0318400000", \
                        "1.3502500000, 1.3585100000, 1.3757900000");
                }
                fall_transition ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.0397956000, 0.0454370000, 0.0606342000", \
                        "0.0398504000, 0.0454931000, 0.0607782000", \
                        "0.0398440000, 0.0454937000, 0.0608126000", \
                        "0.0398355000, 0.0454690000, 0.0607314000", \
                        "0.0398003000, 0.0454423000, 0.0605082000", \
                        "0.0397630000, 0.0453912000, 0.0602793000", \
                        "0.0398897000, 0.0455159000, 0.0603018000");
                }
                cell_rise ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.1553920000, 0.1754520000, 0.2273230000", \
                        "0.1589340000, 0.1792090000, 0.2315530000", \
                        "0.1693340000, 0.1896270000, 0.2421980000", \
                        "0.1944950000, 0.2146220000, 0.2669360000", \
                        "0.2530110000, 0.2731020000, 0.3252680000", \
                        "0.3679360000, 0.3932550000, 0.4545460000", \
                        "0.5709210000, 0.6066360000, 0.6907050000");
                }
                rise_transition ("del_1_7_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300");
                    values("0.1338340000, 0.1602310000, 0.2301120000", \
                        "0.1338460000, 0.1602680000, 0.2301870000", \
                        "0.1338440000, 0.1602390000, 0.2301750000", \
                        "0.1336870000, 0.1601830000, 0.2301180000", \
                        "0.1414780000, 0.1659520000, 0.2321210000", \
                        "0.1839620000, 0.2078830000, 0.2673500000", \
                        "0.2729670000, 0.3018980000, 0.3707510000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("gw_dor4_1") {
        area : 11.2608000000;
        cell_leakage_power : 0.0061210941;
        leakage_power () {
            value : 0.0054324300;
            when : "!A&!B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0061876900;
            when : "!A&!B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0055954700;
            when : "!A&!B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066849900;
            when : "!A&!B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0055955100;
            when : "!A&!B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "!A&!B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0055988100;
            when : "!A&!B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "!A&!B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0055954300;
            when : "!A&B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "!A&B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0055986800;
            when : "!A&B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "!A&B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0055987800;
            when : "!A&B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850600;
            when : "!A&B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0056005600;
            when : "!A&B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850800;
            when : "!A&B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0055954200;
            when : "A&!B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066851000;
            when : "A&!B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0055988200;
            when : "A&!B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850800;
            when : "A&!B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0055988000;
            when : "A&!B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "A&!B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0056007200;
            when : "A&!B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066849900;
            when : "A&!B&C&D&CLK";
        }
        leakage_power () {
            value : 0.0055987500;
            when : "A&B&!C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850000;
            when : "A&B&!C&!D&CLK";
        }
        leakage_power () {
            value : 0.0056006300;
            when : "A&B&!C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850800;
            when : "A&B&!C&D&CLK";
        }
        leakage_power () {
            value : 0.0056006300;
            when : "A&B&C&!D&!CLK";
        }
        leakage_power () {
            value : 0.0066850700;
            when : "A&B&C&!D&CLK";
        }
        leakage_power () {
            value : 0.0056019900;
            when : "A&B&C&D&!CLK";
        }
        leakage_power () {
            value : 0.0066850900;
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
            capacitance : 0.0010887556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009915667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011859444;
        }
        pin ("B") {
            capacitance : 0.0011343722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010471333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012216111;
        }
        pin ("C") {
            capacitance : 0.0010768583;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010011111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011526056;
        }
        pin ("D") {
            capacitance : 0.0011506000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010751667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012260333;
        }
        pin ("CLK") {
            capacitance : 0.0017051389;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016991611;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values("0.0021398930, 0.0021223864, 0.0021030697, 0.0020913373, 0.0020898038, 0.0020881542, 0.0020880516");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values("-0.0020494254, -0.0020475037, -0.0020451472, -0.0020410646, -0.0020457739, -0.0020491504, -0.0020486638");
                }
                when : "!A&!B&!C&!D";
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017111167;
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&(A|B|C|D))";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0201780862, 0.0217834766, 0.0258724823, 0.0361318356, 0.0621195318, 0.1295757242, 0.3067605479", \
                        "0.0200944615, 0.0216966209, 0.0257814578, 0.0360567932, 0.0621034394, 0.1295552740, 0.3067313785", \
                        "0.0200359049, 0.0216251187, 0.0256929401, 0.0359460186, 0.0619430892, 0.1295407724, 0.3067136945", \
                        "0.0202058374, 0.0217762412, 0.0258138676, 0.0360632813, 0.0621015791, 0.1295494879, 0.3070475548", \
                        "0.0212244638, 0.0227886918, 0.0268070043, 0.0370681053, 0.0632407120, 0.1308192918, 0.3084816681", \
                        "0.0240318201, 0.0256018873, 0.0296461234, 0.0399787493, 0.0663788039, 0.1341946885, 0.3121516600", \
                        "0.0305071781, 0.0321162945, 0.0362419266, 0.0467171395, 0.0733362847, 0.1418190153, 0.3201973776");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0325978159, 0.0313376814, 0.0280206487, 0.0192439902, -0.0042290967, -0.0673025580, -0.2351793450", \
                        "0.0324359902, 0.0311812603, 0.0278691098, 0.0190923347, -0.0043711626, -0.0674381324, -0.2353152755", \
                        "0.0322029444, 0.0309537147, 0.0276438792, 0.0188656585, -0.0045996263, -0.0676701398, -0.2355426287", \
                        "0.0319559770, 0.0307058727, 0.0274039563, 0.0186267699, -0.0048481440, -0.0679151095, -0.2357920319", \
                        "0.0317768503, 0.0305313639, 0.0272280741, 0.0184461376, -0.0050759513, -0.0681547713, -0.2359927470", \
                        "0.0317415273, 0.0304774460, 0.0271499866, 0.0182840939, -0.0053540869, -0.0684335687, -0.2361405686", \
                        "0.0322281923, 0.0309212208, 0.0275058884, 0.0185110197, -0.0052677411, -0.0684212979, -0.2360044631");
                }
                related_pin : "CLK";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0210997078, 0.0227002976, 0.0267614573, 0.0369828126, 0.0629680230, 0.1304526950, 0.3076576985", \
                        "0.0210968743, 0.0226890977, 0.0267402998, 0.0369697730, 0.0630116294, 0.1305031612, 0.3077098513", \
                        "0.0212381789, 0.0228109101, 0.0268408793, 0.0370419126, 0.0630336948, 0.1306865750, 0.3079107251", \
                        "0.0219793288, 0.0235293890, 0.0275166946, 0.0377006765, 0.0637385747, 0.1312641031, 0.3088393504", \
                        "0.0241453976, 0.0256996230, 0.0296696595, 0.0398720013, 0.0660045472, 0.1336407738, 0.3114068625", \
                        "0.0286008141, 0.0301725571, 0.0342178120, 0.0445399241, 0.0708640403, 0.1387403005, 0.3167828872", \
                        "0.0376625435, 0.0392896059, 0.0434465436, 0.0539861713, 0.0806784253, 0.1492289979, 0.3276923742");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0208892194, 0.0224860994, 0.0265484057, 0.0367692462, 0.0627547500, 0.1302400124, 0.3074447513", \
                        "0.0208877899, 0.0224782115, 0.0265318076, 0.0367585466, 0.0627995066, 0.1302914938, 0.3074986519", \
                        "0.0210311537, 0.0226078485, 0.0266358971, 0.0368339226, 0.0628257318, 0.1304807108, 0.3077044883", \
                        "0.0217814980, 0.0233307644, 0.0273181276, 0.0375000917, 0.0635356229, 0.1310593855, 0.3086369602", \
                        "0.0239508842, 0.0255010128, 0.0294781233, 0.0396827727, 0.0658064392, 0.1334469768, 0.3112176375", \
                        "0.0284142693, 0.0299838397, 0.0340296202, 0.0443499179, 0.0706834427, 0.1385480227, 0.3165979552", \
                        "0.0374715131, 0.0390998661, 0.0432573870, 0.0537964999, 0.0804856039, 0.1490529201, 0.3275271774");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0210829048, 0.0226741040, 0.0267243935, 0.0369107730, 0.0628513758, 0.1303037216, 0.3074941937", \
                        "0.0210783091, 0.0226645565, 0.0267064148, 0.0369051026, 0.0629022812, 0.1303574674, 0.3075479449", \
                        "0.0212148473, 0.0227879511, 0.0268053329, 0.0369827304, 0.0629364498, 0.1305501008, 0.3077523503", \
                        "0.0219389332, 0.0234858776, 0.0274663828, 0.0376370825, 0.0636471149, 0.1311361969, 0.3086876716", \
                        "0.0240905570, 0.0256338708, 0.0296079555, 0.0398034861, 0.0659135464, 0.1335268662, 0.3112688061", \
                        "0.0285351087, 0.0301059643, 0.0341490934, 0.0444707411, 0.0707906723, 0.1386349969, 0.3166626850", \
                        "0.0375900179, 0.0392190009, 0.0433740864, 0.0539137483, 0.0805941817, 0.1491333243, 0.3275918910");
                }
                related_pin : "C";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0208778344, 0.0224751176, 0.0265258625, 0.0367258698, 0.0626858748, 0.1301537708, 0.3073512845", \
                        "0.0208758991, 0.0224657465, 0.0265103354, 0.0367198592, 0.0627355220, 0.1302075544, 0.3074070229", \
                        "0.0210178463, 0.0225919977, 0.0266110841, 0.0367962612, 0.0627666288, 0.1304016548, 0.3076127099", \
                        "0.0217553944, 0.0233022290, 0.0272857402, 0.0374633519, 0.0634864145, 0.1309891729, 0.3085511542", \
                        "0.0239152982, 0.0254642820, 0.0294420261, 0.0396417849, 0.0657542986, 0.1333776426, 0.3111374529", \
                        "0.0283738629, 0.0299476165, 0.0339938470, 0.0443060519, 0.0706298405, 0.1384915153, 0.3165301546", \
                        "0.0374296631, 0.0390590763, 0.0432158448, 0.0537565831, 0.0804415813, 0.1489971381, 0.3274606620");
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
                    values("0.3185020000, 0.3265530000, 0.3449610000, 0.3843030000, 0.4680570000, 0.6633030000, 1.1629800000", \
                        "0.3232650000, 0.3313200000, 0.3497540000, 0.3891350000, 0.4729200000, 0.6681700000, 1.1678500000", \
                        "0.3354590000, 0.3435050000, 0.3618970000, 0.4012880000, 0.4851910000, 0.6804320000, 1.1801000000", \
                        "0.3661420000, 0.3741650000, 0.3925600000, 0.4319230000, 0.5157530000, 0.7111170000, 1.2107100000", \
                        "0.4406960000, 0.4487240000, 0.4671490000, 0.5064090000, 0.5900760000, 0.7853560000, 1.2851900000", \
                        "0.6162880000, 0.6242850000, 0.6426180000, 0.6817360000, 0.7651640000, 0.9604110000, 1.4605200000", \
                        "0.9671270000, 0.9766240000, 0.9977490000, 1.0406400000, 1.1272700000, 1.3235000000, 1.8232700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0629474000, 0.0680319000, 0.0809014000, 0.1135640000, 0.1999780000, 0.4397010000, 1.0919900000", \
                        "0.0630931000, 0.0681118000, 0.0810703000, 0.1137650000, 0.2001100000, 0.4397380000, 1.0920100000", \
                        "0.0630983000, 0.0682191000, 0.0811509000, 0.1138390000, 0.2004360000, 0.4398670000, 1.0921100000", \
                        "0.0631026000, 0.0681889000, 0.0811334000, 0.1138210000, 0.2003910000, 0.4405120000, 1.0926600000", \
                        "0.0630962000, 0.0681288000, 0.0811475000, 0.1138710000, 0.2005500000, 0.4405270000, 1.0930900000", \
                        "0.0635217000, 0.0685858000, 0.0816024000, 0.1143060000, 0.2008060000, 0.4406130000, 1.0929500000", \
                        "0.0844198000, 0.0890254000, 0.1005340000, 0.1294690000, 0.2102600000, 0.4438900000, 1.0933800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1127690000, 0.1177460000, 0.1295410000, 0.1564400000, 0.2196760000, 0.3795970000, 0.7978700000", \
                        "0.1176350000, 0.1226150000, 0.1344290000, 0.1614010000, 0.2246790000, 0.3845550000, 0.8027900000", \
                        "0.1279410000, 0.1328820000, 0.1446570000, 0.1716440000, 0.2350360000, 0.3950100000, 0.8131980000", \
                        "0.1487910000, 0.1537160000, 0.1654530000, 0.1924750000, 0.2560560000, 0.4162580000, 0.8347280000", \
                        "0.1909250000, 0.1960830000, 0.2082780000, 0.2359630000, 0.3001930000, 0.4607870000, 0.8795750000", \
                        "0.2633640000, 0.2692250000, 0.2827920000, 0.3125740000, 0.3791770000, 0.5417450000, 0.9616390000", \
                        "0.3803320000, 0.3878460000, 0.4046430000, 0.4393670000, 0.5113310000, 0.6786250000, 1.1040100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0361756000, 0.0406224000, 0.0520296000, 0.0817795000, 0.1617270000, 0.3771390000, 0.9484670000", \
                        "0.0361774000, 0.0406158000, 0.0520872000, 0.0819644000, 0.1618630000, 0.3771960000, 0.9484830000", \
                        "0.0361847000, 0.0406507000, 0.0521179000, 0.0819641000, 0.1619840000, 0.3775160000, 0.9486070000", \
                        "0.0363139000, 0.0407121000, 0.0522239000, 0.0820110000, 0.1620500000, 0.3779760000, 0.9493660000", \
                        "0.0388571000, 0.0432292000, 0.0544026000, 0.0836585000, 0.1627600000, 0.3778950000, 0.9498180000", \
                        "0.0454777000, 0.0497461000, 0.0606172000, 0.0889873000, 0.1661820000, 0.3793570000, 0.9498300000", \
                        "0.0580159000, 0.0623838000, 0.0730512000, 0.0996592000, 0.1732750000, 0.3829710000, 0.9523070000");
                }
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1001100000, 0.1050710000, 0.1168200000, 0.1436490000, 0.2068930000, 0.3668830000, 0.7851940000", \
                        "0.1048830000, 0.1098440000, 0.1215890000, 0.1484660000, 0.2117650000, 0.3717250000, 0.7900370000", \
                        "0.1164250000, 0.1213460000, 0.1330770000, 0.1599690000, 0.2233730000, 0.3834690000, 0.8017990000", \
                        "0.1447940000, 0.1496750000, 0.1613290000, 0.1882370000, 0.2518260000, 0.4121790000, 0.8308380000", \
                        "0.2032490000, 0.2083950000, 0.2205200000, 0.2481050000, 0.3121410000, 0.4727770000, 0.8917930000", \
                        "0.3012070000, 0.3072340000, 0.3210350000, 0.3510320000, 0.4177100000, 0.5807330000, 1.0007400000", \
                        "0.4673610000, 0.4753850000, 0.4930680000, 0.5290930000, 0.6025740000, 0.7713830000, 1.1986600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0361788000, 0.0406343000, 0.0520559000, 0.0817960000, 0.1617350000, 0.3771420000, 0.9484680000", \
                        "0.0361844000, 0.0406445000, 0.0521109000, 0.0819791000, 0.1618650000, 0.3771970000, 0.9484900000", \
                        "0.0362144000, 0.0406337000, 0.0521307000, 0.0819871000, 0.1619890000, 0.3774790000, 0.9486210000", \
                        "0.0363899000, 0.0408116000, 0.0522940000, 0.0820863000, 0.1621140000, 0.3778180000, 0.9493750000", \
                        "0.0396796000, 0.0439897000, 0.0549309000, 0.0838969000, 0.1627030000, 0.3779440000, 0.9493740000", \
                        "0.0479519000, 0.0518398000, 0.0618900000, 0.0892651000, 0.1661990000, 0.3794470000, 0.9497150000", \
                        "0.0608752000, 0.0648513000, 0.0746285000, 0.0996628000, 0.1722720000, 0.3823360000, 0.9525090000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0999102000, 0.1048710000, 0.1166030000, 0.1434260000, 0.2066670000, 0.3666540000, 0.7849630000", \
                        "0.1046960000, 0.1096510000, 0.1213900000, 0.1482540000, 0.2115440000, 0.3715090000, 0.7898160000", \
                        "0.1162480000, 0.1211810000, 0.1328910000, 0.1597650000, 0.2231600000, 0.3833010000, 0.8015880000", \
                        "0.1446350000, 0.1495100000, 0.1611600000, 0.1880540000, 0.2516420000, 0.4119880000, 0.8306530000", \
                        "0.2030980000, 0.2082480000, 0.2203690000, 0.2479520000, 0.3119580000, 0.4726610000, 0.8915800000", \
                        "0.3010830000, 0.3070960000, 0.3208940000, 0.3508630000, 0.4175660000, 0.5805530000, 1.0005500000", \
                        "0.4672130000, 0.4752360000, 0.4929300000, 0.5289380000, 0.6024290000, 0.7712910000, 1.1985300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0361522000, 0.0406298000, 0.0520445000, 0.0818001000, 0.1617260000, 0.3771350000, 0.9484650000", \
                        "0.0361846000, 0.0406374000, 0.0521023000, 0.0819771000, 0.1618620000, 0.3771980000, 0.9484910000", \
                        "0.0362248000, 0.0406513000, 0.0521346000, 0.0820297000, 0.1620640000, 0.3775440000, 0.9485770000", \
                        "0.0363858000, 0.0408371000, 0.0522683000, 0.0820954000, 0.1621000000, 0.3778830000, 0.9493730000", \
                        "0.0396963000, 0.0439465000, 0.0548978000, 0.0839274000, 0.1626900000, 0.3778620000, 0.9496500000", \
                        "0.0479136000, 0.0517957000, 0.0618523000, 0.0892478000, 0.1662010000, 0.3794610000, 0.9497870000", \
                        "0.0609632000, 0.0647449000, 0.0746672000, 0.0998598000, 0.1722130000, 0.3825210000, 0.9524900000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.1000980000, 0.1050430000, 0.1167590000, 0.1435140000, 0.2066670000, 0.3665940000, 0.7848730000", \
                        "0.1048690000, 0.1098100000, 0.1215350000, 0.1483580000, 0.2115520000, 0.3714390000, 0.7897180000", \
                        "0.1163960000, 0.1213140000, 0.1330210000, 0.1598560000, 0.2231740000, 0.3832150000, 0.8014830000", \
                        "0.1447260000, 0.1495970000, 0.1612320000, 0.1881250000, 0.2516600000, 0.4119490000, 0.8305060000", \
                        "0.2031450000, 0.2082930000, 0.2203980000, 0.2479830000, 0.3119790000, 0.4726090000, 0.8913990000", \
                        "0.3011190000, 0.3071450000, 0.3209420000, 0.3509280000, 0.4176050000, 0.5805120000, 1.0005600000", \
                        "0.4672740000, 0.4752930000, 0.4930080000, 0.5290020000, 0.6024780000, 0.7713000000, 1.1984300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0361976000, 0.0406384000, 0.0520664000, 0.0818241000, 0.1617430000, 0.3771430000, 0.9484680000", \
                        "0.0362054000, 0.0406632000, 0.0521287000, 0.0819808000, 0.1618190000, 0.3771970000, 0.9484910000", \
                        "0.0362148000, 0.0407039000, 0.0521550000, 0.0820149000, 0.1621020000, 0.3775220000, 0.9486120000", \
                        "0.0364025000, 0.0408336000, 0.0523209000, 0.0821085000, 0.1621110000, 0.3778830000, 0.9492720000", \
                        "0.0396575000, 0.0439032000, 0.0549591000, 0.0839462000, 0.1626220000, 0.3780230000, 0.9498130000", \
                        "0.0479574000, 0.0517976000, 0.0618797000, 0.0893264000, 0.1661490000, 0.3794600000, 0.9497000000", \
                        "0.0608988000, 0.0648952000, 0.0745199000, 0.0998162000, 0.1721990000, 0.3824380000, 0.9524510000");
                }
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0999251000, 0.1048760000, 0.1165900000, 0.1433730000, 0.2065620000, 0.3665210000, 0.7848140000", \
                        "0.1047020000, 0.1096520000, 0.1213760000, 0.1482160000, 0.2114520000, 0.3713780000, 0.7896650000", \
                        "0.1162460000, 0.1211740000, 0.1328660000, 0.1597260000, 0.2230820000, 0.3831800000, 0.8014450000", \
                        "0.1446040000, 0.1494770000, 0.1611220000, 0.1880220000, 0.2515760000, 0.4118980000, 0.8305000000", \
                        "0.2030440000, 0.2081930000, 0.2203040000, 0.2478920000, 0.3118870000, 0.4725630000, 0.8914050000", \
                        "0.3010340000, 0.3070460000, 0.3208450000, 0.3508140000, 0.4175120000, 0.5805010000, 1.0005100000", \
                        "0.4671740000, 0.4751940000, 0.4928880000, 0.5289060000, 0.6023910000, 0.7712550000, 1.1984500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("0.0361867000, 0.0406337000, 0.0520643000, 0.0818155000, 0.1617400000, 0.3771420000, 0.9484680000", \
                        "0.0361737000, 0.0406468000, 0.0521166000, 0.0820028000, 0.1618440000, 0.3772020000, 0.9484860000", \
                        "0.0362325000, 0.0406647000, 0.0521841000, 0.0820132000, 0.1620960000, 0.3775460000, 0.9486310000", \
                        "0.0363889000, 0.0407958000, 0.0522971000, 0.0820898000, 0.1621180000, 0.3777710000, 0.9493320000", \
                        "0.0396736000, 0.0439289000, 0.0549596000, 0.0839968000, 0.1626990000, 0.3779020000, 0.9497790000", \
                        "0.0479239000, 0.0518133000, 0.0618608000, 0.0892536000, 0.1660790000, 0.3794870000, 0.9497360000", \
                        "0.0608566000, 0.0649138000, 0.0745890000, 0.0997791000, 0.1722030000, 0.3822130000, 0.9520470000");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
