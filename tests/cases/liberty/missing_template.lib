/* kavel test case: the setup table names template constraint_4x4, which the library does not define.
   Its numbers are made up. */
library (kavel_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.02, 0.08, 0.32");
  }
  cell (kv_case) {
    area : 21.7728;
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ("0.021, 0.025, 0.04", \
                  "0.022, 0.026, 0.041", \
                  "0.03, 0.033, 0.048");
        }
      }
    }
  }
}
