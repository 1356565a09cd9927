/* The kit's sg13g2_dfrbp_1 and sg13g2_and2_1 at corner slow_1p08V_125C, cut down to the
   groups the datasheet reads. Made-up numbers for tests/datasheet.test: they are not
   the kit's. */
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
          values ("0.1062, 0.1072, 0.1082, 0.1092, 0.1102, 0.1112, 0.1122", \
                  "0.1162, 0.1172, 0.1182, 0.1192, 0.1202, 0.1212, 0.1222", \
                  "0.1262, 0.1272, 0.1282, 0.1292, 0.1302, 0.1312, 0.1322", \
                  "0.1362, 0.1372, 0.1382, 0.1392, 0.1402, 0.1412, 0.1422", \
                  "0.1462, 0.1472, 0.1482, 0.1492, 0.1502, 0.1512, 0.1522", \
                  "0.1562, 0.1572, 0.1582, 0.1592, 0.1602, 0.1612, 0.1622", \
                  "0.1662, 0.1672, 0.1682, 0.1692, 0.1702, 0.1712, 0.1722");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0963, 0.0973, 0.0983, 0.0993, 0.1003, 0.1013, 0.1023", \
                  "0.1063, 0.1073, 0.1083, 0.1093, 0.1103, 0.1113, 0.1123", \
                  "0.1163, 0.1173, 0.1183, 0.1193, 0.1203, 0.1213, 0.1223", \
                  "0.1263, 0.1273, 0.1283, 0.1293, 0.1303, 0.1313, 0.1323", \
                  "0.1363, 0.1373, 0.1383, 0.1393, 0.1403, 0.1413, 0.1423", \
                  "0.1463, 0.1473, 0.1483, 0.1493, 0.1503, 0.1513, 0.1523", \
                  "0.1563, 0.1573, 0.1583, 0.1593, 0.1603, 0.1613, 0.1623");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1111, 0.1121, 0.1131, 0.1141, 0.1151, 0.1161, 0.1171", \
                  "0.1211, 0.1221, 0.1231, 0.1241, 0.1251, 0.1261, 0.1271", \
                  "0.1311, 0.1321, 0.1331, 0.1341, 0.1351, 0.1361, 0.1371", \
                  "0.1411, 0.1421, 0.1431, 0.1441, 0.1451, 0.1461, 0.1471", \
                  "0.1511, 0.1521, 0.1531, 0.1541, 0.1551, 0.1561, 0.1571", \
                  "0.1611, 0.1621, 0.1631, 0.1641, 0.1651, 0.1661, 0.1671", \
                  "0.1711, 0.1721, 0.1731, 0.1741, 0.1751, 0.1761, 0.1771");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1002, 0.1012, 0.1022, 0.1032, 0.1042, 0.1052, 0.1062", \
                  "0.1102, 0.1112, 0.1122, 0.1132, 0.1142, 0.1152, 0.1162", \
                  "0.1202, 0.1212, 0.1222, 0.1232, 0.1242, 0.1252, 0.1262", \
                  "0.1302, 0.1312, 0.1322, 0.1332, 0.1342, 0.1352, 0.1362", \
                  "0.1402, 0.1412, 0.1422, 0.1432, 0.1442, 0.1452, 0.1462", \
                  "0.1502, 0.1512, 0.1522, 0.1532, 0.1542, 0.1552, 0.1562", \
                  "0.1602, 0.1612, 0.1622, 0.1632, 0.1642, 0.1652, 0.1662");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00243;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00242;
    }
  }
}
