/* The kit's sg13g2_dfrbp_1 at corner slow_1p08V_125C, cut down to the groups the datasheet reads.
   Made-up numbers for tests/datasheet.test: they are not the kit's. */
library (sg13g2_stdcell_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 667.01;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                  "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                  "0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                  "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                  "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                  "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                  "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                  "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                  "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                  "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00279631;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00154954;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0749, 0.075, 0.0751, 0.0752", \
                  "0.0759, 0.076, 0.0761, 0.0762", \
                  "0.0769, 0.077, 0.0771, 0.0772", \
                  "0.0779, 0.078, 0.0781, 0.0782");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0649, 0.065, 0.0651, 0.0652", \
                  "0.0659, 0.066, 0.0661, 0.0662", \
                  "0.0669, 0.067, 0.0671, 0.0672", \
                  "0.0679, 0.068, 0.0681, 0.0682");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1651, 0.1652, 0.1653, 0.1654", \
                  "0.1661, 0.1662, 0.1663, 0.1664", \
                  "0.1671, 0.1672, 0.1673, 0.1674", \
                  "0.1681, 0.1682, 0.1683, 0.1684");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1751, 0.1752, 0.1753, 0.1754", \
                  "0.1761, 0.1762, 0.1763, 0.1764", \
                  "0.1771, 0.1772, 0.1773, 0.1774", \
                  "0.1781, 0.1782, 0.1783, 0.1784");
        }
      }
    }
  }
}
