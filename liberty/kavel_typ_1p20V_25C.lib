/* kavel, corner typ_1p20V_25C: process tt, 1.2 V, 25 C.
   Written by `make lib` (tclsh tools/char.tcl) from ngspice runs on the netlists of
   `signoff extract`; do not edit. Inputs are driven by straight ramps.
   kv_tspc_dff_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): at or below the search's floor, 0.1 MHz.
   kv_tspc_dff_1: the DC operating point loses the states CLK=0 D=0 Q=1, CLK=0 D=1 Q=1, CLK=1 D=0 Q=1, CLK=1 D=1 Q=0;
     their leakage is the supply's mean 20 ns to 40 ns after the state is set.
   kv_tspc_dff_1: stops at a CLK slew between 1.0763 and 1.28 ns; max_transition is the tables' last slew. */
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
    cell_leakage_power : 52592;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 2.0779e+05;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 931.08;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 2.0777e+05;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 1061.7;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 220.33;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 1240.1;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 146.59;
    }
    leakage_power () {
      when : "CLK&D&Q&!Q_N";
      value : 1580.2;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0050465;
      rise_capacitance : 0.0049545;
      fall_capacitance : 0.0051385;
      max_transition : 0.64;
      min_period : 0.1917;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.060517, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.060517, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("-0.00066906, -0.00079927, -0.00094475, -0.00096656, -0.00084443, -0.00055418, 0.00051563");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0054186, 0.0053487, 0.0053054, 0.0053162, 0.005313, 0.0053709, 0.0056163");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0019301;
      rise_capacitance : 0.0020197;
      fall_capacitance : 0.0018406;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.032728, 0.03589, 0.0041272", \
            "0.057275, 0.052455, 0.016509", \
            "0.087958, 0.093867, 0.041272" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.057389, 0.083423, 0.13501", \
            "0.084573, 0.10618, 0.15121", \
            "0.12988, 0.1403, 0.18361" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.030205, 0.060672, 0.1026", \
            "0.021143, 0.049296, 0.1026", \
            "0.021143, 0.049296, 0.1026" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.034774, -0.046933, -0.070162", \
            "-0.053184, -0.063498, -0.082543", \
            "-0.073639, -0.085585, -0.10731" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.00054169, 0.0004813, 0.00040212, 0.00038351, 0.0003892, 0.0005033, 0.00084674");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0026805, 0.0026547, 0.0026195, 0.0026041, 0.0026122, 0.0026274, 0.0027909");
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
          values ( \
            "0.059947, 0.061674, 0.065007, 0.071226, 0.082524, 0.1039, 0.14544", \
            "0.065457, 0.067197, 0.070622, 0.076688, 0.088062, 0.1094, 0.15126", \
            "0.074535, 0.076267, 0.079515, 0.085655, 0.096957, 0.11841, 0.16027", \
            "0.088345, 0.090096, 0.093435, 0.099605, 0.11079, 0.13231, 0.17405", \
            "0.10831, 0.11011, 0.11362, 0.11997, 0.13139, 0.15293, 0.19466", \
            "0.13207, 0.13403, 0.13771, 0.14444, 0.15634, 0.17821, 0.22004", \
            "0.15225, 0.15456, 0.15885, 0.16647, 0.17953, 0.20219, 0.24401" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.028882, 0.03034, 0.033064, 0.039556, 0.053478, 0.082381, 0.14151", \
            "0.029512, 0.030628, 0.033579, 0.039809, 0.053772, 0.082597, 0.14169", \
            "0.030142, 0.031189, 0.033934, 0.040349, 0.054159, 0.082843, 0.14183", \
            "0.030534, 0.031877, 0.034564, 0.040778, 0.054453, 0.083073, 0.14192", \
            "0.033502, 0.034504, 0.036804, 0.042887, 0.055732, 0.083822, 0.14208", \
            "0.038526, 0.039301, 0.041339, 0.04678, 0.059176, 0.086143, 0.14327", \
            "0.051221, 0.051187, 0.052643, 0.05677, 0.067485, 0.091671, 0.14598" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.091725, 0.093332, 0.096377, 0.10181, 0.11207, 0.1316, 0.16947", \
            "0.096655, 0.098286, 0.10135, 0.10673, 0.11706, 0.13656, 0.17452", \
            "0.10595, 0.10758, 0.11053, 0.11587, 0.12614, 0.14565, 0.18357", \
            "0.12134, 0.12295, 0.12596, 0.13136, 0.14159, 0.16107, 0.19896", \
            "0.14349, 0.14507, 0.14809, 0.15371, 0.16401, 0.1835, 0.22132", \
            "0.17281, 0.17441, 0.17744, 0.18295, 0.19323, 0.21278, 0.25067", \
            "0.21468, 0.2163, 0.21935, 0.2249, 0.23523, 0.25475, 0.29267" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.024345, 0.025485, 0.027945, 0.033572, 0.045248, 0.069676, 0.11971", \
            "0.024415, 0.025341, 0.027865, 0.033554, 0.045292, 0.069713, 0.11973", \
            "0.02444, 0.025459, 0.027884, 0.033636, 0.045417, 0.069756, 0.11972", \
            "0.024493, 0.025573, 0.028114, 0.033602, 0.045376, 0.06973, 0.11966", \
            "0.0246, 0.025792, 0.028276, 0.033794, 0.045656, 0.069884, 0.11965", \
            "0.025092, 0.026266, 0.028703, 0.034289, 0.045878, 0.069973, 0.11983", \
            "0.026248, 0.027249, 0.029774, 0.03502, 0.046349, 0.070359, 0.11987" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0034817, 0.0035086, 0.0035602, 0.0036312, 0.0037015, 0.0037617, 0.0037979", \
            "0.003441, 0.003466, 0.0035234, 0.0035793, 0.0036496, 0.0037153, 0.0037617", \
            "0.0033972, 0.003424, 0.0034689, 0.0035282, 0.003597, 0.0036622, 0.0037166", \
            "0.0033441, 0.0033684, 0.0034047, 0.0034643, 0.0035345, 0.0036052, 0.00366", \
            "0.0033023, 0.0033284, 0.0033655, 0.0034166, 0.0034807, 0.0035496, 0.0036135", \
            "0.0033116, 0.003328, 0.0033566, 0.0033999, 0.0034574, 0.0035281, 0.0035859", \
            "0.0033817, 0.0033895, 0.0034056, 0.0034333, 0.00347, 0.0035266, 0.0035842" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0046038, 0.0046191, 0.0046768, 0.0047435, 0.0048054, 0.004854, 0.0049009", \
            "0.0045131, 0.004534, 0.0045746, 0.0046345, 0.0046919, 0.0047529, 0.0048094", \
            "0.0044195, 0.00444, 0.0044898, 0.0045491, 0.0046043, 0.0046664, 0.0047136", \
            "0.0043726, 0.0043904, 0.0044332, 0.004486, 0.0045486, 0.0046034, 0.0046483", \
            "0.0043597, 0.0043788, 0.0044245, 0.0044838, 0.0045468, 0.0046095, 0.0046591", \
            "0.0044508, 0.0044721, 0.0045158, 0.0045739, 0.004633, 0.0046931, 0.0047602", \
            "0.0048029, 0.0048191, 0.0048551, 0.0049115, 0.0049744, 0.0050456, 0.0051135" \
          );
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
          values ( \
            "0.11182, 0.11568, 0.1232, 0.13747, 0.16499, 0.21904, 0.32588", \
            "0.11678, 0.12064, 0.12818, 0.14238, 0.16999, 0.224, 0.33094", \
            "0.12606, 0.12995, 0.13737, 0.15155, 0.17905, 0.23309, 0.33997", \
            "0.14147, 0.14534, 0.15279, 0.16699, 0.19454, 0.24851, 0.35535", \
            "0.16372, 0.16756, 0.17502, 0.18937, 0.21697, 0.27094, 0.37771", \
            "0.19308, 0.19695, 0.20446, 0.21868, 0.24624, 0.30019, 0.40712", \
            "0.23517, 0.23904, 0.24649, 0.26077, 0.28829, 0.34224, 0.44906" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.014207, 0.015945, 0.019669, 0.027394, 0.043271, 0.075514, 0.13988", \
            "0.014254, 0.01586, 0.01956, 0.027349, 0.043258, 0.075522, 0.13981", \
            "0.014144, 0.015912, 0.019564, 0.027411, 0.043195, 0.075535, 0.13975", \
            "0.014158, 0.01563, 0.019513, 0.027311, 0.043235, 0.075516, 0.13991", \
            "0.014093, 0.015825, 0.019561, 0.027366, 0.043135, 0.07537, 0.13989", \
            "0.014111, 0.015987, 0.019755, 0.027388, 0.043175, 0.075513, 0.13978", \
            "0.014422, 0.016193, 0.019583, 0.027501, 0.04325, 0.075569, 0.13988" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.082052, 0.086185, 0.094228, 0.10975, 0.13944, 0.19747, 0.31223", \
            "0.087697, 0.091816, 0.099952, 0.11528, 0.14507, 0.20307, 0.31811", \
            "0.096839, 0.10102, 0.10899, 0.12436, 0.15405, 0.21214, 0.32719", \
            "0.1108, 0.11494, 0.12299, 0.13837, 0.16792, 0.22603, 0.34099", \
            "0.13126, 0.13543, 0.14352, 0.15908, 0.1887, 0.2467, 0.36156", \
            "0.15615, 0.16046, 0.16879, 0.18449, 0.21433, 0.27235, 0.38713", \
            "0.17906, 0.18369, 0.1925, 0.20885, 0.23911, 0.29722, 0.41149" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.013987, 0.015726, 0.019087, 0.026221, 0.041134, 0.071203, 0.1308", \
            "0.013958, 0.015694, 0.019248, 0.02643, 0.041206, 0.071131, 0.13082", \
            "0.013961, 0.015778, 0.01917, 0.026401, 0.041222, 0.07116, 0.13081", \
            "0.014216, 0.015867, 0.019238, 0.026473, 0.041239, 0.071087, 0.13083", \
            "0.014232, 0.015987, 0.019416, 0.026531, 0.041285, 0.071272, 0.13083", \
            "0.015142, 0.016795, 0.020178, 0.027058, 0.041663, 0.071347, 0.13068", \
            "0.017016, 0.018549, 0.021549, 0.02817, 0.042251, 0.071753, 0.13088" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0046038, 0.0046191, 0.0046768, 0.0047435, 0.0048054, 0.004854, 0.0049009", \
            "0.0045131, 0.004534, 0.0045746, 0.0046345, 0.0046919, 0.0047529, 0.0048094", \
            "0.0044195, 0.00444, 0.0044898, 0.0045491, 0.0046043, 0.0046664, 0.0047136", \
            "0.0043726, 0.0043904, 0.0044332, 0.004486, 0.0045486, 0.0046034, 0.0046483", \
            "0.0043597, 0.0043788, 0.0044245, 0.0044838, 0.0045468, 0.0046095, 0.0046591", \
            "0.0044508, 0.0044721, 0.0045158, 0.0045739, 0.004633, 0.0046931, 0.0047602", \
            "0.0048029, 0.0048191, 0.0048551, 0.0049115, 0.0049744, 0.0050456, 0.0051135" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0034817, 0.0035086, 0.0035602, 0.0036312, 0.0037015, 0.0037617, 0.0037979", \
            "0.003441, 0.003466, 0.0035234, 0.0035793, 0.0036496, 0.0037153, 0.0037617", \
            "0.0033972, 0.003424, 0.0034689, 0.0035282, 0.003597, 0.0036622, 0.0037166", \
            "0.0033441, 0.0033684, 0.0034047, 0.0034643, 0.0035345, 0.0036052, 0.00366", \
            "0.0033023, 0.0033284, 0.0033655, 0.0034166, 0.0034807, 0.0035496, 0.0036135", \
            "0.0033116, 0.003328, 0.0033566, 0.0033999, 0.0034574, 0.0035281, 0.0035859", \
            "0.0033817, 0.0033895, 0.0034056, 0.0034333, 0.00347, 0.0035266, 0.0035842" \
          );
        }
      }
    }
  }
}
