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
            "0.049694, 0.0699852, 0.0835429, 0.105523, 0.114644, 0.12373, 0.132805", \
            "0.0691249, 0.090109, 0.103583, 0.125834, 0.135104, 0.144315, 0.153507", \
            "0.0811707, 0.106964, 0.122828, 0.14675, 0.155799, 0.164907, 0.174052", \
            "0.0985469, 0.130698, 0.150146, 0.179172, 0.190527, 0.201506, 0.212175", \
            "0.121326, 0.16321, 0.188231, 0.225141, 0.239438, 0.253202, 0.26652", \
            "0.14756, 0.203607, 0.2369, 0.28568, 0.304473, 0.322484, 0.339858", \
            "0.171255, 0.247052, 0.292089, 0.357978, 0.383282, 0.40751, 0.430863" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0440395, 0.0711051, 0.0896503, 0.120441, 0.133432, 0.146476, 0.159727", \
            "0.0512745, 0.0741543, 0.0911055, 0.120249, 0.132852, 0.145939, 0.159456", \
            "0.0650486, 0.0873202, 0.101811, 0.128392, 0.140098, 0.152035, 0.164413", \
            "0.0863037, 0.111558, 0.128085, 0.154645, 0.165477, 0.175753, 0.186606", \
            "0.122558, 0.152679, 0.171454, 0.201308, 0.213504, 0.225702, 0.23783", \
            "0.181638, 0.220541, 0.24378, 0.279938, 0.294472, 0.308803, 0.323031", \
            "0.274741, 0.328644, 0.359853, 0.407554, 0.426182, 0.444244, 0.461886" \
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
            "0.29963, 0.393135, 0.425197, 0.475934, 0.497472, 0.519109, 0.540827", \
            "0.330566, 0.424508, 0.456628, 0.507392, 0.52894, 0.550587, 0.572316", \
            "0.356276, 0.453402, 0.48591, 0.53672, 0.558277, 0.579935, 0.601656", \
            "0.391268, 0.499015, 0.534445, 0.585245, 0.606757, 0.628395, 0.650104", \
            "0.439579, 0.547285, 0.60237, 0.653936, 0.675333, 0.696889, 0.718545", \
            "0.503146, 0.600429, 0.679565, 0.741541, 0.762699, 0.784096, 0.805675", \
            "0.578744, 0.673545, 0.74253, 0.847122, 0.869056, 0.890127, 0.911455" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.236136, 0.276872, 0.3071, 0.355975, 0.373997, 0.388785, 0.402862", \
            "0.236508, 0.277167, 0.307368, 0.356265, 0.374305, 0.389134, 0.403136", \
            "0.239198, 0.27969, 0.309898, 0.358976, 0.377668, 0.393349, 0.407025", \
            "0.250436, 0.290306, 0.320567, 0.371293, 0.391712, 0.410578, 0.42667", \
            "0.268771, 0.309451, 0.339045, 0.390542, 0.412062, 0.433363, 0.45416", \
            "0.281317, 0.335082, 0.363996, 0.414434, 0.436199, 0.458095, 0.480109", \
            "0.262432, 0.367648, 0.395546, 0.445345, 0.466809, 0.488278, 0.509899" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.618489, 0.647369, 0.66541, 0.693386, 0.704655, 0.715744, 0.72669", \
            "0.646802, 0.675673, 0.693717, 0.721693, 0.732962, 0.74405, 0.754997", \
            "0.67566, 0.70453, 0.722573, 0.750549, 0.761818, 0.772906, 0.783853", \
            "0.733083, 0.761946, 0.779986, 0.80796, 0.819228, 0.830317, 0.841263", \
            "0.829386, 0.858243, 0.876276, 0.904249, 0.915517, 0.926605, 0.937551", \
            "0.964268, 0.993085, 1.01113, 1.03911, 1.05038, 1.06147, 1.07242", \
            "1.14929, 1.17818, 1.19625, 1.22428, 1.23557, 1.24668, 1.25765" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0745002, 0.101491, 0.11995, 0.150561, 0.163383, 0.176237, 0.189195", \
            "0.074461, 0.101479, 0.11993, 0.150552, 0.163371, 0.176227, 0.18921", \
            "0.0744722, 0.101478, 0.11993, 0.150556, 0.163374, 0.17623, 0.189209", \
            "0.0744781, 0.101483, 0.119936, 0.150563, 0.16338, 0.176236, 0.189213", \
            "0.0746788, 0.10152, 0.119933, 0.150573, 0.163413, 0.176312, 0.189267", \
            "0.0747283, 0.101613, 0.120055, 0.150589, 0.163501, 0.176446, 0.189422", \
            "0.0749669, 0.101854, 0.1203, 0.151019, 0.163867, 0.176779, 0.18975" \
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
            "0.0842997, 0.134408, 0.170305, 0.230058, 0.254883, 0.279611, 0.30434", \
            "0.0840813, 0.134284, 0.170238, 0.229828, 0.254796, 0.279562, 0.304234", \
            "0.0841787, 0.134337, 0.170215, 0.229872, 0.254852, 0.279643, 0.304311", \
            "0.0841843, 0.134369, 0.170433, 0.2303, 0.255273, 0.280092, 0.304844", \
            "0.0842767, 0.13443, 0.170398, 0.230467, 0.255568, 0.280627, 0.30544", \
            "0.0842746, 0.133986, 0.170097, 0.230421, 0.255867, 0.281118, 0.306207", \
            "0.0867641, 0.13503, 0.169694, 0.229625, 0.254989, 0.280535, 0.305835" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.298177, 0.393893, 0.459399, 0.566514, 0.611079, 0.655529, 0.69989", \
            "0.329178, 0.424916, 0.49048, 0.597625, 0.642204, 0.686666, 0.731037", \
            "0.356496, 0.452235, 0.517796, 0.625004, 0.669622, 0.714098, 0.758485", \
            "0.394908, 0.490726, 0.556342, 0.663629, 0.708259, 0.752755, 0.797164", \
            "0.444981, 0.540853, 0.606493, 0.713883, 0.758512, 0.803055, 0.84748", \
            "0.506833, 0.602691, 0.668409, 0.77588, 0.820549, 0.865113, 0.909559", \
            "0.576717, 0.672587, 0.738338, 0.845892, 0.890564, 0.935145, 0.97962" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.258239, 0.387431, 0.4772, 0.625922, 0.688391, 0.750628, 0.812914", \
            "0.25836, 0.387542, 0.477341, 0.625929, 0.688429, 0.750701, 0.813034", \
            "0.258459, 0.387634, 0.477454, 0.626015, 0.688466, 0.750763, 0.813125", \
            "0.258711, 0.387815, 0.477658, 0.626381, 0.688485, 0.750844, 0.813268", \
            "0.258958, 0.388123, 0.47802, 0.626972, 0.688933, 0.750898, 0.813342", \
            "0.259506, 0.388582, 0.478454, 0.626973, 0.689364, 0.751351, 0.813389", \
            "0.260173, 0.389193, 0.478988, 0.62792, 0.689885, 0.75185, 0.814252" \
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
            "0.080327, 0.12737, 0.161368, 0.218559, 0.242757, 0.266997, 0.291272", \
            "0.0803789, 0.127351, 0.161304, 0.218563, 0.242706, 0.266991, 0.291332", \
            "0.0803805, 0.127403, 0.16139, 0.218571, 0.24275, 0.267011, 0.291269", \
            "0.0802844, 0.127574, 0.161492, 0.218615, 0.2428, 0.267049, 0.29132", \
            "0.0809769, 0.127774, 0.16166, 0.218696, 0.242896, 0.267092, 0.291367", \
            "0.0820622, 0.128444, 0.162124, 0.219072, 0.243118, 0.267249, 0.291591", \
            "0.0851263, 0.130546, 0.163695, 0.220028, 0.243945, 0.267962, 0.29213" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.166368, 0.167492, 0.167966, 0.168486, 0.168627, 0.168727, 0.168791", \
            "0.163531, 0.164423, 0.164979, 0.165706, 0.165931, 0.16611, 0.166247", \
            "0.163471, 0.163943, 0.164324, 0.164883, 0.165066, 0.165215, 0.165329", \
            "0.165427, 0.165237, 0.165297, 0.165474, 0.165537, 0.165583, 0.165611", \
            "0.172675, 0.171537, 0.171053, 0.170485, 0.17028, 0.17008, 0.169882", \
            "0.191453, 0.189347, 0.18822, 0.186648, 0.186049, 0.185475, 0.18492", \
            "0.231262, 0.228257, 0.22651, 0.223899, 0.222861, 0.221848, 0.220864" \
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
            "0.118284, 0.117794, 0.117451, 0.117035, 0.116902, 0.116787, 0.116687", \
            "0.117876, 0.117403, 0.11707, 0.116664, 0.116533, 0.116419, 0.11632", \
            "0.117859, 0.117438, 0.117121, 0.116733, 0.116608, 0.116499, 0.116404", \
            "0.118539, 0.118243, 0.117948, 0.117574, 0.117454, 0.117348, 0.117255", \
            "0.121198, 0.121071, 0.120845, 0.12049, 0.12037, 0.120265, 0.120173", \
            "0.127926, 0.12803, 0.127895, 0.127579, 0.127462, 0.127358, 0.127267", \
            "0.142903, 0.143346, 0.143285, 0.143073, 0.142967, 0.142866, 0.142775" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0926236, 0.0927306, 0.0927928, 0.0928773, 0.0929072, 0.0929342, 0.0929589", \
            "0.0922785, 0.0923835, 0.0924451, 0.0925292, 0.0925589, 0.0925859, 0.0926105", \
            "0.0923694, 0.0924729, 0.0925339, 0.0926175, 0.0926472, 0.0926741, 0.0926987", \
            "0.0931043, 0.0932041, 0.0932632, 0.093345, 0.0933743, 0.0934011, 0.0934256", \
            "0.0956343, 0.0957272, 0.0957822, 0.0958599, 0.0958882, 0.0959143, 0.0959384", \
            "0.102209, 0.102296, 0.102347, 0.102418, 0.102445, 0.10247, 0.102493", \
            "0.117073, 0.117152, 0.117197, 0.11726, 0.117284, 0.117307, 0.117328" \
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
            "0.056224, 0.0563292, 0.0563598, 0.0563522, 0.0563038, 0.0561962, 0.0559945", \
            "0.0559412, 0.0560474, 0.0560814, 0.0560916, 0.0560665, 0.0560029, 0.0558756", \
            "0.0560153, 0.0561232, 0.0561618, 0.0561863, 0.0561768, 0.0561422, 0.0560651", \
            "0.0565174, 0.056626, 0.0566692, 0.0567081, 0.0567137, 0.0567087, 0.0566858", \
            "0.0579825, 0.0580904, 0.0581377, 0.0581874, 0.0582012, 0.0582117, 0.0582189", \
            "0.0614847, 0.0615882, 0.0616378, 0.061695, 0.0617126, 0.0617273, 0.0617402", \
            "0.0691933, 0.0692851, 0.0693333, 0.0693933, 0.0694131, 0.0694303, 0.0694456" \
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
            "0.0798151, 0.0896344, 0.0964196, 0.107561, 0.112212, 0.116855, 0.121494", \
            "0.102636, 0.112608, 0.119496, 0.130786, 0.135493, 0.140194, 0.144892", \
            "0.125072, 0.135916, 0.143185, 0.15446, 0.159156, 0.163858, 0.168566", \
            "0.159989, 0.173344, 0.182212, 0.196247, 0.201935, 0.207529, 0.213041", \
            "0.212352, 0.229814, 0.241346, 0.259508, 0.266834, 0.274021, 0.281079", \
            "0.288236, 0.311825, 0.327371, 0.351845, 0.361696, 0.371329, 0.380751", \
            "0.396143, 0.428502, 0.449873, 0.483456, 0.496885, 0.509986, 0.522776" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0853634, 0.0984144, 0.107545, 0.122821, 0.129332, 0.135854, 0.142399", \
            "0.0866393, 0.0990431, 0.107771, 0.122685, 0.12902, 0.13544, 0.142049", \
            "0.0957587, 0.10711, 0.11516, 0.128889, 0.134885, 0.140894, 0.146921", \
            "0.120681, 0.132019, 0.139477, 0.152429, 0.157528, 0.162649, 0.167966", \
            "0.166097, 0.178199, 0.186847, 0.201099, 0.20714, 0.21313, 0.219104", \
            "0.241433, 0.257917, 0.268404, 0.286286, 0.293572, 0.300895, 0.30809", \
            "0.366154, 0.389014, 0.403646, 0.428504, 0.43838, 0.448295, 0.457749" \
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
            "0.129201, 0.147957, 0.161247, 0.183206, 0.192327, 0.201654, 0.210918", \
            "0.129193, 0.148002, 0.161263, 0.18323, 0.192383, 0.201631, 0.210884", \
            "0.129314, 0.148016, 0.161158, 0.183145, 0.192423, 0.201626, 0.210705", \
            "0.129146, 0.147952, 0.161246, 0.183203, 0.192299, 0.201652, 0.210919", \
            "0.129259, 0.147969, 0.161185, 0.183143, 0.192376, 0.201705, 0.210928", \
            "0.128644, 0.147528, 0.160768, 0.182785, 0.191961, 0.201127, 0.210523", \
            "0.128579, 0.147301, 0.160501, 0.182301, 0.191319, 0.20064, 0.209901" \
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
            "0.259573, 0.275532, 0.285413, 0.301143, 0.307709, 0.314214, 0.320741", \
            "0.258014, 0.273539, 0.283252, 0.298883, 0.305428, 0.311949, 0.318445", \
            "0.259529, 0.275077, 0.284684, 0.300103, 0.306594, 0.313036, 0.319491", \
            "0.26632, 0.283885, 0.294088, 0.30993, 0.316196, 0.322478, 0.328894", \
            "0.268175, 0.298472, 0.310653, 0.327015, 0.333426, 0.339872, 0.346257", \
            "0.272985, 0.311182, 0.336419, 0.359435, 0.366357, 0.372772, 0.378975", \
            "0.281668, 0.319479, 0.347365, 0.390559, 0.406744, 0.417865, 0.426199" \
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
            "0.699405, 0.719874, 0.732662, 0.753398, 0.76179, 0.77016, 0.778539" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.205961, 0.226025, 0.240834, 0.26679, 0.27802, 0.289574, 0.301228", \
            "0.207753, 0.227613, 0.24212, 0.267551, 0.278672, 0.289963, 0.301391", \
            "0.207731, 0.22767, 0.242237, 0.267701, 0.278802, 0.289996, 0.301443", \
            "0.208948, 0.228234, 0.242675, 0.268077, 0.279153, 0.290505, 0.302064", \
            "0.209099, 0.229519, 0.244637, 0.271198, 0.282768, 0.294425, 0.306171", \
            "0.216354, 0.237084, 0.252309, 0.278407, 0.289661, 0.301041, 0.312447", \
            "0.239121, 0.258422, 0.272964, 0.29743, 0.307935, 0.318444, 0.328976" \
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
            "0.1765, 0.190669, 0.200915, 0.217873, 0.22498, 0.232625, 0.240078" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.24597, 0.264955, 0.277872, 0.299212, 0.308222, 0.317075, 0.32577", \
            "0.272889, 0.291869, 0.304877, 0.326247, 0.335096, 0.344054, 0.35283", \
            "0.300971, 0.319929, 0.332953, 0.354318, 0.363143, 0.37212, 0.380913", \
            "0.353364, 0.37225, 0.385181, 0.406477, 0.415449, 0.424235, 0.433037", \
            "0.431751, 0.450773, 0.463754, 0.485151, 0.494106, 0.502895, 0.511797", \
            "0.542439, 0.561759, 0.574887, 0.596245, 0.605157, 0.613978, 0.622701", \
            "0.7013, 0.722129, 0.736023, 0.758312, 0.767401, 0.776482, 0.785451" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.160467, 0.185576, 0.202608, 0.231369, 0.243554, 0.255807, 0.26812", \
            "0.159919, 0.184839, 0.202412, 0.231225, 0.243424, 0.255708, 0.268061", \
            "0.159906, 0.184839, 0.20249, 0.231274, 0.24347, 0.255747, 0.268098", \
            "0.162075, 0.186862, 0.203279, 0.232105, 0.244205, 0.256363, 0.26842", \
            "0.167989, 0.191169, 0.207981, 0.236171, 0.247964, 0.259932, 0.27192", \
            "0.179959, 0.201929, 0.217969, 0.244303, 0.255658, 0.267048, 0.278578", \
            "0.206316, 0.226614, 0.24033, 0.264799, 0.275149, 0.285527, 0.296325" \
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
            "0.100478, 0.101183, 0.101635, 0.102297, 0.102542, 0.10277, 0.10298", \
            "0.0984752, 0.0992432, 0.0997375, 0.100464, 0.100734, 0.100984, 0.101216", \
            "0.0979399, 0.0986795, 0.0991603, 0.0998716, 0.100136, 0.100383, 0.100612", \
            "0.0984811, 0.0991308, 0.0995626, 0.100212, 0.100457, 0.100687, 0.100902", \
            "0.102743, 0.103159, 0.103447, 0.103885, 0.104051, 0.104206, 0.104352", \
            "0.116301, 0.116338, 0.116378, 0.116434, 0.116451, 0.116466, 0.116478", \
            "0.147755, 0.147351, 0.14709, 0.146673, 0.146501, 0.146333, 0.146168" \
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
            "0.171867, 0.171965, 0.129717, 0.129827, 0.129866, 0.129902, 0.129935" \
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
            "0.0386855, 0.0388293, 0.0389133, 0.0390297, 0.0390718, 0.0391105, 0.0391465", \
            "0.0382669, 0.0384079, 0.0384919, 0.0386104, 0.0386539, 0.038694, 0.0387316", \
            "0.0381059, 0.0382405, 0.0383229, 0.038442, 0.0384865, 0.0385281, 0.0385673", \
            "0.0382509, 0.038367, 0.038441, 0.0385519, 0.0385945, 0.0386349, 0.0386735", \
            "0.0392732, 0.0393537, 0.0394081, 0.0394941, 0.0395285, 0.0395617, 0.039594", \
            "0.0421858, 0.0422159, 0.0422409, 0.0422863, 0.0423062, 0.0423261, 0.0423463", \
            "0.0491354, 0.0490979, 0.0490822, 0.0490692, 0.0490675, 0.0490673, 0.0490687" \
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
      capacitance : 0.0487736;
      rise_capacitance : 0.0488136;
      fall_capacitance : 0.0487336;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0149871;
      rise_capacitance : 0.0150267;
      fall_capacitance : 0.0149474;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132875;
      rise_capacitance : 0.0133341;
      fall_capacitance : 0.0132408;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00519448;
      rise_capacitance : 0.00516428;
      fall_capacitance : 0.00522467;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00494528;
      rise_capacitance : 0.00491591;
      fall_capacitance : 0.00497466;
    }
  }
}
