/* kavel test case, corner slow_1p08V_125C: the merged-AND flop kv_tspc_dffand2_1. Every
   number in this file is made up (a pattern by table and position, so that each table entry
   differs from its neighbours and D1's from D2's); it is no characterisation. Written for
   tests/verilog.test and tests/datasheet.test. */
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
  cell (kv_tspc_dffand2_1) {
    area : 23.5872;
    cell_leakage_power : 308.45;
    leakage_power () {
      when : "!CLK&!D1&!D2&!Q&Q_N";
      value : 300.2;
    }
    leakage_power () {
      when : "!CLK&!D1&!D2&Q&!Q_N";
      value : 301.3;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&!Q&Q_N";
      value : 302.4;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&Q&!Q_N";
      value : 303.5;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&!Q&Q_N";
      value : 304.6;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&Q&!Q_N";
      value : 305.7;
    }
    leakage_power () {
      when : "!CLK&D1&D2&!Q&Q_N";
      value : 306.8;
    }
    leakage_power () {
      when : "!CLK&D1&D2&Q&!Q_N";
      value : 307.9;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&!Q&Q_N";
      value : 309;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&Q&!Q_N";
      value : 310.1;
    }
    leakage_power () {
      when : "CLK&!D1&D2&!Q&Q_N";
      value : 311.2;
    }
    leakage_power () {
      when : "CLK&!D1&D2&Q&!Q_N";
      value : 312.3;
    }
    leakage_power () {
      when : "CLK&D1&!D2&!Q&Q_N";
      value : 313.4;
    }
    leakage_power () {
      when : "CLK&D1&!D2&Q&!Q_N";
      value : 314.5;
    }
    leakage_power () {
      when : "CLK&D1&D2&!Q&Q_N";
      value : 315.6;
    }
    leakage_power () {
      when : "CLK&D1&D2&Q&!Q_N";
      value : 316.7;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D1&D2";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
      max_transition : 0.64;
      min_period : 0.3222;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.075, 0.086, 0.097");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.065, 0.077, 0.089");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0014, 0.0015, 0.0016, 0.0017, 0.0018, 0.0019, 0.002");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0031, 0.0032, 0.0033, 0.0034, 0.0035, 0.0036, 0.0037");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0013;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0012;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.12, 0.121, 0.122", \
                  "0.13, 0.131, 0.132", \
                  "0.14, 0.141, 0.142");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.13, 0.131, 0.132", \
                  "0.14, 0.141, 0.142", \
                  "0.15, 0.151, 0.152");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.09, 0.091, 0.092", \
                  "0.1, 0.101, 0.102", \
                  "0.11, 0.111, 0.112");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.08, 0.081, 0.082", \
                  "0.09, 0.091, 0.092", \
                  "0.1, 0.101, 0.102");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0015, 0.0016, 0.0017, 0.0018, 0.0019, 0.002, 0.0021");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0016, 0.0017, 0.0018, 0.0019, 0.002, 0.0021, 0.0022");
        }
      }
    }
    pin (D2) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.16, 0.161, 0.162", \
                  "0.17, 0.171, 0.172", \
                  "0.18, 0.181, 0.182");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.17, 0.171, 0.172", \
                  "0.18, 0.181, 0.182", \
                  "0.19, 0.191, 0.192");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.105, 0.106, 0.107", \
                  "0.115, 0.116, 0.117", \
                  "0.125, 0.126, 0.127");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.095, 0.096, 0.097", \
                  "0.105, 0.106, 0.107", \
                  "0.115, 0.116, 0.117");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0017, 0.0018, 0.0019, 0.002, 0.0021, 0.0022, 0.0023");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0018, 0.0019, 0.002, 0.0021, 0.0022, 0.0023, 0.0024");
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
          values ("0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                  "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                  "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                  "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                  "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                  "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                  "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                  "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                  "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                  "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                  "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                  "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                  "0.37, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                  "0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                  "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                  "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                  "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                  "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                  "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0041, 0.00411, 0.00412, 0.00413, 0.00414, 0.00415, 0.00416", \
                  "0.0042, 0.00421, 0.00422, 0.00423, 0.00424, 0.00425, 0.00426", \
                  "0.0043, 0.00431, 0.00432, 0.00433, 0.00434, 0.00435, 0.00436", \
                  "0.0044, 0.00441, 0.00442, 0.00443, 0.00444, 0.00445, 0.00446", \
                  "0.0045, 0.00451, 0.00452, 0.00453, 0.00454, 0.00455, 0.00456", \
                  "0.0046, 0.00461, 0.00462, 0.00463, 0.00464, 0.00465, 0.00466", \
                  "0.0047, 0.00471, 0.00472, 0.00473, 0.00474, 0.00475, 0.00476");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0051, 0.00511, 0.00512, 0.00513, 0.00514, 0.00515, 0.00516", \
                  "0.0052, 0.00521, 0.00522, 0.00523, 0.00524, 0.00525, 0.00526", \
                  "0.0053, 0.00531, 0.00532, 0.00533, 0.00534, 0.00535, 0.00536", \
                  "0.0054, 0.00541, 0.00542, 0.00543, 0.00544, 0.00545, 0.00546", \
                  "0.0055, 0.00551, 0.00552, 0.00553, 0.00554, 0.00555, 0.00556", \
                  "0.0056, 0.00561, 0.00562, 0.00563, 0.00564, 0.00565, 0.00566", \
                  "0.0057, 0.00571, 0.00572, 0.00573, 0.00574, 0.00575, 0.00576");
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
          values ("0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                  "0.37, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                  "0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                  "0.39, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                  "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                  "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                  "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426");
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
          values ("0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                  "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                  "0.37, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                  "0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                  "0.39, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                  "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                  "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0061, 0.00611, 0.00612, 0.00613, 0.00614, 0.00615, 0.00616", \
                  "0.0062, 0.00621, 0.00622, 0.00623, 0.00624, 0.00625, 0.00626", \
                  "0.0063, 0.00631, 0.00632, 0.00633, 0.00634, 0.00635, 0.00636", \
                  "0.0064, 0.00641, 0.00642, 0.00643, 0.00644, 0.00645, 0.00646", \
                  "0.0065, 0.00651, 0.00652, 0.00653, 0.00654, 0.00655, 0.00656", \
                  "0.0066, 0.00661, 0.00662, 0.00663, 0.00664, 0.00665, 0.00666", \
                  "0.0067, 0.00671, 0.00672, 0.00673, 0.00674, 0.00675, 0.00676");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0071, 0.00711, 0.00712, 0.00713, 0.00714, 0.00715, 0.00716", \
                  "0.0072, 0.00721, 0.00722, 0.00723, 0.00724, 0.00725, 0.00726", \
                  "0.0073, 0.00731, 0.00732, 0.00733, 0.00734, 0.00735, 0.00736", \
                  "0.0074, 0.00741, 0.00742, 0.00743, 0.00744, 0.00745, 0.00746", \
                  "0.0075, 0.00751, 0.00752, 0.00753, 0.00754, 0.00755, 0.00756", \
                  "0.0076, 0.00761, 0.00762, 0.00763, 0.00764, 0.00765, 0.00766", \
                  "0.0077, 0.00771, 0.00772, 0.00773, 0.00774, 0.00775, 0.00776");
        }
      }
    }
  }
}
