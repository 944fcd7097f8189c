library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfstp_2") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("9.0000000000, 9.0000000000, 9.0000000000", \
                        "9.0000000000, 9.0000000000, 9.0000000000", \
                        "9.0000000000, 9.0000000000, 9.0000000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("9.0000000000, 9.0000000000, 9.0000000000", \
                        "9.0000000000, 9.0000000000, 9.0000000000", \
                        "9.0000000000, 9.0000000000, 9.0000000000");
                }
                timing_type : "hold_rising";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        area : 26.275200000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0023610000;
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.6000000000, 0.6000000000, 0.6000000000", \
                        "0.6000000000, 0.6000000000, 0.6000000000", \
                        "0.6000000000, 0.6000000000, 0.6000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.5000000000, 0.5000000000, 0.5000000000", \
                        "0.5000000000, 0.5000000000, 0.5000000000", \
                        "0.5000000000, 0.5000000000, 0.5000000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0102000000, -0.1658000000, -0.3347000000", \
                        "0.0966000000, -0.0566000000, -0.2364000000", \
                        "0.1234000000, 0.0195000000, -0.1616000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0322000000, -0.1304000000, -0.1955000000", \
                        "0.0312000000, -0.0651000000, -0.1266000000", \
                        "0.0306000000, -0.0415000000, -0.1042000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.1675510000");
                    values("0.3205806000, 0.9031145000", \
                        "0.4593320000, 1.5037713000");
                }
            }
        }
    }
}
