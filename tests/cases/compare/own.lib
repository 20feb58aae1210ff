/* Made-up own library for tests/test_compare.py */
library ("compare_own") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template ("vio_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell ("testcell_a") {
    pin ("CLK") {
      direction : input;
      clock : true;
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vio_2x2") {
          index_1 ("0.1, 0.4");
          index_2 ("0.1, 0.4");
          values ("0.22, 0.01", "0.25, 0.06");
        }
      }
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_3x3") {
          index_1 ("0, 0.1, 0.3");
          index_2 ("0, 0.02, 0.05");
          values ("0.20, 0.30, 0.45", "0.32, 0.46, 0.60", "0.40, 0.55, 0.70");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.03");
          values ("0.28, 0.35", "0.34, 0.42");
        }
      }
    }
  }
}
