/* kavel, corner slow_1p08V_125C. Made-up numbers for tests/datasheet.test, in the shape that
   `make lib` writes: no simulation made them and they stand for no cell. */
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
  cell (kv_tspc_dff_1) {
    area : 21.7728;
    cell_leakage_power : 160.2;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 162.4;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 158.7;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 180.3;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 161;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 150.1;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 159.9;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 165.5;
    }
    leakage_power () {
      when : "CLK&D&Q&!Q_N";
      value : 163.6;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0020;
      max_transition : 0.64;
      min_period : 0.2918;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.1511, 0.1512, 0.1513");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.1611, 0.1612, 0.1613");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027, 0.0028");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0017, 0.0018, 0.0019, 0.002, 0.0021, 0.0022, 0.0023");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      rise_capacitance : 0.0012;
      fall_capacitance : 0.0013;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.1111, 0.1112, 0.1113", \
                  "0.1121, 0.1122, 0.1123", \
                  "0.1131, 0.1132, 0.1133");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.1211, 0.1212, 0.1213", \
                  "0.1221, 0.1222, 0.1223", \
                  "0.1231, 0.1232, 0.1233");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.0689, 0.069, 0.0691", \
                  "0.0699, 0.07, 0.0701", \
                  "0.0709, 0.071, 0.0711");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.0589, 0.059, 0.0591", \
                  "0.0599, 0.06, 0.0601", \
                  "0.0609, 0.061, 0.0611");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0005, 0.0006, 0.0007, 0.0008, 0.0009, 0.001, 0.0011");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0004, 0.0005, 0.0006, 0.0007, 0.0008, 0.0009, 0.001");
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
          values ("0.211, 0.212, 0.213, 0.214, 0.215, 0.216, 0.217", \
                  "0.221, 0.222, 0.223, 0.224, 0.225, 0.226, 0.227", \
                  "0.231, 0.232, 0.233, 0.234, 0.235, 0.236, 0.237", \
                  "0.241, 0.242, 0.243, 0.244, 0.245, 0.246, 0.247", \
                  "0.251, 0.252, 0.253, 0.254, 0.255, 0.256, 0.257", \
                  "0.261, 0.262, 0.263, 0.264, 0.265, 0.266, 0.267", \
                  "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.411, 0.412, 0.413, 0.414, 0.415, 0.416, 0.417", \
                  "0.421, 0.422, 0.423, 0.424, 0.425, 0.426, 0.427", \
                  "0.431, 0.432, 0.433, 0.434, 0.435, 0.436, 0.437", \
                  "0.441, 0.442, 0.443, 0.444, 0.445, 0.446, 0.447", \
                  "0.451, 0.452, 0.453, 0.454, 0.455, 0.456, 0.457", \
                  "0.461, 0.462, 0.463, 0.464, 0.465, 0.466, 0.467", \
                  "0.471, 0.472, 0.473, 0.474, 0.475, 0.476, 0.477");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317", \
                  "0.321, 0.322, 0.323, 0.324, 0.325, 0.326, 0.327", \
                  "0.331, 0.332, 0.333, 0.334, 0.335, 0.336, 0.337", \
                  "0.341, 0.342, 0.343, 0.344, 0.345, 0.346, 0.347", \
                  "0.351, 0.352, 0.353, 0.354, 0.355, 0.356, 0.357", \
                  "0.361, 0.362, 0.363, 0.364, 0.365, 0.366, 0.367", \
                  "0.371, 0.372, 0.373, 0.374, 0.375, 0.376, 0.377");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.511, 0.512, 0.513, 0.514, 0.515, 0.516, 0.517", \
                  "0.521, 0.522, 0.523, 0.524, 0.525, 0.526, 0.527", \
                  "0.531, 0.532, 0.533, 0.534, 0.535, 0.536, 0.537", \
                  "0.541, 0.542, 0.543, 0.544, 0.545, 0.546, 0.547", \
                  "0.551, 0.552, 0.553, 0.554, 0.555, 0.556, 0.557", \
                  "0.561, 0.562, 0.563, 0.564, 0.565, 0.566, 0.567", \
                  "0.571, 0.572, 0.573, 0.574, 0.575, 0.576, 0.577");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00317, 0.00318, 0.00319, 0.0032, 0.00321, 0.00322, 0.00323", \
                  "0.00337, 0.00338, 0.00339, 0.0034, 0.00341, 0.00342, 0.00343", \
                  "0.00357, 0.00358, 0.00359, 0.0036, 0.00361, 0.00362, 0.00363", \
                  "0.00377, 0.00378, 0.00379, 0.0038, 0.00381, 0.00382, 0.00383", \
                  "0.00397, 0.00398, 0.00399, 0.004, 0.00401, 0.00402, 0.00403", \
                  "0.00417, 0.00418, 0.00419, 0.0042, 0.00421, 0.00422, 0.00423", \
                  "0.00437, 0.00438, 0.00439, 0.0044, 0.00441, 0.00442, 0.00443");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00237, 0.00238, 0.00239, 0.0024, 0.00241, 0.00242, 0.00243", \
                  "0.00257, 0.00258, 0.00259, 0.0026, 0.00261, 0.00262, 0.00263", \
                  "0.00277, 0.00278, 0.00279, 0.0028, 0.00281, 0.00282, 0.00283", \
                  "0.00297, 0.00298, 0.00299, 0.003, 0.00301, 0.00302, 0.00303", \
                  "0.00317, 0.00318, 0.00319, 0.0032, 0.00321, 0.00322, 0.00323", \
                  "0.00337, 0.00338, 0.00339, 0.0034, 0.00341, 0.00342, 0.00343", \
                  "0.00357, 0.00358, 0.00359, 0.0036, 0.00361, 0.00362, 0.00363");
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
          values ("0.261, 0.262, 0.263, 0.264, 0.265, 0.266, 0.267", \
                  "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277", \
                  "0.281, 0.282, 0.283, 0.284, 0.285, 0.286, 0.287", \
                  "0.291, 0.292, 0.293, 0.294, 0.295, 0.296, 0.297", \
                  "0.301, 0.302, 0.303, 0.304, 0.305, 0.306, 0.307", \
                  "0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317", \
                  "0.321, 0.322, 0.323, 0.324, 0.325, 0.326, 0.327");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.461, 0.462, 0.463, 0.464, 0.465, 0.466, 0.467", \
                  "0.471, 0.472, 0.473, 0.474, 0.475, 0.476, 0.477", \
                  "0.481, 0.482, 0.483, 0.484, 0.485, 0.486, 0.487", \
                  "0.491, 0.492, 0.493, 0.494, 0.495, 0.496, 0.497", \
                  "0.501, 0.502, 0.503, 0.504, 0.505, 0.506, 0.507", \
                  "0.511, 0.512, 0.513, 0.514, 0.515, 0.516, 0.517", \
                  "0.521, 0.522, 0.523, 0.524, 0.525, 0.526, 0.527");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.361, 0.362, 0.363, 0.364, 0.365, 0.366, 0.367", \
                  "0.371, 0.372, 0.373, 0.374, 0.375, 0.376, 0.377", \
                  "0.381, 0.382, 0.383, 0.384, 0.385, 0.386, 0.387", \
                  "0.391, 0.392, 0.393, 0.394, 0.395, 0.396, 0.397", \
                  "0.401, 0.402, 0.403, 0.404, 0.405, 0.406, 0.407", \
                  "0.411, 0.412, 0.413, 0.414, 0.415, 0.416, 0.417", \
                  "0.421, 0.422, 0.423, 0.424, 0.425, 0.426, 0.427");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.561, 0.562, 0.563, 0.564, 0.565, 0.566, 0.567", \
                  "0.571, 0.572, 0.573, 0.574, 0.575, 0.576, 0.577", \
                  "0.581, 0.582, 0.583, 0.584, 0.585, 0.586, 0.587", \
                  "0.591, 0.592, 0.593, 0.594, 0.595, 0.596, 0.597", \
                  "0.601, 0.602, 0.603, 0.604, 0.605, 0.606, 0.607", \
                  "0.611, 0.612, 0.613, 0.614, 0.615, 0.616, 0.617", \
                  "0.621, 0.622, 0.623, 0.624, 0.625, 0.626, 0.627");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00377, 0.00378, 0.00379, 0.0038, 0.00381, 0.00382, 0.00383", \
                  "0.00397, 0.00398, 0.00399, 0.004, 0.00401, 0.00402, 0.00403", \
                  "0.00417, 0.00418, 0.00419, 0.0042, 0.00421, 0.00422, 0.00423", \
                  "0.00437, 0.00438, 0.00439, 0.0044, 0.00441, 0.00442, 0.00443", \
                  "0.00457, 0.00458, 0.00459, 0.0046, 0.00461, 0.00462, 0.00463", \
                  "0.00477, 0.00478, 0.00479, 0.0048, 0.00481, 0.00482, 0.00483", \
                  "0.00497, 0.00498, 0.00499, 0.005, 0.00501, 0.00502, 0.00503");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00177, 0.00178, 0.00179, 0.0018, 0.00181, 0.00182, 0.00183", \
                  "0.00197, 0.00198, 0.00199, 0.002, 0.00201, 0.00202, 0.00203", \
                  "0.00217, 0.00218, 0.00219, 0.0022, 0.00221, 0.00222, 0.00223", \
                  "0.00237, 0.00238, 0.00239, 0.0024, 0.00241, 0.00242, 0.00243", \
                  "0.00257, 0.00258, 0.00259, 0.0026, 0.00261, 0.00262, 0.00263", \
                  "0.00277, 0.00278, 0.00279, 0.0028, 0.00281, 0.00282, 0.00283", \
                  "0.00297, 0.00298, 0.00299, 0.003, 0.00301, 0.00302, 0.00303");
        }
      }
    }
  }
}
