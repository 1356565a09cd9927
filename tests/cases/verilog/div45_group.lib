/* kavel test case: a kv_div45_1 group with made-up numbers for tests/verilog.test, in the
   committed Liberty's templates (delay_7x7, constraint_3x3). No simulation made it; the
   test splices it into a copy of the committed typical Liberty. Its entry at index_1 2,
   index_2 3 is 0.123 (cell_rise) and 0.223 (cell_fall); at index_1 1, index_2 1 the
   setup is 0.061 (rise) and 0.101 (fall), the hold 0.041 and 0.081. */
  cell (kv_div45_1) {
    area : 68.9472;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.01;
    }
    pin (MC) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
          "0.0500, 0.0510, 0.0520", \
          "0.0600, 0.0610, 0.0620", \
          "0.0700, 0.0710, 0.0720" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
          "0.0900, 0.0910, 0.0920", \
          "0.1000, 0.1010, 0.1020", \
          "0.1100, 0.1110, 0.1120" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
          "0.0300, 0.0310, 0.0320", \
          "0.0400, 0.0410, 0.0420", \
          "0.0500, 0.0510, 0.0520" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
          "0.0700, 0.0710, 0.0720", \
          "0.0800, 0.0810, 0.0820", \
          "0.0900, 0.0910, 0.0920" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "!IQ1";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
          "0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
          "0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
          "0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
          "0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
          "0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
          "0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
          "0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
          "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
          "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
          "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
          "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
          "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
          "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560", \
          "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660" \
          );
        }
      }
    }
  }
