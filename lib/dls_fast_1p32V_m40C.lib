/* dls_fast_1p32V_m40C: AGLO cells at ff, 1.32 V, -40 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2's load index is the total capacitance on each output pin, up to max_capacitance,
   its greatest load (24 fF on GATE_N and 60 fF on GATE_P). During each arc the other output carries its
   greatest load, whose charging energy is left out of the internal power. */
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
    cell_leakage_power : 3647.87;
    leakage_power () {
      value : 4052.05;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3997.62;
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
      value : 3779.32;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 3716.01;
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
            "0.0496837, 0.0699934, 0.0835638, 0.105562, 0.114692, 0.123784, 0.132865", \
            "0.069177, 0.0901446, 0.103632, 0.125893, 0.135168, 0.144385, 0.153582", \
            "0.0812417, 0.107029, 0.122891, 0.146811, 0.155859, 0.16497, 0.17412", \
            "0.0986281, 0.13078, 0.150229, 0.179255, 0.19061, 0.201588, 0.212257", \
            "0.121405, 0.163304, 0.188326, 0.225237, 0.239537, 0.253302, 0.266618", \
            "0.147667, 0.2037, 0.236984, 0.285771, 0.304557, 0.322565, 0.339934", \
            "0.171267, 0.247063, 0.292112, 0.358007, 0.38331, 0.407529, 0.430885" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0441596, 0.0712683, 0.0898348, 0.120621, 0.133612, 0.146656, 0.159888", \
            "0.0514196, 0.0742863, 0.0912571, 0.120414, 0.133011, 0.146088, 0.159571", \
            "0.0651307, 0.0874822, 0.101957, 0.128536, 0.140221, 0.152162, 0.164482", \
            "0.0864368, 0.111691, 0.128215, 0.15476, 0.165578, 0.175819, 0.186644", \
            "0.12318, 0.152941, 0.171637, 0.201377, 0.213632, 0.225766, 0.237877", \
            "0.181728, 0.220716, 0.243982, 0.280016, 0.294501, 0.308806, 0.322991", \
            "0.274948, 0.328807, 0.360785, 0.4077, 0.426239, 0.444271, 0.461885" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.419373, 0.448763, 0.467323, 0.496161, 0.507764, 0.519164, 0.530399", \
            "0.442186, 0.471185, 0.489548, 0.518188, 0.529741, 0.541108, 0.552321", \
            "0.465966, 0.494824, 0.513048, 0.541491, 0.552974, 0.56428, 0.575441", \
            "0.51341, 0.542174, 0.560289, 0.588504, 0.599898, 0.611118, 0.622196", \
            "0.597728, 0.626352, 0.644316, 0.672282, 0.683573, 0.694692, 0.705674", \
            "0.730322, 0.761849, 0.78168, 0.812497, 0.824892, 0.837063, 0.84904", \
            "0.926359, 0.96578, 0.99116, 1.03112, 1.04731, 1.06324, 1.07893" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0750734, 0.102355, 0.1209, 0.151484, 0.164365, 0.177267, 0.190207", \
            "0.0752459, 0.102594, 0.121081, 0.151875, 0.164699, 0.177565, 0.190466", \
            "0.075163, 0.102694, 0.121311, 0.151985, 0.164795, 0.17764, 0.190534", \
            "0.0749879, 0.102379, 0.121076, 0.151833, 0.164736, 0.177673, 0.190637", \
            "0.0742133, 0.101844, 0.120665, 0.151565, 0.16453, 0.177532, 0.190545", \
            "0.081651, 0.11189, 0.132296, 0.165316, 0.178885, 0.192373, 0.20581", \
            "0.0972104, 0.136485, 0.163269, 0.206311, 0.223941, 0.241244, 0.258469" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.299725, 0.39316, 0.425212, 0.475949, 0.497486, 0.519127, 0.540829", \
            "0.330709, 0.424555, 0.45666, 0.507428, 0.528974, 0.550625, 0.572335", \
            "0.356355, 0.453422, 0.485934, 0.536738, 0.558293, 0.579946, 0.601662", \
            "0.391304, 0.499055, 0.534475, 0.585265, 0.606771, 0.628412, 0.650122", \
            "0.439595, 0.547293, 0.602411, 0.65398, 0.675355, 0.696913, 0.718583", \
            "0.503095, 0.600391, 0.679526, 0.741538, 0.762693, 0.784095, 0.805673", \
            "0.578726, 0.673507, 0.742467, 0.847096, 0.869057, 0.890124, 0.911451" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.236094, 0.276901, 0.307151, 0.355815, 0.373947, 0.388799, 0.402965", \
            "0.236439, 0.277175, 0.307401, 0.356142, 0.374117, 0.389049, 0.403224", \
            "0.239161, 0.27967, 0.309877, 0.358984, 0.37772, 0.393395, 0.407066", \
            "0.250443, 0.290295, 0.320558, 0.3713, 0.39176, 0.410666, 0.426844", \
            "0.268789, 0.309446, 0.339072, 0.390454, 0.41222, 0.433601, 0.454249", \
            "0.281345, 0.335131, 0.364038, 0.4145, 0.436247, 0.45813, 0.480119", \
            "0.262467, 0.367707, 0.395598, 0.445354, 0.466697, 0.488288, 0.510103" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.618649, 0.647565, 0.665615, 0.693613, 0.704888, 0.715982, 0.726934", \
            "0.64699, 0.675888, 0.693941, 0.721939, 0.733213, 0.744308, 0.755259", \
            "0.675824, 0.704722, 0.722774, 0.750771, 0.762046, 0.77314, 0.784091", \
            "0.733235, 0.762135, 0.78018, 0.808175, 0.819449, 0.830543, 0.841495", \
            "0.829555, 0.858403, 0.876458, 0.904445, 0.915718, 0.926812, 0.937763", \
            "0.964383, 0.993257, 1.01133, 1.03932, 1.0506, 1.0617, 1.07265", \
            "1.14949, 1.17837, 1.19646, 1.2245, 1.2358, 1.24692, 1.2579" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0746995, 0.101586, 0.119956, 0.150648, 0.1635, 0.176399, 0.189339", \
            "0.0747874, 0.101587, 0.119986, 0.150627, 0.163483, 0.176389, 0.189331", \
            "0.074781, 0.10159, 0.119982, 0.150632, 0.163486, 0.176391, 0.189332", \
            "0.0745928, 0.101579, 0.119993, 0.150658, 0.163517, 0.176408, 0.189345", \
            "0.0745574, 0.101604, 0.120025, 0.150663, 0.163529, 0.176408, 0.189343", \
            "0.0747446, 0.101706, 0.120143, 0.15076, 0.163583, 0.176527, 0.189512", \
            "0.0751054, 0.101892, 0.120477, 0.151043, 0.163873, 0.176851, 0.189852" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.189499, 0.240681, 0.273887, 0.327466, 0.349719, 0.371957, 0.394157", \
            "0.219667, 0.270786, 0.303952, 0.357504, 0.379752, 0.401984, 0.42418", \
            "0.241389, 0.293396, 0.326746, 0.380359, 0.402627, 0.424849, 0.447035", \
            "0.270009, 0.324063, 0.358261, 0.41226, 0.434549, 0.456772, 0.478944", \
            "0.30834, 0.363277, 0.399399, 0.454526, 0.476952, 0.499211, 0.521419", \
            "0.360445, 0.413434, 0.450586, 0.508711, 0.531615, 0.554122, 0.576419", \
            "0.427579, 0.478405, 0.514117, 0.573672, 0.597996, 0.621522, 0.644418" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.117976, 0.177911, 0.22025, 0.291388, 0.321661, 0.352009, 0.382616", \
            "0.117771, 0.177739, 0.220097, 0.291299, 0.321583, 0.351955, 0.382569", \
            "0.119575, 0.179379, 0.221512, 0.292538, 0.322415, 0.352562, 0.382926", \
            "0.12283, 0.18308, 0.225142, 0.29552, 0.325128, 0.354871, 0.384726", \
            "0.124244, 0.18685, 0.22914, 0.299735, 0.329279, 0.358826, 0.388328", \
            "0.12127, 0.189578, 0.232314, 0.303317, 0.333116, 0.363009, 0.392958", \
            "0.118027, 0.189751, 0.234777, 0.305876, 0.335856, 0.365994, 0.396119" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.220149, 0.262076, 0.289958, 0.334994, 0.353656, 0.37226, 0.390783", \
            "0.244591, 0.286545, 0.314419, 0.359457, 0.378095, 0.396705, 0.415224", \
            "0.264905, 0.306888, 0.334789, 0.37985, 0.398507, 0.417118, 0.435642", \
            "0.295585, 0.337645, 0.365529, 0.41065, 0.429369, 0.447956, 0.46649", \
            "0.341072, 0.382947, 0.410858, 0.456017, 0.474755, 0.493416, 0.512006", \
            "0.408434, 0.450029, 0.477791, 0.522905, 0.541654, 0.560348, 0.578984", \
            "0.505239, 0.546637, 0.57406, 0.618768, 0.63739, 0.656008, 0.6746" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0823799, 0.133583, 0.169881, 0.229761, 0.254621, 0.279515, 0.304148", \
            "0.0823358, 0.133556, 0.169641, 0.229643, 0.254506, 0.279239, 0.303964", \
            "0.082376, 0.133566, 0.16976, 0.229675, 0.254508, 0.279326, 0.303964", \
            "0.082315, 0.133526, 0.170082, 0.22995, 0.254962, 0.27981, 0.304583", \
            "0.0823334, 0.133514, 0.170052, 0.230259, 0.255377, 0.280369, 0.305302", \
            "0.0821305, 0.133048, 0.169536, 0.230222, 0.25555, 0.280788, 0.305991", \
            "0.083589, 0.132708, 0.168689, 0.229149, 0.254743, 0.280318, 0.305718" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.298168, 0.393918, 0.459442, 0.566544, 0.611104, 0.655551, 0.699909", \
            "0.329203, 0.424971, 0.490498, 0.59763, 0.642235, 0.686686, 0.731052", \
            "0.356422, 0.45222, 0.517823, 0.625009, 0.669631, 0.714104, 0.758489", \
            "0.394889, 0.490746, 0.556374, 0.663656, 0.708294, 0.752782, 0.797188", \
            "0.444945, 0.54086, 0.606471, 0.713879, 0.758506, 0.803045, 0.847469", \
            "0.506791, 0.602669, 0.668403, 0.775854, 0.820532, 0.86508, 0.909553", \
            "0.57662, 0.672542, 0.738275, 0.845841, 0.89051, 0.935096, 0.979578" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.258304, 0.387467, 0.47723, 0.625937, 0.688407, 0.750645, 0.812931", \
            "0.258409, 0.387554, 0.477335, 0.626035, 0.688506, 0.750747, 0.813038", \
            "0.258509, 0.387669, 0.477477, 0.626018, 0.688496, 0.750788, 0.813141", \
            "0.258766, 0.387808, 0.477662, 0.626316, 0.688569, 0.7509, 0.813296", \
            "0.258994, 0.388158, 0.478063, 0.627005, 0.68901, 0.750992, 0.813287", \
            "0.259522, 0.388628, 0.478465, 0.627043, 0.689394, 0.751318, 0.813497", \
            "0.26017, 0.38926, 0.479084, 0.627942, 0.690061, 0.752082, 0.814016" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.222933, 0.262993, 0.289503, 0.332438, 0.350267, 0.36804, 0.385777", \
            "0.250841, 0.290893, 0.317415, 0.360336, 0.378171, 0.395946, 0.413678", \
            "0.276208, 0.31627, 0.342791, 0.385739, 0.403574, 0.421352, 0.439093", \
            "0.314431, 0.35452, 0.381062, 0.424046, 0.441871, 0.459655, 0.477406", \
            "0.36953, 0.409629, 0.4362, 0.479186, 0.497041, 0.514838, 0.532575", \
            "0.449905, 0.490107, 0.516686, 0.559757, 0.577613, 0.595417, 0.613197", \
            "0.567476, 0.608007, 0.634718, 0.677824, 0.695701, 0.713526, 0.731293" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0786516, 0.126557, 0.16088, 0.218343, 0.242623, 0.266938, 0.291239", \
            "0.0786804, 0.126571, 0.160886, 0.218387, 0.242636, 0.266936, 0.291256", \
            "0.0786936, 0.12657, 0.160891, 0.218351, 0.242627, 0.26694, 0.291236", \
            "0.0786504, 0.126781, 0.16093, 0.218405, 0.242645, 0.26696, 0.29132", \
            "0.0792973, 0.126923, 0.161115, 0.218421, 0.242718, 0.267008, 0.291303", \
            "0.0801143, 0.127517, 0.161452, 0.218696, 0.242906, 0.26716, 0.291446", \
            "0.0830899, 0.12933, 0.162813, 0.219594, 0.243589, 0.267696, 0.291981" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.121553, 0.122791, 0.123381, 0.124178, 0.124463, 0.12472, 0.124952", \
            "0.118874, 0.119893, 0.12057, 0.121582, 0.121954, 0.122293, 0.1226", \
            "0.118785, 0.119403, 0.119915, 0.120771, 0.121105, 0.121417, 0.121705", \
            "0.12059, 0.120575, 0.120783, 0.121281, 0.121503, 0.121722, 0.121931", \
            "0.127658, 0.126708, 0.126383, 0.126165, 0.126135, 0.126124, 0.126124", \
            "0.14637, 0.144435, 0.143461, 0.142249, 0.14184, 0.14147, 0.141132", \
            "0.186949, 0.184033, 0.182388, 0.180084, 0.179229, 0.178424, 0.177666" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.112439, 0.112662, 0.112898, 0.113312, 0.113478, 0.113635, 0.113784", \
            "0.110603, 0.110604, 0.110712, 0.110984, 0.111113, 0.111243, 0.111372", \
            "0.110073, 0.110007, 0.110047, 0.110208, 0.110296, 0.11039, 0.110487", \
            "0.110616, 0.110542, 0.110535, 0.110586, 0.110624, 0.110669, 0.11072", \
            "0.114911, 0.11484, 0.114783, 0.114716, 0.114699, 0.114688, 0.114683", \
            "0.128153, 0.128009, 0.1279, 0.12774, 0.127682, 0.12763, 0.127583", \
            "0.158851, 0.158744, 0.158655, 0.158503, 0.158442, 0.158383, 0.158326" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.129819, 0.129324, 0.128978, 0.128559, 0.128425, 0.128309, 0.128208", \
            "0.129315, 0.128839, 0.128503, 0.128093, 0.127961, 0.127846, 0.127746", \
            "0.129427, 0.129004, 0.128684, 0.128293, 0.128167, 0.128057, 0.12796", \
            "0.130602, 0.130304, 0.130009, 0.129634, 0.129512, 0.129406, 0.129312", \
            "0.134632, 0.134506, 0.134281, 0.133923, 0.133803, 0.133698, 0.133605", \
            "0.144626, 0.14473, 0.144595, 0.144279, 0.144161, 0.144058, 0.143967", \
            "0.166769, 0.167212, 0.167151, 0.166942, 0.166835, 0.166734, 0.166643" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.100331, 0.100441, 0.100505, 0.100591, 0.100621, 0.100648, 0.100673", \
            "0.0997762, 0.0998838, 0.0999465, 0.100032, 0.100062, 0.100089, 0.100114", \
            "0.0998857, 0.0999916, 0.100054, 0.100138, 0.100168, 0.100195, 0.10022", \
            "0.100916, 0.101017, 0.101077, 0.10116, 0.10119, 0.101217, 0.101241", \
            "0.104505, 0.1046, 0.104656, 0.104735, 0.104763, 0.10479, 0.104814", \
            "0.113943, 0.114033, 0.114084, 0.114157, 0.114184, 0.114209, 0.114232", \
            "0.135447, 0.135528, 0.135573, 0.135637, 0.135661, 0.135684, 0.135706" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.103553, 0.103731, 0.103801, 0.103876, 0.103899, 0.103919, 0.103936", \
            "0.102665, 0.102848, 0.102917, 0.102988, 0.103009, 0.103027, 0.103043", \
            "0.102959, 0.103138, 0.103204, 0.103271, 0.103291, 0.103307, 0.103322", \
            "0.104565, 0.104743, 0.104811, 0.104881, 0.1049, 0.104917, 0.104931", \
            "0.109089, 0.109271, 0.109345, 0.109423, 0.109445, 0.109464, 0.10948", \
            "0.119757, 0.119942, 0.120023, 0.120113, 0.12014, 0.120162, 0.120182", \
            "0.143077, 0.143258, 0.143346, 0.143448, 0.14348, 0.143507, 0.143531" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.085459, 0.085902, 0.0860773, 0.0862595, 0.0863128, 0.0863573, 0.086395", \
            "0.083739, 0.0841966, 0.0843778, 0.0845657, 0.0846205, 0.0846663, 0.0847051", \
            "0.0831775, 0.0836461, 0.083833, 0.0840271, 0.0840838, 0.0841311, 0.0841712", \
            "0.0835055, 0.0839756, 0.0841659, 0.084365, 0.0844232, 0.0844719, 0.0845131", \
            "0.0867205, 0.0871992, 0.0873985, 0.0876108, 0.0876736, 0.0877262, 0.087771", \
            "0.0959716, 0.0964846, 0.0967053, 0.0969464, 0.0970191, 0.0970805, 0.0971331", \
            "0.117445, 0.118057, 0.118321, 0.118616, 0.118706, 0.118784, 0.11885" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.056242, 0.0563447, 0.0563737, 0.0563639, 0.0563147, 0.0562064, 0.0560039", \
            "0.0559582, 0.0560624, 0.0560952, 0.0561035, 0.0560777, 0.0560135, 0.0558856", \
            "0.0560336, 0.0561402, 0.056178, 0.0562012, 0.0561911, 0.056156, 0.0560783", \
            "0.056539, 0.056647, 0.0566898, 0.056728, 0.0567332, 0.0567279, 0.0567047", \
            "0.0580014, 0.0581091, 0.0581563, 0.0582056, 0.0582193, 0.0582296, 0.0582364", \
            "0.0614875, 0.061591, 0.0616406, 0.0616977, 0.0617152, 0.0617299, 0.0617427", \
            "0.0691932, 0.0692852, 0.0693334, 0.0693933, 0.0694131, 0.0694303, 0.0694455" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0294418, 0.0299611, 0.0301675, 0.0303818, 0.0304443, 0.0304964, 0.0305406", \
            "0.0292821, 0.0298008, 0.0300078, 0.0302231, 0.0302859, 0.0303383, 0.0303827", \
            "0.0293734, 0.0298951, 0.0301062, 0.0303273, 0.0303921, 0.0304463, 0.0304922", \
            "0.0298476, 0.03037, 0.0305866, 0.0308169, 0.0308851, 0.0309423, 0.0309909", \
            "0.0311911, 0.0317129, 0.0319381, 0.0321834, 0.0322572, 0.0323195, 0.0323728", \
            "0.0345078, 0.0350196, 0.035254, 0.0355191, 0.0356009, 0.0356707, 0.035731", \
            "0.0419117, 0.0423854, 0.0426206, 0.0429008, 0.0429904, 0.0430682, 0.0431362" \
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
            "0.487213, 0.502677, 0.51324, 0.530522, 0.537684, 0.544805, 0.551933", \
            "0.506464, 0.521922, 0.532488, 0.549789, 0.556949, 0.564068, 0.571199", \
            "0.526, 0.541461, 0.552038, 0.569353, 0.576513, 0.583638, 0.590766", \
            "0.566977, 0.582473, 0.593098, 0.610389, 0.617582, 0.624736, 0.631829", \
            "0.646216, 0.661764, 0.672445, 0.68983, 0.697024, 0.704212, 0.711349", \
            "0.780563, 0.798202, 0.81022, 0.829674, 0.837671, 0.845623, 0.853492", \
            "0.972385, 0.995355, 1.01104, 1.03644, 1.0469, 1.05726, 1.06751" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.127249, 0.146345, 0.159722, 0.18189, 0.191189, 0.200426, 0.209597", \
            "0.127246, 0.14635, 0.15977, 0.181937, 0.191201, 0.200381, 0.209691", \
            "0.12722, 0.146334, 0.159785, 0.18195, 0.191192, 0.200349, 0.209728", \
            "0.127382, 0.146406, 0.159593, 0.18171, 0.19117, 0.200542, 0.20981", \
            "0.127426, 0.146315, 0.159722, 0.18189, 0.19106, 0.200408, 0.20979", \
            "0.142155, 0.162097, 0.175903, 0.198692, 0.208049, 0.217619, 0.227011", \
            "0.178987, 0.204137, 0.22131, 0.249155, 0.260747, 0.272171, 0.283479" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0798403, 0.0896691, 0.096458, 0.107614, 0.112267, 0.116914, 0.121557", \
            "0.102644, 0.112629, 0.119513, 0.130819, 0.13553, 0.140233, 0.144934", \
            "0.125039, 0.135889, 0.143164, 0.154461, 0.159162, 0.16387, 0.168579", \
            "0.159922, 0.173289, 0.182161, 0.196203, 0.201894, 0.20749, 0.213003", \
            "0.212255, 0.229723, 0.241256, 0.259424, 0.266753, 0.273941, 0.281001", \
            "0.288093, 0.311695, 0.327249, 0.351734, 0.36159, 0.371226, 0.380651", \
            "0.396136, 0.42849, 0.44986, 0.483438, 0.496877, 0.509974, 0.522766" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0853489, 0.0984093, 0.107544, 0.12282, 0.129326, 0.135845, 0.142383", \
            "0.086646, 0.0990332, 0.107775, 0.122671, 0.129007, 0.135426, 0.142037", \
            "0.0956796, 0.107092, 0.115064, 0.128897, 0.134854, 0.140824, 0.14684", \
            "0.120964, 0.131847, 0.139442, 0.15235, 0.157353, 0.162487, 0.167875", \
            "0.165913, 0.178686, 0.186926, 0.201095, 0.206985, 0.212982, 0.218956", \
            "0.24135, 0.25783, 0.268662, 0.28615, 0.29348, 0.300751, 0.307948", \
            "0.366053, 0.388248, 0.402966, 0.427977, 0.438001, 0.447859, 0.457324" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.657959, 0.672431, 0.682409, 0.698824, 0.705617, 0.712439, 0.71923", \
            "0.686297, 0.700776, 0.710762, 0.727183, 0.733994, 0.740811, 0.747624", \
            "0.715089, 0.729582, 0.739568, 0.755966, 0.762798, 0.769598, 0.77642", \
            "0.772987, 0.787432, 0.797401, 0.813818, 0.820617, 0.82745, 0.834252", \
            "0.876453, 0.890855, 0.900803, 0.917115, 0.923944, 0.930745, 0.937517", \
            "1.03047, 1.04469, 1.05455, 1.07092, 1.07773, 1.08455, 1.09134", \
            "1.25269, 1.26704, 1.27697, 1.29332, 1.30011, 1.30692, 1.31371" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.129116, 0.147957, 0.161247, 0.183206, 0.19231, 0.201572, 0.210918", \
            "0.129163, 0.148002, 0.161263, 0.18323, 0.192373, 0.201468, 0.210884", \
            "0.129314, 0.148016, 0.161158, 0.183145, 0.192423, 0.201626, 0.210705", \
            "0.129117, 0.147952, 0.161246, 0.183203, 0.192299, 0.20158, 0.210919", \
            "0.129259, 0.147969, 0.161073, 0.182984, 0.192376, 0.201705, 0.210888", \
            "0.128644, 0.147528, 0.160768, 0.182785, 0.191961, 0.201127, 0.210523", \
            "0.128579, 0.147301, 0.160501, 0.182301, 0.191319, 0.20064, 0.209889" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.283169, 0.311489, 0.33106, 0.362395, 0.372827, 0.381697, 0.389632", \
            "0.317373, 0.346165, 0.365991, 0.396991, 0.406976, 0.41555, 0.423361", \
            "0.344232, 0.373698, 0.39387, 0.425947, 0.436499, 0.445415, 0.45341", \
            "0.383012, 0.41319, 0.433872, 0.4677, 0.481211, 0.492596, 0.502083", \
            "0.438505, 0.467416, 0.487549, 0.520777, 0.534547, 0.548997, 0.5633", \
            "0.515246, 0.544558, 0.564969, 0.598559, 0.612652, 0.626784, 0.640884", \
            "0.612827, 0.641842, 0.662011, 0.69552, 0.709577, 0.723617, 0.737653" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.245351, 0.25949, 0.268875, 0.284326, 0.290782, 0.297203, 0.30359", \
            "0.244286, 0.258102, 0.267363, 0.282607, 0.288933, 0.295338, 0.301773", \
            "0.246621, 0.260298, 0.269419, 0.284406, 0.29065, 0.297039, 0.303386", \
            "0.255674, 0.270639, 0.279749, 0.294354, 0.300593, 0.306872, 0.313136", \
            "0.265966, 0.285422, 0.295466, 0.310682, 0.316914, 0.323244, 0.329576", \
            "0.272985, 0.309446, 0.324109, 0.340685, 0.346756, 0.3528, 0.35878", \
            "0.281668, 0.319479, 0.347365, 0.381721, 0.389926, 0.396753, 0.403058" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.274769, 0.294312, 0.307577, 0.329509, 0.338693, 0.347767, 0.35668", \
            "0.293386, 0.312965, 0.326408, 0.348458, 0.357486, 0.366717, 0.375759", \
            "0.315566, 0.335191, 0.348736, 0.370871, 0.379913, 0.389211, 0.398317", \
            "0.358806, 0.378576, 0.392135, 0.414382, 0.423681, 0.432911, 0.441974", \
            "0.427637, 0.447638, 0.461282, 0.483726, 0.493101, 0.502297, 0.511655", \
            "0.530569, 0.550829, 0.564601, 0.596224, 0.609629, 0.620473, 0.629883", \
            "0.699405, 0.719874, 0.73238, 0.752538, 0.760961, 0.769408, 0.777868" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.205961, 0.226025, 0.240834, 0.26679, 0.27802, 0.289574, 0.301228", \
            "0.207753, 0.227613, 0.24212, 0.267519, 0.278663, 0.289963, 0.301365", \
            "0.207731, 0.227574, 0.242113, 0.267539, 0.278702, 0.289996, 0.301443", \
            "0.208341, 0.227742, 0.242279, 0.267849, 0.279093, 0.290505, 0.302064", \
            "0.208429, 0.229246, 0.244637, 0.271198, 0.282768, 0.294425, 0.306171", \
            "0.216354, 0.237084, 0.252309, 0.278407, 0.289661, 0.301041, 0.312447", \
            "0.239121, 0.258422, 0.272559, 0.296046, 0.305909, 0.315714, 0.325476" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.187586, 0.202866, 0.213396, 0.230622, 0.237767, 0.244866, 0.251924", \
            "0.216826, 0.232282, 0.242896, 0.260231, 0.267402, 0.274525, 0.281602", \
            "0.247643, 0.263189, 0.273836, 0.291164, 0.298325, 0.305431, 0.312489", \
            "0.297778, 0.313408, 0.324002, 0.341188, 0.348271, 0.355303, 0.362286", \
            "0.364773, 0.380178, 0.390632, 0.407598, 0.414595, 0.42155, 0.428472", \
            "0.450318, 0.465868, 0.476369, 0.493345, 0.500338, 0.507286, 0.51419", \
            "0.556617, 0.573261, 0.584367, 0.602122, 0.609377, 0.616554, 0.623659" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.136571, 0.155407, 0.168227, 0.189318, 0.198139, 0.206903, 0.215674", \
            "0.136605, 0.155436, 0.16827, 0.18933, 0.198148, 0.20692, 0.215689", \
            "0.13614, 0.154681, 0.167397, 0.188404, 0.197188, 0.205949, 0.21471", \
            "0.137244, 0.155041, 0.167462, 0.1879, 0.196513, 0.205202, 0.213828", \
            "0.140118, 0.156656, 0.168413, 0.187996, 0.196342, 0.204741, 0.213363", \
            "0.1496, 0.164826, 0.175834, 0.194472, 0.202526, 0.210655, 0.218704", \
            "0.169281, 0.183372, 0.193756, 0.211237, 0.218633, 0.226262, 0.233867" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.246906, 0.265985, 0.279065, 0.300512, 0.309263, 0.31829, 0.327118", \
            "0.273647, 0.292653, 0.305858, 0.327294, 0.336109, 0.345017, 0.353941", \
            "0.301534, 0.320527, 0.333731, 0.355192, 0.364002, 0.372944, 0.381861", \
            "0.353395, 0.372383, 0.385484, 0.406926, 0.4158, 0.424586, 0.433589", \
            "0.430311, 0.449458, 0.462587, 0.484109, 0.493055, 0.501855, 0.510885", \
            "0.539524, 0.55888, 0.572088, 0.593552, 0.602551, 0.611387, 0.620243", \
            "0.696918, 0.717642, 0.731523, 0.753793, 0.762947, 0.772006, 0.780994" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.159173, 0.18433, 0.202192, 0.231081, 0.243326, 0.255622, 0.267987", \
            "0.159758, 0.184952, 0.202334, 0.231192, 0.243437, 0.255708, 0.268029", \
            "0.159795, 0.184959, 0.202397, 0.231233, 0.243474, 0.255744, 0.268066", \
            "0.161291, 0.186209, 0.203199, 0.231858, 0.24401, 0.256208, 0.268441", \
            "0.166857, 0.190382, 0.207371, 0.23552, 0.247397, 0.259337, 0.271427", \
            "0.178044, 0.200357, 0.216416, 0.243042, 0.254545, 0.26608, 0.277744", \
            "0.203819, 0.223633, 0.238595, 0.262953, 0.273235, 0.283939, 0.294841" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.273109, 0.301836, 0.321734, 0.354516, 0.368198, 0.381846, 0.395489", \
            "0.304188, 0.332971, 0.352901, 0.385738, 0.399442, 0.413112, 0.426774", \
            "0.331533, 0.360356, 0.380315, 0.41319, 0.42691, 0.440594, 0.45427", \
            "0.372134, 0.400935, 0.420886, 0.453765, 0.467489, 0.481187, 0.494868", \
            "0.425629, 0.45446, 0.474436, 0.507375, 0.521123, 0.534859, 0.548601", \
            "0.495002, 0.523664, 0.543554, 0.576345, 0.590044, 0.603722, 0.617391", \
            "0.581716, 0.610462, 0.630361, 0.663129, 0.676812, 0.690471, 0.704122" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.266399, 0.304675, 0.331266, 0.375577, 0.393964, 0.412187, 0.430368", \
            "0.266482, 0.304723, 0.331294, 0.375447, 0.393906, 0.412276, 0.430626", \
            "0.266573, 0.304737, 0.33138, 0.375427, 0.393977, 0.412356, 0.430708", \
            "0.26716, 0.305239, 0.331645, 0.375868, 0.394327, 0.412598, 0.430797", \
            "0.26919, 0.30674, 0.333611, 0.377073, 0.395212, 0.413484, 0.431833", \
            "0.273161, 0.310161, 0.336458, 0.37961, 0.39767, 0.41575, 0.433843", \
            "0.283766, 0.319458, 0.344651, 0.386976, 0.404666, 0.422294, 0.439911" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.134175, 0.134564, 0.134794, 0.135118, 0.135236, 0.135346, 0.135448", \
            "0.132913, 0.1333, 0.133529, 0.13385, 0.133968, 0.134077, 0.134179", \
            "0.132323, 0.132713, 0.132944, 0.133267, 0.133384, 0.133493, 0.133595", \
            "0.131915, 0.13232, 0.13256, 0.132898, 0.133021, 0.133134, 0.13324", \
            "0.132528, 0.132963, 0.133224, 0.133593, 0.133728, 0.133853, 0.133969", \
            "0.136747, 0.137192, 0.137464, 0.137856, 0.138002, 0.138137, 0.138263", \
            "0.147886, 0.148295, 0.148558, 0.148956, 0.149109, 0.149255, 0.149393" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.111718, 0.11231, 0.112683, 0.113213, 0.113404, 0.113577, 0.113733", \
            "0.109035, 0.109697, 0.110117, 0.110724, 0.110944, 0.111145, 0.111329", \
            "0.108236, 0.108863, 0.109267, 0.109855, 0.11007, 0.110268, 0.110449", \
            "0.108819, 0.10933, 0.109669, 0.110172, 0.110358, 0.110531, 0.110691", \
            "0.113738, 0.113979, 0.114152, 0.114411, 0.114505, 0.114591, 0.114669", \
            "0.128193, 0.128017, 0.127921, 0.127775, 0.127715, 0.127656, 0.127597", \
            "0.161042, 0.160344, 0.15989, 0.159178, 0.158895, 0.15862, 0.158354" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0993934, 0.0994096, 0.0994134, 0.0994068, 0.0993996, 0.0993896, 0.0993774", \
            "0.0990955, 0.0991127, 0.0991192, 0.0991196, 0.0991162, 0.0991104, 0.0991028", \
            "0.0991564, 0.099171, 0.0991764, 0.0991769, 0.099174, 0.0991692, 0.0991629", \
            "0.0997628, 0.099772, 0.099774, 0.0997701, 0.0997661, 0.0997606, 0.0997539", \
            "0.101979, 0.101971, 0.101961, 0.101939, 0.101928, 0.101917, 0.101905", \
            "0.107131, 0.10711, 0.107095, 0.10707, 0.10706, 0.107049, 0.107039", \
            "0.120009, 0.120014, 0.120016, 0.120017, 0.120017, 0.120017, 0.120017" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.158606, 0.158425, 0.158298, 0.158097, 0.158019, 0.157946, 0.157876", \
            "0.158545, 0.158454, 0.158369, 0.158215, 0.15815, 0.158086, 0.158025", \
            "0.158471, 0.158483, 0.15846, 0.158388, 0.15835, 0.158311, 0.158271", \
            "0.159289, 0.159413, 0.159461, 0.159491, 0.159491, 0.159486, 0.159477", \
            "0.162733, 0.16295, 0.16306, 0.163185, 0.163222, 0.16325, 0.163273", \
            "0.172366, 0.172608, 0.172748, 0.172934, 0.172995, 0.173049, 0.173095", \
            "0.195077, 0.195269, 0.195391, 0.19557, 0.195636, 0.195697, 0.195753" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0847894, 0.0847581, 0.0847181, 0.0846332, 0.0845936, 0.0845523, 0.0845102", \
            "0.0831081, 0.083096, 0.0830738, 0.0830207, 0.0829943, 0.082966, 0.0829366", \
            "0.0825803, 0.0825932, 0.0825929, 0.0825791, 0.0825695, 0.0825577, 0.0825445", \
            "0.0829824, 0.0830302, 0.083057, 0.0830905, 0.0831009, 0.0831092, 0.0831159", \
            "0.0861787, 0.0862304, 0.0862641, 0.0863148, 0.0863341, 0.0863521, 0.0863691", \
            "0.0954104, 0.0954381, 0.0954597, 0.149208, 0.149274, 0.149337, 0.149396", \
            "0.171867, 0.171965, 0.172018, 0.172088, 0.172112, 0.172133, 0.172152" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.104944, 0.104732, 0.104602, 0.104416, 0.104347, 0.104281, 0.104218", \
            "0.103874, 0.10372, 0.103618, 0.103465, 0.103405, 0.103349, 0.103294", \
            "0.103975, 0.103878, 0.103811, 0.103701, 0.103657, 0.103614, 0.103573", \
            "0.105342, 0.105301, 0.105269, 0.105212, 0.105188, 0.105163, 0.105137", \
            "0.109659, 0.109648, 0.109638, 0.109619, 0.10961, 0.109601, 0.10959", \
            "0.120158, 0.120144, 0.120137, 0.120127, 0.120124, 0.12012, 0.120116", \
            "0.143281, 0.143235, 0.14321, 0.143178, 0.143168, 0.143158, 0.14315" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0490371, 0.0491945, 0.0492845, 0.049407, 0.0494507, 0.0494906, 0.0495274", \
            "0.0484637, 0.0486225, 0.0487154, 0.0488443, 0.048891, 0.0489339, 0.0489738", \
            "0.0483708, 0.048529, 0.0486239, 0.0487589, 0.0488087, 0.0488549, 0.0488982", \
            "0.0489121, 0.0490586, 0.0491495, 0.0492829, 0.0493333, 0.0493807, 0.0494256", \
            "0.0510793, 0.0511977, 0.0512742, 0.0513907, 0.051436, 0.0514793, 0.0515209", \
            "0.0568765, 0.0569507, 0.0570022, 0.0570853, 0.0571191, 0.057152, 0.0571843", \
            "0.0705204, 0.0705345, 0.0705503, 0.0705831, 0.0705987, 0.0706147, 0.0706314" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0438579, 0.0438726, 0.0438792, 0.0438846, 0.0438849, 0.0438841, 0.0438821", \
            "0.0436657, 0.0436905, 0.0437037, 0.0437197, 0.0437245, 0.0437282, 0.0437312", \
            "0.0437046, 0.0437351, 0.0437525, 0.0437755, 0.0437833, 0.0437901, 0.043796", \
            "0.0441153, 0.0441464, 0.0441652, 0.0441918, 0.0442014, 0.0442103, 0.0442183", \
            "0.0454451, 0.0454686, 0.0454838, 0.0455069, 0.0455157, 0.0455241, 0.045532", \
            "0.0487624, 0.0487648, 0.0487683, 0.0487758, 0.0487793, 0.048783, 0.0487868", \
            "0.0562526, 0.0562124, 0.0561907, 0.0561631, 0.0561539, 0.0561458, 0.0561388" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0455941;
      rise_capacitance : 0.0456338;
      fall_capacitance : 0.0455544;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0156322;
      rise_capacitance : 0.0156739;
      fall_capacitance : 0.0155906;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132874;
      rise_capacitance : 0.0133341;
      fall_capacitance : 0.0132406;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00519443;
      rise_capacitance : 0.00516424;
      fall_capacitance : 0.00522462;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00570957;
      rise_capacitance : 0.00571987;
      fall_capacitance : 0.00569927;
    }
  }
}
