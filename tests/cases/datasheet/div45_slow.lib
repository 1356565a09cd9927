/* kavel test case, corner slow_1p08V_125C: the divide-by-4/5 kv_div45_1. Made-up numbers for
   tests/datasheet.test, in the shape that `make lib` writes: no simulation made them and
   they stand for no cell. The statetable is the one its X lines give. CLK's rise_power is
   zero, as the characteriser writes it. */
library (kavel_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.64");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.64");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.64");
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
  cell (kv_div45_1) {
    area : 68.9472;
    cell_leakage_power : 1750.5;
    leakage_power () {
      when : "!CLK&!MC&!IQ1&!IQ2&!IQ3";
      value : 2100.1;
    }
    leakage_power () {
      when : "CLK&MC&!IQ1&IQ2&!IQ3";
      value : 1300.3;
    }
    leakage_power () {
      when : "!CLK&MC&IQ1&!IQ2&IQ3";
      value : 1900.2;
    }
    leakage_power () {
      when : "CLK&!MC&IQ1&IQ2&!IQ3";
      value : 1700.4;
    }
    statetable ("CLK MC", "IQ1 IQ2 IQ3") {
      table : "R L : L L L : L H L,\
               R L : L L H : L L L,\
               R L : L H L : H H L,\
               R L : L H H : H L L,\
               R L : H L L : L L L,\
               R L : H L H : L L L,\
               R L : H H L : H L L,\
               R L : H H H : H L L,\
               R H : L L L : L H L,\
               R H : L L H : L L L,\
               R H : L H L : H H L,\
               R H : L H H : H L L,\
               R H : H L L : L L H,\
               R H : H L H : L L H,\
               R H : H H L : H L H,\
               R H : H H H : H L H,\
               ~R - : - - - : N N N";
    }
    pin (IQ1) {
      direction : internal;
      internal_node : "IQ1";
    }
    pin (IQ2) {
      direction : internal;
      internal_node : "IQ2";
    }
    pin (IQ3) {
      direction : internal;
      internal_node : "IQ3";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0177;
      rise_capacitance : 0.0176;
      fall_capacitance : 0.0178;
      max_transition : 0.64;
      min_period : 0.3112;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.1161, 0.1561, 0.5331");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.0592, 0.1332, 0.5332");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          index_1 ("0.01, 0.02, 0.64");
          values ("0, 0, 0");
        }
        fall_power (energy_3) {
          index_1 ("0.01, 0.02, 0.64");
          values ("0.0025, 0.003, 0.0041");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.0026;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0025;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.0871, 0.0812, 0.0573", \
            "0.0704, 0.0672, 0.0274", \
            "0.1101, 0.1137, 0.0678" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.1136, 0.1282, 0.1996", \
            "0.0968, 0.1137, 0.1899", \
            "0.1628, 0.1757, 0.2306" \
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
            "0.0508, 0.0716, 0.1285", \
            "0.0176, 0.0361, 0.0881", \
            "0.0044, 0.0362, 0.0882" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0584, -0.0668, -0.1049", \
            "-0.0616, -0.0878, -0.1153", \
            "-0.1012, -0.1189, -0.1356" \
          );
        }
      }
      internal_power () {
        rise_power (energy_3) {
          index_1 ("0.01, 0.02, 0.64");
          values ("0.0011, 0.0012, 0.0016");
        }
        fall_power (energy_3) {
          index_1 ("0.01, 0.02, 0.64");
          values ("0.0013, 0.0014, 0.0018");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "!IQ1";
      max_capacitance : 0.016;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.141, 0.147, 0.171", \
            "0.246, 0.251, 0.276", \
            "0.262, 0.268, 0.292" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0271, 0.0371, 0.0811", \
            "0.0272, 0.0374, 0.0812", \
            "0.0273, 0.0375, 0.0813" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.111, 0.119, 0.151", \
            "0.196, 0.205, 0.236", \
            "0.221, 0.229, 0.261" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0281, 0.0372, 0.0735", \
            "0.0282, 0.0373, 0.0736", \
            "0.0283, 0.0376, 0.0737" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0031, 0.0035, 0.0051", \
            "0.0042, 0.005, 0.0062", \
            "0.0033, 0.0041, 0.0053" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.02, 0.64");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0051, 0.0055, 0.0071", \
            "0.0062, 0.007, 0.0082", \
            "0.0053, 0.0061, 0.0073" \
          );
        }
      }
    }
  }
}
