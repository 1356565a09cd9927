/* kavel test case for bench/slew.tcl: a CLK max_transition of 0.3341 ns, just under the
   0.33417 ns at which the slew-limit job last found the toggle's schematic right at
   ff 1.2 V 125 C (it failed at 0.34896 ns). Its other numbers are made up. */
library (kavel_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (kv_tspc_div2_1) {
    area : 19.9584;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      max_transition : 0.3341;
      min_period : 0.5;
    }
  }
}
