/* Made-up setup and hold tables (ns) for the tests of scripts/constraint_diff.py */
library (study_old) {
  cell ("study_dff") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.050, 0.060", \
                  "0.070, 0.080");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.010, -0.020", \
                  "0.010, 0.020");
        }
      }
    }
  }
}
