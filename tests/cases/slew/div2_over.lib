/* kavel test case for bench/slew.tcl: a CLK max_transition of 0.349 ns, just over the
   0.34896 ns at which the slew-limit job found the toggle's schematic wrong at
   ff 1.2 V 125 C (it was right at 0.33417 ns). Its other numbers are made up. */
library (kavel_slow_1p08V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (kv_tspc_div2_1) {
    area : 19.9584;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      max_transition : 0.349;
      min_period : 0.5;
    }
  }
}
