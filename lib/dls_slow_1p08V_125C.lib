/* dls_slow_1p08V_125C: AGLO cells at ss, 1.08 V, 125 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2 is characterised with its fixture in place, 16 fF from GATE_N and 40 fF from GATE_P to VSS,
   charged within its internal power. Its load index and max_capacitance are the load added
   beyond the fixture, up to a greatest load in all of GATE_N 24 fF and GATE_P 60 fF. */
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
      min_capacitance : 6.66667e-05;
      max_capacitance : 0.02;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.255485, 0.260559, 0.264071, 0.269905, 0.279643, 0.295879, 0.322897", \
            "0.285483, 0.290604, 0.294176, 0.300102, 0.30998, 0.326423, 0.353704", \
            "0.310673, 0.315833, 0.319451, 0.32539, 0.335352, 0.351899, 0.379349", \
            "0.361749, 0.366903, 0.370542, 0.376528, 0.386514, 0.40313, 0.430732", \
            "0.461353, 0.467149, 0.47116, 0.47774, 0.488638, 0.506475, 0.53533", \
            "0.609495, 0.617098, 0.62232, 0.630902, 0.645043, 0.66808, 0.705087", \
            "0.813777, 0.824414, 0.831711, 0.843723, 0.863401, 0.895392, 0.946445" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.291972, 0.298929, 0.303777, 0.311999, 0.325496, 0.348205, 0.386264", \
            "0.29213, 0.299179, 0.304007, 0.312202, 0.325759, 0.348351, 0.386621", \
            "0.291817, 0.298795, 0.303783, 0.311793, 0.325365, 0.348396, 0.386613", \
            "0.295938, 0.302416, 0.307108, 0.314707, 0.327699, 0.349735, 0.386702", \
            "0.335447, 0.341263, 0.345347, 0.351944, 0.363233, 0.382405, 0.415829", \
            "0.442616, 0.448731, 0.453081, 0.45977, 0.471171, 0.489854, 0.521374", \
            "0.632076, 0.639269, 0.644343, 0.6527, 0.666278, 0.688128, 0.725427" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.21052, 1.21692, 1.22131, 1.22855, 1.24063, 1.26055, 1.29329", \
            "1.23961, 1.24599, 1.25042, 1.25764, 1.2697, 1.28962, 1.32235", \
            "1.2674, 1.27377, 1.27815, 1.28537, 1.29742, 1.31729, 1.34998", \
            "1.32523, 1.33151, 1.33587, 1.34307, 1.35509, 1.37486, 1.40744", \
            "1.44444, 1.45072, 1.45508, 1.46223, 1.47412, 1.4938, 1.52617", \
            "1.67962, 1.68585, 1.69014, 1.69724, 1.70908, 1.72859, 1.76074", \
            "2.08552, 2.0917, 2.09593, 2.10291, 2.11453, 2.13378, 2.16553" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.349888, 0.356866, 0.361448, 0.368766, 0.382595, 0.404173, 0.440541", \
            "0.350053, 0.357229, 0.362065, 0.369693, 0.382745, 0.404247, 0.441063", \
            "0.35047, 0.357414, 0.362058, 0.369354, 0.383176, 0.404662, 0.440979", \
            "0.350952, 0.357628, 0.36205, 0.370139, 0.383234, 0.404924, 0.441036", \
            "0.350665, 0.357789, 0.362721, 0.370404, 0.383392, 0.404742, 0.441695", \
            "0.350975, 0.357678, 0.362116, 0.370062, 0.383254, 0.405075, 0.440995", \
            "0.353428, 0.360117, 0.364542, 0.372369, 0.385498, 0.406798, 0.442604" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.20967, 1.22177, 1.23016, 1.24411, 1.26746, 1.30632, 1.37105", \
            "1.24537, 1.25741, 1.2659, 1.2798, 1.30322, 1.34238, 1.40776", \
            "1.28104, 1.29306, 1.30158, 1.31551, 1.33896, 1.37815, 1.44366", \
            "1.35195, 1.364, 1.37252, 1.38647, 1.40995, 1.44919, 1.5148", \
            "1.48191, 1.49411, 1.50249, 1.51655, 1.54005, 1.57925, 1.64494", \
            "1.69052, 1.70258, 1.71097, 1.7249, 1.74832, 1.78747, 1.85302", \
            "1.97995, 1.99189, 2.00021, 2.01397, 2.03711, 2.07597, 2.1411" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.895323, 0.906825, 0.91437, 0.926646, 0.947665, 0.97899, 1.02567", \
            "0.895787, 0.906951, 0.914799, 0.926611, 0.948022, 0.977756, 1.02397", \
            "0.895736, 0.907101, 0.914739, 0.926301, 0.947784, 0.97824, 1.02372", \
            "0.896959, 0.908302, 0.915557, 0.92857, 0.948107, 0.979524, 1.02435", \
            "0.911855, 0.923225, 0.930644, 0.944375, 0.964263, 0.998048, 1.04643", \
            "0.960081, 0.971635, 0.980064, 0.993991, 1.01651, 1.05311, 1.11377", \
            "1.03591, 1.04729, 1.05609, 1.06969, 1.09312, 1.13149, 1.19714" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.76586, 1.77192, 1.77613, 1.78308, 1.79458, 1.81366, 1.84506", \
            "1.79747, 1.80352, 1.80773, 1.81468, 1.82621, 1.84528, 1.87667", \
            "1.82902, 1.83508, 1.8393, 1.84624, 1.85775, 1.87682, 1.90822", \
            "1.8931, 1.89916, 1.90338, 1.91032, 1.92182, 1.9409, 1.9723", \
            "2.02325, 2.0293, 2.03351, 2.04046, 2.05198, 2.07105, 2.10245", \
            "2.27452, 2.28057, 2.28478, 2.29173, 2.30325, 2.32232, 2.35372", \
            "2.66816, 2.67422, 2.67843, 2.68538, 2.69688, 2.71596, 2.74735" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.35254, 0.359309, 0.36426, 0.37196, 0.384546, 0.406121, 0.442754", \
            "0.352868, 0.359101, 0.364001, 0.372021, 0.384286, 0.406095, 0.442729", \
            "0.352546, 0.359298, 0.364254, 0.371962, 0.384541, 0.406128, 0.442753", \
            "0.352515, 0.359339, 0.364273, 0.37195, 0.384558, 0.406095, 0.442751", \
            "0.35288, 0.359121, 0.363995, 0.372028, 0.384309, 0.406104, 0.442734", \
            "0.352899, 0.359138, 0.364022, 0.372051, 0.384327, 0.40612, 0.442754", \
            "0.352713, 0.359286, 0.364295, 0.372077, 0.384529, 0.405976, 0.442808" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.822383, 0.835021, 0.843702, 0.85826, 0.882376, 0.922659, 0.989522", \
            "0.857387, 0.869985, 0.878643, 0.893252, 0.917389, 0.957728, 1.02483", \
            "0.892706, 0.90521, 0.91399, 0.928523, 0.952693, 0.99303, 1.06025", \
            "0.957622, 0.97013, 0.978903, 0.993429, 1.0176, 1.05793, 1.12518", \
            "1.05733, 1.06987, 1.07862, 1.09311, 1.11731, 1.15763, 1.22485", \
            "1.19537, 1.20798, 1.2167, 1.23115, 1.25536, 1.29568, 1.36288", \
            "1.37456, 1.38728, 1.39613, 1.4107, 1.43501, 1.47546, 1.54265" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.712111, 0.728682, 0.740269, 0.760437, 0.792701, 0.848995, 0.939369", \
            "0.711827, 0.728273, 0.74015, 0.760078, 0.79295, 0.848153, 0.938614", \
            "0.71136, 0.728305, 0.740249, 0.759091, 0.793318, 0.848396, 0.939509", \
            "0.711783, 0.72867, 0.740666, 0.759556, 0.793504, 0.848508, 0.939619", \
            "0.71573, 0.73251, 0.744192, 0.762757, 0.796264, 0.851139, 0.941121", \
            "0.729344, 0.745346, 0.756383, 0.775849, 0.806661, 0.860935, 0.947814", \
            "0.745976, 0.76185, 0.77383, 0.792905, 0.82525, 0.877038, 0.964568" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.848333, 0.859055, 0.866696, 0.879238, 0.90002, 0.934184, 0.991752", \
            "0.880915, 0.891622, 0.899044, 0.911555, 0.93249, 0.966837, 1.02414", \
            "0.911382, 0.922231, 0.929842, 0.942339, 0.963056, 0.997276, 1.05474", \
            "0.970086, 0.980763, 0.988268, 1.00086, 1.0217, 1.05593, 1.11334", \
            "1.06893, 1.0797, 1.08715, 1.09943, 1.12044, 1.155, 1.21213", \
            "1.21376, 1.22452, 1.23204, 1.24462, 1.26546, 1.30011, 1.35741", \
            "1.42173, 1.43271, 1.4403, 1.45279, 1.4736, 1.50844, 1.56624" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.581786, 0.595928, 0.605346, 0.62033, 0.646767, 0.690788, 0.763163", \
            "0.580113, 0.594833, 0.604577, 0.619983, 0.645624, 0.690621, 0.762848", \
            "0.581523, 0.595419, 0.6047, 0.619496, 0.646285, 0.689822, 0.762122", \
            "0.580315, 0.594609, 0.604111, 0.619204, 0.645592, 0.689078, 0.761591", \
            "0.579569, 0.594353, 0.604517, 0.620477, 0.645503, 0.691064, 0.763471", \
            "0.580982, 0.595578, 0.605955, 0.622217, 0.647638, 0.693451, 0.766576", \
            "0.580763, 0.596697, 0.607163, 0.623584, 0.649295, 0.695954, 0.770732" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.42207, 1.4473, 1.46508, 1.49435, 1.54337, 1.62488, 1.76073", \
            "1.45644, 1.4819, 1.49952, 1.52882, 1.57783, 1.65944, 1.79529", \
            "1.48967, 1.51496, 1.53265, 1.5619, 1.61083, 1.69231, 1.82792", \
            "1.5599, 1.58532, 1.60294, 1.63222, 1.68117, 1.76267, 1.89837", \
            "1.67947, 1.70505, 1.72265, 1.75198, 1.80097, 1.88262, 2.01848", \
            "1.84617, 1.87149, 1.88926, 1.91859, 1.9677, 2.04935, 2.18542", \
            "2.06324, 2.08853, 2.1063, 2.13563, 2.18478, 2.26662, 2.40288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.532, 1.56916, 1.59374, 1.63246, 1.69805, 1.80785, 1.99249", \
            "1.53434, 1.56902, 1.59211, 1.63059, 1.69917, 1.81122, 1.99574", \
            "1.52983, 1.5652, 1.59043, 1.63006, 1.69519, 1.8053, 1.98982", \
            "1.53091, 1.56551, 1.59132, 1.63178, 1.69462, 1.80711, 1.99319", \
            "1.53201, 1.56877, 1.59311, 1.63149, 1.69781, 1.80821, 1.99257", \
            "1.53533, 1.56965, 1.59253, 1.6323, 1.69999, 1.81226, 1.99675", \
            "1.53719, 1.57023, 1.59403, 1.6361, 1.701, 1.8138, 1.99977" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.838711, 0.84899, 0.85611, 0.867823, 0.887369, 0.920507, 0.974765", \
            "0.868613, 0.878872, 0.88598, 0.897675, 0.917331, 0.950388, 1.00474", \
            "0.900133, 0.910399, 0.91751, 0.92921, 0.948834, 0.981916, 1.03624", \
            "0.963651, 0.973904, 0.981008, 0.992697, 1.01239, 1.04542, 1.09982", \
            "1.07403, 1.08424, 1.09132, 1.10297, 1.1229, 1.15576, 1.21047", \
            "1.2354, 1.24556, 1.2526, 1.26453, 1.28442, 1.3171, 1.37196", \
            "1.46418, 1.47434, 1.48148, 1.49344, 1.51326, 1.54584, 1.60087" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.549115, 0.562628, 0.572779, 0.588697, 0.613601, 0.658463, 0.730886", \
            "0.54903, 0.562825, 0.572911, 0.588743, 0.613545, 0.658492, 0.730866", \
            "0.549055, 0.562767, 0.572872, 0.588729, 0.613561, 0.658484, 0.730872", \
            "0.549005, 0.562892, 0.572957, 0.588761, 0.613529, 0.658505, 0.730861", \
            "0.550168, 0.562442, 0.573044, 0.589559, 0.615145, 0.658614, 0.730947", \
            "0.55021, 0.564038, 0.57326, 0.587946, 0.61449, 0.657052, 0.729364", \
            "0.550855, 0.564036, 0.572892, 0.58735, 0.614951, 0.657555, 0.730109" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.127098, 0.127134, 0.127159, 0.127198, 0.127262, 0.127359, 0.127494", \
            "0.126202, 0.126253, 0.126287, 0.126342, 0.126431, 0.126568, 0.126768", \
            "0.125586, 0.125642, 0.12568, 0.125742, 0.125841, 0.125995, 0.126224", \
            "0.124792, 0.12485, 0.124889, 0.124952, 0.125056, 0.125218, 0.125463", \
            "0.124054, 0.124105, 0.124141, 0.124198, 0.124292, 0.124442, 0.12467", \
            "0.12385, 0.123888, 0.123914, 0.123957, 0.124027, 0.12414, 0.124315", \
            "0.12603, 0.126037, 0.126043, 0.126052, 0.126068, 0.126096, 0.126139" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0569208, 0.0569733, 0.0570093, 0.0570677, 0.0571628, 0.0573136, 0.0575447", \
            "0.0562789, 0.0563292, 0.0563638, 0.0564202, 0.0565124, 0.0566596, 0.0568878", \
            "0.055853, 0.0559007, 0.0559335, 0.0559871, 0.056075, 0.0562161, 0.0564369", \
            "0.0553013, 0.0553439, 0.0553732, 0.0554213, 0.0555004, 0.0556281, 0.0558301", \
            "0.0547813, 0.0548169, 0.0548415, 0.0548817, 0.054948, 0.0550551, 0.0552252", \
            "0.0544873, 0.0545164, 0.0545364, 0.054569, 0.0546224, 0.0547081, 0.0548426", \
            "0.0553954, 0.0554153, 0.0554289, 0.0554511, 0.0554872, 0.055545, 0.0556353" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.121572, 0.121422, 0.121308, 0.1211, 0.120694, 0.119832, 0.117771", \
            "0.121831, 0.121739, 0.121669, 0.121541, 0.121291, 0.120754, 0.119433", \
            "0.121932, 0.121869, 0.121822, 0.121738, 0.121573, 0.12122, 0.12034", \
            "0.121951, 0.121916, 0.121889, 0.121844, 0.121759, 0.121584, 0.121158", \
            "0.121942, 0.121919, 0.121903, 0.121876, 0.121832, 0.121757, 0.121611", \
            "0.122349, 0.122327, 0.122313, 0.122289, 0.122251, 0.122193, 0.122107", \
            "0.123859, 0.123838, 0.123823, 0.1238, 0.123763, 0.123704, 0.123616" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0664731, 0.0664757, 0.0664773, 0.0664796, 0.0664821, 0.0664825, 0.0664703", \
            "0.0662197, 0.0662237, 0.0662263, 0.0662304, 0.0662366, 0.066245, 0.0662523", \
            "0.0660893, 0.0660937, 0.0660967, 0.0661014, 0.066109, 0.0661203, 0.0661352", \
            "0.0659786, 0.0659833, 0.0659864, 0.0659916, 0.0659998, 0.0660126, 0.0660317", \
            "0.0659745, 0.0659792, 0.0659825, 0.0659877, 0.0659962, 0.0660095, 0.0660296", \
            "0.0663866, 0.0663913, 0.0663945, 0.0663997, 0.0664082, 0.0664215, 0.0664419", \
            "0.0681428, 0.0681472, 0.0681503, 0.0681553, 0.0681634, 0.0681763, 0.0681962" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.115733, 0.115702, 0.115677, 0.115628, 0.115521, 0.11526, 0.11451", \
            "0.115346, 0.11533, 0.115316, 0.115288, 0.115226, 0.115067, 0.114586", \
            "0.115148, 0.11514, 0.115133, 0.115117, 0.115082, 0.114985, 0.114677", \
            "0.114943, 0.114942, 0.114941, 0.114938, 0.114929, 0.114898, 0.114777", \
            "0.11489, 0.114892, 0.114894, 0.114897, 0.1149, 0.114903, 0.114896", \
            "0.115464, 0.115467, 0.115469, 0.115473, 0.115478, 0.115487, 0.115499", \
            "0.117436, 0.11744, 0.117443, 0.117447, 0.117454, 0.117464, 0.117478" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0768259, 0.0768322, 0.0768363, 0.0768427, 0.0768522, 0.0768647, 0.076875", \
            "0.0760669, 0.0760736, 0.0760781, 0.0760851, 0.0760959, 0.0761112, 0.0761287", \
            "0.0756389, 0.0756459, 0.0756506, 0.0756579, 0.0756693, 0.075686, 0.0757074", \
            "0.075122, 0.0751292, 0.075134, 0.0751417, 0.0751538, 0.0751717, 0.0751965", \
            "0.0745145, 0.074522, 0.0745271, 0.0745351, 0.0745477, 0.0745666, 0.0745933", \
            "0.0744825, 0.0744905, 0.074496, 0.0745046, 0.0745181, 0.0745385, 0.0745673", \
            "0.0758988, 0.0759081, 0.0759144, 0.0759243, 0.07594, 0.0759637, 0.0759975" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0836716, 0.0836471, 0.0836275, 0.08359, 0.0835107, 0.0833221, 0.0827983", \
            "0.0835448, 0.0835255, 0.08351, 0.0834802, 0.0834166, 0.0832635, 0.0828298", \
            "0.0786728, 0.0780808, 0.0776431, 0.0768736, 0.0754589, 0.07276, 0.0673912", \
            "0.0805016, 0.0801008, 0.0798003, 0.0792642, 0.078255, 0.0762575, 0.0720617", \
            "0.0823882, 0.0822254, 0.0821001, 0.0818704, 0.0814183, 0.0804588, 0.0782188", \
            "0.083516, 0.0834955, 0.083479, 0.0834469, 0.0833784, 0.0832129, 0.0827444", \
            "0.0844185, 0.0844195, 0.08442, 0.0844208, 0.0844216, 0.0844213, 0.0844128" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0204215, 0.0204297, 0.0204353, 0.020444, 0.0204577, 0.0204777, 0.0205041", \
            "0.0203044, 0.0203127, 0.0203183, 0.0203271, 0.0203409, 0.0203614, 0.0203895", \
            "0.0202483, 0.0202566, 0.0202622, 0.0202711, 0.0202849, 0.0203057, 0.0203345", \
            "0.0202036, 0.020212, 0.0202176, 0.0202266, 0.0202406, 0.0202616, 0.0202913", \
            "0.0202332, 0.0202421, 0.0202481, 0.0202576, 0.0202725, 0.0202949, 0.0203266", \
            "0.0204666, 0.0204764, 0.0204829, 0.0204933, 0.0205096, 0.0205343, 0.0205695", \
            "0.0211605, 0.0211715, 0.0211789, 0.0211907, 0.0212094, 0.0212377, 0.0212785" \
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
            "1.29118, 1.29518, 1.29796, 1.30256, 1.31027, 1.32316, 1.34443", \
            "1.32259, 1.3266, 1.32939, 1.33399, 1.34167, 1.35458, 1.37587", \
            "1.34852, 1.35253, 1.35531, 1.35991, 1.36765, 1.38053, 1.4018", \
            "1.39901, 1.40305, 1.40585, 1.41048, 1.4182, 1.43099, 1.45242", \
            "1.50062, 1.50464, 1.50743, 1.51204, 1.5198, 1.53271, 1.55401", \
            "1.70486, 1.70893, 1.71175, 1.71641, 1.72418, 1.73707, 1.75863", \
            "2.07892, 2.08303, 2.08589, 2.0906, 2.09841, 2.1114, 2.133" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.441733, 0.446942, 0.450475, 0.456163, 0.465343, 0.482784, 0.510121", \
            "0.441631, 0.446965, 0.450579, 0.456389, 0.465711, 0.482727, 0.510021", \
            "0.441843, 0.446989, 0.450481, 0.456108, 0.465617, 0.482759, 0.51032", \
            "0.441297, 0.446104, 0.450044, 0.456353, 0.466405, 0.482003, 0.509953", \
            "0.441903, 0.447045, 0.450535, 0.456156, 0.465677, 0.482743, 0.510382", \
            "0.441483, 0.446192, 0.450006, 0.456307, 0.466343, 0.482256, 0.510036", \
            "0.447269, 0.45201, 0.455234, 0.461403, 0.471733, 0.487642, 0.515418" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.253918, 0.256443, 0.258205, 0.261112, 0.265959, 0.274048, 0.287507", \
            "0.28461, 0.287143, 0.288904, 0.291823, 0.296723, 0.304846, 0.318388", \
            "0.313085, 0.315635, 0.317419, 0.320361, 0.325266, 0.333451, 0.347057", \
            "0.371494, 0.374062, 0.375846, 0.3788, 0.383762, 0.391989, 0.405693", \
            "0.487119, 0.489924, 0.491872, 0.495087, 0.500418, 0.509228, 0.523667", \
            "0.675062, 0.678772, 0.681351, 0.685608, 0.692633, 0.704226, 0.723127", \
            "0.954168, 0.959495, 0.963199, 0.969242, 0.979276, 0.995768, 1.02262" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.288629, 0.292004, 0.294301, 0.29822, 0.304714, 0.315684, 0.334092", \
            "0.288715, 0.292031, 0.294379, 0.298294, 0.304833, 0.315762, 0.33405", \
            "0.288454, 0.291826, 0.294121, 0.298093, 0.304624, 0.315626, 0.333983", \
            "0.291544, 0.294706, 0.297014, 0.300743, 0.307036, 0.317527, 0.335263", \
            "0.324833, 0.327572, 0.329423, 0.332659, 0.337934, 0.347295, 0.363135", \
            "0.430752, 0.433524, 0.435381, 0.438504, 0.443623, 0.452393, 0.467323", \
            "0.629009, 0.632233, 0.634403, 0.638332, 0.644866, 0.655736, 0.673427" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.71972, 1.7236, 1.7263, 1.73076, 1.73821, 1.75056, 1.7712", \
            "1.75138, 1.75527, 1.75797, 1.76243, 1.76987, 1.78221, 1.8029", \
            "1.78296, 1.78681, 1.78952, 1.79399, 1.80146, 1.81384, 1.8345", \
            "1.84696, 1.85081, 1.85352, 1.858, 1.86547, 1.87786, 1.89853", \
            "1.97719, 1.98104, 1.98374, 1.98822, 1.99569, 2.00808, 2.02874", \
            "2.23247, 2.23634, 2.23904, 2.24349, 2.25092, 2.26326, 2.28394", \
            "2.66162, 2.66545, 2.66812, 2.67254, 2.67998, 2.69233, 2.71284" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.443164, 0.447859, 0.451796, 0.458115, 0.468197, 0.483863, 0.512788", \
            "0.442922, 0.44819, 0.452047, 0.458237, 0.468127, 0.483966, 0.512671", \
            "0.443371, 0.448098, 0.451497, 0.457939, 0.468213, 0.484137, 0.512832", \
            "0.443382, 0.448114, 0.451467, 0.457919, 0.468208, 0.484151, 0.512831", \
            "0.443379, 0.448108, 0.451487, 0.457933, 0.468213, 0.484145, 0.512833", \
            "0.44297, 0.448237, 0.452109, 0.458321, 0.468246, 0.483805, 0.512654", \
            "0.443655, 0.448507, 0.451812, 0.457541, 0.468151, 0.484559, 0.51274" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.895821, 0.903376, 0.90859, 0.917127, 0.930563, 0.94953, 0.975683", \
            "0.940273, 0.947714, 0.952845, 0.961048, 0.973464, 0.991199, 1.01637", \
            "0.940364, 0.94524, 0.948567, 0.953917, 0.962455, 0.975416, 0.992913", \
            "1.0506, 1.05787, 1.06281, 1.07064, 1.08237, 1.09917, 1.12288", \
            "1.17594, 1.18373, 1.18913, 1.19798, 1.2122, 1.23223, 1.25933", \
            "1.34732, 1.3553, 1.3608, 1.36983, 1.38513, 1.41068, 1.45303", \
            "1.58756, 1.59532, 1.6007, 1.60967, 1.62463, 1.64961, 1.69095" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.707801, 0.711277, 0.713809, 0.717866, 0.724643, 0.735946, 0.754838", \
            "0.703325, 0.706847, 0.709232, 0.713311, 0.720108, 0.731454, 0.750176", \
            "0.719427, 0.724251, 0.727611, 0.733388, 0.74325, 0.760258, 0.790315", \
            "0.700815, 0.7045, 0.707002, 0.711038, 0.71818, 0.72994, 0.749876", \
            "0.710916, 0.71432, 0.716767, 0.720658, 0.727278, 0.738278, 0.756621", \
            "0.75154, 0.754917, 0.757401, 0.76138, 0.768111, 0.779309, 0.798005", \
            "0.827675, 0.830997, 0.833346, 0.837254, 0.843573, 0.854136, 0.871578" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.828604, 0.833768, 0.837349, 0.843245, 0.853049, 0.869227, 0.896238", \
            "0.851028, 0.856292, 0.85994, 0.865939, 0.875903, 0.892313, 0.919228", \
            "0.875917, 0.881232, 0.884912, 0.890965, 0.901011, 0.917542, 0.944626", \
            "0.930833, 0.936087, 0.939729, 0.945724, 0.955685, 0.972108, 0.999078", \
            "1.04625, 1.05153, 1.05519, 1.06121, 1.07122, 1.08772, 1.11491", \
            "1.25737, 1.26256, 1.26616, 1.2721, 1.28198, 1.29873, 1.32656", \
            "1.58073, 1.58587, 1.58945, 1.59534, 1.60553, 1.62234, 1.64987" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.608727, 0.614952, 0.619747, 0.628532, 0.642556, 0.664384, 0.70104", \
            "0.611041, 0.617698, 0.622239, 0.629596, 0.641534, 0.665519, 0.701735", \
            "0.611299, 0.618128, 0.62278, 0.630304, 0.642485, 0.665215, 0.701787", \
            "0.610221, 0.616603, 0.620967, 0.628607, 0.643149, 0.665642, 0.701539", \
            "0.609647, 0.615968, 0.62029, 0.628305, 0.642666, 0.664896, 0.700886", \
            "0.612208, 0.618873, 0.623411, 0.630748, 0.642619, 0.665273, 0.700804", \
            "0.615482, 0.621619, 0.62581, 0.632606, 0.645042, 0.666247, 0.700328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.570798, 0.573962, 0.576131, 0.579657, 0.58539, 0.594503, 0.608306", \
            "0.609714, 0.613362, 0.615883, 0.620016, 0.626869, 0.638024, 0.655859", \
            "0.64563, 0.649472, 0.652133, 0.656508, 0.663783, 0.675775, 0.695301", \
            "0.716987, 0.720918, 0.723646, 0.728141, 0.735676, 0.748094, 0.768617", \
            "0.853353, 0.857255, 0.859963, 0.864424, 0.871917, 0.884301, 0.904866", \
            "1.05874, 1.06264, 1.06536, 1.06984, 1.07732, 1.08973, 1.11026", \
            "1.33552, 1.33933, 1.34199, 1.34641, 1.35377, 1.36603, 1.38642" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.460896, 0.465863, 0.469268, 0.474811, 0.483898, 0.500672, 0.527124", \
            "0.460038, 0.464786, 0.468033, 0.473308, 0.483119, 0.498799, 0.524788", \
            "0.45953, 0.464273, 0.467796, 0.47347, 0.482618, 0.497998, 0.524196", \
            "0.458252, 0.463249, 0.466641, 0.472111, 0.480935, 0.497112, 0.521885", \
            "0.45224, 0.457206, 0.460582, 0.466034, 0.474824, 0.490846, 0.51556", \
            "0.447359, 0.452148, 0.455402, 0.460655, 0.469665, 0.485307, 0.510947", \
            "0.452996, 0.457402, 0.460454, 0.46605, 0.475008, 0.489698, 0.515307" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.739867, 0.744682, 0.748026, 0.75386, 0.763566, 0.779522, 0.805631", \
            "0.768893, 0.773974, 0.777494, 0.783283, 0.792893, 0.808715, 0.83465", \
            "0.799547, 0.804425, 0.807812, 0.813393, 0.822688, 0.83858, 0.865218", \
            "0.862041, 0.867048, 0.87052, 0.876233, 0.885731, 0.901394, 0.927127", \
            "0.989014, 0.993991, 0.997442, 1.00312, 1.01258, 1.02817, 1.05427", \
            "1.20905, 1.21406, 1.21753, 1.22326, 1.23276, 1.24845, 1.27427", \
            "1.52854, 1.53343, 1.53682, 1.54241, 1.55173, 1.56762, 1.59381" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.566867, 0.573767, 0.578457, 0.586025, 0.598234, 0.618663, 0.657511", \
            "0.566835, 0.573328, 0.577756, 0.584924, 0.59655, 0.620497, 0.65689", \
            "0.564464, 0.572144, 0.577339, 0.585679, 0.599022, 0.619842, 0.656602", \
            "0.566183, 0.572292, 0.576472, 0.583521, 0.598286, 0.621041, 0.655228", \
            "0.565725, 0.57167, 0.575855, 0.584774, 0.598965, 0.620945, 0.654212", \
            "0.56971, 0.57558, 0.580197, 0.589006, 0.60302, 0.624691, 0.65742", \
            "0.587652, 0.593684, 0.597842, 0.604582, 0.61718, 0.64016, 0.674256" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.877292, 0.884805, 0.890002, 0.898537, 0.913021, 0.936699, 0.97582", \
            "0.913835, 0.921416, 0.926668, 0.935532, 0.950233, 0.974582, 1.01495", \
            "0.949613, 0.95726, 0.962557, 0.971342, 0.986203, 1.01069, 1.0515", \
            "1.01986, 1.02754, 1.03286, 1.04161, 1.05655, 1.0811, 1.12213", \
            "1.14058, 1.14826, 1.15359, 1.1624, 1.17735, 1.20197, 1.24308", \
            "1.31388, 1.32166, 1.32704, 1.33588, 1.35063, 1.37539, 1.41646", \
            "1.54548, 1.55314, 1.55844, 1.56739, 1.58228, 1.60702, 1.64812" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.910442, 0.920297, 0.927031, 0.937963, 0.957675, 0.991462, 1.04464", \
            "0.910217, 0.921159, 0.928578, 0.940523, 0.959747, 0.99012, 1.04614", \
            "0.911369, 0.921893, 0.929046, 0.940593, 0.959252, 0.991078, 1.04577", \
            "0.911744, 0.921729, 0.928541, 0.939582, 0.958422, 0.992745, 1.04556", \
            "0.911638, 0.922619, 0.930062, 0.942042, 0.9613, 0.991677, 1.04786", \
            "0.914891, 0.925064, 0.931991, 0.943199, 0.961375, 0.995323, 1.04804", \
            "0.918446, 0.928802, 0.935842, 0.94721, 0.966139, 0.99832, 1.05231" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.101121, 0.100879, 0.100706, 0.100408, 0.0998805, 0.0989231, 0.0971151", \
            "0.104089, 0.103979, 0.103899, 0.103758, 0.103501, 0.103012, 0.102024", \
            "0.105203, 0.105162, 0.105132, 0.105077, 0.104972, 0.10476, 0.104293", \
            "0.105494, 0.105498, 0.105501, 0.105503, 0.105504, 0.105493, 0.105437", \
            "0.104914, 0.104928, 0.104937, 0.104952, 0.104977, 0.105016, 0.105073", \
            "0.104181, 0.104198, 0.10421, 0.104229, 0.10426, 0.104309, 0.104385", \
            "0.104074, 0.104095, 0.10411, 0.104133, 0.104171, 0.104232, 0.104326" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0719365, 0.0719607, 0.071977, 0.072003, 0.0720439, 0.0721047, 0.0721856", \
            "0.0714409, 0.0714722, 0.0714935, 0.0715279, 0.0715828, 0.0716675, 0.0717899", \
            "0.0710046, 0.0710388, 0.0710622, 0.0710999, 0.0711606, 0.071255, 0.0713942", \
            "0.0703624, 0.0703984, 0.070423, 0.0704627, 0.0705269, 0.0706271, 0.0707764", \
            "0.0697994, 0.0698353, 0.0698598, 0.0698995, 0.0699636, 0.070064, 0.0702137", \
            "0.0698892, 0.0699198, 0.0699407, 0.0699745, 0.070029, 0.070114, 0.0702402", \
            "0.0723523, 0.0723714, 0.0723843, 0.072405, 0.0724379, 0.0724878, 0.0725579" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0832967, 0.0832958, 0.0832951, 0.0832939, 0.0832913, 0.0832856, 0.0832714", \
            "0.0831599, 0.0831598, 0.0831596, 0.0831593, 0.0831584, 0.0831561, 0.0831494", \
            "0.0830868, 0.0830869, 0.083087, 0.083087, 0.0830869, 0.083086, 0.0830826", \
            "0.0820068, 0.0819182, 0.0818533, 0.0817403, 0.0815343, 0.0811429, 0.0803481", \
            "0.0829083, 0.0829055, 0.0829033, 0.0828994, 0.0828914, 0.0828738, 0.0828299", \
            "0.0831853, 0.083185, 0.0831847, 0.0831843, 0.0831835, 0.0831818, 0.0831785", \
            "0.0840184, 0.0840166, 0.0840153, 0.0840132, 0.0840096, 0.0840036, 0.0839935" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.101247, 0.101227, 0.101213, 0.101188, 0.101145, 0.101063, 0.100894", \
            "0.101408, 0.10139, 0.101378, 0.101357, 0.101322, 0.101261, 0.101146", \
            "0.0434479, 0.0410842, 0.0394392, 0.036724, 0.0322047, 0.0247993, 0.0130144", \
            "0.0894859, 0.0885149, 0.0878141, 0.0866109, 0.0844735, 0.0805758, 0.0731925", \
            "0.100892, 0.100843, 0.100805, 0.100737, 0.100606, 0.100334, 0.0997013", \
            "0.101344, 0.101345, 0.101346, 0.101347, 0.101348, 0.10135, 0.101352", \
            "0.10276, 0.102767, 0.102771, 0.102779, 0.10279, 0.102807, 0.10283" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0745838, 0.0744863, 0.0744153, 0.0742923, 0.0740702, 0.0736532, 0.072821", \
            "0.0745675, 0.0745142, 0.0744752, 0.074407, 0.0742823, 0.0740433, 0.0735492", \
            "0.0744779, 0.0744486, 0.074427, 0.0743891, 0.0743191, 0.0741826, 0.0738924", \
            "0.0741844, 0.0741755, 0.0741689, 0.0741571, 0.0741351, 0.074091, 0.0739929", \
            "0.0737046, 0.0737051, 0.0737053, 0.0737057, 0.0737058, 0.0737049, 0.0736994", \
            "0.0736952, 0.073698, 0.0736999, 0.073703, 0.0737081, 0.0737162, 0.0737286", \
            "0.0750293, 0.0750325, 0.0750347, 0.0750383, 0.0750442, 0.0750539, 0.0750693" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.10641, 0.105852, 0.10545, 0.104765, 0.103556, 0.101378, 0.0973282", \
            "0.110586, 0.110236, 0.109983, 0.109545, 0.10876, 0.107304, 0.104464", \
            "0.112742, 0.112529, 0.112373, 0.112102, 0.111609, 0.110674, 0.108776", \
            "0.114405, 0.114329, 0.114273, 0.114175, 0.113992, 0.113632, 0.112854", \
            "0.114992, 0.114983, 0.114976, 0.114963, 0.11494, 0.114894, 0.114787", \
            "0.115556, 0.115555, 0.115554, 0.115553, 0.115551, 0.115549, 0.115546", \
            "0.117444, 0.117444, 0.117444, 0.117445, 0.117445, 0.117445, 0.117446" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0444258, 0.0443801, 0.0443461, 0.0442857, 0.0441725, 0.0439482, 0.0434662", \
            "0.0445474, 0.0445271, 0.0445115, 0.0444833, 0.0444285, 0.0443146, 0.0440532", \
            "0.0445568, 0.0445494, 0.0445434, 0.044532, 0.0445084, 0.0444551, 0.0443208", \
            "0.0444749, 0.0444776, 0.0444792, 0.0444813, 0.0444833, 0.0444813, 0.0444607", \
            "0.0443219, 0.0443279, 0.044332, 0.0443387, 0.0443495, 0.0443667, 0.0443923", \
            "0.0443516, 0.0443573, 0.0443613, 0.0443677, 0.0443783, 0.0443955, 0.0444231", \
            "0.0448477, 0.0448524, 0.0448556, 0.0448608, 0.0448695, 0.0448838, 0.0449069" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0269043, 0.0267611, 0.0266574, 0.0264788, 0.0261589, 0.0255647, 0.0243893", \
            "0.0278015, 0.0277134, 0.0276494, 0.0275388, 0.0273394, 0.0269655, 0.0262139", \
            "0.0282858, 0.0282319, 0.0281927, 0.0281245, 0.0280008, 0.0277662, 0.0272864", \
            "0.0287145, 0.0286953, 0.0286811, 0.0286563, 0.0286107, 0.0285223, 0.0283354", \
            "0.0289594, 0.0289576, 0.0289562, 0.0289538, 0.028949, 0.0289392, 0.0289168", \
            "0.0292356, 0.0292366, 0.0292373, 0.0292385, 0.0292403, 0.0292431, 0.0292474", \
            "0.0299295, 0.0299307, 0.0299316, 0.0299331, 0.0299354, 0.0299392, 0.0299452" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0444966;
      rise_capacitance : 0.044541;
      fall_capacitance : 0.0444523;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0145857;
      rise_capacitance : 0.0146264;
      fall_capacitance : 0.0145449;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128697;
      rise_capacitance : 0.0129196;
      fall_capacitance : 0.0128198;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00499475;
      rise_capacitance : 0.00496674;
      fall_capacitance : 0.00502277;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00474604;
      rise_capacitance : 0.00471933;
      fall_capacitance : 0.00477275;
    }
  }
}
