/* Small Liberty file for the lookup tests, written for them */
library (lookup_test) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5, 1.3");
    index_2 ("0.02, 0.1, 0.5");
  }
  cell (flop) {
    area : 10.0;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.10, 0.08, 0.05", \
            "0.16, 0.13, 0.09", \
            "0.30, 0.26, 0.20" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.1, 1.3");
          index_2 ("0.02, 0.5");
          values ( \
            "-0.02, 0.04", \
            "-0.20, -0.11" \
          );
        }
        rise_constraint (constraint_3x3) {
          values ( \
            "0.01, 0.02, x", \
            "0.03, 0.04, 0.05", \
            "0.06, 0.07, 0.08" \
          );
        }
      }
    }
  }
}
