/* kavel test case for bench/period.tcl: pin CLK has no min_period. Its numbers are made
   up. */
library (kavel_slow_1p08V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (kv_tspc_dff_1) {
    area : 21.7728;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      max_transition : 0.64;
    }
  }
}
