/* kavel, corner slow_1p08V_125C: process ss, 1.08 V, 125 C.
   Written by `make lib` (tclsh tools/char.tcl) from ngspice runs on the netlists of
   `signoff extract`; do not edit. Inputs are driven by straight ramps.
   kv_tspc_dff_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): 0.221 MHz.
   kv_tspc_dff_1: the DC operating point loses the states CLK=0 D=0 Q=1, CLK=0 D=1 Q=1, CLK=1 D=0 Q=1, CLK=1 D=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_dff_1: stops at a CLK slew between 2.1527 and 2.56 ns; max_transition is the tables' last slew.
   kv_tspc_dffand2_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): 0.192 MHz.
   kv_tspc_dffand2_1: the DC operating point loses the states CLK=0 D1=0 D2=0 Q=1, CLK=0 D1=0 D2=1 Q=1, CLK=0 D1=1 D2=0 Q=1, CLK=0 D1=1 D2=1 Q=1, CLK=1 D1=0 D2=0 Q=1, CLK=1 D1=0 D2=1 Q=1, CLK=1 D1=1 D2=0 Q=1, CLK=1 D1=1 D2=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_dffand2_1: stops at a CLK slew between 2.1527 and 2.56 ns; max_transition is the tables' last slew.
   kv_tspc_div2_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): at or below the search's floor, 0.1 MHz.
   kv_tspc_div2_1: the DC operating point loses the states CLK=0 Q=1, CLK=1 Q=0;
     their leakage is that of the state the cell settles into with the same inputs.
   kv_tspc_div2_1: stops at a CLK slew between 1.8102 and 2.1527 ns; max_transition is the tables' last slew. */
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
    cell_leakage_power : 2159.1;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 2852.3;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 2850.2;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 3155.3;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 3153.5;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 1217.3;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 1217.3;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 1413.2;
    }
    leakage_power () {
      when : "CLK&D&Q&!Q_N";
      value : 1413.2;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0048362;
      rise_capacitance : 0.0047483;
      fall_capacitance : 0.0049241;
      max_transition : 0.64;
      min_period : 0.2981;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.10384, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.089742, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("-0.00035149, -0.00046327, -0.00056843, -0.00064031, -0.00062537, -0.00051285, -0.00022837");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0043974, 0.0043466, 0.0043079, 0.0042975, 0.0043112, 0.0043118, 0.0043966");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018484;
      rise_capacitance : 0.0019419;
      fall_capacitance : 0.001755;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.050003, 0.052412, 0.024772", \
            "0.07813, 0.076602, 0.06193", \
            "0.12501, 0.13708, 0.080509" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.089314, 0.10705, 0.17663", \
            "0.11752, 0.14086, 0.20071", \
            "0.18803, 0.20847, 0.27297" \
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
            "0.047007, 0.073248, 0.15254", \
            "0.032905, 0.073248, 0.15254", \
            "0.018803, 0.056344, 0.12846" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.053128, -0.068538, -0.12386", \
            "-0.071879, -0.092728, -0.14244", \
            "-0.11251, -0.12498, -0.1796" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.00061792, 0.00057093, 0.0005126, 0.0004807, 0.0004836, 0.000505, 0.00064587");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0021768, 0.0021526, 0.0021392, 0.0021339, 0.002131, 0.0021381, 0.0021854");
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
            "0.093212, 0.095942, 0.10112, 0.11067, 0.12842, 0.16186, 0.22719", \
            "0.10001, 0.10269, 0.10782, 0.11735, 0.13526, 0.16866, 0.23402", \
            "0.11143, 0.11414, 0.11918, 0.1286, 0.14635, 0.18003, 0.24529", \
            "0.12901, 0.13178, 0.13705, 0.14685, 0.16479, 0.19846, 0.26393", \
            "0.15731, 0.1601, 0.16535, 0.17511, 0.1931, 0.22683, 0.2923", \
            "0.19818, 0.20112, 0.20667, 0.21687, 0.2354, 0.26942, 0.33481", \
            "0.248, 0.25126, 0.25732, 0.26827, 0.28766, 0.32232, 0.38799" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.043117, 0.045439, 0.050171, 0.060748, 0.082451, 0.12709, 0.2186", \
            "0.043947, 0.046002, 0.05082, 0.061283, 0.082892, 0.12742, 0.21882", \
            "0.044901, 0.046894, 0.051772, 0.06192, 0.083382, 0.12787, 0.21917", \
            "0.045695, 0.047698, 0.052414, 0.062655, 0.084133, 0.1284, 0.21951", \
            "0.046813, 0.04882, 0.053504, 0.063475, 0.084634, 0.1287, 0.21967", \
            "0.0527, 0.054346, 0.058475, 0.067904, 0.088051, 0.13049, 0.22025", \
            "0.063284, 0.06448, 0.067933, 0.076137, 0.095093, 0.13553, 0.22306" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.14504, 0.14764, 0.15249, 0.16181, 0.17895, 0.21142, 0.27471", \
            "0.15042, 0.15301, 0.15791, 0.16733, 0.18444, 0.21691, 0.2802", \
            "0.16145, 0.16398, 0.16879, 0.17779, 0.19472, 0.22721, 0.29048", \
            "0.1803, 0.18289, 0.18781, 0.19705, 0.21414, 0.24663, 0.30982", \
            "0.21176, 0.21431, 0.21923, 0.22843, 0.24548, 0.27788, 0.34112", \
            "0.25691, 0.25949, 0.26441, 0.27362, 0.29079, 0.32327, 0.38646", \
            "0.31825, 0.32084, 0.32578, 0.33505, 0.35223, 0.38465, 0.44782" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.037717, 0.039748, 0.044448, 0.054006, 0.073886, 0.1146, 0.19757", \
            "0.037774, 0.039896, 0.044405, 0.054094, 0.073926, 0.11461, 0.19759", \
            "0.037738, 0.039831, 0.044471, 0.054163, 0.073932, 0.11462, 0.19761", \
            "0.037853, 0.039992, 0.044482, 0.054189, 0.074031, 0.11463, 0.19757", \
            "0.037944, 0.040136, 0.044649, 0.054279, 0.074096, 0.11467, 0.19763", \
            "0.03862, 0.04055, 0.045107, 0.054737, 0.074383, 0.11479, 0.19771", \
            "0.039551, 0.041557, 0.045972, 0.055407, 0.074879, 0.11512, 0.19778" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028538, 0.0028794, 0.0029144, 0.0029652, 0.0030138, 0.003065, 0.0030989", \
            "0.0028287, 0.0028519, 0.0028865, 0.0029289, 0.0029972, 0.0030373, 0.0030736", \
            "0.0027957, 0.0028121, 0.0028476, 0.0028897, 0.0029529, 0.0030085, 0.0030474", \
            "0.00276, 0.0027797, 0.0028135, 0.0028604, 0.0029195, 0.0029775, 0.0030207", \
            "0.002719, 0.0027363, 0.002765, 0.0028067, 0.0028596, 0.0029165, 0.0029665", \
            "0.0026987, 0.0027123, 0.0027343, 0.0027762, 0.0028255, 0.0028853, 0.0029404", \
            "0.0027017, 0.0027135, 0.0027341, 0.0027668, 0.0028138, 0.002868, 0.0029251" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.003808, 0.0038376, 0.0038626, 0.0039146, 0.003979, 0.0040158, 0.0040519", \
            "0.003746, 0.0037563, 0.0037919, 0.0038403, 0.0039038, 0.0039451, 0.0039866", \
            "0.0036711, 0.0036912, 0.0037174, 0.0037676, 0.0038139, 0.0038613, 0.0039051", \
            "0.0036116, 0.0036316, 0.0036644, 0.0037098, 0.0037585, 0.0038067, 0.0038403", \
            "0.0035772, 0.0035968, 0.0036287, 0.0036728, 0.0037214, 0.0037682, 0.0038025", \
            "0.0035807, 0.0036029, 0.0036367, 0.0036805, 0.0037314, 0.0037827, 0.0038226", \
            "0.0036649, 0.0036832, 0.0037137, 0.0037577, 0.0038166, 0.0038636, 0.0039118" \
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
            "0.17825, 0.18456, 0.19664, 0.22021, 0.26565, 0.35434, 0.53014", \
            "0.18364, 0.18994, 0.20208, 0.22574, 0.27109, 0.35985, 0.53561", \
            "0.19471, 0.20091, 0.21299, 0.23621, 0.28141, 0.37011, 0.5459", \
            "0.21359, 0.21984, 0.23202, 0.25549, 0.30085, 0.38954, 0.56523", \
            "0.24504, 0.2513, 0.26345, 0.28688, 0.33217, 0.42082, 0.59654", \
            "0.29036, 0.29667, 0.30887, 0.33229, 0.37759, 0.46618, 0.64187", \
            "0.35188, 0.35813, 0.37029, 0.3937, 0.43906, 0.5276, 0.70324" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.021304, 0.024448, 0.030682, 0.042681, 0.067705, 0.1172, 0.217", \
            "0.021251, 0.024502, 0.030455, 0.042829, 0.067781, 0.11725, 0.21699", \
            "0.021618, 0.024465, 0.030574, 0.042824, 0.067684, 0.11716, 0.21695", \
            "0.021625, 0.024509, 0.030466, 0.042988, 0.067662, 0.11716, 0.21702", \
            "0.021618, 0.024515, 0.030413, 0.042992, 0.067696, 0.1173, 0.21696", \
            "0.021354, 0.024472, 0.030458, 0.042963, 0.06778, 0.1173, 0.21701", \
            "0.021817, 0.024621, 0.030684, 0.042786, 0.067754, 0.11714, 0.21695" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.12975, 0.13644, 0.14932, 0.17408, 0.22192, 0.31545, 0.501", \
            "0.13673, 0.14336, 0.15621, 0.18091, 0.22888, 0.32235, 0.50791", \
            "0.14841, 0.15505, 0.16781, 0.19235, 0.24014, 0.33386, 0.51931", \
            "0.16622, 0.17292, 0.18589, 0.2108, 0.25874, 0.35245, 0.53807", \
            "0.19473, 0.20139, 0.21432, 0.23916, 0.28712, 0.38082, 0.56648", \
            "0.23694, 0.24375, 0.25686, 0.28178, 0.32997, 0.42355, 0.6089", \
            "0.28933, 0.29639, 0.30988, 0.33539, 0.38385, 0.47747, 0.66264" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.021859, 0.024836, 0.030666, 0.042815, 0.066746, 0.11498, 0.21164", \
            "0.022037, 0.024837, 0.030714, 0.042884, 0.06696, 0.11502, 0.21175", \
            "0.022204, 0.025049, 0.030978, 0.042746, 0.067072, 0.11507, 0.21179", \
            "0.022325, 0.025173, 0.03116, 0.042905, 0.066928, 0.11513, 0.21181", \
            "0.022271, 0.025222, 0.030968, 0.043003, 0.067074, 0.11513, 0.21177", \
            "0.02313, 0.025873, 0.031519, 0.043403, 0.067308, 0.1151, 0.21179", \
            "0.024464, 0.027126, 0.0328, 0.044251, 0.067901, 0.11541, 0.21189" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.003808, 0.0038376, 0.0038626, 0.0039146, 0.003979, 0.0040158, 0.0040519", \
            "0.003746, 0.0037563, 0.0037919, 0.0038403, 0.0039038, 0.0039451, 0.0039866", \
            "0.0036711, 0.0036912, 0.0037174, 0.0037676, 0.0038139, 0.0038613, 0.0039051", \
            "0.0036116, 0.0036316, 0.0036644, 0.0037098, 0.0037585, 0.0038067, 0.0038403", \
            "0.0035772, 0.0035968, 0.0036287, 0.0036728, 0.0037214, 0.0037682, 0.0038025", \
            "0.0035807, 0.0036029, 0.0036367, 0.0036805, 0.0037314, 0.0037827, 0.0038226", \
            "0.0036649, 0.0036832, 0.0037137, 0.0037577, 0.0038166, 0.0038636, 0.0039118" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028538, 0.0028794, 0.0029144, 0.0029652, 0.0030138, 0.003065, 0.0030989", \
            "0.0028287, 0.0028519, 0.0028865, 0.0029289, 0.0029972, 0.0030373, 0.0030736", \
            "0.0027957, 0.0028121, 0.0028476, 0.0028897, 0.0029529, 0.0030085, 0.0030474", \
            "0.00276, 0.0027797, 0.0028135, 0.0028604, 0.0029195, 0.0029775, 0.0030207", \
            "0.002719, 0.0027363, 0.002765, 0.0028067, 0.0028596, 0.0029165, 0.0029665", \
            "0.0026987, 0.0027123, 0.0027343, 0.0027762, 0.0028255, 0.0028853, 0.0029404", \
            "0.0027017, 0.0027135, 0.0027341, 0.0027668, 0.0028138, 0.002868, 0.0029251" \
          );
        }
      }
    }
  }
  cell (kv_tspc_dffand2_1) {
    area : 23.5872;
    cell_leakage_power : 2143.8;
    leakage_power () {
      when : "!CLK&!D1&!D2&!Q&Q_N";
      value : 2802.3;
    }
    leakage_power () {
      when : "!CLK&!D1&!D2&Q&!Q_N";
      value : 2802.3;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&!Q&Q_N";
      value : 2869.1;
    }
    leakage_power () {
      when : "!CLK&!D1&D2&Q&!Q_N";
      value : 2869.1;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&!Q&Q_N";
      value : 2859.9;
    }
    leakage_power () {
      when : "!CLK&D1&!D2&Q&!Q_N";
      value : 2859.9;
    }
    leakage_power () {
      when : "!CLK&D1&D2&!Q&Q_N";
      value : 3518.4;
    }
    leakage_power () {
      when : "!CLK&D1&D2&Q&!Q_N";
      value : 3518.4;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&!Q&Q_N";
      value : 1169;
    }
    leakage_power () {
      when : "CLK&!D1&!D2&Q&!Q_N";
      value : 1169;
    }
    leakage_power () {
      when : "CLK&!D1&D2&!Q&Q_N";
      value : 1233.1;
    }
    leakage_power () {
      when : "CLK&!D1&D2&Q&!Q_N";
      value : 1233.1;
    }
    leakage_power () {
      when : "CLK&D1&!D2&!Q&Q_N";
      value : 1225.9;
    }
    leakage_power () {
      when : "CLK&D1&!D2&Q&!Q_N";
      value : 1225.9;
    }
    leakage_power () {
      when : "CLK&D1&D2&!Q&Q_N";
      value : 1472.5;
    }
    leakage_power () {
      when : "CLK&D1&D2&Q&!Q_N";
      value : 1472.5;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D1&D2";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0048797;
      rise_capacitance : 0.0047827;
      fall_capacitance : 0.0049768;
      max_transition : 0.64;
      min_period : 0.3146;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.10497, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.090644, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("-0.00036306, -0.00047444, -0.00057916, -0.00065705, -0.00064266, -0.0005298, -0.00024023");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0045111, 0.0044555, 0.0044099, 0.004393, 0.0044054, 0.0044034, 0.0044858");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0026319;
      rise_capacitance : 0.0027666;
      fall_capacitance : 0.0024972;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.068749, 0.076556, 0.061872", \
            "0.096873, 0.10073, 0.080433", \
            "0.1625, 0.17326, 0.11756" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.10507, 0.12519, 0.20207", \
            "0.13372, 0.14226, 0.22632", \
            "0.20536, 0.22761, 0.29906" \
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
            "0.047759, 0.073973, 0.15357", \
            "0.033431, 0.056902, 0.12932", \
            "0.019104, 0.056902, 0.12932" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.062499, -0.080585, -0.12374", \
            "-0.081248, -0.10476, -0.1423", \
            "-0.12812, -0.14505, -0.1918" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.00093917, 0.00088499, 0.00081797, 0.00075644, 0.0007217, 0.00075459, 0.00091553");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0027198, 0.0026781, 0.0026502, 0.0026342, 0.0026227, 0.0026256, 0.0026629");
        }
      }
    }
    pin (D2) {
      direction : input;
      capacitance : 0.0022558;
      rise_capacitance : 0.0023352;
      fall_capacitance : 0.0021764;
      max_transition : 0.64;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.078122, 0.088643, 0.061873", \
            "0.10625, 0.11282, 0.080434", \
            "0.17187, 0.18534, 0.13612" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.11952, 0.14241, 0.22637", \
            "0.14821, 0.1595, 0.25062", \
            "0.21993, 0.24495, 0.32339" \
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
            "0.04781, 0.074054, 0.15361", \
            "0.019124, 0.056964, 0.12935", \
            "-0.009562, 0.022786, 0.1051" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.071872, -0.092672, -0.14231", \
            "-0.090621, -0.11685, -0.17943", \
            "-0.14374, -0.1652, -0.22274" \
          );
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0015665, 0.0015278, 0.0014871, 0.0014445, 0.0014195, 0.001427, 0.0015057");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0028084, 0.0027897, 0.0027827, 0.0027771, 0.0027733, 0.0027813, 0.0028172");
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
            "0.093148, 0.095828, 0.10103, 0.11035, 0.12833, 0.16184, 0.22714", \
            "0.099998, 0.10266, 0.10782, 0.11753, 0.13524, 0.16885, 0.23419", \
            "0.11148, 0.11419, 0.11921, 0.12864, 0.1464, 0.17999, 0.24538", \
            "0.12894, 0.1317, 0.13695, 0.14676, 0.16476, 0.19842, 0.26385", \
            "0.15712, 0.15991, 0.16515, 0.1749, 0.19287, 0.2266, 0.29206", \
            "0.19799, 0.20093, 0.20648, 0.21666, 0.23519, 0.26918, 0.33456", \
            "0.24792, 0.25117, 0.25723, 0.26816, 0.28754, 0.32219, 0.38785" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.043119, 0.045415, 0.050273, 0.060696, 0.082357, 0.12705, 0.21859", \
            "0.043944, 0.046114, 0.050806, 0.061253, 0.082934, 0.12746, 0.21883", \
            "0.044895, 0.046949, 0.051771, 0.061908, 0.083551, 0.12785, 0.21917", \
            "0.045627, 0.047653, 0.05245, 0.062628, 0.084111, 0.12835, 0.21945", \
            "0.046714, 0.04867, 0.053383, 0.063383, 0.084558, 0.12863, 0.21961", \
            "0.052558, 0.054185, 0.058357, 0.067789, 0.08801, 0.13042, 0.22019", \
            "0.063187, 0.064395, 0.067855, 0.076044, 0.095009, 0.13546, 0.22299" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.14786, 0.15036, 0.15533, 0.16456, 0.18161, 0.2141, 0.27739", \
            "0.15299, 0.15564, 0.1606, 0.16988, 0.18698, 0.21945, 0.28269", \
            "0.16377, 0.16629, 0.1711, 0.18011, 0.19701, 0.22941, 0.29266", \
            "0.18229, 0.18485, 0.18977, 0.19898, 0.2161, 0.24847, 0.31169", \
            "0.21351, 0.21608, 0.22098, 0.23018, 0.24722, 0.27961, 0.3428", \
            "0.25871, 0.26129, 0.2662, 0.27542, 0.29261, 0.32506, 0.38823", \
            "0.32022, 0.32281, 0.32775, 0.33702, 0.3542, 0.38665, 0.44978" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.037674, 0.039882, 0.044369, 0.054053, 0.073924, 0.11456, 0.19754", \
            "0.037839, 0.039937, 0.044541, 0.054146, 0.073912, 0.11463, 0.19761", \
            "0.037936, 0.04007, 0.044485, 0.054137, 0.073991, 0.11462, 0.19761", \
            "0.037967, 0.040165, 0.044677, 0.054292, 0.07411, 0.11462, 0.19762", \
            "0.038145, 0.040135, 0.044815, 0.054376, 0.074163, 0.11471, 0.19764", \
            "0.038595, 0.0408, 0.04528, 0.05481, 0.074438, 0.11491, 0.19774", \
            "0.039649, 0.041688, 0.046119, 0.055415, 0.07496, 0.11515, 0.19776" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028098, 0.0028339, 0.0028667, 0.0029132, 0.0029786, 0.0030227, 0.0030595", \
            "0.0027859, 0.0028063, 0.0028436, 0.0028901, 0.0029478, 0.0029959, 0.0030327", \
            "0.0027536, 0.0027731, 0.0028052, 0.0028508, 0.0029147, 0.0029682, 0.003008", \
            "0.0027182, 0.0027374, 0.0027714, 0.0028185, 0.0028808, 0.0029324, 0.0029757", \
            "0.002678, 0.0026953, 0.0027236, 0.0027659, 0.0028182, 0.0028747, 0.0029243", \
            "0.0026579, 0.0026717, 0.0026935, 0.0027354, 0.0027845, 0.0028441, 0.0028988", \
            "0.0026611, 0.0026728, 0.0026934, 0.0027261, 0.0027729, 0.0028272, 0.0028841" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0038178, 0.0038298, 0.0038747, 0.0039196, 0.0039709, 0.0040258, 0.0040573", \
            "0.0037521, 0.0037726, 0.0038045, 0.003859, 0.0039119, 0.0039532, 0.0039945", \
            "0.0036888, 0.0037085, 0.0037396, 0.0037841, 0.0038345, 0.0038853, 0.0039208", \
            "0.0036335, 0.0036533, 0.0036857, 0.0037307, 0.0037805, 0.0038286, 0.0038626", \
            "0.0036011, 0.0036205, 0.0036523, 0.0036965, 0.0037432, 0.0037924, 0.0038269", \
            "0.0036058, 0.0036272, 0.0036594, 0.0037031, 0.003753, 0.003806, 0.0038465", \
            "0.0036876, 0.0037059, 0.0037361, 0.0037803, 0.0038383, 0.0038861, 0.0039339" \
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
            "0.18108, 0.18729, 0.19951, 0.22298, 0.26826, 0.35701, 0.5328", \
            "0.18626, 0.19256, 0.20479, 0.2283, 0.27364, 0.36239, 0.53813", \
            "0.19702, 0.20326, 0.2153, 0.23854, 0.28371, 0.37231, 0.5481", \
            "0.21555, 0.22184, 0.23398, 0.25743, 0.30276, 0.39141, 0.5671", \
            "0.2468, 0.25306, 0.2652, 0.28863, 0.33388, 0.42254, 0.59823", \
            "0.29222, 0.29852, 0.31067, 0.33408, 0.37937, 0.46797, 0.64364", \
            "0.35384, 0.36012, 0.37225, 0.39569, 0.44102, 0.5296, 0.70521" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.021598, 0.024486, 0.03052, 0.04296, 0.067691, 0.11727, 0.21702", \
            "0.021582, 0.024535, 0.030691, 0.042885, 0.067673, 0.11727, 0.21702", \
            "0.021281, 0.024564, 0.030404, 0.042698, 0.067768, 0.11725, 0.21702", \
            "0.021558, 0.024581, 0.030582, 0.042921, 0.067722, 0.11732, 0.21699", \
            "0.021356, 0.024519, 0.030685, 0.042921, 0.067713, 0.11723, 0.21695", \
            "0.021651, 0.024541, 0.030539, 0.04282, 0.0678, 0.11719, 0.21696", \
            "0.021538, 0.024698, 0.030849, 0.042976, 0.067732, 0.11723, 0.21701" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.12968, 0.13631, 0.14924, 0.17374, 0.22181, 0.31544, 0.50095", \
            "0.13672, 0.14334, 0.1562, 0.18107, 0.22885, 0.32254, 0.50809", \
            "0.14845, 0.1551, 0.16785, 0.19239, 0.24017, 0.33383, 0.51941", \
            "0.16612, 0.17282, 0.18578, 0.21069, 0.25868, 0.35236, 0.53797", \
            "0.19451, 0.20117, 0.21409, 0.23892, 0.28687, 0.38056, 0.56621", \
            "0.23671, 0.24352, 0.25662, 0.28153, 0.32971, 0.42328, 0.60863", \
            "0.28922, 0.29627, 0.30976, 0.33525, 0.3837, 0.47732, 0.66247" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.021857, 0.024849, 0.030638, 0.042801, 0.066931, 0.11492, 0.21167", \
            "0.022037, 0.024952, 0.030754, 0.042807, 0.067002, 0.11502, 0.21174", \
            "0.0222, 0.025018, 0.031068, 0.042808, 0.066846, 0.11503, 0.21178", \
            "0.022311, 0.025168, 0.03115, 0.042987, 0.066999, 0.11511, 0.21183", \
            "0.022237, 0.02522, 0.030942, 0.043041, 0.067045, 0.11512, 0.21176", \
            "0.023108, 0.025861, 0.031477, 0.043392, 0.067298, 0.1151, 0.21177", \
            "0.024454, 0.027114, 0.032771, 0.044251, 0.067897, 0.1154, 0.21189" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0038178, 0.0038298, 0.0038747, 0.0039196, 0.0039709, 0.0040258, 0.0040573", \
            "0.0037521, 0.0037726, 0.0038045, 0.003859, 0.0039119, 0.0039532, 0.0039945", \
            "0.0036888, 0.0037085, 0.0037396, 0.0037841, 0.0038345, 0.0038853, 0.0039208", \
            "0.0036335, 0.0036533, 0.0036857, 0.0037307, 0.0037805, 0.0038286, 0.0038626", \
            "0.0036011, 0.0036205, 0.0036523, 0.0036965, 0.0037432, 0.0037924, 0.0038269", \
            "0.0036058, 0.0036272, 0.0036594, 0.0037031, 0.003753, 0.003806, 0.0038465", \
            "0.0036876, 0.0037059, 0.0037361, 0.0037803, 0.0038383, 0.0038861, 0.0039339" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028098, 0.0028339, 0.0028667, 0.0029132, 0.0029786, 0.0030227, 0.0030595", \
            "0.0027859, 0.0028063, 0.0028436, 0.0028901, 0.0029478, 0.0029959, 0.0030327", \
            "0.0027536, 0.0027731, 0.0028052, 0.0028508, 0.0029147, 0.0029682, 0.003008", \
            "0.0027182, 0.0027374, 0.0027714, 0.0028185, 0.0028808, 0.0029324, 0.0029757", \
            "0.002678, 0.0026953, 0.0027236, 0.0027659, 0.0028182, 0.0028747, 0.0029243", \
            "0.0026579, 0.0026717, 0.0026935, 0.0027354, 0.0027845, 0.0028441, 0.0028988", \
            "0.0026611, 0.0026728, 0.0026934, 0.0027261, 0.0027729, 0.0028272, 0.0028841" \
          );
        }
      }
    }
  }
  cell (kv_tspc_div2_1) {
    area : 19.9584;
    cell_leakage_power : 1.6423e+06;
    leakage_power () {
      when : "!CLK&!Q&Q_N";
      value : 2171.7;
    }
    leakage_power () {
      when : "!CLK&Q&!Q_N";
      value : 2171.7;
    }
    leakage_power () {
      when : "CLK&!Q&Q_N";
      value : 3.2825e+06;
    }
    leakage_power () {
      when : "CLK&Q&!Q_N";
      value : 3.2825e+06;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0051825;
      rise_capacitance : 0.00528;
      fall_capacitance : 0.005085;
      max_transition : 0.64;
      min_period : 0.2751;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.10544, 0.13333, 0.53333");
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.076598, 0.13333, 0.53333");
        }
      }
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0033916, 0.0032587, 0.003055, 0.0027267, 0.0020639, 0.00069613, -0.0019453");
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
            "0.13494, 0.13816, 0.14421, 0.15528, 0.17541, 0.21093, 0.27745", \
            "0.14342, 0.14682, 0.15306, 0.16439, 0.18447, 0.22058, 0.28726", \
            "0.15737, 0.16075, 0.16703, 0.1783, 0.19826, 0.23445, 0.30133", \
            "0.17645, 0.17997, 0.18655, 0.19838, 0.21909, 0.25555, 0.32265", \
            "0.20584, 0.20938, 0.21599, 0.22791, 0.24883, 0.2854, 0.35262", \
            "0.25331, 0.257, 0.26385, 0.27603, 0.29714, 0.33385, 0.40102", \
            "0.31393, 0.31799, 0.32549, 0.33875, 0.36138, 0.39972, 0.46806" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.054826, 0.056776, 0.061074, 0.070836, 0.091505, 0.13396, 0.22278", \
            "0.056371, 0.058189, 0.062574, 0.072227, 0.092648, 0.13488, 0.22345", \
            "0.058496, 0.060231, 0.064424, 0.074057, 0.094174, 0.13608, 0.22429", \
            "0.060252, 0.062004, 0.066211, 0.075699, 0.095915, 0.13747, 0.22517", \
            "0.061269, 0.062848, 0.067152, 0.076583, 0.096688, 0.1381, 0.22558", \
            "0.066016, 0.067284, 0.071055, 0.079807, 0.098824, 0.13917, 0.2259", \
            "0.076936, 0.07792, 0.081127, 0.089242, 0.10752, 0.14619, 0.23029" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.1486, 0.15132, 0.15651, 0.16621, 0.18387, 0.21634, 0.27943", \
            "0.15383, 0.15661, 0.16186, 0.17155, 0.18917, 0.22175, 0.28482", \
            "0.16479, 0.16747, 0.17259, 0.18204, 0.19951, 0.232, 0.29512", \
            "0.18366, 0.18639, 0.19162, 0.20129, 0.21889, 0.25131, 0.31445", \
            "0.21499, 0.21774, 0.22292, 0.23256, 0.25004, 0.28248, 0.3456", \
            "0.25996, 0.2627, 0.26791, 0.27759, 0.29526, 0.32786, 0.39103", \
            "0.32175, 0.32452, 0.32977, 0.33951, 0.35717, 0.38971, 0.45281" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.038514, 0.040737, 0.045296, 0.054807, 0.074009, 0.11379, 0.196", \
            "0.038407, 0.040663, 0.04532, 0.054737, 0.074124, 0.1138, 0.19606", \
            "0.038548, 0.040769, 0.045337, 0.05481, 0.074128, 0.11374, 0.19603", \
            "0.038643, 0.040774, 0.045412, 0.054798, 0.074034, 0.1138, 0.19614", \
            "0.038679, 0.040884, 0.045443, 0.054839, 0.074103, 0.11385, 0.19617", \
            "0.038979, 0.041302, 0.045869, 0.055204, 0.07447, 0.11415, 0.19637", \
            "0.039951, 0.042102, 0.046583, 0.055902, 0.074894, 0.11425, 0.19625" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0033326, 0.0033343, 0.003342, 0.0033545, 0.0033271, 0.0032266, 0.0029516", \
            "0.0032726, 0.0032836, 0.0032942, 0.0033001, 0.0032795, 0.0031833, 0.0029103", \
            "0.0032023, 0.0032087, 0.0032168, 0.0032199, 0.0032007, 0.0031036, 0.002832", \
            "0.0030863, 0.0030921, 0.0031012, 0.003102, 0.0030778, 0.0029818, 0.002717", \
            "0.0028815, 0.0028861, 0.0028917, 0.0028924, 0.0028702, 0.0027723, 0.0025072", \
            "0.002517, 0.0025196, 0.0025203, 0.0025136, 0.0024816, 0.0023792, 0.0021151", \
            "0.0018492, 0.0018481, 0.0018444, 0.0018317, 0.001794, 0.0016841, 0.0014159" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0045699, 0.004582, 0.0045938, 0.0046002, 0.0045637, 0.0044465, 0.0041576", \
            "0.0044448, 0.0044603, 0.0044691, 0.0044742, 0.0044424, 0.0043351, 0.004044", \
            "0.0043089, 0.0043175, 0.0043278, 0.0043311, 0.0043009, 0.0041797, 0.0038893", \
            "0.0041515, 0.0041607, 0.0041739, 0.0041748, 0.0041415, 0.0040242, 0.0037327", \
            "0.0039465, 0.0039551, 0.0039655, 0.0039677, 0.0039337, 0.0038156, 0.0035226", \
            "0.0036161, 0.0036263, 0.0036369, 0.0036384, 0.0036105, 0.0034987, 0.0032091", \
            "0.0030364, 0.0030439, 0.003053, 0.0030555, 0.0030332, 0.0029149, 0.0026371" \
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
            "0.18228, 0.1887, 0.201, 0.22464, 0.27011, 0.35872, 0.53437", \
            "0.18754, 0.19396, 0.20633, 0.22997, 0.27546, 0.36414, 0.53978", \
            "0.1985, 0.20483, 0.21705, 0.24045, 0.28577, 0.37442, 0.55008", \
            "0.21736, 0.22375, 0.23607, 0.25969, 0.30523, 0.39377, 0.56943", \
            "0.24873, 0.2551, 0.2674, 0.29097, 0.33639, 0.42494, 0.60059", \
            "0.29386, 0.30028, 0.3126, 0.33622, 0.38176, 0.47042, 0.6461", \
            "0.35577, 0.36217, 0.37449, 0.39816, 0.44368, 0.53223, 0.70786" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.021593, 0.024797, 0.030771, 0.042942, 0.067639, 0.11726, 0.21711", \
            "0.021898, 0.024756, 0.030794, 0.043029, 0.067754, 0.11725, 0.21705", \
            "0.021871, 0.024741, 0.030788, 0.042976, 0.067752, 0.11738, 0.21713", \
            "0.021674, 0.024684, 0.030861, 0.042773, 0.067754, 0.11739, 0.21707", \
            "0.02187, 0.024777, 0.030802, 0.042771, 0.067762, 0.11735, 0.21707", \
            "0.021827, 0.024759, 0.030872, 0.042871, 0.067809, 0.11742, 0.21716", \
            "0.022023, 0.024934, 0.030998, 0.043179, 0.067792, 0.11738, 0.21718" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.17476, 0.18189, 0.19558, 0.22161, 0.27132, 0.36619, 0.55251", \
            "0.18362, 0.19095, 0.20483, 0.23108, 0.28071, 0.3761, 0.56249", \
            "0.19813, 0.20542, 0.21935, 0.24551, 0.29494, 0.39028, 0.57677", \
            "0.2177, 0.22515, 0.23935, 0.26608, 0.31621, 0.41172, 0.59831", \
            "0.24733, 0.25479, 0.26904, 0.29584, 0.34615, 0.44171, 0.62838", \
            "0.29574, 0.30331, 0.31763, 0.34448, 0.39468, 0.49016, 0.67672", \
            "0.35893, 0.36689, 0.38194, 0.40981, 0.46123, 0.55751, 0.7443" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.023769, 0.026566, 0.032507, 0.044032, 0.06798, 0.11576, 0.21229", \
            "0.024001, 0.026912, 0.032578, 0.04441, 0.068172, 0.11584, 0.21238", \
            "0.024371, 0.027026, 0.032954, 0.044645, 0.068341, 0.11594, 0.21243", \
            "0.024688, 0.027511, 0.033119, 0.04485, 0.068498, 0.11606, 0.21255", \
            "0.02482, 0.027662, 0.033223, 0.044964, 0.0686, 0.11614, 0.21258", \
            "0.025232, 0.028005, 0.033524, 0.044918, 0.068491, 0.11609, 0.2125", \
            "0.026859, 0.029568, 0.034969, 0.046215, 0.069489, 0.11658, 0.21257" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0045699, 0.004582, 0.0045938, 0.0046002, 0.0045637, 0.0044465, 0.0041576", \
            "0.0044448, 0.0044603, 0.0044691, 0.0044742, 0.0044424, 0.0043351, 0.004044", \
            "0.0043089, 0.0043175, 0.0043278, 0.0043311, 0.0043009, 0.0041797, 0.0038893", \
            "0.0041515, 0.0041607, 0.0041739, 0.0041748, 0.0041415, 0.0040242, 0.0037327", \
            "0.0039465, 0.0039551, 0.0039655, 0.0039677, 0.0039337, 0.0038156, 0.0035226", \
            "0.0036161, 0.0036263, 0.0036369, 0.0036384, 0.0036105, 0.0034987, 0.0032091", \
            "0.0030364, 0.0030439, 0.003053, 0.0030555, 0.0030332, 0.0029149, 0.0026371" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0033326, 0.0033343, 0.003342, 0.0033545, 0.0033271, 0.0032266, 0.0029516", \
            "0.0032726, 0.0032836, 0.0032942, 0.0033001, 0.0032795, 0.0031833, 0.0029103", \
            "0.0032023, 0.0032087, 0.0032168, 0.0032199, 0.0032007, 0.0031036, 0.002832", \
            "0.0030863, 0.0030921, 0.0031012, 0.003102, 0.0030778, 0.0029818, 0.002717", \
            "0.0028815, 0.0028861, 0.0028917, 0.0028924, 0.0028702, 0.0027723, 0.0025072", \
            "0.002517, 0.0025196, 0.0025203, 0.0025136, 0.0024816, 0.0023792, 0.0021151", \
            "0.0018492, 0.0018481, 0.0018444, 0.0018317, 0.001794, 0.0016841, 0.0014159" \
          );
        }
      }
    }
  }
}
