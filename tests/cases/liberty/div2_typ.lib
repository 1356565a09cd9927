/* kavel test case, corner typ_1p20V_25C: the toggle cell kv_tspc_div2_1. Every number in
   this file is made up (a pattern by table and position, so that each table entry differs
   from its neighbours); it is no characterisation. CLK's rise_power is zero, as the
   characteriser writes it for a toggle. Written for tests/verilog.test and
   tests/datasheet.test. */
library (kavel_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.02, 0.08, 0.32");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.32");
  }
  cell (kv_tspc_div2_1) {
    area : 21.7728;
    cell_leakage_power : 123.6;
    leakage_power () {
      when : "!CLK&!Q&Q_N";
      value : 120.3;
    }
    leakage_power () {
      when : "!CLK&Q&!Q_N";
      value : 122.5;
    }
    leakage_power () {
      when : "CLK&!Q&Q_N";
      value : 124.7;
    }
    leakage_power () {
      when : "CLK&Q&!Q_N";
      value : 126.9;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0019;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0018;
      max_transition : 0.64;
      min_period : 0.1811;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.05, 0.061, 0.072");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.04, 0.052, 0.064");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0025, 0.0026, 0.0027, 0.0028, 0.0029, 0.003, 0.0031");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.032;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
                  "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
                  "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
                  "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
                  "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
                  "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
                  "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                  "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                  "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                  "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                  "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
                  "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
                  "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
                  "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
                  "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566", \
                  "0.57, 0.571, 0.572, 0.573, 0.574, 0.575, 0.576", \
                  "0.58, 0.581, 0.582, 0.583, 0.584, 0.585, 0.586");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                  "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                  "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                  "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                  "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0035, 0.00351, 0.00352, 0.00353, 0.00354, 0.00355, 0.00356", \
                  "0.0036, 0.00361, 0.00362, 0.00363, 0.00364, 0.00365, 0.00366", \
                  "0.0037, 0.00371, 0.00372, 0.00373, 0.00374, 0.00375, 0.00376", \
                  "0.0038, 0.00381, 0.00382, 0.00383, 0.00384, 0.00385, 0.00386", \
                  "0.0039, 0.00391, 0.00392, 0.00393, 0.00394, 0.00395, 0.00396", \
                  "0.004, 0.00401, 0.00402, 0.00403, 0.00404, 0.00405, 0.00406", \
                  "0.0041, 0.00411, 0.00412, 0.00413, 0.00414, 0.00415, 0.00416");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0045, 0.00451, 0.00452, 0.00453, 0.00454, 0.00455, 0.00456", \
                  "0.0046, 0.00461, 0.00462, 0.00463, 0.00464, 0.00465, 0.00466", \
                  "0.0047, 0.00471, 0.00472, 0.00473, 0.00474, 0.00475, 0.00476", \
                  "0.0048, 0.00481, 0.00482, 0.00483, 0.00484, 0.00485, 0.00486", \
                  "0.0049, 0.00491, 0.00492, 0.00493, 0.00494, 0.00495, 0.00496", \
                  "0.005, 0.00501, 0.00502, 0.00503, 0.00504, 0.00505, 0.00506", \
                  "0.0051, 0.00511, 0.00512, 0.00513, 0.00514, 0.00515, 0.00516");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.032;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
                  "0.61, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
                  "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
                  "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
                  "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
                  "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
                  "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                  "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                  "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
                  "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
                  "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
                  "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
                  "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666", \
                  "0.67, 0.671, 0.672, 0.673, 0.674, 0.675, 0.676", \
                  "0.68, 0.681, 0.682, 0.683, 0.684, 0.685, 0.686");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                  "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                  "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                  "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0055, 0.00551, 0.00552, 0.00553, 0.00554, 0.00555, 0.00556", \
                  "0.0056, 0.00561, 0.00562, 0.00563, 0.00564, 0.00565, 0.00566", \
                  "0.0057, 0.00571, 0.00572, 0.00573, 0.00574, 0.00575, 0.00576", \
                  "0.0058, 0.00581, 0.00582, 0.00583, 0.00584, 0.00585, 0.00586", \
                  "0.0059, 0.00591, 0.00592, 0.00593, 0.00594, 0.00595, 0.00596", \
                  "0.006, 0.00601, 0.00602, 0.00603, 0.00604, 0.00605, 0.00606", \
                  "0.0061, 0.00611, 0.00612, 0.00613, 0.00614, 0.00615, 0.00616");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0065, 0.00651, 0.00652, 0.00653, 0.00654, 0.00655, 0.00656", \
                  "0.0066, 0.00661, 0.00662, 0.00663, 0.00664, 0.00665, 0.00666", \
                  "0.0067, 0.00671, 0.00672, 0.00673, 0.00674, 0.00675, 0.00676", \
                  "0.0068, 0.00681, 0.00682, 0.00683, 0.00684, 0.00685, 0.00686", \
                  "0.0069, 0.00691, 0.00692, 0.00693, 0.00694, 0.00695, 0.00696", \
                  "0.007, 0.00701, 0.00702, 0.00703, 0.00704, 0.00705, 0.00706", \
                  "0.0071, 0.00711, 0.00712, 0.00713, 0.00714, 0.00715, 0.00716");
        }
      }
    }
  }
}
