/* Made-up reference library for tests/test_compare.py */
library ("compare_reference") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template ("vio_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template ("pulse_2") {
    variable_1 : related_pin_transition;
  }
  cell ("testcell_a") {
    pin ("CLK") {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("pulse_2") {
          index_1 ("0.1, 0.4");
          values ("0.15, 0.18");
        }
      }
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vio_2x2") {
          index_1 ("0.1, 0.4");
          index_2 ("0.1, 0.4");
          values ("0.2, 0.0", "0.25, 0.05");
        }
      }
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.30, 0.40", "0.36, 0.50");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.28, 0.37", "0.33, 0.45");
        }
      }
    }
  }
  cell ("testcell_b") {
    pin ("CLK") {
      direction : input;
      clock : true;
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.31, 0.42", "0.37, 0.52");
        }
      }
    }
  }
}
