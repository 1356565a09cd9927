/* kavel test case, corner typ_1p20V_25C: the merged-AND flop kv_tspc_dffand2_1. Every
   number in this file is made up (a pattern by table and position, so that each table entry
   differs from its neighbours and D1's from D2's); it is no characterisation. Written for
   tests/verilog.test and tests/datasheet.test. */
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
  cell (kv_tspc_dffand2_1) {
    area : 23.5872;
    cell_leakage_power : 208.35;
    leakage_power () {
      when : "!CLK&!D1&!D2&!Q&Q_N";
      value : 200.1;
    }
    leakage_power () {
      when : "!CLK&!D1&!D2&Q&!Q_N";
      value : 201.2;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&!Q&Q_N";
      value : 202.3;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&Q&!Q_N";
      value : 203.4;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&!Q&Q_N";
      value : 204.5;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&Q&!Q_N";
      value : 205.6;
    }
    leakage_power () {
      when : "!CLK&D1&D2&!Q&Q_N";
      value : 206.7;
    }
    leakage_power () {
      when : "!CLK&D1&D2&Q&!Q_N";
      value : 207.8;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&!Q&Q_N";
      value : 208.9;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&Q&!Q_N";
      value : 210;
    }
    leakage_power () {
      when : "CLK&!D1&D2&!Q&Q_N";
      value : 211.1;
    }
    leakage_power () {
      when : "CLK&!D1&D2&Q&!Q_N";
      value : 212.2;
    }
    leakage_power () {
      when : "CLK&D1&!D2&!Q&Q_N";
      value : 213.3;
    }
    leakage_power () {
      when : "CLK&D1&!D2&Q&!Q_N";
      value : 214.4;
    }
    leakage_power () {
      when : "CLK&D1&D2&!Q&Q_N";
      value : 215.5;
    }
    leakage_power () {
      when : "CLK&D1&D2&Q&!Q_N";
      value : 216.6;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D1&D2";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
      max_transition : 0.64;
      min_period : 0.2111;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.055, 0.066, 0.077");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.045, 0.057, 0.069");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0013, 0.0014, 0.0015, 0.0016, 0.0017, 0.0018, 0.0019");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0014;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0013;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.02, 0.021, 0.022", \
                  "0.03, 0.031, 0.032", \
                  "0.04, 0.041, 0.042");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.03, 0.031, 0.032", \
                  "0.04, 0.041, 0.042", \
                  "0.05, 0.051, 0.052");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("-0.01, -0.009, -0.008", \
                  "0, 0.001, 0.002", \
                  "0.01, 0.011, 0.012");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("-0.02, -0.019, -0.018", \
                  "-0.01, -0.009, -0.008", \
                  "0, 0.001, 0.002");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0005, 0.0006, 0.0007, 0.0008, 0.0009, 0.001, 0.0011");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0006, 0.0007, 0.0008, 0.0009, 0.001, 0.0011, 0.0012");
        }
      }
    }
    pin (D2) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0015;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.06, 0.061, 0.062", \
                  "0.07, 0.071, 0.072", \
                  "0.08, 0.081, 0.082");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.07, 0.071, 0.072", \
                  "0.08, 0.081, 0.082", \
                  "0.09, 0.091, 0.092");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.005, 0.006, 0.007", \
                  "0.015, 0.016, 0.017", \
                  "0.025, 0.026, 0.027");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("-0.005, -0.004, -0.003", \
                  "0.005, 0.006, 0.007", \
                  "0.015, 0.016, 0.017");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0007, 0.0008, 0.0009, 0.001, 0.0011, 0.0012, 0.0013");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0008, 0.0009, 0.001, 0.0011, 0.0012, 0.0013, 0.0014");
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
          values ("0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                  "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                  "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                  "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                  "0.24, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                  "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                  "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                  "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                  "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                  "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                  "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                  "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                  "0.24, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                  "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                  "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                  "0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                  "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                  "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                  "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                  "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                  "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                  "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.0031, 0.00311, 0.00312, 0.00313, 0.00314, 0.00315, 0.00316", \
                  "0.0032, 0.00321, 0.00322, 0.00323, 0.00324, 0.00325, 0.00326", \
                  "0.0033, 0.00331, 0.00332, 0.00333, 0.00334, 0.00335, 0.00336", \
                  "0.0034, 0.00341, 0.00342, 0.00343, 0.00344, 0.00345, 0.00346", \
                  "0.0035, 0.00351, 0.00352, 0.00353, 0.00354, 0.00355, 0.00356", \
                  "0.0036, 0.00361, 0.00362, 0.00363, 0.00364, 0.00365, 0.00366", \
                  "0.0037, 0.00371, 0.00372, 0.00373, 0.00374, 0.00375, 0.00376");
        }
        fall_power (energy_7x7) {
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
          values ("0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                  "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                  "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                  "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                  "0.44, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                  "0.45, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                  "0.46, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                  "0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                  "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                  "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                  "0.44, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                  "0.45, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                  "0.46, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466", \
                  "0.47, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476", \
                  "0.48, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                  "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                  "0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                  "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                  "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                  "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                  "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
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
        fall_power (energy_7x7) {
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
      }
    }
  }
}
