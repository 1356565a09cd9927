/* kavel, corner slow_1p08V_125C: process ss, 1.08 V, 125 C.
   Written by `make lib` (tclsh tools/char.tcl) from ngspice runs on the netlists of
   `signoff extract`; do not edit. Inputs are driven by straight ramps.
   kv_tspc_dff_1: lowest clock rate with every strobed level right (the rate bench's
     fmin search): 0.221 MHz.
   kv_tspc_dff_1: the DC operating point loses the states CLK=0 D=0 Q=1, CLK=0 D=1 Q=1, CLK=1 D=0 Q=1, CLK=1 D=1 Q=0;
     their leakage is the supply's mean 20 ns to 40 ns after the state is set.
   kv_tspc_dff_1: stops at a CLK slew between 2.1527 and 2.56 ns; max_transition is the tables' last slew. */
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
    cell_leakage_power : 2301.3;
    leakage_power () {
      when : "!CLK&!D&!Q&Q_N";
      value : 2852.3;
    }
    leakage_power () {
      when : "!CLK&!D&Q&!Q_N";
      value : 1631.9;
    }
    leakage_power () {
      when : "!CLK&D&!Q&Q_N";
      value : 3155.3;
    }
    leakage_power () {
      when : "!CLK&D&Q&!Q_N";
      value : 2075.7;
    }
    leakage_power () {
      when : "CLK&!D&!Q&Q_N";
      value : 1217.3;
    }
    leakage_power () {
      when : "CLK&!D&Q&!Q_N";
      value : 5194.9;
    }
    leakage_power () {
      when : "CLK&D&!Q&Q_N";
      value : 869.88;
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
          values ("-0.00035164, -0.00046343, -0.0005686, -0.00064051, -0.00062562, -0.00051322, -0.00022897");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0043972, 0.0043464, 0.0043077, 0.0042973, 0.004311, 0.0043114, 0.004396");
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
          values ("0.00061777, 0.00057077, 0.00051243, 0.0004805, 0.00048334, 0.00050463, 0.00064528");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ("0.0021767, 0.0021524, 0.0021391, 0.0021337, 0.0021308, 0.0021378, 0.0021848");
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
            "0.0028537, 0.0028793, 0.0029143, 0.0029652, 0.0030137, 0.0030649, 0.0030988", \
            "0.0028286, 0.0028518, 0.0028865, 0.0029289, 0.0029971, 0.0030373, 0.0030735", \
            "0.0027957, 0.0028121, 0.0028476, 0.0028896, 0.0029529, 0.0030084, 0.0030473", \
            "0.00276, 0.0027797, 0.0028134, 0.0028604, 0.0029195, 0.0029774, 0.0030206", \
            "0.0027189, 0.0027362, 0.0027649, 0.0028067, 0.0028595, 0.0029164, 0.0029664", \
            "0.0026986, 0.0027122, 0.0027342, 0.0027761, 0.0028254, 0.0028852, 0.0029402", \
            "0.0027016, 0.0027133, 0.0027339, 0.0027667, 0.0028136, 0.0028679, 0.0029249" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.003808, 0.0038375, 0.0038625, 0.0039145, 0.003979, 0.0040158, 0.0040518", \
            "0.003746, 0.0037563, 0.0037919, 0.0038402, 0.0039038, 0.003945, 0.0039865", \
            "0.0036711, 0.0036911, 0.0037173, 0.0037676, 0.0038139, 0.0038613, 0.003905", \
            "0.0036115, 0.0036316, 0.0036643, 0.0037097, 0.0037585, 0.0038066, 0.0038401", \
            "0.0035772, 0.0035967, 0.0036286, 0.0036728, 0.0037213, 0.0037681, 0.0038023", \
            "0.0035806, 0.0036028, 0.0036366, 0.0036804, 0.0037312, 0.0037825, 0.0038225", \
            "0.0036648, 0.0036831, 0.0037135, 0.0037576, 0.0038165, 0.0038635, 0.0039116" \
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
            "0.003808, 0.0038375, 0.0038625, 0.0039145, 0.003979, 0.0040158, 0.0040518", \
            "0.003746, 0.0037563, 0.0037919, 0.0038402, 0.0039038, 0.003945, 0.0039865", \
            "0.0036711, 0.0036911, 0.0037173, 0.0037676, 0.0038139, 0.0038613, 0.003905", \
            "0.0036115, 0.0036316, 0.0036643, 0.0037097, 0.0037585, 0.0038066, 0.0038401", \
            "0.0035772, 0.0035967, 0.0036286, 0.0036728, 0.0037213, 0.0037681, 0.0038023", \
            "0.0035806, 0.0036028, 0.0036366, 0.0036804, 0.0037312, 0.0037825, 0.0038225", \
            "0.0036648, 0.0036831, 0.0037135, 0.0037576, 0.0038165, 0.0038635, 0.0039116" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028537, 0.0028793, 0.0029143, 0.0029652, 0.0030137, 0.0030649, 0.0030988", \
            "0.0028286, 0.0028518, 0.0028865, 0.0029289, 0.0029971, 0.0030373, 0.0030735", \
            "0.0027957, 0.0028121, 0.0028476, 0.0028896, 0.0029529, 0.0030084, 0.0030473", \
            "0.00276, 0.0027797, 0.0028134, 0.0028604, 0.0029195, 0.0029774, 0.0030206", \
            "0.0027189, 0.0027362, 0.0027649, 0.0028067, 0.0028595, 0.0029164, 0.0029664", \
            "0.0026986, 0.0027122, 0.0027342, 0.0027761, 0.0028254, 0.0028852, 0.0029402", \
            "0.0027016, 0.0027133, 0.0027339, 0.0027667, 0.0028136, 0.0028679, 0.0029249" \
          );
        }
      }
    }
  }
}
