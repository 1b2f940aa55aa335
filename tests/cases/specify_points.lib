library ("specify_points") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("gw_dor4_1") {
        area : 11.2608;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&(A|B|C|D))";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("1.1100, 1.1200, 1.1300, 1.1400, 1.1500, 1.1600, 1.1700", \
                        "1.2100, 1.2200, 1.2300, 1.2400, 1.2500, 1.2600, 1.2700", \
                        "1.3100, 1.3200, 1.3300, 1.3400, 1.3500, 1.3600, 1.3700", \
                        "1.4100, 1.4200, 1.4300, 1.4400, 1.4500, 1.4600, 1.4700", \
                        "1.5100, 1.5200, 1.5300, 1.5400, 1.5500, 1.5600, 1.5700", \
                        "1.6100, 1.6200, 1.6300, 1.6400, 1.6500, 1.6600, 1.6700", \
                        "1.7100, 1.7200, 1.7300, 1.7400, 1.7500, 1.7600, 1.7700");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("8.1100, 8.1200, 8.1300, 8.1400, 8.1500, 8.1600, 8.1700", \
                        "8.2100, 8.2200, 8.2300, 8.2400, 8.2500, 8.2600, 8.2700", \
                        "8.3100, 8.3200, 8.3300, 8.3400, 8.3500, 8.3600, 8.3700", \
                        "8.4100, 8.4200, 8.4300, 8.4400, 8.4500, 8.4600, 8.4700", \
                        "8.5100, 8.5200, 8.5300, 8.5400, 8.5500, 8.5600, 8.5700", \
                        "8.6100, 8.6200, 8.6300, 8.6400, 8.6500, 8.6600, 8.6700", \
                        "8.7100, 8.7200, 8.7300, 8.7400, 8.7500, 8.7600, 8.7700");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("2.1100, 2.1200, 2.1300, 2.1400, 2.1500, 2.1600, 2.1700", \
                        "2.2100, 2.2200, 2.2300, 2.2400, 2.2500, 2.2600, 2.2700", \
                        "2.3100, 2.3200, 2.3300, 2.3400, 2.3500, 2.3600, 2.3700", \
                        "2.4100, 2.4200, 2.4300, 2.4400, 2.4500, 2.4600, 2.4700", \
                        "2.5100, 2.5200, 2.5300, 2.5400, 2.5500, 2.5600, 2.5700", \
                        "2.6100, 2.6200, 2.6300, 2.6400, 2.6500, 2.6600, 2.6700", \
                        "2.7100, 2.7200, 2.7300, 2.7400, 2.7500, 2.7600, 2.7700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("9.1100, 9.1200, 9.1300, 9.1400, 9.1500, 9.1600, 9.1700", \
                        "9.2100, 9.2200, 9.2300, 9.2400, 9.2500, 9.2600, 9.2700", \
                        "9.3100, 9.3200, 9.3300, 9.3400, 9.3500, 9.3600, 9.3700", \
                        "9.4100, 9.4200, 9.4300, 9.4400, 9.4500, 9.4600, 9.4700", \
                        "9.5100, 9.5200, 9.5300, 9.5400, 9.5500, 9.5600, 9.5700", \
                        "9.6100, 9.6200, 9.6300, 9.6400, 9.6500, 9.6600, 9.6700", \
                        "9.7100, 9.7200, 9.7300, 9.7400, 9.7500, 9.7600, 9.7700");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("3.1100, 3.1200, 3.1300, 3.1400, 3.1500, 3.1600, 3.1700", \
                        "3.2100, 3.2200, 3.2300, 3.2400, 3.2500, 3.2600, 3.2700", \
                        "3.3100, 3.3200, 3.3300, 3.3400, 3.3500, 3.3600, 3.3700", \
                        "3.4100, 3.4200, 3.4300, 3.4400, 3.4500, 3.4600, 3.4700", \
                        "3.5100, 3.5200, 3.5300, 3.5400, 3.5500, 3.5600, 3.5700", \
                        "3.6100, 3.6200, 3.6300, 3.6400, 3.6500, 3.6600, 3.6700", \
                        "3.7100, 3.7200, 3.7300, 3.7400, 3.7500, 3.7600, 3.7700");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013177500, 0.0034729300, 0.0091529080, 0.0241224900, 0.0635748200, 0.1675515000");
                    values("8.1100, 8.1200, 8.1300, 8.1400, 8.1500, 8.1600, 8.1700", \
                        "8.2100, 8.2200, 8.2300, 8.2400, 8.2500, 8.2600, 8.2700", \
                        "8.3100, 8.3200, 8.3300, 8.3400, 8.3500, 8.3600, 8.3700", \
                        "8.4100, 8.4200, 8.4300, 8.4400, 8.4500, 8.4600, 8.4700", \
                        "8.5100, 8.5200, 8.5300, 8.5400, 8.5500, 8.5600, 8.5700", \
                        "8.6100, 8.6200, 8.6300, 8.6400, 8.6500, 8.6600, 8.6700", \
                        "8.7100, 8.7200, 8.7300, 8.7400, 8.7500, 8.7600, 8.7700");
                }
            }
        }
    }
}
