/* kavel test case, corner slow_1p08V_125C: the toggle cell kv_tspc_div2_1. Every number in
   this file is made up (a pattern by table and position, so that each table entry differs
   from its neighbours); it is no characterisation. CLK's rise_power is zero, as the
   characteriser writes it for a toggle. Written for tests/verilog.test and
   tests/datasheet.test. */
library (kavel_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 183.7;
    leakage_power () {
      when : "!CLK&!Q&Q_N";
      value : 180.4;
    }
    leakage_power () {
      when : "!CLK&Q&!Q_N";
      value : 182.6;
    }
    leakage_power () {
      when : "CLK&!Q&Q_N";
      value : 184.8;
    }
    leakage_power () {
      when : "CLK&Q&!Q_N";
      value : 187;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      max_transition : 0.64;
      min_period : 0.2733;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.07, 0.081, 0.092");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.06, 0.072, 0.084");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0035, 0.0036, 0.0037, 0.0038, 0.0039, 0.004, 0.0041");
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
          values ("0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                  "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                  "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236");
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
          values ("0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                  "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                  "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                  "0.24, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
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
        fall_power (energy_7x7) {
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
          values ("0.7, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
                  "0.71, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
                  "0.72, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
                  "0.73, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
                  "0.74, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
                  "0.75, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
                  "0.76, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.37, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                  "0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                  "0.39, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                  "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                  "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                  "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                  "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.72, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
                  "0.73, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
                  "0.74, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
                  "0.75, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
                  "0.76, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766", \
                  "0.77, 0.771, 0.772, 0.773, 0.774, 0.775, 0.776", \
                  "0.78, 0.781, 0.782, 0.783, 0.784, 0.785, 0.786");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                  "0.39, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                  "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                  "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                  "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                  "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                  "0.44, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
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
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0075, 0.00751, 0.00752, 0.00753, 0.00754, 0.00755, 0.00756", \
                  "0.0076, 0.00761, 0.00762, 0.00763, 0.00764, 0.00765, 0.00766", \
                  "0.0077, 0.00771, 0.00772, 0.00773, 0.00774, 0.00775, 0.00776", \
                  "0.0078, 0.00781, 0.00782, 0.00783, 0.00784, 0.00785, 0.00786", \
                  "0.0079, 0.00791, 0.00792, 0.00793, 0.00794, 0.00795, 0.00796", \
                  "0.008, 0.00801, 0.00802, 0.00803, 0.00804, 0.00805, 0.00806", \
                  "0.0081, 0.00811, 0.00812, 0.00813, 0.00814, 0.00815, 0.00816");
        }
      }
    }
  }
}
