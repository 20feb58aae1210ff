/* Made-up setup and hold tables (ns), old.lib with its entries moved, for the tests of scripts/constraint_diff.py */
library (study_new) {
  cell ("study_dff") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.101, 0.198", \
                  "0.300, 0.403");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.0505, 0.0603", \
                  "0.069, 0.080");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.0104, -0.0198", \
                  "0.0101, 0.0215");
        }
      }
    }
  }
}
