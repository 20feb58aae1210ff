/* Test input for tests/test_kit.py, written by the project: a cut-down Liberty with a
   header and two cells.
   Its structure follows the kit's files; every number in it is made up. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define(violation_delay_degrade_pct,timing,string);
    define(wotau_fixture_note,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    wotau_fixture_note : "a } and a { inside a string";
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
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 1.0000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0300000000", \
            "0.0000000000, 1.1000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 11.000000000;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
        cell_leakage_power : 0.0010000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            /* a comment with a } brace */
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0200000000, 1.0000000000");
                    index_2("0.0300000000, 1.1000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 12.000000000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

}
