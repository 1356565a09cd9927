/* The kit's sg13g2_dfrbp_1 and sg13g2_and2_1 at corner typ_1p20V_25C, cut down to the
   groups the datasheet reads. Made-up numbers for tests/datasheet.test: they are not
   the kit's. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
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
    cell_leakage_power : 567.01;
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
          values ("0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                  "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                  "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                  "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                  "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                  "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                  "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                  "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                  "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.04, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
                  "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                  "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                  "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                  "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106");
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
          values ("-0.0251, -0.025, -0.0249, -0.0248", \
                  "-0.0241, -0.024, -0.0239, -0.0238", \
                  "-0.0231, -0.023, -0.0229, -0.0228", \
                  "-0.0221, -0.022, -0.0219, -0.0218");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.0351, -0.035, -0.0349, -0.0348", \
                  "-0.0341, -0.034, -0.0339, -0.0338", \
                  "-0.0331, -0.033, -0.0329, -0.0328", \
                  "-0.0321, -0.032, -0.0319, -0.0318");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0651, 0.0652, 0.0653, 0.0654", \
                  "0.0661, 0.0662, 0.0663, 0.0664", \
                  "0.0671, 0.0672, 0.0673, 0.0674", \
                  "0.0681, 0.0682, 0.0683, 0.0684");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0751, 0.0752, 0.0753, 0.0754", \
                  "0.0761, 0.0762, 0.0763, 0.0764", \
                  "0.0771, 0.0772, 0.0773, 0.0774", \
                  "0.0781, 0.0782, 0.0783, 0.0784");
        }
      }
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0662, 0.0672, 0.0682, 0.0692, 0.0702, 0.0712, 0.0722", \
                  "0.0762, 0.0772, 0.0782, 0.0792, 0.0802, 0.0812, 0.0822", \
                  "0.0862, 0.0872, 0.0882, 0.0892, 0.0902, 0.0912, 0.0922", \
                  "0.0962, 0.0972, 0.0982, 0.0992, 0.1002, 0.1012, 0.1022", \
                  "0.1062, 0.1072, 0.1082, 0.1092, 0.1102, 0.1112, 0.1122", \
                  "0.1162, 0.1172, 0.1182, 0.1192, 0.1202, 0.1212, 0.1222", \
                  "0.1262, 0.1272, 0.1282, 0.1292, 0.1302, 0.1312, 0.1322");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0563, 0.0573, 0.0583, 0.0593, 0.0603, 0.0613, 0.0623", \
                  "0.0663, 0.0673, 0.0683, 0.0693, 0.0703, 0.0713, 0.0723", \
                  "0.0763, 0.0773, 0.0783, 0.0793, 0.0803, 0.0813, 0.0823", \
                  "0.0863, 0.0873, 0.0883, 0.0893, 0.0903, 0.0913, 0.0923", \
                  "0.0963, 0.0973, 0.0983, 0.0993, 0.1003, 0.1013, 0.1023", \
                  "0.1063, 0.1073, 0.1083, 0.1093, 0.1103, 0.1113, 0.1123", \
                  "0.1163, 0.1173, 0.1183, 0.1193, 0.1203, 0.1213, 0.1223");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0711, 0.0721, 0.0731, 0.0741, 0.0751, 0.0761, 0.0771", \
                  "0.0811, 0.0821, 0.0831, 0.0841, 0.0851, 0.0861, 0.0871", \
                  "0.0911, 0.0921, 0.0931, 0.0941, 0.0951, 0.0961, 0.0971", \
                  "0.1011, 0.1021, 0.1031, 0.1041, 0.1051, 0.1061, 0.1071", \
                  "0.1111, 0.1121, 0.1131, 0.1141, 0.1151, 0.1161, 0.1171", \
                  "0.1211, 0.1221, 0.1231, 0.1241, 0.1251, 0.1261, 0.1271", \
                  "0.1311, 0.1321, 0.1331, 0.1341, 0.1351, 0.1361, 0.1371");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0602, 0.0612, 0.0622, 0.0632, 0.0642, 0.0652, 0.0662", \
                  "0.0702, 0.0712, 0.0722, 0.0732, 0.0742, 0.0752, 0.0762", \
                  "0.0802, 0.0812, 0.0822, 0.0832, 0.0842, 0.0852, 0.0862", \
                  "0.0902, 0.0912, 0.0922, 0.0932, 0.0942, 0.0952, 0.0962", \
                  "0.1002, 0.1012, 0.1022, 0.1032, 0.1042, 0.1052, 0.1062", \
                  "0.1102, 0.1112, 0.1122, 0.1132, 0.1142, 0.1152, 0.1162", \
                  "0.1202, 0.1212, 0.1222, 0.1232, 0.1242, 0.1252, 0.1262");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00254;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00253;
    }
  }
}
