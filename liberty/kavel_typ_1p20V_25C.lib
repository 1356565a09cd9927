/* kavel, corner typ_1p20V_25C: process tt, 1.2 V, 25 C.
   Written by `make lib` (tclsh tools/char.tcl) from ngspice runs on the netlists of
   `signoff extract`; do not edit. Inputs are driven by straight ramps.
   kv_tspc_dff_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): at or below the search's floor, 0.1 MHz.
   kv_tspc_dff_1: the DC operating point loses the states CLK=0 D=0 Q=1, CLK=0 D=1 Q=1, CLK=1 D=0 Q=1, CLK=1 D=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_dff_1: stops at a CLK slew between 1.0763 and 1.28 ns; max_transition is the tables' last slew.
   kv_tspc_dffand2_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): at or below the search's floor, 0.1 MHz.
   kv_tspc_dffand2_1: the DC operating point loses the states CLK=0 D1=0 D2=0 Q=1, CLK=0 D1=0 D2=1 Q=1, CLK=0 D1=1 D2=0 Q=1, CLK=0 D1=1 D2=1 Q=1, CLK=1 D1=0 D2=0 Q=1, CLK=1 D1=0 D2=1 Q=1, CLK=1 D1=1 D2=0 Q=1, CLK=1 D1=1 D2=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_dffand2_1: stops at a CLK slew between 1.28 and 1.5222 ns; max_transition is the tables' last slew.
   kv_tspc_div2_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): at or below the search's floor, 0.1 MHz.
   kv_tspc_div2_1: the DC operating point loses the states CLK=0 Q=1, CLK=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_div2_1: stops at a CLK slew between 0.9051 and 1.0763 ns; max_transition is the tables' last slew. */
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
    cell_leakage_power : 1.0434e+05;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 2.0779e+05;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 2.0779e+05;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 2.0777e+05;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 2.0777e+05;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 220.33;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 220.33;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 1580.2;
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
          values ("-0.0007234, -0.0008562, -0.0010068, -0.001039, -0.00093757, -0.00068872, 0.00029829");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0053642, 0.0052918, 0.0052433, 0.0052438, 0.0052198, 0.0052364, 0.005399");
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
          values ("0.00048736, 0.00042438, 0.00034003, 0.00031107, 0.00029605, 0.00036875, 0.0006294");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0026262, 0.0025978, 0.0025574, 0.0025316, 0.0025191, 0.0024929, 0.0025735");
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
            "0.0034678, 0.0034944, 0.0035453, 0.003615, 0.0036828, 0.0037378, 0.0037636", \
            "0.0034265, 0.0034511, 0.0035079, 0.0035625, 0.0036302, 0.0036907, 0.0037268", \
            "0.0033814, 0.0034078, 0.0034521, 0.0035101, 0.0035763, 0.0036363, 0.0036804", \
            "0.0033256, 0.0033496, 0.0033853, 0.0034436, 0.0035112, 0.0035767, 0.0036212", \
            "0.0032787, 0.0033044, 0.0033409, 0.0033907, 0.0034523, 0.003516, 0.0035695", \
            "0.0032777, 0.0032938, 0.0033216, 0.0033637, 0.0034186, 0.0034841, 0.0035316", \
            "0.0033271, 0.0033346, 0.00335, 0.0033764, 0.0034105, 0.0034619, 0.0035092" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0045899, 0.0046049, 0.004662, 0.0047273, 0.0047866, 0.0048301, 0.0048666", \
            "0.0044986, 0.0045191, 0.0045591, 0.0046177, 0.0046725, 0.0047283, 0.0047745", \
            "0.0044036, 0.0044238, 0.004473, 0.004531, 0.0045836, 0.0046405, 0.0046774", \
            "0.0043542, 0.0043716, 0.0044138, 0.0044653, 0.0045253, 0.0045749, 0.0046095", \
            "0.0043361, 0.0043549, 0.0044, 0.004458, 0.0045183, 0.0045758, 0.0046151", \
            "0.0044168, 0.0044379, 0.0044809, 0.0045376, 0.0045942, 0.0046492, 0.0047058", \
            "0.0047482, 0.0047641, 0.0047995, 0.0048545, 0.0049149, 0.0049809, 0.0050385" \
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
            "0.0045899, 0.0046049, 0.004662, 0.0047273, 0.0047866, 0.0048301, 0.0048666", \
            "0.0044986, 0.0045191, 0.0045591, 0.0046177, 0.0046725, 0.0047283, 0.0047745", \
            "0.0044036, 0.0044238, 0.004473, 0.004531, 0.0045836, 0.0046405, 0.0046774", \
            "0.0043542, 0.0043716, 0.0044138, 0.0044653, 0.0045253, 0.0045749, 0.0046095", \
            "0.0043361, 0.0043549, 0.0044, 0.004458, 0.0045183, 0.0045758, 0.0046151", \
            "0.0044168, 0.0044379, 0.0044809, 0.0045376, 0.0045942, 0.0046492, 0.0047058", \
            "0.0047482, 0.0047641, 0.0047995, 0.0048545, 0.0049149, 0.0049809, 0.0050385" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0034678, 0.0034944, 0.0035453, 0.003615, 0.0036828, 0.0037378, 0.0037636", \
            "0.0034265, 0.0034511, 0.0035079, 0.0035625, 0.0036302, 0.0036907, 0.0037268", \
            "0.0033814, 0.0034078, 0.0034521, 0.0035101, 0.0035763, 0.0036363, 0.0036804", \
            "0.0033256, 0.0033496, 0.0033853, 0.0034436, 0.0035112, 0.0035767, 0.0036212", \
            "0.0032787, 0.0033044, 0.0033409, 0.0033907, 0.0034523, 0.003516, 0.0035695", \
            "0.0032777, 0.0032938, 0.0033216, 0.0033637, 0.0034186, 0.0034841, 0.0035316", \
            "0.0033271, 0.0033346, 0.00335, 0.0033764, 0.0034105, 0.0034619, 0.0035092" \
          );
        }
      }
    }
  }
  cell (kv_tspc_dffand2_1) {
    area : 23.5872;
    cell_leakage_power : 1.0418e+05;
    leakage_power () {
      when : "!CLK&!D1&!D2&!Q&Q_N";
      value : 2.078e+05;
    }
    leakage_power () {
      when : "!CLK&!D1&!D2&Q&!Q_N";
      value : 2.078e+05;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&!Q&Q_N";
      value : 2.078e+05;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&Q&!Q_N";
      value : 2.0779e+05;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&!Q&Q_N";
      value : 2.078e+05;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&Q&!Q_N";
      value : 2.0779e+05;
    }
    leakage_power () {
      when : "!CLK&D1&D2&!Q&Q_N";
      value : 2.0781e+05;
    }
    leakage_power () {
      when : "!CLK&D1&D2&Q&!Q_N";
      value : 2.0781e+05;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&!Q&Q_N";
      value : 233.78;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&Q&!Q_N";
      value : 233.78;
    }
    leakage_power () {
      when : "CLK&!D1&D2&!Q&Q_N";
      value : 223.72;
    }
    leakage_power () {
      when : "CLK&!D1&D2&Q&!Q_N";
      value : 223.72;
    }
    leakage_power () {
      when : "CLK&D1&!D2&!Q&Q_N";
      value : 223.62;
    }
    leakage_power () {
      when : "CLK&D1&!D2&Q&!Q_N";
      value : 223.62;
    }
    leakage_power () {
      when : "CLK&D1&D2&!Q&Q_N";
      value : 1588.7;
    }
    leakage_power () {
      when : "CLK&D1&D2&Q&!Q_N";
      value : 1588.7;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D1&D2";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0050874;
      rise_capacitance : 0.0049964;
      fall_capacitance : 0.0051785;
      max_transition : 0.64;
      min_period : 0.2012;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.070052, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.060872, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("-0.00074554, -0.00088019, -0.0010218, -0.0010687, -0.00096426, -0.00070856, 0.00029765");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0054948, 0.0054176, 0.0053614, 0.0053621, 0.0053318, 0.0053474, 0.005504");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0027204;
      rise_capacitance : 0.0028501;
      fall_capacitance : 0.0025908;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.045002, 0.044123, 0.016502", \
            "0.069549, 0.068942, 0.028878", \
            "0.10637, 0.11031, 0.05363" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.067318, 0.084083, 0.1358", \
            "0.085677, 0.10701, 0.16839", \
            "0.14076, 0.15288, 0.20099" \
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
            "0.030599, 0.049685, 0.10321", \
            "0.021419, 0.049685, 0.086913", \
            "0.021419, 0.049685, 0.10321" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.040911, -0.055154, -0.082508", \
            "-0.059321, -0.079973, -0.094884", \
            "-0.083868, -0.099276, -0.12789" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.00085031, 0.00075919, 0.0006401, 0.00057681, 0.00057609, 0.00064796, 0.00095769");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0033007, 0.0032332, 0.0031886, 0.0031513, 0.0031356, 0.0030925, 0.0031467");
        }
      }
    }
    pin (D2) {
      direction : input;
      capacitance : 0.0023495;
      rise_capacitance : 0.0024322;
      fall_capacitance : 0.0022668;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.051101, 0.052396, 0.016502", \
            "0.069497, 0.068943, 0.028879", \
            "0.11242, 0.11858, 0.066008" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.076469, 0.095546, 0.15208", \
            "0.094822, 0.11848, 0.18467", \
            "0.15906, 0.1758, 0.23355" \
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
            "0.030588, 0.049684, 0.1032", \
            "0.012235, 0.038218, 0.086904", \
            "0.0030588, 0.026753, 0.070609" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.047013, -0.063427, -0.094887", \
            "-0.063365, -0.085489, -0.11964", \
            "-0.094025, -0.11307, -0.14852" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0016987, 0.0016524, 0.0015521, 0.0014906, 0.0014746, 0.001454, 0.0016235");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0034129, 0.0033957, 0.0033605, 0.0033364, 0.0033143, 0.0032678, 0.0033026");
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
            "0.059992, 0.061697, 0.065028, 0.071106, 0.082482, 0.10389, 0.14559", \
            "0.065458, 0.067193, 0.070564, 0.076781, 0.088097, 0.10956, 0.15122", \
            "0.074503, 0.076231, 0.079481, 0.085625, 0.096919, 0.11836, 0.1602", \
            "0.088247, 0.089992, 0.093333, 0.099493, 0.1107, 0.13222, 0.17395", \
            "0.10818, 0.11, 0.1135, 0.11986, 0.13124, 0.15281, 0.19455", \
            "0.13202, 0.13397, 0.13765, 0.14437, 0.15627, 0.17814, 0.21995", \
            "0.15227, 0.15458, 0.15887, 0.16649, 0.17955, 0.2022, 0.24402" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.029061, 0.030339, 0.033056, 0.039529, 0.053471, 0.08237, 0.14145", \
            "0.029564, 0.03082, 0.033546, 0.039842, 0.053855, 0.082557, 0.14168", \
            "0.029965, 0.031238, 0.033903, 0.040299, 0.054196, 0.082796, 0.14184", \
            "0.030436, 0.031798, 0.034499, 0.040667, 0.054409, 0.083038, 0.14192", \
            "0.033446, 0.034422, 0.036788, 0.042814, 0.05569, 0.083806, 0.14205", \
            "0.038475, 0.039127, 0.041297, 0.046743, 0.059125, 0.086055, 0.14323", \
            "0.051246, 0.051176, 0.052633, 0.056766, 0.067474, 0.091657, 0.14596" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.093229, 0.09477, 0.097793, 0.10332, 0.1136, 0.13309, 0.17097", \
            "0.097917, 0.099604, 0.10267, 0.10817, 0.11837, 0.13798, 0.17584", \
            "0.10702, 0.10864, 0.1116, 0.11702, 0.12714, 0.14667, 0.18463", \
            "0.1223, 0.12387, 0.1269, 0.13232, 0.14258, 0.16206, 0.19996", \
            "0.14443, 0.146, 0.14905, 0.15466, 0.16498, 0.1845, 0.22231", \
            "0.17383, 0.17544, 0.17848, 0.18398, 0.19426, 0.21381, 0.25175", \
            "0.21584, 0.21747, 0.22053, 0.2261, 0.23636, 0.25593, 0.29383" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.024244, 0.025451, 0.028065, 0.03355, 0.045306, 0.069785, 0.11969", \
            "0.024458, 0.025567, 0.028078, 0.033542, 0.045388, 0.069733, 0.1197", \
            "0.024512, 0.025622, 0.02818, 0.033631, 0.045416, 0.069822, 0.11974", \
            "0.024429, 0.025466, 0.028154, 0.033653, 0.045364, 0.069787, 0.11964", \
            "0.024713, 0.025776, 0.028391, 0.033864, 0.045671, 0.069917, 0.11971", \
            "0.025324, 0.02645, 0.02893, 0.034306, 0.045873, 0.07011, 0.11982", \
            "0.026356, 0.027324, 0.029633, 0.035056, 0.046364, 0.070333, 0.11996" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0034066, 0.0034332, 0.0034832, 0.0035472, 0.0036205, 0.0036782, 0.0037107", \
            "0.0033689, 0.0033956, 0.0034415, 0.0035032, 0.0035709, 0.003633, 0.003666", \
            "0.0033208, 0.0033493, 0.003392, 0.0034537, 0.0035199, 0.0035802, 0.0036247", \
            "0.0032684, 0.0032922, 0.0033282, 0.0033866, 0.003453, 0.0035192, 0.0035626", \
            "0.003222, 0.003248, 0.0032848, 0.0033357, 0.0033956, 0.0034585, 0.003515", \
            "0.0032217, 0.0032375, 0.0032655, 0.0033077, 0.0033625, 0.0034288, 0.0034736", \
            "0.0032712, 0.003279, 0.0032945, 0.0033208, 0.0033549, 0.0034063, 0.0034536" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0046052, 0.0046221, 0.0046699, 0.0047278, 0.0047864, 0.0048428, 0.0048809", \
            "0.0045139, 0.0045366, 0.0045849, 0.0046403, 0.0047007, 0.0047607, 0.0047953", \
            "0.0044324, 0.0044523, 0.004498, 0.0045559, 0.0046127, 0.004662, 0.0047025", \
            "0.004382, 0.0044041, 0.0044429, 0.0044961, 0.0045563, 0.0046062, 0.0046431", \
            "0.0043646, 0.0043881, 0.004428, 0.0044844, 0.0045457, 0.0046064, 0.0046472", \
            "0.0044449, 0.0044662, 0.0045064, 0.0045655, 0.0046178, 0.0046755, 0.0047344", \
            "0.0047736, 0.0047863, 0.004825, 0.0048782, 0.004936, 0.005006, 0.0050624" \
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
            "0.11331, 0.11717, 0.12462, 0.13897, 0.16653, 0.22053, 0.32737", \
            "0.11804, 0.12197, 0.12953, 0.1438, 0.1713, 0.22542, 0.33224", \
            "0.12714, 0.13101, 0.13847, 0.15267, 0.18009, 0.23411, 0.34104", \
            "0.14242, 0.14632, 0.15375, 0.16797, 0.19552, 0.2495, 0.35634", \
            "0.16464, 0.16854, 0.17596, 0.1903, 0.21793, 0.27194, 0.3787", \
            "0.19411, 0.19799, 0.20548, 0.21971, 0.24725, 0.30121, 0.40821", \
            "0.23632, 0.24021, 0.24768, 0.26196, 0.28941, 0.34342, 0.45024" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.014013, 0.015948, 0.019432, 0.02736, 0.043285, 0.07556, 0.1399", \
            "0.014257, 0.015972, 0.019594, 0.0273, 0.04326, 0.075576, 0.1399", \
            "0.014246, 0.015978, 0.019607, 0.027348, 0.043262, 0.075558, 0.13969", \
            "0.014029, 0.015731, 0.019567, 0.027284, 0.043267, 0.075541, 0.1399", \
            "0.014177, 0.015852, 0.019542, 0.027394, 0.043271, 0.075551, 0.13985", \
            "0.014229, 0.0161, 0.01969, 0.027378, 0.043101, 0.075443, 0.13984", \
            "0.014476, 0.016195, 0.019743, 0.02749, 0.043335, 0.075554, 0.13971" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.082078, 0.086188, 0.094256, 0.1096, 0.1394, 0.19746, 0.31239", \
            "0.087696, 0.091834, 0.099903, 0.11537, 0.14509, 0.2032, 0.31808", \
            "0.096856, 0.10097, 0.10895, 0.12431, 0.154, 0.2121, 0.3271", \
            "0.11068, 0.11482, 0.12288, 0.13824, 0.16782, 0.22592, 0.34087", \
            "0.13114, 0.1353, 0.14337, 0.15894, 0.18854, 0.24653, 0.36143", \
            "0.15608, 0.16039, 0.16871, 0.1844, 0.21424, 0.27229, 0.38701", \
            "0.17908, 0.1837, 0.19252, 0.20886, 0.23912, 0.29723, 0.4115" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.013908, 0.015726, 0.019071, 0.026353, 0.04113, 0.071201, 0.13074", \
            "0.013967, 0.015778, 0.019163, 0.026435, 0.041192, 0.071205, 0.13082", \
            "0.014137, 0.015822, 0.019163, 0.026472, 0.041247, 0.071204, 0.13084", \
            "0.014215, 0.015844, 0.019227, 0.026507, 0.041233, 0.071082, 0.13085", \
            "0.014105, 0.015966, 0.019418, 0.026563, 0.041276, 0.071221, 0.13084", \
            "0.015147, 0.01684, 0.020169, 0.027036, 0.041657, 0.071295, 0.13068", \
            "0.017015, 0.018546, 0.021549, 0.028169, 0.042246, 0.07175, 0.13087" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0046052, 0.0046221, 0.0046699, 0.0047278, 0.0047864, 0.0048428, 0.0048809", \
            "0.0045139, 0.0045366, 0.0045849, 0.0046403, 0.0047007, 0.0047607, 0.0047953", \
            "0.0044324, 0.0044523, 0.004498, 0.0045559, 0.0046127, 0.004662, 0.0047025", \
            "0.004382, 0.0044041, 0.0044429, 0.0044961, 0.0045563, 0.0046062, 0.0046431", \
            "0.0043646, 0.0043881, 0.004428, 0.0044844, 0.0045457, 0.0046064, 0.0046472", \
            "0.0044449, 0.0044662, 0.0045064, 0.0045655, 0.0046178, 0.0046755, 0.0047344", \
            "0.0047736, 0.0047863, 0.004825, 0.0048782, 0.004936, 0.005006, 0.0050624" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0034066, 0.0034332, 0.0034832, 0.0035472, 0.0036205, 0.0036782, 0.0037107", \
            "0.0033689, 0.0033956, 0.0034415, 0.0035032, 0.0035709, 0.003633, 0.003666", \
            "0.0033208, 0.0033493, 0.003392, 0.0034537, 0.0035199, 0.0035802, 0.0036247", \
            "0.0032684, 0.0032922, 0.0033282, 0.0033866, 0.003453, 0.0035192, 0.0035626", \
            "0.003222, 0.003248, 0.0032848, 0.0033357, 0.0033956, 0.0034585, 0.003515", \
            "0.0032217, 0.0032375, 0.0032655, 0.0033077, 0.0033625, 0.0034288, 0.0034736", \
            "0.0032712, 0.003279, 0.0032945, 0.0033208, 0.0033549, 0.0034063, 0.0034536" \
          );
        }
      }
    }
  }
  cell (kv_tspc_div2_1) {
    area : 19.9584;
    cell_leakage_power : 4.0448e+06;
    leakage_power () {
      when : "!CLK&!Q&Q_N";
      value : 1.3889e+05;
    }
    leakage_power () {
      when : "!CLK&Q&!Q_N";
      value : 1.3889e+05;
    }
    leakage_power () {
      when : "CLK&!Q&Q_N";
      value : 7.9508e+06;
    }
    leakage_power () {
      when : "CLK&Q&!Q_N";
      value : 7.9508e+06;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0053845;
      rise_capacitance : 0.0054994;
      fall_capacitance : 0.0052697;
      max_transition : 0.64;
      min_period : 0.1807;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.070515, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.051924, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0020633, 0.0018102, 0.0013713, 0.00055825, -0.0010887, -0.0043487, -0.010656");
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
            "0.085699, 0.087731, 0.091648, 0.098747, 0.11161, 0.13438, 0.17689", \
            "0.092228, 0.094534, 0.098575, 0.10561, 0.11873, 0.14173, 0.18435", \
            "0.1025, 0.10465, 0.10867, 0.11601, 0.12895, 0.15206, 0.1948", \
            "0.11691, 0.11911, 0.12326, 0.13081, 0.1441, 0.16724, 0.21001", \
            "0.1397, 0.14193, 0.1461, 0.15361, 0.16679, 0.19001, 0.23272", \
            "0.1687, 0.17111, 0.17563, 0.1837, 0.19764, 0.22157, 0.26483", \
            "0.19599, 0.19869, 0.20368, 0.21253, 0.22751, 0.25263, 0.29654" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.036755, 0.037671, 0.040393, 0.046447, 0.059334, 0.086766, 0.14407", \
            "0.037704, 0.038673, 0.041353, 0.047406, 0.060096, 0.087333, 0.14458", \
            "0.038839, 0.039889, 0.04238, 0.048431, 0.060934, 0.088056, 0.14497", \
            "0.039587, 0.040396, 0.042874, 0.049013, 0.061706, 0.088658, 0.14537", \
            "0.041318, 0.042003, 0.044324, 0.049947, 0.062365, 0.089038, 0.1454", \
            "0.046943, 0.047504, 0.049496, 0.054973, 0.066773, 0.092243, 0.14726", \
            "0.057353, 0.057368, 0.058684, 0.063182, 0.07412, 0.09828, 0.15094" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.094235, 0.095889, 0.099111, 0.10503, 0.1155, 0.13522, 0.17296", \
            "0.099152, 0.1009, 0.10416, 0.11006, 0.12061, 0.14015, 0.17791", \
            "0.10849, 0.11018, 0.11334, 0.1191, 0.1297, 0.14935, 0.18708", \
            "0.12385, 0.12553, 0.12872, 0.13443, 0.1449, 0.16449, 0.20228", \
            "0.14585, 0.14757, 0.15078, 0.15673, 0.16736, 0.18697, 0.22481", \
            "0.17541, 0.1771, 0.18032, 0.18619, 0.19682, 0.21642, 0.25417", \
            "0.2179, 0.21961, 0.22288, 0.22882, 0.23944, 0.25919, 0.29709" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.024808, 0.026116, 0.028735, 0.03415, 0.045493, 0.06945, 0.11883", \
            "0.024804, 0.026099, 0.028803, 0.034146, 0.045606, 0.069369, 0.11886", \
            "0.024824, 0.026237, 0.028752, 0.034019, 0.045472, 0.069419, 0.11886", \
            "0.024973, 0.02619, 0.028639, 0.034066, 0.045622, 0.069358, 0.1189", \
            "0.025293, 0.026475, 0.029094, 0.034426, 0.045847, 0.069555, 0.11895", \
            "0.025583, 0.026817, 0.029499, 0.034541, 0.045914, 0.069652, 0.11891", \
            "0.026467, 0.027605, 0.030125, 0.035438, 0.046555, 0.070067, 0.11915" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0035548, 0.0035497, 0.0035357, 0.0034969, 0.0033763, 0.0030667, 0.002333", \
            "0.0034566, 0.0034601, 0.0034433, 0.0033981, 0.0032848, 0.0029734, 0.0022424", \
            "0.0033168, 0.0033112, 0.0032969, 0.0032556, 0.0031305, 0.0028149, 0.0020855", \
            "0.003071, 0.0030638, 0.003052, 0.003006, 0.0028836, 0.0025655, 0.0018359", \
            "0.0026185, 0.0026112, 0.0025869, 0.0025327, 0.0023925, 0.002072, 0.0013464", \
            "0.0017958, 0.0017851, 0.0017569, 0.0016948, 0.0015424, 0.0012103, 0.00047922", \
            "0.00022308, 0.00020273, 0.00016174, 8.3242e-05, -8.5125e-05, -0.00043342, -0.0011815" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0050021, 0.0049949, 0.0049842, 0.0049474, 0.0047882, 0.0044538, 0.0037103", \
            "0.0048094, 0.0048163, 0.0048077, 0.0047631, 0.0046145, 0.0042786, 0.0035308", \
            "0.0046006, 0.0045959, 0.004589, 0.00454, 0.0044061, 0.0040616, 0.0033158", \
            "0.0043368, 0.0043329, 0.0043235, 0.0042699, 0.0041225, 0.0037802, 0.0030309", \
            "0.0039247, 0.0039176, 0.0039026, 0.0038642, 0.0037205, 0.0033845, 0.0026377", \
            "0.0032115, 0.0032077, 0.0031936, 0.0031554, 0.0029986, 0.0026689, 0.001941", \
            "0.0019405, 0.0019339, 0.0019173, 0.0018685, 0.0017276, 0.0014025, 0.00067161" \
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
            "0.11468, 0.11863, 0.12623, 0.14069, 0.16824, 0.22235, 0.32911", \
            "0.1196, 0.12364, 0.13128, 0.14576, 0.17335, 0.2273, 0.33407", \
            "0.12895, 0.13289, 0.14046, 0.15476, 0.18244, 0.23651, 0.34324", \
            "0.1443, 0.14826, 0.15583, 0.17011, 0.19766, 0.25169, 0.35846", \
            "0.16642, 0.17042, 0.17799, 0.19247, 0.22014, 0.27418, 0.381", \
            "0.19598, 0.19996, 0.20755, 0.22195, 0.24959, 0.30358, 0.41044", \
            "0.23866, 0.24265, 0.25026, 0.26472, 0.29238, 0.34649, 0.45332" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.014229, 0.016201, 0.019741, 0.027391, 0.043335, 0.075618, 0.13996", \
            "0.014214, 0.015941, 0.019694, 0.027423, 0.043236, 0.075557, 0.13978", \
            "0.014219, 0.016153, 0.019616, 0.027369, 0.043343, 0.075592, 0.13983", \
            "0.014321, 0.016212, 0.019795, 0.027357, 0.043167, 0.075617, 0.13977", \
            "0.014365, 0.016256, 0.019615, 0.027414, 0.043345, 0.075421, 0.1399", \
            "0.014379, 0.016031, 0.019945, 0.027417, 0.043266, 0.075425, 0.13999", \
            "0.014493, 0.01612, 0.019947, 0.027543, 0.043374, 0.075396, 0.13995" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.10973, 0.11417, 0.12279, 0.13901, 0.16996, 0.229, 0.34439", \
            "0.11649, 0.12123, 0.12998, 0.14614, 0.17732, 0.23648, 0.35194", \
            "0.12703, 0.13162, 0.14035, 0.15679, 0.18774, 0.24699, 0.3625", \
            "0.14159, 0.14625, 0.15511, 0.17177, 0.20299, 0.26224, 0.37777", \
            "0.16467, 0.16932, 0.17816, 0.19472, 0.22576, 0.28499, 0.40048", \
            "0.19489, 0.1997, 0.2089, 0.22598, 0.25757, 0.31708, 0.4327", \
            "0.22418, 0.2293, 0.23899, 0.25675, 0.28912, 0.34932, 0.46503" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.014973, 0.016914, 0.020283, 0.027382, 0.041829, 0.071704, 0.13103", \
            "0.015202, 0.017076, 0.020433, 0.027555, 0.042076, 0.071665, 0.13119", \
            "0.01554, 0.017221, 0.020601, 0.027726, 0.042133, 0.071766, 0.13109", \
            "0.015756, 0.017351, 0.020723, 0.027785, 0.042128, 0.07184, 0.13128", \
            "0.015571, 0.01755, 0.020811, 0.027864, 0.042115, 0.071838, 0.13124", \
            "0.016659, 0.018259, 0.02158, 0.028447, 0.042465, 0.071982, 0.13125", \
            "0.01796, 0.019606, 0.022746, 0.029295, 0.043373, 0.072495, 0.13137" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0050021, 0.0049949, 0.0049842, 0.0049474, 0.0047882, 0.0044538, 0.0037103", \
            "0.0048094, 0.0048163, 0.0048077, 0.0047631, 0.0046145, 0.0042786, 0.0035308", \
            "0.0046006, 0.0045959, 0.004589, 0.00454, 0.0044061, 0.0040616, 0.0033158", \
            "0.0043368, 0.0043329, 0.0043235, 0.0042699, 0.0041225, 0.0037802, 0.0030309", \
            "0.0039247, 0.0039176, 0.0039026, 0.0038642, 0.0037205, 0.0033845, 0.0026377", \
            "0.0032115, 0.0032077, 0.0031936, 0.0031554, 0.0029986, 0.0026689, 0.001941", \
            "0.0019405, 0.0019339, 0.0019173, 0.0018685, 0.0017276, 0.0014025, 0.00067161" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0035548, 0.0035497, 0.0035357, 0.0034969, 0.0033763, 0.0030667, 0.002333", \
            "0.0034566, 0.0034601, 0.0034433, 0.0033981, 0.0032848, 0.0029734, 0.0022424", \
            "0.0033168, 0.0033112, 0.0032969, 0.0032556, 0.0031305, 0.0028149, 0.0020855", \
            "0.003071, 0.0030638, 0.003052, 0.003006, 0.0028836, 0.0025655, 0.0018359", \
            "0.0026185, 0.0026112, 0.0025869, 0.0025327, 0.0023925, 0.002072, 0.0013464", \
            "0.0017958, 0.0017851, 0.0017569, 0.0016948, 0.0015424, 0.0012103, 0.00047922", \
            "0.00022308, 0.00020273, 0.00016174, 8.3242e-05, -8.5125e-05, -0.00043342, -0.0011815" \
          );
        }
      }
    }
  }
}
