/* dls_slow_1p08V_125C: AGLO cells at ss, 1.08 V, 125 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2's load index is the total capacitance on each output pin, up to max_capacitance,
   its greatest load (24 fF on GATE_N and 60 fF on GATE_P). During each arc the other output carries its
   greatest load, whose charging energy is left out of the internal power. */
library (dls_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dls_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : dls_slow_1p08V_125C;
  power_lut_template (POWER_7x7_ag_pdslice_2_GATE_N) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.000246914, 0.00577778, 0.00962963, 0.016, 0.0186667, 0.0213333, 0.024");
  }
  lu_table_template (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.000246914, 0.00577778, 0.00962963, 0.016, 0.0186667, 0.0213333, 0.024");
  }
  power_lut_template (POWER_7x7_ag_pdslice_2_GATE_P) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.000617284, 0.0144444, 0.0240741, 0.04, 0.0466667, 0.0533333, 0.06");
  }
  lu_table_template (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.000617284, 0.0144444, 0.0240741, 0.04, 0.0466667, 0.0533333, 0.06");
  }
  cell (ag_pdslice_2) {
    area : 215.914;
    cell_leakage_power : 3847.66;
    leakage_power () {
      value : 2971.58;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3041.07;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3041.07;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3110.55;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3198.21;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2786.3;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 5031.29;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 4619.38;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 4936.47;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3473.46;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 5260.78;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3797.77;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3312.99;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3270.56;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 5245.08;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 5202.65;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 2751.62;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2821.11;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 2821.11;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2890.6;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 2978.25;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2798.72;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 4164.06;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3984.53;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3707.97;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 4270.38;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 5876.71;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 6439.12;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3093.04;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3282.95;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 4377.86;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 4567.77;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    pin (GATE_P) {
      direction : "output";
      function : "!(BIT_CAL_P*(ODT_EN+(GLOBAL_EN*DATA_IN)))";
      min_capacitance : 0.000617284;
      max_capacitance : 0.06;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.118534, 0.167653, 0.200868, 0.255131, 0.277718, 0.300259, 0.322748", \
            "0.144977, 0.195703, 0.229799, 0.28506, 0.307962, 0.330776, 0.353504", \
            "0.170169, 0.220302, 0.25454, 0.310186, 0.333242, 0.3562, 0.379073", \
            "0.214501, 0.271817, 0.305487, 0.361014, 0.384161, 0.407223, 0.430225", \
            "0.275921, 0.350332, 0.394615, 0.460344, 0.485955, 0.510737, 0.534775", \
            "0.3573, 0.461318, 0.521683, 0.608992, 0.642328, 0.674268, 0.705018", \
            "0.457776, 0.605033, 0.690612, 0.813508, 0.860031, 0.904308, 0.946658" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.106137, 0.171617, 0.216731, 0.291001, 0.32233, 0.353946, 0.385644", \
            "0.105853, 0.171741, 0.216857, 0.291245, 0.322458, 0.354032, 0.386046", \
            "0.108713, 0.17039, 0.216085, 0.290848, 0.32248, 0.354137, 0.386049", \
            "0.134748, 0.186362, 0.226106, 0.294822, 0.324643, 0.355111, 0.386109", \
            "0.184173, 0.239609, 0.276412, 0.333785, 0.359828, 0.386954, 0.414986", \
            "0.270748, 0.33667, 0.377492, 0.44162, 0.467959, 0.494166, 0.520483", \
            "0.413578, 0.502044, 0.552284, 0.630949, 0.662496, 0.693515, 0.724304" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.05581, 1.12521, 1.16903, 1.23725, 1.26474, 1.2918, 1.31851", \
            "1.08583, 1.15479, 1.19847, 1.26655, 1.29403, 1.32109, 1.3478", \
            "1.11437, 1.18299, 1.22647, 1.29434, 1.32177, 1.34878, 1.37547", \
            "1.17335, 1.24158, 1.28474, 1.35224, 1.37954, 1.40645, 1.43304", \
            "1.29226, 1.36024, 1.4031, 1.47009, 1.49719, 1.52392, 1.55035", \
            "1.52105, 1.58918, 1.63191, 1.6985, 1.72541, 1.75195, 1.77819", \
            "1.91021, 1.9798, 2.02308, 2.08995, 2.11646, 2.14267, 2.16862" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.175779, 0.238927, 0.281759, 0.353049, 0.383049, 0.413063, 0.44338", \
            "0.176002, 0.239423, 0.282307, 0.353462, 0.383439, 0.413374, 0.443742", \
            "0.176154, 0.239545, 0.282568, 0.353746, 0.383615, 0.413704, 0.443876", \
            "0.176389, 0.239649, 0.28282, 0.354012, 0.38383, 0.414012, 0.444106", \
            "0.176179, 0.239674, 0.28287, 0.354165, 0.383964, 0.41408, 0.444317", \
            "0.175178, 0.238845, 0.282201, 0.353675, 0.383628, 0.41372, 0.444116", \
            "0.179672, 0.243116, 0.285341, 0.356022, 0.385503, 0.415427, 0.445386" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.732443, 0.994443, 1.08183, 1.20915, 1.2631, 1.31712, 1.37099", \
            "0.76773, 1.02991, 1.11734, 1.24479, 1.29888, 1.3532, 1.40768", \
            "0.80323, 1.06557, 1.15293, 1.28049, 1.33464, 1.38904, 1.44366", \
            "0.872682, 1.13591, 1.22365, 1.35136, 1.40556, 1.46003, 1.51474", \
            "0.987434, 1.25762, 1.35351, 1.48143, 1.53565, 1.59017, 1.64493", \
            "1.14752, 1.40712, 1.55963, 1.69006, 1.74401, 1.79839, 1.85305", \
            "1.36066, 1.6007, 1.79035, 1.97944, 2.03285, 2.08678, 2.1411" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.599102, 0.699133, 0.773057, 0.895167, 0.942962, 0.985814, 1.02473", \
            "0.599582, 0.699589, 0.773442, 0.895358, 0.942854, 0.985193, 1.02315", \
            "0.59988, 0.699775, 0.773684, 0.895428, 0.943014, 0.984994, 1.02239", \
            "0.601443, 0.701306, 0.774915, 0.89673, 0.944394, 0.986529, 1.02358", \
            "0.615711, 0.714958, 0.788574, 0.911407, 0.960814, 1.00623, 1.04537", \
            "0.658977, 0.761839, 0.834464, 0.95939, 1.01171, 1.06349, 1.11324", \
            "0.656152, 0.842361, 0.912964, 1.03505, 1.08777, 1.14097, 1.19502" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.58633, 1.65455, 1.69726, 1.76372, 1.79055, 1.81699, 1.84313", \
            "1.61791, 1.68614, 1.72885, 1.7953, 1.82214, 1.84858, 1.87471", \
            "1.64951, 1.71774, 1.76044, 1.8269, 1.85373, 1.88017, 1.90631", \
            "1.71355, 1.78177, 1.82448, 1.89094, 1.91777, 1.94421, 1.97035", \
            "1.84383, 1.91205, 1.95475, 2.0212, 2.04804, 2.07448, 2.10061", \
            "2.09517, 2.16336, 2.20605, 2.27249, 2.29933, 2.32577, 2.3519", \
            "2.48885, 2.55695, 2.59969, 2.66608, 2.6929, 2.71934, 2.74547" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.174157, 0.236393, 0.279196, 0.350475, 0.380432, 0.410673, 0.441015", \
            "0.174161, 0.23639, 0.279191, 0.350475, 0.380429, 0.410674, 0.441014", \
            "0.174147, 0.236397, 0.279202, 0.350473, 0.380433, 0.410669, 0.441014", \
            "0.174199, 0.236495, 0.27931, 0.350428, 0.380478, 0.410609, 0.441046", \
            "0.174133, 0.23642, 0.279226, 0.350474, 0.380445, 0.410667, 0.441018", \
            "0.17416, 0.236422, 0.279229, 0.3505, 0.380459, 0.410693, 0.441035", \
            "0.174221, 0.236604, 0.279371, 0.350524, 0.380493, 0.410713, 0.440986" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.476292, 0.604431, 0.687363, 0.821912, 0.87792, 0.933904, 0.98956", \
            "0.51206, 0.639615, 0.722445, 0.856949, 0.913048, 0.969069, 1.02499", \
            "0.547636, 0.674976, 0.757763, 0.892245, 0.948328, 1.00439, 1.06036", \
            "0.611694, 0.739749, 0.822632, 0.957136, 1.01317, 1.06927, 1.12525", \
            "0.705281, 0.837961, 0.922053, 1.05687, 1.11297, 1.16897, 1.22501", \
            "0.829981, 0.968416, 1.05774, 1.19478, 1.25098, 1.30704, 1.36304", \
            "0.997634, 1.13092, 1.22571, 1.37271, 1.43011, 1.48662, 1.54277" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.286247, 0.43504, 0.539627, 0.7155, 0.789834, 0.864813, 0.939834", \
            "0.285448, 0.434042, 0.538948, 0.715044, 0.789455, 0.864565, 0.940091", \
            "0.284982, 0.433657, 0.53855, 0.714851, 0.789311, 0.864462, 0.939906", \
            "0.285963, 0.434762, 0.539389, 0.715369, 0.789728, 0.86474, 0.939692", \
            "0.294199, 0.442556, 0.546655, 0.720399, 0.793786, 0.867884, 0.942862", \
            "0.30225, 0.455662, 0.560091, 0.733227, 0.805852, 0.878687, 0.952185", \
            "0.292409, 0.46591, 0.572036, 0.747815, 0.821641, 0.895258, 0.968139" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.551712, 0.657831, 0.728842, 0.844143, 0.892073, 0.939728, 0.987254", \
            "0.584111, 0.690226, 0.761252, 0.876564, 0.924442, 0.972072, 1.01957", \
            "0.614678, 0.720889, 0.791818, 0.907172, 0.954992, 1.00272, 1.05018", \
            "0.673213, 0.779468, 0.850412, 0.965785, 1.0136, 1.06133, 1.10878", \
            "0.771847, 0.87813, 0.949207, 1.06465, 1.11257, 1.16024, 1.20776", \
            "0.91715, 1.02337, 1.09444, 1.21015, 1.25814, 1.30604, 1.35368", \
            "1.127, 1.23217, 1.30296, 1.41867, 1.46675, 1.51481, 1.56261" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.209376, 0.334881, 0.425201, 0.574568, 0.636933, 0.698813, 0.760398", \
            "0.209326, 0.334795, 0.425159, 0.574355, 0.636575, 0.698504, 0.760073", \
            "0.209244, 0.334685, 0.424934, 0.574235, 0.636326, 0.698403, 0.759872", \
            "0.209023, 0.334731, 0.424923, 0.574129, 0.636287, 0.698253, 0.759704", \
            "0.208772, 0.334878, 0.425228, 0.574454, 0.636866, 0.698621, 0.760246", \
            "0.209504, 0.335062, 0.425371, 0.575668, 0.638294, 0.700668, 0.762499", \
            "0.207567, 0.33302, 0.424075, 0.575591, 0.638828, 0.702061, 0.764867" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.741438, 0.98166, 1.14755, 1.42013, 1.5338, 1.64724, 1.76048", \
            "0.775872, 1.01613, 1.18204, 1.45467, 1.56838, 1.68179, 1.79505", \
            "0.809923, 1.04994, 1.21568, 1.48778, 1.60136, 1.71458, 1.82768", \
            "0.879896, 1.12, 1.28567, 1.55801, 1.67168, 1.78497, 1.89815", \
            "0.999188, 1.23926, 1.40519, 1.67784, 1.79159, 1.90506, 2.01833", \
            "1.16507, 1.40563, 1.57151, 1.84453, 1.95834, 2.07197, 2.18538", \
            "1.38164, 1.622, 1.78826, 2.06158, 2.17541, 2.2892, 2.40283" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.623314, 0.941645, 1.16336, 1.5299, 1.68367, 1.83739, 1.99157", \
            "0.623559, 0.942001, 1.16353, 1.53113, 1.6843, 1.83768, 1.99093", \
            "0.62071, 0.939161, 1.16085, 1.52858, 1.68188, 1.83539, 1.98779", \
            "0.621427, 0.939916, 1.16159, 1.52859, 1.68177, 1.83504, 1.98965", \
            "0.622808, 0.94112, 1.16284, 1.52976, 1.68342, 1.83711, 1.991", \
            "0.624639, 0.942919, 1.16463, 1.53148, 1.68462, 1.83795, 1.99253", \
            "0.627147, 0.945299, 1.16686, 1.53441, 1.68757, 1.84098, 1.99393" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.559615, 0.660717, 0.728175, 0.837909, 0.883521, 0.92904, 0.974511", \
            "0.589467, 0.690539, 0.758048, 0.867762, 0.913374, 0.958893, 1.00437", \
            "0.620982, 0.722076, 0.789549, 0.899277, 0.944902, 0.990426, 1.03588", \
            "0.68446, 0.785553, 0.853044, 0.962779, 1.0084, 1.05393, 1.09939", \
            "0.794666, 0.89583, 0.963355, 1.07312, 1.11878, 1.16433, 1.20977", \
            "0.955866, 1.05702, 1.12461, 1.23451, 1.28021, 1.32578, 1.37124", \
            "1.18432, 1.28568, 1.35327, 1.46328, 1.50899, 1.5546, 1.60015" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.199443, 0.317482, 0.402705, 0.545893, 0.60625, 0.666878, 0.72775", \
            "0.199528, 0.317491, 0.402612, 0.545888, 0.606255, 0.666873, 0.727751", \
            "0.199684, 0.317417, 0.402691, 0.545927, 0.606299, 0.66698, 0.727695", \
            "0.199626, 0.317469, 0.402696, 0.545919, 0.606274, 0.666949, 0.72772", \
            "0.199564, 0.317549, 0.402715, 0.545821, 0.60637, 0.667019, 0.727704", \
            "0.200019, 0.317955, 0.402925, 0.546023, 0.606475, 0.667135, 0.727685", \
            "0.202391, 0.318952, 0.403791, 0.54631, 0.60659, 0.667121, 0.727926" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.109211, 0.109679, 0.109895, 0.110133, 0.110184, 0.110203, 0.110188", \
            "0.107584, 0.108357, 0.108741, 0.109172, 0.109283, 0.109357, 0.109396", \
            "0.106906, 0.107627, 0.108033, 0.10852, 0.108655, 0.108753, 0.108815", \
            "0.106275, 0.106846, 0.107213, 0.107691, 0.107831, 0.107938, 0.108012", \
            "0.105915, 0.106288, 0.106566, 0.106944, 0.107057, 0.107142, 0.107199", \
            "0.10641, 0.106452, 0.106573, 0.106755, 0.106801, 0.106824, 0.106827", \
            "0.109635, 0.109159, 0.109004, 0.108804, 0.108707, 0.108596, 0.108473" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.072495, 0.0726183, 0.0727468, 0.0729794, 0.0730743, 0.073165, 0.0732507", \
            "0.0717994, 0.0718518, 0.0719464, 0.0721482, 0.072237, 0.0723246, 0.0724096", \
            "0.0713518, 0.0713539, 0.0714172, 0.0715823, 0.071661, 0.071741, 0.0718205", \
            "0.0707904, 0.07074, 0.07076, 0.0708619, 0.0709192, 0.070981, 0.0710453", \
            "0.0703343, 0.0702545, 0.0702363, 0.0702646, 0.0702916, 0.0703247, 0.0703624", \
            "0.0703533, 0.0703204, 0.070294, 0.0702731, 0.0702731, 0.0702777, 0.0702861", \
            "0.0727913, 0.0727354, 0.0726746, 0.072581, 0.072548, 0.072519, 0.072494" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.07651, 0.0761527, 0.0758261, 0.0748881, 0.0740865, 0.0728615, 0.0710917", \
            "0.0763913, 0.0760602, 0.0757817, 0.0751534, 0.0746589, 0.0738939, 0.0727563", \
            "0.0763113, 0.075991, 0.0757321, 0.0752564, 0.0749272, 0.0744232, 0.0736625", \
            "0.07618, 0.0758709, 0.0756288, 0.0752778, 0.075099, 0.0748494, 0.0744797", \
            "0.0760308, 0.0757856, 0.0755605, 0.0752673, 0.075164, 0.0750577, 0.0749325", \
            "0.0762035, 0.0761363, 0.0759462, 0.0756721, 0.0755805, 0.0755004, 0.0754301", \
            "0.0773517, 0.0775304, 0.0774353, 0.077195, 0.0771049, 0.0770242, 0.0769526" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0612385, 0.0613237, 0.0613655, 0.0614112, 0.0614197, 0.0614195, 0.0614081", \
            "0.0610674, 0.0611538, 0.0611974, 0.0612511, 0.061267, 0.0612782, 0.0612836", \
            "0.0609851, 0.0610718, 0.0611161, 0.0611724, 0.0611908, 0.0612063, 0.0612183", \
            "0.0609188, 0.0610059, 0.0610507, 0.0611086, 0.0611284, 0.061146, 0.0611616", \
            "0.0609215, 0.0610086, 0.0610535, 0.0611122, 0.0611325, 0.0611508, 0.0611674", \
            "0.061227, 0.0613116, 0.0613549, 0.0614123, 0.0614325, 0.0614509, 0.0614677", \
            "0.0625144, 0.0625953, 0.0626357, 0.0626894, 0.0627086, 0.0627263, 0.0627427" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0684004, 0.0685049, 0.0685322, 0.0684213, 0.0682185, 0.0678271, 0.0671581", \
            "0.0681604, 0.068269, 0.0683023, 0.0682583, 0.0681415, 0.0678996, 0.0674659", \
            "0.068052, 0.0681652, 0.0682022, 0.0681957, 0.0681305, 0.067982, 0.0677008", \
            "0.0679465, 0.0680661, 0.0681073, 0.068135, 0.0681205, 0.0680699, 0.0679573", \
            "0.067969, 0.0680893, 0.0681331, 0.0681751, 0.0681852, 0.0681886, 0.0681804", \
            "0.0685777, 0.0687001, 0.0687478, 0.0687958, 0.0688096, 0.0688211, 0.0688315", \
            "0.070551, 0.070677, 0.0707297, 0.0707856, 0.0708021, 0.0708157, 0.0708273" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0577783, 0.0580364, 0.0581345, 0.0582324, 0.0582584, 0.0582768, 0.0582869", \
            "0.0570197, 0.0572843, 0.057385, 0.0574863, 0.0575143, 0.057536, 0.0575512", \
            "0.0565851, 0.0568525, 0.0569544, 0.0570573, 0.0570864, 0.0571096, 0.0571276", \
            "0.056041, 0.0563137, 0.0564181, 0.0565239, 0.0565542, 0.0565791, 0.0565996", \
            "0.0554139, 0.0556919, 0.0557999, 0.0559103, 0.0559421, 0.0559684, 0.0559905", \
            "0.0553706, 0.0556497, 0.0557619, 0.0558787, 0.0559126, 0.0559409, 0.0559648", \
            "0.0567399, 0.0570311, 0.0571533, 0.0572844, 0.0573234, 0.0573562, 0.0573841" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0370458, 0.0370919, 0.0370953, 0.0369987, 0.0368538, 0.0365829, 0.0361283", \
            "0.0368931, 0.0369405, 0.0369461, 0.0368725, 0.0367572, 0.0365369, 0.0361599", \
            "0.0365729, 0.0364501, 0.0357905, 0.0319945, 0.0290458, 0.0252672, 0.0207316", \
            "0.0365251, 0.0364896, 0.0361566, 0.0338042, 0.0317547, 0.0289558, 0.0254038", \
            "0.0365816, 0.0366037, 0.0365303, 0.0357114, 0.0348292, 0.0334712, 0.0315553", \
            "0.0368784, 0.03692, 0.0369285, 0.0368546, 0.0367305, 0.0364919, 0.0360841", \
            "0.0376707, 0.0377213, 0.0377421, 0.0377607, 0.0377637, 0.0377626, 0.0377546" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0198805, 0.0201843, 0.0203014, 0.0204207, 0.0204546, 0.020482, 0.0205032", \
            "0.0197633, 0.0200669, 0.0201839, 0.0203033, 0.0203375, 0.0203655, 0.0203882", \
            "0.019708, 0.0200113, 0.0201284, 0.0202478, 0.0202822, 0.0203105, 0.0203339", \
            "0.0196608, 0.0199644, 0.0200823, 0.0202027, 0.0202374, 0.0202661, 0.0202903", \
            "0.0196757, 0.0199838, 0.0201061, 0.0202329, 0.0202698, 0.0203004, 0.0203263", \
            "0.0198892, 0.0202004, 0.020329, 0.0204657, 0.0205061, 0.0205399, 0.0205687", \
            "0.0205575, 0.0208704, 0.0210075, 0.0211589, 0.0212048, 0.0212438, 0.0212772" \
          );
        }
      }
    }
    pin (GATE_N) {
      direction : "output";
      function : "BIT_CAL_N*(ODT_EN+(GLOBAL_EN*!DATA_IN))";
      min_capacitance : 0.000246914;
      max_capacitance : 0.024;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.18338, 1.22157, 1.24786, 1.29089, 1.30873, 1.32659, 1.34433", \
            "1.21463, 1.25295, 1.27928, 1.32229, 1.34021, 1.35802, 1.37579", \
            "1.24048, 1.27884, 1.30519, 1.34827, 1.36616, 1.384, 1.40175", \
            "1.29096, 1.32937, 1.35576, 1.39887, 1.41678, 1.43463, 1.45238", \
            "1.39223, 1.43075, 1.4572, 1.5004, 1.51834, 1.53622, 1.554", \
            "1.59583, 1.63459, 1.66119, 1.7047, 1.72272, 1.74068, 1.75859", \
            "1.96656, 2.00681, 2.03425, 2.07876, 2.09699, 2.11502, 2.13301" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.305424, 0.352693, 0.386038, 0.440627, 0.463463, 0.486341, 0.509261", \
            "0.305413, 0.352664, 0.385496, 0.440309, 0.463572, 0.486581, 0.509532", \
            "0.305026, 0.352628, 0.386004, 0.440727, 0.463335, 0.486199, 0.509339", \
            "0.305063, 0.352686, 0.386004, 0.440746, 0.463428, 0.486196, 0.509323", \
            "0.305196, 0.352605, 0.386016, 0.440731, 0.463376, 0.486299, 0.509401", \
            "0.305874, 0.353132, 0.38615, 0.440971, 0.463769, 0.486559, 0.509348", \
            "0.31418, 0.360262, 0.392442, 0.446454, 0.468921, 0.491426, 0.514005" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.186502, 0.210211, 0.226608, 0.253569, 0.264808, 0.276032, 0.287243", \
            "0.216613, 0.240603, 0.257153, 0.284338, 0.295655, 0.30695, 0.318227", \
            "0.24473, 0.268899, 0.285564, 0.312907, 0.32428, 0.335633, 0.346965", \
            "0.30259, 0.326851, 0.343625, 0.37118, 0.382646, 0.394084, 0.405495", \
            "0.407272, 0.43668, 0.456174, 0.486971, 0.499404, 0.511612, 0.52362", \
            "0.56718, 0.607479, 0.633857, 0.675005, 0.691458, 0.707525, 0.723241", \
            "0.799061, 0.857356, 0.895401, 0.954411, 0.977907, 1.00078, 1.02308" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.201587, 0.23198, 0.253259, 0.288842, 0.303881, 0.319051, 0.334317", \
            "0.201538, 0.231991, 0.253276, 0.288886, 0.303944, 0.319128, 0.334393", \
            "0.200694, 0.23145, 0.252877, 0.288629, 0.303707, 0.31904, 0.334461", \
            "0.210208, 0.238138, 0.25767, 0.29155, 0.306008, 0.320575, 0.335382", \
            "0.256345, 0.278763, 0.295427, 0.324698, 0.337047, 0.350203, 0.363542", \
            "0.358042, 0.38454, 0.401297, 0.43074, 0.442742, 0.455323, 0.467432", \
            "0.538226, 0.570654, 0.593075, 0.62887, 0.644102, 0.658654, 0.673676" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.61686, 1.65316, 1.67827, 1.71955, 1.7368, 1.75397, 1.77115", \
            "1.64845, 1.68475, 1.70988, 1.75121, 1.76847, 1.78569, 1.80286", \
            "1.68, 1.71627, 1.7414, 1.78279, 1.80001, 1.81726, 1.83443", \
            "1.74402, 1.78031, 1.80544, 1.84678, 1.86405, 1.88129, 1.89848", \
            "1.87429, 1.91054, 1.93565, 1.97703, 1.99425, 2.0115, 2.02868", \
            "2.12967, 2.16589, 2.19097, 2.23225, 2.24947, 2.26666, 2.28386", \
            "2.55928, 2.59527, 2.6202, 2.66129, 2.67842, 2.69556, 2.71267" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.30809, 0.355548, 0.388325, 0.44271, 0.465542, 0.488373, 0.51126", \
            "0.308097, 0.355501, 0.388262, 0.442956, 0.465716, 0.488374, 0.511216", \
            "0.308508, 0.355467, 0.388422, 0.442566, 0.465484, 0.488341, 0.511112", \
            "0.30811, 0.355554, 0.388336, 0.442951, 0.465715, 0.488379, 0.511191", \
            "0.308499, 0.355546, 0.388453, 0.44267, 0.465402, 0.488182, 0.511164", \
            "0.308443, 0.355686, 0.388548, 0.442759, 0.465516, 0.488346, 0.511224", \
            "0.308605, 0.355682, 0.388572, 0.442719, 0.46543, 0.488198, 0.511031" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.696772, 0.766155, 0.814455, 0.895328, 0.928144, 0.954249, 0.97569", \
            "0.741603, 0.810997, 0.859198, 0.93982, 0.971261, 0.995663, 1.01636", \
            "0.775375, 0.839501, 0.880558, 0.939968, 0.962169, 0.996104, 1.02879", \
            "0.849936, 0.921021, 0.969836, 1.05018, 1.08025, 1.10343, 1.12289", \
            "0.968269, 1.04148, 1.09179, 1.17538, 1.20955, 1.2371, 1.25933", \
            "1.13656, 1.21083, 1.26224, 1.34669, 1.3821, 1.41763, 1.45297", \
            "1.38097, 1.4537, 1.50424, 1.58719, 1.62186, 1.65646, 1.69096" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.645965, 0.687779, 0.71196, 0.750145, 0.765925, 0.781942, 0.79788", \
            "0.64246, 0.683221, 0.707376, 0.745454, 0.761502, 0.777352, 0.793441", \
            "0.640731, 0.680626, 0.704469, 0.742585, 0.758455, 0.77443, 0.790453", \
            "0.639466, 0.679069, 0.702892, 0.741427, 0.758026, 0.774883, 0.792012", \
            "0.647997, 0.688822, 0.712271, 0.749295, 0.764888, 0.780446, 0.796105", \
            "0.65722, 0.723669, 0.751105, 0.789758, 0.80549, 0.821025, 0.836908", \
            "0.651368, 0.746681, 0.811067, 0.870635, 0.887494, 0.903012, 0.918127" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.68563, 0.733652, 0.766833, 0.820692, 0.843264, 0.865426, 0.887886", \
            "0.707945, 0.756028, 0.789511, 0.843697, 0.866134, 0.888449, 0.911114", \
            "0.732944, 0.781238, 0.814449, 0.868516, 0.891406, 0.913831, 0.936159", \
            "0.787127, 0.835385, 0.868978, 0.923435, 0.946085, 0.968383, 0.991276", \
            "0.901857, 0.950265, 0.983612, 1.03855, 1.06103, 1.08412, 1.1068", \
            "1.1112, 1.16015, 1.19388, 1.24899, 1.27172, 1.29485, 1.31755", \
            "1.43278, 1.4821, 1.51594, 1.57137, 1.60657, 1.64153, 1.67082" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.503691, 0.55349, 0.588682, 0.650482, 0.67745, 0.70503, 0.733244", \
            "0.504933, 0.555511, 0.590512, 0.651594, 0.67834, 0.705838, 0.733559", \
            "0.505489, 0.557166, 0.591998, 0.652684, 0.679232, 0.706518, 0.73408", \
            "0.505681, 0.558483, 0.593252, 0.653647, 0.680063, 0.707183, 0.734646", \
            "0.5057, 0.555957, 0.590878, 0.651879, 0.678637, 0.706056, 0.733745", \
            "0.505305, 0.553785, 0.589992, 0.653686, 0.68147, 0.709614, 0.738435", \
            "0.515493, 0.566393, 0.603951, 0.668777, 0.696634, 0.724831, 0.753296" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.463422, 0.499871, 0.524171, 0.561319, 0.575364, 0.588339, 0.600117", \
            "0.496626, 0.534314, 0.560027, 0.601184, 0.617666, 0.633572, 0.64881", \
            "0.530563, 0.568815, 0.595105, 0.637782, 0.655219, 0.672342, 0.689081", \
            "0.600688, 0.639468, 0.6662, 0.709789, 0.72778, 0.7456, 0.763242", \
            "0.738311, 0.777302, 0.804006, 0.847494, 0.865442, 0.883242, 0.900905", \
            "0.948199, 0.986502, 1.01265, 1.05514, 1.07303, 1.0907, 1.10818", \
            "1.22918, 1.26697, 1.29267, 1.33445, 1.35172, 1.36894, 1.38607" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.331238, 0.377747, 0.409805, 0.462554, 0.484729, 0.506889, 0.529149", \
            "0.331681, 0.378366, 0.410363, 0.462548, 0.484314, 0.506121, 0.528029", \
            "0.331885, 0.378556, 0.410506, 0.46267, 0.484345, 0.506055, 0.527667", \
            "0.331633, 0.378031, 0.409873, 0.461854, 0.48346, 0.505077, 0.526603", \
            "0.330103, 0.375111, 0.406293, 0.457725, 0.479136, 0.500629, 0.522082", \
            "0.333356, 0.375811, 0.405634, 0.455403, 0.476285, 0.497359, 0.518401", \
            "0.347102, 0.385944, 0.414005, 0.461307, 0.481341, 0.501493, 0.521901" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.608308, 0.65474, 0.687162, 0.739775, 0.76154, 0.783328, 0.805317", \
            "0.637647, 0.684269, 0.71602, 0.768761, 0.790834, 0.812808, 0.834408", \
            "0.667842, 0.714448, 0.74618, 0.798973, 0.82099, 0.843, 0.864628", \
            "0.730488, 0.777042, 0.808888, 0.861643, 0.883499, 0.905599, 0.927301", \
            "0.857501, 0.903994, 0.936009, 0.988433, 1.01067, 1.03246, 1.05406", \
            "1.07804, 1.12461, 1.15642, 1.20893, 1.23104, 1.25275, 1.27438", \
            "1.39651, 1.44345, 1.47552, 1.52818, 1.55018, 1.57203, 1.59357" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.389012, 0.449432, 0.493922, 0.56342, 0.593152, 0.623031, 0.653013", \
            "0.38866, 0.451202, 0.491918, 0.56308, 0.592963, 0.622876, 0.65259", \
            "0.388512, 0.451144, 0.49206, 0.56305, 0.592944, 0.622852, 0.652559", \
            "0.388104, 0.450923, 0.492617, 0.562983, 0.592895, 0.622791, 0.652544", \
            "0.390126, 0.451729, 0.493231, 0.563535, 0.593311, 0.623137, 0.653069", \
            "0.398562, 0.458325, 0.499065, 0.567932, 0.5973, 0.626725, 0.656269", \
            "0.424033, 0.480114, 0.519084, 0.584882, 0.613341, 0.641873, 0.670449" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.674835, 0.746237, 0.795647, 0.876585, 0.91002, 0.943028, 0.97564", \
            "0.710219, 0.781803, 0.83141, 0.913156, 0.9472, 0.981075, 1.01476", \
            "0.745508, 0.817161, 0.866896, 0.94888, 0.983113, 1.01728, 1.05132", \
            "0.815226, 0.887089, 0.936889, 1.01908, 1.05342, 1.08773, 1.12193", \
            "0.935698, 1.00762, 1.05747, 1.13978, 1.17417, 1.20855, 1.24283", \
            "1.1094, 1.18129, 1.23112, 1.31338, 1.34775, 1.38206, 1.41641", \
            "1.3407, 1.41257, 1.46248, 1.54481, 1.57922, 1.61361, 1.64794" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.642068, 0.735461, 0.800334, 0.908464, 0.953352, 0.998243, 1.04314", \
            "0.642423, 0.735777, 0.800666, 0.908346, 0.953333, 0.998239, 1.04308", \
            "0.642743, 0.736062, 0.801077, 0.908488, 0.953516, 0.998568, 1.04362", \
            "0.643122, 0.736577, 0.801496, 0.90947, 0.954464, 0.99937, 1.04418", \
            "0.644041, 0.737335, 0.802424, 0.910215, 0.955105, 1.00009, 1.04511", \
            "0.647611, 0.740287, 0.804856, 0.912091, 0.956994, 1.00193, 1.04692", \
            "0.656122, 0.747342, 0.811452, 0.918332, 0.962387, 1.00731, 1.05212" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.085685, 0.0852567, 0.0845755, 0.0826185, 0.0814731, 0.0801357, 0.0786126", \
            "0.0865227, 0.0865391, 0.0863629, 0.0855921, 0.0850536, 0.0843714, 0.0835383", \
            "0.0867765, 0.0869326, 0.086952, 0.086739, 0.086529, 0.0862311, 0.0858349", \
            "0.0866491, 0.0868537, 0.0869619, 0.0870676, 0.0870767, 0.0870534, 0.0869958", \
            "0.0858874, 0.0861016, 0.0862232, 0.0863856, 0.0864416, 0.0864911, 0.0865343", \
            "0.0848731, 0.0851232, 0.0852695, 0.0854713, 0.0855435, 0.0856093, 0.0856697", \
            "0.0846123, 0.0848983, 0.0850714, 0.0853182, 0.0854088, 0.0854929, 0.085571" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0639248, 0.0644095, 0.0647168, 0.065159, 0.0653181, 0.065462, 0.065591", \
            "0.0633714, 0.0639086, 0.0642472, 0.0647339, 0.0649097, 0.0650694, 0.0652135", \
            "0.0629664, 0.0635244, 0.0638768, 0.0643844, 0.0645684, 0.0647359, 0.0648876", \
            "0.0624026, 0.0629658, 0.063323, 0.063839, 0.0640263, 0.064197, 0.0643518", \
            "0.0618161, 0.062378, 0.0627381, 0.0632627, 0.0634544, 0.0636296, 0.0637889", \
            "0.0617738, 0.0622981, 0.0626378, 0.0631348, 0.0633168, 0.0634836, 0.0636358", \
            "0.0639592, 0.0643753, 0.0646487, 0.0650459, 0.0651893, 0.0653193, 0.0654365" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.064621, 0.0646326, 0.0646366, 0.0646345, 0.0646297, 0.0646215, 0.0646095", \
            "0.0644725, 0.0644872, 0.0644937, 0.0644975, 0.0644962, 0.0644928, 0.064487", \
            "0.0643968, 0.0644115, 0.0644185, 0.0644243, 0.0644245, 0.0644232, 0.0644204", \
            "0.0642784, 0.064161, 0.0639601, 0.0632882, 0.0628442, 0.0622868, 0.0616069", \
            "0.0642448, 0.0642552, 0.064258, 0.0642469, 0.0642321, 0.0642077, 0.0641701", \
            "0.0645153, 0.0645224, 0.0645244, 0.0645236, 0.0645219, 0.0645195, 0.0645167", \
            "0.0653986, 0.065386, 0.0653757, 0.0653571, 0.065349, 0.0653406, 0.0653322" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.101707, 0.101543, 0.101432, 0.101243, 0.101151, 0.101041, 0.100902", \
            "0.101859, 0.101697, 0.101584, 0.101402, 0.101324, 0.10124, 0.101144", \
            "0.0950531, 0.0813178, 0.068503, 0.044002, 0.0919377, 0.0918595, 0.0917766", \
            "0.101997, 0.100189, 0.0975465, 0.0898453, 0.0852539, 0.0798513, 0.0736776", \
            "0.101229, 0.101244, 0.101202, 0.100925, 0.100673, 0.100299, 0.0997703", \
            "0.101185, 0.101274, 0.10131, 0.101338, 0.101342, 0.101345, 0.101348", \
            "0.1024, 0.102559, 0.102642, 0.10274, 0.102769, 0.102793, 0.102812" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0564967, 0.0563046, 0.0560552, 0.0553194, 0.0548557, 0.0542829, 0.0535919", \
            "0.0562215, 0.0561301, 0.0560036, 0.0556091, 0.055348, 0.0550146, 0.0545988", \
            "0.0560437, 0.0559986, 0.0559313, 0.0557146, 0.0555666, 0.0553732, 0.0551257", \
            "0.0556851, 0.0556792, 0.0556609, 0.0555941, 0.0555462, 0.0554812, 0.055395", \
            "0.0551329, 0.0551594, 0.0551721, 0.0551831, 0.0551836, 0.055181, 0.0551748", \
            "0.0550878, 0.0551267, 0.0551505, 0.0551842, 0.0551965, 0.0552076, 0.0552179", \
            "0.056421, 0.0564566, 0.05648, 0.0565159, 0.0906222, 0.0906689, 0.0907126" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.065905, 0.0646195, 0.0630365, 0.0587251, 0.0562287, 0.0533308, 0.0500614", \
            "0.0671305, 0.0664071, 0.0655277, 0.0629608, 0.0613617, 0.0594128, 0.0571034", \
            "0.067765, 0.0673122, 0.0667971, 0.0652609, 0.0642582, 0.0629915, 0.0614332", \
            "0.0682892, 0.0680935, 0.0678972, 0.0673312, 0.0669464, 0.0664372, 0.0657768", \
            "0.0684657, 0.0684229, 0.0683845, 0.0682917, 0.0682325, 0.0681532, 0.0680457", \
            "0.0689386, 0.0689363, 0.0689319, 0.068921, 0.0689154, 0.0689093, 0.0689029", \
            "0.0708219, 0.0708302, 0.0708348, 0.0708402, 0.0708416, 0.0708426, 0.0708431" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0260488, 0.0260819, 0.0260354, 0.0257428, 0.0255083, 0.0251903, 0.0247779", \
            "0.0259024, 0.0259691, 0.0259784, 0.0258738, 0.0257635, 0.0256003, 0.0253747", \
            "0.0257933, 0.0258717, 0.0259043, 0.0258906, 0.0258459, 0.0257687, 0.0256518", \
            "0.025632, 0.0257136, 0.0257603, 0.0258124, 0.0258204, 0.0258166, 0.0257976", \
            "0.0254615, 0.02554, 0.0255883, 0.0256585, 0.0256845, 0.0257081, 0.0257292", \
            "0.0255137, 0.0255812, 0.0256241, 0.0256887, 0.0257138, 0.0257376, 0.0257605", \
            "0.0260517, 0.0261013, 0.0261342, 0.0261856, 0.0262061, 0.0262258, 0.026245" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0288428, 0.0284668, 0.0280348, 0.0268897, 0.0262085, 0.0253838, 0.0243985", \
            "0.0289118, 0.0287073, 0.0284601, 0.0277748, 0.0273541, 0.0268355, 0.026205", \
            "0.0289288, 0.0288189, 0.0286778, 0.0282683, 0.0280089, 0.0276834, 0.0272807", \
            "0.0289154, 0.0288886, 0.0288453, 0.0287029, 0.0286066, 0.0284816, 0.0283219", \
            "0.028957, 0.0289664, 0.0289679, 0.0289586, 0.028949, 0.028935, 0.0289158", \
            "0.029195, 0.0292113, 0.0292209, 0.0292337, 0.0292381, 0.0292419, 0.0292453", \
            "0.0298951, 0.0299105, 0.0299202, 0.0299348, 0.0299403, 0.0299455, 0.0299505" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0473746;
      rise_capacitance : 0.0474206;
      fall_capacitance : 0.0473286;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0145847;
      rise_capacitance : 0.0146251;
      fall_capacitance : 0.0145443;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128706;
      rise_capacitance : 0.0129208;
      fall_capacitance : 0.0128203;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00499473;
      rise_capacitance : 0.00496673;
      fall_capacitance : 0.00502274;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00474606;
      rise_capacitance : 0.00471936;
      fall_capacitance : 0.00477277;
    }
  }
}
