/* Test input for tests/test_kit_without_flops.py, written by the project: a small
   Liberty with the six flip-flops among kit gates and one other flip-flop.
   Its structure follows the kit's files; every number in it is made up. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    note : "a } and a { inside a string";
    /* a comment with a { brace */
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);

    cell ("sky130_fd_sc_hd__dfbbp_1") {
        area : 31.000000000;
        note : "a } in a string";
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("1, 2");
                    index_2("1, 2");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 11.000000000;
        /* a comment with a } brace */
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 12.000000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
    }
    cell (sky130_fd_sc_hd__dfxtp_4) {
        area : 13.000000000;
    }

    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0000000000;
        pin ("A") {
            direction : "input";
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_2") { area : 14.000000000; }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4.0000000000;
    }

    cell ("sky130_fd_sc_hd__sdfxtp_2") {
        area : 15.000000000;
    }

    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 16.000000000;
    }
}
