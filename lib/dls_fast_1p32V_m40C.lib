/* dls_fast_1p32V_m40C: AGLO cells at ff, 1.32 V, -40 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2 is characterised with its fixture in place, 16 fF from GATE_N and 40 fF from GATE_P to VSS,
   charged within its internal power. Its load index and max_capacitance are the load added
   beyond the fixture, up to a greatest load in all of GATE_N 24 fF and GATE_P 60 fF. */
library (dls_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dls_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : dls_fast_1p32V_m40C;
  power_lut_template (POWER_7x7_ag_pdslice_2_GATE_N) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("2.66667e-05, 0.000624, 0.00104, 0.001728, 0.00288, 0.0048, 0.008");
  }
  lu_table_template (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("2.66667e-05, 0.000624, 0.00104, 0.001728, 0.00288, 0.0048, 0.008");
  }
  power_lut_template (POWER_7x7_ag_pdslice_2_GATE_P) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("6.66667e-05, 0.00156, 0.0026, 0.00432, 0.0072, 0.012, 0.02");
  }
  lu_table_template (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("6.66667e-05, 0.00156, 0.0026, 0.00432, 0.0072, 0.012, 0.02");
  }
  cell (ag_pdslice_2) {
    area : 215.914;
    cell_leakage_power : 3647.87;
    leakage_power () {
      value : 4052.05;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3997.61;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3997.62;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3943.18;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3962.28;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3818.45;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3905.26;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3761.44;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3752.84;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3817.18;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3978.33;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 4042.67;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3882.18;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3912.31;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 4087.78;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 4117.9;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3806.15;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3751.71;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3751.71;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3697.28;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3716.37;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3549.72;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3596.8;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3430.15;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 2171.13;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2228.69;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 2620.47;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 2678.02;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3636.28;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3572.98;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 3779.31;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3716.01;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    pin (GATE_P) {
      direction : "output";
      function : "!(BIT_CAL_P*(ODT_EN+(GLOBAL_EN*DATA_IN)))";
      min_capacitance : 6.66667e-05;
      max_capacitance : 0.02;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.105152, 0.107192, 0.108615, 0.110976, 0.114911, 0.121457, 0.132341", \
            "0.125951, 0.128013, 0.129472, 0.131859, 0.135859, 0.142495, 0.153542", \
            "0.146918, 0.148941, 0.150356, 0.152678, 0.156602, 0.163154, 0.174134", \
            "0.17949, 0.182062, 0.183841, 0.186768, 0.191606, 0.199525, 0.212366", \
            "0.225603, 0.228859, 0.2311, 0.234778, 0.240868, 0.250792, 0.266827", \
            "0.286092, 0.290384, 0.293361, 0.298262, 0.306151, 0.319181, 0.340071", \
            "0.357762, 0.363455, 0.367422, 0.373985, 0.384966, 0.402411, 0.430492" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.120742, 0.123603, 0.12566, 0.129002, 0.134617, 0.14405, 0.159942", \
            "0.120615, 0.123393, 0.125358, 0.128602, 0.134052, 0.143458, 0.159566", \
            "0.128629, 0.13121, 0.133012, 0.136042, 0.141115, 0.149787, 0.164536", \
            "0.154852, 0.157252, 0.159006, 0.161801, 0.1664, 0.173809, 0.186701", \
            "0.20206, 0.204825, 0.206618, 0.209763, 0.214935, 0.223777, 0.238239", \
            "0.282153, 0.285357, 0.287453, 0.291205, 0.297502, 0.307729, 0.324956", \
            "0.412712, 0.416293, 0.419408, 0.424581, 0.432148, 0.444392, 0.466275" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.482285, 0.484954, 0.486805, 0.489853, 0.494922, 0.503282, 0.517002", \
            "0.504049, 0.506704, 0.508546, 0.511581, 0.516629, 0.524961, 0.538649", \
            "0.527118, 0.529757, 0.531589, 0.534606, 0.539628, 0.547917, 0.561543", \
            "0.574763, 0.577382, 0.5792, 0.582195, 0.587178, 0.595407, 0.608938", \
            "0.659005, 0.661597, 0.663396, 0.666361, 0.6713, 0.679447, 0.692854", \
            "0.800334, 0.80323, 0.805229, 0.808502, 0.813943, 0.822929, 0.837682", \
            "1.01713, 1.0209, 1.02351, 1.02784, 1.03506, 1.04701, 1.06629" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.149127, 0.152033, 0.154083, 0.157428, 0.163046, 0.17243, 0.188148", \
            "0.149443, 0.152336, 0.154337, 0.1577, 0.163328, 0.172701, 0.188376", \
            "0.149524, 0.152417, 0.154469, 0.157811, 0.163431, 0.172796, 0.188494", \
            "0.149647, 0.152559, 0.154587, 0.157959, 0.163553, 0.172943, 0.188614", \
            "0.150188, 0.153138, 0.155081, 0.158388, 0.163958, 0.173371, 0.189088", \
            "0.167516, 0.170762, 0.172885, 0.176189, 0.181377, 0.191456, 0.207693", \
            "0.217367, 0.220894, 0.223253, 0.227017, 0.234794, 0.247858, 0.26637" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.475737, 0.48055, 0.483901, 0.489461, 0.498781, 0.514361, 0.540406", \
            "0.507702, 0.512519, 0.515884, 0.521443, 0.53077, 0.546352, 0.572402", \
            "0.537044, 0.541863, 0.545229, 0.550791, 0.560124, 0.575714, 0.601777", \
            "0.585806, 0.590615, 0.593947, 0.599509, 0.608825, 0.624399, 0.650437", \
            "0.655379, 0.660189, 0.66352, 0.66897, 0.67826, 0.69371, 0.719649", \
            "0.743535, 0.748525, 0.751969, 0.75758, 0.766936, 0.782337, 0.80807", \
            "0.841418, 0.847578, 0.851342, 0.85756, 0.867993, 0.885497, 0.912979" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.355833, 0.360042, 0.3629, 0.367518, 0.374827, 0.38555, 0.402373", \
            "0.356064, 0.36028, 0.363159, 0.367788, 0.375089, 0.385846, 0.402628", \
            "0.359049, 0.363359, 0.366325, 0.371099, 0.378733, 0.390096, 0.406485", \
            "0.37125, 0.375882, 0.3791, 0.384311, 0.392961, 0.406637, 0.426314", \
            "0.390913, 0.395795, 0.399153, 0.404661, 0.41403, 0.429389, 0.454139", \
            "0.416478, 0.421328, 0.424509, 0.430216, 0.439409, 0.455032, 0.48133", \
            "0.451458, 0.455669, 0.458456, 0.463571, 0.473583, 0.487774, 0.513951" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.693017, 0.695559, 0.697324, 0.700232, 0.705072, 0.713068, 0.726227", \
            "0.721721, 0.724264, 0.726029, 0.728937, 0.733777, 0.741772, 0.754931", \
            "0.750597, 0.753141, 0.754905, 0.757813, 0.762653, 0.770649, 0.783807", \
            "0.808145, 0.81069, 0.812455, 0.815362, 0.820202, 0.828198, 0.841357", \
            "0.90506, 0.907604, 0.909371, 0.912284, 0.917123, 0.925119, 0.938277", \
            "1.04169, 1.04424, 1.04601, 1.04893, 1.05378, 1.06173, 1.07485", \
            "1.23051, 1.23313, 1.23496, 1.23797, 1.24301, 1.25134, 1.26471" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.150563, 0.153433, 0.155461, 0.158773, 0.164333, 0.173618, 0.189185", \
            "0.150542, 0.153436, 0.15546, 0.158779, 0.164311, 0.173633, 0.189163", \
            "0.150563, 0.15344, 0.155452, 0.158774, 0.164323, 0.17364, 0.18917", \
            "0.150655, 0.153571, 0.155557, 0.158862, 0.164404, 0.173705, 0.18928", \
            "0.151507, 0.154289, 0.156128, 0.159564, 0.164928, 0.174214, 0.189782", \
            "0.153493, 0.156696, 0.158789, 0.162043, 0.16704, 0.176637, 0.191738", \
            "0.16502, 0.167926, 0.16985, 0.172879, 0.177606, 0.184823, 0.202082" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.32713, 0.332118, 0.335594, 0.341334, 0.350944, 0.366946, 0.393595", \
            "0.357681, 0.362668, 0.366145, 0.371883, 0.38149, 0.397487, 0.424131", \
            "0.380613, 0.385597, 0.389066, 0.394804, 0.404404, 0.420396, 0.447023", \
            "0.412637, 0.417616, 0.421087, 0.426824, 0.436413, 0.452403, 0.479014", \
            "0.455653, 0.460621, 0.464121, 0.469848, 0.479462, 0.495423, 0.522006", \
            "0.51132, 0.516404, 0.519911, 0.525647, 0.535413, 0.551364, 0.577979", \
            "0.579291, 0.584522, 0.588135, 0.594084, 0.604259, 0.620837, 0.647794" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.289789, 0.29658, 0.30132, 0.309172, 0.32234, 0.344355, 0.381186", \
            "0.289705, 0.296495, 0.301243, 0.309102, 0.322275, 0.344304, 0.381146", \
            "0.290481, 0.297245, 0.301946, 0.309742, 0.322856, 0.344763, 0.381482", \
            "0.293291, 0.299909, 0.30452, 0.312196, 0.325042, 0.346586, 0.382779", \
            "0.298002, 0.304526, 0.30918, 0.316773, 0.329473, 0.350643, 0.386203", \
            "0.302459, 0.309386, 0.313974, 0.32134, 0.334383, 0.355688, 0.391438", \
            "0.309959, 0.316939, 0.3216, 0.328942, 0.340406, 0.362769, 0.398144" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.335962, 0.340173, 0.343097, 0.347935, 0.356024, 0.369455, 0.391731", \
            "0.360814, 0.365022, 0.367944, 0.37278, 0.380863, 0.394284, 0.416541", \
            "0.381251, 0.385463, 0.38839, 0.393227, 0.401311, 0.414742, 0.437008", \
            "0.412173, 0.416384, 0.419325, 0.424169, 0.432269, 0.445724, 0.468035", \
            "0.458004, 0.462242, 0.46519, 0.470031, 0.478163, 0.491654, 0.51404", \
            "0.526134, 0.530423, 0.533389, 0.538256, 0.546315, 0.559831, 0.582227", \
            "0.62529, 0.629377, 0.63221, 0.636876, 0.644728, 0.658426, 0.68054" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.23055, 0.236116, 0.239977, 0.246347, 0.256985, 0.274676, 0.303965", \
            "0.23032, 0.235881, 0.239736, 0.246093, 0.256723, 0.274389, 0.303646", \
            "0.230396, 0.235946, 0.239802, 0.246171, 0.256802, 0.274466, 0.30374", \
            "0.230874, 0.236427, 0.240311, 0.246682, 0.257352, 0.275089, 0.304412", \
            "0.231553, 0.237105, 0.241056, 0.247465, 0.258239, 0.276029, 0.305539", \
            "0.232401, 0.238246, 0.242148, 0.24832, 0.259506, 0.277489, 0.306934", \
            "0.237933, 0.243778, 0.247638, 0.253713, 0.263232, 0.281971, 0.310583" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.566715, 0.576703, 0.583656, 0.595144, 0.614366, 0.646358, 0.699586", \
            "0.598256, 0.608247, 0.615198, 0.626692, 0.645918, 0.677922, 0.73116", \
            "0.625636, 0.635632, 0.642593, 0.654089, 0.673326, 0.70534, 0.758601", \
            "0.664439, 0.674444, 0.681405, 0.692916, 0.712162, 0.744193, 0.797481", \
            "0.715101, 0.725113, 0.732103, 0.74361, 0.762867, 0.794935, 0.848265", \
            "0.777369, 0.787332, 0.794301, 0.80588, 0.825143, 0.857254, 0.910618", \
            "0.846914, 0.856853, 0.863793, 0.87531, 0.894668, 0.926653, 0.980042" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.626164, 0.640081, 0.649775, 0.665804, 0.692646, 0.737371, 0.811915", \
            "0.626265, 0.64019, 0.649876, 0.665908, 0.692746, 0.737482, 0.812025", \
            "0.626368, 0.640282, 0.649978, 0.666007, 0.692848, 0.737571, 0.812114", \
            "0.626547, 0.640468, 0.650159, 0.666189, 0.693026, 0.737754, 0.812292", \
            "0.626891, 0.640835, 0.650524, 0.66653, 0.693389, 0.738067, 0.812636", \
            "0.627725, 0.641539, 0.651272, 0.667298, 0.694027, 0.738688, 0.813227", \
            "0.629539, 0.64396, 0.653535, 0.669049, 0.696127, 0.740461, 0.81494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.332232, 0.336233, 0.339016, 0.343614, 0.351309, 0.364109, 0.385396", \
            "0.360588, 0.364588, 0.367369, 0.37197, 0.379664, 0.392462, 0.41375", \
            "0.385988, 0.389989, 0.39277, 0.39737, 0.40507, 0.41787, 0.439163", \
            "0.424392, 0.428391, 0.431179, 0.435775, 0.443476, 0.456282, 0.477582", \
            "0.48006, 0.484037, 0.486831, 0.491448, 0.499125, 0.511931, 0.533222", \
            "0.562236, 0.566219, 0.568976, 0.57351, 0.581206, 0.59401, 0.615279", \
            "0.683089, 0.686985, 0.689689, 0.694178, 0.702091, 0.714967, 0.735878" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.218501, 0.223942, 0.22772, 0.233961, 0.244455, 0.261955, 0.291175", \
            "0.218515, 0.223931, 0.22771, 0.233973, 0.24446, 0.261946, 0.291181", \
            "0.218512, 0.223944, 0.227722, 0.233968, 0.244462, 0.261952, 0.291181", \
            "0.218588, 0.224005, 0.227784, 0.234032, 0.244509, 0.261991, 0.291203", \
            "0.218769, 0.224194, 0.227977, 0.23422, 0.244696, 0.262108, 0.29129", \
            "0.220026, 0.225502, 0.229143, 0.234971, 0.245715, 0.263, 0.29177", \
            "0.227529, 0.23291, 0.236468, 0.242076, 0.250875, 0.268324, 0.295896" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.193716, 0.19378, 0.193825, 0.193896, 0.194013, 0.194196, 0.194473", \
            "0.19129, 0.191376, 0.191434, 0.19153, 0.191684, 0.191929, 0.192301", \
            "0.190485, 0.190561, 0.190613, 0.190699, 0.19084, 0.191066, 0.191415", \
            "0.191024, 0.191074, 0.191108, 0.191164, 0.191259, 0.191414, 0.191662", \
            "0.195936, 0.195928, 0.195923, 0.195916, 0.195908, 0.195901, 0.195903", \
            "0.212128, 0.212033, 0.211969, 0.211864, 0.211696, 0.21143, 0.211021", \
            "0.250109, 0.249914, 0.249779, 0.24956, 0.2492, 0.248622, 0.247712" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0904308, 0.0905132, 0.0905697, 0.0906613, 0.0908101, 0.0910455, 0.0914054", \
            "0.0889034, 0.0889751, 0.0890245, 0.0891051, 0.0892372, 0.089449, 0.0897801", \
            "0.0882397, 0.088302, 0.088345, 0.0884152, 0.0885305, 0.0887164, 0.0890096", \
            "0.088086, 0.0881367, 0.0881715, 0.0882285, 0.0883218, 0.0884719, 0.0887084", \
            "0.0897524, 0.0897884, 0.0898132, 0.0898534, 0.089919, 0.090024, 0.0901881", \
            "0.0956344, 0.0956566, 0.0956718, 0.0956966, 0.0957368, 0.0958007, 0.0958994", \
            "0.109527, 0.109539, 0.109547, 0.10956, 0.109581, 0.109615, 0.109668" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.198084, 0.198051, 0.19803, 0.197995, 0.197939, 0.197854, 0.197728", \
            "0.197757, 0.197725, 0.197704, 0.19767, 0.197615, 0.197531, 0.197407", \
            "0.197979, 0.197949, 0.197928, 0.197895, 0.197843, 0.197763, 0.197644", \
            "0.199304, 0.199275, 0.199256, 0.199224, 0.199174, 0.199096, 0.198981", \
            "0.203645, 0.203618, 0.203599, 0.203568, 0.203519, 0.203441, 0.203325", \
            "0.214115, 0.214092, 0.214076, 0.21405, 0.214006, 0.213931, 0.213805", \
            "0.237008, 0.236968, 0.236942, 0.236899, 0.236837, 0.236757, 0.236679" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.100476, 0.100483, 0.100488, 0.100496, 0.100508, 0.100528, 0.100559", \
            "0.100013, 0.10002, 0.100025, 0.100033, 0.100045, 0.100065, 0.100095", \
            "0.100117, 0.100124, 0.100129, 0.100136, 0.100149, 0.100168, 0.100198", \
            "0.10116, 0.101167, 0.101171, 0.101179, 0.101191, 0.101211, 0.10124", \
            "0.104797, 0.104803, 0.104808, 0.104815, 0.104826, 0.104845, 0.104874", \
            "0.11433, 0.114336, 0.114341, 0.114349, 0.114363, 0.114385, 0.114419", \
            "0.136136, 0.136139, 0.136142, 0.136146, 0.136153, 0.136164, 0.136183" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.173543, 0.173549, 0.173553, 0.173559, 0.173568, 0.173582, 0.173603", \
            "0.172787, 0.172792, 0.172796, 0.172801, 0.17281, 0.172823, 0.172842", \
            "0.173018, 0.173023, 0.173026, 0.173031, 0.173039, 0.173051, 0.173068", \
            "0.174529, 0.174534, 0.174537, 0.174542, 0.17455, 0.174562, 0.174579", \
            "0.178988, 0.178993, 0.178996, 0.179001, 0.17901, 0.179024, 0.179046", \
            "0.189658, 0.189664, 0.189669, 0.189675, 0.189686, 0.189703, 0.189726", \
            "0.213065, 0.213071, 0.213075, 0.213082, 0.213093, 0.21311, 0.213134" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.113894, 0.113907, 0.113915, 0.113929, 0.11395, 0.113981, 0.114027", \
            "0.112309, 0.112322, 0.112331, 0.112344, 0.112366, 0.112399, 0.112445", \
            "0.111807, 0.11182, 0.111829, 0.111843, 0.111865, 0.111899, 0.111946", \
            "0.112155, 0.112169, 0.112179, 0.112193, 0.112216, 0.112251, 0.1123", \
            "0.115446, 0.115461, 0.115471, 0.115487, 0.115512, 0.11555, 0.115604", \
            "0.12491, 0.124927, 0.124938, 0.124956, 0.124985, 0.125029, 0.125092", \
            "0.146828, 0.146848, 0.146862, 0.146884, 0.146919, 0.146972, 0.14705" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.125994, 0.125985, 0.125978, 0.125963, 0.125931, 0.12585, 0.125607", \
            "0.12577, 0.125765, 0.125761, 0.125753, 0.125734, 0.125685, 0.125528", \
            "0.125874, 0.125872, 0.12587, 0.125866, 0.125857, 0.125828, 0.12573", \
            "0.126388, 0.12639, 0.12639, 0.126391, 0.12639, 0.126384, 0.126349", \
            "0.127873, 0.127876, 0.127878, 0.127881, 0.127885, 0.127891, 0.127894", \
            "0.131392, 0.131396, 0.131398, 0.131402, 0.131408, 0.131418, 0.131432", \
            "0.139155, 0.139159, 0.139162, 0.139167, 0.139175, 0.139188, 0.139206" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0303236, 0.0303387, 0.0303489, 0.0303651, 0.0303905, 0.0304287, 0.030483", \
            "0.0301845, 0.0301997, 0.0302099, 0.0302262, 0.0302517, 0.0302901, 0.0303447", \
            "0.0302816, 0.0302972, 0.0303077, 0.0303243, 0.0303505, 0.03039, 0.0304461", \
            "0.0307782, 0.0307947, 0.0308058, 0.0308234, 0.0308512, 0.0308931, 0.0309529", \
            "0.0321579, 0.0321755, 0.0321874, 0.0322063, 0.0322362, 0.0322815, 0.0323465", \
            "0.0355164, 0.0355353, 0.035548, 0.0355683, 0.0356006, 0.03565, 0.0357216", \
            "0.0430588, 0.0430778, 0.0430906, 0.0431113, 0.0431441, 0.0431948, 0.0432694" \
          );
        }
      }
    }
    pin (GATE_N) {
      direction : "output";
      function : "BIT_CAL_N*(ODT_EN+(GLOBAL_EN*!DATA_IN))";
      min_capacitance : 2.66667e-05;
      max_capacitance : 0.008;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.530078, 0.531687, 0.532804, 0.53466, 0.537751, 0.542896, 0.551444", \
            "0.549594, 0.551205, 0.552323, 0.554176, 0.557269, 0.562413, 0.570957", \
            "0.569153, 0.570764, 0.571882, 0.573735, 0.576829, 0.581973, 0.590517", \
            "0.610389, 0.612, 0.613118, 0.614975, 0.618076, 0.623227, 0.631771", \
            "0.690197, 0.691803, 0.692918, 0.694769, 0.697899, 0.703058, 0.711623", \
            "0.830798, 0.832617, 0.833878, 0.835953, 0.839402, 0.84509, 0.854439", \
            "1.03747, 1.03979, 1.04141, 1.04408, 1.04861, 1.0561, 1.06836" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.181555, 0.183631, 0.185091, 0.187484, 0.191507, 0.198203, 0.20939", \
            "0.181583, 0.18365, 0.185117, 0.187503, 0.191528, 0.19822, 0.209412", \
            "0.18159, 0.183658, 0.185125, 0.187512, 0.191536, 0.198226, 0.209417", \
            "0.18163, 0.183724, 0.185184, 0.187546, 0.191578, 0.198289, 0.209487", \
            "0.182024, 0.184035, 0.185402, 0.187884, 0.191927, 0.198597, 0.20976", \
            "0.200388, 0.202522, 0.203966, 0.206287, 0.210004, 0.216983, 0.227818", \
            "0.255778, 0.258192, 0.259831, 0.262473, 0.266726, 0.274732, 0.288939" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.107261, 0.1083, 0.109032, 0.110237, 0.112238, 0.11559, 0.12116", \
            "0.130659, 0.131712, 0.132442, 0.13366, 0.135702, 0.139086, 0.14473", \
            "0.154374, 0.155427, 0.156157, 0.157359, 0.159406, 0.162786, 0.168448", \
            "0.196374, 0.197662, 0.198556, 0.200025, 0.202467, 0.206509, 0.213139", \
            "0.259919, 0.261572, 0.262719, 0.264608, 0.267754, 0.272934, 0.281411", \
            "0.352339, 0.354542, 0.356075, 0.358605, 0.362819, 0.369774, 0.381048", \
            "0.483591, 0.486728, 0.488902, 0.492478, 0.497933, 0.507019, 0.522408" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.122775, 0.12418, 0.125208, 0.126879, 0.129672, 0.134344, 0.14217", \
            "0.122569, 0.123984, 0.124946, 0.126605, 0.129321, 0.133934, 0.141849", \
            "0.128755, 0.130105, 0.131016, 0.13253, 0.135081, 0.1394, 0.14668", \
            "0.152186, 0.153373, 0.15417, 0.155469, 0.157675, 0.161424, 0.16776", \
            "0.201299, 0.202585, 0.203495, 0.205197, 0.207838, 0.21205, 0.219047", \
            "0.287411, 0.289232, 0.290437, 0.29233, 0.295255, 0.300279, 0.309421", \
            "0.432854, 0.434949, 0.436348, 0.438563, 0.442233, 0.44952, 0.462285" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.698272, 0.699806, 0.700872, 0.702628, 0.705577, 0.710478, 0.718625", \
            "0.727009, 0.72854, 0.729609, 0.731372, 0.734321, 0.73923, 0.747391", \
            "0.755867, 0.757395, 0.758465, 0.760231, 0.763178, 0.768088, 0.776257", \
            "0.813853, 0.815384, 0.816448, 0.818204, 0.821161, 0.826066, 0.834232", \
            "0.917657, 0.919182, 0.920241, 0.921987, 0.924899, 0.929824, 0.937931", \
            "1.07246, 1.074, 1.07507, 1.07683, 1.07977, 1.08462, 1.09273", \
            "1.2958, 1.29743, 1.29856, 1.3004, 1.30346, 1.30849, 1.3167" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.182872, 0.184923, 0.18637, 0.188745, 0.192737, 0.199411, 0.210532", \
            "0.182854, 0.184937, 0.186352, 0.188755, 0.192745, 0.199411, 0.210523", \
            "0.18285, 0.184939, 0.186364, 0.18876, 0.192746, 0.199406, 0.210515", \
            "0.182916, 0.18498, 0.18644, 0.188789, 0.192805, 0.199432, 0.210568", \
            "0.18339, 0.18546, 0.186865, 0.189132, 0.193247, 0.199759, 0.210891", \
            "0.185068, 0.187161, 0.188582, 0.19087, 0.19455, 0.201192, 0.212163", \
            "0.193633, 0.195971, 0.197553, 0.200093, 0.20415, 0.210444, 0.219937" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.3619, 0.364403, 0.366083, 0.36879, 0.373041, 0.379454, 0.389113", \
            "0.397117, 0.3995, 0.401106, 0.4037, 0.407773, 0.413996, 0.423443", \
            "0.426101, 0.428652, 0.430343, 0.433087, 0.437365, 0.443832, 0.453552", \
            "0.468068, 0.471151, 0.473294, 0.476751, 0.482313, 0.490527, 0.502207", \
            "0.521451, 0.52453, 0.526676, 0.530223, 0.536279, 0.546675, 0.563696", \
            "0.600051, 0.603163, 0.60533, 0.608932, 0.615005, 0.625167, 0.641914", \
            "0.698715, 0.701811, 0.703969, 0.707545, 0.713555, 0.723623, 0.740393" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.284245, 0.285683, 0.286697, 0.288343, 0.291127, 0.295768, 0.303486", \
            "0.282437, 0.283842, 0.284857, 0.286491, 0.289255, 0.293868, 0.301533", \
            "0.284259, 0.28566, 0.286658, 0.288264, 0.290994, 0.295558, 0.303149", \
            "0.294209, 0.295603, 0.296586, 0.298158, 0.30088, 0.305356, 0.312899", \
            "0.310888, 0.312249, 0.313169, 0.314815, 0.317599, 0.322061, 0.32967", \
            "0.341408, 0.342841, 0.343812, 0.345373, 0.34816, 0.352913, 0.359775", \
            "0.379795, 0.382019, 0.383506, 0.385866, 0.389562, 0.39513, 0.403207" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.332162, 0.334232, 0.335673, 0.338045, 0.342026, 0.348638, 0.359626", \
            "0.351137, 0.353212, 0.354663, 0.357052, 0.361052, 0.367697, 0.378742", \
            "0.373619, 0.37571, 0.37716, 0.379566, 0.383582, 0.390265, 0.401361", \
            "0.417471, 0.419574, 0.421033, 0.423444, 0.427485, 0.434199, 0.445352", \
            "0.487213, 0.489333, 0.490803, 0.493225, 0.497255, 0.504024, 0.515212", \
            "0.591512, 0.593602, 0.595052, 0.597443, 0.601425, 0.608197, 0.619305", \
            "0.743304, 0.745491, 0.747018, 0.749529, 0.753693, 0.760538, 0.771738" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.248711, 0.251531, 0.253496, 0.256724, 0.262136, 0.271103, 0.285985", \
            "0.249042, 0.251877, 0.253835, 0.257068, 0.262497, 0.271487, 0.28639", \
            "0.249034, 0.251844, 0.2538, 0.257041, 0.262432, 0.271418, 0.286286", \
            "0.249212, 0.251965, 0.253904, 0.257084, 0.26242, 0.271252, 0.285954", \
            "0.251482, 0.254189, 0.256126, 0.259241, 0.264417, 0.273079, 0.287595", \
            "0.25551, 0.25828, 0.26016, 0.263186, 0.268047, 0.276446, 0.290021", \
            "0.274784, 0.276827, 0.278227, 0.281161, 0.286467, 0.294609, 0.306711" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.232884, 0.234451, 0.235538, 0.237327, 0.240325, 0.245292, 0.253516", \
            "0.262921, 0.264496, 0.265588, 0.267385, 0.270395, 0.275381, 0.28363", \
            "0.293635, 0.295201, 0.296286, 0.298078, 0.301078, 0.30605, 0.314285", \
            "0.343135, 0.344687, 0.345769, 0.347548, 0.350505, 0.355446, 0.363621", \
            "0.409208, 0.410766, 0.411845, 0.413619, 0.416565, 0.421436, 0.429624", \
            "0.495083, 0.496616, 0.49768, 0.499434, 0.502424, 0.50747, 0.515712", \
            "0.604432, 0.606072, 0.60721, 0.609086, 0.61221, 0.617378, 0.625917" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.187588, 0.189523, 0.19084, 0.193078, 0.196797, 0.202993, 0.213329", \
            "0.187624, 0.189558, 0.190877, 0.193113, 0.196832, 0.203029, 0.213367", \
            "0.186303, 0.188222, 0.189562, 0.191782, 0.195495, 0.201698, 0.212047", \
            "0.185039, 0.186984, 0.188304, 0.19049, 0.194155, 0.200328, 0.210652", \
            "0.184973, 0.186773, 0.188137, 0.190329, 0.193843, 0.199821, 0.210128", \
            "0.193517, 0.195168, 0.196297, 0.198548, 0.20235, 0.208224, 0.217811", \
            "0.218124, 0.219566, 0.220554, 0.222163, 0.224792, 0.231408, 0.241107" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.29872, 0.300713, 0.302095, 0.304384, 0.308208, 0.31458, 0.325166", \
            "0.325955, 0.32794, 0.32933, 0.331619, 0.33545, 0.341819, 0.352409", \
            "0.354079, 0.35607, 0.357451, 0.359747, 0.363575, 0.369951, 0.380547", \
            "0.406446, 0.408428, 0.409807, 0.412102, 0.415918, 0.422285, 0.432877", \
            "0.485249, 0.48726, 0.488654, 0.490951, 0.494772, 0.501155, 0.511749", \
            "0.59718, 0.599145, 0.60051, 0.602788, 0.606667, 0.613055, 0.623535", \
            "0.760296, 0.762378, 0.763822, 0.766201, 0.770162, 0.776707, 0.787493" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.230777, 0.233506, 0.235433, 0.238592, 0.243883, 0.252714, 0.267476", \
            "0.230797, 0.233543, 0.235434, 0.238605, 0.243903, 0.252744, 0.267498", \
            "0.230863, 0.233597, 0.235509, 0.238669, 0.243948, 0.252789, 0.267529", \
            "0.231467, 0.234167, 0.236087, 0.239205, 0.244459, 0.253273, 0.267956", \
            "0.23582, 0.238548, 0.24043, 0.243474, 0.248657, 0.257241, 0.27163", \
            "0.245283, 0.248004, 0.249848, 0.252815, 0.257574, 0.265733, 0.279157", \
            "0.272306, 0.274854, 0.276575, 0.279331, 0.283722, 0.290518, 0.301853" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.354153, 0.357221, 0.359355, 0.362887, 0.368793, 0.378629, 0.394995", \
            "0.385886, 0.388958, 0.391097, 0.394632, 0.400548, 0.410398, 0.426789", \
            "0.413344, 0.41642, 0.41856, 0.422101, 0.428023, 0.437885, 0.454291", \
            "0.453733, 0.456807, 0.458949, 0.462491, 0.468416, 0.478277, 0.494696", \
            "0.507605, 0.510678, 0.512815, 0.516361, 0.5223, 0.532181, 0.548675", \
            "0.577091, 0.580127, 0.582249, 0.585771, 0.591685, 0.601513, 0.617843", \
            "0.665407, 0.668463, 0.670593, 0.674118, 0.680018, 0.689798, 0.705987" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.374952, 0.379067, 0.381931, 0.386666, 0.394599, 0.407823, 0.429845", \
            "0.375037, 0.37915, 0.382011, 0.386751, 0.394682, 0.407892, 0.429925", \
            "0.375096, 0.379211, 0.382079, 0.38681, 0.394743, 0.407968, 0.42999", \
            "0.375365, 0.379471, 0.382313, 0.387034, 0.394969, 0.408156, 0.430167", \
            "0.376871, 0.380924, 0.38376, 0.388513, 0.396398, 0.409533, 0.431422", \
            "0.379999, 0.384172, 0.387008, 0.391584, 0.39934, 0.412357, 0.433962", \
            "0.392552, 0.396217, 0.398717, 0.40277, 0.410142, 0.423224, 0.443427" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.162881, 0.16291, 0.162929, 0.162961, 0.163013, 0.163095, 0.163224", \
            "0.161737, 0.161765, 0.161784, 0.161815, 0.161866, 0.161947, 0.162073", \
            "0.161206, 0.161233, 0.161252, 0.161283, 0.161334, 0.161414, 0.161539", \
            "0.160877, 0.160906, 0.160926, 0.160958, 0.16101, 0.161093, 0.161221", \
            "0.161631, 0.161662, 0.161683, 0.161717, 0.161773, 0.161862, 0.162", \
            "0.166072, 0.166105, 0.166128, 0.166164, 0.166224, 0.166319, 0.166464", \
            "0.177479, 0.177512, 0.177534, 0.177571, 0.177632, 0.17773, 0.177886" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.112394, 0.112438, 0.112468, 0.112517, 0.112596, 0.11272, 0.112908", \
            "0.110282, 0.110332, 0.110367, 0.110423, 0.110514, 0.110658, 0.110878", \
            "0.109558, 0.109607, 0.10964, 0.109695, 0.109784, 0.109924, 0.110139", \
            "0.110052, 0.110094, 0.110122, 0.110169, 0.110245, 0.110366, 0.110553", \
            "0.11449, 0.11451, 0.114523, 0.114544, 0.114579, 0.114634, 0.114718", \
            "0.128122, 0.128106, 0.128095, 0.128077, 0.128047, 0.127997, 0.127915", \
            "0.15974, 0.15967, 0.159622, 0.159543, 0.159415, 0.159209, 0.158883" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.1272, 0.127199, 0.127198, 0.127196, 0.127193, 0.127186, 0.127171", \
            "0.126992, 0.126991, 0.12699, 0.12699, 0.126988, 0.126984, 0.126974", \
            "0.127055, 0.127055, 0.127054, 0.127053, 0.127052, 0.127049, 0.127041", \
            "0.12765, 0.127649, 0.127649, 0.127648, 0.127646, 0.127642, 0.127634", \
            "0.129886, 0.129884, 0.129882, 0.129879, 0.129874, 0.129866, 0.129851", \
            "0.135107, 0.135105, 0.135105, 0.135103, 0.1351, 0.135095, 0.135086", \
            "0.148358, 0.148357, 0.148356, 0.148356, 0.148354, 0.148351, 0.148347" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.157881, 0.157862, 0.157849, 0.157827, 0.15779, 0.157728, 0.157624", \
            "0.158176, 0.158161, 0.15815, 0.158132, 0.158102, 0.158052, 0.157968", \
            "0.158378, 0.158369, 0.158363, 0.158353, 0.158336, 0.158306, 0.158254", \
            "0.159468, 0.159469, 0.159469, 0.159469, 0.159468, 0.159465, 0.159454", \
            "0.163173, 0.163182, 0.163188, 0.163197, 0.163212, 0.163234, 0.163263", \
            "0.173054, 0.173068, 0.173077, 0.173093, 0.173117, 0.173155, 0.173209", \
            "0.195943, 0.195957, 0.195966, 0.19598, 0.196004, 0.196041, 0.196098" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.112145, 0.112136, 0.11213, 0.112119, 0.112102, 0.112071, 0.11202", \
            "0.110619, 0.110613, 0.110609, 0.110602, 0.11059, 0.110569, 0.110533", \
            "0.110191, 0.110188, 0.110187, 0.110184, 0.11018, 0.110171, 0.110155", \
            "0.110709, 0.110712, 0.110713, 0.110716, 0.11072, 0.110726, 0.110734", \
            "0.113979, 0.113983, 0.113986, 0.113991, 0.114, 0.114013, 0.114033", \
            "0.123271, 0.123275, 0.123277, 0.123282, 0.123289, 0.123301, 0.12332", \
            "0.14494, 0.14494, 0.14494, 0.144941, 0.144941, 0.144943, 0.144947" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.17385, 0.173834, 0.173823, 0.173805, 0.173775, 0.173727, 0.173648", \
            "0.173088, 0.173074, 0.173064, 0.173049, 0.173023, 0.172981, 0.172914", \
            "0.17332, 0.17331, 0.173303, 0.173291, 0.173272, 0.17324, 0.173188", \
            "0.174782, 0.174776, 0.174773, 0.174766, 0.174755, 0.174737, 0.174706", \
            "0.179179, 0.179176, 0.179175, 0.179172, 0.179168, 0.17916, 0.179147", \
            "0.189671, 0.18967, 0.18967, 0.189669, 0.189667, 0.189664, 0.189659", \
            "0.212875, 0.212871, 0.212869, 0.212865, 0.212859, 0.212849, 0.212834" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0668618, 0.0668715, 0.0668782, 0.066889, 0.0669066, 0.0669345, 0.0669774", \
            "0.0664734, 0.0664834, 0.0664903, 0.0665015, 0.0665197, 0.0665488, 0.0665939", \
            "0.0663005, 0.0663108, 0.0663179, 0.0663294, 0.0663483, 0.0663786, 0.066426", \
            "0.0664061, 0.0664159, 0.0664226, 0.0664336, 0.0664517, 0.066481, 0.0665275", \
            "0.0673487, 0.0673565, 0.067362, 0.0673709, 0.0673858, 0.0674101, 0.0674496", \
            "0.0701606, 0.0701653, 0.0701686, 0.070174, 0.070183, 0.0701983, 0.0702239", \
            "0.0770262, 0.0770252, 0.0770246, 0.0770237, 0.0770225, 0.0770212, 0.0770207" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0438088, 0.0438087, 0.0438087, 0.0438086, 0.0438081, 0.0438067, 0.0438023", \
            "0.0436936, 0.0436946, 0.0436953, 0.0436964, 0.043698, 0.0437002, 0.0437025", \
            "0.0437619, 0.0437637, 0.0437649, 0.0437669, 0.04377, 0.0437748, 0.0437816", \
            "0.0441858, 0.0441879, 0.0441894, 0.0441918, 0.0441957, 0.0442019, 0.0442115", \
            "0.0454995, 0.045501, 0.045502, 0.0455038, 0.0455069, 0.0455129, 0.045524", \
            "0.0487829, 0.0487836, 0.048784, 0.0487846, 0.0487856, 0.0487874, 0.0487904", \
            "0.0562087, 0.0562059, 0.0562039, 0.0562008, 0.0561958, 0.0561879, 0.0561759" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0449329;
      rise_capacitance : 0.0447528;
      fall_capacitance : 0.045113;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0154091;
      rise_capacitance : 0.0153754;
      fall_capacitance : 0.0154427;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130967;
      rise_capacitance : 0.013078;
      fall_capacitance : 0.0131154;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00511995;
      rise_capacitance : 0.00506527;
      fall_capacitance : 0.00517462;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00487419;
      rise_capacitance : 0.00482145;
      fall_capacitance : 0.00492692;
    }
  }
}
