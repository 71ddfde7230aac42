/* dls_typ_1p20V_25C: AGLO cells at tt, 1.2 V, 25 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2 is characterised with its fixture in place, 16 fF from GATE_N and 40 fF from GATE_P to VSS,
   charged within its internal power. Its load index and max_capacitance are the load added
   beyond the fixture, up to a greatest load in all of GATE_N 24 fF and GATE_P 60 fF. */
library (dls_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dls_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dls_typ_1p20V_25C;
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
    cell_leakage_power : 1316.09;
    leakage_power () {
      value : 1347.23;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1340.99;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1340.99;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1334.75;
      when : "!DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1348.92;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1334.78;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1511.68;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1497.54;
      when : "!DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1355.86;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1355.03;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1431.77;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1430.94;
      when : "!DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1341.62;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1399.71;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1558.13;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1616.22;
      when : "!DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1226.91;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1220.67;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1220.67;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1214.42;
      when : "DATA_IN&!GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1228.59;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1222.42;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1287.36;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1281.19;
      when : "DATA_IN&!GLOBAL_EN&ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 967.445;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1051.94;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1162.06;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1246.55;
      when : "DATA_IN&GLOBAL_EN&!ODT_EN&BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1221.3;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1285.46;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&!BIT_CAL_P&BIT_CAL_N";
    }
    leakage_power () {
      value : 1333.82;
      when : "DATA_IN&GLOBAL_EN&ODT_EN&BIT_CAL_P&!BIT_CAL_N";
    }
    leakage_power () {
      value : 1397.97;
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
            "0.164608, 0.167839, 0.170099, 0.17382, 0.180052, 0.190418, 0.207657", \
            "0.189455, 0.192745, 0.195044, 0.198828, 0.205161, 0.215685, 0.23316", \
            "0.212259, 0.215571, 0.217866, 0.221669, 0.228023, 0.238596, 0.256161", \
            "0.259118, 0.262636, 0.265078, 0.269078, 0.275648, 0.286055, 0.303463", \
            "0.331139, 0.335526, 0.338555, 0.343528, 0.35174, 0.365142, 0.386786", \
            "0.432038, 0.437864, 0.441897, 0.448531, 0.459392, 0.477119, 0.505518", \
            "0.563712, 0.571718, 0.577267, 0.586399, 0.601264, 0.625401, 0.664208" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.188077, 0.192579, 0.195728, 0.200923, 0.209672, 0.224352, 0.249151", \
            "0.187966, 0.192488, 0.19565, 0.200867, 0.209657, 0.224392, 0.249309", \
            "0.188676, 0.193018, 0.196036, 0.20109, 0.209566, 0.223911, 0.248698", \
            "0.205622, 0.209524, 0.212247, 0.21683, 0.224581, 0.237729, 0.260323", \
            "0.258293, 0.262104, 0.264722, 0.269153, 0.276479, 0.288695, 0.308827", \
            "0.351949, 0.355916, 0.359092, 0.364387, 0.37278, 0.386628, 0.409976", \
            "0.505559, 0.510587, 0.514843, 0.521564, 0.532202, 0.550621, 0.578952" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.734781, 0.738672, 0.741369, 0.74581, 0.753193, 0.765359, 0.785312", \
            "0.760873, 0.764756, 0.767449, 0.771883, 0.779255, 0.791411, 0.811358", \
            "0.786943, 0.79081, 0.793493, 0.797912, 0.805259, 0.81738, 0.837279", \
            "0.841611, 0.845455, 0.848118, 0.852509, 0.859811, 0.871861, 0.891654", \
            "0.950748, 0.954553, 0.957197, 0.961561, 0.968806, 0.98077, 1.00043", \
            "1.1383, 1.14208, 1.14469, 1.14899, 1.15617, 1.16804, 1.18751", \
            "1.44719, 1.45166, 1.45476, 1.45988, 1.46842, 1.48261, 1.50586" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.214175, 0.21827, 0.221142, 0.225873, 0.23382, 0.247075, 0.269238", \
            "0.21452, 0.218638, 0.221482, 0.226227, 0.23414, 0.247385, 0.269516", \
            "0.21472, 0.218821, 0.221669, 0.226399, 0.234311, 0.247538, 0.269683", \
            "0.214923, 0.219035, 0.221897, 0.226614, 0.234536, 0.247759, 0.269854", \
            "0.215401, 0.219408, 0.22227, 0.226985, 0.234964, 0.248113, 0.270282", \
            "0.216077, 0.220334, 0.223181, 0.227643, 0.235749, 0.248518, 0.270708", \
            "0.259247, 0.263525, 0.266375, 0.270903, 0.280519, 0.295134, 0.318861" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.753836, 0.761502, 0.766845, 0.775697, 0.790543, 0.815357, 0.856866", \
            "0.788009, 0.795683, 0.801028, 0.80988, 0.824729, 0.849547, 0.891065", \
            "0.821657, 0.829331, 0.83468, 0.843535, 0.858393, 0.883226, 0.924767", \
            "0.884446, 0.892127, 0.897471, 0.906344, 0.92121, 0.946058, 0.987616", \
            "0.987738, 0.995421, 1.00071, 1.00958, 1.0244, 1.0492, 1.09068", \
            "1.132, 1.13947, 1.14482, 1.15368, 1.16825, 1.19289, 1.23434", \
            "1.31432, 1.32297, 1.32896, 1.33874, 1.35451, 1.37995, 1.42164" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.561875, 0.568636, 0.573249, 0.580682, 0.592466, 0.609919, 0.637062", \
            "0.562098, 0.56885, 0.573463, 0.580906, 0.592699, 0.610154, 0.637281", \
            "0.562487, 0.56924, 0.573855, 0.58131, 0.593117, 0.610593, 0.63765", \
            "0.568895, 0.575863, 0.58065, 0.588385, 0.600838, 0.619647, 0.646275", \
            "0.593406, 0.600828, 0.605993, 0.614465, 0.628505, 0.651181, 0.685489", \
            "0.63129, 0.639082, 0.644177, 0.653193, 0.667899, 0.692468, 0.733001", \
            "0.688445, 0.695228, 0.701004, 0.709898, 0.723644, 0.748022, 0.789578" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.06207, 1.06578, 1.06835, 1.07259, 1.07965, 1.0913, 1.11047", \
            "1.09304, 1.09675, 1.09933, 1.10357, 1.11062, 1.12227, 1.14144", \
            "1.12381, 1.12752, 1.1301, 1.13434, 1.14139, 1.15305, 1.17221", \
            "1.18633, 1.19004, 1.19261, 1.19685, 1.20391, 1.21556, 1.23473", \
            "1.30862, 1.31232, 1.31489, 1.31914, 1.32619, 1.33785, 1.35701", \
            "1.5048, 1.50852, 1.5111, 1.51536, 1.52244, 1.53408, 1.55326", \
            "1.77587, 1.77963, 1.78225, 1.78657, 1.79379, 1.80555, 1.82476" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.216109, 0.220196, 0.223028, 0.22772, 0.235587, 0.248744, 0.270742", \
            "0.216122, 0.220197, 0.22303, 0.227719, 0.235577, 0.248736, 0.270741", \
            "0.216126, 0.220184, 0.223024, 0.227711, 0.235596, 0.24874, 0.270756", \
            "0.21619, 0.220247, 0.223103, 0.227791, 0.235674, 0.248817, 0.270784", \
            "0.216735, 0.220765, 0.223537, 0.228275, 0.236115, 0.249142, 0.271203", \
            "0.218503, 0.222276, 0.225161, 0.230189, 0.237829, 0.251019, 0.272407", \
            "0.225905, 0.229236, 0.231493, 0.237125, 0.24558, 0.257669, 0.278933" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.514168, 0.522123, 0.527661, 0.536825, 0.552159, 0.577708, 0.620282", \
            "0.54818, 0.55614, 0.561678, 0.570838, 0.586169, 0.611714, 0.654276", \
            "0.579395, 0.587341, 0.592879, 0.602036, 0.617363, 0.642905, 0.685461", \
            "0.628553, 0.636501, 0.642032, 0.651182, 0.666489, 0.692016, 0.734548", \
            "0.697079, 0.705013, 0.710554, 0.719664, 0.734991, 0.76049, 0.802993", \
            "0.787714, 0.795682, 0.801157, 0.810355, 0.825636, 0.851113, 0.893597", \
            "0.901452, 0.909876, 0.915686, 0.925186, 0.940787, 0.966897, 1.00954" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.454525, 0.465266, 0.472764, 0.485185, 0.506022, 0.540858, 0.599149", \
            "0.454217, 0.464987, 0.472502, 0.48494, 0.505819, 0.540705, 0.599053", \
            "0.454345, 0.465104, 0.472609, 0.485044, 0.505896, 0.540762, 0.599087", \
            "0.45606, 0.466682, 0.47412, 0.486404, 0.507061, 0.541671, 0.599675", \
            "0.462694, 0.473027, 0.480251, 0.492196, 0.512242, 0.545875, 0.602531", \
            "0.472802, 0.483106, 0.490344, 0.502291, 0.522286, 0.555857, 0.611489", \
            "0.481638, 0.491962, 0.49884, 0.511173, 0.531457, 0.565364, 0.621469" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.512839, 0.519209, 0.523639, 0.53096, 0.543191, 0.56352, 0.597249", \
            "0.542382, 0.548748, 0.553176, 0.560493, 0.572718, 0.593034, 0.626741", \
            "0.569504, 0.57587, 0.580298, 0.587611, 0.599838, 0.620152, 0.653852", \
            "0.615532, 0.621903, 0.626333, 0.633652, 0.645889, 0.666218, 0.699946", \
            "0.683632, 0.690024, 0.694453, 0.701808, 0.714075, 0.734453, 0.768281", \
            "0.781195, 0.787633, 0.792089, 0.799415, 0.811728, 0.832146, 0.866134", \
            "0.92359, 0.929874, 0.934231, 0.941403, 0.953743, 0.974184, 1.00803" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.342121, 0.350364, 0.356091, 0.36556, 0.381372, 0.407622, 0.451114", \
            "0.34186, 0.350095, 0.35582, 0.365271, 0.381065, 0.407285, 0.450742", \
            "0.341788, 0.350012, 0.355732, 0.365182, 0.380965, 0.40718, 0.450621", \
            "0.341971, 0.350192, 0.355927, 0.365381, 0.381187, 0.407422, 0.45089", \
            "0.342918, 0.351208, 0.356937, 0.366439, 0.382343, 0.408737, 0.452342", \
            "0.344133, 0.352223, 0.35824, 0.367815, 0.383936, 0.410334, 0.454372", \
            "0.345974, 0.354333, 0.359909, 0.368789, 0.385807, 0.411903, 0.456741" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.895019, 0.91109, 0.922276, 0.940767, 0.971701, 1.02319, 1.10882", \
            "0.928557, 0.944633, 0.955823, 0.97432, 1.00526, 1.05677, 1.14242", \
            "0.961972, 0.978054, 0.989248, 1.00775, 1.03871, 1.09023, 1.17591", \
            "1.02071, 1.0368, 1.04801, 1.06652, 1.0975, 1.14906, 1.2348", \
            "1.1035, 1.1196, 1.13081, 1.14934, 1.18035, 1.23194, 1.31775", \
            "1.21157, 1.22768, 1.23889, 1.25744, 1.28845, 1.34007, 1.42591", \
            "1.34571, 1.36178, 1.37305, 1.39156, 1.42249, 1.47404, 1.5598" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.978773, 1.00075, 1.01605, 1.04136, 1.08372, 1.15434, 1.27202", \
            "0.978985, 1.00096, 1.01626, 1.04157, 1.08394, 1.15455, 1.27223", \
            "0.979181, 1.00115, 1.01646, 1.04176, 1.08413, 1.15474, 1.27242", \
            "0.979533, 1.0015, 1.01681, 1.04211, 1.08448, 1.15509, 1.27276", \
            "0.980151, 1.00212, 1.0174, 1.04272, 1.08507, 1.15567, 1.27335", \
            "0.981231, 1.0032, 1.01846, 1.04378, 1.08612, 1.1567, 1.27433", \
            "0.983015, 1.00524, 1.02029, 1.04578, 1.08809, 1.15826, 1.27581" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.507197, 0.513255, 0.517472, 0.524442, 0.536096, 0.555489, 0.587739", \
            "0.537316, 0.543374, 0.547591, 0.554561, 0.566216, 0.585609, 0.617859", \
            "0.56776, 0.573822, 0.578037, 0.585008, 0.596662, 0.616056, 0.648309", \
            "0.621022, 0.627082, 0.631304, 0.638274, 0.649933, 0.669332, 0.701593", \
            "0.699557, 0.705608, 0.709833, 0.716806, 0.72847, 0.747869, 0.780141", \
            "0.810943, 0.817016, 0.821222, 0.828141, 0.839853, 0.859227, 0.891515", \
            "0.970115, 0.976117, 0.980277, 0.987125, 0.998691, 1.01819, 1.05021" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.325004, 0.33303, 0.338618, 0.347871, 0.36338, 0.389258, 0.432488", \
            "0.325005, 0.33303, 0.338618, 0.347872, 0.363381, 0.389257, 0.432489", \
            "0.325009, 0.333031, 0.338612, 0.347875, 0.363383, 0.389263, 0.432491", \
            "0.325013, 0.333049, 0.33864, 0.347894, 0.3634, 0.38928, 0.432498", \
            "0.325209, 0.333182, 0.33883, 0.348081, 0.363538, 0.389419, 0.432602", \
            "0.325748, 0.333732, 0.339075, 0.348566, 0.363892, 0.389558, 0.432886", \
            "0.328631, 0.337176, 0.342819, 0.351716, 0.366157, 0.392022, 0.434449" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.158052, 0.158102, 0.158136, 0.158192, 0.158283, 0.158426, 0.158642", \
            "0.156421, 0.156492, 0.15654, 0.156618, 0.156745, 0.156943, 0.157239", \
            "0.15546, 0.155533, 0.155582, 0.155663, 0.155795, 0.156003, 0.156317", \
            "0.154544, 0.154609, 0.154654, 0.154727, 0.154847, 0.155039, 0.155335", \
            "0.154389, 0.154437, 0.15447, 0.154524, 0.154613, 0.154757, 0.154982", \
            "0.157067, 0.157077, 0.157085, 0.157098, 0.157121, 0.15716, 0.157227", \
            "0.167008, 0.166957, 0.166922, 0.166866, 0.166775, 0.166633, 0.166414" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0717193, 0.071787, 0.0718333, 0.0719084, 0.0720301, 0.0722224, 0.0725154", \
            "0.0707522, 0.0708152, 0.0708585, 0.070929, 0.0710441, 0.0712277, 0.071512", \
            "0.0701278, 0.0701854, 0.0702251, 0.0702899, 0.0703959, 0.0705662, 0.0708326", \
            "0.0694734, 0.0695225, 0.0695562, 0.0696115, 0.0697021, 0.0698482, 0.0700786", \
            "0.0690596, 0.0690994, 0.0691267, 0.0691712, 0.0692441, 0.069361, 0.0695444", \
            "0.0700758, 0.0701032, 0.0701219, 0.0701524, 0.0702021, 0.0702814, 0.0704053", \
            "0.073547, 0.0735651, 0.0735775, 0.0735976, 0.0736305, 0.0736828, 0.0737645" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.161884, 0.161854, 0.161834, 0.161801, 0.161745, 0.161653, 0.161481", \
            "0.161503, 0.161475, 0.161455, 0.161423, 0.161372, 0.161288, 0.161144", \
            "0.161339, 0.161311, 0.161293, 0.161262, 0.161214, 0.161136, 0.16101", \
            "0.161313, 0.161287, 0.16127, 0.161242, 0.161197, 0.161127, 0.16102", \
            "0.162006, 0.161981, 0.161965, 0.161938, 0.161894, 0.161828, 0.161729", \
            "0.164483, 0.16446, 0.164443, 0.164417, 0.164375, 0.164311, 0.164215", \
            "0.171291, 0.17127, 0.171257, 0.171237, 0.171206, 0.171159, 0.171084" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0820563, 0.0820626, 0.082067, 0.082074, 0.0820852, 0.0821029, 0.0821294", \
            "0.0816548, 0.0816611, 0.0816654, 0.0816724, 0.0816836, 0.0817012, 0.0817277", \
            "0.0815022, 0.0815085, 0.0815128, 0.0815198, 0.081531, 0.0815486, 0.0815751", \
            "0.0814594, 0.0814657, 0.08147, 0.081477, 0.0814882, 0.0815058, 0.0815324", \
            "0.0819394, 0.0819456, 0.0819498, 0.0819566, 0.0819677, 0.0819851, 0.0820116", \
            "0.0840815, 0.0840873, 0.0840912, 0.0840977, 0.0841081, 0.0841247, 0.0841502", \
            "0.0899853, 0.0899904, 0.0899937, 0.089999, 0.0900071, 0.0900188, 0.0900343" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.143128, 0.143132, 0.143135, 0.143139, 0.143144, 0.143149, 0.14314", \
            "0.142324, 0.142328, 0.142331, 0.142335, 0.142341, 0.142349, 0.14235", \
            "0.142059, 0.142063, 0.142066, 0.14207, 0.142076, 0.142085, 0.142091", \
            "0.142023, 0.142027, 0.142029, 0.142033, 0.14204, 0.142049, 0.14206", \
            "0.142789, 0.142793, 0.142796, 0.1428, 0.142807, 0.142817, 0.142832", \
            "0.14538, 0.145384, 0.145387, 0.145391, 0.145398, 0.145409, 0.145426", \
            "0.151919, 0.151925, 0.151929, 0.151935, 0.151945, 0.15196, 0.151982" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0943867, 0.0943961, 0.0944023, 0.0944123, 0.0944279, 0.0944514, 0.0944847", \
            "0.0931905, 0.0932001, 0.0932065, 0.0932168, 0.0932328, 0.0932569, 0.0932911", \
            "0.0926091, 0.0926189, 0.0926254, 0.0926358, 0.092652, 0.0926765, 0.0927111", \
            "0.0918973, 0.0919073, 0.091914, 0.0919246, 0.0919414, 0.0919664, 0.092002", \
            "0.0918043, 0.091815, 0.0918222, 0.0918335, 0.0918513, 0.0918779, 0.0919154", \
            "0.0935541, 0.0935654, 0.0935731, 0.0935853, 0.0936046, 0.093634, 0.0936765", \
            "0.0991794, 0.0991932, 0.0992026, 0.0992175, 0.099241, 0.0992769, 0.0993286" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.102514, 0.10235, 0.102224, 0.101993, 0.101539, 0.100573, 0.0983033", \
            "0.102595, 0.102478, 0.102388, 0.10222, 0.101887, 0.101163, 0.0994068", \
            "0.102721, 0.102638, 0.102573, 0.102452, 0.102208, 0.101668, 0.100314", \
            "0.102995, 0.102954, 0.102922, 0.102861, 0.102735, 0.102443, 0.101664", \
            "0.103461, 0.103453, 0.103446, 0.103433, 0.103403, 0.103327, 0.103095", \
            "0.104452, 0.104454, 0.104455, 0.104456, 0.104458, 0.104457, 0.104444", \
            "0.106763, 0.106765, 0.106766, 0.106769, 0.106773, 0.106778, 0.106785" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0250416, 0.0250528, 0.0250603, 0.0250722, 0.0250909, 0.025119, 0.0251589", \
            "0.024878, 0.0248892, 0.0248967, 0.0249087, 0.0249274, 0.0249555, 0.0249954", \
            "0.0248137, 0.024825, 0.0248325, 0.0248445, 0.0248634, 0.0248917, 0.0249319", \
            "0.0248359, 0.0248476, 0.0248555, 0.024868, 0.0248876, 0.0249172, 0.0249591", \
            "0.0251144, 0.025127, 0.0251355, 0.0251489, 0.0251701, 0.0252021, 0.0252476", \
            "0.025954, 0.0259676, 0.0259767, 0.0259913, 0.0260146, 0.02605, 0.0261013", \
            "0.0280779, 0.0280931, 0.0281033, 0.0281197, 0.0281457, 0.0281855, 0.0282433" \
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
            "0.827899, 0.830464, 0.832246, 0.835194, 0.840122, 0.848313, 0.861922", \
            "0.8514, 0.853964, 0.855749, 0.858696, 0.863626, 0.871823, 0.885436", \
            "0.873306, 0.875872, 0.877655, 0.880607, 0.885538, 0.893736, 0.907348", \
            "0.918905, 0.921473, 0.923257, 0.926213, 0.931147, 0.939355, 0.952979", \
            "1.01325, 1.01583, 1.01763, 1.02059, 1.02553, 1.03377, 1.04742", \
            "1.18963, 1.1922, 1.19402, 1.19702, 1.20201, 1.21025, 1.22398", \
            "1.49622, 1.49934, 1.50151, 1.50507, 1.511, 1.5208, 1.53695" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.282904, 0.286198, 0.288512, 0.292315, 0.298684, 0.309298, 0.327009", \
            "0.282934, 0.286239, 0.288539, 0.292342, 0.298699, 0.309324, 0.327042", \
            "0.282954, 0.28625, 0.288548, 0.292351, 0.298727, 0.309344, 0.327042", \
            "0.282971, 0.286295, 0.288577, 0.292383, 0.298754, 0.309381, 0.327081", \
            "0.283138, 0.286519, 0.28881, 0.292528, 0.298965, 0.309555, 0.327282", \
            "0.283617, 0.287091, 0.289443, 0.29322, 0.299265, 0.310205, 0.327871", \
            "0.333886, 0.337184, 0.33942, 0.343021, 0.348904, 0.361208, 0.379138" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.155239, 0.156756, 0.15781, 0.159561, 0.162482, 0.167351, 0.175459", \
            "0.18292, 0.18446, 0.185529, 0.187292, 0.190249, 0.195165, 0.20334", \
            "0.209501, 0.211047, 0.21212, 0.213902, 0.216876, 0.221828, 0.230067", \
            "0.263979, 0.265612, 0.266745, 0.268613, 0.271723, 0.276774, 0.285006", \
            "0.354361, 0.356452, 0.357894, 0.360264, 0.364208, 0.37072, 0.381352", \
            "0.488873, 0.491742, 0.493736, 0.497026, 0.502486, 0.51136, 0.525958", \
            "0.680397, 0.684497, 0.687347, 0.692054, 0.69971, 0.712272, 0.732926" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.175262, 0.177295, 0.178724, 0.181069, 0.185017, 0.19161, 0.202681", \
            "0.17511, 0.177157, 0.178576, 0.180947, 0.18491, 0.191546, 0.202642", \
            "0.175761, 0.177727, 0.179115, 0.181384, 0.185231, 0.191671, 0.202519", \
            "0.190295, 0.19205, 0.193319, 0.195407, 0.198897, 0.204717, 0.214606", \
            "0.241135, 0.242703, 0.243808, 0.245887, 0.249136, 0.25456, 0.26344", \
            "0.339503, 0.341526, 0.34288, 0.345035, 0.349024, 0.355416, 0.365627", \
            "0.505028, 0.508114, 0.510362, 0.513891, 0.519351, 0.527482, 0.542218" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.07225, 1.07469, 1.0764, 1.07921, 1.08393, 1.09177, 1.10483", \
            "1.10327, 1.10572, 1.10742, 1.11025, 1.11496, 1.12282, 1.13589", \
            "1.13401, 1.13646, 1.13817, 1.14099, 1.14571, 1.15357, 1.16664", \
            "1.19655, 1.199, 1.2007, 1.20353, 1.20824, 1.2161, 1.22918", \
            "1.32041, 1.32286, 1.32457, 1.32739, 1.3321, 1.33995, 1.35302", \
            "1.53249, 1.53492, 1.53661, 1.5394, 1.54405, 1.55191, 1.5649", \
            "1.84235, 1.84472, 1.84637, 1.8492, 1.85395, 1.86179, 1.8747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.284364, 0.287647, 0.289949, 0.293733, 0.300066, 0.310636, 0.328288", \
            "0.284371, 0.28765, 0.289942, 0.293726, 0.300071, 0.310636, 0.328283", \
            "0.284375, 0.287659, 0.28993, 0.293717, 0.300072, 0.310646, 0.328275", \
            "0.284392, 0.28768, 0.289976, 0.293742, 0.300104, 0.310676, 0.328299", \
            "0.284548, 0.287908, 0.290186, 0.293873, 0.300308, 0.310866, 0.328511", \
            "0.285712, 0.288805, 0.290912, 0.294926, 0.301372, 0.31155, 0.329038", \
            "0.287948, 0.291607, 0.294083, 0.298054, 0.304397, 0.314254, 0.330736" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.536142, 0.540453, 0.54344, 0.548358, 0.556466, 0.568936, 0.585616", \
            "0.578511, 0.58296, 0.586047, 0.591096, 0.599203, 0.611061, 0.62733", \
            "0.614522, 0.619024, 0.622145, 0.627238, 0.635287, 0.647032, 0.66322", \
            "0.67524, 0.679836, 0.683041, 0.688297, 0.696896, 0.709762, 0.72718", \
            "0.761496, 0.766181, 0.769412, 0.774825, 0.783825, 0.798904, 0.823291", \
            "0.880438, 0.885083, 0.888299, 0.89358, 0.902333, 0.917074, 0.941493", \
            "1.04128, 1.0458, 1.04909, 1.05454, 1.06361, 1.07851, 1.10305" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.428558, 0.430745, 0.432291, 0.434836, 0.439121, 0.446339, 0.458606", \
            "0.424667, 0.426792, 0.428264, 0.430699, 0.434796, 0.441613, 0.453022", \
            "0.423807, 0.425891, 0.427349, 0.429742, 0.433765, 0.440455, 0.451609", \
            "0.427887, 0.429912, 0.431361, 0.4337, 0.437663, 0.444245, 0.455251", \
            "0.448012, 0.450087, 0.451491, 0.453934, 0.457957, 0.464722, 0.476056", \
            "0.482681, 0.484956, 0.486515, 0.489003, 0.492944, 0.499543, 0.51024", \
            "0.54086, 0.543974, 0.546089, 0.5495, 0.555077, 0.563544, 0.575717" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.509365, 0.512637, 0.514917, 0.51868, 0.524977, 0.53545, 0.552848", \
            "0.531248, 0.534538, 0.536826, 0.54061, 0.546935, 0.557456, 0.57494", \
            "0.55599, 0.559291, 0.561587, 0.565384, 0.57173, 0.582288, 0.599837", \
            "0.608735, 0.612055, 0.614362, 0.618183, 0.624568, 0.635189, 0.652836", \
            "0.707562, 0.710906, 0.713225, 0.717044, 0.723447, 0.734084, 0.751785", \
            "0.860003, 0.863342, 0.865658, 0.869473, 0.875822, 0.886456, 0.904035", \
            "1.08151, 1.08477, 1.08703, 1.09076, 1.09706, 1.10768, 1.12507" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.388905, 0.393352, 0.396441, 0.401546, 0.410062, 0.424199, 0.447572", \
            "0.389297, 0.39375, 0.396856, 0.401969, 0.410514, 0.42467, 0.448091", \
            "0.389446, 0.393904, 0.397009, 0.402128, 0.410675, 0.424837, 0.448267", \
            "0.389264, 0.393709, 0.396792, 0.401893, 0.410399, 0.424524, 0.447873", \
            "0.38996, 0.394297, 0.397249, 0.402249, 0.410516, 0.424286, 0.447094", \
            "0.39066, 0.394973, 0.397904, 0.402846, 0.411204, 0.424754, 0.447352", \
            "0.400103, 0.404528, 0.407526, 0.412345, 0.420073, 0.432165, 0.454309" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.354052, 0.356366, 0.357971, 0.360627, 0.365052, 0.372376, 0.384457", \
            "0.385099, 0.38743, 0.389052, 0.391729, 0.396195, 0.403596, 0.415832", \
            "0.418166, 0.420508, 0.422132, 0.42482, 0.429301, 0.436728, 0.449013", \
            "0.48422, 0.486544, 0.488155, 0.490829, 0.495276, 0.502671, 0.514906", \
            "0.588122, 0.590409, 0.592003, 0.594664, 0.59908, 0.606392, 0.618529", \
            "0.726816, 0.729097, 0.730716, 0.733378, 0.737798, 0.745073, 0.757147", \
            "0.905967, 0.908312, 0.909939, 0.912619, 0.91708, 0.924459, 0.936767" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.273563, 0.276363, 0.278334, 0.281569, 0.286991, 0.296042, 0.311148", \
            "0.273967, 0.276769, 0.278726, 0.281968, 0.287382, 0.296435, 0.311522", \
            "0.273611, 0.276416, 0.278382, 0.281613, 0.287032, 0.29607, 0.311153", \
            "0.270986, 0.273793, 0.275745, 0.278974, 0.284374, 0.293423, 0.308504", \
            "0.269068, 0.271854, 0.273822, 0.276993, 0.282343, 0.291243, 0.306191", \
            "0.272349, 0.27487, 0.27659, 0.279579, 0.285145, 0.293804, 0.308674", \
            "0.29419, 0.296662, 0.298343, 0.301059, 0.305449, 0.312827, 0.32732" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.458416, 0.461557, 0.46374, 0.467351, 0.473391, 0.483442, 0.500158", \
            "0.487389, 0.490532, 0.492715, 0.496331, 0.502373, 0.51243, 0.529155", \
            "0.517024, 0.52017, 0.522354, 0.525973, 0.532019, 0.542084, 0.558823", \
            "0.577633, 0.580772, 0.582967, 0.586584, 0.59264, 0.602717, 0.619472", \
            "0.684382, 0.687529, 0.689712, 0.693308, 0.69937, 0.709422, 0.726167", \
            "0.839274, 0.842416, 0.844597, 0.848191, 0.854174, 0.864313, 0.880982", \
            "1.05715, 1.06032, 1.06252, 1.06615, 1.07218, 1.08215, 1.09872" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.35936, 0.363688, 0.366714, 0.371697, 0.380069, 0.394021, 0.417297", \
            "0.359374, 0.363704, 0.366725, 0.371714, 0.380072, 0.394033, 0.417307", \
            "0.359398, 0.363727, 0.366748, 0.371735, 0.380091, 0.394051, 0.417322", \
            "0.359493, 0.363817, 0.366826, 0.371816, 0.380184, 0.39412, 0.417383", \
            "0.36096, 0.36529, 0.368233, 0.373212, 0.381466, 0.3953, 0.418331", \
            "0.368765, 0.372793, 0.375664, 0.380558, 0.388751, 0.402304, 0.42503", \
            "0.389169, 0.393008, 0.395618, 0.39983, 0.406622, 0.419724, 0.44062" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.527632, 0.532177, 0.535343, 0.540574, 0.549326, 0.563903, 0.588164", \
            "0.561719, 0.566269, 0.569436, 0.574673, 0.583435, 0.598031, 0.622335", \
            "0.595087, 0.599641, 0.602808, 0.608051, 0.616827, 0.631442, 0.655773", \
            "0.65417, 0.658731, 0.661908, 0.667153, 0.675944, 0.690575, 0.714935", \
            "0.740424, 0.744952, 0.748145, 0.753404, 0.762184, 0.77682, 0.801177", \
            "0.855712, 0.860348, 0.863555, 0.868817, 0.87752, 0.892245, 0.916619", \
            "1.00625, 1.01086, 1.01407, 1.01934, 1.02806, 1.04232, 1.06682" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.541254, 0.547231, 0.551394, 0.558288, 0.569822, 0.589043, 0.621068", \
            "0.541406, 0.54739, 0.551554, 0.558445, 0.569979, 0.589201, 0.62123", \
            "0.54154, 0.547529, 0.551694, 0.558582, 0.570117, 0.589339, 0.621372", \
            "0.541798, 0.547777, 0.551944, 0.558826, 0.570359, 0.589578, 0.621616", \
            "0.542829, 0.548746, 0.552944, 0.559787, 0.571305, 0.590468, 0.622428", \
            "0.546131, 0.552053, 0.556087, 0.562965, 0.57438, 0.593451, 0.6253", \
            "0.553852, 0.559987, 0.564152, 0.570867, 0.581698, 0.600831, 0.631863" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.132393, 0.132411, 0.132422, 0.13244, 0.132468, 0.132507, 0.132548", \
            "0.131668, 0.131688, 0.131702, 0.131724, 0.13176, 0.131815, 0.131893", \
            "0.131167, 0.131188, 0.131202, 0.131225, 0.131263, 0.131323, 0.131412", \
            "0.130552, 0.130574, 0.130588, 0.130613, 0.130652, 0.130715, 0.130811", \
            "0.129932, 0.129956, 0.129972, 0.129998, 0.130041, 0.13011, 0.130216", \
            "0.129901, 0.129927, 0.129945, 0.129975, 0.130023, 0.130099, 0.130219", \
            "0.132004, 0.132034, 0.132055, 0.132088, 0.132143, 0.132232, 0.132372" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.090442, 0.0904798, 0.0905056, 0.0905474, 0.0906146, 0.0907192, 0.0908739", \
            "0.0890992, 0.0891428, 0.0891725, 0.0892207, 0.0892983, 0.0894198, 0.089601", \
            "0.0882629, 0.0883083, 0.0883393, 0.0883895, 0.0884706, 0.0885977, 0.0887882", \
            "0.0874955, 0.0875408, 0.0875717, 0.0876219, 0.087703, 0.0878302, 0.0880211", \
            "0.0874496, 0.0874897, 0.0875171, 0.0875616, 0.0876334, 0.0877464, 0.0879165", \
            "0.0902268, 0.0902521, 0.0902693, 0.090297, 0.0903413, 0.0904093, 0.0905075", \
            "0.0986718, 0.0986722, 0.0986722, 0.0986718, 0.0986702, 0.098665, 0.0986499" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.102675, 0.102651, 0.102632, 0.1026, 0.102539, 0.102416, 0.102147", \
            "0.102631, 0.102624, 0.102619, 0.10261, 0.102591, 0.102553, 0.102461", \
            "0.102584, 0.102582, 0.102581, 0.102578, 0.102573, 0.102561, 0.10253", \
            "0.102576, 0.102576, 0.102576, 0.102576, 0.102576, 0.102575, 0.10257", \
            "0.102863, 0.102863, 0.102863, 0.102863, 0.102863, 0.102862, 0.102859", \
            "0.104025, 0.104023, 0.104022, 0.10402, 0.104016, 0.10401, 0.103998", \
            "0.106867, 0.106862, 0.106859, 0.106854, 0.106845, 0.106829, 0.1068" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.12439, 0.124104, 0.123895, 0.123528, 0.122858, 0.121575, 0.118933", \
            "0.126477, 0.126372, 0.126294, 0.126157, 0.125904, 0.125404, 0.124325", \
            "0.126932, 0.12689, 0.126859, 0.126805, 0.126703, 0.126501, 0.126052", \
            "0.126998, 0.126989, 0.126982, 0.12697, 0.126948, 0.126905, 0.126811", \
            "0.127378, 0.127379, 0.12738, 0.127381, 0.127382, 0.127382, 0.127376", \
            "0.129192, 0.129202, 0.129208, 0.129218, 0.129234, 0.129258, 0.129289", \
            "0.135011, 0.135025, 0.135035, 0.135052, 0.135078, 0.135118, 0.135177" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0930994, 0.0930888, 0.0930812, 0.0930682, 0.0930449, 0.0930019, 0.0929156", \
            "0.0919931, 0.0919867, 0.0919821, 0.0919741, 0.09196, 0.0919342, 0.0918836", \
            "0.0914316, 0.0914278, 0.0914251, 0.0914204, 0.0914121, 0.0913968, 0.0913669", \
            "0.0908008, 0.0908012, 0.0908015, 0.0908017, 0.0908018, 0.0908012, 0.0907977", \
            "0.0907793, 0.0907828, 0.0907851, 0.0907889, 0.0907951, 0.0908048, 0.0908192", \
            "0.0924596, 0.0924636, 0.0924663, 0.0924709, 0.0924784, 0.0924908, 0.0925108", \
            "0.097961, 0.0979646, 0.097967, 0.0979711, 0.0979779, 0.0979892, 0.098008" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.143091, 0.143046, 0.143013, 0.142955, 0.142849, 0.142644, 0.142202", \
            "0.142465, 0.142439, 0.14242, 0.142388, 0.14233, 0.14222, 0.141986", \
            "0.142263, 0.142247, 0.142235, 0.142215, 0.14218, 0.142115, 0.141982", \
            "0.142253, 0.142245, 0.142239, 0.14223, 0.142214, 0.142185, 0.142131", \
            "0.143031, 0.143028, 0.143025, 0.143022, 0.143016, 0.143005, 0.142986", \
            "0.145548, 0.145548, 0.145547, 0.145547, 0.145546, 0.145543, 0.145538", \
            "0.152137, 0.152137, 0.152137, 0.152138, 0.152138, 0.15214, 0.152141" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0624653, 0.0624714, 0.0624754, 0.0624815, 0.0624907, 0.0625023, 0.0625096", \
            "0.0620805, 0.0620879, 0.062093, 0.062101, 0.0621138, 0.0621327, 0.0621573", \
            "0.0618457, 0.061854, 0.0618596, 0.0618688, 0.0618835, 0.0619064, 0.0619399", \
            "0.0616563, 0.0616654, 0.0616717, 0.0616819, 0.0616986, 0.0617252, 0.0617664", \
            "0.0618971, 0.0619063, 0.0619126, 0.0619229, 0.0619399, 0.0619673, 0.0620106", \
            "0.0631956, 0.0632035, 0.063209, 0.063218, 0.0632328, 0.0632572, 0.0632965", \
            "0.0668542, 0.0668608, 0.0668654, 0.0668728, 0.0668853, 0.0669057, 0.0669391" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0358781, 0.0358699, 0.0358637, 0.0358529, 0.0358326, 0.035792, 0.0357019", \
            "0.0358167, 0.0358131, 0.0358105, 0.0358057, 0.0357966, 0.035778, 0.0357352", \
            "0.0357734, 0.0357722, 0.0357713, 0.0357696, 0.0357662, 0.0357585, 0.0357394", \
            "0.0357987, 0.0357995, 0.0358001, 0.0358008, 0.0358019, 0.0358031, 0.0358027", \
            "0.0360575, 0.0360591, 0.0360602, 0.036062, 0.0360649, 0.0360694, 0.0360762", \
            "0.03688, 0.0368818, 0.036883, 0.0368851, 0.0368885, 0.036894, 0.0369027", \
            "0.0389645, 0.0389656, 0.0389662, 0.0389673, 0.0389692, 0.0389726, 0.038978" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0443464;
      rise_capacitance : 0.0441635;
      fall_capacitance : 0.0445292;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0151948;
      rise_capacitance : 0.0151651;
      fall_capacitance : 0.0152246;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128811;
      rise_capacitance : 0.012867;
      fall_capacitance : 0.0128952;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00501948;
      rise_capacitance : 0.00496725;
      fall_capacitance : 0.00507171;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0054875;
      rise_capacitance : 0.00546986;
      fall_capacitance : 0.00550515;
    }
  }
}
