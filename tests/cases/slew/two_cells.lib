/* kavel test case for bench/slew_block.tcl: the CLK max_transition of the two cells on the
   block's CLK port, DIV45_LIMIT and DFF_LIMIT, which each test replaces. Its other numbers
   are made up. */
library (kavel_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (kv_div45_1) {
    area : 78.0192;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      max_transition : DIV45_LIMIT;
      min_period : 0.5;
    }
  }
  cell (kv_tspc_dff_1) {
    area : 21.7728;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      max_transition : DFF_LIMIT;
      min_period : 0.5;
    }
  }
}
