/* kavel test case for bench/period.tcl: a min_period of 0.2 ns, a period at which the
   divider's flattened schematic fails at the slow corner. Its other numbers are made up. */
library (kavel_slow_1p08V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (kv_div45_1) {
    area : 71.8200;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0063;
      min_period : 0.2;
    }
  }
}
