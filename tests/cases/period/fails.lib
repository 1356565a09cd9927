/* kavel test case for bench/period.tcl: a min_period of 100 ps (0.1 ns), a period at which
   the flop's schematic fails at the slow corner. Its other numbers are made up. */
library (kavel_slow_1p08V_125C) {
  time_unit : "1ps";
  capacitive_load_unit (1, pf);
  cell (kv_tspc_dff_1) {
    area : 21.7728;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      min_period : 100;
    }
  }
}
