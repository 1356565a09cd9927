/* kavel, corner typ_1p20V_25C. Made-up numbers for tests/datasheet.test, in the shape that
   `make lib` writes: no simulation made them and they stand for no cell. */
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
  cell (kv_tspc_dff_1) {
    area : 21.7728;
    cell_leakage_power : 150.2;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 152.4;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 148.7;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 170.3;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 151;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 140.1;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 149.9;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 155.5;
    }
    leakage_power () {
      when : "CLK&D&Q&!Q_N";
      value : 153.6;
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
      min_period : 0.1918;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.0511, 0.0512, 0.0513");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.0611, 0.0612, 0.0613");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0012, 0.0013, 0.0014, 0.0015, 0.0016, 0.0017, 0.0018");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0007, 0.0008, 0.0009, 0.001, 0.0011, 0.0012, 0.0013");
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
          values ("0.0111, 0.0112, 0.0113", \
                  "0.0121, 0.0122, 0.0123", \
                  "0.0131, 0.0132, 0.0133");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("0.0211, 0.0212, 0.0213", \
                  "0.0221, 0.0222, 0.0223", \
                  "0.0231, 0.0232, 0.0233");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("-0.0311, -0.031, -0.0309", \
                  "-0.0301, -0.03, -0.0299", \
                  "-0.0291, -0.029, -0.0289");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ("-0.0411, -0.041, -0.0409", \
                  "-0.0401, -0.04, -0.0399", \
                  "-0.0391, -0.039, -0.0389");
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
          values ("0.111, 0.112, 0.113, 0.114, 0.115, 0.116, 0.117", \
                  "0.121, 0.122, 0.123, 0.124, 0.125, 0.126, 0.127", \
                  "0.131, 0.132, 0.133, 0.134, 0.135, 0.136, 0.137", \
                  "0.141, 0.142, 0.143, 0.144, 0.145, 0.146, 0.147", \
                  "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
                  "0.161, 0.162, 0.163, 0.164, 0.165, 0.166, 0.167", \
                  "0.171, 0.172, 0.173, 0.174, 0.175, 0.176, 0.177");
        }
        rise_transition (delay_7x7) {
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
        cell_fall (delay_7x7) {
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
        fall_transition (delay_7x7) {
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
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00217, 0.00218, 0.00219, 0.0022, 0.00221, 0.00222, 0.00223", \
                  "0.00237, 0.00238, 0.00239, 0.0024, 0.00241, 0.00242, 0.00243", \
                  "0.00257, 0.00258, 0.00259, 0.0026, 0.00261, 0.00262, 0.00263", \
                  "0.00277, 0.00278, 0.00279, 0.0028, 0.00281, 0.00282, 0.00283", \
                  "0.00297, 0.00298, 0.00299, 0.003, 0.00301, 0.00302, 0.00303", \
                  "0.00317, 0.00318, 0.00319, 0.0032, 0.00321, 0.00322, 0.00323", \
                  "0.00337, 0.00338, 0.00339, 0.0034, 0.00341, 0.00342, 0.00343");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00137, 0.00138, 0.00139, 0.0014, 0.00141, 0.00142, 0.00143", \
                  "0.00157, 0.00158, 0.00159, 0.0016, 0.00161, 0.00162, 0.00163", \
                  "0.00177, 0.00178, 0.00179, 0.0018, 0.00181, 0.00182, 0.00183", \
                  "0.00197, 0.00198, 0.00199, 0.002, 0.00201, 0.00202, 0.00203", \
                  "0.00217, 0.00218, 0.00219, 0.0022, 0.00221, 0.00222, 0.00223", \
                  "0.00237, 0.00238, 0.00239, 0.0024, 0.00241, 0.00242, 0.00243", \
                  "0.00257, 0.00258, 0.00259, 0.0026, 0.00261, 0.00262, 0.00263");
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
          values ("0.161, 0.162, 0.163, 0.164, 0.165, 0.166, 0.167", \
                  "0.171, 0.172, 0.173, 0.174, 0.175, 0.176, 0.177", \
                  "0.181, 0.182, 0.183, 0.184, 0.185, 0.186, 0.187", \
                  "0.191, 0.192, 0.193, 0.194, 0.195, 0.196, 0.197", \
                  "0.201, 0.202, 0.203, 0.204, 0.205, 0.206, 0.207", \
                  "0.211, 0.212, 0.213, 0.214, 0.215, 0.216, 0.217", \
                  "0.221, 0.222, 0.223, 0.224, 0.225, 0.226, 0.227");
        }
        rise_transition (delay_7x7) {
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
        cell_fall (delay_7x7) {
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
        fall_transition (delay_7x7) {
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
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00277, 0.00278, 0.00279, 0.0028, 0.00281, 0.00282, 0.00283", \
                  "0.00297, 0.00298, 0.00299, 0.003, 0.00301, 0.00302, 0.00303", \
                  "0.00317, 0.00318, 0.00319, 0.0032, 0.00321, 0.00322, 0.00323", \
                  "0.00337, 0.00338, 0.00339, 0.0034, 0.00341, 0.00342, 0.00343", \
                  "0.00357, 0.00358, 0.00359, 0.0036, 0.00361, 0.00362, 0.00363", \
                  "0.00377, 0.00378, 0.00379, 0.0038, 0.00381, 0.00382, 0.00383", \
                  "0.00397, 0.00398, 0.00399, 0.004, 0.00401, 0.00402, 0.00403");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00077, 0.00078, 0.00079, 0.0008, 0.00081, 0.00082, 0.00083", \
                  "0.00097, 0.00098, 0.00099, 0.001, 0.00101, 0.00102, 0.00103", \
                  "0.00117, 0.00118, 0.00119, 0.0012, 0.00121, 0.00122, 0.00123", \
                  "0.00137, 0.00138, 0.00139, 0.0014, 0.00141, 0.00142, 0.00143", \
                  "0.00157, 0.00158, 0.00159, 0.0016, 0.00161, 0.00162, 0.00163", \
                  "0.00177, 0.00178, 0.00179, 0.0018, 0.00181, 0.00182, 0.00183", \
                  "0.00197, 0.00198, 0.00199, 0.002, 0.00201, 0.00202, 0.00203");
        }
      }
    }
  }
}
