library ("kit_tables") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0000000000, 2.0000000000, 3.0000000000");
        index_2("1.0000000000, 2.0000000000, 3.0000000000");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0000000000, 2.0000000000, 3.0000000000");
        index_2("1.0000000000, 2.0000000000, 3.0000000000");
    }
    lu_table_template ("del_1_3") {
        variable_1 : "input_net_transition";
        index_1("1.0000000000, 2.0000000000, 3.0000000000");
    }
    cell ("stage_ab") {
        area : 5.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&B) | (A&!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0300000000, 0.1000000000, 0.9000000000");
                    index_2("0.0020000000, 0.0200000000, 0.1000000000");
                    values("0.0010000000, 0.0020000000, 0.0030000000", \
                        "0.0011000000, 0.0021000000, 0.0031000000", \
                        "0.0012000000, 0.0022000000, 0.0032000000");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1500000000;
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0200000000, 0.0800000000, 1.2000000000");
                    index_2("0.0008000000, 0.0200000000, 0.1500000000");
                    values("0.0210000000, 0.0420000000, 0.1830000000", \
                        "0.0340000000, 0.0560000000, 0.1970000000", \
                        "0.2100000000, 0.2380000000, 0.4120000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0200000000, 0.0800000000, 1.2000000000");
                    index_2("0.0008000000, 0.0200000000, 0.1500000000");
                    values("0.0260000000, 0.0510000000, 0.2240000000", \
                        "0.0410000000, 0.0670000000, 0.2410000000", \
                        "0.2650000000, 0.2930000000, 0.4870000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0200000000, 0.0800000000, 1.2000000000");
                    index_2("0.0008000000, 0.0200000000, 0.1500000000");
                    values("0.0110000000, 0.0380000000, 0.2420000000", \
                        "0.0230000000, 0.0450000000, 0.2470000000", \
                        "0.1340000000, 0.1490000000, 0.3160000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0200000000, 0.0800000000, 1.2000000000");
                    index_2("0.0008000000, 0.0200000000, 0.1500000000");
                    values("0.0150000000, 0.0520000000, 0.3310000000", \
                        "0.0290000000, 0.0610000000, 0.3370000000", \
                        "0.1720000000, 0.1930000000, 0.4280000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0150000000, 0.0700000000, 1.0000000000");
                    index_2("0.0010000000, 0.0300000000, 0.1600000000");
                    values("0.0230000000, 0.0550000000, 0.2010000000", \
                        "0.0370000000, 0.0690000000, 0.2150000000", \
                        "0.1980000000, 0.2290000000, 0.3940000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0150000000, 0.0700000000, 1.0000000000");
                    index_2("0.0010000000, 0.0300000000, 0.1600000000");
                    values("0.0280000000, 0.0640000000, 0.2460000000", \
                        "0.0430000000, 0.0790000000, 0.2630000000", \
                        "0.2470000000, 0.2810000000, 0.4650000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0150000000, 0.0700000000, 1.0000000000");
                    index_2("0.0010000000, 0.0300000000, 0.1600000000");
                    values("0.0120000000, 0.0560000000, 0.2590000000", \
                        "0.0240000000, 0.0620000000, 0.2640000000", \
                        "0.1270000000, 0.1450000000, 0.3230000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0150000000, 0.0700000000, 1.0000000000");
                    index_2("0.0010000000, 0.0300000000, 0.1600000000");
                    values("0.0160000000, 0.0740000000, 0.3550000000", \
                        "0.0300000000, 0.0810000000, 0.3610000000", \
                        "0.1640000000, 0.1880000000, 0.4420000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.1800000000");
                    values("0.0190000000, 0.0610000000, 0.1880000000", \
                        "0.0350000000, 0.0770000000, 0.2040000000", \
                        "0.2540000000, 0.2960000000, 0.4310000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.1800000000");
                    values("0.0240000000, 0.0720000000, 0.2330000000", \
                        "0.0420000000, 0.0890000000, 0.2500000000", \
                        "0.3010000000, 0.3470000000, 0.5120000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.1800000000");
                    values("0.0100000000, 0.0730000000, 0.2860000000", \
                        "0.0260000000, 0.0790000000, 0.2900000000", \
                        "0.1610000000, 0.1820000000, 0.3670000000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.1800000000");
                    values("0.0140000000, 0.0950000000, 0.3920000000", \
                        "0.0320000000, 0.1010000000, 0.3980000000", \
                        "0.2030000000, 0.2270000000, 0.4860000000");
                }
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("stage_garbled") {
        area : 3.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0x50000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.1800000000");
                    values("0.0190000000, 0.0610000000, 0.1880000000", \
                        "0.0350000000, 0.0770000000, 0.2040000000", \
                        "0.2540000000, 0.2960000000, 0.4310000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("stage_flat") {
        area : 3.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    values("0.0240000000, 0.0720000000, 0.2330000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
